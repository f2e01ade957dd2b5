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
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 627.198;
    leakage_power () {
      when : "!A&!B&!X";
      value : 510.755;
    }
    leakage_power () {
      when : "!A&B&!X";
      value : 583.824;
    }
    leakage_power () {
      when : "A&!B&!X";
      value : 573.871;
    }
    leakage_power () {
      when : "A&B&X";
      value : 840.341;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A&B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10022, 0.11835, 0.14779, 0.20746, 0.27529, 0.38688, 0.57338, 0.88399, 1.4016", \
            "0.11445, 0.1325, 0.16184, 0.2215, 0.28938, 0.40101, 0.58753, 0.89816, 1.4157", \
            "0.12988, 0.14784, 0.17711, 0.23677, 0.30469, 0.41637, 0.60294, 0.9136, 1.4312", \
            "0.16059, 0.17858, 0.20784, 0.26749, 0.33542, 0.4472, 0.63383, 0.94454, 1.4622", \
            "0.20859, 0.22834, 0.25871, 0.31903, 0.38684, 0.49863, 0.68556, 0.99624, 1.5139", \
            "0.27493, 0.2986, 0.33116, 0.39202, 0.46043, 0.57275, 0.75949, 1.0696, 1.5871", \
            "0.36184, 0.39223, 0.43105, 0.49437, 0.56232, 0.67391, 0.86118, 1.1727, 1.6892", \
            "0.47412, 0.51333, 0.56348, 0.63642, 0.70589, 0.81716, 1.0034, 1.3144, 1.8326");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029018, 0.046116, 0.08088, 0.1616, 0.25733, 0.41646, 0.68322, 1.1279, 1.8691", \
            "0.02903, 0.046145, 0.080938, 0.16164, 0.25735, 0.41647, 0.68324, 1.1279, 1.8691", \
            "0.029084, 0.046244, 0.080982, 0.16168, 0.25736, 0.4165, 0.68326, 1.1279, 1.8691", \
            "0.030524, 0.046988, 0.0813, 0.16176, 0.25739, 0.41657, 0.68326, 1.128, 1.8691", \
            "0.037549, 0.052566, 0.085145, 0.16343, 0.25803, 0.41657, 0.68344, 1.128, 1.8691", \
            "0.050583, 0.064095, 0.09264, 0.16769, 0.26142, 0.41888, 0.68462, 1.1281, 1.8692", \
            "0.07072, 0.08549, 0.11028, 0.17652, 0.26588, 0.42193, 0.68766, 1.1307, 1.8707", \
            "0.1, 0.11861, 0.14445, 0.20051, 0.2804, 0.42922, 0.69123, 1.1347, 1.8738");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.081755, 0.097266, 0.1222, 0.17275, 0.23033, 0.3251, 0.48355, 0.74747, 1.1872", \
            "0.098478, 0.11385, 0.13879, 0.18942, 0.24704, 0.34185, 0.50031, 0.76424, 1.204", \
            "0.11575, 0.13104, 0.156, 0.20672, 0.2644, 0.35926, 0.51776, 0.78171, 1.2215", \
            "0.14796, 0.16354, 0.18862, 0.23944, 0.29717, 0.39214, 0.55068, 0.81467, 1.2545", \
            "0.19539, 0.21299, 0.23957, 0.29136, 0.34898, 0.44388, 0.60277, 0.86671, 1.3065", \
            "0.25925, 0.28045, 0.30978, 0.36275, 0.42101, 0.51636, 0.67507, 0.9392, 1.379", \
            "0.33979, 0.36686, 0.40193, 0.45853, 0.51713, 0.61201, 0.77093, 1.0356, 1.4756", \
            "0.43738, 0.47247, 0.51739, 0.58339, 0.64487, 0.7404, 0.8988, 1.1627, 1.603");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022994, 0.037011, 0.065103, 0.12963, 0.20596, 0.3328, 0.54542, 0.89985, 1.4906", \
            "0.02304, 0.037079, 0.065167, 0.12965, 0.20598, 0.33281, 0.54543, 0.89986, 1.4906", \
            "0.02318, 0.037217, 0.065206, 0.12968, 0.206, 0.33282, 0.54545, 0.89987, 1.4906", \
            "0.025501, 0.038571, 0.065752, 0.12979, 0.20607, 0.33287, 0.54546, 0.89989, 1.4906", \
            "0.032564, 0.044839, 0.070447, 0.13203, 0.20702, 0.33299, 0.54565, 0.89995, 1.4907", \
            "0.045028, 0.056517, 0.07936, 0.13746, 0.21104, 0.33569, 0.547, 0.90031, 1.491", \
            "0.064616, 0.076853, 0.097377, 0.14883, 0.21781, 0.34003, 0.55062, 0.90336, 1.4928", \
            "0.093734, 0.10881, 0.12989, 0.1745, 0.23572, 0.35067, 0.55633, 0.90766, 1.4966");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004418, 0.004551, 0.004695, 0.004802, 0.004838, 0.004859, 0.004871, 0.004879, 0.004885", \
            "0.004277, 0.004398, 0.004527, 0.004637, 0.004681, 0.004708, 0.004724, 0.004734, 0.004741", \
            "0.004207, 0.004312, 0.004429, 0.004542, 0.004594, 0.00463, 0.004653, 0.004667, 0.004678", \
            "0.004158, 0.004241, 0.004345, 0.004459, 0.004521, 0.004569, 0.004603, 0.004625, 0.00464", \
            "0.004209, 0.004265, 0.004348, 0.004455, 0.004521, 0.004579, 0.004628, 0.00466, 0.004683", \
            "0.004471, 0.004491, 0.004545, 0.004634, 0.004698, 0.004761, 0.004819, 0.004866, 0.004901", \
            "0.005172, 0.005139, 0.005154, 0.005212, 0.005265, 0.005325, 0.005385, 0.00544, 0.005489", \
            "0.006799, 0.006676, 0.006631, 0.006641, 0.006672, 0.006719, 0.006773, 0.00683, 0.006883");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004886, 0.005071, 0.005208, 0.00528, 0.005301, 0.005313, 0.00532, 0.005324, 0.005329", \
            "0.004722, 0.004882, 0.005019, 0.005109, 0.005139, 0.005156, 0.005165, 0.005172, 0.005177", \
            "0.004623, 0.004762, 0.0049, 0.005008, 0.00505, 0.005076, 0.005091, 0.005101, 0.005109", \
            "0.00455, 0.004662, 0.004792, 0.004916, 0.004973, 0.005013, 0.005039, 0.005056, 0.005067", \
            "0.004579, 0.004657, 0.004767, 0.004895, 0.004964, 0.005019, 0.005062, 0.005088, 0.005105", \
            "0.004821, 0.004855, 0.004933, 0.005047, 0.005121, 0.005187, 0.005241, 0.005284, 0.005312", \
            "0.005498, 0.005472, 0.005502, 0.005584, 0.005651, 0.00572, 0.005784, 0.005836, 0.00588", \
            "0.007097, 0.006975, 0.006935, 0.006962, 0.007008, 0.007068, 0.007131, 0.00719, 0.007241");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10889, 0.12702, 0.15646, 0.21613, 0.28397, 0.39555, 0.58205, 0.89266, 1.4102", \
            "0.12537, 0.14348, 0.17288, 0.23254, 0.3004, 0.412, 0.5985, 0.90912, 1.4267", \
            "0.14084, 0.15889, 0.18824, 0.24789, 0.31582, 0.42744, 0.61396, 0.9246, 1.4422", \
            "0.17046, 0.18845, 0.21776, 0.27745, 0.34536, 0.45705, 0.64362, 0.95429, 1.4719", \
            "0.21982, 0.23927, 0.26956, 0.32964, 0.3975, 0.50929, 0.69607, 1.0068, 1.5244", \
            "0.29061, 0.31333, 0.34603, 0.40735, 0.47573, 0.58767, 0.77437, 1.0845, 1.6014", \
            "0.38354, 0.41257, 0.45117, 0.5158, 0.58444, 0.69622, 0.8833, 1.1943, 1.7106", \
            "0.50478, 0.54268, 0.59231, 0.66675, 0.73789, 0.85018, 1.0368, 1.3477, 1.8655");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029017, 0.04612, 0.080877, 0.1616, 0.25733, 0.41646, 0.68322, 1.1279, 1.8691", \
            "0.029023, 0.046142, 0.080903, 0.16164, 0.25734, 0.41648, 0.68324, 1.1279, 1.8691", \
            "0.02904, 0.046161, 0.080923, 0.16169, 0.25739, 0.41649, 0.68325, 1.1279, 1.8691", \
            "0.029533, 0.046482, 0.081065, 0.1617, 0.25739, 0.4165, 0.6833, 1.1279, 1.8691", \
            "0.034383, 0.050527, 0.083669, 0.16261, 0.25762, 0.41662, 0.68329, 1.128, 1.8691", \
            "0.044302, 0.059687, 0.09055, 0.16655, 0.26014, 0.41789, 0.68383, 1.1283, 1.8691", \
            "0.062307, 0.078438, 0.1064, 0.17553, 0.26523, 0.4209, 0.68611, 1.1299, 1.87", \
            "0.089208, 0.10902, 0.13775, 0.19853, 0.28003, 0.42884, 0.69023, 1.1329, 1.8726");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.090415, 0.10624, 0.13164, 0.18273, 0.24062, 0.33567, 0.49437, 0.75852, 1.1985", \
            "0.10746, 0.12322, 0.1486, 0.19973, 0.25764, 0.35271, 0.51142, 0.77557, 1.2156", \
            "0.12495, 0.14062, 0.166, 0.21719, 0.27513, 0.37024, 0.52898, 0.79315, 1.2332", \
            "0.1589, 0.17459, 0.20001, 0.2513, 0.30929, 0.4045, 0.56329, 0.82751, 1.2675", \
            "0.21248, 0.2298, 0.2563, 0.30815, 0.36612, 0.46137, 0.62053, 0.88476, 1.3248", \
            "0.286, 0.30651, 0.3354, 0.3884, 0.44685, 0.54238, 0.70141, 0.96594, 1.4061", \
            "0.38037, 0.40629, 0.44024, 0.49627, 0.55502, 0.65025, 0.80945, 1.0744, 1.5151", \
            "0.49594, 0.52931, 0.57198, 0.63576, 0.69659, 0.79214, 0.95087, 1.2153, 1.6561");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02403, 0.038092, 0.066147, 0.13057, 0.2068, 0.33355, 0.54611, 0.90049, 1.4912", \
            "0.02406, 0.038139, 0.0662, 0.13058, 0.20681, 0.33357, 0.54612, 0.9005, 1.4912", \
            "0.024129, 0.038224, 0.066227, 0.13062, 0.20682, 0.33358, 0.54613, 0.90052, 1.4912", \
            "0.025115, 0.038792, 0.066509, 0.13069, 0.20689, 0.33359, 0.54618, 0.90053, 1.4912", \
            "0.031291, 0.043929, 0.070008, 0.13223, 0.2075, 0.33388, 0.54632, 0.90069, 1.4913", \
            "0.042521, 0.054264, 0.077842, 0.137, 0.21093, 0.33599, 0.54745, 0.9013, 1.4914", \
            "0.060583, 0.072664, 0.093735, 0.14686, 0.21698, 0.33982, 0.55082, 0.90377, 1.4933", \
            "0.086942, 0.10133, 0.12223, 0.16847, 0.23169, 0.34862, 0.55576, 0.90775, 1.4971");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004597, 0.00473, 0.004873, 0.004982, 0.005018, 0.005039, 0.005051, 0.005058, 0.005064", \
            "0.004496, 0.004625, 0.004763, 0.004872, 0.004913, 0.004936, 0.004949, 0.004956, 0.004962", \
            "0.00444, 0.004559, 0.004688, 0.004799, 0.004845, 0.004873, 0.00489, 0.0049, 0.004907", \
            "0.004371, 0.004472, 0.00459, 0.004707, 0.004762, 0.0048, 0.004825, 0.00484, 0.00485", \
            "0.004329, 0.004405, 0.004505, 0.004622, 0.004687, 0.004737, 0.004775, 0.004799, 0.004815", \
            "0.004393, 0.004434, 0.004506, 0.00461, 0.004679, 0.00474, 0.004791, 0.004832, 0.004858", \
            "0.004784, 0.004776, 0.004809, 0.004882, 0.004942, 0.005005, 0.005066, 0.005118, 0.005162", \
            "0.006033, 0.005948, 0.005925, 0.005951, 0.005989, 0.006041, 0.006099, 0.006157, 0.006209");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00639, 0.006557, 0.006703, 0.006803, 0.006845, 0.006879, 0.006907, 0.006934, 0.006961", \
            "0.006316, 0.006469, 0.006613, 0.006723, 0.006769, 0.006806, 0.006836, 0.006864, 0.006891", \
            "0.006258, 0.006393, 0.006532, 0.006653, 0.006709, 0.006752, 0.006788, 0.006819, 0.006848", \
            "0.0062, 0.006311, 0.006442, 0.006577, 0.006646, 0.006702, 0.006747, 0.006784, 0.006817", \
            "0.006227, 0.006305, 0.006417, 0.006553, 0.006634, 0.006704, 0.006764, 0.006811, 0.00685", \
            "0.006448, 0.006485, 0.006565, 0.006686, 0.00677, 0.00685, 0.006922, 0.006985, 0.007035", \
            "0.007082, 0.007062, 0.007095, 0.007182, 0.007258, 0.007339, 0.007419, 0.007491, 0.007556", \
            "0.008576, 0.008468, 0.008434, 0.008465, 0.008516, 0.008586, 0.008664, 0.008741, 0.008812");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00284619;
      rise_capacitance : 0.00284603;
      fall_capacitance : 0.00284619;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001182, -0.001182, -0.001182, -0.001182, -0.001181, -0.00118, -0.001178");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00173, 0.00173, 0.00173, 0.00173, 0.001731, 0.001732, 0.001733");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279368;
      rise_capacitance : 0.00279368;
      fall_capacitance : 0.00272988;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001307, -0.001307, -0.001307, -0.001307, -0.001306, -0.001306, -0.001305");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001402, 0.001348, 0.00134, 0.001334, 0.001329, 0.001327, 0.001326");
        }
      }
    }
  }
}
