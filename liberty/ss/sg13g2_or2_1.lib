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
  cell (sg13g2_or2_1) {
    area : 9.072;
    cell_leakage_power : 514.253;
    leakage_power () {
      when : "!A&!B&!X";
      value : 653.229;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 491.164;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 599.129;
    }
    leakage_power () {
      when : "A&B&X";
      value : 313.49;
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
      function : "A|B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.081895, 0.097885, 0.12574, 0.18481, 0.25261, 0.36425, 0.55085, 0.86159, 1.3793", \
            "0.099539, 0.11545, 0.14325, 0.20235, 0.2702, 0.38188, 0.56849, 0.87924, 1.3969", \
            "0.11758, 0.13338, 0.16114, 0.22028, 0.28815, 0.39989, 0.58654, 0.89731, 1.415", \
            "0.15241, 0.16818, 0.19583, 0.25497, 0.32288, 0.43473, 0.62145, 0.93227, 1.45", \
            "0.2074, 0.22481, 0.25295, 0.31203, 0.37982, 0.49171, 0.67854, 0.98934, 1.5071", \
            "0.2851, 0.30627, 0.3364, 0.39565, 0.46351, 0.57517, 0.76211, 1.0724, 1.5894", \
            "0.38918, 0.41682, 0.45256, 0.51358, 0.58108, 0.69242, 0.87924, 1.19, 1.707", \
            "0.52437, 0.56073, 0.60691, 0.67571, 0.7439, 0.85484, 1.041, 1.3517, 1.8689");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024083, 0.041163, 0.077054, 0.15923, 0.25543, 0.4147, 0.68145, 1.1261, 1.8673", \
            "0.024087, 0.041198, 0.07707, 0.15925, 0.25545, 0.41471, 0.68147, 1.1261, 1.8673", \
            "0.024138, 0.041238, 0.077085, 0.15929, 0.25548, 0.41473, 0.68148, 1.1261, 1.8673", \
            "0.025432, 0.041777, 0.077242, 0.15931, 0.25551, 0.41474, 0.68151, 1.1262, 1.8673", \
            "0.031979, 0.046447, 0.079559, 0.15996, 0.25575, 0.41482, 0.68171, 1.1262, 1.8674", \
            "0.044021, 0.057012, 0.086161, 0.16293, 0.25752, 0.41588, 0.68223, 1.1264, 1.8675", \
            "0.063206, 0.076847, 0.10179, 0.17051, 0.26164, 0.41861, 0.68408, 1.1279, 1.8681", \
            "0.091137, 0.10797, 0.13264, 0.19074, 0.27352, 0.42484, 0.68824, 1.1311, 1.8708");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14118, 0.16099, 0.19061, 0.24509, 0.30397, 0.39939, 0.55817, 0.82229, 1.2622", \
            "0.15731, 0.1771, 0.20668, 0.26114, 0.32003, 0.41545, 0.57424, 0.83836, 1.2783", \
            "0.17215, 0.1919, 0.22146, 0.27592, 0.33482, 0.43026, 0.58905, 0.85318, 1.2931", \
            "0.19973, 0.2194, 0.24893, 0.30344, 0.36238, 0.45784, 0.61667, 0.88082, 1.3207", \
            "0.24774, 0.26849, 0.2989, 0.35386, 0.41283, 0.5084, 0.66739, 0.93156, 1.3715", \
            "0.3154, 0.3389, 0.37204, 0.42971, 0.49, 0.58623, 0.74517, 1.0095, 1.4495", \
            "0.40097, 0.42968, 0.46821, 0.53049, 0.59235, 0.68915, 0.84896, 1.1141, 1.5541", \
            "0.50542, 0.542, 0.59024, 0.66247, 0.72868, 0.82766, 0.98758, 1.2522, 1.693");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03442, 0.049407, 0.077251, 0.13947, 0.21383, 0.33916, 0.55109, 0.90534, 1.496", \
            "0.034421, 0.049427, 0.077278, 0.13951, 0.21384, 0.33917, 0.55109, 0.90535, 1.496", \
            "0.034426, 0.04945, 0.0773, 0.13954, 0.21388, 0.33918, 0.5511, 0.90536, 1.4961", \
            "0.034546, 0.049581, 0.077433, 0.13956, 0.21388, 0.3392, 0.55116, 0.90537, 1.4961", \
            "0.038615, 0.053135, 0.07982, 0.1406, 0.21434, 0.33933, 0.55132, 0.90549, 1.4961", \
            "0.047795, 0.062241, 0.088313, 0.14735, 0.21933, 0.34211, 0.55245, 0.9059, 1.4963", \
            "0.065365, 0.080331, 0.105, 0.15966, 0.22811, 0.34817, 0.55682, 0.90888, 1.498", \
            "0.093496, 0.11107, 0.13632, 0.18612, 0.24825, 0.3612, 0.56397, 0.9134, 1.5018");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004506, 0.004649, 0.004783, 0.004877, 0.004913, 0.004939, 0.00496, 0.004977, 0.004993", \
            "0.004469, 0.004598, 0.004724, 0.004827, 0.004871, 0.004902, 0.004924, 0.004943, 0.00496", \
            "0.00442, 0.004533, 0.004651, 0.004763, 0.004815, 0.004855, 0.004884, 0.004906, 0.004925", \
            "0.004368, 0.00446, 0.004567, 0.004684, 0.004748, 0.004801, 0.00484, 0.00487, 0.004894", \
            "0.00439, 0.004454, 0.004543, 0.004654, 0.004724, 0.004788, 0.004843, 0.004884, 0.004915", \
            "0.004596, 0.004625, 0.004686, 0.00478, 0.004848, 0.004917, 0.004982, 0.005039, 0.005082", \
            "0.005192, 0.005172, 0.005193, 0.005255, 0.005312, 0.005377, 0.005445, 0.005508, 0.005566", \
            "0.0066, 0.006497, 0.006458, 0.006469, 0.006502, 0.006551, 0.006612, 0.006676, 0.006739");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006423, 0.006556, 0.006709, 0.00683, 0.006875, 0.006904, 0.006922, 0.006933, 0.006942", \
            "0.006339, 0.006468, 0.006619, 0.006741, 0.006788, 0.006817, 0.006835, 0.006847, 0.006856", \
            "0.006297, 0.006421, 0.006566, 0.00669, 0.006739, 0.006771, 0.006791, 0.006803, 0.006813", \
            "0.006245, 0.006354, 0.00649, 0.006619, 0.006676, 0.006715, 0.00674, 0.006756, 0.006768", \
            "0.006208, 0.006288, 0.006407, 0.006539, 0.006607, 0.006656, 0.006692, 0.006714, 0.00673", \
            "0.00624, 0.00628, 0.006366, 0.006489, 0.006564, 0.006627, 0.006676, 0.006712, 0.006736", \
            "0.006543, 0.00652, 0.006555, 0.006644, 0.006716, 0.006786, 0.006848, 0.006897, 0.006936", \
            "0.007636, 0.007518, 0.00748, 0.007509, 0.007556, 0.007616, 0.007681, 0.007739, 0.007787");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073849, 0.089588, 0.11714, 0.17579, 0.24332, 0.35472, 0.54109, 0.85163, 1.3692", \
            "0.091282, 0.10685, 0.13435, 0.19311, 0.26072, 0.37218, 0.55857, 0.86913, 1.3867", \
            "0.10906, 0.12452, 0.15196, 0.21079, 0.27847, 0.39, 0.57645, 0.88703, 1.4046", \
            "0.1415, 0.1573, 0.18464, 0.24342, 0.31112, 0.4228, 0.60931, 0.91995, 1.4375", \
            "0.18991, 0.20769, 0.23584, 0.29478, 0.36226, 0.47385, 0.66067, 0.97126, 1.4889", \
            "0.2568, 0.27892, 0.30957, 0.36865, 0.43627, 0.54782, 0.73436, 1.0444, 1.5619", \
            "0.34437, 0.37354, 0.4109, 0.47249, 0.5397, 0.65069, 0.83713, 1.1478, 1.6641", \
            "0.45569, 0.4941, 0.5433, 0.61512, 0.68379, 0.79446, 0.98018, 1.2903, 1.8073");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022973, 0.040183, 0.076225, 0.15854, 0.25482, 0.41414, 0.68095, 1.1256, 1.8668", \
            "0.023008, 0.040224, 0.076269, 0.15857, 0.25483, 0.41416, 0.68096, 1.1257, 1.8668", \
            "0.023181, 0.040334, 0.076286, 0.15861, 0.25485, 0.41419, 0.68098, 1.1257, 1.8669", \
            "0.02589, 0.041645, 0.076628, 0.15861, 0.25489, 0.41427, 0.681, 1.1257, 1.8669", \
            "0.033376, 0.047381, 0.079884, 0.15971, 0.25528, 0.4143, 0.68116, 1.1257, 1.8669", \
            "0.046807, 0.059657, 0.087718, 0.16325, 0.25746, 0.41562, 0.68182, 1.1261, 1.8671", \
            "0.067704, 0.081924, 0.10625, 0.17255, 0.26233, 0.41855, 0.68403, 1.1277, 1.8681", \
            "0.098535, 0.11667, 0.14218, 0.19788, 0.27776, 0.42658, 0.68856, 1.1309, 1.8703");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12952, 0.14936, 0.17899, 0.23347, 0.29235, 0.38777, 0.54656, 0.81068, 1.2506", \
            "0.14214, 0.1619, 0.19146, 0.24593, 0.30483, 0.40026, 0.55906, 0.82319, 1.2631", \
            "0.15657, 0.17626, 0.20575, 0.26022, 0.31914, 0.41461, 0.57343, 0.83758, 1.2775", \
            "0.18642, 0.206, 0.23546, 0.28998, 0.34896, 0.44448, 0.60336, 0.86753, 1.3075", \
            "0.23754, 0.25849, 0.28928, 0.34445, 0.40345, 0.49904, 0.65814, 0.9223, 1.3622", \
            "0.30695, 0.33084, 0.36367, 0.42091, 0.48139, 0.57831, 0.7373, 1.0016, 1.4416", \
            "0.39551, 0.42491, 0.46295, 0.52332, 0.58404, 0.6804, 0.84067, 1.107, 1.547", \
            "0.50588, 0.54276, 0.59018, 0.65931, 0.72273, 0.81956, 0.97864, 1.2435, 1.6853");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034419, 0.049406, 0.077253, 0.13947, 0.21383, 0.33916, 0.55109, 0.90534, 1.496", \
            "0.034423, 0.049437, 0.077321, 0.13952, 0.21386, 0.33918, 0.5511, 0.90535, 1.496", \
            "0.034442, 0.049501, 0.077387, 0.13955, 0.21388, 0.33919, 0.5511, 0.90537, 1.4961", \
            "0.034786, 0.049818, 0.077602, 0.13964, 0.21393, 0.33926, 0.55112, 0.90539, 1.4961", \
            "0.041272, 0.055369, 0.081595, 0.14155, 0.21471, 0.33946, 0.55136, 0.9054, 1.4961", \
            "0.054071, 0.066652, 0.090777, 0.1491, 0.22145, 0.34397, 0.55358, 0.90599, 1.4964", \
            "0.074711, 0.087689, 0.10888, 0.1604, 0.22843, 0.34949, 0.55963, 0.91123, 1.4995", \
            "0.10492, 0.12047, 0.14195, 0.18634, 0.24651, 0.3598, 0.5642, 0.91595, 1.5053");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003318, 0.003484, 0.003621, 0.003694, 0.003713, 0.003721, 0.003723, 0.003725, 0.003727", \
            "0.003174, 0.003312, 0.00344, 0.003535, 0.003568, 0.003584, 0.00359, 0.003594, 0.003596", \
            "0.00307, 0.003189, 0.003311, 0.003421, 0.003466, 0.003494, 0.003509, 0.003517, 0.003522", \
            "0.002984, 0.003079, 0.00319, 0.003304, 0.003363, 0.003406, 0.003434, 0.003451, 0.003462", \
            "0.002992, 0.003058, 0.003149, 0.003259, 0.003325, 0.003381, 0.003427, 0.003454, 0.003473", \
            "0.003203, 0.003233, 0.003295, 0.003388, 0.003453, 0.003515, 0.003571, 0.003616, 0.003647", \
            "0.003823, 0.003799, 0.003821, 0.003884, 0.003939, 0.003998, 0.004059, 0.004112, 0.004158", \
            "0.005292, 0.005174, 0.005133, 0.005147, 0.00518, 0.005226, 0.005281, 0.005338, 0.005389");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006208, 0.006343, 0.006497, 0.006618, 0.006663, 0.006691, 0.006709, 0.006721, 0.00673", \
            "0.006088, 0.006213, 0.006359, 0.006481, 0.00653, 0.006561, 0.006581, 0.006594, 0.006604", \
            "0.006039, 0.006153, 0.006288, 0.006412, 0.006466, 0.006503, 0.006528, 0.006543, 0.006555", \
            "0.006003, 0.006093, 0.006213, 0.006342, 0.006407, 0.006456, 0.006489, 0.006512, 0.006527", \
            "0.006052, 0.006107, 0.006203, 0.006327, 0.006401, 0.006461, 0.006509, 0.00654, 0.006562", \
            "0.006285, 0.006294, 0.006354, 0.006458, 0.006532, 0.0066, 0.006659, 0.006704, 0.006736", \
            "0.006902, 0.006843, 0.006851, 0.006919, 0.006981, 0.007049, 0.007114, 0.007168, 0.007213", \
            "0.00833, 0.008165, 0.008097, 0.008104, 0.008141, 0.008196, 0.008258, 0.008317, 0.008368");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002555;
      rise_capacitance : 0.0025411;
      fall_capacitance : 0.002555;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001063, -0.001156, -0.001177, -0.001194, -0.001208, -0.001219, -0.001228");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001206, 0.001216, 0.001222, 0.001229, 0.001237, 0.001244, 0.001252");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265472;
      rise_capacitance : 0.0026546;
      fall_capacitance : 0.00265472;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0002898, -0.0002897, -0.0002897, -0.0002896, -0.0002893, -0.0002889, -0.0002881");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000296, 0.0002961, 0.0002961, 0.0002962, 0.0002965, 0.0002969, 0.0002978");
        }
      }
    }
  }
}
