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
  cell (sg13g2_inv_4) {
    area : 10.8864;
    cell_leakage_power : 188.645;
    leakage_power () {
      when : "!A&Y";
      value : 160.916;
    }
    leakage_power () {
      when : "A&!Y";
      value : 216.375;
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
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.015046, 0.026224, 0.043227, 0.080439, 0.1235, 0.19458, 0.31352, 0.51171, 0.84197", \
            "0.023348, 0.042004, 0.059721, 0.09703, 0.14019, 0.21137, 0.33038, 0.52861, 0.85891", \
            "0.028137, 0.053361, 0.076307, 0.11386, 0.15699, 0.22821, 0.34727, 0.54553, 0.87585", \
            "0.034322, 0.069221, 0.10169, 0.14749, 0.19067, 0.26183, 0.38087, 0.57916, 0.9095", \
            "0.04175, 0.090023, 0.13677, 0.20347, 0.25752, 0.32975, 0.44861, 0.64682, 0.97716", \
            "0.049601, 0.11573, 0.18202, 0.27988, 0.35975, 0.45861, 0.585, 0.783, 1.1132", \
            "0.055845, 0.14538, 0.23757, 0.37789, 0.49576, 0.64293, 0.82687, 1.0555, 1.386", \
            "0.056425, 0.17569, 0.30189, 0.49824, 0.66741, 0.88384, 1.1581, 1.4999, 1.9212");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0074033, 0.020839, 0.044803, 0.098353, 0.1607, 0.2638, 0.43643, 0.72417, 1.2037", \
            "0.015883, 0.027406, 0.046542, 0.098402, 0.1607, 0.2638, 0.43644, 0.72417, 1.2037", \
            "0.021856, 0.037478, 0.053826, 0.099682, 0.16078, 0.26384, 0.43646, 0.72418, 1.2037", \
            "0.031342, 0.053327, 0.073539, 0.11113, 0.16457, 0.26384, 0.43646, 0.72419, 1.2037", \
            "0.046647, 0.078268, 0.10747, 0.14957, 0.19213, 0.2755, 0.43714, 0.72431, 1.2038", \
            "0.071888, 0.11671, 0.15964, 0.22052, 0.27054, 0.33839, 0.47236, 0.73089, 1.2041", \
            "0.11523, 0.17732, 0.23936, 0.32993, 0.40396, 0.49557, 0.61258, 0.82252, 1.2335", \
            "0.19401, 0.27667, 0.36412, 0.49581, 0.60546, 0.74269, 0.91195, 1.1302, 1.4499");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.014162, 0.023466, 0.037023, 0.066628, 0.10089, 0.15746, 0.25214, 0.40988, 0.67277", \
            "0.023135, 0.039434, 0.054398, 0.08411, 0.11846, 0.1751, 0.26983, 0.42761, 0.69051", \
            "0.028715, 0.051044, 0.071056, 0.10179, 0.13614, 0.19281, 0.28755, 0.44534, 0.70827", \
            "0.036396, 0.067883, 0.096468, 0.13668, 0.17147, 0.22807, 0.32279, 0.4806, 0.74353", \
            "0.046683, 0.091197, 0.13313, 0.1919, 0.23934, 0.29929, 0.39384, 0.55156, 0.81442", \
            "0.060035, 0.12232, 0.18314, 0.27086, 0.34144, 0.42812, 0.53692, 0.69439, 0.95691", \
            "0.076994, 0.16277, 0.2492, 0.37779, 0.48405, 0.61487, 0.77686, 0.97632, 1.2429", \
            "0.098645, 0.21449, 0.33491, 0.51869, 0.67419, 0.86999, 1.1158, 1.4156, 1.7874");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.005805, 0.01536, 0.03316, 0.072929, 0.11923, 0.1958, 0.32402, 0.53772, 0.89389", \
            "0.013132, 0.022269, 0.035461, 0.072991, 0.11926, 0.19582, 0.32403, 0.53773, 0.89389", \
            "0.018831, 0.031385, 0.043193, 0.075075, 0.11935, 0.19585, 0.32406, 0.53774, 0.8939", \
            "0.028107, 0.046041, 0.062045, 0.088143, 0.12516, 0.19634, 0.32406, 0.53776, 0.89394", \
            "0.043279, 0.070009, 0.093415, 0.1265, 0.15498, 0.21288, 0.3274, 0.53799, 0.89393", \
            "0.068481, 0.10787, 0.14332, 0.19157, 0.23094, 0.28025, 0.36803, 0.55051, 0.89459", \
            "0.11181, 0.16849, 0.22169, 0.29596, 0.3548, 0.42722, 0.51797, 0.6559, 0.93694", \
            "0.19041, 0.26851, 0.34649, 0.45876, 0.54911, 0.65876, 0.79271, 0.96188, 1.1806");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.01374, 0.01468, 0.01524, 0.01562, 0.01576, 0.01585, 0.01591, 0.01594, 0.01596", \
            "0.01384, 0.01414, 0.01458, 0.01511, 0.01539, 0.0156, 0.01574, 0.01584, 0.0159", \
            "0.01423, 0.0142, 0.01442, 0.01485, 0.01515, 0.01541, 0.01561, 0.01575, 0.01585", \
            "0.01523, 0.01474, 0.01462, 0.01475, 0.01496, 0.01521, 0.01544, 0.01563, 0.01576", \
            "0.01756, 0.01639, 0.01574, 0.01531, 0.01521, 0.01524, 0.01537, 0.01553, 0.01567", \
            "0.02269, 0.02052, 0.01903, 0.0176, 0.01688, 0.01634, 0.01599, 0.01583, 0.01582", \
            "0.03349, 0.03002, 0.02718, 0.02405, 0.02216, 0.02043, 0.01901, 0.01783, 0.01704", \
            "0.05571, 0.0507, 0.04597, 0.04003, 0.03608, 0.03211, 0.0283, 0.02496, 0.02209");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("-0.005575, -0.004414, -0.00384, -0.003499, -0.003379, -0.003303, -0.003254, -0.003224, -0.003203", \
            "-0.005658, -0.005146, -0.004555, -0.003972, -0.003706, -0.003517, -0.00339, -0.003308, -0.003255", \
            "-0.005323, -0.005205, -0.004815, -0.004254, -0.003934, -0.003682, -0.003501, -0.003379, -0.003299", \
            "-0.004384, -0.004781, -0.004765, -0.004452, -0.004167, -0.003887, -0.003655, -0.003484, -0.003368", \
            "-0.002106, -0.00324, -0.003803, -0.004072, -0.004053, -0.003921, -0.00374, -0.003568, -0.003432", \
            "0.002977, 0.0007875, -0.0006859, -0.002015, -0.002624, -0.003022, -0.003239, -0.003305, -0.003296", \
            "0.01375, 0.01019, 0.007288, 0.004151, 0.00232, 0.0007147, -0.0005488, -0.00153, -0.002171", \
            "0.03595, 0.03079, 0.02591, 0.0198, 0.01579, 0.01185, 0.008181, 0.005077, 0.002527");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0126608;
      rise_capacitance : 0.0126602;
      fall_capacitance : 0.0126608;
    }
  }
}
