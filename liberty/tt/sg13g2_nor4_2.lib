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
  cell (sg13g2_nor4_2) {
    area : 21.7728;
    cell_leakage_power : 90.7961;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 322.978;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!Y";
      value : 233.574;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!Y";
      value : 174.104;
    }
    leakage_power () {
      when : "!A&!B&C&D&!Y";
      value : 111.595;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!Y";
      value : 130.356;
    }
    leakage_power () {
      when : "!A&B&!C&D&!Y";
      value : 78.2204;
    }
    leakage_power () {
      when : "!A&B&C&!D&!Y";
      value : 68.5038;
    }
    leakage_power () {
      when : "!A&B&C&D&!Y";
      value : 58.0881;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!Y";
      value : 87.5397;
    }
    leakage_power () {
      when : "A&!B&!C&D&!Y";
      value : 42.6077;
    }
    leakage_power () {
      when : "A&!B&C&!D&!Y";
      value : 36.0934;
    }
    leakage_power () {
      when : "A&!B&C&D&!Y";
      value : 34.9617;
    }
    leakage_power () {
      when : "A&B&!C&!D&!Y";
      value : 26.6144;
    }
    leakage_power () {
      when : "A&B&!C&D&!Y";
      value : 20.2118;
    }
    leakage_power () {
      when : "A&B&C&!D&!Y";
      value : 15.7408;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 11.549;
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
      function : "!(A|B|C|D)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10105, 0.14391, 0.21547, 0.37338, 0.5565, 0.85897, 1.3652, 2.2087, 3.6144", \
            "0.11375, 0.1563, 0.22804, 0.38653, 0.57004, 0.87284, 1.3793, 2.2229, 3.6288", \
            "0.12495, 0.16729, 0.23886, 0.39741, 0.58108, 0.88409, 1.3907, 2.2345, 3.6404", \
            "0.14352, 0.18622, 0.25756, 0.41596, 0.5997, 0.90288, 1.4097, 2.2538, 3.6598", \
            "0.16654, 0.21479, 0.28981, 0.44795, 0.63156, 0.93474, 1.4417, 2.286, 3.6923", \
            "0.19177, 0.24981, 0.33541, 0.50533, 0.68952, 0.99257, 1.4994, 2.3437, 3.7502", \
            "0.21192, 0.28971, 0.39543, 0.59143, 0.79442, 1.1058, 1.6121, 2.456, 3.8622", \
            "0.23712, 0.34214, 0.47986, 0.71923, 0.95434, 1.3037, 1.8402, 2.6851, 4.089");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.063968, 0.12034, 0.21675, 0.43165, 0.68167, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.064042, 0.12036, 0.21676, 0.43166, 0.68168, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.064179, 0.12038, 0.21679, 0.43168, 0.68169, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.067825, 0.12171, 0.21684, 0.43169, 0.68174, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.07984, 0.13325, 0.22354, 0.43269, 0.68182, 1.0952, 1.7873, 2.9409, 4.8634", \
            "0.10475, 0.15984, 0.25143, 0.45012, 0.68979, 1.0961, 1.7876, 2.9409, 4.8636", \
            "0.16551, 0.22027, 0.31237, 0.5123, 0.73888, 1.1253, 1.7958, 2.9415, 4.8638", \
            "0.28545, 0.34227, 0.43669, 0.63912, 0.87008, 1.2454, 1.8757, 2.9753, 4.8667");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0225, 0.032065, 0.047213, 0.078851, 0.11433, 0.17198, 0.26754, 0.42599, 0.68944", \
            "0.040965, 0.050422, 0.064941, 0.09638, 0.13184, 0.18949, 0.28505, 0.44351, 0.70696", \
            "0.055141, 0.067613, 0.083191, 0.11416, 0.14956, 0.2072, 0.30276, 0.46122, 0.72467", \
            "0.076405, 0.09371, 0.11544, 0.14988, 0.18496, 0.24251, 0.33804, 0.49648, 0.75991", \
            "0.10663, 0.13137, 0.16288, 0.2129, 0.25561, 0.31373, 0.40915, 0.56747, 0.83083", \
            "0.14691, 0.18236, 0.22866, 0.30317, 0.36709, 0.44841, 0.55217, 0.71022, 0.9733", \
            "0.19757, 0.2477, 0.31476, 0.42553, 0.52195, 0.64476, 0.8001, 0.99444, 1.2591", \
            "0.25817, 0.32772, 0.42268, 0.58346, 0.72687, 0.9122, 1.1486, 1.4429, 1.8065");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016823, 0.028983, 0.048105, 0.088735, 0.13528, 0.21197, 0.34031, 0.55418, 0.91056", \
            "0.022268, 0.030981, 0.048095, 0.088505, 0.13518, 0.21197, 0.34032, 0.55419, 0.91056", \
            "0.030793, 0.038531, 0.052391, 0.089091, 0.13509, 0.21199, 0.34032, 0.5542, 0.91057", \
            "0.045293, 0.055685, 0.068719, 0.09821, 0.13857, 0.21197, 0.34045, 0.55426, 0.91059", \
            "0.069783, 0.08479, 0.10292, 0.13199, 0.16279, 0.22448, 0.34243, 0.55438, 0.91068", \
            "0.1099, 0.13277, 0.15978, 0.20122, 0.23739, 0.28572, 0.38071, 0.56548, 0.9108", \
            "0.17412, 0.20974, 0.25171, 0.31465, 0.36733, 0.43411, 0.52145, 0.66243, 0.95221", \
            "0.27673, 0.33209, 0.39789, 0.49638, 0.57726, 0.67776, 0.80376, 0.96382, 1.1842");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01931, 0.0195, 0.01964, 0.01973, 0.01974, 0.01967, 0.01941, 0.01886, 0.01781", \
            "0.01888, 0.01903, 0.01919, 0.01936, 0.01943, 0.01939, 0.01917, 0.01864, 0.01761", \
            "0.01871, 0.01883, 0.01897, 0.01915, 0.01923, 0.01923, 0.01904, 0.01853, 0.01752", \
            "0.01855, 0.01864, 0.01875, 0.01891, 0.019, 0.01903, 0.01888, 0.01841, 0.01743", \
            "0.01841, 0.01849, 0.01857, 0.01869, 0.01877, 0.01881, 0.01871, 0.01829, 0.01736", \
            "0.01851, 0.0185, 0.01852, 0.01858, 0.01863, 0.01866, 0.01857, 0.01822, 0.01736", \
            "0.02021, 0.01977, 0.01944, 0.01916, 0.01903, 0.01893, 0.01877, 0.01841, 0.01759", \
            "0.02725, 0.02589, 0.02449, 0.02294, 0.02206, 0.02128, 0.02056, 0.01981, 0.01877");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00445, 0.004491, 0.004536, 0.004599, 0.004646, 0.004697, 0.004753, 0.00481, 0.004868", \
            "0.004334, 0.004414, 0.004492, 0.004583, 0.004641, 0.004701, 0.004762, 0.004822, 0.004883", \
            "0.0043, 0.004388, 0.004483, 0.004593, 0.004662, 0.00473, 0.004796, 0.00486, 0.004923", \
            "0.004377, 0.004429, 0.00451, 0.004625, 0.0047, 0.004773, 0.004844, 0.004911, 0.004976", \
            "0.004847, 0.004779, 0.004755, 0.004783, 0.004826, 0.004878, 0.004932, 0.004988, 0.005046", \
            "0.006324, 0.00603, 0.005743, 0.005467, 0.005343, 0.005263, 0.005222, 0.0052, 0.005202", \
            "0.01005, 0.009423, 0.008681, 0.007734, 0.007154, 0.006646, 0.006239, 0.005942, 0.005726", \
            "0.01848, 0.01745, 0.01609, 0.01402, 0.01252, 0.01099, 0.009596, 0.00843, 0.007526");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.095276, 0.13814, 0.20969, 0.3676, 0.55072, 0.8532, 1.3594, 2.2029, 3.6086", \
            "0.1072, 0.14975, 0.22149, 0.37998, 0.56348, 0.86629, 1.3727, 2.2164, 3.6222", \
            "0.11842, 0.16077, 0.23234, 0.39087, 0.57454, 0.87755, 1.3842, 2.228, 3.6339", \
            "0.13665, 0.18055, 0.25189, 0.41026, 0.59398, 0.89715, 1.404, 2.248, 3.6541", \
            "0.15896, 0.21091, 0.28822, 0.44645, 0.63007, 0.93329, 1.4403, 2.2846, 3.6909", \
            "0.18408, 0.25086, 0.34318, 0.51724, 0.70149, 1.0045, 1.5115, 2.3558, 3.7623", \
            "0.21356, 0.30296, 0.42144, 0.63047, 0.83806, 1.1497, 1.6559, 2.4996, 3.9058", \
            "0.26994, 0.38536, 0.53757, 0.8002, 1.051, 1.4115, 1.9506, 2.7939, 4.1976");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.063966, 0.12034, 0.21675, 0.43165, 0.68167, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.064054, 0.12036, 0.21677, 0.43167, 0.68168, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.064458, 0.12042, 0.21679, 0.43169, 0.6817, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.071237, 0.12345, 0.217, 0.43174, 0.68171, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.088492, 0.14066, 0.22736, 0.43335, 0.68183, 1.0952, 1.7873, 2.9409, 4.8634", \
            "0.1236, 0.17796, 0.26575, 0.45631, 0.69192, 1.0959, 1.7877, 2.941, 4.8636", \
            "0.1942, 0.25156, 0.34362, 0.53605, 0.75259, 1.1301, 1.7958, 2.9415, 4.864", \
            "0.30399, 0.37173, 0.47725, 0.68787, 0.91502, 1.2756, 1.8878, 2.9757, 4.8653");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023357, 0.032534, 0.046987, 0.077599, 0.11242, 0.16948, 0.26455, 0.42261, 0.68575", \
            "0.04093, 0.050335, 0.06453, 0.095162, 0.13001, 0.18709, 0.28217, 0.44024, 0.70338", \
            "0.054181, 0.066778, 0.082436, 0.11288, 0.14773, 0.20481, 0.2999, 0.45798, 0.72112", \
            "0.073583, 0.091376, 0.1135, 0.14833, 0.18307, 0.24012, 0.3352, 0.49326, 0.75639", \
            "0.10044, 0.12622, 0.15878, 0.20979, 0.25317, 0.31131, 0.4063, 0.56423, 0.82732", \
            "0.13503, 0.17243, 0.22065, 0.2974, 0.3625, 0.44468, 0.54922, 0.707, 0.96979", \
            "0.17605, 0.2296, 0.30014, 0.41477, 0.51361, 0.6384, 0.79535, 0.99071, 1.2556", \
            "0.21929, 0.29474, 0.39589, 0.56382, 0.71141, 0.90063, 1.1401, 1.4367, 1.802");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015953, 0.027167, 0.045334, 0.085259, 0.13162, 0.20828, 0.33661, 0.55046, 0.90678", \
            "0.020771, 0.029138, 0.045644, 0.085258, 0.13165, 0.20829, 0.33663, 0.55046, 0.90678", \
            "0.028858, 0.0367, 0.050211, 0.086062, 0.13172, 0.20832, 0.33665, 0.55048, 0.9068", \
            "0.042802, 0.053459, 0.066775, 0.095715, 0.13536, 0.20851, 0.33673, 0.55051, 0.90682", \
            "0.066485, 0.081996, 0.1006, 0.13007, 0.1604, 0.22157, 0.3389, 0.55058, 0.90694", \
            "0.10528, 0.12909, 0.15693, 0.19922, 0.23545, 0.28373, 0.37775, 0.56215, 0.90714", \
            "0.16747, 0.20474, 0.24804, 0.31217, 0.3653, 0.43255, 0.51987, 0.65959, 0.94867", \
            "0.26725, 0.32551, 0.39358, 0.49377, 0.57542, 0.67604, 0.80237, 0.96237, 1.1819");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01596, 0.01615, 0.01628, 0.01638, 0.01639, 0.01631, 0.01606, 0.0155, 0.01446", \
            "0.01548, 0.01563, 0.01579, 0.01596, 0.01602, 0.01599, 0.01577, 0.01524, 0.01422", \
            "0.01527, 0.0154, 0.01554, 0.01571, 0.0158, 0.0158, 0.01561, 0.0151, 0.01409", \
            "0.01509, 0.01518, 0.01529, 0.01545, 0.01555, 0.01557, 0.01542, 0.01495, 0.01398", \
            "0.01496, 0.01503, 0.01511, 0.01522, 0.01531, 0.01535, 0.01524, 0.01483, 0.0139", \
            "0.01524, 0.01517, 0.01515, 0.01517, 0.0152, 0.01522, 0.01512, 0.01476, 0.01389", \
            "0.0175, 0.01691, 0.01645, 0.01603, 0.01582, 0.01564, 0.01541, 0.015, 0.01414", \
            "0.02485, 0.02341, 0.02194, 0.02025, 0.01924, 0.01831, 0.01745, 0.01656, 0.01541");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003584, 0.003639, 0.003684, 0.003733, 0.003765, 0.0038, 0.003836, 0.003873, 0.003912", \
            "0.003515, 0.003647, 0.00376, 0.003867, 0.003924, 0.003976, 0.004024, 0.004069, 0.004112", \
            "0.003483, 0.003625, 0.003768, 0.003913, 0.003991, 0.004058, 0.004117, 0.004169, 0.004216", \
            "0.00356, 0.003652, 0.003781, 0.003946, 0.004042, 0.004126, 0.004197, 0.004258, 0.004312", \
            "0.004043, 0.003986, 0.003991, 0.004069, 0.004144, 0.004219, 0.004286, 0.004344, 0.004397", \
            "0.005531, 0.005226, 0.004941, 0.004696, 0.004604, 0.004558, 0.004544, 0.004537, 0.004544", \
            "0.009176, 0.008542, 0.007799, 0.006871, 0.00632, 0.005853, 0.00549, 0.005229, 0.005035", \
            "0.01723, 0.01623, 0.0149, 0.01291, 0.01146, 0.01001, 0.00869, 0.007599, 0.006755");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.080832, 0.12369, 0.19525, 0.35316, 0.53628, 0.83875, 1.3449, 2.1884, 3.5942", \
            "0.091544, 0.13409, 0.20582, 0.3643, 0.54781, 0.85061, 1.3571, 2.2007, 3.6065", \
            "0.10251, 0.14489, 0.21644, 0.37496, 0.55863, 0.86164, 1.3683, 2.2121, 3.618", \
            "0.11969, 0.16615, 0.23757, 0.39595, 0.57967, 0.88284, 1.3897, 2.2337, 3.6398", \
            "0.14193, 0.19994, 0.28048, 0.43895, 0.62257, 0.92574, 1.4328, 2.277, 3.6833", \
            "0.17066, 0.24687, 0.34781, 0.52665, 0.71062, 1.0135, 1.5203, 2.3645, 3.771", \
            "0.21805, 0.31512, 0.44485, 0.66906, 0.88236, 1.1931, 1.6989, 2.5421, 3.9478", \
            "0.29525, 0.42049, 0.58665, 0.87421, 1.1447, 1.521, 2.0628, 2.9043, 4.3073");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.063947, 0.12033, 0.21675, 0.43165, 0.68167, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.064012, 0.12035, 0.21677, 0.43166, 0.68168, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.06572, 0.12053, 0.21677, 0.43169, 0.6817, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.077359, 0.12663, 0.21754, 0.43175, 0.68171, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.099678, 0.15159, 0.23271, 0.43416, 0.68178, 1.0953, 1.7873, 2.9409, 4.8635", \
            "0.13961, 0.19679, 0.28321, 0.46402, 0.6938, 1.0956, 1.7876, 2.9411, 4.8635", \
            "0.20282, 0.27037, 0.37081, 0.56325, 0.76995, 1.1359, 1.7947, 2.9412, 4.8639", \
            "0.29999, 0.38316, 0.50553, 0.73513, 0.96597, 1.3138, 1.9052, 2.9757, 4.8642");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022865, 0.031334, 0.045034, 0.074844, 0.10923, 0.16592, 0.26069, 0.41851, 0.68145", \
            "0.039194, 0.048914, 0.062687, 0.092606, 0.12704, 0.18377, 0.27856, 0.43639, 0.69935", \
            "0.050882, 0.064208, 0.080405, 0.11036, 0.14481, 0.20155, 0.29635, 0.45419, 0.71715", \
            "0.06749, 0.086663, 0.10994, 0.1457, 0.18014, 0.23688, 0.33167, 0.48951, 0.75246", \
            "0.089626, 0.11777, 0.15237, 0.20532, 0.24974, 0.30808, 0.40275, 0.56048, 0.82341", \
            "0.11664, 0.15786, 0.20948, 0.28958, 0.35665, 0.44005, 0.54566, 0.70326, 0.96587", \
            "0.14554, 0.20516, 0.28119, 0.40145, 0.50327, 0.63081, 0.78983, 0.98632, 1.2516", \
            "0.16868, 0.25352, 0.36347, 0.5408, 0.69362, 0.88729, 1.1306, 1.4299, 1.797");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013348, 0.023861, 0.041699, 0.081525, 0.12788, 0.20452, 0.33281, 0.54659, 0.90284", \
            "0.018965, 0.026655, 0.042523, 0.081559, 0.12791, 0.20453, 0.33282, 0.5466, 0.90284", \
            "0.026675, 0.034856, 0.047646, 0.082726, 0.12795, 0.20458, 0.33284, 0.5466, 0.90284", \
            "0.040175, 0.051281, 0.064979, 0.092867, 0.13235, 0.20488, 0.33289, 0.54665, 0.90289", \
            "0.063077, 0.079378, 0.098492, 0.12861, 0.1586, 0.21892, 0.33547, 0.54682, 0.90301", \
            "0.10053, 0.12569, 0.15437, 0.19724, 0.23379, 0.28195, 0.37451, 0.55862, 0.90333", \
            "0.16082, 0.20028, 0.24494, 0.30999, 0.36325, 0.4309, 0.51817, 0.65647, 0.94489", \
            "0.25869, 0.3204, 0.39052, 0.49195, 0.57374, 0.67435, 0.80078, 0.9608, 1.1794");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01184, 0.01203, 0.01217, 0.01227, 0.01228, 0.0122, 0.01195, 0.0114, 0.01036", \
            "0.01159, 0.01175, 0.01191, 0.01208, 0.01214, 0.01211, 0.0119, 0.01137, 0.01035", \
            "0.0115, 0.01162, 0.01176, 0.01194, 0.01203, 0.01202, 0.01184, 0.01134, 0.01033", \
            "0.01141, 0.0115, 0.01161, 0.01177, 0.01186, 0.01189, 0.01175, 0.01128, 0.0103", \
            "0.01145, 0.01148, 0.01153, 0.01163, 0.0117, 0.01174, 0.01163, 0.01121, 0.01028", \
            "0.01223, 0.01201, 0.01187, 0.01178, 0.01176, 0.01173, 0.0116, 0.0112, 0.01032", \
            "0.01525, 0.01449, 0.01382, 0.01315, 0.01278, 0.01245, 0.0121, 0.01159, 0.01066", \
            "0.02256, 0.02111, 0.01962, 0.01785, 0.01671, 0.01559, 0.01452, 0.01343, 0.0121");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002738, 0.00288, 0.002965, 0.00303, 0.003061, 0.003087, 0.00311, 0.003133, 0.003154", \
            "0.002691, 0.002929, 0.003123, 0.003285, 0.003359, 0.003416, 0.00346, 0.003495, 0.003524", \
            "0.002649, 0.002875, 0.0031, 0.003314, 0.003417, 0.003496, 0.003557, 0.003603, 0.003639", \
            "0.002728, 0.002864, 0.003058, 0.003298, 0.003429, 0.003534, 0.003616, 0.003677, 0.003723", \
            "0.003239, 0.00318, 0.003213, 0.003353, 0.003469, 0.003578, 0.003665, 0.003733, 0.003784", \
            "0.004761, 0.00442, 0.004123, 0.003904, 0.003849, 0.003844, 0.003865, 0.003881, 0.003898", \
            "0.008365, 0.007688, 0.006916, 0.005986, 0.005459, 0.005035, 0.004721, 0.004502, 0.004337", \
            "0.01615, 0.01511, 0.01377, 0.0118, 0.01039, 0.009, 0.007757, 0.006744, 0.005963");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.053145, 0.096981, 0.16931, 0.32778, 0.51111, 0.81373, 1.32, 2.1636, 3.5693", \
            "0.06325, 0.10562, 0.17791, 0.33715, 0.52106, 0.82418, 1.3309, 2.1747, 3.5806", \
            "0.07623, 0.11702, 0.18863, 0.34764, 0.5317, 0.83507, 1.342, 2.186, 3.5921", \
            "0.094264, 0.14229, 0.21213, 0.3701, 0.55389, 0.8573, 1.3644, 2.2087, 3.6149", \
            "0.11957, 0.18146, 0.26242, 0.41831, 0.60096, 0.9036, 1.4104, 2.2547, 3.6611", \
            "0.15542, 0.23486, 0.3404, 0.51964, 0.70002, 1.0004, 1.5054, 2.3487, 3.7546", \
            "0.20796, 0.30912, 0.44504, 0.67991, 0.89711, 1.2016, 1.7022, 2.5415, 3.9447", \
            "0.28688, 0.41708, 0.59061, 0.89374, 1.1795, 1.5705, 2.1094, 2.9398, 4.335");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.06251, 0.12012, 0.21674, 0.43165, 0.68167, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.06175, 0.1194, 0.21673, 0.43167, 0.68168, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.067871, 0.11958, 0.21652, 0.43166, 0.68169, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.083834, 0.12998, 0.21776, 0.43173, 0.68172, 1.0951, 1.7873, 2.9408, 4.8634", \
            "0.10215, 0.16044, 0.23872, 0.43413, 0.68174, 1.0952, 1.7873, 2.9409, 4.8635", \
            "0.13574, 0.20444, 0.29842, 0.47412, 0.69658, 1.0953, 1.7876, 2.941, 4.8636", \
            "0.19185, 0.27529, 0.39062, 0.59415, 0.79522, 1.1477, 1.795, 2.9412, 4.8639", \
            "0.28705, 0.3905, 0.53231, 0.78691, 1.0295, 1.3731, 1.9408, 2.9831, 4.8645");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019519, 0.027829, 0.041328, 0.070901, 0.10515, 0.16172, 0.25639, 0.41413, 0.67702", \
            "0.033664, 0.045109, 0.058987, 0.088696, 0.12303, 0.17965, 0.27436, 0.43212, 0.69503", \
            "0.042737, 0.058631, 0.07642, 0.10646, 0.14079, 0.19744, 0.29217, 0.44995, 0.71286", \
            "0.054986, 0.078027, 0.1039, 0.14169, 0.17617, 0.23279, 0.32749, 0.48527, 0.74819", \
            "0.070139, 0.10407, 0.14276, 0.1991, 0.24499, 0.30397, 0.39852, 0.55627, 0.81914", \
            "0.086475, 0.13623, 0.19404, 0.27949, 0.34899, 0.43446, 0.54143, 0.69901, 0.96159", \
            "0.099249, 0.17125, 0.25649, 0.38501, 0.49104, 0.62167, 0.78321, 0.9814, 1.2473", \
            "0.097561, 0.19993, 0.32355, 0.5137, 0.6732, 0.87233, 1.1199, 1.4224, 1.7917");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0096155, 0.019948, 0.037744, 0.077507, 0.1238, 0.20038, 0.3286, 0.5423, 0.89846", \
            "0.017132, 0.024171, 0.038887, 0.077543, 0.12383, 0.2004, 0.32861, 0.54231, 0.89847", \
            "0.024519, 0.03309, 0.045102, 0.078851, 0.12392, 0.20044, 0.32862, 0.54232, 0.89847", \
            "0.037406, 0.049188, 0.063198, 0.090314, 0.12883, 0.20069, 0.32873, 0.54238, 0.89848", \
            "0.059282, 0.076691, 0.09633, 0.12672, 0.15645, 0.21585, 0.33158, 0.54259, 0.89861", \
            "0.095584, 0.12223, 0.15174, 0.19512, 0.2319, 0.27979, 0.37065, 0.55459, 0.89907", \
            "0.15545, 0.19664, 0.24205, 0.30757, 0.36122, 0.42863, 0.51625, 0.65278, 0.94059", \
            "0.25554, 0.31848, 0.38914, 0.49036, 0.57185, 0.67263, 0.79854, 0.95881, 1.1772");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01096, 0.01129, 0.01152, 0.01169, 0.01173, 0.01167, 0.01144, 0.0109, 0.009872", \
            "0.01071, 0.01091, 0.01114, 0.01141, 0.01153, 0.01154, 0.01136, 0.01086, 0.009857", \
            "0.01075, 0.01084, 0.011, 0.01125, 0.01139, 0.01144, 0.0113, 0.01083, 0.009846", \
            "0.01099, 0.01095, 0.01099, 0.01112, 0.01124, 0.01131, 0.01121, 0.01078, 0.009831", \
            "0.01168, 0.01147, 0.01132, 0.01123, 0.01124, 0.01124, 0.01113, 0.01074, 0.009832", \
            "0.01332, 0.01285, 0.01243, 0.01199, 0.01175, 0.01155, 0.0113, 0.01085, 0.009941", \
            "0.01702, 0.01612, 0.01528, 0.01427, 0.01361, 0.01297, 0.01233, 0.01159, 0.0105", \
            "0.02509, 0.02351, 0.02191, 0.01997, 0.01862, 0.0172, 0.01574, 0.01423, 0.01252");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.00128, -0.0008413, -0.0006053, -0.000464, -0.0004137, -0.0003816, -0.0003611, -0.000348, -0.0003393", \
            "-0.00152, -0.001098, -0.0007492, -0.0004744, -0.0003615, -0.0002849, -0.0002347, -0.0002026, -0.0001819", \
            "-0.001562, -0.00123, -0.0008805, -0.0005511, -0.0004017, -0.0002951, -0.000223, -0.0001763, -0.0001463", \
            "-0.00144, -0.00128, -0.001011, -0.0006684, -0.0004849, -0.0003438, -0.0002429, -0.0001754, -0.0001315", \
            "-0.0008431, -0.0009635, -0.0009181, -0.0007094, -0.0005412, -0.0003877, -0.0002697, -0.0001858, -0.0001295", \
            "0.0008303, 0.0003251, -4.126e-5, -0.0002492, -0.0002641, -0.000221, -0.000156, -0.0001097, -7.592e-5", \
            "0.004707, 0.003737, 0.002765, 0.001743, 0.001228, 0.0008459, 0.000586, 0.0004173, 0.0002884", \
            "0.01301, 0.01152, 0.009783, 0.007487, 0.005997, 0.004621, 0.003445, 0.00251, 0.001799");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00643047;
      rise_capacitance : 0.00639759;
      fall_capacitance : 0.00643047;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003288, -0.003576, -0.003671, -0.003752, -0.003818, -0.003871, -0.003914");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003298, 0.003581, 0.003675, 0.003756, 0.003822, 0.003875, 0.003918");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00645063;
      rise_capacitance : 0.00642287;
      fall_capacitance : 0.00645063;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003135, -0.003573, -0.003694, -0.003787, -0.003855, -0.003906, -0.003945");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003224, 0.003587, 0.003703, 0.003793, 0.00386, 0.003911, 0.003951");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00648033;
      rise_capacitance : 0.00645613;
      fall_capacitance : 0.00648033;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003376, -0.003767, -0.00385, -0.003911, -0.003956, -0.00399, -0.004017");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003872, 0.003897, 0.003924, 0.003955, 0.003985, 0.004011, 0.004035");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671963;
      rise_capacitance : 0.00671938;
      fall_capacitance : 0.00671963;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0008117, -0.0008116, -0.0008116, -0.0008116, -0.0008115, -0.0008114, -0.0008111");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0008129, 0.0008129, 0.0008129, 0.0008129, 0.000813, 0.0008132, 0.0008134");
        }
      }
    }
  }
}
