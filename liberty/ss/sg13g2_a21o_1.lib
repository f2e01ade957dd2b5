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
  cell (sg13g2_a21o_1) {
    area : 12.7008;
    cell_leakage_power : 639.291;
    leakage_power () {
      when : "!A1&!A2&!B1&!X";
      value : 622.11;
    }
    leakage_power () {
      when : "!A1&!A2&B1&X";
      value : 564.941;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!X";
      value : 694.213;
    }
    leakage_power () {
      when : "!A1&A2&B1&X";
      value : 559.449;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!X";
      value : 684.261;
    }
    leakage_power () {
      when : "A1&!A2&B1&X";
      value : 559.449;
    }
    leakage_power () {
      when : "A1&A2&!B1&X";
      value : 1032.32;
    }
    leakage_power () {
      when : "A1&A2&B1&X";
      value : 397.582;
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
      function : "(A1&A2)|B1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12419, 0.1433, 0.17381, 0.23469, 0.30324, 0.41548, 0.60257, 0.91373, 1.4318", \
            "0.13851, 0.15762, 0.18809, 0.24894, 0.31751, 0.42977, 0.61686, 0.92803, 1.4461", \
            "0.15376, 0.17283, 0.20325, 0.26406, 0.33265, 0.44494, 0.63206, 0.94324, 1.4613", \
            "0.18521, 0.20416, 0.23449, 0.29527, 0.36389, 0.47622, 0.66341, 0.97463, 1.4927", \
            "0.24278, 0.26263, 0.29346, 0.3543, 0.42282, 0.53526, 0.72267, 1.0339, 1.5521", \
            "0.32605, 0.34898, 0.38148, 0.44307, 0.51207, 0.62462, 0.81212, 1.123, 1.6409", \
            "0.43882, 0.4678, 0.50524, 0.56855, 0.63718, 0.74951, 0.93751, 1.2494, 1.7666", \
            "0.58839, 0.6257, 0.67292, 0.74324, 0.81265, 0.9246, 1.1118, 1.4235, 1.9423");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031964, 0.049045, 0.083574, 0.16387, 0.2593, 0.41819, 0.68478, 1.1293, 1.8704", \
            "0.031961, 0.049057, 0.08363, 0.16389, 0.25932, 0.41821, 0.68479, 1.1293, 1.8704", \
            "0.031959, 0.049078, 0.083653, 0.16394, 0.25935, 0.41823, 0.68481, 1.1294, 1.8704", \
            "0.032065, 0.049174, 0.083685, 0.16395, 0.25935, 0.41829, 0.68482, 1.1294, 1.8704", \
            "0.036646, 0.052458, 0.085523, 0.16453, 0.25954, 0.41831, 0.68487, 1.1295, 1.8705", \
            "0.047813, 0.061754, 0.091759, 0.1682, 0.26206, 0.41996, 0.68571, 1.1298, 1.8707", \
            "0.066134, 0.080299, 0.10607, 0.17516, 0.266, 0.42276, 0.68844, 1.132, 1.8719", \
            "0.092505, 0.10965, 0.13461, 0.19363, 0.27674, 0.42815, 0.69171, 1.1354, 1.8754");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13947, 0.15879, 0.18793, 0.24194, 0.3006, 0.39587, 0.55456, 0.81863, 1.2585", \
            "0.15553, 0.17482, 0.20392, 0.25792, 0.31659, 0.41187, 0.57057, 0.83463, 1.2745", \
            "0.17076, 0.19002, 0.21909, 0.27309, 0.33177, 0.42707, 0.58577, 0.84984, 1.2897", \
            "0.1988, 0.21798, 0.24702, 0.30106, 0.3598, 0.45514, 0.61387, 0.87796, 1.3178", \
            "0.24681, 0.26714, 0.29715, 0.35171, 0.41049, 0.50593, 0.66485, 0.92896, 1.3688", \
            "0.31322, 0.33643, 0.36935, 0.42678, 0.48693, 0.5831, 0.742, 1.0063, 1.4463", \
            "0.39395, 0.42272, 0.4615, 0.52405, 0.58598, 0.68278, 0.84262, 1.1079, 1.5479", \
            "0.4846, 0.52191, 0.57134, 0.64517, 0.7122, 0.81168, 0.9718, 1.2366, 1.6775");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032113, 0.047097, 0.074998, 0.13737, 0.21188, 0.33735, 0.54937, 0.90366, 1.4944", \
            "0.03211, 0.047115, 0.07503, 0.13739, 0.2119, 0.33736, 0.54938, 0.90367, 1.4944", \
            "0.032119, 0.047134, 0.075059, 0.13742, 0.21195, 0.33739, 0.54939, 0.90368, 1.4944", \
            "0.032244, 0.047279, 0.075173, 0.13748, 0.21198, 0.33738, 0.54942, 0.90369, 1.4944", \
            "0.036178, 0.050805, 0.077613, 0.13855, 0.21239, 0.33751, 0.54963, 0.90378, 1.4944", \
            "0.045016, 0.059717, 0.086005, 0.14522, 0.21736, 0.34034, 0.55078, 0.90421, 1.4947", \
            "0.06209, 0.077702, 0.10291, 0.15776, 0.22607, 0.34624, 0.55511, 0.90714, 1.4965", \
            "0.090043, 0.10888, 0.1354, 0.1858, 0.24762, 0.35999, 0.56229, 0.9118, 1.5004");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005133, 0.005235, 0.005367, 0.005498, 0.00556, 0.005609, 0.005647, 0.00568, 0.00571", \
            "0.005005, 0.005105, 0.005232, 0.005363, 0.005428, 0.00548, 0.005519, 0.005552, 0.005582", \
            "0.004935, 0.00503, 0.005147, 0.005275, 0.005343, 0.005398, 0.005442, 0.005478, 0.005509", \
            "0.004867, 0.004946, 0.005048, 0.005171, 0.005245, 0.005309, 0.005363, 0.005406, 0.005441", \
            "0.004879, 0.004932, 0.005013, 0.005126, 0.005201, 0.005274, 0.005342, 0.005395, 0.005438", \
            "0.005102, 0.005121, 0.005174, 0.005265, 0.005336, 0.00541, 0.005485, 0.005553, 0.005609", \
            "0.00577, 0.00574, 0.005752, 0.005809, 0.005867, 0.005935, 0.006009, 0.006082, 0.006153", \
            "0.007361, 0.007252, 0.007206, 0.007211, 0.007242, 0.007292, 0.007356, 0.007428, 0.0075");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006906, 0.007049, 0.00721, 0.007329, 0.00737, 0.007394, 0.007408, 0.007416, 0.007423", \
            "0.006795, 0.006935, 0.007092, 0.007212, 0.007256, 0.007281, 0.007295, 0.007304, 0.00731", \
            "0.006734, 0.006868, 0.007019, 0.007141, 0.007187, 0.007215, 0.007231, 0.007241, 0.007248", \
            "0.006663, 0.006781, 0.006923, 0.007049, 0.007104, 0.007139, 0.007161, 0.007175, 0.007184", \
            "0.006609, 0.006699, 0.006825, 0.006957, 0.007022, 0.007069, 0.007102, 0.007122, 0.007135", \
            "0.006627, 0.006678, 0.006773, 0.0069, 0.006975, 0.007035, 0.007082, 0.007115, 0.007137", \
            "0.006925, 0.006915, 0.006961, 0.007057, 0.007131, 0.007201, 0.007261, 0.007308, 0.007347", \
            "0.0081, 0.007999, 0.00797, 0.008006, 0.008055, 0.008118, 0.008183, 0.008241, 0.008289");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13237, 0.15148, 0.18199, 0.24287, 0.31142, 0.42366, 0.61075, 0.92191, 1.44", \
            "0.14899, 0.1681, 0.19861, 0.25947, 0.32803, 0.44028, 0.62737, 0.93852, 1.4566", \
            "0.16447, 0.18357, 0.21405, 0.27489, 0.34348, 0.45574, 0.64284, 0.954, 1.4721", \
            "0.19456, 0.21358, 0.24398, 0.30483, 0.37344, 0.48575, 0.67287, 0.98405, 1.5021", \
            "0.2502, 0.26991, 0.30063, 0.36157, 0.43014, 0.54256, 0.72989, 1.0411, 1.5592", \
            "0.33522, 0.35754, 0.39023, 0.45214, 0.52102, 0.63339, 0.82092, 1.1317, 1.6491", \
            "0.45372, 0.48127, 0.51854, 0.58294, 0.65207, 0.76448, 0.95217, 1.2635, 1.7806", \
            "0.61369, 0.6493, 0.69574, 0.76734, 0.83811, 0.95087, 1.1382, 1.4499, 1.9679");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031959, 0.04904, 0.083578, 0.16386, 0.2593, 0.41819, 0.68478, 1.1293, 1.8704", \
            "0.031962, 0.049056, 0.08362, 0.16391, 0.25932, 0.41821, 0.6848, 1.1293, 1.8704", \
            "0.03196, 0.049059, 0.083627, 0.16395, 0.25935, 0.41822, 0.6848, 1.1294, 1.8704", \
            "0.031999, 0.049118, 0.083661, 0.16395, 0.25937, 0.41828, 0.68485, 1.1294, 1.8704", \
            "0.034886, 0.051257, 0.084807, 0.1643, 0.25954, 0.41838, 0.68496, 1.1294, 1.8704", \
            "0.042943, 0.058643, 0.090389, 0.16731, 0.26118, 0.4192, 0.68544, 1.1299, 1.8708", \
            "0.058276, 0.073988, 0.10289, 0.17441, 0.26538, 0.42178, 0.68715, 1.1308, 1.8713", \
            "0.082199, 0.10042, 0.12845, 0.19198, 0.27643, 0.42786, 0.69073, 1.1336, 1.8736");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1546, 0.17435, 0.20405, 0.25886, 0.31803, 0.41377, 0.57289, 0.83735, 1.2776", \
            "0.17138, 0.19113, 0.22082, 0.27561, 0.33479, 0.43053, 0.58965, 0.85411, 1.2943", \
            "0.18699, 0.20673, 0.23641, 0.29119, 0.35038, 0.44613, 0.60525, 0.86971, 1.3099", \
            "0.21544, 0.23511, 0.26475, 0.31955, 0.37876, 0.47457, 0.63371, 0.89818, 1.3384", \
            "0.26634, 0.28666, 0.31672, 0.37185, 0.43111, 0.52699, 0.6863, 0.95076, 1.391", \
            "0.34041, 0.36327, 0.39596, 0.4534, 0.51373, 0.61009, 0.7696, 1.0345, 1.4748", \
            "0.43455, 0.46236, 0.50016, 0.56206, 0.62396, 0.721, 0.88114, 1.1466, 1.5875", \
            "0.54404, 0.57966, 0.62685, 0.69835, 0.76444, 0.86361, 1.024, 1.2892, 1.7306");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033678, 0.048754, 0.076679, 0.13898, 0.21337, 0.33869, 0.55056, 0.90475, 1.4954", \
            "0.033681, 0.048764, 0.076692, 0.13901, 0.21339, 0.3387, 0.55057, 0.90476, 1.4954", \
            "0.033682, 0.048778, 0.076725, 0.13903, 0.21341, 0.33871, 0.55058, 0.90478, 1.4954", \
            "0.033717, 0.048844, 0.07678, 0.13905, 0.21344, 0.33881, 0.5506, 0.90478, 1.4954", \
            "0.036318, 0.050944, 0.078161, 0.13969, 0.21374, 0.33897, 0.55085, 0.90483, 1.4955", \
            "0.044116, 0.058901, 0.085483, 0.14521, 0.21767, 0.3412, 0.55187, 0.90526, 1.4959", \
            "0.05935, 0.07477, 0.1003, 0.15619, 0.22549, 0.34622, 0.55535, 0.90791, 1.4976", \
            "0.084458, 0.10253, 0.12872, 0.1802, 0.24363, 0.3579, 0.56179, 0.91204, 1.5012");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005277, 0.00538, 0.005511, 0.005643, 0.005705, 0.005753, 0.005792, 0.005825, 0.005854", \
            "0.005188, 0.00529, 0.00542, 0.005553, 0.005617, 0.005666, 0.005705, 0.005737, 0.005766", \
            "0.005136, 0.005235, 0.005361, 0.005492, 0.005558, 0.005609, 0.00565, 0.005683, 0.005713", \
            "0.005071, 0.005159, 0.005273, 0.005402, 0.005473, 0.005531, 0.005578, 0.005616, 0.005648", \
            "0.005021, 0.005088, 0.005184, 0.005306, 0.005382, 0.005451, 0.005509, 0.005555, 0.005594", \
            "0.005069, 0.005105, 0.005174, 0.005279, 0.005354, 0.00543, 0.0055, 0.005562, 0.00561", \
            "0.005428, 0.005421, 0.005451, 0.005524, 0.005588, 0.005661, 0.005737, 0.005808, 0.005874", \
            "0.006614, 0.006539, 0.006515, 0.006539, 0.006579, 0.006636, 0.006704, 0.006778, 0.00685");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008395, 0.008515, 0.008667, 0.008806, 0.008868, 0.008917, 0.008956, 0.00899, 0.00902", \
            "0.008371, 0.008491, 0.008642, 0.008782, 0.008846, 0.008894, 0.008933, 0.008966, 0.008998", \
            "0.008347, 0.008464, 0.008612, 0.008752, 0.008817, 0.008868, 0.008907, 0.008941, 0.008972", \
            "0.008312, 0.00842, 0.008559, 0.0087, 0.00877, 0.008825, 0.008869, 0.008905, 0.008938", \
            "0.008281, 0.008365, 0.008487, 0.008631, 0.00871, 0.008775, 0.008827, 0.008869, 0.008905", \
            "0.008306, 0.008353, 0.008446, 0.00858, 0.008665, 0.008741, 0.008807, 0.008862, 0.008906", \
            "0.00857, 0.008562, 0.008607, 0.008708, 0.00879, 0.008874, 0.008952, 0.009019, 0.009079", \
            "0.009627, 0.009536, 0.009512, 0.009552, 0.009608, 0.009681, 0.009761, 0.009838, 0.009907");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07565, 0.093162, 0.12128, 0.17993, 0.24741, 0.35878, 0.54513, 0.85566, 1.3732", \
            "0.092987, 0.11033, 0.13842, 0.19719, 0.26477, 0.3762, 0.56258, 0.87312, 1.3906", \
            "0.11052, 0.12784, 0.15592, 0.21477, 0.28245, 0.39396, 0.58039, 0.89097, 1.4085", \
            "0.14264, 0.16066, 0.18878, 0.24763, 0.31531, 0.427, 0.61348, 0.92411, 1.4417", \
            "0.19064, 0.21242, 0.24225, 0.30144, 0.36894, 0.48056, 0.66745, 0.97807, 1.4956", \
            "0.25654, 0.28531, 0.31966, 0.38003, 0.44774, 0.55931, 0.74584, 1.0566, 1.5739", \
            "0.34285, 0.38188, 0.42574, 0.49119, 0.55905, 0.67016, 0.85675, 1.1675, 1.6839", \
            "0.45392, 0.50552, 0.56415, 0.64354, 0.71482, 0.82621, 1.0122, 1.3225, 1.8396");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026649, 0.042574, 0.076912, 0.15825, 0.25435, 0.41365, 0.68045, 1.1252, 1.8663", \
            "0.026738, 0.042734, 0.077008, 0.15828, 0.25438, 0.41367, 0.68047, 1.1252, 1.8663", \
            "0.027058, 0.043021, 0.077095, 0.1583, 0.2544, 0.41368, 0.68048, 1.1252, 1.8664", \
            "0.030679, 0.044994, 0.077663, 0.15837, 0.25441, 0.41376, 0.68049, 1.1252, 1.8664", \
            "0.040797, 0.053556, 0.082359, 0.15979, 0.25489, 0.41376, 0.68065, 1.1253, 1.8664", \
            "0.057805, 0.070489, 0.093543, 0.16457, 0.2573, 0.41514, 0.6812, 1.1255, 1.8666", \
            "0.083403, 0.098847, 0.11754, 0.17707, 0.26356, 0.41802, 0.68338, 1.1269, 1.8675", \
            "0.12094, 0.14096, 0.16001, 0.2078, 0.28263, 0.42723, 0.68778, 1.1305, 1.8699");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13764, 0.15742, 0.18716, 0.24196, 0.30114, 0.39688, 0.556, 0.82046, 1.2607", \
            "0.15034, 0.17008, 0.19977, 0.25456, 0.31374, 0.4095, 0.56862, 0.83308, 1.2733", \
            "0.16462, 0.18431, 0.21394, 0.26872, 0.32792, 0.42369, 0.58284, 0.84731, 1.2875", \
            "0.19437, 0.21394, 0.24349, 0.29829, 0.35754, 0.45337, 0.61254, 0.87705, 1.3173", \
            "0.24841, 0.26893, 0.29932, 0.35446, 0.41369, 0.50959, 0.66898, 0.93352, 1.3738", \
            "0.32303, 0.34593, 0.37803, 0.43505, 0.49573, 0.59277, 0.75213, 1.0168, 1.4573", \
            "0.41893, 0.44684, 0.48326, 0.5426, 0.60333, 0.7001, 0.86095, 1.1277, 1.5683", \
            "0.53847, 0.57369, 0.61862, 0.68516, 0.74787, 0.84494, 1.0048, 1.2705, 1.7131");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03368, 0.04875, 0.076672, 0.13898, 0.21336, 0.33869, 0.55056, 0.90475, 1.4954", \
            "0.033683, 0.048773, 0.076701, 0.13901, 0.21339, 0.33871, 0.55058, 0.90476, 1.4954", \
            "0.033685, 0.048803, 0.076766, 0.13906, 0.21341, 0.33873, 0.5506, 0.90477, 1.4954", \
            "0.03375, 0.048922, 0.076867, 0.13909, 0.21351, 0.33873, 0.55061, 0.90478, 1.4954", \
            "0.039098, 0.053197, 0.079926, 0.14013, 0.21384, 0.33881, 0.55075, 0.90489, 1.4954", \
            "0.051059, 0.063614, 0.087862, 0.14669, 0.21968, 0.34257, 0.55237, 0.90525, 1.4955", \
            "0.070226, 0.083178, 0.10453, 0.15671, 0.22543, 0.34749, 0.55838, 0.91011, 1.4982", \
            "0.098441, 0.11405, 0.13557, 0.18069, 0.24201, 0.35658, 0.56211, 0.91477, 1.5044");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003279, 0.00345, 0.003583, 0.003651, 0.003667, 0.003673, 0.003674, 0.003676, 0.003678", \
            "0.00311, 0.003249, 0.003377, 0.003471, 0.003502, 0.003517, 0.003523, 0.003526, 0.003528", \
            "0.002996, 0.003116, 0.003239, 0.003348, 0.003393, 0.00342, 0.003434, 0.003442, 0.003448", \
            "0.002909, 0.003006, 0.003117, 0.003232, 0.00329, 0.003333, 0.00336, 0.003376, 0.003387", \
            "0.002937, 0.003003, 0.003095, 0.003205, 0.003271, 0.003326, 0.003371, 0.003398, 0.003417", \
            "0.003214, 0.003238, 0.0033, 0.003394, 0.00346, 0.003521, 0.003575, 0.003621, 0.003652", \
            "0.003995, 0.003963, 0.00399, 0.004057, 0.004113, 0.004173, 0.004233, 0.004286, 0.004332", \
            "0.00582, 0.005685, 0.005656, 0.005677, 0.005713, 0.005763, 0.005819, 0.005875, 0.005927");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008022, 0.008145, 0.0083, 0.008439, 0.008501, 0.008549, 0.008588, 0.008621, 0.008652", \
            "0.007891, 0.00801, 0.008158, 0.008298, 0.008363, 0.008412, 0.008452, 0.008486, 0.008517", \
            "0.007834, 0.007945, 0.008084, 0.008223, 0.008291, 0.008345, 0.008388, 0.008424, 0.008457", \
            "0.00779, 0.007882, 0.008006, 0.008146, 0.008223, 0.008287, 0.008338, 0.00838, 0.008416", \
            "0.007833, 0.007893, 0.007993, 0.008127, 0.008212, 0.008287, 0.008352, 0.008403, 0.008446", \
            "0.008081, 0.0081, 0.008165, 0.008279, 0.008363, 0.008445, 0.00852, 0.008586, 0.008638", \
            "0.008765, 0.008725, 0.008743, 0.008819, 0.00889, 0.00897, 0.00905, 0.009124, 0.00919", \
            "0.01038, 0.01025, 0.0102, 0.01022, 0.01027, 0.01033, 0.01041, 0.01048, 0.01055");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07013, 0.085607, 0.113, 0.17156, 0.23904, 0.35041, 0.53677, 0.8473, 1.3648", \
            "0.087504, 0.10279, 0.13013, 0.18882, 0.25641, 0.36784, 0.55422, 0.86476, 1.3823", \
            "0.10514, 0.12031, 0.14761, 0.20636, 0.27403, 0.38555, 0.57199, 0.88256, 1.4001", \
            "0.13628, 0.15192, 0.17915, 0.23786, 0.30555, 0.41718, 0.60371, 0.91432, 1.4319", \
            "0.18202, 0.1995, 0.22746, 0.28644, 0.35393, 0.4655, 0.65215, 0.96276, 1.4803", \
            "0.24469, 0.26637, 0.29665, 0.35564, 0.42333, 0.53494, 0.72155, 1.0318, 1.5488", \
            "0.32601, 0.35464, 0.39135, 0.45257, 0.51985, 0.63096, 0.81762, 1.1282, 1.645", \
            "0.42839, 0.46629, 0.51466, 0.5856, 0.65421, 0.76523, 0.9513, 1.2617, 1.7791");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021935, 0.039308, 0.07556, 0.15801, 0.25431, 0.41364, 0.68045, 1.1251, 1.8663", \
            "0.021981, 0.039359, 0.075592, 0.15802, 0.25433, 0.41366, 0.68046, 1.1252, 1.8663", \
            "0.02218, 0.039469, 0.075611, 0.15805, 0.25433, 0.41368, 0.68048, 1.1252, 1.8664", \
            "0.025099, 0.040949, 0.076062, 0.15809, 0.25441, 0.41369, 0.68049, 1.1252, 1.8664", \
            "0.032134, 0.046252, 0.079063, 0.15921, 0.25486, 0.41373, 0.68065, 1.1252, 1.8664", \
            "0.044873, 0.057719, 0.08614, 0.16231, 0.25693, 0.41514, 0.6812, 1.1255, 1.8666", \
            "0.064638, 0.078813, 0.10334, 0.17061, 0.26114, 0.4178, 0.68338, 1.1268, 1.8675", \
            "0.093753, 0.1119, 0.1374, 0.19415, 0.27526, 0.42529, 0.68777, 1.1305, 1.8699");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12026, 0.13961, 0.16872, 0.22271, 0.28138, 0.37666, 0.53537, 0.79944, 1.2393", \
            "0.13284, 0.15209, 0.18113, 0.23511, 0.2938, 0.3891, 0.54782, 0.8119, 1.2518", \
            "0.14728, 0.16644, 0.19543, 0.24942, 0.30814, 0.40348, 0.56222, 0.82632, 1.2662", \
            "0.17687, 0.19594, 0.22492, 0.279, 0.33777, 0.43317, 0.59196, 0.8561, 1.296", \
            "0.22485, 0.24534, 0.27579, 0.33094, 0.38979, 0.48524, 0.64426, 0.90843, 1.3483", \
            "0.28938, 0.31274, 0.34499, 0.40172, 0.46203, 0.55915, 0.71822, 0.98256, 1.4225", \
            "0.37125, 0.40002, 0.43726, 0.49685, 0.5573, 0.65361, 0.81394, 1.0806, 1.5209", \
            "0.47312, 0.50941, 0.55589, 0.6239, 0.6869, 0.78374, 0.94307, 1.2082, 1.6503");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032106, 0.047097, 0.075004, 0.13738, 0.21188, 0.33735, 0.54937, 0.90366, 1.4944", \
            "0.032109, 0.047139, 0.075075, 0.13742, 0.2119, 0.33737, 0.54938, 0.90367, 1.4944", \
            "0.032144, 0.047211, 0.075146, 0.13748, 0.21193, 0.33738, 0.54939, 0.90368, 1.4944", \
            "0.032681, 0.047639, 0.07542, 0.13757, 0.21205, 0.33742, 0.54946, 0.90369, 1.4944", \
            "0.039098, 0.053197, 0.079926, 0.14008, 0.21307, 0.33771, 0.54958, 0.90382, 1.4944", \
            "0.051059, 0.063614, 0.087862, 0.14663, 0.21968, 0.34244, 0.55224, 0.90419, 1.4947", \
            "0.070226, 0.083178, 0.10453, 0.15671, 0.22543, 0.34707, 0.55801, 0.90977, 1.4982", \
            "0.098441, 0.11405, 0.13557, 0.18069, 0.24201, 0.35658, 0.56211, 0.91391, 1.5041");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003279, 0.00345, 0.003583, 0.003651, 0.003667, 0.003672, 0.003673, 0.003674, 0.003677", \
            "0.00311, 0.003249, 0.003377, 0.00347, 0.003501, 0.003515, 0.003521, 0.003524, 0.003527", \
            "0.002996, 0.003116, 0.003239, 0.003347, 0.003392, 0.003419, 0.003433, 0.003441, 0.003446", \
            "0.002909, 0.003006, 0.003117, 0.003232, 0.00329, 0.003333, 0.003359, 0.003376, 0.003386", \
            "0.002934, 0.003003, 0.003095, 0.003205, 0.003271, 0.003326, 0.003371, 0.003398, 0.003417", \
            "0.0032, 0.003233, 0.003297, 0.003392, 0.003457, 0.003519, 0.003575, 0.00362, 0.003651", \
            "0.003949, 0.003933, 0.003959, 0.004026, 0.004081, 0.004141, 0.004201, 0.004255, 0.0043", \
            "0.005703, 0.005603, 0.005572, 0.005592, 0.005628, 0.005676, 0.005732, 0.005788, 0.00584");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006724, 0.006869, 0.007026, 0.00714, 0.007181, 0.007207, 0.007222, 0.007233, 0.007241", \
            "0.006582, 0.006716, 0.006862, 0.006979, 0.007025, 0.007054, 0.007072, 0.007084, 0.007093", \
            "0.006527, 0.006646, 0.006782, 0.006904, 0.006956, 0.006991, 0.007014, 0.007029, 0.00704", \
            "0.006491, 0.006586, 0.006708, 0.006836, 0.0069, 0.006947, 0.00698, 0.007001, 0.007016", \
            "0.006556, 0.006617, 0.006716, 0.006841, 0.006914, 0.006973, 0.00702, 0.00705, 0.007072", \
            "0.006835, 0.006852, 0.006917, 0.007025, 0.007099, 0.007166, 0.007224, 0.007269, 0.007301", \
            "0.007564, 0.00752, 0.007538, 0.007611, 0.007675, 0.007744, 0.007808, 0.007862, 0.007907", \
            "0.009257, 0.009118, 0.009065, 0.009083, 0.009125, 0.009182, 0.009245, 0.009304, 0.009356");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00300647;
      rise_capacitance : 0.00298934;
      fall_capacitance : 0.00300647;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001435, -0.001435, -0.001434, -0.001434, -0.001433, -0.001432, -0.00143");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001984, 0.001984, 0.001984, 0.001984, 0.001985, 0.001986, 0.001988");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00293701;
      rise_capacitance : 0.00293701;
      fall_capacitance : 0.00288965;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001559, -0.001559, -0.001559, -0.001559, -0.001559, -0.001558, -0.001557");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001656, 0.001602, 0.001594, 0.001587, 0.001583, 0.001581, 0.00158");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00313089;
      rise_capacitance : 0.00313071;
      fall_capacitance : 0.00313089;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003438, -0.0003438, -0.0003437, -0.0003435, -0.0003432, -0.0003425, -0.0003411");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003543, 0.0003544, 0.0003545, 0.0003547, 0.000355, 0.0003558, 0.0003572");
        }
      }
    }
  }
}
