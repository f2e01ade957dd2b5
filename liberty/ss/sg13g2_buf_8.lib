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
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 3337.9;
    leakage_power () {
      when : "!A&!X";
      value : 4201.97;
    }
    leakage_power () {
      when : "A&X";
      value : 2473.82;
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
          values ("0.066448, 0.089635, 0.11742, 0.17615, 0.24372, 0.35517, 0.54158, 0.85215, 1.3697", \
            "0.084001, 0.10703, 0.13474, 0.19353, 0.26116, 0.37264, 0.55907, 0.86966, 1.3872", \
            "0.10201, 0.12487, 0.15253, 0.21135, 0.27903, 0.39056, 0.57704, 0.88764, 1.4052", \
            "0.13493, 0.15863, 0.18633, 0.245, 0.3127, 0.42429, 0.61078, 0.92143, 1.439", \
            "0.18368, 0.2117, 0.24058, 0.29894, 0.36618, 0.47754, 0.66399, 0.97462, 1.4922", \
            "0.25131, 0.28683, 0.31872, 0.37779, 0.44465, 0.55568, 0.74167, 1.0518, 1.5691", \
            "0.34175, 0.38733, 0.4264, 0.48953, 0.55577, 0.66529, 0.85101, 1.1607, 1.6774", \
            "0.46135, 0.51816, 0.56915, 0.64241, 0.71251, 0.82171, 1.0063, 1.3139, 1.8298");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.017786, 0.039345, 0.074857, 0.15686, 0.25308, 0.41239, 0.67918, 1.1239, 1.8651", \
            "0.017791, 0.039418, 0.074898, 0.15689, 0.25309, 0.4124, 0.6792, 1.1239, 1.8651", \
            "0.017918, 0.039652, 0.07496, 0.1569, 0.25312, 0.41242, 0.67922, 1.1239, 1.8651", \
            "0.021703, 0.041007, 0.075718, 0.15702, 0.25329, 0.41248, 0.67923, 1.124, 1.8651", \
            "0.030579, 0.048317, 0.080194, 0.15893, 0.25388, 0.41278, 0.67927, 1.124, 1.8651", \
            "0.045073, 0.06266, 0.090533, 0.1646, 0.2576, 0.41497, 0.68053, 1.1242, 1.8653", \
            "0.06739, 0.087459, 0.11236, 0.17904, 0.26793, 0.42203, 0.68497, 1.1273, 1.8668", \
            "0.10154, 0.12521, 0.15152, 0.20834, 0.28631, 0.43207, 0.70039, 1.1346, 1.8718");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.075639, 0.099397, 0.12518, 0.17625, 0.23399, 0.32888, 0.48739, 0.75135, 1.1912", \
            "0.092726, 0.11631, 0.14209, 0.19321, 0.25098, 0.34589, 0.50441, 0.76838, 1.2082", \
            "0.11025, 0.13371, 0.15947, 0.21065, 0.26847, 0.36341, 0.52196, 0.78595, 1.2258", \
            "0.1433, 0.16707, 0.19298, 0.24414, 0.302, 0.397, 0.55558, 0.8196, 1.2594", \
            "0.19255, 0.21986, 0.2475, 0.29934, 0.357, 0.45169, 0.61022, 0.87418, 1.314", \
            "0.25898, 0.29234, 0.32268, 0.37689, 0.43414, 0.52856, 0.68655, 0.94995, 1.3894", \
            "0.34351, 0.38538, 0.42154, 0.47927, 0.53838, 0.63104, 0.78885, 1.0515, 1.4903", \
            "0.44726, 0.49919, 0.54538, 0.61214, 0.67449, 0.77015, 0.9214, 1.1848, 1.6224");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.019692, 0.038303, 0.066183, 0.13029, 0.20641, 0.33314, 0.54572, 0.90014, 1.4909", \
            "0.019693, 0.038402, 0.06625, 0.13032, 0.20643, 0.33315, 0.54573, 0.90014, 1.4909", \
            "0.019746, 0.038575, 0.06631, 0.13037, 0.20644, 0.33318, 0.54575, 0.90015, 1.4909", \
            "0.022373, 0.039776, 0.067035, 0.13069, 0.20651, 0.33319, 0.54575, 0.90017, 1.4909", \
            "0.030985, 0.046967, 0.073019, 0.13298, 0.20788, 0.3337, 0.54599, 0.90024, 1.4909", \
            "0.045445, 0.061061, 0.084146, 0.14293, 0.21305, 0.33698, 0.54742, 0.90094, 1.4912", \
            "0.067798, 0.084553, 0.10461, 0.15645, 0.2253, 0.34679, 0.5522, 0.90476, 1.4936", \
            "0.10156, 0.12107, 0.14189, 0.18534, 0.24771, 0.36118, 0.56483, 0.91532, 1.5001");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0187, 0.02025, 0.02115, 0.02169, 0.02186, 0.02197, 0.02205, 0.02213, 0.02224", \
            "0.01825, 0.0196, 0.02043, 0.02106, 0.02131, 0.02146, 0.02157, 0.02167, 0.02178", \
            "0.018, 0.01914, 0.01992, 0.02062, 0.02093, 0.02115, 0.02131, 0.02143, 0.02156", \
            "0.01793, 0.01875, 0.01945, 0.02018, 0.02057, 0.02087, 0.02109, 0.02127, 0.02143", \
            "0.01838, 0.01878, 0.01938, 0.02007, 0.02048, 0.02084, 0.02115, 0.02138, 0.02159", \
            "0.02001, 0.01973, 0.02008, 0.0207, 0.02111, 0.02148, 0.02184, 0.02214, 0.02241", \
            "0.02409, 0.02261, 0.02258, 0.02295, 0.02329, 0.02364, 0.02403, 0.02439, 0.02472", \
            "0.03297, 0.02952, 0.02885, 0.02879, 0.02897, 0.02923, 0.02958, 0.02992, 0.03029");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.02799, 0.02972, 0.03068, 0.03126, 0.03147, 0.03162, 0.03174, 0.03188, 0.03206", \
            "0.0276, 0.02913, 0.03008, 0.03074, 0.03099, 0.03117, 0.03131, 0.03146, 0.03164", \
            "0.02738, 0.0287, 0.02962, 0.03037, 0.03069, 0.03092, 0.0311, 0.03126, 0.03147", \
            "0.02734, 0.02828, 0.02915, 0.02998, 0.03038, 0.03069, 0.03093, 0.03114, 0.03137", \
            "0.02785, 0.02827, 0.02899, 0.02983, 0.0303, 0.03069, 0.031, 0.03127, 0.03154", \
            "0.02954, 0.02915, 0.02959, 0.03037, 0.03085, 0.03129, 0.03167, 0.03201, 0.03232", \
            "0.03359, 0.03193, 0.03191, 0.03241, 0.03289, 0.03344, 0.03382, 0.03418, 0.03454", \
            "0.04223, 0.03874, 0.03795, 0.03792, 0.03822, 0.03867, 0.03916, 0.03955, 0.03994");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00911469;
      rise_capacitance : 0.00911393;
      fall_capacitance : 0.00911469;
    }
  }
}
