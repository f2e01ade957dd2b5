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
  cell (sg13g2_nor3_2) {
    area : 16.3296;
    cell_leakage_power : 863.333;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 796.499;
    }
    leakage_power () {
      when : "!A&!B&C&!Y";
      value : 966.022;
    }
    leakage_power () {
      when : "!A&B&!C&!Y";
      value : 1256.74;
    }
    leakage_power () {
      when : "!A&B&C&!Y";
      value : 493.176;
    }
    leakage_power () {
      when : "A&!B&!C&!Y";
      value : 1609.69;
    }
    leakage_power () {
      when : "A&!B&C&!Y";
      value : 501.045;
    }
    leakage_power () {
      when : "A&B&!C&!Y";
      value : 876.948;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 406.549;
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
      function : "!(A|B|C)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.094708, 0.14473, 0.22824, 0.41302, 0.6276, 0.98222, 1.5758, 2.5651, 4.2137", \
            "0.10972, 0.15972, 0.24368, 0.42912, 0.64402, 0.99889, 1.5927, 2.582, 4.2308", \
            "0.12366, 0.17339, 0.25734, 0.44298, 0.6581, 1.0131, 1.6071, 2.5965, 4.2453", \
            "0.14802, 0.19786, 0.28157, 0.4672, 0.68251, 1.0378, 1.6319, 2.6216, 4.2705", \
            "0.18133, 0.23943, 0.32563, 0.51104, 0.72647, 1.0819, 1.6764, 2.6662, 4.3153", \
            "0.22256, 0.29681, 0.39955, 0.59448, 0.80983, 1.1653, 1.7599, 2.75, 4.3994", \
            "0.26138, 0.36762, 0.50264, 0.73804, 0.97245, 1.3301, 1.9247, 2.915, 4.5646", \
            "0.29492, 0.4476, 0.63623, 0.94467, 1.2318, 1.6423, 2.2557, 3.2458, 4.8951");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.059596, 0.12519, 0.23727, 0.48722, 0.77808, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.059653, 0.1252, 0.23729, 0.48723, 0.77809, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.059775, 0.12521, 0.2373, 0.48725, 0.77811, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.063754, 0.12597, 0.23732, 0.48731, 0.77812, 1.2591, 2.0644, 3.4066, 5.6436", \
            "0.078981, 0.13861, 0.24281, 0.48732, 0.7782, 1.2592, 2.0644, 3.4066, 5.6435", \
            "0.1104, 0.17419, 0.27554, 0.50224, 0.78183, 1.2592, 2.0646, 3.4067, 5.6436", \
            "0.1787, 0.24833, 0.35482, 0.57504, 0.82974, 1.2794, 2.0658, 3.4072, 5.644", \
            "0.31261, 0.39053, 0.50873, 0.74205, 0.99633, 1.4059, 2.1346, 3.4213, 5.6444");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.030579, 0.046072, 0.070221, 0.12135, 0.17955, 0.27496, 0.43398, 0.69837, 1.1385", \
            "0.049255, 0.064001, 0.088036, 0.1392, 0.19744, 0.29287, 0.45189, 0.7163, 1.1565", \
            "0.066423, 0.082624, 0.10623, 0.15734, 0.21558, 0.31103, 0.47006, 0.73447, 1.1746", \
            "0.092507, 0.11536, 0.14292, 0.1936, 0.25183, 0.34725, 0.50629, 0.7707, 1.2109", \
            "0.13053, 0.16391, 0.20453, 0.26701, 0.32504, 0.42025, 0.5792, 0.84353, 1.2837", \
            "0.18278, 0.23212, 0.29325, 0.38765, 0.46675, 0.56765, 0.72589, 0.98991, 1.4299", \
            "0.25068, 0.32288, 0.41455, 0.55857, 0.67978, 0.83109, 1.0203, 1.2839, 1.7228", \
            "0.33502, 0.43844, 0.57301, 0.78996, 0.97567, 1.2088, 1.4995, 1.8571, 2.3121");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023585, 0.041985, 0.072061, 0.13829, 0.21523, 0.34245, 0.55539, 0.91017, 1.5013", \
            "0.024894, 0.041583, 0.071801, 0.13827, 0.21525, 0.34246, 0.5554, 0.91017, 1.5013", \
            "0.032424, 0.045591, 0.072498, 0.13825, 0.21528, 0.34249, 0.55542, 0.91018, 1.5013", \
            "0.047915, 0.061727, 0.082402, 0.14017, 0.21541, 0.34252, 0.55544, 0.91022, 1.5013", \
            "0.074595, 0.094598, 0.11779, 0.16162, 0.22536, 0.34363, 0.55568, 0.91028, 1.5013", \
            "0.11891, 0.1498, 0.18421, 0.23539, 0.28229, 0.37629, 0.56423, 0.91075, 1.5017", \
            "0.18988, 0.23918, 0.29347, 0.37082, 0.43404, 0.51398, 0.65388, 0.94625, 1.5037", \
            "0.30169, 0.38014, 0.46774, 0.59139, 0.68874, 0.80725, 0.9563, 1.169, 1.6182");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01105, 0.01119, 0.01127, 0.01133, 0.01135, 0.01136, 0.01136, 0.01135, 0.01132", \
            "0.01075, 0.01089, 0.01101, 0.01113, 0.01117, 0.01121, 0.01123, 0.01122, 0.0112", \
            "0.01062, 0.01074, 0.01086, 0.011, 0.01106, 0.01111, 0.01115, 0.01115, 0.01113", \
            "0.0105, 0.0106, 0.0107, 0.01084, 0.01092, 0.01099, 0.01104, 0.01107, 0.01106", \
            "0.0104, 0.01048, 0.01056, 0.01067, 0.01076, 0.01085, 0.01092, 0.01096, 0.01097", \
            "0.01039, 0.01042, 0.01047, 0.01054, 0.01061, 0.01069, 0.01077, 0.01084, 0.01088", \
            "0.01087, 0.01072, 0.01064, 0.0106, 0.01061, 0.01063, 0.01068, 0.01074, 0.01078", \
            "0.01333, 0.01263, 0.01207, 0.01157, 0.01132, 0.01112, 0.01098, 0.0109, 0.01085");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003136, 0.003171, 0.003204, 0.00325, 0.003285, 0.003325, 0.00337, 0.003421, 0.003478", \
            "0.003037, 0.003119, 0.003187, 0.003259, 0.003304, 0.003352, 0.003402, 0.003455, 0.003514", \
            "0.002981, 0.00308, 0.003172, 0.003266, 0.003322, 0.003377, 0.003432, 0.003489, 0.00355", \
            "0.00296, 0.003047, 0.003147, 0.003264, 0.003334, 0.0034, 0.003464, 0.003526, 0.00359", \
            "0.003107, 0.003123, 0.003179, 0.003281, 0.003354, 0.003427, 0.003495, 0.003562, 0.003629", \
            "0.003684, 0.00357, 0.003491, 0.003464, 0.003483, 0.003522, 0.003572, 0.003625, 0.003683", \
            "0.005209, 0.004903, 0.004582, 0.004237, 0.004064, 0.003942, 0.00387, 0.00384, 0.003837", \
            "0.00873, 0.008174, 0.007496, 0.006583, 0.005985, 0.005433, 0.004972, 0.004626, 0.004389");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.086697, 0.13672, 0.22022, 0.40501, 0.61958, 0.97421, 1.5678, 2.5571, 4.2057", \
            "0.099651, 0.14963, 0.2336, 0.41903, 0.63394, 0.98881, 1.5826, 2.5719, 4.2207", \
            "0.11314, 0.16286, 0.24679, 0.43243, 0.64754, 1.0026, 1.5965, 2.586, 4.2348", \
            "0.13658, 0.188, 0.27172, 0.45736, 0.67266, 1.0279, 1.6221, 2.6117, 4.2606", \
            "0.16748, 0.23256, 0.3212, 0.50676, 0.72217, 1.0776, 1.672, 2.6619, 4.311", \
            "0.20459, 0.29434, 0.4076, 0.60616, 0.82172, 1.1773, 1.7719, 2.762, 4.4114", \
            "0.24588, 0.37228, 0.52815, 0.78238, 1.0206, 1.3777, 1.9724, 2.9626, 4.6121", \
            "0.30681, 0.4755, 0.68774, 1.0331, 1.3424, 1.7648, 2.3758, 3.3662, 5.0154");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.059593, 0.12518, 0.23727, 0.48722, 0.77808, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.059657, 0.1252, 0.23729, 0.48723, 0.77809, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.060091, 0.12523, 0.23731, 0.48726, 0.7781, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.069043, 0.12806, 0.23734, 0.48726, 0.77812, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.092252, 0.14871, 0.24682, 0.48734, 0.77821, 1.2592, 2.0644, 3.4066, 5.6435", \
            "0.13551, 0.19939, 0.29363, 0.50777, 0.78256, 1.2593, 2.0645, 3.4068, 5.6437", \
            "0.2127, 0.28953, 0.39696, 0.60297, 0.84296, 1.2813, 2.0648, 3.407, 5.6437", \
            "0.33189, 0.43102, 0.56832, 0.81091, 1.0539, 1.4369, 2.1418, 3.4178, 5.6446");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.030282, 0.044436, 0.067297, 0.11711, 0.17462, 0.26944, 0.42795, 0.69195, 1.1318", \
            "0.048035, 0.062194, 0.085226, 0.1352, 0.19278, 0.28764, 0.44618, 0.7102, 1.15", \
            "0.063313, 0.080301, 0.10332, 0.15334, 0.21096, 0.30585, 0.46442, 0.72845, 1.1683", \
            "0.086006, 0.11052, 0.13932, 0.18954, 0.24717, 0.34208, 0.50067, 0.76472, 1.2046", \
            "0.11814, 0.15458, 0.19766, 0.2623, 0.32033, 0.41505, 0.57355, 0.83753, 1.2774", \
            "0.16084, 0.21527, 0.28071, 0.37918, 0.46036, 0.56228, 0.72011, 0.98387, 1.4236", \
            "0.21388, 0.2941, 0.39272, 0.54362, 0.66836, 0.82251, 1.0141, 1.2777, 1.7165", \
            "0.27507, 0.39075, 0.5362, 0.76426, 0.95601, 1.1943, 1.4888, 1.8492, 2.3057");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019395, 0.036781, 0.066405, 0.13252, 0.20944, 0.3366, 0.54944, 0.90407, 1.495", \
            "0.02171, 0.037202, 0.066436, 0.13254, 0.20947, 0.33662, 0.54945, 0.90408, 1.495", \
            "0.029724, 0.04202, 0.067768, 0.13256, 0.20947, 0.33663, 0.54947, 0.90409, 1.495", \
            "0.044925, 0.059129, 0.078954, 0.13509, 0.20956, 0.33665, 0.54951, 0.90411, 1.4951", \
            "0.071123, 0.09189, 0.11544, 0.15822, 0.22054, 0.33802, 0.54966, 0.90418, 1.4951", \
            "0.11425, 0.14672, 0.1819, 0.23342, 0.27971, 0.37246, 0.55882, 0.90446, 1.4954", \
            "0.18301, 0.23506, 0.29084, 0.36891, 0.43219, 0.51236, 0.65015, 0.94089, 1.4975", \
            "0.2924, 0.37502, 0.46484, 0.58965, 0.68719, 0.80557, 0.95449, 1.166, 1.6131");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00817, 0.008316, 0.008397, 0.00845, 0.00847, 0.008482, 0.008484, 0.008473, 0.008441", \
            "0.007972, 0.008115, 0.00824, 0.008351, 0.008399, 0.008434, 0.008452, 0.00845, 0.008425", \
            "0.007896, 0.008017, 0.008139, 0.008271, 0.008338, 0.008389, 0.008419, 0.008427, 0.008408", \
            "0.007825, 0.007918, 0.008022, 0.008157, 0.008242, 0.008313, 0.008363, 0.008387, 0.008378", \
            "0.007779, 0.007843, 0.007917, 0.008029, 0.008114, 0.008202, 0.008275, 0.008322, 0.008331", \
            "0.0079, 0.007884, 0.007902, 0.007956, 0.008013, 0.008087, 0.008167, 0.008232, 0.008264", \
            "0.00878, 0.008493, 0.008309, 0.008178, 0.008132, 0.00812, 0.008139, 0.008178, 0.008208", \
            "0.01175, 0.01092, 0.01021, 0.009512, 0.00914, 0.008833, 0.0086, 0.008444, 0.008348");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002326, 0.002409, 0.002458, 0.002499, 0.002523, 0.002547, 0.002572, 0.002601, 0.002633", \
            "0.002241, 0.002421, 0.002548, 0.002649, 0.002697, 0.002738, 0.002774, 0.002809, 0.002846", \
            "0.002164, 0.002357, 0.002522, 0.002666, 0.002734, 0.00279, 0.002836, 0.002878, 0.002918", \
            "0.002127, 0.002279, 0.002453, 0.002638, 0.002733, 0.002811, 0.002873, 0.002926, 0.002973", \
            "0.002285, 0.002322, 0.002426, 0.002597, 0.002709, 0.002807, 0.002887, 0.002953, 0.003009", \
            "0.002899, 0.002766, 0.002693, 0.002709, 0.002767, 0.002843, 0.00292, 0.002986, 0.003044", \
            "0.004457, 0.004108, 0.003762, 0.003418, 0.003268, 0.003182, 0.003148, 0.003147, 0.003159", \
            "0.007946, 0.00734, 0.006626, 0.005694, 0.005102, 0.004575, 0.004153, 0.00385, 0.003647");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.061043, 0.11251, 0.19677, 0.38202, 0.59676, 0.95149, 1.5452, 2.5345, 4.1831", \
            "0.071289, 0.12206, 0.20693, 0.3932, 0.60848, 0.9636, 1.5576, 2.547, 4.1958", \
            "0.084889, 0.13431, 0.21887, 0.40535, 0.62092, 0.97633, 1.5705, 2.5601, 4.209", \
            "0.10632, 0.16101, 0.24454, 0.43062, 0.64633, 1.002, 1.5965, 2.5864, 4.2354", \
            "0.13482, 0.20883, 0.29922, 0.48375, 0.699, 1.0545, 1.6492, 2.6393, 4.2886", \
            "0.17208, 0.27263, 0.39546, 0.5945, 0.80806, 1.1624, 1.7563, 2.7462, 4.3956", \
            "0.22122, 0.35515, 0.52302, 0.79298, 1.0321, 1.3836, 1.9748, 2.9628, 4.611", \
            "0.28684, 0.46311, 0.68753, 1.0575, 1.3868, 1.821, 2.4215, 3.4036, 5.0475");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.059224, 0.12516, 0.23727, 0.48722, 0.77808, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.058096, 0.12507, 0.23729, 0.48723, 0.77809, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.063463, 0.12444, 0.23728, 0.48724, 0.77811, 1.2591, 2.0644, 3.4066, 5.6435", \
            "0.081755, 0.13253, 0.23704, 0.48729, 0.77812, 1.2591, 2.0644, 3.4066, 5.6436", \
            "0.1068, 0.16525, 0.25342, 0.48727, 0.77819, 1.2592, 2.0644, 3.4066, 5.6435", \
            "0.14843, 0.22361, 0.31863, 0.51698, 0.78359, 1.2592, 2.0647, 3.4067, 5.6436", \
            "0.21383, 0.31374, 0.43766, 0.64301, 0.86705, 1.288, 2.0645, 3.407, 5.6437", \
            "0.32148, 0.45229, 0.61893, 0.89039, 1.136, 1.4957, 2.1658, 3.4176, 5.6444");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024955, 0.038855, 0.061322, 0.11069, 0.16794, 0.26254, 0.42088, 0.68473, 1.1245", \
            "0.041615, 0.056624, 0.079337, 0.12898, 0.18635, 0.28102, 0.43941, 0.7033, 1.1431", \
            "0.053575, 0.074006, 0.097428, 0.14712, 0.20457, 0.29929, 0.45772, 0.72163, 1.1614", \
            "0.070613, 0.10049, 0.13252, 0.18327, 0.24075, 0.33553, 0.49399, 0.75793, 1.1977", \
            "0.093497, 0.13823, 0.18659, 0.2552, 0.31384, 0.40843, 0.56682, 0.83075, 1.2705", \
            "0.12204, 0.18879, 0.26248, 0.36758, 0.45172, 0.5555, 0.71337, 0.97705, 1.4166", \
            "0.15439, 0.25228, 0.36317, 0.52456, 0.65434, 0.81227, 1.0068, 1.2708, 1.7095", \
            "0.18538, 0.32582, 0.48912, 0.73308, 0.93278, 1.1773, 1.4767, 1.8404, 2.2986");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013514, 0.03075, 0.06028, 0.12625, 0.20304, 0.33006, 0.54273, 0.89719, 1.4879", \
            "0.018825, 0.031927, 0.060299, 0.12626, 0.20306, 0.33007, 0.54274, 0.8972, 1.488", \
            "0.027463, 0.038536, 0.062398, 0.12627, 0.2031, 0.33009, 0.54277, 0.89721, 1.488", \
            "0.042403, 0.057062, 0.075416, 0.12943, 0.20311, 0.33013, 0.54278, 0.89723, 1.488", \
            "0.067877, 0.089639, 0.11345, 0.15451, 0.21512, 0.33166, 0.54288, 0.89736, 1.488", \
            "0.10959, 0.14389, 0.17966, 0.23126, 0.27674, 0.36786, 0.5525, 0.89751, 1.4882", \
            "0.17722, 0.23146, 0.28822, 0.36666, 0.43001, 0.51027, 0.64551, 0.93462, 1.4905", \
            "0.28872, 0.37258, 0.46275, 0.58754, 0.68502, 0.80345, 0.95231, 1.1623, 1.6071");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007598, 0.007868, 0.008014, 0.008105, 0.008139, 0.00816, 0.008168, 0.00816, 0.00813", \
            "0.007343, 0.007568, 0.007773, 0.007956, 0.008037, 0.008093, 0.008126, 0.008134, 0.008115", \
            "0.007299, 0.007455, 0.007639, 0.007846, 0.007955, 0.008036, 0.008089, 0.008111, 0.008101", \
            "0.007345, 0.007407, 0.007523, 0.007709, 0.007835, 0.007944, 0.008024, 0.008069, 0.008075", \
            "0.007583, 0.007527, 0.007531, 0.007618, 0.007716, 0.007829, 0.007931, 0.008003, 0.008031", \
            "0.008238, 0.008013, 0.007855, 0.007751, 0.007742, 0.007783, 0.007859, 0.007932, 0.007977", \
            "0.009809, 0.009306, 0.008892, 0.008471, 0.00825, 0.008088, 0.008002, 0.00798, 0.007982", \
            "0.01337, 0.0124, 0.01153, 0.01057, 0.009974, 0.009412, 0.008931, 0.00857, 0.00833");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.0008246, -0.0004804, -0.0003324, -0.0002528, -0.0002252, -0.0002068, -0.0001935, -0.0001819, -0.0001694", \
            "-0.001094, -0.0007015, -0.0004357, -0.0002543, -0.0001852, -0.0001391, -0.0001078, -8.501e-5, -6.567e-5", \
            "-0.001193, -0.0008524, -0.0005549, -0.0003161, -0.0002167, -0.0001483, -0.0001018, -6.92e-5, -4.367e-5", \
            "-0.001214, -0.0009957, -0.0007207, -0.0004332, -0.0002951, -0.000194, -0.0001231, -7.41e-5, -3.786e-5", \
            "-0.001008, -0.0009809, -0.0008307, -0.0005727, -0.0004095, -0.0002742, -0.0001735, -0.0001017, -4.986e-5", \
            "-0.0003108, -0.0005259, -0.0006146, -0.0005572, -0.0004524, -0.0003301, -0.0002172, -0.0001317, -6.736e-5", \
            "0.001392, 0.0008718, 0.0004403, 7.562e-5, -5.212e-5, -9.772e-5, -8.695e-5, -5.098e-5, -1.604e-5", \
            "0.005146, 0.004243, 0.003334, 0.002293, 0.001687, 0.00118, 0.0008006, 0.0005457, 0.0003856");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00607304;
      rise_capacitance : 0.00603738;
      fall_capacitance : 0.00607304;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002516, -0.00274, -0.002809, -0.002867, -0.002915, -0.002953, -0.002984");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002624, 0.00279, 0.002848, 0.002901, 0.002945, 0.002983, 0.003016");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00610955;
      rise_capacitance : 0.00607783;
      fall_capacitance : 0.00610955;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002531, -0.002829, -0.002896, -0.002947, -0.002986, -0.003016, -0.00304");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003003, 0.003019, 0.003031, 0.003047, 0.003064, 0.003081, 0.003099");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633588;
      rise_capacitance : 0.0063356;
      fall_capacitance : 0.00633588;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006777, -0.0006776, -0.0006775, -0.0006773, -0.0006769, -0.0006761, -0.0006745");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0006901, 0.0006902, 0.0006903, 0.0006905, 0.000691, 0.0006919, 0.0006936");
        }
      }
    }
  }
}
