/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_slow_1p08V_125C.lib */
library (impulse_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 918.832;
    leakage_power () {
      when : "!A&!TE_B&!Z";
      value : 1190.36;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 751.608;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 816.635;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 916.726;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      three_state : TE_B;
      max_capacitance : 0.603865;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.10526, 0.1244, 0.18568, 0.31794, 0.45912, 0.6922, 1.0822, 1.732, 2.815", \
            "0.12237, 0.14135, 0.20267, 0.33515, 0.47642, 0.70955, 1.0996, 1.7494, 2.8324", \
            "0.13979, 0.15862, 0.21994, 0.35265, 0.49406, 0.7273, 1.1174, 1.7673, 2.8503", \
            "0.17251, 0.19105, 0.25219, 0.385, 0.52672, 0.76013, 1.1504, 1.8004, 2.8834", \
            "0.22461, 0.24304, 0.30359, 0.43619, 0.57812, 0.81157, 1.202, 1.8521, 2.9352", \
            "0.29967, 0.31902, 0.37889, 0.51082, 0.65234, 0.88581, 1.2758, 1.9256, 3.0087", \
            "0.40151, 0.42441, 0.48626, 0.61631, 0.75707, 0.9902, 1.38, 2.0284, 3.1108", \
            "0.53589, 0.56463, 0.63644, 0.76593, 0.90502, 1.1369, 1.5263, 2.1758, 3.2571");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.052639, 0.075991, 0.15662, 0.33686, 0.53064, 0.85109, 1.3876, 2.2818, 3.7722", \
            "0.052677, 0.076027, 0.15664, 0.33688, 0.53065, 0.8511, 1.3876, 2.2818, 3.7722", \
            "0.052735, 0.076048, 0.15665, 0.3369, 0.53067, 0.85111, 1.3877, 2.2819, 3.7722", \
            "0.053353, 0.076283, 0.15666, 0.33694, 0.5307, 0.85115, 1.3877, 2.2819, 3.7722", \
            "0.058176, 0.079371, 0.15746, 0.337, 0.53084, 0.85129, 1.3878, 2.2819, 3.7722", \
            "0.069969, 0.087988, 0.16094, 0.33831, 0.53147, 0.85159, 1.3879, 2.2821, 3.7723", \
            "0.092482, 0.10837, 0.1712, 0.34183, 0.53373, 0.85314, 1.3887, 2.2824, 3.7724", \
            "0.12773, 0.14471, 0.19912, 0.35252, 0.53925, 0.85688, 1.3915, 2.2842, 3.7733");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.10548, 0.12063, 0.16721, 0.26639, 0.37203, 0.54634, 0.83793, 1.3237, 2.1333", \
            "0.12226, 0.13736, 0.18399, 0.28329, 0.38897, 0.56331, 0.85492, 1.3407, 2.1503", \
            "0.13939, 0.15444, 0.20114, 0.30061, 0.40638, 0.58078, 0.87244, 1.3583, 2.1679", \
            "0.17184, 0.18677, 0.23353, 0.33314, 0.43913, 0.61365, 0.90539, 1.3913, 2.2009", \
            "0.2227, 0.23808, 0.28515, 0.3846, 0.49077, 0.66545, 0.95723, 1.4432, 2.2528", \
            "0.29252, 0.30919, 0.35698, 0.45639, 0.56258, 0.73702, 1.0291, 1.5149, 2.3245", \
            "0.38149, 0.40119, 0.45257, 0.55143, 0.65666, 0.831, 1.123, 1.6091, 2.4184", \
            "0.48821, 0.51268, 0.57333, 0.67518, 0.77916, 0.9521, 1.243, 1.7289, 2.5404");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.04221, 0.058387, 0.11525, 0.24429, 0.38343, 0.61357, 0.99893, 1.6412, 2.7116", \
            "0.042256, 0.058452, 0.1153, 0.2443, 0.38344, 0.61358, 0.99894, 1.6412, 2.7116", \
            "0.042365, 0.058523, 0.11532, 0.24433, 0.38345, 0.6136, 0.99896, 1.6412, 2.7116", \
            "0.043285, 0.059055, 0.11539, 0.24439, 0.38349, 0.61365, 0.99896, 1.6412, 2.7117", \
            "0.049481, 0.063901, 0.11751, 0.24474, 0.38367, 0.61378, 0.99899, 1.6413, 2.7117", \
            "0.062026, 0.074545, 0.12367, 0.24767, 0.38542, 0.61451, 0.99938, 1.6416, 2.7119", \
            "0.084415, 0.095678, 0.13772, 0.25365, 0.38908, 0.61762, 1.0017, 1.6429, 2.7126", \
            "0.11938, 0.13139, 0.16858, 0.26979, 0.39815, 0.62272, 1.0056, 1.646, 2.7146");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.005536, 0.005738, 0.006004, 0.006131, 0.006166, 0.006187, 0.006202, 0.006213, 0.006224", \
            "0.00533, 0.005513, 0.005791, 0.005951, 0.005998, 0.006027, 0.006046, 0.00606, 0.006071", \
            "0.005176, 0.00534, 0.005627, 0.005825, 0.005893, 0.005938, 0.005966, 0.005985, 0.006001", \
            "0.005036, 0.005174, 0.005454, 0.005692, 0.005788, 0.005857, 0.005903, 0.005934, 0.005957", \
            "0.005019, 0.005121, 0.005364, 0.005622, 0.005748, 0.005845, 0.005914, 0.005962, 0.005997", \
            "0.005263, 0.005323, 0.005502, 0.005744, 0.005884, 0.006009, 0.006111, 0.006178, 0.006228", \
            "0.00604, 0.006043, 0.006132, 0.006319, 0.006452, 0.006588, 0.006713, 0.006818, 0.006887", \
            "0.00792, 0.007835, 0.007798, 0.007887, 0.007987, 0.00811, 0.008241, 0.008361, 0.008458");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.008976, 0.009191, 0.009469, 0.009608, 0.00965, 0.009678, 0.009698, 0.009714, 0.009731", \
            "0.008789, 0.008996, 0.009293, 0.009455, 0.009506, 0.009539, 0.009562, 0.00958, 0.009598", \
            "0.008646, 0.008842, 0.009159, 0.009358, 0.009426, 0.009471, 0.009502, 0.009525, 0.009546", \
            "0.008499, 0.008672, 0.009002, 0.009254, 0.009349, 0.009415, 0.009461, 0.009494, 0.009521", \
            "0.008463, 0.008596, 0.008902, 0.009195, 0.009324, 0.00942, 0.009487, 0.009534, 0.009571", \
            "0.008682, 0.00876, 0.008999, 0.009296, 0.00945, 0.009579, 0.009679, 0.009745, 0.009795", \
            "0.009431, 0.009434, 0.009562, 0.009811, 0.009972, 0.01012, 0.01025, 0.01036, 0.01043", \
            "0.01129, 0.01118, 0.01114, 0.01128, 0.01142, 0.01157, 0.01171, 0.01183, 0.01194");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.063735, 0.081634, 0.1421, 0.27637, 0.4206, 0.65907, 1.0583, 1.7237, 2.8326", \
            "0.079942, 0.097869, 0.15835, 0.29264, 0.43687, 0.67534, 1.0746, 1.7399, 2.8489", \
            "0.093986, 0.11201, 0.17258, 0.3069, 0.45114, 0.68962, 1.0889, 1.7542, 2.8632", \
            "0.11749, 0.13807, 0.1997, 0.33416, 0.47844, 0.71696, 1.1162, 1.7816, 2.8905", \
            "0.15115, 0.17829, 0.2519, 0.38812, 0.53264, 0.7712, 1.1705, 1.8359, 2.9448", \
            "0.19193, 0.23179, 0.33235, 0.49392, 0.64039, 0.87927, 1.2787, 1.9441, 3.0531", \
            "0.22416, 0.28701, 0.43805, 0.65941, 0.84072, 1.0942, 1.4944, 2.1601, 3.2692", \
            "0.2073, 0.30823, 0.547, 0.87852, 1.1315, 1.4633, 1.9194, 2.5911, 3.7008");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.055823, 0.080636, 0.16656, 0.35812, 0.56405, 0.9046, 1.4748, 2.4252, 4.0091", \
            "0.055763, 0.080577, 0.16658, 0.35814, 0.56406, 0.90462, 1.4748, 2.4252, 4.0091", \
            "0.057342, 0.081248, 0.16659, 0.35818, 0.56407, 0.90464, 1.4749, 2.4252, 4.0091", \
            "0.066491, 0.088268, 0.16848, 0.35817, 0.56415, 0.90465, 1.4749, 2.4252, 4.0091", \
            "0.090301, 0.11303, 0.18482, 0.36163, 0.56428, 0.90479, 1.4749, 2.4253, 4.0091", \
            "0.1393, 0.16487, 0.23993, 0.39492, 0.58011, 0.90695, 1.4751, 2.4254, 4.0093", \
            "0.23761, 0.26775, 0.35232, 0.50969, 0.66835, 0.95818, 1.4894, 2.4261, 4.0096", \
            "0.43587, 0.46996, 0.56891, 0.74484, 0.91182, 1.1725, 1.628, 2.482, 4.013");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.089669, 0.10402, 0.15001, 0.25017, 0.35744, 0.53469, 0.83136, 1.3257, 2.1497", \
            "0.10693, 0.12129, 0.16726, 0.26743, 0.3747, 0.55194, 0.84861, 1.343, 2.1669", \
            "0.12371, 0.13809, 0.18408, 0.28428, 0.39155, 0.56879, 0.86547, 1.3599, 2.1838", \
            "0.15067, 0.16523, 0.21146, 0.31185, 0.41886, 0.59612, 0.8928, 1.3872, 2.2111", \
            "0.18862, 0.20378, 0.25087, 0.35155, 0.45922, 0.63645, 0.93313, 1.4275, 2.2514", \
            "0.23901, 0.25542, 0.30394, 0.40517, 0.51323, 0.69104, 0.98772, 1.4822, 2.3061", \
            "0.30151, 0.32053, 0.37278, 0.47534, 0.58331, 0.76136, 1.0592, 1.5521, 2.3752", \
            "0.37386, 0.39757, 0.45803, 0.5652, 0.67407, 0.85246, 1.1503, 1.6463, 2.4717");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.043595, 0.060887, 0.12029, 0.25467, 0.39966, 0.63952, 1.0412, 1.7106, 2.8262", \
            "0.043615, 0.060904, 0.12031, 0.25468, 0.39968, 0.63953, 1.0412, 1.7106, 2.8262", \
            "0.043612, 0.060902, 0.12036, 0.2547, 0.3997, 0.63955, 1.0412, 1.7106, 2.8262", \
            "0.044444, 0.061511, 0.12049, 0.25477, 0.3997, 0.63961, 1.0412, 1.7106, 2.8262", \
            "0.046628, 0.063402, 0.12178, 0.2552, 0.40003, 0.63982, 1.0413, 1.7107, 2.8262", \
            "0.051591, 0.067551, 0.12394, 0.25636, 0.40088, 0.64051, 1.0419, 1.7108, 2.8264", \
            "0.061707, 0.076847, 0.12973, 0.25813, 0.40151, 0.64138, 1.0428, 1.7118, 2.827", \
            "0.079906, 0.094717, 0.14403, 0.26514, 0.40515, 0.64277, 1.044, 1.7129, 2.8287");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.23739, 0.252, 0.28454, 0.077931, 0.062219, 0.059201, 0.057859, 0.057123, 0.056681", \
            "0.25383, 0.26885, 0.30222, 0.10091, 0.080073, 0.07713, 0.07559, 0.074661, 0.074228", \
            "0.26616, 0.28096, 0.31396, 0.1172, 0.098877, 0.096156, 0.094509, 0.093421, 0.092794", \
            "0.28492, 0.29901, 0.33108, 0.14356, 0.13205, 0.12876, 0.12666, 0.12536, 0.12456", \
            "0.3128, 0.32567, 0.35531, 0.19378, 0.17979, 0.17667, 0.17, 0.16591, 0.16343", \
            "0.35243, 0.36291, 0.38925, 0.2628, 0.24373, 0.23888, 0.21782, 0.21165, 0.20777", \
            "0.41142, 0.41886, 0.43548, 0.35603, 0.3252, 0.26834, 0.2595, 0.27349, 0.25968", \
            "0.49442, 0.504, 0.51635, 0.46856, 0.36913, 0.34911, 0.3375, 0.33742, 0.38233");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.19467, 0.27666, 0.55893, 1.1913, 1.872, 2.998, 4.8834, 8.0254, 13.262", \
            "0.19542, 0.27761, 0.56042, 1.1932, 1.874, 2.9999, 4.885, 8.0268, 13.263", \
            "0.19634, 0.27797, 0.56073, 1.1937, 1.8746, 3.0006, 4.8857, 8.0274, 13.263", \
            "0.20018, 0.28054, 0.56121, 1.1941, 1.8751, 3.0011, 4.8864, 8.0281, 13.264", \
            "0.20437, 0.28461, 0.5632, 1.1945, 1.8755, 3.0015, 4.8868, 8.0286, 13.264", \
            "0.21232, 0.29023, 0.5673, 1.1953, 1.8757, 3.0018, 4.8872, 8.029, 13.265", \
            "0.22944, 0.30356, 0.57316, 1.1992, 1.8769, 3.0021, 4.8875, 8.0292, 13.265", \
            "0.25976, 0.33143, 0.58912, 1.2044, 1.8809, 3.0035, 4.8878, 8.0296, 13.265");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.23224, 0.25148, 0.29138, 0.17523, 0.033227, 0.030574, 0.029362, 0.028717, 0.028311", \
            "0.22277, 0.24107, 0.28135, 0.16725, 0.056598, 0.052662, 0.051115, 0.050484, 0.050099", \
            "0.21622, 0.2334, 0.27161, 0.15839, 0.096462, 0.085894, 0.082349, 0.081194, 0.066079", \
            "0.21233, 0.22571, 0.25607, 0.1727, 0.14926, 0.084586, 0.061242, 0.050656, 0.047181", \
            "0.20738, 0.22725, 0.26838, 0.27521, 0.1204, 0.08457, 0.066452, 0.059442, 0.054961", \
            "0.19898, 0.21116, 0.22747, 0.21414, 0.1542, 0.11986, 0.10029, 0.085282, 0.076925", \
            "0.23964, 0.24902, 0.25617, 0.26228, 0.23557, 0.19701, 0.16638, 0.14768, 0.13265", \
            "0.35305, 0.35965, 0.37186, 0.37191, 0.37395, 0.34909, 0.30623, 0.26854, 0.242");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00486468, 0.00866063, 0.0216516, 0.0506647, 0.0818647, 0.133465, 0.219865, 0.363865, 0.603865");
          values ("0.20977, 0.29245, 0.57594, 1.2088, 1.8898, 3.0161, 4.9018, 8.0442, 13.281", \
            "0.22019, 0.30106, 0.58074, 1.2097, 1.8902, 3.0163, 4.902, 8.0443, 13.281", \
            "0.23037, 0.30924, 0.58631, 1.2146, 1.8926, 3.0168, 4.9024, 8.0447, 13.281", \
            "0.25684, 0.33147, 0.59975, 1.2215, 1.8983, 3.0213, 4.903, 8.0452, 13.282", \
            "0.31217, 0.38618, 0.6415, 1.2443, 1.9117, 3.0286, 4.9092, 8.0472, 13.282", \
            "0.44869, 0.51299, 0.75096, 1.322, 1.9665, 3.0613, 4.9236, 8.0542, 13.286", \
            "0.74715, 0.80641, 1.0145, 1.5374, 2.143, 3.1906, 5.0042, 8.0927, 13.298", \
            "1.3586, 1.4147, 1.6103, 2.0661, 2.6091, 3.5818, 5.3025, 8.2893, 13.4");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00313092;
      rise_capacitance : 0.00313069;
      fall_capacitance : 0.00313092;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00580859;
      rise_capacitance : 0.00578601;
      fall_capacitance : 0.00580859;
    }
  }
}
