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
  cell (sg13g2_and2_2) {
    area : 10.8864;
    cell_leakage_power : 185.5;
    leakage_power () {
      when : "!A&!B&!X";
      value : 194.604;
    }
    leakage_power () {
      when : "!A&B&!X";
      value : 191.285;
    }
    leakage_power () {
      when : "A&!B&!X";
      value : 189.337;
    }
    leakage_power () {
      when : "A&B&X";
      value : 166.773;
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
      function : "A&B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.073866, 0.090594, 0.11105, 0.15027, 0.19389, 0.26529, 0.38442, 0.58271, 0.91305", \
            "0.088426, 0.10512, 0.12552, 0.16469, 0.20833, 0.27976, 0.39891, 0.59722, 0.92756", \
            "0.10382, 0.12043, 0.14081, 0.17996, 0.22361, 0.29506, 0.41423, 0.61257, 0.94292", \
            "0.13166, 0.14912, 0.1697, 0.20896, 0.25246, 0.3239, 0.44311, 0.64145, 0.97183", \
            "0.17186, 0.19201, 0.21402, 0.25403, 0.29795, 0.36904, 0.48816, 0.6864, 1.0167", \
            "0.22644, 0.25083, 0.2762, 0.31757, 0.36145, 0.43291, 0.55187, 0.75004, 1.08", \
            "0.29932, 0.3286, 0.35997, 0.40613, 0.45055, 0.5217, 0.64038, 0.83821, 1.1681", \
            "0.39683, 0.4312, 0.47066, 0.52757, 0.57631, 0.64841, 0.76726, 0.96518, 1.2945");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019824, 0.033118, 0.055099, 0.10618, 0.16747, 0.27006, 0.44253, 0.73021, 1.2097", \
            "0.019824, 0.033213, 0.055221, 0.10623, 0.16749, 0.27006, 0.44254, 0.73021, 1.2097", \
            "0.019913, 0.03335, 0.055415, 0.10633, 0.16752, 0.2701, 0.44256, 0.73023, 1.2097", \
            "0.02338, 0.035573, 0.056585, 0.10692, 0.16784, 0.27023, 0.44262, 0.73026, 1.2098", \
            "0.030909, 0.042513, 0.061622, 0.10997, 0.16982, 0.27133, 0.4428, 0.73039, 1.2098", \
            "0.04266, 0.055145, 0.072209, 0.11583, 0.17334, 0.27379, 0.44562, 0.73192, 1.2102", \
            "0.060179, 0.074371, 0.091804, 0.12943, 0.18177, 0.27803, 0.4481, 0.73507, 1.2128", \
            "0.087141, 0.10282, 0.12361, 0.15886, 0.20363, 0.29198, 0.45508, 0.73774, 1.2172");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.063118, 0.077169, 0.094027, 0.12566, 0.16051, 0.2174, 0.31225, 0.47011, 0.73307", \
            "0.079405, 0.09335, 0.11017, 0.14184, 0.17672, 0.23363, 0.3285, 0.48637, 0.74933", \
            "0.095982, 0.10985, 0.12668, 0.1584, 0.19331, 0.25025, 0.34514, 0.50302, 0.76599", \
            "0.12406, 0.13907, 0.15642, 0.18834, 0.22326, 0.2802, 0.37511, 0.53299, 0.79597", \
            "0.16333, 0.18098, 0.20006, 0.23329, 0.26871, 0.32589, 0.42047, 0.57823, 0.84109", \
            "0.21501, 0.23656, 0.25888, 0.29434, 0.33027, 0.38763, 0.48334, 0.64073, 0.90312", \
            "0.28056, 0.3068, 0.33445, 0.37497, 0.41252, 0.47016, 0.5651, 0.72417, 0.98739", \
            "0.3611, 0.39246, 0.42758, 0.4778, 0.52044, 0.58082, 0.67646, 0.8351, 1.1005");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015943, 0.02639, 0.043091, 0.081032, 0.12637, 0.2024, 0.33041, 0.54405, 0.90018", \
            "0.015954, 0.026489, 0.04321, 0.081073, 0.1264, 0.20241, 0.33043, 0.54406, 0.90019", \
            "0.016205, 0.026722, 0.043395, 0.081263, 0.12641, 0.20245, 0.33044, 0.54406, 0.90019", \
            "0.020183, 0.029646, 0.045141, 0.082142, 0.12695, 0.20265, 0.33051, 0.54411, 0.90023", \
            "0.027593, 0.036844, 0.051245, 0.086044, 0.12975, 0.2043, 0.33119, 0.54433, 0.90027", \
            "0.03924, 0.049127, 0.06235, 0.093932, 0.13534, 0.20858, 0.33373, 0.54584, 0.90118", \
            "0.056754, 0.068014, 0.08147, 0.10934, 0.14672, 0.21543, 0.33881, 0.54976, 0.90537", \
            "0.083614, 0.096355, 0.11232, 0.13913, 0.17139, 0.23281, 0.35058, 0.55631, 0.90913");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008619, 0.008864, 0.009172, 0.009471, 0.009597, 0.009679, 0.009729, 0.009758, 0.009777", \
            "0.008441, 0.008666, 0.008933, 0.009219, 0.00936, 0.00946, 0.009525, 0.009564, 0.009588", \
            "0.008393, 0.008564, 0.008797, 0.009073, 0.009225, 0.009344, 0.009428, 0.009481, 0.009515", \
            "0.008499, 0.008557, 0.008726, 0.008977, 0.009135, 0.009273, 0.009379, 0.009453, 0.009502", \
            "0.00894, 0.008813, 0.00889, 0.009078, 0.009232, 0.009386, 0.009508, 0.009602, 0.009668", \
            "0.01008, 0.009628, 0.009569, 0.009653, 0.009765, 0.00991, 0.01005, 0.01016, 0.01024", \
            "0.0126, 0.01162, 0.01134, 0.01126, 0.0113, 0.01138, 0.01151, 0.01164, 0.01173", \
            "0.01783, 0.01615, 0.01543, 0.01507, 0.01498, 0.01497, 0.01503, 0.01513, 0.01528");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008722, 0.009169, 0.009545, 0.009798, 0.009886, 0.00994, 0.009972, 0.009992, 0.01", \
            "0.008517, 0.008889, 0.009233, 0.009519, 0.009633, 0.009707, 0.009752, 0.009779, 0.009796", \
            "0.008441, 0.008728, 0.009045, 0.009354, 0.009495, 0.009592, 0.009656, 0.009696, 0.00972", \
            "0.008521, 0.008669, 0.008923, 0.009234, 0.009401, 0.009529, 0.009619, 0.009677, 0.009715", \
            "0.008953, 0.008888, 0.009042, 0.009309, 0.009491, 0.009648, 0.009763, 0.009845, 0.009899", \
            "0.01011, 0.009692, 0.009691, 0.009857, 0.01001, 0.01018, 0.01035, 0.01045, 0.01051", \
            "0.01265, 0.01171, 0.01145, 0.01145, 0.01154, 0.01167, 0.01182, 0.01198, 0.01208", \
            "0.01791, 0.0163, 0.01556, 0.01525, 0.01521, 0.01525, 0.01535, 0.0155, 0.01563");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.079488, 0.096216, 0.11668, 0.15589, 0.19951, 0.27091, 0.39004, 0.58833, 0.91866", \
            "0.094368, 0.11109, 0.13153, 0.17072, 0.21436, 0.28576, 0.4049, 0.6032, 0.93354", \
            "0.10853, 0.12521, 0.14565, 0.18487, 0.22848, 0.29991, 0.41907, 0.61738, 0.94772", \
            "0.13428, 0.15153, 0.17208, 0.21139, 0.25499, 0.3264, 0.44556, 0.64388, 0.97424", \
            "0.17344, 0.19278, 0.21475, 0.25491, 0.29872, 0.36984, 0.489, 0.68726, 1.0176", \
            "0.22785, 0.25091, 0.27576, 0.31765, 0.3619, 0.43332, 0.55179, 0.75004, 1.0801", \
            "0.30061, 0.32873, 0.35912, 0.40552, 0.4508, 0.52263, 0.64152, 0.83892, 1.1684", \
            "0.3998, 0.43329, 0.47156, 0.52782, 0.57735, 0.65084, 0.77074, 0.96876, 1.2977");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01983, 0.033128, 0.055092, 0.10619, 0.16747, 0.27006, 0.44253, 0.73021, 1.2097", \
            "0.019833, 0.033198, 0.055206, 0.10624, 0.16747, 0.27007, 0.44254, 0.73021, 1.2097", \
            "0.019852, 0.033224, 0.055325, 0.10629, 0.16754, 0.27007, 0.44254, 0.73022, 1.2097", \
            "0.021918, 0.034676, 0.055928, 0.10678, 0.1677, 0.27016, 0.44263, 0.73023, 1.2098", \
            "0.027067, 0.039729, 0.060188, 0.10916, 0.16928, 0.27106, 0.44293, 0.73038, 1.2098", \
            "0.036694, 0.04981, 0.068782, 0.11464, 0.17252, 0.27288, 0.44497, 0.73152, 1.2102", \
            "0.052369, 0.06706, 0.085889, 0.1269, 0.18078, 0.27765, 0.44743, 0.73423, 1.2121", \
            "0.076053, 0.092539, 0.11428, 0.15284, 0.20046, 0.2911, 0.45439, 0.73765, 1.2153");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068734, 0.083046, 0.10016, 0.13211, 0.16714, 0.22419, 0.31918, 0.47715, 0.74022", \
            "0.085276, 0.099523, 0.1166, 0.14857, 0.18362, 0.24069, 0.33569, 0.49367, 0.75674", \
            "0.10208, 0.11626, 0.13336, 0.16535, 0.20044, 0.25752, 0.35254, 0.51053, 0.77361", \
            "0.13235, 0.14723, 0.16453, 0.19673, 0.23182, 0.28891, 0.38391, 0.54194, 0.80502", \
            "0.17591, 0.19325, 0.21216, 0.2454, 0.28089, 0.33814, 0.43304, 0.5909, 0.85396", \
            "0.23394, 0.25506, 0.27696, 0.31223, 0.34822, 0.40581, 0.50148, 0.65915, 0.92185", \
            "0.3081, 0.33389, 0.36076, 0.40053, 0.43791, 0.49561, 0.59113, 0.7503, 1.0123", \
            "0.40096, 0.43182, 0.46555, 0.51372, 0.55518, 0.61492, 0.71051, 0.86892, 1.1348");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01662, 0.027096, 0.043768, 0.081629, 0.1269, 0.20284, 0.33079, 0.54438, 0.90049", \
            "0.016624, 0.027189, 0.043949, 0.081705, 0.12691, 0.20286, 0.3308, 0.54439, 0.90049", \
            "0.016717, 0.027292, 0.044027, 0.081847, 0.12694, 0.20289, 0.33082, 0.5444, 0.9005", \
            "0.019617, 0.029201, 0.045194, 0.082322, 0.12742, 0.20297, 0.33093, 0.54447, 0.90051", \
            "0.026539, 0.035857, 0.050565, 0.085832, 0.12977, 0.20429, 0.33136, 0.54464, 0.9007", \
            "0.037597, 0.047359, 0.060824, 0.093007, 0.13458, 0.20766, 0.33435, 0.54666, 0.90113", \
            "0.054026, 0.065053, 0.078381, 0.10688, 0.14481, 0.21469, 0.3389, 0.54925, 0.90464", \
            "0.078321, 0.090793, 0.10612, 0.13287, 0.16629, 0.22909, 0.3483, 0.55697, 0.91134");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008763, 0.009007, 0.009317, 0.009619, 0.009745, 0.009825, 0.009874, 0.009903, 0.00992", \
            "0.008623, 0.00886, 0.00915, 0.009444, 0.009579, 0.009669, 0.009725, 0.009758, 0.009777", \
            "0.008555, 0.008759, 0.009022, 0.009313, 0.009458, 0.009563, 0.009632, 0.009674, 0.009698", \
            "0.008548, 0.008669, 0.008881, 0.009161, 0.00932, 0.009443, 0.009532, 0.00959, 0.009626", \
            "0.008722, 0.008701, 0.008833, 0.009065, 0.009235, 0.009385, 0.009495, 0.009574, 0.009626", \
            "0.009421, 0.009141, 0.00915, 0.009287, 0.009423, 0.009585, 0.009725, 0.009824, 0.009896", \
            "0.0114, 0.01067, 0.01048, 0.01046, 0.01053, 0.01064, 0.01078, 0.0109, 0.011", \
            "0.01595, 0.01455, 0.01401, 0.01376, 0.01372, 0.01374, 0.01383, 0.01393, 0.01408");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01064, 0.01103, 0.0114, 0.0117, 0.01182, 0.0119, 0.01196, 0.01201, 0.01205", \
            "0.01054, 0.01089, 0.01123, 0.01154, 0.01167, 0.01177, 0.01184, 0.0119, 0.01194", \
            "0.0105, 0.01078, 0.01109, 0.01141, 0.01157, 0.01169, 0.01178, 0.01184, 0.01189", \
            "0.01058, 0.01073, 0.01099, 0.01131, 0.01149, 0.01164, 0.01175, 0.01183, 0.0119", \
            "0.011, 0.01095, 0.01111, 0.01138, 0.01157, 0.01175, 0.01189, 0.01199, 0.01207", \
            "0.01211, 0.01174, 0.01174, 0.01191, 0.01208, 0.01226, 0.01244, 0.01256, 0.01266", \
            "0.01457, 0.0137, 0.01346, 0.01346, 0.01356, 0.0137, 0.01387, 0.01407, 0.0142", \
            "0.01959, 0.01808, 0.01741, 0.01712, 0.01709, 0.01714, 0.01725, 0.0174, 0.01756");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00300031;
      rise_capacitance : 0.00300015;
      fall_capacitance : 0.00300031;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001646, -0.001646, -0.001645, -0.001645, -0.001645, -0.001644, -0.001642");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002246, 0.002246, 0.002247, 0.002247, 0.002247, 0.002248, 0.002249");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295204;
      rise_capacitance : 0.00295204;
      fall_capacitance : 0.00288319;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001783, 0.001738, 0.001733, 0.00173, 0.001728, 0.001727, 0.001727");
        }
      }
    }
  }
}
