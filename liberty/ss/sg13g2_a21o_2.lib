/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a21o_2) {
    area : 14.5152;
    cell_leakage_power : 915.053;
    leakage_power () {
      when : "!A1&!A2&!B1&!X";
      value : 1125.66;
    }
    leakage_power () {
      when : "!A1&!A2&B1&X";
      value : 697.486;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!X";
      value : 1215.32;
    }
    leakage_power () {
      when : "!A1&A2&B1&X";
      value : 691.994;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!X";
      value : 1202.98;
    }
    leakage_power () {
      when : "A1&!A2&B1&X";
      value : 691.994;
    }
    leakage_power () {
      when : "A1&A2&!B1&X";
      value : 1164.87;
    }
    leakage_power () {
      when : "A1&A2&B1&X";
      value : 530.125;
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
      function : "(A1&A2)|B1";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12542, 0.15158, 0.18354, 0.24517, 0.31384, 0.42611, 0.6132, 0.92432, 1.4424", \
            "0.14009, 0.16623, 0.19814, 0.25977, 0.32846, 0.44074, 0.62783, 0.93896, 1.457", \
            "0.15545, 0.18158, 0.21349, 0.27503, 0.34373, 0.45603, 0.64314, 0.95429, 1.4723", \
            "0.18691, 0.21292, 0.24475, 0.30628, 0.37498, 0.48734, 0.67447, 0.98564, 1.5037", \
            "0.24589, 0.2732, 0.30538, 0.36681, 0.43573, 0.5479, 0.73502, 1.0462, 1.5643", \
            "0.33093, 0.36344, 0.39805, 0.4605, 0.52969, 0.64212, 0.82865, 1.1397, 1.6578", \
            "0.44458, 0.48567, 0.52665, 0.592, 0.66081, 0.77308, 0.96031, 1.2706, 1.7886", \
            "0.59171, 0.64338, 0.69575, 0.7706, 0.84097, 0.95256, 1.139, 1.4503, 1.9678");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031002, 0.051267, 0.085248, 0.16448, 0.25937, 0.41798, 0.68449, 1.129, 1.8701", \
            "0.031005, 0.051327, 0.085298, 0.16453, 0.25939, 0.418, 0.68451, 1.129, 1.8701", \
            "0.031001, 0.051312, 0.085378, 0.16456, 0.25942, 0.41801, 0.68452, 1.1291, 1.8701", \
            "0.031037, 0.051411, 0.085471, 0.16465, 0.25941, 0.41803, 0.68458, 1.1291, 1.8701", \
            "0.036327, 0.054694, 0.087192, 0.16517, 0.25991, 0.41816, 0.68471, 1.1291, 1.8702", \
            "0.049569, 0.066615, 0.095488, 0.16991, 0.2627, 0.41983, 0.68582, 1.1295, 1.8705", \
            "0.070415, 0.089101, 0.11417, 0.18018, 0.26872, 0.42389, 0.6884, 1.1317, 1.8723", \
            "0.10123, 0.12384, 0.14973, 0.20531, 0.28408, 0.43176, 0.69273, 1.1354, 1.8765");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.16611, 0.19494, 0.22801, 0.28585, 0.34622, 0.44245, 0.60161, 0.86593, 1.3059", \
            "0.18208, 0.21087, 0.24389, 0.30174, 0.36211, 0.45835, 0.61751, 0.88183, 1.3218", \
            "0.19713, 0.22591, 0.25894, 0.31673, 0.37711, 0.47336, 0.63252, 0.89685, 1.3369", \
            "0.22504, 0.25377, 0.28676, 0.34454, 0.40493, 0.5012, 0.66039, 0.92472, 1.3647", \
            "0.27704, 0.30623, 0.33934, 0.39723, 0.45784, 0.55411, 0.7133, 0.97763, 1.4177", \
            "0.35432, 0.38735, 0.42354, 0.48418, 0.54605, 0.6429, 0.8024, 1.0666, 1.5065", \
            "0.45633, 0.49593, 0.5378, 0.60381, 0.66778, 0.76603, 0.92657, 1.1918, 1.6315", \
            "0.5843, 0.63347, 0.68555, 0.76236, 0.83147, 0.93267, 1.0937, 1.3589, 1.8007");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.037494, 0.056638, 0.084924, 0.14646, 0.21961, 0.34356, 0.55447, 0.90831, 1.4989", \
            "0.037492, 0.056653, 0.084972, 0.14649, 0.21963, 0.34357, 0.55448, 0.90832, 1.4989", \
            "0.037492, 0.056676, 0.085052, 0.14654, 0.21968, 0.34359, 0.55449, 0.90833, 1.4989", \
            "0.037493, 0.056706, 0.085081, 0.14665, 0.21969, 0.34365, 0.5545, 0.90836, 1.499", \
            "0.040095, 0.058345, 0.086026, 0.1471, 0.22017, 0.34404, 0.55472, 0.90839, 1.499", \
            "0.049558, 0.068308, 0.095156, 0.15394, 0.22474, 0.34662, 0.55584, 0.9089, 1.4991", \
            "0.067665, 0.087397, 0.11335, 0.16869, 0.2364, 0.35488, 0.5616, 0.91296, 1.5011", \
            "0.098194, 0.12086, 0.14763, 0.19863, 0.26046, 0.37146, 0.57118, 0.91863, 1.5053");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00744, 0.007632, 0.007862, 0.0081, 0.008214, 0.008301, 0.008366, 0.008418, 0.008463", \
            "0.007325, 0.007516, 0.007739, 0.007976, 0.008094, 0.008184, 0.008251, 0.008303, 0.008348", \
            "0.007259, 0.007444, 0.007651, 0.007882, 0.008004, 0.0081, 0.008174, 0.00823, 0.008278", \
            "0.007197, 0.007349, 0.007528, 0.007747, 0.007878, 0.007988, 0.008077, 0.008145, 0.0082", \
            "0.007244, 0.007321, 0.007456, 0.007651, 0.007785, 0.007912, 0.008019, 0.008105, 0.008174", \
            "0.007575, 0.007533, 0.007604, 0.007752, 0.007873, 0.008004, 0.008134, 0.008236, 0.008321", \
            "0.008512, 0.008265, 0.008241, 0.008314, 0.008402, 0.008514, 0.008642, 0.008774, 0.008873", \
            "0.01067, 0.01008, 0.009901, 0.009852, 0.009883, 0.009953, 0.01005, 0.01017, 0.0103");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00922, 0.009403, 0.009666, 0.009919, 0.01002, 0.01009, 0.01014, 0.01017, 0.01019", \
            "0.009103, 0.009284, 0.009544, 0.009798, 0.009905, 0.009974, 0.01002, 0.01005, 0.01007", \
            "0.009033, 0.009211, 0.009464, 0.009715, 0.009824, 0.009897, 0.009943, 0.009975, 0.01", \
            "0.008956, 0.009119, 0.009352, 0.009599, 0.009715, 0.009798, 0.009852, 0.00989, 0.009918", \
            "0.008926, 0.009024, 0.009217, 0.00946, 0.009591, 0.009692, 0.009761, 0.00981, 0.009846", \
            "0.009043, 0.009017, 0.009142, 0.009353, 0.009492, 0.009615, 0.009711, 0.009776, 0.009824", \
            "0.009572, 0.009337, 0.009348, 0.00948, 0.009602, 0.00973, 0.00985, 0.00995, 0.01002", \
            "0.01123, 0.01066, 0.01049, 0.01048, 0.01054, 0.01064, 0.01075, 0.01087, 0.01097");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.13339, 0.15954, 0.1915, 0.25313, 0.3218, 0.43407, 0.62116, 0.93228, 1.4503", \
            "0.15017, 0.17633, 0.20827, 0.2699, 0.33858, 0.45086, 0.63794, 0.94906, 1.4671", \
            "0.1657, 0.19186, 0.22382, 0.2854, 0.35407, 0.46636, 0.65346, 0.96458, 1.4826", \
            "0.19579, 0.22187, 0.25378, 0.31532, 0.38405, 0.49636, 0.68349, 0.99463, 1.5127", \
            "0.2521, 0.27907, 0.3112, 0.37274, 0.44169, 0.55388, 0.741, 1.0521, 1.5702", \
            "0.33855, 0.36947, 0.40402, 0.4668, 0.53591, 0.64819, 0.83475, 1.1458, 1.6639", \
            "0.45853, 0.49676, 0.53664, 0.60279, 0.67229, 0.78482, 0.97155, 1.2817, 1.7988", \
            "0.61689, 0.66551, 0.71568, 0.79048, 0.8622, 0.97498, 1.1621, 1.4727, 1.9899");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.030996, 0.05127, 0.08525, 0.16448, 0.25937, 0.41798, 0.68449, 1.129, 1.8701", \
            "0.031005, 0.051285, 0.085314, 0.16451, 0.25939, 0.418, 0.68451, 1.129, 1.8701", \
            "0.030995, 0.051325, 0.085321, 0.16456, 0.2594, 0.41802, 0.68453, 1.1291, 1.8701", \
            "0.031018, 0.051364, 0.085393, 0.16469, 0.25945, 0.41803, 0.68454, 1.1291, 1.8702", \
            "0.034085, 0.053388, 0.086495, 0.16497, 0.25973, 0.41835, 0.6847, 1.1291, 1.8702", \
            "0.043183, 0.062102, 0.09326, 0.16865, 0.26173, 0.41898, 0.68576, 1.1293, 1.8705", \
            "0.060213, 0.079851, 0.10842, 0.1782, 0.26748, 0.42265, 0.68716, 1.1309, 1.8717", \
            "0.087517, 0.1105, 0.13873, 0.20034, 0.28208, 0.43129, 0.69227, 1.1339, 1.8744");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18347, 0.21296, 0.24663, 0.30528, 0.36619, 0.46296, 0.6226, 0.88736, 1.3278", \
            "0.2002, 0.22967, 0.26332, 0.32197, 0.3829, 0.47966, 0.6393, 0.90406, 1.3445", \
            "0.21575, 0.24522, 0.27889, 0.33749, 0.39842, 0.49519, 0.65483, 0.91959, 1.36", \
            "0.24413, 0.27358, 0.30722, 0.36581, 0.42676, 0.52352, 0.68318, 0.94795, 1.3884", \
            "0.2976, 0.32711, 0.36076, 0.41941, 0.48055, 0.57737, 0.73701, 1.0018, 1.4422", \
            "0.3819, 0.41471, 0.45077, 0.51147, 0.5735, 0.67081, 0.83081, 1.0955, 1.536", \
            "0.49619, 0.53502, 0.57621, 0.64176, 0.70573, 0.80425, 0.96503, 1.2311, 1.6715", \
            "0.64189, 0.68983, 0.74026, 0.81536, 0.88381, 0.98488, 1.1462, 1.4117, 1.8543");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.039267, 0.058509, 0.086811, 0.14828, 0.22134, 0.34514, 0.55589, 0.9096, 1.5001", \
            "0.039268, 0.058538, 0.086836, 0.1483, 0.22136, 0.34516, 0.5559, 0.90961, 1.5001", \
            "0.039269, 0.058542, 0.086927, 0.1484, 0.22138, 0.34517, 0.55591, 0.90962, 1.5001", \
            "0.03927, 0.058564, 0.086964, 0.14844, 0.22155, 0.34519, 0.55592, 0.90964, 1.5001", \
            "0.0404, 0.059291, 0.087435, 0.14871, 0.22192, 0.34559, 0.55612, 0.90965, 1.5002", \
            "0.048916, 0.067706, 0.094843, 0.15391, 0.22535, 0.34756, 0.55747, 0.91035, 1.5006", \
            "0.065326, 0.0849, 0.1111, 0.16733, 0.23572, 0.3548, 0.56219, 0.91316, 1.5022", \
            "0.093289, 0.11541, 0.14197, 0.19398, 0.25692, 0.36975, 0.57079, 0.91966, 1.5082");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0076, 0.007792, 0.008022, 0.00826, 0.008374, 0.008461, 0.008525, 0.008578, 0.008623", \
            "0.007521, 0.007713, 0.007941, 0.008182, 0.008298, 0.008386, 0.00845, 0.008502, 0.008546", \
            "0.007475, 0.007666, 0.007885, 0.008122, 0.008241, 0.008333, 0.0084, 0.008453, 0.008498", \
            "0.007418, 0.007589, 0.007787, 0.008018, 0.008144, 0.008246, 0.008324, 0.008384, 0.008434", \
            "0.007395, 0.007509, 0.007671, 0.007885, 0.008022, 0.008142, 0.008236, 0.008309, 0.008368", \
            "0.007513, 0.007533, 0.007639, 0.007816, 0.007947, 0.008081, 0.008203, 0.008294, 0.008369", \
            "0.008055, 0.007913, 0.007933, 0.008041, 0.008146, 0.00827, 0.008402, 0.008532, 0.008627", \
            "0.009669, 0.009233, 0.00912, 0.009119, 0.00917, 0.009257, 0.009369, 0.009497, 0.009612");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01095, 0.01109, 0.01133, 0.0116, 0.01174, 0.01184, 0.01192, 0.01199, 0.01204", \
            "0.01093, 0.01107, 0.01131, 0.01158, 0.01172, 0.01182, 0.0119, 0.01197, 0.01202", \
            "0.01091, 0.01104, 0.01128, 0.01155, 0.01169, 0.01179, 0.01188, 0.01194, 0.012", \
            "0.01087, 0.011, 0.01123, 0.01149, 0.01163, 0.01174, 0.01183, 0.0119, 0.01196", \
            "0.01086, 0.01095, 0.01113, 0.01139, 0.01154, 0.01167, 0.01177, 0.01185, 0.01191", \
            "0.01099, 0.01096, 0.01108, 0.0113, 0.01146, 0.0116, 0.01173, 0.01182, 0.01189", \
            "0.01147, 0.01126, 0.01127, 0.01141, 0.01155, 0.01169, 0.01184, 0.01197, 0.01206", \
            "0.01301, 0.01248, 0.01232, 0.01233, 0.0124, 0.01251, 0.01265, 0.01279, 0.01292");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.074978, 0.098656, 0.12755, 0.1865, 0.25407, 0.36551, 0.5519, 0.86246, 1.38", \
            "0.092627, 0.11616, 0.14498, 0.20402, 0.27166, 0.38313, 0.56954, 0.88011, 1.3976", \
            "0.11043, 0.13386, 0.1627, 0.22175, 0.28944, 0.40097, 0.58743, 0.89802, 1.4156", \
            "0.14381, 0.16791, 0.19678, 0.25581, 0.32354, 0.43514, 0.62167, 0.9323, 1.4499", \
            "0.19403, 0.22359, 0.25426, 0.3134, 0.38125, 0.49281, 0.67924, 0.98985, 1.5074", \
            "0.26292, 0.30179, 0.3376, 0.39836, 0.46613, 0.57767, 0.76337, 1.0737, 1.5911", \
            "0.35268, 0.40424, 0.45032, 0.51715, 0.58506, 0.696, 0.88188, 1.1912, 1.7079", \
            "0.4653, 0.53142, 0.59293, 0.67506, 0.7471, 0.85815, 1.0436, 1.3528, 1.8695");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023735, 0.04297, 0.076468, 0.1571, 0.253, 0.41224, 0.67903, 1.1237, 1.8649", \
            "0.023752, 0.043128, 0.076584, 0.15713, 0.25302, 0.41226, 0.67905, 1.1237, 1.8649", \
            "0.023897, 0.04333, 0.076729, 0.15716, 0.25305, 0.41228, 0.67907, 1.1238, 1.8649", \
            "0.027107, 0.044794, 0.077194, 0.15729, 0.25312, 0.4123, 0.67913, 1.1238, 1.8649", \
            "0.037322, 0.053925, 0.082109, 0.15879, 0.25362, 0.41263, 0.67922, 1.1239, 1.865", \
            "0.054034, 0.072159, 0.095054, 0.16459, 0.25653, 0.41391, 0.6805, 1.1243, 1.8652", \
            "0.079957, 0.10248, 0.12187, 0.17984, 0.26491, 0.41778, 0.68263, 1.1266, 1.8668", \
            "0.12016, 0.14768, 0.16853, 0.21559, 0.28789, 0.42949, 0.68802, 1.1307, 1.87");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.16692, 0.19644, 0.23014, 0.2888, 0.34972, 0.44649, 0.60613, 0.87089, 1.3113", \
            "0.17949, 0.20896, 0.2426, 0.30126, 0.36219, 0.45896, 0.6186, 0.88337, 1.3238", \
            "0.19358, 0.22303, 0.25666, 0.31525, 0.37618, 0.47296, 0.63261, 0.89739, 1.3378", \
            "0.2231, 0.2525, 0.28606, 0.34462, 0.40556, 0.50237, 0.66206, 0.92684, 1.3673", \
            "0.28323, 0.31263, 0.34615, 0.4047, 0.46578, 0.56251, 0.72224, 0.98706, 1.4275", \
            "0.37421, 0.40765, 0.44356, 0.50413, 0.5664, 0.6636, 0.82346, 1.0881, 1.5285", \
            "0.49503, 0.53539, 0.57647, 0.64036, 0.70325, 0.80132, 0.96266, 1.2292, 1.6696", \
            "0.6523, 0.70173, 0.75229, 0.82481, 0.8905, 0.98916, 1.1494, 1.4152, 1.8593");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.039269, 0.058511, 0.086805, 0.14828, 0.22134, 0.34514, 0.55589, 0.9096, 1.5001", \
            "0.039269, 0.058538, 0.086862, 0.14832, 0.22137, 0.34515, 0.5559, 0.90961, 1.5001", \
            "0.039267, 0.05855, 0.086928, 0.14837, 0.22142, 0.34517, 0.55591, 0.90962, 1.5001", \
            "0.039268, 0.058599, 0.087027, 0.14848, 0.22145, 0.34522, 0.55592, 0.90962, 1.5001", \
            "0.042715, 0.060228, 0.087696, 0.1489, 0.22197, 0.34549, 0.55606, 0.90974, 1.5002", \
            "0.057117, 0.07358, 0.098323, 0.15628, 0.22684, 0.34805, 0.55749, 0.90998, 1.5005", \
            "0.080002, 0.097318, 0.11923, 0.17035, 0.23701, 0.3564, 0.56421, 0.91483, 1.5024", \
            "0.11341, 0.13351, 0.15613, 0.20039, 0.25916, 0.36979, 0.57111, 0.92202, 1.5111");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005603, 0.005974, 0.006231, 0.00638, 0.006423, 0.006446, 0.006458, 0.006467, 0.006476", \
            "0.005472, 0.005795, 0.006034, 0.006214, 0.006278, 0.006313, 0.006331, 0.006342, 0.006351", \
            "0.005363, 0.005635, 0.005861, 0.00606, 0.006146, 0.006201, 0.006231, 0.00625, 0.006264", \
            "0.005269, 0.005473, 0.005671, 0.005882, 0.005987, 0.006068, 0.00612, 0.006154, 0.006177", \
            "0.005311, 0.005423, 0.005577, 0.005773, 0.005894, 0.006, 0.006076, 0.00613, 0.006166", \
            "0.005686, 0.005656, 0.005742, 0.005895, 0.006009, 0.006125, 0.006235, 0.006307, 0.006361", \
            "0.006759, 0.006476, 0.006453, 0.006546, 0.006638, 0.006744, 0.006854, 0.006958, 0.007033", \
            "0.009219, 0.008515, 0.00829, 0.008272, 0.008314, 0.008388, 0.008483, 0.008589, 0.008686");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01062, 0.01076, 0.01101, 0.01128, 0.01141, 0.01152, 0.0116, 0.01166, 0.01172", \
            "0.01048, 0.01062, 0.01086, 0.01113, 0.01127, 0.01137, 0.01145, 0.01152, 0.01157", \
            "0.01042, 0.01055, 0.01078, 0.01105, 0.01118, 0.01129, 0.01138, 0.01144, 0.0115", \
            "0.01037, 0.01049, 0.01069, 0.01094, 0.01109, 0.01121, 0.0113, 0.01138, 0.01144", \
            "0.01045, 0.01049, 0.01064, 0.01087, 0.01103, 0.01117, 0.01128, 0.01137, 0.01145", \
            "0.01085, 0.01074, 0.01081, 0.01098, 0.01113, 0.01128, 0.01142, 0.01153, 0.01161", \
            "0.01185, 0.0115, 0.01144, 0.01153, 0.01164, 0.01177, 0.01192, 0.01205, 0.01216", \
            "0.01403, 0.01333, 0.01308, 0.01302, 0.01306, 0.01316, 0.01328, 0.01341, 0.01355");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.071528, 0.091581, 0.11942, 0.17817, 0.24574, 0.35718, 0.54358, 0.85414, 1.3717", \
            "0.089182, 0.10909, 0.13685, 0.19569, 0.26333, 0.3748, 0.56122, 0.87178, 1.3893", \
            "0.10705, 0.12683, 0.15457, 0.21339, 0.2811, 0.39263, 0.57909, 0.88968, 1.4072", \
            "0.14008, 0.16039, 0.18805, 0.24681, 0.31452, 0.42614, 0.61265, 0.92329, 1.4409", \
            "0.18905, 0.21283, 0.24151, 0.30028, 0.36797, 0.47919, 0.6657, 0.9763, 1.4939", \
            "0.25586, 0.28613, 0.31797, 0.37713, 0.44484, 0.55617, 0.74196, 1.0522, 1.5695", \
            "0.34174, 0.38151, 0.42101, 0.48363, 0.55074, 0.66167, 0.84763, 1.157, 1.6736", \
            "0.44692, 0.49803, 0.55038, 0.62473, 0.69386, 0.80412, 0.98936, 1.2991, 1.8154");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019522, 0.039097, 0.074663, 0.15669, 0.25292, 0.41223, 0.67903, 1.1237, 1.8649", \
            "0.01953, 0.039148, 0.074743, 0.15671, 0.25293, 0.41224, 0.67905, 1.1237, 1.8649", \
            "0.01965, 0.039244, 0.074773, 0.15679, 0.25296, 0.41226, 0.67905, 1.1238, 1.8649", \
            "0.022763, 0.040525, 0.075151, 0.15679, 0.25311, 0.41229, 0.67908, 1.1238, 1.8649", \
            "0.03114, 0.047152, 0.078824, 0.15786, 0.25337, 0.41263, 0.67921, 1.1238, 1.865", \
            "0.045242, 0.060966, 0.08813, 0.16212, 0.2559, 0.41391, 0.6805, 1.1241, 1.8652", \
            "0.066943, 0.085303, 0.10926, 0.17354, 0.26192, 0.41727, 0.68263, 1.1258, 1.8668", \
            "0.09996, 0.12292, 0.14902, 0.20298, 0.2803, 0.42735, 0.68743, 1.1307, 1.8694");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14687, 0.17573, 0.2088, 0.26663, 0.32699, 0.42323, 0.5824, 0.84673, 1.2868", \
            "0.15924, 0.18802, 0.22102, 0.27884, 0.33921, 0.43546, 0.59464, 0.85897, 1.299", \
            "0.17344, 0.20219, 0.23514, 0.29291, 0.3533, 0.44956, 0.60875, 0.87309, 1.3131", \
            "0.20324, 0.23188, 0.26477, 0.32251, 0.38295, 0.47925, 0.63847, 0.90284, 1.3429", \
            "0.26036, 0.29, 0.3232, 0.38111, 0.44176, 0.53804, 0.69726, 0.96167, 1.4017", \
            "0.34171, 0.37562, 0.41164, 0.47193, 0.53401, 0.63118, 0.79059, 1.0547, 1.4946", \
            "0.44881, 0.48991, 0.5317, 0.59583, 0.65847, 0.75611, 0.91686, 1.1831, 1.6225", \
            "0.58898, 0.63892, 0.69068, 0.76444, 0.8304, 0.92876, 1.0884, 1.3537, 1.7966");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.037488, 0.056638, 0.084929, 0.14647, 0.21962, 0.34356, 0.55447, 0.90831, 1.4989", \
            "0.037485, 0.056687, 0.085, 0.1465, 0.21964, 0.34358, 0.55448, 0.90832, 1.4989", \
            "0.037492, 0.056703, 0.085101, 0.14656, 0.21967, 0.3436, 0.55449, 0.90834, 1.4989", \
            "0.037525, 0.05683, 0.085244, 0.14674, 0.21977, 0.34365, 0.55451, 0.90834, 1.499", \
            "0.042715, 0.060228, 0.087179, 0.1476, 0.22058, 0.344, 0.55465, 0.90847, 1.499", \
            "0.057117, 0.07358, 0.098323, 0.15628, 0.22684, 0.34778, 0.55619, 0.90905, 1.4992", \
            "0.080002, 0.097318, 0.11923, 0.17035, 0.23701, 0.3564, 0.564, 0.91483, 1.5024", \
            "0.11341, 0.13351, 0.15613, 0.20039, 0.25916, 0.36979, 0.57111, 0.9208, 1.5084");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005603, 0.005974, 0.006231, 0.00638, 0.006423, 0.006446, 0.006458, 0.006467, 0.006475", \
            "0.005472, 0.005795, 0.006034, 0.006214, 0.006277, 0.006312, 0.006329, 0.00634, 0.006349", \
            "0.005362, 0.005635, 0.005861, 0.00606, 0.006145, 0.0062, 0.00623, 0.006249, 0.006262", \
            "0.005265, 0.005473, 0.005671, 0.005882, 0.005987, 0.006067, 0.00612, 0.006153, 0.006176", \
            "0.005296, 0.00542, 0.005577, 0.005773, 0.005894, 0.006, 0.006076, 0.00613, 0.006165", \
            "0.005635, 0.005639, 0.005735, 0.005894, 0.006009, 0.006125, 0.006235, 0.006307, 0.006361", \
            "0.006616, 0.006416, 0.006421, 0.006512, 0.006603, 0.006709, 0.00682, 0.006924, 0.006999", \
            "0.008912, 0.008348, 0.008197, 0.008176, 0.008217, 0.00829, 0.008384, 0.00849, 0.008587");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009102, 0.009287, 0.009548, 0.009793, 0.009896, 0.009966, 0.01001, 0.01005, 0.01007", \
            "0.00895, 0.009128, 0.009379, 0.009623, 0.009729, 0.009802, 0.009851, 0.009885, 0.009913", \
            "0.008888, 0.009057, 0.009291, 0.009531, 0.009643, 0.009722, 0.009776, 0.009814, 0.009844", \
            "0.008851, 0.008985, 0.009188, 0.009424, 0.009549, 0.009644, 0.009712, 0.00976, 0.009797", \
            "0.008967, 0.009004, 0.009152, 0.00937, 0.009507, 0.009623, 0.009711, 0.009776, 0.009824", \
            "0.009405, 0.009278, 0.009343, 0.009509, 0.00964, 0.009768, 0.009883, 0.009964, 0.01003", \
            "0.01046, 0.01008, 0.01002, 0.01009, 0.01019, 0.01031, 0.01043, 0.01054, 0.01063", \
            "0.01273, 0.01198, 0.01172, 0.01165, 0.01169, 0.01177, 0.01188, 0.01199, 0.0121");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00321921;
      rise_capacitance : 0.00320203;
      fall_capacitance : 0.00321921;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001413, -0.001413, -0.001413, -0.001412, -0.001411, -0.001409, -0.001406");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002052, 0.002052, 0.002052, 0.002052, 0.002053, 0.002055, 0.002058");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0031417;
      rise_capacitance : 0.0031417;
      fall_capacitance : 0.00308481;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001556, -0.001556, -0.001556, -0.001556, -0.001555, -0.001554, -0.001551");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001675, 0.001612, 0.001602, 0.001595, 0.00159, 0.001588, 0.001588");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00334367;
      rise_capacitance : 0.0033435;
      fall_capacitance : 0.00334367;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000343, -0.0003429, -0.0003428, -0.0003426, -0.0003422, -0.0003414, -0.0003397");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003551, 0.0003552, 0.0003553, 0.0003556, 0.000356, 0.0003569, 0.0003586");
        }
      }
    }
  }
}
