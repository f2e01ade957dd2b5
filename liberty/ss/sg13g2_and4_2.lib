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
  cell (sg13g2_and4_2) {
    area : 16.3296;
    cell_leakage_power : 1043.35;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 980.087;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!X";
      value : 979.875;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!X";
      value : 978.64;
    }
    leakage_power () {
      when : "!A&!B&C&D&!X";
      value : 986.218;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!X";
      value : 978.218;
    }
    leakage_power () {
      when : "!A&B&!C&D&!X";
      value : 984.501;
    }
    leakage_power () {
      when : "!A&B&C&!D&!X";
      value : 982.858;
    }
    leakage_power () {
      when : "!A&B&C&D&!X";
      value : 1059.29;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!X";
      value : 980.437;
    }
    leakage_power () {
      when : "A&!B&!C&D&!X";
      value : 986.365;
    }
    leakage_power () {
      when : "A&!B&C&!D&!X";
      value : 984.666;
    }
    leakage_power () {
      when : "A&!B&C&D&!X";
      value : 1049.34;
    }
    leakage_power () {
      when : "A&B&!C&!D&!X";
      value : 987.002;
    }
    leakage_power () {
      when : "A&B&!C&D&!X";
      value : 1048.08;
    }
    leakage_power () {
      when : "A&B&C&!D&!X";
      value : 1047.73;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 1680.3;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A&B&C&D";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.21362, 0.25335, 0.29735, 0.37094, 0.44481, 0.5598, 0.74786, 1.0593, 1.5773", \
            "0.224, 0.2637, 0.30766, 0.38125, 0.45512, 0.57012, 0.75818, 1.0696, 1.5876", \
            "0.23593, 0.27564, 0.31961, 0.39312, 0.46698, 0.58198, 0.77006, 1.0815, 1.5995", \
            "0.26162, 0.30132, 0.34527, 0.41871, 0.49256, 0.60756, 0.79565, 1.1071, 1.6251", \
            "0.31676, 0.3563, 0.40015, 0.47352, 0.54749, 0.66254, 0.8506, 1.162, 1.6801", \
            "0.41266, 0.45556, 0.50122, 0.57616, 0.65056, 0.76582, 0.95375, 1.265, 1.783", \
            "0.54487, 0.59592, 0.64809, 0.72678, 0.80254, 0.91914, 1.1089, 1.4201, 1.9376", \
            "0.72351, 0.78446, 0.84907, 0.93982, 1.0192, 1.1364, 1.325, 1.6377, 2.1567");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055011, 0.080651, 0.11649, 0.19223, 0.28185, 0.43462, 0.69684, 1.1395, 1.8802", \
            "0.055015, 0.080693, 0.11651, 0.19226, 0.28188, 0.43464, 0.69686, 1.1395, 1.8802", \
            "0.055009, 0.080692, 0.11657, 0.19237, 0.28193, 0.43466, 0.69688, 1.1395, 1.8802", \
            "0.055008, 0.080691, 0.11662, 0.19246, 0.28203, 0.43471, 0.69688, 1.1395, 1.8802", \
            "0.055194, 0.080972, 0.11689, 0.19267, 0.28245, 0.43513, 0.69699, 1.1396, 1.8802", \
            "0.068337, 0.091416, 0.12474, 0.19763, 0.2855, 0.43673, 0.69808, 1.14, 1.8803", \
            "0.092434, 0.11665, 0.14611, 0.21208, 0.29656, 0.4455, 0.70383, 1.1434, 1.881", \
            "0.12824, 0.15608, 0.18785, 0.24518, 0.31936, 0.45857, 0.71153, 1.1507, 1.8869");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10481, 0.12882, 0.15736, 0.21049, 0.2688, 0.36393, 0.52258, 0.78662, 1.2265", \
            "0.12223, 0.14616, 0.17467, 0.22783, 0.28616, 0.3813, 0.53995, 0.80399, 1.2438", \
            "0.13975, 0.16361, 0.1921, 0.24526, 0.30363, 0.3988, 0.55746, 0.82151, 1.2614", \
            "0.1746, 0.19831, 0.22679, 0.28002, 0.33845, 0.43367, 0.59238, 0.85647, 1.2963", \
            "0.23504, 0.26111, 0.29063, 0.34412, 0.40276, 0.49804, 0.65675, 0.92081, 1.3607", \
            "0.3188, 0.35075, 0.38428, 0.44063, 0.5, 0.59558, 0.75439, 1.0181, 1.4578", \
            "0.42701, 0.46772, 0.50873, 0.57113, 0.63203, 0.72781, 0.88677, 1.1515, 1.5907", \
            "0.5592, 0.61069, 0.66353, 0.73842, 0.80445, 0.90207, 1.0605, 1.3241, 1.765");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026746, 0.044215, 0.07171, 0.13417, 0.20909, 0.33501, 0.54729, 0.90165, 1.4924", \
            "0.026748, 0.04429, 0.071768, 0.13419, 0.2091, 0.33503, 0.5473, 0.90166, 1.4924", \
            "0.026759, 0.044353, 0.071896, 0.13428, 0.20913, 0.33504, 0.54731, 0.90167, 1.4924", \
            "0.027085, 0.044657, 0.072094, 0.13433, 0.20928, 0.33507, 0.54738, 0.90168, 1.4924", \
            "0.034338, 0.050073, 0.075396, 0.13555, 0.2099, 0.33548, 0.54752, 0.90175, 1.4925", \
            "0.048816, 0.064596, 0.087805, 0.14393, 0.21501, 0.33803, 0.54879, 0.90221, 1.4925", \
            "0.071726, 0.089574, 0.11138, 0.16114, 0.22717, 0.34563, 0.55294, 0.90471, 1.4947", \
            "0.10634, 0.12822, 0.15184, 0.19616, 0.25362, 0.36244, 0.5629, 0.91189, 1.4998");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007745, 0.007709, 0.007823, 0.008028, 0.008159, 0.008265, 0.008345, 0.008404, 0.00845", \
            "0.007631, 0.007595, 0.007709, 0.007912, 0.008043, 0.008152, 0.008232, 0.008291, 0.008337", \
            "0.007564, 0.007528, 0.007641, 0.007838, 0.007967, 0.008077, 0.00816, 0.00822, 0.008267", \
            "0.007503, 0.007466, 0.00757, 0.00775, 0.007873, 0.007986, 0.008076, 0.008143, 0.008196", \
            "0.007537, 0.007467, 0.007537, 0.007685, 0.007803, 0.007921, 0.008023, 0.008105, 0.008169", \
            "0.007916, 0.007701, 0.007696, 0.007786, 0.00788, 0.007992, 0.008108, 0.008202, 0.008282", \
            "0.00888, 0.008392, 0.008268, 0.008266, 0.008318, 0.008403, 0.008508, 0.00862, 0.008713", \
            "0.01093, 0.01002, 0.009694, 0.009547, 0.009529, 0.009562, 0.009632, 0.009729, 0.009841");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00776, 0.008083, 0.008368, 0.008569, 0.008643, 0.00869, 0.00872, 0.008743, 0.008762", \
            "0.007686, 0.007994, 0.008274, 0.008487, 0.008568, 0.008617, 0.008648, 0.008669, 0.008688", \
            "0.007623, 0.007902, 0.008163, 0.008388, 0.008481, 0.008541, 0.008578, 0.008603, 0.008625", \
            "0.007537, 0.007749, 0.007982, 0.008223, 0.00834, 0.008422, 0.008477, 0.008514, 0.008542", \
            "0.007551, 0.007656, 0.007833, 0.008064, 0.008201, 0.008313, 0.008393, 0.008449, 0.008489", \
            "0.007834, 0.007784, 0.007877, 0.008059, 0.008194, 0.008323, 0.008436, 0.008512, 0.008569", \
            "0.008674, 0.00838, 0.008347, 0.008436, 0.008539, 0.00866, 0.008782, 0.008892, 0.008974", \
            "0.01061, 0.009939, 0.009701, 0.009635, 0.00967, 0.009748, 0.009852, 0.009963, 0.01007");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.23941, 0.27913, 0.32312, 0.39671, 0.47059, 0.58559, 0.77365, 1.085, 1.6031", \
            "0.25214, 0.29185, 0.3358, 0.4094, 0.48327, 0.59828, 0.78634, 1.0977, 1.6158", \
            "0.26521, 0.30492, 0.3489, 0.42243, 0.49631, 0.61131, 0.79938, 1.1108, 1.6288", \
            "0.29108, 0.33079, 0.37476, 0.44824, 0.52211, 0.63711, 0.82519, 1.1366, 1.6546", \
            "0.34387, 0.3835, 0.42741, 0.50084, 0.57488, 0.68999, 0.87804, 1.1894, 1.7075", \
            "0.43753, 0.47995, 0.52584, 0.60069, 0.67506, 0.79029, 0.97822, 1.2896, 1.8076", \
            "0.57336, 0.62257, 0.67416, 0.75387, 0.83038, 0.94731, 1.1367, 1.4478, 1.9647", \
            "0.76059, 0.81967, 0.88273, 0.9738, 1.0547, 1.1734, 1.3629, 1.6752, 2.1934");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055012, 0.080657, 0.11649, 0.19223, 0.28185, 0.43462, 0.69684, 1.1395, 1.8802", \
            "0.055009, 0.080681, 0.11652, 0.19226, 0.28187, 0.43464, 0.69685, 1.1395, 1.8802", \
            "0.055015, 0.08069, 0.11657, 0.19233, 0.28191, 0.43465, 0.69687, 1.1395, 1.8802", \
            "0.055015, 0.080696, 0.1166, 0.19249, 0.28201, 0.43471, 0.69688, 1.1395, 1.8802", \
            "0.05516, 0.080871, 0.11679, 0.19256, 0.28235, 0.4351, 0.69698, 1.1396, 1.8802", \
            "0.063845, 0.088645, 0.12304, 0.19644, 0.2844, 0.43637, 0.69769, 1.1399, 1.8804", \
            "0.083401, 0.10878, 0.14125, 0.21053, 0.29564, 0.44456, 0.70262, 1.1422, 1.8815", \
            "0.11601, 0.14456, 0.17829, 0.24069, 0.31788, 0.45821, 0.71162, 1.1484, 1.8871");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1139, 0.1383, 0.16726, 0.22088, 0.27949, 0.37489, 0.53378, 0.79805, 1.2381", \
            "0.13138, 0.15575, 0.18466, 0.23832, 0.29694, 0.39234, 0.55123, 0.8155, 1.2556", \
            "0.14893, 0.17326, 0.20215, 0.25579, 0.31443, 0.40986, 0.56876, 0.83304, 1.2731", \
            "0.18396, 0.20816, 0.23703, 0.29068, 0.34938, 0.44487, 0.60383, 0.86812, 1.3082", \
            "0.24804, 0.27378, 0.30318, 0.35702, 0.41596, 0.51143, 0.67039, 0.93474, 1.3748", \
            "0.33938, 0.37064, 0.40376, 0.45998, 0.51946, 0.61515, 0.7743, 1.0385, 1.4785", \
            "0.45915, 0.49886, 0.53894, 0.60069, 0.66156, 0.75758, 0.91685, 1.1818, 1.6216", \
            "0.60722, 0.65758, 0.70884, 0.78203, 0.84741, 0.94498, 1.1038, 1.3681, 1.8094");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027709, 0.045255, 0.072739, 0.13513, 0.20997, 0.33579, 0.54799, 0.9023, 1.493", \
            "0.02771, 0.045309, 0.072788, 0.13515, 0.21, 0.33581, 0.548, 0.9023, 1.493", \
            "0.027715, 0.045349, 0.072862, 0.13521, 0.21002, 0.33584, 0.54801, 0.90231, 1.493", \
            "0.027856, 0.045524, 0.072994, 0.13534, 0.21007, 0.3359, 0.54803, 0.90235, 1.493", \
            "0.033354, 0.049273, 0.075211, 0.13621, 0.21059, 0.33624, 0.54823, 0.90246, 1.493", \
            "0.046914, 0.062745, 0.086437, 0.14316, 0.21479, 0.33845, 0.54964, 0.90283, 1.4934", \
            "0.06867, 0.086227, 0.10824, 0.1591, 0.22578, 0.34524, 0.55366, 0.90617, 1.4953", \
            "0.10138, 0.12273, 0.14601, 0.19122, 0.24997, 0.36046, 0.56202, 0.91081, 1.4986");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007854, 0.007818, 0.007931, 0.008136, 0.008269, 0.008378, 0.008459, 0.008516, 0.008561", \
            "0.007777, 0.007741, 0.007854, 0.008058, 0.00819, 0.008301, 0.008382, 0.008439, 0.008484", \
            "0.007726, 0.00769, 0.007802, 0.008004, 0.008135, 0.008246, 0.008329, 0.008387, 0.008432", \
            "0.007665, 0.007628, 0.007736, 0.007928, 0.008056, 0.008168, 0.008255, 0.008317, 0.008366", \
            "0.007634, 0.007577, 0.007661, 0.007828, 0.007953, 0.008071, 0.008167, 0.008241, 0.008298", \
            "0.007795, 0.007635, 0.007659, 0.007775, 0.007883, 0.008001, 0.008117, 0.008205, 0.008275", \
            "0.008396, 0.008015, 0.007935, 0.007966, 0.008034, 0.008131, 0.008244, 0.008358, 0.008449", \
            "0.009998, 0.009234, 0.008975, 0.008871, 0.008873, 0.00892, 0.009002, 0.009106, 0.009212");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009414, 0.009703, 0.009989, 0.01022, 0.01032, 0.0104, 0.01046, 0.0105, 0.01055", \
            "0.009351, 0.009633, 0.009913, 0.01016, 0.01026, 0.01034, 0.01039, 0.01044, 0.01048", \
            "0.009294, 0.009558, 0.009823, 0.01007, 0.01018, 0.01027, 0.01033, 0.01038, 0.01042", \
            "0.009216, 0.009428, 0.009664, 0.009919, 0.01005, 0.01016, 0.01023, 0.01029, 0.01034", \
            "0.009222, 0.009334, 0.009517, 0.009761, 0.009912, 0.01004, 0.01014, 0.01022, 0.01029", \
            "0.009485, 0.009449, 0.00955, 0.009745, 0.009892, 0.01004, 0.01017, 0.01027, 0.01035", \
            "0.01028, 0.01002, 0.009995, 0.0101, 0.01021, 0.01035, 0.01049, 0.01062, 0.01072", \
            "0.01213, 0.01151, 0.01129, 0.01124, 0.01129, 0.01138, 0.0115, 0.01163, 0.01177");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.25481, 0.29453, 0.33852, 0.41212, 0.486, 0.60101, 0.78907, 1.1005, 1.6185", \
            "0.26903, 0.30874, 0.3527, 0.42629, 0.50018, 0.61519, 0.80325, 1.1146, 1.6327", \
            "0.28277, 0.32248, 0.36647, 0.44002, 0.5139, 0.62891, 0.81698, 1.1284, 1.6464", \
            "0.3085, 0.34821, 0.3922, 0.46572, 0.53963, 0.65463, 0.84268, 1.1541, 1.6721", \
            "0.35769, 0.39735, 0.44128, 0.51474, 0.58883, 0.70394, 0.89196, 1.2034, 1.7214", \
            "0.44457, 0.48652, 0.53218, 0.60681, 0.68116, 0.79643, 0.98437, 1.2958, 1.8138", \
            "0.57369, 0.62133, 0.67213, 0.75195, 0.82872, 0.94574, 1.1348, 1.4461, 1.9631", \
            "0.74953, 0.80687, 0.86847, 0.95943, 1.0413, 1.1609, 1.351, 1.6635, 2.1811");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055011, 0.080658, 0.11648, 0.19222, 0.28185, 0.43462, 0.69684, 1.1395, 1.8802", \
            "0.055015, 0.080693, 0.11656, 0.19225, 0.28187, 0.43464, 0.69686, 1.1395, 1.8802", \
            "0.055015, 0.080681, 0.11658, 0.19234, 0.28191, 0.43466, 0.69687, 1.1395, 1.8802", \
            "0.055015, 0.080687, 0.11659, 0.19237, 0.28195, 0.43471, 0.69693, 1.1395, 1.8802", \
            "0.055065, 0.080786, 0.11667, 0.19245, 0.28237, 0.43475, 0.69703, 1.1396, 1.8802", \
            "0.061531, 0.086866, 0.12167, 0.19546, 0.28394, 0.43614, 0.69781, 1.1397, 1.8805", \
            "0.076772, 0.10304, 0.13737, 0.20877, 0.29459, 0.44372, 0.70188, 1.1418, 1.8814", \
            "0.10688, 0.13594, 0.17128, 0.23767, 0.3171, 0.45862, 0.71138, 1.1476, 1.8857");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12063, 0.1456, 0.17508, 0.22937, 0.28841, 0.3842, 0.54343, 0.808, 1.2483", \
            "0.13798, 0.16292, 0.19236, 0.24667, 0.30572, 0.40152, 0.56075, 0.82531, 1.2656", \
            "0.15555, 0.18046, 0.20988, 0.26416, 0.32322, 0.41904, 0.57828, 0.84286, 1.2832", \
            "0.19075, 0.21552, 0.24489, 0.29916, 0.35827, 0.45413, 0.6134, 0.878, 1.3184", \
            "0.25743, 0.28313, 0.31268, 0.36698, 0.42623, 0.5221, 0.68139, 0.94598, 1.3863", \
            "0.35494, 0.38587, 0.41885, 0.47518, 0.53486, 0.63087, 0.79048, 1.0549, 1.4952", \
            "0.48445, 0.52354, 0.5631, 0.62457, 0.68554, 0.78186, 0.94139, 1.2067, 1.6471", \
            "0.64686, 0.69641, 0.74672, 0.8189, 0.88397, 0.98166, 1.1408, 1.4054, 1.8476");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.02886, 0.046537, 0.074102, 0.13651, 0.21129, 0.33699, 0.54903, 0.9032, 1.4938", \
            "0.028861, 0.046591, 0.074143, 0.13653, 0.21131, 0.337, 0.54904, 0.90321, 1.4938", \
            "0.028857, 0.046613, 0.074242, 0.1366, 0.21132, 0.33702, 0.54906, 0.90323, 1.4938", \
            "0.028839, 0.046675, 0.074304, 0.13662, 0.21136, 0.33702, 0.54907, 0.90322, 1.4938", \
            "0.033071, 0.049208, 0.075529, 0.13709, 0.21181, 0.33728, 0.54919, 0.9033, 1.4939", \
            "0.046001, 0.061917, 0.08589, 0.14322, 0.21509, 0.33888, 0.54999, 0.90393, 1.4942", \
            "0.066917, 0.084327, 0.10653, 0.15819, 0.2253, 0.34522, 0.5534, 0.9069, 1.4955", \
            "0.098478, 0.11948, 0.14256, 0.18836, 0.24822, 0.3599, 0.5625, 0.91222, 1.5011");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007854, 0.007818, 0.007931, 0.008137, 0.008273, 0.008385, 0.008465, 0.008521, 0.008565", \
            "0.007777, 0.007741, 0.007854, 0.008058, 0.008194, 0.008306, 0.008388, 0.008444, 0.008488", \
            "0.007726, 0.00769, 0.007802, 0.008005, 0.00814, 0.008252, 0.008335, 0.008392, 0.008436", \
            "0.007664, 0.007628, 0.007739, 0.007935, 0.008067, 0.00818, 0.008264, 0.008324, 0.00837", \
            "0.007617, 0.007569, 0.007663, 0.007843, 0.007971, 0.008087, 0.00818, 0.008249, 0.008302", \
            "0.007703, 0.007576, 0.007623, 0.007763, 0.007881, 0.008, 0.00811, 0.00819, 0.008254", \
            "0.008102, 0.007799, 0.007758, 0.007823, 0.007909, 0.008018, 0.008134, 0.008243, 0.00833", \
            "0.0094, 0.008748, 0.00854, 0.008475, 0.008497, 0.00856, 0.008655, 0.008765, 0.00887");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01052, 0.01079, 0.01108, 0.01135, 0.01147, 0.01157, 0.01166, 0.01173, 0.0118", \
            "0.01045, 0.01071, 0.011, 0.01127, 0.0114, 0.0115, 0.01158, 0.01166, 0.01173", \
            "0.0104, 0.01065, 0.01092, 0.01119, 0.01133, 0.01144, 0.01153, 0.0116, 0.01167", \
            "0.01033, 0.01054, 0.01079, 0.01106, 0.01121, 0.01134, 0.01144, 0.01152, 0.0116", \
            "0.01034, 0.01046, 0.01065, 0.01091, 0.01108, 0.01123, 0.01135, 0.01146, 0.01155", \
            "0.01059, 0.01057, 0.01068, 0.01089, 0.01106, 0.01122, 0.01138, 0.0115, 0.01161", \
            "0.01137, 0.01112, 0.01111, 0.01123, 0.01136, 0.01151, 0.01168, 0.01183, 0.01196", \
            "0.01318, 0.01259, 0.01239, 0.01236, 0.01241, 0.01252, 0.01266, 0.01282, 0.01298");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.26213, 0.30185, 0.34584, 0.41944, 0.49333, 0.60834, 0.7964, 1.1078, 1.6258", \
            "0.27788, 0.31759, 0.36155, 0.43515, 0.50904, 0.62405, 0.81212, 1.1235, 1.6415", \
            "0.2922, 0.33191, 0.37593, 0.44944, 0.52333, 0.63834, 0.82641, 1.1378, 1.6558", \
            "0.31828, 0.35799, 0.40198, 0.47547, 0.54934, 0.66435, 0.85241, 1.1638, 1.6818", \
            "0.36591, 0.40559, 0.44955, 0.52304, 0.59717, 0.71236, 0.90037, 1.2118, 1.7298", \
            "0.44778, 0.48923, 0.53452, 0.60886, 0.68315, 0.79844, 0.98649, 1.2979, 1.8159", \
            "0.56898, 0.61505, 0.66476, 0.74401, 0.82064, 0.93753, 1.1265, 1.4377, 1.9546", \
            "0.73473, 0.78947, 0.84851, 0.93787, 1.0196, 1.1398, 1.3301, 1.6425, 2.1597");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055008, 0.080658, 0.11649, 0.19222, 0.28185, 0.43462, 0.69684, 1.1395, 1.8802", \
            "0.055015, 0.080693, 0.11656, 0.19226, 0.28187, 0.43464, 0.69686, 1.1395, 1.8802", \
            "0.055008, 0.08069, 0.11658, 0.1923, 0.28189, 0.43468, 0.69688, 1.1395, 1.8802", \
            "0.055013, 0.080694, 0.11657, 0.19239, 0.28197, 0.4347, 0.69689, 1.1395, 1.8802", \
            "0.055031, 0.080723, 0.11665, 0.19251, 0.28221, 0.43502, 0.69703, 1.1396, 1.8802", \
            "0.059859, 0.085335, 0.12046, 0.19465, 0.28355, 0.43589, 0.69784, 1.1396, 1.8805", \
            "0.071373, 0.098047, 0.13351, 0.20653, 0.29322, 0.44242, 0.7007, 1.1417, 1.8812", \
            "0.096679, 0.12574, 0.16216, 0.23206, 0.31398, 0.45705, 0.71011, 1.1472, 1.8836");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12501, 0.15062, 0.18073, 0.23584, 0.29545, 0.3918, 0.55153, 0.81652, 1.2572", \
            "0.14237, 0.16796, 0.19803, 0.25315, 0.31277, 0.40912, 0.56885, 0.83383, 1.2745", \
            "0.16004, 0.1856, 0.21563, 0.27071, 0.33034, 0.4267, 0.58643, 0.85143, 1.2921", \
            "0.19555, 0.22092, 0.25085, 0.30589, 0.36553, 0.4619, 0.62167, 0.88668, 1.3274", \
            "0.26428, 0.29008, 0.31995, 0.37482, 0.43454, 0.53081, 0.69058, 0.9556, 1.3963", \
            "0.36691, 0.39776, 0.43077, 0.48736, 0.54734, 0.64368, 0.80379, 1.0686, 1.5092", \
            "0.50478, 0.54354, 0.58283, 0.64429, 0.70547, 0.80209, 0.96207, 1.2277, 1.6685", \
            "0.67994, 0.72897, 0.7787, 0.85032, 0.91532, 1.0132, 1.1728, 1.4381, 1.8807");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.030095, 0.047975, 0.075701, 0.13829, 0.21309, 0.33869, 0.55053, 0.90447, 1.4949", \
            "0.03008, 0.048012, 0.075781, 0.13831, 0.2131, 0.3387, 0.55054, 0.90448, 1.4949", \
            "0.03004, 0.048001, 0.075836, 0.13836, 0.21312, 0.33872, 0.55055, 0.90449, 1.4949", \
            "0.029866, 0.047923, 0.075759, 0.13843, 0.21311, 0.33868, 0.55055, 0.9045, 1.4949", \
            "0.033135, 0.049559, 0.07637, 0.13825, 0.21314, 0.33889, 0.55065, 0.90451, 1.4949", \
            "0.045629, 0.061657, 0.085903, 0.1436, 0.21598, 0.33996, 0.55119, 0.90496, 1.495", \
            "0.065935, 0.083289, 0.1057, 0.15793, 0.22553, 0.3462, 0.55473, 0.90729, 1.4961", \
            "0.096698, 0.11746, 0.14045, 0.18667, 0.24713, 0.35976, 0.56301, 0.91286, 1.502");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007853, 0.007818, 0.007931, 0.008137, 0.008274, 0.008387, 0.008468, 0.008523, 0.008566", \
            "0.007776, 0.00774, 0.007853, 0.008059, 0.008195, 0.008309, 0.00839, 0.008446, 0.008489", \
            "0.007725, 0.007689, 0.007802, 0.008006, 0.008141, 0.008255, 0.008337, 0.008394, 0.008437", \
            "0.007664, 0.007628, 0.007739, 0.007939, 0.008072, 0.008185, 0.008269, 0.008328, 0.008373", \
            "0.00761, 0.007568, 0.007669, 0.007856, 0.007985, 0.0081, 0.00819, 0.008256, 0.008306", \
            "0.007655, 0.007553, 0.007618, 0.007775, 0.007899, 0.008018, 0.008122, 0.008196, 0.008254", \
            "0.007919, 0.007682, 0.007677, 0.007774, 0.007876, 0.007992, 0.008107, 0.008207, 0.008283", \
            "0.008929, 0.008398, 0.008249, 0.008231, 0.008277, 0.00836, 0.008466, 0.008581, 0.008678");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01151, 0.01177, 0.01207, 0.01236, 0.01251, 0.01264, 0.01276, 0.01286, 0.01295", \
            "0.01144, 0.0117, 0.01199, 0.01229, 0.01244, 0.01257, 0.01268, 0.01279, 0.01288", \
            "0.0114, 0.01165, 0.01193, 0.01223, 0.01238, 0.01252, 0.01264, 0.01274, 0.01284", \
            "0.01135, 0.01157, 0.01182, 0.01212, 0.01229, 0.01244, 0.01256, 0.01268, 0.01278", \
            "0.01137, 0.0115, 0.0117, 0.01199, 0.01217, 0.01234, 0.01249, 0.01262, 0.01274", \
            "0.01163, 0.01162, 0.01174, 0.01198, 0.01215, 0.01234, 0.01252, 0.01267, 0.0128", \
            "0.0124, 0.01217, 0.01217, 0.01231, 0.01245, 0.01262, 0.01281, 0.01299, 0.01314", \
            "0.01419, 0.01363, 0.01344, 0.01343, 0.0135, 0.01362, 0.01378, 0.01396, 0.01414");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00284619;
      rise_capacitance : 0.00284602;
      fall_capacitance : 0.00284619;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001228, -0.001227, -0.001227, -0.001227, -0.001226, -0.001224, -0.001221");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001733, 0.001733, 0.001733, 0.001733, 0.001734, 0.001736, 0.001738");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279368;
      rise_capacitance : 0.00279368;
      fall_capacitance : 0.0027296;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001305, -0.001304, -0.001304, -0.001304, -0.001304, -0.001303, -0.001301");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001317, 0.001317, 0.001317, 0.001317, 0.001318, 0.001319, 0.001321");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00278389;
      rise_capacitance : 0.00278389;
      fall_capacitance : 0.00271054;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001304, -0.001304, -0.001304, -0.001304, -0.001303, -0.001302, -0.0013");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001317, 0.001317, 0.001317, 0.001317, 0.001318, 0.001319, 0.001321");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0027786;
      rise_capacitance : 0.0027786;
      fall_capacitance : 0.00269819;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001304, -0.001304, -0.001304, -0.001304, -0.001303, -0.001302, -0.0013");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001317, 0.001317, 0.001317, 0.001317, 0.001318, 0.001319, 0.001321");
        }
      }
    }
  }
}
