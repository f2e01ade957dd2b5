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
  cell (sg13g2_or4_1) {
    area : 14.5152;
    cell_leakage_power : 536.105;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 834.964;
    }
    leakage_power () {
      when : "!A&!B&!C&D&X";
      value : 570.412;
    }
    leakage_power () {
      when : "!A&!B&C&!D&X";
      value : 699.659;
    }
    leakage_power () {
      when : "!A&!B&C&D&X";
      value : 358.846;
    }
    leakage_power () {
      when : "!A&B&!C&!D&X";
      value : 856.664;
    }
    leakage_power () {
      when : "!A&B&!C&D&X";
      value : 362.329;
    }
    leakage_power () {
      when : "!A&B&C&!D&X";
      value : 529.582;
    }
    leakage_power () {
      when : "!A&B&C&D&X";
      value : 319.942;
    }
    leakage_power () {
      when : "A&!B&!C&!D&X";
      value : 1010.77;
    }
    leakage_power () {
      when : "A&!B&!C&D&X";
      value : 365.422;
    }
    leakage_power () {
      when : "A&!B&C&!D&X";
      value : 532.299;
    }
    leakage_power () {
      when : "A&!B&C&D&X";
      value : 319.674;
    }
    leakage_power () {
      when : "A&B&!C&!D&X";
      value : 694.047;
    }
    leakage_power () {
      when : "A&B&!C&D&X";
      value : 326.119;
    }
    leakage_power () {
      when : "A&B&C&!D&X";
      value : 494.066;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 302.882;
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
      function : "A|B|C|D";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10316, 0.12133, 0.15122, 0.21243, 0.28154, 0.39439, 0.58203, 0.89363, 1.4121", \
            "0.12107, 0.13917, 0.16897, 0.23012, 0.29924, 0.4121, 0.59974, 0.91134, 1.4298", \
            "0.13952, 0.15747, 0.18715, 0.24824, 0.31738, 0.43025, 0.61791, 0.92953, 1.448", \
            "0.17687, 0.19448, 0.22388, 0.28482, 0.35393, 0.46681, 0.65452, 0.96616, 1.4846", \
            "0.24499, 0.26352, 0.29287, 0.35336, 0.42223, 0.53514, 0.723, 1.0347, 1.5531", \
            "0.34563, 0.36788, 0.39946, 0.46032, 0.52911, 0.64156, 0.82941, 1.1408, 1.6586", \
            "0.48592, 0.51462, 0.5518, 0.61491, 0.68368, 0.79615, 0.98393, 1.2955, 1.8128", \
            "0.67502, 0.71276, 0.7604, 0.83139, 0.90126, 1.0137, 1.2012, 1.513, 2.0312");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029193, 0.046088, 0.081478, 0.16324, 0.25917, 0.41805, 0.68432, 1.1285, 1.8693", \
            "0.029038, 0.045978, 0.081423, 0.16321, 0.25915, 0.41804, 0.68432, 1.1285, 1.8693", \
            "0.028821, 0.045812, 0.081308, 0.16317, 0.25912, 0.41801, 0.68431, 1.1285, 1.8693", \
            "0.028469, 0.045463, 0.080947, 0.16284, 0.25889, 0.4179, 0.68424, 1.1285, 1.8693", \
            "0.033135, 0.048155, 0.081603, 0.16249, 0.25851, 0.41762, 0.68408, 1.1285, 1.8692", \
            "0.044226, 0.058043, 0.087976, 0.16493, 0.25947, 0.41787, 0.68413, 1.1287, 1.8695", \
            "0.062146, 0.076528, 0.10266, 0.17246, 0.26369, 0.4205, 0.68572, 1.1295, 1.8701", \
            "0.088559, 0.10618, 0.13167, 0.19151, 0.27501, 0.4265, 0.68975, 1.1325, 1.8721");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.29931, 0.3288, 0.37055, 0.43983, 0.5072, 0.60872, 0.77062, 1.0359, 1.4763", \
            "0.31427, 0.34374, 0.38547, 0.45471, 0.52209, 0.62361, 0.78551, 1.0508, 1.4912", \
            "0.32814, 0.35761, 0.39933, 0.46853, 0.53593, 0.63746, 0.79936, 1.0646, 1.505", \
            "0.35301, 0.38247, 0.42418, 0.49338, 0.56072, 0.66231, 0.82421, 1.0895, 1.5299", \
            "0.39624, 0.42567, 0.46734, 0.53657, 0.60387, 0.70546, 0.86765, 1.1329, 1.5733", \
            "0.46449, 0.49521, 0.53828, 0.60868, 0.6765, 0.77822, 0.94041, 1.2059, 1.6464", \
            "0.55256, 0.58641, 0.63332, 0.70863, 0.77965, 0.88414, 1.0485, 1.3147, 1.7554", \
            "0.64998, 0.69042, 0.74574, 0.83113, 0.90824, 1.0179, 1.1851, 1.4529, 1.8951");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057098, 0.076569, 0.10827, 0.17117, 0.24223, 0.36128, 0.56616, 0.91545, 1.5041", \
            "0.057098, 0.076578, 0.10829, 0.17121, 0.24225, 0.36131, 0.56617, 0.91546, 1.5041", \
            "0.057099, 0.076576, 0.10831, 0.17126, 0.24228, 0.36133, 0.5662, 0.91547, 1.5041", \
            "0.0571, 0.076576, 0.10831, 0.17128, 0.24234, 0.36138, 0.56623, 0.91551, 1.5041", \
            "0.057141, 0.076636, 0.10839, 0.17133, 0.24237, 0.36141, 0.56638, 0.91554, 1.5042", \
            "0.061358, 0.080971, 0.11233, 0.17406, 0.24419, 0.36241, 0.56679, 0.91577, 1.5044", \
            "0.070837, 0.091573, 0.12392, 0.18599, 0.25536, 0.37189, 0.57321, 0.91895, 1.5057", \
            "0.092382, 0.1156, 0.14969, 0.21115, 0.27797, 0.38979, 0.5859, 0.92768, 1.5111");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005725, 0.005846, 0.005989, 0.006127, 0.006197, 0.006258, 0.006315, 0.006367, 0.006419", \
            "0.00569, 0.005807, 0.005944, 0.006082, 0.006154, 0.006218, 0.006275, 0.006328, 0.006381", \
            "0.005669, 0.005777, 0.005903, 0.00604, 0.006118, 0.006187, 0.006248, 0.006304, 0.006357", \
            "0.005633, 0.005722, 0.005834, 0.005971, 0.006056, 0.006136, 0.006205, 0.006269, 0.006326", \
            "0.005633, 0.005696, 0.005788, 0.005915, 0.006003, 0.00609, 0.006175, 0.006248, 0.006314", \
            "0.005784, 0.005812, 0.005874, 0.005979, 0.006061, 0.006151, 0.006243, 0.006331, 0.006409", \
            "0.006313, 0.006292, 0.006311, 0.006378, 0.006443, 0.006524, 0.006615, 0.006707, 0.006799", \
            "0.007667, 0.00757, 0.007528, 0.007536, 0.007571, 0.007629, 0.007704, 0.007792, 0.007884");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0106, 0.01063, 0.01073, 0.01087, 0.01095, 0.011, 0.01104, 0.01106, 0.01108", \
            "0.01047, 0.01051, 0.0106, 0.01074, 0.01082, 0.01088, 0.01092, 0.01094, 0.01096", \
            "0.01041, 0.01044, 0.01054, 0.01067, 0.01075, 0.01081, 0.01085, 0.01087, 0.01089", \
            "0.01034, 0.01037, 0.01046, 0.0106, 0.01068, 0.01073, 0.01077, 0.0108, 0.01082", \
            "0.01027, 0.0103, 0.01039, 0.01052, 0.0106, 0.01066, 0.0107, 0.01073, 0.01075", \
            "0.01024, 0.01025, 0.01032, 0.01044, 0.01052, 0.01058, 0.01063, 0.01067, 0.01069", \
            "0.01031, 0.01028, 0.01031, 0.01041, 0.01048, 0.01055, 0.01061, 0.01065, 0.01068", \
            "0.01082, 0.01071, 0.01068, 0.01072, 0.01077, 0.01083, 0.0109, 0.01095, 0.01099");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10121, 0.11864, 0.14768, 0.2078, 0.27619, 0.38836, 0.5754, 0.88651, 1.4045", \
            "0.119, 0.1364, 0.1654, 0.22551, 0.29392, 0.40609, 0.59313, 0.90424, 1.4223", \
            "0.13709, 0.15441, 0.18332, 0.2434, 0.31185, 0.42407, 0.61113, 0.92226, 1.4403", \
            "0.1735, 0.19061, 0.21936, 0.27939, 0.34786, 0.46012, 0.64725, 0.95842, 1.4765", \
            "0.2384, 0.2567, 0.28569, 0.3455, 0.41383, 0.52617, 0.71351, 1.0247, 1.5428", \
            "0.3327, 0.35486, 0.3862, 0.44651, 0.51486, 0.6269, 0.81432, 1.1251, 1.6425", \
            "0.46227, 0.49112, 0.52836, 0.59114, 0.65942, 0.77136, 0.95871, 1.2698, 1.7872", \
            "0.63393, 0.67203, 0.72017, 0.79148, 0.86108, 0.97296, 1.1599, 1.471, 1.989");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027596, 0.044311, 0.079483, 0.16105, 0.25701, 0.41606, 0.68261, 1.1271, 1.8681", \
            "0.027557, 0.044304, 0.079503, 0.16106, 0.25703, 0.41607, 0.68262, 1.1271, 1.8681", \
            "0.027464, 0.04426, 0.079487, 0.16106, 0.25702, 0.41607, 0.68262, 1.1271, 1.8681", \
            "0.027459, 0.044183, 0.079377, 0.16098, 0.25698, 0.41603, 0.68265, 1.1271, 1.8681", \
            "0.032685, 0.047563, 0.080649, 0.16104, 0.25696, 0.416, 0.68276, 1.1271, 1.8682", \
            "0.0441, 0.057786, 0.087359, 0.16388, 0.25824, 0.4167, 0.68299, 1.1275, 1.8683", \
            "0.062513, 0.076955, 0.1028, 0.17177, 0.2626, 0.41916, 0.68452, 1.1283, 1.8688", \
            "0.089593, 0.10751, 0.13314, 0.19213, 0.2747, 0.42557, 0.68864, 1.1313, 1.871");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.29076, 0.32026, 0.36201, 0.43128, 0.49865, 0.60017, 0.76206, 1.0273, 1.4677", \
            "0.30337, 0.33283, 0.37456, 0.4438, 0.51117, 0.61269, 0.77459, 1.0399, 1.4802", \
            "0.31659, 0.34605, 0.38777, 0.45698, 0.52434, 0.62587, 0.78777, 1.053, 1.4934", \
            "0.34107, 0.37053, 0.41223, 0.48142, 0.54875, 0.65029, 0.8122, 1.0775, 1.5179", \
            "0.38534, 0.41475, 0.4564, 0.52563, 0.59294, 0.69451, 0.85667, 1.122, 1.5623", \
            "0.45686, 0.4881, 0.53176, 0.60285, 0.67092, 0.77278, 0.93501, 1.2004, 1.6409", \
            "0.55178, 0.58701, 0.63522, 0.71152, 0.783, 0.888, 1.0531, 1.3198, 1.7604", \
            "0.66148, 0.70449, 0.76257, 0.84994, 0.92743, 1.0369, 1.2039, 1.472, 1.9154");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0571, 0.07657, 0.10827, 0.17118, 0.24223, 0.36128, 0.56616, 0.91545, 1.5041", \
            "0.0571, 0.076574, 0.1083, 0.17121, 0.24226, 0.36131, 0.56618, 0.91546, 1.5041", \
            "0.057097, 0.076576, 0.1083, 0.17124, 0.24229, 0.36135, 0.5662, 0.91547, 1.5041", \
            "0.057098, 0.076579, 0.10832, 0.17125, 0.24234, 0.36137, 0.56621, 0.91548, 1.5041", \
            "0.057215, 0.076719, 0.10847, 0.17141, 0.24241, 0.36149, 0.56636, 0.91559, 1.5042", \
            "0.06328, 0.082932, 0.11429, 0.17559, 0.24517, 0.36295, 0.5671, 0.91596, 1.5045", \
            "0.076339, 0.096877, 0.1284, 0.1892, 0.25799, 0.37436, 0.57543, 0.92047, 1.5062", \
            "0.10318, 0.12653, 0.15941, 0.21755, 0.28181, 0.39171, 0.58716, 0.92972, 1.5132");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005265, 0.005386, 0.005524, 0.005648, 0.005706, 0.005753, 0.005794, 0.005831, 0.005867", \
            "0.005256, 0.005374, 0.005508, 0.005635, 0.005696, 0.005745, 0.005786, 0.005822, 0.005857", \
            "0.00524, 0.005348, 0.005471, 0.005599, 0.005666, 0.00572, 0.005766, 0.005804, 0.005841", \
            "0.005198, 0.005287, 0.005396, 0.005524, 0.0056, 0.005666, 0.005722, 0.005768, 0.005809", \
            "0.005187, 0.005248, 0.005337, 0.005456, 0.005535, 0.005612, 0.005684, 0.005741, 0.00579", \
            "0.005332, 0.005358, 0.005417, 0.005515, 0.005589, 0.005669, 0.005749, 0.005823, 0.005883", \
            "0.005862, 0.00584, 0.005856, 0.005918, 0.005977, 0.006049, 0.006129, 0.006208, 0.006285", \
            "0.007211, 0.007111, 0.007066, 0.00707, 0.007101, 0.007152, 0.00722, 0.007296, 0.007375");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009426, 0.00946, 0.009558, 0.009698, 0.009775, 0.009831, 0.009869, 0.009893, 0.009909", \
            "0.009307, 0.00934, 0.009436, 0.009575, 0.009652, 0.009708, 0.009746, 0.009771, 0.009788", \
            "0.009234, 0.009267, 0.009363, 0.0095, 0.009576, 0.009633, 0.009672, 0.009697, 0.009714", \
            "0.009155, 0.009187, 0.009281, 0.009415, 0.00949, 0.009548, 0.009588, 0.009614, 0.009632", \
            "0.009086, 0.009112, 0.009195, 0.009322, 0.009399, 0.00946, 0.009504, 0.009535, 0.009556", \
            "0.009072, 0.009071, 0.009129, 0.00924, 0.009316, 0.009383, 0.009436, 0.009474, 0.0095", \
            "0.009199, 0.009147, 0.009159, 0.009234, 0.009302, 0.009372, 0.009434, 0.009483, 0.009522", \
            "0.009923, 0.009778, 0.009709, 0.009713, 0.00975, 0.009806, 0.009868, 0.009926, 0.009974");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.095021, 0.11181, 0.14015, 0.19945, 0.26734, 0.37906, 0.56571, 0.87649, 1.3942", \
            "0.11299, 0.12975, 0.15805, 0.21738, 0.2853, 0.39703, 0.58368, 0.89446, 1.4122", \
            "0.13102, 0.1477, 0.17594, 0.23526, 0.30325, 0.41502, 0.60171, 0.91251, 1.4303", \
            "0.16672, 0.18331, 0.21147, 0.27079, 0.3388, 0.45066, 0.6374, 0.94826, 1.466", \
            "0.2272, 0.24542, 0.27416, 0.33346, 0.4014, 0.51332, 0.70027, 1.0112, 1.529", \
            "0.31324, 0.33563, 0.36698, 0.42689, 0.49491, 0.60664, 0.79369, 1.1039, 1.6217", \
            "0.42929, 0.45872, 0.49655, 0.55934, 0.62726, 0.73879, 0.92576, 1.2368, 1.7534", \
            "0.57983, 0.61884, 0.66826, 0.74078, 0.81039, 0.92181, 1.1082, 1.419, 1.9368");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025937, 0.042631, 0.077815, 0.15947, 0.25556, 0.4148, 0.68155, 1.1262, 1.8674", \
            "0.025947, 0.042655, 0.077855, 0.15949, 0.25559, 0.41481, 0.68156, 1.1262, 1.8674", \
            "0.02597, 0.042701, 0.077868, 0.15953, 0.25562, 0.41483, 0.68157, 1.1262, 1.8674", \
            "0.02646, 0.042962, 0.077964, 0.15951, 0.25561, 0.4149, 0.68159, 1.1263, 1.8674", \
            "0.032659, 0.047317, 0.080036, 0.16006, 0.25575, 0.41496, 0.68167, 1.1263, 1.8674", \
            "0.044727, 0.058333, 0.087374, 0.16331, 0.25749, 0.41577, 0.68218, 1.1266, 1.8677", \
            "0.063997, 0.078715, 0.10423, 0.17204, 0.26216, 0.41841, 0.68393, 1.1279, 1.8685", \
            "0.092206, 0.11078, 0.13687, 0.19471, 0.27586, 0.42544, 0.68794, 1.1309, 1.8707");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26642, 0.29591, 0.33766, 0.40692, 0.47427, 0.57579, 0.73769, 1.003, 1.4433", \
            "0.27704, 0.3065, 0.34823, 0.41745, 0.48481, 0.58633, 0.74823, 1.0135, 1.4539", \
            "0.28923, 0.31869, 0.3604, 0.4296, 0.49695, 0.59847, 0.76038, 1.0256, 1.466", \
            "0.31296, 0.34241, 0.3841, 0.45327, 0.5206, 0.62216, 0.78406, 1.0493, 1.4897", \
            "0.35946, 0.38885, 0.43048, 0.49969, 0.56702, 0.66862, 0.83072, 1.096, 1.5364", \
            "0.43624, 0.46785, 0.51185, 0.58366, 0.65205, 0.75409, 0.9164, 1.1819, 1.6223", \
            "0.53822, 0.57442, 0.623, 0.69897, 0.77018, 0.87519, 1.041, 1.3082, 1.7489", \
            "0.66649, 0.71052, 0.76896, 0.85503, 0.93091, 1.0388, 1.2048, 1.473, 1.9175");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057097, 0.076571, 0.10827, 0.17119, 0.24224, 0.36129, 0.56616, 0.91545, 1.5041", \
            "0.0571, 0.076577, 0.1083, 0.17123, 0.24226, 0.36131, 0.56618, 0.91546, 1.5041", \
            "0.057097, 0.076579, 0.10831, 0.17125, 0.24233, 0.36133, 0.56619, 0.91547, 1.5041", \
            "0.057103, 0.076585, 0.10834, 0.1713, 0.2424, 0.36139, 0.56624, 0.91548, 1.5041", \
            "0.057415, 0.076907, 0.10861, 0.1715, 0.24252, 0.36144, 0.56636, 0.91559, 1.5042", \
            "0.065536, 0.08492, 0.11627, 0.1774, 0.2466, 0.36363, 0.56724, 0.91615, 1.5044", \
            "0.082356, 0.10187, 0.13154, 0.19052, 0.2589, 0.37589, 0.57714, 0.9221, 1.5068", \
            "0.11105, 0.13337, 0.1637, 0.21786, 0.28026, 0.38973, 0.58643, 0.93111, 1.5157");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004768, 0.004899, 0.005037, 0.005146, 0.00519, 0.005222, 0.005247, 0.005267, 0.005288", \
            "0.004804, 0.004928, 0.005061, 0.005178, 0.005228, 0.005262, 0.005287, 0.005307, 0.005325", \
            "0.004784, 0.004895, 0.005017, 0.005138, 0.005196, 0.005237, 0.005267, 0.00529, 0.005311", \
            "0.004727, 0.004817, 0.004925, 0.005048, 0.005117, 0.005172, 0.005214, 0.005245, 0.00527", \
            "0.004705, 0.004766, 0.004854, 0.004968, 0.005041, 0.005109, 0.005168, 0.005211, 0.005244", \
            "0.004851, 0.004877, 0.004934, 0.005027, 0.005096, 0.005168, 0.005237, 0.005297, 0.005344", \
            "0.005395, 0.00537, 0.005384, 0.005442, 0.005496, 0.005562, 0.005632, 0.0057, 0.005762", \
            "0.006754, 0.006648, 0.006599, 0.0066, 0.006627, 0.006674, 0.006734, 0.006799, 0.006865");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008014, 0.008048, 0.008145, 0.008283, 0.008358, 0.008414, 0.008451, 0.008476, 0.008494", \
            "0.007937, 0.00797, 0.008066, 0.008203, 0.008278, 0.008334, 0.008372, 0.008398, 0.008415", \
            "0.007894, 0.007927, 0.008023, 0.008158, 0.008233, 0.008289, 0.008328, 0.008354, 0.008372", \
            "0.007848, 0.00788, 0.007971, 0.008102, 0.008177, 0.008235, 0.008276, 0.008303, 0.008323", \
            "0.007811, 0.00783, 0.007906, 0.008028, 0.008105, 0.008169, 0.008217, 0.00825, 0.008273", \
            "0.007848, 0.007832, 0.007875, 0.007973, 0.008047, 0.008117, 0.008175, 0.008219, 0.008249", \
            "0.008122, 0.008043, 0.008031, 0.008082, 0.008141, 0.008209, 0.008274, 0.008329, 0.008373", \
            "0.009139, 0.00896, 0.008866, 0.008844, 0.008868, 0.008914, 0.008972, 0.009031, 0.009082");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.084413, 0.10086, 0.12883, 0.18766, 0.25525, 0.36669, 0.55308, 0.86364, 1.3812", \
            "0.10222, 0.11857, 0.14647, 0.20538, 0.27303, 0.3845, 0.57091, 0.88147, 1.399", \
            "0.12023, 0.13646, 0.16432, 0.22327, 0.29097, 0.40252, 0.58898, 0.89955, 1.4171", \
            "0.15484, 0.17115, 0.19893, 0.25788, 0.32563, 0.43728, 0.62383, 0.93446, 1.452", \
            "0.20871, 0.22733, 0.25615, 0.31523, 0.38285, 0.49451, 0.68132, 0.99196, 1.5095", \
            "0.28344, 0.30679, 0.33879, 0.39865, 0.46647, 0.57804, 0.76468, 1.0749, 1.5918", \
            "0.38179, 0.41279, 0.45234, 0.51599, 0.58371, 0.69492, 0.8816, 1.1923, 1.709", \
            "0.5065, 0.54755, 0.60003, 0.67581, 0.7462, 0.85742, 1.0434, 1.3538, 1.8713");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024639, 0.041448, 0.07683, 0.15867, 0.25484, 0.41415, 0.68095, 1.1257, 1.8668", \
            "0.024665, 0.04149, 0.076852, 0.1587, 0.25486, 0.41417, 0.68097, 1.1257, 1.8668", \
            "0.024757, 0.041575, 0.076905, 0.15875, 0.25488, 0.41418, 0.68099, 1.1257, 1.8669", \
            "0.026355, 0.042319, 0.077139, 0.15873, 0.25496, 0.41419, 0.68099, 1.1257, 1.8669", \
            "0.033907, 0.048225, 0.080375, 0.15969, 0.25515, 0.41422, 0.68117, 1.1257, 1.8669", \
            "0.047248, 0.060839, 0.088988, 0.16365, 0.25741, 0.41539, 0.68166, 1.1259, 1.867", \
            "0.068024, 0.083489, 0.10867, 0.1742, 0.26293, 0.41853, 0.68372, 1.1275, 1.868", \
            "0.098561, 0.11868, 0.14593, 0.20193, 0.28029, 0.42715, 0.68829, 1.1308, 1.8703");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22045, 0.24999, 0.29178, 0.36104, 0.42838, 0.52989, 0.69179, 0.95707, 1.3974", \
            "0.22813, 0.25761, 0.29936, 0.36859, 0.43594, 0.53745, 0.69935, 0.96462, 1.405", \
            "0.23868, 0.26815, 0.30987, 0.37904, 0.44638, 0.54789, 0.7098, 0.97508, 1.4155", \
            "0.26255, 0.29199, 0.33362, 0.40274, 0.47006, 0.57161, 0.73354, 0.99884, 1.4392", \
            "0.31402, 0.34315, 0.3846, 0.4537, 0.52101, 0.62264, 0.78467, 1.05, 1.4904", \
            "0.39612, 0.42674, 0.46944, 0.54092, 0.6098, 0.71205, 0.87447, 1.14, 1.5805", \
            "0.50403, 0.53944, 0.58573, 0.65826, 0.7278, 0.83201, 0.99806, 1.2665, 1.7072", \
            "0.6406, 0.68339, 0.73885, 0.81918, 0.89098, 0.99573, 1.1603, 1.4285, 1.8741");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057093, 0.076557, 0.10824, 0.17117, 0.24224, 0.36129, 0.56616, 0.91545, 1.5041", \
            "0.057089, 0.076553, 0.10826, 0.1712, 0.24226, 0.36131, 0.56618, 0.91546, 1.5041", \
            "0.057077, 0.076541, 0.10826, 0.17126, 0.24232, 0.36135, 0.5662, 0.91547, 1.5041", \
            "0.056989, 0.0765, 0.10831, 0.17131, 0.24234, 0.36139, 0.56622, 0.9155, 1.5041", \
            "0.057105, 0.07667, 0.10854, 0.17147, 0.24252, 0.36153, 0.56638, 0.91555, 1.5042", \
            "0.067327, 0.085046, 0.11589, 0.1785, 0.24826, 0.36506, 0.568, 0.91635, 1.5045", \
            "0.087242, 0.10405, 0.13023, 0.18747, 0.25664, 0.37557, 0.57912, 0.92416, 1.5079", \
            "0.11676, 0.13618, 0.16199, 0.21124, 0.27291, 0.38425, 0.58422, 0.93229, 1.5194");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003311, 0.003464, 0.003607, 0.003697, 0.003724, 0.003736, 0.003743, 0.003747, 0.00375", \
            "0.003222, 0.003358, 0.003493, 0.003597, 0.003634, 0.003652, 0.00366, 0.003664, 0.003666", \
            "0.003145, 0.003262, 0.003386, 0.003501, 0.00355, 0.00358, 0.003595, 0.003602, 0.003606", \
            "0.003052, 0.003145, 0.003256, 0.003375, 0.003438, 0.003484, 0.003512, 0.003528, 0.003537", \
            "0.003019, 0.003083, 0.003172, 0.003283, 0.003352, 0.003411, 0.003459, 0.003487, 0.003506", \
            "0.003177, 0.003202, 0.00326, 0.003351, 0.003417, 0.00348, 0.003539, 0.003587, 0.003618", \
            "0.003749, 0.003721, 0.003735, 0.003792, 0.003845, 0.003903, 0.003965, 0.00402, 0.004068", \
            "0.005175, 0.005056, 0.005006, 0.005007, 0.005034, 0.005077, 0.005129, 0.005186, 0.005238");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007774, 0.00781, 0.007911, 0.008048, 0.008121, 0.008175, 0.008212, 0.008237, 0.008255", \
            "0.007647, 0.007682, 0.007782, 0.007919, 0.007992, 0.008046, 0.008083, 0.008109, 0.008127", \
            "0.007591, 0.007626, 0.007723, 0.007856, 0.007929, 0.007984, 0.008023, 0.008049, 0.008068", \
            "0.007554, 0.007586, 0.007673, 0.007797, 0.007871, 0.00793, 0.007974, 0.008004, 0.008026", \
            "0.00759, 0.007602, 0.007666, 0.007776, 0.007851, 0.007919, 0.007975, 0.008013, 0.008041", \
            "0.007825, 0.007793, 0.007818, 0.007898, 0.007966, 0.008037, 0.0081, 0.008152, 0.008189", \
            "0.00844, 0.008338, 0.008307, 0.008341, 0.008391, 0.008453, 0.008518, 0.008576, 0.008626", \
            "0.009835, 0.009627, 0.009514, 0.009478, 0.009496, 0.009537, 0.009592, 0.00965, 0.009704");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00278926;
      rise_capacitance : 0.00276803;
      fall_capacitance : 0.00278926;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001212, -0.001293, -0.001327, -0.00136, -0.001386, -0.001408, -0.001425");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001232, 0.001308, 0.00134, 0.001372, 0.001399, 0.001421, 0.00144");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00280196;
      rise_capacitance : 0.00278341;
      fall_capacitance : 0.00280196;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001158, -0.001277, -0.001327, -0.001369, -0.001399, -0.001421, -0.001437");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001229, 0.001309, 0.00135, 0.001387, 0.001415, 0.001437, 0.001454");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00282078;
      rise_capacitance : 0.00280427;
      fall_capacitance : 0.00282078;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001198, -0.00134, -0.001382, -0.001414, -0.001436, -0.001452, -0.001464");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001437, 0.001445, 0.001452, 0.001463, 0.001473, 0.001483, 0.001493");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00293943;
      rise_capacitance : 0.00293929;
      fall_capacitance : 0.00293943;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003436, -0.0003435, -0.0003434, -0.0003433, -0.0003431, -0.0003426, -0.0003416");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003508, 0.0003509, 0.0003509, 0.0003511, 0.0003513, 0.0003519, 0.0003529");
        }
      }
    }
  }
}
