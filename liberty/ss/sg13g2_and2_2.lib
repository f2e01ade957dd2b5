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
  cell (sg13g2_and2_2) {
    area : 10.8864;
    cell_leakage_power : 1016.93;
    leakage_power () {
      when : "!A&!B&!X";
      value : 986.218;
    }
    leakage_power () {
      when : "!A&B&!X";
      value : 1059.29;
    }
    leakage_power () {
      when : "A&!B&!X";
      value : 1049.34;
    }
    leakage_power () {
      when : "A&B&X";
      value : 972.891;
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
      function : "A&B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11629, 0.14259, 0.17454, 0.23583, 0.30411, 0.41595, 0.6026, 0.91332, 1.431", \
            "0.1307, 0.15697, 0.18885, 0.25012, 0.31842, 0.43028, 0.61695, 0.92767, 1.4453", \
            "0.14606, 0.17229, 0.20413, 0.26534, 0.33366, 0.44555, 0.63224, 0.94298, 1.4606", \
            "0.17765, 0.20375, 0.23553, 0.29669, 0.36506, 0.47697, 0.66372, 0.9745, 1.4922", \
            "0.23355, 0.26185, 0.29447, 0.35568, 0.42414, 0.53593, 0.72263, 1.0334, 1.5511", \
            "0.31222, 0.34649, 0.38222, 0.44492, 0.51384, 0.62584, 0.81198, 1.1225, 1.64", \
            "0.41725, 0.46044, 0.50375, 0.57048, 0.63909, 0.7508, 0.93758, 1.248, 1.7646", \
            "0.5553, 0.60873, 0.66449, 0.74319, 0.81449, 0.92552, 1.111, 1.4212, 1.938");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031449, 0.051837, 0.085725, 0.16468, 0.25943, 0.41803, 0.68462, 1.1292, 1.8704", \
            "0.031442, 0.051894, 0.085782, 0.16471, 0.25945, 0.41804, 0.68464, 1.1293, 1.8704", \
            "0.031452, 0.051905, 0.085897, 0.16474, 0.25949, 0.41806, 0.68465, 1.1293, 1.8704", \
            "0.031765, 0.052174, 0.086041, 0.16483, 0.25961, 0.41814, 0.68466, 1.1293, 1.8704", \
            "0.039519, 0.057567, 0.089113, 0.16581, 0.25991, 0.41836, 0.68472, 1.1294, 1.8704", \
            "0.054789, 0.072006, 0.099781, 0.17216, 0.2639, 0.42048, 0.68549, 1.1298, 1.8706", \
            "0.078336, 0.097853, 0.12267, 0.18545, 0.27182, 0.42539, 0.68959, 1.1329, 1.8723", \
            "0.11358, 0.13689, 0.16399, 0.21731, 0.29259, 0.43586, 0.69462, 1.1366, 1.8773");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.094209, 0.1165, 0.14368, 0.19574, 0.25375, 0.34877, 0.50736, 0.77137, 1.2112", \
            "0.11113, 0.13333, 0.16046, 0.21256, 0.27059, 0.36563, 0.52422, 0.78824, 1.2281", \
            "0.12855, 0.15063, 0.17776, 0.22987, 0.28795, 0.38301, 0.54163, 0.80566, 1.2455", \
            "0.16307, 0.18505, 0.21219, 0.26433, 0.32249, 0.41762, 0.57629, 0.84035, 1.2802", \
            "0.2196, 0.24427, 0.27269, 0.32523, 0.38351, 0.47865, 0.63732, 0.90137, 1.3412", \
            "0.2973, 0.32738, 0.35922, 0.41395, 0.47278, 0.56821, 0.7268, 0.99043, 1.4301", \
            "0.39792, 0.43601, 0.47453, 0.53416, 0.59373, 0.68893, 0.84759, 1.1123, 1.5519", \
            "0.5234, 0.57121, 0.62049, 0.69094, 0.75437, 0.85034, 1.0081, 1.272, 1.7131");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024896, 0.041848, 0.069478, 0.13278, 0.20836, 0.33477, 0.54724, 0.90163, 1.4924", \
            "0.024893, 0.041894, 0.069556, 0.13282, 0.20838, 0.33477, 0.54726, 0.90164, 1.4924", \
            "0.024921, 0.041985, 0.069654, 0.13289, 0.20841, 0.33479, 0.54726, 0.90166, 1.4924", \
            "0.025724, 0.042475, 0.069905, 0.13298, 0.20842, 0.3349, 0.54728, 0.90166, 1.4924", \
            "0.034132, 0.049009, 0.074138, 0.13454, 0.20929, 0.33529, 0.54751, 0.90175, 1.4924", \
            "0.048966, 0.063394, 0.085965, 0.14233, 0.21422, 0.3376, 0.54907, 0.90219, 1.4927", \
            "0.072245, 0.088093, 0.10865, 0.15824, 0.22509, 0.34474, 0.55341, 0.90623, 1.4941", \
            "0.10718, 0.12618, 0.14774, 0.19089, 0.24895, 0.35995, 0.56221, 0.91134, 1.5009");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006752, 0.00697, 0.007211, 0.007433, 0.007523, 0.007582, 0.007619, 0.007645, 0.007665", \
            "0.006628, 0.006841, 0.007068, 0.007288, 0.007384, 0.007449, 0.00749, 0.007518, 0.007539", \
            "0.006564, 0.006761, 0.006967, 0.007181, 0.007285, 0.00736, 0.00741, 0.007443, 0.007468", \
            "0.006517, 0.006666, 0.006842, 0.007049, 0.007164, 0.007257, 0.007325, 0.007371, 0.007404", \
            "0.0066, 0.006662, 0.006792, 0.006975, 0.007097, 0.007207, 0.007294, 0.007358, 0.007406", \
            "0.006963, 0.006887, 0.006949, 0.007087, 0.007197, 0.007313, 0.007424, 0.007504, 0.007567", \
            "0.007907, 0.007584, 0.007544, 0.007606, 0.007685, 0.007786, 0.007896, 0.008002, 0.008082", \
            "0.01001, 0.009277, 0.009059, 0.008997, 0.00902, 0.009081, 0.00917, 0.009274, 0.009382");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006893, 0.007261, 0.007545, 0.007726, 0.007788, 0.007827, 0.007853, 0.007872, 0.007889", \
            "0.006763, 0.007102, 0.007377, 0.007575, 0.007646, 0.00769, 0.007718, 0.007738, 0.007755", \
            "0.00668, 0.006978, 0.007236, 0.007451, 0.007538, 0.007595, 0.007631, 0.007657, 0.007677", \
            "0.006602, 0.006825, 0.007059, 0.007294, 0.007406, 0.007486, 0.007541, 0.007578, 0.007607", \
            "0.006658, 0.006772, 0.006956, 0.007186, 0.007319, 0.007427, 0.007505, 0.00756, 0.007601", \
            "0.006999, 0.006955, 0.007059, 0.007248, 0.007383, 0.00751, 0.007618, 0.007693, 0.007749", \
            "0.007913, 0.007617, 0.007599, 0.007705, 0.007814, 0.007938, 0.008057, 0.008167, 0.008242", \
            "0.009961, 0.00928, 0.00906, 0.009022, 0.009073, 0.009161, 0.009271, 0.009383, 0.009491");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12474, 0.15104, 0.18298, 0.24427, 0.31255, 0.42439, 0.61104, 0.92176, 1.4394", \
            "0.14141, 0.1677, 0.19961, 0.26089, 0.32919, 0.44104, 0.62769, 0.93841, 1.456", \
            "0.15691, 0.18318, 0.21509, 0.27632, 0.34463, 0.45649, 0.64316, 0.95389, 1.4715", \
            "0.18702, 0.21319, 0.24505, 0.30629, 0.37461, 0.48652, 0.67321, 0.98396, 1.5016", \
            "0.24142, 0.26909, 0.3015, 0.36277, 0.4313, 0.54308, 0.72974, 1.0405, 1.5582", \
            "0.32257, 0.35475, 0.39011, 0.45318, 0.52206, 0.63396, 0.82001, 1.1306, 1.6482", \
            "0.43352, 0.47368, 0.51536, 0.58266, 0.65211, 0.76414, 0.95078, 1.2602, 1.7773", \
            "0.58101, 0.63161, 0.6848, 0.76278, 0.8354, 0.94797, 1.1343, 1.4446, 1.9602");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031449, 0.051835, 0.085726, 0.16468, 0.25943, 0.41803, 0.68462, 1.1292, 1.8704", \
            "0.031448, 0.051872, 0.085822, 0.16472, 0.25945, 0.41805, 0.68464, 1.1293, 1.8704", \
            "0.031442, 0.051902, 0.085878, 0.16473, 0.25947, 0.41806, 0.68465, 1.1293, 1.8704", \
            "0.03155, 0.052008, 0.085937, 0.16485, 0.25948, 0.4181, 0.6847, 1.1293, 1.8704", \
            "0.036111, 0.055347, 0.087828, 0.16552, 0.25995, 0.4182, 0.68479, 1.1294, 1.8704", \
            "0.046889, 0.065855, 0.096382, 0.17057, 0.26262, 0.41978, 0.68539, 1.1297, 1.8706", \
            "0.066707, 0.086796, 0.11485, 0.18243, 0.27017, 0.42394, 0.68812, 1.1316, 1.872", \
            "0.098156, 0.12178, 0.15071, 0.21018, 0.28927, 0.4351, 0.6939, 1.1349, 1.8755");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10264, 0.12532, 0.15291, 0.20547, 0.26378, 0.35906, 0.51789, 0.78213, 1.2222", \
            "0.11985, 0.14248, 0.17003, 0.22261, 0.28093, 0.37623, 0.53507, 0.7993, 1.2393", \
            "0.13745, 0.16001, 0.18754, 0.24011, 0.29846, 0.39378, 0.55264, 0.81689, 1.2569", \
            "0.1725, 0.19494, 0.22247, 0.27509, 0.33351, 0.42889, 0.58777, 0.85205, 1.2921", \
            "0.23367, 0.25802, 0.28633, 0.33911, 0.39776, 0.49321, 0.65209, 0.91636, 1.3564", \
            "0.31954, 0.3489, 0.38035, 0.43503, 0.49403, 0.58961, 0.74884, 1.0128, 1.4527", \
            "0.43225, 0.46932, 0.50691, 0.56599, 0.62566, 0.72115, 0.88024, 1.1453, 1.5849", \
            "0.57381, 0.62046, 0.66809, 0.73683, 0.7997, 0.89569, 1.054, 1.3181, 1.7597");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025893, 0.042918, 0.070526, 0.13373, 0.20922, 0.33553, 0.54793, 0.90228, 1.493", \
            "0.025891, 0.042973, 0.070572, 0.13377, 0.20923, 0.33554, 0.54795, 0.90229, 1.493", \
            "0.025906, 0.043026, 0.070724, 0.13378, 0.20928, 0.33558, 0.54797, 0.9023, 1.493", \
            "0.026198, 0.043294, 0.070883, 0.13392, 0.2093, 0.33557, 0.54799, 0.90231, 1.493", \
            "0.032901, 0.048117, 0.073676, 0.13489, 0.2098, 0.33589, 0.54812, 0.90243, 1.4931", \
            "0.046639, 0.061229, 0.084422, 0.14163, 0.21398, 0.33829, 0.54931, 0.90307, 1.4933", \
            "0.068561, 0.084238, 0.10516, 0.15605, 0.22373, 0.34433, 0.55329, 0.90579, 1.4955", \
            "0.10116, 0.11978, 0.14114, 0.1854, 0.2453, 0.35791, 0.56127, 0.91209, 1.5007");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006915, 0.007132, 0.007374, 0.007596, 0.007687, 0.007745, 0.007782, 0.007807, 0.007827", \
            "0.006829, 0.007045, 0.007281, 0.007504, 0.007599, 0.00766, 0.007698, 0.007722, 0.007742", \
            "0.006776, 0.006986, 0.00721, 0.00743, 0.007529, 0.007596, 0.007639, 0.007666, 0.007687", \
            "0.006717, 0.006895, 0.007095, 0.007313, 0.007423, 0.007503, 0.007559, 0.007594, 0.007621", \
            "0.006705, 0.006816, 0.006977, 0.007182, 0.007304, 0.007405, 0.007477, 0.007529, 0.007565", \
            "0.006844, 0.006845, 0.006945, 0.007113, 0.007235, 0.007352, 0.007455, 0.007523, 0.007575", \
            "0.007412, 0.007216, 0.007224, 0.007322, 0.007418, 0.007529, 0.007643, 0.007748, 0.007815", \
            "0.009029, 0.008476, 0.008335, 0.00832, 0.008364, 0.00844, 0.008539, 0.008645, 0.008746");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008381, 0.008708, 0.008994, 0.009212, 0.009304, 0.009371, 0.009424, 0.009469, 0.009511", \
            "0.008329, 0.008641, 0.00892, 0.009146, 0.009243, 0.009314, 0.009369, 0.009415, 0.009457", \
            "0.008286, 0.008572, 0.008833, 0.009068, 0.009175, 0.009256, 0.009317, 0.009367, 0.009413", \
            "0.008238, 0.008461, 0.008698, 0.008947, 0.009075, 0.009175, 0.009254, 0.009315, 0.009367", \
            "0.008299, 0.008421, 0.008609, 0.008851, 0.009, 0.009126, 0.009225, 0.009304, 0.009369", \
            "0.008623, 0.008596, 0.008707, 0.008908, 0.009056, 0.0092, 0.00933, 0.009427, 0.009506", \
            "0.009492, 0.00923, 0.009223, 0.009341, 0.009461, 0.009599, 0.00974, 0.009871, 0.009974", \
            "0.01144, 0.01082, 0.01062, 0.0106, 0.01066, 0.01076, 0.01088, 0.01102, 0.01115");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0028462;
      rise_capacitance : 0.00284603;
      fall_capacitance : 0.0028462;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001179, -0.001179, -0.001179, -0.001178, -0.001178, -0.001176, -0.001173");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001733, 0.001733, 0.001733, 0.001733, 0.001734, 0.001736, 0.001738");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279368;
      rise_capacitance : 0.00279368;
      fall_capacitance : 0.00272971;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001304, -0.001304, -0.001304, -0.001303, -0.001303, -0.001302, -0.0013");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001405, 0.001352, 0.001343, 0.001337, 0.001333, 0.001331, 0.001331");
        }
      }
    }
  }
}
