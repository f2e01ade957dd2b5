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
  cell (sg13g2_nand2b_2) {
    area : 14.5152;
    cell_leakage_power : 839.809;
    leakage_power () {
      when : "!A_N&!B&Y";
      value : 353.279;
    }
    leakage_power () {
      when : "!A_N&B&!Y";
      value : 1980.98;
    }
    leakage_power () {
      when : "A_N&!B&Y";
      value : 439.011;
    }
    leakage_power () {
      when : "A_N&B&Y";
      value : 585.97;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.089888, 0.10834, 0.136, 0.19492, 0.26267, 0.37428, 0.56084, 0.87153, 1.3892", \
            "0.10732, 0.12574, 0.15341, 0.21238, 0.28014, 0.39176, 0.57832, 0.88901, 1.4066", \
            "0.12527, 0.14367, 0.1714, 0.23036, 0.29816, 0.4098, 0.59638, 0.90708, 1.4247", \
            "0.16026, 0.17867, 0.20638, 0.26532, 0.33319, 0.44487, 0.63148, 0.94219, 1.4598", \
            "0.21699, 0.23698, 0.26519, 0.32399, 0.39192, 0.50318, 0.68971, 1.0004, 1.518", \
            "0.29754, 0.32141, 0.35159, 0.41076, 0.47849, 0.58973, 0.77533, 1.0857, 1.6032", \
            "0.4063, 0.43707, 0.47285, 0.53448, 0.60165, 0.71258, 0.89828, 1.2075, 1.7238", \
            "0.54991, 0.59035, 0.63655, 0.70758, 0.77615, 0.88618, 1.0713, 1.3803, 1.8965");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027918, 0.048643, 0.084685, 0.16685, 0.26317, 0.42262, 0.6896, 1.1345, 1.8759", \
            "0.027959, 0.048696, 0.084732, 0.16688, 0.26319, 0.42264, 0.68962, 1.1345, 1.8759", \
            "0.028056, 0.048742, 0.084794, 0.16688, 0.26323, 0.42266, 0.68963, 1.1345, 1.8759", \
            "0.029204, 0.049281, 0.084985, 0.16706, 0.26333, 0.42272, 0.68964, 1.1345, 1.8759", \
            "0.036371, 0.054614, 0.087903, 0.16778, 0.2637, 0.42297, 0.68965, 1.1346, 1.8759", \
            "0.049913, 0.067113, 0.096711, 0.17224, 0.26588, 0.42432, 0.69081, 1.1348, 1.8762", \
            "0.071904, 0.090749, 0.11676, 0.18362, 0.27278, 0.42833, 0.69323, 1.1372, 1.8766", \
            "0.10448, 0.12852, 0.15546, 0.21211, 0.29095, 0.43801, 0.69908, 1.141, 1.8812");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1131, 0.14212, 0.18601, 0.28029, 0.38917, 0.56889, 0.8696, 1.3706, 2.2056", \
            "0.13014, 0.15902, 0.20288, 0.29723, 0.40615, 0.5859, 0.88662, 1.3877, 2.2227", \
            "0.14767, 0.17641, 0.22028, 0.31468, 0.42366, 0.60347, 0.90423, 1.4053, 2.2403", \
            "0.18173, 0.21039, 0.25429, 0.34879, 0.45798, 0.63787, 0.93871, 1.4398, 2.2749", \
            "0.2374, 0.26732, 0.31163, 0.40619, 0.51565, 0.69579, 0.99671, 1.4979, 2.333", \
            "0.31439, 0.3475, 0.39318, 0.4882, 0.59773, 0.77795, 1.0794, 1.5805, 2.4156", \
            "0.41329, 0.45286, 0.50204, 0.5981, 0.70723, 0.88746, 1.1889, 1.6902, 2.5244", \
            "0.53296, 0.58302, 0.64005, 0.74039, 0.84949, 1.029, 1.3301, 1.8322, 2.6691");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029105, 0.05978, 0.11346, 0.23579, 0.37914, 0.61649, 1.014, 1.6765, 2.7807", \
            "0.029122, 0.059817, 0.11349, 0.2358, 0.37916, 0.61651, 1.014, 1.6765, 2.7807", \
            "0.029153, 0.059853, 0.11351, 0.23583, 0.37917, 0.61651, 1.014, 1.6765, 2.7807", \
            "0.029475, 0.060037, 0.11359, 0.23587, 0.37918, 0.61653, 1.014, 1.6765, 2.7807", \
            "0.033509, 0.062629, 0.11478, 0.23613, 0.37939, 0.61659, 1.0141, 1.6765, 2.7807", \
            "0.042655, 0.069479, 0.11908, 0.23793, 0.38028, 0.61714, 1.0143, 1.6766, 2.7808", \
            "0.059957, 0.084083, 0.12899, 0.24228, 0.3825, 0.61857, 1.0152, 1.678, 2.7814", \
            "0.088145, 0.11091, 0.15101, 0.25405, 0.38825, 0.62086, 1.0172, 1.6793, 2.7833");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005945, 0.006135, 0.006254, 0.006344, 0.006389, 0.006431, 0.006473, 0.006516, 0.00656", \
            "0.005915, 0.006094, 0.006224, 0.006328, 0.006378, 0.006424, 0.006467, 0.00651, 0.006555", \
            "0.005863, 0.006032, 0.006174, 0.006299, 0.00636, 0.006413, 0.006462, 0.006508, 0.006555", \
            "0.005811, 0.005961, 0.006108, 0.006258, 0.006337, 0.006403, 0.006461, 0.006514, 0.006564", \
            "0.005791, 0.005905, 0.00604, 0.006202, 0.006299, 0.006386, 0.006456, 0.006518, 0.006575", \
            "0.005837, 0.005895, 0.005997, 0.006147, 0.00625, 0.006349, 0.006447, 0.006519, 0.006583", \
            "0.006008, 0.005975, 0.006013, 0.006119, 0.006211, 0.006311, 0.006414, 0.006514, 0.006592", \
            "0.006414, 0.006218, 0.006147, 0.006162, 0.006216, 0.006295, 0.006388, 0.006489, 0.00658");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003638, 0.003926, 0.004108, 0.004223, 0.004264, 0.004292, 0.004313, 0.004332, 0.004354", \
            "0.003629, 0.003892, 0.004073, 0.004201, 0.00425, 0.004283, 0.004306, 0.004327, 0.004351", \
            "0.003604, 0.003838, 0.004016, 0.00416, 0.004221, 0.004263, 0.004294, 0.004319, 0.004345", \
            "0.003535, 0.003742, 0.003918, 0.004085, 0.004165, 0.004224, 0.004268, 0.004302, 0.004334", \
            "0.003463, 0.00364, 0.003805, 0.003986, 0.004085, 0.004167, 0.004228, 0.004276, 0.004317", \
            "0.003414, 0.003551, 0.003696, 0.003876, 0.003987, 0.004088, 0.004174, 0.004239, 0.004293", \
            "0.003433, 0.003502, 0.003611, 0.00377, 0.003883, 0.003995, 0.004098, 0.004192, 0.004264", \
            "0.003612, 0.00354, 0.00358, 0.00369, 0.003786, 0.003894, 0.004004, 0.004108, 0.004203");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024271, 0.04078, 0.067323, 0.12549, 0.19289, 0.30424, 0.49059, 0.80113, 1.3187", \
            "0.039935, 0.057746, 0.084487, 0.14296, 0.21051, 0.32197, 0.50839, 0.81897, 1.3365", \
            "0.050485, 0.07465, 0.10195, 0.16049, 0.22814, 0.33967, 0.52615, 0.83677, 1.3543", \
            "0.065017, 0.099968, 0.1364, 0.19558, 0.26327, 0.37489, 0.56144, 0.87212, 1.3897", \
            "0.08351, 0.13505, 0.18948, 0.26616, 0.33431, 0.44582, 0.6324, 0.94308, 1.4607", \
            "0.10493, 0.17995, 0.26182, 0.37823, 0.47138, 0.58869, 0.77493, 1.0857, 1.6033", \
            "0.12638, 0.23298, 0.3536, 0.5302, 0.67273, 0.84662, 1.061, 1.3713, 1.8888", \
            "0.14089, 0.2892, 0.46196, 0.7236, 0.94025, 1.2072, 1.5354, 1.9355, 2.4612");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.014706, 0.036426, 0.07353, 0.15631, 0.25266, 0.41201, 0.67884, 1.1235, 1.8647", \
            "0.021738, 0.037843, 0.073536, 0.15632, 0.25268, 0.41203, 0.67885, 1.1236, 1.8648", \
            "0.031096, 0.045162, 0.075516, 0.15635, 0.25269, 0.41206, 0.67888, 1.1236, 1.8648", \
            "0.046323, 0.065056, 0.08885, 0.15884, 0.25271, 0.41204, 0.67893, 1.1236, 1.8648", \
            "0.070865, 0.098827, 0.1285, 0.18301, 0.26287, 0.41274, 0.67906, 1.1236, 1.8648", \
            "0.10942, 0.15259, 0.19729, 0.26116, 0.32164, 0.44392, 0.68532, 1.1239, 1.865", \
            "0.17099, 0.23598, 0.30563, 0.40237, 0.48027, 0.58084, 0.76918, 1.1504, 1.8661", \
            "0.27319, 0.36751, 0.47332, 0.62461, 0.744, 0.88913, 1.0729, 1.3605, 1.9579");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.034267, 0.061199, 0.10431, 0.19837, 0.3072, 0.4869, 0.78759, 1.2886, 2.1236", \
            "0.049198, 0.075438, 0.11895, 0.21359, 0.32269, 0.50258, 0.8034, 1.3045, 2.1396", \
            "0.061398, 0.090845, 0.13416, 0.22899, 0.33827, 0.5183, 0.81923, 1.3204, 2.1555", \
            "0.079034, 0.1193, 0.16534, 0.25998, 0.36941, 0.5496, 0.85069, 1.352, 2.1872", \
            "0.10369, 0.16052, 0.2241, 0.32359, 0.43276, 0.61285, 0.91401, 1.4154, 2.2507", \
            "0.13724, 0.21747, 0.30876, 0.44549, 0.56209, 0.74134, 1.0418, 1.5431, 2.3782", \
            "0.18278, 0.29422, 0.42436, 0.6222, 0.78856, 1.0007, 1.3006, 1.8002, 2.6344", \
            "0.24537, 0.39784, 0.57972, 0.86312, 1.1048, 1.4119, 1.8046, 2.3208, 3.1512");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023448, 0.056604, 0.11219, 0.23559, 0.37912, 0.61649, 1.014, 1.6765, 2.7807", \
            "0.026385, 0.056315, 0.11215, 0.23559, 0.37913, 0.6165, 1.014, 1.6765, 2.7807", \
            "0.035567, 0.059801, 0.11198, 0.23558, 0.37916, 0.61651, 1.014, 1.6765, 2.7807", \
            "0.050153, 0.075494, 0.11833, 0.23547, 0.37914, 0.61653, 1.014, 1.6765, 2.7807", \
            "0.074378, 0.10913, 0.14914, 0.24629, 0.38026, 0.6166, 1.0141, 1.6765, 2.7807", \
            "0.11246, 0.16308, 0.21818, 0.30499, 0.41389, 0.62472, 1.0146, 1.6769, 2.7808", \
            "0.17296, 0.24676, 0.32775, 0.44664, 0.54943, 0.71455, 1.048, 1.6785, 2.7814", \
            "0.27306, 0.37797, 0.49691, 0.67233, 0.81708, 1.0028, 1.268, 1.7882, 2.7987");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.001939, 0.002321, 0.002488, 0.002577, 0.002608, 0.002626, 0.002639, 0.002648, 0.002654", \
            "0.001688, 0.002006, 0.002263, 0.002459, 0.002536, 0.002588, 0.002622, 0.002644, 0.00266", \
            "0.001653, 0.001869, 0.002117, 0.002356, 0.002464, 0.002542, 0.002594, 0.002628, 0.002652", \
            "0.001721, 0.001801, 0.00197, 0.002212, 0.002351, 0.002461, 0.002541, 0.002595, 0.002632", \
            "0.002017, 0.00193, 0.00195, 0.002092, 0.002222, 0.002353, 0.00246, 0.002541, 0.002597", \
            "0.002807, 0.00249, 0.002297, 0.002202, 0.002223, 0.002297, 0.002394, 0.002484, 0.002555", \
            "0.004653, 0.003993, 0.003468, 0.002976, 0.002742, 0.002595, 0.002537, 0.002545, 0.002577", \
            "0.008699, 0.007555, 0.006495, 0.005327, 0.004632, 0.004011, 0.00351, 0.003163, 0.002957");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002693, 0.00303, 0.003186, 0.003275, 0.003308, 0.00333, 0.003349, 0.003367, 0.003388", \
            "0.002413, 0.002703, 0.002945, 0.003136, 0.003216, 0.003272, 0.003312, 0.003344, 0.003375", \
            "0.00237, 0.00257, 0.002799, 0.00303, 0.003139, 0.00322, 0.003279, 0.003323, 0.003362", \
            "0.002436, 0.002511, 0.002663, 0.002889, 0.003024, 0.003136, 0.003222, 0.003286, 0.003339", \
            "0.002736, 0.002657, 0.002667, 0.002786, 0.002906, 0.003031, 0.003141, 0.00323, 0.003301", \
            "0.003533, 0.003247, 0.003055, 0.00294, 0.002941, 0.002998, 0.003087, 0.003178, 0.003261", \
            "0.005386, 0.004794, 0.004298, 0.003798, 0.003543, 0.003366, 0.00328, 0.00327, 0.003301", \
            "0.009439, 0.008408, 0.007432, 0.006307, 0.005601, 0.004946, 0.004395, 0.003996, 0.003753");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265474;
      rise_capacitance : 0.00265455;
      fall_capacitance : 0.00265474;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002934, 0.002745, 0.002685, 0.002698, 0.002874, 0.003401, 0.004683");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004947, 0.004785, 0.004759, 0.004799, 0.004985, 0.005499, 0.00674");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00626287;
      rise_capacitance : 0.00626239;
      fall_capacitance : 0.00626287;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003036, -0.003036, -0.003036, -0.003035, -0.003035, -0.003033, -0.00303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004014, 0.004015, 0.004015, 0.004015, 0.004016, 0.004017, 0.004019");
        }
      }
    }
  }
}
