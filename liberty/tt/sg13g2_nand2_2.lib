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
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    cell_leakage_power : 115.89;
    leakage_power () {
      when : "!A&!B&Y";
      value : 92.9224;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 79.3996;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 74.8628;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 216.376;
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
      function : "!(A&B)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018202, 0.028697, 0.045742, 0.082954, 0.12601, 0.19709, 0.31603, 0.5142, 0.84447", \
            "0.02962, 0.04476, 0.06218, 0.099563, 0.14274, 0.21391, 0.33292, 0.53114, 0.86144", \
            "0.036317, 0.056865, 0.078828, 0.11631, 0.15955, 0.23077, 0.34981, 0.54808, 0.87839", \
            "0.045027, 0.073781, 0.10494, 0.14985, 0.19309, 0.26434, 0.3834, 0.58171, 0.91206", \
            "0.05544, 0.095825, 0.14093, 0.2065, 0.25997, 0.33213, 0.45107, 0.64937, 0.97972", \
            "0.066104, 0.12233, 0.18691, 0.28354, 0.36293, 0.46129, 0.58727, 0.78543, 1.1156", \
            "0.073363, 0.15084, 0.24163, 0.38121, 0.49888, 0.64598, 0.82967, 1.0575, 1.3881", \
            "0.069235, 0.1746, 0.3005, 0.49778, 0.66781, 0.88499, 1.1602, 1.502, 1.9236");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0099875, 0.023522, 0.047495, 0.10104, 0.16338, 0.26648, 0.43912, 0.72685, 1.2064", \
            "0.019375, 0.028807, 0.048662, 0.10108, 0.1634, 0.26649, 0.43913, 0.72685, 1.2064", \
            "0.026841, 0.039011, 0.05527, 0.10207, 0.1634, 0.26651, 0.43914, 0.72687, 1.2064", \
            "0.038811, 0.055892, 0.074747, 0.11299, 0.16699, 0.26663, 0.43921, 0.7269, 1.2064", \
            "0.057849, 0.082792, 0.10981, 0.14977, 0.19311, 0.27798, 0.43983, 0.72705, 1.2065", \
            "0.088458, 0.12458, 0.16468, 0.22282, 0.2711, 0.33886, 0.47455, 0.73313, 1.2069", \
            "0.13889, 0.19045, 0.24905, 0.3359, 0.40683, 0.49547, 0.6124, 0.82201, 1.236", \
            "0.2257, 0.29736, 0.38164, 0.50923, 0.61563, 0.74828, 0.91382, 1.1249, 1.4488");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023515, 0.039474, 0.065352, 0.12191, 0.18736, 0.29543, 0.47627, 0.77758, 1.2797", \
            "0.036282, 0.054032, 0.079904, 0.13678, 0.20244, 0.31067, 0.49161, 0.79301, 1.2952", \
            "0.044766, 0.068033, 0.095197, 0.15198, 0.2177, 0.326, 0.50703, 0.80847, 1.3107", \
            "0.056894, 0.088495, 0.12441, 0.1828, 0.24837, 0.35666, 0.53773, 0.83923, 1.3415", \
            "0.073971, 0.11735, 0.16754, 0.24379, 0.31107, 0.41892, 0.5998, 0.90123, 1.4035", \
            "0.097922, 0.15706, 0.22707, 0.33521, 0.4271, 0.54566, 0.72547, 1.0263, 1.5282", \
            "0.13166, 0.2118, 0.30799, 0.45995, 0.59126, 0.75963, 0.97709, 1.2789, 1.7793", \
            "0.18031, 0.2881, 0.4191, 0.62878, 0.81341, 1.0539, 1.3656, 1.7646, 2.2869");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013585, 0.033171, 0.066641, 0.14137, 0.22837, 0.37225, 0.61315, 1.0147, 1.6838", \
            "0.020969, 0.03551, 0.066707, 0.14139, 0.22839, 0.37226, 0.61316, 1.0147, 1.6838", \
            "0.028044, 0.043377, 0.06988, 0.14142, 0.22839, 0.37227, 0.61317, 1.0147, 1.6838", \
            "0.039712, 0.060155, 0.084462, 0.14592, 0.22861, 0.37231, 0.61324, 1.0147, 1.6839", \
            "0.058254, 0.086827, 0.11892, 0.17232, 0.24259, 0.37474, 0.61346, 1.0148, 1.6839", \
            "0.088079, 0.12818, 0.17374, 0.24281, 0.30405, 0.41232, 0.62508, 1.015, 1.6842", \
            "0.1375, 0.19324, 0.25772, 0.3562, 0.43955, 0.54882, 0.71928, 1.0549, 1.6861", \
            "0.2229, 0.29934, 0.38933, 0.52922, 0.64913, 0.80209, 1.0017, 1.2796, 1.8073");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00347, 0.003981, 0.004277, 0.004458, 0.004523, 0.004565, 0.004591, 0.004607, 0.004616", \
            "0.003301, 0.003574, 0.003899, 0.004217, 0.004362, 0.004465, 0.004534, 0.004578, 0.004606", \
            "0.003404, 0.003508, 0.003737, 0.004057, 0.004236, 0.004375, 0.004475, 0.004542, 0.004585", \
            "0.003778, 0.003671, 0.003713, 0.003918, 0.00409, 0.004252, 0.004385, 0.004482, 0.004547", \
            "0.004749, 0.00436, 0.004126, 0.004035, 0.004085, 0.004191, 0.004312, 0.004419, 0.004501", \
            "0.006994, 0.006203, 0.00556, 0.004961, 0.004691, 0.004535, 0.004491, 0.004497, 0.004533", \
            "0.01185, 0.01053, 0.009263, 0.007834, 0.006982, 0.006232, 0.005644, 0.005252, 0.005003", \
            "0.022, 0.02006, 0.01792, 0.01516, 0.0133, 0.01145, 0.009707, 0.008221, 0.007077");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002009, 0.002468, 0.002734, 0.002901, 0.002962, 0.003002, 0.003027, 0.003043, 0.003053", \
            "0.001779, 0.002047, 0.002352, 0.00265, 0.002788, 0.002887, 0.002954, 0.002998, 0.003026", \
            "0.001854, 0.001971, 0.00219, 0.002491, 0.002661, 0.002795, 0.002893, 0.002958, 0.003001", \
            "0.002186, 0.002111, 0.00216, 0.002354, 0.002517, 0.002673, 0.002802, 0.002896, 0.002961", \
            "0.003089, 0.002751, 0.002546, 0.002464, 0.002509, 0.002608, 0.002724, 0.00283, 0.002912", \
            "0.005244, 0.004496, 0.003905, 0.003348, 0.00309, 0.002937, 0.00289, 0.002898, 0.002935", \
            "0.01001, 0.008668, 0.007442, 0.006096, 0.005287, 0.004567, 0.003996, 0.003613, 0.003373", \
            "0.02007, 0.01799, 0.01581, 0.01312, 0.01135, 0.00958, 0.007906, 0.006465, 0.005352");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021568, 0.032036, 0.049066, 0.086332, 0.12943, 0.20057, 0.31955, 0.51777, 0.84806", \
            "0.035846, 0.048604, 0.065694, 0.10306, 0.14623, 0.21742, 0.33644, 0.53468, 0.86499", \
            "0.045222, 0.062494, 0.082547, 0.11996, 0.16314, 0.23434, 0.35338, 0.55163, 0.88195", \
            "0.058009, 0.082257, 0.11066, 0.15362, 0.19681, 0.268, 0.38706, 0.58531, 0.91565", \
            "0.074253, 0.10861, 0.14979, 0.2122, 0.26419, 0.33594, 0.45485, 0.6531, 0.98338", \
            "0.093177, 0.14131, 0.20053, 0.29245, 0.36957, 0.46613, 0.59125, 0.78933, 1.1194", \
            "0.11247, 0.17895, 0.2623, 0.39525, 0.5095, 0.65381, 0.8354, 1.0616, 1.392", \
            "0.1266, 0.21736, 0.33266, 0.52014, 0.685, 0.89787, 1.1695, 1.5085, 1.9282");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01299, 0.027107, 0.051154, 0.10479, 0.1672, 0.27037, 0.44309, 0.7309, 1.2105", \
            "0.020783, 0.031003, 0.052033, 0.10483, 0.16722, 0.27038, 0.4431, 0.7309, 1.2105", \
            "0.02856, 0.040288, 0.057724, 0.10564, 0.16728, 0.27041, 0.44311, 0.7309, 1.2105", \
            "0.041234, 0.057502, 0.07605, 0.11561, 0.17041, 0.27054, 0.44319, 0.73095, 1.2106", \
            "0.061136, 0.085043, 0.11147, 0.1513, 0.19544, 0.28162, 0.44389, 0.73112, 1.2106", \
            "0.091758, 0.12738, 0.16691, 0.22456, 0.27285, 0.34135, 0.47799, 0.73726, 1.211", \
            "0.13968, 0.19203, 0.25109, 0.33786, 0.40881, 0.49745, 0.61413, 0.82538, 1.2399", \
            "0.21802, 0.2936, 0.38004, 0.5096, 0.61693, 0.74976, 0.91548, 1.1265, 1.4521");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.028759, 0.044417, 0.07008, 0.1265, 0.1919, 0.29994, 0.48076, 0.78206, 1.2842", \
            "0.042394, 0.058701, 0.08455, 0.14129, 0.20687, 0.31504, 0.49594, 0.79731, 1.2995", \
            "0.052071, 0.071932, 0.098588, 0.15543, 0.22111, 0.32938, 0.51036, 0.81178, 1.314", \
            "0.065769, 0.092339, 0.12503, 0.18351, 0.2493, 0.35769, 0.5388, 0.84031, 1.3426", \
            "0.083321, 0.12176, 0.16629, 0.23792, 0.30599, 0.41462, 0.59587, 0.89752, 1.3999", \
            "0.10623, 0.16162, 0.2255, 0.32348, 0.4098, 0.52864, 0.71042, 1.0123, 1.5148", \
            "0.14092, 0.21727, 0.30745, 0.44672, 0.56605, 0.72208, 0.9347, 1.2419, 1.7446", \
            "0.19212, 0.29682, 0.42213, 0.61863, 0.78831, 1.007, 1.2932, 1.6741, 2.2041");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013602, 0.033165, 0.066642, 0.14137, 0.22837, 0.37225, 0.61315, 1.0147, 1.6838", \
            "0.016615, 0.033967, 0.066714, 0.14139, 0.22839, 0.37226, 0.61316, 1.0147, 1.6838", \
            "0.021758, 0.038474, 0.068402, 0.14148, 0.22844, 0.37229, 0.61318, 1.0147, 1.6838", \
            "0.031769, 0.050543, 0.077822, 0.14447, 0.22861, 0.37233, 0.61323, 1.0147, 1.6839", \
            "0.050669, 0.073316, 0.10348, 0.16293, 0.23855, 0.3743, 0.61345, 1.0148, 1.6839", \
            "0.083533, 0.11296, 0.15026, 0.21589, 0.28372, 0.40246, 0.62271, 1.0152, 1.684", \
            "0.1338, 0.17569, 0.22725, 0.3106, 0.38852, 0.50414, 0.69318, 1.048, 1.688", \
            "0.21335, 0.27272, 0.34702, 0.46395, 0.56648, 0.70562, 0.90602, 1.2152, 1.7816");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007534, 0.007752, 0.00789, 0.007996, 0.008049, 0.008094, 0.008138, 0.00818, 0.00822", \
            "0.007358, 0.00753, 0.007718, 0.007909, 0.008007, 0.008087, 0.008154, 0.008212, 0.008262", \
            "0.007419, 0.007498, 0.00764, 0.007835, 0.007951, 0.008051, 0.008135, 0.008203, 0.008261", \
            "0.007723, 0.00766, 0.00768, 0.007799, 0.007903, 0.008009, 0.008104, 0.008185, 0.008253", \
            "0.00858, 0.008316, 0.008119, 0.008005, 0.008007, 0.008053, 0.008118, 0.008188, 0.008253", \
            "0.01063, 0.01009, 0.009551, 0.008989, 0.008708, 0.008515, 0.008413, 0.008365, 0.008359", \
            "0.01511, 0.01424, 0.01323, 0.01192, 0.01108, 0.01032, 0.009695, 0.009248, 0.008939", \
            "0.02449, 0.02325, 0.02167, 0.01931, 0.01754, 0.01569, 0.01392, 0.01237, 0.01116");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002386, 0.002736, 0.002928, 0.003049, 0.003093, 0.003122, 0.003141, 0.003153, 0.003161", \
            "0.002064, 0.002348, 0.002609, 0.002848, 0.002956, 0.003032, 0.003084, 0.003118, 0.003139", \
            "0.001983, 0.002196, 0.00243, 0.0027, 0.002843, 0.002953, 0.003032, 0.003084, 0.003119", \
            "0.001999, 0.002115, 0.002276, 0.002519, 0.002682, 0.002828, 0.002943, 0.003025, 0.003081", \
            "0.002376, 0.00231, 0.002329, 0.002438, 0.002557, 0.002698, 0.002832, 0.002943, 0.003024", \
            "0.003907, 0.003409, 0.003091, 0.002865, 0.002798, 0.002797, 0.002851, 0.002924, 0.002997", \
            "0.00805, 0.006878, 0.00585, 0.00484, 0.004304, 0.003867, 0.003551, 0.003363, 0.003256", \
            "0.01713, 0.01522, 0.01321, 0.01077, 0.009247, 0.007818, 0.006543, 0.0055, 0.004725");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00664206;
      rise_capacitance : 0.00664167;
      fall_capacitance : 0.00664206;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004177, -0.004177, -0.004177, -0.004176, -0.004176, -0.004174, -0.004172");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005254, 0.005254, 0.005254, 0.005254, 0.005255, 0.005256, 0.005258");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00655375;
      rise_capacitance : 0.00655375;
      fall_capacitance : 0.00643193;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004281, -0.004281, -0.004281, -0.004281, -0.004281, -0.004281, -0.004281");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004409, 0.004316, 0.004305, 0.004298, 0.004293, 0.00429, 0.004289");
        }
      }
    }
  }
}
