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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.02958, 0.11918, 0.18158, 0.28478, 0.45758, 0.74558, 1.2256", \
            "0.05298, 0.14258, 0.20498, 0.30818, 0.48098, 0.76898, 1.249", \
            "0.0762, 0.1658, 0.2282, 0.3314, 0.5042, 0.7922, 1.2722", \
            "0.12282, 0.21242, 0.27482, 0.37802, 0.55082, 0.83882, 1.3188", \
            "0.21624, 0.30584, 0.36824, 0.47144, 0.64424, 0.93224, 1.4122", \
            "0.4029, 0.4925, 0.5549, 0.6581, 0.8309, 1.1189, 1.5989", \
            "0.77622, 0.86582, 0.92822, 1.0314, 1.2042, 1.4922, 1.9722");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.01786, 0.15226, 0.24586, 0.40066, 0.65986, 1.0919, 1.8119", \
            "0.02566, 0.16006, 0.25366, 0.40846, 0.66766, 1.0997, 1.8197", \
            "0.0334, 0.1678, 0.2614, 0.4162, 0.6754, 1.1074, 1.8274", \
            "0.04894, 0.18334, 0.27694, 0.43174, 0.69094, 1.1229, 1.8429", \
            "0.08008, 0.21448, 0.30808, 0.46288, 0.72208, 1.1541, 1.8741", \
            "0.1423, 0.2767, 0.3703, 0.5251, 0.7843, 1.2163, 1.9363", \
            "0.26674, 0.40114, 0.49474, 0.64954, 0.90874, 1.3407, 2.0607");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.02615, 0.10455, 0.15915, 0.24945, 0.40065, 0.65265, 1.0726", \
            "0.04565, 0.12405, 0.17865, 0.26895, 0.42015, 0.67215, 1.0921", \
            "0.065, 0.1434, 0.198, 0.2883, 0.4395, 0.6915, 1.1115", \
            "0.10385, 0.18225, 0.23685, 0.32715, 0.47835, 0.73035, 1.1503", \
            "0.1817, 0.2601, 0.3147, 0.405, 0.5562, 0.8082, 1.2282", \
            "0.33725, 0.41565, 0.47025, 0.56055, 0.71175, 0.96375, 1.3837", \
            "0.64835, 0.72675, 0.78135, 0.87165, 1.0229, 1.2748, 1.6948");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.01586, 0.12786, 0.20586, 0.33486, 0.55086, 0.91086, 1.5109", \
            "0.02366, 0.13566, 0.21366, 0.34266, 0.55866, 0.91866, 1.5187", \
            "0.0314, 0.1434, 0.2214, 0.3504, 0.5664, 0.9264, 1.5264", \
            "0.04694, 0.15894, 0.23694, 0.36594, 0.58194, 0.94194, 1.5419", \
            "0.07808, 0.19008, 0.26808, 0.39708, 0.61308, 0.97308, 1.5731", \
            "0.1403, 0.2523, 0.3303, 0.4593, 0.6753, 1.0353, 1.6353", \
            "0.26474, 0.37674, 0.45474, 0.58374, 0.79974, 1.1597, 1.7597");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.02958, 0.11918, 0.18158, 0.28478, 0.45758, 0.74558, 1.2256", \
            "0.05298, 0.14258, 0.20498, 0.30818, 0.48098, 0.76898, 1.249", \
            "0.0762, 0.1658, 0.2282, 0.3314, 0.5042, 0.7922, 1.2722", \
            "0.12282, 0.21242, 0.27482, 0.37802, 0.55082, 0.83882, 1.3188", \
            "0.21624, 0.30584, 0.36824, 0.47144, 0.64424, 0.93224, 1.4122", \
            "0.4029, 0.4925, 0.5549, 0.6581, 0.8309, 1.1189, 1.5989", \
            "0.77622, 0.86582, 0.92822, 1.0314, 1.2042, 1.4922, 1.9722");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.01786, 0.15226, 0.24586, 0.40066, 0.65986, 1.0919, 1.8119", \
            "0.02566, 0.16006, 0.25366, 0.40846, 0.66766, 1.0997, 1.8197", \
            "0.0334, 0.1678, 0.2614, 0.4162, 0.6754, 1.1074, 1.8274", \
            "0.04894, 0.18334, 0.27694, 0.43174, 0.69094, 1.1229, 1.8429", \
            "0.08008, 0.21448, 0.30808, 0.46288, 0.72208, 1.1541, 1.8741", \
            "0.1423, 0.2767, 0.3703, 0.5251, 0.7843, 1.2163, 1.9363", \
            "0.26674, 0.40114, 0.49474, 0.64954, 0.90874, 1.3407, 2.0607");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.02615, 0.10455, 0.15915, 0.24945, 0.40065, 0.65265, 1.0726", \
            "0.04565, 0.12405, 0.17865, 0.26895, 0.42015, 0.67215, 1.0921", \
            "0.065, 0.1434, 0.198, 0.2883, 0.4395, 0.6915, 1.1115", \
            "0.10385, 0.18225, 0.23685, 0.32715, 0.47835, 0.73035, 1.1503", \
            "0.1817, 0.2601, 0.3147, 0.405, 0.5562, 0.8082, 1.2282", \
            "0.33725, 0.41565, 0.47025, 0.56055, 0.71175, 0.96375, 1.3837", \
            "0.64835, 0.72675, 0.78135, 0.87165, 1.0229, 1.2748, 1.6948");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.01586, 0.12786, 0.20586, 0.33486, 0.55086, 0.91086, 1.5109", \
            "0.02366, 0.13566, 0.21366, 0.34266, 0.55866, 0.91866, 1.5187", \
            "0.0314, 0.1434, 0.2214, 0.3504, 0.5664, 0.9264, 1.5264", \
            "0.04694, 0.15894, 0.23694, 0.36594, 0.58194, 0.94194, 1.5419", \
            "0.07808, 0.19008, 0.26808, 0.39708, 0.61308, 0.97308, 1.5731", \
            "0.1403, 0.2523, 0.3303, 0.4593, 0.6753, 1.0353, 1.6353", \
            "0.26474, 0.37674, 0.45474, 0.58374, 0.79974, 1.1597, 1.7597");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0014;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0014;
    }
  }
}
