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
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 53.9638;
    leakage_power () {
      when : "!A&!B&Y";
      value : 81.3175;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 75.2781;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 45.2574;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 14.002;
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043837, 0.061828, 0.096887, 0.17417, 0.26377, 0.41176, 0.65944, 1.0721, 1.7599", \
            "0.058029, 0.075841, 0.11097, 0.18855, 0.27836, 0.42652, 0.67433, 1.0871, 1.775", \
            "0.069258, 0.088551, 0.12358, 0.20118, 0.29108, 0.43935, 0.68725, 1.1001, 1.788", \
            "0.084377, 0.10855, 0.14789, 0.22554, 0.3155, 0.46388, 0.7119, 1.1249, 1.8129", \
            "0.10303, 0.13596, 0.18625, 0.27403, 0.36421, 0.51272, 0.76088, 1.174, 1.8621", \
            "0.12368, 0.17023, 0.23925, 0.35243, 0.45816, 0.61071, 0.85916, 1.2725, 1.9607", \
            "0.15046, 0.21387, 0.30865, 0.46214, 0.59998, 0.78821, 1.0557, 1.4697, 2.1581", \
            "0.18677, 0.27199, 0.40027, 0.6092, 0.79592, 1.0451, 1.3847, 1.8572, 2.554");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028884, 0.052954, 0.10104, 0.20835, 0.33327, 0.53985, 0.88574, 1.4622, 2.423", \
            "0.029688, 0.053022, 0.10105, 0.20838, 0.33328, 0.53985, 0.88574, 1.4622, 2.423", \
            "0.034744, 0.055822, 0.10133, 0.20838, 0.33328, 0.53986, 0.88575, 1.4622, 2.423", \
            "0.045515, 0.067232, 0.10816, 0.20927, 0.33332, 0.53994, 0.88576, 1.4622, 2.423", \
            "0.065917, 0.090099, 0.13251, 0.22307, 0.33854, 0.53992, 0.88594, 1.4623, 2.423", \
            "0.10319, 0.13175, 0.18005, 0.27288, 0.3749, 0.55881, 0.8888, 1.4626, 2.4233", \
            "0.16301, 0.19949, 0.2597, 0.36861, 0.47847, 0.64646, 0.94182, 1.4782, 2.4232", \
            "0.25274, 0.30214, 0.38315, 0.52336, 0.65688, 0.84881, 1.1384, 1.6129, 2.4811");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023265, 0.030602, 0.044415, 0.074318, 0.10875, 0.16548, 0.26027, 0.41812, 0.68108", \
            "0.039603, 0.048036, 0.061869, 0.091858, 0.12634, 0.1831, 0.27792, 0.43578, 0.69875", \
            "0.051581, 0.063017, 0.07956, 0.10958, 0.14406, 0.20083, 0.29566, 0.45352, 0.7165", \
            "0.069032, 0.085265, 0.10883, 0.14497, 0.17944, 0.23614, 0.33095, 0.4888, 0.75177", \
            "0.093208, 0.11669, 0.15129, 0.20446, 0.24905, 0.30748, 0.40204, 0.55978, 0.82271", \
            "0.12504, 0.15881, 0.20963, 0.28914, 0.35598, 0.43971, 0.54534, 0.70266, 0.96521", \
            "0.16541, 0.21314, 0.28636, 0.4038, 0.50438, 0.63102, 0.78967, 0.98643, 1.2512", \
            "0.21505, 0.28139, 0.38472, 0.554, 0.70225, 0.89234, 1.1331, 1.4314, 1.7985");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014076, 0.023134, 0.041009, 0.080845, 0.1272, 0.20385, 0.33216, 0.54595, 0.90221", \
            "0.019935, 0.026382, 0.041897, 0.08091, 0.12722, 0.20387, 0.33216, 0.54595, 0.90221", \
            "0.027931, 0.034914, 0.047349, 0.082065, 0.12727, 0.2039, 0.33219, 0.54596, 0.90222", \
            "0.041537, 0.051216, 0.065016, 0.092437, 0.13153, 0.20425, 0.33226, 0.54602, 0.90226", \
            "0.063869, 0.078343, 0.098207, 0.12838, 0.158, 0.21791, 0.33498, 0.5462, 0.90238", \
            "0.099317, 0.12167, 0.15208, 0.19634, 0.23314, 0.28123, 0.37311, 0.55791, 0.90273", \
            "0.15513, 0.18957, 0.23681, 0.30526, 0.36046, 0.42865, 0.51627, 0.65493, 0.9438", \
            "0.24507, 0.29719, 0.36959, 0.47593, 0.56195, 0.66672, 0.7957, 0.95639, 1.1768");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005368, 0.005464, 0.005547, 0.005607, 0.00563, 0.00564, 0.00561, 0.005465, 0.005082", \
            "0.005219, 0.005294, 0.005387, 0.005489, 0.005541, 0.005575, 0.005564, 0.005433, 0.005063", \
            "0.005165, 0.005225, 0.005304, 0.005409, 0.005472, 0.005521, 0.005525, 0.005408, 0.00505", \
            "0.005126, 0.005167, 0.005226, 0.005314, 0.00538, 0.005442, 0.005465, 0.005371, 0.005034", \
            "0.005191, 0.005189, 0.005207, 0.005253, 0.0053, 0.005356, 0.005392, 0.005325, 0.005022", \
            "0.005722, 0.005585, 0.005473, 0.005394, 0.005371, 0.005369, 0.005375, 0.005316, 0.005048", \
            "0.007567, 0.007159, 0.006714, 0.006272, 0.006037, 0.005842, 0.005687, 0.005533, 0.005248", \
            "0.01197, 0.01126, 0.01033, 0.009181, 0.008457, 0.00777, 0.007152, 0.006616, 0.006081");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001645, 0.001701, 0.001743, 0.001774, 0.001789, 0.001803, 0.001815, 0.001827, 0.00184", \
            "0.001541, 0.001622, 0.00171, 0.001788, 0.001825, 0.001854, 0.001877, 0.001896, 0.001912", \
            "0.001528, 0.001588, 0.001674, 0.001769, 0.001818, 0.001858, 0.001889, 0.001913, 0.001933", \
            "0.001621, 0.001629, 0.001673, 0.001753, 0.001808, 0.001856, 0.001895, 0.001926, 0.00195", \
            "0.001975, 0.001902, 0.001843, 0.001831, 0.001851, 0.001883, 0.001918, 0.001946, 0.00197", \
            "0.002907, 0.002717, 0.002489, 0.00226, 0.002155, 0.002088, 0.002054, 0.002041, 0.002038", \
            "0.005046, 0.004709, 0.004236, 0.003627, 0.003246, 0.00291, 0.002641, 0.002447, 0.002315", \
            "0.009639, 0.009137, 0.008361, 0.007196, 0.006333, 0.005445, 0.004611, 0.003904, 0.00335");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035143, 0.053654, 0.08918, 0.16679, 0.25652, 0.4046, 0.65233, 1.0651, 1.7529", \
            "0.048707, 0.066502, 0.10187, 0.17983, 0.26986, 0.41821, 0.66613, 1.079, 1.7669", \
            "0.058923, 0.080871, 0.11579, 0.19356, 0.28363, 0.43208, 0.68013, 1.0931, 1.7811", \
            "0.073039, 0.10235, 0.14458, 0.22175, 0.3116, 0.46002, 0.70815, 1.1212, 1.8093", \
            "0.091928, 0.13149, 0.1893, 0.28003, 0.36928, 0.51721, 0.76504, 1.1781, 1.8661", \
            "0.11697, 0.16958, 0.24852, 0.37464, 0.48438, 0.63411, 0.88092, 1.2931, 1.9808", \
            "0.14965, 0.21929, 0.32488, 0.49829, 0.65186, 0.85202, 1.1162, 1.5264, 2.2123", \
            "0.19146, 0.28359, 0.42395, 0.6569, 0.86789, 1.148, 1.5171, 1.9966, 2.6813");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028851, 0.052957, 0.10104, 0.20835, 0.33327, 0.53985, 0.88574, 1.4622, 2.423", \
            "0.033169, 0.053722, 0.10106, 0.20838, 0.33328, 0.53985, 0.88574, 1.4622, 2.423", \
            "0.043527, 0.060306, 0.10225, 0.20837, 0.33329, 0.53986, 0.88575, 1.4622, 2.423", \
            "0.057069, 0.079018, 0.11419, 0.20979, 0.33335, 0.53992, 0.88579, 1.4623, 2.423", \
            "0.078756, 0.10772, 0.1503, 0.23101, 0.34039, 0.53996, 0.88595, 1.4624, 2.4231", \
            "0.11258, 0.15154, 0.20919, 0.30162, 0.39307, 0.56498, 0.88815, 1.4624, 2.4232", \
            "0.16734, 0.21894, 0.29704, 0.42346, 0.53486, 0.68755, 0.96078, 1.479, 2.4236", \
            "0.25949, 0.32775, 0.43166, 0.6038, 0.75797, 0.96035, 1.2321, 1.6649, 2.4918");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020111, 0.027309, 0.040902, 0.070528, 0.1048, 0.16138, 0.25605, 0.4138, 0.67669", \
            "0.034073, 0.044109, 0.058246, 0.088054, 0.12243, 0.17909, 0.27383, 0.43161, 0.69452", \
            "0.043173, 0.057002, 0.07546, 0.10567, 0.14008, 0.19678, 0.29155, 0.44936, 0.71229", \
            "0.055923, 0.075696, 0.10228, 0.14077, 0.17536, 0.23202, 0.32677, 0.48461, 0.74755", \
            "0.072833, 0.10145, 0.14064, 0.19765, 0.24401, 0.30318, 0.39771, 0.55553, 0.81844", \
            "0.09379, 0.13493, 0.19247, 0.27793, 0.34769, 0.43367, 0.54086, 0.6982, 0.96085", \
            "0.11753, 0.17586, 0.259, 0.38545, 0.49065, 0.62105, 0.78259, 0.98126, 1.2466", \
            "0.14047, 0.22182, 0.33993, 0.52337, 0.6791, 0.87537, 1.121, 1.4229, 1.7925");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0099191, 0.018798, 0.036594, 0.076358, 0.12266, 0.19923, 0.32745, 0.54115, 0.89732", \
            "0.017762, 0.023481, 0.037891, 0.07642, 0.12267, 0.19926, 0.32746, 0.54116, 0.89732", \
            "0.025468, 0.032776, 0.0443, 0.077858, 0.12276, 0.1993, 0.32747, 0.54117, 0.89732", \
            "0.038441, 0.048778, 0.062886, 0.089122, 0.12759, 0.19951, 0.32759, 0.54124, 0.89734", \
            "0.059664, 0.075219, 0.095772, 0.12622, 0.15509, 0.21405, 0.33053, 0.54145, 0.89745", \
            "0.094042, 0.11769, 0.14905, 0.19394, 0.23091, 0.27896, 0.36922, 0.55357, 0.89795", \
            "0.15017, 0.18582, 0.23374, 0.30264, 0.35804, 0.42655, 0.51395, 0.65152, 0.93961", \
            "0.24443, 0.29697, 0.36939, 0.47501, 0.56045, 0.6649, 0.79357, 0.95421, 1.1737");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004844, 0.005009, 0.005152, 0.005254, 0.005293, 0.005314, 0.00529, 0.005151, 0.004773", \
            "0.004718, 0.004809, 0.004943, 0.005099, 0.00518, 0.005238, 0.005243, 0.005125, 0.004764", \
            "0.004745, 0.004784, 0.004871, 0.005011, 0.005103, 0.005179, 0.005204, 0.005103, 0.004756", \
            "0.00489, 0.004865, 0.004874, 0.004946, 0.005022, 0.005103, 0.005147, 0.00507, 0.004746", \
            "0.0053, 0.005185, 0.005083, 0.005023, 0.005028, 0.005065, 0.0051, 0.00504, 0.004744", \
            "0.006291, 0.006035, 0.005765, 0.00549, 0.005349, 0.00525, 0.005188, 0.005092, 0.004805", \
            "0.008525, 0.008048, 0.007499, 0.006872, 0.006477, 0.006107, 0.005789, 0.005501, 0.005119", \
            "0.01333, 0.01255, 0.01156, 0.01033, 0.009501, 0.008649, 0.007812, 0.007037, 0.006278");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0005467, -0.0003304, -0.0001805, -9.154e-5, -6.033e-5, -4.056e-5, -2.816e-5, -2.048e-5, -1.569e-5", \
            "-0.0007663, -0.0005819, -0.0003723, -0.0001941, -0.0001188, -6.708e-5, -3.306e-5, -1.151e-5, 1.949e-6", \
            "-0.0007915, -0.0006721, -0.0004864, -0.000282, -0.0001816, -0.000108, -5.731e-5, -2.433e-5, -3.437e-6", \
            "-0.0006877, -0.0006657, -0.000565, -0.0003855, -0.0002697, -0.0001725, -0.0001005, -5.102e-5, -1.866e-5", \
            "-0.0002953, -0.000399, -0.0004493, -0.0004005, -0.0003218, -0.0002304, -0.0001464, -8.38e-5, -3.983e-5", \
            "0.0007118, 0.0004386, 0.000168, -4.936e-5, -0.0001169, -0.0001287, -0.000103, -6.354e-5, -2.993e-5", \
            "0.002988, 0.002496, 0.001902, 0.001247, 0.0008796, 0.0005815, 0.0003701, 0.0002395, 0.0001654", \
            "0.007843, 0.007091, 0.006066, 0.004722, 0.003829, 0.002967, 0.002191, 0.001557, 0.001079");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0036097;
      rise_capacitance : 0.00359571;
      fall_capacitance : 0.0036097;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001917, -0.00206, -0.002089, -0.002114, -0.002134, -0.00215, -0.002164");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002071, 0.0021, 0.002115, 0.00213, 0.002145, 0.002159, 0.002171");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374908;
      rise_capacitance : 0.00374893;
      fall_capacitance : 0.00374908;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004606, -0.0004606, -0.0004606, -0.0004606, -0.0004605, -0.0004605, -0.0004605");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004608, 0.0004608, 0.0004608, 0.0004608, 0.0004609, 0.0004609, 0.0004609");
        }
      }
    }
  }
}
