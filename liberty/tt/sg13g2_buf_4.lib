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
  cell (sg13g2_buf_4) {
    area : 14.5152;
    cell_leakage_power : 308.389;
    leakage_power () {
      when : "!A&!X";
      value : 369.837;
    }
    leakage_power () {
      when : "A&X";
      value : 246.942;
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
          values ("0.058715, 0.075013, 0.09381, 0.13184, 0.17514, 0.24637, 0.36539, 0.56363, 0.89392", \
            "0.075757, 0.092009, 0.11072, 0.14873, 0.19206, 0.26332, 0.38238, 0.58063, 0.91093", \
            "0.093276, 0.10943, 0.12814, 0.16608, 0.20942, 0.28071, 0.39979, 0.59805, 0.92837", \
            "0.12343, 0.14104, 0.16001, 0.19791, 0.24106, 0.31229, 0.43138, 0.62965, 0.95998", \
            "0.16762, 0.1887, 0.20946, 0.24787, 0.29063, 0.36164, 0.48037, 0.67858, 1.0088", \
            "0.23039, 0.25613, 0.28048, 0.32081, 0.36368, 0.4343, 0.55242, 0.75027, 1.0801", \
            "0.31962, 0.35036, 0.38072, 0.42589, 0.4701, 0.53981, 0.65854, 0.85525, 1.184", \
            "0.44982, 0.48543, 0.52363, 0.5792, 0.62752, 0.69972, 0.81692, 1.0142, 1.3422");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.015882, 0.029309, 0.0514, 0.10353, 0.16549, 0.26846, 0.44104, 0.72875, 1.2083", \
            "0.015883, 0.029519, 0.051551, 0.10357, 0.1655, 0.26847, 0.44105, 0.72875, 1.2083", \
            "0.01619, 0.029862, 0.051707, 0.10368, 0.16556, 0.2685, 0.44107, 0.72876, 1.2083", \
            "0.020739, 0.032612, 0.053648, 0.10425, 0.16578, 0.26862, 0.44113, 0.7288, 1.2083", \
            "0.028834, 0.04052, 0.059215, 0.10714, 0.16766, 0.26933, 0.44134, 0.72896, 1.2084", \
            "0.041432, 0.054108, 0.070935, 0.11479, 0.17242, 0.27248, 0.44347, 0.73, 1.2088", \
            "0.060343, 0.074355, 0.091561, 0.1293, 0.18252, 0.27849, 0.44672, 0.73416, 1.2111", \
            "0.089186, 0.10418, 0.12422, 0.15976, 0.20435, 0.29541, 0.45894, 0.74459, 1.2143");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.052833, 0.067156, 0.08313, 0.11408, 0.14873, 0.20552, 0.30033, 0.45816, 0.72109", \
            "0.069484, 0.08369, 0.099656, 0.13066, 0.16534, 0.22216, 0.31699, 0.47483, 0.73777", \
            "0.085753, 0.099923, 0.1159, 0.14694, 0.18164, 0.23849, 0.33334, 0.4912, 0.75415", \
            "0.11075, 0.12651, 0.14326, 0.17458, 0.20916, 0.26597, 0.3608, 0.51864, 0.78159", \
            "0.14472, 0.16329, 0.18148, 0.21415, 0.24906, 0.30569, 0.40015, 0.55781, 0.82065", \
            "0.18707, 0.20972, 0.2309, 0.26527, 0.30104, 0.35717, 0.45164, 0.60877, 0.87109", \
            "0.23519, 0.26266, 0.28901, 0.32789, 0.36473, 0.42231, 0.51395, 0.67074, 0.93243", \
            "0.28184, 0.31431, 0.34801, 0.39603, 0.43722, 0.49706, 0.59307, 0.74538, 1.0065");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.013468, 0.024449, 0.041224, 0.07962, 0.12532, 0.20161, 0.32973, 0.54339, 0.89953", \
            "0.01349, 0.024789, 0.041361, 0.079673, 0.12534, 0.20163, 0.32973, 0.54339, 0.89953", \
            "0.01439, 0.025076, 0.041907, 0.079763, 0.12543, 0.20165, 0.32976, 0.54341, 0.89954", \
            "0.018856, 0.028691, 0.044443, 0.08111, 0.12594, 0.20186, 0.32983, 0.54345, 0.89957", \
            "0.026468, 0.035889, 0.050279, 0.08603, 0.1289, 0.2035, 0.33059, 0.54367, 0.89968", \
            "0.038599, 0.048348, 0.061151, 0.093641, 0.13641, 0.2081, 0.3339, 0.54585, 0.90025", \
            "0.057175, 0.06808, 0.080788, 0.10868, 0.14586, 0.21685, 0.34191, 0.55009, 0.90302", \
            "0.0857, 0.097775, 0.11271, 0.13867, 0.1716, 0.23446, 0.35642, 0.56268, 0.91354");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.0121, 0.01278, 0.01341, 0.01392, 0.01411, 0.01422, 0.01429, 0.01433, 0.01436", \
            "0.01179, 0.01237, 0.01291, 0.01342, 0.01366, 0.01382, 0.01393, 0.01399, 0.01403", \
            "0.01175, 0.01217, 0.01264, 0.01315, 0.01342, 0.01363, 0.01377, 0.01386, 0.01392", \
            "0.012, 0.01214, 0.0125, 0.01298, 0.01326, 0.01351, 0.0137, 0.01383, 0.01391", \
            "0.01292, 0.01258, 0.01276, 0.01317, 0.01344, 0.01369, 0.01391, 0.01408, 0.0142", \
            "0.01519, 0.014, 0.01389, 0.0141, 0.01435, 0.01455, 0.01478, 0.01498, 0.01514", \
            "0.01994, 0.01745, 0.01687, 0.01673, 0.01684, 0.01706, 0.01717, 0.01738, 0.01755", \
            "0.02937, 0.02527, 0.02372, 0.02301, 0.02286, 0.02287, 0.02292, 0.02317, 0.02326");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.016, 0.04, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ("0.01827, 0.01929, 0.01996, 0.02038, 0.02053, 0.02062, 0.02067, 0.02071, 0.02073", \
            "0.01802, 0.01884, 0.01947, 0.01998, 0.02019, 0.02032, 0.02041, 0.02047, 0.0205", \
            "0.01798, 0.01859, 0.01919, 0.01975, 0.02, 0.02018, 0.0203, 0.02038, 0.02043", \
            "0.01823, 0.01851, 0.01901, 0.01958, 0.01988, 0.02012, 0.02028, 0.02039, 0.02046", \
            "0.01913, 0.01888, 0.0192, 0.01974, 0.02006, 0.02033, 0.02053, 0.02068, 0.02078", \
            "0.02137, 0.02025, 0.02025, 0.0206, 0.02094, 0.02122, 0.02146, 0.02164, 0.02178", \
            "0.02611, 0.02373, 0.02319, 0.02319, 0.02339, 0.02366, 0.02401, 0.02418, 0.02433", \
            "0.03557, 0.03168, 0.03009, 0.02945, 0.02939, 0.02952, 0.02982, 0.03015, 0.03025");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00452253;
      rise_capacitance : 0.00452215;
      fall_capacitance : 0.00452253;
    }
  }
}
