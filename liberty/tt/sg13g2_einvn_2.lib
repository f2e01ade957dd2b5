/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_typ_1p20V_25C.lib */
library (impulse_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    cell_leakage_power : 135.451;
    leakage_power () {
      when : "!A&!TE_B&Z";
      value : 192.436;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 72.1253;
    }
    leakage_power () {
      when : "A&!TE_B&!Z";
      value : 219.88;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 57.3625;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      three_state : TE_B;
      max_capacitance : 0.604564;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.039277, 0.049263, 0.088361, 0.17342, 0.26308, 0.41111, 0.6588, 1.0715, 1.7593", \
            "0.052327, 0.061996, 0.10112, 0.1867, 0.27665, 0.42491, 0.67277, 1.0856, 1.7735", \
            "0.063958, 0.075743, 0.11488, 0.20042, 0.29048, 0.43887, 0.68685, 1.0998, 1.7877", \
            "0.07974, 0.095442, 0.14334, 0.22844, 0.31841, 0.46685, 0.71493, 1.128, 1.8159", \
            "0.10067, 0.12188, 0.1874, 0.28632, 0.37578, 0.52388, 0.77183, 1.1848, 1.8729", \
            "0.12761, 0.15596, 0.24535, 0.38282, 0.49097, 0.64038, 0.88731, 1.2998, 1.9875", \
            "0.16097, 0.19882, 0.31894, 0.50851, 0.66008, 0.85867, 1.122, 1.5325, 2.2186", \
            "0.19953, 0.25013, 0.41116, 0.66745, 0.87659, 1.1551, 1.523, 2.0017, 2.6868");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.034344, 0.047249, 0.10002, 0.21779, 0.3427, 0.54928, 0.89517, 1.4717, 2.4325", \
            "0.037549, 0.048619, 0.10007, 0.2178, 0.34272, 0.54929, 0.89518, 1.4717, 2.4325", \
            "0.046921, 0.055955, 0.10139, 0.21785, 0.34275, 0.54931, 0.89519, 1.4717, 2.4325", \
            "0.062846, 0.074367, 0.11335, 0.21911, 0.34281, 0.54931, 0.89523, 1.4717, 2.4325", \
            "0.087017, 0.10221, 0.14974, 0.23896, 0.34935, 0.5495, 0.89524, 1.4717, 2.4325", \
            "0.12463, 0.1451, 0.20929, 0.3091, 0.40091, 0.57394, 0.89836, 1.4721, 2.4327", \
            "0.18498, 0.21229, 0.29905, 0.43504, 0.5439, 0.6957, 0.96948, 1.4898, 2.4336", \
            "0.28488, 0.32155, 0.43802, 0.62334, 0.77359, 0.97237, 1.2412, 1.6752, 2.504");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.031104, 0.038149, 0.065766, 0.12596, 0.18945, 0.2943, 0.46975, 0.76209, 1.2493", \
            "0.045607, 0.052762, 0.080511, 0.14113, 0.20481, 0.3098, 0.48535, 0.77776, 1.265", \
            "0.056755, 0.06631, 0.095736, 0.15637, 0.22015, 0.32523, 0.50085, 0.79331, 1.2806", \
            "0.072664, 0.085729, 0.12487, 0.18707, 0.2508, 0.35592, 0.53161, 0.82414, 1.3115", \
            "0.094473, 0.11259, 0.16748, 0.24827, 0.31326, 0.41808, 0.59365, 0.88615, 1.3735", \
            "0.12329, 0.14838, 0.22542, 0.3405, 0.42926, 0.54436, 0.71904, 1.0111, 1.4982", \
            "0.16, 0.1946, 0.30175, 0.46485, 0.59219, 0.75654, 0.96931, 1.2633, 1.7488", \
            "0.20466, 0.25213, 0.40025, 0.62829, 0.80902, 1.0451, 1.3517, 1.744, 2.2556");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.022193, 0.03096, 0.066783, 0.14647, 0.23089, 0.37049, 0.6042, 0.99373, 1.6429", \
            "0.026349, 0.033228, 0.066713, 0.14649, 0.23091, 0.37049, 0.60421, 0.99373, 1.6429", \
            "0.03533, 0.041378, 0.069682, 0.14647, 0.23095, 0.3705, 0.60423, 0.99373, 1.6429", \
            "0.049932, 0.058031, 0.083878, 0.15028, 0.23104, 0.37054, 0.60426, 0.99378, 1.643", \
            "0.073606, 0.084862, 0.11888, 0.17564, 0.24407, 0.37276, 0.60438, 0.99391, 1.643", \
            "0.11131, 0.12726, 0.17526, 0.2469, 0.30539, 0.41075, 0.61616, 0.99445, 1.6433", \
            "0.17227, 0.19495, 0.26327, 0.36462, 0.4434, 0.54802, 0.71252, 1.0369, 1.6465", \
            "0.27331, 0.30552, 0.40296, 0.5477, 0.66024, 0.80589, 0.99815, 1.2658, 1.7742");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.007861, 0.008055, 0.008396, 0.008587, 0.008648, 0.00869, 0.008716, 0.008733, 0.008743", \
            "0.007483, 0.007615, 0.007992, 0.008337, 0.008478, 0.008582, 0.008653, 0.0087, 0.00873", \
            "0.007469, 0.007536, 0.007808, 0.008165, 0.008343, 0.008485, 0.008589, 0.00866, 0.008706", \
            "0.007685, 0.007672, 0.007745, 0.007994, 0.008174, 0.008346, 0.008488, 0.008591, 0.008662", \
            "0.008405, 0.00829, 0.008082, 0.008039, 0.008115, 0.008241, 0.008382, 0.008508, 0.008602", \
            "0.01022, 0.009956, 0.009343, 0.008808, 0.008599, 0.008492, 0.008484, 0.008528, 0.008593", \
            "0.01439, 0.0139, 0.01264, 0.01132, 0.01061, 0.009963, 0.009459, 0.009136, 0.00895", \
            "0.02345, 0.02265, 0.02043, 0.01781, 0.01623, 0.01462, 0.01308, 0.01175, 0.01073");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("-0.002106, -0.001903, -0.001575, -0.001406, -0.001353, -0.001319, -0.001297, -0.001282, -0.001273", \
            "-0.002566, -0.002382, -0.001935, -0.001591, -0.001462, -0.001371, -0.001311, -0.001271, -0.001246", \
            "-0.002656, -0.002536, -0.002148, -0.00175, -0.001577, -0.001447, -0.001356, -0.001296, -0.001257", \
            "-0.002516, -0.002492, -0.002295, -0.001939, -0.001738, -0.001567, -0.001437, -0.001347, -0.001287", \
            "-0.001852, -0.001951, -0.002076, -0.001979, -0.001837, -0.001674, -0.001527, -0.001411, -0.001329", \
            "-5.858e-5, -0.0003288, -0.0009191, -0.001355, -0.001474, -0.001494, -0.001445, -0.001381, -0.00132", \
            "0.004123, 0.003615, 0.002321, 0.001011, 0.0003511, -0.0001961, -0.0005877, -0.0008242, -0.0009691", \
            "0.0132, 0.01241, 0.01014, 0.007399, 0.005794, 0.004217, 0.002775, 0.00159, 0.0007053");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.042389, 0.051762, 0.090105, 0.17569, 0.26646, 0.41658, 0.66794, 1.0869, 1.7851", \
            "0.057173, 0.066542, 0.10486, 0.19043, 0.28119, 0.43131, 0.68267, 1.1016, 1.7998", \
            "0.068896, 0.079278, 0.11784, 0.2034, 0.29416, 0.44428, 0.69563, 1.1146, 1.8128", \
            "0.085407, 0.098421, 0.14245, 0.22831, 0.31908, 0.46918, 0.72054, 1.1395, 1.8377", \
            "0.10526, 0.12351, 0.18106, 0.27743, 0.36844, 0.51867, 0.77004, 1.189, 1.8872", \
            "0.11962, 0.14755, 0.23098, 0.35755, 0.46339, 0.61704, 0.86884, 1.2879, 1.9862", \
            "0.10403, 0.14862, 0.27816, 0.46149, 0.60325, 0.79437, 1.0645, 1.4848, 2.1836", \
            "0.0011083, 0.072895, 0.27959, 0.56321, 0.77178, 1.0371, 1.3878, 1.8689, 2.5766");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.035808, 0.049197, 0.10406, 0.22655, 0.35645, 0.5713, 0.93103, 1.5306, 2.5298", \
            "0.037019, 0.049777, 0.10409, 0.22656, 0.35647, 0.5713, 0.93103, 1.5306, 2.5298", \
            "0.041685, 0.053372, 0.10493, 0.22658, 0.3565, 0.57132, 0.93104, 1.5306, 2.5298", \
            "0.053891, 0.065599, 0.11211, 0.22762, 0.3566, 0.57138, 0.93106, 1.5306, 2.5298", \
            "0.077843, 0.090799, 0.13804, 0.24115, 0.36182, 0.57168, 0.93112, 1.5307, 2.5299", \
            "0.12401, 0.13946, 0.19234, 0.29361, 0.3988, 0.59071, 0.93483, 1.5307, 2.5301", \
            "0.21108, 0.23064, 0.29466, 0.40698, 0.51364, 0.6821, 0.98893, 1.5477, 2.5303", \
            "0.37822, 0.40223, 0.48344, 0.61857, 0.73795, 0.91796, 1.2019, 1.6887, 2.5909");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.064713, 0.071757, 0.099284, 0.1597, 0.22372, 0.32958, 0.50682, 0.80223, 1.2946", \
            "0.081403, 0.088457, 0.116, 0.17641, 0.24042, 0.34628, 0.52352, 0.81893, 1.3113", \
            "0.096543, 0.10366, 0.13126, 0.19166, 0.25567, 0.36152, 0.53877, 0.83417, 1.3265", \
            "0.11925, 0.12674, 0.15497, 0.21571, 0.27967, 0.38551, 0.56276, 0.85816, 1.3505", \
            "0.15049, 0.15867, 0.18796, 0.24916, 0.31356, 0.41917, 0.59648, 0.89175, 1.3844", \
            "0.19072, 0.20022, 0.23191, 0.29389, 0.35827, 0.46482, 0.64314, 0.9384, 1.4307", \
            "0.23952, 0.2513, 0.28782, 0.35249, 0.41724, 0.5236, 0.70161, 0.99754, 1.4867", \
            "0.29431, 0.30968, 0.35484, 0.42661, 0.49328, 0.60062, 0.77903, 1.0755, 1.5655");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.025488, 0.033933, 0.06931, 0.15031, 0.23677, 0.37989, 0.61953, 1.0189, 1.6846", \
            "0.025557, 0.033991, 0.069395, 0.15034, 0.23679, 0.3799, 0.61954, 1.0189, 1.6846", \
            "0.025966, 0.034338, 0.069542, 0.15042, 0.23684, 0.37993, 0.61956, 1.019, 1.6846", \
            "0.027902, 0.035975, 0.070422, 0.15082, 0.23697, 0.38003, 0.61961, 1.019, 1.6846", \
            "0.031413, 0.039123, 0.072342, 0.1517, 0.23773, 0.38056, 0.61984, 1.0191, 1.6847", \
            "0.037841, 0.045119, 0.076238, 0.15315, 0.23841, 0.38135, 0.62057, 1.0198, 1.685", \
            "0.048502, 0.055611, 0.08482, 0.15717, 0.24045, 0.38185, 0.62136, 1.0204, 1.6866", \
            "0.065643, 0.073021, 0.10135, 0.16859, 0.2474, 0.38586, 0.62321, 1.0214, 1.6876");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.15755, 0.1652, 0.19148, 0.05915, 0.049382, 0.047002, 0.045766, 0.045197, 0.044863", \
            "0.17303, 0.1805, 0.20703, 0.077168, 0.067182, 0.064442, 0.063562, 0.063019, 0.062687", \
            "0.18423, 0.19161, 0.21765, 0.094605, 0.085682, 0.08258, 0.080772, 0.080041, 0.07968", \
            "0.2013, 0.2081, 0.23301, 0.12131, 0.11505, 0.1113, 0.10884, 0.10667, 0.10523", \
            "0.22632, 0.23215, 0.25514, 0.16228, 0.15484, 0.14393, 0.13507, 0.13524, 0.13312", \
            "0.26339, 0.26731, 0.28586, 0.21915, 0.20266, 0.17764, 0.18287, 0.18104, 0.17984", \
            "0.31872, 0.3221, 0.33323, 0.29273, 0.24775, 0.23137, 0.23094, 0.25209, 0.24992", \
            "0.38661, 0.39021, 0.4039, 0.35166, 0.31081, 0.29913, 0.29013, 0.31309, 0.32253");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.13258, 0.17699, 0.3595, 0.76746, 1.2002, 1.9158, 3.1139, 5.1106, 8.4383", \
            "0.13336, 0.17764, 0.36024, 0.76846, 1.2013, 1.9169, 3.115, 5.1116, 8.4391", \
            "0.13505, 0.17875, 0.3604, 0.76863, 1.2015, 1.9172, 3.1153, 5.112, 8.4395", \
            "0.13745, 0.18106, 0.36123, 0.76877, 1.2016, 1.9174, 3.1156, 5.1123, 8.4398", \
            "0.14122, 0.184, 0.36354, 0.76894, 1.2017, 1.9175, 3.1157, 5.1125, 8.4401", \
            "0.14944, 0.19036, 0.36639, 0.77074, 1.202, 1.9175, 3.1157, 5.1126, 8.4402", \
            "0.1654, 0.20425, 0.37338, 0.77336, 1.204, 1.9178, 3.1158, 5.1123, 8.4401", \
            "0.19322, 0.23074, 0.39115, 0.77993, 1.2069, 1.9199, 3.1161, 5.1126, 8.4399");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.14862, 0.1579, 0.18738, 0.10543, 0.02719, 0.024041, 0.022658, 0.022159, 0.021916", \
            "0.14156, 0.15016, 0.17931, 0.096507, 0.054717, 0.051684, 0.050521, 0.049895, 0.049511", \
            "0.13867, 0.14567, 0.1717, 0.099068, 0.084729, 0.081849, 0.055164, 0.036731, 0.033627", \
            "0.14772, 0.15397, 0.16886, 0.15199, 0.12413, 0.053955, 0.044453, 0.039475, 0.036313", \
            "0.13508, 0.14101, 0.15801, 0.14731, 0.095313, 0.073582, 0.063136, 0.056935, 0.053174", \
            "0.15802, 0.1623, 0.16632, 0.16835, 0.14288, 0.12038, 0.10602, 0.094314, 0.086132", \
            "0.22909, 0.23281, 0.23831, 0.24105, 0.23747, 0.21363, 0.18974, 0.172, 0.15549", \
            "0.38518, 0.38725, 0.3936, 0.39508, 0.39446, 0.39245, 0.36525, 0.33268, 0.30936");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00556376, 0.00878014, 0.0219503, 0.0513638, 0.0825638, 0.134164, 0.220564, 0.364564, 0.604564");
          values ("0.14313, 0.18728, 0.36964, 0.77772, 1.2106, 1.9263, 3.1246, 5.1214, 8.4491", \
            "0.15471, 0.1976, 0.37656, 0.7815, 1.2124, 1.9265, 3.1247, 5.1216, 8.4493", \
            "0.16861, 0.20944, 0.38385, 0.78532, 1.2156, 1.9293, 3.1251, 5.1219, 8.4496", \
            "0.19958, 0.23952, 0.40513, 0.79704, 1.2227, 1.9334, 3.1288, 5.1229, 8.4499", \
            "0.26896, 0.30484, 0.46313, 0.83621, 1.2503, 1.9494, 3.1359, 5.1268, 8.4519", \
            "0.42904, 0.46086, 0.59856, 0.94712, 1.3394, 2.0144, 3.1766, 5.1451, 8.4576", \
            "0.75965, 0.79022, 0.91515, 1.2183, 1.5794, 2.2126, 3.3256, 5.244, 8.5053", \
            "1.429, 1.4576, 1.5787, 1.8516, 2.1603, 2.7267, 3.7585, 5.5803, 8.7391");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671966;
      rise_capacitance : 0.00671939;
      fall_capacitance : 0.00671966;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00503556;
      rise_capacitance : 0.00503136;
      fall_capacitance : 0.00503556;
    }
  }
}
