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
  cell (sg13g2_and3_2) {
    area : 12.7008;
    cell_leakage_power : 1052.53;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 979.875;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 986.218;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 984.501;
    }
    leakage_power () {
      when : "!A&B&C&!X";
      value : 1059.29;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 986.365;
    }
    leakage_power () {
      when : "A&!B&C&!X";
      value : 1049.34;
    }
    leakage_power () {
      when : "A&B&!C&!X";
      value : 1048.08;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 1326.59;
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
      function : "A&B&C";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.16367, 0.19666, 0.23427, 0.30073, 0.37093, 0.48368, 0.67077, 0.98174, 1.4995", \
            "0.17577, 0.20874, 0.2463, 0.31274, 0.38295, 0.49571, 0.6828, 0.99378, 1.5116", \
            "0.18919, 0.22216, 0.25972, 0.32607, 0.39628, 0.50905, 0.69616, 1.0071, 1.5249", \
            "0.21753, 0.25045, 0.28794, 0.35425, 0.42448, 0.53725, 0.72438, 1.0354, 1.5532", \
            "0.27518, 0.3085, 0.34607, 0.41235, 0.4827, 0.59541, 0.78251, 1.0936, 1.6114", \
            "0.36276, 0.40128, 0.44168, 0.50988, 0.58109, 0.69405, 0.88069, 1.1915, 1.7093", \
            "0.48142, 0.52859, 0.57626, 0.64858, 0.7202, 0.8336, 1.0218, 1.3325, 1.8491", \
            "0.63999, 0.69723, 0.75739, 0.84195, 0.91694, 1.0304, 1.2171, 1.5287, 2.047");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.04307, 0.065744, 0.099942, 0.17636, 0.26844, 0.42465, 0.68992, 1.1342, 1.8752", \
            "0.043069, 0.065759, 0.099983, 0.17641, 0.26847, 0.42467, 0.68993, 1.1342, 1.8753", \
            "0.04307, 0.065793, 0.10004, 0.17645, 0.26851, 0.42469, 0.68995, 1.1342, 1.8753", \
            "0.043072, 0.065845, 0.10013, 0.1766, 0.26857, 0.42478, 0.68995, 1.1342, 1.8753", \
            "0.046607, 0.067851, 0.10121, 0.17716, 0.26889, 0.42484, 0.69011, 1.1342, 1.8753", \
            "0.061574, 0.081405, 0.11154, 0.18372, 0.27306, 0.42736, 0.69124, 1.1343, 1.8755", \
            "0.085492, 0.10731, 0.13417, 0.19783, 0.28289, 0.43397, 0.69545, 1.1383, 1.8768", \
            "0.12099, 0.14653, 0.17586, 0.23075, 0.30465, 0.44601, 0.70203, 1.1432, 1.8827");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.099659, 0.12281, 0.15067, 0.20324, 0.26139, 0.35646, 0.51508, 0.7791, 1.2189", \
            "0.11684, 0.13991, 0.16773, 0.22034, 0.27851, 0.37359, 0.53221, 0.79624, 1.2361", \
            "0.13427, 0.15725, 0.18505, 0.23767, 0.29588, 0.39099, 0.54963, 0.81367, 1.2535", \
            "0.16894, 0.19179, 0.21959, 0.27224, 0.33053, 0.42573, 0.5844, 0.84848, 1.2883", \
            "0.22749, 0.25289, 0.28189, 0.33486, 0.39334, 0.48856, 0.6472, 0.91129, 1.3512", \
            "0.30824, 0.33931, 0.37203, 0.42759, 0.4867, 0.58212, 0.74094, 1.0046, 1.4443", \
            "0.41265, 0.45212, 0.49196, 0.55303, 0.61326, 0.70877, 0.86765, 1.1323, 1.5716", \
            "0.54135, 0.5911, 0.64225, 0.71501, 0.77977, 0.87658, 1.0347, 1.2984, 1.7394");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025812, 0.04302, 0.070562, 0.13343, 0.20869, 0.33487, 0.54726, 0.90164, 1.4924", \
            "0.025815, 0.043086, 0.070618, 0.13346, 0.20872, 0.33488, 0.54727, 0.90165, 1.4924", \
            "0.025834, 0.043158, 0.070691, 0.13348, 0.20872, 0.3349, 0.5473, 0.90166, 1.4924", \
            "0.026335, 0.04354, 0.070906, 0.13359, 0.20878, 0.33494, 0.54731, 0.90167, 1.4924", \
            "0.034209, 0.049538, 0.074643, 0.13512, 0.20953, 0.33519, 0.54741, 0.9018, 1.4924", \
            "0.04886, 0.063995, 0.086902, 0.14314, 0.21471, 0.33804, 0.54849, 0.90232, 1.4927", \
            "0.071937, 0.088838, 0.11003, 0.15975, 0.22613, 0.34524, 0.5536, 0.90576, 1.4944", \
            "0.1067, 0.12721, 0.14984, 0.19362, 0.25137, 0.36081, 0.5625, 0.9114, 1.5006");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007219, 0.007309, 0.007491, 0.007723, 0.007842, 0.00793, 0.00799, 0.008031, 0.008065", \
            "0.0071, 0.00719, 0.007368, 0.007596, 0.007717, 0.007806, 0.007869, 0.007911, 0.007945", \
            "0.007033, 0.007122, 0.007293, 0.007511, 0.007632, 0.007725, 0.007793, 0.007838, 0.007875", \
            "0.006979, 0.007055, 0.007202, 0.007401, 0.007523, 0.007626, 0.007706, 0.007762, 0.007806", \
            "0.007055, 0.007059, 0.007161, 0.007329, 0.00745, 0.007565, 0.007661, 0.007733, 0.00779", \
            "0.007433, 0.007289, 0.007319, 0.007434, 0.007537, 0.007651, 0.007767, 0.007854, 0.007925", \
            "0.008387, 0.00798, 0.007899, 0.00793, 0.007997, 0.00809, 0.008198, 0.00831, 0.008399", \
            "0.01046, 0.009636, 0.009363, 0.009259, 0.009263, 0.00931, 0.009391, 0.009492, 0.009593");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007338, 0.007683, 0.007969, 0.008161, 0.008229, 0.008272, 0.0083, 0.008321, 0.008338", \
            "0.007238, 0.007562, 0.007841, 0.008047, 0.008123, 0.008169, 0.008199, 0.008219, 0.008236", \
            "0.007161, 0.00745, 0.007711, 0.007932, 0.008021, 0.008079, 0.008116, 0.008141, 0.008161", \
            "0.007072, 0.00729, 0.007523, 0.007762, 0.007876, 0.007958, 0.008013, 0.00805, 0.008078", \
            "0.007102, 0.007211, 0.007392, 0.007622, 0.007757, 0.007868, 0.007947, 0.008002, 0.008043", \
            "0.007413, 0.007366, 0.007465, 0.00765, 0.007784, 0.007913, 0.008023, 0.008099, 0.008155", \
            "0.008291, 0.007996, 0.00797, 0.008066, 0.008173, 0.008294, 0.008416, 0.008526, 0.008605", \
            "0.01028, 0.009605, 0.009376, 0.009323, 0.009365, 0.009448, 0.009555, 0.009667, 0.009774");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18041, 0.21339, 0.25099, 0.31745, 0.38766, 0.50041, 0.6875, 0.99847, 1.5163", \
            "0.19502, 0.228, 0.26556, 0.33202, 0.40223, 0.51499, 0.70208, 1.013, 1.5308", \
            "0.20925, 0.24223, 0.27982, 0.34621, 0.41641, 0.52918, 0.71628, 1.0272, 1.545", \
            "0.23713, 0.27008, 0.30763, 0.37397, 0.44418, 0.55696, 0.74409, 1.0551, 1.5729", \
            "0.2923, 0.32538, 0.36293, 0.42928, 0.49963, 0.61232, 0.79947, 1.1104, 1.6283", \
            "0.3804, 0.41766, 0.458, 0.52642, 0.59749, 0.71041, 0.89731, 1.2081, 1.7258", \
            "0.5041, 0.54891, 0.59549, 0.66858, 0.74095, 0.85485, 1.0426, 1.3532, 1.8701", \
            "0.67173, 0.7267, 0.78491, 0.86928, 0.94566, 1.0606, 1.2481, 1.5593, 2.0766");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043071, 0.065744, 0.099946, 0.17636, 0.26844, 0.42465, 0.68992, 1.1342, 1.8752", \
            "0.043069, 0.065788, 0.099999, 0.1764, 0.26847, 0.42467, 0.68993, 1.1342, 1.8753", \
            "0.043071, 0.065784, 0.10008, 0.17645, 0.26849, 0.4247, 0.68996, 1.1342, 1.8753", \
            "0.04307, 0.065781, 0.10012, 0.17651, 0.26852, 0.42474, 0.68995, 1.1342, 1.8753", \
            "0.044965, 0.066825, 0.10068, 0.17684, 0.26892, 0.42501, 0.68998, 1.1343, 1.8753", \
            "0.055316, 0.076928, 0.10898, 0.1822, 0.27204, 0.42625, 0.69081, 1.1347, 1.8754", \
            "0.075311, 0.097969, 0.12789, 0.19544, 0.28166, 0.43291, 0.69485, 1.1374, 1.8769", \
            "0.10739, 0.1335, 0.16468, 0.22513, 0.30266, 0.44524, 0.70183, 1.1417, 1.8817");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10857, 0.13212, 0.16039, 0.21346, 0.27191, 0.36724, 0.5261, 0.79035, 1.2304", \
            "0.12581, 0.14932, 0.17755, 0.23065, 0.28911, 0.38445, 0.54332, 0.80756, 1.2476", \
            "0.14332, 0.16678, 0.19499, 0.24807, 0.30655, 0.40192, 0.5608, 0.82506, 1.2651", \
            "0.17832, 0.20164, 0.22983, 0.28295, 0.3415, 0.43692, 0.59585, 0.86014, 1.3002", \
            "0.24099, 0.26606, 0.29493, 0.34823, 0.40695, 0.50246, 0.66141, 0.9257, 1.3658", \
            "0.32962, 0.35997, 0.39229, 0.44776, 0.50701, 0.60268, 0.76183, 1.0259, 1.4658", \
            "0.44585, 0.48431, 0.5232, 0.58366, 0.64394, 0.73967, 0.89871, 1.1639, 1.6036", \
            "0.59055, 0.63915, 0.6887, 0.75975, 0.82388, 0.92067, 1.0792, 1.3435, 1.7847");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026796, 0.044074, 0.071604, 0.13439, 0.20956, 0.33564, 0.54796, 0.90229, 1.493", \
            "0.026797, 0.044137, 0.071657, 0.13442, 0.20958, 0.33565, 0.54797, 0.9023, 1.493", \
            "0.026806, 0.044185, 0.071778, 0.13444, 0.20959, 0.33567, 0.54798, 0.90231, 1.493", \
            "0.027003, 0.0444, 0.071915, 0.13464, 0.20972, 0.33569, 0.54805, 0.90233, 1.493", \
            "0.03311, 0.048705, 0.074379, 0.13549, 0.21038, 0.33619, 0.54825, 0.90238, 1.493", \
            "0.046759, 0.062012, 0.085439, 0.14246, 0.21449, 0.33786, 0.54967, 0.90283, 1.4933", \
            "0.068593, 0.085258, 0.10677, 0.15764, 0.22453, 0.34489, 0.55317, 0.90569, 1.4955", \
            "0.10125, 0.1213, 0.14368, 0.18827, 0.24767, 0.35946, 0.56211, 0.91183, 1.4996");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007348, 0.007439, 0.007621, 0.007854, 0.007975, 0.008063, 0.008123, 0.008163, 0.008196", \
            "0.007267, 0.007357, 0.007538, 0.00777, 0.007892, 0.007982, 0.008042, 0.008084, 0.008115", \
            "0.007215, 0.007305, 0.007482, 0.007709, 0.007831, 0.007923, 0.007986, 0.008029, 0.008061", \
            "0.007156, 0.00724, 0.007401, 0.007615, 0.007738, 0.007836, 0.007907, 0.007957, 0.007994", \
            "0.007146, 0.007181, 0.007307, 0.007497, 0.007624, 0.007734, 0.00782, 0.007883, 0.007931", \
            "0.007303, 0.007227, 0.007291, 0.007435, 0.007551, 0.00767, 0.007781, 0.00786, 0.007922", \
            "0.007892, 0.007603, 0.007567, 0.007632, 0.007715, 0.00782, 0.007935, 0.008043, 0.008126", \
            "0.009501, 0.008838, 0.008638, 0.008578, 0.008602, 0.008665, 0.008755, 0.00886, 0.008961");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008971, 0.00928, 0.009566, 0.009794, 0.009889, 0.00996, 0.01001, 0.01006, 0.0101", \
            "0.00888, 0.009178, 0.009459, 0.009695, 0.009795, 0.009868, 0.009924, 0.00997, 0.01001", \
            "0.008818, 0.009093, 0.009359, 0.0096, 0.009711, 0.009792, 0.009854, 0.009904, 0.009947", \
            "0.008743, 0.008961, 0.009197, 0.00945, 0.009581, 0.009683, 0.009761, 0.009821, 0.009872", \
            "0.008769, 0.008885, 0.009071, 0.009313, 0.009463, 0.009592, 0.009693, 0.009772, 0.009835", \
            "0.009058, 0.009027, 0.009133, 0.00933, 0.009478, 0.009623, 0.009755, 0.009854, 0.009934", \
            "0.00989, 0.009627, 0.009611, 0.009721, 0.009839, 0.009976, 0.01012, 0.01025, 0.01035", \
            "0.01179, 0.01116, 0.01096, 0.01092, 0.01097, 0.01107, 0.01119, 0.01132, 0.01146");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18792, 0.2209, 0.2585, 0.32497, 0.39518, 0.50794, 0.69503, 1.006, 1.5238", \
            "0.20408, 0.23707, 0.27464, 0.3411, 0.41132, 0.52408, 0.71117, 1.0221, 1.5399", \
            "0.21875, 0.25173, 0.28934, 0.35573, 0.42594, 0.5387, 0.7258, 1.0368, 1.5545", \
            "0.24574, 0.27871, 0.31629, 0.38267, 0.45286, 0.56562, 0.75271, 1.0637, 1.5815", \
            "0.29665, 0.32966, 0.36722, 0.43358, 0.50397, 0.61671, 0.80382, 1.1148, 1.6326", \
            "0.37894, 0.41531, 0.4553, 0.52354, 0.59452, 0.70747, 0.89451, 1.2053, 1.723", \
            "0.49745, 0.5401, 0.5855, 0.65854, 0.73125, 0.84526, 1.0328, 1.3431, 1.8601", \
            "0.65457, 0.70739, 0.76367, 0.84757, 0.92477, 1.0408, 1.2288, 1.5397, 2.0563");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.043071, 0.065741, 0.099943, 0.17636, 0.26844, 0.42465, 0.68992, 1.1342, 1.8752", \
            "0.04307, 0.065789, 0.099985, 0.17639, 0.26846, 0.42466, 0.68993, 1.1342, 1.8753", \
            "0.04307, 0.065791, 0.10003, 0.17642, 0.26851, 0.42468, 0.68995, 1.1342, 1.8753", \
            "0.043071, 0.065771, 0.10007, 0.17661, 0.26867, 0.42472, 0.68997, 1.1342, 1.8753", \
            "0.044184, 0.066401, 0.10047, 0.17682, 0.26865, 0.42493, 0.69001, 1.1343, 1.8753", \
            "0.051819, 0.074204, 0.10724, 0.18105, 0.27147, 0.42604, 0.69072, 1.1347, 1.8754", \
            "0.067463, 0.090888, 0.12294, 0.19328, 0.28024, 0.43207, 0.69381, 1.1367, 1.8766", \
            "0.097163, 0.12359, 0.15634, 0.221, 0.30118, 0.44524, 0.7015, 1.14, 1.8804");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.11476, 0.13888, 0.16769, 0.22144, 0.28032, 0.37605, 0.53525, 0.7998, 1.2401", \
            "0.13207, 0.15616, 0.18493, 0.2387, 0.29759, 0.39332, 0.55253, 0.81708, 1.2574", \
            "0.1497, 0.17374, 0.20249, 0.25623, 0.31514, 0.4109, 0.57011, 0.83467, 1.275", \
            "0.18501, 0.2089, 0.23759, 0.29132, 0.35027, 0.44607, 0.60534, 0.86992, 1.3103", \
            "0.25068, 0.27572, 0.30469, 0.35842, 0.41758, 0.51336, 0.6726, 0.93724, 1.3776", \
            "0.34567, 0.3757, 0.40789, 0.46349, 0.52295, 0.61881, 0.77834, 1.0427, 1.483", \
            "0.47188, 0.50972, 0.5481, 0.60833, 0.66873, 0.76473, 0.92434, 1.1895, 1.6298", \
            "0.63112, 0.67892, 0.7275, 0.79761, 0.86149, 0.95844, 1.1174, 1.3822, 1.824");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027978, 0.045392, 0.072994, 0.1358, 0.2109, 0.33685, 0.549, 0.90319, 1.4938", \
            "0.027977, 0.045418, 0.07304, 0.13583, 0.21092, 0.33686, 0.54901, 0.9032, 1.4938", \
            "0.027972, 0.045443, 0.0731, 0.13588, 0.21094, 0.33689, 0.54902, 0.90321, 1.4938", \
            "0.027963, 0.045526, 0.073158, 0.13594, 0.21095, 0.33693, 0.54903, 0.90323, 1.4938", \
            "0.032799, 0.048582, 0.074709, 0.13648, 0.2112, 0.33712, 0.54915, 0.90334, 1.4938", \
            "0.045778, 0.061127, 0.084939, 0.1424, 0.21483, 0.33901, 0.5504, 0.9038, 1.4942", \
            "0.066728, 0.08326, 0.10497, 0.15671, 0.22458, 0.34509, 0.554, 0.907, 1.4959", \
            "0.098176, 0.1179, 0.14011, 0.18545, 0.24588, 0.35871, 0.56202, 0.91156, 1.5002");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007348, 0.007439, 0.007621, 0.007856, 0.007979, 0.008068, 0.008127, 0.008166, 0.008197", \
            "0.007267, 0.007357, 0.007538, 0.007772, 0.007896, 0.007987, 0.008047, 0.008086, 0.008118", \
            "0.007214, 0.007305, 0.007484, 0.007714, 0.007838, 0.00793, 0.007992, 0.008033, 0.008065", \
            "0.007154, 0.007242, 0.007412, 0.007634, 0.007756, 0.007852, 0.007919, 0.007965, 0.007999", \
            "0.007123, 0.007177, 0.00732, 0.007526, 0.007652, 0.007759, 0.007836, 0.007892, 0.007934", \
            "0.007197, 0.007168, 0.007262, 0.007432, 0.007556, 0.007673, 0.007776, 0.007845, 0.007898", \
            "0.007582, 0.007382, 0.00739, 0.007491, 0.007592, 0.007708, 0.007823, 0.007921, 0.007999", \
            "0.008883, 0.008346, 0.008199, 0.008181, 0.008224, 0.008304, 0.008406, 0.008517, 0.008612");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01003, 0.01031, 0.0106, 0.01086, 0.01098, 0.01108, 0.01116, 0.01124, 0.01131", \
            "0.009946, 0.01023, 0.01051, 0.01078, 0.0109, 0.011, 0.01108, 0.01116, 0.01123", \
            "0.009902, 0.01017, 0.01044, 0.0107, 0.01083, 0.01094, 0.01103, 0.01111, 0.01118", \
            "0.009848, 0.01007, 0.01031, 0.01058, 0.01073, 0.01085, 0.01095, 0.01104, 0.01112", \
            "0.009882, 0.01001, 0.0102, 0.01046, 0.01063, 0.01077, 0.0109, 0.011, 0.01109", \
            "0.01016, 0.01015, 0.01026, 0.01048, 0.01064, 0.0108, 0.01096, 0.01108, 0.01118", \
            "0.01097, 0.01073, 0.01073, 0.01085, 0.01098, 0.01114, 0.0113, 0.01146, 0.01158", \
            "0.01283, 0.01224, 0.01205, 0.01203, 0.0121, 0.01221, 0.01235, 0.01251, 0.01267");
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
          values ("-0.001209, -0.001209, -0.001209, -0.001208, -0.001207, -0.001206, -0.001203");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001733, 0.001733, 0.001733, 0.001733, 0.001734, 0.001736, 0.001738");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279369;
      rise_capacitance : 0.00279369;
      fall_capacitance : 0.00272966;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001305, -0.001304, -0.001304, -0.001304, -0.001304, -0.001303, -0.001301");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001317, 0.001317, 0.001317, 0.001317, 0.001318, 0.001319, 0.001321");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00278389;
      rise_capacitance : 0.00278389;
      fall_capacitance : 0.00271058;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001304, -0.001304, -0.001304, -0.001304, -0.001303, -0.001302, -0.0013");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001317, 0.001317, 0.001317, 0.001317, 0.001318, 0.001319, 0.001321");
        }
      }
    }
  }
}
