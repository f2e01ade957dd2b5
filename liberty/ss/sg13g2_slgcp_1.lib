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
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 1975.86;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 1676.43;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 1934.67;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 1826.71;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 1649.04;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 1780.34;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&GCLK";
      value : 2303.66;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 2335.18;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 2227.21;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 2049.54;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N";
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
          values ("0.11278, 0.131, 0.16057, 0.22037, 0.28823, 0.39982, 0.58632, 0.89693, 1.4145", \
            "0.1287, 0.1469, 0.17645, 0.23623, 0.30411, 0.41571, 0.60222, 0.91283, 1.4304", \
            "0.14356, 0.1617, 0.19119, 0.25095, 0.31889, 0.43054, 0.61706, 0.92769, 1.4453", \
            "0.17222, 0.19031, 0.21976, 0.27956, 0.34749, 0.45918, 0.64576, 0.95642, 1.474", \
            "0.22078, 0.24028, 0.2707, 0.33088, 0.39876, 0.51053, 0.69733, 1.008, 1.5256", \
            "0.29111, 0.3138, 0.34659, 0.40807, 0.47647, 0.58839, 0.7751, 1.0853, 1.6021", \
            "0.38386, 0.41278, 0.45137, 0.51614, 0.58483, 0.69662, 0.88369, 1.1946, 1.711", \
            "0.50502, 0.54282, 0.59239, 0.66687, 0.73809, 0.85041, 1.0371, 1.3479, 1.8657");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029402, 0.046525, 0.081256, 0.16181, 0.25742, 0.41648, 0.68322, 1.1279, 1.8691", \
            "0.029398, 0.046541, 0.081277, 0.16183, 0.25744, 0.4165, 0.68324, 1.1279, 1.8691", \
            "0.029402, 0.046562, 0.081301, 0.16188, 0.25747, 0.41652, 0.68326, 1.1279, 1.8691", \
            "0.029844, 0.046833, 0.081448, 0.1619, 0.25749, 0.41652, 0.6833, 1.1279, 1.8691", \
            "0.034522, 0.05076, 0.084008, 0.16281, 0.25773, 0.41664, 0.68329, 1.128, 1.8691", \
            "0.044248, 0.059781, 0.090821, 0.16683, 0.26028, 0.41795, 0.68382, 1.1283, 1.8692", \
            "0.062127, 0.078338, 0.10654, 0.17581, 0.26544, 0.421, 0.68613, 1.1299, 1.87", \
            "0.089077, 0.10893, 0.1378, 0.19874, 0.28026, 0.429, 0.69029, 1.1329, 1.8726");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.090467, 0.10631, 0.1317, 0.18281, 0.24068, 0.33572, 0.4944, 0.75855, 1.1985", \
            "0.10753, 0.1233, 0.14866, 0.19981, 0.25771, 0.35277, 0.51147, 0.77562, 1.2156", \
            "0.12502, 0.14069, 0.16605, 0.21727, 0.2752, 0.3703, 0.52903, 0.7932, 1.2332", \
            "0.15893, 0.17461, 0.20002, 0.25136, 0.30934, 0.40454, 0.56333, 0.82753, 1.2676", \
            "0.21252, 0.22983, 0.2563, 0.30815, 0.36618, 0.46141, 0.62057, 0.88479, 1.3248", \
            "0.28606, 0.30656, 0.33544, 0.38842, 0.44683, 0.54245, 0.70147, 0.966, 1.4059", \
            "0.38048, 0.40638, 0.44031, 0.49639, 0.55505, 0.65036, 0.80956, 1.0745, 1.5152", \
            "0.49613, 0.52949, 0.57212, 0.63594, 0.6968, 0.79222, 0.95106, 1.2155, 1.6562");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024167, 0.038144, 0.066162, 0.13056, 0.20677, 0.33351, 0.54607, 0.90048, 1.4912", \
            "0.024191, 0.038192, 0.0662, 0.13058, 0.2068, 0.33353, 0.54608, 0.90049, 1.4912", \
            "0.024262, 0.038271, 0.066258, 0.13062, 0.2068, 0.33354, 0.5461, 0.9005, 1.4912", \
            "0.025219, 0.038842, 0.066551, 0.1307, 0.20688, 0.33356, 0.54615, 0.90051, 1.4912", \
            "0.031393, 0.043978, 0.070007, 0.13225, 0.2075, 0.33386, 0.5463, 0.90068, 1.4913", \
            "0.042617, 0.054305, 0.077902, 0.13705, 0.21092, 0.33597, 0.54743, 0.90129, 1.4914", \
            "0.060677, 0.072693, 0.093783, 0.14694, 0.21695, 0.33981, 0.55079, 0.90376, 1.4933", \
            "0.087037, 0.10136, 0.12227, 0.16854, 0.23175, 0.34856, 0.55574, 0.90774, 1.4971");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006207, 0.006335, 0.006479, 0.006598, 0.006643, 0.006673, 0.006696, 0.006716, 0.006738", \
            "0.006123, 0.006248, 0.006388, 0.006508, 0.006557, 0.006589, 0.006613, 0.006633, 0.006655", \
            "0.006076, 0.006194, 0.006325, 0.006447, 0.0065, 0.006537, 0.006564, 0.006587, 0.006609", \
            "0.006014, 0.006115, 0.006237, 0.006361, 0.006424, 0.00647, 0.006504, 0.006532, 0.006559", \
            "0.005973, 0.00605, 0.006153, 0.006277, 0.006348, 0.006406, 0.006465, 0.0065, 0.006532", \
            "0.006031, 0.006074, 0.006149, 0.006257, 0.006332, 0.006401, 0.006474, 0.006556, 0.006595", \
            "0.006413, 0.006407, 0.006442, 0.006519, 0.006584, 0.006656, 0.006732, 0.006805, 0.006873", \
            "0.007653, 0.007569, 0.007549, 0.007579, 0.007621, 0.007679, 0.007748, 0.007825, 0.007921");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0047, 0.004866, 0.00501, 0.005108, 0.005147, 0.005176, 0.005201, 0.005226, 0.005251", \
            "0.004628, 0.00478, 0.004922, 0.005028, 0.005071, 0.005104, 0.005132, 0.005157, 0.005183", \
            "0.004574, 0.004709, 0.004845, 0.004963, 0.005016, 0.005056, 0.005087, 0.005116, 0.005145", \
            "0.004524, 0.004632, 0.004761, 0.004891, 0.004959, 0.005012, 0.005054, 0.005088, 0.005121", \
            "0.004556, 0.004632, 0.00474, 0.004871, 0.004949, 0.005015, 0.005088, 0.005132, 0.005168", \
            "0.004783, 0.004816, 0.004891, 0.005006, 0.005087, 0.005164, 0.005243, 0.005317, 0.005372", \
            "0.005423, 0.005398, 0.005426, 0.005507, 0.005577, 0.005655, 0.005737, 0.005816, 0.005939", \
            "0.006924, 0.006814, 0.006772, 0.006795, 0.006841, 0.006904, 0.006981, 0.007063, 0.007157");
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
        when : "GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002945, 0.002671, 0.002615, 0.00267, 0.002958, 0.003732, 0.00552");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.008936, 0.008648, 0.008597, 0.008652, 0.008928, 0.009669, 0.0114");
        }
      }
      internal_power () {
        when : "GATE&!GCLK | SCE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002945, 0.002671, 0.002615, 0.00267, 0.002958, 0.003732, 0.00552");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01514, 0.0148, 0.01471, 0.01471, 0.01496, 0.01572, 0.01762");
        }
      }
      internal_power () {
        when : "!GATE&!SCE&GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002945, 0.002671, 0.002615, 0.00267, 0.002958, 0.003732, 0.00552");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0169, 0.0166, 0.01656, 0.01665, 0.01694, 0.01774, 0.01949");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.09, 0.154, 0.24728, 0.35092, 0.51578, 0.68862");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.179, 0.18438, 0.26146, 0.36062, 0.53496, 0.72216");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.00265473;
      rise_capacitance : 0.00265458;
      fall_capacitance : 0.00265473;
      internal_power () {
        when : "!CLK&!SCE";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006744, 0.006614, 0.006539, 0.006501, 0.006629, 0.007135, 0.008434");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01117, 0.01104, 0.011, 0.01102, 0.0112, 0.01173, 0.01301");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0004315, 0.0002281, 0.0001974, 0.0002516, 0.0004814, 0.001073, 0.00242");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003906, 0.003753, 0.003751, 0.003819, 0.004039, 0.004591, 0.005869");
        }
      }
      internal_power () {
        when : "!CLK&SCE";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0002813, -0.0002811, -0.0002809, -0.0002804, -0.0002795, -0.0002777, -0.0002741");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003044, 0.0003047, 0.0003049, 0.0003054, 0.0003063, 0.0003081, 0.0003118");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.15155, 0.11414, 0.088846, 0.076204, 0.075763, 0.0864", \
            "0.18796, 0.1502, 0.12467, 0.11218, 0.11165, 0.12239", \
            "0.25221, 0.21447, 0.18714, 0.17253, 0.17137, 0.18225", \
            "0.34409, 0.30621, 0.27488, 0.25627, 0.25327, 0.26362", \
            "0.51616, 0.47801, 0.43991, 0.41573, 0.40873, 0.41746", \
            "0.70179, 0.66274, 0.61932, 0.5906, 0.5791, 0.58781");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.14729, 0.11529, 0.077746, 0.031445, -0.014585, -0.049515, -0.095761, -0.13401", \
            "0.1608, 0.1289, 0.09102, 0.044896, -0.00090294, -0.036338, -0.082752, -0.12056", \
            "0.17607, 0.14406, 0.10617, 0.060173, 0.014144, -0.021028, -0.067044, -0.10506", \
            "0.20463, 0.17279, 0.13497, 0.089098, 0.043142, 0.0079623, -0.038506, -0.076292", \
            "0.23326, 0.20172, 0.16392, 0.11797, 0.071898, 0.036767, -0.0094685, -0.047704", \
            "0.32244, 0.29074, 0.25288, 0.20722, 0.16102, 0.12561, 0.078782, 0.039953", \
            "0.41492, 0.38078, 0.34281, 0.29837, 0.25244, 0.21748, 0.17021, 0.13074", \
            "0.48652, 0.45169, 0.41174, 0.36798, 0.32355, 0.28816, 0.24133, 0.20136", \
            "0.65202, 0.61807, 0.57481, 0.53078, 0.48866, 0.45495, 0.40858, 0.36958");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.082195, -0.065612, -0.051851, -0.036101, -0.013886, -0.0044534, -0.00012847", \
            "-0.10069, -0.083722, -0.069554, -0.054574, -0.031751, -0.022943, -0.017908", \
            "-0.11893, -0.10152, -0.086941, -0.072328, -0.049296, -0.040856, -0.035368", \
            "-0.18318, -0.16429, -0.14798, -0.13081, -0.10794, -0.099327, -0.09417", \
            "-0.2712, -0.24856, -0.22969, -0.2108, -0.1862, -0.17615, -0.17121", \
            "-0.43022, -0.4061, -0.38348, -0.36084, -0.33159, -0.32067, -0.31404", \
            "-0.59598, -0.57201, -0.54858, -0.52629, -0.49449, -0.48203, -0.47439");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.11358, -0.089785, -0.056349, -0.0033489, 0.087651, 0.17165", \
            "-0.14257, -0.11888, -0.08496, -0.03296, 0.05754, 0.14154", \
            "-0.19922, -0.17643, -0.14246, -0.091464, 3.5538e-5, 0.084035", \
            "-0.28049, -0.26005, -0.22983, -0.18383, -0.090333, -0.0028331", \
            "-0.41211, -0.40028, -0.38028, -0.34242, -0.25893, -0.16673", \
            "-0.53461, -0.53321, -0.52575, -0.49812, -0.42586, -0.3391");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.00255503;
      rise_capacitance : 0.00254117;
      fall_capacitance : 0.00255503;
      internal_power () {
        when : "!CLK&!GATE";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007199, 0.007074, 0.007022, 0.007004, 0.007135, 0.007626, 0.008893");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01218, 0.0121, 0.01206, 0.01203, 0.01208, 0.01237, 0.01335");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0009578, 0.0007859, 0.0007486, 0.0007821, 0.0009777, 0.001516, 0.002771");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004958, 0.004843, 0.004815, 0.004801, 0.004854, 0.00517, 0.006222");
        }
      }
      internal_power () {
        when : "!CLK&GATE";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001055, -0.001147, -0.001168, -0.001185, -0.001198, -0.001208, -0.001214");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001459, 0.001465, 0.001469, 0.001474, 0.00148, 0.001488, 0.0015");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.16, 0.12287, 0.096974, 0.084166, 0.083837, 0.094664", \
            "0.19736, 0.15967, 0.13329, 0.1206, 0.12014, 0.13103", \
            "0.26394, 0.22591, 0.19828, 0.18413, 0.18302, 0.19395", \
            "0.36178, 0.32403, 0.2924, 0.27506, 0.27203, 0.28241", \
            "0.54822, 0.50983, 0.47231, 0.44921, 0.44219, 0.45135", \
            "0.75123, 0.71212, 0.66976, 0.64179, 0.63101, 0.63955");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.15855, 0.12655, 0.089136, 0.042654, -0.0029451, -0.037596, -0.083834, -0.12207", \
            "0.17595, 0.14377, 0.10611, 0.059858, 0.014856, -0.021073, -0.067607, -0.1051", \
            "0.19139, 0.15933, 0.12134, 0.075472, 0.029851, -0.0051071, -0.05138, -0.089653", \
            "0.21801, 0.18599, 0.14834, 0.10218, 0.056301, 0.021517, -0.024047, -0.061994", \
            "0.24385, 0.21175, 0.17382, 0.12795, 0.082243, 0.047441, 0.0014857, -0.036969", \
            "0.32385, 0.2924, 0.25444, 0.2089, 0.16309, 0.12806, 0.081648, 0.043235", \
            "0.40862, 0.37633, 0.338, 0.29355, 0.24826, 0.21326, 0.16632, 0.12725", \
            "0.47497, 0.44147, 0.40315, 0.35918, 0.3145, 0.27941, 0.23285, 0.19348", \
            "0.63359, 0.59981, 0.55613, 0.51435, 0.47221, 0.43858, 0.39239, 0.35376");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.090845, -0.073783, -0.059188, -0.044012, -0.021797, -0.013191, -0.0080388", \
            "-0.10935, -0.092227, -0.077715, -0.062132, -0.040197, -0.031272, -0.025989", \
            "-0.1276, -0.11036, -0.095926, -0.079932, -0.057877, -0.049602, -0.04428", \
            "-0.19483, -0.17611, -0.15911, -0.1423, -0.12041, -0.11065, -0.10599", \
            "-0.28948, -0.26795, -0.24841, -0.22987, -0.20517, -0.195, -0.18994", \
            "-0.46383, -0.43974, -0.41764, -0.39535, -0.3669, -0.35548, -0.34912", \
            "-0.64909, -0.62516, -0.60224, -0.57913, -0.54813, -0.53485, -0.52659");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.12512, -0.10141, -0.067394, -0.014394, 0.075606, 0.15961", \
            "-0.15757, -0.13412, -0.10035, -0.04835, 0.04165, 0.12565", \
            "-0.20998, -0.18649, -0.15297, -0.10097, -0.01097, 0.07303", \
            "-0.2846, -0.26334, -0.23207, -0.18407, -0.09207, -0.0060699", \
            "-0.41314, -0.39838, -0.37495, -0.33505, -0.24905, -0.15817", \
            "-0.53434, -0.5285, -0.51625, -0.48533, -0.41035, -0.32373");
        }
      }
    }
  }
}
