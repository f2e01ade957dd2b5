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
  cell (sg13g2_a221oi_1) {
    area : 14.5152;
    cell_leakage_power : 538.576;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&!C1&Y";
      value : 221.021;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&C1&!Y";
      value : 495.609;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&!C1&Y";
      value : 309.945;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&C1&!Y";
      value : 489.392;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&!C1&Y";
      value : 297.608;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&C1&!Y";
      value : 489.392;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&!C1&!Y";
      value : 1018.65;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&C1&!Y";
      value : 308.321;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&!C1&Y";
      value : 309.945;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&C1&!Y";
      value : 489.392;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&!C1&Y";
      value : 398.868;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&C1&!Y";
      value : 483.175;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&!C1&Y";
      value : 386.53;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&C1&!Y";
      value : 483.175;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&!C1&!Y";
      value : 1012.43;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&C1&!Y";
      value : 302.107;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&!C1&Y";
      value : 297.607;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&C1&!Y";
      value : 489.391;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&!C1&Y";
      value : 386.531;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&C1&!Y";
      value : 483.174;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&!C1&Y";
      value : 374.193;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&C1&!Y";
      value : 483.174;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&!C1&!Y";
      value : 1012.43;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&C1&!Y";
      value : 302.107;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&!C1&!Y";
      value : 1369.88;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&C1&!Y";
      value : 310.193;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&!C1&!Y";
      value : 1360.93;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&C1&!Y";
      value : 307.163;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&!C1&!Y";
      value : 1360.93;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&C1&!Y";
      value : 307.163;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&!C1&!Y";
      value : 646.043;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&C1&!Y";
      value : 247.977;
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
      function : "!((A1&A2)|(B1&B2)|C1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1675, 0.21073, 0.29502, 0.48068, 0.69572, 1.0507, 1.6446, 2.6341, 4.2829", \
            "0.18271, 0.22641, 0.31138, 0.49774, 0.71315, 1.0684, 1.6625, 2.6521, 4.301", \
            "0.19777, 0.24149, 0.3267, 0.51348, 0.72915, 1.0846, 1.6789, 2.6686, 4.3175", \
            "0.22541, 0.26892, 0.35411, 0.54125, 0.75725, 1.1131, 1.7076, 2.6975, 4.3466", \
            "0.27412, 0.31779, 0.40263, 0.58974, 0.80595, 1.1622, 1.7572, 2.7474, 4.3968", \
            "0.34214, 0.39426, 0.488, 0.67706, 0.89326, 1.2496, 1.845, 2.8357, 4.4855", \
            "0.42539, 0.49402, 0.61087, 0.83144, 1.0592, 1.4157, 2.0114, 3.0025, 4.6527", \
            "0.50553, 0.6056, 0.76824, 1.0535, 1.3296, 1.7319, 2.3408, 3.3323, 4.9828");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10796, 0.1648, 0.27766, 0.52853, 0.81999, 1.3016, 2.1075, 3.4504, 5.6879", \
            "0.108, 0.16481, 0.27767, 0.52854, 0.82, 1.3016, 2.1075, 3.4504, 5.688", \
            "0.10803, 0.16482, 0.27767, 0.52856, 0.82002, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.1082, 0.16487, 0.27767, 0.52856, 0.82003, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.11507, 0.16878, 0.27832, 0.52854, 0.82003, 1.3017, 2.1076, 3.4504, 5.688", \
            "0.14333, 0.19715, 0.29903, 0.53585, 0.82075, 1.3016, 2.1076, 3.4504, 5.6881", \
            "0.20448, 0.26257, 0.3704, 0.59398, 0.85773, 1.315, 2.1077, 3.4505, 5.6881", \
            "0.33625, 0.40208, 0.51981, 0.75531, 1.0127, 1.4282, 2.1666, 3.4611, 5.6881");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.076863, 0.10176, 0.14762, 0.24381, 0.35235, 0.52932, 0.82323, 1.311, 2.1221", \
            "0.091548, 0.11654, 0.16251, 0.25879, 0.36739, 0.54439, 0.83833, 1.3261, 2.1372", \
            "0.10709, 0.13191, 0.17792, 0.27429, 0.38293, 0.55998, 0.85395, 1.3417, 2.1528", \
            "0.14042, 0.16375, 0.20915, 0.30554, 0.41423, 0.59132, 0.88533, 1.3731, 2.1843", \
            "0.19593, 0.226, 0.27425, 0.36923, 0.47779, 0.65487, 0.94877, 1.4366, 2.2477", \
            "0.27507, 0.31699, 0.38445, 0.49863, 0.607, 0.78341, 1.077, 1.5645, 2.3754", \
            "0.38272, 0.4418, 0.53799, 0.70147, 0.84871, 1.0438, 1.3356, 1.8219, 2.6319", \
            "0.52485, 0.60745, 0.74393, 0.97949, 1.1931, 1.4745, 1.8443, 2.3417, 3.1485");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.092692, 0.11928, 0.17271, 0.29233, 0.43179, 0.66252, 1.0487, 1.6921, 2.7637", \
            "0.091341, 0.11871, 0.17253, 0.2923, 0.43179, 0.66253, 1.0487, 1.6921, 2.7637", \
            "0.090498, 0.11748, 0.17223, 0.29227, 0.4318, 0.66256, 1.0488, 1.6921, 2.7637", \
            "0.09862, 0.12177, 0.17221, 0.29213, 0.43184, 0.66259, 1.0488, 1.6921, 2.7637", \
            "0.13131, 0.14939, 0.18993, 0.29598, 0.4317, 0.66258, 1.0489, 1.6921, 2.7638", \
            "0.19371, 0.21755, 0.25808, 0.3415, 0.4558, 0.66716, 1.0489, 1.6924, 2.7639", \
            "0.29454, 0.32938, 0.38625, 0.4847, 0.5786, 0.74703, 1.0778, 1.6926, 2.7641", \
            "0.45139, 0.50457, 0.59007, 0.73252, 0.85994, 1.0314, 1.2893, 1.7995, 2.7791");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008693, 0.00873, 0.008764, 0.00879, 0.00877, 0.008591, 0.007908, 0.007069, 0.005872", \
            "0.008573, 0.008631, 0.008696, 0.008753, 0.008751, 0.008589, 0.007923, 0.007083, 0.005895", \
            "0.008503, 0.008562, 0.008638, 0.008714, 0.008725, 0.008578, 0.007929, 0.007087, 0.005908", \
            "0.008432, 0.008482, 0.008557, 0.008649, 0.00868, 0.008557, 0.007942, 0.007093, 0.005933", \
            "0.008376, 0.008412, 0.008471, 0.008562, 0.008609, 0.008525, 0.007976, 0.007109, 0.005987", \
            "0.008345, 0.008369, 0.008408, 0.008478, 0.008527, 0.008489, 0.008049, 0.007144, 0.006098", \
            "0.008406, 0.008407, 0.008417, 0.008449, 0.008482, 0.008477, 0.008187, 0.007217, 0.006306", \
            "0.008989, 0.008894, 0.008791, 0.008698, 0.008658, 0.008624, 0.008462, 0.007664, 0.006689");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003333, 0.003345, 0.003364, 0.003395, 0.003423, 0.003458, 0.003499, 0.003547, 0.0036", \
            "0.003216, 0.003242, 0.003274, 0.003316, 0.003348, 0.003386, 0.003429, 0.003478, 0.003532", \
            "0.00314, 0.003174, 0.003218, 0.003272, 0.00331, 0.003352, 0.003399, 0.00345, 0.003504", \
            "0.003058, 0.003095, 0.003148, 0.003218, 0.003266, 0.003316, 0.003368, 0.003422, 0.00348", \
            "0.003032, 0.003053, 0.003096, 0.003168, 0.003222, 0.00328, 0.003339, 0.003399, 0.00346", \
            "0.003194, 0.003177, 0.003169, 0.003191, 0.003226, 0.003273, 0.003329, 0.003389, 0.00345", \
            "0.003788, 0.00371, 0.003606, 0.003493, 0.003443, 0.003419, 0.003421, 0.003445, 0.003484", \
            "0.00531, 0.005146, 0.004895, 0.00454, 0.0043, 0.004077, 0.003897, 0.003772, 0.003701");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.18877, 0.23185, 0.3162, 0.50212, 0.71737, 1.0726, 1.6667, 2.6563, 4.3052", \
            "0.20507, 0.2484, 0.33304, 0.51924, 0.73464, 1.09, 1.6841, 2.6738, 4.3227", \
            "0.2208, 0.26421, 0.34902, 0.53541, 0.75092, 1.1063, 1.7006, 2.6903, 4.3392", \
            "0.24904, 0.29245, 0.37735, 0.56396, 0.77962, 1.1352, 1.7295, 2.7193, 4.3684", \
            "0.29857, 0.34194, 0.42677, 0.61349, 0.82926, 1.185, 1.7797, 2.7696, 4.4187", \
            "0.37226, 0.42238, 0.51391, 0.70178, 0.91768, 1.2735, 1.8684, 2.8585, 4.5078", \
            "0.46654, 0.53074, 0.64299, 0.8592, 1.0846, 1.4408, 2.0358, 3.0263, 4.6758", \
            "0.56694, 0.65863, 0.81212, 1.0887, 1.3605, 1.7595, 2.3664, 3.3572, 5.007");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12698, 0.18438, 0.29787, 0.5495, 0.84148, 1.3236, 2.1302, 3.4736, 5.7118", \
            "0.12699, 0.18439, 0.29788, 0.54951, 0.8415, 1.3236, 2.1302, 3.4736, 5.7119", \
            "0.127, 0.18439, 0.29788, 0.54953, 0.84151, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.12708, 0.18441, 0.29788, 0.54953, 0.84152, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.13194, 0.18706, 0.2982, 0.54952, 0.84154, 1.3237, 2.1302, 3.4736, 5.7118", \
            "0.15872, 0.21273, 0.31639, 0.55568, 0.84196, 1.3237, 2.1302, 3.4738, 5.7119", \
            "0.21907, 0.27741, 0.38554, 0.6104, 0.87673, 1.336, 2.1303, 3.4737, 5.7121", \
            "0.34782, 0.41452, 0.53307, 0.76975, 1.0279, 1.4461, 2.1873, 3.4838, 5.7121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.08472, 0.10958, 0.15541, 0.25158, 0.36011, 0.53707, 0.83098, 1.3187, 2.1298", \
            "0.10143, 0.12634, 0.17222, 0.26841, 0.37697, 0.55394, 0.84786, 1.3356, 2.1467", \
            "0.11697, 0.14187, 0.18781, 0.28405, 0.39265, 0.56965, 0.86359, 1.3513, 2.1625", \
            "0.14814, 0.17228, 0.21807, 0.31446, 0.42311, 0.60017, 0.89415, 1.3819, 2.1931", \
            "0.20305, 0.23128, 0.27898, 0.37517, 0.48399, 0.66122, 0.95528, 1.4431, 2.2543", \
            "0.28579, 0.32347, 0.38531, 0.49563, 0.60575, 0.78333, 1.0777, 1.5657, 2.3769", \
            "0.40126, 0.45534, 0.54288, 0.69267, 0.83191, 1.0263, 1.322, 1.8106, 2.6222", \
            "0.55633, 0.6346, 0.76247, 0.9798, 1.1756, 1.437, 1.7942, 2.2993, 3.1122");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.092077, 0.11892, 0.17255, 0.29228, 0.43178, 0.66252, 1.0487, 1.6921, 2.7637", \
            "0.091692, 0.11872, 0.17247, 0.29227, 0.43179, 0.66253, 1.0487, 1.6921, 2.7637", \
            "0.090893, 0.11824, 0.17236, 0.29228, 0.43182, 0.66254, 1.0488, 1.6921, 2.7637", \
            "0.094534, 0.11973, 0.1721, 0.29223, 0.43181, 0.6626, 1.0488, 1.6921, 2.7637", \
            "0.11519, 0.13641, 0.18249, 0.29443, 0.43178, 0.6626, 1.0489, 1.6921, 2.7638", \
            "0.16276, 0.1862, 0.22972, 0.32505, 0.44802, 0.66599, 1.0488, 1.6924, 2.7639", \
            "0.25024, 0.27966, 0.33103, 0.43044, 0.53639, 0.72285, 1.0702, 1.6931, 2.7642", \
            "0.39628, 0.43872, 0.50898, 0.63302, 0.7541, 0.93444, 1.2251, 1.772, 2.7773");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01041, 0.01042, 0.01043, 0.01044, 0.01042, 0.01023, 0.009532, 0.008738, 0.007547", \
            "0.01039, 0.01041, 0.01044, 0.01046, 0.01044, 0.01026, 0.009578, 0.00878, 0.007596", \
            "0.01037, 0.01039, 0.01042, 0.01045, 0.01044, 0.01027, 0.009602, 0.008797, 0.00762", \
            "0.01033, 0.01036, 0.01039, 0.01044, 0.01044, 0.01028, 0.009638, 0.00882, 0.007658", \
            "0.0103, 0.01033, 0.01036, 0.01041, 0.01042, 0.0103, 0.009706, 0.00886, 0.00773", \
            "0.01029, 0.01031, 0.01033, 0.01038, 0.0104, 0.01032, 0.009833, 0.008934, 0.007869", \
            "0.01035, 0.01035, 0.01036, 0.01039, 0.0104, 0.01037, 0.01004, 0.009062, 0.008123", \
            "0.01085, 0.01079, 0.01072, 0.01065, 0.01061, 0.01057, 0.01039, 0.009544, 0.008567");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003483, 0.003492, 0.003509, 0.003539, 0.003567, 0.003601, 0.003642, 0.00369, 0.003743", \
            "0.003398, 0.003413, 0.003435, 0.003469, 0.003497, 0.003533, 0.003575, 0.003623, 0.003676", \
            "0.003345, 0.003366, 0.003394, 0.003435, 0.003466, 0.003504, 0.003547, 0.003596, 0.003649", \
            "0.003278, 0.003305, 0.003343, 0.003395, 0.003432, 0.003474, 0.003521, 0.003572, 0.003627", \
            "0.003219, 0.003245, 0.003287, 0.003349, 0.003394, 0.003444, 0.003496, 0.003551, 0.003609", \
            "0.003238, 0.003249, 0.003275, 0.003325, 0.00337, 0.003421, 0.003478, 0.003536, 0.003596", \
            "0.003531, 0.003504, 0.003474, 0.003456, 0.00346, 0.00348, 0.003514, 0.003558, 0.003609", \
            "0.004614, 0.004501, 0.00434, 0.004131, 0.004001, 0.00389, 0.003808, 0.00376, 0.003744");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14648, 0.18971, 0.27401, 0.45965, 0.6747, 1.0297, 1.6236, 2.6131, 4.2619", \
            "0.15884, 0.20253, 0.2875, 0.47386, 0.68927, 1.0445, 1.6386, 2.6282, 4.2771", \
            "0.17218, 0.21589, 0.3011, 0.48787, 0.70354, 1.059, 1.6533, 2.643, 4.2919", \
            "0.19786, 0.24137, 0.32655, 0.51369, 0.72968, 1.0855, 1.6801, 2.6699, 4.319", \
            "0.24435, 0.29094, 0.37598, 0.56315, 0.77938, 1.1356, 1.7306, 2.7208, 4.3701", \
            "0.30878, 0.36887, 0.47004, 0.66192, 0.87833, 1.2348, 1.8302, 2.8209, 4.4706", \
            "0.38649, 0.47099, 0.60733, 0.84544, 1.0769, 1.4339, 2.0298, 3.021, 4.6711", \
            "0.47756, 0.59551, 0.78591, 1.1101, 1.4086, 1.823, 2.431, 3.4226, 5.0732");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10795, 0.16479, 0.27766, 0.52853, 0.81999, 1.3016, 2.1075, 3.4504, 5.6879", \
            "0.10798, 0.16481, 0.27767, 0.52854, 0.82001, 1.3016, 2.1075, 3.4504, 5.688", \
            "0.10802, 0.16482, 0.27766, 0.52856, 0.82003, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.10882, 0.16504, 0.27769, 0.52855, 0.82005, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.12557, 0.17569, 0.28115, 0.52855, 0.82002, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.16993, 0.22196, 0.31629, 0.54162, 0.82178, 1.3016, 2.1076, 3.4505, 5.688", \
            "0.25379, 0.31419, 0.41862, 0.62495, 0.87325, 1.3185, 2.1076, 3.4505, 5.6882", \
            "0.39702, 0.47298, 0.6009, 0.83587, 1.0773, 1.4643, 2.1767, 3.4589, 5.688");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.065954, 0.088055, 0.13042, 0.2227, 0.32905, 0.50419, 0.7968, 1.2839, 2.095", \
            "0.080546, 0.103, 0.14573, 0.23829, 0.34476, 0.51999, 0.81266, 1.2998, 2.1109", \
            "0.095764, 0.11827, 0.16119, 0.25395, 0.36051, 0.53583, 0.82855, 1.3157, 2.1269", \
            "0.12573, 0.14951, 0.19232, 0.28524, 0.3919, 0.56733, 0.86012, 1.3473, 2.1585", \
            "0.17047, 0.20366, 0.25541, 0.34889, 0.45546, 0.63089, 0.92365, 1.4109, 2.2221", \
            "0.23226, 0.27961, 0.35363, 0.47483, 0.58456, 0.75938, 1.0518, 1.5388, 2.3498", \
            "0.31387, 0.38133, 0.48805, 0.6636, 0.81783, 1.0188, 1.3103, 1.7961, 2.6062", \
            "0.41842, 0.51326, 0.66535, 0.91949, 1.1445, 1.4361, 1.8145, 2.3156, 3.1226");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07228, 0.09913, 0.1526, 0.27216, 0.41152, 0.64199, 1.0278, 1.6705, 2.7415", \
            "0.072185, 0.099128, 0.15262, 0.27218, 0.41153, 0.642, 1.0278, 1.6705, 2.7415", \
            "0.073662, 0.099205, 0.15264, 0.27219, 0.41154, 0.64201, 1.0278, 1.6705, 2.7415", \
            "0.086259, 0.10728, 0.15479, 0.27221, 0.41158, 0.64207, 1.0278, 1.6706, 2.7415", \
            "0.12252, 0.141, 0.1778, 0.27893, 0.41185, 0.64207, 1.0279, 1.6706, 2.7415", \
            "0.18464, 0.20934, 0.25054, 0.33081, 0.44077, 0.64839, 1.0279, 1.6706, 2.7417", \
            "0.28325, 0.31968, 0.37821, 0.47772, 0.57125, 0.73431, 1.0601, 1.6716, 2.742", \
            "0.43663, 0.49195, 0.57993, 0.72468, 0.85294, 1.0246, 1.2789, 1.783, 2.7585");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006515, 0.006553, 0.006587, 0.006611, 0.006593, 0.00642, 0.005751, 0.004427, 0.003243", \
            "0.006395, 0.006453, 0.006518, 0.006575, 0.006575, 0.006419, 0.005769, 0.004442, 0.003267", \
            "0.006325, 0.006384, 0.006459, 0.006536, 0.006549, 0.006409, 0.005777, 0.004447, 0.003281", \
            "0.006253, 0.006304, 0.006378, 0.006471, 0.006503, 0.006389, 0.005791, 0.004454, 0.003308", \
            "0.0062, 0.006235, 0.006293, 0.006384, 0.006433, 0.006355, 0.005821, 0.004468, 0.003362", \
            "0.006195, 0.006212, 0.006245, 0.006308, 0.006356, 0.006317, 0.005883, 0.004499, 0.003466", \
            "0.006403, 0.006372, 0.006348, 0.006344, 0.006356, 0.006333, 0.006024, 0.004818, 0.003668", \
            "0.007414, 0.007238, 0.007037, 0.006829, 0.006718, 0.006617, 0.006384, 0.005498, 0.004075");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002134, 0.002154, 0.002172, 0.002191, 0.002204, 0.002219, 0.002236, 0.002257, 0.00228", \
            "0.002013, 0.002066, 0.002118, 0.002164, 0.002189, 0.002212, 0.002234, 0.002258, 0.002283", \
            "0.001928, 0.001993, 0.002065, 0.002133, 0.002169, 0.0022, 0.002228, 0.002255, 0.002283", \
            "0.00184, 0.001903, 0.001988, 0.002081, 0.002132, 0.002175, 0.002213, 0.002246, 0.002278", \
            "0.001828, 0.00186, 0.001923, 0.002019, 0.002081, 0.002139, 0.002189, 0.002231, 0.002269", \
            "0.002026, 0.001999, 0.001989, 0.002023, 0.002066, 0.002118, 0.002171, 0.002218, 0.002261", \
            "0.002696, 0.002583, 0.00244, 0.002304, 0.002254, 0.002234, 0.002239, 0.002258, 0.002285", \
            "0.004319, 0.004105, 0.003792, 0.003371, 0.003095, 0.002845, 0.002666, 0.002546, 0.002473");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16775, 0.21083, 0.29518, 0.48109, 0.69635, 1.0516, 1.6457, 2.6353, 4.2842", \
            "0.18119, 0.22453, 0.30917, 0.49537, 0.71077, 1.0661, 1.6602, 2.6499, 4.2989", \
            "0.1952, 0.23862, 0.32342, 0.5098, 0.72531, 1.0807, 1.675, 2.6647, 4.3136", \
            "0.22149, 0.2649, 0.34979, 0.53639, 0.75204, 1.1076, 1.702, 2.6918, 4.3408", \
            "0.27094, 0.31521, 0.40012, 0.58689, 0.80269, 1.1585, 1.753, 2.7429, 4.3921", \
            "0.3443, 0.40012, 0.49704, 0.68666, 0.90275, 1.2587, 1.8536, 2.8437, 4.493", \
            "0.43809, 0.51513, 0.64345, 0.87422, 1.1023, 1.4589, 2.0542, 3.0447, 4.6943", \
            "0.55114, 0.65874, 0.83731, 1.1491, 1.4412, 1.8508, 2.4565, 3.4476, 5.0974");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12698, 0.18438, 0.29787, 0.5495, 0.84148, 1.3236, 2.1302, 3.4736, 5.7118", \
            "0.12699, 0.18438, 0.29788, 0.54952, 0.8415, 1.3236, 2.1302, 3.4736, 5.7119", \
            "0.127, 0.18439, 0.29788, 0.54953, 0.84151, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.12734, 0.18449, 0.29789, 0.54953, 0.84152, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.13991, 0.19235, 0.30011, 0.54953, 0.84153, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.18307, 0.23497, 0.33119, 0.56055, 0.84273, 1.3237, 2.1303, 3.4737, 5.7119", \
            "0.26718, 0.32675, 0.43088, 0.63895, 0.89091, 1.3391, 2.1302, 3.4737, 5.712", \
            "0.40915, 0.48551, 0.61324, 0.84808, 1.0901, 1.4806, 2.1967, 3.4816, 5.7121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074039, 0.096023, 0.1383, 0.23052, 0.33684, 0.51197, 0.80456, 1.2916, 2.1028", \
            "0.090804, 0.11306, 0.1556, 0.248, 0.3544, 0.52958, 0.82221, 1.3093, 2.1204", \
            "0.10606, 0.12847, 0.17122, 0.26379, 0.37028, 0.54554, 0.83821, 1.3253, 2.1365", \
            "0.13523, 0.1583, 0.20128, 0.29418, 0.40081, 0.57618, 0.86894, 1.3561, 2.1673", \
            "0.18219, 0.21168, 0.26058, 0.35466, 0.46156, 0.63721, 0.93015, 1.4174, 2.2287", \
            "0.24998, 0.29165, 0.35788, 0.47223, 0.58295, 0.75912, 1.0525, 1.54, 2.3514", \
            "0.33989, 0.40194, 0.49891, 0.65841, 0.80256, 1.0007, 1.2965, 1.7847, 2.5965", \
            "0.45642, 0.5473, 0.69093, 0.92598, 1.1318, 1.4014, 1.7648, 2.2729, 3.0863");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.072254, 0.09912, 0.1526, 0.27216, 0.41152, 0.64199, 1.0278, 1.6705, 2.7415", \
            "0.07222, 0.099117, 0.15261, 0.27217, 0.41153, 0.642, 1.0278, 1.6705, 2.7415", \
            "0.07238, 0.099078, 0.15262, 0.27218, 0.41154, 0.64202, 1.0278, 1.6705, 2.7415", \
            "0.078765, 0.10285, 0.15349, 0.27219, 0.41157, 0.64203, 1.0278, 1.6705, 2.7415", \
            "0.10298, 0.12409, 0.16757, 0.27619, 0.41174, 0.6421, 1.0279, 1.6706, 2.7415", \
            "0.15236, 0.17595, 0.21918, 0.31151, 0.43129, 0.64661, 1.0279, 1.6706, 2.7417", \
            "0.24121, 0.27108, 0.32254, 0.42104, 0.52584, 0.70786, 1.0516, 1.6716, 2.7419", \
            "0.38655, 0.43, 0.50121, 0.6254, 0.74572, 0.92465, 1.2122, 1.7542, 2.7559");
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008236, 0.008246, 0.008257, 0.008267, 0.008243, 0.008061, 0.007377, 0.006097, 0.004919", \
            "0.008214, 0.008236, 0.00826, 0.008285, 0.008269, 0.008097, 0.007426, 0.00614, 0.004969", \
            "0.008189, 0.008214, 0.008245, 0.008278, 0.008269, 0.008106, 0.00745, 0.006158, 0.004994", \
            "0.008156, 0.008181, 0.008216, 0.008259, 0.00826, 0.008116, 0.007488, 0.006182, 0.005034", \
            "0.008129, 0.00815, 0.008182, 0.008229, 0.008242, 0.008126, 0.007553, 0.006221, 0.005106", \
            "0.008134, 0.008146, 0.008168, 0.008205, 0.008225, 0.008148, 0.007667, 0.00629, 0.005238", \
            "0.008319, 0.0083, 0.008282, 0.008274, 0.008274, 0.008226, 0.007874, 0.006617, 0.005483", \
            "0.00923, 0.009109, 0.008951, 0.008769, 0.008665, 0.008558, 0.008301, 0.007373, 0.00595");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002303, 0.002313, 0.002324, 0.002338, 0.002349, 0.002363, 0.00238, 0.0024, 0.002423", \
            "0.002222, 0.002257, 0.002291, 0.002323, 0.002342, 0.002361, 0.002382, 0.002404, 0.002428", \
            "0.00215, 0.002199, 0.002251, 0.002301, 0.002328, 0.002353, 0.002378, 0.002402, 0.002428", \
            "0.002055, 0.002112, 0.002182, 0.002257, 0.002298, 0.002334, 0.002366, 0.002396, 0.002425", \
            "0.001975, 0.002023, 0.002095, 0.002189, 0.002246, 0.002298, 0.002343, 0.002381, 0.002417", \
            "0.002002, 0.002019, 0.002058, 0.002134, 0.002194, 0.002255, 0.002311, 0.002361, 0.002404", \
            "0.002346, 0.002302, 0.002262, 0.002242, 0.002253, 0.002282, 0.002321, 0.002364, 0.002405", \
            "0.003559, 0.0034, 0.003184, 0.002922, 0.002766, 0.002652, 0.002575, 0.002531, 0.002514");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12796, 0.17181, 0.25695, 0.44353, 0.65909, 1.0145, 1.6087, 2.5984, 4.2474", \
            "0.13785, 0.18197, 0.26767, 0.45505, 0.67108, 1.0269, 1.6214, 2.6113, 4.2604", \
            "0.14989, 0.19387, 0.27962, 0.46731, 0.68361, 1.0397, 1.6344, 2.6245, 4.2737", \
            "0.17607, 0.21957, 0.30493, 0.49258, 0.70906, 1.0655, 1.6605, 2.6508, 4.3002", \
            "0.22971, 0.2752, 0.35869, 0.54538, 0.76157, 1.118, 1.7132, 2.7038, 4.3535", \
            "0.3044, 0.36619, 0.46787, 0.65528, 0.87013, 1.2255, 1.8203, 2.8107, 4.4604", \
            "0.40099, 0.48551, 0.62535, 0.86795, 1.0935, 1.4459, 2.0383, 3.0272, 4.676", \
            "0.52603, 0.63902, 0.82897, 1.1634, 1.4725, 1.8897, 2.484, 3.4673, 5.1121");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12671, 0.18429, 0.29786, 0.5495, 0.84148, 1.3236, 2.1302, 3.4736, 5.7118", \
            "0.1264, 0.18421, 0.29786, 0.54951, 0.8415, 1.3236, 2.1302, 3.4736, 5.7119", \
            "0.12559, 0.18394, 0.29784, 0.54954, 0.84151, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.12778, 0.18299, 0.29753, 0.54952, 0.84152, 1.3237, 2.1302, 3.4736, 5.7119", \
            "0.15314, 0.20051, 0.30229, 0.54929, 0.84153, 1.3237, 2.1303, 3.4737, 5.7119", \
            "0.20656, 0.26143, 0.35181, 0.5667, 0.84287, 1.3237, 2.1303, 3.4738, 5.7119", \
            "0.29115, 0.36262, 0.47643, 0.67717, 0.91227, 1.3442, 2.1302, 3.4737, 5.7121", \
            "0.42113, 0.51783, 0.67129, 0.93022, 1.1714, 1.5367, 2.2189, 3.4811, 5.7121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031455, 0.043142, 0.065639, 0.11515, 0.17256, 0.26741, 0.42614, 0.69062, 1.1313", \
            "0.049151, 0.06094, 0.083728, 0.13349, 0.19103, 0.28596, 0.44475, 0.70926, 1.15", \
            "0.064149, 0.078929, 0.10183, 0.15168, 0.20927, 0.30428, 0.46311, 0.72764, 1.1684", \
            "0.086014, 0.10761, 0.13754, 0.18788, 0.2455, 0.34055, 0.49941, 0.76399, 1.2047", \
            "0.11644, 0.14891, 0.19403, 0.26034, 0.31857, 0.41352, 0.57235, 0.83682, 1.2776", \
            "0.15634, 0.2051, 0.27391, 0.37534, 0.45785, 0.56054, 0.7191, 0.98335, 1.4238", \
            "0.20582, 0.27758, 0.3812, 0.53678, 0.66387, 0.81981, 1.0127, 1.2774, 1.7171", \
            "0.26404, 0.36633, 0.51847, 0.75331, 0.94861, 1.1897, 1.4865, 1.8486, 2.3063");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0365, 0.05269, 0.083358, 0.14953, 0.22617, 0.35303, 0.56556, 0.91991, 1.5106", \
            "0.039258, 0.053249, 0.083365, 0.14954, 0.22618, 0.35304, 0.56557, 0.91992, 1.5106", \
            "0.048161, 0.058818, 0.084759, 0.14958, 0.2262, 0.35305, 0.56559, 0.91994, 1.5106", \
            "0.073038, 0.078174, 0.096651, 0.15208, 0.22622, 0.35315, 0.5656, 0.91994, 1.5106", \
            "0.11539, 0.12224, 0.1369, 0.17586, 0.23702, 0.3541, 0.56575, 0.92008, 1.5106", \
            "0.18445, 0.19474, 0.21538, 0.25499, 0.29716, 0.38839, 0.57371, 0.92034, 1.5109", \
            "0.2946, 0.31165, 0.34421, 0.4029, 0.45703, 0.5301, 0.6656, 0.95468, 1.5117", \
            "0.46946, 0.49782, 0.55103, 0.64458, 0.72732, 0.83427, 0.97442, 1.1801, 1.6243");
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007835, 0.007878, 0.007924, 0.007963, 0.007955, 0.007793, 0.007138, 0.005838, 0.00473", \
            "0.00769, 0.007745, 0.007816, 0.007892, 0.007907, 0.007767, 0.007136, 0.005835, 0.004724", \
            "0.007622, 0.007673, 0.007747, 0.007837, 0.007867, 0.007745, 0.007136, 0.005834, 0.004719", \
            "0.007578, 0.007613, 0.007673, 0.007765, 0.007807, 0.007711, 0.007139, 0.005832, 0.004711", \
            "0.007614, 0.007621, 0.007646, 0.007706, 0.007746, 0.007674, 0.00716, 0.005837, 0.004756", \
            "0.007831, 0.007798, 0.007765, 0.007751, 0.007753, 0.007683, 0.007238, 0.005871, 0.004853", \
            "0.008445, 0.008349, 0.008225, 0.008079, 0.007995, 0.007877, 0.007488, 0.006227, 0.005078", \
            "0.009945, 0.009735, 0.009453, 0.009083, 0.008833, 0.00857, 0.008164, 0.007112, 0.005615");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0001766, -7.142e-5, -1.829e-6, 3.957e-5, 5.449e-5, 6.417e-5, 7.084e-5, 7.576e-5, 8.002e-5", \
            "-0.0003131, -0.0001735, -4.624e-5, 4.735e-5, 8.468e-5, 0.0001098, 0.0001265, 0.0001378, 0.000146", \
            "-0.0003761, -0.0002448, -0.0001013, 2.174e-5, 7.497e-5, 0.0001121, 0.0001372, 0.0001538, 0.0001655", \
            "-0.0004174, -0.0003202, -0.0001826, -3.469e-5, 3.894e-5, 9.381e-5, 0.0001321, 0.0001579, 0.0001755", \
            "-0.0003645, -0.0003315, -0.000246, -0.0001084, -2.142e-5, 5.186e-5, 0.0001082, 0.0001468, 0.0001732", \
            "-6.96e-5, -0.0001345, -0.0001593, -0.0001138, -5.254e-5, 1.644e-5, 7.957e-5, 0.000129, 0.0001641", \
            "0.0007756, 0.0005832, 0.0003705, 0.0001812, 0.0001299, 0.0001184, 0.0001335, 0.0001586, 0.0001827", \
            "0.002694, 0.002345, 0.001901, 0.00137, 0.001045, 0.0007575, 0.00056, 0.0004432, 0.0003697");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&!B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10302, 0.14675, 0.23153, 0.41757, 0.63278, 0.98789, 1.5819, 2.5714, 4.2202", \
            "0.11266, 0.1566, 0.24203, 0.42899, 0.64472, 1.0002, 1.5945, 2.5842, 4.2332", \
            "0.12493, 0.16854, 0.25392, 0.44118, 0.65721, 1.013, 1.6075, 2.5974, 4.2465", \
            "0.15232, 0.19452, 0.2793, 0.46643, 0.68263, 1.0388, 1.6336, 2.6237, 4.273", \
            "0.19997, 0.24967, 0.33336, 0.51931, 0.73515, 1.0913, 1.6863, 2.6767, 4.3263", \
            "0.26278, 0.33083, 0.43914, 0.62949, 0.84385, 1.1989, 1.7934, 2.7837, 4.4332", \
            "0.34364, 0.43621, 0.58531, 0.83747, 1.0676, 1.4195, 2.0115, 3.0001, 4.6487", \
            "0.44915, 0.57219, 0.77367, 1.1209, 1.4375, 1.8611, 2.4575, 3.4404, 5.085");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10736, 0.16462, 0.27764, 0.52853, 0.81999, 1.3016, 2.1075, 3.4504, 5.688", \
            "0.10662, 0.1644, 0.27763, 0.52854, 0.82, 1.3016, 2.1075, 3.4504, 5.688", \
            "0.10491, 0.16381, 0.27757, 0.52855, 0.82002, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.11235, 0.16471, 0.27688, 0.52856, 0.82004, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.14316, 0.18778, 0.28521, 0.52802, 0.82003, 1.3016, 2.1076, 3.4504, 5.688", \
            "0.19319, 0.24971, 0.34069, 0.5497, 0.82243, 1.3016, 2.1076, 3.4505, 5.6881", \
            "0.27335, 0.34788, 0.46442, 0.6661, 0.89707, 1.3248, 2.1075, 3.4505, 5.6881", \
            "0.39782, 0.49781, 0.65499, 0.91762, 1.1602, 1.5231, 2.2006, 3.4588, 5.6881");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031228, 0.042911, 0.065386, 0.11483, 0.17217, 0.26689, 0.42543, 0.6896, 1.1298", \
            "0.048926, 0.060712, 0.083469, 0.13317, 0.19063, 0.28545, 0.44404, 0.70824, 1.1485", \
            "0.063799, 0.078669, 0.10157, 0.15136, 0.20888, 0.30376, 0.46239, 0.72662, 1.1669", \
            "0.085453, 0.1072, 0.13724, 0.18756, 0.2451, 0.34003, 0.4987, 0.76297, 1.2032", \
            "0.11546, 0.14818, 0.19351, 0.25996, 0.31816, 0.413, 0.57159, 0.83579, 1.2761", \
            "0.15449, 0.20371, 0.2729, 0.37461, 0.45726, 0.56002, 0.71835, 0.98227, 1.4222", \
            "0.202, 0.2747, 0.37908, 0.53527, 0.66265, 0.81882, 1.0118, 1.2763, 1.7155", \
            "0.2551, 0.35981, 0.5137, 0.74991, 0.94587, 1.1875, 1.4847, 1.8471, 2.3047");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024525, 0.041283, 0.073232, 0.14003, 0.21675, 0.34366, 0.55626, 0.91066, 1.5014", \
            "0.027346, 0.041886, 0.073218, 0.14004, 0.21677, 0.34368, 0.55627, 0.91067, 1.5014", \
            "0.036864, 0.04748, 0.074639, 0.14008, 0.21679, 0.34371, 0.55629, 0.91068, 1.5014", \
            "0.059494, 0.067684, 0.086586, 0.14258, 0.21682, 0.34373, 0.55631, 0.91071, 1.5014", \
            "0.097616, 0.10811, 0.12642, 0.16642, 0.22758, 0.3448, 0.55654, 0.91075, 1.5014", \
            "0.15751, 0.17358, 0.19988, 0.24442, 0.28786, 0.37898, 0.56424, 0.91091, 1.5018", \
            "0.25275, 0.27862, 0.3201, 0.38678, 0.44474, 0.52079, 0.65619, 0.94536, 1.5023", \
            "0.40527, 0.44655, 0.5133, 0.61941, 0.70835, 0.82014, 0.96381, 1.171, 1.6149");
        }
      }
      internal_power () {
        related_pin : "C1";
        when : "!A1&A2&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006327, 0.006387, 0.006441, 0.006483, 0.006476, 0.00632, 0.005679, 0.004321, 0.003147", \
            "0.006168, 0.006238, 0.006323, 0.006406, 0.006424, 0.006292, 0.005676, 0.004317, 0.003156", \
            "0.006106, 0.006166, 0.00625, 0.006349, 0.006382, 0.006268, 0.005674, 0.004315, 0.003165", \
            "0.006078, 0.006114, 0.006177, 0.006273, 0.006319, 0.006231, 0.005675, 0.004312, 0.003185", \
            "0.006136, 0.006137, 0.006157, 0.006214, 0.006255, 0.006189, 0.00569, 0.004315, 0.003227", \
            "0.006382, 0.006335, 0.006289, 0.006263, 0.006261, 0.006193, 0.00576, 0.004346, 0.003322", \
            "0.007041, 0.006918, 0.006768, 0.006599, 0.006505, 0.006381, 0.005998, 0.004754, 0.003542", \
            "0.008615, 0.008355, 0.008026, 0.007618, 0.007349, 0.007072, 0.006662, 0.005618, 0.004072");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0001792, -7.24e-5, -2.104e-6, 3.95e-5, 5.443e-5, 6.412e-5, 7.077e-5, 7.565e-5, 7.996e-5", \
            "-0.000316, -0.0001751, -4.692e-5, 4.719e-5, 8.452e-5, 0.0001097, 0.0001265, 0.0001376, 0.000146", \
            "-0.0003786, -0.0002465, -0.000102, 2.147e-5, 7.481e-5, 0.000112, 0.000137, 0.0001538, 0.0001654", \
            "-0.0004191, -0.0003216, -0.0001835, -3.496e-5, 3.878e-5, 9.367e-5, 0.000132, 0.0001578, 0.0001754", \
            "-0.0003647, -0.0003322, -0.0002466, -0.0001087, -2.158e-5, 5.171e-5, 0.0001081, 0.0001467, 0.0001732", \
            "-7.206e-5, -0.0001356, -0.0001594, -0.000114, -5.269e-5, 1.63e-5, 7.945e-5, 0.0001289, 0.000164", \
            "0.0007385, 0.0005546, 0.0003547, 0.0001808, 0.0001297, 0.0001183, 0.0001335, 0.0001584, 0.0001827", \
            "0.00259, 0.002253, 0.001823, 0.001314, 0.001008, 0.000746, 0.0005597, 0.000443, 0.0003696");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&!B1&B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078449, 0.12202, 0.20633, 0.3917, 0.60652, 0.9613, 1.555, 2.5443, 4.193", \
            "0.088126, 0.13151, 0.21655, 0.40301, 0.6184, 0.97362, 1.5676, 2.5572, 4.206", \
            "0.10116, 0.14359, 0.2284, 0.41514, 0.63086, 0.98639, 1.5807, 2.5703, 4.2193", \
            "0.12843, 0.17018, 0.25389, 0.44036, 0.65624, 1.0121, 1.6067, 2.5967, 4.2458", \
            "0.16618, 0.22199, 0.30838, 0.49335, 0.70878, 1.0646, 1.6594, 2.6496, 4.299", \
            "0.21547, 0.29217, 0.40888, 0.60383, 0.81763, 1.1722, 1.7665, 2.7566, 4.406", \
            "0.2792, 0.38262, 0.54301, 0.8061, 1.0418, 1.393, 1.9846, 2.9731, 4.6215", \
            "0.36323, 0.50004, 0.71554, 1.0771, 1.4018, 1.8321, 2.4309, 3.4135, 5.0578");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087405, 0.14474, 0.25738, 0.50756, 0.79851, 1.2795, 2.0849, 3.4271, 5.6641", \
            "0.085714, 0.14421, 0.25734, 0.50758, 0.79852, 1.2796, 2.0849, 3.4271, 5.6641", \
            "0.086502, 0.14291, 0.25721, 0.50759, 0.79854, 1.2796, 2.0849, 3.4271, 5.6641", \
            "0.099551, 0.14788, 0.25582, 0.50758, 0.79855, 1.2796, 2.0849, 3.4271, 5.6641", \
            "0.13119, 0.17704, 0.26917, 0.50674, 0.79854, 1.2796, 2.0849, 3.4271, 5.6641", \
            "0.17991, 0.23829, 0.33075, 0.53328, 0.8023, 1.2796, 2.085, 3.4271, 5.6642", \
            "0.25586, 0.33322, 0.45252, 0.65565, 0.8823, 1.3057, 2.0847, 3.4273, 5.6643", \
            "0.37634, 0.47847, 0.63881, 0.90507, 1.149, 1.5098, 2.1825, 3.4367, 5.6643");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031005, 0.042682, 0.065134, 0.11452, 0.17178, 0.26639, 0.42473, 0.68859, 1.1283", \
            "0.048704, 0.060482, 0.08321, 0.13286, 0.19024, 0.28494, 0.44334, 0.70723, 1.147", \
            "0.063447, 0.078412, 0.10131, 0.15104, 0.20849, 0.30325, 0.46169, 0.72561, 1.1654", \
            "0.084894, 0.10679, 0.13694, 0.18724, 0.24471, 0.33951, 0.49799, 0.76195, 1.2018", \
            "0.1145, 0.14746, 0.19299, 0.25958, 0.31776, 0.41249, 0.57085, 0.83478, 1.2746", \
            "0.15272, 0.20237, 0.27191, 0.3739, 0.45666, 0.5595, 0.71762, 0.9812, 1.4207", \
            "0.1985, 0.27199, 0.37703, 0.53379, 0.66145, 0.81784, 1.011, 1.2752, 1.7139", \
            "0.24762, 0.354, 0.50927, 0.74667, 0.94322, 1.1853, 1.483, 1.8456, 2.3031");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020202, 0.034971, 0.0645, 0.13047, 0.20727, 0.33428, 0.54695, 0.90141, 1.4922", \
            "0.023069, 0.035594, 0.064531, 0.13048, 0.20729, 0.3343, 0.54696, 0.90142, 1.4922", \
            "0.03191, 0.041217, 0.065972, 0.13049, 0.20729, 0.33431, 0.54697, 0.90143, 1.4922", \
            "0.048526, 0.059488, 0.077958, 0.13305, 0.20734, 0.33432, 0.547, 0.90144, 1.4922", \
            "0.077249, 0.093151, 0.11569, 0.15692, 0.21818, 0.33536, 0.54712, 0.90155, 1.4923", \
            "0.12468, 0.14955, 0.18317, 0.2334, 0.27851, 0.36964, 0.55512, 0.90171, 1.4925", \
            "0.20127, 0.24083, 0.29403, 0.37, 0.43213, 0.51138, 0.64713, 0.93592, 1.4933", \
            "0.32586, 0.38772, 0.47245, 0.5932, 0.68889, 0.80578, 0.95332, 1.1618, 1.6056");
        }
      }
      internal_power () {
        related_pin : "C1";
        when : "!A1&A2&!B1&B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004793, 0.004885, 0.004955, 0.005, 0.004994, 0.004844, 0.004217, 0.002525, -0.001066", \
            "0.004626, 0.004718, 0.004823, 0.004918, 0.004939, 0.004814, 0.004213, 0.002545, -0.001024", \
            "0.00458, 0.004649, 0.004747, 0.004857, 0.004894, 0.004788, 0.00421, 0.002565, -0.000983", \
            "0.004575, 0.00461, 0.004676, 0.004778, 0.004828, 0.004748, 0.004207, 0.002606, -0.0009019", \
            "0.004663, 0.004654, 0.004666, 0.00472, 0.004761, 0.004702, 0.004217, 0.002693, -0.0007376", \
            "0.004949, 0.004879, 0.004814, 0.004774, 0.004767, 0.0047, 0.004279, 0.00288, -0.0004112", \
            "0.005667, 0.005499, 0.005315, 0.00512, 0.005013, 0.004885, 0.004506, 0.003278, 0.0002307", \
            "0.007336, 0.007001, 0.006609, 0.006154, 0.005865, 0.005574, 0.005158, 0.004123, 0.001456");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0001818, -7.337e-5, -2.279e-6, 3.943e-5, 5.437e-5, 6.417e-5, 7.084e-5, 7.576e-5, 8.002e-5", \
            "-0.0003188, -0.0001766, -4.749e-5, 4.712e-5, 8.456e-5, 0.0001098, 0.0001265, 0.0001378, 0.000146", \
            "-0.0003811, -0.000248, -0.0001027, 2.13e-5, 7.485e-5, 0.000112, 0.0001371, 0.0001538, 0.0001655", \
            "-0.0004206, -0.0003228, -0.0001841, -3.522e-5, 3.862e-5, 9.372e-5, 0.0001321, 0.0001579, 0.0001755", \
            "-0.0003645, -0.0003328, -0.0002472, -0.000109, -2.173e-5, 5.167e-5, 0.0001081, 0.0001468, 0.0001732", \
            "-7.533e-5, -0.0001345, -0.0001593, -0.0001142, -5.284e-5, 1.627e-5, 7.944e-5, 0.000129, 0.000164", \
            "0.0007045, 0.000528, 0.0003401, 0.0001812, 0.0001299, 0.0001184, 0.0001335, 0.0001586, 0.0001827", \
            "0.002497, 0.002169, 0.001752, 0.001263, 0.0009764, 0.0007368, 0.00056, 0.0004432, 0.0003697");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00339662;
      rise_capacitance : 0.00337411;
      fall_capacitance : 0.00339662;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001608, -0.001608, -0.001608, -0.001608, -0.001607, -0.001605");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002236, 0.002236, 0.002236, 0.002236, 0.002236, 0.002237, 0.002238");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00331404;
      rise_capacitance : 0.00331404;
      fall_capacitance : 0.00326245;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001752, -0.001752, -0.001752, -0.001752, -0.001751, -0.001751, -0.001751");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001859, 0.001796, 0.001786, 0.001778, 0.001773, 0.00177, 0.001768");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341794;
      rise_capacitance : 0.00339894;
      fall_capacitance : 0.00341794;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001608, -0.001608, -0.001608, -0.001608, -0.001607, -0.001605");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002236, 0.002236, 0.002236, 0.002236, 0.002236, 0.002237, 0.002238");
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00333863;
      rise_capacitance : 0.00333863;
      fall_capacitance : 0.00328388;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001752, -0.001752, -0.001752, -0.001752, -0.001751, -0.001751, -0.001751");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001859, 0.001796, 0.001786, 0.001778, 0.001773, 0.00177, 0.001768");
        }
      }
    }
    pin (C1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0035572;
      rise_capacitance : 0.003557;
      fall_capacitance : 0.0035572;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000385, -0.000385, -0.0003849, -0.0003847, -0.0003844, -0.0003838, -0.0003826");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000395, 0.0003951, 0.0003952, 0.0003953, 0.0003957, 0.0003964, 0.0003977");
        }
      }
    }
  }
}
