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
  cell (sg13g2_buf_16) {
    area : 45.36;
    cell_leakage_power : 2160.12;
    leakage_power () {
      when : "!A&!X";
      value : 2965;
    }
    leakage_power () {
      when : "A&X";
      value : 1355.23;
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
          values ("0.031436, 0.041684, 0.053256, 0.077219, 0.10464, 0.14981, 0.22531, 0.35106, 0.56061", \
            "0.047165, 0.057448, 0.068939, 0.092902, 0.12036, 0.16556, 0.24109, 0.36687, 0.57644", \
            "0.058863, 0.070196, 0.081902, 0.10579, 0.1332, 0.17838, 0.25392, 0.37969, 0.58927", \
            "0.075773, 0.088687, 0.10111, 0.1251, 0.15245, 0.19757, 0.27296, 0.3987, 0.60824", \
            "0.099641, 0.11468, 0.12871, 0.15326, 0.18042, 0.22543, 0.30072, 0.42616, 0.63558", \
            "0.13268, 0.15033, 0.16694, 0.19372, 0.22086, 0.26588, 0.34101, 0.46642, 0.67543", \
            "0.17796, 0.19812, 0.21907, 0.25027, 0.27963, 0.32487, 0.39997, 0.52704, 0.73518", \
            "0.24017, 0.26302, 0.28817, 0.32771, 0.36223, 0.41127, 0.48843, 0.61707, 0.83108");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0077478, 0.016948, 0.031498, 0.065269, 0.1051, 0.17114, 0.28178, 0.46619, 0.77355", \
            "0.0088201, 0.017463, 0.031683, 0.06533, 0.10513, 0.17117, 0.28179, 0.4662, 0.77356", \
            "0.010995, 0.019498, 0.032669, 0.065635, 0.10517, 0.17119, 0.28181, 0.46622, 0.77358", \
            "0.01448, 0.023011, 0.035261, 0.067039, 0.10574, 0.17143, 0.28184, 0.46623, 0.7736", \
            "0.020013, 0.029326, 0.04132, 0.070248, 0.10755, 0.17292, 0.28283, 0.4666, 0.77372", \
            "0.02872, 0.038649, 0.050318, 0.077336, 0.11363, 0.17727, 0.28481, 0.46822, 0.77473", \
            "0.042386, 0.053219, 0.066431, 0.091653, 0.12392, 0.18304, 0.2948, 0.47326, 0.77752", \
            "0.064011, 0.075308, 0.090477, 0.1163, 0.14792, 0.20315, 0.30326, 0.49567, 0.79592");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.035135, 0.045369, 0.056026, 0.076687, 0.099803, 0.13769, 0.20094, 0.30624, 0.48165", \
            "0.050431, 0.060549, 0.071212, 0.091919, 0.11506, 0.15297, 0.21626, 0.32157, 0.49699", \
            "0.062049, 0.073065, 0.084062, 0.10479, 0.12791, 0.16583, 0.22909, 0.3344, 0.50983", \
            "0.078275, 0.09067, 0.1024, 0.12358, 0.14683, 0.18466, 0.24782, 0.35304, 0.52848", \
            "0.099965, 0.11399, 0.12715, 0.14932, 0.17242, 0.21038, 0.27335, 0.37843, 0.55359", \
            "0.12777, 0.1442, 0.15964, 0.1837, 0.20753, 0.24513, 0.30803, 0.41313, 0.58831", \
            "0.16175, 0.18068, 0.19918, 0.22819, 0.25386, 0.29264, 0.35584, 0.46103, 0.63627", \
            "0.2004, 0.22183, 0.2443, 0.28077, 0.31182, 0.35416, 0.41974, 0.5282, 0.70853");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0082735, 0.016208, 0.027654, 0.05393, 0.085233, 0.1375, 0.2253, 0.37171, 0.61577", \
            "0.0089301, 0.016634, 0.027864, 0.054051, 0.085271, 0.13752, 0.22532, 0.37172, 0.61579", \
            "0.011159, 0.018507, 0.029117, 0.054498, 0.085408, 0.13755, 0.22533, 0.37175, 0.6158", \
            "0.014783, 0.022411, 0.03196, 0.056458, 0.086965, 0.13808, 0.22555, 0.37177, 0.61581", \
            "0.020451, 0.028076, 0.038113, 0.060611, 0.089843, 0.13992, 0.22685, 0.37247, 0.61599", \
            "0.029131, 0.037288, 0.047674, 0.068219, 0.09463, 0.14428, 0.23081, 0.37441, 0.61713", \
            "0.042551, 0.051999, 0.063546, 0.082114, 0.10775, 0.15241, 0.23659, 0.37914, 0.62108", \
            "0.063672, 0.073304, 0.088096, 0.1089, 0.13057, 0.17449, 0.25107, 0.3948, 0.6345");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.05833, 0.0622, 0.06513, 0.06731, 0.0681, 0.0686, 0.06891, 0.06912, 0.06928", \
            "0.05858, 0.0603, 0.06253, 0.06498, 0.0662, 0.06709, 0.0677, 0.06811, 0.06839", \
            "0.06118, 0.06111, 0.06274, 0.06499, 0.06631, 0.0674, 0.06817, 0.06873, 0.06912", \
            "0.06795, 0.06514, 0.06569, 0.06733, 0.06857, 0.06975, 0.07072, 0.07144, 0.07196", \
            "0.08319, 0.07598, 0.07522, 0.07556, 0.0764, 0.07744, 0.07844, 0.07931, 0.07997", \
            "0.1149, 0.101, 0.09776, 0.0965, 0.09655, 0.0971, 0.09791, 0.09877, 0.09955", \
            "0.1785, 0.1567, 0.1486, 0.1443, 0.143, 0.1424, 0.1425, 0.143, 0.1437", \
            "0.3035, 0.2737, 0.2569, 0.2463, 0.2424, 0.2402, 0.2384, 0.2379, 0.238");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.08889, 0.09291, 0.09614, 0.09844, 0.0993, 0.09987, 0.1003, 0.1005, 0.1008", \
            "0.08931, 0.09123, 0.09395, 0.09669, 0.09797, 0.09889, 0.09955, 0.1, 0.1004", \
            "0.09243, 0.09236, 0.0944, 0.09703, 0.09846, 0.09959, 0.1004, 0.101, 0.1014", \
            "0.09999, 0.09677, 0.09788, 0.09992, 0.1013, 0.1025, 0.1035, 0.1042, 0.1048", \
            "0.1161, 0.1075, 0.1083, 0.1089, 0.1099, 0.1111, 0.112, 0.1128, 0.1135", \
            "0.1485, 0.1334, 0.132, 0.1302, 0.1304, 0.1311, 0.132, 0.1329, 0.1337", \
            "0.2122, 0.1898, 0.1821, 0.1787, 0.1768, 0.1764, 0.1766, 0.1774, 0.1782", \
            "0.3366, 0.3074, 0.2894, 0.2828, 0.2771, 0.2744, 0.272, 0.2723, 0.2728");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0198361;
      rise_capacitance : 0.0198348;
      fall_capacitance : 0.0198361;
    }
  }
}
