/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_fast_1p32V_m40C.lib */
library (impulse_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
  cell (sg13g2_inv_4) {
    area : 10.8864;
    cell_leakage_power : 206.42;
    leakage_power () {
      when : "!A&Y";
      value : 296.625;
    }
    leakage_power () {
      when : "A&!Y";
      value : 116.215;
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
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.010897, 0.019136, 0.029922, 0.053588, 0.080939, 0.12606, 0.20154, 0.32729, 0.53683", \
            "0.015823, 0.031008, 0.045377, 0.069211, 0.096592, 0.14177, 0.2173, 0.34308, 0.55265", \
            "0.018555, 0.03817, 0.05727, 0.085094, 0.11243, 0.15761, 0.23313, 0.35891, 0.56849", \
            "0.021938, 0.047821, 0.073823, 0.11225, 0.14406, 0.18923, 0.26467, 0.39044, 0.60001", \
            "0.025564, 0.060033, 0.095353, 0.14924, 0.19443, 0.25155, 0.32852, 0.45397, 0.66344", \
            "0.028287, 0.07433, 0.12235, 0.19687, 0.26102, 0.34316, 0.44815, 0.58193, 0.79119", \
            "0.027759, 0.088775, 0.15364, 0.25582, 0.34512, 0.4614, 0.61292, 0.80474, 1.0469", \
            "0.019678, 0.098819, 0.18578, 0.32447, 0.44735, 0.60877, 0.82237, 1.0982, 1.4525");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0070038, 0.013952, 0.028748, 0.06307, 0.10303, 0.16911, 0.27976, 0.46418, 0.77155", \
            "0.013227, 0.023806, 0.034124, 0.063804, 0.10305, 0.16914, 0.27978, 0.46421, 0.77157", \
            "0.017904, 0.031524, 0.044382, 0.069459, 0.10473, 0.16919, 0.2798, 0.46422, 0.77158", \
            "0.025626, 0.043806, 0.061477, 0.08773, 0.11679, 0.17359, 0.27996, 0.4643, 0.77159", \
            "0.038632, 0.063353, 0.088109, 0.12613, 0.15685, 0.20247, 0.29367, 0.46547, 0.77164", \
            "0.061133, 0.094751, 0.12918, 0.18185, 0.22658, 0.28303, 0.35846, 0.50253, 0.77947", \
            "0.10172, 0.14642, 0.19369, 0.26649, 0.32969, 0.41195, 0.51716, 0.64758, 0.87187", \
            "0.17916, 0.23522, 0.29949, 0.40051, 0.48817, 0.60387, 0.75529, 0.94979, 1.187");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.010787, 0.018054, 0.027133, 0.046945, 0.069836, 0.1076, 0.17078, 0.27602, 0.45141", \
            "0.016695, 0.030339, 0.04319, 0.063481, 0.086407, 0.12423, 0.18744, 0.29272, 0.46813", \
            "0.020337, 0.038277, 0.055459, 0.080209, 0.10314, 0.14096, 0.20416, 0.30944, 0.48485", \
            "0.025454, 0.049561, 0.073184, 0.10766, 0.13605, 0.17429, 0.23746, 0.34271, 0.51812", \
            "0.032449, 0.065184, 0.097994, 0.14673, 0.18738, 0.23856, 0.30476, 0.40984, 0.58506", \
            "0.041834, 0.086182, 0.13163, 0.20055, 0.25886, 0.33279, 0.42664, 0.54478, 0.71969", \
            "0.054528, 0.11389, 0.17618, 0.27269, 0.35554, 0.46172, 0.59781, 0.77101, 0.98706", \
            "0.072759, 0.15037, 0.2348, 0.36785, 0.48409, 0.63524, 0.83094, 1.0823, 1.3993");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0055895, 0.011161, 0.022765, 0.050009, 0.081738, 0.13422, 0.22208, 0.36853, 0.61261", \
            "0.011543, 0.02025, 0.028326, 0.051046, 0.081795, 0.13424, 0.22211, 0.36854, 0.61262", \
            "0.016171, 0.027606, 0.037964, 0.057028, 0.083927, 0.13425, 0.22213, 0.36855, 0.61264", \
            "0.023895, 0.039441, 0.05414, 0.075249, 0.096816, 0.1404, 0.22243, 0.36863, 0.61269", \
            "0.037001, 0.058895, 0.079414, 0.11058, 0.1355, 0.16957, 0.2386, 0.37134, 0.61284", \
            "0.059701, 0.090446, 0.12016, 0.16423, 0.20152, 0.24651, 0.30548, 0.4128, 0.62507", \
            "0.10061, 0.14294, 0.18531, 0.2476, 0.30058, 0.36813, 0.45315, 0.55899, 0.72612", \
            "0.17852, 0.23319, 0.29274, 0.38239, 0.45802, 0.55408, 0.67801, 0.84027, 1.0368");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.01756, 0.01838, 0.0191, 0.01969, 0.01994, 0.0201, 0.02021, 0.02028, 0.02033", \
            "0.01877, 0.01851, 0.01866, 0.01912, 0.01946, 0.01975, 0.01997, 0.02012, 0.02023", \
            "0.02039, 0.01951, 0.01918, 0.0192, 0.01939, 0.01963, 0.01986, 0.02004, 0.02017", \
            "0.02393, 0.02219, 0.02113, 0.02029, 0.02001, 0.01993, 0.01998, 0.02008, 0.02017", \
            "0.03149, 0.02861, 0.02639, 0.02416, 0.02292, 0.02192, 0.02123, 0.02083, 0.02062", \
            "0.04722, 0.04292, 0.03905, 0.03444, 0.03154, 0.02881, 0.02628, 0.02429, 0.02288", \
            "0.07929, 0.07336, 0.06738, 0.05925, 0.05349, 0.04751, 0.04165, 0.03601, 0.0313", \
            "0.1441, 0.1364, 0.1279, 0.1152, 0.1052, 0.09387, 0.08173, 0.06948, 0.05762");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("-0.007552, -0.006417, -0.005591, -0.004994, -0.004763, -0.004611, -0.004513, -0.004452, -0.004414", \
            "-0.00665, -0.00668, -0.006289, -0.005643, -0.005264, -0.004964, -0.004746, -0.0046, -0.004506", \
            "-0.005171, -0.005911, -0.006024, -0.005726, -0.005423, -0.005118, -0.004869, -0.004686, -0.004562", \
            "-0.00177, -0.003543, -0.004467, -0.00501, -0.005067, -0.004985, -0.004838, -0.004693, -0.004576", \
            "0.005668, 0.002494, 0.0002272, -0.001795, -0.002786, -0.003495, -0.003919, -0.00414, -0.004246", \
            "0.02129, 0.01642, 0.01215, 0.007408, 0.00467, 0.002242, 0.0001716, -0.001364, -0.002427", \
            "0.05329, 0.0465, 0.0397, 0.03073, 0.02469, 0.01882, 0.01344, 0.008542, 0.004611", \
            "0.118, 0.1092, 0.09951, 0.08505, 0.0739, 0.06173, 0.04943, 0.03792, 0.02736");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0134833;
      rise_capacitance : 0.013483;
      fall_capacitance : 0.0134833;
    }
  }
}
