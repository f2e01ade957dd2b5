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
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 162.377;
    leakage_power () {
      when : "!A&!X";
      value : 194.59;
    }
    leakage_power () {
      when : "A&X";
      value : 130.164;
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
          values ("0.048192, 0.061215, 0.079136, 0.11675, 0.15992, 0.23107, 0.35004, 0.54824, 0.87851", \
            "0.06541, 0.078293, 0.09615, 0.13379, 0.17703, 0.24823, 0.36724, 0.56546, 0.89575", \
            "0.081952, 0.094917, 0.11269, 0.1503, 0.19356, 0.26479, 0.38383, 0.58207, 0.91237", \
            "0.10717, 0.12176, 0.13996, 0.1776, 0.22065, 0.29185, 0.41088, 0.60913, 0.93944", \
            "0.14304, 0.16061, 0.1801, 0.2179, 0.261, 0.33191, 0.45061, 0.64875, 0.979", \
            "0.19195, 0.21389, 0.23662, 0.2753, 0.31826, 0.38888, 0.50752, 0.70511, 1.0349", \
            "0.25781, 0.28485, 0.31342, 0.35629, 0.3994, 0.47001, 0.58801, 0.78526, 1.1143", \
            "0.34693, 0.37929, 0.41601, 0.46908, 0.51566, 0.58681, 0.70595, 0.90277, 1.2325");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013119, 0.02575, 0.048676, 0.10167, 0.1639, 0.26697, 0.43958, 0.7273, 1.2068", \
            "0.013181, 0.025914, 0.048776, 0.10171, 0.16391, 0.26697, 0.43959, 0.7273, 1.2068", \
            "0.014635, 0.026374, 0.049044, 0.10181, 0.16396, 0.26701, 0.43961, 0.72732, 1.2068", \
            "0.018991, 0.029748, 0.050697, 0.10236, 0.16425, 0.26714, 0.43968, 0.72736, 1.2069", \
            "0.026198, 0.036524, 0.055032, 0.10435, 0.16561, 0.26788, 0.43986, 0.72749, 1.207", \
            "0.037219, 0.048492, 0.064818, 0.10917, 0.16807, 0.26932, 0.44196, 0.72867, 1.2073", \
            "0.053851, 0.066943, 0.083246, 0.12131, 0.17534, 0.27344, 0.44447, 0.73106, 1.2098", \
            "0.079592, 0.094457, 0.11392, 0.14862, 0.19507, 0.28601, 0.45087, 0.7365, 1.2121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.054003, 0.066827, 0.082709, 0.11359, 0.14821, 0.20499, 0.29978, 0.4576, 0.72054", \
            "0.070435, 0.083127, 0.099003, 0.12994, 0.1646, 0.22141, 0.31623, 0.47406, 0.73701", \
            "0.086566, 0.099245, 0.11516, 0.14614, 0.18081, 0.23766, 0.3325, 0.49035, 0.7533", \
            "0.11125, 0.12535, 0.142, 0.1734, 0.20805, 0.26485, 0.35967, 0.51751, 0.78046", \
            "0.14506, 0.16164, 0.1797, 0.21197, 0.24711, 0.30427, 0.39874, 0.55644, 0.81928", \
            "0.18853, 0.20878, 0.22975, 0.26375, 0.29905, 0.35622, 0.45173, 0.60936, 0.87179", \
            "0.242, 0.26677, 0.29274, 0.3311, 0.36757, 0.4247, 0.51969, 0.6788, 0.93904", \
            "0.30466, 0.33441, 0.36755, 0.41499, 0.4558, 0.51508, 0.61072, 0.76936, 1.0326");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013828, 0.023994, 0.040802, 0.079263, 0.125, 0.20131, 0.32944, 0.5431, 0.89925", \
            "0.013859, 0.024158, 0.040955, 0.07932, 0.12501, 0.20133, 0.32945, 0.54311, 0.89925", \
            "0.014773, 0.02457, 0.041155, 0.079367, 0.12512, 0.20137, 0.32947, 0.54313, 0.89926", \
            "0.019032, 0.028082, 0.043629, 0.080655, 0.12567, 0.20156, 0.32956, 0.54318, 0.89929", \
            "0.026172, 0.034826, 0.048964, 0.084462, 0.12843, 0.20335, 0.3304, 0.5434, 0.89939", \
            "0.037266, 0.046384, 0.059142, 0.090709, 0.13292, 0.207, 0.33344, 0.54569, 0.90002", \
            "0.053961, 0.064369, 0.077046, 0.10484, 0.14288, 0.2127, 0.33761, 0.54935, 0.90335", \
            "0.079567, 0.091489, 0.10646, 0.13255, 0.16552, 0.22873, 0.34759, 0.55642, 0.91061");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006414, 0.006866, 0.007204, 0.007427, 0.007499, 0.007538, 0.007558, 0.007569, 0.007576", \
            "0.006182, 0.006525, 0.006822, 0.007084, 0.007198, 0.007273, 0.007317, 0.007343, 0.007359", \
            "0.006125, 0.006384, 0.006649, 0.006924, 0.007061, 0.007163, 0.007229, 0.007271, 0.007296", \
            "0.00622, 0.006367, 0.006579, 0.006849, 0.007003, 0.007128, 0.00722, 0.007283, 0.007322", \
            "0.006662, 0.006648, 0.006778, 0.007, 0.007162, 0.007312, 0.007425, 0.00751, 0.007568", \
            "0.007853, 0.007561, 0.007569, 0.007704, 0.007835, 0.007991, 0.008148, 0.008243, 0.008317", \
            "0.01058, 0.009806, 0.009621, 0.009613, 0.009682, 0.009797, 0.009942, 0.0101, 0.01018", \
            "0.01637, 0.01488, 0.01432, 0.01407, 0.01403, 0.01406, 0.01415, 0.01428, 0.01437");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01074, 0.01125, 0.01161, 0.01183, 0.0119, 0.01194, 0.01197, 0.01199, 0.012", \
            "0.01054, 0.01094, 0.01128, 0.01155, 0.01166, 0.01173, 0.01177, 0.0118, 0.01182", \
            "0.0105, 0.01081, 0.01113, 0.01143, 0.01156, 0.01165, 0.01172, 0.01176, 0.01178", \
            "0.01062, 0.0108, 0.01107, 0.01138, 0.01154, 0.01166, 0.01174, 0.0118, 0.01184", \
            "0.0111, 0.01108, 0.01126, 0.01154, 0.01172, 0.01188, 0.01199, 0.01206, 0.01211", \
            "0.01236, 0.01201, 0.01205, 0.01224, 0.0124, 0.01257, 0.01272, 0.01282, 0.01289", \
            "0.01514, 0.01429, 0.01409, 0.01413, 0.01424, 0.01438, 0.01454, 0.01471, 0.01478", \
            "0.02095, 0.01943, 0.01879, 0.01856, 0.01855, 0.01862, 0.01874, 0.01888, 0.01909");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00330013;
      rise_capacitance : 0.00329993;
      fall_capacitance : 0.00330013;
    }
  }
}
