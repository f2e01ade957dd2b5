/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_fast_1p32V_m40C.lib */
library (impulse_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
  cell (sg13g2_and2_2) {
    area : 10.8864;
    cell_leakage_power : 336.758;
    leakage_power () {
      when : "!A&!B&!X";
      value : 413.784;
    }
    leakage_power () {
      when : "!A&B&!X";
      value : 367.935;
    }
    leakage_power () {
      when : "A&!B&!X";
      value : 366.361;
    }
    leakage_power () {
      when : "A&B&X";
      value : 198.953;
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
      function : "A&B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.052083, 0.063372, 0.077042, 0.10255, 0.13044, 0.17585, 0.25149, 0.37734, 0.58694", \
            "0.066096, 0.077335, 0.09092, 0.11638, 0.14429, 0.18973, 0.2654, 0.39126, 0.60087", \
            "0.079803, 0.091214, 0.10488, 0.13026, 0.15815, 0.2036, 0.27927, 0.40514, 0.61477", \
            "0.10012, 0.11266, 0.12706, 0.15292, 0.18095, 0.22629, 0.30192, 0.4278, 0.63738", \
            "0.1288, 0.1431, 0.15892, 0.18541, 0.2139, 0.25921, 0.33488, 0.46054, 0.67002", \
            "0.16889, 0.18531, 0.20385, 0.23262, 0.26125, 0.30664, 0.38216, 0.5075, 0.71693", \
            "0.22483, 0.24357, 0.26597, 0.2998, 0.33023, 0.37666, 0.4523, 0.57733, 0.78722", \
            "0.30339, 0.32447, 0.35149, 0.39362, 0.4295, 0.47924, 0.55784, 0.68547, 0.89611");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013896, 0.022807, 0.036934, 0.069351, 0.10831, 0.17381, 0.28423, 0.46859, 0.77593", \
            "0.013922, 0.022986, 0.037168, 0.0694, 0.10835, 0.17383, 0.28426, 0.46861, 0.77594", \
            "0.015367, 0.023816, 0.037696, 0.069679, 0.10841, 0.17389, 0.28428, 0.46861, 0.77595", \
            "0.019111, 0.027371, 0.040455, 0.071371, 0.10941, 0.17415, 0.28431, 0.46863, 0.77597", \
            "0.025072, 0.03349, 0.045546, 0.074537, 0.11181, 0.17649, 0.28561, 0.46906, 0.77607", \
            "0.034204, 0.04319, 0.055159, 0.081401, 0.11671, 0.17932, 0.28723, 0.47055, 0.77751", \
            "0.048519, 0.057987, 0.071367, 0.095943, 0.12707, 0.1867, 0.29158, 0.47381, 0.78095", \
            "0.071223, 0.08086, 0.096452, 0.12315, 0.15153, 0.20449, 0.30698, 0.48538, 0.78887");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043108, 0.052446, 0.06372, 0.08488, 0.10815, 0.14611, 0.2094, 0.31472, 0.49015", \
            "0.058522, 0.067754, 0.078972, 0.10017, 0.12348, 0.16148, 0.22479, 0.33012, 0.50556", \
            "0.071902, 0.081659, 0.093117, 0.1143, 0.13762, 0.1756, 0.23893, 0.34427, 0.51972", \
            "0.090712, 0.10168, 0.11406, 0.13597, 0.15944, 0.19736, 0.26053, 0.36585, 0.54126", \
            "0.11593, 0.12864, 0.14258, 0.1655, 0.18972, 0.22799, 0.29116, 0.3962, 0.57148", \
            "0.14826, 0.16309, 0.1796, 0.20506, 0.22977, 0.26862, 0.33236, 0.4374, 0.61235", \
            "0.18746, 0.20468, 0.22481, 0.25504, 0.28203, 0.32202, 0.38667, 0.4918, 0.66531", \
            "0.23103, 0.25078, 0.27536, 0.31326, 0.34543, 0.38944, 0.45664, 0.56613, 0.74171");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010646, 0.017787, 0.029176, 0.055134, 0.08618, 0.13826, 0.22597, 0.37237, 0.61642", \
            "0.01079, 0.018009, 0.029444, 0.055264, 0.086233, 0.13829, 0.22599, 0.37238, 0.61644", \
            "0.012829, 0.019459, 0.030319, 0.055541, 0.086396, 0.13836, 0.22604, 0.3724, 0.61646", \
            "0.016582, 0.023264, 0.033578, 0.057553, 0.087467, 0.13891, 0.22609, 0.37244, 0.61648", \
            "0.02251, 0.029394, 0.03907, 0.061573, 0.091415, 0.14163, 0.22762, 0.37328, 0.61661", \
            "0.031636, 0.038941, 0.048687, 0.069433, 0.097065, 0.14575, 0.23232, 0.37568, 0.61849", \
            "0.0458, 0.053628, 0.064538, 0.0842, 0.10864, 0.15487, 0.23732, 0.38193, 0.62255", \
            "0.068121, 0.076439, 0.089042, 0.11054, 0.1335, 0.1756, 0.25584, 0.39528, 0.63642");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01098, 0.01109, 0.01141, 0.01178, 0.01194, 0.01206, 0.01213, 0.01217, 0.0122", \
            "0.01084, 0.01088, 0.01112, 0.01146, 0.01164, 0.01179, 0.0119, 0.01196, 0.012", \
            "0.0111, 0.01098, 0.01114, 0.01142, 0.0116, 0.01177, 0.01189, 0.01198, 0.01203", \
            "0.01189, 0.01147, 0.01147, 0.01166, 0.01183, 0.01199, 0.01213, 0.01224, 0.01231", \
            "0.01369, 0.01278, 0.01257, 0.01259, 0.01273, 0.01289, 0.01299, 0.0131, 0.01318", \
            "0.0175, 0.01589, 0.01529, 0.01504, 0.01504, 0.01513, 0.0152, 0.0153, 0.01539", \
            "0.02522, 0.02276, 0.02147, 0.02075, 0.02051, 0.02044, 0.02044, 0.02045, 0.02053", \
            "0.04056, 0.03726, 0.03479, 0.03318, 0.03253, 0.0321, 0.03187, 0.03174, 0.03171");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01098, 0.01142, 0.01188, 0.01222, 0.01235, 0.01243, 0.01248, 0.01251, 0.01253", \
            "0.01082, 0.01109, 0.01146, 0.01185, 0.01203, 0.01216, 0.01225, 0.0123, 0.01233", \
            "0.01105, 0.01111, 0.01141, 0.01178, 0.01199, 0.01214, 0.01226, 0.01233, 0.01237", \
            "0.01182, 0.01154, 0.01169, 0.012, 0.01221, 0.01239, 0.01253, 0.01263, 0.01269", \
            "0.01365, 0.01286, 0.01277, 0.01293, 0.01314, 0.01334, 0.01348, 0.01359, 0.01367", \
            "0.01755, 0.01602, 0.01551, 0.01541, 0.0155, 0.01566, 0.01593, 0.016, 0.01607", \
            "0.02537, 0.02301, 0.02173, 0.02113, 0.02101, 0.02102, 0.02116, 0.0214, 0.02154", \
            "0.04077, 0.03762, 0.03513, 0.03353, 0.03299, 0.03269, 0.03258, 0.03267, 0.03264");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055988, 0.067281, 0.080954, 0.10646, 0.13435, 0.17976, 0.2554, 0.38124, 0.59084", \
            "0.068536, 0.079812, 0.09344, 0.11892, 0.14682, 0.19224, 0.26789, 0.39375, 0.60336", \
            "0.080126, 0.091543, 0.10526, 0.13067, 0.15856, 0.20401, 0.27966, 0.40552, 0.61514", \
            "0.097919, 0.11024, 0.12466, 0.15056, 0.17853, 0.22401, 0.29963, 0.4255, 0.63509", \
            "0.12366, 0.1375, 0.1532, 0.17999, 0.20853, 0.25368, 0.32945, 0.45506, 0.66462", \
            "0.15981, 0.17581, 0.19403, 0.22319, 0.25218, 0.29766, 0.37329, 0.49882, 0.70814", \
            "0.21013, 0.22862, 0.25058, 0.2844, 0.31565, 0.36277, 0.43847, 0.56406, 0.77395", \
            "0.27801, 0.29899, 0.32551, 0.36708, 0.40327, 0.45431, 0.53431, 0.66277, 0.87369");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013901, 0.022823, 0.036937, 0.069347, 0.10831, 0.1738, 0.28423, 0.46859, 0.77593", \
            "0.01391, 0.022905, 0.037062, 0.0694, 0.10836, 0.17384, 0.28425, 0.4686, 0.77594", \
            "0.014817, 0.023487, 0.037483, 0.069613, 0.1084, 0.17388, 0.28427, 0.46862, 0.77595", \
            "0.017301, 0.026067, 0.039616, 0.070837, 0.10919, 0.17404, 0.2843, 0.46863, 0.77597", \
            "0.021953, 0.030922, 0.044016, 0.073956, 0.11149, 0.17605, 0.28535, 0.46892, 0.77595", \
            "0.029927, 0.039419, 0.052336, 0.08045, 0.11585, 0.17861, 0.28667, 0.47027, 0.77684", \
            "0.042451, 0.052575, 0.066668, 0.093495, 0.12688, 0.18662, 0.29118, 0.47389, 0.77946", \
            "0.061965, 0.072457, 0.088827, 0.11737, 0.14838, 0.20513, 0.30755, 0.48724, 0.79109");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.046821, 0.056355, 0.067809, 0.089177, 0.11257, 0.15063, 0.21399, 0.31937, 0.49486", \
            "0.062466, 0.071928, 0.083342, 0.10471, 0.12813, 0.16622, 0.22961, 0.335, 0.5105", \
            "0.076964, 0.086661, 0.098195, 0.11955, 0.143, 0.18108, 0.24448, 0.3499, 0.5254", \
            "0.098024, 0.10891, 0.12125, 0.14319, 0.16675, 0.20477, 0.26813, 0.37352, 0.549", \
            "0.12659, 0.1392, 0.15299, 0.1759, 0.20019, 0.23862, 0.30187, 0.40706, 0.58238", \
            "0.16386, 0.17863, 0.19485, 0.21997, 0.24467, 0.28324, 0.34711, 0.45202, 0.62711", \
            "0.21139, 0.22856, 0.24808, 0.27733, 0.30376, 0.34354, 0.40775, 0.51368, 0.68707", \
            "0.27071, 0.29043, 0.31411, 0.35003, 0.38072, 0.42327, 0.48971, 0.5978, 0.77319");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01114, 0.018302, 0.029657, 0.05554, 0.086521, 0.13853, 0.22618, 0.37254, 0.61658", \
            "0.011228, 0.018547, 0.029794, 0.055587, 0.086553, 0.13855, 0.2262, 0.37256, 0.61659", \
            "0.012653, 0.019391, 0.030393, 0.055802, 0.086698, 0.13858, 0.22622, 0.3726, 0.6166", \
            "0.016211, 0.022865, 0.033305, 0.057855, 0.087611, 0.13908, 0.22644, 0.37262, 0.61668", \
            "0.021919, 0.028717, 0.038459, 0.061119, 0.09104, 0.1408, 0.22747, 0.37321, 0.61687", \
            "0.030442, 0.037697, 0.047315, 0.068539, 0.095757, 0.14529, 0.23105, 0.37511, 0.61848", \
            "0.043181, 0.051004, 0.061395, 0.081171, 0.1063, 0.15277, 0.237, 0.38086, 0.62187", \
            "0.062921, 0.07119, 0.08314, 0.1039, 0.12623, 0.16985, 0.24971, 0.39221, 0.63057");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01117, 0.01128, 0.01161, 0.01198, 0.01214, 0.01225, 0.01232, 0.01236, 0.01239", \
            "0.01098, 0.01105, 0.01133, 0.01169, 0.01187, 0.012, 0.01209, 0.01214, 0.01217", \
            "0.01106, 0.01101, 0.01123, 0.01156, 0.01174, 0.01189, 0.012, 0.01207, 0.01211", \
            "0.01145, 0.01119, 0.01129, 0.01155, 0.01173, 0.0119, 0.01202, 0.01212, 0.01217", \
            "0.01271, 0.01207, 0.01197, 0.01208, 0.01226, 0.01242, 0.01255, 0.01265, 0.01272", \
            "0.01596, 0.0147, 0.01427, 0.01413, 0.01419, 0.01433, 0.0144, 0.01451, 0.01461", \
            "0.02308, 0.02099, 0.01999, 0.01945, 0.01929, 0.01928, 0.01935, 0.01938, 0.01947", \
            "0.03744, 0.03446, 0.03247, 0.03119, 0.03069, 0.03038, 0.03023, 0.0302, 0.03024");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01346, 0.01381, 0.01425, 0.01463, 0.01479, 0.0149, 0.01499, 0.01504, 0.01509", \
            "0.01341, 0.01364, 0.01401, 0.01441, 0.01461, 0.01476, 0.01487, 0.01495, 0.015", \
            "0.01365, 0.0137, 0.01399, 0.01437, 0.01459, 0.01477, 0.0149, 0.015, 0.01507", \
            "0.01441, 0.01415, 0.01429, 0.01461, 0.01483, 0.01502, 0.01518, 0.0153, 0.01539", \
            "0.01622, 0.01547, 0.01538, 0.01554, 0.01575, 0.01595, 0.01612, 0.01625, 0.01636", \
            "0.02006, 0.01862, 0.01813, 0.01804, 0.01813, 0.01832, 0.01855, 0.01865, 0.01875", \
            "0.0277, 0.02546, 0.02429, 0.02373, 0.02362, 0.02365, 0.0238, 0.02412, 0.02413", \
            "0.04264, 0.03961, 0.03733, 0.03591, 0.03541, 0.03514, 0.03506, 0.03518, 0.03552");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316587;
      rise_capacitance : 0.00316568;
      fall_capacitance : 0.00316587;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002138, -0.002138, -0.002138, -0.002138, -0.002137, -0.002136, -0.002135");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002866, 0.002866, 0.002867, 0.002867, 0.002867, 0.002868, 0.002869");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311944;
      rise_capacitance : 0.00311944;
      fall_capacitance : 0.00305942;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.002219, -0.002218");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002292, 0.002237, 0.002231, 0.002228, 0.002227, 0.002226, 0.002226");
        }
      }
    }
  }
}
