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
  cell (sg13g2_or2_2) {
    area : 10.8864;
    cell_leakage_power : 242.197;
    leakage_power () {
      when : "!A&!B&!X";
      value : 421.735;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 223.254;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 169.09;
    }
    leakage_power () {
      when : "A&B&X";
      value : 154.707;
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
      function : "A|B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041882, 0.051447, 0.063609, 0.087959, 0.11553, 0.16081, 0.23639, 0.36222, 0.57182", \
            "0.058294, 0.067784, 0.079857, 0.10419, 0.1318, 0.17709, 0.25271, 0.37855, 0.58817", \
            "0.072947, 0.082864, 0.09506, 0.1193, 0.14685, 0.19217, 0.2678, 0.39365, 0.60328", \
            "0.09439, 0.1057, 0.11868, 0.1431, 0.17051, 0.21576, 0.29132, 0.41716, 0.62679", \
            "0.12434, 0.13771, 0.15226, 0.17728, 0.20487, 0.25007, 0.32544, 0.45096, 0.66051", \
            "0.16483, 0.18067, 0.19805, 0.22538, 0.25318, 0.29783, 0.37279, 0.49864, 0.7077", \
            "0.21871, 0.23717, 0.25851, 0.29046, 0.31984, 0.36532, 0.44086, 0.56598, 0.77427", \
            "0.29027, 0.31137, 0.3374, 0.37712, 0.41099, 0.45901, 0.53586, 0.66187, 0.87213");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010812, 0.018977, 0.033129, 0.066416, 0.10604, 0.17198, 0.28256, 0.46694, 0.77428", \
            "0.010935, 0.019211, 0.03328, 0.06647, 0.10606, 0.17201, 0.28258, 0.46696, 0.7743", \
            "0.012755, 0.020358, 0.033775, 0.066723, 0.10612, 0.17202, 0.28263, 0.46698, 0.77431", \
            "0.016373, 0.023784, 0.036531, 0.06765, 0.10659, 0.17235, 0.28274, 0.46705, 0.77433", \
            "0.022099, 0.030013, 0.041484, 0.070646, 0.10849, 0.17358, 0.28351, 0.46739, 0.77444", \
            "0.030862, 0.039527, 0.050949, 0.077489, 0.11295, 0.17555, 0.28468, 0.46856, 0.77513", \
            "0.044277, 0.053682, 0.066418, 0.090471, 0.12256, 0.18238, 0.28985, 0.4739, 0.77761", \
            "0.065266, 0.075053, 0.089824, 0.11493, 0.14275, 0.19768, 0.30021, 0.4791, 0.78594");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.073621, 0.085836, 0.099999, 0.12425, 0.14899, 0.18781, 0.25152, 0.35705, 0.53261", \
            "0.085138, 0.097347, 0.11146, 0.1357, 0.16045, 0.19928, 0.26299, 0.36853, 0.54409", \
            "0.095905, 0.10805, 0.1222, 0.14639, 0.17115, 0.20998, 0.2737, 0.37925, 0.55481", \
            "0.1133, 0.12612, 0.14086, 0.16551, 0.19049, 0.22931, 0.29302, 0.39856, 0.57411", \
            "0.13815, 0.15207, 0.16798, 0.19393, 0.21997, 0.25948, 0.32338, 0.42868, 0.60415", \
            "0.1733, 0.18886, 0.20679, 0.23504, 0.26187, 0.30235, 0.36732, 0.47268, 0.64797", \
            "0.22152, 0.23917, 0.26013, 0.29249, 0.32166, 0.36386, 0.43017, 0.53685, 0.71061", \
            "0.28327, 0.30326, 0.32819, 0.36722, 0.40112, 0.44763, 0.51736, 0.62865, 0.80592");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017519, 0.025778, 0.037634, 0.063019, 0.092955, 0.14369, 0.23034, 0.37625, 0.62017", \
            "0.017507, 0.025873, 0.037798, 0.063061, 0.092998, 0.1437, 0.23038, 0.37626, 0.62019", \
            "0.017687, 0.026004, 0.03809, 0.063209, 0.093142, 0.14374, 0.23039, 0.3763, 0.6202", \
            "0.020305, 0.028459, 0.040044, 0.064452, 0.093911, 0.14434, 0.23052, 0.37632, 0.62024", \
            "0.024863, 0.033023, 0.044588, 0.068718, 0.097879, 0.14736, 0.23197, 0.377, 0.6203", \
            "0.032711, 0.040998, 0.052526, 0.075396, 0.10319, 0.15175, 0.2368, 0.37958, 0.6217", \
            "0.045233, 0.053845, 0.066093, 0.088683, 0.11527, 0.16205, 0.24363, 0.38677, 0.62439", \
            "0.064842, 0.073774, 0.087425, 0.1115, 0.13722, 0.18128, 0.26234, 0.40169, 0.63885");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0108, 0.01111, 0.0115, 0.01184, 0.01199, 0.01209, 0.01216, 0.01221, 0.01224", \
            "0.0108, 0.01099, 0.01129, 0.01163, 0.01182, 0.01196, 0.01206, 0.01213, 0.01218", \
            "0.01102, 0.01105, 0.01126, 0.01157, 0.01176, 0.01193, 0.01206, 0.01215, 0.0122", \
            "0.01167, 0.01144, 0.01151, 0.01174, 0.01192, 0.01209, 0.01224, 0.01235, 0.01243", \
            "0.01328, 0.01261, 0.01246, 0.01253, 0.01269, 0.01284, 0.01298, 0.0131, 0.01319", \
            "0.0168, 0.01545, 0.01496, 0.01476, 0.01477, 0.01488, 0.01496, 0.01507, 0.01517", \
            "0.02395, 0.02173, 0.02061, 0.01995, 0.01972, 0.01965, 0.01966, 0.01968, 0.01977", \
            "0.03794, 0.03482, 0.03261, 0.03112, 0.0305, 0.03007, 0.02985, 0.02972, 0.02969");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01424, 0.01399, 0.01427, 0.01465, 0.01483, 0.01497, 0.01505, 0.01511, 0.01515", \
            "0.01407, 0.01381, 0.01406, 0.01443, 0.01462, 0.01477, 0.01487, 0.01493, 0.01497", \
            "0.0141, 0.01377, 0.01397, 0.01431, 0.01451, 0.01467, 0.01478, 0.01486, 0.01491", \
            "0.01452, 0.01394, 0.014, 0.01428, 0.01449, 0.01466, 0.01479, 0.01488, 0.01495", \
            "0.01575, 0.01476, 0.01458, 0.01471, 0.01493, 0.01512, 0.01525, 0.01535, 0.01543", \
            "0.01884, 0.01724, 0.01666, 0.01654, 0.01662, 0.01678, 0.01695, 0.01705, 0.01713", \
            "0.02544, 0.02312, 0.02185, 0.02126, 0.02114, 0.02116, 0.02128, 0.02156, 0.02155", \
            "0.0386, 0.03553, 0.03319, 0.03172, 0.03123, 0.03098, 0.0309, 0.03097, 0.03138");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.038662, 0.04799, 0.059986, 0.084182, 0.11167, 0.15687, 0.23239, 0.35815, 0.56771", \
            "0.054793, 0.064014, 0.075928, 0.10011, 0.12764, 0.17288, 0.24843, 0.37422, 0.58379", \
            "0.068115, 0.078059, 0.090222, 0.11425, 0.14176, 0.187, 0.26255, 0.38835, 0.59793", \
            "0.087186, 0.098586, 0.1116, 0.13586, 0.16334, 0.20838, 0.28387, 0.40963, 0.61919", \
            "0.11346, 0.12692, 0.14167, 0.16674, 0.19426, 0.23918, 0.31445, 0.4401, 0.64947", \
            "0.14811, 0.164, 0.18183, 0.20952, 0.23745, 0.28228, 0.35726, 0.48242, 0.69151", \
            "0.19158, 0.20999, 0.232, 0.26519, 0.29519, 0.34108, 0.41607, 0.54147, 0.75011", \
            "0.24273, 0.26358, 0.2904, 0.33231, 0.36809, 0.41744, 0.49561, 0.62273, 0.83232");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010221, 0.01841, 0.032667, 0.066102, 0.1058, 0.17179, 0.28241, 0.46681, 0.77417", \
            "0.010577, 0.018718, 0.032909, 0.066167, 0.10585, 0.17181, 0.28244, 0.46683, 0.77419", \
            "0.012863, 0.020338, 0.03387, 0.066406, 0.10593, 0.17188, 0.28245, 0.46686, 0.77421", \
            "0.016651, 0.024189, 0.036722, 0.067897, 0.10662, 0.17219, 0.28247, 0.46687, 0.77426", \
            "0.022667, 0.030645, 0.042209, 0.070893, 0.10863, 0.17346, 0.28318, 0.4673, 0.77436", \
            "0.032159, 0.040921, 0.052478, 0.078385, 0.11376, 0.17613, 0.28539, 0.46914, 0.77515", \
            "0.047186, 0.056559, 0.069819, 0.093957, 0.12559, 0.18464, 0.28966, 0.47331, 0.77776", \
            "0.070969, 0.080503, 0.096089, 0.12274, 0.1508, 0.20386, 0.30594, 0.48483, 0.78639");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068196, 0.08041, 0.094576, 0.11883, 0.14356, 0.1824, 0.2461, 0.35164, 0.52719", \
            "0.080931, 0.093109, 0.10721, 0.13144, 0.15618, 0.19503, 0.25875, 0.36429, 0.53985", \
            "0.094585, 0.10667, 0.12077, 0.14495, 0.16971, 0.20855, 0.27229, 0.37784, 0.55341", \
            "0.11695, 0.12974, 0.14445, 0.16904, 0.19401, 0.23279, 0.29649, 0.40203, 0.57759", \
            "0.14786, 0.1619, 0.17777, 0.20339, 0.22925, 0.26888, 0.33281, 0.43811, 0.61346", \
            "0.19008, 0.20579, 0.22384, 0.25153, 0.2778, 0.31766, 0.38288, 0.48858, 0.66392", \
            "0.2481, 0.26577, 0.28695, 0.31895, 0.3472, 0.38825, 0.45317, 0.55923, 0.73323", \
            "0.32814, 0.34794, 0.37307, 0.41217, 0.44536, 0.49019, 0.55792, 0.66682, 0.84316");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017526, 0.025788, 0.037644, 0.063016, 0.092958, 0.14369, 0.23034, 0.37625, 0.62017", \
            "0.017526, 0.02587, 0.037723, 0.063101, 0.092996, 0.14373, 0.23036, 0.37627, 0.62018", \
            "0.017748, 0.026126, 0.038107, 0.063229, 0.093214, 0.14379, 0.23041, 0.37628, 0.62021", \
            "0.021708, 0.029428, 0.040794, 0.06512, 0.094049, 0.1444, 0.23065, 0.37631, 0.62021", \
            "0.028246, 0.035651, 0.046253, 0.069309, 0.098463, 0.14804, 0.23272, 0.377, 0.62045", \
            "0.037957, 0.04537, 0.055736, 0.07722, 0.10438, 0.15274, 0.23727, 0.38068, 0.62288", \
            "0.052736, 0.060359, 0.071514, 0.091555, 0.11582, 0.16111, 0.24346, 0.38538, 0.62531", \
            "0.075932, 0.083746, 0.096244, 0.11797, 0.14081, 0.18142, 0.25976, 0.39963, 0.63706");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008876, 0.009285, 0.009704, 0.01004, 0.01016, 0.01024, 0.01028, 0.0103, 0.01032", \
            "0.008726, 0.008951, 0.009269, 0.009626, 0.009806, 0.009935, 0.01002, 0.01007, 0.0101", \
            "0.008893, 0.008942, 0.009178, 0.009495, 0.009689, 0.009846, 0.009958, 0.01003, 0.01007", \
            "0.009512, 0.009279, 0.00937, 0.00962, 0.009806, 0.00997, 0.0101, 0.0102, 0.01027", \
            "0.01112, 0.01041, 0.01028, 0.01036, 0.01054, 0.01068, 0.01081, 0.01093, 0.01101", \
            "0.01469, 0.01325, 0.01275, 0.01255, 0.01258, 0.01268, 0.01281, 0.0129, 0.01299", \
            "0.022, 0.01963, 0.01841, 0.01773, 0.01752, 0.01746, 0.01745, 0.01756, 0.01758", \
            "0.03638, 0.03309, 0.03064, 0.02902, 0.02838, 0.02796, 0.02774, 0.02758, 0.02777");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01386, 0.01361, 0.01389, 0.01426, 0.01445, 0.01458, 0.01467, 0.01473, 0.01477", \
            "0.01373, 0.01346, 0.01368, 0.01403, 0.01423, 0.01439, 0.0145, 0.01457, 0.01462", \
            "0.01393, 0.01355, 0.0137, 0.01401, 0.01422, 0.01439, 0.01452, 0.01461, 0.01467", \
            "0.0148, 0.01407, 0.01404, 0.01425, 0.01443, 0.01462, 0.01477, 0.01488, 0.01495", \
            "0.01671, 0.01542, 0.01509, 0.01512, 0.01528, 0.01545, 0.01559, 0.01571, 0.01579", \
            "0.02045, 0.01847, 0.01762, 0.01735, 0.01737, 0.0175, 0.01767, 0.01776, 0.01784", \
            "0.02769, 0.02497, 0.02328, 0.02244, 0.02222, 0.02218, 0.02228, 0.02235, 0.0224", \
            "0.0418, 0.03839, 0.03549, 0.03353, 0.03286, 0.03247, 0.03231, 0.03237, 0.03253");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00285709;
      rise_capacitance : 0.0028487;
      fall_capacitance : 0.00285709;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001887, -0.002009, -0.002034, -0.002054, -0.002071, -0.002084, -0.002096");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002027, 0.002046, 0.002057, 0.00207, 0.002082, 0.002093, 0.002104");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295305;
      rise_capacitance : 0.00295292;
      fall_capacitance : 0.00295305;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004129, -0.0004129, -0.0004129, -0.0004128, -0.0004127, -0.0004126, -0.0004123");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004142, 0.0004143, 0.0004143, 0.0004143, 0.0004144, 0.0004146, 0.0004149");
        }
      }
    }
  }
}
