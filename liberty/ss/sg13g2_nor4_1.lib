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
  cell (sg13g2_nor4_1) {
    area : 10.8864;
    cell_leakage_power : 435.846;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 531.826;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!Y";
      value : 489.38;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!Y";
      value : 634.671;
    }
    leakage_power () {
      when : "!A&!B&C&D&!Y";
      value : 252.888;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!Y";
      value : 811.077;
    }
    leakage_power () {
      when : "!A&B&!C&D&!Y";
      value : 256.773;
    }
    leakage_power () {
      when : "!A&B&C&!D&!Y";
      value : 444.704;
    }
    leakage_power () {
      when : "!A&B&C&D&!Y";
      value : 209.499;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!Y";
      value : 984.214;
    }
    leakage_power () {
      when : "A&!B&!C&D&!Y";
      value : 260.217;
    }
    leakage_power () {
      when : "A&!B&C&!D&!Y";
      value : 447.728;
    }
    leakage_power () {
      when : "A&!B&C&D&!Y";
      value : 209.177;
    }
    leakage_power () {
      when : "A&B&!C&!D&!Y";
      value : 629.46;
    }
    leakage_power () {
      when : "A&B&!C&D&!Y";
      value : 216.393;
    }
    leakage_power () {
      when : "A&B&C&!D&!Y";
      value : 405.094;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 190.44;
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
      function : "!(A|B|C|D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19618, 0.2531, 0.36515, 0.61346, 0.90181, 1.3783, 2.1759, 3.505, 5.7201", \
            "0.2102, 0.26743, 0.38019, 0.62937, 0.91817, 1.395, 2.1928, 3.5221, 5.7373", \
            "0.22389, 0.28095, 0.39377, 0.64329, 0.93242, 1.4095, 2.2076, 3.537, 5.7523", \
            "0.24864, 0.30543, 0.41802, 0.66767, 0.95704, 1.4346, 2.2329, 3.5626, 5.7781", \
            "0.2914, 0.34823, 0.46046, 0.70985, 0.99924, 1.477, 2.2759, 3.606, 5.8217", \
            "0.34971, 0.41452, 0.53419, 0.78353, 1.0727, 1.5504, 2.3495, 3.68, 5.8962", \
            "0.41941, 0.4993, 0.63923, 0.91438, 1.2081, 1.6855, 2.4844, 3.8149, 6.0315", \
            "0.48365, 0.59481, 0.77659, 1.1072, 1.4421, 1.9482, 2.7488, 4.0787, 6.2947");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13859, 0.21363, 0.36329, 0.69682, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13865, 0.21365, 0.3633, 0.69683, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13868, 0.21366, 0.3633, 0.69684, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13878, 0.21368, 0.3633, 0.69685, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.14405, 0.21608, 0.36348, 0.69683, 1.0848, 1.7264, 2.8004, 4.5903, 7.5736", \
            "0.16869, 0.2396, 0.37822, 0.70028, 1.0848, 1.7263, 2.8004, 4.5904, 7.5736", \
            "0.22185, 0.2955, 0.43734, 0.74155, 1.1074, 1.7314, 2.8004, 4.5904, 7.5737", \
            "0.34772, 0.42376, 0.56868, 0.87734, 1.226, 1.8079, 2.8306, 4.5915, 7.5738");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040493, 0.054129, 0.079495, 0.13255, 0.19206, 0.28867, 0.44872, 0.71398, 1.1548", \
            "0.059247, 0.072376, 0.097426, 0.15034, 0.20984, 0.30645, 0.46651, 0.73177, 1.1726", \
            "0.078893, 0.091254, 0.11577, 0.16846, 0.22792, 0.32454, 0.4846, 0.74987, 1.1907", \
            "0.11176, 0.12786, 0.15292, 0.20482, 0.26412, 0.3607, 0.52076, 0.78603, 1.2269", \
            "0.1611, 0.18438, 0.22051, 0.27884, 0.33739, 0.43377, 0.59358, 0.8588, 1.2996", \
            "0.23112, 0.26548, 0.31942, 0.40676, 0.48215, 0.58106, 0.74051, 1.0053, 1.4458", \
            "0.3249, 0.37557, 0.45648, 0.58929, 0.70427, 0.85029, 1.0354, 1.2994, 1.7392", \
            "0.44415, 0.51758, 0.63717, 0.83791, 1.0142, 1.239, 1.5228, 1.8751, 2.3285");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038589, 0.055203, 0.086519, 0.15377, 0.23098, 0.35825, 0.57122, 0.9261, 1.5174", \
            "0.037933, 0.053912, 0.085804, 0.15349, 0.23087, 0.35823, 0.57122, 0.9261, 1.5174", \
            "0.04251, 0.056086, 0.085345, 0.15321, 0.23082, 0.35821, 0.57123, 0.92611, 1.5174", \
            "0.05907, 0.069058, 0.092477, 0.15353, 0.23058, 0.35817, 0.57125, 0.92613, 1.5174", \
            "0.09043, 0.104, 0.12475, 0.17137, 0.2372, 0.3583, 0.57143, 0.92616, 1.5175", \
            "0.14339, 0.16369, 0.19382, 0.24183, 0.28966, 0.38688, 0.57726, 0.92657, 1.5176", \
            "0.23029, 0.26228, 0.30889, 0.38018, 0.44075, 0.51918, 0.66204, 0.95689, 1.5184", \
            "0.36913, 0.42055, 0.49556, 0.60813, 0.70036, 0.81515, 0.96148, 1.1742, 1.6254");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008854, 0.008893, 0.008926, 0.008897, 0.008597, 0.007388, 0.004012, -0.003318, -0.01714", \
            "0.008688, 0.008738, 0.008794, 0.008797, 0.008522, 0.007345, 0.004008, -0.003286, -0.01708", \
            "0.008609, 0.008654, 0.008712, 0.00873, 0.008475, 0.007331, 0.004036, -0.003216, -0.01698", \
            "0.008529, 0.008565, 0.008615, 0.008644, 0.008421, 0.00734, 0.004133, -0.003032, -0.01672", \
            "0.008455, 0.008484, 0.008524, 0.008553, 0.008376, 0.007412, 0.004385, -0.002587, -0.01612", \
            "0.008401, 0.008421, 0.008452, 0.008481, 0.008366, 0.007604, 0.004928, -0.001637, -0.01481", \
            "0.008427, 0.008427, 0.008434, 0.008451, 0.008404, 0.007933, 0.005879, 0.0001278, -0.01227", \
            "0.008996, 0.008884, 0.008769, 0.008669, 0.008612, 0.008399, 0.007207, 0.002921, -0.007838");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00269, 0.0027, 0.002717, 0.002747, 0.002774, 0.002806, 0.002845, 0.002887, 0.002934", \
            "0.002641, 0.002659, 0.002683, 0.002719, 0.002748, 0.002782, 0.002821, 0.002865, 0.002912", \
            "0.002613, 0.002637, 0.00267, 0.002713, 0.002745, 0.002781, 0.002822, 0.002867, 0.002915", \
            "0.002585, 0.002614, 0.002655, 0.002708, 0.002746, 0.002787, 0.002831, 0.002878, 0.002927", \
            "0.002603, 0.002622, 0.002657, 0.002713, 0.002754, 0.002799, 0.002846, 0.002895, 0.002946", \
            "0.00279, 0.002773, 0.002766, 0.002781, 0.002806, 0.00284, 0.00288, 0.002925, 0.002973", \
            "0.003405, 0.003323, 0.003217, 0.003105, 0.003054, 0.003023, 0.003013, 0.003021, 0.003043", \
            "0.004969, 0.004791, 0.004523, 0.004156, 0.003914, 0.003693, 0.003512, 0.00338, 0.003295");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.18765, 0.24457, 0.35662, 0.60493, 0.89327, 1.3698, 2.1673, 3.4965, 5.7115", \
            "0.19932, 0.25654, 0.3693, 0.61847, 0.90728, 1.3841, 2.182, 3.5112, 5.7264", \
            "0.21236, 0.26942, 0.38223, 0.63176, 0.92086, 1.398, 2.196, 3.5254, 5.7407", \
            "0.23673, 0.29353, 0.40611, 0.65576, 0.94513, 1.4226, 2.221, 3.5506, 5.7661", \
            "0.27992, 0.33743, 0.44967, 0.69905, 0.98845, 1.4662, 2.265, 3.5951, 5.8108", \
            "0.3375, 0.40677, 0.53026, 0.78021, 1.0695, 1.5471, 2.3462, 3.6766, 5.8928", \
            "0.40715, 0.49867, 0.65071, 0.93444, 1.229, 1.7065, 2.5055, 3.836, 6.0525", \
            "0.48147, 0.60936, 0.81449, 1.1713, 1.5174, 2.0269, 2.8265, 4.1564, 6.3725");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13859, 0.21363, 0.36329, 0.69682, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13865, 0.21365, 0.3633, 0.69683, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13868, 0.21366, 0.3633, 0.69685, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13898, 0.21373, 0.3633, 0.69684, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.14883, 0.21897, 0.36385, 0.69683, 1.0848, 1.7263, 2.8004, 4.5904, 7.5736", \
            "0.18401, 0.2531, 0.3858, 0.70219, 1.0849, 1.7263, 2.8004, 4.5904, 7.5736", \
            "0.25806, 0.33026, 0.46572, 0.75563, 1.1131, 1.732, 2.8004, 4.5904, 7.5737", \
            "0.40602, 0.48569, 0.63112, 0.92789, 1.2585, 1.822, 2.8322, 4.5906, 7.5738");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.041737, 0.0546, 0.078697, 0.12997, 0.18832, 0.28387, 0.44302, 0.70753, 1.1478", \
            "0.059843, 0.072532, 0.096595, 0.1479, 0.20627, 0.30185, 0.46102, 0.72554, 1.1658", \
            "0.078667, 0.090879, 0.11473, 0.16601, 0.2244, 0.32, 0.47918, 0.74372, 1.184", \
            "0.10974, 0.12607, 0.15125, 0.20223, 0.26061, 0.3562, 0.51539, 0.77993, 1.2202", \
            "0.15544, 0.17948, 0.21649, 0.27568, 0.33371, 0.42924, 0.58821, 0.85274, 1.293", \
            "0.21889, 0.25486, 0.31081, 0.40034, 0.47693, 0.57635, 0.73514, 0.99921, 1.4392", \
            "0.30173, 0.35529, 0.43991, 0.57705, 0.69454, 0.84272, 1.0296, 1.2933, 1.7325", \
            "0.40305, 0.48138, 0.60732, 0.81565, 0.99653, 1.2254, 1.5126, 1.8674, 2.3217");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036043, 0.051403, 0.081375, 0.14759, 0.22453, 0.35176, 0.56473, 0.91954, 1.5107", \
            "0.035451, 0.050619, 0.081132, 0.14756, 0.22454, 0.35177, 0.56474, 0.91955, 1.5107", \
            "0.039843, 0.052796, 0.081042, 0.14751, 0.22456, 0.3518, 0.56476, 0.91956, 1.5107", \
            "0.056162, 0.06612, 0.088672, 0.14836, 0.22455, 0.35189, 0.56477, 0.91957, 1.5107", \
            "0.086891, 0.10074, 0.12188, 0.16738, 0.23217, 0.3523, 0.5648, 0.9197, 1.5108", \
            "0.13905, 0.15992, 0.19067, 0.23928, 0.28648, 0.38241, 0.57153, 0.92003, 1.511", \
            "0.2244, 0.25754, 0.30531, 0.37755, 0.43844, 0.51698, 0.65822, 0.95155, 1.5116", \
            "0.36069, 0.41412, 0.49116, 0.60537, 0.69814, 0.81322, 0.9597, 1.1713, 1.6202");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007541, 0.00758, 0.007614, 0.007586, 0.007292, 0.006094, 0.002735, -0.004578, -0.01839", \
            "0.007377, 0.007427, 0.007483, 0.007488, 0.007221, 0.006058, 0.002743, -0.004528, -0.0183", \
            "0.007292, 0.007337, 0.007395, 0.007414, 0.007166, 0.006038, 0.002765, -0.004462, -0.0182", \
            "0.007202, 0.007238, 0.007289, 0.007318, 0.007102, 0.006036, 0.002853, -0.004287, -0.01796", \
            "0.007123, 0.007151, 0.007191, 0.007222, 0.007049, 0.006098, 0.003092, -0.003857, -0.01737", \
            "0.007072, 0.007091, 0.00712, 0.007148, 0.007034, 0.006274, 0.003605, -0.002954, -0.01612", \
            "0.007154, 0.00714, 0.007135, 0.007139, 0.007083, 0.006593, 0.004504, -0.001294, -0.01373", \
            "0.007937, 0.00778, 0.007616, 0.007463, 0.007372, 0.007112, 0.005825, 0.001383, -0.009556");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002167, 0.002177, 0.00219, 0.002209, 0.002225, 0.002245, 0.002269, 0.002296, 0.002327", \
            "0.002143, 0.00217, 0.0022, 0.002232, 0.002254, 0.002278, 0.002305, 0.002334, 0.002365", \
            "0.00212, 0.002158, 0.002202, 0.002249, 0.002278, 0.002306, 0.002336, 0.002367, 0.0024", \
            "0.00209, 0.002135, 0.002193, 0.002258, 0.002298, 0.002335, 0.002371, 0.002406, 0.002441", \
            "0.002102, 0.002133, 0.002186, 0.002259, 0.002307, 0.002353, 0.002397, 0.002437, 0.002476", \
            "0.002292, 0.002278, 0.002278, 0.00231, 0.002345, 0.002385, 0.002427, 0.002468, 0.002507", \
            "0.002913, 0.002826, 0.002717, 0.00261, 0.002567, 0.002546, 0.002543, 0.002552, 0.002571", \
            "0.004459, 0.004273, 0.003999, 0.003629, 0.003392, 0.00318, 0.00301, 0.002887, 0.002805");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16331, 0.22023, 0.33228, 0.58059, 0.86893, 1.3454, 2.143, 3.4721, 5.6872", \
            "0.17299, 0.23022, 0.34297, 0.59215, 0.88095, 1.3578, 2.1556, 3.4849, 5.7001", \
            "0.18501, 0.24207, 0.35488, 0.6044, 0.8935, 1.3706, 2.1687, 3.4981, 5.7134", \
            "0.20865, 0.26544, 0.37802, 0.62766, 0.91702, 1.3945, 2.1929, 3.5225, 5.738", \
            "0.25166, 0.31179, 0.42418, 0.67362, 0.96304, 1.4408, 2.2395, 3.5696, 5.7854", \
            "0.31015, 0.38684, 0.51578, 0.76686, 1.0562, 1.534, 2.333, 3.6634, 5.8796", \
            "0.38227, 0.48726, 0.6552, 0.95025, 1.245, 1.7226, 2.5215, 3.852, 6.0684", \
            "0.48132, 0.62083, 0.8461, 1.2324, 1.593, 2.105, 2.9034, 4.2329, 6.4486");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13858, 0.21363, 0.36329, 0.69682, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13861, 0.21364, 0.3633, 0.69683, 1.0848, 1.7263, 2.8003, 4.5903, 7.5736", \
            "0.13863, 0.21364, 0.3633, 0.69685, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13947, 0.21383, 0.36331, 0.69685, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.15756, 0.22428, 0.36528, 0.69684, 1.0848, 1.7264, 2.8004, 4.5904, 7.5736", \
            "0.20567, 0.27298, 0.39696, 0.70447, 1.0849, 1.7263, 2.8004, 4.5904, 7.5737", \
            "0.29352, 0.36823, 0.50088, 0.77432, 1.1198, 1.7318, 2.8004, 4.5904, 7.5738", \
            "0.43541, 0.52733, 0.68603, 0.9849, 1.2993, 1.8407, 2.8333, 4.5904, 7.5738");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040092, 0.051927, 0.074746, 0.12461, 0.18217, 0.27704, 0.4356, 0.69964, 1.1395", \
            "0.05797, 0.069951, 0.092942, 0.14294, 0.20057, 0.29548, 0.45407, 0.71813, 1.158", \
            "0.075863, 0.088059, 0.1111, 0.16117, 0.21883, 0.31378, 0.47239, 0.73647, 1.1764", \
            "0.10402, 0.12128, 0.14733, 0.19743, 0.25511, 0.35005, 0.50871, 0.7728, 1.2127", \
            "0.14444, 0.17035, 0.20939, 0.27053, 0.32821, 0.42312, 0.58159, 0.84565, 1.2855", \
            "0.19897, 0.23823, 0.29791, 0.39122, 0.46982, 0.57019, 0.72848, 0.99213, 1.4317", \
            "0.26762, 0.32649, 0.41734, 0.56109, 0.68219, 0.83333, 1.0224, 1.2862, 1.725", \
            "0.34681, 0.43337, 0.56915, 0.78825, 0.97525, 1.2094, 1.5008, 1.8586, 2.3142");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030462, 0.045301, 0.074922, 0.14104, 0.21797, 0.34515, 0.55801, 0.91267, 1.5036", \
            "0.030944, 0.045252, 0.074957, 0.14107, 0.21799, 0.34516, 0.55803, 0.91268, 1.5037", \
            "0.036392, 0.048343, 0.075423, 0.14108, 0.21802, 0.34517, 0.55803, 0.91269, 1.5037", \
            "0.053227, 0.063319, 0.084478, 0.14259, 0.21803, 0.3452, 0.55804, 0.91272, 1.5037", \
            "0.083666, 0.097915, 0.11944, 0.16338, 0.22691, 0.34601, 0.55826, 0.91284, 1.5037", \
            "0.1352, 0.15686, 0.1882, 0.23717, 0.2834, 0.3777, 0.56531, 0.91305, 1.504", \
            "0.21905, 0.25365, 0.30261, 0.37549, 0.43653, 0.51511, 0.65405, 0.94578, 1.5044", \
            "0.35316, 0.40895, 0.48795, 0.60334, 0.69638, 0.81139, 0.95772, 1.168, 1.6147");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005955, 0.005995, 0.006028, 0.006004, 0.005725, 0.004559, 0.00125, -0.006012, -0.01978", \
            "0.00584, 0.00589, 0.005946, 0.005955, 0.005702, 0.004575, 0.001312, -0.005904, -0.01963", \
            "0.005788, 0.005833, 0.005891, 0.005915, 0.005682, 0.004589, 0.001371, -0.0058, -0.01949", \
            "0.005735, 0.005771, 0.005822, 0.005855, 0.005653, 0.004624, 0.001495, -0.005585, -0.0192", \
            "0.00569, 0.005717, 0.005756, 0.005789, 0.005627, 0.004705, 0.001748, -0.005147, -0.01861", \
            "0.005689, 0.005699, 0.00572, 0.005742, 0.005629, 0.004879, 0.002233, -0.004299, -0.01744", \
            "0.005934, 0.005883, 0.00584, 0.005806, 0.005727, 0.005211, 0.003086, -0.002754, -0.01523", \
            "0.007055, 0.006835, 0.00659, 0.006337, 0.006181, 0.005843, 0.004433, -0.0001849, -0.01131");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001589, 0.00161, 0.001628, 0.001646, 0.001656, 0.001668, 0.001681, 0.001695, 0.001711", \
            "0.001608, 0.001663, 0.001716, 0.001762, 0.001785, 0.001804, 0.001823, 0.00184, 0.001858", \
            "0.001586, 0.001654, 0.001728, 0.001795, 0.001828, 0.001856, 0.001879, 0.0019, 0.001921", \
            "0.001552, 0.001621, 0.001709, 0.001801, 0.00185, 0.001889, 0.001922, 0.001949, 0.001973", \
            "0.001564, 0.001608, 0.001682, 0.001783, 0.001845, 0.001898, 0.001942, 0.001977, 0.002007", \
            "0.001766, 0.00175, 0.001757, 0.001808, 0.001857, 0.001909, 0.001956, 0.001997, 0.00203", \
            "0.002406, 0.002306, 0.002187, 0.002083, 0.002049, 0.00204, 0.002047, 0.002062, 0.00208", \
            "0.00395, 0.003748, 0.003455, 0.003074, 0.002837, 0.002634, 0.002477, 0.002366, 0.002292");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11638, 0.17435, 0.28727, 0.53617, 0.82474, 1.3014, 2.0991, 3.4282, 5.6434", \
            "0.12313, 0.18131, 0.29528, 0.5456, 0.83494, 1.3122, 2.1103, 3.4397, 5.655", \
            "0.13395, 0.19147, 0.3053, 0.55607, 0.84585, 1.3235, 2.1219, 3.4516, 5.6671", \
            "0.15929, 0.21493, 0.3278, 0.57835, 0.8684, 1.3465, 2.1454, 3.4755, 5.6912", \
            "0.20518, 0.26728, 0.37727, 0.62619, 0.91578, 1.3939, 2.1931, 3.5236, 5.7397", \
            "0.26592, 0.34868, 0.48049, 0.72758, 1.0152, 1.492, 2.2907, 3.6211, 5.8374", \
            "0.34578, 0.45597, 0.63277, 0.93385, 1.2224, 1.6951, 2.4907, 3.8193, 6.0346", \
            "0.4544, 0.59808, 0.83223, 1.2366, 1.6087, 2.1156, 2.9029, 4.2245, 6.4351");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13765, 0.21341, 0.36328, 0.69682, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13648, 0.21312, 0.36326, 0.69683, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.13419, 0.21244, 0.36322, 0.69684, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.1411, 0.21171, 0.36278, 0.69684, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.17139, 0.23155, 0.36621, 0.69674, 1.0848, 1.7263, 2.8004, 4.5903, 7.5736", \
            "0.22148, 0.29318, 0.41232, 0.70665, 1.0842, 1.7264, 2.8004, 4.5904, 7.5736", \
            "0.30277, 0.39079, 0.5347, 0.8009, 1.1313, 1.7321, 2.8004, 4.5904, 7.5737", \
            "0.43131, 0.54404, 0.72821, 1.0493, 1.3591, 1.8764, 2.8416, 4.5904, 7.5738");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033875, 0.045428, 0.067818, 0.11718, 0.17443, 0.26904, 0.42737, 0.69123, 1.131", \
            "0.051658, 0.063358, 0.086006, 0.1356, 0.19297, 0.28765, 0.44604, 0.70993, 1.1497", \
            "0.067725, 0.08149, 0.10416, 0.15384, 0.21126, 0.30599, 0.46442, 0.72834, 1.1681", \
            "0.091168, 0.1114, 0.14015, 0.1901, 0.24755, 0.3423, 0.50077, 0.76472, 1.2045", \
            "0.12365, 0.1543, 0.19782, 0.26277, 0.32064, 0.41535, 0.57368, 0.83758, 1.2774", \
            "0.16546, 0.21205, 0.27895, 0.37866, 0.4603, 0.56238, 0.7205, 0.98405, 1.4235", \
            "0.21488, 0.28459, 0.38644, 0.54046, 0.66668, 0.82183, 1.014, 1.2781, 1.7168", \
            "0.26564, 0.36777, 0.51974, 0.75454, 0.94976, 1.1906, 1.4872, 1.8488, 2.3059");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023689, 0.038455, 0.067985, 0.13395, 0.21075, 0.33776, 0.55044, 0.9049, 1.4957", \
            "0.025678, 0.038777, 0.067991, 0.13398, 0.21076, 0.33777, 0.55045, 0.9049, 1.4957", \
            "0.033631, 0.043644, 0.069073, 0.13398, 0.21078, 0.3378, 0.55046, 0.90492, 1.4957", \
            "0.050932, 0.061253, 0.080175, 0.1362, 0.2108, 0.33781, 0.55051, 0.90493, 1.4957", \
            "0.081027, 0.095651, 0.11736, 0.15913, 0.22097, 0.33871, 0.55069, 0.90497, 1.4957", \
            "0.13164, 0.15412, 0.18591, 0.23502, 0.28018, 0.37217, 0.55825, 0.90507, 1.496", \
            "0.21425, 0.25005, 0.29985, 0.37311, 0.43422, 0.51282, 0.64924, 0.93898, 1.4966", \
            "0.34886, 0.40561, 0.48519, 0.60084, 0.6939, 0.80887, 0.95529, 1.1639, 1.6083");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005657, 0.005731, 0.005791, 0.005792, 0.005544, 0.004441, 0.001222, -0.005946, -0.01964", \
            "0.005484, 0.005567, 0.005663, 0.005715, 0.005503, 0.004447, 0.001281, -0.005835, -0.01948", \
            "0.005427, 0.005494, 0.005586, 0.005657, 0.00547, 0.004455, 0.001339, -0.005726, -0.01933", \
            "0.005407, 0.005445, 0.005511, 0.005582, 0.005426, 0.004477, 0.001455, -0.005514, -0.01904", \
            "0.005474, 0.005473, 0.005491, 0.005525, 0.005394, 0.004542, 0.001691, -0.005093, -0.01846", \
            "0.005723, 0.005669, 0.005617, 0.005575, 0.005447, 0.004726, 0.002156, -0.004275, -0.01732", \
            "0.006362, 0.006228, 0.006072, 0.005897, 0.005736, 0.005165, 0.003038, -0.002756, -0.01517", \
            "0.007866, 0.00759, 0.007257, 0.006854, 0.006573, 0.006097, 0.004562, -0.0001361, -0.01129");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0001143, -2.668e-5, 3.424e-5, 7.182e-5, 8.564e-5, 9.478e-5, 0.0001011, 0.0001058, 0.00011", \
            "-0.0002298, -0.0001047, 9.351e-6, 9.393e-5, 0.000128, 0.000151, 0.0001665, 0.0001769, 0.0001847", \
            "-0.0002898, -0.0001655, -3.344e-5, 7.834e-5, 0.0001265, 0.0001601, 0.0001829, 0.0001981, 0.0002089", \
            "-0.0003409, -0.0002377, -0.000103, 3.476e-5, 0.0001015, 0.0001509, 0.0001852, 0.0002083, 0.0002242", \
            "-0.0003198, -0.0002681, -0.0001683, -2.911e-5, 5.282e-5, 0.0001197, 0.00017, 0.0002042, 0.0002276", \
            "-8.93e-5, -0.000121, -0.0001148, -4.413e-5, 2.319e-5, 9.113e-5, 0.0001495, 0.0001935, 0.0002241", \
            "0.0006033, 0.0004601, 0.0003106, 0.0001985, 0.0001732, 0.0001788, 0.0002008, 0.0002255, 0.0002466", \
            "0.002251, 0.001966, 0.001597, 0.001167, 0.0009224, 0.0007252, 0.0005827, 0.0004869, 0.0004231");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00338912;
      rise_capacitance : 0.00336549;
      fall_capacitance : 0.00338912;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001359, -0.00145, -0.001489, -0.001525, -0.001556, -0.00158, -0.001599");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00138, 0.001465, 0.001502, 0.001537, 0.001567, 0.001592, 0.001613");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00340333;
      rise_capacitance : 0.0033827;
      fall_capacitance : 0.00340333;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001298, -0.001432, -0.001488, -0.001535, -0.00157, -0.001595, -0.001613");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001377, 0.001466, 0.001512, 0.001554, 0.001585, 0.001609, 0.001629");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0034244;
      rise_capacitance : 0.00340606;
      fall_capacitance : 0.0034244;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001343, -0.001503, -0.00155, -0.001586, -0.001611, -0.00163, -0.001643");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001611, 0.001619, 0.001628, 0.001639, 0.001651, 0.001662, 0.001673");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355718;
      rise_capacitance : 0.003557;
      fall_capacitance : 0.00355718;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003848, -0.0003847, -0.0003847, -0.0003846, -0.0003844, -0.000384, -0.0003832");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000391, 0.0003911, 0.0003911, 0.0003912, 0.0003915, 0.0003919, 0.0003928");
        }
      }
    }
  }
}
