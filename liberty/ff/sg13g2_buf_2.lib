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
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 277.547;
    leakage_power () {
      when : "!A&!X";
      value : 378.584;
    }
    leakage_power () {
      when : "A&X";
      value : 176.511;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.034593, 0.043335, 0.054975, 0.078989, 0.10643, 0.1516, 0.22711, 0.35287, 0.56242", \
            "0.050458, 0.059146, 0.070708, 0.094717, 0.12221, 0.16742, 0.24296, 0.36874, 0.57831", \
            "0.062603, 0.072103, 0.083982, 0.10785, 0.13526, 0.18047, 0.25602, 0.38181, 0.59138", \
            "0.080159, 0.091019, 0.10354, 0.12764, 0.15499, 0.20012, 0.27558, 0.4013, 0.61086", \
            "0.10491, 0.11772, 0.13175, 0.15623, 0.18372, 0.22859, 0.30398, 0.42948, 0.63889", \
            "0.13928, 0.15444, 0.17126, 0.1979, 0.22548, 0.27039, 0.34535, 0.47068, 0.67973", \
            "0.1868, 0.20444, 0.22524, 0.25665, 0.28584, 0.33179, 0.40708, 0.533, 0.74129", \
            "0.25313, 0.27328, 0.29889, 0.33857, 0.37278, 0.42165, 0.4999, 0.62778, 0.83791");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009162, 0.017321, 0.031815, 0.06556, 0.10538, 0.17142, 0.28205, 0.46645, 0.77381", \
            "0.0099969, 0.017825, 0.031993, 0.065616, 0.1054, 0.17145, 0.28206, 0.46647, 0.77383", \
            "0.012194, 0.019536, 0.033107, 0.065824, 0.10545, 0.17147, 0.28207, 0.46648, 0.77385", \
            "0.015747, 0.022939, 0.035429, 0.067089, 0.10616, 0.17177, 0.28211, 0.4665, 0.77385", \
            "0.021251, 0.028863, 0.040206, 0.069737, 0.10776, 0.17339, 0.28314, 0.4668, 0.77385", \
            "0.029782, 0.038184, 0.049328, 0.076052, 0.11194, 0.17578, 0.2853, 0.46871, 0.77504", \
            "0.043204, 0.052318, 0.065013, 0.089126, 0.1214, 0.18268, 0.28886, 0.47393, 0.77767", \
            "0.064525, 0.074073, 0.089124, 0.11492, 0.14416, 0.2003, 0.30418, 0.48301, 0.78559");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.037363, 0.045921, 0.056565, 0.077228, 0.10035, 0.13824, 0.20149, 0.30678, 0.4822", \
            "0.052604, 0.061072, 0.071693, 0.092408, 0.11557, 0.1535, 0.21678, 0.32209, 0.49752", \
            "0.0643, 0.073503, 0.08456, 0.10531, 0.12845, 0.16637, 0.22965, 0.33496, 0.5104", \
            "0.080515, 0.090859, 0.10262, 0.12403, 0.14724, 0.18509, 0.24827, 0.3535, 0.5289", \
            "0.10195, 0.11395, 0.12707, 0.14922, 0.17315, 0.21138, 0.27451, 0.37963, 0.55481", \
            "0.12895, 0.143, 0.15859, 0.18286, 0.20704, 0.24545, 0.30807, 0.41322, 0.58833", \
            "0.16099, 0.17736, 0.19642, 0.22506, 0.25115, 0.29063, 0.35518, 0.45894, 0.63301", \
            "0.1955, 0.2144, 0.23781, 0.27379, 0.30459, 0.34763, 0.41465, 0.52486, 0.69841");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0092952, 0.016232, 0.027682, 0.053994, 0.08531, 0.13758, 0.22538, 0.3718, 0.61586", \
            "0.0098491, 0.016664, 0.027889, 0.054109, 0.085332, 0.1376, 0.2254, 0.37181, 0.61587", \
            "0.012067, 0.018473, 0.029403, 0.054517, 0.085473, 0.13764, 0.22541, 0.37184, 0.61588", \
            "0.015631, 0.021934, 0.032151, 0.056738, 0.087226, 0.13821, 0.22563, 0.37185, 0.61589", \
            "0.021203, 0.027634, 0.0371, 0.059874, 0.090117, 0.14013, 0.22682, 0.3726, 0.6161", \
            "0.029765, 0.03665, 0.045917, 0.067002, 0.094593, 0.14423, 0.23135, 0.37458, 0.61739", \
            "0.043022, 0.050473, 0.060766, 0.080178, 0.1057, 0.15274, 0.23703, 0.38243, 0.62328", \
            "0.064004, 0.071992, 0.083966, 0.10501, 0.12802, 0.1704, 0.25274, 0.39554, 0.63782");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007942, 0.008423, 0.008838, 0.009148, 0.009259, 0.009326, 0.009364, 0.009386, 0.009399", \
            "0.007835, 0.00809, 0.008419, 0.008763, 0.008934, 0.009057, 0.009139, 0.009189, 0.009219", \
            "0.008086, 0.008176, 0.00843, 0.008752, 0.008937, 0.009086, 0.009193, 0.009265, 0.00931", \
            "0.008856, 0.00869, 0.008813, 0.009092, 0.009263, 0.009421, 0.009552, 0.009646, 0.00971", \
            "0.01074, 0.01015, 0.01008, 0.01021, 0.01039, 0.01056, 0.01069, 0.01079, 0.01087", \
            "0.0149, 0.01364, 0.01325, 0.01315, 0.01322, 0.01335, 0.01351, 0.0136, 0.01368", \
            "0.02353, 0.02139, 0.02039, 0.01988, 0.01975, 0.01975, 0.01979, 0.01992, 0.01997", \
            "0.04083, 0.03778, 0.03568, 0.03438, 0.03388, 0.03359, 0.03344, 0.03349, 0.03353");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01349, 0.01404, 0.01449, 0.0148, 0.01492, 0.01499, 0.01503, 0.01506, 0.01508", \
            "0.01342, 0.01374, 0.01413, 0.01451, 0.01468, 0.01481, 0.01489, 0.01494, 0.01497", \
            "0.01372, 0.01385, 0.01417, 0.01454, 0.01474, 0.01489, 0.015, 0.01507, 0.01511", \
            "0.01458, 0.0144, 0.01459, 0.01493, 0.01514, 0.01531, 0.01543, 0.01553, 0.01559", \
            "0.0166, 0.01591, 0.01589, 0.01611, 0.01632, 0.01652, 0.01666, 0.01677, 0.01684", \
            "0.02088, 0.01949, 0.01909, 0.01908, 0.0192, 0.0194, 0.01954, 0.01966, 0.01975", \
            "0.02956, 0.02735, 0.02624, 0.02579, 0.02573, 0.02579, 0.02596, 0.02602, 0.02622", \
            "0.04682, 0.04382, 0.04155, 0.0402, 0.03977, 0.03956, 0.03954, 0.0396, 0.03972");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348152;
      rise_capacitance : 0.00348136;
      fall_capacitance : 0.00348152;
    }
  }
}
