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
  cell (sg13g2_nand4_1) {
    area : 10.8864;
    cell_leakage_power : 175.933;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 38.1686;
    }
    leakage_power () {
      when : "!A&!B&!C&D&Y";
      value : 37.1393;
    }
    leakage_power () {
      when : "!A&!B&C&!D&Y";
      value : 35.6424;
    }
    leakage_power () {
      when : "!A&!B&C&D&Y";
      value : 44.0325;
    }
    leakage_power () {
      when : "!A&B&!C&!D&Y";
      value : 35.1313;
    }
    leakage_power () {
      when : "!A&B&!C&D&Y";
      value : 41.9515;
    }
    leakage_power () {
      when : "!A&B&C&!D&Y";
      value : 39.9595;
    }
    leakage_power () {
      when : "!A&B&C&D&Y";
      value : 132.955;
    }
    leakage_power () {
      when : "A&!B&!C&!D&Y";
      value : 37.761;
    }
    leakage_power () {
      when : "A&!B&!C&D&Y";
      value : 44.1566;
    }
    leakage_power () {
      when : "A&!B&C&!D&Y";
      value : 42.0956;
    }
    leakage_power () {
      when : "A&!B&C&D&Y";
      value : 120.618;
    }
    leakage_power () {
      when : "A&B&!C&!D&Y";
      value : 44.861;
    }
    leakage_power () {
      when : "A&B&!C&D&Y";
      value : 118.967;
    }
    leakage_power () {
      when : "A&B&C&!D&Y";
      value : 118.457;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 1883.04;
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
          values ("0.039125, 0.052646, 0.07897, 0.13706, 0.20445, 0.31578, 0.50213, 0.81266, 1.3302", \
            "0.056254, 0.069912, 0.096497, 0.15484, 0.22236, 0.33379, 0.5202, 0.83077, 1.3483", \
            "0.072761, 0.087398, 0.11404, 0.17251, 0.2401, 0.3516, 0.53806, 0.84866, 1.3662", \
            "0.096672, 0.11808, 0.14908, 0.20766, 0.27534, 0.38689, 0.57343, 0.88408, 1.4017", \
            "0.12911, 0.1612, 0.20783, 0.27852, 0.34628, 0.45794, 0.64437, 0.95511, 1.4727", \
            "0.16962, 0.21763, 0.28842, 0.39613, 0.48525, 0.60062, 0.7873, 1.0978, 1.6153", \
            "0.21525, 0.28557, 0.39151, 0.55591, 0.69266, 0.86198, 1.0729, 1.3838, 1.901", \
            "0.25784, 0.35856, 0.51312, 0.75925, 0.96815, 1.2288, 1.5522, 1.9485, 2.4736");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033171, 0.051702, 0.088756, 0.17152, 0.26787, 0.42723, 0.69406, 1.1388, 1.8799", \
            "0.034646, 0.051723, 0.088765, 0.17154, 0.26789, 0.42724, 0.69407, 1.1388, 1.88", \
            "0.042246, 0.056069, 0.089315, 0.17159, 0.26791, 0.42726, 0.69409, 1.1388, 1.88", \
            "0.061991, 0.073565, 0.099443, 0.17274, 0.26792, 0.42732, 0.69409, 1.1388, 1.88", \
            "0.095175, 0.11172, 0.13717, 0.19358, 0.27535, 0.42733, 0.69428, 1.1388, 1.88", \
            "0.14852, 0.17381, 0.21085, 0.26964, 0.33079, 0.45544, 0.69825, 1.139, 1.8802", \
            "0.23233, 0.27158, 0.32905, 0.41625, 0.49009, 0.58871, 0.7796, 1.1624, 1.8805", \
            "0.36601, 0.42543, 0.51421, 0.65003, 0.76187, 0.90131, 1.0809, 1.37, 1.9687");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097805, 0.13817, 0.21721, 0.39192, 0.59464, 0.92956, 1.4901, 2.4242, 3.981", \
            "0.10696, 0.14786, 0.22783, 0.40354, 0.60676, 0.94206, 1.5029, 2.4372, 3.994", \
            "0.11893, 0.15956, 0.23963, 0.41579, 0.61934, 0.95492, 1.516, 2.4504, 4.0073", \
            "0.14603, 0.18523, 0.26472, 0.44094, 0.64476, 0.98069, 1.542, 2.4767, 4.0338", \
            "0.19074, 0.23874, 0.31855, 0.49353, 0.69711, 1.0332, 1.5947, 2.5297, 4.087", \
            "0.25297, 0.31818, 0.42214, 0.60373, 0.80558, 1.1405, 1.7017, 2.6365, 4.1939", \
            "0.33837, 0.42694, 0.569, 0.80941, 1.0303, 1.3613, 1.9196, 2.8528, 4.4092", \
            "0.45844, 0.5772, 0.76949, 1.0985, 1.3985, 1.8017, 2.3672, 3.2934, 4.8453");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097263, 0.14854, 0.2507, 0.47849, 0.74355, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.096983, 0.1485, 0.2507, 0.4785, 0.74356, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.096265, 0.14824, 0.25069, 0.47851, 0.74358, 1.1819, 1.9158, 3.1388, 5.1773", \
            "0.10522, 0.1507, 0.25034, 0.47851, 0.74358, 1.1819, 1.9158, 3.1389, 5.1773", \
            "0.13608, 0.17525, 0.26074, 0.47816, 0.74358, 1.1819, 1.9158, 3.1389, 5.1773", \
            "0.1884, 0.2367, 0.31725, 0.50242, 0.74778, 1.1819, 1.9158, 3.1389, 5.1774", \
            "0.27166, 0.33598, 0.43821, 0.61882, 0.82374, 1.2085, 1.9159, 3.139, 5.1775", \
            "0.4017, 0.48931, 0.62829, 0.8624, 1.0807, 1.4057, 2.0138, 3.1515, 5.1775");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003132, 0.003211, 0.00327, 0.003308, 0.003322, 0.003332, 0.003337, 0.003341, 0.003341", \
            "0.002996, 0.003105, 0.003212, 0.003296, 0.003331, 0.003354, 0.00337, 0.003379, 0.003383", \
            "0.002925, 0.00303, 0.003151, 0.003261, 0.00331, 0.003345, 0.003369, 0.003383, 0.003392", \
            "0.002873, 0.002951, 0.003066, 0.003197, 0.003265, 0.003317, 0.003354, 0.003377, 0.003393", \
            "0.002911, 0.002935, 0.003002, 0.003119, 0.003198, 0.003268, 0.003321, 0.003359, 0.003383", \
            "0.003167, 0.003114, 0.003084, 0.00311, 0.003161, 0.003223, 0.003283, 0.003333, 0.003366", \
            "0.003889, 0.003729, 0.003552, 0.003389, 0.003329, 0.003308, 0.00332, 0.003345, 0.003371", \
            "0.005606, 0.005293, 0.004889, 0.00441, 0.004124, 0.003882, 0.003702, 0.003587, 0.00352");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00248, 0.002542, 0.002592, 0.002629, 0.002645, 0.002655, 0.002661, 0.002665, 0.00267", \
            "0.002289, 0.002377, 0.002472, 0.002557, 0.002595, 0.002623, 0.002641, 0.002653, 0.002662", \
            "0.002211, 0.002289, 0.002391, 0.002499, 0.002553, 0.002594, 0.002622, 0.002641, 0.002655", \
            "0.00217, 0.002219, 0.002302, 0.002417, 0.002488, 0.002546, 0.00259, 0.00262, 0.002642", \
            "0.00223, 0.002234, 0.002265, 0.002343, 0.002411, 0.00248, 0.002541, 0.002586, 0.00262", \
            "0.002502, 0.002448, 0.002398, 0.002377, 0.002396, 0.002438, 0.002494, 0.002547, 0.002591", \
            "0.003223, 0.003086, 0.002919, 0.002732, 0.002636, 0.002573, 0.002551, 0.002562, 0.002589", \
            "0.00491, 0.004642, 0.004292, 0.003844, 0.003547, 0.003266, 0.003028, 0.002861, 0.002763");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045636, 0.059203, 0.085696, 0.14405, 0.21161, 0.3231, 0.50959, 0.82024, 1.3378", \
            "0.062777, 0.076539, 0.10325, 0.16178, 0.22944, 0.341, 0.52753, 0.83821, 1.3558", \
            "0.080227, 0.094014, 0.12082, 0.17946, 0.24717, 0.35879, 0.54536, 0.85606, 1.3737", \
            "0.10817, 0.127, 0.15589, 0.21467, 0.28243, 0.39411, 0.58072, 0.89147, 1.4091", \
            "0.14726, 0.17536, 0.2181, 0.28561, 0.35346, 0.46522, 0.65175, 0.96251, 1.4802", \
            "0.19788, 0.24009, 0.30492, 0.40716, 0.49361, 0.60801, 0.7947, 1.1052, 1.6227", \
            "0.25784, 0.32016, 0.41759, 0.57364, 0.70607, 0.87198, 1.0805, 1.3913, 1.9086", \
            "0.32038, 0.41027, 0.55313, 0.78735, 0.9897, 1.2449, 1.564, 1.957, 2.4812");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03925, 0.05786, 0.09503, 0.17798, 0.27448, 0.43399, 0.701, 1.1459, 1.8873", \
            "0.039668, 0.057877, 0.095059, 0.178, 0.27449, 0.434, 0.70101, 1.1459, 1.8873", \
            "0.045049, 0.060568, 0.09524, 0.17802, 0.27451, 0.43402, 0.70103, 1.1459, 1.8873", \
            "0.063212, 0.075347, 0.10358, 0.17882, 0.27452, 0.43404, 0.70106, 1.1459, 1.8873", \
            "0.096506, 0.11297, 0.13845, 0.19774, 0.281, 0.43416, 0.7012, 1.146, 1.8874", \
            "0.15065, 0.17548, 0.21229, 0.27116, 0.33418, 0.46059, 0.70452, 1.146, 1.8874", \
            "0.23514, 0.27411, 0.33109, 0.41792, 0.49176, 0.59132, 0.7842, 1.1685, 1.8877", \
            "0.36627, 0.42682, 0.51635, 0.65219, 0.76382, 0.9032, 1.0828, 1.3739, 1.9745");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12363, 0.16349, 0.24213, 0.41656, 0.61916, 0.95402, 1.5145, 2.4486, 4.0053", \
            "0.13524, 0.1756, 0.25494, 0.43007, 0.63303, 0.96815, 1.5288, 2.463, 4.0198", \
            "0.14796, 0.18831, 0.26786, 0.44339, 0.64661, 0.98193, 1.5428, 2.4771, 4.034", \
            "0.17369, 0.21385, 0.29337, 0.46922, 0.67273, 1.0084, 1.5695, 2.504, 4.061", \
            "0.21951, 0.26542, 0.34574, 0.52164, 0.72536, 1.0614, 1.6228, 2.5576, 4.1149", \
            "0.28553, 0.3464, 0.44564, 0.62853, 0.83233, 1.1685, 1.7303, 2.6654, 4.223", \
            "0.37412, 0.46011, 0.59633, 0.82774, 1.0485, 1.3848, 1.9467, 2.882, 4.4398", \
            "0.50218, 0.61981, 0.80836, 1.1261, 1.4144, 1.8092, 2.3831, 3.318, 4.8753");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097333, 0.14855, 0.2507, 0.47849, 0.74355, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.09734, 0.14855, 0.25071, 0.47851, 0.74357, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.097378, 0.14856, 0.2507, 0.47851, 0.74358, 1.1819, 1.9158, 3.1388, 5.1773", \
            "0.10062, 0.14903, 0.25071, 0.47852, 0.74359, 1.1819, 1.9158, 3.1389, 5.1773", \
            "0.12238, 0.1644, 0.25658, 0.47852, 0.74358, 1.1819, 1.9158, 3.1389, 5.1773", \
            "0.16939, 0.21474, 0.29699, 0.49456, 0.74639, 1.1819, 1.9158, 3.139, 5.1774", \
            "0.25398, 0.30882, 0.40184, 0.58347, 0.8015, 1.2006, 1.9159, 3.1389, 5.1775", \
            "0.38537, 0.45925, 0.58011, 0.79422, 1.009, 1.3507, 1.987, 3.1478, 5.1775");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005114, 0.005145, 0.005173, 0.0052, 0.005217, 0.005234, 0.005253, 0.005273, 0.005296", \
            "0.004991, 0.005055, 0.005121, 0.005181, 0.005212, 0.00524, 0.005266, 0.005291, 0.005316", \
            "0.004912, 0.004984, 0.005067, 0.005149, 0.005192, 0.00523, 0.005261, 0.00529, 0.005318", \
            "0.004841, 0.004903, 0.004992, 0.005094, 0.005153, 0.005204, 0.005246, 0.005283, 0.005314", \
            "0.004852, 0.004877, 0.004935, 0.005032, 0.0051, 0.005164, 0.00522, 0.005266, 0.005305", \
            "0.005068, 0.005035, 0.005016, 0.00504, 0.005083, 0.005138, 0.005197, 0.00525, 0.005294", \
            "0.005725, 0.005611, 0.005469, 0.005328, 0.005271, 0.005249, 0.005256, 0.005281, 0.005312", \
            "0.007302, 0.007082, 0.006765, 0.006347, 0.00608, 0.005847, 0.005668, 0.005551, 0.005485");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002633, 0.002672, 0.002706, 0.00273, 0.002741, 0.002748, 0.002752, 0.002755, 0.002759", \
            "0.002492, 0.002555, 0.002621, 0.00268, 0.002706, 0.002726, 0.002738, 0.002746, 0.002753", \
            "0.00242, 0.002482, 0.002559, 0.002637, 0.002675, 0.002705, 0.002725, 0.002738, 0.002748", \
            "0.00235, 0.002403, 0.002477, 0.00257, 0.002623, 0.002667, 0.0027, 0.002722, 0.002738", \
            "0.002306, 0.002342, 0.002398, 0.002485, 0.002548, 0.002607, 0.002657, 0.002693, 0.00272", \
            "0.002354, 0.002362, 0.002383, 0.002432, 0.00248, 0.002539, 0.002598, 0.002649, 0.00269", \
            "0.002734, 0.002672, 0.002608, 0.002558, 0.002545, 0.002553, 0.002581, 0.002622, 0.002664", \
            "0.004035, 0.003822, 0.003562, 0.003266, 0.003093, 0.002944, 0.002833, 0.002767, 0.002741");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049259, 0.063408, 0.090604, 0.14973, 0.21774, 0.32965, 0.51649, 0.82744, 1.3453", \
            "0.066389, 0.080652, 0.10799, 0.16723, 0.2353, 0.34725, 0.53413, 0.84509, 1.3629", \
            "0.084095, 0.098182, 0.12557, 0.18489, 0.253, 0.36499, 0.55188, 0.86287, 1.3807", \
            "0.11497, 0.13262, 0.16073, 0.22013, 0.28827, 0.40028, 0.58723, 0.89823, 1.4161", \
            "0.15896, 0.18502, 0.22553, 0.29117, 0.35937, 0.47146, 0.65828, 0.96927, 1.4872", \
            "0.21742, 0.25639, 0.31753, 0.41599, 0.50048, 0.61434, 0.80128, 1.112, 1.6297", \
            "0.28899, 0.34659, 0.43841, 0.58842, 0.7175, 0.88063, 1.0873, 1.3982, 1.9156", \
            "0.36833, 0.45147, 0.58628, 0.81151, 1.0086, 1.2592, 1.5746, 1.9649, 2.4884");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04479, 0.063487, 0.10074, 0.18377, 0.28035, 0.43998, 0.70712, 1.1522, 1.8937", \
            "0.044479, 0.063342, 0.10075, 0.18379, 0.28038, 0.43999, 0.70713, 1.1522, 1.8938", \
            "0.048363, 0.064938, 0.10068, 0.18382, 0.28039, 0.44, 0.70714, 1.1522, 1.8938", \
            "0.064868, 0.077638, 0.1075, 0.18429, 0.28042, 0.44005, 0.70715, 1.1522, 1.8938", \
            "0.098023, 0.11434, 0.13983, 0.20151, 0.28606, 0.44006, 0.70715, 1.1523, 1.8938", \
            "0.15255, 0.17688, 0.21343, 0.27229, 0.33696, 0.46516, 0.71044, 1.1525, 1.8939", \
            "0.23811, 0.27618, 0.33244, 0.41896, 0.49283, 0.59315, 0.78794, 1.1742, 1.894", \
            "0.36978, 0.42935, 0.51808, 0.65334, 0.76486, 0.90429, 1.0841, 1.377, 1.9794");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13868, 0.17854, 0.25718, 0.43161, 0.63422, 0.96907, 1.5296, 2.4637, 4.0204", \
            "0.15175, 0.19211, 0.27145, 0.44659, 0.64955, 0.98466, 1.5454, 2.4796, 4.0364", \
            "0.1651, 0.20546, 0.28502, 0.46055, 0.66379, 0.99911, 1.56, 2.4943, 4.0511", \
            "0.1906, 0.23075, 0.31027, 0.48612, 0.68964, 1.0253, 1.5864, 2.5209, 4.0779", \
            "0.23563, 0.27922, 0.3587, 0.53453, 0.73823, 1.0742, 1.6358, 2.5706, 4.1278", \
            "0.30185, 0.35599, 0.44931, 0.63047, 0.83421, 1.1703, 1.7322, 2.6674, 4.225", \
            "0.38948, 0.46595, 0.58919, 0.80803, 1.0266, 1.3634, 1.9253, 2.8608, 4.4186", \
            "0.50251, 0.6129, 0.78773, 1.0815, 1.3537, 1.7394, 2.3149, 3.2499, 4.8075");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097334, 0.14855, 0.2507, 0.47849, 0.74355, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.097343, 0.14856, 0.25071, 0.4785, 0.74356, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.097359, 0.14856, 0.2507, 0.47851, 0.74358, 1.1819, 1.9158, 3.1388, 5.1773", \
            "0.098093, 0.14867, 0.25071, 0.47851, 0.74358, 1.1819, 1.9158, 3.1388, 5.1773", \
            "0.11225, 0.15802, 0.25409, 0.47851, 0.74361, 1.1819, 1.9158, 3.1389, 5.1773", \
            "0.14837, 0.1954, 0.28366, 0.49062, 0.74593, 1.1819, 1.9158, 3.139, 5.1774", \
            "0.22463, 0.27646, 0.36915, 0.56127, 0.79036, 1.1986, 1.9162, 3.139, 5.1775", \
            "0.36377, 0.42703, 0.5351, 0.74094, 0.96223, 1.3228, 1.9789, 3.1498, 5.1774");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00642, 0.006438, 0.00646, 0.006491, 0.006517, 0.006548, 0.006586, 0.006628, 0.006674", \
            "0.006299, 0.006339, 0.006386, 0.006439, 0.006474, 0.006512, 0.006554, 0.006599, 0.006647", \
            "0.006224, 0.006274, 0.006336, 0.006405, 0.006448, 0.006494, 0.006539, 0.006588, 0.006637", \
            "0.006154, 0.006202, 0.006271, 0.006357, 0.006413, 0.006468, 0.006522, 0.006575, 0.006627", \
            "0.006155, 0.006178, 0.006227, 0.006311, 0.006373, 0.006436, 0.0065, 0.00656, 0.006617", \
            "0.006352, 0.006328, 0.006315, 0.006337, 0.006376, 0.006429, 0.006489, 0.006552, 0.006612", \
            "0.006981, 0.006887, 0.006764, 0.006638, 0.006585, 0.006563, 0.006571, 0.006599, 0.00664", \
            "0.008532, 0.00834, 0.008055, 0.007666, 0.007413, 0.007187, 0.007011, 0.006896, 0.006834");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002633, 0.002672, 0.002705, 0.00273, 0.002741, 0.002748, 0.002752, 0.002755, 0.002758", \
            "0.002492, 0.002554, 0.002621, 0.002679, 0.002706, 0.002725, 0.002738, 0.002746, 0.002753", \
            "0.00242, 0.002482, 0.002558, 0.002636, 0.002675, 0.002704, 0.002724, 0.002738, 0.002748", \
            "0.002348, 0.002401, 0.002476, 0.002569, 0.002623, 0.002667, 0.002699, 0.002722, 0.002738", \
            "0.002292, 0.002331, 0.002391, 0.002481, 0.002545, 0.002605, 0.002655, 0.002692, 0.002719", \
            "0.002283, 0.002305, 0.002342, 0.002406, 0.002462, 0.002526, 0.00259, 0.002644, 0.002687", \
            "0.002487, 0.002464, 0.002448, 0.002448, 0.002464, 0.002496, 0.002543, 0.002597, 0.002649", \
            "0.0035, 0.003341, 0.003157, 0.002962, 0.002855, 0.002768, 0.00271, 0.002685, 0.002689");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050454, 0.065381, 0.093571, 0.15383, 0.22251, 0.33502, 0.52239, 0.83378, 1.352", \
            "0.067874, 0.082729, 0.11094, 0.17125, 0.23996, 0.3525, 0.53988, 0.85128, 1.3695", \
            "0.086044, 0.10049, 0.12859, 0.18892, 0.25765, 0.3702, 0.55761, 0.86902, 1.3873", \
            "0.11898, 0.13607, 0.16401, 0.22421, 0.29296, 0.40552, 0.59294, 0.90437, 1.4226", \
            "0.16677, 0.19171, 0.23089, 0.2955, 0.36414, 0.47672, 0.66402, 0.97541, 1.4936", \
            "0.2315, 0.26853, 0.32726, 0.42309, 0.50611, 0.61975, 0.80713, 1.1183, 1.6363", \
            "0.31273, 0.36731, 0.45527, 0.6008, 0.72727, 0.88814, 1.0932, 1.4045, 1.9221", \
            "0.40652, 0.48514, 0.61413, 0.8324, 1.0252, 1.272, 1.5842, 1.972, 2.4951");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049651, 0.068717, 0.10624, 0.18941, 0.28602, 0.4457, 0.71293, 1.1581, 1.8998", \
            "0.048569, 0.068117, 0.10608, 0.18942, 0.28603, 0.44572, 0.71294, 1.1581, 1.8998", \
            "0.051633, 0.068992, 0.10568, 0.18939, 0.28605, 0.44573, 0.71296, 1.1581, 1.8999", \
            "0.066786, 0.080297, 0.11139, 0.18948, 0.2861, 0.4458, 0.71297, 1.1582, 1.8999", \
            "0.099961, 0.11611, 0.14172, 0.20518, 0.29087, 0.44576, 0.71312, 1.1582, 1.8998", \
            "0.15473, 0.17862, 0.21484, 0.27363, 0.33981, 0.46938, 0.71598, 1.1585, 1.9001", \
            "0.24126, 0.27847, 0.33395, 0.42006, 0.49393, 0.59492, 0.79181, 1.1794, 1.9001", \
            "0.37408, 0.43244, 0.52002, 0.65444, 0.76571, 0.90522, 1.0851, 1.3803, 1.9839");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14587, 0.18574, 0.26438, 0.4388, 0.64141, 0.97626, 1.5368, 2.4709, 4.0276", \
            "0.16041, 0.20077, 0.28013, 0.45526, 0.65822, 0.99333, 1.554, 2.4882, 4.045", \
            "0.17432, 0.21468, 0.29425, 0.46979, 0.673, 1.0083, 1.5692, 2.5035, 4.0604", \
            "0.2001, 0.24026, 0.31978, 0.49564, 0.69917, 1.0348, 1.5959, 2.5304, 4.0874", \
            "0.24528, 0.2872, 0.36647, 0.54229, 0.74599, 1.082, 1.6436, 2.5784, 4.1357", \
            "0.31143, 0.36099, 0.45031, 0.62994, 0.83363, 1.1697, 1.7316, 2.6669, 4.2245", \
            "0.40029, 0.46674, 0.57846, 0.78793, 1.0045, 1.3414, 1.9033, 2.8388, 4.3967", \
            "0.50571, 0.60479, 0.76209, 1.0322, 1.292, 1.6716, 2.2481, 3.1831, 4.7407");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097332, 0.14855, 0.2507, 0.47849, 0.74355, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.097343, 0.14855, 0.2507, 0.4785, 0.74356, 1.1819, 1.9157, 3.1388, 5.1773", \
            "0.09735, 0.14856, 0.25071, 0.47851, 0.74359, 1.1819, 1.9158, 3.1388, 5.1773", \
            "0.097528, 0.14858, 0.25071, 0.47852, 0.74359, 1.1819, 1.9158, 3.1389, 5.1773", \
            "0.10634, 0.15419, 0.25248, 0.47851, 0.74358, 1.1819, 1.9158, 3.1388, 5.1773", \
            "0.13212, 0.18132, 0.2744, 0.48758, 0.74536, 1.1819, 1.9158, 3.139, 5.1774", \
            "0.19149, 0.2437, 0.34063, 0.54464, 0.78248, 1.1969, 1.9165, 3.1389, 5.1775", \
            "0.32046, 0.37902, 0.48259, 0.69186, 0.92479, 1.3036, 1.9741, 3.1512, 5.1774");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007567, 0.007584, 0.00761, 0.007656, 0.007696, 0.007746, 0.007807, 0.007874, 0.007948", \
            "0.007465, 0.007495, 0.007535, 0.007593, 0.007639, 0.007693, 0.007755, 0.007825, 0.007898", \
            "0.007407, 0.007444, 0.007495, 0.007563, 0.007613, 0.007672, 0.007736, 0.007808, 0.007882", \
            "0.007352, 0.00739, 0.007447, 0.007525, 0.007585, 0.007649, 0.007719, 0.007792, 0.00787", \
            "0.00736, 0.007381, 0.007422, 0.007498, 0.007559, 0.007627, 0.007702, 0.00778, 0.007858", \
            "0.007554, 0.007534, 0.007524, 0.007546, 0.007583, 0.007638, 0.007705, 0.00778, 0.007858", \
            "0.008173, 0.00809, 0.007981, 0.007865, 0.007816, 0.007797, 0.007809, 0.007845, 0.007898", \
            "0.00972, 0.009544, 0.009279, 0.008911, 0.008669, 0.008449, 0.008277, 0.008167, 0.008112");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002633, 0.002672, 0.002705, 0.00273, 0.002741, 0.002748, 0.002752, 0.002755, 0.002758", \
            "0.002492, 0.002554, 0.002621, 0.002679, 0.002706, 0.002725, 0.002738, 0.002746, 0.002753", \
            "0.00242, 0.002482, 0.002558, 0.002636, 0.002675, 0.002704, 0.002724, 0.002737, 0.002748", \
            "0.002348, 0.002401, 0.002476, 0.002569, 0.002623, 0.002667, 0.002699, 0.002721, 0.002738", \
            "0.002289, 0.002329, 0.00239, 0.002481, 0.002545, 0.002605, 0.002655, 0.002692, 0.002719", \
            "0.002262, 0.002288, 0.00233, 0.002399, 0.002457, 0.002523, 0.002588, 0.002643, 0.002686", \
            "0.002379, 0.002374, 0.002378, 0.002401, 0.002429, 0.002472, 0.002527, 0.002587, 0.002643", \
            "0.003155, 0.003041, 0.002913, 0.002784, 0.002718, 0.002668, 0.002641, 0.002641, 0.002661");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355722;
      rise_capacitance : 0.00355698;
      fall_capacitance : 0.00355722;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001666, -0.001665, -0.001665, -0.001665, -0.001665, -0.001664, -0.001663");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002234, 0.002234, 0.002234, 0.002235, 0.002235, 0.002235, 0.002236");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00349667;
      rise_capacitance : 0.00349667;
      fall_capacitance : 0.00342397;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00348531;
      rise_capacitance : 0.00348531;
      fall_capacitance : 0.00340182;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00347919;
      rise_capacitance : 0.00347919;
      fall_capacitance : 0.00338755;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753, -0.001753");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754, 0.001754");
        }
      }
    }
  }
}
