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
  cell (sg13g2_einvn_4) {
    area : 23.5872;
    cell_leakage_power : 1073.81;
    leakage_power () {
      when : "!A&!TE_B&Z";
      value : 705.163;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 619.99;
    }
    leakage_power () {
      when : "A&!TE_B&!Z";
      value : 2057.31;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 912.766;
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
      max_capacitance : 1.20779;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.051376, 0.072043, 0.13212, 0.26383, 0.40483, 0.6378, 1.0277, 1.6775, 2.7605", \
            "0.064123, 0.084656, 0.14535, 0.27782, 0.41913, 0.65233, 1.0424, 1.6923, 2.7753", \
            "0.078664, 0.098939, 0.15941, 0.29215, 0.43367, 0.66703, 1.0573, 1.7072, 2.7903", \
            "0.099587, 0.12666, 0.18853, 0.32115, 0.46283, 0.6964, 1.0868, 1.7369, 2.8201", \
            "0.12788, 0.16571, 0.247, 0.38088, 0.52229, 0.75582, 1.1464, 1.7966, 2.8799", \
            "0.16379, 0.2166, 0.33179, 0.5018, 0.6438, 0.87649, 1.2667, 1.9168, 3.0001", \
            "0.20769, 0.27997, 0.44156, 0.68421, 0.874, 1.1218, 1.5099, 2.1587, 3.2414", \
            "0.25851, 0.35633, 0.57815, 0.92091, 1.1933, 1.5448, 2.0006, 2.6488, 3.7279");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.04472, 0.071301, 0.15209, 0.3324, 0.52616, 0.84659, 1.3831, 2.2773, 3.7677", \
            "0.045338, 0.071353, 0.15211, 0.33242, 0.52617, 0.8466, 1.3831, 2.2773, 3.7677", \
            "0.052271, 0.074124, 0.15213, 0.33243, 0.52618, 0.84663, 1.3831, 2.2774, 3.7677", \
            "0.071274, 0.089549, 0.15608, 0.33252, 0.5262, 0.84664, 1.3831, 2.2774, 3.7677", \
            "0.10022, 0.12534, 0.18385, 0.33829, 0.52643, 0.84675, 1.3832, 2.2774, 3.7677", \
            "0.14574, 0.18079, 0.25692, 0.38767, 0.54934, 0.84923, 1.3836, 2.2775, 3.7677", \
            "0.21644, 0.26561, 0.37324, 0.5342, 0.67042, 0.91991, 1.4008, 2.2778, 3.7682", \
            "0.33101, 0.39843, 0.54978, 0.77758, 0.95662, 1.1958, 1.5868, 2.3517, 3.7721");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.041227, 0.056607, 0.10144, 0.19988, 0.30527, 0.47942, 0.77091, 1.2567, 2.0662", \
            "0.055734, 0.071111, 0.11651, 0.21554, 0.32117, 0.49548, 0.78707, 1.2729, 2.0825", \
            "0.070122, 0.086631, 0.13184, 0.23113, 0.33691, 0.51134, 0.80302, 1.2889, 2.0985", \
            "0.090892, 0.11378, 0.16312, 0.26231, 0.36824, 0.54281, 0.83461, 1.3206, 2.1302", \
            "0.11991, 0.15238, 0.22133, 0.32601, 0.43166, 0.60621, 0.89807, 1.3841, 2.1938", \
            "0.15851, 0.20481, 0.30415, 0.4482, 0.56088, 0.73458, 1.026, 1.5118, 2.3214", \
            "0.2082, 0.27336, 0.41574, 0.62496, 0.78621, 0.99284, 1.2844, 1.7687, 2.5774", \
            "0.27025, 0.36078, 0.56159, 0.86325, 1.0986, 1.3993, 1.784, 2.2886, 3.0935");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.030628, 0.049835, 0.1081, 0.23777, 0.37696, 0.60713, 0.9925, 1.6348, 2.7052", \
            "0.032043, 0.049683, 0.10806, 0.23778, 0.37698, 0.60714, 0.99251, 1.6348, 2.7052", \
            "0.039715, 0.054034, 0.10797, 0.23777, 0.37699, 0.60715, 0.99252, 1.6348, 2.7052", \
            "0.057037, 0.071119, 0.11472, 0.23778, 0.37703, 0.60716, 0.99253, 1.6348, 2.7052", \
            "0.085227, 0.10427, 0.14638, 0.24875, 0.37828, 0.60741, 0.99264, 1.6348, 2.7053", \
            "0.13019, 0.15796, 0.21618, 0.30732, 0.41258, 0.61688, 0.99307, 1.6352, 2.7054", \
            "0.20137, 0.24229, 0.32796, 0.45098, 0.54919, 0.70946, 1.0305, 1.6374, 2.7058", \
            "0.31691, 0.37632, 0.50259, 0.68306, 0.82076, 1.0007, 1.2563, 1.7603, 2.7297");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.01168, 0.01204, 0.0124, 0.01257, 0.01263, 0.01267, 0.01269, 0.01272, 0.01274", \
            "0.01105, 0.0114, 0.01195, 0.01235, 0.01249, 0.01259, 0.01266, 0.01271, 0.01274", \
            "0.01088, 0.01114, 0.01167, 0.01215, 0.01235, 0.0125, 0.0126, 0.01267, 0.01272", \
            "0.0109, 0.01101, 0.01137, 0.01187, 0.01213, 0.01234, 0.01249, 0.01261, 0.01268", \
            "0.01133, 0.01127, 0.01132, 0.01162, 0.01187, 0.01212, 0.01233, 0.01249, 0.01261", \
            "0.01262, 0.01232, 0.01194, 0.01178, 0.01184, 0.01199, 0.01218, 0.01237, 0.01252", \
            "0.01581, 0.01514, 0.01409, 0.01316, 0.01276, 0.01251, 0.01243, 0.01245, 0.01253", \
            "0.02307, 0.02183, 0.01967, 0.01743, 0.01621, 0.0151, 0.01419, 0.01358, 0.01321");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("-0.002713, -0.002341, -0.001989, -0.001821, -0.001767, -0.001727, -0.001694, -0.001659, -0.001614", \
            "-0.0034, -0.002966, -0.002358, -0.001966, -0.001828, -0.00173, -0.001659, -0.0016, -0.00154", \
            "-0.003649, -0.003294, -0.002654, -0.002143, -0.001944, -0.001799, -0.001695, -0.001614, -0.00154", \
            "-0.00371, -0.003517, -0.003002, -0.002419, -0.002148, -0.001937, -0.00178, -0.001663, -0.001565", \
            "-0.003309, -0.003331, -0.003155, -0.002699, -0.002404, -0.002137, -0.001919, -0.001752, -0.001619", \
            "-0.001956, -0.00224, -0.002575, -0.002609, -0.002465, -0.002256, -0.002039, -0.001846, -0.001684", \
            "0.001386, 0.0007435, -0.0003058, -0.001212, -0.001558, -0.001734, -0.001756, -0.001707, -0.001615", \
            "0.008877, 0.007744, 0.005638, 0.003356, 0.002104, 0.0009908, 0.0001209, -0.0004529, -0.0008116");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.054706, 0.074221, 0.13358, 0.2661, 0.4085, 0.64401, 1.0383, 1.6956, 2.7909", \
            "0.071736, 0.091253, 0.15058, 0.28309, 0.42549, 0.66099, 1.0553, 1.7126, 2.8079", \
            "0.086532, 0.10609, 0.16538, 0.29788, 0.44028, 0.67579, 1.0701, 1.7273, 2.8227", \
            "0.10962, 0.13268, 0.19304, 0.32557, 0.46797, 0.70347, 1.0978, 1.755, 2.8504", \
            "0.14135, 0.17229, 0.24538, 0.37992, 0.52234, 0.75783, 1.1522, 1.8094, 2.9048", \
            "0.17679, 0.22309, 0.3242, 0.48529, 0.63015, 0.86601, 1.2604, 1.9177, 3.0131", \
            "0.19637, 0.27056, 0.42451, 0.64715, 0.82804, 1.0802, 1.4759, 2.1334, 3.229", \
            "0.14818, 0.2705, 0.51803, 0.85557, 1.1103, 1.4423, 1.8971, 2.5631, 3.66");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.046182, 0.073508, 0.15673, 0.34248, 0.54209, 0.87219, 1.4249, 2.3461, 3.8815", \
            "0.046395, 0.073583, 0.15674, 0.3425, 0.5421, 0.8722, 1.4249, 2.3461, 3.8815", \
            "0.049036, 0.074681, 0.15682, 0.34251, 0.54212, 0.87222, 1.4249, 2.3462, 3.8815", \
            "0.059895, 0.082714, 0.15898, 0.34254, 0.5422, 0.87224, 1.425, 2.3462, 3.8815", \
            "0.083626, 0.10816, 0.17642, 0.34674, 0.54242, 0.87224, 1.425, 2.3462, 3.8815", \
            "0.13066, 0.15898, 0.23138, 0.38084, 0.55982, 0.87475, 1.4252, 2.3463, 3.8816", \
            "0.22113, 0.25641, 0.34042, 0.49436, 0.64895, 0.92834, 1.441, 2.3473, 3.8819", \
            "0.39574, 0.44073, 0.54544, 0.7215, 0.88604, 1.1411, 1.5813, 2.4079, 3.8874");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.094347, 0.10992, 0.15489, 0.25377, 0.35994, 0.53552, 0.82949, 1.3194, 2.136", \
            "0.1114, 0.12698, 0.17191, 0.27079, 0.37696, 0.55253, 0.84651, 1.3365, 2.153", \
            "0.12881, 0.14442, 0.18934, 0.28821, 0.39438, 0.56995, 0.86392, 1.3539, 2.1704", \
            "0.15977, 0.17561, 0.2207, 0.31963, 0.42581, 0.60138, 0.89534, 1.3853, 2.2019", \
            "0.2052, 0.22219, 0.26849, 0.36794, 0.47435, 0.64989, 0.94384, 1.4338, 2.2504", \
            "0.26621, 0.28539, 0.33398, 0.43447, 0.54148, 0.71612, 1.0101, 1.5, 2.3165", \
            "0.34284, 0.36611, 0.42014, 0.52256, 0.62949, 0.8062, 1.099, 1.5891, 2.4049", \
            "0.4341, 0.46411, 0.52857, 0.63753, 0.74556, 0.92229, 1.2184, 1.7078, 2.5173");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.035834, 0.05415, 0.11152, 0.24282, 0.38475, 0.61964, 1.0129, 1.6684, 2.7609", \
            "0.035881, 0.054216, 0.11154, 0.24283, 0.38477, 0.61966, 1.013, 1.6685, 2.7609", \
            "0.035955, 0.05428, 0.11159, 0.24284, 0.38478, 0.61967, 1.013, 1.6685, 2.7609", \
            "0.037078, 0.055045, 0.11183, 0.24301, 0.3848, 0.6197, 1.013, 1.6685, 2.7609", \
            "0.041073, 0.058483, 0.1138, 0.24366, 0.3853, 0.61994, 1.013, 1.6685, 2.761", \
            "0.048707, 0.065029, 0.11764, 0.24548, 0.38676, 0.62105, 1.0136, 1.6688, 2.761", \
            "0.062054, 0.077608, 0.12672, 0.24904, 0.38848, 0.62267, 1.0159, 1.6702, 2.7619", \
            "0.083621, 0.099262, 0.14527, 0.25917, 0.39345, 0.62373, 1.0178, 1.6745, 2.7651");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.41089, 0.44629, 0.51717, 0.083221, 0.074189, 0.0714, 0.069964, 0.069291, 0.06888", \
            "0.4317, 0.46687, 0.54221, 0.10584, 0.092755, 0.089667, 0.088169, 0.087487, 0.087075", \
            "0.44694, 0.48324, 0.55749, 0.12298, 0.11061, 0.10759, 0.10656, 0.10593, 0.10555", \
            "0.46961, 0.50569, 0.57985, 0.16319, 0.14782, 0.14338, 0.14229, 0.14159, 0.14116", \
            "0.50326, 0.53809, 0.61055, 0.21228, 0.20725, 0.20135, 0.19813, 0.19616, 0.19496", \
            "0.55114, 0.58404, 0.65254, 0.29823, 0.29119, 0.27642, 0.26848, 0.26354, 0.26012", \
            "0.61618, 0.64581, 0.70994, 0.41279, 0.38467, 0.35992, 0.3537, 0.35043, 0.33014", \
            "0.70782, 0.72998, 0.78512, 0.56325, 0.5102, 0.43806, 0.41347, 0.46546, 0.44655");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.34896, 0.53569, 1.1038, 2.3722, 3.7348, 5.9877, 9.7591, 16.044, 26.516", \
            "0.35136, 0.5385, 1.107, 2.3751, 3.7373, 5.9897, 9.7606, 16.045, 26.517", \
            "0.35185, 0.53915, 1.108, 2.3762, 3.7384, 5.9907, 9.7615, 16.045, 26.517", \
            "0.35224, 0.53958, 1.1086, 2.3772, 3.7395, 5.9918, 9.7625, 16.046, 26.518", \
            "0.35395, 0.54016, 1.1091, 2.3779, 3.7403, 5.9927, 9.7634, 16.047, 26.519", \
            "0.36035, 0.54357, 1.1096, 2.3784, 3.7409, 5.9934, 9.7641, 16.048, 26.52", \
            "0.36706, 0.5501, 1.1118, 2.3788, 3.7414, 5.9938, 9.7645, 16.048, 26.52", \
            "0.38053, 0.55833, 1.1182, 2.3797, 3.7419, 5.9944, 9.7651, 16.049, 26.52");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.43462, 0.48195, 0.59376, 0.2623, 0.033798, 0.03042, 0.02851, 0.028142, 0.027922", \
            "0.42389, 0.4717, 0.58423, 0.25998, 0.059747, 0.057136, 0.055522, 0.054901, 0.054634", \
            "0.41764, 0.46453, 0.57732, 0.257, 0.090769, 0.087119, 0.085599, 0.085026, 0.084676", \
            "0.40948, 0.45473, 0.56347, 0.24531, 0.15223, 0.1486, 0.14723, 0.14637, 0.14583", \
            "0.40859, 0.44478, 0.54388, 0.29101, 0.27774, 0.1565, 0.10392, 0.090318, 0.084671", \
            "0.42535, 0.47296, 0.55972, 0.53545, 0.23655, 0.16906, 0.13947, 0.1248, 0.11554", \
            "0.45179, 0.47752, 0.54528, 0.459, 0.33727, 0.27188, 0.23926, 0.21771, 0.19735", \
            "0.61092, 0.633, 0.65559, 0.66262, 0.57574, 0.49679, 0.44057, 0.39963, 0.37793");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00879393, 0.0173323, 0.0433308, 0.101394, 0.163794, 0.266994, 0.439794, 0.727794, 1.20779");
          values ("0.38019, 0.568, 1.1377, 2.4074, 3.7706, 6.0241, 9.7962, 16.082, 26.556", \
            "0.38021, 0.56803, 1.1378, 2.4074, 3.7706, 6.0241, 9.7963, 16.082, 26.556", \
            "0.38622, 0.56908, 1.1381, 2.4078, 3.771, 6.0245, 9.7965, 16.082, 26.556", \
            "0.39673, 0.5803, 1.1418, 2.4085, 3.7717, 6.0252, 9.7972, 16.082, 26.556", \
            "0.4181, 0.59536, 1.1527, 2.4126, 3.7723, 6.0258, 9.7978, 16.083, 26.557", \
            "0.46307, 0.64029, 1.1765, 2.4241, 3.7808, 6.0271, 9.7987, 16.084, 26.557", \
            "0.58896, 0.74615, 1.2612, 2.4625, 3.799, 6.039, 9.8041, 16.085, 26.557", \
            "0.89607, 1.0374, 1.4903, 2.621, 3.9002, 6.086, 9.8198, 16.093, 26.557");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0118932;
      rise_capacitance : 0.0118928;
      fall_capacitance : 0.0118932;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00876486;
      rise_capacitance : 0.00875107;
      fall_capacitance : 0.00876486;
    }
  }
}
