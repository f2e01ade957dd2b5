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
  cell (sg13g2_or4_2) {
    area : 16.3296;
    cell_leakage_power : 690.083;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 1310.45;
    }
    leakage_power () {
      when : "!A&!B&!C&D&X";
      value : 702.958;
    }
    leakage_power () {
      when : "!A&!B&C&!D&X";
      value : 832.206;
    }
    leakage_power () {
      when : "!A&!B&C&D&X";
      value : 491.39;
    }
    leakage_power () {
      when : "!A&B&!C&!D&X";
      value : 989.211;
    }
    leakage_power () {
      when : "!A&B&!C&D&X";
      value : 494.873;
    }
    leakage_power () {
      when : "!A&B&C&!D&X";
      value : 662.126;
    }
    leakage_power () {
      when : "!A&B&C&D&X";
      value : 452.486;
    }
    leakage_power () {
      when : "A&!B&!C&!D&X";
      value : 1143.32;
    }
    leakage_power () {
      when : "A&!B&!C&D&X";
      value : 497.965;
    }
    leakage_power () {
      when : "A&!B&C&!D&X";
      value : 664.844;
    }
    leakage_power () {
      when : "A&!B&C&D&X";
      value : 452.217;
    }
    leakage_power () {
      when : "A&B&!C&!D&X";
      value : 826.592;
    }
    leakage_power () {
      when : "A&B&!C&D&X";
      value : 458.662;
    }
    leakage_power () {
      when : "A&B&C&!D&X";
      value : 626.611;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 435.426;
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
          values ("0.11249, 0.13781, 0.16896, 0.23051, 0.29965, 0.41252, 0.60016, 0.91178, 1.4302", \
            "0.13035, 0.15562, 0.18669, 0.24822, 0.31736, 0.43022, 0.61787, 0.92948, 1.4479", \
            "0.14868, 0.17387, 0.20488, 0.26632, 0.33545, 0.44833, 0.63599, 0.94761, 1.466", \
            "0.18587, 0.21071, 0.24153, 0.30282, 0.37197, 0.48485, 0.67252, 0.98417, 1.5026", \
            "0.25741, 0.28309, 0.31365, 0.37448, 0.44359, 0.55628, 0.74394, 1.0556, 1.574", \
            "0.3656, 0.39727, 0.43093, 0.49229, 0.56105, 0.67349, 0.86057, 1.172, 1.6903", \
            "0.51779, 0.5586, 0.59928, 0.66436, 0.73314, 0.84547, 1.0323, 1.3431, 1.8607", \
            "0.72538, 0.77767, 0.83038, 0.90591, 0.9768, 1.0888, 1.2758, 1.5865, 2.1028");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029505, 0.048964, 0.082931, 0.1633, 0.25884, 0.41763, 0.68392, 1.1281, 1.8689", \
            "0.02939, 0.048929, 0.082914, 0.16329, 0.25883, 0.41763, 0.68393, 1.1281, 1.8689", \
            "0.029231, 0.048791, 0.082909, 0.16324, 0.25882, 0.41762, 0.68393, 1.1281, 1.8689", \
            "0.028802, 0.04851, 0.082607, 0.1631, 0.25868, 0.4176, 0.6839, 1.1281, 1.8689", \
            "0.033078, 0.050411, 0.082981, 0.16279, 0.25847, 0.4175, 0.68388, 1.128, 1.8688", \
            "0.046006, 0.062927, 0.091467, 0.16587, 0.25945, 0.41778, 0.68411, 1.1284, 1.8689", \
            "0.066383, 0.085391, 0.11089, 0.17721, 0.26595, 0.42098, 0.6858, 1.1299, 1.87", \
            "0.097344, 0.12068, 0.14704, 0.20371, 0.28307, 0.43023, 0.69163, 1.1326, 1.8736");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.34598, 0.38927, 0.43695, 0.51308, 0.58493, 0.69062, 0.85564, 1.1226, 1.5637", \
            "0.36126, 0.40451, 0.45215, 0.52828, 0.60013, 0.70582, 0.87085, 1.1378, 1.5789", \
            "0.37513, 0.41837, 0.46604, 0.54212, 0.61398, 0.71967, 0.8847, 1.1516, 1.5927", \
            "0.39988, 0.44312, 0.49078, 0.56682, 0.63871, 0.7444, 0.90943, 1.1764, 1.6175", \
            "0.44296, 0.4862, 0.53383, 0.60983, 0.68187, 0.78768, 0.95268, 1.2196, 1.6607", \
            "0.51508, 0.55918, 0.60725, 0.68353, 0.75565, 0.86158, 1.0269, 1.2937, 1.7348", \
            "0.61319, 0.66073, 0.7127, 0.79379, 0.8687, 0.97717, 1.1443, 1.4123, 1.8533", \
            "0.73248, 0.78661, 0.84604, 0.93624, 1.0168, 1.1303, 1.3009, 1.5711, 2.0148");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068486, 0.094247, 0.12755, 0.19175, 0.26293, 0.38089, 0.58329, 0.92968, 1.5163", \
            "0.068487, 0.094265, 0.12758, 0.19178, 0.26295, 0.38091, 0.58331, 0.92969, 1.5163", \
            "0.068487, 0.094263, 0.12762, 0.19183, 0.26298, 0.38093, 0.58332, 0.92971, 1.5163", \
            "0.068486, 0.094266, 0.12761, 0.19195, 0.26317, 0.38097, 0.58334, 0.92971, 1.5163", \
            "0.068489, 0.094274, 0.12765, 0.19197, 0.26324, 0.38152, 0.58359, 0.9298, 1.5163", \
            "0.071852, 0.097021, 0.12957, 0.19307, 0.26406, 0.38207, 0.58474, 0.93011, 1.5166", \
            "0.081978, 0.10855, 0.14211, 0.20555, 0.27534, 0.39129, 0.5904, 0.93313, 1.5176", \
            "0.10464, 0.13302, 0.16794, 0.23091, 0.29878, 0.41086, 0.60517, 0.94388, 1.5258");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008037, 0.008253, 0.008501, 0.008755, 0.008883, 0.008987, 0.009074, 0.009148, 0.009215", \
            "0.008003, 0.008221, 0.008461, 0.008714, 0.008845, 0.008952, 0.009039, 0.009113, 0.00918", \
            "0.007986, 0.008199, 0.008424, 0.00867, 0.008806, 0.008919, 0.009012, 0.00909, 0.009159", \
            "0.007966, 0.008146, 0.008343, 0.008581, 0.008726, 0.008853, 0.00896, 0.009049, 0.009127", \
            "0.008008, 0.008111, 0.008264, 0.00848, 0.008631, 0.008775, 0.008902, 0.009009, 0.009101", \
            "0.00825, 0.008238, 0.008326, 0.008494, 0.00863, 0.008777, 0.008929, 0.009052, 0.00916", \
            "0.008982, 0.008777, 0.008767, 0.008854, 0.008953, 0.00908, 0.009224, 0.009374, 0.0095", \
            "0.01077, 0.01023, 0.01006, 0.01001, 0.01005, 0.01012, 0.01023, 0.01037, 0.01052");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01308, 0.01287, 0.01294, 0.01314, 0.01328, 0.0134, 0.01348, 0.01354, 0.01359", \
            "0.01297, 0.01276, 0.01282, 0.01303, 0.01317, 0.01328, 0.01337, 0.01343, 0.01347", \
            "0.0129, 0.01269, 0.01276, 0.01296, 0.0131, 0.01321, 0.0133, 0.01336, 0.0134", \
            "0.01283, 0.01262, 0.01268, 0.01288, 0.01302, 0.01313, 0.01322, 0.01328, 0.01333", \
            "0.01276, 0.01255, 0.01261, 0.0128, 0.01293, 0.01305, 0.01314, 0.0132, 0.01325", \
            "0.01278, 0.01252, 0.01255, 0.01271, 0.01284, 0.01296, 0.01306, 0.01313, 0.01319", \
            "0.013, 0.01262, 0.01256, 0.01266, 0.01278, 0.0129, 0.01301, 0.0131, 0.01317", \
            "0.01384, 0.01321, 0.01299, 0.01296, 0.01302, 0.01312, 0.01323, 0.01334, 0.01343");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11011, 0.13447, 0.16479, 0.22536, 0.29384, 0.40606, 0.59313, 0.90427, 1.4223", \
            "0.12795, 0.15229, 0.18257, 0.24314, 0.31163, 0.42385, 0.61093, 0.92206, 1.4401", \
            "0.14604, 0.17035, 0.20061, 0.26111, 0.32961, 0.44186, 0.62895, 0.94009, 1.4581", \
            "0.18254, 0.20664, 0.23678, 0.29722, 0.36577, 0.47803, 0.66517, 0.97635, 1.4944", \
            "0.2515, 0.27694, 0.3071, 0.36726, 0.43589, 0.54796, 0.73513, 1.0463, 1.5644", \
            "0.35392, 0.38554, 0.41904, 0.47994, 0.5483, 0.6603, 0.84688, 1.1579, 1.6758", \
            "0.49629, 0.53732, 0.57816, 0.64307, 0.71147, 0.82329, 1.0098, 1.3201, 1.8371", \
            "0.68785, 0.7406, 0.79389, 0.86993, 0.94071, 1.0523, 1.2386, 1.5491, 2.0647");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027852, 0.047113, 0.080973, 0.16123, 0.2568, 0.41573, 0.68226, 1.1267, 1.8678", \
            "0.027832, 0.047161, 0.081008, 0.16127, 0.25681, 0.41575, 0.68227, 1.1268, 1.8678", \
            "0.027777, 0.047134, 0.081061, 0.16131, 0.25684, 0.41575, 0.68228, 1.1268, 1.8678", \
            "0.027631, 0.047066, 0.081014, 0.16124, 0.25689, 0.4158, 0.68229, 1.1268, 1.8678", \
            "0.032706, 0.049849, 0.082013, 0.16141, 0.25702, 0.416, 0.68238, 1.1268, 1.8678", \
            "0.045971, 0.062838, 0.091069, 0.16507, 0.25848, 0.4166, 0.68303, 1.1273, 1.8679", \
            "0.066897, 0.086025, 0.11137, 0.17704, 0.26526, 0.41975, 0.68467, 1.1292, 1.8684", \
            "0.098685, 0.12233, 0.14891, 0.20493, 0.28311, 0.42987, 0.69038, 1.1324, 1.8727");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.33743, 0.38072, 0.4284, 0.50453, 0.57638, 0.68206, 0.84708, 1.114, 1.5551", \
            "0.35035, 0.3936, 0.44124, 0.51736, 0.58922, 0.69491, 0.85993, 1.1269, 1.568", \
            "0.36357, 0.40682, 0.45448, 0.53054, 0.60239, 0.70808, 0.87311, 1.14, 1.5812", \
            "0.38794, 0.43118, 0.47883, 0.55485, 0.6267, 0.73239, 0.89742, 1.1643, 1.6055", \
            "0.4321, 0.47533, 0.52295, 0.59894, 0.67093, 0.77669, 0.9417, 1.2086, 1.6497", \
            "0.50961, 0.55418, 0.60257, 0.679, 0.75119, 0.85712, 1.0224, 1.2892, 1.7302", \
            "0.61916, 0.66789, 0.72084, 0.80273, 0.87805, 0.987, 1.1547, 1.4228, 1.8638", \
            "0.75717, 0.8138, 0.87567, 0.9677, 1.0487, 1.1621, 1.3325, 1.6028, 2.0473");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068487, 0.094244, 0.12755, 0.19175, 0.26293, 0.38089, 0.58329, 0.92968, 1.5163", \
            "0.068486, 0.094262, 0.12757, 0.1918, 0.26296, 0.38091, 0.58331, 0.92969, 1.5163", \
            "0.068486, 0.094263, 0.12761, 0.19186, 0.263, 0.38094, 0.58332, 0.9297, 1.5163", \
            "0.068485, 0.094266, 0.12761, 0.19196, 0.26303, 0.38098, 0.58339, 0.92973, 1.5163", \
            "0.068492, 0.094287, 0.12766, 0.19199, 0.26352, 0.38112, 0.58348, 0.92978, 1.5164", \
            "0.07347, 0.098535, 0.13075, 0.19372, 0.26467, 0.38222, 0.58488, 0.93002, 1.5166", \
            "0.087061, 0.11329, 0.1462, 0.20859, 0.27801, 0.39356, 0.59176, 0.93422, 1.5176", \
            "0.11658, 0.14458, 0.17828, 0.23797, 0.30323, 0.41355, 0.60785, 0.94617, 1.5277");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00757, 0.007795, 0.008036, 0.008271, 0.008383, 0.008469, 0.008538, 0.008594, 0.008644", \
            "0.007569, 0.007793, 0.00803, 0.008267, 0.008383, 0.008471, 0.008539, 0.008595, 0.008645", \
            "0.007562, 0.007778, 0.007999, 0.008232, 0.008354, 0.008449, 0.008524, 0.008583, 0.008634", \
            "0.00754, 0.007719, 0.007912, 0.008138, 0.00827, 0.008383, 0.008474, 0.008544, 0.008602", \
            "0.007568, 0.007669, 0.007817, 0.008021, 0.008162, 0.008295, 0.008406, 0.008495, 0.008568", \
            "0.007799, 0.007783, 0.007866, 0.008024, 0.008151, 0.008287, 0.008424, 0.008533, 0.008623", \
            "0.008533, 0.00832, 0.008304, 0.008382, 0.008473, 0.00859, 0.008722, 0.008857, 0.008969", \
            "0.01032, 0.009764, 0.009587, 0.009533, 0.009561, 0.00963, 0.009732, 0.009856, 0.009992");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01191, 0.0117, 0.01177, 0.01197, 0.01211, 0.01223, 0.01231, 0.01237, 0.01241", \
            "0.0118, 0.01159, 0.01166, 0.01186, 0.012, 0.01211, 0.0122, 0.01226, 0.0123", \
            "0.01173, 0.01152, 0.01158, 0.01178, 0.01192, 0.01204, 0.01212, 0.01218, 0.01223", \
            "0.01164, 0.01144, 0.0115, 0.0117, 0.01183, 0.01195, 0.01204, 0.0121, 0.01214", \
            "0.01157, 0.01136, 0.01141, 0.0116, 0.01173, 0.01185, 0.01194, 0.01201, 0.01206", \
            "0.01163, 0.01135, 0.01136, 0.0115, 0.01163, 0.01175, 0.01186, 0.01194, 0.01199", \
            "0.01197, 0.01152, 0.01143, 0.01149, 0.01159, 0.01171, 0.01182, 0.01192, 0.012", \
            "0.01313, 0.01237, 0.01207, 0.01197, 0.01199, 0.01207, 0.01217, 0.01228, 0.01238");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10363, 0.12713, 0.15681, 0.21663, 0.28465, 0.39644, 0.58315, 0.89397, 1.4117", \
            "0.12176, 0.14524, 0.17486, 0.2347, 0.30274, 0.41455, 0.60126, 0.91207, 1.4298", \
            "0.13987, 0.16331, 0.19292, 0.25272, 0.32077, 0.43261, 0.61934, 0.93017, 1.4479", \
            "0.17603, 0.19935, 0.22889, 0.28863, 0.35675, 0.46864, 0.65544, 0.9663, 1.4841", \
            "0.24161, 0.26703, 0.29699, 0.35659, 0.42485, 0.53646, 0.72328, 1.0342, 1.552", \
            "0.33667, 0.36861, 0.40221, 0.46285, 0.53092, 0.64257, 0.82854, 1.1394, 1.6572", \
            "0.46691, 0.50863, 0.55011, 0.61521, 0.68333, 0.79471, 0.98116, 1.2905, 1.8074", \
            "0.63946, 0.69316, 0.74767, 0.82501, 0.89597, 1.0071, 1.1929, 1.5028, 2.0193");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026187, 0.045401, 0.079332, 0.15972, 0.25541, 0.41451, 0.68122, 1.1259, 1.867", \
            "0.026172, 0.045458, 0.079414, 0.15975, 0.25543, 0.41452, 0.68123, 1.1259, 1.867", \
            "0.026189, 0.045457, 0.079493, 0.15978, 0.25543, 0.41454, 0.68125, 1.1259, 1.867", \
            "0.026356, 0.045661, 0.079576, 0.15996, 0.25548, 0.41457, 0.68126, 1.1259, 1.867", \
            "0.032765, 0.049744, 0.081457, 0.16023, 0.25569, 0.41488, 0.68133, 1.126, 1.8671", \
            "0.046639, 0.063559, 0.091421, 0.16486, 0.25783, 0.41568, 0.68225, 1.1263, 1.8673", \
            "0.068462, 0.087957, 0.11312, 0.17767, 0.26535, 0.41939, 0.68419, 1.1279, 1.8684", \
            "0.10158, 0.12584, 0.15293, 0.20806, 0.28512, 0.43063, 0.68989, 1.1313, 1.8707");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.31309, 0.35638, 0.40406, 0.48017, 0.55202, 0.6577, 0.82272, 1.0897, 1.5308", \
            "0.32402, 0.36727, 0.41491, 0.49102, 0.56287, 0.66856, 0.83358, 1.1005, 1.5416", \
            "0.33622, 0.37946, 0.4271, 0.50316, 0.57501, 0.6807, 0.84573, 1.1127, 1.5538", \
            "0.35982, 0.40306, 0.4507, 0.52672, 0.59857, 0.70427, 0.86929, 1.1362, 1.5773", \
            "0.40645, 0.44966, 0.49725, 0.57322, 0.64518, 0.75092, 0.91594, 1.1829, 1.624", \
            "0.49266, 0.53758, 0.58635, 0.66299, 0.73524, 0.84123, 1.0065, 1.2734, 1.7144", \
            "0.61511, 0.66477, 0.71814, 0.79989, 0.87508, 0.98413, 1.1523, 1.4205, 1.8614", \
            "0.77426, 0.83227, 0.8951, 0.98669, 1.0665, 1.1784, 1.3479, 1.6182, 2.0634");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068483, 0.094245, 0.12755, 0.19176, 0.26293, 0.3809, 0.5833, 0.92968, 1.5163", \
            "0.068486, 0.094266, 0.12757, 0.19178, 0.26296, 0.38092, 0.58331, 0.92969, 1.5163", \
            "0.068486, 0.094263, 0.12762, 0.19182, 0.263, 0.38096, 0.58334, 0.92971, 1.5163", \
            "0.068486, 0.094265, 0.12765, 0.19196, 0.26306, 0.38097, 0.5834, 0.92972, 1.5163", \
            "0.068507, 0.094318, 0.12773, 0.19198, 0.26333, 0.38123, 0.5835, 0.92975, 1.5164", \
            "0.075281, 0.10028, 0.13226, 0.19462, 0.2651, 0.38268, 0.58461, 0.93032, 1.5164", \
            "0.09362, 0.11863, 0.14993, 0.21067, 0.27969, 0.3953, 0.5932, 0.93508, 1.5177", \
            "0.12782, 0.15449, 0.18582, 0.24131, 0.30424, 0.41331, 0.60735, 0.94789, 1.5293");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007068, 0.007316, 0.007563, 0.00778, 0.007872, 0.007938, 0.007985, 0.008023, 0.008054", \
            "0.007123, 0.007367, 0.007606, 0.00783, 0.007929, 0.007998, 0.008046, 0.008082, 0.008112", \
            "0.007117, 0.007347, 0.007567, 0.00779, 0.007899, 0.007978, 0.008033, 0.008073, 0.008105", \
            "0.007082, 0.007264, 0.007455, 0.007675, 0.007799, 0.007898, 0.007972, 0.008024, 0.008064", \
            "0.007095, 0.007194, 0.00734, 0.007539, 0.007671, 0.007792, 0.007889, 0.007962, 0.008017", \
            "0.007322, 0.007301, 0.00738, 0.007532, 0.007651, 0.007778, 0.007901, 0.007995, 0.008069", \
            "0.008072, 0.007844, 0.007822, 0.007893, 0.007979, 0.008087, 0.008209, 0.008331, 0.008428", \
            "0.00989, 0.009298, 0.009108, 0.009047, 0.009069, 0.009131, 0.009224, 0.009336, 0.009445");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0105, 0.01029, 0.01036, 0.01056, 0.01069, 0.01081, 0.01089, 0.01095, 0.011", \
            "0.01043, 0.01022, 0.01029, 0.01049, 0.01062, 0.01074, 0.01082, 0.01088, 0.01093", \
            "0.01039, 0.01018, 0.01024, 0.01044, 0.01058, 0.01069, 0.01078, 0.01084, 0.01089", \
            "0.01034, 0.01013, 0.01019, 0.01038, 0.01052, 0.01063, 0.01072, 0.01079, 0.01083", \
            "0.01029, 0.01008, 0.01013, 0.0103, 0.01043, 0.01055, 0.01065, 0.01072, 0.01077", \
            "0.01043, 0.01013, 0.01011, 0.01023, 0.01035, 0.01047, 0.01059, 0.01067, 0.01073", \
            "0.01099, 0.01046, 0.01031, 0.01033, 0.01041, 0.01052, 0.01063, 0.01074, 0.01082", \
            "0.01252, 0.01163, 0.01126, 0.0111, 0.01109, 0.01114, 0.01123, 0.01134, 0.01144");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.093188, 0.11612, 0.14541, 0.20482, 0.27257, 0.38412, 0.57059, 0.8812, 1.3988", \
            "0.1112, 0.13409, 0.1633, 0.22275, 0.29054, 0.4021, 0.58858, 0.89918, 1.4167", \
            "0.12932, 0.15213, 0.18132, 0.24072, 0.30855, 0.42017, 0.60668, 0.9173, 1.4349", \
            "0.16523, 0.18794, 0.21707, 0.27645, 0.34431, 0.45601, 0.64258, 0.95325, 1.4708", \
            "0.22577, 0.25171, 0.28181, 0.34103, 0.40901, 0.52061, 0.70713, 1.0178, 1.5354", \
            "0.31108, 0.34408, 0.37833, 0.43902, 0.50694, 0.6183, 0.80423, 1.1146, 1.632", \
            "0.42604, 0.46919, 0.51217, 0.57819, 0.6462, 0.75726, 0.94342, 1.2531, 1.7694", \
            "0.57619, 0.63129, 0.68823, 0.76838, 0.84019, 0.95119, 1.1364, 1.4464, 1.9617");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024827, 0.044135, 0.078281, 0.15889, 0.25468, 0.41386, 0.68063, 1.1253, 1.8665", \
            "0.02482, 0.044181, 0.078324, 0.15892, 0.2547, 0.41387, 0.68065, 1.1253, 1.8665", \
            "0.024844, 0.044249, 0.078465, 0.15896, 0.25471, 0.41391, 0.68067, 1.1253, 1.8665", \
            "0.025521, 0.044653, 0.078624, 0.15901, 0.25485, 0.41389, 0.6807, 1.1254, 1.8665", \
            "0.03394, 0.050726, 0.081607, 0.15986, 0.255, 0.41396, 0.68083, 1.1254, 1.8665", \
            "0.04885, 0.065972, 0.09316, 0.16536, 0.25781, 0.41542, 0.68149, 1.1258, 1.8666", \
            "0.072078, 0.092362, 0.11745, 0.18015, 0.26649, 0.41979, 0.68421, 1.1278, 1.868", \
            "0.1077, 0.13293, 0.16108, 0.215, 0.28951, 0.43249, 0.6907, 1.131, 1.8716");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.26765, 0.31099, 0.35869, 0.43483, 0.50667, 0.61235, 0.77737, 1.0443, 1.4854", \
            "0.2758, 0.31905, 0.36671, 0.44284, 0.51469, 0.62038, 0.7854, 1.0523, 1.4935", \
            "0.2862, 0.32943, 0.37709, 0.45315, 0.52499, 0.63068, 0.79571, 1.0626, 1.5038", \
            "0.30947, 0.35271, 0.40035, 0.47631, 0.54816, 0.65385, 0.81888, 1.0858, 1.527", \
            "0.36023, 0.4034, 0.45093, 0.52683, 0.59876, 0.7045, 0.86953, 1.1365, 1.5776", \
            "0.45647, 0.50052, 0.54897, 0.62553, 0.69776, 0.80378, 0.96914, 1.236, 1.6771", \
            "0.58811, 0.6376, 0.68955, 0.76873, 0.84259, 0.95099, 1.1196, 1.388, 1.8289", \
            "0.75615, 0.81386, 0.87551, 0.9633, 1.0397, 1.1487, 1.3165, 1.5863, 2.033");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068486, 0.094244, 0.12754, 0.19175, 0.26293, 0.3809, 0.5833, 0.92968, 1.5163", \
            "0.068483, 0.094262, 0.12757, 0.19177, 0.26295, 0.38092, 0.58331, 0.92969, 1.5163", \
            "0.068485, 0.094259, 0.1276, 0.1918, 0.263, 0.38095, 0.58335, 0.92971, 1.5163", \
            "0.068478, 0.094246, 0.12761, 0.19197, 0.26313, 0.38098, 0.58338, 0.92975, 1.5163", \
            "0.068196, 0.094162, 0.12765, 0.19206, 0.26337, 0.38153, 0.58359, 0.92979, 1.5163", \
            "0.077281, 0.10125, 0.13316, 0.19574, 0.26556, 0.38301, 0.58529, 0.93016, 1.5166", \
            "0.10209, 0.12411, 0.15182, 0.21002, 0.27904, 0.39604, 0.59515, 0.93752, 1.5191", \
            "0.13987, 0.16369, 0.19102, 0.24048, 0.30114, 0.41004, 0.60597, 0.94866, 1.5323");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005625, 0.005915, 0.006176, 0.006373, 0.006441, 0.006481, 0.006505, 0.00652, 0.006533", \
            "0.005565, 0.005843, 0.00609, 0.006299, 0.006379, 0.006426, 0.006451, 0.006466, 0.006477", \
            "0.005508, 0.005757, 0.005981, 0.006195, 0.006291, 0.006352, 0.006387, 0.006407, 0.006421", \
            "0.005427, 0.005614, 0.005809, 0.006025, 0.00614, 0.006227, 0.006284, 0.006318, 0.006341", \
            "0.005419, 0.005519, 0.005666, 0.005861, 0.005986, 0.006098, 0.006182, 0.006238, 0.006275", \
            "0.00565, 0.005621, 0.005698, 0.005847, 0.005961, 0.006079, 0.006192, 0.006271, 0.006328", \
            "0.006434, 0.006178, 0.006151, 0.006219, 0.006301, 0.006402, 0.006514, 0.006619, 0.006698", \
            "0.008337, 0.007678, 0.007474, 0.007409, 0.007427, 0.007485, 0.007571, 0.007673, 0.007776");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01027, 0.01007, 0.01014, 0.01034, 0.01047, 0.01058, 0.01067, 0.01073, 0.01078", \
            "0.01016, 0.009954, 0.01002, 0.01022, 0.01036, 0.01047, 0.01055, 0.01062, 0.01066", \
            "0.0101, 0.009894, 0.00996, 0.01016, 0.01029, 0.01041, 0.01049, 0.01055, 0.0106", \
            "0.01005, 0.009844, 0.009905, 0.01009, 0.01022, 0.01034, 0.01043, 0.01049, 0.01054", \
            "0.01005, 0.00984, 0.009876, 0.01003, 0.01016, 0.01029, 0.01039, 0.01047, 0.01053", \
            "0.01042, 0.01008, 0.01003, 0.01012, 0.01022, 0.01035, 0.01047, 0.01056, 0.01063", \
            "0.01141, 0.01078, 0.01058, 0.01055, 0.01061, 0.0107, 0.01081, 0.01093, 0.01102", \
            "0.01341, 0.01238, 0.01193, 0.01172, 0.01169, 0.01173, 0.01181, 0.01191, 0.01202");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00278922;
      rise_capacitance : 0.0027679;
      fall_capacitance : 0.00278922;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001211, -0.001292, -0.001326, -0.001359, -0.001386, -0.001407, -0.001424");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001233, 0.001309, 0.001341, 0.001373, 0.0014, 0.001422, 0.001441");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00280192;
      rise_capacitance : 0.00278328;
      fall_capacitance : 0.00280192;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001157, -0.001276, -0.001326, -0.001368, -0.001398, -0.00142, -0.001436");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00123, 0.00131, 0.001351, 0.001388, 0.001416, 0.001438, 0.001456");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00282071;
      rise_capacitance : 0.00280413;
      fall_capacitance : 0.00282071;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001197, -0.001339, -0.001381, -0.001413, -0.001435, -0.001451, -0.001463");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001438, 0.001445, 0.001453, 0.001464, 0.001474, 0.001484, 0.001494");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00293941;
      rise_capacitance : 0.0029393;
      fall_capacitance : 0.00293941;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003427, -0.0003426, -0.0003426, -0.0003424, -0.0003421, -0.0003414, -0.0003402");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003516, 0.0003517, 0.0003518, 0.000352, 0.0003523, 0.000353, 0.0003543");
        }
      }
    }
  }
}
