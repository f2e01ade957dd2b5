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
  cell (sg13g2_nor3_2) {
    area : 16.3296;
    cell_leakage_power : 148.468;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 447.735;
    }
    leakage_power () {
      when : "!A&!B&C&!Y";
      value : 325.516;
    }
    leakage_power () {
      when : "!A&B&!C&!Y";
      value : 179.841;
    }
    leakage_power () {
      when : "!A&B&C&!Y";
      value : 146.271;
    }
    leakage_power () {
      when : "A&!B&!C&!Y";
      value : 45.0479;
    }
    leakage_power () {
      when : "A&!B&C&!Y";
      value : 24.625;
    }
    leakage_power () {
      when : "A&B&!C&!Y";
      value : 11.3867;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 7.3229;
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
      function : "!(A|B|C)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041995, 0.062129, 0.095654, 0.16941, 0.25482, 0.3958, 0.63169, 1.0247, 1.6797", \
            "0.0523, 0.072234, 0.10564, 0.17961, 0.26523, 0.40642, 0.64247, 1.0356, 1.6906", \
            "0.058401, 0.080519, 0.11401, 0.18784, 0.2735, 0.4148, 0.65095, 1.0442, 1.6993", \
            "0.06552, 0.091046, 0.12844, 0.20302, 0.2886, 0.42992, 0.66616, 1.0595, 1.7147", \
            "0.072839, 0.10485, 0.14872, 0.23167, 0.31879, 0.45986, 0.69589, 1.0892, 1.7444", \
            "0.082488, 0.12419, 0.1786, 0.27567, 0.37375, 0.52164, 0.75725, 1.1496, 1.8042", \
            "0.1005, 0.15447, 0.22391, 0.34288, 0.45773, 0.62601, 0.88089, 1.2753, 1.9279", \
            "0.12385, 0.195, 0.28666, 0.44046, 0.58348, 0.78433, 1.0777, 1.5161, 2.1844");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025223, 0.052058, 0.097992, 0.20046, 0.3197, 0.5169, 0.84707, 1.3974, 2.3145", \
            "0.026572, 0.052265, 0.098023, 0.20049, 0.31973, 0.51692, 0.84709, 1.3974, 2.3145", \
            "0.031121, 0.055211, 0.098999, 0.20055, 0.31975, 0.51693, 0.8471, 1.3974, 2.3145", \
            "0.038866, 0.06419, 0.10555, 0.20261, 0.3198, 0.51697, 0.84714, 1.3974, 2.3145", \
            "0.056369, 0.081868, 0.12452, 0.21617, 0.32777, 0.51873, 0.84726, 1.3974, 2.3146", \
            "0.090736, 0.11729, 0.1608, 0.25491, 0.36074, 0.54002, 0.85556, 1.3977, 2.3147", \
            "0.14217, 0.17437, 0.22447, 0.32479, 0.43574, 0.61343, 0.90754, 1.4244, 2.3185", \
            "0.22517, 0.26542, 0.32788, 0.4458, 0.56719, 0.75557, 1.0583, 1.5462, 2.3917");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017139, 0.023199, 0.032885, 0.053351, 0.076596, 0.11466, 0.17808, 0.28352, 0.45906", \
            "0.030623, 0.039094, 0.049581, 0.069954, 0.093215, 0.1313, 0.19472, 0.30017, 0.4757", \
            "0.039406, 0.050608, 0.064484, 0.086734, 0.10998, 0.14803, 0.21146, 0.3169, 0.49243", \
            "0.051755, 0.067017, 0.086326, 0.11687, 0.14336, 0.18143, 0.2448, 0.3502, 0.52571", \
            "0.068271, 0.089295, 0.11646, 0.16035, 0.1981, 0.24666, 0.312, 0.4173, 0.59264", \
            "0.089269, 0.11808, 0.15613, 0.21894, 0.27418, 0.3451, 0.43574, 0.55205, 0.72724", \
            "0.11483, 0.15392, 0.20642, 0.29483, 0.37404, 0.47743, 0.61136, 0.78041, 0.99475", \
            "0.14458, 0.19712, 0.26859, 0.39082, 0.5021, 0.64971, 0.84424, 1.0935, 1.4086");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010725, 0.017896, 0.030475, 0.057907, 0.089692, 0.14223, 0.23018, 0.37672, 0.62089", \
            "0.018618, 0.024193, 0.033626, 0.058329, 0.089723, 0.14227, 0.23019, 0.37673, 0.6209", \
            "0.025736, 0.03295, 0.042054, 0.062758, 0.09111, 0.14228, 0.2302, 0.37675, 0.62091", \
            "0.037659, 0.047531, 0.059626, 0.079087, 0.10259, 0.14705, 0.23051, 0.37678, 0.62092", \
            "0.057272, 0.071486, 0.088498, 0.11515, 0.13996, 0.17531, 0.24551, 0.37935, 0.62115", \
            "0.089026, 0.11024, 0.13518, 0.17377, 0.20706, 0.25109, 0.31052, 0.4185, 0.63256", \
            "0.14072, 0.17263, 0.21004, 0.26666, 0.3149, 0.37685, 0.45797, 0.56439, 0.73341", \
            "0.2274, 0.27529, 0.33162, 0.41655, 0.48763, 0.57779, 0.694, 0.84368, 1.0375");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01787, 0.01816, 0.01839, 0.01858, 0.01866, 0.01872, 0.01876, 0.01878, 0.0188", \
            "0.01734, 0.01753, 0.01774, 0.018, 0.01816, 0.01828, 0.01838, 0.01845, 0.01849", \
            "0.01718, 0.01732, 0.01749, 0.01773, 0.0179, 0.01806, 0.01819, 0.01828, 0.01835", \
            "0.01721, 0.01725, 0.01734, 0.0175, 0.01764, 0.0178, 0.01796, 0.01809, 0.01819", \
            "0.01839, 0.01807, 0.01787, 0.01774, 0.01773, 0.01777, 0.01785, 0.01796, 0.01806", \
            "0.02334, 0.0222, 0.02115, 0.02009, 0.01951, 0.01904, 0.0187, 0.01845, 0.01832", \
            "0.03592, 0.0339, 0.03158, 0.02859, 0.02664, 0.02475, 0.02304, 0.0216, 0.02046", \
            "0.06246, 0.05959, 0.05599, 0.05059, 0.04648, 0.042, 0.0374, 0.033, 0.02909");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003861, 0.003962, 0.004035, 0.004102, 0.00414, 0.004175, 0.00421, 0.004245, 0.004279", \
            "0.003847, 0.00395, 0.004065, 0.004186, 0.004252, 0.00431, 0.00436, 0.004404, 0.004445", \
            "0.004124, 0.004121, 0.004176, 0.004266, 0.004326, 0.004382, 0.004431, 0.004476, 0.004517", \
            "0.005065, 0.004829, 0.004672, 0.004588, 0.00457, 0.004568, 0.004578, 0.004595, 0.004618", \
            "0.007595, 0.00698, 0.006373, 0.005762, 0.005467, 0.005239, 0.005062, 0.004941, 0.004865", \
            "0.01354, 0.01243, 0.01112, 0.009429, 0.008388, 0.007475, 0.006738, 0.006134, 0.005693", \
            "0.02643, 0.02478, 0.02259, 0.01926, 0.01679, 0.01429, 0.01199, 0.01009, 0.008542", \
            "0.05318, 0.05099, 0.04789, 0.0426, 0.03811, 0.03287, 0.0273, 0.02206, 0.01759");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.038074, 0.058203, 0.091734, 0.1655, 0.2509, 0.39188, 0.62777, 1.0208, 1.6757", \
            "0.048325, 0.068549, 0.10196, 0.17591, 0.26153, 0.40272, 0.63878, 1.0319, 1.6869", \
            "0.053871, 0.078019, 0.11189, 0.18573, 0.27138, 0.41267, 0.64883, 1.0421, 1.6972", \
            "0.061527, 0.090983, 0.13077, 0.20566, 0.29122, 0.4325, 0.66872, 1.0621, 1.7172", \
            "0.073269, 0.11034, 0.15917, 0.24559, 0.33251, 0.47344, 0.7094, 1.1026, 1.7578", \
            "0.093936, 0.14071, 0.20178, 0.3079, 0.41004, 0.55798, 0.79331, 1.1856, 1.84", \
            "0.12559, 0.18642, 0.26498, 0.39897, 0.52555, 0.70413, 0.96274, 1.3557, 2.008", \
            "0.17251, 0.25249, 0.3557, 0.52971, 0.6914, 0.91567, 1.2331, 1.6856, 2.352");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025221, 0.052054, 0.097994, 0.20046, 0.31971, 0.5169, 0.84707, 1.3974, 2.3145", \
            "0.028521, 0.052845, 0.09805, 0.20048, 0.31972, 0.51692, 0.84709, 1.3974, 2.3145", \
            "0.035547, 0.057988, 0.099914, 0.20055, 0.31974, 0.51694, 0.8471, 1.3974, 2.3145", \
            "0.04611, 0.071244, 0.1097, 0.20348, 0.31982, 0.51694, 0.84715, 1.3974, 2.3145", \
            "0.065488, 0.092849, 0.13513, 0.22152, 0.32944, 0.51878, 0.84723, 1.3975, 2.3145", \
            "0.095491, 0.12794, 0.17629, 0.27098, 0.37163, 0.54431, 0.85543, 1.3979, 2.3148", \
            "0.14309, 0.18361, 0.24211, 0.35199, 0.4654, 0.63722, 0.91925, 1.4255, 2.3172", \
            "0.22288, 0.27449, 0.34866, 0.48247, 0.61499, 0.81165, 1.1098, 1.5758, 2.3967");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01689, 0.022619, 0.031826, 0.051757, 0.07471, 0.11253, 0.17575, 0.28104, 0.45646", \
            "0.028632, 0.037574, 0.048358, 0.068372, 0.091365, 0.12922, 0.19246, 0.29776, 0.47319", \
            "0.035916, 0.047885, 0.062403, 0.085097, 0.10812, 0.14595, 0.2092, 0.31451, 0.48993", \
            "0.045795, 0.062311, 0.082678, 0.11437, 0.14133, 0.1793, 0.24253, 0.3478, 0.52321", \
            "0.058235, 0.081308, 0.11028, 0.15598, 0.19474, 0.2441, 0.30969, 0.41487, 0.5901", \
            "0.072203, 0.10439, 0.14551, 0.2114, 0.26825, 0.34064, 0.43248, 0.54952, 0.72464", \
            "0.084948, 0.12949, 0.18717, 0.2812, 0.36355, 0.46981, 0.60568, 0.77638, 0.99174", \
            "0.090265, 0.1512, 0.23113, 0.3634, 0.48096, 0.6343, 0.8332, 1.0861, 1.4034");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0089604, 0.015644, 0.027838, 0.055133, 0.086894, 0.13941, 0.22732, 0.37382, 0.61794", \
            "0.016692, 0.02258, 0.031507, 0.055699, 0.086946, 0.13943, 0.22734, 0.37383, 0.61795", \
            "0.023409, 0.030998, 0.04043, 0.060487, 0.088529, 0.13948, 0.22737, 0.37386, 0.61797", \
            "0.03466, 0.045088, 0.057607, 0.077459, 0.10025, 0.14468, 0.22769, 0.37386, 0.61798", \
            "0.053185, 0.068347, 0.086029, 0.11341, 0.13837, 0.17315, 0.24304, 0.37645, 0.61822", \
            "0.083292, 0.10609, 0.13212, 0.17143, 0.20491, 0.24917, 0.30848, 0.41641, 0.62985", \
            "0.13259, 0.16716, 0.20643, 0.26445, 0.31304, 0.37531, 0.45616, 0.56281, 0.73096", \
            "0.21566, 0.26764, 0.32716, 0.41481, 0.48692, 0.57719, 0.693, 0.84245, 1.0367");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01273, 0.01302, 0.01326, 0.01345, 0.01353, 0.01358, 0.01362, 0.01365, 0.01366", \
            "0.01247, 0.01265, 0.01286, 0.01312, 0.01328, 0.0134, 0.0135, 0.01356, 0.0136", \
            "0.01244, 0.01256, 0.01271, 0.01294, 0.0131, 0.01326, 0.01339, 0.01348, 0.01355", \
            "0.01282, 0.01275, 0.01276, 0.01286, 0.01296, 0.0131, 0.01324, 0.01337, 0.01346", \
            "0.01472, 0.01418, 0.01378, 0.01345, 0.01333, 0.01328, 0.01329, 0.01334, 0.01342", \
            "0.02012, 0.01886, 0.01765, 0.01632, 0.01555, 0.01489, 0.01438, 0.01401, 0.0138", \
            "0.03193, 0.02991, 0.02767, 0.02477, 0.02279, 0.02079, 0.01892, 0.0173, 0.01603", \
            "0.05644, 0.05356, 0.05004, 0.04494, 0.04115, 0.03699, 0.0326, 0.02826, 0.02434");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003041, 0.003308, 0.003482, 0.003609, 0.003664, 0.003705, 0.003738, 0.003764, 0.003787", \
            "0.002999, 0.003228, 0.003474, 0.003716, 0.003834, 0.003924, 0.00399, 0.004039, 0.004077", \
            "0.003284, 0.00335, 0.003515, 0.003738, 0.003866, 0.00397, 0.00405, 0.004109, 0.004154", \
            "0.004256, 0.004026, 0.003927, 0.003961, 0.004025, 0.004092, 0.004152, 0.0042, 0.004237", \
            "0.006773, 0.006133, 0.005535, 0.005001, 0.004787, 0.004647, 0.004546, 0.004482, 0.004441", \
            "0.01248, 0.01136, 0.01007, 0.008447, 0.00749, 0.006685, 0.006061, 0.005555, 0.005185", \
            "0.02456, 0.02294, 0.02084, 0.0177, 0.01539, 0.01307, 0.01097, 0.009249, 0.007856", \
            "0.04939, 0.04727, 0.04433, 0.03941, 0.03526, 0.03044, 0.02532, 0.02052, 0.01643");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026755, 0.047216, 0.081134, 0.15523, 0.24078, 0.38186, 0.61782, 1.0109, 1.6658", \
            "0.037408, 0.058335, 0.091578, 0.16563, 0.25138, 0.3927, 0.62887, 1.0221, 1.6772", \
            "0.04428, 0.070025, 0.10368, 0.1771, 0.26268, 0.40398, 0.6402, 1.0335, 1.6886", \
            "0.054582, 0.086537, 0.12771, 0.20132, 0.28626, 0.42717, 0.66319, 1.0564, 1.7116", \
            "0.070224, 0.11015, 0.16253, 0.25114, 0.33614, 0.47572, 0.71077, 1.1034, 1.7582", \
            "0.093862, 0.14464, 0.21089, 0.32524, 0.4314, 0.57714, 0.80978, 1.2001, 1.8534", \
            "0.12987, 0.19556, 0.28033, 0.42594, 0.56338, 0.75293, 1.0137, 1.4007, 2.0491", \
            "0.18666, 0.27212, 0.38221, 0.56915, 0.74448, 0.98873, 1.3304, 1.798, 2.4541");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024709, 0.052007, 0.097991, 0.20046, 0.3197, 0.5169, 0.84707, 1.3974, 2.3145", \
            "0.031922, 0.054051, 0.097904, 0.20048, 0.31972, 0.51692, 0.84709, 1.3974, 2.3145", \
            "0.038127, 0.061437, 0.10086, 0.20049, 0.31975, 0.51694, 0.8471, 1.3974, 2.3145", \
            "0.046898, 0.076331, 0.11425, 0.20407, 0.31974, 0.51701, 0.84712, 1.3974, 2.3145", \
            "0.062788, 0.097354, 0.14432, 0.22836, 0.33191, 0.51852, 0.8472, 1.3975, 2.3145", \
            "0.08999, 0.13193, 0.18877, 0.28984, 0.3873, 0.55248, 0.85602, 1.3977, 2.3147", \
            "0.1364, 0.18929, 0.25902, 0.38336, 0.5036, 0.67261, 0.94191, 1.4303, 2.3159", \
            "0.21821, 0.28581, 0.37421, 0.52765, 0.67606, 0.88764, 1.1884, 1.6328, 2.4217");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.014533, 0.02031, 0.029399, 0.049205, 0.072085, 0.10984, 0.17301, 0.27826, 0.45365", \
            "0.023189, 0.033891, 0.045756, 0.065839, 0.088769, 0.12658, 0.18979, 0.29506, 0.47046", \
            "0.028117, 0.042547, 0.058695, 0.082528, 0.10548, 0.14332, 0.20653, 0.3118, 0.48722", \
            "0.034257, 0.054279, 0.077018, 0.11067, 0.1385, 0.17661, 0.23983, 0.34509, 0.52049", \
            "0.040816, 0.06896, 0.10144, 0.1501, 0.19048, 0.24092, 0.30695, 0.41213, 0.58737", \
            "0.045474, 0.08502, 0.1314, 0.20199, 0.26121, 0.33544, 0.42873, 0.54669, 0.72179", \
            "0.043008, 0.098006, 0.16367, 0.26528, 0.35167, 0.46107, 0.59942, 0.77197, 0.98847", \
            "0.02244, 0.097762, 0.18951, 0.33392, 0.45844, 0.61782, 0.82169, 1.0784, 1.3981");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0069145, 0.012835, 0.02486, 0.052115, 0.083845, 0.13632, 0.22419, 0.37063, 0.61471", \
            "0.014478, 0.020788, 0.029199, 0.052844, 0.083867, 0.13634, 0.22421, 0.37065, 0.61473", \
            "0.020636, 0.02886, 0.038789, 0.058099, 0.085655, 0.13643, 0.22422, 0.37067, 0.61475", \
            "0.031081, 0.042403, 0.055547, 0.07581, 0.097789, 0.14198, 0.22452, 0.37068, 0.61476", \
            "0.048618, 0.065079, 0.083389, 0.11126, 0.13635, 0.17072, 0.24022, 0.37321, 0.61498", \
            "0.077794, 0.10235, 0.12922, 0.16901, 0.20319, 0.24754, 0.3067, 0.41404, 0.62685", \
            "0.12687, 0.16348, 0.20397, 0.26257, 0.31125, 0.37367, 0.45434, 0.56095, 0.72818", \
            "0.21233, 0.26528, 0.32609, 0.41481, 0.48698, 0.57714, 0.69225, 0.84077, 1.0355");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01169, 0.01211, 0.01247, 0.01277, 0.0129, 0.01299, 0.01305, 0.01308, 0.01311", \
            "0.01186, 0.01192, 0.01209, 0.0124, 0.0126, 0.01277, 0.0129, 0.01299, 0.01305", \
            "0.01235, 0.01221, 0.01219, 0.01232, 0.01248, 0.01265, 0.0128, 0.01292, 0.01301", \
            "0.01355, 0.01314, 0.01283, 0.01262, 0.01259, 0.01265, 0.01275, 0.01286, 0.01296", \
            "0.01626, 0.01546, 0.01474, 0.01396, 0.01355, 0.01325, 0.01308, 0.01302, 0.01303", \
            "0.02218, 0.0208, 0.01945, 0.0178, 0.01671, 0.01568, 0.01481, 0.01414, 0.01371", \
            "0.03463, 0.03249, 0.03018, 0.02717, 0.02503, 0.02274, 0.02043, 0.01836, 0.01665", \
            "0.06021, 0.05721, 0.05362, 0.04849, 0.04467, 0.0404, 0.03572, 0.0309, 0.02636");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.002138, -0.001492, -0.001076, -0.0008016, -0.0007003, -0.0006348, -0.0005928, -0.0005663, -0.0005488", \
            "-0.002218, -0.001856, -0.001426, -0.001003, -0.0008056, -0.0006641, -0.0005681, -0.0005054, -0.0004651", \
            "-0.001877, -0.001792, -0.001508, -0.001114, -0.0008948, -0.0007229, -0.0005989, -0.0005158, -0.0004615", \
            "-0.0007941, -0.001135, -0.001206, -0.001043, -0.0008809, -0.0007283, -0.0006043, -0.0005151, -0.0004548", \
            "0.001905, 0.00101, 0.0003134, -0.0001707, -0.0002966, -0.0003362, -0.0003469, -0.000344, -0.0003403", \
            "0.007888, 0.00636, 0.004786, 0.003067, 0.002167, 0.00147, 0.000968, 0.0005705, 0.0002818", \
            "0.02043, 0.01822, 0.01561, 0.01204, 0.009657, 0.007435, 0.005517, 0.003983, 0.002746", \
            "0.04614, 0.04319, 0.03942, 0.0336, 0.029, 0.02399, 0.01903, 0.01458, 0.01083");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0068863;
      rise_capacitance : 0.00686441;
      fall_capacitance : 0.0068863;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004441, -0.004836, -0.004926, -0.005002, -0.005064, -0.005113, -0.005154");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004484, 0.004845, 0.004933, 0.005007, 0.005068, 0.005118, 0.005159");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00691051;
      rise_capacitance : 0.00689152;
      fall_capacitance : 0.00691051;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004589, -0.004989, -0.005062, -0.00512, -0.005165, -0.005201, -0.00523");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005084, 0.005112, 0.005136, 0.005165, 0.005195, 0.005223, 0.005248");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00713095;
      rise_capacitance : 0.00713069;
      fall_capacitance : 0.00713095;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0009646, -0.0009646, -0.0009645, -0.0009645, -0.0009644, -0.0009643, -0.0009639");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0009659, 0.0009659, 0.000966, 0.000966, 0.0009661, 0.0009663, 0.0009666");
        }
      }
    }
  }
}
