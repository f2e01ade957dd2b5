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
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 603.505;
    leakage_power () {
      when : "!A&Y";
      value : 265.5;
    }
    leakage_power () {
      when : "A&!Y";
      value : 941.51;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021251, 0.037696, 0.064232, 0.1224, 0.18981, 0.30115, 0.48751, 0.79805, 1.3156", \
            "0.035593, 0.054762, 0.081317, 0.13977, 0.20733, 0.31879, 0.50522, 0.81581, 1.3334", \
            "0.044541, 0.07115, 0.098891, 0.1573, 0.22492, 0.33646, 0.52296, 0.83359, 1.3512", \
            "0.056603, 0.095129, 0.13306, 0.19242, 0.26005, 0.37167, 0.55822, 0.86891, 1.3865", \
            "0.071746, 0.12821, 0.18485, 0.263, 0.33118, 0.44263, 0.62916, 0.93986, 1.4575", \
            "0.089398, 0.17058, 0.25545, 0.37388, 0.46796, 0.58561, 0.7718, 1.0824, 1.6001", \
            "0.10783, 0.22153, 0.34554, 0.52467, 0.6683, 0.84308, 1.0582, 1.3683, 1.8856", \
            "0.12289, 0.27859, 0.45429, 0.71793, 0.93553, 1.2033, 1.5321, 1.9327, 2.4585");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011005, 0.032606, 0.069663, 0.15243, 0.24878, 0.40814, 0.67496, 1.1197, 1.8609", \
            "0.019643, 0.034751, 0.069703, 0.15244, 0.2488, 0.40815, 0.67498, 1.1197, 1.8609", \
            "0.027764, 0.042915, 0.072212, 0.15246, 0.24884, 0.40817, 0.67499, 1.1197, 1.8609", \
            "0.041211, 0.062504, 0.086523, 0.1555, 0.24884, 0.40825, 0.675, 1.1197, 1.8609", \
            "0.062506, 0.094644, 0.12611, 0.18048, 0.25953, 0.40878, 0.67518, 1.1198, 1.8609", \
            "0.095966, 0.14521, 0.19291, 0.25877, 0.31931, 0.44085, 0.68153, 1.1202, 1.8611", \
            "0.1503, 0.22301, 0.29727, 0.39765, 0.4772, 0.57842, 0.7666, 1.1471, 1.8622", \
            "0.24313, 0.34585, 0.45739, 0.6144, 0.73687, 0.88439, 1.0697, 1.3579, 1.955");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020136, 0.034266, 0.056818, 0.10622, 0.16349, 0.2581, 0.41644, 0.6803, 1.12", \
            "0.034414, 0.051765, 0.074443, 0.12411, 0.18151, 0.27621, 0.43461, 0.69851, 1.1383", \
            "0.043809, 0.067981, 0.092478, 0.14214, 0.19959, 0.29435, 0.4528, 0.71673, 1.1565", \
            "0.057117, 0.092173, 0.12669, 0.17826, 0.23568, 0.33048, 0.48899, 0.75295, 1.1928", \
            "0.075084, 0.12686, 0.17855, 0.24966, 0.30881, 0.40334, 0.56173, 0.82571, 1.2655", \
            "0.098406, 0.17393, 0.25187, 0.36007, 0.44571, 0.55061, 0.70838, 0.97201, 1.4116", \
            "0.12796, 0.23544, 0.35076, 0.5154, 0.64666, 0.80605, 1.0016, 1.2659, 1.7046", \
            "0.16487, 0.31416, 0.48005, 0.72521, 0.92548, 1.1706, 1.4708, 1.8354, 2.2941");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0085663, 0.025798, 0.055323, 0.12129, 0.19809, 0.3251, 0.53778, 0.89224, 1.483", \
            "0.016497, 0.028273, 0.055343, 0.12131, 0.1981, 0.32511, 0.53779, 0.89225, 1.483", \
            "0.024078, 0.036646, 0.058677, 0.12135, 0.19811, 0.32513, 0.5378, 0.89227, 1.483", \
            "0.036899, 0.054916, 0.073521, 0.12552, 0.19815, 0.3252, 0.53783, 0.8923, 1.483", \
            "0.05779, 0.085426, 0.11156, 0.15236, 0.21178, 0.32745, 0.53807, 0.89237, 1.483", \
            "0.091171, 0.13466, 0.1751, 0.22944, 0.27518, 0.36485, 0.54792, 0.89275, 1.4831", \
            "0.14549, 0.21212, 0.27661, 0.36122, 0.427, 0.50889, 0.64305, 0.93038, 1.4856", \
            "0.23797, 0.33557, 0.43598, 0.57151, 0.67482, 0.79751, 0.94932, 1.1597, 1.6033");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005765, 0.006155, 0.006339, 0.006442, 0.006478, 0.0065, 0.006515, 0.006525, 0.006532", \
            "0.005622, 0.005865, 0.006093, 0.006291, 0.006376, 0.006434, 0.006474, 0.006499, 0.006516", \
            "0.005638, 0.005779, 0.005967, 0.006183, 0.006294, 0.006377, 0.006436, 0.006475, 0.006502", \
            "0.005763, 0.005778, 0.005876, 0.006056, 0.00618, 0.006289, 0.006374, 0.006435, 0.006475", \
            "0.00613, 0.005979, 0.005939, 0.005995, 0.006082, 0.006189, 0.00629, 0.006373, 0.006434", \
            "0.007035, 0.006629, 0.00638, 0.006209, 0.006168, 0.006185, 0.006246, 0.00632, 0.006389", \
            "0.009086, 0.008285, 0.007688, 0.007122, 0.00683, 0.00661, 0.006478, 0.00643, 0.006432", \
            "0.0135, 0.01215, 0.01097, 0.009704, 0.008946, 0.008249, 0.007654, 0.007205, 0.006913");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001964, -0.001532, -0.001351, -0.001256, -0.001223, -0.001202, -0.001186, -0.001174, -0.001161", \
            "-0.002177, -0.001863, -0.001599, -0.001397, -0.001316, -0.001261, -0.001223, -0.001196, -0.001174", \
            "-0.002178, -0.001982, -0.001743, -0.001504, -0.001392, -0.001312, -0.001256, -0.001217, -0.001187", \
            "-0.002059, -0.002012, -0.001866, -0.00164, -0.001504, -0.001394, -0.001311, -0.001253, -0.001209", \
            "-0.001679, -0.001815, -0.001829, -0.001725, -0.001611, -0.001491, -0.001386, -0.001305, -0.001244", \
            "-0.0007451, -0.001131, -0.001373, -0.001525, -0.00154, -0.001497, -0.00142, -0.001343, -0.001275", \
            "0.001347, 0.0006065, 1.747e-5, -0.000557, -0.0008491, -0.001058, -0.001173, -0.001208, -0.001204", \
            "0.005809, 0.004594, 0.003475, 0.002206, 0.001424, 0.0007005, 8.877e-5, -0.0003653, -0.0006595");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633597;
      rise_capacitance : 0.0063355;
      fall_capacitance : 0.00633597;
    }
  }
}
