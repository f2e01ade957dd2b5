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
  cell (sg13g2_dllr_1) {
    area : 34.4736;
    cell_leakage_power : 446.214;
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q&Q_N";
      value : 459.588;
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q&Q_N";
      value : 453.066;
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q&Q_N";
      value : 410.587;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q&Q_N";
      value : 404.066;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q&!Q_N";
      value : 447.077;
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q&Q_N";
      value : 436.864;
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q&!Q_N";
      value : 489.46;
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q&Q_N";
      value : 460.022;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q&Q_N";
      value : 453.503;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q&!Q_N";
      value : 447.909;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19612, 0.21065, 0.23276, 0.27354, 0.31758, 0.38902, 0.50813, 0.70641, 1.0367", \
            "0.21276, 0.2273, 0.24943, 0.29021, 0.33425, 0.40568, 0.52479, 0.72307, 1.0534", \
            "0.22728, 0.24183, 0.26397, 0.3049, 0.34899, 0.42042, 0.53953, 0.7378, 1.0681", \
            "0.24931, 0.26385, 0.28599, 0.3269, 0.37124, 0.44292, 0.56201, 0.76026, 1.0906", \
            "0.2811, 0.29564, 0.31778, 0.35865, 0.40286, 0.47463, 0.59451, 0.79272, 1.123", \
            "0.3258, 0.34035, 0.36248, 0.40336, 0.44755, 0.51937, 0.63922, 0.83877, 1.1682", \
            "0.38815, 0.40271, 0.42484, 0.46571, 0.50988, 0.58165, 0.70108, 0.90015, 1.2313", \
            "0.47449, 0.48911, 0.51128, 0.55216, 0.59634, 0.66804, 0.78739, 0.98674, 1.3174");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023909, 0.035939, 0.058106, 0.10785, 0.16783, 0.26926, 0.44124, 0.72887, 1.2084", \
            "0.023907, 0.035964, 0.058151, 0.10791, 0.16783, 0.26927, 0.44125, 0.72887, 1.2084", \
            "0.023907, 0.035965, 0.058155, 0.10794, 0.16791, 0.2693, 0.44125, 0.72887, 1.2084", \
            "0.023908, 0.035945, 0.058162, 0.10794, 0.16798, 0.26938, 0.44128, 0.72889, 1.2084", \
            "0.023912, 0.035964, 0.058164, 0.108, 0.16797, 0.26942, 0.44143, 0.72896, 1.2085", \
            "0.023929, 0.035987, 0.058168, 0.10797, 0.16787, 0.26952, 0.44155, 0.72931, 1.2088", \
            "0.023989, 0.036021, 0.058201, 0.10795, 0.16794, 0.26934, 0.44159, 0.72934, 1.2087", \
            "0.024204, 0.036222, 0.058326, 0.10806, 0.16803, 0.26935, 0.44158, 0.72913, 1.2092");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16614, 0.17785, 0.19572, 0.22825, 0.26323, 0.32001, 0.41478, 0.57258, 0.8355", \
            "0.1823, 0.19402, 0.21193, 0.2445, 0.27947, 0.33625, 0.43101, 0.58882, 0.85174", \
            "0.19666, 0.20839, 0.22629, 0.25898, 0.29394, 0.35072, 0.44548, 0.60328, 0.8662", \
            "0.21803, 0.22975, 0.24766, 0.28033, 0.31555, 0.37263, 0.46737, 0.62516, 0.88807", \
            "0.2475, 0.25922, 0.27712, 0.30978, 0.34494, 0.40229, 0.49808, 0.65586, 0.91878", \
            "0.28681, 0.29854, 0.31644, 0.34909, 0.38422, 0.44152, 0.53746, 0.69539, 0.95851", \
            "0.33756, 0.34929, 0.3672, 0.39985, 0.43497, 0.49218, 0.58775, 0.74667, 1.0115", \
            "0.39968, 0.41146, 0.42942, 0.46209, 0.49723, 0.55436, 0.64976, 0.8093, 1.071");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017615, 0.027019, 0.043984, 0.080861, 0.12515, 0.20046, 0.32819, 0.54182, 0.89797", \
            "0.01762, 0.027044, 0.044042, 0.08094, 0.12519, 0.20048, 0.3282, 0.54182, 0.89798", \
            "0.017621, 0.027042, 0.044047, 0.08102, 0.12528, 0.20052, 0.32822, 0.54184, 0.89798", \
            "0.017627, 0.027043, 0.044053, 0.081035, 0.12533, 0.20063, 0.32827, 0.54186, 0.89802", \
            "0.017639, 0.027054, 0.044052, 0.080967, 0.12539, 0.20079, 0.32866, 0.5421, 0.89813", \
            "0.017669, 0.027076, 0.04406, 0.080992, 0.12538, 0.20067, 0.32836, 0.54268, 0.89864", \
            "0.017745, 0.027139, 0.04411, 0.080972, 0.1254, 0.20061, 0.32864, 0.5423, 0.89937", \
            "0.017963, 0.027346, 0.044275, 0.08113, 0.12539, 0.20059, 0.32866, 0.54263, 0.8993");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01073, 0.01082, 0.01096, 0.01114, 0.01124, 0.01131, 0.01137, 0.01141, 0.01145", \
            "0.0107, 0.0108, 0.01094, 0.01112, 0.01121, 0.01129, 0.01135, 0.01139, 0.01142", \
            "0.01068, 0.01078, 0.01092, 0.01111, 0.01121, 0.01128, 0.01134, 0.01138, 0.01142", \
            "0.01066, 0.01076, 0.0109, 0.01109, 0.0112, 0.01131, 0.01136, 0.01141, 0.01144", \
            "0.01064, 0.01074, 0.01088, 0.01106, 0.01116, 0.01126, 0.01131, 0.01135, 0.01138", \
            "0.01062, 0.01071, 0.01085, 0.01103, 0.01114, 0.01122, 0.0114, 0.01159, 0.01157", \
            "0.01059, 0.01068, 0.01082, 0.011, 0.0111, 0.01119, 0.0113, 0.01134, 0.01128", \
            "0.01057, 0.01066, 0.0108, 0.01097, 0.01108, 0.01117, 0.01135, 0.01147, 0.01175");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01115, 0.01133, 0.01153, 0.0117, 0.01178, 0.01184, 0.01188, 0.01192, 0.01195", \
            "0.01113, 0.01131, 0.01152, 0.01169, 0.01177, 0.01182, 0.01187, 0.01191, 0.01194", \
            "0.01112, 0.0113, 0.0115, 0.01169, 0.01177, 0.01182, 0.01187, 0.0119, 0.01194", \
            "0.0111, 0.01128, 0.01148, 0.01167, 0.01176, 0.01181, 0.01185, 0.01189, 0.01192", \
            "0.01107, 0.01125, 0.01145, 0.01164, 0.01172, 0.01178, 0.01191, 0.01195, 0.01198", \
            "0.01104, 0.01122, 0.01142, 0.0116, 0.01169, 0.01185, 0.01192, 0.01181, 0.01186", \
            "0.01101, 0.01118, 0.01137, 0.01155, 0.01165, 0.01175, 0.01181, 0.01188, 0.01215", \
            "0.01098, 0.01114, 0.01133, 0.01151, 0.0116, 0.01173, 0.012, 0.01175, 0.01209");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.21382, 0.22853, 0.25072, 0.29151, 0.33555, 0.40697, 0.52606, 0.72431, 1.0546", \
            "0.2302, 0.24493, 0.26715, 0.308, 0.35202, 0.42344, 0.54254, 0.74078, 1.0711", \
            "0.24615, 0.26087, 0.2831, 0.32407, 0.3682, 0.4396, 0.55869, 0.75695, 1.0872", \
            "0.27121, 0.28594, 0.30817, 0.34912, 0.39344, 0.46509, 0.58416, 0.78244, 1.1127", \
            "0.30639, 0.32112, 0.34335, 0.38429, 0.42854, 0.5004, 0.62128, 0.8177, 1.1499", \
            "0.35386, 0.3686, 0.39082, 0.43175, 0.47598, 0.54775, 0.66696, 0.86545, 1.1979", \
            "0.41716, 0.4319, 0.45413, 0.49506, 0.53926, 0.61101, 0.7302, 0.93126, 1.2616", \
            "0.5022, 0.51695, 0.53919, 0.5801, 0.62428, 0.69599, 0.81547, 1.0131, 1.339");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024196, 0.036245, 0.058265, 0.1079, 0.16784, 0.26926, 0.44124, 0.72887, 1.2084", \
            "0.024194, 0.036254, 0.058305, 0.10794, 0.16787, 0.26928, 0.44125, 0.72887, 1.2084", \
            "0.024197, 0.036254, 0.058323, 0.10803, 0.16786, 0.26931, 0.44127, 0.72889, 1.2084", \
            "0.024188, 0.036252, 0.058306, 0.10796, 0.168, 0.26941, 0.44132, 0.72893, 1.2084", \
            "0.024191, 0.036246, 0.058302, 0.10802, 0.16796, 0.26933, 0.44156, 0.72897, 1.2085", \
            "0.024199, 0.036275, 0.058316, 0.10804, 0.16793, 0.26952, 0.44156, 0.72931, 1.2086", \
            "0.024216, 0.036292, 0.05833, 0.10804, 0.168, 0.26952, 0.44159, 0.72914, 1.2093", \
            "0.024228, 0.036288, 0.058326, 0.10805, 0.16789, 0.26935, 0.44159, 0.72944, 1.2087");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16046, 0.1724, 0.19033, 0.2228, 0.25769, 0.31436, 0.40898, 0.5666, 0.82933", \
            "0.17675, 0.1887, 0.20665, 0.23915, 0.27403, 0.3307, 0.42532, 0.58294, 0.84567", \
            "0.19275, 0.2047, 0.22265, 0.25522, 0.29013, 0.34679, 0.4414, 0.59902, 0.86175", \
            "0.22003, 0.23199, 0.24994, 0.28253, 0.31759, 0.37443, 0.469, 0.62662, 0.88932", \
            "0.26037, 0.27232, 0.29028, 0.32287, 0.35794, 0.41502, 0.51049, 0.66803, 0.93073", \
            "0.31686, 0.32882, 0.34678, 0.37937, 0.41444, 0.47146, 0.5669, 0.72436, 0.98695", \
            "0.39432, 0.40633, 0.42432, 0.45694, 0.492, 0.54892, 0.64425, 0.80202, 1.0644", \
            "0.5, 0.51213, 0.53022, 0.56291, 0.59798, 0.65492, 0.75012, 0.90742, 1.1694");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018112, 0.027451, 0.044179, 0.080916, 0.12518, 0.20046, 0.32819, 0.54182, 0.89797", \
            "0.018113, 0.027464, 0.04425, 0.080986, 0.12522, 0.20048, 0.32821, 0.54183, 0.89798", \
            "0.018117, 0.027475, 0.044251, 0.081011, 0.12524, 0.20051, 0.32823, 0.54184, 0.89799", \
            "0.018123, 0.027466, 0.044236, 0.08102, 0.12532, 0.20059, 0.32829, 0.54187, 0.89801", \
            "0.018173, 0.027509, 0.044294, 0.081049, 0.1254, 0.20069, 0.32834, 0.5419, 0.89814", \
            "0.018274, 0.027604, 0.044334, 0.081101, 0.12534, 0.2007, 0.32844, 0.54225, 0.89848", \
            "0.018517, 0.027834, 0.044505, 0.081195, 0.12543, 0.2008, 0.32858, 0.54236, 0.89877", \
            "0.019059, 0.028297, 0.044814, 0.081358, 0.12541, 0.20066, 0.3284, 0.54265, 0.89855");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01027, 0.01037, 0.01051, 0.01069, 0.01078, 0.01086, 0.01092, 0.01096, 0.011", \
            "0.01027, 0.01037, 0.01051, 0.01069, 0.01079, 0.01087, 0.01093, 0.01097, 0.011", \
            "0.01026, 0.01036, 0.01051, 0.01069, 0.0108, 0.01087, 0.01093, 0.01097, 0.01101", \
            "0.01025, 0.01034, 0.01049, 0.01068, 0.01079, 0.01086, 0.01092, 0.01097, 0.011", \
            "0.01022, 0.01032, 0.01046, 0.01065, 0.01077, 0.01088, 0.01108, 0.01111, 0.01116", \
            "0.01019, 0.01029, 0.01043, 0.01062, 0.01074, 0.01086, 0.01101, 0.01109, 0.01121", \
            "0.01017, 0.01026, 0.0104, 0.01058, 0.0107, 0.01084, 0.01091, 0.01098, 0.01118", \
            "0.01014, 0.01023, 0.01037, 0.01055, 0.01065, 0.01075, 0.01094, 0.01107, 0.01103");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01021, 0.01038, 0.01058, 0.01075, 0.01082, 0.01086, 0.01089, 0.01091, 0.01093", \
            "0.01019, 0.01036, 0.01057, 0.01074, 0.01081, 0.01085, 0.01088, 0.0109, 0.01092", \
            "0.01016, 0.01034, 0.01054, 0.01073, 0.0108, 0.01085, 0.01088, 0.0109, 0.01092", \
            "0.01013, 0.0103, 0.0105, 0.01068, 0.01078, 0.01083, 0.01086, 0.01088, 0.0109", \
            "0.01009, 0.01026, 0.01045, 0.01064, 0.01075, 0.01084, 0.01105, 0.01107, 0.01108", \
            "0.01006, 0.01023, 0.01042, 0.0106, 0.01069, 0.01083, 0.01086, 0.01102, 0.01095", \
            "0.01008, 0.01024, 0.01042, 0.0106, 0.01068, 0.01071, 0.0109, 0.01097, 0.01123", \
            "0.01019, 0.01033, 0.0105, 0.01068, 0.01078, 0.01094, 0.01088, 0.01091, 0.01128");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.068702, 0.080617, 0.098903, 0.13331, 0.16986, 0.22713, 0.3217, 0.47934, 0.74216", \
            "0.085182, 0.09701, 0.11527, 0.14972, 0.18628, 0.24357, 0.33816, 0.49581, 0.75864", \
            "0.10176, 0.11352, 0.13181, 0.16631, 0.20288, 0.26017, 0.35479, 0.51246, 0.7753", \
            "0.13071, 0.14328, 0.16199, 0.19662, 0.23316, 0.29045, 0.3851, 0.54278, 0.80564", \
            "0.17167, 0.18659, 0.20773, 0.24424, 0.28088, 0.33805, 0.43287, 0.59047, 0.85333", \
            "0.22516, 0.24389, 0.2697, 0.31012, 0.34695, 0.40389, 0.49857, 0.65576, 0.91876", \
            "0.29124, 0.31528, 0.34859, 0.39586, 0.4327, 0.48901, 0.58323, 0.74005, 1.0018", \
            "0.36915, 0.40047, 0.44307, 0.49873, 0.53661, 0.59729, 0.69326, 0.85147, 1.1141");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017884, 0.027912, 0.046079, 0.084669, 0.12836, 0.20194, 0.32845, 0.54206, 0.89821", \
            "0.017898, 0.027977, 0.046178, 0.084697, 0.12837, 0.20192, 0.32846, 0.54207, 0.89821", \
            "0.018083, 0.028129, 0.046248, 0.084757, 0.12834, 0.20191, 0.32849, 0.54209, 0.89823", \
            "0.021166, 0.030504, 0.047535, 0.085, 0.12825, 0.20197, 0.32861, 0.54216, 0.89824", \
            "0.027675, 0.037336, 0.053759, 0.088507, 0.12997, 0.20227, 0.32914, 0.5424, 0.89843", \
            "0.038036, 0.049137, 0.065545, 0.095806, 0.13361, 0.20469, 0.33089, 0.54357, 0.89907", \
            "0.053028, 0.067008, 0.085225, 0.10798, 0.1414, 0.20965, 0.33316, 0.54572, 0.90148", \
            "0.074229, 0.091854, 0.11255, 0.13073, 0.16123, 0.2224, 0.3401, 0.54895, 0.90357");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01145, 0.01166, 0.01187, 0.01202, 0.01208, 0.01212, 0.01215, 0.01217, 0.01219", \
            "0.01134, 0.01153, 0.01172, 0.01188, 0.01196, 0.01201, 0.01204, 0.01207, 0.01209", \
            "0.01125, 0.0114, 0.01158, 0.01176, 0.01186, 0.01192, 0.01197, 0.012, 0.01202", \
            "0.01115, 0.01125, 0.0114, 0.01159, 0.01172, 0.01182, 0.01188, 0.01192, 0.01195", \
            "0.01117, 0.01121, 0.01131, 0.01147, 0.01158, 0.01169, 0.01174, 0.0118, 0.01184", \
            "0.01156, 0.01151, 0.01153, 0.01163, 0.01173, 0.01184, 0.01198, 0.01199, 0.01262", \
            "0.01268, 0.01246, 0.01235, 0.01235, 0.0124, 0.0125, 0.01263, 0.01286, 0.01276", \
            "0.0151, 0.01461, 0.01428, 0.01409, 0.01405, 0.01408, 0.01416, 0.01415, 0.01454");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.2027, 0.21277, 0.23038, 0.26797, 0.31116, 0.38233, 0.50132, 0.69952, 1.0298", \
            "0.21886, 0.22895, 0.24661, 0.28425, 0.32744, 0.39861, 0.51759, 0.71579, 1.0461", \
            "0.23323, 0.24332, 0.26098, 0.29877, 0.34197, 0.41314, 0.53213, 0.73032, 1.0606", \
            "0.25459, 0.26469, 0.28234, 0.32011, 0.36365, 0.43495, 0.55389, 0.7521, 1.0824", \
            "0.28407, 0.29416, 0.31179, 0.34948, 0.39278, 0.4641, 0.58468, 0.78279, 1.113", \
            "0.32339, 0.33348, 0.35114, 0.38889, 0.43238, 0.5038, 0.62404, 0.82253, 1.1534", \
            "0.37417, 0.38426, 0.40191, 0.43965, 0.48311, 0.55453, 0.67363, 0.87341, 1.2054", \
            "0.43642, 0.4465, 0.46414, 0.50186, 0.54528, 0.61663, 0.73603, 0.9361, 1.2652");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015957, 0.026486, 0.049351, 0.10236, 0.16458, 0.26763, 0.44025, 0.72797, 1.2075", \
            "0.015951, 0.026502, 0.049389, 0.10237, 0.1646, 0.26764, 0.44025, 0.72797, 1.2075", \
            "0.015972, 0.026496, 0.049365, 0.10243, 0.16464, 0.26765, 0.44026, 0.72797, 1.2075", \
            "0.015954, 0.026512, 0.049391, 0.10244, 0.1647, 0.26778, 0.44035, 0.72803, 1.2075", \
            "0.015959, 0.026514, 0.049372, 0.10237, 0.16472, 0.26781, 0.44048, 0.72804, 1.2076", \
            "0.015962, 0.026498, 0.049401, 0.1024, 0.1647, 0.26783, 0.44054, 0.72831, 1.2076", \
            "0.01598, 0.0265, 0.049403, 0.10239, 0.1647, 0.26779, 0.44056, 0.72856, 1.2085", \
            "0.015993, 0.026521, 0.049394, 0.10243, 0.1647, 0.26777, 0.4405, 0.72856, 1.2082");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.23754, 0.24721, 0.26254, 0.29312, 0.32765, 0.38438, 0.47913, 0.63693, 0.89985", \
            "0.25418, 0.26386, 0.27922, 0.30981, 0.34435, 0.40107, 0.49582, 0.65362, 0.91654", \
            "0.2687, 0.27839, 0.29376, 0.32452, 0.35913, 0.41585, 0.5106, 0.6684, 0.93131", \
            "0.29073, 0.30042, 0.31579, 0.34652, 0.38143, 0.4385, 0.53324, 0.69102, 0.95394", \
            "0.32253, 0.33221, 0.34757, 0.37829, 0.41306, 0.47038, 0.56595, 0.72378, 0.98668", \
            "0.36723, 0.37692, 0.39228, 0.42299, 0.45776, 0.51514, 0.61117, 0.77117, 1.0324", \
            "0.42961, 0.4393, 0.45466, 0.48535, 0.52009, 0.57741, 0.67279, 0.83087, 1.0958", \
            "0.51608, 0.52576, 0.54112, 0.57182, 0.60656, 0.66379, 0.75924, 0.91882, 1.1811");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015986, 0.023992, 0.040399, 0.078765, 0.12453, 0.20085, 0.32897, 0.54264, 0.89879", \
            "0.015973, 0.024027, 0.040455, 0.078787, 0.12456, 0.20085, 0.32898, 0.54265, 0.89879", \
            "0.015987, 0.024027, 0.040453, 0.078862, 0.12463, 0.20089, 0.32901, 0.54266, 0.8988", \
            "0.015988, 0.024024, 0.040466, 0.078856, 0.12465, 0.20104, 0.32909, 0.54272, 0.89883", \
            "0.015984, 0.024029, 0.040464, 0.078836, 0.12468, 0.20112, 0.32943, 0.54293, 0.89893", \
            "0.01599, 0.024023, 0.040463, 0.078876, 0.12464, 0.20106, 0.3294, 0.54313, 0.89906", \
            "0.015992, 0.024034, 0.040459, 0.078884, 0.12468, 0.2011, 0.3291, 0.54314, 0.90013", \
            "0.016019, 0.024045, 0.040456, 0.078881, 0.12464, 0.20101, 0.3293, 0.54294, 0.89919");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01115, 0.0113, 0.01148, 0.01164, 0.01172, 0.01177, 0.01181, 0.01185, 0.01188", \
            "0.01113, 0.01129, 0.01147, 0.01163, 0.01171, 0.01176, 0.0118, 0.01184, 0.01187", \
            "0.01112, 0.01127, 0.01145, 0.01162, 0.0117, 0.01175, 0.0118, 0.01183, 0.01186", \
            "0.0111, 0.01125, 0.01143, 0.01161, 0.0117, 0.01178, 0.01182, 0.01186, 0.01189", \
            "0.01107, 0.01123, 0.01141, 0.01158, 0.01167, 0.01173, 0.01189, 0.01192, 0.01195", \
            "0.01104, 0.0112, 0.01137, 0.01154, 0.01163, 0.01174, 0.01199, 0.01202, 0.01212", \
            "0.01101, 0.01116, 0.01133, 0.0115, 0.01159, 0.01169, 0.0116, 0.01182, 0.01224", \
            "0.01098, 0.01113, 0.01131, 0.01147, 0.01155, 0.01165, 0.01166, 0.01188, 0.01191");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01073, 0.0109, 0.01109, 0.01125, 0.01132, 0.01137, 0.01141, 0.01144, 0.01147", \
            "0.0107, 0.01087, 0.01106, 0.01123, 0.0113, 0.01135, 0.01139, 0.01142, 0.01145", \
            "0.01068, 0.01086, 0.01105, 0.01121, 0.01129, 0.01134, 0.01138, 0.01141, 0.01144", \
            "0.01066, 0.01084, 0.01103, 0.0112, 0.01128, 0.01135, 0.01139, 0.01142, 0.01145", \
            "0.01064, 0.01082, 0.01101, 0.01117, 0.01125, 0.01132, 0.01141, 0.01144, 0.01147", \
            "0.01062, 0.01079, 0.01098, 0.01114, 0.01123, 0.01132, 0.01142, 0.01169, 0.01154", \
            "0.01059, 0.01076, 0.01095, 0.01111, 0.01119, 0.01127, 0.01145, 0.01117, 0.01134", \
            "0.01057, 0.01074, 0.01093, 0.01109, 0.01117, 0.01126, 0.01141, 0.01148, 0.01171");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19736, 0.20741, 0.22496, 0.26247, 0.30558, 0.37664, 0.49548, 0.69351, 1.0236", \
            "0.21366, 0.22372, 0.24132, 0.27885, 0.32196, 0.39302, 0.51186, 0.70989, 1.04", \
            "0.22965, 0.23972, 0.25731, 0.29498, 0.33814, 0.40918, 0.52801, 0.72604, 1.0561", \
            "0.25694, 0.26701, 0.28462, 0.32229, 0.36564, 0.43669, 0.55551, 0.75352, 1.0836", \
            "0.29729, 0.30735, 0.32496, 0.36266, 0.40607, 0.47741, 0.59698, 0.79496, 1.125", \
            "0.35382, 0.36389, 0.38149, 0.41913, 0.46252, 0.53357, 0.65341, 0.85196, 1.1812", \
            "0.4314, 0.44146, 0.45905, 0.49668, 0.54002, 0.61113, 0.72996, 0.92831, 1.258", \
            "0.53735, 0.54742, 0.56501, 0.60262, 0.64596, 0.71699, 0.83603, 1.0338, 1.3629");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015987, 0.026504, 0.049356, 0.10236, 0.16458, 0.26763, 0.44025, 0.72797, 1.2075", \
            "0.015987, 0.026528, 0.049396, 0.10238, 0.1646, 0.26764, 0.44026, 0.72797, 1.2075", \
            "0.015999, 0.026527, 0.049366, 0.10241, 0.16463, 0.26768, 0.44027, 0.72799, 1.2075", \
            "0.015988, 0.026522, 0.049405, 0.10239, 0.16466, 0.2678, 0.44035, 0.72803, 1.2075", \
            "0.01601, 0.026517, 0.049378, 0.1024, 0.16472, 0.26768, 0.44057, 0.7282, 1.2076", \
            "0.016011, 0.026523, 0.049402, 0.10244, 0.16472, 0.26786, 0.44054, 0.72863, 1.208", \
            "0.016049, 0.026555, 0.049406, 0.10245, 0.16471, 0.26776, 0.44058, 0.72835, 1.2084", \
            "0.016095, 0.026591, 0.049431, 0.10245, 0.16461, 0.26769, 0.44037, 0.72852, 1.2084");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.25549, 0.26517, 0.28049, 0.31107, 0.3456, 0.40231, 0.49704, 0.65481, 0.91768", \
            "0.27187, 0.28156, 0.29694, 0.32757, 0.36209, 0.41881, 0.51354, 0.67131, 0.93418", \
            "0.28782, 0.29751, 0.31288, 0.34368, 0.37831, 0.43502, 0.52975, 0.68752, 0.95041", \
            "0.31289, 0.32258, 0.33795, 0.36871, 0.4036, 0.46066, 0.55539, 0.71317, 0.97607", \
            "0.34807, 0.35776, 0.37313, 0.40389, 0.43872, 0.49612, 0.59301, 0.74904, 1.0138", \
            "0.39554, 0.40524, 0.42061, 0.45135, 0.48614, 0.54338, 0.63888, 0.7964, 1.062", \
            "0.45885, 0.46854, 0.48392, 0.51466, 0.54942, 0.6066, 0.70188, 0.86214, 1.1264", \
            "0.5439, 0.5536, 0.56897, 0.5997, 0.63443, 0.69171, 0.78728, 0.94497, 1.2021");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015998, 0.024016, 0.04041, 0.078768, 0.12453, 0.20085, 0.32897, 0.54264, 0.89879", \
            "0.015997, 0.024047, 0.040464, 0.078821, 0.12455, 0.20087, 0.32897, 0.54265, 0.8988", \
            "0.016003, 0.024029, 0.040444, 0.07881, 0.12457, 0.20089, 0.32901, 0.54266, 0.89881", \
            "0.016009, 0.024047, 0.040464, 0.078888, 0.12462, 0.20098, 0.32907, 0.54269, 0.89883", \
            "0.016009, 0.024035, 0.040463, 0.078878, 0.12462, 0.20108, 0.32943, 0.54293, 0.89894", \
            "0.016006, 0.024045, 0.040465, 0.078871, 0.12469, 0.20115, 0.3294, 0.54349, 0.89944", \
            "0.016001, 0.024032, 0.040444, 0.078869, 0.12458, 0.20115, 0.32915, 0.5432, 0.89937", \
            "0.016018, 0.024051, 0.040456, 0.078874, 0.12472, 0.2011, 0.3293, 0.54341, 0.89989");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01021, 0.01036, 0.01053, 0.01068, 0.01075, 0.01079, 0.01082, 0.01084, 0.01086", \
            "0.01019, 0.01034, 0.01051, 0.01067, 0.01074, 0.01078, 0.01081, 0.01083, 0.01085", \
            "0.01016, 0.01032, 0.01049, 0.01066, 0.01074, 0.01078, 0.01081, 0.01083, 0.01084", \
            "0.01013, 0.01028, 0.01045, 0.01062, 0.01072, 0.0108, 0.01083, 0.01085, 0.01086", \
            "0.01009, 0.01024, 0.01041, 0.01058, 0.01067, 0.01075, 0.01095, 0.01098, 0.011", \
            "0.01006, 0.01021, 0.01038, 0.01055, 0.01063, 0.01073, 0.01095, 0.01133, 0.01105", \
            "0.01008, 0.01023, 0.0104, 0.01056, 0.01065, 0.01071, 0.01074, 0.01084, 0.01141", \
            "0.01019, 0.01034, 0.01051, 0.01067, 0.01075, 0.01085, 0.01095, 0.01093, 0.01122");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01027, 0.01044, 0.01063, 0.0108, 0.01087, 0.01092, 0.01096, 0.01099, 0.01102", \
            "0.01027, 0.01044, 0.01064, 0.0108, 0.01088, 0.01093, 0.01097, 0.011, 0.01103", \
            "0.01026, 0.01044, 0.01063, 0.0108, 0.01088, 0.01093, 0.01097, 0.01101, 0.01104", \
            "0.01025, 0.01042, 0.01061, 0.01078, 0.01087, 0.01093, 0.01097, 0.011, 0.01104", \
            "0.01022, 0.01039, 0.01059, 0.01076, 0.01086, 0.01097, 0.01107, 0.01114, 0.01114", \
            "0.01019, 0.01036, 0.01055, 0.01073, 0.01081, 0.0109, 0.01104, 0.01118, 0.01133", \
            "0.01017, 0.01033, 0.01052, 0.01069, 0.01078, 0.01085, 0.01105, 0.01097, 0.01146", \
            "0.01014, 0.01031, 0.0105, 0.01066, 0.01074, 0.01082, 0.01099, 0.01101, 0.01084");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10546, 0.11559, 0.13323, 0.17084, 0.21407, 0.28523, 0.40421, 0.60241, 0.93268", \
            "0.12187, 0.13202, 0.14967, 0.18728, 0.23049, 0.30165, 0.42063, 0.61883, 0.9491", \
            "0.13843, 0.14858, 0.16622, 0.20391, 0.24714, 0.31829, 0.43727, 0.63547, 0.96575", \
            "0.16887, 0.17901, 0.19663, 0.23434, 0.27774, 0.34899, 0.46795, 0.66615, 0.99642", \
            "0.21517, 0.22554, 0.24317, 0.28082, 0.32417, 0.39523, 0.51425, 0.71245, 1.0427", \
            "0.27781, 0.28879, 0.30655, 0.34417, 0.38747, 0.4586, 0.57732, 0.77558, 1.1055", \
            "0.35729, 0.36961, 0.38788, 0.42545, 0.46862, 0.53987, 0.65813, 0.85682, 1.1864", \
            "0.45272, 0.4672, 0.48682, 0.52441, 0.56743, 0.63845, 0.75709, 0.95463, 1.2852");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016259, 0.026703, 0.049486, 0.10247, 0.16467, 0.26768, 0.44026, 0.72797, 1.2075", \
            "0.016272, 0.026717, 0.049537, 0.1025, 0.16468, 0.2677, 0.44027, 0.72797, 1.2075", \
            "0.016285, 0.026725, 0.049496, 0.10251, 0.1647, 0.2677, 0.44027, 0.72798, 1.2075", \
            "0.016496, 0.026847, 0.04957, 0.10251, 0.1648, 0.26773, 0.44029, 0.72801, 1.2075", \
            "0.01787, 0.027723, 0.049996, 0.10262, 0.16478, 0.26793, 0.4406, 0.72819, 1.2076", \
            "0.020659, 0.029646, 0.050934, 0.10302, 0.1649, 0.26776, 0.4404, 0.72839, 1.2078", \
            "0.0255, 0.033588, 0.053116, 0.10371, 0.16527, 0.26803, 0.44042, 0.72847, 1.2085", \
            "0.032412, 0.040113, 0.057245, 0.10526, 0.16598, 0.2683, 0.44065, 0.72855, 1.2082");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01145, 0.0116, 0.01178, 0.01193, 0.012, 0.01204, 0.01207, 0.01209, 0.01211", \
            "0.01134, 0.01149, 0.01167, 0.01182, 0.01189, 0.01194, 0.01196, 0.01199, 0.012", \
            "0.01125, 0.0114, 0.01157, 0.01174, 0.01181, 0.01186, 0.01189, 0.01191, 0.01193", \
            "0.01115, 0.01129, 0.01145, 0.01161, 0.0117, 0.01177, 0.0118, 0.01183, 0.01185", \
            "0.01117, 0.01128, 0.01143, 0.01159, 0.01168, 0.01177, 0.01184, 0.01187, 0.01189", \
            "0.01156, 0.01164, 0.01176, 0.01192, 0.01202, 0.01211, 0.01221, 0.01237, 0.01248", \
            "0.01268, 0.01273, 0.01282, 0.01296, 0.01305, 0.01314, 0.01323, 0.01332, 0.01338", \
            "0.0151, 0.0151, 0.01515, 0.01527, 0.01535, 0.01544, 0.01553, 0.01562, 0.01577");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279866;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279866;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00151, 0.001339, 0.001416, 0.001696, 0.002422, 0.004104, 0.007774");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004916, 0.004758, 0.004836, 0.005119, 0.005851, 0.007543, 0.01123");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.092, 0.056, 0.016, -0.024, -0.079, -0.119", \
            "0.12277, 0.08727, 0.04827, 0.0072704, -0.04773, -0.08773", \
            "0.15958, 0.12458, 0.084584, 0.044584, -0.011416, -0.053416", \
            "0.20158, 0.16658, 0.12708, 0.087084, 0.029584, -0.013416", \
            "0.27958, 0.24358, 0.20408, 0.16308, 0.10308, 0.056084", \
            "0.36508, 0.33008, 0.28908, 0.24708, 0.18408, 0.13308");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.0955, 0.083, 0.086, 0.103, 0.171, 0.294", \
            "0.127, 0.114, 0.115, 0.13, 0.187, 0.295", \
            "0.162, 0.149, 0.148, 0.158, 0.206, 0.298", \
            "0.201, 0.187, 0.184, 0.191, 0.229, 0.308", \
            "0.265, 0.249, 0.242, 0.244, 0.27, 0.331", \
            "0.326, 0.308, 0.298, 0.295, 0.3115, 0.359");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.08, -0.045, -0.023, -0.0065, 0.016, 0.0325, 0.065, 0.0865, 0.111, 0.1285", \
            "-0.097109, -0.062109, -0.04, -0.024109, -0.002, 0.014891, 0.0475, 0.068891, 0.0945, 0.11189", \
            "-0.11185, -0.077854, -0.055625, -0.038854, -0.017, 0.00014591, 0.032375, 0.053646, 0.079, 0.096646", \
            "-0.13349, -0.098491, -0.077183, -0.060491, -0.038183, -0.021491, 0.011817, 0.033009, 0.058317, 0.076009", \
            "-0.14969, -0.11569, -0.093991, -0.077694, -0.055, -0.038194, -0.0049912, 0.017806, 0.0425, 0.060806", \
            "-0.17417, -0.13917, -0.11768, -0.10117, -0.078683, -0.061167, -0.027683, -0.0056675, 0.020317, 0.038332", \
            "-0.19319, -0.15919, -0.13667, -0.12019, -0.0985, -0.081194, -0.047667, -0.024194, 0.0015, 0.019806", \
            "-0.2375, -0.2025, -0.18068, -0.1645, -0.14168, -0.1245, -0.089683, -0.0655, -0.039183, -0.0195", \
            "-0.27219, -0.23719, -0.21567, -0.19819, -0.1755, -0.15819, -0.12267, -0.098694, -0.071, -0.051694", \
            "-0.35969, -0.32469, -0.30167, -0.28469, -0.26, -0.24169, -0.20467, -0.17969, -0.15, -0.12869");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.0875, -0.075, -0.0705, -0.0675, -0.0675, -0.0795", \
            "-0.1185, -0.107, -0.1025, -0.0995, -0.0995, -0.1105", \
            "-0.1555, -0.1425, -0.1365, -0.1335, -0.1345, -0.1455", \
            "-0.1945, -0.1805, -0.1735, -0.1705, -0.1715, -0.1825", \
            "-0.2585, -0.2435, -0.2345, -0.2285, -0.2285, -0.2395", \
            "-0.3205, -0.3025, -0.2915, -0.2835, -0.2815, -0.2915");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.00322429;
      fall_capacitance : 0.00322443;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.004988, 0.004687, 0.004732, 0.005038, 0.00591, 0.007987, 0.01258");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009826, 0.009589, 0.009671, 0.01002, 0.01093, 0.01304, 0.01768");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.114, 0.124, 0.172, 0.235, 0.349, 0.475");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00286841;
      rise_capacitance : 0.00286841;
      fall_capacitance : 0.00278487;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002302, -0.002302, -0.002302, -0.002302, -0.002302, -0.002301, -0.0023");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002374, 0.002324, 0.002318, 0.002314, 0.002312, 0.002311, 0.002311");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.011, -0.045, -0.082, -0.122, -0.183, -0.234", \
            "0.010039, -0.023461, -0.059461, -0.098461, -0.16046, -0.21246", \
            "0.036539, 0.0045387, -0.032461, -0.071461, -0.13246, -0.18646", \
            "0.066539, 0.034039, -0.0024613, -0.041461, -0.10246, -0.15796", \
            "0.12304, 0.091039, 0.054039, 0.015039, -0.045961, -0.099961", \
            "0.19604, 0.16404, 0.12704, 0.089039, 0.029039, -0.024961");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.033, 0.066, 0.102, 0.1425, 0.179, 0.2055, 0.237, 0.2605", \
            "0.0088256, 0.041826, 0.078326, 0.11833, 0.1545, 0.18133, 0.2125, 0.23533", \
            "-0.019174, 0.013326, 0.050326, 0.090326, 0.1265, 0.15233, 0.1845, 0.20733", \
            "-0.050674, -0.017674, 0.018326, 0.058326, 0.0945, 0.12033, 0.1525, 0.17533", \
            "-0.10867, -0.076674, -0.040674, -0.00067442, 0.0345, 0.060326, 0.0915, 0.11533", \
            "-0.1485, -0.1155, -0.0795, -0.0405, -0.0045, 0.0205, 0.0515, 0.0745", \
            "-0.18167, -0.14967, -0.11367, -0.074674, -0.0385, -0.013674, 0.0175, 0.039826");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.085, 0.14, 0.212, 0.286, 0.396, 0.504");
        }
      }
    }
  }
}
