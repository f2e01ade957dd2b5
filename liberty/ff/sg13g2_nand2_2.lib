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
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    cell_leakage_power : 171.281;
    leakage_power () {
      when : "!A&!B&Y";
      value : 274.887;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 148.787;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 145.234;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 116.217;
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
          values ("0.013758, 0.020696, 0.031545, 0.055224, 0.08257, 0.12769, 0.20317, 0.32891, 0.53845", \
            "0.020535, 0.033165, 0.047017, 0.070819, 0.09823, 0.14342, 0.21894, 0.34472, 0.55429", \
            "0.024214, 0.040752, 0.059254, 0.086597, 0.11401, 0.15921, 0.23476, 0.36055, 0.57013", \
            "0.028539, 0.050652, 0.076003, 0.11395, 0.14552, 0.19079, 0.26626, 0.39207, 0.60164", \
            "0.032554, 0.062508, 0.09744, 0.15101, 0.19613, 0.25297, 0.32994, 0.45551, 0.66501", \
            "0.033754, 0.074457, 0.12256, 0.19767, 0.26223, 0.34461, 0.4493, 0.58322, 0.79259", \
            "0.026739, 0.081792, 0.14771, 0.25188, 0.34275, 0.46068, 0.61291, 0.80551, 1.0475", \
            "0.00058929, 0.073963, 0.16368, 0.30711, 0.43342, 0.59903, 0.81612, 1.0958, 1.4509");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0081911, 0.015353, 0.03044, 0.064755, 0.10471, 0.17079, 0.28145, 0.46587, 0.77323", \
            "0.016417, 0.024608, 0.035221, 0.065309, 0.10475, 0.17081, 0.28147, 0.46588, 0.77325", \
            "0.022384, 0.033012, 0.045285, 0.070731, 0.10614, 0.17083, 0.28151, 0.4659, 0.77326", \
            "0.03212, 0.046624, 0.063248, 0.088661, 0.11796, 0.17505, 0.28163, 0.46598, 0.77328", \
            "0.048161, 0.068283, 0.091366, 0.12641, 0.15711, 0.20366, 0.29504, 0.46698, 0.77327", \
            "0.07487, 0.10312, 0.13559, 0.18544, 0.22827, 0.28347, 0.36028, 0.50386, 0.7807", \
            "0.12064, 0.15992, 0.20587, 0.2764, 0.33695, 0.41506, 0.51599, 0.64739, 0.87501", \
            "0.20299, 0.25566, 0.32016, 0.42031, 0.50626, 0.61698, 0.76179, 0.94705, 1.1889");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017989, 0.028834, 0.046672, 0.085556, 0.13045, 0.20451, 0.32838, 0.53474, 0.87863", \
            "0.027388, 0.042377, 0.060568, 0.099485, 0.1445, 0.21868, 0.34266, 0.54909, 0.89303", \
            "0.033387, 0.052433, 0.074875, 0.1139, 0.15886, 0.23304, 0.35704, 0.56351, 0.90747", \
            "0.04238, 0.067036, 0.096674, 0.14322, 0.18793, 0.26191, 0.38582, 0.59226, 0.93622", \
            "0.055879, 0.088238, 0.12761, 0.19066, 0.24587, 0.32101, 0.44439, 0.65047, 0.99424", \
            "0.076148, 0.11909, 0.17148, 0.25651, 0.33225, 0.43158, 0.56359, 0.76857, 1.1115", \
            "0.10727, 0.16433, 0.23433, 0.34822, 0.45068, 0.58735, 0.76899, 1.007, 1.349", \
            "0.15742, 0.23252, 0.32599, 0.47875, 0.61633, 0.80095, 1.05, 1.3803, 1.8122");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010202, 0.023336, 0.046768, 0.099094, 0.16001, 0.26075, 0.42943, 0.71056, 1.1791", \
            "0.018044, 0.029032, 0.048292, 0.099113, 0.16003, 0.26077, 0.42945, 0.71057, 1.1791", \
            "0.023697, 0.0376, 0.05509, 0.10048, 0.16007, 0.2608, 0.42946, 0.71059, 1.1791", \
            "0.033026, 0.050841, 0.072386, 0.11155, 0.16456, 0.2608, 0.42952, 0.7106, 1.1792", \
            "0.04858, 0.071906, 0.10016, 0.14578, 0.1908, 0.27474, 0.43137, 0.71082, 1.1793", \
            "0.074768, 0.1061, 0.14352, 0.20442, 0.25923, 0.33354, 0.46831, 0.71982, 1.1797", \
            "0.11997, 0.16247, 0.21293, 0.294, 0.36733, 0.46536, 0.59882, 0.8119, 1.2136", \
            "0.20169, 0.25808, 0.32689, 0.43646, 0.53422, 0.66585, 0.84416, 1.0823, 1.4286");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.004229, 0.004788, 0.00521, 0.005511, 0.005626, 0.005703, 0.005751, 0.005782, 0.005796", \
            "0.004489, 0.004568, 0.004828, 0.00519, 0.005389, 0.005544, 0.005654, 0.005727, 0.005776", \
            "0.005106, 0.004895, 0.004912, 0.005124, 0.0053, 0.005464, 0.005594, 0.005688, 0.005746", \
            "0.00658, 0.00599, 0.005611, 0.00543, 0.005442, 0.005513, 0.005603, 0.005683, 0.005747", \
            "0.009867, 0.008789, 0.007836, 0.006916, 0.006492, 0.00621, 0.006035, 0.005945, 0.005897", \
            "0.01685, 0.01518, 0.01344, 0.01135, 0.01007, 0.008923, 0.008009, 0.00729, 0.006789", \
            "0.03123, 0.02891, 0.0262, 0.02242, 0.01973, 0.01697, 0.01435, 0.0121, 0.01023", \
            "0.06047, 0.05743, 0.05362, 0.04772, 0.04299, 0.03762, 0.03191, 0.02631, 0.02127");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002206, 0.002728, 0.003133, 0.003434, 0.003553, 0.003632, 0.003684, 0.003716, 0.003737", \
            "0.002347, 0.002448, 0.002697, 0.003058, 0.003266, 0.003431, 0.003551, 0.003632, 0.003684", \
            "0.002868, 0.002715, 0.002743, 0.002956, 0.003142, 0.00332, 0.003467, 0.003574, 0.003646", \
            "0.004193, 0.00367, 0.003345, 0.003191, 0.003217, 0.003309, 0.003425, 0.003531, 0.003613", \
            "0.007297, 0.006202, 0.005323, 0.004492, 0.004109, 0.003864, 0.003736, 0.003698, 0.003701", \
            "0.01409, 0.01222, 0.01044, 0.008466, 0.007284, 0.006236, 0.005411, 0.004791, 0.004389", \
            "0.0283, 0.02553, 0.02248, 0.01858, 0.01601, 0.01344, 0.01102, 0.008958, 0.007302", \
            "0.05741, 0.05365, 0.04909, 0.04243, 0.03747, 0.03219, 0.02681, 0.02161, 0.01697");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016228, 0.022869, 0.033706, 0.057385, 0.084745, 0.12988, 0.20537, 0.33113, 0.54068", \
            "0.026008, 0.036713, 0.049389, 0.073126, 0.1005, 0.14566, 0.22117, 0.34695, 0.55651", \
            "0.031709, 0.045768, 0.062675, 0.089009, 0.11636, 0.16151, 0.23703, 0.3628, 0.57236", \
            "0.039084, 0.057932, 0.081136, 0.11723, 0.14798, 0.19322, 0.26863, 0.39438, 0.60391", \
            "0.047808, 0.07324, 0.1052, 0.1562, 0.19996, 0.25581, 0.33241, 0.45794, 0.66733", \
            "0.056613, 0.090956, 0.13464, 0.20582, 0.26839, 0.34924, 0.45266, 0.5858, 0.79506", \
            "0.062397, 0.10863, 0.16793, 0.26574, 0.35328, 0.46842, 0.6185, 0.80947, 1.0502", \
            "0.058526, 0.12036, 0.20039, 0.33351, 0.45373, 0.61382, 0.82654, 1.1029, 1.4558");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0097096, 0.017774, 0.033084, 0.067463, 0.10746, 0.17358, 0.28428, 0.46874, 0.77615", \
            "0.018235, 0.025858, 0.037137, 0.067912, 0.10749, 0.17362, 0.2843, 0.46876, 0.77617", \
            "0.024688, 0.034735, 0.046589, 0.072831, 0.1087, 0.17363, 0.28434, 0.46878, 0.77619", \
            "0.03491, 0.048734, 0.064836, 0.09011, 0.12017, 0.1776, 0.28441, 0.46882, 0.7762", \
            "0.051074, 0.070664, 0.093432, 0.12807, 0.15863, 0.20573, 0.29752, 0.46967, 0.77624", \
            "0.076953, 0.10483, 0.13731, 0.18718, 0.22994, 0.28483, 0.36253, 0.50635, 0.78345", \
            "0.11965, 0.15934, 0.20549, 0.27669, 0.33774, 0.41615, 0.51758, 0.64892, 0.87768", \
            "0.19324, 0.24931, 0.3148, 0.41591, 0.50292, 0.61516, 0.76112, 0.94754, 1.1897");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021391, 0.032185, 0.049892, 0.088664, 0.13351, 0.20754, 0.33139, 0.53774, 0.88162", \
            "0.030896, 0.044082, 0.062166, 0.10115, 0.14615, 0.22031, 0.34426, 0.55068, 0.89461", \
            "0.036721, 0.053058, 0.074093, 0.11346, 0.15853, 0.23277, 0.35679, 0.56327, 0.90723", \
            "0.044569, 0.066326, 0.092839, 0.1379, 0.1833, 0.25761, 0.38168, 0.58823, 0.93224", \
            "0.055883, 0.085337, 0.12067, 0.17798, 0.23133, 0.30789, 0.43201, 0.63855, 0.98258", \
            "0.073845, 0.11323, 0.16084, 0.23721, 0.30585, 0.39971, 0.53326, 0.73999, 1.0838", \
            "0.10067, 0.15379, 0.21842, 0.32197, 0.41399, 0.53697, 0.70513, 0.93987, 1.2873", \
            "0.14097, 0.21221, 0.3001, 0.44171, 0.56733, 0.7338, 0.95726, 1.2584, 1.6734");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009679, 0.023335, 0.046764, 0.099094, 0.16001, 0.26075, 0.42943, 0.71056, 1.1791", \
            "0.014624, 0.026452, 0.047655, 0.09912, 0.16003, 0.26076, 0.42945, 0.71058, 1.1791", \
            "0.019729, 0.032584, 0.052104, 0.10016, 0.16007, 0.2608, 0.42946, 0.71059, 1.1791", \
            "0.029509, 0.043824, 0.064708, 0.108, 0.16355, 0.26096, 0.42948, 0.7106, 1.1792", \
            "0.046842, 0.064004, 0.087781, 0.13299, 0.18285, 0.2713, 0.43143, 0.71068, 1.1792", \
            "0.073736, 0.096992, 0.1271, 0.18029, 0.23389, 0.31576, 0.45933, 0.71961, 1.1793", \
            "0.11726, 0.14932, 0.19039, 0.25845, 0.3225, 0.41565, 0.55694, 0.78832, 1.2094", \
            "0.19178, 0.23525, 0.29245, 0.38537, 0.46853, 0.58308, 0.74711, 0.99155, 1.3703");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009362, 0.009632, 0.009833, 0.009994, 0.01007, 0.01013, 0.01018, 0.01023, 0.01027", \
            "0.009552, 0.009593, 0.009725, 0.009915, 0.01003, 0.01012, 0.01021, 0.01027, 0.01033", \
            "0.0101, 0.009936, 0.009897, 0.009969, 0.01005, 0.01013, 0.01021, 0.01028, 0.01033", \
            "0.01147, 0.01102, 0.01066, 0.0104, 0.01033, 0.01031, 0.01032, 0.01035, 0.01038", \
            "0.01462, 0.0138, 0.01295, 0.01201, 0.01153, 0.01116, 0.01089, 0.01072, 0.01062", \
            "0.0214, 0.02016, 0.01867, 0.01664, 0.01532, 0.01409, 0.01307, 0.01224, 0.01164", \
            "0.03544, 0.03375, 0.03154, 0.0281, 0.02542, 0.02256, 0.01977, 0.01734, 0.01532", \
            "0.06402, 0.06187, 0.0589, 0.05387, 0.04949, 0.04418, 0.03822, 0.03227, 0.02688");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002594, 0.003062, 0.003384, 0.003616, 0.003706, 0.003767, 0.003806, 0.003831, 0.003847", \
            "0.002322, 0.002589, 0.002896, 0.003252, 0.00344, 0.003585, 0.003688, 0.003756, 0.0038", \
            "0.002438, 0.002557, 0.002757, 0.003066, 0.003272, 0.003454, 0.003595, 0.003695, 0.003761", \
            "0.003182, 0.002989, 0.002954, 0.003062, 0.003192, 0.003349, 0.0035, 0.003623, 0.003711", \
            "0.005755, 0.004901, 0.004308, 0.003862, 0.003707, 0.003646, 0.003648, 0.00369, 0.003741", \
            "0.01218, 0.01045, 0.00881, 0.007127, 0.006221, 0.005476, 0.004925, 0.004518, 0.004261", \
            "0.02589, 0.02327, 0.02032, 0.01653, 0.0141, 0.0118, 0.009752, 0.00807, 0.006737", \
            "0.05416, 0.05054, 0.04609, 0.03954, 0.03461, 0.02941, 0.02427, 0.01952, 0.01541");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0070484;
      rise_capacitance : 0.00704804;
      fall_capacitance : 0.0070484;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.005443, -0.005442, -0.005442, -0.005442, -0.005441, -0.00544, -0.005438");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006746, 0.006747, 0.006747, 0.006747, 0.006747, 0.006748, 0.00675");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00696353;
      rise_capacitance : 0.00696353;
      fall_capacitance : 0.00685623;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.005546, -0.005546, -0.005546, -0.005546, -0.005545, -0.005545, -0.005545");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005691, 0.005579, 0.005566, 0.005559, 0.005555, 0.005553, 0.005552");
        }
      }
    }
  }
}
