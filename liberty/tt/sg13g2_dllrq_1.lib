/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; bisection inside ngspice to 1 ps */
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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    cell_leakage_power : 337.796;
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q";
      value : 353.738;
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 349.694;
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 304.736;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 300.692;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 329.364;
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 333.492;
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 371.747;
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 354.173;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 350.129;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 330.196;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.179725, 0.192134, 0.211602, 0.250215, 0.293687, 0.364998, 0.48407, 0.682328, 1.01264", \
            "0.210882, 0.223305, 0.242815, 0.281601, 0.325109, 0.396414, 0.515481, 0.713732, 1.04404", \
            "0.232912, 0.245335, 0.264845, 0.303606, 0.347372, 0.418954, 0.537985, 0.736223, 1.06652", \
            "0.264699, 0.277121, 0.296624, 0.335359, 0.379013, 0.450693, 0.570711, 0.768916, 1.09918", \
            "0.3094, 0.321825, 0.341325, 0.380032, 0.423705, 0.495342, 0.615041, 0.815249, 1.14441", \
            "0.371687, 0.384123, 0.403623, 0.442321, 0.485967, 0.557596, 0.677214, 0.875397, 1.20706", \
            "0.457707, 0.4702, 0.48973, 0.528433, 0.572073, 0.643596, 0.762975, 0.962513, 1.28993");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0205854, 0.0313392, 0.0531957, 0.104542, 0.166012, 0.268686, 0.441172, 0.728864, 1.2084", \
            "0.0205821, 0.0313612, 0.0532335, 0.104624, 0.16608, 0.268709, 0.441184, 0.728867, 1.20841", \
            "0.0205835, 0.0313597, 0.0532274, 0.10462, 0.166089, 0.268719, 0.441206, 0.728895, 1.20842", \
            "0.0205814, 0.0313624, 0.0532339, 0.104583, 0.166052, 0.268775, 0.441364, 0.729069, 1.20853", \
            "0.0206093, 0.0313911, 0.0532463, 0.104644, 0.166151, 0.26882, 0.441531, 0.729365, 1.20863", \
            "0.0206873, 0.0314332, 0.0532887, 0.104669, 0.166158, 0.268912, 0.441432, 0.729356, 1.20935", \
            "0.0209547, 0.0316375, 0.0534494, 0.104732, 0.166136, 0.268758, 0.441538, 0.729198, 1.20936");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.157984, 0.16834, 0.184287, 0.215221, 0.24981, 0.306545, 0.401306, 0.559108, 0.82203", \
            "0.18851, 0.198877, 0.214864, 0.245961, 0.280548, 0.33727, 0.432022, 0.589819, 0.852741", \
            "0.209865, 0.220234, 0.236223, 0.267305, 0.302134, 0.359198, 0.453929, 0.611722, 0.874633", \
            "0.239323, 0.249691, 0.265673, 0.296738, 0.331559, 0.388878, 0.484784, 0.64251, 0.905442", \
            "0.278618, 0.288988, 0.304974, 0.336031, 0.370828, 0.428103, 0.523999, 0.682062, 0.944924", \
            "0.329281, 0.339664, 0.355659, 0.386712, 0.421491, 0.4787, 0.574339, 0.732915, 0.997777", \
            "0.391172, 0.401603, 0.417639, 0.448727, 0.483475, 0.540613, 0.636084, 0.794891, 1.05919");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0159264, 0.024268, 0.0406683, 0.0786491, 0.124164, 0.200349, 0.328452, 0.542124, 0.898278", \
            "0.0159332, 0.0242985, 0.0407098, 0.0787619, 0.12424, 0.200364, 0.328491, 0.542147, 0.898293", \
            "0.0159412, 0.0242935, 0.0407311, 0.0787653, 0.124344, 0.200485, 0.328545, 0.542174, 0.898319", \
            "0.015953, 0.024301, 0.0407167, 0.0787244, 0.124249, 0.20066, 0.32877, 0.542321, 0.898454", \
            "0.0159899, 0.0243476, 0.0407755, 0.0787571, 0.12423, 0.200413, 0.328923, 0.542703, 0.89898", \
            "0.016076, 0.0244274, 0.0408301, 0.0787373, 0.124241, 0.200432, 0.328917, 0.542799, 0.89936", \
            "0.0163195, 0.0246319, 0.0409665, 0.0788724, 0.124395, 0.200481, 0.328917, 0.542598, 0.898835");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0140848, 0.0141973, 0.0143517, 0.014524, 0.0146125, 0.01468, 0.0147294, 0.0147687, 0.0148017", \
            "0.0140321, 0.0141447, 0.0142998, 0.0144742, 0.0145632, 0.0146297, 0.0146791, 0.0147184, 0.0147505", \
            "0.0140069, 0.0141193, 0.014274, 0.0144486, 0.0145426, 0.0146181, 0.0146666, 0.0147039, 0.014736", \
            "0.013976, 0.014088, 0.014242, 0.0144148, 0.0145051, 0.0145786, 0.0146482, 0.0146836, 0.0147149", \
            "0.0139359, 0.0140469, 0.0141995, 0.0143706, 0.0144607, 0.0145384, 0.014599, 0.0147647, 0.0148004", \
            "0.0138884, 0.0139969, 0.0141462, 0.0143144, 0.0144046, 0.0144794, 0.0145354, 0.0145985, 0.0145751", \
            "0.013864, 0.0139662, 0.0141087, 0.0142732, 0.0143629, 0.014441, 0.0145036, 0.0146759, 0.0148022");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0146292, 0.0148168, 0.0150175, 0.0151801, 0.0152483, 0.0152988, 0.0153393, 0.0153746, 0.0154079", \
            "0.0145203, 0.0147078, 0.0149091, 0.0150742, 0.0151434, 0.0151936, 0.0152338, 0.015269, 0.0153022", \
            "0.0144631, 0.0146501, 0.0148511, 0.0150177, 0.0150971, 0.0151595, 0.015199, 0.0152336, 0.0152664", \
            "0.0144004, 0.0145862, 0.0147856, 0.0149495, 0.0150218, 0.0150753, 0.0151485, 0.0151869, 0.0152221", \
            "0.0143328, 0.0145161, 0.0147133, 0.0148765, 0.014949, 0.0150126, 0.015126, 0.0151244, 0.0150918", \
            "0.0142663, 0.0144442, 0.0146375, 0.0148008, 0.0148737, 0.0149386, 0.0149768, 0.0152082, 0.0153325", \
            "0.0142357, 0.0144034, 0.0145907, 0.0147554, 0.0148304, 0.01489, 0.0149255, 0.0150656, 0.0152404");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.197506, 0.210089, 0.229628, 0.268252, 0.311714, 0.38301, 0.502059, 0.700284, 1.03055", \
            "0.229815, 0.242413, 0.262004, 0.300826, 0.344363, 0.415645, 0.534691, 0.732929, 1.06321", \
            "0.254863, 0.267462, 0.287051, 0.325826, 0.369605, 0.441119, 0.560184, 0.758426, 1.08873", \
            "0.290033, 0.302633, 0.322216, 0.36096, 0.404603, 0.476191, 0.596875, 0.793088, 1.12548", \
            "0.337474, 0.350079, 0.369666, 0.408432, 0.452099, 0.523721, 0.642786, 0.841344, 1.17503", \
            "0.400744, 0.413357, 0.432954, 0.471708, 0.515356, 0.586889, 0.706355, 0.907229, 1.23779", \
            "0.485774, 0.498397, 0.517994, 0.556739, 0.600335, 0.671954, 0.791418, 0.989212, 1.31359");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0208852, 0.031643, 0.0533427, 0.10458, 0.166023, 0.268687, 0.441173, 0.728864, 1.2084", \
            "0.020888, 0.0316592, 0.0534086, 0.104638, 0.166045, 0.268724, 0.441197, 0.728881, 1.20841", \
            "0.0208783, 0.0316424, 0.0534043, 0.104682, 0.166123, 0.26885, 0.441272, 0.72892, 1.20844", \
            "0.0208874, 0.0316551, 0.0534032, 0.104665, 0.166155, 0.268903, 0.441468, 0.729081, 1.20853", \
            "0.0208881, 0.0316628, 0.0533878, 0.104654, 0.166121, 0.268796, 0.441528, 0.729387, 1.2089", \
            "0.0209041, 0.0316843, 0.0534192, 0.104655, 0.166147, 0.268843, 0.441457, 0.729444, 1.20863", \
            "0.0209054, 0.0316707, 0.0534234, 0.104665, 0.16613, 0.268918, 0.441538, 0.729448, 1.20863");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.152258, 0.16286, 0.178866, 0.209744, 0.24425, 0.300866, 0.395478, 0.553102, 0.815825", \
            "0.184548, 0.195163, 0.211198, 0.242173, 0.276699, 0.333309, 0.427925, 0.585547, 0.848267", \
            "0.211834, 0.222447, 0.238487, 0.269482, 0.304158, 0.360961, 0.455527, 0.613142, 0.875846", \
            "0.25212, 0.262739, 0.278777, 0.30978, 0.344464, 0.401572, 0.497067, 0.654658, 0.91731", \
            "0.308504, 0.319136, 0.335186, 0.366181, 0.400883, 0.457894, 0.553161, 0.710537, 0.973394", \
            "0.385706, 0.396386, 0.412473, 0.443495, 0.478157, 0.535092, 0.630556, 0.789062, 1.05", \
            "0.490853, 0.501672, 0.517861, 0.548947, 0.583646, 0.640528, 0.735789, 0.893283, 1.15623");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0164995, 0.0247508, 0.0408884, 0.0787124, 0.124183, 0.200354, 0.328452, 0.542123, 0.898278", \
            "0.0164936, 0.0247526, 0.0409304, 0.0788047, 0.12427, 0.200415, 0.328463, 0.542135, 0.898284", \
            "0.0165146, 0.0247752, 0.0409764, 0.0788006, 0.124345, 0.20042, 0.328568, 0.54219, 0.898313", \
            "0.0165772, 0.0248057, 0.0409787, 0.0788107, 0.124373, 0.200612, 0.3289, 0.542396, 0.898339", \
            "0.0167003, 0.0249397, 0.0410654, 0.0788762, 0.124314, 0.200634, 0.328756, 0.542783, 0.898603", \
            "0.0169775, 0.0251707, 0.0412418, 0.0789577, 0.124409, 0.200637, 0.328795, 0.542333, 0.898844", \
            "0.0176357, 0.0257107, 0.0415926, 0.0791175, 0.124462, 0.200589, 0.328707, 0.542935, 0.899288");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0129981, 0.0131115, 0.0132672, 0.0134412, 0.0135306, 0.0135996, 0.0136503, 0.0136884, 0.0137214", \
            "0.0129819, 0.0130954, 0.0132527, 0.0134311, 0.013523, 0.0135915, 0.0136419, 0.0136817, 0.0137147", \
            "0.0129437, 0.0130571, 0.0132143, 0.0133924, 0.0134869, 0.013552, 0.0136036, 0.0136448, 0.013679", \
            "0.0128897, 0.0130028, 0.0131596, 0.0133391, 0.0134386, 0.0135326, 0.013649, 0.0136616, 0.0137236", \
            "0.0128299, 0.0129426, 0.0130985, 0.0132756, 0.0133712, 0.0134592, 0.0135311, 0.0136462, 0.013679", \
            "0.0127769, 0.0128888, 0.0130433, 0.0132169, 0.0133096, 0.0133878, 0.013442, 0.0134766, 0.0137946", \
            "0.01273, 0.012841, 0.0129935, 0.0131628, 0.0132517, 0.0133283, 0.0133801, 0.0135338, 0.0134416");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0125906, 0.0127749, 0.0129727, 0.0131294, 0.0131899, 0.0132294, 0.0132555, 0.013274, 0.0132884", \
            "0.0125114, 0.0126958, 0.0128955, 0.0130609, 0.0131254, 0.0131651, 0.0131916, 0.0132103, 0.0132249", \
            "0.0124412, 0.0126236, 0.0128213, 0.0129875, 0.0130695, 0.0131351, 0.0131611, 0.0131795, 0.0131935", \
            "0.0123737, 0.0125514, 0.0127445, 0.0129084, 0.0129837, 0.0130532, 0.0131889, 0.0132072, 0.0132213", \
            "0.0123479, 0.0125176, 0.0127047, 0.0128689, 0.0129446, 0.0130067, 0.013117, 0.0132808, 0.0132849", \
            "0.0124236, 0.0125801, 0.0127588, 0.012925, 0.013004, 0.013069, 0.0131429, 0.0133073, 0.0134795", \
            "0.0126903, 0.0128266, 0.0129933, 0.0131624, 0.0132479, 0.0133155, 0.0133767, 0.0134327, 0.0136444");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0624545, 0.0733882, 0.0902379, 0.123241, 0.159627, 0.216823, 0.311362, 0.468987, 0.7318", \
            "0.0953526, 0.106139, 0.122983, 0.156105, 0.192487, 0.249713, 0.344295, 0.501951, 0.764788", \
            "0.122526, 0.134253, 0.151735, 0.185028, 0.221361, 0.2786, 0.373192, 0.530861, 0.793712", \
            "0.160617, 0.174398, 0.19369, 0.228479, 0.2649, 0.322024, 0.416865, 0.574463, 0.837243", \
            "0.210756, 0.227885, 0.250667, 0.288251, 0.324611, 0.381424, 0.476268, 0.634651, 0.897407", \
            "0.274281, 0.295834, 0.324229, 0.366883, 0.402828, 0.458931, 0.553176, 0.710475, 0.972084", \
            "0.352747, 0.379376, 0.415179, 0.463911, 0.498971, 0.554068, 0.647501, 0.805169, 1.06319");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0163564, 0.0253535, 0.0430269, 0.0829002, 0.127679, 0.201949, 0.327806, 0.540697, 0.896807", \
            "0.0167175, 0.025667, 0.043213, 0.0829419, 0.127626, 0.201856, 0.327805, 0.540717, 0.896823", \
            "0.0200096, 0.0283395, 0.0448225, 0.0832957, 0.127588, 0.201857, 0.327834, 0.540769, 0.896832", \
            "0.0261314, 0.0343073, 0.050087, 0.0863764, 0.129038, 0.202331, 0.328099, 0.540899, 0.896909", \
            "0.0357368, 0.0446451, 0.059904, 0.0921761, 0.132026, 0.203175, 0.328525, 0.541457, 0.897616", \
            "0.0494793, 0.0602248, 0.0763853, 0.101958, 0.136492, 0.20386, 0.328839, 0.542133, 0.898092", \
            "0.0686893, 0.0818298, 0.0993509, 0.11483, 0.141708, 0.204735, 0.328644, 0.54181, 0.898965");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0151859, 0.0154087, 0.0156096, 0.015747, 0.0157987, 0.0158337, 0.0158586, 0.0158773, 0.0158926", \
            "0.0148085, 0.0149604, 0.0151383, 0.0153128, 0.0153965, 0.0154565, 0.0154993, 0.0155297, 0.0155525", \
            "0.0146534, 0.0147604, 0.0149114, 0.0150876, 0.0151858, 0.0152646, 0.0153212, 0.0153618, 0.0153914", \
            "0.0147176, 0.0147712, 0.0148795, 0.0150379, 0.0151421, 0.0152384, 0.0153278, 0.0153808, 0.0154196", \
            "0.0154122, 0.0153883, 0.0154328, 0.0155462, 0.0156398, 0.0157381, 0.0158318, 0.0159, 0.0159942", \
            "0.0173249, 0.0171699, 0.0171141, 0.017146, 0.0172065, 0.0172875, 0.017379, 0.0174808, 0.0175612", \
            "0.0213864, 0.0210106, 0.0207798, 0.0206707, 0.020664, 0.0206971, 0.0207599, 0.0208412, 0.0209196");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279866;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279866;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00132381, 0.00111717, 0.00118184, 0.00145253, 0.00217226, 0.00385213, 0.00752644");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00478013, 0.00467206, 0.00476844, 0.00506648, 0.00580923, 0.0075079, 0.0111977");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.083, -0.03, -0.083, -0.121", \
            "0.193, 0.081, 0.026, -0.017", \
            "0.271, 0.157, 0.098, 0.052", \
            "0.356, 0.239, 0.177, 0.128");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.092, 0.103, 0.172, 0.298", \
            "0.197, 0.188, 0.227, 0.305", \
            "0.261, 0.241, 0.267, 0.328", \
            "0.321, 0.292, 0.3075, 0.3555");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.072, 0.0375, 0.09, 0.132", \
            "-0.186, -0.076, -0.02, 0.024", \
            "-0.265, -0.152, -0.094, -0.047", \
            "-0.3515, -0.2355, -0.1735, -0.1235");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.085, -0.0645, -0.0645, -0.0755", \
            "-0.1915, -0.1675, -0.168, -0.178", \
            "-0.256, -0.226, -0.225, -0.236", \
            "-0.317, -0.28, -0.278, -0.288");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.00322429;
      fall_capacitance : 0.00322443;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00498567, 0.00468581, 0.00473147, 0.00503773, 0.00590935, 0.00798609, 0.0125841");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00982454, 0.00958778, 0.00967054, 0.010018, 0.0109309, 0.0130434, 0.0176804");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.105, 0.171, 0.265, 0.37");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269528;
      rise_capacitance : 0.00269528;
      fall_capacitance : 0.0026117;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00205333, -0.00205327, -0.00205324, -0.00205317, -0.00205301, -0.00205263, -0.00205193");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00212408, 0.00207382, 0.00206797, 0.00206434, 0.00206218, 0.00206111, 0.00206091");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.02, -0.129, -0.19, -0.242", \
            "0.046, -0.0625, -0.1235, -0.179", \
            "0.087, -0.02, -0.081, -0.136", \
            "0.141, 0.034, -0.027, -0.08");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.039, 0.149, 0.213, 0.268", \
            "-0.031, 0.0775, 0.1405, 0.1955", \
            "-0.0745, 0.0335, 0.0955, 0.1505", \
            "-0.1275, -0.0195, 0.0415, 0.0955");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.078, 0.2145, 0.3055, 0.3945");
        }
      }
    }
  }
}
