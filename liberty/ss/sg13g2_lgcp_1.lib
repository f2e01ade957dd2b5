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
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 1818.5;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 1598.22;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 1844.21;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 1633.03;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 2114.3;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 1902.73;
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
          values ("0.11279, 0.131, 0.16057, 0.22036, 0.28822, 0.39982, 0.58631, 0.89693, 1.4145", \
            "0.12872, 0.14691, 0.17645, 0.23623, 0.30411, 0.41571, 0.60222, 0.91284, 1.4304", \
            "0.14358, 0.16171, 0.1912, 0.25096, 0.3189, 0.43054, 0.61706, 0.9277, 1.4453", \
            "0.17223, 0.19031, 0.21976, 0.27956, 0.3475, 0.45918, 0.64576, 0.95642, 1.474", \
            "0.2208, 0.24029, 0.2707, 0.33088, 0.39876, 0.51053, 0.69733, 1.008, 1.5256", \
            "0.29113, 0.3138, 0.34659, 0.40806, 0.47647, 0.58839, 0.7751, 1.0853, 1.6021", \
            "0.38388, 0.41277, 0.45136, 0.51613, 0.58482, 0.69662, 0.88369, 1.1946, 1.711", \
            "0.50502, 0.54281, 0.59238, 0.66685, 0.73808, 0.8504, 1.0371, 1.3479, 1.8657");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029384, 0.046507, 0.081245, 0.16181, 0.25742, 0.41648, 0.68322, 1.1279, 1.8691", \
            "0.029383, 0.046524, 0.081266, 0.16183, 0.25744, 0.4165, 0.68324, 1.1279, 1.8691", \
            "0.02939, 0.046547, 0.08129, 0.16188, 0.25747, 0.41652, 0.68326, 1.1279, 1.8691", \
            "0.029835, 0.046816, 0.081437, 0.1619, 0.25749, 0.41652, 0.6833, 1.1279, 1.8691", \
            "0.034513, 0.050741, 0.083996, 0.16281, 0.25774, 0.41664, 0.68329, 1.128, 1.8691", \
            "0.044238, 0.059758, 0.090809, 0.16683, 0.26028, 0.41795, 0.68382, 1.1283, 1.8692", \
            "0.062107, 0.078306, 0.10652, 0.17581, 0.26544, 0.421, 0.68613, 1.1299, 1.87", \
            "0.089034, 0.10889, 0.13778, 0.19875, 0.28027, 0.42901, 0.69029, 1.1329, 1.8726");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.090465, 0.10631, 0.1317, 0.18281, 0.24068, 0.33572, 0.4944, 0.75855, 1.1985", \
            "0.10753, 0.12329, 0.14866, 0.19981, 0.25771, 0.35277, 0.51147, 0.77562, 1.2156", \
            "0.12501, 0.14069, 0.16605, 0.21727, 0.2752, 0.3703, 0.52903, 0.7932, 1.2332", \
            "0.15893, 0.17461, 0.20003, 0.25136, 0.30934, 0.40454, 0.56333, 0.82753, 1.2676", \
            "0.21252, 0.22983, 0.2563, 0.30815, 0.36618, 0.46141, 0.62057, 0.88479, 1.3248", \
            "0.28606, 0.30657, 0.33545, 0.38842, 0.44683, 0.54245, 0.70147, 0.966, 1.4058", \
            "0.38048, 0.40639, 0.44031, 0.49639, 0.55505, 0.65037, 0.80956, 1.0745, 1.5152", \
            "0.49613, 0.52949, 0.57212, 0.63594, 0.6968, 0.79222, 0.95106, 1.2155, 1.6562");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024168, 0.038149, 0.066167, 0.13056, 0.20677, 0.33351, 0.54607, 0.90048, 1.4912", \
            "0.024193, 0.038197, 0.066205, 0.13058, 0.20679, 0.33352, 0.54608, 0.90049, 1.4912", \
            "0.024263, 0.038276, 0.066263, 0.13062, 0.2068, 0.33354, 0.5461, 0.9005, 1.4912", \
            "0.02522, 0.038847, 0.066556, 0.1307, 0.20688, 0.33356, 0.54615, 0.90051, 1.4912", \
            "0.031396, 0.043984, 0.070012, 0.13225, 0.2075, 0.33386, 0.5463, 0.90068, 1.4913", \
            "0.042623, 0.054312, 0.077907, 0.13705, 0.21092, 0.33597, 0.54743, 0.90129, 1.4914", \
            "0.060686, 0.072702, 0.093788, 0.14694, 0.21695, 0.33981, 0.55079, 0.90376, 1.4933", \
            "0.087045, 0.10137, 0.12227, 0.16854, 0.23175, 0.34856, 0.55574, 0.90774, 1.4971");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006293, 0.006422, 0.006566, 0.006684, 0.00673, 0.006759, 0.006782, 0.006801, 0.006821", \
            "0.006213, 0.006339, 0.006478, 0.006598, 0.006646, 0.006679, 0.006701, 0.006721, 0.006741", \
            "0.006163, 0.006281, 0.006414, 0.006535, 0.006587, 0.006624, 0.00665, 0.006671, 0.006693", \
            "0.006099, 0.0062, 0.006322, 0.006446, 0.006508, 0.006553, 0.006587, 0.006613, 0.006638", \
            "0.006056, 0.006133, 0.006236, 0.006359, 0.00643, 0.00649, 0.006544, 0.00658, 0.006609", \
            "0.006114, 0.006156, 0.006232, 0.006341, 0.006415, 0.006484, 0.006555, 0.006637, 0.006683", \
            "0.006498, 0.006491, 0.006526, 0.006603, 0.006668, 0.006739, 0.006814, 0.006886, 0.006947", \
            "0.00774, 0.007656, 0.007634, 0.007664, 0.007707, 0.007764, 0.007834, 0.007908, 0.008007");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004545, 0.00471, 0.004855, 0.004952, 0.00499, 0.005021, 0.005046, 0.00507, 0.005096", \
            "0.004476, 0.004627, 0.004769, 0.004875, 0.004919, 0.004952, 0.004979, 0.005004, 0.005031", \
            "0.004424, 0.004557, 0.004694, 0.004812, 0.004866, 0.004905, 0.004937, 0.004965, 0.004994", \
            "0.004374, 0.004482, 0.004611, 0.004741, 0.004809, 0.004863, 0.004904, 0.004939, 0.004972", \
            "0.004408, 0.004483, 0.004592, 0.004722, 0.0048, 0.004867, 0.004939, 0.004982, 0.00502", \
            "0.004636, 0.004669, 0.004745, 0.004859, 0.00494, 0.005017, 0.005096, 0.005173, 0.005223", \
            "0.005277, 0.005252, 0.00528, 0.005361, 0.005432, 0.005509, 0.005591, 0.005671, 0.005793", \
            "0.006779, 0.006667, 0.006627, 0.00665, 0.006695, 0.006759, 0.006835, 0.006917, 0.007015");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00521424;
      rise_capacitance : 0.00521424;
      fall_capacitance : 0.00514344;
      internal_power () {
        when : "GATE&GCLK | !GATE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002667, 0.002395, 0.002339, 0.002391, 0.002675, 0.003441, 0.005219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009511, 0.009218, 0.009163, 0.009214, 0.009486, 0.01022, 0.01195");
        }
      }
      internal_power () {
        when : "GATE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002667, 0.002395, 0.002339, 0.002391, 0.002675, 0.003441, 0.005219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01625, 0.0159, 0.01581, 0.01581, 0.01605, 0.01681, 0.0187");
        }
      }
      internal_power () {
        when : "!GATE&GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002667, 0.002395, 0.002339, 0.002391, 0.002675, 0.003441, 0.005219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0182, 0.0179, 0.01782, 0.01784, 0.01804, 0.01874, 0.02036");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.09, 0.154, 0.2473, 0.35094, 0.51578, 0.68858");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.18547, 0.19005, 0.26714, 0.36851, 0.54695, 0.73787");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.0023077;
      rise_capacitance : 0.0023077;
      fall_capacitance : 0.00224383;
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006568, 0.006433, 0.006365, 0.006304, 0.006333, 0.006668, 0.007825");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01084, 0.01074, 0.0107, 0.01065, 0.01068, 0.01101, 0.01217");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001424, -0.001432, -0.001436, -0.001439, -0.001442, -0.001442, -0.001439");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001602, 0.001558, 0.001554, 0.001553, 0.001555, 0.001558, 0.001564");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.15337, 0.11492, 0.090969, 0.083875, 0.092836, 0.11396", \
            "0.18537, 0.147, 0.12221, 0.11457, 0.12349, 0.1447", \
            "0.24097, 0.20248, 0.17476, 0.16204, 0.16861, 0.189", \
            "0.32325, 0.28507, 0.25186, 0.23376, 0.23436, 0.25153", \
            "0.47992, 0.44094, 0.40108, 0.37576, 0.36874, 0.37973", \
            "0.65289, 0.61325, 0.56818, 0.53689, 0.52484, 0.53431");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.077178, 0.046204, 0.0025884, -0.050655, -0.1358, -0.21297", \
            "0.10943, 0.07847, 0.03443, -0.01849, -0.10471, -0.18437", \
            "0.15982, 0.1285, 0.085159, 0.032519, -0.055199, -0.14032", \
            "0.22823, 0.19625, 0.15332, 0.10146, 0.012133, -0.079132", \
            "0.34159, 0.30954, 0.2673, 0.21708, 0.12738, 0.030848", \
            "0.45177, 0.41597, 0.37373, 0.32376, 0.23403, 0.13522");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.085786, -0.067603, -0.059057, -0.051736, -0.044759, -0.04747", \
            "-0.11804, -0.099148, -0.089372, -0.082212, -0.075395, -0.078267", \
            "-0.17406, -0.15261, -0.13753, -0.12662, -0.11807, -0.12022", \
            "-0.2524, -0.22815, -0.20757, -0.18994, -0.17438, -0.17571", \
            "-0.39778, -0.36952, -0.34222, -0.31849, -0.29161, -0.28162", \
            "-0.55534, -0.52561, -0.49575, -0.46802, -0.43565, -0.42018");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.054476, -0.021476, 0.028524, 0.083524, 0.16452, 0.23652", \
            "-0.086726, -0.053726, -0.004726, 0.051274, 0.13427, 0.20727", \
            "-0.13583, -0.10633, -0.055833, 0.0011672, 0.091167, 0.16917", \
            "-0.19855, -0.17184, -0.12484, -0.064838, 0.030162, 0.11666", \
            "-0.2948, -0.27324, -0.23824, -0.18324, -0.080238, 0.016262", \
            "-0.3768, -0.36111, -0.33382, -0.28966, -0.19166, -0.086782");
        }
      }
    }
  }
}
