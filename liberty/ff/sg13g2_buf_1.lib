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
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 154.786;
    leakage_power () {
      when : "!A&!X";
      value : 209.163;
    }
    leakage_power () {
      when : "A&X";
      value : 100.408;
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
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032256, 0.038775, 0.050042, 0.073894, 0.10129, 0.14643, 0.22191, 0.34766, 0.5572", \
            "0.047025, 0.053611, 0.064858, 0.088697, 0.11615, 0.16136, 0.23689, 0.36265, 0.57222", \
            "0.057545, 0.064553, 0.076017, 0.099912, 0.12732, 0.17251, 0.24803, 0.37381, 0.58337", \
            "0.072633, 0.080528, 0.092372, 0.11639, 0.14377, 0.18905, 0.26451, 0.39028, 0.59984", \
            "0.093678, 0.1031, 0.11612, 0.14027, 0.16755, 0.21271, 0.28807, 0.41374, 0.62314", \
            "0.12248, 0.13397, 0.14956, 0.17515, 0.20263, 0.24766, 0.32317, 0.44842, 0.65758", \
            "0.16171, 0.17557, 0.19512, 0.22505, 0.25377, 0.29975, 0.37615, 0.50214, 0.71147", \
            "0.21582, 0.23228, 0.25684, 0.29491, 0.32821, 0.37673, 0.45579, 0.58561, 0.79758");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0095583, 0.016715, 0.031597, 0.065675, 0.10559, 0.17165, 0.28229, 0.4667, 0.77407", \
            "0.010741, 0.017323, 0.03185, 0.065704, 0.10561, 0.17167, 0.28231, 0.46672, 0.77408", \
            "0.012568, 0.018797, 0.032718, 0.066052, 0.10568, 0.17172, 0.28235, 0.46674, 0.77409", \
            "0.015771, 0.021533, 0.034353, 0.06693, 0.10627, 0.17205, 0.28253, 0.46682, 0.77411", \
            "0.020741, 0.026667, 0.038032, 0.068603, 0.10732, 0.17274, 0.28337, 0.46733, 0.77428", \
            "0.028302, 0.035085, 0.045959, 0.07322, 0.11011, 0.17451, 0.28452, 0.46868, 0.77511", \
            "0.039989, 0.047874, 0.060068, 0.084727, 0.11836, 0.18038, 0.28839, 0.47137, 0.77687", \
            "0.058597, 0.067505, 0.08242, 0.10824, 0.13836, 0.19614, 0.30206, 0.48303, 0.78629");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03425, 0.040428, 0.050406, 0.070638, 0.093639, 0.13147, 0.19468, 0.29995, 0.47535", \
            "0.048594, 0.054865, 0.064928, 0.085211, 0.10825, 0.14613, 0.20937, 0.31465, 0.49008", \
            "0.058508, 0.065243, 0.075721, 0.096256, 0.1193, 0.15717, 0.22041, 0.32569, 0.50111", \
            "0.072176, 0.079678, 0.090649, 0.11153, 0.13472, 0.17273, 0.23588, 0.34112, 0.5165", \
            "0.090093, 0.098881, 0.11099, 0.13236, 0.15551, 0.19371, 0.25761, 0.36281, 0.538", \
            "0.11233, 0.1229, 0.13723, 0.16032, 0.184, 0.22188, 0.28576, 0.39189, 0.56687", \
            "0.13808, 0.15082, 0.16861, 0.19572, 0.22108, 0.26028, 0.32481, 0.43128, 0.60896", \
            "0.16465, 0.17993, 0.2023, 0.23664, 0.26651, 0.30903, 0.37643, 0.48643, 0.66617");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0091713, 0.014975, 0.026616, 0.053318, 0.084866, 0.13727, 0.22511, 0.37154, 0.61561", \
            "0.010228, 0.015644, 0.026986, 0.053402, 0.084893, 0.13729, 0.22513, 0.37156, 0.61562", \
            "0.012055, 0.017299, 0.02829, 0.053985, 0.085118, 0.13737, 0.22514, 0.37157, 0.61563", \
            "0.01507, 0.020029, 0.030295, 0.055551, 0.086168, 0.1382, 0.22539, 0.37164, 0.61569", \
            "0.019908, 0.024932, 0.034219, 0.057686, 0.087613, 0.13922, 0.22698, 0.37257, 0.616", \
            "0.027327, 0.03289, 0.041775, 0.06312, 0.09135, 0.14123, 0.22832, 0.37401, 0.61774", \
            "0.038898, 0.045252, 0.055099, 0.074702, 0.1007, 0.14872, 0.23345, 0.37789, 0.62004", \
            "0.057387, 0.064655, 0.076546, 0.097187, 0.12088, 0.16562, 0.24877, 0.39145, 0.63158");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004188, 0.004431, 0.004652, 0.004801, 0.004851, 0.004879, 0.004894, 0.004902, 0.004907", \
            "0.004045, 0.004196, 0.004388, 0.004576, 0.004666, 0.00473, 0.004771, 0.004796, 0.004811", \
            "0.004194, 0.004291, 0.004448, 0.004638, 0.004739, 0.004818, 0.004874, 0.00491, 0.004933", \
            "0.004693, 0.004718, 0.004821, 0.004985, 0.005095, 0.005186, 0.005256, 0.005306, 0.005339", \
            "0.005966, 0.005886, 0.005908, 0.006016, 0.006109, 0.00621, 0.006324, 0.00638, 0.00642", \
            "0.008886, 0.008623, 0.008525, 0.008536, 0.008592, 0.008664, 0.008774, 0.008876, 0.008947", \
            "0.01517, 0.0146, 0.01428, 0.01413, 0.01411, 0.01413, 0.01419, 0.01428, 0.01437", \
            "0.02815, 0.02719, 0.02644, 0.02598, 0.0258, 0.0257, 0.02567, 0.0257, 0.02576");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009253, 0.009527, 0.009756, 0.009902, 0.009952, 0.009982, 0.01, 0.01001, 0.01002", \
            "0.009152, 0.009337, 0.009558, 0.009758, 0.009847, 0.009908, 0.009948, 0.009972, 0.009988", \
            "0.009325, 0.009454, 0.009646, 0.009859, 0.009962, 0.01004, 0.01009, 0.01013, 0.01015", \
            "0.009861, 0.00991, 0.01005, 0.01025, 0.01037, 0.01046, 0.01053, 0.01058, 0.01061", \
            "0.01119, 0.01111, 0.01117, 0.01132, 0.01143, 0.01154, 0.01166, 0.01171, 0.01175", \
            "0.01417, 0.01388, 0.0138, 0.01386, 0.01395, 0.01405, 0.01416, 0.01428, 0.01433", \
            "0.0205, 0.01989, 0.01956, 0.01945, 0.01946, 0.01952, 0.01961, 0.01971, 0.01983", \
            "0.03349, 0.03251, 0.0317, 0.03125, 0.03112, 0.03106, 0.03107, 0.03113, 0.03122");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295311;
      rise_capacitance : 0.00295295;
      fall_capacitance : 0.00295311;
    }
  }
}
