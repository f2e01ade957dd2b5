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
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 873.386;
    leakage_power () {
      when : "!A&!X";
      value : 1060.26;
    }
    leakage_power () {
      when : "A&X";
      value : 686.513;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.073202, 0.093472, 0.12142, 0.18024, 0.24784, 0.3593, 0.54572, 0.85629, 1.3738", \
            "0.09062, 0.11076, 0.1386, 0.19748, 0.26515, 0.37664, 0.56309, 0.87367, 1.3912", \
            "0.1086, 0.1286, 0.15642, 0.21528, 0.283, 0.39455, 0.58104, 0.89165, 1.4092", \
            "0.14239, 0.16278, 0.19049, 0.24927, 0.31703, 0.42865, 0.61518, 0.92584, 1.4434", \
            "0.19345, 0.21724, 0.24591, 0.3046, 0.37237, 0.48363, 0.67006, 0.9807, 1.4983", \
            "0.26465, 0.29472, 0.32644, 0.38545, 0.4531, 0.56437, 0.75009, 1.0603, 1.5776", \
            "0.36022, 0.39926, 0.43828, 0.50045, 0.56743, 0.67827, 0.86421, 1.1732, 1.6896", \
            "0.48751, 0.53696, 0.58806, 0.66113, 0.72966, 0.83964, 1.0247, 1.3348, 1.8506");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.02052, 0.039998, 0.075483, 0.15744, 0.25365, 0.41295, 0.67974, 1.1244, 1.8656", \
            "0.020528, 0.040095, 0.075555, 0.15747, 0.25367, 0.41296, 0.67976, 1.1244, 1.8656", \
            "0.020643, 0.040178, 0.075608, 0.15751, 0.2537, 0.41297, 0.67977, 1.1245, 1.8656", \
            "0.023672, 0.041373, 0.075931, 0.15754, 0.25379, 0.41298, 0.67982, 1.1245, 1.8657", \
            "0.032508, 0.048296, 0.0797, 0.15866, 0.25427, 0.41331, 0.67981, 1.1246, 1.8657", \
            "0.047204, 0.062492, 0.089436, 0.16333, 0.25687, 0.41487, 0.68098, 1.1249, 1.8658", \
            "0.069645, 0.08719, 0.11082, 0.17495, 0.26329, 0.41868, 0.68328, 1.127, 1.8674", \
            "0.10341, 0.12482, 0.1502, 0.2038, 0.28159, 0.42864, 0.68874, 1.1315, 1.8698");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.079878, 0.10024, 0.12597, 0.17701, 0.23474, 0.32962, 0.48813, 0.75209, 1.1919", \
            "0.096874, 0.11709, 0.14278, 0.19389, 0.25165, 0.34656, 0.50508, 0.76905, 1.2088", \
            "0.11436, 0.13446, 0.16017, 0.2113, 0.26913, 0.36407, 0.52262, 0.7866, 1.2264", \
            "0.14752, 0.1678, 0.19358, 0.24476, 0.30266, 0.39767, 0.55625, 0.82027, 1.2601", \
            "0.19709, 0.22027, 0.24748, 0.29932, 0.3573, 0.45223, 0.61078, 0.87476, 1.3146", \
            "0.26377, 0.29199, 0.32213, 0.3753, 0.43364, 0.529, 0.68781, 0.95128, 1.3908", \
            "0.34758, 0.38333, 0.41951, 0.47655, 0.53503, 0.62979, 0.78839, 1.0534, 1.4925", \
            "0.44802, 0.49305, 0.5393, 0.60595, 0.66725, 0.7621, 0.9199, 1.1838, 1.6246");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021549, 0.038146, 0.066083, 0.13027, 0.20642, 0.33317, 0.54576, 0.90017, 1.4909", \
            "0.021554, 0.038224, 0.066137, 0.13029, 0.20644, 0.33318, 0.54577, 0.90018, 1.4909", \
            "0.02163, 0.038318, 0.066286, 0.13035, 0.20645, 0.33321, 0.54578, 0.90019, 1.4909", \
            "0.023956, 0.039413, 0.066737, 0.13046, 0.20653, 0.33322, 0.5458, 0.9002, 1.4909", \
            "0.032349, 0.04651, 0.071673, 0.13265, 0.20743, 0.33373, 0.54603, 0.90029, 1.491", \
            "0.046726, 0.060115, 0.082264, 0.13936, 0.21211, 0.33651, 0.54748, 0.90099, 1.4912", \
            "0.069077, 0.083568, 0.10322, 0.15296, 0.22106, 0.34234, 0.55158, 0.9044, 1.4938", \
            "0.10261, 0.11999, 0.14017, 0.18277, 0.24186, 0.35522, 0.55969, 0.90973, 1.4987");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005138, 0.005503, 0.005757, 0.00591, 0.005956, 0.005981, 0.005996, 0.006006, 0.006015", \
            "0.004981, 0.005296, 0.005528, 0.005705, 0.005771, 0.00581, 0.005832, 0.005846, 0.005857", \
            "0.004885, 0.005152, 0.005371, 0.005565, 0.00565, 0.005707, 0.005742, 0.005765, 0.00578", \
            "0.004826, 0.005028, 0.005223, 0.005428, 0.005531, 0.005611, 0.005666, 0.005702, 0.005728", \
            "0.004905, 0.005023, 0.005178, 0.005372, 0.005491, 0.005593, 0.00567, 0.005724, 0.005762", \
            "0.005282, 0.005275, 0.00537, 0.005528, 0.005644, 0.005759, 0.005865, 0.005936, 0.00599", \
            "0.006284, 0.006061, 0.006065, 0.006159, 0.006251, 0.006357, 0.006467, 0.006574, 0.00665", \
            "0.008569, 0.007962, 0.00781, 0.007796, 0.007841, 0.007917, 0.008013, 0.008117, 0.00821");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008463, 0.008882, 0.009148, 0.0093, 0.009349, 0.00938, 0.0094, 0.009416, 0.009431", \
            "0.008322, 0.008692, 0.008951, 0.009127, 0.009189, 0.009228, 0.009254, 0.009272, 0.009289", \
            "0.008238, 0.008555, 0.008809, 0.009011, 0.009092, 0.009146, 0.009182, 0.009207, 0.009228", \
            "0.008185, 0.008425, 0.008661, 0.00889, 0.008996, 0.009072, 0.009125, 0.009161, 0.00919", \
            "0.00827, 0.008406, 0.008599, 0.008829, 0.008959, 0.009062, 0.009136, 0.009189, 0.009229", \
            "0.008653, 0.008637, 0.008758, 0.008956, 0.009091, 0.009215, 0.009321, 0.009392, 0.009445", \
            "0.009651, 0.009394, 0.009401, 0.009527, 0.009643, 0.009768, 0.009888, 0.009994, 0.01007", \
            "0.01189, 0.01126, 0.01108, 0.01108, 0.01115, 0.01125, 0.01136, 0.01147, 0.01158");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00313092;
      rise_capacitance : 0.00313069;
      fall_capacitance : 0.00313092;
    }
  }
}
