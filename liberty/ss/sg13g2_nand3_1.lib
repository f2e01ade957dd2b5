/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_slow_1p08V_125C.lib */
library (impulse_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
  cell (sg13g2_nand3_1) {
    area : 9.072;
    cell_leakage_power : 244.012;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 37.1394;
    }
    leakage_power () {
      when : "!A&!B&C&Y";
      value : 44.0325;
    }
    leakage_power () {
      when : "!A&B&!C&Y";
      value : 41.9514;
    }
    leakage_power () {
      when : "!A&B&C&Y";
      value : 132.955;
    }
    leakage_power () {
      when : "A&!B&!C&Y";
      value : 44.1566;
    }
    leakage_power () {
      when : "A&!B&C&Y";
      value : 120.618;
    }
    leakage_power () {
      when : "A&B&!C&Y";
      value : 118.968;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 1412.28;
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
      function : "!(A&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035232, 0.04891, 0.075315, 0.13343, 0.20083, 0.31217, 0.49853, 0.80906, 1.3266", \
            "0.052209, 0.065963, 0.09265, 0.15107, 0.21862, 0.33006, 0.51648, 0.82706, 1.3446", \
            "0.067449, 0.083392, 0.1101, 0.16865, 0.23627, 0.34781, 0.53428, 0.8449, 1.3625", \
            "0.089, 0.11234, 0.14508, 0.20373, 0.27142, 0.38303, 0.56961, 0.88028, 1.3979", \
            "0.11799, 0.1528, 0.20181, 0.27454, 0.34232, 0.45401, 0.64052, 0.95125, 1.4689", \
            "0.15384, 0.20555, 0.27966, 0.39018, 0.4807, 0.59667, 0.78337, 1.0939, 1.6114", \
            "0.19398, 0.26899, 0.37923, 0.54741, 0.68603, 0.85691, 1.069, 1.3799, 1.8972", \
            "0.23143, 0.3378, 0.49741, 0.74802, 0.95921, 1.2219, 1.5468, 1.9444, 2.4697");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027725, 0.046252, 0.083307, 0.16607, 0.26243, 0.42178, 0.68861, 1.1333, 1.8745", \
            "0.030135, 0.046542, 0.083322, 0.16611, 0.26245, 0.4218, 0.68862, 1.1333, 1.8745", \
            "0.039072, 0.051806, 0.084215, 0.16611, 0.26246, 0.42182, 0.68863, 1.1333, 1.8745", \
            "0.058096, 0.070803, 0.095377, 0.1676, 0.26249, 0.42187, 0.68865, 1.1334, 1.8745", \
            "0.089183, 0.10739, 0.13408, 0.18954, 0.27059, 0.42192, 0.68872, 1.1335, 1.8746", \
            "0.13849, 0.1666, 0.20606, 0.26654, 0.32723, 0.45102, 0.69313, 1.1337, 1.8748", \
            "0.21569, 0.25907, 0.32053, 0.41108, 0.48636, 0.58549, 0.77537, 1.1575, 1.8752", \
            "0.33941, 0.40424, 0.49866, 0.6401, 0.75479, 0.89645, 1.0774, 1.3662, 1.964");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.069125, 0.10008, 0.16024, 0.29292, 0.4468, 0.70103, 1.1265, 1.8356, 3.0173", \
            "0.08037, 0.11162, 0.17251, 0.30598, 0.46027, 0.71479, 1.1405, 1.8497, 3.0314", \
            "0.09404, 0.1249, 0.18577, 0.31956, 0.47409, 0.72883, 1.1547, 1.864, 3.0458", \
            "0.12043, 0.15333, 0.21351, 0.34723, 0.50193, 0.75692, 1.183, 1.8925, 3.0744", \
            "0.15818, 0.2032, 0.27217, 0.40462, 0.55901, 0.81402, 1.2402, 1.9498, 3.1319", \
            "0.21005, 0.2727, 0.36807, 0.52355, 0.6765, 0.93042, 1.3562, 2.0656, 3.2476", \
            "0.28069, 0.36697, 0.50008, 0.71673, 0.90844, 1.1684, 1.5915, 2.2993, 3.4804", \
            "0.37851, 0.49568, 0.67865, 0.98147, 1.2505, 1.6035, 2.0723, 2.774, 3.9508");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060702, 0.099686, 0.17744, 0.35091, 0.5528, 0.88666, 1.4457, 2.3774, 3.9301", \
            "0.060502, 0.099676, 0.17745, 0.35092, 0.55281, 0.88667, 1.4457, 2.3774, 3.9301", \
            "0.063045, 0.099417, 0.17744, 0.35093, 0.55282, 0.88669, 1.4457, 2.3774, 3.9302", \
            "0.077941, 0.10797, 0.17838, 0.35095, 0.55283, 0.88673, 1.4457, 2.3774, 3.9302", \
            "0.10871, 0.14087, 0.19829, 0.35336, 0.55283, 0.88674, 1.4457, 2.3774, 3.9302", \
            "0.15803, 0.20029, 0.26557, 0.39363, 0.56784, 0.88701, 1.4458, 2.3776, 3.9302", \
            "0.23442, 0.29393, 0.38298, 0.5289, 0.67231, 0.94148, 1.4544, 2.3776, 3.9305", \
            "0.3553, 0.43851, 0.56451, 0.76625, 0.94459, 1.1888, 1.6086, 2.4242, 3.9304");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002536, 0.002639, 0.002709, 0.002751, 0.002766, 0.002776, 0.002783, 0.002786, 0.002788", \
            "0.002371, 0.002498, 0.002621, 0.002715, 0.002755, 0.002781, 0.002798, 0.002809, 0.002815", \
            "0.002302, 0.002413, 0.002545, 0.002668, 0.002724, 0.002763, 0.00279, 0.002806, 0.002817", \
            "0.002269, 0.002338, 0.002452, 0.002592, 0.002666, 0.002725, 0.002766, 0.002793, 0.00281", \
            "0.002344, 0.00235, 0.002399, 0.002509, 0.002591, 0.002664, 0.002725, 0.002767, 0.002796", \
            "0.002648, 0.002573, 0.002518, 0.002518, 0.002558, 0.002617, 0.00268, 0.002734, 0.002772", \
            "0.003441, 0.00325, 0.003041, 0.002843, 0.00276, 0.002721, 0.002722, 0.002745, 0.002773", \
            "0.005276, 0.004916, 0.004467, 0.003945, 0.003631, 0.003357, 0.003147, 0.003011, 0.002933");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001943, 0.002024, 0.002085, 0.002126, 0.002142, 0.002153, 0.002162, 0.002169, 0.002176", \
            "0.001749, 0.001851, 0.001959, 0.002052, 0.002092, 0.002121, 0.002141, 0.002156, 0.002168", \
            "0.001681, 0.001766, 0.001877, 0.001993, 0.002049, 0.002092, 0.002123, 0.002144, 0.002161", \
            "0.001658, 0.001706, 0.001791, 0.001911, 0.001984, 0.002044, 0.00209, 0.002123, 0.002148", \
            "0.001743, 0.00174, 0.001765, 0.001841, 0.001909, 0.001979, 0.002042, 0.00209, 0.002126", \
            "0.002055, 0.001985, 0.001921, 0.001889, 0.001903, 0.001943, 0.001998, 0.002052, 0.002098", \
            "0.002847, 0.002681, 0.002486, 0.002277, 0.002169, 0.002097, 0.002068, 0.002075, 0.002101", \
            "0.00467, 0.004353, 0.003952, 0.00346, 0.003139, 0.002837, 0.002583, 0.002402, 0.002294");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04156, 0.055257, 0.081828, 0.14022, 0.20779, 0.31929, 0.50579, 0.81643, 1.334", \
            "0.058492, 0.072377, 0.099176, 0.15777, 0.22544, 0.33701, 0.52356, 0.83423, 1.3519", \
            "0.075542, 0.089822, 0.1167, 0.1754, 0.24312, 0.35475, 0.54133, 0.85204, 1.3697", \
            "0.10154, 0.12175, 0.15176, 0.21057, 0.27836, 0.39003, 0.57666, 0.88742, 1.4051", \
            "0.13774, 0.16779, 0.21242, 0.28153, 0.34938, 0.46111, 0.64765, 0.95844, 1.4761", \
            "0.18435, 0.22922, 0.29671, 0.40138, 0.48909, 0.60396, 0.79065, 1.1012, 1.6187", \
            "0.23943, 0.30519, 0.4061, 0.56546, 0.69959, 0.86693, 1.0766, 1.3873, 1.9045", \
            "0.29754, 0.39152, 0.53845, 0.77658, 0.98102, 1.238, 1.5586, 1.9529, 2.4773");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033754, 0.052379, 0.089566, 0.17252, 0.26902, 0.42854, 0.69555, 1.1404, 1.8818", \
            "0.034648, 0.052398, 0.089591, 0.17255, 0.26904, 0.42856, 0.69556, 1.1405, 1.8819", \
            "0.041103, 0.055963, 0.090001, 0.17259, 0.26905, 0.42857, 0.69557, 1.1405, 1.8819", \
            "0.059386, 0.072039, 0.099339, 0.17358, 0.26909, 0.4286, 0.69561, 1.1405, 1.8819", \
            "0.090748, 0.10872, 0.13547, 0.19367, 0.27616, 0.42865, 0.69578, 1.1405, 1.8819", \
            "0.14111, 0.16852, 0.20756, 0.26809, 0.33058, 0.45612, 0.69956, 1.1407, 1.8821", \
            "0.21895, 0.26195, 0.32276, 0.41282, 0.48807, 0.58802, 0.78017, 1.1638, 1.8824", \
            "0.33934, 0.40561, 0.50091, 0.64233, 0.7568, 0.89837, 1.0794, 1.3702, 1.97");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.086143, 0.11659, 0.17638, 0.30881, 0.46261, 0.71678, 1.1422, 1.8513, 3.0329", \
            "0.099838, 0.13066, 0.19103, 0.32403, 0.4781, 0.73248, 1.1581, 1.8672, 3.0489", \
            "0.11384, 0.1446, 0.2051, 0.33841, 0.49268, 0.74722, 1.1729, 1.8821, 3.0639", \
            "0.14088, 0.1722, 0.23265, 0.36619, 0.5207, 0.77548, 1.2014, 1.9107, 3.0926", \
            "0.18191, 0.22225, 0.28851, 0.42219, 0.57688, 0.83196, 1.2582, 1.9677, 3.1498", \
            "0.23879, 0.29584, 0.38377, 0.53526, 0.69031, 0.94559, 1.3722, 2.082, 3.2643", \
            "0.31295, 0.39584, 0.52153, 0.72514, 0.9106, 1.1738, 1.6008, 2.311, 3.4935", \
            "0.41932, 0.53454, 0.71225, 1.0008, 1.2547, 1.5918, 2.0589, 2.7702, 3.953");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060721, 0.099687, 0.17744, 0.35091, 0.5528, 0.88666, 1.4457, 2.3774, 3.9301", \
            "0.060731, 0.099688, 0.17745, 0.35093, 0.55281, 0.88667, 1.4457, 2.3774, 3.9301", \
            "0.060926, 0.099709, 0.17745, 0.35092, 0.55282, 0.88669, 1.4457, 2.3774, 3.9302", \
            "0.068393, 0.10314, 0.17755, 0.35093, 0.55285, 0.8867, 1.4457, 2.3774, 3.9302", \
            "0.091951, 0.12478, 0.18956, 0.35211, 0.55283, 0.8867, 1.4458, 2.3774, 3.9302", \
            "0.13722, 0.17471, 0.23946, 0.37948, 0.56272, 0.88676, 1.4458, 2.3774, 3.9303", \
            "0.2158, 0.26395, 0.34135, 0.48387, 0.63907, 0.92548, 1.4519, 2.3776, 3.9305", \
            "0.33739, 0.40488, 0.51064, 0.68853, 0.85877, 1.1145, 1.5652, 2.4115, 3.9304");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004516, 0.004555, 0.004587, 0.004616, 0.004632, 0.00465, 0.004669, 0.00469, 0.004712", \
            "0.004359, 0.004431, 0.004504, 0.004569, 0.004601, 0.00463, 0.004657, 0.004683, 0.004708", \
            "0.004282, 0.004354, 0.004441, 0.004529, 0.004574, 0.004611, 0.004645, 0.004675, 0.004703", \
            "0.00423, 0.004283, 0.004367, 0.004469, 0.004529, 0.004581, 0.004624, 0.004662, 0.004696", \
            "0.004276, 0.004287, 0.004328, 0.004411, 0.004476, 0.004539, 0.004596, 0.004643, 0.004683", \
            "0.004537, 0.004487, 0.004447, 0.004444, 0.004473, 0.00452, 0.004574, 0.004626, 0.00467", \
            "0.005253, 0.00512, 0.004955, 0.004782, 0.004702, 0.004657, 0.004649, 0.004664, 0.004692", \
            "0.006926, 0.006684, 0.006338, 0.005882, 0.005588, 0.005322, 0.005111, 0.004967, 0.004884");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002131, 0.002182, 0.002222, 0.002249, 0.00226, 0.002268, 0.002274, 0.00228, 0.002287", \
            "0.001982, 0.002057, 0.002133, 0.002197, 0.002225, 0.002245, 0.00226, 0.002271, 0.002281", \
            "0.001913, 0.001984, 0.002069, 0.002153, 0.002194, 0.002224, 0.002246, 0.002263, 0.002276", \
            "0.00185, 0.001907, 0.001987, 0.002085, 0.002141, 0.002187, 0.002221, 0.002247, 0.002266", \
            "0.001818, 0.001855, 0.001913, 0.002002, 0.002066, 0.002126, 0.002178, 0.002217, 0.002247", \
            "0.001894, 0.001896, 0.001913, 0.001958, 0.002004, 0.002062, 0.002121, 0.002175, 0.002218", \
            "0.00234, 0.002256, 0.002174, 0.002109, 0.002089, 0.00209, 0.002114, 0.002153, 0.002195", \
            "0.003776, 0.003518, 0.003213, 0.002878, 0.002685, 0.002521, 0.002396, 0.00232, 0.002287");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044535, 0.058885, 0.086219, 0.14542, 0.21346, 0.32538, 0.51224, 0.82319, 1.341", \
            "0.06169, 0.076105, 0.10357, 0.16288, 0.23097, 0.34293, 0.52981, 0.84078, 1.3586", \
            "0.079623, 0.09372, 0.12117, 0.18055, 0.24867, 0.36066, 0.54757, 0.85855, 1.3764", \
            "0.10872, 0.12755, 0.15644, 0.21583, 0.28397, 0.39599, 0.58291, 0.89392, 1.4118", \
            "0.15016, 0.17786, 0.22002, 0.28699, 0.35515, 0.4672, 0.65399, 0.96498, 1.4829", \
            "0.20498, 0.24621, 0.30966, 0.41032, 0.49597, 0.6102, 0.79707, 1.1078, 1.6254", \
            "0.2721, 0.33258, 0.42745, 0.58046, 0.71113, 0.87562, 1.0832, 1.3941, 1.9114", \
            "0.34752, 0.43404, 0.57235, 0.8011, 1.0001, 1.2525, 1.5692, 1.9606, 2.4844");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039204, 0.057964, 0.095248, 0.17831, 0.27489, 0.43452, 0.70166, 1.1467, 1.8883", \
            "0.039102, 0.057739, 0.095254, 0.17833, 0.2749, 0.43453, 0.70168, 1.1467, 1.8883", \
            "0.043981, 0.060085, 0.095297, 0.17834, 0.27492, 0.43455, 0.7017, 1.1468, 1.8883", \
            "0.061137, 0.074019, 0.10311, 0.17905, 0.27495, 0.43457, 0.70172, 1.1468, 1.8883", \
            "0.092446, 0.11016, 0.13678, 0.19733, 0.28117, 0.43471, 0.70186, 1.1468, 1.8884", \
            "0.14344, 0.17012, 0.20877, 0.26931, 0.33337, 0.46062, 0.70507, 1.1469, 1.8884", \
            "0.22263, 0.26442, 0.32427, 0.4139, 0.4892, 0.58998, 0.784, 1.1691, 1.8887", \
            "0.34357, 0.40856, 0.50286, 0.64357, 0.75785, 0.89943, 1.0807, 1.3733, 1.975");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.093523, 0.12398, 0.18376, 0.31619, 0.46999, 0.72416, 1.1496, 1.8586, 3.0403", \
            "0.10871, 0.13954, 0.19991, 0.33292, 0.487, 0.74137, 1.167, 1.8761, 3.0578", \
            "0.1231, 0.15386, 0.21438, 0.3477, 0.50196, 0.75651, 1.1822, 1.8914, 3.0732", \
            "0.14982, 0.18046, 0.24089, 0.37443, 0.52894, 0.78369, 1.2096, 1.919, 3.1008", \
            "0.19145, 0.22782, 0.29169, 0.42523, 0.57987, 0.83493, 1.2612, 1.9708, 3.1528", \
            "0.25078, 0.29899, 0.37822, 0.52524, 0.68028, 0.93548, 1.362, 2.0719, 3.2542", \
            "0.32503, 0.39668, 0.50685, 0.6934, 0.87297, 1.1365, 1.5633, 2.2735, 3.456", \
            "0.41651, 0.52318, 0.68499, 0.94549, 1.1789, 1.5005, 1.9653, 2.6779, 3.8605");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060722, 0.099689, 0.17744, 0.35091, 0.5528, 0.88666, 1.4457, 2.3774, 3.9301", \
            "0.060726, 0.099694, 0.17745, 0.35092, 0.55281, 0.88667, 1.4457, 2.3774, 3.9301", \
            "0.060761, 0.099697, 0.17745, 0.35093, 0.55283, 0.88669, 1.4457, 2.3774, 3.9302", \
            "0.064179, 0.101, 0.17747, 0.35095, 0.55283, 0.88672, 1.4457, 2.3774, 3.9302", \
            "0.07969, 0.11495, 0.18499, 0.3516, 0.55285, 0.8867, 1.4458, 2.3774, 3.9302", \
            "0.11355, 0.15172, 0.2214, 0.37229, 0.56093, 0.88701, 1.4458, 2.3775, 3.9302", \
            "0.18422, 0.22827, 0.3036, 0.45405, 0.62201, 0.9201, 1.4528, 2.3775, 3.9303", \
            "0.31445, 0.36963, 0.46049, 0.6267, 0.80047, 1.0756, 1.5495, 2.4122, 3.931");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005768, 0.005787, 0.00581, 0.005842, 0.005867, 0.005899, 0.005936, 0.005979, 0.006025", \
            "0.005642, 0.005683, 0.00573, 0.005782, 0.005817, 0.005855, 0.005896, 0.005942, 0.005991", \
            "0.005579, 0.005625, 0.005683, 0.00575, 0.005792, 0.005836, 0.005881, 0.005929, 0.00598", \
            "0.005535, 0.005572, 0.005631, 0.005708, 0.00576, 0.005812, 0.005864, 0.005917, 0.005969", \
            "0.005573, 0.005582, 0.005613, 0.005678, 0.00573, 0.005787, 0.005845, 0.005903, 0.00596", \
            "0.005814, 0.005776, 0.005742, 0.005736, 0.005757, 0.005796, 0.005846, 0.005901, 0.005957", \
            "0.006502, 0.006392, 0.006248, 0.00609, 0.006013, 0.005966, 0.005953, 0.005965, 0.005996", \
            "0.00815, 0.007939, 0.007627, 0.007203, 0.006922, 0.006662, 0.006452, 0.006305, 0.006219");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002131, 0.002182, 0.002222, 0.002249, 0.00226, 0.002268, 0.002274, 0.00228, 0.002287", \
            "0.001982, 0.002057, 0.002133, 0.002197, 0.002225, 0.002245, 0.00226, 0.002271, 0.002281", \
            "0.001913, 0.001984, 0.002069, 0.002153, 0.002194, 0.002224, 0.002246, 0.002263, 0.002276", \
            "0.001847, 0.001905, 0.001986, 0.002084, 0.00214, 0.002186, 0.002221, 0.002246, 0.002266", \
            "0.001799, 0.001842, 0.001904, 0.001997, 0.002063, 0.002124, 0.002177, 0.002216, 0.002247", \
            "0.001811, 0.001831, 0.001866, 0.001929, 0.001984, 0.002048, 0.002113, 0.002169, 0.002214", \
            "0.002072, 0.002035, 0.002005, 0.001995, 0.002005, 0.002032, 0.002076, 0.002128, 0.00218", \
            "0.003227, 0.003027, 0.002803, 0.002572, 0.002447, 0.002345, 0.002275, 0.00224, 0.002236");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355723;
      rise_capacitance : 0.00355699;
      fall_capacitance : 0.00355723;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001644, -0.001644, -0.001644, -0.001644, -0.001643, -0.001643, -0.001641");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002234, 0.002234, 0.002234, 0.002235, 0.002235, 0.002235, 0.002236");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00349668;
      rise_capacitance : 0.00349668;
      fall_capacitance : 0.00342403;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001754, -0.001754, -0.001754, -0.001754, -0.001754, -0.001754, -0.001753");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348531;
      rise_capacitance : 0.00348531;
      fall_capacitance : 0.00340186;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754");
        }
      }
    }
  }
}
