/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a221oi_1) {
    area : 14.5152;
    cell_leakage_power : 94.2729;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&!C1&Y";
      value : 135.02;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&C1&!Y";
      value : 138.829;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&!C1&Y";
      value : 128.499;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&C1&!Y";
      value : 117.646;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&!C1&Y";
      value : 126.148;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&C1&!Y";
      value : 117.646;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&!C1&!Y";
      value : 131.105;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&C1&!Y";
      value : 64.5802;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&!C1&Y";
      value : 128.499;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&C1&!Y";
      value : 117.645;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&!C1&Y";
      value : 121.977;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&C1&!Y";
      value : 96.4614;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&!C1&Y";
      value : 119.627;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&C1&!Y";
      value : 96.4614;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&!C1&!Y";
      value : 109.921;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&C1&!Y";
      value : 43.3966;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&!C1&Y";
      value : 126.149;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&C1&!Y";
      value : 117.645;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&!C1&Y";
      value : 119.626;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&C1&!Y";
      value : 96.4614;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&!C1&Y";
      value : 117.276;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&C1&!Y";
      value : 96.4613;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&!C1&!Y";
      value : 109.921;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&C1&!Y";
      value : 43.3967;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&!C1&!Y";
      value : 87.6003;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&C1&!Y";
      value : 35.5529;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&!C1&!Y";
      value : 86.7534;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&C1&!Y";
      value : 29.5626;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&!C1&!Y";
      value : 86.7534;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&C1&!Y";
      value : 29.5626;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&!C1&!Y";
      value : 26.4998;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&C1&!Y";
      value : 14.0542;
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
      function : "!((A1&A2)|(B1&B2)|C1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10928, 0.13698, 0.19075, 0.30879, 0.44534, 0.67068, 1.0476, 1.6756, 2.7219", \
            "0.1232, 0.15106, 0.20526, 0.32393, 0.46084, 0.68647, 1.0636, 1.6917, 2.7382", \
            "0.13608, 0.1638, 0.218, 0.33691, 0.47405, 0.69988, 1.0772, 1.7054, 2.7519", \
            "0.15875, 0.18632, 0.2403, 0.35921, 0.49654, 0.72266, 1.1002, 1.7286, 2.7753", \
            "0.19127, 0.22266, 0.27992, 0.39866, 0.53597, 0.76225, 1.1401, 1.7688, 2.8158", \
            "0.23083, 0.26979, 0.33781, 0.47011, 0.60974, 0.83599, 1.214, 1.843, 2.8903", \
            "0.27008, 0.3237, 0.41279, 0.57493, 0.73736, 0.97987, 1.3593, 1.9883, 3.0358", \
            "0.30651, 0.382, 0.50467, 0.71781, 0.92037, 1.2096, 1.6369, 2.2815, 3.3282");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070179, 0.10675, 0.1794, 0.34097, 0.52872, 0.83898, 1.3583, 2.2235, 3.6654", \
            "0.070219, 0.10676, 0.17941, 0.34098, 0.52872, 0.83899, 1.3583, 2.2235, 3.6654", \
            "0.070295, 0.10679, 0.17942, 0.341, 0.52873, 0.839, 1.3583, 2.2235, 3.6654", \
            "0.072904, 0.10796, 0.17953, 0.341, 0.52877, 0.83905, 1.3583, 2.2235, 3.6654", \
            "0.086681, 0.12069, 0.18746, 0.34289, 0.52877, 0.83902, 1.3584, 2.2236, 3.6655", \
            "0.11559, 0.1519, 0.22058, 0.36609, 0.54165, 0.84211, 1.3584, 2.2236, 3.6655", \
            "0.17879, 0.21818, 0.29103, 0.44167, 0.60859, 0.88609, 1.3765, 2.2246, 3.6658", \
            "0.30415, 0.34801, 0.42816, 0.58905, 0.76399, 1.0413, 1.4938, 2.2884, 3.6788");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048433, 0.063601, 0.091396, 0.14945, 0.21484, 0.32137, 0.49826, 0.79176, 1.2799", \
            "0.063277, 0.078339, 0.10618, 0.16433, 0.22978, 0.33636, 0.51327, 0.80679, 1.2949", \
            "0.079729, 0.093898, 0.12145, 0.17961, 0.24509, 0.3517, 0.52864, 0.82218, 1.3103", \
            "0.10739, 0.12476, 0.15275, 0.21039, 0.27584, 0.38242, 0.55938, 0.85294, 1.3411", \
            "0.14745, 0.17101, 0.20896, 0.27351, 0.33837, 0.44477, 0.62151, 0.91499, 1.4031", \
            "0.20259, 0.23503, 0.288, 0.37849, 0.46051, 0.57112, 0.74726, 1.0402, 1.5278", \
            "0.27621, 0.32066, 0.39433, 0.52233, 0.63927, 0.79434, 0.99977, 1.2926, 1.7789", \
            "0.37353, 0.43393, 0.53517, 0.71378, 0.87954, 1.1018, 1.3963, 1.779, 2.2856");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057012, 0.073129, 0.10548, 0.17792, 0.26239, 0.40219, 0.63626, 1.0262, 1.676", \
            "0.055946, 0.072068, 0.1052, 0.17791, 0.26241, 0.4022, 0.63627, 1.0262, 1.676", \
            "0.060063, 0.074205, 0.10505, 0.17786, 0.26244, 0.4022, 0.63628, 1.0263, 1.676", \
            "0.075933, 0.087027, 0.11278, 0.1789, 0.26244, 0.40231, 0.63634, 1.0263, 1.676", \
            "0.10747, 0.12113, 0.14493, 0.19841, 0.27109, 0.40312, 0.63656, 1.0263, 1.6761", \
            "0.15886, 0.17807, 0.21015, 0.26736, 0.32553, 0.43519, 0.64487, 1.0268, 1.6762", \
            "0.23887, 0.26721, 0.31365, 0.39332, 0.46658, 0.56747, 0.73458, 1.0632, 1.6782", \
            "0.36276, 0.40497, 0.47364, 0.58997, 0.69461, 0.8331, 1.0194, 1.2864, 1.797");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01112, 0.01119, 0.01125, 0.0113, 0.01127, 0.01097, 0.009902, 0.00895, 0.007048", \
            "0.01092, 0.011, 0.01111, 0.01121, 0.01121, 0.01095, 0.009923, 0.008967, 0.007086", \
            "0.01083, 0.0109, 0.01101, 0.01113, 0.01115, 0.01093, 0.009942, 0.008978, 0.007118", \
            "0.01076, 0.01081, 0.0109, 0.01102, 0.01107, 0.01089, 0.009985, 0.009001, 0.007186", \
            "0.01071, 0.01074, 0.0108, 0.0109, 0.01096, 0.01085, 0.01008, 0.009055, 0.00733", \
            "0.01075, 0.01076, 0.01078, 0.01084, 0.01088, 0.01083, 0.01027, 0.009166, 0.00761", \
            "0.01139, 0.01129, 0.01118, 0.0111, 0.01106, 0.01101, 0.01066, 0.009428, 0.008142", \
            "0.01432, 0.01392, 0.0134, 0.01279, 0.01243, 0.0121, 0.01172, 0.01075, 0.009228");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003827, 0.003844, 0.003866, 0.003896, 0.003921, 0.003951, 0.003985, 0.004023, 0.004064", \
            "0.003631, 0.003672, 0.00372, 0.003776, 0.003812, 0.00385, 0.003889, 0.003931, 0.003973", \
            "0.003534, 0.003579, 0.00364, 0.003714, 0.003761, 0.003806, 0.003852, 0.003898, 0.003943", \
            "0.003485, 0.003515, 0.003569, 0.00365, 0.003706, 0.003762, 0.003816, 0.003867, 0.003916", \
            "0.003632, 0.003615, 0.003614, 0.00365, 0.003692, 0.003743, 0.003797, 0.00385, 0.0039", \
            "0.004264, 0.004168, 0.004048, 0.00393, 0.003884, 0.003866, 0.003873, 0.003896, 0.003927", \
            "0.005963, 0.005752, 0.00544, 0.005019, 0.00475, 0.004513, 0.004329, 0.004204, 0.004131", \
            "0.009928, 0.009567, 0.008983, 0.008074, 0.007386, 0.006669, 0.005993, 0.005422, 0.004982");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12334, 0.15072, 0.20428, 0.32226, 0.45884, 0.68423, 1.0612, 1.6892, 2.7356", \
            "0.13825, 0.16579, 0.21959, 0.33784, 0.47458, 0.70008, 1.0771, 1.7052, 2.7517", \
            "0.15151, 0.17905, 0.23291, 0.35131, 0.48814, 0.71374, 1.0909, 1.719, 2.7655", \
            "0.17452, 0.202, 0.25582, 0.37429, 0.51124, 0.73698, 1.1142, 1.7424, 2.789", \
            "0.20978, 0.2401, 0.29602, 0.41446, 0.55145, 0.77729, 1.1547, 1.783, 2.8297", \
            "0.25457, 0.29136, 0.35712, 0.48718, 0.6259, 0.85183, 1.2294, 1.8579, 2.9047", \
            "0.30359, 0.35305, 0.4377, 0.59566, 0.75597, 0.99671, 1.3755, 2.004, 3.0509", \
            "0.35648, 0.42501, 0.53991, 0.74533, 0.94395, 1.2301, 1.6549, 2.298, 3.3441");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.083256, 0.12016, 0.19317, 0.35513, 0.54315, 0.8537, 1.3733, 2.2388, 3.681", \
            "0.083267, 0.12016, 0.19318, 0.35515, 0.54316, 0.8537, 1.3733, 2.2388, 3.681", \
            "0.083301, 0.12017, 0.19318, 0.35515, 0.54317, 0.85371, 1.3733, 2.2388, 3.681", \
            "0.084981, 0.12079, 0.19323, 0.35516, 0.5432, 0.85373, 1.3733, 2.2389, 3.681", \
            "0.097598, 0.13172, 0.19999, 0.35664, 0.54318, 0.85376, 1.3734, 2.2389, 3.6811", \
            "0.12625, 0.16274, 0.23154, 0.37836, 0.55509, 0.85649, 1.3734, 2.2391, 3.6812", \
            "0.18804, 0.22799, 0.30132, 0.45241, 0.61959, 0.89902, 1.3907, 2.2399, 3.6813", \
            "0.30601, 0.35256, 0.43519, 0.59837, 0.77426, 1.0522, 1.5063, 2.3023, 3.6939");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.053644, 0.068769, 0.096525, 0.15455, 0.21993, 0.32646, 0.50334, 0.79685, 1.2849", \
            "0.068629, 0.083753, 0.11156, 0.16965, 0.23506, 0.34161, 0.51851, 0.81202, 1.3001", \
            "0.0834, 0.098106, 0.12584, 0.184, 0.24945, 0.35604, 0.53295, 0.82648, 1.3146", \
            "0.10936, 0.12593, 0.15418, 0.21229, 0.27784, 0.38448, 0.56146, 0.85503, 1.3432", \
            "0.14899, 0.17017, 0.20528, 0.26895, 0.33471, 0.44157, 0.61864, 0.91231, 1.4005", \
            "0.20468, 0.23401, 0.2818, 0.36484, 0.44354, 0.55569, 0.73328, 1.0271, 1.5154", \
            "0.27918, 0.3206, 0.38848, 0.50497, 0.61154, 0.75639, 0.95877, 1.2564, 1.7452", \
            "0.37989, 0.43723, 0.53265, 0.6986, 0.85031, 1.0524, 1.3231, 1.6896, 2.2036");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.056697, 0.072912, 0.10537, 0.17789, 0.26238, 0.40219, 0.63626, 1.0262, 1.676", \
            "0.056136, 0.072505, 0.10527, 0.1779, 0.2624, 0.4022, 0.63627, 1.0262, 1.676", \
            "0.058098, 0.073376, 0.10515, 0.17791, 0.26242, 0.40223, 0.63628, 1.0262, 1.676", \
            "0.067859, 0.081022, 0.10974, 0.17867, 0.26245, 0.40228, 0.63632, 1.0263, 1.676", \
            "0.091401, 0.10522, 0.13154, 0.19179, 0.26865, 0.40322, 0.63658, 1.0263, 1.6761", \
            "0.13541, 0.1519, 0.1817, 0.2415, 0.30756, 0.42658, 0.64337, 1.0267, 1.6763", \
            "0.21005, 0.23248, 0.27084, 0.34182, 0.41389, 0.52391, 0.70963, 1.0554, 1.6793", \
            "0.32557, 0.35953, 0.41556, 0.51247, 0.60325, 0.7316, 0.92255, 1.2215, 1.77");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01334, 0.01336, 0.01338, 0.0134, 0.01334, 0.01302, 0.01193, 0.01103, 0.009123", \
            "0.01328, 0.01331, 0.01335, 0.01339, 0.01335, 0.01305, 0.01199, 0.01108, 0.009188", \
            "0.01323, 0.01327, 0.01331, 0.01336, 0.01334, 0.01306, 0.01203, 0.0111, 0.009233", \
            "0.01319, 0.01322, 0.01326, 0.01332, 0.01331, 0.01308, 0.01211, 0.01115, 0.009319", \
            "0.01316, 0.01318, 0.01322, 0.01327, 0.01328, 0.01311, 0.01227, 0.01125, 0.009494", \
            "0.0132, 0.0132, 0.01322, 0.01326, 0.01328, 0.01318, 0.01255, 0.01143, 0.009824", \
            "0.01376, 0.01369, 0.01362, 0.01354, 0.0135, 0.01342, 0.01303, 0.01177, 0.01043", \
            "0.01643, 0.01616, 0.01576, 0.01524, 0.01489, 0.01456, 0.01417, 0.01315, 0.01161");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003933, 0.003943, 0.003959, 0.003985, 0.004009, 0.004038, 0.004071, 0.004109, 0.004149", \
            "0.003793, 0.003816, 0.003846, 0.003884, 0.003913, 0.003945, 0.003981, 0.00402, 0.004061", \
            "0.003713, 0.003744, 0.003785, 0.003837, 0.003872, 0.003909, 0.003948, 0.00399, 0.004032", \
            "0.003632, 0.003664, 0.003713, 0.003779, 0.003825, 0.00387, 0.003916, 0.003962, 0.004008", \
            "0.003627, 0.003643, 0.003677, 0.003737, 0.003785, 0.003837, 0.00389, 0.00394, 0.00399", \
            "0.003931, 0.003899, 0.003867, 0.003852, 0.00386, 0.003883, 0.003916, 0.003956, 0.003997", \
            "0.005164, 0.005019, 0.004818, 0.00457, 0.004424, 0.004302, 0.004212, 0.004158, 0.004132", \
            "0.008566, 0.008247, 0.007746, 0.007008, 0.006479, 0.005953, 0.005473, 0.005078, 0.004777");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.095058, 0.12276, 0.17652, 0.29456, 0.43111, 0.65646, 1.0334, 1.6613, 2.7077", \
            "0.10697, 0.13482, 0.18902, 0.30768, 0.44459, 0.67022, 1.0474, 1.6754, 2.7219", \
            "0.11891, 0.14664, 0.20083, 0.31972, 0.45685, 0.68268, 1.06, 1.6882, 2.7347", \
            "0.14112, 0.16938, 0.2234, 0.34233, 0.47965, 0.70573, 1.0833, 1.7117, 2.7584", \
            "0.17204, 0.20732, 0.26805, 0.3875, 0.52488, 0.75119, 1.129, 1.7577, 2.8047", \
            "0.21104, 0.25831, 0.33606, 0.47603, 0.61654, 0.84295, 1.221, 1.8499, 2.8972", \
            "0.25956, 0.32334, 0.42773, 0.60977, 0.78206, 1.0279, 1.4067, 2.0356, 3.0829", \
            "0.32984, 0.41377, 0.55157, 0.79268, 1.0186, 1.3297, 1.7686, 2.4107, 3.4574");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070173, 0.10674, 0.1794, 0.34097, 0.52872, 0.83898, 1.3583, 2.2235, 3.6654", \
            "0.070214, 0.10676, 0.17942, 0.34098, 0.52873, 0.83899, 1.3583, 2.2235, 3.6654", \
            "0.070547, 0.10685, 0.17943, 0.34098, 0.52874, 0.839, 1.3583, 2.2235, 3.6654", \
            "0.07791, 0.11115, 0.18021, 0.34098, 0.52873, 0.83905, 1.3583, 2.2235, 3.6654", \
            "0.1004, 0.13359, 0.19509, 0.34496, 0.52881, 0.83907, 1.3584, 2.2236, 3.6654", \
            "0.14192, 0.17888, 0.2447, 0.37958, 0.54745, 0.84285, 1.3583, 2.2236, 3.6655", \
            "0.21352, 0.25771, 0.33467, 0.48189, 0.63721, 0.90005, 1.3786, 2.2238, 3.6656", \
            "0.32401, 0.38078, 0.47752, 0.65631, 0.83474, 1.1007, 1.5266, 2.2961, 3.6751");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042516, 0.055956, 0.08157, 0.1372, 0.20125, 0.30672, 0.48291, 0.77616, 1.2645", \
            "0.057061, 0.070673, 0.096557, 0.15243, 0.2166, 0.32215, 0.49839, 0.79169, 1.28", \
            "0.071813, 0.085903, 0.11179, 0.16776, 0.232, 0.33761, 0.51389, 0.80721, 1.2956", \
            "0.094001, 0.11292, 0.14255, 0.19854, 0.26279, 0.36838, 0.5447, 0.83806, 1.3264", \
            "0.12512, 0.15139, 0.19266, 0.26071, 0.32525, 0.43073, 0.60689, 0.90015, 1.3885", \
            "0.16679, 0.2034, 0.2617, 0.3584, 0.444, 0.55693, 0.73256, 1.0253, 1.5132", \
            "0.22078, 0.27142, 0.35304, 0.49063, 0.6135, 0.77393, 0.9838, 1.2776, 1.7642", \
            "0.28895, 0.3583, 0.4713, 0.66425, 0.8391, 1.0699, 1.372, 1.7608, 2.2705");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044449, 0.060504, 0.092765, 0.16517, 0.24962, 0.38933, 0.62322, 1.0129, 1.6624", \
            "0.045373, 0.060577, 0.092806, 0.16521, 0.24964, 0.38933, 0.62322, 1.0129, 1.6624", \
            "0.051583, 0.064504, 0.09369, 0.16525, 0.24969, 0.38935, 0.62324, 1.013, 1.6624", \
            "0.069258, 0.08024, 0.10394, 0.16755, 0.24976, 0.38946, 0.6233, 1.013, 1.6624", \
            "0.10026, 0.11455, 0.13894, 0.19007, 0.26047, 0.39071, 0.62333, 1.0131, 1.6624", \
            "0.15, 0.17023, 0.20346, 0.26159, 0.31894, 0.42588, 0.63301, 1.0133, 1.6627", \
            "0.22772, 0.25733, 0.30535, 0.38671, 0.46073, 0.56197, 0.72648, 1.052, 1.6653", \
            "0.35028, 0.39394, 0.46428, 0.58234, 0.68794, 0.82715, 1.0137, 1.2792, 1.7869");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008137, 0.008207, 0.008272, 0.00832, 0.008289, 0.008001, 0.006956, 0.005302, 0.003419", \
            "0.007938, 0.008021, 0.008125, 0.008229, 0.008232, 0.007983, 0.006981, 0.005321, 0.00346", \
            "0.007851, 0.007923, 0.008027, 0.008151, 0.008178, 0.007961, 0.007, 0.005332, 0.003494", \
            "0.007778, 0.00783, 0.007915, 0.008042, 0.008092, 0.007924, 0.00704, 0.005355, 0.003564", \
            "0.007757, 0.007785, 0.007837, 0.007931, 0.007989, 0.00788, 0.007124, 0.005404, 0.0037", \
            "0.007984, 0.007954, 0.007936, 0.007947, 0.007968, 0.007897, 0.007312, 0.005521, 0.003971", \
            "0.009159, 0.008961, 0.008735, 0.008505, 0.008382, 0.008241, 0.007798, 0.006224, 0.004529", \
            "0.01265, 0.01217, 0.01152, 0.01072, 0.01021, 0.009717, 0.009154, 0.007949, 0.005759");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002512, 0.002554, 0.002589, 0.002618, 0.002634, 0.00265, 0.002666, 0.002682, 0.0027", \
            "0.002303, 0.002387, 0.002477, 0.002558, 0.002597, 0.002629, 0.002657, 0.00268, 0.002702", \
            "0.002204, 0.002287, 0.002393, 0.002503, 0.002559, 0.002605, 0.002642, 0.002672, 0.002698", \
            "0.002168, 0.00222, 0.00231, 0.002431, 0.002503, 0.002566, 0.002616, 0.002656, 0.002689", \
            "0.002355, 0.002335, 0.002345, 0.00241, 0.002471, 0.002535, 0.002593, 0.00264, 0.002679", \
            "0.00308, 0.002942, 0.002779, 0.002661, 0.002628, 0.002627, 0.002645, 0.002672, 0.002698", \
            "0.004916, 0.004641, 0.004253, 0.003757, 0.003454, 0.003209, 0.003045, 0.002937, 0.002873", \
            "0.008994, 0.008559, 0.00788, 0.00686, 0.006112, 0.005352, 0.00465, 0.004067, 0.003645");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10911, 0.1365, 0.19006, 0.30804, 0.44462, 0.67001, 1.047, 1.675, 2.7214", \
            "0.12202, 0.14956, 0.20335, 0.3216, 0.45832, 0.68383, 1.0609, 1.6889, 2.7354", \
            "0.13435, 0.16188, 0.21573, 0.33412, 0.47094, 0.69654, 1.0737, 1.7018, 2.7483", \
            "0.15753, 0.18509, 0.23893, 0.35741, 0.49434, 0.72005, 1.0973, 1.7255, 2.772", \
            "0.19322, 0.22623, 0.28459, 0.4033, 0.54035, 0.76621, 1.1436, 1.7719, 2.8186", \
            "0.24038, 0.28371, 0.35725, 0.49342, 0.6327, 0.85876, 1.2363, 1.8648, 2.9115", \
            "0.3004, 0.35865, 0.45679, 0.63236, 0.80134, 1.0446, 1.4228, 2.0513, 3.098", \
            "0.38723, 0.46354, 0.59262, 0.82435, 1.0448, 1.3514, 1.7868, 2.4271, 3.4734");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.083252, 0.12016, 0.19316, 0.35513, 0.54315, 0.8537, 1.3733, 2.2388, 3.681", \
            "0.083265, 0.12016, 0.19318, 0.35514, 0.54316, 0.8537, 1.3733, 2.2388, 3.681", \
            "0.08341, 0.1202, 0.19318, 0.35516, 0.54316, 0.85371, 1.3733, 2.2388, 3.681", \
            "0.088732, 0.12318, 0.19352, 0.35516, 0.54319, 0.85375, 1.3733, 2.2389, 3.681", \
            "0.11009, 0.14268, 0.2064, 0.35834, 0.5432, 0.85379, 1.3733, 2.2389, 3.6811", \
            "0.15189, 0.18837, 0.25402, 0.39062, 0.5603, 0.85703, 1.3734, 2.2391, 3.6812", \
            "0.22308, 0.26747, 0.34419, 0.49118, 0.64694, 0.91221, 1.3926, 2.2391, 3.6814", \
            "0.32943, 0.38769, 0.48596, 0.66551, 0.84401, 1.1102, 1.5379, 2.3096, 3.6903");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04792, 0.061248, 0.086778, 0.14234, 0.20637, 0.31183, 0.488, 0.78125, 1.2696", \
            "0.062684, 0.07624, 0.10201, 0.15779, 0.22191, 0.32743, 0.50364, 0.79692, 1.2853", \
            "0.076402, 0.090275, 0.11621, 0.17217, 0.23636, 0.34194, 0.51821, 0.81152, 1.2999", \
            "0.098426, 0.11542, 0.14396, 0.20035, 0.26473, 0.37041, 0.54678, 0.84014, 1.3285", \
            "0.13073, 0.15367, 0.19067, 0.256, 0.32143, 0.42745, 0.604, 0.89744, 1.3859", \
            "0.17382, 0.20688, 0.25906, 0.3466, 0.42756, 0.54127, 0.71843, 1.0122, 1.5008", \
            "0.22886, 0.27645, 0.35201, 0.47706, 0.58846, 0.73724, 0.94261, 1.2413, 1.7305", \
            "0.30044, 0.36691, 0.47416, 0.65416, 0.81435, 1.0239, 1.3008, 1.6717, 2.1885");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044433, 0.060499, 0.09276, 0.16517, 0.24962, 0.38933, 0.62322, 1.0129, 1.6624", \
            "0.04461, 0.060482, 0.092785, 0.1652, 0.24965, 0.38934, 0.62322, 1.0129, 1.6624", \
            "0.047831, 0.062423, 0.093193, 0.16522, 0.24965, 0.38937, 0.62323, 1.013, 1.6624", \
            "0.059317, 0.072167, 0.099512, 0.1667, 0.24977, 0.38944, 0.6233, 1.013, 1.6624", \
            "0.083448, 0.097451, 0.12371, 0.18207, 0.25743, 0.39066, 0.6234, 1.0131, 1.6624", \
            "0.12773, 0.14459, 0.17463, 0.23413, 0.2992, 0.41612, 0.63133, 1.0133, 1.6628", \
            "0.20182, 0.22482, 0.26381, 0.33514, 0.40699, 0.5165, 0.69983, 1.044, 1.6658", \
            "0.316, 0.35098, 0.40816, 0.50598, 0.5969, 0.72498, 0.91536, 1.2127, 1.759");
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01036, 0.01038, 0.0104, 0.01042, 0.01037, 0.01006, 0.008986, 0.00738, 0.005496", \
            "0.0103, 0.01033, 0.01037, 0.01041, 0.01038, 0.01009, 0.009052, 0.00743, 0.005564", \
            "0.01025, 0.01029, 0.01033, 0.01038, 0.01036, 0.0101, 0.009094, 0.007458, 0.00561", \
            "0.01021, 0.01024, 0.01028, 0.01034, 0.01034, 0.01011, 0.009171, 0.007507, 0.005698", \
            "0.0102, 0.01022, 0.01025, 0.0103, 0.01031, 0.01014, 0.009315, 0.007597, 0.005864", \
            "0.0104, 0.01038, 0.01036, 0.01036, 0.01036, 0.01024, 0.009586, 0.00778, 0.006183", \
            "0.01148, 0.01133, 0.01115, 0.01093, 0.01081, 0.01065, 0.01016, 0.008515, 0.006815", \
            "0.01476, 0.01441, 0.01389, 0.01317, 0.01267, 0.01218, 0.0116, 0.01034, 0.008137");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002651, 0.002674, 0.002695, 0.002714, 0.002726, 0.002739, 0.002753, 0.002769, 0.002786", \
            "0.002484, 0.002548, 0.002614, 0.002673, 0.002702, 0.002727, 0.00275, 0.002771, 0.002791", \
            "0.002371, 0.002448, 0.002537, 0.002625, 0.00267, 0.002707, 0.002738, 0.002764, 0.002788", \
            "0.002264, 0.002332, 0.00243, 0.002546, 0.002612, 0.002668, 0.002713, 0.002749, 0.002779", \
            "0.002268, 0.002299, 0.002363, 0.002469, 0.002545, 0.002616, 0.002677, 0.002726, 0.002764", \
            "0.002633, 0.002589, 0.002553, 0.002554, 0.002583, 0.002628, 0.002678, 0.002725, 0.002763", \
            "0.004037, 0.003835, 0.00357, 0.003265, 0.003105, 0.002996, 0.002926, 0.002889, 0.002872", \
            "0.007607, 0.007213, 0.006617, 0.005769, 0.005184, 0.004618, 0.004117, 0.003723, 0.003451");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.083083, 0.11106, 0.1653, 0.28393, 0.42081, 0.64642, 1.0235, 1.6516, 2.6981", \
            "0.093502, 0.12141, 0.17585, 0.29499, 0.43228, 0.65824, 1.0357, 1.6639, 2.7106", \
            "0.10594, 0.13355, 0.18774, 0.30686, 0.44425, 0.67041, 1.048, 1.6765, 2.7232", \
            "0.13242, 0.15949, 0.213, 0.33157, 0.46883, 0.69501, 1.0728, 1.7014, 2.7483", \
            "0.17151, 0.20712, 0.26646, 0.38355, 0.52005, 0.74573, 1.1232, 1.7519, 2.7989", \
            "0.22359, 0.27101, 0.35035, 0.49008, 0.62649, 0.8505, 1.2267, 1.8545, 2.901", \
            "0.2936, 0.35542, 0.46063, 0.64877, 0.82502, 1.0661, 1.439, 2.0638, 3.1081", \
            "0.39066, 0.4708, 0.60763, 0.85621, 1.0937, 1.4195, 1.8642, 2.4925, 3.5305");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.083011, 0.12008, 0.19316, 0.35513, 0.54315, 0.8537, 1.3733, 2.2388, 3.681", \
            "0.082377, 0.11988, 0.19315, 0.35515, 0.54315, 0.8537, 1.3733, 2.2388, 3.681", \
            "0.083009, 0.11902, 0.19302, 0.35516, 0.54317, 0.85372, 1.3733, 2.2388, 3.681", \
            "0.094338, 0.12619, 0.19388, 0.35511, 0.5432, 0.85371, 1.3733, 2.2389, 3.681", \
            "0.12171, 0.15621, 0.2146, 0.35962, 0.54288, 0.85378, 1.3734, 2.2389, 3.6811", \
            "0.16347, 0.20639, 0.27651, 0.40622, 0.56707, 0.85725, 1.3734, 2.239, 3.6812", \
            "0.2282, 0.28378, 0.37443, 0.53227, 0.68291, 0.93333, 1.3974, 2.2391, 3.6814", \
            "0.33239, 0.40418, 0.5214, 0.72802, 0.92148, 1.1889, 1.5932, 2.3311, 3.6891");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022147, 0.029248, 0.042811, 0.072514, 0.10689, 0.16366, 0.25864, 0.41687, 0.68049", \
            "0.037595, 0.04661, 0.060393, 0.090278, 0.12474, 0.18157, 0.27659, 0.43485, 0.69849", \
            "0.04812, 0.060574, 0.077952, 0.10803, 0.1425, 0.19936, 0.29439, 0.45267, 0.71632", \
            "0.062889, 0.080847, 0.10597, 0.14328, 0.17788, 0.2347, 0.32972, 0.48799, 0.75165", \
            "0.082516, 0.10876, 0.14604, 0.20147, 0.24704, 0.30594, 0.40079, 0.55897, 0.82261", \
            "0.107, 0.14498, 0.20011, 0.28357, 0.35232, 0.43741, 0.54386, 0.70182, 0.96514", \
            "0.1356, 0.18921, 0.26921, 0.39338, 0.49743, 0.62677, 0.78734, 0.98528, 1.2509", \
            "0.16821, 0.23966, 0.35241, 0.53317, 0.68797, 0.88342, 1.1282, 1.4292, 1.7979");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022785, 0.03223, 0.05042, 0.090165, 0.13635, 0.21283, 0.34096, 0.55459, 0.91071", \
            "0.029764, 0.036007, 0.051378, 0.09021, 0.13636, 0.21285, 0.34097, 0.5546, 0.91071", \
            "0.041684, 0.045351, 0.057202, 0.091435, 0.1364, 0.21288, 0.34099, 0.55461, 0.91072", \
            "0.062288, 0.066814, 0.076132, 0.1021, 0.14072, 0.21304, 0.34109, 0.55467, 0.91073", \
            "0.096403, 0.1027, 0.11524, 0.13941, 0.16762, 0.2271, 0.34356, 0.55472, 0.91085", \
            "0.15141, 0.16103, 0.17963, 0.21384, 0.24599, 0.29121, 0.38212, 0.56638, 0.91098", \
            "0.23915, 0.25432, 0.28307, 0.3349, 0.38195, 0.44407, 0.52712, 0.66389, 0.95228", \
            "0.37987, 0.40387, 0.44879, 0.52903, 0.6012, 0.69454, 0.8146, 0.96938, 1.1863");
        }
      }
      internal_power () {
        related_pin : "C1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009727, 0.009797, 0.009875, 0.009943, 0.009925, 0.009653, 0.008625, 0.006992, 0.005739", \
            "0.009528, 0.009594, 0.009691, 0.009808, 0.009829, 0.009602, 0.008626, 0.006991, 0.00573", \
            "0.009482, 0.009527, 0.009606, 0.009724, 0.009761, 0.009565, 0.008633, 0.006992, 0.005724", \
            "0.009525, 0.009536, 0.009571, 0.00965, 0.009687, 0.009525, 0.008661, 0.007004, 0.005714", \
            "0.009783, 0.009743, 0.009704, 0.00969, 0.009685, 0.009534, 0.008761, 0.007055, 0.005712", \
            "0.01051, 0.0104, 0.01024, 0.01007, 0.009959, 0.009761, 0.009071, 0.007242, 0.005774", \
            "0.01227, 0.01203, 0.0117, 0.01125, 0.01095, 0.01059, 0.009921, 0.00813, 0.006347", \
            "0.01627, 0.01581, 0.01516, 0.01427, 0.01362, 0.01291, 0.01203, 0.01045, 0.008011");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0004481, -0.0002782, -0.0001525, -7.305e-5, -4.411e-5, -2.544e-5, -1.361e-5, -6.186e-6, -1.476e-6", \
            "-0.0006164, -0.0004436, -0.0002572, -0.0001003, -3.351e-5, 1.247e-5, 4.289e-5, 6.221e-5, 7.437e-5", \
            "-0.0006609, -0.0005248, -0.0003424, -0.0001559, -6.681e-5, -2.131e-6, 4.229e-5, 7.112e-5, 8.945e-5", \
            "-0.000617, -0.0005539, -0.0004224, -0.0002372, -0.0001289, -4.173e-5, 2.13e-5, 6.41e-5, 9.184e-5", \
            "-0.000319, -0.0003728, -0.0003665, -0.0002684, -0.0001767, -8.512e-5, -7.601e-6, 4.74e-5, 8.489e-5", \
            "0.0006418, 0.0004018, 0.0001546, -7.014e-6, -2.778e-5, -7.902e-6, 3.161e-5, 7.235e-5, 0.0001024", \
            "0.002865, 0.002416, 0.001859, 0.001231, 0.0008736, 0.0005818, 0.0004303, 0.0003368, 0.00028", \
            "0.007658, 0.006957, 0.00598, 0.004678, 0.003805, 0.002956, 0.002188, 0.001558, 0.001085");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&!B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.066518, 0.094519, 0.14866, 0.26704, 0.40376, 0.62921, 1.0062, 1.6342, 2.6806", \
            "0.077098, 0.10481, 0.15908, 0.27803, 0.41518, 0.64102, 1.0183, 1.6465, 2.6931", \
            "0.090054, 0.11713, 0.17102, 0.28987, 0.42713, 0.65317, 1.0307, 1.659, 2.7057", \
            "0.11427, 0.14389, 0.19645, 0.31463, 0.45171, 0.67776, 1.0554, 1.684, 2.7308", \
            "0.14707, 0.18617, 0.24919, 0.36676, 0.50301, 0.7285, 1.1059, 1.7344, 2.7814", \
            "0.19085, 0.2426, 0.32703, 0.47202, 0.60964, 0.83338, 1.2094, 1.837, 2.8835", \
            "0.25071, 0.31788, 0.42919, 0.62426, 0.80461, 1.0492, 1.4218, 2.0464, 3.0907", \
            "0.33441, 0.4217, 0.56637, 0.8233, 1.0659, 1.3966, 1.8456, 2.4753, 3.5131");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.069649, 0.10659, 0.17939, 0.34097, 0.52871, 0.83898, 1.3583, 2.2235, 3.6654", \
            "0.068178, 0.10613, 0.17935, 0.34097, 0.52872, 0.83899, 1.3583, 2.2235, 3.6654", \
            "0.071745, 0.1061, 0.17908, 0.341, 0.52873, 0.839, 1.3583, 2.2235, 3.6654", \
            "0.086431, 0.11619, 0.18143, 0.3409, 0.52877, 0.83905, 1.3583, 2.2235, 3.6654", \
            "0.11144, 0.14726, 0.20537, 0.34709, 0.52848, 0.83902, 1.3584, 2.2236, 3.6655", \
            "0.15068, 0.19547, 0.26743, 0.39702, 0.55547, 0.84335, 1.3584, 2.2237, 3.6656", \
            "0.2123, 0.26975, 0.36269, 0.523, 0.67451, 0.92267, 1.3842, 2.2236, 3.6657", \
            "0.31321, 0.38716, 0.50644, 0.71573, 0.91103, 1.18, 1.5832, 2.3184, 3.674");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021958, 0.029048, 0.042594, 0.072248, 0.10657, 0.16324, 0.25807, 0.41605, 0.6793", \
            "0.037294, 0.046384, 0.06017, 0.089999, 0.12441, 0.18115, 0.27601, 0.43403, 0.6973", \
            "0.04767, 0.060238, 0.077701, 0.10773, 0.14215, 0.19892, 0.29381, 0.45185, 0.71513", \
            "0.062163, 0.080302, 0.10556, 0.14297, 0.17752, 0.23425, 0.32912, 0.48716, 0.75045", \
            "0.081216, 0.10778, 0.14531, 0.20094, 0.2466, 0.30547, 0.40015, 0.55813, 0.8214", \
            "0.10442, 0.14306, 0.19868, 0.28255, 0.35148, 0.4367, 0.54324, 0.7009, 0.96388", \
            "0.12974, 0.185, 0.26616, 0.3912, 0.49564, 0.6253, 0.7861, 0.9842, 1.2496", \
            "0.15222, 0.22928, 0.34531, 0.52824, 0.68401, 0.8802, 1.1256, 1.427, 1.7961");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014994, 0.025208, 0.044274, 0.084299, 0.13053, 0.20705, 0.33522, 0.54888, 0.90502", \
            "0.022554, 0.029054, 0.045213, 0.08435, 0.13055, 0.20707, 0.33523, 0.54889, 0.90502", \
            "0.033761, 0.039025, 0.051072, 0.085606, 0.13063, 0.20711, 0.33523, 0.5489, 0.90503", \
            "0.052196, 0.058709, 0.070052, 0.096305, 0.13503, 0.20739, 0.33525, 0.54892, 0.90507", \
            "0.081633, 0.091007, 0.10653, 0.13331, 0.16175, 0.22116, 0.33795, 0.54907, 0.90519", \
            "0.12899, 0.14323, 0.16649, 0.20487, 0.23902, 0.28548, 0.37647, 0.56085, 0.90547", \
            "0.2052, 0.22716, 0.26293, 0.32125, 0.37153, 0.43614, 0.52116, 0.65837, 0.94674", \
            "0.32895, 0.36269, 0.41802, 0.50807, 0.58519, 0.68256, 0.8058, 0.96256, 1.1807");
        }
      }
      internal_power () {
        related_pin : "C1";
        when : "!A1&A2&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007817, 0.007912, 0.008009, 0.008087, 0.008075, 0.007817, 0.006816, 0.00511, 0.003244", \
            "0.007625, 0.007702, 0.007813, 0.007943, 0.007973, 0.007762, 0.006814, 0.005108, 0.003269", \
            "0.007599, 0.007646, 0.00773, 0.007856, 0.007902, 0.007722, 0.006818, 0.005108, 0.003295", \
            "0.007672, 0.007675, 0.007704, 0.007782, 0.007825, 0.007676, 0.00684, 0.005118, 0.003351", \
            "0.007969, 0.007912, 0.007856, 0.007829, 0.007823, 0.00768, 0.006931, 0.005166, 0.003474", \
            "0.008751, 0.008606, 0.008425, 0.008221, 0.008101, 0.007903, 0.007228, 0.00535, 0.003761", \
            "0.0106, 0.0103, 0.009918, 0.00943, 0.009102, 0.008734, 0.008065, 0.006295, 0.004446", \
            "0.01474, 0.01419, 0.01345, 0.01249, 0.0118, 0.01106, 0.01017, 0.008586, 0.006103");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0004532, -0.0002804, -0.0001532, -7.325e-5, -4.42e-5, -2.553e-5, -1.361e-5, -6.199e-6, -1.556e-6", \
            "-0.0006207, -0.0004463, -0.0002584, -0.0001006, -3.37e-5, 1.237e-5, 4.28e-5, 6.221e-5, 7.435e-5", \
            "-0.0006638, -0.0005272, -0.0003438, -0.0001564, -6.71e-5, -2.225e-6, 4.22e-5, 7.111e-5, 8.945e-5", \
            "-0.0006178, -0.0005553, -0.0004236, -0.0002377, -0.0001292, -4.192e-5, 2.13e-5, 6.401e-5, 9.176e-5", \
            "-0.000319, -0.0003736, -0.0003668, -0.0002688, -0.000177, -8.522e-5, -7.691e-6, 4.732e-5, 8.487e-5", \
            "0.0005909, 0.0003659, 0.0001413, -7.32e-6, -2.778e-5, -7.902e-6, 3.152e-5, 7.233e-5, 0.0001024", \
            "0.002714, 0.002285, 0.001753, 0.001162, 0.0008374, 0.0005814, 0.0004302, 0.0003367, 0.00028", \
            "0.007302, 0.006632, 0.005693, 0.004439, 0.003603, 0.002803, 0.002092, 0.001518, 0.001085");
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&!B1&B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050192, 0.078142, 0.13213, 0.25021, 0.38673, 0.61202, 0.9889, 1.6168, 2.6631", \
            "0.06148, 0.088474, 0.14242, 0.26111, 0.39811, 0.6238, 1.001, 1.6291, 2.6756", \
            "0.074982, 0.10112, 0.15443, 0.27294, 0.41004, 0.63594, 1.0133, 1.6416, 2.6882", \
            "0.093799, 0.1269, 0.18009, 0.29775, 0.43463, 0.66051, 1.0381, 1.6665, 2.7133", \
            "0.11944, 0.16337, 0.23108, 0.35006, 0.486, 0.71129, 1.0885, 1.717, 2.7639", \
            "0.15429, 0.21186, 0.30245, 0.45348, 0.59282, 0.81627, 1.1921, 1.8196, 2.866", \
            "0.20282, 0.27748, 0.39622, 0.59904, 0.78381, 1.0321, 1.4046, 2.0291, 3.0732", \
            "0.2714, 0.36877, 0.52321, 0.78954, 1.0376, 1.3735, 1.8268, 2.4581, 3.4957");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.055781, 0.092929, 0.16558, 0.3268, 0.51428, 0.82427, 1.3433, 2.2082, 3.6498", \
            "0.055498, 0.09191, 0.16549, 0.32682, 0.51429, 0.82428, 1.3433, 2.2082, 3.6498", \
            "0.06198, 0.093988, 0.16489, 0.32683, 0.51432, 0.82428, 1.3433, 2.2082, 3.6498", \
            "0.078385, 0.10731, 0.16953, 0.32663, 0.51434, 0.82429, 1.3433, 2.2082, 3.6498", \
            "0.10093, 0.13811, 0.19683, 0.33488, 0.51429, 0.82434, 1.3434, 2.2083, 3.6498", \
            "0.13775, 0.18435, 0.25827, 0.38816, 0.54411, 0.82969, 1.3433, 2.2084, 3.65", \
            "0.19697, 0.25588, 0.35086, 0.51368, 0.66632, 0.91211, 1.3709, 2.2084, 3.65", \
            "0.29559, 0.37084, 0.49169, 0.70338, 0.90058, 1.171, 1.5735, 2.3058, 3.6591");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021766, 0.02885, 0.042383, 0.071986, 0.10625, 0.16283, 0.2575, 0.41525, 0.67814", \
            "0.03699, 0.046157, 0.059955, 0.089724, 0.12408, 0.18073, 0.27545, 0.43323, 0.69613", \
            "0.047223, 0.059908, 0.077447, 0.10745, 0.14181, 0.19849, 0.29324, 0.45104, 0.71396", \
            "0.061445, 0.079764, 0.10517, 0.14267, 0.17716, 0.23379, 0.32854, 0.48634, 0.74928", \
            "0.079971, 0.10683, 0.14461, 0.20043, 0.24617, 0.305, 0.39953, 0.5573, 0.82021", \
            "0.10209, 0.14126, 0.19732, 0.28154, 0.35064, 0.436, 0.54264, 0.7, 0.96263", \
            "0.12495, 0.18132, 0.26336, 0.38913, 0.49392, 0.62389, 0.78489, 0.98312, 1.2484", \
            "0.14135, 0.22112, 0.33918, 0.52373, 0.68027, 0.87713, 1.123, 1.4249, 1.7942");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011914, 0.020819, 0.038613, 0.078378, 0.12468, 0.20125, 0.32947, 0.54317, 0.89933", \
            "0.018915, 0.024717, 0.039589, 0.078412, 0.12471, 0.20126, 0.32948, 0.54317, 0.89933", \
            "0.026897, 0.033747, 0.045513, 0.079707, 0.12478, 0.20129, 0.3295, 0.54319, 0.89935", \
            "0.040692, 0.050108, 0.063722, 0.090442, 0.12914, 0.20158, 0.3296, 0.54325, 0.89936", \
            "0.063783, 0.077789, 0.097189, 0.12698, 0.15609, 0.21557, 0.33236, 0.54345, 0.89949", \
            "0.10158, 0.12298, 0.15232, 0.19556, 0.23192, 0.27966, 0.37068, 0.55525, 0.89991", \
            "0.16331, 0.1961, 0.24118, 0.30706, 0.36085, 0.42819, 0.51503, 0.65279, 0.94116", \
            "0.26574, 0.31535, 0.38469, 0.48627, 0.56881, 0.6704, 0.79683, 0.956, 1.1751");
        }
      }
      internal_power () {
        related_pin : "C1";
        when : "!A1&A2&!B1&B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005872, 0.006011, 0.006137, 0.006228, 0.006221, 0.005977, 0.005003, 0.002471, -0.002783", \
            "0.005709, 0.005799, 0.005928, 0.006075, 0.006113, 0.005918, 0.004998, 0.002519, -0.00269", \
            "0.005714, 0.005759, 0.005848, 0.005985, 0.006039, 0.005875, 0.004998, 0.002568, -0.002595", \
            "0.005826, 0.005815, 0.005836, 0.005912, 0.005959, 0.005825, 0.005015, 0.002672, -0.002409", \
            "0.006174, 0.006088, 0.00601, 0.005967, 0.005958, 0.005823, 0.005098, 0.002896, -0.002033", \
            "0.007029, 0.006832, 0.00661, 0.006375, 0.006243, 0.006042, 0.005383, 0.003389, -0.001276", \
            "0.008989, 0.008604, 0.00815, 0.007609, 0.007257, 0.006875, 0.006206, 0.004457, 0.0002191", \
            "0.01328, 0.01262, 0.01176, 0.01071, 0.009978, 0.009206, 0.008302, 0.006723, 0.003082");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0004584, -0.0002826, -0.0001539, -7.344e-5, -4.43e-5, -2.552e-5, -1.37e-5, -6.186e-6, -1.536e-6", \
            "-0.000625, -0.000449, -0.0002597, -0.000101, -3.39e-5, 1.228e-5, 4.281e-5, 6.212e-5, 7.437e-5", \
            "-0.0006668, -0.0005296, -0.0003451, -0.0001569, -6.729e-5, -2.318e-6, 4.221e-5, 7.112e-5, 8.938e-5", \
            "-0.0006186, -0.0005567, -0.0004247, -0.0002383, -0.0001295, -4.202e-5, 2.121e-5, 6.402e-5, 9.178e-5", \
            "-0.000319, -0.0003728, -0.0003672, -0.0002692, -0.0001773, -8.541e-5, -7.781e-6, 4.733e-5, 8.489e-5", \
            "0.0005453, 0.0003333, 0.0001291, -7.014e-6, -2.787e-5, -7.993e-6, 3.153e-5, 7.235e-5, 0.0001023", \
            "0.00258, 0.002168, 0.001658, 0.001102, 0.0008068, 0.0005818, 0.0004303, 0.0003368, 0.00028", \
            "0.006987, 0.006342, 0.005435, 0.004225, 0.003425, 0.002669, 0.00201, 0.001483, 0.001085");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0035876;
      rise_capacitance : 0.00356958;
      fall_capacitance : 0.0035876;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002218, -0.002218, -0.002218, -0.002218, -0.002217, -0.002216, -0.002215");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.00291, 0.00291, 0.00291, 0.00291, 0.002911, 0.002912");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00351437;
      rise_capacitance : 0.00351437;
      fall_capacitance : 0.00345258;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002303, -0.002303, -0.002303, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002375, 0.002322, 0.002316, 0.002313, 0.00231, 0.002309, 0.002308");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00360487;
      rise_capacitance : 0.0035903;
      fall_capacitance : 0.00360487;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002218, -0.002218, -0.002218, -0.002218, -0.002217, -0.002216, -0.002215");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.00291, 0.00291, 0.00291, 0.00291, 0.002911, 0.002912");
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00353492;
      rise_capacitance : 0.00353492;
      fall_capacitance : 0.00346993;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002303, -0.002303, -0.002303, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002375, 0.002322, 0.002316, 0.002313, 0.00231, 0.002309, 0.002308");
        }
      }
    }
    pin (C1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374908;
      rise_capacitance : 0.00374893;
      fall_capacitance : 0.00374908;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004627, -0.0004627, -0.0004626, -0.0004626, -0.0004626, -0.0004625, -0.0004623");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004635, 0.0004635, 0.0004636, 0.0004636, 0.0004636, 0.0004637, 0.0004639");
        }
      }
    }
  }
}
