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
  cell (sg13g2_nand3_1) {
    area : 9.072;
    cell_leakage_power : 116.61;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 206.8;
    }
    leakage_power () {
      when : "!A&!B&C&Y";
      value : 139.409;
    }
    leakage_power () {
      when : "!A&B&!C&Y";
      value : 138.529;
    }
    leakage_power () {
      when : "!A&B&C&Y";
      value : 75.5547;
    }
    leakage_power () {
      when : "A&!B&!C&Y";
      value : 138.181;
    }
    leakage_power () {
      when : "A&!B&C&Y";
      value : 73.727;
    }
    leakage_power () {
      when : "A&B&!C&Y";
      value : 73.518;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 87.1652;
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
      function : "!(A&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018092, 0.023706, 0.034543, 0.058213, 0.08556, 0.13068, 0.20616, 0.3319, 0.54145", \
            "0.028552, 0.037439, 0.050089, 0.073856, 0.10127, 0.14645, 0.22198, 0.34776, 0.55733", \
            "0.034361, 0.046177, 0.063257, 0.089597, 0.11704, 0.16224, 0.2378, 0.3636, 0.57318", \
            "0.041538, 0.057563, 0.081196, 0.11771, 0.14847, 0.19381, 0.26929, 0.39511, 0.60468", \
            "0.049078, 0.071071, 0.10395, 0.15589, 0.20013, 0.25619, 0.33287, 0.45854, 0.66801", \
            "0.054013, 0.084297, 0.12999, 0.20333, 0.26709, 0.34866, 0.45264, 0.58609, 0.79552", \
            "0.04953, 0.091089, 0.15436, 0.25699, 0.34734, 0.46481, 0.61674, 0.80891, 1.0501", \
            "0.021147, 0.077633, 0.16466, 0.30725, 0.43388, 0.60014, 0.81807, 1.0985, 1.4535");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011588, 0.018658, 0.034019, 0.068338, 0.10829, 0.17438, 0.28503, 0.46945, 0.77682", \
            "0.020986, 0.026572, 0.037779, 0.068693, 0.10831, 0.17441, 0.28504, 0.46946, 0.77683", \
            "0.02863, 0.036026, 0.047083, 0.073331, 0.10943, 0.17442, 0.28506, 0.46949, 0.77685", \
            "0.041077, 0.051098, 0.066064, 0.090584, 0.12067, 0.17813, 0.28511, 0.46949, 0.77687", \
            "0.061325, 0.075326, 0.096178, 0.12936, 0.15855, 0.20511, 0.29794, 0.47033, 0.77693", \
            "0.094276, 0.11427, 0.14378, 0.1907, 0.23158, 0.28462, 0.36059, 0.50672, 0.78399", \
            "0.14862, 0.17725, 0.21971, 0.28653, 0.34456, 0.42001, 0.5184, 0.64832, 0.87717", \
            "0.24134, 0.28158, 0.34254, 0.43901, 0.52212, 0.62945, 0.76963, 0.95052, 1.1853");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030732, 0.043906, 0.069367, 0.12498, 0.1892, 0.29512, 0.47228, 0.7674, 1.2592", \
            "0.04299, 0.056106, 0.081313, 0.13709, 0.20153, 0.30767, 0.485, 0.78025, 1.2721", \
            "0.052194, 0.068547, 0.094488, 0.14991, 0.21429, 0.32047, 0.49788, 0.7932, 1.2851", \
            "0.065849, 0.086719, 0.11951, 0.17652, 0.24046, 0.34642, 0.52375, 0.81908, 1.311", \
            "0.08646, 0.11322, 0.15588, 0.22829, 0.29495, 0.40005, 0.57674, 0.87168, 1.3634", \
            "0.11789, 0.15265, 0.20792, 0.30318, 0.39118, 0.51018, 0.68567, 0.97907, 1.4697", \
            "0.16652, 0.21224, 0.2846, 0.40874, 0.52475, 0.68357, 0.89986, 1.199, 1.6863", \
            "0.24444, 0.30473, 0.4003, 0.56346, 0.71504, 0.9236, 1.2121, 1.6032, 2.1295");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025323, 0.042084, 0.075411, 0.14974, 0.23624, 0.37929, 0.6188, 1.018, 1.6833", \
            "0.030259, 0.044084, 0.075321, 0.14975, 0.23627, 0.3793, 0.61881, 1.018, 1.6833", \
            "0.037975, 0.051336, 0.078931, 0.14975, 0.23628, 0.37932, 0.61883, 1.018, 1.6833", \
            "0.049273, 0.066158, 0.093136, 0.15534, 0.23678, 0.37934, 0.61884, 1.018, 1.6833", \
            "0.068083, 0.089011, 0.12284, 0.1826, 0.25328, 0.38346, 0.61893, 1.0181, 1.6833", \
            "0.099479, 0.12598, 0.16858, 0.24335, 0.3144, 0.42606, 0.63541, 1.0189, 1.6837", \
            "0.15214, 0.18701, 0.24161, 0.33656, 0.42691, 0.55254, 0.73773, 1.0715, 1.6909", \
            "0.24294, 0.28943, 0.36179, 0.4842, 0.59918, 0.76024, 0.98603, 1.3028, 1.8361");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003693, 0.003908, 0.004106, 0.004251, 0.004308, 0.004346, 0.00437, 0.004385, 0.004395", \
            "0.003614, 0.003722, 0.003899, 0.004104, 0.00421, 0.004289, 0.004345, 0.004382, 0.004406", \
            "0.003791, 0.003797, 0.003882, 0.004047, 0.004156, 0.004247, 0.004317, 0.004367, 0.004398", \
            "0.004355, 0.004216, 0.004121, 0.004127, 0.004181, 0.004249, 0.004311, 0.004361, 0.004395", \
            "0.005763, 0.005434, 0.005064, 0.004725, 0.004585, 0.004507, 0.004479, 0.004465, 0.004461", \
            "0.00891, 0.008353, 0.007607, 0.006696, 0.006147, 0.005671, 0.005301, 0.005036, 0.004843", \
            "0.01555, 0.01474, 0.01354, 0.01181, 0.01057, 0.009315, 0.00814, 0.00714, 0.006351", \
            "0.02921, 0.02813, 0.02642, 0.02369, 0.02145, 0.01891, 0.01622, 0.01362, 0.01131");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002342, 0.002528, 0.002712, 0.00286, 0.002921, 0.002964, 0.002992, 0.00301, 0.003021", \
            "0.002221, 0.0023, 0.002445, 0.002643, 0.002756, 0.002848, 0.002915, 0.002961, 0.00299", \
            "0.002376, 0.00237, 0.002423, 0.002562, 0.002672, 0.002777, 0.002862, 0.002925, 0.002967", \
            "0.002872, 0.002752, 0.002651, 0.002625, 0.002666, 0.002739, 0.002818, 0.002887, 0.002939", \
            "0.004136, 0.003841, 0.003512, 0.003181, 0.003028, 0.002942, 0.002922, 0.002932, 0.002957", \
            "0.007082, 0.006506, 0.005805, 0.004979, 0.004462, 0.003996, 0.003631, 0.003387, 0.003236", \
            "0.01351, 0.01256, 0.01127, 0.009608, 0.008476, 0.007316, 0.006203, 0.005247, 0.004512", \
            "0.02697, 0.0256, 0.02356, 0.02057, 0.01837, 0.01601, 0.01354, 0.01112, 0.008937");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020752, 0.026407, 0.037272, 0.060991, 0.088378, 0.13354, 0.20904, 0.33482, 0.54438", \
            "0.033375, 0.041112, 0.052863, 0.07665, 0.10409, 0.1493, 0.22484, 0.35064, 0.56021", \
            "0.041107, 0.05139, 0.067019, 0.092462, 0.1199, 0.16512, 0.24067, 0.36648, 0.57606", \
            "0.051185, 0.06517, 0.086788, 0.12145, 0.15142, 0.19674, 0.27221, 0.39801, 0.60757", \
            "0.06314, 0.082296, 0.11238, 0.16166, 0.20451, 0.25946, 0.33584, 0.46152, 0.67093", \
            "0.075029, 0.10128, 0.14292, 0.21234, 0.274, 0.35386, 0.45647, 0.58915, 0.79854", \
            "0.082071, 0.11792, 0.17518, 0.27171, 0.3587, 0.4733, 0.62288, 0.81329, 1.0533", \
            "0.073661, 0.12236, 0.20063, 0.33359, 0.45446, 0.61552, 0.82915, 1.1063, 1.4588");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014167, 0.021718, 0.037103, 0.071496, 0.1115, 0.17764, 0.28834, 0.47282, 0.78024", \
            "0.022658, 0.028106, 0.040156, 0.071757, 0.11154, 0.17765, 0.28837, 0.47284, 0.78025", \
            "0.030715, 0.037737, 0.048735, 0.075949, 0.11251, 0.17772, 0.28838, 0.47286, 0.78027", \
            "0.043713, 0.053328, 0.067881, 0.092499, 0.12306, 0.18118, 0.2884, 0.47285, 0.78028", \
            "0.064377, 0.078012, 0.098447, 0.13128, 0.16015, 0.20771, 0.30068, 0.47371, 0.78042", \
            "0.097072, 0.11675, 0.14612, 0.19282, 0.23353, 0.28649, 0.36264, 0.50941, 0.78715", \
            "0.14969, 0.17822, 0.22065, 0.28784, 0.34614, 0.4216, 0.52005, 0.65003, 0.87983", \
            "0.23718, 0.27839, 0.33982, 0.43685, 0.52071, 0.62912, 0.77018, 0.95182, 1.1867");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038648, 0.051628, 0.07686, 0.13227, 0.19641, 0.30228, 0.4794, 0.7745, 1.2663", \
            "0.050025, 0.062961, 0.088269, 0.14398, 0.20835, 0.31441, 0.49168, 0.78689, 1.2787", \
            "0.058362, 0.073699, 0.09968, 0.15539, 0.21984, 0.32601, 0.5034, 0.79869, 1.2906", \
            "0.070627, 0.089795, 0.12093, 0.17858, 0.24295, 0.3492, 0.52668, 0.82208, 1.3141", \
            "0.08856, 0.11366, 0.15347, 0.22276, 0.29041, 0.39656, 0.57402, 0.86938, 1.3614", \
            "0.11724, 0.14995, 0.20174, 0.29057, 0.37399, 0.49191, 0.67029, 0.96524, 1.4569", \
            "0.16268, 0.20595, 0.27418, 0.39022, 0.49797, 0.64657, 0.85587, 1.1594, 1.6502", \
            "0.23365, 0.29138, 0.38259, 0.53704, 0.6791, 0.87294, 1.141, 1.5125, 2.0403");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025388, 0.042089, 0.07541, 0.14974, 0.23624, 0.37929, 0.6188, 1.018, 1.6833", \
            "0.027749, 0.042967, 0.075432, 0.14975, 0.23626, 0.3793, 0.61882, 1.018, 1.6833", \
            "0.034006, 0.047837, 0.07765, 0.14977, 0.23632, 0.37932, 0.61883, 1.018, 1.6833", \
            "0.044867, 0.06021, 0.087931, 0.15395, 0.23682, 0.37936, 0.61884, 1.018, 1.6833", \
            "0.06495, 0.08222, 0.11287, 0.17437, 0.24914, 0.38297, 0.619, 1.0182, 1.6833", \
            "0.097773, 0.11909, 0.15533, 0.22429, 0.29663, 0.41491, 0.63241, 1.019, 1.6836", \
            "0.14944, 0.17768, 0.22408, 0.30751, 0.39082, 0.51492, 0.71001, 1.0599, 1.6913", \
            "0.23518, 0.27308, 0.33512, 0.4427, 0.54503, 0.69192, 0.90919, 1.2388, 1.8016");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006837, 0.006949, 0.007054, 0.00714, 0.007181, 0.007215, 0.007243, 0.007269, 0.007293", \
            "0.006689, 0.006765, 0.006883, 0.007018, 0.007093, 0.007155, 0.007204, 0.007244, 0.007278", \
            "0.006825, 0.00683, 0.006883, 0.006989, 0.007063, 0.00713, 0.007186, 0.007232, 0.007271", \
            "0.007337, 0.007228, 0.007136, 0.007107, 0.007127, 0.007165, 0.007204, 0.007241, 0.007275", \
            "0.00868, 0.008418, 0.008089, 0.007747, 0.007585, 0.007475, 0.007415, 0.007377, 0.007361", \
            "0.01173, 0.0113, 0.01065, 0.009785, 0.009224, 0.008718, 0.008309, 0.008007, 0.007787", \
            "0.0182, 0.01759, 0.0166, 0.01503, 0.01381, 0.01252, 0.01129, 0.01022, 0.009379", \
            "0.03152, 0.03072, 0.02936, 0.02702, 0.02497, 0.02249, 0.01972, 0.01699, 0.01454");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002588, 0.00273, 0.002864, 0.00297, 0.003014, 0.003045, 0.003065, 0.003078, 0.003086", \
            "0.002343, 0.002453, 0.002604, 0.002779, 0.002874, 0.002948, 0.003002, 0.003038, 0.003061", \
            "0.002308, 0.00238, 0.002495, 0.002664, 0.002775, 0.002872, 0.002948, 0.003002, 0.003038", \
            "0.002469, 0.002469, 0.002503, 0.002598, 0.002687, 0.002786, 0.002878, 0.002951, 0.003004", \
            "0.003333, 0.003152, 0.002986, 0.002864, 0.002834, 0.002845, 0.00289, 0.002941, 0.002989", \
            "0.005986, 0.005468, 0.004863, 0.004227, 0.003874, 0.003581, 0.00337, 0.003242, 0.00317", \
            "0.01212, 0.01122, 0.009975, 0.008393, 0.00737, 0.006384, 0.005488, 0.004749, 0.004197", \
            "0.02507, 0.02375, 0.02176, 0.01882, 0.01665, 0.01438, 0.01209, 0.009938, 0.008053");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021954, 0.027865, 0.039044, 0.063095, 0.090668, 0.13599, 0.21164, 0.33752, 0.54716", \
            "0.035967, 0.043243, 0.05472, 0.078788, 0.10639, 0.15174, 0.22741, 0.3533, 0.56295", \
            "0.045113, 0.054706, 0.069582, 0.094655, 0.12227, 0.16759, 0.24325, 0.36914, 0.5788", \
            "0.057402, 0.070397, 0.090885, 0.12437, 0.15383, 0.19924, 0.27485, 0.40069, 0.61032", \
            "0.072825, 0.090516, 0.11893, 0.16638, 0.20819, 0.26227, 0.33849, 0.46427, 0.67371", \
            "0.090468, 0.11444, 0.15345, 0.22002, 0.28003, 0.35846, 0.45992, 0.59198, 0.80139", \
            "0.10776, 0.14008, 0.19308, 0.28481, 0.36898, 0.48111, 0.6286, 0.81739, 1.0563", \
            "0.11865, 0.16205, 0.23362, 0.35838, 0.47404, 0.63026, 0.83978, 1.1137, 1.4639");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016545, 0.024377, 0.039895, 0.074347, 0.11439, 0.18059, 0.29136, 0.4759, 0.78338", \
            "0.024163, 0.029691, 0.042393, 0.07454, 0.11444, 0.18061, 0.29137, 0.47591, 0.7834", \
            "0.032462, 0.039278, 0.050327, 0.078358, 0.11523, 0.18067, 0.2914, 0.47594, 0.78341", \
            "0.045921, 0.055198, 0.069466, 0.094135, 0.12528, 0.18387, 0.29144, 0.47594, 0.78345", \
            "0.067198, 0.080385, 0.10039, 0.13282, 0.1616, 0.20991, 0.30308, 0.47678, 0.78358", \
            "0.10039, 0.11944, 0.14829, 0.19461, 0.23504, 0.28793, 0.36438, 0.51178, 0.79003", \
            "0.15293, 0.18047, 0.22217, 0.28904, 0.34739, 0.423, 0.52137, 0.65143, 0.8822", \
            "0.23926, 0.27905, 0.33917, 0.43544, 0.51943, 0.62848, 0.77028, 0.95263, 1.1878");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.041939, 0.05492, 0.080154, 0.13556, 0.1997, 0.30557, 0.48269, 0.77779, 1.2696", \
            "0.05289, 0.065759, 0.091075, 0.14678, 0.21115, 0.31722, 0.49449, 0.7897, 1.2815", \
            "0.060934, 0.07519, 0.1008, 0.15651, 0.22096, 0.32713, 0.50452, 0.79981, 1.2917", \
            "0.072284, 0.089006, 0.11808, 0.17527, 0.23967, 0.34595, 0.52345, 0.81886, 1.3109", \
            "0.087294, 0.10902, 0.14447, 0.21004, 0.27751, 0.38368, 0.56121, 0.85665, 1.3487", \
            "0.10792, 0.13749, 0.18389, 0.26435, 0.34301, 0.45905, 0.63815, 0.93321, 1.4249", \
            "0.14214, 0.18135, 0.24284, 0.34694, 0.44421, 0.58195, 0.78457, 1.0892, 1.5798", \
            "0.19491, 0.24752, 0.33026, 0.46928, 0.59642, 0.77023, 1.0149, 1.368, 1.8927");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025385, 0.042093, 0.075411, 0.14974, 0.23624, 0.37929, 0.6188, 1.018, 1.6833", \
            "0.0264, 0.042343, 0.075433, 0.14976, 0.23626, 0.37931, 0.61881, 1.018, 1.6833", \
            "0.030391, 0.045374, 0.07675, 0.14979, 0.23631, 0.37933, 0.61883, 1.018, 1.6833", \
            "0.038084, 0.053935, 0.083862, 0.1528, 0.23681, 0.37934, 0.61884, 1.018, 1.6833", \
            "0.055432, 0.071786, 0.10266, 0.16828, 0.24651, 0.38271, 0.61911, 1.0181, 1.6834", \
            "0.090133, 0.10781, 0.1401, 0.20761, 0.28348, 0.40839, 0.6314, 1.0201, 1.6837", \
            "0.14462, 0.16756, 0.20686, 0.28131, 0.36085, 0.48744, 0.69415, 1.0559, 1.6932", \
            "0.23116, 0.26198, 0.3146, 0.4085, 0.50016, 0.63703, 0.85293, 1.2, 1.7862");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008928, 0.008985, 0.009043, 0.009102, 0.009139, 0.009177, 0.009217, 0.00926, 0.009304", \
            "0.008803, 0.008847, 0.008917, 0.009004, 0.009059, 0.009113, 0.009164, 0.009213, 0.009263", \
            "0.00893, 0.008922, 0.008944, 0.009004, 0.009052, 0.009103, 0.009154, 0.009204, 0.009254", \
            "0.009424, 0.009321, 0.009222, 0.009161, 0.009154, 0.009169, 0.009193, 0.009227, 0.009266", \
            "0.01077, 0.01052, 0.0102, 0.009849, 0.009666, 0.009529, 0.009446, 0.009392, 0.00937", \
            "0.0139, 0.01348, 0.01284, 0.01197, 0.01139, 0.01085, 0.01041, 0.01008, 0.009835", \
            "0.02065, 0.02004, 0.01904, 0.01744, 0.01618, 0.01483, 0.01353, 0.0124, 0.01151", \
            "0.03464, 0.03384, 0.03246, 0.03004, 0.0279, 0.02528, 0.02236, 0.01947, 0.01688");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002588, 0.00273, 0.002864, 0.00297, 0.003014, 0.003045, 0.003065, 0.003078, 0.003086", \
            "0.002335, 0.002448, 0.002601, 0.002778, 0.002874, 0.002948, 0.003002, 0.003038, 0.003061", \
            "0.002266, 0.002351, 0.002477, 0.002654, 0.002769, 0.002868, 0.002946, 0.003001, 0.003038", \
            "0.002307, 0.002344, 0.002414, 0.002543, 0.002649, 0.00276, 0.002862, 0.002941, 0.002998", \
            "0.002885, 0.002782, 0.002705, 0.002677, 0.002699, 0.002752, 0.002828, 0.002902, 0.002965", \
            "0.005273, 0.004825, 0.004315, 0.003814, 0.003554, 0.003351, 0.003215, 0.003144, 0.003109", \
            "0.01162, 0.01073, 0.009494, 0.007918, 0.006936, 0.006027, 0.005228, 0.004579, 0.004096", \
            "0.02529, 0.024, 0.022, 0.01897, 0.01669, 0.0143, 0.01197, 0.009844, 0.008014");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395476;
      rise_capacitance : 0.00395455;
      fall_capacitance : 0.00395476;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00291, -0.00291, -0.002909, -0.002909, -0.002909, -0.002908, -0.002907");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003715, 0.003715, 0.003715, 0.003715, 0.003716, 0.003716, 0.003717");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00390125;
      rise_capacitance : 0.00390125;
      fall_capacitance : 0.00383233;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00389404;
      rise_capacitance : 0.00389404;
      fall_capacitance : 0.00381722;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972");
        }
      }
    }
  }
}
