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
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
  cell (sg13g2_or2_2) {
    area : 10.8864;
    cell_leakage_power : 141.288;
    leakage_power () {
      when : "!A&!B&!X";
      value : 217.134;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 139.159;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 116.83;
    }
    leakage_power () {
      when : "A&B&X";
      value : 92.0272;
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
      function : "A|B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.059129, 0.073269, 0.091783, 0.12978, 0.17313, 0.24443, 0.36352, 0.56182, 0.89218", \
            "0.07656, 0.090649, 0.10911, 0.1471, 0.19048, 0.2618, 0.38092, 0.57924, 0.90961", \
            "0.094134, 0.10813, 0.12656, 0.16451, 0.20792, 0.27927, 0.39841, 0.59675, 0.92714", \
            "0.1245, 0.13959, 0.1582, 0.19617, 0.23941, 0.31075, 0.42993, 0.62827, 0.95868", \
            "0.16859, 0.18666, 0.20667, 0.24491, 0.28795, 0.35917, 0.47806, 0.67637, 1.0067", \
            "0.2292, 0.25176, 0.27512, 0.31455, 0.35772, 0.42857, 0.54702, 0.74513, 1.0752", \
            "0.30978, 0.3377, 0.36696, 0.41073, 0.4542, 0.5249, 0.64332, 0.84059, 1.17", \
            "0.41566, 0.44917, 0.48643, 0.53998, 0.58685, 0.65779, 0.77623, 0.97298, 1.3026");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015494, 0.027944, 0.050279, 0.10272, 0.16478, 0.26776, 0.44033, 0.72802, 1.2075", \
            "0.015499, 0.028055, 0.050366, 0.10277, 0.1648, 0.26776, 0.44034, 0.72802, 1.2075", \
            "0.01572, 0.028198, 0.0505, 0.10282, 0.16479, 0.2678, 0.44035, 0.72803, 1.2075", \
            "0.019458, 0.030523, 0.051569, 0.10316, 0.1651, 0.26795, 0.44044, 0.72808, 1.2076", \
            "0.026552, 0.037253, 0.056118, 0.1052, 0.16612, 0.2685, 0.4406, 0.72816, 1.2077", \
            "0.037743, 0.049331, 0.065932, 0.11041, 0.16914, 0.26998, 0.44273, 0.72913, 1.2082", \
            "0.054578, 0.068021, 0.084649, 0.12278, 0.17656, 0.27459, 0.4447, 0.73188, 1.2099", \
            "0.079918, 0.095164, 0.11462, 0.14953, 0.19546, 0.2855, 0.45125, 0.73616, 1.2125");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11145, 0.13028, 0.15155, 0.18784, 0.22487, 0.28304, 0.37852, 0.53672, 0.79987", \
            "0.12565, 0.14445, 0.16571, 0.202, 0.23902, 0.2972, 0.39268, 0.55087, 0.81402", \
            "0.13843, 0.15722, 0.17846, 0.21476, 0.25179, 0.30996, 0.40545, 0.56365, 0.8268", \
            "0.16274, 0.18147, 0.20269, 0.23906, 0.27614, 0.33432, 0.4298, 0.588, 0.85117", \
            "0.20126, 0.22165, 0.24415, 0.28167, 0.31925, 0.37767, 0.47308, 0.63124, 0.89434", \
            "0.25447, 0.27758, 0.3026, 0.34251, 0.38139, 0.44093, 0.53735, 0.69549, 0.95828", \
            "0.32482, 0.35192, 0.38141, 0.42592, 0.46688, 0.5276, 0.62426, 0.78386, 1.047", \
            "0.41856, 0.45034, 0.48651, 0.53958, 0.58542, 0.64965, 0.74829, 0.9082, 1.1731");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026553, 0.038632, 0.055987, 0.093109, 0.13684, 0.21093, 0.33746, 0.55042, 0.90638", \
            "0.02655, 0.038651, 0.056082, 0.093176, 0.13688, 0.21094, 0.33747, 0.55042, 0.90638", \
            "0.026549, 0.038709, 0.056202, 0.093303, 0.13695, 0.21097, 0.33749, 0.55043, 0.90639", \
            "0.0271, 0.039036, 0.056453, 0.093722, 0.13724, 0.21116, 0.33754, 0.55047, 0.90642", \
            "0.03215, 0.043928, 0.060652, 0.096553, 0.13947, 0.21254, 0.33815, 0.55072, 0.90649", \
            "0.041378, 0.05337, 0.069568, 0.10422, 0.14569, 0.21723, 0.3412, 0.55238, 0.90716", \
            "0.057234, 0.069876, 0.086002, 0.11813, 0.15707, 0.22609, 0.34764, 0.55619, 0.91058", \
            "0.08169, 0.095416, 0.11339, 0.14441, 0.1801, 0.24328, 0.35968, 0.56527, 0.91847");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00856, 0.0089, 0.009226, 0.009497, 0.009607, 0.009681, 0.009732, 0.009766, 0.009791", \
            "0.008511, 0.008809, 0.009093, 0.009372, 0.009505, 0.009599, 0.009665, 0.009708, 0.009739", \
            "0.008483, 0.008713, 0.008967, 0.009248, 0.009397, 0.009514, 0.009599, 0.009656, 0.009696", \
            "0.008555, 0.008675, 0.00887, 0.009135, 0.009297, 0.009437, 0.009547, 0.009626, 0.00968", \
            "0.008901, 0.008859, 0.008967, 0.009175, 0.009337, 0.009498, 0.009626, 0.009728, 0.009802", \
            "0.009879, 0.009555, 0.009532, 0.009639, 0.00976, 0.009915, 0.01007, 0.01018, 0.01028", \
            "0.01214, 0.01133, 0.0111, 0.01104, 0.01108, 0.01118, 0.01132, 0.01144, 0.01155", \
            "0.01685, 0.01534, 0.01471, 0.01438, 0.01429, 0.01428, 0.01435, 0.01445, 0.01458");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011, 0.01109, 0.01139, 0.01171, 0.01186, 0.01196, 0.01202, 0.01207, 0.01209", \
            "0.01088, 0.01096, 0.01125, 0.01157, 0.01172, 0.01183, 0.0119, 0.01194, 0.01197", \
            "0.01082, 0.01089, 0.01116, 0.01148, 0.01164, 0.01175, 0.01182, 0.01187, 0.0119", \
            "0.01081, 0.01082, 0.01104, 0.01136, 0.01152, 0.01165, 0.01174, 0.0118, 0.01184", \
            "0.011, 0.01084, 0.01097, 0.01124, 0.01143, 0.01158, 0.01169, 0.01176, 0.01181", \
            "0.01169, 0.01121, 0.0112, 0.01137, 0.01153, 0.0117, 0.01185, 0.01194, 0.01201", \
            "0.01357, 0.01262, 0.01235, 0.01234, 0.01243, 0.01256, 0.01272, 0.01288, 0.01297", \
            "0.01784, 0.01627, 0.01556, 0.01526, 0.01522, 0.01527, 0.01538, 0.01551, 0.01567");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.054428, 0.06828, 0.086608, 0.12441, 0.16763, 0.23881, 0.3578, 0.55601, 0.88629", \
            "0.071703, 0.085451, 0.10371, 0.14152, 0.18481, 0.25604, 0.37506, 0.57328, 0.90357", \
            "0.088871, 0.10256, 0.12076, 0.15853, 0.20183, 0.27309, 0.39214, 0.59039, 0.92069", \
            "0.1166, 0.13186, 0.15048, 0.1882, 0.23139, 0.30261, 0.42166, 0.61992, 0.95023", \
            "0.15608, 0.17455, 0.19476, 0.23292, 0.27596, 0.34675, 0.46565, 0.66376, 0.994", \
            "0.20954, 0.23264, 0.25657, 0.29613, 0.3392, 0.41004, 0.52823, 0.72603, 1.0561", \
            "0.27944, 0.30787, 0.33818, 0.38299, 0.42659, 0.49706, 0.61515, 0.81201, 1.1417", \
            "0.36822, 0.40207, 0.44096, 0.49716, 0.5454, 0.61683, 0.73519, 0.93186, 1.2606");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.014715, 0.027237, 0.049737, 0.10233, 0.16446, 0.26749, 0.4401, 0.72781, 1.2073", \
            "0.014747, 0.027356, 0.049828, 0.10236, 0.16448, 0.2675, 0.4401, 0.72781, 1.2073", \
            "0.015443, 0.027689, 0.050016, 0.10248, 0.16452, 0.26754, 0.44013, 0.72783, 1.2074", \
            "0.01995, 0.030873, 0.051508, 0.10302, 0.16464, 0.26754, 0.44013, 0.72784, 1.2074", \
            "0.027549, 0.038293, 0.056737, 0.10531, 0.1659, 0.26844, 0.44051, 0.72792, 1.2074", \
            "0.039414, 0.051273, 0.067726, 0.11126, 0.1695, 0.27029, 0.4419, 0.72876, 1.2078", \
            "0.057616, 0.071402, 0.088438, 0.12566, 0.17838, 0.27521, 0.44517, 0.73242, 1.2093", \
            "0.085979, 0.10139, 0.12192, 0.15689, 0.20135, 0.28969, 0.45299, 0.73682, 1.215");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10349, 0.12233, 0.14361, 0.17991, 0.21694, 0.27512, 0.3706, 0.52879, 0.79194", \
            "0.11638, 0.13517, 0.15639, 0.19267, 0.22971, 0.28789, 0.38338, 0.54157, 0.80473", \
            "0.13057, 0.14932, 0.17051, 0.20678, 0.24382, 0.30201, 0.39751, 0.55572, 0.81889", \
            "0.15931, 0.17796, 0.19912, 0.23546, 0.27253, 0.33072, 0.42622, 0.58445, 0.84762", \
            "0.20427, 0.22488, 0.24734, 0.28491, 0.32248, 0.3809, 0.47624, 0.6344, 0.89751", \
            "0.26439, 0.28826, 0.31347, 0.35281, 0.39125, 0.45059, 0.54751, 0.70556, 0.96829", \
            "0.34276, 0.37063, 0.4008, 0.4447, 0.48461, 0.54432, 0.64065, 0.80037, 1.0644", \
            "0.44578, 0.47798, 0.515, 0.56814, 0.61268, 0.67487, 0.77161, 0.93038, 1.1953");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026548, 0.038634, 0.055985, 0.09311, 0.13684, 0.21093, 0.33746, 0.55042, 0.90637", \
            "0.026553, 0.038675, 0.056095, 0.093188, 0.13689, 0.21095, 0.33747, 0.55042, 0.90638", \
            "0.026554, 0.038726, 0.056223, 0.09333, 0.13696, 0.21097, 0.33749, 0.55043, 0.90639", \
            "0.027537, 0.039322, 0.056635, 0.093775, 0.13732, 0.21114, 0.33758, 0.55049, 0.9064", \
            "0.035486, 0.046287, 0.062203, 0.097588, 0.1403, 0.21283, 0.33824, 0.55073, 0.90652", \
            "0.048456, 0.059149, 0.073435, 0.10587, 0.14696, 0.21858, 0.34309, 0.55341, 0.90701", \
            "0.067474, 0.078959, 0.093241, 0.1215, 0.15857, 0.2257, 0.34851, 0.55746, 0.91273", \
            "0.095911, 0.10824, 0.12471, 0.15182, 0.18358, 0.24371, 0.35873, 0.56416, 0.91963");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007084, 0.007486, 0.007833, 0.008085, 0.008171, 0.008218, 0.008243, 0.008257, 0.008266", \
            "0.0069, 0.007226, 0.007524, 0.007802, 0.007925, 0.008002, 0.008048, 0.008072, 0.008086", \
            "0.006816, 0.007059, 0.007323, 0.007607, 0.007752, 0.007858, 0.007927, 0.007967, 0.00799", \
            "0.006843, 0.006971, 0.007174, 0.007442, 0.007604, 0.007734, 0.007832, 0.007895, 0.007935", \
            "0.007175, 0.007128, 0.007241, 0.007453, 0.007615, 0.00777, 0.007888, 0.007976, 0.008036", \
            "0.008174, 0.007817, 0.007795, 0.007906, 0.008028, 0.008178, 0.008323, 0.008429, 0.00851", \
            "0.01051, 0.009613, 0.009366, 0.009311, 0.009359, 0.009456, 0.009589, 0.00973, 0.009814", \
            "0.01541, 0.01375, 0.01306, 0.01272, 0.01263, 0.01263, 0.01269, 0.0128, 0.0129");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01068, 0.01077, 0.01107, 0.01139, 0.01154, 0.01164, 0.01171, 0.01175, 0.01178", \
            "0.01053, 0.01061, 0.01088, 0.0112, 0.01135, 0.01146, 0.01154, 0.01158, 0.01161", \
            "0.01049, 0.01054, 0.01079, 0.0111, 0.01126, 0.01138, 0.01147, 0.01152, 0.01156", \
            "0.01059, 0.01055, 0.01073, 0.01102, 0.01119, 0.01134, 0.01144, 0.01152, 0.01156", \
            "0.01111, 0.01082, 0.01088, 0.0111, 0.01127, 0.01144, 0.01156, 0.01166, 0.01172", \
            "0.01233, 0.01163, 0.01151, 0.0116, 0.01173, 0.01189, 0.01206, 0.01216, 0.01224", \
            "0.0148, 0.01354, 0.01311, 0.013, 0.01305, 0.01316, 0.0133, 0.01345, 0.01355", \
            "0.01966, 0.01777, 0.01678, 0.01633, 0.01623, 0.01624, 0.01632, 0.01644, 0.01661");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269403;
      rise_capacitance : 0.00268333;
      fall_capacitance : 0.00269403;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001434, -0.001541, -0.001562, -0.00158, -0.001595, -0.001607, -0.001617");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001549, 0.00157, 0.001582, 0.001593, 0.001604, 0.001615, 0.001624");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279862;
      rise_capacitance : 0.00279853;
      fall_capacitance : 0.00279862;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003479, -0.0003479, -0.0003479, -0.0003479, -0.0003478, -0.0003477, -0.0003475");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003488, 0.0003488, 0.0003488, 0.0003488, 0.0003489, 0.000349, 0.0003492");
        }
      }
    }
  }
}
