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
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    cell_leakage_power : 550.421;
    leakage_power () {
      when : "!A&!TE_B&Z";
      value : 347.802;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 341.85;
    }
    leakage_power () {
      when : "A&!TE_B&!Z";
      value : 1023.8;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 488.232;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      three_state : TE_B;
      max_capacitance : 0.603922;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.055463, 0.073622, 0.13383, 0.26565, 0.40667, 0.63965, 1.0296, 1.6794, 2.7624", \
            "0.067977, 0.086072, 0.14693, 0.27957, 0.42092, 0.65414, 1.0443, 1.6942, 2.7772", \
            "0.082596, 0.10027, 0.16092, 0.29385, 0.43542, 0.66882, 1.0591, 1.7091, 2.7922", \
            "0.10496, 0.12815, 0.18999, 0.32276, 0.46451, 0.69814, 1.0886, 1.7387, 2.8219", \
            "0.13512, 0.1675, 0.24851, 0.38235, 0.5239, 0.7575, 1.1481, 1.7984, 2.8817", \
            "0.17353, 0.21883, 0.33362, 0.50331, 0.64533, 0.87825, 1.2683, 1.9185, 3.0019", \
            "0.22065, 0.28275, 0.44379, 0.68612, 0.87574, 1.1233, 1.5118, 2.1606, 3.2431", \
            "0.27572, 0.35983, 0.58094, 0.92324, 1.1953, 1.5466, 2.0024, 2.6504, 3.7298");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.048933, 0.072272, 0.15311, 0.33352, 0.52727, 0.8477, 1.3842, 2.2784, 3.7688", \
            "0.048987, 0.07228, 0.15313, 0.33354, 0.52729, 0.84772, 1.3842, 2.2785, 3.7688", \
            "0.055237, 0.074723, 0.15313, 0.33356, 0.52731, 0.84773, 1.3843, 2.2785, 3.7688", \
            "0.074505, 0.089951, 0.15678, 0.33361, 0.52732, 0.84775, 1.3843, 2.2785, 3.7688", \
            "0.1044, 0.12592, 0.18428, 0.33841, 0.52743, 0.84789, 1.3844, 2.2785, 3.7688", \
            "0.15168, 0.18165, 0.25748, 0.38775, 0.54942, 0.84978, 1.3847, 2.2786, 3.7688", \
            "0.22475, 0.26693, 0.37404, 0.5343, 0.67022, 0.91958, 1.4002, 2.2793, 3.7693", \
            "0.34237, 0.40028, 0.55105, 0.77827, 0.95699, 1.1953, 1.5855, 2.3474, 3.7709");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.044357, 0.057882, 0.10282, 0.20134, 0.30674, 0.4809, 0.77239, 1.2581, 2.0677", \
            "0.058713, 0.072273, 0.11782, 0.21697, 0.32262, 0.49694, 0.78855, 1.2744, 2.084", \
            "0.07362, 0.087713, 0.13311, 0.23252, 0.33833, 0.51279, 0.80449, 1.2904, 2.1", \
            "0.095484, 0.11506, 0.16434, 0.26364, 0.36962, 0.54422, 0.83605, 1.322, 2.1317", \
            "0.12616, 0.15396, 0.22266, 0.32724, 0.43301, 0.60757, 0.89947, 1.3855, 2.1953", \
            "0.16712, 0.20677, 0.30576, 0.4496, 0.56221, 0.736, 1.0273, 1.5132, 2.3229", \
            "0.21999, 0.27586, 0.41773, 0.62664, 0.78784, 0.99453, 1.2859, 1.7702, 2.5788", \
            "0.28629, 0.36401, 0.56411, 0.86533, 1.1005, 1.4009, 1.7861, 2.2902, 3.0951");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.033687, 0.050548, 0.10882, 0.23852, 0.37771, 0.60787, 0.99323, 1.6355, 2.7059", \
            "0.034516, 0.050388, 0.10878, 0.23852, 0.37772, 0.60788, 0.99324, 1.6355, 2.706", \
            "0.041511, 0.054367, 0.10866, 0.23854, 0.37775, 0.60789, 0.99325, 1.6355, 2.706", \
            "0.059232, 0.071243, 0.11501, 0.23857, 0.37775, 0.60791, 0.99327, 1.6355, 2.706", \
            "0.088336, 0.10458, 0.14655, 0.24847, 0.37885, 0.60815, 0.99336, 1.6356, 2.706", \
            "0.13487, 0.15855, 0.21647, 0.30663, 0.41229, 0.61624, 0.99378, 1.6359, 2.7062", \
            "0.20833, 0.24328, 0.32843, 0.4508, 0.54905, 0.70789, 1.0297, 1.6371, 2.7065", \
            "0.32703, 0.37785, 0.50354, 0.68337, 0.82065, 0.99922, 1.254, 1.7542, 2.7267");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.006216, 0.006375, 0.006565, 0.006659, 0.006689, 0.006708, 0.006721, 0.00673, 0.006737", \
            "0.005876, 0.006036, 0.00633, 0.006539, 0.006615, 0.006667, 0.006702, 0.006725, 0.00674", \
            "0.005775, 0.005894, 0.006175, 0.006434, 0.00654, 0.006618, 0.006672, 0.006707, 0.006732", \
            "0.005765, 0.00582, 0.006015, 0.006282, 0.00642, 0.006532, 0.006615, 0.006672, 0.00671", \
            "0.005958, 0.005938, 0.005974, 0.006141, 0.006277, 0.006412, 0.006526, 0.006611, 0.006672", \
            "0.006581, 0.00646, 0.006276, 0.006208, 0.006245, 0.00633, 0.00644, 0.00654, 0.00662", \
            "0.008139, 0.007861, 0.007345, 0.006886, 0.006692, 0.006573, 0.006538, 0.006567, 0.006616", \
            "0.01172, 0.0112, 0.01012, 0.009016, 0.008409, 0.007855, 0.007407, 0.007101, 0.006931");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("-0.001414, -0.001252, -0.001067, -0.0009789, -0.0009516, -0.0009329, -0.000919, -0.0009071, -0.0008941", \
            "-0.001775, -0.001581, -0.001259, -0.001053, -0.0009814, -0.0009322, -0.0008981, -0.0008734, -0.0008525", \
            "-0.001916, -0.001754, -0.001416, -0.001146, -0.001042, -0.0009679, -0.0009165, -0.0008803, -0.0008521", \
            "-0.001969, -0.001876, -0.001603, -0.001294, -0.001151, -0.001041, -0.0009615, -0.0009057, -0.0008648", \
            "-0.001792, -0.001794, -0.001693, -0.001451, -0.001292, -0.001149, -0.001037, -0.000954, -0.0008937", \
            "-0.001141, -0.001257, -0.001415, -0.001419, -0.00134, -0.001226, -0.001106, -0.001008, -0.0009304", \
            "0.0004962, 0.000227, -0.0002895, -0.000734, -0.0009009, -0.0009831, -0.00099, -0.000952, -0.0009043", \
            "0.004199, 0.003718, 0.002674, 0.00154, 0.0009187, 0.000366, -6.663e-5, -0.0003567, -0.000526");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.059276, 0.076618, 0.13675, 0.27097, 0.41513, 0.65355, 1.0528, 1.7181, 2.827", \
            "0.076512, 0.09384, 0.15393, 0.28815, 0.43232, 0.67073, 1.0699, 1.7353, 2.8442", \
            "0.091579, 0.1089, 0.16895, 0.30316, 0.44731, 0.68573, 1.0849, 1.7503, 2.8592", \
            "0.11614, 0.13607, 0.19691, 0.33102, 0.47515, 0.71357, 1.1128, 1.7781, 2.887", \
            "0.15069, 0.17713, 0.25002, 0.38552, 0.52974, 0.76811, 1.1673, 1.8326, 2.9415", \
            "0.19209, 0.23117, 0.33126, 0.49215, 0.63806, 0.87655, 1.2757, 1.941, 3.0499", \
            "0.22484, 0.28666, 0.43751, 0.65846, 0.83925, 1.0922, 1.4918, 2.1573, 3.2661", \
            "0.20845, 0.30805, 0.54679, 0.87821, 1.1308, 1.4621, 1.9177, 2.5888, 3.6981");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.052187, 0.076923, 0.16282, 0.35455, 0.56047, 0.90102, 1.4712, 2.4216, 4.0055", \
            "0.052282, 0.076949, 0.16285, 0.35456, 0.56048, 0.90103, 1.4712, 2.4216, 4.0055", \
            "0.054408, 0.077834, 0.16289, 0.35458, 0.5605, 0.90105, 1.4713, 2.4216, 4.0055", \
            "0.064749, 0.085463, 0.16479, 0.35463, 0.56052, 0.90107, 1.4713, 2.4216, 4.0055", \
            "0.089651, 0.11135, 0.1817, 0.35801, 0.56064, 0.90114, 1.4714, 2.4217, 4.0056", \
            "0.13972, 0.16428, 0.23791, 0.39181, 0.57656, 0.90332, 1.4714, 2.4219, 4.0057", \
            "0.23871, 0.26791, 0.35122, 0.50767, 0.6655, 0.95486, 1.4858, 2.4225, 4.006", \
            "0.43726, 0.47048, 0.56868, 0.7437, 0.91007, 1.1701, 1.6249, 2.4786, 4.0091");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.096708, 0.11028, 0.15548, 0.25526, 0.36237, 0.53951, 0.83612, 1.3305, 2.1544", \
            "0.114, 0.12758, 0.17275, 0.27252, 0.37964, 0.55678, 0.85339, 1.3477, 2.1716", \
            "0.13163, 0.14521, 0.19038, 0.29014, 0.39726, 0.5744, 0.87101, 1.3654, 2.1892", \
            "0.16299, 0.17672, 0.22205, 0.32163, 0.42905, 0.60618, 0.90278, 1.3971, 2.221", \
            "0.20933, 0.22392, 0.2703, 0.3703, 0.47767, 0.65505, 0.95162, 1.4459, 2.2698", \
            "0.27178, 0.28807, 0.3365, 0.43721, 0.54494, 0.72242, 1.0194, 1.5137, 2.3376", \
            "0.34978, 0.36936, 0.42274, 0.52529, 0.63287, 0.81061, 1.1082, 1.6027, 2.427", \
            "0.44071, 0.46576, 0.52909, 0.63758, 0.74601, 0.92384, 1.2212, 1.7167, 2.5428");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.039026, 0.055522, 0.11438, 0.24872, 0.3937, 0.63357, 1.0352, 1.7046, 2.8203", \
            "0.03905, 0.055552, 0.1144, 0.24874, 0.39371, 0.63358, 1.0352, 1.7046, 2.8203", \
            "0.039078, 0.055593, 0.11441, 0.24877, 0.39372, 0.63359, 1.0352, 1.7046, 2.8203", \
            "0.040051, 0.056207, 0.11464, 0.24878, 0.39375, 0.63365, 1.0353, 1.7046, 2.8203", \
            "0.0438, 0.059398, 0.11637, 0.24933, 0.39383, 0.63366, 1.0353, 1.7047, 2.8203", \
            "0.051142, 0.06575, 0.11987, 0.25075, 0.39477, 0.63427, 1.0358, 1.705, 2.8205", \
            "0.064567, 0.07831, 0.12829, 0.25364, 0.39612, 0.63543, 1.0369, 1.7063, 2.8211", \
            "0.086679, 0.10021, 0.14657, 0.26293, 0.4005, 0.63682, 1.0376, 1.7073, 2.8231");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.238, 0.25136, 0.2811, 0.088637, 0.073762, 0.069995, 0.068185, 0.067121, 0.066607", \
            "0.25631, 0.27046, 0.30074, 0.11054, 0.092273, 0.088166, 0.086423, 0.085352, 0.084701", \
            "0.27118, 0.28504, 0.31512, 0.12744, 0.11051, 0.10681, 0.10518, 0.10417, 0.10356", \
            "0.29438, 0.30743, 0.33638, 0.16396, 0.14773, 0.14297, 0.14108, 0.13991, 0.1392", \
            "0.32971, 0.34132, 0.3676, 0.22007, 0.20365, 0.19806, 0.19043, 0.18576, 0.18293", \
            "0.38191, 0.39066, 0.41225, 0.30184, 0.28087, 0.27321, 0.24005, 0.23753, 0.23619", \
            "0.46043, 0.46713, 0.4776, 0.41239, 0.37595, 0.3231, 0.31187, 0.33059, 0.33776", \
            "0.56741, 0.5773, 0.58765, 0.53975, 0.44322, 0.42212, 0.41331, 0.4184, 0.40778");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.19298, 0.27418, 0.55769, 1.1917, 1.8727, 2.9989, 4.8844, 8.0265, 13.263", \
            "0.19407, 0.27539, 0.55931, 1.1936, 1.8747, 3.0008, 4.886, 8.0279, 13.264", \
            "0.19508, 0.27596, 0.55966, 1.1942, 1.8753, 3.0015, 4.8867, 8.0285, 13.264", \
            "0.19886, 0.27892, 0.56018, 1.1945, 1.8758, 3.002, 4.8874, 8.0292, 13.265", \
            "0.20374, 0.28316, 0.56297, 1.1948, 1.8761, 3.0024, 4.8878, 8.0297, 13.266", \
            "0.2139, 0.2904, 0.56721, 1.1963, 1.8764, 3.0027, 4.8882, 8.0301, 13.266", \
            "0.23472, 0.30718, 0.57483, 1.2005, 1.8783, 3.003, 4.8885, 8.0304, 13.266", \
            "0.27002, 0.34045, 0.59508, 1.207, 1.8825, 3.0051, 4.8887, 8.0307, 13.266");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.23084, 0.24918, 0.2869, 0.17246, 0.036568, 0.031057, 0.029316, 0.028343, 0.028035", \
            "0.22126, 0.23859, 0.2766, 0.1626, 0.06087, 0.056375, 0.054449, 0.053588, 0.053062", \
            "0.21452, 0.23129, 0.26753, 0.15368, 0.090573, 0.085459, 0.083598, 0.082553, 0.082015", \
            "0.21107, 0.22391, 0.25181, 0.16858, 0.14996, 0.14508, 0.061271, 0.049963, 0.046514", \
            "0.20668, 0.22648, 0.26504, 0.2769, 0.13521, 0.084746, 0.066359, 0.059272, 0.05473", \
            "0.19852, 0.20928, 0.22179, 0.21231, 0.15627, 0.12012, 0.10037, 0.085239, 0.076858", \
            "0.23989, 0.24919, 0.25628, 0.26269, 0.23762, 0.19762, 0.16662, 0.1478, 0.1327", \
            "0.35304, 0.35944, 0.3714, 0.37141, 0.37372, 0.35066, 0.30747, 0.26909, 0.2422");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00492226, 0.00867048, 0.0216762, 0.0507223, 0.0819223, 0.133522, 0.219922, 0.363922, 0.603922");
          values ("0.20777, 0.28996, 0.57457, 1.2094, 1.8909, 3.0174, 4.9032, 8.0456, 13.282", \
            "0.21854, 0.29892, 0.57984, 1.2098, 1.8909, 3.0175, 4.9033, 8.0457, 13.282", \
            "0.229, 0.30727, 0.5854, 1.215, 1.8931, 3.0177, 4.9035, 8.0459, 13.282", \
            "0.25596, 0.32993, 0.59904, 1.222, 1.899, 3.0221, 4.9041, 8.0464, 13.283", \
            "0.31166, 0.38517, 0.6411, 1.2449, 1.9125, 3.0295, 4.9101, 8.0483, 13.283", \
            "0.44917, 0.51251, 0.751, 1.3228, 1.9674, 3.0623, 4.9247, 8.0554, 13.287", \
            "0.748, 0.80655, 1.0149, 1.5385, 2.144, 3.1917, 5.0054, 8.0944, 13.299", \
            "1.3597, 1.4151, 1.6109, 2.0673, 2.6104, 3.583, 5.3037, 8.2905, 13.402");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633589;
      rise_capacitance : 0.00633563;
      fall_capacitance : 0.00633589;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0047374;
      rise_capacitance : 0.00473055;
      fall_capacitance : 0.0047374;
    }
  }
}
