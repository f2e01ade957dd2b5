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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 434.976;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 413.492;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 408.083;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 497.499;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 412.52;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 506.809;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 460.732;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 387.429;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 386.994;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 455.318;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 386.454;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 450.423;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 453.957;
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
          values ("0.1465, 0.15667, 0.17427, 0.21189, 0.25509, 0.32622, 0.44516, 0.64331, 0.97354", \
            "0.16334, 0.17351, 0.19111, 0.22874, 0.27193, 0.34306, 0.46199, 0.66015, 0.99037", \
            "0.17948, 0.18966, 0.20725, 0.24487, 0.28818, 0.3593, 0.47823, 0.67639, 1.0066", \
            "0.2062, 0.21638, 0.23398, 0.27164, 0.31499, 0.38633, 0.50526, 0.70342, 1.0337", \
            "0.2462, 0.25638, 0.27397, 0.31164, 0.35491, 0.42609, 0.5457, 0.7438, 1.074", \
            "0.30334, 0.31355, 0.33111, 0.36871, 0.412, 0.48312, 0.60254, 0.80062, 1.1317", \
            "0.38194, 0.39222, 0.40982, 0.4474, 0.49069, 0.56195, 0.6805, 0.87904, 1.2069", \
            "0.4869, 0.49744, 0.51508, 0.55276, 0.59611, 0.66714, 0.78576, 0.98272, 1.3121");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016417, 0.02668, 0.049336, 0.1022, 0.16431, 0.26722, 0.43975, 0.72745, 1.207", \
            "0.016409, 0.026681, 0.049352, 0.10223, 0.16432, 0.26723, 0.43977, 0.72747, 1.207", \
            "0.016425, 0.026689, 0.049355, 0.10223, 0.16436, 0.26728, 0.43979, 0.72748, 1.207", \
            "0.016425, 0.026694, 0.04936, 0.10228, 0.16443, 0.26737, 0.4398, 0.72753, 1.207", \
            "0.016478, 0.026729, 0.049374, 0.10224, 0.16447, 0.26733, 0.44003, 0.7275, 1.207", \
            "0.016606, 0.026803, 0.049438, 0.10225, 0.16439, 0.26727, 0.43985, 0.72801, 1.2075", \
            "0.017066, 0.027099, 0.049564, 0.10235, 0.1644, 0.26729, 0.44006, 0.72786, 1.2077", \
            "0.018274, 0.027924, 0.049934, 0.10244, 0.16454, 0.26748, 0.43995, 0.72761, 1.2073");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1414, 0.15059, 0.16549, 0.19581, 0.23026, 0.28691, 0.38162, 0.53937, 0.80226", \
            "0.15848, 0.16767, 0.18258, 0.21291, 0.24736, 0.30401, 0.39872, 0.55647, 0.81935", \
            "0.17486, 0.18405, 0.19896, 0.22932, 0.26386, 0.32051, 0.41521, 0.57297, 0.83585", \
            "0.20117, 0.21036, 0.22527, 0.25567, 0.29036, 0.34767, 0.44238, 0.60014, 0.86302", \
            "0.23937, 0.24856, 0.26347, 0.29383, 0.32845, 0.38589, 0.48258, 0.64026, 0.90317", \
            "0.29178, 0.30097, 0.31588, 0.34625, 0.38082, 0.43781, 0.53412, 0.69265, 0.96081", \
            "0.36064, 0.36984, 0.38477, 0.41506, 0.44955, 0.50625, 0.60252, 0.76323, 1.0252", \
            "0.44958, 0.45876, 0.47369, 0.50414, 0.53848, 0.5959, 0.69118, 0.84856, 1.1104");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013898, 0.02213, 0.038923, 0.077713, 0.12362, 0.19999, 0.32813, 0.5418, 0.89796", \
            "0.013886, 0.022156, 0.038964, 0.077744, 0.12365, 0.2, 0.32814, 0.54182, 0.89797", \
            "0.013884, 0.022136, 0.038956, 0.077826, 0.12367, 0.20003, 0.32815, 0.54182, 0.89798", \
            "0.013883, 0.022153, 0.038962, 0.077783, 0.12372, 0.20021, 0.32818, 0.54184, 0.89801", \
            "0.01389, 0.022161, 0.03897, 0.077822, 0.1237, 0.20005, 0.32849, 0.54204, 0.89813", \
            "0.013891, 0.02216, 0.038966, 0.077741, 0.12381, 0.20004, 0.32834, 0.54258, 0.89858", \
            "0.013889, 0.022123, 0.038984, 0.077755, 0.12368, 0.20022, 0.32856, 0.54207, 0.8992", \
            "0.013876, 0.022143, 0.038964, 0.077788, 0.12372, 0.20008, 0.32856, 0.54248, 0.89926");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01383, 0.01397, 0.01414, 0.0143, 0.01437, 0.01442, 0.01445, 0.01447, 0.01448", \
            "0.01378, 0.01392, 0.01409, 0.01425, 0.01432, 0.01437, 0.0144, 0.01442, 0.01443", \
            "0.01372, 0.01387, 0.01403, 0.0142, 0.01427, 0.01432, 0.01435, 0.01437, 0.01439", \
            "0.01364, 0.01379, 0.01395, 0.01412, 0.01419, 0.01427, 0.0143, 0.01432, 0.01434", \
            "0.01356, 0.0137, 0.01387, 0.01403, 0.01412, 0.01418, 0.01429, 0.01432, 0.01433", \
            "0.01352, 0.01365, 0.01381, 0.01396, 0.01405, 0.0141, 0.01425, 0.01428, 0.0147", \
            "0.01356, 0.01369, 0.01384, 0.01399, 0.01407, 0.01414, 0.01424, 0.01447, 0.01461", \
            "0.01384, 0.01394, 0.01408, 0.01423, 0.01432, 0.01439, 0.01448, 0.01465, 0.01461");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01436, 0.01456, 0.01475, 0.01489, 0.01494, 0.01498, 0.01501, 0.01504, 0.01506", \
            "0.01437, 0.01457, 0.01476, 0.0149, 0.01496, 0.015, 0.01503, 0.01505, 0.01507", \
            "0.01442, 0.01462, 0.01481, 0.01495, 0.01501, 0.01504, 0.01507, 0.0151, 0.01512", \
            "0.01449, 0.0147, 0.01489, 0.01503, 0.01508, 0.01515, 0.01518, 0.0152, 0.01522", \
            "0.0146, 0.0148, 0.01499, 0.01513, 0.0152, 0.01524, 0.01527, 0.01529, 0.01531", \
            "0.01474, 0.01494, 0.01512, 0.01526, 0.01532, 0.01533, 0.01556, 0.01553, 0.01616", \
            "0.01492, 0.01512, 0.0153, 0.01543, 0.01549, 0.01548, 0.01573, 0.01595, 0.01594", \
            "0.01516, 0.01535, 0.01553, 0.01566, 0.0157, 0.01575, 0.01582, 0.01583, 0.01637");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.2073, 0.21648, 0.23144, 0.26186, 0.29641, 0.3532, 0.44804, 0.60595, 0.86898", \
            "0.22408, 0.23325, 0.24819, 0.27861, 0.31316, 0.36994, 0.46478, 0.62268, 0.88572", \
            "0.24108, 0.25024, 0.26519, 0.29561, 0.33015, 0.38692, 0.48176, 0.63967, 0.90269", \
            "0.27469, 0.28387, 0.29878, 0.32923, 0.36379, 0.42037, 0.5152, 0.67309, 0.93612", \
            "0.33549, 0.34467, 0.35959, 0.39004, 0.42464, 0.4822, 0.57724, 0.73513, 0.99807", \
            "0.42634, 0.43552, 0.4505, 0.48088, 0.51548, 0.57288, 0.66909, 0.82733, 1.0905", \
            "0.55075, 0.55995, 0.57495, 0.60551, 0.63994, 0.69728, 0.79293, 0.95151, 1.2126", \
            "0.71587, 0.7251, 0.74012, 0.77068, 0.80539, 0.86254, 0.95771, 1.1153, 1.3706");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015115, 0.023153, 0.039644, 0.078123, 0.12387, 0.2001, 0.32816, 0.54181, 0.89796", \
            "0.01511, 0.023158, 0.039679, 0.078151, 0.12389, 0.20012, 0.32817, 0.54182, 0.89797", \
            "0.015105, 0.023182, 0.039665, 0.078169, 0.1239, 0.20015, 0.32821, 0.54184, 0.89799", \
            "0.015113, 0.023168, 0.039683, 0.078232, 0.12394, 0.2003, 0.32824, 0.54185, 0.89799", \
            "0.015119, 0.023167, 0.03968, 0.078199, 0.12394, 0.20021, 0.3286, 0.54208, 0.89813", \
            "0.015164, 0.023208, 0.039696, 0.078184, 0.12394, 0.20034, 0.32863, 0.54247, 0.8985", \
            "0.015219, 0.023259, 0.039771, 0.078246, 0.12393, 0.20019, 0.32866, 0.54262, 0.89896", \
            "0.015373, 0.023366, 0.03983, 0.078293, 0.12404, 0.20037, 0.32857, 0.54259, 0.8993");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.02716, 0.02736, 0.02756, 0.02771, 0.02778, 0.02784, 0.02789, 0.02793, 0.02798", \
            "0.02691, 0.02711, 0.02731, 0.02746, 0.02753, 0.02759, 0.02764, 0.02768, 0.02773", \
            "0.02677, 0.02697, 0.02717, 0.02732, 0.02739, 0.02745, 0.0275, 0.02754, 0.02759", \
            "0.02663, 0.02683, 0.02702, 0.02718, 0.02725, 0.0273, 0.02735, 0.0274, 0.02744", \
            "0.02673, 0.02693, 0.02712, 0.02727, 0.02734, 0.02742, 0.02751, 0.02755, 0.0276", \
            "0.02757, 0.02776, 0.02795, 0.0281, 0.02817, 0.02823, 0.02833, 0.02859, 0.02844", \
            "0.02997, 0.03015, 0.03033, 0.03048, 0.03054, 0.03061, 0.03068, 0.0309, 0.031", \
            "0.0353, 0.03547, 0.03564, 0.03579, 0.03586, 0.03593, 0.03598, 0.03615, 0.03639");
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
        when : "!RESET_B|(!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007387, 0.007027, 0.007072, 0.00742, 0.00842, 0.01081, 0.01615");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01244, 0.01214, 0.01221, 0.01258, 0.01359, 0.01599, 0.02133");
        }
      }
      internal_power () {
        when : "RESET_B&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007622, 0.007262, 0.007311, 0.007667, 0.008678, 0.01109, 0.01644");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01237, 0.01208, 0.01214, 0.01251, 0.01352, 0.01592, 0.02126");
        }
      }
      internal_power () {
        when : "RESET_B&(D&!Q | !D&Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007386, 0.007024, 0.007071, 0.007424, 0.00843, 0.01083, 0.01618");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02006, 0.0197, 0.01973, 0.02005, 0.02104, 0.02348, 0.029");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.082, 0.098833, 0.126, 0.202, 0.288, 0.432, 0.579");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.137, 0.147, 0.199, 0.259, 0.355, 0.442");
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
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00811, 0.008031, 0.008033, 0.008141, 0.008512, 0.009464, 0.01166");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01028, 0.01014, 0.01012, 0.01024, 0.01065, 0.01167, 0.01395");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0003162, 0.0002156, 0.0002558, 0.0004073, 0.0008028, 0.001719, 0.003708");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002814, 0.00271, 0.002756, 0.002915, 0.003314, 0.004228, 0.006211");
        }
      }
      internal_power () {
        when : "!RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0007746, -0.0007741, -0.0007737, -0.000773, -0.0007717, -0.0007693, -0.0007654");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001201, 0.001201, 0.001201, 0.001202, 0.001202, 0.001203, 0.001204");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.124, 0.094, 0.07, 0.0475, 0.0065, -0.037", \
            "0.15478, 0.12478, 0.10078, 0.077785, 0.035785, -0.0072146", \
            "0.20931, 0.17931, 0.15331, 0.12831, 0.084812, 0.040812", \
            "0.28581, 0.25381, 0.22381, 0.19481, 0.14681, 0.10081", \
            "0.42381, 0.38881, 0.35181, 0.31581, 0.25981, 0.20681", \
            "0.56981, 0.52981, 0.48781, 0.44681, 0.38181, 0.32281");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.118, 0.081, 0.0385, -0.0085, -0.0875, -0.1685", \
            "0.153, 0.116, 0.074001, 0.026001, -0.053499, -0.1345", \
            "0.21238, 0.17638, 0.13438, 0.086376, 0.0043756, -0.077624", \
            "0.29638, 0.26138, 0.21938, 0.17138, 0.088376, 0.0043756", \
            "0.45038, 0.41438, 0.37338, 0.32738, 0.24638, 0.16238", \
            "0.62038, 0.58238, 0.53938, 0.49538, 0.41838, 0.33738");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.046, -0.031, -0.018, -0.002, 0.028, 0.063", \
            "-0.0765, -0.0615, -0.0485, -0.0325, -0.0015, 0.034", \
            "-0.12, -0.1075, -0.095, -0.079, -0.048, -0.012", \
            "-0.1645, -0.1585, -0.1485, -0.1345, -0.1035, -0.0685", \
            "-0.2295, -0.2335, -0.2385, -0.2295, -0.2005, -0.1655", \
            "-0.2845, -0.2945, -0.3155, -0.3215, -0.2995, -0.2675");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.02, 0.0065, 0.0395, 0.0775, 0.1445, 0.217", \
            "-0.054287, -0.027787, 0.0052126, 0.043213, 0.11021, 0.18421", \
            "-0.10329, -0.080287, -0.048787, -0.010787, 0.057213, 0.13121", \
            "-0.15379, -0.13879, -0.11379, -0.078787, -0.012787, 0.061213", \
            "-0.22879, -0.23279, -0.22529, -0.20029, -0.14379, -0.073787", \
            "-0.30179, -0.32179, -0.33729, -0.32729, -0.28729, -0.22629");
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
        when : "!D|Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002521, -0.002521, -0.002521, -0.00252, -0.002519, -0.002517, -0.002513");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00264, 0.002576, 0.00257, 0.002565, 0.002563, 0.002562, 0.002562");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006739, 0.006539, 0.006485, 0.00651, 0.00679, 0.007769, 0.01027");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0136, 0.0133, 0.01324, 0.01323, 0.0136, 0.0148, 0.01763");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001296, -0.001397, -0.001413, -0.001384, -0.001186, -0.0004992, 0.001248");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00567, 0.00552, 0.005546, 0.005677, 0.006035, 0.006876, 0.008707");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.133, 0.103, 0.08, 0.057, 0.016, -0.027", \
            "0.16259, 0.13259, 0.10859, 0.085595, 0.044595, 0.0015947", \
            "0.21324, 0.18324, 0.15824, 0.13424, 0.092242, 0.048242", \
            "0.28624, 0.25524, 0.22724, 0.20124, 0.15624, 0.11174", \
            "0.43074, 0.39774, 0.36474, 0.33374, 0.28374, 0.23574", \
            "0.60774, 0.57174, 0.53574, 0.50074, 0.44574, 0.39474");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.099, -0.078, -0.06, -0.04, -0.02, -0.004, 0.017, 0.0335", \
            "-0.1145, -0.0935, -0.0745, -0.0545, -0.035, -0.0195, 0.0015, 0.0185", \
            "-0.12916, -0.10716, -0.089159, -0.069159, -0.049, -0.033659, -0.0125, 0.0053405", \
            "-0.17918, -0.15717, -0.13717, -0.11618, -0.096, -0.080675, -0.0595, -0.042175", \
            "-0.24717, -0.22367, -0.20167, -0.17968, -0.159, -0.14267, -0.1215, -0.10467", \
            "-0.37867, -0.35368, -0.32867, -0.30467, -0.282, -0.26467, -0.2425, -0.22517", \
            "-0.53417, -0.50817, -0.48418, -0.45917, -0.436, -0.41817, -0.3965, -0.37817");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.0825, 0.1365, 0.2165, 0.3065, 0.4585, 0.6235");
        }
      }
    }
  }
}
