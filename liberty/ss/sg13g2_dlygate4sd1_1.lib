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
  cell (sg13g2_dlygate4sd1_1) {
    area : 14.5152;
    cell_leakage_power : 904.483;
    leakage_power () {
      when : "!A&!X";
      value : 1022.74;
    }
    leakage_power () {
      when : "A&X";
      value : 786.227;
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
          values ("0.16399, 0.18033, 0.20826, 0.26717, 0.33481, 0.44628, 0.6327, 0.94327, 1.4608", \
            "0.18162, 0.19797, 0.22592, 0.28479, 0.35244, 0.4639, 0.65032, 0.96089, 1.4784", \
            "0.19936, 0.21572, 0.24366, 0.30252, 0.37019, 0.48167, 0.66808, 0.97865, 1.4962", \
            "0.23062, 0.24697, 0.27491, 0.33378, 0.40145, 0.51304, 0.69945, 1.01, 1.5276", \
            "0.2784, 0.29473, 0.32266, 0.38164, 0.44921, 0.56092, 0.74802, 1.0585, 1.5761", \
            "0.34585, 0.36217, 0.39007, 0.44906, 0.51688, 0.62817, 0.81505, 1.1257, 1.6457", \
            "0.4335, 0.44987, 0.47775, 0.53675, 0.60455, 0.71609, 0.90306, 1.214, 1.7275", \
            "0.53852, 0.55502, 0.58292, 0.64192, 0.70973, 0.8215, 1.0079, 1.3181, 1.8327");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025991, 0.042619, 0.077942, 0.15978, 0.25596, 0.41525, 0.68205, 1.1267, 1.8679", \
            "0.025993, 0.042626, 0.077964, 0.1598, 0.25598, 0.41527, 0.68206, 1.1268, 1.8679", \
            "0.025993, 0.042634, 0.077975, 0.15985, 0.25599, 0.41529, 0.68208, 1.1268, 1.8679", \
            "0.025987, 0.042629, 0.07796, 0.15985, 0.25602, 0.41529, 0.68211, 1.1268, 1.8679", \
            "0.026044, 0.042662, 0.077991, 0.15984, 0.25604, 0.41531, 0.68223, 1.1269, 1.868", \
            "0.026198, 0.042774, 0.078022, 0.15981, 0.25605, 0.41539, 0.68228, 1.1271, 1.8681", \
            "0.026705, 0.043096, 0.078185, 0.15984, 0.25604, 0.41532, 0.68212, 1.1269, 1.8685", \
            "0.027602, 0.043714, 0.078488, 0.15996, 0.2561, 0.41541, 0.68217, 1.1272, 1.8682");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19365, 0.20809, 0.23223, 0.28239, 0.33987, 0.4346, 0.59301, 0.85691, 1.2967", \
            "0.21062, 0.22507, 0.24921, 0.29934, 0.35682, 0.45155, 0.60996, 0.87386, 1.3136", \
            "0.22841, 0.24286, 0.26702, 0.31712, 0.37465, 0.46938, 0.6278, 0.8917, 1.3315", \
            "0.26349, 0.27795, 0.30211, 0.35222, 0.40975, 0.50477, 0.66318, 0.92708, 1.3668", \
            "0.32375, 0.33819, 0.36235, 0.4126, 0.47001, 0.56514, 0.72405, 0.98797, 1.4277", \
            "0.41143, 0.42589, 0.45008, 0.50036, 0.558, 0.65256, 0.81256, 1.0767, 1.5172", \
            "0.53295, 0.54747, 0.57172, 0.62205, 0.67969, 0.77455, 0.93405, 1.1989, 1.64", \
            "0.69744, 0.71216, 0.73657, 0.78697, 0.84461, 0.93961, 1.0986, 1.3626, 1.8017");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021328, 0.03518, 0.06346, 0.12846, 0.205, 0.33193, 0.54457, 0.89901, 1.4898", \
            "0.021332, 0.035193, 0.063491, 0.12847, 0.20502, 0.33194, 0.54458, 0.89902, 1.4898", \
            "0.021333, 0.035185, 0.063496, 0.12848, 0.20503, 0.33195, 0.54459, 0.89903, 1.4898", \
            "0.021322, 0.035192, 0.063473, 0.12848, 0.20503, 0.33204, 0.54461, 0.89907, 1.4898", \
            "0.021388, 0.035233, 0.063506, 0.1285, 0.20506, 0.33209, 0.54477, 0.89918, 1.4898", \
            "0.021579, 0.035368, 0.063589, 0.12853, 0.20505, 0.33205, 0.54466, 0.89931, 1.4901", \
            "0.02205, 0.035726, 0.063774, 0.1286, 0.20509, 0.33197, 0.54476, 0.89947, 1.4902", \
            "0.023161, 0.036533, 0.064242, 0.12872, 0.20513, 0.33211, 0.54467, 0.89952, 1.4905");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008403, 0.008543, 0.008684, 0.008786, 0.008818, 0.008835, 0.008844, 0.00885, 0.008855", \
            "0.008282, 0.008423, 0.008564, 0.008666, 0.008698, 0.008716, 0.008725, 0.008731, 0.008735", \
            "0.008208, 0.008348, 0.008489, 0.008591, 0.008623, 0.008641, 0.00865, 0.008656, 0.008661", \
            "0.008126, 0.008265, 0.008404, 0.008506, 0.008541, 0.008565, 0.008575, 0.008582, 0.008587", \
            "0.008078, 0.008214, 0.00835, 0.008452, 0.00849, 0.008498, 0.008502, 0.00851, 0.008517", \
            "0.008133, 0.008262, 0.008394, 0.008499, 0.008538, 0.008565, 0.008576, 0.008593, 0.008567", \
            "0.008416, 0.008536, 0.008662, 0.008771, 0.008816, 0.008846, 0.008875, 0.008884, 0.00896", \
            "0.009188, 0.009295, 0.009413, 0.009526, 0.009577, 0.009615, 0.009645, 0.009678, 0.009665");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009986, 0.01015, 0.01029, 0.01037, 0.01039, 0.01041, 0.01042, 0.01043, 0.01043", \
            "0.009895, 0.01006, 0.0102, 0.01028, 0.0103, 0.01032, 0.01033, 0.01034, 0.01034", \
            "0.009843, 0.01001, 0.01015, 0.01023, 0.01025, 0.01027, 0.01028, 0.01029, 0.01029", \
            "0.009784, 0.009952, 0.01009, 0.01017, 0.01019, 0.01021, 0.01022, 0.01023, 0.01023", \
            "0.009752, 0.009916, 0.01005, 0.01013, 0.01016, 0.01019, 0.01019, 0.0102, 0.01021", \
            "0.009814, 0.009972, 0.01011, 0.0102, 0.01023, 0.01025, 0.01027, 0.0103, 0.0103", \
            "0.01008, 0.01023, 0.01037, 0.01047, 0.0105, 0.01053, 0.01056, 0.0106, 0.01067", \
            "0.01081, 0.01094, 0.01108, 0.01119, 0.01124, 0.01127, 0.0113, 0.01132, 0.01137");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00163086;
      rise_capacitance : 0.00163077;
      fall_capacitance : 0.00163086;
    }
  }
}
