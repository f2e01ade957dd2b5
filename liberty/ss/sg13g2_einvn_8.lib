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
  cell (sg13g2_einvn_8) {
    area : 39.9168;
    cell_leakage_power : 1845.6;
    leakage_power () {
      when : "!A&!TE_B&Z";
      value : 1277.17;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 769.026;
    }
    leakage_power () {
      when : "A&!TE_B&!Z";
      value : 3981.61;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1354.59;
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
      function : "!A";
      three_state : TE_B;
      max_capacitance : 2.41556;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.049374, 0.071269, 0.13129, 0.26295, 0.40394, 0.63691, 1.0269, 1.6766, 2.7596", \
            "0.062242, 0.083957, 0.14457, 0.27697, 0.41827, 0.65145, 1.0415, 1.6914, 2.7744", \
            "0.076549, 0.098249, 0.15867, 0.29133, 0.43282, 0.66616, 1.0564, 1.7063, 2.7894", \
            "0.096829, 0.12589, 0.18783, 0.32037, 0.46201, 0.69555, 1.0859, 1.736, 2.8192", \
            "0.12419, 0.16474, 0.24618, 0.38015, 0.52153, 0.75501, 1.1455, 1.7957, 2.879", \
            "0.15884, 0.21548, 0.3308, 0.50073, 0.64315, 0.87575, 1.2659, 1.916, 2.9992", \
            "0.20112, 0.27857, 0.4404, 0.68322, 0.87276, 1.1209, 1.5093, 2.158, 3.2407", \
            "0.24981, 0.35459, 0.57679, 0.91962, 1.1921, 1.5429, 1.9991, 2.6481, 3.7275");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.042652, 0.07082, 0.1516, 0.33188, 0.52564, 0.84607, 1.3826, 2.2768, 3.7672", \
            "0.043676, 0.070836, 0.15162, 0.33189, 0.52565, 0.84608, 1.3826, 2.2768, 3.7672", \
            "0.051006, 0.07386, 0.15164, 0.33192, 0.52566, 0.8461, 1.3826, 2.2768, 3.7672", \
            "0.069689, 0.089394, 0.15571, 0.33198, 0.52568, 0.84611, 1.3826, 2.2769, 3.7672", \
            "0.098183, 0.12514, 0.18417, 0.33755, 0.52589, 0.84621, 1.3827, 2.2768, 3.7672", \
            "0.14276, 0.18053, 0.25746, 0.38958, 0.54852, 0.84869, 1.3831, 2.277, 3.7672", \
            "0.21223, 0.26505, 0.37324, 0.53569, 0.67259, 0.92334, 1.4009, 2.2773, 3.7677", \
            "0.32527, 0.39752, 0.54937, 0.7783, 0.95912, 1.1994, 1.5948, 2.3522, 3.7719");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.039409, 0.05553, 0.10008, 0.19841, 0.3038, 0.47796, 0.76945, 1.2552, 2.0647", \
            "0.054138, 0.070213, 0.11529, 0.21418, 0.31979, 0.4941, 0.7857, 1.2715, 2.0811", \
            "0.068229, 0.085867, 0.13074, 0.22985, 0.33561, 0.51004, 0.80173, 1.2876, 2.0972", \
            "0.088503, 0.11296, 0.16228, 0.26116, 0.36706, 0.54161, 0.83341, 1.3194, 2.129", \
            "0.11667, 0.15151, 0.22031, 0.32502, 0.4306, 0.60513, 0.89697, 1.383, 2.1927", \
            "0.15411, 0.20379, 0.30319, 0.44671, 0.55989, 0.73359, 1.025, 1.5108, 2.3204", \
            "0.20221, 0.27208, 0.41472, 0.624, 0.78451, 0.99183, 1.2834, 1.7678, 2.5764", \
            "0.26211, 0.35917, 0.56029, 0.86196, 1.0977, 1.3967, 1.7825, 2.2874, 3.0925");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.02883, 0.049111, 0.10752, 0.2375, 0.37683, 0.60705, 0.99245, 1.6347, 2.7052", \
            "0.030705, 0.048953, 0.10742, 0.23749, 0.37684, 0.60707, 0.99246, 1.6347, 2.7052", \
            "0.03896, 0.053608, 0.10728, 0.23745, 0.37684, 0.60707, 0.99246, 1.6347, 2.7052", \
            "0.055907, 0.070993, 0.11459, 0.23731, 0.37685, 0.60708, 0.99248, 1.6347, 2.7052", \
            "0.08366, 0.10407, 0.14684, 0.24769, 0.378, 0.60729, 0.99258, 1.6348, 2.7052", \
            "0.12779, 0.15778, 0.21687, 0.30893, 0.41368, 0.61644, 0.99299, 1.6351, 2.7054", \
            "0.19783, 0.24185, 0.32803, 0.45187, 0.55259, 0.71147, 1.0303, 1.6373, 2.7058", \
            "0.31176, 0.37561, 0.50238, 0.68336, 0.82318, 1.0059, 1.2646, 1.7617, 2.7288");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.02262, 0.02338, 0.02407, 0.02441, 0.02452, 0.0246, 0.02466, 0.02472, 0.02477", \
            "0.02141, 0.02214, 0.02321, 0.02396, 0.02424, 0.02444, 0.02458, 0.02468, 0.02478", \
            "0.02111, 0.02164, 0.02265, 0.02358, 0.02397, 0.02426, 0.02447, 0.02462, 0.02474", \
            "0.02118, 0.0214, 0.02209, 0.02304, 0.02354, 0.02395, 0.02426, 0.02449, 0.02466", \
            "0.02207, 0.02192, 0.02201, 0.02258, 0.02305, 0.02353, 0.02395, 0.02427, 0.02452", \
            "0.02471, 0.02405, 0.02328, 0.02296, 0.02304, 0.02331, 0.02368, 0.02404, 0.02436", \
            "0.03115, 0.0297, 0.02759, 0.02572, 0.02494, 0.02443, 0.0242, 0.02423, 0.0244", \
            "0.04577, 0.0431, 0.03875, 0.03428, 0.03185, 0.02964, 0.02787, 0.02654, 0.02577");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("-0.005309, -0.004517, -0.003831, -0.003495, -0.00338, -0.003286, -0.003195, -0.003082, -0.00292", \
            "-0.006644, -0.00574, -0.004551, -0.003781, -0.003503, -0.003298, -0.003132, -0.002973, -0.002781", \
            "-0.007108, -0.00637, -0.005126, -0.004125, -0.003729, -0.003433, -0.003203, -0.003002, -0.002784", \
            "-0.007186, -0.006793, -0.005795, -0.00466, -0.004125, -0.0037, -0.003369, -0.003097, -0.002833", \
            "-0.006338, -0.006402, -0.00606, -0.005192, -0.004616, -0.004083, -0.003637, -0.003269, -0.002936", \
            "-0.003579, -0.004203, -0.004884, -0.004947, -0.004692, -0.004296, -0.003857, -0.003444, -0.003057", \
            "0.003172, 0.001778, -0.00033, -0.00214, -0.002814, -0.003172, -0.003261, -0.003143, -0.002904", \
            "0.01824, 0.0158, 0.01157, 0.007007, 0.004517, 0.002328, 0.0006486, -0.0005732, -0.001272");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.052475, 0.073026, 0.132, 0.26366, 0.40516, 0.63918, 1.031, 1.6841, 2.7725", \
            "0.06939, 0.089915, 0.14888, 0.28054, 0.42204, 0.65605, 1.0479, 1.7009, 2.7894", \
            "0.084001, 0.10462, 0.16358, 0.29524, 0.43674, 0.67075, 1.0626, 1.7156, 2.8041", \
            "0.1063, 0.1309, 0.1912, 0.32284, 0.46435, 0.69837, 1.0902, 1.7433, 2.8317", \
            "0.13654, 0.16978, 0.24312, 0.37706, 0.51865, 0.75267, 1.1446, 1.7976, 2.8861", \
            "0.16886, 0.21893, 0.32067, 0.48185, 0.62637, 0.86071, 1.2527, 1.9059, 2.9944", \
            "0.18159, 0.26234, 0.41786, 0.6412, 0.82227, 1.0742, 1.4678, 2.1214, 3.21", \
            "0.11698, 0.25152, 0.50342, 0.8439, 1.0998, 1.432, 1.8874, 2.5507, 3.6406");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.043373, 0.071903, 0.15386, 0.33682, 0.53345, 0.85862, 1.4031, 2.3106, 3.823", \
            "0.043682, 0.071992, 0.1539, 0.33683, 0.53346, 0.85864, 1.4031, 2.3106, 3.823", \
            "0.046638, 0.073163, 0.15391, 0.33685, 0.53348, 0.85865, 1.4031, 2.3106, 3.823", \
            "0.057647, 0.081435, 0.15646, 0.33695, 0.53351, 0.85871, 1.4032, 2.3106, 3.823", \
            "0.080847, 0.10679, 0.17444, 0.34124, 0.53377, 0.85884, 1.4032, 2.3106, 3.823", \
            "0.12634, 0.15661, 0.22922, 0.37714, 0.55173, 0.86172, 1.4035, 2.3109, 3.8232", \
            "0.2125, 0.25116, 0.33559, 0.49019, 0.64397, 0.91793, 1.4197, 2.3111, 3.8237", \
            "0.37501, 0.42675, 0.53483, 0.71267, 0.87674, 1.1336, 1.5668, 2.3722, 3.8288");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.11895, 0.13722, 0.18401, 0.28313, 0.38889, 0.56371, 0.85639, 1.3442, 2.1571", \
            "0.13584, 0.15411, 0.2009, 0.30002, 0.40578, 0.5806, 0.87328, 1.361, 2.174", \
            "0.15344, 0.17169, 0.21848, 0.3176, 0.42336, 0.59816, 0.89084, 1.3786, 2.1916", \
            "0.18759, 0.20587, 0.25271, 0.35187, 0.45764, 0.63245, 0.92512, 1.4129, 2.2258", \
            "0.24491, 0.26454, 0.31287, 0.41224, 0.518, 0.69277, 0.98533, 1.4732, 2.2861", \
            "0.32415, 0.34708, 0.39911, 0.50082, 0.60703, 0.78153, 1.0744, 1.5619, 2.3748", \
            "0.42566, 0.45432, 0.51379, 0.62041, 0.72783, 0.90264, 1.1952, 1.6831, 2.4959", \
            "0.54858, 0.58625, 0.65907, 0.77542, 0.88591, 1.0614, 1.3537, 1.8409, 2.6538");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.039185, 0.058062, 0.11322, 0.24113, 0.38098, 0.61327, 1.0026, 1.6514, 2.7327", \
            "0.03934, 0.0581, 0.11324, 0.24115, 0.38099, 0.61328, 1.0026, 1.6514, 2.7327", \
            "0.039441, 0.058224, 0.1133, 0.24119, 0.381, 0.61329, 1.0026, 1.6514, 2.7327", \
            "0.039706, 0.058828, 0.1135, 0.24131, 0.38103, 0.61332, 1.0026, 1.6514, 2.7327", \
            "0.044315, 0.062252, 0.11618, 0.24233, 0.38148, 0.6135, 1.0027, 1.6514, 2.7327", \
            "0.054191, 0.071472, 0.12317, 0.24769, 0.38418, 0.61473, 1.0031, 1.6518, 2.7329", \
            "0.07116, 0.087923, 0.13644, 0.25412, 0.38794, 0.61838, 1.0042, 1.6522, 2.7335", \
            "0.097558, 0.11447, 0.16034, 0.27155, 0.40076, 0.62576, 1.0129, 1.6588, 2.7355");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.76721, 0.85478, 0.98879, 0.11842, 0.10796, 0.10433, 0.10274, 0.1015, 0.10102", \
            "0.79429, 0.88513, 1.0231, 0.14369, 0.12869, 0.12429, 0.122, 0.12101, 0.12042", \
            "0.81464, 0.90516, 1.0461, 0.16318, 0.14712, 0.14244, 0.14018, 0.13929, 0.13875", \
            "0.84571, 0.93366, 1.0804, 0.19691, 0.18193, 0.17908, 0.1776, 0.17671, 0.17617", \
            "0.89184, 0.979, 1.1227, 0.25886, 0.254, 0.25088, 0.24684, 0.24769, 0.24694", \
            "0.95863, 1.0435, 1.1845, 0.38363, 0.36091, 0.35414, 0.34995, 0.34936, 0.3487", \
            "1.0515, 1.1335, 1.2678, 0.51929, 0.51137, 0.49341, 0.48078, 0.4736, 0.4693", \
            "1.1784, 1.2549, 1.3836, 0.73689, 0.70034, 0.65914, 0.62875, 0.61685, 0.60109");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.66533, 1.0618, 2.1992, 4.7369, 7.4626, 11.969, 19.512, 32.081, 53.026", \
            "0.67032, 1.067, 2.2041, 4.7405, 7.4654, 11.971, 19.513, 32.082, 53.027", \
            "0.67172, 1.0688, 2.2061, 4.7424, 7.467, 11.972, 19.514, 32.082, 53.027", \
            "0.6727, 1.0701, 2.2078, 4.7443, 7.4689, 11.974, 19.515, 32.083, 53.028", \
            "0.67335, 1.0709, 2.2091, 4.7459, 7.4706, 11.975, 19.517, 32.084, 53.029", \
            "0.67445, 1.0717, 2.21, 4.7471, 7.4719, 11.977, 19.518, 32.085, 53.029", \
            "0.68113, 1.0734, 2.2109, 4.7481, 7.4728, 11.978, 19.519, 32.086, 53.03", \
            "0.69229, 1.0826, 2.2121, 4.7491, 7.4739, 11.979, 19.52, 32.087, 53.031");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.84461, 0.96298, 1.2148, 0.4235, 0.034037, 0.031061, 0.030518, 0.030135, 0.029161", \
            "0.83238, 0.94938, 1.2007, 0.42428, 0.060634, 0.058627, 0.057717, 0.057174, 0.056848", \
            "0.82271, 0.93639, 1.1909, 0.40601, 0.09163, 0.089551, 0.088269, 0.087492, 0.087023", \
            "0.81659, 0.93277, 1.1827, 0.43386, 0.15391, 0.15144, 0.14988, 0.14916, 0.14891", \
            "0.81626, 0.92541, 1.1661, 0.42536, 0.28104, 0.27816, 0.27639, 0.27568, 0.27516", \
            "0.83253, 0.93038, 1.1554, 0.54801, 0.53686, 0.27878, 0.21042, 0.18277, 0.17309", \
            "0.91718, 1.0301, 1.1692, 1.0539, 0.4837, 0.36538, 0.32293, 0.28896, 0.26258", \
            "1.0462, 1.1146, 1.3146, 1.0221, 0.76429, 0.64728, 0.58049, 0.52077, 0.49104");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0165622, 0.0346602, 0.0866504, 0.202762, 0.327562, 0.533962, 0.879562, 1.45556, 2.41556");
          values ("0.72969, 1.1287, 2.2691, 4.8091, 7.5361, 12.044, 19.589, 32.16, 53.109", \
            "0.72967, 1.1286, 2.2691, 4.809, 7.536, 12.044, 19.588, 32.16, 53.109", \
            "0.72967, 1.1287, 2.2691, 4.8091, 7.5361, 12.044, 19.589, 32.16, 53.109", \
            "0.73019, 1.1291, 2.2697, 4.8097, 7.5366, 12.044, 19.589, 32.16, 53.109", \
            "0.75029, 1.1415, 2.2707, 4.811, 7.5379, 12.045, 19.59, 32.161, 53.11", \
            "0.77546, 1.161, 2.2864, 4.8118, 7.5384, 12.046, 19.59, 32.162, 53.11", \
            "0.83113, 1.2119, 2.3106, 4.828, 7.543, 12.047, 19.592, 32.163, 53.111", \
            "0.98745, 1.3377, 2.4021, 4.8609, 7.5645, 12.059, 19.593, 32.163, 53.111");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0230081;
      rise_capacitance : 0.023007;
      fall_capacitance : 0.0230081;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0137436;
      rise_capacitance : 0.0137178;
      fall_capacitance : 0.0137436;
    }
  }
}
