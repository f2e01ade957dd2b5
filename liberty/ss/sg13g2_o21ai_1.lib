/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    cell_leakage_power : 479.855;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 108.599;
    }
    leakage_power () {
      when : "!A1&!A2&B1&Y";
      value : 412.864;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 238.93;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 880.191;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 238.93;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 1044.11;
    }
    leakage_power () {
      when : "A1&A2&!B1&Y";
      value : 232.22;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 683;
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
      function : "(!A1&!A2)|!B1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10355, 0.13699, 0.20194, 0.34474, 0.51, 0.78271, 1.2388, 1.9986, 3.2646", \
            "0.11938, 0.15315, 0.21846, 0.36156, 0.52697, 0.79978, 1.256, 2.0158, 3.2818", \
            "0.13417, 0.168, 0.23348, 0.37678, 0.54231, 0.81521, 1.2715, 2.0313, 3.2974", \
            "0.16129, 0.19501, 0.26055, 0.40406, 0.56972, 0.84276, 1.2991, 2.0591, 3.3252", \
            "0.20474, 0.24439, 0.31245, 0.45616, 0.62197, 0.89522, 1.3518, 2.1118, 3.378", \
            "0.26404, 0.31655, 0.40269, 0.55918, 0.72536, 0.9988, 1.4556, 2.2158, 3.4821", \
            "0.33946, 0.41333, 0.53096, 0.73334, 0.92605, 1.2058, 1.6629, 2.4234, 3.6898", \
            "0.44253, 0.54432, 0.70705, 0.9828, 1.2359, 1.5841, 2.0784, 2.8397, 4.1061");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.077868, 0.12192, 0.20933, 0.40367, 0.62946, 1.0025, 1.6268, 2.6667, 4.3996", \
            "0.077867, 0.12192, 0.20934, 0.40369, 0.62948, 1.0025, 1.6268, 2.6667, 4.3996", \
            "0.07787, 0.12192, 0.20934, 0.40369, 0.62949, 1.0025, 1.6268, 2.6668, 4.3996", \
            "0.081752, 0.12329, 0.20934, 0.40369, 0.6295, 1.0026, 1.6268, 2.6668, 4.3996", \
            "0.10213, 0.13988, 0.21796, 0.40412, 0.62952, 1.0026, 1.6269, 2.6668, 4.3996", \
            "0.1444, 0.18683, 0.26225, 0.42802, 0.63777, 1.0026, 1.6269, 2.6669, 4.3997", \
            "0.22179, 0.27303, 0.35952, 0.52546, 0.70865, 1.0389, 1.6326, 2.6669, 4.3998", \
            "0.34441, 0.41315, 0.52398, 0.7212, 0.91841, 1.2176, 1.7424, 2.7008, 4.3998");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.072845, 0.094991, 0.1376, 0.23078, 0.33839, 0.51582, 0.81243, 1.3064, 2.1295", \
            "0.088754, 0.11116, 0.15401, 0.24735, 0.35503, 0.53251, 0.82916, 1.3232, 2.1462", \
            "0.10353, 0.12604, 0.16905, 0.26253, 0.3703, 0.54783, 0.84452, 1.3385, 2.1616", \
            "0.13047, 0.15428, 0.19749, 0.29122, 0.39908, 0.57671, 0.87347, 1.3676, 2.1906", \
            "0.17095, 0.20172, 0.25226, 0.34779, 0.45586, 0.63369, 0.93058, 1.4248, 2.2479", \
            "0.22491, 0.26873, 0.33756, 0.4556, 0.5691, 0.74737, 1.0446, 1.5389, 2.3621", \
            "0.28912, 0.35404, 0.45445, 0.61885, 0.76727, 0.97124, 1.2721, 1.767, 2.5905", \
            "0.36493, 0.45789, 0.60366, 0.8424, 1.0524, 1.3286, 1.7019, 2.2224, 3.0471");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048257, 0.076152, 0.13144, 0.2544, 0.39731, 0.63346, 1.0287, 1.6871, 2.7842", \
            "0.048229, 0.076157, 0.13146, 0.25442, 0.39732, 0.63347, 1.0287, 1.6871, 2.7842", \
            "0.048621, 0.076157, 0.13146, 0.25443, 0.39734, 0.63348, 1.0287, 1.6871, 2.7842", \
            "0.056029, 0.080723, 0.13269, 0.25446, 0.39735, 0.63354, 1.0287, 1.6871, 2.7842", \
            "0.077469, 0.10253, 0.14836, 0.25941, 0.39771, 0.63352, 1.0288, 1.6872, 2.7843", \
            "0.11973, 0.14943, 0.19944, 0.2978, 0.42, 0.6395, 1.0289, 1.6873, 2.7843", \
            "0.19555, 0.23463, 0.29646, 0.40675, 0.51961, 0.70632, 1.0569, 1.689, 2.7847", \
            "0.3173, 0.37399, 0.46048, 0.60263, 0.73526, 0.92792, 1.2283, 1.7818, 2.8033");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006181, 0.006197, 0.006211, 0.006228, 0.006239, 0.006237, 0.006166, 0.00589, 0.005207", \
            "0.00612, 0.006154, 0.00619, 0.006225, 0.006245, 0.00625, 0.006183, 0.005914, 0.005235", \
            "0.006078, 0.006116, 0.006162, 0.006209, 0.006235, 0.006245, 0.006185, 0.005921, 0.005249", \
            "0.006034, 0.006068, 0.006117, 0.006177, 0.006213, 0.006233, 0.006184, 0.005931, 0.005271", \
            "0.006006, 0.006033, 0.006073, 0.006134, 0.006177, 0.00621, 0.006177, 0.005948, 0.005312", \
            "0.006063, 0.006067, 0.006082, 0.006118, 0.006152, 0.006188, 0.006174, 0.005981, 0.005389", \
            "0.006498, 0.006429, 0.006356, 0.006293, 0.006271, 0.006262, 0.006237, 0.006077, 0.00555", \
            "0.008071, 0.007846, 0.007546, 0.007188, 0.006974, 0.006789, 0.006628, 0.006419, 0.005938");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00246, 0.00247, 0.00248, 0.002491, 0.002499, 0.002509, 0.002521, 0.002535, 0.002552", \
            "0.002335, 0.002369, 0.0024, 0.002428, 0.002443, 0.002458, 0.002473, 0.002489, 0.002507", \
            "0.002264, 0.002309, 0.002355, 0.002397, 0.002419, 0.002438, 0.002457, 0.002475, 0.002494", \
            "0.002186, 0.002234, 0.002292, 0.002353, 0.002386, 0.002414, 0.002438, 0.002461, 0.002483", \
            "0.002139, 0.002174, 0.002228, 0.002299, 0.002343, 0.002382, 0.002416, 0.002445, 0.002471", \
            "0.002222, 0.002226, 0.002243, 0.002285, 0.002322, 0.002361, 0.002399, 0.002433, 0.002462", \
            "0.002729, 0.00266, 0.002581, 0.002507, 0.002478, 0.002465, 0.002465, 0.002474, 0.002489", \
            "0.004354, 0.004147, 0.003862, 0.003502, 0.003276, 0.003073, 0.002906, 0.002781, 0.002696");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.089801, 0.12364, 0.18889, 0.33187, 0.49721, 0.76997, 1.2261, 1.9859, 3.2519", \
            "0.10123, 0.13558, 0.20148, 0.34508, 0.5107, 0.78366, 1.2399, 1.9998, 3.2659", \
            "0.11497, 0.14923, 0.21529, 0.3592, 0.52501, 0.79814, 1.2545, 2.0145, 3.2806", \
            "0.14444, 0.17813, 0.24393, 0.38796, 0.55394, 0.82726, 1.2838, 2.0439, 3.3101", \
            "0.19046, 0.23457, 0.30377, 0.44719, 0.61305, 0.88644, 1.3431, 2.1033, 3.3696", \
            "0.2537, 0.31486, 0.41047, 0.56886, 0.73387, 1.0066, 1.463, 2.223, 3.4892", \
            "0.33932, 0.423, 0.55619, 0.77816, 0.97594, 1.2506, 1.7053, 2.4642, 3.7296", \
            "0.45778, 0.57041, 0.75195, 1.0614, 1.3408, 1.7089, 2.1966, 2.9519, 4.2144");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.077868, 0.12192, 0.20933, 0.40367, 0.62946, 1.0025, 1.6268, 2.6667, 4.3996", \
            "0.077866, 0.12192, 0.20934, 0.40369, 0.62947, 1.0025, 1.6268, 2.6667, 4.3996", \
            "0.078024, 0.12192, 0.20934, 0.40369, 0.62948, 1.0026, 1.6268, 2.6668, 4.3996", \
            "0.088802, 0.12647, 0.20935, 0.40369, 0.62951, 1.0026, 1.6268, 2.6668, 4.3996", \
            "0.12075, 0.15535, 0.22488, 0.4044, 0.6295, 1.0026, 1.6268, 2.6668, 4.3996", \
            "0.17014, 0.21758, 0.29027, 0.43944, 0.63985, 1.0026, 1.6268, 2.6669, 4.3997", \
            "0.24488, 0.31124, 0.41082, 0.57322, 0.73802, 1.0483, 1.6308, 2.6669, 4.3998", \
            "0.35799, 0.45077, 0.5909, 0.81649, 1.0156, 1.2876, 1.7738, 2.701, 4.3999");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060289, 0.082003, 0.12386, 0.21615, 0.32327, 0.50027, 0.79654, 1.2903, 2.1131", \
            "0.075479, 0.097789, 0.14037, 0.23324, 0.34059, 0.51776, 0.81414, 1.3079, 2.1308", \
            "0.089856, 0.11218, 0.15505, 0.24829, 0.35584, 0.53315, 0.82963, 1.3235, 2.1464", \
            "0.11308, 0.13927, 0.18286, 0.27655, 0.38437, 0.5619, 0.85856, 1.3525, 2.1755", \
            "0.14516, 0.18046, 0.23506, 0.3324, 0.44058, 0.6185, 0.91543, 1.4096, 2.2328", \
            "0.18389, 0.23613, 0.31264, 0.43698, 0.55301, 0.73149, 1.029, 1.5234, 2.3468", \
            "0.22402, 0.30271, 0.4161, 0.59182, 0.74552, 0.95341, 1.2557, 1.751, 2.5747", \
            "0.26476, 0.37798, 0.54355, 0.80063, 1.0199, 1.3033, 1.6818, 2.2054, 3.0306");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034344, 0.061857, 0.11676, 0.23926, 0.38185, 0.61765, 1.0125, 1.6705, 2.7672", \
            "0.034381, 0.061867, 0.11677, 0.23928, 0.38186, 0.61766, 1.0125, 1.6705, 2.7672", \
            "0.035904, 0.062013, 0.11677, 0.23929, 0.38187, 0.61767, 1.0125, 1.6705, 2.7672", \
            "0.04623, 0.068919, 0.11877, 0.2393, 0.38189, 0.61769, 1.0125, 1.6705, 2.7672", \
            "0.067822, 0.093104, 0.13756, 0.24538, 0.38235, 0.61775, 1.0126, 1.6705, 2.7673", \
            "0.10987, 0.14046, 0.19054, 0.28729, 0.40674, 0.62441, 1.0126, 1.6707, 2.7674", \
            "0.18588, 0.22566, 0.288, 0.39794, 0.51015, 0.69395, 1.0421, 1.6728, 2.7677", \
            "0.30983, 0.36615, 0.45263, 0.59455, 0.72672, 0.91853, 1.2171, 1.7674, 2.7871");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004525, 0.004563, 0.004593, 0.004619, 0.004634, 0.004635, 0.004567, 0.004295, 0.003615", \
            "0.004391, 0.004459, 0.004529, 0.004593, 0.004624, 0.004638, 0.004579, 0.004316, 0.003644", \
            "0.004329, 0.004393, 0.004474, 0.004557, 0.0046, 0.004625, 0.004575, 0.00432, 0.003656", \
            "0.004301, 0.004342, 0.004412, 0.004505, 0.004561, 0.004599, 0.004564, 0.004323, 0.003672", \
            "0.004377, 0.004378, 0.0044, 0.004464, 0.004519, 0.004566, 0.004548, 0.004331, 0.003704", \
            "0.004683, 0.004625, 0.004568, 0.004537, 0.004545, 0.004569, 0.004554, 0.004363, 0.003774", \
            "0.005485, 0.005343, 0.005162, 0.004956, 0.004847, 0.004767, 0.004689, 0.004495, 0.003945", \
            "0.007344, 0.007083, 0.006712, 0.006218, 0.005888, 0.005573, 0.005288, 0.004971, 0.004401");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001837, 0.001931, 0.001988, 0.002021, 0.002033, 0.002041, 0.002047, 0.002052, 0.002057", \
            "0.001646, 0.001794, 0.001918, 0.002004, 0.002037, 0.00206, 0.002075, 0.002086, 0.002095", \
            "0.001539, 0.001688, 0.001838, 0.00196, 0.002011, 0.002047, 0.002071, 0.002087, 0.0021", \
            "0.00144, 0.001561, 0.001718, 0.001877, 0.001954, 0.002011, 0.00205, 0.002077, 0.002096", \
            "0.001399, 0.001472, 0.001592, 0.001758, 0.001859, 0.001943, 0.002006, 0.00205, 0.002081", \
            "0.001524, 0.001531, 0.001573, 0.001676, 0.001767, 0.001861, 0.001944, 0.002008, 0.002054", \
            "0.002116, 0.002011, 0.001915, 0.001855, 0.001856, 0.001889, 0.001941, 0.001996, 0.002044", \
            "0.003859, 0.00357, 0.003217, 0.002825, 0.002604, 0.002425, 0.0023, 0.002226, 0.002189");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036755, 0.053361, 0.08492, 0.15401, 0.23404, 0.36621, 0.58739, 0.95591, 1.57", \
            "0.053238, 0.069765, 0.1017, 0.17128, 0.25154, 0.38388, 0.60517, 0.97377, 1.5879", \
            "0.06845, 0.086935, 0.11882, 0.18859, 0.26898, 0.40143, 0.62283, 0.99149, 1.6057", \
            "0.089904, 0.11682, 0.15343, 0.22322, 0.30375, 0.43634, 0.65789, 1.0266, 1.6409", \
            "0.11948, 0.15902, 0.21344, 0.29353, 0.37405, 0.50681, 0.7283, 1.0972, 1.7115", \
            "0.15875, 0.21606, 0.29708, 0.4171, 0.51517, 0.64861, 0.87035, 1.2391, 1.8534", \
            "0.21011, 0.291, 0.40876, 0.58862, 0.73733, 0.92107, 1.1548, 1.5237, 2.1378", \
            "0.27693, 0.38865, 0.55503, 0.81728, 1.0402, 1.3194, 1.6667, 2.0934, 2.708");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036883, 0.062569, 0.10991, 0.20828, 0.321, 0.50747, 0.81995, 1.341, 2.2095", \
            "0.039073, 0.062565, 0.1099, 0.2083, 0.32102, 0.50749, 0.81996, 1.341, 2.2095", \
            "0.048264, 0.067246, 0.11011, 0.20833, 0.32104, 0.5075, 0.81998, 1.341, 2.2095", \
            "0.074898, 0.085721, 0.1196, 0.20864, 0.32105, 0.50752, 0.82001, 1.341, 2.2095", \
            "0.11688, 0.1313, 0.15646, 0.22628, 0.32524, 0.50754, 0.82007, 1.3411, 2.2095", \
            "0.17882, 0.20064, 0.23678, 0.29765, 0.37344, 0.52659, 0.82068, 1.3413, 2.2097", \
            "0.27218, 0.3048, 0.36002, 0.45049, 0.52936, 0.64488, 0.88309, 1.3512, 2.2099", \
            "0.41825, 0.46499, 0.54736, 0.68668, 0.80658, 0.95834, 1.1564, 1.5218, 2.2611");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060431, 0.08322, 0.12639, 0.21998, 0.32775, 0.50528, 0.80197, 1.296, 2.1191", \
            "0.073749, 0.096698, 0.14025, 0.2343, 0.34232, 0.52005, 0.81687, 1.311, 2.1341", \
            "0.088562, 0.11113, 0.1547, 0.24894, 0.3571, 0.53496, 0.83189, 1.3261, 2.1492", \
            "0.11569, 0.14137, 0.1843, 0.27849, 0.38675, 0.56474, 0.86181, 1.3561, 2.1793", \
            "0.1534, 0.18899, 0.2438, 0.33918, 0.44717, 0.62513, 0.92215, 1.4165, 2.2399", \
            "0.20332, 0.25342, 0.33111, 0.45772, 0.57073, 0.74775, 1.0444, 1.5384, 2.3615", \
            "0.26657, 0.33633, 0.44627, 0.62748, 0.78709, 0.99532, 1.2916, 1.7841, 2.6062", \
            "0.34374, 0.43959, 0.59265, 0.84961, 1.079, 1.3782, 1.7682, 2.2819, 3.1001");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048285, 0.076164, 0.13144, 0.2544, 0.39731, 0.63346, 1.0287, 1.6871, 2.7842", \
            "0.047777, 0.076108, 0.13146, 0.25442, 0.39733, 0.63348, 1.0287, 1.6871, 2.7842", \
            "0.050576, 0.076299, 0.13141, 0.25443, 0.39734, 0.63349, 1.0287, 1.6871, 2.7842", \
            "0.066258, 0.086743, 0.13452, 0.25443, 0.39739, 0.63351, 1.0287, 1.6871, 2.7842", \
            "0.09508, 0.12073, 0.1609, 0.26292, 0.39785, 0.6335, 1.0288, 1.6872, 2.7842", \
            "0.14204, 0.17799, 0.23088, 0.31956, 0.43085, 0.64163, 1.0289, 1.6873, 2.7843", \
            "0.21549, 0.26761, 0.34348, 0.46216, 0.5676, 0.73484, 1.066, 1.6888, 2.7846", \
            "0.33218, 0.40736, 0.51756, 0.68926, 0.83616, 1.0274, 1.2974, 1.812, 2.8056");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00353, 0.003678, 0.003775, 0.003831, 0.003851, 0.003863, 0.003871, 0.003877, 0.00388", \
            "0.003339, 0.003489, 0.003642, 0.003764, 0.003815, 0.003849, 0.003871, 0.003885, 0.003894", \
            "0.003285, 0.003398, 0.003549, 0.003699, 0.00377, 0.00382, 0.003854, 0.003877, 0.003891", \
            "0.003288, 0.003343, 0.003451, 0.003605, 0.003695, 0.003767, 0.00382, 0.003856, 0.003879", \
            "0.003423, 0.003404, 0.003429, 0.003523, 0.003608, 0.003693, 0.003766, 0.003819, 0.003856", \
            "0.003831, 0.003721, 0.003626, 0.003583, 0.003601, 0.003651, 0.003716, 0.003779, 0.003826", \
            "0.00482, 0.004582, 0.004315, 0.004045, 0.003913, 0.003829, 0.003799, 0.003807, 0.003833", \
            "0.007031, 0.006618, 0.006089, 0.005453, 0.005057, 0.004695, 0.004396, 0.004187, 0.004061");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001676, 0.001742, 0.0018, 0.001845, 0.001867, 0.001886, 0.001904, 0.001922, 0.001941", \
            "0.001508, 0.001591, 0.001685, 0.001775, 0.001819, 0.001854, 0.001884, 0.001909, 0.001933", \
            "0.001432, 0.001508, 0.001609, 0.001719, 0.001778, 0.001827, 0.001866, 0.001898, 0.001926", \
            "0.001392, 0.001441, 0.001525, 0.001644, 0.001717, 0.001782, 0.001835, 0.001878, 0.001913", \
            "0.001476, 0.001477, 0.001506, 0.001585, 0.001654, 0.001727, 0.001794, 0.001849, 0.001894", \
            "0.001838, 0.001774, 0.001709, 0.001672, 0.001683, 0.00172, 0.001773, 0.001828, 0.001878", \
            "0.00279, 0.002633, 0.00243, 0.002193, 0.002062, 0.001967, 0.001917, 0.001906, 0.00192", \
            "0.004983, 0.004694, 0.004287, 0.003737, 0.003358, 0.002985, 0.002657, 0.002408, 0.002243");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2";
        sdf_cond : "(A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036031, 0.05265, 0.084159, 0.15312, 0.23299, 0.36489, 0.58563, 0.95346, 1.5665", \
            "0.052533, 0.069039, 0.10094, 0.17038, 0.25048, 0.38256, 0.60342, 0.97132, 1.5844", \
            "0.067453, 0.086219, 0.11805, 0.18768, 0.26792, 0.40012, 0.62107, 0.98903, 1.6021", \
            "0.088391, 0.11575, 0.15266, 0.22232, 0.30268, 0.43501, 0.65612, 1.0242, 1.6373", \
            "0.11709, 0.1573, 0.21222, 0.29261, 0.37298, 0.50547, 0.72652, 1.0947, 1.708", \
            "0.15525, 0.2133, 0.29497, 0.41562, 0.51397, 0.64729, 0.86856, 1.2366, 1.8498", \
            "0.20536, 0.28718, 0.40562, 0.58605, 0.73509, 0.91924, 1.153, 1.5212, 2.1341", \
            "0.27055, 0.38368, 0.55079, 0.81352, 1.0367, 1.3161, 1.6637, 2.0909, 2.7044");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026376, 0.04809, 0.091518, 0.18852, 0.30144, 0.48819, 0.8009, 1.3221, 2.1907", \
            "0.028867, 0.048109, 0.091541, 0.18854, 0.30146, 0.48821, 0.80091, 1.3221, 2.1907", \
            "0.038207, 0.053115, 0.091831, 0.18856, 0.30147, 0.48822, 0.80093, 1.3221, 2.1907", \
            "0.056338, 0.071628, 0.10163, 0.18898, 0.30152, 0.48826, 0.80094, 1.3221, 2.1907", \
            "0.084516, 0.10725, 0.13863, 0.20693, 0.30587, 0.48832, 0.8011, 1.3222, 2.1908", \
            "0.12813, 0.16264, 0.2094, 0.27865, 0.35435, 0.50758, 0.80168, 1.3221, 2.1909", \
            "0.19611, 0.24752, 0.319, 0.42291, 0.50808, 0.62614, 0.86446, 1.3323, 2.1909", \
            "0.30541, 0.37978, 0.48611, 0.64557, 0.77517, 0.93449, 1.1377, 1.5032, 2.2425");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045626, 0.067621, 0.10972, 0.20219, 0.30936, 0.48641, 0.78271, 1.2765, 2.0993", \
            "0.058663, 0.080715, 0.12336, 0.21644, 0.32391, 0.50116, 0.7976, 1.2914, 2.1143", \
            "0.072639, 0.095178, 0.13773, 0.23102, 0.33866, 0.51606, 0.81261, 1.3065, 2.1295", \
            "0.092371, 0.12279, 0.1674, 0.26055, 0.36828, 0.54583, 0.84252, 1.3365, 2.1596", \
            "0.11913, 0.16185, 0.22314, 0.32133, 0.42872, 0.60622, 0.90288, 1.397, 2.2201", \
            "0.15342, 0.21349, 0.30074, 0.43595, 0.55245, 0.7289, 1.0251, 1.5188, 2.3417", \
            "0.19555, 0.27883, 0.40189, 0.59557, 0.7617, 0.97522, 1.2725, 1.7646, 2.5865", \
            "0.24441, 0.35859, 0.52935, 0.80323, 1.0418, 1.349, 1.7455, 2.2625, 3.0804");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034314, 0.06185, 0.11676, 0.23926, 0.38185, 0.61765, 1.0125, 1.6705, 2.7672", \
            "0.03514, 0.061805, 0.11678, 0.23928, 0.38186, 0.61766, 1.0125, 1.6705, 2.7672", \
            "0.042523, 0.064515, 0.11673, 0.23929, 0.38188, 0.61768, 1.0125, 1.6705, 2.7672", \
            "0.059816, 0.079907, 0.123, 0.23928, 0.3819, 0.6177, 1.0125, 1.6705, 2.7672", \
            "0.087407, 0.11462, 0.15478, 0.25104, 0.38315, 0.61769, 1.0127, 1.6706, 2.7672", \
            "0.131, 0.16983, 0.22471, 0.31314, 0.42041, 0.62773, 1.0126, 1.6708, 2.7674", \
            "0.19931, 0.2554, 0.33465, 0.45576, 0.56189, 0.7258, 1.053, 1.6725, 2.7677", \
            "0.3094, 0.38952, 0.50414, 0.67982, 0.82857, 1.021, 1.2896, 1.7998, 2.7901");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001924, 0.002076, 0.002174, 0.002232, 0.002252, 0.002264, 0.002273, 0.002277, 0.002281", \
            "0.001735, 0.001887, 0.002041, 0.002165, 0.002216, 0.002249, 0.002272, 0.002286, 0.002295", \
            "0.001682, 0.001797, 0.001948, 0.0021, 0.00217, 0.002221, 0.002255, 0.002278, 0.002292", \
            "0.001688, 0.001742, 0.001851, 0.002006, 0.002096, 0.002168, 0.002221, 0.002257, 0.00228", \
            "0.001825, 0.001806, 0.001829, 0.001924, 0.002009, 0.002094, 0.002167, 0.002221, 0.002258", \
            "0.00225, 0.00213, 0.002028, 0.001983, 0.002002, 0.002052, 0.002118, 0.00218, 0.002227", \
            "0.003286, 0.003024, 0.002742, 0.002456, 0.002315, 0.00223, 0.002199, 0.002208, 0.002234", \
            "0.005606, 0.00514, 0.004574, 0.003917, 0.003507, 0.003127, 0.002806, 0.002589, 0.002462");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0008546, 0.0009707, 0.001048, 0.001095, 0.001112, 0.001123, 0.001131, 0.001137, 0.001144", \
            "0.0006531, 0.0007828, 0.0009133, 0.001017, 0.00106, 0.00109, 0.001111, 0.001125, 0.001136", \
            "0.0005979, 0.0006986, 0.0008289, 0.0009571, 0.001017, 0.001061, 0.001092, 0.001113, 0.001129", \
            "0.0006086, 0.0006554, 0.0007482, 0.0008782, 0.0009539, 0.001015, 0.001061, 0.001093, 0.001116", \
            "0.0007662, 0.0007425, 0.0007541, 0.0008254, 0.0008923, 0.0009603, 0.001019, 0.001064, 0.001096", \
            "0.001228, 0.001115, 0.001008, 0.0009386, 0.0009354, 0.0009611, 0.001003, 0.001046, 0.001081", \
            "0.00232, 0.002088, 0.001814, 0.001515, 0.001354, 0.001234, 0.001164, 0.001135, 0.001131", \
            "0.004713, 0.004324, 0.003814, 0.003164, 0.002732, 0.002315, 0.001952, 0.001672, 0.001479");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00365881;
      rise_capacitance : 0.00365881;
      fall_capacitance : 0.00361509;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001993, -0.001993, -0.001993, -0.001993, -0.001993, -0.001993, -0.001992");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002079, 0.002024, 0.002016, 0.002011, 0.002008, 0.002006, 0.002005");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00381051;
      rise_capacitance : 0.00381051;
      fall_capacitance : 0.0037479;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001993, -0.001993, -0.001993, -0.001993, -0.001993, -0.001993, -0.001992");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002079, 0.002024, 0.002016, 0.002011, 0.002008, 0.002006, 0.002005");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00388015;
      rise_capacitance : 0.00387983;
      fall_capacitance : 0.00388015;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001233, -0.001233, -0.001233, -0.001232, -0.001232, -0.001231, -0.001229");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002476, 0.002476, 0.002476, 0.002476, 0.002476, 0.002477, 0.002478");
        }
      }
    }
  }
}
