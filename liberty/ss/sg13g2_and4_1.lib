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
  cell (sg13g2_and4_1) {
    area : 14.5152;
    cell_leakage_power : 589.317;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 504.624;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!X";
      value : 504.412;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!X";
      value : 503.177;
    }
    leakage_power () {
      when : "!A&!B&C&D&!X";
      value : 510.755;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!X";
      value : 502.756;
    }
    leakage_power () {
      when : "!A&B&!C&D&!X";
      value : 509.038;
    }
    leakage_power () {
      when : "!A&B&C&!D&!X";
      value : 507.395;
    }
    leakage_power () {
      when : "!A&B&C&D&!X";
      value : 583.823;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!X";
      value : 504.975;
    }
    leakage_power () {
      when : "A&!B&!C&D&!X";
      value : 510.902;
    }
    leakage_power () {
      when : "A&!B&C&!D&!X";
      value : 509.203;
    }
    leakage_power () {
      when : "A&!B&C&D&!X";
      value : 573.87;
    }
    leakage_power () {
      when : "A&B&!C&!D&!X";
      value : 511.539;
    }
    leakage_power () {
      when : "A&B&!C&D&!X";
      value : 572.61;
    }
    leakage_power () {
      when : "A&B&C&!D&!X";
      value : 572.266;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 1547.73;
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
      function : "A&B&C&D";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.18382, 0.21064, 0.2495, 0.3179, 0.38906, 0.50226, 0.68945, 1.0004, 1.5182", \
            "0.19377, 0.22057, 0.25941, 0.32777, 0.39893, 0.51214, 0.69934, 1.0103, 1.5281", \
            "0.20574, 0.23254, 0.27135, 0.33965, 0.41081, 0.52403, 0.71123, 1.0222, 1.54", \
            "0.23186, 0.25861, 0.29735, 0.36558, 0.43672, 0.54998, 0.73723, 1.0483, 1.5661", \
            "0.28616, 0.31303, 0.35182, 0.42014, 0.49125, 0.60459, 0.79189, 1.1029, 1.6208", \
            "0.36984, 0.39968, 0.44053, 0.51092, 0.58345, 0.69698, 0.88442, 1.1956, 1.7134", \
            "0.48354, 0.51998, 0.56667, 0.63986, 0.71279, 0.82739, 1.0168, 1.3289, 1.8459", \
            "0.63625, 0.68149, 0.73978, 0.82331, 0.899, 1.0139, 1.2019, 1.5142, 2.0348");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048652, 0.068369, 0.10332, 0.17949, 0.27058, 0.42552, 0.68978, 1.1336, 1.8746", \
            "0.048653, 0.068384, 0.10334, 0.17953, 0.2706, 0.42554, 0.6898, 1.1336, 1.8747", \
            "0.048656, 0.068378, 0.10337, 0.1796, 0.27067, 0.42556, 0.68982, 1.1336, 1.8747", \
            "0.048627, 0.068395, 0.10343, 0.17963, 0.27069, 0.4256, 0.68985, 1.1337, 1.8747", \
            "0.050853, 0.069879, 0.10433, 0.18009, 0.27097, 0.42575, 0.69, 1.1337, 1.8747", \
            "0.062594, 0.079945, 0.1122, 0.18637, 0.27546, 0.4283, 0.69055, 1.1339, 1.8749", \
            "0.082886, 0.10115, 0.12946, 0.1963, 0.28268, 0.43498, 0.69645, 1.1379, 1.8759", \
            "0.11189, 0.13434, 0.1641, 0.22212, 0.29933, 0.44311, 0.70097, 1.1431, 1.882");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.093724, 0.11047, 0.13659, 0.18788, 0.24561, 0.34046, 0.49895, 0.7629, 1.2027", \
            "0.11093, 0.12759, 0.1537, 0.20504, 0.26281, 0.35767, 0.51616, 0.78011, 1.2199", \
            "0.12834, 0.1449, 0.17101, 0.22241, 0.28023, 0.37514, 0.53365, 0.79762, 1.2374", \
            "0.16211, 0.17871, 0.20488, 0.25641, 0.31429, 0.40928, 0.56787, 0.83187, 1.2717", \
            "0.21517, 0.23395, 0.2617, 0.31406, 0.3719, 0.46695, 0.62583, 0.88981, 1.3296", \
            "0.28678, 0.30964, 0.34083, 0.3954, 0.45409, 0.54956, 0.7082, 0.97235, 1.4122", \
            "0.37668, 0.40609, 0.44402, 0.50364, 0.5634, 0.65873, 0.81779, 1.0825, 1.5224", \
            "0.4824, 0.52069, 0.56967, 0.64064, 0.70472, 0.8015, 0.96012, 1.2241, 1.6644");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025187, 0.039305, 0.066959, 0.13053, 0.20633, 0.33289, 0.54544, 0.89986, 1.4906", \
            "0.025219, 0.039369, 0.067028, 0.13057, 0.20634, 0.3329, 0.54545, 0.89987, 1.4906", \
            "0.025309, 0.039474, 0.067087, 0.13057, 0.20637, 0.33293, 0.54547, 0.89988, 1.4906", \
            "0.026426, 0.040166, 0.067441, 0.13071, 0.20642, 0.33295, 0.54548, 0.89991, 1.4906", \
            "0.033583, 0.046359, 0.071822, 0.13261, 0.2071, 0.33307, 0.54558, 0.90001, 1.4907", \
            "0.046175, 0.058593, 0.08183, 0.1391, 0.21169, 0.33556, 0.54678, 0.90039, 1.4908", \
            "0.066021, 0.079751, 0.10138, 0.15233, 0.21994, 0.34059, 0.55042, 0.90295, 1.4926", \
            "0.095329, 0.11266, 0.13578, 0.18109, 0.24071, 0.35299, 0.55664, 0.90731, 1.4963");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005209, 0.005263, 0.005361, 0.005491, 0.005561, 0.005612, 0.005648, 0.005673, 0.005693", \
            "0.005078, 0.005132, 0.005229, 0.005357, 0.005427, 0.00548, 0.005516, 0.005542, 0.005561", \
            "0.005012, 0.005065, 0.005158, 0.005281, 0.00535, 0.005405, 0.005444, 0.005471, 0.005492", \
            "0.004961, 0.00501, 0.005092, 0.005203, 0.005272, 0.005332, 0.005377, 0.00541, 0.005435", \
            "0.004997, 0.005022, 0.005082, 0.005177, 0.005245, 0.00531, 0.005367, 0.00541, 0.005442", \
            "0.005234, 0.005221, 0.005249, 0.005319, 0.005378, 0.005442, 0.005504, 0.00556, 0.005603", \
            "0.005875, 0.005804, 0.005788, 0.005819, 0.00586, 0.005916, 0.005976, 0.006035, 0.00609", \
            "0.007362, 0.007195, 0.007111, 0.007085, 0.007099, 0.007132, 0.007182, 0.007237, 0.007295");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005744, 0.005915, 0.006063, 0.006151, 0.00618, 0.006197, 0.006208, 0.006214, 0.00622", \
            "0.005643, 0.005798, 0.005946, 0.006047, 0.006081, 0.0061, 0.006111, 0.006118, 0.006124", \
            "0.005561, 0.005697, 0.005838, 0.005953, 0.005998, 0.006025, 0.006041, 0.006051, 0.006058", \
            "0.005464, 0.005572, 0.005702, 0.005832, 0.005893, 0.005934, 0.005961, 0.005978, 0.005989", \
            "0.005445, 0.005518, 0.005624, 0.005753, 0.005826, 0.005883, 0.005928, 0.005955, 0.005972", \
            "0.005629, 0.005656, 0.005725, 0.005835, 0.00591, 0.005979, 0.006037, 0.006081, 0.006111", \
            "0.006228, 0.006194, 0.006212, 0.006284, 0.006348, 0.006416, 0.006481, 0.006536, 0.006582", \
            "0.007693, 0.007564, 0.007508, 0.007517, 0.007554, 0.007608, 0.00767, 0.007728, 0.007781");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.20988, 0.23668, 0.27554, 0.34394, 0.41511, 0.52832, 0.71552, 1.0265, 1.5443", \
            "0.22228, 0.24908, 0.28792, 0.35629, 0.42746, 0.54068, 0.72788, 1.0389, 1.5567", \
            "0.23528, 0.26208, 0.30092, 0.36925, 0.44042, 0.55364, 0.74084, 1.0518, 1.5696", \
            "0.26122, 0.288, 0.32679, 0.39507, 0.46623, 0.57947, 0.7667, 1.0777, 1.5955", \
            "0.31327, 0.3401, 0.3789, 0.44725, 0.51837, 0.63168, 0.81901, 1.13, 1.6479", \
            "0.3977, 0.42739, 0.46874, 0.53947, 0.61162, 0.72507, 0.91251, 1.2237, 1.7413", \
            "0.51569, 0.55127, 0.5983, 0.67309, 0.74682, 0.86171, 1.0508, 1.3625, 1.8799", \
            "0.6765, 0.72086, 0.77914, 0.86471, 0.94237, 1.0587, 1.2471, 1.5593, 2.0793");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048655, 0.068372, 0.10333, 0.17949, 0.27058, 0.42552, 0.68978, 1.1336, 1.8746", \
            "0.048657, 0.068382, 0.10336, 0.17952, 0.2706, 0.42553, 0.6898, 1.1336, 1.8747", \
            "0.048653, 0.068379, 0.10336, 0.17958, 0.27067, 0.42555, 0.68981, 1.1336, 1.8747", \
            "0.04866, 0.068403, 0.1034, 0.1796, 0.27071, 0.42559, 0.68982, 1.1337, 1.8747", \
            "0.049808, 0.069188, 0.10393, 0.17988, 0.27084, 0.42565, 0.68999, 1.1337, 1.8747", \
            "0.058764, 0.077788, 0.11137, 0.18533, 0.27441, 0.42738, 0.69025, 1.134, 1.8748", \
            "0.076483, 0.096196, 0.12749, 0.19655, 0.28289, 0.43435, 0.69527, 1.1367, 1.8758", \
            "0.10375, 0.12739, 0.16, 0.22234, 0.30087, 0.44407, 0.7007, 1.1415, 1.8806");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10296, 0.12003, 0.14659, 0.19842, 0.25646, 0.35159, 0.51032, 0.77449, 1.2145", \
            "0.12027, 0.13729, 0.16384, 0.21569, 0.27376, 0.36889, 0.52762, 0.7918, 1.2318", \
            "0.13772, 0.15466, 0.18119, 0.23307, 0.29118, 0.38634, 0.5451, 0.80929, 1.2493", \
            "0.17221, 0.18909, 0.21563, 0.26761, 0.32578, 0.42102, 0.57982, 0.84405, 1.2841", \
            "0.23044, 0.24892, 0.27656, 0.32901, 0.38719, 0.48251, 0.64164, 0.90591, 1.346", \
            "0.31086, 0.33306, 0.36377, 0.41823, 0.47705, 0.57261, 0.73166, 0.99625, 1.4364", \
            "0.41391, 0.44225, 0.47906, 0.53796, 0.59772, 0.69328, 0.85262, 1.1174, 1.5579", \
            "0.53741, 0.57417, 0.6211, 0.68992, 0.75323, 0.8499, 1.0088, 1.2732, 1.714");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0262, 0.040353, 0.067997, 0.13148, 0.20718, 0.33365, 0.54613, 0.9005, 1.4912", \
            "0.026215, 0.0404, 0.068054, 0.1315, 0.20719, 0.33366, 0.54614, 0.90051, 1.4912", \
            "0.026259, 0.040477, 0.068101, 0.13153, 0.20721, 0.33367, 0.54615, 0.90053, 1.4912", \
            "0.026721, 0.04083, 0.0683, 0.13159, 0.20725, 0.33379, 0.54617, 0.90053, 1.4912", \
            "0.032574, 0.045596, 0.07138, 0.13287, 0.20772, 0.33386, 0.54642, 0.90067, 1.4913", \
            "0.044127, 0.05666, 0.080444, 0.13854, 0.2115, 0.33586, 0.54726, 0.90108, 1.4917", \
            "0.062743, 0.076197, 0.098136, 0.15037, 0.21902, 0.34041, 0.55034, 0.90345, 1.493", \
            "0.089993, 0.10655, 0.12928, 0.17565, 0.23694, 0.35112, 0.55599, 0.90748, 1.4965");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005327, 0.005381, 0.005478, 0.005609, 0.005681, 0.005734, 0.005769, 0.005794, 0.005812", \
            "0.005237, 0.00529, 0.005387, 0.005516, 0.005588, 0.005642, 0.005679, 0.005704, 0.005721", \
            "0.005184, 0.005237, 0.005332, 0.005459, 0.00553, 0.005585, 0.005622, 0.005648, 0.005668", \
            "0.005126, 0.005176, 0.005265, 0.005384, 0.005455, 0.005512, 0.005554, 0.005583, 0.005605", \
            "0.00509, 0.005125, 0.005196, 0.005303, 0.005374, 0.005437, 0.005487, 0.005524, 0.005551", \
            "0.005146, 0.00515, 0.005192, 0.005276, 0.005341, 0.005407, 0.005468, 0.005517, 0.005556", \
            "0.005493, 0.005443, 0.005442, 0.005487, 0.005537, 0.005597, 0.00566, 0.005718, 0.00577", \
            "0.006615, 0.006478, 0.006414, 0.006403, 0.006424, 0.006464, 0.006517, 0.006574, 0.006632");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007405, 0.007561, 0.007714, 0.007827, 0.007875, 0.007913, 0.007944, 0.007972, 0.008", \
            "0.00732, 0.007468, 0.00762, 0.007741, 0.007792, 0.007831, 0.007863, 0.00789, 0.007918", \
            "0.00725, 0.007383, 0.007526, 0.007655, 0.007714, 0.007759, 0.007795, 0.007825, 0.007853", \
            "0.007155, 0.007263, 0.007395, 0.007534, 0.007606, 0.007665, 0.00771, 0.007747, 0.007779", \
            "0.007124, 0.007198, 0.007307, 0.007444, 0.007528, 0.0076, 0.007662, 0.007709, 0.007749", \
            "0.007285, 0.007314, 0.007387, 0.007505, 0.007589, 0.007672, 0.007747, 0.007811, 0.007861", \
            "0.007844, 0.007815, 0.007838, 0.007916, 0.007988, 0.008069, 0.008151, 0.008226, 0.008291", \
            "0.009223, 0.009107, 0.009057, 0.009072, 0.009115, 0.009179, 0.009254, 0.009332, 0.009405");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22528, 0.25208, 0.29094, 0.35935, 0.43054, 0.54376, 0.73095, 1.0419, 1.5597", \
            "0.23917, 0.26597, 0.30481, 0.37319, 0.44438, 0.5576, 0.7448, 1.0558, 1.5736", \
            "0.25284, 0.27964, 0.31849, 0.38683, 0.45803, 0.57125, 0.75845, 1.0694, 1.5872", \
            "0.27864, 0.30544, 0.34425, 0.41257, 0.48372, 0.59702, 0.78421, 1.0952, 1.613", \
            "0.32762, 0.3544, 0.39319, 0.46154, 0.53267, 0.64597, 0.83338, 1.1444, 1.6622", \
            "0.40814, 0.43734, 0.47845, 0.54894, 0.62087, 0.73424, 0.92177, 1.2328, 1.7505", \
            "0.52305, 0.55732, 0.60374, 0.67883, 0.75289, 0.8678, 1.0566, 1.3681, 1.8856", \
            "0.673, 0.71617, 0.77375, 0.86016, 0.93904, 1.0564, 1.2452, 1.5573, 2.0767");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048654, 0.068373, 0.10332, 0.17949, 0.27058, 0.42551, 0.68978, 1.1336, 1.8746", \
            "0.048656, 0.068383, 0.10335, 0.17951, 0.27061, 0.42553, 0.6898, 1.1336, 1.8747", \
            "0.048655, 0.068381, 0.10336, 0.17954, 0.27066, 0.42555, 0.68982, 1.1336, 1.8747", \
            "0.048656, 0.068393, 0.10338, 0.17961, 0.27066, 0.42564, 0.68983, 1.1336, 1.8747", \
            "0.049177, 0.068782, 0.10367, 0.17973, 0.27074, 0.42569, 0.68986, 1.1337, 1.8747", \
            "0.056131, 0.075762, 0.10997, 0.18418, 0.27361, 0.42684, 0.69028, 1.1337, 1.8749", \
            "0.070718, 0.091246, 0.1245, 0.19554, 0.28236, 0.43344, 0.69434, 1.136, 1.8757", \
            "0.097374, 0.12154, 0.15611, 0.2219, 0.30172, 0.44513, 0.70077, 1.1404, 1.8794");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10957, 0.1271, 0.15426, 0.20684, 0.26535, 0.36088, 0.51997, 0.78446, 1.2247", \
            "0.1268, 0.1443, 0.17145, 0.22403, 0.28255, 0.37809, 0.53718, 0.80166, 1.2419", \
            "0.1443, 0.16173, 0.18884, 0.24144, 0.29999, 0.39555, 0.55466, 0.81915, 1.2594", \
            "0.17926, 0.19654, 0.22359, 0.27623, 0.33481, 0.43045, 0.5896, 0.85412, 1.2944", \
            "0.2412, 0.25968, 0.28741, 0.34022, 0.39878, 0.49449, 0.65394, 0.91846, 1.3588", \
            "0.32858, 0.35052, 0.38111, 0.43573, 0.49481, 0.59058, 0.74997, 1.0149, 1.4554", \
            "0.44253, 0.47031, 0.50657, 0.56522, 0.62515, 0.72105, 0.8807, 1.1458, 1.5867", \
            "0.58185, 0.61778, 0.66365, 0.73141, 0.79445, 0.89128, 1.0506, 1.3155, 1.7566");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027403, 0.041682, 0.069436, 0.13294, 0.20856, 0.33487, 0.54718, 0.90141, 1.492", \
            "0.027401, 0.041708, 0.069461, 0.13298, 0.20857, 0.33488, 0.54719, 0.90142, 1.492", \
            "0.027403, 0.041755, 0.069507, 0.13303, 0.20862, 0.33491, 0.5472, 0.90143, 1.492", \
            "0.027521, 0.041856, 0.069545, 0.13296, 0.20859, 0.33489, 0.54723, 0.90144, 1.4921", \
            "0.032364, 0.04554, 0.07164, 0.13364, 0.20883, 0.33503, 0.54734, 0.90153, 1.4921", \
            "0.043251, 0.055889, 0.080061, 0.13879, 0.21191, 0.33646, 0.54802, 0.90207, 1.4923", \
            "0.061057, 0.074375, 0.096553, 0.14966, 0.21896, 0.34082, 0.55084, 0.90388, 1.4937", \
            "0.087261, 0.10338, 0.12592, 0.17303, 0.23531, 0.35071, 0.55656, 0.90801, 1.497");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005327, 0.005381, 0.005478, 0.005611, 0.005685, 0.005739, 0.005775, 0.005798, 0.005815", \
            "0.005237, 0.00529, 0.005387, 0.005518, 0.005592, 0.005647, 0.005683, 0.005707, 0.005724", \
            "0.005184, 0.005237, 0.005332, 0.005462, 0.005535, 0.00559, 0.005627, 0.005652, 0.005669", \
            "0.005125, 0.005177, 0.005269, 0.005393, 0.005464, 0.005521, 0.005561, 0.005588, 0.005608", \
            "0.005078, 0.005119, 0.005199, 0.005313, 0.005385, 0.005446, 0.005493, 0.005526, 0.00555", \
            "0.005085, 0.005101, 0.005157, 0.005253, 0.005323, 0.005388, 0.005445, 0.005488, 0.005521", \
            "0.005285, 0.005255, 0.005271, 0.005333, 0.005391, 0.005456, 0.005519, 0.005574, 0.005623", \
            "0.006154, 0.006041, 0.005993, 0.005998, 0.006027, 0.006075, 0.006133, 0.006193, 0.006249");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00851, 0.008658, 0.008816, 0.008952, 0.009019, 0.009077, 0.009131, 0.009182, 0.009234", \
            "0.008422, 0.008565, 0.008723, 0.008862, 0.00893, 0.00899, 0.009044, 0.009096, 0.009147", \
            "0.008362, 0.008493, 0.008643, 0.008786, 0.00886, 0.008924, 0.008982, 0.009036, 0.009087", \
            "0.008279, 0.008388, 0.008525, 0.008676, 0.008762, 0.008837, 0.008903, 0.008963, 0.009018", \
            "0.008249, 0.008326, 0.008439, 0.008588, 0.008683, 0.008772, 0.008853, 0.008923, 0.008986", \
            "0.0084, 0.008433, 0.008512, 0.00864, 0.008735, 0.008832, 0.008926, 0.009012, 0.009085", \
            "0.00894, 0.008916, 0.008945, 0.009033, 0.009114, 0.009208, 0.009307, 0.009402, 0.009491", \
            "0.01029, 0.01018, 0.01014, 0.01016, 0.01022, 0.01029, 0.01038, 0.01048, 0.01057");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.2326, 0.2594, 0.29826, 0.36668, 0.43787, 0.55109, 0.73828, 1.0493, 1.5671", \
            "0.24801, 0.27482, 0.31367, 0.38205, 0.45324, 0.56647, 0.75367, 1.0646, 1.5824", \
            "0.26227, 0.28907, 0.32792, 0.39629, 0.46746, 0.58069, 0.76789, 1.0789, 1.5967", \
            "0.28841, 0.31521, 0.35404, 0.42238, 0.49354, 0.60675, 0.79395, 1.1049, 1.6227", \
            "0.33606, 0.36283, 0.40162, 0.46999, 0.5411, 0.65439, 0.84195, 1.153, 1.6708", \
            "0.41345, 0.4421, 0.48275, 0.55279, 0.6245, 0.73782, 0.92536, 1.2365, 1.7541", \
            "0.52433, 0.55702, 0.60218, 0.67667, 0.75062, 0.8654, 1.0538, 1.3652, 1.8825", \
            "0.6676, 0.70842, 0.76356, 0.84859, 0.92756, 1.0453, 1.2344, 1.5463, 2.065");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04865, 0.068378, 0.10332, 0.17949, 0.27057, 0.42551, 0.68978, 1.1336, 1.8746", \
            "0.048658, 0.068386, 0.10336, 0.17953, 0.27061, 0.42553, 0.68979, 1.1336, 1.8747", \
            "0.048657, 0.068388, 0.10336, 0.17959, 0.27063, 0.42555, 0.68981, 1.1336, 1.8747", \
            "0.048651, 0.068388, 0.10337, 0.17957, 0.27071, 0.42557, 0.68986, 1.1337, 1.8747", \
            "0.048873, 0.068573, 0.10351, 0.17964, 0.27074, 0.4256, 0.68998, 1.1337, 1.8747", \
            "0.054139, 0.073935, 0.10843, 0.18308, 0.27278, 0.42646, 0.69022, 1.134, 1.8749", \
            "0.065201, 0.086043, 0.12055, 0.19338, 0.28097, 0.43228, 0.69339, 1.1353, 1.8755", \
            "0.088783, 0.11265, 0.14837, 0.21757, 0.29964, 0.44427, 0.70019, 1.1394, 1.8781");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11367, 0.13175, 0.15961, 0.21312, 0.27225, 0.36837, 0.52798, 0.7929, 1.2335", \
            "0.13098, 0.14903, 0.17686, 0.23034, 0.28948, 0.38561, 0.54522, 0.81014, 1.2508", \
            "0.14863, 0.1666, 0.19437, 0.24784, 0.30699, 0.40314, 0.56276, 0.82769, 1.2683", \
            "0.1841, 0.20184, 0.22946, 0.28289, 0.34207, 0.43823, 0.5979, 0.86284, 1.3035", \
            "0.2489, 0.2675, 0.29545, 0.34881, 0.40785, 0.50409, 0.66392, 0.92888, 1.3696", \
            "0.34199, 0.36388, 0.39454, 0.4495, 0.50895, 0.60503, 0.76487, 1.0302, 1.471", \
            "0.46512, 0.49264, 0.52868, 0.58739, 0.64759, 0.7439, 0.90399, 1.1693, 1.6106", \
            "0.61835, 0.65382, 0.69909, 0.76635, 0.82939, 0.92655, 1.0863, 1.3517, 1.7932");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028685, 0.043174, 0.071137, 0.13484, 0.21047, 0.33665, 0.54873, 0.90272, 1.4931", \
            "0.028648, 0.043165, 0.071165, 0.13485, 0.21047, 0.33666, 0.54874, 0.90272, 1.4931", \
            "0.028584, 0.043136, 0.071142, 0.13484, 0.21046, 0.33666, 0.54874, 0.90273, 1.4931", \
            "0.028429, 0.043002, 0.070971, 0.13469, 0.21037, 0.33658, 0.54874, 0.90274, 1.4931", \
            "0.032506, 0.045838, 0.072279, 0.1348, 0.21018, 0.33641, 0.54882, 0.90273, 1.4931", \
            "0.04296, 0.055744, 0.080218, 0.13946, 0.2128, 0.33754, 0.54918, 0.90289, 1.4934", \
            "0.060197, 0.07349, 0.095909, 0.14973, 0.21954, 0.34187, 0.55187, 0.90487, 1.4947", \
            "0.085727, 0.10161, 0.12407, 0.17177, 0.23495, 0.35105, 0.55733, 0.90876, 1.4978");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005327, 0.005381, 0.005478, 0.005612, 0.005686, 0.005741, 0.005777, 0.0058, 0.005817", \
            "0.005237, 0.00529, 0.005387, 0.005519, 0.005593, 0.005649, 0.005686, 0.005709, 0.005726", \
            "0.005184, 0.005237, 0.005333, 0.005463, 0.005536, 0.005592, 0.00563, 0.005654, 0.005671", \
            "0.005125, 0.005177, 0.005271, 0.005398, 0.005469, 0.005525, 0.005565, 0.005591, 0.00561", \
            "0.005075, 0.00512, 0.005205, 0.005324, 0.005395, 0.005455, 0.0055, 0.00553, 0.005552", \
            "0.005061, 0.005088, 0.005154, 0.00526, 0.005332, 0.005395, 0.005447, 0.005486, 0.005514", \
            "0.005177, 0.005167, 0.005201, 0.005279, 0.005344, 0.00541, 0.005472, 0.005522, 0.005565", \
            "0.005837, 0.005754, 0.005728, 0.005754, 0.005794, 0.005851, 0.005913, 0.005974, 0.006027");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009488, 0.009633, 0.0098, 0.009958, 0.01004, 0.01012, 0.0102, 0.01028, 0.01036", \
            "0.009412, 0.009553, 0.009718, 0.009878, 0.009964, 0.01005, 0.01012, 0.0102, 0.01028", \
            "0.009367, 0.009499, 0.009656, 0.009817, 0.009908, 0.009993, 0.01007, 0.01015, 0.01023", \
            "0.009304, 0.009416, 0.00956, 0.009727, 0.009828, 0.009922, 0.01001, 0.01009, 0.01018", \
            "0.009288, 0.009368, 0.009488, 0.009651, 0.00976, 0.009867, 0.00997, 0.01006, 0.01015", \
            "0.009441, 0.009478, 0.009564, 0.009704, 0.009812, 0.009926, 0.01004, 0.01015, 0.01025", \
            "0.009975, 0.009956, 0.009991, 0.01009, 0.01018, 0.01029, 0.01041, 0.01052, 0.01064", \
            "0.01132, 0.01122, 0.01118, 0.01121, 0.01127, 0.01136, 0.01147, 0.01158, 0.0117");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00284619;
      rise_capacitance : 0.00284602;
      fall_capacitance : 0.00284619;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001231, -0.001231, -0.00123, -0.00123, -0.00123, -0.001228, -0.001226");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00173, 0.00173, 0.00173, 0.00173, 0.001731, 0.001732, 0.001733");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279369;
      rise_capacitance : 0.00279369;
      fall_capacitance : 0.00272979;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001308, -0.001308, -0.001307, -0.001307, -0.001307, -0.001307, -0.001306");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001314, 0.001314, 0.001314, 0.001314, 0.001314, 0.001315, 0.001316");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00278389;
      rise_capacitance : 0.00278389;
      fall_capacitance : 0.00271069;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001307, -0.001307, -0.001307, -0.001307, -0.001307, -0.001306, -0.001305");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001314, 0.001314, 0.001314, 0.001314, 0.001314, 0.001315, 0.001316");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0027786;
      rise_capacitance : 0.0027786;
      fall_capacitance : 0.00269832;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001307, -0.001307, -0.001307, -0.001307, -0.001307, -0.001306, -0.001305");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001314, 0.001314, 0.001314, 0.001314, 0.001314, 0.001315, 0.001316");
        }
      }
    }
  }
}
