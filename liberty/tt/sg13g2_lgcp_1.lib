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
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 340.663;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 357.87;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 332.276;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 312.999;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 377.71;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 322.459;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "CLK&int_GATE";
      internal_node : "int_GATE";
      clock_gate_out_pin : true;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.071921, 0.083577, 0.10251, 0.14075, 0.18409, 0.25533, 0.37435, 0.57257, 0.90287", \
            "0.085988, 0.097608, 0.1165, 0.15475, 0.19811, 0.26937, 0.38841, 0.58665, 0.91694", \
            "0.099306, 0.11088, 0.12975, 0.16801, 0.2114, 0.28268, 0.40174, 0.59999, 0.9303", \
            "0.12195, 0.13418, 0.15348, 0.19188, 0.23532, 0.30672, 0.42578, 0.62406, 0.95437", \
            "0.15538, 0.16908, 0.18946, 0.2285, 0.27223, 0.34374, 0.46234, 0.66054, 0.99082", \
            "0.2002, 0.21688, 0.23983, 0.28018, 0.32394, 0.3955, 0.51486, 0.71265, 1.0426", \
            "0.25907, 0.28018, 0.30844, 0.35281, 0.39738, 0.46887, 0.58813, 0.78625, 1.1151", \
            "0.33888, 0.36517, 0.40133, 0.45505, 0.50336, 0.5766, 0.69674, 0.89585, 1.2261");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018569, 0.029667, 0.052158, 0.10429, 0.16614, 0.26905, 0.44162, 0.72933, 1.2089", \
            "0.018585, 0.029693, 0.052222, 0.10431, 0.16617, 0.26906, 0.44163, 0.72933, 1.2089", \
            "0.01879, 0.029832, 0.052261, 0.10439, 0.16623, 0.26909, 0.44164, 0.72934, 1.2089", \
            "0.02107, 0.031722, 0.053411, 0.10468, 0.16636, 0.26919, 0.44171, 0.72939, 1.2089", \
            "0.02572, 0.03597, 0.056667, 0.10674, 0.16747, 0.26983, 0.44212, 0.72949, 1.2089", \
            "0.034406, 0.044824, 0.063772, 0.11053, 0.1698, 0.27124, 0.44301, 0.73055, 1.2091", \
            "0.047795, 0.06002, 0.078624, 0.12042, 0.17579, 0.27414, 0.44477, 0.73176, 1.211", \
            "0.067072, 0.082063, 0.10366, 0.14275, 0.19246, 0.2851, 0.45129, 0.73555, 1.2132");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060049, 0.069969, 0.085551, 0.11638, 0.15105, 0.2079, 0.30278, 0.46068, 0.72371", \
            "0.076487, 0.08632, 0.10189, 0.13278, 0.16749, 0.22437, 0.31926, 0.47719, 0.74021", \
            "0.092818, 0.10263, 0.11823, 0.14921, 0.18393, 0.24085, 0.33576, 0.4937, 0.75674", \
            "0.11924, 0.12982, 0.14597, 0.17721, 0.21206, 0.26905, 0.36401, 0.52195, 0.785", \
            "0.15609, 0.16823, 0.18554, 0.21752, 0.25268, 0.30997, 0.40515, 0.56298, 0.82601", \
            "0.20429, 0.2191, 0.23881, 0.27219, 0.30746, 0.36468, 0.4601, 0.61848, 0.88124", \
            "0.26471, 0.28323, 0.30718, 0.34407, 0.38023, 0.43749, 0.53264, 0.69126, 0.95362", \
            "0.33851, 0.36155, 0.39188, 0.43603, 0.47537, 0.53407, 0.62978, 0.78852, 1.0516");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015169, 0.023662, 0.040488, 0.079087, 0.12489, 0.2012, 0.32931, 0.54296, 0.89909", \
            "0.015223, 0.02375, 0.040551, 0.079121, 0.12493, 0.20121, 0.32933, 0.54297, 0.89909", \
            "0.015584, 0.024012, 0.040739, 0.079248, 0.12498, 0.20124, 0.32936, 0.54298, 0.89911", \
            "0.018644, 0.026504, 0.042347, 0.079963, 0.12527, 0.2015, 0.32939, 0.543, 0.89915", \
            "0.024233, 0.031615, 0.046386, 0.082581, 0.12713, 0.20247, 0.33017, 0.5433, 0.89932", \
            "0.033184, 0.040643, 0.054017, 0.087215, 0.1302, 0.20475, 0.33199, 0.54495, 0.90025", \
            "0.046226, 0.054775, 0.067735, 0.097327, 0.13698, 0.20873, 0.3344, 0.54691, 0.9028", \
            "0.065236, 0.075661, 0.090219, 0.1175, 0.15267, 0.21941, 0.34136, 0.55188, 0.90615");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007927, 0.008088, 0.008277, 0.008436, 0.008496, 0.008535, 0.008558, 0.008575, 0.008589", \
            "0.007803, 0.007952, 0.008127, 0.008288, 0.008357, 0.008402, 0.008432, 0.008452, 0.008467", \
            "0.007732, 0.007861, 0.008023, 0.008191, 0.00827, 0.008325, 0.008362, 0.008388, 0.008406", \
            "0.007682, 0.00778, 0.007919, 0.008085, 0.008183, 0.008256, 0.008306, 0.00834, 0.008364", \
            "0.007744, 0.007797, 0.0079, 0.008048, 0.008148, 0.008249, 0.008377, 0.008423, 0.008456", \
            "0.008195, 0.008184, 0.008231, 0.008338, 0.008428, 0.008528, 0.008642, 0.008766, 0.008834", \
            "0.009698, 0.009586, 0.009559, 0.009602, 0.009662, 0.009743, 0.009846, 0.009983, 0.009972", \
            "0.01341, 0.01312, 0.01298, 0.01294, 0.01295, 0.013, 0.01307, 0.01317, 0.01323");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005574, 0.005785, 0.005977, 0.006109, 0.00616, 0.006195, 0.006223, 0.006244, 0.006263", \
            "0.005455, 0.00563, 0.005813, 0.005967, 0.006032, 0.00608, 0.006115, 0.006142, 0.006164", \
            "0.00541, 0.005554, 0.005727, 0.0059, 0.005984, 0.006044, 0.006088, 0.006121, 0.006148", \
            "0.005459, 0.005562, 0.005709, 0.005885, 0.005988, 0.006074, 0.006133, 0.006175, 0.006207", \
            "0.005746, 0.005794, 0.0059, 0.006059, 0.006166, 0.006272, 0.006378, 0.006432, 0.006474", \
            "0.006547, 0.00652, 0.006567, 0.006685, 0.006782, 0.006888, 0.007008, 0.007107, 0.007151", \
            "0.008421, 0.008276, 0.008238, 0.008286, 0.008356, 0.008446, 0.008551, 0.008673, 0.008935", \
            "0.01247, 0.01214, 0.01196, 0.0119, 0.01191, 0.01197, 0.01205, 0.01215, 0.01225");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00551844;
      rise_capacitance : 0.00551844;
      fall_capacitance : 0.00544614;
      internal_power () {
        when : "GATE&GCLK | !GATE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003076, 0.002756, 0.002806, 0.003122, 0.004008, 0.006099, 0.0107");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01201, 0.01172, 0.0118, 0.01214, 0.01305, 0.01516, 0.01979");
        }
      }
      internal_power () {
        when : "GATE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003076, 0.002756, 0.002806, 0.003122, 0.004008, 0.006099, 0.0107");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0202, 0.01981, 0.01984, 0.02016, 0.02109, 0.02338, 0.02873");
        }
      }
      internal_power () {
        when : "!GATE&GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003076, 0.002756, 0.002806, 0.003122, 0.004008, 0.006099, 0.0107");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02297, 0.02265, 0.02269, 0.02295, 0.0238, 0.02583, 0.02997");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.058078, 0.11508, 0.17708, 0.24108, 0.34808, 0.46608");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.117, 0.137, 0.198, 0.269, 0.396, 0.533");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.00245453;
      rise_capacitance : 0.00245453;
      fall_capacitance : 0.00238468;
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007988, 0.00778, 0.007707, 0.007731, 0.008114, 0.009485, 0.01295");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01369, 0.01354, 0.01349, 0.01353, 0.01395, 0.01541, 0.01894");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001885, -0.001903, -0.001911, -0.001918, -0.001923, -0.001926, -0.001926");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002013, 0.001987, 0.00199, 0.001995, 0.002001, 0.002006, 0.002012");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.0955, 0.068, 0.06, 0.063, 0.079, 0.101", \
            "0.125, 0.097, 0.087, 0.089, 0.104, 0.126", \
            "0.171, 0.142, 0.128, 0.127, 0.14, 0.16", \
            "0.229, 0.199, 0.182, 0.178, 0.186, 0.203", \
            "0.335, 0.303, 0.28, 0.273, 0.28, 0.293", \
            "0.453, 0.419, 0.392, 0.382, 0.388, 0.402");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.052, 0.026, -0.004, -0.037, -0.09, -0.14", \
            "0.079193, 0.052693, 0.022693, -0.011307, -0.066307, -0.11731", \
            "0.11881, 0.091811, 0.062811, 0.029811, -0.028189, -0.086189", \
            "0.16231, 0.13631, 0.10781, 0.074811, 0.016811, -0.046189", \
            "0.23381, 0.20681, 0.17881, 0.14681, 0.086811, 0.019811", \
            "0.30881, 0.27681, 0.24781, 0.21481, 0.15481, 0.082811");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.052, -0.0415, -0.0365, -0.034, -0.034, -0.045", \
            "-0.0815, -0.069, -0.062, -0.0585, -0.0585, -0.0685", \
            "-0.1265, -0.1095, -0.0985, -0.0915, -0.0895, -0.0995", \
            "-0.1805, -0.1605, -0.1455, -0.1335, -0.1265, -0.134", \
            "-0.2775, -0.2545, -0.2355, -0.2205, -0.2065, -0.2065", \
            "-0.3845, -0.3605, -0.3405, -0.3245, -0.3095, -0.3095");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.039, -0.006, 0.029, 0.0655, 0.1165, 0.1585", \
            "-0.065911, -0.034911, 0.0010886, 0.038089, 0.092089, 0.13609", \
            "-0.103, -0.076001, -0.039001, 0.00099944, 0.060499, 0.1105", \
            "-0.1425, -0.1205, -0.085501, -0.043501, 0.021499, 0.077499", \
            "-0.1995, -0.1835, -0.1605, -0.1175, -0.049501, 0.015499", \
            "-0.2525, -0.2435, -0.2235, -0.1895, -0.1195, -0.049501");
        }
      }
    }
  }
}
