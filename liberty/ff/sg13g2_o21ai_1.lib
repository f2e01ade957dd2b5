/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    cell_leakage_power : 114.801;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 228.092;
    }
    leakage_power () {
      when : "!A1&!A2&B1&Y";
      value : 161.763;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 157.327;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 96.4704;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 157.326;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 20.1956;
    }
    leakage_power () {
      when : "A1&A2&!B1&Y";
      value : 82.8632;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 14.3705;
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
      function : "(!A1&!A2)|!B1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0477, 0.061792, 0.089014, 0.14866, 0.21764, 0.33143, 0.52177, 0.83883, 1.3671", \
            "0.059615, 0.073729, 0.10109, 0.16095, 0.23005, 0.34396, 0.53437, 0.85148, 1.3798", \
            "0.069206, 0.084467, 0.11183, 0.17173, 0.2409, 0.35487, 0.54534, 0.86252, 1.3909", \
            "0.082554, 0.10078, 0.13206, 0.19284, 0.26197, 0.376, 0.56654, 0.88375, 1.4122", \
            "0.10178, 0.12471, 0.16303, 0.23362, 0.30482, 0.41873, 0.60923, 0.92635, 1.4547", \
            "0.13162, 0.16096, 0.2094, 0.29638, 0.38161, 0.5054, 0.69613, 1.0127, 1.5407", \
            "0.17852, 0.21683, 0.27953, 0.39005, 0.49589, 0.64642, 0.86509, 1.1884, 1.715", \
            "0.24952, 0.30054, 0.38383, 0.52894, 0.66532, 0.85504, 1.1242, 1.5093, 2.0688");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034553, 0.053395, 0.090837, 0.17412, 0.27091, 0.43084, 0.69851, 1.1445, 1.8877", \
            "0.035561, 0.053543, 0.090843, 0.17415, 0.27093, 0.43086, 0.69852, 1.1445, 1.8877", \
            "0.040523, 0.05714, 0.092158, 0.17418, 0.27096, 0.43088, 0.69854, 1.1445, 1.8877", \
            "0.051386, 0.068594, 0.1007, 0.17729, 0.27118, 0.4309, 0.69855, 1.1446, 1.8877", \
            "0.071221, 0.090108, 0.12452, 0.19541, 0.28207, 0.43384, 0.69859, 1.1446, 1.8877", \
            "0.10385, 0.1265, 0.16586, 0.24322, 0.32583, 0.46344, 0.71097, 1.1452, 1.888", \
            "0.15305, 0.18274, 0.23212, 0.3231, 0.41617, 0.55773, 0.78339, 1.1845, 1.8951", \
            "0.23127, 0.27146, 0.33678, 0.4516, 0.56291, 0.72579, 0.97246, 1.3514, 2.0001");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033744, 0.042855, 0.060223, 0.098023, 0.14162, 0.21349, 0.33363, 0.5337, 0.86705", \
            "0.045291, 0.054807, 0.072346, 0.1103, 0.15398, 0.22591, 0.34609, 0.54619, 0.87956", \
            "0.053603, 0.064754, 0.083736, 0.12185, 0.1656, 0.23757, 0.3578, 0.55793, 0.89131", \
            "0.065021, 0.079174, 0.10233, 0.14456, 0.18849, 0.26058, 0.38086, 0.58103, 0.91446", \
            "0.078737, 0.09802, 0.12866, 0.18166, 0.23253, 0.30683, 0.42727, 0.6275, 0.96091", \
            "0.093935, 0.12039, 0.16242, 0.23338, 0.29885, 0.38961, 0.52011, 0.72088, 1.0542", \
            "0.11015, 0.14566, 0.20272, 0.2997, 0.38804, 0.50731, 0.67169, 0.90214, 1.2411", \
            "0.12081, 0.1688, 0.24627, 0.37861, 0.49959, 0.66197, 0.88114, 1.1775, 1.5867");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02076, 0.03235, 0.055323, 0.10644, 0.16586, 0.26409, 0.42848, 0.7024, 1.1589", \
            "0.023122, 0.03371, 0.055646, 0.10647, 0.1659, 0.26411, 0.4285, 0.70241, 1.1589", \
            "0.028368, 0.038646, 0.058819, 0.10712, 0.16593, 0.26413, 0.42851, 0.70243, 1.1589", \
            "0.038836, 0.049945, 0.070138, 0.11398, 0.16894, 0.26433, 0.42854, 0.70246, 1.1589", \
            "0.05889, 0.071703, 0.093941, 0.13814, 0.18706, 0.27436, 0.43095, 0.70267, 1.1589", \
            "0.093594, 0.11002, 0.13695, 0.18685, 0.23865, 0.3189, 0.45913, 0.71242, 1.1594", \
            "0.14742, 0.17119, 0.20831, 0.27131, 0.33182, 0.42108, 0.55875, 0.78348, 1.1937", \
            "0.23253, 0.26742, 0.32148, 0.40972, 0.48895, 0.59779, 0.75512, 0.99116, 1.3614");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009864, 0.009922, 0.009978, 0.01003, 0.01005, 0.01008, 0.0101, 0.0101, 0.01007", \
            "0.009688, 0.009753, 0.009838, 0.009935, 0.00999, 0.01004, 0.01007, 0.01009, 0.01007", \
            "0.009639, 0.009688, 0.009764, 0.009869, 0.009936, 0.009997, 0.01005, 0.01007, 0.01006", \
            "0.00974, 0.009745, 0.009772, 0.009838, 0.009896, 0.00996, 0.01002, 0.01005, 0.01005", \
            "0.0105, 0.01037, 0.01024, 0.01013, 0.01009, 0.01008, 0.01009, 0.0101, 0.01008", \
            "0.01305, 0.01269, 0.0122, 0.0116, 0.01124, 0.01093, 0.01069, 0.01051, 0.01035", \
            "0.01909, 0.0185, 0.01758, 0.01617, 0.01514, 0.0141, 0.01312, 0.01229, 0.01161", \
            "0.03172, 0.03092, 0.02959, 0.02733, 0.02539, 0.0231, 0.02063, 0.01825, 0.01611");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003141, 0.00319, 0.003231, 0.003263, 0.003278, 0.00329, 0.003302, 0.003313, 0.003323", \
            "0.002875, 0.002957, 0.00305, 0.003137, 0.003179, 0.003212, 0.003238, 0.003258, 0.003274", \
            "0.002805, 0.002871, 0.002963, 0.00307, 0.003127, 0.003173, 0.003209, 0.003236, 0.003257", \
            "0.002917, 0.002929, 0.00297, 0.003046, 0.0031, 0.003149, 0.00319, 0.003221, 0.003246", \
            "0.003669, 0.003552, 0.00343, 0.003332, 0.003299, 0.003284, 0.003283, 0.003281, 0.003283", \
            "0.006127, 0.005768, 0.00529, 0.004717, 0.00438, 0.004091, 0.003862, 0.00369, 0.00356", \
            "0.01209, 0.01146, 0.01048, 0.009057, 0.00804, 0.007031, 0.006113, 0.005345, 0.004741", \
            "0.02471, 0.02384, 0.02239, 0.01996, 0.01793, 0.01559, 0.01314, 0.01085, 0.008866");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04056, 0.054928, 0.082414, 0.14227, 0.21133, 0.32518, 0.51555, 0.83264, 1.361", \
            "0.053154, 0.067246, 0.094699, 0.15476, 0.22399, 0.338, 0.52849, 0.84565, 1.374", \
            "0.064975, 0.080977, 0.10811, 0.16794, 0.23713, 0.35117, 0.5417, 0.8589, 1.3873", \
            "0.081959, 0.10235, 0.13515, 0.19513, 0.26396, 0.37781, 0.56826, 0.88543, 1.4139", \
            "0.10716, 0.13322, 0.17596, 0.24982, 0.31954, 0.43267, 0.6225, 0.93928, 1.4674", \
            "0.14522, 0.17868, 0.23381, 0.33121, 0.42216, 0.54527, 0.73378, 1.0491, 1.5761", \
            "0.20388, 0.24744, 0.31886, 0.4451, 0.5651, 0.7305, 0.95601, 1.2733, 1.7974", \
            "0.29716, 0.35452, 0.4482, 0.61253, 0.76814, 0.98476, 1.2867, 1.6965, 2.2487");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034557, 0.053398, 0.090832, 0.17412, 0.27091, 0.43084, 0.69851, 1.1445, 1.8877", \
            "0.037491, 0.054301, 0.090856, 0.17414, 0.27093, 0.43086, 0.69852, 1.1445, 1.8877", \
            "0.045805, 0.060446, 0.093111, 0.17416, 0.27094, 0.43089, 0.69854, 1.1445, 1.8877", \
            "0.058523, 0.076844, 0.10606, 0.17822, 0.27101, 0.43089, 0.69855, 1.1445, 1.8877", \
            "0.077803, 0.10094, 0.13793, 0.204, 0.28543, 0.43341, 0.69878, 1.1446, 1.8877", \
            "0.10815, 0.13791, 0.18545, 0.26792, 0.34527, 0.4736, 0.71182, 1.1449, 1.8877", \
            "0.15637, 0.19563, 0.25723, 0.3638, 0.46418, 0.60245, 0.8109, 1.1915, 1.8919", \
            "0.23525, 0.28841, 0.37006, 0.50818, 0.63771, 0.81791, 1.0683, 1.4197, 2.0284");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028223, 0.037432, 0.054754, 0.092393, 0.13588, 0.20763, 0.32768, 0.52768, 0.86099", \
            "0.038435, 0.048832, 0.066476, 0.10449, 0.14819, 0.22011, 0.34027, 0.54035, 0.8737", \
            "0.044777, 0.057233, 0.077422, 0.11582, 0.15964, 0.23167, 0.35193, 0.55207, 0.88546", \
            "0.052576, 0.06894, 0.09412, 0.13804, 0.18226, 0.2545, 0.37486, 0.5751, 0.90856", \
            "0.060028, 0.083036, 0.11708, 0.17302, 0.22528, 0.3004, 0.42102, 0.62137, 0.9549", \
            "0.064763, 0.097097, 0.14478, 0.2208, 0.28873, 0.38139, 0.5133, 0.71444, 1.048", \
            "0.06323, 0.1074, 0.17339, 0.27915, 0.37211, 0.49505, 0.66219, 0.89455, 1.2345", \
            "0.041686, 0.10218, 0.19332, 0.3404, 0.47004, 0.64001, 0.86524, 1.1659, 1.5779");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014042, 0.02549, 0.048345, 0.099324, 0.15866, 0.25678, 0.42107, 0.6949, 1.1513", \
            "0.017804, 0.027493, 0.048818, 0.099382, 0.15869, 0.25681, 0.42109, 0.69491, 1.1513", \
            "0.022913, 0.033266, 0.052644, 0.10016, 0.15872, 0.25681, 0.42111, 0.69492, 1.1513", \
            "0.033176, 0.044508, 0.064712, 0.10768, 0.16201, 0.25713, 0.42112, 0.69494, 1.1513", \
            "0.052996, 0.066089, 0.088501, 0.13265, 0.18108, 0.26754, 0.42374, 0.6951, 1.1514", \
            "0.087808, 0.10448, 0.13163, 0.18148, 0.23326, 0.31331, 0.45224, 0.70553, 1.1516", \
            "0.14163, 0.16592, 0.20369, 0.26684, 0.32712, 0.41607, 0.55332, 0.77729, 1.1864", \
            "0.22705, 0.26244, 0.3179, 0.40748, 0.48683, 0.59499, 0.75126, 0.98643, 1.3558");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006837, 0.006952, 0.007062, 0.007152, 0.007195, 0.007231, 0.007259, 0.007269, 0.007239", \
            "0.006698, 0.006763, 0.006873, 0.007014, 0.007096, 0.007165, 0.007219, 0.007247, 0.007229", \
            "0.006832, 0.006829, 0.006869, 0.006971, 0.00705, 0.007126, 0.00719, 0.007228, 0.007218", \
            "0.007308, 0.007206, 0.007112, 0.007072, 0.007092, 0.007136, 0.007186, 0.007222, 0.007214", \
            "0.008537, 0.008303, 0.008004, 0.007676, 0.007513, 0.007405, 0.007354, 0.007322, 0.007278", \
            "0.01135, 0.01095, 0.01036, 0.009573, 0.009048, 0.008561, 0.008163, 0.00787, 0.007638", \
            "0.01738, 0.01679, 0.01585, 0.0144, 0.01329, 0.0121, 0.01094, 0.009908, 0.009075", \
            "0.02986, 0.02906, 0.02774, 0.02549, 0.02356, 0.02128, 0.01875, 0.01621, 0.01386");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002341, 0.002616, 0.002822, 0.002954, 0.003002, 0.003034, 0.003054, 0.003066, 0.003074", \
            "0.001979, 0.002217, 0.002503, 0.002769, 0.002889, 0.002974, 0.003031, 0.003067, 0.00309", \
            "0.001926, 0.002086, 0.002331, 0.002625, 0.00278, 0.0029, 0.002985, 0.003041, 0.003077", \
            "0.002108, 0.002148, 0.002271, 0.002501, 0.002661, 0.002805, 0.002918, 0.002998, 0.003052", \
            "0.002979, 0.002822, 0.002705, 0.002689, 0.002745, 0.002832, 0.002926, 0.002998, 0.003051", \
            "0.005534, 0.005075, 0.004527, 0.003967, 0.003691, 0.003493, 0.003371, 0.0033, 0.003252", \
            "0.01148, 0.01069, 0.00957, 0.00807, 0.007092, 0.006183, 0.005397, 0.004768, 0.004292", \
            "0.02392, 0.02283, 0.02113, 0.01848, 0.0164, 0.01414, 0.01189, 0.00985, 0.008105");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019497, 0.026606, 0.040215, 0.06973, 0.10374, 0.15981, 0.25354, 0.40963, 0.66955", \
            "0.030998, 0.041171, 0.05565, 0.085253, 0.11938, 0.17557, 0.2694, 0.42555, 0.68553", \
            "0.03807, 0.051366, 0.070419, 0.10105, 0.13519, 0.19142, 0.2853, 0.4415, 0.70149", \
            "0.048149, 0.065817, 0.091764, 0.13187, 0.1669, 0.22316, 0.317, 0.4732, 0.73322", \
            "0.062275, 0.085958, 0.12134, 0.17758, 0.22571, 0.28723, 0.38122, 0.53714, 0.79708", \
            "0.081699, 0.1135, 0.16158, 0.23946, 0.30787, 0.39602, 0.50917, 0.66625, 0.92565", \
            "0.10851, 0.1507, 0.21573, 0.32236, 0.41738, 0.54236, 0.70553, 0.91338, 1.1839", \
            "0.14797, 0.2015, 0.28861, 0.43352, 0.56346, 0.7366, 0.96655, 1.2658, 1.6482");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018135, 0.028577, 0.048225, 0.090265, 0.13899, 0.21967, 0.35487, 0.58028, 0.95602", \
            "0.029499, 0.035208, 0.05069, 0.090295, 0.13901, 0.21971, 0.35489, 0.5803, 0.95604", \
            "0.040139, 0.046595, 0.058703, 0.093099, 0.13922, 0.21971, 0.35491, 0.58031, 0.95606", \
            "0.055933, 0.064478, 0.079004, 0.10746, 0.14688, 0.22095, 0.35492, 0.58033, 0.95607", \
            "0.080596, 0.091961, 0.11185, 0.14636, 0.17912, 0.2409, 0.36078, 0.58052, 0.95618", \
            "0.11965, 0.13492, 0.16202, 0.21027, 0.25435, 0.31271, 0.41047, 0.60131, 0.95698", \
            "0.18207, 0.20297, 0.24028, 0.30695, 0.3689, 0.45167, 0.56137, 0.71792, 1.02", \
            "0.28399, 0.31278, 0.36462, 0.45746, 0.54343, 0.65931, 0.81477, 1.0177, 1.2857");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02818, 0.037576, 0.055282, 0.093393, 0.13713, 0.2091, 0.3293, 0.52942, 0.8628", \
            "0.04115, 0.050886, 0.068426, 0.10665, 0.15052, 0.22261, 0.34292, 0.54311, 0.87654", \
            "0.050336, 0.062804, 0.082357, 0.12033, 0.16418, 0.2363, 0.35664, 0.55687, 0.89032", \
            "0.063142, 0.079381, 0.10513, 0.14829, 0.19186, 0.26382, 0.38411, 0.58432, 0.91778", \
            "0.080462, 0.1018, 0.13611, 0.1944, 0.24713, 0.32013, 0.44002, 0.63991, 0.97317", \
            "0.10294, 0.13122, 0.17695, 0.25561, 0.32784, 0.42438, 0.55382, 0.75281, 1.0852", \
            "0.13046, 0.16819, 0.22941, 0.33507, 0.43283, 0.56523, 0.74346, 0.97895, 1.3121", \
            "0.16156, 0.21189, 0.29407, 0.43634, 0.56815, 0.74719, 0.99093, 1.3169, 1.7465");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020688, 0.032341, 0.055322, 0.10644, 0.16587, 0.26408, 0.42848, 0.7024, 1.1589", \
            "0.025713, 0.035028, 0.055851, 0.10646, 0.16588, 0.2641, 0.42849, 0.70241, 1.1589", \
            "0.033196, 0.04331, 0.061108, 0.10726, 0.16595, 0.26412, 0.42852, 0.70243, 1.1589", \
            "0.044961, 0.057751, 0.077901, 0.11746, 0.16964, 0.26415, 0.42853, 0.70248, 1.1589", \
            "0.064215, 0.080965, 0.10702, 0.15122, 0.19546, 0.27752, 0.4307, 0.70249, 1.159", \
            "0.09573, 0.11825, 0.15278, 0.21086, 0.26429, 0.33833, 0.46826, 0.71354, 1.1593", \
            "0.14748, 0.17869, 0.22569, 0.30317, 0.37411, 0.47041, 0.60287, 0.80901, 1.1994", \
            "0.23422, 0.27807, 0.34364, 0.44971, 0.54475, 0.673, 0.84851, 1.0862, 1.425");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005508, 0.005779, 0.006041, 0.006237, 0.006315, 0.006367, 0.006401, 0.006422, 0.006435", \
            "0.005479, 0.005569, 0.005756, 0.006007, 0.006147, 0.006257, 0.006335, 0.006388, 0.006422", \
            "0.005714, 0.005688, 0.005747, 0.005924, 0.00606, 0.006184, 0.006283, 0.006354, 0.006401", \
            "0.006357, 0.006185, 0.006047, 0.006016, 0.006069, 0.006157, 0.006246, 0.006323, 0.006379", \
            "0.007867, 0.007517, 0.007109, 0.006706, 0.006527, 0.006427, 0.006402, 0.006405, 0.006423", \
            "0.01117, 0.0106, 0.009838, 0.008875, 0.008268, 0.007724, 0.007297, 0.007003, 0.006808", \
            "0.01812, 0.0173, 0.01609, 0.01433, 0.01305, 0.01171, 0.01043, 0.009312, 0.008436", \
            "0.03243, 0.03133, 0.02959, 0.02682, 0.02456, 0.02197, 0.01918, 0.01641, 0.01387");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002115, 0.002257, 0.002408, 0.00254, 0.002599, 0.002644, 0.002676, 0.002701, 0.00272", \
            "0.001931, 0.002017, 0.00216, 0.002344, 0.002451, 0.00254, 0.002607, 0.002657, 0.002692", \
            "0.002038, 0.002056, 0.002126, 0.002271, 0.002379, 0.002479, 0.002563, 0.002627, 0.002673", \
            "0.002504, 0.002416, 0.002345, 0.002343, 0.00239, 0.002462, 0.002538, 0.002604, 0.002655", \
            "0.003792, 0.003547, 0.003251, 0.002942, 0.002798, 0.002713, 0.002688, 0.002688, 0.002702", \
            "0.006859, 0.006384, 0.005739, 0.004918, 0.004388, 0.003905, 0.003519, 0.003248, 0.003065", \
            "0.01412, 0.01316, 0.0118, 0.01005, 0.008871, 0.007636, 0.006439, 0.005398, 0.004581", \
            "0.02909, 0.0278, 0.02583, 0.02276, 0.02032, 0.01757, 0.01473, 0.01208, 0.009673");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2";
        sdf_cond : "(A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018931, 0.026026, 0.039593, 0.068998, 0.10287, 0.15871, 0.25208, 0.40762, 0.66679", \
            "0.02995, 0.040399, 0.055021, 0.084509, 0.11851, 0.17447, 0.26794, 0.42355, 0.68276", \
            "0.03662, 0.050281, 0.069607, 0.1003, 0.13431, 0.19031, 0.28383, 0.43948, 0.69872", \
            "0.046269, 0.064283, 0.09054, 0.13095, 0.166, 0.22203, 0.31554, 0.47119, 0.73046", \
            "0.059986, 0.084108, 0.11974, 0.17614, 0.22445, 0.28609, 0.37963, 0.53508, 0.79434", \
            "0.079001, 0.11149, 0.15984, 0.23774, 0.30614, 0.39433, 0.50743, 0.66415, 0.92294", \
            "0.10508, 0.14889, 0.21444, 0.32089, 0.41563, 0.54033, 0.70329, 0.91112, 1.1814", \
            "0.14123, 0.19991, 0.28861, 0.43352, 0.56323, 0.73552, 0.96469, 1.2635, 1.6457");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0115, 0.020419, 0.039202, 0.081159, 0.13001, 0.2108, 0.34608, 0.57155, 0.94734", \
            "0.020738, 0.027431, 0.041855, 0.081223, 0.13003, 0.21083, 0.34611, 0.57157, 0.94735", \
            "0.027563, 0.036761, 0.050044, 0.084197, 0.13019, 0.21084, 0.34612, 0.57159, 0.94736", \
            "0.038495, 0.050812, 0.068676, 0.098678, 0.13806, 0.21207, 0.34618, 0.57164, 0.94738", \
            "0.056191, 0.072994, 0.097616, 0.13628, 0.17041, 0.23226, 0.35234, 0.57167, 0.94746", \
            "0.084863, 0.10816, 0.14212, 0.19619, 0.2432, 0.3039, 0.40213, 0.59275, 0.94828", \
            "0.13211, 0.1646, 0.21202, 0.2871, 0.35316, 0.43937, 0.55165, 0.70966, 1.0116", \
            "0.21277, 0.25758, 0.32402, 0.42921, 0.52114, 0.64179, 0.80108, 1.0071, 1.2771");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021694, 0.030773, 0.048127, 0.085851, 0.12938, 0.20117, 0.32124, 0.52126, 0.85457", \
            "0.032024, 0.043612, 0.061238, 0.099063, 0.14274, 0.21467, 0.33485, 0.53495, 0.86831", \
            "0.038308, 0.053026, 0.074748, 0.11276, 0.15641, 0.22835, 0.34857, 0.5487, 0.88209", \
            "0.046979, 0.066117, 0.09472, 0.14058, 0.18409, 0.25591, 0.37604, 0.57615, 0.90955", \
            "0.058518, 0.083768, 0.12179, 0.1837, 0.23841, 0.31223, 0.43196, 0.63177, 0.96497", \
            "0.072924, 0.10662, 0.15741, 0.24082, 0.3157, 0.41455, 0.54583, 0.74463, 1.077", \
            "0.089425, 0.13456, 0.20277, 0.31492, 0.41614, 0.55162, 0.73257, 0.97027, 1.304", \
            "0.1059, 0.16611, 0.25778, 0.40893, 0.54546, 0.72859, 0.97588, 1.3048, 1.7369");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013955, 0.025494, 0.048338, 0.099321, 0.15866, 0.25678, 0.42107, 0.6949, 1.1513", \
            "0.021929, 0.030573, 0.049757, 0.099341, 0.15867, 0.25679, 0.42109, 0.69491, 1.1513", \
            "0.028351, 0.039312, 0.056501, 0.10085, 0.1587, 0.25681, 0.4211, 0.69492, 1.1513", \
            "0.039035, 0.052854, 0.073876, 0.11242, 0.16353, 0.25701, 0.42112, 0.69494, 1.1513", \
            "0.056636, 0.074722, 0.10197, 0.14723, 0.19094, 0.27156, 0.42374, 0.69516, 1.1513", \
            "0.085608, 0.11012, 0.14621, 0.2057, 0.25994, 0.33418, 0.46276, 0.70687, 1.1519", \
            "0.13379, 0.16773, 0.21706, 0.29641, 0.36827, 0.46549, 0.59855, 0.80375, 1.1927", \
            "0.21649, 0.26341, 0.33201, 0.44079, 0.53717, 0.66656, 0.843, 1.0816, 1.4207");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002667, 0.002944, 0.003211, 0.00341, 0.003489, 0.003541, 0.003575, 0.003596, 0.003609", \
            "0.00265, 0.002738, 0.002926, 0.003179, 0.00332, 0.00343, 0.003509, 0.003562, 0.003596", \
            "0.002891, 0.002861, 0.002919, 0.003096, 0.003232, 0.003358, 0.003457, 0.003528, 0.003575", \
            "0.003573, 0.003377, 0.003223, 0.003189, 0.003242, 0.00333, 0.00342, 0.003497, 0.003553", \
            "0.005182, 0.004793, 0.004352, 0.003901, 0.003701, 0.003601, 0.003576, 0.003579, 0.003597", \
            "0.008681, 0.008048, 0.007228, 0.006216, 0.005568, 0.004969, 0.00448, 0.004178, 0.003982", \
            "0.016, 0.01508, 0.01377, 0.01194, 0.01061, 0.009223, 0.007858, 0.006647, 0.00568", \
            "0.03099, 0.02975, 0.02787, 0.02496, 0.02264, 0.01998, 0.01711, 0.01422, 0.01153");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001002, 0.001234, 0.001448, 0.001605, 0.001668, 0.00171, 0.001737, 0.001754, 0.001764", \
            "0.0009407, 0.001026, 0.001191, 0.001401, 0.001515, 0.001604, 0.001668, 0.00171, 0.001737", \
            "0.001166, 0.001141, 0.001192, 0.001338, 0.001448, 0.001547, 0.001626, 0.001681, 0.001718", \
            "0.00181, 0.001635, 0.001495, 0.001449, 0.001482, 0.001545, 0.001609, 0.001665, 0.001705", \
            "0.003372, 0.002986, 0.00256, 0.002147, 0.001958, 0.001841, 0.001792, 0.001771, 0.001767", \
            "0.006834, 0.006182, 0.005341, 0.004331, 0.003708, 0.003153, 0.00271, 0.002396, 0.002177", \
            "0.01412, 0.01316, 0.0118, 0.009888, 0.008539, 0.007162, 0.00585, 0.004717, 0.003824", \
            "0.02909, 0.0278, 0.02583, 0.02276, 0.02032, 0.01757, 0.01466, 0.01182, 0.009258");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0041377;
      rise_capacitance : 0.0041377;
      fall_capacitance : 0.00408464;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003388, -0.003388, -0.003388, -0.003388, -0.003388, -0.003388, -0.003387");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003423, 0.003394, 0.003392, 0.003391, 0.003391, 0.003391, 0.003391");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00428098;
      rise_capacitance : 0.00428098;
      fall_capacitance : 0.00421692;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003388, -0.003388, -0.003388, -0.003388, -0.003388, -0.003388, -0.003387");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003423, 0.003394, 0.003392, 0.003391, 0.003391, 0.003391, 0.003391");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00433923;
      rise_capacitance : 0.00433897;
      fall_capacitance : 0.00433923;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002441, -0.00244, -0.00244, -0.00244, -0.002439, -0.002438, -0.002436");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004133, 0.004133, 0.004133, 0.004133, 0.004134, 0.004134, 0.004136");
        }
      }
    }
  }
}
