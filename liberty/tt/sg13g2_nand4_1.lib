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
  cell (sg13g2_nand4_1) {
    area : 10.8864;
    cell_leakage_power : 61.9189;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 87.1988;
    }
    leakage_power () {
      when : "!A&!B&!C&D&Y";
      value : 66.6709;
    }
    leakage_power () {
      when : "!A&!B&C&!D&Y";
      value : 64.5546;
    }
    leakage_power () {
      when : "!A&!B&C&D&Y";
      value : 47.1808;
    }
    leakage_power () {
      when : "!A&B&!C&!D&Y";
      value : 64.5202;
    }
    leakage_power () {
      when : "!A&B&!C&D&Y";
      value : 43.3525;
    }
    leakage_power () {
      when : "!A&B&C&!D&Y";
      value : 43.3375;
    }
    leakage_power () {
      when : "!A&B&C&D&Y";
      value : 40.6587;
    }
    leakage_power () {
      when : "A&!B&!C&!D&Y";
      value : 66.3177;
    }
    leakage_power () {
      when : "A&!B&!C&D&Y";
      value : 46.7454;
    }
    leakage_power () {
      when : "A&!B&C&!D&Y";
      value : 43.1113;
    }
    leakage_power () {
      when : "A&!B&C&D&Y";
      value : 38.3088;
    }
    leakage_power () {
      when : "A&B&!C&!D&Y";
      value : 46.6749;
    }
    leakage_power () {
      when : "A&B&!C&D&Y";
      value : 37.9421;
    }
    leakage_power () {
      when : "A&B&C&!D&Y";
      value : 37.749;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 216.379;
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
      function : "!(A&B&C&D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027197, 0.035949, 0.052877, 0.090047, 0.13309, 0.20417, 0.32311, 0.52129, 0.85155", \
            "0.043023, 0.052449, 0.069494, 0.10685, 0.15001, 0.22117, 0.34017, 0.53839, 0.86868", \
            "0.054222, 0.067236, 0.086238, 0.12368, 0.16687, 0.23808, 0.35712, 0.55537, 0.88568", \
            "0.069461, 0.088003, 0.11516, 0.15719, 0.20046, 0.27169, 0.39077, 0.58904, 0.91937", \
            "0.088645, 0.11535, 0.15509, 0.21635, 0.26777, 0.33942, 0.45845, 0.65675, 0.98707", \
            "0.11024, 0.14834, 0.20612, 0.29705, 0.3737, 0.46982, 0.59453, 0.79273, 1.123", \
            "0.12956, 0.18333, 0.26597, 0.39881, 0.51307, 0.65744, 0.83885, 1.0647, 1.3951", \
            "0.13533, 0.21037, 0.327, 0.51739, 0.68412, 0.89857, 1.1715, 1.5111, 1.9311");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020802, 0.032775, 0.056756, 0.1103, 0.17264, 0.27574, 0.44838, 0.73611, 1.2157", \
            "0.026417, 0.035481, 0.05708, 0.11031, 0.17266, 0.27576, 0.44838, 0.73612, 1.2157", \
            "0.036468, 0.044146, 0.061965, 0.11074, 0.17272, 0.27578, 0.4484, 0.73612, 1.2157", \
            "0.05291, 0.063433, 0.079745, 0.11961, 0.17513, 0.27585, 0.44844, 0.73616, 1.2157", \
            "0.079439, 0.094708, 0.11756, 0.15473, 0.19887, 0.28567, 0.44911, 0.73628, 1.2157", \
            "0.12145, 0.14399, 0.17776, 0.2306, 0.27662, 0.34442, 0.48006, 0.74207, 1.2162", \
            "0.18857, 0.22168, 0.2716, 0.35026, 0.41703, 0.5023, 0.61628, 0.82636, 1.2423", \
            "0.29804, 0.34633, 0.41983, 0.53633, 0.6361, 0.76248, 0.92297, 1.1288, 1.4539");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059548, 0.084212, 0.13221, 0.23778, 0.36007, 0.56199, 0.89985, 1.4628, 2.4009", \
            "0.070205, 0.094802, 0.14319, 0.24946, 0.37216, 0.57442, 0.91252, 1.4756, 2.4139", \
            "0.0834, 0.10728, 0.15538, 0.26173, 0.38461, 0.58706, 0.92534, 1.4886, 2.4269", \
            "0.10576, 0.13367, 0.18126, 0.28708, 0.40992, 0.61247, 0.95093, 1.5143, 2.4528", \
            "0.13742, 0.17433, 0.23346, 0.34029, 0.46239, 0.66458, 1.0029, 1.5664, 2.5049", \
            "0.18199, 0.231, 0.3102, 0.44535, 0.5715, 0.77191, 1.1091, 1.6718, 2.61", \
            "0.24649, 0.31094, 0.41595, 0.59773, 0.76499, 0.99178, 1.3265, 1.8864, 2.8227", \
            "0.34254, 0.42761, 0.56596, 0.80709, 1.0323, 1.338, 1.753, 2.3259, 3.2555");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057769, 0.088972, 0.15105, 0.28946, 0.4505, 0.71681, 1.1627, 1.9058, 3.1443", \
            "0.057215, 0.088783, 0.15107, 0.28948, 0.45051, 0.71682, 1.1627, 1.9058, 3.1443", \
            "0.061721, 0.089767, 0.15093, 0.28948, 0.45053, 0.71683, 1.1627, 1.9058, 3.1443", \
            "0.077163, 0.101, 0.15475, 0.28946, 0.45053, 0.71689, 1.1627, 1.9058, 3.1443", \
            "0.10184, 0.13111, 0.18005, 0.29777, 0.451, 0.71689, 1.1627, 1.9059, 3.1443", \
            "0.14226, 0.17959, 0.24003, 0.3494, 0.48105, 0.72379, 1.1629, 1.9061, 3.1445", \
            "0.2062, 0.25496, 0.33405, 0.4707, 0.601, 0.80663, 1.1946, 1.9067, 3.1447", \
            "0.31131, 0.37531, 0.47883, 0.65913, 0.82684, 1.0578, 1.3974, 2.0122, 3.1603");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003837, 0.003975, 0.004087, 0.004164, 0.004194, 0.004213, 0.004226, 0.004233, 0.004238", \
            "0.003654, 0.003793, 0.003954, 0.004101, 0.004166, 0.004213, 0.004244, 0.004264, 0.004277", \
            "0.003605, 0.003711, 0.003862, 0.004032, 0.004119, 0.004184, 0.00423, 0.00426, 0.004279", \
            "0.003654, 0.003693, 0.003789, 0.003946, 0.004047, 0.004132, 0.004196, 0.004241, 0.00427", \
            "0.003958, 0.003899, 0.003875, 0.00393, 0.004002, 0.004084, 0.004158, 0.004216, 0.004254", \
            "0.004823, 0.00463, 0.004419, 0.004241, 0.004186, 0.004177, 0.0042, 0.004236, 0.004265", \
            "0.006868, 0.006494, 0.006007, 0.005436, 0.005104, 0.004832, 0.004637, 0.004515, 0.004444", \
            "0.01133, 0.01074, 0.009875, 0.008689, 0.007873, 0.00707, 0.00634, 0.005742, 0.00529");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002776, 0.002884, 0.00298, 0.003052, 0.003081, 0.003101, 0.003112, 0.003117, 0.003118", \
            "0.002532, 0.002639, 0.002776, 0.002917, 0.002986, 0.003037, 0.003071, 0.003092, 0.003103", \
            "0.002484, 0.002555, 0.002672, 0.002825, 0.002914, 0.002985, 0.003036, 0.003069, 0.003089", \
            "0.00254, 0.002556, 0.002612, 0.002729, 0.002822, 0.00291, 0.002981, 0.003032, 0.003065", \
            "0.002833, 0.002775, 0.002729, 0.002733, 0.002777, 0.002846, 0.002921, 0.002984, 0.003031", \
            "0.003633, 0.003471, 0.003279, 0.003081, 0.002991, 0.002948, 0.00295, 0.002981, 0.003018", \
            "0.005541, 0.005206, 0.004785, 0.004267, 0.003936, 0.003636, 0.0034, 0.003248, 0.003169", \
            "0.009823, 0.009219, 0.008407, 0.007355, 0.006622, 0.005861, 0.005124, 0.004486, 0.003996");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031556, 0.040302, 0.057287, 0.094577, 0.13771, 0.20887, 0.32788, 0.52611, 0.85642", \
            "0.04797, 0.056797, 0.073927, 0.11138, 0.15459, 0.22582, 0.34487, 0.54314, 0.87346", \
            "0.061308, 0.072759, 0.0907, 0.12822, 0.17147, 0.24273, 0.36182, 0.5601, 0.89044", \
            "0.080042, 0.096304, 0.12123, 0.16178, 0.20509, 0.27638, 0.39547, 0.59379, 0.92414", \
            "0.10456, 0.12806, 0.1645, 0.22271, 0.27264, 0.34418, 0.46324, 0.66151, 0.99185", \
            "0.1338, 0.16751, 0.22066, 0.30702, 0.38129, 0.47552, 0.59935, 0.79761, 1.1278", \
            "0.1642, 0.21188, 0.28805, 0.41441, 0.52509, 0.66642, 0.84545, 1.0696, 1.4001", \
            "0.18669, 0.25331, 0.36075, 0.5417, 0.70315, 0.91301, 1.1821, 1.5189, 1.9367");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025016, 0.037046, 0.061094, 0.11474, 0.17716, 0.28035, 0.45308, 0.74091, 1.2206", \
            "0.028636, 0.038737, 0.061264, 0.11477, 0.17718, 0.28036, 0.45309, 0.74091, 1.2206", \
            "0.03792, 0.04604, 0.065205, 0.11506, 0.17723, 0.2804, 0.45311, 0.74092, 1.2206", \
            "0.054695, 0.065002, 0.081442, 0.12295, 0.17931, 0.28052, 0.45317, 0.74096, 1.2206", \
            "0.081982, 0.096797, 0.11928, 0.15658, 0.20186, 0.28944, 0.45365, 0.74098, 1.2206", \
            "0.12465, 0.14684, 0.18009, 0.23246, 0.27834, 0.34707, 0.48359, 0.74668, 1.221", \
            "0.19094, 0.22423, 0.27427, 0.35261, 0.41908, 0.50424, 0.6186, 0.82974, 1.2468", \
            "0.29595, 0.34543, 0.42019, 0.53798, 0.63814, 0.76449, 0.92474, 1.1306, 1.4569");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.075881, 0.10016, 0.14781, 0.25313, 0.37532, 0.57717, 0.91499, 1.4779, 2.416", \
            "0.087582, 0.11202, 0.16008, 0.26596, 0.38847, 0.59056, 0.92855, 1.4916, 2.4298", \
            "0.099705, 0.12403, 0.17209, 0.27818, 0.40086, 0.60314, 0.94128, 1.5044, 2.4427", \
            "0.12131, 0.14836, 0.19643, 0.30257, 0.42543, 0.62791, 0.96627, 1.5296, 2.468", \
            "0.15291, 0.18732, 0.24434, 0.35255, 0.47545, 0.67808, 1.0166, 1.5802, 2.5188", \
            "0.19616, 0.24328, 0.3187, 0.44952, 0.57741, 0.77999, 1.1186, 1.6822, 2.6209", \
            "0.26005, 0.32299, 0.42468, 0.59866, 0.75945, 0.98443, 1.3246, 1.8878, 2.8263", \
            "0.3602, 0.44372, 0.57879, 0.81177, 1.0271, 1.3191, 1.7228, 2.3029, 3.2403");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057851, 0.088982, 0.15106, 0.28946, 0.4505, 0.71681, 1.1627, 1.9058, 3.1443", \
            "0.057887, 0.088994, 0.15107, 0.28947, 0.45052, 0.71682, 1.1627, 1.9058, 3.1443", \
            "0.059477, 0.08918, 0.15108, 0.28949, 0.45053, 0.71683, 1.1627, 1.9058, 3.1443", \
            "0.069826, 0.09623, 0.15334, 0.2895, 0.45057, 0.71688, 1.1627, 1.9058, 3.1443", \
            "0.092947, 0.12059, 0.17129, 0.29538, 0.45089, 0.71692, 1.1629, 1.9059, 3.1444", \
            "0.1346, 0.16671, 0.22247, 0.33428, 0.47308, 0.72242, 1.1628, 1.9059, 3.1445", \
            "0.20085, 0.24179, 0.31081, 0.43758, 0.56846, 0.78497, 1.1869, 1.9069, 3.1447", \
            "0.30227, 0.35674, 0.44756, 0.60931, 0.76486, 0.99068, 1.3445, 1.9867, 3.1573");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006341, 0.006405, 0.006463, 0.006511, 0.006536, 0.006559, 0.00658, 0.006603, 0.006626", \
            "0.006141, 0.006235, 0.006343, 0.006448, 0.006501, 0.006544, 0.006581, 0.006612, 0.006641", \
            "0.006067, 0.006148, 0.006261, 0.006389, 0.006459, 0.006517, 0.006565, 0.006604, 0.006638", \
            "0.00608, 0.006118, 0.006196, 0.00632, 0.006402, 0.006476, 0.006537, 0.006587, 0.006629", \
            "0.006339, 0.006299, 0.006283, 0.006325, 0.006381, 0.006449, 0.006515, 0.006571, 0.006618", \
            "0.007136, 0.006991, 0.006816, 0.006652, 0.006592, 0.006572, 0.006584, 0.006612, 0.006643", \
            "0.009049, 0.008775, 0.008378, 0.00786, 0.007539, 0.007265, 0.007059, 0.006926, 0.006848", \
            "0.01322, 0.0128, 0.01214, 0.01112, 0.01035, 0.009557, 0.00882, 0.008207, 0.007739");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002925, 0.002997, 0.003061, 0.003111, 0.003131, 0.003144, 0.003151, 0.003154, 0.003154", \
            "0.002716, 0.002803, 0.002907, 0.003011, 0.003061, 0.003098, 0.003122, 0.003135, 0.003142", \
            "0.002632, 0.002707, 0.00281, 0.002934, 0.003002, 0.003056, 0.003094, 0.003118, 0.003131", \
            "0.002569, 0.002623, 0.002706, 0.002829, 0.002912, 0.002987, 0.003045, 0.003085, 0.003111", \
            "0.002604, 0.002623, 0.002663, 0.002744, 0.002817, 0.002897, 0.002974, 0.003034, 0.003076", \
            "0.003015, 0.002947, 0.002886, 0.002849, 0.002852, 0.002882, 0.002933, 0.00299, 0.003041", \
            "0.004518, 0.00425, 0.00394, 0.003608, 0.003422, 0.003272, 0.003169, 0.003118, 0.003105", \
            "0.008308, 0.007759, 0.007026, 0.006113, 0.005518, 0.004939, 0.004415, 0.003986, 0.003672");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033962, 0.043051, 0.060458, 0.098219, 0.14163, 0.21304, 0.33227, 0.53068, 0.86113", \
            "0.050506, 0.059547, 0.077053, 0.11493, 0.1584, 0.22986, 0.34911, 0.54755, 0.87801", \
            "0.065433, 0.076197, 0.093857, 0.13179, 0.17528, 0.24676, 0.36603, 0.56449, 0.89496", \
            "0.086757, 0.10189, 0.12558, 0.16541, 0.20895, 0.28041, 0.39969, 0.59816, 0.92865", \
            "0.11539, 0.13717, 0.17162, 0.22778, 0.27663, 0.34827, 0.46751, 0.66591, 0.99636", \
            "0.15079, 0.182, 0.23219, 0.31529, 0.38775, 0.48046, 0.60367, 0.80211, 1.1323", \
            "0.19038, 0.2344, 0.30625, 0.42779, 0.53563, 0.6745, 0.85146, 1.0742, 1.4048", \
            "0.22733, 0.28857, 0.38953, 0.56317, 0.7203, 0.92624, 1.192, 1.526, 1.9419");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028785, 0.040907, 0.065014, 0.11874, 0.18122, 0.28449, 0.45731, 0.74523, 1.225", \
            "0.031066, 0.041855, 0.064989, 0.11878, 0.18125, 0.28449, 0.45732, 0.74523, 1.225", \
            "0.039322, 0.048087, 0.068209, 0.11895, 0.18125, 0.28452, 0.45733, 0.74525, 1.225", \
            "0.056316, 0.066464, 0.083152, 0.12598, 0.18289, 0.28456, 0.45732, 0.74525, 1.225", \
            "0.084074, 0.098515, 0.12072, 0.15814, 0.20456, 0.29296, 0.45764, 0.74541, 1.2251", \
            "0.1276, 0.14921, 0.18191, 0.23392, 0.27966, 0.3491, 0.48704, 0.75075, 1.2253", \
            "0.1945, 0.22711, 0.27656, 0.3544, 0.42061, 0.50566, 0.62051, 0.83284, 1.2508", \
            "0.29855, 0.34726, 0.42162, 0.53939, 0.63957, 0.76589, 0.9262, 1.1322, 1.4593");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.085393, 0.10968, 0.15732, 0.26265, 0.38483, 0.58668, 0.9245, 1.4874, 2.4255", \
            "0.097858, 0.1223, 0.17036, 0.27625, 0.39876, 0.60085, 0.93885, 1.5019, 2.4401", \
            "0.1098, 0.13412, 0.18218, 0.28829, 0.41098, 0.61326, 0.9514, 1.5145, 2.4528", \
            "0.13083, 0.15649, 0.20442, 0.31055, 0.43341, 0.63591, 0.97426, 1.5376, 2.476", \
            "0.1616, 0.19249, 0.24673, 0.35437, 0.47725, 0.67991, 1.0185, 1.5821, 2.5207", \
            "0.20306, 0.24475, 0.31315, 0.43817, 0.56582, 0.76843, 1.1071, 1.6708, 2.6096", \
            "0.25714, 0.31565, 0.40917, 0.56981, 0.72287, 0.94502, 1.2862, 1.8496, 2.7883", \
            "0.34306, 0.42158, 0.54784, 0.76355, 0.96259, 1.237, 1.6298, 2.2115, 3.149");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057855, 0.088984, 0.15105, 0.28946, 0.4505, 0.71681, 1.1627, 1.9058, 3.1443", \
            "0.057872, 0.088993, 0.15107, 0.28946, 0.45052, 0.71681, 1.1627, 1.9058, 3.1443", \
            "0.058195, 0.089038, 0.15107, 0.28949, 0.45052, 0.71682, 1.1627, 1.9058, 3.1443", \
            "0.064774, 0.093168, 0.15222, 0.28949, 0.45055, 0.71687, 1.1627, 1.9058, 3.1443", \
            "0.082106, 0.11083, 0.16516, 0.29395, 0.45085, 0.71691, 1.1629, 1.9059, 3.1444", \
            "0.11876, 0.14944, 0.20569, 0.32421, 0.4688, 0.72211, 1.1629, 1.9061, 3.1445", \
            "0.18813, 0.22344, 0.28595, 0.40996, 0.54636, 0.77352, 1.185, 1.9079, 3.1447", \
            "0.2979, 0.34373, 0.42216, 0.56758, 0.7159, 0.94438, 1.3159, 1.9781, 3.1598");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007999, 0.008033, 0.00807, 0.008112, 0.008141, 0.008175, 0.008213, 0.008255, 0.0083", \
            "0.007803, 0.007867, 0.007944, 0.008026, 0.008075, 0.008123, 0.008171, 0.008219, 0.008268", \
            "0.007727, 0.007788, 0.007872, 0.007974, 0.008036, 0.008095, 0.008151, 0.008204, 0.008257", \
            "0.007729, 0.00776, 0.007822, 0.007922, 0.007992, 0.008062, 0.008126, 0.008187, 0.008245", \
            "0.007965, 0.007934, 0.007919, 0.007949, 0.007995, 0.008054, 0.008118, 0.00818, 0.008238", \
            "0.008734, 0.00861, 0.008453, 0.008297, 0.008234, 0.008207, 0.008213, 0.008239, 0.008275", \
            "0.01064, 0.01039, 0.01002, 0.009526, 0.009212, 0.008937, 0.008725, 0.008585, 0.008505", \
            "0.01485, 0.01446, 0.01383, 0.01284, 0.01208, 0.01129, 0.01054, 0.009918, 0.009439");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002925, 0.002997, 0.003062, 0.003111, 0.003131, 0.003144, 0.003151, 0.003153, 0.003153", \
            "0.002716, 0.002803, 0.002907, 0.003011, 0.003061, 0.003098, 0.003121, 0.003135, 0.003142", \
            "0.00263, 0.002706, 0.00281, 0.002934, 0.003002, 0.003056, 0.003094, 0.003117, 0.003131", \
            "0.002555, 0.002613, 0.002701, 0.002826, 0.00291, 0.002986, 0.003044, 0.003085, 0.00311", \
            "0.002526, 0.002561, 0.00262, 0.002717, 0.002798, 0.002885, 0.002965, 0.003028, 0.003073", \
            "0.00273, 0.002711, 0.002705, 0.002727, 0.002763, 0.00282, 0.002891, 0.002963, 0.003024", \
            "0.003895, 0.003696, 0.003479, 0.003267, 0.003158, 0.003078, 0.003035, 0.003029, 0.003047", \
            "0.007582, 0.007053, 0.006354, 0.005519, 0.005006, 0.004528, 0.004107, 0.00377, 0.003529");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034807, 0.044372, 0.062402, 0.10088, 0.14471, 0.21651, 0.33607, 0.53476, 0.86544", \
            "0.051773, 0.06106, 0.079045, 0.11757, 0.16145, 0.23327, 0.35284, 0.55155, 0.88224", \
            "0.0678, 0.078255, 0.095966, 0.13446, 0.17834, 0.25018, 0.36977, 0.56848, 0.89917", \
            "0.091127, 0.10566, 0.12864, 0.16816, 0.21205, 0.28384, 0.40345, 0.60215, 0.93285", \
            "0.12307, 0.14384, 0.17702, 0.23177, 0.27989, 0.35174, 0.47128, 0.6699, 1.0006", \
            "0.16356, 0.19322, 0.24142, 0.32216, 0.39323, 0.48475, 0.60757, 0.80619, 1.1366", \
            "0.211, 0.25263, 0.32141, 0.43927, 0.54484, 0.6816, 0.8569, 1.0784, 1.4091", \
            "0.2609, 0.31839, 0.41446, 0.58224, 0.7357, 0.93822, 1.201, 1.5327, 1.9469");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032032, 0.044457, 0.068778, 0.12261, 0.18513, 0.28845, 0.46133, 0.74934, 1.2292", \
            "0.033433, 0.044721, 0.068483, 0.12261, 0.18515, 0.28845, 0.46135, 0.74934, 1.2292", \
            "0.040915, 0.050231, 0.071123, 0.12257, 0.1852, 0.28849, 0.46135, 0.74935, 1.2292", \
            "0.058039, 0.068062, 0.085021, 0.12895, 0.18652, 0.2886, 0.46142, 0.7494, 1.2292", \
            "0.086154, 0.1003, 0.12224, 0.15987, 0.20717, 0.29647, 0.46179, 0.74956, 1.2293", \
            "0.13044, 0.15155, 0.18374, 0.23535, 0.28101, 0.35123, 0.49028, 0.75455, 1.2294", \
            "0.19819, 0.2301, 0.27885, 0.35604, 0.42206, 0.507, 0.62214, 0.83567, 1.2546", \
            "0.30226, 0.34995, 0.42348, 0.54078, 0.64087, 0.76713, 0.92757, 1.1336, 1.4616");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.09013, 0.11441, 0.16206, 0.26738, 0.38957, 0.59142, 0.92924, 1.4922, 2.4303", \
            "0.10315, 0.12759, 0.17566, 0.28157, 0.40408, 0.60617, 0.94417, 1.5072, 2.4454", \
            "0.1151, 0.13942, 0.18748, 0.29361, 0.41631, 0.61859, 0.95673, 1.5199, 2.4581", \
            "0.13603, 0.16087, 0.20876, 0.31489, 0.43776, 0.64029, 0.97865, 1.542, 2.4804", \
            "0.16635, 0.19495, 0.24725, 0.35434, 0.47721, 0.67987, 1.0185, 1.5821, 2.5207", \
            "0.20722, 0.24355, 0.30611, 0.42675, 0.55386, 0.75644, 1.0951, 1.6589, 2.5978", \
            "0.25577, 0.30763, 0.39125, 0.53964, 0.68694, 0.90681, 1.2486, 1.8121, 2.7508", \
            "0.32197, 0.39513, 0.51153, 0.70887, 0.89304, 1.1541, 1.5395, 2.1227, 3.0601");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057854, 0.088985, 0.15105, 0.28946, 0.4505, 0.71681, 1.1627, 1.9058, 3.1443", \
            "0.057865, 0.088985, 0.15107, 0.28947, 0.45051, 0.71681, 1.1627, 1.9058, 3.1443", \
            "0.057948, 0.089004, 0.15107, 0.2895, 0.45054, 0.71683, 1.1627, 1.9058, 3.1443", \
            "0.061891, 0.091355, 0.15154, 0.2895, 0.45057, 0.71689, 1.1627, 1.9058, 3.1443", \
            "0.07402, 0.10388, 0.16091, 0.29271, 0.45075, 0.71691, 1.1629, 1.9059, 3.1444", \
            "0.10136, 0.13253, 0.1915, 0.31666, 0.46552, 0.72159, 1.1628, 1.9061, 3.1444", \
            "0.16348, 0.1967, 0.25771, 0.38524, 0.52884, 0.76544, 1.1834, 1.9086, 3.1447", \
            "0.28013, 0.31867, 0.38732, 0.52272, 0.67012, 0.90672, 1.2961, 1.973, 3.1619");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009472, 0.009497, 0.009532, 0.009584, 0.009626, 0.009678, 0.009737, 0.009803, 0.009874", \
            "0.009316, 0.009361, 0.009421, 0.009497, 0.009551, 0.009611, 0.009677, 0.009747, 0.00982", \
            "0.009257, 0.009302, 0.009368, 0.009456, 0.009519, 0.009585, 0.009655, 0.009728, 0.009803", \
            "0.009267, 0.009291, 0.00934, 0.009424, 0.00949, 0.009561, 0.009636, 0.009712, 0.00979", \
            "0.009499, 0.009472, 0.009456, 0.009478, 0.009518, 0.009574, 0.009641, 0.009714, 0.009789", \
            "0.01026, 0.01015, 0.01, 0.009852, 0.009788, 0.009757, 0.009762, 0.009792, 0.009837", \
            "0.01217, 0.01194, 0.01159, 0.01111, 0.0108, 0.01053, 0.01031, 0.01017, 0.01009", \
            "0.01648, 0.01611, 0.01549, 0.01451, 0.01375, 0.01295, 0.01219, 0.01155, 0.01106");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002925, 0.002997, 0.003061, 0.003111, 0.003131, 0.003144, 0.003151, 0.003153, 0.003153", \
            "0.002716, 0.002803, 0.002907, 0.003011, 0.003061, 0.003098, 0.003121, 0.003135, 0.003142", \
            "0.00263, 0.002706, 0.00281, 0.002934, 0.003002, 0.003056, 0.003094, 0.003117, 0.003131", \
            "0.002553, 0.002612, 0.0027, 0.002826, 0.00291, 0.002985, 0.003044, 0.003085, 0.00311", \
            "0.002505, 0.002545, 0.002608, 0.00271, 0.002793, 0.002882, 0.002963, 0.003027, 0.003072", \
            "0.00261, 0.002612, 0.002629, 0.002676, 0.002726, 0.002794, 0.002874, 0.002952, 0.003017", \
            "0.003501, 0.003357, 0.003206, 0.00307, 0.003008, 0.00297, 0.002961, 0.002981, 0.003017", \
            "0.006946, 0.006459, 0.005823, 0.005083, 0.004646, 0.00425, 0.003908, 0.003637, 0.003446");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374914;
      rise_capacitance : 0.00374889;
      fall_capacitance : 0.00374914;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002271, -0.002271, -0.002271, -0.00227, -0.00227, -0.002269, -0.002268");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.002909, 0.002909, 0.002909, 0.00291, 0.00291, 0.002912");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369344;
      rise_capacitance : 0.00369344;
      fall_capacitance : 0.00361478;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002305, 0.002305");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00368442;
      rise_capacitance : 0.00368442;
      fall_capacitance : 0.00359604;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002305, 0.002305");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00367969;
      rise_capacitance : 0.00367969;
      fall_capacitance : 0.00358378;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002305, 0.002305");
        }
      }
    }
  }
}
