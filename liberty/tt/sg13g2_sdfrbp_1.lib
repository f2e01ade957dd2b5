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
  cell (sg13g2_sdfrbp_1) {
    area : 68.9472;
    cell_leakage_power : 679.967;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 661.255;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 651.284;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 654.861;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 640.547;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 655.874;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 780.966;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 645.905;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 770.996;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 649.482;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 774.569;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 746.33;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 735.925;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 651.23;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 644.89;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 622.007;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 612.017;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 757.008;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 746.61;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 639.506;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 764.601;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 727.787;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 717.386;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 717.795;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 707.391;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 635.22;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 625.25;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 628.825;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 614.512;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 634.787;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 738.785;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 624.815;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 728.815;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 628.392;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 732.391;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 689.941;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 729.15;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 625.192;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 618.854;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 595.971;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 585.978;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 700.62;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 739.833;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 618.417;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 722.42;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 671.398;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 710.61;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 661.405;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 700.62;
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
          values ("0.17988, 0.19073, 0.20846, 0.24608, 0.28931, 0.36047, 0.47941, 0.67757, 1.0078", \
            "0.19687, 0.20772, 0.22548, 0.26312, 0.30634, 0.37749, 0.49644, 0.69459, 1.0248", \
            "0.21313, 0.22399, 0.24176, 0.27945, 0.32266, 0.39381, 0.51274, 0.7109, 1.0411", \
            "0.23987, 0.25073, 0.2685, 0.30622, 0.34969, 0.42105, 0.53997, 0.73813, 1.0684", \
            "0.27989, 0.29075, 0.30852, 0.34617, 0.38944, 0.46058, 0.57991, 0.77801, 1.1082", \
            "0.33712, 0.34799, 0.36576, 0.40349, 0.44688, 0.51816, 0.63751, 0.83658, 1.1671", \
            "0.41742, 0.42833, 0.44609, 0.48377, 0.52719, 0.5985, 0.71757, 0.91544, 1.2472", \
            "0.52798, 0.53908, 0.55687, 0.59451, 0.63788, 0.70923, 0.82786, 1.0263, 1.3563");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019576, 0.028858, 0.050435, 0.10272, 0.1647, 0.26754, 0.44002, 0.72769, 1.2072", \
            "0.019591, 0.028866, 0.050493, 0.10277, 0.16471, 0.26755, 0.44003, 0.72769, 1.2072", \
            "0.019597, 0.02888, 0.050499, 0.10276, 0.16477, 0.26759, 0.44005, 0.72771, 1.2072", \
            "0.019597, 0.028876, 0.05049, 0.10282, 0.16484, 0.26771, 0.44013, 0.72775, 1.2072", \
            "0.019633, 0.028904, 0.050508, 0.10282, 0.16475, 0.26759, 0.44023, 0.72776, 1.2073", \
            "0.019654, 0.028926, 0.050508, 0.10275, 0.16474, 0.26778, 0.44028, 0.72807, 1.2076", \
            "0.019886, 0.029078, 0.050573, 0.10284, 0.16486, 0.26778, 0.44022, 0.72831, 1.2079", \
            "0.020828, 0.029723, 0.050883, 0.10291, 0.16486, 0.26774, 0.4401, 0.72819, 1.2082");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1592, 0.16876, 0.18396, 0.21448, 0.249, 0.30567, 0.40038, 0.55814, 0.82101", \
            "0.17628, 0.18586, 0.2011, 0.23165, 0.26615, 0.32283, 0.41754, 0.57529, 0.83817", \
            "0.19268, 0.20226, 0.2175, 0.24816, 0.2827, 0.33936, 0.43407, 0.59181, 0.85469", \
            "0.21911, 0.22869, 0.24394, 0.27465, 0.30952, 0.36666, 0.46135, 0.61909, 0.88197", \
            "0.25754, 0.26712, 0.28236, 0.31303, 0.34783, 0.40516, 0.5013, 0.65908, 0.92194", \
            "0.31039, 0.31998, 0.33522, 0.36586, 0.40064, 0.45791, 0.55376, 0.71198, 0.97782", \
            "0.3798, 0.38938, 0.40462, 0.43525, 0.46999, 0.52724, 0.62289, 0.7817, 1.044", \
            "0.46926, 0.47883, 0.49405, 0.52468, 0.55939, 0.61652, 0.71229, 0.871, 1.1286");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015546, 0.02349, 0.039908, 0.078338, 0.12409, 0.20036, 0.32844, 0.5421, 0.89826", \
            "0.015543, 0.023529, 0.039973, 0.078392, 0.12411, 0.20038, 0.32845, 0.54211, 0.89826", \
            "0.015539, 0.023527, 0.039976, 0.078375, 0.12412, 0.20042, 0.32848, 0.54212, 0.89827", \
            "0.015537, 0.023525, 0.039969, 0.078449, 0.12419, 0.20056, 0.32856, 0.54218, 0.8983", \
            "0.015544, 0.023517, 0.039973, 0.078447, 0.12428, 0.20068, 0.32892, 0.5424, 0.89838", \
            "0.01555, 0.023509, 0.03996, 0.078433, 0.12422, 0.20066, 0.3289, 0.54265, 0.89867", \
            "0.015541, 0.023507, 0.039968, 0.078406, 0.12428, 0.20059, 0.3289, 0.54241, 0.89909", \
            "0.015505, 0.02347, 0.039938, 0.078425, 0.12427, 0.20065, 0.32894, 0.54266, 0.89941");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008727, 0.008827, 0.008967, 0.009124, 0.009206, 0.009264, 0.009305, 0.009332, 0.009351", \
            "0.008707, 0.008808, 0.008951, 0.009112, 0.009193, 0.009252, 0.009292, 0.009319, 0.009337", \
            "0.008682, 0.008783, 0.008924, 0.009092, 0.009175, 0.009234, 0.009274, 0.0093, 0.009319", \
            "0.008649, 0.008749, 0.008889, 0.009053, 0.009146, 0.00922, 0.009259, 0.009284, 0.009307", \
            "0.008616, 0.008715, 0.008854, 0.009015, 0.009108, 0.009208, 0.009323, 0.009346, 0.009365", \
            "0.0086, 0.008697, 0.008832, 0.008987, 0.009077, 0.009164, 0.009309, 0.009426, 0.009448", \
            "0.008643, 0.008734, 0.00886, 0.009008, 0.009094, 0.009181, 0.009305, 0.009382, 0.0101", \
            "0.008821, 0.008896, 0.009008, 0.009146, 0.00923, 0.009308, 0.00941, 0.009463, 0.009527");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008985, 0.00915, 0.009337, 0.009493, 0.00956, 0.009609, 0.009643, 0.009669, 0.009692", \
            "0.008988, 0.009154, 0.009346, 0.009509, 0.009576, 0.009623, 0.009658, 0.009685, 0.009707", \
            "0.009008, 0.009174, 0.009364, 0.009535, 0.009608, 0.009654, 0.009689, 0.009716, 0.009739", \
            "0.009044, 0.009209, 0.009398, 0.009565, 0.009649, 0.009717, 0.009752, 0.009777, 0.009805", \
            "0.009095, 0.009259, 0.009448, 0.009612, 0.009695, 0.009787, 0.009733, 0.009761, 0.009783", \
            "0.009161, 0.009324, 0.009511, 0.009672, 0.009751, 0.009844, 0.009863, 0.009991, 0.01044", \
            "0.009249, 0.009412, 0.009596, 0.009753, 0.009831, 0.00992, 0.009938, 0.01006, 0.01023", \
            "0.00937, 0.009531, 0.009713, 0.009866, 0.00994, 0.01001, 0.01001, 0.01033, 0.01019");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17988, 0.19073, 0.20846, 0.24608, 0.28931, 0.36047, 0.47941, 0.67757, 1.0078", \
            "0.19687, 0.20772, 0.22548, 0.26312, 0.30634, 0.37749, 0.49644, 0.69459, 1.0248", \
            "0.21313, 0.22399, 0.24176, 0.27945, 0.32266, 0.39381, 0.51274, 0.7109, 1.0411", \
            "0.23987, 0.25073, 0.2685, 0.30622, 0.34969, 0.42105, 0.53997, 0.73813, 1.0684", \
            "0.27989, 0.29075, 0.30852, 0.34617, 0.38944, 0.46058, 0.57991, 0.77801, 1.1082", \
            "0.33712, 0.34799, 0.36576, 0.40349, 0.44688, 0.51816, 0.63751, 0.83658, 1.1671", \
            "0.41742, 0.42833, 0.44609, 0.48377, 0.52719, 0.5985, 0.71757, 0.91544, 1.2472", \
            "0.52798, 0.53908, 0.55687, 0.59451, 0.63788, 0.70923, 0.82786, 1.0263, 1.3563");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019576, 0.028858, 0.050435, 0.10272, 0.1647, 0.26754, 0.44002, 0.72769, 1.2072", \
            "0.019591, 0.028866, 0.050493, 0.10277, 0.16471, 0.26755, 0.44003, 0.72769, 1.2072", \
            "0.019597, 0.02888, 0.050499, 0.10276, 0.16477, 0.26759, 0.44005, 0.72771, 1.2072", \
            "0.019597, 0.028876, 0.05049, 0.10282, 0.16484, 0.26771, 0.44013, 0.72775, 1.2072", \
            "0.019633, 0.028904, 0.050508, 0.10282, 0.16475, 0.26759, 0.44023, 0.72776, 1.2073", \
            "0.019654, 0.028926, 0.050508, 0.10275, 0.16474, 0.26778, 0.44028, 0.72807, 1.2076", \
            "0.019886, 0.029078, 0.050573, 0.10284, 0.16486, 0.26778, 0.44022, 0.72831, 1.2079", \
            "0.020828, 0.029723, 0.050883, 0.10291, 0.16486, 0.26774, 0.4401, 0.72819, 1.2082");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1592, 0.16876, 0.18396, 0.21448, 0.249, 0.30567, 0.40038, 0.55814, 0.82101", \
            "0.17628, 0.18586, 0.2011, 0.23165, 0.26615, 0.32283, 0.41754, 0.57529, 0.83817", \
            "0.19268, 0.20226, 0.2175, 0.24816, 0.2827, 0.33936, 0.43407, 0.59181, 0.85469", \
            "0.21911, 0.22869, 0.24394, 0.27465, 0.30952, 0.36666, 0.46135, 0.61909, 0.88197", \
            "0.25754, 0.26712, 0.28236, 0.31303, 0.34783, 0.40516, 0.5013, 0.65908, 0.92194", \
            "0.31039, 0.31998, 0.33522, 0.36586, 0.40064, 0.45791, 0.55376, 0.71198, 0.97782", \
            "0.3798, 0.38938, 0.40462, 0.43525, 0.46999, 0.52724, 0.62289, 0.7817, 1.044", \
            "0.46926, 0.47883, 0.49405, 0.52468, 0.55939, 0.61652, 0.71229, 0.871, 1.1286");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015546, 0.02349, 0.039908, 0.078338, 0.12409, 0.20036, 0.32844, 0.5421, 0.89826", \
            "0.015543, 0.023529, 0.039973, 0.078392, 0.12411, 0.20038, 0.32845, 0.54211, 0.89826", \
            "0.015539, 0.023527, 0.039976, 0.078375, 0.12412, 0.20042, 0.32848, 0.54212, 0.89827", \
            "0.015537, 0.023525, 0.039969, 0.078449, 0.12419, 0.20056, 0.32856, 0.54218, 0.8983", \
            "0.015544, 0.023517, 0.039973, 0.078447, 0.12428, 0.20068, 0.32892, 0.5424, 0.89838", \
            "0.01555, 0.023509, 0.03996, 0.078433, 0.12422, 0.20066, 0.3289, 0.54265, 0.8985", \
            "0.015541, 0.023507, 0.039968, 0.078406, 0.12428, 0.20059, 0.3289, 0.54241, 0.89909", \
            "0.015505, 0.02347, 0.039938, 0.078425, 0.12427, 0.20065, 0.32894, 0.54266, 0.89941");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008716, 0.008818, 0.008959, 0.00912, 0.009202, 0.009262, 0.009303, 0.009331, 0.009351", \
            "0.008695, 0.008797, 0.008943, 0.009108, 0.00919, 0.00925, 0.009291, 0.009318, 0.009338", \
            "0.00867, 0.008772, 0.008916, 0.009087, 0.009172, 0.009232, 0.009273, 0.0093, 0.00932", \
            "0.008637, 0.008738, 0.008881, 0.009048, 0.009143, 0.009218, 0.009258, 0.009286, 0.009308", \
            "0.008602, 0.008703, 0.008845, 0.00901, 0.009105, 0.009208, 0.009324, 0.009347, 0.009367", \
            "0.008584, 0.008683, 0.008821, 0.008981, 0.009074, 0.009164, 0.00931, 0.00943, 0.009452", \
            "0.008625, 0.008717, 0.008848, 0.009001, 0.009091, 0.00918, 0.009307, 0.009386, 0.01011", \
            "0.008799, 0.008876, 0.008992, 0.009137, 0.009224, 0.009306, 0.009411, 0.009469, 0.009534");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008985, 0.00915, 0.009337, 0.009493, 0.00956, 0.009608, 0.009643, 0.009669, 0.009692", \
            "0.008988, 0.009154, 0.009346, 0.009509, 0.009576, 0.009623, 0.009657, 0.009684, 0.009707", \
            "0.009008, 0.009174, 0.009364, 0.009535, 0.009608, 0.009654, 0.009689, 0.009716, 0.009738", \
            "0.009044, 0.009208, 0.009398, 0.009565, 0.009649, 0.009717, 0.009752, 0.009777, 0.009805", \
            "0.009095, 0.009259, 0.009448, 0.009611, 0.009695, 0.009786, 0.009733, 0.009761, 0.009783", \
            "0.009161, 0.009324, 0.009511, 0.009672, 0.009751, 0.009844, 0.009863, 0.009991, 0.01044", \
            "0.009249, 0.009412, 0.009595, 0.009753, 0.009831, 0.009919, 0.009938, 0.01006, 0.01023", \
            "0.00937, 0.009531, 0.009712, 0.009866, 0.00994, 0.01, 0.01001, 0.01033, 0.01019");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.23491, 0.24514, 0.26085, 0.29178, 0.32651, 0.38337, 0.47822, 0.63611, 0.89913", \
            "0.25144, 0.26166, 0.27738, 0.30832, 0.34304, 0.3999, 0.49474, 0.65263, 0.91565", \
            "0.26809, 0.27831, 0.29403, 0.32504, 0.35979, 0.41663, 0.51147, 0.66935, 0.93238", \
            "0.29676, 0.30696, 0.32268, 0.35367, 0.38858, 0.44567, 0.54048, 0.69837, 0.96141", \
            "0.35537, 0.36492, 0.38019, 0.41091, 0.44569, 0.50291, 0.59801, 0.75587, 1.0189", \
            "0.44661, 0.45617, 0.47145, 0.50217, 0.53697, 0.59422, 0.68954, 0.8476, 1.1111", \
            "0.57202, 0.5816, 0.59688, 0.6276, 0.66241, 0.71967, 0.81481, 0.97223, 1.2328", \
            "0.73899, 0.74859, 0.76388, 0.79459, 0.82938, 0.88655, 0.9816, 1.1382, 1.3969");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018076, 0.025571, 0.041321, 0.079125, 0.12459, 0.20064, 0.32855, 0.54213, 0.89826", \
            "0.018082, 0.025591, 0.0414, 0.079182, 0.12461, 0.20066, 0.32855, 0.54213, 0.89826", \
            "0.01808, 0.025583, 0.041395, 0.079256, 0.12469, 0.20067, 0.32859, 0.54215, 0.89827", \
            "0.01808, 0.02558, 0.041415, 0.079246, 0.12479, 0.20074, 0.32867, 0.54219, 0.89831", \
            "0.018087, 0.025611, 0.041408, 0.079253, 0.12479, 0.20092, 0.329, 0.5424, 0.89843", \
            "0.018105, 0.025623, 0.041398, 0.079259, 0.12471, 0.20089, 0.32896, 0.54279, 0.89882", \
            "0.01815, 0.025632, 0.041449, 0.079261, 0.1248, 0.20094, 0.32905, 0.54284, 0.89951", \
            "0.018253, 0.025742, 0.0415, 0.079271, 0.12473, 0.20089, 0.32889, 0.5429, 0.89931");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01493, 0.01511, 0.0153, 0.01547, 0.01555, 0.01562, 0.01567, 0.01572, 0.01576", \
            "0.01481, 0.01499, 0.01518, 0.01535, 0.01543, 0.01549, 0.01555, 0.01559, 0.01564", \
            "0.01474, 0.01492, 0.01511, 0.01529, 0.01537, 0.01543, 0.01548, 0.01553, 0.01557", \
            "0.01467, 0.01485, 0.01504, 0.01521, 0.01531, 0.01539, 0.01544, 0.01548, 0.01553", \
            "0.01472, 0.01489, 0.01508, 0.01525, 0.01533, 0.0154, 0.0155, 0.01555, 0.01559", \
            "0.01513, 0.0153, 0.01549, 0.01565, 0.01574, 0.01583, 0.01599, 0.01603, 0.01596", \
            "0.01633, 0.01649, 0.01667, 0.01683, 0.01691, 0.017, 0.01715, 0.01725, 0.01722", \
            "0.019, 0.01915, 0.01933, 0.01948, 0.01957, 0.01965, 0.01978, 0.01979, 0.02023");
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
          values ("0.12114, 0.13629, 0.15964, 0.20186, 0.24619, 0.31772, 0.43687, 0.63517, 0.96551", \
            "0.13822, 0.15338, 0.17676, 0.219, 0.26333, 0.33484, 0.45399, 0.65229, 0.98263", \
            "0.15463, 0.16979, 0.19317, 0.23547, 0.27981, 0.3513, 0.47044, 0.66875, 0.99909", \
            "0.18105, 0.19622, 0.21961, 0.26195, 0.30658, 0.37844, 0.49758, 0.69588, 1.0262", \
            "0.21947, 0.23465, 0.25803, 0.30032, 0.34482, 0.41684, 0.53718, 0.73544, 1.0658", \
            "0.27232, 0.28749, 0.31088, 0.35317, 0.39767, 0.46957, 0.58947, 0.7877, 1.1212", \
            "0.34181, 0.3569, 0.38025, 0.4225, 0.46696, 0.53882, 0.6584, 0.85794, 1.1837", \
            "0.43137, 0.44639, 0.46959, 0.51169, 0.55611, 0.62785, 0.74717, 0.94449, 1.2698");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024045, 0.037408, 0.060787, 0.11002, 0.1691, 0.26966, 0.44135, 0.72893, 1.2085", \
            "0.024028, 0.037406, 0.060829, 0.11008, 0.16912, 0.26967, 0.44136, 0.72894, 1.2085", \
            "0.024022, 0.037395, 0.060824, 0.11016, 0.16913, 0.2697, 0.44138, 0.72895, 1.2085", \
            "0.024015, 0.037393, 0.060811, 0.11015, 0.16927, 0.26984, 0.44145, 0.72899, 1.2085", \
            "0.02403, 0.037403, 0.060827, 0.11007, 0.16919, 0.26988, 0.44167, 0.72905, 1.2085", \
            "0.024014, 0.037428, 0.06086, 0.11016, 0.16922, 0.26992, 0.4417, 0.72915, 1.209", \
            "0.023917, 0.037346, 0.060811, 0.11019, 0.16927, 0.26997, 0.44166, 0.72951, 1.2093", \
            "0.023995, 0.037257, 0.060576, 0.11, 0.1692, 0.26975, 0.44155, 0.72949, 1.2089");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13366, 0.152, 0.17862, 0.22112, 0.26047, 0.31964, 0.41524, 0.57324, 0.83624", \
            "0.15062, 0.16898, 0.19561, 0.23812, 0.27748, 0.33666, 0.43225, 0.59026, 0.85325", \
            "0.16688, 0.18524, 0.21187, 0.25441, 0.29375, 0.35294, 0.44853, 0.60653, 0.86953", \
            "0.19364, 0.21197, 0.23858, 0.28118, 0.32072, 0.3801, 0.47569, 0.6337, 0.8967", \
            "0.23364, 0.25194, 0.27854, 0.32118, 0.36073, 0.42021, 0.51653, 0.67449, 0.93754", \
            "0.29084, 0.3091, 0.33566, 0.37833, 0.4179, 0.47742, 0.57363, 0.73212, 0.99581", \
            "0.37036, 0.38898, 0.41576, 0.45859, 0.49821, 0.55774, 0.65393, 0.81293, 1.0759", \
            "0.47757, 0.49792, 0.52604, 0.56975, 0.60962, 0.66928, 0.76538, 0.92411, 1.1868");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030247, 0.043814, 0.064408, 0.10023, 0.14058, 0.21059, 0.33424, 0.54581, 0.90141", \
            "0.030268, 0.043858, 0.064469, 0.10032, 0.14063, 0.2106, 0.33425, 0.54581, 0.90141", \
            "0.030289, 0.043885, 0.064501, 0.10039, 0.14073, 0.21066, 0.33427, 0.54582, 0.90142", \
            "0.030294, 0.043911, 0.064528, 0.10045, 0.14092, 0.21089, 0.33435, 0.54586, 0.90145", \
            "0.030443, 0.044072, 0.064708, 0.10054, 0.14087, 0.21107, 0.33468, 0.54598, 0.90158", \
            "0.030867, 0.044387, 0.06492, 0.10063, 0.14101, 0.21114, 0.33484, 0.54656, 0.90205", \
            "0.032901, 0.045989, 0.066009, 0.10125, 0.14136, 0.21123, 0.33478, 0.54635, 0.90256", \
            "0.03876, 0.051309, 0.070042, 0.10352, 0.14274, 0.2119, 0.335, 0.54684, 0.90276");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008985, 0.009066, 0.009185, 0.009335, 0.009426, 0.009506, 0.00957, 0.009619, 0.009657", \
            "0.008988, 0.00907, 0.009195, 0.009352, 0.009442, 0.009521, 0.009584, 0.009634, 0.009672", \
            "0.009008, 0.009089, 0.009215, 0.009377, 0.009474, 0.009552, 0.009615, 0.009665, 0.009703", \
            "0.009044, 0.009126, 0.00925, 0.009404, 0.009509, 0.00963, 0.009694, 0.009746, 0.009789", \
            "0.009095, 0.009178, 0.009299, 0.009448, 0.009558, 0.00968, 0.009737, 0.009785, 0.009823", \
            "0.009161, 0.009242, 0.009361, 0.009505, 0.009606, 0.009683, 0.009858, 0.00996, 0.01038", \
            "0.009249, 0.009325, 0.009439, 0.009576, 0.009674, 0.009741, 0.009924, 0.01013, 0.01016", \
            "0.00937, 0.009439, 0.009547, 0.009677, 0.009767, 0.00989, 0.00998, 0.01018, 0.01028");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008727, 0.008809, 0.008971, 0.009139, 0.009214, 0.009267, 0.009303, 0.009328, 0.009348", \
            "0.008707, 0.008789, 0.008954, 0.009127, 0.009202, 0.009254, 0.00929, 0.009316, 0.009335", \
            "0.008682, 0.008762, 0.008922, 0.009102, 0.009184, 0.009237, 0.009274, 0.009298, 0.009318", \
            "0.008649, 0.008721, 0.008872, 0.00905, 0.009146, 0.009234, 0.009272, 0.009299, 0.009322", \
            "0.008616, 0.008674, 0.00881, 0.008984, 0.009085, 0.009175, 0.009241, 0.009268, 0.009291", \
            "0.0086, 0.008633, 0.008744, 0.008908, 0.009016, 0.009144, 0.009165, 0.00944, 0.009441", \
            "0.008643, 0.008633, 0.008704, 0.008844, 0.008944, 0.00907, 0.009305, 0.009466, 0.01021", \
            "0.008821, 0.00874, 0.00875, 0.008844, 0.008934, 0.009023, 0.009196, 0.009275, 0.009415");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12114, 0.13629, 0.15964, 0.20186, 0.24619, 0.31772, 0.43687, 0.63517, 0.96551", \
            "0.13822, 0.15338, 0.17676, 0.219, 0.26333, 0.33484, 0.45399, 0.65229, 0.98263", \
            "0.15463, 0.16979, 0.19317, 0.23547, 0.27981, 0.3513, 0.47044, 0.66875, 0.99909", \
            "0.18105, 0.19622, 0.21961, 0.26195, 0.30658, 0.37844, 0.49758, 0.69588, 1.0262", \
            "0.21947, 0.23465, 0.25803, 0.30032, 0.34482, 0.41684, 0.53718, 0.73544, 1.0658", \
            "0.27232, 0.28749, 0.31088, 0.35317, 0.39767, 0.46957, 0.58947, 0.7877, 1.1212", \
            "0.34181, 0.3569, 0.38025, 0.4225, 0.46696, 0.53882, 0.6584, 0.85794, 1.1837", \
            "0.43137, 0.44639, 0.46959, 0.51169, 0.55611, 0.62785, 0.74717, 0.94449, 1.2698");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024045, 0.037408, 0.060787, 0.11002, 0.1691, 0.26966, 0.44135, 0.72893, 1.2085", \
            "0.024028, 0.037406, 0.060829, 0.11008, 0.16912, 0.26967, 0.44136, 0.72894, 1.2085", \
            "0.024022, 0.037395, 0.060824, 0.11016, 0.16913, 0.2697, 0.44138, 0.72895, 1.2085", \
            "0.024015, 0.037393, 0.060811, 0.11015, 0.16927, 0.26984, 0.44145, 0.72899, 1.2085", \
            "0.02403, 0.037403, 0.060827, 0.11007, 0.16919, 0.26988, 0.44167, 0.72905, 1.2085", \
            "0.024014, 0.037428, 0.06086, 0.11016, 0.16922, 0.26992, 0.4417, 0.72915, 1.209", \
            "0.023917, 0.037346, 0.060811, 0.11019, 0.16927, 0.26997, 0.44166, 0.72951, 1.2093", \
            "0.023995, 0.037257, 0.060576, 0.11, 0.1692, 0.26975, 0.44155, 0.72949, 1.2089");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13366, 0.152, 0.17862, 0.22112, 0.26047, 0.31964, 0.41524, 0.57324, 0.83624", \
            "0.15062, 0.16898, 0.19561, 0.23812, 0.27748, 0.33666, 0.43225, 0.59026, 0.85325", \
            "0.16688, 0.18524, 0.21187, 0.25441, 0.29375, 0.35294, 0.44853, 0.60653, 0.86953", \
            "0.19364, 0.21197, 0.23858, 0.28118, 0.32072, 0.3801, 0.47569, 0.6337, 0.8967", \
            "0.23364, 0.25194, 0.27854, 0.32118, 0.36073, 0.42021, 0.51653, 0.67449, 0.93754", \
            "0.29084, 0.3091, 0.33566, 0.37833, 0.4179, 0.47742, 0.57363, 0.73212, 0.99581", \
            "0.37036, 0.38898, 0.41576, 0.45859, 0.49821, 0.55774, 0.65393, 0.81292, 1.0759", \
            "0.47757, 0.49792, 0.52604, 0.56975, 0.60962, 0.66928, 0.76538, 0.9241, 1.1868");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030247, 0.043814, 0.064408, 0.10023, 0.14058, 0.21059, 0.33424, 0.54581, 0.90141", \
            "0.030268, 0.043858, 0.064469, 0.10032, 0.14063, 0.2106, 0.33425, 0.54581, 0.90141", \
            "0.030289, 0.043885, 0.064501, 0.10039, 0.14073, 0.21066, 0.33427, 0.54582, 0.90142", \
            "0.030294, 0.043911, 0.064528, 0.10045, 0.14092, 0.21089, 0.33435, 0.54586, 0.90145", \
            "0.030443, 0.044072, 0.064708, 0.10054, 0.14087, 0.21107, 0.33468, 0.54598, 0.90158", \
            "0.030867, 0.044387, 0.06492, 0.10063, 0.14101, 0.21114, 0.33484, 0.54656, 0.90205", \
            "0.032901, 0.045989, 0.066009, 0.10125, 0.14136, 0.21123, 0.33478, 0.54635, 0.90256", \
            "0.03876, 0.051309, 0.070042, 0.10352, 0.14274, 0.2119, 0.335, 0.54684, 0.90276");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008985, 0.009065, 0.009185, 0.009335, 0.009426, 0.009506, 0.00957, 0.009619, 0.009657", \
            "0.008988, 0.00907, 0.009195, 0.009351, 0.009442, 0.009521, 0.009584, 0.009633, 0.009672", \
            "0.009008, 0.009089, 0.009215, 0.009377, 0.009474, 0.009551, 0.009615, 0.009665, 0.009702", \
            "0.009044, 0.009126, 0.00925, 0.009404, 0.009509, 0.00963, 0.009694, 0.009745, 0.009789", \
            "0.009095, 0.009177, 0.009299, 0.009448, 0.009556, 0.009679, 0.009737, 0.009784, 0.009823", \
            "0.009161, 0.009241, 0.009361, 0.009505, 0.009606, 0.009682, 0.009857, 0.00996, 0.01038", \
            "0.009249, 0.009325, 0.009439, 0.009576, 0.009673, 0.009741, 0.009923, 0.01013, 0.01016", \
            "0.00937, 0.009438, 0.009546, 0.009677, 0.009766, 0.009889, 0.00998, 0.01018, 0.01028");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008716, 0.0088, 0.008964, 0.009134, 0.009211, 0.009265, 0.009301, 0.009327, 0.009348", \
            "0.008695, 0.008778, 0.008946, 0.009122, 0.009199, 0.009252, 0.009289, 0.009315, 0.009335", \
            "0.00867, 0.008751, 0.008915, 0.009097, 0.00918, 0.009235, 0.009273, 0.009298, 0.009318", \
            "0.008637, 0.008711, 0.008865, 0.009045, 0.009142, 0.009232, 0.009272, 0.0093, 0.009323", \
            "0.008602, 0.008662, 0.008802, 0.008979, 0.009082, 0.009174, 0.009242, 0.00927, 0.009293", \
            "0.008584, 0.008619, 0.008734, 0.008902, 0.009013, 0.009143, 0.009166, 0.009443, 0.009445", \
            "0.008625, 0.008617, 0.008691, 0.008836, 0.00894, 0.009069, 0.009307, 0.00947, 0.01021", \
            "0.008799, 0.008719, 0.008734, 0.008834, 0.008929, 0.009021, 0.009199, 0.009281, 0.009422");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.18971, 0.20808, 0.2362, 0.28289, 0.32915, 0.40166, 0.52127, 0.71989, 1.0505", \
            "0.20649, 0.2246, 0.25272, 0.29941, 0.34567, 0.41818, 0.53778, 0.73639, 1.067", \
            "0.22349, 0.24125, 0.26936, 0.31611, 0.36239, 0.43489, 0.55448, 0.75309, 1.0837", \
            "0.25709, 0.27196, 0.29801, 0.34474, 0.39114, 0.4638, 0.58336, 0.78199, 1.1126", \
            "0.31785, 0.33272, 0.35537, 0.39677, 0.44108, 0.51297, 0.63233, 0.83074, 1.1612", \
            "0.40883, 0.42384, 0.44657, 0.48797, 0.53231, 0.60422, 0.72356, 0.92127, 1.2516", \
            "0.53368, 0.549, 0.57193, 0.6134, 0.65775, 0.7296, 0.84874, 1.0456, 1.3751", \
            "0.69972, 0.71558, 0.73885, 0.78045, 0.82474, 0.89652, 1.0155, 1.2122, 1.543");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034377, 0.049026, 0.072207, 0.1192, 0.17606, 0.27441, 0.44458, 0.73157, 1.211", \
            "0.034381, 0.049037, 0.072265, 0.11924, 0.17609, 0.27442, 0.44459, 0.73158, 1.211", \
            "0.034379, 0.049037, 0.072251, 0.11934, 0.17618, 0.27446, 0.44459, 0.73158, 1.211", \
            "0.034377, 0.049035, 0.072267, 0.11935, 0.17623, 0.27463, 0.44467, 0.73163, 1.211", \
            "0.03443, 0.049087, 0.072288, 0.11937, 0.17625, 0.27453, 0.44471, 0.73174, 1.2111", \
            "0.034576, 0.049213, 0.072393, 0.11939, 0.17622, 0.27468, 0.44464, 0.73211, 1.2115", \
            "0.035007, 0.04956, 0.072666, 0.11957, 0.17634, 0.27473, 0.44484, 0.73185, 1.2113", \
            "0.036066, 0.050412, 0.073216, 0.11984, 0.17649, 0.27473, 0.44481, 0.7316, 1.211");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01493, 0.015, 0.01513, 0.01532, 0.01544, 0.01554, 0.01562, 0.01569, 0.01574", \
            "0.01481, 0.01488, 0.01501, 0.0152, 0.01532, 0.01542, 0.0155, 0.01556, 0.01562", \
            "0.01474, 0.01481, 0.01494, 0.01513, 0.01525, 0.01535, 0.01543, 0.0155, 0.01555", \
            "0.01467, 0.01474, 0.01486, 0.01505, 0.01518, 0.01531, 0.01539, 0.01545, 0.01551", \
            "0.01472, 0.01478, 0.01489, 0.01506, 0.01519, 0.01536, 0.01541, 0.01547, 0.01553", \
            "0.01513, 0.01518, 0.01527, 0.01542, 0.01554, 0.01568, 0.01582, 0.01598, 0.01608", \
            "0.01633, 0.01634, 0.0164, 0.01653, 0.01664, 0.01676, 0.01687, 0.01717, 0.01725", \
            "0.019, 0.01899, 0.01901, 0.0191, 0.01919, 0.0193, 0.0194, 0.01957, 0.0197");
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
          values ("0.007399, 0.007033, 0.007079, 0.00743, 0.008435, 0.01084, 0.01618");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01248, 0.01217, 0.01223, 0.0126, 0.01361, 0.01601, 0.02135");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.11, 0.11683, 0.137, 0.209, 0.298, 0.454, 0.613");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.134, 0.146, 0.199, 0.26, 0.355, 0.443");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00352417;
      rise_capacitance : 0.00352397;
      fall_capacitance : 0.00352417;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.01578, 0.01548, 0.01543, 0.01563, 0.01637, 0.0183, 0.02271");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02128, 0.02098, 0.02103, 0.02137, 0.0223, 0.02445, 0.02912");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19941, 0.17141, 0.14841, 0.12641, 0.08441, 0.04241", \
            "0.2308, 0.2028, 0.1798, 0.1568, 0.1158, 0.073799", \
            "0.27855, 0.25055, 0.22755, 0.20455, 0.16355, 0.12155", \
            "0.33323, 0.30523, 0.28224, 0.25923, 0.21823, 0.17624", \
            "0.42423, 0.39523, 0.37323, 0.35023, 0.30823, 0.26623", \
            "0.51323, 0.48424, 0.46124, 0.43823, 0.39724, 0.35424");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.22212, 0.18612, 0.14312, 0.096121, 0.016121, -0.064879", \
            "0.24994, 0.21394, 0.17094, 0.12394, 0.043943, -0.036057", \
            "0.29889, 0.26289, 0.21989, 0.17289, 0.092895, 0.011895", \
            "0.35589, 0.31989, 0.2769, 0.22989, 0.1499, 0.068895", \
            "0.45489, 0.41889, 0.37689, 0.32889, 0.24989, 0.16889", \
            "0.5629, 0.52689, 0.48389, 0.43639, 0.35639, 0.2764");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.121, -0.106, -0.094, -0.078, -0.0485, -0.0135", \
            "-0.1525, -0.1375, -0.1255, -0.1095, -0.0795, -0.0445", \
            "-0.1995, -0.1855, -0.1735, -0.1575, -0.1275, -0.0925", \
            "-0.25443, -0.24043, -0.22743, -0.21243, -0.18143, -0.14643", \
            "-0.34443, -0.33043, -0.31743, -0.30243, -0.27243, -0.23643", \
            "-0.43343, -0.41843, -0.40643, -0.39143, -0.36043, -0.32543");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.121, -0.094, -0.061, -0.023, 0.042, 0.1115", \
            "-0.1484, -0.1224, -0.0894, -0.0514, 0.0136, 0.0836", \
            "-0.197, -0.17, -0.137, -0.098997, -0.034497, 0.035003", \
            "-0.252, -0.226, -0.193, -0.155, -0.089997, -0.019997", \
            "-0.349, -0.322, -0.289, -0.251, -0.187, -0.117", \
            "-0.4525, -0.4255, -0.3925, -0.3555, -0.2905, -0.2205");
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
          values ("-0.002546, -0.002546, -0.002546, -0.002546, -0.002546, -0.002545, -0.002544");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002625, 0.002569, 0.002563, 0.00256, 0.002558, 0.002557, 0.002557");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.131, 0.1025, 0.0805, 0.0575, 0.0165, -0.0255", \
            "0.16031, 0.13231, 0.10931, 0.086314, 0.044814, 0.0028138", \
            "0.21006, 0.18206, 0.15806, 0.13406, 0.092056, 0.049056", \
            "0.28406, 0.25406, 0.22706, 0.20006, 0.15606, 0.11206", \
            "0.42906, 0.39706, 0.36606, 0.33406, 0.28306, 0.23506", \
            "0.60806, 0.57406, 0.53806, 0.50206, 0.44406, 0.39206");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.103, -0.081, -0.063, -0.043, -0.024, -0.008, 0.013, 0.03", \
            "-0.117, -0.096, -0.077, -0.058, -0.0385, -0.023, -0.002, 0.016", \
            "-0.13157, -0.11057, -0.091575, -0.071575, -0.052, -0.036575, -0.015, 0.0024248", \
            "-0.1819, -0.1589, -0.1389, -0.1189, -0.099, -0.082897, -0.062, -0.044397", \
            "-0.2494, -0.2259, -0.2039, -0.1819, -0.161, -0.1459, -0.124, -0.1069", \
            "-0.3819, -0.3569, -0.3319, -0.3079, -0.285, -0.2679, -0.246, -0.2284", \
            "-0.5384, -0.5134, -0.4884, -0.4634, -0.44, -0.4224, -0.4, -0.3814");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.094, 0.11083, 0.14, 0.218, 0.308, 0.465, 0.637");
        }
      }
    }
    pin (SCD) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : scan_in;
      capacitance : 0.00352416;
      rise_capacitance : 0.00352398;
      fall_capacitance : 0.00352416;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001799, -0.00181, -0.00182, -0.00183, -0.001837, -0.00184, -0.001838");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002557, 0.002568, 0.002579, 0.00259, 0.002601, 0.002609, 0.002618");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19941, 0.17041, 0.14841, 0.12541, 0.08441, 0.04191", \
            "0.23037, 0.20237, 0.18037, 0.15687, 0.11587, 0.073872", \
            "0.27861, 0.25061, 0.22761, 0.20461, 0.16361, 0.12161", \
            "0.33329, 0.30429, 0.28229, 0.25929, 0.21829, 0.17629", \
            "0.42429, 0.39529, 0.37329, 0.34929, 0.30829, 0.26629", \
            "0.51229, 0.48429, 0.46129, 0.43829, 0.39629, 0.35429");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.22212, 0.18612, 0.14312, 0.096121, 0.016121, -0.064879", \
            "0.24994, 0.21394, 0.17094, 0.12394, 0.043943, -0.037057", \
            "0.29833, 0.26233, 0.22033, 0.17233, 0.093332, 0.012332", \
            "0.35633, 0.31933, 0.27733, 0.22933, 0.15033, 0.069332", \
            "0.45533, 0.41933, 0.37633, 0.32883, 0.24933, 0.16833", \
            "0.56333, 0.52633, 0.48433, 0.43633, 0.35683, 0.27583");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.121, -0.106, -0.0935, -0.0785, -0.0475, -0.0125", \
            "-0.1515, -0.1375, -0.1255, -0.1095, -0.0795, -0.0445", \
            "-0.1995, -0.1855, -0.1735, -0.1575, -0.1275, -0.0925", \
            "-0.25443, -0.24043, -0.22743, -0.21243, -0.18143, -0.14643", \
            "-0.34443, -0.33043, -0.31743, -0.30243, -0.27243, -0.23643", \
            "-0.43343, -0.41843, -0.40643, -0.39093, -0.35993, -0.32493");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.1275, -0.1005, -0.0675, -0.0295, 0.0355, 0.1055", \
            "-0.15471, -0.12871, -0.094706, -0.057706, 0.0082937, 0.078294", \
            "-0.20519, -0.17819, -0.14519, -0.10819, -0.042191, 0.027809", \
            "-0.26419, -0.23819, -0.20519, -0.16719, -0.10219, -0.031191", \
            "-0.36519, -0.33819, -0.30519, -0.26719, -0.20219, -0.13219", \
            "-0.47119, -0.44419, -0.41119, -0.37319, -0.30819, -0.23819");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : scan_enable;
      capacitance : 0.00613;
      rise_capacitance : 0.00613;
      fall_capacitance : 0.00606339;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006596, -0.0008792, -0.0008218, -0.0005599, 0.0001474, 0.001812, 0.00547");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007149, 0.006981, 0.007071, 0.007363, 0.008099, 0.009788, 0.01347");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.20342, 0.17442, 0.15242, 0.12942, 0.088418, 0.045918", \
            "0.2338, 0.2058, 0.1828, 0.1608, 0.1188, 0.0768", \
            "0.27885, 0.25085, 0.22885, 0.20535, 0.16435, 0.12235", \
            "0.33394, 0.30494, 0.28294, 0.25994, 0.21894, 0.17694", \
            "0.42594, 0.39794, 0.37494, 0.35194, 0.31094, 0.26894", \
            "0.52194, 0.49394, 0.47094, 0.44794, 0.40694, 0.36394");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.23548, 0.20748, 0.18448, 0.16248, 0.12148, 0.07848", \
            "0.26792, 0.23992, 0.21792, 0.19442, 0.15342, 0.11142", \
            "0.30593, 0.27693, 0.25493, 0.23193, 0.19093, 0.14893", \
            "0.34647, 0.31847, 0.29547, 0.27347, 0.23147, 0.18947", \
            "0.41347, 0.38447, 0.36247, 0.33947, 0.29847, 0.25647", \
            "0.47647, 0.44847, 0.42547, 0.40247, 0.36147, 0.31947");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.1595, -0.1325, -0.0995, -0.0615, 0.0035, 0.0735", \
            "-0.19203, -0.16603, -0.13303, -0.095034, -0.030034, 0.039966", \
            "-0.23124, -0.20424, -0.17124, -0.13324, -0.068237, 0.0017633", \
            "-0.27524, -0.24924, -0.21624, -0.17824, -0.11324, -0.043237", \
            "-0.35624, -0.33024, -0.29624, -0.25924, -0.19424, -0.12324", \
            "-0.44524, -0.41924, -0.38624, -0.34824, -0.28324, -0.21224");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.133, -0.106, -0.073, -0.035, 0.029, 0.1", \
            "-0.16192, -0.13491, -0.10191, -0.063915, 0.0010854, 0.071085", \
            "-0.20444, -0.17844, -0.14444, -0.10744, -0.04244, 0.02856", \
            "-0.25644, -0.23044, -0.19744, -0.15944, -0.09444, -0.02444", \
            "-0.34744, -0.32044, -0.28744, -0.25044, -0.18544, -0.11494", \
            "-0.44594, -0.41894, -0.38594, -0.34794, -0.28294, -0.21294");
        }
      }
    }
  }
}
