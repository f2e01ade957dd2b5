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
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 69.325;
    leakage_power () {
      when : "!A&!B&Y";
      value : 151.109;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 96.8384;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 23.069;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 6.28337;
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029697, 0.041048, 0.063185, 0.11184, 0.16816, 0.26113, 0.41667, 0.67582, 1.1077", \
            "0.040182, 0.052503, 0.074568, 0.12335, 0.17982, 0.27293, 0.4286, 0.68783, 1.1198", \
            "0.046213, 0.061004, 0.085284, 0.13403, 0.19053, 0.28373, 0.43945, 0.69876, 1.1307", \
            "0.053779, 0.072636, 0.10227, 0.15532, 0.21178, 0.305, 0.46079, 0.72017, 1.1522", \
            "0.063261, 0.0882, 0.12628, 0.19146, 0.25431, 0.34817, 0.50399, 0.76334, 1.1953", \
            "0.077175, 0.10982, 0.15957, 0.24299, 0.32094, 0.43071, 0.59158, 0.85075, 1.2825", \
            "0.0953, 0.13869, 0.20467, 0.31411, 0.41446, 0.55254, 0.74735, 1.0266, 1.4583", \
            "0.11492, 0.17282, 0.26139, 0.40792, 0.54094, 0.72106, 0.96927, 1.3143, 1.8038");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018377, 0.033699, 0.064321, 0.1327, 0.21228, 0.3439, 0.56428, 0.93158, 1.5437", \
            "0.022416, 0.035716, 0.064613, 0.13273, 0.2123, 0.34392, 0.5643, 0.9316, 1.5438", \
            "0.028199, 0.041838, 0.068207, 0.13307, 0.21232, 0.34394, 0.56431, 0.93161, 1.5438", \
            "0.038737, 0.053562, 0.080424, 0.13945, 0.21432, 0.34397, 0.56434, 0.93162, 1.5438", \
            "0.058009, 0.07459, 0.10421, 0.16328, 0.23053, 0.35127, 0.56506, 0.93176, 1.5438", \
            "0.088179, 0.10892, 0.14408, 0.21096, 0.28077, 0.39017, 0.58641, 0.93621, 1.5439", \
            "0.135, 0.16219, 0.20746, 0.28865, 0.36955, 0.49016, 0.67558, 0.99296, 1.5635", \
            "0.21297, 0.24867, 0.30863, 0.4134, 0.51297, 0.65554, 0.86718, 1.1864, 1.7012");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017961, 0.022859, 0.032108, 0.052081, 0.075058, 0.1129, 0.17614, 0.28144, 0.45686", \
            "0.030632, 0.037939, 0.048658, 0.068667, 0.091677, 0.12955, 0.1928, 0.29811, 0.47355", \
            "0.038815, 0.048529, 0.062878, 0.085415, 0.10844, 0.14628, 0.20954, 0.31486, 0.49029", \
            "0.050309, 0.063603, 0.083561, 0.1149, 0.14172, 0.17966, 0.24288, 0.34815, 0.52357", \
            "0.065859, 0.084202, 0.11224, 0.15712, 0.19569, 0.24489, 0.31012, 0.41527, 0.59048", \
            "0.086088, 0.11132, 0.15047, 0.21443, 0.27037, 0.3422, 0.43399, 0.55017, 0.72513", \
            "0.11162, 0.14605, 0.20011, 0.28986, 0.36973, 0.47386, 0.60864, 0.77887, 0.99259", \
            "0.14313, 0.18964, 0.26343, 0.38756, 0.49951, 0.64751, 0.84203, 1.0921, 1.408");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010305, 0.016076, 0.028299, 0.055596, 0.087367, 0.13989, 0.2278, 0.3743, 0.61844", \
            "0.018238, 0.02304, 0.032007, 0.056182, 0.087414, 0.13991, 0.22782, 0.37432, 0.61845", \
            "0.025243, 0.031473, 0.040727, 0.061071, 0.089036, 0.13994, 0.22785, 0.37435, 0.61847", \
            "0.036771, 0.045435, 0.057924, 0.077846, 0.10064, 0.14517, 0.22818, 0.37436, 0.61847", \
            "0.055418, 0.067975, 0.085815, 0.11341, 0.13728, 0.17252, 0.24355, 0.37697, 0.61872", \
            "0.085387, 0.10396, 0.13015, 0.1701, 0.20416, 0.24777, 0.30671, 0.41701, 0.63034", \
            "0.13427, 0.16183, 0.20067, 0.25939, 0.30891, 0.3721, 0.45333, 0.55906, 0.72865", \
            "0.21673, 0.25731, 0.31481, 0.40177, 0.47469, 0.56701, 0.68506, 0.83542, 1.0273");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006537, 0.006667, 0.006797, 0.006903, 0.006948, 0.006979, 0.007, 0.00701, 0.007011", \
            "0.006377, 0.00646, 0.006573, 0.006718, 0.006802, 0.006872, 0.006924, 0.006957, 0.006973", \
            "0.006369, 0.006417, 0.006495, 0.006618, 0.006707, 0.006792, 0.006862, 0.006912, 0.00694", \
            "0.00659, 0.006552, 0.006546, 0.006588, 0.006643, 0.006715, 0.006788, 0.006851, 0.006893", \
            "0.007626, 0.007378, 0.007145, 0.006951, 0.006872, 0.006833, 0.006837, 0.006856, 0.006881", \
            "0.0106, 0.01003, 0.009351, 0.008596, 0.008159, 0.007779, 0.007479, 0.007271, 0.007133", \
            "0.01718, 0.0163, 0.01507, 0.01342, 0.01229, 0.01116, 0.01009, 0.009183, 0.008462", \
            "0.03086, 0.02962, 0.02777, 0.02497, 0.02281, 0.02042, 0.01791, 0.01546, 0.01324");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001818, 0.00191, 0.00199, 0.00205, 0.002076, 0.002097, 0.002113, 0.002128, 0.00214", \
            "0.001795, 0.001857, 0.001951, 0.002054, 0.002107, 0.00215, 0.002183, 0.002208, 0.002227", \
            "0.00197, 0.001961, 0.001995, 0.002072, 0.002123, 0.002168, 0.002204, 0.002233, 0.002255", \
            "0.002515, 0.002388, 0.002279, 0.002227, 0.002228, 0.002244, 0.002261, 0.002279, 0.002294", \
            "0.003901, 0.003605, 0.003245, 0.00288, 0.002705, 0.002579, 0.002502, 0.002445, 0.00241", \
            "0.007052, 0.006548, 0.005832, 0.004901, 0.004318, 0.003802, 0.003387, 0.003077, 0.002847", \
            "0.01375, 0.01303, 0.01189, 0.01016, 0.008862, 0.00752, 0.006269, 0.005212, 0.004384", \
            "0.02758, 0.02662, 0.02504, 0.02238, 0.02011, 0.01743, 0.01453, 0.01175, 0.009323");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023937, 0.035493, 0.0579, 0.1068, 0.16323, 0.25628, 0.41187, 0.67105, 1.1029", \
            "0.034667, 0.048444, 0.070347, 0.11917, 0.17572, 0.26893, 0.42467, 0.68396, 1.1159", \
            "0.041186, 0.058504, 0.083907, 0.13229, 0.18871, 0.28189, 0.43766, 0.697, 1.129", \
            "0.050493, 0.07257, 0.10576, 0.1594, 0.21533, 0.30823, 0.46381, 0.7231, 1.1551", \
            "0.063704, 0.092039, 0.13537, 0.20674, 0.27024, 0.36252, 0.51744, 0.77621, 1.2079", \
            "0.08203, 0.11885, 0.17521, 0.26976, 0.35566, 0.46978, 0.62739, 0.88469, 1.3152", \
            "0.10702, 0.15533, 0.22913, 0.35296, 0.46704, 0.62165, 0.82961, 1.1059, 1.5337", \
            "0.14134, 0.20468, 0.30192, 0.46472, 0.6145, 0.81903, 1.0996, 1.4764, 1.975");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018308, 0.033683, 0.064323, 0.1327, 0.21228, 0.3439, 0.56428, 0.93158, 1.5437", \
            "0.027423, 0.038342, 0.065163, 0.13272, 0.21231, 0.34392, 0.5643, 0.9316, 1.5438", \
            "0.033773, 0.047938, 0.07108, 0.1332, 0.21233, 0.34394, 0.56431, 0.93161, 1.5438", \
            "0.044117, 0.061887, 0.08881, 0.14269, 0.21468, 0.34395, 0.56432, 0.93163, 1.5438", \
            "0.06117, 0.083554, 0.11824, 0.17588, 0.23778, 0.3527, 0.56444, 0.93166, 1.5439", \
            "0.089409, 0.11812, 0.16253, 0.23793, 0.30705, 0.40731, 0.59254, 0.93551, 1.5442", \
            "0.13705, 0.17454, 0.23201, 0.32946, 0.42035, 0.5438, 0.71565, 1.0112, 1.5639", \
            "0.2206, 0.26941, 0.34482, 0.47152, 0.58905, 0.75133, 0.97488, 1.2783, 1.7543");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015759, 0.020574, 0.029717, 0.049557, 0.072457, 0.11023, 0.1734, 0.27865, 0.45405", \
            "0.025351, 0.034094, 0.045984, 0.066068, 0.089032, 0.12687, 0.1901, 0.29539, 0.4708", \
            "0.031162, 0.042845, 0.058926, 0.082725, 0.1057, 0.14356, 0.20681, 0.3121, 0.48753", \
            "0.038977, 0.055008, 0.077442, 0.11095, 0.13873, 0.17684, 0.24008, 0.34536, 0.52078", \
            "0.048739, 0.071036, 0.10266, 0.15077, 0.19097, 0.24142, 0.30721, 0.4124, 0.58765", \
            "0.059543, 0.090562, 0.13517, 0.20409, 0.2626, 0.33655, 0.42992, 0.5471, 0.72212", \
            "0.068968, 0.11174, 0.17416, 0.27211, 0.35633, 0.46411, 0.60165, 0.77406, 0.98919", \
            "0.071727, 0.12982, 0.21612, 0.35372, 0.47362, 0.62864, 0.82892, 1.0831, 1.402");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0077563, 0.012963, 0.025017, 0.05226, 0.083991, 0.13647, 0.22433, 0.37078, 0.61486", \
            "0.015907, 0.021078, 0.029393, 0.052981, 0.084016, 0.13648, 0.22435, 0.3708, 0.61488", \
            "0.022395, 0.029153, 0.038849, 0.058262, 0.085805, 0.13657, 0.22436, 0.37081, 0.61489", \
            "0.033154, 0.042518, 0.055571, 0.075915, 0.098016, 0.14214, 0.22467, 0.37083, 0.6149", \
            "0.05099, 0.064448, 0.082971, 0.11116, 0.1353, 0.16999, 0.24038, 0.37337, 0.61513", \
            "0.080461, 0.10025, 0.12719, 0.16757, 0.20175, 0.24558, 0.30459, 0.41397, 0.62697", \
            "0.12992, 0.15887, 0.19875, 0.2578, 0.30718, 0.37018, 0.45156, 0.55724, 0.72569", \
            "0.21603, 0.25714, 0.31569, 0.40343, 0.47614, 0.56768, 0.68475, 0.83416, 1.0259");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005935, 0.006123, 0.006324, 0.006492, 0.006564, 0.006613, 0.006645, 0.006664, 0.006669", \
            "0.005998, 0.006025, 0.006119, 0.006286, 0.006396, 0.00649, 0.006562, 0.006611, 0.006636", \
            "0.006255, 0.006192, 0.006177, 0.00625, 0.006335, 0.006428, 0.006511, 0.006574, 0.006611", \
            "0.006898, 0.006713, 0.006539, 0.006418, 0.006403, 0.006434, 0.006489, 0.006547, 0.006589", \
            "0.008386, 0.008023, 0.007616, 0.007178, 0.006945, 0.006775, 0.006685, 0.006646, 0.006638", \
            "0.01165, 0.01103, 0.01027, 0.009342, 0.008733, 0.008152, 0.007657, 0.007293, 0.007043", \
            "0.01851, 0.01758, 0.01631, 0.01462, 0.01341, 0.01213, 0.01084, 0.009674, 0.008723", \
            "0.03263, 0.03134, 0.02944, 0.02663, 0.02448, 0.02206, 0.01944, 0.01676, 0.01421");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0009703, -0.0006904, -0.0004517, -0.0002893, -0.0002279, -0.000188, -0.0001627, -0.0001469, -0.0001371", \
            "-0.001068, -0.0009336, -0.0007132, -0.0004702, -0.0003498, -0.000261, -0.0001997, -0.0001597, -0.0001343", \
            "-0.0008822, -0.0008729, -0.0007593, -0.0005523, -0.0004224, -0.0003157, -0.000236, -0.0001815, -0.0001461", \
            "-0.0002941, -0.0004622, -0.0005521, -0.0005109, -0.0004307, -0.0003381, -0.0002586, -0.0001982, -0.0001563", \
            "0.00117, 0.0007659, 0.0003551, 2.55e-5, -8.675e-5, -0.0001318, -0.0001278, -0.0001188, -0.0001072", \
            "0.004434, 0.003748, 0.002883, 0.001908, 0.001366, 0.000925, 0.0006025, 0.0003848, 0.0002306", \
            "0.01131, 0.01031, 0.008895, 0.006951, 0.005632, 0.004366, 0.003237, 0.002312, 0.001605", \
            "0.02546, 0.02412, 0.02207, 0.01892, 0.01643, 0.01369, 0.01094, 0.008396, 0.006206");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00382655;
      rise_capacitance : 0.00381555;
      fall_capacitance : 0.00382655;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002522, -0.002686, -0.002719, -0.002747, -0.002769, -0.002788, -0.002803");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002709, 0.002733, 0.002748, 0.002765, 0.002781, 0.002796, 0.00281");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395473;
      rise_capacitance : 0.00395459;
      fall_capacitance : 0.00395473;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0005462, -0.0005462, -0.0005462, -0.0005462, -0.0005462, -0.0005462, -0.0005461");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0005463, 0.0005463, 0.0005463, 0.0005463, 0.0005463, 0.0005464, 0.0005464");
        }
      }
    }
  }
}
