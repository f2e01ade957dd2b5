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
  cell (sg13g2_nor2b_1) {
    area : 9.072;
    cell_leakage_power : 102.168;
    leakage_power () {
      when : "!A&!B_N&!Y";
      value : 99.0396;
    }
    leakage_power () {
      when : "!A&B_N&Y";
      value : 124.331;
    }
    leakage_power () {
      when : "A&!B_N&!Y";
      value : 67.0109;
    }
    leakage_power () {
      when : "A&B_N&!Y";
      value : 118.292;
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
      function : "!A&B_N";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035018, 0.053648, 0.089247, 0.1669, 0.25664, 0.40473, 0.65246, 1.0652, 1.753", \
            "0.048678, 0.066495, 0.10195, 0.17996, 0.27001, 0.41836, 0.66629, 1.0792, 1.7671", \
            "0.058896, 0.080882, 0.11584, 0.19368, 0.28377, 0.43224, 0.6803, 1.0933, 1.7812", \
            "0.073014, 0.10236, 0.14461, 0.22184, 0.31173, 0.46017, 0.70832, 1.1214, 1.8095", \
            "0.091906, 0.13151, 0.18934, 0.28008, 0.36937, 0.51735, 0.76519, 1.1782, 1.8663", \
            "0.11696, 0.1696, 0.24856, 0.37469, 0.48444, 0.6342, 0.88104, 1.2933, 1.981", \
            "0.14965, 0.21931, 0.32492, 0.49834, 0.65192, 0.85208, 1.1163, 1.5265, 2.2125", \
            "0.19147, 0.28362, 0.42399, 0.65695, 0.86794, 1.1481, 1.5171, 1.9967, 2.6814");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029157, 0.053329, 0.10142, 0.20872, 0.33363, 0.5402, 0.88609, 1.4626, 2.4234", \
            "0.033311, 0.053971, 0.10141, 0.20874, 0.33363, 0.5402, 0.88609, 1.4626, 2.4234", \
            "0.043671, 0.060492, 0.10254, 0.20873, 0.33365, 0.54021, 0.88609, 1.4626, 2.4234", \
            "0.05718, 0.079157, 0.1144, 0.21009, 0.3337, 0.54027, 0.88613, 1.4626, 2.4234", \
            "0.078851, 0.10783, 0.15044, 0.23125, 0.34068, 0.54031, 0.88629, 1.4627, 2.4234", \
            "0.11267, 0.15163, 0.20929, 0.30177, 0.39328, 0.56525, 0.88847, 1.4628, 2.4235", \
            "0.16743, 0.21902, 0.29713, 0.42357, 0.53499, 0.68773, 0.96103, 1.4793, 2.4239", \
            "0.25959, 0.32783, 0.43174, 0.60389, 0.75806, 0.96047, 1.2322, 1.6651, 2.4921");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020051, 0.027277, 0.040889, 0.070525, 0.1048, 0.16138, 0.25606, 0.4138, 0.67669", \
            "0.034019, 0.044078, 0.058228, 0.088046, 0.12243, 0.17909, 0.27382, 0.43161, 0.69452", \
            "0.043118, 0.05697, 0.075444, 0.10566, 0.14008, 0.19678, 0.29155, 0.44936, 0.71229", \
            "0.055865, 0.075665, 0.10226, 0.14076, 0.17535, 0.23202, 0.32677, 0.4846, 0.74755", \
            "0.072774, 0.10142, 0.14062, 0.19765, 0.24401, 0.30317, 0.39771, 0.55553, 0.81844", \
            "0.093736, 0.1349, 0.19245, 0.27792, 0.34769, 0.43367, 0.54086, 0.69819, 0.96085", \
            "0.11749, 0.17583, 0.25898, 0.38544, 0.49065, 0.62105, 0.78259, 0.98126, 1.2466", \
            "0.14045, 0.2218, 0.33992, 0.52336, 0.67909, 0.87536, 1.121, 1.4229, 1.7925");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0098963, 0.0188, 0.0366, 0.076361, 0.12266, 0.19923, 0.32745, 0.54115, 0.89732", \
            "0.017762, 0.023479, 0.037891, 0.076423, 0.12267, 0.19926, 0.32746, 0.54116, 0.89732", \
            "0.025464, 0.032778, 0.044301, 0.077859, 0.12276, 0.1993, 0.32747, 0.54117, 0.89732", \
            "0.038436, 0.048778, 0.062887, 0.089123, 0.1276, 0.19951, 0.32759, 0.54124, 0.89734", \
            "0.059656, 0.075217, 0.095774, 0.12622, 0.15509, 0.21405, 0.33053, 0.54145, 0.89745", \
            "0.094034, 0.11768, 0.14905, 0.19394, 0.23091, 0.27896, 0.36922, 0.55357, 0.89795", \
            "0.15017, 0.18582, 0.23374, 0.30264, 0.35804, 0.42655, 0.51395, 0.65152, 0.93961", \
            "0.24445, 0.29697, 0.36939, 0.47501, 0.56045, 0.6649, 0.79357, 0.95421, 1.1737");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004633, 0.004799, 0.004943, 0.005045, 0.005085, 0.005105, 0.005082, 0.004943, 0.004564", \
            "0.004509, 0.0046, 0.004734, 0.004891, 0.004972, 0.005029, 0.005035, 0.004917, 0.004555", \
            "0.004536, 0.004576, 0.004662, 0.004803, 0.004895, 0.00497, 0.004995, 0.004895, 0.004548", \
            "0.004682, 0.004656, 0.004666, 0.004738, 0.004814, 0.004894, 0.004938, 0.004862, 0.004538", \
            "0.005093, 0.004977, 0.004875, 0.004815, 0.00482, 0.004856, 0.004891, 0.004831, 0.004536", \
            "0.006083, 0.005827, 0.005557, 0.005282, 0.005141, 0.005042, 0.00498, 0.004884, 0.004597", \
            "0.008317, 0.00784, 0.007291, 0.006664, 0.006268, 0.0059, 0.005581, 0.005293, 0.004911", \
            "0.01312, 0.01235, 0.01135, 0.01012, 0.009293, 0.008441, 0.007605, 0.006829, 0.00607");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0003397, -0.0001216, 2.9e-5, 0.000118, 0.0001492, 0.000169, 0.0001814, 0.0001891, 0.000194", \
            "-0.0005591, -0.0003747, -0.0001648, 1.374e-5, 8.919e-5, 0.000141, 0.0001751, 0.0001967, 0.0002103", \
            "-0.000584, -0.0004646, -0.0002789, -7.425e-5, 2.619e-5, 9.987e-5, 0.0001507, 0.0001837, 0.0002048", \
            "-0.0004801, -0.0004581, -0.0003574, -0.0001778, -6.19e-5, 3.528e-5, 0.0001074, 0.000157, 0.0001895", \
            "-8.75e-5, -0.0001913, -0.0002416, -0.0001927, -0.000114, -2.261e-5, 6.152e-5, 0.0001242, 0.0001683", \
            "0.00092, 0.0006465, 0.0003758, 0.0001585, 9.094e-5, 7.922e-5, 0.0001049, 0.0001445, 0.0001782", \
            "0.003197, 0.002705, 0.00211, 0.001455, 0.001088, 0.0007895, 0.000578, 0.0004475, 0.0003736", \
            "0.008052, 0.007299, 0.006274, 0.00493, 0.004037, 0.003175, 0.002399, 0.001765, 0.001287");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07034, 0.088623, 0.12384, 0.20114, 0.2907, 0.43864, 0.68627, 1.0989, 1.7867", \
            "0.087035, 0.10517, 0.14039, 0.21788, 0.30758, 0.45564, 0.70334, 1.116, 1.8038", \
            "0.10206, 0.12015, 0.15538, 0.23301, 0.32277, 0.47089, 0.71866, 1.1314, 1.8192", \
            "0.12491, 0.14312, 0.17838, 0.25603, 0.34596, 0.4944, 0.74223, 1.155, 1.8429", \
            "0.15783, 0.17644, 0.21171, 0.28945, 0.37938, 0.52777, 0.77529, 1.1881, 1.876", \
            "0.20297, 0.22304, 0.25867, 0.33623, 0.42616, 0.57463, 0.82255, 1.2347, 1.9224", \
            "0.26317, 0.28644, 0.32423, 0.4019, 0.49171, 0.64002, 0.88818, 1.3008, 1.9875", \
            "0.34288, 0.37139, 0.41472, 0.49509, 0.58511, 0.73359, 0.98175, 1.3951, 2.0824");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029577, 0.053446, 0.10143, 0.20872, 0.33363, 0.5402, 0.88609, 1.4626, 2.4234", \
            "0.02961, 0.053462, 0.10145, 0.20874, 0.33363, 0.5402, 0.88609, 1.4626, 2.4234", \
            "0.029741, 0.053497, 0.10145, 0.20875, 0.33364, 0.54022, 0.8861, 1.4626, 2.4234", \
            "0.030594, 0.053962, 0.10162, 0.20874, 0.33369, 0.54028, 0.88613, 1.4626, 2.4234", \
            "0.032799, 0.055145, 0.10211, 0.209, 0.33383, 0.54027, 0.88618, 1.4627, 2.4235", \
            "0.038222, 0.058813, 0.10361, 0.20939, 0.33411, 0.54062, 0.88644, 1.4629, 2.4234", \
            "0.048572, 0.067811, 0.10888, 0.21097, 0.33472, 0.54103, 0.88679, 1.4631, 2.424", \
            "0.066216, 0.085051, 0.12295, 0.21798, 0.33818, 0.54283, 0.88774, 1.4637, 2.4243");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.056316, 0.064502, 0.07902, 0.1094, 0.14401, 0.20087, 0.29576, 0.45366, 0.71667", \
            "0.072571, 0.080821, 0.095416, 0.12585, 0.16049, 0.21736, 0.31226, 0.47018, 0.73319", \
            "0.087614, 0.095949, 0.11062, 0.14114, 0.17579, 0.23267, 0.32758, 0.48549, 0.74851", \
            "0.1097, 0.11857, 0.13378, 0.16468, 0.19937, 0.25627, 0.35114, 0.50903, 0.77202", \
            "0.14004, 0.14971, 0.16555, 0.19681, 0.23184, 0.28917, 0.38418, 0.54188, 0.80476", \
            "0.17912, 0.19041, 0.20779, 0.23984, 0.27478, 0.33186, 0.42721, 0.58584, 0.84871", \
            "0.22668, 0.24077, 0.2615, 0.29634, 0.33193, 0.38898, 0.48398, 0.6423, 0.90697", \
            "0.28079, 0.29901, 0.32558, 0.36739, 0.40617, 0.46496, 0.56111, 0.72008, 0.98379");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018581, 0.027389, 0.044817, 0.084131, 0.13031, 0.20689, 0.33518, 0.54898, 0.90525", \
            "0.018686, 0.027468, 0.044887, 0.084157, 0.13034, 0.2069, 0.33519, 0.54898, 0.90526", \
            "0.019545, 0.027994, 0.045125, 0.084298, 0.13036, 0.20695, 0.33521, 0.54899, 0.90526", \
            "0.02223, 0.030503, 0.047147, 0.085278, 0.13085, 0.20706, 0.3353, 0.54904, 0.90529", \
            "0.027072, 0.03483, 0.050406, 0.087618, 0.13284, 0.2085, 0.33618, 0.5492, 0.90538", \
            "0.035595, 0.043115, 0.057218, 0.091673, 0.1354, 0.21057, 0.33811, 0.55107, 0.90655", \
            "0.049274, 0.057566, 0.070915, 0.10159, 0.14201, 0.21431, 0.34021, 0.5532, 0.90857", \
            "0.070249, 0.080852, 0.095633, 0.12387, 0.15993, 0.22749, 0.34959, 0.55939, 0.91327");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00511, 0.005217, 0.005305, 0.005357, 0.005372, 0.005372, 0.005331, 0.005175, 0.004782", \
            "0.005042, 0.005128, 0.005219, 0.005299, 0.005332, 0.005347, 0.005319, 0.005172, 0.004786", \
            "0.005003, 0.005082, 0.00517, 0.005259, 0.005302, 0.005328, 0.005309, 0.005171, 0.004793", \
            "0.004962, 0.005033, 0.005116, 0.005209, 0.005262, 0.005302, 0.005295, 0.005173, 0.004811", \
            "0.004924, 0.004987, 0.005063, 0.005155, 0.005213, 0.005263, 0.00528, 0.005185, 0.004853", \
            "0.004891, 0.004944, 0.005011, 0.005098, 0.005157, 0.005213, 0.00525, 0.005204, 0.004935", \
            "0.004871, 0.004907, 0.004962, 0.005039, 0.005095, 0.005154, 0.005207, 0.005213, 0.005049", \
            "0.004918, 0.00491, 0.004935, 0.004988, 0.005035, 0.005089, 0.005147, 0.005194, 0.005152");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002867, 0.002925, 0.002966, 0.002996, 0.003012, 0.003028, 0.003045, 0.003063, 0.003082", \
            "0.002783, 0.002859, 0.002927, 0.002982, 0.003007, 0.003029, 0.00305, 0.003071, 0.003092", \
            "0.00274, 0.002821, 0.002903, 0.002974, 0.003009, 0.003037, 0.003062, 0.003085, 0.003108", \
            "0.002702, 0.002778, 0.002868, 0.002957, 0.003004, 0.003043, 0.003074, 0.003101, 0.003126", \
            "0.002688, 0.002748, 0.002833, 0.002932, 0.002988, 0.003038, 0.003083, 0.003115, 0.003143", \
            "0.002722, 0.002751, 0.002814, 0.002907, 0.002968, 0.003025, 0.003078, 0.00313, 0.003168", \
            "0.002839, 0.002818, 0.002835, 0.002899, 0.002954, 0.003012, 0.003068, 0.003121, 0.003176", \
            "0.003127, 0.003016, 0.002947, 0.00294, 0.002968, 0.003013, 0.003064, 0.003116, 0.00317");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374907;
      rise_capacitance : 0.00374893;
      fall_capacitance : 0.00374907;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006684, -0.0006683, -0.0006683, -0.0006683, -0.0006683, -0.0006682, -0.0006681");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000669, 0.000669, 0.000669, 0.000669, 0.0006691, 0.0006692, 0.0006693");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279863;
      rise_capacitance : 0.00279852;
      fall_capacitance : 0.00279863;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001573, 0.001388, 0.001456, 0.001724, 0.002432, 0.004089, 0.00773");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005388, 0.005207, 0.005266, 0.005525, 0.006225, 0.007875, 0.01151");
        }
      }
    }
  }
}
