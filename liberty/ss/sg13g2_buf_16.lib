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
  cell (sg13g2_buf_16) {
    area : 45.36;
    cell_leakage_power : 6675.55;
    leakage_power () {
      when : "!A&!X";
      value : 8403.64;
    }
    leakage_power () {
      when : "A&X";
      value : 4947.46;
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
          values ("0.064125, 0.087662, 0.11536, 0.17404, 0.24161, 0.35304, 0.53945, 0.85001, 1.3676", \
            "0.081711, 0.10507, 0.13271, 0.19145, 0.25906, 0.37054, 0.55697, 0.86755, 1.3851", \
            "0.099724, 0.12299, 0.15052, 0.20929, 0.27696, 0.38849, 0.57496, 0.88556, 1.4031", \
            "0.13219, 0.15642, 0.18392, 0.2426, 0.31032, 0.42187, 0.60835, 0.91899, 1.4366", \
            "0.17997, 0.20871, 0.2374, 0.29559, 0.36306, 0.47437, 0.66081, 0.97133, 1.4889", \
            "0.24618, 0.28246, 0.31439, 0.37295, 0.44001, 0.55095, 0.73703, 1.0471, 1.5644", \
            "0.33476, 0.38119, 0.42046, 0.48214, 0.54835, 0.65986, 0.84434, 1.1539, 1.6705", \
            "0.45202, 0.5097, 0.56038, 0.6338, 0.70176, 0.8113, 0.99713, 1.3065, 1.8214");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.01703, 0.03897, 0.074575, 0.15665, 0.25288, 0.41218, 0.67898, 1.1237, 1.8649", \
            "0.017034, 0.039063, 0.07461, 0.15666, 0.25289, 0.4122, 0.679, 1.1237, 1.8649", \
            "0.017181, 0.039238, 0.074687, 0.15671, 0.2529, 0.41223, 0.67901, 1.1237, 1.8649", \
            "0.021228, 0.040892, 0.075568, 0.15677, 0.25306, 0.4123, 0.67903, 1.1237, 1.8649", \
            "0.030062, 0.048585, 0.079937, 0.15879, 0.25344, 0.41256, 0.67919, 1.1238, 1.8649", \
            "0.044437, 0.062456, 0.091783, 0.16564, 0.25721, 0.41487, 0.68036, 1.1241, 1.8651", \
            "0.066601, 0.086857, 0.11434, 0.17907, 0.26402, 0.42217, 0.68439, 1.1271, 1.8666", \
            "0.10057, 0.12496, 0.15235, 0.21005, 0.28439, 0.43483, 0.70071, 1.1371, 1.8718");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.073062, 0.09713, 0.12273, 0.17369, 0.2314, 0.32627, 0.48477, 0.74873, 1.1885", \
            "0.090185, 0.11407, 0.13967, 0.19068, 0.24842, 0.34332, 0.50183, 0.7658, 1.2056", \
            "0.10772, 0.13148, 0.15708, 0.20814, 0.26592, 0.36085, 0.51939, 0.78337, 1.2232", \
            "0.14042, 0.16466, 0.19036, 0.24141, 0.29921, 0.3942, 0.55276, 0.81677, 1.2566", \
            "0.1887, 0.21656, 0.24398, 0.29546, 0.35309, 0.44763, 0.60612, 0.87005, 1.3098", \
            "0.2537, 0.28768, 0.31785, 0.37023, 0.42806, 0.52273, 0.68083, 0.94401, 1.3837", \
            "0.33632, 0.37892, 0.41466, 0.4706, 0.52904, 0.62243, 0.7809, 1.0437, 1.4825", \
            "0.4377, 0.49038, 0.53564, 0.60245, 0.66255, 0.7558, 0.91222, 1.1755, 1.6135");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.018879, 0.037796, 0.065719, 0.12993, 0.2061, 0.33286, 0.54545, 0.89987, 1.4906", \
            "0.018887, 0.037899, 0.065764, 0.12995, 0.20611, 0.33288, 0.54546, 0.89988, 1.4906", \
            "0.018946, 0.038092, 0.065928, 0.12997, 0.20615, 0.3329, 0.54549, 0.89989, 1.4906", \
            "0.021876, 0.03943, 0.066673, 0.13021, 0.20618, 0.33299, 0.5455, 0.8999, 1.4906", \
            "0.030437, 0.047279, 0.072334, 0.13361, 0.20774, 0.33344, 0.54572, 0.89996, 1.4907", \
            "0.044796, 0.060533, 0.086046, 0.14056, 0.21221, 0.33697, 0.54739, 0.90062, 1.491", \
            "0.066965, 0.084138, 0.10545, 0.15799, 0.22421, 0.3463, 0.55197, 0.90422, 1.4933", \
            "0.10049, 0.12077, 0.14309, 0.18806, 0.24676, 0.35968, 0.56121, 0.91418, 1.4993");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.03644, 0.03962, 0.04137, 0.04242, 0.04278, 0.04302, 0.04326, 0.04352, 0.04393", \
            "0.03557, 0.03831, 0.03994, 0.04119, 0.04168, 0.04203, 0.04232, 0.04262, 0.04304", \
            "0.0351, 0.0374, 0.03894, 0.04033, 0.04097, 0.04144, 0.04182, 0.04217, 0.04263", \
            "0.03501, 0.03668, 0.03806, 0.03951, 0.04029, 0.04091, 0.04142, 0.04188, 0.04239", \
            "0.03599, 0.03681, 0.038, 0.03934, 0.04018, 0.04092, 0.04156, 0.04214, 0.04275", \
            "0.03937, 0.03874, 0.03954, 0.0406, 0.0414, 0.04221, 0.04299, 0.04372, 0.04442", \
            "0.04768, 0.04452, 0.04463, 0.04565, 0.04585, 0.04663, 0.04743, 0.04825, 0.04909", \
            "0.06558, 0.05838, 0.05718, 0.05702, 0.05732, 0.05798, 0.05867, 0.05953, 0.06043");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.05424, 0.05778, 0.05968, 0.06082, 0.06126, 0.06162, 0.06197, 0.06243, 0.06311", \
            "0.05349, 0.05661, 0.05848, 0.0598, 0.06033, 0.06074, 0.06114, 0.06162, 0.06231", \
            "0.05309, 0.05576, 0.05758, 0.05909, 0.05975, 0.06027, 0.06074, 0.06126, 0.06198", \
            "0.05305, 0.055, 0.05668, 0.05835, 0.05918, 0.05986, 0.06044, 0.06105, 0.06182", \
            "0.05415, 0.055, 0.05647, 0.05811, 0.05906, 0.0599, 0.06063, 0.06135, 0.06219", \
            "0.05764, 0.0568, 0.05786, 0.05925, 0.06021, 0.06114, 0.06202, 0.06285, 0.0638", \
            "0.06587, 0.06238, 0.06249, 0.0636, 0.06479, 0.0654, 0.06639, 0.06728, 0.06828", \
            "0.08326, 0.07604, 0.07459, 0.07479, 0.07609, 0.07645, 0.07734, 0.07812, 0.07927");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0174509;
      rise_capacitance : 0.0174494;
      fall_capacitance : 0.0174509;
    }
  }
}
