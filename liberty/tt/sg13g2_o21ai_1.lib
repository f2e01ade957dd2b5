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
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    cell_leakage_power : 69.2492;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 79.451;
    }
    leakage_power () {
      when : "!A1&!A2&B1&Y";
      value : 92.5455;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 72.7318;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 86.0005;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 72.7318;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 59.2358;
    }
    leakage_power () {
      when : "A1&A2&!B1&Y";
      value : 49.5186;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 41.7789;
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
      function : "(!A1&!A2)|!B1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070111, 0.09188, 0.13406, 0.22669, 0.33386, 0.51071, 0.80651, 1.2993, 2.1203", \
            "0.084566, 0.10649, 0.14894, 0.24186, 0.34919, 0.52615, 0.82203, 1.3148, 2.1359", \
            "0.097485, 0.11936, 0.16184, 0.2549, 0.36232, 0.53937, 0.83532, 1.3282, 2.1493", \
            "0.11899, 0.14328, 0.18608, 0.27922, 0.38675, 0.56393, 0.85997, 1.3529, 2.1741", \
            "0.14905, 0.17951, 0.23073, 0.32721, 0.43486, 0.61215, 0.90833, 1.4014, 2.2227", \
            "0.18911, 0.23006, 0.29667, 0.41502, 0.53119, 0.70887, 1.0052, 1.4983, 2.3195", \
            "0.24605, 0.30108, 0.39014, 0.54461, 0.69047, 0.8965, 1.1998, 1.6928, 2.5139", \
            "0.33363, 0.40701, 0.52581, 0.73099, 0.92213, 1.1856, 1.5557, 2.0841, 2.905");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051419, 0.080317, 0.13767, 0.26521, 0.41341, 0.65831, 1.0681, 1.751, 2.8888", \
            "0.051429, 0.080321, 0.13769, 0.26523, 0.41342, 0.65831, 1.0681, 1.751, 2.8888", \
            "0.052941, 0.080552, 0.13768, 0.26523, 0.41343, 0.65832, 1.0682, 1.751, 2.8888", \
            "0.062545, 0.087575, 0.14055, 0.26525, 0.41347, 0.65838, 1.0682, 1.751, 2.8888", \
            "0.083185, 0.11016, 0.1591, 0.27333, 0.41508, 0.65842, 1.0683, 1.751, 2.8889", \
            "0.12147, 0.15256, 0.20697, 0.31474, 0.44211, 0.66855, 1.0685, 1.7512, 2.889", \
            "0.18355, 0.22283, 0.2885, 0.41133, 0.5385, 0.74022, 1.1054, 1.7571, 2.889", \
            "0.27446, 0.32818, 0.41516, 0.56854, 0.71848, 0.93888, 1.2768, 1.8621, 2.9207");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.046548, 0.05985, 0.085308, 0.14084, 0.20492, 0.31056, 0.48715, 0.78124, 1.2712", \
            "0.060872, 0.074342, 0.1, 0.1557, 0.21986, 0.32555, 0.50217, 0.79628, 1.2863", \
            "0.073549, 0.087689, 0.11346, 0.1693, 0.23352, 0.33926, 0.51592, 0.81005, 1.3001", \
            "0.092677, 0.11014, 0.13925, 0.19571, 0.26007, 0.36589, 0.54262, 0.83681, 1.3268", \
            "0.11871, 0.14252, 0.18045, 0.24702, 0.31301, 0.41908, 0.59595, 0.89022, 1.3803", \
            "0.14956, 0.18402, 0.23766, 0.32696, 0.40937, 0.52512, 0.70274, 0.99725, 1.4874", \
            "0.18382, 0.23296, 0.30997, 0.43674, 0.54967, 0.7007, 0.90946, 1.2108, 1.7015", \
            "0.22221, 0.28982, 0.39729, 0.57692, 0.73724, 0.94802, 1.2279, 1.6042, 2.1289");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029028, 0.045709, 0.078761, 0.15231, 0.23782, 0.37915, 0.61569, 1.0098, 1.6666", \
            "0.029371, 0.045735, 0.078789, 0.15233, 0.23783, 0.37916, 0.6157, 1.0098, 1.6666", \
            "0.03305, 0.04804, 0.079384, 0.15237, 0.23789, 0.37918, 0.61571, 1.0098, 1.6666", \
            "0.043291, 0.058237, 0.08636, 0.15433, 0.23794, 0.37923, 0.61572, 1.0098, 1.6666", \
            "0.063752, 0.080811, 0.11039, 0.17092, 0.24676, 0.38107, 0.61601, 1.0099, 1.6667", \
            "0.10145, 0.12285, 0.15782, 0.22273, 0.291, 0.40876, 0.62564, 1.0104, 1.667", \
            "0.16439, 0.19383, 0.23997, 0.31923, 0.3963, 0.51158, 0.69876, 1.0449, 1.6713", \
            "0.25955, 0.30365, 0.37101, 0.48015, 0.57866, 0.71521, 0.91508, 1.2226, 1.7731");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00786, 0.007893, 0.007922, 0.007948, 0.00796, 0.007939, 0.007775, 0.007231, 0.005964", \
            "0.007731, 0.007782, 0.007841, 0.007901, 0.00793, 0.007924, 0.007774, 0.007246, 0.005994", \
            "0.007673, 0.00772, 0.007784, 0.007858, 0.007899, 0.007905, 0.007769, 0.007256, 0.00602", \
            "0.007627, 0.007664, 0.007719, 0.007799, 0.00785, 0.007872, 0.00776, 0.007279, 0.006073", \
            "0.007659, 0.007673, 0.007701, 0.007756, 0.007804, 0.007837, 0.007758, 0.007328, 0.006182", \
            "0.008083, 0.008018, 0.007953, 0.007905, 0.007894, 0.007892, 0.007822, 0.007458, 0.006408", \
            "0.009744, 0.0095, 0.009181, 0.008812, 0.008598, 0.008413, 0.008227, 0.007864, 0.006922", \
            "0.01394, 0.0135, 0.01283, 0.01185, 0.01116, 0.01048, 0.009836, 0.009187, 0.008202");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002774, 0.002797, 0.002815, 0.002831, 0.002841, 0.00285, 0.00286, 0.00287, 0.002881", \
            "0.002584, 0.002641, 0.002698, 0.002746, 0.002769, 0.002789, 0.002805, 0.00282, 0.002834", \
            "0.002491, 0.002554, 0.002627, 0.002698, 0.002733, 0.002761, 0.002784, 0.002803, 0.00282", \
            "0.002418, 0.00247, 0.002544, 0.002632, 0.002683, 0.002724, 0.002758, 0.002784, 0.002805", \
            "0.002466, 0.002483, 0.002522, 0.002591, 0.002642, 0.00269, 0.002733, 0.002766, 0.002792", \
            "0.00294, 0.002875, 0.002808, 0.002761, 0.002753, 0.002759, 0.002774, 0.002793, 0.002809", \
            "0.004603, 0.004369, 0.00406, 0.003694, 0.00348, 0.003299, 0.003157, 0.003055, 0.002986", \
            "0.00878, 0.008341, 0.007672, 0.006705, 0.006022, 0.005345, 0.004727, 0.004208, 0.0038");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060102, 0.082258, 0.12476, 0.21761, 0.32487, 0.50177, 0.79761, 1.2904, 2.1115", \
            "0.072325, 0.094542, 0.13739, 0.23073, 0.33827, 0.51538, 0.81137, 1.3042, 2.1254", \
            "0.086521, 0.10843, 0.15113, 0.24455, 0.35219, 0.52944, 0.82553, 1.3185, 2.1397", \
            "0.11066, 0.13684, 0.17969, 0.27278, 0.3804, 0.55767, 0.85387, 1.3469, 2.1682", \
            "0.14456, 0.1797, 0.23516, 0.33117, 0.43831, 0.61533, 0.91133, 1.4044, 2.2257", \
            "0.19213, 0.23906, 0.31456, 0.44189, 0.55694, 0.73294, 1.0281, 1.5205, 2.3415", \
            "0.26055, 0.32245, 0.42324, 0.59739, 0.7564, 0.96789, 1.2652, 1.7557, 2.5751", \
            "0.36198, 0.44381, 0.57712, 0.80965, 1.0266, 1.3198, 1.7121, 2.2325, 3.0478");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051418, 0.080316, 0.13767, 0.26521, 0.41341, 0.65831, 1.0681, 1.751, 2.8888", \
            "0.051321, 0.080319, 0.13769, 0.26521, 0.41342, 0.65831, 1.0681, 1.751, 2.8888", \
            "0.056304, 0.081887, 0.13768, 0.26525, 0.41345, 0.65833, 1.0681, 1.751, 2.8888", \
            "0.072863, 0.094554, 0.143, 0.26526, 0.41347, 0.65836, 1.0682, 1.751, 2.8888", \
            "0.09752, 0.12659, 0.17161, 0.27686, 0.41499, 0.65842, 1.0683, 1.7511, 2.8889", \
            "0.13537, 0.17445, 0.2345, 0.33555, 0.45263, 0.66992, 1.0683, 1.7512, 2.8891", \
            "0.19253, 0.24533, 0.32699, 0.46218, 0.58463, 0.76817, 1.1133, 1.7544, 2.8892", \
            "0.28175, 0.35338, 0.46355, 0.64776, 0.81447, 1.0368, 1.3457, 1.891, 2.9183");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039041, 0.052255, 0.077395, 0.13248, 0.1963, 0.30171, 0.47811, 0.77205, 1.2619", \
            "0.052786, 0.066225, 0.091839, 0.14741, 0.21145, 0.317, 0.49351, 0.78751, 1.2774", \
            "0.063533, 0.079017, 0.10496, 0.16079, 0.22499, 0.33067, 0.50726, 0.80133, 1.2913", \
            "0.078589, 0.098396, 0.1296, 0.18682, 0.25125, 0.35712, 0.53387, 0.82805, 1.3181", \
            "0.097114, 0.12518, 0.16699, 0.23675, 0.30372, 0.40996, 0.58693, 0.88132, 1.3715", \
            "0.11561, 0.15718, 0.21744, 0.31248, 0.39755, 0.51525, 0.69328, 0.98802, 1.4783", \
            "0.13081, 0.19094, 0.27846, 0.41474, 0.53241, 0.68709, 0.89849, 1.2011, 1.6921", \
            "0.13905, 0.2226, 0.34614, 0.54132, 0.70978, 0.92717, 1.212, 1.5918, 2.1188");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020204, 0.03668, 0.069546, 0.14289, 0.22825, 0.36943, 0.6058, 0.99976, 1.6563", \
            "0.021257, 0.036802, 0.069558, 0.14293, 0.22828, 0.36944, 0.60581, 0.99976, 1.6563", \
            "0.026395, 0.040198, 0.070489, 0.14297, 0.22828, 0.36947, 0.60583, 0.99976, 1.6564", \
            "0.036562, 0.051656, 0.078852, 0.14527, 0.22832, 0.36949, 0.60586, 0.9998, 1.6564", \
            "0.056684, 0.074319, 0.104, 0.16339, 0.23809, 0.37154, 0.60594, 0.99995, 1.6565", \
            "0.094059, 0.1161, 0.15152, 0.21639, 0.28441, 0.40037, 0.61596, 1.0002, 1.6566", \
            "0.15808, 0.18752, 0.23383, 0.31315, 0.39009, 0.50495, 0.69072, 1.0359, 1.6615", \
            "0.25552, 0.2994, 0.36685, 0.47552, 0.57348, 0.70943, 0.90881, 1.2154, 1.7644");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005572, 0.005647, 0.00571, 0.005759, 0.00578, 0.005767, 0.005608, 0.005073, 0.003813", \
            "0.005368, 0.005453, 0.005559, 0.005667, 0.005719, 0.005731, 0.005594, 0.00508, 0.003839", \
            "0.005331, 0.005388, 0.00548, 0.0056, 0.005667, 0.005697, 0.005579, 0.005083, 0.003859", \
            "0.005403, 0.00541, 0.005449, 0.005539, 0.005608, 0.005652, 0.00556, 0.005094, 0.003902", \
            "0.005725, 0.005663, 0.005606, 0.005588, 0.005612, 0.005639, 0.005562, 0.005138, 0.003996", \
            "0.00659, 0.00643, 0.006228, 0.006008, 0.005898, 0.005818, 0.005695, 0.005296, 0.004222", \
            "0.008601, 0.008306, 0.007891, 0.007342, 0.00698, 0.006639, 0.006309, 0.005823, 0.004784", \
            "0.01297, 0.01251, 0.01181, 0.01076, 0.009976, 0.009147, 0.008316, 0.007451, 0.006246");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002106, 0.002274, 0.002385, 0.002451, 0.002475, 0.00249, 0.002499, 0.002505, 0.002509", \
            "0.001811, 0.002018, 0.00222, 0.002377, 0.002441, 0.002484, 0.002512, 0.00253, 0.002541", \
            "0.001691, 0.001868, 0.002084, 0.002288, 0.002381, 0.002447, 0.002492, 0.002521, 0.002539", \
            "0.00162, 0.001738, 0.00192, 0.002148, 0.002275, 0.002375, 0.002446, 0.002494, 0.002525", \
            "0.001713, 0.001749, 0.001841, 0.002016, 0.002148, 0.002272, 0.002374, 0.002446, 0.002495", \
            "0.002283, 0.002185, 0.002116, 0.002115, 0.002165, 0.002246, 0.002335, 0.002415, 0.002473", \
            "0.004074, 0.003749, 0.003374, 0.002996, 0.002809, 0.00268, 0.00261, 0.002584, 0.002581", \
            "0.00837, 0.007781, 0.006964, 0.005906, 0.005225, 0.004589, 0.004038, 0.003603, 0.003282");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026245, 0.037219, 0.058005, 0.10321, 0.15543, 0.24159, 0.38572, 0.62582, 1.0259", \
            "0.041527, 0.053325, 0.074156, 0.1197, 0.17212, 0.25845, 0.4027, 0.64288, 1.043", \
            "0.052111, 0.068291, 0.090848, 0.1364, 0.18887, 0.27531, 0.41964, 0.65989, 1.06", \
            "0.06711, 0.089741, 0.12132, 0.16992, 0.22247, 0.30892, 0.45334, 0.69367, 1.0939", \
            "0.087822, 0.11956, 0.16499, 0.23334, 0.29035, 0.37694, 0.52134, 0.76165, 1.1619", \
            "0.116, 0.15993, 0.22444, 0.32435, 0.40805, 0.51285, 0.65815, 0.89853, 1.2985", \
            "0.15406, 0.21416, 0.30393, 0.44682, 0.56974, 0.72529, 0.92125, 1.1726, 1.5728", \
            "0.20601, 0.28698, 0.41019, 0.60984, 0.78541, 1.0128, 1.304, 1.6682, 2.1213");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025526, 0.042415, 0.073053, 0.13742, 0.21164, 0.3345, 0.5404, 0.8837, 1.456", \
            "0.032095, 0.044991, 0.073061, 0.13744, 0.21166, 0.33451, 0.54041, 0.8837, 1.456", \
            "0.045874, 0.053723, 0.077229, 0.13749, 0.2117, 0.33451, 0.54043, 0.88371, 1.456", \
            "0.066922, 0.076385, 0.093765, 0.14397, 0.21254, 0.33462, 0.54048, 0.88374, 1.456", \
            "0.098319, 0.11182, 0.13437, 0.17516, 0.23119, 0.33932, 0.54059, 0.88385, 1.456", \
            "0.1457, 0.16498, 0.19792, 0.25303, 0.30221, 0.38786, 0.55957, 0.88491, 1.4564", \
            "0.21942, 0.2462, 0.29353, 0.37516, 0.44697, 0.5399, 0.67569, 0.94499, 1.4658", \
            "0.33698, 0.37393, 0.44062, 0.55862, 0.66529, 0.80321, 0.97999, 1.2104, 1.6298");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038536, 0.052277, 0.078164, 0.13403, 0.19826, 0.30399, 0.48065, 0.77478, 1.2648", \
            "0.052499, 0.066015, 0.092047, 0.14822, 0.21264, 0.31853, 0.4953, 0.78951, 1.2796", \
            "0.065849, 0.080904, 0.10653, 0.16272, 0.22721, 0.33318, 0.51003, 0.80429, 1.2944", \
            "0.084577, 0.10471, 0.13584, 0.19208, 0.2565, 0.36248, 0.53939, 0.83371, 1.3238", \
            "0.10989, 0.13755, 0.18056, 0.25113, 0.31635, 0.42205, 0.59875, 0.89302, 1.3832", \
            "0.14248, 0.18034, 0.24021, 0.33947, 0.42748, 0.54324, 0.71918, 1.0128, 1.5026", \
            "0.18254, 0.23402, 0.31635, 0.45528, 0.58004, 0.74376, 0.95857, 1.2549, 1.7432", \
            "0.22836, 0.29812, 0.41051, 0.60212, 0.77661, 1.0087, 1.3148, 1.7112, 2.2296");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029032, 0.045711, 0.07876, 0.15231, 0.23782, 0.37915, 0.61569, 1.0098, 1.6666", \
            "0.030496, 0.045831, 0.078736, 0.15235, 0.23785, 0.37916, 0.6157, 1.0098, 1.6666", \
            "0.038305, 0.050921, 0.080062, 0.15237, 0.23789, 0.37919, 0.61572, 1.0098, 1.6666", \
            "0.052508, 0.067518, 0.091978, 0.15538, 0.23789, 0.37928, 0.61577, 1.0098, 1.6666", \
            "0.075766, 0.095958, 0.12633, 0.18024, 0.25063, 0.38111, 0.61602, 1.0099, 1.6666", \
            "0.11242, 0.14078, 0.18291, 0.25055, 0.31238, 0.4197, 0.62736, 1.0102, 1.667", \
            "0.17078, 0.21074, 0.27018, 0.36505, 0.44809, 0.55852, 0.72704, 1.054, 1.6707", \
            "0.2659, 0.32256, 0.40649, 0.54055, 0.65809, 0.81106, 1.0129, 1.2913, 1.8035");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004432, 0.004655, 0.004832, 0.004948, 0.004991, 0.005018, 0.005036, 0.005047, 0.005051", \
            "0.004239, 0.004388, 0.00459, 0.004794, 0.00489, 0.004959, 0.005005, 0.005036, 0.005053", \
            "0.004246, 0.004324, 0.004476, 0.004685, 0.004804, 0.004898, 0.004966, 0.005012, 0.00504", \
            "0.004392, 0.004382, 0.004432, 0.004577, 0.004696, 0.004809, 0.004902, 0.004969, 0.005013", \
            "0.004837, 0.004718, 0.004625, 0.004608, 0.004656, 0.00474, 0.004834, 0.004915, 0.004976", \
            "0.005916, 0.005655, 0.005363, 0.005079, 0.004953, 0.00489, 0.004888, 0.004925, 0.004969", \
            "0.008316, 0.007866, 0.007288, 0.006593, 0.006163, 0.00578, 0.005481, 0.005287, 0.005183", \
            "0.01344, 0.01276, 0.01178, 0.01045, 0.009518, 0.008566, 0.007657, 0.006872, 0.006264");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001927, 0.002029, 0.002125, 0.002202, 0.002236, 0.002262, 0.002283, 0.002301, 0.002316", \
            "0.001701, 0.001803, 0.001935, 0.002075, 0.002146, 0.002202, 0.002245, 0.002277, 0.002301", \
            "0.001645, 0.001719, 0.001836, 0.00199, 0.002079, 0.002154, 0.002212, 0.002256, 0.002288", \
            "0.001704, 0.001722, 0.001782, 0.001905, 0.001998, 0.002088, 0.002164, 0.002223, 0.002267", \
            "0.002044, 0.001984, 0.001935, 0.001938, 0.001982, 0.002049, 0.002124, 0.00219, 0.002243", \
            "0.003003, 0.002829, 0.002616, 0.00239, 0.002283, 0.002224, 0.002213, 0.002233, 0.002263", \
            "0.005284, 0.00494, 0.004475, 0.003879, 0.003489, 0.003131, 0.00284, 0.00264, 0.00252", \
            "0.01046, 0.00974, 0.008906, 0.007722, 0.006862, 0.005956, 0.005068, 0.004287, 0.003667");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2";
        sdf_cond : "(A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025623, 0.036592, 0.057354, 0.10246, 0.15456, 0.24052, 0.38433, 0.62392, 1.0232", \
            "0.040683, 0.052704, 0.073504, 0.11894, 0.17125, 0.25738, 0.4013, 0.64097, 1.0403", \
            "0.050929, 0.067445, 0.090179, 0.13563, 0.188, 0.27424, 0.41825, 0.65798, 1.0573", \
            "0.065367, 0.088475, 0.12041, 0.16915, 0.22157, 0.30783, 0.45193, 0.69175, 1.0912", \
            "0.085376, 0.11764, 0.16354, 0.2323, 0.28947, 0.37582, 0.51987, 0.7597, 1.1592", \
            "0.11285, 0.15742, 0.22238, 0.32262, 0.40659, 0.5116, 0.65673, 0.8965, 1.2958", \
            "0.15019, 0.21118, 0.30139, 0.44454, 0.56758, 0.72324, 0.91935, 1.1706, 1.5699", \
            "0.20111, 0.28391, 0.40774, 0.60735, 0.78279, 1.01, 1.3012, 1.6655, 2.1186");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017011, 0.031312, 0.059921, 0.12383, 0.19823, 0.32128, 0.52733, 0.87074, 1.4431", \
            "0.023963, 0.034139, 0.060039, 0.12384, 0.19825, 0.3213, 0.52734, 0.87074, 1.4431", \
            "0.033199, 0.043019, 0.064364, 0.12391, 0.19827, 0.32132, 0.52735, 0.87075, 1.4431", \
            "0.047109, 0.061283, 0.081128, 0.13062, 0.19916, 0.32142, 0.52742, 0.87079, 1.4431", \
            "0.068737, 0.089232, 0.11771, 0.16205, 0.21807, 0.32615, 0.52765, 0.87088, 1.4432", \
            "0.10263, 0.13205, 0.17386, 0.23637, 0.28914, 0.37486, 0.54684, 0.87178, 1.4434", \
            "0.1567, 0.19843, 0.25862, 0.35119, 0.42834, 0.52549, 0.66274, 0.93224, 1.4527", \
            "0.24578, 0.30432, 0.38992, 0.52369, 0.63812, 0.78237, 0.96398, 1.1973, 1.6173");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029534, 0.042822, 0.06811, 0.12333, 0.1872, 0.29264, 0.46907, 0.76303, 1.2529", \
            "0.042769, 0.056439, 0.08186, 0.13745, 0.20155, 0.30717, 0.48372, 0.77775, 1.2677", \
            "0.052209, 0.070008, 0.096357, 0.15193, 0.2161, 0.32181, 0.49844, 0.79254, 1.2825", \
            "0.065268, 0.08935, 0.12405, 0.18131, 0.2454, 0.3511, 0.52779, 0.82196, 1.312", \
            "0.08241, 0.11546, 0.16366, 0.23888, 0.30531, 0.41071, 0.58715, 0.88128, 1.3713", \
            "0.1038, 0.14897, 0.21586, 0.32183, 0.41333, 0.53192, 0.70765, 1.0011, 1.4907", \
            "0.12862, 0.19014, 0.28198, 0.42993, 0.55964, 0.72761, 0.94592, 1.2433, 1.7313", \
            "0.15387, 0.23729, 0.3627, 0.56649, 0.74756, 0.98544, 1.2966, 1.6971, 2.2178");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020167, 0.036675, 0.069546, 0.14289, 0.22825, 0.36943, 0.6058, 0.99976, 1.6563", \
            "0.025214, 0.038348, 0.069547, 0.14293, 0.22828, 0.36944, 0.60581, 0.99976, 1.6563", \
            "0.033696, 0.045912, 0.072482, 0.14294, 0.22829, 0.36947, 0.60583, 0.99977, 1.6564", \
            "0.046959, 0.062987, 0.087106, 0.14746, 0.22851, 0.36956, 0.60588, 0.99979, 1.6564", \
            "0.068258, 0.090197, 0.12185, 0.17516, 0.24336, 0.37221, 0.60594, 0.99995, 1.6565", \
            "0.10203, 0.1327, 0.17684, 0.24605, 0.30811, 0.4132, 0.61905, 1.0003, 1.6568", \
            "0.1565, 0.19952, 0.26155, 0.35879, 0.44297, 0.55413, 0.72123, 1.0462, 1.6606", \
            "0.24683, 0.30723, 0.39452, 0.53157, 0.65075, 0.80517, 1.0081, 1.2866, 1.7957");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002256, 0.002485, 0.002665, 0.002783, 0.002826, 0.002854, 0.002871, 0.002881, 0.002887", \
            "0.002069, 0.002218, 0.002423, 0.002628, 0.002725, 0.002794, 0.002841, 0.00287, 0.002888", \
            "0.002079, 0.002157, 0.002309, 0.002519, 0.002638, 0.002733, 0.002801, 0.002846, 0.002875", \
            "0.002228, 0.002216, 0.002266, 0.002411, 0.00253, 0.002645, 0.002737, 0.002803, 0.002848", \
            "0.002692, 0.00256, 0.002461, 0.002443, 0.002491, 0.002575, 0.00267, 0.00275, 0.00281", \
            "0.003827, 0.00354, 0.003231, 0.002923, 0.002789, 0.002725, 0.002724, 0.002761, 0.002805", \
            "0.006354, 0.005848, 0.005231, 0.004509, 0.004059, 0.003648, 0.003317, 0.003123, 0.003019", \
            "0.01172, 0.01094, 0.009889, 0.008499, 0.007543, 0.006565, 0.005618, 0.004783, 0.004121");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0009857, 0.001165, 0.001301, 0.001389, 0.001422, 0.001443, 0.001456, 0.001465, 0.00147", \
            "0.0007729, 0.0009117, 0.001086, 0.001251, 0.001327, 0.001381, 0.001417, 0.00144, 0.001455", \
            "0.0007733, 0.0008504, 0.0009876, 0.001162, 0.001258, 0.001331, 0.001384, 0.001419, 0.001442", \
            "0.0009192, 0.0009112, 0.0009581, 0.001082, 0.001178, 0.001266, 0.001336, 0.001387, 0.001421", \
            "0.001383, 0.001264, 0.001169, 0.001142, 0.001175, 0.001234, 0.001302, 0.001357, 0.001399", \
            "0.002525, 0.002253, 0.001953, 0.001657, 0.001519, 0.001437, 0.001408, 0.001413, 0.001427", \
            "0.005068, 0.004593, 0.003993, 0.003271, 0.002821, 0.002414, 0.002086, 0.001856, 0.001711", \
            "0.01046, 0.009738, 0.008735, 0.007363, 0.006395, 0.005399, 0.004439, 0.003599, 0.002932");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00387876;
      rise_capacitance : 0.00387876;
      fall_capacitance : 0.00382123;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00262, -0.00262, -0.00262, -0.00262, -0.00262, -0.00262, -0.00262");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002658, 0.002628, 0.002625, 0.002624, 0.002623, 0.002623, 0.002623");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00403531;
      rise_capacitance : 0.00403531;
      fall_capacitance : 0.00396346;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00262, -0.00262, -0.00262, -0.00262, -0.00262, -0.00262, -0.00262");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002658, 0.002628, 0.002625, 0.002624, 0.002623, 0.002623, 0.002623");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00409769;
      rise_capacitance : 0.00409739;
      fall_capacitance : 0.00409769;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001823, -0.001823, -0.001822, -0.001822, -0.001821, -0.00182, -0.001818");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003226, 0.003226, 0.003226, 0.003226, 0.003226, 0.003227, 0.003229");
        }
      }
    }
  }
}
