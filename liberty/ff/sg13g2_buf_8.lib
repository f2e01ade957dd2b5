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
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 1080.14;
    leakage_power () {
      when : "!A&!X";
      value : 1481.74;
    }
    leakage_power () {
      when : "A&X";
      value : 678.547;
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
      function : "A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.032294, 0.042383, 0.053998, 0.07798, 0.10541, 0.15058, 0.22608, 0.35184, 0.56139", \
            "0.048117, 0.058199, 0.069746, 0.093728, 0.12119, 0.1664, 0.24194, 0.36772, 0.57728", \
            "0.060012, 0.071098, 0.082854, 0.10677, 0.13418, 0.17937, 0.25492, 0.38069, 0.59026", \
            "0.077208, 0.08989, 0.10237, 0.12636, 0.15371, 0.19883, 0.27425, 0.39997, 0.60952", \
            "0.10146, 0.11629, 0.13041, 0.15482, 0.1821, 0.22712, 0.30236, 0.42785, 0.63731", \
            "0.135, 0.15235, 0.16926, 0.19569, 0.22275, 0.26778, 0.34306, 0.46831, 0.67737", \
            "0.18093, 0.20091, 0.22174, 0.2532, 0.28237, 0.3276, 0.40364, 0.52844, 0.73823", \
            "0.24397, 0.2665, 0.29191, 0.33214, 0.36667, 0.41486, 0.49227, 0.62125, 0.83262");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0080513, 0.017139, 0.031624, 0.06537, 0.10519, 0.17123, 0.28186, 0.46627, 0.77363", \
            "0.0090299, 0.017567, 0.031798, 0.065458, 0.10522, 0.17125, 0.28187, 0.46628, 0.77365", \
            "0.011243, 0.019424, 0.032819, 0.065641, 0.10526, 0.17127, 0.28189, 0.4663, 0.77366", \
            "0.014755, 0.023108, 0.035339, 0.067146, 0.10584, 0.17154, 0.28192, 0.46631, 0.77368", \
            "0.020313, 0.029496, 0.041304, 0.070369, 0.10787, 0.17308, 0.28293, 0.46664, 0.77368", \
            "0.029052, 0.038981, 0.050436, 0.076283, 0.11352, 0.17737, 0.28517, 0.46832, 0.77487", \
            "0.042795, 0.053109, 0.067101, 0.09192, 0.12452, 0.18717, 0.29299, 0.475, 0.77751", \
            "0.064521, 0.074797, 0.091194, 0.11862, 0.14717, 0.20286, 0.31226, 0.48921, 0.78704");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.036083, 0.046161, 0.056888, 0.0776, 0.10073, 0.13863, 0.20189, 0.30718, 0.4826", \
            "0.051423, 0.061372, 0.072097, 0.092848, 0.11601, 0.15394, 0.21723, 0.32254, 0.49796", \
            "0.063254, 0.074061, 0.085156, 0.1059, 0.12904, 0.16696, 0.23027, 0.33556, 0.51099", \
            "0.07977, 0.091914, 0.10373, 0.12504, 0.14832, 0.18613, 0.24932, 0.35454, 0.52993", \
            "0.10185, 0.11586, 0.1292, 0.1513, 0.17467, 0.21241, 0.27544, 0.38053, 0.55568", \
            "0.13016, 0.14635, 0.16175, 0.18606, 0.2098, 0.24758, 0.31015, 0.41533, 0.59041", \
            "0.16479, 0.18345, 0.20235, 0.23132, 0.25694, 0.2953, 0.35865, 0.46508, 0.63909", \
            "0.20428, 0.22556, 0.24899, 0.28469, 0.31509, 0.35765, 0.42418, 0.53219, 0.70952");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0086059, 0.016404, 0.027844, 0.05409, 0.085363, 0.13761, 0.2254, 0.37182, 0.61588", \
            "0.0091692, 0.016883, 0.028041, 0.0542, 0.085385, 0.13762, 0.22542, 0.37183, 0.61589", \
            "0.011412, 0.018696, 0.029283, 0.054567, 0.085523, 0.13767, 0.22543, 0.37186, 0.6159", \
            "0.015054, 0.022446, 0.032241, 0.056722, 0.087144, 0.1382, 0.2256, 0.37186, 0.61591", \
            "0.020755, 0.028503, 0.037926, 0.0615, 0.090456, 0.14004, 0.22684, 0.37251, 0.61613", \
            "0.029497, 0.037502, 0.048396, 0.069734, 0.096404, 0.14484, 0.23103, 0.37469, 0.61713", \
            "0.042986, 0.051557, 0.062919, 0.083993, 0.10928, 0.15352, 0.23489, 0.38353, 0.62326", \
            "0.064231, 0.073187, 0.086399, 0.10734, 0.1349, 0.17562, 0.25353, 0.39482, 0.63765");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.02979, 0.03169, 0.03318, 0.0343, 0.03471, 0.03496, 0.03511, 0.03522, 0.03528", \
            "0.02982, 0.03071, 0.03184, 0.03308, 0.0337, 0.03416, 0.03446, 0.03466, 0.03479", \
            "0.03106, 0.03114, 0.03191, 0.03305, 0.03373, 0.03428, 0.03466, 0.03495, 0.03512", \
            "0.03435, 0.03304, 0.03338, 0.0342, 0.03483, 0.03542, 0.0359, 0.03626, 0.03651", \
            "0.04187, 0.03836, 0.03809, 0.03835, 0.03873, 0.03922, 0.03973, 0.04014, 0.04047", \
            "0.05766, 0.05086, 0.04941, 0.04876, 0.04887, 0.04894, 0.04943, 0.04982, 0.05016", \
            "0.08937, 0.0786, 0.07461, 0.07237, 0.07191, 0.07154, 0.07159, 0.0718, 0.07209", \
            "0.1519, 0.1372, 0.1286, 0.1234, 0.1212, 0.1198, 0.1195, 0.1193, 0.1193");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.04565, 0.04763, 0.04927, 0.05045, 0.05089, 0.05117, 0.05136, 0.05148, 0.05158", \
            "0.04577, 0.04678, 0.04815, 0.04952, 0.05018, 0.05064, 0.05096, 0.05117, 0.05133", \
            "0.04726, 0.0473, 0.04833, 0.04967, 0.05039, 0.05095, 0.05136, 0.05163, 0.05183", \
            "0.05096, 0.04931, 0.05007, 0.05109, 0.05179, 0.0524, 0.05289, 0.05324, 0.05349", \
            "0.05895, 0.05485, 0.05487, 0.05549, 0.05603, 0.05659, 0.05711, 0.05751, 0.05782", \
            "0.07509, 0.06771, 0.06612, 0.06685, 0.06655, 0.06699, 0.06722, 0.0676, 0.06791", \
            "0.1069, 0.0959, 0.0913, 0.08985, 0.09026, 0.08954, 0.08969, 0.08997, 0.0902", \
            "0.1691, 0.1548, 0.1454, 0.1402, 0.1393, 0.1395, 0.1377, 0.1374, 0.1375");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0103073;
      rise_capacitance : 0.0103067;
      fall_capacitance : 0.0103073;
    }
  }
}
