/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 847.613;
    leakage_power () {
      when : "!A&!B&!X";
      value : 667.584;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 680.067;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 821.649;
    }
    leakage_power () {
      when : "A&B&!X";
      value : 1221.15;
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
      function : "(!A&B)|(A&!B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10801, 0.13768, 0.19418, 0.31685, 0.45833, 0.69164, 1.0818, 1.7318, 2.8149", \
            "0.12541, 0.15491, 0.21131, 0.33407, 0.47564, 0.70901, 1.0992, 1.7492, 2.8324", \
            "0.1431, 0.17241, 0.22869, 0.35154, 0.4932, 0.72668, 1.117, 1.7671, 2.8502", \
            "0.17718, 0.20619, 0.26231, 0.3852, 0.52695, 0.76065, 1.1511, 1.8013, 2.8845", \
            "0.2336, 0.26222, 0.31781, 0.44052, 0.58229, 0.81616, 1.2071, 1.8574, 2.9408", \
            "0.31619, 0.34579, 0.40083, 0.52258, 0.66416, 0.89777, 1.2888, 1.9391, 3.0227", \
            "0.43011, 0.46386, 0.51951, 0.68094, 0.85641, 1.1043, 1.4964, 2.1476, 3.2314", \
            "0.58305, 0.6249, 0.68622, 0.91183, 1.1512, 1.4722, 1.9187, 2.5771, 3.6622");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060378, 0.098362, 0.17354, 0.34062, 0.53476, 0.8556, 1.3925, 2.2872, 3.7779", \
            "0.060397, 0.098367, 0.17355, 0.34063, 0.53478, 0.85561, 1.3925, 2.2872, 3.778", \
            "0.060502, 0.098395, 0.17355, 0.34065, 0.5348, 0.85562, 1.3926, 2.2872, 3.778", \
            "0.06539, 0.10075, 0.1737, 0.34064, 0.53482, 0.85565, 1.3926, 2.2872, 3.778", \
            "0.084478, 0.11875, 0.18456, 0.34232, 0.5348, 0.85567, 1.3927, 2.2872, 3.778", \
            "0.12369, 0.1629, 0.23035, 0.37062, 0.54734, 0.85674, 1.3926, 2.2874, 3.7781", \
            "0.19833, 0.24689, 0.32557, 0.47188, 0.62748, 0.90334, 1.4046, 2.2873, 3.7782", \
            "0.32462, 0.3897, 0.49201, 0.66799, 0.84028, 1.0997, 1.5351, 2.3401, 3.7806");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1342, 0.15193, 0.17952, 0.23216, 0.32994, 0.50472, 0.79673, 1.2829, 2.0927", \
            "0.15043, 0.16817, 0.19584, 0.24852, 0.34702, 0.52184, 0.81389, 1.3001, 2.1099", \
            "0.16532, 0.18299, 0.2107, 0.26345, 0.36282, 0.53769, 0.82977, 1.316, 2.1258", \
            "0.19272, 0.21036, 0.23817, 0.29111, 0.39334, 0.56831, 0.86045, 1.3467, 2.1566", \
            "0.23877, 0.25755, 0.28655, 0.34766, 0.45422, 0.62939, 0.92163, 1.408, 2.218", \
            "0.30197, 0.32316, 0.35466, 0.46483, 0.57588, 0.75148, 1.0441, 1.5306, 2.3406", \
            "0.37845, 0.40437, 0.48676, 0.64896, 0.79423, 0.99308, 1.2884, 1.7755, 2.5859", \
            "0.4645, 0.52794, 0.67508, 0.91351, 1.1211, 1.3919, 1.7561, 2.2642, 3.0759");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047943, 0.075006, 0.12885, 0.24885, 0.38838, 0.61898, 1.0049, 1.6477, 2.7187", \
            "0.047863, 0.075002, 0.12887, 0.24888, 0.3884, 0.619, 1.0049, 1.6477, 2.7187", \
            "0.04832, 0.074907, 0.12887, 0.24887, 0.38842, 0.619, 1.0049, 1.6477, 2.7187", \
            "0.055867, 0.079631, 0.13009, 0.24888, 0.38847, 0.61901, 1.0049, 1.6477, 2.7187", \
            "0.077074, 0.10119, 0.14533, 0.2535, 0.38867, 0.61902, 1.005, 1.6477, 2.7187", \
            "0.11837, 0.14736, 0.19546, 0.29011, 0.40933, 0.62399, 1.0049, 1.648, 2.7189", \
            "0.19156, 0.23084, 0.29125, 0.39701, 0.50496, 0.6865, 1.0295, 1.649, 2.7189", \
            "0.30777, 0.36655, 0.45341, 0.59166, 0.71845, 0.90201, 1.1912, 1.7326, 2.7337");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009385, 0.009406, 0.009423, 0.00944, 0.009451, 0.009461, 0.009455, 0.00939, 0.009194", \
            "0.009297, 0.009333, 0.00937, 0.009404, 0.009423, 0.009438, 0.009436, 0.009375, 0.009182", \
            "0.009257, 0.009294, 0.009337, 0.009381, 0.009406, 0.009426, 0.009428, 0.009371, 0.009181", \
            "0.009219, 0.009251, 0.009295, 0.009349, 0.009381, 0.009409, 0.009418, 0.009366, 0.009182", \
            "0.009191, 0.009216, 0.009253, 0.009308, 0.009346, 0.009382, 0.009401, 0.00936, 0.009188", \
            "0.009213, 0.009223, 0.009243, 0.009281, 0.009314, 0.009353, 0.009381, 0.009356, 0.009204", \
            "0.00948, 0.009436, 0.009396, 0.00937, 0.009368, 0.009378, 0.009394, 0.009377, 0.009249", \
            "0.01062, 0.01043, 0.01021, 0.009956, 0.009818, 0.009706, 0.009621, 0.009546, 0.009409");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01001, 0.01015, 0.01024, 0.01025, 0.01023, 0.01022, 0.0102, 0.01019, 0.01019", \
            "0.009922, 0.01006, 0.01016, 0.01018, 0.01017, 0.01015, 0.01013, 0.01012, 0.01011", \
            "0.009881, 0.01002, 0.01012, 0.01015, 0.01014, 0.01013, 0.01011, 0.0101, 0.01009", \
            "0.009822, 0.009948, 0.01007, 0.01013, 0.01014, 0.01013, 0.01012, 0.0101, 0.0101", \
            "0.009784, 0.009893, 0.01002, 0.01012, 0.01015, 0.01016, 0.01015, 0.01014, 0.01014", \
            "0.009808, 0.009882, 0.01, 0.01013, 0.01018, 0.01021, 0.01023, 0.01023, 0.01022", \
            "0.01011, 0.01013, 0.01021, 0.01033, 0.0104, 0.01046, 0.0105, 0.01051, 0.01052", \
            "0.01126, 0.0112, 0.01121, 0.01128, 0.01135, 0.01142, 0.01148, 0.01152, 0.01154");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087648, 0.11615, 0.17149, 0.2934, 0.43464, 0.66783, 1.058, 1.7079, 2.791", \
            "0.10385, 0.13261, 0.18825, 0.3104, 0.45175, 0.68503, 1.0752, 1.7252, 2.8083", \
            "0.11901, 0.14782, 0.20358, 0.32589, 0.46733, 0.70068, 1.0909, 1.7409, 2.824", \
            "0.14645, 0.17562, 0.23151, 0.35403, 0.4956, 0.72906, 1.1194, 1.7695, 2.8526", \
            "0.18763, 0.22391, 0.28497, 0.40804, 0.54983, 0.78352, 1.174, 1.8242, 2.9075", \
            "0.24209, 0.2922, 0.37208, 0.51346, 0.65684, 0.89099, 1.2819, 1.9323, 3.0157", \
            "0.30331, 0.37746, 0.49163, 0.68094, 0.85641, 1.1043, 1.4964, 2.1476, 3.2314", \
            "0.36898, 0.47628, 0.64199, 0.91183, 1.1512, 1.4722, 1.9187, 2.5771, 3.6622");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060378, 0.098362, 0.17354, 0.34062, 0.53476, 0.8556, 1.3925, 2.2872, 3.7779", \
            "0.060397, 0.098367, 0.17355, 0.34063, 0.53478, 0.85561, 1.3925, 2.2872, 3.778", \
            "0.060502, 0.098395, 0.17355, 0.34065, 0.5348, 0.85562, 1.3926, 2.2872, 3.778", \
            "0.06539, 0.10075, 0.1737, 0.34064, 0.53482, 0.85565, 1.3926, 2.2872, 3.778", \
            "0.084478, 0.11875, 0.18456, 0.34232, 0.5348, 0.85567, 1.3927, 2.2872, 3.778", \
            "0.12369, 0.1629, 0.23035, 0.37062, 0.54734, 0.85674, 1.3926, 2.2874, 3.7781", \
            "0.19833, 0.24689, 0.32557, 0.47188, 0.62748, 0.90334, 1.4046, 2.2873, 3.7782", \
            "0.32462, 0.3897, 0.49201, 0.66799, 0.84028, 1.0997, 1.5351, 2.3401, 3.7806");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.067005, 0.089286, 0.13169, 0.22381, 0.32994, 0.50472, 0.79673, 1.2829, 2.0927", \
            "0.083412, 0.10592, 0.14854, 0.24082, 0.34702, 0.52184, 0.81389, 1.3001, 2.1099", \
            "0.098811, 0.12138, 0.16414, 0.25655, 0.36282, 0.53769, 0.82977, 1.316, 2.1258", \
            "0.12765, 0.15145, 0.19435, 0.28699, 0.39334, 0.56831, 0.86045, 1.3467, 2.1566", \
            "0.17276, 0.20357, 0.25353, 0.34766, 0.45422, 0.62939, 0.92163, 1.408, 2.218", \
            "0.23684, 0.28082, 0.34904, 0.46483, 0.57588, 0.75148, 1.0441, 1.5306, 2.3406", \
            "0.32113, 0.38657, 0.48676, 0.64896, 0.79423, 0.99308, 1.2884, 1.7755, 2.5859", \
            "0.43343, 0.52794, 0.67508, 0.91351, 1.1211, 1.3919, 1.7561, 2.2642, 3.0759");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047943, 0.075006, 0.12885, 0.24885, 0.38838, 0.61898, 1.0049, 1.6477, 2.7187", \
            "0.047863, 0.075002, 0.12887, 0.24888, 0.3884, 0.619, 1.0049, 1.6477, 2.7187", \
            "0.04832, 0.074907, 0.12887, 0.24887, 0.38842, 0.619, 1.0049, 1.6477, 2.7187", \
            "0.055867, 0.079631, 0.13009, 0.24888, 0.38847, 0.61901, 1.0049, 1.6477, 2.7187", \
            "0.077074, 0.10119, 0.14533, 0.2535, 0.38867, 0.61902, 1.005, 1.6477, 2.7187", \
            "0.11837, 0.14736, 0.19546, 0.29011, 0.40933, 0.62399, 1.0049, 1.648, 2.7189", \
            "0.19156, 0.23084, 0.29125, 0.39701, 0.50496, 0.6865, 1.0295, 1.649, 2.7189", \
            "0.30777, 0.36655, 0.45341, 0.59166, 0.71845, 0.90201, 1.1912, 1.7326, 2.7337");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009385, 0.009406, 0.009423, 0.00944, 0.009451, 0.009461, 0.009455, 0.00939, 0.009194", \
            "0.009297, 0.009333, 0.00937, 0.009404, 0.009423, 0.009438, 0.009436, 0.009375, 0.009182", \
            "0.009257, 0.009294, 0.009337, 0.009381, 0.009406, 0.009426, 0.009428, 0.009371, 0.009181", \
            "0.009219, 0.009251, 0.009295, 0.009349, 0.009381, 0.009409, 0.009418, 0.009366, 0.009182", \
            "0.009191, 0.009216, 0.009253, 0.009308, 0.009346, 0.009382, 0.009401, 0.00936, 0.009188", \
            "0.009213, 0.009223, 0.009243, 0.009281, 0.009314, 0.009353, 0.009381, 0.009356, 0.009204", \
            "0.00948, 0.009436, 0.009396, 0.00937, 0.009368, 0.009378, 0.009394, 0.009377, 0.009249", \
            "0.01062, 0.01043, 0.01021, 0.009956, 0.009818, 0.009706, 0.009621, 0.009546, 0.009409");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0008588, -0.0008432, -0.0008281, -0.0008092, -0.0007942, -0.0007756, -0.0007531, -0.0007265, -0.0006961", \
            "-0.001049, -0.001014, -0.0009794, -0.0009459, -0.0009254, -0.0009034, -0.000879, -0.0008517, -0.0008209", \
            "-0.001133, -0.001091, -0.001045, -0.0009998, -0.0009735, -0.0009477, -0.0009209, -0.0008921, -0.0008606", \
            "-0.001217, -0.001176, -0.001122, -0.001062, -0.001026, -0.0009935, -0.0009616, -0.0009298, -0.0008965", \
            "-0.001273, -0.001243, -0.001196, -0.001129, -0.001085, -0.001043, -0.001003, -0.0009661, -0.0009293", \
            "-0.001227, -0.001222, -0.001205, -0.001163, -0.001126, -0.001083, -0.001039, -0.0009972, -0.000957", \
            "-0.0008441, -0.0009013, -0.0009634, -0.001016, -0.001031, -0.001031, -0.001015, -0.0009898, -0.0009588", \
            "0.0004412, 0.0002613, 2.095e-5, -0.0002702, -0.000445, -0.000596, -0.0007122, -0.0007893, -0.0008318");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10801, 0.13768, 0.19418, 0.31685, 0.45833, 0.69164, 1.0818, 1.7318, 2.8149", \
            "0.12541, 0.15491, 0.21131, 0.33407, 0.47564, 0.70901, 1.0992, 1.7492, 2.8324", \
            "0.1431, 0.17241, 0.22869, 0.35154, 0.4932, 0.72668, 1.117, 1.7671, 2.8502", \
            "0.17718, 0.20619, 0.26231, 0.3852, 0.52695, 0.76065, 1.1511, 1.8013, 2.8845", \
            "0.2336, 0.26222, 0.31781, 0.44052, 0.58229, 0.81616, 1.2071, 1.8574, 2.9408", \
            "0.31619, 0.34579, 0.40083, 0.52258, 0.66416, 0.89777, 1.2888, 1.9391, 3.0227", \
            "0.43011, 0.46386, 0.51951, 0.64036, 0.78129, 1.0142, 1.4047, 2.0554, 3.1383", \
            "0.58305, 0.6249, 0.68622, 0.80628, 0.94626, 1.1787, 1.5684, 2.2181, 3.3013");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049219, 0.086408, 0.16102, 0.32752, 0.52128, 0.8417, 1.3782, 2.2724, 3.7628", \
            "0.04923, 0.086422, 0.16103, 0.32753, 0.52129, 0.84172, 1.3782, 2.2724, 3.7628", \
            "0.049256, 0.086429, 0.16104, 0.32755, 0.52132, 0.84173, 1.3782, 2.2724, 3.7628", \
            "0.049531, 0.086498, 0.16105, 0.32755, 0.52133, 0.84175, 1.3783, 2.2725, 3.7628", \
            "0.052337, 0.087438, 0.1612, 0.32763, 0.52137, 0.84177, 1.3784, 2.2725, 3.7628", \
            "0.061241, 0.092435, 0.16276, 0.32787, 0.52143, 0.84189, 1.3784, 2.2727, 3.763", \
            "0.078583, 0.10591, 0.16941, 0.33, 0.5223, 0.84224, 1.3785, 2.2728, 3.7632", \
            "0.10545, 0.13288, 0.18762, 0.33675, 0.52615, 0.84455, 1.3796, 2.2731, 3.7631");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1342, 0.15193, 0.17952, 0.23216, 0.29026, 0.3852, 0.54367, 0.80757, 1.2473", \
            "0.15043, 0.16817, 0.19584, 0.24852, 0.30665, 0.40159, 0.56007, 0.82399, 1.2637", \
            "0.16532, 0.18299, 0.2107, 0.26345, 0.32161, 0.41657, 0.57506, 0.83897, 1.2787", \
            "0.19272, 0.21036, 0.23817, 0.29111, 0.34935, 0.44435, 0.60287, 0.86678, 1.3065", \
            "0.23877, 0.25755, 0.28655, 0.34026, 0.39861, 0.4937, 0.65244, 0.91633, 1.3561", \
            "0.30197, 0.32316, 0.35466, 0.41097, 0.47063, 0.56655, 0.72527, 0.98934, 1.4291", \
            "0.37845, 0.40437, 0.44092, 0.50164, 0.56278, 0.65912, 0.81867, 1.0836, 1.5236", \
            "0.4645, 0.4979, 0.54381, 0.61427, 0.67964, 0.77811, 0.93781, 1.2023, 1.643");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035047, 0.049505, 0.077383, 0.14009, 0.21488, 0.34058, 0.55271, 0.907, 1.4977", \
            "0.035054, 0.049509, 0.077395, 0.14012, 0.21491, 0.34063, 0.55278, 0.90709, 1.4978", \
            "0.035087, 0.049559, 0.077406, 0.14016, 0.21493, 0.34066, 0.5528, 0.90712, 1.4978", \
            "0.03535, 0.049761, 0.077513, 0.14013, 0.21494, 0.34072, 0.55282, 0.90715, 1.4978", \
            "0.039673, 0.053626, 0.080299, 0.1414, 0.21553, 0.3409, 0.55301, 0.90722, 1.4979", \
            "0.048788, 0.062388, 0.088149, 0.14758, 0.22029, 0.34358, 0.55414, 0.9075, 1.4982", \
            "0.066516, 0.080261, 0.10433, 0.15909, 0.22805, 0.3489, 0.55827, 0.91045, 1.5001", \
            "0.095309, 0.11124, 0.13547, 0.18498, 0.24743, 0.36124, 0.56484, 0.91483, 1.5039");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002549, 0.002673, 0.002795, 0.002887, 0.002925, 0.002949, 0.002949, 0.002884, 0.002682", \
            "0.00242, 0.002533, 0.002648, 0.002749, 0.002792, 0.002821, 0.002824, 0.002761, 0.002563", \
            "0.002339, 0.002438, 0.002547, 0.002654, 0.002706, 0.002744, 0.002753, 0.002695, 0.0025", \
            "0.002254, 0.002338, 0.002438, 0.002551, 0.002614, 0.002665, 0.002686, 0.002637, 0.00245", \
            "0.002251, 0.002315, 0.002401, 0.00251, 0.00258, 0.002642, 0.002681, 0.002647, 0.002474", \
            "0.002446, 0.002484, 0.002548, 0.002643, 0.002712, 0.00278, 0.002833, 0.002828, 0.002684", \
            "0.003054, 0.00306, 0.003092, 0.003161, 0.00322, 0.003287, 0.003349, 0.003372, 0.003277", \
            "0.004516, 0.004475, 0.004463, 0.004489, 0.004528, 0.004582, 0.004644, 0.004694, 0.004663");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01001, 0.01015, 0.01024, 0.01025, 0.01023, 0.01022, 0.0102, 0.01019, 0.01019", \
            "0.009922, 0.01006, 0.01016, 0.01018, 0.01017, 0.01015, 0.01013, 0.01012, 0.01011", \
            "0.009881, 0.01002, 0.01012, 0.01015, 0.01014, 0.01013, 0.01011, 0.0101, 0.01009", \
            "0.009822, 0.009948, 0.01007, 0.01013, 0.01014, 0.01013, 0.01012, 0.0101, 0.0101", \
            "0.009784, 0.009893, 0.01002, 0.01012, 0.01015, 0.01016, 0.01015, 0.01014, 0.01014", \
            "0.009808, 0.009882, 0.01, 0.01013, 0.01018, 0.01021, 0.01023, 0.01023, 0.01022", \
            "0.01011, 0.01013, 0.01021, 0.01033, 0.0104, 0.01046, 0.0105, 0.01051, 0.01052", \
            "0.01126, 0.0112, 0.01121, 0.01128, 0.01135, 0.01142, 0.01148, 0.01152, 0.01154");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11289, 0.1408, 0.19413, 0.31257, 0.45161, 0.68294, 1.0717, 1.7206, 2.803", \
            "0.12878, 0.15679, 0.21085, 0.33024, 0.46957, 0.70091, 1.0895, 1.7383, 2.8206", \
            "0.1445, 0.17275, 0.22737, 0.34753, 0.48723, 0.71877, 1.1074, 1.7561, 2.8383", \
            "0.1741, 0.20251, 0.25764, 0.37864, 0.51879, 0.75072, 1.1395, 1.7882, 2.8703", \
            "0.22189, 0.25026, 0.30534, 0.42689, 0.56749, 0.79985, 1.1892, 1.8379, 2.92", \
            "0.29184, 0.32121, 0.37629, 0.49758, 0.64156, 0.87624, 1.2677, 1.9186, 3.0023", \
            "0.3877, 0.42142, 0.47727, 0.65848, 0.83775, 1.0884, 1.4812, 2.133, 3.2173", \
            "0.515, 0.55766, 0.62051, 0.87926, 1.1252, 1.4512, 1.9014, 2.5614, 3.6472");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060396, 0.098364, 0.17354, 0.34062, 0.53476, 0.8556, 1.3925, 2.2872, 3.7779", \
            "0.060425, 0.098372, 0.17354, 0.34063, 0.53478, 0.85561, 1.3925, 2.2872, 3.778", \
            "0.060478, 0.098375, 0.17355, 0.34065, 0.53481, 0.85562, 1.3926, 2.2872, 3.778", \
            "0.060964, 0.098466, 0.17355, 0.34065, 0.53481, 0.85563, 1.3926, 2.2872, 3.778", \
            "0.075989, 0.11057, 0.17437, 0.34052, 0.53482, 0.85563, 1.3926, 2.2872, 3.778", \
            "0.11544, 0.15508, 0.22261, 0.36056, 0.53547, 0.85461, 1.3926, 2.2872, 3.7781", \
            "0.19119, 0.23976, 0.31852, 0.46433, 0.61862, 0.89193, 1.3915, 2.2865, 3.7781", \
            "0.32455, 0.38562, 0.48597, 0.66108, 0.83285, 1.0916, 1.5243, 2.3271, 3.7751");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12192, 0.13952, 0.16664, 0.21872, 0.32204, 0.49683, 0.78886, 1.275, 2.0849", \
            "0.13463, 0.15214, 0.1794, 0.23161, 0.33728, 0.51217, 0.80426, 1.2905, 2.1004", \
            "0.14916, 0.16655, 0.19391, 0.24658, 0.35295, 0.52791, 0.82005, 1.3063, 2.1162", \
            "0.17849, 0.19593, 0.22352, 0.27792, 0.38434, 0.55936, 0.85157, 1.3379, 2.1478", \
            "0.22558, 0.24432, 0.27341, 0.34181, 0.44803, 0.623, 0.91509, 1.4014, 2.2113", \
            "0.28879, 0.30994, 0.3439, 0.46723, 0.57753, 0.75173, 1.0435, 1.5293, 2.339", \
            "0.3668, 0.39273, 0.47526, 0.65355, 0.80921, 1.0114, 1.3023, 1.7869, 2.5956", \
            "0.458, 0.4948, 0.64998, 0.90689, 1.1334, 1.4264, 1.8059, 2.3072, 3.1124");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047992, 0.075022, 0.12885, 0.24885, 0.38839, 0.61898, 1.0049, 1.6477, 2.7187", \
            "0.047472, 0.074988, 0.12888, 0.24887, 0.3884, 0.61899, 1.0049, 1.6477, 2.7187", \
            "0.050342, 0.07533, 0.12887, 0.24888, 0.38844, 0.619, 1.0049, 1.6477, 2.7187", \
            "0.065002, 0.085103, 0.13181, 0.2489, 0.38843, 0.61908, 1.0049, 1.6477, 2.7187", \
            "0.094287, 0.11819, 0.15668, 0.25666, 0.38884, 0.61908, 1.005, 1.6477, 2.7187", \
            "0.14262, 0.17654, 0.226, 0.31035, 0.41935, 0.62602, 1.0049, 1.648, 2.7189", \
            "0.21813, 0.26889, 0.34101, 0.45223, 0.5511, 0.7136, 1.0384, 1.6488, 2.7189", \
            "0.33513, 0.41137, 0.52001, 0.68405, 0.82199, 1.0011, 1.2584, 1.7617, 2.736");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007022, 0.007114, 0.007176, 0.007218, 0.007238, 0.007251, 0.007246, 0.00718, 0.00698", \
            "0.006891, 0.006992, 0.007093, 0.007176, 0.007215, 0.007241, 0.007246, 0.007186, 0.006991", \
            "0.006837, 0.006924, 0.007029, 0.007133, 0.007185, 0.007223, 0.007235, 0.007183, 0.006992", \
            "0.006791, 0.006855, 0.006948, 0.007064, 0.007132, 0.007187, 0.007214, 0.007172, 0.006992", \
            "0.006763, 0.006805, 0.006871, 0.006976, 0.007052, 0.007125, 0.007172, 0.00715, 0.006988", \
            "0.006802, 0.006812, 0.006842, 0.006907, 0.006971, 0.007045, 0.00711, 0.007116, 0.006983", \
            "0.007142, 0.00706, 0.007001, 0.006976, 0.006987, 0.00702, 0.00707, 0.007089, 0.006993", \
            "0.008472, 0.008173, 0.007859, 0.007566, 0.007421, 0.007314, 0.007248, 0.007203, 0.007101");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0091, 0.0092, 0.009186, 0.009077, 0.009004, 0.008945, 0.008902, 0.008873, 0.008857", \
            "0.008956, 0.00905, 0.009059, 0.008975, 0.008907, 0.008848, 0.008803, 0.008772, 0.008754", \
            "0.008889, 0.008972, 0.009004, 0.008949, 0.008891, 0.008834, 0.008789, 0.008757, 0.008737", \
            "0.008813, 0.008891, 0.008957, 0.008957, 0.00892, 0.008873, 0.00883, 0.008797, 0.008775", \
            "0.008821, 0.008885, 0.008969, 0.009024, 0.009019, 0.00899, 0.008955, 0.00892, 0.008895", \
            "0.009025, 0.00906, 0.009135, 0.009223, 0.009254, 0.009253, 0.009231, 0.009201, 0.009173", \
            "0.009644, 0.00963, 0.00967, 0.009756, 0.00981, 0.009843, 0.009846, 0.009826, 0.009801", \
            "0.01114, 0.01105, 0.01103, 0.01107, 0.01113, 0.01118, 0.01121, 0.01122, 0.0112");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074804, 0.10378, 0.15922, 0.28101, 0.42215, 0.65525, 1.0453, 1.6952, 2.7783", \
            "0.090148, 0.1194, 0.17545, 0.29785, 0.43928, 0.67258, 1.0628, 1.7128, 2.7959", \
            "0.10479, 0.13397, 0.19019, 0.31292, 0.45455, 0.68802, 1.0783, 1.7284, 2.8116", \
            "0.13017, 0.16092, 0.21728, 0.34036, 0.48225, 0.71599, 1.1065, 1.7567, 2.84", \
            "0.16547, 0.20517, 0.26941, 0.3934, 0.53562, 0.76973, 1.1606, 1.8111, 2.8945", \
            "0.20862, 0.2653, 0.35091, 0.49698, 0.64156, 0.87624, 1.2677, 1.9186, 3.0023", \
            "0.2514, 0.33659, 0.46082, 0.65848, 0.83775, 1.0884, 1.4812, 2.133, 3.2173", \
            "0.29236, 0.41545, 0.596, 0.87926, 1.1252, 1.4512, 1.9014, 2.5614, 3.6472");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048774, 0.086251, 0.16096, 0.32749, 0.52126, 0.84169, 1.3782, 2.2724, 3.7628", \
            "0.048931, 0.086347, 0.16101, 0.32752, 0.52128, 0.84171, 1.3782, 2.2724, 3.7628", \
            "0.049242, 0.086515, 0.16109, 0.32756, 0.52132, 0.84174, 1.3783, 2.2724, 3.7628", \
            "0.056205, 0.090075, 0.16152, 0.32767, 0.52141, 0.8418, 1.3783, 2.2725, 3.7628", \
            "0.075989, 0.11057, 0.17437, 0.33004, 0.52155, 0.84184, 1.3784, 2.2725, 3.7628", \
            "0.11544, 0.15508, 0.22261, 0.36056, 0.53547, 0.84347, 1.3784, 2.2726, 3.7629", \
            "0.19119, 0.23976, 0.31852, 0.46433, 0.61862, 0.89193, 1.3915, 2.2729, 3.7633", \
            "0.32455, 0.38562, 0.48597, 0.66108, 0.83285, 1.0916, 1.5243, 2.3271, 3.766");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.05862, 0.081113, 0.12366, 0.21588, 0.32204, 0.49683, 0.78886, 1.275, 2.0849", \
            "0.072806, 0.095602, 0.13849, 0.231, 0.33728, 0.51217, 0.80426, 1.2905, 2.1004", \
            "0.088256, 0.11093, 0.15392, 0.24658, 0.35295, 0.52791, 0.82005, 1.3063, 2.1162", \
            "0.11724, 0.14255, 0.18523, 0.27792, 0.38434, 0.55936, 0.85157, 1.3379, 2.1478", \
            "0.15942, 0.19452, 0.24806, 0.34181, 0.44803, 0.623, 0.91509, 1.4014, 2.2113", \
            "0.21763, 0.26751, 0.3439, 0.46723, 0.57753, 0.75173, 1.0435, 1.5293, 2.339", \
            "0.29504, 0.3656, 0.47526, 0.65355, 0.80921, 1.0114, 1.3023, 1.7869, 2.5956", \
            "0.39648, 0.4948, 0.64998, 0.90689, 1.1334, 1.4264, 1.8059, 2.3072, 3.1124");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047992, 0.075022, 0.12885, 0.24885, 0.38839, 0.61898, 1.0049, 1.6477, 2.7187", \
            "0.047472, 0.074988, 0.12888, 0.24887, 0.3884, 0.61899, 1.0049, 1.6477, 2.7187", \
            "0.050342, 0.07533, 0.12887, 0.24888, 0.38844, 0.619, 1.0049, 1.6477, 2.7187", \
            "0.065002, 0.085103, 0.13181, 0.2489, 0.38843, 0.61908, 1.0049, 1.6477, 2.7187", \
            "0.094287, 0.11819, 0.15668, 0.25666, 0.38884, 0.61908, 1.005, 1.6477, 2.7187", \
            "0.14262, 0.17654, 0.226, 0.31035, 0.41935, 0.62602, 1.0049, 1.648, 2.7189", \
            "0.21813, 0.26889, 0.34101, 0.45223, 0.5511, 0.7136, 1.0384, 1.6488, 2.7189", \
            "0.33513, 0.41137, 0.52001, 0.68405, 0.82199, 1.0011, 1.2584, 1.7617, 2.736");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007022, 0.007114, 0.007176, 0.007218, 0.007238, 0.007251, 0.007246, 0.00718, 0.00698", \
            "0.006891, 0.006992, 0.007093, 0.007176, 0.007215, 0.007241, 0.007246, 0.007186, 0.006991", \
            "0.006837, 0.006924, 0.007029, 0.007133, 0.007185, 0.007223, 0.007235, 0.007183, 0.006992", \
            "0.006791, 0.006855, 0.006948, 0.007064, 0.007132, 0.007187, 0.007214, 0.007172, 0.006992", \
            "0.006763, 0.006805, 0.006871, 0.006976, 0.007052, 0.007125, 0.007172, 0.00715, 0.006988", \
            "0.006802, 0.006812, 0.006842, 0.006907, 0.006971, 0.007045, 0.00711, 0.007116, 0.006983", \
            "0.007142, 0.00706, 0.007001, 0.006976, 0.006987, 0.00702, 0.00707, 0.007089, 0.006993", \
            "0.008472, 0.008173, 0.007859, 0.007566, 0.007421, 0.007314, 0.007248, 0.007203, 0.007101");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("3.335e-5, 6.584e-5, 9.094e-5, 0.0001134, 0.0001277, 0.0001437, 0.0001623, 0.0001837, 0.0002084", \
            "-0.0001267, -6.55e-5, -6.611e-6, 4.432e-5, 7.062e-5, 9.486e-5, 0.0001188, 0.0001436, 0.0001704", \
            "-0.0001973, -0.0001347, -6.286e-5, 6.373e-6, 4.238e-5, 7.391e-5, 0.000103, 0.0001311, 0.00016", \
            "-0.0002418, -0.0001961, -0.0001269, -4.342e-5, 4.38e-6, 4.641e-5, 8.34e-5, 0.000117, 0.0001495", \
            "-0.000192, -0.0001852, -0.0001525, -8.511e-5, -3.431e-5, 1.522e-5, 6.091e-5, 0.0001011, 0.0001383", \
            "7.56e-5, 2.499e-5, -1.982e-5, -3.289e-5, -1.559e-5, 1.625e-5, 5.524e-5, 9.516e-5, 0.0001333", \
            "0.0008086, 0.0006787, 0.0005134, 0.0003332, 0.0002438, 0.0001859, 0.0001597, 0.0001578, 0.0001716", \
            "0.002518, 0.002284, 0.001946, 0.00149, 0.001189, 0.0009083, 0.0006768, 0.0005093, 0.000402");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11289, 0.1408, 0.19413, 0.31257, 0.45161, 0.68294, 1.0717, 1.7206, 2.803", \
            "0.12878, 0.15679, 0.21085, 0.33024, 0.46957, 0.70091, 1.0895, 1.7383, 2.8206", \
            "0.1445, 0.17275, 0.22737, 0.34753, 0.48723, 0.71877, 1.1074, 1.7561, 2.8383", \
            "0.1741, 0.20251, 0.25764, 0.37864, 0.51879, 0.75072, 1.1395, 1.7882, 2.8703", \
            "0.22189, 0.25026, 0.30534, 0.42689, 0.56749, 0.79985, 1.1892, 1.8379, 2.92", \
            "0.29184, 0.32121, 0.37629, 0.49758, 0.63815, 0.87069, 1.2603, 1.9091, 2.9907", \
            "0.3877, 0.42142, 0.47727, 0.59812, 0.73891, 0.97107, 1.3601, 2.0094, 3.0906", \
            "0.515, 0.55766, 0.62051, 0.74104, 0.88091, 1.1131, 1.5024, 2.1503, 3.2327");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060396, 0.098364, 0.17354, 0.34062, 0.53476, 0.8556, 1.3925, 2.2872, 3.7779", \
            "0.060425, 0.098372, 0.17354, 0.34063, 0.53478, 0.85561, 1.3925, 2.2872, 3.778", \
            "0.060478, 0.098375, 0.17355, 0.34065, 0.53481, 0.85562, 1.3926, 2.2872, 3.778", \
            "0.060964, 0.098466, 0.17355, 0.34065, 0.53481, 0.85563, 1.3926, 2.2872, 3.778", \
            "0.059848, 0.096838, 0.1718, 0.34052, 0.53482, 0.85563, 1.3926, 2.2872, 3.778", \
            "0.065878, 0.098648, 0.17012, 0.33705, 0.53194, 0.85461, 1.3926, 2.2872, 3.7781", \
            "0.082401, 0.11133, 0.17538, 0.33626, 0.52944, 0.85108, 1.3891, 2.2865, 3.7781", \
            "0.11086, 0.14056, 0.19595, 0.34327, 0.53187, 0.85061, 1.3871, 2.2824, 3.7751");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12192, 0.13952, 0.16664, 0.21872, 0.27653, 0.37125, 0.52958, 0.79341, 1.2331", \
            "0.13463, 0.15214, 0.1794, 0.23161, 0.28947, 0.3842, 0.54253, 0.80635, 1.2461", \
            "0.14916, 0.16655, 0.19391, 0.24625, 0.30416, 0.3989, 0.55723, 0.82105, 1.2608", \
            "0.17849, 0.19593, 0.22352, 0.27619, 0.33418, 0.42899, 0.58731, 0.85112, 1.2908", \
            "0.22558, 0.24432, 0.27341, 0.32751, 0.38571, 0.48056, 0.63912, 0.90288, 1.3425", \
            "0.28879, 0.30994, 0.34078, 0.39633, 0.4559, 0.5523, 0.71092, 0.97475, 1.4143", \
            "0.3668, 0.39273, 0.42816, 0.48651, 0.54636, 0.64207, 0.80168, 1.0675, 1.5074", \
            "0.458, 0.49092, 0.53506, 0.6015, 0.66381, 0.76009, 0.91887, 1.1833, 1.6245");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035093, 0.049715, 0.07775, 0.14037, 0.21505, 0.34069, 0.55281, 0.90713, 1.4978", \
            "0.035148, 0.049755, 0.077766, 0.14037, 0.21505, 0.3407, 0.55282, 0.90714, 1.4979", \
            "0.035288, 0.049874, 0.077779, 0.14037, 0.21506, 0.34071, 0.55283, 0.90715, 1.4979", \
            "0.036233, 0.050487, 0.078032, 0.14041, 0.21514, 0.34072, 0.55288, 0.90717, 1.4979", \
            "0.042501, 0.055913, 0.082495, 0.14295, 0.21622, 0.34104, 0.55306, 0.90729, 1.4979", \
            "0.054632, 0.066358, 0.090272, 0.14893, 0.22211, 0.34533, 0.55557, 0.90784, 1.4982", \
            "0.074796, 0.086323, 0.10706, 0.15913, 0.228, 0.3498, 0.56063, 0.91277, 1.5013", \
            "0.10497, 0.1185, 0.1388, 0.18347, 0.24477, 0.35945, 0.56486, 0.91689, 1.5063");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003495, 0.003466, 0.003337, 0.003115, 0.002976, 0.00286, 0.002759, 0.002628, 0.002387", \
            "0.003242, 0.003222, 0.003146, 0.00299, 0.002871, 0.002756, 0.002646, 0.002504, 0.002255", \
            "0.003029, 0.003029, 0.002995, 0.002894, 0.002801, 0.0027, 0.002592, 0.002447, 0.002195", \
            "0.002818, 0.002838, 0.002842, 0.0028, 0.002742, 0.002665, 0.002568, 0.002424, 0.002169", \
            "0.002715, 0.002743, 0.002772, 0.002779, 0.002758, 0.002713, 0.00264, 0.002505, 0.002252", \
            "0.00284, 0.002862, 0.002898, 0.002939, 0.00295, 0.00294, 0.002898, 0.002794, 0.00256", \
            "0.003408, 0.003413, 0.003438, 0.003485, 0.003519, 0.003541, 0.003538, 0.003478, 0.003295", \
            "0.004875, 0.004847, 0.004842, 0.004868, 0.004901, 0.00494, 0.004972, 0.00497, 0.004869");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0091, 0.0092, 0.009186, 0.009077, 0.009004, 0.008945, 0.008902, 0.008873, 0.008857", \
            "0.008956, 0.00905, 0.009059, 0.008975, 0.008907, 0.008848, 0.008803, 0.008772, 0.008754", \
            "0.008889, 0.008972, 0.009004, 0.008949, 0.008891, 0.008834, 0.008789, 0.008757, 0.008737", \
            "0.008813, 0.008891, 0.008957, 0.008957, 0.00892, 0.008873, 0.00883, 0.008797, 0.008775", \
            "0.008821, 0.008885, 0.008969, 0.009024, 0.009019, 0.00899, 0.008955, 0.00892, 0.008895", \
            "0.009025, 0.00906, 0.009135, 0.009223, 0.009254, 0.009253, 0.009231, 0.009201, 0.009173", \
            "0.009644, 0.00963, 0.00967, 0.009756, 0.00981, 0.009843, 0.009846, 0.009826, 0.009801", \
            "0.01114, 0.01105, 0.01103, 0.01107, 0.01113, 0.01118, 0.01121, 0.01122, 0.0112");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00547906;
      rise_capacitance : 0.00547906;
      fall_capacitance : 0.00543271;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00480083;
      rise_capacitance : 0.00464921;
      fall_capacitance : 0.00480083;
    }
  }
}
