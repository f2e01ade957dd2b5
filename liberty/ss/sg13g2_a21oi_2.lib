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
  cell (sg13g2_a21oi_2) {
    area : 14.5152;
    cell_leakage_power : 858.476;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 352.957;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!Y";
      value : 966.044;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 530.999;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 953.766;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 506.092;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 953.765;
    }
    leakage_power () {
      when : "A1&A2&!B1&!Y";
      value : 2012.42;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 591.768;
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
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055569, 0.089049, 0.14405, 0.26547, 0.40642, 0.63935, 1.0293, 1.6791, 2.762", \
            "0.071365, 0.1049, 0.16044, 0.28242, 0.42362, 0.65674, 1.0468, 1.6966, 2.7796", \
            "0.086237, 0.11958, 0.17519, 0.29741, 0.4388, 0.67205, 1.0622, 1.7121, 2.7951", \
            "0.10802, 0.14685, 0.20248, 0.32487, 0.46646, 0.69993, 1.0902, 1.7403, 2.8234", \
            "0.13671, 0.1882, 0.25445, 0.37829, 0.52017, 0.75385, 1.1444, 1.7947, 2.878", \
            "0.16794, 0.24348, 0.33328, 0.48192, 0.62672, 0.86092, 1.2518, 1.9024, 2.9859", \
            "0.19487, 0.30794, 0.43863, 0.64109, 0.82225, 1.0741, 1.466, 2.1173, 3.2011", \
            "0.22177, 0.38133, 0.56906, 0.8584, 1.1073, 1.4354, 1.8869, 2.5468, 3.6318");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031281, 0.074899, 0.14952, 0.31601, 0.50977, 0.83021, 1.3667, 2.261, 3.7513", \
            "0.031421, 0.074923, 0.14955, 0.31603, 0.50979, 0.83023, 1.3668, 2.261, 3.7513", \
            "0.033607, 0.075068, 0.14957, 0.31606, 0.5098, 0.83024, 1.3668, 2.261, 3.7513", \
            "0.043708, 0.081071, 0.15068, 0.31609, 0.50982, 0.83025, 1.3668, 2.261, 3.7513", \
            "0.063191, 0.10403, 0.16627, 0.3194, 0.50996, 0.83035, 1.3668, 2.261, 3.7513", \
            "0.10188, 0.14985, 0.21709, 0.35278, 0.52579, 0.8324, 1.3671, 2.2612, 3.7515", \
            "0.17463, 0.23399, 0.31358, 0.45912, 0.6125, 0.8834, 1.3811, 2.2613, 3.7519", \
            "0.29721, 0.37354, 0.47756, 0.65522, 0.82754, 1.0862, 1.5171, 2.318, 3.7563");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.046704, 0.072995, 0.11523, 0.20708, 0.31303, 0.48764, 0.77951, 1.2655, 2.0753", \
            "0.060969, 0.087597, 0.13015, 0.22228, 0.32834, 0.50303, 0.79496, 1.281, 2.0908", \
            "0.076588, 0.103, 0.14564, 0.23789, 0.34403, 0.51878, 0.81075, 1.2968, 2.1066", \
            "0.1014, 0.13411, 0.17706, 0.26926, 0.37545, 0.55027, 0.84229, 1.3284, 2.1383", \
            "0.13711, 0.18274, 0.23881, 0.33327, 0.43925, 0.61388, 0.90587, 1.392, 2.2018", \
            "0.18584, 0.25057, 0.33079, 0.45747, 0.56893, 0.7428, 1.0341, 1.5199, 2.3296", \
            "0.25025, 0.34134, 0.45639, 0.63973, 0.79797, 1.0023, 1.2932, 1.7774, 2.5858", \
            "0.33442, 0.46074, 0.62314, 0.88704, 1.1173, 1.4135, 1.7956, 2.2981, 3.1028");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.034229, 0.066066, 0.12003, 0.24008, 0.37961, 0.61017, 0.99597, 1.6387, 2.7096", \
            "0.034366, 0.066081, 0.12005, 0.2401, 0.37962, 0.61018, 0.99598, 1.6387, 2.7096", \
            "0.0395, 0.06737, 0.12013, 0.24015, 0.37965, 0.6102, 0.99599, 1.6387, 2.7096", \
            "0.054664, 0.078996, 0.12433, 0.24021, 0.37966, 0.61021, 0.99602, 1.6387, 2.7096", \
            "0.080797, 0.11229, 0.15137, 0.24927, 0.38082, 0.61042, 0.99604, 1.6388, 2.7096", \
            "0.12308, 0.16849, 0.22038, 0.30528, 0.41279, 0.61846, 0.99643, 1.6391, 2.7099", \
            "0.18885, 0.25684, 0.33293, 0.44699, 0.54695, 0.70823, 1.0317, 1.6408, 2.7101", \
            "0.29163, 0.39313, 0.5076, 0.67618, 0.81612, 0.99669, 1.2541, 1.7561, 2.7299");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006796, 0.007027, 0.00713, 0.007189, 0.00721, 0.007224, 0.007233, 0.00724, 0.007246", \
            "0.006548, 0.006789, 0.006971, 0.007109, 0.007164, 0.007203, 0.007227, 0.007244, 0.007257", \
            "0.006462, 0.00666, 0.006851, 0.007029, 0.00711, 0.007168, 0.007207, 0.007233, 0.007253", \
            "0.006393, 0.006535, 0.006701, 0.006903, 0.007013, 0.0071, 0.007164, 0.007207, 0.007236", \
            "0.006367, 0.006452, 0.006565, 0.006743, 0.00687, 0.006988, 0.007084, 0.007154, 0.007204", \
            "0.006528, 0.006509, 0.00654, 0.006635, 0.006733, 0.00685, 0.006969, 0.007069, 0.007146", \
            "0.007458, 0.00714, 0.006953, 0.006838, 0.006819, 0.006845, 0.006913, 0.007003, 0.007088", \
            "0.01054, 0.00963, 0.008873, 0.008163, 0.007805, 0.007524, 0.007333, 0.007233, 0.007206");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00296, 0.003035, 0.00308, 0.003123, 0.00315, 0.00318, 0.003214, 0.003252, 0.003297", \
            "0.002637, 0.002787, 0.002899, 0.002994, 0.003043, 0.003087, 0.00313, 0.003175, 0.003223", \
            "0.002507, 0.002656, 0.002794, 0.002923, 0.002989, 0.003047, 0.003099, 0.003149, 0.003201", \
            "0.002453, 0.002549, 0.002679, 0.002834, 0.002921, 0.002996, 0.003062, 0.003121, 0.00318", \
            "0.00261, 0.002602, 0.002651, 0.002768, 0.002858, 0.002945, 0.003023, 0.003093, 0.003159", \
            "0.003223, 0.003066, 0.002951, 0.002899, 0.002917, 0.002964, 0.003027, 0.00309, 0.003154", \
            "0.004791, 0.004432, 0.004062, 0.003664, 0.003464, 0.003327, 0.003254, 0.003233, 0.003242", \
            "0.008335, 0.007717, 0.006987, 0.00602, 0.005387, 0.0048, 0.004312, 0.003954, 0.003722");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.067181, 0.10037, 0.15548, 0.27715, 0.41828, 0.65137, 1.0414, 1.6913, 2.7743", \
            "0.083509, 0.11696, 0.17233, 0.29424, 0.43546, 0.66863, 1.0587, 1.7087, 2.7917", \
            "0.0986, 0.13203, 0.1875, 0.30952, 0.45082, 0.68405, 1.0742, 1.7241, 2.8072", \
            "0.12386, 0.15981, 0.21532, 0.33744, 0.47886, 0.71218, 1.1024, 1.7524, 2.8355", \
            "0.15931, 0.20547, 0.26858, 0.39148, 0.5331, 0.76657, 1.1569, 1.807, 2.8901", \
            "0.203, 0.26856, 0.35234, 0.49659, 0.64037, 0.87423, 1.2648, 1.9151, 2.9984", \
            "0.24868, 0.34591, 0.4664, 0.66091, 0.83866, 1.0881, 1.4798, 2.1306, 3.214", \
            "0.2992, 0.43718, 0.61032, 0.88712, 1.13, 1.4537, 1.902, 2.5607, 3.6453");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041682, 0.08577, 0.16075, 0.32765, 0.52171, 0.84246, 1.3793, 2.2739, 3.7645", \
            "0.041709, 0.085783, 0.16077, 0.32767, 0.52172, 0.84247, 1.3793, 2.2739, 3.7646", \
            "0.042514, 0.085821, 0.16077, 0.3277, 0.52175, 0.84249, 1.3793, 2.2739, 3.7646", \
            "0.050943, 0.090085, 0.1614, 0.32771, 0.52176, 0.84253, 1.3793, 2.2739, 3.7646", \
            "0.070107, 0.11097, 0.17492, 0.33035, 0.52184, 0.84267, 1.3794, 2.2739, 3.7646", \
            "0.10854, 0.15615, 0.22357, 0.36164, 0.53645, 0.84449, 1.3798, 2.2739, 3.7647", \
            "0.17881, 0.23947, 0.31936, 0.46561, 0.6202, 0.89369, 1.393, 2.2746, 3.7649", \
            "0.29209, 0.37572, 0.48223, 0.66097, 0.83394, 1.0933, 1.5265, 2.3297, 3.7693");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.053857, 0.079935, 0.12206, 0.21385, 0.31977, 0.49437, 0.78623, 1.2723, 2.082", \
            "0.069808, 0.096195, 0.13854, 0.23051, 0.3365, 0.51115, 0.80304, 1.2891, 2.0989", \
            "0.085079, 0.11144, 0.15394, 0.24602, 0.35209, 0.52678, 0.81871, 1.3048, 2.1146", \
            "0.11114, 0.14111, 0.18403, 0.27632, 0.3825, 0.55729, 0.84928, 1.3354, 2.1452", \
            "0.15049, 0.19026, 0.2422, 0.33692, 0.44337, 0.61828, 0.91042, 1.3966, 2.2065", \
            "0.2045, 0.26228, 0.33422, 0.4529, 0.565, 0.74047, 1.0328, 1.5192, 2.3292", \
            "0.27468, 0.36024, 0.46617, 0.63343, 0.7811, 0.98165, 1.2772, 1.7641, 2.5742", \
            "0.37033, 0.49221, 0.64672, 0.89227, 1.1036, 1.3774, 1.7437, 2.253, 3.0643");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.034202, 0.066059, 0.12003, 0.24008, 0.37961, 0.61017, 0.99597, 1.6387, 2.7096", \
            "0.034034, 0.066075, 0.12005, 0.2401, 0.37962, 0.61018, 0.99598, 1.6387, 2.7096", \
            "0.03597, 0.066335, 0.12008, 0.24012, 0.37964, 0.61019, 0.99599, 1.6387, 2.7096", \
            "0.045368, 0.072682, 0.12222, 0.24018, 0.37967, 0.61021, 0.99602, 1.6387, 2.7096", \
            "0.065724, 0.095615, 0.13952, 0.24589, 0.38045, 0.61033, 0.99608, 1.6388, 2.7096", \
            "0.10457, 0.14165, 0.19075, 0.28494, 0.40279, 0.6164, 0.99646, 1.6391, 2.7099", \
            "0.17125, 0.22292, 0.28589, 0.39288, 0.50085, 0.68108, 1.0226, 1.6404, 2.7103", \
            "0.27344, 0.35193, 0.44412, 0.58613, 0.71409, 0.89824, 1.1869, 1.726, 2.7276");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009879, 0.009938, 0.009978, 0.01002, 0.01005, 0.01008, 0.01012, 0.01016, 0.0102", \
            "0.009793, 0.00989, 0.009969, 0.01005, 0.01009, 0.01013, 0.01017, 0.01022, 0.01026", \
            "0.009745, 0.00984, 0.009933, 0.01003, 0.01008, 0.01013, 0.01018, 0.01023, 0.01028", \
            "0.009698, 0.009781, 0.009874, 0.009987, 0.01006, 0.01012, 0.01018, 0.01023, 0.01028", \
            "0.009675, 0.009738, 0.009814, 0.009926, 0.01001, 0.01008, 0.01016, 0.01022, 0.01028", \
            "0.009787, 0.009796, 0.009829, 0.009901, 0.009966, 0.01004, 0.01012, 0.0102, 0.01027", \
            "0.01052, 0.01036, 0.01023, 0.01014, 0.01012, 0.01013, 0.01017, 0.01022, 0.01028", \
            "0.01317, 0.01262, 0.01207, 0.01147, 0.01114, 0.01087, 0.01067, 0.01055, 0.01049");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00324, 0.003278, 0.003306, 0.003339, 0.003364, 0.003392, 0.003424, 0.003461, 0.003506", \
            "0.003003, 0.003099, 0.00317, 0.003235, 0.003272, 0.003309, 0.003347, 0.003388, 0.003434", \
            "0.002883, 0.002995, 0.003091, 0.003182, 0.003231, 0.003277, 0.003321, 0.003365, 0.003414", \
            "0.002771, 0.002875, 0.002986, 0.003107, 0.003175, 0.003235, 0.00329, 0.003342, 0.003396", \
            "0.002729, 0.002797, 0.00289, 0.00302, 0.003104, 0.003182, 0.003251, 0.003315, 0.003376", \
            "0.002933, 0.002922, 0.002941, 0.003008, 0.003073, 0.003148, 0.003224, 0.003293, 0.00336", \
            "0.003904, 0.003709, 0.003539, 0.003389, 0.003332, 0.003311, 0.003322, 0.003354, 0.003397", \
            "0.006752, 0.006242, 0.005683, 0.005014, 0.004615, 0.004268, 0.003997, 0.003811, 0.003702");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.052459, 0.086745, 0.14259, 0.26479, 0.40611, 0.63934, 1.0295, 1.6794, 2.7625", \
            "0.065456, 0.099584, 0.15576, 0.27853, 0.42018, 0.65365, 1.044, 1.694, 2.7771", \
            "0.080696, 0.11392, 0.16995, 0.29283, 0.43464, 0.66828, 1.0587, 1.7089, 2.7921", \
            "0.10353, 0.144, 0.19931, 0.3219, 0.46379, 0.69759, 1.0882, 1.7385, 2.8218", \
            "0.13472, 0.19104, 0.25954, 0.38189, 0.52343, 0.75703, 1.1477, 1.7981, 2.8816", \
            "0.17486, 0.25378, 0.35082, 0.50358, 0.64536, 0.87813, 1.2681, 1.9183, 3.0017", \
            "0.22531, 0.33352, 0.47026, 0.68834, 0.87708, 1.1239, 1.5121, 2.1607, 3.2431", \
            "0.28757, 0.43329, 0.62117, 0.92913, 1.1997, 1.5495, 2.0041, 2.6514, 3.7304");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041633, 0.085769, 0.16075, 0.32765, 0.52171, 0.84246, 1.3793, 2.2739, 3.7645", \
            "0.041382, 0.085758, 0.16077, 0.32767, 0.52173, 0.84247, 1.3793, 2.2739, 3.7646", \
            "0.046949, 0.08624, 0.16076, 0.3277, 0.52174, 0.84248, 1.3793, 2.2739, 3.7646", \
            "0.063657, 0.097351, 0.16308, 0.32772, 0.52176, 0.8425, 1.3793, 2.2739, 3.7646", \
            "0.089387, 0.13218, 0.18743, 0.33235, 0.52189, 0.84255, 1.3794, 2.2739, 3.7646", \
            "0.13014, 0.18936, 0.25855, 0.3807, 0.5433, 0.84445, 1.3798, 2.274, 3.7647", \
            "0.19318, 0.27693, 0.37436, 0.52477, 0.66283, 0.91363, 1.3952, 2.2748, 3.765", \
            "0.29543, 0.41124, 0.54937, 0.76283, 0.94539, 1.1869, 1.579, 2.3422, 3.7664");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022923, 0.037007, 0.059556, 0.10901, 0.16635, 0.26106, 0.41959, 0.68375, 1.1239", \
            "0.03864, 0.054581, 0.077365, 0.12712, 0.18458, 0.27939, 0.43798, 0.70217, 1.1424", \
            "0.049476, 0.071478, 0.095369, 0.14518, 0.20273, 0.29759, 0.45623, 0.72045, 1.1607", \
            "0.064975, 0.096935, 0.1301, 0.18127, 0.23884, 0.33378, 0.49244, 0.75671, 1.197", \
            "0.085993, 0.13342, 0.18321, 0.25298, 0.31195, 0.40669, 0.56524, 0.8295, 1.2697", \
            "0.1129, 0.18286, 0.25821, 0.36462, 0.44947, 0.55374, 0.71187, 0.97581, 1.4158", \
            "0.14565, 0.24656, 0.35891, 0.52138, 0.65172, 0.81028, 1.0052, 1.2696, 1.7088", \
            "0.18363, 0.32519, 0.48845, 0.732, 0.93151, 1.176, 1.4755, 1.8396, 2.298");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013869, 0.033527, 0.06529, 0.13174, 0.20846, 0.3354, 0.54802, 0.90244, 1.4932", \
            "0.020982, 0.035176, 0.065289, 0.13175, 0.20847, 0.33541, 0.54803, 0.90245, 1.4932", \
            "0.033043, 0.042602, 0.067648, 0.13183, 0.20848, 0.33543, 0.54804, 0.90246, 1.4932", \
            "0.054576, 0.064458, 0.081654, 0.13539, 0.20855, 0.33545, 0.54806, 0.90247, 1.4932", \
            "0.087851, 0.10227, 0.1222, 0.16118, 0.22086, 0.33721, 0.54815, 0.90259, 1.4933", \
            "0.13968, 0.16266, 0.19257, 0.2399, 0.28374, 0.37398, 0.55802, 0.90265, 1.4935", \
            "0.22163, 0.25838, 0.30619, 0.37867, 0.43921, 0.51736, 0.65209, 0.94035, 1.4958", \
            "0.35362, 0.41046, 0.48666, 0.60275, 0.69695, 0.81284, 0.95963, 1.1687, 1.613");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009085, 0.00929, 0.009428, 0.009539, 0.009594, 0.009644, 0.009691, 0.009737, 0.009784", \
            "0.00882, 0.009014, 0.009205, 0.009397, 0.009496, 0.009579, 0.00965, 0.009712, 0.009768", \
            "0.008753, 0.008898, 0.009077, 0.009293, 0.009417, 0.009524, 0.009613, 0.009688, 0.009754", \
            "0.00877, 0.008841, 0.008962, 0.009162, 0.009302, 0.009435, 0.00955, 0.009647, 0.009727", \
            "0.008984, 0.008952, 0.008972, 0.009077, 0.009192, 0.009327, 0.009463, 0.009582, 0.009683", \
            "0.009633, 0.009447, 0.009311, 0.009229, 0.009236, 0.009297, 0.009401, 0.009517, 0.00963", \
            "0.01125, 0.0108, 0.01041, 0.01001, 0.009793, 0.009644, 0.009576, 0.009587, 0.009645", \
            "0.01497, 0.01409, 0.01324, 0.01227, 0.01165, 0.01108, 0.0106, 0.01025, 0.01004");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001018, -0.0006122, -0.0004446, -0.0003567, -0.0003267, -0.000307, -0.0002929, -0.000281, -0.0002683", \
            "-0.001311, -0.00091, -0.0006216, -0.0004208, -0.0003438, -0.0002924, -0.0002577, -0.0002329, -0.0002123", \
            "-0.001382, -0.001074, -0.0007702, -0.0005113, -0.0004008, -0.000324, -0.0002717, -0.0002354, -0.0002075", \
            "-0.001341, -0.00119, -0.0009454, -0.0006542, -0.000505, -0.0003926, -0.0003126, -0.0002572, -0.0002168", \
            "-0.001048, -0.001098, -0.001014, -0.0007966, -0.0006359, -0.0004929, -0.0003817, -0.0003007, -0.0002421", \
            "-0.0002073, -0.0005225, -0.0006948, -0.0007245, -0.0006568, -0.0005498, -0.0004361, -0.0003436, -0.0002712", \
            "0.001747, 0.001106, 0.000573, 6.14e-5, -0.000148, -0.0002544, -0.0002799, -0.0002569, -0.0002226", \
            "0.005968, 0.004896, 0.003858, 0.002663, 0.001932, 0.001271, 0.0007453, 0.0004194, 0.0002197");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.03905, 0.073251, 0.12871, 0.25042, 0.39148, 0.62449, 1.0144, 1.6643, 2.7472", \
            "0.052722, 0.085974, 0.14174, 0.26411, 0.40552, 0.63879, 1.0289, 1.6789, 2.7619", \
            "0.065146, 0.10048, 0.15593, 0.27838, 0.41997, 0.65342, 1.0437, 1.6937, 2.7768", \
            "0.081681, 0.12902, 0.1854, 0.30747, 0.44911, 0.68271, 1.0732, 1.7233, 2.8066", \
            "0.10344, 0.16963, 0.244, 0.36752, 0.50875, 0.74218, 1.1327, 1.783, 2.8663", \
            "0.13106, 0.22289, 0.3284, 0.48797, 0.63081, 0.86331, 1.253, 1.9032, 2.9865", \
            "0.16547, 0.29011, 0.43794, 0.66582, 0.85934, 1.1092, 1.4972, 2.1456, 3.2278", \
            "0.20696, 0.37394, 0.57593, 0.89667, 1.174, 1.5295, 1.9884, 2.6363, 3.7152");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031055, 0.074885, 0.14952, 0.31601, 0.50977, 0.83021, 1.3667, 2.261, 3.7513", \
            "0.033359, 0.074813, 0.14955, 0.31602, 0.50979, 0.83022, 1.3668, 2.261, 3.7513", \
            "0.042819, 0.077198, 0.14952, 0.31604, 0.50981, 0.83024, 1.3668, 2.261, 3.7513", \
            "0.058539, 0.091929, 0.15368, 0.31613, 0.50982, 0.83027, 1.3668, 2.261, 3.7513", \
            "0.082942, 0.12768, 0.18182, 0.32239, 0.50991, 0.83043, 1.3669, 2.261, 3.7513", \
            "0.12079, 0.18331, 0.254, 0.37443, 0.53402, 0.83271, 1.3671, 2.2612, 3.7515", \
            "0.18085, 0.26783, 0.36787, 0.51998, 0.65753, 0.9048, 1.3841, 2.2618, 3.7515", \
            "0.28125, 0.39894, 0.53951, 0.75594, 0.9398, 1.1821, 1.5714, 2.3316, 3.7531");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022688, 0.036782, 0.059311, 0.1087, 0.16597, 0.26057, 0.4189, 0.68276, 1.1225", \
            "0.038292, 0.054348, 0.077114, 0.12681, 0.1842, 0.27889, 0.43729, 0.70118, 1.1409", \
            "0.048973, 0.07118, 0.095117, 0.14487, 0.20234, 0.29709, 0.45553, 0.71946, 1.1592", \
            "0.064187, 0.096465, 0.12976, 0.18095, 0.23845, 0.33327, 0.49175, 0.75571, 1.1955", \
            "0.084673, 0.1326, 0.18264, 0.25256, 0.31151, 0.40611, 0.56452, 0.82849, 1.2683", \
            "0.11056, 0.18136, 0.25714, 0.36388, 0.44882, 0.55321, 0.71108, 0.97476, 1.4144", \
            "0.14116, 0.24363, 0.35677, 0.51985, 0.65045, 0.80921, 1.0043, 1.2685, 1.7073", \
            "0.17411, 0.31906, 0.48393, 0.72871, 0.92883, 1.1738, 1.4737, 1.838, 2.2965");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011044, 0.02827, 0.0578, 0.12377, 0.20057, 0.32758, 0.54025, 0.89471, 1.4855", \
            "0.01777, 0.029959, 0.05783, 0.12378, 0.20058, 0.32759, 0.54026, 0.89472, 1.4855", \
            "0.025926, 0.037369, 0.060324, 0.1238, 0.20059, 0.32762, 0.54029, 0.89473, 1.4855", \
            "0.040012, 0.055986, 0.074394, 0.12735, 0.20062, 0.32769, 0.54029, 0.89477, 1.4855", \
            "0.063468, 0.087714, 0.11245, 0.15319, 0.21329, 0.32953, 0.54048, 0.89488, 1.4855", \
            "0.10136, 0.13965, 0.17755, 0.23034, 0.27587, 0.36628, 0.5502, 0.89513, 1.4857", \
            "0.16267, 0.2225, 0.28283, 0.3642, 0.42861, 0.50954, 0.64397, 0.93246, 1.4881", \
            "0.26481, 0.35522, 0.45028, 0.58015, 0.68036, 0.80073, 0.95088, 1.1609, 1.6051");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006358, 0.006686, 0.006849, 0.006946, 0.00698, 0.007003, 0.007018, 0.007029, 0.007039", \
            "0.006149, 0.006387, 0.006605, 0.006795, 0.006878, 0.006937, 0.006977, 0.007003, 0.007023", \
            "0.006132, 0.006286, 0.006473, 0.006686, 0.006796, 0.006879, 0.006939, 0.006979, 0.007008", \
            "0.006211, 0.006258, 0.006367, 0.006552, 0.006678, 0.006788, 0.006875, 0.006937, 0.00698", \
            "0.006503, 0.006412, 0.006399, 0.006473, 0.006567, 0.006679, 0.006785, 0.006871, 0.006937", \
            "0.007263, 0.006966, 0.006772, 0.00664, 0.006618, 0.006649, 0.006722, 0.006806, 0.006882", \
            "0.009047, 0.008414, 0.007923, 0.007441, 0.00719, 0.007003, 0.0069, 0.006876, 0.006897", \
            "0.013, 0.01184, 0.01084, 0.009745, 0.009079, 0.00846, 0.00793, 0.007536, 0.00729");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001028, -0.0006147, -0.0004453, -0.0003569, -0.0003269, -0.0003071, -0.000293, -0.0002811, -0.0002684", \
            "-0.001319, -0.0009136, -0.000623, -0.0004212, -0.000344, -0.0002925, -0.0002577, -0.000233, -0.0002123", \
            "-0.001387, -0.001077, -0.0007718, -0.0005118, -0.0004011, -0.0003242, -0.0002718, -0.0002355, -0.0002076", \
            "-0.001342, -0.001192, -0.0009469, -0.0006549, -0.0005054, -0.0003928, -0.0003128, -0.0002573, -0.0002169", \
            "-0.001048, -0.001098, -0.001015, -0.0007973, -0.0006364, -0.0004931, -0.0003819, -0.0003008, -0.0002422", \
            "-0.0002363, -0.0005312, -0.0006948, -0.0007247, -0.0006571, -0.00055, -0.0004362, -0.0003437, -0.0002714", \
            "0.001648, 0.001028, 0.0005194, 5.228e-5, -0.000148, -0.0002544, -0.00028, -0.0002569, -0.0002226", \
            "0.005723, 0.004685, 0.003677, 0.002523, 0.00183, 0.001222, 0.0007453, 0.0004194, 0.0002197");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00609964;
      rise_capacitance : 0.00606698;
      fall_capacitance : 0.00609964;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003031, -0.003031, -0.003031, -0.003031, -0.00303, -0.003028, -0.003026");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004035, 0.004035, 0.004035, 0.004036, 0.004036, 0.004037, 0.00404");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00596882;
      rise_capacitance : 0.00596882;
      fall_capacitance : 0.00588672;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003239, -0.003239, -0.003239, -0.003239, -0.003239, -0.003238, -0.003237");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003432, 0.003323, 0.003304, 0.00329, 0.003281, 0.003274, 0.00327");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633594;
      rise_capacitance : 0.00633556;
      fall_capacitance : 0.00633594;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006526, -0.0006524, -0.0006522, -0.0006519, -0.0006513, -0.00065, -0.0006474");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0006726, 0.0006728, 0.000673, 0.0006733, 0.000674, 0.0006755, 0.0006783");
        }
      }
    }
  }
}
