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
  cell (sg13g2_or4_1) {
    area : 14.5152;
    cell_leakage_power : 83.1041;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 207.581;
    }
    leakage_power () {
      when : "!A&!B&!C&D&X";
      value : 146.197;
    }
    leakage_power () {
      when : "!A&!B&C&!D&X";
      value : 119.459;
    }
    leakage_power () {
      when : "!A&!B&C&D&X";
      value : 90.9253;
    }
    leakage_power () {
      when : "!A&B&!C&!D&X";
      value : 99.8623;
    }
    leakage_power () {
      when : "!A&B&!C&D&X";
      value : 76.0099;
    }
    leakage_power () {
      when : "!A&B&C&!D&X";
      value : 71.6282;
    }
    leakage_power () {
      when : "!A&B&C&D&X";
      value : 66.8468;
    }
    leakage_power () {
      when : "A&!B&!C&!D&X";
      value : 80.6897;
    }
    leakage_power () {
      when : "A&!B&!C&D&X";
      value : 60.1076;
    }
    leakage_power () {
      when : "A&!B&C&!D&X";
      value : 57.1484;
    }
    leakage_power () {
      when : "A&!B&C&D&X";
      value : 56.5652;
    }
    leakage_power () {
      when : "A&B&!C&!D&X";
      value : 52.8779;
    }
    leakage_power () {
      when : "A&B&!C&D&X";
      value : 49.9143;
    }
    leakage_power () {
      when : "A&B&C&!D&X";
      value : 47.8907;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 45.9626;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064989, 0.07665, 0.095799, 0.13491, 0.17901, 0.25098, 0.37066, 0.56942, 0.90015", \
            "0.082727, 0.094255, 0.11327, 0.15233, 0.19643, 0.26843, 0.38811, 0.58689, 0.91763", \
            "0.10095, 0.11228, 0.13113, 0.17012, 0.21421, 0.28621, 0.40592, 0.60471, 0.93546", \
            "0.13416, 0.14582, 0.16452, 0.20325, 0.24731, 0.31936, 0.43905, 0.63786, 0.96862", \
            "0.1839, 0.19736, 0.21705, 0.25582, 0.29976, 0.37175, 0.4911, 0.68984, 1.0206", \
            "0.25351, 0.27018, 0.29243, 0.33197, 0.37585, 0.44781, 0.56746, 0.76587, 1.0963", \
            "0.34708, 0.36827, 0.39559, 0.43827, 0.48233, 0.55405, 0.67385, 0.8724, 1.2026", \
            "0.47114, 0.49769, 0.53257, 0.58314, 0.62931, 0.70131, 0.82117, 1.0202, 1.3509");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018502, 0.029451, 0.052346, 0.10518, 0.16719, 0.26992, 0.44214, 0.7295, 1.2087", \
            "0.018266, 0.029315, 0.052285, 0.10513, 0.16714, 0.26989, 0.44212, 0.72949, 1.2087", \
            "0.018063, 0.029107, 0.052077, 0.10497, 0.16705, 0.26983, 0.44211, 0.72948, 1.2087", \
            "0.020265, 0.03022, 0.052248, 0.1048, 0.16689, 0.26976, 0.44207, 0.72947, 1.2087", \
            "0.025877, 0.035112, 0.055189, 0.10576, 0.16722, 0.2698, 0.44232, 0.72954, 1.2088", \
            "0.034907, 0.044331, 0.062037, 0.109, 0.16896, 0.27097, 0.44291, 0.73027, 1.2089", \
            "0.048168, 0.059207, 0.075943, 0.11724, 0.17363, 0.27324, 0.44461, 0.73153, 1.2106", \
            "0.067054, 0.080666, 0.099378, 0.13583, 0.18595, 0.28026, 0.44882, 0.73462, 1.213");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1927, 0.21115, 0.23727, 0.28027, 0.32167, 0.38344, 0.48101, 0.63996, 0.90336", \
            "0.20582, 0.22425, 0.25034, 0.29333, 0.33473, 0.3965, 0.49407, 0.65302, 0.91642", \
            "0.21735, 0.23578, 0.26187, 0.30487, 0.34628, 0.40804, 0.50562, 0.66456, 0.92796", \
            "0.23725, 0.25568, 0.28174, 0.32473, 0.36617, 0.42797, 0.52555, 0.6845, 0.94789", \
            "0.26944, 0.28831, 0.31471, 0.35791, 0.39944, 0.46137, 0.55908, 0.71802, 0.9814", \
            "0.31027, 0.3305, 0.35882, 0.40448, 0.44758, 0.51094, 0.6097, 0.76926, 1.0327", \
            "0.35669, 0.37968, 0.41163, 0.46172, 0.50755, 0.57319, 0.67358, 0.83442, 1.0994", \
            "0.4063, 0.43433, 0.47359, 0.53341, 0.58558, 0.65705, 0.76191, 0.92479, 1.1901");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035629, 0.047936, 0.067633, 0.10619, 0.14924, 0.22083, 0.34369, 0.55345, 0.90776", \
            "0.03563, 0.047932, 0.06769, 0.10627, 0.14927, 0.22086, 0.3437, 0.55346, 0.90776", \
            "0.03563, 0.047949, 0.067693, 0.10633, 0.14933, 0.22092, 0.34374, 0.55347, 0.90777", \
            "0.035636, 0.047953, 0.067711, 0.10636, 0.14947, 0.22099, 0.34384, 0.55352, 0.90778", \
            "0.037353, 0.049501, 0.068862, 0.10705, 0.14992, 0.22136, 0.34425, 0.55375, 0.90791", \
            "0.041534, 0.054423, 0.074507, 0.11288, 0.15542, 0.22577, 0.3472, 0.55531, 0.90839", \
            "0.050936, 0.064873, 0.085772, 0.12396, 0.16542, 0.23421, 0.35353, 0.56034, 0.91215", \
            "0.07065, 0.086772, 0.11017, 0.14919, 0.18933, 0.255, 0.36895, 0.56968, 0.91722");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006862, 0.007011, 0.007194, 0.007366, 0.00745, 0.007518, 0.007575, 0.007625, 0.007669", \
            "0.006814, 0.006948, 0.007109, 0.007281, 0.007374, 0.007452, 0.007516, 0.00757, 0.007617", \
            "0.006781, 0.006892, 0.007036, 0.00721, 0.007312, 0.0074, 0.007475, 0.007536, 0.007588", \
            "0.006787, 0.006862, 0.006979, 0.007139, 0.007248, 0.007352, 0.007439, 0.007513, 0.007572", \
            "0.006953, 0.006981, 0.007057, 0.007188, 0.007291, 0.007399, 0.007509, 0.007595, 0.007666", \
            "0.007548, 0.007512, 0.00753, 0.007611, 0.007692, 0.007791, 0.007898, 0.008009, 0.008099", \
            "0.009119, 0.008983, 0.00892, 0.008923, 0.008965, 0.009035, 0.009126, 0.00923, 0.009341", \
            "0.01276, 0.01246, 0.01227, 0.01216, 0.01213, 0.01215, 0.0122, 0.01228, 0.01238");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01367, 0.01368, 0.01379, 0.01397, 0.01407, 0.01415, 0.01419, 0.01422, 0.01424", \
            "0.01347, 0.01349, 0.0136, 0.01377, 0.01387, 0.01394, 0.01399, 0.01402, 0.01404", \
            "0.01338, 0.0134, 0.01351, 0.01368, 0.01378, 0.01385, 0.0139, 0.01393, 0.01395", \
            "0.0133, 0.01331, 0.01341, 0.01358, 0.01368, 0.01375, 0.0138, 0.01384, 0.01386", \
            "0.01325, 0.01324, 0.01332, 0.01348, 0.01357, 0.01366, 0.01372, 0.01375, 0.01378", \
            "0.0133, 0.01324, 0.01329, 0.01342, 0.01351, 0.0136, 0.01367, 0.01372, 0.01375", \
            "0.01387, 0.01371, 0.01367, 0.01374, 0.01381, 0.0139, 0.01398, 0.01405, 0.0141", \
            "0.01646, 0.01611, 0.01592, 0.01585, 0.01586, 0.01591, 0.01598, 0.01605, 0.01611");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064175, 0.075364, 0.093958, 0.13236, 0.17599, 0.24754, 0.36685, 0.56532, 0.89582", \
            "0.081582, 0.092697, 0.11122, 0.14962, 0.19328, 0.26485, 0.38417, 0.58265, 0.91316", \
            "0.099297, 0.11028, 0.12871, 0.16707, 0.21076, 0.28236, 0.40172, 0.60021, 0.93074", \
            "0.13092, 0.14238, 0.16081, 0.19909, 0.24281, 0.31445, 0.43384, 0.63235, 0.96289", \
            "0.17746, 0.19078, 0.21025, 0.24864, 0.29232, 0.36402, 0.48291, 0.68145, 1.012", \
            "0.24159, 0.25824, 0.28038, 0.31961, 0.36316, 0.4348, 0.55412, 0.75237, 1.0825", \
            "0.32615, 0.34741, 0.37483, 0.41743, 0.46123, 0.53263, 0.65207, 0.85045, 1.1804", \
            "0.43467, 0.46143, 0.49668, 0.54774, 0.59397, 0.6657, 0.78515, 0.98385, 1.3141");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017513, 0.028324, 0.051068, 0.10378, 0.16582, 0.26868, 0.44112, 0.72869, 1.2081", \
            "0.017433, 0.028316, 0.051082, 0.10377, 0.16583, 0.26869, 0.44112, 0.72869, 1.2081", \
            "0.017398, 0.028251, 0.05104, 0.1038, 0.16585, 0.2687, 0.44113, 0.72869, 1.2081", \
            "0.019871, 0.02973, 0.051516, 0.10374, 0.16588, 0.26875, 0.44115, 0.7287, 1.2081", \
            "0.025581, 0.034728, 0.054619, 0.10501, 0.1663, 0.26908, 0.44149, 0.72893, 1.2083", \
            "0.034813, 0.044217, 0.061773, 0.10831, 0.16816, 0.27015, 0.44216, 0.72964, 1.2087", \
            "0.048356, 0.059488, 0.076203, 0.11703, 0.17307, 0.2726, 0.44389, 0.73079, 1.21", \
            "0.067836, 0.08166, 0.10065, 0.13697, 0.18641, 0.28011, 0.44818, 0.73361, 1.2121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.18614, 0.20459, 0.2307, 0.2737, 0.3151, 0.37687, 0.47444, 0.63339, 0.89679", \
            "0.19822, 0.21666, 0.24275, 0.28573, 0.32712, 0.38889, 0.48646, 0.64542, 0.90882", \
            "0.20969, 0.22812, 0.25421, 0.29719, 0.33859, 0.40035, 0.49793, 0.65688, 0.92028", \
            "0.23022, 0.24863, 0.27469, 0.31766, 0.35909, 0.42091, 0.51848, 0.67743, 0.94084", \
            "0.26447, 0.28365, 0.31033, 0.35372, 0.39532, 0.45728, 0.55499, 0.71393, 0.9773", \
            "0.31009, 0.33093, 0.35987, 0.40611, 0.44956, 0.51338, 0.61262, 0.77222, 1.0356", \
            "0.36684, 0.39108, 0.4244, 0.47551, 0.52163, 0.58734, 0.68784, 0.84895, 1.1149", \
            "0.44368, 0.47291, 0.51365, 0.57457, 0.6267, 0.69748, 0.80133, 0.96354, 1.2288");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035628, 0.04793, 0.067636, 0.10619, 0.14924, 0.22084, 0.3437, 0.55345, 0.90776", \
            "0.03563, 0.04794, 0.067683, 0.10623, 0.1493, 0.22087, 0.34371, 0.55346, 0.90776", \
            "0.035631, 0.047949, 0.067688, 0.10633, 0.14935, 0.22092, 0.34374, 0.55347, 0.90777", \
            "0.035651, 0.047983, 0.06774, 0.10638, 0.14955, 0.22113, 0.34375, 0.55346, 0.9078", \
            "0.038357, 0.050551, 0.069727, 0.10753, 0.15021, 0.22147, 0.34439, 0.55378, 0.90788", \
            "0.044097, 0.056933, 0.076747, 0.11464, 0.15712, 0.22743, 0.34826, 0.55605, 0.90858", \
            "0.05654, 0.070456, 0.090746, 0.12731, 0.16762, 0.23558, 0.35503, 0.56212, 0.91325", \
            "0.077418, 0.093552, 0.11645, 0.1533, 0.19128, 0.25475, 0.36818, 0.56905, 0.91801");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006376, 0.006528, 0.006707, 0.006868, 0.00694, 0.006995, 0.007037, 0.007072, 0.007102", \
            "0.00636, 0.006496, 0.006657, 0.006821, 0.006904, 0.006968, 0.007016, 0.007055, 0.007087", \
            "0.006326, 0.006438, 0.006581, 0.006748, 0.006842, 0.006918, 0.006979, 0.007024, 0.00706", \
            "0.00632, 0.006396, 0.006512, 0.006667, 0.006768, 0.006862, 0.006936, 0.006995, 0.00704", \
            "0.006476, 0.006504, 0.006579, 0.006706, 0.006802, 0.006902, 0.007, 0.007072, 0.00713", \
            "0.007067, 0.007031, 0.007049, 0.007127, 0.007204, 0.007295, 0.007393, 0.007491, 0.007568", \
            "0.008621, 0.008485, 0.008421, 0.008423, 0.008462, 0.008527, 0.00861, 0.008704, 0.008798", \
            "0.01217, 0.01186, 0.01167, 0.01156, 0.01153, 0.01154, 0.01159, 0.01166, 0.01175");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01206, 0.01208, 0.01219, 0.01237, 0.01247, 0.01254, 0.01259, 0.01262, 0.01263", \
            "0.01184, 0.01186, 0.01197, 0.01214, 0.01224, 0.01231, 0.01236, 0.01239, 0.01241", \
            "0.01174, 0.01175, 0.01186, 0.01203, 0.01213, 0.0122, 0.01225, 0.01228, 0.0123", \
            "0.01164, 0.01165, 0.01175, 0.01191, 0.01201, 0.01209, 0.01214, 0.01218, 0.0122", \
            "0.01161, 0.01158, 0.01165, 0.0118, 0.0119, 0.01198, 0.01204, 0.01209, 0.01211", \
            "0.01174, 0.01165, 0.01166, 0.01177, 0.01186, 0.01195, 0.01202, 0.01209, 0.01212", \
            "0.01258, 0.01236, 0.01227, 0.01229, 0.01235, 0.01243, 0.01251, 0.01258, 0.01264", \
            "0.01553, 0.01512, 0.01486, 0.01474, 0.01473, 0.01476, 0.01481, 0.01488, 0.01494");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060695, 0.071453, 0.089586, 0.12746, 0.17078, 0.24205, 0.36114, 0.55943, 0.88979", \
            "0.078122, 0.088809, 0.10689, 0.1448, 0.18816, 0.25948, 0.37858, 0.57688, 0.90725", \
            "0.095454, 0.10608, 0.12409, 0.162, 0.20537, 0.27673, 0.39588, 0.59421, 0.92459", \
            "0.1249, 0.13624, 0.15448, 0.19238, 0.23583, 0.3073, 0.42645, 0.62482, 0.95522", \
            "0.16723, 0.18056, 0.19992, 0.23804, 0.28151, 0.35298, 0.47202, 0.6702, 1.0006", \
            "0.2244, 0.24122, 0.26351, 0.30258, 0.34592, 0.4173, 0.53655, 0.73425, 1.0644", \
            "0.29796, 0.31955, 0.34747, 0.39039, 0.43401, 0.50514, 0.62433, 0.82235, 1.1525", \
            "0.3887, 0.41597, 0.45214, 0.50451, 0.5512, 0.62287, 0.74202, 0.94047, 1.2704");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016421, 0.027215, 0.049976, 0.10278, 0.16493, 0.26795, 0.44053, 0.72822, 1.2077", \
            "0.016435, 0.027274, 0.050035, 0.1028, 0.16496, 0.26796, 0.44053, 0.72822, 1.2078", \
            "0.016665, 0.027403, 0.050061, 0.10285, 0.165, 0.26796, 0.44053, 0.72823, 1.2078", \
            "0.019664, 0.029432, 0.051003, 0.10301, 0.1651, 0.2681, 0.44062, 0.72828, 1.2078", \
            "0.025645, 0.034711, 0.054355, 0.10453, 0.16578, 0.26838, 0.44085, 0.72836, 1.2078", \
            "0.035241, 0.04472, 0.062087, 0.10819, 0.16779, 0.26971, 0.44183, 0.72901, 1.2084", \
            "0.049305, 0.060722, 0.077589, 0.11773, 0.17311, 0.27221, 0.44346, 0.73061, 1.2092", \
            "0.069845, 0.084121, 0.10381, 0.14, 0.18841, 0.28099, 0.44812, 0.73345, 1.2118");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16965, 0.1881, 0.21421, 0.2572, 0.29859, 0.36036, 0.45794, 0.61689, 0.88029", \
            "0.18037, 0.1988, 0.22489, 0.26785, 0.30924, 0.37101, 0.46859, 0.62755, 0.89095", \
            "0.19144, 0.20987, 0.23595, 0.27891, 0.3203, 0.38206, 0.47965, 0.6386, 0.90201", \
            "0.21293, 0.23133, 0.25736, 0.30032, 0.34175, 0.40357, 0.50115, 0.66011, 0.92353", \
            "0.25051, 0.2699, 0.29701, 0.34068, 0.3824, 0.44444, 0.5422, 0.70112, 0.96455", \
            "0.30244, 0.32368, 0.35277, 0.39896, 0.44244, 0.50648, 0.60619, 0.76591, 1.0294", \
            "0.37289, 0.39763, 0.43112, 0.48158, 0.52695, 0.592, 0.69216, 0.85349, 1.1202", \
            "0.47529, 0.50457, 0.54492, 0.60426, 0.65461, 0.72331, 0.82549, 0.98704, 1.2526");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03563, 0.047936, 0.067633, 0.10619, 0.14925, 0.22084, 0.3437, 0.55345, 0.90776", \
            "0.035629, 0.047943, 0.067676, 0.10626, 0.14929, 0.22085, 0.34371, 0.55345, 0.90776", \
            "0.03563, 0.047953, 0.067693, 0.10631, 0.14938, 0.22092, 0.34372, 0.55347, 0.90777", \
            "0.035695, 0.048023, 0.067797, 0.10641, 0.14943, 0.22109, 0.34379, 0.5535, 0.9078", \
            "0.039424, 0.051782, 0.070949, 0.10834, 0.15083, 0.22186, 0.34428, 0.55363, 0.90791", \
            "0.046992, 0.059334, 0.078356, 0.1156, 0.15803, 0.22878, 0.34954, 0.5565, 0.90854", \
            "0.060833, 0.074148, 0.093072, 0.1277, 0.16719, 0.23515, 0.35511, 0.56332, 0.91445", \
            "0.081167, 0.096496, 0.11783, 0.15183, 0.18814, 0.25104, 0.36505, 0.56741, 0.91821");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005893, 0.00606, 0.006244, 0.006391, 0.006449, 0.006488, 0.006514, 0.006534, 0.006551", \
            "0.005905, 0.006049, 0.006211, 0.00637, 0.006444, 0.006496, 0.00653, 0.006553, 0.00657", \
            "0.005856, 0.005972, 0.006118, 0.006281, 0.00637, 0.006436, 0.006482, 0.006513, 0.006536", \
            "0.005833, 0.005912, 0.006029, 0.006182, 0.006279, 0.006364, 0.006428, 0.006473, 0.006503", \
            "0.005982, 0.006012, 0.006088, 0.006213, 0.006305, 0.006399, 0.006487, 0.006547, 0.006592", \
            "0.00658, 0.006543, 0.006562, 0.006639, 0.006713, 0.006799, 0.006888, 0.006977, 0.007038", \
            "0.008136, 0.007994, 0.007929, 0.00793, 0.007968, 0.008029, 0.008107, 0.008192, 0.008275", \
            "0.01163, 0.01131, 0.01111, 0.01099, 0.01097, 0.01098, 0.01102, 0.01109, 0.01117");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01011, 0.01012, 0.01024, 0.01041, 0.01051, 0.01058, 0.01063, 0.01066, 0.01068", \
            "0.009992, 0.01, 0.01011, 0.01029, 0.01038, 0.01045, 0.0105, 0.01054, 0.01056", \
            "0.009936, 0.009946, 0.01005, 0.01022, 0.01032, 0.01039, 0.01044, 0.01048, 0.0105", \
            "0.00988, 0.009881, 0.009972, 0.01013, 0.01023, 0.01031, 0.01037, 0.01041, 0.01043", \
            "0.009921, 0.009876, 0.009925, 0.01005, 0.01015, 0.01024, 0.01031, 0.01036, 0.01039", \
            "0.01024, 0.01011, 0.0101, 0.01017, 0.01025, 0.01034, 0.01042, 0.01049, 0.01054", \
            "0.01147, 0.0112, 0.01107, 0.01106, 0.0111, 0.01116, 0.01124, 0.01131, 0.01138", \
            "0.01465, 0.0142, 0.0139, 0.01376, 0.01373, 0.01375, 0.0138, 0.01386, 0.01393");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054257, 0.064781, 0.082682, 0.12029, 0.16345, 0.23457, 0.35352, 0.55171, 0.88197", \
            "0.071628, 0.082029, 0.099867, 0.13756, 0.18079, 0.25198, 0.37097, 0.56917, 0.89944", \
            "0.088393, 0.098796, 0.11658, 0.15427, 0.1975, 0.26874, 0.38778, 0.58601, 0.91629", \
            "0.11452, 0.126, 0.14423, 0.18195, 0.22526, 0.29657, 0.41564, 0.61389, 0.9442", \
            "0.15105, 0.16479, 0.18436, 0.22238, 0.26579, 0.33712, 0.45571, 0.65394, 0.98421", \
            "0.19909, 0.2166, 0.2396, 0.27889, 0.32208, 0.39335, 0.51258, 0.71039, 1.0402", \
            "0.25905, 0.28157, 0.31093, 0.35518, 0.39897, 0.46991, 0.58883, 0.7868, 1.1165", \
            "0.32923, 0.35759, 0.39604, 0.45177, 0.50011, 0.57238, 0.69163, 0.89025, 1.2202");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015547, 0.026454, 0.049362, 0.10233, 0.16456, 0.26763, 0.44025, 0.72797, 1.2075", \
            "0.015608, 0.02654, 0.049435, 0.10237, 0.16457, 0.26763, 0.44026, 0.72797, 1.2075", \
            "0.01642, 0.026898, 0.049556, 0.10243, 0.16462, 0.26764, 0.44025, 0.72798, 1.2075", \
            "0.020108, 0.029694, 0.051005, 0.1028, 0.16473, 0.2678, 0.44035, 0.72803, 1.2075", \
            "0.026663, 0.035724, 0.054885, 0.10462, 0.16573, 0.26816, 0.44068, 0.7282, 1.2076", \
            "0.036922, 0.046787, 0.063853, 0.10879, 0.1679, 0.26956, 0.44146, 0.72892, 1.2078", \
            "0.052108, 0.064333, 0.081718, 0.12066, 0.17474, 0.2727, 0.44339, 0.73037, 1.2096", \
            "0.074959, 0.090293, 0.11164, 0.14808, 0.19466, 0.28488, 0.44984, 0.73459, 1.2116");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1393, 0.15778, 0.18392, 0.22691, 0.2683, 0.33006, 0.42764, 0.58659, 0.85", \
            "0.14801, 0.16645, 0.19254, 0.23549, 0.27688, 0.33864, 0.43622, 0.59518, 0.85858", \
            "0.15931, 0.17774, 0.20378, 0.24671, 0.28809, 0.34986, 0.44745, 0.60641, 0.86982", \
            "0.18391, 0.20219, 0.22812, 0.27101, 0.31243, 0.37425, 0.47184, 0.63081, 0.89424", \
            "0.22668, 0.24543, 0.27212, 0.31601, 0.35781, 0.4199, 0.51778, 0.67672, 0.94013", \
            "0.28537, 0.30592, 0.33357, 0.37797, 0.42072, 0.48455, 0.58487, 0.7448, 1.0083", \
            "0.36344, 0.38735, 0.41903, 0.46624, 0.50952, 0.57305, 0.67259, 0.83433, 1.1021", \
            "0.47003, 0.49825, 0.53658, 0.59192, 0.63887, 0.70447, 0.80465, 0.96551, 1.2314");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035625, 0.047918, 0.067616, 0.10618, 0.14924, 0.22084, 0.3437, 0.55345, 0.90776", \
            "0.035615, 0.047909, 0.067655, 0.10627, 0.14927, 0.22087, 0.34371, 0.55346, 0.90776", \
            "0.035578, 0.047905, 0.067664, 0.10636, 0.14938, 0.22092, 0.34372, 0.55347, 0.90777", \
            "0.035338, 0.047836, 0.067715, 0.10639, 0.1495, 0.22107, 0.34379, 0.5535, 0.9078", \
            "0.039668, 0.051587, 0.071279, 0.10924, 0.1514, 0.22229, 0.34457, 0.55376, 0.90789", \
            "0.049104, 0.059917, 0.077261, 0.1141, 0.15719, 0.2293, 0.35042, 0.55795, 0.90917", \
            "0.063656, 0.075323, 0.091726, 0.12392, 0.1634, 0.2324, 0.35417, 0.56471, 0.91668", \
            "0.085502, 0.098884, 0.1174, 0.14741, 0.18215, 0.24525, 0.36144, 0.56695, 0.91986");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004038, 0.004235, 0.004428, 0.004556, 0.004594, 0.004613, 0.00462, 0.004623, 0.004624", \
            "0.00388, 0.004034, 0.004204, 0.00436, 0.004424, 0.004462, 0.004481, 0.004489, 0.004492", \
            "0.003786, 0.00391, 0.004062, 0.004226, 0.004307, 0.004363, 0.004396, 0.004413, 0.004421", \
            "0.003745, 0.00383, 0.003953, 0.004107, 0.0042, 0.004277, 0.004328, 0.00436, 0.004377", \
            "0.003898, 0.003932, 0.004012, 0.00414, 0.00423, 0.004317, 0.004394, 0.004443, 0.004474", \
            "0.004522, 0.004485, 0.004508, 0.004588, 0.004661, 0.004743, 0.004825, 0.004901, 0.004952", \
            "0.006146, 0.005992, 0.00593, 0.005938, 0.005977, 0.006038, 0.006111, 0.006187, 0.006259", \
            "0.009827, 0.009461, 0.009253, 0.009143, 0.009123, 0.009136, 0.009179, 0.009239, 0.00931");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009716, 0.009731, 0.009849, 0.01002, 0.01012, 0.01019, 0.01023, 0.01027, 0.01029", \
            "0.009548, 0.009562, 0.009675, 0.009843, 0.009937, 0.01001, 0.01006, 0.01009, 0.01011", \
            "0.009508, 0.009521, 0.009624, 0.009784, 0.009879, 0.009954, 0.01001, 0.01004, 0.01007", \
            "0.009546, 0.009542, 0.009621, 0.009766, 0.009865, 0.009951, 0.01001, 0.01006, 0.01009", \
            "0.009838, 0.009775, 0.009805, 0.009914, 0.01001, 0.0101, 0.01018, 0.01023, 0.01027", \
            "0.01059, 0.01043, 0.01039, 0.01044, 0.01051, 0.0106, 0.01068, 0.01075, 0.0108", \
            "0.01227, 0.01196, 0.01181, 0.01178, 0.01181, 0.01187, 0.01194, 0.01202, 0.01209", \
            "0.01587, 0.01536, 0.01503, 0.01486, 0.01483, 0.01484, 0.01488, 0.01495, 0.01501");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294822;
      rise_capacitance : 0.00293078;
      fall_capacitance : 0.00294822;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001593, -0.001721, -0.001765, -0.001803, -0.001835, -0.00186, -0.00188");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001597, 0.001723, 0.001767, 0.001805, 0.001837, 0.001862, 0.001882");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295864;
      rise_capacitance : 0.00294404;
      fall_capacitance : 0.00295864;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001521, -0.001714, -0.001773, -0.001818, -0.001851, -0.001876, -0.001894");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001555, 0.001721, 0.001778, 0.001822, 0.001854, 0.001879, 0.001898");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00297392;
      rise_capacitance : 0.00296133;
      fall_capacitance : 0.00297392;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00161, -0.001803, -0.001846, -0.001877, -0.001899, -0.001915, -0.001928");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001845, 0.001861, 0.001877, 0.001895, 0.001911, 0.001924, 0.001936");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00309843;
      rise_capacitance : 0.00309832;
      fall_capacitance : 0.00309843;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004121, -0.0004121, -0.0004121, -0.0004121, -0.000412, -0.0004119, -0.0004117");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000413, 0.000413, 0.000413, 0.000413, 0.0004131, 0.0004132, 0.0004134");
        }
      }
    }
  }
}
