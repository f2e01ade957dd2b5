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
  cell (sg13g2_nor2b_1) {
    area : 9.072;
    cell_leakage_power : 624.864;
    leakage_power () {
      when : "!A&!B_N&!Y";
      value : 715.631;
    }
    leakage_power () {
      when : "!A&B_N&Y";
      value : 619.605;
    }
    leakage_power () {
      when : "A&!B_N&!Y";
      value : 333.562;
    }
    leakage_power () {
      when : "A&B_N&!Y";
      value : 830.659;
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
      function : "!A&B_N";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.052931, 0.08204, 0.13761, 0.25941, 0.40052, 0.63356, 1.0235, 1.6734, 2.7563", \
            "0.065716, 0.094471, 0.15045, 0.27297, 0.41446, 0.64779, 1.038, 1.6879, 2.771", \
            "0.080729, 0.10873, 0.16447, 0.28714, 0.42883, 0.66236, 1.0527, 1.7028, 2.7859", \
            "0.10206, 0.13812, 0.19366, 0.31607, 0.45783, 0.69155, 1.0821, 1.7324, 2.8156", \
            "0.13096, 0.18138, 0.25295, 0.37588, 0.51726, 0.75091, 1.1415, 1.7919, 2.8753", \
            "0.16793, 0.23854, 0.34007, 0.49672, 0.63903, 0.87173, 1.2619, 1.912, 2.9954", \
            "0.21431, 0.31087, 0.45353, 0.67716, 0.86871, 1.1173, 1.5055, 2.1544, 3.2369", \
            "0.27136, 0.40124, 0.59664, 0.91186, 1.1864, 1.5396, 1.9969, 2.6446, 3.7239");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045872, 0.083297, 0.15788, 0.32432, 0.51808, 0.83851, 1.375, 2.2692, 3.7596", \
            "0.04576, 0.083196, 0.15788, 0.32434, 0.51809, 0.83852, 1.375, 2.2693, 3.7596", \
            "0.052474, 0.084417, 0.15784, 0.32435, 0.51812, 0.83854, 1.3751, 2.2693, 3.7596", \
            "0.071569, 0.097648, 0.161, 0.32435, 0.51814, 0.83854, 1.3751, 2.2693, 3.7596", \
            "0.10001, 0.13431, 0.18759, 0.32979, 0.51811, 0.83855, 1.3751, 2.2693, 3.7597", \
            "0.14471, 0.19226, 0.26037, 0.38037, 0.54096, 0.8403, 1.3751, 2.2694, 3.7597", \
            "0.21355, 0.28054, 0.3767, 0.52606, 0.66286, 0.91136, 1.3909, 2.2694, 3.7599", \
            "0.32492, 0.41643, 0.55216, 0.76445, 0.94644, 1.1873, 1.5772, 2.3375, 3.7605");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028194, 0.040106, 0.062658, 0.11208, 0.16935, 0.26396, 0.42231, 0.68617, 1.1259", \
            "0.045295, 0.05755, 0.0804, 0.13013, 0.18754, 0.28225, 0.44066, 0.70456, 1.1443", \
            "0.058499, 0.074949, 0.098337, 0.14817, 0.20566, 0.30044, 0.45889, 0.72282, 1.1626", \
            "0.077743, 0.10169, 0.13344, 0.18421, 0.24173, 0.33657, 0.49508, 0.75906, 1.1989", \
            "0.10438, 0.14012, 0.18781, 0.25618, 0.31468, 0.40945, 0.56783, 0.83181, 1.2716", \
            "0.13904, 0.19229, 0.26464, 0.36891, 0.45281, 0.55644, 0.71455, 0.97815, 1.4177", \
            "0.1816, 0.25935, 0.3677, 0.52712, 0.6561, 0.81366, 1.0078, 1.2722, 1.7109", \
            "0.23038, 0.34129, 0.49967, 0.73933, 0.937, 1.1801, 1.4788, 1.8423, 2.3002");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016698, 0.031497, 0.061026, 0.12698, 0.20378, 0.33079, 0.54347, 0.89793, 1.4887", \
            "0.020747, 0.032502, 0.061048, 0.12701, 0.20379, 0.3308, 0.54348, 0.89794, 1.4887", \
            "0.030013, 0.039091, 0.062907, 0.12706, 0.20384, 0.33083, 0.5435, 0.89795, 1.4887", \
            "0.045974, 0.057824, 0.075974, 0.12997, 0.20383, 0.33084, 0.54351, 0.89796, 1.4887", \
            "0.072897, 0.090565, 0.11415, 0.15499, 0.21537, 0.33198, 0.54358, 0.89809, 1.4888", \
            "0.11648, 0.1444, 0.18031, 0.2319, 0.277, 0.36725, 0.5521, 0.89832, 1.489", \
            "0.18624, 0.23035, 0.28754, 0.36671, 0.43013, 0.51012, 0.64513, 0.93318, 1.49", \
            "0.30001, 0.36769, 0.45812, 0.58461, 0.68328, 0.80244, 0.95134, 1.1599, 1.6031");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003769, 0.003887, 0.00397, 0.004022, 0.004041, 0.004051, 0.004039, 0.003966, 0.003759", \
            "0.003618, 0.00372, 0.003835, 0.003938, 0.003984, 0.004014, 0.004017, 0.003953, 0.003753", \
            "0.003585, 0.003657, 0.00376, 0.003877, 0.003937, 0.003982, 0.003996, 0.003942, 0.003748", \
            "0.003598, 0.003629, 0.003694, 0.003799, 0.00387, 0.00393, 0.003961, 0.003921, 0.00374", \
            "0.003712, 0.003692, 0.003696, 0.003747, 0.003802, 0.003864, 0.003911, 0.003891, 0.003728", \
            "0.004046, 0.003952, 0.00387, 0.003816, 0.003814, 0.003838, 0.00387, 0.00386, 0.00372", \
            "0.004866, 0.004652, 0.004429, 0.004205, 0.004087, 0.004002, 0.003952, 0.0039, 0.00376", \
            "0.00674, 0.006328, 0.005862, 0.005342, 0.005019, 0.004719, 0.004461, 0.004244, 0.004008");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-6.773e-5, 7.315e-5, 0.0001567, 0.0002023, 0.0002182, 0.0002285, 0.0002359, 0.0002417, 0.0002477", \
            "-0.0002588, -9.504e-5, 5.371e-5, 0.0001601, 0.0002017, 0.0002295, 0.0002482, 0.0002612, 0.0002715", \
            "-0.0003275, -0.0001901, -3.068e-5, 0.0001082, 0.0001682, 0.0002102, 0.0002386, 0.000258, 0.0002724", \
            "-0.0003468, -0.0002664, -0.0001321, 2.628e-5, 0.0001083, 0.0001704, 0.0002144, 0.0002446, 0.0002661", \
            "-0.0002434, -0.0002412, -0.0001844, -5.936e-5, 3.022e-5, 0.00011, 0.0001737, 0.0002187, 0.0002507", \
            "0.0001126, 2.021e-5, -4.385e-5, -4.102e-5, 4.154e-6, 6.818e-5, 0.0001341, 0.0001899, 0.0002317", \
            "0.0009917, 0.0007743, 0.0005432, 0.0003292, 0.0002407, 0.0001994, 0.0001983, 0.000219, 0.0002462", \
            "0.002953, 0.00257, 0.002098, 0.001546, 0.001212, 0.0009203, 0.0006942, 0.0005429, 0.0004521");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10842, 0.13707, 0.19237, 0.31391, 0.45486, 0.68777, 1.0777, 1.7274, 2.8103", \
            "0.12553, 0.15399, 0.20929, 0.33104, 0.47212, 0.70512, 1.0951, 1.7449, 2.8278", \
            "0.14309, 0.17147, 0.22678, 0.34863, 0.48987, 0.72296, 1.113, 1.7628, 2.8458", \
            "0.17437, 0.2027, 0.258, 0.37998, 0.52123, 0.7547, 1.1448, 1.7947, 2.8777", \
            "0.2217, 0.2503, 0.30571, 0.42774, 0.56902, 0.80246, 1.1933, 1.8433, 2.9264", \
            "0.28894, 0.31855, 0.37402, 0.49617, 0.63767, 0.87102, 1.2617, 1.9117, 2.9936", \
            "0.37991, 0.41292, 0.46969, 0.5916, 0.73303, 0.96647, 1.3571, 2.0075, 3.0894", \
            "0.50017, 0.54001, 0.60244, 0.72545, 0.86667, 1.1, 1.4905, 2.141, 3.2241");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.046376, 0.083435, 0.15789, 0.32433, 0.51808, 0.83851, 1.375, 2.2692, 3.7596", \
            "0.046393, 0.083443, 0.15789, 0.32434, 0.51809, 0.83852, 1.375, 2.2693, 3.7596", \
            "0.046418, 0.083454, 0.1579, 0.32436, 0.51811, 0.83853, 1.3751, 2.2693, 3.7596", \
            "0.046691, 0.083519, 0.15791, 0.32437, 0.51814, 0.83855, 1.3751, 2.2693, 3.7596", \
            "0.048443, 0.084549, 0.15829, 0.3244, 0.51812, 0.83854, 1.3751, 2.2693, 3.7596", \
            "0.053319, 0.087308, 0.15942, 0.32495, 0.51843, 0.83868, 1.3751, 2.2694, 3.7597", \
            "0.064886, 0.095936, 0.16348, 0.32596, 0.51915, 0.83925, 1.3755, 2.2695, 3.7599", \
            "0.086262, 0.11574, 0.17675, 0.33074, 0.52097, 0.84032, 1.3764, 2.27, 3.7601");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.084897, 0.098174, 0.12209, 0.17266, 0.23049, 0.32556, 0.48426, 0.7484, 1.1883", \
            "0.10173, 0.11507, 0.13904, 0.18964, 0.24749, 0.34257, 0.50128, 0.76542, 1.2054", \
            "0.119, 0.1324, 0.15645, 0.20711, 0.26499, 0.36008, 0.51881, 0.78296, 1.2229", \
            "0.14997, 0.16357, 0.18774, 0.23847, 0.29634, 0.3915, 0.55023, 0.81439, 1.2543", \
            "0.19492, 0.20944, 0.2345, 0.28602, 0.34378, 0.43882, 0.59784, 0.86191, 1.3018", \
            "0.25551, 0.27173, 0.29807, 0.34997, 0.40825, 0.50371, 0.66258, 0.92678, 1.3666", \
            "0.33144, 0.35107, 0.38078, 0.43447, 0.49267, 0.58764, 0.74663, 1.0114, 1.4516", \
            "0.42095, 0.44619, 0.48291, 0.54288, 0.60264, 0.69783, 0.8563, 1.1203, 1.5606");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029647, 0.044282, 0.073337, 0.13886, 0.21562, 0.34275, 0.55563, 0.91032, 1.5013", \
            "0.029694, 0.044313, 0.073377, 0.13888, 0.21564, 0.34277, 0.55564, 0.91033, 1.5014", \
            "0.029816, 0.044396, 0.073377, 0.13891, 0.21565, 0.3428, 0.55566, 0.91034, 1.5014", \
            "0.031588, 0.045555, 0.073898, 0.13899, 0.21567, 0.3428, 0.55567, 0.91035, 1.5014", \
            "0.036692, 0.050173, 0.077618, 0.14103, 0.21672, 0.343, 0.55585, 0.91043, 1.5014", \
            "0.04653, 0.05902, 0.084132, 0.14524, 0.22017, 0.34574, 0.5574, 0.9111, 1.5017", \
            "0.063828, 0.076159, 0.098582, 0.15392, 0.22539, 0.34921, 0.56085, 0.91401, 1.5037", \
            "0.091323, 0.10556, 0.12727, 0.1755, 0.24022, 0.35833, 0.56612, 0.91815, 1.5075");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004049, 0.004129, 0.00419, 0.004222, 0.00423, 0.004231, 0.004211, 0.004128, 0.003912", \
            "0.004021, 0.004087, 0.00415, 0.004198, 0.004215, 0.004222, 0.004206, 0.004126, 0.003914", \
            "0.003989, 0.00405, 0.004114, 0.004172, 0.004197, 0.00421, 0.0042, 0.004125, 0.003914", \
            "0.003955, 0.00401, 0.004073, 0.004137, 0.004169, 0.004192, 0.004189, 0.004122, 0.003917", \
            "0.003922, 0.003972, 0.00403, 0.004097, 0.004135, 0.004166, 0.004178, 0.004121, 0.00393", \
            "0.003892, 0.003936, 0.00399, 0.004055, 0.004097, 0.004134, 0.004157, 0.004124, 0.003958", \
            "0.003868, 0.003905, 0.003952, 0.004013, 0.004055, 0.004097, 0.004132, 0.004125, 0.004005", \
            "0.003856, 0.00388, 0.003917, 0.003971, 0.004011, 0.004053, 0.004095, 0.004119, 0.004063");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002433, 0.002473, 0.002502, 0.002526, 0.002541, 0.002557, 0.002576, 0.002598, 0.002622", \
            "0.002395, 0.002444, 0.002485, 0.002518, 0.002536, 0.002554, 0.002574, 0.002597, 0.002621", \
            "0.002356, 0.002413, 0.002467, 0.002513, 0.002536, 0.002558, 0.002581, 0.002604, 0.002629", \
            "0.002315, 0.002376, 0.002442, 0.002503, 0.002535, 0.002563, 0.002589, 0.002615, 0.002642", \
            "0.002282, 0.002339, 0.00241, 0.002486, 0.002527, 0.002564, 0.0026, 0.00263, 0.002659", \
            "0.002274, 0.002317, 0.002382, 0.002464, 0.002513, 0.002558, 0.002599, 0.002639, 0.002674", \
            "0.002312, 0.002329, 0.002373, 0.002446, 0.002497, 0.002547, 0.002594, 0.002638, 0.002681", \
            "0.002424, 0.002402, 0.002406, 0.002449, 0.002491, 0.00254, 0.002589, 0.002635, 0.002679");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355719;
      rise_capacitance : 0.00355706;
      fall_capacitance : 0.00355719;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0005401, -0.00054, -0.00054, -0.0005399, -0.0005397, -0.0005393, -0.0005386");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0005467, 0.0005468, 0.0005468, 0.000547, 0.0005472, 0.0005476, 0.0005485");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265471;
      rise_capacitance : 0.00265456;
      fall_capacitance : 0.00265471;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001324, 0.001135, 0.001118, 0.001182, 0.001418, 0.002022, 0.003408");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004257, 0.004075, 0.004042, 0.004083, 0.004286, 0.004842, 0.006169");
        }
      }
    }
  }
}
