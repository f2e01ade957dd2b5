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
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 411.907;
    leakage_power () {
      when : "!A&Y";
      value : 591.385;
    }
    leakage_power () {
      when : "A&!Y";
      value : 232.429;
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
          values ("0.010283, 0.019, 0.02978, 0.053436, 0.080786, 0.12591, 0.20138, 0.32713, 0.53668", \
            "0.014787, 0.030818, 0.045249, 0.06908, 0.096454, 0.14163, 0.21715, 0.34293, 0.5525", \
            "0.017259, 0.037913, 0.05711, 0.084961, 0.1123, 0.15747, 0.23299, 0.35877, 0.56835", \
            "0.02028, 0.047457, 0.073537, 0.11211, 0.14393, 0.1891, 0.26454, 0.3903, 0.59987", \
            "0.023408, 0.059658, 0.094895, 0.14891, 0.19453, 0.25149, 0.32839, 0.45391, 0.66331", \
            "0.025473, 0.073925, 0.12188, 0.19646, 0.26111, 0.34328, 0.44791, 0.58196, 0.79102", \
            "0.024157, 0.088237, 0.15327, 0.25527, 0.34489, 0.46037, 0.61338, 0.80504, 1.0468", \
            "0.015247, 0.098173, 0.1853, 0.32411, 0.44606, 0.60708, 0.8205, 1.0975, 1.4518");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0066418, 0.0139, 0.028666, 0.062986, 0.10294, 0.16903, 0.27968, 0.4641, 0.77147", \
            "0.012587, 0.02344, 0.034146, 0.06372, 0.10297, 0.16905, 0.2797, 0.46412, 0.77149", \
            "0.017062, 0.031454, 0.044327, 0.069394, 0.10466, 0.16911, 0.27972, 0.46414, 0.7715", \
            "0.024508, 0.044034, 0.062045, 0.087669, 0.11674, 0.17352, 0.27987, 0.46422, 0.77151", \
            "0.037124, 0.063607, 0.089436, 0.12644, 0.15662, 0.20295, 0.29341, 0.46567, 0.77165", \
            "0.059143, 0.094688, 0.13011, 0.18343, 0.22791, 0.28306, 0.35877, 0.50311, 0.77956", \
            "0.099227, 0.1462, 0.1941, 0.26977, 0.3343, 0.42078, 0.51991, 0.64714, 0.87312", \
            "0.17652, 0.23486, 0.29958, 0.40203, 0.49174, 0.61361, 0.76577, 0.95241, 1.1866");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.010243, 0.017926, 0.027001, 0.046809, 0.069697, 0.10746, 0.17063, 0.27588, 0.45127", \
            "0.015737, 0.030201, 0.043056, 0.06335, 0.086277, 0.12409, 0.1873, 0.29258, 0.46798", \
            "0.019123, 0.038022, 0.05527, 0.080095, 0.10302, 0.14082, 0.20403, 0.3093, 0.48472", \
            "0.02387, 0.049184, 0.072951, 0.10745, 0.13592, 0.17417, 0.23733, 0.34258, 0.51798", \
            "0.030366, 0.064822, 0.097462, 0.14653, 0.18729, 0.23844, 0.30464, 0.40971, 0.58492", \
            "0.039093, 0.08574, 0.13112, 0.20019, 0.25813, 0.33309, 0.4265, 0.54465, 0.71956", \
            "0.050986, 0.11337, 0.1758, 0.27184, 0.35392, 0.46097, 0.59819, 0.77086, 0.98646", \
            "0.06836, 0.14972, 0.23423, 0.36744, 0.4833, 0.63234, 0.82577, 1.0797, 1.3991");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0052856, 0.011118, 0.0227, 0.04994, 0.081669, 0.13415, 0.22201, 0.36846, 0.61254", \
            "0.011018, 0.019874, 0.028304, 0.051003, 0.081727, 0.13417, 0.22204, 0.36847, 0.61255", \
            "0.015448, 0.027569, 0.037932, 0.056972, 0.083872, 0.13418, 0.22206, 0.36849, 0.61257", \
            "0.022894, 0.039424, 0.054311, 0.075294, 0.096784, 0.14034, 0.22254, 0.36856, 0.61262", \
            "0.035597, 0.059033, 0.080104, 0.11112, 0.13607, 0.16953, 0.23854, 0.37129, 0.61277", \
            "0.057778, 0.090561, 0.12083, 0.16448, 0.2024, 0.24779, 0.30546, 0.41277, 0.62501", \
            "0.098143, 0.14278, 0.18556, 0.24983, 0.3036, 0.3703, 0.45497, 0.55898, 0.72529", \
            "0.1758, 0.23291, 0.29261, 0.38405, 0.46223, 0.55853, 0.69034, 0.84205, 1.0367");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.03416, 0.03578, 0.03719, 0.03833, 0.03881, 0.03913, 0.03934, 0.03948, 0.03957", \
            "0.03673, 0.03609, 0.03637, 0.03725, 0.03789, 0.03844, 0.03887, 0.03918, 0.03939", \
            "0.04004, 0.03814, 0.03743, 0.03744, 0.03778, 0.03824, 0.03867, 0.03902, 0.03928", \
            "0.04723, 0.04352, 0.04137, 0.03965, 0.03906, 0.03887, 0.03894, 0.03911, 0.03931", \
            "0.06249, 0.05637, 0.05202, 0.0475, 0.04493, 0.04288, 0.04148, 0.04066, 0.04021", \
            "0.09409, 0.08501, 0.07729, 0.06838, 0.06239, 0.05659, 0.05151, 0.04755, 0.04473", \
            "0.1584, 0.1459, 0.1339, 0.1178, 0.1066, 0.09452, 0.08218, 0.0709, 0.06151", \
            "0.2881, 0.272, 0.255, 0.2297, 0.2098, 0.1875, 0.1633, 0.1381, 0.1142");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("-0.01481, -0.01252, -0.01091, -0.009753, -0.009305, -0.009009, -0.008818, -0.008697, -0.00862", \
            "-0.01282, -0.01299, -0.01224, -0.011, -0.01027, -0.009687, -0.009266, -0.008982, -0.008797", \
            "-0.009762, -0.01142, -0.01167, -0.01114, -0.01056, -0.009976, -0.009497, -0.009144, -0.008903", \
            "-0.002832, -0.006644, -0.008532, -0.009641, -0.009808, -0.009676, -0.009415, -0.009138, -0.00892", \
            "0.0122, 0.00546, 0.0009819, -0.003155, -0.005208, -0.006654, -0.007534, -0.008003, -0.008238", \
            "0.04362, 0.03333, 0.0248, 0.0155, 0.009929, 0.004859, 0.0006896, -0.002413, -0.004567", \
            "0.1078, 0.09352, 0.07991, 0.06203, 0.05019, 0.03858, 0.02727, 0.01744, 0.009551", \
            "0.2374, 0.2191, 0.1995, 0.1706, 0.1484, 0.1244, 0.1005, 0.07662, 0.05508");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.026188;
      rise_capacitance : 0.0261875;
      fall_capacitance : 0.026188;
    }
  }
}
