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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 329.89;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 332.486;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 317.371;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 335.393;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 377.745;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 311.444;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 304.9;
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
          values ("0.16644, 0.17682, 0.19453, 0.23215, 0.27535, 0.34652, 0.46551, 0.66371, 0.99399", \
            "0.18308, 0.19347, 0.21121, 0.24885, 0.29205, 0.36321, 0.48219, 0.68039, 1.0107", \
            "0.19782, 0.20822, 0.22597, 0.26375, 0.30702, 0.37817, 0.49715, 0.69534, 1.0256", \
            "0.22031, 0.2307, 0.24845, 0.28623, 0.32974, 0.40112, 0.52007, 0.71825, 1.0485", \
            "0.25282, 0.26322, 0.28097, 0.3187, 0.36218, 0.43344, 0.55311, 0.75124, 1.0815", \
            "0.29862, 0.30901, 0.32676, 0.36449, 0.40792, 0.47913, 0.59897, 0.79692, 1.1281", \
            "0.36261, 0.37302, 0.39076, 0.42847, 0.4719, 0.54318, 0.66279, 0.86116, 1.1905", \
            "0.4513, 0.46179, 0.47954, 0.51726, 0.56065, 0.63183, 0.75106, 0.9497, 1.2793");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016335, 0.02668, 0.049227, 0.102, 0.16414, 0.26713, 0.43973, 0.72745, 1.207", \
            "0.016356, 0.026715, 0.049252, 0.10204, 0.16414, 0.26714, 0.43974, 0.72745, 1.207", \
            "0.016342, 0.026717, 0.049243, 0.10209, 0.16421, 0.26718, 0.43976, 0.72747, 1.207", \
            "0.01636, 0.026718, 0.049242, 0.10209, 0.16428, 0.26721, 0.43975, 0.72746, 1.207", \
            "0.016372, 0.026709, 0.049283, 0.1021, 0.16428, 0.26721, 0.44006, 0.72761, 1.2071", \
            "0.01637, 0.026728, 0.049303, 0.10208, 0.16418, 0.26728, 0.43997, 0.72793, 1.2075", \
            "0.016487, 0.026796, 0.049309, 0.1021, 0.16424, 0.26723, 0.4401, 0.72805, 1.208", \
            "0.01683, 0.027031, 0.049422, 0.10209, 0.16418, 0.26739, 0.43989, 0.72768, 1.2075");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14574, 0.15542, 0.17071, 0.20119, 0.23567, 0.29236, 0.3871, 0.54489, 0.80781", \
            "0.16198, 0.17167, 0.187, 0.21752, 0.25199, 0.30868, 0.40342, 0.56121, 0.82412", \
            "0.17658, 0.18627, 0.2016, 0.23225, 0.2667, 0.32338, 0.41812, 0.5759, 0.83882", \
            "0.19847, 0.20816, 0.22349, 0.25411, 0.28879, 0.34584, 0.44054, 0.59833, 0.86123", \
            "0.22879, 0.23847, 0.25381, 0.28441, 0.31916, 0.37648, 0.47258, 0.63034, 0.8932", \
            "0.26922, 0.27891, 0.29425, 0.32484, 0.35956, 0.41681, 0.51255, 0.66964, 0.9323", \
            "0.3211, 0.33081, 0.34616, 0.37678, 0.41145, 0.4686, 0.56398, 0.72296, 0.98709", \
            "0.38394, 0.39371, 0.40912, 0.43976, 0.47443, 0.53149, 0.62695, 0.7852, 1.049");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014552, 0.022804, 0.039361, 0.077812, 0.12361, 0.19997, 0.32813, 0.54181, 0.89797", \
            "0.014553, 0.022816, 0.039409, 0.077867, 0.12363, 0.2, 0.32814, 0.54182, 0.89798", \
            "0.014549, 0.022818, 0.039397, 0.077924, 0.12364, 0.20003, 0.32817, 0.54183, 0.89798", \
            "0.014548, 0.02282, 0.039419, 0.077928, 0.12373, 0.20008, 0.32824, 0.54188, 0.89801", \
            "0.01458, 0.022842, 0.039399, 0.07787, 0.12369, 0.20021, 0.32853, 0.54205, 0.89804", \
            "0.014623, 0.022874, 0.039452, 0.077909, 0.12367, 0.20012, 0.32844, 0.54227, 0.89847", \
            "0.01474, 0.022967, 0.039531, 0.07797, 0.12372, 0.20027, 0.32855, 0.54258, 0.89864", \
            "0.015024, 0.023225, 0.039665, 0.078035, 0.12385, 0.20028, 0.3286, 0.54225, 0.89898");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01402, 0.01417, 0.01434, 0.0145, 0.01458, 0.01464, 0.01468, 0.01472, 0.01475", \
            "0.01399, 0.01413, 0.0143, 0.01446, 0.01454, 0.0146, 0.01464, 0.01468, 0.01471", \
            "0.01396, 0.01411, 0.01428, 0.01444, 0.01452, 0.01458, 0.01462, 0.01466, 0.01469", \
            "0.01394, 0.01408, 0.01425, 0.01441, 0.01449, 0.01456, 0.0146, 0.01463, 0.01467", \
            "0.01391, 0.01405, 0.01422, 0.01438, 0.01446, 0.01453, 0.01458, 0.01461, 0.01464", \
            "0.01387, 0.01401, 0.01418, 0.01434, 0.01442, 0.01448, 0.01458, 0.01451, 0.0148", \
            "0.01383, 0.01397, 0.01413, 0.01429, 0.01437, 0.01444, 0.01451, 0.01471, 0.01458", \
            "0.01382, 0.01395, 0.0141, 0.01426, 0.01434, 0.01442, 0.0145, 0.01457, 0.01496");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01451, 0.01471, 0.01491, 0.01505, 0.01512, 0.01516, 0.0152, 0.01524, 0.01527", \
            "0.01445, 0.01465, 0.01485, 0.015, 0.01506, 0.01511, 0.01514, 0.01518, 0.01521", \
            "0.01441, 0.01461, 0.0148, 0.01495, 0.01501, 0.01506, 0.0151, 0.01514, 0.01517", \
            "0.01435, 0.01455, 0.01475, 0.0149, 0.01497, 0.01503, 0.01507, 0.0151, 0.01514", \
            "0.01429, 0.01449, 0.01468, 0.01483, 0.0149, 0.01495, 0.01498, 0.01502, 0.01505", \
            "0.01423, 0.01442, 0.01462, 0.01477, 0.01483, 0.01489, 0.01503, 0.01496, 0.01494", \
            "0.01418, 0.01437, 0.01455, 0.01471, 0.01477, 0.01483, 0.01489, 0.01514, 0.01538", \
            "0.01417, 0.01435, 0.01453, 0.01469, 0.01476, 0.01481, 0.01485, 0.015, 0.0152");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14508, 0.15555, 0.17327, 0.21086, 0.25402, 0.32511, 0.44399, 0.64206, 0.97217", \
            "0.16146, 0.17194, 0.18968, 0.22727, 0.27043, 0.34152, 0.4604, 0.65846, 0.98857", \
            "0.17602, 0.1865, 0.20426, 0.24198, 0.28518, 0.35627, 0.47515, 0.6732, 1.0033", \
            "0.19919, 0.20967, 0.22743, 0.26513, 0.30856, 0.37975, 0.4986, 0.69669, 1.0268", \
            "0.23335, 0.24384, 0.2616, 0.2993, 0.34273, 0.41393, 0.5337, 0.73167, 1.0617", \
            "0.28136, 0.29187, 0.30961, 0.3473, 0.39071, 0.46179, 0.58063, 0.77856, 1.1085", \
            "0.3444, 0.35498, 0.37272, 0.41038, 0.45375, 0.52482, 0.64377, 0.84147, 1.1669", \
            "0.42026, 0.43105, 0.44885, 0.48646, 0.52981, 0.60085, 0.71972, 0.91656, 1.2442");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016524, 0.026839, 0.049287, 0.10201, 0.16414, 0.26713, 0.43973, 0.72745, 1.207", \
            "0.016528, 0.026864, 0.049306, 0.10201, 0.16416, 0.26715, 0.43973, 0.72746, 1.207", \
            "0.016541, 0.026865, 0.049329, 0.10209, 0.16421, 0.26717, 0.43975, 0.72746, 1.207", \
            "0.016557, 0.026866, 0.0493, 0.1021, 0.16428, 0.26724, 0.43983, 0.72751, 1.207", \
            "0.016581, 0.026897, 0.049353, 0.1021, 0.16428, 0.26719, 0.44007, 0.72762, 1.2071", \
            "0.0167, 0.026966, 0.049391, 0.10209, 0.16428, 0.26728, 0.43993, 0.72773, 1.2074", \
            "0.017084, 0.027235, 0.049469, 0.10212, 0.1643, 0.26722, 0.4399, 0.72759, 1.2074", \
            "0.018048, 0.027905, 0.049824, 0.10225, 0.16429, 0.26741, 0.44004, 0.72799, 1.2079");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1498, 0.15959, 0.1749, 0.20535, 0.23979, 0.29642, 0.39108, 0.54877, 0.81158", \
            "0.16682, 0.17662, 0.19197, 0.22244, 0.25688, 0.31351, 0.40817, 0.56587, 0.82868", \
            "0.18195, 0.19176, 0.20714, 0.23779, 0.27235, 0.32898, 0.42364, 0.58135, 0.84416", \
            "0.20486, 0.21468, 0.23004, 0.26071, 0.29551, 0.35254, 0.44716, 0.60486, 0.86768", \
            "0.23735, 0.24716, 0.26253, 0.29317, 0.32793, 0.38536, 0.48115, 0.63891, 0.90176", \
            "0.28006, 0.28988, 0.30525, 0.33589, 0.3706, 0.42787, 0.52337, 0.684, 0.9416", \
            "0.33216, 0.34199, 0.35737, 0.38799, 0.4227, 0.47989, 0.57523, 0.7336, 0.99303", \
            "0.39109, 0.40093, 0.41631, 0.44694, 0.48162, 0.53875, 0.63389, 0.79234, 1.0455");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014864, 0.023005, 0.039457, 0.077834, 0.12362, 0.19998, 0.32813, 0.54181, 0.89797", \
            "0.014879, 0.02304, 0.039531, 0.07789, 0.12363, 0.2, 0.32814, 0.54182, 0.89798", \
            "0.014879, 0.023027, 0.03953, 0.077947, 0.1237, 0.2, 0.32817, 0.54184, 0.89799", \
            "0.014877, 0.023041, 0.039525, 0.077951, 0.12375, 0.20017, 0.32825, 0.54189, 0.89801", \
            "0.014875, 0.023045, 0.039483, 0.07795, 0.12376, 0.20025, 0.32859, 0.54211, 0.89812", \
            "0.014881, 0.023044, 0.039527, 0.077934, 0.12366, 0.20005, 0.32861, 0.54246, 0.89865", \
            "0.014894, 0.023058, 0.039538, 0.077923, 0.12373, 0.20008, 0.32856, 0.5424, 0.89888", \
            "0.014921, 0.023072, 0.039517, 0.077952, 0.12376, 0.20019, 0.32841, 0.54246, 0.89874");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01193, 0.01207, 0.01224, 0.0124, 0.01248, 0.01253, 0.01257, 0.0126, 0.01262", \
            "0.01185, 0.012, 0.01217, 0.01234, 0.01241, 0.01247, 0.01251, 0.01253, 0.01255", \
            "0.01179, 0.01194, 0.01211, 0.01228, 0.01236, 0.01241, 0.01245, 0.01248, 0.0125", \
            "0.01172, 0.01187, 0.01204, 0.01221, 0.0123, 0.01238, 0.01242, 0.01244, 0.01247", \
            "0.01166, 0.0118, 0.01197, 0.01214, 0.01223, 0.0123, 0.01243, 0.01245, 0.01247", \
            "0.01164, 0.01178, 0.01194, 0.0121, 0.01218, 0.01226, 0.01237, 0.01258, 0.0126", \
            "0.01173, 0.01185, 0.012, 0.01216, 0.01224, 0.01232, 0.01243, 0.01258, 0.01272", \
            "0.01207, 0.01218, 0.01231, 0.01246, 0.01255, 0.01263, 0.01271, 0.01279, 0.01281");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01255, 0.01275, 0.01295, 0.01309, 0.01315, 0.01319, 0.01322, 0.01325, 0.01327", \
            "0.01256, 0.01277, 0.01296, 0.01311, 0.01317, 0.01321, 0.01324, 0.01327, 0.01329", \
            "0.01259, 0.01279, 0.01298, 0.01313, 0.01319, 0.01323, 0.01326, 0.01329, 0.01331", \
            "0.01261, 0.01281, 0.01301, 0.01316, 0.01324, 0.01331, 0.01333, 0.01336, 0.01338", \
            "0.01263, 0.01283, 0.01303, 0.01318, 0.01324, 0.01331, 0.01352, 0.01355, 0.01358", \
            "0.01264, 0.01284, 0.01303, 0.01318, 0.01325, 0.0133, 0.01331, 0.01374, 0.0135", \
            "0.01266, 0.01285, 0.01305, 0.01319, 0.01326, 0.01331, 0.01345, 0.01338, 0.01331", \
            "0.01269, 0.01289, 0.01308, 0.01322, 0.01328, 0.01332, 0.0135, 0.01356, 0.01341");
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
          values ("0.001344, 0.001128, 0.001186, 0.001448, 0.002157, 0.003823, 0.00748");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005014, 0.004902, 0.004996, 0.005291, 0.006029, 0.007719, 0.0114");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.096, 0.083, 0.086, 0.104, 0.164, 0.271", \
            "0.128, 0.115, 0.116, 0.129, 0.179, 0.268", \
            "0.166, 0.152, 0.15, 0.159, 0.197, 0.269", \
            "0.211, 0.195, 0.19, 0.195, 0.222, 0.2785", \
            "0.2905, 0.2735, 0.2625, 0.2595, 0.2725, 0.3065", \
            "0.3775, 0.3585, 0.3445, 0.3345, 0.3345, 0.3535");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.045, 0.013, -0.028, -0.071, -0.139, -0.206", \
            "0.075634, 0.044134, 0.003134, -0.039866, -0.10887, -0.17787", \
            "0.11213, 0.080134, 0.038134, -0.005866, -0.075866, -0.14837", \
            "0.15263, 0.11863, 0.076634, 0.031634, -0.041866, -0.11587", \
            "0.21813, 0.18313, 0.13813, 0.091134, 0.013634, -0.063366", \
            "0.27963, 0.24363, 0.19663, 0.14663, 0.065634, -0.015366");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.09, -0.075, -0.068, -0.06, -0.0415, -0.0195", \
            "-0.123, -0.108, -0.101, -0.093, -0.074, -0.0525", \
            "-0.1615, -0.1465, -0.138, -0.13, -0.112, -0.09", \
            "-0.206, -0.19, -0.18, -0.1715, -0.1545, -0.1335", \
            "-0.2855, -0.2685, -0.2555, -0.2445, -0.2275, -0.2075", \
            "-0.3735, -0.3535, -0.3385, -0.3245, -0.3055, -0.2855");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.036, -0.005, 0.018, 0.036, 0.059, 0.078, 0.119, 0.15, 0.192, 0.226", \
            "-0.053653, -0.021653, 0.0005, 0.018347, 0.042, 0.061347, 0.1015, 0.13285, 0.1745, 0.20885", \
            "-0.068366, -0.037366, -0.014153, 0.0031342, 0.027, 0.046134, 0.086847, 0.11813, 0.16, 0.19413", \
            "-0.089203, -0.058203, -0.034113, -0.017203, 0.0068867, 0.026797, 0.067387, 0.098797, 0.14039, 0.1748", \
            "-0.10587, -0.073866, -0.050153, -0.031866, -0.0082031, 0.011134, 0.052847, 0.084134, 0.1258, 0.16113", \
            "-0.12815, -0.095153, -0.071613, -0.053653, -0.028613, -0.009653, 0.031887, 0.064347, 0.10589, 0.14135", \
            "-0.14587, -0.11287, -0.089153, -0.070866, -0.045203, -0.025866, 0.015847, 0.048134, 0.090797, 0.12513", \
            "-0.18415, -0.15015, -0.12561, -0.10665, -0.081113, -0.060653, -0.017113, 0.015347, 0.058887, 0.093347", \
            "-0.21187, -0.17687, -0.15265, -0.13287, -0.1067, -0.085866, -0.042153, -0.0088658, 0.034797, 0.070634", \
            "-0.2472, -0.2112, -0.18611, -0.1662, -0.13911, -0.1182, -0.073113, -0.038203, 0.0058867, 0.042297", \
            "-0.27337, -0.23737, -0.21215, -0.19137, -0.1637, -0.14237, -0.096153, -0.061366, -0.015703, 0.020634");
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
          values ("0.005601, 0.0053, 0.005348, 0.005659, 0.006539, 0.008626, 0.01324");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00938, 0.009137, 0.009211, 0.009546, 0.01044, 0.01253, 0.01713");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.076, 0.115, 0.181, 0.254, 0.3665, 0.4635");
        }
      }
    }
  }
}
