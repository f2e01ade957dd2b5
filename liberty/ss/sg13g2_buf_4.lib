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
  cell (sg13g2_buf_4) {
    area : 14.5152;
    cell_leakage_power : 1637.82;
    leakage_power () {
      when : "!A&!X";
      value : 2037.42;
    }
    leakage_power () {
      when : "A&X";
      value : 1238.22;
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
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.089873, 0.11521, 0.14443, 0.20385, 0.27163, 0.38321, 0.5697, 0.88032, 1.3979", \
            "0.10696, 0.13223, 0.16137, 0.22079, 0.2886, 0.4002, 0.58671, 0.89734, 1.4149", \
            "0.1248, 0.15, 0.17904, 0.23846, 0.3063, 0.41794, 0.60448, 0.91513, 1.4327", \
            "0.16063, 0.18571, 0.21466, 0.27404, 0.34195, 0.45363, 0.6402, 0.9509, 1.4685", \
            "0.22074, 0.24944, 0.27923, 0.33852, 0.40606, 0.51759, 0.70416, 1.0148, 1.5324", \
            "0.30703, 0.34304, 0.37661, 0.4372, 0.50459, 0.61506, 0.80115, 1.1113, 1.6286", \
            "0.42794, 0.47358, 0.5152, 0.57994, 0.6475, 0.75813, 0.9433, 1.2525, 1.7689", \
            "0.59828, 0.65425, 0.70821, 0.78494, 0.85528, 0.96614, 1.15, 1.459, 1.9736");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.024964, 0.045527, 0.079679, 0.16037, 0.25619, 0.41537, 0.68213, 1.1268, 1.868", \
            "0.024964, 0.045652, 0.079737, 0.1604, 0.25621, 0.41538, 0.68214, 1.1268, 1.868", \
            "0.024971, 0.045724, 0.07989, 0.16044, 0.25622, 0.41541, 0.68216, 1.1268, 1.868", \
            "0.025939, 0.046224, 0.080119, 0.16063, 0.25626, 0.41543, 0.68218, 1.1269, 1.868", \
            "0.035631, 0.052876, 0.083443, 0.16159, 0.2568, 0.41562, 0.68235, 1.1268, 1.868", \
            "0.051997, 0.069348, 0.095785, 0.16814, 0.2607, 0.41799, 0.68312, 1.1273, 1.8681", \
            "0.077337, 0.096905, 0.12106, 0.18351, 0.26959, 0.42383, 0.68723, 1.1302, 1.8695", \
            "0.11563, 0.13823, 0.16433, 0.21755, 0.29271, 0.43655, 0.69655, 1.1346, 1.8721");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.077263, 0.099874, 0.12568, 0.17678, 0.23454, 0.32944, 0.48796, 0.75193, 1.1917", \
            "0.094654, 0.11712, 0.14291, 0.19408, 0.25186, 0.34678, 0.50532, 0.76929, 1.2091", \
            "0.11229, 0.13466, 0.16042, 0.21164, 0.26948, 0.36443, 0.52299, 0.78698, 1.2268", \
            "0.14569, 0.16824, 0.19402, 0.24531, 0.3032, 0.39822, 0.55681, 0.82083, 1.2607", \
            "0.19571, 0.22153, 0.24863, 0.30079, 0.35853, 0.45325, 0.61178, 0.87576, 1.3156", \
            "0.26244, 0.29399, 0.32409, 0.3775, 0.43592, 0.53109, 0.68909, 0.95254, 1.392", \
            "0.34408, 0.38399, 0.42035, 0.47754, 0.53621, 0.63116, 0.78899, 1.0514, 1.4899", \
            "0.43486, 0.48462, 0.53145, 0.59847, 0.65994, 0.7549, 0.91316, 1.1742, 1.6101");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.020815, 0.038716, 0.066606, 0.13073, 0.20685, 0.33358, 0.54615, 0.90057, 1.4913", \
            "0.020818, 0.038812, 0.066671, 0.13075, 0.20686, 0.33358, 0.54617, 0.90057, 1.4913", \
            "0.020875, 0.039019, 0.066718, 0.13079, 0.20688, 0.33361, 0.54617, 0.90059, 1.4913", \
            "0.023264, 0.039945, 0.067213, 0.13107, 0.20695, 0.33361, 0.5462, 0.9006, 1.4913", \
            "0.032131, 0.04728, 0.072177, 0.13411, 0.20823, 0.3341, 0.54642, 0.90069, 1.4913", \
            "0.047366, 0.061655, 0.083549, 0.14061, 0.21314, 0.33727, 0.5477, 0.90136, 1.4916", \
            "0.0715, 0.086918, 0.10619, 0.15597, 0.22415, 0.34474, 0.55282, 0.90512, 1.494", \
            "0.10844, 0.12657, 0.14634, 0.18846, 0.2473, 0.36007, 0.56529, 0.91527, 1.4998");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.009528, 0.01011, 0.0106, 0.01096, 0.01109, 0.01117, 0.01122, 0.01126, 0.01129", \
            "0.009307, 0.009863, 0.0103, 0.01068, 0.01083, 0.01092, 0.01099, 0.01103, 0.01107", \
            "0.009199, 0.009688, 0.01009, 0.01047, 0.01064, 0.01076, 0.01085, 0.01091, 0.01095", \
            "0.009142, 0.009493, 0.009843, 0.01023, 0.01043, 0.01059, 0.01071, 0.0108, 0.01085", \
            "0.009338, 0.009477, 0.009739, 0.0101, 0.01032, 0.01052, 0.01067, 0.01079, 0.01087", \
            "0.01009, 0.009864, 0.009994, 0.01027, 0.0105, 0.01071, 0.01089, 0.01104, 0.01116", \
            "0.01196, 0.01108, 0.011, 0.01113, 0.01129, 0.01149, 0.01169, 0.01186, 0.01201", \
            "0.01594, 0.01403, 0.01356, 0.01344, 0.01349, 0.01362, 0.01379, 0.01398, 0.01413");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.01428, 0.01513, 0.01562, 0.01592, 0.01602, 0.01609, 0.01613, 0.01618, 0.01623", \
            "0.01413, 0.01488, 0.01537, 0.0157, 0.01583, 0.01591, 0.01597, 0.01602, 0.01607", \
            "0.01401, 0.01466, 0.01514, 0.01552, 0.01568, 0.01579, 0.01586, 0.01592, 0.01598", \
            "0.01395, 0.01442, 0.01487, 0.01529, 0.0155, 0.01565, 0.01576, 0.01584, 0.01591", \
            "0.01412, 0.01434, 0.0147, 0.01514, 0.01538, 0.01558, 0.01573, 0.01584, 0.01593", \
            "0.01482, 0.01465, 0.01486, 0.01523, 0.0155, 0.01573, 0.01592, 0.01607, 0.01619", \
            "0.01659, 0.01579, 0.01575, 0.01596, 0.01618, 0.01643, 0.01669, 0.01686, 0.017", \
            "0.0204, 0.01866, 0.0182, 0.01813, 0.01823, 0.01842, 0.01866, 0.01895, 0.01912");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00427828;
      rise_capacitance : 0.00427791;
      fall_capacitance : 0.00427828;
    }
  }
}
