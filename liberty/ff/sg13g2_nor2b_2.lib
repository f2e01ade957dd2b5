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
  cell (sg13g2_nor2b_2) {
    area : 12.7008;
    cell_leakage_power : 304.515;
    leakage_power () {
      when : "!A&!B_N&!Y";
      value : 355.988;
    }
    leakage_power () {
      when : "!A&B_N&Y";
      value : 324.839;
    }
    leakage_power () {
      when : "A&!B_N&!Y";
      value : 318.157;
    }
    leakage_power () {
      when : "A&B_N&!Y";
      value : 219.078;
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
          values ("0.019079, 0.032587, 0.055019, 0.10391, 0.16032, 0.25334, 0.40892, 0.66809, 1.1", \
            "0.027604, 0.045484, 0.067606, 0.11642, 0.17295, 0.26612, 0.42182, 0.68109, 1.113", \
            "0.032585, 0.054892, 0.081236, 0.12959, 0.186, 0.27914, 0.43486, 0.69416, 1.1261", \
            "0.039773, 0.068035, 0.1023, 0.15666, 0.21266, 0.30551, 0.46107, 0.72033, 1.1523", \
            "0.049917, 0.08618, 0.13085, 0.20331, 0.2675, 0.35989, 0.51472, 0.77348, 1.2052", \
            "0.063735, 0.11092, 0.16907, 0.26512, 0.35184, 0.46664, 0.62467, 0.88184, 1.3124", \
            "0.082162, 0.14404, 0.22028, 0.34624, 0.46144, 0.61703, 0.82586, 1.1029, 1.5306", \
            "0.10705, 0.1878, 0.28831, 0.45412, 0.60561, 0.81166, 1.0936, 1.4716, 1.9712");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013258, 0.030881, 0.061626, 0.13001, 0.20959, 0.3412, 0.56158, 0.92888, 1.541", \
            "0.022114, 0.03626, 0.062672, 0.13001, 0.20961, 0.34122, 0.56159, 0.92889, 1.5411", \
            "0.027456, 0.045694, 0.069028, 0.13065, 0.20962, 0.34125, 0.56162, 0.92891, 1.5411", \
            "0.036461, 0.05901, 0.086893, 0.1406, 0.21221, 0.34127, 0.56166, 0.92892, 1.5411", \
            "0.051602, 0.079992, 0.11561, 0.17394, 0.23596, 0.35082, 0.56185, 0.92898, 1.5411", \
            "0.077129, 0.11371, 0.15932, 0.23574, 0.30556, 0.40648, 0.59107, 0.93292, 1.5415", \
            "0.12117, 0.16896, 0.22812, 0.32693, 0.41853, 0.54242, 0.71541, 1.0107, 1.5629", \
            "0.20074, 0.26231, 0.34006, 0.4687, 0.58723, 0.75033, 0.97497, 1.2787, 1.7572");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01337, 0.019639, 0.029055, 0.049481, 0.073053, 0.11194, 0.17698, 0.28535, 0.46593", \
            "0.021048, 0.032732, 0.045264, 0.066006, 0.08964, 0.12859, 0.19368, 0.30208, 0.48268", \
            "0.025618, 0.041164, 0.058048, 0.082678, 0.10633, 0.14528, 0.21039, 0.3188, 0.49941", \
            "0.031677, 0.052869, 0.07639, 0.11094, 0.13943, 0.17858, 0.24367, 0.35207, 0.53268", \
            "0.03905, 0.068382, 0.10148, 0.15093, 0.19197, 0.24328, 0.3108, 0.41908, 0.59959", \
            "0.046844, 0.087417, 0.13402, 0.20482, 0.26445, 0.33954, 0.43405, 0.55382, 0.73418", \
            "0.052857, 0.10845, 0.17353, 0.27405, 0.35982, 0.4694, 0.60871, 0.78298, 1.0022", \
            "0.05254, 0.12745, 0.21723, 0.35825, 0.48037, 0.63769, 0.84067, 1.0978, 1.4202");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0064143, 0.012247, 0.024539, 0.052597, 0.085273, 0.13931, 0.22981, 0.38063, 0.63199", \
            "0.013687, 0.020667, 0.029159, 0.053326, 0.085293, 0.13933, 0.22982, 0.38064, 0.632", \
            "0.019362, 0.028505, 0.038844, 0.058617, 0.086997, 0.13938, 0.22983, 0.38065, 0.63202", \
            "0.028843, 0.041497, 0.055434, 0.076372, 0.098991, 0.14464, 0.23011, 0.38071, 0.63204", \
            "0.044673, 0.062814, 0.082418, 0.11168, 0.13757, 0.1732, 0.24521, 0.38311, 0.63217", \
            "0.071179, 0.097679, 0.12615, 0.16808, 0.20348, 0.24914, 0.31041, 0.42118, 0.64229", \
            "0.1166, 0.15491, 0.19689, 0.25801, 0.30885, 0.37366, 0.45752, 0.56669, 0.74226", \
            "0.19802, 0.25127, 0.31263, 0.40314, 0.47769, 0.57145, 0.69165, 0.84584, 1.0425");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009339, 0.009771, 0.01015, 0.01045, 0.01058, 0.01067, 0.01072, 0.01076, 0.01078", \
            "0.009661, 0.009668, 0.009821, 0.01011, 0.0103, 0.01046, 0.01058, 0.01067, 0.01073", \
            "0.01026, 0.01003, 0.009969, 0.01007, 0.01021, 0.01036, 0.0105, 0.01061, 0.01069", \
            "0.01165, 0.0111, 0.01072, 0.01044, 0.01038, 0.01041, 0.01049, 0.01058, 0.01066", \
            "0.01476, 0.01375, 0.01288, 0.01197, 0.01149, 0.01113, 0.01091, 0.01081, 0.01077", \
            "0.02141, 0.01976, 0.01816, 0.01625, 0.01503, 0.01387, 0.01289, 0.01212, 0.01159", \
            "0.03519, 0.03279, 0.03015, 0.02669, 0.02425, 0.02169, 0.01914, 0.01686, 0.01495", \
            "0.06332, 0.06006, 0.05615, 0.05044, 0.0461, 0.04126, 0.03604, 0.03073, 0.02576");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.00201, -0.001296, -0.0008228, -0.0005126, -0.000399, -0.0003257, -0.0002792, -0.0002501, -0.0002316", \
            "-0.001956, -0.001704, -0.001297, -0.0008461, -0.0006251, -0.0004631, -0.0003517, -0.0002791, -0.0002328", \
            "-0.001454, -0.001533, -0.001348, -0.0009812, -0.0007494, -0.0005578, -0.0004148, -0.0003175, -0.0002537", \
            "-0.0001213, -0.0006566, -0.000891, -0.0008574, -0.000728, -0.0005788, -0.0004434, -0.0003399, -0.0002677", \
            "0.00297, 0.001847, 0.0009559, 0.0002453, 3.353e-7, -0.0001145, -0.0001599, -0.0001654, -0.0001591", \
            "0.009631, 0.007825, 0.00601, 0.004003, 0.0029, 0.002008, 0.001357, 0.0008638, 0.0005239", \
            "0.02345, 0.02088, 0.01795, 0.01399, 0.01134, 0.008808, 0.006564, 0.004747, 0.003297", \
            "0.05161, 0.04823, 0.04403, 0.03764, 0.03264, 0.02718, 0.02172, 0.01671, 0.01242");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.047591, 0.061601, 0.083878, 0.13255, 0.18884, 0.28179, 0.4373, 0.69643, 1.1283", \
            "0.063266, 0.077168, 0.099372, 0.14812, 0.2045, 0.29752, 0.45309, 0.71226, 1.1441", \
            "0.075771, 0.089935, 0.11224, 0.16085, 0.21727, 0.31033, 0.46594, 0.72513, 1.157", \
            "0.093925, 0.10876, 0.13123, 0.17985, 0.23622, 0.3293, 0.48497, 0.74419, 1.1761", \
            "0.11946, 0.13576, 0.15869, 0.20737, 0.26381, 0.35663, 0.5122, 0.77144, 1.2034", \
            "0.15473, 0.17344, 0.19787, 0.24688, 0.3034, 0.3961, 0.55133, 0.81068, 1.2425", \
            "0.20326, 0.22516, 0.25264, 0.30342, 0.35999, 0.45347, 0.60883, 0.86764, 1.2988", \
            "0.2706, 0.2963, 0.32839, 0.38417, 0.44194, 0.53599, 0.69236, 0.9517, 1.3828");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.014283, 0.03149, 0.061768, 0.13002, 0.20959, 0.3412, 0.56158, 0.92888, 1.541", \
            "0.014452, 0.031608, 0.061796, 0.13004, 0.20962, 0.34122, 0.5616, 0.92889, 1.5411", \
            "0.015407, 0.032047, 0.062008, 0.1301, 0.20964, 0.34124, 0.56163, 0.92892, 1.5411", \
            "0.017464, 0.033297, 0.062531, 0.1304, 0.20974, 0.34125, 0.56165, 0.92892, 1.5411", \
            "0.021409, 0.036134, 0.063948, 0.13066, 0.21015, 0.34182, 0.56184, 0.92901, 1.5411", \
            "0.028118, 0.042036, 0.067766, 0.13203, 0.21062, 0.34212, 0.56266, 0.92972, 1.5413", \
            "0.038795, 0.052198, 0.076354, 0.13678, 0.21314, 0.34284, 0.56294, 0.93097, 1.5423", \
            "0.054928, 0.068289, 0.092568, 0.14874, 0.22109, 0.34858, 0.56634, 0.93238, 1.5448");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.042552, 0.049921, 0.060353, 0.081492, 0.10534, 0.14441, 0.2096, 0.31806, 0.49871", \
            "0.057666, 0.06507, 0.075542, 0.096723, 0.12059, 0.15969, 0.22488, 0.33335, 0.514", \
            "0.069852, 0.077624, 0.088397, 0.10961, 0.13344, 0.17252, 0.2377, 0.34616, 0.52682", \
            "0.086799, 0.095214, 0.10648, 0.12822, 0.15216, 0.19117, 0.25624, 0.36463, 0.54524", \
            "0.10923, 0.11887, 0.13104, 0.15327, 0.17783, 0.21734, 0.28237, 0.3906, 0.57102", \
            "0.1373, 0.14888, 0.16295, 0.18685, 0.21151, 0.25104, 0.31576, 0.42383, 0.6043", \
            "0.17018, 0.18441, 0.20172, 0.22925, 0.25558, 0.29603, 0.36275, 0.46972, 0.64891", \
            "0.20493, 0.22246, 0.24439, 0.27887, 0.30934, 0.35305, 0.42211, 0.53548, 0.7145");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.012134, 0.019479, 0.031608, 0.059007, 0.091391, 0.14532, 0.23581, 0.38667, 0.63808", \
            "0.012471, 0.019825, 0.031743, 0.059056, 0.091437, 0.14533, 0.23582, 0.38668, 0.6381", \
            "0.014208, 0.021217, 0.032892, 0.059563, 0.091596, 0.14542, 0.23584, 0.38671, 0.63812", \
            "0.017207, 0.024025, 0.035353, 0.061303, 0.092733, 0.1459, 0.23595, 0.3867, 0.63812", \
            "0.022179, 0.028944, 0.039436, 0.064075, 0.095385, 0.14769, 0.23757, 0.3876, 0.63831", \
            "0.029834, 0.037412, 0.047393, 0.070052, 0.10008, 0.15148, 0.24149, 0.38996, 0.64015", \
            "0.041305, 0.0507, 0.061372, 0.08247, 0.10931, 0.1597, 0.24643, 0.39661, 0.64434", \
            "0.058864, 0.071027, 0.084356, 0.10611, 0.13103, 0.17682, 0.26096, 0.40853, 0.65914");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01032, 0.01068, 0.01093, 0.01112, 0.01118, 0.01122, 0.01125, 0.01126, 0.01127", \
            "0.01022, 0.01049, 0.01073, 0.01096, 0.01107, 0.01115, 0.0112, 0.01123, 0.01126", \
            "0.01015, 0.01039, 0.01062, 0.01086, 0.01099, 0.01109, 0.01116, 0.01121, 0.01124", \
            "0.01011, 0.0103, 0.0105, 0.01075, 0.01089, 0.01101, 0.01111, 0.01118, 0.01123", \
            "0.01014, 0.01025, 0.01041, 0.01062, 0.01078, 0.01093, 0.01104, 0.01114, 0.0112", \
            "0.01041, 0.01033, 0.01039, 0.01054, 0.01067, 0.01082, 0.01095, 0.01106, 0.01115", \
            "0.01131, 0.01077, 0.01061, 0.01059, 0.01065, 0.01076, 0.01087, 0.011, 0.01111", \
            "0.01347, 0.01209, 0.01143, 0.01103, 0.01091, 0.01087, 0.0109, 0.01095, 0.01109");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00521, 0.005463, 0.005625, 0.005743, 0.005797, 0.005842, 0.005882, 0.005919, 0.005954", \
            "0.005056, 0.005294, 0.005501, 0.005679, 0.005763, 0.005829, 0.005884, 0.00593, 0.005971", \
            "0.005064, 0.005249, 0.005459, 0.005658, 0.005759, 0.00584, 0.005905, 0.005958, 0.006004", \
            "0.005172, 0.00526, 0.005428, 0.005648, 0.005763, 0.005854, 0.00593, 0.005991, 0.006042", \
            "0.00548, 0.005401, 0.005467, 0.005639, 0.005779, 0.005912, 0.005989, 0.006053, 0.006108", \
            "0.006173, 0.0058, 0.005672, 0.005711, 0.005803, 0.005951, 0.006039, 0.006109, 0.006169", \
            "0.007603, 0.006746, 0.006248, 0.005993, 0.005964, 0.006008, 0.006129, 0.006173, 0.006363", \
            "0.01034, 0.00885, 0.007678, 0.00681, 0.006499, 0.00634, 0.006319, 0.00634, 0.006396");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00704831;
      rise_capacitance : 0.00704814;
      fall_capacitance : 0.00704831;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001468, -0.001468, -0.001468, -0.001467, -0.001467, -0.001467, -0.001466");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00147, 0.00147, 0.00147, 0.00147, 0.001471, 0.001471, 0.001472");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348143;
      rise_capacitance : 0.00348133;
      fall_capacitance : 0.00348143;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.004327, 0.00429, 0.004727, 0.005914, 0.008752, 0.01505, 0.02839");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009539, 0.009521, 0.009968, 0.01119, 0.01408, 0.02044, 0.03385");
        }
      }
    }
  }
}
