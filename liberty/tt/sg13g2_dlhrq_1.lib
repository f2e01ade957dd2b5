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
  cell (sg13g2_dlhrq_1) {
    area : 27.216;
    cell_leakage_power : 342.823;
    leakage_power () {
      when : "!D&!GATE&!RESET_B&!Q";
      value : 329.873;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&!Q";
      value : 325.829;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&Q";
      value : 354.501;
    }
    leakage_power () {
      when : "!D&GATE&!RESET_B&!Q";
      value : 328.601;
    }
    leakage_power () {
      when : "!D&GATE&RESET_B&!Q";
      value : 324.557;
    }
    leakage_power () {
      when : "D&!GATE&!RESET_B&!Q";
      value : 379.309;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&!Q";
      value : 375.267;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&Q";
      value : 355.333;
    }
    leakage_power () {
      when : "D&GATE&!RESET_B&!Q";
      value : 308.355;
    }
    leakage_power () {
      when : "D&GATE&RESET_B&Q";
      value : 346.61;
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
      enable : "GATE";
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
          values ("0.17979, 0.1922, 0.21167, 0.25028, 0.29375, 0.36506, 0.48414, 0.68239, 1.0127", \
            "0.19643, 0.20885, 0.22835, 0.26697, 0.31043, 0.38174, 0.50081, 0.69907, 1.0294", \
            "0.21095, 0.22337, 0.24288, 0.28167, 0.32517, 0.39648, 0.51555, 0.7138, 1.0441", \
            "0.23297, 0.24539, 0.2649, 0.30366, 0.34743, 0.41901, 0.53804, 0.73628, 1.0666", \
            "0.26474, 0.27716, 0.29666, 0.3354, 0.37905, 0.45073, 0.57076, 0.76897, 1.0992", \
            "0.30943, 0.32185, 0.34135, 0.38006, 0.42373, 0.49537, 0.61507, 0.8153, 1.1444", \
            "0.3717, 0.38414, 0.40364, 0.44233, 0.48598, 0.55761, 0.67723, 0.87542, 1.2071", \
            "0.45771, 0.47021, 0.48974, 0.52844, 0.57208, 0.6436, 0.76298, 0.96252, 1.2899");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020585, 0.03134, 0.053196, 0.10454, 0.16601, 0.26869, 0.44117, 0.72886, 1.2084", \
            "0.020584, 0.031364, 0.053255, 0.10459, 0.16602, 0.26869, 0.44118, 0.72887, 1.2084", \
            "0.020583, 0.031364, 0.053236, 0.10463, 0.16608, 0.26871, 0.44118, 0.72887, 1.2084", \
            "0.020584, 0.031359, 0.05323, 0.10462, 0.16609, 0.26872, 0.44121, 0.72889, 1.2084", \
            "0.02058, 0.031361, 0.053235, 0.10459, 0.16605, 0.26877, 0.44132, 0.72905, 1.2085", \
            "0.020608, 0.031392, 0.053247, 0.10464, 0.16615, 0.26882, 0.44153, 0.72936, 1.2086", \
            "0.020686, 0.031433, 0.05329, 0.10467, 0.16616, 0.26891, 0.44143, 0.72936, 1.2093", \
            "0.020952, 0.031637, 0.05345, 0.10473, 0.16614, 0.26876, 0.44154, 0.7292, 1.2094");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15796, 0.16831, 0.18426, 0.21519, 0.24978, 0.30651, 0.40128, 0.55908, 0.822", \
            "0.17411, 0.18448, 0.20046, 0.23144, 0.26601, 0.32275, 0.41751, 0.57531, 0.83823", \
            "0.18846, 0.19883, 0.21482, 0.24592, 0.28051, 0.33723, 0.43198, 0.58978, 0.8527", \
            "0.20983, 0.22019, 0.23618, 0.26726, 0.30209, 0.35916, 0.45389, 0.61168, 0.87459", \
            "0.23931, 0.24968, 0.26566, 0.29672, 0.33154, 0.38886, 0.48474, 0.64246, 0.90539", \
            "0.27863, 0.289, 0.30499, 0.33605, 0.37084, 0.42812, 0.524, 0.68206, 0.94493", \
            "0.32932, 0.3397, 0.35569, 0.38674, 0.42152, 0.47873, 0.57437, 0.73292, 0.99779", \
            "0.39121, 0.40164, 0.41767, 0.44876, 0.48351, 0.54065, 0.63612, 0.79493, 1.0592");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015925, 0.024264, 0.040664, 0.078647, 0.12416, 0.20035, 0.32845, 0.54212, 0.89828", \
            "0.01593, 0.024289, 0.040728, 0.078705, 0.12417, 0.20037, 0.32846, 0.54213, 0.89828", \
            "0.015928, 0.024296, 0.040708, 0.07876, 0.12424, 0.20036, 0.32849, 0.54215, 0.89829", \
            "0.015939, 0.024287, 0.040729, 0.078763, 0.12434, 0.20049, 0.32854, 0.54217, 0.89832", \
            "0.015949, 0.024297, 0.040712, 0.078723, 0.12425, 0.20066, 0.32877, 0.54232, 0.89845", \
            "0.015987, 0.024344, 0.040772, 0.078755, 0.12423, 0.20041, 0.32892, 0.5427, 0.89898", \
            "0.016075, 0.024424, 0.040828, 0.078734, 0.12424, 0.20043, 0.32892, 0.5428, 0.89936", \
            "0.01632, 0.02463, 0.040963, 0.078871, 0.12439, 0.20048, 0.32892, 0.5426, 0.89884");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01394, 0.01406, 0.01421, 0.01438, 0.01447, 0.01454, 0.01459, 0.01463, 0.01466", \
            "0.01389, 0.014, 0.01416, 0.01433, 0.01442, 0.01449, 0.01454, 0.01457, 0.01461", \
            "0.01386, 0.01397, 0.01413, 0.0143, 0.01439, 0.01446, 0.0145, 0.01454, 0.01458", \
            "0.01382, 0.01393, 0.01409, 0.01426, 0.01436, 0.01443, 0.01448, 0.01452, 0.01455", \
            "0.01378, 0.01389, 0.01405, 0.01422, 0.01431, 0.01438, 0.01445, 0.01449, 0.01452", \
            "0.01374, 0.01385, 0.014, 0.01417, 0.01426, 0.01434, 0.0144, 0.01457, 0.0146", \
            "0.01369, 0.0138, 0.01395, 0.01412, 0.01421, 0.01428, 0.01434, 0.0144, 0.01438", \
            "0.01368, 0.01378, 0.01392, 0.01409, 0.01418, 0.01425, 0.01432, 0.01449, 0.01461");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01451, 0.01469, 0.01489, 0.01506, 0.01512, 0.01518, 0.01522, 0.01525, 0.01528", \
            "0.01447, 0.01466, 0.01486, 0.01502, 0.01509, 0.01514, 0.01518, 0.01522, 0.01525", \
            "0.01445, 0.01463, 0.01484, 0.015, 0.01507, 0.01512, 0.01516, 0.0152, 0.01523", \
            "0.01441, 0.0146, 0.0148, 0.01496, 0.01504, 0.01511, 0.01515, 0.01518, 0.01521", \
            "0.01436, 0.01455, 0.01475, 0.01491, 0.01498, 0.01504, 0.01511, 0.01515, 0.01518", \
            "0.0143, 0.01449, 0.01468, 0.01485, 0.01492, 0.01498, 0.0151, 0.0151, 0.01506", \
            "0.01424, 0.01442, 0.01461, 0.01478, 0.01485, 0.01492, 0.01495, 0.01519, 0.01531", \
            "0.01422, 0.01438, 0.01457, 0.01474, 0.01481, 0.01487, 0.01491, 0.01505, 0.01522");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16175, 0.17442, 0.194, 0.2326, 0.27603, 0.34726, 0.46624, 0.66437, 0.99453", \
            "0.17811, 0.19079, 0.21038, 0.24899, 0.29241, 0.36364, 0.48261, 0.68074, 1.0109", \
            "0.19265, 0.20534, 0.22495, 0.26367, 0.30713, 0.37836, 0.49732, 0.69544, 1.0256", \
            "0.21578, 0.22847, 0.24807, 0.28679, 0.33041, 0.40188, 0.52082, 0.71891, 1.0491", \
            "0.24984, 0.26254, 0.28214, 0.32086, 0.36449, 0.43603, 0.55548, 0.75363, 1.0837", \
            "0.29751, 0.31021, 0.32982, 0.36851, 0.41214, 0.48361, 0.603, 0.80122, 1.131", \
            "0.35964, 0.3724, 0.39202, 0.4307, 0.4743, 0.54575, 0.66477, 0.86268, 1.1879", \
            "0.43387, 0.44678, 0.46649, 0.5052, 0.54878, 0.6202, 0.73905, 0.93605, 1.2633");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020973, 0.031797, 0.053432, 0.1046, 0.16603, 0.26869, 0.44117, 0.72886, 1.2084", \
            "0.020976, 0.03181, 0.053478, 0.10464, 0.16604, 0.2687, 0.44118, 0.72887, 1.2084", \
            "0.020986, 0.031814, 0.053475, 0.1047, 0.1661, 0.26873, 0.4412, 0.72888, 1.2084", \
            "0.021, 0.031835, 0.053485, 0.10468, 0.16616, 0.26877, 0.44122, 0.72889, 1.2084", \
            "0.021023, 0.031856, 0.053486, 0.10465, 0.16617, 0.26883, 0.44144, 0.72907, 1.2085", \
            "0.02111, 0.031917, 0.053553, 0.10466, 0.16617, 0.2689, 0.44123, 0.72945, 1.2089", \
            "0.021405, 0.032134, 0.053687, 0.10476, 0.1662, 0.26885, 0.44153, 0.72944, 1.2093", \
            "0.022074, 0.032674, 0.054055, 0.10496, 0.16621, 0.26895, 0.44148, 0.72938, 1.2091");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16078, 0.17139, 0.1874, 0.21829, 0.25282, 0.30946, 0.40411, 0.56178, 0.82455", \
            "0.17784, 0.18846, 0.20451, 0.23543, 0.26995, 0.3266, 0.42125, 0.57893, 0.8417", \
            "0.19299, 0.20362, 0.21969, 0.25077, 0.2854, 0.34205, 0.43672, 0.5944, 0.85718", \
            "0.21588, 0.22651, 0.24259, 0.27369, 0.30858, 0.36557, 0.46023, 0.61791, 0.88071", \
            "0.24828, 0.25891, 0.27498, 0.30605, 0.34089, 0.39821, 0.49428, 0.65199, 0.91479", \
            "0.29077, 0.30141, 0.31749, 0.34857, 0.38335, 0.44062, 0.53629, 0.69583, 0.95372", \
            "0.34253, 0.35318, 0.36926, 0.40035, 0.43512, 0.49229, 0.58804, 0.74703, 1.0072", \
            "0.40102, 0.41167, 0.42777, 0.45886, 0.49362, 0.55085, 0.64634, 0.80487, 1.0566");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016479, 0.02472, 0.040879, 0.07871, 0.12418, 0.20035, 0.32845, 0.54212, 0.89828", \
            "0.016485, 0.024747, 0.040962, 0.078762, 0.1242, 0.20037, 0.32846, 0.54213, 0.89828", \
            "0.016479, 0.02475, 0.040963, 0.078835, 0.12427, 0.20041, 0.32847, 0.54214, 0.89828", \
            "0.01649, 0.024749, 0.040962, 0.078825, 0.12423, 0.20052, 0.32858, 0.5422, 0.89831", \
            "0.016487, 0.024755, 0.040929, 0.078806, 0.12425, 0.20047, 0.32889, 0.54239, 0.89833", \
            "0.016482, 0.02475, 0.040927, 0.078825, 0.12433, 0.20052, 0.32857, 0.54295, 0.89898", \
            "0.01648, 0.024745, 0.040949, 0.078769, 0.12435, 0.20061, 0.3286, 0.54243, 0.89958", \
            "0.016502, 0.024761, 0.04097, 0.078801, 0.12436, 0.20048, 0.32885, 0.54249, 0.89958");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01231, 0.01243, 0.01258, 0.01275, 0.01284, 0.0129, 0.01294, 0.01297, 0.01299", \
            "0.01224, 0.01235, 0.01251, 0.01268, 0.01277, 0.01283, 0.01287, 0.0129, 0.01292", \
            "0.01218, 0.01229, 0.01244, 0.01262, 0.01271, 0.01277, 0.01281, 0.01284, 0.01286", \
            "0.0121, 0.01221, 0.01237, 0.01255, 0.01265, 0.01273, 0.01278, 0.0128, 0.01282", \
            "0.01204, 0.01215, 0.0123, 0.01247, 0.01257, 0.01265, 0.01278, 0.0128, 0.01282", \
            "0.01201, 0.01211, 0.01226, 0.01243, 0.01253, 0.01261, 0.01272, 0.0129, 0.01297", \
            "0.01208, 0.01218, 0.01232, 0.01248, 0.01258, 0.01266, 0.01276, 0.01292, 0.01298", \
            "0.01241, 0.01249, 0.01262, 0.01277, 0.01287, 0.01295, 0.01303, 0.01312, 0.01316");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01297, 0.01315, 0.01335, 0.0135, 0.01356, 0.01361, 0.01364, 0.01366, 0.01367", \
            "0.01298, 0.01316, 0.01336, 0.01352, 0.01359, 0.01363, 0.01366, 0.01368, 0.0137", \
            "0.013, 0.01319, 0.01339, 0.01355, 0.01361, 0.01365, 0.01368, 0.0137, 0.01372", \
            "0.01303, 0.01322, 0.01341, 0.01358, 0.01366, 0.01371, 0.01374, 0.01376, 0.01378", \
            "0.01305, 0.01324, 0.01344, 0.0136, 0.01367, 0.01373, 0.01389, 0.01392, 0.01394", \
            "0.01306, 0.01325, 0.01345, 0.01361, 0.01368, 0.01375, 0.01376, 0.01406, 0.01393", \
            "0.01308, 0.01326, 0.01346, 0.01362, 0.01369, 0.01375, 0.01391, 0.01384, 0.01376", \
            "0.0131, 0.01329, 0.01349, 0.01365, 0.01371, 0.01378, 0.01389, 0.01392, 0.01379");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.063162, 0.073803, 0.090242, 0.12325, 0.15963, 0.21682, 0.31136, 0.46898, 0.7318", \
            "0.079575, 0.090123, 0.10657, 0.13963, 0.17602, 0.23323, 0.32779, 0.48543, 0.74825", \
            "0.096001, 0.10651, 0.12299, 0.15611, 0.19249, 0.24971, 0.34429, 0.50195, 0.76479", \
            "0.12336, 0.13471, 0.15174, 0.18503, 0.22136, 0.2786, 0.37319, 0.53086, 0.79371", \
            "0.16169, 0.17491, 0.19369, 0.22848, 0.2649, 0.32202, 0.41686, 0.57447, 0.83724", \
            "0.21201, 0.22827, 0.25067, 0.28825, 0.32461, 0.38142, 0.47627, 0.63465, 0.89741", \
            "0.27535, 0.29583, 0.32423, 0.36688, 0.40282, 0.45893, 0.55317, 0.71047, 0.97226", \
            "0.353, 0.37938, 0.41518, 0.46391, 0.49896, 0.55592, 0.6519, 0.8108, 1.075");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016358, 0.025366, 0.043038, 0.082897, 0.12767, 0.20194, 0.32873, 0.54239, 0.89854", \
            "0.016388, 0.025446, 0.043139, 0.082916, 0.12766, 0.20191, 0.32875, 0.5424, 0.89854", \
            "0.016719, 0.025678, 0.043223, 0.082939, 0.12762, 0.20185, 0.32876, 0.54242, 0.89855", \
            "0.020012, 0.028349, 0.04483, 0.083294, 0.12758, 0.20185, 0.32891, 0.54249, 0.89858", \
            "0.026136, 0.034316, 0.050094, 0.086375, 0.12903, 0.20233, 0.32946, 0.54268, 0.89874", \
            "0.035744, 0.044652, 0.059909, 0.092175, 0.13202, 0.20402, 0.33122, 0.54398, 0.89976", \
            "0.049486, 0.060228, 0.076387, 0.10195, 0.13676, 0.20815, 0.3334, 0.5463, 0.90146", \
            "0.068693, 0.081828, 0.099348, 0.1177, 0.15256, 0.21879, 0.33988, 0.55005, 0.90509");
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
            "0.01733, 0.01717, 0.01711, 0.01715, 0.01721, 0.01729, 0.01738, 0.01748, 0.01756", \
            "0.02139, 0.02101, 0.02078, 0.02067, 0.02066, 0.0207, 0.02076, 0.02084, 0.02092");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279865;
      rise_capacitance : 0.00279852;
      fall_capacitance : 0.00279865;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001461, 0.00129, 0.001366, 0.001646, 0.00237, 0.004048, 0.007713");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004905, 0.004747, 0.004824, 0.005107, 0.00584, 0.007531, 0.01122");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.0965, 0.0815, 0.0815, 0.094, 0.145, 0.237", \
            "0.128, 0.113, 0.111, 0.12, 0.161, 0.238", \
            "0.1655, 0.1495, 0.1455, 0.1505, 0.1825, 0.2445", \
            "0.2085, 0.1915, 0.1845, 0.1865, 0.2075, 0.255", \
            "0.286, 0.268, 0.256, 0.251, 0.259, 0.288", \
            "0.371, 0.351, 0.336, 0.325, 0.322, 0.337");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.0535, 0.0205, -0.0235, -0.068, -0.138, -0.207", \
            "0.083615, 0.051115, 0.0081151, -0.036885, -0.10688, -0.17888", \
            "0.11911, 0.086115, 0.043115, -0.0028849, -0.074885, -0.14788", \
            "0.15811, 0.12411, 0.080115, 0.033615, -0.040385, -0.11588", \
            "0.22312, 0.18712, 0.14211, 0.093115, 0.015115, -0.062885", \
            "0.28512, 0.24811, 0.20011, 0.14911, 0.068115, -0.014885");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.089, -0.074, -0.067, -0.0575, -0.0375, -0.0145", \
            "-0.1215, -0.1065, -0.0985, -0.0895, -0.07, -0.047", \
            "-0.159, -0.144, -0.1355, -0.1265, -0.1075, -0.0835", \
            "-0.2035, -0.1865, -0.1765, -0.1665, -0.1485, -0.1255", \
            "-0.2815, -0.2625, -0.2495, -0.2385, -0.2205, -0.1985", \
            "-0.3665, -0.3465, -0.3305, -0.3155, -0.2965, -0.2745");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.043, -0.011, 0.013, 0.031, 0.056, 0.075, 0.1155, 0.147, 0.189, 0.223", \
            "-0.060145, -0.028145, -0.0045, 0.013855, 0.038, 0.057855, 0.099, 0.12985, 0.1715, 0.20586", \
            "-0.075009, -0.043009, -0.019145, -0.0010087, 0.024, 0.042991, 0.083855, 0.11549, 0.158, 0.19149", \
            "-0.095302, -0.063302, -0.039557, -0.021302, 0.0044434, 0.023698, 0.064943, 0.096698, 0.13894, 0.1727", \
            "-0.11151, -0.078509, -0.054645, -0.036509, -0.011302, 0.0084913, 0.050355, 0.082491, 0.1237, 0.15849", \
            "-0.13364, -0.10064, -0.076057, -0.057645, -0.032057, -0.011645, 0.029943, 0.062355, 0.10494, 0.13936", \
            "-0.15051, -0.11751, -0.092645, -0.074509, -0.048302, -0.028509, 0.014355, 0.046491, 0.089698, 0.12449", \
            "-0.18764, -0.15364, -0.12856, -0.11014, -0.083557, -0.062145, -0.018557, 0.013855, 0.057443, 0.092855", \
            "-0.21551, -0.18051, -0.15565, -0.13651, -0.1093, -0.088509, -0.043645, -0.010509, 0.033698, 0.069491", \
            "-0.251, -0.215, -0.18956, -0.169, -0.14156, -0.12, -0.074557, -0.04, 0.0044434, 0.041", \
            "-0.27751, -0.24151, -0.21515, -0.19451, -0.1673, -0.14451, -0.098145, -0.063509, -0.017302, 0.020491");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.0032243;
      fall_capacitance : 0.00322443;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005335, 0.005038, 0.005086, 0.005396, 0.006272, 0.008356, 0.01297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009312, 0.009078, 0.009158, 0.0095, 0.01041, 0.01251, 0.01713");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.08, 0.092833, 0.115, 0.178, 0.25, 0.361, 0.458");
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
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.009, -0.039, -0.074, -0.1105, -0.1695, -0.229", \
            "0.015977, -0.015022, -0.052022, -0.091022, -0.15702, -0.22402", \
            "0.042977, 0.010977, -0.028022, -0.071522, -0.14402, -0.21952", \
            "0.068977, 0.037477, -0.0030225, -0.047523, -0.12452, -0.20852", \
            "0.11448, 0.083477, 0.043477, -0.0025225, -0.082522, -0.17052", \
            "0.17148, 0.14148, 0.10148, 0.055477, -0.025523, -0.11452");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 2.5074");
          values ("0.023, 0.055, 0.095, 0.12, 0.14, 0.185, 0.22, 0.309", \
            "-0.001, 0.0315, 0.0725, 0.098, 0.1175, 0.163, 0.1975, 0.2865", \
            "-0.0255, 0.0065, 0.0485, 0.074, 0.0955, 0.141, 0.1755, 0.2645", \
            "-0.0525, -0.0205, 0.0225, 0.048, 0.0695, 0.116, 0.1525, 0.2435", \
            "-0.0995, -0.0675, -0.0265, 9.6935e-18, 0.0215, 0.069, 0.1055, 0.1985", \
            "-0.13, -0.099, -0.0575, -0.0315, -0.01, 0.0375, 0.074, 0.167", \
            "-0.1555, -0.1245, -0.0845, -0.0585, -0.0365, 0.01, 0.047, 0.14");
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
