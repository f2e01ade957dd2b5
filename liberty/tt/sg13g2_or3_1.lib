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
  cell (sg13g2_or3_1) {
    area : 12.7008;
    cell_leakage_power : 89.4444;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 175.568;
    }
    leakage_power () {
      when : "!A&!B&C&X";
      value : 127.491;
    }
    leakage_power () {
      when : "!A&B&!C&X";
      value : 100.754;
    }
    leakage_power () {
      when : "!A&B&C&X";
      value : 72.2192;
    }
    leakage_power () {
      when : "A&!B&!C&X";
      value : 81.1564;
    }
    leakage_power () {
      when : "A&!B&C&X";
      value : 57.3039;
    }
    leakage_power () {
      when : "A&B&!C&X";
      value : 52.9222;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 48.1408;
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
      function : "A|B|C";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.061077, 0.072053, 0.090525, 0.12889, 0.17251, 0.24405, 0.36335, 0.56182, 0.89233", \
            "0.078503, 0.089387, 0.10778, 0.14613, 0.18978, 0.26135, 0.38068, 0.57916, 0.90968", \
            "0.096254, 0.107, 0.12528, 0.16361, 0.20725, 0.27884, 0.39819, 0.59671, 0.92723", \
            "0.12722, 0.13847, 0.15678, 0.19499, 0.23871, 0.31034, 0.42972, 0.62825, 0.9588", \
            "0.17273, 0.18574, 0.20493, 0.24322, 0.28689, 0.35858, 0.47743, 0.67593, 1.0065", \
            "0.23593, 0.25209, 0.2737, 0.31259, 0.35613, 0.42777, 0.547, 0.74509, 1.0752", \
            "0.32089, 0.34142, 0.36792, 0.40964, 0.45323, 0.52463, 0.64404, 0.84223, 1.1723", \
            "0.43468, 0.46042, 0.49423, 0.54349, 0.58894, 0.66054, 0.77998, 0.97872, 1.3091");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017053, 0.027963, 0.050885, 0.10375, 0.16582, 0.26869, 0.44112, 0.72869, 1.2081", \
            "0.016955, 0.027928, 0.050891, 0.10375, 0.16582, 0.26868, 0.44112, 0.72869, 1.2081", \
            "0.016968, 0.027894, 0.050834, 0.10369, 0.16578, 0.26869, 0.44113, 0.7287, 1.2081", \
            "0.019636, 0.029485, 0.051343, 0.10377, 0.16576, 0.26881, 0.44119, 0.72873, 1.2081", \
            "0.025259, 0.034299, 0.054266, 0.10495, 0.16642, 0.26909, 0.44134, 0.7289, 1.2083", \
            "0.034321, 0.043443, 0.060973, 0.10796, 0.16812, 0.27018, 0.44202, 0.72948, 1.2086", \
            "0.047496, 0.058146, 0.074567, 0.11582, 0.17251, 0.27251, 0.44382, 0.73051, 1.2098", \
            "0.066247, 0.079339, 0.097578, 0.13393, 0.18429, 0.27939, 0.44798, 0.73371, 1.2125");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13329, 0.14845, 0.17024, 0.20752, 0.24515, 0.30371, 0.39929, 0.55745, 0.82057", \
            "0.14694, 0.16209, 0.18386, 0.22113, 0.25877, 0.31732, 0.4129, 0.57106, 0.83419", \
            "0.15877, 0.17391, 0.19565, 0.23295, 0.27059, 0.32915, 0.42473, 0.58289, 0.84602", \
            "0.17943, 0.19454, 0.21627, 0.25358, 0.29129, 0.34993, 0.4455, 0.60367, 0.8668", \
            "0.2103, 0.22647, 0.24934, 0.28785, 0.32603, 0.38486, 0.48064, 0.63883, 0.90194", \
            "0.24978, 0.26788, 0.29298, 0.33389, 0.37354, 0.43367, 0.53045, 0.68924, 0.95259", \
            "0.2949, 0.31662, 0.34626, 0.39217, 0.4345, 0.49645, 0.59392, 0.75319, 1.0178", \
            "0.34827, 0.37513, 0.41232, 0.46804, 0.5164, 0.58342, 0.68432, 0.84505, 1.1095");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027548, 0.038083, 0.056005, 0.093349, 0.13677, 0.21019, 0.33598, 0.54847, 0.90429", \
            "0.027546, 0.038102, 0.056068, 0.093419, 0.13681, 0.21021, 0.33599, 0.54847, 0.9043", \
            "0.027554, 0.038111, 0.056094, 0.093508, 0.13683, 0.21026, 0.33599, 0.54849, 0.9043", \
            "0.027766, 0.038299, 0.056236, 0.093605, 0.13696, 0.21041, 0.33606, 0.54853, 0.90434", \
            "0.030995, 0.041662, 0.059483, 0.096105, 0.13861, 0.21135, 0.33673, 0.54877, 0.90446", \
            "0.03702, 0.048177, 0.066024, 0.10216, 0.14413, 0.2158, 0.33949, 0.5508, 0.90529", \
            "0.049253, 0.061607, 0.079923, 0.11464, 0.15441, 0.22325, 0.34429, 0.55364, 0.90837", \
            "0.069468, 0.084174, 0.1051, 0.14006, 0.17764, 0.242, 0.35797, 0.56142, 0.91213");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006303, 0.006462, 0.006641, 0.006797, 0.006866, 0.00692, 0.006961, 0.006996, 0.007025", \
            "0.006252, 0.00639, 0.006548, 0.006708, 0.006789, 0.006853, 0.006902, 0.006941, 0.006974", \
            "0.006211, 0.006324, 0.006466, 0.006629, 0.006722, 0.006798, 0.006858, 0.006904, 0.006942", \
            "0.006223, 0.006301, 0.006417, 0.00657, 0.00667, 0.006761, 0.006836, 0.006895, 0.00694", \
            "0.006429, 0.00646, 0.006537, 0.006664, 0.006759, 0.006858, 0.006954, 0.007026, 0.007083", \
            "0.007103, 0.00707, 0.007092, 0.007173, 0.00725, 0.007342, 0.00744, 0.007538, 0.007614", \
            "0.008792, 0.008661, 0.008605, 0.008614, 0.008657, 0.008724, 0.00881, 0.008904, 0.008995", \
            "0.01259, 0.01229, 0.01212, 0.01202, 0.012, 0.01202, 0.01207, 0.01215, 0.01224");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01116, 0.01126, 0.01143, 0.01162, 0.0117, 0.01175, 0.01179, 0.01181, 0.01182", \
            "0.01096, 0.01105, 0.01122, 0.0114, 0.01149, 0.01154, 0.01158, 0.0116, 0.01161", \
            "0.01087, 0.01096, 0.01113, 0.01131, 0.01139, 0.01145, 0.01149, 0.01151, 0.01152", \
            "0.0108, 0.01087, 0.01102, 0.0112, 0.01129, 0.01135, 0.0114, 0.01142, 0.01144", \
            "0.01077, 0.01081, 0.01093, 0.0111, 0.01119, 0.01127, 0.01132, 0.01136, 0.01138", \
            "0.01092, 0.0109, 0.01096, 0.0111, 0.0112, 0.01129, 0.01136, 0.01141, 0.01145", \
            "0.01188, 0.01174, 0.01171, 0.01177, 0.01185, 0.01193, 0.01202, 0.01209, 0.01214", \
            "0.01512, 0.01478, 0.0146, 0.01454, 0.01455, 0.01461, 0.01468, 0.01475, 0.01481");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058144, 0.068689, 0.086698, 0.12453, 0.16783, 0.2391, 0.35817, 0.55646, 0.88682", \
            "0.075358, 0.085822, 0.10377, 0.14163, 0.18499, 0.2563, 0.37541, 0.57371, 0.90408", \
            "0.092533, 0.10293, 0.12081, 0.15868, 0.20203, 0.27338, 0.39252, 0.59084, 0.92123", \
            "0.12108, 0.13221, 0.15031, 0.18815, 0.23164, 0.3031, 0.42225, 0.62061, 0.951", \
            "0.16223, 0.17524, 0.1943, 0.23229, 0.27574, 0.34724, 0.46622, 0.6645, 0.99488", \
            "0.21834, 0.23466, 0.25639, 0.29508, 0.33836, 0.40977, 0.52894, 0.72676, 1.0569", \
            "0.29211, 0.31297, 0.33994, 0.38191, 0.4253, 0.49642, 0.61554, 0.8137, 1.1437", \
            "0.38748, 0.41374, 0.4485, 0.49903, 0.54485, 0.61626, 0.73554, 0.93399, 1.264");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015963, 0.026838, 0.049782, 0.10274, 0.16493, 0.26794, 0.44052, 0.72822, 1.2077", \
            "0.015971, 0.026894, 0.049845, 0.10277, 0.16495, 0.26795, 0.44053, 0.72822, 1.2077", \
            "0.016301, 0.027053, 0.049869, 0.10281, 0.165, 0.26799, 0.44055, 0.72823, 1.2078", \
            "0.019412, 0.029158, 0.050827, 0.10306, 0.16513, 0.268, 0.44055, 0.72824, 1.2078", \
            "0.025327, 0.034259, 0.053991, 0.10439, 0.16587, 0.2686, 0.44102, 0.72836, 1.2078", \
            "0.034746, 0.043943, 0.061239, 0.10777, 0.16764, 0.2697, 0.44186, 0.72923, 1.2083", \
            "0.048458, 0.059383, 0.075887, 0.11639, 0.17233, 0.27216, 0.44337, 0.73064, 1.2095", \
            "0.068405, 0.081943, 0.10088, 0.137, 0.18628, 0.28001, 0.44816, 0.73365, 1.2121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1266, 0.14176, 0.16354, 0.20082, 0.23845, 0.29701, 0.39259, 0.55075, 0.81388", \
            "0.13922, 0.15436, 0.17612, 0.21337, 0.25101, 0.30956, 0.40515, 0.56332, 0.82644", \
            "0.1512, 0.16633, 0.18805, 0.22533, 0.26297, 0.32154, 0.41712, 0.57529, 0.83842", \
            "0.17378, 0.18888, 0.21061, 0.24794, 0.28566, 0.34427, 0.43986, 0.59805, 0.86118", \
            "0.20795, 0.22446, 0.24767, 0.28668, 0.32509, 0.38403, 0.47979, 0.63799, 0.90111", \
            "0.25304, 0.27188, 0.29748, 0.33857, 0.37828, 0.43862, 0.536, 0.69498, 0.95824", \
            "0.31117, 0.33377, 0.36407, 0.40983, 0.4516, 0.51299, 0.6102, 0.76984, 1.0351", \
            "0.39043, 0.41769, 0.45504, 0.50989, 0.55685, 0.62202, 0.72131, 0.88134, 1.146");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027545, 0.038083, 0.056011, 0.093353, 0.13677, 0.21019, 0.33598, 0.54847, 0.90429", \
            "0.027542, 0.038097, 0.056039, 0.093414, 0.13681, 0.21022, 0.33598, 0.54848, 0.9043", \
            "0.027558, 0.038129, 0.056092, 0.093541, 0.13686, 0.21027, 0.33599, 0.54849, 0.9043", \
            "0.028098, 0.038548, 0.056389, 0.093695, 0.1371, 0.21034, 0.33611, 0.54854, 0.9043", \
            "0.032708, 0.043231, 0.060894, 0.097316, 0.1395, 0.21183, 0.3369, 0.5488, 0.90446", \
            "0.040946, 0.051647, 0.068567, 0.10363, 0.14535, 0.21732, 0.34089, 0.55175, 0.90542", \
            "0.054624, 0.066556, 0.08362, 0.11606, 0.15477, 0.2232, 0.345, 0.5554, 0.90971", \
            "0.074588, 0.088693, 0.1083, 0.14039, 0.17596, 0.2393, 0.35508, 0.56061, 0.91327");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005869, 0.006043, 0.006226, 0.006369, 0.006424, 0.00646, 0.006485, 0.006504, 0.006521", \
            "0.005821, 0.005966, 0.006128, 0.006283, 0.006356, 0.006406, 0.00644, 0.006464, 0.006482", \
            "0.005754, 0.005871, 0.006016, 0.006177, 0.006263, 0.006329, 0.006375, 0.006407, 0.00643", \
            "0.005742, 0.005822, 0.00594, 0.006091, 0.006186, 0.00627, 0.006332, 0.006378, 0.00641", \
            "0.005939, 0.005971, 0.006049, 0.006175, 0.006267, 0.006358, 0.006445, 0.006505, 0.006549", \
            "0.006617, 0.006584, 0.006607, 0.006687, 0.006762, 0.006848, 0.006938, 0.007025, 0.007084", \
            "0.008298, 0.008163, 0.008106, 0.008115, 0.008157, 0.00822, 0.0083, 0.008384, 0.008468", \
            "0.01202, 0.0117, 0.01152, 0.01142, 0.0114, 0.01142, 0.01147, 0.01153, 0.01162");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009287, 0.009383, 0.009555, 0.009738, 0.00982, 0.009875, 0.00991, 0.009931, 0.009944", \
            "0.009165, 0.009259, 0.009425, 0.009605, 0.009688, 0.009745, 0.009782, 0.009804, 0.009818", \
            "0.009108, 0.009197, 0.009353, 0.009529, 0.009615, 0.009676, 0.009717, 0.009742, 0.009758", \
            "0.009062, 0.009124, 0.009257, 0.00943, 0.009525, 0.009597, 0.009645, 0.009677, 0.009697", \
            "0.009099, 0.009111, 0.009203, 0.009356, 0.009456, 0.00954, 0.009607, 0.009648, 0.009675", \
            "0.009453, 0.009382, 0.009406, 0.009513, 0.009603, 0.009694, 0.009774, 0.009841, 0.009881", \
            "0.01078, 0.01058, 0.0105, 0.01053, 0.01058, 0.01066, 0.01074, 0.01081, 0.01088", \
            "0.0142, 0.01381, 0.01358, 0.01348, 0.01349, 0.01352, 0.01359, 0.01366, 0.01372");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051842, 0.062166, 0.079949, 0.11751, 0.16065, 0.23176, 0.3507, 0.54888, 0.87914", \
            "0.069006, 0.079187, 0.096909, 0.13457, 0.17779, 0.24897, 0.36795, 0.56615, 0.89642", \
            "0.085352, 0.095564, 0.11322, 0.15091, 0.19413, 0.26536, 0.38439, 0.58261, 0.9129", \
            "0.1103, 0.12156, 0.13964, 0.17733, 0.22065, 0.29195, 0.41097, 0.60923, 0.93953", \
            "0.14541, 0.15884, 0.17809, 0.21596, 0.25934, 0.33068, 0.44934, 0.64746, 0.97774", \
            "0.1922, 0.20924, 0.23167, 0.27051, 0.31364, 0.38482, 0.50406, 0.70169, 1.0317", \
            "0.25224, 0.27407, 0.30254, 0.34579, 0.38929, 0.46022, 0.5791, 0.77703, 1.1067", \
            "0.32662, 0.35404, 0.39124, 0.44527, 0.4927, 0.56467, 0.68413, 0.88274, 1.2125");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015079, 0.026073, 0.049178, 0.10229, 0.16455, 0.26763, 0.44025, 0.72797, 1.2075", \
            "0.015184, 0.02618, 0.049257, 0.10232, 0.16457, 0.26764, 0.44026, 0.72798, 1.2075", \
            "0.016205, 0.026636, 0.049377, 0.10235, 0.16462, 0.26767, 0.44028, 0.72799, 1.2075", \
            "0.019922, 0.029444, 0.050837, 0.10277, 0.16475, 0.26776, 0.44034, 0.72803, 1.2075", \
            "0.026449, 0.035328, 0.054555, 0.10446, 0.1657, 0.26838, 0.4405, 0.72815, 1.2076", \
            "0.036589, 0.04614, 0.063071, 0.1084, 0.16783, 0.26956, 0.44176, 0.72901, 1.208", \
            "0.051565, 0.063279, 0.080245, 0.11941, 0.17408, 0.27273, 0.44343, 0.73064, 1.2096", \
            "0.074154, 0.088758, 0.10932, 0.14541, 0.19282, 0.28413, 0.45023, 0.73483, 1.212");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10787, 0.12305, 0.14485, 0.18212, 0.21975, 0.27831, 0.37389, 0.53206, 0.79519", \
            "0.11841, 0.13355, 0.15527, 0.19251, 0.23016, 0.28872, 0.38431, 0.54249, 0.80562", \
            "0.13105, 0.14614, 0.16781, 0.20506, 0.24272, 0.30129, 0.39691, 0.5551, 0.81823", \
            "0.15653, 0.17163, 0.19334, 0.23067, 0.2684, 0.32703, 0.42267, 0.58088, 0.84402", \
            "0.19379, 0.20999, 0.23276, 0.27172, 0.31052, 0.36961, 0.46552, 0.62363, 0.88673", \
            "0.24355, 0.26206, 0.28663, 0.32625, 0.36534, 0.42558, 0.52349, 0.68306, 0.94617", \
            "0.30817, 0.3302, 0.35909, 0.40213, 0.4421, 0.50223, 0.59914, 0.75911, 1.0257", \
            "0.39244, 0.41889, 0.45464, 0.50611, 0.55008, 0.61252, 0.71027, 0.86985, 1.1348");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027544, 0.038078, 0.056007, 0.093355, 0.13677, 0.21019, 0.33598, 0.54847, 0.90429", \
            "0.027546, 0.038108, 0.056058, 0.093441, 0.13682, 0.21021, 0.33599, 0.54847, 0.9043", \
            "0.027542, 0.038147, 0.05616, 0.093565, 0.13694, 0.21023, 0.33602, 0.54849, 0.90431", \
            "0.028886, 0.039023, 0.056715, 0.093812, 0.13717, 0.21044, 0.3361, 0.54853, 0.90433", \
            "0.034379, 0.044117, 0.061446, 0.098338, 0.14076, 0.21265, 0.33701, 0.54876, 0.90442", \
            "0.044103, 0.053459, 0.06867, 0.10294, 0.14506, 0.21806, 0.3425, 0.55282, 0.90597", \
            "0.058511, 0.068953, 0.083652, 0.11371, 0.1522, 0.22149, 0.34485, 0.55703, 0.91186", \
            "0.080436, 0.092706, 0.10966, 0.13787, 0.17164, 0.23511, 0.35309, 0.56063, 0.91494");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004017, 0.004222, 0.004414, 0.004536, 0.00457, 0.004584, 0.004589, 0.004591, 0.004592", \
            "0.003803, 0.00396, 0.004131, 0.004284, 0.004347, 0.004383, 0.004401, 0.004409, 0.004412", \
            "0.003695, 0.003821, 0.003973, 0.004134, 0.004214, 0.004269, 0.004301, 0.004318, 0.004327", \
            "0.003664, 0.00375, 0.003874, 0.004027, 0.004118, 0.004193, 0.004244, 0.004275, 0.004293", \
            "0.003864, 0.0039, 0.003983, 0.004111, 0.0042, 0.004286, 0.004362, 0.00441, 0.00444", \
            "0.004569, 0.004536, 0.004563, 0.004648, 0.004722, 0.004804, 0.004885, 0.00496, 0.00501", \
            "0.006321, 0.006173, 0.006119, 0.006136, 0.00618, 0.006243, 0.006317, 0.006393, 0.006463", \
            "0.01024, 0.009875, 0.00968, 0.009586, 0.009575, 0.009596, 0.009644, 0.009708, 0.00978");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008883, 0.008982, 0.009156, 0.009336, 0.009417, 0.009471, 0.009507, 0.009529, 0.009543", \
            "0.008723, 0.008815, 0.008974, 0.009149, 0.009233, 0.009292, 0.009332, 0.009357, 0.009373", \
            "0.008691, 0.008771, 0.008912, 0.009083, 0.009173, 0.009241, 0.009288, 0.009318, 0.009338", \
            "0.00876, 0.008802, 0.008911, 0.009071, 0.009169, 0.009251, 0.009309, 0.009349, 0.009375", \
            "0.009062, 0.009044, 0.009107, 0.009238, 0.009334, 0.009424, 0.009501, 0.009552, 0.009586", \
            "0.009845, 0.009734, 0.00973, 0.00981, 0.009891, 0.009979, 0.01006, 0.01013, 0.01018", \
            "0.01162, 0.01137, 0.01126, 0.01126, 0.01131, 0.01138, 0.01146, 0.01154, 0.01161", \
            "0.01548, 0.01501, 0.01473, 0.01461, 0.0146, 0.01463, 0.01469, 0.01475, 0.01482");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295869;
      rise_capacitance : 0.00294403;
      fall_capacitance : 0.00295869;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001621, -0.001763, -0.0018, -0.001832, -0.001858, -0.001879, -0.001896");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001635, 0.001767, 0.001804, 0.001835, 0.001861, 0.001881, 0.001899");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00297393;
      rise_capacitance : 0.00296136;
      fall_capacitance : 0.00297393;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001639, -0.001821, -0.001855, -0.001881, -0.001901, -0.001916, -0.001929");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001845, 0.001866, 0.001882, 0.001898, 0.001912, 0.001925, 0.001937");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00309843;
      rise_capacitance : 0.00309833;
      fall_capacitance : 0.00309843;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004122, -0.0004122, -0.0004122, -0.0004122, -0.0004121, -0.000412, -0.0004119");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004129, 0.0004129, 0.0004129, 0.000413, 0.000413, 0.0004131, 0.0004133");
        }
      }
    }
  }
}
