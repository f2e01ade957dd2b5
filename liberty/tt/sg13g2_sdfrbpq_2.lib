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
  cell (sg13g2_sdfrbpq_2) {
    area : 65.3184;
    cell_leakage_power : 646.41;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 665.919;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q";
      value : 655.946;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q";
      value : 659.524;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q";
      value : 645.21;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 660.536;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 670.975;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 650.565;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 661.002;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q";
      value : 654.142;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q";
      value : 664.578;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 750.988;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
      value : 625.932;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q";
      value : 655.896;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q";
      value : 649.555;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q";
      value : 626.672;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q";
      value : 616.679;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 761.669;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 636.615;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q";
      value : 644.167;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&Q";
      value : 654.607;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q";
      value : 732.447;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&Q";
      value : 607.391;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!Q";
      value : 722.454;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&Q";
      value : 597.401;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 639.88;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q";
      value : 629.908;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q";
      value : 633.485;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q";
      value : 619.172;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 639.445;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 628.793;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 629.473;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 618.823;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q";
      value : 633.05;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&Q";
      value : 622.399;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 694.601;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&Q";
      value : 619.159;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q";
      value : 629.853;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q";
      value : 623.512;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q";
      value : 600.63;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!Q";
      value : 590.638;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 705.283;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 629.843;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!Q";
      value : 623.08;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&Q";
      value : 612.427;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!Q";
      value : 676.058;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&Q";
      value : 600.62;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!Q";
      value : 666.067;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&Q";
      value : 590.625;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.17867, 0.20041, 0.22451, 0.26666, 0.3113, 0.38316, 0.5025, 0.70091, 1.0313", \
            "0.19544, 0.21718, 0.24127, 0.28343, 0.32806, 0.39993, 0.51926, 0.71767, 1.0481", \
            "0.21154, 0.23327, 0.25738, 0.29959, 0.34422, 0.41607, 0.53541, 0.73382, 1.0642", \
            "0.23794, 0.25968, 0.28381, 0.32617, 0.37111, 0.44297, 0.5623, 0.76071, 1.0911", \
            "0.27683, 0.29856, 0.32268, 0.36503, 0.41032, 0.48257, 0.60188, 0.80022, 1.1306", \
            "0.33084, 0.35259, 0.37672, 0.41896, 0.46429, 0.53714, 0.65475, 0.85312, 1.1834", \
            "0.40255, 0.42445, 0.44867, 0.49088, 0.53612, 0.60813, 0.72902, 0.92712, 1.2563", \
            "0.49627, 0.51835, 0.54268, 0.58491, 0.63011, 0.7023, 0.82173, 1.0153, 1.3481");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029758, 0.044319, 0.065352, 0.11391, 0.1733, 0.27437, 0.44606, 0.73351, 1.213", \
            "0.029758, 0.04436, 0.06549, 0.11394, 0.17333, 0.27439, 0.44608, 0.73352, 1.213", \
            "0.029772, 0.044354, 0.065428, 0.11404, 0.17339, 0.27441, 0.44609, 0.73355, 1.213", \
            "0.029769, 0.044362, 0.0655, 0.11411, 0.17337, 0.27451, 0.4461, 0.73357, 1.213", \
            "0.02981, 0.044369, 0.065519, 0.1142, 0.17371, 0.27465, 0.44625, 0.73355, 1.213", \
            "0.029929, 0.044472, 0.065595, 0.11414, 0.17361, 0.27507, 0.44741, 0.73431, 1.2134", \
            "0.03035, 0.044843, 0.065902, 0.11435, 0.17394, 0.27511, 0.44691, 0.73528, 1.2133", \
            "0.030783, 0.045275, 0.066253, 0.1146, 0.17406, 0.27503, 0.44747, 0.73483, 1.2151");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18614, 0.20614, 0.22777, 0.26405, 0.30093, 0.35895, 0.45434, 0.61249, 0.87562", \
            "0.20319, 0.2232, 0.24486, 0.28114, 0.31803, 0.37605, 0.47143, 0.62958, 0.89271", \
            "0.21951, 0.23952, 0.26121, 0.29753, 0.33442, 0.39244, 0.48782, 0.64596, 0.9091", \
            "0.24558, 0.26559, 0.28725, 0.32375, 0.36069, 0.41869, 0.51408, 0.67222, 0.93535", \
            "0.28336, 0.30337, 0.32505, 0.36134, 0.39986, 0.45966, 0.5549, 0.71306, 0.97617", \
            "0.33505, 0.35506, 0.37669, 0.41306, 0.45112, 0.51166, 0.60473, 0.76283, 1.0259", \
            "0.40286, 0.4229, 0.4445, 0.48097, 0.51886, 0.57775, 0.67137, 0.82854, 1.0876", \
            "0.49045, 0.5105, 0.53218, 0.5686, 0.60623, 0.66427, 0.75941, 0.91113, 1.1783");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.028684, 0.040418, 0.056856, 0.093033, 0.13635, 0.21026, 0.33677, 0.54978, 0.90576", \
            "0.028681, 0.040453, 0.056909, 0.093071, 0.13641, 0.21027, 0.33678, 0.54979, 0.90577", \
            "0.028684, 0.040468, 0.056944, 0.093146, 0.13644, 0.21029, 0.33681, 0.5498, 0.90578", \
            "0.02869, 0.04047, 0.056953, 0.093379, 0.13655, 0.21035, 0.33681, 0.54985, 0.9058", \
            "0.028696, 0.040474, 0.056973, 0.093188, 0.13702, 0.21097, 0.33717, 0.55003, 0.90591", \
            "0.028698, 0.040477, 0.056982, 0.093276, 0.1369, 0.2111, 0.33808, 0.55078, 0.906", \
            "0.0287, 0.04049, 0.056964, 0.093333, 0.13692, 0.21127, 0.33742, 0.5512, 0.90822", \
            "0.028669, 0.040461, 0.057002, 0.093316, 0.13696, 0.21133, 0.33847, 0.55281, 0.91067");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01312, 0.01309, 0.01326, 0.01353, 0.01369, 0.01382, 0.01392, 0.01398, 0.01403", \
            "0.01307, 0.01304, 0.01321, 0.01348, 0.01365, 0.01377, 0.01387, 0.01393, 0.01398", \
            "0.01301, 0.01298, 0.01316, 0.01344, 0.0136, 0.01373, 0.01382, 0.01389, 0.01393", \
            "0.01296, 0.01293, 0.0131, 0.01339, 0.01356, 0.01369, 0.01378, 0.01385, 0.01389", \
            "0.01292, 0.01289, 0.01305, 0.01333, 0.01353, 0.01367, 0.01376, 0.01382, 0.01387", \
            "0.01294, 0.01289, 0.01305, 0.01332, 0.01352, 0.01375, 0.01375, 0.01382, 0.01387", \
            "0.01306, 0.013, 0.01315, 0.0134, 0.01359, 0.01377, 0.01388, 0.01406, 0.01384", \
            "0.01342, 0.01334, 0.01348, 0.01372, 0.01389, 0.01406, 0.01417, 0.01419, 0.01527");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01327, 0.01328, 0.01356, 0.01389, 0.01405, 0.01417, 0.01426, 0.01431, 0.01436", \
            "0.01328, 0.0133, 0.01358, 0.01391, 0.01407, 0.01419, 0.01427, 0.01433, 0.01437", \
            "0.01333, 0.01335, 0.01363, 0.01396, 0.01412, 0.01424, 0.01432, 0.01438, 0.01442", \
            "0.0134, 0.01342, 0.0137, 0.01403, 0.0142, 0.01431, 0.0144, 0.01445, 0.01449", \
            "0.0135, 0.01352, 0.0138, 0.01414, 0.01431, 0.01441, 0.0145, 0.01455, 0.01459", \
            "0.01363, 0.01364, 0.01392, 0.01425, 0.01443, 0.01462, 0.01484, 0.0149, 0.01494", \
            "0.0138, 0.01381, 0.01408, 0.0144, 0.01457, 0.01473, 0.01502, 0.01514, 0.01505", \
            "0.01402, 0.01404, 0.0143, 0.01462, 0.01479, 0.01491, 0.01493, 0.01521, 0.01594");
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
          values ("0.17867, 0.20041, 0.22451, 0.26666, 0.3113, 0.38316, 0.5025, 0.70091, 1.0313", \
            "0.19544, 0.21718, 0.24127, 0.28343, 0.32806, 0.39993, 0.51926, 0.71767, 1.0481", \
            "0.21154, 0.23327, 0.25738, 0.29959, 0.34422, 0.41607, 0.53541, 0.73382, 1.0642", \
            "0.23794, 0.25968, 0.28381, 0.32617, 0.37111, 0.44297, 0.5623, 0.76071, 1.0911", \
            "0.27683, 0.29856, 0.32268, 0.36503, 0.41032, 0.48257, 0.60188, 0.80022, 1.1306", \
            "0.33084, 0.35259, 0.37672, 0.41896, 0.46429, 0.53714, 0.65475, 0.85312, 1.1834", \
            "0.40255, 0.42445, 0.44867, 0.49088, 0.53612, 0.60813, 0.72901, 0.92712, 1.2563", \
            "0.49627, 0.51835, 0.54268, 0.58491, 0.63011, 0.7023, 0.82172, 1.0153, 1.3481");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029758, 0.044319, 0.065352, 0.11391, 0.1733, 0.27437, 0.44606, 0.73351, 1.213", \
            "0.029758, 0.04436, 0.06549, 0.11394, 0.17333, 0.27439, 0.44608, 0.73352, 1.213", \
            "0.029772, 0.044354, 0.065428, 0.11404, 0.17339, 0.27441, 0.44609, 0.73355, 1.213", \
            "0.029769, 0.044362, 0.0655, 0.11411, 0.17337, 0.27451, 0.4461, 0.73357, 1.213", \
            "0.02981, 0.044369, 0.065519, 0.1142, 0.17371, 0.27465, 0.44625, 0.73355, 1.213", \
            "0.029929, 0.044472, 0.065595, 0.11414, 0.17361, 0.27507, 0.44741, 0.73431, 1.2134", \
            "0.03035, 0.044843, 0.065902, 0.11435, 0.17394, 0.27511, 0.44691, 0.73528, 1.2133", \
            "0.030783, 0.045275, 0.066253, 0.1146, 0.17406, 0.27503, 0.44747, 0.73483, 1.2151");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18614, 0.20614, 0.22777, 0.26405, 0.30093, 0.35895, 0.45434, 0.61249, 0.87562", \
            "0.20319, 0.2232, 0.24486, 0.28114, 0.31803, 0.37605, 0.47143, 0.62958, 0.89271", \
            "0.21951, 0.23952, 0.26121, 0.29753, 0.33442, 0.39244, 0.48782, 0.64596, 0.9091", \
            "0.24558, 0.26559, 0.28725, 0.32375, 0.36069, 0.41869, 0.51408, 0.67222, 0.93535", \
            "0.28336, 0.30337, 0.32505, 0.36134, 0.39986, 0.45966, 0.5549, 0.71306, 0.97617", \
            "0.33505, 0.35506, 0.37669, 0.41306, 0.45112, 0.51166, 0.60473, 0.76283, 1.0259", \
            "0.40286, 0.4229, 0.4445, 0.48097, 0.51886, 0.57775, 0.67137, 0.82854, 1.0876", \
            "0.49045, 0.5105, 0.53218, 0.5686, 0.60623, 0.66427, 0.75941, 0.91113, 1.1783");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.028684, 0.040418, 0.056856, 0.093033, 0.13635, 0.21026, 0.33677, 0.54978, 0.90576", \
            "0.028681, 0.040453, 0.056909, 0.093071, 0.13641, 0.21027, 0.33678, 0.54979, 0.90577", \
            "0.028684, 0.040468, 0.056944, 0.093146, 0.13644, 0.21029, 0.33681, 0.5498, 0.90578", \
            "0.02869, 0.04047, 0.056953, 0.093379, 0.13655, 0.21035, 0.33681, 0.54985, 0.9058", \
            "0.028696, 0.040474, 0.056973, 0.093188, 0.13702, 0.21097, 0.33717, 0.55003, 0.90591", \
            "0.028698, 0.040477, 0.056982, 0.093276, 0.1369, 0.2111, 0.33808, 0.55078, 0.906", \
            "0.0287, 0.04049, 0.056964, 0.093333, 0.13692, 0.21127, 0.33742, 0.5512, 0.90822", \
            "0.028669, 0.040461, 0.057002, 0.093316, 0.13696, 0.21133, 0.33847, 0.55281, 0.91067");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0131, 0.01307, 0.01324, 0.01352, 0.01368, 0.01381, 0.01391, 0.01397, 0.01402", \
            "0.01304, 0.01302, 0.01319, 0.01347, 0.01363, 0.01376, 0.01386, 0.01392, 0.01397", \
            "0.01299, 0.01296, 0.01314, 0.01343, 0.01359, 0.01372, 0.01381, 0.01388, 0.01392", \
            "0.01293, 0.0129, 0.01308, 0.01337, 0.01355, 0.01368, 0.01377, 0.01384, 0.01388", \
            "0.01289, 0.01286, 0.01303, 0.01332, 0.01352, 0.01366, 0.01375, 0.01381, 0.01385", \
            "0.01291, 0.01286, 0.01303, 0.0133, 0.0135, 0.01373, 0.01373, 0.01381, 0.01386", \
            "0.01303, 0.01297, 0.01312, 0.01338, 0.01357, 0.01375, 0.01387, 0.01405, 0.01383", \
            "0.01337, 0.01331, 0.01345, 0.0137, 0.01387, 0.01404, 0.01416, 0.01417, 0.01526");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01327, 0.01328, 0.01356, 0.01389, 0.01405, 0.01417, 0.01426, 0.01431, 0.01436", \
            "0.01328, 0.0133, 0.01358, 0.01391, 0.01407, 0.01419, 0.01427, 0.01433, 0.01437", \
            "0.01333, 0.01335, 0.01363, 0.01396, 0.01412, 0.01424, 0.01432, 0.01438, 0.01442", \
            "0.0134, 0.01342, 0.0137, 0.01403, 0.0142, 0.01431, 0.0144, 0.01445, 0.01449", \
            "0.0135, 0.01352, 0.0138, 0.01414, 0.01431, 0.01441, 0.0145, 0.01455, 0.01459", \
            "0.01363, 0.01364, 0.01392, 0.01425, 0.01443, 0.01462, 0.01484, 0.0149, 0.01494", \
            "0.0138, 0.01381, 0.01408, 0.0144, 0.01457, 0.01473, 0.01501, 0.01514, 0.01505", \
            "0.01402, 0.01404, 0.0143, 0.01462, 0.01479, 0.01491, 0.01493, 0.01521, 0.01593");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!SCE";
        sdf_cond : "SCE == 1'b0";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.17867, 0.20041, 0.22451, 0.26666, 0.3113, 0.38316, 0.5025, 0.70091, 1.0313", \
            "0.19544, 0.21718, 0.24127, 0.28343, 0.32806, 0.39993, 0.51926, 0.71767, 1.0481", \
            "0.21153, 0.23327, 0.25738, 0.29959, 0.34422, 0.41607, 0.53541, 0.73382, 1.0642", \
            "0.23794, 0.25968, 0.28381, 0.32617, 0.37111, 0.44297, 0.5623, 0.76071, 1.0911", \
            "0.27683, 0.29856, 0.32268, 0.36503, 0.41032, 0.48257, 0.60188, 0.80022, 1.1306", \
            "0.33084, 0.35259, 0.37672, 0.41896, 0.46429, 0.53714, 0.65475, 0.85312, 1.1834", \
            "0.40255, 0.42445, 0.44867, 0.49088, 0.53612, 0.60813, 0.72902, 0.92712, 1.2563", \
            "0.49627, 0.51835, 0.54268, 0.58491, 0.63011, 0.7023, 0.82173, 1.0153, 1.3481");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029758, 0.044319, 0.065352, 0.11391, 0.1733, 0.27437, 0.44606, 0.73351, 1.213", \
            "0.029758, 0.04436, 0.06549, 0.11394, 0.17333, 0.27439, 0.44608, 0.73352, 1.213", \
            "0.029772, 0.044354, 0.065428, 0.11404, 0.17339, 0.27441, 0.44609, 0.73355, 1.213", \
            "0.029769, 0.044362, 0.0655, 0.11411, 0.17337, 0.27451, 0.4461, 0.73357, 1.213", \
            "0.02981, 0.044369, 0.065519, 0.1142, 0.17371, 0.27465, 0.44625, 0.73355, 1.213", \
            "0.029929, 0.044472, 0.065595, 0.11414, 0.17361, 0.27507, 0.44741, 0.73431, 1.2134", \
            "0.03035, 0.044843, 0.065902, 0.11435, 0.17394, 0.27511, 0.44691, 0.73528, 1.2133", \
            "0.030783, 0.045275, 0.066253, 0.1146, 0.17406, 0.27503, 0.44747, 0.73483, 1.2151");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18614, 0.20614, 0.22777, 0.26405, 0.30093, 0.35895, 0.45434, 0.61249, 0.87562", \
            "0.20319, 0.2232, 0.24486, 0.28114, 0.31803, 0.37605, 0.47143, 0.62958, 0.89271", \
            "0.21951, 0.23952, 0.26121, 0.29753, 0.33442, 0.39244, 0.48782, 0.64596, 0.9091", \
            "0.24558, 0.26559, 0.28725, 0.32375, 0.36069, 0.41869, 0.51408, 0.67222, 0.93535", \
            "0.28336, 0.30337, 0.32505, 0.36134, 0.39986, 0.45966, 0.5549, 0.71306, 0.97617", \
            "0.33505, 0.35506, 0.37669, 0.41306, 0.45112, 0.51166, 0.60473, 0.76283, 1.0259", \
            "0.40286, 0.4229, 0.4445, 0.48097, 0.51886, 0.57775, 0.67137, 0.82854, 1.0876", \
            "0.49045, 0.5105, 0.53218, 0.5686, 0.60623, 0.66427, 0.75941, 0.91113, 1.1783");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.028684, 0.040418, 0.056856, 0.093033, 0.13635, 0.21026, 0.33677, 0.54978, 0.90576", \
            "0.028681, 0.040453, 0.056909, 0.093071, 0.13641, 0.21027, 0.33678, 0.54979, 0.90577", \
            "0.028684, 0.040468, 0.056944, 0.093146, 0.13644, 0.21029, 0.33681, 0.5498, 0.90578", \
            "0.02869, 0.04047, 0.056953, 0.093379, 0.13655, 0.21035, 0.33681, 0.54985, 0.9058", \
            "0.028696, 0.040474, 0.056973, 0.093188, 0.13702, 0.21097, 0.33717, 0.55003, 0.90591", \
            "0.028698, 0.040477, 0.056982, 0.093276, 0.1369, 0.2111, 0.33808, 0.55078, 0.906", \
            "0.0287, 0.04049, 0.056964, 0.093333, 0.13692, 0.21127, 0.33742, 0.5512, 0.90822", \
            "0.028669, 0.040461, 0.057002, 0.093316, 0.13696, 0.21133, 0.33847, 0.55281, 0.91067");
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!SCE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01312, 0.01309, 0.01326, 0.01353, 0.01369, 0.01382, 0.01392, 0.01398, 0.01403", \
            "0.01307, 0.01304, 0.01321, 0.01348, 0.01365, 0.01377, 0.01387, 0.01393, 0.01398", \
            "0.01301, 0.01298, 0.01316, 0.01344, 0.0136, 0.01373, 0.01382, 0.01389, 0.01393", \
            "0.01296, 0.01293, 0.0131, 0.01339, 0.01356, 0.01369, 0.01378, 0.01385, 0.01389", \
            "0.01292, 0.01289, 0.01305, 0.01333, 0.01353, 0.01367, 0.01376, 0.01382, 0.01387", \
            "0.01294, 0.01289, 0.01305, 0.01332, 0.01352, 0.01375, 0.01375, 0.01382, 0.01387", \
            "0.01306, 0.013, 0.01315, 0.0134, 0.01359, 0.01377, 0.01388, 0.01406, 0.01384", \
            "0.01342, 0.01334, 0.01348, 0.01372, 0.01389, 0.01406, 0.01417, 0.01419, 0.01527");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01327, 0.01328, 0.01356, 0.01389, 0.01405, 0.01417, 0.01426, 0.01431, 0.01436", \
            "0.01328, 0.0133, 0.01358, 0.01391, 0.01407, 0.01419, 0.01427, 0.01433, 0.01437", \
            "0.01333, 0.01335, 0.01363, 0.01396, 0.01412, 0.01424, 0.01432, 0.01438, 0.01442", \
            "0.0134, 0.01342, 0.0137, 0.01403, 0.0142, 0.01431, 0.0144, 0.01445, 0.01449", \
            "0.0135, 0.01352, 0.0138, 0.01414, 0.01431, 0.01441, 0.0145, 0.01455, 0.01459", \
            "0.01363, 0.01364, 0.01392, 0.01425, 0.01443, 0.01461, 0.01483, 0.0149, 0.01494", \
            "0.0138, 0.01381, 0.01408, 0.0144, 0.01457, 0.01473, 0.01502, 0.01514, 0.01505", \
            "0.01402, 0.01404, 0.0143, 0.01462, 0.01479, 0.01491, 0.01493, 0.01521, 0.01594");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1116, 0.1318, 0.15509, 0.19387, 0.23021, 0.28681, 0.38123, 0.53883, 0.80166", \
            "0.12854, 0.14871, 0.17196, 0.21072, 0.24707, 0.30368, 0.3981, 0.55571, 0.81853", \
            "0.1458, 0.16595, 0.18917, 0.22789, 0.26425, 0.32087, 0.4153, 0.57292, 0.83575", \
            "0.18037, 0.20046, 0.22361, 0.26225, 0.29861, 0.35524, 0.44971, 0.60733, 0.87019", \
            "0.24461, 0.26582, 0.28958, 0.32813, 0.36465, 0.42131, 0.51572, 0.67329, 0.93616", \
            "0.33812, 0.36337, 0.39163, 0.43315, 0.4692, 0.52563, 0.62086, 0.77806, 1.0407", \
            "0.46582, 0.496, 0.5315, 0.57758, 0.61281, 0.668, 0.76175, 0.92057, 1.1812", \
            "0.63717, 0.6742, 0.71833, 0.76845, 0.8022, 0.85579, 0.94836, 1.1063, 1.3588");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029428, 0.042573, 0.061114, 0.09467, 0.13436, 0.20517, 0.33065, 0.54384, 0.89994", \
            "0.029419, 0.042591, 0.061152, 0.094712, 0.13438, 0.20519, 0.33067, 0.54385, 0.89995", \
            "0.029398, 0.042611, 0.061222, 0.094743, 0.13443, 0.20522, 0.33067, 0.54386, 0.89996", \
            "0.029453, 0.042721, 0.061289, 0.094956, 0.13456, 0.20522, 0.33079, 0.54387, 0.89996", \
            "0.03559, 0.047309, 0.064102, 0.095634, 0.13554, 0.20614, 0.33095, 0.54403, 0.90011", \
            "0.050522, 0.063242, 0.079079, 0.1039, 0.13885, 0.20851, 0.33345, 0.54489, 0.90043", \
            "0.073692, 0.088327, 0.10374, 0.11798, 0.14605, 0.21081, 0.33292, 0.54678, 0.90315", \
            "0.10726, 0.1239, 0.13656, 0.13617, 0.15423, 0.21398, 0.33422, 0.54795, 0.90601");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.02473, 0.02472, 0.02499, 0.02533, 0.02551, 0.02565, 0.02576, 0.02585, 0.02592", \
            "0.02452, 0.02452, 0.02478, 0.02511, 0.02529, 0.02544, 0.02555, 0.02564, 0.02571", \
            "0.02441, 0.02439, 0.02463, 0.02495, 0.02514, 0.02529, 0.02541, 0.02551, 0.02558", \
            "0.02431, 0.02425, 0.02443, 0.02474, 0.02494, 0.02511, 0.02525, 0.02536, 0.02545", \
            "0.02471, 0.02443, 0.02449, 0.02471, 0.02492, 0.02512, 0.02528, 0.02542, 0.02552", \
            "0.02624, 0.02556, 0.02541, 0.02547, 0.02561, 0.0258, 0.02602, 0.02616, 0.02628", \
            "0.02961, 0.02854, 0.02809, 0.0279, 0.02791, 0.02802, 0.0282, 0.0286, 0.02875", \
            "0.03612, 0.03476, 0.034, 0.03347, 0.0333, 0.03325, 0.03331, 0.03357, 0.03369");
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
          values ("0.007363, 0.007012, 0.007063, 0.007418, 0.008428, 0.01083, 0.01618");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01246, 0.01216, 0.01223, 0.0126, 0.01361, 0.01601, 0.02135");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.082832, 0.096005, 0.12002, 0.18499, 0.26071, 0.39405, 0.53603");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.13071, 0.14312, 0.19794, 0.25819, 0.35394, 0.44094");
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
          values ("0.01578, 0.01547, 0.01543, 0.01563, 0.01637, 0.0183, 0.02271");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02128, 0.02098, 0.02103, 0.02137, 0.0223, 0.02445, 0.02912");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19658, 0.16751, 0.14562, 0.12457, 0.088856, 0.050879", \
            "0.22813, 0.19856, 0.17695, 0.15625, 0.12041, 0.082076", \
            "0.27613, 0.24646, 0.2248, 0.20408, 0.16827, 0.12993", \
            "0.33023, 0.30095, 0.27931, 0.25862, 0.22275, 0.18429", \
            "0.42049, 0.39162, 0.36971, 0.34887, 0.31298, 0.27444", \
            "0.5092, 0.48033, 0.45823, 0.43724, 0.40128, 0.3627");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.21532, 0.17883, 0.13679, 0.090361, 0.011351, -0.068899", \
            "0.24274, 0.20693, 0.16477, 0.11806, 0.039125, -0.041349", \
            "0.29188, 0.25562, 0.21348, 0.16675, 0.087831, 0.0074069", \
            "0.34914, 0.3129, 0.27077, 0.22402, 0.14508, 0.064606", \
            "0.44845, 0.41217, 0.37011, 0.32328, 0.24428, 0.16383", \
            "0.55592, 0.51967, 0.47767, 0.43075, 0.35165, 0.2712");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.1343, -0.11888, -0.10425, -0.087103, -0.055353, -0.018882", \
            "-0.16563, -0.15067, -0.1358, -0.11843, -0.085911, -0.050484", \
            "-0.21363, -0.19846, -0.18365, -0.16631, -0.13387, -0.098356", \
            "-0.26819, -0.25308, -0.23821, -0.22076, -0.18827, -0.15272", \
            "-0.35892, -0.34339, -0.32846, -0.31108, -0.27849, -0.24283", \
            "-0.44741, -0.43185, -0.4168, -0.39936, -0.36677, -0.33103");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.12825, -0.10212, -0.068934, -0.028891, 0.043952, 0.12166", \
            "-0.15618, -0.13057, -0.097229, -0.056921, 0.015457, 0.093272", \
            "-0.20418, -0.1786, -0.1453, -0.10508, -0.032671, 0.045154", \
            "-0.2601, -0.23438, -0.20091, -0.16075, -0.088436, -0.010625", \
            "-0.35635, -0.33064, -0.29717, -0.25701, -0.18467, -0.10681", \
            "-0.46035, -0.43451, -0.40096, -0.36077, -0.28837, -0.21034");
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
          values ("-0.002546, -0.002546, -0.002546, -0.002546, -0.002546, -0.002545, -0.002544");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002625, 0.002569, 0.002563, 0.00256, 0.002558, 0.002557, 0.002557");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.128, 0.11065, 0.099258, 0.085982, 0.07743, 0.065677, 0.056876, 0.036894, 0.021354, 0.00032952, -0.017416", \
            "0.15693, 0.13991, 0.12807, 0.11491, 0.10614, 0.094208, 0.085325, 0.065157, 0.0495, 0.028516, 0.011015", \
            "0.20735, 0.19, 0.1779, 0.16408, 0.15474, 0.14222, 0.13297, 0.11241, 0.09662, 0.075563, 0.058013", \
            "0.28208, 0.26374, 0.25044, 0.23403, 0.22328, 0.20946, 0.19894, 0.17731, 0.16128, 0.14019, 0.1227", \
            "0.41654, 0.39031, 0.36816, 0.33898, 0.31979, 0.29688, 0.28172, 0.25419, 0.2358, 0.21292, 0.19456", \
            "0.6252, 0.58801, 0.55314, 0.50141, 0.46518, 0.42079, 0.3886, 0.33644, 0.31007, 0.28206, 0.26186", \
            "0.99209, 0.94661, 0.90426, 0.84311, 0.79474, 0.72492, 0.66625, 0.55443, 0.48985, 0.41808, 0.37984", \
            "1.3601, 1.3055, 1.2554, 1.1826, 1.1258, 1.0461, 0.98407, 0.85076, 0.7437, 0.63347, 0.55675");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.098418, -0.076982, -0.059413, -0.039766, -0.019229, -0.0038098, 0.017682, 0.034056", \
            "-0.11309, -0.092018, -0.074243, -0.054189, -0.034216, -0.018415, 0.0025575, 0.020057", \
            "-0.12705, -0.10674, -0.088357, -0.067892, -0.047542, -0.032298, -0.010406, 0.0063813", \
            "-0.17728, -0.15575, -0.13588, -0.1146, -0.094666, -0.078187, -0.057455, -0.039671", \
            "-0.24458, -0.22156, -0.20021, -0.17746, -0.15661, -0.14088, -0.11981, -0.10219", \
            "-0.37401, -0.34951, -0.32561, -0.30137, -0.27906, -0.26224, -0.24016, -0.22208", \
            "-0.52781, -0.50248, -0.47873, -0.45368, -0.43163, -0.41373, -0.39217, -0.37471");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.14, 0.202, 0.3145, 0.44939, 0.69088, 0.95295");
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
          values ("-0.0018, -0.001811, -0.001821, -0.001831, -0.001838, -0.001841, -0.001839");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002557, 0.002568, 0.002579, 0.00259, 0.002601, 0.002609, 0.002618");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19635, 0.16728, 0.14539, 0.12434, 0.088628, 0.050652", \
            "0.22794, 0.1984, 0.17678, 0.15609, 0.12025, 0.081907", \
            "0.27594, 0.24634, 0.22469, 0.20398, 0.16815, 0.12982", \
            "0.33014, 0.30086, 0.27922, 0.25853, 0.22266, 0.18419", \
            "0.42041, 0.39153, 0.36964, 0.34879, 0.3129, 0.27436", \
            "0.50953, 0.48024, 0.45814, 0.43717, 0.4012, 0.36262");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.21525, 0.17902, 0.13694, 0.090302, 0.011285, -0.069285", \
            "0.24272, 0.20692, 0.16475, 0.11805, 0.039108, -0.041359", \
            "0.29191, 0.25562, 0.21348, 0.16675, 0.08783, 0.0074154", \
            "0.34916, 0.31293, 0.2708, 0.22404, 0.1451, 0.064625", \
            "0.44849, 0.4122, 0.37015, 0.32332, 0.24431, 0.16386", \
            "0.55555, 0.51971, 0.47771, 0.43079, 0.3517, 0.27124");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.13457, -0.11857, -0.10402, -0.086874, -0.055124, -0.018657", \
            "-0.16571, -0.15054, -0.13562, -0.11826, -0.085754, -0.05033", \
            "-0.21371, -0.19835, -0.18355, -0.16621, -0.13376, -0.098244", \
            "-0.2681, -0.253, -0.23811, -0.22067, -0.18818, -0.15262", \
            "-0.35884, -0.34331, -0.32838, -0.31099, -0.27841, -0.24275", \
            "-0.44733, -0.43179, -0.41671, -0.39929, -0.36669, -0.33096");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.13522, -0.10858, -0.075197, -0.035057, 0.037769, 0.11556", \
            "-0.16239, -0.13683, -0.10333, -0.062881, 0.0096868, 0.087636", \
            "-0.21271, -0.18716, -0.15375, -0.11338, -0.040821, 0.037193", \
            "-0.27249, -0.24645, -0.21293, -0.17253, -0.099955, -0.021886", \
            "-0.37309, -0.34697, -0.31344, -0.27311, -0.20044, -0.12228", \
            "-0.47893, -0.45297, -0.4194, -0.37908, -0.30637, -0.22804");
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
          values ("-0.0006606, -0.0008803, -0.0008228, -0.0005609, 0.0001464, 0.001811, 0.005469");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007149, 0.006981, 0.007071, 0.007363, 0.008099, 0.009788, 0.01347");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.20044, 0.17139, 0.14949, 0.12844, 0.092729, 0.054427", \
            "0.23081, 0.20178, 0.18014, 0.15944, 0.12363, 0.08529", \
            "0.27635, 0.24711, 0.22546, 0.20473, 0.16893, 0.13058", \
            "0.33072, 0.30146, 0.27985, 0.25917, 0.22331, 0.18485", \
            "0.42281, 0.39393, 0.37209, 0.35126, 0.31539, 0.27693", \
            "0.51906, 0.48997, 0.46796, 0.44702, 0.41109, 0.37255");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.23236, 0.20377, 0.18208, 0.1608, 0.1251, 0.086801", \
            "0.26507, 0.23618, 0.21451, 0.19387, 0.15808, 0.11969", \
            "0.30263, 0.27364, 0.25204, 0.23134, 0.19553, 0.15719", \
            "0.34334, 0.31431, 0.29273, 0.27208, 0.23622, 0.19785", \
            "0.41018, 0.38104, 0.35936, 0.33866, 0.30286, 0.26443", \
            "0.47385, 0.4443, 0.42265, 0.40193, 0.3661, 0.32767");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.16699, -0.14065, -0.10726, -0.067123, 0.005952, 0.083563", \
            "-0.19953, -0.17446, -0.14047, -0.10047, -0.02787, 0.050056", \
            "-0.23843, -0.21306, -0.17967, -0.13923, -0.066678, 0.01128", \
            "-0.28331, -0.25778, -0.22438, -0.18391, -0.11132, -0.033305", \
            "-0.36445, -0.33853, -0.30507, -0.2646, -0.19192, -0.11385", \
            "-0.45316, -0.42755, -0.39412, -0.35363, -0.28086, -0.20274");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.14109, -0.11475, -0.081365, -0.04083, 0.031719, 0.10943", \
            "-0.16919, -0.14357, -0.11012, -0.069687, 0.0029065, 0.080836", \
            "-0.21259, -0.18652, -0.1531, -0.11269, -0.040158, 0.037854", \
            "-0.26455, -0.23889, -0.2054, -0.16501, -0.092397, -0.01435", \
            "-0.35543, -0.32961, -0.29611, -0.25576, -0.18308, -0.10495", \
            "-0.45392, -0.42765, -0.39409, -0.35377, -0.28105, -0.20277");
        }
      }
    }
  }
}
