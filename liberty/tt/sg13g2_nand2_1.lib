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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 58.5845;
    leakage_power () {
      when : "!A&!B&Y";
      value : 47.1807;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 40.6587;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 38.3088;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 108.19;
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
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022139, 0.031096, 0.048172, 0.085422, 0.12849, 0.19959, 0.31853, 0.51672, 0.84699", \
            "0.036018, 0.047363, 0.064511, 0.10197, 0.14518, 0.21639, 0.33542, 0.53365, 0.86396", \
            "0.044828, 0.060246, 0.081225, 0.11869, 0.16195, 0.23322, 0.3523, 0.55057, 0.8809", \
            "0.056684, 0.078393, 0.1082, 0.15219, 0.19547, 0.26672, 0.38586, 0.58418, 0.91455", \
            "0.071561, 0.10229, 0.14549, 0.20967, 0.26252, 0.3344, 0.45344, 0.65182, 0.9822", \
            "0.088521, 0.13153, 0.19349, 0.28802, 0.36648, 0.46414, 0.58967, 0.78776, 1.1181", \
            "0.10466, 0.16416, 0.25135, 0.38794, 0.50411, 0.6501, 0.83298, 1.06, 1.3904", \
            "0.11305, 0.19438, 0.31533, 0.50831, 0.67606, 0.8914, 1.1652, 1.5056, 1.9265");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014101, 0.026077, 0.050044, 0.10359, 0.16593, 0.26903, 0.44167, 0.7294, 1.2089", \
            "0.022749, 0.030436, 0.050921, 0.10361, 0.16596, 0.26905, 0.44168, 0.72941, 1.209", \
            "0.031337, 0.040547, 0.056869, 0.10432, 0.16601, 0.26908, 0.4417, 0.72941, 1.209", \
            "0.04527, 0.058077, 0.076103, 0.11434, 0.16898, 0.26921, 0.44177, 0.72946, 1.209", \
            "0.06723, 0.086024, 0.11183, 0.15098, 0.19416, 0.27981, 0.44245, 0.72962, 1.2091", \
            "0.10191, 0.12932, 0.16771, 0.22451, 0.27223, 0.33993, 0.47487, 0.73548, 1.2094", \
            "0.15787, 0.19722, 0.25341, 0.33845, 0.40857, 0.49663, 0.61194, 0.82147, 1.2359", \
            "0.25161, 0.30689, 0.38774, 0.51264, 0.61799, 0.74957, 0.91431, 1.1233, 1.4487");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029127, 0.042263, 0.067374, 0.12228, 0.1858, 0.29066, 0.46612, 0.75848, 1.2457", \
            "0.043212, 0.056667, 0.081844, 0.13708, 0.20082, 0.30586, 0.48144, 0.77387, 1.2611", \
            "0.053617, 0.071107, 0.097069, 0.15224, 0.21604, 0.32117, 0.49683, 0.78932, 1.2766", \
            "0.068582, 0.092405, 0.12648, 0.18298, 0.24666, 0.35177, 0.52749, 0.82005, 1.3074", \
            "0.089445, 0.1224, 0.17006, 0.24388, 0.30928, 0.41403, 0.58947, 0.88201, 1.3694", \
            "0.11822, 0.16341, 0.2301, 0.33482, 0.42462, 0.54065, 0.71525, 1.0071, 1.494", \
            "0.15791, 0.2194, 0.31124, 0.45866, 0.58699, 0.75211, 0.96587, 1.2597, 1.7452", \
            "0.21327, 0.29636, 0.42165, 0.62536, 0.80596, 1.042, 1.3486, 1.7412, 2.2528");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019468, 0.035752, 0.068222, 0.14073, 0.22513, 0.36471, 0.59842, 0.98794, 1.6371", \
            "0.024634, 0.037496, 0.06825, 0.14074, 0.22514, 0.36472, 0.59843, 0.98794, 1.6371", \
            "0.033234, 0.044901, 0.071083, 0.14076, 0.2252, 0.36472, 0.59845, 0.98795, 1.6371", \
            "0.04674, 0.062085, 0.085243, 0.14498, 0.22531, 0.36485, 0.5985, 0.98796, 1.6371", \
            "0.068233, 0.089615, 0.12002, 0.17151, 0.23903, 0.36697, 0.59865, 0.98808, 1.6372", \
            "0.10214, 0.13239, 0.17551, 0.24203, 0.3015, 0.40542, 0.60975, 0.98849, 1.6374", \
            "0.15713, 0.19941, 0.26062, 0.35565, 0.43673, 0.54323, 0.70659, 1.0293, 1.6405", \
            "0.24971, 0.30824, 0.39395, 0.52923, 0.64604, 0.79559, 0.99031, 1.2591, 1.7645");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002237, 0.002437, 0.002593, 0.002694, 0.002731, 0.002755, 0.00277, 0.002779, 0.002785", \
            "0.00207, 0.002199, 0.002377, 0.002555, 0.002638, 0.002698, 0.002738, 0.002764, 0.00278", \
            "0.002084, 0.002148, 0.002279, 0.00246, 0.002563, 0.002644, 0.002703, 0.002742, 0.002767", \
            "0.002231, 0.002212, 0.002249, 0.00237, 0.002472, 0.002569, 0.002648, 0.002706, 0.002744", \
            "0.002669, 0.002542, 0.002442, 0.002413, 0.002449, 0.002517, 0.002596, 0.002663, 0.002713", \
            "0.003735, 0.003452, 0.003154, 0.00287, 0.002743, 0.002674, 0.002661, 0.002685, 0.002718", \
            "0.006113, 0.005618, 0.005015, 0.00432, 0.0039, 0.003528, 0.003236, 0.003042, 0.002934", \
            "0.01117, 0.01041, 0.009386, 0.00803, 0.007107, 0.006181, 0.005304, 0.004552, 0.003969");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00157, 0.001741, 0.001874, 0.001962, 0.001995, 0.002016, 0.00203, 0.002039, 0.002044", \
            "0.001378, 0.001501, 0.001662, 0.001822, 0.001898, 0.001952, 0.001989, 0.002013, 0.002029", \
            "0.001379, 0.001445, 0.001567, 0.001732, 0.001826, 0.001901, 0.001955, 0.001991, 0.002015", \
            "0.001505, 0.001496, 0.001535, 0.001648, 0.001741, 0.00183, 0.001902, 0.001955, 0.001991", \
            "0.001908, 0.001799, 0.001714, 0.001688, 0.001721, 0.001782, 0.001853, 0.001915, 0.001962", \
            "0.002922, 0.002659, 0.002386, 0.002123, 0.002002, 0.001934, 0.001918, 0.001937, 0.001966", \
            "0.005236, 0.004742, 0.004162, 0.003506, 0.003108, 0.002752, 0.002469, 0.00228, 0.002172", \
            "0.01023, 0.009435, 0.008389, 0.007065, 0.006183, 0.005297, 0.004455, 0.003728, 0.003162");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0261, 0.03501, 0.052089, 0.089423, 0.13257, 0.20373, 0.32274, 0.52098, 0.85129", \
            "0.041829, 0.051499, 0.068657, 0.10611, 0.14933, 0.22055, 0.33961, 0.53787, 0.8682", \
            "0.053235, 0.06635, 0.085481, 0.12298, 0.1662, 0.23744, 0.35653, 0.55482, 0.88516", \
            "0.06917, 0.087632, 0.11463, 0.15663, 0.19989, 0.27111, 0.3902, 0.58848, 0.91883", \
            "0.089977, 0.11632, 0.15549, 0.2162, 0.26743, 0.33902, 0.45799, 0.65625, 0.98656", \
            "0.11528, 0.1524, 0.20887, 0.29833, 0.37425, 0.46989, 0.59438, 0.79243, 1.1226", \
            "0.14348, 0.19495, 0.27457, 0.40404, 0.51642, 0.65926, 0.83963, 1.0649, 1.395", \
            "0.17024, 0.24073, 0.35097, 0.53359, 0.69571, 0.90618, 1.176, 1.5134, 1.9321");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018232, 0.030295, 0.054358, 0.10802, 0.17044, 0.27364, 0.44637, 0.7342, 1.2138", \
            "0.024014, 0.033265, 0.054856, 0.10806, 0.17046, 0.27364, 0.44638, 0.7342, 1.2138", \
            "0.03303, 0.041901, 0.059936, 0.10862, 0.1705, 0.27368, 0.4464, 0.73421, 1.2139", \
            "0.047579, 0.059824, 0.077588, 0.11766, 0.17322, 0.2737, 0.44639, 0.73421, 1.2139", \
            "0.070568, 0.088535, 0.1137, 0.15262, 0.19712, 0.28387, 0.44716, 0.7344, 1.2139", \
            "0.10578, 0.13266, 0.17032, 0.22649, 0.27397, 0.34253, 0.47848, 0.74024, 1.2144", \
            "0.16006, 0.19975, 0.25616, 0.34089, 0.41069, 0.4984, 0.61406, 0.82473, 1.2406", \
            "0.24689, 0.30441, 0.38716, 0.51385, 0.61977, 0.75145, 0.91617, 1.125, 1.4518");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035059, 0.047909, 0.072778, 0.12752, 0.19098, 0.29581, 0.47124, 0.76358, 1.2508", \
            "0.049621, 0.062483, 0.087558, 0.14262, 0.20625, 0.31121, 0.48674, 0.77914, 1.2664", \
            "0.06094, 0.076163, 0.10164, 0.15682, 0.22055, 0.32561, 0.50122, 0.79367, 1.2809", \
            "0.077602, 0.097491, 0.12838, 0.18487, 0.24873, 0.35391, 0.52965, 0.8222, 1.3095", \
            "0.099788, 0.12838, 0.17025, 0.23926, 0.30535, 0.41077, 0.58665, 0.87936, 1.3668", \
            "0.12787, 0.16972, 0.23015, 0.32464, 0.40864, 0.5245, 0.70106, 0.99401, 1.4816", \
            "0.16755, 0.22603, 0.31208, 0.44706, 0.56353, 0.71613, 0.92416, 1.2231, 1.7112", \
            "0.22594, 0.30626, 0.42587, 0.61669, 0.78267, 0.99729, 1.2781, 1.6518, 2.17");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019484, 0.035742, 0.068228, 0.14073, 0.22513, 0.36471, 0.59842, 0.98794, 1.6371", \
            "0.021127, 0.036141, 0.068265, 0.14076, 0.22514, 0.36472, 0.59843, 0.98794, 1.6371", \
            "0.026458, 0.040075, 0.069535, 0.14081, 0.22517, 0.36475, 0.59844, 0.98795, 1.6371", \
            "0.036818, 0.051819, 0.078348, 0.14338, 0.22529, 0.36485, 0.59851, 0.98798, 1.6372", \
            "0.056857, 0.07459, 0.10372, 0.16152, 0.23486, 0.36662, 0.59869, 0.98804, 1.6372", \
            "0.09252, 0.11523, 0.15074, 0.21422, 0.28018, 0.39453, 0.6077, 0.98833, 1.6374", \
            "0.14917, 0.18088, 0.22924, 0.30926, 0.3849, 0.49675, 0.6791, 1.0207, 1.6406", \
            "0.23605, 0.28168, 0.3517, 0.4639, 0.5632, 0.69812, 0.89303, 1.192, 1.736");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004629, 0.004707, 0.004773, 0.004825, 0.004851, 0.004873, 0.004897, 0.004918, 0.004942", \
            "0.0045, 0.004575, 0.004672, 0.004772, 0.004824, 0.004867, 0.004903, 0.004935, 0.004963", \
            "0.004501, 0.004543, 0.00462, 0.004726, 0.004789, 0.004844, 0.00489, 0.004929, 0.004962", \
            "0.004619, 0.004607, 0.004626, 0.004693, 0.004753, 0.004814, 0.004868, 0.004915, 0.004954", \
            "0.005007, 0.004918, 0.004832, 0.004785, 0.004792, 0.004823, 0.004867, 0.00491, 0.00495", \
            "0.005987, 0.005788, 0.00554, 0.005273, 0.005137, 0.005045, 0.005, 0.00499, 0.004997", \
            "0.008196, 0.007859, 0.00738, 0.006747, 0.006336, 0.005957, 0.005646, 0.00542, 0.005278", \
            "0.01289, 0.0124, 0.01164, 0.01049, 0.009612, 0.00869, 0.007798, 0.007017, 0.006398");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001805, 0.001924, 0.002015, 0.002075, 0.002098, 0.002113, 0.002122, 0.002128, 0.002132", \
            "0.001606, 0.001719, 0.001849, 0.00197, 0.002025, 0.002065, 0.002092, 0.00211, 0.002121", \
            "0.001544, 0.001632, 0.001752, 0.001891, 0.001965, 0.002023, 0.002064, 0.002092, 0.00211", \
            "0.001519, 0.001574, 0.001661, 0.00179, 0.001877, 0.001955, 0.002016, 0.00206, 0.002089", \
            "0.001638, 0.001636, 0.001662, 0.001731, 0.001799, 0.001877, 0.001952, 0.002013, 0.002057", \
            "0.002261, 0.002116, 0.001994, 0.001911, 0.001893, 0.001905, 0.001942, 0.001992, 0.002036", \
            "0.004189, 0.003773, 0.003312, 0.002854, 0.00261, 0.002412, 0.00227, 0.002187, 0.00215", \
            "0.008667, 0.007941, 0.006984, 0.005804, 0.005064, 0.004369, 0.00375, 0.003243, 0.002862");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374913;
      rise_capacitance : 0.00374891;
      fall_capacitance : 0.00374913;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002218, -0.002218, -0.002218, -0.002218, -0.002217, -0.002216, -0.002215");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.002909, 0.002909, 0.002909, 0.002909, 0.00291, 0.002911");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369346;
      rise_capacitance : 0.00369346;
      fall_capacitance : 0.00361485;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002374, 0.002322, 0.002316, 0.002312, 0.00231, 0.002309, 0.002308");
        }
      }
    }
  }
}
