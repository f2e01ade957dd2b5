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
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 525.473;
    leakage_power () {
      when : "!A&!X";
      value : 564.298;
    }
    leakage_power () {
      when : "A&X";
      value : 486.649;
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
          values ("0.068652, 0.084118, 0.11151, 0.17008, 0.23759, 0.34898, 0.53534, 0.84588, 1.3634", \
            "0.085999, 0.10126, 0.1286, 0.1873, 0.25489, 0.36635, 0.55276, 0.86332, 1.3809", \
            "0.10378, 0.11893, 0.14623, 0.20497, 0.27266, 0.38419, 0.57065, 0.88124, 1.3988", \
            "0.135, 0.15059, 0.17778, 0.23648, 0.30416, 0.4158, 0.60233, 0.91296, 1.4305", \
            "0.18113, 0.19844, 0.22626, 0.28513, 0.35257, 0.46409, 0.65067, 0.96129, 1.4789", \
            "0.24501, 0.26635, 0.29625, 0.35496, 0.42253, 0.53402, 0.72053, 1.0307, 1.5476", \
            "0.32975, 0.35771, 0.39368, 0.45416, 0.52115, 0.63205, 0.81851, 1.129, 1.6456", \
            "0.44134, 0.47797, 0.52497, 0.59432, 0.66216, 0.77266, 0.95839, 1.2685, 1.7855");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022304, 0.039729, 0.076048, 0.15852, 0.25481, 0.41414, 0.68095, 1.1256, 1.8668", \
            "0.022359, 0.039787, 0.076076, 0.15853, 0.25483, 0.41416, 0.68096, 1.1257, 1.8668", \
            "0.022573, 0.039886, 0.076111, 0.15856, 0.25484, 0.41417, 0.68098, 1.1257, 1.8669", \
            "0.025712, 0.041478, 0.076562, 0.1586, 0.2549, 0.41419, 0.68098, 1.1257, 1.8669", \
            "0.033102, 0.046976, 0.079681, 0.15976, 0.25542, 0.41425, 0.68113, 1.1257, 1.8668", \
            "0.046451, 0.058892, 0.086994, 0.16309, 0.25763, 0.41573, 0.68175, 1.126, 1.8671", \
            "0.067081, 0.080589, 0.10457, 0.17161, 0.26209, 0.41867, 0.68406, 1.1274, 1.868", \
            "0.097467, 0.11441, 0.13898, 0.19503, 0.2762, 0.42627, 0.68897, 1.1314, 1.8706");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073765, 0.088583, 0.11292, 0.16317, 0.22068, 0.31543, 0.47386, 0.73777, 1.1775", \
            "0.090693, 0.10537, 0.12973, 0.18008, 0.23765, 0.33244, 0.49088, 0.75481, 1.1946", \
            "0.108, 0.12262, 0.14703, 0.19747, 0.25511, 0.34995, 0.50843, 0.77238, 1.2122", \
            "0.13845, 0.15366, 0.17823, 0.22875, 0.2864, 0.38134, 0.53989, 0.80386, 1.2437", \
            "0.1821, 0.19894, 0.22479, 0.2762, 0.33382, 0.42862, 0.58744, 0.85139, 1.2912", \
            "0.23993, 0.26007, 0.28822, 0.34025, 0.39825, 0.49343, 0.6522, 0.91625, 1.356", \
            "0.31114, 0.33676, 0.3701, 0.4249, 0.48285, 0.57745, 0.73621, 1.0008, 1.4409", \
            "0.39408, 0.42727, 0.46985, 0.53297, 0.59298, 0.68779, 0.84593, 1.1097, 1.5499");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021842, 0.035894, 0.064307, 0.12932, 0.20586, 0.33278, 0.54541, 0.89985, 1.4906", \
            "0.021909, 0.035979, 0.064364, 0.12934, 0.20587, 0.33279, 0.54542, 0.89986, 1.4906", \
            "0.022113, 0.036101, 0.064415, 0.12936, 0.2059, 0.3328, 0.54543, 0.89987, 1.4906", \
            "0.025164, 0.038036, 0.065187, 0.12951, 0.20593, 0.33282, 0.5455, 0.8999, 1.4906", \
            "0.03214, 0.04405, 0.069741, 0.13185, 0.20713, 0.33318, 0.54566, 0.9, 1.4906", \
            "0.044808, 0.055609, 0.078183, 0.13682, 0.21084, 0.33583, 0.5473, 0.90075, 1.4908", \
            "0.064837, 0.076024, 0.095706, 0.14733, 0.21701, 0.33993, 0.5508, 0.9033, 1.4929", \
            "0.094844, 0.10842, 0.12809, 0.17201, 0.23395, 0.35005, 0.55666, 0.90818, 1.4965");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002929, 0.003098, 0.003226, 0.003291, 0.003307, 0.003313, 0.003316, 0.003318, 0.003319", \
            "0.002766, 0.002902, 0.003023, 0.003112, 0.003143, 0.00316, 0.003169, 0.003175, 0.003178", \
            "0.002677, 0.002796, 0.002914, 0.003018, 0.003062, 0.00309, 0.003106, 0.003117, 0.003124", \
            "0.002627, 0.002723, 0.002832, 0.002943, 0.002999, 0.003041, 0.003068, 0.003087, 0.003098", \
            "0.002675, 0.002743, 0.002835, 0.002944, 0.003008, 0.003061, 0.003106, 0.003133, 0.003152", \
            "0.002928, 0.002961, 0.003026, 0.003121, 0.003186, 0.003247, 0.0033, 0.003345, 0.003374", \
            "0.003605, 0.003586, 0.003613, 0.003681, 0.003737, 0.003798, 0.003856, 0.003908, 0.003952", \
            "0.005175, 0.005062, 0.005031, 0.005054, 0.005091, 0.005142, 0.005198, 0.005254, 0.005304");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00598, 0.006166, 0.00629, 0.006352, 0.006369, 0.006379, 0.006385, 0.00639, 0.006394", \
            "0.005832, 0.00599, 0.00612, 0.006203, 0.006231, 0.006248, 0.006258, 0.006265, 0.00627", \
            "0.005749, 0.00589, 0.006024, 0.006127, 0.006167, 0.006193, 0.006209, 0.006219, 0.006227", \
            "0.0057, 0.005815, 0.005944, 0.006064, 0.006119, 0.006157, 0.006183, 0.0062, 0.006212", \
            "0.005743, 0.005825, 0.005937, 0.006063, 0.006131, 0.006184, 0.006225, 0.00625, 0.006268", \
            "0.005984, 0.006023, 0.006104, 0.00622, 0.006294, 0.006358, 0.006411, 0.006452, 0.00648", \
            "0.006641, 0.006617, 0.006653, 0.00674, 0.006809, 0.006877, 0.00694, 0.006991, 0.007033", \
            "0.00818, 0.008055, 0.008021, 0.008056, 0.008106, 0.008168, 0.008232, 0.00829, 0.00834");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265475;
      rise_capacitance : 0.00265456;
      fall_capacitance : 0.00265475;
    }
  }
}
