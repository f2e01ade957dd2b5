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
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 205.261;
    leakage_power () {
      when : "!A&!TE_B&!Z";
      value : 320.472;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 108.072;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 256.047;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 136.451;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      three_state : TE_B;
      max_capacitance : 0.604499;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.071121, 0.081625, 0.12123, 0.20643, 0.29613, 0.44418, 0.69189, 1.1046, 1.7924", \
            "0.087781, 0.098143, 0.13777, 0.22323, 0.31307, 0.46122, 0.70899, 1.1217, 1.8096", \
            "0.10361, 0.11383, 0.15336, 0.23895, 0.32891, 0.47715, 0.72499, 1.1378, 1.8256", \
            "0.12917, 0.1393, 0.1785, 0.26417, 0.35418, 0.50254, 0.75046, 1.1633, 1.8512", \
            "0.16678, 0.17704, 0.2158, 0.30119, 0.39097, 0.53914, 0.78707, 1.2, 1.8879", \
            "0.219, 0.23039, 0.26931, 0.35367, 0.44352, 0.59155, 0.83859, 1.2513, 1.9391", \
            "0.28888, 0.30266, 0.34514, 0.42832, 0.51735, 0.66521, 0.91247, 1.3241, 2.0116", \
            "0.38219, 0.39897, 0.4503, 0.53626, 0.62444, 0.77173, 1.019, 1.4307, 2.1171");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.036593, 0.049581, 0.1022, 0.21985, 0.34477, 0.55136, 0.89725, 1.4737, 2.4345", \
            "0.036648, 0.049614, 0.10225, 0.21987, 0.34478, 0.55136, 0.89726, 1.4737, 2.4345", \
            "0.036876, 0.049729, 0.10229, 0.21992, 0.34482, 0.55138, 0.89727, 1.4737, 2.4345", \
            "0.038964, 0.051066, 0.10259, 0.21998, 0.34492, 0.55143, 0.89729, 1.4737, 2.4346", \
            "0.043947, 0.054764, 0.104, 0.22059, 0.34519, 0.55169, 0.89745, 1.4739, 2.4346", \
            "0.054354, 0.063746, 0.10796, 0.22197, 0.3463, 0.55238, 0.89821, 1.4742, 2.4348", \
            "0.07144, 0.080863, 0.11917, 0.22574, 0.34833, 0.5541, 0.89875, 1.4749, 2.4357", \
            "0.097465, 0.10814, 0.1452, 0.23899, 0.35582, 0.55866, 0.90185, 1.4775, 2.4377");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.071811, 0.079805, 0.10854, 0.16915, 0.23278, 0.33772, 0.51323, 0.80561, 1.2928", \
            "0.087939, 0.095892, 0.1247, 0.18546, 0.24916, 0.35414, 0.52968, 0.82208, 1.3093", \
            "0.10361, 0.11152, 0.14037, 0.20125, 0.26502, 0.37007, 0.54565, 0.83808, 1.3253", \
            "0.12894, 0.13702, 0.16605, 0.22705, 0.29085, 0.39592, 0.57154, 0.864, 1.3513", \
            "0.16436, 0.17291, 0.20238, 0.26357, 0.32747, 0.43258, 0.6081, 0.9005, 1.3877", \
            "0.21062, 0.22033, 0.25131, 0.3121, 0.37585, 0.48122, 0.6573, 0.9494, 1.4364", \
            "0.26762, 0.27931, 0.31453, 0.37625, 0.43936, 0.54402, 0.71979, 1.0129, 1.4971", \
            "0.33413, 0.34838, 0.39142, 0.45916, 0.52273, 0.62711, 0.80236, 1.0951, 1.5846");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.028054, 0.036484, 0.071261, 0.15038, 0.23474, 0.37432, 0.60803, 0.99755, 1.6467", \
            "0.028177, 0.036605, 0.071346, 0.1504, 0.23475, 0.37433, 0.60804, 0.99755, 1.6467", \
            "0.028528, 0.036848, 0.071459, 0.15048, 0.2348, 0.37435, 0.60806, 0.99755, 1.6467", \
            "0.03144, 0.039216, 0.07241, 0.15078, 0.23496, 0.37442, 0.60811, 0.9976, 1.6468", \
            "0.037381, 0.044386, 0.075579, 0.15228, 0.23582, 0.37503, 0.6083, 0.99763, 1.6468", \
            "0.048205, 0.054439, 0.082051, 0.15518, 0.23805, 0.37652, 0.60932, 0.9985, 1.647", \
            "0.065433, 0.071828, 0.096256, 0.16212, 0.24196, 0.37915, 0.61143, 1.0002, 1.6489", \
            "0.091756, 0.099063, 0.12379, 0.18128, 0.25452, 0.38673, 0.61602, 1.0032, 1.6512");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.006972, 0.007193, 0.00757, 0.007757, 0.007809, 0.00784, 0.007859, 0.00787, 0.007877", \
            "0.006607, 0.006793, 0.007187, 0.007453, 0.007542, 0.0076, 0.007635, 0.007657, 0.00767", \
            "0.00644, 0.0066, 0.006986, 0.007302, 0.007423, 0.007508, 0.007562, 0.007597, 0.007618", \
            "0.006395, 0.006518, 0.006861, 0.007211, 0.007366, 0.007484, 0.007565, 0.007618, 0.007652", \
            "0.006645, 0.006721, 0.006983, 0.007322, 0.007507, 0.007663, 0.007774, 0.007852, 0.007903", \
            "0.007517, 0.007534, 0.007678, 0.007953, 0.008137, 0.008321, 0.008481, 0.008581, 0.008652", \
            "0.009686, 0.009622, 0.009608, 0.009761, 0.009909, 0.01008, 0.01026, 0.01041, 0.01051", \
            "0.0146, 0.01437, 0.01411, 0.01407, 0.01414, 0.01426, 0.01442, 0.01458, 0.01472");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.01145, 0.01169, 0.01207, 0.01227, 0.01233, 0.01237, 0.0124, 0.01241, 0.01242", \
            "0.01113, 0.01135, 0.01178, 0.01204, 0.01213, 0.01218, 0.01222, 0.01224, 0.01226", \
            "0.01098, 0.01117, 0.01162, 0.01194, 0.01205, 0.01213, 0.01218, 0.01222, 0.01224", \
            "0.01093, 0.01109, 0.01151, 0.01189, 0.01204, 0.01215, 0.01223, 0.01228, 0.01231", \
            "0.01119, 0.01129, 0.01164, 0.01203, 0.01223, 0.01238, 0.01248, 0.01255, 0.0126", \
            "0.01207, 0.0121, 0.01232, 0.01267, 0.01288, 0.01307, 0.01322, 0.01332, 0.01338", \
            "0.01429, 0.0142, 0.01422, 0.01446, 0.01465, 0.01485, 0.01504, 0.01521, 0.01528", \
            "0.01932, 0.01902, 0.0187, 0.01873, 0.01885, 0.01901, 0.0192, 0.01938, 0.01955");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.045061, 0.054792, 0.093392, 0.17902, 0.26985, 0.42, 0.67138, 1.0903, 1.7885", \
            "0.058725, 0.068518, 0.10719, 0.19285, 0.28368, 0.43384, 0.68522, 1.1042, 1.8024", \
            "0.069836, 0.080618, 0.1197, 0.20544, 0.2963, 0.44647, 0.69787, 1.1168, 1.8151", \
            "0.085762, 0.099221, 0.14375, 0.23003, 0.32097, 0.47117, 0.72261, 1.1416, 1.8398", \
            "0.10518, 0.12391, 0.18186, 0.27867, 0.37, 0.52046, 0.77197, 1.191, 1.8893", \
            "0.11921, 0.14774, 0.23138, 0.35828, 0.46446, 0.61845, 0.87052, 1.2898, 1.9881", \
            "0.10334, 0.1487, 0.27831, 0.46175, 0.6038, 0.79527, 1.0658, 1.4864, 2.1855", \
            "-0.00037776, 0.072916, 0.27956, 0.56314, 0.77195, 1.0375, 1.3886, 1.87, 2.5781");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.037906, 0.051433, 0.10632, 0.22869, 0.35861, 0.57345, 0.93318, 1.5327, 2.532", \
            "0.038787, 0.051825, 0.10637, 0.2287, 0.35862, 0.57345, 0.93319, 1.5327, 2.532", \
            "0.042926, 0.055105, 0.10712, 0.22875, 0.35864, 0.57347, 0.9332, 1.5327, 2.532", \
            "0.054439, 0.066681, 0.11411, 0.2298, 0.35872, 0.57354, 0.9332, 1.5328, 2.532", \
            "0.077696, 0.091244, 0.13942, 0.24321, 0.36399, 0.57387, 0.93324, 1.5328, 2.532", \
            "0.12334, 0.13939, 0.19308, 0.29499, 0.40054, 0.59282, 0.93693, 1.5328, 2.5322", \
            "0.21008, 0.23026, 0.29477, 0.40774, 0.51481, 0.68365, 0.99104, 1.5501, 2.5327", \
            "0.37706, 0.4017, 0.4833, 0.61888, 0.73865, 0.91894, 1.2035, 1.6905, 2.5935");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.060264, 0.067789, 0.095917, 0.15666, 0.2208, 0.32674, 0.50404, 0.79948, 1.2918", \
            "0.07647, 0.084016, 0.11218, 0.17292, 0.23705, 0.343, 0.5203, 0.81574, 1.3081", \
            "0.089406, 0.097023, 0.12534, 0.18616, 0.25031, 0.35625, 0.53355, 0.82899, 1.3214", \
            "0.10779, 0.11567, 0.14447, 0.20563, 0.26987, 0.37584, 0.55307, 0.84851, 1.3409", \
            "0.1328, 0.14117, 0.17067, 0.23223, 0.2967, 0.40304, 0.58036, 0.8758, 1.3682", \
            "0.16481, 0.1742, 0.20545, 0.26755, 0.33219, 0.43871, 0.61548, 0.91103, 1.4033", \
            "0.20299, 0.21429, 0.24947, 0.31368, 0.37867, 0.48538, 0.6635, 0.95589, 1.4504", \
            "0.24383, 0.25835, 0.30105, 0.3712, 0.43802, 0.54589, 0.72494, 1.0223, 1.5081");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.028422, 0.037343, 0.073163, 0.15423, 0.24071, 0.38382, 0.62346, 1.0229, 1.6885", \
            "0.028435, 0.03737, 0.073208, 0.15425, 0.24073, 0.38383, 0.62346, 1.0229, 1.6885", \
            "0.028856, 0.037652, 0.073384, 0.15429, 0.24073, 0.38384, 0.62348, 1.0229, 1.6885", \
            "0.029924, 0.038702, 0.074046, 0.15453, 0.24091, 0.38388, 0.62352, 1.0229, 1.6885", \
            "0.032135, 0.040615, 0.075156, 0.15536, 0.24167, 0.3844, 0.62363, 1.023, 1.6885", \
            "0.036764, 0.044861, 0.077632, 0.1562, 0.24212, 0.38504, 0.62514, 1.0234, 1.6887", \
            "0.045315, 0.05319, 0.084182, 0.15923, 0.24343, 0.38567, 0.62582, 1.0257, 1.6898", \
            "0.060018, 0.068071, 0.09809, 0.16842, 0.24983, 0.38934, 0.62758, 1.0268, 1.6925");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.15767, 0.16637, 0.19455, 0.052844, 0.042346, 0.040397, 0.039498, 0.039074, 0.038819", \
            "0.17087, 0.17934, 0.20768, 0.071516, 0.059694, 0.058344, 0.057501, 0.056986, 0.056674", \
            "0.18008, 0.18831, 0.21613, 0.091914, 0.074993, 0.073617, 0.072742, 0.071985, 0.071871", \
            "0.19386, 0.20164, 0.22844, 0.10706, 0.10154, 0.098145, 0.095947, 0.094576, 0.093715", \
            "0.21367, 0.2207, 0.24615, 0.14382, 0.13524, 0.12424, 0.12081, 0.11907, 0.11754", \
            "0.24247, 0.24777, 0.26999, 0.19128, 0.1782, 0.16292, 0.15895, 0.15472, 0.15203", \
            "0.28599, 0.28974, 0.30462, 0.25611, 0.22358, 0.19934, 0.20139, 0.18859, 0.22526", \
            "0.34306, 0.34762, 0.3637, 0.31828, 0.26534, 0.25536, 0.25115, 0.24964, 0.2556");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.13412, 0.17898, 0.36048, 0.76726, 1.1997, 1.9152, 3.1132, 5.1098, 8.4374", \
            "0.1346, 0.17938, 0.36111, 0.76821, 1.2008, 1.9163, 3.1143, 5.1108, 8.4382", \
            "0.13612, 0.18022, 0.36131, 0.76835, 1.201, 1.9166, 3.1146, 5.1112, 8.4386", \
            "0.13837, 0.18238, 0.36174, 0.76854, 1.2011, 1.9167, 3.1149, 5.1115, 8.439", \
            "0.14124, 0.1848, 0.36378, 0.7686, 1.2012, 1.9169, 3.115, 5.1117, 8.4392", \
            "0.14767, 0.18962, 0.3662, 0.76991, 1.2013, 1.9169, 3.115, 5.1119, 8.4394", \
            "0.16099, 0.20085, 0.37155, 0.77238, 1.2029, 1.917, 3.1152, 5.1117, 8.4395", \
            "0.18508, 0.22361, 0.38605, 0.77739, 1.2055, 1.9188, 3.1153, 5.1118, 8.4388");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.14992, 0.1595, 0.19036, 0.10703, 0.02402, 0.022732, 0.022002, 0.021578, 0.021324", \
            "0.14289, 0.152, 0.18193, 0.10082, 0.059806, 0.052788, 0.049794, 0.048743, 0.048413", \
            "0.13999, 0.14746, 0.17502, 0.10375, 0.084958, 0.08157, 0.044379, 0.037056, 0.034073", \
            "0.14521, 0.15464, 0.1712, 0.1514, 0.075844, 0.0532, 0.044558, 0.039662, 0.036567", \
            "0.13691, 0.14249, 0.16065, 0.15423, 0.091359, 0.072836, 0.062617, 0.056928, 0.053159", \
            "0.15907, 0.16395, 0.16902, 0.17235, 0.13993, 0.11877, 0.10522, 0.093838, 0.085909", \
            "0.22995, 0.23394, 0.23973, 0.24329, 0.23952, 0.21212, 0.18799, 0.17101, 0.15525", \
            "0.38535, 0.38742, 0.39371, 0.39523, 0.39483, 0.39339, 0.36714, 0.33319, 0.30736");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00876911, 0.0219228, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ("0.14458, 0.18902, 0.37054, 0.77755, 1.2099, 1.9254, 3.1235, 5.1203, 8.448", \
            "0.15573, 0.19906, 0.37724, 0.78122, 1.212, 1.926, 3.1239, 5.1207, 8.4484", \
            "0.16936, 0.21065, 0.3844, 0.785, 1.2151, 1.9287, 3.1244, 5.121, 8.4487", \
            "0.20001, 0.24038, 0.40551, 0.79668, 1.2221, 1.9327, 3.128, 5.122, 8.449", \
            "0.26902, 0.3054, 0.46326, 0.8357, 1.2497, 1.9488, 3.1353, 5.1263, 8.4513", \
            "0.42857, 0.46095, 0.59844, 0.94649, 1.3386, 2.0136, 3.1759, 5.1444, 8.457", \
            "0.759, 0.79005, 0.91489, 1.2176, 1.5786, 2.2118, 3.3248, 5.2429, 8.5049", \
            "1.4282, 1.4573, 1.5784, 1.8508, 2.1594, 2.7258, 3.7575, 5.5794, 8.7378");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00330013;
      rise_capacitance : 0.00329994;
      fall_capacitance : 0.00330013;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0061423;
      rise_capacitance : 0.00613042;
      fall_capacitance : 0.0061423;
    }
  }
}
