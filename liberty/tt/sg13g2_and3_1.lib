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
  cell (sg13g2_and3_1) {
    area : 12.7008;
    cell_leakage_power : 120.852;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 128.391;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 114.414;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 111.187;
    }
    leakage_power () {
      when : "!A&B&C&!X";
      value : 111.095;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 114.036;
    }
    leakage_power () {
      when : "A&!B&C&!X";
      value : 109.147;
    }
    leakage_power () {
      when : "A&B&!C&!X";
      value : 108.846;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 169.7;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.086878, 0.10097, 0.12237, 0.16254, 0.20647, 0.27798, 0.39716, 0.59548, 0.92583", \
            "0.099387, 0.11346, 0.1348, 0.17492, 0.21885, 0.29038, 0.40958, 0.60792, 0.93828", \
            "0.11333, 0.12734, 0.14862, 0.18875, 0.23271, 0.30426, 0.42349, 0.62185, 0.95222", \
            "0.13934, 0.15384, 0.17535, 0.21555, 0.25953, 0.33113, 0.45037, 0.64875, 0.97914", \
            "0.17736, 0.1933, 0.21587, 0.2571, 0.30173, 0.37348, 0.49269, 0.69099, 1.0213", \
            "0.22923, 0.24833, 0.27348, 0.31561, 0.36012, 0.43232, 0.55261, 0.75074, 1.0808", \
            "0.2995, 0.32282, 0.35339, 0.3994, 0.44442, 0.51616, 0.63571, 0.83487, 1.1658", \
            "0.39613, 0.42452, 0.46312, 0.519, 0.56773, 0.64074, 0.76055, 0.9595, 1.2903");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02398, 0.035702, 0.057837, 0.10833, 0.16901, 0.27111, 0.44336, 0.731, 1.2105", \
            "0.02398, 0.035735, 0.057919, 0.10839, 0.16902, 0.27112, 0.44337, 0.73101, 1.2105", \
            "0.024038, 0.035796, 0.05799, 0.10842, 0.1691, 0.27115, 0.44339, 0.73102, 1.2105", \
            "0.026475, 0.037611, 0.059013, 0.10889, 0.16925, 0.27117, 0.44339, 0.73103, 1.2105", \
            "0.032424, 0.042737, 0.063047, 0.11197, 0.17135, 0.27242, 0.44385, 0.73109, 1.2106", \
            "0.042327, 0.052955, 0.070942, 0.11601, 0.1743, 0.27522, 0.44618, 0.73298, 1.211", \
            "0.056622, 0.069152, 0.086971, 0.12639, 0.18008, 0.27762, 0.44782, 0.73511, 1.2137", \
            "0.078199, 0.093255, 0.11443, 0.15087, 0.19798, 0.28856, 0.45381, 0.73791, 1.2165");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057996, 0.068067, 0.083733, 0.11446, 0.149, 0.20572, 0.30048, 0.45828, 0.72119", \
            "0.074243, 0.084202, 0.099875, 0.13068, 0.16528, 0.22204, 0.31682, 0.47462, 0.73755", \
            "0.090169, 0.10015, 0.11587, 0.14675, 0.18138, 0.23818, 0.33298, 0.49081, 0.75375", \
            "0.1147, 0.12576, 0.1423, 0.17363, 0.20835, 0.2652, 0.36001, 0.51784, 0.78078", \
            "0.14822, 0.16118, 0.17923, 0.2116, 0.24675, 0.30398, 0.39887, 0.55662, 0.8195", \
            "0.19103, 0.20706, 0.22811, 0.26249, 0.29795, 0.35513, 0.45046, 0.609, 0.87187", \
            "0.24267, 0.26291, 0.28917, 0.32841, 0.36545, 0.4229, 0.51788, 0.67611, 0.94025", \
            "0.30024, 0.32564, 0.35958, 0.4085, 0.45058, 0.51089, 0.60714, 0.76599, 1.0298");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015016, 0.023576, 0.040362, 0.078793, 0.12452, 0.20083, 0.32897, 0.54265, 0.8988", \
            "0.015096, 0.023709, 0.040484, 0.078856, 0.12453, 0.20085, 0.32897, 0.54265, 0.8988", \
            "0.015801, 0.024133, 0.040679, 0.078969, 0.12464, 0.20089, 0.329, 0.54267, 0.89881", \
            "0.01943, 0.027304, 0.042935, 0.079915, 0.12503, 0.20109, 0.32909, 0.54272, 0.89884", \
            "0.025613, 0.033204, 0.047697, 0.083177, 0.1274, 0.20247, 0.32994, 0.54295, 0.89894", \
            "0.035312, 0.043387, 0.056736, 0.089047, 0.13109, 0.205, 0.33159, 0.54491, 0.89958", \
            "0.049773, 0.059445, 0.073111, 0.10183, 0.13985, 0.21, 0.33442, 0.54713, 0.90264", \
            "0.071657, 0.08372, 0.10012, 0.12788, 0.16153, 0.22569, 0.34467, 0.55273, 0.90578");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005933, 0.00604, 0.006202, 0.006374, 0.006451, 0.006501, 0.006532, 0.006551, 0.006562", \
            "0.005747, 0.005848, 0.005991, 0.006152, 0.006234, 0.006293, 0.006331, 0.006355, 0.006369", \
            "0.005695, 0.005777, 0.005901, 0.006056, 0.006143, 0.006212, 0.00626, 0.006292, 0.006311", \
            "0.005745, 0.005792, 0.005886, 0.006023, 0.006114, 0.006195, 0.006256, 0.006299, 0.006326", \
            "0.006027, 0.006025, 0.006078, 0.006185, 0.006269, 0.006354, 0.006433, 0.006487, 0.006525", \
            "0.006799, 0.006724, 0.006721, 0.006781, 0.006846, 0.006923, 0.007003, 0.00708, 0.007131", \
            "0.008611, 0.008414, 0.008329, 0.008319, 0.008351, 0.008406, 0.008476, 0.008551, 0.008622", \
            "0.01262, 0.01222, 0.01199, 0.01187, 0.01185, 0.01186, 0.01191, 0.01197, 0.01204");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006628, 0.006858, 0.007053, 0.007167, 0.007203, 0.007222, 0.007233, 0.00724, 0.007243", \
            "0.006406, 0.00659, 0.006777, 0.006925, 0.00698, 0.007014, 0.007034, 0.007045, 0.007051", \
            "0.006311, 0.00646, 0.006637, 0.006804, 0.006878, 0.006926, 0.006957, 0.006975, 0.006986", \
            "0.006318, 0.006422, 0.006572, 0.006744, 0.006835, 0.006905, 0.00695, 0.006979, 0.006996", \
            "0.006573, 0.006619, 0.006727, 0.006882, 0.00698, 0.007066, 0.007137, 0.007179, 0.007206", \
            "0.007347, 0.007314, 0.007359, 0.007473, 0.007564, 0.007655, 0.007736, 0.007805, 0.007849", \
            "0.009205, 0.009042, 0.008996, 0.00904, 0.009105, 0.009185, 0.009268, 0.009345, 0.009417", \
            "0.0133, 0.01293, 0.01273, 0.01265, 0.01266, 0.01271, 0.01277, 0.01285, 0.01292");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097741, 0.11183, 0.13323, 0.17342, 0.21734, 0.28885, 0.40803, 0.60635, 0.93669", \
            "0.11124, 0.12532, 0.1467, 0.18686, 0.23079, 0.30231, 0.42149, 0.61982, 0.95017", \
            "0.12438, 0.13843, 0.15976, 0.19994, 0.24388, 0.31543, 0.43463, 0.63297, 0.96333", \
            "0.14902, 0.16336, 0.1848, 0.22501, 0.26897, 0.34051, 0.45976, 0.65811, 0.98849", \
            "0.18651, 0.20236, 0.22519, 0.26655, 0.311, 0.38272, 0.50176, 0.70009, 1.0305", \
            "0.23821, 0.25701, 0.28254, 0.32552, 0.37036, 0.44256, 0.56261, 0.76049, 1.0903", \
            "0.3083, 0.33144, 0.36238, 0.40987, 0.45586, 0.52812, 0.64773, 0.84657, 1.1771", \
            "0.40779, 0.43601, 0.47485, 0.53214, 0.58249, 0.65679, 0.77704, 0.97625, 1.3071");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023985, 0.035703, 0.057837, 0.10833, 0.16901, 0.27111, 0.44336, 0.731, 1.2105", \
            "0.023991, 0.035724, 0.057899, 0.10836, 0.16904, 0.27112, 0.44337, 0.73101, 1.2105", \
            "0.024002, 0.035765, 0.057925, 0.10847, 0.16909, 0.27112, 0.44337, 0.73101, 1.2105", \
            "0.025599, 0.036851, 0.058526, 0.10861, 0.16915, 0.27126, 0.44345, 0.73105, 1.2106", \
            "0.030135, 0.0414, 0.062462, 0.11135, 0.17081, 0.27198, 0.44363, 0.73119, 1.2106", \
            "0.038934, 0.050492, 0.070067, 0.116, 0.17415, 0.27453, 0.44557, 0.73253, 1.2108", \
            "0.052477, 0.065892, 0.085486, 0.12693, 0.18085, 0.27793, 0.44756, 0.73421, 1.2133", \
            "0.071877, 0.088024, 0.11094, 0.15043, 0.19894, 0.2895, 0.4536, 0.73761, 1.2157");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064047, 0.074333, 0.090294, 0.12136, 0.1561, 0.21298, 0.30787, 0.46579, 0.72882", \
            "0.080384, 0.09059, 0.10654, 0.13765, 0.17242, 0.22933, 0.32424, 0.48216, 0.7452", \
            "0.096802, 0.10697, 0.12293, 0.15411, 0.18891, 0.24585, 0.3408, 0.49874, 0.76178", \
            "0.12429, 0.13521, 0.1517, 0.18311, 0.21804, 0.27508, 0.37001, 0.52798, 0.79104", \
            "0.16268, 0.17533, 0.19317, 0.22554, 0.26081, 0.31805, 0.41332, 0.5712, 0.83419", \
            "0.21261, 0.22812, 0.24867, 0.2828, 0.31832, 0.37566, 0.47115, 0.62983, 0.89298", \
            "0.27397, 0.29344, 0.31864, 0.35689, 0.39365, 0.45112, 0.54636, 0.70489, 0.96947", \
            "0.34554, 0.36984, 0.40187, 0.4482, 0.48878, 0.54815, 0.64397, 0.80271, 1.0667");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015688, 0.02429, 0.04104, 0.079387, 0.12503, 0.20126, 0.32934, 0.54298, 0.8991", \
            "0.015726, 0.024356, 0.041153, 0.079426, 0.12507, 0.20128, 0.32936, 0.54298, 0.8991", \
            "0.015988, 0.024567, 0.041237, 0.079552, 0.12515, 0.20132, 0.32937, 0.543, 0.89911", \
            "0.018922, 0.02693, 0.042781, 0.080134, 0.12546, 0.20142, 0.3295, 0.54307, 0.89912", \
            "0.024601, 0.032269, 0.047072, 0.082942, 0.12734, 0.20267, 0.33008, 0.54325, 0.89928", \
            "0.033712, 0.041642, 0.055222, 0.088227, 0.13071, 0.20479, 0.33192, 0.54458, 0.90032", \
            "0.047034, 0.056273, 0.069774, 0.099185, 0.1382, 0.20935, 0.3343, 0.54705, 0.90222", \
            "0.06646, 0.077812, 0.093275, 0.121, 0.15558, 0.2212, 0.34191, 0.55125, 0.90613");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006064, 0.00617, 0.006332, 0.006508, 0.006587, 0.006638, 0.006668, 0.006684, 0.006693", \
            "0.005915, 0.006019, 0.006173, 0.006341, 0.006422, 0.006478, 0.006512, 0.00653, 0.006542", \
            "0.005845, 0.005939, 0.006078, 0.006241, 0.006325, 0.006388, 0.006429, 0.006453, 0.006469", \
            "0.005802, 0.005868, 0.005982, 0.006135, 0.006226, 0.0063, 0.006352, 0.006386, 0.006407", \
            "0.005867, 0.00589, 0.005965, 0.006093, 0.006184, 0.00627, 0.006342, 0.006388, 0.006418", \
            "0.006296, 0.006251, 0.00627, 0.00635, 0.006426, 0.00651, 0.006591, 0.006664, 0.006711", \
            "0.00771, 0.007555, 0.007495, 0.007506, 0.007547, 0.00761, 0.007685, 0.007761, 0.007825", \
            "0.01122, 0.01089, 0.01071, 0.01062, 0.01061, 0.01063, 0.01068, 0.01075, 0.01082");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008691, 0.008898, 0.009099, 0.009242, 0.0093, 0.009342, 0.009375, 0.009403, 0.009428", \
            "0.008504, 0.008679, 0.008867, 0.009029, 0.0091, 0.009153, 0.009192, 0.009224, 0.009251", \
            "0.008413, 0.008558, 0.008734, 0.008911, 0.008998, 0.009064, 0.009113, 0.009151, 0.009183", \
            "0.008409, 0.008511, 0.00866, 0.00884, 0.008942, 0.009027, 0.009091, 0.00914, 0.009179", \
            "0.00864, 0.008687, 0.008793, 0.008955, 0.009063, 0.009163, 0.00925, 0.009312, 0.009361", \
            "0.009375, 0.009346, 0.009391, 0.009509, 0.009607, 0.00971, 0.009809, 0.009899, 0.009965", \
            "0.01115, 0.011, 0.01096, 0.011, 0.01107, 0.01116, 0.01126, 0.01135, 0.01144", \
            "0.01502, 0.01468, 0.0145, 0.01442, 0.01444, 0.01449, 0.01456, 0.01465, 0.01474");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10264, 0.11674, 0.13814, 0.17833, 0.22226, 0.29378, 0.41295, 0.61126, 0.9416", \
            "0.11664, 0.13073, 0.15213, 0.19231, 0.23623, 0.30775, 0.42693, 0.62525, 0.95559", \
            "0.1292, 0.14327, 0.16464, 0.20485, 0.2488, 0.32032, 0.43951, 0.63783, 0.96818", \
            "0.15197, 0.16618, 0.18759, 0.2278, 0.27178, 0.34332, 0.46253, 0.66085, 0.99122", \
            "0.18704, 0.20253, 0.22518, 0.26638, 0.3107, 0.38241, 0.50141, 0.69977, 1.0301", \
            "0.23605, 0.25401, 0.27913, 0.32223, 0.36717, 0.43926, 0.55896, 0.75682, 1.0867", \
            "0.29867, 0.32102, 0.35142, 0.39927, 0.44582, 0.51841, 0.63807, 0.83675, 1.1665", \
            "0.38366, 0.41151, 0.45023, 0.50836, 0.55995, 0.63545, 0.75649, 0.95581, 1.2866");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023987, 0.035702, 0.057838, 0.10833, 0.169, 0.2711, 0.44336, 0.731, 1.2105", \
            "0.023979, 0.035698, 0.057887, 0.10837, 0.16903, 0.27111, 0.44337, 0.731, 1.2105", \
            "0.023983, 0.035717, 0.057926, 0.10845, 0.16908, 0.27115, 0.44339, 0.73102, 1.2105", \
            "0.024943, 0.036368, 0.058274, 0.1086, 0.16918, 0.2712, 0.4434, 0.73102, 1.2106", \
            "0.02832, 0.039969, 0.061476, 0.11066, 0.17036, 0.27175, 0.44368, 0.73121, 1.2106", \
            "0.035342, 0.047375, 0.068158, 0.11526, 0.1736, 0.27373, 0.44499, 0.73216, 1.2109", \
            "0.048347, 0.062032, 0.082828, 0.12629, 0.18096, 0.2778, 0.44685, 0.73333, 1.2123", \
            "0.068044, 0.084659, 0.10866, 0.15064, 0.20038, 0.29122, 0.45482, 0.73735, 1.2145");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.068071, 0.078667, 0.095024, 0.1266, 0.16165, 0.21881, 0.31394, 0.47205, 0.73524", \
            "0.08457, 0.095103, 0.11143, 0.14303, 0.1781, 0.23528, 0.33042, 0.48854, 0.75173", \
            "0.10131, 0.11177, 0.12807, 0.1597, 0.19481, 0.25201, 0.34718, 0.50531, 0.76851", \
            "0.13088, 0.14185, 0.15842, 0.19013, 0.22529, 0.28256, 0.37777, 0.53592, 0.79913", \
            "0.17311, 0.18567, 0.20353, 0.23607, 0.27152, 0.32895, 0.42434, 0.58249, 0.84567", \
            "0.22893, 0.24423, 0.26459, 0.29874, 0.33444, 0.39199, 0.48761, 0.64647, 0.90978", \
            "0.29893, 0.31805, 0.34279, 0.38067, 0.41743, 0.47514, 0.57062, 0.7294, 0.99413", \
            "0.3836, 0.40735, 0.43849, 0.48369, 0.52375, 0.58297, 0.67897, 0.83793, 1.1025");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016498, 0.025187, 0.042001, 0.080369, 0.12597, 0.20209, 0.33002, 0.54353, 0.89956", \
            "0.016505, 0.02524, 0.042067, 0.080429, 0.12598, 0.2021, 0.33003, 0.54353, 0.89956", \
            "0.01657, 0.025293, 0.042115, 0.080457, 0.12602, 0.20213, 0.33003, 0.54354, 0.89956", \
            "0.018928, 0.027038, 0.043062, 0.080776, 0.12623, 0.20229, 0.33005, 0.54355, 0.8996", \
            "0.024283, 0.032043, 0.047061, 0.083233, 0.12773, 0.20297, 0.33078, 0.5439, 0.89974", \
            "0.033024, 0.040914, 0.054702, 0.088083, 0.13093, 0.20522, 0.33229, 0.54546, 0.90058", \
            "0.045821, 0.054867, 0.068309, 0.098213, 0.1377, 0.20926, 0.33444, 0.54742, 0.90283", \
            "0.064028, 0.075032, 0.090075, 0.11792, 0.15324, 0.21979, 0.34118, 0.55178, 0.90567");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006064, 0.00617, 0.006333, 0.006512, 0.006592, 0.006643, 0.006672, 0.006687, 0.006697", \
            "0.005915, 0.00602, 0.006178, 0.00635, 0.006431, 0.006486, 0.006518, 0.006536, 0.006545", \
            "0.005845, 0.005945, 0.006093, 0.006259, 0.006342, 0.006401, 0.006438, 0.00646, 0.006472", \
            "0.005787, 0.005867, 0.005996, 0.006158, 0.006246, 0.006313, 0.006358, 0.006387, 0.006403", \
            "0.005786, 0.005832, 0.005931, 0.006076, 0.006169, 0.006248, 0.006312, 0.00635, 0.006373", \
            "0.00603, 0.006017, 0.006065, 0.006172, 0.006258, 0.006345, 0.006421, 0.006487, 0.006533", \
            "0.007146, 0.00703, 0.006998, 0.007034, 0.00709, 0.007163, 0.007244, 0.007321, 0.007379", \
            "0.01051, 0.01022, 0.01006, 0.009994, 0.009996, 0.01003, 0.01009, 0.01015, 0.01023");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01003, 0.01022, 0.01043, 0.01059, 0.01067, 0.01074, 0.01079, 0.01084, 0.01089", \
            "0.009889, 0.01006, 0.01025, 0.01043, 0.01052, 0.01059, 0.01065, 0.01071, 0.01076", \
            "0.009821, 0.009964, 0.01014, 0.01033, 0.01043, 0.01052, 0.01059, 0.01065, 0.0107", \
            "0.009824, 0.009927, 0.01008, 0.01027, 0.01038, 0.01049, 0.01057, 0.01064, 0.0107", \
            "0.01005, 0.0101, 0.01021, 0.01038, 0.0105, 0.01061, 0.01072, 0.0108, 0.01087", \
            "0.01077, 0.01074, 0.01079, 0.01092, 0.01102, 0.01114, 0.01126, 0.01136, 0.01146", \
            "0.01252, 0.01239, 0.01235, 0.0124, 0.01248, 0.01258, 0.01269, 0.01281, 0.01292", \
            "0.0164, 0.01609, 0.01591, 0.01585, 0.01587, 0.01593, 0.01602, 0.01613, 0.01624");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00300032;
      rise_capacitance : 0.00300015;
      fall_capacitance : 0.00300032;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001674, -0.001674, -0.001674, -0.001674, -0.001673, -0.001672, -0.001671");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002246, 0.002246, 0.002246, 0.002246, 0.002247, 0.002247, 0.002248");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295206;
      rise_capacitance : 0.00295206;
      fall_capacitance : 0.00288332;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029443;
      rise_capacitance : 0.0029443;
      fall_capacitance : 0.00286714;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723");
        }
      }
    }
  }
}
