/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a21o_1) {
    area : 12.7008;
    cell_leakage_power : 208.454;
    leakage_power () {
      when : "!A1&!A2&!B1&!X";
      value : 343.749;
    }
    leakage_power () {
      when : "!A1&!A2&B1&X";
      value : 222.429;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!X";
      value : 287.251;
    }
    leakage_power () {
      when : "!A1&A2&B1&X";
      value : 162.625;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!X";
      value : 285.677;
    }
    leakage_power () {
      when : "A1&!A2&B1&X";
      value : 162.625;
    }
    leakage_power () {
      when : "A1&A2&!B1&X";
      value : 118.104;
    }
    leakage_power () {
      when : "A1&A2&B1&X";
      value : 85.1674;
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
          values ("0.05468, 0.062993, 0.075934, 0.10101, 0.12887, 0.17436, 0.2501, 0.37605, 0.58575", \
            "0.068561, 0.076828, 0.089732, 0.11474, 0.14263, 0.18814, 0.2639, 0.38987, 0.59958", \
            "0.082334, 0.090683, 0.10358, 0.12856, 0.1565, 0.20202, 0.27778, 0.40376, 0.61349", \
            "0.10318, 0.11219, 0.12553, 0.15099, 0.17884, 0.22441, 0.30018, 0.42619, 0.6359", \
            "0.13288, 0.1432, 0.15748, 0.18313, 0.21102, 0.25682, 0.33286, 0.45874, 0.66841", \
            "0.17456, 0.18681, 0.20325, 0.23003, 0.25813, 0.30348, 0.3797, 0.50551, 0.71524", \
            "0.23351, 0.24814, 0.26809, 0.29827, 0.32722, 0.37325, 0.4494, 0.57568, 0.78561", \
            "0.31898, 0.33638, 0.361, 0.39791, 0.4301, 0.47772, 0.55564, 0.68451, 0.89573");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014118, 0.021329, 0.035479, 0.068347, 0.10764, 0.17333, 0.28379, 0.4681, 0.7754", \
            "0.014134, 0.021399, 0.035578, 0.068396, 0.10766, 0.17335, 0.28381, 0.46813, 0.77542", \
            "0.015044, 0.021971, 0.035937, 0.068513, 0.1078, 0.17343, 0.28384, 0.46815, 0.77544", \
            "0.017778, 0.024378, 0.037659, 0.069609, 0.10843, 0.17364, 0.2839, 0.46817, 0.77546", \
            "0.022376, 0.028857, 0.040872, 0.071353, 0.10969, 0.17479, 0.28522, 0.46859, 0.7756", \
            "0.029241, 0.036322, 0.047565, 0.075051, 0.11182, 0.17591, 0.28596, 0.47036, 0.77702", \
            "0.039355, 0.047506, 0.059478, 0.084291, 0.11804, 0.18013, 0.2886, 0.47209, 0.77878", \
            "0.054859, 0.06422, 0.078446, 0.10283, 0.13312, 0.19114, 0.29746, 0.47978, 0.78441");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059822, 0.067885, 0.07995, 0.10196, 0.12557, 0.16367, 0.22701, 0.33236, 0.5078", \
            "0.071606, 0.079625, 0.09167, 0.11367, 0.13729, 0.17542, 0.23878, 0.34413, 0.51958", \
            "0.081526, 0.089757, 0.10191, 0.12399, 0.14765, 0.1858, 0.24916, 0.35452, 0.52997", \
            "0.095138, 0.10408, 0.11707, 0.14011, 0.16407, 0.20234, 0.26569, 0.37107, 0.54651", \
            "0.11286, 0.12299, 0.1373, 0.16147, 0.18591, 0.22472, 0.28896, 0.39426, 0.56963", \
            "0.13494, 0.14696, 0.16373, 0.19041, 0.21612, 0.25525, 0.3194, 0.42584, 0.60154", \
            "0.16153, 0.17593, 0.19632, 0.22779, 0.25627, 0.29784, 0.36345, 0.47045, 0.64696", \
            "0.18621, 0.20338, 0.2284, 0.2673, 0.3011, 0.34758, 0.41767, 0.52932, 0.71037");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013336, 0.019661, 0.031271, 0.056988, 0.087615, 0.13927, 0.22672, 0.37304, 0.61709", \
            "0.013369, 0.01975, 0.031429, 0.057023, 0.087643, 0.13929, 0.22673, 0.37306, 0.6171", \
            "0.014372, 0.020506, 0.031857, 0.057267, 0.087784, 0.13935, 0.22676, 0.37307, 0.61711", \
            "0.016521, 0.022879, 0.034219, 0.059204, 0.089157, 0.14008, 0.22698, 0.3731, 0.61719", \
            "0.020557, 0.027105, 0.038151, 0.062161, 0.091542, 0.14225, 0.22869, 0.37409, 0.61734", \
            "0.027446, 0.03464, 0.045774, 0.068605, 0.096096, 0.1447, 0.23069, 0.37608, 0.61902", \
            "0.037799, 0.046055, 0.058521, 0.081115, 0.10751, 0.15406, 0.23693, 0.37961, 0.62259", \
            "0.053423, 0.062974, 0.077743, 0.10259, 0.12847, 0.1735, 0.25432, 0.39579, 0.63377");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007726, 0.007835, 0.008021, 0.008231, 0.008332, 0.008408, 0.008461, 0.0085, 0.00853", \
            "0.007532, 0.007615, 0.007766, 0.007961, 0.008074, 0.008165, 0.008234, 0.008284, 0.008321", \
            "0.007617, 0.007652, 0.007761, 0.007935, 0.008054, 0.008154, 0.008237, 0.008298, 0.008342", \
            "0.008038, 0.008003, 0.00805, 0.008182, 0.008285, 0.0084, 0.008491, 0.008565, 0.00862", \
            "0.009219, 0.00908, 0.00904, 0.009094, 0.009171, 0.009269, 0.009392, 0.00947, 0.009533", \
            "0.01201, 0.01171, 0.01154, 0.01148, 0.0115, 0.01155, 0.01165, 0.01176, 0.01183", \
            "0.01805, 0.01749, 0.01713, 0.01689, 0.01681, 0.01679, 0.01682, 0.0169, 0.01698", \
            "0.03052, 0.02963, 0.02891, 0.02838, 0.02814, 0.02798, 0.02789, 0.02789, 0.02794");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01082, 0.01101, 0.01126, 0.01147, 0.01155, 0.0116, 0.01162, 0.01164, 0.01165", \
            "0.01057, 0.01073, 0.01095, 0.01117, 0.01126, 0.01132, 0.01136, 0.01138, 0.0114", \
            "0.01052, 0.01064, 0.01084, 0.01105, 0.01116, 0.01123, 0.01128, 0.01131, 0.01132", \
            "0.01065, 0.01069, 0.01084, 0.01105, 0.01116, 0.01126, 0.01132, 0.01136, 0.01139", \
            "0.01141, 0.01133, 0.01139, 0.01155, 0.01166, 0.01176, 0.01188, 0.01193, 0.01196", \
            "0.01385, 0.01358, 0.01349, 0.01353, 0.01362, 0.01371, 0.01382, 0.01391, 0.01395", \
            "0.01971, 0.01916, 0.01884, 0.01871, 0.01871, 0.01875, 0.01883, 0.01892, 0.01905", \
            "0.03194, 0.03108, 0.03036, 0.02992, 0.02978, 0.02971, 0.02971, 0.02976, 0.02984");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058489, 0.066805, 0.079751, 0.10483, 0.13269, 0.17817, 0.25391, 0.37985, 0.58956", \
            "0.071019, 0.079313, 0.092248, 0.11728, 0.14516, 0.19065, 0.26641, 0.39237, 0.60207", \
            "0.082637, 0.091013, 0.10396, 0.12899, 0.15694, 0.20243, 0.27819, 0.40416, 0.61388", \
            "0.10091, 0.10989, 0.12333, 0.14876, 0.17665, 0.22226, 0.298, 0.424, 0.63371", \
            "0.12759, 0.13771, 0.15215, 0.17815, 0.20616, 0.25182, 0.3276, 0.45341, 0.66316", \
            "0.16526, 0.17725, 0.19378, 0.22126, 0.24977, 0.2953, 0.37128, 0.49705, 0.70659", \
            "0.21852, 0.23289, 0.25281, 0.28381, 0.31365, 0.36027, 0.43694, 0.56307, 0.77278", \
            "0.29315, 0.31026, 0.33467, 0.37208, 0.40537, 0.45438, 0.53331, 0.66262, 0.87414");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014119, 0.021312, 0.035492, 0.068347, 0.10764, 0.17333, 0.28379, 0.4681, 0.7754", \
            "0.01413, 0.021362, 0.035612, 0.068382, 0.10766, 0.17335, 0.28382, 0.46812, 0.77542", \
            "0.014729, 0.0218, 0.035849, 0.068502, 0.1078, 0.17343, 0.28383, 0.46814, 0.77544", \
            "0.016692, 0.023694, 0.037287, 0.069396, 0.10833, 0.1736, 0.28392, 0.46818, 0.77547", \
            "0.020383, 0.027418, 0.040335, 0.071184, 0.10938, 0.17439, 0.28489, 0.46861, 0.77556", \
            "0.02652, 0.034108, 0.046496, 0.075303, 0.11207, 0.17575, 0.28543, 0.47004, 0.77638", \
            "0.035596, 0.044244, 0.057408, 0.084192, 0.11888, 0.18074, 0.28884, 0.47207, 0.77888", \
            "0.049037, 0.05903, 0.074358, 0.10136, 0.13338, 0.19269, 0.29906, 0.4806, 0.78507");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.066509, 0.074785, 0.087115, 0.10947, 0.13329, 0.17157, 0.23506, 0.34051, 0.51606", \
            "0.07873, 0.086984, 0.099305, 0.12165, 0.14546, 0.18376, 0.24725, 0.35272, 0.52826", \
            "0.0893, 0.097595, 0.10994, 0.13232, 0.15619, 0.19449, 0.25799, 0.36347, 0.53902", \
            "0.10484, 0.11378, 0.1268, 0.1499, 0.17396, 0.21244, 0.27599, 0.38144, 0.557", \
            "0.12576, 0.13579, 0.14997, 0.1741, 0.19859, 0.23748, 0.3019, 0.40739, 0.58287", \
            "0.15315, 0.16488, 0.1812, 0.20743, 0.23298, 0.27215, 0.33658, 0.44294, 0.61889", \
            "0.18917, 0.20311, 0.2226, 0.25279, 0.28052, 0.32151, 0.38665, 0.49352, 0.67071", \
            "0.23174, 0.24829, 0.27196, 0.30847, 0.34042, 0.38516, 0.45369, 0.56375, 0.7435");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014146, 0.020484, 0.032059, 0.057676, 0.088217, 0.13975, 0.2271, 0.37335, 0.61735", \
            "0.014156, 0.020521, 0.032164, 0.057758, 0.088238, 0.13977, 0.22712, 0.37336, 0.61736", \
            "0.014645, 0.020893, 0.032424, 0.057941, 0.088408, 0.13983, 0.22715, 0.37338, 0.61738", \
            "0.016665, 0.022993, 0.03429, 0.05939, 0.089266, 0.14026, 0.22731, 0.37347, 0.61741", \
            "0.020324, 0.026808, 0.037856, 0.062149, 0.091405, 0.14191, 0.22867, 0.37416, 0.61774", \
            "0.026473, 0.033451, 0.044489, 0.067522, 0.095769, 0.14478, 0.23044, 0.37556, 0.61963", \
            "0.035568, 0.043451, 0.055455, 0.077955, 0.10465, 0.15173, 0.23543, 0.37921, 0.62211", \
            "0.049126, 0.058205, 0.072063, 0.095869, 0.12159, 0.16708, 0.2487, 0.3906, 0.6312");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007887, 0.007997, 0.008188, 0.008399, 0.008499, 0.008573, 0.008625, 0.008663, 0.008692", \
            "0.007689, 0.007783, 0.007951, 0.008156, 0.008265, 0.008349, 0.00841, 0.008454, 0.008487", \
            "0.007659, 0.007719, 0.007856, 0.008051, 0.008167, 0.008261, 0.008331, 0.008383, 0.00842", \
            "0.007818, 0.007822, 0.007906, 0.00807, 0.00818, 0.008296, 0.00838, 0.008443, 0.00849", \
            "0.0086, 0.008514, 0.008517, 0.008612, 0.008706, 0.008819, 0.008945, 0.009015, 0.009071", \
            "0.01098, 0.01075, 0.01064, 0.01062, 0.01066, 0.01073, 0.01085, 0.01095, 0.01101", \
            "0.0166, 0.01615, 0.01586, 0.01568, 0.01564, 0.01565, 0.0157, 0.0158, 0.01589", \
            "0.02838, 0.02763, 0.02705, 0.02662, 0.02643, 0.02631, 0.02627, 0.0263, 0.02636");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01332, 0.01346, 0.01369, 0.01391, 0.01402, 0.01409, 0.01415, 0.01419, 0.01422", \
            "0.01322, 0.01335, 0.01356, 0.01378, 0.01389, 0.01398, 0.01404, 0.01408, 0.01412", \
            "0.01321, 0.0133, 0.01348, 0.0137, 0.01382, 0.01391, 0.01398, 0.01404, 0.01408", \
            "0.01334, 0.01336, 0.01349, 0.0137, 0.01383, 0.01394, 0.01403, 0.01409, 0.01413", \
            "0.01405, 0.01396, 0.01401, 0.01416, 0.01428, 0.01441, 0.01453, 0.0146, 0.01465", \
            "0.0164, 0.01614, 0.01605, 0.01609, 0.01617, 0.01627, 0.0164, 0.01653, 0.0166", \
            "0.0221, 0.0216, 0.0213, 0.02117, 0.02117, 0.02123, 0.02132, 0.02143, 0.02154", \
            "0.03396, 0.03316, 0.03252, 0.03212, 0.03199, 0.03193, 0.03194, 0.03201, 0.03211");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03485, 0.042337, 0.05408, 0.078034, 0.10542, 0.15056, 0.22603, 0.35177, 0.56131", \
            "0.049855, 0.05742, 0.069196, 0.093188, 0.12064, 0.16584, 0.24136, 0.36712, 0.57668", \
            "0.060864, 0.069278, 0.081469, 0.10556, 0.133, 0.1782, 0.25375, 0.37952, 0.58909", \
            "0.076579, 0.086425, 0.099528, 0.12401, 0.15148, 0.19668, 0.2721, 0.39788, 0.60744", \
            "0.098153, 0.11009, 0.12513, 0.15042, 0.17781, 0.22297, 0.29863, 0.42421, 0.63374", \
            "0.12665, 0.14103, 0.15936, 0.18723, 0.21521, 0.2602, 0.3358, 0.46118, 0.67022", \
            "0.16276, 0.1795, 0.20209, 0.23559, 0.26574, 0.3119, 0.38822, 0.51398, 0.72347", \
            "0.20557, 0.22449, 0.25198, 0.29416, 0.33009, 0.37991, 0.45859, 0.58792, 0.80009");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011328, 0.018077, 0.032174, 0.065669, 0.10542, 0.17145, 0.28209, 0.4665, 0.77387", \
            "0.012501, 0.018804, 0.032544, 0.06579, 0.10547, 0.17147, 0.28211, 0.46652, 0.77388", \
            "0.014985, 0.020938, 0.033661, 0.066095, 0.10552, 0.17151, 0.28215, 0.46654, 0.7739", \
            "0.019003, 0.024835, 0.036278, 0.067364, 0.10632, 0.17183, 0.28233, 0.46662, 0.77392", \
            "0.025273, 0.031472, 0.041516, 0.069819, 0.10759, 0.17251, 0.28315, 0.46711, 0.77408", \
            "0.034716, 0.041574, 0.051309, 0.076299, 0.11125, 0.17419, 0.28432, 0.46848, 0.77512", \
            "0.048364, 0.055749, 0.066916, 0.089992, 0.12147, 0.18112, 0.28842, 0.47093, 0.77718", \
            "0.066816, 0.074854, 0.089108, 0.11508, 0.14374, 0.19838, 0.30163, 0.48297, 0.78635");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058826, 0.067102, 0.079431, 0.10179, 0.12561, 0.16389, 0.22738, 0.33284, 0.50838", \
            "0.071651, 0.079869, 0.092154, 0.11449, 0.13833, 0.17664, 0.24014, 0.34561, 0.52117", \
            "0.084655, 0.09292, 0.10522, 0.12756, 0.15144, 0.18976, 0.25328, 0.35876, 0.53432", \
            "0.10333, 0.11221, 0.12513, 0.14836, 0.1725, 0.21091, 0.27441, 0.37986, 0.55541", \
            "0.12925, 0.13915, 0.15284, 0.17638, 0.20071, 0.23977, 0.30464, 0.41001, 0.58542", \
            "0.16462, 0.17617, 0.19173, 0.21655, 0.24131, 0.28007, 0.34446, 0.45129, 0.62784", \
            "0.21248, 0.22631, 0.2451, 0.27345, 0.29971, 0.3396, 0.40437, 0.51118, 0.68928", \
            "0.27688, 0.29368, 0.31714, 0.3522, 0.38243, 0.42537, 0.49289, 0.6027, 0.78283");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014148, 0.020487, 0.032061, 0.057682, 0.088214, 0.13975, 0.2271, 0.37335, 0.61735", \
            "0.014157, 0.020572, 0.032204, 0.057731, 0.088252, 0.13978, 0.22711, 0.37336, 0.61736", \
            "0.015163, 0.021283, 0.032513, 0.05798, 0.088379, 0.13987, 0.22714, 0.37338, 0.61738", \
            "0.017824, 0.023734, 0.0349, 0.059947, 0.089733, 0.14057, 0.22722, 0.37341, 0.61738", \
            "0.022324, 0.028141, 0.038243, 0.061968, 0.091796, 0.14301, 0.22953, 0.37468, 0.61762", \
            "0.029354, 0.035606, 0.045362, 0.066983, 0.094979, 0.14408, 0.23117, 0.37709, 0.62021", \
            "0.040337, 0.047384, 0.058038, 0.07826, 0.10397, 0.15119, 0.23544, 0.37983, 0.62338", \
            "0.057944, 0.06595, 0.078636, 0.10009, 0.12401, 0.16819, 0.25076, 0.39264, 0.63316");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004692, 0.004944, 0.005175, 0.005327, 0.005375, 0.005398, 0.00541, 0.005414, 0.005417", \
            "0.004458, 0.004606, 0.004805, 0.005, 0.005092, 0.005154, 0.005193, 0.005214, 0.005226", \
            "0.004567, 0.004653, 0.004807, 0.005003, 0.005106, 0.005186, 0.005242, 0.005275, 0.005295", \
            "0.005076, 0.005074, 0.005159, 0.005319, 0.00543, 0.005523, 0.005594, 0.005645, 0.005677", \
            "0.006465, 0.006334, 0.006357, 0.006464, 0.006558, 0.00666, 0.006775, 0.006832, 0.006874", \
            "0.009674, 0.009372, 0.009278, 0.009287, 0.009341, 0.009413, 0.009522, 0.009623, 0.009702", \
            "0.01652, 0.016, 0.01571, 0.01555, 0.01552, 0.01555, 0.01561, 0.01569, 0.01578", \
            "0.03082, 0.02993, 0.02925, 0.0288, 0.02862, 0.02851, 0.02847, 0.0285, 0.02856");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01258, 0.01272, 0.01294, 0.01317, 0.01327, 0.01335, 0.0134, 0.01344, 0.01348", \
            "0.01247, 0.01257, 0.01276, 0.01298, 0.0131, 0.01319, 0.01326, 0.01331, 0.01336", \
            "0.01263, 0.01268, 0.01283, 0.01304, 0.01317, 0.01327, 0.01336, 0.01342, 0.01346", \
            "0.01316, 0.01313, 0.01322, 0.0134, 0.01352, 0.01364, 0.01374, 0.01381, 0.01387", \
            "0.01449, 0.01434, 0.01433, 0.01444, 0.01455, 0.01467, 0.0148, 0.01488, 0.01494", \
            "0.01749, 0.01715, 0.01701, 0.01701, 0.01707, 0.01716, 0.01729, 0.01741, 0.0175", \
            "0.02393, 0.02331, 0.02294, 0.02276, 0.02274, 0.02278, 0.02286, 0.02296, 0.0231", \
            "0.0373, 0.03637, 0.03557, 0.03508, 0.0349, 0.03481, 0.0348, 0.03485, 0.03492");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032817, 0.039341, 0.050621, 0.07446, 0.10184, 0.14697, 0.22244, 0.34818, 0.55771", \
            "0.04755, 0.054149, 0.065415, 0.089261, 0.11672, 0.16191, 0.23743, 0.36319, 0.57275", \
            "0.05795, 0.064993, 0.076501, 0.10041, 0.12783, 0.17303, 0.24855, 0.37433, 0.58389", \
            "0.072615, 0.080585, 0.092516, 0.11659, 0.14399, 0.18932, 0.26479, 0.39057, 0.60013", \
            "0.092326, 0.10193, 0.11514, 0.13942, 0.16678, 0.21199, 0.28736, 0.41306, 0.62247", \
            "0.11737, 0.1292, 0.14518, 0.17115, 0.19877, 0.24389, 0.31956, 0.44497, 0.65411", \
            "0.14724, 0.16167, 0.18183, 0.21249, 0.24149, 0.28766, 0.36414, 0.49017, 0.69985", \
            "0.17984, 0.19713, 0.22254, 0.26168, 0.29559, 0.34441, 0.42348, 0.55361, 0.76588");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0094151, 0.016527, 0.031401, 0.065468, 0.10538, 0.17144, 0.28209, 0.4665, 0.77387", \
            "0.010476, 0.01712, 0.03165, 0.065506, 0.1054, 0.17146, 0.28211, 0.46652, 0.77388", \
            "0.01225, 0.018543, 0.032509, 0.065815, 0.10548, 0.1715, 0.28215, 0.46654, 0.77389", \
            "0.01533, 0.021207, 0.034076, 0.066692, 0.10604, 0.17183, 0.28233, 0.46662, 0.77391", \
            "0.020192, 0.026322, 0.037849, 0.06839, 0.10704, 0.17248, 0.28298, 0.46709, 0.77408", \
            "0.027596, 0.034727, 0.045779, 0.073198, 0.10996, 0.17418, 0.28432, 0.46848, 0.77474", \
            "0.038933, 0.047384, 0.060066, 0.084897, 0.11834, 0.18027, 0.28842, 0.47093, 0.77718", \
            "0.056824, 0.066542, 0.08218, 0.10852, 0.13842, 0.19583, 0.30163, 0.48297, 0.7862");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051172, 0.059222, 0.071264, 0.093268, 0.11688, 0.15499, 0.21834, 0.32369, 0.49914", \
            "0.064149, 0.072107, 0.08411, 0.10612, 0.12977, 0.16791, 0.23129, 0.33665, 0.51212", \
            "0.075616, 0.08399, 0.096246, 0.11839, 0.14209, 0.18023, 0.24361, 0.349, 0.52446", \
            "0.091659, 0.10051, 0.11333, 0.1364, 0.16063, 0.19891, 0.2622, 0.36758, 0.54303", \
            "0.11404, 0.12397, 0.13769, 0.16111, 0.18532, 0.22428, 0.289, 0.39433, 0.56969", \
            "0.14483, 0.15641, 0.17218, 0.19717, 0.2219, 0.26051, 0.3249, 0.43195, 0.60847", \
            "0.18674, 0.20045, 0.21955, 0.24848, 0.27504, 0.31507, 0.37996, 0.48656, 0.66414", \
            "0.24375, 0.26004, 0.28364, 0.31969, 0.35075, 0.39435, 0.46236, 0.57274, 0.75263");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013339, 0.019662, 0.031276, 0.056991, 0.087619, 0.13927, 0.22672, 0.37304, 0.61709", \
            "0.013452, 0.019856, 0.031513, 0.057076, 0.087666, 0.1393, 0.22673, 0.37306, 0.6171", \
            "0.015163, 0.021283, 0.03241, 0.05759, 0.087914, 0.13936, 0.22675, 0.37309, 0.61711", \
            "0.017824, 0.023734, 0.034795, 0.059947, 0.089733, 0.14057, 0.227, 0.3731, 0.61717", \
            "0.022324, 0.028141, 0.038243, 0.061968, 0.091708, 0.14301, 0.22953, 0.37468, 0.61737", \
            "0.029354, 0.035606, 0.045362, 0.066983, 0.094979, 0.14407, 0.23099, 0.37698, 0.62021", \
            "0.040337, 0.047384, 0.058038, 0.07826, 0.10397, 0.15119, 0.23544, 0.37983, 0.62338", \
            "0.057944, 0.06595, 0.078636, 0.10009, 0.12401, 0.16819, 0.25076, 0.39264, 0.63316");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004692, 0.004944, 0.005175, 0.005326, 0.005372, 0.005395, 0.005405, 0.00541, 0.005412", \
            "0.00445, 0.004606, 0.004805, 0.005, 0.005092, 0.005154, 0.005191, 0.005212, 0.005224", \
            "0.004545, 0.004646, 0.004807, 0.005003, 0.005106, 0.005186, 0.005242, 0.005275, 0.005295", \
            "0.005016, 0.005046, 0.005149, 0.005315, 0.005427, 0.005521, 0.005593, 0.005643, 0.005674", \
            "0.006322, 0.00625, 0.006271, 0.006376, 0.00647, 0.006571, 0.006688, 0.006746, 0.006787", \
            "0.009383, 0.00914, 0.00904, 0.009043, 0.009095, 0.009167, 0.009274, 0.009369, 0.00944", \
            "0.016, 0.01547, 0.01516, 0.01499, 0.01495, 0.01497, 0.01503, 0.01511, 0.0152", \
            "0.02967, 0.02876, 0.02804, 0.02757, 0.02738, 0.02726, 0.02721, 0.02723, 0.0273");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01042, 0.01061, 0.01085, 0.01105, 0.01113, 0.01118, 0.01121, 0.01123, 0.01125", \
            "0.01036, 0.01048, 0.01068, 0.01089, 0.01099, 0.01107, 0.01112, 0.01115, 0.01117", \
            "0.01056, 0.01063, 0.01078, 0.01099, 0.0111, 0.01119, 0.01126, 0.0113, 0.01133", \
            "0.01114, 0.01113, 0.01122, 0.0114, 0.01152, 0.01162, 0.0117, 0.01175, 0.01179", \
            "0.01254, 0.0124, 0.01241, 0.01253, 0.01263, 0.01273, 0.01285, 0.01291, 0.01296", \
            "0.01565, 0.0153, 0.01517, 0.01519, 0.01526, 0.01535, 0.01545, 0.01557, 0.01563", \
            "0.02225, 0.02161, 0.02123, 0.02107, 0.02106, 0.0211, 0.02117, 0.02127, 0.02135", \
            "0.03583, 0.03485, 0.03402, 0.03352, 0.03335, 0.03327, 0.03327, 0.03331, 0.0334");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00336382;
      rise_capacitance : 0.00335355;
      fall_capacitance : 0.00336382;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002567, -0.002567, -0.002567, -0.002566, -0.002566, -0.002565, -0.002563");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003294, 0.003295, 0.003295, 0.003295, 0.003295, 0.003296, 0.003297");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00330738;
      rise_capacitance : 0.00330738;
      fall_capacitance : 0.00325731;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002649, -0.002649, -0.002648, -0.002648, -0.002648, -0.002648, -0.002647");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00272, 0.002664, 0.002659, 0.002656, 0.002655, 0.002654, 0.002654");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348143;
      rise_capacitance : 0.00348139;
      fall_capacitance : 0.00348143;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000492, -0.000492, -0.000492, -0.000492, -0.0004919, -0.0004918, -0.0004916");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004929, 0.0004929, 0.0004929, 0.0004929, 0.000493, 0.0004931, 0.0004933");
        }
      }
    }
  }
}
