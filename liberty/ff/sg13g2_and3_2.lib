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
  cell (sg13g2_and3_2) {
    area : 12.7008;
    cell_leakage_power : 378.301;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 462.602;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 413.784;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 413.025;
    }
    leakage_power () {
      when : "!A&B&C&!X";
      value : 367.935;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 412.713;
    }
    leakage_power () {
      when : "A&!B&C&!X";
      value : 366.361;
    }
    leakage_power () {
      when : "A&B&!C&!X";
      value : 366.184;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 223.806;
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
      function : "A&B&C";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.071183, 0.084857, 0.10098, 0.12909, 0.15816, 0.20421, 0.28015, 0.40615, 0.61584", \
            "0.08337, 0.09704, 0.11311, 0.14119, 0.17026, 0.21632, 0.29226, 0.41827, 0.62798", \
            "0.096764, 0.11036, 0.12644, 0.15443, 0.18349, 0.22954, 0.3055, 0.43153, 0.64124", \
            "0.12, 0.13419, 0.15073, 0.17895, 0.20805, 0.25414, 0.33, 0.45603, 0.66573", \
            "0.15344, 0.16908, 0.18675, 0.21584, 0.24571, 0.29205, 0.36797, 0.4939, 0.70345", \
            "0.20126, 0.21885, 0.239, 0.27019, 0.30036, 0.34715, 0.42298, 0.54882, 0.75845", \
            "0.27083, 0.29062, 0.31444, 0.35055, 0.38261, 0.43035, 0.50658, 0.63192, 0.84162", \
            "0.37373, 0.39583, 0.42417, 0.46848, 0.5061, 0.55739, 0.63662, 0.76414, 0.976");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018731, 0.028839, 0.043483, 0.075216, 0.11305, 0.1773, 0.28682, 0.47081, 0.77807", \
            "0.018719, 0.028911, 0.043553, 0.07527, 0.1131, 0.17732, 0.28684, 0.47083, 0.77808", \
            "0.018805, 0.029063, 0.043855, 0.075424, 0.1132, 0.17738, 0.28686, 0.47085, 0.77811", \
            "0.022185, 0.031753, 0.045892, 0.076636, 0.11379, 0.17763, 0.28692, 0.47085, 0.77811", \
            "0.028329, 0.037693, 0.050915, 0.080232, 0.11781, 0.18022, 0.28818, 0.47133, 0.77828", \
            "0.037605, 0.047269, 0.060292, 0.087543, 0.12185, 0.18403, 0.29173, 0.4736, 0.77949", \
            "0.052071, 0.062088, 0.076496, 0.10176, 0.13311, 0.19142, 0.29634, 0.47775, 0.78339", \
            "0.075112, 0.085198, 0.10165, 0.12954, 0.15795, 0.21058, 0.31044, 0.48713, 0.7939");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.045148, 0.054792, 0.066333, 0.087721, 0.11107, 0.14906, 0.21236, 0.31768, 0.49311", \
            "0.060611, 0.070158, 0.081646, 0.10307, 0.12644, 0.16447, 0.22779, 0.33313, 0.50857", \
            "0.074384, 0.084359, 0.096035, 0.11745, 0.14086, 0.17887, 0.2422, 0.34756, 0.52301", \
            "0.093722, 0.10499, 0.11765, 0.13984, 0.16343, 0.20134, 0.26459, 0.36993, 0.54534", \
            "0.11928, 0.13237, 0.14669, 0.1701, 0.19452, 0.23271, 0.29604, 0.40111, 0.5764", \
            "0.15097, 0.16633, 0.18343, 0.2096, 0.23461, 0.27356, 0.33736, 0.44241, 0.61742", \
            "0.18676, 0.20468, 0.22555, 0.25684, 0.28446, 0.32482, 0.38953, 0.49485, 0.66867", \
            "0.2201, 0.24072, 0.26621, 0.30549, 0.33882, 0.3836, 0.45119, 0.5606, 0.73595");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010969, 0.018222, 0.029622, 0.055439, 0.086356, 0.13833, 0.22599, 0.37237, 0.61643", \
            "0.011031, 0.01842, 0.029751, 0.055508, 0.086383, 0.13834, 0.22601, 0.37239, 0.61644", \
            "0.01285, 0.019652, 0.030655, 0.055822, 0.086522, 0.13842, 0.22601, 0.37241, 0.61646", \
            "0.016612, 0.023519, 0.033926, 0.057942, 0.087734, 0.13901, 0.22616, 0.37243, 0.61652", \
            "0.022564, 0.029748, 0.0396, 0.06239, 0.091821, 0.14169, 0.22744, 0.3732, 0.6165", \
            "0.031858, 0.039579, 0.049614, 0.070526, 0.097968, 0.14605, 0.23226, 0.37556, 0.6185", \
            "0.046337, 0.054687, 0.066042, 0.085976, 0.11047, 0.15634, 0.23827, 0.38265, 0.62149", \
            "0.069169, 0.078044, 0.091176, 0.11361, 0.13656, 0.17738, 0.25668, 0.39523, 0.6382");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01199, 0.01166, 0.0118, 0.01211, 0.0123, 0.01244, 0.01254, 0.01261, 0.01265", \
            "0.0118, 0.01147, 0.01158, 0.01185, 0.01203, 0.01219, 0.01231, 0.01239, 0.01244", \
            "0.01193, 0.01154, 0.01159, 0.0118, 0.01198, 0.01215, 0.01228, 0.01238, 0.01244", \
            "0.01272, 0.01204, 0.01193, 0.01204, 0.01217, 0.01233, 0.01247, 0.01259, 0.01267", \
            "0.01453, 0.01336, 0.013, 0.01292, 0.01302, 0.01313, 0.01324, 0.01335, 0.01344", \
            "0.01822, 0.01638, 0.0156, 0.01522, 0.01515, 0.01521, 0.01532, 0.01537, 0.01544", \
            "0.0256, 0.02297, 0.02146, 0.02057, 0.02025, 0.0201, 0.02008, 0.02018, 0.02016", \
            "0.04023, 0.03681, 0.03413, 0.03229, 0.03153, 0.03101, 0.03069, 0.03056, 0.03044");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01175, 0.01216, 0.01261, 0.01297, 0.0131, 0.01319, 0.01324, 0.01327, 0.01329", \
            "0.01159, 0.01184, 0.01222, 0.01261, 0.0128, 0.01292, 0.01301, 0.01306, 0.01309", \
            "0.01177, 0.01183, 0.01212, 0.01249, 0.0127, 0.01286, 0.01297, 0.01304, 0.01309", \
            "0.01246, 0.01218, 0.01232, 0.01263, 0.01284, 0.01302, 0.01316, 0.01326, 0.01332", \
            "0.0142, 0.0134, 0.01329, 0.01344, 0.01363, 0.01382, 0.01397, 0.01408, 0.01416", \
            "0.01794, 0.01641, 0.01587, 0.01573, 0.0158, 0.01596, 0.01622, 0.01629, 0.01636", \
            "0.0255, 0.02313, 0.02179, 0.02113, 0.02097, 0.02096, 0.02108, 0.02132, 0.02144", \
            "0.04033, 0.03716, 0.0346, 0.03289, 0.03229, 0.03194, 0.03179, 0.03182, 0.03179");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.078908, 0.092583, 0.10871, 0.13682, 0.1659, 0.21195, 0.28788, 0.41388, 0.62357", \
            "0.090467, 0.10415, 0.12023, 0.14833, 0.17739, 0.22345, 0.29939, 0.4254, 0.63509", \
            "0.10196, 0.1156, 0.13171, 0.15972, 0.18879, 0.23483, 0.31079, 0.4368, 0.6465", \
            "0.12192, 0.13616, 0.15276, 0.18102, 0.21019, 0.25628, 0.33219, 0.45818, 0.66789", \
            "0.15187, 0.16735, 0.18515, 0.21459, 0.24454, 0.29087, 0.36684, 0.49279, 0.70236", \
            "0.19592, 0.21334, 0.23345, 0.26523, 0.29588, 0.34271, 0.41806, 0.54439, 0.75412", \
            "0.26104, 0.2808, 0.30452, 0.34099, 0.3739, 0.42241, 0.49877, 0.62434, 0.83349", \
            "0.35581, 0.37803, 0.40622, 0.45047, 0.48869, 0.54131, 0.62207, 0.75076, 0.96233");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018731, 0.02884, 0.043475, 0.075212, 0.11305, 0.1773, 0.28682, 0.47081, 0.77807", \
            "0.018722, 0.028891, 0.043576, 0.075298, 0.11308, 0.17734, 0.28684, 0.47082, 0.77809", \
            "0.018768, 0.028977, 0.043857, 0.07537, 0.11324, 0.17738, 0.28688, 0.47084, 0.7781", \
            "0.021179, 0.031172, 0.045587, 0.076376, 0.11381, 0.17761, 0.28691, 0.47085, 0.77811", \
            "0.025852, 0.03588, 0.049902, 0.080066, 0.11734, 0.18, 0.28802, 0.47128, 0.77828", \
            "0.034063, 0.044356, 0.058346, 0.086588, 0.12226, 0.18379, 0.29108, 0.47334, 0.77908", \
            "0.047071, 0.057842, 0.073059, 0.10041, 0.13281, 0.19205, 0.29473, 0.47769, 0.78327", \
            "0.067428, 0.078452, 0.095707, 0.12543, 0.15606, 0.21044, 0.31141, 0.48972, 0.79413");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.049038, 0.058879, 0.070603, 0.092201, 0.11566, 0.15376, 0.21713, 0.32252, 0.49801", \
            "0.064589, 0.074368, 0.08604, 0.10765, 0.13115, 0.16926, 0.23266, 0.33806, 0.51356", \
            "0.0793, 0.089228, 0.10099, 0.12263, 0.1461, 0.18424, 0.24765, 0.35306, 0.52857", \
            "0.10082, 0.112, 0.12461, 0.14681, 0.17047, 0.20855, 0.27193, 0.37732, 0.55282", \
            "0.12966, 0.14266, 0.15684, 0.18016, 0.20454, 0.24317, 0.30637, 0.41158, 0.58688", \
            "0.16619, 0.18149, 0.19825, 0.22409, 0.24906, 0.28801, 0.35181, 0.45671, 0.63182", \
            "0.20988, 0.22775, 0.24808, 0.27841, 0.30549, 0.34565, 0.41004, 0.51585, 0.68907", \
            "0.25769, 0.27832, 0.30304, 0.34059, 0.3723, 0.41585, 0.48261, 0.59043, 0.76658");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01147, 0.018761, 0.030104, 0.055849, 0.086703, 0.1386, 0.2262, 0.37255, 0.61658", \
            "0.011497, 0.018945, 0.030322, 0.055932, 0.086757, 0.13864, 0.22622, 0.37257, 0.61659", \
            "0.012702, 0.019703, 0.030953, 0.056131, 0.086831, 0.13867, 0.22625, 0.3726, 0.6166", \
            "0.016296, 0.023143, 0.033735, 0.058103, 0.088096, 0.13901, 0.22642, 0.37262, 0.61665", \
            "0.022053, 0.029152, 0.039042, 0.061865, 0.091777, 0.1413, 0.22771, 0.37311, 0.61692", \
            "0.03079, 0.038413, 0.048391, 0.069458, 0.097093, 0.14613, 0.23119, 0.37471, 0.61832", \
            "0.043989, 0.052293, 0.063223, 0.083266, 0.10816, 0.15387, 0.23775, 0.38166, 0.62144", \
            "0.064516, 0.073369, 0.085928, 0.10732, 0.13033, 0.17129, 0.2513, 0.39237, 0.63067");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01214, 0.01182, 0.01196, 0.01228, 0.01246, 0.01261, 0.01271, 0.01277, 0.01281", \
            "0.01194, 0.01162, 0.01174, 0.01203, 0.01222, 0.01237, 0.01248, 0.01255, 0.0126", \
            "0.01194, 0.01157, 0.01165, 0.0119, 0.01208, 0.01225, 0.01237, 0.01246, 0.01251", \
            "0.01235, 0.01178, 0.01173, 0.0119, 0.01206, 0.01222, 0.01236, 0.01246, 0.01253", \
            "0.01361, 0.01265, 0.01239, 0.01238, 0.01252, 0.01265, 0.01278, 0.01288, 0.01296", \
            "0.01676, 0.01519, 0.01456, 0.01428, 0.01426, 0.01435, 0.01448, 0.01455, 0.01462", \
            "0.02358, 0.02123, 0.01997, 0.01924, 0.01899, 0.0189, 0.01893, 0.01907, 0.01904", \
            "0.03729, 0.03413, 0.03183, 0.03029, 0.02965, 0.02923, 0.029, 0.02894, 0.02884");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01438, 0.0147, 0.01513, 0.01552, 0.01569, 0.0158, 0.01589, 0.01595, 0.01599", \
            "0.01423, 0.01445, 0.01481, 0.01522, 0.01542, 0.01557, 0.01568, 0.01575, 0.01581", \
            "0.01439, 0.01444, 0.01473, 0.01511, 0.01533, 0.01551, 0.01564, 0.01574, 0.01581", \
            "0.01507, 0.01481, 0.01494, 0.01526, 0.01547, 0.01567, 0.01583, 0.01595, 0.01603", \
            "0.01678, 0.01601, 0.0159, 0.01605, 0.01626, 0.01647, 0.01663, 0.01676, 0.01687", \
            "0.02045, 0.019, 0.01848, 0.01835, 0.01842, 0.0186, 0.01881, 0.01892, 0.01902", \
            "0.02782, 0.02556, 0.02433, 0.0237, 0.02355, 0.02355, 0.02368, 0.02398, 0.024", \
            "0.0422, 0.03913, 0.03677, 0.03522, 0.03465, 0.03432, 0.03421, 0.03431, 0.03451");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.082252, 0.095929, 0.11205, 0.14017, 0.16924, 0.21529, 0.29123, 0.41722, 0.62691", \
            "0.093355, 0.10704, 0.12314, 0.15124, 0.18032, 0.22636, 0.3023, 0.4283, 0.638", \
            "0.10325, 0.11691, 0.13306, 0.16107, 0.19013, 0.23621, 0.31214, 0.43814, 0.64784", \
            "0.11989, 0.13402, 0.15055, 0.17883, 0.20797, 0.25409, 0.32996, 0.45597, 0.66567", \
            "0.14467, 0.15983, 0.17744, 0.2069, 0.23687, 0.28311, 0.35918, 0.485, 0.69462", \
            "0.18057, 0.19754, 0.21728, 0.24913, 0.27993, 0.32697, 0.40245, 0.5285, 0.73821", \
            "0.23296, 0.25241, 0.27573, 0.31224, 0.34566, 0.39489, 0.47212, 0.59824, 0.80723", \
            "0.308, 0.33011, 0.35798, 0.40213, 0.44091, 0.49485, 0.5767, 0.70753, 0.91882");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018727, 0.028833, 0.043478, 0.075209, 0.11305, 0.1773, 0.28682, 0.47081, 0.77807", \
            "0.018719, 0.028894, 0.043591, 0.075249, 0.11309, 0.17732, 0.28685, 0.47083, 0.77808", \
            "0.018738, 0.028984, 0.043706, 0.075388, 0.11323, 0.17735, 0.28686, 0.47084, 0.7781", \
            "0.020445, 0.030552, 0.045036, 0.076152, 0.11355, 0.17753, 0.2869, 0.47085, 0.77811", \
            "0.023851, 0.034166, 0.048653, 0.079471, 0.11674, 0.17975, 0.28805, 0.47103, 0.77817", \
            "0.030863, 0.041463, 0.056108, 0.085808, 0.1212, 0.18315, 0.29001, 0.47329, 0.77928", \
            "0.043096, 0.054271, 0.070021, 0.098915, 0.13287, 0.19174, 0.29675, 0.47849, 0.78329", \
            "0.062194, 0.073816, 0.091665, 0.12285, 0.15549, 0.21267, 0.31416, 0.49249, 0.79287");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.051661, 0.061757, 0.073725, 0.09563, 0.11929, 0.15757, 0.2211, 0.32661, 0.5022", \
            "0.067328, 0.077369, 0.089281, 0.11119, 0.13486, 0.17316, 0.23671, 0.34224, 0.51783", \
            "0.082682, 0.09269, 0.10463, 0.12651, 0.15017, 0.18848, 0.25205, 0.35758, 0.53319", \
            "0.10598, 0.11718, 0.12983, 0.1521, 0.1759, 0.21416, 0.27772, 0.38322, 0.55882", \
            "0.13764, 0.15059, 0.16474, 0.18809, 0.21269, 0.25129, 0.31454, 0.41994, 0.59541", \
            "0.1786, 0.19379, 0.21042, 0.23617, 0.26123, 0.30041, 0.36387, 0.46913, 0.64432", \
            "0.22991, 0.24765, 0.26768, 0.29758, 0.32444, 0.36438, 0.42943, 0.53375, 0.70755", \
            "0.29242, 0.31291, 0.33713, 0.37365, 0.40478, 0.44784, 0.51417, 0.62319, 0.80072");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.012029, 0.019384, 0.030748, 0.056501, 0.087313, 0.13915, 0.22665, 0.37291, 0.61686", \
            "0.01202, 0.019511, 0.030911, 0.056563, 0.087329, 0.13916, 0.22668, 0.37292, 0.61687", \
            "0.012753, 0.019884, 0.031257, 0.056759, 0.08743, 0.13921, 0.2267, 0.37293, 0.61688", \
            "0.016233, 0.023162, 0.033692, 0.058195, 0.088358, 0.13941, 0.22676, 0.37299, 0.6169", \
            "0.021816, 0.028913, 0.038913, 0.061706, 0.091813, 0.14214, 0.22808, 0.37365, 0.61717", \
            "0.030262, 0.037868, 0.047831, 0.069149, 0.096485, 0.1461, 0.23189, 0.37547, 0.61801", \
            "0.042679, 0.050956, 0.061675, 0.081771, 0.10694, 0.15393, 0.23745, 0.37938, 0.62068", \
            "0.061503, 0.070406, 0.082755, 0.1038, 0.1266, 0.16858, 0.25059, 0.39209, 0.63096");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01214, 0.01182, 0.01196, 0.01228, 0.01247, 0.01262, 0.01271, 0.01278, 0.01281", \
            "0.01194, 0.01162, 0.01174, 0.01204, 0.01223, 0.01239, 0.01249, 0.01256, 0.0126", \
            "0.01189, 0.01154, 0.01165, 0.01192, 0.01211, 0.01226, 0.01238, 0.01246, 0.01251", \
            "0.01212, 0.01162, 0.01164, 0.01186, 0.01203, 0.01219, 0.01231, 0.0124, 0.01246", \
            "0.01297, 0.01218, 0.01202, 0.0121, 0.01229, 0.01243, 0.01256, 0.01266, 0.01273", \
            "0.01564, 0.01431, 0.01383, 0.01367, 0.01371, 0.01382, 0.01395, 0.01404, 0.01411", \
            "0.02233, 0.02023, 0.01917, 0.01856, 0.01838, 0.01834, 0.01835, 0.0184, 0.0185", \
            "0.03632, 0.03338, 0.03136, 0.03, 0.02945, 0.02909, 0.02892, 0.02881, 0.02884");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01617, 0.01642, 0.01684, 0.01725, 0.01744, 0.01759, 0.0177, 0.01779, 0.01786", \
            "0.01605, 0.01624, 0.01659, 0.01701, 0.01723, 0.01741, 0.01754, 0.01764, 0.01772", \
            "0.01621, 0.01625, 0.01653, 0.01693, 0.01716, 0.01736, 0.01752, 0.01764, 0.01774", \
            "0.01689, 0.01663, 0.01676, 0.01708, 0.01732, 0.01753, 0.01771, 0.01786, 0.01797", \
            "0.01859, 0.01785, 0.01774, 0.01789, 0.01812, 0.01835, 0.01852, 0.01868, 0.01881", \
            "0.02228, 0.02087, 0.02037, 0.02025, 0.02033, 0.02049, 0.02069, 0.02085, 0.02099", \
            "0.0297, 0.02752, 0.02635, 0.02576, 0.02562, 0.02563, 0.02575, 0.02598, 0.02603", \
            "0.04427, 0.04131, 0.0391, 0.03767, 0.03715, 0.03685, 0.03675, 0.03677, 0.0373");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316592;
      rise_capacitance : 0.00316568;
      fall_capacitance : 0.00316592;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002164, -0.002164, -0.002164, -0.002164, -0.002163, -0.002162, -0.00216");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002867, 0.002867, 0.002867, 0.002867, 0.002867, 0.002868, 0.00287");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311942;
      rise_capacitance : 0.00311942;
      fall_capacitance : 0.00305942;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.002219, -0.002219, -0.002218");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002224, 0.002224, 0.002224, 0.002225");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311322;
      rise_capacitance : 0.00311322;
      fall_capacitance : 0.00304636;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.002219, -0.002219, -0.002218");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002224, 0.002224, 0.002224, 0.002225");
        }
      }
    }
  }
}
