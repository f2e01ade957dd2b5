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
  cell (sg13g2_inv_16) {
    area : 34.4736;
    cell_leakage_power : 4827.49;
    leakage_power () {
      when : "!A&Y";
      value : 2122.9;
    }
    leakage_power () {
      when : "A&!Y";
      value : 7532.07;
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
      function : "!A";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.018007, 0.036467, 0.062926, 0.12105, 0.18844, 0.29978, 0.48613, 0.79666, 1.3142", \
            "0.02992, 0.053642, 0.080113, 0.13848, 0.206, 0.31744, 0.50387, 0.81444, 1.332", \
            "0.03687, 0.069755, 0.097683, 0.15606, 0.22363, 0.33515, 0.52163, 0.83224, 1.3498", \
            "0.045942, 0.093332, 0.13168, 0.19129, 0.25884, 0.3704, 0.55691, 0.86758, 1.3852", \
            "0.056987, 0.12579, 0.18273, 0.26166, 0.33004, 0.44143, 0.62789, 0.93856, 1.4562", \
            "0.069257, 0.16747, 0.25298, 0.37177, 0.46615, 0.58452, 0.77068, 1.0813, 1.5988", \
            "0.080762, 0.21765, 0.34216, 0.5217, 0.66519, 0.84101, 1.0569, 1.3676, 1.8846", \
            "0.087215, 0.27355, 0.45026, 0.71426, 0.93046, 1.1981, 1.5281, 1.9301, 2.4577");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0078985, 0.031904, 0.06896, 0.15173, 0.24808, 0.40743, 0.67426, 1.119, 1.8602", \
            "0.017067, 0.034415, 0.068996, 0.15175, 0.24809, 0.40745, 0.67427, 1.119, 1.8602", \
            "0.024207, 0.043094, 0.071761, 0.15176, 0.24815, 0.40746, 0.67429, 1.119, 1.8602", \
            "0.03582, 0.062494, 0.086331, 0.15498, 0.24816, 0.40756, 0.67431, 1.119, 1.8602", \
            "0.054219, 0.094458, 0.12848, 0.18126, 0.25975, 0.40834, 0.67447, 1.1191, 1.8602", \
            "0.083764, 0.1445, 0.19494, 0.26119, 0.32076, 0.44219, 0.6809, 1.1195, 1.8604", \
            "0.13315, 0.22158, 0.29857, 0.40621, 0.4876, 0.58218, 0.76881, 1.1481, 1.8615", \
            "0.2204, 0.34344, 0.45677, 0.61816, 0.74474, 0.90533, 1.0888, 1.3646, 1.959");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.01724, 0.033155, 0.055649, 0.10502, 0.16228, 0.25688, 0.41521, 0.67907, 1.1188", \
            "0.029284, 0.050738, 0.073356, 0.12295, 0.18033, 0.27501, 0.4334, 0.69729, 1.137", \
            "0.036874, 0.066704, 0.091409, 0.14103, 0.19844, 0.29317, 0.4516, 0.71552, 1.1553", \
            "0.047411, 0.090494, 0.12543, 0.17717, 0.23457, 0.32933, 0.48781, 0.75175, 1.1916", \
            "0.061414, 0.12455, 0.17673, 0.24811, 0.30769, 0.40223, 0.56059, 0.82453, 1.2643", \
            "0.079407, 0.17105, 0.24884, 0.35762, 0.44379, 0.54932, 0.7073, 0.97081, 1.4104", \
            "0.10202, 0.23175, 0.34756, 0.51226, 0.64216, 0.80283, 1.0001, 1.2649, 1.7035", \
            "0.13019, 0.30936, 0.47636, 0.72134, 0.91951, 1.1656, 1.4644, 1.8309, 2.2927");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0062569, 0.025214, 0.05475, 0.12072, 0.19752, 0.32453, 0.5372, 0.89166, 1.4824", \
            "0.014339, 0.028147, 0.054816, 0.12075, 0.19753, 0.32454, 0.53722, 0.89167, 1.4824", \
            "0.021035, 0.036804, 0.05837, 0.1208, 0.19754, 0.32456, 0.53722, 0.89169, 1.4824", \
            "0.032238, 0.054997, 0.073642, 0.12507, 0.19763, 0.32461, 0.53727, 0.89172, 1.4825", \
            "0.050415, 0.085433, 0.11335, 0.15339, 0.21187, 0.32701, 0.5375, 0.89178, 1.4825", \
            "0.07984, 0.13406, 0.17682, 0.23313, 0.27683, 0.36577, 0.54752, 0.8919, 1.4825", \
            "0.12894, 0.21076, 0.27787, 0.36658, 0.43374, 0.51587, 0.64736, 0.93156, 1.4854", \
            "0.21529, 0.33346, 0.43533, 0.57553, 0.68293, 0.80879, 0.96219, 1.1706, 1.6065");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0409, 0.04442, 0.04573, 0.04648, 0.04676, 0.04695, 0.0471, 0.04726, 0.04745", \
            "0.0404, 0.04239, 0.044, 0.04541, 0.04604, 0.04648, 0.04681, 0.04708, 0.04734", \
            "0.04077, 0.04182, 0.04313, 0.04466, 0.04546, 0.04608, 0.04655, 0.04691, 0.04724", \
            "0.04206, 0.04192, 0.04256, 0.0438, 0.04468, 0.04547, 0.04611, 0.04662, 0.04705", \
            "0.04539, 0.04361, 0.04324, 0.04351, 0.04408, 0.04481, 0.04555, 0.0462, 0.04677", \
            "0.05321, 0.0489, 0.0469, 0.04545, 0.04501, 0.04501, 0.04537, 0.04591, 0.0465", \
            "0.07039, 0.06225, 0.05741, 0.05301, 0.05057, 0.04867, 0.04748, 0.04698, 0.04698", \
            "0.1066, 0.09328, 0.08374, 0.07363, 0.06771, 0.06213, 0.05722, 0.05351, 0.05104");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("-0.01505, -0.01103, -0.009699, -0.008957, -0.008656, -0.008393, -0.008101, -0.007709, -0.007112", \
            "-0.01601, -0.01339, -0.01147, -0.009966, -0.009319, -0.008815, -0.008364, -0.007869, -0.007209", \
            "-0.01572, -0.0142, -0.01248, -0.01072, -0.009861, -0.009179, -0.008597, -0.008016, -0.007299", \
            "-0.01445, -0.01429, -0.01329, -0.01166, -0.01064, -0.009753, -0.008987, -0.008267, -0.007457", \
            "-0.01102, -0.01262, -0.0128, -0.01213, -0.01131, -0.01039, -0.00949, -0.008622, -0.007691", \
            "-0.003029, -0.007053, -0.009, -0.01028, -0.01049, -0.01022, -0.009614, -0.008817, -0.007863", \
            "0.01437, 0.00694, 0.002185, -0.002276, -0.004631, -0.006376, -0.00733, -0.007545, -0.00717", \
            "0.05084, 0.03896, 0.02992, 0.01983, 0.01378, 0.008207, 0.003261, -0.000351, -0.002518");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0452379;
      rise_capacitance : 0.0452344;
      fall_capacitance : 0.0452379;
    }
  }
}
