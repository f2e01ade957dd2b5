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
  cell (sg13g2_nor2_2) {
    area : 10.8864;
    cell_leakage_power : 802.538;
    leakage_power () {
      when : "!A&!B&Y";
      value : 530.999;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 953.765;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 1244.48;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 480.906;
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051056, 0.065429, 0.0933, 0.1544, 0.22506, 0.34166, 0.53671, 0.86167, 1.4032", \
            "0.066989, 0.081197, 0.10912, 0.17054, 0.24146, 0.3583, 0.55354, 0.87862, 1.4202", \
            "0.081336, 0.095683, 0.12348, 0.18487, 0.25589, 0.37285, 0.56821, 0.8934, 1.4351", \
            "0.10129, 0.11964, 0.15057, 0.21192, 0.28292, 0.39999, 0.59551, 0.92085, 1.4626", \
            "0.12763, 0.15289, 0.19323, 0.26467, 0.33631, 0.45347, 0.64916, 0.97467, 1.5167", \
            "0.15621, 0.19387, 0.25171, 0.34723, 0.4356, 0.56015, 0.75629, 1.0821, 1.6242", \
            "0.18429, 0.23939, 0.32396, 0.46068, 0.58135, 0.7427, 0.96689, 1.2965, 1.8392", \
            "0.22163, 0.29663, 0.41391, 0.60735, 0.77859, 1.0026, 1.3, 1.7022, 2.2687");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030717, 0.04941, 0.08675, 0.17002, 0.26692, 0.42714, 0.69541, 1.1425, 1.8877", \
            "0.030849, 0.049452, 0.086753, 0.17005, 0.26694, 0.42716, 0.69543, 1.1425, 1.8877", \
            "0.034048, 0.050968, 0.086863, 0.17006, 0.26694, 0.42717, 0.69544, 1.1425, 1.8877", \
            "0.044674, 0.061071, 0.092968, 0.171, 0.26699, 0.42719, 0.69546, 1.1426, 1.8878", \
            "0.064862, 0.08349, 0.11673, 0.18584, 0.27373, 0.42786, 0.69564, 1.1426, 1.8877", \
            "0.10421, 0.12666, 0.1647, 0.23723, 0.31453, 0.45192, 0.70216, 1.1429, 1.8881", \
            "0.17519, 0.20306, 0.25048, 0.33606, 0.42149, 0.55087, 0.768, 1.17, 1.89", \
            "0.28498, 0.3223, 0.38694, 0.50087, 0.6076, 0.7582, 0.9819, 1.3333, 1.9765");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02749, 0.033829, 0.045711, 0.071111, 0.10014, 0.14778, 0.22723, 0.35939, 0.57943", \
            "0.045102, 0.05152, 0.063421, 0.088952, 0.11806, 0.16577, 0.24527, 0.37745, 0.59752", \
            "0.059451, 0.068205, 0.081596, 0.10706, 0.13618, 0.18393, 0.26345, 0.39566, 0.61574", \
            "0.080853, 0.093368, 0.11263, 0.14336, 0.17247, 0.22017, 0.29969, 0.4319, 0.65198", \
            "0.11124, 0.12965, 0.15825, 0.204, 0.24311, 0.29346, 0.37271, 0.50481, 0.72483", \
            "0.15191, 0.17901, 0.22179, 0.29114, 0.35056, 0.42551, 0.51987, 0.65177, 0.87135", \
            "0.20382, 0.24299, 0.30594, 0.41019, 0.50087, 0.61574, 0.76001, 0.93824, 1.1658", \
            "0.26785, 0.32318, 0.41347, 0.56639, 0.7023, 0.87735, 1.0992, 1.3736, 1.7093");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016808, 0.024358, 0.039222, 0.072311, 0.1108, 0.17442, 0.2809, 0.45829, 0.75384", \
            "0.020164, 0.026196, 0.039674, 0.072348, 0.11082, 0.17443, 0.28091, 0.4583, 0.75386", \
            "0.028406, 0.033731, 0.044433, 0.07338, 0.11088, 0.17446, 0.28095, 0.45831, 0.75386", \
            "0.042856, 0.050367, 0.061599, 0.083943, 0.11569, 0.17513, 0.28103, 0.45834, 0.7539", \
            "0.067349, 0.078649, 0.094947, 0.12022, 0.1437, 0.19123, 0.28553, 0.45848, 0.75399", \
            "0.10702, 0.12488, 0.15031, 0.18807, 0.21943, 0.25941, 0.32991, 0.47656, 0.7551", \
            "0.1694, 0.19779, 0.23856, 0.29851, 0.34666, 0.40566, 0.48049, 0.58716, 0.8123", \
            "0.26814, 0.31222, 0.37665, 0.47311, 0.55068, 0.6439, 0.75696, 0.89539, 1.0729");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006948, 0.00705, 0.007149, 0.007228, 0.007263, 0.007286, 0.007302, 0.007313, 0.007321", \
            "0.006757, 0.006839, 0.006948, 0.007076, 0.007145, 0.007202, 0.007244, 0.007272, 0.007292", \
            "0.006689, 0.006756, 0.006848, 0.006975, 0.007059, 0.007133, 0.007192, 0.007235, 0.007265", \
            "0.006627, 0.006678, 0.00675, 0.006859, 0.006942, 0.007029, 0.007109, 0.007173, 0.00722", \
            "0.006609, 0.006636, 0.006682, 0.006758, 0.006825, 0.006905, 0.006995, 0.007079, 0.007147", \
            "0.00682, 0.006783, 0.006761, 0.006766, 0.00679, 0.006832, 0.006895, 0.006975, 0.007056", \
            "0.007931, 0.007709, 0.00747, 0.007242, 0.007131, 0.00705, 0.007005, 0.006999, 0.00703", \
            "0.01131, 0.01079, 0.01011, 0.009299, 0.008799, 0.008345, 0.007955, 0.007647, 0.007431");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00217, 0.002221, 0.00227, 0.002313, 0.002337, 0.002361, 0.002384, 0.002409, 0.002436", \
            "0.002024, 0.002109, 0.002214, 0.002322, 0.002378, 0.002426, 0.002468, 0.002504, 0.002538", \
            "0.001967, 0.002041, 0.00215, 0.002284, 0.002361, 0.002427, 0.002483, 0.002529, 0.00257", \
            "0.001993, 0.00203, 0.002106, 0.002233, 0.002323, 0.002408, 0.002481, 0.002542, 0.002594", \
            "0.002239, 0.002218, 0.002213, 0.002259, 0.002321, 0.002398, 0.002479, 0.002549, 0.00261", \
            "0.00296, 0.002862, 0.002736, 0.002606, 0.002557, 0.002545, 0.002568, 0.00261, 0.002657", \
            "0.004684, 0.004485, 0.00419, 0.003781, 0.00351, 0.003266, 0.003076, 0.002954, 0.002891", \
            "0.008469, 0.008152, 0.007641, 0.006834, 0.006205, 0.005528, 0.004864, 0.004287, 0.003837");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039814, 0.054852, 0.08336, 0.14495, 0.21581, 0.33254, 0.52767, 0.85268, 1.3942", \
            "0.053424, 0.067787, 0.096109, 0.1581, 0.22936, 0.34647, 0.5419, 0.86712, 1.4088", \
            "0.065769, 0.082667, 0.1105, 0.17226, 0.24357, 0.36085, 0.55646, 0.88183, 1.4236", \
            "0.082155, 0.10542, 0.14016, 0.2016, 0.27268, 0.38994, 0.58568, 0.91123, 1.4532", \
            "0.10379, 0.13619, 0.18474, 0.26186, 0.33295, 0.44969, 0.64513, 0.9707, 1.5128", \
            "0.13131, 0.17576, 0.2439, 0.35324, 0.44814, 0.57211, 0.7666, 1.0914, 1.633", \
            "0.16566, 0.22548, 0.31891, 0.47291, 0.60845, 0.78384, 1.0119, 1.336, 1.876", \
            "0.2071, 0.28686, 0.41273, 0.62419, 0.81473, 1.0653, 1.3921, 1.8117, 2.3679");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030656, 0.049403, 0.086745, 0.17002, 0.26692, 0.42714, 0.69541, 1.1425, 1.8877", \
            "0.03314, 0.049578, 0.086765, 0.17005, 0.26693, 0.42716, 0.69543, 1.1425, 1.8877", \
            "0.042769, 0.055879, 0.08804, 0.17005, 0.26696, 0.42717, 0.69545, 1.1425, 1.8877", \
            "0.058614, 0.075057, 0.10091, 0.17261, 0.26699, 0.42724, 0.69549, 1.1426, 1.8877", \
            "0.083003, 0.10473, 0.13778, 0.1974, 0.27809, 0.42806, 0.69556, 1.1426, 1.8878", \
            "0.12081, 0.15136, 0.19709, 0.27057, 0.33864, 0.46329, 0.70367, 1.143, 1.888", \
            "0.18083, 0.22282, 0.28741, 0.39086, 0.48091, 0.60106, 0.79614, 1.1772, 1.8885", \
            "0.28119, 0.33749, 0.42599, 0.57242, 0.7011, 0.86736, 1.0865, 1.4014, 2.0013");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022741, 0.029013, 0.040675, 0.065686, 0.094443, 0.14183, 0.22105, 0.35301, 0.5729", \
            "0.038297, 0.046319, 0.058231, 0.083515, 0.11245, 0.15998, 0.2393, 0.37134, 0.59127", \
            "0.048963, 0.060113, 0.075801, 0.10148, 0.13047, 0.17807, 0.25747, 0.38955, 0.60952", \
            "0.064171, 0.080326, 0.10318, 0.13709, 0.16655, 0.21416, 0.29361, 0.42576, 0.64576", \
            "0.084658, 0.10852, 0.14269, 0.19368, 0.23531, 0.28725, 0.36646, 0.49855, 0.71853", \
            "0.11055, 0.1455, 0.19654, 0.27396, 0.3376, 0.41592, 0.51299, 0.64525, 0.8649", \
            "0.14117, 0.1913, 0.26604, 0.38227, 0.4795, 0.59994, 0.74862, 0.92996, 1.1591", \
            "0.17413, 0.24446, 0.35136, 0.5217, 0.66749, 0.85111, 1.0801, 1.3599, 1.6997");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011047, 0.018435, 0.033196, 0.066171, 0.10457, 0.16808, 0.27441, 0.45164, 0.74702", \
            "0.017765, 0.022226, 0.034276, 0.066197, 0.10458, 0.16809, 0.27442, 0.45165, 0.74703", \
            "0.025936, 0.031505, 0.040642, 0.067757, 0.10462, 0.16816, 0.27444, 0.45167, 0.74704", \
            "0.040031, 0.047995, 0.059394, 0.079963, 0.11035, 0.16893, 0.27448, 0.45167, 0.74706", \
            "0.063494, 0.07578, 0.092679, 0.11808, 0.14067, 0.18634, 0.27936, 0.45198, 0.74722", \
            "0.1014, 0.12079, 0.14742, 0.1858, 0.21721, 0.25715, 0.32545, 0.47053, 0.74826", \
            "0.16271, 0.19272, 0.23488, 0.29585, 0.34438, 0.40335, 0.47787, 0.58354, 0.80651", \
            "0.26486, 0.30957, 0.37448, 0.4711, 0.54867, 0.64183, 0.75456, 0.89315, 1.0697");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00634, 0.00653, 0.006712, 0.006854, 0.006912, 0.006952, 0.006979, 0.006996, 0.007008", \
            "0.006131, 0.006248, 0.006418, 0.006626, 0.006741, 0.006834, 0.006901, 0.006947, 0.006977", \
            "0.006114, 0.006184, 0.006305, 0.006495, 0.006624, 0.006742, 0.006835, 0.006903, 0.00695", \
            "0.006193, 0.006207, 0.006258, 0.006378, 0.00649, 0.006616, 0.006734, 0.00683, 0.006901", \
            "0.006484, 0.006427, 0.006385, 0.006387, 0.00643, 0.006512, 0.006621, 0.006732, 0.006826", \
            "0.007244, 0.00708, 0.006901, 0.006723, 0.006642, 0.006601, 0.006615, 0.006676, 0.006758", \
            "0.009028, 0.00869, 0.008284, 0.007814, 0.007523, 0.007258, 0.007045, 0.00691, 0.00686", \
            "0.01298, 0.01239, 0.0116, 0.01063, 0.009968, 0.009302, 0.008657, 0.008089, 0.007644");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0009836, -0.0007279, -0.0005148, -0.0003725, -0.0003195, -0.000285, -0.0002622, -0.0002466, -0.0002344", \
            "-0.001292, -0.00108, -0.000808, -0.0005427, -0.0004199, -0.000332, -0.0002721, -0.0002321, -0.0002046", \
            "-0.001363, -0.001216, -0.0009808, -0.000688, -0.0005286, -0.000405, -0.0003162, -0.0002559, -0.0002149", \
            "-0.001319, -0.001261, -0.001121, -0.000867, -0.000688, -0.0005269, -0.0004001, -0.0003088, -0.0002456", \
            "-0.001024, -0.001067, -0.001067, -0.0009596, -0.000827, -0.0006688, -0.0005137, -0.0003906, -0.0002993", \
            "-0.0002108, -0.0003755, -0.0005508, -0.0006883, -0.0007088, -0.000663, -0.000565, -0.0004494, -0.0003478", \
            "0.001674, 0.001352, 0.0009396, 0.0004531, 0.0001682, -6.019e-5, -0.0002012, -0.0002523, -0.0002424", \
            "0.005751, 0.005232, 0.0045, 0.0035, 0.002803, 0.002102, 0.001453, 0.0009244, 0.0005462");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00610967;
      rise_capacitance : 0.00607785;
      fall_capacitance : 0.00610967;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002642, -0.002864, -0.002914, -0.002955, -0.00299, -0.003018, -0.003041");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003005, 0.003024, 0.003036, 0.00305, 0.003066, 0.003082, 0.0031");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633589;
      rise_capacitance : 0.00633557;
      fall_capacitance : 0.00633589;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006778, -0.0006777, -0.0006776, -0.0006774, -0.000677, -0.0006762, -0.0006746");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00069, 0.0006901, 0.0006902, 0.0006904, 0.0006909, 0.0006918, 0.0006935");
        }
      }
    }
  }
}
