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
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    cell_leakage_power : 614.206;
    leakage_power () {
      when : "!A&!B&Y";
      value : 85.32;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 256.206;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 232.277;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 1883.02;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024498, 0.040907, 0.067391, 0.12552, 0.19291, 0.30424, 0.49059, 0.80113, 1.3186", \
            "0.040168, 0.057874, 0.084566, 0.143, 0.21054, 0.32198, 0.5084, 0.81897, 1.3365", \
            "0.050748, 0.074773, 0.10203, 0.16053, 0.22817, 0.33968, 0.52616, 0.83677, 1.3543", \
            "0.065315, 0.1001, 0.13648, 0.19562, 0.2633, 0.37491, 0.56145, 0.87212, 1.3897", \
            "0.08383, 0.13519, 0.18956, 0.2662, 0.33433, 0.44584, 0.63241, 0.94308, 1.4607", \
            "0.10525, 0.1801, 0.2619, 0.37826, 0.4714, 0.5887, 0.77494, 1.0857, 1.6033", \
            "0.12667, 0.23312, 0.35368, 0.53024, 0.67275, 0.84663, 1.0611, 1.3713, 1.8888", \
            "0.14111, 0.28931, 0.46202, 0.72364, 0.94027, 1.2072, 1.5355, 1.9355, 2.4612");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.014873, 0.03648, 0.073533, 0.1563, 0.25265, 0.41201, 0.67883, 1.1235, 1.8647", \
            "0.021783, 0.037893, 0.073545, 0.15631, 0.25267, 0.41202, 0.67885, 1.1236, 1.8648", \
            "0.031163, 0.045191, 0.075529, 0.15634, 0.25268, 0.41205, 0.67887, 1.1236, 1.8648", \
            "0.046395, 0.065078, 0.088856, 0.15883, 0.2527, 0.41203, 0.67892, 1.1236, 1.8648", \
            "0.070938, 0.098843, 0.1285, 0.18301, 0.26287, 0.41273, 0.67906, 1.1236, 1.8648", \
            "0.10949, 0.15261, 0.19729, 0.26115, 0.32164, 0.44391, 0.68532, 1.1239, 1.865", \
            "0.17103, 0.236, 0.30563, 0.40237, 0.48027, 0.58084, 0.76918, 1.1504, 1.8661", \
            "0.27317, 0.36753, 0.47334, 0.62461, 0.744, 0.88912, 1.0729, 1.3605, 1.9579");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.034633, 0.060956, 0.10363, 0.1974, 0.30613, 0.48577, 0.78642, 1.2874, 2.1224", \
            "0.049231, 0.075123, 0.11821, 0.21254, 0.32153, 0.50135, 0.80214, 1.3032, 2.1383", \
            "0.061443, 0.09058, 0.13349, 0.22794, 0.33709, 0.51704, 0.81792, 1.3191, 2.1542", \
            "0.079116, 0.11905, 0.16487, 0.25904, 0.36827, 0.54835, 0.84936, 1.3506, 2.1858", \
            "0.1038, 0.16032, 0.22371, 0.32293, 0.43179, 0.61169, 0.91273, 1.4141, 2.2493", \
            "0.13734, 0.21731, 0.30844, 0.44503, 0.56151, 0.74042, 1.0407, 1.5418, 2.3769", \
            "0.18285, 0.29408, 0.42409, 0.62182, 0.7881, 1.0001, 1.2998, 1.7991, 2.6331", \
            "0.24537, 0.3977, 0.57949, 0.8628, 1.1044, 1.4114, 1.8041, 2.3201, 3.1502");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022537, 0.054811, 0.11005, 0.23337, 0.37692, 0.61432, 1.0118, 1.6743, 2.7785", \
            "0.025693, 0.054836, 0.11007, 0.23338, 0.37693, 0.61433, 1.0118, 1.6743, 2.7785", \
            "0.034852, 0.058528, 0.11011, 0.23339, 0.37695, 0.61434, 1.0118, 1.6743, 2.7785", \
            "0.049598, 0.074598, 0.11684, 0.23346, 0.377, 0.61437, 1.0119, 1.6744, 2.7786", \
            "0.073907, 0.10843, 0.14815, 0.24457, 0.37822, 0.61449, 1.012, 1.6744, 2.7786", \
            "0.11204, 0.16252, 0.21748, 0.30393, 0.41237, 0.62284, 1.0124, 1.6747, 2.7787", \
            "0.17256, 0.2463, 0.3272, 0.44592, 0.54848, 0.7132, 1.0463, 1.6764, 2.7793", \
            "0.27264, 0.37758, 0.49646, 0.67178, 0.81642, 1.0019, 1.2668, 1.7866, 2.7967");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002911, 0.003287, 0.003451, 0.003541, 0.003571, 0.00359, 0.003602, 0.003611, 0.003616", \
            "0.002657, 0.002973, 0.00323, 0.003425, 0.003502, 0.003554, 0.003587, 0.003609, 0.003624", \
            "0.002619, 0.002837, 0.003084, 0.003322, 0.003431, 0.003507, 0.003559, 0.003593, 0.003616", \
            "0.002688, 0.002768, 0.002937, 0.003179, 0.003317, 0.003427, 0.003507, 0.00356, 0.003596", \
            "0.002983, 0.002897, 0.002918, 0.003058, 0.003189, 0.003319, 0.003426, 0.003506, 0.003562", \
            "0.003773, 0.003458, 0.003264, 0.003169, 0.00319, 0.003264, 0.003361, 0.003449, 0.003519", \
            "0.005618, 0.004959, 0.004435, 0.003943, 0.00371, 0.003562, 0.003503, 0.00351, 0.003542", \
            "0.009664, 0.008522, 0.007462, 0.006294, 0.005599, 0.004979, 0.004478, 0.004129, 0.003922");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.001741, 0.002071, 0.002224, 0.002312, 0.002344, 0.002367, 0.002385, 0.002402, 0.002423", \
            "0.001453, 0.001742, 0.001983, 0.002173, 0.002253, 0.002308, 0.002348, 0.00238, 0.002409", \
            "0.001408, 0.001608, 0.001837, 0.002067, 0.002176, 0.002257, 0.002315, 0.002359, 0.002396", \
            "0.001473, 0.001548, 0.0017, 0.001926, 0.002061, 0.002173, 0.002258, 0.002322, 0.002373", \
            "0.001772, 0.001693, 0.001704, 0.001823, 0.001942, 0.002067, 0.002177, 0.002266, 0.002336", \
            "0.002568, 0.002284, 0.002091, 0.001977, 0.001978, 0.002035, 0.002124, 0.002214, 0.002296", \
            "0.004422, 0.003831, 0.003335, 0.002835, 0.00258, 0.002403, 0.002316, 0.002306, 0.002336", \
            "0.008476, 0.007445, 0.00647, 0.005344, 0.004639, 0.003983, 0.003432, 0.003032, 0.002788");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.029559, 0.045838, 0.072411, 0.13073, 0.19825, 0.3097, 0.49615, 0.80677, 1.3243", \
            "0.046669, 0.063041, 0.089766, 0.14827, 0.21587, 0.32738, 0.51387, 0.82451, 1.3421", \
            "0.060393, 0.080654, 0.10739, 0.16592, 0.23358, 0.34513, 0.53165, 0.84231, 1.3599", \
            "0.080139, 0.10929, 0.14252, 0.2012, 0.26886, 0.38045, 0.56701, 0.87769, 1.3953", \
            "0.10663, 0.14977, 0.19924, 0.27226, 0.3401, 0.45151, 0.63808, 0.94873, 1.4664", \
            "0.13926, 0.20286, 0.27744, 0.38805, 0.47866, 0.59475, 0.78093, 1.0914, 1.609", \
            "0.17587, 0.26742, 0.37802, 0.54602, 0.68442, 0.85512, 1.0672, 1.3775, 1.8947", \
            "0.21116, 0.33981, 0.49908, 0.74866, 0.9591, 1.221, 1.5454, 1.9427, 2.4674");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019831, 0.041573, 0.078753, 0.16168, 0.25816, 0.41765, 0.68462, 1.1295, 1.8708", \
            "0.023437, 0.042211, 0.078775, 0.16171, 0.25818, 0.41767, 0.68463, 1.1295, 1.8708", \
            "0.03244, 0.047851, 0.080148, 0.16174, 0.25821, 0.41768, 0.68465, 1.1295, 1.8709", \
            "0.047795, 0.066257, 0.091807, 0.16377, 0.25825, 0.4177, 0.68469, 1.1295, 1.8709", \
            "0.073173, 0.10011, 0.12971, 0.18618, 0.26742, 0.41835, 0.68476, 1.1296, 1.8709", \
            "0.11288, 0.15461, 0.19867, 0.26256, 0.32428, 0.44827, 0.69094, 1.1297, 1.8711", \
            "0.17375, 0.23861, 0.30764, 0.40385, 0.48176, 0.5829, 0.77301, 1.1561, 1.8722", \
            "0.26922, 0.36728, 0.47471, 0.62637, 0.74564, 0.89079, 1.0747, 1.3634, 1.9629");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.042583, 0.068301, 0.11068, 0.20428, 0.31296, 0.49255, 0.79319, 1.2942, 2.1292", \
            "0.058329, 0.084119, 0.12691, 0.22095, 0.32983, 0.50957, 0.81029, 1.3114, 2.1464", \
            "0.072478, 0.099213, 0.14207, 0.2363, 0.34532, 0.52517, 0.82598, 1.3271, 2.1621", \
            "0.093524, 0.12738, 0.17192, 0.26631, 0.37552, 0.55554, 0.8565, 1.3577, 2.1928", \
            "0.123, 0.17087, 0.22801, 0.32665, 0.4361, 0.61629, 0.91746, 1.4189, 2.2541", \
            "0.16021, 0.23244, 0.31398, 0.44088, 0.55757, 0.73825, 1.0396, 1.5413, 2.3767", \
            "0.20847, 0.31502, 0.43596, 0.6167, 0.77156, 0.97941, 1.284, 1.7861, 2.6218", \
            "0.28095, 0.42994, 0.60429, 0.86899, 1.0911, 1.375, 1.7521, 2.2755, 3.1123");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022534, 0.054814, 0.11005, 0.23337, 0.37692, 0.61432, 1.0118, 1.6743, 2.7785", \
            "0.022817, 0.054849, 0.11007, 0.23338, 0.37693, 0.61433, 1.0118, 1.6743, 2.7785", \
            "0.027277, 0.055937, 0.11012, 0.23342, 0.37694, 0.61434, 1.0118, 1.6744, 2.7785", \
            "0.037805, 0.065053, 0.11342, 0.23343, 0.37696, 0.6144, 1.0119, 1.6744, 2.7786", \
            "0.058539, 0.089877, 0.134, 0.2404, 0.37785, 0.61443, 1.0119, 1.6744, 2.7786", \
            "0.097149, 0.13667, 0.18698, 0.2821, 0.40155, 0.62069, 1.0124, 1.6747, 2.7787", \
            "0.16233, 0.21679, 0.28223, 0.39169, 0.50195, 0.68611, 1.0379, 1.6766, 2.7794", \
            "0.26014, 0.34105, 0.43711, 0.58399, 0.71542, 0.90418, 1.2008, 1.7592, 2.7942");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006038, 0.006171, 0.006248, 0.006313, 0.00635, 0.006387, 0.006425, 0.006465, 0.006505", \
            "0.005853, 0.006028, 0.006171, 0.006297, 0.006361, 0.006417, 0.006467, 0.006515, 0.00656", \
            "0.005805, 0.005946, 0.006098, 0.006253, 0.006335, 0.006406, 0.006467, 0.006522, 0.006572", \
            "0.005842, 0.00591, 0.006025, 0.006187, 0.006287, 0.006375, 0.006452, 0.006517, 0.006574", \
            "0.00608, 0.006039, 0.006056, 0.006152, 0.006242, 0.006337, 0.006426, 0.006503, 0.006569", \
            "0.006764, 0.006565, 0.006417, 0.006327, 0.006328, 0.006369, 0.006436, 0.006504, 0.006569", \
            "0.008406, 0.007984, 0.007571, 0.007134, 0.00691, 0.006752, 0.006669, 0.006647, 0.006656", \
            "0.01203, 0.01132, 0.01052, 0.009498, 0.008841, 0.008235, 0.00773, 0.007361, 0.007124");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002142, 0.002369, 0.002475, 0.002537, 0.002561, 0.002578, 0.002592, 0.002607, 0.002627", \
            "0.001865, 0.002109, 0.002292, 0.002434, 0.002492, 0.002534, 0.002565, 0.002591, 0.002617", \
            "0.001769, 0.001976, 0.002168, 0.002348, 0.002432, 0.002494, 0.002539, 0.002575, 0.002607", \
            "0.001701, 0.001852, 0.002018, 0.002219, 0.002332, 0.002423, 0.002492, 0.002544, 0.002588", \
            "0.001725, 0.0018, 0.001907, 0.002075, 0.002198, 0.002315, 0.002414, 0.002492, 0.002554", \
            "0.002062, 0.001993, 0.001986, 0.002042, 0.002117, 0.002216, 0.002325, 0.002422, 0.002505", \
            "0.003348, 0.002954, 0.002679, 0.00246, 0.002377, 0.002344, 0.002364, 0.00242, 0.002489", \
            "0.006747, 0.005861, 0.005057, 0.004217, 0.003746, 0.003346, 0.003039, 0.00284, 0.002741");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00626287;
      rise_capacitance : 0.00626239;
      fall_capacitance : 0.00626287;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003038, -0.003038, -0.003038, -0.003038, -0.003037, -0.003036, -0.003034");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004012, 0.004012, 0.004012, 0.004013, 0.004013, 0.004014, 0.004015");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0061668;
      rise_capacitance : 0.0061668;
      fall_capacitance : 0.00605591;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003241, -0.003241, -0.003241, -0.003241, -0.003241, -0.003241, -0.00324");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003425, 0.003319, 0.003301, 0.003287, 0.003277, 0.003271, 0.003266");
        }
      }
    }
  }
}
