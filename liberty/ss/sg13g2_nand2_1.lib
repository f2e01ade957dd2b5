/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_slow_1p08V_125C.lib */
library (impulse_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  wire_load ("Zero") {
    area : 0.01;
    capacitance : 0.0001;
    fanout_length (1, 0.01);
    fanout_length (5, 0.01);
    fanout_length (20, 0.01);
    resistance : 0.0001;
    slope : 1;
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_8x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 309.783;
    leakage_power () {
      when : "!A&!B&Y";
      value : 44.0326;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 132.956;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 120.618;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 941.525;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031077, 0.044971, 0.071481, 0.12965, 0.19706, 0.30841, 0.49476, 0.8053, 1.3228", \
            "0.048036, 0.061809, 0.088572, 0.14708, 0.21466, 0.32613, 0.51257, 0.82316, 1.3407", \
            "0.06141, 0.079154, 0.10597, 0.16458, 0.23225, 0.34381, 0.53032, 0.84095, 1.3585", \
            "0.08045, 0.10615, 0.14072, 0.1996, 0.26733, 0.37897, 0.56558, 0.87628, 1.3939", \
            "0.10571, 0.1439, 0.19554, 0.27032, 0.33821, 0.4499, 0.63646, 0.94719, 1.4649", \
            "0.1366, 0.19284, 0.27067, 0.3841, 0.47598, 0.59261, 0.77927, 1.0899, 1.6074", \
            "0.17108, 0.25174, 0.36675, 0.5389, 0.67939, 0.85178, 1.065, 1.3758, 1.8931", \
            "0.20363, 0.31668, 0.48174, 0.73695, 0.95045, 1.2149, 1.5414, 1.9402, 2.4658");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02228, 0.040808, 0.07786, 0.16063, 0.25698, 0.41633, 0.68316, 1.1279, 1.8691", \
            "0.026102, 0.041546, 0.077876, 0.16066, 0.257, 0.41636, 0.68318, 1.1279, 1.8691", \
            "0.036294, 0.047904, 0.079225, 0.16066, 0.25703, 0.41636, 0.68319, 1.1279, 1.8691", \
            "0.053641, 0.067654, 0.091557, 0.16256, 0.25702, 0.41638, 0.68323, 1.1279, 1.8691", \
            "0.082102, 0.10261, 0.13092, 0.18569, 0.26588, 0.41659, 0.68332, 1.128, 1.8691", \
            "0.12672, 0.15855, 0.20091, 0.26343, 0.3238, 0.4468, 0.68793, 1.1283, 1.8694", \
            "0.1966, 0.2452, 0.31132, 0.40565, 0.48254, 0.58233, 0.77143, 1.1526, 1.8698", \
            "0.30974, 0.38113, 0.48193, 0.62951, 0.74732, 0.89131, 1.0739, 1.3623, 1.9594");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044498, 0.066036, 0.1074, 0.19834, 0.30378, 0.47795, 0.76946, 1.2552, 2.0648", \
            "0.05851, 0.080043, 0.12188, 0.21338, 0.3191, 0.49347, 0.78512, 1.271, 2.0806", \
            "0.073329, 0.095342, 0.13705, 0.22874, 0.3346, 0.50912, 0.80087, 1.2868, 2.0964", \
            "0.095035, 0.12473, 0.16827, 0.25976, 0.36571, 0.54037, 0.83226, 1.3183, 2.128", \
            "0.12572, 0.16783, 0.22764, 0.32351, 0.4291, 0.60369, 0.89553, 1.3817, 2.1915", \
            "0.16726, 0.22733, 0.31341, 0.4453, 0.55862, 0.73216, 1.0236, 1.5093, 2.3189", \
            "0.22279, 0.30702, 0.43022, 0.62129, 0.78347, 0.99096, 1.2823, 1.7666, 2.5753", \
            "0.29737, 0.41344, 0.58622, 0.86041, 1.0963, 1.3972, 1.783, 2.2872, 3.092");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032732, 0.05955, 0.11311, 0.23266, 0.37182, 0.60197, 0.98733, 1.6296, 2.7", \
            "0.033756, 0.059554, 0.11312, 0.23268, 0.37183, 0.60198, 0.98734, 1.6296, 2.7", \
            "0.041038, 0.062291, 0.11311, 0.23271, 0.37185, 0.602, 0.98736, 1.6296, 2.7001", \
            "0.058353, 0.077238, 0.11913, 0.23271, 0.37186, 0.60201, 0.98736, 1.6296, 2.7001", \
            "0.08638, 0.11198, 0.14974, 0.24359, 0.37288, 0.60201, 0.98751, 1.6297, 2.7001", \
            "0.13069, 0.16789, 0.21964, 0.30311, 0.4077, 0.61078, 0.9874, 1.6298, 2.7002", \
            "0.19986, 0.25471, 0.33085, 0.44514, 0.54492, 0.70324, 1.0239, 1.631, 2.7005", \
            "0.3114, 0.39035, 0.50265, 0.67152, 0.81218, 0.99318, 1.249, 1.7478, 2.7184");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0019, 0.002033, 0.002119, 0.002169, 0.002186, 0.002196, 0.002203, 0.002208, 0.002211", \
            "0.001724, 0.001857, 0.001994, 0.002103, 0.002147, 0.002177, 0.002196, 0.002209, 0.002217", \
            "0.001674, 0.001776, 0.001909, 0.002044, 0.002105, 0.002151, 0.002181, 0.0022, 0.002212", \
            "0.001676, 0.001725, 0.001822, 0.001959, 0.002038, 0.002103, 0.002149, 0.00218, 0.0022", \
            "0.00179, 0.001774, 0.001797, 0.001882, 0.001958, 0.002035, 0.0021, 0.002147, 0.00218", \
            "0.002143, 0.002041, 0.001959, 0.001924, 0.001944, 0.001991, 0.002051, 0.002108, 0.002151", \
            "0.003011, 0.002781, 0.002539, 0.002307, 0.002196, 0.00213, 0.002109, 0.002123, 0.002151", \
            "0.004979, 0.004559, 0.00406, 0.003493, 0.003151, 0.002843, 0.002596, 0.002426, 0.002328");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001379, 0.00149, 0.001564, 0.00161, 0.001627, 0.001638, 0.001646, 0.001652, 0.001659", \
            "0.001191, 0.00131, 0.001433, 0.001533, 0.001576, 0.001605, 0.001625, 0.00164, 0.001651", \
            "0.001138, 0.00123, 0.001351, 0.001474, 0.001533, 0.001576, 0.001607, 0.001628, 0.001644", \
            "0.001138, 0.001183, 0.001269, 0.001393, 0.001467, 0.001528, 0.001574, 0.001607, 0.00163", \
            "0.001255, 0.00124, 0.001257, 0.001329, 0.001396, 0.001466, 0.001527, 0.001574, 0.001609", \
            "0.001615, 0.001522, 0.001439, 0.001394, 0.001402, 0.001438, 0.001489, 0.001541, 0.001584", \
            "0.002494, 0.002286, 0.002056, 0.001819, 0.001697, 0.001615, 0.001577, 0.001576, 0.001595", \
            "0.004473, 0.004094, 0.003633, 0.003085, 0.002737, 0.002411, 0.002137, 0.001938, 0.001815");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036998, 0.050836, 0.077479, 0.1359, 0.20348, 0.31499, 0.50148, 0.81214, 1.3297", \
            "0.053994, 0.067936, 0.09477, 0.15337, 0.22105, 0.33263, 0.51916, 0.82985, 1.3475", \
            "0.070324, 0.085478, 0.11234, 0.17101, 0.23873, 0.35035, 0.53693, 0.84764, 1.3653", \
            "0.094322, 0.11613, 0.14751, 0.20624, 0.27399, 0.38564, 0.57226, 0.883, 1.4007", \
            "0.12747, 0.15983, 0.20651, 0.27733, 0.34512, 0.45679, 0.64326, 0.95403, 1.4717", \
            "0.16983, 0.2179, 0.28831, 0.39549, 0.48443, 0.59977, 0.78637, 1.0968, 1.6143", \
            "0.21996, 0.28974, 0.39446, 0.55726, 0.69312, 0.8618, 1.0725, 1.3831, 1.9003", \
            "0.27395, 0.37262, 0.52389, 0.76598, 0.97251, 1.2312, 1.5532, 1.9486, 2.4733");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028247, 0.046892, 0.084096, 0.16706, 0.26356, 0.42309, 0.6901, 1.135, 1.8764", \
            "0.02992, 0.047083, 0.084116, 0.1671, 0.26358, 0.42311, 0.69011, 1.135, 1.8764", \
            "0.037549, 0.051631, 0.084877, 0.16709, 0.26359, 0.42314, 0.69013, 1.135, 1.8764", \
            "0.055084, 0.069002, 0.095311, 0.16849, 0.26365, 0.42319, 0.69014, 1.1351, 1.8764", \
            "0.084091, 0.10408, 0.13235, 0.18971, 0.2715, 0.42325, 0.69025, 1.1351, 1.8764", \
            "0.13009, 0.16081, 0.20252, 0.26499, 0.32699, 0.45184, 0.69454, 1.1354, 1.8767", \
            "0.20049, 0.24854, 0.31378, 0.40744, 0.48427, 0.58482, 0.77611, 1.159, 1.877", \
            "0.30917, 0.38246, 0.48432, 0.63182, 0.74934, 0.89317, 1.0759, 1.3665, 1.9655");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.053409, 0.074478, 0.11552, 0.20627, 0.31164, 0.48577, 0.77725, 1.263, 2.0725", \
            "0.069403, 0.090676, 0.13215, 0.22331, 0.32888, 0.50316, 0.79473, 1.2805, 2.0901", \
            "0.084743, 0.10594, 0.14749, 0.23885, 0.34457, 0.51896, 0.81062, 1.2965, 2.1061", \
            "0.1094, 0.13501, 0.17741, 0.26898, 0.37484, 0.5494, 0.84121, 1.3272, 2.1369", \
            "0.14531, 0.18057, 0.2342, 0.32929, 0.43535, 0.61017, 0.90217, 1.3883, 2.1981", \
            "0.19249, 0.24547, 0.32162, 0.44353, 0.55666, 0.73185, 1.0243, 1.5106, 2.3206", \
            "0.25181, 0.33149, 0.44523, 0.61904, 0.76955, 0.97216, 1.2681, 1.7552, 2.5655", \
            "0.33535, 0.4484, 0.61386, 0.86974, 1.0862, 1.3639, 1.733, 2.2436, 3.0553");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032738, 0.059557, 0.11311, 0.23266, 0.37182, 0.60197, 0.98733, 1.6296, 2.7", \
            "0.032769, 0.059552, 0.11311, 0.23267, 0.37183, 0.60198, 0.98734, 1.6296, 2.7", \
            "0.035145, 0.060004, 0.11312, 0.23269, 0.37186, 0.602, 0.98735, 1.6296, 2.7", \
            "0.045732, 0.067829, 0.11572, 0.23268, 0.37186, 0.60201, 0.98736, 1.6296, 2.7001", \
            "0.067289, 0.092098, 0.13495, 0.23909, 0.37238, 0.60201, 0.98747, 1.6297, 2.7001", \
            "0.10851, 0.13899, 0.18743, 0.2802, 0.39601, 0.60817, 0.98741, 1.6298, 2.7003", \
            "0.18032, 0.22147, 0.28332, 0.38915, 0.4964, 0.67437, 1.0141, 1.6311, 2.7006", \
            "0.29167, 0.35218, 0.44164, 0.58233, 0.70974, 0.89306, 1.1801, 1.7175, 2.7161");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003748, 0.003791, 0.003825, 0.003854, 0.003871, 0.003888, 0.003908, 0.00393, 0.003952", \
            "0.003645, 0.003712, 0.003782, 0.003845, 0.003877, 0.003906, 0.003933, 0.003958, 0.003983", \
            "0.003602, 0.003662, 0.003739, 0.003819, 0.003861, 0.003899, 0.003932, 0.003962, 0.00399", \
            "0.003596, 0.00363, 0.003692, 0.003778, 0.003831, 0.003879, 0.003921, 0.003958, 0.003991", \
            "0.003687, 0.003681, 0.003696, 0.00375, 0.0038, 0.003852, 0.003903, 0.003947, 0.003986", \
            "0.003997, 0.00393, 0.003866, 0.003829, 0.003833, 0.00386, 0.003899, 0.003942, 0.003982", \
            "0.004779, 0.004626, 0.004436, 0.004229, 0.004121, 0.004047, 0.00401, 0.004005, 0.004019", \
            "0.00656, 0.006291, 0.005914, 0.00542, 0.005098, 0.004798, 0.004546, 0.004364, 0.004249");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001618, 0.001689, 0.001737, 0.001767, 0.001779, 0.001787, 0.001792, 0.001798, 0.001803", \
            "0.001464, 0.001555, 0.001643, 0.001713, 0.001743, 0.001763, 0.001778, 0.001789, 0.001798", \
            "0.001401, 0.001483, 0.001577, 0.001668, 0.001711, 0.001742, 0.001764, 0.00178, 0.001792", \
            "0.001349, 0.001411, 0.001496, 0.001599, 0.001657, 0.001704, 0.001739, 0.001764, 0.001782", \
            "0.001333, 0.00137, 0.001429, 0.001519, 0.001584, 0.001645, 0.001696, 0.001735, 0.001764", \
            "0.001445, 0.001437, 0.001447, 0.001487, 0.00153, 0.001586, 0.001644, 0.001695, 0.001736", \
            "0.001976, 0.001859, 0.001752, 0.001668, 0.001639, 0.001633, 0.00165, 0.001683, 0.00172", \
            "0.003567, 0.003253, 0.002892, 0.002509, 0.002293, 0.00211, 0.001969, 0.001879, 0.001833");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355724;
      rise_capacitance : 0.003557;
      fall_capacitance : 0.00355724;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001609, -0.001609, -0.001609, -0.001609, -0.001608, -0.001607");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002234, 0.002234, 0.002234, 0.002235, 0.002235, 0.002235, 0.002236");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00349668;
      rise_capacitance : 0.00349668;
      fall_capacitance : 0.00342407;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001752");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001858, 0.001795, 0.001785, 0.001777, 0.001772, 0.001768, 0.001766");
        }
      }
    }
  }
}
