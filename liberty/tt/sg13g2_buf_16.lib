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
  cell (sg13g2_buf_16) {
    area : 45.36;
    cell_leakage_power : 1244.98;
    leakage_power () {
      when : "!A&!X";
      value : 1523.45;
    }
    leakage_power () {
      when : "A&X";
      value : 966.507;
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
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.043009, 0.058206, 0.07599, 0.11352, 0.15667, 0.2278, 0.34676, 0.54496, 0.87523", \
            "0.06034, 0.075414, 0.093093, 0.13065, 0.17386, 0.24504, 0.36404, 0.56226, 0.89254", \
            "0.076377, 0.091819, 0.10945, 0.14695, 0.19016, 0.26135, 0.38038, 0.57861, 0.90891", \
            "0.10033, 0.11789, 0.13606, 0.17338, 0.21641, 0.28758, 0.40654, 0.60479, 0.93508", \
            "0.13428, 0.15549, 0.17499, 0.21241, 0.25543, 0.32625, 0.44499, 0.64304, 0.97325", \
            "0.18057, 0.20655, 0.22927, 0.26773, 0.31011, 0.38117, 0.49976, 0.69738, 1.0272", \
            "0.24275, 0.27432, 0.30255, 0.34547, 0.38828, 0.45825, 0.57763, 0.77441, 1.1035", \
            "0.32604, 0.36328, 0.39958, 0.45272, 0.49944, 0.57001, 0.68919, 0.88926, 1.2169");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.010927, 0.025161, 0.048142, 0.10119, 0.16344, 0.26651, 0.43913, 0.72684, 1.2064", \
            "0.011002, 0.025482, 0.048178, 0.10123, 0.16346, 0.26652, 0.43913, 0.72685, 1.2064", \
            "0.012984, 0.026502, 0.048609, 0.10134, 0.16347, 0.26654, 0.43915, 0.72685, 1.2064", \
            "0.017286, 0.03034, 0.050392, 0.10205, 0.16377, 0.26657, 0.43918, 0.72689, 1.2064", \
            "0.024341, 0.036775, 0.056261, 0.10448, 0.1652, 0.26722, 0.43948, 0.72693, 1.2065", \
            "0.035283, 0.049851, 0.066445, 0.11018, 0.16866, 0.26903, 0.44161, 0.72811, 1.2069", \
            "0.052078, 0.067314, 0.085586, 0.12353, 0.17869, 0.27649, 0.44523, 0.73078, 1.2093", \
            "0.078226, 0.095181, 0.11769, 0.1516, 0.20011, 0.29198, 0.45185, 0.74669, 1.2179");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.050164, 0.065443, 0.081295, 0.11214, 0.14676, 0.20353, 0.29833, 0.45615, 0.71908", \
            "0.066683, 0.081838, 0.097674, 0.12858, 0.16323, 0.22003, 0.31484, 0.47267, 0.73562", \
            "0.082754, 0.097926, 0.11382, 0.14475, 0.1794, 0.23623, 0.33106, 0.48891, 0.75185", \
            "0.10697, 0.12401, 0.14065, 0.17179, 0.20635, 0.2631, 0.35789, 0.51571, 0.77866", \
            "0.14031, 0.16035, 0.17829, 0.21027, 0.24505, 0.30182, 0.39625, 0.55391, 0.81672", \
            "0.18364, 0.20776, 0.22872, 0.26229, 0.29715, 0.35379, 0.44829, 0.60569, 0.8679", \
            "0.23798, 0.26702, 0.29217, 0.33046, 0.36684, 0.423, 0.51763, 0.67429, 0.93693", \
            "0.30364, 0.33795, 0.37015, 0.41782, 0.45825, 0.51707, 0.61132, 0.76945, 1.0308");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.012269, 0.023903, 0.040685, 0.079128, 0.12487, 0.20118, 0.32931, 0.54297, 0.89911", \
            "0.012301, 0.024109, 0.040852, 0.079177, 0.1249, 0.20119, 0.32932, 0.54298, 0.89912", \
            "0.013454, 0.024753, 0.041347, 0.079302, 0.12496, 0.20124, 0.32932, 0.54298, 0.89912", \
            "0.017773, 0.028877, 0.04367, 0.080779, 0.12553, 0.20139, 0.32944, 0.54306, 0.89915", \
            "0.024955, 0.03553, 0.050796, 0.084628, 0.128, 0.20311, 0.33025, 0.54328, 0.89923", \
            "0.036092, 0.047859, 0.060669, 0.092098, 0.13406, 0.20824, 0.33335, 0.54479, 0.90006", \
            "0.052921, 0.065245, 0.081155, 0.11013, 0.14539, 0.2139, 0.33861, 0.55043, 0.90272", \
            "0.07877, 0.092599, 0.10849, 0.13565, 0.17271, 0.23361, 0.3509, 0.558, 0.91649");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.04618, 0.05006, 0.0524, 0.05393, 0.05444, 0.05474, 0.0549, 0.05502, 0.05512", \
            "0.04501, 0.04794, 0.04999, 0.05184, 0.05265, 0.05318, 0.05353, 0.05375, 0.05391", \
            "0.045, 0.04717, 0.04898, 0.05088, 0.05185, 0.05257, 0.05306, 0.05338, 0.05361", \
            "0.04621, 0.04733, 0.0487, 0.05049, 0.05155, 0.05244, 0.05311, 0.05358, 0.05391", \
            "0.05024, 0.04952, 0.05045, 0.05176, 0.05277, 0.0538, 0.05459, 0.05523, 0.05569", \
            "0.06017, 0.05618, 0.05612, 0.05697, 0.05772, 0.05863, 0.05954, 0.06032, 0.06094", \
            "0.08147, 0.07237, 0.0711, 0.07057, 0.07103, 0.07168, 0.07249, 0.07333, 0.07407", \
            "0.1248, 0.109, 0.1045, 0.1023, 0.1019, 0.1023, 0.1027, 0.1034, 0.1041");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.06959, 0.07381, 0.07636, 0.07794, 0.07849, 0.07884, 0.07907, 0.07924, 0.07938", \
            "0.0686, 0.07192, 0.07434, 0.07628, 0.07707, 0.0776, 0.07795, 0.0782, 0.07839", \
            "0.06871, 0.07118, 0.07341, 0.07553, 0.0765, 0.0772, 0.07768, 0.07801, 0.07826", \
            "0.07022, 0.07141, 0.0732, 0.07531, 0.07644, 0.07733, 0.07797, 0.07841, 0.07874", \
            "0.07473, 0.07364, 0.07506, 0.07679, 0.07794, 0.07895, 0.07974, 0.08033, 0.08076", \
            "0.08512, 0.08036, 0.08107, 0.08244, 0.08328, 0.0842, 0.08506, 0.08575, 0.08628", \
            "0.1066, 0.09683, 0.0955, 0.09657, 0.09695, 0.09754, 0.09827, 0.09898, 0.09959", \
            "0.1498, 0.134, 0.1288, 0.1278, 0.1283, 0.1284, 0.1284, 0.1294, 0.1298");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0186023;
      rise_capacitance : 0.0186009;
      fall_capacitance : 0.0186023;
    }
  }
}
