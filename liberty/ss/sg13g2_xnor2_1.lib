/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_xnor2_1) {
    area : 14.5152;
    cell_leakage_power : 842.308;
    leakage_power () {
      when : "!A&!B&Y";
      value : 271.974;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 1050.84;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 1206.08;
    }
    leakage_power () {
      when : "A&B&Y";
      value : 840.341;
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
      function : "(!A&!B)|(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11442, 0.1315, 0.1691, 0.29138, 0.43284, 0.66622, 1.0565, 1.7066, 2.7898", \
            "0.13094, 0.14798, 0.18577, 0.30829, 0.44986, 0.68333, 1.0737, 1.7238, 2.807", \
            "0.14641, 0.16338, 0.20069, 0.32333, 0.465, 0.69853, 1.0889, 1.7391, 2.8223", \
            "0.17603, 0.19297, 0.22825, 0.35104, 0.4928, 0.72642, 1.1169, 1.7671, 2.8504", \
            "0.22597, 0.24403, 0.28175, 0.40492, 0.54681, 0.78063, 1.1712, 1.8216, 2.9049", \
            "0.29796, 0.31861, 0.36929, 0.51065, 0.65402, 0.88815, 1.2791, 1.9296, 3.013", \
            "0.39309, 0.41907, 0.49079, 0.67914, 0.85427, 1.102, 1.4939, 2.145, 3.2288", \
            "0.51715, 0.55116, 0.64704, 0.91334, 1.1512, 1.4712, 1.917, 2.575, 3.6599");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064953, 0.10252, 0.17745, 0.34445, 0.53864, 0.85956, 1.3966, 2.2914, 3.7824", \
            "0.064932, 0.10252, 0.17746, 0.34447, 0.53865, 0.85958, 1.3966, 2.2914, 3.7824", \
            "0.06485, 0.10249, 0.17746, 0.34447, 0.53867, 0.85959, 1.3967, 2.2914, 3.7824", \
            "0.07097, 0.10549, 0.17756, 0.34447, 0.53869, 0.85961, 1.3967, 2.2915, 3.7824", \
            "0.091957, 0.12502, 0.18967, 0.34648, 0.53867, 0.85963, 1.3968, 2.2915, 3.7824", \
            "0.13366, 0.1713, 0.23723, 0.37608, 0.55205, 0.8609, 1.3968, 2.2916, 3.7825", \
            "0.20962, 0.25674, 0.33398, 0.47881, 0.63356, 0.90861, 1.4093, 2.2916, 3.7827", \
            "0.33132, 0.39683, 0.49936, 0.67526, 0.84718, 1.106, 1.5408, 2.3452, 3.7851");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10869, 0.132, 0.17473, 0.26663, 0.37247, 0.54695, 0.83869, 1.3246, 2.1344", \
            "0.12566, 0.14887, 0.1916, 0.28356, 0.38945, 0.56397, 0.85574, 1.3417, 2.1514", \
            "0.14298, 0.16607, 0.20878, 0.30085, 0.40681, 0.5814, 0.87322, 1.3592, 2.169", \
            "0.17627, 0.19923, 0.2419, 0.33411, 0.44017, 0.61492, 0.90684, 1.3929, 2.2027", \
            "0.22993, 0.25335, 0.29606, 0.3882, 0.49429, 0.66918, 0.96157, 1.4477, 2.2576", \
            "0.30469, 0.32982, 0.37302, 0.46845, 0.57953, 0.75533, 1.048, 1.5345, 2.3446", \
            "0.40158, 0.43071, 0.489, 0.65153, 0.79701, 0.99604, 1.2916, 1.7791, 2.5896", \
            "0.52059, 0.55644, 0.67326, 0.91368, 1.1222, 1.3937, 1.7584, 2.2669, 3.0791");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048735, 0.076184, 0.13023, 0.25027, 0.38977, 0.62028, 1.006, 1.6487, 2.7195", \
            "0.048676, 0.076166, 0.13023, 0.25029, 0.38978, 0.62029, 1.006, 1.6487, 2.7195", \
            "0.048673, 0.076081, 0.13022, 0.25032, 0.38982, 0.6203, 1.006, 1.6487, 2.7195", \
            "0.05455, 0.079534, 0.13097, 0.25031, 0.3898, 0.62032, 1.006, 1.6487, 2.7195", \
            "0.073768, 0.0991, 0.14468, 0.25418, 0.38993, 0.62032, 1.0061, 1.6488, 2.7196", \
            "0.11319, 0.14338, 0.19286, 0.28918, 0.40938, 0.62479, 1.0061, 1.649, 2.7197", \
            "0.18637, 0.22621, 0.28744, 0.39442, 0.50318, 0.68595, 1.0299, 1.6499, 2.7197", \
            "0.30715, 0.36474, 0.45072, 0.58868, 0.71574, 0.8999, 1.19, 1.7323, 2.7341");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007299, 0.007321, 0.007342, 0.007366, 0.007385, 0.007405, 0.007413, 0.007365, 0.007189", \
            "0.007181, 0.007218, 0.007257, 0.007295, 0.00732, 0.007342, 0.00735, 0.007302, 0.007125", \
            "0.007138, 0.007174, 0.007219, 0.007267, 0.007296, 0.007322, 0.007332, 0.007285, 0.00711", \
            "0.007098, 0.007129, 0.007174, 0.00723, 0.007266, 0.007298, 0.007313, 0.007272, 0.0071", \
            "0.007071, 0.007095, 0.007132, 0.007188, 0.007228, 0.007268, 0.007292, 0.00726, 0.007098", \
            "0.00711, 0.007116, 0.007132, 0.007167, 0.0072, 0.00724, 0.007271, 0.007252, 0.007108", \
            "0.007432, 0.007379, 0.007326, 0.007286, 0.007275, 0.00728, 0.007292, 0.007277, 0.007153", \
            "0.008656, 0.008466, 0.008223, 0.007945, 0.007786, 0.007654, 0.007554, 0.007468, 0.007325");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01008, 0.01022, 0.01035, 0.01044, 0.01048, 0.01051, 0.01054, 0.01057, 0.0106", \
            "0.009963, 0.01009, 0.01022, 0.01032, 0.01036, 0.0104, 0.01043, 0.01046, 0.01049", \
            "0.009887, 0.01, 0.01013, 0.01024, 0.01029, 0.01033, 0.01037, 0.0104, 0.01043", \
            "0.009809, 0.009909, 0.01003, 0.01015, 0.01022, 0.01028, 0.01032, 0.01036, 0.01039", \
            "0.009812, 0.009889, 0.009995, 0.01012, 0.0102, 0.01027, 0.01033, 0.01038, 0.01042", \
            "0.01001, 0.01005, 0.01013, 0.01025, 0.01034, 0.01041, 0.01049, 0.01055, 0.0106", \
            "0.0106, 0.01061, 0.01065, 0.01074, 0.01082, 0.0109, 0.01098, 0.01105, 0.01112", \
            "0.01203, 0.01198, 0.01197, 0.01202, 0.01207, 0.01214, 0.01222, 0.0123, 0.01238");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.084672, 0.11342, 0.1691, 0.29138, 0.43284, 0.66622, 1.0565, 1.7066, 2.7898", \
            "0.10083, 0.12981, 0.18577, 0.30829, 0.44986, 0.68333, 1.0737, 1.7238, 2.807", \
            "0.11566, 0.14464, 0.20069, 0.32333, 0.465, 0.69853, 1.0889, 1.7391, 2.8223", \
            "0.14292, 0.17216, 0.22825, 0.35104, 0.4928, 0.72642, 1.1169, 1.7671, 2.8504", \
            "0.18418, 0.22052, 0.28175, 0.40492, 0.54681, 0.78063, 1.1712, 1.8216, 2.9049", \
            "0.23979, 0.28958, 0.36929, 0.51065, 0.65402, 0.88815, 1.2791, 1.9296, 3.013", \
            "0.30555, 0.37803, 0.49079, 0.67914, 0.85427, 1.102, 1.4939, 2.145, 3.2288", \
            "0.3826, 0.48553, 0.64704, 0.91334, 1.1512, 1.4712, 1.917, 2.575, 3.6599");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064953, 0.10252, 0.17745, 0.34445, 0.53864, 0.85956, 1.3966, 2.2914, 3.7824", \
            "0.064932, 0.10252, 0.17746, 0.34447, 0.53865, 0.85958, 1.3966, 2.2914, 3.7824", \
            "0.06485, 0.10249, 0.17746, 0.34447, 0.53867, 0.85959, 1.3967, 2.2914, 3.7824", \
            "0.07097, 0.10549, 0.17756, 0.34447, 0.53869, 0.85961, 1.3967, 2.2915, 3.7824", \
            "0.091957, 0.12502, 0.18967, 0.34648, 0.53867, 0.85963, 1.3968, 2.2915, 3.7824", \
            "0.13366, 0.1713, 0.23723, 0.37608, 0.55205, 0.8609, 1.3968, 2.2916, 3.7825", \
            "0.20962, 0.25674, 0.33398, 0.47881, 0.63356, 0.90861, 1.4093, 2.2916, 3.7827", \
            "0.33132, 0.39683, 0.49936, 0.67526, 0.84718, 1.106, 1.5408, 2.3452, 3.7851");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07314, 0.095076, 0.13706, 0.22872, 0.33457, 0.50911, 0.80091, 1.2869, 2.0966", \
            "0.089667, 0.11189, 0.15414, 0.24599, 0.35192, 0.52651, 0.81835, 1.3044, 2.1141", \
            "0.10488, 0.12725, 0.16971, 0.26173, 0.36776, 0.54241, 0.83429, 1.3203, 2.1301", \
            "0.13326, 0.15666, 0.19949, 0.2919, 0.39808, 0.57287, 0.86485, 1.351, 2.1607", \
            "0.17807, 0.20837, 0.25794, 0.35204, 0.4586, 0.6337, 0.92587, 1.4121, 2.222", \
            "0.24138, 0.28492, 0.35281, 0.46845, 0.57953, 0.75533, 1.048, 1.5345, 2.3446", \
            "0.32256, 0.38841, 0.489, 0.65153, 0.79701, 0.99604, 1.2916, 1.7791, 2.5896", \
            "0.42739, 0.52393, 0.67326, 0.91368, 1.1222, 1.3937, 1.7584, 2.2669, 3.0791");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048735, 0.076184, 0.13023, 0.25027, 0.38977, 0.62028, 1.006, 1.6487, 2.7195", \
            "0.048676, 0.076166, 0.13023, 0.25029, 0.38978, 0.62029, 1.006, 1.6487, 2.7195", \
            "0.048673, 0.076081, 0.13022, 0.25032, 0.38982, 0.6203, 1.006, 1.6487, 2.7195", \
            "0.05455, 0.079534, 0.13097, 0.25031, 0.3898, 0.62032, 1.006, 1.6487, 2.7195", \
            "0.073768, 0.0991, 0.14468, 0.25418, 0.38993, 0.62032, 1.0061, 1.6488, 2.7196", \
            "0.11319, 0.14338, 0.19286, 0.28918, 0.40938, 0.62479, 1.0061, 1.649, 2.7197", \
            "0.18637, 0.22621, 0.28744, 0.39442, 0.50318, 0.68595, 1.0299, 1.6499, 2.7197", \
            "0.30715, 0.36474, 0.45072, 0.58868, 0.71574, 0.8999, 1.19, 1.7323, 2.7341");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007299, 0.007321, 0.007342, 0.007366, 0.007385, 0.007405, 0.007413, 0.007365, 0.007189", \
            "0.007181, 0.007218, 0.007257, 0.007295, 0.00732, 0.007342, 0.00735, 0.007302, 0.007125", \
            "0.007138, 0.007174, 0.007219, 0.007267, 0.007296, 0.007322, 0.007332, 0.007285, 0.00711", \
            "0.007098, 0.007129, 0.007174, 0.00723, 0.007266, 0.007298, 0.007313, 0.007272, 0.0071", \
            "0.007071, 0.007095, 0.007132, 0.007188, 0.007228, 0.007268, 0.007292, 0.00726, 0.007098", \
            "0.00711, 0.007116, 0.007132, 0.007167, 0.0072, 0.00724, 0.007271, 0.007252, 0.007108", \
            "0.007432, 0.007379, 0.007326, 0.007286, 0.007275, 0.00728, 0.007292, 0.007277, 0.007153", \
            "0.008656, 0.008466, 0.008223, 0.007945, 0.007786, 0.007654, 0.007554, 0.007468, 0.007325");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00103, 0.001045, 0.001058, 0.001071, 0.00108, 0.001091, 0.001103, 0.001118, 0.001135", \
            "0.0009176, 0.0009536, 0.0009878, 0.001018, 0.001034, 0.00105, 0.001065, 0.001082, 0.001101", \
            "0.0008595, 0.000902, 0.0009478, 0.0009909, 0.001013, 0.001034, 0.001053, 0.001072, 0.001092", \
            "0.000799, 0.0008408, 0.0008941, 0.0009524, 0.0009844, 0.001012, 0.001037, 0.00106, 0.001083", \
            "0.0007585, 0.0007897, 0.0008375, 0.0009027, 0.0009443, 0.0009824, 0.001016, 0.001045, 0.001072", \
            "0.0008001, 0.000809, 0.0008308, 0.0008752, 0.0009129, 0.0009537, 0.0009934, 0.001029, 0.001061", \
            "0.001141, 0.001094, 0.001045, 0.001006, 0.0009974, 0.001003, 0.00102, 0.001043, 0.001069", \
            "0.002365, 0.002194, 0.00197, 0.001703, 0.001545, 0.001409, 0.001305, 0.001235, 0.001194");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "(B == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11442, 0.1315, 0.16018, 0.21909, 0.28649, 0.39771, 0.5839, 0.89425, 1.4116", \
            "0.13094, 0.14798, 0.17674, 0.23576, 0.30324, 0.41451, 0.60075, 0.91115, 1.4285", \
            "0.14641, 0.16338, 0.19215, 0.25128, 0.31886, 0.43018, 0.61644, 0.92687, 1.4443", \
            "0.17603, 0.19297, 0.2218, 0.28115, 0.3488, 0.46021, 0.64652, 0.95697, 1.4744", \
            "0.22597, 0.24403, 0.27375, 0.33358, 0.4013, 0.51285, 0.69939, 1.0099, 1.5273", \
            "0.29796, 0.31861, 0.35037, 0.41144, 0.47975, 0.59156, 0.77812, 1.088, 1.6047", \
            "0.39309, 0.41907, 0.45593, 0.51992, 0.58854, 0.70032, 0.88731, 1.1981, 1.7143", \
            "0.51715, 0.55116, 0.59813, 0.67108, 0.74199, 0.85429, 1.041, 1.3518, 1.8695");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034123, 0.051097, 0.086057, 0.1669, 0.2626, 0.42167, 0.68836, 1.133, 1.8741", \
            "0.034138, 0.051142, 0.086109, 0.167, 0.26273, 0.42184, 0.68856, 1.1332, 1.8743", \
            "0.034186, 0.051191, 0.086132, 0.16702, 0.26276, 0.42189, 0.68862, 1.1333, 1.8744", \
            "0.034618, 0.051465, 0.086248, 0.16704, 0.26281, 0.42191, 0.68867, 1.1333, 1.8744", \
            "0.039287, 0.055273, 0.088641, 0.1679, 0.26305, 0.42194, 0.68881, 1.1334, 1.8745", \
            "0.049208, 0.064097, 0.095207, 0.17172, 0.26546, 0.42332, 0.6893, 1.1337, 1.8748", \
            "0.067923, 0.082717, 0.11052, 0.18029, 0.2704, 0.42621, 0.69154, 1.1352, 1.8755", \
            "0.096495, 0.11405, 0.1416, 0.2027, 0.28477, 0.43394, 0.69569, 1.1384, 1.878");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10869, 0.132, 0.17473, 0.26663, 0.37247, 0.54695, 0.83869, 1.3246, 2.1344", \
            "0.12566, 0.14887, 0.1916, 0.28356, 0.38945, 0.56397, 0.85574, 1.3417, 2.1514", \
            "0.14298, 0.16607, 0.20878, 0.30085, 0.40681, 0.5814, 0.87322, 1.3592, 2.169", \
            "0.17627, 0.19923, 0.2419, 0.33411, 0.44017, 0.61492, 0.90684, 1.3929, 2.2027", \
            "0.22993, 0.25335, 0.29606, 0.3882, 0.49429, 0.66918, 0.96157, 1.4477, 2.2576", \
            "0.30469, 0.32982, 0.37302, 0.46498, 0.5711, 0.74571, 1.038, 1.5246, 2.3347", \
            "0.40158, 0.43071, 0.47628, 0.56807, 0.67371, 0.84815, 1.1403, 1.6265, 2.4373", \
            "0.52059, 0.55644, 0.60853, 0.70248, 0.80743, 0.98129, 1.2728, 1.7588, 2.5689");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039932, 0.065807, 0.11854, 0.23771, 0.37681, 0.60692, 0.99226, 1.6345, 2.7049", \
            "0.039961, 0.065843, 0.11857, 0.23773, 0.37682, 0.60693, 0.99226, 1.6345, 2.7049", \
            "0.040032, 0.065891, 0.11859, 0.23774, 0.37684, 0.60694, 0.99228, 1.6345, 2.7049", \
            "0.040637, 0.066191, 0.11869, 0.23777, 0.37689, 0.60697, 0.9923, 1.6345, 2.705", \
            "0.044951, 0.069016, 0.11994, 0.2381, 0.37696, 0.60701, 0.99235, 1.6346, 2.705", \
            "0.054568, 0.076309, 0.12411, 0.23988, 0.37796, 0.60758, 0.99262, 1.6348, 2.7052", \
            "0.071893, 0.091689, 0.1343, 0.24431, 0.38053, 0.60929, 0.99376, 1.6353, 2.7054", \
            "0.098578, 0.11893, 0.15669, 0.25598, 0.38696, 0.61314, 0.99652, 1.6374, 2.7065");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002371, 0.002506, 0.0026, 0.002608, 0.002582, 0.002549, 0.002517, 0.002487, 0.002463", \
            "0.002234, 0.002364, 0.002468, 0.002497, 0.002479, 0.002451, 0.00242, 0.002391, 0.002368", \
            "0.002157, 0.002275, 0.002383, 0.002432, 0.002426, 0.002406, 0.002379, 0.002353, 0.002331", \
            "0.002064, 0.002172, 0.002288, 0.002369, 0.002384, 0.002378, 0.00236, 0.002339, 0.002319", \
            "0.001998, 0.002086, 0.002199, 0.002307, 0.002349, 0.002364, 0.002361, 0.002348, 0.002332", \
            "0.002031, 0.002088, 0.00218, 0.002299, 0.002362, 0.002405, 0.002425, 0.002428, 0.002419", \
            "0.002389, 0.002403, 0.002456, 0.002554, 0.002625, 0.002687, 0.002734, 0.002758, 0.002765", \
            "0.003589, 0.003543, 0.003543, 0.003595, 0.003651, 0.003716, 0.003777, 0.003824, 0.003852");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01008, 0.01022, 0.01035, 0.01044, 0.01048, 0.01051, 0.01054, 0.01057, 0.0106", \
            "0.009963, 0.01009, 0.01022, 0.01032, 0.01036, 0.0104, 0.01043, 0.01046, 0.01049", \
            "0.009887, 0.01, 0.01013, 0.01024, 0.01029, 0.01033, 0.01037, 0.0104, 0.01043", \
            "0.009809, 0.009909, 0.01003, 0.01015, 0.01022, 0.01028, 0.01032, 0.01036, 0.01039", \
            "0.009812, 0.009889, 0.009995, 0.01012, 0.0102, 0.01027, 0.01033, 0.01038, 0.01042", \
            "0.01001, 0.01005, 0.01013, 0.01025, 0.01034, 0.01041, 0.01049, 0.01055, 0.0106", \
            "0.0106, 0.01061, 0.01065, 0.01074, 0.01082, 0.0109, 0.01098, 0.01105, 0.01112", \
            "0.01203, 0.01198, 0.01197, 0.01202, 0.01207, 0.01214, 0.01222, 0.0123, 0.01238");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10545, 0.12239, 0.15832, 0.2808, 0.42234, 0.65578, 1.0461, 1.6962, 2.7794", \
            "0.11963, 0.13642, 0.17165, 0.29463, 0.4364, 0.67001, 1.0604, 1.7106, 2.7938", \
            "0.13498, 0.15166, 0.18594, 0.30912, 0.45103, 0.68476, 1.0753, 1.7255, 2.8088", \
            "0.16543, 0.18223, 0.21525, 0.33841, 0.48042, 0.71428, 1.1049, 1.7553, 2.8386", \
            "0.21417, 0.23222, 0.27583, 0.3984, 0.54021, 0.77406, 1.1647, 1.8151, 2.8985", \
            "0.28232, 0.30342, 0.37328, 0.52052, 0.66201, 0.89516, 1.2855, 1.9356, 3.0188", \
            "0.37176, 0.39862, 0.50156, 0.71141, 0.89603, 1.1405, 1.5292, 2.1782, 3.2607", \
            "0.48703, 0.52194, 0.66327, 0.96066, 1.2253, 1.5703, 2.021, 2.6682, 3.7479");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064929, 0.10252, 0.17745, 0.34445, 0.53864, 0.85957, 1.3966, 2.2914, 3.7824", \
            "0.064743, 0.10248, 0.17746, 0.34447, 0.53865, 0.85958, 1.3966, 2.2914, 3.7824", \
            "0.06634, 0.10218, 0.17743, 0.34447, 0.53867, 0.85959, 1.3967, 2.2914, 3.7824", \
            "0.080028, 0.11024, 0.17841, 0.34447, 0.5387, 0.8596, 1.3967, 2.2915, 3.7824", \
            "0.11175, 0.14366, 0.19955, 0.34775, 0.5387, 0.85962, 1.3967, 2.2915, 3.7824", \
            "0.16164, 0.20478, 0.26985, 0.39287, 0.55773, 0.86061, 1.3967, 2.2916, 3.7826", \
            "0.23745, 0.29957, 0.39066, 0.53614, 0.67388, 0.92702, 1.4106, 2.2916, 3.7826", \
            "0.35248, 0.44179, 0.57366, 0.7802, 0.95908, 1.1977, 1.5919, 2.3568, 3.7829");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11063, 0.13135, 0.17109, 0.25995, 0.36427, 0.5376, 0.82853, 1.3139, 2.1233", \
            "0.12694, 0.14801, 0.18827, 0.27741, 0.3817, 0.55491, 0.84569, 1.331, 2.1402", \
            "0.14337, 0.16475, 0.2055, 0.29506, 0.39944, 0.57264, 0.86336, 1.3486, 2.1577", \
            "0.17393, 0.19569, 0.23698, 0.32718, 0.43176, 0.60508, 0.89575, 1.3809, 2.1899", \
            "0.22125, 0.2438, 0.28563, 0.37635, 0.48119, 0.65465, 0.94564, 1.4306, 2.2396", \
            "0.28635, 0.31072, 0.35355, 0.45205, 0.56537, 0.74177, 1.035, 1.5218, 2.3321", \
            "0.36991, 0.39835, 0.45456, 0.62755, 0.77785, 0.98051, 1.2775, 1.7655, 2.5765", \
            "0.4719, 0.50761, 0.61907, 0.87653, 1.0934, 1.3714, 1.7409, 2.2521, 3.0651");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050119, 0.07703, 0.13054, 0.2503, 0.38977, 0.62028, 1.006, 1.6487, 2.7195", \
            "0.050202, 0.077048, 0.13054, 0.25033, 0.38979, 0.62029, 1.006, 1.6487, 2.7195", \
            "0.050388, 0.077119, 0.13056, 0.25032, 0.38982, 0.6203, 1.006, 1.6487, 2.7195", \
            "0.051599, 0.077654, 0.13069, 0.25034, 0.38981, 0.62033, 1.0061, 1.6487, 2.7195", \
            "0.065053, 0.090981, 0.13552, 0.25006, 0.3899, 0.62039, 1.0062, 1.6487, 2.7196", \
            "0.10433, 0.1357, 0.18549, 0.28035, 0.39853, 0.61882, 1.0062, 1.6489, 2.7197", \
            "0.17769, 0.21866, 0.28062, 0.38737, 0.49559, 0.67579, 1.0176, 1.6471, 2.72", \
            "0.30153, 0.35836, 0.44431, 0.58225, 0.70894, 0.89237, 1.1805, 1.7204, 2.7205");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006171, 0.006221, 0.006258, 0.006288, 0.006304, 0.006317, 0.006315, 0.006254, 0.006061", \
            "0.006016, 0.006086, 0.006161, 0.006227, 0.006259, 0.006285, 0.00629, 0.006235, 0.006047", \
            "0.005965, 0.006027, 0.006106, 0.006188, 0.006231, 0.006266, 0.006278, 0.006229, 0.006045", \
            "0.005948, 0.005985, 0.006049, 0.006137, 0.006191, 0.006238, 0.006261, 0.00622, 0.006045", \
            "0.006017, 0.006017, 0.006039, 0.006097, 0.00615, 0.006202, 0.006237, 0.00621, 0.006047", \
            "0.006281, 0.006229, 0.006179, 0.006155, 0.006165, 0.006196, 0.006226, 0.006208, 0.006062", \
            "0.006974, 0.006844, 0.006682, 0.006504, 0.006413, 0.006351, 0.006317, 0.006272, 0.006129", \
            "0.008586, 0.008345, 0.00801, 0.007573, 0.007286, 0.007019, 0.006793, 0.006606, 0.006387");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00933, 0.009218, 0.009022, 0.008783, 0.008655, 0.008559, 0.008494, 0.008457, 0.008441", \
            "0.00913, 0.009051, 0.008905, 0.008693, 0.008564, 0.008456, 0.008379, 0.008331, 0.008307", \
            "0.008971, 0.008923, 0.008821, 0.00865, 0.008531, 0.008423, 0.00834, 0.008285, 0.008256", \
            "0.008794, 0.008782, 0.008735, 0.008624, 0.008527, 0.008428, 0.008341, 0.008278, 0.00824", \
            "0.008698, 0.008709, 0.008707, 0.008661, 0.008599, 0.00852, 0.008439, 0.008368, 0.00832", \
            "0.008803, 0.008818, 0.008841, 0.00885, 0.008829, 0.008782, 0.008717, 0.008649, 0.008592", \
            "0.009336, 0.009337, 0.009356, 0.009391, 0.009407, 0.009402, 0.009368, 0.009314, 0.009256", \
            "0.01077, 0.01074, 0.01073, 0.01075, 0.01077, 0.0108, 0.01081, 0.01079, 0.01074");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073095, 0.10231, 0.15832, 0.2808, 0.42234, 0.65578, 1.0461, 1.6962, 2.7794", \
            "0.085647, 0.11515, 0.17165, 0.29463, 0.4364, 0.67001, 1.0604, 1.7106, 2.7938", \
            "0.10006, 0.1294, 0.18594, 0.30912, 0.45103, 0.68476, 1.0753, 1.7255, 2.8088", \
            "0.12871, 0.15901, 0.21525, 0.33841, 0.48042, 0.71428, 1.1049, 1.7553, 2.8386", \
            "0.16985, 0.21166, 0.27583, 0.3984, 0.54021, 0.77406, 1.1647, 1.8151, 2.8985", \
            "0.22395, 0.28276, 0.37328, 0.52052, 0.66201, 0.89516, 1.2855, 1.9356, 3.0188", \
            "0.29166, 0.37346, 0.50156, 0.71141, 0.89603, 1.1405, 1.5292, 2.1782, 3.2607", \
            "0.37398, 0.48566, 0.66327, 0.96066, 1.2253, 1.5703, 2.021, 2.6682, 3.7479");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.064929, 0.10252, 0.17745, 0.34445, 0.53864, 0.85957, 1.3966, 2.2914, 3.7824", \
            "0.064743, 0.10248, 0.17746, 0.34447, 0.53865, 0.85958, 1.3966, 2.2914, 3.7824", \
            "0.06634, 0.10218, 0.17743, 0.34447, 0.53867, 0.85959, 1.3967, 2.2914, 3.7824", \
            "0.080028, 0.11024, 0.17841, 0.34447, 0.5387, 0.8596, 1.3967, 2.2915, 3.7824", \
            "0.11175, 0.14366, 0.19955, 0.34775, 0.5387, 0.85962, 1.3967, 2.2915, 3.7824", \
            "0.16164, 0.20478, 0.26985, 0.39287, 0.55773, 0.86061, 1.3967, 2.2916, 3.7826", \
            "0.23745, 0.29957, 0.39066, 0.53614, 0.67388, 0.92702, 1.4106, 2.2916, 3.7826", \
            "0.35248, 0.44179, 0.57366, 0.7802, 0.95908, 1.1977, 1.5919, 2.3568, 3.7829");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.061617, 0.083924, 0.12576, 0.21702, 0.32261, 0.49694, 0.78859, 1.2745, 2.0842", \
            "0.077343, 0.10024, 0.14281, 0.23462, 0.34045, 0.51494, 0.80669, 1.2927, 2.1024", \
            "0.092, 0.11491, 0.15786, 0.2501, 0.35614, 0.53077, 0.82262, 1.3086, 2.1184", \
            "0.1175, 0.14326, 0.18669, 0.27964, 0.38603, 0.56092, 0.85297, 1.3391, 2.149", \
            "0.1549, 0.18935, 0.24271, 0.3387, 0.4457, 0.62112, 0.91353, 1.3999, 2.21", \
            "0.20428, 0.25564, 0.33059, 0.45205, 0.56537, 0.74177, 1.035, 1.5218, 2.3321", \
            "0.26277, 0.34174, 0.45456, 0.62755, 0.77785, 0.98051, 1.2775, 1.7655, 2.5765", \
            "0.33512, 0.45106, 0.61907, 0.87653, 1.0934, 1.3714, 1.7409, 2.2521, 3.0651");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037555, 0.064693, 0.11825, 0.23769, 0.37681, 0.60692, 0.99226, 1.6345, 2.7049", \
            "0.037477, 0.064758, 0.11834, 0.23775, 0.37683, 0.60694, 0.99227, 1.6345, 2.7049", \
            "0.037854, 0.064639, 0.1184, 0.23781, 0.37691, 0.60697, 0.99229, 1.6345, 2.7049", \
            "0.046, 0.069475, 0.11962, 0.23798, 0.37698, 0.60707, 0.99232, 1.6346, 2.705", \
            "0.065053, 0.090981, 0.13552, 0.24275, 0.37732, 0.60722, 0.99251, 1.6347, 2.705", \
            "0.10433, 0.1357, 0.18549, 0.28035, 0.39853, 0.61243, 0.99274, 1.6348, 2.7052", \
            "0.17769, 0.21866, 0.28062, 0.38737, 0.49559, 0.67579, 1.0176, 1.6361, 2.7055", \
            "0.30153, 0.35836, 0.44431, 0.58225, 0.70894, 0.89237, 1.1805, 1.7204, 2.7205");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006171, 0.006221, 0.006258, 0.006288, 0.006304, 0.006317, 0.006315, 0.006254, 0.006061", \
            "0.006016, 0.006086, 0.006161, 0.006227, 0.006259, 0.006285, 0.00629, 0.006235, 0.006047", \
            "0.005965, 0.006027, 0.006106, 0.006188, 0.006231, 0.006266, 0.006278, 0.006229, 0.006045", \
            "0.005948, 0.005985, 0.006049, 0.006137, 0.006191, 0.006238, 0.006261, 0.00622, 0.006045", \
            "0.006017, 0.006017, 0.006039, 0.006097, 0.00615, 0.006202, 0.006237, 0.00621, 0.006047", \
            "0.006281, 0.006229, 0.006179, 0.006155, 0.006165, 0.006196, 0.006226, 0.006208, 0.006062", \
            "0.006974, 0.006844, 0.006682, 0.006504, 0.006413, 0.006351, 0.006317, 0.006272, 0.006129", \
            "0.008586, 0.008345, 0.00801, 0.007573, 0.007286, 0.007019, 0.006793, 0.006606, 0.006387");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0004588, 0.0005615, 0.0006294, 0.0006765, 0.0007, 0.000722, 0.0007447, 0.0007686, 0.0007945", \
            "0.0002973, 0.000434, 0.0005565, 0.0006513, 0.000695, 0.0007309, 0.0007624, 0.000792, 0.0008214", \
            "0.000215, 0.0003446, 0.0004848, 0.0006094, 0.0006687, 0.0007163, 0.000756, 0.0007908, 0.0008236", \
            "0.0001391, 0.0002417, 0.0003804, 0.0005335, 0.0006147, 0.0006813, 0.0007352, 0.0007797, 0.0008187", \
            "0.000101, 0.0001648, 0.0002705, 0.0004254, 0.0005262, 0.0006165, 0.0006922, 0.0007528, 0.0008029", \
            "0.0001718, 0.0001873, 0.0002342, 0.000338, 0.0004305, 0.0005312, 0.0006265, 0.0007076, 0.0007739", \
            "0.0005926, 0.0005142, 0.0004541, 0.0004349, 0.000459, 0.0005139, 0.0005902, 0.0006712, 0.000746", \
            "0.001981, 0.001715, 0.00142, 0.001126, 0.0009754, 0.0008663, 0.0008073, 0.0007954, 0.000815");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "(A == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10545, 0.12239, 0.15049, 0.20852, 0.27546, 0.38634, 0.57232, 0.8826, 1.4", \
            "0.11963, 0.13642, 0.16467, 0.22296, 0.28997, 0.40087, 0.58684, 0.89709, 1.4144", \
            "0.13498, 0.15166, 0.18002, 0.23858, 0.3057, 0.41665, 0.60262, 0.91286, 1.4302", \
            "0.16543, 0.18223, 0.2108, 0.26971, 0.337, 0.4481, 0.63408, 0.94431, 1.4616", \
            "0.21417, 0.23222, 0.2617, 0.32148, 0.38888, 0.50013, 0.68644, 0.99657, 1.5138", \
            "0.28232, 0.30342, 0.33476, 0.39503, 0.463, 0.5747, 0.76096, 1.0706, 1.5875", \
            "0.37176, 0.39862, 0.43538, 0.49787, 0.56561, 0.67685, 0.86345, 1.1742, 1.6902", \
            "0.48703, 0.52194, 0.5691, 0.64037, 0.70954, 0.82066, 1.0067, 1.3171, 1.8344");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034149, 0.051223, 0.08628, 0.1671, 0.2628, 0.42191, 0.68867, 1.1333, 1.8745", \
            "0.034209, 0.051301, 0.08631, 0.16711, 0.26282, 0.42193, 0.68869, 1.1334, 1.8745", \
            "0.0344, 0.051437, 0.086347, 0.16711, 0.26283, 0.42196, 0.68871, 1.1334, 1.8745", \
            "0.035979, 0.052256, 0.086645, 0.16718, 0.26287, 0.422, 0.68871, 1.1334, 1.8746", \
            "0.042201, 0.057062, 0.089936, 0.16863, 0.26349, 0.42207, 0.68884, 1.1335, 1.8746", \
            "0.055313, 0.068231, 0.097067, 0.17219, 0.26603, 0.4238, 0.68982, 1.1336, 1.8747", \
            "0.076437, 0.089619, 0.11423, 0.1811, 0.27055, 0.4264, 0.69203, 1.1356, 1.8758", \
            "0.10742, 0.12362, 0.14819, 0.20468, 0.28507, 0.434, 0.69602, 1.1388, 1.8783");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11063, 0.13135, 0.17109, 0.25995, 0.36427, 0.5376, 0.82853, 1.3139, 2.1233", \
            "0.12694, 0.14801, 0.18827, 0.27741, 0.3817, 0.55491, 0.84569, 1.331, 2.1402", \
            "0.14337, 0.16475, 0.2055, 0.29506, 0.39944, 0.57264, 0.86336, 1.3486, 2.1577", \
            "0.17393, 0.19569, 0.23698, 0.32718, 0.43176, 0.60508, 0.89575, 1.3809, 2.1899", \
            "0.22125, 0.2438, 0.28563, 0.37635, 0.48119, 0.65465, 0.94564, 1.4306, 2.2396", \
            "0.28635, 0.31072, 0.35355, 0.4449, 0.54983, 0.72319, 1.0141, 1.4993, 2.3082", \
            "0.36991, 0.39835, 0.4437, 0.53535, 0.64073, 0.81459, 1.1049, 1.5897, 2.3988", \
            "0.4719, 0.50761, 0.56021, 0.65473, 0.7597, 0.93335, 1.2244, 1.7094, 2.517");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050119, 0.07703, 0.13054, 0.2503, 0.38977, 0.62028, 1.006, 1.6487, 2.7195", \
            "0.050202, 0.077048, 0.13054, 0.25033, 0.38979, 0.62029, 1.006, 1.6487, 2.7195", \
            "0.050388, 0.077119, 0.13056, 0.25032, 0.38982, 0.6203, 1.006, 1.6487, 2.7195", \
            "0.051599, 0.077654, 0.13069, 0.25034, 0.38981, 0.62033, 1.0061, 1.6487, 2.7195", \
            "0.052271, 0.077971, 0.13031, 0.25006, 0.3899, 0.62039, 1.0062, 1.6487, 2.7196", \
            "0.058881, 0.082019, 0.13115, 0.24868, 0.38776, 0.61882, 1.0062, 1.6489, 2.7197", \
            "0.074725, 0.095961, 0.13965, 0.25031, 0.38715, 0.61735, 1.0033, 1.6471, 2.72", \
            "0.10218, 0.12429, 0.16327, 0.26234, 0.39277, 0.6188, 1.0029, 1.6456, 2.7168");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00344, 0.003546, 0.003544, 0.003419, 0.003325, 0.003244, 0.003184, 0.003144, 0.00312", \
            "0.003287, 0.003375, 0.003399, 0.003315, 0.003233, 0.003153, 0.00309, 0.003045, 0.003018", \
            "0.003192, 0.003265, 0.00331, 0.003272, 0.003209, 0.003136, 0.003074, 0.003026, 0.002996", \
            "0.003092, 0.00316, 0.003229, 0.003249, 0.003219, 0.003166, 0.003107, 0.003058, 0.003024", \
            "0.00309, 0.003144, 0.003219, 0.003285, 0.003293, 0.003269, 0.003226, 0.003178, 0.003139", \
            "0.003302, 0.003331, 0.003392, 0.003473, 0.003514, 0.003528, 0.003511, 0.003476, 0.003435", \
            "0.003959, 0.003946, 0.003973, 0.00404, 0.004091, 0.004133, 0.004153, 0.004143, 0.004114", \
            "0.005594, 0.005503, 0.005459, 0.005464, 0.005494, 0.00554, 0.005583, 0.005606, 0.005602");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00933, 0.009218, 0.009022, 0.008783, 0.008655, 0.008559, 0.008494, 0.008457, 0.008441", \
            "0.00913, 0.009051, 0.008905, 0.008693, 0.008564, 0.008456, 0.008379, 0.008331, 0.008307", \
            "0.008971, 0.008923, 0.008821, 0.00865, 0.008531, 0.008423, 0.00834, 0.008285, 0.008256", \
            "0.008794, 0.008782, 0.008735, 0.008624, 0.008527, 0.008428, 0.008341, 0.008278, 0.00824", \
            "0.008698, 0.008709, 0.008707, 0.008661, 0.008599, 0.00852, 0.008439, 0.008368, 0.00832", \
            "0.008803, 0.008818, 0.008841, 0.00885, 0.008829, 0.008782, 0.008717, 0.008649, 0.008592", \
            "0.009336, 0.009337, 0.009356, 0.009391, 0.009407, 0.009402, 0.009368, 0.009314, 0.009256", \
            "0.01077, 0.01074, 0.01073, 0.01075, 0.01077, 0.0108, 0.01081, 0.01079, 0.01074");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00549255;
      rise_capacitance : 0.00549255;
      fall_capacitance : 0.00536971;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00520871;
      rise_capacitance : 0.00516548;
      fall_capacitance : 0.00520871;
    }
  }
}
