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
  cell (sg13g2_nand4_1) {
    area : 10.8864;
    cell_leakage_power : 146.374;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 274.435;
    }
    leakage_power () {
      when : "!A&!B&!C&D&Y";
      value : 206.801;
    }
    leakage_power () {
      when : "!A&!B&C&!D&Y";
      value : 206.34;
    }
    leakage_power () {
      when : "!A&!B&C&D&Y";
      value : 139.409;
    }
    leakage_power () {
      when : "!A&B&!C&!D&Y";
      value : 206.313;
    }
    leakage_power () {
      when : "!A&B&!C&D&Y";
      value : 138.53;
    }
    leakage_power () {
      when : "!A&B&C&!D&Y";
      value : 138.529;
    }
    leakage_power () {
      when : "!A&B&C&D&Y";
      value : 75.5547;
    }
    leakage_power () {
      when : "A&!B&!C&!D&Y";
      value : 205.606;
    }
    leakage_power () {
      when : "A&!B&!C&D&Y";
      value : 138.181;
    }
    leakage_power () {
      when : "A&!B&C&!D&Y";
      value : 137.373;
    }
    leakage_power () {
      when : "A&!B&C&D&Y";
      value : 73.7269;
    }
    leakage_power () {
      when : "A&B&!C&!D&Y";
      value : 138.041;
    }
    leakage_power () {
      when : "A&B&!C&D&Y";
      value : 73.518;
    }
    leakage_power () {
      when : "A&B&C&!D&Y";
      value : 73.4072;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 116.22;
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
      function : "!(A&B&C&D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019608, 0.025175, 0.035965, 0.059603, 0.086941, 0.13206, 0.20753, 0.33327, 0.54281", \
            "0.031297, 0.039522, 0.051614, 0.075328, 0.10273, 0.14789, 0.22341, 0.34918, 0.55874", \
            "0.037868, 0.048912, 0.065272, 0.091092, 0.11852, 0.16371, 0.23925, 0.36504, 0.57461", \
            "0.04587, 0.061028, 0.083859, 0.11959, 0.14996, 0.19529, 0.27076, 0.39656, 0.60613", \
            "0.054039, 0.075058, 0.10712, 0.15831, 0.2021, 0.25774, 0.33431, 0.46, 0.66945", \
            "0.058695, 0.087908, 0.13289, 0.20576, 0.26925, 0.35054, 0.4542, 0.58743, 0.79691", \
            "0.05139, 0.091817, 0.15461, 0.25749, 0.34819, 0.46598, 0.61804, 0.81017, 1.0512", \
            "0.014024, 0.069475, 0.15649, 0.30051, 0.42874, 0.59679, 0.81643, 1.0981, 1.4538");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013348, 0.020732, 0.036084, 0.070405, 0.11036, 0.17644, 0.28709, 0.47152, 0.77888", \
            "0.022531, 0.02771, 0.039399, 0.070671, 0.11039, 0.17646, 0.28712, 0.47154, 0.7789", \
            "0.030731, 0.037578, 0.048288, 0.074975, 0.11137, 0.1765, 0.28713, 0.47155, 0.77892", \
            "0.044256, 0.053469, 0.067722, 0.091845, 0.1222, 0.18003, 0.28715, 0.47155, 0.77893", \
            "0.066451, 0.07931, 0.099019, 0.13124, 0.15987, 0.20679, 0.29963, 0.4724, 0.77904", \
            "0.10257, 0.1211, 0.14908, 0.19424, 0.2341, 0.28651, 0.36211, 0.50842, 0.7859", \
            "0.16168, 0.18867, 0.22939, 0.29402, 0.3504, 0.42419, 0.52124, 0.65023, 0.87905", \
            "0.26089, 0.29972, 0.35921, 0.45375, 0.53508, 0.64011, 0.77754, 0.95572, 1.1886");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.041454, 0.058717, 0.092247, 0.16568, 0.25052, 0.39049, 0.62458, 1.0146, 1.6644", \
            "0.052768, 0.069399, 0.10276, 0.17647, 0.26163, 0.40188, 0.63621, 1.0264, 1.6763", \
            "0.064162, 0.082112, 0.11477, 0.18812, 0.27323, 0.41356, 0.648, 1.0382, 1.6883", \
            "0.080794, 0.10332, 0.14027, 0.21266, 0.29727, 0.43738, 0.67177, 1.062, 1.7121", \
            "0.10592, 0.13438, 0.18151, 0.26439, 0.34795, 0.487, 0.72068, 1.1105, 1.7605", \
            "0.14494, 0.18114, 0.24104, 0.34785, 0.44887, 0.59068, 0.82206, 1.2101, 1.8588", \
            "0.2066, 0.25356, 0.33041, 0.46675, 0.59743, 0.77918, 1.032, 1.4156, 2.0602", \
            "0.30715, 0.3687, 0.469, 0.64477, 0.81172, 1.0459, 1.3751, 1.8288, 2.4757");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040684, 0.062846, 0.10678, 0.2047, 0.31863, 0.50703, 0.82246, 1.3482, 2.2243", \
            "0.042597, 0.062925, 0.10674, 0.20472, 0.31865, 0.50704, 0.82247, 1.3482, 2.2243", \
            "0.049816, 0.067812, 0.10769, 0.20474, 0.31867, 0.50705, 0.82249, 1.3482, 2.2243", \
            "0.061859, 0.082744, 0.11794, 0.20645, 0.3187, 0.50715, 0.82254, 1.3482, 2.2244", \
            "0.081361, 0.10569, 0.14704, 0.22656, 0.32707, 0.50747, 0.82267, 1.3482, 2.2244", \
            "0.11451, 0.1438, 0.19359, 0.285, 0.37654, 0.53544, 0.82782, 1.3486, 2.2246", \
            "0.17043, 0.2074, 0.26831, 0.37999, 0.48978, 0.64721, 0.9034, 1.3739, 2.2247", \
            "0.26588, 0.31429, 0.39236, 0.53022, 0.66508, 0.85897, 1.1379, 1.5584, 2.313");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004664, 0.004847, 0.005017, 0.005145, 0.005196, 0.005231, 0.005254, 0.005268, 0.005277", \
            "0.004569, 0.004689, 0.004862, 0.005048, 0.005141, 0.005212, 0.005261, 0.005293, 0.005314", \
            "0.004686, 0.004728, 0.004837, 0.005002, 0.005102, 0.005185, 0.005246, 0.005287, 0.005315", \
            "0.005143, 0.005056, 0.005016, 0.005063, 0.005125, 0.005193, 0.005249, 0.00529, 0.005319", \
            "0.006385, 0.006117, 0.00582, 0.005564, 0.005468, 0.005417, 0.005403, 0.005391, 0.005385", \
            "0.00926, 0.008773, 0.008112, 0.007311, 0.006841, 0.006441, 0.006132, 0.005905, 0.005736", \
            "0.01542, 0.01469, 0.01359, 0.01199, 0.01085, 0.009718, 0.008672, 0.007791, 0.007094", \
            "0.02816, 0.02718, 0.0256, 0.02303, 0.02092, 0.01853, 0.01603, 0.01366, 0.01157");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002981, 0.00314, 0.003302, 0.003438, 0.003497, 0.003538, 0.003566, 0.003583, 0.003594", \
            "0.002801, 0.002885, 0.003029, 0.00322, 0.003331, 0.003422, 0.003488, 0.003534, 0.003563", \
            "0.002913, 0.002924, 0.002987, 0.003131, 0.003242, 0.003347, 0.003433, 0.003496, 0.003538", \
            "0.003334, 0.003246, 0.003173, 0.003168, 0.003218, 0.003297, 0.003381, 0.003453, 0.003508", \
            "0.004446, 0.004215, 0.003941, 0.003657, 0.003529, 0.003462, 0.003457, 0.003479, 0.003513", \
            "0.007079, 0.006611, 0.006023, 0.005297, 0.004832, 0.004412, 0.004086, 0.003873, 0.003748", \
            "0.01294, 0.01212, 0.011, 0.009546, 0.008529, 0.007468, 0.006443, 0.005563, 0.004893", \
            "0.02539, 0.02415, 0.02228, 0.0196, 0.01763, 0.0155, 0.01323, 0.01099, 0.008953");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022394, 0.027993, 0.038819, 0.062516, 0.089896, 0.13505, 0.21056, 0.33633, 0.54589", \
            "0.035788, 0.043054, 0.054467, 0.07823, 0.10566, 0.15087, 0.22641, 0.3522, 0.56177", \
            "0.044159, 0.053901, 0.068958, 0.094048, 0.1215, 0.1667, 0.24225, 0.36805, 0.57763", \
            "0.054933, 0.06831, 0.089297, 0.12331, 0.15297, 0.19828, 0.27379, 0.39957, 0.60914", \
            "0.067326, 0.085859, 0.11535, 0.16399, 0.20645, 0.26103, 0.33733, 0.46307, 0.67248", \
            "0.078556, 0.10422, 0.14545, 0.21461, 0.2761, 0.35571, 0.45805, 0.59054, 0.8", \
            "0.081951, 0.11734, 0.1746, 0.27174, 0.35925, 0.47428, 0.6241, 0.81454, 1.0544", \
            "0.062843, 0.11134, 0.19032, 0.3254, 0.44824, 0.61146, 0.82707, 1.1057, 1.459");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016103, 0.023786, 0.039179, 0.073571, 0.11357, 0.17971, 0.29041, 0.47489, 0.78231", \
            "0.024075, 0.029399, 0.041844, 0.073751, 0.11361, 0.17973, 0.29042, 0.4749, 0.78232", \
            "0.032658, 0.039218, 0.050026, 0.07769, 0.11442, 0.17979, 0.29044, 0.47493, 0.78234", \
            "0.046742, 0.055606, 0.069489, 0.093801, 0.12462, 0.18304, 0.29048, 0.47493, 0.78237", \
            "0.069425, 0.081941, 0.10128, 0.13303, 0.16147, 0.20931, 0.30228, 0.47575, 0.7825", \
            "0.10554, 0.12375, 0.15152, 0.19644, 0.23613, 0.28828, 0.36409, 0.51104, 0.78903", \
            "0.16353, 0.19031, 0.23088, 0.29566, 0.3522, 0.42604, 0.52288, 0.65191, 0.88166", \
            "0.25896, 0.29829, 0.35798, 0.45281, 0.53468, 0.64043, 0.77828, 0.95724, 1.1901");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.053311, 0.070327, 0.10358, 0.17677, 0.26151, 0.4014, 0.63545, 1.0254, 1.6752", \
            "0.063644, 0.080575, 0.11397, 0.18755, 0.27259, 0.41274, 0.64698, 1.0371, 1.687", \
            "0.07344, 0.091263, 0.12455, 0.19814, 0.28328, 0.42358, 0.65796, 1.0482, 1.6981", \
            "0.087808, 0.10938, 0.14638, 0.21991, 0.30496, 0.44534, 0.67986, 1.0702, 1.7203", \
            "0.10982, 0.13713, 0.18237, 0.2649, 0.35007, 0.49018, 0.72459, 1.1149, 1.7651", \
            "0.146, 0.18064, 0.2378, 0.3398, 0.43861, 0.58286, 0.81648, 1.2061, 1.8558", \
            "0.20518, 0.25017, 0.32362, 0.45312, 0.57695, 0.75141, 1.0038, 1.3924, 2.0403", \
            "0.30056, 0.36001, 0.45672, 0.62518, 0.78394, 1.0053, 1.3179, 1.7611, 2.4169");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040843, 0.062866, 0.10678, 0.2047, 0.31863, 0.50703, 0.82246, 1.3482, 2.2243", \
            "0.041616, 0.062969, 0.10681, 0.20472, 0.31866, 0.50704, 0.82248, 1.3482, 2.2243", \
            "0.046755, 0.066184, 0.10742, 0.20477, 0.31869, 0.50707, 0.82248, 1.3482, 2.2244", \
            "0.058639, 0.078129, 0.11503, 0.2063, 0.31869, 0.50707, 0.8225, 1.3482, 2.2244", \
            "0.079307, 0.10059, 0.13951, 0.22164, 0.32553, 0.50765, 0.82269, 1.3483, 2.2244", \
            "0.11404, 0.13884, 0.18304, 0.27019, 0.36426, 0.52951, 0.82756, 1.3485, 2.2246", \
            "0.16951, 0.20072, 0.25419, 0.35563, 0.46013, 0.61923, 0.88579, 1.3689, 2.2251", \
            "0.2612, 0.30206, 0.37073, 0.49495, 0.61834, 0.80069, 1.0764, 1.5128, 2.2938");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007833, 0.007931, 0.008025, 0.008105, 0.008143, 0.008175, 0.008202, 0.008228, 0.008252", \
            "0.007665, 0.007755, 0.007878, 0.008012, 0.008084, 0.008144, 0.008192, 0.008231, 0.008264", \
            "0.007738, 0.007775, 0.007856, 0.007979, 0.008056, 0.008123, 0.008179, 0.008224, 0.008261", \
            "0.008143, 0.008077, 0.008038, 0.008059, 0.008099, 0.008148, 0.008193, 0.008233, 0.008268", \
            "0.009321, 0.009107, 0.008844, 0.008588, 0.008477, 0.008406, 0.008373, 0.008352, 0.008345", \
            "0.0121, 0.01171, 0.01114, 0.01038, 0.009907, 0.009487, 0.009152, 0.008904, 0.008721", \
            "0.01809, 0.01752, 0.0166, 0.01516, 0.01405, 0.01289, 0.0118, 0.01087, 0.01014", \
            "0.03047, 0.02972, 0.02845, 0.02624, 0.02431, 0.02199, 0.01944, 0.01697, 0.01477");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003198, 0.003315, 0.003432, 0.003529, 0.003571, 0.003601, 0.00362, 0.003633, 0.00364", \
            "0.002932, 0.003034, 0.003175, 0.003342, 0.003433, 0.003505, 0.003558, 0.003593, 0.003616", \
            "0.00287, 0.002942, 0.003057, 0.003223, 0.003331, 0.003427, 0.003503, 0.003557, 0.003592", \
            "0.002965, 0.002981, 0.003029, 0.003134, 0.003229, 0.003332, 0.003426, 0.003501, 0.003555", \
            "0.003658, 0.003535, 0.003418, 0.003335, 0.003325, 0.003353, 0.00341, 0.003472, 0.003528", \
            "0.005968, 0.005556, 0.005068, 0.004535, 0.004232, 0.003983, 0.003809, 0.003712, 0.003664", \
            "0.01151, 0.01073, 0.009664, 0.008303, 0.007403, 0.006518, 0.00571, 0.005047, 0.004559", \
            "0.02343, 0.02223, 0.02041, 0.01777, 0.01586, 0.01384, 0.01176, 0.009782, 0.00805");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023831, 0.029672, 0.040795, 0.064817, 0.092383, 0.1377, 0.21335, 0.33923, 0.54887", \
            "0.038294, 0.045164, 0.056415, 0.080493, 0.1081, 0.15345, 0.22912, 0.35501, 0.56467", \
            "0.048002, 0.057127, 0.071518, 0.09631, 0.12395, 0.16929, 0.24496, 0.37085, 0.58051", \
            "0.060914, 0.073399, 0.093317, 0.12623, 0.15543, 0.20086, 0.27653, 0.40238, 0.61202", \
            "0.076655, 0.093848, 0.12175, 0.16865, 0.21013, 0.26387, 0.34005, 0.46591, 0.67539", \
            "0.093311, 0.11691, 0.15569, 0.22216, 0.28202, 0.36028, 0.46148, 0.59342, 0.80293", \
            "0.10609, 0.13831, 0.19168, 0.28435, 0.36922, 0.48192, 0.62976, 0.81863, 1.0575", \
            "0.10418, 0.14795, 0.22086, 0.34848, 0.46657, 0.62538, 0.83725, 1.1128, 1.464");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018617, 0.026507, 0.041984, 0.076424, 0.11647, 0.18266, 0.29343, 0.47797, 0.78545", \
            "0.025414, 0.031106, 0.044128, 0.076557, 0.11649, 0.18268, 0.29345, 0.47798, 0.78547", \
            "0.034297, 0.040698, 0.051643, 0.079983, 0.11716, 0.18269, 0.29349, 0.478, 0.78548", \
            "0.0488, 0.057376, 0.070996, 0.095468, 0.12685, 0.18576, 0.2935, 0.47801, 0.78553", \
            "0.072096, 0.084227, 0.10316, 0.13453, 0.1629, 0.21138, 0.30463, 0.47883, 0.78565", \
            "0.10885, 0.1265, 0.15377, 0.19826, 0.23763, 0.28963, 0.36611, 0.51335, 0.79187", \
            "0.16711, 0.19303, 0.23288, 0.29727, 0.35373, 0.42754, 0.52422, 0.65329, 0.88398", \
            "0.26211, 0.30022, 0.35871, 0.45266, 0.53444, 0.6405, 0.77898, 0.9583, 1.1913");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060105, 0.077122, 0.11037, 0.18356, 0.2683, 0.4082, 0.64224, 1.0322, 1.682", \
            "0.070491, 0.087425, 0.12083, 0.19441, 0.27945, 0.4196, 0.65385, 1.0439, 1.6938", \
            "0.07979, 0.096933, 0.13022, 0.20382, 0.28897, 0.42928, 0.66366, 1.0539, 1.7038", \
            "0.092542, 0.1125, 0.14841, 0.22196, 0.30706, 0.4475, 0.68205, 1.0724, 1.7225", \
            "0.11115, 0.13581, 0.17785, 0.25854, 0.34401, 0.48425, 0.71885, 1.1092, 1.7595", \
            "0.13931, 0.17147, 0.22423, 0.31981, 0.41592, 0.56059, 0.79443, 1.1843, 1.8342", \
            "0.18818, 0.22986, 0.2977, 0.41697, 0.53205, 0.69877, 0.94903, 1.3388, 1.9868", \
            "0.268, 0.32322, 0.41281, 0.56798, 0.71359, 0.91724, 1.2109, 1.6434, 2.3011");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040842, 0.062872, 0.10678, 0.2047, 0.31863, 0.50703, 0.82246, 1.3482, 2.2243", \
            "0.041024, 0.062902, 0.10681, 0.20472, 0.31865, 0.50704, 0.82247, 1.3482, 2.2243", \
            "0.044183, 0.064677, 0.10698, 0.20473, 0.31866, 0.50705, 0.82248, 1.3482, 2.2243", \
            "0.053078, 0.073211, 0.11252, 0.20593, 0.31868, 0.50707, 0.8225, 1.3482, 2.2244", \
            "0.0712, 0.091856, 0.13148, 0.21782, 0.32447, 0.50782, 0.82265, 1.3482, 2.2244", \
            "0.108, 0.12957, 0.17035, 0.25722, 0.35562, 0.52611, 0.82775, 1.3485, 2.2246", \
            "0.16703, 0.19356, 0.2405, 0.33374, 0.43587, 0.59946, 0.87595, 1.3682, 2.2259", \
            "0.26058, 0.29524, 0.35545, 0.46709, 0.58052, 0.75475, 1.0329, 1.4865, 2.2878");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009992, 0.01005, 0.01011, 0.01017, 0.0102, 0.01024, 0.01028, 0.01032, 0.01037", \
            "0.009803, 0.009867, 0.009955, 0.01006, 0.01012, 0.01018, 0.01023, 0.01028, 0.01033", \
            "0.00986, 0.009885, 0.009942, 0.01003, 0.0101, 0.01016, 0.01022, 0.01027, 0.01032", \
            "0.01024, 0.01018, 0.01013, 0.01013, 0.01016, 0.0102, 0.01024, 0.01028, 0.01033", \
            "0.01141, 0.01121, 0.01095, 0.01069, 0.01057, 0.01049, 0.01044, 0.01042, 0.01041", \
            "0.01424, 0.01386, 0.01331, 0.01255, 0.01206, 0.01162, 0.01127, 0.011, 0.01081", \
            "0.02044, 0.01988, 0.01896, 0.01749, 0.01636, 0.01516, 0.01403, 0.01305, 0.01229", \
            "0.03336, 0.03261, 0.03133, 0.02906, 0.02706, 0.02465, 0.02198, 0.01938, 0.01708");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003198, 0.003315, 0.003432, 0.003529, 0.003571, 0.003601, 0.00362, 0.003633, 0.00364", \
            "0.002929, 0.003032, 0.003174, 0.003341, 0.003433, 0.003505, 0.003558, 0.003593, 0.003616", \
            "0.002842, 0.002922, 0.003044, 0.003216, 0.003327, 0.003425, 0.003501, 0.003556, 0.003592", \
            "0.002827, 0.002872, 0.002951, 0.003086, 0.003195, 0.003309, 0.003412, 0.003492, 0.00355", \
            "0.003225, 0.003173, 0.00314, 0.003148, 0.003188, 0.003257, 0.003346, 0.003431, 0.003503", \
            "0.005205, 0.00486, 0.004474, 0.004087, 0.003883, 0.003727, 0.003632, 0.003596, 0.003589", \
            "0.01087, 0.0101, 0.009026, 0.007696, 0.006861, 0.006075, 0.005377, 0.004816, 0.004409", \
            "0.02335, 0.02216, 0.02033, 0.01759, 0.01559, 0.0135, 0.01144, 0.009521, 0.00787");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024228, 0.030358, 0.041909, 0.066442, 0.094307, 0.13989, 0.21576, 0.34183, 0.55162", \
            "0.039596, 0.046323, 0.05763, 0.082122, 0.11001, 0.15561, 0.2315, 0.35757, 0.56737", \
            "0.050333, 0.059167, 0.0732, 0.097961, 0.12587, 0.17147, 0.24734, 0.37341, 0.58321", \
            "0.064941, 0.076939, 0.096238, 0.12844, 0.15741, 0.20302, 0.27892, 0.40494, 0.61472", \
            "0.08342, 0.099831, 0.12672, 0.17241, 0.21313, 0.26629, 0.34243, 0.46848, 0.67812", \
            "0.10474, 0.12702, 0.1641, 0.22853, 0.28718, 0.36426, 0.4645, 0.59603, 0.80566", \
            "0.12617, 0.15616, 0.20654, 0.29556, 0.37817, 0.48885, 0.63497, 0.82242, 1.0604", \
            "0.1413, 0.18146, 0.24934, 0.37034, 0.48403, 0.63866, 0.8469, 1.1196, 1.4688");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020659, 0.028868, 0.044628, 0.07919, 0.11926, 0.18549, 0.2963, 0.4809, 0.78846", \
            "0.026798, 0.032819, 0.046269, 0.079146, 0.11928, 0.1855, 0.29633, 0.48092, 0.78847", \
            "0.035929, 0.042188, 0.053352, 0.082291, 0.11973, 0.18553, 0.29634, 0.48094, 0.78849", \
            "0.050809, 0.059158, 0.072529, 0.0971, 0.12902, 0.18844, 0.29643, 0.48098, 0.78854", \
            "0.074705, 0.086499, 0.10505, 0.1361, 0.16432, 0.21325, 0.30726, 0.48172, 0.78864", \
            "0.11222, 0.12935, 0.15605, 0.20002, 0.23929, 0.29096, 0.36807, 0.5155, 0.79489", \
            "0.17128, 0.1963, 0.23524, 0.29894, 0.35523, 0.42869, 0.52573, 0.65474, 0.88614", \
            "0.26701, 0.30358, 0.3604, 0.45295, 0.53439, 0.64054, 0.77948, 0.95909, 1.1923");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.063345, 0.080367, 0.11362, 0.1868, 0.27154, 0.41143, 0.64548, 1.0354, 1.6852", \
            "0.073685, 0.090622, 0.12403, 0.19761, 0.28265, 0.4228, 0.65705, 1.0471, 1.697", \
            "0.082628, 0.099529, 0.13282, 0.20641, 0.29158, 0.43187, 0.66627, 1.0565, 1.7065", \
            "0.094798, 0.11364, 0.14865, 0.22217, 0.30728, 0.44772, 0.68228, 1.0726, 1.7228", \
            "0.11129, 0.13337, 0.17279, 0.25177, 0.33728, 0.47758, 0.7123, 1.1027, 1.753", \
            "0.13269, 0.16155, 0.20961, 0.29981, 0.3938, 0.53845, 0.7724, 1.1624, 1.8124", \
            "0.16696, 0.20522, 0.2674, 0.37737, 0.48564, 0.64687, 0.89528, 1.286, 1.934", \
            "0.22668, 0.27727, 0.35906, 0.50054, 0.63403, 0.82341, 1.1034, 1.5284, 2.1875");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040845, 0.062873, 0.10678, 0.2047, 0.31863, 0.50703, 0.82246, 1.3482, 2.2243", \
            "0.040897, 0.062887, 0.10681, 0.20473, 0.31865, 0.50704, 0.82247, 1.3482, 2.2243", \
            "0.0427, 0.063786, 0.10686, 0.20473, 0.31866, 0.50706, 0.8225, 1.3482, 2.2243", \
            "0.048867, 0.069681, 0.11065, 0.20554, 0.31868, 0.50707, 0.8225, 1.3482, 2.2244", \
            "0.062018, 0.083282, 0.12469, 0.21475, 0.32344, 0.50781, 0.82253, 1.3483, 2.2244", \
            "0.094766, 0.11559, 0.15624, 0.24593, 0.34874, 0.52339, 0.82778, 1.3485, 2.2247", \
            "0.15697, 0.17991, 0.22243, 0.31183, 0.41469, 0.58403, 0.86919, 1.3677, 2.2269", \
            "0.25123, 0.28097, 0.33439, 0.43674, 0.54419, 0.71538, 0.99919, 1.4687, 2.2835");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01195, 0.01199, 0.01203, 0.0121, 0.01214, 0.0122, 0.01226, 0.01232, 0.01239", \
            "0.0118, 0.01184, 0.01191, 0.01199, 0.01205, 0.01212, 0.01219, 0.01226, 0.01233", \
            "0.01186, 0.01187, 0.01191, 0.01198, 0.01204, 0.0121, 0.01217, 0.01224, 0.01231", \
            "0.01224, 0.01218, 0.01213, 0.01211, 0.01212, 0.01216, 0.0122, 0.01226, 0.01232", \
            "0.01341, 0.01322, 0.01297, 0.0127, 0.01257, 0.01248, 0.01243, 0.01241, 0.01241", \
            "0.01633, 0.01596, 0.0154, 0.01463, 0.01413, 0.01367, 0.0133, 0.01303, 0.01283", \
            "0.02282, 0.02224, 0.0213, 0.01978, 0.0186, 0.01736, 0.01617, 0.01516, 0.01436", \
            "0.03645, 0.03568, 0.03433, 0.03195, 0.02984, 0.02729, 0.02448, 0.02174, 0.01933");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003198, 0.003315, 0.003432, 0.003529, 0.003571, 0.003601, 0.00362, 0.003633, 0.00364", \
            "0.002928, 0.003032, 0.003174, 0.003341, 0.003433, 0.003505, 0.003558, 0.003593, 0.003616", \
            "0.002838, 0.00292, 0.003043, 0.003215, 0.003327, 0.003425, 0.003501, 0.003556, 0.003592", \
            "0.002788, 0.002843, 0.00293, 0.003073, 0.003187, 0.003304, 0.003409, 0.003491, 0.003549", \
            "0.00303, 0.003012, 0.003018, 0.003067, 0.003129, 0.003215, 0.003318, 0.003414, 0.003492", \
            "0.004695, 0.004415, 0.004109, 0.003823, 0.003683, 0.003585, 0.003537, 0.003535, 0.003554", \
            "0.01034, 0.009588, 0.008549, 0.007274, 0.006502, 0.005798, 0.005186, 0.004697, 0.004339", \
            "0.02355, 0.02236, 0.02049, 0.01766, 0.01556, 0.01341, 0.01134, 0.009465, 0.007864");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395477;
      rise_capacitance : 0.00395453;
      fall_capacitance : 0.00395477;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002928, -0.002928, -0.002928, -0.002927, -0.002927, -0.002926, -0.002925");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003715, 0.003715, 0.003715, 0.003716, 0.003716, 0.003717, 0.003718");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00390125;
      rise_capacitance : 0.00390125;
      fall_capacitance : 0.00383233;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.002969");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002973");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00389401;
      rise_capacitance : 0.00389401;
      fall_capacitance : 0.00381723;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.002969");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002973");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00389034;
      rise_capacitance : 0.00389034;
      fall_capacitance : 0.00380724;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.002969");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002972, 0.002973");
        }
      }
    }
  }
}
