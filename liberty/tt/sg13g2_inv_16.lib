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
  cell (sg13g2_inv_16) {
    area : 34.4736;
    cell_leakage_power : 753.72;
    leakage_power () {
      when : "!A&Y";
      value : 641.946;
    }
    leakage_power () {
      when : "A&!Y";
      value : 865.494;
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
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.013889, 0.025905, 0.042882, 0.080077, 0.12313, 0.19421, 0.31315, 0.51133, 0.84159", \
            "0.021242, 0.041648, 0.059411, 0.096692, 0.13984, 0.211, 0.33001, 0.52823, 0.85853", \
            "0.025401, 0.052919, 0.075932, 0.11354, 0.15665, 0.22786, 0.3469, 0.54516, 0.87548", \
            "0.030718, 0.068652, 0.10123, 0.1472, 0.19035, 0.2615, 0.38053, 0.57881, 0.90914", \
            "0.03697, 0.089279, 0.13616, 0.20291, 0.2573, 0.32949, 0.44836, 0.64651, 0.97684", \
            "0.043261, 0.1147, 0.18068, 0.27883, 0.35904, 0.45831, 0.58479, 0.78278, 1.1129", \
            "0.047526, 0.14425, 0.2366, 0.37563, 0.49497, 0.64264, 0.82697, 1.0553, 1.3858", \
            "0.045803, 0.17421, 0.30062, 0.49612, 0.66453, 0.88079, 1.1553, 1.4985, 1.9208");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.006948, 0.020637, 0.044611, 0.098158, 0.1605, 0.2636, 0.43624, 0.72397, 1.2035", \
            "0.014773, 0.027377, 0.046357, 0.098207, 0.16051, 0.26361, 0.43625, 0.72397, 1.2035", \
            "0.020305, 0.037945, 0.053655, 0.099532, 0.16058, 0.26365, 0.43627, 0.72398, 1.2035", \
            "0.029154, 0.054314, 0.074432, 0.11125, 0.1643, 0.26367, 0.43626, 0.72399, 1.2035", \
            "0.04357, 0.078966, 0.10893, 0.14965, 0.19207, 0.27582, 0.43752, 0.7241, 1.2036", \
            "0.067657, 0.11707, 0.1627, 0.22315, 0.27361, 0.33778, 0.47219, 0.73082, 1.2039", \
            "0.10965, 0.17707, 0.24176, 0.33737, 0.41284, 0.50228, 0.61197, 0.82145, 1.2323", \
            "0.18726, 0.27616, 0.365, 0.50047, 0.62275, 0.76424, 0.92611, 1.1356, 1.4548");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.013155, 0.023186, 0.036726, 0.066318, 0.10058, 0.15715, 0.25182, 0.40956, 0.67245", \
            "0.021278, 0.039107, 0.054134, 0.083821, 0.11816, 0.1748, 0.26951, 0.42729, 0.6902", \
            "0.026252, 0.050547, 0.070761, 0.10151, 0.13585, 0.1925, 0.28724, 0.44503, 0.70795", \
            "0.033075, 0.067143, 0.096088, 0.13638, 0.17119, 0.22777, 0.32249, 0.48029, 0.74322", \
            "0.042179, 0.090477, 0.13202, 0.19143, 0.2391, 0.299, 0.39355, 0.55126, 0.81412", \
            "0.053954, 0.12139, 0.18222, 0.26906, 0.34102, 0.4278, 0.53665, 0.69411, 0.95661", \
            "0.0689, 0.16169, 0.24781, 0.3754, 0.48199, 0.61253, 0.77629, 0.97651, 1.2426", \
            "0.088168, 0.21307, 0.33347, 0.516, 0.67137, 0.86647, 1.1119, 1.4138, 1.7871");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0054839, 0.01522, 0.033016, 0.07278, 0.11908, 0.19565, 0.32387, 0.53757, 0.89374", \
            "0.012249, 0.022239, 0.035342, 0.072844, 0.1191, 0.19567, 0.32388, 0.53758, 0.89374", \
            "0.017537, 0.031577, 0.043167, 0.07499, 0.1192, 0.1957, 0.32391, 0.5376, 0.89375", \
            "0.026221, 0.046815, 0.062392, 0.088127, 0.12512, 0.1962, 0.32392, 0.53761, 0.89379", \
            "0.040532, 0.07112, 0.094919, 0.12617, 0.15477, 0.21267, 0.32727, 0.53784, 0.89379", \
            "0.064547, 0.10833, 0.14463, 0.19551, 0.23281, 0.28024, 0.36797, 0.55038, 0.89444", \
            "0.10643, 0.1684, 0.2232, 0.29978, 0.35883, 0.42847, 0.51735, 0.65534, 0.93685", \
            "0.1837, 0.26795, 0.34746, 0.46495, 0.55446, 0.66591, 0.79618, 0.96186, 1.1806");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.05239, 0.05625, 0.05839, 0.05981, 0.06034, 0.0607, 0.06092, 0.06108, 0.06119", \
            "0.05311, 0.05424, 0.0559, 0.05791, 0.05895, 0.05975, 0.06031, 0.06069, 0.06096", \
            "0.05484, 0.05455, 0.05533, 0.05695, 0.05807, 0.05907, 0.05982, 0.06038, 0.06075", \
            "0.05904, 0.05682, 0.05623, 0.05663, 0.05738, 0.05831, 0.0592, 0.05991, 0.06044", \
            "0.06865, 0.06344, 0.06094, 0.05899, 0.05846, 0.05852, 0.05898, 0.05957, 0.06014", \
            "0.08952, 0.07998, 0.07424, 0.06845, 0.06535, 0.06296, 0.06149, 0.06084, 0.06072", \
            "0.1331, 0.118, 0.1067, 0.09462, 0.08689, 0.07963, 0.07343, 0.06874, 0.06563", \
            "0.2224, 0.2008, 0.1818, 0.1583, 0.1429, 0.1272, 0.1113, 0.09723, 0.08571");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("-0.02179, -0.01695, -0.01475, -0.01345, -0.01298, -0.01268, -0.01249, -0.01235, -0.01224", \
            "-0.02171, -0.01972, -0.01747, -0.01524, -0.01423, -0.0135, -0.013, -0.01267, -0.01244", \
            "-0.0202, -0.01986, -0.01843, -0.0163, -0.01509, -0.01412, -0.01342, -0.01294, -0.0126", \
            "-0.01621, -0.01804, -0.01812, -0.01701, -0.01594, -0.01488, -0.01399, -0.01333, -0.01286", \
            "-0.006788, -0.01185, -0.01408, -0.01537, -0.01538, -0.01493, -0.01426, -0.01361, -0.01308", \
            "0.01393, 0.004286, -0.00149, -0.00681, -0.009447, -0.01123, -0.01216, -0.01249, -0.01248", \
            "0.05744, 0.04196, 0.03035, 0.01823, 0.0109, 0.004191, -0.001302, -0.005282, -0.007894", \
            "0.1467, 0.1244, 0.1049, 0.0806, 0.06504, 0.04972, 0.03465, 0.02152, 0.011");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0483077;
      rise_capacitance : 0.0483053;
      fall_capacitance : 0.0483077;
    }
  }
}
