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
  define (charge_capacitance, pin, float);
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
          values ("0.17897, 0.18974, 0.20741, 0.24501, 0.28825, 0.35941, 0.47835, 0.6765, 1.0067", \
            "0.19596, 0.20674, 0.22443, 0.26206, 0.30529, 0.37644, 0.49538, 0.69354, 1.0238", \
            "0.21224, 0.22303, 0.24073, 0.2784, 0.32162, 0.39277, 0.5117, 0.70985, 1.0401", \
            "0.23898, 0.24977, 0.26748, 0.30519, 0.34866, 0.42002, 0.53892, 0.73708, 1.0673", \
            "0.27899, 0.28978, 0.30748, 0.34513, 0.38838, 0.45955, 0.57892, 0.77703, 1.1073", \
            "0.33617, 0.34698, 0.36469, 0.4024, 0.44581, 0.51715, 0.63649, 0.8355, 1.1661", \
            "0.41644, 0.42728, 0.44498, 0.48266, 0.52608, 0.59732, 0.71647, 0.91443, 1.2463", \
            "0.52703, 0.53809, 0.55581, 0.59345, 0.63682, 0.70806, 0.82684, 1.0253, 1.3553");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019235, 0.028496, 0.050127, 0.1025, 0.16449, 0.26733, 0.43979, 0.72745, 1.207", \
            "0.01925, 0.028522, 0.050164, 0.10254, 0.16452, 0.26734, 0.4398, 0.72746, 1.207", \
            "0.019255, 0.028516, 0.050178, 0.10257, 0.16454, 0.26738, 0.43982, 0.72747, 1.207", \
            "0.019256, 0.028527, 0.050194, 0.10259, 0.1646, 0.26749, 0.4399, 0.72751, 1.207", \
            "0.019285, 0.028546, 0.050183, 0.10259, 0.16458, 0.26745, 0.44005, 0.72748, 1.207", \
            "0.019312, 0.028559, 0.050212, 0.10256, 0.16454, 0.26756, 0.44001, 0.7278, 1.2074", \
            "0.01954, 0.028718, 0.05027, 0.10261, 0.16462, 0.26758, 0.43997, 0.72806, 1.2076", \
            "0.020532, 0.029398, 0.050559, 0.10264, 0.16461, 0.26741, 0.43987, 0.72803, 1.2078");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15893, 0.16842, 0.18355, 0.21403, 0.24854, 0.30521, 0.3999, 0.55765, 0.82052", \
            "0.17602, 0.18551, 0.20068, 0.2312, 0.2657, 0.32237, 0.41706, 0.57481, 0.83768", \
            "0.19242, 0.20192, 0.21709, 0.24772, 0.28224, 0.3389, 0.43359, 0.59133, 0.8542", \
            "0.21886, 0.22836, 0.24354, 0.27421, 0.30908, 0.3662, 0.46088, 0.61862, 0.88149", \
            "0.25732, 0.26682, 0.28199, 0.31261, 0.3474, 0.40473, 0.50084, 0.6586, 0.92146", \
            "0.31022, 0.31973, 0.33489, 0.3655, 0.40027, 0.45753, 0.55335, 0.7115, 0.97724", \
            "0.37971, 0.38921, 0.40438, 0.43498, 0.46971, 0.52695, 0.62257, 0.78132, 1.0438", \
            "0.46925, 0.47874, 0.49389, 0.52449, 0.55918, 0.61631, 0.71208, 0.87101, 1.1284");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015201, 0.023145, 0.039581, 0.078048, 0.12382, 0.20007, 0.32814, 0.5418, 0.89795", \
            "0.015193, 0.023168, 0.039627, 0.078108, 0.12383, 0.2001, 0.32815, 0.5418, 0.89796", \
            "0.015187, 0.023162, 0.039649, 0.078115, 0.12385, 0.20012, 0.32818, 0.54182, 0.89797", \
            "0.015204, 0.023157, 0.039649, 0.078168, 0.12388, 0.20027, 0.32827, 0.54188, 0.89799", \
            "0.015201, 0.023175, 0.039651, 0.078146, 0.12401, 0.20039, 0.32862, 0.54209, 0.89807", \
            "0.015213, 0.023168, 0.039619, 0.078126, 0.12396, 0.20037, 0.32861, 0.54236, 0.89817", \
            "0.015201, 0.023157, 0.039624, 0.078098, 0.12401, 0.20032, 0.32861, 0.54214, 0.8988", \
            "0.01517, 0.023134, 0.039605, 0.078146, 0.12399, 0.20036, 0.32864, 0.54252, 0.8991");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008955, 0.009064, 0.00921, 0.009373, 0.009457, 0.009518, 0.009559, 0.009587, 0.009607", \
            "0.008934, 0.009044, 0.009194, 0.009362, 0.009446, 0.009507, 0.009549, 0.009576, 0.009596", \
            "0.00891, 0.009019, 0.009167, 0.009341, 0.009429, 0.00949, 0.00953, 0.009559, 0.009578", \
            "0.008875, 0.008984, 0.009132, 0.009303, 0.009399, 0.009472, 0.009513, 0.009541, 0.009564", \
            "0.008841, 0.008949, 0.009096, 0.009264, 0.009362, 0.009461, 0.009588, 0.009615, 0.009636", \
            "0.00882, 0.008927, 0.009072, 0.009237, 0.009333, 0.009429, 0.009579, 0.009727, 0.009705", \
            "0.008859, 0.00896, 0.009098, 0.009259, 0.009352, 0.00944, 0.009563, 0.009708, 0.0105", \
            "0.009035, 0.009121, 0.009246, 0.0094, 0.009492, 0.009579, 0.009688, 0.00976, 0.009928");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009216, 0.009394, 0.009583, 0.009739, 0.009805, 0.009852, 0.009886, 0.009912, 0.009934", \
            "0.009219, 0.009397, 0.009593, 0.009755, 0.00982, 0.009867, 0.009901, 0.009927, 0.009948", \
            "0.009239, 0.009417, 0.00961, 0.00978, 0.009852, 0.009898, 0.009932, 0.009959, 0.00998", \
            "0.009274, 0.009451, 0.009643, 0.009807, 0.00989, 0.009956, 0.00999, 0.01001, 0.01004", \
            "0.009324, 0.009502, 0.009693, 0.009855, 0.009938, 0.01004, 0.009992, 0.01002, 0.01004", \
            "0.009391, 0.009567, 0.009756, 0.009915, 0.009994, 0.01009, 0.0101, 0.01024, 0.01062", \
            "0.009478, 0.009653, 0.009841, 0.009997, 0.01007, 0.01016, 0.01018, 0.01025, 0.01052", \
            "0.0096, 0.009773, 0.009958, 0.01011, 0.01018, 0.01026, 0.01029, 0.01063, 0.0104");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.23625, 0.24647, 0.26215, 0.29307, 0.32781, 0.38467, 0.47951, 0.6374, 0.90042", \
            "0.25279, 0.263, 0.2787, 0.30962, 0.34436, 0.40121, 0.49604, 0.65392, 0.91694", \
            "0.26946, 0.27966, 0.29535, 0.32636, 0.36112, 0.41796, 0.51279, 0.67066, 0.93368", \
            "0.29814, 0.30834, 0.32402, 0.35501, 0.38993, 0.44702, 0.54181, 0.69969, 0.96273", \
            "0.35544, 0.36492, 0.38012, 0.4108, 0.44557, 0.50278, 0.59764, 0.75555, 1.0186", \
            "0.44671, 0.4562, 0.4714, 0.5021, 0.53688, 0.59413, 0.68942, 0.84736, 1.111", \
            "0.5722, 0.5817, 0.59691, 0.6276, 0.6624, 0.71966, 0.81478, 0.97282, 1.2349", \
            "0.73933, 0.74885, 0.76407, 0.79475, 0.82954, 0.8867, 0.98176, 1.138, 1.403");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017874, 0.025354, 0.04108, 0.078903, 0.12437, 0.20039, 0.32827, 0.54183, 0.89796", \
            "0.017878, 0.025381, 0.041164, 0.078947, 0.12441, 0.2004, 0.32828, 0.54183, 0.89796", \
            "0.017885, 0.025381, 0.041123, 0.079041, 0.12446, 0.20041, 0.32831, 0.54185, 0.89797", \
            "0.01788, 0.025379, 0.041131, 0.079044, 0.12456, 0.20045, 0.3284, 0.5419, 0.898", \
            "0.017886, 0.025364, 0.041125, 0.079025, 0.12457, 0.2007, 0.32874, 0.54211, 0.89808", \
            "0.0179, 0.025375, 0.04118, 0.07903, 0.12444, 0.20062, 0.32866, 0.54246, 0.89857", \
            "0.017949, 0.025429, 0.041162, 0.079036, 0.12458, 0.20068, 0.32875, 0.54255, 0.89935", \
            "0.018052, 0.025489, 0.04121, 0.079081, 0.12447, 0.20061, 0.32856, 0.54261, 0.89923");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01574, 0.01592, 0.01612, 0.01629, 0.01637, 0.01643, 0.01649, 0.01654, 0.01659", \
            "0.01561, 0.01579, 0.01599, 0.01616, 0.01624, 0.01631, 0.01636, 0.01641, 0.01646", \
            "0.01554, 0.01572, 0.01592, 0.0161, 0.01618, 0.01624, 0.0163, 0.01635, 0.01639", \
            "0.01547, 0.01565, 0.01585, 0.01602, 0.01612, 0.0162, 0.01625, 0.0163, 0.01635", \
            "0.01552, 0.0157, 0.01589, 0.01606, 0.01614, 0.01621, 0.01632, 0.01636, 0.01641", \
            "0.01594, 0.01611, 0.0163, 0.01646, 0.01655, 0.01665, 0.0168, 0.01683, 0.01682", \
            "0.01714, 0.0173, 0.01748, 0.01764, 0.01773, 0.01782, 0.01797, 0.01804, 0.0189", \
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
          values ("0.12267, 0.13825, 0.16205, 0.20457, 0.24895, 0.32049, 0.43964, 0.63794, 0.96828", \
            "0.13976, 0.15534, 0.17917, 0.2217, 0.26608, 0.33761, 0.45676, 0.65507, 0.9854", \
            "0.15617, 0.17175, 0.19558, 0.23819, 0.28256, 0.35408, 0.47322, 0.67152, 1.0019", \
            "0.18261, 0.19819, 0.22203, 0.26466, 0.30933, 0.38121, 0.50037, 0.69865, 1.029", \
            "0.22105, 0.23664, 0.26048, 0.30307, 0.34764, 0.41961, 0.53999, 0.73825, 1.0686", \
            "0.27395, 0.28954, 0.31338, 0.35597, 0.40052, 0.47242, 0.59238, 0.79056, 1.1241", \
            "0.34351, 0.35903, 0.38283, 0.4254, 0.46992, 0.54175, 0.66134, 0.86101, 1.1868", \
            "0.43315, 0.44858, 0.47223, 0.51464, 0.55911, 0.63091, 0.75018, 0.9477, 1.2732");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024662, 0.038286, 0.061647, 0.11046, 0.1693, 0.26971, 0.44137, 0.72893, 1.2085", \
            "0.024656, 0.038278, 0.061685, 0.11051, 0.16933, 0.26972, 0.44138, 0.72893, 1.2085", \
            "0.024644, 0.038271, 0.061682, 0.11053, 0.16941, 0.26976, 0.44139, 0.72894, 1.2085", \
            "0.024649, 0.038269, 0.06167, 0.1106, 0.16948, 0.26985, 0.44144, 0.72897, 1.2085", \
            "0.024651, 0.038272, 0.06168, 0.11062, 0.1694, 0.26988, 0.44168, 0.72905, 1.2085", \
            "0.024646, 0.03831, 0.061702, 0.11063, 0.16952, 0.2699, 0.4417, 0.72924, 1.209", \
            "0.024542, 0.038232, 0.061678, 0.11062, 0.16947, 0.26996, 0.44153, 0.72952, 1.2094", \
            "0.024604, 0.038133, 0.06145, 0.11046, 0.16934, 0.2699, 0.44142, 0.72945, 1.2093");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13655, 0.15565, 0.18308, 0.22602, 0.26553, 0.32484, 0.42051, 0.57854, 0.84153", \
            "0.15353, 0.17263, 0.20009, 0.24304, 0.28255, 0.34187, 0.43753, 0.59556, 0.85856", \
            "0.1698, 0.18891, 0.21635, 0.25933, 0.29883, 0.35815, 0.45382, 0.61185, 0.87485", \
            "0.19656, 0.21564, 0.24307, 0.28612, 0.32581, 0.38531, 0.48099, 0.63902, 0.90201", \
            "0.23655, 0.25559, 0.28302, 0.32611, 0.36579, 0.4254, 0.52183, 0.67982, 0.94284", \
            "0.29373, 0.31272, 0.34009, 0.3832, 0.42293, 0.48258, 0.57889, 0.73729, 1.0011", \
            "0.37336, 0.39267, 0.42023, 0.46348, 0.50325, 0.56294, 0.65921, 0.81823, 1.0812", \
            "0.48108, 0.50208, 0.53091, 0.57496, 0.61496, 0.67477, 0.77096, 0.92969, 1.1922");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031414, 0.045479, 0.065941, 0.10103, 0.14106, 0.21094, 0.33444, 0.54587, 0.90142", \
            "0.03144, 0.045513, 0.065987, 0.10112, 0.14112, 0.21095, 0.33446, 0.54588, 0.90142", \
            "0.031461, 0.045544, 0.066035, 0.10124, 0.14123, 0.21102, 0.33449, 0.5459, 0.90143", \
            "0.031464, 0.045564, 0.066084, 0.10126, 0.14127, 0.2112, 0.33454, 0.54592, 0.90145", \
            "0.0316, 0.045713, 0.066233, 0.10132, 0.14148, 0.21139, 0.3347, 0.54596, 0.90157", \
            "0.031961, 0.045999, 0.066458, 0.10148, 0.14148, 0.21117, 0.33507, 0.54671, 0.90195", \
            "0.033851, 0.047461, 0.067437, 0.10197, 0.14169, 0.21149, 0.33481, 0.54626, 0.90268", \
            "0.039621, 0.052649, 0.071296, 0.10409, 0.143, 0.21221, 0.33525, 0.54684, 0.90279");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009216, 0.009304, 0.009426, 0.009576, 0.009668, 0.009748, 0.009811, 0.009861, 0.009897", \
            "0.009219, 0.00931, 0.009437, 0.009594, 0.009684, 0.009762, 0.009827, 0.009876, 0.009913", \
            "0.009239, 0.00933, 0.009455, 0.009619, 0.009717, 0.009793, 0.009857, 0.009907, 0.009944", \
            "0.009274, 0.009365, 0.009489, 0.009645, 0.009749, 0.009871, 0.009936, 0.009986, 0.01003", \
            "0.009324, 0.009416, 0.009539, 0.00969, 0.009799, 0.009931, 0.01002, 0.01006, 0.0101", \
            "0.009391, 0.00948, 0.0096, 0.009745, 0.009847, 0.009928, 0.01013, 0.01018, 0.01061", \
            "0.009478, 0.009563, 0.009679, 0.009818, 0.009915, 0.009981, 0.0102, 0.01037, 0.01042", \
            "0.0096, 0.009677, 0.009786, 0.009917, 0.01001, 0.01014, 0.01028, 0.01039, 0.01048");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008955, 0.00903, 0.00919, 0.009363, 0.009443, 0.0095, 0.009539, 0.009567, 0.009588", \
            "0.008934, 0.009009, 0.009173, 0.009353, 0.009433, 0.009489, 0.009529, 0.009556, 0.009577", \
            "0.00891, 0.008982, 0.009142, 0.009328, 0.009415, 0.009473, 0.009513, 0.00954, 0.009561", \
            "0.008875, 0.008941, 0.009093, 0.009277, 0.009377, 0.009471, 0.009513, 0.009542, 0.009567", \
            "0.008841, 0.008894, 0.009031, 0.009212, 0.009319, 0.009459, 0.00949, 0.009524, 0.009548", \
            "0.00882, 0.00885, 0.008964, 0.009136, 0.009252, 0.00935, 0.009414, 0.009712, 0.009742", \
            "0.008859, 0.008847, 0.008923, 0.009073, 0.009181, 0.009312, 0.009561, 0.009774, 0.01046", \
            "0.009035, 0.008952, 0.008967, 0.009071, 0.009171, 0.009294, 0.009463, 0.009562, 0.01017");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19185, 0.21221, 0.24116, 0.28853, 0.33496, 0.40757, 0.52721, 0.72584, 1.0564", \
            "0.20839, 0.22874, 0.25768, 0.30506, 0.35149, 0.42409, 0.54372, 0.74235, 1.073", \
            "0.22531, 0.2454, 0.27434, 0.32177, 0.36822, 0.44081, 0.56044, 0.75905, 1.0897", \
            "0.25891, 0.27418, 0.303, 0.35042, 0.39697, 0.46972, 0.58936, 0.78796, 1.1186", \
            "0.31968, 0.33494, 0.35803, 0.3997, 0.44409, 0.51595, 0.63533, 0.83373, 1.1642", \
            "0.4107, 0.4261, 0.44926, 0.49096, 0.53531, 0.60724, 0.72665, 0.92439, 1.2547", \
            "0.53566, 0.55137, 0.57472, 0.6165, 0.66084, 0.73272, 0.85189, 1.0488, 1.378", \
            "0.70193, 0.71815, 0.74184, 0.78373, 0.82807, 0.89986, 1.0189, 1.2156, 1.5463");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035486, 0.05063, 0.073932, 0.12031, 0.17668, 0.2747, 0.44468, 0.73159, 1.211", \
            "0.035485, 0.050635, 0.073976, 0.12037, 0.1767, 0.27471, 0.44469, 0.7316, 1.211", \
            "0.035488, 0.050636, 0.073986, 0.12045, 0.1768, 0.27476, 0.44471, 0.7316, 1.211", \
            "0.035484, 0.050636, 0.073965, 0.12045, 0.17684, 0.27488, 0.44474, 0.73162, 1.211", \
            "0.035541, 0.050682, 0.074014, 0.12045, 0.17688, 0.27501, 0.44489, 0.73178, 1.2111", \
            "0.035669, 0.050801, 0.074111, 0.12048, 0.17691, 0.2749, 0.44496, 0.7322, 1.2115", \
            "0.036066, 0.051141, 0.074351, 0.12065, 0.17697, 0.27479, 0.44482, 0.73168, 1.2111", \
            "0.037072, 0.051926, 0.074875, 0.12092, 0.17713, 0.27491, 0.44502, 0.73162, 1.211");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01574, 0.01581, 0.01594, 0.01612, 0.01625, 0.01635, 0.01644, 0.01651, 0.01656", \
            "0.01561, 0.01569, 0.01581, 0.016, 0.01612, 0.01623, 0.01631, 0.01638, 0.01644", \
            "0.01554, 0.01562, 0.01574, 0.01593, 0.01606, 0.01616, 0.01625, 0.01631, 0.01637", \
            "0.01547, 0.01554, 0.01567, 0.01585, 0.01599, 0.01612, 0.0162, 0.01627, 0.01632", \
            "0.01552, 0.01558, 0.01569, 0.01587, 0.016, 0.01617, 0.01622, 0.01629, 0.01635", \
            "0.01594, 0.01598, 0.01607, 0.01622, 0.01635, 0.01649, 0.01662, 0.01681, 0.01693", \
            "0.01714, 0.01715, 0.01721, 0.01733, 0.01745, 0.01758, 0.01768, 0.018, 0.01803", \
            "0.01981, 0.01979, 0.01982, 0.01991, 0.02001, 0.02013, 0.02022, 0.02041, 0.02049");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00345372;
      rise_capacitance : 0.00345372;
      rise_capacitance_range (0.00343691, 0.0034639);
      fall_capacitance : 0.00308187;
      fall_capacitance_range (0.00307539, 0.00308633);
      charge_capacitance : 0.00374889;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00781, 0.007443, 0.007489, 0.007839, 0.008844, 0.01124, 0.01659");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01248, 0.01217, 0.01223, 0.0126, 0.01361, 0.01601, 0.02135");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.008054, 0.00769, 0.007737, 0.008089, 0.009098, 0.0115, 0.01685");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01239, 0.01209, 0.01215, 0.01251, 0.01352, 0.01592, 0.02125");
        }
      }
      internal_power () {
        when : "D&!Q | !D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00781, 0.007443, 0.007489, 0.007839, 0.008844, 0.01124, 0.01659");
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
      capacitance : 0.00130343;
      rise_capacitance : 0.00130343;
      rise_capacitance_range (0.00102424, 0.00153991);
      fall_capacitance : 0.00130146;
      fall_capacitance_range (0.00109135, 0.00146478);
      charge_capacitance : 0.00172038;
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00837, 0.008291, 0.008293, 0.008401, 0.008773, 0.009725, 0.01192");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01028, 0.01014, 0.01012, 0.01024, 0.01065, 0.01167, 0.01395");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0005767, 0.0004761, 0.0005163, 0.0006678, 0.001063, 0.001979, 0.003969");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002814, 0.00271, 0.002757, 0.002915, 0.003315, 0.004229, 0.006211");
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
      capacitance : 0.00429397;
      rise_capacitance : 0.00429397;
      rise_capacitance_range (0.00418819, 0.00449096);
      fall_capacitance : 0.00386872;
      fall_capacitance_range (0.00384088, 0.00392042);
      charge_capacitance : 0.00393539;
      internal_power () {
        when : "(!CLK&!D | Q) | (CLK&!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003321, -0.003321, -0.00332, -0.00332, -0.003319, -0.003317, -0.003313");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002641, 0.002576, 0.00257, 0.002566, 0.002563, 0.002562, 0.002562");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005939, 0.005739, 0.005685, 0.00571, 0.005991, 0.006969, 0.00947");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0136, 0.0133, 0.01324, 0.01323, 0.0136, 0.0148, 0.01764");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002096, -0.002197, -0.002213, -0.002183, -0.001986, -0.001299, 0.000449");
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
