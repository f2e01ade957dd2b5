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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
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
  lu_table_template (CONSTRAINT_4x4_impulse_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_impulse_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 53.963;
    leakage_power () {
      when : "!A&!B&Y";
      value : 81.3167;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 75.2774;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 45.2567;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 14.0011;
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
          values ("0.005368, 0.0054643, 0.005547, 0.0056067, 0.0056302, 0.0056401, 0.0056098, 0.0054645, 0.0050818", \
            "0.0052191, 0.005294, 0.0053874, 0.005489, 0.0055407, 0.0055749, 0.0055637, 0.0054334, 0.0050627", \
            "0.0051647, 0.0052246, 0.0053045, 0.0054086, 0.0054723, 0.0055209, 0.0055246, 0.0054084, 0.0050497", \
            "0.0051255, 0.0051666, 0.0052256, 0.005314, 0.0053801, 0.0054421, 0.0054649, 0.0053706, 0.0050341", \
            "0.0051911, 0.0051889, 0.0052067, 0.0052532, 0.0052997, 0.0053555, 0.0053923, 0.0053252, 0.0050218", \
            "0.0057221, 0.0055852, 0.0054729, 0.0053943, 0.0053709, 0.0053688, 0.0053747, 0.0053158, 0.0050476", \
            "0.007567, 0.0071592, 0.0067138, 0.0062725, 0.0060365, 0.0058417, 0.0056868, 0.0055332, 0.0052476", \
            "0.011973, 0.01126, 0.010326, 0.0091813, 0.0084571, 0.0077704, 0.0071519, 0.0066159, 0.0060814");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0016452, 0.0017006, 0.0017431, 0.0017745, 0.0017894, 0.0018026, 0.0018151, 0.0018274, 0.0018396", \
            "0.0015413, 0.0016222, 0.0017102, 0.0017882, 0.0018249, 0.0018537, 0.0018768, 0.0018958, 0.0019123", \
            "0.0015278, 0.001588, 0.0016744, 0.0017692, 0.0018184, 0.0018577, 0.0018887, 0.0019132, 0.0019333", \
            "0.0016206, 0.0016292, 0.0016728, 0.0017533, 0.0018077, 0.0018559, 0.0018948, 0.0019257, 0.0019502", \
            "0.0019754, 0.0019018, 0.0018433, 0.0018311, 0.0018514, 0.0018832, 0.0019175, 0.0019462, 0.0019704", \
            "0.0029067, 0.0027171, 0.002489, 0.0022598, 0.0021547, 0.002088, 0.0020537, 0.0020412, 0.0020376", \
            "0.0050462, 0.0047091, 0.0042357, 0.0036267, 0.003246, 0.0029095, 0.0026409, 0.0024465, 0.0023154", \
            "0.0096394, 0.0091365, 0.0083607, 0.0071963, 0.0063332, 0.0054448, 0.0046114, 0.0039041, 0.0033496");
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
          values ("0.0048443, 0.0050095, 0.0051519, 0.0052536, 0.0052931, 0.0053137, 0.0052904, 0.0051512, 0.0047725", \
            "0.004718, 0.004809, 0.0049431, 0.0050992, 0.0051804, 0.0052377, 0.0052435, 0.0051252, 0.0047636", \
            "0.0047448, 0.0047843, 0.0048705, 0.005011, 0.0051034, 0.0051788, 0.0052035, 0.0051033, 0.0047557", \
            "0.0048904, 0.0048646, 0.0048739, 0.0049459, 0.0050221, 0.0051028, 0.0051466, 0.0050704, 0.0047458", \
            "0.0053005, 0.0051848, 0.0050833, 0.0050231, 0.0050277, 0.0050649, 0.0050997, 0.0050396, 0.0047442", \
            "0.0062911, 0.0060352, 0.0057652, 0.0054899, 0.0053486, 0.0052501, 0.005188, 0.005092, 0.0048048", \
            "0.0085245, 0.0080477, 0.0074994, 0.0068717, 0.0064765, 0.0061075, 0.0057886, 0.0055009, 0.0051192", \
            "0.013325, 0.012553, 0.011561, 0.01033, 0.0095008, 0.0086485, 0.0078119, 0.0070369, 0.0062782");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.00054674, -0.00033038, -0.00018047, -9.1542e-5, -6.0332e-5, -4.0563e-5, -2.8161e-5, -2.0484e-5, -1.5686e-5", \
            "-0.00076632, -0.00058188, -0.00037233, -0.00019412, -0.00011878, -6.708e-5, -3.3058e-5, -1.151e-5, 1.9491e-6", \
            "-0.00079149, -0.00067207, -0.00048643, -0.00028201, -0.0001816, -0.00010801, -5.7314e-5, -2.4326e-5, -3.4372e-6", \
            "-0.00068771, -0.00066571, -0.00056504, -0.00038552, -0.0002697, -0.00017254, -0.00010052, -5.1022e-5, -1.8662e-5", \
            "-0.00029532, -0.00039904, -0.00044935, -0.00040048, -0.00032177, -0.00023043, -0.00014645, -8.3799e-5, -3.9829e-5", \
            "0.00071175, 0.00043864, 0.00016795, -4.9355e-5, -0.00011693, -0.00012869, -0.000103, -6.3539e-5, -2.9929e-5", \
            "0.0029884, 0.0024963, 0.0019021, 0.0012469, 0.00087962, 0.00058155, 0.00037007, 0.00023946, 0.0001654", \
            "0.0078428, 0.0070907, 0.0060657, 0.0047217, 0.0038291, 0.0029671, 0.0021914, 0.0015573, 0.0010793");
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
          values ("-0.0019166, -0.0020604, -0.0020894, -0.0021137, -0.0021336, -0.0021499, -0.0021638");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0020715, 0.0020997, 0.0021146, 0.0021302, 0.0021451, 0.0021587, 0.002171");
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
          values ("-0.00046057, -0.00046056, -0.00046056, -0.00046055, -0.00046053, -0.00046051, -0.00046046");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00046083, 0.00046083, 0.00046083, 0.00046084, 0.00046086, 0.00046089, 0.00046094");
        }
      }
    }
  }
}
