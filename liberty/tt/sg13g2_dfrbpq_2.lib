/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; bisection inside ngspice to 1 ps */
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
  lu_table_template (CONSTRAINT_4x4_impulse_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_impulse_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
    cell_leakage_power : 494.945;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 487.896;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 482.484;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 528.602;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 486.923;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 581.211;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 491.834;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 461.831;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 461.398;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 486.424;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 460.856;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 524.824;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 485.062;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.15469, 0.16906, 0.18735, 0.22507, 0.26826, 0.33939, 0.45833, 0.65649, 0.98672", \
            "0.17151, 0.18591, 0.20424, 0.24194, 0.28513, 0.35626, 0.4752, 0.67335, 1.0036", \
            "0.18764, 0.20203, 0.22041, 0.25816, 0.30131, 0.37244, 0.49138, 0.68953, 1.0198", \
            "0.21432, 0.22873, 0.24715, 0.28519, 0.32829, 0.39941, 0.51833, 0.7165, 1.0467", \
            "0.25425, 0.26867, 0.28709, 0.3251, 0.36868, 0.44005, 0.55884, 0.757, 1.0872", \
            "0.31126, 0.32571, 0.3441, 0.38209, 0.42549, 0.49703, 0.61588, 0.8142, 1.1443", \
            "0.38964, 0.40422, 0.42265, 0.46056, 0.50368, 0.57489, 0.69283, 0.8899, 1.2191", \
            "0.49438, 0.50933, 0.52784, 0.56568, 0.60881, 0.67964, 0.79834, 0.99395, 1.3257");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017245, 0.028822, 0.050338, 0.10227, 0.16417, 0.26706, 0.4396, 0.7273, 1.2068", \
            "0.017264, 0.028907, 0.050433, 0.10228, 0.1642, 0.26708, 0.4396, 0.72731, 1.2068", \
            "0.017265, 0.028891, 0.05053, 0.10236, 0.16425, 0.2671, 0.43962, 0.72731, 1.2068", \
            "0.017267, 0.028928, 0.050524, 0.10251, 0.16444, 0.26723, 0.4397, 0.72736, 1.2069", \
            "0.017315, 0.028943, 0.050561, 0.10247, 0.16452, 0.26734, 0.43975, 0.72749, 1.207", \
            "0.017444, 0.02905, 0.050605, 0.10245, 0.16458, 0.26789, 0.44057, 0.7281, 1.2071", \
            "0.017886, 0.029361, 0.050769, 0.10256, 0.16471, 0.26783, 0.44095, 0.72943, 1.2086", \
            "0.018974, 0.030215, 0.051225, 0.10284, 0.16477, 0.26797, 0.44039, 0.72825, 1.2098");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.15029, 0.16352, 0.17971, 0.21082, 0.24548, 0.30226, 0.39703, 0.55483, 0.81774", \
            "0.16737, 0.18064, 0.19691, 0.22799, 0.26266, 0.31943, 0.4142, 0.572, 0.83491", \
            "0.18375, 0.19702, 0.21335, 0.24453, 0.27919, 0.33595, 0.43072, 0.58852, 0.85142", \
            "0.21003, 0.22331, 0.23968, 0.27148, 0.30636, 0.3631, 0.45784, 0.61562, 0.87853", \
            "0.2482, 0.26147, 0.27781, 0.30953, 0.34526, 0.40337, 0.49806, 0.65582, 0.91874", \
            "0.30053, 0.3138, 0.33013, 0.36175, 0.39752, 0.4548, 0.55219, 0.71008, 0.97296", \
            "0.36922, 0.38248, 0.39879, 0.43036, 0.46574, 0.52364, 0.61725, 0.77521, 1.0353", \
            "0.45799, 0.47122, 0.4875, 0.51899, 0.55418, 0.61119, 0.70531, 0.86122, 1.1238");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01534, 0.025279, 0.041729, 0.079718, 0.12522, 0.20138, 0.32945, 0.5431, 0.89925", \
            "0.015331, 0.025328, 0.041815, 0.079742, 0.12525, 0.20138, 0.32946, 0.54311, 0.89925", \
            "0.015331, 0.025354, 0.041945, 0.079863, 0.1253, 0.20141, 0.32949, 0.54313, 0.89926", \
            "0.01534, 0.025344, 0.041831, 0.080037, 0.12554, 0.20149, 0.32958, 0.54319, 0.89926", \
            "0.015331, 0.025312, 0.041935, 0.080119, 0.12585, 0.20203, 0.32985, 0.54336, 0.89942", \
            "0.015339, 0.025355, 0.041948, 0.080148, 0.12568, 0.202, 0.33089, 0.54415, 0.89958", \
            "0.015304, 0.025331, 0.04192, 0.080095, 0.12585, 0.20245, 0.33016, 0.54408, 0.89987", \
            "0.015266, 0.025275, 0.041764, 0.080117, 0.12581, 0.202, 0.33139, 0.54541, 0.90416");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0165, 0.01675, 0.01703, 0.01733, 0.01748, 0.01757, 0.01764, 0.01768, 0.01771", \
            "0.01645, 0.0167, 0.01699, 0.01729, 0.01743, 0.01753, 0.01759, 0.01764, 0.01767", \
            "0.01639, 0.01664, 0.01693, 0.01724, 0.01738, 0.01747, 0.01754, 0.01758, 0.01761", \
            "0.0163, 0.01655, 0.01685, 0.01719, 0.01733, 0.01743, 0.01749, 0.01753, 0.01757", \
            "0.01621, 0.01646, 0.01675, 0.01707, 0.01726, 0.01742, 0.01748, 0.01752, 0.01755", \
            "0.01616, 0.0164, 0.01667, 0.01698, 0.01716, 0.01735, 0.0177, 0.01775, 0.01779", \
            "0.0162, 0.01641, 0.01667, 0.01697, 0.01716, 0.01736, 0.01749, 0.01763, 0.0181", \
            "0.01648, 0.01665, 0.01688, 0.01716, 0.01735, 0.01753, 0.01771, 0.0181, 0.01867");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01658, 0.01698, 0.01734, 0.01763, 0.01775, 0.01783, 0.01788, 0.01793, 0.01796", \
            "0.0166, 0.01699, 0.01736, 0.01765, 0.01777, 0.01785, 0.0179, 0.01795, 0.01798", \
            "0.01664, 0.01704, 0.01741, 0.0177, 0.01782, 0.0179, 0.01796, 0.018, 0.01803", \
            "0.01673, 0.01712, 0.01749, 0.01781, 0.01795, 0.01802, 0.01808, 0.01812, 0.01815", \
            "0.01684, 0.01723, 0.0176, 0.0179, 0.01807, 0.01813, 0.01818, 0.01822, 0.01825", \
            "0.01698, 0.01737, 0.01773, 0.01803, 0.01819, 0.01827, 0.01885, 0.01891, 0.01895", \
            "0.01716, 0.01755, 0.01791, 0.0182, 0.01834, 0.01852, 0.01878, 0.01896, 0.01865", \
            "0.0174, 0.01779, 0.01814, 0.01843, 0.01856, 0.01878, 0.01878, 0.01905, 0.01926");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.21535, 0.2286, 0.24486, 0.2761, 0.3109, 0.36782, 0.46275, 0.6207, 0.88377", \
            "0.23213, 0.24538, 0.26166, 0.29289, 0.32767, 0.38459, 0.47952, 0.63747, 0.90054", \
            "0.24913, 0.26238, 0.27871, 0.30999, 0.34477, 0.40168, 0.4966, 0.65455, 0.91761", \
            "0.28273, 0.29598, 0.31232, 0.34391, 0.3788, 0.43568, 0.53058, 0.68851, 0.95158", \
            "0.34353, 0.35677, 0.37311, 0.40473, 0.43988, 0.4967, 0.59154, 0.74949, 1.0126", \
            "0.43436, 0.44761, 0.46396, 0.49561, 0.5308, 0.58815, 0.6819, 0.83982, 1.1029", \
            "0.55875, 0.57201, 0.58836, 0.61997, 0.65523, 0.71144, 0.80508, 0.96389, 1.2215", \
            "0.7238, 0.73708, 0.75342, 0.78494, 0.82003, 0.87656, 0.9691, 1.1285, 1.3856");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01637, 0.02616, 0.042367, 0.080085, 0.12543, 0.20147, 0.32948, 0.54311, 0.89925", \
            "0.016375, 0.026204, 0.042433, 0.08012, 0.12546, 0.20148, 0.32949, 0.54312, 0.89925", \
            "0.016386, 0.026244, 0.042579, 0.080265, 0.1255, 0.20149, 0.32952, 0.54313, 0.89926", \
            "0.016388, 0.026247, 0.042584, 0.080528, 0.12577, 0.20166, 0.3296, 0.54319, 0.89929", \
            "0.016381, 0.026251, 0.042582, 0.080519, 0.12606, 0.20204, 0.32987, 0.54337, 0.89942", \
            "0.016404, 0.026269, 0.042591, 0.080434, 0.12562, 0.20254, 0.3313, 0.54415, 0.8998", \
            "0.01648, 0.026314, 0.042625, 0.080551, 0.12594, 0.20244, 0.33116, 0.54522, 0.9012", \
            "0.016596, 0.026392, 0.042581, 0.080572, 0.12612, 0.20261, 0.33086, 0.54632, 0.9037");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.02932, 0.02973, 0.0301, 0.03041, 0.03055, 0.03065, 0.03073, 0.0308, 0.03086", \
            "0.02908, 0.02948, 0.02985, 0.03016, 0.0303, 0.0304, 0.03048, 0.03055, 0.03061", \
            "0.02894, 0.02934, 0.02971, 0.03002, 0.03016, 0.03026, 0.03034, 0.03041, 0.03047", \
            "0.0288, 0.0292, 0.02957, 0.02989, 0.03003, 0.03013, 0.03021, 0.03028, 0.03034", \
            "0.02889, 0.02929, 0.02966, 0.02998, 0.03015, 0.03026, 0.03034, 0.0304, 0.03046", \
            "0.02973, 0.03012, 0.03047, 0.03078, 0.03094, 0.03105, 0.0312, 0.03127, 0.03133", \
            "0.03212, 0.03248, 0.03282, 0.03313, 0.03328, 0.03337, 0.03352, 0.03384, 0.03396", \
            "0.03744, 0.03778, 0.03811, 0.03841, 0.03856, 0.03864, 0.03886, 0.03903, 0.03889");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00374911;
      rise_capacitance : 0.00374889;
      fall_capacitance : 0.00374911;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007372, 0.00701, 0.007055, 0.007404, 0.008405, 0.0108, 0.01613");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01242, 0.01212, 0.01218, 0.01255, 0.01357, 0.01598, 0.02133");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.083, 0.1265, 0.2005, 0.2875, 0.432, 0.582");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.136, 0.146, 0.199, 0.259, 0.354, 0.442");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00172045;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172045;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.008061, 0.007982, 0.007983, 0.00809, 0.00846, 0.009409, 0.0116");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01027, 0.01013, 0.01011, 0.01023, 0.01064, 0.01166, 0.01394");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.123, 0.093, 0.07, 0.047, 0.006, -0.037", \
            "0.15425, 0.12425, 0.10125, 0.077247, 0.036247, -0.0077533", \
            "0.20886, 0.17886, 0.15386, 0.12786, 0.084856, 0.040856", \
            "0.28486, 0.25286, 0.22386, 0.19486, 0.14686, 0.10086", \
            "0.42286, 0.38786, 0.35186, 0.31586, 0.25986, 0.20686", \
            "0.56686, 0.52886, 0.48686, 0.44586, 0.38186, 0.32286");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.117, 0.0805, 0.038, -0.009, -0.088, -0.169", \
            "0.1519, 0.1154, 0.073403, 0.026403, -0.053597, -0.1346", \
            "0.21231, 0.17631, 0.13431, 0.086314, 0.0043142, -0.078686", \
            "0.29531, 0.26031, 0.21831, 0.17131, 0.088314, 0.0043142", \
            "0.44931, 0.41331, 0.37331, 0.32731, 0.24631, 0.16131", \
            "0.61831, 0.58131, 0.53831, 0.49431, 0.41831, 0.33631");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.047, -0.032, -0.019, -0.003, 0.028, 0.063", \
            "-0.078, -0.063, -0.0495, -0.0325, -0.0015, 0.034", \
            "-0.122, -0.109, -0.096, -0.079, -0.048, -0.012", \
            "-0.168, -0.161, -0.15, -0.135, -0.104, -0.0685", \
            "-0.2355, -0.2375, -0.2415, -0.2305, -0.2005, -0.1655", \
            "-0.2925, -0.3005, -0.3205, -0.3235, -0.3005, -0.2675");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.02, 0.006, 0.039, 0.077, 0.144, 0.217", \
            "-0.055178, -0.028178, 0.0048224, 0.042822, 0.11082, 0.18382", \
            "-0.10468, -0.080678, -0.049178, -0.011178, 0.056822, 0.13182", \
            "-0.15518, -0.14018, -0.11418, -0.079178, -0.013178, 0.061822", \
            "-0.23218, -0.23618, -0.22618, -0.20118, -0.14418, -0.073178", \
            "-0.30718, -0.32518, -0.34018, -0.32818, -0.28718, -0.22618");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379933;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002547, -0.002547, -0.002547, -0.002547, -0.002546, -0.002546, -0.002545");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002625, 0.002569, 0.002563, 0.002559, 0.002557, 0.002556, 0.002556");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.132, 0.102, 0.079, 0.0565, 0.0155, -0.0275", \
            "0.16163, 0.13163, 0.10863, 0.08563, 0.04413, 0.0011302", \
            "0.21213, 0.18213, 0.15763, 0.13364, 0.091635, 0.048635", \
            "0.28563, 0.25464, 0.22663, 0.20063, 0.15663, 0.11163", \
            "0.42963, 0.39663, 0.36463, 0.33363, 0.28464, 0.23563", \
            "0.60463, 0.56963, 0.53463, 0.49963, 0.44563, 0.39463");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.099, -0.077, -0.059, -0.04, -0.004, 0.017, 0.034", \
            "-0.114, -0.093, -0.074, -0.054, -0.019, 0.002, 0.019", \
            "-0.12866, -0.10766, -0.088664, -0.068664, -0.033164, -0.012, 0.0058356", \
            "-0.17871, -0.15671, -0.13671, -0.11571, -0.080213, -0.059, -0.041713", \
            "-0.24671, -0.22371, -0.20171, -0.17971, -0.14271, -0.121, -0.10371", \
            "-0.37771, -0.35271, -0.32871, -0.30371, -0.26471, -0.242, -0.22521", \
            "-0.53321, -0.50821, -0.48321, -0.45821, -0.41821, -0.396, -0.37821");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.081, 0.136, 0.216, 0.305, 0.457, 0.62");
        }
      }
    }
  }
}
