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
  cell (sg13g2_nand2b_1) {
    area : 9.072;
    cell_leakage_power : 532.243;
    leakage_power () {
      when : "!A_N&!B&Y";
      value : 209.544;
    }
    leakage_power () {
      when : "!A_N&B&!Y";
      value : 1035.06;
    }
    leakage_power () {
      when : "A_N&!B&Y";
      value : 397.722;
    }
    leakage_power () {
      when : "A_N&B&Y";
      value : 486.647;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073737, 0.08875, 0.1159, 0.17435, 0.24184, 0.35323, 0.53961, 0.85016, 1.3677", \
            "0.090954, 0.10587, 0.1331, 0.19169, 0.25924, 0.37067, 0.55707, 0.86763, 1.3852", \
            "0.10861, 0.12343, 0.15073, 0.20943, 0.27707, 0.38856, 0.57501, 0.88559, 1.4031", \
            "0.13997, 0.15497, 0.18217, 0.24094, 0.3086, 0.42022, 0.60672, 0.91734, 1.4349", \
            "0.18683, 0.20292, 0.23054, 0.28953, 0.35702, 0.46856, 0.65513, 0.9657, 1.4833", \
            "0.25224, 0.27138, 0.30048, 0.35924, 0.42691, 0.53849, 0.72501, 1.0352, 1.552", \
            "0.33925, 0.36404, 0.39824, 0.45832, 0.52545, 0.63645, 0.82298, 1.1335, 1.65", \
            "0.45354, 0.48626, 0.53059, 0.59855, 0.66632, 0.77698, 0.9628, 1.273, 1.79");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027318, 0.044973, 0.081447, 0.16396, 0.26026, 0.41959, 0.6864, 1.1311, 1.8723", \
            "0.027379, 0.045015, 0.081455, 0.16397, 0.26027, 0.4196, 0.68641, 1.1311, 1.8723", \
            "0.027569, 0.045105, 0.081491, 0.164, 0.26031, 0.41961, 0.68642, 1.1311, 1.8723", \
            "0.030139, 0.046375, 0.081853, 0.16401, 0.2603, 0.41972, 0.68644, 1.1311, 1.8723", \
            "0.037033, 0.051348, 0.084724, 0.16513, 0.2608, 0.41974, 0.68661, 1.1311, 1.8723", \
            "0.050368, 0.062558, 0.091472, 0.1683, 0.26298, 0.42116, 0.68729, 1.1315, 1.8726", \
            "0.071877, 0.084091, 0.10823, 0.17641, 0.26732, 0.42406, 0.68958, 1.133, 1.8735", \
            "0.10383, 0.11871, 0.14225, 0.19902, 0.28098, 0.4316, 0.69436, 1.1368, 1.876");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.092223, 0.11506, 0.15726, 0.24863, 0.35418, 0.52842, 0.81996, 1.3057, 2.1153", \
            "0.10889, 0.13158, 0.17385, 0.26541, 0.37107, 0.54538, 0.83696, 1.3228, 2.1323", \
            "0.12581, 0.1484, 0.19074, 0.28248, 0.38827, 0.56267, 0.85433, 1.3402, 2.1498", \
            "0.15575, 0.17822, 0.22048, 0.31237, 0.41824, 0.59285, 0.8846, 1.3705, 2.1802", \
            "0.19931, 0.22241, 0.26496, 0.35682, 0.46263, 0.63726, 0.92943, 1.4154, 2.2251", \
            "0.2582, 0.28283, 0.32545, 0.41717, 0.52336, 0.69767, 0.98961, 1.4759, 2.2857", \
            "0.33178, 0.36049, 0.40517, 0.49606, 0.60144, 0.77578, 1.068, 1.5538, 2.3641", \
            "0.41809, 0.45384, 0.50552, 0.59837, 0.70284, 0.87637, 1.1676, 1.6535, 2.4634");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037976, 0.064195, 0.11735, 0.23679, 0.37594, 0.60609, 0.99145, 1.6337, 2.7041", \
            "0.038038, 0.064239, 0.11738, 0.2368, 0.37595, 0.6061, 0.99146, 1.6337, 2.7042", \
            "0.038164, 0.064295, 0.11738, 0.23683, 0.37599, 0.60611, 0.99147, 1.6337, 2.7042", \
            "0.039823, 0.064989, 0.11751, 0.23683, 0.37598, 0.60615, 0.99148, 1.6338, 2.7042", \
            "0.044989, 0.068737, 0.11965, 0.2375, 0.37606, 0.60613, 0.99156, 1.6338, 2.7042", \
            "0.055654, 0.076521, 0.12398, 0.24013, 0.37798, 0.60715, 0.99169, 1.6339, 2.7044", \
            "0.074891, 0.093467, 0.13472, 0.24436, 0.38084, 0.60986, 0.99378, 1.635, 2.7044", \
            "0.10523, 0.12449, 0.16028, 0.25765, 0.38814, 0.61405, 0.9972, 1.6377, 2.7067");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001901, 0.002066, 0.002169, 0.002217, 0.002229, 0.002237, 0.00224, 0.002243, 0.002246", \
            "0.00185, 0.002001, 0.002122, 0.002195, 0.002218, 0.002231, 0.002239, 0.002244, 0.002247", \
            "0.001785, 0.001925, 0.002057, 0.002154, 0.00219, 0.002212, 0.002226, 0.002234, 0.00224", \
            "0.001719, 0.001838, 0.001972, 0.002092, 0.002145, 0.00218, 0.002203, 0.002218, 0.002229", \
            "0.001669, 0.00176, 0.00188, 0.002012, 0.00208, 0.002133, 0.002172, 0.002196, 0.002212", \
            "0.001647, 0.001703, 0.001796, 0.001924, 0.002002, 0.002069, 0.002122, 0.002162, 0.002187", \
            "0.001672, 0.001683, 0.001737, 0.001839, 0.001916, 0.00199, 0.002057, 0.002109, 0.002149", \
            "0.001779, 0.001719, 0.001717, 0.001774, 0.001835, 0.001906, 0.001978, 0.00204, 0.002092");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003459, 0.0036, 0.003699, 0.003754, 0.00377, 0.00378, 0.003787, 0.003792, 0.003798", \
            "0.003415, 0.003541, 0.00365, 0.003725, 0.003751, 0.003768, 0.003778, 0.003786, 0.003793", \
            "0.003359, 0.003476, 0.003593, 0.003687, 0.003725, 0.00375, 0.003766, 0.003778, 0.003787", \
            "0.003302, 0.003404, 0.003521, 0.003632, 0.003684, 0.003722, 0.003748, 0.003766, 0.003779", \
            "0.00326, 0.00334, 0.003446, 0.003566, 0.003631, 0.003683, 0.003724, 0.00375, 0.003769", \
            "0.00325, 0.0033, 0.003383, 0.003497, 0.003569, 0.003633, 0.003685, 0.003727, 0.003757", \
            "0.003287, 0.003297, 0.003345, 0.003435, 0.003505, 0.003574, 0.003636, 0.003688, 0.003732", \
            "0.003402, 0.003351, 0.003347, 0.003395, 0.003449, 0.003513, 0.003579, 0.003638, 0.00369");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036236, 0.050338, 0.077196, 0.13575, 0.20338, 0.31492, 0.50144, 0.8121, 1.3297", \
            "0.053358, 0.067468, 0.094495, 0.15323, 0.22096, 0.33257, 0.51913, 0.82982, 1.3475", \
            "0.069744, 0.085076, 0.11207, 0.17087, 0.23864, 0.3503, 0.53689, 0.84761, 1.3653", \
            "0.093742, 0.11576, 0.14728, 0.20611, 0.2739, 0.38558, 0.57222, 0.88297, 1.4007", \
            "0.12693, 0.15946, 0.20629, 0.2772, 0.34503, 0.45673, 0.64322, 0.95401, 1.4717", \
            "0.16936, 0.21756, 0.28809, 0.39537, 0.48435, 0.59971, 0.78633, 1.0968, 1.6143", \
            "0.21964, 0.28947, 0.39427, 0.55713, 0.69303, 0.86175, 1.0724, 1.3831, 1.9002", \
            "0.27386, 0.3725, 0.52375, 0.76587, 0.97243, 1.2312, 1.5532, 1.9486, 2.4733");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029272, 0.047798, 0.084775, 0.16747, 0.26384, 0.42326, 0.69021, 1.1351, 1.8764", \
            "0.030958, 0.047884, 0.084739, 0.1675, 0.26385, 0.42328, 0.69022, 1.1351, 1.8764", \
            "0.038657, 0.052492, 0.08546, 0.16748, 0.26386, 0.42331, 0.69024, 1.1351, 1.8765", \
            "0.056341, 0.06989, 0.095915, 0.16884, 0.26391, 0.42336, 0.69025, 1.1351, 1.8765", \
            "0.085439, 0.10501, 0.13295, 0.19006, 0.27174, 0.42341, 0.69036, 1.1352, 1.8765", \
            "0.13149, 0.16178, 0.20313, 0.26533, 0.32724, 0.45201, 0.69464, 1.1354, 1.8767", \
            "0.20194, 0.24951, 0.31438, 0.40777, 0.4845, 0.58497, 0.77621, 1.159, 1.8771", \
            "0.31071, 0.38346, 0.48491, 0.63214, 0.74956, 0.89331, 1.076, 1.3666, 1.9655");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057676, 0.079436, 0.12084, 0.21177, 0.31719, 0.49136, 0.78287, 1.2686, 2.0782", \
            "0.072708, 0.094783, 0.1367, 0.22809, 0.33373, 0.50804, 0.79965, 1.2855, 2.0951", \
            "0.087017, 0.10916, 0.1513, 0.24298, 0.3488, 0.52325, 0.81495, 1.3008, 2.1105", \
            "0.11081, 0.13709, 0.18028, 0.27244, 0.37851, 0.55319, 0.84507, 1.3311, 2.1408", \
            "0.14614, 0.18178, 0.23601, 0.33198, 0.43847, 0.61355, 0.90573, 1.392, 2.2018", \
            "0.19315, 0.24627, 0.32271, 0.44526, 0.55894, 0.7347, 1.0275, 1.514, 2.3241", \
            "0.25238, 0.33215, 0.44599, 0.62011, 0.77098, 0.97412, 1.2707, 1.7582, 2.5688", \
            "0.33591, 0.44902, 0.61453, 0.87051, 1.0871, 1.3652, 1.7348, 2.2459, 3.0582");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037115, 0.063871, 0.11729, 0.23678, 0.37594, 0.60609, 0.99145, 1.6337, 2.7041", \
            "0.036955, 0.063834, 0.11729, 0.23679, 0.37595, 0.6061, 0.99146, 1.6337, 2.7042", \
            "0.038595, 0.06402, 0.1173, 0.2368, 0.37597, 0.60612, 0.99147, 1.6337, 2.7042", \
            "0.047863, 0.070994, 0.11968, 0.23685, 0.37602, 0.60614, 0.9915, 1.6338, 2.7042", \
            "0.067908, 0.093869, 0.13791, 0.24306, 0.37655, 0.60614, 0.99151, 1.6338, 2.7042", \
            "0.10812, 0.13956, 0.18911, 0.28314, 0.39973, 0.61222, 0.9916, 1.6338, 2.7044", \
            "0.17955, 0.22141, 0.28404, 0.39094, 0.49895, 0.67783, 1.0181, 1.6351, 2.7046", \
            "0.29091, 0.35194, 0.44192, 0.58326, 0.71123, 0.89525, 1.1832, 1.7213, 2.7202");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002057, 0.002107, 0.002143, 0.00217, 0.002184, 0.002198, 0.002212, 0.002227, 0.002243", \
            "0.001961, 0.00203, 0.0021, 0.00216, 0.002189, 0.002214, 0.002235, 0.002255, 0.002274", \
            "0.001923, 0.001982, 0.002057, 0.002135, 0.002174, 0.002207, 0.002234, 0.002259, 0.00228", \
            "0.001921, 0.001953, 0.002012, 0.002094, 0.002143, 0.002187, 0.002224, 0.002255, 0.00228", \
            "0.002013, 0.002003, 0.002015, 0.002066, 0.002112, 0.002161, 0.002206, 0.002244, 0.002276", \
            "0.002323, 0.002253, 0.002186, 0.002144, 0.002145, 0.002167, 0.002202, 0.002239, 0.002272", \
            "0.003106, 0.002949, 0.002754, 0.002543, 0.002432, 0.002353, 0.002311, 0.0023, 0.002308", \
            "0.004885, 0.004612, 0.004231, 0.003733, 0.003406, 0.003102, 0.002846, 0.002658, 0.002537");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003374, 0.003451, 0.003502, 0.003534, 0.003546, 0.003554, 0.00356, 0.003565, 0.003572", \
            "0.003228, 0.003319, 0.003408, 0.003479, 0.003509, 0.003531, 0.003546, 0.003557, 0.003566", \
            "0.003169, 0.003249, 0.003343, 0.003434, 0.003477, 0.003509, 0.003532, 0.003548, 0.003561", \
            "0.00312, 0.00318, 0.003264, 0.003366, 0.003424, 0.003471, 0.003506, 0.003532, 0.003551", \
            "0.003106, 0.003141, 0.003198, 0.003287, 0.003351, 0.003413, 0.003464, 0.003503, 0.003532", \
            "0.003216, 0.003208, 0.003216, 0.003255, 0.003299, 0.003353, 0.003411, 0.003463, 0.003504", \
            "0.003744, 0.003627, 0.00352, 0.003436, 0.003406, 0.0034, 0.003418, 0.003451, 0.003488", \
            "0.005332, 0.005018, 0.004657, 0.004275, 0.00406, 0.003876, 0.003736, 0.003646, 0.003601");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265475;
      rise_capacitance : 0.00265456;
      fall_capacitance : 0.00265475;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001731, 0.00155, 0.001542, 0.001617, 0.001867, 0.002489, 0.003901");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003079, 0.002924, 0.002917, 0.002983, 0.003208, 0.003785, 0.005136");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00349667;
      rise_capacitance : 0.00349667;
      fall_capacitance : 0.00342429;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001751, -0.00175, -0.00175, -0.00175, -0.00175, -0.00175, -0.001749");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001857, 0.001797, 0.001787, 0.00178, 0.001775, 0.001771, 0.00177");
        }
      }
    }
  }
}
