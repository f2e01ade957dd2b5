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
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    cell_leakage_power : 465.897;
    leakage_power () {
      when : "!A_N&!B&!C&Y";
      value : 133.082;
    }
    leakage_power () {
      when : "!A_N&!B&C&Y";
      value : 209.544;
    }
    leakage_power () {
      when : "!A_N&B&!C&Y";
      value : 207.893;
    }
    leakage_power () {
      when : "!A_N&B&C&!Y";
      value : 1505.82;
    }
    leakage_power () {
      when : "A_N&!B&!C&Y";
      value : 390.829;
    }
    leakage_power () {
      when : "A_N&!B&C&Y";
      value : 397.722;
    }
    leakage_power () {
      when : "A_N&B&!C&Y";
      value : 395.641;
    }
    leakage_power () {
      when : "A_N&B&C&Y";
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
      function : "!(!A_N&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078289, 0.092795, 0.11971, 0.17809, 0.24557, 0.35697, 0.54335, 0.8539, 1.3714", \
            "0.095517, 0.11003, 0.13704, 0.19551, 0.26304, 0.37446, 0.56085, 0.87141, 1.3889", \
            "0.11315, 0.12765, 0.15476, 0.21334, 0.28095, 0.39241, 0.57884, 0.88942, 1.407", \
            "0.14458, 0.15916, 0.18625, 0.24494, 0.31255, 0.42416, 0.6106, 0.92121, 1.4388", \
            "0.19191, 0.20722, 0.23464, 0.29357, 0.36103, 0.47252, 0.65908, 0.96961, 1.4872", \
            "0.2585, 0.27612, 0.30458, 0.36331, 0.43099, 0.54252, 0.72901, 1.0391, 1.556", \
            "0.34744, 0.3699, 0.40265, 0.46232, 0.52949, 0.64052, 0.82701, 1.1375, 1.654", \
            "0.46424, 0.49395, 0.53598, 0.60267, 0.67034, 0.78104, 0.96686, 1.277, 1.794");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032487, 0.05032, 0.086878, 0.16941, 0.26571, 0.42503, 0.69184, 1.1365, 1.8777", \
            "0.03253, 0.050346, 0.086882, 0.16943, 0.26572, 0.42505, 0.69185, 1.1365, 1.8777", \
            "0.032668, 0.050404, 0.086905, 0.16945, 0.26575, 0.42507, 0.69187, 1.1366, 1.8778", \
            "0.034715, 0.051429, 0.087193, 0.16946, 0.26576, 0.4251, 0.69191, 1.1366, 1.8778", \
            "0.04102, 0.055929, 0.089885, 0.17051, 0.26627, 0.42518, 0.69198, 1.1367, 1.8778", \
            "0.053968, 0.066354, 0.096108, 0.17356, 0.26829, 0.42659, 0.69279, 1.137, 1.878", \
            "0.075938, 0.087474, 0.11203, 0.18126, 0.27252, 0.42948, 0.69507, 1.1386, 1.879", \
            "0.10916, 0.12262, 0.14552, 0.20319, 0.2858, 0.43684, 0.69966, 1.1421, 1.8814");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11566, 0.14743, 0.20822, 0.34123, 0.4952, 0.74947, 1.175, 1.884, 3.0657", \
            "0.13193, 0.1636, 0.22455, 0.35784, 0.51196, 0.76633, 1.1919, 1.901, 3.0827", \
            "0.14833, 0.17993, 0.24102, 0.37457, 0.52887, 0.78338, 1.2091, 1.9182, 3.0999", \
            "0.17724, 0.20859, 0.26967, 0.4035, 0.55795, 0.81274, 1.2386, 1.9478, 3.1296", \
            "0.2201, 0.2514, 0.31235, 0.44605, 0.6006, 0.8555, 1.2818, 1.9912, 3.173", \
            "0.27884, 0.31004, 0.37033, 0.50404, 0.65856, 0.91323, 1.3395, 2.0493, 3.2314", \
            "0.35406, 0.38701, 0.44672, 0.57885, 0.73307, 0.98792, 1.4139, 2.1235, 3.3062", \
            "0.44371, 0.48224, 0.54489, 0.67546, 0.82845, 1.0824, 1.508, 2.2176, 3.3995");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.06388, 0.10283, 0.18064, 0.3542, 0.55612, 0.89001, 1.449, 2.3807, 3.9335", \
            "0.063902, 0.10284, 0.18065, 0.35421, 0.55613, 0.89002, 1.449, 2.3807, 3.9335", \
            "0.063946, 0.10285, 0.18066, 0.35422, 0.55615, 0.89004, 1.4491, 2.3807, 3.9335", \
            "0.064502, 0.10298, 0.18066, 0.35421, 0.55618, 0.89007, 1.4491, 2.3807, 3.9335", \
            "0.067675, 0.10512, 0.18158, 0.3543, 0.55618, 0.89007, 1.4492, 2.3808, 3.9336", \
            "0.074881, 0.10938, 0.184, 0.35596, 0.5571, 0.89031, 1.4491, 2.3809, 3.9337", \
            "0.091006, 0.12104, 0.1897, 0.35834, 0.55931, 0.89212, 1.4502, 2.3811, 3.9336", \
            "0.12023, 0.14749, 0.20701, 0.36537, 0.56317, 0.89503, 1.4527, 2.3828, 3.9347");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002551, 0.002674, 0.002752, 0.002793, 0.002805, 0.002812, 0.002817, 0.00282, 0.002823", \
            "0.002502, 0.002628, 0.002726, 0.002784, 0.002804, 0.002816, 0.002823, 0.002827, 0.002831", \
            "0.002435, 0.002563, 0.002678, 0.002758, 0.002788, 0.002807, 0.002819, 0.002826, 0.002832", \
            "0.002358, 0.002478, 0.002605, 0.002712, 0.002757, 0.002787, 0.002807, 0.002819, 0.002827", \
            "0.002289, 0.00239, 0.002516, 0.002643, 0.002705, 0.002751, 0.002784, 0.002804, 0.002816", \
            "0.002246, 0.002317, 0.002425, 0.002558, 0.002634, 0.002696, 0.002743, 0.002776, 0.002796", \
            "0.002245, 0.002276, 0.002349, 0.002468, 0.002549, 0.002623, 0.002685, 0.002731, 0.002764", \
            "0.002314, 0.002287, 0.002309, 0.002389, 0.002461, 0.002539, 0.00261, 0.00267, 0.002716");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004, 0.004107, 0.004188, 0.004236, 0.004252, 0.004262, 0.004268, 0.004274, 0.00428", \
            "0.003949, 0.00405, 0.004142, 0.004209, 0.004234, 0.00425, 0.004261, 0.004269, 0.004276", \
            "0.003887, 0.003985, 0.004087, 0.004173, 0.004209, 0.004233, 0.00425, 0.004261, 0.004271", \
            "0.003822, 0.003911, 0.004016, 0.004119, 0.004169, 0.004206, 0.004231, 0.004249, 0.004263", \
            "0.003769, 0.003843, 0.003941, 0.004054, 0.004117, 0.004168, 0.004208, 0.004234, 0.004254", \
            "0.003742, 0.003794, 0.003875, 0.003985, 0.004055, 0.004117, 0.00417, 0.004211, 0.004242", \
            "0.003755, 0.003778, 0.00383, 0.003921, 0.00399, 0.004059, 0.004121, 0.004173, 0.004217", \
            "0.003829, 0.003811, 0.003822, 0.003877, 0.003933, 0.003997, 0.004064, 0.004125, 0.004177");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040885, 0.054802, 0.081559, 0.14008, 0.20769, 0.31923, 0.50574, 0.8164, 1.334", \
            "0.057898, 0.071945, 0.098915, 0.15763, 0.22535, 0.33696, 0.52352, 0.83421, 1.3518", \
            "0.075036, 0.08943, 0.11645, 0.17527, 0.24303, 0.35469, 0.5413, 0.85201, 1.3697", \
            "0.10104, 0.1214, 0.15153, 0.21044, 0.27827, 0.38998, 0.57662, 0.88739, 1.4051", \
            "0.13727, 0.16744, 0.2122, 0.2814, 0.34929, 0.46106, 0.64761, 0.95841, 1.4761", \
            "0.18393, 0.22891, 0.2965, 0.40126, 0.48901, 0.6039, 0.79061, 1.1011, 1.6187", \
            "0.23913, 0.30493, 0.40591, 0.56534, 0.69951, 0.86688, 1.0765, 1.3873, 1.9045", \
            "0.29743, 0.39139, 0.53832, 0.77647, 0.98094, 1.238, 1.5586, 1.9528, 2.4773");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034793, 0.053266, 0.090226, 0.17292, 0.26929, 0.42871, 0.69566, 1.1405, 1.8819", \
            "0.035627, 0.053114, 0.090203, 0.17294, 0.2693, 0.42873, 0.69567, 1.1405, 1.8819", \
            "0.042147, 0.056792, 0.090557, 0.17298, 0.26931, 0.42874, 0.69568, 1.1405, 1.8819", \
            "0.060526, 0.072869, 0.099921, 0.17393, 0.26935, 0.42877, 0.69571, 1.1406, 1.8819", \
            "0.09196, 0.10959, 0.13605, 0.19402, 0.2764, 0.42881, 0.69589, 1.1406, 1.8819", \
            "0.14236, 0.16941, 0.20814, 0.26842, 0.33081, 0.45628, 0.69966, 1.1407, 1.8821", \
            "0.22023, 0.26284, 0.32333, 0.41315, 0.48829, 0.58817, 0.78027, 1.1638, 1.8824", \
            "0.34067, 0.40653, 0.50148, 0.64265, 0.75702, 0.89851, 1.0795, 1.3703, 1.97");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.089729, 0.12043, 0.18035, 0.31286, 0.46668, 0.72087, 1.1463, 1.8554, 3.037", \
            "0.10301, 0.13412, 0.19467, 0.32777, 0.48188, 0.73628, 1.1619, 1.871, 3.0527", \
            "0.11644, 0.14756, 0.2083, 0.34175, 0.49607, 0.75064, 1.1764, 1.8856, 3.0674", \
            "0.1426, 0.17435, 0.23526, 0.36908, 0.52368, 0.77852, 1.2045, 1.9139, 3.0957", \
            "0.1828, 0.22351, 0.2903, 0.42461, 0.57952, 0.83474, 1.261, 1.9707, 3.1528", \
            "0.23941, 0.29658, 0.3848, 0.5369, 0.69244, 0.94804, 1.3748, 2.0848, 3.2671", \
            "0.31348, 0.39643, 0.52221, 0.72611, 0.91194, 1.1757, 1.603, 2.3135, 3.4962", \
            "0.41981, 0.53508, 0.71284, 1.0015, 1.2555, 1.5929, 2.0604, 2.7723, 3.9554");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.063701, 0.10279, 0.18064, 0.3542, 0.55612, 0.89001, 1.449, 2.3807, 3.9335", \
            "0.063703, 0.10279, 0.18065, 0.35421, 0.55613, 0.89002, 1.449, 2.3807, 3.9335", \
            "0.063827, 0.10281, 0.18065, 0.35424, 0.55615, 0.89004, 1.4491, 2.3807, 3.9335", \
            "0.070572, 0.10597, 0.18078, 0.35422, 0.55615, 0.89004, 1.4491, 2.3807, 3.9335", \
            "0.09283, 0.12652, 0.19236, 0.35538, 0.55619, 0.89005, 1.4491, 2.3807, 3.9336", \
            "0.137, 0.17534, 0.24112, 0.38228, 0.56591, 0.89012, 1.4492, 2.3809, 3.9337", \
            "0.21515, 0.2639, 0.34202, 0.48555, 0.64152, 0.92853, 1.4552, 2.3809, 3.9339", \
            "0.3367, 0.40462, 0.51086, 0.68937, 0.86016, 1.1166, 1.5681, 2.4148, 3.9337");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002451, 0.002494, 0.002528, 0.002555, 0.002568, 0.002582, 0.002596, 0.002611, 0.002627", \
            "0.0023, 0.002373, 0.002446, 0.002509, 0.002538, 0.002563, 0.002585, 0.002604, 0.002623", \
            "0.002227, 0.002299, 0.002385, 0.002469, 0.00251, 0.002545, 0.002573, 0.002597, 0.002619", \
            "0.002179, 0.002231, 0.00231, 0.002409, 0.002466, 0.002514, 0.002553, 0.002584, 0.002611", \
            "0.002226, 0.002234, 0.002272, 0.002352, 0.002413, 0.002471, 0.002523, 0.002565, 0.002598", \
            "0.002486, 0.002434, 0.00239, 0.002383, 0.002408, 0.00245, 0.002499, 0.002546, 0.002585", \
            "0.003201, 0.003065, 0.002897, 0.002719, 0.002634, 0.002586, 0.002573, 0.002582, 0.002603", \
            "0.004871, 0.004626, 0.004276, 0.003815, 0.003517, 0.003247, 0.003031, 0.002882, 0.002791");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003854, 0.003909, 0.003951, 0.00398, 0.003991, 0.004, 0.004006, 0.004012, 0.004018", \
            "0.003709, 0.003785, 0.003862, 0.003927, 0.003956, 0.003977, 0.003991, 0.004003, 0.004013", \
            "0.003644, 0.003714, 0.003799, 0.003883, 0.003925, 0.003955, 0.003978, 0.003994, 0.004007", \
            "0.003584, 0.00364, 0.003718, 0.003816, 0.003872, 0.003918, 0.003953, 0.003978, 0.003997", \
            "0.003554, 0.003589, 0.003646, 0.003734, 0.003798, 0.003858, 0.00391, 0.003949, 0.003978", \
            "0.003629, 0.00363, 0.003646, 0.003691, 0.003737, 0.003794, 0.003853, 0.003906, 0.003949", \
            "0.004072, 0.003988, 0.003906, 0.003841, 0.003821, 0.003822, 0.003846, 0.003885, 0.003927", \
            "0.005506, 0.005248, 0.004943, 0.004609, 0.004416, 0.004252, 0.004128, 0.004052, 0.004018");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044614, 0.058959, 0.086267, 0.14544, 0.21346, 0.32537, 0.51223, 0.82318, 1.341", \
            "0.061685, 0.076153, 0.10361, 0.16289, 0.23097, 0.34293, 0.5298, 0.84077, 1.3586", \
            "0.07958, 0.093717, 0.12121, 0.18056, 0.24867, 0.36066, 0.54756, 0.85854, 1.3764", \
            "0.10871, 0.12754, 0.15644, 0.21584, 0.28397, 0.39599, 0.5829, 0.89391, 1.4118", \
            "0.15019, 0.17787, 0.22001, 0.28699, 0.35515, 0.46719, 0.65399, 0.96497, 1.4829", \
            "0.20507, 0.24624, 0.30966, 0.41031, 0.49596, 0.61019, 0.79706, 1.1078, 1.6254", \
            "0.27226, 0.33265, 0.42747, 0.58044, 0.71112, 0.8756, 1.0832, 1.3941, 1.9114", \
            "0.3478, 0.43419, 0.5724, 0.80109, 1.0001, 1.2524, 1.5692, 1.9606, 2.4844");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040544, 0.058992, 0.09596, 0.17873, 0.27518, 0.43471, 0.70178, 1.1468, 1.8883", \
            "0.040386, 0.058684, 0.095946, 0.17875, 0.27519, 0.43472, 0.7018, 1.1468, 1.8884", \
            "0.045246, 0.061071, 0.095966, 0.17875, 0.2752, 0.43474, 0.70182, 1.1468, 1.8884", \
            "0.062354, 0.074964, 0.10379, 0.17943, 0.27523, 0.43476, 0.70184, 1.1468, 1.8884", \
            "0.093732, 0.1111, 0.13741, 0.19773, 0.28144, 0.43489, 0.70198, 1.1469, 1.8884", \
            "0.14477, 0.17109, 0.20941, 0.26968, 0.33365, 0.4608, 0.70518, 1.147, 1.8884", \
            "0.22399, 0.2654, 0.32491, 0.41427, 0.48945, 0.59015, 0.78412, 1.1692, 1.8887", \
            "0.34495, 0.40953, 0.50349, 0.64393, 0.7581, 0.8996, 1.0809, 1.3734, 1.975");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097116, 0.12778, 0.18767, 0.32015, 0.47396, 0.72815, 1.1536, 1.8626, 3.0443", \
            "0.11212, 0.1432, 0.20372, 0.3368, 0.4909, 0.74529, 1.1709, 1.88, 3.0617", \
            "0.1262, 0.15727, 0.21797, 0.35139, 0.5057, 0.76026, 1.186, 1.8952, 3.077", \
            "0.15221, 0.18327, 0.24399, 0.37771, 0.53228, 0.78707, 1.213, 1.9224, 3.1042", \
            "0.19318, 0.22981, 0.29399, 0.42795, 0.58274, 0.83791, 1.2642, 1.9739, 3.1559", \
            "0.25195, 0.30025, 0.37976, 0.52725, 0.68264, 0.93808, 1.3648, 2.0747, 3.2571", \
            "0.32601, 0.39757, 0.50781, 0.69472, 0.87464, 1.1386, 1.5657, 2.2761, 3.4588", \
            "0.41732, 0.52391, 0.68568, 0.9463, 1.1799, 1.5019, 1.9671, 2.6801, 3.863");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.063699, 0.10278, 0.18064, 0.3542, 0.55612, 0.89001, 1.449, 2.3807, 3.9335", \
            "0.063711, 0.10279, 0.18064, 0.35421, 0.55613, 0.89002, 1.449, 2.3807, 3.9335", \
            "0.063723, 0.10279, 0.18065, 0.35422, 0.55614, 0.89003, 1.4491, 2.3807, 3.9335", \
            "0.06666, 0.1039, 0.18068, 0.35422, 0.55616, 0.89007, 1.4491, 2.3808, 3.9335", \
            "0.081228, 0.1171, 0.18789, 0.35485, 0.55618, 0.89006, 1.4491, 2.3808, 3.9336", \
            "0.11381, 0.15288, 0.22347, 0.37523, 0.56416, 0.89033, 1.4491, 2.3809, 3.9336", \
            "0.18358, 0.22841, 0.30466, 0.45612, 0.6247, 0.92322, 1.4561, 2.3808, 3.9337", \
            "0.31359, 0.36929, 0.46079, 0.62787, 0.80227, 1.0779, 1.5524, 2.4155, 3.9344");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004071, 0.004091, 0.004112, 0.00414, 0.004162, 0.004189, 0.004221, 0.004257, 0.004297", \
            "0.00396, 0.004001, 0.004047, 0.004096, 0.004128, 0.004161, 0.004197, 0.004236, 0.004276", \
            "0.003903, 0.003948, 0.004005, 0.004068, 0.004107, 0.004145, 0.004186, 0.004227, 0.004271", \
            "0.003864, 0.0039, 0.003956, 0.004029, 0.004077, 0.004124, 0.004171, 0.004217, 0.004263", \
            "0.003905, 0.003912, 0.003941, 0.004001, 0.00405, 0.004102, 0.004155, 0.004206, 0.004256", \
            "0.004148, 0.004108, 0.004071, 0.00406, 0.004078, 0.004111, 0.004156, 0.004205, 0.004255", \
            "0.004836, 0.004723, 0.004577, 0.004414, 0.004333, 0.004282, 0.004263, 0.004271, 0.004295", \
            "0.006482, 0.006269, 0.005954, 0.005526, 0.005241, 0.004977, 0.004762, 0.00461, 0.004517");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003896, 0.003949, 0.00399, 0.004018, 0.004029, 0.004037, 0.004044, 0.004049, 0.004056", \
            "0.003749, 0.003824, 0.003901, 0.003966, 0.003994, 0.004015, 0.004029, 0.00404, 0.00405", \
            "0.003681, 0.003752, 0.003837, 0.003922, 0.003963, 0.003993, 0.004016, 0.004032, 0.004045", \
            "0.003616, 0.003674, 0.003755, 0.003853, 0.00391, 0.003955, 0.00399, 0.004015, 0.004035", \
            "0.00357, 0.003611, 0.003674, 0.003766, 0.003832, 0.003894, 0.003946, 0.003986, 0.004016", \
            "0.003582, 0.003601, 0.003636, 0.003698, 0.003753, 0.003817, 0.003882, 0.003938, 0.003983", \
            "0.003843, 0.003805, 0.003775, 0.003764, 0.003775, 0.003802, 0.003845, 0.003898, 0.003949", \
            "0.004995, 0.004796, 0.004572, 0.004342, 0.004216, 0.004115, 0.004044, 0.004009, 0.004006");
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
          values ("0.001733, 0.001551, 0.001542, 0.001617, 0.001866, 0.002488, 0.003901");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003078, 0.002922, 0.002915, 0.00298, 0.003205, 0.003783, 0.005133");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00349668;
      rise_capacitance : 0.00349668;
      fall_capacitance : 0.00342424;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001715, -0.001715, -0.001715, -0.001715, -0.001715, -0.001715, -0.001714");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00213, 0.00213, 0.002131, 0.002131, 0.002132, 0.002134, 0.002137");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348531;
      rise_capacitance : 0.00348531;
      fall_capacitance : 0.00340207;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001753, -0.001753, -0.001753, -0.001753, -0.001752, -0.001752, -0.001752");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001787, 0.001767, 0.001764, 0.001762, 0.00176, 0.001759, 0.001759");
        }
      }
    }
  }
}
