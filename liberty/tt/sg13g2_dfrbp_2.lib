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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_leakage_power : 602.014;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 568.637;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 563.23;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 688.322;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 567.667;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 661.954;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 651.556;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 542.573;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 542.139;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 646.14;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 541.599;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 605.568;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 644.779;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.22041, 0.23581, 0.25434, 0.29199, 0.33517, 0.40632, 0.52527, 0.72343, 1.0537", \
            "0.23748, 0.2529, 0.27147, 0.3091, 0.35228, 0.42343, 0.54238, 0.74053, 1.0708", \
            "0.25383, 0.26926, 0.28785, 0.32549, 0.36869, 0.43982, 0.55876, 0.75692, 1.0871", \
            "0.28056, 0.29599, 0.31464, 0.35265, 0.39593, 0.46702, 0.58593, 0.78409, 1.1143", \
            "0.3205, 0.33594, 0.35458, 0.39254, 0.43603, 0.50776, 0.62663, 0.82482, 1.155", \
            "0.37726, 0.39271, 0.41137, 0.44933, 0.49256, 0.5644, 0.68508, 0.88294, 1.2133", \
            "0.45728, 0.47276, 0.49141, 0.52941, 0.5727, 0.64437, 0.76342, 0.96646, 1.2921", \
            "0.56965, 0.58525, 0.60393, 0.64181, 0.6851, 0.75615, 0.87684, 1.0746, 1.4056");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020566, 0.031379, 0.051755, 0.10281, 0.16446, 0.26722, 0.43967, 0.72731, 1.2068", \
            "0.020569, 0.031473, 0.051834, 0.10284, 0.16449, 0.26724, 0.43967, 0.72732, 1.2068", \
            "0.020574, 0.031479, 0.051947, 0.10293, 0.16448, 0.26725, 0.43969, 0.72733, 1.2068", \
            "0.020574, 0.031481, 0.052012, 0.1032, 0.16451, 0.26728, 0.43973, 0.72736, 1.2068", \
            "0.020602, 0.031503, 0.052001, 0.10321, 0.16471, 0.26775, 0.43997, 0.72755, 1.207", \
            "0.020625, 0.031492, 0.051953, 0.10315, 0.16465, 0.26739, 0.43999, 0.72789, 1.2071", \
            "0.02071, 0.031583, 0.052005, 0.10304, 0.16481, 0.26807, 0.44092, 0.7284, 1.2087", \
            "0.021106, 0.031922, 0.052241, 0.10329, 0.16488, 0.2681, 0.44085, 0.72936, 1.2075");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18727, 0.20089, 0.2173, 0.24858, 0.28331, 0.3401, 0.43487, 0.59265, 0.85553", \
            "0.20436, 0.218, 0.23447, 0.26574, 0.30046, 0.35725, 0.45202, 0.6098, 0.87268", \
            "0.22077, 0.23441, 0.25093, 0.28228, 0.31697, 0.37376, 0.46853, 0.62631, 0.88919", \
            "0.24727, 0.26092, 0.27747, 0.30939, 0.34431, 0.40106, 0.49582, 0.65359, 0.91647", \
            "0.28585, 0.29949, 0.31601, 0.34767, 0.3829, 0.44055, 0.53536, 0.69308, 0.95595", \
            "0.33903, 0.35267, 0.3692, 0.40091, 0.43638, 0.49393, 0.59236, 0.75014, 1.013", \
            "0.40893, 0.42257, 0.4391, 0.47078, 0.50621, 0.56427, 0.65773, 0.81782, 1.0777", \
            "0.49869, 0.51231, 0.52883, 0.56049, 0.59584, 0.65353, 0.74995, 0.90364, 1.1659");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017049, 0.026622, 0.042626, 0.080184, 0.12547, 0.20149, 0.32948, 0.54311, 0.89925", \
            "0.017051, 0.02671, 0.042688, 0.080221, 0.1255, 0.2015, 0.32949, 0.54311, 0.89925", \
            "0.01705, 0.026697, 0.042897, 0.080262, 0.12557, 0.20155, 0.3295, 0.54313, 0.89925", \
            "0.017041, 0.026712, 0.042835, 0.08055, 0.12559, 0.20165, 0.32955, 0.54314, 0.89929", \
            "0.017044, 0.026693, 0.042753, 0.080635, 0.12594, 0.20173, 0.32965, 0.54319, 0.89941", \
            "0.017051, 0.026693, 0.042833, 0.080648, 0.12614, 0.20249, 0.3301, 0.54375, 0.89986", \
            "0.017059, 0.026663, 0.042743, 0.080467, 0.12575, 0.20219, 0.33121, 0.54387, 0.90187", \
            "0.017013, 0.026619, 0.042734, 0.0806, 0.12566, 0.20244, 0.33104, 0.54567, 0.90462");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01183, 0.01194, 0.01213, 0.01239, 0.01256, 0.0127, 0.01281, 0.01288, 0.01293", \
            "0.01181, 0.01192, 0.01212, 0.01239, 0.01256, 0.0127, 0.0128, 0.01287, 0.01292", \
            "0.01179, 0.0119, 0.0121, 0.01237, 0.01254, 0.01268, 0.01279, 0.01286, 0.01291", \
            "0.01176, 0.01187, 0.01206, 0.01235, 0.01251, 0.01265, 0.01275, 0.01282, 0.01287", \
            "0.01173, 0.01184, 0.01203, 0.01232, 0.01253, 0.01271, 0.01281, 0.01288, 0.01294", \
            "0.01171, 0.01182, 0.01201, 0.01231, 0.01253, 0.01277, 0.01297, 0.01304, 0.01309", \
            "0.01177, 0.01187, 0.01206, 0.01234, 0.01256, 0.01277, 0.01309, 0.01438, 0.01312", \
            "0.01202, 0.0121, 0.01227, 0.01254, 0.01273, 0.01294, 0.01314, 0.01314, 0.01521");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01187, 0.01214, 0.01246, 0.01279, 0.01294, 0.01305, 0.01313, 0.01318, 0.01322", \
            "0.01188, 0.01215, 0.01248, 0.0128, 0.01295, 0.01307, 0.01314, 0.0132, 0.01324", \
            "0.0119, 0.01216, 0.0125, 0.01284, 0.01299, 0.0131, 0.01318, 0.01323, 0.01328", \
            "0.01193, 0.0122, 0.01252, 0.01287, 0.01302, 0.01313, 0.01321, 0.01326, 0.0133", \
            "0.01198, 0.01225, 0.01257, 0.01294, 0.01314, 0.01328, 0.01335, 0.0134, 0.01344", \
            "0.01205, 0.01231, 0.01264, 0.01299, 0.01322, 0.01376, 0.01361, 0.01366, 0.01371", \
            "0.01214, 0.0124, 0.01272, 0.01308, 0.01325, 0.01338, 0.01366, 0.0138, 0.01355", \
            "0.01227, 0.01253, 0.01284, 0.01319, 0.01337, 0.01342, 0.01458, 0.01376, 0.0142");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.28321, 0.29796, 0.31502, 0.34679, 0.38175, 0.43873, 0.53365, 0.69158, 0.95463", \
            "0.2998, 0.31452, 0.33161, 0.36337, 0.39832, 0.4553, 0.55021, 0.70814, 0.97118", \
            "0.31653, 0.33124, 0.34837, 0.38019, 0.41512, 0.47209, 0.567, 0.72493, 0.98797", \
            "0.34531, 0.36, 0.37712, 0.40924, 0.44427, 0.50121, 0.59612, 0.75405, 1.0171", \
            "0.38809, 0.40276, 0.41987, 0.45196, 0.48743, 0.5453, 0.64009, 0.79805, 1.0611", \
            "0.47592, 0.48956, 0.50613, 0.53788, 0.5734, 0.63086, 0.72684, 0.88475, 1.1478", \
            "0.60199, 0.61563, 0.63221, 0.66398, 0.69943, 0.75675, 0.85213, 1.0094, 1.2651", \
            "0.77031, 0.78396, 0.80052, 0.83225, 0.86753, 0.92477, 1.0188, 1.1734, 1.4311");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020133, 0.029205, 0.044524, 0.081268, 0.12614, 0.20185, 0.32964, 0.54315, 0.89925", \
            "0.020134, 0.029283, 0.044653, 0.081334, 0.12617, 0.20187, 0.32965, 0.54315, 0.89926", \
            "0.02012, 0.029264, 0.044724, 0.081383, 0.12625, 0.20189, 0.32967, 0.54317, 0.89926", \
            "0.020134, 0.029264, 0.04471, 0.081749, 0.12627, 0.202, 0.32972, 0.54319, 0.89929", \
            "0.020125, 0.029263, 0.044754, 0.081667, 0.12669, 0.20258, 0.3301, 0.54344, 0.89942", \
            "0.020141, 0.029273, 0.04475, 0.081606, 0.12691, 0.20222, 0.33086, 0.54397, 0.89991", \
            "0.020171, 0.029295, 0.044731, 0.0817, 0.12652, 0.20294, 0.33165, 0.54602, 0.90115", \
            "0.020223, 0.029331, 0.044804, 0.081739, 0.12688, 0.20263, 0.33101, 0.54639, 0.90371");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01849, 0.0187, 0.01903, 0.01938, 0.01955, 0.01969, 0.01983, 0.01995, 0.02005", \
            "0.01838, 0.01857, 0.01891, 0.01925, 0.01942, 0.01957, 0.01971, 0.01983, 0.01992", \
            "0.01831, 0.0185, 0.01884, 0.01919, 0.01936, 0.01951, 0.01965, 0.01977, 0.01986", \
            "0.01826, 0.01841, 0.01875, 0.01913, 0.01932, 0.01948, 0.01962, 0.01973, 0.01983", \
            "0.01827, 0.01849, 0.01883, 0.01917, 0.01937, 0.01963, 0.01977, 0.01988, 0.01997", \
            "0.01868, 0.01893, 0.01925, 0.01962, 0.01983, 0.02021, 0.0204, 0.0205, 0.02058", \
            "0.01988, 0.02012, 0.02044, 0.0208, 0.02103, 0.0212, 0.02191, 0.0224, 0.02177", \
            "0.02258, 0.0228, 0.0231, 0.02345, 0.02364, 0.02383, 0.02412, 0.02516, 0.02421");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12424, 0.1448, 0.16944, 0.21315, 0.25859, 0.33047, 0.44969, 0.64801, 0.97835", \
            "0.14133, 0.16191, 0.18659, 0.23028, 0.27571, 0.34759, 0.46681, 0.66513, 0.99547", \
            "0.15776, 0.17833, 0.20303, 0.24677, 0.2922, 0.36406, 0.48328, 0.6816, 1.0119", \
            "0.18426, 0.20483, 0.22958, 0.27378, 0.31943, 0.39126, 0.51045, 0.70877, 1.0391", \
            "0.22282, 0.2434, 0.26813, 0.31215, 0.35827, 0.43099, 0.55022, 0.74851, 1.0788", \
            "0.27597, 0.29655, 0.32128, 0.36529, 0.41117, 0.48368, 0.60611, 0.80454, 1.1348", \
            "0.34595, 0.36646, 0.39116, 0.43511, 0.48098, 0.55352, 0.67141, 0.86872, 1.1966", \
            "0.43597, 0.45635, 0.4809, 0.52473, 0.57046, 0.64273, 0.76315, 0.95718, 1.2877");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.02333, 0.039414, 0.063039, 0.11304, 0.17165, 0.27145, 0.44216, 0.72947, 1.209", \
            "0.023325, 0.039433, 0.063109, 0.11309, 0.17167, 0.27146, 0.44217, 0.72947, 1.209", \
            "0.023316, 0.03946, 0.063214, 0.1132, 0.17175, 0.27149, 0.44216, 0.72947, 1.209", \
            "0.023304, 0.039413, 0.063144, 0.11354, 0.17186, 0.27158, 0.44221, 0.7295, 1.209", \
            "0.023316, 0.039449, 0.063139, 0.11353, 0.17222, 0.27202, 0.4425, 0.7296, 1.209", \
            "0.023311, 0.039474, 0.063242, 0.11347, 0.17234, 0.27241, 0.44352, 0.73027, 1.2094", \
            "0.023202, 0.039451, 0.063225, 0.11362, 0.17209, 0.27237, 0.44308, 0.73035, 1.2108", \
            "0.023195, 0.039309, 0.063019, 0.11347, 0.17214, 0.27225, 0.44369, 0.73186, 1.2127");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14346, 0.16819, 0.19652, 0.24192, 0.28378, 0.34464, 0.44112, 0.59945, 0.86257", \
            "0.16051, 0.18525, 0.21359, 0.259, 0.30087, 0.36173, 0.45821, 0.61654, 0.87966", \
            "0.17685, 0.2016, 0.22992, 0.27533, 0.31722, 0.37809, 0.47457, 0.63289, 0.89602", \
            "0.20361, 0.22834, 0.2567, 0.30238, 0.34437, 0.40527, 0.50173, 0.66007, 0.9232", \
            "0.2435, 0.26823, 0.29658, 0.3422, 0.38445, 0.44601, 0.54247, 0.70079, 0.96395", \
            "0.30039, 0.32505, 0.35333, 0.39897, 0.44129, 0.50302, 0.60095, 0.75933, 1.0224", \
            "0.38001, 0.40483, 0.43318, 0.47885, 0.52121, 0.58294, 0.68003, 0.84177, 1.1007", \
            "0.48882, 0.51515, 0.5444, 0.5906, 0.63311, 0.69471, 0.79233, 0.95026, 1.2139");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031376, 0.04824, 0.069705, 0.10819, 0.14894, 0.21791, 0.33957, 0.54976, 0.90476", \
            "0.031399, 0.048288, 0.06979, 0.10827, 0.14899, 0.21794, 0.33958, 0.54977, 0.90476", \
            "0.031419, 0.04833, 0.069844, 0.1084, 0.14908, 0.21802, 0.3396, 0.54978, 0.90477", \
            "0.031404, 0.048316, 0.069878, 0.10861, 0.14939, 0.21825, 0.33971, 0.54982, 0.9048", \
            "0.031493, 0.048431, 0.070047, 0.10861, 0.14991, 0.2186, 0.34002, 0.54995, 0.9049", \
            "0.03163, 0.048582, 0.070146, 0.10891, 0.15008, 0.21862, 0.34132, 0.55094, 0.90504", \
            "0.032918, 0.049529, 0.070773, 0.10934, 0.1503, 0.21958, 0.34076, 0.55197, 0.90696", \
            "0.037996, 0.053844, 0.074013, 0.11102, 0.15151, 0.22037, 0.34184, 0.55327, 0.90977");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01187, 0.01199, 0.01218, 0.01244, 0.0126, 0.01274, 0.01284, 0.01293, 0.01299", \
            "0.01188, 0.012, 0.0122, 0.01246, 0.01261, 0.01275, 0.01286, 0.01294, 0.013", \
            "0.0119, 0.01202, 0.01222, 0.01249, 0.01264, 0.01278, 0.01289, 0.01297, 0.01303", \
            "0.01193, 0.01205, 0.01225, 0.01253, 0.01269, 0.01283, 0.01294, 0.01302, 0.01309", \
            "0.01198, 0.0121, 0.0123, 0.01257, 0.01274, 0.01283, 0.01293, 0.01301, 0.01307", \
            "0.01205, 0.01216, 0.01236, 0.01265, 0.01287, 0.01311, 0.01333, 0.01342, 0.01349", \
            "0.01214, 0.01224, 0.01243, 0.01268, 0.01281, 0.01298, 0.01324, 0.01338, 0.01322", \
            "0.01227, 0.01236, 0.01253, 0.01278, 0.01293, 0.01312, 0.01356, 0.01336, 0.01385");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01183, 0.01175, 0.01194, 0.01223, 0.01237, 0.01248, 0.01256, 0.01261, 0.01265", \
            "0.01181, 0.01174, 0.01193, 0.01222, 0.01237, 0.01248, 0.01255, 0.01261, 0.01264", \
            "0.01179, 0.01171, 0.01191, 0.01221, 0.01235, 0.01247, 0.01254, 0.0126, 0.01263", \
            "0.01176, 0.01167, 0.01185, 0.01219, 0.01235, 0.01247, 0.01255, 0.01261, 0.01265", \
            "0.01173, 0.01163, 0.01178, 0.01211, 0.01237, 0.01251, 0.0126, 0.01266, 0.01271", \
            "0.01171, 0.01158, 0.01169, 0.012, 0.01229, 0.01231, 0.01248, 0.01255, 0.0126", \
            "0.01177, 0.01155, 0.0116, 0.01185, 0.01211, 0.01211, 0.01283, 0.01352, 0.0128", \
            "0.01202, 0.01162, 0.01156, 0.01172, 0.01194, 0.01235, 0.01236, 0.0125, 0.01416");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.2015, 0.22848, 0.2589, 0.30847, 0.35714, 0.43092, 0.55096, 0.74974, 1.0804", \
            "0.21808, 0.24505, 0.27546, 0.32503, 0.3737, 0.44747, 0.56751, 0.76628, 1.097", \
            "0.23482, 0.26176, 0.29219, 0.3418, 0.39047, 0.46424, 0.58427, 0.78304, 1.1137", \
            "0.2636, 0.29053, 0.32095, 0.37074, 0.41952, 0.49328, 0.61329, 0.81207, 1.1428", \
            "0.32271, 0.34295, 0.36693, 0.41345, 0.46252, 0.53686, 0.65694, 0.85568, 1.1864", \
            "0.41388, 0.43427, 0.45831, 0.50129, 0.54675, 0.61908, 0.73795, 0.93639, 1.2669", \
            "0.53925, 0.55995, 0.58415, 0.62717, 0.67267, 0.74436, 0.86295, 1.0617, 1.3842", \
            "0.70636, 0.72761, 0.75208, 0.79518, 0.84063, 0.91192, 1.0295, 1.2302, 1.5575");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.035393, 0.053935, 0.077898, 0.12679, 0.18323, 0.28013, 0.44814, 0.7341, 1.2133", \
            "0.035391, 0.053968, 0.077985, 0.12683, 0.18325, 0.28015, 0.44814, 0.73411, 1.2133", \
            "0.035393, 0.053991, 0.078048, 0.12697, 0.18335, 0.2802, 0.44816, 0.73411, 1.2133", \
            "0.035392, 0.053987, 0.078061, 0.12736, 0.18365, 0.28035, 0.44825, 0.73416, 1.2133", \
            "0.035434, 0.054008, 0.078084, 0.12732, 0.18391, 0.28072, 0.44845, 0.73412, 1.2133", \
            "0.035531, 0.054112, 0.078169, 0.12709, 0.18376, 0.28066, 0.44901, 0.73433, 1.2137", \
            "0.035818, 0.05436, 0.078351, 0.12752, 0.18418, 0.28119, 0.44845, 0.7364, 1.2146", \
            "0.036594, 0.054948, 0.078773, 0.12776, 0.18401, 0.2812, 0.44913, 0.73612, 1.2142");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01849, 0.0185, 0.01868, 0.01899, 0.0192, 0.01938, 0.01952, 0.01962, 0.0197", \
            "0.01838, 0.01837, 0.01856, 0.01886, 0.01907, 0.01925, 0.01939, 0.01949, 0.01958", \
            "0.01831, 0.0183, 0.01849, 0.0188, 0.01901, 0.01918, 0.01932, 0.01943, 0.01951", \
            "0.01826, 0.01821, 0.0184, 0.01873, 0.01898, 0.01916, 0.0193, 0.0194, 0.01948", \
            "0.01827, 0.01828, 0.01845, 0.01877, 0.01899, 0.01918, 0.01934, 0.01947, 0.01956", \
            "0.01868, 0.01868, 0.01882, 0.01911, 0.01928, 0.01964, 0.01986, 0.01993, 0.02001", \
            "0.01988, 0.01983, 0.01991, 0.02013, 0.02029, 0.02062, 0.02079, 0.02106, 0.02132", \
            "0.02258, 0.02244, 0.02246, 0.02261, 0.02277, 0.023, 0.02326, 0.02334, 0.02336");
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
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007393, 0.007022, 0.007064, 0.00741, 0.008408, 0.0108, 0.01613");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01243, 0.01212, 0.01219, 0.01255, 0.01357, 0.01598, 0.02132");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007657, 0.007292, 0.007338, 0.007689, 0.008696, 0.0111, 0.01645");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0124, 0.01209, 0.01215, 0.01252, 0.01353, 0.01592, 0.02125");
        }
      }
      internal_power () {
        when : "D&!Q | !D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007393, 0.007022, 0.007064, 0.00741, 0.008408, 0.0108, 0.01613");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02002, 0.01966, 0.01968, 0.02, 0.02098, 0.02342, 0.02894");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.143, 0.159, 0.218, 0.306, 0.469, 0.64");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.131, 0.145, 0.199, 0.26, 0.356, 0.444");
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
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.008062, 0.007982, 0.007984, 0.008091, 0.008461, 0.00941, 0.0116");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01027, 0.01013, 0.01011, 0.01023, 0.01064, 0.01166, 0.01394");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.000316, 0.0002154, 0.0002556, 0.0004071, 0.0008028, 0.001719, 0.003709");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002815, 0.002711, 0.002757, 0.002915, 0.003315, 0.004229, 0.006212");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.117, 0.0895, 0.0685, 0.046, 0.006, -0.0355", \
            "0.14807, 0.12107, 0.099075, 0.077075, 0.036075, -0.0059245", \
            "0.20318, 0.17518, 0.15118, 0.12718, 0.085184, 0.042184", \
            "0.27818, 0.24918, 0.22118, 0.19318, 0.14618, 0.10118", \
            "0.41518, 0.38318, 0.34918, 0.31318, 0.25818, 0.20818", \
            "0.55718, 0.52318, 0.48418, 0.44318, 0.37918, 0.32318");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.12, 0.083, 0.0405, -0.0065, -0.0865, -0.1665", \
            "0.15421, 0.11821, 0.076208, 0.028208, -0.051792, -0.13279", \
            "0.21441, 0.17841, 0.13641, 0.088413, 0.0064125, -0.076587", \
            "0.29841, 0.26341, 0.22141, 0.17341, 0.090412, 0.0064125", \
            "0.45341, 0.41741, 0.37641, 0.33041, 0.24941, 0.16541", \
            "0.62541, 0.58741, 0.54341, 0.49841, 0.42241, 0.34041");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.0415, -0.0255, -0.0125, 0.0025, 0.032, 0.067", \
            "-0.072, -0.056, -0.043, -0.028, 0.0025, 0.038", \
            "-0.112, -0.0995, -0.0885, -0.0735, -0.0435, -0.0075", \
            "-0.1525, -0.1455, -0.1405, -0.1275, -0.0985, -0.0635", \
            "-0.2125, -0.2105, -0.2235, -0.2205, -0.1945, -0.1595", \
            "-0.2625, -0.2645, -0.2885, -0.3085, -0.2925, -0.261");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.022, 0.005, 0.039, 0.077, 0.142, 0.212", \
            "-0.057186, -0.029186, 0.0048139, 0.042814, 0.10881, 0.17881", \
            "-0.10869, -0.081686, -0.049686, -0.011686, 0.054314, 0.12531", \
            "-0.16369, -0.14369, -0.11519, -0.080186, -0.016186, 0.054314", \
            "-0.24869, -0.24169, -0.22769, -0.20169, -0.14769, -0.080686", \
            "-0.32969, -0.33569, -0.34169, -0.32969, -0.29069, -0.23269");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379932;
      internal_power () {
        when : "(!CLK&!D | Q) | (CLK&!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002521, -0.00252, -0.00252, -0.002519, -0.002518, -0.002516, -0.002512");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002641, 0.002577, 0.00257, 0.002566, 0.002564, 0.002563, 0.002563");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00674, 0.00654, 0.006485, 0.00651, 0.006791, 0.00777, 0.01027");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0136, 0.0133, 0.01324, 0.01323, 0.0136, 0.0148, 0.01764");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001295, -0.001397, -0.001413, -0.001383, -0.001185, -0.0004982, 0.00125");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005671, 0.005521, 0.005546, 0.005677, 0.006036, 0.006877, 0.008709");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.126, 0.0985, 0.0775, 0.0555, 0.0155, -0.026", \
            "0.15572, 0.12872, 0.10672, 0.084725, 0.044725, 0.0027246", \
            "0.20645, 0.17945, 0.15595, 0.13245, 0.092453, 0.049453", \
            "0.27945, 0.25145, 0.22545, 0.19945, 0.15645, 0.11295", \
            "0.42545, 0.39545, 0.36445, 0.33245, 0.28345, 0.23595", \
            "0.60395, 0.57195, 0.53795, 0.50095, 0.44495, 0.39295");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.1025, -0.0805, -0.0625, -0.0435, -0.024, -0.0085, 0.013, 0.03", \
            "-0.118, -0.096, -0.077, -0.058, -0.0385, -0.023, -0.002, 0.015", \
            "-0.1321, -0.1101, -0.0921, -0.0721, -0.052, -0.0371, -0.016, 0.0018997", \
            "-0.18239, -0.16039, -0.14039, -0.11939, -0.1, -0.084387, -0.063, -0.045887", \
            "-0.25089, -0.22739, -0.20539, -0.18339, -0.163, -0.14739, -0.126, -0.10839", \
            "-0.38439, -0.35939, -0.33439, -0.30939, -0.287, -0.27039, -0.248, -0.23039", \
            "-0.54239, -0.51739, -0.49239, -0.46639, -0.443, -0.42539, -0.402, -0.38439");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.1065, 0.11883, 0.1445, 0.2205, 0.3095, 0.4685, 0.6445");
        }
      }
    }
  }
}
