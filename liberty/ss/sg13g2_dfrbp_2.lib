/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to 1 ps */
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
  lu_table_template (CONSTRAINT_4x4_impulse_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_impulse_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_leakage_power : 3170.51;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 2857.77;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 2943.34;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 3695.39;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 2893.17;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 3576.28;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 3451.08;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 2726.5;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 2842.91;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 3412.18;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 2761.89;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 3338.58;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 3547.09;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.34183, 0.36564, 0.39446, 0.45332, 0.52089, 0.63228, 0.81858, 1.129, 1.6464", \
            "0.35918, 0.38298, 0.4118, 0.47065, 0.53823, 0.64962, 0.83592, 1.1463, 1.6638", \
            "0.377, 0.40081, 0.42962, 0.48847, 0.55605, 0.66742, 0.85372, 1.1642, 1.6816", \
            "0.41059, 0.4344, 0.46324, 0.52211, 0.58968, 0.70105, 0.88737, 1.1978, 1.7152", \
            "0.465, 0.48882, 0.51767, 0.57665, 0.64492, 0.75654, 0.94278, 1.2533, 1.7707", \
            "0.545, 0.56883, 0.59769, 0.65667, 0.72453, 0.8363, 1.0239, 1.3343, 1.8516", \
            "0.65813, 0.68204, 0.71088, 0.76992, 0.838, 0.94969, 1.1368, 1.4496, 1.9705", \
            "0.81666, 0.84065, 0.86961, 0.92851, 0.99674, 1.1083, 1.2954, 1.6065, 2.1241");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031707, 0.048243, 0.079956, 0.15909, 0.25444, 0.41329, 0.67985, 1.1244, 1.8656", \
            "0.031709, 0.048281, 0.080008, 0.15912, 0.25445, 0.4133, 0.67987, 1.1245, 1.8656", \
            "0.031715, 0.048281, 0.08005, 0.15916, 0.25448, 0.41332, 0.67988, 1.1245, 1.8656", \
            "0.031727, 0.048312, 0.08005, 0.1593, 0.25451, 0.41336, 0.67989, 1.1245, 1.8657", \
            "0.031731, 0.048298, 0.08001, 0.1592, 0.25465, 0.41366, 0.68004, 1.1246, 1.8657", \
            "0.031789, 0.048315, 0.080046, 0.15917, 0.25467, 0.41384, 0.68058, 1.1249, 1.8658", \
            "0.031839, 0.048401, 0.080117, 0.15922, 0.25453, 0.41384, 0.68009, 1.1253, 1.8667", \
            "0.032095, 0.048585, 0.080234, 0.15927, 0.2548, 0.4139, 0.6803, 1.1256, 1.8673");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.29456, 0.31614, 0.34265, 0.39421, 0.45203, 0.54688, 0.70529, 0.96914, 1.4088", \
            "0.31185, 0.33343, 0.35994, 0.4115, 0.46932, 0.56417, 0.72259, 0.98643, 1.4261", \
            "0.32967, 0.35126, 0.37777, 0.42934, 0.48716, 0.582, 0.74042, 1.0043, 1.4439", \
            "0.36342, 0.385, 0.41153, 0.46317, 0.52099, 0.61583, 0.77426, 1.0381, 1.4778", \
            "0.41729, 0.43888, 0.46541, 0.51715, 0.57592, 0.67167, 0.83006, 1.0939, 1.5336", \
            "0.49439, 0.51598, 0.5425, 0.59416, 0.65283, 0.74907, 0.90942, 1.1732, 1.6128", \
            "0.59846, 0.62003, 0.64655, 0.69821, 0.75678, 0.85276, 1.0124, 1.2836, 1.7229", \
            "0.73238, 0.754, 0.78047, 0.83215, 0.89065, 0.98652, 1.1468, 1.4155, 1.8444");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026705, 0.042216, 0.068783, 0.13152, 0.20701, 0.33337, 0.5458, 0.90018, 1.4909", \
            "0.026703, 0.042224, 0.068813, 0.13154, 0.20703, 0.33339, 0.54581, 0.90019, 1.4909", \
            "0.026707, 0.04224, 0.068827, 0.13155, 0.20704, 0.3334, 0.54582, 0.9002, 1.4909", \
            "0.026699, 0.042249, 0.068838, 0.13176, 0.20707, 0.33346, 0.54585, 0.90024, 1.4909", \
            "0.026695, 0.042238, 0.068898, 0.13167, 0.20736, 0.33379, 0.54606, 0.90029, 1.491", \
            "0.026701, 0.042228, 0.068867, 0.13156, 0.20735, 0.33402, 0.54684, 0.9005, 1.4912", \
            "0.026718, 0.042252, 0.068897, 0.13176, 0.20735, 0.33376, 0.54655, 0.90159, 1.4924", \
            "0.026713, 0.042256, 0.068873, 0.13167, 0.2074, 0.33398, 0.5464, 0.90086, 1.4935");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009181, 0.009308, 0.009474, 0.009689, 0.00982, 0.00993, 0.01002, 0.01009, 0.01015", \
            "0.009178, 0.009305, 0.009472, 0.009687, 0.009819, 0.009927, 0.01001, 0.01009, 0.01015", \
            "0.009167, 0.009295, 0.009464, 0.00968, 0.00981, 0.00992, 0.01001, 0.01008, 0.01015", \
            "0.009147, 0.009274, 0.009442, 0.009667, 0.009793, 0.009903, 0.009988, 0.01006, 0.01013", \
            "0.009119, 0.009247, 0.009413, 0.009634, 0.009787, 0.009925, 0.01, 0.01008, 0.01015", \
            "0.009094, 0.009219, 0.009385, 0.009603, 0.009751, 0.009905, 0.01001, 0.01007, 0.01014", \
            "0.009086, 0.00921, 0.009373, 0.009589, 0.009733, 0.00988, 0.01002, 0.01018, 0.01063", \
            "0.00915, 0.009266, 0.009423, 0.009631, 0.00977, 0.009912, 0.01008, 0.01011, 0.01051");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009293, 0.00952, 0.009772, 0.01002, 0.01014, 0.01023, 0.0103, 0.01036, 0.01042", \
            "0.009291, 0.009519, 0.009771, 0.01002, 0.01014, 0.01023, 0.0103, 0.01036, 0.01042", \
            "0.009295, 0.009523, 0.009778, 0.01003, 0.01015, 0.01024, 0.01031, 0.01037, 0.01043", \
            "0.009316, 0.009543, 0.009795, 0.01005, 0.01017, 0.01026, 0.01033, 0.01039, 0.01044", \
            "0.009351, 0.009577, 0.009829, 0.01009, 0.01025, 0.01037, 0.01044, 0.0105, 0.01056", \
            "0.0094, 0.009624, 0.009875, 0.01013, 0.01027, 0.01042, 0.01058, 0.01064, 0.01069", \
            "0.009462, 0.009684, 0.009932, 0.01018, 0.01032, 0.01044, 0.01083, 0.01087, 0.0112", \
            "0.009544, 0.009766, 0.01001, 0.01025, 0.01039, 0.01052, 0.01056, 0.01127, 0.01093");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.45495, 0.47848, 0.50608, 0.55844, 0.61668, 0.7119, 0.87065, 1.1348, 1.5749", \
            "0.47212, 0.49559, 0.52316, 0.57552, 0.63375, 0.72896, 0.88771, 1.1519, 1.5919", \
            "0.48979, 0.51324, 0.54081, 0.59318, 0.6514, 0.74661, 0.90536, 1.1695, 1.6096", \
            "0.5247, 0.54812, 0.57566, 0.62799, 0.68636, 0.78155, 0.94029, 1.2045, 1.6445", \
            "0.58403, 0.60742, 0.63495, 0.68735, 0.74629, 0.84203, 1.0007, 1.265, 1.705", \
            "0.67103, 0.69439, 0.72191, 0.77432, 0.83313, 0.92934, 1.0903, 1.3546, 1.7947", \
            "0.85028, 0.87193, 0.89869, 0.95068, 1.0095, 1.1058, 1.2659, 1.5316, 1.9691", \
            "1.0997, 1.1213, 1.1481, 1.2004, 1.259, 1.3551, 1.5148, 1.7789, 2.2175");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031913, 0.046495, 0.071796, 0.13315, 0.20798, 0.33387, 0.546, 0.90022, 1.4909", \
            "0.031913, 0.046525, 0.071867, 0.13318, 0.208, 0.33389, 0.54601, 0.90023, 1.4909", \
            "0.031913, 0.046506, 0.071929, 0.13321, 0.20802, 0.33391, 0.54603, 0.90024, 1.4909", \
            "0.031913, 0.046516, 0.07186, 0.13324, 0.20815, 0.33392, 0.54608, 0.90026, 1.491", \
            "0.03192, 0.046511, 0.071896, 0.13345, 0.2081, 0.33419, 0.54621, 0.90038, 1.491", \
            "0.031926, 0.046533, 0.071961, 0.13327, 0.20839, 0.33437, 0.54705, 0.9008, 1.4912", \
            "0.031951, 0.046564, 0.071887, 0.13341, 0.20809, 0.33424, 0.54685, 0.90218, 1.4916", \
            "0.032009, 0.046602, 0.072006, 0.13333, 0.20834, 0.33408, 0.54671, 0.90204, 1.4936");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01455, 0.0148, 0.01506, 0.01534, 0.01548, 0.01559, 0.01569, 0.01578, 0.01588", \
            "0.01448, 0.01472, 0.01499, 0.01526, 0.0154, 0.01552, 0.01562, 0.01571, 0.01579", \
            "0.01443, 0.01467, 0.01494, 0.01521, 0.01535, 0.01547, 0.01556, 0.01565, 0.01574", \
            "0.01436, 0.0146, 0.01486, 0.01514, 0.01528, 0.0154, 0.01549, 0.01558, 0.01566", \
            "0.01429, 0.01453, 0.01479, 0.01506, 0.01522, 0.01535, 0.01545, 0.01553, 0.01564", \
            "0.01432, 0.01455, 0.01481, 0.01508, 0.01525, 0.01542, 0.01558, 0.01567, 0.01576", \
            "0.01464, 0.01486, 0.01511, 0.01537, 0.01553, 0.01567, 0.01578, 0.01626, 0.01622", \
            "0.01556, 0.01577, 0.01601, 0.01627, 0.01641, 0.01655, 0.01678, 0.01717, 0.01743");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1958, 0.22834, 0.26714, 0.33561, 0.40652, 0.51894, 0.70564, 1.0163, 1.5339", \
            "0.21309, 0.24563, 0.28443, 0.3529, 0.42381, 0.53623, 0.72293, 1.0336, 1.5512", \
            "0.23092, 0.26346, 0.30225, 0.37073, 0.44163, 0.55405, 0.74076, 1.0515, 1.569", \
            "0.26469, 0.29721, 0.33601, 0.40454, 0.47542, 0.58783, 0.77455, 1.0852, 1.6028", \
            "0.31856, 0.35109, 0.38989, 0.45849, 0.53012, 0.64334, 0.82991, 1.1407, 1.6582", \
            "0.39562, 0.42817, 0.46698, 0.5355, 0.607, 0.7204, 0.90913, 1.2197, 1.7372", \
            "0.49965, 0.53218, 0.571, 0.63955, 0.71103, 0.82405, 1.0113, 1.3292, 1.845", \
            "0.63383, 0.66621, 0.70491, 0.77342, 0.84487, 0.95773, 1.1456, 1.4603, 1.9637");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.036954, 0.061892, 0.098562, 0.17543, 0.26573, 0.41985, 0.68385, 1.128, 1.8691", \
            "0.036949, 0.061915, 0.098608, 0.17547, 0.26576, 0.41987, 0.68387, 1.128, 1.8691", \
            "0.036937, 0.061895, 0.098608, 0.1755, 0.26579, 0.41988, 0.68388, 1.128, 1.8692", \
            "0.036912, 0.061889, 0.098583, 0.17558, 0.26586, 0.41992, 0.68389, 1.1281, 1.8692", \
            "0.036907, 0.06187, 0.09863, 0.17569, 0.26597, 0.42014, 0.684, 1.1281, 1.8691", \
            "0.036937, 0.061925, 0.098678, 0.17568, 0.2661, 0.42038, 0.68452, 1.1285, 1.8693", \
            "0.036899, 0.061959, 0.098748, 0.17569, 0.26622, 0.42011, 0.68453, 1.1295, 1.8698", \
            "0.036719, 0.061805, 0.098583, 0.17571, 0.26607, 0.42022, 0.68417, 1.1282, 1.8712");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.22199, 0.26102, 0.3058, 0.3782, 0.44572, 0.54552, 0.70574, 0.97016, 1.4101", \
            "0.23932, 0.27835, 0.32312, 0.39553, 0.46306, 0.56285, 0.72308, 0.9875, 1.4275", \
            "0.25713, 0.29617, 0.34094, 0.41332, 0.48087, 0.58067, 0.7409, 1.0053, 1.4453", \
            "0.29069, 0.32974, 0.37452, 0.44692, 0.51448, 0.61429, 0.77453, 1.0389, 1.4789", \
            "0.34518, 0.38418, 0.42893, 0.50144, 0.56954, 0.66988, 0.82998, 1.0945, 1.5345", \
            "0.42514, 0.46411, 0.50885, 0.58142, 0.64946, 0.75006, 0.91168, 1.1761, 1.6161", \
            "0.53833, 0.5773, 0.62196, 0.69455, 0.76267, 0.86323, 1.0247, 1.2917, 1.7341", \
            "0.69466, 0.73463, 0.77982, 0.85266, 0.92086, 1.0214, 1.183, 1.4495, 1.888");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.049005, 0.075605, 0.11009, 0.17262, 0.24017, 0.35562, 0.55933, 0.90962, 1.4993", \
            "0.049018, 0.075634, 0.11014, 0.17265, 0.2402, 0.35564, 0.55935, 0.90963, 1.4993", \
            "0.049051, 0.075658, 0.11019, 0.17272, 0.24024, 0.35569, 0.55936, 0.90964, 1.4993", \
            "0.049091, 0.075699, 0.11024, 0.17297, 0.24035, 0.35578, 0.55938, 0.90967, 1.4993", \
            "0.049076, 0.075722, 0.11024, 0.17288, 0.24059, 0.35599, 0.55949, 0.90976, 1.4993", \
            "0.049257, 0.075952, 0.1105, 0.17303, 0.24059, 0.35607, 0.56056, 0.90979, 1.4995", \
            "0.049916, 0.076461, 0.11087, 0.17325, 0.24078, 0.35627, 0.56067, 0.91155, 1.5006", \
            "0.054197, 0.079635, 0.11301, 0.17442, 0.24179, 0.35706, 0.5607, 0.91113, 1.5022");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009293, 0.00943, 0.009596, 0.009801, 0.009926, 0.01004, 0.01013, 0.0102, 0.01028", \
            "0.009291, 0.009427, 0.009596, 0.009801, 0.009925, 0.01003, 0.01012, 0.0102, 0.01027", \
            "0.009295, 0.009432, 0.009604, 0.009811, 0.009935, 0.01004, 0.01013, 0.01021, 0.01028", \
            "0.009316, 0.009453, 0.009623, 0.009837, 0.009945, 0.01005, 0.01014, 0.01022, 0.01029", \
            "0.009351, 0.009489, 0.009656, 0.009868, 0.01002, 0.01018, 0.01027, 0.01035, 0.01042", \
            "0.0094, 0.009535, 0.0097, 0.009897, 0.01003, 0.01019, 0.01032, 0.0104, 0.01047", \
            "0.009462, 0.009592, 0.00975, 0.009942, 0.01008, 0.01018, 0.01042, 0.01061, 0.01069", \
            "0.009544, 0.009665, 0.009813, 0.009995, 0.01013, 0.01022, 0.01038, 0.01064, 0.01049");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009181, 0.009227, 0.009418, 0.009661, 0.009782, 0.009874, 0.009944, 0.01001, 0.01007", \
            "0.009178, 0.009224, 0.009417, 0.009659, 0.009781, 0.009872, 0.009943, 0.01, 0.01006", \
            "0.009167, 0.009212, 0.009406, 0.00965, 0.009772, 0.009864, 0.009934, 0.009994, 0.01006", \
            "0.009147, 0.009189, 0.009378, 0.009636, 0.009755, 0.009848, 0.009919, 0.009979, 0.01004", \
            "0.009119, 0.009154, 0.00933, 0.009573, 0.009731, 0.009879, 0.009952, 0.01002, 0.01008", \
            "0.009094, 0.009109, 0.009264, 0.009503, 0.009665, 0.009845, 0.009779, 0.009843, 0.009908", \
            "0.009086, 0.009064, 0.009181, 0.009399, 0.009566, 0.009729, 0.0097, 0.01057, 0.0105", \
            "0.00915, 0.009045, 0.009102, 0.009281, 0.009437, 0.009563, 0.009857, 0.01027, 0.01031");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.32419, 0.36833, 0.41703, 0.49549, 0.57172, 0.68725, 0.87537, 1.1869, 1.7052", \
            "0.34136, 0.38545, 0.43411, 0.51256, 0.58879, 0.70432, 0.89244, 1.204, 1.7223", \
            "0.35903, 0.4031, 0.45176, 0.53022, 0.60645, 0.72198, 0.9101, 1.2217, 1.74", \
            "0.39394, 0.43798, 0.48661, 0.565, 0.64138, 0.7569, 0.94503, 1.2566, 1.7749", \
            "0.45327, 0.49727, 0.5459, 0.62434, 0.70114, 0.81712, 1.0051, 1.3168, 1.8351", \
            "0.5718, 0.6038, 0.64136, 0.71128, 0.78793, 0.90396, 1.0935, 1.4052, 1.9236", \
            "0.75311, 0.78544, 0.82325, 0.89033, 0.96159, 1.0746, 1.2617, 1.5731, 2.0887", \
            "1.001, 1.034, 1.0722, 1.1396, 1.2108, 1.3238, 1.5106, 1.8206, 2.339");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.057778, 0.086595, 0.12363, 0.19845, 0.28502, 0.43427, 0.69394, 1.136, 1.8767", \
            "0.057779, 0.086618, 0.1237, 0.19848, 0.28505, 0.43429, 0.69396, 1.136, 1.8767", \
            "0.057779, 0.086613, 0.12368, 0.19853, 0.28509, 0.43434, 0.69397, 1.1361, 1.8767", \
            "0.057779, 0.086615, 0.12373, 0.19856, 0.28516, 0.43436, 0.69398, 1.1361, 1.8767", \
            "0.057775, 0.086614, 0.1237, 0.19866, 0.28548, 0.43476, 0.69417, 1.1361, 1.8767", \
            "0.057859, 0.086691, 0.12374, 0.19862, 0.28557, 0.43486, 0.69464, 1.1364, 1.877", \
            "0.05812, 0.086914, 0.12394, 0.19877, 0.28534, 0.43471, 0.69488, 1.137, 1.8771", \
            "0.058821, 0.087502, 0.12437, 0.19912, 0.28581, 0.43485, 0.69421, 1.1369, 1.879");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01455, 0.01466, 0.01483, 0.01509, 0.01526, 0.01541, 0.01553, 0.01563, 0.01573", \
            "0.01448, 0.01459, 0.01476, 0.01501, 0.01518, 0.01533, 0.01546, 0.01556, 0.01565", \
            "0.01443, 0.01454, 0.01471, 0.01496, 0.01513, 0.01528, 0.0154, 0.0155, 0.0156", \
            "0.01436, 0.01447, 0.01463, 0.01488, 0.01504, 0.01519, 0.01531, 0.01542, 0.01552", \
            "0.01429, 0.01439, 0.01455, 0.0148, 0.01499, 0.01519, 0.01532, 0.01542, 0.01552", \
            "0.01432, 0.0144, 0.01455, 0.01477, 0.01497, 0.01511, 0.01531, 0.01543, 0.01552", \
            "0.01464, 0.01469, 0.0148, 0.015, 0.01517, 0.01541, 0.01557, 0.01577, 0.01591", \
            "0.01556, 0.01555, 0.01562, 0.01578, 0.01594, 0.01603, 0.01625, 0.01651, 0.01671");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00355723;
      rise_capacitance : 0.00355698;
      fall_capacitance : 0.00355723;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005977, 0.005677, 0.0056, 0.005649, 0.005965, 0.006839, 0.008891");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009863, 0.00959, 0.009521, 0.009567, 0.009863, 0.01069, 0.01267");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006178, 0.00588, 0.005806, 0.005858, 0.006181, 0.007065, 0.009131");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00985, 0.00958, 0.009511, 0.009555, 0.009846, 0.01067, 0.01264");
        }
      }
      internal_power () {
        when : "D&!Q | !D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005977, 0.005677, 0.0056, 0.005649, 0.005965, 0.006839, 0.008891");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01596, 0.01566, 0.01557, 0.01557, 0.01582, 0.01662, 0.01863");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.22507, 0.23437, 0.29364, 0.41212, 0.64491, 0.8949");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.21589, 0.21683, 0.27727, 0.37035, 0.5221, 0.66573");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00163083;
      rise_capacitance : 0.00163076;
      fall_capacitance : 0.00163083;
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006574, 0.006509, 0.006487, 0.006484, 0.00657, 0.006873, 0.00765");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.008251, 0.008165, 0.008124, 0.008103, 0.008191, 0.00851, 0.009313");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0004195, 0.0003115, 0.0003006, 0.0003339, 0.0004597, 0.0007821, 0.00152");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002327, 0.002202, 0.002191, 0.002223, 0.002342, 0.002649, 0.003361");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.20205, 0.16637, 0.13399, 0.10199, 0.047665, -0.011432", \
            "0.2338, 0.19852, 0.16553, 0.13351, 0.078943, 0.019816", \
            "0.2943, 0.25906, 0.22558, 0.19231, 0.13627, 0.076476", \
            "0.39314, 0.35841, 0.32185, 0.28458, 0.22374, 0.16119", \
            "0.59555, 0.55843, 0.51496, 0.46918, 0.39549, 0.32454", \
            "0.8198, 0.78059, 0.73182, 0.67705, 0.58908, 0.50682");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19536, 0.15641, 0.096458, 0.027019, -0.090101, -0.20905", \
            "0.23177, 0.19289, 0.13267, 0.063588, -0.053852, -0.17319", \
            "0.2991, 0.26009, 0.20042, 0.13137, 0.012288, -0.10777", \
            "0.40595, 0.36785, 0.30897, 0.23956, 0.11876, -0.0035655", \
            "0.62758, 0.58967, 0.53225, 0.46466, 0.34421, 0.21992", \
            "0.87754, 0.8377, 0.77856, 0.71186, 0.59637, 0.47457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.063342, -0.04261, -0.023279, -0.0039037, 0.034167, 0.080072", \
            "-0.095342, -0.074837, -0.055136, -0.035589, 0.0024159, 0.048974", \
            "-0.1463, -0.12788, -0.11059, -0.091501, -0.053346, -0.0062789", \
            "-0.20491, -0.18844, -0.18239, -0.16837, -0.13231, -0.08638", \
            "-0.30218, -0.28799, -0.29392, -0.305, -0.27609, -0.23169", \
            "-0.39084, -0.38065, -0.39388, -0.43396, -0.42876, -0.38811");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.03175, -0.00041771, 0.045055, 0.10019, 0.19426, 0.2925", \
            "-0.068413, -0.036829, 0.0087791, 0.063499, 0.1578, 0.25652", \
            "-0.13266, -0.10141, -0.055135, -0.0002768, 0.094033, 0.19333", \
            "-0.21266, -0.18627, -0.144, -0.091662, 0.00089534, 0.099094", \
            "-0.33582, -0.32439, -0.30121, -0.26113, -0.17975, -0.08744", \
            "-0.45091, -0.44991, -0.45426, -0.4363, -0.37799, -0.29894");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369322;
      rise_capacitance : 0.00369322;
      fall_capacitance : 0.00355904;
      internal_power () {
        when : "(!CLK&!D | Q) | (CLK&!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001893, -0.001892, -0.001891, -0.00189, -0.001888, -0.001884, -0.001876");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002087, 0.002009, 0.001997, 0.001989, 0.001985, 0.001984, 0.001987");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005581, 0.00545, 0.005394, 0.005351, 0.005371, 0.005593, 0.006368");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0109, 0.01069, 0.01059, 0.01053, 0.01054, 0.01084, 0.01178");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0008148, -0.0008912, -0.0009138, -0.0009253, -0.0008999, -0.0007467, -0.0002173");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004579, 0.004419, 0.004393, 0.004406, 0.004501, 0.00477, 0.005409");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.21643, 0.181, 0.14862, 0.11662, 0.062636, 0.0033778", \
            "0.24958, 0.21421, 0.18128, 0.14945, 0.095253, 0.036276", \
            "0.3071, 0.27168, 0.23845, 0.20586, 0.15083, 0.091595", \
            "0.40257, 0.36707, 0.33186, 0.29716, 0.23952, 0.179", \
            "0.60812, 0.5715, 0.53083, 0.48905, 0.42277, 0.35678", \
            "0.85803, 0.8203, 0.77481, 0.72612, 0.64858, 0.57396");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.17375, -0.14532, -0.11865, -0.091237, -0.043487, -0.014821, 0.0087408", \
            "-0.19089, -0.16282, -0.13526, -0.10792, -0.059767, -0.031808, -0.0078219", \
            "-0.20731, -0.17805, -0.15154, -0.12429, -0.075724, -0.04714, -0.023659", \
            "-0.26459, -0.23549, -0.20817, -0.1801, -0.13169, -0.10302, -0.07946", \
            "-0.35849, -0.32857, -0.29977, -0.26915, -0.21927, -0.1902, -0.16623", \
            "-0.54918, -0.51845, -0.48486, -0.45049, -0.39567, -0.36616, -0.34191", \
            "-0.77343, -0.74286, -0.70754, -0.66942, -0.61061, -0.57818, -0.55184");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.1702, 0.19526, 0.29444, 0.42502, 0.65767, 0.90246");
        }
      }
    }
  }
}
