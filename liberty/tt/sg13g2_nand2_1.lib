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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 58.5836;
    leakage_power () {
      when : "!A&!B&Y";
      value : 47.1797;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 40.6578;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 38.3073;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 108.19;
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
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022139, 0.031096, 0.048172, 0.085422, 0.12849, 0.19959, 0.31853, 0.51672, 0.84699", \
            "0.036018, 0.047363, 0.064511, 0.10197, 0.14518, 0.21639, 0.33542, 0.53365, 0.86396", \
            "0.044828, 0.060246, 0.081225, 0.11869, 0.16195, 0.23322, 0.3523, 0.55057, 0.8809", \
            "0.056684, 0.078393, 0.1082, 0.15219, 0.19547, 0.26672, 0.38586, 0.58418, 0.91455", \
            "0.071561, 0.10229, 0.14549, 0.20967, 0.26252, 0.3344, 0.45344, 0.65182, 0.9822", \
            "0.088521, 0.13153, 0.19349, 0.28802, 0.36648, 0.46414, 0.58967, 0.78776, 1.1181", \
            "0.10466, 0.16416, 0.25135, 0.38794, 0.50411, 0.6501, 0.83298, 1.06, 1.3904", \
            "0.11305, 0.19438, 0.31533, 0.50831, 0.67606, 0.8914, 1.1652, 1.5056, 1.9265");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014101, 0.026077, 0.050044, 0.10359, 0.16593, 0.26903, 0.44167, 0.7294, 1.2089", \
            "0.022749, 0.030436, 0.050921, 0.10361, 0.16596, 0.26905, 0.44168, 0.72941, 1.209", \
            "0.031337, 0.040547, 0.056869, 0.10432, 0.16601, 0.26908, 0.4417, 0.72941, 1.209", \
            "0.04527, 0.058077, 0.076103, 0.11434, 0.16898, 0.26921, 0.44177, 0.72946, 1.209", \
            "0.06723, 0.086024, 0.11183, 0.15098, 0.19416, 0.27981, 0.44245, 0.72962, 1.2091", \
            "0.10191, 0.12932, 0.16771, 0.22451, 0.27223, 0.33993, 0.47487, 0.73548, 1.2094", \
            "0.15787, 0.19722, 0.25341, 0.33845, 0.40857, 0.49663, 0.61194, 0.82147, 1.2359", \
            "0.25161, 0.30689, 0.38774, 0.51264, 0.61799, 0.74957, 0.91431, 1.1233, 1.4487");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029127, 0.042263, 0.067374, 0.12228, 0.1858, 0.29066, 0.46612, 0.75848, 1.2457", \
            "0.043212, 0.056667, 0.081844, 0.13708, 0.20082, 0.30586, 0.48144, 0.77387, 1.2611", \
            "0.053617, 0.071107, 0.097069, 0.15224, 0.21604, 0.32117, 0.49683, 0.78932, 1.2766", \
            "0.068582, 0.092405, 0.12648, 0.18298, 0.24666, 0.35177, 0.52749, 0.82005, 1.3074", \
            "0.089445, 0.1224, 0.17006, 0.24388, 0.30928, 0.41403, 0.58947, 0.88201, 1.3694", \
            "0.11822, 0.16341, 0.2301, 0.33482, 0.42462, 0.54065, 0.71525, 1.0071, 1.494", \
            "0.15791, 0.2194, 0.31124, 0.45866, 0.58699, 0.75211, 0.96587, 1.2597, 1.7452", \
            "0.21327, 0.29636, 0.42165, 0.62536, 0.80596, 1.042, 1.3486, 1.7412, 2.2528");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019468, 0.035752, 0.068222, 0.14073, 0.22513, 0.36471, 0.59842, 0.98794, 1.6371", \
            "0.024634, 0.037496, 0.06825, 0.14074, 0.22514, 0.36472, 0.59843, 0.98794, 1.6371", \
            "0.033234, 0.044901, 0.071083, 0.14076, 0.2252, 0.36472, 0.59845, 0.98795, 1.6371", \
            "0.04674, 0.062085, 0.085243, 0.14498, 0.22531, 0.36485, 0.5985, 0.98796, 1.6371", \
            "0.068233, 0.089615, 0.12002, 0.17151, 0.23903, 0.36697, 0.59865, 0.98808, 1.6372", \
            "0.10214, 0.13239, 0.17551, 0.24203, 0.3015, 0.40542, 0.60975, 0.98849, 1.6374", \
            "0.15713, 0.19941, 0.26062, 0.35565, 0.43673, 0.54323, 0.70659, 1.0293, 1.6405", \
            "0.24971, 0.30824, 0.39395, 0.52923, 0.64604, 0.79559, 0.99031, 1.2591, 1.7645");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0022373, 0.0024371, 0.0025929, 0.0026937, 0.0027308, 0.0027549, 0.0027701, 0.0027789, 0.0027851", \
            "0.0020697, 0.0021992, 0.0023766, 0.0025547, 0.0026378, 0.0026979, 0.0027381, 0.0027639, 0.0027802", \
            "0.0020845, 0.0021482, 0.0022786, 0.0024599, 0.002563, 0.0026439, 0.0027031, 0.0027419, 0.0027672", \
            "0.0022313, 0.002212, 0.0022487, 0.0023702, 0.0024718, 0.0025689, 0.002648, 0.0027059, 0.0027443", \
            "0.0026688, 0.0025417, 0.0024422, 0.0024125, 0.0024487, 0.0025168, 0.002596, 0.002663, 0.0027134", \
            "0.0037345, 0.0034524, 0.0031539, 0.0028701, 0.0027427, 0.0026737, 0.002661, 0.0026851, 0.0027178", \
            "0.0061128, 0.005618, 0.0050146, 0.0043197, 0.0038995, 0.0035276, 0.0032361, 0.0030424, 0.0029345", \
            "0.011169, 0.010415, 0.0093856, 0.0080298, 0.0071072, 0.0061807, 0.0053045, 0.0045523, 0.0039693");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0015697, 0.0017409, 0.0018741, 0.001962, 0.0019949, 0.0020164, 0.0020302, 0.0020389, 0.0020443", \
            "0.0013778, 0.0015005, 0.0016619, 0.0018224, 0.0018978, 0.0019522, 0.0019894, 0.0020135, 0.0020287", \
            "0.0013787, 0.0014445, 0.0015669, 0.0017322, 0.0018262, 0.0019006, 0.0019547, 0.0019911, 0.0020147", \
            "0.0015048, 0.0014958, 0.0015351, 0.0016478, 0.0017406, 0.0018296, 0.0019022, 0.0019553, 0.0019915", \
            "0.0019083, 0.0017994, 0.0017136, 0.0016882, 0.0017205, 0.0017817, 0.0018531, 0.0019148, 0.0019621", \
            "0.0029216, 0.0026595, 0.0023859, 0.0021225, 0.0020019, 0.0019337, 0.0019178, 0.001937, 0.0019659", \
            "0.005236, 0.0047424, 0.004162, 0.0035064, 0.0031079, 0.0027517, 0.0024695, 0.0022801, 0.0021723", \
            "0.010228, 0.0094355, 0.0083888, 0.0070648, 0.0061828, 0.005297, 0.0044548, 0.0037276, 0.0031622");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0261, 0.03501, 0.052089, 0.089423, 0.13257, 0.20373, 0.32274, 0.52098, 0.85129", \
            "0.041829, 0.051499, 0.068657, 0.10611, 0.14933, 0.22055, 0.33961, 0.53787, 0.8682", \
            "0.053235, 0.06635, 0.085481, 0.12298, 0.1662, 0.23744, 0.35653, 0.55482, 0.88516", \
            "0.06917, 0.087632, 0.11463, 0.15663, 0.19989, 0.27111, 0.3902, 0.58848, 0.91883", \
            "0.089977, 0.11632, 0.15549, 0.2162, 0.26743, 0.33902, 0.45799, 0.65625, 0.98656", \
            "0.11528, 0.1524, 0.20887, 0.29833, 0.37425, 0.46989, 0.59438, 0.79243, 1.1226", \
            "0.14348, 0.19495, 0.27457, 0.40404, 0.51642, 0.65926, 0.83963, 1.0649, 1.395", \
            "0.17024, 0.24073, 0.35097, 0.53359, 0.69571, 0.90618, 1.176, 1.5134, 1.9321");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018232, 0.030295, 0.054358, 0.10802, 0.17044, 0.27364, 0.44637, 0.7342, 1.2138", \
            "0.024014, 0.033265, 0.054856, 0.10806, 0.17046, 0.27364, 0.44638, 0.7342, 1.2138", \
            "0.03303, 0.041901, 0.059936, 0.10862, 0.1705, 0.27368, 0.4464, 0.73421, 1.2139", \
            "0.047579, 0.059824, 0.077588, 0.11766, 0.17322, 0.2737, 0.44639, 0.73421, 1.2139", \
            "0.070568, 0.088535, 0.1137, 0.15262, 0.19712, 0.28387, 0.44716, 0.7344, 1.2139", \
            "0.10578, 0.13266, 0.17032, 0.22649, 0.27397, 0.34253, 0.47848, 0.74024, 1.2144", \
            "0.16006, 0.19975, 0.25616, 0.34089, 0.41069, 0.4984, 0.61406, 0.82473, 1.2406", \
            "0.24689, 0.30441, 0.38716, 0.51385, 0.61977, 0.75145, 0.91617, 1.125, 1.4518");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035059, 0.047909, 0.072778, 0.12752, 0.19098, 0.29581, 0.47124, 0.76358, 1.2508", \
            "0.049621, 0.062483, 0.087558, 0.14262, 0.20625, 0.31121, 0.48674, 0.77914, 1.2664", \
            "0.06094, 0.076163, 0.10164, 0.15682, 0.22055, 0.32561, 0.50122, 0.79367, 1.2809", \
            "0.077602, 0.097491, 0.12838, 0.18487, 0.24873, 0.35391, 0.52965, 0.8222, 1.3095", \
            "0.099788, 0.12838, 0.17025, 0.23926, 0.30535, 0.41077, 0.58665, 0.87936, 1.3668", \
            "0.12787, 0.16972, 0.23015, 0.32464, 0.40864, 0.5245, 0.70106, 0.99401, 1.4816", \
            "0.16755, 0.22603, 0.31208, 0.44706, 0.56353, 0.71613, 0.92416, 1.2231, 1.7112", \
            "0.22594, 0.30626, 0.42587, 0.61669, 0.78267, 0.99729, 1.2781, 1.6518, 2.17");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019484, 0.035742, 0.068228, 0.14073, 0.22513, 0.36471, 0.59842, 0.98794, 1.6371", \
            "0.021127, 0.036141, 0.068265, 0.14076, 0.22514, 0.36472, 0.59843, 0.98794, 1.6371", \
            "0.026458, 0.040075, 0.069535, 0.14081, 0.22517, 0.36475, 0.59844, 0.98795, 1.6371", \
            "0.036818, 0.051819, 0.078348, 0.14338, 0.22529, 0.36485, 0.59851, 0.98798, 1.6372", \
            "0.056857, 0.07459, 0.10372, 0.16152, 0.23486, 0.36662, 0.59869, 0.98804, 1.6372", \
            "0.09252, 0.11523, 0.15074, 0.21422, 0.28018, 0.39453, 0.6077, 0.98833, 1.6374", \
            "0.14917, 0.18088, 0.22924, 0.30926, 0.3849, 0.49675, 0.6791, 1.0207, 1.6406", \
            "0.23605, 0.28168, 0.3517, 0.4639, 0.5632, 0.69812, 0.89303, 1.192, 1.736");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0046285, 0.0047072, 0.0047733, 0.0048252, 0.0048508, 0.0048734, 0.0048966, 0.0049184, 0.0049417", \
            "0.0044995, 0.0045746, 0.0046717, 0.0047718, 0.0048236, 0.0048669, 0.0049031, 0.0049349, 0.0049633", \
            "0.0045009, 0.0045431, 0.0046203, 0.0047258, 0.0047889, 0.0048438, 0.00489, 0.0049289, 0.0049622", \
            "0.0046187, 0.004607, 0.0046256, 0.0046933, 0.0047529, 0.0048138, 0.004868, 0.0049149, 0.0049543", \
            "0.0050072, 0.0049175, 0.0048323, 0.0047852, 0.0047918, 0.0048227, 0.0048669, 0.0049099, 0.0049504", \
            "0.0059872, 0.0057877, 0.0055399, 0.0052727, 0.0051373, 0.0050452, 0.0049995, 0.0049896, 0.0049973", \
            "0.0081965, 0.0078595, 0.0073804, 0.0067472, 0.0063359, 0.0059571, 0.0056456, 0.0054199, 0.0052781", \
            "0.012894, 0.012403, 0.011643, 0.010488, 0.0096124, 0.0086902, 0.007798, 0.0070169, 0.0063979");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0018053, 0.0019243, 0.0020148, 0.0020748, 0.0020976, 0.0021126, 0.0021223, 0.0021284, 0.0021323", \
            "0.0016064, 0.0017193, 0.0018487, 0.0019696, 0.0020251, 0.002065, 0.0020921, 0.0021097, 0.0021208", \
            "0.0015435, 0.0016325, 0.0017521, 0.0018907, 0.001965, 0.0020227, 0.0020641, 0.0020918, 0.0021097", \
            "0.0015186, 0.0015743, 0.0016614, 0.0017902, 0.0018771, 0.0019547, 0.002016, 0.0020598, 0.0020893", \
            "0.0016379, 0.0016361, 0.0016617, 0.0017313, 0.0017991, 0.0018771, 0.0019523, 0.0020129, 0.0020574", \
            "0.0022614, 0.0021156, 0.0019938, 0.0019113, 0.0018931, 0.001905, 0.0019425, 0.0019917, 0.002036", \
            "0.0041893, 0.0037726, 0.0033118, 0.0028535, 0.0026097, 0.0024117, 0.0022697, 0.0021866, 0.0021499", \
            "0.0086673, 0.0079411, 0.0069838, 0.0058043, 0.0050642, 0.0043694, 0.0037504, 0.0032428, 0.0028625");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374913;
      rise_capacitance : 0.00374891;
      fall_capacitance : 0.00374913;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0022183, -0.0022181, -0.0022179, -0.0022177, -0.0022172, -0.0022165, -0.0022151");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0029088, 0.0029089, 0.002909, 0.0029091, 0.0029094, 0.00291, 0.0029112");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369346;
      rise_capacitance : 0.00369346;
      fall_capacitance : 0.00361485;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0023039, -0.0023039, -0.0023039, -0.0023039, -0.0023039, -0.0023038, -0.0023037");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0023744, 0.002322, 0.0023161, 0.0023123, 0.00231, 0.0023086, 0.0023077");
        }
      }
    }
  }
}
