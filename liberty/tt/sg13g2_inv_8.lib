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
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 377.003;
    leakage_power () {
      when : "!A&Y";
      value : 321.259;
    }
    leakage_power () {
      when : "A&!Y";
      value : 432.747;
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
      function : "!A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.01429, 0.02601, 0.042996, 0.080197, 0.12325, 0.19433, 0.31327, 0.51145, 0.84172", \
            "0.021964, 0.041766, 0.059515, 0.096805, 0.13995, 0.21113, 0.33013, 0.52836, 0.85866", \
            "0.026343, 0.053058, 0.076078, 0.11365, 0.15677, 0.22798, 0.34703, 0.54528, 0.8756", \
            "0.031953, 0.068796, 0.10126, 0.14728, 0.19045, 0.26161, 0.38064, 0.57892, 0.90926", \
            "0.038606, 0.089576, 0.13632, 0.20317, 0.25735, 0.32955, 0.4484, 0.6466, 0.97693", \
            "0.045429, 0.11512, 0.1814, 0.27885, 0.35932, 0.4583, 0.58485, 0.78285, 1.113", \
            "0.050366, 0.14461, 0.23699, 0.37695, 0.49457, 0.64176, 0.82635, 1.0553, 1.3858", \
            "0.049416, 0.17471, 0.30109, 0.49743, 0.66629, 0.88182, 1.1559, 1.4995, 1.9217");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0071219, 0.020699, 0.044679, 0.098225, 0.16056, 0.26367, 0.4363, 0.72404, 1.2036", \
            "0.015133, 0.027389, 0.046449, 0.098271, 0.16058, 0.26367, 0.43631, 0.72404, 1.2036", \
            "0.020838, 0.037991, 0.05375, 0.099576, 0.16064, 0.26371, 0.43633, 0.72405, 1.2036", \
            "0.029909, 0.053373, 0.074114, 0.11108, 0.16449, 0.26372, 0.43632, 0.72406, 1.2036", \
            "0.044625, 0.078254, 0.10873, 0.14962, 0.19215, 0.2756, 0.43715, 0.72417, 1.2037", \
            "0.069106, 0.11662, 0.16011, 0.22352, 0.27405, 0.33832, 0.47219, 0.73078, 1.204", \
            "0.11155, 0.17702, 0.23955, 0.33246, 0.40585, 0.49879, 0.61401, 0.82176, 1.2334", \
            "0.18953, 0.27616, 0.36405, 0.49681, 0.60755, 0.74684, 0.92597, 1.1297, 1.4511");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.013499, 0.023281, 0.036825, 0.066422, 0.10068, 0.15725, 0.25192, 0.40967, 0.67256", \
            "0.021912, 0.039216, 0.054216, 0.083914, 0.11826, 0.1749, 0.26962, 0.42739, 0.6903", \
            "0.027094, 0.050682, 0.070859, 0.1016, 0.13595, 0.1926, 0.28734, 0.44514, 0.70806", \
            "0.034217, 0.067479, 0.096206, 0.13648, 0.17128, 0.22787, 0.32259, 0.4804, 0.74332", \
            "0.043722, 0.090741, 0.13268, 0.19152, 0.2392, 0.29911, 0.39365, 0.55136, 0.81422", \
            "0.056038, 0.12171, 0.1825, 0.26955, 0.34115, 0.42831, 0.53674, 0.6942, 0.95671", \
            "0.071666, 0.16202, 0.24848, 0.37671, 0.4831, 0.61266, 0.77641, 0.97612, 1.2427", \
            "0.091736, 0.21354, 0.33421, 0.51805, 0.67281, 0.86841, 1.1118, 1.4143, 1.7872");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0055756, 0.015258, 0.033059, 0.072829, 0.11913, 0.1957, 0.32392, 0.53762, 0.89379", \
            "0.012541, 0.02225, 0.035395, 0.072889, 0.11916, 0.19572, 0.32393, 0.53762, 0.89379", \
            "0.017995, 0.031589, 0.043176, 0.074998, 0.11925, 0.19576, 0.32395, 0.53764, 0.8938", \
            "0.026883, 0.046349, 0.062405, 0.088132, 0.1251, 0.19624, 0.32396, 0.53766, 0.89384", \
            "0.041477, 0.070201, 0.094478, 0.12635, 0.15478, 0.21282, 0.32731, 0.53789, 0.89384", \
            "0.065901, 0.10786, 0.14409, 0.1939, 0.23282, 0.27929, 0.36799, 0.55043, 0.89449", \
            "0.10827, 0.16827, 0.2219, 0.29719, 0.35897, 0.42851, 0.51737, 0.65587, 0.93774", \
            "0.18597, 0.26805, 0.34644, 0.4598, 0.55245, 0.66416, 0.80421, 0.96706, 1.1806");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.02662, 0.02854, 0.02962, 0.03035, 0.03062, 0.0308, 0.03091, 0.03099, 0.03103", \
            "0.02693, 0.02751, 0.02835, 0.02938, 0.02991, 0.03031, 0.0306, 0.03079, 0.03091", \
            "0.02776, 0.02765, 0.02806, 0.02889, 0.02946, 0.02996, 0.03035, 0.03063, 0.03081", \
            "0.02983, 0.02874, 0.02849, 0.02871, 0.0291, 0.02957, 0.03002, 0.03038, 0.03064", \
            "0.03459, 0.03205, 0.03078, 0.02988, 0.02963, 0.02966, 0.0299, 0.03021, 0.03049", \
            "0.04496, 0.04033, 0.03735, 0.0346, 0.03309, 0.0319, 0.03116, 0.03084, 0.03078", \
            "0.0667, 0.05935, 0.05366, 0.04744, 0.04376, 0.04029, 0.03716, 0.0348, 0.03323", \
            "0.1113, 0.1007, 0.09124, 0.07938, 0.07152, 0.06371, 0.05614, 0.0491, 0.04332");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("-0.01098, -0.008594, -0.007478, -0.006816, -0.006582, -0.006433, -0.006336, -0.006274, -0.006229", \
            "-0.01101, -0.01, -0.008859, -0.007731, -0.007215, -0.006848, -0.006599, -0.006436, -0.006328", \
            "-0.01028, -0.01009, -0.009354, -0.008272, -0.007653, -0.007165, -0.006813, -0.006574, -0.006414", \
            "-0.00833, -0.009219, -0.009211, -0.008639, -0.008093, -0.007554, -0.007106, -0.006775, -0.006546", \
            "-0.003672, -0.006126, -0.00724, -0.007833, -0.007832, -0.007594, -0.007252, -0.006925, -0.006662", \
            "0.006621, 0.001945, -0.001005, -0.003603, -0.004878, -0.00576, -0.00622, -0.006374, -0.006372", \
            "0.0283, 0.02077, 0.01495, 0.008705, 0.005123, 0.001934, -0.0008049, -0.002789, -0.004092", \
            "0.07285, 0.06201, 0.05222, 0.04, 0.03201, 0.02426, 0.01717, 0.01059, 0.005338");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0245431;
      rise_capacitance : 0.0245418;
      fall_capacitance : 0.0245431;
    }
  }
}
