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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 429.467;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 176.989;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!Y";
      value : 483.186;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 265.912;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 476.968;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 253.575;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 476.969;
    }
    leakage_power () {
      when : "A1&A2&!B1&!Y";
      value : 1006.24;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 295.896;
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
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.071709, 0.10006, 0.15506, 0.27651, 0.41748, 0.65043, 1.0403, 1.6901, 2.7731", \
            "0.087446, 0.11606, 0.17165, 0.29369, 0.43493, 0.66807, 1.0581, 1.708, 2.791", \
            "0.10274, 0.13117, 0.18685, 0.30919, 0.45062, 0.68393, 1.0741, 1.724, 2.8071", \
            "0.12875, 0.15913, 0.21468, 0.33721, 0.47887, 0.7124, 1.1028, 1.7528, 2.836", \
            "0.16451, 0.20396, 0.26781, 0.39097, 0.53281, 0.76664, 1.1573, 1.8076, 2.8909", \
            "0.20791, 0.26453, 0.3499, 0.49549, 0.63952, 0.8737, 1.2648, 1.9155, 2.999", \
            "0.25083, 0.33603, 0.46018, 0.65754, 0.83651, 1.0868, 1.4789, 2.1303, 3.2143", \
            "0.29193, 0.41501, 0.59553, 0.87867, 1.1244, 1.4502, 1.9, 2.5593, 3.6446");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.046067, 0.083455, 0.15809, 0.3246, 0.51837, 0.83882, 1.3753, 2.2696, 3.7599", \
            "0.046133, 0.083468, 0.15811, 0.32461, 0.51839, 0.83883, 1.3754, 2.2696, 3.7599", \
            "0.046613, 0.083533, 0.15811, 0.32464, 0.5184, 0.83885, 1.3754, 2.2696, 3.7599", \
            "0.054842, 0.087676, 0.15848, 0.32463, 0.51842, 0.8389, 1.3754, 2.2696, 3.7599", \
            "0.075408, 0.1092, 0.17204, 0.32698, 0.51841, 0.83885, 1.3755, 2.2696, 3.7599", \
            "0.11576, 0.15457, 0.22126, 0.35821, 0.53258, 0.84033, 1.3754, 2.2696, 3.76", \
            "0.19199, 0.23988, 0.31789, 0.46291, 0.61665, 0.88928, 1.3884, 2.2698, 3.7603", \
            "0.32541, 0.386, 0.4858, 0.66028, 0.8316, 1.0899, 1.5219, 2.3241, 3.7629");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059144, 0.081512, 0.12397, 0.21613, 0.32227, 0.49705, 0.78907, 1.2752, 2.0851", \
            "0.073281, 0.095973, 0.13877, 0.2312, 0.33746, 0.51232, 0.8044, 1.2906, 2.1005", \
            "0.088673, 0.11124, 0.15416, 0.24675, 0.35309, 0.52803, 0.82015, 1.3064, 2.1163", \
            "0.11751, 0.14275, 0.18541, 0.27805, 0.38445, 0.55945, 0.85164, 1.3379, 2.1479", \
            "0.15963, 0.19469, 0.24818, 0.34191, 0.44812, 0.62307, 0.91515, 1.4014, 2.2114", \
            "0.21778, 0.26764, 0.344, 0.4673, 0.57759, 0.75178, 1.0435, 1.5294, 2.3391", \
            "0.29512, 0.36569, 0.47535, 0.65361, 0.80925, 1.0115, 1.3023, 1.7869, 2.5956", \
            "0.39645, 0.49482, 0.65003, 0.90694, 1.1334, 1.4264, 1.8059, 2.3072, 3.1124");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047273, 0.074529, 0.12854, 0.24867, 0.38827, 0.6189, 1.0048, 1.6476, 2.7187", \
            "0.047011, 0.074521, 0.12856, 0.24869, 0.38828, 0.61892, 1.0048, 1.6476, 2.7187", \
            "0.049731, 0.074977, 0.12858, 0.2487, 0.38832, 0.61893, 1.0048, 1.6476, 2.7187", \
            "0.064281, 0.084632, 0.13156, 0.24873, 0.38831, 0.619, 1.0048, 1.6477, 2.7187", \
            "0.093473, 0.11765, 0.15637, 0.25651, 0.38877, 0.61901, 1.005, 1.6477, 2.7187", \
            "0.14171, 0.17593, 0.22564, 0.31017, 0.41924, 0.62596, 1.0049, 1.6479, 2.7189", \
            "0.21714, 0.26823, 0.34061, 0.45202, 0.55097, 0.71353, 1.0384, 1.6488, 2.7189", \
            "0.33405, 0.41066, 0.51958, 0.68383, 0.82185, 1.001, 1.2584, 1.7617, 2.736");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004147, 0.004224, 0.004275, 0.004306, 0.004317, 0.004321, 0.004305, 0.004226, 0.004013", \
            "0.004003, 0.004099, 0.004192, 0.004264, 0.004294, 0.004312, 0.004305, 0.004233, 0.004024", \
            "0.003943, 0.004027, 0.004126, 0.00422, 0.004264, 0.004293, 0.004295, 0.004228, 0.004025", \
            "0.00389, 0.003953, 0.004042, 0.00415, 0.004211, 0.004256, 0.004272, 0.004218, 0.004024", \
            "0.003858, 0.003899, 0.003961, 0.00406, 0.00413, 0.004193, 0.00423, 0.004196, 0.004021", \
            "0.003895, 0.003903, 0.003931, 0.00399, 0.004046, 0.004113, 0.004166, 0.00416, 0.004015", \
            "0.004233, 0.00415, 0.004087, 0.004055, 0.00406, 0.004085, 0.004124, 0.004132, 0.004023", \
            "0.00556, 0.005259, 0.004942, 0.004641, 0.004491, 0.004377, 0.0043, 0.004243, 0.004128");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002027, 0.002049, 0.002068, 0.002087, 0.0021, 0.002115, 0.002132, 0.002153, 0.002176", \
            "0.001862, 0.001916, 0.001968, 0.002013, 0.002037, 0.00206, 0.002083, 0.002106, 0.002131", \
            "0.001781, 0.00184, 0.001908, 0.001972, 0.002006, 0.002036, 0.002064, 0.00209, 0.002118", \
            "0.001725, 0.001771, 0.001838, 0.001919, 0.001965, 0.002006, 0.002041, 0.002074, 0.002104", \
            "0.001766, 0.001774, 0.001807, 0.001874, 0.001924, 0.001972, 0.002017, 0.002056, 0.002091", \
            "0.002029, 0.00198, 0.001936, 0.001923, 0.00194, 0.001971, 0.002009, 0.002048, 0.002085", \
            "0.002759, 0.00263, 0.002466, 0.002286, 0.002197, 0.002139, 0.002112, 0.002109, 0.002121", \
            "0.004465, 0.004232, 0.003895, 0.00344, 0.003138, 0.002858, 0.002626, 0.002458, 0.002349");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.084901, 0.11319, 0.1684, 0.29022, 0.43142, 0.66459, 1.0547, 1.7046, 2.7877", \
            "0.10141, 0.12995, 0.18543, 0.30747, 0.44879, 0.68204, 1.0722, 1.7222, 2.8053", \
            "0.11695, 0.14551, 0.2011, 0.32328, 0.46468, 0.69799, 1.0882, 1.7382, 2.8213", \
            "0.14497, 0.17388, 0.2295, 0.35183, 0.49332, 0.72673, 1.117, 1.7671, 2.8502", \
            "0.1866, 0.22271, 0.28359, 0.40627, 0.54789, 0.78148, 1.1719, 1.8221, 2.9053", \
            "0.24139, 0.29141, 0.37111, 0.51222, 0.65534, 0.88924, 1.28, 1.9303, 3.0136", \
            "0.30278, 0.37691, 0.491, 0.68009, 0.85536, 1.1031, 1.4949, 2.1458, 3.2295", \
            "0.36857, 0.47586, 0.64154, 0.91128, 1.1505, 1.4713, 1.9175, 2.5756, 3.6605");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058325, 0.096106, 0.17116, 0.33816, 0.53228, 0.8531, 1.39, 2.2847, 3.7754", \
            "0.058335, 0.096115, 0.17117, 0.33818, 0.53229, 0.85311, 1.39, 2.2847, 3.7754", \
            "0.058451, 0.096129, 0.17117, 0.33818, 0.53231, 0.85313, 1.3901, 2.2847, 3.7755", \
            "0.06389, 0.098746, 0.17131, 0.3382, 0.53232, 0.85314, 1.3901, 2.2847, 3.7755", \
            "0.083679, 0.11745, 0.18259, 0.33994, 0.53232, 0.85314, 1.3901, 2.2847, 3.7755", \
            "0.1237, 0.16222, 0.22906, 0.36868, 0.54506, 0.85428, 1.3902, 2.2849, 3.7756", \
            "0.19888, 0.24684, 0.32488, 0.47056, 0.62579, 0.90119, 1.4023, 2.2848, 3.7758", \
            "0.32534, 0.38996, 0.49178, 0.6672, 0.83913, 1.0981, 1.5331, 2.3378, 3.7781");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.067275, 0.089499, 0.13186, 0.22395, 0.33006, 0.50483, 0.79683, 1.283, 2.0928", \
            "0.083674, 0.10612, 0.14869, 0.24094, 0.34711, 0.52192, 0.81396, 1.3001, 2.11", \
            "0.099049, 0.12157, 0.16428, 0.25664, 0.36289, 0.53776, 0.82983, 1.316, 2.1259", \
            "0.12784, 0.15162, 0.19447, 0.28707, 0.39341, 0.56836, 0.8605, 1.3467, 2.1566", \
            "0.17296, 0.20372, 0.25362, 0.34773, 0.45428, 0.62943, 0.92167, 1.408, 2.218", \
            "0.23704, 0.28097, 0.34913, 0.46489, 0.57592, 0.75151, 1.0441, 1.5306, 2.3407", \
            "0.32127, 0.38669, 0.48686, 0.64902, 0.79427, 0.99311, 1.2884, 1.7755, 2.5859", \
            "0.43348, 0.52801, 0.67515, 0.91357, 1.1211, 1.392, 1.7561, 2.2642, 3.076");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047239, 0.074514, 0.12854, 0.24867, 0.38827, 0.6189, 1.0048, 1.6476, 2.7187", \
            "0.047164, 0.07451, 0.12855, 0.2487, 0.38828, 0.61892, 1.0048, 1.6476, 2.7187", \
            "0.047689, 0.074465, 0.12856, 0.24869, 0.3883, 0.61892, 1.0048, 1.6476, 2.7187", \
            "0.05519, 0.079153, 0.12982, 0.2487, 0.38835, 0.61894, 1.0048, 1.6477, 2.7187", \
            "0.076235, 0.10064, 0.14501, 0.25334, 0.38858, 0.61894, 1.005, 1.6477, 2.7187", \
            "0.11742, 0.14672, 0.19508, 0.28991, 0.40921, 0.62393, 1.0049, 1.6479, 2.7189", \
            "0.19056, 0.23016, 0.29083, 0.3968, 0.50483, 0.68642, 1.0295, 1.649, 2.7189", \
            "0.30675, 0.36585, 0.45298, 0.59143, 0.7183, 0.90192, 1.1912, 1.7326, 2.7337");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005931, 0.005948, 0.005963, 0.005978, 0.005989, 0.005998, 0.005991, 0.005925, 0.005728", \
            "0.005892, 0.005926, 0.005961, 0.005992, 0.00601, 0.006025, 0.006021, 0.005959, 0.005764", \
            "0.005862, 0.005898, 0.00594, 0.005983, 0.006006, 0.006026, 0.006027, 0.005968, 0.005776", \
            "0.005831, 0.005863, 0.005907, 0.00596, 0.005992, 0.006018, 0.006026, 0.005973, 0.005787", \
            "0.005809, 0.005834, 0.005871, 0.005925, 0.005963, 0.005999, 0.006017, 0.005975, 0.005801", \
            "0.005834, 0.005844, 0.005864, 0.005903, 0.005936, 0.005974, 0.006001, 0.005976, 0.005821", \
            "0.006105, 0.006061, 0.00602, 0.005994, 0.005992, 0.006001, 0.006016, 0.005999, 0.00587", \
            "0.007243, 0.007059, 0.006832, 0.006582, 0.006444, 0.006331, 0.006245, 0.00617, 0.00603");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0022, 0.002211, 0.002221, 0.002235, 0.002246, 0.00226, 0.002277, 0.002297, 0.00232", \
            "0.002087, 0.002117, 0.002147, 0.002176, 0.002193, 0.002211, 0.002231, 0.002252, 0.002276", \
            "0.002023, 0.002062, 0.002105, 0.002147, 0.00217, 0.002193, 0.002215, 0.002239, 0.002264", \
            "0.001956, 0.001996, 0.002048, 0.002106, 0.002139, 0.00217, 0.002198, 0.002225, 0.002253", \
            "0.001914, 0.001944, 0.001991, 0.002056, 0.002099, 0.002139, 0.002176, 0.002209, 0.002241", \
            "0.001973, 0.001978, 0.001996, 0.002037, 0.002073, 0.002115, 0.002156, 0.002195, 0.002231", \
            "0.002365, 0.002309, 0.002248, 0.002195, 0.002179, 0.002179, 0.002193, 0.002216, 0.002243", \
            "0.003659, 0.00348, 0.003241, 0.00295, 0.002775, 0.002624, 0.002506, 0.002427, 0.002381");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.067382, 0.096517, 0.15247, 0.27484, 0.41627, 0.64959, 1.0398, 1.6898, 2.7729", \
            "0.079931, 0.1091, 0.16545, 0.28842, 0.4302, 0.66379, 1.0542, 1.7043, 2.7875", \
            "0.094391, 0.12325, 0.1795, 0.30263, 0.44459, 0.67836, 1.0689, 1.7192, 2.8024", \
            "0.12219, 0.15301, 0.20865, 0.33159, 0.47363, 0.70758, 1.0983, 1.7487, 2.8321", \
            "0.16056, 0.20381, 0.2693, 0.39138, 0.53308, 0.76697, 1.1577, 1.8083, 2.8918", \
            "0.21063, 0.27164, 0.36435, 0.51347, 0.6548, 0.8878, 1.2782, 1.9284, 3.0119", \
            "0.27372, 0.35815, 0.48923, 0.70206, 0.88814, 1.1333, 1.5218, 2.1708, 3.2534", \
            "0.35224, 0.46652, 0.64725, 0.94837, 1.2152, 1.5619, 2.0139, 2.661, 3.7405");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058284, 0.0961, 0.17115, 0.33816, 0.53228, 0.8531, 1.39, 2.2847, 3.7754", \
            "0.058101, 0.096081, 0.17117, 0.33818, 0.53229, 0.85311, 1.39, 2.2847, 3.7754", \
            "0.060381, 0.095839, 0.17116, 0.33818, 0.53232, 0.85312, 1.39, 2.2847, 3.7755", \
            "0.075518, 0.10493, 0.17246, 0.33819, 0.53233, 0.85318, 1.3901, 2.2847, 3.7755", \
            "0.10597, 0.13931, 0.19468, 0.34182, 0.53232, 0.85313, 1.3901, 2.2847, 3.7755", \
            "0.1535, 0.19869, 0.26547, 0.38804, 0.55203, 0.85424, 1.3902, 2.2849, 3.7755", \
            "0.22618, 0.29043, 0.38386, 0.53147, 0.66927, 0.92147, 1.4044, 2.2849, 3.7756", \
            "0.3408, 0.43028, 0.56322, 0.77224, 0.95278, 1.1929, 1.5862, 2.3505, 3.7761");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028417, 0.040269, 0.062812, 0.11228, 0.16963, 0.26436, 0.42289, 0.68706, 1.1273", \
            "0.04562, 0.057798, 0.080633, 0.13041, 0.18789, 0.28271, 0.44131, 0.70552, 1.1458", \
            "0.058973, 0.075258, 0.098599, 0.14848, 0.20603, 0.30092, 0.45957, 0.7238, 1.1641", \
            "0.078463, 0.10218, 0.13377, 0.18453, 0.24211, 0.33708, 0.49577, 0.76006, 1.2004", \
            "0.10554, 0.14093, 0.18838, 0.25657, 0.31508, 0.40996, 0.56856, 0.83282, 1.2731", \
            "0.14105, 0.19376, 0.26569, 0.36965, 0.45342, 0.55697, 0.71526, 0.97921, 1.4192", \
            "0.18538, 0.26219, 0.36981, 0.52863, 0.65733, 0.81465, 1.0087, 1.2732, 1.7125", \
            "0.23823, 0.34719, 0.50412, 0.7426, 0.93968, 1.1823, 1.4805, 1.8438, 2.3018");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020462, 0.037342, 0.069565, 0.13654, 0.21326, 0.34018, 0.55278, 0.90718, 1.4979", \
            "0.024463, 0.03835, 0.06955, 0.13657, 0.21327, 0.34019, 0.55279, 0.90719, 1.4979", \
            "0.035762, 0.044905, 0.07141, 0.13657, 0.21329, 0.34021, 0.5528, 0.9072, 1.4979", \
            "0.05836, 0.066475, 0.084441, 0.13954, 0.21332, 0.34023, 0.55285, 0.90721, 1.4979", \
            "0.095529, 0.10645, 0.12523, 0.1645, 0.22479, 0.34135, 0.55303, 0.90725, 1.498", \
            "0.15269, 0.16992, 0.19759, 0.2431, 0.28631, 0.37661, 0.56128, 0.90737, 1.4983", \
            "0.24251, 0.27029, 0.31445, 0.38376, 0.44285, 0.51956, 0.65426, 0.94237, 1.499", \
            "0.38579, 0.42934, 0.50009, 0.61119, 0.70293, 0.81686, 0.96192, 1.1691, 1.6122");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005479, 0.005552, 0.005616, 0.005667, 0.005691, 0.00571, 0.005711, 0.00565, 0.005457", \
            "0.005322, 0.0054, 0.005494, 0.005589, 0.005637, 0.005675, 0.005689, 0.005638, 0.005452", \
            "0.005269, 0.005331, 0.005421, 0.00553, 0.005593, 0.005643, 0.005669, 0.005627, 0.005447", \
            "0.005253, 0.005288, 0.005352, 0.005455, 0.005528, 0.005594, 0.005635, 0.005607, 0.005439", \
            "0.005331, 0.005327, 0.005343, 0.005401, 0.005461, 0.00553, 0.005586, 0.005577, 0.005428", \
            "0.005617, 0.005556, 0.005498, 0.005464, 0.005471, 0.005504, 0.005547, 0.005549, 0.005422", \
            "0.006362, 0.006208, 0.00603, 0.005839, 0.005738, 0.005667, 0.005629, 0.005592, 0.005464", \
            "0.008124, 0.007807, 0.007419, 0.006955, 0.006658, 0.006378, 0.006137, 0.005936, 0.005715");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.000236, -0.0001013, -1.919e-5, 2.644e-5, 4.229e-5, 5.255e-5, 5.937e-5, 6.438e-5, 6.866e-5", \
            "-0.0004136, -0.0002547, -0.0001093, -4.181e-6, 3.707e-5, 6.453e-5, 8.265e-5, 9.477e-5, 0.0001034", \
            "-0.0004801, -0.0003456, -0.0001894, -5.24e-5, 7.052e-6, 4.841e-5, 7.633e-5, 9.475e-5, 0.0001075", \
            "-0.0005001, -0.0004202, -0.0002879, -0.0001315, -5.049e-5, 1.106e-5, 5.429e-5, 8.35e-5, 0.0001033", \
            "-0.0003982, -0.0003958, -0.0003392, -0.0002154, -0.0001268, -4.783e-5, 1.5e-5, 5.892e-5, 8.919e-5", \
            "-3.393e-5, -0.0001348, -0.0001994, -0.0001968, -0.0001523, -8.901e-5, -2.388e-5, 3.063e-5, 7.061e-5", \
            "0.0008783, 0.0006533, 0.0004103, 0.0001731, 8.397e-5, 4.215e-5, 4.008e-5, 5.968e-5, 8.507e-5", \
            "0.002908, 0.002513, 0.002028, 0.001456, 0.001102, 0.0007822, 0.0005352, 0.0003827, 0.00029");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.052024, 0.080974, 0.13646, 0.25822, 0.39931, 0.63234, 1.0223, 1.6722, 2.7551", \
            "0.064752, 0.093364, 0.14926, 0.27173, 0.41321, 0.64653, 1.0367, 1.6867, 2.7697", \
            "0.079773, 0.10766, 0.16329, 0.2859, 0.42757, 0.66109, 1.0514, 1.7015, 2.7846", \
            "0.10131, 0.13711, 0.19254, 0.31486, 0.45658, 0.69028, 1.0808, 1.7311, 2.8143", \
            "0.1304, 0.18061, 0.25194, 0.37473, 0.51606, 0.74968, 1.1402, 1.7906, 2.874", \
            "0.16753, 0.23796, 0.33928, 0.49569, 0.6379, 0.87055, 1.2607, 1.9108, 2.9941", \
            "0.21401, 0.31043, 0.45293, 0.67635, 0.86776, 1.1161, 1.5044, 2.1532, 3.2356", \
            "0.27112, 0.4009, 0.59618, 0.91124, 1.1856, 1.5387, 1.9958, 2.6435, 3.7227");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045903, 0.083434, 0.15809, 0.3246, 0.51837, 0.83882, 1.3753, 2.2696, 3.7599", \
            "0.045886, 0.083339, 0.1581, 0.32461, 0.51839, 0.83883, 1.3754, 2.2696, 3.7599", \
            "0.052466, 0.084553, 0.15808, 0.32462, 0.51841, 0.83884, 1.3754, 2.2696, 3.7599", \
            "0.071282, 0.097689, 0.16117, 0.32464, 0.51843, 0.83886, 1.3754, 2.2696, 3.7599", \
            "0.099755, 0.13411, 0.18765, 0.33, 0.51841, 0.83886, 1.3754, 2.2696, 3.76", \
            "0.14451, 0.19205, 0.26024, 0.38046, 0.54111, 0.84056, 1.3755, 2.2697, 3.7601", \
            "0.21342, 0.28038, 0.37653, 0.52597, 0.66292, 0.9115, 1.3912, 2.2697, 3.7602", \
            "0.32484, 0.41632, 0.55201, 0.76429, 0.94631, 1.1873, 1.5773, 2.3377, 3.7608");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028194, 0.040042, 0.062564, 0.11197, 0.16924, 0.26385, 0.42219, 0.68605, 1.1258", \
            "0.04535, 0.057566, 0.08038, 0.13009, 0.1875, 0.2822, 0.44061, 0.70451, 1.1443", \
            "0.05858, 0.074981, 0.098342, 0.14815, 0.20563, 0.30041, 0.45886, 0.7228, 1.1626", \
            "0.077842, 0.10174, 0.13346, 0.18421, 0.24172, 0.33656, 0.49507, 0.75905, 1.1989", \
            "0.10448, 0.14018, 0.18784, 0.25619, 0.31468, 0.40945, 0.56782, 0.8318, 1.2716", \
            "0.13914, 0.19234, 0.26467, 0.36892, 0.45282, 0.55645, 0.71455, 0.97814, 1.4177", \
            "0.18167, 0.2594, 0.36773, 0.52714, 0.65611, 0.81366, 1.0078, 1.2722, 1.7109", \
            "0.23042, 0.34132, 0.49969, 0.73935, 0.93702, 1.1801, 1.4788, 1.8423, 2.3002");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.01671, 0.031487, 0.061016, 0.12698, 0.20378, 0.33079, 0.54347, 0.89793, 1.4887", \
            "0.020772, 0.032518, 0.061043, 0.127, 0.20379, 0.3308, 0.54348, 0.89793, 1.4887", \
            "0.030011, 0.039104, 0.062913, 0.12705, 0.20384, 0.33083, 0.5435, 0.89794, 1.4887", \
            "0.045955, 0.057816, 0.075977, 0.12997, 0.20383, 0.33084, 0.54351, 0.89795, 1.4887", \
            "0.072871, 0.090545, 0.11414, 0.15499, 0.21537, 0.33198, 0.54358, 0.89809, 1.4888", \
            "0.11645, 0.14438, 0.18029, 0.23189, 0.277, 0.36725, 0.5521, 0.89832, 1.489", \
            "0.18619, 0.23033, 0.28752, 0.3667, 0.43012, 0.51011, 0.64512, 0.93318, 1.49", \
            "0.29994, 0.36765, 0.4581, 0.58459, 0.68327, 0.80243, 0.95134, 1.1599, 1.6031");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003924, 0.00404, 0.004122, 0.004173, 0.004192, 0.004201, 0.004189, 0.004114, 0.003904", \
            "0.00377, 0.003872, 0.003987, 0.004089, 0.004135, 0.004164, 0.004166, 0.004102, 0.003899", \
            "0.003737, 0.003809, 0.003911, 0.004028, 0.004088, 0.004132, 0.004146, 0.00409, 0.003894", \
            "0.00375, 0.003781, 0.003846, 0.00395, 0.00402, 0.00408, 0.004111, 0.004069, 0.003885", \
            "0.003864, 0.003843, 0.003848, 0.003897, 0.003952, 0.004015, 0.00406, 0.004038, 0.003873", \
            "0.004198, 0.004104, 0.004021, 0.003967, 0.003964, 0.003987, 0.004019, 0.004008, 0.003866", \
            "0.005018, 0.004803, 0.00458, 0.004355, 0.004238, 0.004152, 0.0041, 0.004048, 0.003905", \
            "0.00689, 0.006478, 0.006013, 0.005492, 0.005169, 0.004868, 0.004608, 0.004391, 0.004152");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0002395, -0.0001024, -1.957e-5, 2.637e-5, 4.223e-5, 5.25e-5, 5.934e-5, 6.429e-5, 6.862e-5", \
            "-0.0004169, -0.0002565, -0.00011, -4.349e-6, 3.691e-5, 6.448e-5, 8.262e-5, 9.477e-5, 0.0001034", \
            "-0.0004826, -0.0003474, -0.0001902, -5.267e-5, 6.892e-6, 4.836e-5, 7.63e-5, 9.475e-5, 0.0001075", \
            "-0.0005011, -0.0004214, -0.0002887, -0.0001319, -5.065e-5, 1.092e-5, 5.426e-5, 8.341e-5, 0.0001032", \
            "-0.0003982, -0.0003961, -0.0003396, -0.0002158, -0.000127, -4.787e-5, 1.498e-5, 5.892e-5, 8.916e-5", \
            "-4.319e-5, -0.0001354, -0.0001994, -0.000197, -0.0001524, -8.904e-5, -2.4e-5, 3.055e-5, 7.059e-5", \
            "0.0008345, 0.0006175, 0.0003868, 0.0001727, 8.397e-5, 4.213e-5, 4.007e-5, 5.962e-5, 8.506e-5", \
            "0.002794, 0.002411, 0.00194, 0.001388, 0.001054, 0.0007619, 0.0005352, 0.0003827, 0.00029");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341798;
      rise_capacitance : 0.00339899;
      fall_capacitance : 0.00341798;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001609, -0.001609, -0.001608, -0.001608, -0.001608, -0.001607, -0.001605");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002235, 0.002235, 0.002235, 0.002236, 0.002236, 0.002237, 0.002238");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00333868;
      rise_capacitance : 0.00333868;
      fall_capacitance : 0.00328437;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001752, -0.001752, -0.001752, -0.001752, -0.001752, -0.001751, -0.001751");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001858, 0.001796, 0.001786, 0.001778, 0.001773, 0.00177, 0.001767");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0035572;
      rise_capacitance : 0.00355704;
      fall_capacitance : 0.0035572;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003851, -0.000385, -0.000385, -0.0003848, -0.0003845, -0.0003839, -0.0003827");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003949, 0.000395, 0.0003951, 0.0003953, 0.0003956, 0.0003963, 0.0003976");
        }
      }
    }
  }
}
