/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to 1 ps */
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
  cell (sg13g2_sdfrbp_2) {
    area : 72.576;
    cell_leakage_power : 800.241;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 781.527;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 771.556;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 775.134;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 760.819;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 776.149;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 901.242;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 766.179;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 891.272;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 769.755;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 894.845;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 866.602;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 856.2;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 771.504;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 765.164;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 742.282;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 732.289;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 877.284;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 866.885;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 759.779;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 884.877;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 848.06;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 837.661;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 838.067;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 827.669;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 755.494;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 745.523;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 749.1;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 734.785;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 755.06;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 859.059;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 745.088;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 849.089;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 748.665;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 852.668;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 810.214;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 849.424;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 745.466;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q&Q_N";
      value : 739.127;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q&Q_N";
      value : 716.243;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!Q&Q_N";
      value : 706.252;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q&Q_N";
      value : 820.893;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q&!Q_N";
      value : 860.107;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!Q&Q_N";
      value : 738.69;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&Q&!Q_N";
      value : 842.696;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!Q&Q_N";
      value : 791.672;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&Q&!Q_N";
      value : 830.886;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!Q&Q_N";
      value : 781.68;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&Q&!Q_N";
      value : 820.893;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.22038, 0.23578, 0.25431, 0.29196, 0.33515, 0.4063, 0.52525, 0.72341, 1.0536", \
            "0.23745, 0.25285, 0.27138, 0.30902, 0.35222, 0.42336, 0.54231, 0.74047, 1.0707", \
            "0.2538, 0.2692, 0.28774, 0.32542, 0.36861, 0.43975, 0.55871, 0.75686, 1.0871", \
            "0.28053, 0.29594, 0.31451, 0.35232, 0.39576, 0.46687, 0.58583, 0.78399, 1.1142", \
            "0.32048, 0.33589, 0.35446, 0.39225, 0.43604, 0.50777, 0.62664, 0.82482, 1.155", \
            "0.37725, 0.39267, 0.41125, 0.44905, 0.49256, 0.5644, 0.68507, 0.88293, 1.2132", \
            "0.45728, 0.47276, 0.49141, 0.52904, 0.5727, 0.64437, 0.76343, 0.96651, 1.2948", \
            "0.56965, 0.58525, 0.60393, 0.64157, 0.6851, 0.75615, 0.87684, 1.0773, 1.4056");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020558, 0.031373, 0.051754, 0.10282, 0.16447, 0.26723, 0.43968, 0.72732, 1.2068", \
            "0.020552, 0.031448, 0.05183, 0.10285, 0.16449, 0.26724, 0.4397, 0.72734, 1.2069", \
            "0.020568, 0.031429, 0.051899, 0.10296, 0.16452, 0.26729, 0.43972, 0.72735, 1.2069", \
            "0.020565, 0.031429, 0.051978, 0.10307, 0.16467, 0.26728, 0.43977, 0.72737, 1.2069", \
            "0.020586, 0.03143, 0.051941, 0.10295, 0.16471, 0.26775, 0.43997, 0.72755, 1.207", \
            "0.020625, 0.031449, 0.05189, 0.10289, 0.16465, 0.26739, 0.43999, 0.72789, 1.2071", \
            "0.02071, 0.031583, 0.052005, 0.10307, 0.16481, 0.26807, 0.44092, 0.72841, 1.2086", \
            "0.021105, 0.031922, 0.052241, 0.10307, 0.16488, 0.2681, 0.44085, 0.72933, 1.2075");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18725, 0.20085, 0.21726, 0.24855, 0.28328, 0.34008, 0.43485, 0.59263, 0.85552", \
            "0.20432, 0.21793, 0.23436, 0.26565, 0.30037, 0.35717, 0.45194, 0.60972, 0.87261", \
            "0.22073, 0.23434, 0.25079, 0.28212, 0.31684, 0.37362, 0.46839, 0.62618, 0.88906", \
            "0.24723, 0.26084, 0.2773, 0.30894, 0.34378, 0.40055, 0.49529, 0.65308, 0.91597", \
            "0.28581, 0.29942, 0.31587, 0.34731, 0.3829, 0.44053, 0.53534, 0.69307, 0.95595", \
            "0.339, 0.35261, 0.36906, 0.4006, 0.43638, 0.49393, 0.59242, 0.75019, 1.013", \
            "0.40893, 0.42257, 0.43896, 0.47035, 0.50621, 0.56426, 0.65778, 0.81783, 1.0744", \
            "0.49868, 0.51231, 0.52883, 0.56018, 0.59584, 0.65354, 0.74995, 0.90364, 1.1684");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017046, 0.026606, 0.042627, 0.080185, 0.12548, 0.20149, 0.32948, 0.54311, 0.89925", \
            "0.017034, 0.026659, 0.042691, 0.080222, 0.12549, 0.20152, 0.3295, 0.54312, 0.89926", \
            "0.017037, 0.026682, 0.042755, 0.080268, 0.12554, 0.20152, 0.32951, 0.54313, 0.89928", \
            "0.017034, 0.026644, 0.042718, 0.080367, 0.12561, 0.20167, 0.32955, 0.54316, 0.89931", \
            "0.017039, 0.026649, 0.042723, 0.080267, 0.12594, 0.20173, 0.32965, 0.54319, 0.89941", \
            "0.017043, 0.026663, 0.042735, 0.080352, 0.12614, 0.20249, 0.3301, 0.54375, 0.89986", \
            "0.017059, 0.026663, 0.042715, 0.080583, 0.12575, 0.20219, 0.33121, 0.54387, 0.90176", \
            "0.017013, 0.026619, 0.042735, 0.080339, 0.12566, 0.20244, 0.33103, 0.54566, 0.90271");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01186, 0.01195, 0.01214, 0.0124, 0.01257, 0.0127, 0.01281, 0.01288, 0.01293", \
            "0.01184, 0.01194, 0.01213, 0.01239, 0.01255, 0.01269, 0.0128, 0.01287, 0.01292", \
            "0.01182, 0.01192, 0.01211, 0.01238, 0.01254, 0.01268, 0.01278, 0.01286, 0.01291", \
            "0.01179, 0.01189, 0.01208, 0.01235, 0.01253, 0.01267, 0.01277, 0.01284, 0.01289", \
            "0.01176, 0.01186, 0.01204, 0.01232, 0.01253, 0.01271, 0.01281, 0.01288, 0.01293", \
            "0.01175, 0.01184, 0.01202, 0.01229, 0.01253, 0.01276, 0.01294, 0.01302, 0.01307", \
            "0.01182, 0.0119, 0.01208, 0.01234, 0.01256, 0.01276, 0.01308, 0.01435, 0.01349", \
            "0.01208, 0.01214, 0.0123, 0.01254, 0.01273, 0.01293, 0.01313, 0.01454, 0.01518");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01188, 0.01213, 0.01245, 0.01278, 0.01293, 0.01304, 0.01312, 0.01318, 0.01322", \
            "0.01188, 0.01214, 0.01246, 0.01279, 0.01294, 0.01305, 0.01313, 0.01319, 0.01324", \
            "0.0119, 0.01215, 0.01249, 0.01282, 0.01297, 0.01308, 0.01316, 0.01322, 0.01327", \
            "0.01194, 0.01219, 0.01251, 0.01284, 0.01298, 0.01309, 0.01317, 0.01323, 0.01327", \
            "0.01199, 0.01224, 0.01256, 0.01291, 0.01313, 0.01327, 0.01334, 0.0134, 0.01344", \
            "0.01205, 0.0123, 0.01262, 0.01295, 0.01322, 0.01376, 0.01363, 0.01368, 0.01373", \
            "0.01215, 0.01239, 0.01271, 0.01307, 0.01325, 0.01337, 0.01368, 0.0138, 0.01389", \
            "0.01228, 0.01252, 0.01284, 0.01317, 0.01336, 0.01341, 0.0146, 0.01377, 0.01447");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.22038, 0.23578, 0.25431, 0.29196, 0.33515, 0.4063, 0.52525, 0.72341, 1.0536", \
            "0.23745, 0.25285, 0.27138, 0.30902, 0.35222, 0.42336, 0.54231, 0.74047, 1.0707", \
            "0.2538, 0.2692, 0.28774, 0.32542, 0.36861, 0.43975, 0.55871, 0.75686, 1.0871", \
            "0.28053, 0.29594, 0.31451, 0.35232, 0.39576, 0.46687, 0.58583, 0.78399, 1.1142", \
            "0.32048, 0.33589, 0.35446, 0.39225, 0.43604, 0.50777, 0.62664, 0.82482, 1.155", \
            "0.37725, 0.39267, 0.41125, 0.44905, 0.49256, 0.5644, 0.68507, 0.88293, 1.2132", \
            "0.45728, 0.47276, 0.49141, 0.52904, 0.5727, 0.64437, 0.76343, 0.96285, 1.2948", \
            "0.56965, 0.58525, 0.60393, 0.64157, 0.6851, 0.75615, 0.87684, 1.0773, 1.4056");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020558, 0.031373, 0.051754, 0.10282, 0.16447, 0.26723, 0.43968, 0.72732, 1.2068", \
            "0.020552, 0.031448, 0.05183, 0.10285, 0.16449, 0.26724, 0.4397, 0.72734, 1.2069", \
            "0.020568, 0.031429, 0.051899, 0.10296, 0.16452, 0.26729, 0.43972, 0.72735, 1.2069", \
            "0.020565, 0.031429, 0.051978, 0.10307, 0.16467, 0.26728, 0.43977, 0.72737, 1.2069", \
            "0.020586, 0.03143, 0.051941, 0.10295, 0.16471, 0.26775, 0.43997, 0.72755, 1.207", \
            "0.020625, 0.031449, 0.05189, 0.10289, 0.16465, 0.26739, 0.43999, 0.72789, 1.2071", \
            "0.02071, 0.031583, 0.052005, 0.10307, 0.16481, 0.26807, 0.44092, 0.72815, 1.2086", \
            "0.021105, 0.031922, 0.052241, 0.10307, 0.16488, 0.2681, 0.44085, 0.72917, 1.2075");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18725, 0.20085, 0.21726, 0.24855, 0.28328, 0.34008, 0.43485, 0.59263, 0.85552", \
            "0.20432, 0.21793, 0.23436, 0.26565, 0.30037, 0.35717, 0.45194, 0.60972, 0.87261", \
            "0.22073, 0.23434, 0.25079, 0.28212, 0.31684, 0.37362, 0.46839, 0.62618, 0.88906", \
            "0.24723, 0.26084, 0.2773, 0.30894, 0.34378, 0.40055, 0.49529, 0.65308, 0.91597", \
            "0.28581, 0.29942, 0.31587, 0.34731, 0.3829, 0.44053, 0.53534, 0.69307, 0.95595", \
            "0.339, 0.35261, 0.36906, 0.4006, 0.43638, 0.49392, 0.59241, 0.75019, 1.013", \
            "0.40893, 0.42257, 0.43896, 0.47035, 0.50621, 0.56426, 0.65778, 0.81783, 1.0744", \
            "0.49868, 0.51231, 0.52883, 0.56018, 0.59584, 0.65354, 0.74995, 0.90364, 1.1684");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017046, 0.026606, 0.042627, 0.080185, 0.12548, 0.20149, 0.32948, 0.54311, 0.89925", \
            "0.017034, 0.026659, 0.042691, 0.080222, 0.12549, 0.20152, 0.3295, 0.54312, 0.89926", \
            "0.017037, 0.026682, 0.042755, 0.080268, 0.12554, 0.20152, 0.32951, 0.54313, 0.89928", \
            "0.017034, 0.026644, 0.042718, 0.080367, 0.12561, 0.20167, 0.32955, 0.54316, 0.89931", \
            "0.017039, 0.026649, 0.042723, 0.080267, 0.12594, 0.20173, 0.32965, 0.54319, 0.89941", \
            "0.017043, 0.026663, 0.042735, 0.080352, 0.12614, 0.20249, 0.3301, 0.54375, 0.89986", \
            "0.017059, 0.026663, 0.042715, 0.080583, 0.12575, 0.20219, 0.33121, 0.54387, 0.90176", \
            "0.017013, 0.026619, 0.042735, 0.080339, 0.12566, 0.20244, 0.33103, 0.54566, 0.90271");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01184, 0.01194, 0.01213, 0.0124, 0.01257, 0.0127, 0.01281, 0.01288, 0.01293", \
            "0.01183, 0.01193, 0.01212, 0.01239, 0.01255, 0.01269, 0.0128, 0.01287, 0.01292", \
            "0.01181, 0.01191, 0.0121, 0.01238, 0.01254, 0.01268, 0.01278, 0.01286, 0.01291", \
            "0.01178, 0.01188, 0.01207, 0.01234, 0.01253, 0.01267, 0.01277, 0.01285, 0.0129", \
            "0.01175, 0.01185, 0.01204, 0.01231, 0.01253, 0.01271, 0.01281, 0.01288, 0.01294", \
            "0.01174, 0.01183, 0.01202, 0.01229, 0.01253, 0.01276, 0.01295, 0.01302, 0.01308", \
            "0.0118, 0.01189, 0.01207, 0.01234, 0.01256, 0.01277, 0.01308, 0.01386, 0.01349", \
            "0.01205, 0.01212, 0.01229, 0.01253, 0.01273, 0.01294, 0.01313, 0.01456, 0.01519");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01188, 0.01213, 0.01245, 0.01278, 0.01293, 0.01304, 0.01312, 0.01318, 0.01322", \
            "0.01188, 0.01214, 0.01246, 0.01279, 0.01294, 0.01305, 0.01313, 0.01319, 0.01324", \
            "0.0119, 0.01215, 0.01249, 0.01282, 0.01297, 0.01308, 0.01316, 0.01322, 0.01327", \
            "0.01194, 0.01219, 0.01251, 0.01284, 0.01298, 0.01309, 0.01317, 0.01322, 0.01327", \
            "0.01199, 0.01224, 0.01256, 0.01291, 0.01313, 0.01327, 0.01334, 0.0134, 0.01344", \
            "0.01205, 0.0123, 0.01262, 0.01295, 0.01322, 0.01376, 0.01363, 0.01368, 0.01373", \
            "0.01215, 0.01239, 0.01271, 0.01307, 0.01325, 0.01337, 0.01368, 0.0138, 0.01357", \
            "0.01228, 0.01252, 0.01284, 0.01317, 0.01336, 0.01341, 0.0146, 0.01376, 0.01447");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.28321, 0.29795, 0.31501, 0.34678, 0.38174, 0.43872, 0.53364, 0.69157, 0.95461", \
            "0.29979, 0.31449, 0.33155, 0.36331, 0.39826, 0.45524, 0.55016, 0.70808, 0.97113", \
            "0.31652, 0.3312, 0.34824, 0.38003, 0.41498, 0.47195, 0.56686, 0.72479, 0.98784", \
            "0.3453, 0.35996, 0.377, 0.40891, 0.44385, 0.50083, 0.59576, 0.75368, 1.0167", \
            "0.38808, 0.40272, 0.41975, 0.45166, 0.48743, 0.5453, 0.64009, 0.79805, 1.0611", \
            "0.47592, 0.48956, 0.50602, 0.5376, 0.5734, 0.63086, 0.72684, 0.88475, 1.1478", \
            "0.60199, 0.61563, 0.63221, 0.66373, 0.69943, 0.75675, 0.85213, 1.0094, 1.2651", \
            "0.77031, 0.78396, 0.80052, 0.83225, 0.86753, 0.92477, 1.0188, 1.1734, 1.4311");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.020121, 0.029215, 0.04452, 0.08127, 0.12614, 0.20185, 0.32964, 0.54315, 0.89926", \
            "0.020116, 0.02925, 0.04459, 0.081309, 0.12619, 0.20187, 0.32965, 0.54317, 0.89927", \
            "0.020135, 0.029228, 0.044677, 0.081364, 0.12618, 0.20188, 0.32966, 0.54318, 0.89928", \
            "0.020116, 0.029273, 0.044694, 0.081459, 0.12651, 0.20191, 0.32971, 0.5432, 0.89929", \
            "0.020119, 0.029244, 0.044632, 0.08146, 0.12669, 0.20258, 0.3301, 0.54344, 0.89942", \
            "0.020141, 0.029285, 0.044708, 0.081647, 0.12691, 0.20222, 0.33086, 0.54397, 0.89991", \
            "0.020171, 0.029295, 0.044731, 0.081632, 0.12652, 0.20294, 0.33165, 0.54602, 0.90116", \
            "0.020223, 0.029331, 0.044804, 0.081519, 0.12688, 0.20263, 0.33101, 0.54639, 0.90373");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01794, 0.01814, 0.01847, 0.01882, 0.01898, 0.01912, 0.01926, 0.01937, 0.01947", \
            "0.01782, 0.01801, 0.01835, 0.01869, 0.01886, 0.019, 0.01914, 0.01925, 0.01935", \
            "0.01775, 0.01794, 0.01828, 0.01862, 0.01879, 0.01894, 0.01907, 0.01919, 0.01928", \
            "0.01771, 0.01786, 0.01819, 0.01856, 0.01873, 0.01887, 0.01901, 0.01912, 0.01921", \
            "0.01772, 0.01794, 0.01827, 0.0186, 0.01881, 0.01907, 0.0192, 0.0193, 0.01939", \
            "0.01812, 0.01837, 0.01869, 0.01906, 0.01926, 0.01965, 0.01983, 0.01992, 0.02001", \
            "0.01933, 0.01956, 0.01988, 0.0202, 0.02046, 0.02063, 0.02135, 0.02182, 0.02119", \
            "0.02203, 0.02225, 0.02255, 0.02289, 0.02308, 0.02327, 0.02356, 0.02459, 0.02364");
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
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12423, 0.14477, 0.16941, 0.21312, 0.25856, 0.33045, 0.44967, 0.648, 0.97834", \
            "0.14131, 0.16186, 0.18651, 0.23021, 0.27566, 0.34753, 0.46676, 0.66508, 0.99543", \
            "0.15773, 0.17827, 0.20294, 0.24666, 0.29209, 0.36397, 0.48319, 0.68152, 1.0119", \
            "0.18423, 0.20477, 0.22944, 0.27347, 0.31895, 0.39082, 0.51006, 0.70838, 1.0387", \
            "0.22279, 0.24334, 0.26801, 0.31179, 0.35828, 0.43097, 0.55021, 0.7485, 1.0788", \
            "0.27595, 0.2965, 0.32118, 0.36507, 0.41117, 0.48364, 0.60617, 0.80459, 1.1348", \
            "0.34595, 0.36646, 0.39106, 0.43484, 0.48098, 0.5535, 0.67147, 0.86873, 1.1966", \
            "0.43597, 0.45635, 0.4809, 0.52445, 0.57046, 0.64274, 0.76316, 0.95718, 1.2888");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023315, 0.039397, 0.063036, 0.11304, 0.17166, 0.27146, 0.44216, 0.72947, 1.209", \
            "0.023306, 0.039437, 0.063083, 0.11308, 0.1717, 0.27147, 0.44218, 0.72949, 1.209", \
            "0.023302, 0.039404, 0.063085, 0.11311, 0.1717, 0.2715, 0.44221, 0.7295, 1.209", \
            "0.023291, 0.039429, 0.063098, 0.11322, 0.17178, 0.27155, 0.44221, 0.7295, 1.209", \
            "0.023305, 0.039439, 0.063115, 0.1133, 0.17222, 0.27202, 0.4425, 0.7296, 1.209", \
            "0.023304, 0.039468, 0.063176, 0.11329, 0.17234, 0.27241, 0.44352, 0.73027, 1.2094", \
            "0.023202, 0.039451, 0.063163, 0.1133, 0.17209, 0.27237, 0.44307, 0.73035, 1.2108", \
            "0.023195, 0.039309, 0.063019, 0.11317, 0.17214, 0.27224, 0.44368, 0.73186, 1.2124");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14344, 0.16816, 0.19649, 0.2419, 0.28376, 0.34462, 0.4411, 0.59943, 0.86256", \
            "0.16049, 0.18522, 0.21354, 0.25895, 0.30082, 0.36169, 0.45817, 0.6165, 0.87963", \
            "0.17683, 0.20156, 0.22987, 0.2753, 0.31718, 0.37806, 0.47454, 0.63287, 0.896", \
            "0.20359, 0.22831, 0.25662, 0.3022, 0.3443, 0.40519, 0.50168, 0.66003, 0.92317", \
            "0.24349, 0.2682, 0.29651, 0.34203, 0.38445, 0.44602, 0.54248, 0.70079, 0.96395", \
            "0.30039, 0.32503, 0.35329, 0.39884, 0.44129, 0.50302, 0.60094, 0.75932, 1.0224", \
            "0.38001, 0.40483, 0.43317, 0.47871, 0.52121, 0.58294, 0.68004, 0.84181, 1.1037", \
            "0.48882, 0.51514, 0.54439, 0.59046, 0.63311, 0.69471, 0.79234, 0.95221, 1.214");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031367, 0.048237, 0.069703, 0.10819, 0.14894, 0.21791, 0.33957, 0.54976, 0.90476", \
            "0.031393, 0.048282, 0.069789, 0.10825, 0.14898, 0.21794, 0.3396, 0.54978, 0.90477", \
            "0.031411, 0.048306, 0.069871, 0.10837, 0.14903, 0.21797, 0.33963, 0.54979, 0.90479", \
            "0.031401, 0.048299, 0.069822, 0.10862, 0.14921, 0.21807, 0.33974, 0.5498, 0.90479", \
            "0.031496, 0.048434, 0.069987, 0.10848, 0.14991, 0.2186, 0.34002, 0.54995, 0.9049", \
            "0.03163, 0.048548, 0.070108, 0.10871, 0.15008, 0.21862, 0.34131, 0.55094, 0.90504", \
            "0.032918, 0.049529, 0.070773, 0.10896, 0.1503, 0.21958, 0.34076, 0.55197, 0.90692", \
            "0.037996, 0.053844, 0.074013, 0.11107, 0.15151, 0.22037, 0.34184, 0.55327, 0.90977");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01188, 0.01198, 0.01217, 0.01243, 0.01259, 0.01273, 0.01284, 0.01292, 0.01299", \
            "0.01188, 0.01199, 0.01219, 0.01244, 0.0126, 0.01274, 0.01285, 0.01293, 0.013", \
            "0.0119, 0.01201, 0.01221, 0.01247, 0.01263, 0.01277, 0.01288, 0.01296, 0.01302", \
            "0.01194, 0.01204, 0.01224, 0.01253, 0.01261, 0.01274, 0.01286, 0.01294, 0.01301", \
            "0.01199, 0.01209, 0.01229, 0.01256, 0.01273, 0.01282, 0.01293, 0.01301, 0.01307", \
            "0.01205, 0.01215, 0.01235, 0.01263, 0.01286, 0.01309, 0.01336, 0.01343, 0.0135", \
            "0.01215, 0.01224, 0.01242, 0.01267, 0.01281, 0.01296, 0.01326, 0.01338, 0.01321", \
            "0.01228, 0.01235, 0.01252, 0.01272, 0.01292, 0.0131, 0.01358, 0.01336, 0.01409");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01186, 0.01177, 0.01195, 0.01223, 0.01238, 0.01248, 0.01256, 0.01261, 0.01265", \
            "0.01184, 0.01176, 0.01194, 0.01222, 0.01237, 0.01247, 0.01255, 0.0126, 0.01264", \
            "0.01182, 0.01173, 0.01192, 0.01221, 0.01235, 0.01246, 0.01254, 0.01259, 0.01263", \
            "0.01179, 0.01169, 0.01186, 0.0122, 0.01235, 0.01246, 0.01254, 0.0126, 0.01264", \
            "0.01176, 0.01165, 0.01179, 0.01208, 0.01237, 0.01251, 0.0126, 0.01266, 0.0127", \
            "0.01175, 0.0116, 0.0117, 0.012, 0.01229, 0.01231, 0.01246, 0.01253, 0.01259", \
            "0.01182, 0.01158, 0.01162, 0.01184, 0.01211, 0.0121, 0.01282, 0.01349, 0.01337", \
            "0.01208, 0.01167, 0.01159, 0.01173, 0.01194, 0.01234, 0.01234, 0.01331, 0.01412");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12423, 0.14477, 0.16941, 0.21312, 0.25856, 0.33045, 0.44967, 0.648, 0.97834", \
            "0.14131, 0.16186, 0.18651, 0.23021, 0.27566, 0.34753, 0.46676, 0.66508, 0.99543", \
            "0.15773, 0.17827, 0.20294, 0.24666, 0.29209, 0.36397, 0.48319, 0.68152, 1.0119", \
            "0.18422, 0.20477, 0.22944, 0.27347, 0.31895, 0.39082, 0.51006, 0.70838, 1.0387", \
            "0.22279, 0.24334, 0.26801, 0.31179, 0.35828, 0.43097, 0.55021, 0.7485, 1.0788", \
            "0.27595, 0.2965, 0.32118, 0.36507, 0.41117, 0.48364, 0.60617, 0.80459, 1.1348", \
            "0.34595, 0.36646, 0.39106, 0.43484, 0.48098, 0.55349, 0.67147, 0.86873, 1.1966", \
            "0.43597, 0.45635, 0.4809, 0.52445, 0.57046, 0.64274, 0.76316, 0.95718, 1.2888");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023315, 0.039397, 0.063036, 0.11304, 0.17166, 0.27146, 0.44216, 0.72947, 1.209", \
            "0.023306, 0.039437, 0.063083, 0.11308, 0.1717, 0.27147, 0.44218, 0.72949, 1.209", \
            "0.023302, 0.039404, 0.063085, 0.11311, 0.1717, 0.2715, 0.44221, 0.7295, 1.209", \
            "0.023291, 0.039429, 0.063098, 0.11322, 0.17178, 0.27155, 0.44221, 0.7295, 1.209", \
            "0.023305, 0.039438, 0.063115, 0.1133, 0.17222, 0.27202, 0.4425, 0.7296, 1.209", \
            "0.023304, 0.039468, 0.063176, 0.11329, 0.17234, 0.27241, 0.44352, 0.73027, 1.2094", \
            "0.023202, 0.039451, 0.063163, 0.1133, 0.17209, 0.27237, 0.44307, 0.73035, 1.2108", \
            "0.023195, 0.039309, 0.063019, 0.11317, 0.17214, 0.27224, 0.44368, 0.73186, 1.2124");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14344, 0.16816, 0.19649, 0.2419, 0.28376, 0.34462, 0.4411, 0.59943, 0.86256", \
            "0.16049, 0.18522, 0.21354, 0.25895, 0.30082, 0.36169, 0.45817, 0.6165, 0.87963", \
            "0.17683, 0.20156, 0.22987, 0.2753, 0.31718, 0.37806, 0.47454, 0.63287, 0.896", \
            "0.20359, 0.22831, 0.25662, 0.3022, 0.3443, 0.40519, 0.50168, 0.66003, 0.92317", \
            "0.24349, 0.2682, 0.29651, 0.34203, 0.38445, 0.44602, 0.54248, 0.70079, 0.96395", \
            "0.30039, 0.32503, 0.35329, 0.39884, 0.44129, 0.50302, 0.60094, 0.75932, 1.0224", \
            "0.38001, 0.40483, 0.43317, 0.47871, 0.52121, 0.58294, 0.68004, 0.8386, 1.1037", \
            "0.48882, 0.51514, 0.54439, 0.59046, 0.63311, 0.69471, 0.79234, 0.95221, 1.214");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031367, 0.048237, 0.069703, 0.10819, 0.14894, 0.21791, 0.33957, 0.54976, 0.90476", \
            "0.031393, 0.048282, 0.069789, 0.10825, 0.14898, 0.21794, 0.3396, 0.54978, 0.90477", \
            "0.031411, 0.048306, 0.069871, 0.10837, 0.14903, 0.21797, 0.33963, 0.54979, 0.90479", \
            "0.031401, 0.048299, 0.069822, 0.10862, 0.14921, 0.21807, 0.33974, 0.5498, 0.90479", \
            "0.031496, 0.048434, 0.069987, 0.10848, 0.14991, 0.2186, 0.34002, 0.54995, 0.9049", \
            "0.03163, 0.048548, 0.070108, 0.10871, 0.15008, 0.21862, 0.34131, 0.55094, 0.90504", \
            "0.032918, 0.049529, 0.070773, 0.10896, 0.1503, 0.21958, 0.34076, 0.55185, 0.90692", \
            "0.037996, 0.053844, 0.074013, 0.11107, 0.15151, 0.22037, 0.34184, 0.55261, 0.90977");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01188, 0.01198, 0.01217, 0.01243, 0.01259, 0.01273, 0.01284, 0.01292, 0.01298", \
            "0.01188, 0.01199, 0.01218, 0.01244, 0.0126, 0.01274, 0.01285, 0.01293, 0.013", \
            "0.0119, 0.01201, 0.01221, 0.01247, 0.01263, 0.01277, 0.01288, 0.01296, 0.01302", \
            "0.01194, 0.01204, 0.01224, 0.01253, 0.01261, 0.01274, 0.01286, 0.01294, 0.01301", \
            "0.01199, 0.01209, 0.01229, 0.01256, 0.01273, 0.01282, 0.01293, 0.01301, 0.01307", \
            "0.01205, 0.01216, 0.01235, 0.01263, 0.01286, 0.01309, 0.01336, 0.01343, 0.0135", \
            "0.01215, 0.01224, 0.01241, 0.01267, 0.01281, 0.01296, 0.01326, 0.01338, 0.01321", \
            "0.01228, 0.01235, 0.01252, 0.01272, 0.01292, 0.0131, 0.01358, 0.01336, 0.01408");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01184, 0.01176, 0.01194, 0.01223, 0.01238, 0.01248, 0.01256, 0.01261, 0.01265", \
            "0.01183, 0.01175, 0.01193, 0.01222, 0.01236, 0.01247, 0.01255, 0.0126, 0.01264", \
            "0.01181, 0.01172, 0.01191, 0.0122, 0.01235, 0.01246, 0.01254, 0.01259, 0.01263", \
            "0.01178, 0.01169, 0.01186, 0.01219, 0.01235, 0.01246, 0.01254, 0.0126, 0.01264", \
            "0.01175, 0.01164, 0.01179, 0.01208, 0.01237, 0.01251, 0.0126, 0.01266, 0.01271", \
            "0.01174, 0.01159, 0.0117, 0.012, 0.01229, 0.01231, 0.01246, 0.01254, 0.01259", \
            "0.0118, 0.01157, 0.01162, 0.01184, 0.01211, 0.0121, 0.01283, 0.01342, 0.01338", \
            "0.01205, 0.01165, 0.01157, 0.01172, 0.01194, 0.01234, 0.01235, 0.01333, 0.01413");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.2015, 0.22848, 0.25889, 0.30846, 0.35713, 0.43091, 0.55095, 0.74973, 1.0804", \
            "0.21807, 0.24502, 0.27542, 0.32499, 0.37366, 0.44744, 0.56748, 0.76625, 1.0969", \
            "0.23481, 0.26173, 0.29211, 0.3417, 0.39037, 0.46414, 0.58418, 0.78296, 1.1136", \
            "0.26359, 0.29049, 0.32085, 0.37052, 0.41916, 0.49292, 0.61298, 0.81176, 1.1425", \
            "0.32271, 0.34295, 0.36684, 0.41322, 0.46252, 0.53686, 0.65694, 0.85567, 1.1864", \
            "0.41389, 0.43427, 0.45822, 0.50108, 0.54675, 0.61908, 0.73795, 0.93639, 1.2669", \
            "0.53925, 0.55995, 0.58415, 0.62696, 0.67267, 0.74436, 0.86295, 1.0617, 1.3842", \
            "0.70636, 0.72761, 0.75208, 0.79518, 0.84063, 0.91192, 1.0295, 1.2302, 1.5575");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.035391, 0.053932, 0.077902, 0.12679, 0.18323, 0.28013, 0.44814, 0.73411, 1.2133", \
            "0.035386, 0.053948, 0.077946, 0.12685, 0.18326, 0.28016, 0.44817, 0.73412, 1.2133", \
            "0.035391, 0.053954, 0.077986, 0.12691, 0.18331, 0.28019, 0.44818, 0.73414, 1.2133", \
            "0.035386, 0.053946, 0.077959, 0.127, 0.18354, 0.28024, 0.44823, 0.73417, 1.2133", \
            "0.035429, 0.053997, 0.07801, 0.12733, 0.18391, 0.28072, 0.44845, 0.73412, 1.2133", \
            "0.035531, 0.054068, 0.078098, 0.12699, 0.18376, 0.28066, 0.44901, 0.73433, 1.2137", \
            "0.035818, 0.05436, 0.078351, 0.12712, 0.18418, 0.28119, 0.44845, 0.7364, 1.2146", \
            "0.036594, 0.054948, 0.078773, 0.12739, 0.18401, 0.2812, 0.44913, 0.73611, 1.2142");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01794, 0.01794, 0.01813, 0.01843, 0.01863, 0.01881, 0.01894, 0.01904, 0.01912", \
            "0.01782, 0.01782, 0.018, 0.0183, 0.0185, 0.01868, 0.01881, 0.01891, 0.01899", \
            "0.01775, 0.01775, 0.01793, 0.01824, 0.01844, 0.01862, 0.01875, 0.01885, 0.01893", \
            "0.01771, 0.01766, 0.01784, 0.01819, 0.01839, 0.01856, 0.0187, 0.0188, 0.01888", \
            "0.01772, 0.01773, 0.01789, 0.01815, 0.01843, 0.01862, 0.01878, 0.01889, 0.01899", \
            "0.01812, 0.01813, 0.01826, 0.01848, 0.01871, 0.01907, 0.01929, 0.01936, 0.01943", \
            "0.01933, 0.01927, 0.01935, 0.01958, 0.01973, 0.02005, 0.02022, 0.02049, 0.02074", \
            "0.02203, 0.02189, 0.0219, 0.02205, 0.0222, 0.02244, 0.02269, 0.02276, 0.02278");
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
          values ("0.007393, 0.007023, 0.007065, 0.007411, 0.008409, 0.0108, 0.01613");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01243, 0.01212, 0.01219, 0.01255, 0.01357, 0.01598, 0.02133");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.14432, 0.15854, 0.21749, 0.3055, 0.46919, 0.64008");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.13051, 0.14441, 0.19921, 0.26043, 0.35643, 0.44343");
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
          values ("0.01573, 0.01543, 0.01538, 0.01558, 0.01632, 0.01824, 0.02265");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02127, 0.02097, 0.02102, 0.02136, 0.02229, 0.02444, 0.02911");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19609, 0.1688, 0.1477, 0.12548, 0.085226, 0.043277", \
            "0.22693, 0.20006, 0.17878, 0.15682, 0.1163, 0.074356", \
            "0.27493, 0.24789, 0.22667, 0.20465, 0.16423, 0.12228", \
            "0.3298, 0.30251, 0.2811, 0.25925, 0.21863, 0.17668", \
            "0.42015, 0.39312, 0.37157, 0.34939, 0.30889, 0.26694", \
            "0.50923, 0.48181, 0.46009, 0.4378, 0.39714, 0.35494");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.22187, 0.18626, 0.14341, 0.096359, 0.016359, -0.063891", \
            "0.25004, 0.21412, 0.17154, 0.12416, 0.044514, -0.0364", \
            "0.29899, 0.26282, 0.22024, 0.17282, 0.093165, 0.012345", \
            "0.3564, 0.32012, 0.27753, 0.23013, 0.1505, 0.069545", \
            "0.45555, 0.41945, 0.37689, 0.32943, 0.24962, 0.16881", \
            "0.56302, 0.52698, 0.48447, 0.43693, 0.35702, 0.27614");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.12044, -0.10444, -0.092205, -0.076854, -0.046822, -0.011733", \
            "-0.15161, -0.13666, -0.12373, -0.1084, -0.078136, -0.043046", \
            "-0.19936, -0.18439, -0.17167, -0.15635, -0.126, -0.090919", \
            "-0.25394, -0.23894, -0.22606, -0.21082, -0.18044, -0.14533", \
            "-0.34398, -0.32912, -0.31646, -0.30107, -0.2707, -0.23542", \
            "-0.4326, -0.41741, -0.40476, -0.38939, -0.35899, -0.32368");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.12277, -0.09557, -0.061978, -0.024064, 0.040919, 0.11123", \
            "-0.15055, -0.12334, -0.09029, -0.052075, 0.01347, 0.08276", \
            "-0.19855, -0.17135, -0.13836, -0.10019, -0.034662, 0.034953", \
            "-0.25444, -0.22736, -0.19393, -0.15588, -0.090441, -0.020913", \
            "-0.35069, -0.32319, -0.29014, -0.25211, -0.18668, -0.11715", \
            "-0.45492, -0.42689, -0.39385, -0.35585, -0.29041, -0.22078");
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
          values ("-0.002546, -0.002546, -0.002546, -0.002545, -0.002545, -0.002544, -0.002543");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002626, 0.00257, 0.002564, 0.00256, 0.002558, 0.002558, 0.002558");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.12775, 0.10054, 0.079524, 0.057461, 0.017211, -0.024189", \
            "0.15658, 0.12958, 0.10794, 0.085862, 0.045427, 0.0037764", \
            "0.20697, 0.1794, 0.15657, 0.13327, 0.09218, 0.050367", \
            "0.28, 0.25093, 0.22548, 0.1995, 0.15651, 0.1135", \
            "0.42559, 0.39513, 0.36393, 0.33278, 0.28318, 0.23592", \
            "0.60431, 0.57229, 0.53709, 0.50104, 0.44478, 0.39327");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.10425, -0.08203, -0.064468, -0.044628, -0.0097657, 0.010885, 0.028087", \
            "-0.11924, -0.096901, -0.079179, -0.05942, -0.024, -0.003235, 0.014258", \
            "-0.13352, -0.11146, -0.093172, -0.073492, -0.037911, -0.017104, 0.00075455", \
            "-0.18292, -0.16069, -0.14093, -0.12043, -0.085012, -0.063799, -0.045534", \
            "-0.25142, -0.2277, -0.20621, -0.18424, -0.14735, -0.1267, -0.10901", \
            "-0.38463, -0.35944, -0.33419, -0.30967, -0.27022, -0.24821, -0.23041", \
            "-0.54273, -0.5177, -0.49163, -0.46694, -0.42577, -0.40271, -0.38473");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.10624, 0.14431, 0.22025, 0.3086, 0.46832, 0.64432");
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
          values ("-0.001849, -0.00186, -0.00187, -0.001881, -0.00189, -0.001896, -0.001899");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002546, 0.002557, 0.002568, 0.002579, 0.00259, 0.002598, 0.002607");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19586, 0.16857, 0.14747, 0.12524, 0.084993, 0.043058", \
            "0.22673, 0.1999, 0.17862, 0.15666, 0.11615, 0.07421", \
            "0.27473, 0.24779, 0.22657, 0.20454, 0.16412, 0.12218", \
            "0.32971, 0.30241, 0.28097, 0.25916, 0.21854, 0.1766", \
            "0.42007, 0.39304, 0.3715, 0.34932, 0.30882, 0.26663", \
            "0.50874, 0.48176, 0.46001, 0.43772, 0.39707, 0.35489");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.22181, 0.18632, 0.14332, 0.096301, 0.016301, -0.063949", \
            "0.25028, 0.21408, 0.17151, 0.12414, 0.044494, -0.036421", \
            "0.29853, 0.26285, 0.22024, 0.17282, 0.093173, 0.012344", \
            "0.35623, 0.32014, 0.27755, 0.23015, 0.15052, 0.069572", \
            "0.45561, 0.41949, 0.37693, 0.32947, 0.24966, 0.16886", \
            "0.56306, 0.52702, 0.48451, 0.43698, 0.35706, 0.27618");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.1202, -0.1042, -0.091977, -0.076284, -0.046412, -0.011655", \
            "-0.15149, -0.13645, -0.12361, -0.10823, -0.077972, -0.042855", \
            "-0.19924, -0.18428, -0.17155, -0.15624, -0.12589, -0.090807", \
            "-0.25385, -0.23885, -0.22595, -0.21073, -0.18034, -0.14523", \
            "-0.3439, -0.32904, -0.31638, -0.30099, -0.27062, -0.23538", \
            "-0.43252, -0.41734, -0.40468, -0.38931, -0.35892, -0.3236");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.12968, -0.10204, -0.068245, -0.030229, 0.03498, 0.10541", \
            "-0.15676, -0.12957, -0.096374, -0.058026, 0.0076877, 0.077183", \
            "-0.20701, -0.17997, -0.14683, -0.10854, -0.042813, 0.026996", \
            "-0.26684, -0.23955, -0.20597, -0.1677, -0.10196, -0.032186", \
            "-0.36733, -0.33957, -0.30645, -0.26823, -0.20245, -0.13258", \
            "-0.47315, -0.44545, -0.41234, -0.37418, -0.3084, -0.2384");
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
          values ("-0.0007093, -0.0009295, -0.0008725, -0.0006115, 9.399e-5, 0.001755, 0.005409");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007138, 0.00697, 0.00706, 0.007352, 0.008088, 0.009777, 0.01345");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19994, 0.17267, 0.15132, 0.12935, 0.0891, 0.047153", \
            "0.23018, 0.20326, 0.18202, 0.16003, 0.11954, 0.077595", \
            "0.27621, 0.24847, 0.22733, 0.20532, 0.16489, 0.12294", \
            "0.32991, 0.30301, 0.28159, 0.25982, 0.21918, 0.17724", \
            "0.42247, 0.39542, 0.37394, 0.35179, 0.31133, 0.26938", \
            "0.51847, 0.49149, 0.46981, 0.44759, 0.40696, 0.36501");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.23178, 0.2049, 0.18395, 0.16172, 0.12122, 0.079607", \
            "0.26462, 0.23765, 0.21632, 0.19448, 0.15376, 0.11214", \
            "0.30219, 0.27511, 0.25392, 0.23187, 0.19152, 0.14966", \
            "0.34255, 0.31589, 0.29459, 0.27263, 0.23213, 0.19027", \
            "0.40965, 0.38242, 0.36124, 0.33922, 0.29878, 0.25691", \
            "0.4734, 0.44576, 0.42452, 0.40249, 0.36202, 0.32016");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.16137, -0.13411, -0.10032, -0.062297, 0.0034897, 0.072892", \
            "-0.19364, -0.1672, -0.13353, -0.095582, -0.029768, 0.039896", \
            "-0.23285, -0.20572, -0.17275, -0.13441, -0.068708, 0.0010811", \
            "-0.27768, -0.25097, -0.21736, -0.1791, -0.11333, -0.043602", \
            "-0.35876, -0.33125, -0.29812, -0.25975, -0.19389, -0.12408", \
            "-0.44751, -0.42028, -0.38713, -0.34876, -0.28284, -0.21299");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.13578, -0.10821, -0.074409, -0.036391, 0.029382, 0.098801", \
            "-0.16356, -0.13632, -0.10319, -0.064812, 0.00089788, 0.07068", \
            "-0.20653, -0.17923, -0.14619, -0.1079, -0.042185, 0.027578", \
            "-0.25892, -0.23203, -0.19847, -0.16014, -0.094398, -0.024629", \
            "-0.34976, -0.32225, -0.28913, -0.25088, -0.18509, -0.11521", \
            "-0.44811, -0.42017, -0.38706, -0.34888, -0.28307, -0.21311");
        }
      }
    }
  }
}
