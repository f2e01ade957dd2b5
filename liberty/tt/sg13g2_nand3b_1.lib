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
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    cell_leakage_power : 99.4334;
    leakage_power () {
      when : "!A_N&!B&!C&Y";
      value : 75.4544;
    }
    leakage_power () {
      when : "!A_N&!B&C&Y";
      value : 67.0184;
    }
    leakage_power () {
      when : "!A_N&B&!C&Y";
      value : 66.6518;
    }
    leakage_power () {
      when : "!A_N&B&C&!Y";
      value : 216.425;
    }
    leakage_power () {
      when : "A_N&!B&!C&Y";
      value : 109.684;
    }
    leakage_power () {
      when : "A_N&!B&C&Y";
      value : 90.1944;
    }
    leakage_power () {
      when : "A_N&B&!C&Y";
      value : 86.3661;
    }
    leakage_power () {
      when : "A_N&B&C&Y";
      value : 83.6724;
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
      function : "!(!A_N&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051104, 0.060487, 0.077756, 0.11507, 0.15816, 0.22925, 0.3482, 0.54638, 0.87665", \
            "0.067914, 0.077278, 0.094656, 0.13209, 0.17524, 0.24639, 0.36537, 0.56356, 0.89385", \
            "0.083059, 0.092426, 0.10981, 0.14739, 0.1906, 0.26176, 0.38077, 0.57899, 0.90928", \
            "0.10592, 0.11564, 0.1332, 0.17087, 0.21409, 0.2853, 0.40428, 0.60248, 0.93275", \
            "0.13867, 0.14939, 0.16728, 0.2049, 0.24824, 0.31955, 0.4381, 0.63618, 0.9664", \
            "0.18307, 0.19609, 0.21565, 0.25333, 0.29638, 0.36756, 0.48662, 0.68407, 1.0139", \
            "0.24183, 0.25848, 0.28237, 0.32237, 0.36534, 0.43622, 0.55508, 0.75293, 1.0828", \
            "0.31954, 0.34093, 0.37203, 0.42015, 0.46531, 0.53687, 0.65641, 0.85482, 1.1847");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020418, 0.031931, 0.055562, 0.10894, 0.17125, 0.27433, 0.44696, 0.73468, 1.2142", \
            "0.020544, 0.031992, 0.05558, 0.10895, 0.17127, 0.27435, 0.44696, 0.73469, 1.2142", \
            "0.021574, 0.032495, 0.055694, 0.10901, 0.17133, 0.27438, 0.44699, 0.73469, 1.2142", \
            "0.024613, 0.034621, 0.056942, 0.10947, 0.17144, 0.27442, 0.44702, 0.73472, 1.2142", \
            "0.030797, 0.039326, 0.059641, 0.11085, 0.17243, 0.27512, 0.44745, 0.73471, 1.2143", \
            "0.041453, 0.049172, 0.066412, 0.11376, 0.17406, 0.27635, 0.44832, 0.73557, 1.2148", \
            "0.057756, 0.06626, 0.081566, 0.12246, 0.17906, 0.2791, 0.45029, 0.73713, 1.2158", \
            "0.082263, 0.092821, 0.10966, 0.14512, 0.19482, 0.28915, 0.4569, 0.74167, 1.2192");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074439, 0.093806, 0.13065, 0.21096, 0.3038, 0.45707, 0.71351, 1.1408, 1.8529", \
            "0.089951, 0.10921, 0.14619, 0.2268, 0.31982, 0.47321, 0.72974, 1.1571, 1.8692", \
            "0.10398, 0.12311, 0.1601, 0.24089, 0.33402, 0.48752, 0.74413, 1.1715, 1.8837", \
            "0.12504, 0.14422, 0.18112, 0.26189, 0.35516, 0.50882, 0.76551, 1.193, 1.9052", \
            "0.15434, 0.17344, 0.21015, 0.29109, 0.38424, 0.53793, 0.79488, 1.2224, 1.9346", \
            "0.1929, 0.21269, 0.24901, 0.32918, 0.42242, 0.57627, 0.83307, 1.261, 1.9735", \
            "0.24047, 0.26285, 0.30019, 0.37949, 0.4721, 0.62549, 0.88243, 1.3103, 2.0237", \
            "0.2951, 0.32219, 0.36449, 0.4451, 0.53759, 0.69086, 0.94726, 1.3747, 2.0877");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038296, 0.061918, 0.10917, 0.21458, 0.33723, 0.54002, 0.87955, 1.4454, 2.3885", \
            "0.038346, 0.061938, 0.10919, 0.21459, 0.33724, 0.54002, 0.87955, 1.4454, 2.3885", \
            "0.038611, 0.062021, 0.1092, 0.21462, 0.33726, 0.54005, 0.87956, 1.4454, 2.3885", \
            "0.040418, 0.063164, 0.10965, 0.21465, 0.33727, 0.54009, 0.87959, 1.4454, 2.3885", \
            "0.04381, 0.065289, 0.11102, 0.2155, 0.33774, 0.54012, 0.87969, 1.4455, 2.3886", \
            "0.051311, 0.070541, 0.11349, 0.21676, 0.33896, 0.5411, 0.88018, 1.4458, 2.3888", \
            "0.065192, 0.082705, 0.12103, 0.21966, 0.34061, 0.5426, 0.88151, 1.4466, 2.3893", \
            "0.087721, 0.10587, 0.14038, 0.23053, 0.3475, 0.54716, 0.88424, 1.4483, 2.3906");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00316, 0.003336, 0.003454, 0.003518, 0.003538, 0.003549, 0.003555, 0.003559, 0.003562", \
            "0.003025, 0.003202, 0.00336, 0.00347, 0.00351, 0.003535, 0.00355, 0.003559, 0.003565", \
            "0.002941, 0.003108, 0.003279, 0.003419, 0.003476, 0.003513, 0.003537, 0.003551, 0.003559", \
            "0.002862, 0.003003, 0.003174, 0.00334, 0.003419, 0.003475, 0.00351, 0.003532, 0.003547", \
            "0.002808, 0.002909, 0.00306, 0.003237, 0.003334, 0.003411, 0.003468, 0.003501, 0.003522", \
            "0.0028, 0.002848, 0.002956, 0.003119, 0.003225, 0.003319, 0.003395, 0.00345, 0.003483", \
            "0.002871, 0.002845, 0.002887, 0.003006, 0.003105, 0.003206, 0.003298, 0.003372, 0.003425", \
            "0.003124, 0.002968, 0.002903, 0.002936, 0.003002, 0.003089, 0.003183, 0.003269, 0.003343");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004854, 0.005002, 0.00512, 0.005194, 0.005219, 0.005234, 0.005243, 0.005248, 0.00525", \
            "0.004735, 0.00487, 0.005009, 0.005123, 0.00517, 0.005201, 0.00522, 0.005232, 0.005239", \
            "0.004664, 0.004788, 0.00493, 0.005066, 0.005129, 0.005172, 0.005202, 0.00522, 0.00523", \
            "0.004602, 0.004707, 0.004842, 0.004992, 0.005072, 0.005134, 0.005175, 0.005203, 0.005219", \
            "0.004566, 0.004642, 0.004758, 0.004908, 0.004998, 0.005077, 0.00514, 0.005179, 0.005205", \
            "0.004573, 0.004612, 0.004693, 0.004823, 0.004916, 0.005004, 0.005081, 0.005147, 0.005188", \
            "0.004644, 0.004634, 0.004665, 0.004755, 0.004835, 0.004922, 0.005007, 0.005082, 0.005146", \
            "0.00485, 0.004755, 0.004712, 0.00473, 0.004779, 0.004848, 0.004929, 0.005008, 0.00508");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028369, 0.037383, 0.054589, 0.092026, 0.13521, 0.20641, 0.32544, 0.52369, 0.854", \
            "0.044599, 0.053848, 0.071134, 0.10873, 0.152, 0.22326, 0.34234, 0.54062, 0.87096", \
            "0.056965, 0.069337, 0.08792, 0.12555, 0.16886, 0.24016, 0.35926, 0.55757, 0.88792", \
            "0.074324, 0.091736, 0.11779, 0.15914, 0.20248, 0.27379, 0.39292, 0.59124, 0.9216", \
            "0.097037, 0.12196, 0.15982, 0.21937, 0.27, 0.34161, 0.46067, 0.65897, 0.98931", \
            "0.12435, 0.15972, 0.21455, 0.30253, 0.37767, 0.47269, 0.59688, 0.79508, 1.1253", \
            "0.1536, 0.2031, 0.28101, 0.409, 0.5206, 0.66273, 0.8425, 1.0673, 1.3976", \
            "0.17789, 0.24637, 0.35527, 0.53718, 0.69906, 0.90933, 1.1788, 1.516, 1.9343");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022328, 0.034307, 0.058222, 0.11169, 0.17401, 0.27713, 0.44981, 0.7376, 1.2172", \
            "0.026971, 0.03651, 0.058462, 0.11172, 0.17403, 0.27713, 0.44981, 0.7376, 1.2172", \
            "0.036442, 0.044493, 0.062895, 0.11205, 0.17406, 0.27714, 0.44981, 0.73761, 1.2172", \
            "0.052267, 0.063166, 0.079859, 0.12055, 0.17633, 0.27726, 0.44989, 0.73766, 1.2172", \
            "0.077587, 0.093536, 0.11701, 0.15487, 0.19966, 0.2868, 0.45051, 0.73774, 1.2173", \
            "0.11677, 0.14078, 0.17584, 0.22982, 0.2763, 0.34495, 0.48103, 0.74352, 1.2177", \
            "0.17735, 0.21324, 0.26602, 0.34722, 0.41521, 0.50146, 0.61627, 0.82713, 1.2437", \
            "0.27364, 0.32647, 0.40479, 0.52668, 0.6295, 0.75833, 0.92074, 1.1279, 1.4544");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.056533, 0.075342, 0.11172, 0.19177, 0.28454, 0.43777, 0.6942, 1.1215, 1.8335", \
            "0.069051, 0.087986, 0.12474, 0.20527, 0.2983, 0.45173, 0.70829, 1.1357, 1.8478", \
            "0.081314, 0.10046, 0.13732, 0.21808, 0.31128, 0.46487, 0.72155, 1.149, 1.8612", \
            "0.099835, 0.12352, 0.1628, 0.24384, 0.33726, 0.49106, 0.74794, 1.1756, 1.8878", \
            "0.12665, 0.15843, 0.20828, 0.29629, 0.38999, 0.54405, 0.80117, 1.229, 1.9415", \
            "0.16236, 0.20705, 0.2756, 0.38909, 0.49519, 0.65108, 0.9085, 1.3365, 2.0492", \
            "0.21453, 0.27537, 0.36981, 0.52555, 0.6652, 0.8546, 1.1241, 1.5525, 2.2653", \
            "0.29466, 0.37667, 0.50459, 0.71777, 0.90982, 1.165, 1.509, 1.9839, 2.6992");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038093, 0.061859, 0.10916, 0.21458, 0.33723, 0.54002, 0.87955, 1.4454, 2.3885", \
            "0.038166, 0.061884, 0.10919, 0.21461, 0.33724, 0.54003, 0.87955, 1.4454, 2.3885", \
            "0.041606, 0.063401, 0.10923, 0.21464, 0.33725, 0.54004, 0.87956, 1.4454, 2.3885", \
            "0.052415, 0.072888, 0.11428, 0.21474, 0.33732, 0.54012, 0.87956, 1.4454, 2.3885", \
            "0.073603, 0.096651, 0.13699, 0.22603, 0.34049, 0.54013, 0.87966, 1.4455, 2.3886", \
            "0.11218, 0.14015, 0.18629, 0.27376, 0.37264, 0.55403, 0.88071, 1.4455, 2.3887", \
            "0.17386, 0.21067, 0.27004, 0.37415, 0.47713, 0.63597, 0.92507, 1.455, 2.3891", \
            "0.26835, 0.31897, 0.40009, 0.53816, 0.66638, 0.84681, 1.1173, 1.5754, 2.43");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002936, 0.003019, 0.003087, 0.003139, 0.003162, 0.003182, 0.003199, 0.003215, 0.003231", \
            "0.002733, 0.002827, 0.002939, 0.003047, 0.0031, 0.00314, 0.003174, 0.0032, 0.003221", \
            "0.002688, 0.002755, 0.002858, 0.002983, 0.003052, 0.003107, 0.003151, 0.003186, 0.003213", \
            "0.002751, 0.002763, 0.002815, 0.002918, 0.002993, 0.003062, 0.003119, 0.003164, 0.003199", \
            "0.003073, 0.003005, 0.002952, 0.002952, 0.002988, 0.003041, 0.003097, 0.003146, 0.003186", \
            "0.003958, 0.003783, 0.003567, 0.003348, 0.00325, 0.003198, 0.003183, 0.003195, 0.003214", \
            "0.006012, 0.005703, 0.00526, 0.004678, 0.004309, 0.003982, 0.003725, 0.00355, 0.003442", \
            "0.01043, 0.009971, 0.009257, 0.008163, 0.007336, 0.006474, 0.005657, 0.004961, 0.004423");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004655, 0.004751, 0.004831, 0.004887, 0.004909, 0.004924, 0.004934, 0.004939, 0.004943", \
            "0.004458, 0.004556, 0.004672, 0.004785, 0.004838, 0.004877, 0.004904, 0.004921, 0.004931", \
            "0.004388, 0.004467, 0.004577, 0.004708, 0.004779, 0.004835, 0.004876, 0.004903, 0.00492", \
            "0.004344, 0.004397, 0.004481, 0.004606, 0.00469, 0.004767, 0.004827, 0.004871, 0.004899", \
            "0.004414, 0.004424, 0.004457, 0.004532, 0.004603, 0.004682, 0.004759, 0.00482, 0.004865", \
            "0.004911, 0.004813, 0.004727, 0.00467, 0.004664, 0.004686, 0.004731, 0.004786, 0.004835", \
            "0.006606, 0.006271, 0.005896, 0.00551, 0.005299, 0.005127, 0.005007, 0.004942, 0.00492", \
            "0.01072, 0.01009, 0.009245, 0.008211, 0.007553, 0.006924, 0.006357, 0.005893, 0.005549");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030929, 0.040172, 0.057675, 0.095484, 0.13891, 0.21033, 0.32956, 0.52798, 0.85844", \
            "0.047632, 0.056694, 0.07428, 0.11219, 0.15567, 0.22713, 0.34639, 0.54483, 0.87529", \
            "0.061662, 0.073109, 0.091129, 0.12908, 0.17256, 0.24404, 0.36332, 0.56177, 0.89224", \
            "0.081782, 0.097783, 0.12237, 0.16274, 0.20627, 0.27774, 0.39699, 0.59546, 0.92593", \
            "0.10879, 0.13167, 0.16727, 0.22455, 0.27404, 0.34567, 0.46485, 0.66323, 0.99366", \
            "0.14244, 0.17494, 0.22651, 0.31101, 0.38426, 0.47764, 0.60115, 0.79949, 1.1297", \
            "0.18115, 0.22654, 0.29974, 0.42265, 0.5313, 0.67085, 0.84851, 1.0718, 1.4022", \
            "0.22055, 0.28303, 0.38494, 0.55914, 0.71651, 0.9227, 1.1888, 1.5233, 1.9396");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026294, 0.03828, 0.062188, 0.11571, 0.17809, 0.28128, 0.45404, 0.74193, 1.2217", \
            "0.029336, 0.039641, 0.06224, 0.11574, 0.1781, 0.28128, 0.45405, 0.74193, 1.2217", \
            "0.038109, 0.046475, 0.065963, 0.11596, 0.17816, 0.28132, 0.45407, 0.74194, 1.2217", \
            "0.054098, 0.064758, 0.081563, 0.12361, 0.18015, 0.28144, 0.45413, 0.74197, 1.2217", \
            "0.080027, 0.09547, 0.11856, 0.15648, 0.20228, 0.29016, 0.45458, 0.74203, 1.2217", \
            "0.12017, 0.14345, 0.17783, 0.23135, 0.2778, 0.34716, 0.48427, 0.74766, 1.2221", \
            "0.18131, 0.21637, 0.26847, 0.34908, 0.41683, 0.50305, 0.6183, 0.83025, 1.2478", \
            "0.27625, 0.32815, 0.40601, 0.52794, 0.63088, 0.75978, 0.922, 1.1295, 1.4569");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.061401, 0.08018, 0.11654, 0.19657, 0.28933, 0.44255, 0.69897, 1.1262, 1.8383", \
            "0.074684, 0.093588, 0.13031, 0.21084, 0.30386, 0.45728, 0.71384, 1.1412, 1.8533", \
            "0.086696, 0.10557, 0.14232, 0.22304, 0.31623, 0.4698, 0.72647, 1.1539, 1.8661", \
            "0.10543, 0.12696, 0.165, 0.24586, 0.33923, 0.49302, 0.74988, 1.1775, 1.8898", \
            "0.13249, 0.15946, 0.20484, 0.29095, 0.3845, 0.53849, 0.79561, 1.2234, 1.9359", \
            "0.16698, 0.20506, 0.26497, 0.36988, 0.47364, 0.62979, 0.88715, 1.3152, 2.0279", \
            "0.20937, 0.26478, 0.34956, 0.48933, 0.61847, 0.80116, 1.0712, 1.4995, 2.2122", \
            "0.27498, 0.35089, 0.46841, 0.6617, 0.83484, 1.0683, 1.3948, 1.8657, 2.5829");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038091, 0.061861, 0.10916, 0.21458, 0.33723, 0.54002, 0.87955, 1.4454, 2.3885", \
            "0.038105, 0.061872, 0.10917, 0.2146, 0.33723, 0.54002, 0.87955, 1.4454, 2.3885", \
            "0.039542, 0.062312, 0.10919, 0.21462, 0.33727, 0.54004, 0.87955, 1.4454, 2.3885", \
            "0.046468, 0.068261, 0.11221, 0.21469, 0.33731, 0.5401, 0.87958, 1.4454, 2.3885", \
            "0.061479, 0.085081, 0.12831, 0.22303, 0.33995, 0.5401, 0.87968, 1.4455, 2.3886", \
            "0.094751, 0.12083, 0.16662, 0.25963, 0.36537, 0.55228, 0.88124, 1.4458, 2.3888", \
            "0.15958, 0.18998, 0.24183, 0.34135, 0.4482, 0.61884, 0.91968, 1.4562, 2.389", \
            "0.26191, 0.30282, 0.37041, 0.49023, 0.60913, 0.78933, 1.0762, 1.5586, 2.4301");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004954, 0.004993, 0.00503, 0.005069, 0.005095, 0.005123, 0.005155, 0.00519, 0.005228", \
            "0.004797, 0.004853, 0.004923, 0.004997, 0.00504, 0.005082, 0.005123, 0.005164, 0.005204", \
            "0.004759, 0.004802, 0.00487, 0.004956, 0.005009, 0.005058, 0.005106, 0.005152, 0.005195", \
            "0.004814, 0.004821, 0.004855, 0.004924, 0.004979, 0.005034, 0.005088, 0.005139, 0.005186", \
            "0.005116, 0.00506, 0.00501, 0.004994, 0.005013, 0.005048, 0.005093, 0.005139, 0.005185", \
            "0.005975, 0.005824, 0.005629, 0.005418, 0.005316, 0.00525, 0.005221, 0.00522, 0.005236", \
            "0.008023, 0.007745, 0.007335, 0.006778, 0.006414, 0.006083, 0.005814, 0.005624, 0.005504", \
            "0.0125, 0.01208, 0.0114, 0.01034, 0.009517, 0.008651, 0.00782, 0.007105, 0.006546");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004683, 0.004777, 0.004855, 0.00491, 0.004931, 0.004946, 0.004955, 0.004961, 0.004964", \
            "0.004478, 0.004578, 0.004695, 0.004807, 0.00486, 0.004899, 0.004925, 0.004942, 0.004952", \
            "0.004401, 0.004485, 0.004597, 0.004729, 0.0048, 0.004857, 0.004897, 0.004924, 0.004941", \
            "0.00434, 0.004401, 0.004491, 0.004622, 0.004708, 0.004786, 0.004847, 0.004891, 0.00492", \
            "0.004339, 0.004371, 0.004426, 0.004521, 0.004601, 0.004689, 0.004771, 0.004836, 0.004883", \
            "0.004625, 0.004582, 0.004557, 0.004564, 0.004592, 0.004642, 0.004709, 0.00478, 0.00484", \
            "0.005996, 0.005737, 0.005458, 0.005194, 0.00506, 0.004959, 0.004898, 0.004879, 0.004887", \
            "0.01005, 0.009442, 0.008637, 0.007674, 0.007091, 0.006557, 0.006091, 0.005716, 0.005443");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279867;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279867;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002087, 0.001926, 0.002008, 0.002294, 0.00303, 0.004727, 0.00842");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003827, 0.003704, 0.003792, 0.004079, 0.004809, 0.006493, 0.01017");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369344;
      rise_capacitance : 0.00369344;
      fall_capacitance : 0.00361499;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002283, -0.002283, -0.002283, -0.002283, -0.002283, -0.002283, -0.002282");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002719, 0.002719, 0.002719, 0.00272, 0.002721, 0.002722, 0.002726");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00368443;
      rise_capacitance : 0.00368443;
      fall_capacitance : 0.00359625;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002327, 0.00231, 0.002308, 0.002307, 0.002306, 0.002306, 0.002306");
        }
      }
    }
  }
}
