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
  cell (sg13g2_xnor2_1) {
    area : 14.5152;
    cell_leakage_power : 144.612;
    leakage_power () {
      when : "!A&!B&Y";
      value : 110.984;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 184.426;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 156.353;
    }
    leakage_power () {
      when : "A&B&Y";
      value : 126.686;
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
      function : "(!A&!B)|(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.072664, 0.083665, 0.11016, 0.18786, 0.27771, 0.42591, 0.67376, 1.0866, 1.7745", \
            "0.087478, 0.098408, 0.12463, 0.20255, 0.29251, 0.4408, 0.68871, 1.1016, 1.7895", \
            "0.10138, 0.11228, 0.1374, 0.21541, 0.30543, 0.45379, 0.70175, 1.1147, 1.8026", \
            "0.12485, 0.13628, 0.16186, 0.23999, 0.3301, 0.47855, 0.72659, 1.1396, 1.8275", \
            "0.15918, 0.17182, 0.20385, 0.28869, 0.37904, 0.52767, 0.77583, 1.1889, 1.8769", \
            "0.20517, 0.22037, 0.26308, 0.3709, 0.47428, 0.62584, 0.87437, 1.2876, 1.9758", \
            "0.26546, 0.28472, 0.34109, 0.48654, 0.62041, 0.80561, 1.0709, 1.485, 2.1735", \
            "0.34669, 0.37089, 0.44239, 0.64092, 0.82216, 1.0668, 1.4029, 1.8729, 2.569");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042161, 0.066324, 0.11455, 0.22213, 0.34726, 0.55408, 0.90024, 1.477, 2.4381", \
            "0.042078, 0.066291, 0.11457, 0.22216, 0.34728, 0.55409, 0.90025, 1.477, 2.4381", \
            "0.045169, 0.067633, 0.11455, 0.22216, 0.34731, 0.55411, 0.90026, 1.477, 2.4381", \
            "0.055637, 0.076571, 0.11964, 0.22254, 0.34734, 0.55414, 0.9003, 1.477, 2.4381", \
            "0.076315, 0.099641, 0.14168, 0.2346, 0.35152, 0.55418, 0.90035, 1.4771, 2.4382", \
            "0.11407, 0.14189, 0.18941, 0.28201, 0.38561, 0.57138, 0.90295, 1.4772, 2.4383", \
            "0.17471, 0.21133, 0.27087, 0.37863, 0.48808, 0.6564, 0.95406, 1.492, 2.4386", \
            "0.26376, 0.31539, 0.39717, 0.53675, 0.6691, 0.85993, 1.1488, 1.6248, 2.4946");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.071193, 0.08558, 0.11156, 0.16702, 0.23077, 0.3358, 0.51138, 0.80384, 1.2911", \
            "0.087498, 0.10176, 0.12772, 0.18328, 0.2471, 0.35219, 0.52782, 0.8203, 1.3076", \
            "0.10353, 0.11771, 0.14366, 0.1993, 0.26316, 0.36831, 0.54399, 0.83651, 1.3238", \
            "0.12989, 0.14429, 0.1703, 0.22596, 0.28996, 0.39526, 0.57099, 0.86356, 1.3509", \
            "0.16731, 0.18254, 0.2088, 0.26446, 0.32847, 0.43378, 0.6098, 0.90237, 1.3897", \
            "0.21668, 0.23383, 0.26113, 0.3428, 0.42438, 0.5385, 0.71531, 1.0085, 1.4961", \
            "0.2787, 0.29917, 0.34315, 0.47063, 0.58322, 0.73286, 0.93877, 1.2373, 1.7257", \
            "0.3544, 0.37936, 0.46396, 0.64579, 0.80703, 1.0176, 1.2953, 1.6667, 2.1836");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02987, 0.046526, 0.079277, 0.15202, 0.23657, 0.37632, 0.6102, 0.9999, 1.6493", \
            "0.029872, 0.046442, 0.079283, 0.15202, 0.23659, 0.37633, 0.61021, 0.9999, 1.6493", \
            "0.032781, 0.048158, 0.079592, 0.15208, 0.23664, 0.37634, 0.61023, 0.99991, 1.6493", \
            "0.041989, 0.057316, 0.085682, 0.15348, 0.23668, 0.3764, 0.61027, 0.99995, 1.6493", \
            "0.061084, 0.078731, 0.10844, 0.16863, 0.24427, 0.37752, 0.61051, 1, 1.6494", \
            "0.097337, 0.11952, 0.15479, 0.21883, 0.28582, 0.40298, 0.61828, 1.0004, 1.6496", \
            "0.15874, 0.18913, 0.23586, 0.31452, 0.38999, 0.50223, 0.68664, 1.0308, 1.6524", \
            "0.25141, 0.29662, 0.36496, 0.47428, 0.57161, 0.70494, 0.89921, 1.1993, 1.7458");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009234, 0.009276, 0.009313, 0.009347, 0.009368, 0.009384, 0.009367, 0.009243, 0.008887", \
            "0.009095, 0.009145, 0.009203, 0.009264, 0.009296, 0.00932, 0.009309, 0.009187, 0.008833", \
            "0.00905, 0.009093, 0.009152, 0.009222, 0.009263, 0.009295, 0.00929, 0.009175, 0.008827", \
            "0.009018, 0.009051, 0.0091, 0.009171, 0.009219, 0.009261, 0.009268, 0.009166, 0.00883", \
            "0.009063, 0.009072, 0.009094, 0.009141, 0.009182, 0.009227, 0.009247, 0.009165, 0.008853", \
            "0.009471, 0.009403, 0.009335, 0.009284, 0.009271, 0.009275, 0.009276, 0.009206, 0.008925", \
            "0.01099, 0.01075, 0.01045, 0.0101, 0.009901, 0.009734, 0.009601, 0.009456, 0.009169", \
            "0.01481, 0.01439, 0.01374, 0.01282, 0.01218, 0.01155, 0.01099, 0.0105, 0.009994");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01266, 0.01284, 0.01301, 0.01314, 0.01319, 0.01323, 0.01326, 0.01329, 0.01331", \
            "0.01248, 0.01263, 0.0128, 0.01294, 0.01301, 0.01306, 0.0131, 0.01313, 0.01316", \
            "0.0124, 0.01254, 0.0127, 0.01286, 0.01294, 0.013, 0.01305, 0.01309, 0.01312", \
            "0.01242, 0.01252, 0.01266, 0.01283, 0.01293, 0.01301, 0.01308, 0.01312, 0.01316", \
            "0.01266, 0.01273, 0.01284, 0.013, 0.0131, 0.0132, 0.01329, 0.01335, 0.0134", \
            "0.0134, 0.01342, 0.01348, 0.01361, 0.01371, 0.01382, 0.01391, 0.014, 0.01407", \
            "0.01518, 0.01512, 0.01513, 0.0152, 0.01528, 0.01537, 0.01547, 0.01556, 0.01566", \
            "0.01907, 0.01889, 0.0188, 0.01878, 0.01881, 0.01888, 0.01896, 0.01906, 0.01915");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.05631, 0.074694, 0.11016, 0.18786, 0.27771, 0.42591, 0.67376, 1.0866, 1.7745", \
            "0.070549, 0.088994, 0.12463, 0.20255, 0.29251, 0.4408, 0.68871, 1.1016, 1.7895", \
            "0.083341, 0.10176, 0.1374, 0.21541, 0.30543, 0.45379, 0.70175, 1.1147, 1.8026", \
            "0.10257, 0.12446, 0.16186, 0.23999, 0.3301, 0.47855, 0.72659, 1.1396, 1.8275", \
            "0.12893, 0.15734, 0.20385, 0.28869, 0.37904, 0.52767, 0.77583, 1.1889, 1.8769", \
            "0.1612, 0.20056, 0.26308, 0.3709, 0.47428, 0.62584, 0.87437, 1.2876, 1.9758", \
            "0.20093, 0.25505, 0.34109, 0.48654, 0.62041, 0.80561, 1.0709, 1.485, 2.1735", \
            "0.25229, 0.32542, 0.44239, 0.64092, 0.82216, 1.0668, 1.4029, 1.8729, 2.569");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042161, 0.066324, 0.11455, 0.22213, 0.34726, 0.55408, 0.90024, 1.477, 2.4381", \
            "0.042078, 0.066291, 0.11457, 0.22216, 0.34728, 0.55409, 0.90025, 1.477, 2.4381", \
            "0.045169, 0.067633, 0.11455, 0.22216, 0.34731, 0.55411, 0.90026, 1.477, 2.4381", \
            "0.055637, 0.076571, 0.11964, 0.22254, 0.34734, 0.55414, 0.9003, 1.477, 2.4381", \
            "0.076315, 0.099641, 0.14168, 0.2346, 0.35152, 0.55418, 0.90035, 1.4771, 2.4382", \
            "0.11407, 0.14189, 0.18941, 0.28201, 0.38561, 0.57138, 0.90295, 1.4772, 2.4383", \
            "0.17471, 0.21133, 0.27087, 0.37863, 0.48808, 0.6564, 0.95406, 1.492, 2.4386", \
            "0.26376, 0.31539, 0.39717, 0.53675, 0.6691, 0.85993, 1.1488, 1.6248, 2.4946");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047315, 0.060692, 0.086094, 0.14134, 0.20507, 0.31011, 0.48572, 0.77819, 1.2655", \
            "0.061972, 0.075563, 0.10121, 0.15667, 0.22049, 0.3256, 0.50125, 0.79374, 1.2811", \
            "0.075251, 0.089322, 0.11517, 0.17085, 0.23476, 0.33994, 0.51565, 0.80817, 1.2955", \
            "0.096147, 0.11358, 0.14246, 0.19877, 0.26291, 0.36823, 0.54405, 0.83666, 1.324", \
            "0.12618, 0.15007, 0.18787, 0.25382, 0.31932, 0.42504, 0.60109, 0.89384, 1.3813", \
            "0.16496, 0.1999, 0.25382, 0.3428, 0.42438, 0.5385, 0.71531, 1.0085, 1.4961", \
            "0.21469, 0.26499, 0.34315, 0.47063, 0.58322, 0.73286, 0.93877, 1.2373, 1.7257", \
            "0.28507, 0.35442, 0.46396, 0.64579, 0.80703, 1.0176, 1.2953, 1.6667, 2.1836");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02987, 0.046526, 0.079277, 0.15202, 0.23657, 0.37632, 0.6102, 0.9999, 1.6493", \
            "0.029872, 0.046442, 0.079283, 0.15202, 0.23659, 0.37633, 0.61021, 0.9999, 1.6493", \
            "0.032781, 0.048158, 0.079592, 0.15208, 0.23664, 0.37634, 0.61023, 0.99991, 1.6493", \
            "0.041989, 0.057316, 0.085682, 0.15348, 0.23668, 0.3764, 0.61027, 0.99995, 1.6493", \
            "0.061084, 0.078731, 0.10844, 0.16863, 0.24427, 0.37752, 0.61051, 1, 1.6494", \
            "0.097337, 0.11952, 0.15479, 0.21883, 0.28582, 0.40298, 0.61828, 1.0004, 1.6496", \
            "0.15874, 0.18913, 0.23586, 0.31452, 0.38999, 0.50223, 0.68664, 1.0308, 1.6524", \
            "0.25141, 0.29662, 0.36496, 0.47428, 0.57161, 0.70494, 0.89921, 1.1993, 1.7458");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009234, 0.009276, 0.009313, 0.009347, 0.009368, 0.009384, 0.009367, 0.009243, 0.008887", \
            "0.009095, 0.009145, 0.009203, 0.009264, 0.009296, 0.00932, 0.009309, 0.009187, 0.008833", \
            "0.00905, 0.009093, 0.009152, 0.009222, 0.009263, 0.009295, 0.00929, 0.009175, 0.008827", \
            "0.009018, 0.009051, 0.0091, 0.009171, 0.009219, 0.009261, 0.009268, 0.009166, 0.00883", \
            "0.009063, 0.009072, 0.009094, 0.009141, 0.009182, 0.009227, 0.009247, 0.009165, 0.008853", \
            "0.009471, 0.009403, 0.009335, 0.009284, 0.009271, 0.009275, 0.009276, 0.009206, 0.008925", \
            "0.01099, 0.01075, 0.01045, 0.0101, 0.009901, 0.009734, 0.009601, 0.009456, 0.009169", \
            "0.01481, 0.01439, 0.01374, 0.01282, 0.01218, 0.01155, 0.01099, 0.0105, 0.009994");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0008893, 0.0009206, 0.0009459, 0.0009662, 0.000977, 0.0009874, 0.0009981, 0.001009, 0.001021", \
            "0.0007254, 0.000782, 0.0008406, 0.0008923, 0.0009173, 0.000938, 0.0009555, 0.0009711, 0.0009856", \
            "0.0006538, 0.00071, 0.0007789, 0.0008488, 0.0008846, 0.0009139, 0.0009377, 0.0009575, 0.0009747", \
            "0.0005978, 0.000642, 0.0007072, 0.0007895, 0.0008382, 0.0008796, 0.0009134, 0.0009403, 0.0009622", \
            "0.0006292, 0.0006454, 0.0006805, 0.0007444, 0.0007936, 0.0008424, 0.0008858, 0.0009206, 0.0009485", \
            "0.001006, 0.0009506, 0.0008983, 0.0008661, 0.000866, 0.0008807, 0.0009043, 0.0009304, 0.0009537", \
            "0.002442, 0.002222, 0.001942, 0.001627, 0.00145, 0.001305, 0.001197, 0.001125, 0.001082", \
            "0.006199, 0.005764, 0.005118, 0.004219, 0.003606, 0.003017, 0.002492, 0.002062, 0.001733");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.072664, 0.083665, 0.10208, 0.13977, 0.18281, 0.25381, 0.37265, 0.57072, 0.90089", \
            "0.087478, 0.098408, 0.11686, 0.15469, 0.1978, 0.26886, 0.38773, 0.58584, 0.91604", \
            "0.10138, 0.11228, 0.13076, 0.16871, 0.21189, 0.28299, 0.40188, 0.6, 0.93022", \
            "0.12485, 0.13628, 0.1552, 0.19336, 0.23665, 0.3079, 0.42679, 0.62494, 0.95515", \
            "0.15918, 0.17182, 0.19167, 0.23052, 0.27415, 0.34555, 0.46403, 0.66209, 0.99225", \
            "0.20517, 0.22037, 0.24249, 0.28247, 0.32619, 0.39772, 0.51703, 0.71471, 1.0445", \
            "0.26546, 0.28472, 0.3117, 0.35536, 0.3998, 0.47135, 0.59061, 0.78867, 1.1174", \
            "0.34669, 0.37089, 0.40536, 0.45793, 0.5059, 0.57907, 0.69928, 0.89835, 1.2286");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021477, 0.03247, 0.055112, 0.10744, 0.16936, 0.2723, 0.44486, 0.73253, 1.212", \
            "0.021505, 0.032544, 0.055152, 0.10751, 0.16942, 0.27237, 0.44496, 0.73264, 1.2122", \
            "0.021731, 0.032677, 0.055241, 0.10752, 0.16946, 0.27238, 0.44497, 0.73267, 1.2122", \
            "0.024016, 0.034529, 0.05631, 0.10789, 0.16953, 0.27254, 0.44506, 0.73273, 1.2122", \
            "0.028775, 0.038707, 0.0594, 0.10972, 0.17073, 0.27311, 0.44542, 0.73277, 1.2123", \
            "0.037911, 0.04759, 0.066365, 0.11335, 0.17288, 0.27452, 0.44647, 0.73389, 1.2125", \
            "0.052205, 0.063163, 0.081071, 0.12303, 0.17861, 0.27742, 0.44815, 0.73497, 1.2144", \
            "0.0725, 0.08602, 0.10631, 0.14497, 0.19506, 0.28799, 0.45457, 0.73882, 1.2167");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.071193, 0.08558, 0.11156, 0.16702, 0.23077, 0.3358, 0.51138, 0.80384, 1.2911", \
            "0.087498, 0.10176, 0.12772, 0.18328, 0.2471, 0.35219, 0.52782, 0.8203, 1.3076", \
            "0.10353, 0.11771, 0.14366, 0.1993, 0.26316, 0.36831, 0.54399, 0.83651, 1.3238", \
            "0.12989, 0.14429, 0.1703, 0.22596, 0.28996, 0.39526, 0.57099, 0.86356, 1.3509", \
            "0.16731, 0.18254, 0.2088, 0.26446, 0.32847, 0.43378, 0.6098, 0.90237, 1.3897", \
            "0.21668, 0.23383, 0.26113, 0.31668, 0.3805, 0.48578, 0.66173, 0.95486, 1.4426", \
            "0.2787, 0.29917, 0.32943, 0.38576, 0.44922, 0.55414, 0.72992, 1.0229, 1.5112", \
            "0.3544, 0.37936, 0.41541, 0.47578, 0.53951, 0.64425, 0.81984, 1.1125, 1.6004");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02443, 0.04008, 0.071927, 0.14408, 0.2284, 0.36794, 0.60163, 0.99113, 1.6403", \
            "0.024493, 0.040124, 0.071979, 0.14408, 0.22841, 0.36796, 0.60164, 0.99114, 1.6403", \
            "0.024772, 0.040298, 0.072034, 0.14413, 0.22847, 0.36797, 0.60166, 0.99115, 1.6403", \
            "0.026876, 0.041701, 0.072666, 0.1443, 0.22857, 0.36811, 0.60173, 0.99118, 1.6403", \
            "0.031602, 0.045271, 0.074742, 0.14528, 0.22903, 0.36841, 0.602, 0.99123, 1.6404", \
            "0.040041, 0.052638, 0.079566, 0.14735, 0.23031, 0.3693, 0.60258, 0.99194, 1.6407", \
            "0.053083, 0.065731, 0.089888, 0.15256, 0.23314, 0.37101, 0.60372, 0.99293, 1.6417", \
            "0.072141, 0.086449, 0.10988, 0.16574, 0.24135, 0.37594, 0.6072, 0.995, 1.6432");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002722, 0.002903, 0.003041, 0.003068, 0.003042, 0.003004, 0.002966, 0.002932, 0.002901", \
            "0.002507, 0.002666, 0.002813, 0.002882, 0.002879, 0.002856, 0.002826, 0.002798, 0.002773", \
            "0.002397, 0.002542, 0.002698, 0.002804, 0.002823, 0.002815, 0.002795, 0.002772, 0.00275", \
            "0.002316, 0.002435, 0.002588, 0.002729, 0.002779, 0.002796, 0.00279, 0.002774, 0.002757", \
            "0.002348, 0.002426, 0.002554, 0.002711, 0.002791, 0.002841, 0.002865, 0.002861, 0.002848", \
            "0.002767, 0.002787, 0.002864, 0.003, 0.003093, 0.003173, 0.003226, 0.003255, 0.003252", \
            "0.004219, 0.004159, 0.004165, 0.004243, 0.004321, 0.004407, 0.004485, 0.004542, 0.004574", \
            "0.007838, 0.007646, 0.00755, 0.007541, 0.00758, 0.007644, 0.007721, 0.007795, 0.007854");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01266, 0.01284, 0.01301, 0.01314, 0.01319, 0.01323, 0.01326, 0.01329, 0.01331", \
            "0.01248, 0.01263, 0.0128, 0.01294, 0.01301, 0.01306, 0.0131, 0.01313, 0.01316", \
            "0.0124, 0.01254, 0.0127, 0.01286, 0.01294, 0.013, 0.01305, 0.01309, 0.01312", \
            "0.01242, 0.01252, 0.01266, 0.01283, 0.01293, 0.01301, 0.01308, 0.01312, 0.01316", \
            "0.01266, 0.01273, 0.01284, 0.013, 0.0131, 0.0132, 0.01329, 0.01335, 0.0134", \
            "0.0134, 0.01342, 0.01348, 0.01361, 0.01371, 0.01382, 0.01391, 0.014, 0.01407", \
            "0.01518, 0.01512, 0.01513, 0.0152, 0.01528, 0.01537, 0.01547, 0.01556, 0.01566", \
            "0.01907, 0.01889, 0.0188, 0.01878, 0.01881, 0.01888, 0.01896, 0.01906, 0.01915");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.066654, 0.077556, 0.1026, 0.18053, 0.27046, 0.41872, 0.66661, 1.0795, 1.7674", \
            "0.081178, 0.091915, 0.11572, 0.19398, 0.28412, 0.43254, 0.68054, 1.0935, 1.7814", \
            "0.095974, 0.10675, 0.12968, 0.20793, 0.29812, 0.44662, 0.69469, 1.1077, 1.7957", \
            "0.11988, 0.13123, 0.15832, 0.23623, 0.32634, 0.47482, 0.72294, 1.136, 1.824", \
            "0.15412, 0.16682, 0.20841, 0.29435, 0.38402, 0.53221, 0.78006, 1.193, 1.881", \
            "0.19998, 0.21544, 0.27533, 0.39412, 0.50016, 0.64896, 0.89607, 1.3084, 1.9959", \
            "0.26032, 0.27974, 0.36108, 0.52522, 0.6736, 0.8694, 1.1309, 1.5414, 2.2274", \
            "0.33949, 0.36386, 0.47063, 0.69241, 0.89697, 1.1713, 1.5355, 2.0113, 2.6959");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042118, 0.066312, 0.11455, 0.22214, 0.34726, 0.55408, 0.90024, 1.477, 2.4381", \
            "0.042956, 0.066081, 0.11456, 0.22216, 0.34727, 0.55409, 0.90025, 1.477, 2.4381", \
            "0.049822, 0.069867, 0.11468, 0.22217, 0.34731, 0.55411, 0.90026, 1.477, 2.4381", \
            "0.066164, 0.08552, 0.12375, 0.22273, 0.34734, 0.55417, 0.90027, 1.477, 2.4381", \
            "0.091064, 0.11715, 0.15745, 0.24106, 0.35275, 0.55421, 0.90041, 1.4771, 2.4382", \
            "0.12912, 0.16508, 0.21942, 0.30918, 0.40232, 0.5768, 0.90222, 1.4773, 2.4384", \
            "0.1869, 0.23667, 0.31216, 0.43467, 0.54396, 0.6965, 0.97203, 1.4926, 2.4383", \
            "0.27781, 0.34659, 0.45068, 0.62102, 0.77253, 0.97212, 1.2414, 1.6762, 2.5054");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07192, 0.084545, 0.10855, 0.162, 0.22472, 0.32897, 0.504, 0.79607, 1.2831", \
            "0.08735, 0.1003, 0.1248, 0.17863, 0.24141, 0.34562, 0.52056, 0.81255, 1.2995", \
            "0.10195, 0.11516, 0.14, 0.19418, 0.25705, 0.36128, 0.53619, 0.82813, 1.315", \
            "0.12502, 0.13861, 0.16388, 0.21841, 0.28151, 0.38588, 0.56077, 0.85264, 1.3395", \
            "0.15741, 0.17205, 0.19789, 0.25271, 0.31578, 0.42021, 0.59534, 0.8871, 1.3741", \
            "0.19969, 0.21628, 0.24332, 0.32978, 0.41384, 0.52983, 0.70718, 1.0007, 1.4886", \
            "0.25232, 0.27253, 0.31472, 0.45092, 0.56779, 0.72076, 0.9291, 1.2288, 1.7176", \
            "0.31435, 0.33973, 0.41849, 0.61428, 0.78277, 0.9992, 1.2813, 1.6559, 2.1747");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031015, 0.047274, 0.079588, 0.15206, 0.23658, 0.37632, 0.6102, 0.9999, 1.6493", \
            "0.031193, 0.047361, 0.079627, 0.15209, 0.23659, 0.37633, 0.61021, 0.9999, 1.6493", \
            "0.031841, 0.047658, 0.079718, 0.15213, 0.23662, 0.37636, 0.61021, 0.99991, 1.6493", \
            "0.0358, 0.051534, 0.079634, 0.15225, 0.23663, 0.37639, 0.61025, 0.99995, 1.6493", \
            "0.05457, 0.072974, 0.10298, 0.16226, 0.23699, 0.37597, 0.61044, 1.0001, 1.6494", \
            "0.090642, 0.11359, 0.14943, 0.21355, 0.28012, 0.3958, 0.6104, 0.9995, 1.6496", \
            "0.15373, 0.18385, 0.23064, 0.30941, 0.3848, 0.49666, 0.67987, 1.0227, 1.6481", \
            "0.25027, 0.29435, 0.36197, 0.47039, 0.56721, 0.70013, 0.89404, 1.193, 1.738");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007655, 0.007747, 0.007822, 0.007878, 0.007904, 0.007919, 0.007898, 0.007764, 0.007397", \
            "0.007488, 0.007569, 0.007673, 0.00778, 0.007833, 0.007871, 0.007867, 0.007747, 0.007391", \
            "0.007479, 0.007527, 0.007611, 0.007723, 0.007789, 0.00784, 0.007848, 0.00774, 0.007393", \
            "0.007571, 0.00757, 0.0076, 0.007678, 0.007742, 0.007802, 0.007823, 0.007731, 0.0074", \
            "0.007897, 0.007828, 0.007765, 0.007739, 0.007756, 0.007793, 0.007814, 0.007735, 0.007425", \
            "0.008743, 0.008577, 0.008372, 0.00815, 0.008039, 0.007968, 0.007919, 0.007819, 0.007519", \
            "0.0107, 0.0104, 0.00998, 0.009434, 0.009079, 0.00875, 0.008472, 0.008216, 0.007847", \
            "0.01493, 0.01447, 0.01377, 0.01273, 0.01196, 0.01115, 0.0104, 0.01045, 0.01047");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01157, 0.01143, 0.01119, 0.01087, 0.0107, 0.01057, 0.01047, 0.01041, 0.01038", \
            "0.01121, 0.01113, 0.01099, 0.01075, 0.01058, 0.01044, 0.01033, 0.01026, 0.01021", \
            "0.01101, 0.01098, 0.0109, 0.01072, 0.01059, 0.01045, 0.01033, 0.01025, 0.0102", \
            "0.01089, 0.0109, 0.01087, 0.01078, 0.01068, 0.01056, 0.01045, 0.01035, 0.01029", \
            "0.01101, 0.01103, 0.01105, 0.01103, 0.01098, 0.0109, 0.0108, 0.0107, 0.01061", \
            "0.01165, 0.01166, 0.01168, 0.01172, 0.01171, 0.01168, 0.01161, 0.01152, 0.01143", \
            "0.01338, 0.01335, 0.01334, 0.01338, 0.0134, 0.01342, 0.0134, 0.01334, 0.01327", \
            "0.01738, 0.01724, 0.01716, 0.01714, 0.01715, 0.01718, 0.0172, 0.0172, 0.01715");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048035, 0.066818, 0.1026, 0.18053, 0.27046, 0.41872, 0.66661, 1.0795, 1.7674", \
            "0.0611, 0.079767, 0.11572, 0.19398, 0.28412, 0.43254, 0.68054, 1.0935, 1.7814", \
            "0.0752, 0.093922, 0.12968, 0.20793, 0.29812, 0.44662, 0.69469, 1.1077, 1.7957", \
            "0.095602, 0.12016, 0.15832, 0.23623, 0.32634, 0.47482, 0.72294, 1.136, 1.824", \
            "0.12322, 0.15653, 0.20841, 0.29435, 0.38402, 0.53221, 0.78006, 1.193, 1.881", \
            "0.15907, 0.20399, 0.27533, 0.39412, 0.50016, 0.64896, 0.89607, 1.3084, 1.9959", \
            "0.20484, 0.26477, 0.36108, 0.52522, 0.6736, 0.8694, 1.1309, 1.5414, 2.2274", \
            "0.26208, 0.34191, 0.47063, 0.69241, 0.89697, 1.1713, 1.5355, 2.0113, 2.6959");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042118, 0.066312, 0.11455, 0.22214, 0.34726, 0.55408, 0.90024, 1.477, 2.4381", \
            "0.042956, 0.066081, 0.11456, 0.22216, 0.34727, 0.55409, 0.90025, 1.477, 2.4381", \
            "0.049822, 0.069867, 0.11468, 0.22217, 0.34731, 0.55411, 0.90026, 1.477, 2.4381", \
            "0.066164, 0.08552, 0.12375, 0.22273, 0.34734, 0.55417, 0.90027, 1.477, 2.4381", \
            "0.091064, 0.11715, 0.15745, 0.24106, 0.35275, 0.55421, 0.90041, 1.4771, 2.4382", \
            "0.12912, 0.16508, 0.21942, 0.30918, 0.40232, 0.5768, 0.90222, 1.4773, 2.4384", \
            "0.1869, 0.23667, 0.31216, 0.43467, 0.54396, 0.6965, 0.97203, 1.4926, 2.4383", \
            "0.27781, 0.34659, 0.45068, 0.62102, 0.77253, 0.97212, 1.2414, 1.6762, 2.5054");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040055, 0.05393, 0.079458, 0.13459, 0.19821, 0.30315, 0.47869, 0.77111, 1.2584", \
            "0.054053, 0.068074, 0.094155, 0.14982, 0.21367, 0.31878, 0.49442, 0.78691, 1.2742", \
            "0.065872, 0.081327, 0.10759, 0.16368, 0.22772, 0.33298, 0.50873, 0.80129, 1.2886", \
            "0.083177, 0.10282, 0.13375, 0.19099, 0.25542, 0.36096, 0.53691, 0.82961, 1.3171", \
            "0.10637, 0.13424, 0.17567, 0.24465, 0.31109, 0.41721, 0.59352, 0.8865, 1.3741", \
            "0.13376, 0.17538, 0.2355, 0.32978, 0.41384, 0.52983, 0.70718, 1.0007, 1.4886", \
            "0.16626, 0.22684, 0.31472, 0.45092, 0.56779, 0.72076, 0.9291, 1.2288, 1.7176", \
            "0.21017, 0.2943, 0.41849, 0.61428, 0.78277, 0.9992, 1.2813, 1.6559, 2.1747");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022574, 0.039155, 0.071659, 0.14406, 0.22841, 0.36795, 0.60163, 0.99113, 1.6403", \
            "0.022724, 0.039029, 0.071742, 0.14413, 0.22845, 0.36798, 0.60165, 0.99114, 1.6403", \
            "0.026868, 0.041355, 0.072198, 0.14425, 0.22854, 0.36802, 0.60167, 0.99115, 1.6403", \
            "0.0358, 0.051534, 0.079207, 0.14602, 0.22873, 0.36816, 0.60172, 0.99119, 1.6403", \
            "0.05457, 0.072974, 0.10298, 0.16226, 0.23699, 0.36969, 0.6019, 0.99138, 1.6404", \
            "0.090642, 0.11359, 0.14943, 0.21355, 0.28012, 0.3958, 0.6104, 0.99186, 1.6406", \
            "0.15373, 0.18385, 0.23064, 0.30941, 0.3848, 0.49666, 0.67987, 1.0227, 1.6435", \
            "0.25027, 0.29435, 0.36197, 0.47039, 0.56721, 0.70013, 0.89404, 1.193, 1.738");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007655, 0.007747, 0.007822, 0.007878, 0.007904, 0.007919, 0.007898, 0.007764, 0.007397", \
            "0.007488, 0.007569, 0.007673, 0.00778, 0.007833, 0.007871, 0.007867, 0.007747, 0.007391", \
            "0.007479, 0.007527, 0.007611, 0.007723, 0.007789, 0.00784, 0.007848, 0.00774, 0.007393", \
            "0.007571, 0.00757, 0.0076, 0.007678, 0.007742, 0.007802, 0.007823, 0.007731, 0.0074", \
            "0.007897, 0.007828, 0.007765, 0.007739, 0.007756, 0.007793, 0.007814, 0.007735, 0.007425", \
            "0.008743, 0.008577, 0.008372, 0.00815, 0.008039, 0.007968, 0.007919, 0.007819, 0.007519", \
            "0.0107, 0.0104, 0.00998, 0.009434, 0.009079, 0.00875, 0.008472, 0.008216, 0.007847", \
            "0.01493, 0.01447, 0.01377, 0.01273, 0.01196, 0.01115, 0.01036, 0.009638, 0.008936");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0002195, 0.0003931, 0.0005156, 0.0005972, 0.0006324, 0.0006612, 0.0006866, 0.0007103, 0.0007331", \
            "-1.528e-5, 0.0001652, 0.0003545, 0.0005156, 0.0005884, 0.0006442, 0.0006877, 0.0007229, 0.000753", \
            "-0.0001059, 4.224e-5, 0.0002336, 0.0004311, 0.0005298, 0.0006068, 0.0006661, 0.0007119, 0.0007488", \
            "-0.0001611, -6.385e-5, 9.187e-5, 0.0003023, 0.0004287, 0.0005354, 0.0006195, 0.0006836, 0.0007327", \
            "-9.583e-5, -6.353e-5, 1.729e-5, 0.0001763, 0.000304, 0.0004318, 0.0005444, 0.000633, 0.0007007", \
            "0.0003782, 0.0002865, 0.0002301, 0.00024, 0.000295, 0.0003835, 0.0004873, 0.000586, 0.0006673", \
            "0.002004, 0.001666, 0.001304, 0.0009712, 0.0008186, 0.0007226, 0.0006863, 0.0006961, 0.0007297", \
            "0.00606, 0.005414, 0.004558, 0.003523, 0.002899, 0.002341, 0.001875, 0.001523, 0.001282");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.066654, 0.077556, 0.095614, 0.13274, 0.17547, 0.24624, 0.36492, 0.56291, 0.89306", \
            "0.081178, 0.091915, 0.11009, 0.14751, 0.19034, 0.26114, 0.37982, 0.5778, 0.90792", \
            "0.095974, 0.10675, 0.12503, 0.16267, 0.20557, 0.27643, 0.39513, 0.59309, 0.9232", \
            "0.11988, 0.13123, 0.15005, 0.18808, 0.23123, 0.30222, 0.42091, 0.61884, 0.94891", \
            "0.15412, 0.16682, 0.18633, 0.22473, 0.26817, 0.33951, 0.45789, 0.65576, 0.98573", \
            "0.19998, 0.21544, 0.23721, 0.27626, 0.31952, 0.39083, 0.50989, 0.70761, 1.0373", \
            "0.26032, 0.27974, 0.30642, 0.34872, 0.39222, 0.46325, 0.58215, 0.78004, 1.1099", \
            "0.33949, 0.36386, 0.39822, 0.44959, 0.49608, 0.56803, 0.68763, 0.88637, 1.2163");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021496, 0.03254, 0.055231, 0.10753, 0.16944, 0.27238, 0.44498, 0.73269, 1.2122", \
            "0.021626, 0.032686, 0.055282, 0.10753, 0.16946, 0.2724, 0.44498, 0.73269, 1.2122", \
            "0.022362, 0.03309, 0.055432, 0.10762, 0.16947, 0.27242, 0.445, 0.7327, 1.2122", \
            "0.025365, 0.035451, 0.057008, 0.10826, 0.16975, 0.27246, 0.44502, 0.73271, 1.2123", \
            "0.031714, 0.040552, 0.060168, 0.11003, 0.17093, 0.27338, 0.44562, 0.73289, 1.2123", \
            "0.04205, 0.050708, 0.067748, 0.11346, 0.17271, 0.27447, 0.44669, 0.73416, 1.2126", \
            "0.057299, 0.067362, 0.083442, 0.1232, 0.17837, 0.27723, 0.44797, 0.7354, 1.2147", \
            "0.080173, 0.092659, 0.11122, 0.14668, 0.19516, 0.28788, 0.45448, 0.73943, 1.217");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07192, 0.084545, 0.10855, 0.162, 0.22472, 0.32897, 0.504, 0.79607, 1.2831", \
            "0.08735, 0.1003, 0.1248, 0.17863, 0.24141, 0.34562, 0.52056, 0.81255, 1.2995", \
            "0.10195, 0.11516, 0.14, 0.19418, 0.25705, 0.36128, 0.53619, 0.82813, 1.315", \
            "0.12502, 0.13861, 0.16388, 0.21841, 0.28151, 0.38588, 0.56077, 0.85264, 1.3395", \
            "0.15741, 0.17205, 0.19789, 0.25271, 0.31578, 0.42021, 0.59534, 0.8871, 1.3738", \
            "0.19969, 0.21628, 0.24332, 0.2986, 0.36207, 0.46661, 0.64124, 0.93335, 1.4199", \
            "0.25232, 0.27253, 0.30287, 0.35931, 0.42266, 0.52731, 0.70255, 0.99418, 1.4811", \
            "0.31435, 0.33973, 0.37687, 0.43879, 0.50312, 0.60817, 0.78366, 1.0758, 1.563");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031015, 0.047274, 0.079588, 0.15206, 0.23658, 0.37632, 0.6102, 0.9999, 1.6493", \
            "0.031193, 0.047361, 0.079627, 0.15209, 0.23659, 0.37633, 0.61021, 0.9999, 1.6493", \
            "0.031841, 0.047658, 0.079718, 0.15213, 0.23662, 0.37636, 0.61021, 0.99991, 1.6493", \
            "0.032046, 0.047939, 0.079634, 0.15225, 0.23663, 0.37639, 0.61025, 0.99995, 1.6493", \
            "0.034669, 0.049212, 0.079535, 0.15111, 0.23555, 0.37597, 0.61044, 1.0001, 1.6494", \
            "0.041783, 0.055258, 0.08291, 0.15124, 0.2347, 0.37461, 0.60875, 0.9995, 1.6496", \
            "0.054802, 0.068472, 0.093382, 0.15613, 0.23664, 0.37447, 0.60783, 0.99784, 1.6481", \
            "0.075596, 0.091386, 0.11622, 0.17214, 0.24689, 0.38049, 0.61084, 0.99863, 1.6478");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004133, 0.004276, 0.004298, 0.004161, 0.004047, 0.003945, 0.003867, 0.003811, 0.003776", \
            "0.003907, 0.004006, 0.004071, 0.004024, 0.003944, 0.003853, 0.003774, 0.003712, 0.003671", \
            "0.003797, 0.003887, 0.003978, 0.004, 0.003955, 0.003882, 0.003808, 0.003744, 0.003699", \
            "0.003789, 0.003861, 0.003959, 0.004038, 0.00404, 0.004002, 0.003938, 0.003875, 0.003823", \
            "0.004024, 0.004062, 0.004144, 0.004249, 0.004293, 0.0043, 0.004269, 0.004212, 0.004154", \
            "0.004774, 0.00476, 0.0048, 0.004893, 0.004958, 0.005005, 0.005016, 0.004992, 0.00494", \
            "0.00666, 0.006547, 0.006502, 0.006532, 0.006586, 0.006649, 0.006697, 0.006713, 0.006692", \
            "0.01109, 0.01079, 0.01057, 0.0104, 0.01035, 0.01036, 0.0104, 0.01045, 0.01047");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01157, 0.01143, 0.01119, 0.01087, 0.0107, 0.01057, 0.01047, 0.01041, 0.01038", \
            "0.01121, 0.01113, 0.01099, 0.01075, 0.01058, 0.01044, 0.01033, 0.01026, 0.01021", \
            "0.01101, 0.01098, 0.0109, 0.01072, 0.01059, 0.01045, 0.01033, 0.01025, 0.0102", \
            "0.01089, 0.0109, 0.01087, 0.01078, 0.01068, 0.01056, 0.01045, 0.01035, 0.01029", \
            "0.01101, 0.01103, 0.01105, 0.01103, 0.01098, 0.0109, 0.0108, 0.0107, 0.01061", \
            "0.01165, 0.01166, 0.01168, 0.01172, 0.01171, 0.01168, 0.01161, 0.01152, 0.01143", \
            "0.01338, 0.01335, 0.01334, 0.01338, 0.0134, 0.01342, 0.0134, 0.01334, 0.01327", \
            "0.01738, 0.01724, 0.01716, 0.01714, 0.01715, 0.01718, 0.0172, 0.0172, 0.01715");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00582773;
      rise_capacitance : 0.00582773;
      fall_capacitance : 0.00569243;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00548013;
      rise_capacitance : 0.00544523;
      fall_capacitance : 0.00548013;
    }
  }
}
