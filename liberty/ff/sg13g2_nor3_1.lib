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
  cell (sg13g2_nor3_1) {
    area : 9.072;
    cell_leakage_power : 75.1826;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 227.7;
    }
    leakage_power () {
      when : "!A&!B&C&!Y";
      value : 164.622;
    }
    leakage_power () {
      when : "!A&B&!C&!Y";
      value : 90.8524;
    }
    leakage_power () {
      when : "!A&B&C&!Y";
      value : 74.0668;
    }
    leakage_power () {
      when : "A&!B&!C&!Y";
      value : 22.5246;
    }
    leakage_power () {
      when : "A&!B&C&!Y";
      value : 12.3395;
    }
    leakage_power () {
      when : "A&B&!C&!Y";
      value : 5.69353;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 3.66156;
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
      function : "!(A|B|C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.052354, 0.06954, 0.10311, 0.17693, 0.26237, 0.40339, 0.63929, 1.0323, 1.6873", \
            "0.062943, 0.07991, 0.11341, 0.18744, 0.27312, 0.41437, 0.65048, 1.0437, 1.6987", \
            "0.070658, 0.088585, 0.12196, 0.1959, 0.28162, 0.42299, 0.65919, 1.0525, 1.7076", \
            "0.079721, 0.10031, 0.13702, 0.21129, 0.29688, 0.43831, 0.67464, 1.0681, 1.7233", \
            "0.090262, 0.11541, 0.15808, 0.24027, 0.32689, 0.46807, 0.70436, 1.0978, 1.7531", \
            "0.10391, 0.13645, 0.18902, 0.28477, 0.38229, 0.52973, 0.76524, 1.1579, 1.8128", \
            "0.1282, 0.17014, 0.23685, 0.35356, 0.46737, 0.63489, 0.88919, 1.2833, 1.9359", \
            "0.16284, 0.21815, 0.30583, 0.45586, 0.59683, 0.79599, 1.088, 1.5253, 2.1928");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035587, 0.058595, 0.10453, 0.20701, 0.32626, 0.52345, 0.85363, 1.4039, 2.321", \
            "0.035987, 0.058673, 0.10456, 0.20703, 0.32628, 0.52347, 0.85364, 1.4039, 2.3211", \
            "0.039816, 0.060966, 0.10506, 0.20707, 0.32628, 0.5235, 0.85366, 1.404, 2.3211", \
            "0.048153, 0.069761, 0.11109, 0.20875, 0.32632, 0.5235, 0.85367, 1.404, 2.3211", \
            "0.06509, 0.087033, 0.12974, 0.2216, 0.33343, 0.52488, 0.85379, 1.404, 2.3211", \
            "0.10029, 0.12264, 0.16591, 0.25989, 0.36574, 0.5455, 0.86091, 1.4043, 2.3211", \
            "0.15533, 0.18184, 0.23064, 0.32997, 0.44063, 0.61812, 0.91246, 1.4292, 2.3245", \
            "0.24203, 0.27518, 0.33553, 0.45141, 0.57187, 0.7597, 1.0623, 1.5502, 2.3952");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019359, 0.024325, 0.033658, 0.053378, 0.075732, 0.11228, 0.17313, 0.27424, 0.44253", \
            "0.034087, 0.040531, 0.050359, 0.069957, 0.092326, 0.12889, 0.18975, 0.29087, 0.45916", \
            "0.04395, 0.052473, 0.065519, 0.086737, 0.10908, 0.14563, 0.20649, 0.30759, 0.47588", \
            "0.05784, 0.069528, 0.087661, 0.11693, 0.14242, 0.17899, 0.23981, 0.3409, 0.50916", \
            "0.076378, 0.092583, 0.11819, 0.16024, 0.19689, 0.24413, 0.30701, 0.40798, 0.5761", \
            "0.099742, 0.12209, 0.15805, 0.21835, 0.2718, 0.34097, 0.42988, 0.54272, 0.71068", \
            "0.1276, 0.15807, 0.20783, 0.29294, 0.36981, 0.47068, 0.60162, 0.76782, 0.97664", \
            "0.15868, 0.1998, 0.26765, 0.38548, 0.49368, 0.63789, 0.82819, 1.073, 1.3828");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013203, 0.01921, 0.031344, 0.057672, 0.088132, 0.13848, 0.22275, 0.36317, 0.59714", \
            "0.020727, 0.024961, 0.034204, 0.058047, 0.088154, 0.1385, 0.22277, 0.36318, 0.59715", \
            "0.028494, 0.03388, 0.042352, 0.062505, 0.089626, 0.13858, 0.22281, 0.36322, 0.59716", \
            "0.04157, 0.048871, 0.06, 0.078799, 0.10093, 0.14385, 0.22306, 0.36332, 0.59718", \
            "0.06313, 0.073653, 0.089347, 0.11475, 0.13741, 0.17108, 0.2389, 0.36631, 0.59742", \
            "0.098029, 0.11373, 0.13684, 0.17329, 0.20514, 0.24666, 0.30339, 0.40731, 0.6101", \
            "0.15454, 0.17826, 0.21304, 0.26695, 0.31308, 0.37262, 0.45042, 0.55245, 0.71173", \
            "0.24835, 0.28413, 0.3367, 0.41773, 0.4861, 0.5731, 0.68504, 0.82827, 1.0142");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01062, 0.01073, 0.01085, 0.01096, 0.011, 0.01103, 0.011, 0.01085, 0.01045", \
            "0.0103, 0.01038, 0.01049, 0.01064, 0.01072, 0.01079, 0.0108, 0.01067, 0.01029", \
            "0.0102, 0.01026, 0.01035, 0.01048, 0.01058, 0.01066, 0.01069, 0.01059, 0.01023", \
            "0.01016, 0.01019, 0.01025, 0.01034, 0.01042, 0.01051, 0.01056, 0.01049, 0.01016", \
            "0.01059, 0.0105, 0.01044, 0.01041, 0.01042, 0.01045, 0.01049, 0.01043, 0.01013", \
            "0.01279, 0.0124, 0.01195, 0.01149, 0.01124, 0.01103, 0.01086, 0.01068, 0.01032", \
            "0.01897, 0.0182, 0.01711, 0.01569, 0.01476, 0.01385, 0.01301, 0.01226, 0.01149", \
            "0.03234, 0.03121, 0.02948, 0.02684, 0.02481, 0.02259, 0.0203, 0.01808, 0.01599");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002592, 0.002627, 0.002661, 0.002693, 0.002712, 0.002731, 0.00275, 0.002771, 0.002791", \
            "0.002547, 0.002594, 0.002655, 0.002721, 0.002757, 0.002789, 0.002818, 0.002844, 0.002869", \
            "0.002645, 0.002658, 0.002695, 0.002751, 0.002787, 0.002821, 0.002851, 0.002879, 0.002904", \
            "0.003052, 0.00298, 0.002921, 0.002896, 0.002897, 0.002908, 0.002921, 0.002937, 0.002954", \
            "0.004241, 0.004019, 0.003747, 0.003469, 0.003331, 0.003227, 0.003159, 0.003108, 0.003078", \
            "0.007154, 0.006726, 0.006109, 0.005303, 0.004798, 0.004349, 0.003983, 0.003706, 0.003498", \
            "0.0136, 0.01294, 0.01189, 0.01027, 0.009057, 0.007813, 0.00666, 0.005691, 0.004932", \
            "0.02713, 0.02624, 0.02473, 0.02213, 0.0199, 0.01728, 0.01448, 0.01183, 0.009541");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.047912, 0.065094, 0.098659, 0.17248, 0.25792, 0.39894, 0.63485, 1.0279, 1.6828", \
            "0.058515, 0.0755, 0.10898, 0.18301, 0.26869, 0.40995, 0.64605, 1.0392, 1.6943", \
            "0.06624, 0.085418, 0.11887, 0.19281, 0.27853, 0.41989, 0.65612, 1.0494, 1.7045", \
            "0.076258, 0.099462, 0.13821, 0.21267, 0.29824, 0.43961, 0.67593, 1.0693, 1.7246", \
            "0.091032, 0.12015, 0.16746, 0.25281, 0.33924, 0.4803, 0.71647, 1.1098, 1.765", \
            "0.11615, 0.15272, 0.21168, 0.31606, 0.4174, 0.56471, 0.8, 1.1925, 1.8471", \
            "0.15571, 0.20301, 0.27843, 0.40961, 0.53479, 0.71219, 0.96992, 1.3626, 2.0151", \
            "0.21496, 0.27714, 0.37596, 0.54578, 0.70511, 0.92729, 1.2429, 1.6939, 2.3592");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035589, 0.058593, 0.10453, 0.20701, 0.32626, 0.52345, 0.85363, 1.4039, 2.321", \
            "0.03722, 0.058866, 0.10455, 0.20702, 0.32627, 0.52347, 0.85364, 1.4039, 2.3211", \
            "0.043764, 0.063305, 0.1058, 0.20707, 0.3263, 0.52349, 0.85366, 1.4039, 2.3211", \
            "0.055626, 0.076684, 0.11491, 0.20951, 0.32631, 0.52351, 0.85367, 1.404, 2.3211", \
            "0.07594, 0.098703, 0.14046, 0.2269, 0.33514, 0.52477, 0.85379, 1.404, 2.3211", \
            "0.10858, 0.13496, 0.18231, 0.2762, 0.37642, 0.54978, 0.86072, 1.4041, 2.3213", \
            "0.15957, 0.19224, 0.24899, 0.35756, 0.47023, 0.64151, 0.92355, 1.4298, 2.3228", \
            "0.24385, 0.28542, 0.35692, 0.48829, 0.61974, 0.81566, 1.1131, 1.5791, 2.4014");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0191, 0.023764, 0.032612, 0.051753, 0.073779, 0.11005, 0.17067, 0.2716, 0.43974", \
            "0.032344, 0.039059, 0.049146, 0.068353, 0.090425, 0.12673, 0.18737, 0.28832, 0.45647", \
            "0.040797, 0.049852, 0.063441, 0.085062, 0.10716, 0.14347, 0.20411, 0.30505, 0.47321", \
            "0.052336, 0.064893, 0.084023, 0.11429, 0.1403, 0.1768, 0.23741, 0.33836, 0.50649", \
            "0.067, 0.084636, 0.1119, 0.15568, 0.19332, 0.24139, 0.30458, 0.40539, 0.57342", \
            "0.083673, 0.10842, 0.14719, 0.21052, 0.26572, 0.33634, 0.42634, 0.54006, 0.70797", \
            "0.099275, 0.13368, 0.18824, 0.2788, 0.35884, 0.46243, 0.59562, 0.76358, 0.97353", \
            "0.10672, 0.15399, 0.22977, 0.35735, 0.47174, 0.62161, 0.81662, 1.0651, 1.3774");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011152, 0.016846, 0.028578, 0.054721, 0.085156, 0.13548, 0.21972, 0.36009, 0.59401", \
            "0.018816, 0.0232, 0.032029, 0.055273, 0.08519, 0.13549, 0.21974, 0.36011, 0.59402", \
            "0.026208, 0.031839, 0.040544, 0.060075, 0.086817, 0.13559, 0.21975, 0.36012, 0.59404", \
            "0.038675, 0.046352, 0.057917, 0.07696, 0.098668, 0.14122, 0.22009, 0.3602, 0.59409", \
            "0.059242, 0.07039, 0.086735, 0.11272, 0.13566, 0.16911, 0.23606, 0.3634, 0.59429", \
            "0.092644, 0.10942, 0.13355, 0.17083, 0.2029, 0.24469, 0.30166, 0.40464, 0.6073", \
            "0.14697, 0.17252, 0.20905, 0.26432, 0.31092, 0.37072, 0.44863, 0.55069, 0.70967", \
            "0.23737, 0.27604, 0.33164, 0.41545, 0.48493, 0.57238, 0.6843, 0.82752, 1.0127");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007881, 0.007997, 0.008119, 0.008224, 0.00827, 0.008295, 0.00827, 0.008117, 0.007715", \
            "0.007699, 0.007778, 0.007889, 0.008034, 0.00812, 0.008186, 0.008195, 0.008072, 0.007691", \
            "0.007652, 0.007708, 0.007792, 0.007922, 0.008015, 0.008098, 0.00813, 0.008029, 0.007668", \
            "0.007759, 0.007758, 0.007781, 0.007849, 0.007917, 0.007996, 0.008043, 0.007968, 0.007636", \
            "0.008548, 0.008383, 0.008226, 0.008098, 0.008054, 0.008043, 0.008042, 0.007956, 0.00764", \
            "0.0111, 0.01065, 0.0101, 0.009491, 0.009131, 0.008816, 0.008557, 0.008299, 0.00789", \
            "0.01696, 0.01619, 0.01514, 0.01374, 0.01277, 0.01179, 0.01085, 0.009989, 0.009126", \
            "0.02927, 0.02815, 0.02646, 0.02398, 0.02211, 0.02004, 0.01784, 0.01563, 0.0135");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002034, 0.002128, 0.002211, 0.002274, 0.002302, 0.002323, 0.002341, 0.002356, 0.002369", \
            "0.001985, 0.002086, 0.002213, 0.00234, 0.002403, 0.002452, 0.002489, 0.002517, 0.002538", \
            "0.002081, 0.002128, 0.002221, 0.002347, 0.002418, 0.002477, 0.002522, 0.002556, 0.002582", \
            "0.002498, 0.002435, 0.002408, 0.002444, 0.002488, 0.002534, 0.002572, 0.002602, 0.002626", \
            "0.003684, 0.003455, 0.00319, 0.002952, 0.002855, 0.002795, 0.002767, 0.002743, 0.002729", \
            "0.006486, 0.006057, 0.005449, 0.004677, 0.004213, 0.003818, 0.003508, 0.003279, 0.003106", \
            "0.01253, 0.01189, 0.01089, 0.009353, 0.008216, 0.007062, 0.006009, 0.005133, 0.004449", \
            "0.02508, 0.02423, 0.0228, 0.02038, 0.01832, 0.01591, 0.01334, 0.0109, 0.008808");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035244, 0.052761, 0.086742, 0.16094, 0.24654, 0.38768, 0.62366, 1.0168, 1.6717", \
            "0.047019, 0.06354, 0.096926, 0.1711, 0.25695, 0.39836, 0.6346, 1.0279, 1.683", \
            "0.055758, 0.075858, 0.10888, 0.18246, 0.26814, 0.40954, 0.64585, 1.0392, 1.6944", \
            "0.06866, 0.093724, 0.13343, 0.20663, 0.29161, 0.43261, 0.66873, 1.0621, 1.7173", \
            "0.087953, 0.11928, 0.16986, 0.25685, 0.34135, 0.48107, 0.71623, 1.1089, 1.7638", \
            "0.11709, 0.15671, 0.22061, 0.33279, 0.43774, 0.58255, 0.81526, 1.2057, 1.8591", \
            "0.16146, 0.2125, 0.29398, 0.4366, 0.57241, 0.76043, 1.0198, 1.4064, 2.0551", \
            "0.23085, 0.29729, 0.40287, 0.58554, 0.75843, 1.0004, 1.34, 1.8056, 2.4608");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035322, 0.058549, 0.10453, 0.20701, 0.32626, 0.52345, 0.85363, 1.4039, 2.321", \
            "0.039733, 0.059757, 0.10446, 0.20702, 0.32627, 0.52347, 0.85364, 1.4039, 2.3211", \
            "0.048918, 0.066473, 0.10666, 0.20706, 0.32629, 0.52349, 0.85366, 1.4039, 2.3211", \
            "0.058765, 0.08239, 0.11931, 0.21009, 0.32627, 0.5235, 0.85369, 1.404, 2.3211", \
            "0.076311, 0.10406, 0.14991, 0.23354, 0.33742, 0.52442, 0.85379, 1.404, 2.3211", \
            "0.1063, 0.13954, 0.19499, 0.29494, 0.39191, 0.55739, 0.86106, 1.4043, 2.3212", \
            "0.15682, 0.19833, 0.2659, 0.38859, 0.50808, 0.67668, 0.94573, 1.4351, 2.3214", \
            "0.24382, 0.29686, 0.38214, 0.53295, 0.68011, 0.89086, 1.191, 1.6358, 2.4241");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016779, 0.021337, 0.03005, 0.049042, 0.070979, 0.10718, 0.16773, 0.26861, 0.43672", \
            "0.027533, 0.035399, 0.046484, 0.065675, 0.087663, 0.12392, 0.18451, 0.28541, 0.45354", \
            "0.033824, 0.044499, 0.059596, 0.082357, 0.10438, 0.14065, 0.20124, 0.30216, 0.47029", \
            "0.041897, 0.056791, 0.07813, 0.11038, 0.1373, 0.17392, 0.23453, 0.33546, 0.50356", \
            "0.051088, 0.07215, 0.1027, 0.1495, 0.18865, 0.23789, 0.30164, 0.40243, 0.57047", \
            "0.059034, 0.088807, 0.13256, 0.20056, 0.25815, 0.33077, 0.42221, 0.53703, 0.705", \
            "0.060194, 0.10186, 0.16396, 0.26201, 0.34608, 0.45308, 0.58894, 0.75871, 0.97013", \
            "0.042638, 0.10011, 0.18708, 0.32667, 0.44808, 0.6042, 0.80441, 1.0568, 1.3716");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.008564, 0.013796, 0.02541, 0.051523, 0.081927, 0.13221, 0.2164, 0.35672, 0.59059", \
            "0.016733, 0.021465, 0.02959, 0.052268, 0.081948, 0.13222, 0.21643, 0.35673, 0.5906", \
            "0.023654, 0.029672, 0.038823, 0.057499, 0.083834, 0.13226, 0.21642, 0.35675, 0.59062", \
            "0.035378, 0.043662, 0.055752, 0.075219, 0.096234, 0.13817, 0.21683, 0.35678, 0.59069", \
            "0.055067, 0.067027, 0.084009, 0.11057, 0.13369, 0.16682, 0.23334, 0.36013, 0.59082", \
            "0.087622, 0.10553, 0.13047, 0.16827, 0.20077, 0.24269, 0.29959, 0.40222, 0.60433", \
            "0.1416, 0.16857, 0.20627, 0.26216, 0.30881, 0.36869, 0.4464, 0.54862, 0.70734", \
            "0.23346, 0.27316, 0.33009, 0.41502, 0.48474, 0.57185, 0.68325, 0.82637, 1.0113");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007279, 0.007453, 0.007644, 0.00781, 0.007882, 0.007926, 0.007915, 0.007772, 0.007378", \
            "0.007261, 0.007305, 0.00741, 0.007585, 0.007699, 0.007793, 0.007826, 0.00772, 0.007354", \
            "0.007468, 0.007434, 0.00744, 0.00753, 0.007623, 0.007719, 0.007769, 0.007684, 0.007337", \
            "0.008017, 0.007881, 0.007747, 0.00766, 0.007661, 0.007701, 0.007733, 0.007656, 0.007328", \
            "0.009312, 0.009033, 0.008702, 0.00833, 0.00813, 0.007985, 0.00789, 0.007744, 0.007395", \
            "0.0122, 0.0117, 0.01107, 0.01028, 0.009741, 0.00922, 0.008758, 0.008335, 0.007807", \
            "0.01839, 0.01758, 0.01649, 0.01503, 0.01398, 0.01283, 0.01166, 0.01053, 0.009416", \
            "0.03124, 0.03008, 0.02836, 0.02586, 0.02397, 0.02184, 0.01949, 0.01703, 0.01454");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0007667, -0.0005268, -0.000322, -0.00018, -0.0001256, -8.989e-5, -6.695e-5, -5.256e-5, -4.349e-5", \
            "-0.0008977, -0.0007323, -0.0005092, -0.0002859, -0.0001797, -0.0001025, -4.964e-5, -1.534e-5, 6.521e-6", \
            "-0.0007938, -0.0007232, -0.0005659, -0.000351, -0.0002304, -0.0001359, -6.693e-5, -2.073e-5, 9.131e-6", \
            "-0.0003396, -0.0004284, -0.0004356, -0.0003317, -0.0002375, -0.0001459, -7.432e-5, -2.292e-5, 1.155e-5", \
            "0.0009212, 0.0006101, 0.0003026, 9.076e-5, 3.864e-5, 3.038e-5, 4.843e-5, 5.903e-5, 6.689e-5", \
            "0.003844, 0.003273, 0.002535, 0.001712, 0.001276, 0.0009342, 0.0006865, 0.0005127, 0.0003803", \
            "0.0101, 0.009244, 0.007995, 0.006255, 0.005076, 0.003967, 0.003002, 0.00222, 0.001614", \
            "0.02305, 0.02188, 0.02007, 0.01721, 0.01492, 0.01241, 0.009907, 0.007646, 0.005723");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00388351;
      rise_capacitance : 0.00387086;
      fall_capacitance : 0.00388351;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002385, -0.002593, -0.00264, -0.002681, -0.002714, -0.00274, -0.002762");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002405, 0.002597, 0.002644, 0.002683, 0.002716, 0.002743, 0.002765");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00389742;
      rise_capacitance : 0.00388655;
      fall_capacitance : 0.00389742;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002437, -0.00267, -0.002711, -0.002742, -0.002767, -0.002786, -0.002802");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002707, 0.002728, 0.002744, 0.002763, 0.00278, 0.002796, 0.00281");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00402567;
      rise_capacitance : 0.00402553;
      fall_capacitance : 0.00402567;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0005459, -0.0005459, -0.0005459, -0.0005459, -0.0005458, -0.0005458, -0.0005456");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0005466, 0.0005466, 0.0005466, 0.0005466, 0.0005467, 0.0005468, 0.0005469");
        }
      }
    }
  }
}
