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
  cell (sg13g2_nand2b_1) {
    area : 9.072;
    cell_leakage_power : 100.804;
    leakage_power () {
      when : "!A_N&!B&Y";
      value : 67.0184;
    }
    leakage_power () {
      when : "!A_N&B&!Y";
      value : 162.331;
    }
    leakage_power () {
      when : "A_N&!B&Y";
      value : 90.1945;
    }
    leakage_power () {
      when : "A_N&B&Y";
      value : 83.6725;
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
      function : "A_N|!B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04828, 0.057968, 0.075397, 0.11277, 0.15586, 0.22696, 0.3459, 0.54408, 0.87435", \
            "0.065108, 0.074678, 0.092173, 0.1297, 0.17288, 0.24403, 0.36301, 0.56122, 0.8915", \
            "0.080207, 0.089837, 0.1073, 0.14495, 0.18817, 0.25938, 0.37839, 0.57661, 0.9069", \
            "0.10289, 0.11301, 0.13068, 0.16837, 0.21166, 0.28285, 0.40186, 0.60007, 0.93036", \
            "0.13511, 0.1466, 0.16477, 0.20238, 0.24572, 0.31705, 0.43566, 0.63376, 0.96399", \
            "0.17858, 0.19281, 0.21306, 0.25084, 0.29389, 0.36508, 0.48414, 0.68163, 1.0114", \
            "0.23615, 0.25435, 0.27938, 0.31988, 0.36284, 0.43368, 0.5526, 0.75041, 1.0803", \
            "0.31255, 0.33566, 0.36826, 0.41743, 0.46279, 0.53433, 0.65388, 0.85232, 1.1821");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017254, 0.028648, 0.052223, 0.10559, 0.16789, 0.27098, 0.4436, 0.73132, 1.2109", \
            "0.017407, 0.028721, 0.052272, 0.10561, 0.16792, 0.27099, 0.4436, 0.73133, 1.2109", \
            "0.018727, 0.029369, 0.052428, 0.10569, 0.16795, 0.27098, 0.44361, 0.73134, 1.2109", \
            "0.022063, 0.031729, 0.053744, 0.10613, 0.16819, 0.27107, 0.44364, 0.73134, 1.2109", \
            "0.028517, 0.036865, 0.056669, 0.10753, 0.16911, 0.27164, 0.44408, 0.7314, 1.2109", \
            "0.038996, 0.047035, 0.063884, 0.11063, 0.17089, 0.27304, 0.44513, 0.73236, 1.2114", \
            "0.054653, 0.063955, 0.079455, 0.11977, 0.17596, 0.27569, 0.44682, 0.73362, 1.2123", \
            "0.078218, 0.089774, 0.10746, 0.14275, 0.19217, 0.28608, 0.45374, 0.73821, 1.2151");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060603, 0.07464, 0.10025, 0.15538, 0.21896, 0.32386, 0.49933, 0.79169, 1.2789", \
            "0.076592, 0.090492, 0.11617, 0.17151, 0.23521, 0.34019, 0.51573, 0.80812, 1.2954", \
            "0.091131, 0.10496, 0.13062, 0.18609, 0.24986, 0.35491, 0.5305, 0.82293, 1.3102", \
            "0.1125, 0.12672, 0.15266, 0.20804, 0.27189, 0.37706, 0.55268, 0.84514, 1.3324", \
            "0.14194, 0.15687, 0.18282, 0.23841, 0.30243, 0.40752, 0.58334, 0.87577, 1.363", \
            "0.17981, 0.19664, 0.22342, 0.27853, 0.34225, 0.44757, 0.62351, 0.91624, 1.4037", \
            "0.22574, 0.24608, 0.276, 0.33173, 0.39498, 0.49975, 0.67541, 0.96845, 1.4569", \
            "0.27811, 0.30326, 0.33979, 0.40047, 0.46441, 0.56955, 0.7453, 1.0378, 1.5256");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023132, 0.038969, 0.071111, 0.14349, 0.22788, 0.36745, 0.60116, 0.99068, 1.6399", \
            "0.023246, 0.039043, 0.071132, 0.14353, 0.2279, 0.36746, 0.60117, 0.99068, 1.6399", \
            "0.024071, 0.03937, 0.071222, 0.14354, 0.22791, 0.3675, 0.60117, 0.9907, 1.6399", \
            "0.026749, 0.041461, 0.072334, 0.14381, 0.22797, 0.36758, 0.60122, 0.99071, 1.6399", \
            "0.031874, 0.045135, 0.074584, 0.1453, 0.22899, 0.36802, 0.60146, 0.99074, 1.64", \
            "0.041117, 0.053052, 0.079409, 0.14727, 0.23051, 0.36942, 0.60257, 0.99159, 1.6403", \
            "0.055845, 0.06789, 0.09105, 0.15304, 0.23352, 0.37138, 0.60413, 0.99302, 1.6417", \
            "0.078377, 0.092341, 0.11511, 0.16964, 0.24473, 0.37855, 0.60905, 0.99598, 1.6434");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002329, 0.002554, 0.002707, 0.002784, 0.002805, 0.002816, 0.002823, 0.002825, 0.002828", \
            "0.002198, 0.00239, 0.002571, 0.002704, 0.002752, 0.002782, 0.002799, 0.002809, 0.002815", \
            "0.002126, 0.002292, 0.002474, 0.002634, 0.002701, 0.002745, 0.002774, 0.00279, 0.002801", \
            "0.002068, 0.002196, 0.002363, 0.00254, 0.002628, 0.002693, 0.002736, 0.002763, 0.00278", \
            "0.002043, 0.002122, 0.002255, 0.002428, 0.002531, 0.002617, 0.002684, 0.002723, 0.002749", \
            "0.002069, 0.002089, 0.00217, 0.002314, 0.002417, 0.002516, 0.002599, 0.002665, 0.002703", \
            "0.002191, 0.002121, 0.00213, 0.002217, 0.002304, 0.002399, 0.002493, 0.002575, 0.002636", \
            "0.002533, 0.002295, 0.002184, 0.002177, 0.002221, 0.002293, 0.00238, 0.002467, 0.002548");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004262, 0.004451, 0.004593, 0.004676, 0.004703, 0.004718, 0.004727, 0.004733, 0.004736", \
            "0.004158, 0.004318, 0.004476, 0.004601, 0.00465, 0.004682, 0.004703, 0.004715, 0.004723", \
            "0.004097, 0.004238, 0.004396, 0.004542, 0.004608, 0.004653, 0.004683, 0.004702, 0.004714", \
            "0.004049, 0.004162, 0.004309, 0.004467, 0.00455, 0.004614, 0.004657, 0.004685, 0.004702", \
            "0.004034, 0.004109, 0.004228, 0.004383, 0.004477, 0.004557, 0.004622, 0.004661, 0.004688", \
            "0.00407, 0.004094, 0.004171, 0.004301, 0.004395, 0.004484, 0.004562, 0.004629, 0.004671", \
            "0.004192, 0.004141, 0.004155, 0.004238, 0.004316, 0.004403, 0.004488, 0.004563, 0.004628", \
            "0.004513, 0.004312, 0.004225, 0.004223, 0.004265, 0.004331, 0.00441, 0.004488, 0.004561");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025452, 0.03456, 0.051822, 0.089285, 0.13247, 0.20367, 0.3227, 0.52095, 0.85127", \
            "0.041316, 0.051132, 0.0684, 0.10598, 0.14924, 0.2205, 0.33957, 0.53785, 0.86819", \
            "0.052711, 0.066002, 0.085254, 0.12284, 0.16611, 0.23739, 0.35649, 0.55479, 0.88514", \
            "0.068648, 0.087283, 0.11441, 0.1565, 0.19981, 0.27105, 0.39016, 0.58846, 0.91882", \
            "0.089502, 0.11598, 0.15527, 0.21608, 0.26735, 0.33896, 0.45795, 0.65623, 0.98655", \
            "0.1149, 0.15211, 0.20866, 0.2982, 0.37416, 0.46983, 0.59434, 0.7924, 1.1226", \
            "0.14326, 0.19476, 0.27441, 0.40392, 0.51633, 0.65921, 0.8396, 1.0649, 1.395", \
            "0.17023, 0.24067, 0.35089, 0.53351, 0.69564, 0.90613, 1.1759, 1.5134, 1.932");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018875, 0.030931, 0.054865, 0.10833, 0.17065, 0.27377, 0.44645, 0.73425, 1.2139", \
            "0.024813, 0.033899, 0.055314, 0.10836, 0.17067, 0.27377, 0.44646, 0.73425, 1.2139", \
            "0.03394, 0.042546, 0.060398, 0.10888, 0.1707, 0.27381, 0.44648, 0.73427, 1.2139", \
            "0.048548, 0.060522, 0.078029, 0.11793, 0.17341, 0.27383, 0.44647, 0.73426, 1.2139", \
            "0.07158, 0.08924, 0.11416, 0.15288, 0.19731, 0.28399, 0.44724, 0.73445, 1.214", \
            "0.10684, 0.13337, 0.17077, 0.22674, 0.27414, 0.34264, 0.47856, 0.74029, 1.2144", \
            "0.16117, 0.20048, 0.25661, 0.34113, 0.41086, 0.49851, 0.61413, 0.82478, 1.2406", \
            "0.2481, 0.30519, 0.38763, 0.51409, 0.61993, 0.75155, 0.91624, 1.1251, 1.4518");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037732, 0.051178, 0.07637, 0.13127, 0.19479, 0.29964, 0.4751, 0.76745, 1.2546", \
            "0.051133, 0.064682, 0.09022, 0.14552, 0.20923, 0.31424, 0.4898, 0.78222, 1.2695", \
            "0.061937, 0.077667, 0.10368, 0.15926, 0.22313, 0.32828, 0.50393, 0.79642, 1.2837", \
            "0.078157, 0.098371, 0.12973, 0.18681, 0.25095, 0.35629, 0.53214, 0.82475, 1.3121", \
            "0.10016, 0.12891, 0.17106, 0.24056, 0.30705, 0.41281, 0.58889, 0.88175, 1.3693", \
            "0.12815, 0.1701, 0.23065, 0.32543, 0.40973, 0.52597, 0.70294, 0.99616, 1.4839", \
            "0.16779, 0.22636, 0.31248, 0.44758, 0.5642, 0.71706, 0.92544, 1.2249, 1.7133", \
            "0.22625, 0.30662, 0.42626, 0.61713, 0.78316, 0.99788, 1.2789, 1.6529, 2.1715");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022377, 0.038658, 0.071041, 0.14349, 0.22788, 0.36745, 0.60116, 0.99068, 1.6399", \
            "0.023355, 0.038801, 0.071073, 0.1435, 0.22789, 0.36747, 0.60117, 0.99069, 1.6399", \
            "0.027949, 0.042246, 0.072192, 0.14356, 0.22794, 0.36748, 0.60119, 0.99069, 1.6399", \
            "0.037313, 0.053129, 0.080476, 0.146, 0.22801, 0.36755, 0.60124, 0.99073, 1.6399", \
            "0.056575, 0.075059, 0.10498, 0.16368, 0.23739, 0.3694, 0.60137, 0.99084, 1.64", \
            "0.091897, 0.11517, 0.15132, 0.21558, 0.28205, 0.39693, 0.61046, 0.99115, 1.64", \
            "0.14854, 0.18065, 0.22943, 0.30999, 0.38603, 0.49836, 0.68128, 1.0232, 1.6432", \
            "0.23545, 0.28141, 0.35174, 0.46427, 0.56384, 0.6991, 0.8945, 1.194, 1.7386");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002423, 0.002509, 0.002579, 0.00263, 0.002654, 0.002673, 0.00269, 0.002706, 0.002722", \
            "0.002311, 0.002384, 0.00248, 0.002577, 0.002626, 0.002665, 0.002696, 0.002722, 0.002743", \
            "0.002318, 0.002356, 0.00243, 0.002532, 0.002591, 0.002642, 0.002683, 0.002716, 0.002742", \
            "0.002439, 0.002423, 0.002437, 0.0025, 0.002556, 0.002612, 0.002661, 0.002702, 0.002734", \
            "0.002829, 0.002735, 0.002644, 0.002592, 0.002595, 0.00262, 0.00266, 0.002697, 0.00273", \
            "0.003811, 0.003606, 0.003352, 0.003079, 0.002939, 0.002843, 0.002791, 0.002775, 0.002777", \
            "0.00602, 0.005678, 0.005193, 0.004553, 0.004137, 0.003754, 0.003436, 0.003206, 0.003057", \
            "0.01072, 0.01022, 0.009456, 0.008293, 0.007413, 0.006485, 0.005587, 0.004801, 0.004176");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004108, 0.004233, 0.004327, 0.00439, 0.004413, 0.004429, 0.004439, 0.004445, 0.004449", \
            "0.003924, 0.004034, 0.004163, 0.004285, 0.004341, 0.004381, 0.004408, 0.004426, 0.004438", \
            "0.003867, 0.003952, 0.004069, 0.004207, 0.004281, 0.004339, 0.004381, 0.004408, 0.004427", \
            "0.003845, 0.003897, 0.003981, 0.004108, 0.004194, 0.004271, 0.004333, 0.004377, 0.004406", \
            "0.003963, 0.003959, 0.003982, 0.00405, 0.004117, 0.004194, 0.004269, 0.00433, 0.004374", \
            "0.004581, 0.004435, 0.004313, 0.00423, 0.004211, 0.004223, 0.00426, 0.004309, 0.004353", \
            "0.006505, 0.006088, 0.005628, 0.00517, 0.004927, 0.004729, 0.004587, 0.004504, 0.004467", \
            "0.01098, 0.01026, 0.009298, 0.008119, 0.00738, 0.006686, 0.006067, 0.005559, 0.005179");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279867;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279867;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002084, 0.001926, 0.002009, 0.002295, 0.003031, 0.004727, 0.008421");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003827, 0.003707, 0.003795, 0.004082, 0.004811, 0.006495, 0.01017");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369345;
      rise_capacitance : 0.00369345;
      fall_capacitance : 0.00361499;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002373, 0.002322, 0.002316, 0.002312, 0.00231, 0.002309, 0.002308");
        }
      }
    }
  }
}
