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
  cell (sg13g2_nor4_2) {
    area : 21.7728;
    cell_leakage_power : 871.43;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 1062;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!Y";
      value : 978.277;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!Y";
      value : 1269;
    }
    leakage_power () {
      when : "!A&!B&C&D&!Y";
      value : 505.446;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!Y";
      value : 1621.95;
    }
    leakage_power () {
      when : "!A&B&!C&D&!Y";
      value : 513.315;
    }
    leakage_power () {
      when : "!A&B&C&!D&!Y";
      value : 889.218;
    }
    leakage_power () {
      when : "!A&B&C&D&!Y";
      value : 418.819;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!Y";
      value : 1968.37;
    }
    leakage_power () {
      when : "A&!B&!C&D&!Y";
      value : 520.297;
    }
    leakage_power () {
      when : "A&!B&C&!D&!Y";
      value : 895.359;
    }
    leakage_power () {
      when : "A&!B&C&D&!Y";
      value : 418.232;
    }
    leakage_power () {
      when : "A&B&!C&!D&!Y";
      value : 1258.88;
    }
    leakage_power () {
      when : "A&B&!C&D&!Y";
      value : 432.717;
    }
    leakage_power () {
      when : "A&B&C&!D&!Y";
      value : 810.152;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 380.855;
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
      function : "!(A|B|C|D)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.15283, 0.21978, 0.33191, 0.5802, 0.86851, 1.345, 2.1425, 3.4716, 5.6867", \
            "0.16693, 0.234, 0.34677, 0.5959, 0.88465, 1.3615, 2.1592, 3.4885, 5.7037", \
            "0.18045, 0.24722, 0.36001, 0.60943, 0.89846, 1.3755, 2.1735, 3.5029, 5.7181", \
            "0.20454, 0.27098, 0.3835, 0.63299, 0.92223, 1.3996, 2.1979, 3.5275, 5.7429", \
            "0.24325, 0.31229, 0.42449, 0.67366, 0.96307, 1.4407, 2.2393, 3.5693, 5.785", \
            "0.29272, 0.37273, 0.49497, 0.74553, 1.0347, 1.5123, 2.3111, 3.6414, 5.8574", \
            "0.34586, 0.44854, 0.59397, 0.87339, 1.1687, 1.6461, 2.4447, 3.7751, 5.9913", \
            "0.38534, 0.53171, 0.72342, 1.0617, 1.3999, 1.9083, 2.7093, 4.0388, 6.2546");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.097767, 0.18534, 0.33498, 0.66846, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.097861, 0.18536, 0.33499, 0.66847, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.09791, 0.18536, 0.335, 0.66848, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.098287, 0.18543, 0.33499, 0.66851, 1.0564, 1.6979, 2.772, 4.5619, 7.5452", \
            "0.1076, 0.18993, 0.33554, 0.6685, 1.0565, 1.698, 2.772, 4.5619, 7.5452", \
            "0.13186, 0.2157, 0.35348, 0.67342, 1.0566, 1.698, 2.7722, 4.562, 7.5452", \
            "0.18732, 0.27375, 0.41552, 0.71844, 1.082, 1.7043, 2.7722, 4.5621, 7.5454", \
            "0.31685, 0.40558, 0.55003, 0.85733, 1.205, 1.7842, 2.8046, 4.5639, 7.5459");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.032171, 0.048333, 0.073614, 0.12634, 0.18555, 0.28186, 0.44163, 0.70664, 1.1473", \
            "0.051493, 0.06666, 0.091556, 0.14417, 0.20337, 0.29969, 0.45946, 0.72448, 1.1651", \
            "0.070275, 0.085701, 0.10993, 0.1623, 0.22149, 0.31781, 0.47758, 0.7426, 1.1833", \
            "0.099501, 0.12077, 0.1472, 0.19863, 0.25771, 0.354, 0.51377, 0.77879, 1.2194", \
            "0.14294, 0.17368, 0.21217, 0.27265, 0.331, 0.42694, 0.58663, 0.8516, 1.2922", \
            "0.2038, 0.24899, 0.30654, 0.39731, 0.47453, 0.5744, 0.73335, 0.99798, 1.4384", \
            "0.28414, 0.35028, 0.43649, 0.57471, 0.6926, 0.84105, 1.028, 1.2919, 1.7312", \
            "0.38472, 0.47978, 0.6067, 0.81532, 0.99612, 1.2249, 1.512, 1.8667, 2.3205");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.028208, 0.04798, 0.079236, 0.14631, 0.22343, 0.35066, 0.56361, 0.91845, 1.5097", \
            "0.029043, 0.047009, 0.078559, 0.14607, 0.22334, 0.35065, 0.56361, 0.91846, 1.5097", \
            "0.035769, 0.050263, 0.078624, 0.14587, 0.22329, 0.35065, 0.56362, 0.91847, 1.5097", \
            "0.052406, 0.065169, 0.08724, 0.14704, 0.2231, 0.35071, 0.56363, 0.91848, 1.5097", \
            "0.080911, 0.099143, 0.12122, 0.16641, 0.23141, 0.35118, 0.56374, 0.91862, 1.5098", \
            "0.12884, 0.15649, 0.1888, 0.23841, 0.28607, 0.38213, 0.57128, 0.91914, 1.51", \
            "0.20694, 0.25074, 0.30105, 0.37531, 0.43726, 0.51667, 0.65839, 0.95311, 1.5118", \
            "0.33126, 0.40137, 0.48248, 0.60015, 0.69471, 0.8114, 0.95929, 1.1726, 1.6246");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01479, 0.01491, 0.01498, 0.01503, 0.01503, 0.01499, 0.01485, 0.01454, 0.01394", \
            "0.01448, 0.01461, 0.01472, 0.01483, 0.01486, 0.01484, 0.01472, 0.01442, 0.01383", \
            "0.01434, 0.01445, 0.01457, 0.01469, 0.01475, 0.01474, 0.01463, 0.01434, 0.01376", \
            "0.01421, 0.01429, 0.01439, 0.01452, 0.01459, 0.01461, 0.01453, 0.01426, 0.01369", \
            "0.01408, 0.01415, 0.01423, 0.01434, 0.01442, 0.01446, 0.0144, 0.01416, 0.01362", \
            "0.014, 0.01405, 0.0141, 0.01419, 0.01425, 0.0143, 0.01427, 0.01407, 0.01357", \
            "0.01416, 0.01413, 0.01412, 0.01414, 0.01417, 0.0142, 0.01418, 0.01402, 0.01357", \
            "0.01575, 0.01532, 0.01499, 0.01471, 0.01457, 0.01447, 0.01437, 0.01417, 0.01374");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.004063, 0.004099, 0.004144, 0.004214, 0.004268, 0.004332, 0.004401, 0.004477, 0.004562", \
            "0.003975, 0.004032, 0.004093, 0.004175, 0.004235, 0.0043, 0.004373, 0.00445, 0.004535", \
            "0.003926, 0.003999, 0.004076, 0.004172, 0.004238, 0.004308, 0.004384, 0.004463, 0.004549", \
            "0.003891, 0.00397, 0.00406, 0.004174, 0.004251, 0.004329, 0.004409, 0.004492, 0.004581", \
            "0.003975, 0.004016, 0.004087, 0.004197, 0.004277, 0.00436, 0.004445, 0.004531, 0.00462", \
            "0.004435, 0.004373, 0.004341, 0.004359, 0.0044, 0.004456, 0.004525, 0.004597, 0.004678", \
            "0.005786, 0.005549, 0.005303, 0.005046, 0.004924, 0.004844, 0.004805, 0.004804, 0.004829", \
            "0.009071, 0.008592, 0.008003, 0.007207, 0.006689, 0.006217, 0.005828, 0.005539, 0.00535");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14541, 0.21236, 0.3245, 0.57278, 0.8611, 1.3376, 2.1351, 3.4642, 5.6793", \
            "0.1575, 0.22456, 0.33734, 0.58647, 0.87522, 1.352, 2.1498, 3.4791, 5.6942", \
            "0.17052, 0.23729, 0.35007, 0.5995, 0.88852, 1.3656, 2.1635, 3.4929, 5.7082", \
            "0.19441, 0.26088, 0.37339, 0.62285, 0.91216, 1.3895, 2.1878, 3.5174, 5.7328", \
            "0.23186, 0.30373, 0.41603, 0.66519, 0.95459, 1.4322, 2.2308, 3.5608, 5.7764", \
            "0.27936, 0.36702, 0.49405, 0.74572, 1.0349, 1.5125, 2.3114, 3.6417, 5.8577", \
            "0.32985, 0.4496, 0.60915, 0.89819, 1.1945, 1.672, 2.4707, 3.801, 6.0173", \
            "0.38363, 0.54987, 0.76535, 1.1309, 1.4807, 1.9926, 2.7925, 4.122, 6.3377");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.097766, 0.18534, 0.33498, 0.66846, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.097861, 0.18536, 0.335, 0.66847, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.097933, 0.18537, 0.33499, 0.66849, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.099057, 0.18553, 0.335, 0.6685, 1.0565, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.11469, 0.19379, 0.33664, 0.66853, 1.0565, 1.698, 2.772, 4.5619, 7.5452", \
            "0.14888, 0.23047, 0.36219, 0.67564, 1.0566, 1.698, 2.7722, 4.562, 7.5452", \
            "0.22299, 0.30942, 0.44507, 0.73319, 1.0878, 1.7048, 2.7721, 4.5623, 7.5454", \
            "0.36606, 0.46188, 0.6097, 0.90756, 1.2381, 1.7982, 2.8058, 4.5628, 7.5456");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033542, 0.048806, 0.072836, 0.12389, 0.18208, 0.27748, 0.43648, 0.70088, 1.141", \
            "0.05196, 0.066762, 0.090731, 0.14185, 0.20006, 0.29549, 0.45451, 0.71891, 1.1591", \
            "0.069843, 0.085232, 0.10889, 0.15997, 0.21822, 0.31365, 0.47269, 0.7371, 1.1773", \
            "0.097105, 0.11878, 0.14553, 0.19619, 0.25444, 0.34987, 0.50892, 0.77333, 1.2135", \
            "0.13668, 0.16858, 0.20814, 0.2696, 0.32758, 0.42281, 0.58179, 0.84616, 1.2863", \
            "0.19077, 0.23828, 0.29807, 0.3912, 0.4696, 0.5701, 0.72844, 0.9925, 1.4325", \
            "0.25996, 0.33018, 0.42043, 0.56314, 0.68352, 0.83418, 1.0227, 1.2864, 1.7253", \
            "0.3423, 0.44416, 0.57797, 0.79439, 0.97969, 1.2124, 1.5026, 1.8597, 2.3144");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026532, 0.044636, 0.074591, 0.14078, 0.21772, 0.34493, 0.55787, 0.91264, 1.5038", \
            "0.027023, 0.044109, 0.074382, 0.14078, 0.21773, 0.34494, 0.55788, 0.91265, 1.5038", \
            "0.033543, 0.047402, 0.074792, 0.14078, 0.21776, 0.34496, 0.55789, 0.91267, 1.5038", \
            "0.0496, 0.062633, 0.083856, 0.14238, 0.21791, 0.34498, 0.5579, 0.91269, 1.5038", \
            "0.077481, 0.096124, 0.11861, 0.16286, 0.22718, 0.34599, 0.55813, 0.9128, 1.5038", \
            "0.12444, 0.15299, 0.18597, 0.23615, 0.28335, 0.378, 0.56634, 0.91329, 1.5041", \
            "0.20069, 0.24621, 0.29781, 0.37302, 0.43518, 0.51475, 0.65514, 0.94824, 1.506", \
            "0.32216, 0.39524, 0.47854, 0.59781, 0.6928, 0.80966, 0.95762, 1.1701, 1.62");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01234, 0.01246, 0.01254, 0.01258, 0.01259, 0.01254, 0.0124, 0.01209, 0.0115", \
            "0.01204, 0.01217, 0.01229, 0.01239, 0.01242, 0.01241, 0.01228, 0.01198, 0.0114", \
            "0.0119, 0.01201, 0.01212, 0.01225, 0.0123, 0.0123, 0.01219, 0.0119, 0.01132", \
            "0.01174, 0.01183, 0.01193, 0.01206, 0.01213, 0.01215, 0.01207, 0.0118, 0.01123", \
            "0.01162, 0.01168, 0.01176, 0.01187, 0.01195, 0.01199, 0.01193, 0.01169, 0.01115", \
            "0.01155, 0.01159, 0.01164, 0.01172, 0.01178, 0.01183, 0.0118, 0.0116, 0.0111", \
            "0.01187, 0.01178, 0.01174, 0.01173, 0.01174, 0.01176, 0.01173, 0.01155, 0.0111", \
            "0.01392, 0.01336, 0.01292, 0.01252, 0.01232, 0.01215, 0.01199, 0.01176, 0.01129");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00324, 0.003273, 0.003307, 0.003353, 0.003388, 0.003428, 0.003474, 0.003524, 0.003581", \
            "0.003191, 0.003274, 0.003346, 0.00342, 0.003466, 0.003514, 0.003565, 0.003619, 0.003678", \
            "0.003146, 0.003257, 0.003358, 0.003459, 0.003518, 0.003575, 0.003633, 0.00369, 0.003752", \
            "0.003107, 0.003223, 0.003347, 0.003484, 0.003562, 0.003634, 0.003702, 0.003767, 0.003832", \
            "0.003189, 0.003252, 0.003352, 0.003495, 0.003588, 0.003676, 0.003754, 0.003827, 0.003898", \
            "0.003664, 0.0036, 0.003578, 0.003622, 0.003681, 0.003751, 0.003823, 0.003891, 0.00396", \
            "0.005031, 0.004776, 0.004519, 0.004266, 0.004157, 0.004095, 0.004071, 0.004076, 0.004097", \
            "0.00827, 0.007773, 0.007167, 0.006365, 0.005855, 0.0054, 0.005032, 0.004763, 0.004585");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1244, 0.19135, 0.30349, 0.55177, 0.84008, 1.3165, 2.1141, 3.4432, 5.6583", \
            "0.1346, 0.20165, 0.31442, 0.56356, 0.85231, 1.3291, 2.1269, 3.4561, 5.6713", \
            "0.14677, 0.21353, 0.3263, 0.57572, 0.86474, 1.3418, 2.1398, 3.4692, 5.6844", \
            "0.1702, 0.23677, 0.34927, 0.59874, 0.88803, 1.3654, 2.1637, 3.4933, 5.7087", \
            "0.20588, 0.28272, 0.39546, 0.6447, 0.93408, 1.4117, 2.2103, 3.5403, 5.7559", \
            "0.25145, 0.35115, 0.48513, 0.73817, 1.0275, 1.5051, 2.3039, 3.6342, 5.8502", \
            "0.3055, 0.44225, 0.61882, 0.92031, 1.2168, 1.6942, 2.4928, 3.823, 6.0392", \
            "0.38775, 0.56686, 0.80198, 1.1975, 1.5625, 2.0773, 2.8756, 4.2047, 6.4199");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.097744, 0.18534, 0.33498, 0.66846, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.097797, 0.18535, 0.335, 0.66847, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.097874, 0.18536, 0.33499, 0.66848, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.10222, 0.1858, 0.33501, 0.6685, 1.0565, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.12661, 0.20027, 0.33892, 0.66851, 1.0565, 1.698, 2.772, 4.5619, 7.5452", \
            "0.17011, 0.25086, 0.3745, 0.6781, 1.0566, 1.698, 2.7721, 4.562, 7.5452", \
            "0.25214, 0.34449, 0.47955, 0.75221, 1.0947, 1.7045, 2.7722, 4.5624, 7.5455", \
            "0.37949, 0.49452, 0.65931, 0.96285, 1.2785, 1.8169, 2.807, 4.5623, 7.5458");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.032487, 0.046472, 0.06927, 0.11906, 0.17656, 0.27137, 0.42988, 0.69388, 1.1337", \
            "0.050399, 0.064478, 0.087438, 0.13738, 0.19495, 0.2898, 0.44835, 0.71236, 1.1522", \
            "0.066672, 0.082635, 0.10561, 0.1556, 0.21321, 0.30809, 0.46666, 0.73069, 1.1705", \
            "0.090778, 0.11393, 0.14176, 0.19185, 0.24949, 0.34438, 0.50296, 0.767, 1.2069", \
            "0.12476, 0.15943, 0.20125, 0.26474, 0.32262, 0.41736, 0.57588, 0.83986, 1.2797", \
            "0.16958, 0.22181, 0.28569, 0.38271, 0.46308, 0.56457, 0.72244, 0.98618, 1.4259", \
            "0.22421, 0.30196, 0.39889, 0.54828, 0.67218, 0.82555, 1.0164, 1.2799, 1.7188", \
            "0.28396, 0.39738, 0.54169, 0.76894, 0.96018, 1.1979, 1.4918, 1.8517, 2.3078");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021925, 0.039275, 0.068892, 0.13501, 0.21193, 0.33908, 0.55192, 0.90655, 1.4975", \
            "0.023622, 0.039517, 0.068945, 0.13504, 0.21194, 0.33909, 0.55193, 0.90656, 1.4975", \
            "0.031094, 0.04369, 0.069935, 0.13506, 0.21196, 0.33911, 0.55194, 0.90657, 1.4975", \
            "0.046775, 0.06023, 0.080301, 0.13729, 0.21207, 0.33913, 0.55199, 0.90658, 1.4975", \
            "0.07425, 0.093553, 0.11642, 0.15953, 0.22257, 0.34035, 0.55219, 0.9066, 1.4976", \
            "0.12027, 0.1501, 0.18372, 0.23432, 0.28061, 0.37392, 0.56102, 0.90704, 1.4979", \
            "0.19462, 0.24246, 0.29533, 0.37118, 0.43358, 0.51312, 0.65161, 0.94299, 1.4999", \
            "0.31363, 0.39037, 0.47572, 0.59604, 0.69129, 0.8079, 0.95574, 1.1673, 1.615");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009381, 0.009503, 0.009576, 0.009624, 0.009629, 0.009588, 0.00945, 0.009141, 0.00855", \
            "0.009179, 0.009309, 0.009425, 0.009528, 0.009563, 0.009545, 0.009423, 0.009126, 0.008543", \
            "0.0091, 0.00921, 0.009326, 0.009451, 0.009504, 0.009503, 0.009397, 0.009109, 0.008533", \
            "0.009021, 0.009109, 0.009208, 0.009338, 0.009409, 0.009432, 0.009348, 0.009079, 0.008517", \
            "0.008962, 0.009024, 0.009098, 0.009208, 0.009282, 0.009327, 0.009272, 0.009034, 0.008496", \
            "0.009026, 0.009031, 0.009059, 0.00912, 0.009174, 0.009215, 0.009183, 0.00898, 0.008479", \
            "0.009732, 0.009524, 0.009386, 0.009288, 0.009256, 0.009234, 0.009173, 0.00898, 0.008509", \
            "0.01236, 0.01167, 0.01107, 0.01047, 0.01015, 0.009869, 0.009614, 0.009299, 0.008777");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002368, 0.00244, 0.002485, 0.002525, 0.002548, 0.002572, 0.002598, 0.002626, 0.002658", \
            "0.002366, 0.002529, 0.002647, 0.002743, 0.002791, 0.00283, 0.002866, 0.0029, 0.002938", \
            "0.002314, 0.002503, 0.002661, 0.002799, 0.002865, 0.002919, 0.002964, 0.003005, 0.003047", \
            "0.002267, 0.002439, 0.002621, 0.002805, 0.002899, 0.002975, 0.003036, 0.003088, 0.003135", \
            "0.002361, 0.002443, 0.002582, 0.002774, 0.002892, 0.002991, 0.003072, 0.003137, 0.003193", \
            "0.002869, 0.00279, 0.002775, 0.00285, 0.002933, 0.003025, 0.003109, 0.003177, 0.003236", \
            "0.004274, 0.00398, 0.003698, 0.003444, 0.00335, 0.00331, 0.003307, 0.003324, 0.003346", \
            "0.007502, 0.006956, 0.006313, 0.005487, 0.004977, 0.004539, 0.004198, 0.003953, 0.00379");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.082984, 0.15146, 0.2645, 0.51337, 0.80189, 1.2785, 2.0762, 3.4053, 5.6204", \
            "0.090895, 0.15888, 0.27282, 0.52304, 0.81228, 1.2894, 2.0874, 3.4168, 5.6321", \
            "0.10288, 0.16946, 0.28313, 0.53369, 0.82333, 1.3008, 2.0992, 3.4288, 5.6442", \
            "0.12864, 0.19351, 0.30606, 0.55623, 0.84612, 1.324, 2.1228, 3.4527, 5.6684", \
            "0.1642, 0.24484, 0.35604, 0.60446, 0.89384, 1.3717, 2.1707, 3.501, 5.717", \
            "0.21149, 0.31922, 0.45748, 0.70633, 0.99371, 1.4702, 2.2684, 3.5987, 5.8148", \
            "0.27491, 0.41695, 0.60225, 0.91098, 1.2014, 1.6738, 2.4689, 3.797, 6.012", \
            "0.36307, 0.54755, 0.79189, 1.2062, 1.5836, 2.0947, 2.8816, 4.2029, 6.4128");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.096239, 0.18512, 0.33497, 0.66846, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.09421, 0.18479, 0.33497, 0.66847, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.094705, 0.18387, 0.33493, 0.66849, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.10725, 0.18549, 0.33437, 0.66851, 1.0564, 1.6979, 2.7719, 4.5619, 7.5452", \
            "0.13604, 0.20931, 0.34042, 0.66842, 1.0565, 1.698, 2.772, 4.5619, 7.5452", \
            "0.17913, 0.26905, 0.39057, 0.68076, 1.0561, 1.6981, 2.7722, 4.562, 7.5452", \
            "0.24956, 0.36218, 0.51124, 0.7791, 1.1067, 1.705, 2.772, 4.5623, 7.5453", \
            "0.36408, 0.50746, 0.69904, 1.0264, 1.3383, 1.8532, 2.8157, 4.5623, 7.5459");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026975, 0.040695, 0.063115, 0.11247, 0.16972, 0.26431, 0.42265, 0.6865, 1.1262", \
            "0.044353, 0.058626, 0.081273, 0.13088, 0.18823, 0.2829, 0.44128, 0.70516, 1.1449", \
            "0.057535, 0.076444, 0.099464, 0.1491, 0.20652, 0.30124, 0.45965, 0.72355, 1.1633", \
            "0.076442, 0.10418, 0.13498, 0.18534, 0.24279, 0.33755, 0.49599, 0.75992, 1.1997", \
            "0.10179, 0.14367, 0.19034, 0.25763, 0.31596, 0.41053, 0.5689, 0.83279, 1.2726", \
            "0.13309, 0.19625, 0.26782, 0.37115, 0.45446, 0.55762, 0.71545, 0.97913, 1.4187", \
            "0.16764, 0.26132, 0.36989, 0.52941, 0.65822, 0.81523, 1.009, 1.2728, 1.7116", \
            "0.19799, 0.33401, 0.49538, 0.73808, 0.93712, 1.181, 1.4797, 1.8428, 2.3006");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016002, 0.033228, 0.062755, 0.12872, 0.20552, 0.33253, 0.54521, 0.89967, 1.4904", \
            "0.020194, 0.034102, 0.06277, 0.12874, 0.20553, 0.33254, 0.54522, 0.89968, 1.4904", \
            "0.029019, 0.040084, 0.064602, 0.12882, 0.20556, 0.33256, 0.54523, 0.89969, 1.4904", \
            "0.04447, 0.058274, 0.076893, 0.1317, 0.2056, 0.33258, 0.54525, 0.8997, 1.4905", \
            "0.071351, 0.091408, 0.1145, 0.15602, 0.21699, 0.33392, 0.5453, 0.89982, 1.4905", \
            "0.11616, 0.14743, 0.18159, 0.23237, 0.2779, 0.36952, 0.55481, 0.89988, 1.4907", \
            "0.18931, 0.23906, 0.29281, 0.36899, 0.43129, 0.51111, 0.64717, 0.93683, 1.493", \
            "0.30958, 0.3877, 0.47351, 0.59387, 0.6891, 0.80584, 0.9537, 1.1637, 1.6092");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008841, 0.009065, 0.009195, 0.00928, 0.009299, 0.00927, 0.00914, 0.008838, 0.008252", \
            "0.008559, 0.008767, 0.00896, 0.009133, 0.009199, 0.009206, 0.009103, 0.008818, 0.008244", \
            "0.008495, 0.008646, 0.008824, 0.009024, 0.009117, 0.00915, 0.009069, 0.008799, 0.008236", \
            "0.008513, 0.008583, 0.008701, 0.008885, 0.008998, 0.009061, 0.009011, 0.008767, 0.008223", \
            "0.008712, 0.008676, 0.008693, 0.008785, 0.008876, 0.00895, 0.008929, 0.008721, 0.008206", \
            "0.009291, 0.009111, 0.008979, 0.008895, 0.008889, 0.008902, 0.008872, 0.008682, 0.008198", \
            "0.0107, 0.01029, 0.00993, 0.009553, 0.009351, 0.009186, 0.009026, 0.008778, 0.008284", \
            "0.01392, 0.01311, 0.01236, 0.0115, 0.01095, 0.01042, 0.009923, 0.009409, 0.008749");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.0007367, -0.0004524, -0.0003199, -0.0002458, -0.0002185, -0.0002003, -0.0001878, -0.0001758, -0.0001629", \
            "-0.0009597, -0.0006104, -0.0003719, -0.0002058, -0.0001415, -9.832e-5, -6.775e-5, -4.678e-5, -2.685e-5", \
            "-0.001049, -0.0007263, -0.0004548, -0.0002377, -0.0001464, -8.43e-5, -4.073e-5, -1.076e-5, 1.418e-5", \
            "-0.001092, -0.0008523, -0.0005858, -0.0003197, -0.0001944, -0.0001033, -3.969e-5, 5.277e-6, 3.822e-5", \
            "-0.0009545, -0.0008733, -0.0006928, -0.0004326, -0.0002803, -0.0001572, -6.662e-5, -3.655e-6, 4.329e-5", \
            "-0.0003694, -0.0005141, -0.0005406, -0.0004325, -0.0003172, -0.0001971, -9.249e-5, -1.652e-5, 3.943e-5", \
            "0.001166, 0.0007312, 0.0003737, 9.878e-5, 2.107e-5, 8.208e-6, 3.179e-5, 6.776e-5, 9.871e-5", \
            "0.004636, 0.003844, 0.003026, 0.002095, 0.001571, 0.001145, 0.0008314, 0.0006184, 0.0004764");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00604832;
      rise_capacitance : 0.00600793;
      fall_capacitance : 0.00604832;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002485, -0.002672, -0.002746, -0.002816, -0.002873, -0.002918, -0.002954");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00253, 0.002702, 0.002773, 0.00284, 0.002896, 0.002942, 0.002981");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00607292;
      rise_capacitance : 0.00603741;
      fall_capacitance : 0.00607292;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002367, -0.002647, -0.002753, -0.002839, -0.002901, -0.002947, -0.002981");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002542, 0.002717, 0.002801, 0.002876, 0.002933, 0.002977, 0.003013");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00610952;
      rise_capacitance : 0.00607774;
      fall_capacitance : 0.00610952;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002497, -0.002795, -0.002876, -0.002937, -0.002981, -0.003014, -0.003039");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003003, 0.003014, 0.003027, 0.003044, 0.003062, 0.00308, 0.003099");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633586;
      rise_capacitance : 0.0063356;
      fall_capacitance : 0.00633586;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006776, -0.0006775, -0.0006774, -0.0006772, -0.0006768, -0.000676, -0.0006743");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0006902, 0.0006903, 0.0006904, 0.0006906, 0.0006911, 0.000692, 0.0006938");
        }
      }
    }
  }
}
