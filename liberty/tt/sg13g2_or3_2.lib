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
  cell (sg13g2_or3_2) {
    area : 14.5152;
    cell_leakage_power : 134.543;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 255.758;
    }
    leakage_power () {
      when : "!A&!B&C&X";
      value : 167.576;
    }
    leakage_power () {
      when : "!A&B&!C&X";
      value : 140.839;
    }
    leakage_power () {
      when : "!A&B&C&X";
      value : 112.305;
    }
    leakage_power () {
      when : "A&!B&!C&X";
      value : 121.242;
    }
    leakage_power () {
      when : "A&!B&C&X";
      value : 97.3896;
    }
    leakage_power () {
      when : "A&B&!C&X";
      value : 93.0079;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 88.2266;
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
      function : "A|B|C";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.067072, 0.082251, 0.10147, 0.14008, 0.18376, 0.25534, 0.37467, 0.57315, 0.90367", \
            "0.084492, 0.099631, 0.1188, 0.15738, 0.20107, 0.27266, 0.392, 0.5905, 0.92102", \
            "0.10234, 0.11735, 0.13646, 0.17503, 0.21873, 0.29034, 0.40971, 0.60821, 0.93875", \
            "0.13572, 0.15121, 0.17025, 0.20871, 0.25228, 0.32389, 0.44329, 0.64181, 0.97237", \
            "0.18597, 0.20437, 0.22477, 0.26344, 0.30679, 0.3782, 0.49742, 0.69585, 1.0264", \
            "0.25653, 0.27937, 0.30303, 0.343, 0.38657, 0.45787, 0.5764, 0.77451, 1.105", \
            "0.35246, 0.3808, 0.41024, 0.45446, 0.49844, 0.56963, 0.6884, 0.8862, 1.2152", \
            "0.48211, 0.51637, 0.55378, 0.60734, 0.65447, 0.72594, 0.84487, 1.0425, 1.3722");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017236, 0.029741, 0.051796, 0.10387, 0.16573, 0.26854, 0.44096, 0.72852, 1.2079", \
            "0.017178, 0.029741, 0.05189, 0.10391, 0.16572, 0.26854, 0.44096, 0.72852, 1.208", \
            "0.017071, 0.029692, 0.051928, 0.10397, 0.16577, 0.26856, 0.44097, 0.72852, 1.2079", \
            "0.019553, 0.03097, 0.052312, 0.1041, 0.16592, 0.26864, 0.44101, 0.72854, 1.208", \
            "0.026205, 0.037277, 0.056456, 0.10569, 0.16673, 0.26882, 0.44114, 0.72864, 1.208", \
            "0.03673, 0.048673, 0.065816, 0.11085, 0.16942, 0.2706, 0.44199, 0.72946, 1.2083", \
            "0.052579, 0.066494, 0.083312, 0.12246, 0.17651, 0.27477, 0.44502, 0.73236, 1.2108", \
            "0.076018, 0.09208, 0.11163, 0.14692, 0.19398, 0.28497, 0.45116, 0.7365, 1.2129");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.15758, 0.17999, 0.20503, 0.24604, 0.28596, 0.34639, 0.44313, 0.60183, 0.86523", \
            "0.17129, 0.19368, 0.21871, 0.2597, 0.29962, 0.36005, 0.45679, 0.6155, 0.87889", \
            "0.18304, 0.20542, 0.23045, 0.27146, 0.31138, 0.37181, 0.46854, 0.62725, 0.89065", \
            "0.20373, 0.22609, 0.2511, 0.29217, 0.33212, 0.39255, 0.48928, 0.64798, 0.91138", \
            "0.23812, 0.2613, 0.28699, 0.32847, 0.36869, 0.4293, 0.52604, 0.68472, 0.94807", \
            "0.28474, 0.30994, 0.33774, 0.38182, 0.42363, 0.48571, 0.58389, 0.74257, 1.0057", \
            "0.34317, 0.37192, 0.40376, 0.45244, 0.4968, 0.56085, 0.66017, 0.82062, 1.0849", \
            "0.416, 0.44981, 0.48852, 0.54622, 0.59607, 0.66483, 0.76727, 0.92891, 1.1942");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033437, 0.047373, 0.066096, 0.10383, 0.1469, 0.21926, 0.34353, 0.55473, 0.90992", \
            "0.033436, 0.047416, 0.066169, 0.1039, 0.14693, 0.21927, 0.34354, 0.55474, 0.90992", \
            "0.033442, 0.047411, 0.066236, 0.10402, 0.14704, 0.2193, 0.34356, 0.55474, 0.90993", \
            "0.033453, 0.047432, 0.066345, 0.10421, 0.14736, 0.21952, 0.34359, 0.55476, 0.90996", \
            "0.036313, 0.050152, 0.06843, 0.10545, 0.14846, 0.22071, 0.34417, 0.55504, 0.91004", \
            "0.042724, 0.057008, 0.075671, 0.1124, 0.15466, 0.2259, 0.34781, 0.55655, 0.91073", \
            "0.055909, 0.070885, 0.089908, 0.12552, 0.16576, 0.23512, 0.35485, 0.56182, 0.9152", \
            "0.079366, 0.095604, 0.1165, 0.15193, 0.18975, 0.25445, 0.3688, 0.57138, 0.92315");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009346, 0.009619, 0.00993, 0.01023, 0.01037, 0.01047, 0.01055, 0.0106, 0.01065", \
            "0.009312, 0.009572, 0.009852, 0.01015, 0.0103, 0.01041, 0.0105, 0.01056, 0.01061", \
            "0.009292, 0.009507, 0.009757, 0.01005, 0.01021, 0.01034, 0.01044, 0.01052, 0.01057", \
            "0.009361, 0.009473, 0.009664, 0.009933, 0.0101, 0.01026, 0.01039, 0.01048, 0.01055", \
            "0.009685, 0.009643, 0.009746, 0.009955, 0.01012, 0.01029, 0.01044, 0.01056, 0.01065", \
            "0.01063, 0.01033, 0.0103, 0.0104, 0.01052, 0.01068, 0.01086, 0.01098, 0.01109", \
            "0.01287, 0.01212, 0.01189, 0.01183, 0.01187, 0.01197, 0.01211, 0.01229, 0.01241", \
            "0.01764, 0.01625, 0.01566, 0.01533, 0.01523, 0.01522, 0.01528, 0.01539, 0.0155");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0143, 0.01414, 0.01433, 0.01464, 0.01481, 0.01494, 0.01502, 0.01508, 0.01511", \
            "0.0141, 0.01394, 0.01412, 0.01443, 0.0146, 0.01473, 0.01482, 0.01487, 0.01491", \
            "0.01401, 0.01385, 0.01403, 0.01433, 0.0145, 0.01463, 0.01472, 0.01478, 0.01481", \
            "0.01393, 0.01375, 0.01392, 0.01421, 0.01438, 0.01452, 0.01461, 0.01468, 0.01472", \
            "0.01401, 0.01373, 0.01383, 0.01409, 0.01426, 0.01441, 0.01452, 0.0146, 0.01464", \
            "0.0144, 0.0139, 0.01388, 0.01406, 0.01422, 0.01439, 0.01453, 0.01462, 0.01468", \
            "0.01582, 0.01492, 0.01466, 0.01466, 0.01476, 0.0149, 0.01506, 0.0152, 0.01529", \
            "0.01985, 0.01837, 0.01768, 0.01737, 0.01733, 0.01737, 0.01748, 0.01761, 0.01775");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.063932, 0.078546, 0.097331, 0.13546, 0.17885, 0.25018, 0.3693, 0.56761, 0.89799", \
            "0.08127, 0.095855, 0.1146, 0.15271, 0.19613, 0.26748, 0.38661, 0.58494, 0.91532", \
            "0.098818, 0.11332, 0.13203, 0.17016, 0.21357, 0.28496, 0.40412, 0.60247, 0.93286", \
            "0.13039, 0.14577, 0.16459, 0.20262, 0.24604, 0.3174, 0.43657, 0.63493, 0.96534", \
            "0.17678, 0.19522, 0.21556, 0.25401, 0.29729, 0.36828, 0.48739, 0.6857, 1.0161", \
            "0.24101, 0.26406, 0.28788, 0.32778, 0.37109, 0.44215, 0.56052, 0.75861, 1.0886", \
            "0.32696, 0.35563, 0.38554, 0.43012, 0.47394, 0.54487, 0.66305, 0.86042, 1.1902", \
            "0.4402, 0.47488, 0.5131, 0.56788, 0.6155, 0.687, 0.80562, 1.0024, 1.3318");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016125, 0.028588, 0.050715, 0.1029, 0.16487, 0.26781, 0.44037, 0.72806, 1.2076", \
            "0.016135, 0.028693, 0.050844, 0.10295, 0.16487, 0.26782, 0.44038, 0.72806, 1.2076", \
            "0.016234, 0.028795, 0.050941, 0.10296, 0.16493, 0.26783, 0.44038, 0.72806, 1.2076", \
            "0.019417, 0.030676, 0.051799, 0.10345, 0.16499, 0.26787, 0.44039, 0.72807, 1.2076", \
            "0.026346, 0.037374, 0.056297, 0.10545, 0.1661, 0.26874, 0.44082, 0.72829, 1.2077", \
            "0.037257, 0.049317, 0.066136, 0.11072, 0.16931, 0.27052, 0.44244, 0.72937, 1.208", \
            "0.05374, 0.06787, 0.084898, 0.12348, 0.1769, 0.27469, 0.44495, 0.73062, 1.2105", \
            "0.078634, 0.094899, 0.11499, 0.15044, 0.1964, 0.28637, 0.4513, 0.73618, 1.215");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.1509, 0.1733, 0.19834, 0.23935, 0.27926, 0.33969, 0.43643, 0.59514, 0.85854", \
            "0.16356, 0.18594, 0.21096, 0.25196, 0.29188, 0.3523, 0.44904, 0.60775, 0.87115", \
            "0.17547, 0.19785, 0.22287, 0.26386, 0.30377, 0.3642, 0.46094, 0.61965, 0.88305", \
            "0.19837, 0.22071, 0.24568, 0.2867, 0.32665, 0.3871, 0.48383, 0.64255, 0.90595", \
            "0.23847, 0.26192, 0.28785, 0.32948, 0.36974, 0.43037, 0.52711, 0.68581, 0.94917", \
            "0.29428, 0.32016, 0.3484, 0.39267, 0.43454, 0.49693, 0.59531, 0.754, 1.0171", \
            "0.36796, 0.39774, 0.4305, 0.47936, 0.52334, 0.58694, 0.68588, 0.84687, 1.1115", \
            "0.46794, 0.50241, 0.54188, 0.59966, 0.6487, 0.71591, 0.81686, 0.9777, 1.2434");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033438, 0.047371, 0.066096, 0.10383, 0.1469, 0.21926, 0.34353, 0.55473, 0.90992", \
            "0.033435, 0.047392, 0.066191, 0.10388, 0.14694, 0.21928, 0.34354, 0.55474, 0.90993", \
            "0.033442, 0.047413, 0.066303, 0.10401, 0.14704, 0.21931, 0.34356, 0.55474, 0.90992", \
            "0.033469, 0.047497, 0.06639, 0.10438, 0.14729, 0.21945, 0.34364, 0.5548, 0.90996", \
            "0.037712, 0.051431, 0.069508, 0.10603, 0.14878, 0.22093, 0.34423, 0.55506, 0.91005", \
            "0.046857, 0.060541, 0.078375, 0.11415, 0.15605, 0.22656, 0.34921, 0.5575, 0.91059", \
            "0.063173, 0.077419, 0.095168, 0.12837, 0.16764, 0.23541, 0.35588, 0.56448, 0.91576", \
            "0.087941, 0.10331, 0.1231, 0.15553, 0.19117, 0.25387, 0.36737, 0.57193, 0.92145");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008908, 0.009219, 0.009544, 0.009831, 0.00995, 0.01003, 0.01009, 0.01012, 0.01015", \
            "0.008897, 0.009182, 0.009469, 0.009759, 0.009898, 0.009997, 0.01006, 0.01011, 0.01014", \
            "0.008855, 0.009082, 0.009337, 0.009625, 0.00978, 0.009901, 0.009986, 0.01004, 0.01008", \
            "0.008893, 0.00901, 0.009204, 0.009472, 0.00964, 0.009784, 0.009897, 0.009977, 0.01003", \
            "0.009198, 0.009156, 0.00926, 0.009467, 0.009632, 0.009795, 0.009927, 0.01003, 0.01011", \
            "0.01014, 0.009832, 0.009803, 0.009905, 0.01003, 0.01018, 0.01035, 0.01047, 0.01056", \
            "0.0124, 0.01162, 0.01138, 0.01131, 0.01135, 0.01144, 0.01158, 0.01171, 0.01182", \
            "0.01715, 0.01568, 0.01506, 0.01472, 0.01462, 0.0146, 0.01466, 0.01477, 0.01487");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01242, 0.01226, 0.01245, 0.01276, 0.01293, 0.01306, 0.01314, 0.0132, 0.01323", \
            "0.0123, 0.01214, 0.01233, 0.01263, 0.0128, 0.01293, 0.01302, 0.01308, 0.01311", \
            "0.01224, 0.01208, 0.01226, 0.01256, 0.01272, 0.01286, 0.01295, 0.01301, 0.01305", \
            "0.0122, 0.01201, 0.01215, 0.01243, 0.01261, 0.01275, 0.01285, 0.01293, 0.01297", \
            "0.01239, 0.01205, 0.01211, 0.01233, 0.01251, 0.01266, 0.01278, 0.01287, 0.01293", \
            "0.01308, 0.01244, 0.01234, 0.01244, 0.01258, 0.01275, 0.0129, 0.013, 0.01307", \
            "0.015, 0.01388, 0.0135, 0.0134, 0.01346, 0.01357, 0.01372, 0.01387, 0.01395", \
            "0.01934, 0.01764, 0.01678, 0.01637, 0.01628, 0.01629, 0.01637, 0.0165, 0.01666");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.057774, 0.07203, 0.090581, 0.12848, 0.17173, 0.24291, 0.36191, 0.56012, 0.8904", \
            "0.075118, 0.089301, 0.10777, 0.14568, 0.18898, 0.26022, 0.37924, 0.57746, 0.90775", \
            "0.09245, 0.10655, 0.12498, 0.16287, 0.20618, 0.27745, 0.39652, 0.59476, 0.92507", \
            "0.12135, 0.13693, 0.15575, 0.19366, 0.23685, 0.30811, 0.42715, 0.62544, 0.95575", \
            "0.16263, 0.18151, 0.20207, 0.24043, 0.2836, 0.35465, 0.4735, 0.6716, 1.0019", \
            "0.21888, 0.24253, 0.26699, 0.30709, 0.35034, 0.42133, 0.53961, 0.73768, 1.0675", \
            "0.29308, 0.32232, 0.35338, 0.39907, 0.44312, 0.51385, 0.63216, 0.82941, 1.1587", \
            "0.38838, 0.42342, 0.46331, 0.52085, 0.56996, 0.64199, 0.76032, 0.95815, 1.2863");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015237, 0.027778, 0.050057, 0.10243, 0.16448, 0.26749, 0.4401, 0.72781, 1.2073", \
            "0.015246, 0.027878, 0.050186, 0.10244, 0.16451, 0.26751, 0.4401, 0.72781, 1.2073", \
            "0.015651, 0.028107, 0.050365, 0.10247, 0.16454, 0.2675, 0.44011, 0.72782, 1.2074", \
            "0.019904, 0.031035, 0.051685, 0.10288, 0.16479, 0.26764, 0.4402, 0.72787, 1.2074", \
            "0.027323, 0.038403, 0.056968, 0.10563, 0.16618, 0.26802, 0.44029, 0.72793, 1.2074", \
            "0.038914, 0.051348, 0.068138, 0.11173, 0.16957, 0.27035, 0.44244, 0.7287, 1.2079", \
            "0.056678, 0.071245, 0.088754, 0.12604, 0.17882, 0.27525, 0.44512, 0.73224, 1.2091", \
            "0.084435, 0.10095, 0.12228, 0.15797, 0.2027, 0.28994, 0.45339, 0.73586, 1.2141");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.13256, 0.15498, 0.18004, 0.22105, 0.26097, 0.3214, 0.41814, 0.57685, 0.84025", \
            "0.143, 0.16537, 0.19038, 0.23137, 0.27129, 0.33172, 0.42847, 0.58718, 0.85058", \
            "0.15532, 0.17769, 0.20267, 0.24362, 0.28354, 0.34398, 0.44073, 0.59945, 0.86285", \
            "0.18141, 0.20369, 0.22861, 0.26959, 0.30953, 0.36996, 0.46674, 0.62547, 0.88888", \
            "0.22763, 0.25085, 0.27666, 0.31835, 0.35862, 0.41928, 0.51603, 0.67469, 0.93809", \
            "0.29018, 0.31608, 0.34382, 0.38706, 0.42843, 0.4907, 0.58947, 0.74815, 1.0112", \
            "0.37133, 0.40107, 0.43345, 0.48065, 0.52316, 0.58552, 0.68387, 0.84531, 1.1109", \
            "0.47781, 0.51185, 0.55093, 0.60711, 0.65396, 0.71866, 0.81763, 0.97764, 1.2437");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033436, 0.04737, 0.066095, 0.10383, 0.1469, 0.21926, 0.34353, 0.55473, 0.90992", \
            "0.033442, 0.04741, 0.066166, 0.1039, 0.14694, 0.21927, 0.34355, 0.55474, 0.90992", \
            "0.033439, 0.047429, 0.066274, 0.10407, 0.14702, 0.21934, 0.34357, 0.55476, 0.90993", \
            "0.033449, 0.04754, 0.066425, 0.10446, 0.1472, 0.21939, 0.34367, 0.55481, 0.90994", \
            "0.039591, 0.052565, 0.070504, 0.10692, 0.14938, 0.22048, 0.34417, 0.55495, 0.91005", \
            "0.052156, 0.064258, 0.080261, 0.115, 0.15689, 0.22776, 0.34964, 0.55803, 0.91085", \
            "0.070878, 0.083541, 0.099204, 0.12917, 0.16714, 0.23467, 0.35604, 0.56581, 0.91732", \
            "0.098652, 0.11212, 0.12987, 0.1584, 0.19101, 0.25188, 0.36576, 0.57156, 0.92258");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007082, 0.007459, 0.00781, 0.008076, 0.008168, 0.008219, 0.008246, 0.008261, 0.008269", \
            "0.00692, 0.007239, 0.00754, 0.007826, 0.007952, 0.008032, 0.008076, 0.008099, 0.00811", \
            "0.006828, 0.007068, 0.007333, 0.007624, 0.007773, 0.007881, 0.007949, 0.007987, 0.008008", \
            "0.006829, 0.006954, 0.007156, 0.007429, 0.007592, 0.007727, 0.007825, 0.007888, 0.007926", \
            "0.007126, 0.00708, 0.00719, 0.007401, 0.007564, 0.007721, 0.007843, 0.007932, 0.007992", \
            "0.008101, 0.007757, 0.00773, 0.007837, 0.007957, 0.008106, 0.008249, 0.008357, 0.008441", \
            "0.01044, 0.009578, 0.009329, 0.009265, 0.009309, 0.009403, 0.009531, 0.009661, 0.009753", \
            "0.01541, 0.01381, 0.01312, 0.01277, 0.01267, 0.01266, 0.01272, 0.01281, 0.01297");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01205, 0.01189, 0.01208, 0.01239, 0.01256, 0.01268, 0.01277, 0.01283, 0.01286", \
            "0.01188, 0.01172, 0.01191, 0.0122, 0.01237, 0.0125, 0.01259, 0.01265, 0.01269", \
            "0.01183, 0.01167, 0.01183, 0.01212, 0.01229, 0.01242, 0.01252, 0.01259, 0.01263", \
            "0.01188, 0.01167, 0.01179, 0.01205, 0.01222, 0.01237, 0.01249, 0.01257, 0.01263", \
            "0.01239, 0.01197, 0.01197, 0.01215, 0.01231, 0.01248, 0.01261, 0.01271, 0.01278", \
            "0.01364, 0.01283, 0.01264, 0.01268, 0.01279, 0.01294, 0.0131, 0.01321, 0.01329", \
            "0.01615, 0.01481, 0.0143, 0.01413, 0.01415, 0.01424, 0.01438, 0.01453, 0.01462", \
            "0.02108, 0.01913, 0.01807, 0.01755, 0.01742, 0.01739, 0.01745, 0.01756, 0.01772");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295865;
      rise_capacitance : 0.00294392;
      fall_capacitance : 0.00295865;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00162, -0.001763, -0.0018, -0.001832, -0.001858, -0.001879, -0.001896");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001635, 0.001767, 0.001804, 0.001835, 0.001861, 0.001882, 0.001899");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00297388;
      rise_capacitance : 0.00296124;
      fall_capacitance : 0.00297388;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001639, -0.001821, -0.001855, -0.001881, -0.001901, -0.001916, -0.001929");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001845, 0.001867, 0.001882, 0.001898, 0.001912, 0.001925, 0.001937");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00309843;
      rise_capacitance : 0.00309831;
      fall_capacitance : 0.00309843;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000412, -0.000412, -0.000412, -0.000412, -0.0004119, -0.0004118, -0.0004115");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004131, 0.0004131, 0.0004131, 0.0004131, 0.0004132, 0.0004133, 0.0004136");
        }
      }
    }
  }
}
