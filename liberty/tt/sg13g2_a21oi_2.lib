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
  cell (sg13g2_a21oi_2) {
    area : 14.5152;
    cell_leakage_power : 150.736;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 173.963;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!Y";
      value : 191.779;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 161.489;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 149.983;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 156.79;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 149.984;
    }
    leakage_power () {
      when : "A1&A2&!B1&!Y";
      value : 177.472;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 44.4256;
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
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.037944, 0.059496, 0.09471, 0.17202, 0.26162, 0.40961, 0.65727, 1.07, 1.7577", \
            "0.052128, 0.073427, 0.10887, 0.18663, 0.27646, 0.42463, 0.67243, 1.0852, 1.773", \
            "0.062185, 0.08611, 0.12148, 0.19934, 0.28932, 0.43761, 0.68551, 1.0984, 1.7862", \
            "0.075421, 0.10557, 0.14562, 0.22365, 0.31374, 0.46222, 0.71027, 1.1232, 1.8112", \
            "0.090191, 0.13193, 0.18334, 0.27186, 0.36233, 0.51098, 0.75925, 1.1724, 1.8605", \
            "0.10366, 0.16363, 0.23483, 0.34946, 0.45577, 0.60877, 0.85748, 1.2708, 1.9591", \
            "0.11789, 0.20105, 0.30015, 0.45686, 0.59609, 0.78524, 1.0534, 1.4678, 2.1564", \
            "0.13511, 0.24728, 0.38247, 0.59761, 0.78745, 1.039, 1.3803, 1.854, 2.5518");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020352, 0.048446, 0.096551, 0.20388, 0.32879, 0.53538, 0.88127, 1.4578, 2.4186", \
            "0.021792, 0.048574, 0.0966, 0.2039, 0.32881, 0.53538, 0.88127, 1.4578, 2.4186", \
            "0.02723, 0.051448, 0.096945, 0.20395, 0.32884, 0.5354, 0.88128, 1.4578, 2.4186", \
            "0.036892, 0.062692, 0.10373, 0.20493, 0.32886, 0.53544, 0.88132, 1.4578, 2.4186", \
            "0.056038, 0.085245, 0.12803, 0.21876, 0.33425, 0.53561, 0.88144, 1.4578, 2.4186", \
            "0.092241, 0.12673, 0.17549, 0.26866, 0.37056, 0.55466, 0.88499, 1.4582, 2.4188", \
            "0.15331, 0.19623, 0.25632, 0.3649, 0.47462, 0.64254, 0.93845, 1.4746, 2.4191", \
            "0.24349, 0.30216, 0.38361, 0.52304, 0.65565, 0.84664, 1.1357, 1.6096, 2.4792");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.030971, 0.046982, 0.072509, 0.12785, 0.19162, 0.29671, 0.47235, 0.76485, 1.2522", \
            "0.045659, 0.061662, 0.087362, 0.14291, 0.20678, 0.31194, 0.48763, 0.78015, 1.2675", \
            "0.057803, 0.076976, 0.10272, 0.15827, 0.22218, 0.32737, 0.50309, 0.79564, 1.283", \
            "0.075546, 0.10126, 0.13316, 0.18918, 0.25301, 0.3582, 0.53392, 0.82648, 1.3138", \
            "0.10033, 0.13576, 0.18013, 0.25101, 0.3158, 0.42061, 0.59616, 0.88861, 1.3759", \
            "0.13389, 0.18263, 0.24489, 0.34536, 0.43291, 0.54729, 0.72189, 1.0139, 1.5008", \
            "0.17878, 0.24534, 0.33158, 0.47351, 0.59883, 0.76138, 0.9729, 1.2664, 1.7517", \
            "0.23892, 0.32927, 0.44744, 0.64443, 0.8213, 1.0541, 1.358, 1.7483, 2.259");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021366, 0.040625, 0.073283, 0.14602, 0.23058, 0.37034, 0.60425, 0.99398, 1.6434", \
            "0.024627, 0.041471, 0.073387, 0.14606, 0.2306, 0.37035, 0.60426, 0.99398, 1.6434", \
            "0.032325, 0.047193, 0.075365, 0.14612, 0.23065, 0.37037, 0.60428, 0.99399, 1.6434", \
            "0.04529, 0.063615, 0.087593, 0.14965, 0.23088, 0.37041, 0.60432, 0.99404, 1.6434", \
            "0.066483, 0.091787, 0.1218, 0.1744, 0.24393, 0.37274, 0.60444, 0.99417, 1.6434", \
            "0.099703, 0.13621, 0.17858, 0.24434, 0.3041, 0.41006, 0.61628, 0.99472, 1.6438", \
            "0.15181, 0.20482, 0.2663, 0.36015, 0.44049, 0.54646, 0.71136, 1.037, 1.647", \
            "0.23587, 0.31277, 0.40184, 0.53806, 0.6538, 0.80191, 0.99527, 1.2638, 1.7746");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008626, 0.008986, 0.009187, 0.009312, 0.009358, 0.009387, 0.009406, 0.009417, 0.009425", \
            "0.008332, 0.008608, 0.008875, 0.009122, 0.009234, 0.009312, 0.009365, 0.009399, 0.009421", \
            "0.008248, 0.008454, 0.00869, 0.008969, 0.009119, 0.009233, 0.009314, 0.009368, 0.009403", \
            "0.00821, 0.008339, 0.008507, 0.008766, 0.008941, 0.009097, 0.009219, 0.009307, 0.009364", \
            "0.008397, 0.008392, 0.008454, 0.008607, 0.008753, 0.00892, 0.009077, 0.009204, 0.009295", \
            "0.009515, 0.009154, 0.008945, 0.008833, 0.008832, 0.008892, 0.009001, 0.009119, 0.009224", \
            "0.01318, 0.01214, 0.01127, 0.01044, 0.01002, 0.0097, 0.009492, 0.009396, 0.009365", \
            "0.0218, 0.02004, 0.01816, 0.01589, 0.0145, 0.01322, 0.01211, 0.01122, 0.01059");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003421, 0.003562, 0.003643, 0.003706, 0.003738, 0.003767, 0.003795, 0.003822, 0.003849", \
            "0.003012, 0.003202, 0.003371, 0.00352, 0.003591, 0.003648, 0.003695, 0.003735, 0.003769", \
            "0.002943, 0.003075, 0.003241, 0.003421, 0.003515, 0.003592, 0.003654, 0.003703, 0.003744", \
            "0.003095, 0.003102, 0.003183, 0.003338, 0.00344, 0.003532, 0.003608, 0.00367, 0.003719", \
            "0.00376, 0.003575, 0.003459, 0.003435, 0.003475, 0.003537, 0.0036, 0.003658, 0.003708", \
            "0.005532, 0.005078, 0.004636, 0.004197, 0.003998, 0.003875, 0.003817, 0.003789, 0.003786", \
            "0.009614, 0.008812, 0.007889, 0.006723, 0.006, 0.005363, 0.00486, 0.004505, 0.004258", \
            "0.01838, 0.01718, 0.01565, 0.01339, 0.01174, 0.01006, 0.008483, 0.007153, 0.006127");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.045894, 0.067099, 0.10219, 0.17951, 0.26915, 0.41718, 0.66489, 1.0776, 1.7654", \
            "0.060389, 0.081651, 0.1169, 0.19443, 0.28417, 0.43228, 0.68004, 1.0928, 1.7806", \
            "0.072307, 0.094573, 0.12984, 0.20745, 0.29725, 0.44541, 0.69322, 1.106, 1.7939", \
            "0.088918, 0.11619, 0.1544, 0.23216, 0.32204, 0.47028, 0.71816, 1.131, 1.8189", \
            "0.10989, 0.14647, 0.19474, 0.28088, 0.37107, 0.5195, 0.76749, 1.1804, 1.8684", \
            "0.1329, 0.18467, 0.25063, 0.36119, 0.4657, 0.61766, 0.86612, 1.2792, 1.9673", \
            "0.16017, 0.23166, 0.32301, 0.47318, 0.60929, 0.79616, 1.0626, 1.4767, 2.165", \
            "0.1964, 0.29272, 0.41675, 0.62191, 0.80667, 1.0542, 1.3925, 1.864, 2.5608");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027653, 0.056046, 0.10435, 0.2119, 0.33697, 0.54371, 0.88976, 1.4664, 2.4274", \
            "0.028147, 0.056083, 0.10438, 0.21193, 0.33698, 0.54371, 0.88977, 1.4664, 2.4274", \
            "0.032367, 0.058079, 0.10455, 0.21194, 0.337, 0.54373, 0.88978, 1.4664, 2.4274", \
            "0.04214, 0.067928, 0.11035, 0.21274, 0.3371, 0.54375, 0.88982, 1.4665, 2.4274", \
            "0.061326, 0.090321, 0.13318, 0.22544, 0.34201, 0.54409, 0.88996, 1.4666, 2.4274", \
            "0.09655, 0.13162, 0.1804, 0.27377, 0.37707, 0.56206, 0.89309, 1.4667, 2.4276", \
            "0.15343, 0.19952, 0.2608, 0.36983, 0.47992, 0.64848, 0.94539, 1.4833, 2.4278", \
            "0.23597, 0.30076, 0.38508, 0.52676, 0.66009, 0.85166, 1.141, 1.6169, 2.4873");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.035812, 0.051646, 0.077075, 0.13235, 0.1961, 0.30117, 0.47681, 0.7693, 1.2566", \
            "0.050271, 0.066216, 0.091837, 0.14728, 0.2111, 0.31623, 0.49189, 0.78441, 1.2717", \
            "0.062413, 0.080213, 0.10602, 0.16159, 0.22547, 0.33065, 0.50635, 0.79888, 1.2862", \
            "0.080936, 0.10341, 0.1334, 0.18983, 0.25383, 0.35911, 0.53488, 0.82746, 1.3148", \
            "0.10678, 0.138, 0.17768, 0.24498, 0.31073, 0.4162, 0.59208, 0.88477, 1.3722", \
            "0.14055, 0.18548, 0.24188, 0.33296, 0.41547, 0.53025, 0.70676, 0.99963, 1.4872", \
            "0.1864, 0.24932, 0.32977, 0.45947, 0.5733, 0.72387, 0.93043, 1.2291, 1.7169", \
            "0.25026, 0.33699, 0.4494, 0.6336, 0.79603, 1.0077, 1.2863, 1.6582, 2.1756");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021353, 0.040617, 0.073283, 0.14602, 0.23058, 0.37034, 0.60425, 0.99398, 1.6434", \
            "0.022577, 0.040918, 0.073369, 0.14605, 0.2306, 0.37035, 0.60426, 0.99398, 1.6434", \
            "0.027302, 0.044085, 0.074457, 0.14612, 0.23063, 0.37038, 0.60427, 0.994, 1.6434", \
            "0.037263, 0.055069, 0.08228, 0.14862, 0.23089, 0.37039, 0.6043, 0.99403, 1.6434", \
            "0.056578, 0.077623, 0.10689, 0.16587, 0.24035, 0.37246, 0.60439, 0.99416, 1.6434", \
            "0.090406, 0.11819, 0.15386, 0.21776, 0.28405, 0.40022, 0.61436, 0.99466, 1.6436", \
            "0.14336, 0.18375, 0.23301, 0.31312, 0.3889, 0.50144, 0.68498, 1.0287, 1.6485", \
            "0.22321, 0.28366, 0.35673, 0.47008, 0.56913, 0.70388, 0.89862, 1.1982, 1.7432");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01269, 0.0128, 0.01287, 0.01293, 0.01296, 0.013, 0.01304, 0.01307, 0.01311", \
            "0.01254, 0.01267, 0.01278, 0.0129, 0.01297, 0.01302, 0.01307, 0.01312, 0.01316", \
            "0.01248, 0.01259, 0.01271, 0.01285, 0.01293, 0.013, 0.01306, 0.01312, 0.01317", \
            "0.01244, 0.01252, 0.01262, 0.01277, 0.01286, 0.01295, 0.01303, 0.0131, 0.01316", \
            "0.01256, 0.01258, 0.01262, 0.01272, 0.0128, 0.0129, 0.01299, 0.01307, 0.01314", \
            "0.01346, 0.01326, 0.01311, 0.013, 0.01298, 0.01299, 0.01304, 0.01309, 0.01315", \
            "0.01671, 0.01604, 0.01537, 0.01463, 0.01423, 0.0139, 0.01365, 0.0135, 0.01341", \
            "0.02459, 0.02345, 0.02206, 0.02012, 0.01879, 0.01752, 0.01639, 0.01546, 0.01477");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003668, 0.003744, 0.003792, 0.003833, 0.003857, 0.003881, 0.003906, 0.003931, 0.003957", \
            "0.003321, 0.003466, 0.003583, 0.003686, 0.003737, 0.00378, 0.003817, 0.003851, 0.003881", \
            "0.003184, 0.003323, 0.003462, 0.003602, 0.003673, 0.003733, 0.003782, 0.003823, 0.003859", \
            "0.003115, 0.003211, 0.003335, 0.003495, 0.00359, 0.00367, 0.003737, 0.00379, 0.003835", \
            "0.00332, 0.003317, 0.003356, 0.003455, 0.003539, 0.003624, 0.003699, 0.003762, 0.003814", \
            "0.004428, 0.004188, 0.003991, 0.003836, 0.003788, 0.003779, 0.003797, 0.003819, 0.003847", \
            "0.007804, 0.007138, 0.006433, 0.005628, 0.005171, 0.00479, 0.004501, 0.004307, 0.004168", \
            "0.01561, 0.0145, 0.01311, 0.01115, 0.009799, 0.008483, 0.007304, 0.006337, 0.005603");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.035676, 0.057573, 0.093254, 0.17106, 0.2609, 0.40908, 0.65689, 1.0697, 1.7575", \
            "0.049353, 0.070561, 0.10618, 0.18429, 0.27439, 0.42279, 0.67076, 1.0837, 1.7716", \
            "0.060712, 0.0849, 0.12014, 0.1981, 0.28824, 0.43673, 0.68481, 1.0978, 1.7858", \
            "0.076379, 0.10883, 0.14897, 0.22635, 0.3163, 0.46476, 0.7129, 1.126, 1.814", \
            "0.097364, 0.14125, 0.1963, 0.28469, 0.37405, 0.52201, 0.76989, 1.1829, 1.871", \
            "0.12511, 0.1836, 0.25904, 0.38178, 0.48979, 0.63903, 0.88572, 1.298, 1.9857", \
            "0.16135, 0.23871, 0.33987, 0.50901, 0.66022, 0.8583, 1.1212, 1.5313, 2.2172", \
            "0.20781, 0.31007, 0.44458, 0.67217, 0.88016, 1.1576, 1.5242, 2.0018, 2.6864");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027604, 0.056042, 0.10435, 0.2119, 0.33697, 0.54371, 0.88976, 1.4664, 2.4274", \
            "0.03076, 0.056289, 0.1044, 0.21193, 0.33698, 0.54371, 0.88977, 1.4664, 2.4274", \
            "0.03985, 0.061555, 0.10512, 0.21196, 0.33701, 0.54374, 0.88978, 1.4664, 2.4274", \
            "0.052349, 0.079081, 0.11572, 0.21314, 0.33711, 0.54381, 0.88979, 1.4664, 2.4274", \
            "0.072582, 0.10779, 0.1506, 0.23309, 0.34381, 0.54405, 0.88994, 1.4665, 2.4275", \
            "0.10415, 0.15179, 0.20958, 0.30225, 0.39489, 0.56834, 0.89302, 1.4668, 2.4276", \
            "0.15519, 0.21902, 0.29773, 0.42422, 0.53575, 0.68924, 0.96411, 1.4842, 2.4285", \
            "0.241, 0.32684, 0.43226, 0.60502, 0.75925, 0.96175, 1.2332, 1.6687, 2.4986");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017119, 0.025614, 0.039222, 0.068881, 0.1032, 0.15987, 0.25469, 0.41267, 0.6759", \
            "0.028939, 0.042187, 0.056653, 0.086471, 0.12088, 0.17762, 0.27248, 0.43049, 0.69374", \
            "0.036329, 0.054535, 0.073694, 0.10416, 0.13857, 0.19533, 0.29023, 0.44826, 0.71152", \
            "0.046529, 0.072403, 0.099973, 0.13915, 0.17391, 0.23063, 0.32547, 0.48352, 0.74679", \
            "0.0599, 0.09703, 0.13757, 0.19557, 0.24232, 0.3018, 0.39649, 0.5545, 0.81771", \
            "0.076362, 0.12917, 0.18847, 0.27528, 0.34563, 0.43197, 0.53947, 0.69735, 0.96019", \
            "0.095314, 0.16897, 0.2542, 0.38231, 0.48828, 0.61919, 0.78112, 0.97992, 1.246", \
            "0.11615, 0.21672, 0.33631, 0.5204, 0.67694, 0.87381, 1.1199, 1.4218, 1.791");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0092159, 0.020731, 0.039686, 0.079588, 0.12583, 0.20236, 0.33055, 0.54422, 0.90036", \
            "0.020216, 0.026206, 0.041297, 0.079603, 0.12587, 0.20237, 0.33056, 0.54423, 0.90037", \
            "0.030646, 0.037049, 0.048125, 0.081248, 0.12594, 0.20241, 0.33058, 0.54424, 0.90038", \
            "0.046837, 0.055567, 0.067805, 0.093425, 0.13137, 0.20276, 0.33068, 0.5443, 0.90039", \
            "0.072425, 0.085454, 0.10281, 0.13117, 0.15999, 0.21865, 0.33373, 0.5445, 0.90051", \
            "0.11333, 0.13309, 0.15951, 0.20095, 0.23643, 0.28359, 0.37455, 0.55698, 0.90096", \
            "0.17922, 0.20907, 0.24945, 0.31289, 0.36605, 0.43293, 0.51985, 0.65635, 0.94295", \
            "0.28771, 0.3319, 0.39305, 0.49029, 0.57215, 0.67386, 0.80105, 0.96148, 1.1799");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01146, 0.01175, 0.01197, 0.01216, 0.01225, 0.01232, 0.01238, 0.01243, 0.01248", \
            "0.01121, 0.01139, 0.01162, 0.0119, 0.01206, 0.01219, 0.01229, 0.01238, 0.01245", \
            "0.01125, 0.01134, 0.01149, 0.01175, 0.01192, 0.01209, 0.01222, 0.01233, 0.01242", \
            "0.01152, 0.01147, 0.0115, 0.01165, 0.01179, 0.01196, 0.01212, 0.01226, 0.01237", \
            "0.0123, 0.01208, 0.01191, 0.01181, 0.01183, 0.01191, 0.01204, 0.01218, 0.0123", \
            "0.01424, 0.01371, 0.01324, 0.01274, 0.01248, 0.01231, 0.01224, 0.01225, 0.01232", \
            "0.01866, 0.01764, 0.01665, 0.01548, 0.01473, 0.01403, 0.01344, 0.01303, 0.01278", \
            "0.02821, 0.02652, 0.02468, 0.02235, 0.02075, 0.0191, 0.01747, 0.01602, 0.01487");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001697, -0.001122, -0.0008261, -0.0006574, -0.0005992, -0.0005626, -0.0005396, -0.0005252, -0.0005159", \
            "-0.001976, -0.001561, -0.001163, -0.000832, -0.0006933, -0.0005986, -0.0005365, -0.0004971, -0.0004722", \
            "-0.001937, -0.001702, -0.00136, -0.000985, -0.0008025, -0.0006687, -0.0005768, -0.0005169, -0.0004788", \
            "-0.001625, -0.001642, -0.001477, -0.001156, -0.0009502, -0.0007786, -0.0006498, -0.0005613, -0.0005031", \
            "-0.0006724, -0.001053, -0.0012, -0.001145, -0.001014, -0.0008582, -0.0007195, -0.0006115, -0.0005353", \
            "0.001611, 0.0007932, 0.0001506, -0.0003968, -0.0005606, -0.0006117, -0.0005841, -0.0005419, -0.0004978", \
            "0.006578, 0.005194, 0.003876, 0.00243, 0.001598, 0.0008906, 0.0004033, 0.0001212, -6.436e-5", \
            "0.01697, 0.01491, 0.01268, 0.009806, 0.007905, 0.006051, 0.004348, 0.002924, 0.00184");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026773, 0.048512, 0.084015, 0.16158, 0.25128, 0.39934, 0.64705, 1.0598, 1.7476", \
            "0.039287, 0.061619, 0.096904, 0.17477, 0.26474, 0.41303, 0.66092, 1.0738, 1.7616", \
            "0.04717, 0.075664, 0.11094, 0.18857, 0.27858, 0.42698, 0.67497, 1.0879, 1.7758", \
            "0.057966, 0.095943, 0.13956, 0.21688, 0.30666, 0.45499, 0.70305, 1.1161, 1.8041", \
            "0.07252, 0.12331, 0.18304, 0.27529, 0.36444, 0.51225, 0.76004, 1.173, 1.861", \
            "0.091861, 0.15912, 0.24046, 0.36857, 0.47929, 0.62937, 0.87591, 1.2882, 1.9758", \
            "0.11691, 0.20585, 0.31451, 0.49045, 0.64531, 0.84652, 1.1115, 1.5215, 2.2073", \
            "0.14879, 0.26616, 0.41058, 0.64679, 0.85939, 1.1409, 1.5112, 1.9916, 2.6766");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020121, 0.048435, 0.096552, 0.20388, 0.3288, 0.53538, 0.88127, 1.4578, 2.4186", \
            "0.027296, 0.0498, 0.096574, 0.20389, 0.32881, 0.53538, 0.88128, 1.4578, 2.4186", \
            "0.035292, 0.056978, 0.09826, 0.20394, 0.32882, 0.53538, 0.88128, 1.4578, 2.4186", \
            "0.046862, 0.075149, 0.11082, 0.20574, 0.32895, 0.53546, 0.88131, 1.4578, 2.4186", \
            "0.065251, 0.1027, 0.14669, 0.22759, 0.33658, 0.53559, 0.88145, 1.4578, 2.4186", \
            "0.094873, 0.1447, 0.20431, 0.29829, 0.38976, 0.56188, 0.88477, 1.4579, 2.4186", \
            "0.14402, 0.2099, 0.29031, 0.41885, 0.53127, 0.68474, 0.95818, 1.4767, 2.4197", \
            "0.22918, 0.31578, 0.42268, 0.59734, 0.7529, 0.9566, 1.2292, 1.6629, 2.4911");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016928, 0.025425, 0.039014, 0.068625, 0.10289, 0.15946, 0.25413, 0.41188, 0.67477", \
            "0.028511, 0.041912, 0.056415, 0.0862, 0.12056, 0.17721, 0.27192, 0.4297, 0.69261", \
            "0.035705, 0.054142, 0.073401, 0.10386, 0.13824, 0.19492, 0.28967, 0.44746, 0.71039", \
            "0.045556, 0.071792, 0.099518, 0.1388, 0.17352, 0.23017, 0.32491, 0.48273, 0.74565", \
            "0.058264, 0.095978, 0.13681, 0.19496, 0.24177, 0.30131, 0.3959, 0.55367, 0.81656", \
            "0.073375, 0.12723, 0.18704, 0.27421, 0.34468, 0.43109, 0.53883, 0.69641, 0.95899", \
            "0.089237, 0.1651, 0.25135, 0.38017, 0.48647, 0.61763, 0.77977, 0.97867, 1.2448", \
            "0.1019, 0.20695, 0.32921, 0.51594, 0.67321, 0.87071, 1.1173, 1.4198, 1.7893");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0072055, 0.017018, 0.034815, 0.074587, 0.12089, 0.19746, 0.32568, 0.53938, 0.89554", \
            "0.015235, 0.02258, 0.036568, 0.074607, 0.12092, 0.19747, 0.32569, 0.53939, 0.89555", \
            "0.022015, 0.03176, 0.043497, 0.076342, 0.12095, 0.1975, 0.32572, 0.5394, 0.89556", \
            "0.033308, 0.04726, 0.062094, 0.088496, 0.12624, 0.19786, 0.32578, 0.53944, 0.89559", \
            "0.051844, 0.072798, 0.09435, 0.12562, 0.15509, 0.21384, 0.32889, 0.53968, 0.89564", \
            "0.082175, 0.11384, 0.14671, 0.19284, 0.23029, 0.27892, 0.3688, 0.55193, 0.89622", \
            "0.13252, 0.17988, 0.22996, 0.30054, 0.35674, 0.42588, 0.51497, 0.65108, 0.93804", \
            "0.21923, 0.28799, 0.36349, 0.47141, 0.55805, 0.66356, 0.79329, 0.95593, 1.1755");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007998, 0.008415, 0.008692, 0.008882, 0.008954, 0.009003, 0.009033, 0.009053, 0.009064", \
            "0.007889, 0.008078, 0.008322, 0.008606, 0.008754, 0.008866, 0.008945, 0.008997, 0.00903", \
            "0.008005, 0.00806, 0.008206, 0.008454, 0.008619, 0.008762, 0.008872, 0.008949, 0.009", \
            "0.008369, 0.008254, 0.008245, 0.008358, 0.008486, 0.008633, 0.008767, 0.008874, 0.008949", \
            "0.009291, 0.008934, 0.008696, 0.008545, 0.008534, 0.00859, 0.008687, 0.008794, 0.008887", \
            "0.01143, 0.01069, 0.0101, 0.00951, 0.009208, 0.008995, 0.008892, 0.008869, 0.008899", \
            "0.01611, 0.01479, 0.01362, 0.01231, 0.0115, 0.01074, 0.0101, 0.009651, 0.009362", \
            "0.02596, 0.02392, 0.02182, 0.01928, 0.01758, 0.01585, 0.01416, 0.01266, 0.01146");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001713, -0.001127, -0.0008277, -0.0006578, -0.0005994, -0.0005627, -0.0005397, -0.0005252, -0.0005159", \
            "-0.001984, -0.001567, -0.001166, -0.0008328, -0.0006936, -0.0005988, -0.0005366, -0.0004971, -0.0004722", \
            "-0.00194, -0.001706, -0.001363, -0.000986, -0.000803, -0.0006689, -0.0005768, -0.0005169, -0.0004788", \
            "-0.001625, -0.001643, -0.001479, -0.001157, -0.0009508, -0.0007789, -0.0006498, -0.0005613, -0.0005031", \
            "-0.0007101, -0.001055, -0.0012, -0.001146, -0.001014, -0.0008585, -0.0007196, -0.0006115, -0.0005353", \
            "0.001466, 0.0006864, 8.638e-5, -0.0003968, -0.0005606, -0.0006117, -0.0005842, -0.000542, -0.0004978", \
            "0.006208, 0.004885, 0.003618, 0.002244, 0.001479, 0.0008535, 0.0004033, 0.0001212, -6.436e-5", \
            "0.01613, 0.01417, 0.01203, 0.009254, 0.007427, 0.00567, 0.00409, 0.002797, 0.001825");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00647305;
      rise_capacitance : 0.00644796;
      fall_capacitance : 0.00647305;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004175, -0.004174, -0.004174, -0.004174, -0.004173, -0.004172, -0.004169");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005281, 0.005281, 0.005281, 0.005282, 0.005282, 0.005283, 0.005285");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0063577;
      rise_capacitance : 0.0063577;
      fall_capacitance : 0.00625698;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004281, -0.004281, -0.004281, -0.004281, -0.00428, -0.00428, -0.00428");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004413, 0.004318, 0.004306, 0.004299, 0.004294, 0.004291, 0.004289");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671968;
      rise_capacitance : 0.00671936;
      fall_capacitance : 0.00671968;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000785, -0.000785, -0.000785, -0.0007849, -0.0007849, -0.0007848, -0.0007846");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0007861, 0.0007861, 0.0007861, 0.0007861, 0.0007862, 0.0007863, 0.0007865");
        }
      }
    }
  }
}
