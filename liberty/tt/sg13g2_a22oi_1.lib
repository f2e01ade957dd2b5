/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a22oi_1) {
    area : 10.8864;
    cell_leakage_power : 91.4125;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&Y";
      value : 94.3616;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&Y";
      value : 85.4895;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&Y";
      value : 87.8396;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&!Y";
      value : 150.556;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&Y";
      value : 87.8395;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&Y";
      value : 78.9675;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&Y";
      value : 81.3175;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&!Y";
      value : 129.373;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&Y";
      value : 85.4896;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&Y";
      value : 76.6176;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&Y";
      value : 78.9675;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&!Y";
      value : 129.372;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&!Y";
      value : 90.5149;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&!Y";
      value : 88.945;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&!Y";
      value : 88.945;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&!Y";
      value : 28.004;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!((A1&A2)|(B1&B2))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.065893, 0.08414, 0.11953, 0.19717, 0.28696, 0.43512, 0.68291, 1.0957, 1.7835", \
            "0.080666, 0.09901, 0.13468, 0.21272, 0.30274, 0.45108, 0.69901, 1.1119, 1.7998", \
            "0.094167, 0.11242, 0.14808, 0.22628, 0.31643, 0.4649, 0.71294, 1.1259, 1.8138", \
            "0.11613, 0.13677, 0.173, 0.25123, 0.34153, 0.49018, 0.73838, 1.1515, 1.8395", \
            "0.14567, 0.17216, 0.21679, 0.29996, 0.3904, 0.53924, 0.78766, 1.201, 1.8892", \
            "0.18054, 0.21769, 0.27791, 0.38352, 0.4858, 0.63692, 0.88572, 1.2993, 1.9878", \
            "0.21802, 0.27086, 0.35561, 0.49962, 0.63253, 0.81684, 1.0815, 1.4959, 2.1849", \
            "0.26302, 0.33529, 0.45214, 0.65121, 0.83277, 1.0775, 1.4133, 1.883, 2.5793");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045302, 0.069592, 0.11793, 0.22554, 0.35064, 0.55742, 0.90352, 1.4802, 2.4412", \
            "0.045359, 0.069605, 0.11794, 0.22555, 0.35066, 0.55743, 0.90352, 1.4802, 2.4412", \
            "0.046759, 0.069934, 0.11797, 0.22556, 0.35067, 0.55743, 0.90352, 1.4802, 2.4412", \
            "0.056284, 0.07698, 0.12124, 0.22565, 0.35066, 0.55748, 0.90357, 1.4802, 2.4412", \
            "0.076405, 0.099366, 0.1411, 0.23563, 0.35377, 0.55747, 0.9037, 1.4803, 2.4413", \
            "0.1162, 0.14202, 0.18884, 0.28126, 0.38559, 0.57281, 0.90548, 1.4805, 2.4415", \
            "0.19231, 0.21943, 0.27374, 0.37902, 0.48767, 0.65583, 0.95481, 1.4942, 2.4418", \
            "0.30899, 0.34571, 0.41243, 0.54384, 0.67258, 0.86101, 1.1488, 1.625, 2.496");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049329, 0.062637, 0.08819, 0.14375, 0.20768, 0.31291, 0.48868, 0.78127, 1.2686", \
            "0.063751, 0.077186, 0.10294, 0.15872, 0.22278, 0.32812, 0.50395, 0.79659, 1.284", \
            "0.079149, 0.092414, 0.11815, 0.17399, 0.2381, 0.34349, 0.51938, 0.81206, 1.2995", \
            "0.10437, 0.12139, 0.14907, 0.20475, 0.26883, 0.37421, 0.55014, 0.84284, 1.3303", \
            "0.14043, 0.16396, 0.20223, 0.26742, 0.33139, 0.43654, 0.61224, 0.9049, 1.3923", \
            "0.18972, 0.22252, 0.27645, 0.36855, 0.45174, 0.56301, 0.73804, 1.0301, 1.5171", \
            "0.25597, 0.30118, 0.37641, 0.50701, 0.62589, 0.78291, 0.99014, 1.2827, 1.7682", \
            "0.34511, 0.40688, 0.51041, 0.69243, 0.86073, 1.0857, 1.3828, 1.7679, 2.2754");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047934, 0.063954, 0.096185, 0.1686, 0.25308, 0.39283, 0.62678, 1.0166, 1.6661", \
            "0.048454, 0.063859, 0.096213, 0.16863, 0.2531, 0.39284, 0.62678, 1.0166, 1.6661", \
            "0.054122, 0.067386, 0.096913, 0.16865, 0.25312, 0.39287, 0.62679, 1.0166, 1.6661", \
            "0.071317, 0.082345, 0.10665, 0.17079, 0.25324, 0.39291, 0.62685, 1.0166, 1.6661", \
            "0.10202, 0.1164, 0.14086, 0.19271, 0.26362, 0.39422, 0.62697, 1.0168, 1.6662", \
            "0.15084, 0.17126, 0.20478, 0.26327, 0.32097, 0.42876, 0.6363, 1.017, 1.6664", \
            "0.22601, 0.25585, 0.30447, 0.38684, 0.46149, 0.56333, 0.72893, 1.0552, 1.6689", \
            "0.34314, 0.38662, 0.45744, 0.5773, 0.68464, 0.82571, 1.0137, 1.2805, 1.7896");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008442, 0.008513, 0.008581, 0.008639, 0.008667, 0.008683, 0.008657, 0.008514, 0.008135", \
            "0.008243, 0.008327, 0.008434, 0.008547, 0.008605, 0.008646, 0.00864, 0.008511, 0.008144", \
            "0.008156, 0.008229, 0.008335, 0.008468, 0.008546, 0.008606, 0.008616, 0.008501, 0.008145", \
            "0.008085, 0.008137, 0.008224, 0.008358, 0.008451, 0.008534, 0.00857, 0.00848, 0.008147", \
            "0.008069, 0.008097, 0.008149, 0.008248, 0.008336, 0.008432, 0.008497, 0.008446, 0.00815", \
            "0.008313, 0.008281, 0.00826, 0.008272, 0.008308, 0.00837, 0.008434, 0.008417, 0.008175", \
            "0.009543, 0.009339, 0.009102, 0.008862, 0.00874, 0.008654, 0.008604, 0.008541, 0.008323", \
            "0.01329, 0.0128, 0.01211, 0.01125, 0.0107, 0.01019, 0.009749, 0.009376, 0.008985");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003351, 0.003386, 0.00342, 0.003454, 0.003474, 0.003494, 0.003515, 0.003536, 0.003559", \
            "0.003127, 0.003189, 0.003266, 0.003349, 0.003393, 0.003432, 0.003467, 0.003497, 0.003526", \
            "0.003041, 0.003097, 0.00318, 0.003282, 0.003342, 0.003395, 0.00344, 0.003479, 0.003512", \
            "0.003036, 0.003061, 0.003117, 0.003212, 0.003281, 0.003347, 0.003405, 0.003454, 0.003495", \
            "0.003258, 0.003228, 0.003208, 0.003226, 0.003266, 0.00332, 0.00338, 0.003433, 0.00348", \
            "0.003997, 0.003883, 0.003734, 0.003573, 0.003499, 0.003461, 0.003457, 0.003476, 0.003503", \
            "0.005854, 0.005618, 0.00527, 0.004795, 0.004482, 0.004196, 0.003967, 0.003811, 0.003718", \
            "0.01005, 0.009658, 0.009033, 0.008068, 0.007334, 0.006559, 0.00581, 0.005162, 0.004657");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B2";
        sdf_cond : "(A2 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.055751, 0.073869, 0.109, 0.18632, 0.27593, 0.42393, 0.67161, 1.0843, 1.7721", \
            "0.070524, 0.088621, 0.12405, 0.20183, 0.29169, 0.43989, 0.6877, 1.1005, 1.7883", \
            "0.083991, 0.10208, 0.13743, 0.21535, 0.30537, 0.4537, 0.70163, 1.1145, 1.8024", \
            "0.10325, 0.12513, 0.16237, 0.24031, 0.33045, 0.47897, 0.72706, 1.1401, 1.8281", \
            "0.12791, 0.15698, 0.20394, 0.289, 0.3793, 0.52802, 0.77634, 1.1896, 1.8777", \
            "0.15421, 0.19594, 0.26057, 0.3699, 0.47386, 0.62566, 0.87441, 1.2879, 1.9763", \
            "0.17944, 0.23933, 0.33097, 0.48124, 0.61721, 0.80381, 1.0701, 1.4845, 2.1734", \
            "0.21004, 0.29163, 0.41777, 0.62567, 0.81187, 1.0604, 1.3992, 1.8709, 2.5678");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036761, 0.060824, 0.10894, 0.2163, 0.34123, 0.54782, 0.89372, 1.4702, 2.431", \
            "0.036945, 0.060875, 0.10895, 0.21631, 0.34125, 0.54783, 0.89373, 1.4702, 2.431", \
            "0.039617, 0.061886, 0.10902, 0.21632, 0.34128, 0.54784, 0.89373, 1.4702, 2.431", \
            "0.050047, 0.070525, 0.11342, 0.21651, 0.3413, 0.54788, 0.89377, 1.4702, 2.431", \
            "0.07276, 0.093265, 0.13525, 0.22787, 0.34496, 0.54792, 0.89383, 1.4702, 2.4311", \
            "0.1162, 0.13827, 0.18301, 0.27529, 0.37846, 0.56431, 0.89612, 1.4704, 2.4312", \
            "0.19231, 0.21943, 0.2679, 0.3732, 0.48176, 0.64942, 0.94666, 1.4848, 2.4315", \
            "0.30899, 0.34571, 0.41073, 0.53743, 0.66637, 0.85491, 1.1424, 1.6174, 2.487");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049329, 0.062637, 0.08819, 0.14375, 0.20768, 0.31291, 0.48868, 0.78127, 1.2686", \
            "0.063751, 0.077186, 0.10294, 0.15872, 0.22278, 0.32812, 0.50395, 0.79659, 1.284", \
            "0.079149, 0.092414, 0.11815, 0.17399, 0.2381, 0.34349, 0.51938, 0.81206, 1.2995", \
            "0.10437, 0.12139, 0.14907, 0.20475, 0.26883, 0.37421, 0.55014, 0.84284, 1.3303", \
            "0.14043, 0.16396, 0.20223, 0.26742, 0.33139, 0.43654, 0.61224, 0.9049, 1.3923", \
            "0.18972, 0.22252, 0.27645, 0.36855, 0.45174, 0.56301, 0.73804, 1.0301, 1.5171", \
            "0.25597, 0.30118, 0.37641, 0.50701, 0.62589, 0.78291, 0.99014, 1.2827, 1.7682", \
            "0.34511, 0.40688, 0.51041, 0.69243, 0.86073, 1.0857, 1.3828, 1.7679, 2.2754");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038524, 0.055192, 0.088083, 0.16104, 0.24574, 0.38565, 0.6197, 1.0096, 1.6591", \
            "0.038891, 0.05517, 0.088095, 0.16106, 0.24575, 0.38566, 0.6197, 1.0096, 1.6591", \
            "0.043829, 0.058075, 0.08861, 0.16111, 0.2458, 0.38568, 0.61972, 1.0096, 1.6591", \
            "0.059194, 0.072235, 0.097689, 0.16291, 0.24583, 0.38579, 0.61978, 1.0096, 1.6591", \
            "0.08565, 0.10302, 0.13044, 0.18406, 0.2557, 0.38686, 0.61984, 1.0097, 1.6592", \
            "0.12744, 0.15219, 0.19016, 0.25272, 0.31213, 0.42058, 0.62897, 1.0099, 1.6595", \
            "0.19194, 0.2278, 0.28277, 0.37138, 0.44932, 0.55363, 0.72046, 1.0476, 1.6619", \
            "0.29309, 0.345, 0.42468, 0.55346, 0.66574, 0.811, 1.0025, 1.2717, 1.7818");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007295, 0.0074, 0.007486, 0.007546, 0.007569, 0.007585, 0.007592, 0.007587, 0.00756", \
            "0.007092, 0.007197, 0.007324, 0.007447, 0.007504, 0.007546, 0.007572, 0.00758, 0.007561", \
            "0.00702, 0.007103, 0.007222, 0.007364, 0.007442, 0.007503, 0.007544, 0.007563, 0.007552", \
            "0.006964, 0.007021, 0.007112, 0.00725, 0.007343, 0.007428, 0.007492, 0.00753, 0.007532", \
            "0.006968, 0.006994, 0.007045, 0.007141, 0.007226, 0.007321, 0.007409, 0.007471, 0.007496", \
            "0.007275, 0.007219, 0.00718, 0.007177, 0.007205, 0.00726, 0.007334, 0.007406, 0.007451", \
            "0.008671, 0.008403, 0.008104, 0.007814, 0.007669, 0.007563, 0.007504, 0.007489, 0.00749", \
            "0.01267, 0.01209, 0.0113, 0.01032, 0.009719, 0.009164, 0.008685, 0.008307, 0.00803");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003351, 0.003386, 0.00342, 0.003454, 0.003474, 0.003494, 0.003515, 0.003536, 0.003559", \
            "0.003127, 0.003189, 0.003266, 0.003349, 0.003393, 0.003432, 0.003467, 0.003497, 0.003526", \
            "0.003041, 0.003097, 0.00318, 0.003282, 0.003342, 0.003395, 0.00344, 0.003479, 0.003512", \
            "0.003036, 0.003061, 0.003117, 0.003212, 0.003281, 0.003347, 0.003405, 0.003454, 0.003495", \
            "0.003258, 0.003228, 0.003208, 0.003226, 0.003266, 0.00332, 0.00338, 0.003433, 0.00348", \
            "0.003997, 0.003883, 0.003734, 0.003573, 0.003499, 0.003461, 0.003457, 0.003476, 0.003503", \
            "0.005854, 0.005618, 0.00527, 0.004795, 0.004482, 0.004196, 0.003967, 0.003811, 0.003718", \
            "0.01005, 0.009658, 0.009033, 0.008068, 0.007334, 0.006559, 0.00581, 0.005162, 0.004657");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074764, 0.092865, 0.12819, 0.20587, 0.29572, 0.44394, 0.6918, 1.1046, 1.7925", \
            "0.090178, 0.10838, 0.14385, 0.2217, 0.31165, 0.45995, 0.70786, 1.1207, 1.8086", \
            "0.10392, 0.12212, 0.15763, 0.23556, 0.32557, 0.47393, 0.72188, 1.1348, 1.8227", \
            "0.1277, 0.14731, 0.18295, 0.26098, 0.35107, 0.49949, 0.74752, 1.1605, 1.8485", \
            "0.16128, 0.18591, 0.2286, 0.31017, 0.40043, 0.54903, 0.79719, 1.2103, 1.8983", \
            "0.20326, 0.23718, 0.29393, 0.39623, 0.49684, 0.64721, 0.89576, 1.3091, 1.9972", \
            "0.25146, 0.29937, 0.37864, 0.5171, 0.6471, 0.8291, 1.092, 1.5062, 2.1948", \
            "0.3125, 0.37773, 0.48648, 0.67691, 0.85365, 1.0943, 1.427, 1.8943, 2.5897");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.053735, 0.078278, 0.12688, 0.23477, 0.36006, 0.56702, 0.91331, 1.4902, 2.4514", \
            "0.053759, 0.078291, 0.1269, 0.2348, 0.36007, 0.56702, 0.91332, 1.4902, 2.4514", \
            "0.054506, 0.078429, 0.12689, 0.23481, 0.3601, 0.56705, 0.91333, 1.4902, 2.4514", \
            "0.062289, 0.084139, 0.12946, 0.23484, 0.36011, 0.5671, 0.91336, 1.4902, 2.4514", \
            "0.082627, 0.10552, 0.14743, 0.24377, 0.36273, 0.56712, 0.91342, 1.4903, 2.4515", \
            "0.12173, 0.1482, 0.19484, 0.28734, 0.39319, 0.58154, 0.91517, 1.4906, 2.4517", \
            "0.19386, 0.22339, 0.27963, 0.38496, 0.49378, 0.66273, 0.96308, 1.5038, 2.452", \
            "0.30317, 0.34386, 0.41605, 0.54896, 0.67821, 0.86699, 1.155, 1.6331, 2.5056");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054723, 0.067942, 0.093416, 0.14891, 0.21281, 0.31803, 0.49378, 0.78636, 1.2737", \
            "0.069464, 0.082826, 0.10847, 0.16414, 0.22814, 0.33342, 0.50922, 0.80184, 1.2892", \
            "0.083589, 0.096944, 0.12268, 0.17847, 0.24254, 0.34789, 0.52374, 0.81638, 1.3038", \
            "0.10766, 0.12339, 0.15068, 0.20669, 0.27088, 0.37632, 0.55226, 0.84496, 1.3324", \
            "0.14382, 0.16464, 0.19945, 0.26283, 0.32767, 0.43333, 0.6094, 0.90223, 1.3898", \
            "0.19372, 0.22334, 0.2718, 0.35577, 0.43499, 0.54739, 0.72396, 1.017, 1.5047", \
            "0.26071, 0.30291, 0.37231, 0.49112, 0.59925, 0.74545, 0.94887, 1.2463, 1.7344", \
            "0.35342, 0.41213, 0.50975, 0.67889, 0.83294, 1.0374, 1.3103, 1.6783, 2.1931");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047901, 0.063933, 0.096182, 0.1686, 0.25308, 0.39283, 0.62678, 1.0166, 1.6661", \
            "0.04792, 0.063872, 0.096204, 0.16864, 0.2531, 0.39284, 0.62678, 1.0166, 1.6661", \
            "0.050786, 0.06556, 0.096512, 0.16867, 0.25315, 0.39285, 0.6268, 1.0166, 1.6661", \
            "0.061789, 0.074729, 0.10247, 0.17007, 0.2532, 0.39288, 0.62682, 1.0166, 1.6661", \
            "0.085617, 0.099695, 0.1261, 0.18491, 0.26056, 0.39402, 0.62689, 1.0168, 1.6661", \
            "0.12929, 0.1463, 0.17655, 0.23638, 0.3018, 0.41922, 0.63479, 1.0168, 1.6665", \
            "0.20119, 0.2246, 0.26421, 0.33635, 0.40867, 0.51858, 0.70258, 1.0473, 1.6695", \
            "0.31021, 0.34545, 0.40347, 0.50314, 0.59559, 0.72522, 0.91659, 1.2148, 1.7621");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01067, 0.0107, 0.01072, 0.01075, 0.01077, 0.01078, 0.01076, 0.01063, 0.01026", \
            "0.01061, 0.01064, 0.01069, 0.01074, 0.01077, 0.0108, 0.01078, 0.01066, 0.0103", \
            "0.01056, 0.0106, 0.01065, 0.01071, 0.01075, 0.01079, 0.01078, 0.01066, 0.01031", \
            "0.01052, 0.01055, 0.0106, 0.01067, 0.01072, 0.01076, 0.01077, 0.01067, 0.01033", \
            "0.01051, 0.01053, 0.01057, 0.01063, 0.01067, 0.01073, 0.01075, 0.01067, 0.01036", \
            "0.01073, 0.01071, 0.01069, 0.01069, 0.01071, 0.01074, 0.01076, 0.0107, 0.01043", \
            "0.01184, 0.0117, 0.01151, 0.0113, 0.01118, 0.01108, 0.011, 0.0109, 0.01064", \
            "0.01533, 0.01498, 0.01445, 0.01369, 0.01317, 0.01267, 0.01221, 0.01182, 0.01139");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00349, 0.003509, 0.00353, 0.003553, 0.003568, 0.003585, 0.003603, 0.003624, 0.003646", \
            "0.003321, 0.003365, 0.003418, 0.003475, 0.003507, 0.003536, 0.003564, 0.00359, 0.003616", \
            "0.003232, 0.00328, 0.003345, 0.003421, 0.003467, 0.003507, 0.003543, 0.003575, 0.003605", \
            "0.003156, 0.003195, 0.003258, 0.003348, 0.003407, 0.003463, 0.003511, 0.003553, 0.00359", \
            "0.003179, 0.003195, 0.003229, 0.003295, 0.003352, 0.003414, 0.003474, 0.003526, 0.003571", \
            "0.003559, 0.003515, 0.003468, 0.003435, 0.003435, 0.003454, 0.003489, 0.003531, 0.003571", \
            "0.004962, 0.004787, 0.004546, 0.004249, 0.00407, 0.003918, 0.003806, 0.003738, 0.003705", \
            "0.008617, 0.008264, 0.007712, 0.006897, 0.006312, 0.005727, 0.005188, 0.004739, 0.004397");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B2";
        sdf_cond : "(A1 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064616, 0.082545, 0.11762, 0.19499, 0.28467, 0.43275, 0.68049, 1.0932, 1.7811", \
            "0.079947, 0.097983, 0.13323, 0.21081, 0.30059, 0.44875, 0.69655, 1.1093, 1.7972", \
            "0.093708, 0.11172, 0.14699, 0.22466, 0.31451, 0.46272, 0.71057, 1.1234, 1.8113", \
            "0.11565, 0.13616, 0.17231, 0.25006, 0.33999, 0.48829, 0.73622, 1.1491, 1.837", \
            "0.14523, 0.17168, 0.2162, 0.29922, 0.38934, 0.53781, 0.78585, 1.1988, 1.8868", \
            "0.17994, 0.21717, 0.27741, 0.38292, 0.48506, 0.63599, 0.8844, 1.2976, 1.9858", \
            "0.21761, 0.27058, 0.35535, 0.49925, 0.63204, 0.8162, 1.0806, 1.4948, 2.1833", \
            "0.26617, 0.33807, 0.45417, 0.65223, 0.83321, 1.0774, 1.4129, 1.8823, 2.5783");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045315, 0.069596, 0.11793, 0.22554, 0.35065, 0.55742, 0.90352, 1.4802, 2.4412", \
            "0.045372, 0.069616, 0.11795, 0.22556, 0.35065, 0.55742, 0.90352, 1.4802, 2.4412", \
            "0.046961, 0.070099, 0.11797, 0.22558, 0.35067, 0.55744, 0.90353, 1.4802, 2.4412", \
            "0.05618, 0.077218, 0.12144, 0.22566, 0.35069, 0.5575, 0.90356, 1.4802, 2.4412", \
            "0.07701, 0.099298, 0.14123, 0.23588, 0.35393, 0.55747, 0.90371, 1.4803, 2.4413", \
            "0.12057, 0.14252, 0.18886, 0.28132, 0.38593, 0.57305, 0.90558, 1.4804, 2.4415", \
            "0.19386, 0.22262, 0.27342, 0.37901, 0.48772, 0.65611, 0.95513, 1.4943, 2.4418", \
            "0.30317, 0.34386, 0.41197, 0.54222, 0.67186, 0.86076, 1.1488, 1.6253, 2.4962");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054723, 0.067942, 0.093416, 0.14891, 0.21281, 0.31803, 0.49378, 0.78636, 1.2737", \
            "0.069464, 0.082826, 0.10847, 0.16414, 0.22814, 0.33342, 0.50922, 0.80184, 1.2892", \
            "0.083589, 0.096944, 0.12268, 0.17847, 0.24254, 0.34789, 0.52374, 0.81638, 1.3038", \
            "0.10766, 0.12339, 0.15068, 0.20669, 0.27088, 0.37632, 0.55226, 0.84496, 1.3324", \
            "0.14382, 0.16464, 0.19945, 0.26283, 0.32767, 0.43333, 0.6094, 0.90223, 1.3898", \
            "0.19372, 0.22334, 0.2718, 0.35577, 0.43499, 0.54739, 0.72396, 1.017, 1.5047", \
            "0.26071, 0.30291, 0.37231, 0.49112, 0.59925, 0.74545, 0.94887, 1.2463, 1.7344", \
            "0.35342, 0.41213, 0.50975, 0.67889, 0.83294, 1.0374, 1.3103, 1.6783, 2.1931");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038528, 0.055188, 0.088084, 0.16104, 0.24574, 0.38565, 0.6197, 1.0096, 1.6591", \
            "0.038492, 0.055186, 0.088118, 0.16107, 0.24576, 0.38565, 0.6197, 1.0096, 1.6591", \
            "0.041027, 0.05655, 0.088298, 0.16109, 0.2458, 0.38568, 0.61971, 1.0096, 1.6591", \
            "0.050992, 0.065262, 0.093854, 0.16231, 0.24586, 0.38578, 0.61978, 1.0096, 1.6591", \
            "0.071967, 0.088093, 0.11654, 0.1767, 0.25291, 0.38684, 0.61991, 1.0097, 1.6592", \
            "0.11035, 0.13052, 0.164, 0.22675, 0.29336, 0.41141, 0.62733, 1.0099, 1.6596", \
            "0.17331, 0.20142, 0.2461, 0.32311, 0.39791, 0.50968, 0.69479, 1.0399, 1.6624", \
            "0.26903, 0.31071, 0.37593, 0.48307, 0.57958, 0.71257, 0.90663, 1.2066, 1.7545");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009582, 0.009611, 0.009638, 0.009663, 0.009678, 0.009694, 0.009709, 0.009716, 0.009705", \
            "0.009501, 0.009545, 0.009596, 0.00965, 0.009679, 0.009705, 0.009727, 0.00974, 0.009732", \
            "0.009458, 0.009499, 0.009554, 0.00962, 0.009658, 0.009693, 0.009722, 0.009739, 0.009735", \
            "0.009419, 0.009452, 0.009502, 0.009573, 0.00962, 0.009665, 0.009704, 0.00973, 0.009732", \
            "0.00942, 0.009439, 0.009472, 0.009528, 0.009575, 0.009626, 0.009675, 0.009711, 0.009723", \
            "0.009673, 0.00964, 0.009612, 0.009602, 0.009612, 0.009636, 0.009671, 0.009706, 0.009722", \
            "0.01092, 0.01074, 0.01051, 0.01025, 0.01011, 0.009993, 0.009911, 0.009862, 0.009828", \
            "0.01462, 0.01421, 0.01361, 0.01277, 0.01219, 0.01164, 0.01116, 0.01076, 0.01045");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00349, 0.003509, 0.00353, 0.003553, 0.003568, 0.003585, 0.003603, 0.003624, 0.003646", \
            "0.003321, 0.003365, 0.003418, 0.003475, 0.003507, 0.003536, 0.003564, 0.00359, 0.003616", \
            "0.003232, 0.00328, 0.003345, 0.003421, 0.003467, 0.003507, 0.003543, 0.003575, 0.003605", \
            "0.003156, 0.003195, 0.003258, 0.003348, 0.003407, 0.003463, 0.003511, 0.003553, 0.00359", \
            "0.003179, 0.003195, 0.003229, 0.003295, 0.003352, 0.003414, 0.003474, 0.003526, 0.003571", \
            "0.003559, 0.003515, 0.003468, 0.003435, 0.003435, 0.003454, 0.003489, 0.003531, 0.003571", \
            "0.004962, 0.004787, 0.004546, 0.004249, 0.00407, 0.003918, 0.003806, 0.003738, 0.003705", \
            "0.008617, 0.008264, 0.007712, 0.006897, 0.006312, 0.005727, 0.005188, 0.004739, 0.004397");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059287, 0.077577, 0.11309, 0.19092, 0.28083, 0.4291, 0.67699, 1.0898, 1.7777", \
            "0.072243, 0.090611, 0.12632, 0.20443, 0.29452, 0.44292, 0.69091, 1.1038, 1.7918", \
            "0.086392, 0.10461, 0.14024, 0.21838, 0.30853, 0.45701, 0.70507, 1.118, 1.806", \
            "0.11123, 0.13271, 0.16874, 0.24665, 0.33674, 0.4852, 0.73331, 1.1463, 1.8344", \
            "0.14503, 0.17435, 0.22203, 0.30466, 0.39437, 0.54257, 0.79046, 1.2034, 1.8914", \
            "0.18893, 0.22893, 0.29489, 0.40813, 0.51116, 0.65926, 0.9064, 1.3187, 2.0063", \
            "0.24514, 0.29875, 0.38834, 0.54545, 0.68973, 0.88194, 1.1412, 1.5518, 2.2378", \
            "0.31636, 0.38781, 0.50772, 0.72056, 0.92001, 1.1896, 1.5496, 2.0221, 2.7061");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0537, 0.078267, 0.12688, 0.23477, 0.36006, 0.56702, 0.91331, 1.4902, 2.4514", \
            "0.05352, 0.07819, 0.12689, 0.23478, 0.36007, 0.56703, 0.91332, 1.4902, 2.4514", \
            "0.057893, 0.07988, 0.12675, 0.23481, 0.3601, 0.56705, 0.91333, 1.4902, 2.4514", \
            "0.073912, 0.092722, 0.13342, 0.23491, 0.36011, 0.5671, 0.91336, 1.4902, 2.4514", \
            "0.10107, 0.12536, 0.16423, 0.25077, 0.3643, 0.56715, 0.91343, 1.4903, 2.4515", \
            "0.14333, 0.17638, 0.22818, 0.31607, 0.411, 0.58757, 0.91472, 1.4905, 2.4516", \
            "0.20702, 0.25271, 0.32449, 0.44371, 0.5516, 0.70436, 0.98199, 1.5048, 2.4518", \
            "0.30629, 0.3692, 0.46806, 0.63376, 0.78282, 0.98056, 1.2487, 1.6855, 2.5168");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03903, 0.051906, 0.076845, 0.13174, 0.19539, 0.30051, 0.47642, 0.76946, 1.2576", \
            "0.05344, 0.066506, 0.091809, 0.14711, 0.21095, 0.31621, 0.4922, 0.7853, 1.2735", \
            "0.065523, 0.080327, 0.10581, 0.16133, 0.22531, 0.33067, 0.50675, 0.7999, 1.2882", \
            "0.083506, 0.10245, 0.13275, 0.18927, 0.25348, 0.35902, 0.53524, 0.82849, 1.3168", \
            "0.10823, 0.13503, 0.17561, 0.24388, 0.30991, 0.4158, 0.59223, 0.88567, 1.3741", \
            "0.13945, 0.17883, 0.23723, 0.33026, 0.41376, 0.52936, 0.70652, 1.0003, 1.4889", \
            "0.1798, 0.236, 0.32035, 0.45388, 0.56962, 0.72179, 0.92964, 1.2291, 1.7183", \
            "0.23523, 0.31297, 0.43108, 0.62218, 0.78841, 1.0031, 1.284, 1.6578, 2.1764");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033619, 0.050165, 0.082599, 0.15493, 0.23924, 0.37876, 0.61242, 1.0019, 1.6511", \
            "0.034699, 0.050273, 0.082623, 0.15496, 0.23926, 0.37876, 0.61243, 1.0019, 1.6511", \
            "0.039862, 0.053693, 0.083521, 0.15496, 0.23929, 0.3788, 0.61244, 1.0019, 1.6511", \
            "0.053195, 0.066061, 0.091666, 0.15715, 0.23931, 0.37887, 0.6125, 1.0019, 1.6511", \
            "0.078175, 0.092116, 0.11811, 0.17451, 0.24836, 0.38045, 0.61271, 1.0021, 1.6512", \
            "0.12311, 0.13954, 0.16941, 0.22857, 0.29285, 0.40761, 0.62141, 1.0024, 1.6514", \
            "0.19688, 0.21869, 0.25743, 0.32912, 0.40103, 0.51019, 0.69197, 1.0341, 1.6543", \
            "0.30956, 0.34208, 0.39828, 0.49671, 0.58864, 0.71762, 0.90834, 1.2053, 1.7495");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007519, 0.007566, 0.007614, 0.007661, 0.007688, 0.007709, 0.007693, 0.007563, 0.0072", \
            "0.007384, 0.007444, 0.007523, 0.007613, 0.007664, 0.007703, 0.007702, 0.007586, 0.007234", \
            "0.007348, 0.007393, 0.007466, 0.007566, 0.007629, 0.007681, 0.007691, 0.007585, 0.007243", \
            "0.007397, 0.007409, 0.007445, 0.007523, 0.007587, 0.007648, 0.007672, 0.007582, 0.007255", \
            "0.007671, 0.007628, 0.007587, 0.007578, 0.007602, 0.007643, 0.007668, 0.007591, 0.007285", \
            "0.008451, 0.008324, 0.008158, 0.007971, 0.007877, 0.007817, 0.007777, 0.007681, 0.007384", \
            "0.01032, 0.01008, 0.009714, 0.009224, 0.008897, 0.00859, 0.00833, 0.008083, 0.00772", \
            "0.01446, 0.01407, 0.01344, 0.01247, 0.01174, 0.01097, 0.0102, 0.009506, 0.008816");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001991, 0.002109, 0.002197, 0.002255, 0.002277, 0.002292, 0.002301, 0.002307, 0.002311", \
            "0.001755, 0.001906, 0.002064, 0.002198, 0.002256, 0.002296, 0.002323, 0.00234, 0.002351", \
            "0.00165, 0.001782, 0.00195, 0.002121, 0.002204, 0.002265, 0.002307, 0.002335, 0.002352", \
            "0.001585, 0.001673, 0.001813, 0.001999, 0.002109, 0.002199, 0.002265, 0.002311, 0.00234", \
            "0.001664, 0.001687, 0.001752, 0.001888, 0.001997, 0.002105, 0.002197, 0.002265, 0.002313", \
            "0.002203, 0.002089, 0.002008, 0.001985, 0.002016, 0.002079, 0.002157, 0.00223, 0.002287", \
            "0.003969, 0.003614, 0.00321, 0.002805, 0.002594, 0.002461, 0.002389, 0.002364, 0.002366", \
            "0.008184, 0.007539, 0.006665, 0.005569, 0.004881, 0.004241, 0.003681, 0.003235, 0.00295");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048942, 0.067156, 0.10247, 0.18003, 0.26978, 0.4179, 0.66568, 1.0785, 1.7663", \
            "0.061878, 0.080097, 0.11562, 0.1935, 0.28345, 0.43172, 0.6796, 1.0924, 1.7803", \
            "0.075946, 0.094172, 0.12955, 0.20745, 0.29745, 0.4458, 0.69376, 1.1067, 1.7946", \
            "0.096817, 0.12059, 0.15813, 0.23573, 0.32567, 0.474, 0.722, 1.135, 1.8229", \
            "0.12492, 0.1574, 0.20851, 0.29381, 0.38334, 0.53139, 0.77913, 1.192, 1.88", \
            "0.16129, 0.20529, 0.2758, 0.39387, 0.4995, 0.64812, 0.89513, 1.3074, 1.9948", \
            "0.20774, 0.26657, 0.36194, 0.52529, 0.67327, 0.86871, 1.13, 1.5404, 2.2263", \
            "0.26599, 0.34448, 0.47203, 0.69282, 0.89693, 1.1709, 1.5348, 2.0103, 2.6948");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045197, 0.069568, 0.11793, 0.22554, 0.35064, 0.55742, 0.90352, 1.4802, 2.4412", \
            "0.045934, 0.069361, 0.11793, 0.22555, 0.35066, 0.55743, 0.90352, 1.4802, 2.4412", \
            "0.052422, 0.072852, 0.11804, 0.22557, 0.35068, 0.55745, 0.90353, 1.4802, 2.4412", \
            "0.068934, 0.088153, 0.12674, 0.22606, 0.35073, 0.5575, 0.90356, 1.4802, 2.4412", \
            "0.094792, 0.12017, 0.16007, 0.24404, 0.35592, 0.55755, 0.9037, 1.4803, 2.4413", \
            "0.13439, 0.16914, 0.22257, 0.31179, 0.40516, 0.57986, 0.90541, 1.4806, 2.4415", \
            "0.19454, 0.24242, 0.31638, 0.43775, 0.54661, 0.69916, 0.97491, 1.4956, 2.4414", \
            "0.28937, 0.35519, 0.45675, 0.62511, 0.7758, 0.97487, 1.2438, 1.6788, 2.5082");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038655, 0.05151, 0.076377, 0.13111, 0.19457, 0.29939, 0.47483, 0.76717, 1.2544", \
            "0.053067, 0.0661, 0.091334, 0.14647, 0.21012, 0.31508, 0.49061, 0.78301, 1.2702", \
            "0.065043, 0.079888, 0.10533, 0.16068, 0.22447, 0.32954, 0.50515, 0.79761, 1.2849", \
            "0.082828, 0.10186, 0.13221, 0.18862, 0.25262, 0.35786, 0.53363, 0.82618, 1.3135", \
            "0.10711, 0.13411, 0.17482, 0.24312, 0.30906, 0.41464, 0.59059, 0.88335, 1.3708", \
            "0.13738, 0.17715, 0.23587, 0.32909, 0.41262, 0.52816, 0.70486, 0.99793, 1.4856", \
            "0.1757, 0.2327, 0.31772, 0.45176, 0.56771, 0.71995, 0.92772, 1.2268, 1.715", \
            "0.22603, 0.30552, 0.42565, 0.61792, 0.7847, 0.99984, 1.281, 1.6548, 2.1731");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023168, 0.039426, 0.071898, 0.1444, 0.2288, 0.36838, 0.60209, 0.99161, 1.6408", \
            "0.024274, 0.039549, 0.071916, 0.14444, 0.22882, 0.36839, 0.60209, 0.99161, 1.6408", \
            "0.029488, 0.04299, 0.072842, 0.14448, 0.22884, 0.36842, 0.6021, 0.99162, 1.6408", \
            "0.040208, 0.054631, 0.081026, 0.14668, 0.22888, 0.36842, 0.60214, 0.99166, 1.6408", \
            "0.061095, 0.077876, 0.10633, 0.16409, 0.23795, 0.37016, 0.60224, 0.99178, 1.6409", \
            "0.098674, 0.12001, 0.15423, 0.21679, 0.28249, 0.39723, 0.61109, 0.99211, 1.6409", \
            "0.16069, 0.1902, 0.23607, 0.31366, 0.38825, 0.49924, 0.68162, 1.0236, 1.644", \
            "0.25603, 0.29985, 0.36695, 0.47482, 0.57124, 0.70359, 0.89684, 1.195, 1.7392");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2&B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005626, 0.005692, 0.005749, 0.005795, 0.005817, 0.00583, 0.005803, 0.005662, 0.005285", \
            "0.005481, 0.005554, 0.005646, 0.005741, 0.005789, 0.005822, 0.005811, 0.005683, 0.005318", \
            "0.005462, 0.005509, 0.005588, 0.005691, 0.005752, 0.005798, 0.0058, 0.005683, 0.005326", \
            "0.005543, 0.005544, 0.005574, 0.005648, 0.005708, 0.005763, 0.005779, 0.005678, 0.005338", \
            "0.005861, 0.005796, 0.005735, 0.005708, 0.005724, 0.005757, 0.005773, 0.005686, 0.005367", \
            "0.006703, 0.006541, 0.006338, 0.006117, 0.006006, 0.005933, 0.00588, 0.005773, 0.005463", \
            "0.008654, 0.00836, 0.007943, 0.007399, 0.007044, 0.006715, 0.006436, 0.006173, 0.005796", \
            "0.01288, 0.01243, 0.01173, 0.01069, 0.009919, 0.009109, 0.008319, 0.007598, 0.006888");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001987, 0.002107, 0.002197, 0.002255, 0.002277, 0.002292, 0.002301, 0.002307, 0.002311", \
            "0.001751, 0.001904, 0.002063, 0.002198, 0.002256, 0.002296, 0.002323, 0.00234, 0.002351", \
            "0.001647, 0.00178, 0.001948, 0.00212, 0.002204, 0.002265, 0.002307, 0.002335, 0.002352", \
            "0.001583, 0.001671, 0.001812, 0.001999, 0.002109, 0.002199, 0.002265, 0.002311, 0.00234", \
            "0.001664, 0.001686, 0.001752, 0.001887, 0.001997, 0.002105, 0.002197, 0.002265, 0.002313", \
            "0.002189, 0.002086, 0.002008, 0.001985, 0.002016, 0.002079, 0.002156, 0.00223, 0.002287", \
            "0.003868, 0.003532, 0.003152, 0.002778, 0.002592, 0.002461, 0.002389, 0.002364, 0.002366", \
            "0.007906, 0.007289, 0.006448, 0.005397, 0.004744, 0.004146, 0.003633, 0.003235, 0.00295");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050065, 0.068617, 0.10429, 0.18215, 0.27204, 0.42025, 0.66809, 1.0809, 1.7688", \
            "0.062631, 0.081119, 0.11704, 0.19538, 0.28557, 0.43403, 0.68205, 1.095, 1.7829", \
            "0.076798, 0.094937, 0.13066, 0.20905, 0.29936, 0.44797, 0.69611, 1.1092, 1.7971", \
            "0.097598, 0.12139, 0.1589, 0.23693, 0.32721, 0.47588, 0.72416, 1.1373, 1.8254", \
            "0.12554, 0.15806, 0.20924, 0.2946, 0.38441, 0.53283, 0.78092, 1.1941, 1.8823", \
            "0.16148, 0.20555, 0.27623, 0.39449, 0.50024, 0.64905, 0.89644, 1.309, 1.9969", \
            "0.20676, 0.2657, 0.3614, 0.52531, 0.6736, 0.86929, 1.1307, 1.5416, 2.2279", \
            "0.26129, 0.34012, 0.46854, 0.6907, 0.89576, 1.1705, 1.535, 2.0109, 2.6957");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045208, 0.069571, 0.11793, 0.22554, 0.35065, 0.55742, 0.90352, 1.4802, 2.4412", \
            "0.045569, 0.06934, 0.11793, 0.22556, 0.35066, 0.55742, 0.90352, 1.4802, 2.4412", \
            "0.051867, 0.072418, 0.11786, 0.22559, 0.35066, 0.55743, 0.90353, 1.4802, 2.4412", \
            "0.068782, 0.087628, 0.12625, 0.22592, 0.35072, 0.55748, 0.90357, 1.4802, 2.4412", \
            "0.094762, 0.12004, 0.15971, 0.24356, 0.35559, 0.55754, 0.90371, 1.4803, 2.4412", \
            "0.1351, 0.16943, 0.22258, 0.31155, 0.40463, 0.57947, 0.9053, 1.4806, 2.4415", \
            "0.19848, 0.2448, 0.31748, 0.43808, 0.54662, 0.69872, 0.97446, 1.4954, 2.4414", \
            "0.30173, 0.36452, 0.46258, 0.62778, 0.77728, 0.97552, 1.2439, 1.6784, 2.5079");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03323, 0.046357, 0.071496, 0.12653, 0.19023, 0.29538, 0.47131, 0.76436, 1.2525", \
            "0.047756, 0.060807, 0.086225, 0.14165, 0.20557, 0.31089, 0.48693, 0.78005, 1.2683", \
            "0.059302, 0.075687, 0.10135, 0.15687, 0.22086, 0.32628, 0.50239, 0.79558, 1.2838", \
            "0.0759, 0.09822, 0.13113, 0.18748, 0.2515, 0.35694, 0.53313, 0.82638, 1.3147", \
            "0.098794, 0.12984, 0.17597, 0.24857, 0.31383, 0.41907, 0.59515, 0.88835, 1.3767", \
            "0.12944, 0.17247, 0.23742, 0.34071, 0.42981, 0.54526, 0.72067, 1.0133, 1.5013", \
            "0.16958, 0.22873, 0.31907, 0.46539, 0.59315, 0.7578, 0.97111, 1.2655, 1.7522", \
            "0.22156, 0.30202, 0.42614, 0.63025, 0.81129, 1.0476, 1.3544, 1.747, 2.2588");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033623, 0.050165, 0.082602, 0.15493, 0.23924, 0.37876, 0.61242, 1.0019, 1.6511", \
            "0.037147, 0.051139, 0.082631, 0.15496, 0.23926, 0.37876, 0.61242, 1.0019, 1.6511", \
            "0.046596, 0.057549, 0.084684, 0.155, 0.23931, 0.37878, 0.61245, 1.0019, 1.6511", \
            "0.06536, 0.076547, 0.097738, 0.15844, 0.23931, 0.37889, 0.61251, 1.0019, 1.6511", \
            "0.095443, 0.11013, 0.13493, 0.18391, 0.25221, 0.38062, 0.61273, 1.002, 1.6512", \
            "0.14304, 0.16359, 0.19789, 0.2571, 0.31385, 0.41823, 0.62313, 1.0023, 1.6515", \
            "0.2187, 0.24751, 0.29615, 0.37953, 0.45486, 0.55692, 0.71943, 1.0422, 1.6544", \
            "0.34125, 0.38188, 0.45076, 0.5697, 0.67721, 0.8187, 1.0072, 1.2727, 1.7779");
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005244, 0.005354, 0.005458, 0.005544, 0.005582, 0.005605, 0.005586, 0.005449, 0.005075", \
            "0.005007, 0.005115, 0.005259, 0.005413, 0.005493, 0.005551, 0.005557, 0.00544, 0.00508", \
            "0.004952, 0.005027, 0.005151, 0.005319, 0.005419, 0.005498, 0.005525, 0.005424, 0.005079", \
            "0.005001, 0.005021, 0.005084, 0.005217, 0.005322, 0.00542, 0.005472, 0.005397, 0.005075", \
            "0.005293, 0.00524, 0.0052, 0.005217, 0.005273, 0.005353, 0.005416, 0.005368, 0.005078", \
            "0.00611, 0.005952, 0.005764, 0.005574, 0.005492, 0.005459, 0.005455, 0.005398, 0.005132", \
            "0.008068, 0.007741, 0.00732, 0.0068, 0.00647, 0.006174, 0.005936, 0.005725, 0.005401", \
            "0.01244, 0.01187, 0.01107, 0.01, 0.009252, 0.00848, 0.007734, 0.007064, 0.006412");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001783, 0.001944, 0.002068, 0.002148, 0.002178, 0.002198, 0.00221, 0.002218, 0.002223", \
            "0.001556, 0.001718, 0.001904, 0.002068, 0.002141, 0.002192, 0.002226, 0.002247, 0.002261", \
            "0.001501, 0.00162, 0.001793, 0.001986, 0.002083, 0.002155, 0.002206, 0.002239, 0.002261", \
            "0.001555, 0.001596, 0.001703, 0.00188, 0.001994, 0.002091, 0.002164, 0.002215, 0.002248", \
            "0.001872, 0.001806, 0.001782, 0.001846, 0.001929, 0.002024, 0.002112, 0.002178, 0.002225", \
            "0.002799, 0.002576, 0.002341, 0.002146, 0.002095, 0.002096, 0.002132, 0.002181, 0.002222", \
            "0.00496, 0.004527, 0.003999, 0.003396, 0.003038, 0.002732, 0.002543, 0.002434, 0.002378", \
            "0.009673, 0.008968, 0.008004, 0.006755, 0.005919, 0.005087, 0.004313, 0.003665, 0.003187");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039582, 0.058168, 0.093703, 0.17129, 0.261, 0.40907, 0.65678, 1.0695, 1.7573", \
            "0.052552, 0.070618, 0.10633, 0.18445, 0.2745, 0.42283, 0.67074, 1.0836, 1.7715", \
            "0.064666, 0.084691, 0.11997, 0.19811, 0.28827, 0.43676, 0.6848, 1.0978, 1.7857", \
            "0.080997, 0.10806, 0.14839, 0.22601, 0.31613, 0.46467, 0.71284, 1.1259, 1.814", \
            "0.10254, 0.13939, 0.19487, 0.28377, 0.37337, 0.52161, 0.76964, 1.1827, 1.8708", \
            "0.13017, 0.1797, 0.25596, 0.37973, 0.48833, 0.63792, 0.88511, 1.2976, 1.9854", \
            "0.16437, 0.2306, 0.33346, 0.50445, 0.65675, 0.85588, 1.1195, 1.5302, 2.2165", \
            "0.204, 0.29265, 0.43069, 0.662, 0.87213, 1.1515, 1.52, 1.9991, 2.6843");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036479, 0.060767, 0.10894, 0.2163, 0.34123, 0.54782, 0.89372, 1.4702, 2.431", \
            "0.03887, 0.060747, 0.10891, 0.21632, 0.34124, 0.54782, 0.89372, 1.4702, 2.431", \
            "0.047782, 0.066076, 0.10944, 0.21635, 0.34127, 0.54784, 0.89373, 1.4702, 2.431", \
            "0.063885, 0.084057, 0.12006, 0.21716, 0.3413, 0.54788, 0.89377, 1.4702, 2.431", \
            "0.0884, 0.11488, 0.15576, 0.23709, 0.34743, 0.54789, 0.89383, 1.4703, 2.4311", \
            "0.12659, 0.16229, 0.21699, 0.30723, 0.39891, 0.57178, 0.89567, 1.4704, 2.4313", \
            "0.18771, 0.23536, 0.30962, 0.43219, 0.54174, 0.69355, 0.96725, 1.4862, 2.4314", \
            "0.28867, 0.35267, 0.45228, 0.61941, 0.77032, 0.96984, 1.2393, 1.6718, 2.4991");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032851, 0.045952, 0.071026, 0.1259, 0.1894, 0.29426, 0.46972, 0.76207, 1.2493", \
            "0.047334, 0.060403, 0.085739, 0.14102, 0.20474, 0.30977, 0.48533, 0.77776, 1.265", \
            "0.058711, 0.07521, 0.10086, 0.15621, 0.22003, 0.32515, 0.5008, 0.79328, 1.2806", \
            "0.074993, 0.097493, 0.13054, 0.18683, 0.25064, 0.35578, 0.53152, 0.82407, 1.3114", \
            "0.0973, 0.12863, 0.175, 0.24777, 0.31298, 0.41793, 0.59349, 0.88604, 1.3734", \
            "0.12679, 0.1703, 0.23564, 0.33928, 0.42855, 0.54411, 0.71901, 1.011, 1.498", \
            "0.16441, 0.22454, 0.31565, 0.46262, 0.59071, 0.75564, 0.96914, 1.2632, 1.7489", \
            "0.2103, 0.29295, 0.41914, 0.62468, 0.80641, 1.0433, 1.3506, 1.7437, 2.2555");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023169, 0.039421, 0.0719, 0.1444, 0.2288, 0.36838, 0.60209, 0.99161, 1.6408", \
            "0.026779, 0.040442, 0.071936, 0.14443, 0.22881, 0.36839, 0.6021, 0.99161, 1.6408", \
            "0.035659, 0.046896, 0.07402, 0.14445, 0.22886, 0.36841, 0.60212, 0.99161, 1.6408", \
            "0.050267, 0.064431, 0.087152, 0.14792, 0.22886, 0.36847, 0.60216, 0.99166, 1.6408", \
            "0.074122, 0.09359, 0.12248, 0.17351, 0.24182, 0.37035, 0.60223, 0.99179, 1.6408", \
            "0.1121, 0.13975, 0.18036, 0.24475, 0.30351, 0.4079, 0.61284, 0.99214, 1.6412", \
            "0.17346, 0.21277, 0.27068, 0.36198, 0.44103, 0.54597, 0.70921, 1.0322, 1.6441", \
            "0.27505, 0.331, 0.4136, 0.5441, 0.65726, 0.80326, 0.99513, 1.2624, 1.7676");
        }
      }
      internal_power () {
        related_pin : "B2";
        when : "!A1&A2&B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003271, 0.003441, 0.003579, 0.003673, 0.003708, 0.003725, 0.003695, 0.003547, 0.003159", \
            "0.003058, 0.003189, 0.003361, 0.003533, 0.003615, 0.003667, 0.003665, 0.003537, 0.003164", \
            "0.003042, 0.003118, 0.003253, 0.003434, 0.003537, 0.003613, 0.003631, 0.003521, 0.003161", \
            "0.003143, 0.003146, 0.003199, 0.003332, 0.003437, 0.003532, 0.003577, 0.003492, 0.003157", \
            "0.003496, 0.00341, 0.003343, 0.00334, 0.003389, 0.003463, 0.003518, 0.003461, 0.003158", \
            "0.004397, 0.004182, 0.003946, 0.003717, 0.003618, 0.003571, 0.003556, 0.003488, 0.00321", \
            "0.006471, 0.006059, 0.005559, 0.004976, 0.004616, 0.004296, 0.004039, 0.003813, 0.003476", \
            "0.01098, 0.01031, 0.009396, 0.008226, 0.007431, 0.006622, 0.005847, 0.005154, 0.004484");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001778, 0.001942, 0.002067, 0.002148, 0.002178, 0.002198, 0.00221, 0.002218, 0.002223", \
            "0.001552, 0.001716, 0.001903, 0.002068, 0.002141, 0.002192, 0.002225, 0.002247, 0.002261", \
            "0.001498, 0.001617, 0.001792, 0.001985, 0.002082, 0.002155, 0.002206, 0.002239, 0.002261", \
            "0.001554, 0.001595, 0.001702, 0.001879, 0.001994, 0.002091, 0.002164, 0.002215, 0.002248", \
            "0.001871, 0.001806, 0.001782, 0.001846, 0.001929, 0.002024, 0.002112, 0.002178, 0.002225", \
            "0.002751, 0.00254, 0.002323, 0.002146, 0.002095, 0.002096, 0.002132, 0.002181, 0.002222", \
            "0.004823, 0.004404, 0.003894, 0.003323, 0.002996, 0.002729, 0.002543, 0.002434, 0.002378", \
            "0.009344, 0.008667, 0.007733, 0.006519, 0.005713, 0.004926, 0.004209, 0.003623, 0.003187");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00360958;
      rise_capacitance : 0.00359518;
      fall_capacitance : 0.00360958;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002218, -0.002218, -0.002218, -0.002218, -0.002217, -0.002216, -0.002215");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.002909, 0.002909, 0.002909, 0.00291, 0.00291, 0.002912");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00353981;
      rise_capacitance : 0.00353981;
      fall_capacitance : 0.00347499;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002375, 0.002322, 0.002316, 0.002312, 0.00231, 0.002309, 0.002308");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369347;
      rise_capacitance : 0.00369347;
      fall_capacitance : 0.0036146;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002374, 0.002322, 0.002316, 0.002312, 0.00231, 0.002309, 0.002308");
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0037491;
      rise_capacitance : 0.00374891;
      fall_capacitance : 0.0037491;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002218, -0.002218, -0.002218, -0.002218, -0.002217, -0.002216, -0.002215");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.002909, 0.002909, 0.002909, 0.00291, 0.00291, 0.002912");
        }
      }
    }
  }
}
