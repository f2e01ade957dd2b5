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
  cell (sg13g2_sdfrbpq_1) {
    area : 63.504;
    cell_leakage_power : 579.589;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 585.731;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q";
      value : 575.759;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q";
      value : 579.337;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q";
      value : 565.022;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 580.346;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 630.888;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 570.374;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 620.915;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q";
      value : 573.951;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q";
      value : 624.494;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 670.8;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
      value : 585.848;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q";
      value : 575.707;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q";
      value : 569.367;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q";
      value : 546.485;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q";
      value : 536.492;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 681.478;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 596.531;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q";
      value : 563.978;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&Q";
      value : 614.521;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q";
      value : 652.256;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&Q";
      value : 567.308;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!Q";
      value : 642.265;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&Q";
      value : 557.318;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 559.689;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q";
      value : 549.72;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q";
      value : 553.296;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q";
      value : 538.981;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 559.254;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 588.708;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 549.285;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 578.736;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q";
      value : 552.86;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&Q";
      value : 582.314;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 614.413;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&Q";
      value : 579.075;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q";
      value : 549.663;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q";
      value : 543.325;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q";
      value : 520.44;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!Q";
      value : 510.45;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 625.093;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 589.754;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!Q";
      value : 542.89;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&Q";
      value : 572.342;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!Q";
      value : 595.871;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&Q";
      value : 560.533;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!Q";
      value : 585.878;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&Q";
      value : 550.54;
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
          values ("0.16184, 0.17645, 0.19778, 0.23762, 0.28142, 0.35288, 0.47203, 0.67032, 1.0007", \
            "0.17861, 0.19323, 0.21458, 0.25446, 0.29824, 0.3697, 0.48884, 0.68714, 1.0175", \
            "0.19469, 0.20931, 0.23066, 0.27058, 0.31438, 0.38582, 0.50496, 0.70325, 1.0336", \
            "0.22106, 0.23568, 0.25704, 0.29699, 0.34095, 0.41253, 0.53169, 0.72998, 1.0603", \
            "0.25988, 0.27451, 0.29586, 0.33581, 0.37977, 0.4516, 0.57103, 0.76943, 1.0997", \
            "0.31374, 0.3284, 0.34977, 0.38972, 0.43367, 0.50549, 0.62524, 0.82234, 1.152", \
            "0.38511, 0.39988, 0.42131, 0.46128, 0.50522, 0.57693, 0.69632, 0.8945, 1.2305", \
            "0.47881, 0.49366, 0.51514, 0.55512, 0.59907, 0.67081, 0.79014, 0.98862, 1.3217");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026267, 0.037414, 0.058516, 0.1084, 0.16905, 0.27123, 0.44354, 0.73119, 1.2107", \
            "0.026287, 0.037432, 0.05855, 0.10845, 0.16908, 0.27124, 0.44355, 0.73119, 1.2107", \
            "0.026287, 0.037437, 0.05859, 0.10846, 0.16914, 0.27127, 0.44356, 0.7312, 1.2107", \
            "0.026303, 0.037447, 0.058602, 0.10854, 0.16918, 0.27137, 0.44363, 0.73124, 1.2107", \
            "0.026357, 0.037475, 0.058628, 0.10855, 0.16919, 0.27138, 0.44383, 0.73141, 1.2108", \
            "0.026537, 0.037634, 0.058697, 0.10858, 0.16922, 0.27136, 0.44378, 0.73156, 1.2109", \
            "0.026966, 0.037981, 0.058927, 0.10871, 0.1693, 0.27128, 0.44361, 0.7316, 1.211", \
            "0.027261, 0.038277, 0.059205, 0.10883, 0.16935, 0.27146, 0.44393, 0.73137, 1.2114");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16784, 0.18099, 0.19967, 0.23301, 0.26849, 0.32567, 0.42066, 0.57861, 0.84162", \
            "0.18491, 0.19808, 0.21681, 0.2502, 0.28567, 0.34284, 0.43784, 0.59578, 0.8588", \
            "0.20125, 0.21441, 0.23315, 0.26667, 0.30216, 0.35933, 0.45432, 0.61226, 0.87528", \
            "0.22734, 0.24051, 0.25924, 0.29272, 0.32839, 0.38584, 0.48082, 0.63876, 0.90173", \
            "0.26515, 0.27833, 0.29706, 0.33057, 0.36632, 0.4242, 0.52134, 0.67924, 0.94221", \
            "0.31686, 0.33004, 0.34876, 0.38224, 0.41795, 0.47577, 0.57156, 0.73164, 0.99267", \
            "0.3847, 0.39788, 0.41659, 0.45004, 0.48573, 0.54351, 0.63879, 0.79853, 1.0633", \
            "0.4724, 0.48558, 0.50427, 0.53769, 0.57333, 0.63077, 0.72692, 0.88685, 1.1396");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02387, 0.032542, 0.048622, 0.085318, 0.12964, 0.20481, 0.33235, 0.54586, 0.90198", \
            "0.023861, 0.032554, 0.048686, 0.085345, 0.12968, 0.20482, 0.33237, 0.54587, 0.90198", \
            "0.023865, 0.03255, 0.048671, 0.085417, 0.12975, 0.20482, 0.33239, 0.54589, 0.90199", \
            "0.023875, 0.03255, 0.048675, 0.085452, 0.12971, 0.20495, 0.33244, 0.54591, 0.90202", \
            "0.023875, 0.032566, 0.048654, 0.085462, 0.12988, 0.20508, 0.3327, 0.54608, 0.90207", \
            "0.023886, 0.032575, 0.048658, 0.085422, 0.12986, 0.20507, 0.33276, 0.54657, 0.90261", \
            "0.023888, 0.032562, 0.048704, 0.085454, 0.12979, 0.20496, 0.3328, 0.5464, 0.90278", \
            "0.023872, 0.032546, 0.048671, 0.085391, 0.12973, 0.20505, 0.33274, 0.5466, 0.9033");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009811, 0.009892, 0.01003, 0.01019, 0.01027, 0.01034, 0.01038, 0.0104, 0.01042", \
            "0.009759, 0.00984, 0.009979, 0.01015, 0.01023, 0.01029, 0.01033, 0.01036, 0.01038", \
            "0.009706, 0.009786, 0.009923, 0.01009, 0.01018, 0.01024, 0.01028, 0.0103, 0.01032", \
            "0.009647, 0.009726, 0.009861, 0.01003, 0.01012, 0.01019, 0.01023, 0.01026, 0.01028", \
            "0.009605, 0.009682, 0.009813, 0.009977, 0.01007, 0.01015, 0.0102, 0.01023, 0.01025", \
            "0.009612, 0.009684, 0.009809, 0.009968, 0.01006, 0.01013, 0.01023, 0.01025, 0.01026", \
            "0.009725, 0.009793, 0.009912, 0.01006, 0.01015, 0.01022, 0.01029, 0.01037, 0.01086", \
            "0.01009, 0.01015, 0.01026, 0.01041, 0.01049, 0.01056, 0.01062, 0.01069, 0.01081");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01032, 0.01044, 0.01063, 0.01081, 0.01088, 0.01094, 0.01098, 0.01101, 0.01103", \
            "0.01033, 0.01046, 0.01065, 0.01083, 0.01091, 0.01096, 0.011, 0.01103, 0.01105", \
            "0.01038, 0.01051, 0.01069, 0.01088, 0.01096, 0.01101, 0.01105, 0.01108, 0.01111", \
            "0.01046, 0.01059, 0.01077, 0.01095, 0.01104, 0.01111, 0.01115, 0.01118, 0.0112", \
            "0.01057, 0.01069, 0.01087, 0.01105, 0.01113, 0.01121, 0.01123, 0.01126, 0.01128", \
            "0.01069, 0.01082, 0.011, 0.01117, 0.01125, 0.01132, 0.01137, 0.01159, 0.01163", \
            "0.01086, 0.01098, 0.01116, 0.01133, 0.01141, 0.01148, 0.01151, 0.01174, 0.01166", \
            "0.01109, 0.01121, 0.01139, 0.01156, 0.01163, 0.01168, 0.01174, 0.01178, 0.01193");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16184, 0.17645, 0.19778, 0.23762, 0.28142, 0.35288, 0.47203, 0.67032, 1.0007", \
            "0.17861, 0.19323, 0.21458, 0.25446, 0.29824, 0.3697, 0.48884, 0.68714, 1.0175", \
            "0.19469, 0.20931, 0.23066, 0.27058, 0.31438, 0.38582, 0.50496, 0.70325, 1.0336", \
            "0.22106, 0.23568, 0.25704, 0.29699, 0.34095, 0.41253, 0.53169, 0.72998, 1.0603", \
            "0.25988, 0.27451, 0.29586, 0.33581, 0.37977, 0.4516, 0.57103, 0.76943, 1.0997", \
            "0.31374, 0.3284, 0.34977, 0.38972, 0.43367, 0.50549, 0.62524, 0.82234, 1.152", \
            "0.38511, 0.39988, 0.42131, 0.46128, 0.50522, 0.57693, 0.69632, 0.8945, 1.2305", \
            "0.47881, 0.49366, 0.51514, 0.55512, 0.59907, 0.67081, 0.79014, 0.98862, 1.3217");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026267, 0.037414, 0.058516, 0.1084, 0.16905, 0.27123, 0.44354, 0.73119, 1.2107", \
            "0.026287, 0.037432, 0.05855, 0.10845, 0.16908, 0.27124, 0.44355, 0.73119, 1.2107", \
            "0.026287, 0.037437, 0.05859, 0.10846, 0.16914, 0.27127, 0.44356, 0.7312, 1.2107", \
            "0.026303, 0.037447, 0.058602, 0.10854, 0.16918, 0.27137, 0.44363, 0.73124, 1.2107", \
            "0.026357, 0.037475, 0.058628, 0.10855, 0.16919, 0.27138, 0.44383, 0.73141, 1.2108", \
            "0.026537, 0.037634, 0.058697, 0.10858, 0.16922, 0.27136, 0.44378, 0.73156, 1.2109", \
            "0.026966, 0.037981, 0.058927, 0.10871, 0.1693, 0.27128, 0.44361, 0.7316, 1.211", \
            "0.027261, 0.038277, 0.059205, 0.10883, 0.16935, 0.27146, 0.44393, 0.73137, 1.2114");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16784, 0.18099, 0.19967, 0.23301, 0.26849, 0.32567, 0.42066, 0.57861, 0.84162", \
            "0.18491, 0.19808, 0.21681, 0.2502, 0.28567, 0.34284, 0.43784, 0.59578, 0.8588", \
            "0.20125, 0.21441, 0.23315, 0.26667, 0.30216, 0.35933, 0.45432, 0.61226, 0.87528", \
            "0.22734, 0.24051, 0.25924, 0.29272, 0.32839, 0.38584, 0.48082, 0.63876, 0.90173", \
            "0.26515, 0.27833, 0.29706, 0.33057, 0.36632, 0.4242, 0.52134, 0.67924, 0.94221", \
            "0.31686, 0.33004, 0.34876, 0.38224, 0.41795, 0.47577, 0.57156, 0.73164, 0.99267", \
            "0.3847, 0.39788, 0.41659, 0.45004, 0.48573, 0.54351, 0.63879, 0.79711, 1.0633", \
            "0.4724, 0.48558, 0.50427, 0.53769, 0.57333, 0.63077, 0.72692, 0.88685, 1.1396");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02387, 0.032542, 0.048622, 0.085318, 0.12964, 0.20481, 0.33235, 0.54586, 0.90198", \
            "0.023861, 0.032554, 0.048686, 0.085345, 0.12968, 0.20482, 0.33237, 0.54587, 0.90198", \
            "0.023865, 0.03255, 0.048671, 0.085417, 0.12975, 0.20482, 0.33239, 0.54589, 0.90199", \
            "0.023875, 0.03255, 0.048675, 0.085452, 0.12971, 0.20495, 0.33244, 0.54591, 0.90202", \
            "0.023875, 0.032566, 0.048654, 0.085462, 0.12988, 0.20508, 0.3327, 0.54608, 0.90207", \
            "0.023886, 0.032575, 0.048658, 0.085422, 0.12986, 0.20507, 0.33276, 0.54657, 0.90261", \
            "0.023888, 0.032562, 0.048704, 0.085454, 0.12979, 0.20496, 0.3328, 0.5464, 0.90278", \
            "0.023872, 0.032546, 0.048671, 0.085391, 0.12973, 0.20505, 0.33274, 0.5466, 0.9033");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009789, 0.009871, 0.01001, 0.01017, 0.01026, 0.01032, 0.01036, 0.01039, 0.01041", \
            "0.009736, 0.009818, 0.00996, 0.01013, 0.01022, 0.01028, 0.01032, 0.01035, 0.01037", \
            "0.009682, 0.009764, 0.009903, 0.01008, 0.01016, 0.01022, 0.01026, 0.01029, 0.01031", \
            "0.009621, 0.009703, 0.00984, 0.01001, 0.01011, 0.01017, 0.01022, 0.01024, 0.01027", \
            "0.009577, 0.009656, 0.009791, 0.009957, 0.01005, 0.01014, 0.01019, 0.01021, 0.01023", \
            "0.00958, 0.009655, 0.009784, 0.009946, 0.01004, 0.01012, 0.01021, 0.01024, 0.01025", \
            "0.009688, 0.009759, 0.009881, 0.01004, 0.01013, 0.0102, 0.01027, 0.01036, 0.01084", \
            "0.01004, 0.01011, 0.01023, 0.01037, 0.01046, 0.01053, 0.0106, 0.01068, 0.0108");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01032, 0.01044, 0.01063, 0.0108, 0.01088, 0.01094, 0.01098, 0.01101, 0.01103", \
            "0.01033, 0.01046, 0.01065, 0.01083, 0.01091, 0.01096, 0.011, 0.01103, 0.01105", \
            "0.01038, 0.01051, 0.01069, 0.01088, 0.01096, 0.01101, 0.01105, 0.01108, 0.01111", \
            "0.01046, 0.01059, 0.01077, 0.01095, 0.01104, 0.01111, 0.01115, 0.01118, 0.0112", \
            "0.01057, 0.01069, 0.01087, 0.01105, 0.01113, 0.01121, 0.01123, 0.01126, 0.01128", \
            "0.01069, 0.01082, 0.011, 0.01117, 0.01125, 0.01132, 0.01137, 0.01159, 0.01163", \
            "0.01086, 0.01098, 0.01116, 0.01133, 0.01141, 0.01148, 0.01151, 0.0116, 0.01166", \
            "0.01109, 0.01121, 0.01139, 0.01156, 0.01163, 0.01168, 0.01174, 0.01178, 0.01193");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!SCE";
        sdf_cond : "SCE == 1'b0";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16184, 0.17645, 0.19778, 0.23762, 0.28142, 0.35288, 0.47203, 0.67032, 1.0007", \
            "0.17861, 0.19323, 0.21458, 0.25446, 0.29824, 0.3697, 0.48884, 0.68714, 1.0175", \
            "0.19469, 0.20931, 0.23066, 0.27058, 0.31438, 0.38582, 0.50496, 0.70325, 1.0336", \
            "0.22106, 0.23568, 0.25704, 0.29699, 0.34095, 0.41253, 0.53169, 0.72998, 1.0603", \
            "0.25988, 0.27451, 0.29586, 0.33581, 0.37977, 0.4516, 0.57103, 0.76943, 1.0997", \
            "0.31374, 0.3284, 0.34977, 0.38972, 0.43367, 0.50549, 0.62524, 0.82234, 1.152", \
            "0.38511, 0.39988, 0.42131, 0.46128, 0.50522, 0.57693, 0.69632, 0.8945, 1.2305", \
            "0.47881, 0.49366, 0.51514, 0.55512, 0.59907, 0.67081, 0.79014, 0.98862, 1.3217");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026267, 0.037414, 0.058516, 0.1084, 0.16905, 0.27123, 0.44354, 0.73119, 1.2107", \
            "0.026287, 0.037432, 0.05855, 0.10845, 0.16908, 0.27124, 0.44355, 0.73119, 1.2107", \
            "0.026287, 0.037437, 0.05859, 0.10846, 0.16914, 0.27127, 0.44356, 0.7312, 1.2107", \
            "0.026303, 0.037447, 0.058602, 0.10854, 0.16918, 0.27137, 0.44363, 0.73124, 1.2107", \
            "0.026357, 0.037475, 0.058628, 0.10855, 0.16919, 0.27138, 0.44383, 0.73141, 1.2108", \
            "0.026537, 0.037634, 0.058697, 0.10858, 0.16922, 0.27136, 0.44378, 0.73156, 1.2109", \
            "0.026966, 0.037981, 0.058927, 0.10871, 0.1693, 0.27128, 0.44361, 0.7316, 1.211", \
            "0.027261, 0.038277, 0.059205, 0.10883, 0.16935, 0.27146, 0.44393, 0.73137, 1.2114");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16784, 0.18099, 0.19967, 0.23301, 0.26849, 0.32567, 0.42066, 0.57861, 0.84162", \
            "0.18491, 0.19808, 0.21681, 0.2502, 0.28567, 0.34284, 0.43784, 0.59578, 0.8588", \
            "0.20125, 0.21441, 0.23315, 0.26667, 0.30216, 0.35933, 0.45432, 0.61226, 0.87528", \
            "0.22734, 0.24051, 0.25924, 0.29272, 0.32839, 0.38584, 0.48082, 0.63876, 0.90173", \
            "0.26515, 0.27833, 0.29706, 0.33057, 0.36632, 0.4242, 0.52134, 0.67924, 0.94221", \
            "0.31686, 0.33004, 0.34876, 0.38224, 0.41795, 0.47577, 0.57156, 0.73102, 0.99266", \
            "0.3847, 0.39788, 0.41659, 0.45004, 0.48573, 0.54351, 0.63879, 0.79853, 1.0633", \
            "0.4724, 0.48558, 0.50427, 0.53769, 0.57333, 0.63077, 0.72692, 0.88512, 1.1396");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02387, 0.032542, 0.048622, 0.085318, 0.12964, 0.20481, 0.33235, 0.54586, 0.90198", \
            "0.023861, 0.032554, 0.048686, 0.085345, 0.12968, 0.20482, 0.33237, 0.54587, 0.90198", \
            "0.023865, 0.03255, 0.048671, 0.085417, 0.12975, 0.20482, 0.33239, 0.54589, 0.90199", \
            "0.023875, 0.03255, 0.048675, 0.085452, 0.12971, 0.20495, 0.33244, 0.54591, 0.90202", \
            "0.023875, 0.032566, 0.048654, 0.085462, 0.12988, 0.20508, 0.3327, 0.54608, 0.90207", \
            "0.023886, 0.032575, 0.048658, 0.085422, 0.12986, 0.20507, 0.33276, 0.54654, 0.90261", \
            "0.023888, 0.032562, 0.048704, 0.085454, 0.12979, 0.20496, 0.3328, 0.54636, 0.90278", \
            "0.023872, 0.032546, 0.048671, 0.085391, 0.12973, 0.20505, 0.33274, 0.54619, 0.9033");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009811, 0.009892, 0.01003, 0.01019, 0.01027, 0.01034, 0.01038, 0.0104, 0.01042", \
            "0.009759, 0.00984, 0.009979, 0.01015, 0.01023, 0.01029, 0.01033, 0.01036, 0.01038", \
            "0.009706, 0.009786, 0.009923, 0.01009, 0.01018, 0.01024, 0.01028, 0.0103, 0.01032", \
            "0.009647, 0.009726, 0.009861, 0.01003, 0.01012, 0.01019, 0.01023, 0.01026, 0.01028", \
            "0.009605, 0.009682, 0.009813, 0.009977, 0.01007, 0.01015, 0.0102, 0.01023, 0.01025", \
            "0.009612, 0.009684, 0.009809, 0.009968, 0.01006, 0.01013, 0.01023, 0.01025, 0.01026", \
            "0.009725, 0.009793, 0.009912, 0.01006, 0.01015, 0.01022, 0.01029, 0.01037, 0.01086", \
            "0.01009, 0.01015, 0.01026, 0.01041, 0.01049, 0.01056, 0.01062, 0.01069, 0.01081");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01032, 0.01044, 0.01063, 0.01081, 0.01088, 0.01094, 0.01098, 0.01101, 0.01103", \
            "0.01033, 0.01046, 0.01065, 0.01083, 0.01091, 0.01096, 0.011, 0.01103, 0.01105", \
            "0.01038, 0.01051, 0.01069, 0.01088, 0.01096, 0.01101, 0.01105, 0.01108, 0.0111", \
            "0.01046, 0.01059, 0.01077, 0.01095, 0.01104, 0.01111, 0.01115, 0.01118, 0.0112", \
            "0.01056, 0.01069, 0.01087, 0.01105, 0.01113, 0.01121, 0.01123, 0.01126, 0.01128", \
            "0.01069, 0.01082, 0.011, 0.01117, 0.01125, 0.01132, 0.01137, 0.01133, 0.01163", \
            "0.01086, 0.01098, 0.01116, 0.01133, 0.01141, 0.01148, 0.01151, 0.01174, 0.01166", \
            "0.01109, 0.01121, 0.01139, 0.01156, 0.01163, 0.01168, 0.01174, 0.01173, 0.01193");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.093218, 0.10712, 0.12745, 0.16364, 0.19956, 0.25618, 0.35071, 0.50838, 0.77124", \
            "0.11008, 0.12394, 0.14422, 0.18039, 0.21632, 0.27296, 0.36749, 0.52517, 0.78804", \
            "0.12736, 0.14116, 0.16141, 0.19756, 0.23351, 0.29017, 0.38472, 0.5424, 0.80528", \
            "0.16142, 0.17516, 0.19539, 0.23153, 0.26748, 0.32415, 0.41875, 0.57646, 0.83936", \
            "0.2179, 0.23361, 0.25548, 0.29219, 0.32785, 0.38445, 0.47903, 0.63672, 0.89965", \
            "0.29683, 0.31625, 0.34246, 0.38206, 0.41745, 0.47374, 0.56832, 0.72605, 0.98955", \
            "0.40351, 0.42772, 0.46081, 0.50463, 0.53931, 0.59475, 0.68871, 0.84639, 1.1062", \
            "0.54798, 0.57736, 0.61888, 0.6664, 0.69995, 0.75421, 0.8472, 1.0042, 1.2669");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024863, 0.034712, 0.052877, 0.088729, 0.13053, 0.20299, 0.32918, 0.54255, 0.89867", \
            "0.024864, 0.034739, 0.052962, 0.088794, 0.13056, 0.203, 0.32919, 0.54255, 0.89868", \
            "0.024868, 0.034781, 0.052978, 0.08878, 0.13056, 0.20303, 0.32921, 0.54256, 0.89869", \
            "0.025506, 0.035247, 0.053276, 0.088879, 0.13063, 0.20327, 0.32923, 0.54259, 0.89872", \
            "0.032809, 0.041929, 0.058169, 0.090712, 0.13106, 0.20318, 0.32965, 0.54283, 0.8988", \
            "0.045427, 0.055608, 0.071198, 0.097777, 0.13436, 0.2045, 0.32982, 0.54315, 0.89923", \
            "0.064209, 0.076688, 0.092001, 0.10982, 0.14228, 0.20784, 0.33052, 0.544, 0.90038", \
            "0.090385, 0.10553, 0.11879, 0.13008, 0.15456, 0.21258, 0.33183, 0.54435, 0.90101");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.02172, 0.02186, 0.02205, 0.02224, 0.02234, 0.02241, 0.02247, 0.02252, 0.02257", \
            "0.02151, 0.02164, 0.02182, 0.02201, 0.02211, 0.02218, 0.02224, 0.0223, 0.02235", \
            "0.02138, 0.02149, 0.02166, 0.02185, 0.02195, 0.02203, 0.0221, 0.02216, 0.02221", \
            "0.02127, 0.02134, 0.02147, 0.02165, 0.02177, 0.02188, 0.02197, 0.02203, 0.02209", \
            "0.02145, 0.02145, 0.02153, 0.02168, 0.02179, 0.02191, 0.02203, 0.02211, 0.02218", \
            "0.02249, 0.02238, 0.02237, 0.02245, 0.02254, 0.02265, 0.02278, 0.02294, 0.023", \
            "0.02528, 0.02498, 0.02484, 0.02481, 0.02486, 0.02493, 0.02504, 0.02517, 0.0254", \
            "0.03128, 0.03073, 0.03038, 0.03019, 0.03015, 0.03017, 0.03023, 0.03032, 0.03044");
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
          values ("0.007362, 0.007012, 0.007063, 0.007418, 0.008427, 0.01083, 0.01618");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01246, 0.01216, 0.01223, 0.0126, 0.01361, 0.01601, 0.02135");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.072, 0.118, 0.185, 0.261, 0.394, 0.535");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.132, 0.144, 0.198, 0.259, 0.354, 0.441");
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
          values ("0.01578, 0.01547, 0.01543, 0.01563, 0.01637, 0.0183, 0.0227");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02128, 0.02098, 0.02103, 0.02137, 0.0223, 0.02445, 0.02912");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19807, 0.16907, 0.14707, 0.12607, 0.090074, 0.052074", \
            "0.22958, 0.19958, 0.17758, 0.15658, 0.12158, 0.083583", \
            "0.27697, 0.24797, 0.22597, 0.20497, 0.16997, 0.13197", \
            "0.33186, 0.30186, 0.27986, 0.25986, 0.22386, 0.18586", \
            "0.42286, 0.39286, 0.37086, 0.34986, 0.31386, 0.27586", \
            "0.51086, 0.48186, 0.45886, 0.43786, 0.40286, 0.36486");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.21611, 0.18011, 0.13811, 0.091109, 0.012109, -0.068891", \
            "0.24377, 0.20777, 0.16577, 0.11877, 0.039769, -0.040731", \
            "0.2931, 0.2571, 0.2141, 0.16811, 0.089105, 0.0081052", \
            "0.3501, 0.31411, 0.2721, 0.2251, 0.14611, 0.065105", \
            "0.4491, 0.4131, 0.3711, 0.3241, 0.2451, 0.1651", \
            "0.5571, 0.52111, 0.4791, 0.4316, 0.3521, 0.2716");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.133, -0.118, -0.103, -0.086, -0.0545, -0.0185", \
            "-0.1645, -0.1495, -0.1355, -0.1175, -0.0855, -0.0505", \
            "-0.21234, -0.19734, -0.18334, -0.16534, -0.13334, -0.098336", \
            "-0.26691, -0.2519, -0.23791, -0.2199, -0.1879, -0.1519", \
            "-0.3569, -0.34191, -0.32791, -0.3109, -0.2779, -0.2429", \
            "-0.4459, -0.4309, -0.41591, -0.3989, -0.3669, -0.33091");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.1275, -0.1005, -0.0675, -0.0275, 0.0445, 0.1225", \
            "-0.15465, -0.12965, -0.095651, -0.055651, 0.016349, 0.094349", \
            "-0.20257, -0.17757, -0.14457, -0.10357, -0.031569, 0.045931", \
            "-0.25907, -0.23307, -0.20007, -0.16007, -0.087069, -0.0090686", \
            "-0.35507, -0.32907, -0.29607, -0.25607, -0.18357, -0.10557", \
            "-0.45857, -0.43357, -0.39957, -0.35957, -0.28657, -0.20957");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393538;
      rise_capacitance : 0.00393538;
      fall_capacitance : 0.00379935;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002547, -0.002546, -0.002546, -0.002546, -0.002546, -0.002545, -0.002544");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002625, 0.002569, 0.002563, 0.002559, 0.002557, 0.002556, 0.002557");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.13, 0.112, 0.1, 0.087, 0.078, 0.058, 0.0375, 0.023, 0.0015, -0.015", \
            "0.15888, 0.1415, 0.12888, 0.1165, 0.10688, 0.085881, 0.0665, 0.050381, 0.03, 0.012382", \
            "0.20876, 0.19144, 0.17976, 0.16544, 0.15576, 0.13376, 0.11344, 0.097762, 0.076937, 0.059762", \
            "0.28376, 0.26594, 0.25176, 0.23494, 0.22476, 0.19976, 0.17794, 0.16276, 0.14194, 0.12476", \
            "0.40694, 0.38156, 0.35994, 0.33306, 0.31594, 0.27994, 0.25406, 0.23594, 0.21356, 0.19544", \
            "0.59576, 0.55544, 0.51876, 0.46744, 0.43576, 0.36876, 0.32744, 0.30476, 0.27944, 0.26076", \
            "0.94344, 0.89264, 0.84644, 0.77864, 0.72644, 0.58744, 0.49564, 0.44144, 0.39164, 0.36344", \
            "1.2908, 1.2301, 1.1748, 1.0941, 1.0333, 0.88126, 0.72706, 0.63626, 0.54406, 0.48526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.098, -0.0775, -0.0595, -0.0395, -0.019, -0.004, 0.017, 0.0345", \
            "-0.113, -0.0925, -0.0735, -0.0535, -0.034, -0.0185, 0.0025, 0.0205", \
            "-0.12763, -0.10663, -0.087635, -0.068135, -0.0475, -0.032135, -0.0105, 0.0068646", \
            "-0.17703, -0.15503, -0.13603, -0.11503, -0.0945, -0.078528, -0.0575, -0.039528", \
            "-0.24453, -0.22153, -0.19953, -0.17753, -0.1565, -0.14053, -0.1195, -0.10253", \
            "-0.37403, -0.34903, -0.32603, -0.30103, -0.2785, -0.26203, -0.2395, -0.22253", \
            "-0.52753, -0.50253, -0.47853, -0.45453, -0.4315, -0.41453, -0.3925, -0.37453");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.108, 0.17, 0.27, 0.384, 0.581, 0.798");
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
          values ("-0.001801, -0.001811, -0.001821, -0.001831, -0.001838, -0.001841, -0.00184");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002556, 0.002567, 0.002578, 0.00259, 0.0026, 0.002609, 0.002617");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19807, 0.16807, 0.14607, 0.12507, 0.090074, 0.052074", \
            "0.22885, 0.19985, 0.17785, 0.15685, 0.12185, 0.083853", \
            "0.27721, 0.24721, 0.22621, 0.20521, 0.16921, 0.13121", \
            "0.33205, 0.30205, 0.28005, 0.25905, 0.22405, 0.18605", \
            "0.42205, 0.39305, 0.37105, 0.35005, 0.31405, 0.27605", \
            "0.51105, 0.48205, 0.45905, 0.43805, 0.40205, 0.36405");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.21611, 0.18011, 0.13811, 0.091109, 0.012109, -0.068891", \
            "0.24377, 0.20777, 0.16577, 0.11877, 0.039769, -0.040731", \
            "0.2931, 0.2571, 0.2141, 0.16811, 0.089105, 0.0081052", \
            "0.3501, 0.31411, 0.2721, 0.2251, 0.14611, 0.065105", \
            "0.4491, 0.4131, 0.3711, 0.3241, 0.2451, 0.1651", \
            "0.5571, 0.52111, 0.4791, 0.4316, 0.3521, 0.2716");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.133, -0.117, -0.103, -0.086, -0.0545, -0.0185", \
            "-0.1635, -0.1495, -0.1345, -0.1175, -0.0855, -0.05", \
            "-0.21184, -0.19684, -0.18284, -0.16584, -0.13384, -0.098339", \
            "-0.26691, -0.25191, -0.23691, -0.21991, -0.18791, -0.15191", \
            "-0.35691, -0.34191, -0.32791, -0.31091, -0.27791, -0.24191", \
            "-0.44591, -0.43091, -0.41591, -0.39891, -0.36691, -0.33091");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.134, -0.107, -0.074, -0.034, 0.039, 0.117", \
            "-0.16115, -0.13515, -0.10215, -0.062148, 0.010852, 0.088852", \
            "-0.21173, -0.18573, -0.15273, -0.11273, -0.039728, 0.038272", \
            "-0.27073, -0.24473, -0.21173, -0.17173, -0.098728, -0.020728", \
            "-0.37173, -0.34573, -0.31273, -0.27173, -0.19923, -0.12123", \
            "-0.47723, -0.45123, -0.41823, -0.37823, -0.30523, -0.22723");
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
          values ("-0.0006611, -0.0008808, -0.0008233, -0.0005615, 0.0001457, 0.00181, 0.005468");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007149, 0.00698, 0.00707, 0.007363, 0.008099, 0.009788, 0.01346");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.20208, 0.17208, 0.15008, 0.13008, 0.094082, 0.056082", \
            "0.2325, 0.2025, 0.1815, 0.1605, 0.1245, 0.086501", \
            "0.27792, 0.24792, 0.22692, 0.20592, 0.16992, 0.13192", \
            "0.3327, 0.3027, 0.2807, 0.2597, 0.2247, 0.1867", \
            "0.4247, 0.3957, 0.3727, 0.3517, 0.3167, 0.2787", \
            "0.5207, 0.4917, 0.4687, 0.4477, 0.4127, 0.3747");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.23415, 0.20514, 0.18314, 0.16215, 0.12715, 0.089145", \
            "0.26669, 0.23769, 0.21569, 0.19469, 0.15969, 0.12169", \
            "0.30439, 0.27439, 0.25339, 0.23239, 0.19639, 0.15939", \
            "0.3452, 0.3152, 0.2942, 0.2732, 0.2372, 0.1992", \
            "0.4122, 0.3822, 0.3602, 0.3392, 0.3042, 0.2662", \
            "0.4752, 0.4452, 0.4232, 0.4032, 0.3672, 0.3292");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.16601, -0.13901, -0.10601, -0.066012, 0.0064883, 0.084488", \
            "-0.19865, -0.17265, -0.13965, -0.099652, -0.026652, 0.050848", \
            "-0.23712, -0.21212, -0.17812, -0.13862, -0.06562, 0.01238", \
            "-0.28162, -0.25662, -0.22362, -0.18312, -0.11012, -0.03262", \
            "-0.36262, -0.33762, -0.30362, -0.26362, -0.19062, -0.11262", \
            "-0.45162, -0.42662, -0.39262, -0.35262, -0.27962, -0.20162");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.14, -0.113, -0.08, -0.04, 0.0325, 0.1105", \
            "-0.16822, -0.14222, -0.10922, -0.068219, 0.0037814, 0.081781", \
            "-0.21051, -0.18551, -0.15151, -0.11151, -0.03851, 0.03849", \
            "-0.26351, -0.23751, -0.20451, -0.16401, -0.09101, -0.01351", \
            "-0.35451, -0.32851, -0.29451, -0.25451, -0.18201, -0.10401", \
            "-0.45201, -0.42601, -0.39301, -0.35301, -0.28001, -0.20201");
        }
      }
    }
  }
}
