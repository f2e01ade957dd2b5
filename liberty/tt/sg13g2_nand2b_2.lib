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
  cell (sg13g2_nand2b_2) {
    area : 14.5152;
    cell_leakage_power : 176.097;
    leakage_power () {
      when : "!A_N&!B&Y";
      value : 155.642;
    }
    leakage_power () {
      when : "!A_N&B&!Y";
      value : 294.933;
    }
    leakage_power () {
      when : "A_N&!B&Y";
      value : 135.936;
    }
    leakage_power () {
      when : "A_N&B&Y";
      value : 117.877;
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
      function : "A_N|!B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.058846, 0.070675, 0.088379, 0.12601, 0.16924, 0.24046, 0.35951, 0.55776, 0.88808", \
            "0.076006, 0.087803, 0.10555, 0.14323, 0.18649, 0.25773, 0.37678, 0.57505, 0.90537", \
            "0.092988, 0.10477, 0.12251, 0.16017, 0.20344, 0.2747, 0.39376, 0.59203, 0.92236", \
            "0.1209, 0.13337, 0.15133, 0.189, 0.23218, 0.30334, 0.42235, 0.62061, 0.95093", \
            "0.1612, 0.17541, 0.19417, 0.23207, 0.27512, 0.34599, 0.46485, 0.66295, 0.99317", \
            "0.21623, 0.23374, 0.25487, 0.2934, 0.33638, 0.40728, 0.52549, 0.7232, 1.0532", \
            "0.2894, 0.31165, 0.33767, 0.3797, 0.42288, 0.49342, 0.6114, 0.80834, 1.1379", \
            "0.38649, 0.41467, 0.44824, 0.49949, 0.54589, 0.61694, 0.73536, 0.93277, 1.2608");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018214, 0.03159, 0.054867, 0.10798, 0.17028, 0.27342, 0.44612, 0.73394, 1.2136", \
            "0.018282, 0.031709, 0.054959, 0.10799, 0.1703, 0.27343, 0.44612, 0.73394, 1.2136", \
            "0.018808, 0.031947, 0.055145, 0.10803, 0.17034, 0.27344, 0.44613, 0.73395, 1.2136", \
            "0.022307, 0.034453, 0.056421, 0.10847, 0.17058, 0.27356, 0.44622, 0.73399, 1.2136", \
            "0.029006, 0.040346, 0.060396, 0.11049, 0.17177, 0.27434, 0.44653, 0.73403, 1.2136", \
            "0.039979, 0.051766, 0.069502, 0.11552, 0.17459, 0.27607, 0.44792, 0.73489, 1.214", \
            "0.05622, 0.07044, 0.08761, 0.12749, 0.1821, 0.2801, 0.45072, 0.7385, 1.2156", \
            "0.080013, 0.098546, 0.1187, 0.15473, 0.20191, 0.29293, 0.45807, 0.74146, 1.2216");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.074655, 0.092618, 0.11934, 0.17621, 0.24173, 0.34984, 0.5307, 0.83203, 1.3342", \
            "0.091118, 0.10894, 0.13564, 0.19257, 0.25815, 0.3663, 0.54719, 0.84854, 1.3507", \
            "0.10753, 0.12528, 0.15203, 0.20905, 0.27468, 0.38288, 0.56381, 0.86518, 1.3674", \
            "0.13511, 0.15343, 0.18031, 0.23747, 0.30323, 0.41147, 0.59245, 0.89386, 1.3961", \
            "0.17397, 0.19386, 0.22151, 0.27901, 0.34491, 0.45305, 0.63407, 0.93549, 1.4377", \
            "0.22481, 0.24784, 0.27714, 0.33505, 0.40092, 0.50959, 0.69087, 0.99211, 1.4943", \
            "0.2879, 0.31604, 0.34898, 0.40873, 0.47446, 0.5828, 0.76422, 1.0643, 1.5674", \
            "0.363, 0.3979, 0.43758, 0.50288, 0.56987, 0.6781, 0.85914, 1.1612, 1.6627");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018262, 0.036738, 0.069068, 0.14297, 0.22977, 0.37359, 0.61447, 1.016, 1.6851", \
            "0.018277, 0.036827, 0.069162, 0.14299, 0.22979, 0.37359, 0.61448, 1.016, 1.6851", \
            "0.018406, 0.036892, 0.069235, 0.14306, 0.22983, 0.37363, 0.61449, 1.016, 1.6852", \
            "0.02038, 0.03807, 0.069752, 0.14322, 0.22986, 0.37367, 0.61456, 1.016, 1.6852", \
            "0.025088, 0.041654, 0.072091, 0.14413, 0.23035, 0.37417, 0.61471, 1.0161, 1.6852", \
            "0.03387, 0.048883, 0.076941, 0.14645, 0.23164, 0.37481, 0.61588, 1.0167, 1.6856", \
            "0.048079, 0.062098, 0.087394, 0.15174, 0.23442, 0.37626, 0.61636, 1.0185, 1.6864", \
            "0.069721, 0.083861, 0.10778, 0.16588, 0.24315, 0.38057, 0.61852, 1.0198, 1.689");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007504, 0.007751, 0.007911, 0.008026, 0.008079, 0.008123, 0.008166, 0.008206, 0.008246", \
            "0.007414, 0.007634, 0.007818, 0.007971, 0.008043, 0.008101, 0.008152, 0.008197, 0.008239", \
            "0.007359, 0.007554, 0.007743, 0.007925, 0.008015, 0.008088, 0.008149, 0.0082, 0.008247", \
            "0.00734, 0.007488, 0.007662, 0.007865, 0.007978, 0.008068, 0.008143, 0.008205, 0.008258", \
            "0.007402, 0.007474, 0.007604, 0.007795, 0.007926, 0.008044, 0.008133, 0.008206, 0.008268", \
            "0.007619, 0.00757, 0.007617, 0.007754, 0.00787, 0.008, 0.008124, 0.008206, 0.008277", \
            "0.008122, 0.007864, 0.007772, 0.007795, 0.007867, 0.007969, 0.00809, 0.008215, 0.008287", \
            "0.009183, 0.008544, 0.008197, 0.008011, 0.007984, 0.008016, 0.008097, 0.008201, 0.008299");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.004425, 0.004812, 0.005071, 0.005241, 0.005301, 0.005339, 0.005362, 0.005377, 0.005387", \
            "0.004396, 0.004724, 0.004972, 0.00517, 0.005252, 0.005306, 0.005341, 0.005362, 0.005377", \
            "0.004329, 0.004618, 0.004863, 0.005088, 0.005191, 0.005264, 0.005313, 0.005344, 0.005364", \
            "0.004245, 0.004493, 0.004726, 0.004973, 0.005101, 0.005199, 0.005268, 0.005315, 0.005345", \
            "0.004188, 0.00438, 0.004587, 0.004836, 0.004986, 0.005114, 0.005209, 0.005275, 0.00532", \
            "0.004216, 0.004317, 0.004474, 0.0047, 0.004853, 0.005001, 0.005139, 0.005226, 0.005287", \
            "0.004451, 0.004361, 0.004429, 0.004592, 0.004728, 0.004876, 0.005023, 0.005158, 0.005249", \
            "0.005152, 0.004646, 0.004531, 0.004564, 0.004646, 0.004761, 0.004895, 0.00504, 0.00513");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018063, 0.028606, 0.045691, 0.082931, 0.12599, 0.19708, 0.31602, 0.5142, 0.84447", \
            "0.029441, 0.044675, 0.062125, 0.099536, 0.14272, 0.2139, 0.33291, 0.53114, 0.86144", \
            "0.036117, 0.056773, 0.078779, 0.11628, 0.15953, 0.23076, 0.34981, 0.54807, 0.87839", \
            "0.044809, 0.073682, 0.10489, 0.14982, 0.19308, 0.26433, 0.3834, 0.58171, 0.91206", \
            "0.055215, 0.095724, 0.14087, 0.20648, 0.25995, 0.33212, 0.45106, 0.64937, 0.97972", \
            "0.065893, 0.12224, 0.18685, 0.28351, 0.36291, 0.46127, 0.58726, 0.78542, 1.1156", \
            "0.073195, 0.15076, 0.24159, 0.38119, 0.49886, 0.64597, 0.82966, 1.0575, 1.3881", \
            "0.069143, 0.17455, 0.30046, 0.49776, 0.66779, 0.88498, 1.1602, 1.502, 1.9236");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0098849, 0.023477, 0.047489, 0.10104, 0.16338, 0.26648, 0.43912, 0.72685, 1.2064", \
            "0.019324, 0.02877, 0.048647, 0.10108, 0.1634, 0.26649, 0.43913, 0.72685, 1.2064", \
            "0.026777, 0.03899, 0.055265, 0.10207, 0.1634, 0.26652, 0.43914, 0.72687, 1.2064", \
            "0.038734, 0.055872, 0.074745, 0.11299, 0.16699, 0.26663, 0.43922, 0.72691, 1.2064", \
            "0.057775, 0.082766, 0.1098, 0.14977, 0.19311, 0.27798, 0.43983, 0.72705, 1.2065", \
            "0.088402, 0.12456, 0.16467, 0.22282, 0.2711, 0.33886, 0.47455, 0.73313, 1.2069", \
            "0.13887, 0.19043, 0.24904, 0.3359, 0.40683, 0.49547, 0.6124, 0.82201, 1.236", \
            "0.22576, 0.29736, 0.38163, 0.50922, 0.61563, 0.74828, 0.91382, 1.1249, 1.4488");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023303, 0.039556, 0.065703, 0.12246, 0.18799, 0.2961, 0.47697, 0.7783, 1.2805", \
            "0.036201, 0.054148, 0.08025, 0.13737, 0.20312, 0.3114, 0.49238, 0.79379, 1.296", \
            "0.044667, 0.068158, 0.095455, 0.15253, 0.21836, 0.32674, 0.50781, 0.80928, 1.3115", \
            "0.056782, 0.0886, 0.12464, 0.18321, 0.24895, 0.35736, 0.53851, 0.84005, 1.3423", \
            "0.073861, 0.11743, 0.16773, 0.24407, 0.31146, 0.4195, 0.60051, 0.90202, 1.4043", \
            "0.09784, 0.15713, 0.22723, 0.33545, 0.42739, 0.546, 0.72602, 1.027, 1.529", \
            "0.13163, 0.21188, 0.30813, 0.46015, 0.59151, 0.75992, 0.97742, 1.2794, 1.7799", \
            "0.18036, 0.28821, 0.41924, 0.62896, 0.81362, 1.0541, 1.3659, 1.7649, 2.2874");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013933, 0.03413, 0.067902, 0.14274, 0.22973, 0.37359, 0.61447, 1.016, 1.6851", \
            "0.02136, 0.036205, 0.067757, 0.14274, 0.22974, 0.3736, 0.61448, 1.016, 1.6851", \
            "0.028359, 0.043915, 0.070859, 0.14269, 0.22975, 0.37362, 0.61449, 1.016, 1.6852", \
            "0.039994, 0.0606, 0.085095, 0.14696, 0.22988, 0.37367, 0.61455, 1.016, 1.6852", \
            "0.058513, 0.087182, 0.11936, 0.17308, 0.24362, 0.37599, 0.61478, 1.0162, 1.6852", \
            "0.088337, 0.12848, 0.1741, 0.24329, 0.30465, 0.41319, 0.62624, 1.0163, 1.6855", \
            "0.13778, 0.1935, 0.25801, 0.35656, 0.44001, 0.54941, 0.72014, 1.056, 1.6874", \
            "0.22323, 0.29959, 0.38959, 0.52952, 0.64946, 0.8025, 1.0022, 1.2804, 1.8082");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002247, 0.002764, 0.003063, 0.003244, 0.003309, 0.00335, 0.003376, 0.003392, 0.003403", \
            "0.002083, 0.002356, 0.002682, 0.003, 0.003145, 0.003249, 0.003318, 0.003362, 0.003391", \
            "0.002188, 0.002291, 0.00252, 0.00284, 0.003019, 0.003159, 0.003259, 0.003326, 0.00337", \
            "0.002562, 0.002454, 0.002496, 0.002701, 0.002873, 0.003036, 0.003169, 0.003265, 0.003331", \
            "0.003535, 0.003143, 0.00291, 0.002819, 0.002868, 0.002975, 0.003095, 0.003203, 0.003286", \
            "0.005782, 0.004988, 0.004344, 0.003746, 0.003475, 0.00332, 0.003274, 0.003282, 0.003317", \
            "0.01064, 0.009321, 0.008047, 0.006618, 0.005767, 0.005016, 0.004428, 0.004036, 0.003788", \
            "0.02079, 0.01884, 0.01671, 0.01394, 0.01208, 0.01023, 0.008492, 0.007006, 0.005862");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003213, 0.003679, 0.003948, 0.004117, 0.004178, 0.004218, 0.004244, 0.00426, 0.004271", \
            "0.002994, 0.003261, 0.003567, 0.003866, 0.004004, 0.004103, 0.004171, 0.004215, 0.004243", \
            "0.003071, 0.003187, 0.003406, 0.003707, 0.003877, 0.004012, 0.004109, 0.004175, 0.004219", \
            "0.003404, 0.003328, 0.003376, 0.00357, 0.003733, 0.003889, 0.004018, 0.004113, 0.004178", \
            "0.004309, 0.003968, 0.003763, 0.00368, 0.003725, 0.003825, 0.003941, 0.004047, 0.00413", \
            "0.006464, 0.005714, 0.005122, 0.004564, 0.004306, 0.004154, 0.004107, 0.004115, 0.004152", \
            "0.01122, 0.009885, 0.008659, 0.007313, 0.006504, 0.005784, 0.005213, 0.00483, 0.00459", \
            "0.02128, 0.01921, 0.01703, 0.01433, 0.01256, 0.0108, 0.009123, 0.007682, 0.00657");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279864;
      rise_capacitance : 0.00279846;
      fall_capacitance : 0.00279864;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003674, 0.003432, 0.003437, 0.003628, 0.004232, 0.005742, 0.009192");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006338, 0.006167, 0.006221, 0.006457, 0.007104, 0.008651, 0.01213");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00664205;
      rise_capacitance : 0.00664167;
      fall_capacitance : 0.00664205;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004177, -0.004177, -0.004177, -0.004176, -0.004175, -0.004174, -0.004172");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005254, 0.005254, 0.005254, 0.005254, 0.005255, 0.005256, 0.005258");
        }
      }
    }
  }
}
