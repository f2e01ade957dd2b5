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
  cell (sg13g2_and3_2) {
    area : 12.7008;
    cell_leakage_power : 196.029;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 208.581;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 194.604;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 191.377;
    }
    leakage_power () {
      when : "!A&B&C&!X";
      value : 191.285;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 194.226;
    }
    leakage_power () {
      when : "A&!B&C&!X";
      value : 189.337;
    }
    leakage_power () {
      when : "A&B&!C&!X";
      value : 189.036;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 209.786;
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
          values ("0.10193, 0.12259, 0.14651, 0.18896, 0.23382, 0.30582, 0.42524, 0.6237, 0.95413", \
            "0.11447, 0.13512, 0.15902, 0.20144, 0.24628, 0.31829, 0.43772, 0.63619, 0.96663", \
            "0.12824, 0.14888, 0.17274, 0.21514, 0.25998, 0.33199, 0.45144, 0.64992, 0.98037", \
            "0.15647, 0.17704, 0.20087, 0.24329, 0.28811, 0.36009, 0.47954, 0.67804, 1.0085", \
            "0.20156, 0.22429, 0.24929, 0.29264, 0.33782, 0.40976, 0.52903, 0.72741, 1.0579", \
            "0.26376, 0.29043, 0.31851, 0.36335, 0.40904, 0.48163, 0.60109, 0.79943, 1.1296", \
            "0.34816, 0.37955, 0.41355, 0.46328, 0.50985, 0.58227, 0.70198, 0.90025, 1.2304", \
            "0.4647, 0.50105, 0.54298, 0.60353, 0.65476, 0.72855, 0.84826, 1.0464, 1.3766");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026793, 0.041622, 0.063875, 0.11345, 0.17308, 0.27415, 0.44576, 0.73318, 1.2126", \
            "0.026793, 0.041707, 0.064012, 0.11352, 0.17309, 0.27417, 0.44577, 0.73318, 1.2126", \
            "0.026792, 0.041707, 0.064133, 0.11358, 0.17316, 0.27418, 0.44578, 0.7332, 1.2127", \
            "0.027805, 0.042257, 0.064512, 0.11395, 0.17329, 0.27424, 0.44581, 0.73322, 1.2127", \
            "0.035116, 0.048559, 0.069133, 0.11677, 0.17549, 0.27513, 0.44598, 0.73335, 1.2128", \
            "0.047178, 0.061072, 0.079446, 0.12353, 0.18046, 0.27939, 0.44923, 0.7349, 1.2131", \
            "0.06495, 0.080422, 0.099312, 0.13774, 0.18936, 0.28421, 0.45202, 0.73928, 1.2163", \
            "0.091968, 0.10878, 0.13109, 0.1676, 0.21214, 0.2983, 0.45936, 0.74192, 1.2194");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.066451, 0.081019, 0.098305, 0.1303, 0.16526, 0.22219, 0.31707, 0.47494, 0.7379", \
            "0.082835, 0.097316, 0.11456, 0.14658, 0.18158, 0.23853, 0.33342, 0.49129, 0.75426", \
            "0.09944, 0.11383, 0.13109, 0.16316, 0.19818, 0.25516, 0.35007, 0.50796, 0.77094", \
            "0.12837, 0.1438, 0.16146, 0.19376, 0.22879, 0.28576, 0.38067, 0.53858, 0.80156", \
            "0.16902, 0.18721, 0.20678, 0.24046, 0.27606, 0.33325, 0.42788, 0.58566, 0.84858", \
            "0.22225, 0.24453, 0.26755, 0.30379, 0.34008, 0.3977, 0.49326, 0.65071, 0.91317", \
            "0.28865, 0.31589, 0.34452, 0.38628, 0.42452, 0.48264, 0.57777, 0.73671, 0.99975", \
            "0.36725, 0.39994, 0.43639, 0.48839, 0.53219, 0.59349, 0.68946, 0.84794, 1.1135");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016479, 0.027099, 0.043785, 0.081502, 0.12664, 0.2025, 0.33044, 0.54406, 0.90019", \
            "0.016484, 0.027241, 0.043894, 0.081543, 0.12667, 0.20251, 0.33045, 0.54406, 0.90019", \
            "0.016632, 0.027346, 0.044146, 0.081652, 0.12674, 0.20252, 0.33047, 0.54408, 0.9002", \
            "0.020229, 0.029948, 0.045551, 0.082466, 0.127, 0.20269, 0.33053, 0.54411, 0.90023", \
            "0.027566, 0.037236, 0.051775, 0.086596, 0.12982, 0.20434, 0.33111, 0.54433, 0.90035", \
            "0.039155, 0.049622, 0.06318, 0.094856, 0.13578, 0.2088, 0.33402, 0.54622, 0.90098", \
            "0.056683, 0.068726, 0.08277, 0.11081, 0.14759, 0.21612, 0.33968, 0.54972, 0.90497", \
            "0.083676, 0.097393, 0.11423, 0.14185, 0.17387, 0.23568, 0.35135, 0.55656, 0.908");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009196, 0.009246, 0.009462, 0.009762, 0.009921, 0.01004, 0.01012, 0.01017, 0.0102", \
            "0.009018, 0.009067, 0.009271, 0.009552, 0.009713, 0.009837, 0.009922, 0.009977, 0.01001", \
            "0.008952, 0.008991, 0.009171, 0.00943, 0.009591, 0.009726, 0.009823, 0.009889, 0.009932", \
            "0.009033, 0.008993, 0.009116, 0.009341, 0.009498, 0.009642, 0.009759, 0.009844, 0.009901", \
            "0.009498, 0.00926, 0.009286, 0.009437, 0.009578, 0.009731, 0.009857, 0.00996, 0.01003", \
            "0.01066, 0.01007, 0.00995, 0.009985, 0.01008, 0.01021, 0.01036, 0.01047, 0.01055", \
            "0.01314, 0.01202, 0.01165, 0.01151, 0.01151, 0.01158, 0.0117, 0.01182, 0.01191", \
            "0.01819, 0.01639, 0.01556, 0.01512, 0.01499, 0.01494, 0.01498, 0.01507, 0.01515");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009313, 0.009732, 0.01011, 0.01037, 0.01047, 0.01053, 0.01056, 0.01058, 0.0106", \
            "0.009134, 0.009493, 0.009839, 0.01013, 0.01025, 0.01032, 0.01037, 0.0104, 0.01041", \
            "0.009044, 0.009324, 0.009641, 0.009955, 0.0101, 0.0102, 0.01026, 0.0103, 0.01032", \
            "0.00909, 0.009232, 0.009481, 0.009795, 0.009965, 0.01009, 0.01019, 0.01024, 0.01028", \
            "0.009478, 0.009408, 0.009554, 0.009817, 0.009999, 0.01016, 0.01028, 0.01036, 0.01042", \
            "0.01057, 0.01016, 0.01015, 0.0103, 0.01046, 0.01062, 0.01079, 0.01089, 0.01096", \
            "0.01304, 0.0121, 0.01183, 0.0118, 0.01188, 0.01201, 0.01216, 0.01233, 0.01243", \
            "0.01814, 0.01654, 0.01578, 0.01544, 0.01538, 0.0154, 0.0155, 0.01563, 0.01576");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1126, 0.13325, 0.15717, 0.19963, 0.24449, 0.31649, 0.4359, 0.63436, 0.96479", \
            "0.12621, 0.14687, 0.17078, 0.21322, 0.25808, 0.33008, 0.4495, 0.64796, 0.97839", \
            "0.13934, 0.15999, 0.18389, 0.22633, 0.27117, 0.34317, 0.4626, 0.66107, 0.99151", \
            "0.16527, 0.18587, 0.20974, 0.25219, 0.29701, 0.36902, 0.48848, 0.68696, 1.0174", \
            "0.20814, 0.23054, 0.25563, 0.29903, 0.34409, 0.4161, 0.53536, 0.73388, 1.0643", \
            "0.26953, 0.29533, 0.32322, 0.36865, 0.41463, 0.48741, 0.60664, 0.80499, 1.1352", \
            "0.35364, 0.38424, 0.41763, 0.46793, 0.51538, 0.58844, 0.70842, 0.90574, 1.2357", \
            "0.4725, 0.50829, 0.54948, 0.60992, 0.66211, 0.73743, 0.85791, 1.0565, 1.386");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026795, 0.041624, 0.063873, 0.11345, 0.17308, 0.27415, 0.44576, 0.73318, 1.2126", \
            "0.026794, 0.041704, 0.06395, 0.11349, 0.17311, 0.27417, 0.44577, 0.73318, 1.2126", \
            "0.02679, 0.041662, 0.064106, 0.11363, 0.17317, 0.2742, 0.44579, 0.73319, 1.2126", \
            "0.027298, 0.041984, 0.064256, 0.11387, 0.17342, 0.2743, 0.44584, 0.73322, 1.2127", \
            "0.032325, 0.046729, 0.068091, 0.11632, 0.17489, 0.27515, 0.44613, 0.73339, 1.2127", \
            "0.04208, 0.056763, 0.076946, 0.12251, 0.17974, 0.27844, 0.44882, 0.73462, 1.2131", \
            "0.058189, 0.074323, 0.094576, 0.13579, 0.18856, 0.28383, 0.45121, 0.73848, 1.2155", \
            "0.08237, 0.10013, 0.12348, 0.16316, 0.20986, 0.2974, 0.4595, 0.7418, 1.2183");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.072352, 0.087186, 0.10473, 0.13704, 0.17219, 0.22928, 0.32429, 0.48227, 0.74534", \
            "0.088821, 0.1036, 0.12111, 0.15344, 0.1886, 0.2457, 0.34072, 0.49872, 0.76179", \
            "0.10555, 0.12026, 0.13778, 0.17015, 0.20532, 0.26245, 0.35749, 0.5155, 0.77858", \
            "0.13638, 0.15165, 0.16933, 0.20182, 0.23704, 0.29419, 0.38925, 0.54727, 0.81036", \
            "0.18118, 0.19905, 0.21845, 0.2521, 0.28776, 0.34504, 0.44003, 0.59794, 0.86097", \
            "0.24063, 0.26248, 0.28509, 0.32109, 0.35736, 0.41502, 0.51082, 0.66848, 0.93124", \
            "0.31559, 0.34237, 0.37025, 0.41123, 0.44926, 0.50743, 0.60292, 0.76216, 1.024", \
            "0.40636, 0.43855, 0.47369, 0.52374, 0.56644, 0.62698, 0.72288, 0.88149, 1.1469");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017132, 0.027801, 0.044455, 0.082103, 0.12717, 0.20295, 0.33082, 0.54439, 0.90049", \
            "0.017133, 0.027912, 0.044629, 0.082181, 0.12719, 0.20296, 0.33082, 0.5444, 0.9005", \
            "0.017205, 0.027989, 0.044743, 0.082228, 0.12728, 0.20298, 0.33085, 0.54441, 0.90051", \
            "0.019741, 0.029634, 0.045641, 0.082997, 0.12771, 0.2032, 0.33092, 0.54446, 0.90054", \
            "0.026616, 0.036298, 0.051141, 0.086406, 0.12994, 0.20438, 0.33134, 0.54463, 0.90066", \
            "0.037669, 0.048004, 0.061687, 0.093942, 0.1355, 0.20782, 0.33461, 0.54652, 0.90133", \
            "0.054211, 0.066006, 0.079915, 0.10857, 0.14643, 0.21552, 0.33832, 0.5492, 0.90393", \
            "0.078856, 0.0923, 0.10842, 0.13599, 0.16864, 0.23199, 0.34875, 0.55759, 0.91119");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009306, 0.009356, 0.009572, 0.009874, 0.01004, 0.01015, 0.01023, 0.01028, 0.01031", \
            "0.00917, 0.00922, 0.009431, 0.009724, 0.009887, 0.01001, 0.01009, 0.01014, 0.01017", \
            "0.009099, 0.009144, 0.00934, 0.009617, 0.00978, 0.009908, 0.009998, 0.01005, 0.01009", \
            "0.009083, 0.009076, 0.009229, 0.009484, 0.009648, 0.009785, 0.009891, 0.009963, 0.01001", \
            "0.009282, 0.009131, 0.009203, 0.009395, 0.009554, 0.00971, 0.00983, 0.009921, 0.009983", \
            "0.01001, 0.009579, 0.009518, 0.009603, 0.009719, 0.009868, 0.01002, 0.01012, 0.0102", \
            "0.01198, 0.01106, 0.01079, 0.0107, 0.01074, 0.01083, 0.01096, 0.01111, 0.01121", \
            "0.01639, 0.01483, 0.01416, 0.01382, 0.01373, 0.01372, 0.01378, 0.01388, 0.01396");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01136, 0.01173, 0.0121, 0.0124, 0.01252, 0.01261, 0.01268, 0.01272, 0.01276", \
            "0.01121, 0.01154, 0.01188, 0.0122, 0.01234, 0.01244, 0.01251, 0.01256, 0.0126", \
            "0.01113, 0.0114, 0.01171, 0.01204, 0.0122, 0.01232, 0.01241, 0.01247, 0.01252", \
            "0.01117, 0.01132, 0.01157, 0.01189, 0.01207, 0.01222, 0.01234, 0.01242, 0.01248", \
            "0.01154, 0.01149, 0.01163, 0.0119, 0.0121, 0.01228, 0.01242, 0.01252, 0.0126", \
            "0.01259, 0.01221, 0.01221, 0.01237, 0.01253, 0.01272, 0.01289, 0.01302, 0.01312", \
            "0.01497, 0.0141, 0.01385, 0.01383, 0.01391, 0.01405, 0.01422, 0.01441, 0.01454", \
            "0.01985, 0.01834, 0.01765, 0.01733, 0.01727, 0.01731, 0.01742, 0.01756, 0.01773");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1175, 0.13816, 0.16207, 0.20454, 0.2494, 0.3214, 0.44082, 0.63927, 0.9697", \
            "0.13161, 0.15228, 0.17621, 0.21865, 0.26351, 0.33551, 0.45493, 0.65339, 0.98382", \
            "0.14414, 0.1648, 0.18873, 0.23119, 0.27603, 0.34804, 0.46746, 0.66592, 0.99635", \
            "0.16754, 0.18815, 0.21205, 0.25458, 0.29945, 0.37142, 0.49086, 0.68932, 1.0198", \
            "0.20617, 0.22822, 0.25314, 0.29642, 0.34154, 0.4136, 0.53294, 0.73135, 1.0618", \
            "0.26253, 0.28734, 0.31474, 0.36017, 0.40633, 0.47896, 0.59821, 0.79649, 1.1267", \
            "0.33846, 0.36791, 0.40033, 0.45052, 0.49847, 0.57193, 0.6918, 0.88907, 1.2193", \
            "0.44217, 0.47731, 0.5177, 0.57795, 0.63093, 0.70746, 0.82866, 1.0273, 1.3564");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026794, 0.041623, 0.063876, 0.11345, 0.17307, 0.27415, 0.44576, 0.73318, 1.2126", \
            "0.026792, 0.041685, 0.063968, 0.11348, 0.17311, 0.27416, 0.44577, 0.73318, 1.2126", \
            "0.026792, 0.041708, 0.064038, 0.11355, 0.17314, 0.27417, 0.44578, 0.7332, 1.2127", \
            "0.027049, 0.041868, 0.064213, 0.11366, 0.17328, 0.27424, 0.4458, 0.73319, 1.2127", \
            "0.030693, 0.045457, 0.067169, 0.11564, 0.1746, 0.27502, 0.44613, 0.73339, 1.2128", \
            "0.038004, 0.053224, 0.074552, 0.12135, 0.17899, 0.27813, 0.44848, 0.73427, 1.2131", \
            "0.05235, 0.068777, 0.090077, 0.13391, 0.18771, 0.28364, 0.45133, 0.73757, 1.2156", \
            "0.07597, 0.094248, 0.1183, 0.16028, 0.20964, 0.29855, 0.46045, 0.74172, 1.2196");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.076453, 0.091651, 0.10954, 0.14229, 0.17773, 0.23509, 0.33032, 0.48849, 0.75172", \
            "0.093044, 0.1082, 0.12606, 0.15882, 0.19426, 0.25163, 0.34688, 0.50505, 0.76828", \
            "0.10992, 0.12501, 0.14285, 0.17563, 0.21109, 0.26847, 0.36373, 0.52192, 0.78515", \
            "0.14207, 0.15737, 0.17524, 0.20809, 0.24353, 0.30091, 0.39618, 0.55439, 0.81763", \
            "0.19023, 0.20801, 0.2274, 0.26119, 0.297, 0.35455, 0.44964, 0.60781, 0.87101", \
            "0.25496, 0.27658, 0.29898, 0.33495, 0.37138, 0.42934, 0.52521, 0.68315, 0.94603", \
            "0.33768, 0.36413, 0.3916, 0.4322, 0.47021, 0.52847, 0.62405, 0.78398, 1.0453", \
            "0.44012, 0.47192, 0.50635, 0.55548, 0.59761, 0.65801, 0.75409, 0.91325, 1.1776");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017914, 0.028666, 0.045367, 0.083034, 0.12806, 0.20375, 0.33149, 0.54494, 0.90095", \
            "0.017915, 0.028764, 0.045517, 0.083097, 0.1281, 0.20375, 0.3315, 0.54494, 0.90095", \
            "0.017904, 0.028773, 0.045602, 0.083202, 0.12815, 0.20379, 0.33151, 0.54496, 0.90096", \
            "0.019673, 0.029765, 0.046141, 0.083536, 0.12828, 0.20384, 0.33159, 0.545, 0.90097", \
            "0.026249, 0.035987, 0.051046, 0.086359, 0.13006, 0.20505, 0.33211, 0.54527, 0.90109", \
            "0.036895, 0.047165, 0.060961, 0.093687, 0.13548, 0.20818, 0.33473, 0.54646, 0.90194", \
            "0.05288, 0.064533, 0.078374, 0.10745, 0.14581, 0.21537, 0.33921, 0.54913, 0.90455", \
            "0.076205, 0.089528, 0.10537, 0.13286, 0.1666, 0.23041, 0.34888, 0.55667, 0.91175");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009306, 0.009357, 0.009572, 0.009877, 0.01004, 0.01016, 0.01024, 0.01028, 0.01031", \
            "0.00917, 0.009221, 0.009434, 0.009732, 0.009896, 0.01002, 0.0101, 0.01015, 0.01017", \
            "0.009098, 0.009146, 0.009352, 0.009639, 0.009802, 0.009926, 0.01001, 0.01006, 0.0101", \
            "0.009055, 0.009069, 0.009244, 0.009519, 0.009683, 0.009815, 0.009911, 0.009974, 0.01001", \
            "0.009149, 0.009057, 0.009169, 0.009398, 0.009565, 0.009718, 0.009828, 0.009906, 0.009957", \
            "0.009614, 0.009305, 0.009307, 0.009446, 0.009587, 0.009751, 0.009892, 0.009989, 0.01006", \
            "0.0112, 0.01046, 0.01027, 0.01025, 0.01031, 0.01043, 0.01057, 0.01071, 0.0108", \
            "0.01538, 0.014, 0.01344, 0.01316, 0.0131, 0.01311, 0.0132, 0.01332, 0.01339");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0127, 0.01303, 0.0134, 0.01373, 0.01389, 0.014, 0.0141, 0.01417, 0.01423", \
            "0.01258, 0.01289, 0.01324, 0.01357, 0.01374, 0.01386, 0.01396, 0.01404, 0.01411", \
            "0.01253, 0.01279, 0.01311, 0.01345, 0.01363, 0.01377, 0.01389, 0.01398, 0.01405", \
            "0.01258, 0.01273, 0.01298, 0.01332, 0.01352, 0.01369, 0.01383, 0.01394, 0.01402", \
            "0.01294, 0.0129, 0.01306, 0.01334, 0.01355, 0.01374, 0.01391, 0.01404, 0.01414", \
            "0.01397, 0.01362, 0.01362, 0.0138, 0.01397, 0.01417, 0.01438, 0.01453, 0.01465", \
            "0.01632, 0.01549, 0.01526, 0.01525, 0.01535, 0.0155, 0.01569, 0.01588, 0.01603", \
            "0.02117, 0.01972, 0.01908, 0.01878, 0.01874, 0.01879, 0.01891, 0.01909, 0.01932");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00300031;
      rise_capacitance : 0.00300015;
      fall_capacitance : 0.00300031;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001674, -0.001674, -0.001673, -0.001673, -0.001673, -0.001672, -0.00167");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002246, 0.002246, 0.002247, 0.002247, 0.002247, 0.002248, 0.002249");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295205;
      rise_capacitance : 0.00295205;
      fall_capacitance : 0.00288317;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001724");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294429;
      rise_capacitance : 0.00294429;
      fall_capacitance : 0.002867;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001724, 0.001724");
        }
      }
    }
  }
}
