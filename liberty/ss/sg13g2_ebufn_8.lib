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
  cell (sg13g2_ebufn_8) {
    area : 45.36;
    cell_leakage_power : 2458.61;
    leakage_power () {
      when : "!A&!TE_B&!Z";
      value : 4284.75;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 1620.46;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 2218.69;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1710.54;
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
      max_capacitance : 2.4153;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.11212, 0.13538, 0.19671, 0.32911, 0.47041, 0.70358, 1.0937, 1.7435, 2.8265", \
            "0.12962, 0.15273, 0.21404, 0.34656, 0.48791, 0.72111, 1.1112, 1.7611, 2.8441", \
            "0.14743, 0.17036, 0.23157, 0.36424, 0.50569, 0.73896, 1.1291, 1.779, 2.8621", \
            "0.18222, 0.20485, 0.26576, 0.39857, 0.54018, 0.7736, 1.1638, 1.8138, 2.8969", \
            "0.24134, 0.26393, 0.32422, 0.45644, 0.59799, 0.83148, 1.2218, 1.8719, 2.955", \
            "0.32679, 0.35138, 0.41146, 0.54219, 0.68332, 0.91623, 1.3064, 1.9565, 3.0396", \
            "0.4428, 0.47236, 0.53541, 0.6653, 0.80489, 1.0361, 1.4252, 2.0747, 3.1575", \
            "0.5955, 0.63223, 0.70643, 0.83637, 0.97504, 1.2053, 1.5923, 2.2391, 3.3212");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.049673, 0.077066, 0.15712, 0.33716, 0.53094, 0.85138, 1.3879, 2.2821, 3.7725", \
            "0.04979, 0.077136, 0.15715, 0.33717, 0.53096, 0.85139, 1.3879, 2.2821, 3.7725", \
            "0.049831, 0.077207, 0.15719, 0.33719, 0.53097, 0.85141, 1.3879, 2.2822, 3.7725", \
            "0.050427, 0.077455, 0.15722, 0.33722, 0.53104, 0.85142, 1.388, 2.2822, 3.7725", \
            "0.056593, 0.080838, 0.15859, 0.3377, 0.53129, 0.85159, 1.388, 2.2822, 3.7725", \
            "0.071409, 0.092355, 0.16353, 0.34007, 0.53227, 0.85227, 1.3884, 2.2823, 3.7727", \
            "0.097746, 0.11686, 0.17728, 0.34473, 0.53536, 0.8549, 1.3904, 2.2832, 3.7732", \
            "0.13829, 0.15892, 0.21222, 0.35948, 0.54483, 0.86042, 1.3958, 2.2877, 3.7757");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.12088, 0.14025, 0.18758, 0.28698, 0.39273, 0.56712, 0.85877, 1.3446, 2.1542", \
            "0.13787, 0.15718, 0.20453, 0.30399, 0.40976, 0.58417, 0.87583, 1.3617, 2.1713", \
            "0.15525, 0.17446, 0.22181, 0.32134, 0.42719, 0.60164, 0.89332, 1.3792, 2.1888", \
            "0.18955, 0.20859, 0.25594, 0.35562, 0.46157, 0.63613, 0.92789, 1.4138, 2.2235", \
            "0.24951, 0.26895, 0.31651, 0.41594, 0.52186, 0.69642, 0.98825, 1.4742, 2.2839", \
            "0.33449, 0.35604, 0.40494, 0.50489, 0.60969, 0.784, 1.0751, 1.5609, 2.3704", \
            "0.4458, 0.47141, 0.52469, 0.62434, 0.72995, 0.90104, 1.1913, 1.6761, 2.4849", \
            "0.58438, 0.61588, 0.67904, 0.78289, 0.88715, 1.0596, 1.3411, 1.8244, 2.6315");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.044406, 0.063176, 0.11875, 0.24707, 0.38622, 0.61642, 1.0018, 1.6441, 2.7145", \
            "0.044513, 0.063244, 0.11878, 0.24708, 0.38623, 0.61644, 1.0018, 1.6441, 2.7145", \
            "0.044628, 0.063419, 0.11886, 0.24711, 0.38625, 0.61644, 1.0018, 1.6441, 2.7145", \
            "0.045039, 0.063766, 0.11898, 0.24723, 0.38626, 0.61647, 1.0019, 1.6441, 2.7145", \
            "0.051393, 0.06805, 0.1213, 0.24797, 0.38649, 0.6165, 1.0019, 1.6442, 2.7146", \
            "0.066797, 0.081736, 0.12961, 0.25308, 0.38858, 0.6179, 1.0022, 1.6445, 2.7148", \
            "0.093277, 0.1071, 0.14852, 0.26301, 0.39616, 0.62298, 1.0046, 1.6457, 2.7149", \
            "0.13404, 0.14871, 0.18585, 0.28384, 0.40893, 0.6324, 1.019, 1.654, 2.7185");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.0203, 0.02119, 0.02225, 0.02285, 0.02305, 0.02319, 0.02329, 0.02338, 0.02349", \
            "0.01997, 0.02078, 0.02184, 0.02252, 0.02275, 0.0229, 0.02302, 0.02311, 0.02323", \
            "0.01966, 0.02038, 0.02142, 0.0222, 0.02249, 0.02268, 0.02283, 0.02294, 0.02307", \
            "0.01929, 0.01987, 0.02087, 0.02176, 0.02214, 0.02242, 0.02263, 0.02278, 0.02293", \
            "0.01921, 0.01962, 0.02048, 0.02141, 0.02187, 0.02224, 0.02254, 0.02276, 0.02294", \
            "0.01986, 0.02003, 0.02061, 0.02152, 0.02198, 0.02244, 0.02281, 0.02311, 0.02336", \
            "0.02198, 0.02181, 0.02199, 0.02262, 0.02308, 0.0236, 0.02403, 0.0244, 0.02472", \
            "0.02724, 0.02641, 0.02597, 0.02614, 0.02646, 0.02685, 0.02738, 0.02779, 0.02816");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.0266, 0.02759, 0.02877, 0.02947, 0.02971, 0.0299, 0.03005, 0.0302, 0.03039", \
            "0.02628, 0.02722, 0.02843, 0.02918, 0.02944, 0.02963, 0.02979, 0.02995, 0.03015", \
            "0.026, 0.02688, 0.0281, 0.02893, 0.02924, 0.02946, 0.02964, 0.02981, 0.03002", \
            "0.02561, 0.02635, 0.02757, 0.02856, 0.02896, 0.02926, 0.02949, 0.0297, 0.02993", \
            "0.02551, 0.02603, 0.02713, 0.02823, 0.02873, 0.02913, 0.02945, 0.02972, 0.02998", \
            "0.02615, 0.02636, 0.02714, 0.02827, 0.02883, 0.02933, 0.02973, 0.03007, 0.03039", \
            "0.02835, 0.02808, 0.02834, 0.02919, 0.02982, 0.03042, 0.03088, 0.03129, 0.03166", \
            "0.03379, 0.0327, 0.03212, 0.03242, 0.03289, 0.0335, 0.03402, 0.03449, 0.03492");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.060362, 0.081722, 0.14104, 0.27283, 0.41443, 0.64851, 1.0404, 1.6935, 2.7819", \
            "0.075343, 0.096808, 0.1562, 0.28803, 0.42964, 0.66373, 1.0556, 1.7087, 2.7972", \
            "0.088031, 0.10996, 0.16945, 0.30135, 0.443, 0.67711, 1.069, 1.7221, 2.8106", \
            "0.10856, 0.13431, 0.19545, 0.32766, 0.46941, 0.70359, 1.0955, 1.7486, 2.8371", \
            "0.13733, 0.1717, 0.24587, 0.38098, 0.52301, 0.75735, 1.1494, 1.8026, 2.8911", \
            "0.16873, 0.21997, 0.32218, 0.48458, 0.62987, 0.86484, 1.2572, 1.9106, 2.9993", \
            "0.18067, 0.263, 0.41861, 0.64267, 0.82453, 1.0773, 1.4716, 2.1257, 3.2147", \
            "0.11497, 0.25184, 0.50378, 0.84444, 1.1009, 1.4338, 1.8901, 2.5543, 3.6447");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.050319, 0.077925, 0.15911, 0.34216, 0.53882, 0.86402, 1.4085, 2.316, 3.8284", \
            "0.049935, 0.077812, 0.15909, 0.34217, 0.53883, 0.86403, 1.4085, 2.316, 3.8284", \
            "0.051717, 0.07857, 0.15906, 0.3422, 0.53885, 0.86404, 1.4085, 2.316, 3.8284", \
            "0.060732, 0.085748, 0.16129, 0.34221, 0.53892, 0.86407, 1.4085, 2.316, 3.8284", \
            "0.081791, 0.1091, 0.17913, 0.34676, 0.53924, 0.8642, 1.4086, 2.316, 3.8284", \
            "0.12554, 0.15738, 0.2318, 0.38253, 0.55626, 0.86716, 1.4088, 2.3163, 3.8286", \
            "0.2107, 0.2507, 0.3371, 0.49291, 0.64804, 0.92309, 1.4248, 2.3163, 3.8291", \
            "0.37241, 0.42566, 0.53513, 0.71427, 0.87907, 1.1373, 1.5716, 2.3772, 3.8343");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.12336, 0.14346, 0.19212, 0.29238, 0.39857, 0.57366, 0.86651, 1.3544, 2.1674", \
            "0.14027, 0.16036, 0.20902, 0.30928, 0.41546, 0.59056, 0.88341, 1.3713, 2.1843", \
            "0.15788, 0.17795, 0.2266, 0.32686, 0.43304, 0.60814, 0.90099, 1.3889, 2.2019", \
            "0.19184, 0.21194, 0.26073, 0.36097, 0.46719, 0.64229, 0.93515, 1.423, 2.236", \
            "0.24861, 0.26988, 0.32006, 0.42078, 0.52702, 0.70204, 0.99501, 1.4828, 2.2958", \
            "0.32746, 0.35174, 0.40544, 0.50876, 0.61502, 0.79067, 1.0833, 1.5712, 2.3842", \
            "0.42884, 0.45856, 0.51934, 0.62741, 0.73469, 0.91102, 1.2039, 1.692, 2.505", \
            "0.55184, 0.59034, 0.66393, 0.78161, 0.89284, 1.0688, 1.3618, 1.8493, 2.6626");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.045972, 0.066396, 0.12257, 0.25059, 0.39045, 0.62274, 1.012, 1.6608, 2.7421", \
            "0.046111, 0.066433, 0.12262, 0.25061, 0.39047, 0.62275, 1.012, 1.6608, 2.7422", \
            "0.046181, 0.06646, 0.12264, 0.25066, 0.39047, 0.62276, 1.012, 1.6608, 2.7422", \
            "0.046293, 0.066797, 0.12277, 0.25068, 0.39052, 0.62283, 1.012, 1.6608, 2.7422", \
            "0.049703, 0.069348, 0.12564, 0.25178, 0.39092, 0.62302, 1.0122, 1.6609, 2.7422", \
            "0.058145, 0.077398, 0.13066, 0.25647, 0.39247, 0.6241, 1.0123, 1.6611, 2.7422", \
            "0.073735, 0.092331, 0.1429, 0.26158, 0.39705, 0.62831, 1.0145, 1.6621, 2.7431", \
            "0.099076, 0.11792, 0.16651, 0.27849, 0.41094, 0.63658, 1.0234, 1.6682, 2.7447");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.77394, 0.86542, 1.0026, 0.11795, 0.10855, 0.10522, 0.10337, 0.10249, 0.10207", \
            "0.80063, 0.89298, 1.0384, 0.14361, 0.12898, 0.1249, 0.1229, 0.12184, 0.12129", \
            "0.81991, 0.91424, 1.0608, 0.16308, 0.1473, 0.14343, 0.14108, 0.14015, 0.13966", \
            "0.85028, 0.94177, 1.0898, 0.20024, 0.18383, 0.17982, 0.17852, 0.17735, 0.17734", \
            "0.89625, 0.98664, 1.1336, 0.25818, 0.25354, 0.25005, 0.24868, 0.24621, 0.24466", \
            "0.96307, 1.0511, 1.1951, 0.38259, 0.36324, 0.35432, 0.35145, 0.34902, 0.34833", \
            "1.0616, 1.1408, 1.2788, 0.51792, 0.5104, 0.49204, 0.4812, 0.47361, 0.46952", \
            "1.1829, 1.2621, 1.3939, 0.73731, 0.69925, 0.66029, 0.62786, 0.61789, 0.60207");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.66772, 1.0663, 2.1996, 4.7326, 7.4578, 11.964, 19.506, 32.075, 53.021", \
            "0.67226, 1.0713, 2.2044, 4.7362, 7.4606, 11.966, 19.508, 32.076, 53.021", \
            "0.67349, 1.0729, 2.2064, 4.7381, 7.4623, 11.967, 19.509, 32.077, 53.022", \
            "0.67435, 1.0741, 2.208, 4.74, 7.4641, 11.969, 19.51, 32.078, 53.022", \
            "0.67497, 1.0749, 2.2093, 4.7416, 7.4657, 11.97, 19.511, 32.079, 53.023", \
            "0.67607, 1.0759, 2.2102, 4.7428, 7.4671, 11.972, 19.513, 32.08, 53.024", \
            "0.68266, 1.0773, 2.2112, 4.7439, 7.468, 11.973, 19.514, 32.081, 53.025", \
            "0.69341, 1.0862, 2.2123, 4.7448, 7.4692, 11.973, 19.515, 32.081, 53.025");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.84662, 0.96736, 1.2216, 0.051012, 0.039393, 0.03596, 0.035123, 0.033245, 0.033034", \
            "0.832, 0.9542, 1.2059, 0.068186, 0.059986, 0.058067, 0.056933, 0.056263, 0.055865", \
            "0.82611, 0.94727, 1.1942, 0.090992, 0.087601, 0.085869, 0.085327, 0.084995, 0.084793", \
            "0.81993, 0.93681, 1.1879, 0.43903, 0.17977, 0.14909, 0.14802, 0.14701, 0.14683", \
            "0.81875, 0.93049, 1.1734, 0.43204, 0.28041, 0.27708, 0.27618, 0.18447, 0.17342", \
            "0.83524, 0.93553, 1.1629, 0.54783, 0.53628, 0.24342, 0.20638, 0.18253, 0.1729", \
            "0.91894, 1.0344, 1.1762, 1.0535, 0.52558, 0.35855, 0.31557, 0.28682, 0.26244", \
            "1.0476, 1.118, 1.3211, 1.0237, 0.77126, 0.65137, 0.57427, 0.51802, 0.48879");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0163032, 0.0346159, 0.0865397, 0.202503, 0.327303, 0.533703, 0.879303, 1.4553, 2.4153");
          values ("0.73008, 1.132, 2.2691, 4.8046, 7.5312, 12.039, 19.583, 32.155, 53.104", \
            "0.73008, 1.132, 2.2691, 4.8046, 7.5312, 12.038, 19.583, 32.155, 53.104", \
            "0.73022, 1.132, 2.2691, 4.8047, 7.5312, 12.039, 19.583, 32.155, 53.104", \
            "0.73199, 1.1325, 2.2697, 4.8053, 7.5318, 12.039, 19.584, 32.155, 53.104", \
            "0.75052, 1.1453, 2.2706, 4.8065, 7.533, 12.04, 19.585, 32.156, 53.104", \
            "0.77536, 1.1641, 2.2871, 4.8074, 7.534, 12.041, 19.585, 32.156, 53.105", \
            "0.83051, 1.2146, 2.3105, 4.8235, 7.5381, 12.042, 19.586, 32.157, 53.105", \
            "0.9865, 1.34, 2.4018, 4.8568, 7.5597, 12.053, 19.587, 32.157, 53.106");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00633595;
      rise_capacitance : 0.00633545;
      fall_capacitance : 0.00633595;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0136343;
      rise_capacitance : 0.0135431;
      fall_capacitance : 0.0136343;
    }
  }
}
