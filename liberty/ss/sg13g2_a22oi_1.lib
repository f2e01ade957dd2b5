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
  cell (sg13g2_a22oi_1) {
    area : 10.8864;
    cell_leakage_power : 550.354;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&Y";
      value : 88.065;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&Y";
      value : 164.651;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&Y";
      value : 176.989;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&!Y";
      value : 953.936;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&Y";
      value : 176.989;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&Y";
      value : 253.574;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&Y";
      value : 265.912;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&!Y";
      value : 947.708;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&Y";
      value : 164.65;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&Y";
      value : 241.237;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&Y";
      value : 253.575;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&!Y";
      value : 947.708;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&!Y";
      value : 1244.51;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&!Y";
      value : 1222.62;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&!Y";
      value : 1222.62;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&!Y";
      value : 480.927;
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
      function : "!((A1&A2)|(B1&B2))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.099889, 0.12835, 0.18379, 0.30583, 0.44713, 0.68037, 1.0705, 1.7205, 2.8036", \
            "0.11608, 0.14484, 0.20072, 0.32321, 0.46474, 0.69815, 1.0884, 1.7385, 2.8216", \
            "0.13181, 0.16058, 0.21661, 0.33936, 0.48106, 0.71462, 1.105, 1.7551, 2.8383", \
            "0.16075, 0.18938, 0.24539, 0.36837, 0.51028, 0.74406, 1.1346, 1.7849, 2.8681", \
            "0.20718, 0.24114, 0.29985, 0.42292, 0.56499, 0.79905, 1.1899, 1.8404, 2.9238", \
            "0.2694, 0.31541, 0.39138, 0.52944, 0.67215, 0.9065, 1.2978, 1.9486, 3.0322", \
            "0.34157, 0.40941, 0.51733, 0.701, 0.87377, 1.1198, 1.512, 2.1635, 3.2477", \
            "0.41639, 0.51623, 0.6745, 0.93715, 1.1727, 1.4906, 1.9346, 2.5925, 3.678");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070272, 0.10798, 0.18301, 0.35002, 0.54414, 0.86496, 1.4019, 2.2965, 3.7873", \
            "0.07029, 0.10799, 0.18302, 0.35004, 0.54416, 0.86498, 1.4019, 2.2965, 3.7873", \
            "0.070355, 0.108, 0.18302, 0.35007, 0.54419, 0.86499, 1.4019, 2.2965, 3.7873", \
            "0.073442, 0.10909, 0.18308, 0.35006, 0.5442, 0.865, 1.4019, 2.2966, 3.7873", \
            "0.092672, 0.12489, 0.19158, 0.35088, 0.54418, 0.86501, 1.402, 2.2965, 3.7873", \
            "0.13326, 0.17005, 0.23584, 0.37658, 0.5548, 0.86565, 1.402, 2.2966, 3.7874", \
            "0.21647, 0.2563, 0.33191, 0.47647, 0.63196, 0.90965, 1.4128, 2.2967, 3.7874", \
            "0.36843, 0.41629, 0.5043, 0.67495, 0.84539, 1.1039, 1.5404, 2.3472, 3.7895");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.077486, 0.099442, 0.14177, 0.23399, 0.34021, 0.51508, 0.80716, 1.2934, 2.1033", \
            "0.091815, 0.11403, 0.15665, 0.24916, 0.35552, 0.53049, 0.82265, 1.3089, 2.1188", \
            "0.10699, 0.12925, 0.172, 0.26468, 0.37113, 0.5462, 0.83842, 1.3247, 2.1347", \
            "0.13839, 0.16048, 0.20313, 0.29589, 0.40242, 0.57757, 0.86989, 1.3563, 2.1663", \
            "0.18906, 0.21885, 0.26713, 0.35956, 0.46594, 0.64108, 0.93332, 1.4197, 2.2298", \
            "0.26029, 0.30268, 0.37124, 0.48716, 0.59521, 0.76961, 1.0615, 1.5476, 2.3574", \
            "0.35616, 0.41662, 0.51536, 0.68258, 0.83235, 1.0298, 1.3202, 1.805, 2.6138", \
            "0.4829, 0.56784, 0.70836, 0.94992, 1.1677, 1.4532, 1.8267, 2.3252, 3.1306");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078156, 0.1049, 0.15833, 0.27794, 0.41737, 0.64795, 1.0339, 1.6768, 2.7479", \
            "0.077938, 0.10486, 0.15834, 0.27795, 0.41738, 0.64796, 1.0339, 1.6768, 2.7479", \
            "0.07881, 0.10469, 0.15834, 0.27797, 0.41741, 0.64798, 1.0339, 1.6768, 2.7479", \
            "0.090094, 0.11181, 0.16005, 0.27799, 0.41743, 0.64799, 1.0339, 1.6768, 2.748", \
            "0.1253, 0.14374, 0.18175, 0.28414, 0.41767, 0.64805, 1.034, 1.6768, 2.748", \
            "0.18682, 0.21165, 0.25308, 0.33446, 0.44555, 0.65398, 1.034, 1.677, 2.7482", \
            "0.28405, 0.32066, 0.37958, 0.47977, 0.57376, 0.73855, 1.0655, 1.6778, 2.7484", \
            "0.43365, 0.48914, 0.57782, 0.72404, 0.85342, 1.0261, 1.2821, 1.7882, 2.7647");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006686, 0.006726, 0.006762, 0.006793, 0.00681, 0.006824, 0.006818, 0.00675, 0.006547", \
            "0.006566, 0.006626, 0.006693, 0.006758, 0.00679, 0.006816, 0.006819, 0.006756, 0.00656", \
            "0.006496, 0.006557, 0.006634, 0.006718, 0.006762, 0.006798, 0.006809, 0.006753, 0.006561", \
            "0.006425, 0.006476, 0.006553, 0.006652, 0.006712, 0.006763, 0.006787, 0.006743, 0.00656", \
            "0.006372, 0.006408, 0.006469, 0.006565, 0.006635, 0.006703, 0.006747, 0.006722, 0.006557", \
            "0.006371, 0.006388, 0.006421, 0.006488, 0.006551, 0.006624, 0.006687, 0.00669, 0.006554", \
            "0.006581, 0.006549, 0.006526, 0.006525, 0.006546, 0.006586, 0.00664, 0.00666, 0.006563", \
            "0.007602, 0.007427, 0.007224, 0.007017, 0.00691, 0.006833, 0.006787, 0.006756, 0.006661");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002947, 0.002965, 0.002984, 0.003007, 0.003023, 0.003043, 0.003066, 0.003092, 0.003123", \
            "0.002802, 0.002844, 0.002892, 0.002942, 0.002972, 0.003001, 0.003031, 0.003061, 0.003094", \
            "0.002719, 0.002767, 0.002829, 0.002899, 0.00294, 0.002977, 0.003013, 0.003049, 0.003084", \
            "0.002647, 0.002689, 0.002753, 0.002839, 0.002893, 0.002943, 0.002989, 0.003032, 0.003072", \
            "0.002656, 0.002672, 0.00271, 0.002783, 0.002841, 0.002901, 0.002958, 0.00301, 0.003057", \
            "0.002875, 0.002846, 0.00282, 0.002821, 0.002846, 0.002888, 0.00294, 0.002994, 0.003045", \
            "0.003545, 0.003452, 0.003324, 0.003175, 0.003097, 0.003049, 0.003033, 0.003045, 0.003073", \
            "0.005178, 0.004993, 0.004714, 0.004317, 0.004041, 0.003778, 0.003555, 0.003395, 0.003298");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B2";
        sdf_cond : "(A2 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.084763, 0.11287, 0.16777, 0.2892, 0.43016, 0.66311, 1.053, 1.7028, 2.7858", \
            "0.10066, 0.12909, 0.18455, 0.30652, 0.44776, 0.68089, 1.0709, 1.7208, 2.8038", \
            "0.11647, 0.14479, 0.20037, 0.32264, 0.46405, 0.69735, 1.0875, 1.7375, 2.8205", \
            "0.14513, 0.17367, 0.22914, 0.35161, 0.49324, 0.72677, 1.1171, 1.7672, 2.8503", \
            "0.1863, 0.22255, 0.28352, 0.40614, 0.54793, 0.78175, 1.1724, 1.8227, 2.906", \
            "0.2388, 0.28971, 0.37018, 0.51191, 0.65505, 0.88917, 1.2803, 1.9309, 3.0144", \
            "0.2939, 0.37057, 0.4871, 0.67812, 0.85419, 1.1024, 1.4944, 2.1458, 3.2299", \
            "0.3447, 0.4579, 0.62955, 0.90464, 1.1463, 1.4688, 1.9161, 2.5747, 3.6601");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.05789, 0.095242, 0.16989, 0.33643, 0.53022, 0.85067, 1.3872, 2.2814, 3.7718", \
            "0.05796, 0.095257, 0.16989, 0.33644, 0.53023, 0.85068, 1.3872, 2.2814, 3.7718", \
            "0.058178, 0.0953, 0.1699, 0.33645, 0.53024, 0.8507, 1.3872, 2.2815, 3.7718", \
            "0.063568, 0.097694, 0.17005, 0.33645, 0.53027, 0.85072, 1.3872, 2.2815, 3.7718", \
            "0.084196, 0.11663, 0.18086, 0.33792, 0.53026, 0.85075, 1.3873, 2.2815, 3.7718", \
            "0.12997, 0.16204, 0.22774, 0.3662, 0.54246, 0.85166, 1.3873, 2.2817, 3.7719", \
            "0.21647, 0.254, 0.32465, 0.4687, 0.62297, 0.89802, 1.399, 2.2816, 3.7721", \
            "0.36843, 0.41629, 0.49872, 0.66782, 0.8378, 1.0957, 1.5295, 2.334, 3.7744");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.077486, 0.099442, 0.14177, 0.23399, 0.34021, 0.51508, 0.80716, 1.2934, 2.1033", \
            "0.091815, 0.11403, 0.15665, 0.24916, 0.35552, 0.53049, 0.82265, 1.3089, 2.1188", \
            "0.10699, 0.12925, 0.172, 0.26468, 0.37113, 0.5462, 0.83842, 1.3247, 2.1347", \
            "0.13839, 0.16048, 0.20313, 0.29589, 0.40242, 0.57757, 0.86989, 1.3563, 2.1663", \
            "0.18906, 0.21885, 0.26713, 0.35956, 0.46594, 0.64108, 0.93332, 1.4197, 2.2298", \
            "0.26029, 0.30268, 0.37124, 0.48716, 0.59521, 0.76961, 1.0615, 1.5476, 2.3574", \
            "0.35616, 0.41662, 0.51536, 0.68258, 0.83235, 1.0298, 1.3202, 1.805, 2.6138", \
            "0.4829, 0.56784, 0.70836, 0.94992, 1.1677, 1.4532, 1.8267, 2.3252, 3.1306");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.062879, 0.090435, 0.1448, 0.2653, 0.40512, 0.63597, 1.0221, 1.6651, 2.7364", \
            "0.062871, 0.090446, 0.14483, 0.26532, 0.40513, 0.63598, 1.0221, 1.6651, 2.7364", \
            "0.063359, 0.090406, 0.14483, 0.26532, 0.40515, 0.63599, 1.0221, 1.6651, 2.7364", \
            "0.073313, 0.096384, 0.14614, 0.26533, 0.40517, 0.63604, 1.0221, 1.6652, 2.7364", \
            "0.10431, 0.12651, 0.16659, 0.27086, 0.40527, 0.63602, 1.0223, 1.6652, 2.7364", \
            "0.15706, 0.18753, 0.23455, 0.31979, 0.43212, 0.64161, 1.0222, 1.6653, 2.7365", \
            "0.24034, 0.28526, 0.35268, 0.46076, 0.55855, 0.72476, 1.053, 1.666, 2.7369", \
            "0.36899, 0.43626, 0.53727, 0.69546, 0.8311, 1.0089, 1.2678, 1.7751, 2.7528");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005722, 0.005781, 0.005823, 0.005852, 0.005861, 0.005868, 0.005872, 0.00587, 0.005857", \
            "0.005581, 0.005662, 0.005744, 0.005811, 0.005839, 0.005859, 0.005871, 0.005875, 0.005866", \
            "0.005514, 0.005589, 0.00568, 0.005769, 0.00581, 0.00584, 0.00586, 0.005869, 0.005864", \
            "0.005454, 0.005512, 0.005596, 0.005699, 0.005757, 0.005803, 0.005836, 0.005855, 0.005857", \
            "0.005412, 0.005452, 0.005513, 0.005609, 0.005677, 0.00574, 0.005793, 0.005826, 0.005839", \
            "0.005425, 0.005439, 0.00547, 0.005532, 0.00559, 0.005658, 0.005724, 0.005777, 0.005807", \
            "0.005682, 0.00563, 0.00559, 0.005575, 0.005588, 0.00562, 0.005669, 0.005724, 0.005768", \
            "0.006839, 0.006608, 0.006351, 0.0061, 0.005973, 0.005877, 0.005819, 0.005796, 0.005798");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002947, 0.002965, 0.002984, 0.003007, 0.003023, 0.003043, 0.003066, 0.003092, 0.003123", \
            "0.002802, 0.002844, 0.002892, 0.002942, 0.002972, 0.003001, 0.003031, 0.003061, 0.003094", \
            "0.002719, 0.002767, 0.002829, 0.002899, 0.00294, 0.002977, 0.003013, 0.003049, 0.003084", \
            "0.002647, 0.002689, 0.002753, 0.002839, 0.002893, 0.002943, 0.002989, 0.003032, 0.003072", \
            "0.002656, 0.002672, 0.00271, 0.002783, 0.002841, 0.002901, 0.002958, 0.00301, 0.003057", \
            "0.002875, 0.002846, 0.00282, 0.002821, 0.002846, 0.002888, 0.00294, 0.002994, 0.003045", \
            "0.003545, 0.003452, 0.003324, 0.003175, 0.003097, 0.003049, 0.003033, 0.003045, 0.003073", \
            "0.005178, 0.004993, 0.004714, 0.004317, 0.004041, 0.003778, 0.003555, 0.003395, 0.003298");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11326, 0.14171, 0.1973, 0.31961, 0.46112, 0.69455, 1.0849, 1.735, 2.8182", \
            "0.13015, 0.15877, 0.21454, 0.33703, 0.47863, 0.71214, 1.1025, 1.7527, 2.8359", \
            "0.14631, 0.17498, 0.23085, 0.35346, 0.49513, 0.72869, 1.1191, 1.7693, 2.8525", \
            "0.17564, 0.20429, 0.26022, 0.38297, 0.52473, 0.75839, 1.1489, 1.7991, 2.8824", \
            "0.22587, 0.25805, 0.31527, 0.4382, 0.58006, 0.81387, 1.2045, 1.8548, 2.9381", \
            "0.29613, 0.33864, 0.41097, 0.54555, 0.68795, 0.92202, 1.313, 1.9635, 3.0469", \
            "0.38247, 0.44408, 0.54524, 0.72252, 0.89212, 1.1361, 1.5279, 2.179, 3.2628", \
            "0.47802, 0.56849, 0.7162, 0.96803, 1.1979, 1.5113, 1.952, 2.6088, 3.6938");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.08249, 0.12061, 0.19608, 0.3636, 0.55807, 0.87926, 1.4166, 2.3116, 3.8028", \
            "0.082497, 0.12062, 0.19609, 0.36362, 0.55809, 0.87927, 1.4166, 2.3116, 3.8028", \
            "0.082522, 0.12062, 0.1961, 0.36362, 0.55811, 0.87929, 1.4166, 2.3116, 3.8028", \
            "0.084333, 0.12109, 0.19612, 0.36363, 0.55812, 0.87934, 1.4166, 2.3116, 3.8028", \
            "0.10123, 0.13427, 0.20298, 0.36412, 0.55812, 0.87935, 1.4167, 2.3117, 3.8028", \
            "0.14166, 0.17826, 0.2441, 0.38769, 0.56758, 0.87974, 1.4167, 2.3118, 3.8029", \
            "0.22136, 0.26419, 0.33955, 0.48448, 0.64167, 0.92181, 1.4268, 2.3118, 3.8031", \
            "0.36718, 0.41852, 0.51131, 0.68229, 0.85317, 1.1123, 1.5519, 2.3611, 3.8051");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.085549, 0.10742, 0.14966, 0.24182, 0.34801, 0.52286, 0.81493, 1.3011, 2.111", \
            "0.10209, 0.12414, 0.16658, 0.25892, 0.3652, 0.54011, 0.83223, 1.3185, 2.1284", \
            "0.11742, 0.13956, 0.18214, 0.27461, 0.38098, 0.55596, 0.84812, 1.3344, 2.1443", \
            "0.14743, 0.16956, 0.21227, 0.30497, 0.41144, 0.58652, 0.87878, 1.3651, 2.1751", \
            "0.19856, 0.22573, 0.27234, 0.36554, 0.47221, 0.64751, 0.93989, 1.4263, 2.2364", \
            "0.27424, 0.31185, 0.37388, 0.48443, 0.5938, 0.76948, 1.0623, 1.5489, 2.359", \
            "0.37764, 0.43307, 0.52286, 0.67548, 0.81623, 1.0118, 1.3064, 1.7937, 2.6041", \
            "0.51647, 0.59727, 0.72934, 0.95256, 1.1522, 1.4168, 1.7765, 2.2823, 3.0941");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078099, 0.10487, 0.15832, 0.27794, 0.41737, 0.64795, 1.0339, 1.6768, 2.7479", \
            "0.078034, 0.10486, 0.15833, 0.27795, 0.41738, 0.64796, 1.0339, 1.6768, 2.7479", \
            "0.07796, 0.10476, 0.15833, 0.27799, 0.4174, 0.64797, 1.0339, 1.6768, 2.7479", \
            "0.083519, 0.10794, 0.15898, 0.27799, 0.41741, 0.64799, 1.0339, 1.6768, 2.7479", \
            "0.10666, 0.12783, 0.17216, 0.28163, 0.41753, 0.64799, 1.034, 1.6769, 2.748", \
            "0.15533, 0.17907, 0.22259, 0.31579, 0.43647, 0.6523, 1.034, 1.677, 2.7482", \
            "0.24303, 0.27313, 0.325, 0.42413, 0.5294, 0.7126, 1.0573, 1.6779, 2.7484", \
            "0.38499, 0.42899, 0.50109, 0.62661, 0.74787, 0.92777, 1.2163, 1.7597, 2.7623");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008412, 0.008425, 0.00844, 0.008461, 0.00848, 0.008498, 0.008502, 0.008447, 0.008261", \
            "0.008391, 0.008415, 0.008444, 0.008478, 0.008503, 0.008526, 0.008533, 0.008481, 0.008298", \
            "0.008365, 0.008392, 0.008427, 0.008471, 0.008501, 0.008528, 0.008539, 0.00849, 0.00831", \
            "0.008331, 0.008358, 0.008398, 0.008452, 0.008487, 0.008522, 0.00854, 0.008497, 0.008322", \
            "0.008304, 0.008327, 0.008363, 0.008419, 0.008462, 0.008504, 0.008532, 0.0085, 0.008337", \
            "0.00831, 0.008324, 0.008349, 0.008394, 0.008435, 0.00848, 0.008519, 0.008503, 0.008359", \
            "0.008494, 0.008477, 0.008463, 0.008462, 0.008475, 0.0085, 0.00853, 0.008526, 0.008408", \
            "0.009402, 0.009286, 0.009135, 0.00896, 0.008863, 0.008785, 0.008731, 0.008681, 0.008562");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003115, 0.003125, 0.003138, 0.003155, 0.00317, 0.003188, 0.00321, 0.003236, 0.003266", \
            "0.003014, 0.003041, 0.003072, 0.003107, 0.00313, 0.003154, 0.00318, 0.003208, 0.00324", \
            "0.002951, 0.002984, 0.003027, 0.003076, 0.003106, 0.003136, 0.003167, 0.003198, 0.003231", \
            "0.002876, 0.002912, 0.002964, 0.003029, 0.003071, 0.00311, 0.003148, 0.003185, 0.003222", \
            "0.002822, 0.00285, 0.002897, 0.002969, 0.00302, 0.003072, 0.003121, 0.003166, 0.003209", \
            "0.00286, 0.002869, 0.002891, 0.002938, 0.002982, 0.003035, 0.00309, 0.003144, 0.003193", \
            "0.003205, 0.003168, 0.003124, 0.003087, 0.003079, 0.003088, 0.003115, 0.003153, 0.003197", \
            "0.004408, 0.004271, 0.004078, 0.003827, 0.00367, 0.003531, 0.003424, 0.003357, 0.003326");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B2";
        sdf_cond : "(A1 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097965, 0.12605, 0.18115, 0.30292, 0.44412, 0.67728, 1.0674, 1.7173, 2.8004", \
            "0.11468, 0.14299, 0.19834, 0.32032, 0.46162, 0.69486, 1.085, 1.735, 2.8181", \
            "0.13081, 0.15915, 0.21462, 0.33673, 0.47811, 0.71141, 1.1016, 1.7516, 2.8347", \
            "0.16013, 0.18847, 0.24396, 0.36622, 0.5077, 0.74111, 1.1314, 1.7815, 2.8646", \
            "0.20652, 0.24033, 0.29897, 0.42143, 0.56301, 0.79657, 1.187, 1.8372, 2.9204", \
            "0.26877, 0.31476, 0.3906, 0.52837, 0.67086, 0.90471, 1.2955, 1.9458, 3.0291", \
            "0.34057, 0.40861, 0.51662, 0.70021, 0.87282, 1.1187, 1.5104, 2.1614, 3.245", \
            "0.415, 0.51531, 0.67387, 0.93656, 1.172, 1.4898, 1.9336, 2.5911, 3.676");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070287, 0.10799, 0.18301, 0.35002, 0.54414, 0.86496, 1.4019, 2.2965, 3.7873", \
            "0.070305, 0.108, 0.18302, 0.35004, 0.54416, 0.86498, 1.4019, 2.2965, 3.7873", \
            "0.070375, 0.10801, 0.18303, 0.35006, 0.54417, 0.86499, 1.4019, 2.2965, 3.7873", \
            "0.073739, 0.10935, 0.18309, 0.35004, 0.5442, 0.865, 1.4019, 2.2966, 3.7873", \
            "0.092521, 0.12515, 0.1919, 0.35104, 0.54419, 0.865, 1.402, 2.2966, 3.7873", \
            "0.13537, 0.16995, 0.23579, 0.377, 0.55509, 0.86578, 1.402, 2.2966, 3.7875", \
            "0.22136, 0.25887, 0.33191, 0.47652, 0.6324, 0.91006, 1.413, 2.2967, 3.7874", \
            "0.36718, 0.41852, 0.50349, 0.67485, 0.84545, 1.104, 1.5409, 2.3476, 3.7896");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.085549, 0.10742, 0.14966, 0.24182, 0.34801, 0.52286, 0.81493, 1.3011, 2.111", \
            "0.10209, 0.12414, 0.16658, 0.25892, 0.3652, 0.54011, 0.83223, 1.3185, 2.1284", \
            "0.11742, 0.13956, 0.18214, 0.27461, 0.38098, 0.55596, 0.84812, 1.3344, 2.1443", \
            "0.14743, 0.16956, 0.21227, 0.30497, 0.41144, 0.58652, 0.87878, 1.3651, 2.1751", \
            "0.19856, 0.22573, 0.27234, 0.36554, 0.47221, 0.64751, 0.93989, 1.4263, 2.2364", \
            "0.27424, 0.31185, 0.37388, 0.48443, 0.5938, 0.76948, 1.0623, 1.5489, 2.359", \
            "0.37764, 0.43307, 0.52286, 0.67548, 0.81623, 1.0118, 1.3064, 1.7937, 2.6041", \
            "0.51647, 0.59727, 0.72934, 0.95256, 1.1522, 1.4168, 1.7765, 2.2823, 3.0941");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.062875, 0.090437, 0.1448, 0.2653, 0.40512, 0.63597, 1.0221, 1.6651, 2.7364", \
            "0.062874, 0.090445, 0.14482, 0.26532, 0.40513, 0.63598, 1.0221, 1.6651, 2.7364", \
            "0.062793, 0.090419, 0.14482, 0.26533, 0.40515, 0.63599, 1.0221, 1.6651, 2.7364", \
            "0.067632, 0.093065, 0.14526, 0.26534, 0.40517, 0.636, 1.0221, 1.6651, 2.7364", \
            "0.088305, 0.11194, 0.1577, 0.26859, 0.40523, 0.63608, 1.0223, 1.6652, 2.7364", \
            "0.13098, 0.15852, 0.20587, 0.3019, 0.42341, 0.64007, 1.0222, 1.6652, 2.7366", \
            "0.208, 0.24416, 0.30227, 0.40712, 0.51508, 0.69945, 1.0448, 1.666, 2.7368", \
            "0.33258, 0.38558, 0.46744, 0.60242, 0.7284, 0.91194, 1.2028, 1.747, 2.7502");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007481, 0.007495, 0.007509, 0.007525, 0.007537, 0.007551, 0.007567, 0.007581, 0.007588", \
            "0.007447, 0.007477, 0.007509, 0.00754, 0.007559, 0.007578, 0.007597, 0.007613, 0.007622", \
            "0.007418, 0.00745, 0.007489, 0.007531, 0.007556, 0.007579, 0.007602, 0.007621, 0.00763", \
            "0.007384, 0.007415, 0.007457, 0.007509, 0.007541, 0.007572, 0.007599, 0.007622, 0.007636", \
            "0.007358, 0.007383, 0.007419, 0.007473, 0.007513, 0.007552, 0.007587, 0.007617, 0.007635", \
            "0.007368, 0.007382, 0.007405, 0.007446, 0.007482, 0.007524, 0.007566, 0.007603, 0.007629", \
            "0.00758, 0.007552, 0.007528, 0.007516, 0.007522, 0.00754, 0.007568, 0.007602, 0.007629", \
            "0.008587, 0.008439, 0.008251, 0.008042, 0.007927, 0.007834, 0.007768, 0.007731, 0.007712");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003115, 0.003125, 0.003138, 0.003155, 0.00317, 0.003188, 0.00321, 0.003236, 0.003266", \
            "0.003014, 0.003041, 0.003072, 0.003107, 0.00313, 0.003154, 0.00318, 0.003208, 0.00324", \
            "0.002951, 0.002984, 0.003027, 0.003076, 0.003106, 0.003136, 0.003167, 0.003198, 0.003231", \
            "0.002876, 0.002912, 0.002964, 0.003029, 0.003071, 0.00311, 0.003148, 0.003185, 0.003222", \
            "0.002822, 0.00285, 0.002897, 0.002969, 0.00302, 0.003072, 0.003121, 0.003166, 0.003209", \
            "0.00286, 0.002869, 0.002891, 0.002938, 0.002982, 0.003035, 0.00309, 0.003144, 0.003193", \
            "0.003205, 0.003168, 0.003124, 0.003087, 0.003079, 0.003088, 0.003115, 0.003153, 0.003197", \
            "0.004408, 0.004271, 0.004078, 0.003827, 0.00367, 0.003531, 0.003424, 0.003357, 0.003326");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.08989, 0.11854, 0.17431, 0.29677, 0.43833, 0.67181, 1.0622, 1.7123, 2.7955", \
            "0.10285, 0.13178, 0.18791, 0.31073, 0.45249, 0.68611, 1.0766, 1.7268, 2.81", \
            "0.11709, 0.14602, 0.20226, 0.32527, 0.46714, 0.70087, 1.0914, 1.7417, 2.8249", \
            "0.14689, 0.1754, 0.23151, 0.35459, 0.49657, 0.73041, 1.1211, 1.7714, 2.8547", \
            "0.19628, 0.23277, 0.29188, 0.41452, 0.55636, 0.79022, 1.1808, 1.8313, 2.9147", \
            "0.26217, 0.31378, 0.39681, 0.53688, 0.67804, 0.91127, 1.3017, 1.9518, 3.035", \
            "0.34557, 0.41809, 0.5362, 0.73595, 0.91514, 1.1565, 1.5453, 2.1944, 3.2769", \
            "0.44828, 0.54796, 0.71274, 0.99681, 1.2539, 1.5923, 2.0376, 2.6843, 3.764");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.082447, 0.1206, 0.19608, 0.3636, 0.55807, 0.87926, 1.4166, 2.3116, 3.8028", \
            "0.082362, 0.12059, 0.1961, 0.36362, 0.55809, 0.87927, 1.4166, 2.3116, 3.8028", \
            "0.082175, 0.12045, 0.19608, 0.36362, 0.5581, 0.87929, 1.4166, 2.3116, 3.8028", \
            "0.091204, 0.12455, 0.19608, 0.36364, 0.55811, 0.87929, 1.4166, 2.3116, 3.8028", \
            "0.12295, 0.15278, 0.2128, 0.36545, 0.55812, 0.8793, 1.4166, 2.3117, 3.8029", \
            "0.17703, 0.21688, 0.27979, 0.40597, 0.57408, 0.8798, 1.4167, 2.3117, 3.8029", \
            "0.2606, 0.31726, 0.40375, 0.54624, 0.68514, 0.94192, 1.4289, 2.3117, 3.8032", \
            "0.38687, 0.46836, 0.59319, 0.79379, 0.97023, 1.2076, 1.6055, 2.3741, 3.8034");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059671, 0.080706, 0.12181, 0.21275, 0.31835, 0.49286, 0.78493, 1.2716, 2.0824", \
            "0.075787, 0.097266, 0.13892, 0.23032, 0.33613, 0.51078, 0.80295, 1.2897, 2.1006", \
            "0.090896, 0.11241, 0.15429, 0.24598, 0.35196, 0.52673, 0.81899, 1.3058, 2.1167", \
            "0.11697, 0.14172, 0.18402, 0.2761, 0.38229, 0.55726, 0.84967, 1.3365, 2.1475", \
            "0.15564, 0.18897, 0.24132, 0.33619, 0.44269, 0.61801, 0.91071, 1.3978, 2.2089", \
            "0.20799, 0.25737, 0.3308, 0.45102, 0.56368, 0.73951, 1.0327, 1.5201, 2.3314", \
            "0.27395, 0.34858, 0.45806, 0.62865, 0.77794, 0.97984, 1.2763, 1.7644, 2.5763", \
            "0.36099, 0.46878, 0.63001, 0.88221, 1.0969, 1.3733, 1.7417, 2.2524, 3.0658");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.055151, 0.082896, 0.13662, 0.25592, 0.39495, 0.62499, 1.0103, 1.6525, 2.7229", \
            "0.055159, 0.082896, 0.13664, 0.25594, 0.39496, 0.625, 1.0103, 1.6525, 2.7229", \
            "0.056694, 0.083009, 0.13663, 0.25594, 0.39497, 0.62501, 1.0103, 1.6525, 2.7229", \
            "0.067175, 0.089774, 0.13857, 0.25595, 0.39501, 0.62502, 1.0103, 1.6525, 2.7229", \
            "0.094995, 0.11584, 0.1565, 0.26156, 0.39531, 0.62503, 1.0104, 1.6525, 2.7229", \
            "0.14648, 0.16958, 0.21196, 0.30124, 0.41783, 0.63064, 1.0103, 1.6528, 2.7231", \
            "0.23711, 0.26577, 0.31647, 0.41382, 0.5176, 0.69556, 1.0362, 1.654, 2.7231", \
            "0.38181, 0.42288, 0.49334, 0.6177, 0.73781, 0.91608, 1.201, 1.7394, 2.7384");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006082, 0.006107, 0.006134, 0.006164, 0.006185, 0.006206, 0.006212, 0.006159, 0.005977", \
            "0.006003, 0.006049, 0.006102, 0.006159, 0.006193, 0.006224, 0.006238, 0.006191, 0.006012", \
            "0.005954, 0.006, 0.006063, 0.006136, 0.006179, 0.006218, 0.006238, 0.006196, 0.006023", \
            "0.00592, 0.005956, 0.006014, 0.006096, 0.00615, 0.006201, 0.00623, 0.006198, 0.006031", \
            "0.005962, 0.005971, 0.005999, 0.006062, 0.006116, 0.006172, 0.006214, 0.006194, 0.00604", \
            "0.006192, 0.006158, 0.006126, 0.006116, 0.006136, 0.006172, 0.00621, 0.006199, 0.006061", \
            "0.006838, 0.006738, 0.006606, 0.006456, 0.006379, 0.00633, 0.006307, 0.006271, 0.006136", \
            "0.008388, 0.008188, 0.007898, 0.007506, 0.007242, 0.006994, 0.006784, 0.00661, 0.006402");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001736, 0.001799, 0.001844, 0.001873, 0.001884, 0.001891, 0.001897, 0.001902, 0.001907", \
            "0.001594, 0.001699, 0.001794, 0.001866, 0.001896, 0.001916, 0.001931, 0.001941, 0.00195", \
            "0.001506, 0.001614, 0.00173, 0.001831, 0.001876, 0.001908, 0.00193, 0.001946, 0.001958", \
            "0.001418, 0.001509, 0.00163, 0.001761, 0.001827, 0.001878, 0.001914, 0.001939, 0.001957", \
            "0.001373, 0.001429, 0.001523, 0.001658, 0.001743, 0.001817, 0.001874, 0.001915, 0.001944", \
            "0.001456, 0.001463, 0.001497, 0.001581, 0.001657, 0.001739, 0.001814, 0.001874, 0.001918", \
            "0.001929, 0.001835, 0.001752, 0.001705, 0.001707, 0.001739, 0.00179, 0.001846, 0.001897", \
            "0.003412, 0.003139, 0.002817, 0.002469, 0.002275, 0.002127, 0.002035, 0.001991, 0.001979");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074384, 0.10278, 0.15813, 0.28007, 0.42133, 0.65453, 1.0447, 1.6946, 2.7777", \
            "0.08706, 0.1158, 0.17161, 0.29399, 0.43546, 0.66883, 1.0591, 1.7091, 2.7922", \
            "0.10137, 0.13001, 0.18591, 0.3085, 0.4501, 0.68359, 1.0739, 1.724, 2.8072", \
            "0.13024, 0.15953, 0.21518, 0.3378, 0.47951, 0.71312, 1.1036, 1.7537, 2.837", \
            "0.17231, 0.21277, 0.2757, 0.39777, 0.53931, 0.77292, 1.1633, 1.8136, 2.8969", \
            "0.22742, 0.28473, 0.3739, 0.5199, 0.66108, 0.89401, 1.2842, 1.9341, 3.0172", \
            "0.29626, 0.37633, 0.50291, 0.71145, 0.89537, 1.1393, 1.5279, 2.1768, 3.2591", \
            "0.38008, 0.48964, 0.66543, 0.96132, 1.2252, 1.5695, 2.0197, 2.6667, 3.7463");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07016, 0.10796, 0.18301, 0.35002, 0.54414, 0.86496, 1.4019, 2.2965, 3.7873", \
            "0.069919, 0.1079, 0.18302, 0.35004, 0.54416, 0.86497, 1.4019, 2.2965, 3.7873", \
            "0.071263, 0.10757, 0.183, 0.35005, 0.54419, 0.86499, 1.4019, 2.2965, 3.7873", \
            "0.084328, 0.11506, 0.1838, 0.35004, 0.54418, 0.865, 1.4019, 2.2966, 3.7873", \
            "0.11687, 0.14782, 0.20433, 0.35306, 0.54418, 0.86501, 1.402, 2.2965, 3.7873", \
            "0.16895, 0.21045, 0.27442, 0.39763, 0.56275, 0.86592, 1.4019, 2.2967, 3.7875", \
            "0.24814, 0.30762, 0.3966, 0.54065, 0.67833, 0.93174, 1.4156, 2.2967, 3.7876", \
            "0.36829, 0.45355, 0.58205, 0.78599, 0.9638, 1.2019, 1.5963, 2.3614, 3.7878");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059242, 0.080238, 0.12125, 0.21199, 0.31735, 0.49148, 0.78296, 1.2687, 2.0782", \
            "0.075349, 0.096791, 0.13836, 0.22955, 0.33513, 0.5094, 0.80097, 1.2868, 2.0964", \
            "0.09046, 0.11193, 0.15372, 0.24521, 0.35095, 0.52535, 0.81701, 1.3029, 2.1125", \
            "0.11639, 0.1412, 0.18346, 0.27533, 0.38128, 0.55587, 0.84769, 1.3337, 2.1433", \
            "0.15476, 0.18822, 0.24064, 0.3354, 0.44168, 0.61662, 0.9087, 1.3949, 2.2047", \
            "0.20643, 0.25609, 0.32973, 0.45005, 0.56266, 0.73813, 1.0307, 1.5172, 2.3272", \
            "0.2709, 0.34611, 0.45608, 0.62704, 0.77641, 0.97829, 1.2743, 1.7615, 2.572", \
            "0.35476, 0.46371, 0.62595, 0.87902, 1.0941, 1.3707, 1.7391, 2.2494, 3.0615");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039076, 0.065877, 0.11942, 0.23897, 0.37814, 0.60829, 0.99365, 1.6359, 2.7063", \
            "0.039086, 0.065879, 0.11944, 0.23899, 0.37815, 0.6083, 0.99365, 1.6359, 2.7064", \
            "0.040655, 0.065998, 0.11943, 0.23899, 0.37817, 0.6083, 0.99366, 1.6359, 2.7064", \
            "0.050933, 0.072821, 0.12139, 0.239, 0.37817, 0.60833, 0.99369, 1.6359, 2.7064", \
            "0.073312, 0.097029, 0.13941, 0.24465, 0.37852, 0.60836, 0.99377, 1.636, 2.7064", \
            "0.11638, 0.14499, 0.19212, 0.2844, 0.40106, 0.61402, 0.99383, 1.636, 2.7066", \
            "0.19227, 0.23051, 0.28977, 0.39381, 0.50045, 0.679, 1.0196, 1.6373, 2.7068", \
            "0.31399, 0.36987, 0.45429, 0.59034, 0.71568, 0.89768, 1.1844, 1.7228, 2.722");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2&B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004587, 0.004621, 0.004649, 0.004674, 0.004687, 0.004698, 0.004692, 0.004625, 0.004425", \
            "0.004486, 0.004546, 0.004608, 0.004665, 0.004694, 0.004716, 0.004718, 0.004656, 0.00446", \
            "0.004437, 0.004493, 0.004565, 0.004639, 0.004679, 0.004709, 0.004717, 0.004661, 0.00447", \
            "0.004417, 0.004453, 0.004514, 0.004597, 0.004647, 0.00469, 0.004708, 0.004661, 0.004478", \
            "0.004482, 0.004483, 0.004505, 0.004562, 0.004611, 0.00466, 0.00469, 0.004656, 0.004487", \
            "0.004744, 0.004694, 0.004645, 0.00462, 0.00463, 0.004657, 0.004684, 0.00466, 0.004506", \
            "0.005435, 0.005308, 0.005147, 0.00497, 0.004878, 0.004815, 0.004778, 0.004727, 0.004578", \
            "0.007045, 0.006807, 0.006473, 0.006038, 0.005751, 0.005483, 0.005256, 0.005064, 0.00484");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001734, 0.001799, 0.001844, 0.001873, 0.001884, 0.001891, 0.001897, 0.001902, 0.001907", \
            "0.001592, 0.001698, 0.001794, 0.001866, 0.001896, 0.001916, 0.001931, 0.001941, 0.00195", \
            "0.001504, 0.001613, 0.00173, 0.001831, 0.001876, 0.001908, 0.00193, 0.001946, 0.001958", \
            "0.001417, 0.001508, 0.00163, 0.001761, 0.001827, 0.001878, 0.001914, 0.001939, 0.001957", \
            "0.001372, 0.001429, 0.001522, 0.001658, 0.001743, 0.001817, 0.001874, 0.001915, 0.001944", \
            "0.001456, 0.001463, 0.001497, 0.001581, 0.001657, 0.001739, 0.001814, 0.001874, 0.001918", \
            "0.001919, 0.001831, 0.001752, 0.001705, 0.001707, 0.001739, 0.00179, 0.001846, 0.001897", \
            "0.003347, 0.003085, 0.002775, 0.002447, 0.002268, 0.002127, 0.002035, 0.001991, 0.001979");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.076004, 0.10486, 0.16064, 0.2829, 0.42429, 0.65759, 1.0478, 1.6978, 2.7809", \
            "0.08837, 0.11754, 0.17389, 0.2968, 0.43854, 0.67209, 1.0625, 1.7126, 2.7957", \
            "0.10239, 0.1314, 0.18785, 0.31107, 0.45302, 0.68676, 1.0773, 1.7275, 2.8107", \
            "0.13142, 0.16056, 0.21662, 0.33992, 0.48206, 0.71605, 1.1068, 1.7572, 2.8405", \
            "0.17341, 0.21388, 0.27683, 0.39928, 0.54129, 0.77538, 1.1662, 1.8168, 2.9003", \
            "0.22838, 0.28568, 0.3749, 0.52102, 0.66238, 0.89581, 1.2865, 1.9369, 3.0204", \
            "0.29693, 0.3769, 0.50357, 0.71229, 0.89635, 1.1404, 1.5295, 2.1789, 3.2617", \
            "0.37989, 0.48917, 0.66504, 0.96143, 1.2257, 1.5703, 2.0207, 2.6681, 3.7482");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070172, 0.10796, 0.18301, 0.35002, 0.54414, 0.86496, 1.4019, 2.2965, 3.7873", \
            "0.069952, 0.10792, 0.18301, 0.35003, 0.54416, 0.86498, 1.4019, 2.2965, 3.7873", \
            "0.070754, 0.10752, 0.183, 0.35007, 0.54419, 0.86499, 1.4019, 2.2965, 3.7873", \
            "0.083586, 0.11441, 0.18347, 0.35005, 0.54418, 0.86501, 1.4019, 2.2966, 3.7873", \
            "0.11667, 0.14737, 0.2036, 0.35271, 0.54417, 0.86502, 1.402, 2.2966, 3.7873", \
            "0.16897, 0.21029, 0.27412, 0.39686, 0.56224, 0.86579, 1.402, 2.2967, 3.7875", \
            "0.24958, 0.30825, 0.39669, 0.54041, 0.67757, 0.93108, 1.4153, 2.2967, 3.7876", \
            "0.37584, 0.45816, 0.58419, 0.7866, 0.9639, 1.2016, 1.5956, 2.3609, 3.7877");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050945, 0.072363, 0.11373, 0.20484, 0.3105, 0.48505, 0.77715, 1.2638, 2.0747", \
            "0.065076, 0.086818, 0.1288, 0.22048, 0.3264, 0.50113, 0.79336, 1.2801, 2.091", \
            "0.080507, 0.10197, 0.14403, 0.23598, 0.34208, 0.51695, 0.80928, 1.2961, 2.107", \
            "0.10441, 0.13218, 0.175, 0.26703, 0.37327, 0.54833, 0.84079, 1.3277, 2.1387", \
            "0.13835, 0.17765, 0.23531, 0.33048, 0.43655, 0.61166, 0.90417, 1.3912, 2.2023", \
            "0.18418, 0.24049, 0.32352, 0.45306, 0.56558, 0.73985, 1.0321, 1.5188, 2.3298", \
            "0.24422, 0.32393, 0.44337, 0.63134, 0.79209, 0.99843, 1.2903, 1.7759, 2.586", \
            "0.3217, 0.43263, 0.60156, 0.87265, 1.107, 1.4066, 1.7914, 2.2955, 3.1023");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.05515, 0.082897, 0.13662, 0.25592, 0.39495, 0.62499, 1.0103, 1.6525, 2.7229", \
            "0.055276, 0.082895, 0.13663, 0.25593, 0.39496, 0.625, 1.0103, 1.6525, 2.7229", \
            "0.0609, 0.084448, 0.13663, 0.25597, 0.39497, 0.62502, 1.0103, 1.6525, 2.7229", \
            "0.080361, 0.097553, 0.14123, 0.25597, 0.39499, 0.62508, 1.0103, 1.6525, 2.7229", \
            "0.11862, 0.13669, 0.16996, 0.26546, 0.39568, 0.62507, 1.0104, 1.6525, 2.7229", \
            "0.17972, 0.20449, 0.24588, 0.3232, 0.42884, 0.63299, 1.0103, 1.6528, 2.7231", \
            "0.27537, 0.31168, 0.37123, 0.47195, 0.5657, 0.72396, 1.0456, 1.6538, 2.7231", \
            "0.42646, 0.47945, 0.56753, 0.71467, 0.84466, 1.0175, 1.2697, 1.7692, 2.7408");
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004323, 0.004387, 0.004444, 0.00449, 0.004512, 0.00453, 0.004527, 0.004461, 0.004263", \
            "0.004152, 0.00424, 0.004339, 0.004431, 0.004477, 0.004512, 0.004521, 0.004465, 0.004273", \
            "0.00407, 0.004152, 0.004259, 0.004376, 0.004437, 0.004486, 0.004506, 0.004458, 0.004272", \
            "0.004017, 0.004072, 0.004164, 0.004292, 0.004371, 0.004439, 0.004476, 0.004443, 0.004268", \
            "0.004057, 0.00407, 0.004112, 0.004209, 0.00429, 0.004371, 0.004429, 0.004416, 0.004261", \
            "0.004302, 0.004257, 0.00422, 0.004221, 0.004258, 0.004318, 0.00438, 0.004386, 0.004256", \
            "0.004988, 0.004856, 0.0047, 0.004537, 0.004462, 0.004425, 0.004422, 0.004408, 0.004291", \
            "0.006641, 0.006363, 0.006008, 0.005574, 0.005299, 0.005048, 0.004846, 0.004689, 0.004503");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001514, 0.00161, 0.001677, 0.001718, 0.001733, 0.001744, 0.001751, 0.001757, 0.001763", \
            "0.001343, 0.001474, 0.001599, 0.001695, 0.001735, 0.001762, 0.001781, 0.001794, 0.001804", \
            "0.001263, 0.001383, 0.001523, 0.001651, 0.001708, 0.001749, 0.001777, 0.001796, 0.001811", \
            "0.001216, 0.001298, 0.001424, 0.001573, 0.001652, 0.001713, 0.001756, 0.001787, 0.001808", \
            "0.001279, 0.001296, 0.00136, 0.001485, 0.001573, 0.001652, 0.001716, 0.001762, 0.001795", \
            "0.001582, 0.001513, 0.00147, 0.001486, 0.001535, 0.001602, 0.001671, 0.001729, 0.001773", \
            "0.0024, 0.00222, 0.002016, 0.001814, 0.00174, 0.001709, 0.001716, 0.001744, 0.001777", \
            "0.004271, 0.003935, 0.003511, 0.002999, 0.002676, 0.002382, 0.002161, 0.002026, 0.00195");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060399, 0.089177, 0.14455, 0.26625, 0.40732, 0.64034, 1.0303, 1.6801, 2.7631", \
            "0.072593, 0.10152, 0.15759, 0.28008, 0.42153, 0.65482, 1.045, 1.6949, 2.7779", \
            "0.087127, 0.11543, 0.17149, 0.2943, 0.43598, 0.66948, 1.0598, 1.7098, 2.7929", \
            "0.11217, 0.14511, 0.20031, 0.32312, 0.465, 0.69874, 1.0893, 1.7395, 2.8227", \
            "0.14568, 0.19181, 0.25999, 0.38252, 0.52422, 0.75806, 1.1487, 1.7991, 2.8825", \
            "0.18844, 0.2536, 0.35052, 0.50347, 0.64541, 0.87852, 1.269, 1.9192, 3.0026", \
            "0.24099, 0.33113, 0.46818, 0.68693, 0.87613, 1.1232, 1.512, 2.1613, 3.244", \
            "0.30305, 0.42568, 0.61498, 0.92471, 1.1963, 1.5472, 2.0026, 2.6506, 3.7304");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057581, 0.095172, 0.16989, 0.33643, 0.53022, 0.85067, 1.3872, 2.2814, 3.7718", \
            "0.056907, 0.095033, 0.16989, 0.33645, 0.53023, 0.85069, 1.3872, 2.2814, 3.7718", \
            "0.061294, 0.09516, 0.16983, 0.33645, 0.53025, 0.8507, 1.3872, 2.2814, 3.7718", \
            "0.079168, 0.10618, 0.17167, 0.33644, 0.53026, 0.85071, 1.3872, 2.2815, 3.7718", \
            "0.1111, 0.14272, 0.19601, 0.34061, 0.53024, 0.85073, 1.3873, 2.2815, 3.7718", \
            "0.16127, 0.20421, 0.26904, 0.38901, 0.55114, 0.85195, 1.3873, 2.2816, 3.7718", \
            "0.23844, 0.29918, 0.38981, 0.53503, 0.67113, 0.92093, 1.4021, 2.2816, 3.7719", \
            "0.36132, 0.44534, 0.57373, 0.77898, 0.9576, 1.1961, 1.5865, 2.3483, 3.7725");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050507, 0.071891, 0.11318, 0.20408, 0.3095, 0.48367, 0.77517, 1.2609, 2.0705", \
            "0.064635, 0.086342, 0.12823, 0.21971, 0.3254, 0.49975, 0.79138, 1.2772, 2.0868", \
            "0.080022, 0.10149, 0.14346, 0.23521, 0.34107, 0.51557, 0.8073, 1.2932, 2.1028", \
            "0.10368, 0.13159, 0.17444, 0.26626, 0.37227, 0.54694, 0.83881, 1.3248, 2.1345", \
            "0.13717, 0.17671, 0.23456, 0.3297, 0.43554, 0.61027, 0.90216, 1.3883, 2.1981", \
            "0.1821, 0.2388, 0.32217, 0.45198, 0.56455, 0.73847, 1.0301, 1.5159, 2.3256", \
            "0.24033, 0.32073, 0.44078, 0.62928, 0.7903, 0.99682, 1.2883, 1.773, 2.5818", \
            "0.31378, 0.42615, 0.5963, 0.86844, 1.1033, 1.4034, 1.7886, 2.2926, 3.098");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039075, 0.065871, 0.11942, 0.23897, 0.37814, 0.60828, 0.99365, 1.6359, 2.7063", \
            "0.03922, 0.065881, 0.11943, 0.23899, 0.37815, 0.6083, 0.99365, 1.6359, 2.7064", \
            "0.044919, 0.067468, 0.11943, 0.239, 0.37818, 0.60831, 0.99367, 1.6359, 2.7064", \
            "0.062609, 0.08067, 0.12409, 0.239, 0.37819, 0.60832, 0.99369, 1.6359, 2.7064", \
            "0.092844, 0.11633, 0.15294, 0.24858, 0.3789, 0.60834, 0.99374, 1.636, 2.7064", \
            "0.14165, 0.17534, 0.22434, 0.30646, 0.41213, 0.61638, 0.99383, 1.636, 2.7066", \
            "0.21852, 0.26836, 0.33991, 0.4504, 0.54856, 0.70732, 1.0289, 1.6373, 2.7067", \
            "0.34194, 0.41485, 0.52083, 0.6831, 0.82023, 0.99851, 1.2532, 1.7526, 2.7241");
        }
      }
      internal_power () {
        related_pin : "B2";
        when : "!A1&A2&B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002775, 0.002879, 0.002952, 0.002997, 0.003013, 0.003021, 0.003005, 0.002925, 0.002711", \
            "0.002585, 0.002706, 0.002831, 0.002932, 0.002975, 0.003002, 0.002999, 0.002928, 0.00272", \
            "0.002519, 0.002618, 0.002745, 0.002873, 0.002933, 0.002975, 0.002983, 0.002921, 0.002719", \
            "0.002497, 0.002552, 0.002651, 0.002786, 0.002864, 0.002926, 0.002952, 0.002906, 0.002715", \
            "0.002576, 0.002575, 0.002609, 0.002701, 0.00278, 0.002855, 0.002903, 0.002878, 0.002706", \
            "0.002868, 0.002796, 0.002737, 0.00272, 0.002749, 0.0028, 0.002852, 0.002846, 0.0027", \
            "0.003619, 0.00344, 0.003244, 0.00305, 0.002959, 0.002907, 0.002891, 0.002864, 0.002733", \
            "0.005367, 0.005016, 0.004594, 0.004107, 0.003808, 0.003536, 0.003316, 0.003143, 0.002941");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001512, 0.001609, 0.001676, 0.001718, 0.001733, 0.001744, 0.001751, 0.001757, 0.001763", \
            "0.00134, 0.001472, 0.001598, 0.001695, 0.001735, 0.001762, 0.001781, 0.001794, 0.001804", \
            "0.001261, 0.001382, 0.001523, 0.00165, 0.001708, 0.001749, 0.001777, 0.001796, 0.001811", \
            "0.001215, 0.001297, 0.001423, 0.001573, 0.001652, 0.001713, 0.001756, 0.001787, 0.001808", \
            "0.001279, 0.001296, 0.00136, 0.001484, 0.001573, 0.001652, 0.001716, 0.001762, 0.001795", \
            "0.001578, 0.001513, 0.00147, 0.001486, 0.001535, 0.001602, 0.001671, 0.001729, 0.001773", \
            "0.002365, 0.002191, 0.001998, 0.001814, 0.00174, 0.001709, 0.001716, 0.001744, 0.001777", \
            "0.004176, 0.003849, 0.003435, 0.00294, 0.002636, 0.002367, 0.002161, 0.002026, 0.00195");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0034243;
      rise_capacitance : 0.00340543;
      fall_capacitance : 0.0034243;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001609, -0.001609, -0.001609, -0.001608, -0.001608, -0.001606");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002235, 0.002235, 0.002235, 0.002235, 0.002235, 0.002236, 0.002237");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00334516;
      rise_capacitance : 0.00334516;
      fall_capacitance : 0.00329069;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001752, -0.001752, -0.001752, -0.001752, -0.001752, -0.001752, -0.001752");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001858, 0.001795, 0.001785, 0.001778, 0.001772, 0.001769, 0.001767");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00349669;
      rise_capacitance : 0.00349669;
      fall_capacitance : 0.00342379;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001752, -0.001752, -0.001752, -0.001752, -0.001752, -0.001752, -0.001752");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001858, 0.001795, 0.001785, 0.001778, 0.001772, 0.001769, 0.001767");
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355721;
      rise_capacitance : 0.00355702;
      fall_capacitance : 0.00355721;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001609, -0.001609, -0.001609, -0.001608, -0.001608, -0.001606");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002235, 0.002235, 0.002235, 0.002235, 0.002235, 0.002236, 0.002237");
        }
      }
    }
  }
}
