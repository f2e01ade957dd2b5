/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_fast_1p32V_m40C.lib */
library (impulse_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
  cell (sg13g2_and4_2) {
    area : 16.3296;
    cell_leakage_power : 409.535;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 511.629;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!X";
      value : 462.602;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!X";
      value : 462.203;
    }
    leakage_power () {
      when : "!A&!B&C&D&!X";
      value : 413.785;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!X";
      value : 462.18;
    }
    leakage_power () {
      when : "!A&B&!C&D&!X";
      value : 413.025;
    }
    leakage_power () {
      when : "!A&B&C&!D&!X";
      value : 413.025;
    }
    leakage_power () {
      when : "!A&B&C&D&!X";
      value : 367.935;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!X";
      value : 461.56;
    }
    leakage_power () {
      when : "A&!B&!C&D&!X";
      value : 412.714;
    }
    leakage_power () {
      when : "A&!B&C&!D&!X";
      value : 412.017;
    }
    leakage_power () {
      when : "A&!B&C&D&!X";
      value : 366.361;
    }
    leakage_power () {
      when : "A&B&!C&!D&!X";
      value : 412.593;
    }
    leakage_power () {
      when : "A&B&!C&D&!X";
      value : 366.184;
    }
    leakage_power () {
      when : "A&B&C&!D&!X";
      value : 366.089;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 248.66;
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
      function : "A&B&C&D";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.091279, 0.10708, 0.12573, 0.15706, 0.18803, 0.23546, 0.3121, 0.43839, 0.64823", \
            "0.10204, 0.11784, 0.13646, 0.16775, 0.19872, 0.24616, 0.3228, 0.44909, 0.65894", \
            "0.11438, 0.13018, 0.14882, 0.18004, 0.21099, 0.25842, 0.33508, 0.46139, 0.67123", \
            "0.13918, 0.15505, 0.17369, 0.20491, 0.23587, 0.2833, 0.35992, 0.48625, 0.69608", \
            "0.17705, 0.19398, 0.21354, 0.24561, 0.27746, 0.32545, 0.40194, 0.52809, 0.73785", \
            "0.23187, 0.2506, 0.27236, 0.30615, 0.33824, 0.38675, 0.46386, 0.59058, 0.80019", \
            "0.31357, 0.33439, 0.3596, 0.39797, 0.43186, 0.48123, 0.55849, 0.68464, 0.89495", \
            "0.43819, 0.46129, 0.49089, 0.53725, 0.57667, 0.62987, 0.71028, 0.83863, 1.0484");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.02368, 0.034981, 0.050693, 0.082656, 0.11975, 0.18257, 0.29052, 0.47343, 0.78029", \
            "0.023664, 0.035062, 0.050796, 0.082699, 0.11978, 0.1826, 0.29054, 0.47344, 0.7803", \
            "0.023657, 0.035029, 0.050945, 0.082862, 0.11989, 0.18265, 0.29056, 0.47347, 0.78032", \
            "0.025402, 0.036288, 0.05179, 0.083455, 0.12032, 0.18282, 0.29064, 0.47348, 0.78035", \
            "0.031454, 0.041776, 0.05647, 0.087202, 0.12404, 0.18547, 0.29184, 0.47394, 0.78045", \
            "0.040878, 0.051252, 0.065449, 0.093827, 0.1289, 0.19031, 0.29688, 0.47706, 0.78183", \
            "0.055335, 0.06595, 0.08126, 0.10807, 0.13994, 0.19748, 0.30027, 0.48021, 0.78643", \
            "0.078501, 0.089097, 0.1063, 0.13558, 0.16509, 0.21725, 0.31472, 0.49076, 0.79165");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.047024, 0.056965, 0.068772, 0.0904, 0.11383, 0.15185, 0.21517, 0.3205, 0.49594", \
            "0.062608, 0.072458, 0.08422, 0.10587, 0.12933, 0.16739, 0.23072, 0.33607, 0.51151", \
            "0.076776, 0.086948, 0.098849, 0.12051, 0.14399, 0.18205, 0.2454, 0.35076, 0.52621", \
            "0.09673, 0.10827, 0.12119, 0.14363, 0.1673, 0.20529, 0.26859, 0.37392, 0.54935", \
            "0.12274, 0.13618, 0.15087, 0.17469, 0.19927, 0.23774, 0.30098, 0.40607, 0.58132", \
            "0.1541, 0.16994, 0.18754, 0.21432, 0.23977, 0.27874, 0.34262, 0.44765, 0.6228", \
            "0.1872, 0.20576, 0.22733, 0.25961, 0.28784, 0.32853, 0.39331, 0.49985, 0.67337", \
            "0.21212, 0.23353, 0.25988, 0.30046, 0.33471, 0.38038, 0.44838, 0.5577, 0.73328");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011263, 0.018678, 0.030071, 0.055777, 0.086559, 0.13841, 0.22601, 0.37238, 0.61643", \
            "0.011338, 0.018897, 0.030213, 0.055846, 0.086595, 0.13843, 0.22602, 0.3724, 0.61644", \
            "0.012927, 0.019887, 0.030997, 0.05612, 0.086738, 0.13847, 0.22604, 0.37243, 0.61645", \
            "0.016633, 0.023749, 0.034211, 0.058505, 0.08792, 0.13899, 0.22623, 0.37242, 0.61652", \
            "0.022622, 0.030053, 0.040149, 0.062653, 0.09188, 0.1414, 0.22735, 0.37303, 0.61662", \
            "0.032016, 0.040124, 0.050516, 0.071639, 0.098113, 0.14696, 0.23193, 0.37536, 0.61844", \
            "0.046726, 0.055558, 0.067273, 0.087722, 0.11214, 0.15767, 0.23912, 0.38262, 0.62102", \
            "0.069943, 0.079354, 0.093117, 0.11601, 0.13883, 0.17981, 0.25749, 0.39611, 0.63731");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01319, 0.01243, 0.01234, 0.01252, 0.01269, 0.01284, 0.01296, 0.01304, 0.01309", \
            "0.01299, 0.01223, 0.01213, 0.01229, 0.01245, 0.0126, 0.01273, 0.01282, 0.01287", \
            "0.013, 0.01224, 0.01212, 0.01225, 0.01239, 0.01255, 0.01269, 0.01279, 0.01286", \
            "0.01363, 0.01271, 0.01246, 0.01247, 0.01257, 0.01271, 0.01284, 0.01296, 0.01304", \
            "0.01543, 0.01403, 0.01352, 0.01333, 0.01337, 0.01346, 0.01355, 0.01365, 0.01373", \
            "0.01904, 0.01699, 0.01603, 0.01552, 0.01538, 0.01538, 0.01541, 0.01546, 0.01554", \
            "0.02611, 0.02334, 0.02163, 0.02058, 0.02017, 0.01995, 0.01985, 0.01981, 0.01981", \
            "0.04011, 0.03659, 0.03374, 0.03169, 0.03083, 0.0302, 0.02982, 0.02955, 0.02951");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01247, 0.01283, 0.01328, 0.01365, 0.01379, 0.01388, 0.01393, 0.01397, 0.01399", \
            "0.01233, 0.01257, 0.01294, 0.01334, 0.01353, 0.01366, 0.01374, 0.01379, 0.01382", \
            "0.01249, 0.01254, 0.01283, 0.01321, 0.01342, 0.01358, 0.01369, 0.01376, 0.0138", \
            "0.01313, 0.01285, 0.01298, 0.01329, 0.01349, 0.01368, 0.01382, 0.01391, 0.01398", \
            "0.01477, 0.01397, 0.01384, 0.01398, 0.01416, 0.01435, 0.0145, 0.01462, 0.0147", \
            "0.01837, 0.01684, 0.01627, 0.01611, 0.01616, 0.01631, 0.01656, 0.01663, 0.0167", \
            "0.02569, 0.02331, 0.02194, 0.02122, 0.02103, 0.02099, 0.0211, 0.02135, 0.02144", \
            "0.04003, 0.03684, 0.03424, 0.03244, 0.03178, 0.03138, 0.03119, 0.03118, 0.03116");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10293, 0.11873, 0.13738, 0.16871, 0.19968, 0.24712, 0.32375, 0.45004, 0.65988", \
            "0.11348, 0.12928, 0.1479, 0.17921, 0.21018, 0.25761, 0.33426, 0.46054, 0.67039", \
            "0.12421, 0.14001, 0.15867, 0.18991, 0.22088, 0.26832, 0.34495, 0.47124, 0.68109", \
            "0.14529, 0.16126, 0.17997, 0.21122, 0.24226, 0.28967, 0.36635, 0.4926, 0.70246", \
            "0.17857, 0.19558, 0.21544, 0.24793, 0.27984, 0.32787, 0.40442, 0.53057, 0.74038", \
            "0.22942, 0.24812, 0.27003, 0.3046, 0.33721, 0.386, 0.46312, 0.58963, 0.79942", \
            "0.30739, 0.32832, 0.35361, 0.39264, 0.42743, 0.47766, 0.55559, 0.68151, 0.89187", \
            "0.42572, 0.44907, 0.47874, 0.52545, 0.56571, 0.6202, 0.70207, 0.83134, 1.0425");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023678, 0.034979, 0.050688, 0.082655, 0.11975, 0.18257, 0.29052, 0.47343, 0.78029", \
            "0.02367, 0.035063, 0.050781, 0.082716, 0.11981, 0.1826, 0.29054, 0.47344, 0.7803", \
            "0.02368, 0.035031, 0.050956, 0.082874, 0.11988, 0.18262, 0.2906, 0.47345, 0.78031", \
            "0.025178, 0.036166, 0.051658, 0.083668, 0.12044, 0.18292, 0.29066, 0.4735, 0.78034", \
            "0.02959, 0.040633, 0.056087, 0.087004, 0.12367, 0.18555, 0.29182, 0.47387, 0.7804", \
            "0.037842, 0.048938, 0.064143, 0.093825, 0.1291, 0.19039, 0.29652, 0.47674, 0.78161", \
            "0.051053, 0.062473, 0.078593, 0.10728, 0.14009, 0.1975, 0.30028, 0.47986, 0.78637", \
            "0.071919, 0.083497, 0.10172, 0.13258, 0.16325, 0.21793, 0.31599, 0.49265, 0.79582");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.051024, 0.061161, 0.073149, 0.09499, 0.11854, 0.15666, 0.22006, 0.32545, 0.50095", \
            "0.066622, 0.076707, 0.088642, 0.1105, 0.13407, 0.17222, 0.23563, 0.34104, 0.51654", \
            "0.081563, 0.091715, 0.10373, 0.1256, 0.14915, 0.18733, 0.25076, 0.35617, 0.53169", \
            "0.10362, 0.11507, 0.12795, 0.15037, 0.17413, 0.21227, 0.2757, 0.38108, 0.55658", \
            "0.13286, 0.14622, 0.16078, 0.18447, 0.20906, 0.24772, 0.31089, 0.41615, 0.59146", \
            "0.16896, 0.18474, 0.20202, 0.22847, 0.25377, 0.29304, 0.35725, 0.46224, 0.63692", \
            "0.20965, 0.22818, 0.24921, 0.28053, 0.30828, 0.34879, 0.41344, 0.51903, 0.69209", \
            "0.24803, 0.2695, 0.29516, 0.33405, 0.3669, 0.41136, 0.47849, 0.58642, 0.76283");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011773, 0.01919, 0.03057, 0.056186, 0.086909, 0.13869, 0.22623, 0.37256, 0.61658", \
            "0.011796, 0.019377, 0.030755, 0.056266, 0.08695, 0.1387, 0.22625, 0.37257, 0.6166", \
            "0.012773, 0.019953, 0.031169, 0.056523, 0.087051, 0.13875, 0.22628, 0.37258, 0.61661", \
            "0.016367, 0.023401, 0.033938, 0.058152, 0.088321, 0.13908, 0.22636, 0.37265, 0.61663", \
            "0.022148, 0.029564, 0.039678, 0.062431, 0.091922, 0.14194, 0.22782, 0.37326, 0.61692", \
            "0.031055, 0.039047, 0.049192, 0.07064, 0.098159, 0.14678, 0.23139, 0.37466, 0.61811", \
            "0.044618, 0.053405, 0.064789, 0.084965, 0.1099, 0.15486, 0.23853, 0.38202, 0.62107", \
            "0.065753, 0.075189, 0.088291, 0.1105, 0.13319, 0.17387, 0.25259, 0.39279, 0.63333");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01333, 0.01257, 0.01248, 0.01266, 0.01283, 0.01298, 0.0131, 0.01318, 0.01323", \
            "0.01312, 0.01237, 0.01227, 0.01244, 0.0126, 0.01276, 0.01288, 0.01296, 0.01302", \
            "0.01306, 0.01229, 0.01218, 0.01232, 0.01248, 0.01264, 0.01277, 0.01286, 0.01292", \
            "0.01338, 0.01249, 0.01227, 0.01232, 0.01245, 0.01259, 0.01273, 0.01284, 0.01291", \
            "0.01459, 0.01334, 0.01291, 0.01278, 0.01286, 0.01297, 0.01308, 0.01318, 0.01326", \
            "0.01765, 0.01582, 0.015, 0.01457, 0.01447, 0.0145, 0.01454, 0.01461, 0.01469", \
            "0.02419, 0.02165, 0.02016, 0.01924, 0.01889, 0.01872, 0.01865, 0.01864, 0.01866", \
            "0.03732, 0.03402, 0.03149, 0.0297, 0.02894, 0.0284, 0.02808, 0.02787, 0.02788");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01515, 0.01543, 0.01586, 0.01625, 0.01642, 0.01654, 0.01663, 0.01669, 0.01673", \
            "0.01501, 0.0152, 0.01557, 0.01597, 0.01618, 0.01633, 0.01644, 0.01651, 0.01657", \
            "0.01513, 0.01517, 0.01545, 0.01584, 0.01606, 0.01624, 0.01637, 0.01647, 0.01654", \
            "0.01575, 0.01548, 0.0156, 0.01591, 0.01613, 0.01633, 0.01649, 0.01661, 0.0167", \
            "0.01736, 0.01659, 0.01646, 0.01659, 0.0168, 0.01701, 0.01717, 0.0173, 0.01741", \
            "0.02089, 0.01943, 0.01888, 0.01872, 0.01877, 0.01893, 0.01912, 0.01924, 0.01935", \
            "0.02802, 0.02574, 0.02446, 0.02377, 0.02359, 0.02356, 0.02366, 0.02395, 0.02398", \
            "0.04191, 0.03882, 0.03639, 0.03473, 0.03411, 0.03373, 0.03357, 0.03364, 0.03376");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10983, 0.12563, 0.14428, 0.17561, 0.20658, 0.25402, 0.33066, 0.45694, 0.66678", \
            "0.12046, 0.13627, 0.15489, 0.18621, 0.21718, 0.26462, 0.34126, 0.46755, 0.67739", \
            "0.13006, 0.14586, 0.16454, 0.19579, 0.22676, 0.27419, 0.35084, 0.47713, 0.68698", \
            "0.14791, 0.16383, 0.18254, 0.2138, 0.2448, 0.29222, 0.3689, 0.49515, 0.705", \
            "0.1756, 0.19246, 0.21227, 0.24479, 0.27672, 0.32471, 0.40125, 0.5275, 0.73728", \
            "0.21816, 0.23659, 0.25832, 0.29307, 0.32592, 0.37481, 0.45202, 0.57825, 0.78801", \
            "0.28438, 0.30514, 0.33026, 0.36955, 0.40496, 0.45575, 0.53456, 0.6607, 0.87015", \
            "0.38571, 0.40907, 0.43866, 0.48562, 0.52659, 0.58244, 0.6658, 0.79562, 1.0079");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023676, 0.034982, 0.050691, 0.082654, 0.11975, 0.18257, 0.29052, 0.47343, 0.78029", \
            "0.023678, 0.035047, 0.05083, 0.082711, 0.11979, 0.1826, 0.29055, 0.47344, 0.7803", \
            "0.023681, 0.03503, 0.050947, 0.082843, 0.11987, 0.18265, 0.29056, 0.47347, 0.78032", \
            "0.024786, 0.035837, 0.051417, 0.083546, 0.1205, 0.1829, 0.29062, 0.47348, 0.78032", \
            "0.028132, 0.039506, 0.055174, 0.08661, 0.12354, 0.18498, 0.29158, 0.4739, 0.78045", \
            "0.035159, 0.046669, 0.062523, 0.093123, 0.12842, 0.19021, 0.29536, 0.47655, 0.78174", \
            "0.047789, 0.059692, 0.076419, 0.10666, 0.14014, 0.19758, 0.30199, 0.48147, 0.78376", \
            "0.067713, 0.079937, 0.098753, 0.1311, 0.16372, 0.21951, 0.32027, 0.49216, 0.79619");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.053853, 0.064242, 0.076472, 0.098614, 0.12236, 0.16067, 0.22422, 0.32974, 0.50533", \
            "0.069446, 0.079793, 0.091967, 0.11411, 0.13788, 0.1762, 0.23977, 0.3453, 0.52089", \
            "0.084876, 0.095152, 0.10735, 0.12945, 0.15322, 0.19156, 0.25515, 0.36068, 0.53629", \
            "0.10867, 0.12013, 0.13303, 0.15552, 0.17941, 0.21776, 0.2813, 0.38681, 0.56242", \
            "0.14068, 0.15397, 0.16848, 0.19223, 0.21698, 0.25557, 0.31896, 0.42429, 0.59983", \
            "0.18108, 0.19675, 0.2139, 0.24023, 0.26561, 0.30493, 0.36876, 0.47399, 0.64916", \
            "0.22895, 0.24736, 0.26811, 0.29905, 0.32648, 0.36684, 0.43194, 0.53663, 0.71029", \
            "0.28074, 0.30208, 0.32728, 0.36536, 0.39753, 0.44144, 0.50821, 0.61701, 0.79516");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01231, 0.019823, 0.031203, 0.056829, 0.087517, 0.13924, 0.22668, 0.37291, 0.61686", \
            "0.012329, 0.019981, 0.031284, 0.05686, 0.087538, 0.13926, 0.22669, 0.37293, 0.61687", \
            "0.012865, 0.020252, 0.031815, 0.057052, 0.087594, 0.13934, 0.22671, 0.37294, 0.61689", \
            "0.016309, 0.023447, 0.03393, 0.058529, 0.088246, 0.13951, 0.22678, 0.37298, 0.61691", \
            "0.021938, 0.029292, 0.039459, 0.062588, 0.092048, 0.14237, 0.22802, 0.37366, 0.61708", \
            "0.03057, 0.038513, 0.04864, 0.070234, 0.097112, 0.14613, 0.23191, 0.37571, 0.61824", \
            "0.043436, 0.052181, 0.063338, 0.083683, 0.10873, 0.15498, 0.23801, 0.37956, 0.62058", \
            "0.063052, 0.072515, 0.085407, 0.10716, 0.13016, 0.1718, 0.25198, 0.3932, 0.63309");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01333, 0.01257, 0.01248, 0.01266, 0.01284, 0.01299, 0.01311, 0.01319, 0.01324", \
            "0.01312, 0.01237, 0.01227, 0.01245, 0.01261, 0.01277, 0.01289, 0.01297, 0.01303", \
            "0.01304, 0.01228, 0.01218, 0.01233, 0.01249, 0.01265, 0.01278, 0.01287, 0.01293", \
            "0.01321, 0.01235, 0.01218, 0.01227, 0.01241, 0.01255, 0.01269, 0.01278, 0.01285", \
            "0.01403, 0.0129, 0.01255, 0.0125, 0.01262, 0.01275, 0.01286, 0.01296, 0.01303", \
            "0.01657, 0.01494, 0.01424, 0.01391, 0.01387, 0.01394, 0.014, 0.01409, 0.01416", \
            "0.02295, 0.02061, 0.01928, 0.01847, 0.01819, 0.01806, 0.01803, 0.01808, 0.01808", \
            "0.03632, 0.0332, 0.03089, 0.02925, 0.02856, 0.02808, 0.0278, 0.02766, 0.02768");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01701, 0.01723, 0.01764, 0.01806, 0.01826, 0.01841, 0.01852, 0.01861, 0.01868", \
            "0.01686, 0.01703, 0.01738, 0.0178, 0.01802, 0.0182, 0.01833, 0.01843, 0.01851", \
            "0.01697, 0.017, 0.01728, 0.01767, 0.01791, 0.01811, 0.01827, 0.01839, 0.01849", \
            "0.01758, 0.01731, 0.01743, 0.01774, 0.01798, 0.0182, 0.01838, 0.01853, 0.01864", \
            "0.01917, 0.01843, 0.0183, 0.01843, 0.01865, 0.01888, 0.01906, 0.01922, 0.01934", \
            "0.0227, 0.02128, 0.02075, 0.0206, 0.02067, 0.02082, 0.02102, 0.02117, 0.02131", \
            "0.02985, 0.02765, 0.02643, 0.02578, 0.02561, 0.02559, 0.02569, 0.02589, 0.02595", \
            "0.04388, 0.04089, 0.03859, 0.03705, 0.03646, 0.03611, 0.03595, 0.03597, 0.03647");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11312, 0.12893, 0.14757, 0.1789, 0.20988, 0.25731, 0.33395, 0.46024, 0.67008", \
            "0.12374, 0.13955, 0.15817, 0.18949, 0.22046, 0.2679, 0.34454, 0.47082, 0.68066", \
            "0.13276, 0.14857, 0.16726, 0.1985, 0.22947, 0.2769, 0.35354, 0.47984, 0.68968", \
            "0.14856, 0.16443, 0.18311, 0.21438, 0.24541, 0.29284, 0.36952, 0.49576, 0.70561", \
            "0.17167, 0.18833, 0.20796, 0.24029, 0.27218, 0.32006, 0.39663, 0.52294, 0.73269", \
            "0.20575, 0.22375, 0.24504, 0.27956, 0.31246, 0.36132, 0.43827, 0.56469, 0.77434", \
            "0.25708, 0.27738, 0.30192, 0.34092, 0.37657, 0.42795, 0.50672, 0.63277, 0.84241", \
            "0.3363, 0.35933, 0.38838, 0.43482, 0.47598, 0.53286, 0.61766, 0.74973, 0.96158");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023671, 0.03498, 0.050689, 0.082654, 0.11975, 0.18257, 0.29052, 0.47343, 0.78029", \
            "0.02368, 0.035031, 0.050761, 0.082722, 0.11979, 0.18262, 0.29053, 0.47344, 0.7803", \
            "0.023681, 0.035033, 0.050947, 0.082783, 0.11985, 0.18264, 0.29056, 0.47348, 0.78033", \
            "0.024413, 0.035549, 0.051273, 0.083415, 0.12046, 0.18286, 0.2906, 0.47347, 0.78032", \
            "0.02695, 0.038383, 0.05436, 0.085947, 0.12319, 0.18469, 0.29123, 0.47387, 0.78049", \
            "0.03248, 0.044208, 0.060405, 0.091771, 0.12813, 0.1887, 0.29483, 0.47578, 0.78159", \
            "0.044038, 0.056164, 0.073281, 0.10474, 0.13937, 0.19925, 0.30183, 0.48115, 0.78488", \
            "0.062859, 0.075428, 0.094529, 0.12812, 0.16307, 0.22046, 0.32239, 0.49802, 0.79542");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.055624, 0.066297, 0.078813, 0.10133, 0.12533, 0.1639, 0.22768, 0.3334, 0.50915", \
            "0.071331, 0.081943, 0.094391, 0.11688, 0.1409, 0.17948, 0.24327, 0.349, 0.52476", \
            "0.087141, 0.097616, 0.11004, 0.13243, 0.15644, 0.19501, 0.25882, 0.36456, 0.54032", \
            "0.11238, 0.12389, 0.13689, 0.1595, 0.18359, 0.22213, 0.28586, 0.3916, 0.56735", \
            "0.14674, 0.16004, 0.17458, 0.19846, 0.22326, 0.26202, 0.32574, 0.43123, 0.60689", \
            "0.191, 0.20661, 0.22372, 0.25007, 0.27546, 0.31478, 0.37955, 0.48501, 0.66026", \
            "0.24574, 0.26402, 0.2846, 0.31526, 0.34266, 0.38321, 0.44808, 0.55271, 0.72728", \
            "0.31115, 0.33232, 0.35719, 0.39456, 0.42629, 0.46998, 0.53687, 0.64559, 0.82056");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.012907, 0.020507, 0.031956, 0.057637, 0.088328, 0.14001, 0.22737, 0.37349, 0.61731", \
            "0.012823, 0.020569, 0.032041, 0.057668, 0.088357, 0.14001, 0.22738, 0.37349, 0.61733", \
            "0.01307, 0.020714, 0.032285, 0.057656, 0.088401, 0.13999, 0.22737, 0.37349, 0.61733", \
            "0.016384, 0.023519, 0.03426, 0.058805, 0.088711, 0.14017, 0.22738, 0.37359, 0.61735", \
            "0.021899, 0.029282, 0.039518, 0.062531, 0.092172, 0.14237, 0.22816, 0.37398, 0.61749", \
            "0.030348, 0.038321, 0.04857, 0.06996, 0.098086, 0.14687, 0.23233, 0.37635, 0.61899", \
            "0.042758, 0.051448, 0.06255, 0.083036, 0.1078, 0.15403, 0.23782, 0.38276, 0.62131", \
            "0.061252, 0.070701, 0.083391, 0.10475, 0.12789, 0.17086, 0.25031, 0.39116, 0.63087");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01333, 0.01257, 0.01248, 0.01266, 0.01284, 0.013, 0.01311, 0.01319, 0.01324", \
            "0.01312, 0.01237, 0.01227, 0.01245, 0.01262, 0.01278, 0.0129, 0.01298, 0.01303", \
            "0.01303, 0.01227, 0.01218, 0.01234, 0.0125, 0.01266, 0.01279, 0.01287, 0.01293", \
            "0.01311, 0.01229, 0.01214, 0.01226, 0.01241, 0.01256, 0.01269, 0.01278, 0.01285", \
            "0.01367, 0.01263, 0.01235, 0.01237, 0.01252, 0.01267, 0.01278, 0.01287, 0.01294", \
            "0.01569, 0.01424, 0.01368, 0.01347, 0.0135, 0.01361, 0.01372, 0.0138, 0.01388", \
            "0.02171, 0.01958, 0.01844, 0.01777, 0.01756, 0.01751, 0.01756, 0.01762, 0.01769", \
            "0.03531, 0.0324, 0.03033, 0.02888, 0.02828, 0.02788, 0.02766, 0.02757, 0.02755");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01873, 0.0189, 0.0193, 0.01975, 0.01997, 0.02015, 0.02029, 0.02041, 0.0205", \
            "0.0186, 0.01874, 0.01909, 0.01952, 0.01977, 0.01997, 0.02013, 0.02026, 0.02037", \
            "0.0187, 0.01873, 0.01901, 0.01942, 0.01967, 0.0199, 0.02009, 0.02024, 0.02035", \
            "0.01932, 0.01906, 0.01918, 0.0195, 0.01975, 0.01999, 0.02021, 0.02038, 0.02052", \
            "0.02092, 0.02019, 0.02007, 0.02022, 0.02044, 0.02068, 0.02088, 0.02107, 0.02123", \
            "0.02448, 0.02308, 0.02257, 0.02243, 0.02251, 0.0227, 0.02296, 0.02311, 0.02326", \
            "0.03174, 0.02959, 0.02841, 0.02778, 0.02762, 0.02762, 0.02778, 0.02788, 0.02802", \
            "0.04607, 0.04315, 0.04095, 0.03949, 0.03893, 0.03859, 0.03848, 0.03854, 0.03887");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316587;
      rise_capacitance : 0.00316569;
      fall_capacitance : 0.00316587;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00218, -0.00218, -0.00218, -0.002179, -0.002179, -0.002178, -0.002176");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002867, 0.002867, 0.002867, 0.002867, 0.002868, 0.002868, 0.00287");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311943;
      rise_capacitance : 0.00311943;
      fall_capacitance : 0.00305939;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.002219, -0.002219, -0.002219, -0.002219, -0.002218");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002224, 0.002224, 0.002224, 0.002224, 0.002224, 0.002224, 0.002225");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311321;
      rise_capacitance : 0.00311321;
      fall_capacitance : 0.00304636;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.002219, -0.002219, -0.002219, -0.002219, -0.002218");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002224, 0.002224, 0.002224, 0.002224, 0.002224, 0.002224, 0.002225");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311005;
      rise_capacitance : 0.00311005;
      fall_capacitance : 0.00303766;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.002219, -0.002219, -0.002219, -0.002219, -0.002218");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002224, 0.002224, 0.002224, 0.002224, 0.002224, 0.002224, 0.002225");
        }
      }
    }
  }
}
