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
  cell (sg13g2_nor2b_2) {
    area : 12.7008;
    cell_leakage_power : 173.15;
    leakage_power () {
      when : "!A&!B_N&!Y";
      value : 174.516;
    }
    leakage_power () {
      when : "!A&B_N&Y";
      value : 208.22;
    }
    leakage_power () {
      when : "A&!B_N&!Y";
      value : 110.459;
    }
    leakage_power () {
      when : "A&B_N&!Y";
      value : 199.404;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026806, 0.048702, 0.084281, 0.16187, 0.25158, 0.39964, 0.64735, 1.0601, 1.7479", \
            "0.039346, 0.061858, 0.097229, 0.17514, 0.26511, 0.41341, 0.66129, 1.0741, 1.762", \
            "0.04705, 0.075887, 0.11124, 0.18895, 0.27897, 0.42737, 0.67536, 1.0883, 1.7762", \
            "0.057594, 0.095971, 0.13981, 0.21723, 0.30705, 0.45539, 0.70345, 1.1165, 1.8045", \
            "0.071746, 0.12302, 0.18306, 0.27555, 0.36476, 0.51263, 0.76044, 1.1734, 1.8614", \
            "0.090341, 0.15823, 0.24001, 0.36852, 0.47943, 0.62963, 0.87624, 1.2885, 1.9762", \
            "0.11393, 0.20372, 0.31307, 0.4897, 0.64491, 0.84642, 1.1116, 1.5218, 2.2076", \
            "0.14287, 0.26141, 0.40684, 0.64426, 0.85759, 1.1398, 1.5107, 1.9914, 2.6766");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019815, 0.048275, 0.09642, 0.20372, 0.32863, 0.5352, 0.88109, 1.4576, 2.4184", \
            "0.027202, 0.049584, 0.096389, 0.20373, 0.32864, 0.53521, 0.88109, 1.4576, 2.4184", \
            "0.035285, 0.056832, 0.098082, 0.20378, 0.32866, 0.53521, 0.88109, 1.4576, 2.4184", \
            "0.046842, 0.075136, 0.11069, 0.20555, 0.32877, 0.53528, 0.88113, 1.4576, 2.4184", \
            "0.065218, 0.10276, 0.14671, 0.22748, 0.33643, 0.53541, 0.88126, 1.4576, 2.4184", \
            "0.094848, 0.1449, 0.20454, 0.2984, 0.38974, 0.56177, 0.8846, 1.4577, 2.4185", \
            "0.14402, 0.2103, 0.29089, 0.41939, 0.53162, 0.68491, 0.95817, 1.4766, 2.4195", \
            "0.2292, 0.31647, 0.42383, 0.59871, 0.75421, 0.95755, 1.2299, 1.6631, 2.491");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017018, 0.025826, 0.039848, 0.070362, 0.10566, 0.16394, 0.26146, 0.42396, 0.69477", \
            "0.028699, 0.042368, 0.057208, 0.087897, 0.1233, 0.18166, 0.27923, 0.44176, 0.71259", \
            "0.035993, 0.054765, 0.074292, 0.10555, 0.14096, 0.19936, 0.29697, 0.45952, 0.73036", \
            "0.04604, 0.072719, 0.10081, 0.14065, 0.17624, 0.23461, 0.33223, 0.49479, 0.76564", \
            "0.059147, 0.097441, 0.13878, 0.19766, 0.24508, 0.30576, 0.40324, 0.56572, 0.83653", \
            "0.075051, 0.12968, 0.1902, 0.27834, 0.34963, 0.43702, 0.54618, 0.70845, 0.97896", \
            "0.092473, 0.16935, 0.25657, 0.38684, 0.49433, 0.62691, 0.79092, 0.99247, 1.2649", \
            "0.10821, 0.21461, 0.33819, 0.52685, 0.68583, 0.88532, 1.1345, 1.44, 1.8136");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0072315, 0.017453, 0.035793, 0.076768, 0.12448, 0.20338, 0.3355, 0.55571, 0.92271", \
            "0.01532, 0.022815, 0.0374, 0.076828, 0.12451, 0.20341, 0.33551, 0.55571, 0.92272", \
            "0.022114, 0.032068, 0.044088, 0.078311, 0.12459, 0.20342, 0.33553, 0.55573, 0.92272", \
            "0.033425, 0.04762, 0.062694, 0.090187, 0.12962, 0.20375, 0.33557, 0.55578, 0.92274", \
            "0.051977, 0.073319, 0.095252, 0.12687, 0.15748, 0.21852, 0.33802, 0.55593, 0.92288", \
            "0.082292, 0.11451, 0.14786, 0.19459, 0.23288, 0.2823, 0.37734, 0.56716, 0.92333", \
            "0.1326, 0.18067, 0.23149, 0.303, 0.36013, 0.43067, 0.52065, 0.66468, 0.96397", \
            "0.21921, 0.28892, 0.36541, 0.47482, 0.56257, 0.6693, 0.80146, 0.9661, 1.1938");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007482, 0.0079, 0.008173, 0.008358, 0.008428, 0.008475, 0.008504, 0.008523, 0.008534", \
            "0.007378, 0.007569, 0.007813, 0.008092, 0.008235, 0.008344, 0.00842, 0.00847, 0.008502", \
            "0.007492, 0.007549, 0.007697, 0.007944, 0.008105, 0.008244, 0.00835, 0.008424, 0.008472", \
            "0.00785, 0.007737, 0.007731, 0.007846, 0.007975, 0.008118, 0.008249, 0.008352, 0.008424", \
            "0.008758, 0.008403, 0.00817, 0.008024, 0.008017, 0.008075, 0.008171, 0.008276, 0.008365", \
            "0.01086, 0.01013, 0.009542, 0.008964, 0.00867, 0.008464, 0.008368, 0.008347, 0.008377", \
            "0.01547, 0.01417, 0.013, 0.01171, 0.0109, 0.01016, 0.009542, 0.009104, 0.008825", \
            "0.02517, 0.02315, 0.02107, 0.01854, 0.01687, 0.01516, 0.0135, 0.01203, 0.01086");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001287, -0.0006818, -0.0003788, -0.0002093, -0.0001516, -0.0001154, -9.271e-5, -7.841e-5, -6.894e-5", \
            "-0.001572, -0.001149, -0.0007418, -0.0004062, -0.0002667, -0.0001719, -0.0001098, -7.031e-5, -4.523e-5", \
            "-0.00153, -0.001293, -0.0009455, -0.0005651, -0.0003812, -0.0002467, -0.0001546, -9.461e-5, -5.623e-5", \
            "-0.001219, -0.001235, -0.001068, -0.0007424, -0.0005341, -0.0003609, -0.0002313, -0.0001423, -8.372e-5", \
            "-0.0003172, -0.0006587, -0.0007993, -0.0007401, -0.0006056, -0.0004469, -0.0003059, -0.0001963, -0.0001188", \
            "0.001826, 0.001051, 0.0004597, -1.264e-5, -0.0001699, -0.0002149, -0.0001821, -0.0001352, -8.745e-5", \
            "0.006496, 0.005177, 0.003923, 0.002573, 0.001822, 0.001211, 0.0007739, 0.0005033, 0.0003276", \
            "0.01626, 0.01431, 0.01218, 0.009445, 0.007649, 0.005924, 0.004375, 0.00311, 0.002163");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.068435, 0.090303, 0.12561, 0.20297, 0.29257, 0.44054, 0.68819, 1.1009, 1.7886", \
            "0.085534, 0.10721, 0.14247, 0.21994, 0.30963, 0.45769, 0.70539, 1.1181, 1.8059", \
            "0.102, 0.12362, 0.15885, 0.23638, 0.32613, 0.47425, 0.72201, 1.1347, 1.8226", \
            "0.1282, 0.15026, 0.18553, 0.26311, 0.35279, 0.50097, 0.74877, 1.1616, 1.8494", \
            "0.16589, 0.18925, 0.22472, 0.3024, 0.39192, 0.53995, 0.7878, 1.2006, 1.8885", \
            "0.21738, 0.24378, 0.28025, 0.35777, 0.44764, 0.59532, 0.84285, 1.2556, 1.9435", \
            "0.28598, 0.31765, 0.3574, 0.43544, 0.52513, 0.67351, 0.92056, 1.3332, 2.0211", \
            "0.37751, 0.41659, 0.46299, 0.54514, 0.63494, 0.78314, 1.0317, 1.4443, 2.1298");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021399, 0.048739, 0.096493, 0.20372, 0.32863, 0.5352, 0.88109, 1.4576, 2.4184", \
            "0.021436, 0.048791, 0.096545, 0.20375, 0.32864, 0.53521, 0.88109, 1.4576, 2.4184", \
            "0.021614, 0.04883, 0.096575, 0.20378, 0.32865, 0.53521, 0.8811, 1.4576, 2.4184", \
            "0.023147, 0.049529, 0.096774, 0.20379, 0.32869, 0.53526, 0.88114, 1.4576, 2.4184", \
            "0.026825, 0.051649, 0.097638, 0.20412, 0.32898, 0.53542, 0.88126, 1.4576, 2.4184", \
            "0.03415, 0.057045, 0.10024, 0.20475, 0.32934, 0.53592, 0.882, 1.458, 2.4187", \
            "0.046718, 0.068364, 0.10763, 0.20725, 0.33021, 0.5363, 0.88195, 1.4591, 2.4195", \
            "0.066863, 0.087913, 0.12479, 0.21641, 0.33463, 0.53815, 0.88325, 1.4597, 2.4206");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.061541, 0.072562, 0.088162, 0.11984, 0.1556, 0.21421, 0.31198, 0.47466, 0.74559", \
            "0.077846, 0.088891, 0.10454, 0.13625, 0.17203, 0.23066, 0.32844, 0.49112, 0.76205", \
            "0.093918, 0.10501, 0.12072, 0.15248, 0.18826, 0.2469, 0.34469, 0.50738, 0.77831", \
            "0.11953, 0.13135, 0.14761, 0.17964, 0.21543, 0.27402, 0.37176, 0.53443, 0.80535", \
            "0.15495, 0.16813, 0.1853, 0.21809, 0.25438, 0.31318, 0.41072, 0.5732, 0.844", \
            "0.20075, 0.21644, 0.23559, 0.26956, 0.30589, 0.36493, 0.46356, 0.6259, 0.89627", \
            "0.25682, 0.27647, 0.29952, 0.33689, 0.37401, 0.43283, 0.53104, 0.6947, 0.96295", \
            "0.32174, 0.34679, 0.37627, 0.42133, 0.46217, 0.5228, 0.62138, 0.78517, 1.0563");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017361, 0.028192, 0.045961, 0.086033, 0.13336, 0.21214, 0.34429, 0.56457, 0.93168", \
            "0.017442, 0.02832, 0.046084, 0.086091, 0.13339, 0.21216, 0.34429, 0.56457, 0.93168", \
            "0.017891, 0.028601, 0.046282, 0.086175, 0.13345, 0.2122, 0.34432, 0.56459, 0.93169", \
            "0.021057, 0.031258, 0.048122, 0.087174, 0.13393, 0.21236, 0.34433, 0.56465, 0.93171", \
            "0.026798, 0.036665, 0.052642, 0.090192, 0.13606, 0.21373, 0.34513, 0.56487, 0.93181", \
            "0.036418, 0.046471, 0.061083, 0.095853, 0.14005, 0.21679, 0.34793, 0.56629, 0.9326", \
            "0.051083, 0.062857, 0.076962, 0.10782, 0.14871, 0.22239, 0.35138, 0.57018, 0.9369", \
            "0.072884, 0.088375, 0.10442, 0.13316, 0.16894, 0.23742, 0.36186, 0.57741, 0.93996");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008276, 0.008546, 0.008731, 0.00885, 0.008889, 0.008909, 0.00892, 0.008926, 0.008929", \
            "0.008227, 0.008439, 0.008612, 0.008764, 0.008829, 0.008872, 0.008898, 0.008913, 0.008922", \
            "0.00817, 0.008361, 0.008526, 0.008692, 0.008774, 0.008834, 0.008875, 0.0089, 0.008915", \
            "0.00811, 0.008279, 0.008433, 0.008605, 0.008703, 0.008781, 0.008839, 0.008878, 0.008904", \
            "0.008057, 0.0082, 0.008339, 0.008507, 0.008615, 0.008716, 0.008792, 0.008849, 0.008888", \
            "0.008034, 0.008138, 0.008254, 0.008409, 0.008515, 0.008626, 0.008732, 0.008805, 0.00886", \
            "0.008112, 0.008127, 0.0082, 0.008322, 0.008419, 0.008526, 0.008639, 0.008736, 0.008813", \
            "0.00852, 0.008274, 0.008242, 0.008288, 0.008352, 0.008436, 0.00854, 0.008641, 0.008744");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.004384, 0.004586, 0.004705, 0.004793, 0.004836, 0.004874, 0.004911, 0.004947, 0.004983", \
            "0.004273, 0.004481, 0.004632, 0.004752, 0.004809, 0.004858, 0.004901, 0.00494, 0.004978", \
            "0.004205, 0.004406, 0.00458, 0.004732, 0.004804, 0.004863, 0.004914, 0.004958, 0.004999", \
            "0.004171, 0.00434, 0.004518, 0.004702, 0.004795, 0.004869, 0.00493, 0.004982, 0.005027", \
            "0.004209, 0.004312, 0.004464, 0.004657, 0.004773, 0.004873, 0.004946, 0.005006, 0.005057", \
            "0.004382, 0.004376, 0.004461, 0.004622, 0.004739, 0.004853, 0.004959, 0.005028, 0.005086", \
            "0.004799, 0.004609, 0.004568, 0.004641, 0.004731, 0.004837, 0.004946, 0.005062, 0.005121", \
            "0.005687, 0.005178, 0.004905, 0.004792, 0.004805, 0.004864, 0.004952, 0.005051, 0.005224");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.006642;
      rise_capacitance : 0.00664173;
      fall_capacitance : 0.006642;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0012, -0.0012, -0.0012, -0.0012, -0.0012, -0.0012, -0.0012");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001201, 0.001201, 0.001201, 0.001201, 0.001201, 0.001202, 0.001202");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00330007;
      rise_capacitance : 0.00329994;
      fall_capacitance : 0.00330007;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003505, 0.003253, 0.003304, 0.003584, 0.004372, 0.00627, 0.01053");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007507, 0.007269, 0.0073, 0.007559, 0.008329, 0.01021, 0.01446");
        }
      }
    }
  }
}
