/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_typ_1p20V_25C.lib */
library (impulse_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
  cell (sg13g2_or4_2) {
    area : 16.3296;
    cell_leakage_power : 125.696;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 287.772;
    }
    leakage_power () {
      when : "!A&!B&!C&D&X";
      value : 186.282;
    }
    leakage_power () {
      when : "!A&!B&C&!D&X";
      value : 159.545;
    }
    leakage_power () {
      when : "!A&!B&C&D&X";
      value : 131.011;
    }
    leakage_power () {
      when : "!A&B&!C&!D&X";
      value : 139.948;
    }
    leakage_power () {
      when : "!A&B&!C&D&X";
      value : 116.096;
    }
    leakage_power () {
      when : "!A&B&C&!D&X";
      value : 111.714;
    }
    leakage_power () {
      when : "!A&B&C&D&X";
      value : 106.933;
    }
    leakage_power () {
      when : "A&!B&!C&!D&X";
      value : 120.776;
    }
    leakage_power () {
      when : "A&!B&!C&D&X";
      value : 100.193;
    }
    leakage_power () {
      when : "A&!B&C&!D&X";
      value : 97.2342;
    }
    leakage_power () {
      when : "A&!B&C&D&X";
      value : 96.651;
    }
    leakage_power () {
      when : "A&B&!C&!D&X";
      value : 92.9637;
    }
    leakage_power () {
      when : "A&B&!C&D&X";
      value : 90.0001;
    }
    leakage_power () {
      when : "A&B&C&!D&X";
      value : 87.9764;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 86.0484;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.070969, 0.087105, 0.10705, 0.14639, 0.19051, 0.2625, 0.38219, 0.58096, 0.9117", \
            "0.088589, 0.10464, 0.12451, 0.16379, 0.2079, 0.2799, 0.3996, 0.59838, 0.92912", \
            "0.10672, 0.1226, 0.14237, 0.18158, 0.2257, 0.2977, 0.41741, 0.6162, 0.94695", \
            "0.1417, 0.15766, 0.17722, 0.21623, 0.26017, 0.33214, 0.45185, 0.65065, 0.98142", \
            "0.19572, 0.21459, 0.23545, 0.27457, 0.31842, 0.38994, 0.50962, 0.70834, 1.0391", \
            "0.27207, 0.29541, 0.31958, 0.36012, 0.40409, 0.47563, 0.59484, 0.79326, 1.1237", \
            "0.3759, 0.40486, 0.43493, 0.47993, 0.52443, 0.59587, 0.71476, 0.91317, 1.243", \
            "0.51487, 0.54996, 0.5882, 0.64279, 0.69061, 0.76257, 0.88213, 1.08, 1.4099");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018644, 0.031361, 0.053366, 0.1053, 0.16705, 0.26972, 0.44195, 0.72931, 1.2086", \
            "0.018482, 0.031319, 0.053424, 0.10525, 0.16704, 0.2697, 0.44195, 0.72931, 1.2086", \
            "0.018232, 0.031135, 0.053354, 0.10528, 0.167, 0.26969, 0.44193, 0.7293, 1.2086", \
            "0.019973, 0.031729, 0.053363, 0.10509, 0.16702, 0.26968, 0.44194, 0.72931, 1.2086", \
            "0.026487, 0.037854, 0.057145, 0.10635, 0.16744, 0.27007, 0.44211, 0.72936, 1.2086", \
            "0.03681, 0.04914, 0.066507, 0.11149, 0.17011, 0.2716, 0.44366, 0.72999, 1.2091", \
            "0.052535, 0.066921, 0.084103, 0.12348, 0.17774, 0.27571, 0.44604, 0.73332, 1.2104", \
            "0.075901, 0.092581, 0.11257, 0.1483, 0.19525, 0.286, 0.45152, 0.73592, 1.2131");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.22542, 0.25211, 0.28204, 0.32962, 0.37411, 0.43887, 0.53887, 0.69923, 0.96326", \
            "0.23863, 0.26529, 0.29521, 0.34277, 0.38726, 0.45203, 0.55202, 0.71238, 0.97641", \
            "0.25009, 0.27675, 0.30667, 0.35424, 0.39873, 0.46349, 0.56349, 0.72385, 0.98787", \
            "0.26987, 0.29653, 0.32644, 0.37405, 0.41855, 0.48331, 0.5833, 0.74366, 1.0077", \
            "0.30343, 0.33008, 0.35998, 0.40761, 0.45223, 0.51716, 0.61707, 0.77743, 1.0414", \
            "0.34935, 0.37759, 0.40924, 0.45888, 0.50477, 0.57087, 0.6719, 0.83225, 1.0961", \
            "0.40594, 0.43676, 0.47156, 0.52522, 0.57367, 0.6422, 0.7455, 0.90832, 1.173", \
            "0.47429, 0.50971, 0.55072, 0.61282, 0.66685, 0.74048, 0.84769, 1.0129, 1.2796");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043663, 0.059822, 0.080694, 0.12023, 0.16353, 0.23463, 0.35599, 0.5637, 0.91635", \
            "0.043663, 0.059857, 0.080743, 0.12028, 0.16357, 0.23464, 0.356, 0.5637, 0.91635", \
            "0.04366, 0.059856, 0.080819, 0.12037, 0.16364, 0.23469, 0.35601, 0.56372, 0.91636", \
            "0.043661, 0.05986, 0.080831, 0.12069, 0.16384, 0.23483, 0.3561, 0.56374, 0.91639", \
            "0.044313, 0.060305, 0.081166, 0.12086, 0.16438, 0.23547, 0.3563, 0.56382, 0.91649", \
            "0.049444, 0.065838, 0.086927, 0.12646, 0.1691, 0.23961, 0.35997, 0.56534, 0.91717", \
            "0.05946, 0.076469, 0.098266, 0.13752, 0.18005, 0.24916, 0.36785, 0.57305, 0.92217", \
            "0.081139, 0.099148, 0.12263, 0.16246, 0.20335, 0.26994, 0.385, 0.58319, 0.92924");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009924, 0.01017, 0.01047, 0.0108, 0.01095, 0.01108, 0.01117, 0.01124, 0.0113", \
            "0.009882, 0.01012, 0.0104, 0.01071, 0.01088, 0.01101, 0.01112, 0.01119, 0.01126", \
            "0.009864, 0.01007, 0.01032, 0.01062, 0.0108, 0.01095, 0.01106, 0.01116, 0.01123", \
            "0.009931, 0.01004, 0.01023, 0.01051, 0.01069, 0.01086, 0.011, 0.01111, 0.0112", \
            "0.01023, 0.01018, 0.01028, 0.0105, 0.01067, 0.01085, 0.01101, 0.01114, 0.01125", \
            "0.0111, 0.0108, 0.01077, 0.01087, 0.01099, 0.01116, 0.01134, 0.01148, 0.01161", \
            "0.01323, 0.01249, 0.01225, 0.01218, 0.01221, 0.01231, 0.01246, 0.01263, 0.01277", \
            "0.01785, 0.01648, 0.01588, 0.01552, 0.01542, 0.01539, 0.01545, 0.01556, 0.01568");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01724, 0.01674, 0.01675, 0.01698, 0.01715, 0.0173, 0.0174, 0.01747, 0.01752", \
            "0.01705, 0.01655, 0.01655, 0.01678, 0.01695, 0.0171, 0.01721, 0.01728, 0.01732", \
            "0.01696, 0.01645, 0.01646, 0.01669, 0.01686, 0.017, 0.01711, 0.01718, 0.01723", \
            "0.01687, 0.01636, 0.01636, 0.01658, 0.01675, 0.0169, 0.01701, 0.01708, 0.01713", \
            "0.01685, 0.01631, 0.01628, 0.01647, 0.01664, 0.0168, 0.01691, 0.01699, 0.01704", \
            "0.01711, 0.01641, 0.01629, 0.01641, 0.01656, 0.01671, 0.01685, 0.01694, 0.017", \
            "0.01806, 0.01706, 0.01674, 0.01671, 0.01681, 0.01694, 0.01709, 0.01724, 0.0173", \
            "0.02139, 0.01988, 0.01914, 0.0188, 0.01875, 0.01878, 0.01889, 0.01901, 0.01917");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.069871, 0.085396, 0.10481, 0.14351, 0.18721, 0.25879, 0.37813, 0.57662, 0.90713", \
            "0.087293, 0.10279, 0.12215, 0.16083, 0.20454, 0.27614, 0.39548, 0.59398, 0.9245", \
            "0.10506, 0.12045, 0.13979, 0.17844, 0.22214, 0.29375, 0.41313, 0.61165, 0.94218", \
            "0.13879, 0.15453, 0.17379, 0.21227, 0.25596, 0.32756, 0.44694, 0.64547, 0.97601", \
            "0.18991, 0.20866, 0.22934, 0.26819, 0.31171, 0.3831, 0.50231, 0.70078, 1.0313", \
            "0.26126, 0.2846, 0.30873, 0.34906, 0.39269, 0.46379, 0.58274, 0.78089, 1.1113", \
            "0.35684, 0.38592, 0.41613, 0.46118, 0.50548, 0.57678, 0.69511, 0.89301, 1.2224", \
            "0.48165, 0.51699, 0.55561, 0.61075, 0.65874, 0.73053, 0.84957, 1.0474, 1.3769");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017608, 0.030185, 0.0521, 0.10397, 0.16575, 0.26854, 0.44095, 0.72852, 1.2079", \
            "0.017566, 0.030183, 0.052146, 0.104, 0.16576, 0.26854, 0.44096, 0.72852, 1.2079", \
            "0.017468, 0.030145, 0.052231, 0.10396, 0.16577, 0.26853, 0.44096, 0.72853, 1.208", \
            "0.019634, 0.031201, 0.052482, 0.10431, 0.16581, 0.26856, 0.44099, 0.72855, 1.2079", \
            "0.026264, 0.037571, 0.056708, 0.10592, 0.16652, 0.26892, 0.4411, 0.72869, 1.2081", \
            "0.036816, 0.04914, 0.066431, 0.11099, 0.16977, 0.2702, 0.44245, 0.72921, 1.2085", \
            "0.052892, 0.06737, 0.084579, 0.1234, 0.17749, 0.27488, 0.44527, 0.73245, 1.2105", \
            "0.077019, 0.093864, 0.11413, 0.14961, 0.19605, 0.28616, 0.45144, 0.73626, 1.2127");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.21886, 0.24554, 0.27548, 0.32305, 0.36754, 0.4323, 0.5323, 0.69266, 0.95669", \
            "0.23104, 0.25769, 0.2876, 0.33517, 0.37966, 0.44442, 0.54442, 0.70478, 0.96881", \
            "0.24243, 0.26908, 0.299, 0.34655, 0.39104, 0.4558, 0.5558, 0.71616, 0.98019", \
            "0.26284, 0.2895, 0.3194, 0.36699, 0.41147, 0.47624, 0.57623, 0.73659, 1.0006", \
            "0.29961, 0.32629, 0.35622, 0.40382, 0.44844, 0.51334, 0.61329, 0.77364, 1.0377", \
            "0.35256, 0.38125, 0.41334, 0.46345, 0.50964, 0.57608, 0.6773, 0.83768, 1.1016", \
            "0.42344, 0.45532, 0.49122, 0.54574, 0.59446, 0.66305, 0.76645, 0.9297, 1.1953", \
            "0.52047, 0.55708, 0.59959, 0.66304, 0.7172, 0.79041, 0.89679, 1.0611, 1.3276");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043659, 0.05982, 0.080691, 0.12023, 0.16353, 0.23463, 0.35599, 0.5637, 0.91635", \
            "0.043664, 0.059846, 0.080793, 0.1203, 0.16357, 0.23467, 0.356, 0.5637, 0.91636", \
            "0.043663, 0.05985, 0.080826, 0.12035, 0.16363, 0.2347, 0.35602, 0.56372, 0.91636", \
            "0.043667, 0.059836, 0.08082, 0.12067, 0.16399, 0.23491, 0.35614, 0.56378, 0.91636", \
            "0.044964, 0.060704, 0.08143, 0.12109, 0.16409, 0.23555, 0.35651, 0.56391, 0.91651", \
            "0.05174, 0.067996, 0.088919, 0.12792, 0.17095, 0.24111, 0.36037, 0.5655, 0.91727", \
            "0.065435, 0.082076, 0.10326, 0.14129, 0.18258, 0.25107, 0.36961, 0.57543, 0.92319", \
            "0.090019, 0.10761, 0.13051, 0.16817, 0.20691, 0.27138, 0.38497, 0.58424, 0.93256");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009427, 0.009685, 0.009993, 0.0103, 0.01044, 0.01055, 0.01062, 0.01068, 0.01072", \
            "0.009429, 0.009679, 0.00996, 0.01026, 0.01041, 0.01053, 0.01062, 0.01068, 0.01073", \
            "0.009416, 0.009627, 0.009877, 0.01017, 0.01034, 0.01047, 0.01057, 0.01065, 0.0107", \
            "0.009471, 0.009581, 0.009771, 0.01004, 0.01022, 0.01037, 0.0105, 0.0106, 0.01067", \
            "0.009751, 0.009706, 0.009806, 0.01001, 0.01018, 0.01036, 0.0105, 0.01062, 0.01071", \
            "0.01062, 0.01031, 0.01028, 0.01038, 0.0105, 0.01066, 0.01082, 0.01096, 0.01107", \
            "0.01274, 0.01199, 0.01174, 0.01166, 0.0117, 0.01179, 0.01193, 0.0121, 0.01223", \
            "0.0173, 0.01589, 0.01528, 0.01492, 0.0148, 0.01478, 0.01483, 0.01493, 0.01504");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01564, 0.01513, 0.01514, 0.01537, 0.01554, 0.01569, 0.0158, 0.01587, 0.01591", \
            "0.01542, 0.01492, 0.01493, 0.01515, 0.01532, 0.01547, 0.01558, 0.01565, 0.01569", \
            "0.01531, 0.01481, 0.01482, 0.01504, 0.01521, 0.01535, 0.01546, 0.01553, 0.01558", \
            "0.01521, 0.0147, 0.0147, 0.01492, 0.01508, 0.01523, 0.01534, 0.01542, 0.01547", \
            "0.01523, 0.01467, 0.01462, 0.01479, 0.01496, 0.01511, 0.01523, 0.01531, 0.01537", \
            "0.01564, 0.01486, 0.01468, 0.01476, 0.01489, 0.01505, 0.01519, 0.01529, 0.01535", \
            "0.017, 0.01584, 0.0154, 0.01528, 0.01533, 0.01544, 0.01558, 0.01571, 0.01582", \
            "0.02085, 0.01914, 0.01822, 0.01775, 0.01763, 0.01762, 0.01769, 0.0178, 0.01792");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.066202, 0.081164, 0.10015, 0.13837, 0.18178, 0.25311, 0.37224, 0.57056, 0.90093", \
            "0.083743, 0.098684, 0.11761, 0.15582, 0.19926, 0.27062, 0.38976, 0.58808, 0.91846", \
            "0.10135, 0.11622, 0.13515, 0.17334, 0.21681, 0.28819, 0.40735, 0.60569, 0.93609", \
            "0.1335, 0.14914, 0.16815, 0.20634, 0.2497, 0.32109, 0.44026, 0.63865, 0.96906", \
            "0.18089, 0.19968, 0.22031, 0.25897, 0.30221, 0.37324, 0.49238, 0.69066, 1.021", \
            "0.24603, 0.26959, 0.29389, 0.33416, 0.37757, 0.44874, 0.56704, 0.76513, 1.0952", \
            "0.33176, 0.36119, 0.39188, 0.43733, 0.48158, 0.55262, 0.67094, 0.86834, 1.1978", \
            "0.44071, 0.47647, 0.51588, 0.57225, 0.62078, 0.69263, 0.81132, 1.0086, 1.338");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016542, 0.029048, 0.051026, 0.10301, 0.1649, 0.26782, 0.44038, 0.72806, 1.2076", \
            "0.016543, 0.029166, 0.051121, 0.10304, 0.16492, 0.26783, 0.44038, 0.72806, 1.2076", \
            "0.016607, 0.02925, 0.051286, 0.10314, 0.16494, 0.26787, 0.4404, 0.72808, 1.2076", \
            "0.019489, 0.030904, 0.051905, 0.10337, 0.16517, 0.26796, 0.44047, 0.72812, 1.2076", \
            "0.026376, 0.03766, 0.056598, 0.10533, 0.1663, 0.26864, 0.44079, 0.72821, 1.2077", \
            "0.037321, 0.049787, 0.066802, 0.11112, 0.16957, 0.2706, 0.44216, 0.72923, 1.2079", \
            "0.054015, 0.068747, 0.086186, 0.12438, 0.17771, 0.2744, 0.44501, 0.7308, 1.2107", \
            "0.079464, 0.096524, 0.11734, 0.1529, 0.19847, 0.28724, 0.45174, 0.73614, 1.2139");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.20237, 0.22905, 0.25899, 0.30656, 0.35104, 0.4158, 0.5158, 0.67616, 0.94019", \
            "0.21318, 0.23984, 0.26974, 0.3173, 0.36179, 0.42655, 0.52655, 0.68691, 0.95094", \
            "0.22417, 0.25083, 0.28074, 0.32828, 0.37276, 0.43752, 0.53752, 0.69789, 0.96191", \
            "0.24561, 0.27227, 0.30215, 0.34968, 0.39418, 0.45895, 0.55894, 0.71931, 0.98334", \
            "0.28758, 0.31437, 0.34433, 0.39196, 0.43657, 0.50146, 0.60149, 0.76182, 1.0258", \
            "0.34999, 0.37896, 0.4112, 0.46137, 0.50764, 0.57432, 0.67567, 0.83607, 1.0999", \
            "0.43673, 0.46918, 0.50546, 0.55972, 0.60789, 0.67597, 0.77889, 0.94255, 1.2081", \
            "0.56028, 0.59713, 0.63985, 0.7027, 0.75565, 0.82723, 0.93211, 1.0957, 1.3629");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043663, 0.059821, 0.080696, 0.12024, 0.16353, 0.23464, 0.35599, 0.5637, 0.91635", \
            "0.043665, 0.059842, 0.080768, 0.12028, 0.16355, 0.23466, 0.35601, 0.5637, 0.91635", \
            "0.043662, 0.059855, 0.080831, 0.12044, 0.16363, 0.23468, 0.35603, 0.56371, 0.91636", \
            "0.043668, 0.059866, 0.08085, 0.12073, 0.16393, 0.23494, 0.35611, 0.56375, 0.91638", \
            "0.045923, 0.061399, 0.081885, 0.12136, 0.16494, 0.23582, 0.35664, 0.56401, 0.91643", \
            "0.0547, 0.070365, 0.090633, 0.12935, 0.17201, 0.24201, 0.36121, 0.56584, 0.91734", \
            "0.07149, 0.087217, 0.10715, 0.14304, 0.18296, 0.25126, 0.37095, 0.57636, 0.9237", \
            "0.097038, 0.11355, 0.13521, 0.17006, 0.20638, 0.26931, 0.38125, 0.58238, 0.93265");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008938, 0.009234, 0.009554, 0.009846, 0.009969, 0.01005, 0.01011, 0.01015, 0.01018", \
            "0.008984, 0.009259, 0.009546, 0.009842, 0.009983, 0.01008, 0.01015, 0.01019, 0.01022", \
            "0.008961, 0.009184, 0.009439, 0.00973, 0.009888, 0.01001, 0.01009, 0.01015, 0.01019", \
            "0.008996, 0.00911, 0.009303, 0.009574, 0.009744, 0.009889, 0.01, 0.01008, 0.01014", \
            "0.00926, 0.009215, 0.009317, 0.009524, 0.009689, 0.009855, 0.009989, 0.01009, 0.01017", \
            "0.01013, 0.009815, 0.009781, 0.009877, 0.009995, 0.01015, 0.01032, 0.01044, 0.01053", \
            "0.01227, 0.01149, 0.01124, 0.01115, 0.01119, 0.01127, 0.01141, 0.01154, 0.01165", \
            "0.01683, 0.01536, 0.01471, 0.01434, 0.01422, 0.01419, 0.01424, 0.01435, 0.01444");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01368, 0.01318, 0.01319, 0.01341, 0.01358, 0.01373, 0.01384, 0.01391, 0.01395", \
            "0.01357, 0.01306, 0.01307, 0.0133, 0.01347, 0.01361, 0.01372, 0.01379, 0.01384", \
            "0.01351, 0.013, 0.01301, 0.01323, 0.0134, 0.01354, 0.01365, 0.01372, 0.01377", \
            "0.01345, 0.01294, 0.01293, 0.01313, 0.0133, 0.01345, 0.01356, 0.01364, 0.0137", \
            "0.01357, 0.01298, 0.0129, 0.01304, 0.0132, 0.01335, 0.01348, 0.01357, 0.01364", \
            "0.01425, 0.01338, 0.01313, 0.01315, 0.01325, 0.0134, 0.01356, 0.01366, 0.01373", \
            "0.01613, 0.0148, 0.01425, 0.01404, 0.01404, 0.01412, 0.01425, 0.01438, 0.01449", \
            "0.02032, 0.01843, 0.01738, 0.01682, 0.01666, 0.01662, 0.01666, 0.01676, 0.0169");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.059896, 0.074495, 0.093239, 0.13122, 0.17449, 0.24569, 0.36469, 0.56291, 0.89319", \
            "0.077415, 0.091951, 0.11064, 0.14862, 0.19193, 0.26317, 0.38219, 0.58042, 0.91071", \
            "0.094909, 0.10936, 0.12803, 0.16598, 0.20932, 0.2806, 0.39966, 0.5979, 0.92821", \
            "0.12468, 0.14051, 0.15948, 0.1975, 0.24073, 0.31199, 0.43107, 0.62934, 0.95964", \
            "0.16714, 0.18636, 0.20721, 0.24583, 0.28896, 0.36006, 0.47885, 0.67707, 1.0073", \
            "0.22444, 0.24859, 0.27353, 0.3141, 0.35735, 0.42848, 0.54691, 0.74482, 1.0746", \
            "0.29852, 0.32851, 0.36032, 0.40692, 0.45127, 0.5222, 0.6406, 0.83779, 1.1671", \
            "0.38986, 0.42596, 0.46697, 0.52601, 0.57604, 0.64855, 0.76696, 0.96459, 1.2927");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015654, 0.028223, 0.050366, 0.10254, 0.16452, 0.2675, 0.4401, 0.72781, 1.2073", \
            "0.015661, 0.028338, 0.050509, 0.10258, 0.16452, 0.26751, 0.44011, 0.72781, 1.2073", \
            "0.015946, 0.028524, 0.050609, 0.10268, 0.16456, 0.26755, 0.44013, 0.72783, 1.2074", \
            "0.019919, 0.031246, 0.051964, 0.10311, 0.16479, 0.26763, 0.44015, 0.72784, 1.2074", \
            "0.02728, 0.038668, 0.057274, 0.10557, 0.16601, 0.26826, 0.44033, 0.72801, 1.2075", \
            "0.038846, 0.051696, 0.068688, 0.11193, 0.16997, 0.27012, 0.44253, 0.72897, 1.2077", \
            "0.056716, 0.071914, 0.089856, 0.12754, 0.17939, 0.27545, 0.44512, 0.73188, 1.2095", \
            "0.084788, 0.10212, 0.12421, 0.16043, 0.20469, 0.29151, 0.45372, 0.73626, 1.2147");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.17249, 0.1992, 0.22915, 0.27673, 0.32122, 0.38598, 0.48598, 0.64634, 0.91037", \
            "0.18118, 0.20783, 0.23774, 0.2853, 0.32978, 0.39454, 0.49454, 0.65491, 0.91894", \
            "0.19211, 0.21876, 0.24865, 0.29618, 0.34065, 0.40541, 0.50541, 0.66578, 0.92981", \
            "0.216, 0.24266, 0.27252, 0.32001, 0.36449, 0.42926, 0.52926, 0.68964, 0.95368", \
            "0.26498, 0.29167, 0.32148, 0.36903, 0.41361, 0.47847, 0.57852, 0.73887, 1.0029", \
            "0.33699, 0.36543, 0.39668, 0.44554, 0.49134, 0.55805, 0.65948, 0.81987, 1.0837", \
            "0.4325, 0.46451, 0.49991, 0.55193, 0.59835, 0.66498, 0.76733, 0.93126, 1.1973", \
            "0.5618, 0.59787, 0.63967, 0.70017, 0.75058, 0.81923, 0.92194, 1.0845, 1.3519");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043662, 0.05982, 0.080686, 0.12023, 0.16353, 0.23464, 0.35599, 0.5637, 0.91635", \
            "0.043662, 0.059842, 0.08074, 0.12028, 0.16358, 0.23465, 0.356, 0.5637, 0.91635", \
            "0.043662, 0.059821, 0.080808, 0.12044, 0.16363, 0.23469, 0.35603, 0.56371, 0.91636", \
            "0.043597, 0.059818, 0.080834, 0.12064, 0.1639, 0.23494, 0.35609, 0.56374, 0.91639", \
            "0.046337, 0.061715, 0.082101, 0.12144, 0.165, 0.23599, 0.35676, 0.564, 0.91649", \
            "0.058512, 0.072391, 0.091089, 0.12916, 0.17231, 0.24234, 0.36284, 0.56669, 0.91721", \
            "0.077943, 0.091854, 0.10943, 0.14212, 0.18172, 0.24988, 0.37, 0.5774, 0.92542", \
            "0.10608, 0.12052, 0.13988, 0.17065, 0.20453, 0.26644, 0.37856, 0.58193, 0.93373");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007103, 0.007461, 0.007807, 0.00808, 0.008178, 0.008234, 0.008264, 0.008281, 0.008291", \
            "0.006991, 0.007301, 0.0076, 0.00789, 0.008018, 0.0081, 0.008145, 0.008168, 0.00818", \
            "0.006918, 0.007155, 0.00742, 0.007713, 0.007863, 0.007972, 0.008041, 0.008078, 0.008099", \
            "0.006921, 0.007043, 0.007244, 0.007517, 0.007682, 0.007819, 0.007919, 0.007982, 0.008019", \
            "0.00718, 0.007132, 0.007239, 0.007448, 0.00761, 0.007771, 0.007894, 0.007986, 0.008046", \
            "0.008079, 0.007735, 0.007702, 0.007802, 0.00792, 0.008071, 0.008214, 0.008324, 0.008409", \
            "0.0103, 0.009444, 0.009183, 0.009105, 0.00914, 0.009229, 0.009356, 0.009481, 0.009577", \
            "0.01508, 0.01347, 0.01277, 0.01239, 0.01228, 0.01225, 0.0123, 0.01239, 0.01254");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01332, 0.01281, 0.01282, 0.01305, 0.01322, 0.01336, 0.01347, 0.01354, 0.01359", \
            "0.01315, 0.01264, 0.01265, 0.01288, 0.01304, 0.01319, 0.01329, 0.01337, 0.01341", \
            "0.01309, 0.01259, 0.01259, 0.01281, 0.01297, 0.01311, 0.01322, 0.0133, 0.01335", \
            "0.01309, 0.01258, 0.01257, 0.01276, 0.01291, 0.01307, 0.01319, 0.01328, 0.01334", \
            "0.01347, 0.01285, 0.01274, 0.01285, 0.01299, 0.01315, 0.01328, 0.01339, 0.01346", \
            "0.01471, 0.01371, 0.0134, 0.01337, 0.01345, 0.01358, 0.01373, 0.01384, 0.01393", \
            "0.0172, 0.01568, 0.01502, 0.01475, 0.01472, 0.01478, 0.0149, 0.01503, 0.01514", \
            "0.02193, 0.01985, 0.01862, 0.01796, 0.01777, 0.0177, 0.01772, 0.01781, 0.01796");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294818;
      rise_capacitance : 0.00293066;
      fall_capacitance : 0.00294818;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001593, -0.00172, -0.001765, -0.001803, -0.001834, -0.001859, -0.001879");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001598, 0.001723, 0.001767, 0.001806, 0.001837, 0.001862, 0.001883");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295859;
      rise_capacitance : 0.00294393;
      fall_capacitance : 0.00295859;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001521, -0.001714, -0.001773, -0.001818, -0.001851, -0.001875, -0.001894");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001556, 0.001721, 0.001778, 0.001822, 0.001854, 0.001879, 0.001898");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00297386;
      rise_capacitance : 0.00296121;
      fall_capacitance : 0.00297386;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001803, -0.001846, -0.001876, -0.001898, -0.001915, -0.001928");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001845, 0.001861, 0.001877, 0.001895, 0.001911, 0.001925, 0.001937");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00309841;
      rise_capacitance : 0.0030983;
      fall_capacitance : 0.00309841;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000412, -0.0004119, -0.0004119, -0.0004119, -0.0004118, -0.0004117, -0.0004114");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004132, 0.0004132, 0.0004132, 0.0004132, 0.0004133, 0.0004135, 0.0004137");
        }
      }
    }
  }
}
