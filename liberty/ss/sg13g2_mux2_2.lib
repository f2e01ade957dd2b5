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
  cell (sg13g2_mux2_2) {
    area : 19.9584;
    cell_leakage_power : 1344.25;
    leakage_power () {
      when : "!A0&!A1&!S&!X";
      value : 1218.75;
    }
    leakage_power () {
      when : "!A0&!A1&S&!X";
      value : 1479.35;
    }
    leakage_power () {
      when : "!A0&A1&!S&!X";
      value : 1296.07;
    }
    leakage_power () {
      when : "!A0&A1&S&X";
      value : 1601.43;
    }
    leakage_power () {
      when : "A0&!A1&!S&X";
      value : 1341.08;
    }
    leakage_power () {
      when : "A0&!A1&S&!X";
      value : 1556.67;
    }
    leakage_power () {
      when : "A0&A1&!S&X";
      value : 1000.01;
    }
    leakage_power () {
      when : "A0&A1&S&X";
      value : 1260.6;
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
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.13086, 0.15776, 0.19018, 0.25198, 0.32056, 0.4327, 0.61963, 0.93062, 1.4485", \
            "0.14576, 0.17265, 0.20502, 0.26682, 0.33542, 0.44757, 0.6345, 0.94549, 1.4634", \
            "0.16094, 0.18782, 0.22018, 0.2819, 0.35052, 0.46268, 0.64963, 0.96063, 1.4785", \
            "0.19203, 0.21878, 0.25106, 0.3127, 0.38134, 0.49355, 0.68057, 0.9916, 1.5095", \
            "0.2513, 0.2794, 0.31196, 0.3735, 0.44228, 0.55435, 0.74136, 1.0524, 1.5703", \
            "0.33673, 0.37038, 0.40586, 0.46887, 0.53808, 0.65021, 0.83668, 1.1475, 1.6654", \
            "0.45037, 0.49313, 0.53558, 0.60216, 0.67127, 0.78357, 0.97074, 1.281, 1.7985", \
            "0.59611, 0.65029, 0.70512, 0.78267, 0.8541, 0.9663, 1.1526, 1.4637, 1.9808");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.036135, 0.058238, 0.089878, 0.16612, 0.25938, 0.41753, 0.68404, 1.1286, 1.8697", \
            "0.036132, 0.058294, 0.089956, 0.16616, 0.25941, 0.41754, 0.68405, 1.1286, 1.8697", \
            "0.03613, 0.058343, 0.090029, 0.16623, 0.25947, 0.41757, 0.68407, 1.1286, 1.8698", \
            "0.036387, 0.058723, 0.090407, 0.16633, 0.25948, 0.41756, 0.68412, 1.1287, 1.8698", \
            "0.044626, 0.064759, 0.093522, 0.16737, 0.26014, 0.41784, 0.68421, 1.1287, 1.8698", \
            "0.061567, 0.082791, 0.10715, 0.17509, 0.26457, 0.41931, 0.68519, 1.1287, 1.87", \
            "0.087968, 0.11337, 0.13472, 0.19199, 0.27484, 0.42567, 0.68779, 1.131, 1.8714", \
            "0.12842, 0.15844, 0.18188, 0.22972, 0.30019, 0.439, 0.69439, 1.135, 1.8754");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.17946, 0.21028, 0.24523, 0.30949, 0.37288, 0.4709, 0.63071, 0.8952, 1.3353", \
            "0.19207, 0.22284, 0.25754, 0.32164, 0.38505, 0.48308, 0.64289, 0.90739, 1.3475", \
            "0.20584, 0.2366, 0.27129, 0.33531, 0.39874, 0.49678, 0.6566, 0.92111, 1.3612", \
            "0.23478, 0.26551, 0.30013, 0.36429, 0.42777, 0.52584, 0.6857, 0.95024, 1.3903", \
            "0.29487, 0.32547, 0.36004, 0.42372, 0.4874, 0.58554, 0.74543, 1.01, 1.4501", \
            "0.38894, 0.42382, 0.46098, 0.52601, 0.59098, 0.68963, 0.84982, 1.1141, 1.5542", \
            "0.51358, 0.55581, 0.59867, 0.66891, 0.73654, 0.83734, 0.99919, 1.265, 1.7049", \
            "0.67408, 0.7259, 0.77889, 0.86117, 0.93505, 1.0391, 1.2012, 1.4669, 1.9093");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.047036, 0.071849, 0.099323, 0.15781, 0.2281, 0.34863, 0.5566, 0.90966, 1.5001", \
            "0.047036, 0.071865, 0.099416, 0.15787, 0.22813, 0.34865, 0.55661, 0.90967, 1.5001", \
            "0.047036, 0.071903, 0.099522, 0.15797, 0.22817, 0.34867, 0.55663, 0.90968, 1.5002", \
            "0.047049, 0.07203, 0.099729, 0.15808, 0.22838, 0.34875, 0.55664, 0.90971, 1.5002", \
            "0.050958, 0.07428, 0.1011, 0.15889, 0.22907, 0.34924, 0.55688, 0.90969, 1.5002", \
            "0.068604, 0.091608, 0.11482, 0.16773, 0.2348, 0.35242, 0.5582, 0.91028, 1.5004", \
            "0.096981, 0.12198, 0.14221, 0.188, 0.25048, 0.36437, 0.56595, 0.91473, 1.5028", \
            "0.13929, 0.16654, 0.18714, 0.2263, 0.28036, 0.38402, 0.57817, 0.92222, 1.5105");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007928, 0.008112, 0.008342, 0.00859, 0.00871, 0.008797, 0.008863, 0.008916, 0.008963", \
            "0.007834, 0.008018, 0.008242, 0.00849, 0.008613, 0.008705, 0.008773, 0.008824, 0.00887", \
            "0.007762, 0.007943, 0.008153, 0.008391, 0.008518, 0.008617, 0.008691, 0.008747, 0.008795", \
            "0.007684, 0.007834, 0.008015, 0.008239, 0.008374, 0.008488, 0.008578, 0.008647, 0.008703", \
            "0.007711, 0.007784, 0.007919, 0.008116, 0.008254, 0.008385, 0.008495, 0.008582, 0.008653", \
            "0.008023, 0.007975, 0.008044, 0.008193, 0.008315, 0.008448, 0.00858, 0.008685, 0.008773", \
            "0.008939, 0.008689, 0.008659, 0.008727, 0.008816, 0.008929, 0.009056, 0.00919, 0.009293", \
            "0.01109, 0.01049, 0.0103, 0.01024, 0.01027, 0.01034, 0.01044, 0.01056, 0.01068");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009703, 0.009818, 0.01005, 0.01033, 0.01047, 0.01057, 0.01066, 0.01072, 0.01078", \
            "0.009562, 0.009676, 0.009905, 0.01018, 0.01032, 0.01043, 0.01051, 0.01058, 0.01064", \
            "0.009473, 0.009583, 0.009804, 0.01007, 0.01022, 0.01033, 0.01042, 0.01049, 0.01055", \
            "0.009383, 0.009481, 0.009678, 0.009933, 0.01008, 0.01021, 0.0103, 0.01038, 0.01044", \
            "0.009402, 0.009433, 0.009578, 0.009809, 0.009965, 0.01011, 0.01022, 0.01032, 0.01039", \
            "0.009756, 0.009637, 0.009698, 0.00987, 0.01001, 0.01016, 0.0103, 0.01041, 0.01051", \
            "0.01071, 0.01035, 0.01029, 0.01036, 0.01047, 0.0106, 0.01074, 0.01088, 0.01099", \
            "0.01283, 0.01212, 0.01186, 0.01178, 0.01181, 0.0119, 0.01202, 0.01215, 0.01229");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.13049, 0.15731, 0.18967, 0.25143, 0.32001, 0.43214, 0.61907, 0.93006, 1.448", \
            "0.14532, 0.17213, 0.20444, 0.2662, 0.33479, 0.44693, 0.63387, 0.94486, 1.4627", \
            "0.16055, 0.18735, 0.21965, 0.28133, 0.34994, 0.4621, 0.64905, 0.96005, 1.4779", \
            "0.19177, 0.21844, 0.25066, 0.31227, 0.38091, 0.49311, 0.68013, 0.99116, 1.5091", \
            "0.25111, 0.27918, 0.31171, 0.37323, 0.442, 0.55407, 0.74107, 1.0521, 1.57", \
            "0.33657, 0.37021, 0.40567, 0.46866, 0.53787, 0.65001, 0.83647, 1.1473, 1.6652", \
            "0.45023, 0.49299, 0.53543, 0.602, 0.67111, 0.78341, 0.97058, 1.2809, 1.7983", \
            "0.59599, 0.65016, 0.70499, 0.78254, 0.85396, 0.96628, 1.1525, 1.4636, 1.9807");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.036084, 0.05818, 0.089838, 0.1661, 0.25937, 0.41751, 0.68403, 1.1286, 1.8697", \
            "0.03609, 0.058238, 0.089917, 0.16613, 0.25939, 0.41752, 0.68404, 1.1286, 1.8697", \
            "0.036092, 0.058286, 0.089997, 0.16621, 0.25945, 0.41755, 0.68406, 1.1286, 1.8698", \
            "0.036378, 0.058682, 0.090375, 0.16631, 0.25947, 0.41754, 0.68411, 1.1286, 1.8698", \
            "0.044628, 0.064748, 0.093508, 0.16735, 0.26012, 0.41782, 0.6842, 1.1287, 1.8698", \
            "0.06156, 0.082778, 0.10715, 0.17508, 0.26457, 0.41931, 0.68519, 1.1287, 1.87", \
            "0.087954, 0.11335, 0.13472, 0.192, 0.27484, 0.42567, 0.68778, 1.131, 1.8714", \
            "0.1284, 0.15843, 0.18189, 0.22973, 0.3002, 0.43901, 0.69439, 1.135, 1.8754");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.17965, 0.2105, 0.24528, 0.30938, 0.37277, 0.47079, 0.6306, 0.89509, 1.3352", \
            "0.19232, 0.22312, 0.25785, 0.3216, 0.38501, 0.48303, 0.64284, 0.90734, 1.3474", \
            "0.20607, 0.23687, 0.27159, 0.33528, 0.39871, 0.49675, 0.65657, 0.92108, 1.3612", \
            "0.23496, 0.26571, 0.30037, 0.36428, 0.42776, 0.52583, 0.68569, 0.95022, 1.3903", \
            "0.29497, 0.32559, 0.36018, 0.42372, 0.4874, 0.58554, 0.74543, 1.01, 1.4501", \
            "0.38903, 0.42392, 0.46108, 0.52602, 0.591, 0.68964, 0.84983, 1.1142, 1.5542", \
            "0.51367, 0.5559, 0.59876, 0.66894, 0.73657, 0.83736, 0.99921, 1.265, 1.7049", \
            "0.67415, 0.72598, 0.77897, 0.86121, 0.93508, 1.0391, 1.2013, 1.4669, 1.9094");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.047072, 0.071915, 0.099358, 0.15782, 0.2281, 0.34863, 0.55659, 0.90967, 1.5001", \
            "0.047071, 0.071934, 0.09945, 0.15787, 0.22813, 0.34865, 0.55661, 0.90968, 1.5001", \
            "0.047071, 0.07197, 0.099555, 0.15798, 0.22817, 0.34867, 0.55662, 0.90969, 1.5002", \
            "0.047081, 0.072095, 0.099763, 0.15809, 0.22838, 0.34875, 0.55664, 0.90972, 1.5002", \
            "0.050958, 0.074324, 0.10113, 0.15889, 0.22907, 0.34924, 0.55688, 0.90971, 1.5002", \
            "0.068613, 0.091641, 0.11482, 0.16772, 0.23479, 0.35241, 0.5582, 0.91029, 1.5004", \
            "0.096999, 0.12201, 0.14222, 0.18799, 0.25047, 0.36435, 0.56594, 0.91473, 1.5028", \
            "0.13932, 0.16657, 0.18715, 0.22629, 0.28034, 0.384, 0.57816, 0.92221, 1.5105");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007674, 0.007857, 0.008085, 0.008326, 0.008439, 0.008521, 0.00858, 0.008627, 0.008669", \
            "0.007576, 0.007759, 0.00798, 0.00822, 0.008339, 0.008424, 0.008486, 0.008532, 0.008573", \
            "0.007501, 0.00768, 0.007886, 0.008119, 0.00824, 0.008333, 0.008401, 0.008452, 0.008496", \
            "0.007418, 0.007567, 0.007744, 0.007962, 0.008092, 0.0082, 0.008284, 0.008346, 0.008398", \
            "0.007438, 0.007508, 0.00764, 0.007832, 0.007964, 0.00809, 0.008193, 0.008276, 0.008341", \
            "0.007741, 0.007691, 0.007758, 0.0079, 0.008018, 0.008145, 0.008273, 0.008372, 0.008455", \
            "0.008649, 0.008397, 0.008365, 0.008429, 0.008512, 0.00862, 0.008743, 0.008872, 0.00897", \
            "0.01079, 0.01019, 0.009999, 0.009936, 0.009959, 0.01002, 0.01012, 0.01023, 0.01036");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00963, 0.009744, 0.009976, 0.01025, 0.01039, 0.0105, 0.01059, 0.01065, 0.01072", \
            "0.009494, 0.009605, 0.009834, 0.01011, 0.01025, 0.01036, 0.01045, 0.01052, 0.01058", \
            "0.009407, 0.009517, 0.009736, 0.01001, 0.01015, 0.01027, 0.01035, 0.01042, 0.01049", \
            "0.009321, 0.00942, 0.009616, 0.009871, 0.01002, 0.01014, 0.01024, 0.01032, 0.01039", \
            "0.009346, 0.009377, 0.009523, 0.009753, 0.00991, 0.01005, 0.01017, 0.01027, 0.01035", \
            "0.009707, 0.009588, 0.00965, 0.009822, 0.009965, 0.01012, 0.01026, 0.01037, 0.01047", \
            "0.0108, 0.01031, 0.01025, 0.01032, 0.01042, 0.01056, 0.0107, 0.01084, 0.01096", \
            "0.01319, 0.01231, 0.01192, 0.01175, 0.01178, 0.01186, 0.01198, 0.01212, 0.01226");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18688, 0.21376, 0.24614, 0.30791, 0.3765, 0.48863, 0.67556, 0.98652, 1.5044", \
            "0.20384, 0.23073, 0.2631, 0.32488, 0.39346, 0.50561, 0.69254, 1.0035, 1.5214", \
            "0.22113, 0.24804, 0.28047, 0.34219, 0.41079, 0.52293, 0.70986, 1.0209, 1.5387", \
            "0.25168, 0.27859, 0.31103, 0.37273, 0.44157, 0.5537, 0.74066, 1.0516, 1.5695", \
            "0.29707, 0.32401, 0.35645, 0.41826, 0.48727, 0.59953, 0.78641, 1.0974, 1.6153", \
            "0.3588, 0.38582, 0.41829, 0.48003, 0.54909, 0.66166, 0.84965, 1.1605, 1.6783", \
            "0.46311, 0.50259, 0.54348, 0.61045, 0.68007, 0.79254, 0.97932, 1.2894, 1.8066", \
            "0.6222, 0.67251, 0.7242, 0.8006, 0.87294, 0.98587, 1.1729, 1.4834, 2.0003");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031677, 0.052094, 0.08581, 0.16446, 0.25904, 0.41749, 0.68398, 1.1285, 1.8696", \
            "0.031689, 0.052142, 0.08586, 0.1645, 0.25907, 0.41753, 0.68403, 1.1286, 1.8697", \
            "0.031688, 0.052142, 0.085945, 0.16455, 0.25913, 0.41755, 0.68405, 1.1286, 1.8697", \
            "0.031691, 0.052149, 0.085942, 0.16458, 0.25914, 0.41757, 0.68409, 1.1286, 1.8698", \
            "0.034555, 0.054066, 0.086871, 0.16497, 0.25926, 0.41788, 0.68413, 1.1287, 1.8698", \
            "0.043695, 0.063023, 0.094048, 0.16889, 0.26142, 0.41883, 0.68531, 1.129, 1.87", \
            "0.060722, 0.081111, 0.10982, 0.17883, 0.26792, 0.42226, 0.687, 1.1309, 1.8712", \
            "0.087927, 0.11214, 0.14103, 0.20235, 0.28366, 0.43123, 0.69191, 1.1335, 1.8734");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.2299, 0.26069, 0.29542, 0.35512, 0.41651, 0.51351, 0.67318, 0.93788, 1.3782", \
            "0.24728, 0.27809, 0.31281, 0.37254, 0.43395, 0.53098, 0.69071, 0.95547, 1.3959", \
            "0.26487, 0.29568, 0.33044, 0.39014, 0.45156, 0.54859, 0.70833, 0.97311, 1.4135", \
            "0.29575, 0.32657, 0.36137, 0.42104, 0.48273, 0.57975, 0.73949, 1.0043, 1.4447", \
            "0.34259, 0.3734, 0.40818, 0.46795, 0.52995, 0.62725, 0.78693, 1.0517, 1.4921", \
            "0.40949, 0.44034, 0.47513, 0.53483, 0.59672, 0.69439, 0.85533, 1.12, 1.5604", \
            "0.50306, 0.54115, 0.58328, 0.64982, 0.71433, 0.81328, 0.9742, 1.2402, 1.6807", \
            "0.65411, 0.70323, 0.7544, 0.83016, 0.89907, 1.0006, 1.1621, 1.4279, 1.8702");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.040725, 0.060428, 0.088789, 0.14992, 0.22249, 0.34569, 0.55595, 0.90938, 1.4998", \
            "0.040758, 0.060492, 0.088883, 0.15002, 0.2226, 0.34582, 0.55608, 0.90953, 1.4999", \
            "0.040762, 0.060496, 0.08898, 0.15007, 0.22264, 0.34586, 0.55614, 0.90959, 1.5", \
            "0.040763, 0.060513, 0.088918, 0.15019, 0.2228, 0.34593, 0.55616, 0.90966, 1.5001", \
            "0.041718, 0.061123, 0.089342, 0.15053, 0.22317, 0.34625, 0.55634, 0.90973, 1.5002", \
            "0.050168, 0.06944, 0.096638, 0.15555, 0.22668, 0.34831, 0.55753, 0.91041, 1.5005", \
            "0.066229, 0.086342, 0.11267, 0.16876, 0.23693, 0.35551, 0.56253, 0.91268, 1.5024", \
            "0.093242, 0.11589, 0.1425, 0.1946, 0.25763, 0.37019, 0.57134, 0.91961, 1.5081");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008432, 0.008613, 0.008836, 0.009078, 0.009199, 0.00929, 0.009359, 0.009415, 0.009464", \
            "0.008464, 0.008646, 0.008868, 0.00911, 0.00923, 0.009322, 0.009391, 0.009447, 0.009496", \
            "0.008451, 0.008632, 0.008855, 0.009097, 0.009218, 0.009309, 0.009378, 0.009434, 0.009483", \
            "0.008426, 0.008606, 0.008826, 0.009066, 0.009188, 0.009281, 0.009351, 0.009407, 0.009456", \
            "0.008395, 0.008569, 0.008781, 0.00902, 0.009146, 0.009244, 0.009316, 0.009372, 0.009422", \
            "0.008361, 0.008525, 0.008726, 0.008959, 0.009087, 0.009195, 0.009269, 0.009329, 0.009381", \
            "0.008338, 0.008479, 0.008659, 0.008883, 0.009014, 0.009128, 0.009218, 0.009291, 0.009357", \
            "0.008338, 0.008438, 0.00859, 0.008797, 0.00893, 0.009052, 0.009155, 0.009229, 0.009274");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01124, 0.01135, 0.01158, 0.01185, 0.01198, 0.01208, 0.01216, 0.01222, 0.01227", \
            "0.01123, 0.01134, 0.01156, 0.01183, 0.01197, 0.01207, 0.01215, 0.01221, 0.01226", \
            "0.0112, 0.01131, 0.01153, 0.0118, 0.01193, 0.01204, 0.01212, 0.01218, 0.01223", \
            "0.01116, 0.01126, 0.01147, 0.01173, 0.01187, 0.01198, 0.01207, 0.01213, 0.01218", \
            "0.01114, 0.0112, 0.01137, 0.01162, 0.01178, 0.0119, 0.012, 0.01208, 0.01214", \
            "0.01127, 0.01123, 0.01133, 0.01154, 0.01169, 0.01184, 0.01197, 0.01206, 0.01213", \
            "0.0118, 0.01157, 0.01157, 0.01169, 0.01182, 0.01196, 0.01211, 0.01224, 0.01234", \
            "0.0134, 0.01287, 0.0127, 0.01269, 0.01275, 0.01286, 0.01299, 0.01313, 0.01327");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "(A0 == 1'b1 && A1 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18688, 0.21376, 0.24614, 0.30791, 0.3765, 0.48863, 0.67556, 0.98652, 1.5044", \
            "0.20384, 0.23073, 0.2631, 0.32488, 0.39346, 0.50561, 0.69254, 1.0035, 1.5214", \
            "0.22113, 0.24804, 0.28047, 0.34219, 0.41079, 0.52293, 0.70986, 1.0209, 1.5387", \
            "0.25168, 0.27859, 0.31103, 0.37273, 0.44157, 0.5537, 0.74066, 1.0516, 1.5695", \
            "0.29707, 0.32401, 0.35645, 0.41826, 0.48727, 0.59953, 0.78641, 1.0974, 1.6153", \
            "0.3588, 0.38582, 0.41829, 0.48003, 0.54909, 0.66166, 0.84965, 1.1605, 1.6783", \
            "0.43955, 0.46679, 0.49935, 0.56133, 0.63019, 0.74245, 0.92947, 1.24, 1.757", \
            "0.54087, 0.569, 0.60199, 0.66416, 0.73301, 0.84513, 1.0318, 1.3417, 1.8541");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031677, 0.052094, 0.08581, 0.16446, 0.25904, 0.41749, 0.68398, 1.1285, 1.8696", \
            "0.031689, 0.052142, 0.08586, 0.1645, 0.25907, 0.41753, 0.68403, 1.1286, 1.8697", \
            "0.031688, 0.052142, 0.085945, 0.16455, 0.25913, 0.41755, 0.68405, 1.1286, 1.8697", \
            "0.031691, 0.052149, 0.085942, 0.16455, 0.25914, 0.41757, 0.68409, 1.1286, 1.8698", \
            "0.031872, 0.052272, 0.086018, 0.16463, 0.25914, 0.41779, 0.68413, 1.1287, 1.8698", \
            "0.032099, 0.052509, 0.086167, 0.16472, 0.25944, 0.41808, 0.68489, 1.129, 1.8699", \
            "0.032874, 0.05312, 0.086583, 0.16492, 0.25942, 0.41814, 0.68487, 1.1301, 1.8707", \
            "0.035239, 0.055074, 0.087997, 0.16569, 0.25991, 0.41821, 0.68432, 1.1299, 1.8703");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.2299, 0.26069, 0.29542, 0.35512, 0.41651, 0.51351, 0.67318, 0.93788, 1.3782", \
            "0.24728, 0.27809, 0.31281, 0.37254, 0.43395, 0.53098, 0.69071, 0.95547, 1.3959", \
            "0.26487, 0.29568, 0.33044, 0.39014, 0.45156, 0.54859, 0.70833, 0.97311, 1.4135", \
            "0.29575, 0.32657, 0.36137, 0.42104, 0.48273, 0.57975, 0.73949, 1.0043, 1.4447", \
            "0.34259, 0.3734, 0.40818, 0.46795, 0.52995, 0.62725, 0.78693, 1.0517, 1.4921", \
            "0.40949, 0.44034, 0.47513, 0.53483, 0.59672, 0.69439, 0.85533, 1.12, 1.5604", \
            "0.50306, 0.53394, 0.56874, 0.62863, 0.69031, 0.78782, 0.94867, 1.2148, 1.6551", \
            "0.63353, 0.66476, 0.69977, 0.75985, 0.82159, 0.91907, 1.0796, 1.3455, 1.7838");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.040725, 0.060428, 0.088789, 0.14992, 0.22249, 0.34568, 0.55591, 0.90933, 1.4997", \
            "0.040758, 0.060492, 0.088883, 0.15002, 0.2226, 0.34582, 0.55608, 0.90953, 1.4999", \
            "0.040762, 0.060496, 0.08898, 0.15007, 0.22264, 0.34586, 0.55614, 0.90959, 1.5", \
            "0.040763, 0.060513, 0.088918, 0.15019, 0.2228, 0.3459, 0.55616, 0.90966, 1.5001", \
            "0.040785, 0.060512, 0.088955, 0.15016, 0.22299, 0.34611, 0.55627, 0.90973, 1.5002", \
            "0.040904, 0.060644, 0.089105, 0.15023, 0.22315, 0.3462, 0.55684, 0.91014, 1.5002", \
            "0.041139, 0.060878, 0.089325, 0.15045, 0.22325, 0.34645, 0.55654, 0.91105, 1.5006", \
            "0.042472, 0.062024, 0.090201, 0.15111, 0.22367, 0.3467, 0.55719, 0.91111, 1.5019");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008432, 0.008613, 0.008836, 0.009078, 0.009199, 0.00929, 0.009359, 0.009415, 0.009464", \
            "0.008464, 0.008646, 0.008868, 0.00911, 0.00923, 0.009322, 0.009391, 0.009447, 0.009496", \
            "0.008451, 0.008632, 0.008855, 0.009097, 0.009218, 0.009309, 0.009378, 0.009434, 0.009483", \
            "0.008426, 0.008606, 0.008826, 0.009066, 0.009188, 0.009281, 0.009351, 0.009407, 0.009456", \
            "0.008395, 0.008569, 0.008781, 0.00902, 0.009146, 0.009244, 0.009316, 0.009372, 0.009422", \
            "0.008361, 0.008525, 0.008726, 0.008959, 0.009087, 0.009195, 0.009269, 0.009329, 0.009381", \
            "0.008338, 0.008479, 0.008659, 0.008883, 0.009014, 0.009128, 0.009218, 0.009291, 0.009357", \
            "0.008338, 0.008438, 0.00859, 0.008797, 0.00893, 0.009052, 0.009155, 0.009229, 0.009274");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01129, 0.0114, 0.01162, 0.01188, 0.01201, 0.01211, 0.01218, 0.01223, 0.01227", \
            "0.01125, 0.01136, 0.01158, 0.01185, 0.01198, 0.01208, 0.01215, 0.01221, 0.01225", \
            "0.01122, 0.01133, 0.01156, 0.01182, 0.01196, 0.01206, 0.01214, 0.01219, 0.01224", \
            "0.01119, 0.0113, 0.01153, 0.01179, 0.01193, 0.01204, 0.01211, 0.01217, 0.01222", \
            "0.01116, 0.01127, 0.01149, 0.01176, 0.0119, 0.012, 0.01208, 0.01214, 0.01219", \
            "0.01113, 0.01124, 0.01145, 0.01171, 0.01186, 0.01197, 0.01205, 0.01211, 0.01217", \
            "0.01111, 0.0112, 0.0114, 0.01166, 0.0118, 0.01192, 0.01201, 0.01209, 0.01215", \
            "0.01112, 0.01117, 0.01134, 0.01158, 0.01173, 0.01186, 0.01196, 0.01206, 0.01214");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "(A0 == 1'b0 && A1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.13656, 0.16337, 0.19571, 0.25744, 0.326, 0.43813, 0.62505, 0.93602, 1.4539", \
            "0.15343, 0.18024, 0.21255, 0.27429, 0.34287, 0.45499, 0.64192, 0.95289, 1.4708", \
            "0.16901, 0.19582, 0.22815, 0.28983, 0.35842, 0.47056, 0.6575, 0.96848, 1.4864", \
            "0.19913, 0.22589, 0.25818, 0.31984, 0.38846, 0.50063, 0.6876, 0.9986, 1.5165", \
            "0.2556, 0.28326, 0.3158, 0.37751, 0.44628, 0.55834, 0.74536, 1.0564, 1.5743", \
            "0.3425, 0.37432, 0.4095, 0.47268, 0.54173, 0.65393, 0.84024, 1.1511, 1.669", \
            "0.46311, 0.50259, 0.54348, 0.61045, 0.68007, 0.79254, 0.97932, 1.2894, 1.8066", \
            "0.6222, 0.67251, 0.7242, 0.8006, 0.87294, 0.98587, 1.1729, 1.4834, 2.0003");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031506, 0.051915, 0.085665, 0.16439, 0.259, 0.41748, 0.68398, 1.1285, 1.8696", \
            "0.031501, 0.051963, 0.085711, 0.16441, 0.25902, 0.41749, 0.68399, 1.1286, 1.8696", \
            "0.03151, 0.051978, 0.08581, 0.16445, 0.25905, 0.41753, 0.68403, 1.1286, 1.8697", \
            "0.031541, 0.052037, 0.085814, 0.16458, 0.25909, 0.41756, 0.68404, 1.1286, 1.8697", \
            "0.034555, 0.054066, 0.086871, 0.16497, 0.25926, 0.41788, 0.68409, 1.1287, 1.8698", \
            "0.043695, 0.063023, 0.094048, 0.16889, 0.26142, 0.41883, 0.68531, 1.1289, 1.87", \
            "0.060722, 0.081111, 0.10982, 0.17883, 0.26792, 0.42226, 0.687, 1.1309, 1.8712", \
            "0.087927, 0.11214, 0.14103, 0.20235, 0.28366, 0.43123, 0.69191, 1.1335, 1.8734");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.18782, 0.21858, 0.25329, 0.31296, 0.37434, 0.47134, 0.63103, 0.89575, 1.3361", \
            "0.2043, 0.23507, 0.26975, 0.32943, 0.39082, 0.48783, 0.64752, 0.91225, 1.3526", \
            "0.21914, 0.2499, 0.28461, 0.34425, 0.40565, 0.50267, 0.66238, 0.92713, 1.3675", \
            "0.24666, 0.27741, 0.31208, 0.3717, 0.43312, 0.53016, 0.68989, 0.95466, 1.3951", \
            "0.29952, 0.33031, 0.365, 0.42468, 0.48629, 0.58339, 0.74315, 1.0079, 1.4484", \
            "0.38421, 0.41829, 0.45536, 0.51707, 0.57956, 0.67712, 0.83731, 1.102, 1.5425", \
            "0.50106, 0.54115, 0.58328, 0.64982, 0.71433, 0.81328, 0.9742, 1.2402, 1.6807", \
            "0.65411, 0.70323, 0.7544, 0.83016, 0.89907, 1.0006, 1.1621, 1.4279, 1.8702");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.040657, 0.060353, 0.08872, 0.14987, 0.22246, 0.34569, 0.55595, 0.90938, 1.4998", \
            "0.040662, 0.0604, 0.088774, 0.14991, 0.2225, 0.34572, 0.55598, 0.90942, 1.4998", \
            "0.040669, 0.060412, 0.088815, 0.14998, 0.22258, 0.34579, 0.55603, 0.90948, 1.4999", \
            "0.040679, 0.060429, 0.088911, 0.15012, 0.2226, 0.34593, 0.55609, 0.90954, 1.5", \
            "0.041718, 0.061123, 0.089342, 0.15053, 0.22317, 0.34625, 0.55634, 0.90968, 1.5", \
            "0.050168, 0.06944, 0.096638, 0.15555, 0.22668, 0.34831, 0.55753, 0.91041, 1.5005", \
            "0.066229, 0.086342, 0.11267, 0.16876, 0.23693, 0.35551, 0.56253, 0.91268, 1.5024", \
            "0.093242, 0.11589, 0.1425, 0.1946, 0.25763, 0.37019, 0.57134, 0.91961, 1.5081");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007644, 0.007826, 0.00805, 0.008284, 0.008396, 0.008479, 0.008541, 0.00859, 0.008634", \
            "0.007578, 0.007762, 0.007983, 0.008218, 0.008332, 0.008417, 0.008479, 0.008528, 0.008571", \
            "0.00755, 0.007731, 0.007945, 0.008177, 0.008294, 0.008382, 0.008447, 0.008498, 0.008542", \
            "0.007511, 0.007673, 0.007866, 0.008093, 0.008217, 0.008316, 0.00839, 0.008447, 0.008496", \
            "0.007504, 0.00761, 0.007766, 0.007976, 0.008111, 0.008228, 0.008319, 0.00839, 0.008448", \
            "0.007636, 0.007648, 0.007749, 0.007919, 0.008047, 0.008178, 0.008304, 0.008391, 0.008464", \
            "0.008191, 0.008041, 0.008055, 0.008155, 0.008257, 0.008377, 0.008508, 0.008639, 0.008738", \
            "0.009812, 0.009374, 0.009253, 0.009242, 0.009288, 0.00937, 0.00948, 0.009606, 0.009728");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01124, 0.01135, 0.01158, 0.01185, 0.01198, 0.01208, 0.01216, 0.01222, 0.01227", \
            "0.01123, 0.01134, 0.01156, 0.01183, 0.01197, 0.01207, 0.01215, 0.01221, 0.01226", \
            "0.0112, 0.01131, 0.01153, 0.0118, 0.01193, 0.01204, 0.01212, 0.01218, 0.01223", \
            "0.01116, 0.01126, 0.01147, 0.01173, 0.01187, 0.01198, 0.01207, 0.01213, 0.01218", \
            "0.01114, 0.0112, 0.01137, 0.01162, 0.01178, 0.0119, 0.012, 0.01208, 0.01214", \
            "0.01127, 0.01123, 0.01133, 0.01154, 0.01169, 0.01184, 0.01197, 0.01206, 0.01213", \
            "0.0118, 0.01157, 0.01157, 0.01169, 0.01182, 0.01196, 0.01211, 0.01224, 0.01234", \
            "0.0134, 0.01287, 0.0127, 0.01269, 0.01275, 0.01286, 0.01299, 0.01313, 0.01327");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00334362;
      rise_capacitance : 0.00334336;
      fall_capacitance : 0.00334362;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001263, -0.001272, -0.001281, -0.001293, -0.001306, -0.001315, -0.00132");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001906, 0.001916, 0.001925, 0.001939, 0.001953, 0.001966, 0.00198");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00334361;
      rise_capacitance : 0.00334337;
      fall_capacitance : 0.00334361;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001338, -0.001343, -0.001347, -0.001353, -0.001359, -0.001363, -0.001364");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001978, 0.001983, 0.001988, 0.001995, 0.002002, 0.00201, 0.002018");
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00580229;
      rise_capacitance : 0.00580229;
      fall_capacitance : 0.0057452;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003869, -0.0005952, -0.0006252, -0.0005707, -0.0003405, 0.0002609, 0.001651");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005637, 0.005418, 0.005405, 0.005469, 0.005697, 0.00628, 0.007637");
        }
      }
    }
  }
}
