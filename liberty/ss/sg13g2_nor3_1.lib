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
  cell (sg13g2_nor3_1) {
    area : 9.072;
    cell_leakage_power : 434.442;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 420.019;
    }
    leakage_power () {
      when : "!A&!B&C&!Y";
      value : 483.174;
    }
    leakage_power () {
      when : "!A&B&!C&!Y";
      value : 628.463;
    }
    leakage_power () {
      when : "!A&B&C&!Y";
      value : 246.676;
    }
    leakage_power () {
      when : "A&!B&!C&!Y";
      value : 804.868;
    }
    leakage_power () {
      when : "A&!B&C&!Y";
      value : 250.56;
    }
    leakage_power () {
      when : "A&B&!C&!Y";
      value : 438.491;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 203.286;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12348, 0.16605, 0.24956, 0.43442, 0.64904, 1.0037, 1.5973, 2.5866, 4.2353", \
            "0.13833, 0.18104, 0.26509, 0.45065, 0.66565, 1.0206, 1.6144, 2.6038, 4.2526", \
            "0.15249, 0.19503, 0.27907, 0.46487, 0.68012, 1.0353, 1.6293, 2.6188, 4.2676", \
            "0.17787, 0.22017, 0.30398, 0.48983, 0.70525, 1.0607, 1.655, 2.6447, 4.2937", \
            "0.21751, 0.26444, 0.34893, 0.53455, 0.74996, 1.1056, 1.7002, 2.6902, 4.3395", \
            "0.26929, 0.32693, 0.4261, 0.61864, 0.834, 1.1896, 1.7844, 2.7747, 4.4242", \
            "0.32676, 0.40669, 0.53472, 0.76506, 0.99743, 1.3544, 1.9492, 2.9397, 4.5895", \
            "0.38258, 0.49799, 0.67643, 0.97654, 1.26, 1.668, 2.2799, 3.2702, 4.9197");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087386, 0.14359, 0.25568, 0.50565, 0.79652, 1.2775, 2.0828, 3.425, 5.662", \
            "0.087417, 0.14359, 0.25569, 0.50567, 0.79654, 1.2775, 2.0829, 3.425, 5.662", \
            "0.087449, 0.1436, 0.25569, 0.50568, 0.79656, 1.2775, 2.0829, 3.4251, 5.662", \
            "0.088834, 0.14381, 0.25569, 0.50567, 0.79656, 1.2775, 2.0829, 3.4251, 5.662", \
            "0.10363, 0.15377, 0.25954, 0.50568, 0.79656, 1.2776, 2.0829, 3.4251, 5.662", \
            "0.13469, 0.18838, 0.28894, 0.5185, 0.79939, 1.2776, 2.0829, 3.4252, 5.662", \
            "0.20325, 0.26113, 0.36724, 0.58782, 0.84459, 1.296, 2.0838, 3.4252, 5.6622", \
            "0.34074, 0.40533, 0.52146, 0.75393, 1.0085, 1.4191, 2.1501, 3.4386, 5.6621");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036932, 0.049446, 0.072685, 0.1219, 0.1778, 0.2693, 0.42167, 0.67488, 1.0963", \
            "0.055173, 0.067341, 0.090479, 0.1397, 0.19563, 0.28716, 0.43953, 0.69275, 1.1142", \
            "0.073725, 0.085868, 0.10865, 0.15781, 0.21374, 0.30528, 0.45766, 0.71089, 1.1323", \
            "0.10283, 0.1198, 0.14537, 0.19405, 0.24993, 0.34145, 0.49384, 0.74707, 1.1685", \
            "0.14555, 0.1704, 0.20803, 0.26743, 0.32308, 0.41448, 0.56664, 0.81982, 1.2412", \
            "0.20473, 0.24166, 0.29831, 0.38802, 0.46426, 0.56163, 0.71351, 0.96619, 1.3873", \
            "0.28197, 0.33646, 0.42161, 0.55853, 0.67529, 0.82213, 1.0069, 1.2602, 1.6804", \
            "0.37761, 0.45632, 0.58182, 0.78845, 0.96752, 1.194, 1.4778, 1.8278, 2.2694");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031084, 0.046014, 0.074839, 0.13826, 0.21187, 0.33358, 0.53733, 0.87678, 1.4424", \
            "0.031166, 0.04533, 0.07454, 0.13821, 0.21187, 0.3336, 0.53734, 0.87679, 1.4424", \
            "0.036936, 0.048604, 0.074886, 0.1382, 0.21188, 0.33361, 0.53735, 0.8768, 1.4424", \
            "0.053705, 0.063808, 0.084106, 0.13976, 0.21186, 0.33364, 0.53736, 0.87681, 1.4424", \
            "0.083139, 0.097603, 0.11897, 0.16105, 0.22149, 0.3346, 0.53761, 0.87695, 1.4424", \
            "0.13247, 0.15459, 0.18613, 0.23467, 0.27925, 0.36821, 0.54611, 0.87719, 1.4426", \
            "0.21215, 0.24745, 0.29701, 0.37018, 0.43081, 0.50825, 0.63907, 0.91422, 1.4445", \
            "0.33793, 0.39458, 0.47472, 0.59149, 0.68499, 0.79965, 0.9442, 1.1449, 1.5649");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006767, 0.006818, 0.006859, 0.006885, 0.006872, 0.006713, 0.00607, 0.004354, 0.0007378", \
            "0.006593, 0.006651, 0.006717, 0.006775, 0.00678, 0.006638, 0.006013, 0.004316, 0.0007159", \
            "0.006517, 0.006567, 0.006633, 0.006704, 0.006719, 0.006592, 0.005985, 0.004307, 0.0007256", \
            "0.006443, 0.006483, 0.006539, 0.006612, 0.00664, 0.006535, 0.005963, 0.004326, 0.0007822", \
            "0.006381, 0.006411, 0.006455, 0.006517, 0.00655, 0.006474, 0.005963, 0.004408, 0.0009453", \
            "0.00635, 0.006368, 0.006396, 0.00644, 0.00647, 0.006424, 0.006008, 0.004604, 0.001304", \
            "0.006506, 0.006473, 0.006452, 0.006448, 0.006455, 0.006428, 0.006137, 0.004985, 0.001997", \
            "0.007526, 0.00731, 0.007084, 0.006874, 0.00677, 0.006676, 0.006471, 0.00566, 0.003213");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00211, 0.002121, 0.002134, 0.002153, 0.002169, 0.002189, 0.002213, 0.00224, 0.002271", \
            "0.002057, 0.002085, 0.002114, 0.002147, 0.002169, 0.002193, 0.002219, 0.002248, 0.002279", \
            "0.002023, 0.00206, 0.002102, 0.002147, 0.002175, 0.002203, 0.002232, 0.002263, 0.002295", \
            "0.001996, 0.002032, 0.002082, 0.002141, 0.002177, 0.002212, 0.002246, 0.00228, 0.002314", \
            "0.00204, 0.002054, 0.002087, 0.002141, 0.002181, 0.002221, 0.00226, 0.002297, 0.002333", \
            "0.002292, 0.002257, 0.002227, 0.002223, 0.002238, 0.002263, 0.002293, 0.002326, 0.00236", \
            "0.003018, 0.002907, 0.002762, 0.002603, 0.002524, 0.00247, 0.00244, 0.00243, 0.002435", \
            "0.004756, 0.004542, 0.004225, 0.003787, 0.003495, 0.003225, 0.003, 0.00283, 0.002713");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11425, 0.15681, 0.24033, 0.42518, 0.6398, 0.99445, 1.5881, 2.5773, 4.226", \
            "0.12668, 0.16939, 0.25344, 0.43899, 0.65399, 1.0089, 1.6028, 2.5922, 4.2409", \
            "0.14022, 0.18275, 0.26678, 0.45259, 0.66781, 1.023, 1.617, 2.6065, 4.2553", \
            "0.16572, 0.20809, 0.2919, 0.47775, 0.69316, 1.0486, 1.6429, 2.6326, 4.2816", \
            "0.20464, 0.25543, 0.34144, 0.52716, 0.7426, 1.0982, 1.6928, 2.6828, 4.332", \
            "0.25504, 0.32288, 0.43093, 0.62646, 0.84202, 1.1977, 1.7925, 2.7828, 4.4323", \
            "0.3139, 0.40971, 0.55744, 0.8054, 1.0413, 1.3978, 1.9928, 2.9832, 4.633", \
            "0.39427, 0.52351, 0.72565, 1.0619, 1.3669, 1.7862, 2.3958, 3.3864, 5.036");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087385, 0.14359, 0.25568, 0.50565, 0.79652, 1.2775, 2.0828, 3.425, 5.662", \
            "0.087415, 0.14359, 0.25569, 0.50567, 0.79654, 1.2775, 2.0829, 3.425, 5.662", \
            "0.087514, 0.14361, 0.25569, 0.50569, 0.79655, 1.2775, 2.0829, 3.425, 5.662", \
            "0.092128, 0.14453, 0.25572, 0.50567, 0.79657, 1.2776, 2.0829, 3.4251, 5.662", \
            "0.11593, 0.16224, 0.26291, 0.5057, 0.79657, 1.2776, 2.0829, 3.4251, 5.662", \
            "0.16095, 0.21302, 0.30592, 0.52367, 0.79995, 1.2775, 2.0829, 3.4252, 5.6621", \
            "0.24395, 0.30547, 0.41033, 0.61512, 0.85769, 1.298, 2.083, 3.4252, 5.6622", \
            "0.37566, 0.45415, 0.58595, 0.82441, 1.0664, 1.4504, 2.1574, 3.435, 5.6622");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036317, 0.047781, 0.069712, 0.1175, 0.17261, 0.26343, 0.41521, 0.66795, 1.089", \
            "0.053969, 0.065535, 0.087638, 0.13556, 0.19074, 0.2816, 0.43342, 0.68617, 1.1072", \
            "0.071137, 0.083596, 0.1057, 0.15368, 0.20889, 0.2998, 0.45163, 0.70441, 1.1255", \
            "0.097155, 0.11517, 0.14176, 0.18987, 0.24507, 0.33599, 0.48785, 0.74064, 1.1617", \
            "0.1344, 0.16128, 0.20108, 0.26253, 0.31814, 0.40896, 0.56061, 0.81338, 1.2344", \
            "0.18449, 0.22492, 0.28548, 0.37911, 0.45736, 0.55597, 0.70743, 0.95973, 1.3805", \
            "0.24741, 0.30749, 0.39905, 0.5427, 0.66314, 0.81301, 1, 1.2536, 1.6736", \
            "0.32063, 0.40797, 0.54359, 0.76115, 0.9464, 1.1781, 1.4661, 1.8193, 2.2625");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02618, 0.040399, 0.068742, 0.132, 0.2056, 0.32727, 0.53092, 0.87023, 1.4356", \
            "0.027213, 0.040507, 0.06877, 0.13201, 0.20561, 0.32729, 0.53093, 0.87024, 1.4356", \
            "0.033871, 0.044578, 0.069681, 0.13204, 0.20563, 0.32731, 0.53095, 0.87024, 1.4356", \
            "0.050641, 0.061051, 0.080182, 0.13436, 0.20568, 0.32738, 0.53101, 0.87026, 1.4357", \
            "0.079764, 0.094685, 0.11642, 0.15732, 0.21653, 0.3285, 0.53122, 0.87038, 1.4357", \
            "0.12829, 0.15135, 0.18358, 0.23247, 0.27651, 0.3638, 0.5403, 0.87038, 1.4358", \
            "0.20621, 0.24324, 0.29418, 0.36807, 0.42882, 0.50634, 0.63518, 0.90854, 1.4381", \
            "0.32989, 0.3892, 0.47146, 0.5895, 0.68327, 0.79789, 0.94224, 1.1419, 1.5596");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005227, 0.005278, 0.005319, 0.005345, 0.005332, 0.005176, 0.004539, 0.002831, -0.0007779", \
            "0.005104, 0.005162, 0.005227, 0.005286, 0.005291, 0.005153, 0.004535, 0.002847, -0.0007421", \
            "0.005053, 0.005103, 0.005167, 0.005239, 0.005255, 0.005131, 0.004531, 0.002865, -0.0007069", \
            "0.005002, 0.005042, 0.005097, 0.005171, 0.005199, 0.005097, 0.004532, 0.002905, -0.0006285", \
            "0.004962, 0.004991, 0.005033, 0.005094, 0.005127, 0.005053, 0.004546, 0.002996, -0.0004605", \
            "0.004985, 0.00499, 0.005007, 0.005043, 0.005068, 0.005018, 0.004596, 0.003184, -0.0001232", \
            "0.005318, 0.005241, 0.005175, 0.005128, 0.005113, 0.005062, 0.004743, 0.003551, 0.0005192", \
            "0.006654, 0.006375, 0.006068, 0.005758, 0.00559, 0.005435, 0.00516, 0.004253, 0.001687");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001571, 0.001596, 0.001616, 0.001635, 0.001646, 0.001657, 0.00167, 0.001685, 0.0017", \
            "0.001546, 0.001609, 0.001668, 0.001717, 0.00174, 0.001761, 0.00178, 0.001798, 0.001816", \
            "0.001504, 0.001577, 0.001656, 0.001728, 0.001763, 0.001792, 0.001816, 0.001838, 0.001858", \
            "0.001465, 0.001531, 0.001619, 0.001713, 0.001763, 0.001805, 0.001838, 0.001866, 0.00189", \
            "0.001507, 0.001534, 0.001594, 0.001687, 0.001747, 0.0018, 0.001845, 0.001881, 0.00191", \
            "0.001773, 0.001734, 0.001712, 0.001733, 0.001769, 0.001813, 0.001857, 0.001895, 0.001928", \
            "0.002515, 0.00239, 0.002235, 0.002079, 0.002013, 0.001978, 0.001967, 0.001971, 0.001983", \
            "0.004239, 0.004008, 0.003673, 0.003226, 0.002939, 0.002681, 0.002476, 0.002328, 0.002228");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.085366, 0.12892, 0.2132, 0.39855, 0.61336, 0.96814, 1.5618, 2.5512, 4.1999", \
            "0.094412, 0.13789, 0.22289, 0.40936, 0.62478, 0.98002, 1.5741, 2.5636, 4.2124", \
            "0.10695, 0.14978, 0.23454, 0.42128, 0.63703, 0.99259, 1.5869, 2.5766, 4.2256", \
            "0.13365, 0.17602, 0.25985, 0.44627, 0.66218, 1.0181, 1.6127, 2.6027, 4.2519", \
            "0.17128, 0.22724, 0.31418, 0.49911, 0.71451, 1.0704, 1.6652, 2.6555, 4.305", \
            "0.22109, 0.29752, 0.41424, 0.6096, 0.82332, 1.1779, 1.7722, 2.7622, 4.4118", \
            "0.28649, 0.38912, 0.5489, 0.81176, 1.0476, 1.3988, 1.9903, 2.9787, 4.6272", \
            "0.37459, 0.50985, 0.72384, 1.0841, 1.4082, 1.8383, 2.437, 3.4194, 5.0636");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087201, 0.14356, 0.25568, 0.50565, 0.79652, 1.2775, 2.0828, 3.425, 5.662", \
            "0.086708, 0.14349, 0.25569, 0.50567, 0.79654, 1.2775, 2.0829, 3.425, 5.662", \
            "0.087446, 0.1431, 0.25568, 0.50568, 0.79655, 1.2775, 2.0829, 3.4251, 5.662", \
            "0.1007, 0.14808, 0.25525, 0.50568, 0.79656, 1.2776, 2.0829, 3.4251, 5.662", \
            "0.13323, 0.17763, 0.2688, 0.50536, 0.79658, 1.2776, 2.0829, 3.4251, 5.662", \
            "0.18175, 0.2397, 0.33088, 0.53247, 0.80097, 1.2775, 2.0829, 3.4251, 5.6621", \
            "0.25741, 0.33437, 0.45321, 0.65522, 0.88135, 1.3043, 2.0829, 3.4252, 5.6622", \
            "0.37757, 0.47895, 0.63874, 0.90464, 1.1483, 1.5085, 2.1811, 3.4349, 5.6622");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030645, 0.04182, 0.063305, 0.11057, 0.16538, 0.25593, 0.4075, 0.66006, 1.081", \
            "0.048301, 0.059588, 0.081337, 0.12885, 0.18378, 0.27442, 0.42604, 0.67863, 1.0996", \
            "0.062767, 0.07736, 0.099392, 0.14701, 0.20198, 0.29268, 0.44433, 0.69696, 1.1179", \
            "0.083769, 0.10517, 0.1347, 0.18314, 0.23815, 0.32887, 0.48058, 0.73323, 1.1542", \
            "0.11263, 0.14487, 0.18953, 0.25495, 0.31112, 0.40182, 0.55335, 0.80598, 1.2269", \
            "0.14957, 0.19813, 0.26637, 0.36666, 0.44807, 0.5487, 0.70004, 0.95229, 1.373", \
            "0.19295, 0.26484, 0.36795, 0.52214, 0.64781, 0.80177, 0.99176, 1.2461, 1.666", \
            "0.23731, 0.34144, 0.49391, 0.72747, 0.92104, 1.1595, 1.4528, 1.8097, 2.2547");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019744, 0.033871, 0.062122, 0.12523, 0.19871, 0.32022, 0.52369, 0.8628, 1.428", \
            "0.02271, 0.03459, 0.062152, 0.12526, 0.19872, 0.32024, 0.5237, 0.86281, 1.428", \
            "0.03162, 0.040455, 0.063834, 0.12528, 0.19874, 0.32024, 0.52371, 0.86282, 1.428", \
            "0.048236, 0.058845, 0.076379, 0.12827, 0.19874, 0.32027, 0.52374, 0.86284, 1.428", \
            "0.076972, 0.092361, 0.11428, 0.1534, 0.21085, 0.32179, 0.5238, 0.86287, 1.4281", \
            "0.12445, 0.14853, 0.18128, 0.23031, 0.27361, 0.3588, 0.53399, 0.8632, 1.4283", \
            "0.2012, 0.23958, 0.29144, 0.36572, 0.42652, 0.50398, 0.63085, 0.90214, 1.4308", \
            "0.32617, 0.38634, 0.46904, 0.5872, 0.68093, 0.79544, 0.93982, 1.138, 1.5538");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004911, 0.005005, 0.005078, 0.005126, 0.005122, 0.004978, 0.004361, 0.002676, -0.000909", \
            "0.004739, 0.004832, 0.004939, 0.005038, 0.005064, 0.004945, 0.004354, 0.002695, -0.000867", \
            "0.004692, 0.004762, 0.00486, 0.004974, 0.005016, 0.004917, 0.004349, 0.002715, -0.0008269", \
            "0.004687, 0.004722, 0.004789, 0.004893, 0.004947, 0.004874, 0.004344, 0.002754, -0.0007458", \
            "0.004776, 0.004767, 0.00478, 0.004833, 0.004877, 0.004824, 0.00435, 0.002839, -0.0005835", \
            "0.005067, 0.004998, 0.004932, 0.004891, 0.004884, 0.004822, 0.004408, 0.00302, -0.0002599", \
            "0.005799, 0.005633, 0.005447, 0.00525, 0.005141, 0.005012, 0.004636, 0.003417, 0.0003782", \
            "0.007505, 0.007168, 0.006775, 0.006315, 0.006021, 0.005724, 0.005306, 0.00427, 0.001608");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0001501, -4.254e-5, 2.726e-5, 6.798e-5, 8.253e-5, 9.216e-5, 9.856e-5, 0.0001033, 0.0001076", \
            "-0.0002973, -0.0001529, -2.364e-5, 6.988e-5, 0.0001066, 0.0001314, 0.0001478, 0.0001587, 0.0001668", \
            "-0.0003705, -0.0002337, -8.634e-5, 3.778e-5, 9.084e-5, 0.0001277, 0.0001525, 0.0001689, 0.0001804", \
            "-0.0004198, -0.0003186, -0.0001764, -2.571e-5, 4.844e-5, 0.0001035, 0.0001417, 0.0001673, 0.0001847", \
            "-0.0003657, -0.0003328, -0.0002452, -0.0001046, -1.655e-5, 5.728e-5, 0.0001137, 0.0001522, 0.0001785", \
            "-6.805e-5, -0.0001285, -0.0001545, -0.0001096, -4.803e-5, 2.099e-5, 8.39e-5, 0.0001331, 0.0001678", \
            "0.0007335, 0.0005542, 0.0003618, 0.0001978, 0.0001436, 0.0001297, 0.0001429, 0.0001659, 0.0001886", \
            "0.002572, 0.002241, 0.001816, 0.001315, 0.001021, 0.0007731, 0.0005891, 0.0004657, 0.0003868");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00346724;
      rise_capacitance : 0.00344656;
      fall_capacitance : 0.00346724;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001372, -0.001484, -0.001521, -0.001552, -0.001578, -0.001599, -0.001615");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001422, 0.001509, 0.00154, 0.001569, 0.001593, 0.001613, 0.001631");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348826;
      rise_capacitance : 0.00346994;
      fall_capacitance : 0.00348826;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00136, -0.001524, -0.001563, -0.001592, -0.001614, -0.001631, -0.001644");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001611, 0.001622, 0.001631, 0.001642, 0.001652, 0.001662, 0.001673");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00362103;
      rise_capacitance : 0.00362085;
      fall_capacitance : 0.00362103;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003848, -0.0003848, -0.0003847, -0.0003846, -0.0003844, -0.000384, -0.0003833");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000391, 0.000391, 0.0003911, 0.0003912, 0.0003914, 0.0003919, 0.0003927");
        }
      }
    }
  }
}
