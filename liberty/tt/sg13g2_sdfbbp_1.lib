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
 cell (sg13g2_sdfbbp_1) {
  area : 63.504;
  cell_leakage_power : 660.784;
  leakage_power () {
   when : "!CLK&!D&!RESET_B&!SCE&!SET_B&Q&!Q_N";
   value : 582.518;
  }
  leakage_power () {
   when : "!CLK&!D&!RESET_B&!SCE&SET_B&!Q&Q_N";
   value : 625.962;
  }
  leakage_power () {
   when : "!CLK&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
   value : 583.628;
  }
  leakage_power () {
   when : "!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
   value : 623.884;
  }
  leakage_power () {
   when : "!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
   value : 616.403;
  }
  leakage_power () {
   when : "!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
   value : 673.74;
  }
  leakage_power () {
   when : "!CLK&!D&RESET_B&!SCE&!SET_B&Q&!Q_N";
   value : 619.064;
  }
  leakage_power () {
   when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
   value : 703.693;
  }
  leakage_power () {
   when : "!CLK&!D&RESET_B&!SCE&SET_B&Q&!Q_N";
   value : 727.609;
  }
  leakage_power () {
   when : "!CLK&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
   value : 620.175;
  }
  leakage_power () {
   when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
   value : 705.363;
  }
  leakage_power () {
   when : "!CLK&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
   value : 728.718;
  }
  leakage_power () {
   when : "!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
   value : 693.317;
  }
  leakage_power () {
   when : "!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
   value : 643.733;
  }
  leakage_power () {
   when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
   value : 676.871;
  }
  leakage_power () {
   when : "!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
   value : 664.384;
  }
  leakage_power () {
   when : "D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
   value : 647.727;
  }
  leakage_power () {
   when : "D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
   value : 705.065;
  }
  leakage_power () {
   when : "D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
   value : 618.343;
  }
  leakage_power () {
   when : "D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
   value : 611.158;
  }
  leakage_power () {
   when : "D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
   value : 668.495;
  }
  leakage_power () {
   when : "D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
   value : 596.551;
  }
  leakage_power () {
   when : "D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
   value : 653.89;
  }
  leakage_power () {
   when : "D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
   value : 675.058;
  }
  leakage_power () {
   when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
   value : 708.197;
  }
  leakage_power () {
   when : "D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
   value : 695.709;
  }
  leakage_power () {
   when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
   value : 699.822;
  }
  leakage_power () {
   when : "D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
   value : 638.489;
  }
  leakage_power () {
   when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
   value : 671.624;
  }
  leakage_power () {
   when : "D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
   value : 659.138;
  }
  leakage_power () {
   when : "D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
   value : 623.883;
  }
  leakage_power () {
   when : "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
   value : 657.018;
  }
  leakage_power () {
   when : "D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
   value : 644.534;
  }
  leakage_power () {
   when : "CLK&!D&!RESET_B&!SCE&!SET_B&Q&!Q_N";
   value : 645.089;
  }
  leakage_power () {
   when : "CLK&!D&!RESET_B&!SCE&SET_B&!Q&Q_N";
   value : 614.048;
  }
  leakage_power () {
   when : "CLK&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
   value : 646.198;
  }
  leakage_power () {
   when : "CLK&!D&RESET_B&!SCE&!SET_B&Q&!Q_N";
   value : 672.418;
  }
  leakage_power () {
   when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
   value : 691.779;
  }
  leakage_power () {
   when : "CLK&!D&RESET_B&!SCE&SET_B&Q&!Q_N";
   value : 693.07;
  }
  leakage_power () {
   when : "CLK&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
   value : 673.528;
  }
  leakage_power () {
   when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
   value : 693.448;
  }
  leakage_power () {
   when : "CLK&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
   value : 694.18;
  }
  leakage_power () {
   when : "CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
   value : 750.333;
  }
  leakage_power () {
   when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
   value : 781.658;
  }
  leakage_power () {
   when : "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
   value : 687.908;
  }
  leakage_power () {
   when : "CLK&D&RESET_B&SCD&SET_B&!Q&Q_N";
   value : 737.785;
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
   next_state : "(D&!SCE)|(SCD&SCE)";
   clocked_on : "CLK";
   clear : "!RESET_B";
   preset : "!SET_B";
   clear_preset_var1 : H;
   clear_preset_var2 : L;
  }
  test_cell () {
   pin (CLK) {
    direction : input;
   }
   pin (D) {
    direction : input;
   }
   pin (RESET_B) {
    direction : input;
   }
   pin (SET_B) {
    direction : input;
   }
   pin (SCD) {
    direction : input;
    signal_type : test_scan_in;
   }
   pin (SCE) {
    direction : input;
    signal_type : test_scan_enable;
   }
   pin (Q) {
    direction : output;
    function : "IQ";
    signal_type : test_scan_out;
   }
   pin (Q_N) {
    direction : output;
    function : "IQN";
    signal_type : test_scan_out_inverted;
   }
   ff (IQ, IQN) {
    next_state : "D";
    clocked_on : "CLK";
    clear : "!RESET_B";
    preset : "!SET_B";
    clear_preset_var1 : H;
    clear_preset_var2 : L;
   }
  }
  pin (Q) {
   direction : output;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   function : "IQ";
   max_capacitance : 0.3;
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.27938, 0.29018, 0.30793, 0.34553, 0.38876, 0.45993, 0.57889, 0.77704, 1.1072", \
      "0.29658, 0.30739, 0.32515, 0.36276, 0.40598, 0.47715, 0.5961, 0.79426, 1.1245", \
      "0.31307, 0.32387, 0.34164, 0.3793, 0.42251, 0.49369, 0.61264, 0.8108, 1.141", \
      "0.33922, 0.35003, 0.36778, 0.40539, 0.44884, 0.51982, 0.63878, 0.83704, 1.1673", \
      "0.37698, 0.38779, 0.40555, 0.44322, 0.48652, 0.55819, 0.67922, 0.87728, 1.2075", \
      "0.42863, 0.43946, 0.45718, 0.49475, 0.53818, 0.6096, 0.72882, 0.92676, 1.2544", \
      "0.49655, 0.50738, 0.52518, 0.56268, 0.60608, 0.67738, 0.79666, 0.99708, 1.3175", \
      "0.58468, 0.59551, 0.61331, 0.65104, 0.6945, 0.76539, 0.88544, 1.0833, 1.4116");
    }
    rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.019605, 0.028991, 0.050614, 0.1029, 0.16489, 0.26778, 0.4403, 0.72798, 1.2075", \
      "0.019609, 0.029008, 0.050655, 0.10293, 0.16491, 0.2678, 0.44031, 0.72799, 1.2075", \
      "0.01961, 0.028997, 0.050641, 0.10297, 0.16493, 0.26782, 0.44033, 0.72801, 1.2075", \
      "0.019619, 0.02901, 0.05065, 0.10294, 0.16494, 0.26786, 0.44042, 0.72803, 1.2076", \
      "0.019624, 0.029001, 0.050632, 0.10298, 0.16504, 0.26799, 0.44049, 0.72808, 1.2076", \
      "0.019618, 0.029017, 0.05067, 0.10293, 0.16496, 0.26797, 0.44059, 0.72825, 1.2077", \
      "0.019617, 0.029013, 0.050672, 0.10295, 0.165, 0.26793, 0.44049, 0.72852, 1.2079", \
      "0.01962, 0.029008, 0.050675, 0.10299, 0.16503, 0.26797, 0.44057, 0.72843, 1.2077");
    }
    cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.23468, 0.24438, 0.25973, 0.29033, 0.32487, 0.38157, 0.4763, 0.63404, 0.89689", \
      "0.25132, 0.26091, 0.27626, 0.30685, 0.34139, 0.3981, 0.49282, 0.65057, 0.91341", \
      "0.26697, 0.27657, 0.29191, 0.32251, 0.35713, 0.41384, 0.50857, 0.6663, 0.92914", \
      "0.29282, 0.30254, 0.31776, 0.34838, 0.38297, 0.43998, 0.5347, 0.69244, 0.95528", \
      "0.33171, 0.34143, 0.35665, 0.38727, 0.42186, 0.47861, 0.57488, 0.73254, 0.99542", \
      "0.38756, 0.39728, 0.41266, 0.44308, 0.47764, 0.53482, 0.63053, 0.78832, 1.0517", \
      "0.46491, 0.47463, 0.49001, 0.5207, 0.55501, 0.6119, 0.70785, 0.86653, 1.1284", \
      "0.56904, 0.57876, 0.59414, 0.62482, 0.6595, 0.71656, 0.81155, 0.9707, 1.2326");
    }
    fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.016183, 0.024161, 0.040519, 0.078834, 0.12457, 0.20087, 0.32898, 0.54264, 0.8988", \
      "0.016196, 0.02417, 0.040558, 0.078851, 0.12461, 0.20089, 0.32899, 0.54266, 0.89881", \
      "0.016186, 0.024173, 0.040546, 0.078931, 0.12465, 0.20093, 0.32903, 0.54267, 0.89882", \
      "0.016189, 0.024196, 0.040536, 0.078875, 0.12475, 0.20095, 0.32912, 0.54268, 0.89883", \
      "0.016201, 0.024168, 0.040549, 0.078927, 0.12468, 0.20094, 0.32931, 0.54285, 0.89897", \
      "0.016199, 0.0242, 0.040591, 0.078921, 0.12462, 0.20097, 0.32932, 0.54352, 0.89944", \
      "0.016208, 0.024198, 0.040584, 0.078947, 0.12461, 0.20112, 0.32932, 0.54305, 0.89932", \
      "0.016286, 0.02424, 0.040612, 0.078973, 0.12471, 0.20105, 0.32915, 0.54302, 0.89994");
    }
   }
   internal_power () {
    related_pin : "CLK";
    rise_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.01061, 0.01072, 0.01086, 0.01103, 0.01112, 0.0112, 0.01125, 0.01129, 0.01132", \
      "0.01063, 0.01073, 0.01088, 0.01105, 0.01114, 0.01122, 0.01127, 0.01131, 0.01134", \
      "0.01064, 0.01074, 0.01089, 0.01106, 0.01116, 0.01123, 0.01129, 0.01133, 0.01136", \
      "0.01065, 0.01075, 0.0109, 0.01107, 0.01115, 0.01124, 0.01129, 0.01133, 0.01137", \
      "0.01065, 0.01076, 0.0109, 0.01107, 0.01117, 0.01127, 0.01136, 0.0114, 0.01143", \
      "0.01065, 0.01075, 0.0109, 0.01107, 0.01116, 0.01125, 0.01141, 0.01144, 0.01143", \
      "0.01064, 0.01074, 0.01089, 0.01106, 0.01115, 0.01124, 0.01137, 0.01138, 0.01138", \
      "0.01064, 0.01074, 0.01088, 0.01105, 0.01115, 0.01122, 0.01138, 0.01152, 0.01172");
    }
    fall_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.009783, 0.009951, 0.01014, 0.01031, 0.01038, 0.01044, 0.01048, 0.01051, 0.01054", \
      "0.009761, 0.009919, 0.01011, 0.01028, 0.01036, 0.01041, 0.01045, 0.01048, 0.01051", \
      "0.009732, 0.009891, 0.01008, 0.01025, 0.01034, 0.01039, 0.01043, 0.01046, 0.01049", \
      "0.009694, 0.009862, 0.01004, 0.01021, 0.0103, 0.01037, 0.01041, 0.01044, 0.01047", \
      "0.009653, 0.00982, 0.01, 0.01017, 0.01026, 0.01031, 0.01055, 0.01059, 0.01061", \
      "0.00962, 0.009787, 0.009976, 0.01014, 0.01022, 0.01026, 0.0105, 0.01043, 0.011", \
      "0.009622, 0.009787, 0.009974, 0.01014, 0.01021, 0.0103, 0.01047, 0.01094, 0.01132", \
      "0.00971, 0.009872, 0.01006, 0.01022, 0.0103, 0.01038, 0.01053, 0.01063, 0.01094");
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : positive_unate;
    timing_type : clear;
    when : "SET_B";
    sdf_cond : "SET_B == 1'b1";
    cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.19259, 0.20242, 0.21787, 0.24855, 0.28316, 0.3399, 0.43464, 0.59241, 0.85531", \
      "0.20907, 0.21891, 0.23435, 0.26504, 0.29963, 0.35637, 0.45111, 0.60889, 0.87179", \
      "0.22569, 0.23553, 0.25098, 0.28168, 0.3163, 0.37303, 0.46776, 0.62554, 0.88844", \
      "0.25547, 0.26531, 0.28076, 0.31144, 0.34608, 0.4031, 0.49783, 0.65561, 0.91851", \
      "0.30111, 0.31096, 0.32642, 0.35713, 0.39179, 0.44885, 0.54457, 0.7023, 0.96515", \
      "0.36423, 0.37411, 0.38955, 0.42026, 0.45489, 0.51178, 0.60749, 0.76517, 1.0298", \
      "0.4481, 0.45805, 0.47358, 0.50428, 0.53885, 0.59582, 0.69129, 0.84809, 1.1117", \
      "0.55523, 0.56535, 0.581, 0.61185, 0.64655, 0.70331, 0.79868, 0.95541, 1.2177");
    }
    fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.016726, 0.024622, 0.040868, 0.079117, 0.1248, 0.20102, 0.32911, 0.54272, 0.89881", \
      "0.016723, 0.024646, 0.040907, 0.079143, 0.12482, 0.20104, 0.32912, 0.54273, 0.89882", \
      "0.016731, 0.024625, 0.040906, 0.079166, 0.12486, 0.20105, 0.32913, 0.54274, 0.89883", \
      "0.016728, 0.024661, 0.040894, 0.079188, 0.12484, 0.20116, 0.32917, 0.54279, 0.89886", \
      "0.016784, 0.024692, 0.040911, 0.079182, 0.12488, 0.20112, 0.32935, 0.54285, 0.89898", \
      "0.016952, 0.024816, 0.041004, 0.07923, 0.12488, 0.20126, 0.3296, 0.54321, 0.89919", \
      "0.01732, 0.02511, 0.04122, 0.079342, 0.12492, 0.2011, 0.32953, 0.54342, 0.90002", \
      "0.018308, 0.025883, 0.041749, 0.079579, 0.12511, 0.20125, 0.32959, 0.54313, 0.90009");
    }
   }
   internal_power () {
    related_pin : "RESET_B";
    when : "SET_B";
    fall_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.01683, 0.017, 0.0172, 0.01739, 0.01749, 0.01757, 0.01763, 0.0177, 0.01776", \
      "0.01681, 0.01698, 0.01718, 0.01737, 0.01746, 0.01754, 0.0176, 0.01766, 0.01772", \
      "0.01678, 0.01694, 0.01714, 0.01733, 0.01743, 0.0175, 0.01757, 0.01763, 0.01769", \
      "0.01673, 0.0169, 0.01709, 0.01728, 0.01737, 0.01745, 0.01752, 0.01758, 0.01763", \
      "0.01666, 0.01682, 0.01701, 0.01719, 0.01728, 0.01735, 0.01747, 0.01752, 0.01758", \
      "0.0166, 0.01675, 0.01693, 0.0171, 0.01719, 0.01727, 0.01742, 0.01736, 0.01806", \
      "0.01657, 0.01671, 0.01688, 0.01705, 0.01714, 0.01722, 0.01736, 0.01743, 0.01786", \
      "0.01669, 0.0168, 0.01696, 0.01712, 0.01721, 0.01728, 0.01739, 0.01759, 0.01811");
    }
   }
   timing () {
    related_pin : "SET_B";
    timing_sense : negative_unate;
    timing_type : preset;
    cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.11784, 0.12807, 0.14571, 0.18333, 0.22655, 0.29771, 0.4167, 0.6149, 0.94518", \
      "0.13426, 0.14448, 0.16211, 0.19974, 0.24295, 0.31412, 0.4331, 0.63131, 0.96158", \
      "0.15094, 0.16117, 0.1788, 0.21646, 0.25963, 0.33078, 0.44977, 0.64797, 0.97825", \
      "0.18305, 0.19326, 0.21088, 0.2485, 0.29189, 0.36289, 0.48189, 0.68008, 1.0104", \
      "0.23576, 0.24611, 0.26369, 0.3012, 0.34448, 0.41576, 0.53443, 0.73267, 1.0629", \
      "0.30813, 0.31868, 0.33618, 0.3736, 0.41681, 0.48789, 0.60656, 0.80405, 1.1348", \
      "0.39754, 0.40953, 0.42786, 0.46541, 0.50846, 0.57953, 0.69856, 0.89646, 1.2258", \
      "0.51171, 0.52628, 0.54599, 0.58355, 0.62663, 0.69769, 0.81648, 1.0142, 1.3443");
    }
    rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.016761, 0.027024, 0.049647, 0.10254, 0.16471, 0.26771, 0.44027, 0.72798, 1.2075", \
      "0.016777, 0.027048, 0.049669, 0.10257, 0.16473, 0.26774, 0.44029, 0.72799, 1.2075", \
      "0.016773, 0.027038, 0.049666, 0.1026, 0.16477, 0.26775, 0.4403, 0.728, 1.2076", \
      "0.016874, 0.027095, 0.049711, 0.10259, 0.16486, 0.2679, 0.44034, 0.72806, 1.2076", \
      "0.018136, 0.027926, 0.050066, 0.10269, 0.1648, 0.26784, 0.44053, 0.7282, 1.2076", \
      "0.020974, 0.029925, 0.051079, 0.10306, 0.16503, 0.26784, 0.44043, 0.72855, 1.208", \
      "0.025852, 0.033937, 0.053282, 0.10385, 0.16534, 0.26798, 0.44068, 0.72831, 1.2083", \
      "0.032641, 0.040383, 0.057476, 0.10544, 0.16607, 0.26841, 0.44067, 0.72852, 1.2082");
    }
   }
   internal_power () {
    related_pin : "SET_B";
    rise_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.01809, 0.01824, 0.01843, 0.01862, 0.01872, 0.0188, 0.01887, 0.01893, 0.019", \
      "0.0179, 0.01805, 0.01824, 0.01843, 0.01852, 0.0186, 0.01867, 0.01874, 0.0188", \
      "0.01774, 0.01789, 0.01807, 0.01826, 0.01836, 0.01844, 0.01851, 0.01857, 0.01863", \
      "0.01755, 0.01769, 0.01786, 0.01805, 0.01815, 0.01825, 0.01832, 0.01838, 0.01845", \
      "0.01756, 0.01767, 0.01782, 0.018, 0.0181, 0.01819, 0.01838, 0.01844, 0.0185", \
      "0.01814, 0.01822, 0.01834, 0.0185, 0.0186, 0.0187, 0.01886, 0.01897, 0.01897", \
      "0.0198, 0.01985, 0.01993, 0.02007, 0.02017, 0.02027, 0.0204, 0.02051, 0.02095", \
      "0.02318, 0.02322, 0.02329, 0.0234, 0.02349, 0.02358, 0.02368, 0.02379, 0.02381");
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
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.19222, 0.20745, 0.23013, 0.27135, 0.31553, 0.387, 0.50609, 0.70432, 1.0346", \
      "0.20886, 0.22398, 0.24666, 0.28787, 0.33205, 0.40351, 0.52261, 0.72085, 1.0511", \
      "0.22452, 0.23964, 0.26231, 0.30351, 0.34777, 0.41922, 0.53832, 0.73654, 1.0668", \
      "0.25036, 0.2656, 0.28815, 0.3294, 0.37362, 0.44532, 0.56441, 0.76263, 1.0929", \
      "0.28923, 0.30448, 0.32704, 0.36826, 0.41248, 0.48407, 0.60392, 0.80208, 1.1323", \
      "0.34506, 0.36032, 0.38302, 0.42407, 0.46831, 0.53985, 0.65969, 0.85857, 1.1878", \
      "0.42231, 0.43762, 0.46034, 0.50161, 0.5456, 0.61723, 0.73671, 0.93521, 1.2644", \
      "0.52612, 0.54158, 0.5644, 0.6057, 0.64997, 0.72158, 0.84078, 1.0388, 1.3669");
    }
    rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.025051, 0.037286, 0.059242, 0.10855, 0.16823, 0.26943, 0.44129, 0.72888, 1.2084", \
      "0.025055, 0.03731, 0.059287, 0.10859, 0.16825, 0.26945, 0.44131, 0.7289, 1.2084", \
      "0.025073, 0.037308, 0.059276, 0.10865, 0.1683, 0.2695, 0.44132, 0.72892, 1.2084", \
      "0.025078, 0.03732, 0.059293, 0.1086, 0.16837, 0.26963, 0.44133, 0.72897, 1.2085", \
      "0.025087, 0.037338, 0.059295, 0.10864, 0.16836, 0.26964, 0.4416, 0.72901, 1.2085", \
      "0.025152, 0.037395, 0.05937, 0.10866, 0.16829, 0.26964, 0.44134, 0.72949, 1.2089", \
      "0.025356, 0.037558, 0.059428, 0.10877, 0.16838, 0.26951, 0.4416, 0.72897, 1.2093", \
      "0.025897, 0.038034, 0.059825, 0.10889, 0.16853, 0.2696, 0.44166, 0.72941, 1.209");
    }
    cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.23007, 0.24775, 0.27255, 0.31272, 0.35129, 0.41007, 0.50554, 0.66352, 0.92648", \
      "0.24727, 0.26495, 0.28976, 0.32994, 0.36851, 0.4273, 0.52276, 0.68074, 0.9437", \
      "0.26376, 0.28144, 0.30624, 0.34645, 0.38501, 0.4438, 0.53926, 0.69725, 0.96022", \
      "0.28992, 0.30759, 0.3324, 0.37258, 0.4113, 0.47005, 0.56552, 0.72351, 0.98649", \
      "0.32768, 0.34535, 0.37016, 0.41037, 0.44898, 0.50826, 0.60586, 0.7638, 1.0268", \
      "0.37932, 0.39701, 0.42178, 0.46193, 0.50065, 0.55969, 0.65602, 0.81342, 1.0737", \
      "0.44724, 0.46493, 0.48976, 0.52987, 0.56858, 0.62747, 0.72392, 0.88465, 1.1373", \
      "0.53535, 0.55305, 0.57789, 0.61816, 0.6569, 0.71553, 0.81223, 0.96967, 1.2302");
    }
    fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.030313, 0.042196, 0.060612, 0.096323, 0.13768, 0.20906, 0.33358, 0.54558, 0.90132", \
      "0.030315, 0.042206, 0.060642, 0.096371, 0.13773, 0.20908, 0.33359, 0.54559, 0.90133", \
      "0.030311, 0.042205, 0.060664, 0.096482, 0.13777, 0.20912, 0.33363, 0.54561, 0.90134", \
      "0.030313, 0.042206, 0.060656, 0.096406, 0.13781, 0.20918, 0.33372, 0.54562, 0.90135", \
      "0.030313, 0.042196, 0.060638, 0.096425, 0.13783, 0.20915, 0.33388, 0.5457, 0.90149", \
      "0.030309, 0.042208, 0.060634, 0.096389, 0.13776, 0.20914, 0.33408, 0.54596, 0.90159", \
      "0.030317, 0.042209, 0.060668, 0.096388, 0.13792, 0.20915, 0.33411, 0.54631, 0.90203", \
      "0.030336, 0.042219, 0.060686, 0.096443, 0.13785, 0.20921, 0.3341, 0.5464, 0.90235");
    }
   }
   internal_power () {
    related_pin : "CLK";
    rise_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.009783, 0.009872, 0.01001, 0.01019, 0.01029, 0.01037, 0.01043, 0.01047, 0.0105", \
      "0.009761, 0.009839, 0.009983, 0.01017, 0.01027, 0.01035, 0.01041, 0.01045, 0.01048", \
      "0.009732, 0.009811, 0.009953, 0.01014, 0.01025, 0.01033, 0.01039, 0.01043, 0.01046", \
      "0.009694, 0.009783, 0.009913, 0.0101, 0.01023, 0.01033, 0.01039, 0.01043, 0.01046", \
      "0.009653, 0.00974, 0.009869, 0.01005, 0.01018, 0.01028, 0.01044, 0.01048, 0.01051", \
      "0.00962, 0.009705, 0.00984, 0.01001, 0.01011, 0.01023, 0.01041, 0.01047, 0.01081", \
      "0.009622, 0.009701, 0.009829, 0.01, 0.0101, 0.01017, 0.01041, 0.01062, 0.01094", \
      "0.00971, 0.00978, 0.009897, 0.01006, 0.01017, 0.01026, 0.01041, 0.0106, 0.01054");
    }
    fall_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.01061, 0.01068, 0.01082, 0.01101, 0.01111, 0.01119, 0.01125, 0.01129, 0.01132", \
      "0.01063, 0.01069, 0.01084, 0.01103, 0.01113, 0.01121, 0.01126, 0.01131, 0.01134", \
      "0.01064, 0.0107, 0.01085, 0.01104, 0.01115, 0.01123, 0.01128, 0.01133, 0.01136", \
      "0.01065, 0.01071, 0.01086, 0.01105, 0.01115, 0.0112, 0.01126, 0.01131, 0.01134", \
      "0.01065, 0.01072, 0.01086, 0.01106, 0.01116, 0.01129, 0.01145, 0.0115, 0.01153", \
      "0.01065, 0.01071, 0.01086, 0.01105, 0.01116, 0.01129, 0.01144, 0.01176, 0.01148", \
      "0.01064, 0.0107, 0.01085, 0.01104, 0.01113, 0.01127, 0.01138, 0.01176, 0.01157", \
      "0.01064, 0.0107, 0.01084, 0.01103, 0.01114, 0.01125, 0.01152, 0.01153, 0.01154");
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : negative_unate;
    timing_type : preset;
    when : "SET_B";
    sdf_cond : "SET_B == 1'b1";
    cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.14839, 0.16446, 0.18849, 0.23233, 0.27807, 0.34999, 0.46909, 0.66733, 0.99764", \
      "0.16487, 0.18094, 0.20496, 0.2488, 0.29455, 0.36646, 0.48556, 0.6838, 1.0141", \
      "0.1815, 0.19757, 0.22159, 0.26541, 0.31116, 0.38308, 0.50218, 0.70042, 1.0307", \
      "0.21128, 0.22734, 0.25134, 0.29516, 0.34092, 0.41293, 0.53203, 0.73027, 1.0606", \
      "0.25664, 0.27284, 0.29692, 0.34076, 0.3865, 0.45851, 0.57803, 0.7763, 1.1066", \
      "0.31902, 0.33559, 0.35988, 0.40383, 0.44952, 0.52156, 0.64117, 0.83969, 1.1695", \
      "0.40099, 0.41854, 0.44355, 0.48774, 0.53334, 0.60522, 0.7247, 0.92289, 1.2528", \
      "0.50359, 0.52346, 0.55028, 0.59534, 0.64084, 0.71252, 0.83184, 1.0298, 1.3595");
    }
    rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.026337, 0.03941, 0.062722, 0.11315, 0.17388, 0.27465, 0.4445, 0.72931, 1.2078", \
      "0.026337, 0.039405, 0.062777, 0.11319, 0.17389, 0.27467, 0.44452, 0.72932, 1.2078", \
      "0.02633, 0.039408, 0.062773, 0.11323, 0.17391, 0.2747, 0.44454, 0.72934, 1.2078", \
      "0.026352, 0.039421, 0.062777, 0.11328, 0.17396, 0.27474, 0.44452, 0.72937, 1.2079", \
      "0.026857, 0.039869, 0.063088, 0.11332, 0.17394, 0.27481, 0.44471, 0.72953, 1.2079", \
      "0.028087, 0.04096, 0.063842, 0.1136, 0.17403, 0.27468, 0.4447, 0.72971, 1.2082", \
      "0.031027, 0.043631, 0.065739, 0.11432, 0.17434, 0.2748, 0.44453, 0.72939, 1.2084", \
      "0.037137, 0.049729, 0.070349, 0.11625, 0.17531, 0.27515, 0.44445, 0.72943, 1.2087");
    }
   }
   internal_power () {
    related_pin : "RESET_B";
    when : "SET_B";
    rise_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.01683, 0.01692, 0.01707, 0.01727, 0.01739, 0.01749, 0.01757, 0.01765, 0.01772", \
      "0.01681, 0.0169, 0.01705, 0.01724, 0.01736, 0.01746, 0.01754, 0.01762, 0.01769", \
      "0.01678, 0.01687, 0.01701, 0.01721, 0.01732, 0.01742, 0.01751, 0.01758, 0.01765", \
      "0.01673, 0.01682, 0.01695, 0.01714, 0.01726, 0.01739, 0.01748, 0.01755, 0.01762", \
      "0.01666, 0.01673, 0.01685, 0.01703, 0.01714, 0.01728, 0.01752, 0.01759, 0.01766", \
      "0.0166, 0.01665, 0.01674, 0.01689, 0.01699, 0.0171, 0.01733, 0.01749, 0.01772", \
      "0.01657, 0.01659, 0.01665, 0.01677, 0.01686, 0.01701, 0.01712, 0.01745, 0.0178", \
      "0.01669, 0.01665, 0.01666, 0.01674, 0.01682, 0.01695, 0.01716, 0.01719, 0.01769");
    }
   }
   timing () {
    related_pin : "SET_B";
    timing_sense : positive_unate;
    timing_type : clear;
    cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.078284, 0.091562, 0.11128, 0.14636, 0.18336, 0.2412, 0.33593, 0.49364, 0.75651", \
      "0.094769, 0.10797, 0.12764, 0.16272, 0.19975, 0.2576, 0.35234, 0.51006, 0.77293", \
      "0.11153, 0.12465, 0.14428, 0.17936, 0.21642, 0.27428, 0.36904, 0.52678, 0.78967", \
      "0.14299, 0.15646, 0.17619, 0.21115, 0.24822, 0.30609, 0.40086, 0.55863, 0.82154", \
      "0.18985, 0.20606, 0.2282, 0.26381, 0.3011, 0.35877, 0.45382, 0.61149, 0.87439", \
      "0.253, 0.27376, 0.29947, 0.33844, 0.37638, 0.43397, 0.529, 0.68677, 0.94894", \
      "0.33441, 0.36034, 0.38889, 0.43736, 0.47603, 0.53337, 0.62805, 0.78544, 1.0471", \
      "0.43475, 0.46112, 0.50272, 0.5602, 0.5997, 0.65664, 0.7507, 0.9071, 1.1693");
    }
    fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
     values ("0.020409, 0.030455, 0.048428, 0.086968, 0.13053, 0.20366, 0.3288, 0.54126, 0.89732", \
      "0.020391, 0.030489, 0.048493, 0.087012, 0.13053, 0.20365, 0.3288, 0.54127, 0.89733", \
      "0.020435, 0.030571, 0.048567, 0.087026, 0.13052, 0.20364, 0.32879, 0.54128, 0.89734", \
      "0.02253, 0.031877, 0.049146, 0.087114, 0.13044, 0.20357, 0.32875, 0.54131, 0.89735", \
      "0.029602, 0.039225, 0.05507, 0.090141, 0.13168, 0.20378, 0.32901, 0.54145, 0.89749", \
      "0.041289, 0.051432, 0.067055, 0.098123, 0.13618, 0.20543, 0.32979, 0.54224, 0.89805", \
      "0.05758, 0.068333, 0.086898, 0.11176, 0.14349, 0.20764, 0.33065, 0.54255, 0.89926", \
      "0.075028, 0.092662, 0.11398, 0.12986, 0.15312, 0.21095, 0.33134, 0.54338, 0.89983");
    }
   }
   internal_power () {
    related_pin : "SET_B";
    fall_power (POWER_7x7ds1_impulse_8x9) {
     values ("0.01809, 0.01828, 0.0185, 0.01869, 0.01879, 0.01887, 0.01894, 0.01901, 0.01907", \
      "0.0179, 0.01807, 0.01827, 0.01848, 0.01858, 0.01867, 0.01874, 0.01881, 0.01888", \
      "0.01774, 0.01788, 0.01807, 0.01828, 0.01839, 0.01848, 0.01857, 0.01864, 0.01871", \
      "0.01755, 0.01765, 0.0178, 0.018, 0.01812, 0.01822, 0.01832, 0.0184, 0.01848", \
      "0.01756, 0.01758, 0.01768, 0.01784, 0.01797, 0.01813, 0.01844, 0.01853, 0.01861", \
      "0.01814, 0.01806, 0.01806, 0.01815, 0.01824, 0.01834, 0.01854, 0.01904, 0.01876", \
      "0.0198, 0.01957, 0.01944, 0.01942, 0.01946, 0.01956, 0.01972, 0.02009, 0.0203", \
      "0.02318, 0.02284, 0.02258, 0.02242, 0.02238, 0.0224, 0.02246, 0.02266, 0.0231");
    }
   }
  }
  pin (CLK) {
   direction : input;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   clock : true;
   capacitance : 0.00374912;
   rise_capacitance : 0.00374889;
   fall_capacitance : 0.00374912;
   internal_power () {
    when : "(RESET_B&SET_B&!Q&(!D&!SCE | !SCD&SCE)) | (RESET_B&SET_B&Q&(D&!SCE | SCD&SCE)) | (!RESET_B&SET_B&(!D&!SCE | !SCD&SCE)) | (!SET_B&(D&!SCE | SCD&SCE))";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.007642, 0.007275, 0.007325, 0.007681, 0.008695, 0.01111, 0.01647");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01189, 0.01159, 0.01166, 0.01204, 0.01307, 0.01549, 0.02086");
    }
   }
   internal_power () {
    when : "RESET_B&SET_B&!Q&(D&!SCE | SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.007683, 0.007309, 0.007363, 0.007729, 0.008756, 0.01119, 0.01656");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.02026, 0.01991, 0.01993, 0.02024, 0.02123, 0.02368, 0.02921");
    }
   }
   internal_power () {
    when : "RESET_B&SET_B&Q&(!D&!SCE | !SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.007683, 0.007309, 0.007363, 0.007729, 0.008756, 0.01119, 0.01656");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.02101, 0.02071, 0.02081, 0.02123, 0.02234, 0.02489, 0.03046");
    }
   }
   internal_power () {
    when : "!RESET_B&SET_B&(D&!SCE | SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.01065, 0.01022, 0.01024, 0.01058, 0.01159, 0.01405, 0.01954");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01327, 0.01292, 0.01296, 0.01331, 0.01434, 0.01681, 0.02233");
    }
   }
   internal_power () {
    when : "!SET_B&(!D&!SCE | !SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.01169, 0.01134, 0.01141, 0.01179, 0.01281, 0.01524, 0.02064");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01489, 0.01459, 0.01469, 0.0151, 0.0162, 0.01873, 0.02427");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : min_pulse_width;
    rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
     values ("0.105, 0.119, 0.172, 0.237, 0.351, 0.473");
    }
    fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
     values ("0.127, 0.139, 0.194, 0.256, 0.353, 0.441");
    }
   }
  }
  pin (D) {
   direction : input;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   nextstate_type : data;
   capacitance : 0.00213268;
   rise_capacitance : 0.00213262;
   fall_capacitance : 0.00213268;
   internal_power () {
    when : "!CLK&!SCE&RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.009624, 0.009465, 0.009407, 0.009453, 0.009786, 0.01073, 0.01299");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01159, 0.01142, 0.01138, 0.01145, 0.01181, 0.01279, 0.01505");
    }
   }
   internal_power () {
    when : "CLK&!SCE&RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.0009926, 0.0007997, 0.0008133, 0.0009632, 0.001403, 0.00246, 0.004796");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.003762, 0.003609, 0.003647, 0.003816, 0.004266, 0.005318, 0.007637");
    }
   }
   internal_power () {
    when : "SCE";
    rise_power (passive_POWER_7x1ds1) {
     values ("-0.001059, -0.001074, -0.001087, -0.0011, -0.001109, -0.001114, -0.001114");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.001518, 0.001534, 0.001547, 0.001562, 0.001574, 0.001585, 0.001595");
    }
   }
   internal_power () {
    when : "!SCE&!RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.003391, 0.003241, 0.003204, 0.00326, 0.003561, 0.004411, 0.006458");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.007371, 0.007212, 0.007195, 0.007286, 0.007625, 0.008506, 0.01057");
    }
   }
   internal_power () {
    when : "!SCE&!SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.004563, 0.004411, 0.004374, 0.004433, 0.00474, 0.005595, 0.007646");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.005936, 0.005782, 0.005761, 0.005844, 0.006171, 0.007033, 0.00907");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : setup_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.1285, 0.0975, 0.0735, 0.052, 0.017, -0.021", \
      "0.1593, 0.1283, 0.1043, 0.082299, 0.0463, 0.0092994", \
      "0.21431, 0.18331, 0.15831, 0.13481, 0.098309, 0.060309", \
      "0.28931, 0.25731, 0.22931, 0.20431, 0.16531, 0.12631", \
      "0.42331, 0.39131, 0.35931, 0.33131, 0.28931, 0.24831", \
      "0.56531, 0.53331, 0.49981, 0.47081, 0.42781, 0.38681");
    }
    fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.16935, 0.13235, 0.086352, 0.034352, -0.052648, -0.13165", \
      "0.19767, 0.16067, 0.11467, 0.062673, -0.023827, -0.10283", \
      "0.25131, 0.21431, 0.16831, 0.11581, 0.028811, -0.050689", \
      "0.32331, 0.28631, 0.24131, 0.18931, 0.10231, 0.020311", \
      "0.44931, 0.41331, 0.36931, 0.31831, 0.23131, 0.14831", \
      "0.57831, 0.54231, 0.49931, 0.44931, 0.36431, 0.28131");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : hold_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("-0.089, -0.07, -0.053, -0.035, -0.001, 0.0365", \
      "-0.1195, -0.1015, -0.0835, -0.0645, -0.0315, 0.0065", \
      "-0.17448, -0.15548, -0.13648, -0.11648, -0.082476, -0.044976", \
      "-0.24398, -0.22298, -0.20398, -0.18298, -0.14898, -0.11098", \
      "-0.36398, -0.34398, -0.32498, -0.30498, -0.26898, -0.23098", \
      "-0.48848, -0.46848, -0.45298, -0.43648, -0.40448, -0.36648");
    }
    fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("-0.099, -0.067, -0.027, 0.018, 0.094, 0.172", \
      "-0.12762, -0.095619, -0.055619, -0.010619, 0.065381, 0.14338", \
      "-0.18107, -0.14907, -0.11007, -0.064067, 0.012933, 0.091933", \
      "-0.25107, -0.22007, -0.18107, -0.13607, -0.057067, 0.023933", \
      "-0.36757, -0.33757, -0.30157, -0.25857, -0.18157, -0.099567", \
      "-0.48157, -0.45357, -0.42057, -0.38057, -0.30757, -0.22957");
    }
   }
  }
  pin (RESET_B) {
   direction : input;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   capacitance : 0.0021327;
   rise_capacitance : 0.00213258;
   fall_capacitance : 0.0021327;
   internal_power () {
    when : "!(!SET_B|(!Q&!CLK&D&!SCE)|(!Q&!CLK&SCE&SCD)|(Q&!CLK&!D&!SCE)|(Q&!CLK&SCE&!SCD))";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.00334, 0.00317, 0.003175, 0.00331, 0.003734, 0.004801, 0.007257");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.0059, 0.005743, 0.005736, 0.00586, 0.006277, 0.007336, 0.009782");
    }
   }
   internal_power () {
    when : "SET_B&!Q&!CLK&(D&!SCE | SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.01045, 0.0102, 0.01015, 0.01024, 0.01062, 0.01167, 0.01414");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01106, 0.01084, 0.0108, 0.0109, 0.01132, 0.01244, 0.01504");
    }
   }
   internal_power () {
    when : "SET_B&Q&!CLK&(!D&!SCE | !SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.003314, 0.003143, 0.003148, 0.003282, 0.003706, 0.00477, 0.007223");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("-0.005622, -0.005741, -0.005715, -0.005535, -0.005066, -0.003997, -0.001686");
    }
   }
   internal_power () {
    when : "!SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.004361, 0.004193, 0.004213, 0.004368, 0.004825, 0.005943, 0.008476");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.003506, 0.003365, 0.003388, 0.00354, 0.003982, 0.00507, 0.007556");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : recovery_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.073, 0.039, -0.001, -0.044, -0.1165, -0.1915", \
      "0.10886, 0.073862, 0.033862, -0.0091375, -0.081137, -0.15614", \
      "0.16086, 0.12586, 0.085862, 0.041862, -0.031137, -0.10664", \
      "0.22236, 0.18736, 0.14636, 0.10186, 0.027862, -0.048637", \
      "0.33336, 0.29736, 0.25536, 0.20836, 0.13136, 0.053362", \
      "0.45286, 0.41586, 0.37186, 0.32286, 0.24236, 0.16136");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : removal_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 2.5074");
     index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
     values ("-0.0415, -0.0105, 0.01, 0.0255, 0.0475, 0.0655, 0.1055, 0.1365, 0.177, 0.2115", \
      "-0.059085, -0.029085, -0.008, 0.006915, 0.03, 0.047915, 0.088, 0.11791, 0.159, 0.19391", \
      "-0.076915, -0.045915, -0.026085, -0.010415, 0.011915, 0.030585, 0.069915, 0.10058, 0.14191, 0.17658", \
      "-0.105, -0.075, -0.054345, -0.0385, -0.015845, 0.0025, 0.042155, 0.0735, 0.11415, 0.1485", \
      "-0.12841, -0.097415, -0.076085, -0.060915, -0.038085, -0.019915, 0.019915, 0.050585, 0.091915, 0.12559", \
      "-0.16108, -0.13008, -0.10884, -0.093085, -0.069845, -0.051585, -0.011845, 0.019415, 0.060155, 0.094415", \
      "-0.18741, -0.15641, -0.13558, -0.11841, -0.095585, -0.077415, -0.037585, -0.0064153, 0.034415, 0.068585", \
      "-0.24558, -0.21458, -0.19284, -0.17658, -0.15334, -0.13359, -0.093845, -0.062585, -0.020845, 0.012415", \
      "-0.29042, -0.25841, -0.23758, -0.22041, -0.19708, -0.17741, -0.13708, -0.10541, -0.064085, -0.030415", \
      "-0.39742, -0.36541, -0.34408, -0.32741, -0.30308, -0.28341, -0.24208, -0.20941, -0.16708, -0.13242");
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_type : min_pulse_width;
    fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
     values ("0.148, 0.168, 0.242, 0.339, 0.496, 0.641");
    }
   }
  }
  pin (SCD) {
   direction : input;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   nextstate_type : scan_in;
   capacitance : 0.00201251;
   rise_capacitance : 0.00201251;
   fall_capacitance : 0.001974;
   internal_power () {
    when : "!SCE";
    rise_power (passive_POWER_7x1ds1) {
     values ("-0.001164, -0.001176, -0.00118, -0.001183, -0.001184, -0.001183, -0.001177");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.001293, 0.001277, 0.001279, 0.001283, 0.001287, 0.001291, 0.001296");
    }
   }
   internal_power () {
    when : "!CLK&SCE&RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.009992, 0.009904, 0.009861, 0.009842, 0.009982, 0.01061, 0.01241");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01492, 0.01484, 0.01481, 0.01481, 0.015, 0.01574, 0.01773");
    }
   }
   internal_power () {
    when : "CLK&SCE&RESET_B&SET_B&!D";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.001521, 0.00141, 0.001372, 0.001376, 0.001548, 0.002224, 0.004066");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.007204, 0.007107, 0.007086, 0.007113, 0.007338, 0.008132, 0.0101");
    }
   }
   internal_power () {
    when : "CLK&SCE&RESET_B&SET_B&D";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.001038, 0.0009109, 0.0008758, 0.0008917, 0.001094, 0.001838, 0.00377");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.007354, 0.007263, 0.007239, 0.007256, 0.007452, 0.008187, 0.01009");
    }
   }
   internal_power () {
    when : "SCE&!RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.003839, 0.003753, 0.003717, 0.003708, 0.003832, 0.00438, 0.006009");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01073, 0.01065, 0.01063, 0.01064, 0.0108, 0.01145, 0.01323");
    }
   }
   internal_power () {
    when : "SCE&!SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.005009, 0.004929, 0.004895, 0.004887, 0.005012, 0.005563, 0.007198");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.009291, 0.009216, 0.00919, 0.009197, 0.009355, 0.009987, 0.01174");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : setup_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.156, 0.125, 0.101, 0.079, 0.0435, 0.0065", \
      "0.18737, 0.15637, 0.13137, 0.11037, 0.074374, 0.037374", \
      "0.24073, 0.20973, 0.18473, 0.16273, 0.12673, 0.089731", \
      "0.32143, 0.29043, 0.26343, 0.24043, 0.20343, 0.16543", \
      "0.47443, 0.44343, 0.41443, 0.38843, 0.34943, 0.31043", \
      "0.64543, 0.61343, 0.58293, 0.55593, 0.51693, 0.47693");
    }
    fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.20542, 0.16942, 0.12342, 0.071422, -0.014578, -0.093578", \
      "0.23457, 0.19757, 0.15157, 0.099575, 0.014575, -0.064425", \
      "0.28126, 0.24426, 0.19826, 0.14627, 0.061265, -0.017735", \
      "0.35026, 0.31426, 0.26826, 0.21626, 0.13026, 0.050765", \
      "0.47976, 0.44376, 0.39876, 0.34776, 0.26176, 0.18076", \
      "0.61776, 0.58176, 0.53676, 0.48677, 0.40376, 0.32277");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : hold_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("-0.116, -0.097, -0.08, -0.061, -0.028, 0.009", \
      "-0.147, -0.128, -0.111, -0.092, -0.059, -0.022", \
      "-0.20069, -0.18169, -0.16369, -0.14469, -0.11169, -0.073694", \
      "-0.27769, -0.25869, -0.23969, -0.22069, -0.18669, -0.14969", \
      "-0.42169, -0.40269, -0.38469, -0.36569, -0.33169, -0.29369", \
      "-0.57869, -0.55969, -0.54369, -0.52769, -0.49569, -0.45869");
    }
    fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("-0.133, -0.101, -0.062, -0.018, 0.0565, 0.1335", \
      "-0.16176, -0.12976, -0.090762, -0.046762, 0.027238, 0.10424", \
      "-0.20752, -0.17652, -0.13852, -0.094019, -0.019019, 0.057981", \
      "-0.27502, -0.24402, -0.20702, -0.16302, -0.088019, -0.010019", \
      "-0.39602, -0.36602, -0.33102, -0.29002, -0.21602, -0.13902", \
      "-0.52152, -0.49352, -0.46052, -0.42152, -0.35252, -0.27752");
    }
   }
  }
  pin (SCE) {
   direction : input;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   nextstate_type : scan_enable;
   capacitance : 0.00418557;
   rise_capacitance : 0.00417695;
   fall_capacitance : 0.00418557;
   internal_power () {
    when : "(!D&!SCD)|(D&SCD)";
    rise_power (passive_POWER_7x1ds1) {
     values ("-0.000452, -0.0005991, -0.0005449, -0.0003383, 0.0001999, 0.001445, 0.004155");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.005127, 0.005059, 0.00514, 0.005369, 0.005923, 0.007176, 0.009885");
    }
   }
   internal_power () {
    when : "!CLK&(D&!SCD | !D&SCD)&RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.01205, 0.0119, 0.01194, 0.01212, 0.01262, 0.01384, 0.01655");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01567, 0.01559, 0.01564, 0.01583, 0.01633, 0.01753, 0.02021");
    }
   }
   internal_power () {
    when : "CLK&(D&!SCD | !D&SCD)&RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.004194, 0.003976, 0.003982, 0.004135, 0.00463, 0.005863, 0.008614");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.00752, 0.00736, 0.007383, 0.007554, 0.008061, 0.009283, 0.012");
    }
   }
   internal_power () {
    when : "(D&!SCD | !D&SCD)&!RESET_B&SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.007519, 0.007362, 0.007396, 0.007573, 0.008079, 0.009299, 0.01202");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.00936, 0.009276, 0.009327, 0.009513, 0.01002, 0.01123, 0.01391");
    }
   }
   internal_power () {
    when : "(D&!SCD | !D&SCD)&!SET_B";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.00684, 0.006684, 0.00672, 0.006903, 0.007413, 0.008638, 0.01136");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.01103, 0.01095, 0.011, 0.01118, 0.01169, 0.0129, 0.01559");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : setup_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.138, 0.107, 0.083, 0.061, 0.026, -0.011", \
      "0.16949, 0.13849, 0.11349, 0.092494, 0.056494, 0.019494", \
      "0.22657, 0.19557, 0.17057, 0.14707, 0.11107, 0.073072", \
      "0.30707, 0.27607, 0.24807, 0.22307, 0.18507, 0.14607", \
      "0.45507, 0.42307, 0.39207, 0.36507, 0.32307, 0.28207", \
      "0.61407, 0.58207, 0.55007, 0.52107, 0.47807, 0.43607");
    }
    fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("0.16067, 0.12967, 0.10567, 0.084668, 0.048668, 0.010668", \
      "0.19295, 0.16145, 0.13745, 0.11645, 0.08045, 0.04245", \
      "0.22756, 0.19656, 0.17256, 0.15156, 0.11506, 0.077058", \
      "0.26587, 0.23487, 0.21087, 0.18887, 0.15387, 0.11487", \
      "0.32887, 0.29787, 0.27387, 0.25187, 0.21587, 0.17787", \
      "0.39187, 0.36087, 0.33587, 0.31287, 0.27687, 0.23987");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : hold_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("-0.137, -0.106, -0.066, -0.021, 0.055, 0.132", \
      "-0.16923, -0.13723, -0.097235, -0.052235, 0.022765, 0.10076", \
      "-0.20351, -0.17152, -0.13251, -0.087515, -0.011515, 0.065485", \
      "-0.24352, -0.21151, -0.17202, -0.12701, -0.051015, 0.025985", \
      "-0.31701, -0.28602, -0.24601, -0.20101, -0.12601, -0.049015", \
      "-0.40301, -0.37201, -0.33302, -0.28802, -0.21201, -0.13501");
    }
    fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
     values ("-0.102, -0.069, -0.0295, 0.0155, 0.0915, 0.1685", \
      "-0.12993, -0.09793, -0.05793, -0.01293, 0.06307, 0.14007", \
      "-0.17543, -0.14343, -0.10343, -0.058431, 0.017569, 0.096569", \
      "-0.23443, -0.20343, -0.16543, -0.11943, -0.041931, 0.038069", \
      "-0.33693, -0.30693, -0.26993, -0.22693, -0.15093, -0.069931", \
      "-0.43893, -0.41093, -0.37693, -0.33593, -0.26393, -0.18593");
    }
   }
  }
  pin (SET_B) {
   direction : input;
   related_power_pin : "VDD";
   related_ground_pin : "VSS";
   capacitance : 0.00545874;
   rise_capacitance : 0.00545874;
   fall_capacitance : 0.00532389;
   internal_power () {
    when : "!RESET_B|(!Q&!D&!SCE)|(!Q&SCE&!SCD)|(Q&D&!SCE)|(Q&SCE&SCD)|CLK";
    rise_power (passive_POWER_7x1ds1) {
     values ("-0.003743, -0.003743, -0.003742, -0.003741, -0.003739, -0.003736, -0.00373");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.003852, 0.003805, 0.0038, 0.003798, 0.003796, 0.003796, 0.003797");
    }
   }
   internal_power () {
    when : "RESET_B&Q&!CLK&(!D&!SCE | !SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("0.002002, 0.001795, 0.00175, 0.001781, 0.002076, 0.003154, 0.006011");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("0.009356, 0.009155, 0.009165, 0.009346, 0.009918, 0.01133, 0.0145");
    }
   }
   internal_power () {
    when : "RESET_B&!Q&!CLK&(D&!SCE | SCD&SCE)";
    rise_power (passive_POWER_7x1ds1) {
     values ("-0.003774, -0.003774, -0.003774, -0.003774, -0.003774, -0.003773, -0.003772");
    }
    fall_power (passive_POWER_7x1ds1) {
     values ("-0.008597, -0.0083, -0.00812, -0.008125, -0.00858, -0.009782, -0.01196");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : recovery_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     index_1 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
     index_2 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 1.263, 1.8852, 2.5074");
     values ("0.0325, 0.014, -0.004, -0.031, -0.0525, -0.084, -0.1095, -0.2075, -0.26, -0.3005", \
      "0.0615, 0.043, 0.0245, -0.003, -0.0245, -0.056, -0.0815, -0.1785, -0.23, -0.2715", \
      "0.1055, 0.0855, 0.0675, 0.04, 0.0185, -0.013, -0.0385, -0.1355, -0.188, -0.2295", \
      "0.1735, 0.153, 0.134, 0.106, 0.085, 0.053, 0.028, -0.071, -0.125, -0.168", \
      "0.304, 0.276, 0.252, 0.218, 0.19, 0.152, 0.122, 0.019, -0.037, -0.081", \
      "0.482, 0.447, 0.417, 0.373, 0.339, 0.291, 0.251, 0.113, 0.0495, 0.001", \
      "0.79261, 0.74986, 0.71261, 0.65886, 0.61661, 0.55686, 0.50461, 0.32561, 0.22986, 0.15561", \
      "1.1043, 1.0534, 1.0093, 0.94641, 0.89731, 0.82641, 0.76531, 0.55231, 0.44141, 0.35431");
    }
   }
   timing () {
    related_pin : "CLK";
    timing_type : removal_rising;
    rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
     index_1 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
     index_2 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
     values ("0.028, 0.046, 0.063, 0.088, 0.1075, 0.135, 0.1575, 0.206, 0.2425, 0.29, 0.3285", \
      "0.0015, 0.019818, 0.0375, 0.0615, 0.0805, 0.108, 0.1305, 0.17882, 0.2145, 0.2625, 0.3005", \
      "-0.01588, 0.0025, 0.02012, 0.044, 0.06312, 0.091, 0.11312, 0.161, 0.19662, 0.244, 0.28262", \
      "-0.0285, -0.01038, 0.0065, 0.0305, 0.0495, 0.077, 0.0995, 0.14662, 0.1825, 0.23, 0.2685", \
      "-0.04788, -0.03, -0.01288, 0.012, 0.03112, 0.058, 0.08012, 0.127, 0.16312, 0.21, 0.24812", \
      "-0.063, -0.04488, -0.027, -0.0035, 0.016, 0.043, 0.065, 0.11162, 0.148, 0.1945, 0.2325", \
      "-0.095, -0.077, -0.06, -0.035, -0.016, 0.011, 0.033, 0.079, 0.115, 0.161, 0.199", \
      "-0.1215, -0.10338, -0.0865, -0.0615, -0.0425, -0.016, 0.0055, 0.05262, 0.0875, 0.1345, 0.1715", \
      "-0.16138, -0.143, -0.12538, -0.101, -0.08238, -0.0555, -0.03338, 0.0125, 0.04762, 0.0945, 0.13162", \
      "-0.1965, -0.17838, -0.1615, -0.1365, -0.1175, -0.091, -0.0695, -0.02238, 0.0125, 0.058, 0.0955");
    }
   }
   timing () {
    related_pin : "SET_B";
    timing_type : min_pulse_width;
    fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
     values ("0.093, 0.159, 0.257, 0.356, 0.508, 0.655");
    }
   }
  }
 }
}
