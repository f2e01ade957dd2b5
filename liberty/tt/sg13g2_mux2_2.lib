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
  cell (sg13g2_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 254.551;
    leakage_power () {
      when : "!A0&!A1&!S&!X";
      value : 293.111;
    }
    leakage_power () {
      when : "!A0&!A1&S&!X";
      value : 283.14;
    }
    leakage_power () {
      when : "!A0&A1&!S&!X";
      value : 286.716;
    }
    leakage_power () {
      when : "!A0&A1&S&X";
      value : 233.273;
    }
    leakage_power () {
      when : "A0&!A1&!S&X";
      value : 243.953;
    }
    leakage_power () {
      when : "A0&!A1&S&!X";
      value : 276.745;
    }
    leakage_power () {
      when : "A0&A1&!S&X";
      value : 214.731;
    }
    leakage_power () {
      when : "A0&A1&S&X";
      value : 204.738;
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
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.08284, 0.099935, 0.12067, 0.16018, 0.20397, 0.27552, 0.39479, 0.5932, 0.92365", \
            "0.097486, 0.11457, 0.13528, 0.17475, 0.21855, 0.29011, 0.40939, 0.60781, 0.93827", \
            "0.11264, 0.12967, 0.15035, 0.1898, 0.23361, 0.30519, 0.42449, 0.62293, 0.95339", \
            "0.14201, 0.15936, 0.18003, 0.21948, 0.26315, 0.33473, 0.45404, 0.65252, 0.983", \
            "0.1857, 0.20562, 0.22759, 0.26779, 0.31178, 0.38307, 0.5022, 0.70057, 1.0311", \
            "0.24467, 0.26893, 0.29397, 0.33537, 0.37949, 0.45121, 0.57019, 0.76839, 1.0986", \
            "0.32116, 0.35093, 0.3819, 0.4277, 0.4723, 0.54384, 0.66279, 0.86092, 1.191", \
            "0.41743, 0.45354, 0.49304, 0.54924, 0.59777, 0.67152, 0.7909, 0.98894, 1.3184");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0226, 0.036869, 0.057562, 0.10709, 0.16749, 0.26969, 0.44209, 0.72973, 1.2092", \
            "0.022601, 0.036966, 0.057779, 0.10713, 0.16752, 0.26969, 0.4421, 0.72973, 1.2092", \
            "0.022663, 0.037127, 0.057917, 0.10728, 0.16756, 0.26973, 0.44212, 0.72974, 1.2092", \
            "0.026295, 0.039477, 0.059003, 0.10789, 0.16781, 0.26983, 0.44219, 0.72978, 1.2092", \
            "0.034775, 0.048161, 0.065354, 0.11137, 0.17003, 0.27044, 0.44217, 0.72987, 1.2093", \
            "0.048264, 0.063084, 0.078297, 0.11902, 0.17485, 0.27402, 0.44416, 0.73115, 1.2094", \
            "0.068821, 0.085228, 0.10081, 0.13547, 0.18556, 0.27919, 0.44702, 0.73289, 1.2129", \
            "0.10022, 0.11701, 0.13541, 0.16875, 0.21133, 0.295, 0.45541, 0.73808, 1.2174");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11696, 0.13633, 0.1581, 0.19745, 0.23624, 0.29556, 0.39149, 0.54976, 0.81293", \
            "0.12937, 0.14872, 0.17045, 0.20966, 0.24846, 0.30778, 0.40372, 0.562, 0.82517", \
            "0.14308, 0.16241, 0.1841, 0.22341, 0.26223, 0.32157, 0.41752, 0.5758, 0.83898", \
            "0.17165, 0.19087, 0.21251, 0.2518, 0.29068, 0.35004, 0.446, 0.6043, 0.86749", \
            "0.22041, 0.24128, 0.26402, 0.30344, 0.34276, 0.40238, 0.49832, 0.65657, 0.91969", \
            "0.28628, 0.31053, 0.33584, 0.37763, 0.41864, 0.47979, 0.57732, 0.73548, 0.9983", \
            "0.37272, 0.40152, 0.4317, 0.47907, 0.52273, 0.58529, 0.68307, 0.84349, 1.1077", \
            "0.4873, 0.52153, 0.55882, 0.61694, 0.6669, 0.73372, 0.83334, 0.99325, 1.2588");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029972, 0.045236, 0.062211, 0.097874, 0.1402, 0.21245, 0.33719, 0.54922, 0.90511", \
            "0.029971, 0.04529, 0.062316, 0.097961, 0.14026, 0.21247, 0.3372, 0.54923, 0.90511", \
            "0.029974, 0.045347, 0.062547, 0.098166, 0.14035, 0.21253, 0.33721, 0.54924, 0.90512", \
            "0.030793, 0.045919, 0.062989, 0.098563, 0.14081, 0.21278, 0.33728, 0.5493, 0.90513", \
            "0.039698, 0.05375, 0.068921, 0.10217, 0.14327, 0.2145, 0.33797, 0.54943, 0.9052", \
            "0.054421, 0.068662, 0.082084, 0.1125, 0.15187, 0.22174, 0.3434, 0.55155, 0.90588", \
            "0.076074, 0.090634, 0.10382, 0.13038, 0.16563, 0.23053, 0.35018, 0.55864, 0.91135", \
            "0.10773, 0.12171, 0.13626, 0.16232, 0.19316, 0.25155, 0.36315, 0.56614, 0.91561");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009992, 0.01019, 0.01048, 0.0108, 0.01095, 0.01107, 0.01114, 0.0112, 0.01124", \
            "0.009822, 0.01002, 0.01028, 0.01059, 0.01075, 0.01088, 0.01096, 0.01102, 0.01107", \
            "0.009735, 0.009901, 0.01013, 0.01043, 0.0106, 0.01074, 0.01084, 0.01091, 0.01096", \
            "0.009771, 0.00984, 0.01001, 0.01027, 0.01045, 0.01061, 0.01073, 0.01083, 0.0109", \
            "0.01013, 0.01004, 0.01012, 0.01032, 0.01048, 0.01065, 0.01079, 0.01091, 0.011", \
            "0.0112, 0.01084, 0.01079, 0.01087, 0.01099, 0.01114, 0.01132, 0.01144, 0.01155", \
            "0.0137, 0.0129, 0.01264, 0.01256, 0.01259, 0.01268, 0.01282, 0.01296, 0.01307", \
            "0.01916, 0.01765, 0.01702, 0.01667, 0.01656, 0.01654, 0.0166, 0.0167, 0.01684");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01234, 0.01241, 0.01268, 0.01303, 0.01321, 0.01334, 0.01344, 0.01351, 0.01357", \
            "0.01211, 0.01217, 0.01243, 0.01277, 0.01295, 0.01309, 0.0132, 0.01327, 0.01333", \
            "0.01201, 0.01205, 0.01229, 0.01262, 0.01281, 0.01295, 0.01307, 0.01315, 0.01321", \
            "0.012, 0.01199, 0.01217, 0.01248, 0.01267, 0.01284, 0.01297, 0.01307, 0.01314", \
            "0.01244, 0.01223, 0.0123, 0.01253, 0.01272, 0.0129, 0.01306, 0.01318, 0.01327", \
            "0.01363, 0.01308, 0.01299, 0.0131, 0.01324, 0.01342, 0.0136, 0.01373, 0.01384", \
            "0.0164, 0.0152, 0.01485, 0.01477, 0.01482, 0.01495, 0.01511, 0.01529, 0.01541", \
            "0.02223, 0.02038, 0.01932, 0.0188, 0.01871, 0.01872, 0.01881, 0.01895, 0.01912");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.082621, 0.099663, 0.12036, 0.15985, 0.20363, 0.27518, 0.39444, 0.59286, 0.92331", \
            "0.097265, 0.1143, 0.13497, 0.17442, 0.2182, 0.28977, 0.40905, 0.60747, 0.93792", \
            "0.11248, 0.12946, 0.1501, 0.18953, 0.23334, 0.30491, 0.42421, 0.62265, 0.95312", \
            "0.14189, 0.15923, 0.17987, 0.2193, 0.26296, 0.33454, 0.45384, 0.65232, 0.98281", \
            "0.1856, 0.20551, 0.22747, 0.26766, 0.31164, 0.38293, 0.50205, 0.70043, 1.0309", \
            "0.24458, 0.26884, 0.29387, 0.33526, 0.37938, 0.4511, 0.57008, 0.76828, 1.0985", \
            "0.32109, 0.35085, 0.38181, 0.42761, 0.47221, 0.54374, 0.6627, 0.86083, 1.1909", \
            "0.41735, 0.45346, 0.49296, 0.54916, 0.59769, 0.6715, 0.79089, 0.98892, 1.3183");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022578, 0.036832, 0.057536, 0.10707, 0.16748, 0.26968, 0.44209, 0.72972, 1.2092", \
            "0.022575, 0.036934, 0.057755, 0.10712, 0.16751, 0.26968, 0.4421, 0.72973, 1.2092", \
            "0.022653, 0.0371, 0.057896, 0.10727, 0.16755, 0.26972, 0.44211, 0.72974, 1.2092", \
            "0.026297, 0.039467, 0.058992, 0.10788, 0.16781, 0.26982, 0.44218, 0.72978, 1.2092", \
            "0.03477, 0.048153, 0.065355, 0.11137, 0.17002, 0.27043, 0.44217, 0.72987, 1.2093", \
            "0.048253, 0.063072, 0.0783, 0.11902, 0.17485, 0.27402, 0.44416, 0.73116, 1.2094", \
            "0.068805, 0.085218, 0.10081, 0.13547, 0.18557, 0.2792, 0.44702, 0.7329, 1.2129", \
            "0.1002, 0.117, 0.13542, 0.16876, 0.21134, 0.29501, 0.45542, 0.73808, 1.2174");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11707, 0.13647, 0.15825, 0.1974, 0.23619, 0.2955, 0.39143, 0.54971, 0.81288", \
            "0.1295, 0.14887, 0.17061, 0.20964, 0.24844, 0.30776, 0.4037, 0.56198, 0.82515", \
            "0.14318, 0.16253, 0.18424, 0.2234, 0.26222, 0.32156, 0.41751, 0.57579, 0.83897", \
            "0.17171, 0.19095, 0.2126, 0.2518, 0.29068, 0.35004, 0.446, 0.6043, 0.86749", \
            "0.22047, 0.24134, 0.26409, 0.30344, 0.34277, 0.40239, 0.49832, 0.65657, 0.9197", \
            "0.28634, 0.31058, 0.3359, 0.37765, 0.41865, 0.47981, 0.57733, 0.7355, 0.99831", \
            "0.37278, 0.40157, 0.43175, 0.4791, 0.52276, 0.58531, 0.6831, 0.84351, 1.1078", \
            "0.48735, 0.52159, 0.55888, 0.61697, 0.66693, 0.73374, 0.83336, 0.99327, 1.2589");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029996, 0.045279, 0.062232, 0.097876, 0.1402, 0.21245, 0.33718, 0.54923, 0.90511", \
            "0.029995, 0.045334, 0.062335, 0.097963, 0.14026, 0.21247, 0.33719, 0.54923, 0.90512", \
            "0.029997, 0.04539, 0.062568, 0.098167, 0.14035, 0.21253, 0.3372, 0.54925, 0.90512", \
            "0.030801, 0.045954, 0.063007, 0.098563, 0.1408, 0.21277, 0.33728, 0.5493, 0.90514", \
            "0.039706, 0.053773, 0.068928, 0.10216, 0.14327, 0.2145, 0.33797, 0.54943, 0.9052", \
            "0.054437, 0.068686, 0.082088, 0.11248, 0.15186, 0.22173, 0.34339, 0.55155, 0.90588", \
            "0.076099, 0.090656, 0.10382, 0.13037, 0.16562, 0.23052, 0.35017, 0.55864, 0.91135", \
            "0.10775, 0.12172, 0.13625, 0.1623, 0.19314, 0.25154, 0.36314, 0.56613, 0.9156");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009691, 0.009888, 0.01017, 0.01049, 0.01064, 0.01074, 0.01081, 0.01086, 0.01089", \
            "0.009515, 0.009708, 0.009969, 0.01027, 0.01043, 0.01055, 0.01063, 0.01068, 0.01072", \
            "0.009422, 0.009587, 0.009815, 0.0101, 0.01027, 0.0104, 0.0105, 0.01056, 0.01061", \
            "0.009447, 0.009514, 0.009683, 0.00994, 0.01011, 0.01026, 0.01038, 0.01047, 0.01053", \
            "0.009793, 0.009701, 0.009779, 0.009969, 0.01013, 0.01029, 0.01043, 0.01054, 0.01062", \
            "0.01085, 0.01049, 0.01043, 0.01051, 0.01063, 0.01078, 0.01095, 0.01106, 0.01116", \
            "0.01335, 0.01253, 0.01228, 0.01219, 0.01222, 0.01231, 0.01244, 0.01257, 0.01268", \
            "0.01922, 0.0175, 0.01664, 0.01629, 0.01618, 0.01615, 0.01621, 0.0163, 0.01644");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01223, 0.01229, 0.01256, 0.01291, 0.01309, 0.01322, 0.01332, 0.01339, 0.01345", \
            "0.012, 0.01206, 0.01232, 0.01266, 0.01284, 0.01298, 0.01308, 0.01316, 0.01321", \
            "0.0119, 0.01195, 0.01219, 0.01251, 0.0127, 0.01285, 0.01296, 0.01304, 0.0131", \
            "0.0119, 0.01189, 0.01208, 0.01238, 0.01258, 0.01274, 0.01287, 0.01297, 0.01305", \
            "0.01246, 0.01214, 0.01222, 0.01245, 0.01264, 0.01282, 0.01297, 0.01309, 0.01318", \
            "0.01391, 0.01316, 0.01297, 0.01302, 0.01317, 0.01334, 0.01353, 0.01366, 0.01376", \
            "0.01686, 0.01559, 0.01506, 0.01485, 0.01485, 0.01491, 0.01504, 0.01523, 0.01534", \
            "0.02269, 0.02084, 0.01978, 0.01916, 0.01896, 0.01888, 0.01888, 0.01895, 0.01906");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1189, 0.13599, 0.15671, 0.1962, 0.23999, 0.31154, 0.4308, 0.62922, 0.95967", \
            "0.13522, 0.15233, 0.17309, 0.21257, 0.25634, 0.3279, 0.44717, 0.64559, 0.97604", \
            "0.15001, 0.16712, 0.18792, 0.2274, 0.27117, 0.34271, 0.46198, 0.66041, 0.99085", \
            "0.17228, 0.18941, 0.21023, 0.25011, 0.29394, 0.36548, 0.48476, 0.68316, 1.0136", \
            "0.203, 0.22017, 0.241, 0.28074, 0.32473, 0.39671, 0.51592, 0.71426, 1.0447", \
            "0.24396, 0.2664, 0.29095, 0.33275, 0.37705, 0.44868, 0.56729, 0.76572, 1.096", \
            "0.32202, 0.35009, 0.37978, 0.42561, 0.4709, 0.54294, 0.66157, 0.85997, 1.1893", \
            "0.42599, 0.46002, 0.49741, 0.55203, 0.60079, 0.67407, 0.79363, 0.99183, 1.3219");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020029, 0.033348, 0.055186, 0.10605, 0.1672, 0.26968, 0.44208, 0.7297, 1.2092", \
            "0.020034, 0.033382, 0.055301, 0.10608, 0.16723, 0.26969, 0.4421, 0.72972, 1.2092", \
            "0.020024, 0.033385, 0.055384, 0.10613, 0.16724, 0.26972, 0.44211, 0.72974, 1.2092", \
            "0.021202, 0.034125, 0.055744, 0.10644, 0.16751, 0.26985, 0.44219, 0.72978, 1.2093", \
            "0.025565, 0.038434, 0.058999, 0.10839, 0.16856, 0.2702, 0.44234, 0.7299, 1.2093", \
            "0.033862, 0.047142, 0.066528, 0.11302, 0.1716, 0.27251, 0.44384, 0.73105, 1.2096", \
            "0.047511, 0.062518, 0.081401, 0.12322, 0.17831, 0.2758, 0.44647, 0.73231, 1.2123", \
            "0.067812, 0.085253, 0.10658, 0.14543, 0.19466, 0.28632, 0.45238, 0.73709, 1.2141");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14874, 0.16812, 0.18987, 0.22674, 0.26411, 0.32255, 0.41823, 0.57657, 0.83985", \
            "0.16553, 0.18491, 0.20668, 0.24356, 0.28093, 0.33939, 0.43508, 0.59345, 0.85676", \
            "0.18035, 0.19974, 0.22157, 0.25851, 0.29589, 0.35434, 0.45003, 0.6084, 0.87171", \
            "0.20294, 0.22232, 0.24415, 0.28141, 0.31885, 0.37728, 0.47295, 0.6313, 0.89463", \
            "0.23557, 0.25497, 0.27679, 0.3139, 0.35169, 0.41075, 0.5063, 0.66468, 0.92798", \
            "0.28146, 0.30087, 0.32266, 0.36153, 0.40059, 0.46041, 0.55709, 0.71547, 0.97868", \
            "0.35132, 0.37881, 0.40811, 0.45251, 0.49362, 0.55465, 0.65194, 0.81134, 1.0749", \
            "0.45809, 0.49063, 0.52627, 0.57835, 0.62376, 0.68785, 0.78666, 0.94678, 1.213");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025976, 0.038355, 0.055775, 0.092754, 0.13628, 0.2101, 0.33635, 0.54912, 0.90496", \
            "0.025996, 0.038437, 0.055926, 0.092831, 0.13634, 0.21016, 0.33642, 0.54921, 0.90507", \
            "0.025997, 0.038444, 0.056005, 0.092944, 0.13642, 0.21022, 0.33644, 0.54924, 0.9051", \
            "0.026121, 0.038545, 0.056103, 0.093327, 0.13665, 0.21035, 0.33652, 0.54928, 0.90514", \
            "0.030051, 0.042264, 0.059266, 0.095251, 0.138, 0.21122, 0.33689, 0.54947, 0.90526", \
            "0.037749, 0.050343, 0.06701, 0.10178, 0.14398, 0.21579, 0.34058, 0.5515, 0.90587", \
            "0.050902, 0.064438, 0.081103, 0.11428, 0.15377, 0.22315, 0.34527, 0.55396, 0.91013", \
            "0.070802, 0.085921, 0.10421, 0.13615, 0.17277, 0.23817, 0.35601, 0.56188, 0.91594");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01066, 0.01085, 0.01113, 0.01144, 0.0116, 0.01171, 0.0118, 0.01186, 0.0119", \
            "0.01066, 0.01085, 0.01113, 0.01144, 0.01159, 0.01171, 0.01179, 0.01185, 0.0119", \
            "0.01063, 0.01082, 0.01109, 0.0114, 0.01156, 0.01168, 0.01176, 0.01182, 0.01186", \
            "0.01059, 0.01077, 0.01104, 0.01136, 0.01151, 0.01163, 0.01172, 0.01178, 0.01182", \
            "0.01054, 0.01072, 0.01097, 0.01128, 0.01145, 0.01159, 0.01167, 0.01173, 0.01178", \
            "0.01051, 0.01066, 0.01089, 0.01118, 0.01136, 0.01153, 0.01158, 0.01166, 0.01171", \
            "0.0105, 0.0106, 0.0108, 0.01107, 0.01126, 0.01143, 0.01154, 0.01168, 0.01168", \
            "0.01058, 0.0106, 0.01075, 0.01099, 0.01116, 0.01134, 0.01146, 0.01165, 0.01173");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01446, 0.01452, 0.01479, 0.01512, 0.0153, 0.01543, 0.01552, 0.01558, 0.01563", \
            "0.01439, 0.01445, 0.01472, 0.01505, 0.01523, 0.01536, 0.01546, 0.01552, 0.01557", \
            "0.01434, 0.01439, 0.01465, 0.01498, 0.01516, 0.01529, 0.01539, 0.01547, 0.01552", \
            "0.01431, 0.01432, 0.01454, 0.01486, 0.01505, 0.0152, 0.01531, 0.0154, 0.01546", \
            "0.01447, 0.01435, 0.01448, 0.01476, 0.01496, 0.01514, 0.01527, 0.01537, 0.01544", \
            "0.01514, 0.01477, 0.01477, 0.01495, 0.01512, 0.01531, 0.0155, 0.01561, 0.0157", \
            "0.01712, 0.01636, 0.01615, 0.01616, 0.01626, 0.01641, 0.01658, 0.01676, 0.01689", \
            "0.02177, 0.02047, 0.01991, 0.01966, 0.01964, 0.0197, 0.01983, 0.02, 0.02024");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "(A0 == 1'b1 && A1 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1189, 0.13599, 0.15671, 0.1962, 0.23999, 0.31154, 0.4308, 0.62922, 0.95967", \
            "0.13522, 0.15233, 0.17309, 0.21257, 0.25634, 0.3279, 0.44717, 0.64559, 0.97604", \
            "0.15001, 0.16712, 0.18792, 0.2274, 0.27117, 0.34271, 0.46198, 0.66041, 0.99085", \
            "0.17228, 0.18941, 0.21023, 0.25011, 0.29394, 0.36548, 0.48476, 0.68316, 1.0136", \
            "0.203, 0.22017, 0.241, 0.28074, 0.32473, 0.39671, 0.51592, 0.71426, 1.0447", \
            "0.24396, 0.26122, 0.28206, 0.32176, 0.36579, 0.43766, 0.55559, 0.75417, 1.0845", \
            "0.29662, 0.31425, 0.33525, 0.37501, 0.41889, 0.49024, 0.60939, 0.80665, 1.1354", \
            "0.36071, 0.37937, 0.40096, 0.44101, 0.48494, 0.55631, 0.67548, 0.87309, 1.1986");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020029, 0.033348, 0.055186, 0.10605, 0.1672, 0.26968, 0.44208, 0.7297, 1.2092", \
            "0.020034, 0.033382, 0.055301, 0.10608, 0.16723, 0.26969, 0.4421, 0.72972, 1.2092", \
            "0.020024, 0.033385, 0.055384, 0.10613, 0.16722, 0.26972, 0.44211, 0.72974, 1.2092", \
            "0.020107, 0.033431, 0.055396, 0.1064, 0.16743, 0.26984, 0.44218, 0.72978, 1.2093", \
            "0.020266, 0.033607, 0.055557, 0.10651, 0.16779, 0.27002, 0.44231, 0.7298, 1.2093", \
            "0.020611, 0.033914, 0.055758, 0.10658, 0.16768, 0.27041, 0.44327, 0.7306, 1.2096", \
            "0.021655, 0.03479, 0.056278, 0.10688, 0.16782, 0.27063, 0.44347, 0.73218, 1.2101", \
            "0.024223, 0.037113, 0.058059, 0.10784, 0.16836, 0.27051, 0.44315, 0.73175, 1.2129");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14874, 0.16812, 0.18987, 0.22674, 0.26411, 0.32255, 0.41823, 0.57657, 0.83985", \
            "0.16553, 0.18491, 0.20668, 0.24356, 0.28093, 0.33939, 0.43508, 0.59345, 0.85676", \
            "0.18035, 0.19974, 0.22157, 0.25851, 0.29589, 0.35434, 0.45003, 0.6084, 0.87171", \
            "0.20294, 0.22232, 0.24415, 0.28141, 0.31885, 0.37728, 0.47295, 0.6313, 0.89463", \
            "0.23557, 0.25497, 0.27679, 0.3139, 0.35169, 0.41075, 0.5063, 0.66468, 0.92798", \
            "0.28146, 0.30087, 0.32266, 0.35974, 0.39746, 0.45677, 0.55158, 0.71002, 0.97394", \
            "0.34572, 0.36521, 0.38705, 0.42417, 0.46191, 0.52101, 0.61742, 0.77588, 1.0372", \
            "0.43539, 0.45543, 0.47766, 0.5151, 0.55296, 0.61207, 0.70835, 0.86587, 1.1297");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025976, 0.038355, 0.055775, 0.092754, 0.13628, 0.2101, 0.33635, 0.54912, 0.90496", \
            "0.025996, 0.038437, 0.055926, 0.092831, 0.13634, 0.21016, 0.33642, 0.54921, 0.90507", \
            "0.025997, 0.038444, 0.056005, 0.092944, 0.13642, 0.21022, 0.33644, 0.54924, 0.9051", \
            "0.025995, 0.038448, 0.05601, 0.093088, 0.13665, 0.21035, 0.33652, 0.54928, 0.90514", \
            "0.026058, 0.0385, 0.056097, 0.093339, 0.13694, 0.21098, 0.33687, 0.54947, 0.90526", \
            "0.026133, 0.038572, 0.056079, 0.093408, 0.13723, 0.21091, 0.33781, 0.55025, 0.9053", \
            "0.026537, 0.038949, 0.056433, 0.093627, 0.13697, 0.21087, 0.33774, 0.54998, 0.90619", \
            "0.028328, 0.040565, 0.057824, 0.094566, 0.13774, 0.21157, 0.33731, 0.55124, 0.91033");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01066, 0.01085, 0.01113, 0.01144, 0.0116, 0.01171, 0.0118, 0.01186, 0.0119", \
            "0.01066, 0.01085, 0.01113, 0.01144, 0.01159, 0.01171, 0.01179, 0.01185, 0.0119", \
            "0.01063, 0.01082, 0.01109, 0.0114, 0.01156, 0.01168, 0.01176, 0.01182, 0.01186", \
            "0.01059, 0.01077, 0.01104, 0.01136, 0.01151, 0.01163, 0.01172, 0.01178, 0.01182", \
            "0.01054, 0.01072, 0.01097, 0.01128, 0.01145, 0.01159, 0.01167, 0.01173, 0.01178", \
            "0.01051, 0.01066, 0.01089, 0.01118, 0.01136, 0.01153, 0.01158, 0.01166, 0.01171", \
            "0.0105, 0.0106, 0.0108, 0.01107, 0.01126, 0.01143, 0.01154, 0.01168, 0.01168", \
            "0.01058, 0.0106, 0.01075, 0.01099, 0.01116, 0.01134, 0.01146, 0.01165, 0.01173");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01451, 0.01456, 0.01483, 0.01516, 0.01533, 0.01545, 0.01554, 0.01559, 0.01563", \
            "0.01443, 0.01449, 0.01476, 0.01509, 0.01527, 0.0154, 0.01549, 0.01555, 0.01559", \
            "0.01439, 0.01445, 0.01472, 0.01506, 0.01523, 0.01536, 0.01546, 0.01552, 0.01557", \
            "0.01435, 0.0144, 0.01467, 0.01501, 0.01518, 0.01532, 0.01542, 0.01549, 0.01553", \
            "0.01431, 0.01436, 0.01461, 0.01495, 0.01514, 0.01527, 0.01537, 0.01544, 0.01549", \
            "0.01427, 0.01431, 0.01455, 0.01488, 0.01507, 0.01522, 0.01531, 0.01539, 0.01545", \
            "0.01426, 0.01427, 0.01448, 0.01479, 0.01498, 0.01514, 0.01524, 0.01536, 0.0154", \
            "0.01433, 0.01426, 0.01442, 0.01471, 0.0149, 0.01507, 0.01522, 0.01532, 0.01558");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "(A0 == 1'b0 && A1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.08652, 0.10356, 0.12425, 0.16371, 0.20749, 0.27903, 0.39829, 0.5967, 0.92714", \
            "0.10159, 0.11863, 0.13933, 0.17877, 0.22255, 0.2941, 0.41337, 0.61178, 0.94223", \
            "0.1158, 0.13282, 0.15351, 0.19299, 0.23674, 0.30831, 0.4276, 0.62603, 0.95648", \
            "0.14244, 0.15974, 0.18048, 0.22002, 0.26371, 0.33528, 0.45458, 0.65303, 0.9835", \
            "0.18441, 0.20365, 0.22557, 0.26578, 0.30973, 0.38114, 0.50035, 0.69872, 1.0292", \
            "0.24358, 0.2664, 0.29095, 0.33275, 0.37705, 0.44868, 0.56729, 0.76572, 1.096", \
            "0.32202, 0.35009, 0.37978, 0.42561, 0.4709, 0.54294, 0.66157, 0.85997, 1.1893", \
            "0.42599, 0.46002, 0.49741, 0.55203, 0.60079, 0.67407, 0.79363, 0.99183, 1.3219");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019908, 0.033223, 0.055083, 0.10599, 0.16717, 0.26966, 0.44207, 0.72969, 1.2092", \
            "0.019912, 0.033309, 0.055209, 0.10602, 0.1672, 0.26967, 0.44208, 0.72971, 1.2092", \
            "0.019932, 0.033351, 0.055347, 0.10611, 0.16724, 0.26968, 0.44209, 0.72972, 1.2092", \
            "0.021202, 0.034125, 0.055744, 0.10644, 0.16751, 0.26985, 0.44219, 0.72978, 1.2092", \
            "0.025565, 0.038434, 0.058999, 0.10839, 0.16856, 0.2702, 0.44234, 0.7299, 1.2093", \
            "0.033862, 0.047142, 0.066528, 0.11302, 0.1716, 0.27251, 0.44384, 0.73105, 1.2095", \
            "0.047511, 0.062518, 0.081401, 0.12322, 0.17831, 0.2758, 0.44647, 0.73231, 1.2123", \
            "0.067812, 0.085253, 0.10658, 0.14543, 0.19466, 0.28632, 0.45238, 0.73709, 1.2141");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12285, 0.1422, 0.16394, 0.20079, 0.23815, 0.29658, 0.39225, 0.55059, 0.81387", \
            "0.13717, 0.15652, 0.17826, 0.21512, 0.25248, 0.31092, 0.4066, 0.56495, 0.82825", \
            "0.14991, 0.16926, 0.19099, 0.22785, 0.26522, 0.32367, 0.41936, 0.57772, 0.84102", \
            "0.17424, 0.19354, 0.21526, 0.25221, 0.28963, 0.34808, 0.44376, 0.60213, 0.86546", \
            "0.2151, 0.23575, 0.25845, 0.29624, 0.33411, 0.39281, 0.48853, 0.64686, 0.9102", \
            "0.27295, 0.29631, 0.3214, 0.36153, 0.40059, 0.46041, 0.55709, 0.71547, 0.97868", \
            "0.35132, 0.37881, 0.40811, 0.45251, 0.49362, 0.55465, 0.65194, 0.81134, 1.0749", \
            "0.45809, 0.49063, 0.52627, 0.57835, 0.62376, 0.68785, 0.78666, 0.94678, 1.213");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025933, 0.038303, 0.055713, 0.092703, 0.13625, 0.21007, 0.33634, 0.54911, 0.90495", \
            "0.025933, 0.038344, 0.055868, 0.092774, 0.13629, 0.2101, 0.33638, 0.54915, 0.905", \
            "0.025935, 0.038384, 0.055958, 0.092916, 0.13641, 0.21016, 0.33642, 0.5492, 0.90505", \
            "0.026121, 0.038545, 0.056103, 0.093327, 0.13664, 0.21033, 0.3365, 0.54926, 0.90511", \
            "0.030051, 0.042264, 0.059266, 0.095251, 0.138, 0.21122, 0.33689, 0.54937, 0.90526", \
            "0.037749, 0.050343, 0.06701, 0.10178, 0.14398, 0.21579, 0.34058, 0.5515, 0.90587", \
            "0.050902, 0.064438, 0.081103, 0.11428, 0.15377, 0.22315, 0.34527, 0.55396, 0.91013", \
            "0.070802, 0.085921, 0.10421, 0.13615, 0.17277, 0.23817, 0.35601, 0.56188, 0.91594");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009586, 0.009783, 0.01006, 0.01037, 0.01052, 0.01062, 0.01069, 0.01075, 0.01078", \
            "0.0095, 0.009694, 0.009963, 0.01027, 0.01042, 0.01053, 0.01061, 0.01066, 0.0107", \
            "0.009455, 0.009631, 0.009877, 0.01017, 0.01033, 0.01045, 0.01054, 0.0106, 0.01064", \
            "0.009451, 0.009561, 0.009762, 0.01004, 0.01021, 0.01035, 0.01046, 0.01053, 0.01058", \
            "0.00961, 0.0096, 0.009726, 0.009956, 0.01013, 0.0103, 0.01042, 0.01052, 0.01059", \
            "0.01028, 0.01005, 0.01006, 0.0102, 0.01034, 0.01051, 0.01069, 0.0108, 0.01088", \
            "0.01223, 0.01164, 0.01147, 0.01145, 0.01152, 0.01163, 0.01179, 0.01193, 0.01204", \
            "0.01686, 0.01568, 0.01522, 0.01497, 0.01492, 0.01494, 0.01503, 0.01517, 0.01529");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01446, 0.01452, 0.01479, 0.01512, 0.0153, 0.01543, 0.01552, 0.01558, 0.01563", \
            "0.01439, 0.01445, 0.01472, 0.01505, 0.01523, 0.01536, 0.01546, 0.01552, 0.01557", \
            "0.01434, 0.01439, 0.01465, 0.01498, 0.01516, 0.01529, 0.01539, 0.01547, 0.01552", \
            "0.01431, 0.01432, 0.01454, 0.01486, 0.01505, 0.0152, 0.01531, 0.0154, 0.01546", \
            "0.01447, 0.01435, 0.01448, 0.01476, 0.01496, 0.01514, 0.01527, 0.01537, 0.01544", \
            "0.01514, 0.01477, 0.01477, 0.01495, 0.01512, 0.01531, 0.0155, 0.01561, 0.0157", \
            "0.01712, 0.01636, 0.01615, 0.01616, 0.01626, 0.01641, 0.01658, 0.01676, 0.01689", \
            "0.02177, 0.02047, 0.01991, 0.01966, 0.01964, 0.0197, 0.01983, 0.02, 0.02024");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00352417;
      rise_capacitance : 0.00352398;
      fall_capacitance : 0.00352417;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001735, -0.001756, -0.001777, -0.001799, -0.001818, -0.001832, -0.001842");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002427, 0.002449, 0.00247, 0.002493, 0.002513, 0.002529, 0.002542");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00352417;
      rise_capacitance : 0.00352398;
      fall_capacitance : 0.00352417;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001851, -0.001862, -0.001872, -0.001883, -0.001893, -0.001899, -0.001903");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002544, 0.002555, 0.002566, 0.002577, 0.002587, 0.002596, 0.002603");
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00612983;
      rise_capacitance : 0.00612983;
      fall_capacitance : 0.00606297;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0007105, -0.0009307, -0.0008742, -0.0006136, 9.149e-5, 0.001752, 0.005405");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007137, 0.006968, 0.007058, 0.00735, 0.008086, 0.009775, 0.01345");
        }
      }
    }
  }
}
