/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to 1 ps */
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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 2347.93;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 2140.34;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 2225.9;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 2662.44;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 2175.74;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 2858.83;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 2418.2;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 2009.07;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 2125.49;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 2379.31;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 2044.46;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 2621.15;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 2514.22;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22886, 0.24461, 0.27206, 0.33088, 0.39848, 0.50986, 0.69617, 1.0066, 1.5241", \
            "0.24606, 0.26181, 0.28925, 0.34807, 0.41567, 0.52705, 0.71336, 1.0238, 1.5412", \
            "0.26365, 0.2794, 0.30685, 0.36567, 0.43324, 0.54463, 0.73094, 1.0414, 1.5588", \
            "0.29688, 0.31264, 0.34009, 0.39892, 0.46645, 0.57789, 0.76421, 1.0747, 1.5921", \
            "0.35136, 0.36712, 0.39457, 0.4534, 0.521, 0.63254, 0.81948, 1.1299, 1.6474", \
            "0.43162, 0.44737, 0.47481, 0.53365, 0.60131, 0.713, 0.89969, 1.2104, 1.7282", \
            "0.54471, 0.56053, 0.58798, 0.64676, 0.71448, 0.82594, 1.0129, 1.3238, 1.8417", \
            "0.69758, 0.7136, 0.74106, 0.79995, 0.86752, 0.97921, 1.1658, 1.4764, 1.9916");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025453, 0.041453, 0.076585, 0.15832, 0.2543, 0.41339, 0.68007, 1.1247, 1.8659", \
            "0.025457, 0.041464, 0.076604, 0.15834, 0.25432, 0.4134, 0.68009, 1.1248, 1.8659", \
            "0.025464, 0.04146, 0.076601, 0.15835, 0.25436, 0.41341, 0.6801, 1.1248, 1.866", \
            "0.025472, 0.041475, 0.076604, 0.15835, 0.25436, 0.41343, 0.68015, 1.1248, 1.866", \
            "0.025502, 0.041489, 0.076623, 0.15839, 0.25438, 0.41345, 0.68028, 1.1248, 1.8659", \
            "0.025586, 0.041536, 0.076641, 0.15837, 0.25438, 0.41345, 0.68031, 1.1251, 1.866", \
            "0.025901, 0.041725, 0.076704, 0.15843, 0.25438, 0.41345, 0.68021, 1.1251, 1.8664", \
            "0.027035, 0.042458, 0.077051, 0.1585, 0.25446, 0.41347, 0.6802, 1.1249, 1.8663");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22286, 0.2376, 0.262, 0.31239, 0.3699, 0.4646, 0.62296, 0.88681, 1.3265", \
            "0.24015, 0.25489, 0.27928, 0.32968, 0.38719, 0.48189, 0.64026, 0.9041, 1.3438", \
            "0.25797, 0.2727, 0.29711, 0.34753, 0.40502, 0.49972, 0.65809, 0.92193, 1.3616", \
            "0.29165, 0.30639, 0.3308, 0.38122, 0.43873, 0.53349, 0.69185, 0.95569, 1.3954", \
            "0.34515, 0.35989, 0.38429, 0.43473, 0.49225, 0.58735, 0.74747, 1.0113, 1.451", \
            "0.42147, 0.43621, 0.46061, 0.51102, 0.56865, 0.6635, 0.82375, 1.0899, 1.5319", \
            "0.52406, 0.53878, 0.56317, 0.61359, 0.67113, 0.76611, 0.92619, 1.1922, 1.6368", \
            "0.65649, 0.67122, 0.69563, 0.74598, 0.80356, 0.8985, 1.0582, 1.3232, 1.7628");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022298, 0.035904, 0.063862, 0.12846, 0.20477, 0.33153, 0.54411, 0.89854, 1.4893", \
            "0.022302, 0.035905, 0.063889, 0.12848, 0.20478, 0.33154, 0.54412, 0.89855, 1.4893", \
            "0.022292, 0.035895, 0.0639, 0.12849, 0.2048, 0.33155, 0.54413, 0.89856, 1.4893", \
            "0.022291, 0.035901, 0.063897, 0.1285, 0.20483, 0.33165, 0.54414, 0.89857, 1.4893", \
            "0.022296, 0.035899, 0.063873, 0.12848, 0.20484, 0.33159, 0.54437, 0.89867, 1.4893", \
            "0.022294, 0.035907, 0.063872, 0.12851, 0.20485, 0.33158, 0.54441, 0.89902, 1.4897", \
            "0.022293, 0.035914, 0.063894, 0.12851, 0.20484, 0.33158, 0.54438, 0.89888, 1.4898", \
            "0.022262, 0.035882, 0.063863, 0.12847, 0.20486, 0.33157, 0.5444, 0.89879, 1.4898");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01102, 0.01113, 0.01126, 0.01138, 0.01143, 0.01147, 0.01149, 0.01151, 0.01154", \
            "0.011, 0.01112, 0.01125, 0.01136, 0.01142, 0.01145, 0.01148, 0.0115, 0.01153", \
            "0.01097, 0.01109, 0.01121, 0.01134, 0.01139, 0.01143, 0.01145, 0.01147, 0.0115", \
            "0.01092, 0.01103, 0.01116, 0.01128, 0.01134, 0.01137, 0.0114, 0.01142, 0.01144", \
            "0.01085, 0.01096, 0.01109, 0.01121, 0.01126, 0.0113, 0.01136, 0.01139, 0.01141", \
            "0.01078, 0.01089, 0.01102, 0.01113, 0.01119, 0.01123, 0.01128, 0.01135, 0.01135", \
            "0.01074, 0.01085, 0.01097, 0.01108, 0.01114, 0.01118, 0.01124, 0.01132, 0.01156", \
            "0.0108, 0.01089, 0.01101, 0.01112, 0.01118, 0.01123, 0.01128, 0.01134, 0.01137");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01145, 0.0116, 0.01175, 0.01185, 0.0119, 0.01193, 0.01195, 0.01198, 0.01201", \
            "0.01144, 0.0116, 0.01174, 0.01185, 0.01189, 0.01192, 0.01195, 0.01198, 0.012", \
            "0.01146, 0.01161, 0.01175, 0.01186, 0.01191, 0.01194, 0.01196, 0.01199, 0.01201", \
            "0.01151, 0.01166, 0.0118, 0.01191, 0.01195, 0.01198, 0.01201, 0.01203, 0.01206", \
            "0.01159, 0.01174, 0.01188, 0.01199, 0.01203, 0.01206, 0.01212, 0.01215, 0.01217", \
            "0.01169, 0.01184, 0.01198, 0.01209, 0.01213, 0.01217, 0.0122, 0.01218, 0.01235", \
            "0.01182, 0.01197, 0.01211, 0.01221, 0.01225, 0.01228, 0.01232, 0.01245, 0.01262", \
            "0.01198, 0.01213, 0.01226, 0.01236, 0.0124, 0.01243, 0.01245, 0.01247, 0.01252");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.32691, 0.34165, 0.36617, 0.4168, 0.47454, 0.56952, 0.7282, 0.99237, 1.4324", \
            "0.34443, 0.35916, 0.38367, 0.43427, 0.49201, 0.58699, 0.74566, 1.0098, 1.4499", \
            "0.36225, 0.37697, 0.40147, 0.45206, 0.50981, 0.60478, 0.76345, 1.0276, 1.4676", \
            "0.39782, 0.41253, 0.43702, 0.48761, 0.54539, 0.64031, 0.79899, 1.0631, 1.5032", \
            "0.46855, 0.48327, 0.50772, 0.55831, 0.61604, 0.71111, 0.8709, 1.135, 1.5751", \
            "0.59224, 0.60697, 0.63148, 0.68203, 0.73984, 0.83501, 0.99436, 1.2595, 1.6995", \
            "0.77291, 0.78766, 0.81219, 0.86294, 0.92062, 1.016, 1.1758, 1.4406, 1.8826", \
            "1.0188, 1.0336, 1.0581, 1.1089, 1.1669, 1.2619, 1.4217, 1.6864, 2.1286");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024369, 0.037573, 0.064996, 0.12907, 0.20511, 0.33168, 0.54415, 0.89855, 1.4893", \
            "0.024364, 0.03758, 0.065028, 0.12909, 0.20513, 0.33169, 0.54416, 0.89856, 1.4893", \
            "0.024365, 0.037585, 0.065013, 0.12909, 0.20515, 0.3317, 0.54417, 0.89857, 1.4893", \
            "0.024365, 0.03757, 0.065015, 0.12913, 0.20515, 0.33172, 0.54422, 0.89859, 1.4893", \
            "0.02437, 0.037584, 0.065013, 0.1291, 0.2052, 0.33173, 0.5444, 0.8987, 1.4894", \
            "0.024385, 0.037585, 0.065029, 0.1291, 0.20515, 0.33177, 0.54445, 0.89889, 1.4896", \
            "0.024444, 0.037644, 0.065055, 0.12916, 0.20523, 0.33173, 0.54443, 0.89901, 1.4901", \
            "0.0246, 0.03774, 0.065125, 0.12916, 0.2052, 0.33174, 0.54442, 0.89899, 1.49");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.02168, 0.02184, 0.02199, 0.02211, 0.02217, 0.02222, 0.02227, 0.02233, 0.02238", \
            "0.02153, 0.02169, 0.02184, 0.02196, 0.02202, 0.02207, 0.02212, 0.02217, 0.02223", \
            "0.02143, 0.02159, 0.02174, 0.02186, 0.02192, 0.02197, 0.02202, 0.02207, 0.02213", \
            "0.02128, 0.02144, 0.02159, 0.02171, 0.02177, 0.02182, 0.02187, 0.02192, 0.02198", \
            "0.02114, 0.0213, 0.02144, 0.02156, 0.02162, 0.02167, 0.02173, 0.02178, 0.02184", \
            "0.0212, 0.02136, 0.0215, 0.02162, 0.02167, 0.02172, 0.02178, 0.02189, 0.02197", \
            "0.02185, 0.02199, 0.02213, 0.02225, 0.0223, 0.02235, 0.0224, 0.02249, 0.02259", \
            "0.02367, 0.02381, 0.02394, 0.02405, 0.02411, 0.02415, 0.02421, 0.02428, 0.02442");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00355723;
      rise_capacitance : 0.00355698;
      fall_capacitance : 0.00355723;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00596, 0.005662, 0.005588, 0.005638, 0.005956, 0.006831, 0.008883");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009846, 0.009578, 0.009512, 0.009561, 0.009857, 0.01069, 0.01266");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006147, 0.005851, 0.00578, 0.005834, 0.00616, 0.007046, 0.009112");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009827, 0.009561, 0.009495, 0.009542, 0.009835, 0.01066, 0.01263");
        }
      }
      internal_power () {
        when : "D&!Q | !D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00596, 0.005662, 0.005588, 0.005638, 0.005956, 0.006831, 0.008883");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01594, 0.01565, 0.01556, 0.01556, 0.01582, 0.01662, 0.01862");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.129, 0.165, 0.26676, 0.39176, 0.60524, 0.81962");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.22622, 0.22403, 0.27842, 0.37027, 0.5195, 0.66289");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00163083;
      rise_capacitance : 0.00163076;
      fall_capacitance : 0.00163083;
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006569, 0.006505, 0.006482, 0.006479, 0.006565, 0.006867, 0.007643");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.008247, 0.008161, 0.008119, 0.008098, 0.008185, 0.008504, 0.009306");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0004149, 0.0003069, 0.0002959, 0.000329, 0.0004545, 0.000776, 0.001513");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002323, 0.002198, 0.002186, 0.002218, 0.002337, 0.002643, 0.003353");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.21208, 0.17392, 0.13736, 0.10415, 0.0479, -0.01258", \
            "0.24383, 0.20622, 0.16928, 0.13581, 0.079661, 0.018689", \
            "0.30482, 0.26676, 0.22941, 0.19478, 0.13724, 0.075467", \
            "0.40327, 0.3661, 0.32598, 0.28736, 0.22462, 0.16034", \
            "0.60725, 0.5677, 0.52067, 0.4723, 0.39739, 0.32451", \
            "0.83445, 0.79212, 0.73835, 0.68112, 0.59163, 0.50858");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19317, 0.15364, 0.09349, 0.024112, -0.092662, -0.21159", \
            "0.22955, 0.19007, 0.12963, 0.060611, -0.056534, -0.17577", \
            "0.29691, 0.25729, 0.19735, 0.1283, 0.010016, -0.11041", \
            "0.40413, 0.36505, 0.30582, 0.23669, 0.11585, -0.0063354", \
            "0.62485, 0.58622, 0.52907, 0.46079, 0.34037, 0.21612", \
            "0.87195, 0.83188, 0.77362, 0.70768, 0.59126, 0.46956");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.071162, -0.052092, -0.033664, -0.013208, 0.026837, 0.073364", \
            "-0.10341, -0.084705, -0.065633, -0.045371, -0.0050147, 0.041817", \
            "-0.15831, -0.14105, -0.1227, -0.10136, -0.060999, -0.01363", \
            "-0.22256, -0.21145, -0.19894, -0.18021, -0.14072, -0.093817", \
            "-0.3247, -0.31935, -0.32942, -0.32236, -0.28687, -0.24053", \
            "-0.42095, -0.41935, -0.44248, -0.46607, -0.44247, -0.39892");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.027156, 0.0021054, 0.046428, 0.10051, 0.19525, 0.29644", \
            "-0.064209, -0.033758, 0.01006, 0.063774, 0.1588, 0.26052", \
            "-0.12654, -0.097407, -0.053601, 9.2609e-5, 0.095077, 0.1975", \
            "-0.20081, -0.179, -0.14177, -0.090887, 0.0018417, 0.10421", \
            "-0.31112, -0.30624, -0.29532, -0.25954, -0.17862, -0.081063", \
            "-0.41512, -0.42231, -0.44342, -0.43365, -0.37661, -0.29206");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369322;
      rise_capacitance : 0.00369322;
      fall_capacitance : 0.00355904;
      internal_power () {
        when : "(!CLK&!D | Q) | (CLK&!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001897, -0.001897, -0.001896, -0.001895, -0.001894, -0.00189, -0.001884");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002082, 0.002004, 0.001992, 0.001984, 0.001979, 0.001978, 0.001979");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005577, 0.005445, 0.00539, 0.005347, 0.005366, 0.005587, 0.006361");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0109, 0.01068, 0.01058, 0.01053, 0.01053, 0.01083, 0.01177");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0008195, -0.0008959, -0.0009187, -0.0009304, -0.0009052, -0.0007528, -0.0002249");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004574, 0.004415, 0.004389, 0.004401, 0.004496, 0.004764, 0.005402");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.22641, 0.18854, 0.15196, 0.11935, 0.063101, 0.0023916", \
            "0.25984, 0.22191, 0.18499, 0.15173, 0.095519, 0.035106", \
            "0.31736, 0.27938, 0.24223, 0.20821, 0.1512, 0.090507", \
            "0.4127, 0.37474, 0.33584, 0.29938, 0.24036, 0.17814", \
            "0.61724, 0.57861, 0.53449, 0.49094, 0.42405, 0.35701", \
            "0.8649, 0.825, 0.77595, 0.72581, 0.64883, 0.57604");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.16906, -0.1406, -0.11443, -0.086672, -0.037052, -0.0083834, 0.015178", \
            "-0.18553, -0.15813, -0.13116, -0.10299, -0.053942, -0.025767, -0.0015647", \
            "-0.2017, -0.1734, -0.14758, -0.119, -0.070513, -0.041496, -0.017585", \
            "-0.25914, -0.23099, -0.20435, -0.17494, -0.12564, -0.096704, -0.072874", \
            "-0.3524, -0.32342, -0.29529, -0.26441, -0.21338, -0.18403, -0.1598", \
            "-0.54184, -0.51138, -0.47831, -0.44367, -0.38889, -0.35877, -0.33383", \
            "-0.76297, -0.73266, -0.69703, -0.65984, -0.60131, -0.56892, -0.5425");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.13082, 0.14599, 0.17608, 0.28857, 0.4239, 0.65534, 0.88697");
        }
      }
    }
  }
}
