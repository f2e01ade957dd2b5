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
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 103.677;
    leakage_power () {
      when : "!A&Y";
      value : 149.245;
    }
    leakage_power () {
      when : "A&!Y";
      value : 58.1085;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.012041, 0.019389, 0.030204, 0.053887, 0.081245, 0.12638, 0.20186, 0.32761, 0.53715", \
            "0.017755, 0.031369, 0.045666, 0.06949, 0.096881, 0.14207, 0.21761, 0.34339, 0.55297", \
            "0.020967, 0.038611, 0.057628, 0.085351, 0.1127, 0.15788, 0.23342, 0.35921, 0.5688", \
            "0.025028, 0.048339, 0.074224, 0.11254, 0.14433, 0.1895, 0.26495, 0.39074, 0.60031", \
            "0.029597, 0.060675, 0.095939, 0.14968, 0.19489, 0.25184, 0.3288, 0.45426, 0.66373", \
            "0.033561, 0.075122, 0.12299, 0.19756, 0.2618, 0.34391, 0.44846, 0.58231, 0.79152", \
            "0.034563, 0.089768, 0.15443, 0.25647, 0.34593, 0.46257, 0.61372, 0.80571, 1.0471", \
            "0.028154, 0.1001, 0.18677, 0.3253, 0.44795, 0.60975, 0.82345, 1.1002, 1.4532");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0075259, 0.014049, 0.028918, 0.063237, 0.1032, 0.16928, 0.27993, 0.46435, 0.77172", \
            "0.014409, 0.023607, 0.034221, 0.063951, 0.10322, 0.1693, 0.27995, 0.46437, 0.77173", \
            "0.019455, 0.031484, 0.044458, 0.069593, 0.10486, 0.16935, 0.27997, 0.46438, 0.77175", \
            "0.0277, 0.043953, 0.061664, 0.087732, 0.11687, 0.17383, 0.28012, 0.46447, 0.77176", \
            "0.041435, 0.063607, 0.088105, 0.12463, 0.15601, 0.20255, 0.29379, 0.46561, 0.7718", \
            "0.064878, 0.095118, 0.12915, 0.18103, 0.22511, 0.28148, 0.35866, 0.50249, 0.77929", \
            "0.10647, 0.147, 0.19399, 0.26647, 0.32884, 0.40905, 0.51191, 0.64553, 0.87393", \
            "0.1845, 0.23602, 0.30002, 0.40058, 0.48794, 0.60138, 0.74946, 0.93852, 1.1828");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011811, 0.018297, 0.02739, 0.047218, 0.070114, 0.10788, 0.17106, 0.27631, 0.4517", \
            "0.018469, 0.030704, 0.043459, 0.063737, 0.08667, 0.12449, 0.18772, 0.293, 0.46841", \
            "0.022595, 0.03871, 0.055785, 0.080468, 0.10339, 0.14121, 0.20443, 0.30972, 0.48514", \
            "0.028387, 0.050076, 0.073664, 0.10807, 0.13631, 0.17455, 0.23772, 0.34299, 0.5184", \
            "0.036331, 0.065816, 0.098515, 0.14739, 0.18806, 0.2388, 0.30501, 0.4101, 0.58532", \
            "0.046964, 0.086956, 0.13222, 0.20124, 0.25978, 0.33364, 0.42692, 0.54502, 0.71994", \
            "0.0612, 0.11487, 0.17696, 0.27337, 0.35635, 0.46317, 0.59967, 0.77124, 0.98732", \
            "0.081148, 0.15163, 0.23574, 0.36866, 0.48479, 0.63591, 0.83254, 1.0839, 1.4003");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0060954, 0.011249, 0.022895, 0.050148, 0.081879, 0.13435, 0.22222, 0.36867, 0.61275", \
            "0.012514, 0.020043, 0.028363, 0.051139, 0.081927, 0.13438, 0.22225, 0.36868, 0.61276", \
            "0.017481, 0.027501, 0.038116, 0.057081, 0.084025, 0.13438, 0.22227, 0.36869, 0.61278", \
            "0.025736, 0.039515, 0.053992, 0.075238, 0.096879, 0.1405, 0.22254, 0.36876, 0.61282", \
            "0.039581, 0.059042, 0.079531, 0.10934, 0.13501, 0.16953, 0.23871, 0.37145, 0.61298", \
            "0.063262, 0.090798, 0.12006, 0.16311, 0.19948, 0.24556, 0.30552, 0.41285, 0.62518", \
            "0.10528, 0.14346, 0.18549, 0.24749, 0.29939, 0.36556, 0.44922, 0.55843, 0.72621", \
            "0.18394, 0.23394, 0.29319, 0.3825, 0.45738, 0.55254, 0.67446, 0.83022, 1.0289");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009266, 0.009673, 0.01006, 0.01037, 0.01051, 0.01059, 0.01065, 0.01069, 0.01071", \
            "0.009798, 0.009705, 0.009806, 0.01006, 0.01024, 0.0104, 0.01052, 0.0106, 0.01065", \
            "0.01057, 0.0102, 0.01005, 0.01009, 0.01019, 0.01033, 0.01046, 0.01055, 0.01062", \
            "0.01229, 0.01153, 0.01101, 0.01061, 0.01049, 0.01046, 0.0105, 0.01056, 0.01062", \
            "0.01601, 0.01473, 0.01363, 0.0125, 0.0119, 0.01144, 0.01111, 0.01092, 0.01082", \
            "0.02381, 0.02188, 0.01995, 0.01765, 0.01618, 0.01479, 0.01361, 0.01263, 0.01195", \
            "0.03977, 0.03708, 0.03411, 0.03005, 0.02716, 0.02414, 0.02115, 0.01846, 0.01615", \
            "0.07209, 0.06859, 0.06436, 0.05802, 0.05302, 0.04734, 0.04122, 0.03504, 0.02926");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.003918, -0.003367, -0.002931, -0.002615, -0.002493, -0.002412, -0.00236, -0.002328, -0.002308", \
            "-0.003555, -0.003535, -0.003313, -0.002965, -0.002763, -0.002602, -0.002485, -0.002408, -0.002358", \
            "-0.002862, -0.003161, -0.003196, -0.003023, -0.002855, -0.002691, -0.002554, -0.002456, -0.002389", \
            "-0.001224, -0.001987, -0.002438, -0.002682, -0.002696, -0.00264, -0.002552, -0.002468, -0.002402", \
            "0.002422, 0.001019, -0.0001021, -0.001125, -0.001595, -0.001915, -0.002111, -0.002206, -0.002248", \
            "0.01015, 0.007966, 0.005849, 0.003477, 0.002091, 0.0008773, -8.66e-5, -0.0008385, -0.001355", \
            "0.02606, 0.02299, 0.01961, 0.01513, 0.01211, 0.009141, 0.006388, 0.004053, 0.002143", \
            "0.05835, 0.05435, 0.0495, 0.04228, 0.03671, 0.03062, 0.02441, 0.01854, 0.01333");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00713093;
      rise_capacitance : 0.00713068;
      fall_capacitance : 0.00713093;
    }
  }
}
