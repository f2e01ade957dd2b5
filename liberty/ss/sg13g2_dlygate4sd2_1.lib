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
  cell (sg13g2_dlygate4sd2_1) {
    area : 14.5152;
    cell_leakage_power : 947.503;
    leakage_power () {
      when : "!A&!X";
      value : 1065.76;
    }
    leakage_power () {
      when : "A&X";
      value : 829.247;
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
          values ("0.24001, 0.25724, 0.28588, 0.34526, 0.41304, 0.52458, 0.71101, 1.0216, 1.5391", \
            "0.25749, 0.27473, 0.30338, 0.36273, 0.43051, 0.54204, 0.72847, 1.039, 1.5565", \
            "0.27511, 0.29235, 0.32101, 0.38036, 0.44814, 0.55967, 0.74609, 1.0567, 1.5742", \
            "0.30812, 0.32536, 0.35402, 0.41337, 0.48109, 0.59275, 0.77916, 1.0897, 1.6072", \
            "0.36157, 0.37881, 0.40746, 0.4669, 0.53457, 0.64626, 0.83334, 1.1439, 1.6614", \
            "0.43935, 0.45661, 0.48525, 0.54468, 0.6126, 0.72415, 0.91122, 1.2224, 1.7408", \
            "0.54564, 0.56297, 0.59164, 0.65105, 0.71897, 0.83044, 1.0175, 1.3291, 1.8467", \
            "0.67917, 0.69671, 0.72546, 0.7849, 0.85282, 0.96463, 1.1513, 1.4616, 1.979");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02851, 0.045114, 0.0799, 0.16102, 0.25691, 0.41609, 0.68285, 1.1275, 1.8687", \
            "0.028509, 0.04512, 0.079924, 0.16104, 0.25693, 0.4161, 0.68287, 1.1276, 1.8687", \
            "0.028514, 0.045129, 0.079911, 0.16106, 0.25696, 0.41612, 0.68288, 1.1276, 1.8687", \
            "0.028515, 0.04513, 0.079913, 0.16105, 0.25698, 0.41619, 0.6829, 1.1276, 1.8688", \
            "0.028538, 0.045149, 0.079935, 0.16105, 0.25698, 0.41623, 0.683, 1.1277, 1.8688", \
            "0.028698, 0.045266, 0.080007, 0.16109, 0.257, 0.41618, 0.683, 1.1277, 1.869", \
            "0.0291, 0.045565, 0.080189, 0.16116, 0.25697, 0.41617, 0.68293, 1.1279, 1.869", \
            "0.030055, 0.046314, 0.080656, 0.16137, 0.25708, 0.41619, 0.68311, 1.1276, 1.8693");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.27411, 0.29196, 0.31952, 0.37217, 0.43035, 0.5254, 0.68398, 0.94798, 1.3878", \
            "0.29111, 0.30897, 0.33652, 0.38915, 0.44732, 0.54237, 0.70095, 0.96495, 1.4048", \
            "0.30877, 0.32663, 0.35419, 0.4068, 0.46499, 0.56004, 0.71862, 0.98261, 1.4224", \
            "0.3442, 0.36206, 0.38963, 0.44226, 0.50048, 0.59561, 0.75418, 1.0182, 1.458", \
            "0.41095, 0.42881, 0.45638, 0.5091, 0.56719, 0.66234, 0.82199, 1.0859, 1.5258", \
            "0.51398, 0.53183, 0.5594, 0.61213, 0.67043, 0.76549, 0.92503, 1.19, 1.631", \
            "0.65835, 0.67623, 0.70383, 0.7566, 0.81491, 0.9099, 1.0693, 1.3349, 1.7749", \
            "0.85337, 0.87137, 0.8991, 0.952, 1.0103, 1.1056, 1.2647, 1.5297, 1.9699");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029809, 0.044326, 0.072102, 0.13506, 0.21021, 0.33625, 0.54856, 0.90293, 1.4937", \
            "0.029802, 0.044327, 0.07213, 0.13507, 0.21022, 0.33626, 0.54857, 0.90294, 1.4937", \
            "0.029801, 0.044336, 0.072141, 0.13511, 0.21025, 0.33627, 0.54858, 0.90295, 1.4937", \
            "0.029807, 0.04433, 0.072127, 0.13509, 0.21027, 0.33636, 0.54861, 0.90296, 1.4937", \
            "0.029819, 0.044344, 0.072139, 0.13513, 0.21027, 0.33639, 0.5488, 0.90301, 1.4937", \
            "0.029927, 0.04443, 0.072219, 0.13518, 0.21031, 0.3363, 0.5487, 0.9034, 1.494", \
            "0.030208, 0.044696, 0.07242, 0.13527, 0.21032, 0.3363, 0.54879, 0.90335, 1.4944", \
            "0.030906, 0.045329, 0.072907, 0.13557, 0.21052, 0.33638, 0.54867, 0.90311, 1.4944");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01018, 0.0103, 0.01044, 0.01057, 0.01062, 0.01064, 0.01065, 0.01065, 0.01066", \
            "0.01008, 0.0102, 0.01034, 0.01047, 0.01051, 0.01054, 0.01055, 0.01055, 0.01055", \
            "0.009997, 0.01012, 0.01026, 0.01039, 0.01044, 0.01046, 0.01047, 0.01047, 0.01048", \
            "0.00991, 0.01003, 0.01017, 0.0103, 0.01035, 0.01037, 0.01038, 0.01039, 0.01039", \
            "0.009849, 0.009971, 0.01011, 0.01024, 0.01029, 0.01031, 0.01034, 0.01035, 0.01035", \
            "0.009882, 0.01, 0.01014, 0.01026, 0.01031, 0.01034, 0.01037, 0.01038, 0.01041", \
            "0.01013, 0.01025, 0.01038, 0.0105, 0.01055, 0.01059, 0.01062, 0.01065, 0.01077", \
            "0.01088, 0.01098, 0.0111, 0.01122, 0.01128, 0.01132, 0.01135, 0.01138, 0.0114");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01176, 0.0119, 0.01206, 0.01217, 0.01221, 0.01224, 0.01225, 0.01226, 0.01227", \
            "0.01167, 0.01181, 0.01197, 0.01209, 0.01213, 0.01215, 0.01216, 0.01217, 0.01218", \
            "0.01161, 0.01176, 0.01191, 0.01203, 0.01207, 0.01209, 0.01211, 0.01212, 0.01212", \
            "0.01153, 0.01167, 0.01183, 0.01195, 0.01199, 0.01201, 0.01203, 0.01204, 0.01204", \
            "0.01146, 0.0116, 0.01175, 0.01187, 0.01191, 0.01193, 0.01196, 0.01197, 0.01197", \
            "0.01148, 0.01162, 0.01177, 0.01189, 0.01194, 0.01197, 0.01199, 0.01202, 0.01208", \
            "0.01174, 0.01188, 0.01202, 0.01214, 0.01219, 0.01222, 0.01225, 0.01229, 0.01228", \
            "0.01248, 0.0126, 0.01274, 0.01286, 0.01292, 0.01295, 0.01298, 0.01301, 0.01303");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00163085;
      rise_capacitance : 0.00163077;
      fall_capacitance : 0.00163085;
    }
  }
}
