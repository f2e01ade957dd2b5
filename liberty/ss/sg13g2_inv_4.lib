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
  cell (sg13g2_inv_4) {
    area : 10.8864;
    cell_leakage_power : 1206.93;
    leakage_power () {
      when : "!A&Y";
      value : 530.844;
    }
    leakage_power () {
      when : "A&!Y";
      value : 1883.02;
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
      function : "!A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.019395, 0.036996, 0.063485, 0.12162, 0.18902, 0.30037, 0.48672, 0.79725, 1.3148", \
            "0.032506, 0.054113, 0.080627, 0.13903, 0.20656, 0.31801, 0.50444, 0.81503, 1.3326", \
            "0.040365, 0.070365, 0.098175, 0.15658, 0.22418, 0.3357, 0.52219, 0.83281, 1.3504", \
            "0.050782, 0.09415, 0.13228, 0.19179, 0.25935, 0.37094, 0.55746, 0.86813, 1.3858", \
            "0.063658, 0.12694, 0.18388, 0.26217, 0.33051, 0.44193, 0.62843, 0.93911, 1.4568", \
            "0.078331, 0.16891, 0.2542, 0.37291, 0.46691, 0.58494, 0.77111, 1.0817, 1.5993", \
            "0.092918, 0.21935, 0.3439, 0.52342, 0.66709, 0.84185, 1.0572, 1.368, 1.885", \
            "0.10316, 0.27575, 0.45217, 0.71631, 0.93416, 1.2018, 1.5305, 1.9316, 2.4582");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0090687, 0.032207, 0.069261, 0.15203, 0.24838, 0.40773, 0.67456, 1.1193, 1.8605", \
            "0.018235, 0.034727, 0.069284, 0.15205, 0.2484, 0.40775, 0.67458, 1.1193, 1.8605", \
            "0.025841, 0.042996, 0.072016, 0.15206, 0.24844, 0.40776, 0.67459, 1.1193, 1.8605", \
            "0.038307, 0.06246, 0.086514, 0.15522, 0.24844, 0.40786, 0.67461, 1.1193, 1.8605", \
            "0.058012, 0.094386, 0.12609, 0.18119, 0.25982, 0.40836, 0.67477, 1.1194, 1.8605", \
            "0.089303, 0.14469, 0.19272, 0.25967, 0.32105, 0.44262, 0.68121, 1.1198, 1.8607", \
            "0.14087, 0.22207, 0.29679, 0.39781, 0.47808, 0.58038, 0.76929, 1.1482, 1.8618", \
            "0.23051, 0.34441, 0.45654, 0.61417, 0.73705, 0.88572, 1.0726, 1.364, 1.9581");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.018479, 0.033631, 0.05615, 0.10554, 0.1628, 0.2574, 0.41574, 0.6796, 1.1193", \
            "0.031617, 0.051167, 0.073821, 0.12345, 0.18083, 0.27552, 0.43392, 0.69781, 1.1376", \
            "0.040031, 0.067263, 0.091848, 0.1415, 0.19893, 0.29368, 0.45211, 0.71604, 1.1558", \
            "0.051821, 0.091274, 0.12595, 0.17763, 0.23505, 0.32982, 0.48831, 0.75226, 1.1921", \
            "0.067603, 0.12568, 0.17759, 0.24871, 0.30814, 0.4027, 0.56107, 0.82504, 1.2648", \
            "0.087979, 0.17239, 0.25067, 0.35909, 0.44496, 0.54977, 0.70776, 0.97136, 1.4109", \
            "0.11368, 0.23339, 0.34926, 0.51421, 0.64576, 0.80466, 1.0006, 1.2654, 1.7039", \
            "0.14573, 0.31145, 0.47805, 0.72376, 0.92424, 1.1695, 1.4694, 1.8331, 2.2931");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0070974, 0.025463, 0.055001, 0.12096, 0.19776, 0.32478, 0.53745, 0.89191, 1.4827", \
            "0.015335, 0.02821, 0.055046, 0.12099, 0.19777, 0.32479, 0.53746, 0.89192, 1.4827", \
            "0.022444, 0.036656, 0.058471, 0.12104, 0.19778, 0.3248, 0.53747, 0.89194, 1.4827", \
            "0.034403, 0.054963, 0.073633, 0.12523, 0.19784, 0.32486, 0.53751, 0.89197, 1.4827", \
            "0.053822, 0.08527, 0.11178, 0.1532, 0.21194, 0.3272, 0.53774, 0.89204, 1.4827", \
            "0.08503, 0.13423, 0.17492, 0.23034, 0.27587, 0.36594, 0.54827, 0.89244, 1.4828", \
            "0.13645, 0.21132, 0.27631, 0.36134, 0.42803, 0.5107, 0.64736, 0.93176, 1.4855", \
            "0.22545, 0.33425, 0.43524, 0.57141, 0.67485, 0.79828, 0.95288, 1.1652, 1.6094");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.01078, 0.01162, 0.01196, 0.01216, 0.01223, 0.01227, 0.0123, 0.01232, 0.01234", \
            "0.01059, 0.01108, 0.01151, 0.01188, 0.01203, 0.01215, 0.01222, 0.01227, 0.01231", \
            "0.01065, 0.01093, 0.01128, 0.01168, 0.01188, 0.01204, 0.01215, 0.01223, 0.01229", \
            "0.01094, 0.01094, 0.01111, 0.01144, 0.01167, 0.01188, 0.01204, 0.01215, 0.01224", \
            "0.01173, 0.01135, 0.01126, 0.01135, 0.01151, 0.0117, 0.01188, 0.01204, 0.01216", \
            "0.01362, 0.01267, 0.01215, 0.0118, 0.01171, 0.01173, 0.01182, 0.01196, 0.01208", \
            "0.01783, 0.01599, 0.01478, 0.01364, 0.01305, 0.0126, 0.01234, 0.0122, 0.01219", \
            "0.02679, 0.02374, 0.02136, 0.01881, 0.01729, 0.01589, 0.01471, 0.01382, 0.01321");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("-0.003833, -0.00289, -0.002548, -0.002367, -0.002302, -0.002258, -0.002222, -0.002188, -0.002144", \
            "-0.004156, -0.00351, -0.003014, -0.002632, -0.002477, -0.002369, -0.002291, -0.002229, -0.00217", \
            "-0.004117, -0.00373, -0.003281, -0.002831, -0.00262, -0.002465, -0.002353, -0.002268, -0.002193", \
            "-0.003833, -0.003771, -0.003504, -0.003082, -0.002827, -0.002617, -0.002456, -0.002335, -0.002235", \
            "-0.003021, -0.003363, -0.003409, -0.00322, -0.003013, -0.002792, -0.002592, -0.00243, -0.002298", \
            "-0.001081, -0.00198, -0.00248, -0.002798, -0.002838, -0.002768, -0.002639, -0.002491, -0.002349", \
            "0.003196, 0.001508, 0.0003157, -0.0008457, -0.001436, -0.001859, -0.002088, -0.00219, -0.002189", \
            "0.01223, 0.0095, 0.007245, 0.004694, 0.003124, 0.001675, 0.000456, -0.0004344, -0.001045");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0118934;
      rise_capacitance : 0.0118925;
      fall_capacitance : 0.0118934;
    }
  }
}
