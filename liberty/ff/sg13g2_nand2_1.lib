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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 86.7002;
    leakage_power () {
      when : "!A&!B&Y";
      value : 139.409;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 75.5548;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 73.7269;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 58.1102;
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
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016466, 0.022113, 0.032996, 0.056704, 0.084068, 0.1292, 0.20468, 0.33043, 0.53998", \
            "0.025543, 0.035176, 0.048494, 0.072256, 0.099686, 0.1449, 0.22044, 0.34624, 0.55581", \
            "0.030647, 0.043319, 0.061146, 0.088001, 0.11544, 0.16067, 0.23624, 0.36206, 0.57164", \
            "0.037069, 0.05408, 0.078517, 0.11575, 0.14691, 0.19223, 0.26773, 0.39355, 0.60314", \
            "0.044153, 0.067244, 0.10093, 0.15355, 0.19817, 0.2546, 0.33137, 0.45699, 0.66649", \
            "0.049814, 0.081261, 0.1276, 0.20127, 0.26516, 0.3469, 0.45111, 0.58472, 0.79407", \
            "0.049233, 0.091914, 0.15543, 0.25749, 0.34727, 0.46422, 0.61581, 0.80781, 1.049", \
            "0.032321, 0.089588, 0.17607, 0.3165, 0.44112, 0.60513, 0.82099, 1.0998, 1.4537");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010007, 0.016652, 0.031951, 0.066271, 0.10622, 0.17231, 0.28296, 0.46738, 0.77475", \
            "0.019283, 0.025509, 0.036201, 0.066725, 0.10627, 0.17233, 0.28298, 0.4674, 0.77476", \
            "0.026155, 0.03433, 0.045941, 0.071727, 0.10748, 0.17234, 0.28302, 0.46741, 0.77478", \
            "0.037267, 0.048367, 0.064309, 0.089413, 0.11912, 0.17632, 0.28311, 0.46747, 0.77479", \
            "0.055283, 0.070715, 0.092946, 0.12751, 0.15716, 0.20366, 0.29625, 0.46831, 0.77481", \
            "0.08478, 0.10647, 0.13774, 0.18661, 0.22869, 0.28263, 0.35907, 0.50501, 0.78208", \
            "0.13421, 0.16455, 0.20877, 0.27792, 0.33771, 0.41513, 0.51512, 0.64621, 0.87524", \
            "0.22057, 0.26195, 0.32405, 0.42216, 0.50705, 0.61702, 0.76046, 0.94435, 1.1814");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021578, 0.030589, 0.047933, 0.085714, 0.12932, 0.20124, 0.32152, 0.52189, 0.85578", \
            "0.03283, 0.044278, 0.061759, 0.099582, 0.14333, 0.21538, 0.33577, 0.53622, 0.87017", \
            "0.04009, 0.054687, 0.076109, 0.11397, 0.15765, 0.2297, 0.35014, 0.55063, 0.88461", \
            "0.050755, 0.069766, 0.098096, 0.14327, 0.18667, 0.25856, 0.37889, 0.57936, 0.91335", \
            "0.066474, 0.091478, 0.1292, 0.19045, 0.24435, 0.31756, 0.43743, 0.63755, 0.97133", \
            "0.08954, 0.12276, 0.17301, 0.25573, 0.32985, 0.42736, 0.55666, 0.75572, 1.0885", \
            "0.1238, 0.16808, 0.2353, 0.3462, 0.44653, 0.58075, 0.75944, 0.9935, 1.326", \
            "0.17664, 0.23526, 0.32512, 0.47401, 0.60893, 0.79032, 1.0354, 1.3607, 1.7863");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013582, 0.024991, 0.04775, 0.098552, 0.15769, 0.2555, 0.41927, 0.69221, 1.1471", \
            "0.021711, 0.030059, 0.049135, 0.098571, 0.15771, 0.25551, 0.41928, 0.69223, 1.1471", \
            "0.028245, 0.038877, 0.055626, 0.099898, 0.15773, 0.25553, 0.41929, 0.69223, 1.1471", \
            "0.038881, 0.052522, 0.072992, 0.11105, 0.16208, 0.25561, 0.41931, 0.69225, 1.1471", \
            "0.056347, 0.074228, 0.10115, 0.14525, 0.18832, 0.26903, 0.42136, 0.69245, 1.1472", \
            "0.085334, 0.10932, 0.14501, 0.20383, 0.25691, 0.32932, 0.45796, 0.70241, 1.1476", \
            "0.1343, 0.16699, 0.21523, 0.29372, 0.36499, 0.4606, 0.59023, 0.79376, 1.1841", \
            "0.22033, 0.26436, 0.33031, 0.43673, 0.532, 0.66045, 0.83471, 1.0677, 1.4008");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002661, 0.002898, 0.003125, 0.003292, 0.003359, 0.003403, 0.003431, 0.003449, 0.003459", \
            "0.002676, 0.00274, 0.002892, 0.003101, 0.003217, 0.003308, 0.003373, 0.003416, 0.003444", \
            "0.002934, 0.002884, 0.002913, 0.003047, 0.003155, 0.003254, 0.003333, 0.00339, 0.003428", \
            "0.003614, 0.003413, 0.003248, 0.003179, 0.003203, 0.003261, 0.003323, 0.003377, 0.003418", \
            "0.005201, 0.004803, 0.004356, 0.003916, 0.003711, 0.003581, 0.003523, 0.003495, 0.003487", \
            "0.008651, 0.008013, 0.007179, 0.006156, 0.005519, 0.004945, 0.004485, 0.004155, 0.003923", \
            "0.01585, 0.01494, 0.01363, 0.01177, 0.01043, 0.009044, 0.007717, 0.00656, 0.005642", \
            "0.0306, 0.02938, 0.02752, 0.0246, 0.02224, 0.01955, 0.01667, 0.01383, 0.01124");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001687, 0.001902, 0.00211, 0.00227, 0.002334, 0.002378, 0.002406, 0.002424, 0.002435", \
            "0.001647, 0.001714, 0.001857, 0.002057, 0.002172, 0.002264, 0.002331, 0.002376, 0.002405", \
            "0.001859, 0.001827, 0.00186, 0.00199, 0.002097, 0.002199, 0.002282, 0.002343, 0.002383", \
            "0.002457, 0.002285, 0.002145, 0.002088, 0.002116, 0.002179, 0.00225, 0.002313, 0.002362", \
            "0.003926, 0.003535, 0.003125, 0.00273, 0.002546, 0.002433, 0.002393, 0.002386, 0.002398", \
            "0.007245, 0.006542, 0.005693, 0.00473, 0.004145, 0.003622, 0.003208, 0.002923, 0.002737", \
            "0.01432, 0.01324, 0.01177, 0.009852, 0.008566, 0.007277, 0.006055, 0.005003, 0.004187", \
            "0.02896, 0.02746, 0.02525, 0.02195, 0.01947, 0.01682, 0.01409, 0.01145, 0.009078");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018955, 0.024639, 0.035518, 0.05924, 0.086627, 0.13179, 0.20729, 0.33306, 0.54262", \
            "0.030773, 0.039018, 0.051177, 0.07494, 0.10236, 0.14754, 0.22308, 0.34887, 0.55844", \
            "0.037916, 0.048788, 0.06499, 0.090789, 0.1182, 0.16339, 0.23892, 0.36472, 0.57429", \
            "0.04738, 0.062022, 0.08427, 0.11954, 0.1498, 0.19507, 0.2705, 0.39627, 0.60582", \
            "0.059101, 0.078926, 0.10958, 0.15941, 0.20259, 0.25785, 0.33426, 0.45985, 0.66923", \
            "0.072198, 0.099006, 0.14093, 0.21047, 0.27218, 0.35214, 0.45492, 0.58772, 0.79698", \
            "0.084189, 0.12035, 0.17728, 0.2728, 0.35903, 0.47295, 0.62205, 0.81224, 1.0522", \
            "0.089438, 0.13793, 0.2148, 0.34476, 0.46311, 0.62147, 0.83269, 1.1079, 1.4591");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012365, 0.019644, 0.035031, 0.069426, 0.10943, 0.17557, 0.28627, 0.47075, 0.77817", \
            "0.021088, 0.026892, 0.038617, 0.069792, 0.10945, 0.17559, 0.28629, 0.47077, 0.77819", \
            "0.028467, 0.036166, 0.047593, 0.074345, 0.11057, 0.17561, 0.2863, 0.47079, 0.77821", \
            "0.04016, 0.050742, 0.066199, 0.09111, 0.12165, 0.1793, 0.28633, 0.47078, 0.77822", \
            "0.058485, 0.073491, 0.095292, 0.12938, 0.15883, 0.20607, 0.29909, 0.47168, 0.77831", \
            "0.087377, 0.10876, 0.13991, 0.18868, 0.23052, 0.28448, 0.36113, 0.50778, 0.78528", \
            "0.1342, 0.16464, 0.20901, 0.27873, 0.33897, 0.41653, 0.51678, 0.64793, 0.87795", \
            "0.21324, 0.25635, 0.31931, 0.41839, 0.50434, 0.61576, 0.76036, 0.94531, 1.1827");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025609, 0.034507, 0.051691, 0.089333, 0.13288, 0.20476, 0.32502, 0.52537, 0.85926", \
            "0.036494, 0.046751, 0.064129, 0.10198, 0.14568, 0.2177, 0.33805, 0.53848, 0.87241", \
            "0.043609, 0.056099, 0.076136, 0.11429, 0.15807, 0.23015, 0.35059, 0.55108, 0.88505", \
            "0.053349, 0.069892, 0.09509, 0.13872, 0.18274, 0.25497, 0.37546, 0.57602, 0.91006", \
            "0.066653, 0.089313, 0.12305, 0.17862, 0.23046, 0.30503, 0.42563, 0.62627, 0.96033", \
            "0.086804, 0.11727, 0.16296, 0.23725, 0.30431, 0.39606, 0.52658, 0.72748, 1.0615", \
            "0.11677, 0.15789, 0.21985, 0.32066, 0.41077, 0.5314, 0.69641, 0.92612, 1.2645", \
            "0.16014, 0.21555, 0.29989, 0.4378, 0.56096, 0.72453, 0.94423, 1.2403, 1.6472");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0136, 0.024992, 0.047742, 0.098551, 0.15769, 0.2555, 0.41927, 0.69221, 1.1471", \
            "0.017897, 0.027512, 0.048481, 0.098581, 0.15771, 0.25552, 0.41928, 0.69222, 1.1471", \
            "0.023112, 0.033504, 0.052539, 0.099504, 0.15773, 0.25553, 0.41929, 0.69223, 1.1471", \
            "0.033292, 0.044778, 0.064867, 0.10721, 0.16108, 0.25583, 0.41934, 0.69225, 1.1471", \
            "0.051969, 0.065429, 0.088182, 0.13205, 0.17992, 0.26587, 0.42164, 0.69244, 1.1473", \
            "0.081929, 0.099794, 0.1282, 0.17923, 0.23109, 0.31018, 0.44904, 0.701, 1.1477", \
            "0.129, 0.15384, 0.19276, 0.25819, 0.32016, 0.41026, 0.54678, 0.76938, 1.1784", \
            "0.20792, 0.24204, 0.29633, 0.38595, 0.46688, 0.57793, 0.73736, 0.97292, 1.3396");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005682, 0.005789, 0.005891, 0.005974, 0.006013, 0.006046, 0.006074, 0.0061, 0.006124", \
            "0.0057, 0.005734, 0.00581, 0.005917, 0.005981, 0.006035, 0.006082, 0.00612, 0.006152", \
            "0.005929, 0.005885, 0.005879, 0.00593, 0.005981, 0.006032, 0.006079, 0.00612, 0.006154", \
            "0.006563, 0.006405, 0.006245, 0.006132, 0.006106, 0.006109, 0.006124, 0.006147, 0.006172", \
            "0.008088, 0.007778, 0.007379, 0.006933, 0.006696, 0.006518, 0.006405, 0.006328, 0.006287", \
            "0.01145, 0.01096, 0.01025, 0.009265, 0.008609, 0.007995, 0.007477, 0.007085, 0.006798", \
            "0.01849, 0.01782, 0.01675, 0.01506, 0.01373, 0.0123, 0.01089, 0.009648, 0.008644", \
            "0.03292, 0.03205, 0.0306, 0.02812, 0.02595, 0.02329, 0.0203, 0.01728, 0.01452");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001965, 0.002139, 0.002295, 0.002411, 0.002457, 0.002489, 0.00251, 0.002522, 0.002531", \
            "0.00176, 0.001875, 0.002034, 0.002218, 0.002316, 0.002392, 0.002446, 0.002483, 0.002506", \
            "0.001767, 0.001832, 0.001944, 0.002112, 0.002222, 0.00232, 0.002395, 0.002449, 0.002484", \
            "0.002029, 0.001995, 0.002004, 0.002079, 0.002159, 0.002251, 0.002337, 0.002405, 0.002455", \
            "0.003126, 0.002855, 0.002614, 0.002435, 0.002377, 0.002364, 0.00239, 0.002425, 0.00246", \
            "0.006189, 0.005551, 0.004796, 0.004014, 0.003591, 0.003241, 0.002982, 0.002813, 0.002705", \
            "0.013, 0.01198, 0.01056, 0.008717, 0.007524, 0.006397, 0.005386, 0.004551, 0.003915", \
            "0.02718, 0.02575, 0.0236, 0.02036, 0.01791, 0.01531, 0.01273, 0.01034, 0.008258");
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
          values ("-0.00288, -0.00288, -0.002879, -0.002879, -0.002879, -0.002878, -0.002877");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003715, 0.003715, 0.003715, 0.003715, 0.003715, 0.003716, 0.003717");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00390128;
      rise_capacitance : 0.00390128;
      fall_capacitance : 0.0038323;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002971, -0.002971, -0.002971, -0.002971, -0.00297, -0.00297, -0.00297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003051, 0.002987, 0.002981, 0.002977, 0.002975, 0.002974, 0.002974");
        }
      }
    }
  }
}
