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
  cell (sg13g2_buf_4) {
    area : 14.5152;
    cell_leakage_power : 539.178;
    leakage_power () {
      when : "!A&!X";
      value : 732.026;
    }
    leakage_power () {
      when : "A&X";
      value : 346.331;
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
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.041935, 0.052996, 0.065445, 0.089909, 0.11747, 0.16272, 0.23827, 0.36406, 0.57363", \
            "0.058297, 0.06929, 0.081623, 0.10605, 0.13364, 0.17892, 0.2545, 0.38031, 0.58989", \
            "0.073208, 0.084676, 0.097085, 0.12147, 0.14904, 0.19431, 0.26991, 0.39572, 0.60531", \
            "0.095468, 0.10847, 0.12179, 0.14642, 0.17384, 0.21904, 0.2945, 0.42028, 0.62987", \
            "0.12807, 0.14307, 0.15808, 0.18379, 0.21123, 0.25603, 0.33145, 0.4569, 0.66633", \
            "0.17605, 0.19324, 0.2111, 0.23944, 0.26704, 0.3114, 0.38693, 0.5119, 0.72083", \
            "0.24796, 0.26738, 0.28901, 0.32212, 0.3526, 0.3976, 0.47225, 0.59804, 0.80655", \
            "0.35902, 0.38063, 0.40671, 0.44762, 0.48338, 0.53321, 0.60978, 0.73662, 0.94733");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.011143, 0.020107, 0.034116, 0.067165, 0.10668, 0.17258, 0.28317, 0.46757, 0.77492", \
            "0.011246, 0.020475, 0.034262, 0.067193, 0.10671, 0.17259, 0.28319, 0.46759, 0.77493", \
            "0.013355, 0.021958, 0.034862, 0.067385, 0.10675, 0.17262, 0.28323, 0.4676, 0.77495", \
            "0.017422, 0.025928, 0.037977, 0.06882, 0.10737, 0.17277, 0.28326, 0.46762, 0.77496", \
            "0.023747, 0.032492, 0.044168, 0.073701, 0.10987, 0.17462, 0.28418, 0.46778, 0.77497", \
            "0.033434, 0.042492, 0.054783, 0.081485, 0.11644, 0.17695, 0.28548, 0.46929, 0.77613", \
            "0.048472, 0.057742, 0.071074, 0.096804, 0.12834, 0.18648, 0.29591, 0.47418, 0.77984", \
            "0.072063, 0.081327, 0.096478, 0.12318, 0.15373, 0.20761, 0.3113, 0.49546, 0.79493");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.036801, 0.046393, 0.057118, 0.07784, 0.10098, 0.13888, 0.20214, 0.30744, 0.48286", \
            "0.052167, 0.061673, 0.072351, 0.093111, 0.11628, 0.15422, 0.2175, 0.32282, 0.49825", \
            "0.064015, 0.074298, 0.085305, 0.10612, 0.12926, 0.16719, 0.23047, 0.33579, 0.51122", \
            "0.080156, 0.091728, 0.10355, 0.1248, 0.14806, 0.18588, 0.24906, 0.35428, 0.52967", \
            "0.10049, 0.11387, 0.12713, 0.15003, 0.1732, 0.21079, 0.27384, 0.37889, 0.55404", \
            "0.12342, 0.13898, 0.15486, 0.17954, 0.20413, 0.24071, 0.30313, 0.40795, 0.58313", \
            "0.14442, 0.16231, 0.18171, 0.21083, 0.23735, 0.27671, 0.33752, 0.44245, 0.61748", \
            "0.15257, 0.17287, 0.19651, 0.23303, 0.26418, 0.30807, 0.37275, 0.4753, 0.65253");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0090508, 0.016556, 0.027985, 0.054237, 0.085512, 0.13776, 0.22555, 0.37196, 0.61602", \
            "0.0096024, 0.017192, 0.028181, 0.054343, 0.085536, 0.13777, 0.22557, 0.37198, 0.61604", \
            "0.011914, 0.018979, 0.029424, 0.054696, 0.085668, 0.13782, 0.22558, 0.37201, 0.61604", \
            "0.015779, 0.022692, 0.032737, 0.05688, 0.08725, 0.13835, 0.22576, 0.37201, 0.61606", \
            "0.021994, 0.028924, 0.038036, 0.062921, 0.091273, 0.14041, 0.22686, 0.37274, 0.61625", \
            "0.031637, 0.038905, 0.048445, 0.069682, 0.097524, 0.1459, 0.23109, 0.37427, 0.61768", \
            "0.046522, 0.054192, 0.064868, 0.084734, 0.11032, 0.1582, 0.23692, 0.38192, 0.6222", \
            "0.069827, 0.077794, 0.089632, 0.11096, 0.13462, 0.17925, 0.2571, 0.39493, 0.63762");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.01547, 0.01597, 0.01669, 0.01735, 0.01761, 0.01778, 0.01789, 0.01795, 0.018", \
            "0.01533, 0.01559, 0.01609, 0.01673, 0.01707, 0.01732, 0.0175, 0.01761, 0.01768", \
            "0.01593, 0.01574, 0.01609, 0.01664, 0.01699, 0.01728, 0.0175, 0.01765, 0.01775", \
            "0.01754, 0.01658, 0.01666, 0.01705, 0.01735, 0.01766, 0.01791, 0.01809, 0.01823", \
            "0.02107, 0.0189, 0.01852, 0.01869, 0.01885, 0.01907, 0.01932, 0.01953, 0.01969", \
            "0.02816, 0.02434, 0.02319, 0.02282, 0.02279, 0.02281, 0.02298, 0.02318, 0.02335", \
            "0.04207, 0.03634, 0.0337, 0.03239, 0.03201, 0.03178, 0.03188, 0.03183, 0.03191", \
            "0.06912, 0.0616, 0.05645, 0.05325, 0.05209, 0.05119, 0.05063, 0.05051, 0.05047");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.02321, 0.02422, 0.02506, 0.02567, 0.02589, 0.02604, 0.02613, 0.02619, 0.02623", \
            "0.02318, 0.02373, 0.02443, 0.02515, 0.02548, 0.02572, 0.02588, 0.02598, 0.02605", \
            "0.02377, 0.02383, 0.02439, 0.02508, 0.02545, 0.02574, 0.02595, 0.02609, 0.02618", \
            "0.02536, 0.02459, 0.02489, 0.02551, 0.02587, 0.0262, 0.02645, 0.02663, 0.02675", \
            "0.02891, 0.02688, 0.0267, 0.02715, 0.02744, 0.02773, 0.028, 0.02821, 0.02837", \
            "0.03612, 0.03241, 0.03136, 0.03126, 0.03141, 0.03168, 0.03189, 0.0321, 0.03227", \
            "0.05018, 0.04464, 0.04193, 0.04078, 0.04066, 0.04071, 0.04116, 0.04114, 0.04119", \
            "0.0773, 0.07013, 0.06486, 0.06157, 0.06057, 0.06011, 0.06016, 0.05945, 0.0601");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00478418;
      rise_capacitance : 0.00478388;
      fall_capacitance : 0.00478418;
    }
  }
}
