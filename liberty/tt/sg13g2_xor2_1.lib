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
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 139.329;
    leakage_power () {
      when : "!A&!B&!X";
      value : 185.921;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 147.094;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 122.707;
    }
    leakage_power () {
      when : "A&B&!X";
      value : 101.593;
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
          values ("0.069452, 0.088429, 0.12444, 0.20246, 0.29235, 0.44054, 0.68834, 1.1011, 1.789", \
            "0.086414, 0.10516, 0.14104, 0.21918, 0.30919, 0.45749, 0.70537, 1.1182, 1.8061", \
            "0.10284, 0.12141, 0.15718, 0.23532, 0.32535, 0.47375, 0.72172, 1.1346, 1.8225", \
            "0.13017, 0.14845, 0.18397, 0.26207, 0.35228, 0.50083, 0.7489, 1.1619, 1.8499", \
            "0.17087, 0.18943, 0.2245, 0.30209, 0.39219, 0.54077, 0.78908, 1.2021, 1.8902", \
            "0.22756, 0.24783, 0.28285, 0.37217, 0.47572, 0.62738, 0.87601, 1.2893, 1.9775", \
            "0.30401, 0.32815, 0.36496, 0.48605, 0.62069, 0.80641, 1.0721, 1.4863, 2.175", \
            "0.40785, 0.43733, 0.48011, 0.63698, 0.81987, 1.0658, 1.4029, 1.8735, 2.57");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039155, 0.063617, 0.11205, 0.21971, 0.34483, 0.55161, 0.89771, 1.4744, 2.4354", \
            "0.039229, 0.063647, 0.11208, 0.21974, 0.34484, 0.55162, 0.89771, 1.4744, 2.4354", \
            "0.041627, 0.064664, 0.11211, 0.21974, 0.34487, 0.55164, 0.89773, 1.4744, 2.4354", \
            "0.051174, 0.072847, 0.11657, 0.22003, 0.34489, 0.55166, 0.89777, 1.4744, 2.4354", \
            "0.070571, 0.094829, 0.13773, 0.2314, 0.34873, 0.55173, 0.89784, 1.4744, 2.4355", \
            "0.10765, 0.13634, 0.18471, 0.27807, 0.38211, 0.56828, 0.90024, 1.4746, 2.4356", \
            "0.17058, 0.20712, 0.26666, 0.37456, 0.48422, 0.65282, 0.95081, 1.4891, 2.4359", \
            "0.26322, 0.31412, 0.39511, 0.53379, 0.66574, 0.85638, 1.1453, 1.6214, 2.4915");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087391, 0.098598, 0.11575, 0.14785, 0.20183, 0.307, 0.48272, 0.77528, 1.2626", \
            "0.10169, 0.11284, 0.13004, 0.16222, 0.21714, 0.32237, 0.49812, 0.7907, 1.2781", \
            "0.11444, 0.12555, 0.1428, 0.1751, 0.23158, 0.33686, 0.51265, 0.80525, 1.2926", \
            "0.13616, 0.14782, 0.16553, 0.19812, 0.25998, 0.36534, 0.5412, 0.83385, 1.3213", \
            "0.16637, 0.17919, 0.19828, 0.25142, 0.31684, 0.42243, 0.59842, 0.89115, 1.3786", \
            "0.20436, 0.21939, 0.25218, 0.34099, 0.42246, 0.53647, 0.71304, 1.006, 1.4936", \
            "0.24967, 0.26832, 0.34355, 0.47009, 0.58221, 0.7315, 0.93712, 1.2353, 1.7234", \
            "0.30332, 0.35972, 0.46765, 0.64764, 0.80783, 1.0175, 1.2945, 1.6654, 2.182");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029393, 0.045739, 0.078308, 0.15098, 0.23553, 0.3753, 0.60923, 0.99899, 1.6484", \
            "0.029763, 0.045682, 0.078345, 0.151, 0.23554, 0.37531, 0.60924, 0.99899, 1.6484", \
            "0.033573, 0.048157, 0.07893, 0.15106, 0.23557, 0.37534, 0.60924, 0.99901, 1.6484", \
            "0.043936, 0.058439, 0.085864, 0.15287, 0.23563, 0.37544, 0.60932, 0.99904, 1.6485", \
            "0.064301, 0.081031, 0.10978, 0.16888, 0.24389, 0.37683, 0.60951, 0.99917, 1.6485", \
            "0.10096, 0.12251, 0.157, 0.2202, 0.28655, 0.40291, 0.6178, 0.99955, 1.6488", \
            "0.16031, 0.19101, 0.23785, 0.31627, 0.39139, 0.50321, 0.68693, 1.0305, 1.6516", \
            "0.24954, 0.29574, 0.36511, 0.47533, 0.57292, 0.70631, 0.90034, 1.1999, 1.7458");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01198, 0.01202, 0.01205, 0.01208, 0.0121, 0.0121, 0.01208, 0.01194, 0.01156", \
            "0.01186, 0.01191, 0.01197, 0.01202, 0.01205, 0.01207, 0.01205, 0.01192, 0.01156", \
            "0.01181, 0.01186, 0.01192, 0.01198, 0.01202, 0.01205, 0.01204, 0.01192, 0.01156", \
            "0.01178, 0.01181, 0.01186, 0.01193, 0.01198, 0.01202, 0.01202, 0.01191, 0.01157", \
            "0.0118, 0.01181, 0.01184, 0.01189, 0.01194, 0.01198, 0.012, 0.01191, 0.0116", \
            "0.01213, 0.01207, 0.01202, 0.01199, 0.01199, 0.01201, 0.01201, 0.01195, 0.01167", \
            "0.01354, 0.01331, 0.01303, 0.01272, 0.01255, 0.01241, 0.0123, 0.01217, 0.01189", \
            "0.01733, 0.01689, 0.01624, 0.01533, 0.01472, 0.01413, 0.0136, 0.01314, 0.01267");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01278, 0.01297, 0.01309, 0.01311, 0.01309, 0.01307, 0.01305, 0.01304, 0.01303", \
            "0.01266, 0.01284, 0.01297, 0.01302, 0.01301, 0.01299, 0.01297, 0.01295, 0.01294", \
            "0.01259, 0.01276, 0.01291, 0.01299, 0.01299, 0.01298, 0.01296, 0.01295, 0.01294", \
            "0.01255, 0.0127, 0.01287, 0.01299, 0.01302, 0.01302, 0.01301, 0.013, 0.01299", \
            "0.01259, 0.01269, 0.01285, 0.01301, 0.01307, 0.0131, 0.01311, 0.01311, 0.0131", \
            "0.01297, 0.01301, 0.01312, 0.01328, 0.01337, 0.01344, 0.01347, 0.01349, 0.01349", \
            "0.01439, 0.01432, 0.01435, 0.01447, 0.01456, 0.01465, 0.01471, 0.01475, 0.01477", \
            "0.01801, 0.0178, 0.0177, 0.01773, 0.01779, 0.01787, 0.01795, 0.01801, 0.01805");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058275, 0.076502, 0.11176, 0.18923, 0.27895, 0.42705, 0.6748, 1.0876, 1.7754", \
            "0.072743, 0.091078, 0.12653, 0.20424, 0.29407, 0.44225, 0.69007, 1.1029, 1.7907", \
            "0.085568, 0.10399, 0.1395, 0.21734, 0.30724, 0.45549, 0.70336, 1.1162, 1.8041", \
            "0.10484, 0.12667, 0.16397, 0.24201, 0.33204, 0.48042, 0.72838, 1.1413, 1.8292", \
            "0.13061, 0.15915, 0.20571, 0.29053, 0.3809, 0.52952, 0.77764, 1.1907, 1.8787", \
            "0.16046, 0.20066, 0.26387, 0.37217, 0.47572, 0.62738, 0.87601, 1.2893, 1.9775", \
            "0.19445, 0.25073, 0.33883, 0.48605, 0.62069, 0.80641, 1.0721, 1.4863, 2.175", \
            "0.23974, 0.31562, 0.43546, 0.63698, 0.81987, 1.0658, 1.4029, 1.8735, 2.57");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039155, 0.063617, 0.11205, 0.21971, 0.34483, 0.55161, 0.89771, 1.4744, 2.4354", \
            "0.039229, 0.063647, 0.11208, 0.21974, 0.34484, 0.55162, 0.89771, 1.4744, 2.4354", \
            "0.041627, 0.064664, 0.11211, 0.21974, 0.34487, 0.55164, 0.89773, 1.4744, 2.4354", \
            "0.051174, 0.072847, 0.11657, 0.22003, 0.34489, 0.55166, 0.89777, 1.4744, 2.4354", \
            "0.070571, 0.094829, 0.13773, 0.2314, 0.34873, 0.55173, 0.89784, 1.4744, 2.4355", \
            "0.10765, 0.13634, 0.18471, 0.27807, 0.38211, 0.56828, 0.90024, 1.4746, 2.4356", \
            "0.17058, 0.20712, 0.26666, 0.37456, 0.48422, 0.65282, 0.95081, 1.4891, 2.4359", \
            "0.26322, 0.31412, 0.39511, 0.53379, 0.66574, 0.85638, 1.1453, 1.6214, 2.4915");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043327, 0.056862, 0.082469, 0.13796, 0.20183, 0.307, 0.48272, 0.77528, 1.2626", \
            "0.058096, 0.071763, 0.097549, 0.1532, 0.21714, 0.32237, 0.49812, 0.7907, 1.2781", \
            "0.07164, 0.085928, 0.1118, 0.16758, 0.23158, 0.33686, 0.51265, 0.80525, 1.2926", \
            "0.092779, 0.11048, 0.13958, 0.19586, 0.25998, 0.36534, 0.5412, 0.83385, 1.3213", \
            "0.12326, 0.14741, 0.1854, 0.25142, 0.31684, 0.42243, 0.59842, 0.89115, 1.3786", \
            "0.1636, 0.19839, 0.25218, 0.34099, 0.42246, 0.53647, 0.71304, 1.006, 1.4936", \
            "0.21713, 0.26643, 0.34355, 0.47009, 0.58221, 0.7315, 0.93712, 1.2353, 1.7234", \
            "0.2917, 0.35972, 0.46765, 0.64764, 0.80783, 1.0175, 1.2945, 1.6654, 2.182");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029393, 0.045739, 0.078308, 0.15098, 0.23553, 0.3753, 0.60923, 0.99899, 1.6484", \
            "0.029763, 0.045682, 0.078345, 0.151, 0.23554, 0.37531, 0.60924, 0.99899, 1.6484", \
            "0.033573, 0.048157, 0.07893, 0.15106, 0.23557, 0.37534, 0.60924, 0.99901, 1.6484", \
            "0.043936, 0.058439, 0.085864, 0.15287, 0.23563, 0.37544, 0.60932, 0.99904, 1.6485", \
            "0.064301, 0.081031, 0.10978, 0.16888, 0.24389, 0.37683, 0.60951, 0.99917, 1.6485", \
            "0.10096, 0.12251, 0.157, 0.2202, 0.28655, 0.40291, 0.6178, 0.99955, 1.6488", \
            "0.16031, 0.19101, 0.23785, 0.31627, 0.39139, 0.50321, 0.68693, 1.0305, 1.6516", \
            "0.24954, 0.29574, 0.36511, 0.47533, 0.57292, 0.70631, 0.90034, 1.1999, 1.7458");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01198, 0.01202, 0.01205, 0.01208, 0.0121, 0.0121, 0.01208, 0.01194, 0.01156", \
            "0.01186, 0.01191, 0.01197, 0.01202, 0.01205, 0.01207, 0.01205, 0.01192, 0.01156", \
            "0.01181, 0.01186, 0.01192, 0.01198, 0.01202, 0.01205, 0.01204, 0.01192, 0.01156", \
            "0.01178, 0.01181, 0.01186, 0.01193, 0.01198, 0.01202, 0.01202, 0.01191, 0.01157", \
            "0.0118, 0.01181, 0.01184, 0.01189, 0.01194, 0.01198, 0.012, 0.01191, 0.0116", \
            "0.01213, 0.01207, 0.01202, 0.01199, 0.01199, 0.01201, 0.01201, 0.01195, 0.01167", \
            "0.01354, 0.01331, 0.01303, 0.01272, 0.01255, 0.01241, 0.0123, 0.01217, 0.01189", \
            "0.01733, 0.01689, 0.01624, 0.01533, 0.01472, 0.01413, 0.0136, 0.01314, 0.01267");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.001578, -0.001548, -0.001523, -0.001499, -0.001484, -0.001467, -0.001448, -0.001427, -0.001405", \
            "-0.001834, -0.00178, -0.001722, -0.00167, -0.001643, -0.001618, -0.001594, -0.001571, -0.001547", \
            "-0.001935, -0.00188, -0.001812, -0.001742, -0.001704, -0.001671, -0.001642, -0.001616, -0.00159", \
            "-0.002013, -0.001971, -0.001907, -0.001824, -0.001775, -0.001731, -0.001693, -0.00166, -0.00163", \
            "-0.001978, -0.001968, -0.001939, -0.00188, -0.001832, -0.001784, -0.001738, -0.0017, -0.001666", \
            "-0.00155, -0.00162, -0.00169, -0.001741, -0.001751, -0.001744, -0.001724, -0.001699, -0.001674", \
            "-3.835e-5, -0.000273, -0.0005762, -0.0009256, -0.001125, -0.00129, -0.001414, -0.001496, -0.001545", \
            "0.00373, 0.0033, 0.002653, 0.001735, 0.0011, 0.000482, -7.248e-5, -0.0005279, -0.0008752");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.069452, 0.088429, 0.12444, 0.20246, 0.29235, 0.44054, 0.68834, 1.1011, 1.789", \
            "0.086414, 0.10516, 0.14104, 0.21918, 0.30919, 0.45749, 0.70537, 1.1182, 1.8061", \
            "0.10284, 0.12141, 0.15718, 0.23532, 0.32535, 0.47375, 0.72172, 1.1346, 1.8225", \
            "0.13017, 0.14845, 0.18397, 0.26207, 0.35228, 0.50083, 0.7489, 1.1619, 1.8499", \
            "0.17087, 0.18943, 0.2245, 0.30209, 0.39219, 0.54077, 0.78908, 1.2021, 1.8902", \
            "0.22756, 0.24783, 0.28285, 0.35989, 0.44955, 0.5978, 0.84608, 1.2583, 1.9462", \
            "0.30401, 0.32815, 0.36496, 0.44122, 0.53045, 0.67834, 0.92608, 1.3388, 2.0259", \
            "0.40785, 0.43733, 0.48011, 0.55723, 0.64562, 0.79295, 1.0403, 1.453, 2.14");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031401, 0.055342, 0.10342, 0.21073, 0.33563, 0.5422, 0.88809, 1.4646, 2.4254", \
            "0.031435, 0.055359, 0.10343, 0.21073, 0.33565, 0.54221, 0.88809, 1.4646, 2.4254", \
            "0.031582, 0.055404, 0.10345, 0.21078, 0.33568, 0.54223, 0.8881, 1.4646, 2.4254", \
            "0.032793, 0.055786, 0.10354, 0.21078, 0.33573, 0.54226, 0.88814, 1.4646, 2.4254", \
            "0.036963, 0.057835, 0.10394, 0.21084, 0.33572, 0.54238, 0.88833, 1.4647, 2.4254", \
            "0.045297, 0.063815, 0.10664, 0.2115, 0.33598, 0.54234, 0.88836, 1.4648, 2.4257", \
            "0.058252, 0.076228, 0.114, 0.2141, 0.33747, 0.54303, 0.88857, 1.465, 2.4259", \
            "0.076954, 0.096855, 0.1314, 0.22177, 0.34119, 0.54573, 0.89036, 1.4658, 2.4259");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087391, 0.098598, 0.11575, 0.14785, 0.18285, 0.23973, 0.33454, 0.49235, 0.75526", \
            "0.10169, 0.11284, 0.13004, 0.16222, 0.19723, 0.25412, 0.34893, 0.50675, 0.76967", \
            "0.11444, 0.12555, 0.1428, 0.1751, 0.21017, 0.26707, 0.36189, 0.51971, 0.78263", \
            "0.13616, 0.14782, 0.16553, 0.19812, 0.2333, 0.29028, 0.38508, 0.5429, 0.80582", \
            "0.16637, 0.17919, 0.19828, 0.23237, 0.26832, 0.32577, 0.42075, 0.5785, 0.84135", \
            "0.20436, 0.21939, 0.24085, 0.27705, 0.31376, 0.37166, 0.46733, 0.626, 0.88877", \
            "0.24967, 0.26832, 0.29423, 0.33491, 0.37354, 0.43233, 0.52791, 0.68648, 0.95043", \
            "0.30332, 0.32663, 0.35934, 0.40866, 0.45217, 0.51451, 0.6123, 0.77188, 1.036");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021915, 0.030802, 0.047741, 0.085439, 0.13029, 0.20582, 0.33355, 0.5471, 0.90321", \
            "0.021939, 0.030856, 0.047786, 0.085479, 0.13032, 0.20584, 0.33357, 0.54713, 0.90325", \
            "0.022058, 0.030951, 0.047858, 0.085542, 0.13038, 0.20588, 0.33358, 0.54715, 0.90326", \
            "0.024122, 0.032658, 0.048972, 0.08598, 0.13065, 0.20605, 0.33369, 0.54721, 0.90329", \
            "0.028443, 0.036984, 0.053003, 0.089344, 0.13314, 0.20733, 0.3345, 0.54744, 0.90337", \
            "0.036816, 0.045398, 0.060558, 0.094719, 0.13708, 0.21055, 0.3368, 0.54884, 0.90446", \
            "0.050657, 0.060201, 0.075191, 0.10661, 0.14588, 0.21589, 0.33988, 0.5515, 0.90709", \
            "0.070812, 0.082404, 0.099397, 0.12998, 0.166, 0.23138, 0.35037, 0.55794, 0.91065");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002764, 0.002928, 0.003092, 0.003218, 0.003268, 0.003295, 0.003275, 0.003135, 0.002756", \
            "0.002568, 0.0027, 0.002847, 0.002989, 0.003056, 0.003099, 0.003091, 0.00296, 0.002589", \
            "0.002475, 0.002587, 0.002723, 0.002873, 0.002953, 0.00301, 0.003016, 0.002897, 0.002534", \
            "0.002464, 0.00255, 0.002666, 0.002813, 0.002903, 0.002978, 0.003002, 0.002902, 0.002557", \
            "0.002677, 0.002728, 0.002816, 0.002944, 0.003035, 0.003122, 0.003174, 0.003104, 0.002792", \
            "0.00338, 0.003388, 0.003433, 0.003527, 0.003606, 0.003693, 0.003763, 0.00375, 0.0035", \
            "0.005104, 0.005053, 0.005039, 0.005079, 0.005133, 0.005205, 0.005282, 0.005315, 0.005179", \
            "0.008917, 0.008768, 0.008672, 0.008626, 0.008635, 0.008673, 0.008733, 0.008796, 0.008776");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01278, 0.01297, 0.01309, 0.01311, 0.01309, 0.01307, 0.01305, 0.01304, 0.01303", \
            "0.01266, 0.01284, 0.01297, 0.01302, 0.01301, 0.01299, 0.01297, 0.01295, 0.01294", \
            "0.01259, 0.01276, 0.01291, 0.01299, 0.01299, 0.01298, 0.01296, 0.01295, 0.01294", \
            "0.01255, 0.0127, 0.01287, 0.01299, 0.01302, 0.01302, 0.01301, 0.013, 0.01299", \
            "0.01259, 0.01269, 0.01285, 0.01301, 0.01307, 0.0131, 0.01311, 0.01311, 0.0131", \
            "0.01297, 0.01301, 0.01312, 0.01328, 0.01337, 0.01344, 0.01347, 0.01349, 0.01349", \
            "0.01439, 0.01432, 0.01435, 0.01447, 0.01456, 0.01465, 0.01471, 0.01475, 0.01477", \
            "0.01801, 0.0178, 0.0177, 0.01773, 0.01779, 0.01787, 0.01795, 0.01801, 0.01805");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073181, 0.090951, 0.12489, 0.20011, 0.28834, 0.43514, 0.68189, 1.0939, 1.7813", \
            "0.088008, 0.10597, 0.14063, 0.21682, 0.30544, 0.45238, 0.6991, 1.111, 1.7983", \
            "0.10189, 0.11997, 0.15498, 0.23174, 0.32064, 0.46777, 0.71456, 1.1265, 1.8137", \
            "0.12463, 0.14251, 0.17765, 0.25484, 0.34414, 0.49162, 0.73854, 1.1505, 1.8376", \
            "0.15866, 0.17705, 0.21207, 0.2888, 0.37831, 0.52607, 0.77305, 1.1852, 1.8723", \
            "0.20588, 0.22594, 0.26101, 0.35899, 0.46454, 0.61734, 0.86639, 1.2801, 1.9686", \
            "0.26865, 0.293, 0.33031, 0.46771, 0.60573, 0.79406, 1.0617, 1.4765, 2.1655", \
            "0.35106, 0.38151, 0.42628, 0.60992, 0.79826, 1.0487, 1.3892, 1.8623, 2.5599");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039167, 0.063623, 0.11205, 0.21971, 0.34483, 0.55161, 0.89771, 1.4744, 2.4354", \
            "0.039222, 0.063637, 0.11208, 0.21972, 0.34484, 0.55161, 0.89771, 1.4744, 2.4354", \
            "0.039481, 0.063687, 0.11208, 0.21975, 0.34486, 0.55163, 0.89773, 1.4744, 2.4354", \
            "0.044936, 0.066695, 0.11119, 0.21976, 0.34487, 0.5517, 0.89774, 1.4744, 2.4354", \
            "0.064284, 0.088794, 0.13181, 0.22381, 0.34342, 0.55167, 0.89777, 1.4745, 2.4355", \
            "0.10169, 0.13041, 0.17892, 0.2722, 0.37503, 0.55999, 0.89623, 1.4747, 2.4355", \
            "0.16795, 0.20264, 0.26121, 0.36881, 0.47831, 0.64627, 0.94277, 1.4801, 2.4348", \
            "0.26734, 0.31434, 0.39253, 0.52907, 0.66034, 0.85056, 1.1391, 1.6138, 2.4826");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078641, 0.089777, 0.10667, 0.13847, 0.19663, 0.30183, 0.47756, 0.77013, 1.2575", \
            "0.091879, 0.10286, 0.11983, 0.15175, 0.21177, 0.31704, 0.49283, 0.78543, 1.2728", \
            "0.10605, 0.11701, 0.1341, 0.16619, 0.22714, 0.33246, 0.50829, 0.80091, 1.2883", \
            "0.12955, 0.14121, 0.15916, 0.19398, 0.25797, 0.36326, 0.5391, 0.83174, 1.3191", \
            "0.16197, 0.17468, 0.19342, 0.25613, 0.32065, 0.4257, 0.6013, 0.89384, 1.3812", \
            "0.20355, 0.21853, 0.25437, 0.35245, 0.43881, 0.55225, 0.72719, 1.0191, 1.506", \
            "0.25482, 0.27322, 0.34476, 0.48346, 0.60699, 0.76802, 0.97854, 1.2717, 1.7572", \
            "0.31535, 0.35175, 0.46546, 0.65817, 0.8327, 1.0634, 1.3656, 1.7547, 2.2643");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029409, 0.045749, 0.078316, 0.15098, 0.23553, 0.3753, 0.60923, 0.99899, 1.6484", \
            "0.030973, 0.045991, 0.078336, 0.151, 0.23555, 0.37532, 0.60924, 0.99899, 1.6484", \
            "0.038315, 0.050836, 0.079626, 0.15103, 0.2356, 0.37533, 0.60926, 0.999, 1.6484", \
            "0.052949, 0.06704, 0.09094, 0.15384, 0.23567, 0.37544, 0.60931, 0.99902, 1.6485", \
            "0.077083, 0.096259, 0.12499, 0.17744, 0.24737, 0.37683, 0.60954, 0.99915, 1.6485", \
            "0.11494, 0.14262, 0.18299, 0.2473, 0.30655, 0.41305, 0.6194, 0.99941, 1.6489", \
            "0.1738, 0.21411, 0.27282, 0.36439, 0.44357, 0.54874, 0.71381, 1.0384, 1.6516", \
            "0.26733, 0.32595, 0.41126, 0.54445, 0.65868, 0.80537, 0.99782, 1.2663, 1.7738");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0088, 0.008945, 0.009059, 0.009137, 0.009169, 0.009187, 0.009164, 0.009026, 0.00865", \
            "0.008631, 0.00875, 0.008895, 0.009036, 0.009103, 0.009148, 0.009145, 0.009023, 0.008659", \
            "0.008576, 0.008667, 0.008796, 0.008953, 0.00904, 0.009105, 0.00912, 0.009012, 0.008661", \
            "0.008539, 0.008599, 0.008694, 0.008841, 0.008943, 0.009031, 0.009072, 0.008989, 0.008661", \
            "0.00858, 0.008599, 0.008645, 0.008743, 0.008832, 0.00893, 0.008998, 0.008952, 0.008662", \
            "0.008993, 0.008898, 0.008833, 0.008813, 0.008835, 0.008887, 0.008945, 0.008928, 0.008688", \
            "0.01059, 0.01024, 0.009874, 0.009529, 0.009359, 0.009234, 0.009155, 0.009075, 0.008847", \
            "0.01473, 0.01407, 0.0132, 0.01214, 0.0115, 0.01091, 0.0104, 0.009974, 0.009548");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01147, 0.0116, 0.0116, 0.01148, 0.01139, 0.01132, 0.01127, 0.01123, 0.01121", \
            "0.01129, 0.0114, 0.01144, 0.01137, 0.0113, 0.01123, 0.01118, 0.01114, 0.01111", \
            "0.01122, 0.01132, 0.0114, 0.01139, 0.01134, 0.01128, 0.01123, 0.01119, 0.01116", \
            "0.01125, 0.01133, 0.01143, 0.01149, 0.01147, 0.01143, 0.01138, 0.01134, 0.01131", \
            "0.0115, 0.01155, 0.01165, 0.01175, 0.01178, 0.01177, 0.01173, 0.01169, 0.01165", \
            "0.01226, 0.01225, 0.01231, 0.01242, 0.01248, 0.01251, 0.0125, 0.01247, 0.01243", \
            "0.01408, 0.01396, 0.01395, 0.01402, 0.01409, 0.01415, 0.01418, 0.01417, 0.01415", \
            "0.01812, 0.01783, 0.01768, 0.01766, 0.0177, 0.01776, 0.01782, 0.01784, 0.01784");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049492, 0.068209, 0.10372, 0.18128, 0.27099, 0.41907, 0.66682, 1.0796, 1.7674", \
            "0.063273, 0.081948, 0.11778, 0.19585, 0.28583, 0.43412, 0.68201, 1.0949, 1.7828", \
            "0.075178, 0.094387, 0.13026, 0.20853, 0.29869, 0.44713, 0.69514, 1.1081, 1.796", \
            "0.091376, 0.11512, 0.15409, 0.23263, 0.32298, 0.47164, 0.71986, 1.133, 1.821", \
            "0.1115, 0.1435, 0.19308, 0.28042, 0.37118, 0.52016, 0.76867, 1.182, 1.8702", \
            "0.13211, 0.17802, 0.24639, 0.35899, 0.46454, 0.61734, 0.86639, 1.2801, 1.9686", \
            "0.15294, 0.21769, 0.31359, 0.46771, 0.60573, 0.79406, 1.0617, 1.4765, 2.1655", \
            "0.1794, 0.2669, 0.39793, 0.60992, 0.79826, 1.0487, 1.3892, 1.8623, 2.5599");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031097, 0.055231, 0.10337, 0.21071, 0.33562, 0.54219, 0.88808, 1.4646, 2.4254", \
            "0.03136, 0.055392, 0.10345, 0.21075, 0.33565, 0.54221, 0.88809, 1.4646, 2.4254", \
            "0.034848, 0.057022, 0.10365, 0.21083, 0.33568, 0.54222, 0.8881, 1.4646, 2.4254", \
            "0.044936, 0.066695, 0.10902, 0.21136, 0.3358, 0.54228, 0.88816, 1.4646, 2.4254", \
            "0.064284, 0.088794, 0.13181, 0.22381, 0.34021, 0.54252, 0.88832, 1.4647, 2.4255", \
            "0.10169, 0.13041, 0.17892, 0.2722, 0.37503, 0.55999, 0.89098, 1.465, 2.4255", \
            "0.16795, 0.20264, 0.26121, 0.36881, 0.47831, 0.64627, 0.94277, 1.4801, 2.4258", \
            "0.26734, 0.31434, 0.39253, 0.52907, 0.66034, 0.85056, 1.1391, 1.6138, 2.4826");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037698, 0.051414, 0.077154, 0.13273, 0.19663, 0.30183, 0.47756, 0.77013, 1.2575", \
            "0.05231, 0.066034, 0.091964, 0.14775, 0.21177, 0.31704, 0.49283, 0.78543, 1.2728", \
            "0.066537, 0.081502, 0.10727, 0.16309, 0.22714, 0.33246, 0.50829, 0.80091, 1.2883", \
            "0.087365, 0.10741, 0.13806, 0.19398, 0.25797, 0.36326, 0.5391, 0.83174, 1.3191", \
            "0.11668, 0.14432, 0.18687, 0.25613, 0.32065, 0.4257, 0.6013, 0.89384, 1.3812", \
            "0.15643, 0.19461, 0.25437, 0.35245, 0.43881, 0.55225, 0.72719, 1.0191, 1.506", \
            "0.20958, 0.26185, 0.34476, 0.48346, 0.60699, 0.76802, 0.97854, 1.2717, 1.7572", \
            "0.28065, 0.35175, 0.46546, 0.65817, 0.8327, 1.0634, 1.3656, 1.7547, 2.2643");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029409, 0.045749, 0.078316, 0.15098, 0.23553, 0.3753, 0.60923, 0.99899, 1.6484", \
            "0.030973, 0.045991, 0.078336, 0.151, 0.23555, 0.37532, 0.60924, 0.99899, 1.6484", \
            "0.038315, 0.050836, 0.079626, 0.15103, 0.2356, 0.37533, 0.60926, 0.999, 1.6484", \
            "0.052949, 0.06704, 0.09094, 0.15384, 0.23567, 0.37544, 0.60931, 0.99902, 1.6485", \
            "0.077083, 0.096259, 0.12499, 0.17744, 0.24737, 0.37683, 0.60954, 0.99915, 1.6485", \
            "0.11494, 0.14262, 0.18299, 0.2473, 0.30655, 0.41305, 0.6194, 0.99941, 1.6489", \
            "0.1738, 0.21411, 0.27282, 0.36439, 0.44357, 0.54874, 0.71381, 1.0384, 1.6516", \
            "0.26733, 0.32595, 0.41126, 0.54445, 0.65868, 0.80537, 0.99782, 1.2663, 1.7738");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0088, 0.008945, 0.009059, 0.009137, 0.009169, 0.009187, 0.009164, 0.009026, 0.00865", \
            "0.008631, 0.00875, 0.008895, 0.009036, 0.009103, 0.009148, 0.009145, 0.009023, 0.008659", \
            "0.008576, 0.008667, 0.008796, 0.008953, 0.00904, 0.009105, 0.00912, 0.009012, 0.008661", \
            "0.008539, 0.008599, 0.008694, 0.008841, 0.008943, 0.009031, 0.009072, 0.008989, 0.008661", \
            "0.00858, 0.008599, 0.008645, 0.008743, 0.008832, 0.00893, 0.008998, 0.008952, 0.008662", \
            "0.008993, 0.008898, 0.008833, 0.008813, 0.008835, 0.008887, 0.008945, 0.008928, 0.008688", \
            "0.01059, 0.01024, 0.009874, 0.009529, 0.009359, 0.009234, 0.009155, 0.009075, 0.008847", \
            "0.01473, 0.01407, 0.0132, 0.01214, 0.0115, 0.01091, 0.0104, 0.009974, 0.009548");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0003599, -0.0002984, -0.0002509, -0.0002151, -0.0001971, -0.0001803, -0.0001636, -0.0001465, -0.0001289", \
            "-0.0005672, -0.0004858, -0.0003953, -0.000313, -0.0002731, -0.0002404, -0.000213, -0.0001888, -0.0001669", \
            "-0.0006192, -0.0005568, -0.0004673, -0.0003675, -0.0003143, -0.0002706, -0.0002346, -0.0002048, -0.0001791", \
            "-0.0005754, -0.0005595, -0.0005086, -0.0004198, -0.0003598, -0.0003057, -0.0002603, -0.000223, -0.0001922", \
            "-0.0002904, -0.0003482, -0.0003904, -0.0003863, -0.0003562, -0.0003147, -0.000271, -0.0002331, -0.0002001", \
            "0.0005306, 0.0003674, 0.0001704, -2.598e-5, -0.0001124, -0.0001618, -0.0001796, -0.0001771, -0.0001666", \
            "0.00249, 0.002186, 0.001758, 0.001209, 0.0008658, 0.0005636, 0.000326, 0.0001601, 5.457e-5", \
            "0.006786, 0.006316, 0.00559, 0.004504, 0.003706, 0.002887, 0.002118, 0.001469, 0.0009659");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073181, 0.090951, 0.12489, 0.20011, 0.28834, 0.43514, 0.68189, 1.0939, 1.7813", \
            "0.088008, 0.10597, 0.14063, 0.21682, 0.30544, 0.45238, 0.6991, 1.111, 1.7983", \
            "0.10189, 0.11997, 0.15498, 0.23174, 0.32064, 0.46777, 0.71456, 1.1265, 1.8137", \
            "0.12463, 0.14251, 0.17765, 0.25484, 0.34414, 0.49162, 0.73854, 1.1505, 1.8376", \
            "0.15866, 0.17705, 0.21207, 0.2888, 0.37831, 0.52607, 0.77305, 1.1852, 1.8723", \
            "0.20588, 0.22594, 0.26101, 0.33802, 0.42745, 0.57453, 0.82203, 1.2335, 1.9201", \
            "0.26865, 0.293, 0.33031, 0.4067, 0.49586, 0.64359, 0.89076, 1.3023, 1.9884", \
            "0.35106, 0.38151, 0.42628, 0.50496, 0.59358, 0.74098, 0.98819, 1.4005, 2.0861");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039167, 0.063623, 0.11205, 0.21971, 0.34483, 0.55161, 0.89771, 1.4744, 2.4354", \
            "0.039222, 0.063637, 0.11208, 0.21972, 0.34484, 0.55161, 0.89771, 1.4744, 2.4354", \
            "0.039481, 0.063687, 0.11208, 0.21975, 0.34486, 0.55163, 0.89773, 1.4744, 2.4354", \
            "0.03818, 0.06252, 0.11119, 0.21976, 0.34487, 0.5517, 0.89774, 1.4744, 2.4354", \
            "0.040135, 0.062175, 0.10911, 0.21746, 0.34342, 0.55167, 0.89777, 1.4745, 2.4355", \
            "0.047279, 0.066893, 0.11042, 0.21587, 0.34133, 0.54875, 0.89623, 1.4747, 2.4355", \
            "0.060563, 0.079846, 0.11807, 0.21778, 0.3411, 0.54717, 0.89395, 1.4716, 2.4348", \
            "0.081504, 0.10328, 0.13926, 0.22812, 0.34601, 0.54974, 0.89425, 1.4703, 2.432");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078641, 0.089777, 0.10667, 0.13847, 0.17331, 0.23006, 0.32478, 0.48254, 0.74543", \
            "0.091879, 0.10286, 0.11983, 0.15175, 0.18662, 0.24339, 0.3381, 0.49586, 0.75875", \
            "0.10605, 0.11701, 0.1341, 0.16619, 0.20111, 0.2579, 0.35261, 0.51036, 0.77324", \
            "0.12955, 0.14121, 0.15916, 0.19177, 0.22686, 0.2837, 0.37842, 0.53614, 0.799", \
            "0.16197, 0.17468, 0.19342, 0.22724, 0.26331, 0.32098, 0.41586, 0.57343, 0.83615", \
            "0.20355, 0.21853, 0.23931, 0.27431, 0.31041, 0.36808, 0.464, 0.62311, 0.88585", \
            "0.25482, 0.27322, 0.2982, 0.33674, 0.37385, 0.43159, 0.52681, 0.68556, 0.95024", \
            "0.31535, 0.33823, 0.36991, 0.41666, 0.45768, 0.51765, 0.61402, 0.77304, 1.0372");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021947, 0.030954, 0.047988, 0.085634, 0.13041, 0.20587, 0.33358, 0.54714, 0.90326", \
            "0.022054, 0.031059, 0.048036, 0.085677, 0.1304, 0.20589, 0.33358, 0.54714, 0.90326", \
            "0.022437, 0.031325, 0.048141, 0.085742, 0.13046, 0.20592, 0.33359, 0.54715, 0.90327", \
            "0.025542, 0.034132, 0.050221, 0.086627, 0.13101, 0.20615, 0.33368, 0.54718, 0.9033", \
            "0.031361, 0.038991, 0.054209, 0.090384, 0.13426, 0.20849, 0.33498, 0.54744, 0.90333", \
            "0.041199, 0.04856, 0.06197, 0.094968, 0.13722, 0.21137, 0.33821, 0.55016, 0.905", \
            "0.056044, 0.064311, 0.07711, 0.10593, 0.14463, 0.21517, 0.34019, 0.5529, 0.90872", \
            "0.078671, 0.088738, 0.10333, 0.13004, 0.16394, 0.229, 0.34908, 0.5581, 0.91186");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004057, 0.004025, 0.003875, 0.003598, 0.003415, 0.003252, 0.003092, 0.00286, 0.002424", \
            "0.003566, 0.003568, 0.00352, 0.003377, 0.003246, 0.003102, 0.002939, 0.002695, 0.002249", \
            "0.003313, 0.003338, 0.003339, 0.003269, 0.003179, 0.003061, 0.002909, 0.002665, 0.002217", \
            "0.003161, 0.003197, 0.003231, 0.003227, 0.003185, 0.003107, 0.002977, 0.002743, 0.002297", \
            "0.003265, 0.003294, 0.00334, 0.003384, 0.003386, 0.003355, 0.003271, 0.003066, 0.002638", \
            "0.003894, 0.003903, 0.003934, 0.003993, 0.004028, 0.004042, 0.00401, 0.003874, 0.003507", \
            "0.005591, 0.005563, 0.005559, 0.005594, 0.005634, 0.005678, 0.005699, 0.005648, 0.005403", \
            "0.009487, 0.00937, 0.009304, 0.009278, 0.00929, 0.009324, 0.009369, 0.009395, 0.009312");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01147, 0.0116, 0.0116, 0.01148, 0.01139, 0.01132, 0.01127, 0.01123, 0.01121", \
            "0.01129, 0.0114, 0.01144, 0.01137, 0.0113, 0.01123, 0.01118, 0.01114, 0.01111", \
            "0.01122, 0.01132, 0.0114, 0.01139, 0.01134, 0.01128, 0.01123, 0.01119, 0.01116", \
            "0.01125, 0.01133, 0.01143, 0.01149, 0.01147, 0.01143, 0.01138, 0.01134, 0.01131", \
            "0.0115, 0.01155, 0.01165, 0.01175, 0.01178, 0.01177, 0.01173, 0.01169, 0.01165", \
            "0.01226, 0.01225, 0.01231, 0.01242, 0.01248, 0.01251, 0.0125, 0.01247, 0.01243", \
            "0.01408, 0.01396, 0.01395, 0.01402, 0.01409, 0.01415, 0.01418, 0.01417, 0.01415", \
            "0.01812, 0.01783, 0.01768, 0.01766, 0.0177, 0.01776, 0.01782, 0.01784, 0.01784");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00581147;
      rise_capacitance : 0.00581147;
      fall_capacitance : 0.005758;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00505677;
      rise_capacitance : 0.00490966;
      fall_capacitance : 0.00505677;
    }
  }
}
