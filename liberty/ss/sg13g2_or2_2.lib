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
  cell (sg13g2_or2_2) {
    area : 10.8864;
    cell_leakage_power : 732.529;
    leakage_power () {
      when : "!A&!B&!X";
      value : 1128.7;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 623.71;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 731.675;
    }
    leakage_power () {
      when : "A&B&X";
      value : 446.034;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A|B";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.091585, 0.11366, 0.14255, 0.20202, 0.26994, 0.38167, 0.56832, 0.8791, 1.3968", \
            "0.10936, 0.13141, 0.16024, 0.21971, 0.28765, 0.3994, 0.58607, 0.89685, 1.4146", \
            "0.1275, 0.14947, 0.17827, 0.23771, 0.30569, 0.41747, 0.60416, 0.91497, 1.4327", \
            "0.16363, 0.18547, 0.21419, 0.27356, 0.3416, 0.45346, 0.64019, 0.95104, 1.4688", \
            "0.22535, 0.24981, 0.27911, 0.33825, 0.40636, 0.51808, 0.70476, 1.0156, 1.5334", \
            "0.3136, 0.34423, 0.3767, 0.4365, 0.5044, 0.61563, 0.80195, 1.1125, 1.63", \
            "0.43393, 0.47374, 0.51349, 0.57682, 0.64435, 0.75551, 0.94138, 1.2512, 1.7677", \
            "0.59342, 0.64418, 0.69607, 0.77024, 0.8396, 0.95001, 1.1353, 1.4452, 1.961");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024378, 0.043534, 0.078102, 0.15925, 0.2552, 0.41439, 0.68112, 1.1258, 1.8669", \
            "0.024377, 0.043572, 0.078137, 0.15927, 0.25521, 0.4144, 0.68114, 1.1258, 1.8669", \
            "0.024378, 0.043634, 0.078157, 0.15931, 0.25524, 0.41443, 0.68115, 1.1258, 1.8669", \
            "0.024934, 0.043911, 0.078336, 0.15933, 0.2554, 0.41447, 0.68117, 1.1258, 1.8669", \
            "0.032795, 0.049187, 0.080843, 0.16001, 0.25542, 0.41457, 0.68131, 1.1259, 1.8669", \
            "0.04708, 0.06301, 0.090485, 0.16444, 0.25764, 0.41545, 0.68223, 1.1263, 1.8672", \
            "0.069501, 0.087469, 0.11178, 0.17648, 0.2648, 0.41954, 0.68459, 1.1284, 1.8677", \
            "0.10328, 0.1252, 0.15085, 0.20526, 0.2828, 0.42958, 0.68969, 1.1315, 1.8722");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.16934, 0.19914, 0.23301, 0.2917, 0.35252, 0.44907, 0.60842, 0.87285, 1.3129", \
            "0.18565, 0.21541, 0.24924, 0.30793, 0.36876, 0.46532, 0.62466, 0.8891, 1.3292", \
            "0.20044, 0.2302, 0.26404, 0.32268, 0.38352, 0.48008, 0.63943, 0.90386, 1.3439", \
            "0.22806, 0.25778, 0.29157, 0.3502, 0.41105, 0.50764, 0.667, 0.93144, 1.3715", \
            "0.28037, 0.31035, 0.3442, 0.40292, 0.46395, 0.5605, 0.7199, 0.98436, 1.4245", \
            "0.35971, 0.39337, 0.43008, 0.49129, 0.55344, 0.65041, 0.81009, 1.0744, 1.5143", \
            "0.4663, 0.50611, 0.54819, 0.61441, 0.67854, 0.77702, 0.93743, 1.2027, 1.6422", \
            "0.60139, 0.65006, 0.70176, 0.77798, 0.84678, 0.9478, 1.1086, 1.3736, 1.8151");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041414, 0.06061, 0.088901, 0.15031, 0.22325, 0.3469, 0.55756, 0.91127, 1.5018", \
            "0.041413, 0.060635, 0.088945, 0.15033, 0.22328, 0.34692, 0.55757, 0.91128, 1.5018", \
            "0.041414, 0.060639, 0.089045, 0.1504, 0.22329, 0.34694, 0.55758, 0.91129, 1.5018", \
            "0.041414, 0.060691, 0.089099, 0.15064, 0.22338, 0.34695, 0.5576, 0.9113, 1.5019", \
            "0.043836, 0.062146, 0.089936, 0.151, 0.22394, 0.34729, 0.55777, 0.91142, 1.5019", \
            "0.054009, 0.072442, 0.099148, 0.15765, 0.22833, 0.34986, 0.55914, 0.91167, 1.5021", \
            "0.073384, 0.092322, 0.11771, 0.17269, 0.24005, 0.35817, 0.56409, 0.91575, 1.5037", \
            "0.10619, 0.12718, 0.15276, 0.20272, 0.26434, 0.37517, 0.57517, 0.9215, 1.5088");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00679, 0.007071, 0.00732, 0.007519, 0.007601, 0.007657, 0.007699, 0.00773, 0.007757", \
            "0.006773, 0.007042, 0.007277, 0.007483, 0.007572, 0.007635, 0.007679, 0.007713, 0.00774", \
            "0.006743, 0.006987, 0.007202, 0.007412, 0.007512, 0.007586, 0.007639, 0.007677, 0.007708", \
            "0.006705, 0.006892, 0.007081, 0.007293, 0.00741, 0.007504, 0.007576, 0.007627, 0.007667", \
            "0.006755, 0.006859, 0.007007, 0.007202, 0.007329, 0.007445, 0.007536, 0.007606, 0.007659", \
            "0.007042, 0.007023, 0.007107, 0.007259, 0.007378, 0.0075, 0.007621, 0.007709, 0.007779", \
            "0.007852, 0.007618, 0.007603, 0.007681, 0.00777, 0.007878, 0.007998, 0.008114, 0.008201", \
            "0.009726, 0.009107, 0.008927, 0.008882, 0.008912, 0.008981, 0.009077, 0.009187, 0.009298");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008534, 0.008674, 0.008917, 0.009165, 0.009274, 0.00935, 0.009401, 0.009437, 0.009465", \
            "0.008458, 0.008597, 0.008838, 0.009086, 0.009198, 0.009274, 0.009325, 0.009361, 0.009388", \
            "0.008416, 0.008552, 0.008787, 0.009034, 0.009147, 0.009226, 0.009279, 0.009315, 0.009344", \
            "0.008369, 0.008491, 0.008708, 0.008951, 0.009071, 0.009158, 0.009219, 0.00926, 0.009292", \
            "0.008367, 0.008425, 0.008601, 0.008837, 0.00897, 0.009075, 0.009149, 0.009202, 0.009241", \
            "0.008512, 0.008439, 0.008542, 0.00874, 0.008878, 0.009002, 0.009103, 0.009171, 0.009223", \
            "0.009044, 0.008742, 0.008725, 0.008838, 0.008954, 0.00908, 0.0092, 0.009303, 0.009374", \
            "0.01055, 0.009884, 0.009669, 0.009634, 0.009686, 0.009778, 0.009889, 0.01, 0.01011");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.083657, 0.10529, 0.13388, 0.19299, 0.26068, 0.37219, 0.55864, 0.86923, 1.3868", \
            "0.10133, 0.12289, 0.15139, 0.21054, 0.27827, 0.38982, 0.57627, 0.88687, 1.4044", \
            "0.11931, 0.14076, 0.16924, 0.22835, 0.29613, 0.40773, 0.59423, 0.90484, 1.4224", \
            "0.1546, 0.17603, 0.20443, 0.26344, 0.3313, 0.44297, 0.62954, 0.94019, 1.4578", \
            "0.21093, 0.23588, 0.26527, 0.32414, 0.39202, 0.50329, 0.68978, 1.0005, 1.518", \
            "0.29009, 0.32173, 0.35476, 0.41452, 0.48218, 0.59348, 0.77895, 1.0893, 1.6068", \
            "0.39642, 0.43754, 0.47869, 0.54276, 0.61005, 0.72085, 0.90653, 1.2159, 1.7324", \
            "0.53548, 0.58751, 0.6417, 0.71846, 0.78839, 0.89842, 1.0834, 1.3927, 1.9085");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023194, 0.042457, 0.077221, 0.15855, 0.25459, 0.41384, 0.68062, 1.1253, 1.8665", \
            "0.023196, 0.042508, 0.077268, 0.15857, 0.2546, 0.41385, 0.68064, 1.1253, 1.8665", \
            "0.023233, 0.042591, 0.077395, 0.15862, 0.25463, 0.41388, 0.68065, 1.1253, 1.8665", \
            "0.02487, 0.043245, 0.077626, 0.15872, 0.25465, 0.41391, 0.68066, 1.1254, 1.8665", \
            "0.034067, 0.050193, 0.081183, 0.15962, 0.25506, 0.41417, 0.68068, 1.1254, 1.8665", \
            "0.049482, 0.06549, 0.092274, 0.16493, 0.2576, 0.4155, 0.68179, 1.1256, 1.8668", \
            "0.073438, 0.092011, 0.11606, 0.17884, 0.26561, 0.41981, 0.68402, 1.1281, 1.8672", \
            "0.11006, 0.13266, 0.15913, 0.21205, 0.28744, 0.43153, 0.69057, 1.1319, 1.872");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.15806, 0.18789, 0.22177, 0.28047, 0.3413, 0.43785, 0.5972, 0.86163, 1.3017", \
            "0.17085, 0.20061, 0.23443, 0.29313, 0.35396, 0.45052, 0.60988, 0.87431, 1.3144", \
            "0.1851, 0.21484, 0.24862, 0.30725, 0.3681, 0.46467, 0.62404, 0.88848, 1.3286", \
            "0.21486, 0.24451, 0.27822, 0.33683, 0.39771, 0.49431, 0.65371, 0.91818, 1.3583", \
            "0.27377, 0.30386, 0.33768, 0.39635, 0.45741, 0.554, 0.7134, 0.97787, 1.418", \
            "0.35987, 0.39442, 0.43112, 0.49211, 0.55444, 0.65143, 0.81105, 1.0752, 1.5152", \
            "0.47226, 0.514, 0.55674, 0.62188, 0.685, 0.78285, 0.94345, 1.2094, 1.649", \
            "0.61445, 0.66483, 0.71787, 0.79329, 0.86002, 0.9587, 1.118, 1.3829, 1.8254");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.041414, 0.060615, 0.088899, 0.15031, 0.22325, 0.3469, 0.55756, 0.91127, 1.5018", \
            "0.041412, 0.060638, 0.088951, 0.15035, 0.22327, 0.34692, 0.55757, 0.91128, 1.5018", \
            "0.04141, 0.060653, 0.089004, 0.15041, 0.2233, 0.34694, 0.55759, 0.91129, 1.5018", \
            "0.04143, 0.060759, 0.089132, 0.15048, 0.22336, 0.34701, 0.5576, 0.91133, 1.5019", \
            "0.045616, 0.063275, 0.090577, 0.15114, 0.22397, 0.34746, 0.55783, 0.91137, 1.5019", \
            "0.061442, 0.077799, 0.10248, 0.15976, 0.22993, 0.35085, 0.55949, 0.91168, 1.5021", \
            "0.086931, 0.1039, 0.12565, 0.17606, 0.24213, 0.36025, 0.56606, 0.91734, 1.5042", \
            "0.12455, 0.14392, 0.16641, 0.2098, 0.26691, 0.37593, 0.57565, 0.92405, 1.5122");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005618, 0.005944, 0.006205, 0.006382, 0.00644, 0.006473, 0.006492, 0.006505, 0.006515", \
            "0.005514, 0.005814, 0.006055, 0.00625, 0.006322, 0.006365, 0.006387, 0.006401, 0.006411", \
            "0.005432, 0.005689, 0.00591, 0.006115, 0.006206, 0.006265, 0.0063, 0.006321, 0.006335", \
            "0.005345, 0.005537, 0.005731, 0.005941, 0.006052, 0.006136, 0.006193, 0.006227, 0.006251", \
            "0.005366, 0.00547, 0.00562, 0.005813, 0.005935, 0.006041, 0.006121, 0.006177, 0.006215", \
            "0.005652, 0.005624, 0.005707, 0.005858, 0.005972, 0.006087, 0.006195, 0.00627, 0.006326", \
            "0.006492, 0.006225, 0.006207, 0.006284, 0.006369, 0.006472, 0.006582, 0.006686, 0.006763", \
            "0.008442, 0.007753, 0.007555, 0.007507, 0.007536, 0.007601, 0.007691, 0.007794, 0.007889");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008337, 0.008479, 0.008724, 0.008972, 0.009081, 0.009157, 0.009208, 0.009243, 0.009271", \
            "0.008227, 0.008365, 0.008602, 0.008849, 0.008961, 0.009039, 0.009092, 0.009128, 0.009157", \
            "0.008175, 0.008306, 0.00853, 0.008771, 0.008888, 0.008971, 0.009029, 0.009068, 0.009099", \
            "0.008137, 0.008241, 0.008434, 0.008668, 0.008795, 0.008893, 0.008963, 0.009013, 0.00905", \
            "0.008227, 0.008238, 0.008376, 0.008589, 0.008726, 0.008844, 0.008934, 0.009, 0.009049", \
            "0.008622, 0.008451, 0.008499, 0.008656, 0.008784, 0.008912, 0.009027, 0.00911, 0.009173", \
            "0.009565, 0.009102, 0.009009, 0.009067, 0.00916, 0.009275, 0.009395, 0.009506, 0.009587", \
            "0.01154, 0.01066, 0.01033, 0.01023, 0.01025, 0.01032, 0.01042, 0.01053, 0.01064");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00255495;
      rise_capacitance : 0.00254099;
      fall_capacitance : 0.00255495;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001062, -0.001155, -0.001176, -0.001193, -0.001207, -0.001218, -0.001227");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001206, 0.001217, 0.001223, 0.00123, 0.001238, 0.001245, 0.001253");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265471;
      rise_capacitance : 0.0026546;
      fall_capacitance : 0.00265471;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0002889, -0.0002889, -0.0002888, -0.0002886, -0.0002884, -0.0002878, -0.0002867");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0002968, 0.0002969, 0.000297, 0.0002971, 0.0002974, 0.000298, 0.0002992");
        }
      }
    }
  }
}
