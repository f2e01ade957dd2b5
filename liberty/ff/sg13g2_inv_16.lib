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
  cell (sg13g2_inv_16) {
    area : 34.4736;
    cell_leakage_power : 822.882;
    leakage_power () {
      when : "!A&Y";
      value : 1180.91;
    }
    leakage_power () {
      when : "A&!Y";
      value : 464.855;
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
          values ("0.0099579, 0.018934, 0.02971, 0.053364, 0.080709, 0.12583, 0.20131, 0.32705, 0.5366", \
            "0.014245, 0.030737, 0.045176, 0.069013, 0.096385, 0.14156, 0.21708, 0.34286, 0.55242", \
            "0.016585, 0.037835, 0.057038, 0.084898, 0.11223, 0.15739, 0.23291, 0.3587, 0.56827", \
            "0.019417, 0.047371, 0.073452, 0.11203, 0.14386, 0.18903, 0.26447, 0.39023, 0.59979", \
            "0.022285, 0.059548, 0.094684, 0.14878, 0.19435, 0.25141, 0.32821, 0.4538, 0.66326", \
            "0.024015, 0.073727, 0.1211, 0.19589, 0.26094, 0.34299, 0.44787, 0.58192, 0.79112", \
            "0.022296, 0.087892, 0.15299, 0.25331, 0.34428, 0.46176, 0.61251, 0.80533, 1.0466", \
            "0.01298, 0.097807, 0.18504, 0.3231, 0.44366, 0.6045, 0.81985, 1.1001, 1.452");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0064885, 0.013868, 0.028626, 0.062947, 0.1029, 0.16899, 0.27964, 0.46406, 0.77143", \
            "0.012226, 0.023418, 0.034103, 0.06369, 0.10292, 0.16901, 0.27966, 0.46408, 0.77144", \
            "0.016622, 0.031407, 0.0443, 0.06936, 0.10462, 0.16907, 0.27968, 0.4641, 0.77146", \
            "0.023925, 0.044397, 0.061996, 0.087649, 0.11673, 0.17349, 0.27983, 0.46417, 0.77147", \
            "0.036346, 0.064207, 0.090321, 0.12634, 0.15653, 0.2023, 0.29317, 0.46549, 0.77152", \
            "0.058113, 0.094672, 0.13161, 0.1848, 0.22814, 0.28308, 0.35939, 0.50211, 0.77926", \
            "0.097972, 0.14682, 0.19571, 0.27353, 0.33689, 0.4163, 0.51574, 0.64642, 0.8748", \
            "0.17521, 0.23512, 0.30101, 0.40667, 0.49835, 0.61471, 0.77044, 0.95226, 1.1902");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0099535, 0.017866, 0.026939, 0.04674, 0.069626, 0.10739, 0.17056, 0.27581, 0.4512", \
            "0.015244, 0.030126, 0.042979, 0.063298, 0.086211, 0.12402, 0.18723, 0.29251, 0.46791", \
            "0.018491, 0.037959, 0.055185, 0.080019, 0.10295, 0.14075, 0.20396, 0.30923, 0.48464", \
            "0.023051, 0.048795, 0.072863, 0.10738, 0.13586, 0.17411, 0.23726, 0.34251, 0.51791", \
            "0.029284, 0.064694, 0.097401, 0.14651, 0.18721, 0.23849, 0.30458, 0.40963, 0.58485", \
            "0.037671, 0.085524, 0.12995, 0.19928, 0.25804, 0.33255, 0.42643, 0.54458, 0.71964", \
            "0.049156, 0.11307, 0.17479, 0.27052, 0.35336, 0.46086, 0.59758, 0.77062, 0.98686", \
            "0.066105, 0.14935, 0.23374, 0.3669, 0.48073, 0.63212, 0.82918, 1.0798, 1.399");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.0051436, 0.011093, 0.022657, 0.049905, 0.081634, 0.13411, 0.22198, 0.36843, 0.61251", \
            "0.010715, 0.019868, 0.028293, 0.050966, 0.081694, 0.13413, 0.222, 0.36844, 0.61252", \
            "0.015057, 0.027548, 0.037881, 0.05697, 0.083846, 0.13415, 0.22203, 0.36845, 0.61253", \
            "0.022373, 0.039591, 0.054285, 0.075282, 0.096768, 0.14013, 0.22251, 0.36853, 0.61258", \
            "0.034867, 0.058838, 0.08165, 0.11057, 0.13606, 0.17039, 0.23845, 0.37136, 0.61277", \
            "0.056774, 0.090834, 0.1217, 0.16735, 0.20237, 0.24645, 0.30517, 0.41228, 0.62495", \
            "0.096877, 0.14316, 0.1873, 0.2574, 0.30781, 0.37029, 0.45328, 0.56232, 0.7273", \
            "0.17444, 0.23297, 0.29357, 0.38954, 0.46854, 0.57115, 0.68502, 0.83772, 1.0367");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("0.06736, 0.07059, 0.07336, 0.07562, 0.07656, 0.07719, 0.07762, 0.07792, 0.07813", \
            "0.07266, 0.07125, 0.07179, 0.07351, 0.07476, 0.07585, 0.0767, 0.07732, 0.07776", \
            "0.07937, 0.07539, 0.07396, 0.0739, 0.07458, 0.07547, 0.07632, 0.07702, 0.07755", \
            "0.09384, 0.08634, 0.08185, 0.07831, 0.07714, 0.07673, 0.07687, 0.07722, 0.0776", \
            "0.1245, 0.112, 0.1035, 0.09399, 0.08882, 0.08473, 0.08192, 0.08028, 0.07941", \
            "0.1878, 0.1692, 0.1543, 0.1358, 0.1237, 0.1121, 0.1019, 0.09403, 0.08842", \
            "0.3166, 0.291, 0.2672, 0.2357, 0.2126, 0.1878, 0.1632, 0.1407, 0.122", \
            "0.5761, 0.5433, 0.5094, 0.459, 0.4199, 0.3749, 0.3253, 0.2749, 0.2271");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.064, 0.16, 0.3744, 0.624, 1.0368, 1.728, 2.88, 4.8");
          values ("-0.02932, -0.02472, -0.02155, -0.01927, -0.01838, -0.0178, -0.01742, -0.01717, -0.01701", \
            "-0.02515, -0.02561, -0.02415, -0.02171, -0.02027, -0.01913, -0.0183, -0.01773, -0.01736", \
            "-0.01893, -0.02243, -0.02296, -0.02194, -0.02082, -0.01968, -0.01874, -0.01805, -0.01756", \
            "-0.004937, -0.01277, -0.01667, -0.01892, -0.01929, -0.01907, -0.01855, -0.01802, -0.01759", \
            "0.02528, 0.01142, 0.002575, -0.00592, -0.01005, -0.01297, -0.01475, -0.01572, -0.0162", \
            "0.08829, 0.0672, 0.05039, 0.03159, 0.02026, 0.0101, 0.001734, -0.004496, -0.008825", \
            "0.2168, 0.1876, 0.1605, 0.1254, 0.1016, 0.07757, 0.05493, 0.03526, 0.01945", \
            "0.4762, 0.4387, 0.3997, 0.3422, 0.2985, 0.2509, 0.2015, 0.1536, 0.1106");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0515973;
      rise_capacitance : 0.0515966;
      fall_capacitance : 0.0515973;
    }
  }
}
