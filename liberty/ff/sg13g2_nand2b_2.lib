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
  cell (sg13g2_nand2b_2) {
    area : 14.5152;
    cell_leakage_power : 332.184;
    leakage_power () {
      when : "!A_N&!B&Y";
      value : 442.605;
    }
    leakage_power () {
      when : "!A_N&B&!Y";
      value : 416.304;
    }
    leakage_power () {
      when : "A_N&!B&Y";
      value : 299.74;
    }
    leakage_power () {
      when : "A_N&B&Y";
      value : 170.087;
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
      function : "A_N|!B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041806, 0.049648, 0.06111, 0.085116, 0.11259, 0.15779, 0.23333, 0.35912, 0.56869", \
            "0.057786, 0.065611, 0.077066, 0.10111, 0.1286, 0.17382, 0.24938, 0.37517, 0.58475", \
            "0.071223, 0.079384, 0.091033, 0.11491, 0.14239, 0.18758, 0.26313, 0.38892, 0.5985", \
            "0.090766, 0.099763, 0.11187, 0.1359, 0.16337, 0.2084, 0.28386, 0.40961, 0.61915", \
            "0.11815, 0.12868, 0.14186, 0.16631, 0.19371, 0.23877, 0.314, 0.43961, 0.64895", \
            "0.15553, 0.16836, 0.18386, 0.21012, 0.23783, 0.28274, 0.35772, 0.4828, 0.69196", \
            "0.20608, 0.22176, 0.24104, 0.27163, 0.30079, 0.34674, 0.42153, 0.54689, 0.75597", \
            "0.27476, 0.29376, 0.318, 0.35652, 0.39045, 0.43912, 0.51712, 0.64449, 0.85523");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01284, 0.021364, 0.036122, 0.069948, 0.10979, 0.17586, 0.28654, 0.471, 0.77841", \
            "0.013192, 0.021634, 0.036256, 0.069988, 0.10981, 0.1759, 0.28656, 0.47102, 0.77843", \
            "0.015064, 0.022917, 0.037181, 0.070152, 0.10993, 0.17592, 0.28659, 0.47103, 0.77844", \
            "0.018516, 0.026131, 0.03937, 0.071623, 0.11045, 0.17632, 0.28665, 0.47109, 0.7785", \
            "0.024109, 0.031837, 0.043957, 0.073822, 0.11228, 0.17738, 0.28725, 0.47151, 0.77862", \
            "0.032556, 0.041425, 0.053037, 0.080258, 0.11676, 0.18016, 0.28951, 0.47329, 0.77933", \
            "0.04508, 0.056178, 0.069006, 0.093797, 0.12664, 0.18712, 0.29302, 0.47707, 0.78141", \
            "0.064126, 0.078099, 0.094169, 0.12036, 0.14944, 0.20525, 0.30889, 0.48775, 0.79201");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.050983, 0.063292, 0.081654, 0.12068, 0.16559, 0.23965, 0.36353, 0.56989, 0.91377", \
            "0.066355, 0.078547, 0.096849, 0.13594, 0.18092, 0.25505, 0.37896, 0.58535, 0.92926", \
            "0.079389, 0.091809, 0.11024, 0.14926, 0.19427, 0.26844, 0.39238, 0.5988, 0.94272", \
            "0.097834, 0.11101, 0.12982, 0.16899, 0.21389, 0.28806, 0.41203, 0.61847, 0.96241", \
            "0.12254, 0.13714, 0.15663, 0.19601, 0.24133, 0.31576, 0.43976, 0.64612, 0.99007", \
            "0.15414, 0.17096, 0.19202, 0.23218, 0.2773, 0.35189, 0.4756, 0.68182, 1.0256", \
            "0.19266, 0.21235, 0.23638, 0.27879, 0.32425, 0.39852, 0.52316, 0.72866, 1.0717", \
            "0.23622, 0.25942, 0.28796, 0.33557, 0.38304, 0.45817, 0.58328, 0.79152, 1.1307");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.012802, 0.025666, 0.048275, 0.10003, 0.1608, 0.26151, 0.43017, 0.7113, 1.1798", \
            "0.012901, 0.025823, 0.048346, 0.10006, 0.16082, 0.26153, 0.43019, 0.71132, 1.1799", \
            "0.013992, 0.026361, 0.048663, 0.1002, 0.16085, 0.26158, 0.4302, 0.71133, 1.1799", \
            "0.016488, 0.028276, 0.049955, 0.10081, 0.16105, 0.26164, 0.43024, 0.71138, 1.1799", \
            "0.020985, 0.03187, 0.052126, 0.1019, 0.16199, 0.26245, 0.43061, 0.71155, 1.18", \
            "0.028348, 0.038433, 0.057181, 0.10428, 0.16342, 0.26346, 0.43154, 0.71251, 1.1802", \
            "0.039706, 0.049451, 0.067051, 0.1105, 0.1668, 0.26539, 0.43333, 0.71343, 1.1816", \
            "0.057011, 0.066869, 0.084646, 0.12526, 0.17758, 0.2723, 0.43819, 0.71779, 1.1868");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009397, 0.009684, 0.009886, 0.01003, 0.0101, 0.01015, 0.0102, 0.01024, 0.01028", \
            "0.009297, 0.009519, 0.00974, 0.009945, 0.01004, 0.01012, 0.01019, 0.01024, 0.01029", \
            "0.009339, 0.009487, 0.009688, 0.009904, 0.01002, 0.01011, 0.01019, 0.01025, 0.0103", \
            "0.009508, 0.009534, 0.009665, 0.009876, 0.01001, 0.01011, 0.0102, 0.01027, 0.01032", \
            "0.009921, 0.009751, 0.009749, 0.009866, 0.01002, 0.01013, 0.01022, 0.01029, 0.01036", \
            "0.0108, 0.01029, 0.01006, 0.01001, 0.01007, 0.01016, 0.01027, 0.01034, 0.0104", \
            "0.01255, 0.01149, 0.01084, 0.01043, 0.01032, 0.01032, 0.01036, 0.01042, 0.01047", \
            "0.01581, 0.01402, 0.01262, 0.01152, 0.01107, 0.0108, 0.01066, 0.01067, 0.01069");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005242, 0.005729, 0.006092, 0.006352, 0.006451, 0.006514, 0.006554, 0.00658, 0.006596", \
            "0.005158, 0.005539, 0.005876, 0.006188, 0.006332, 0.006434, 0.006502, 0.006547, 0.006576", \
            "0.005091, 0.00541, 0.005729, 0.006065, 0.006235, 0.006365, 0.006456, 0.006517, 0.006557", \
            "0.005075, 0.005304, 0.005579, 0.005919, 0.006113, 0.006271, 0.00639, 0.006473, 0.006529", \
            "0.005214, 0.005283, 0.005473, 0.005767, 0.005983, 0.006167, 0.006312, 0.006421, 0.006497", \
            "0.005731, 0.005455, 0.005487, 0.005673, 0.005841, 0.006043, 0.006254, 0.006368, 0.006456", \
            "0.007024, 0.006078, 0.005784, 0.005738, 0.005812, 0.005939, 0.006119, 0.006361, 0.006348", \
            "0.009667, 0.007763, 0.006742, 0.006217, 0.00607, 0.006041, 0.006094, 0.006258, 0.006329");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013654, 0.020638, 0.031509, 0.055207, 0.082561, 0.12768, 0.20316, 0.32891, 0.53845", \
            "0.020405, 0.033102, 0.046983, 0.0708, 0.098219, 0.14341, 0.21894, 0.34472, 0.55429", \
            "0.024073, 0.040685, 0.059217, 0.086578, 0.114, 0.1592, 0.23475, 0.36054, 0.57013", \
            "0.028392, 0.050583, 0.075967, 0.11393, 0.14551, 0.19078, 0.26626, 0.39206, 0.60164", \
            "0.032414, 0.062442, 0.097405, 0.15099, 0.19612, 0.25296, 0.32994, 0.45551, 0.66501", \
            "0.033639, 0.074402, 0.12253, 0.19765, 0.26222, 0.3446, 0.4493, 0.58322, 0.79259", \
            "0.026673, 0.081759, 0.14769, 0.25187, 0.34274, 0.46068, 0.61291, 0.80551, 1.0475", \
            "0.00059576, 0.073966, 0.16369, 0.30711, 0.43341, 0.59903, 0.81612, 1.0957, 1.4509");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0081432, 0.01532, 0.030432, 0.064758, 0.10471, 0.1708, 0.28145, 0.46587, 0.77324", \
            "0.016356, 0.02459, 0.035214, 0.065311, 0.10475, 0.17081, 0.28147, 0.46588, 0.77325", \
            "0.022314, 0.032998, 0.045283, 0.070733, 0.10614, 0.17083, 0.28151, 0.4659, 0.77326", \
            "0.03205, 0.046598, 0.063239, 0.088661, 0.11796, 0.17506, 0.28163, 0.46598, 0.77328", \
            "0.048099, 0.068257, 0.091355, 0.12641, 0.15711, 0.20367, 0.29505, 0.46698, 0.77327", \
            "0.074839, 0.10309, 0.13558, 0.18544, 0.22827, 0.28347, 0.36029, 0.50386, 0.7807", \
            "0.12067, 0.15992, 0.20586, 0.27639, 0.33695, 0.41506, 0.51599, 0.64739, 0.875", \
            "0.20309, 0.25568, 0.32017, 0.42031, 0.50625, 0.61698, 0.76179, 0.94705, 1.1889");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017877, 0.028835, 0.046831, 0.085844, 0.13078, 0.20487, 0.32876, 0.53513, 0.87902", \
            "0.027291, 0.042425, 0.060692, 0.099768, 0.14485, 0.21908, 0.34308, 0.54953, 0.89347", \
            "0.033287, 0.052475, 0.074989, 0.11413, 0.15918, 0.23342, 0.35746, 0.56395, 0.90792", \
            "0.042287, 0.06707, 0.096778, 0.14338, 0.18817, 0.26225, 0.38622, 0.5927, 0.93668", \
            "0.055811, 0.088273, 0.1277, 0.19079, 0.24604, 0.32125, 0.44472, 0.65087, 0.99467", \
            "0.076121, 0.11913, 0.17156, 0.25663, 0.3324, 0.43175, 0.56379, 0.76888, 1.1119", \
            "0.1073, 0.1644, 0.23443, 0.34834, 0.45081, 0.5875, 0.76915, 1.0072, 1.3493", \
            "0.15753, 0.23262, 0.3261, 0.47887, 0.61645, 0.80108, 1.0502, 1.3804, 1.8123");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01035, 0.023796, 0.047452, 0.099862, 0.16078, 0.26151, 0.43018, 0.7113, 1.1798", \
            "0.018225, 0.029346, 0.048821, 0.099829, 0.16079, 0.26152, 0.43019, 0.71131, 1.1799", \
            "0.023854, 0.037859, 0.055487, 0.10112, 0.1608, 0.26156, 0.4302, 0.71133, 1.1799", \
            "0.033172, 0.051057, 0.072682, 0.11201, 0.16518, 0.26152, 0.43027, 0.71134, 1.1799", \
            "0.048737, 0.072093, 0.10038, 0.14607, 0.19123, 0.27532, 0.43206, 0.71156, 1.18", \
            "0.074953, 0.10627, 0.14371, 0.20464, 0.25951, 0.33396, 0.46884, 0.72049, 1.1805", \
            "0.12019, 0.16264, 0.21309, 0.29418, 0.36754, 0.46561, 0.59913, 0.8124, 1.2143", \
            "0.20196, 0.25826, 0.32705, 0.43662, 0.5344, 0.66604, 0.8444, 1.0825, 1.4291");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002728, 0.00329, 0.003716, 0.004019, 0.004134, 0.004211, 0.00426, 0.004292, 0.004312", \
            "0.002994, 0.003072, 0.003332, 0.003696, 0.003895, 0.004051, 0.004161, 0.004235, 0.004282", \
            "0.003611, 0.003401, 0.003416, 0.003629, 0.003806, 0.003971, 0.004101, 0.004195, 0.004262", \
            "0.005088, 0.004496, 0.004117, 0.003936, 0.003948, 0.00402, 0.004109, 0.004191, 0.004253", \
            "0.00838, 0.007296, 0.006343, 0.005422, 0.004998, 0.004716, 0.004542, 0.004453, 0.004413", \
            "0.01536, 0.01369, 0.01195, 0.009859, 0.008574, 0.00743, 0.006516, 0.005798, 0.005295", \
            "0.02975, 0.02742, 0.02471, 0.02093, 0.01824, 0.01548, 0.01286, 0.01061, 0.008738", \
            "0.05899, 0.05595, 0.05213, 0.04623, 0.0415, 0.03612, 0.03041, 0.02482, 0.01978");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003691, 0.004216, 0.004624, 0.004927, 0.005048, 0.005128, 0.00518, 0.005214, 0.005236", \
            "0.003843, 0.003942, 0.004191, 0.004552, 0.004761, 0.004927, 0.005048, 0.005129, 0.005183", \
            "0.004367, 0.004211, 0.004238, 0.00445, 0.004637, 0.004816, 0.004964, 0.005072, 0.005146", \
            "0.005693, 0.005167, 0.004841, 0.004686, 0.004713, 0.004805, 0.004922, 0.005029, 0.005112", \
            "0.008797, 0.007699, 0.00682, 0.005988, 0.005605, 0.00536, 0.005233, 0.005195, 0.0052", \
            "0.01559, 0.01372, 0.01193, 0.009962, 0.00878, 0.007733, 0.006907, 0.006289, 0.005888", \
            "0.0298, 0.02702, 0.02397, 0.02008, 0.0175, 0.01494, 0.01252, 0.01046, 0.008802", \
            "0.0589, 0.05514, 0.05059, 0.04393, 0.03897, 0.03369, 0.0283, 0.02311, 0.01847");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295308;
      rise_capacitance : 0.00295289;
      fall_capacitance : 0.00295308;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.004607, 0.004487, 0.004795, 0.00572, 0.008014, 0.0132, 0.0243");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.008054, 0.008089, 0.008488, 0.009524, 0.01194, 0.01724, 0.02844");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00704839;
      rise_capacitance : 0.00704804;
      fall_capacitance : 0.00704839;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.005443, -0.005442, -0.005442, -0.005442, -0.005441, -0.00544, -0.005438");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006747, 0.006747, 0.006747, 0.006747, 0.006747, 0.006748, 0.00675");
        }
      }
    }
  }
}
