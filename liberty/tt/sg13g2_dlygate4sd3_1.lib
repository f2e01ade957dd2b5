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
  cell (sg13g2_dlygate4sd3_1) {
    area : 16.3296;
    cell_leakage_power : 382.616;
    leakage_power () {
      when : "!A&!X";
      value : 398.304;
    }
    leakage_power () {
      when : "A&X";
      value : 366.928;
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
          values ("0.33204, 0.34637, 0.36813, 0.40909, 0.45368, 0.52571, 0.64509, 0.84341, 1.1737", \
            "0.34888, 0.36322, 0.38499, 0.42595, 0.47053, 0.54255, 0.66193, 0.86025, 1.1905", \
            "0.36527, 0.37961, 0.40139, 0.44239, 0.48696, 0.55897, 0.67835, 0.87668, 1.207", \
            "0.39548, 0.40982, 0.43161, 0.47263, 0.51729, 0.5894, 0.70876, 0.90705, 1.2373", \
            "0.44417, 0.45852, 0.4803, 0.52133, 0.56604, 0.63832, 0.75797, 0.95627, 1.2865", \
            "0.5148, 0.52916, 0.55096, 0.59198, 0.63667, 0.70894, 0.82845, 1.0274, 1.3583", \
            "0.61154, 0.62592, 0.64775, 0.68879, 0.73349, 0.80577, 0.92517, 1.1239, 1.4562", \
            "0.73756, 0.75201, 0.77389, 0.81498, 0.85968, 0.93198, 1.0515, 1.2507, 1.5811");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026477, 0.038145, 0.060491, 0.11123, 0.17176, 0.27337, 0.44498, 0.73215, 1.2115", \
            "0.026472, 0.038149, 0.060528, 0.11126, 0.17178, 0.27337, 0.44499, 0.73215, 1.2115", \
            "0.026468, 0.038155, 0.060551, 0.1113, 0.17179, 0.2734, 0.445, 0.73217, 1.2115", \
            "0.02648, 0.038167, 0.060557, 0.11133, 0.17185, 0.27344, 0.44501, 0.73216, 1.2115", \
            "0.026483, 0.03817, 0.06056, 0.11135, 0.17191, 0.27355, 0.44518, 0.73236, 1.2116", \
            "0.02654, 0.038223, 0.06061, 0.11132, 0.17185, 0.27359, 0.44532, 0.73264, 1.212", \
            "0.026648, 0.038334, 0.060681, 0.11141, 0.17196, 0.27362, 0.44508, 0.73256, 1.2119", \
            "0.026937, 0.038604, 0.060944, 0.1116, 0.17207, 0.27375, 0.44527, 0.73278, 1.2119");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.34536, 0.36091, 0.38341, 0.42208, 0.46086, 0.52047, 0.61667, 0.77498, 1.0381", \
            "0.36185, 0.37739, 0.3999, 0.43856, 0.47734, 0.53695, 0.63314, 0.79145, 1.0546", \
            "0.37868, 0.39423, 0.41674, 0.45543, 0.49421, 0.55382, 0.65001, 0.80831, 1.0714", \
            "0.41198, 0.42753, 0.45004, 0.48876, 0.5276, 0.58728, 0.68347, 0.84177, 1.1049", \
            "0.47423, 0.48979, 0.5123, 0.55103, 0.58989, 0.64972, 0.74609, 0.90439, 1.1675", \
            "0.57088, 0.58645, 0.60899, 0.64773, 0.68662, 0.74649, 0.84338, 1.003, 1.267", \
            "0.70597, 0.72158, 0.74415, 0.78294, 0.82184, 0.88169, 0.97846, 1.1383, 1.4027", \
            "0.89045, 0.90615, 0.92883, 0.96774, 1.0067, 1.0666, 1.1634, 1.3227, 1.5869");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030309, 0.04113, 0.059641, 0.09778, 0.14143, 0.21445, 0.33924, 0.55068, 0.90589", \
            "0.030312, 0.041141, 0.059705, 0.097837, 0.14147, 0.21447, 0.33925, 0.55068, 0.9059", \
            "0.030313, 0.041141, 0.059661, 0.0979, 0.14152, 0.21452, 0.33926, 0.55069, 0.9059", \
            "0.030314, 0.041138, 0.059672, 0.097862, 0.14154, 0.21457, 0.33936, 0.55074, 0.90592", \
            "0.030316, 0.041146, 0.059686, 0.097891, 0.14165, 0.21462, 0.33969, 0.55093, 0.90604", \
            "0.030397, 0.04122, 0.059782, 0.097974, 0.14172, 0.21476, 0.33948, 0.5514, 0.90647", \
            "0.030585, 0.041412, 0.059967, 0.098106, 0.14178, 0.21487, 0.3398, 0.55104, 0.90708", \
            "0.031036, 0.041859, 0.060413, 0.098595, 0.14223, 0.21511, 0.33992, 0.5514, 0.90641");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01937, 0.01944, 0.01957, 0.01975, 0.01986, 0.01995, 0.02, 0.02002, 0.02003", \
            "0.01923, 0.01931, 0.01944, 0.01961, 0.01972, 0.01981, 0.01987, 0.01989, 0.01989", \
            "0.01911, 0.01919, 0.01932, 0.0195, 0.01961, 0.01969, 0.01975, 0.01977, 0.01977", \
            "0.01896, 0.01903, 0.01916, 0.01934, 0.01945, 0.01955, 0.0196, 0.01962, 0.01963", \
            "0.01887, 0.01895, 0.01908, 0.01926, 0.01937, 0.01946, 0.01953, 0.01955, 0.01955", \
            "0.01903, 0.01911, 0.01924, 0.01941, 0.01952, 0.01962, 0.01969, 0.01974, 0.01979", \
            "0.01973, 0.0198, 0.01993, 0.0201, 0.02021, 0.0203, 0.02037, 0.02044, 0.02053", \
            "0.0216, 0.02167, 0.0218, 0.02196, 0.02206, 0.02215, 0.02223, 0.0223, 0.02236");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.02138, 0.02145, 0.02161, 0.02182, 0.02193, 0.02199, 0.02202, 0.02204, 0.02204", \
            "0.02126, 0.02133, 0.02149, 0.0217, 0.02181, 0.02187, 0.0219, 0.02192, 0.02192", \
            "0.02117, 0.02124, 0.0214, 0.02162, 0.02172, 0.02178, 0.02182, 0.02183, 0.02183", \
            "0.02104, 0.02111, 0.02127, 0.02148, 0.02159, 0.02166, 0.02169, 0.0217, 0.02171", \
            "0.02094, 0.02101, 0.02117, 0.02138, 0.02149, 0.02156, 0.02159, 0.0216, 0.02161", \
            "0.02108, 0.02115, 0.02131, 0.02152, 0.02162, 0.0217, 0.02175, 0.02182, 0.02185", \
            "0.02179, 0.02186, 0.02201, 0.02221, 0.02231, 0.02239, 0.02244, 0.0225, 0.02265", \
            "0.02367, 0.02373, 0.02387, 0.02406, 0.02417, 0.02424, 0.0243, 0.02434, 0.0245");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00172047;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172047;
    }
  }
}
