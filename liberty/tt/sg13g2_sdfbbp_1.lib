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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    cell_leakage_power : 660.784;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 584.728;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 628.171;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 586.398;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 629.841;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 580.309;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 623.752;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 613.464;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 672.67;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 621.275;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 703.693;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 729.82;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 622.945;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 705.363;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 731.489;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 616.854;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 699.274;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 725.398;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 640.795;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 676.871;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 661.445;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 644.788;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 703.994;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 580.858;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 624.3;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 608.218;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 667.424;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 593.612;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 652.819;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 672.12;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 708.197;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 692.772;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 617.405;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 699.822;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 725.948;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 635.551;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 671.624;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 656.198;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 620.944;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 657.018;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 641.594;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 647.299;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 616.258;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 648.968;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 617.927;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 642.878;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 611.838;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 619.341;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 674.811;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 674.628;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 691.779;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 695.282;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 676.297;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 693.448;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 696.949;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 670.209;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 687.36;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 690.858;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 646.671;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 750.333;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 667.323;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 650.667;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 706.137;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 643.428;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 612.386;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 614.098;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 669.567;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 599.49;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 654.962;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 677.996;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 781.658;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 698.646;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 670.758;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 687.908;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 691.412;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 641.427;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 745.089;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 662.077;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 626.822;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 730.482;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 647.474;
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.27942, 0.290229, 0.30798, 0.345577, 0.388801, 0.45997, 0.578927, 0.777076, 1.10727", \
            "0.313117, 0.323944, 0.341746, 0.379536, 0.42282, 0.493982, 0.612941, 0.811092, 1.14129", \
            "0.339266, 0.350091, 0.367897, 0.405683, 0.449235, 0.520852, 0.639771, 0.837935, 1.16819", \
            "0.377019, 0.387845, 0.405637, 0.443402, 0.486928, 0.558578, 0.679215, 0.877284, 1.2075", \
            "0.428634, 0.43946, 0.45725, 0.494996, 0.538454, 0.609872, 0.728825, 0.92676, 1.25438", \
            "0.49655, 0.507378, 0.525179, 0.562926, 0.606352, 0.677771, 0.79666, 0.997083, 1.31755", \
            "0.584678, 0.595508, 0.613315, 0.651037, 0.694505, 0.76597, 0.885438, 1.08329, 1.41156");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0196222, 0.0289866, 0.0506181, 0.102893, 0.164886, 0.267775, 0.44029, 0.727975, 1.20752", \
            "0.0196247, 0.029005, 0.0506762, 0.102984, 0.164945, 0.26779, 0.440295, 0.727982, 1.20752", \
            "0.0196156, 0.0290143, 0.0506767, 0.102942, 0.165024, 0.267917, 0.440386, 0.728034, 1.20753", \
            "0.0196264, 0.0290119, 0.0506576, 0.102969, 0.164919, 0.267942, 0.440489, 0.728084, 1.20761", \
            "0.0196184, 0.0290174, 0.0506566, 0.102978, 0.165012, 0.26792, 0.440589, 0.728252, 1.20766", \
            "0.0196165, 0.0290132, 0.050672, 0.102935, 0.164999, 0.268009, 0.440488, 0.728521, 1.20789", \
            "0.0196199, 0.0290081, 0.0506749, 0.102986, 0.165033, 0.267981, 0.440569, 0.72843, 1.20768");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.234789, 0.244497, 0.259845, 0.290438, 0.324972, 0.381673, 0.47639, 0.634128, 0.896962", \
            "0.266975, 0.276695, 0.292071, 0.322784, 0.357315, 0.414007, 0.508725, 0.666462, 0.929292", \
            "0.29282, 0.302541, 0.317922, 0.348648, 0.383406, 0.440338, 0.535055, 0.692781, 0.955613", \
            "0.331708, 0.341429, 0.356808, 0.387502, 0.422238, 0.479436, 0.574882, 0.732545, 0.995416", \
            "0.387557, 0.397278, 0.412659, 0.443364, 0.47809, 0.53524, 0.63053, 0.788324, 1.05169", \
            "0.464911, 0.474632, 0.490011, 0.520702, 0.555388, 0.612443, 0.70785, 0.866535, 1.12841", \
            "0.569036, 0.578765, 0.594142, 0.624818, 0.659498, 0.716565, 0.811552, 0.970698, 1.23257");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0161977, 0.0241689, 0.0405076, 0.0788324, 0.124568, 0.200866, 0.328975, 0.54264, 0.898792", \
            "0.0161857, 0.0241877, 0.0405623, 0.0788883, 0.124665, 0.200927, 0.328993, 0.542657, 0.898793", \
            "0.0161895, 0.0241961, 0.0405518, 0.0789474, 0.124608, 0.201074, 0.329071, 0.542703, 0.898837", \
            "0.0162009, 0.0241682, 0.0405696, 0.0789388, 0.124748, 0.20108, 0.329309, 0.542854, 0.898969", \
            "0.0161986, 0.0242005, 0.0405913, 0.0789434, 0.124694, 0.20098, 0.32932, 0.543518, 0.899437", \
            "0.0162082, 0.0241978, 0.0405845, 0.0789469, 0.124754, 0.201165, 0.329318, 0.543051, 0.899319", \
            "0.016286, 0.0242402, 0.0406125, 0.0789731, 0.124709, 0.201054, 0.329146, 0.543023, 0.89994");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0106164, 0.010718, 0.0108623, 0.0110323, 0.0111265, 0.0111996, 0.0112548, 0.0112936, 0.0113234", \
            "0.0106392, 0.0107416, 0.0108881, 0.0110669, 0.0111645, 0.0112376, 0.0112918, 0.0113317, 0.0113616", \
            "0.0106508, 0.0107522, 0.0108988, 0.0110745, 0.011177, 0.0112637, 0.0113175, 0.0113576, 0.0113926", \
            "0.0106556, 0.010757, 0.0109026, 0.0110774, 0.0111789, 0.0112825, 0.0113623, 0.0113998, 0.0114293", \
            "0.0106522, 0.0107526, 0.0108982, 0.011072, 0.0111776, 0.0112813, 0.0114081, 0.0114446, 0.0114339", \
            "0.0106447, 0.0107441, 0.0108878, 0.0110597, 0.0111613, 0.0112613, 0.0113734, 0.0113843, 0.0113847", \
            "0.0106393, 0.0107378, 0.0108805, 0.0110496, 0.0111475, 0.0112438, 0.0113756, 0.0115196, 0.0117228");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00978879, 0.00995686, 0.0101461, 0.0103121, 0.0103857, 0.0104397, 0.0104801, 0.010511, 0.010536", \
            "0.00973245, 0.00990092, 0.0100934, 0.0102716, 0.0103498, 0.0104035, 0.0104436, 0.0104747, 0.0104999", \
            "0.00969421, 0.00986248, 0.0100542, 0.0102309, 0.0103277, 0.0104065, 0.0104466, 0.0104776, 0.0105023", \
            "0.00965282, 0.00982049, 0.0100112, 0.0101848, 0.0102734, 0.0103626, 0.0105529, 0.0105851, 0.0106129", \
            "0.00961995, 0.00978672, 0.00997616, 0.0101476, 0.0102349, 0.01032, 0.0104977, 0.0104271, 0.0109953", \
            "0.0096216, 0.00978678, 0.00997422, 0.0101427, 0.010226, 0.0103037, 0.0104731, 0.0109413, 0.0113207", \
            "0.0097095, 0.00987188, 0.0100562, 0.0102231, 0.0103031, 0.0103773, 0.0105256, 0.0106259, 0.0109408");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "SET_B";
        sdf_cond : "SET_B == 1'b1";
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.189264, 0.199044, 0.214446, 0.245078, 0.279631, 0.336387, 0.431196, 0.588993, 0.851902", \
            "0.222408, 0.232196, 0.247626, 0.27833, 0.312906, 0.36965, 0.464449, 0.62224, 0.885149", \
            "0.252231, 0.262022, 0.277456, 0.308183, 0.342872, 0.399802, 0.494609, 0.652392, 0.915289", \
            "0.297247, 0.307045, 0.322484, 0.353203, 0.387912, 0.444936, 0.540476, 0.698204, 0.961106", \
            "0.358559, 0.36837, 0.38381, 0.41454, 0.44925, 0.506457, 0.60168, 0.759626, 1.02466", \
            "0.438739, 0.448589, 0.464058, 0.494804, 0.5295, 0.586633, 0.68212, 0.839853, 1.10342", \
            "0.539375, 0.549349, 0.564891, 0.59566, 0.630354, 0.687386, 0.782724, 0.940969, 1.2043");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0164253, 0.0243766, 0.0406838, 0.0789383, 0.124685, 0.201008, 0.329105, 0.542719, 0.898804", \
            "0.0164428, 0.0244139, 0.0407569, 0.079059, 0.124749, 0.201037, 0.329144, 0.542741, 0.898817", \
            "0.0164415, 0.0243941, 0.0407551, 0.0790488, 0.124836, 0.201202, 0.329146, 0.542743, 0.898852", \
            "0.0164805, 0.0244364, 0.0407805, 0.0790545, 0.124868, 0.201226, 0.329324, 0.542846, 0.898976", \
            "0.0165908, 0.0245136, 0.0408053, 0.0790939, 0.124882, 0.201258, 0.329599, 0.543212, 0.899186", \
            "0.0168509, 0.0247157, 0.0409647, 0.0791158, 0.124841, 0.201142, 0.329372, 0.543419, 0.900017", \
            "0.0175546, 0.0252712, 0.0412767, 0.0792821, 0.124904, 0.20125, 0.329594, 0.543078, 0.899658");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "SET_B";
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0110285, 0.0111956, 0.0113862, 0.0115564, 0.0116347, 0.011696, 0.0117469, 0.0117918, 0.0118345", \
            "0.0109958, 0.0111629, 0.0113548, 0.0115313, 0.0116124, 0.0116724, 0.0117218, 0.0117658, 0.0118073", \
            "0.0109707, 0.0111372, 0.0113278, 0.0115007, 0.0115837, 0.0116465, 0.0116939, 0.0117357, 0.0117755", \
            "0.0109324, 0.0110966, 0.0112853, 0.0114582, 0.0115451, 0.0116283, 0.0116728, 0.0117121, 0.0117501", \
            "0.0108978, 0.0110576, 0.011243, 0.0114141, 0.0115001, 0.0115843, 0.0116524, 0.0117519, 0.0120363", \
            "0.0108852, 0.0110363, 0.011216, 0.011387, 0.0114726, 0.0115483, 0.0116868, 0.011828, 0.0124218", \
            "0.0109392, 0.0110735, 0.0112435, 0.0114157, 0.0115043, 0.0115843, 0.0116552, 0.0117964, 0.0124545");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.117005, 0.127222, 0.144859, 0.182479, 0.225725, 0.296903, 0.415886, 0.614088, 0.944365", \
            "0.15012, 0.16035, 0.178008, 0.215667, 0.258945, 0.330113, 0.449088, 0.64728, 0.977556", \
            "0.182109, 0.19233, 0.209959, 0.247665, 0.291074, 0.362295, 0.481255, 0.679479, 1.00975", \
            "0.233809, 0.244238, 0.261881, 0.299532, 0.342891, 0.41394, 0.532586, 0.730824, 1.06109", \
            "0.304926, 0.31599, 0.333786, 0.371381, 0.41468, 0.485832, 0.604563, 0.802421, 1.13252", \
            "0.397086, 0.409526, 0.427859, 0.465407, 0.508599, 0.579868, 0.698561, 0.896465, 1.2258", \
            "0.51171, 0.526284, 0.545994, 0.583555, 0.626634, 0.697688, 0.816484, 1.01421, 1.34435");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0167359, 0.0270032, 0.0496265, 0.102536, 0.164707, 0.26771, 0.440266, 0.72797, 1.20752", \
            "0.0167434, 0.0270319, 0.0496834, 0.102621, 0.164786, 0.267757, 0.440295, 0.727984, 1.20752", \
            "0.0168375, 0.0270889, 0.0496781, 0.102563, 0.164769, 0.267853, 0.440364, 0.728029, 1.20753", \
            "0.0181356, 0.0279258, 0.0500672, 0.102731, 0.16489, 0.267783, 0.4405, 0.728183, 1.20764", \
            "0.0209745, 0.0299251, 0.0510792, 0.103087, 0.165049, 0.267991, 0.440367, 0.728537, 1.20801", \
            "0.0258524, 0.0339366, 0.0532824, 0.103848, 0.165422, 0.268097, 0.440676, 0.72831, 1.20808", \
            "0.0326409, 0.040383, 0.0574765, 0.105442, 0.166068, 0.268412, 0.440667, 0.728525, 1.20812");
        }
      }
      internal_power () {
        related_pin : "SET_B";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0146943, 0.0148404, 0.0150166, 0.0151933, 0.0152801, 0.0153499, 0.0154089, 0.015462, 0.0155144", \
            "0.0144413, 0.0145863, 0.0147622, 0.0149465, 0.0150367, 0.0151055, 0.0151644, 0.0152176, 0.015269", \
            "0.0143579, 0.0144942, 0.0146611, 0.0148374, 0.0149361, 0.0150194, 0.0150819, 0.0151372, 0.0151896", \
            "0.0144555, 0.0145685, 0.0147185, 0.0148938, 0.0149995, 0.0151025, 0.0152345, 0.0152898, 0.0153415", \
            "0.0150945, 0.0151755, 0.0153025, 0.0154688, 0.0155756, 0.0156826, 0.0158045, 0.0159245, 0.0159723", \
            "0.0168562, 0.0168992, 0.0169942, 0.0171416, 0.0172465, 0.0173537, 0.0174669, 0.0175864, 0.0178734", \
            "0.0207283, 0.0207284, 0.0207875, 0.0209061, 0.0210023, 0.0211059, 0.0212117, 0.0213293, 0.0214721");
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.192332, 0.207564, 0.230244, 0.271456, 0.315631, 0.387094, 0.506178, 0.7044, 1.03464", \
            "0.224517, 0.239759, 0.262458, 0.303742, 0.347919, 0.419369, 0.538445, 0.736659, 1.0669", \
            "0.25036, 0.265602, 0.288307, 0.329617, 0.373935, 0.445566, 0.564615, 0.762825, 1.09306", \
            "0.289232, 0.304481, 0.327185, 0.368474, 0.412779, 0.484461, 0.603918, 0.802077, 1.1323", \
            "0.345061, 0.360319, 0.38302, 0.424306, 0.468593, 0.540307, 0.659689, 0.858569, 1.18784", \
            "0.422315, 0.437619, 0.460339, 0.501611, 0.54589, 0.617578, 0.736711, 0.935208, 1.2644", \
            "0.526122, 0.541581, 0.564396, 0.605704, 0.649974, 0.721579, 0.840777, 1.03885, 1.36693");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0250624, 0.0373018, 0.0592395, 0.108546, 0.168225, 0.269427, 0.441282, 0.728876, 1.20841", \
            "0.0250727, 0.0373169, 0.0593147, 0.108681, 0.168321, 0.269473, 0.441303, 0.728884, 1.20841", \
            "0.0250779, 0.0373205, 0.0593143, 0.108666, 0.168363, 0.269504, 0.441314, 0.728906, 1.20843", \
            "0.0250871, 0.0373375, 0.0593395, 0.108619, 0.168358, 0.269532, 0.441602, 0.729011, 1.20848", \
            "0.0251521, 0.0373949, 0.0593696, 0.108705, 0.168338, 0.26962, 0.441338, 0.729495, 1.20886", \
            "0.0253563, 0.0375575, 0.0594277, 0.108775, 0.168379, 0.269686, 0.441603, 0.728973, 1.20933", \
            "0.0258973, 0.0380337, 0.0598255, 0.108887, 0.168528, 0.269596, 0.441663, 0.729407, 1.20899");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.230107, 0.247789, 0.272595, 0.312756, 0.351325, 0.410109, 0.505571, 0.663548, 0.926503", \
            "0.263805, 0.281498, 0.306335, 0.346659, 0.385282, 0.444062, 0.53952, 0.697497, 0.960456", \
            "0.289952, 0.307646, 0.332484, 0.37278, 0.411636, 0.470772, 0.566244, 0.724223, 0.987245", \
            "0.327707, 0.3454, 0.370233, 0.410509, 0.449317, 0.508687, 0.605863, 0.763796, 1.02681", \
            "0.379324, 0.397012, 0.421846, 0.462112, 0.500866, 0.559984, 0.656023, 0.81342, 1.07371", \
            "0.447239, 0.464931, 0.489761, 0.530025, 0.568773, 0.627896, 0.723917, 0.884654, 1.13729", \
            "0.535354, 0.553053, 0.577891, 0.618165, 0.656905, 0.716068, 0.812229, 0.969667, 1.23024");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0303167, 0.0421957, 0.0606066, 0.0963191, 0.137678, 0.209051, 0.33357, 0.54558, 0.90132", \
            "0.0303164, 0.0422045, 0.060655, 0.0964409, 0.137783, 0.209149, 0.333589, 0.545596, 0.901327", \
            "0.030316, 0.0422138, 0.0606533, 0.0964925, 0.137825, 0.209326, 0.333613, 0.545597, 0.901365", \
            "0.0303114, 0.04221, 0.0606524, 0.0964912, 0.137977, 0.209485, 0.333882, 0.545705, 0.901486", \
            "0.0303092, 0.042208, 0.0606516, 0.0964008, 0.137841, 0.209507, 0.334076, 0.545958, 0.901595", \
            "0.0303168, 0.042209, 0.060668, 0.0965024, 0.137851, 0.209416, 0.334114, 0.546315, 0.902029", \
            "0.0303357, 0.042219, 0.0606865, 0.0964431, 0.137854, 0.209444, 0.334097, 0.5464, 0.902354");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00978879, 0.0098771, 0.0100167, 0.0101958, 0.0102971, 0.0103763, 0.0104334, 0.0104741, 0.0105052", \
            "0.00973245, 0.00982126, 0.0099637, 0.0101568, 0.0102651, 0.0103444, 0.0104005, 0.0104414, 0.0104726", \
            "0.00969421, 0.00978252, 0.00992416, 0.0101163, 0.0102477, 0.0103616, 0.0104183, 0.0104594, 0.010489", \
            "0.00965282, 0.00974004, 0.00988019, 0.0100663, 0.0101848, 0.0102653, 0.0104415, 0.0104817, 0.0105126", \
            "0.00961995, 0.00970488, 0.00984014, 0.0100233, 0.0101428, 0.0102414, 0.0104066, 0.0104663, 0.0108085", \
            "0.0096216, 0.00970095, 0.00982946, 0.0100037, 0.0101124, 0.0102601, 0.0104066, 0.0106208, 0.0109373", \
            "0.0097095, 0.00977999, 0.00989659, 0.0100581, 0.0101709, 0.0102571, 0.0104052, 0.0105985, 0.0105397");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0106164, 0.0106779, 0.0108222, 0.0110099, 0.0111107, 0.0111897, 0.0112481, 0.0112907, 0.0113223", \
            "0.0106392, 0.0107006, 0.010849, 0.0110485, 0.0111536, 0.0112317, 0.01129, 0.0113328, 0.0113653", \
            "0.0106508, 0.0107122, 0.0108586, 0.0110551, 0.0111701, 0.0112687, 0.0113267, 0.0113695, 0.0114072", \
            "0.0106556, 0.010717, 0.0108635, 0.0110589, 0.0111749, 0.0112764, 0.0114474, 0.0114946, 0.0115324", \
            "0.0106522, 0.0107126, 0.010858, 0.0110535, 0.0111675, 0.011272, 0.0114428, 0.0117617, 0.0114753", \
            "0.0106447, 0.0107041, 0.0108485, 0.011041, 0.011158, 0.0112715, 0.0113814, 0.0117593, 0.0115695", \
            "0.0106393, 0.0106977, 0.0108411, 0.0110306, 0.0111397, 0.0112412, 0.0115162, 0.0115301, 0.0115365");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "SET_B";
        sdf_cond : "SET_B == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.146314, 0.161748, 0.185152, 0.228035, 0.274169, 0.348264, 0.468432, 0.666771, 0.997071", \
            "0.179458, 0.194898, 0.218309, 0.26123, 0.307368, 0.381444, 0.501612, 0.69995, 1.03025", \
            "0.209286, 0.22472, 0.24812, 0.291043, 0.337276, 0.411432, 0.531618, 0.729933, 1.06023", \
            "0.25409, 0.269619, 0.293079, 0.336039, 0.382276, 0.456564, 0.57691, 0.775276, 1.10556", \
            "0.314922, 0.330684, 0.354294, 0.397332, 0.443597, 0.517868, 0.638172, 0.836741, 1.16662", \
            "0.39378, 0.410215, 0.434292, 0.477571, 0.523874, 0.59805, 0.71823, 0.916356, 1.24576", \
            "0.491074, 0.509228, 0.534632, 0.578659, 0.625107, 0.699165, 0.819323, 1.01738, 1.34713");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0252565, 0.0379904, 0.0610714, 0.11262, 0.173868, 0.274648, 0.444491, 0.729301, 1.20782", \
            "0.0252691, 0.0380093, 0.0611046, 0.112738, 0.173929, 0.274673, 0.444512, 0.729319, 1.20783", \
            "0.0252891, 0.0380089, 0.0611328, 0.112731, 0.174023, 0.274809, 0.444568, 0.729349, 1.20786", \
            "0.0256891, 0.0383756, 0.0613827, 0.112866, 0.174058, 0.274881, 0.44471, 0.729529, 1.20794", \
            "0.02657, 0.0391139, 0.0619209, 0.113143, 0.174058, 0.27488, 0.444703, 0.729707, 1.20823", \
            "0.0287351, 0.0410268, 0.0632683, 0.113837, 0.174409, 0.274895, 0.444535, 0.729394, 1.20834", \
            "0.0334217, 0.0455628, 0.0667616, 0.115737, 0.175307, 0.275151, 0.444449, 0.729433, 1.2083");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "SET_B";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0110285, 0.011128, 0.0112743, 0.0114554, 0.0115577, 0.0116429, 0.0117131, 0.0117708, 0.0118209", \
            "0.0109958, 0.011095, 0.0112416, 0.0114307, 0.011538, 0.0116224, 0.0116905, 0.0117475, 0.0117968", \
            "0.0109707, 0.0110667, 0.011208, 0.0113891, 0.0114996, 0.0115975, 0.0116683, 0.0117254, 0.011775", \
            "0.0109324, 0.0110178, 0.0111476, 0.0113237, 0.0114452, 0.0115887, 0.011719, 0.0117712, 0.0118171", \
            "0.0108978, 0.0109652, 0.0110761, 0.0112343, 0.0113438, 0.0114464, 0.0116425, 0.0117703, 0.0118445", \
            "0.0108852, 0.0109241, 0.011008, 0.0111453, 0.0112549, 0.0113496, 0.0114401, 0.0117724, 0.0119428", \
            "0.0109392, 0.010935, 0.0109796, 0.011085, 0.0111799, 0.011275, 0.011374, 0.0114933, 0.0116805");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0776653, 0.0908521, 0.110616, 0.146094, 0.183362, 0.241202, 0.335935, 0.493645, 0.75651", \
            "0.110952, 0.123963, 0.143636, 0.179169, 0.216461, 0.274323, 0.369085, 0.526815, 0.7897", \
            "0.142257, 0.155656, 0.175443, 0.211036, 0.248301, 0.306134, 0.400921, 0.558673, 0.821571", \
            "0.188522, 0.204464, 0.226646, 0.263877, 0.301205, 0.358944, 0.453817, 0.611492, 0.874388", \
            "0.25038, 0.270417, 0.297183, 0.338512, 0.376491, 0.434204, 0.529005, 0.686772, 0.948939", \
            "0.329411, 0.354925, 0.388886, 0.437358, 0.476142, 0.533554, 0.628052, 0.785437, 1.0471", \
            "0.427812, 0.459662, 0.502718, 0.560201, 0.599699, 0.656644, 0.750704, 0.907103, 1.16926");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0199834, 0.0302604, 0.0484323, 0.0869626, 0.130526, 0.203661, 0.328793, 0.541255, 0.897315", \
            "0.0200205, 0.03037, 0.0485864, 0.087104, 0.130543, 0.203639, 0.328802, 0.54127, 0.89733", \
            "0.0220955, 0.0316999, 0.049174, 0.0871625, 0.130625, 0.203716, 0.328812, 0.541315, 0.897353", \
            "0.0286549, 0.0385133, 0.0551154, 0.0902944, 0.13182, 0.20386, 0.329006, 0.54145, 0.89749", \
            "0.0391101, 0.050386, 0.067055, 0.0982632, 0.136288, 0.205531, 0.329795, 0.542243, 0.89805", \
            "0.0542015, 0.0683335, 0.0868984, 0.111756, 0.143591, 0.208076, 0.330651, 0.542553, 0.898826", \
            "0.0750279, 0.0926624, 0.113977, 0.129858, 0.15312, 0.210949, 0.331337, 0.54338, 0.899831");
        }
      }
      internal_power () {
        related_pin : "SET_B";
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0146943, 0.0148853, 0.0150975, 0.0152798, 0.0153632, 0.0154318, 0.0154919, 0.0155476, 0.0156015", \
            "0.0144413, 0.0145872, 0.0147701, 0.014973, 0.0150807, 0.0151664, 0.0152384, 0.0153032, 0.015362", \
            "0.0143579, 0.0144561, 0.014604, 0.0147909, 0.0149041, 0.0150022, 0.0150868, 0.0151596, 0.0152254", \
            "0.0144555, 0.0144895, 0.0145853, 0.0147513, 0.0148775, 0.0150442, 0.0153203, 0.015403, 0.015476", \
            "0.0150945, 0.0150295, 0.0150453, 0.0151473, 0.0152505, 0.0153992, 0.015571, 0.0160224, 0.015751", \
            "0.0168562, 0.0166271, 0.016512, 0.0165059, 0.0165601, 0.0166679, 0.0167617, 0.0172112, 0.0175402", \
            "0.0207283, 0.0202503, 0.0199141, 0.0197271, 0.0196903, 0.0197172, 0.0197921, 0.0199536, 0.0205159");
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
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00768265, 0.00730911, 0.00736299, 0.00772856, 0.00875591, 0.0111858, 0.0165637");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0119507, 0.0116581, 0.0117273, 0.012097, 0.0131173, 0.0155303, 0.0208879");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.105, 0.167, 0.259, 0.358");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.127, 0.861856, 2.1064, 4.18007");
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
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00962442, 0.00946489, 0.00940656, 0.00945312, 0.00978554, 0.010733, 0.0129859");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0115856, 0.0114212, 0.0113805, 0.0114544, 0.0118143, 0.0127856, 0.015053");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.1285, 0.052, 0.017, -0.021", \
            "0.289, 0.204, 0.165, 0.127", \
            "0.423, 0.331, 0.289, 0.248", \
            "0.565, 0.471, 0.428, 0.386");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.169352, 0.0343516, -0.0526484, -0.131648", \
            "0.323352, 0.189352, 0.102352, 0.0203516", \
            "0.449352, 0.318352, 0.231352, 0.148352", \
            "0.578352, 0.449352, 0.364352, 0.281352");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.089, -0.035, -0.001, 0.0365", \
            "-0.2445, -0.1835, -0.1485, -0.1105", \
            "-0.3645, -0.3045, -0.2695, -0.2315", \
            "-0.4885, -0.4365, -0.4045, -0.3665");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.099, 0.018, 0.094, 0.172", \
            "-0.251, -0.136, -0.057, 0.024", \
            "-0.3675, -0.2585, -0.1815, -0.0995", \
            "-0.4815, -0.3805, -0.3075, -0.2295");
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
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00331392, 0.00314344, 0.00314847, 0.00328212, 0.00370565, 0.00476952, 0.00722252");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00589135, 0.00573387, 0.0057277, 0.00585158, 0.00626815, 0.00732664, 0.00977297");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.073, -0.044, -0.1165, -0.1915", \
            "0.2225, 0.1015, 0.0275, -0.0485", \
            "0.3335, 0.2085, 0.1315, 0.0525", \
            "0.453, 0.323, 0.242, 0.161");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.0415, 0.0655, 0.1365, 0.2115", \
            "-0.1875, -0.0775, -0.0065, 0.0685", \
            "-0.2905, -0.1775, -0.1055, -0.0305", \
            "-0.3975, -0.2835, -0.2095, -0.1325");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.148, 0.254, 0.383, 0.5");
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
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001176, -0.00118763, -0.00119215, -0.00119611, -0.00119842, -0.00119845, -0.00119531");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00128635, 0.00127013, 0.0012723, 0.00127574, 0.00127963, 0.0012837, 0.00128834");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.156, 0.079, 0.0435, 0.0065", \
            "0.3215, 0.2405, 0.2035, 0.1655", \
            "0.4745, 0.3885, 0.3495, 0.3105", \
            "0.6455, 0.5565, 0.5165, 0.4765");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.205422, 0.0714219, -0.0145781, -0.0935781", \
            "0.350422, 0.216422, 0.130422, 0.0509219", \
            "0.479922, 0.347922, 0.261922, 0.180922", \
            "0.617922, 0.486922, 0.403922, 0.322922");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.116, -0.061, -0.028, 0.009", \
            "-0.278, -0.221, -0.187, -0.15", \
            "-0.4225, -0.3655, -0.3315, -0.2935", \
            "-0.5785, -0.5275, -0.4955, -0.4585");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.133, -0.018, 0.0565, 0.1335", \
            "-0.2755, -0.1635, -0.088, -0.01", \
            "-0.396, -0.29, -0.217, -0.139", \
            "-0.5215, -0.4215, -0.3525, -0.2775");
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
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00046177, -0.000609805, -0.000556631, -0.00035108, 0.000185831, 0.00142927, 0.0041361");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00512374, 0.0050538, 0.00513328, 0.00536195, 0.005916, 0.00716905, 0.0098777");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.138, 0.061, 0.026, -0.011", \
            "0.308, 0.224, 0.1845, 0.1465", \
            "0.4555, 0.3645, 0.3225, 0.2825", \
            "0.6145, 0.5205, 0.4785, 0.4365");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.160668, 0.084168, 0.048168, 0.011168", \
            "0.266168, 0.189168, 0.153168, 0.115168", \
            "0.329168, 0.252168, 0.216168, 0.178168", \
            "0.391168, 0.313168, 0.277168, 0.240168");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.137, -0.021, 0.055, 0.132", \
            "-0.243, -0.127, -0.051, 0.026", \
            "-0.317, -0.201, -0.126, -0.049", \
            "-0.403, -0.288, -0.212, -0.135");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.102, 0.016, 0.0915, 0.1685", \
            "-0.2345, -0.1195, -0.042, 0.038", \
            "-0.337, -0.227, -0.151, -0.07", \
            "-0.439, -0.336, -0.264, -0.186");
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
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00377427, -0.00377424, -0.00377412, -0.00377397, -0.00377358, -0.003773, -0.00377164");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00384169, 0.00379481, 0.00379033, 0.00378758, 0.00378607, 0.00378565, 0.00378631");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.0325, -0.1095, -0.2075, -0.3005", \
            "0.1735, 0.0275, -0.0705, -0.1685", \
            "0.4815, 0.2515, 0.113, 0.001", \
            "1.10431, 0.765309, 0.552309, 0.354309");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.028, 0.158, 0.242, 0.328", \
            "-0.063, 0.065, 0.148, 0.2325", \
            "-0.1215, 0.0055, 0.0875, 0.1715", \
            "-0.1965, -0.0695, 0.0125, 0.0955");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.093, 0.29, 0.411, 0.526");
        }
      }
    }
  }
}
