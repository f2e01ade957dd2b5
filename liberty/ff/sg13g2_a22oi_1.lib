/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a22oi_1) {
    area : 10.8864;
    cell_leakage_power : 145.467;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2&Y";
      value : 278.818;
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2&Y";
      value : 213.136;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2&Y";
      value : 214.964;
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2&!Y";
      value : 193.677;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2&Y";
      value : 214.964;
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2&Y";
      value : 149.282;
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2&Y";
      value : 151.11;
    }
    leakage_power () {
      when : "!A1&A2&B1&B2&!Y";
      value : 125.894;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2&Y";
      value : 213.135;
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2&Y";
      value : 147.454;
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2&Y";
      value : 149.281;
    }
    leakage_power () {
      when : "A1&!A2&B1&B2&!Y";
      value : 125.893;
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2&!Y";
      value : 46.1379;
    }
    leakage_power () {
      when : "A1&A2&!B1&B2&!Y";
      value : 45.5813;
    }
    leakage_power () {
      when : "A1&A2&B1&!B2&!Y";
      value : 45.5813;
    }
    leakage_power () {
      when : "A1&A2&B1&B2&!Y";
      value : 12.5667;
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
          values ("0.043658, 0.055238, 0.077599, 0.12647, 0.1829, 0.27596, 0.43157, 0.69076, 1.1226", \
            "0.055934, 0.067486, 0.089971, 0.13911, 0.19573, 0.28895, 0.44469, 0.70397, 1.1359", \
            "0.065401, 0.078262, 0.10092, 0.1501, 0.20681, 0.30015, 0.45598, 0.71533, 1.1473", \
            "0.077741, 0.093459, 0.12032, 0.17135, 0.22807, 0.32152, 0.47748, 0.73696, 1.169", \
            "0.092514, 0.11323, 0.1475, 0.20937, 0.27065, 0.36437, 0.5205, 0.78001, 1.2122", \
            "0.1092, 0.13726, 0.18295, 0.26276, 0.33883, 0.44707, 0.60715, 0.86681, 1.2989", \
            "0.12921, 0.16665, 0.22772, 0.33353, 0.43226, 0.56906, 0.76279, 1.0412, 1.4735", \
            "0.14711, 0.19757, 0.28007, 0.42249, 0.55421, 0.73378, 0.98189, 1.327, 1.8165");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029352, 0.044811, 0.075589, 0.14414, 0.22384, 0.35557, 0.57606, 0.94347, 1.5557", \
            "0.03047, 0.045131, 0.075642, 0.14416, 0.22386, 0.35558, 0.57608, 0.94348, 1.5558", \
            "0.035696, 0.048924, 0.07736, 0.14424, 0.22389, 0.3556, 0.5761, 0.94351, 1.5558", \
            "0.046455, 0.060697, 0.086919, 0.14863, 0.2249, 0.35562, 0.57614, 0.94351, 1.5558", \
            "0.066961, 0.082763, 0.11157, 0.1699, 0.23891, 0.36122, 0.57653, 0.94366, 1.5558", \
            "0.10741, 0.12248, 0.15512, 0.2197, 0.28847, 0.3982, 0.59626, 0.9474, 1.5561", \
            "0.16797, 0.18841, 0.2276, 0.30393, 0.38201, 0.50009, 0.68419, 1.0021, 1.5743", \
            "0.26246, 0.29044, 0.34159, 0.4409, 0.53649, 0.67463, 0.88182, 1.1975, 1.7116");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035965, 0.045108, 0.062652, 0.10074, 0.14454, 0.21665, 0.33708, 0.53756, 0.87182", \
            "0.049876, 0.058955, 0.07655, 0.11476, 0.15867, 0.23086, 0.35136, 0.55189, 0.88611", \
            "0.062431, 0.073117, 0.091046, 0.12916, 0.17305, 0.24524, 0.36577, 0.56632, 0.90056", \
            "0.080596, 0.094618, 0.11778, 0.15839, 0.20205, 0.27414, 0.3946, 0.59512, 0.92935", \
            "0.10633, 0.12497, 0.15616, 0.21068, 0.26092, 0.33306, 0.45307, 0.65335, 0.9874", \
            "0.14253, 0.16734, 0.20916, 0.28341, 0.35261, 0.44572, 0.57213, 0.7714, 1.1045", \
            "0.19361, 0.22677, 0.28279, 0.38275, 0.477, 0.6057, 0.77947, 1.0093, 1.3416", \
            "0.26704, 0.31139, 0.38657, 0.52099, 0.64796, 0.82242, 1.0615, 1.3817, 1.803");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03434, 0.045516, 0.068078, 0.11882, 0.17801, 0.27592, 0.43982, 0.71293, 1.168", \
            "0.037764, 0.047302, 0.068342, 0.11887, 0.17803, 0.27594, 0.43984, 0.71294, 1.168", \
            "0.046258, 0.054289, 0.072589, 0.11934, 0.17811, 0.27598, 0.43987, 0.71296, 1.168", \
            "0.062012, 0.071556, 0.08821, 0.12813, 0.18098, 0.27614, 0.43987, 0.71296, 1.168", \
            "0.087464, 0.10004, 0.12151, 0.16068, 0.20465, 0.28738, 0.44142, 0.71318, 1.1681", \
            "0.12763, 0.14484, 0.1738, 0.22542, 0.27453, 0.34519, 0.47581, 0.72187, 1.1685", \
            "0.19132, 0.21541, 0.25535, 0.3255, 0.39135, 0.48161, 0.60686, 0.81132, 1.2033", \
            "0.29474, 0.32893, 0.38509, 0.48207, 0.57174, 0.69407, 0.86158, 1.0889, 1.42");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01049, 0.0106, 0.01072, 0.01082, 0.01087, 0.01091, 0.01094, 0.01097, 0.01099", \
            "0.01021, 0.01032, 0.01047, 0.01065, 0.01075, 0.01083, 0.01089, 0.01094, 0.01098", \
            "0.01012, 0.0102, 0.01033, 0.01052, 0.01064, 0.01075, 0.01084, 0.01091, 0.01095", \
            "0.01016, 0.01019, 0.01026, 0.0104, 0.01052, 0.01064, 0.01076, 0.01085, 0.01092", \
            "0.0107, 0.01062, 0.01056, 0.01053, 0.01056, 0.01063, 0.01073, 0.01082, 0.01089", \
            "0.01285, 0.01253, 0.01213, 0.01168, 0.01144, 0.01124, 0.01112, 0.01106, 0.01104", \
            "0.01857, 0.01792, 0.01698, 0.01567, 0.01479, 0.01393, 0.01316, 0.01252, 0.01205", \
            "0.03101, 0.03006, 0.02854, 0.02611, 0.02418, 0.02205, 0.01987, 0.01781, 0.016");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003769, 0.003832, 0.0039, 0.003962, 0.003995, 0.004023, 0.004048, 0.004072, 0.004095", \
            "0.003525, 0.00359, 0.003686, 0.003804, 0.003873, 0.003933, 0.003982, 0.004022, 0.004055", \
            "0.003561, 0.003585, 0.003644, 0.003747, 0.003821, 0.00389, 0.00395, 0.003999, 0.004039", \
            "0.003903, 0.003849, 0.003805, 0.003807, 0.00384, 0.003889, 0.00394, 0.003988, 0.00403", \
            "0.004975, 0.004799, 0.004569, 0.004319, 0.004198, 0.00412, 0.004089, 0.004078, 0.004082", \
            "0.007651, 0.007299, 0.006778, 0.006069, 0.005604, 0.005178, 0.004834, 0.004588, 0.004418", \
            "0.01366, 0.01309, 0.01218, 0.01076, 0.009677, 0.00854, 0.007447, 0.006507, 0.005771", \
            "0.02638, 0.02558, 0.02423, 0.02191, 0.01992, 0.01756, 0.01502, 0.01254, 0.01032");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B2";
        sdf_cond : "(A2 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03699, 0.048511, 0.070752, 0.11946, 0.17579, 0.26877, 0.42431, 0.68346, 1.1153", \
            "0.049232, 0.060746, 0.083069, 0.13205, 0.1886, 0.28175, 0.43743, 0.69667, 1.1286", \
            "0.057154, 0.070784, 0.094027, 0.14303, 0.19967, 0.29293, 0.44872, 0.70803, 1.14", \
            "0.067039, 0.084188, 0.11234, 0.16429, 0.22091, 0.31433, 0.47021, 0.72965, 1.1617", \
            "0.077615, 0.10078, 0.1373, 0.20109, 0.26327, 0.35711, 0.51321, 0.77273, 1.2049", \
            "0.088403, 0.1201, 0.16929, 0.25218, 0.32976, 0.43916, 0.59989, 0.85953, 1.2916", \
            "0.10118, 0.14346, 0.2093, 0.31954, 0.42054, 0.55918, 0.75436, 1.0338, 1.4661", \
            "0.10897, 0.16594, 0.255, 0.40363, 0.53861, 0.72092, 0.97122, 1.318, 1.8088");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023295, 0.038609, 0.069248, 0.13765, 0.21725, 0.34887, 0.56926, 0.93656, 1.5487", \
            "0.025411, 0.039453, 0.069307, 0.13767, 0.21727, 0.34888, 0.56927, 0.93657, 1.5487", \
            "0.031302, 0.044138, 0.071684, 0.13774, 0.21728, 0.3489, 0.56928, 0.93659, 1.5487", \
            "0.043555, 0.056119, 0.082404, 0.1429, 0.21861, 0.34898, 0.5693, 0.93663, 1.5488", \
            "0.066961, 0.079432, 0.10704, 0.16535, 0.2335, 0.35506, 0.56959, 0.93663, 1.5489", \
            "0.10741, 0.12233, 0.1506, 0.21512, 0.28388, 0.39305, 0.59034, 0.94064, 1.549", \
            "0.16797, 0.18841, 0.22466, 0.29902, 0.3771, 0.49542, 0.67907, 0.99654, 1.5678", \
            "0.26246, 0.29044, 0.34067, 0.43494, 0.531, 0.66933, 0.8768, 1.1927, 1.7059");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035965, 0.045108, 0.062652, 0.10074, 0.14454, 0.21665, 0.33708, 0.53756, 0.87154", \
            "0.049876, 0.058955, 0.07655, 0.11476, 0.15867, 0.23086, 0.35136, 0.55189, 0.8859", \
            "0.062431, 0.073117, 0.091046, 0.12916, 0.17305, 0.24524, 0.36577, 0.56632, 0.90035", \
            "0.080596, 0.094618, 0.11778, 0.15839, 0.20205, 0.27414, 0.3946, 0.59512, 0.92913", \
            "0.10633, 0.12497, 0.15616, 0.21068, 0.26092, 0.33306, 0.45307, 0.65335, 0.98718", \
            "0.14253, 0.16734, 0.20916, 0.28341, 0.35261, 0.44572, 0.57213, 0.7714, 1.1044", \
            "0.19361, 0.22677, 0.28279, 0.38275, 0.477, 0.6057, 0.77947, 1.0093, 1.3416", \
            "0.26704, 0.31139, 0.38657, 0.52099, 0.64796, 0.82242, 1.0615, 1.3817, 1.803");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027877, 0.039548, 0.062579, 0.11369, 0.17302, 0.27102, 0.43499, 0.70813, 1.1632", \
            "0.03071, 0.040982, 0.062764, 0.11371, 0.17304, 0.27104, 0.435, 0.70814, 1.1633", \
            "0.038593, 0.047495, 0.066619, 0.11416, 0.1731, 0.27106, 0.43502, 0.70816, 1.1633", \
            "0.052174, 0.063411, 0.081693, 0.12243, 0.17576, 0.27115, 0.43503, 0.70817, 1.1633", \
            "0.074038, 0.088954, 0.11283, 0.15422, 0.19879, 0.28201, 0.43653, 0.7084, 1.1634", \
            "0.10856, 0.12893, 0.16125, 0.2163, 0.26709, 0.33903, 0.47023, 0.71667, 1.1637", \
            "0.16355, 0.19198, 0.23657, 0.3115, 0.3801, 0.47281, 0.6001, 0.80531, 1.1981", \
            "0.25339, 0.29379, 0.35723, 0.46182, 0.55543, 0.68097, 0.85105, 1.0805, 1.4131");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009067, 0.009228, 0.009375, 0.009486, 0.009532, 0.009562, 0.009583, 0.009595, 0.009603", \
            "0.008809, 0.008933, 0.009105, 0.009298, 0.009399, 0.009476, 0.009531, 0.009567, 0.009591", \
            "0.008749, 0.008834, 0.008971, 0.009168, 0.009291, 0.009396, 0.009477, 0.009532, 0.00957", \
            "0.008831, 0.008853, 0.008917, 0.009053, 0.009169, 0.009289, 0.009395, 0.009475, 0.009532", \
            "0.009499, 0.009378, 0.009274, 0.009222, 0.009237, 0.009291, 0.009371, 0.009444, 0.009506", \
            "0.01189, 0.01148, 0.01099, 0.01046, 0.01018, 0.009949, 0.009798, 0.009716, 0.009672", \
            "0.01791, 0.01717, 0.0161, 0.01466, 0.01369, 0.01276, 0.01192, 0.01124, 0.01072", \
            "0.0307, 0.02965, 0.02801, 0.02543, 0.02338, 0.02113, 0.01884, 0.01668, 0.0148");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003769, 0.003832, 0.0039, 0.003962, 0.003995, 0.004023, 0.004048, 0.004072, 0.004095", \
            "0.003525, 0.00359, 0.003686, 0.003804, 0.003873, 0.003933, 0.003982, 0.004022, 0.004055", \
            "0.003561, 0.003585, 0.003644, 0.003747, 0.003821, 0.00389, 0.00395, 0.003999, 0.004039", \
            "0.003903, 0.003849, 0.003805, 0.003807, 0.00384, 0.003889, 0.00394, 0.003988, 0.00403", \
            "0.004975, 0.004799, 0.004569, 0.004319, 0.004198, 0.00412, 0.004089, 0.004078, 0.004082", \
            "0.007651, 0.007299, 0.006778, 0.006069, 0.005604, 0.005178, 0.004834, 0.004588, 0.004418", \
            "0.01366, 0.01309, 0.01218, 0.01076, 0.009677, 0.00854, 0.007447, 0.006507, 0.005771", \
            "0.02638, 0.02558, 0.02423, 0.02191, 0.01992, 0.01756, 0.01502, 0.01254, 0.01032");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049477, 0.060884, 0.083104, 0.1319, 0.18832, 0.28138, 0.43699, 0.6962, 1.1281", \
            "0.062211, 0.073656, 0.095967, 0.14488, 0.20137, 0.2945, 0.45016, 0.7094, 1.1413", \
            "0.072707, 0.084845, 0.10718, 0.15613, 0.21267, 0.30585, 0.46157, 0.72083, 1.1528", \
            "0.087092, 0.10176, 0.12751, 0.1777, 0.23425, 0.3275, 0.48329, 0.7426, 1.1746", \
            "0.10535, 0.12437, 0.15682, 0.21691, 0.27725, 0.37068, 0.52658, 0.78589, 1.2179", \
            "0.12793, 0.15329, 0.196, 0.27285, 0.34737, 0.45432, 0.61367, 0.87299, 1.3048", \
            "0.15836, 0.19174, 0.24802, 0.34867, 0.44459, 0.57903, 0.77093, 1.048, 1.4799", \
            "0.1956, 0.24015, 0.31525, 0.44893, 0.5753, 0.75011, 0.99438, 1.3367, 1.8242");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035346, 0.050962, 0.081903, 0.15063, 0.23043, 0.36227, 0.58286, 0.95038, 1.5628", \
            "0.035997, 0.051098, 0.081922, 0.15066, 0.23045, 0.36229, 0.58288, 0.95039, 1.5628", \
            "0.040213, 0.054233, 0.083272, 0.1507, 0.23047, 0.36233, 0.58289, 0.95041, 1.5628", \
            "0.051099, 0.065328, 0.091968, 0.15466, 0.23133, 0.36235, 0.58291, 0.95042, 1.5628", \
            "0.071663, 0.087471, 0.11624, 0.17484, 0.2447, 0.36767, 0.58329, 0.95054, 1.5628", \
            "0.10899, 0.12659, 0.15959, 0.22434, 0.29323, 0.40367, 0.60236, 0.95421, 1.5632", \
            "0.16619, 0.18826, 0.23016, 0.30761, 0.38623, 0.5047, 0.68913, 1.008, 1.5809", \
            "0.25427, 0.28486, 0.33972, 0.44038, 0.53738, 0.67707, 0.88534, 1.2016, 1.7172");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039734, 0.048809, 0.066274, 0.10429, 0.14806, 0.22014, 0.34056, 0.54104, 0.87528", \
            "0.052184, 0.061322, 0.078928, 0.11711, 0.16098, 0.23314, 0.35362, 0.55413, 0.88834", \
            "0.062949, 0.073169, 0.091255, 0.12952, 0.17346, 0.24567, 0.36621, 0.56676, 0.90098", \
            "0.079263, 0.091864, 0.11349, 0.15424, 0.19824, 0.27056, 0.39116, 0.59177, 0.92604", \
            "0.10254, 0.11923, 0.14724, 0.19775, 0.24724, 0.32069, 0.44146, 0.64207, 0.97638", \
            "0.1351, 0.15769, 0.19546, 0.26222, 0.32542, 0.4141, 0.54241, 0.74324, 1.0775", \
            "0.18115, 0.21168, 0.26297, 0.35353, 0.43815, 0.55422, 0.71551, 0.94265, 1.2802", \
            "0.24507, 0.28659, 0.3566, 0.4805, 0.59612, 0.75335, 0.96783, 1.2598, 1.664");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034343, 0.045511, 0.068072, 0.11882, 0.17801, 0.27592, 0.43982, 0.71293, 1.168", \
            "0.03606, 0.046463, 0.068266, 0.11886, 0.17804, 0.27593, 0.43984, 0.71294, 1.168", \
            "0.041386, 0.050749, 0.070927, 0.11929, 0.17811, 0.27598, 0.43987, 0.71295, 1.168", \
            "0.053368, 0.063003, 0.08157, 0.1254, 0.1805, 0.27611, 0.43986, 0.71297, 1.168", \
            "0.075908, 0.086676, 0.10683, 0.14869, 0.19738, 0.28499, 0.44185, 0.71312, 1.1682", \
            "0.11416, 0.12774, 0.15179, 0.19887, 0.24874, 0.32714, 0.4675, 0.72159, 1.1685", \
            "0.17374, 0.193, 0.2256, 0.28465, 0.34309, 0.43012, 0.5644, 0.78811, 1.1974", \
            "0.26786, 0.29581, 0.34249, 0.42399, 0.50011, 0.60659, 0.76139, 0.9934, 1.3585");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01336, 0.01339, 0.01344, 0.01348, 0.01351, 0.01354, 0.01358, 0.01361, 0.01364", \
            "0.01325, 0.0133, 0.01337, 0.01345, 0.0135, 0.01355, 0.01359, 0.01364, 0.01367", \
            "0.0132, 0.01325, 0.01331, 0.0134, 0.01346, 0.01352, 0.01358, 0.01363, 0.01367", \
            "0.01324, 0.01326, 0.0133, 0.01337, 0.01343, 0.01349, 0.01356, 0.01361, 0.01366", \
            "0.01374, 0.01368, 0.01361, 0.01356, 0.01356, 0.01357, 0.01361, 0.01364, 0.01368", \
            "0.0158, 0.01554, 0.01519, 0.01476, 0.0145, 0.01427, 0.0141, 0.01399, 0.01391", \
            "0.02139, 0.02089, 0.02009, 0.01887, 0.01799, 0.01709, 0.01627, 0.01557, 0.01503", \
            "0.03355, 0.03283, 0.03161, 0.02951, 0.0277, 0.02556, 0.02328, 0.0211, 0.01918");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003958, 0.003998, 0.004041, 0.004082, 0.004105, 0.004126, 0.004147, 0.004167, 0.004188", \
            "0.003707, 0.003769, 0.003853, 0.003949, 0.004004, 0.004051, 0.004091, 0.004124, 0.004153", \
            "0.003634, 0.003684, 0.003762, 0.003872, 0.003941, 0.004004, 0.004057, 0.0041, 0.004137", \
            "0.003726, 0.003736, 0.003767, 0.003839, 0.0039, 0.003965, 0.004025, 0.004077, 0.00412", \
            "0.00441, 0.004318, 0.004212, 0.004118, 0.004088, 0.004082, 0.0041, 0.004121, 0.004145", \
            "0.006704, 0.00641, 0.005995, 0.005471, 0.005151, 0.004872, 0.004656, 0.004505, 0.004401", \
            "0.01237, 0.01184, 0.01098, 0.009678, 0.008724, 0.007761, 0.006872, 0.006126, 0.005547", \
            "0.02456, 0.02379, 0.02248, 0.02024, 0.01833, 0.01611, 0.01376, 0.01154, 0.009609");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B2";
        sdf_cond : "(A1 == 1'b1 && B2 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042826, 0.054156, 0.076244, 0.12487, 0.1812, 0.27418, 0.42973, 0.6889, 1.1208", \
            "0.05554, 0.066894, 0.089077, 0.13784, 0.19424, 0.2873, 0.44291, 0.7021, 1.134", \
            "0.06498, 0.077734, 0.10029, 0.14909, 0.20555, 0.29865, 0.4543, 0.71353, 1.1454", \
            "0.077332, 0.093016, 0.11978, 0.17065, 0.22711, 0.32029, 0.47601, 0.73529, 1.1672", \
            "0.092073, 0.11283, 0.14706, 0.2088, 0.26996, 0.36348, 0.51933, 0.77858, 1.2106", \
            "0.10978, 0.13766, 0.18308, 0.26257, 0.33844, 0.44649, 0.60637, 0.86574, 1.2975", \
            "0.13423, 0.17094, 0.23086, 0.33521, 0.43314, 0.5693, 0.76256, 1.0406, 1.4726", \
            "0.16302, 0.21211, 0.29221, 0.43103, 0.56025, 0.73753, 0.98381, 1.3277, 1.8164");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02937, 0.044816, 0.075588, 0.14414, 0.22384, 0.35557, 0.57606, 0.94347, 1.5557", \
            "0.030654, 0.045285, 0.075647, 0.14416, 0.22387, 0.35559, 0.57608, 0.94348, 1.5558", \
            "0.03579, 0.049142, 0.077521, 0.14426, 0.22387, 0.3556, 0.57609, 0.94351, 1.5558", \
            "0.046793, 0.060716, 0.087142, 0.14882, 0.22502, 0.35561, 0.57615, 0.94351, 1.5558", \
            "0.070168, 0.082847, 0.11167, 0.17015, 0.23918, 0.36136, 0.57656, 0.94365, 1.5558", \
            "0.10899, 0.12483, 0.15487, 0.21969, 0.28852, 0.39847, 0.5965, 0.94751, 1.5561", \
            "0.16619, 0.1882, 0.22575, 0.30247, 0.38127, 0.49978, 0.68425, 1.0023, 1.5745", \
            "0.25427, 0.28486, 0.33702, 0.43402, 0.53161, 0.67171, 0.88031, 1.1969, 1.7116");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039734, 0.048809, 0.066274, 0.10429, 0.14806, 0.22014, 0.34056, 0.54104, 0.87501", \
            "0.052184, 0.061322, 0.078928, 0.11711, 0.16098, 0.23314, 0.35362, 0.55413, 0.88813", \
            "0.062949, 0.073169, 0.091255, 0.12952, 0.17346, 0.24567, 0.36621, 0.56676, 0.90078", \
            "0.079263, 0.091864, 0.11349, 0.15424, 0.19824, 0.27056, 0.39116, 0.59177, 0.92583", \
            "0.10254, 0.11923, 0.14724, 0.19775, 0.24724, 0.32069, 0.44146, 0.64207, 0.97615", \
            "0.1351, 0.15769, 0.19546, 0.26222, 0.32542, 0.4141, 0.54241, 0.74324, 1.0773", \
            "0.18115, 0.21168, 0.26297, 0.35353, 0.43815, 0.55422, 0.71551, 0.94265, 1.2802", \
            "0.24507, 0.28659, 0.3566, 0.4805, 0.59612, 0.75335, 0.96783, 1.2598, 1.664");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027875, 0.039542, 0.062582, 0.11369, 0.17302, 0.27102, 0.43499, 0.70813, 1.1632", \
            "0.029322, 0.040305, 0.062683, 0.11371, 0.17305, 0.27104, 0.43501, 0.70814, 1.1633", \
            "0.034307, 0.044353, 0.065168, 0.11412, 0.17311, 0.27106, 0.43501, 0.70816, 1.1633", \
            "0.044899, 0.055723, 0.075456, 0.11993, 0.17529, 0.27113, 0.43508, 0.70817, 1.1633", \
            "0.064739, 0.077253, 0.099182, 0.14268, 0.19183, 0.27985, 0.43687, 0.70824, 1.1634", \
            "0.098227, 0.11432, 0.14112, 0.19078, 0.24211, 0.3214, 0.46211, 0.71667, 1.1638", \
            "0.15039, 0.17306, 0.20952, 0.27267, 0.33347, 0.42227, 0.55807, 0.78265, 1.1924", \
            "0.23301, 0.26571, 0.31873, 0.40655, 0.48591, 0.59501, 0.75192, 0.98571, 1.3523");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01201, 0.01206, 0.01211, 0.01215, 0.01218, 0.0122, 0.01222, 0.01224, 0.01226", \
            "0.0119, 0.01196, 0.01203, 0.01211, 0.01216, 0.0122, 0.01224, 0.01227, 0.01229", \
            "0.01186, 0.01191, 0.01197, 0.01207, 0.01212, 0.01218, 0.01222, 0.01226, 0.01229", \
            "0.01192, 0.01194, 0.01197, 0.01203, 0.01209, 0.01215, 0.0122, 0.01224, 0.01228", \
            "0.01251, 0.01243, 0.01233, 0.01226, 0.01224, 0.01224, 0.01226, 0.01228, 0.0123", \
            "0.01479, 0.01448, 0.01405, 0.01355, 0.01324, 0.01299, 0.01278, 0.01264, 0.01254", \
            "0.02067, 0.0201, 0.0192, 0.01787, 0.0169, 0.01593, 0.01504, 0.01429, 0.01371", \
            "0.03315, 0.03236, 0.03105, 0.02882, 0.02691, 0.02467, 0.02228, 0.01999, 0.01799");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003958, 0.003998, 0.004041, 0.004082, 0.004105, 0.004126, 0.004147, 0.004167, 0.004188", \
            "0.003707, 0.003769, 0.003853, 0.003949, 0.004004, 0.004051, 0.004091, 0.004124, 0.004153", \
            "0.003634, 0.003684, 0.003762, 0.003872, 0.003941, 0.004004, 0.004057, 0.0041, 0.004137", \
            "0.003726, 0.003736, 0.003767, 0.003839, 0.0039, 0.003965, 0.004025, 0.004077, 0.00412", \
            "0.00441, 0.004318, 0.004212, 0.004118, 0.004088, 0.004082, 0.0041, 0.004121, 0.004145", \
            "0.006704, 0.00641, 0.005995, 0.005471, 0.005151, 0.004872, 0.004656, 0.004505, 0.004401", \
            "0.01237, 0.01184, 0.01098, 0.009678, 0.008724, 0.007761, 0.006872, 0.006126, 0.005547", \
            "0.02456, 0.02379, 0.02248, 0.02024, 0.01833, 0.01611, 0.01376, 0.01154, 0.009609");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039381, 0.050916, 0.073276, 0.1222, 0.17867, 0.27177, 0.42741, 0.68664, 1.1185", \
            "0.052139, 0.063561, 0.085898, 0.13489, 0.19146, 0.28465, 0.44036, 0.69963, 1.1316", \
            "0.063961, 0.07694, 0.099243, 0.14807, 0.20458, 0.29775, 0.45347, 0.71276, 1.1447", \
            "0.080297, 0.097119, 0.12492, 0.17496, 0.23118, 0.32416, 0.47978, 0.739, 1.1709", \
            "0.10244, 0.12437, 0.1612, 0.22587, 0.28584, 0.37827, 0.53333, 0.79219, 1.2238", \
            "0.13222, 0.16074, 0.20899, 0.29544, 0.37664, 0.48662, 0.64289, 0.90048, 1.3311", \
            "0.17184, 0.20918, 0.27231, 0.3859, 0.49427, 0.64372, 0.84721, 1.1206, 1.5487", \
            "0.224, 0.27325, 0.35643, 0.50564, 0.64802, 0.84607, 1.1211, 1.4934, 1.9887");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035299, 0.050944, 0.081906, 0.15063, 0.23043, 0.36227, 0.58286, 0.95038, 1.5628", \
            "0.038045, 0.052047, 0.081842, 0.15066, 0.23046, 0.36229, 0.58288, 0.95039, 1.5628", \
            "0.046233, 0.058493, 0.085115, 0.15066, 0.23048, 0.3623, 0.58291, 0.95042, 1.5628", \
            "0.06005, 0.075076, 0.099601, 0.1573, 0.23166, 0.36232, 0.58291, 0.95042, 1.5628", \
            "0.081626, 0.10092, 0.13224, 0.18741, 0.25167, 0.36905, 0.58301, 0.95045, 1.5629", \
            "0.11531, 0.14065, 0.18166, 0.25284, 0.31962, 0.42093, 0.60833, 0.9534, 1.5628", \
            "0.16881, 0.20267, 0.25688, 0.35074, 0.43859, 0.55888, 0.72952, 1.0271, 1.5816", \
            "0.25662, 0.30276, 0.37558, 0.49975, 0.61542, 0.77464, 0.99434, 1.2942, 1.7703");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028475, 0.037501, 0.054816, 0.092691, 0.13649, 0.20877, 0.32962, 0.53077, 0.86506", \
            "0.03973, 0.049712, 0.067239, 0.10543, 0.14943, 0.22185, 0.34282, 0.54402, 0.87837", \
            "0.047513, 0.059528, 0.079318, 0.11773, 0.1618, 0.23434, 0.35538, 0.55665, 0.89104", \
            "0.05846, 0.074131, 0.098757, 0.14215, 0.18641, 0.25911, 0.38025, 0.58161, 0.91606", \
            "0.072847, 0.09444, 0.1274, 0.18251, 0.23425, 0.30896, 0.43038, 0.63175, 0.96631", \
            "0.092058, 0.12167, 0.16703, 0.24125, 0.30834, 0.40016, 0.53094, 0.73262, 1.0672", \
            "0.11818, 0.15828, 0.22016, 0.32227, 0.41336, 0.53485, 0.70045, 0.9306, 1.2695", \
            "0.15239, 0.20737, 0.29232, 0.43206, 0.5568, 0.72243, 0.94471, 1.2425, 1.6504");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023922, 0.035327, 0.057972, 0.10865, 0.16773, 0.26549, 0.42923, 0.70215, 1.157", \
            "0.027552, 0.037342, 0.058434, 0.10868, 0.16776, 0.26552, 0.42924, 0.70216, 1.157", \
            "0.034263, 0.043271, 0.062195, 0.10938, 0.16777, 0.26554, 0.42926, 0.70218, 1.157", \
            "0.046722, 0.056255, 0.074681, 0.11667, 0.17073, 0.26567, 0.42928, 0.70221, 1.1571", \
            "0.07, 0.080316, 0.10019, 0.14176, 0.18913, 0.27547, 0.43129, 0.70239, 1.1571", \
            "0.1093, 0.12205, 0.14551, 0.19211, 0.24188, 0.31966, 0.45825, 0.71115, 1.1577", \
            "0.17035, 0.1886, 0.22056, 0.27886, 0.3368, 0.42339, 0.55738, 0.77934, 1.1879", \
            "0.26794, 0.29431, 0.3403, 0.42131, 0.49669, 0.60193, 0.75536, 0.9864, 1.3506");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009296, 0.009366, 0.009444, 0.009521, 0.009564, 0.009605, 0.009644, 0.009683, 0.009716", \
            "0.009216, 0.009265, 0.009346, 0.009456, 0.009526, 0.009591, 0.009649, 0.0097, 0.009743", \
            "0.009336, 0.009337, 0.009367, 0.009444, 0.009508, 0.009575, 0.009639, 0.009696, 0.009743", \
            "0.00978, 0.0097, 0.009619, 0.009575, 0.009583, 0.009615, 0.009659, 0.009707, 0.00975", \
            "0.01098, 0.01077, 0.01051, 0.0102, 0.01004, 0.009921, 0.009861, 0.009832, 0.009828", \
            "0.01378, 0.01342, 0.01288, 0.01212, 0.01161, 0.01113, 0.01072, 0.01043, 0.01022", \
            "0.01988, 0.01934, 0.01845, 0.01704, 0.01594, 0.01476, 0.01358, 0.01255, 0.01172", \
            "0.03259, 0.03185, 0.03059, 0.0284, 0.02648, 0.02417, 0.02161, 0.01903, 0.01666");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002216, 0.002412, 0.002578, 0.002695, 0.002741, 0.002772, 0.002792, 0.002804, 0.002812", \
            "0.00191, 0.002085, 0.002308, 0.002534, 0.002643, 0.002723, 0.002778, 0.002814, 0.002837", \
            "0.001867, 0.001982, 0.002168, 0.002408, 0.002545, 0.002655, 0.002736, 0.00279, 0.002826", \
            "0.002057, 0.002069, 0.002145, 0.002314, 0.002445, 0.002571, 0.002675, 0.002751, 0.002803", \
            "0.003, 0.002788, 0.00261, 0.002536, 0.002555, 0.002612, 0.002688, 0.002752, 0.002801", \
            "0.005789, 0.005241, 0.004582, 0.003897, 0.003536, 0.003277, 0.003127, 0.003042, 0.00299", \
            "0.01214, 0.01123, 0.009946, 0.008242, 0.007144, 0.006118, 0.005217, 0.00449, 0.003973", \
            "0.02545, 0.02417, 0.0222, 0.01918, 0.01686, 0.0144, 0.01198, 0.009778, 0.007891");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032599, 0.044109, 0.066382, 0.11516, 0.17155, 0.26457, 0.42016, 0.67934, 1.1112", \
            "0.045337, 0.056797, 0.07899, 0.12784, 0.18433, 0.27744, 0.4331, 0.69233, 1.1242", \
            "0.055066, 0.069362, 0.092385, 0.14102, 0.19745, 0.29055, 0.44622, 0.70546, 1.1374", \
            "0.068594, 0.087087, 0.11677, 0.16797, 0.22406, 0.31697, 0.47251, 0.7317, 1.1636", \
            "0.087064, 0.11104, 0.1502, 0.21744, 0.27878, 0.37114, 0.52613, 0.78488, 1.2165", \
            "0.11193, 0.14316, 0.19435, 0.28397, 0.3671, 0.47885, 0.63567, 0.8932, 1.3237", \
            "0.14488, 0.18592, 0.25302, 0.37065, 0.48137, 0.63304, 0.83863, 1.1134, 1.5415", \
            "0.18805, 0.24232, 0.33088, 0.48556, 0.631, 0.83178, 1.1094, 1.484, 1.9811");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029238, 0.044776, 0.07559, 0.14414, 0.22384, 0.35557, 0.57606, 0.94347, 1.5557", \
            "0.033924, 0.046972, 0.075732, 0.14419, 0.22387, 0.35559, 0.57607, 0.94349, 1.5558", \
            "0.042523, 0.054668, 0.080016, 0.14426, 0.22388, 0.3556, 0.57609, 0.9435, 1.5558", \
            "0.055139, 0.070868, 0.095898, 0.15208, 0.22547, 0.35562, 0.57615, 0.94354, 1.5558", \
            "0.075271, 0.095476, 0.12777, 0.18359, 0.24683, 0.36328, 0.57637, 0.94365, 1.5558", \
            "0.10691, 0.1335, 0.17572, 0.24823, 0.31568, 0.41635, 0.60278, 0.94669, 1.556", \
            "0.15763, 0.19326, 0.24911, 0.3445, 0.43326, 0.55446, 0.72518, 1.0217, 1.5753", \
            "0.24176, 0.29036, 0.36544, 0.49164, 0.6084, 0.76875, 0.98937, 1.2901, 1.7656");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028078, 0.037057, 0.054279, 0.091929, 0.13548, 0.20736, 0.32761, 0.52796, 0.86185", \
            "0.039227, 0.04925, 0.066696, 0.10466, 0.14841, 0.22044, 0.3408, 0.54122, 0.87516", \
            "0.046854, 0.058922, 0.078719, 0.11694, 0.16077, 0.23291, 0.35336, 0.55385, 0.88782", \
            "0.057443, 0.073253, 0.09795, 0.14129, 0.18537, 0.25767, 0.37822, 0.57881, 0.91285", \
            "0.071034, 0.092947, 0.12613, 0.18131, 0.23299, 0.30753, 0.42831, 0.62901, 0.96311", \
            "0.088475, 0.1188, 0.16471, 0.23926, 0.30644, 0.39825, 0.52881, 0.72991, 1.0641", \
            "0.11054, 0.15208, 0.21544, 0.31851, 0.41, 0.5317, 0.69745, 0.92764, 1.2664", \
            "0.13423, 0.19124, 0.27887, 0.42211, 0.54926, 0.71679, 0.93979, 1.2383, 1.6468");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016093, 0.02749, 0.050243, 0.10105, 0.16019, 0.25799, 0.42176, 0.6947, 1.1496", \
            "0.019872, 0.029537, 0.050735, 0.1011, 0.16022, 0.25802, 0.42177, 0.69471, 1.1496", \
            "0.025318, 0.035404, 0.054475, 0.10181, 0.16023, 0.25803, 0.42178, 0.69473, 1.1496", \
            "0.035847, 0.046889, 0.066647, 0.10909, 0.16328, 0.25817, 0.42181, 0.69475, 1.1496", \
            "0.055542, 0.068389, 0.090474, 0.13386, 0.18162, 0.26796, 0.42401, 0.69497, 1.1497", \
            "0.088778, 0.10561, 0.13275, 0.18241, 0.23344, 0.31219, 0.45103, 0.70349, 1.1502", \
            "0.14065, 0.16492, 0.20267, 0.2659, 0.32609, 0.41444, 0.54968, 0.77179, 1.1807", \
            "0.2251, 0.25987, 0.31436, 0.403, 0.48207, 0.59019, 0.74584, 0.97844, 1.3431");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2&B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006841, 0.006939, 0.007034, 0.007113, 0.007151, 0.007182, 0.007209, 0.007231, 0.007247", \
            "0.006793, 0.006841, 0.006928, 0.007042, 0.007109, 0.007166, 0.007212, 0.007248, 0.007274", \
            "0.006959, 0.006942, 0.00696, 0.007031, 0.007091, 0.007149, 0.007201, 0.007243, 0.007273", \
            "0.007473, 0.007357, 0.007242, 0.007172, 0.007169, 0.00719, 0.007221, 0.007254, 0.00728", \
            "0.008763, 0.008511, 0.008186, 0.007826, 0.007638, 0.007503, 0.007426, 0.00738, 0.007358", \
            "0.01168, 0.01126, 0.01064, 0.009804, 0.009248, 0.008728, 0.008296, 0.007978, 0.007751", \
            "0.0179, 0.01729, 0.01632, 0.0148, 0.01364, 0.0124, 0.01119, 0.01011, 0.009259", \
            "0.03072, 0.02991, 0.02856, 0.02626, 0.02427, 0.02189, 0.01926, 0.01663, 0.01421");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002209, 0.002409, 0.002577, 0.002695, 0.002741, 0.002772, 0.002792, 0.002804, 0.002812", \
            "0.001905, 0.002081, 0.002306, 0.002533, 0.002643, 0.002723, 0.002778, 0.002814, 0.002837", \
            "0.001864, 0.00198, 0.002166, 0.002407, 0.002544, 0.002655, 0.002736, 0.00279, 0.002826", \
            "0.002057, 0.002068, 0.002144, 0.002313, 0.002444, 0.002571, 0.002675, 0.002751, 0.002803", \
            "0.002957, 0.002768, 0.00261, 0.002536, 0.002555, 0.002612, 0.002688, 0.002752, 0.002801", \
            "0.005573, 0.005061, 0.004449, 0.003826, 0.003511, 0.003277, 0.003127, 0.003042, 0.00299", \
            "0.01159, 0.01073, 0.009503, 0.007887, 0.006856, 0.00591, 0.005096, 0.004451, 0.003973", \
            "0.02421, 0.023, 0.02113, 0.01824, 0.01602, 0.01366, 0.01138, 0.009334, 0.007604");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033404, 0.045144, 0.067691, 0.11673, 0.17323, 0.26634, 0.42198, 0.68119, 1.1131", \
            "0.046067, 0.057474, 0.079924, 0.12912, 0.18581, 0.27909, 0.43488, 0.69419, 1.1262", \
            "0.055721, 0.07006, 0.093089, 0.14207, 0.19873, 0.29205, 0.44789, 0.70726, 1.1393", \
            "0.069036, 0.087616, 0.1174, 0.16871, 0.22504, 0.3182, 0.47399, 0.73336, 1.1654", \
            "0.086936, 0.11108, 0.15048, 0.21798, 0.27942, 0.37201, 0.52729, 0.78631, 1.2181", \
            "0.11016, 0.14177, 0.19353, 0.28383, 0.36732, 0.47934, 0.6364, 0.89426, 1.3251", \
            "0.13848, 0.18034, 0.24876, 0.36815, 0.47994, 0.6325, 0.83872, 1.1139, 1.5423", \
            "0.16995, 0.22568, 0.31686, 0.47553, 0.62377, 0.8272, 1.1069, 1.4831, 1.9811");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029252, 0.044786, 0.075591, 0.14414, 0.22384, 0.35557, 0.57606, 0.94347, 1.5557", \
            "0.033417, 0.046601, 0.075577, 0.14417, 0.22387, 0.35558, 0.57608, 0.94348, 1.5558", \
            "0.042318, 0.054168, 0.079662, 0.14416, 0.22388, 0.35562, 0.57609, 0.9435, 1.5558", \
            "0.055031, 0.070678, 0.095444, 0.15168, 0.22527, 0.35562, 0.57615, 0.94353, 1.5558", \
            "0.07572, 0.095635, 0.12773, 0.1832, 0.24642, 0.36302, 0.57636, 0.94364, 1.5558", \
            "0.10947, 0.1352, 0.17658, 0.24851, 0.31565, 0.41598, 0.60245, 0.94654, 1.556", \
            "0.16483, 0.19915, 0.25331, 0.34671, 0.43461, 0.55509, 0.72512, 1.0215, 1.5751", \
            "0.25785, 0.30443, 0.37719, 0.50021, 0.61453, 0.7726, 0.99163, 1.291, 1.7656");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024556, 0.033675, 0.051124, 0.089108, 0.13295, 0.20526, 0.32613, 0.52729, 0.86159", \
            "0.036752, 0.047525, 0.064966, 0.10313, 0.14714, 0.21958, 0.34056, 0.54178, 0.87614", \
            "0.044799, 0.058595, 0.079356, 0.11745, 0.16143, 0.23393, 0.35496, 0.55623, 0.89061", \
            "0.056317, 0.074427, 0.10202, 0.14654, 0.19033, 0.2627, 0.38371, 0.58498, 0.91937", \
            "0.072587, 0.096635, 0.1337, 0.19442, 0.248, 0.32139, 0.44213, 0.64302, 0.97732", \
            "0.095089, 0.12725, 0.17712, 0.25982, 0.33395, 0.43137, 0.56073, 0.7607, 1.0942", \
            "0.12636, 0.16887, 0.23596, 0.348, 0.44928, 0.58431, 0.76343, 0.99759, 1.3308", \
            "0.17248, 0.22606, 0.31664, 0.46751, 0.60408, 0.7882, 1.0356, 1.3625, 1.789");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023914, 0.035319, 0.05797, 0.10865, 0.16773, 0.26549, 0.42923, 0.70215, 1.157", \
            "0.03111, 0.039293, 0.058894, 0.10867, 0.16775, 0.26551, 0.42924, 0.70216, 1.157", \
            "0.040626, 0.04846, 0.064817, 0.10961, 0.16778, 0.26554, 0.42927, 0.70218, 1.157", \
            "0.055649, 0.065589, 0.082801, 0.12016, 0.17157, 0.26555, 0.42931, 0.70223, 1.1571", \
            "0.080311, 0.09306, 0.11514, 0.1551, 0.19749, 0.27858, 0.43127, 0.70227, 1.1572", \
            "0.12053, 0.13744, 0.16652, 0.21889, 0.26858, 0.33893, 0.46705, 0.71174, 1.1573", \
            "0.18594, 0.20933, 0.24892, 0.31885, 0.38485, 0.47555, 0.60135, 0.80346, 1.1938", \
            "0.29415, 0.32699, 0.38254, 0.47898, 0.56786, 0.68922, 0.85632, 1.0833, 1.4128");
        }
      }
      internal_power () {
        related_pin : "B2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00639, 0.006545, 0.006708, 0.006852, 0.006919, 0.00697, 0.007011, 0.007041, 0.007063", \
            "0.006212, 0.006302, 0.006455, 0.006655, 0.006773, 0.006871, 0.006949, 0.007007, 0.007046", \
            "0.006326, 0.006343, 0.006417, 0.006575, 0.006694, 0.006807, 0.006902, 0.006976, 0.007027", \
            "0.006782, 0.006695, 0.006626, 0.006632, 0.00669, 0.006776, 0.006866, 0.006947, 0.007006", \
            "0.007999, 0.007768, 0.007485, 0.007192, 0.007061, 0.006994, 0.006988, 0.007009, 0.007039", \
            "0.01085, 0.0104, 0.009807, 0.009042, 0.008547, 0.008099, 0.007746, 0.007509, 0.007356", \
            "0.01704, 0.01634, 0.01529, 0.0138, 0.01272, 0.01157, 0.01046, 0.009497, 0.008743", \
            "0.03002, 0.02901, 0.02741, 0.02489, 0.02288, 0.02061, 0.01816, 0.01571, 0.01347");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001979, 0.002209, 0.002416, 0.002567, 0.002627, 0.002666, 0.002692, 0.002708, 0.002718", \
            "0.001813, 0.001954, 0.002166, 0.002401, 0.00252, 0.00261, 0.002673, 0.002714, 0.00274", \
            "0.001926, 0.001969, 0.002098, 0.002309, 0.002441, 0.002552, 0.002636, 0.002693, 0.002731", \
            "0.002395, 0.002286, 0.002244, 0.002314, 0.002406, 0.002509, 0.002599, 0.002668, 0.002716", \
            "0.003727, 0.003396, 0.003046, 0.002755, 0.002675, 0.002657, 0.002682, 0.002712, 0.002741", \
            "0.006804, 0.006186, 0.005416, 0.004538, 0.00402, 0.003578, 0.00329, 0.003116, 0.003001", \
            "0.01343, 0.01247, 0.01112, 0.009317, 0.008106, 0.006909, 0.005802, 0.004878, 0.004176", \
            "0.02721, 0.02588, 0.02384, 0.02074, 0.01837, 0.01582, 0.01323, 0.01077, 0.008606");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026595, 0.038311, 0.060796, 0.1097, 0.16611, 0.25914, 0.41472, 0.6739, 1.1058", \
            "0.038155, 0.050821, 0.073013, 0.12206, 0.17868, 0.27189, 0.42762, 0.68689, 1.1188", \
            "0.045575, 0.06177, 0.086267, 0.13503, 0.19159, 0.28484, 0.44063, 0.69996, 1.1319", \
            "0.055786, 0.076633, 0.10877, 0.16172, 0.21793, 0.31103, 0.46672, 0.72606, 1.1581", \
            "0.069495, 0.096536, 0.13882, 0.20927, 0.27232, 0.36487, 0.52007, 0.779, 1.2108", \
            "0.086886, 0.12246, 0.178, 0.27194, 0.35756, 0.47145, 0.62919, 0.88695, 1.3178", \
            "0.10718, 0.15446, 0.22807, 0.35229, 0.4667, 0.62167, 0.83, 1.1067, 1.5351", \
            "0.12793, 0.19087, 0.28913, 0.45441, 0.60614, 0.81259, 1.095, 1.4735, 1.9736");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022975, 0.038535, 0.06925, 0.13765, 0.21725, 0.34887, 0.56926, 0.93656, 1.5487", \
            "0.030082, 0.04191, 0.069591, 0.13767, 0.21727, 0.34888, 0.56927, 0.93657, 1.5487", \
            "0.038066, 0.050877, 0.07485, 0.13789, 0.21732, 0.3489, 0.56929, 0.93659, 1.5487", \
            "0.049937, 0.066363, 0.092044, 0.14666, 0.21928, 0.349, 0.56931, 0.93661, 1.5488", \
            "0.069495, 0.090192, 0.12322, 0.17956, 0.24169, 0.35704, 0.56951, 0.93672, 1.5488", \
            "0.10166, 0.12842, 0.17077, 0.24389, 0.31167, 0.41156, 0.59695, 0.94019, 1.5491", \
            "0.15494, 0.19054, 0.246, 0.34066, 0.42935, 0.55078, 0.721, 1.0161, 1.5687", \
            "0.24594, 0.2936, 0.36788, 0.49254, 0.60776, 0.76681, 0.98665, 1.2868, 1.7607");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024153, 0.033226, 0.050582, 0.088346, 0.13194, 0.20385, 0.32412, 0.52449, 0.85838", \
            "0.036145, 0.047019, 0.064399, 0.10236, 0.14611, 0.21817, 0.33854, 0.53898, 0.87292", \
            "0.04393, 0.057871, 0.078747, 0.11666, 0.16041, 0.23251, 0.35294, 0.55343, 0.8874", \
            "0.054958, 0.073286, 0.10106, 0.14574, 0.18927, 0.26127, 0.38168, 0.58217, 0.91617", \
            "0.070232, 0.094674, 0.13205, 0.19302, 0.24672, 0.31996, 0.44003, 0.64026, 0.9741", \
            "0.090506, 0.12354, 0.17407, 0.25725, 0.33161, 0.42926, 0.55864, 0.75803, 1.0911", \
            "0.11628, 0.16107, 0.2298, 0.34305, 0.44487, 0.58034, 0.75998, 0.99463, 1.3277", \
            "0.14777, 0.20822, 0.30168, 0.4563, 0.59542, 0.78094, 1.0297, 1.3578, 1.7853");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016089, 0.027484, 0.050239, 0.10105, 0.16019, 0.25799, 0.42176, 0.6947, 1.1496", \
            "0.023417, 0.031524, 0.051173, 0.10108, 0.1602, 0.25801, 0.42178, 0.69471, 1.1496", \
            "0.030564, 0.040466, 0.057126, 0.10205, 0.16024, 0.25803, 0.42179, 0.69473, 1.1496", \
            "0.042502, 0.05507, 0.074611, 0.11265, 0.16414, 0.25806, 0.42181, 0.69475, 1.1497", \
            "0.062257, 0.078805, 0.10429, 0.14711, 0.19002, 0.271, 0.42357, 0.69488, 1.1497", \
            "0.09487, 0.11749, 0.15151, 0.20813, 0.25981, 0.33138, 0.45988, 0.70454, 1.15", \
            "0.14897, 0.18072, 0.22775, 0.30383, 0.37283, 0.46609, 0.59368, 0.79623, 1.1864", \
            "0.24131, 0.28575, 0.35209, 0.45773, 0.55101, 0.67592, 0.84574, 1.075, 1.4052");
        }
      }
      internal_power () {
        related_pin : "B2";
        when : "!A1&A2&B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00384, 0.004062, 0.004275, 0.004437, 0.004502, 0.004546, 0.004574, 0.00459, 0.004593", \
            "0.003757, 0.003845, 0.004011, 0.004229, 0.004349, 0.004444, 0.004511, 0.004554, 0.004576", \
            "0.003943, 0.003932, 0.003992, 0.004149, 0.004269, 0.004377, 0.004463, 0.004522, 0.004557", \
            "0.00449, 0.004352, 0.004241, 0.004219, 0.004268, 0.004347, 0.004426, 0.004492, 0.004535", \
            "0.005827, 0.005516, 0.005164, 0.004813, 0.004657, 0.004571, 0.00455, 0.004555, 0.004567", \
            "0.008821, 0.008277, 0.007577, 0.00672, 0.006181, 0.005697, 0.005317, 0.005059, 0.004886", \
            "0.01518, 0.01436, 0.01318, 0.01156, 0.01041, 0.009214, 0.008058, 0.007059, 0.006278", \
            "0.02833, 0.02719, 0.02545, 0.02277, 0.02067, 0.01832, 0.01581, 0.01331, 0.01102");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001972, 0.002205, 0.002415, 0.002567, 0.002626, 0.002666, 0.002692, 0.002708, 0.002718", \
            "0.001809, 0.001951, 0.002164, 0.0024, 0.00252, 0.00261, 0.002673, 0.002714, 0.00274", \
            "0.001925, 0.001968, 0.002096, 0.002308, 0.002441, 0.002552, 0.002635, 0.002693, 0.002731", \
            "0.002388, 0.002286, 0.002243, 0.002313, 0.002406, 0.002509, 0.002599, 0.002668, 0.002716", \
            "0.00364, 0.003328, 0.003012, 0.002755, 0.002675, 0.002657, 0.002682, 0.002712, 0.002741", \
            "0.006562, 0.005969, 0.005231, 0.004408, 0.003943, 0.003562, 0.00329, 0.003116, 0.003001", \
            "0.01286, 0.01195, 0.01065, 0.008905, 0.007749, 0.006628, 0.005617, 0.00479, 0.004168", \
            "0.02597, 0.0247, 0.02275, 0.01976, 0.01746, 0.015, 0.01254, 0.01023, 0.008238");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00382652;
      rise_capacitance : 0.00381524;
      fall_capacitance : 0.00382652;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002879, -0.002879, -0.002879, -0.002879, -0.002878, -0.002877, -0.002876");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003715, 0.003715, 0.003716, 0.003716, 0.003716, 0.003717, 0.003718");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00376206;
      rise_capacitance : 0.00376206;
      fall_capacitance : 0.00370395;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.002969");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003051, 0.002988, 0.002981, 0.002978, 0.002976, 0.002975, 0.002975");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0039013;
      rise_capacitance : 0.0039013;
      fall_capacitance : 0.00383222;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.002969");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003051, 0.002988, 0.002981, 0.002978, 0.002976, 0.002975, 0.002975");
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395475;
      rise_capacitance : 0.00395458;
      fall_capacitance : 0.00395475;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002879, -0.002879, -0.002879, -0.002879, -0.002878, -0.002877, -0.002876");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003715, 0.003715, 0.003715, 0.003716, 0.003716, 0.003717, 0.003718");
        }
      }
    }
  }
}
