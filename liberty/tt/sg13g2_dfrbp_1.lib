/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; bisection inside ngspice to 1 ps */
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
  lu_table_template (CONSTRAINT_4x4_impulse_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_impulse_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 488.591;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.149;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 448.741;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 577.028;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.178;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 547.469;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 540.262;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 428.087;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 427.652;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 534.849;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 427.112;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 491.082;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 533.487;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17894, 0.18971, 0.20738, 0.24499, 0.28823, 0.35939, 0.47833, 0.67649, 1.0067", \
            "0.19593, 0.2067, 0.22438, 0.26197, 0.30521, 0.37637, 0.49531, 0.69347, 1.0237", \
            "0.21221, 0.22298, 0.24067, 0.27822, 0.32152, 0.39269, 0.51164, 0.70979, 1.04", \
            "0.23895, 0.24973, 0.26741, 0.30509, 0.34845, 0.41965, 0.53861, 0.73676, 1.067", \
            "0.27897, 0.28975, 0.30743, 0.34502, 0.38826, 0.45955, 0.57892, 0.77703, 1.1073", \
            "0.33617, 0.34698, 0.36463, 0.40224, 0.44557, 0.51681, 0.63649, 0.8355, 1.1661", \
            "0.41644, 0.42728, 0.44498, 0.48255, 0.52586, 0.59711, 0.71647, 0.91443, 1.2463", \
            "0.52703, 0.53809, 0.55581, 0.59345, 0.63682, 0.70777, 0.82684, 1.0253, 1.3553");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019239, 0.028479, 0.050122, 0.1025, 0.1645, 0.26733, 0.4398, 0.72746, 1.207", \
            "0.019236, 0.028507, 0.05016, 0.10254, 0.16452, 0.26735, 0.43982, 0.72748, 1.207", \
            "0.019233, 0.028528, 0.050183, 0.10254, 0.16457, 0.26738, 0.43983, 0.72748, 1.207", \
            "0.019247, 0.028501, 0.05017, 0.10255, 0.16459, 0.26743, 0.43986, 0.7275, 1.2071", \
            "0.019276, 0.02852, 0.050156, 0.10254, 0.16455, 0.26747, 0.44005, 0.72748, 1.207", \
            "0.019312, 0.028559, 0.050174, 0.10254, 0.16454, 0.26739, 0.44001, 0.7278, 1.2074", \
            "0.01954, 0.028718, 0.05027, 0.10259, 0.16465, 0.26743, 0.43997, 0.72806, 1.2076", \
            "0.020532, 0.029398, 0.050559, 0.10264, 0.16461, 0.26746, 0.43987, 0.72803, 1.2078");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15889, 0.16838, 0.18351, 0.214, 0.24851, 0.30518, 0.39988, 0.55763, 0.8205", \
            "0.17597, 0.18546, 0.2006, 0.2311, 0.26561, 0.32227, 0.41697, 0.57472, 0.8376", \
            "0.19238, 0.20187, 0.21701, 0.24753, 0.28205, 0.33871, 0.43341, 0.59116, 0.85403", \
            "0.21882, 0.22831, 0.24345, 0.27399, 0.30866, 0.36548, 0.46014, 0.61789, 0.88076", \
            "0.25728, 0.26677, 0.28191, 0.31241, 0.34701, 0.4039, 0.50084, 0.6586, 0.92146", \
            "0.3102, 0.31969, 0.33482, 0.36537, 0.39994, 0.4568, 0.55335, 0.7115, 0.97724", \
            "0.37971, 0.38921, 0.40438, 0.43485, 0.46936, 0.52641, 0.62257, 0.78132, 1.0438", \
            "0.46925, 0.47874, 0.49389, 0.52449, 0.55895, 0.61552, 0.71208, 0.87101, 1.1284");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015199, 0.023139, 0.039573, 0.078055, 0.12382, 0.20008, 0.32815, 0.5418, 0.89796", \
            "0.015186, 0.023145, 0.039625, 0.078089, 0.12386, 0.20009, 0.32816, 0.54182, 0.89797", \
            "0.015179, 0.023153, 0.039614, 0.078094, 0.12392, 0.20014, 0.32817, 0.54183, 0.89798", \
            "0.015187, 0.023152, 0.039611, 0.078169, 0.12389, 0.20017, 0.32818, 0.54188, 0.89799", \
            "0.015196, 0.023135, 0.039613, 0.07809, 0.12388, 0.20015, 0.32862, 0.54209, 0.89807", \
            "0.015194, 0.023151, 0.039612, 0.078129, 0.12396, 0.20012, 0.32861, 0.54236, 0.89817", \
            "0.015201, 0.023157, 0.039624, 0.078117, 0.12388, 0.20016, 0.32861, 0.54214, 0.8988", \
            "0.01517, 0.023134, 0.039605, 0.078146, 0.12388, 0.20014, 0.32864, 0.54252, 0.8991");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008953, 0.009062, 0.009209, 0.009372, 0.009456, 0.009518, 0.00956, 0.009588, 0.009608", \
            "0.008933, 0.009042, 0.009192, 0.009358, 0.009441, 0.009502, 0.009544, 0.009573, 0.009592", \
            "0.008908, 0.009017, 0.009166, 0.009331, 0.009424, 0.009486, 0.009528, 0.009555, 0.009576", \
            "0.008874, 0.008983, 0.009131, 0.009299, 0.009376, 0.009474, 0.009515, 0.009542, 0.009562", \
            "0.008839, 0.008947, 0.009095, 0.00926, 0.00936, 0.009431, 0.009589, 0.009617, 0.009637", \
            "0.00882, 0.008927, 0.009069, 0.009234, 0.009329, 0.009414, 0.009579, 0.009727, 0.009705", \
            "0.008859, 0.00896, 0.009098, 0.009256, 0.009344, 0.009418, 0.009563, 0.009708, 0.0105", \
            "0.009035, 0.009121, 0.009246, 0.0094, 0.009492, 0.00956, 0.009688, 0.00976, 0.009928");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009212, 0.009391, 0.00958, 0.009736, 0.009802, 0.00985, 0.009885, 0.009914, 0.009936", \
            "0.009215, 0.009393, 0.009587, 0.009747, 0.009812, 0.009861, 0.009895, 0.009922, 0.009946", \
            "0.009235, 0.009413, 0.009606, 0.009769, 0.009839, 0.009886, 0.009922, 0.009949, 0.009971", \
            "0.00927, 0.009448, 0.009639, 0.009801, 0.009859, 0.009924, 0.009959, 0.009986, 0.01001", \
            "0.009321, 0.009499, 0.009688, 0.00985, 0.009926, 0.009942, 0.009996, 0.01002, 0.01004", \
            "0.009387, 0.009563, 0.009753, 0.009909, 0.009991, 0.01, 0.01011, 0.01024, 0.01062", \
            "0.009478, 0.009653, 0.009841, 0.00999, 0.01006, 0.01011, 0.01018, 0.01025, 0.01052", \
            "0.0096, 0.009773, 0.009958, 0.01011, 0.01017, 0.01016, 0.01029, 0.01063, 0.0104");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.23625, 0.24646, 0.26214, 0.29306, 0.3278, 0.38466, 0.4795, 0.63739, 0.90041", \
            "0.25278, 0.26298, 0.27865, 0.30956, 0.3443, 0.40115, 0.49599, 0.65387, 0.91689", \
            "0.26945, 0.27964, 0.2953, 0.32623, 0.36099, 0.41783, 0.51267, 0.67055, 0.93356", \
            "0.29813, 0.30831, 0.32396, 0.35485, 0.38958, 0.44652, 0.54136, 0.69923, 0.96226", \
            "0.35544, 0.36492, 0.38006, 0.41062, 0.44532, 0.50221, 0.59764, 0.75555, 1.0186", \
            "0.44671, 0.4562, 0.4714, 0.50198, 0.53655, 0.59352, 0.68942, 0.84736, 1.111", \
            "0.5722, 0.5817, 0.59691, 0.6276, 0.6621, 0.71889, 0.81478, 0.97282, 1.2349", \
            "0.73933, 0.74885, 0.76407, 0.79475, 0.82954, 0.8867, 0.98176, 1.138, 1.403");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017865, 0.02534, 0.041075, 0.078907, 0.12438, 0.20039, 0.32828, 0.54183, 0.89796", \
            "0.01788, 0.025358, 0.04115, 0.078976, 0.12439, 0.20041, 0.32829, 0.54184, 0.89798", \
            "0.01787, 0.025348, 0.041151, 0.079018, 0.12443, 0.20044, 0.3283, 0.54185, 0.89798", \
            "0.017879, 0.025339, 0.0411, 0.079048, 0.12443, 0.20046, 0.32832, 0.54187, 0.898", \
            "0.017887, 0.025372, 0.041143, 0.078967, 0.12443, 0.20045, 0.32874, 0.54211, 0.89808", \
            "0.0179, 0.025375, 0.04115, 0.079005, 0.12444, 0.20063, 0.32866, 0.54246, 0.89857", \
            "0.017949, 0.025429, 0.041162, 0.079066, 0.12444, 0.20051, 0.32875, 0.54255, 0.89935", \
            "0.018052, 0.025489, 0.04121, 0.079081, 0.12447, 0.20055, 0.32856, 0.54261, 0.89923");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01574, 0.01592, 0.01611, 0.01629, 0.01637, 0.01643, 0.01649, 0.01654, 0.01659", \
            "0.01561, 0.0158, 0.01599, 0.01616, 0.01624, 0.01631, 0.01636, 0.01641, 0.01646", \
            "0.01554, 0.01572, 0.01592, 0.01609, 0.01618, 0.01624, 0.0163, 0.01635, 0.01639", \
            "0.01547, 0.01565, 0.01585, 0.01602, 0.01611, 0.01618, 0.01624, 0.01629, 0.01634", \
            "0.01552, 0.0157, 0.01589, 0.01606, 0.01613, 0.01621, 0.01632, 0.01636, 0.01641", \
            "0.01594, 0.01611, 0.0163, 0.01646, 0.01654, 0.01659, 0.0168, 0.01683, 0.01682", \
            "0.01714, 0.0173, 0.01748, 0.01764, 0.01772, 0.0178, 0.01797, 0.01804, 0.0189", \
            "0.01981, 0.01997, 0.02014, 0.0203, 0.02038, 0.02047, 0.0206, 0.0206, 0.02077");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12264, 0.13821, 0.16202, 0.20453, 0.24892, 0.32046, 0.43962, 0.63793, 0.96827", \
            "0.13973, 0.1553, 0.1791, 0.22162, 0.26601, 0.33754, 0.4567, 0.65501, 0.98535", \
            "0.15614, 0.17171, 0.19551, 0.23802, 0.28245, 0.35397, 0.47313, 0.67145, 1.0018", \
            "0.18258, 0.19815, 0.22195, 0.2645, 0.30901, 0.38079, 0.49994, 0.69825, 1.0286", \
            "0.22102, 0.2366, 0.26041, 0.3029, 0.34739, 0.41919, 0.53999, 0.73825, 1.0686", \
            "0.27393, 0.28951, 0.31332, 0.35585, 0.40029, 0.47193, 0.59238, 0.79056, 1.1241", \
            "0.34351, 0.35903, 0.38283, 0.42528, 0.46973, 0.54125, 0.66134, 0.86101, 1.1868", \
            "0.43315, 0.44858, 0.47223, 0.51464, 0.55889, 0.63053, 0.75018, 0.9477, 1.2732");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024648, 0.038272, 0.061644, 0.11046, 0.16931, 0.26972, 0.44137, 0.72894, 1.2085", \
            "0.024639, 0.038275, 0.061651, 0.11051, 0.16933, 0.26974, 0.44139, 0.72895, 1.2085", \
            "0.024636, 0.038255, 0.061642, 0.11058, 0.1694, 0.26978, 0.4414, 0.72897, 1.2085", \
            "0.024625, 0.038248, 0.061638, 0.11052, 0.16946, 0.26979, 0.44143, 0.729, 1.2085", \
            "0.02464, 0.038276, 0.061646, 0.11054, 0.16938, 0.26998, 0.44168, 0.72905, 1.2085", \
            "0.024632, 0.038291, 0.061705, 0.11058, 0.16946, 0.26994, 0.4417, 0.72924, 1.209", \
            "0.024542, 0.038232, 0.061678, 0.1106, 0.16943, 0.26984, 0.44153, 0.72952, 1.2094", \
            "0.024604, 0.038133, 0.06145, 0.11046, 0.16945, 0.26997, 0.44142, 0.72945, 1.2093");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13653, 0.15562, 0.18306, 0.226, 0.26551, 0.32483, 0.4205, 0.57853, 0.84153", \
            "0.1535, 0.17261, 0.20005, 0.24298, 0.2825, 0.34182, 0.43749, 0.59552, 0.85852", \
            "0.16978, 0.18888, 0.21632, 0.25923, 0.29879, 0.35812, 0.4538, 0.61183, 0.87483", \
            "0.19654, 0.21561, 0.24302, 0.28602, 0.32562, 0.38523, 0.48092, 0.63895, 0.90196", \
            "0.23653, 0.25557, 0.28298, 0.32601, 0.36565, 0.42507, 0.52183, 0.67982, 0.94284", \
            "0.29373, 0.31272, 0.34007, 0.38312, 0.42277, 0.48228, 0.57889, 0.73729, 1.0011", \
            "0.37336, 0.39267, 0.42023, 0.46339, 0.5031, 0.56266, 0.65921, 0.81823, 1.0812", \
            "0.48108, 0.50208, 0.53091, 0.57496, 0.61496, 0.67454, 0.77096, 0.92969, 1.1922");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031408, 0.045474, 0.065938, 0.10103, 0.14107, 0.21094, 0.33445, 0.54588, 0.90142", \
            "0.031431, 0.045509, 0.065991, 0.10108, 0.14111, 0.21097, 0.33447, 0.54589, 0.90143", \
            "0.031455, 0.045537, 0.066014, 0.10113, 0.14115, 0.211, 0.3345, 0.5459, 0.90144", \
            "0.031452, 0.04556, 0.066055, 0.10119, 0.1413, 0.21114, 0.3345, 0.54592, 0.90145", \
            "0.031596, 0.045711, 0.066215, 0.10124, 0.14126, 0.21133, 0.3347, 0.54596, 0.90157", \
            "0.031961, 0.045999, 0.066428, 0.1014, 0.14136, 0.21125, 0.33507, 0.54671, 0.90195", \
            "0.033851, 0.047461, 0.067437, 0.10191, 0.14173, 0.2113, 0.33481, 0.54626, 0.90268", \
            "0.039621, 0.052649, 0.071296, 0.10409, 0.143, 0.2122, 0.33525, 0.54684, 0.90279");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009212, 0.009302, 0.009424, 0.009574, 0.009666, 0.009746, 0.009811, 0.009861, 0.009899", \
            "0.009215, 0.009305, 0.009432, 0.009585, 0.009676, 0.009755, 0.009821, 0.00987, 0.009909", \
            "0.009235, 0.009326, 0.009453, 0.009608, 0.009693, 0.009771, 0.009837, 0.009887, 0.009926", \
            "0.00927, 0.009362, 0.009486, 0.009639, 0.009713, 0.009774, 0.009838, 0.009889, 0.009928", \
            "0.009321, 0.009413, 0.009535, 0.009687, 0.009763, 0.009844, 0.01002, 0.01007, 0.0101", \
            "0.009387, 0.009476, 0.009598, 0.009739, 0.009856, 0.009899, 0.01014, 0.01019, 0.01061", \
            "0.009478, 0.009563, 0.009679, 0.009809, 0.009873, 0.01001, 0.0102, 0.01037, 0.01042", \
            "0.0096, 0.009677, 0.009786, 0.009917, 0.01001, 0.01003, 0.01028, 0.01039, 0.01048");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008953, 0.009028, 0.009189, 0.009362, 0.009443, 0.0095, 0.00954, 0.009568, 0.009589", \
            "0.008933, 0.009007, 0.00917, 0.009347, 0.009428, 0.009485, 0.009525, 0.009552, 0.009573", \
            "0.008908, 0.008981, 0.00914, 0.009319, 0.009413, 0.009472, 0.009512, 0.00954, 0.009561", \
            "0.008874, 0.00894, 0.009091, 0.009274, 0.009348, 0.009488, 0.009531, 0.009561, 0.009583", \
            "0.008839, 0.008892, 0.00903, 0.009207, 0.009315, 0.009402, 0.009492, 0.009525, 0.00955", \
            "0.00882, 0.00885, 0.008961, 0.009131, 0.009254, 0.009312, 0.009414, 0.009712, 0.009742", \
            "0.008859, 0.008847, 0.008923, 0.00907, 0.009175, 0.009293, 0.009561, 0.009774, 0.01046", \
            "0.009035, 0.008952, 0.008967, 0.009071, 0.009171, 0.009276, 0.009463, 0.009562, 0.01017");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19185, 0.21221, 0.24115, 0.28852, 0.33496, 0.40757, 0.5272, 0.72583, 1.0564", \
            "0.20838, 0.22873, 0.25764, 0.30502, 0.35146, 0.42406, 0.5437, 0.74232, 1.0729", \
            "0.22531, 0.24538, 0.27429, 0.32166, 0.36811, 0.44072, 0.56035, 0.75896, 1.0896", \
            "0.25891, 0.27418, 0.30295, 0.3503, 0.39673, 0.46939, 0.58904, 0.78767, 1.1183", \
            "0.31968, 0.33494, 0.35798, 0.3996, 0.44392, 0.51574, 0.63533, 0.83373, 1.1642", \
            "0.4107, 0.4261, 0.44926, 0.49085, 0.53513, 0.60684, 0.72665, 0.92439, 1.2547", \
            "0.53566, 0.55137, 0.57472, 0.6165, 0.66072, 0.73247, 0.85189, 1.0488, 1.378", \
            "0.70193, 0.71815, 0.74184, 0.78373, 0.82807, 0.89986, 1.0189, 1.2156, 1.5463");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035489, 0.050623, 0.073936, 0.12031, 0.17668, 0.2747, 0.44469, 0.7316, 1.211", \
            "0.035479, 0.050636, 0.073964, 0.12037, 0.17674, 0.27473, 0.4447, 0.73161, 1.211", \
            "0.035482, 0.050639, 0.073967, 0.12039, 0.17678, 0.27475, 0.44474, 0.73162, 1.211", \
            "0.035479, 0.050629, 0.073968, 0.12044, 0.17682, 0.27487, 0.44474, 0.73167, 1.211", \
            "0.035534, 0.050672, 0.074005, 0.12045, 0.17683, 0.27482, 0.44489, 0.73178, 1.2111", \
            "0.035669, 0.050801, 0.074104, 0.12051, 0.17685, 0.27488, 0.44496, 0.7322, 1.2115", \
            "0.036066, 0.051141, 0.074351, 0.12065, 0.177, 0.27481, 0.44482, 0.73168, 1.2111", \
            "0.037072, 0.051926, 0.074875, 0.12092, 0.17713, 0.27497, 0.44502, 0.73162, 1.211");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01574, 0.01581, 0.01594, 0.01612, 0.01625, 0.01635, 0.01644, 0.01651, 0.01656", \
            "0.01561, 0.01569, 0.01581, 0.016, 0.01612, 0.01623, 0.01631, 0.01638, 0.01644", \
            "0.01554, 0.01562, 0.01574, 0.01593, 0.01606, 0.01616, 0.01625, 0.01631, 0.01637", \
            "0.01547, 0.01554, 0.01567, 0.01584, 0.01598, 0.01609, 0.01616, 0.01623, 0.01629", \
            "0.01552, 0.01558, 0.0157, 0.01586, 0.01599, 0.01611, 0.01622, 0.01629, 0.01635", \
            "0.01594, 0.01598, 0.01607, 0.01622, 0.01632, 0.01647, 0.01662, 0.01681, 0.01693", \
            "0.01714, 0.01715, 0.01721, 0.01733, 0.01742, 0.01753, 0.01768, 0.018, 0.01803", \
            "0.01981, 0.01979, 0.01982, 0.01991, 0.02001, 0.02013, 0.02022, 0.02041, 0.02049");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00374911;
      rise_capacitance : 0.00374889;
      fall_capacitance : 0.00374911;
      internal_power () {
        when : "!RESET_B|(!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0074, 0.007035, 0.007078, 0.007425, 0.008423, 0.01081, 0.01615");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01245, 0.01215, 0.01221, 0.01258, 0.01359, 0.01599, 0.02133");
        }
      }
      internal_power () {
        when : "RESET_B&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.007644, 0.00728, 0.007327, 0.007679, 0.008688, 0.01109, 0.01644");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01239, 0.01209, 0.01215, 0.01251, 0.01352, 0.01592, 0.02125");
        }
      }
      internal_power () {
        when : "RESET_B&(D&!Q | !D&Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0074, 0.007033, 0.007079, 0.007429, 0.008434, 0.01083, 0.01618");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02007, 0.0197, 0.01973, 0.02005, 0.02104, 0.02347, 0.029");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.109, 0.11683, 0.137, 0.209, 0.298, 0.455, 0.613");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.134, 0.146, 0.199, 0.26, 0.356, 0.443");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00172045;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172045;
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00811, 0.008031, 0.008033, 0.008141, 0.008513, 0.009465, 0.01166");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01028, 0.01014, 0.01012, 0.01024, 0.01065, 0.01167, 0.01395");
        }
      }
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0003168, 0.0002162, 0.0002564, 0.0004079, 0.0008035, 0.001719, 0.003709");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002814, 0.00271, 0.002757, 0.002915, 0.003315, 0.004229, 0.006211");
        }
      }
      internal_power () {
        when : "!RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0007744, -0.000774, -0.0007736, -0.0007729, -0.0007716, -0.0007692, -0.0007651");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001201, 0.001201, 0.001201, 0.001202, 0.001202, 0.001203, 0.001205");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.121, 0.092, 0.07, 0.047, 0.006, -0.036", \
            "0.15138, 0.12338, 0.10038, 0.077376, 0.035376, -0.0066241", \
            "0.20619, 0.17819, 0.15319, 0.12819, 0.084195, 0.041195", \
            "0.28219, 0.25219, 0.22319, 0.19319, 0.14619, 0.10019", \
            "0.42019, 0.38619, 0.35119, 0.3152, 0.2572, 0.20619", \
            "0.5652, 0.52819, 0.48819, 0.44519, 0.3782, 0.32119");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.12, 0.083, 0.04, -0.007, -0.086, -0.167", \
            "0.15391, 0.11791, 0.075906, 0.027906, -0.052094, -0.13309", \
            "0.21422, 0.17822, 0.13622, 0.088224, 0.0062245, -0.076775", \
            "0.29822, 0.26322, 0.22122, 0.17322, 0.090224, 0.0057245", \
            "0.45272, 0.41672, 0.37572, 0.32972, 0.24872, 0.16472", \
            "0.62572, 0.58672, 0.54272, 0.49772, 0.42172, 0.33972");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.042, -0.026, -0.014, 0.001, 0.031, 0.066", \
            "-0.072, -0.0575, -0.0445, -0.0285, 0.0015, 0.0365", \
            "-0.1125, -0.101, -0.09, -0.075, -0.045, -0.009", \
            "-0.153, -0.148, -0.143, -0.13, -0.1, -0.065", \
            "-0.214, -0.214, -0.228, -0.223, -0.196, -0.162", \
            "-0.263, -0.269, -0.296, -0.3125, -0.2945, -0.2625");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.02, 0.0065, 0.0395, 0.0775, 0.1425, 0.2125", \
            "-0.055044, -0.028044, 0.0059558, 0.042956, 0.10896, 0.17896", \
            "-0.10504, -0.080044, -0.048044, -0.011044, 0.054456, 0.12596", \
            "-0.15704, -0.14004, -0.11304, -0.079044, -0.016044, 0.054456", \
            "-0.23554, -0.23554, -0.22354, -0.20004, -0.14804, -0.081044", \
            "-0.31104, -0.32404, -0.33604, -0.32704, -0.29204, -0.23404");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379932;
      internal_power () {
        when : "!D|Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002521, -0.002521, -0.00252, -0.00252, -0.002519, -0.002517, -0.002513");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002641, 0.002576, 0.00257, 0.002566, 0.002563, 0.002562, 0.002562");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006739, 0.006539, 0.006485, 0.00651, 0.006791, 0.007769, 0.01027");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0136, 0.0133, 0.01324, 0.01323, 0.0136, 0.0148, 0.01764");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001296, -0.001397, -0.001413, -0.001383, -0.001186, -0.0004989, 0.001249");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00567, 0.00552, 0.005546, 0.005677, 0.006036, 0.006876, 0.008708");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.13, 0.101, 0.079, 0.056, 0.015, -0.027", \
            "0.15896, 0.13096, 0.10796, 0.08496, 0.04396, 0.0019602", \
            "0.21002, 0.18102, 0.15752, 0.13302, 0.092021, 0.049022", \
            "0.28402, 0.25402, 0.22702, 0.20002, 0.15602, 0.11202", \
            "0.43002, 0.39702, 0.36602, 0.33402, 0.28302, 0.23502", \
            "0.60802, 0.57402, 0.53902, 0.50202, 0.44502, 0.39202");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.1015, -0.0795, -0.0615, -0.0415, -0.022, -0.007, 0.014, 0.0315", \
            "-0.1165, -0.0945, -0.0765, -0.057, -0.037, -0.021, -0.0005, 0.017", \
            "-0.13114, -0.10914, -0.09014, -0.07114, -0.0515, -0.03564, -0.014, 0.00286", \
            "-0.18149, -0.15849, -0.13849, -0.11849, -0.0985, -0.082991, -0.061, -0.043991", \
            "-0.24999, -0.22599, -0.20399, -0.18199, -0.1615, -0.14499, -0.124, -0.10699", \
            "-0.38199, -0.35699, -0.33199, -0.30799, -0.2845, -0.26799, -0.246, -0.22849", \
            "-0.53949, -0.51349, -0.48849, -0.46349, -0.4395, -0.42249, -0.4, -0.38149");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          values ("0.096, 0.11183, 0.141, 0.218, 0.308, 0.466, 0.638");
        }
      }
    }
  }
}
