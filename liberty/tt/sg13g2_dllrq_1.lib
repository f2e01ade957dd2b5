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
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    cell_leakage_power : 337.796;
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q";
      value : 353.738;
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 349.694;
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 304.736;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 300.692;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 329.364;
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 333.492;
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 371.747;
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 354.173;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 350.129;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 330.196;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17972, 0.19213, 0.2116, 0.25021, 0.29369, 0.365, 0.48407, 0.68233, 1.0126", \
            "0.19636, 0.20878, 0.22828, 0.26689, 0.31036, 0.38166, 0.50073, 0.69899, 1.0293", \
            "0.21088, 0.22331, 0.24281, 0.2816, 0.32511, 0.39641, 0.51548, 0.71373, 1.044", \
            "0.23291, 0.24533, 0.26484, 0.30361, 0.34737, 0.41895, 0.53798, 0.73622, 1.0665", \
            "0.2647, 0.27712, 0.29662, 0.33536, 0.37901, 0.45069, 0.57071, 0.76892, 1.0992", \
            "0.3094, 0.32183, 0.34132, 0.38003, 0.4237, 0.49534, 0.61504, 0.81525, 1.1444", \
            "0.37169, 0.38412, 0.40362, 0.44232, 0.48597, 0.5576, 0.67721, 0.8754, 1.2071", \
            "0.45771, 0.4702, 0.48973, 0.52843, 0.57207, 0.6436, 0.76297, 0.96251, 1.2899");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020585, 0.031339, 0.053196, 0.10454, 0.16601, 0.26869, 0.44117, 0.72886, 1.2084", \
            "0.020584, 0.031361, 0.053252, 0.10459, 0.16602, 0.26869, 0.44118, 0.72887, 1.2084", \
            "0.020582, 0.031361, 0.053233, 0.10462, 0.16608, 0.26871, 0.44118, 0.72887, 1.2084", \
            "0.020583, 0.03136, 0.053227, 0.10462, 0.16609, 0.26872, 0.44121, 0.72889, 1.2084", \
            "0.020581, 0.031362, 0.053234, 0.10458, 0.16605, 0.26877, 0.44136, 0.72907, 1.2085", \
            "0.020609, 0.031391, 0.053246, 0.10464, 0.16615, 0.26882, 0.44153, 0.72936, 1.2086", \
            "0.020687, 0.031433, 0.053289, 0.10467, 0.16616, 0.26891, 0.44143, 0.72936, 1.2093", \
            "0.020955, 0.031637, 0.053449, 0.10473, 0.16614, 0.26876, 0.44154, 0.7292, 1.2094");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15798, 0.16834, 0.18429, 0.21522, 0.24981, 0.30654, 0.40131, 0.55911, 0.82203", \
            "0.17414, 0.18451, 0.2005, 0.23147, 0.26605, 0.32279, 0.41755, 0.57535, 0.83827", \
            "0.18851, 0.19888, 0.21486, 0.24596, 0.28055, 0.33727, 0.43202, 0.58982, 0.85274", \
            "0.20986, 0.22023, 0.23622, 0.2673, 0.30213, 0.3592, 0.45393, 0.61172, 0.87463", \
            "0.23932, 0.24969, 0.26567, 0.29674, 0.33156, 0.38888, 0.48478, 0.64251, 0.90544", \
            "0.27862, 0.28899, 0.30497, 0.33603, 0.37083, 0.4281, 0.524, 0.68206, 0.94492", \
            "0.32928, 0.33966, 0.35566, 0.38671, 0.42149, 0.4787, 0.57434, 0.73291, 0.99778", \
            "0.39117, 0.4016, 0.41764, 0.44873, 0.48347, 0.54061, 0.63608, 0.79489, 1.0592");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015926, 0.024268, 0.040668, 0.078649, 0.12416, 0.20035, 0.32845, 0.54212, 0.89828", \
            "0.015932, 0.024291, 0.040734, 0.078708, 0.12417, 0.20037, 0.32846, 0.54213, 0.89828", \
            "0.015933, 0.024298, 0.04071, 0.078762, 0.12424, 0.20036, 0.32849, 0.54215, 0.89829", \
            "0.015941, 0.024293, 0.040731, 0.078765, 0.12434, 0.20048, 0.32854, 0.54217, 0.89832", \
            "0.015953, 0.024301, 0.040717, 0.078724, 0.12425, 0.20066, 0.32877, 0.54232, 0.89845", \
            "0.01599, 0.024348, 0.040775, 0.078757, 0.12423, 0.20041, 0.32892, 0.5427, 0.89898", \
            "0.016076, 0.024427, 0.04083, 0.078737, 0.12424, 0.20043, 0.32892, 0.5428, 0.89936", \
            "0.01632, 0.024632, 0.040966, 0.078872, 0.12439, 0.20048, 0.32892, 0.5426, 0.89883");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01408, 0.0142, 0.01435, 0.01452, 0.01461, 0.01468, 0.01473, 0.01477, 0.0148", \
            "0.01405, 0.01416, 0.01432, 0.01449, 0.01458, 0.01465, 0.0147, 0.01474, 0.01477", \
            "0.01403, 0.01414, 0.0143, 0.01447, 0.01456, 0.01463, 0.01468, 0.01472, 0.01475", \
            "0.01401, 0.01412, 0.01427, 0.01445, 0.01454, 0.01462, 0.01467, 0.0147, 0.01474", \
            "0.01398, 0.01409, 0.01424, 0.01441, 0.01451, 0.01458, 0.01465, 0.01468, 0.01471", \
            "0.01394, 0.01405, 0.0142, 0.01437, 0.01446, 0.01454, 0.0146, 0.01476, 0.0148", \
            "0.01389, 0.014, 0.01415, 0.01431, 0.0144, 0.01448, 0.01454, 0.0146, 0.01458", \
            "0.01386, 0.01397, 0.01411, 0.01427, 0.01436, 0.01444, 0.0145, 0.01468, 0.0148");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01463, 0.01482, 0.01502, 0.01518, 0.01525, 0.0153, 0.01534, 0.01537, 0.01541", \
            "0.01457, 0.01475, 0.01496, 0.01512, 0.01519, 0.01524, 0.01528, 0.01531, 0.01535", \
            "0.01452, 0.01471, 0.01491, 0.01507, 0.01514, 0.01519, 0.01523, 0.01527, 0.0153", \
            "0.01446, 0.01465, 0.01485, 0.01502, 0.0151, 0.01516, 0.0152, 0.01523, 0.01527", \
            "0.0144, 0.01459, 0.01479, 0.01495, 0.01502, 0.01508, 0.01515, 0.01519, 0.01522", \
            "0.01433, 0.01452, 0.01471, 0.01488, 0.01495, 0.01501, 0.01513, 0.01512, 0.01509", \
            "0.01427, 0.01444, 0.01464, 0.0148, 0.01487, 0.01494, 0.01498, 0.01521, 0.01533", \
            "0.01424, 0.0144, 0.01459, 0.01476, 0.01483, 0.01489, 0.01493, 0.01507, 0.01524");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19751, 0.21009, 0.22963, 0.26825, 0.31171, 0.38301, 0.50206, 0.70028, 1.0305", \
            "0.21388, 0.22648, 0.24606, 0.28473, 0.32819, 0.39949, 0.51853, 0.71676, 1.047", \
            "0.22981, 0.24241, 0.262, 0.30083, 0.34436, 0.41564, 0.53469, 0.73293, 1.0632", \
            "0.25486, 0.26746, 0.28705, 0.32583, 0.3696, 0.44112, 0.56018, 0.75843, 1.0887", \
            "0.29003, 0.30263, 0.32222, 0.36096, 0.4046, 0.47619, 0.59687, 0.79309, 1.1255", \
            "0.33747, 0.35008, 0.36967, 0.40843, 0.4521, 0.52372, 0.64279, 0.84134, 1.175", \
            "0.40074, 0.41336, 0.43295, 0.47171, 0.51536, 0.58689, 0.70635, 0.90723, 1.2378", \
            "0.48577, 0.4984, 0.51799, 0.55674, 0.60033, 0.67195, 0.79142, 0.98921, 1.3136");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020885, 0.031643, 0.053343, 0.10458, 0.16602, 0.26869, 0.44117, 0.72886, 1.2084", \
            "0.020882, 0.03164, 0.053406, 0.10461, 0.16605, 0.2687, 0.44118, 0.72887, 1.2084", \
            "0.020888, 0.031659, 0.053409, 0.10464, 0.16604, 0.26872, 0.4412, 0.72888, 1.2084", \
            "0.020878, 0.031642, 0.053404, 0.10468, 0.16612, 0.26885, 0.44127, 0.72892, 1.2084", \
            "0.020887, 0.031655, 0.053403, 0.10466, 0.16615, 0.2689, 0.44147, 0.72908, 1.2085", \
            "0.020888, 0.031663, 0.053388, 0.10465, 0.16612, 0.2688, 0.44153, 0.72939, 1.2089", \
            "0.020904, 0.031684, 0.053419, 0.10465, 0.16615, 0.26884, 0.44146, 0.72944, 1.2086", \
            "0.020905, 0.031671, 0.053423, 0.10466, 0.16613, 0.26892, 0.44154, 0.72945, 1.2086");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15226, 0.16286, 0.17887, 0.20974, 0.24425, 0.30087, 0.39548, 0.5531, 0.81583", \
            "0.16855, 0.17916, 0.1952, 0.2261, 0.26059, 0.31721, 0.41182, 0.56945, 0.83217", \
            "0.18455, 0.19516, 0.2112, 0.24217, 0.2767, 0.33331, 0.42792, 0.58555, 0.84827", \
            "0.21183, 0.22245, 0.23849, 0.26948, 0.30416, 0.36096, 0.45553, 0.61314, 0.87585", \
            "0.25212, 0.26274, 0.27878, 0.30978, 0.34446, 0.40157, 0.49707, 0.65466, 0.91731", \
            "0.3085, 0.31914, 0.33519, 0.36618, 0.40088, 0.45789, 0.55316, 0.71054, 0.97339", \
            "0.38571, 0.39639, 0.41247, 0.44349, 0.47816, 0.53509, 0.63056, 0.78906, 1.05", \
            "0.49085, 0.50167, 0.51786, 0.54895, 0.58365, 0.64053, 0.73579, 0.89328, 1.1562");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0165, 0.024751, 0.040888, 0.078712, 0.12418, 0.20035, 0.32845, 0.54212, 0.89828", \
            "0.016501, 0.024763, 0.040948, 0.078766, 0.12419, 0.20037, 0.32846, 0.54213, 0.89828", \
            "0.016494, 0.024753, 0.04093, 0.078805, 0.12427, 0.20041, 0.32846, 0.54213, 0.89828", \
            "0.016515, 0.024775, 0.040976, 0.078801, 0.12434, 0.20042, 0.32857, 0.54219, 0.89831", \
            "0.016577, 0.024806, 0.040979, 0.078811, 0.12437, 0.20061, 0.3289, 0.5424, 0.89834", \
            "0.0167, 0.02494, 0.041065, 0.078876, 0.12431, 0.20063, 0.32876, 0.54278, 0.8986", \
            "0.016977, 0.025171, 0.041242, 0.078958, 0.12441, 0.20064, 0.3288, 0.54233, 0.89884", \
            "0.017636, 0.025711, 0.041593, 0.079117, 0.12446, 0.20059, 0.32871, 0.54294, 0.89929");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.013, 0.01311, 0.01327, 0.01344, 0.01353, 0.0136, 0.01365, 0.01369, 0.01372", \
            "0.013, 0.01311, 0.01327, 0.01344, 0.01353, 0.0136, 0.01365, 0.01369, 0.01372", \
            "0.01298, 0.0131, 0.01325, 0.01343, 0.01352, 0.01359, 0.01364, 0.01368, 0.01371", \
            "0.01294, 0.01306, 0.01321, 0.01339, 0.01349, 0.01355, 0.0136, 0.01364, 0.01368", \
            "0.01289, 0.013, 0.01316, 0.01334, 0.01344, 0.01353, 0.01365, 0.01366, 0.01372", \
            "0.01283, 0.01294, 0.0131, 0.01328, 0.01337, 0.01346, 0.01353, 0.01365, 0.01368", \
            "0.01278, 0.01289, 0.01304, 0.01322, 0.01331, 0.01339, 0.01344, 0.01348, 0.01379", \
            "0.01273, 0.01284, 0.01299, 0.01316, 0.01325, 0.01333, 0.01338, 0.01353, 0.01344");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01259, 0.01277, 0.01297, 0.01313, 0.01319, 0.01323, 0.01326, 0.01327, 0.01329", \
            "0.01255, 0.01274, 0.01294, 0.0131, 0.01316, 0.0132, 0.01322, 0.01324, 0.01326", \
            "0.01251, 0.0127, 0.0129, 0.01306, 0.01313, 0.01317, 0.01319, 0.01321, 0.01322", \
            "0.01244, 0.01262, 0.01282, 0.01299, 0.01307, 0.01314, 0.01316, 0.01318, 0.01319", \
            "0.01237, 0.01255, 0.01274, 0.01291, 0.01298, 0.01305, 0.01319, 0.01321, 0.01322", \
            "0.01235, 0.01252, 0.0127, 0.01287, 0.01294, 0.01301, 0.01312, 0.01328, 0.01328", \
            "0.01242, 0.01258, 0.01276, 0.01293, 0.013, 0.01307, 0.01314, 0.01331, 0.01348", \
            "0.01269, 0.01283, 0.01299, 0.01316, 0.01325, 0.01332, 0.01338, 0.01343, 0.01364");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.062454, 0.073388, 0.090238, 0.12324, 0.15963, 0.21682, 0.31136, 0.46899, 0.7318", \
            "0.078909, 0.089735, 0.10657, 0.13962, 0.17602, 0.23323, 0.32779, 0.48543, 0.74826", \
            "0.095353, 0.10614, 0.12298, 0.1561, 0.19249, 0.24971, 0.34429, 0.50195, 0.76479", \
            "0.12253, 0.13425, 0.15173, 0.18503, 0.22136, 0.2786, 0.37319, 0.53086, 0.79371", \
            "0.16062, 0.1744, 0.19369, 0.22848, 0.2649, 0.32202, 0.41686, 0.57446, 0.83724", \
            "0.21076, 0.22789, 0.25067, 0.28825, 0.32461, 0.38142, 0.47627, 0.63465, 0.89741", \
            "0.27428, 0.29583, 0.32423, 0.36688, 0.40283, 0.45893, 0.55318, 0.71047, 0.97208", \
            "0.35275, 0.37938, 0.41518, 0.46391, 0.49897, 0.55407, 0.6475, 0.80517, 1.0632");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016356, 0.025353, 0.043027, 0.0829, 0.12768, 0.20195, 0.32781, 0.5407, 0.89681", \
            "0.016387, 0.025434, 0.043129, 0.082918, 0.12766, 0.20192, 0.32779, 0.5407, 0.89681", \
            "0.016717, 0.025667, 0.043213, 0.082942, 0.12763, 0.20186, 0.3278, 0.54072, 0.89682", \
            "0.02001, 0.02834, 0.044823, 0.083296, 0.12759, 0.20186, 0.32783, 0.54077, 0.89683", \
            "0.026131, 0.034307, 0.050087, 0.086376, 0.12904, 0.20233, 0.3281, 0.5409, 0.89691", \
            "0.035737, 0.044645, 0.059904, 0.092176, 0.13203, 0.20317, 0.32853, 0.54146, 0.89762", \
            "0.049479, 0.060225, 0.076385, 0.10196, 0.13649, 0.20386, 0.32884, 0.54213, 0.89809", \
            "0.068689, 0.08183, 0.099351, 0.11483, 0.14171, 0.20473, 0.32864, 0.54181, 0.89896");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01519, 0.01541, 0.01561, 0.01575, 0.0158, 0.01583, 0.01586, 0.01588, 0.01589", \
            "0.01497, 0.01516, 0.01535, 0.0155, 0.01557, 0.01562, 0.01565, 0.01568, 0.01569", \
            "0.01481, 0.01496, 0.01514, 0.01531, 0.0154, 0.01546, 0.0155, 0.01553, 0.01555", \
            "0.01465, 0.01476, 0.01491, 0.01509, 0.01519, 0.01526, 0.01532, 0.01536, 0.01539", \
            "0.01472, 0.01477, 0.01488, 0.01504, 0.01514, 0.01524, 0.01533, 0.01538, 0.01542", \
            "0.01541, 0.01539, 0.01543, 0.01555, 0.01564, 0.01574, 0.01583, 0.0159, 0.01599", \
            "0.01732, 0.01717, 0.01711, 0.01715, 0.01721, 0.01729, 0.01738, 0.01748, 0.01756", \
            "0.02139, 0.02101, 0.02078, 0.02067, 0.02066, 0.0207, 0.02076, 0.02084, 0.02092");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279866;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279866;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001324, 0.001117, 0.001182, 0.001453, 0.002172, 0.003852, 0.007526");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00478, 0.004672, 0.004768, 0.005066, 0.005809, 0.007508, 0.0112");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.083, 0.0475, 0.0095, -0.0305, -0.083, -0.121", \
            "0.1142, 0.079199, 0.040699, 0.0016995, -0.0513, -0.090301", \
            "0.15041, 0.11642, 0.078415, 0.038415, -0.015585, -0.055585", \
            "0.19291, 0.15891, 0.11991, 0.080915, 0.025915, -0.017085", \
            "0.27041, 0.23541, 0.19742, 0.15641, 0.098415, 0.051915", \
            "0.35591, 0.32092, 0.28091, 0.23891, 0.17691, 0.12791");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.092, 0.08, 0.084, 0.103, 0.172, 0.298", \
            "0.1225, 0.1115, 0.1135, 0.1285, 0.1875, 0.2965", \
            "0.1585, 0.1465, 0.1455, 0.1565, 0.2055, 0.2975", \
            "0.1965, 0.1835, 0.1805, 0.188, 0.227, 0.305", \
            "0.261, 0.2455, 0.2385, 0.2405, 0.2675, 0.3285", \
            "0.3215, 0.3045, 0.2945, 0.2915, 0.3075, 0.3555");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.072, -0.038, -0.017, 6.0584e-19, 0.021, 0.0375, 0.069, 0.09, 0.115, 0.132", \
            "-0.089, -0.055, -0.0345, -0.018, 0.0035, 0.02, 0.0515, 0.0725, 0.0975, 0.1145", \
            "-0.10405, -0.07105, -0.049728, -0.03305, -0.011728, 0.0049503, 0.036, 0.05795, 0.082272, 0.09995", \
            "-0.12532, -0.091318, -0.070796, -0.054318, -0.032796, -0.016318, 0.015204, 0.036682, 0.062204, 0.079682", \
            "-0.14248, -0.10848, -0.086728, -0.07148, -0.049728, -0.03248, -0.00031771, 0.02152, 0.046272, 0.06452", \
            "-0.16588, -0.13188, -0.1113, -0.094878, -0.073296, -0.056378, -0.023296, -0.0013782, 0.023704, 0.041622", \
            "-0.18548, -0.15148, -0.13073, -0.11448, -0.092728, -0.07548, -0.042378, -0.02048, 0.0052718, 0.02352", \
            "-0.22973, -0.19573, -0.1743, -0.15773, -0.1353, -0.11873, -0.084296, -0.061728, -0.034796, -0.015728", \
            "-0.26448, -0.23048, -0.20873, -0.19148, -0.16973, -0.15248, -0.11738, -0.09348, -0.066228, -0.04698", \
            "-0.35148, -0.31648, -0.29423, -0.27648, -0.25323, -0.23548, -0.19838, -0.17348, -0.14423, -0.12348");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.085, -0.073, -0.068, -0.0645, -0.0645, -0.0755", \
            "-0.1165, -0.1045, -0.0995, -0.0965, -0.0965, -0.1065", \
            "-0.1525, -0.1395, -0.1345, -0.1305, -0.1315, -0.1415", \
            "-0.1915, -0.1785, -0.1715, -0.1675, -0.1675, -0.1785", \
            "-0.2555, -0.2405, -0.2315, -0.2255, -0.2255, -0.2355", \
            "-0.3165, -0.2995, -0.2875, -0.2795, -0.2775, -0.2875");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.00322429;
      fall_capacitance : 0.00322443;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.004986, 0.004686, 0.004731, 0.005038, 0.005909, 0.007986, 0.01258");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009825, 0.009588, 0.009671, 0.01002, 0.01093, 0.01304, 0.01768");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.105, 0.12, 0.171, 0.235, 0.351, 0.476");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269528;
      rise_capacitance : 0.00269528;
      fall_capacitance : 0.0026117;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002053, -0.002053, -0.002053, -0.002053, -0.002053, -0.002053, -0.002052");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002124, 0.002074, 0.002068, 0.002064, 0.002062, 0.002061, 0.002061");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.02, -0.053, -0.0895, -0.129, -0.19, -0.242", \
            "0.00064317, -0.031357, -0.067857, -0.10686, -0.16886, -0.22086", \
            "0.023143, -0.0088568, -0.045857, -0.084857, -0.14686, -0.20086", \
            "0.045643, 0.013643, -0.023357, -0.062357, -0.12436, -0.17936", \
            "0.087643, 0.054643, 0.018643, -0.020357, -0.081357, -0.13636", \
            "0.14064, 0.10864, 0.072143, 0.033143, -0.026857, -0.080857");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 2.5074");
          values ("0.039, 0.072, 0.093, 0.1085, 0.132, 0.1495, 0.186, 0.2125, 0.268", \
            "0.016928, 0.048928, 0.07, 0.085928, 0.108, 0.12593, 0.1625, 0.18893, 0.24393", \
            "-0.0070715, 0.025928, 0.047, 0.062428, 0.085, 0.10243, 0.1385, 0.16543, 0.22043", \
            "-0.030572, 0.0014284, 0.022, 0.038428, 0.06, 0.077428, 0.1145, 0.14043, 0.19543", \
            "-0.055, -0.022, -0.001, 0.014, 0.036, 0.054, 0.09, 0.116, 0.171", \
            "-0.074572, -0.042072, -0.021, -0.0050715, 0.017, 0.033928, 0.0695, 0.095928, 0.14993", \
            "-0.1025, -0.0705, -0.05, -0.034, -0.012, 0.005, 0.041, 0.066, 0.121", \
            "-0.12707, -0.095072, -0.074, -0.058072, -0.037, -0.019572, 0.016, 0.040928, 0.094928");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.078, 0.131, 0.198, 0.268, 0.377, 0.486");
        }
      }
    }
  }
}
