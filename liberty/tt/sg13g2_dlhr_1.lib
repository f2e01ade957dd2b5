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
  lu_table_template (CONSTRAINT_4x4_impulse_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_impulse_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dlhr_1) {
    area : 32.6592;
    cell_leakage_power : 451.241;
    leakage_power () {
      when : "!D&!GATE&!RESET_B&!Q&Q_N";
      value : 435.723;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&!Q&Q_N";
      value : 429.202;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&Q&!Q_N";
      value : 472.214;
    }
    leakage_power () {
      when : "!D&GATE&!RESET_B&!Q&Q_N";
      value : 434.451;
    }
    leakage_power () {
      when : "!D&GATE&RESET_B&!Q&Q_N";
      value : 427.93;
    }
    leakage_power () {
      when : "D&!GATE&!RESET_B&!Q&Q_N";
      value : 485.159;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&!Q&Q_N";
      value : 478.638;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&Q&!Q_N";
      value : 473.045;
    }
    leakage_power () {
      when : "D&GATE&!RESET_B&!Q&Q_N";
      value : 411.727;
    }
    leakage_power () {
      when : "D&GATE&RESET_B&Q&!Q_N";
      value : 464.323;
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
      enable : "GATE";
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19618, 0.21072, 0.23283, 0.2736, 0.31765, 0.38908, 0.5082, 0.70648, 1.0368", \
            "0.21283, 0.22737, 0.2495, 0.29028, 0.33432, 0.40575, 0.52487, 0.72315, 1.0535", \
            "0.22734, 0.24189, 0.26404, 0.30497, 0.34905, 0.42048, 0.53959, 0.73787, 1.0682", \
            "0.24936, 0.26391, 0.28605, 0.32696, 0.3713, 0.44298, 0.56207, 0.76032, 1.0906", \
            "0.28114, 0.29568, 0.31782, 0.35869, 0.4029, 0.47467, 0.59456, 0.79277, 1.1231", \
            "0.32582, 0.34037, 0.3625, 0.40338, 0.44758, 0.5194, 0.63925, 0.83883, 1.1682", \
            "0.38816, 0.40272, 0.42486, 0.46573, 0.50989, 0.58166, 0.7011, 0.90017, 1.2313", \
            "0.4745, 0.48912, 0.51129, 0.55216, 0.59635, 0.66804, 0.7874, 0.98674, 1.3174");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023909, 0.035942, 0.058107, 0.10785, 0.16783, 0.26926, 0.44124, 0.72887, 1.2084", \
            "0.023904, 0.035967, 0.058151, 0.10791, 0.16783, 0.26927, 0.44125, 0.72887, 1.2084", \
            "0.023908, 0.035967, 0.058156, 0.10794, 0.16791, 0.2693, 0.44125, 0.72887, 1.2084", \
            "0.023909, 0.035949, 0.058162, 0.10794, 0.16798, 0.26937, 0.44128, 0.72889, 1.2084", \
            "0.023912, 0.035966, 0.058164, 0.108, 0.16797, 0.26943, 0.44143, 0.72896, 1.2085", \
            "0.023929, 0.035988, 0.058168, 0.10797, 0.16787, 0.26952, 0.44155, 0.72931, 1.2088", \
            "0.023988, 0.036022, 0.058203, 0.10795, 0.16794, 0.26934, 0.44159, 0.72935, 1.2087", \
            "0.024203, 0.036223, 0.058328, 0.10807, 0.16803, 0.26935, 0.44158, 0.72913, 1.2092");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16611, 0.17781, 0.19569, 0.22822, 0.26319, 0.31998, 0.41474, 0.57254, 0.83546", \
            "0.18226, 0.19398, 0.21188, 0.24446, 0.27942, 0.33621, 0.43097, 0.58877, 0.85169", \
            "0.19661, 0.20833, 0.22624, 0.25893, 0.29389, 0.35067, 0.44543, 0.60323, 0.86615", \
            "0.21799, 0.2297, 0.24761, 0.28028, 0.3155, 0.37259, 0.46733, 0.62512, 0.88803", \
            "0.24748, 0.2592, 0.2771, 0.30975, 0.34492, 0.40226, 0.49802, 0.65581, 0.91873", \
            "0.28683, 0.29855, 0.31645, 0.3491, 0.38423, 0.44153, 0.53746, 0.69538, 0.95851", \
            "0.33759, 0.34932, 0.36723, 0.39988, 0.435, 0.49222, 0.58778, 0.74668, 1.0115", \
            "0.39972, 0.4115, 0.42945, 0.46212, 0.49726, 0.55439, 0.6498, 0.80934, 1.071");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017613, 0.027015, 0.043979, 0.080859, 0.12515, 0.20046, 0.32819, 0.54182, 0.89797", \
            "0.017617, 0.027039, 0.044038, 0.080938, 0.12519, 0.20048, 0.3282, 0.54182, 0.89798", \
            "0.017615, 0.027036, 0.044044, 0.081019, 0.12528, 0.20052, 0.32822, 0.54184, 0.89798", \
            "0.017624, 0.027038, 0.044048, 0.081034, 0.12533, 0.20063, 0.32827, 0.54186, 0.89802", \
            "0.017634, 0.02705, 0.044048, 0.080966, 0.12539, 0.20079, 0.32866, 0.5421, 0.89813", \
            "0.017665, 0.027072, 0.044057, 0.08099, 0.12538, 0.20067, 0.32836, 0.54268, 0.89864", \
            "0.017743, 0.027137, 0.044106, 0.080969, 0.1254, 0.20062, 0.32864, 0.5423, 0.89938", \
            "0.017961, 0.027344, 0.044273, 0.081128, 0.12539, 0.20059, 0.32866, 0.54263, 0.8993");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01075, 0.01085, 0.01099, 0.01116, 0.01126, 0.01133, 0.01139, 0.01143, 0.01147", \
            "0.01072, 0.01082, 0.01096, 0.01114, 0.01124, 0.01131, 0.01137, 0.01141, 0.01145", \
            "0.01071, 0.0108, 0.01095, 0.01113, 0.01123, 0.0113, 0.01136, 0.0114, 0.01144", \
            "0.01069, 0.01078, 0.01093, 0.01111, 0.01123, 0.01133, 0.01139, 0.01143, 0.01147", \
            "0.01067, 0.01076, 0.01091, 0.01109, 0.01119, 0.01129, 0.01133, 0.01137, 0.01141", \
            "0.01064, 0.01074, 0.01088, 0.01106, 0.01117, 0.01124, 0.01143, 0.01161, 0.0116", \
            "0.01062, 0.01071, 0.01085, 0.01103, 0.01113, 0.01121, 0.01133, 0.01137, 0.01131", \
            "0.0106, 0.01069, 0.01083, 0.011, 0.01111, 0.0112, 0.01138, 0.0115, 0.01178");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01116, 0.01133, 0.01154, 0.01171, 0.01179, 0.01184, 0.01189, 0.01192, 0.01196", \
            "0.01114, 0.01132, 0.01152, 0.0117, 0.01178, 0.01183, 0.01187, 0.01191, 0.01195", \
            "0.01113, 0.01131, 0.01151, 0.01169, 0.01177, 0.01183, 0.01187, 0.01191, 0.01194", \
            "0.01111, 0.01128, 0.01149, 0.01167, 0.01176, 0.01181, 0.01186, 0.01189, 0.01193", \
            "0.01108, 0.01126, 0.01146, 0.01164, 0.01173, 0.01178, 0.01192, 0.01196, 0.01199", \
            "0.01105, 0.01122, 0.01142, 0.0116, 0.0117, 0.01185, 0.01192, 0.01182, 0.01186", \
            "0.01101, 0.01118, 0.01138, 0.01156, 0.01165, 0.01175, 0.01181, 0.01189, 0.01214", \
            "0.01099, 0.01115, 0.01134, 0.01152, 0.01161, 0.01173, 0.012, 0.01175, 0.0121");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17826, 0.19306, 0.21529, 0.25606, 0.30006, 0.37143, 0.49045, 0.68861, 1.0188", \
            "0.19462, 0.20943, 0.23167, 0.27245, 0.31644, 0.3878, 0.50682, 0.70498, 1.0352", \
            "0.20915, 0.22397, 0.24622, 0.28712, 0.33114, 0.40249, 0.5215, 0.71965, 1.0498", \
            "0.23225, 0.24707, 0.26932, 0.31021, 0.35437, 0.42595, 0.54494, 0.74308, 1.0732", \
            "0.26629, 0.28112, 0.30337, 0.34424, 0.38842, 0.46009, 0.57969, 0.77775, 1.1078", \
            "0.31401, 0.32884, 0.35109, 0.39195, 0.43613, 0.50782, 0.6273, 0.82636, 1.1563", \
            "0.3765, 0.39138, 0.41365, 0.4545, 0.49864, 0.57026, 0.68966, 0.88745, 1.2167", \
            "0.45158, 0.46663, 0.48901, 0.52991, 0.57406, 0.6456, 0.76474, 0.96257, 1.2892");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024292, 0.0364, 0.058367, 0.10792, 0.16785, 0.26927, 0.44124, 0.72887, 1.2084", \
            "0.024291, 0.036428, 0.05841, 0.10798, 0.16787, 0.26928, 0.44125, 0.72888, 1.2084", \
            "0.024288, 0.036429, 0.05842, 0.10804, 0.16794, 0.26932, 0.44127, 0.72889, 1.2084", \
            "0.024299, 0.036433, 0.058414, 0.10807, 0.16795, 0.26944, 0.44134, 0.72893, 1.2084", \
            "0.02433, 0.036439, 0.058438, 0.10808, 0.16793, 0.2694, 0.44151, 0.7289, 1.2085", \
            "0.024384, 0.036506, 0.05849, 0.10809, 0.16797, 0.2694, 0.44144, 0.72914, 1.2086", \
            "0.02461, 0.036678, 0.058608, 0.10815, 0.168, 0.26936, 0.44138, 0.729, 1.2092", \
            "0.025184, 0.037194, 0.058966, 0.10826, 0.16814, 0.26939, 0.44162, 0.72927, 1.2094");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1688, 0.18075, 0.19868, 0.23117, 0.26608, 0.32278, 0.41743, 0.5751, 0.83787", \
            "0.18586, 0.19782, 0.21578, 0.2483, 0.28321, 0.33991, 0.43456, 0.59223, 0.85501", \
            "0.20102, 0.21298, 0.23097, 0.26362, 0.29866, 0.35536, 0.45002, 0.6077, 0.87048", \
            "0.22392, 0.23588, 0.25387, 0.28656, 0.3218, 0.37883, 0.47349, 0.63117, 0.89397", \
            "0.25632, 0.26829, 0.28627, 0.31893, 0.35411, 0.41142, 0.50753, 0.66519, 0.92804", \
            "0.29883, 0.3108, 0.3288, 0.36147, 0.39662, 0.45386, 0.54937, 0.70924, 0.96686", \
            "0.35062, 0.36259, 0.3806, 0.41328, 0.44843, 0.50557, 0.6014, 0.76059, 1.0211", \
            "0.40913, 0.42112, 0.43913, 0.47182, 0.50697, 0.56415, 0.65977, 0.81858, 1.0702");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018107, 0.027434, 0.044174, 0.080916, 0.12518, 0.20046, 0.32819, 0.54182, 0.89797", \
            "0.018105, 0.02746, 0.044227, 0.080972, 0.12522, 0.20048, 0.32821, 0.54183, 0.89797", \
            "0.018102, 0.027463, 0.044224, 0.081081, 0.12523, 0.20052, 0.32823, 0.54184, 0.89799", \
            "0.018106, 0.02745, 0.044213, 0.081093, 0.12539, 0.20065, 0.32832, 0.5419, 0.898", \
            "0.018101, 0.027442, 0.044243, 0.081045, 0.12538, 0.20077, 0.32853, 0.54203, 0.89815", \
            "0.018102, 0.027439, 0.044231, 0.081085, 0.12541, 0.20069, 0.32869, 0.54248, 0.89848", \
            "0.018104, 0.027462, 0.044231, 0.081004, 0.1254, 0.20078, 0.32851, 0.54205, 0.89927", \
            "0.018127, 0.02746, 0.044234, 0.080999, 0.1254, 0.20068, 0.32869, 0.54215, 0.89929");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009942, 0.01004, 0.01018, 0.01035, 0.01044, 0.01051, 0.01056, 0.0106, 0.01062", \
            "0.009903, 0.009999, 0.01014, 0.01033, 0.01042, 0.01049, 0.01054, 0.01057, 0.0106", \
            "0.009872, 0.009967, 0.01011, 0.0103, 0.0104, 0.01047, 0.01052, 0.01055, 0.01057", \
            "0.009833, 0.009927, 0.01007, 0.01026, 0.01038, 0.01049, 0.01053, 0.01056, 0.01059", \
            "0.009795, 0.009888, 0.01003, 0.01021, 0.01031, 0.01041, 0.0106, 0.01063, 0.01066", \
            "0.009773, 0.009864, 0.01, 0.01018, 0.0103, 0.01043, 0.0105, 0.01073, 0.01094", \
            "0.009799, 0.009885, 0.01002, 0.01019, 0.01029, 0.01039, 0.01051, 0.01079, 0.01101", \
            "0.009943, 0.01002, 0.01014, 0.0103, 0.01041, 0.0105, 0.01069, 0.0109, 0.0107");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01037, 0.01055, 0.01075, 0.01091, 0.01098, 0.01103, 0.01106, 0.01108, 0.0111", \
            "0.01038, 0.01056, 0.01076, 0.01093, 0.011, 0.01105, 0.01108, 0.0111, 0.01112", \
            "0.01039, 0.01057, 0.01077, 0.01095, 0.01102, 0.01107, 0.0111, 0.01113, 0.01115", \
            "0.01041, 0.01058, 0.01079, 0.01097, 0.01107, 0.01116, 0.01119, 0.01122, 0.01123", \
            "0.01042, 0.0106, 0.0108, 0.01098, 0.01109, 0.01114, 0.01145, 0.01148, 0.01151", \
            "0.01043, 0.0106, 0.01081, 0.01099, 0.01107, 0.01114, 0.01131, 0.01158, 0.01127", \
            "0.01043, 0.01061, 0.01081, 0.01099, 0.01107, 0.01109, 0.01124, 0.01121, 0.01117", \
            "0.01045, 0.01062, 0.01082, 0.011, 0.01108, 0.01117, 0.01134, 0.01126, 0.01131");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.068702, 0.080618, 0.098906, 0.13331, 0.16986, 0.22712, 0.3217, 0.47934, 0.74216", \
            "0.085182, 0.097011, 0.11528, 0.14972, 0.18628, 0.24356, 0.33815, 0.49581, 0.75864", \
            "0.10176, 0.11353, 0.13181, 0.16631, 0.20288, 0.26017, 0.35479, 0.51245, 0.7753", \
            "0.13071, 0.14328, 0.16199, 0.19662, 0.23316, 0.29045, 0.3851, 0.54278, 0.80564", \
            "0.17167, 0.18659, 0.20773, 0.24424, 0.28088, 0.33805, 0.43287, 0.59047, 0.85333", \
            "0.22516, 0.24389, 0.2697, 0.31012, 0.34695, 0.40389, 0.49857, 0.65576, 0.91876", \
            "0.29124, 0.31528, 0.34859, 0.39586, 0.43269, 0.489, 0.58322, 0.74004, 1.0018", \
            "0.36915, 0.40047, 0.44307, 0.49873, 0.53661, 0.59729, 0.69326, 0.85147, 1.1142");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017886, 0.027922, 0.046087, 0.084667, 0.12836, 0.20193, 0.32845, 0.54206, 0.89821", \
            "0.0179, 0.027986, 0.046186, 0.084694, 0.12837, 0.20191, 0.32846, 0.54207, 0.89821", \
            "0.018084, 0.028138, 0.046255, 0.084755, 0.12833, 0.20191, 0.32849, 0.54209, 0.89823", \
            "0.021169, 0.030511, 0.04754, 0.084999, 0.12825, 0.20197, 0.32861, 0.54216, 0.89824", \
            "0.027679, 0.037343, 0.053764, 0.088506, 0.12996, 0.20227, 0.32914, 0.5424, 0.89843", \
            "0.038042, 0.049142, 0.065547, 0.095804, 0.1336, 0.20469, 0.33089, 0.54357, 0.89904", \
            "0.053033, 0.06701, 0.085225, 0.10798, 0.1414, 0.20965, 0.33316, 0.54572, 0.90143", \
            "0.074231, 0.091852, 0.11255, 0.13073, 0.16123, 0.2224, 0.3401, 0.54895, 0.90378");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01145, 0.01166, 0.01187, 0.01202, 0.01208, 0.01212, 0.01215, 0.01217, 0.01219", \
            "0.01134, 0.01153, 0.01172, 0.01188, 0.01196, 0.01201, 0.01204, 0.01207, 0.01209", \
            "0.01125, 0.0114, 0.01158, 0.01176, 0.01186, 0.01192, 0.01197, 0.012, 0.01202", \
            "0.01115, 0.01125, 0.0114, 0.01159, 0.01172, 0.01182, 0.01188, 0.01192, 0.01196", \
            "0.01117, 0.01121, 0.01131, 0.01147, 0.01158, 0.01169, 0.01174, 0.0118, 0.01184", \
            "0.01156, 0.01151, 0.01153, 0.01163, 0.01173, 0.01184, 0.01198, 0.01199, 0.01262", \
            "0.01268, 0.01246, 0.01235, 0.01235, 0.0124, 0.0125, 0.01263, 0.01286, 0.01276", \
            "0.0151, 0.01461, 0.01428, 0.01409, 0.01406, 0.01408, 0.01416, 0.01415, 0.01454");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.20266, 0.21274, 0.23034, 0.26793, 0.31112, 0.38229, 0.50128, 0.69949, 1.0298", \
            "0.21882, 0.22891, 0.24657, 0.28421, 0.3274, 0.39856, 0.51755, 0.71575, 1.046", \
            "0.23318, 0.24326, 0.26092, 0.29872, 0.34193, 0.4131, 0.53208, 0.73028, 1.0605", \
            "0.25455, 0.26464, 0.28229, 0.32006, 0.3636, 0.43491, 0.55384, 0.75206, 1.0823", \
            "0.28404, 0.29413, 0.31177, 0.34946, 0.39275, 0.46407, 0.58462, 0.78273, 1.113", \
            "0.3234, 0.33349, 0.35115, 0.3889, 0.43239, 0.50381, 0.62404, 0.82252, 1.1534", \
            "0.37421, 0.38429, 0.40194, 0.43968, 0.48314, 0.55456, 0.67366, 0.87342, 1.2054", \
            "0.43645, 0.44653, 0.46417, 0.50189, 0.54531, 0.61667, 0.73606, 0.93614, 1.2652");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015953, 0.026484, 0.04935, 0.10236, 0.16458, 0.26763, 0.44025, 0.72797, 1.2075", \
            "0.015952, 0.0265, 0.049387, 0.10237, 0.1646, 0.26764, 0.44025, 0.72797, 1.2075", \
            "0.015971, 0.026495, 0.049363, 0.10243, 0.16464, 0.26765, 0.44026, 0.72797, 1.2075", \
            "0.015954, 0.026512, 0.049392, 0.10244, 0.1647, 0.26778, 0.44035, 0.72803, 1.2075", \
            "0.015958, 0.026514, 0.049371, 0.10238, 0.16472, 0.26781, 0.44048, 0.72804, 1.2076", \
            "0.015961, 0.026498, 0.0494, 0.1024, 0.1647, 0.26783, 0.44054, 0.72831, 1.2076", \
            "0.015978, 0.026501, 0.049403, 0.10239, 0.16471, 0.26779, 0.44056, 0.72856, 1.2085", \
            "0.015991, 0.026522, 0.049393, 0.10243, 0.1647, 0.26777, 0.4405, 0.72856, 1.2082");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.23761, 0.24728, 0.2626, 0.29318, 0.32772, 0.38445, 0.4792, 0.637, 0.89992", \
            "0.25425, 0.26394, 0.2793, 0.30988, 0.34442, 0.40114, 0.49589, 0.65369, 0.91661", \
            "0.26877, 0.27846, 0.29383, 0.32459, 0.3592, 0.41592, 0.51066, 0.66846, 0.93138", \
            "0.29079, 0.30047, 0.31585, 0.34658, 0.38149, 0.43856, 0.5333, 0.69108, 0.954", \
            "0.32257, 0.33225, 0.34762, 0.37833, 0.41311, 0.47043, 0.566, 0.72383, 0.98676", \
            "0.36726, 0.37694, 0.3923, 0.42302, 0.45778, 0.51516, 0.6112, 0.77122, 1.0325", \
            "0.42963, 0.43931, 0.45467, 0.48537, 0.52011, 0.57742, 0.67281, 0.83089, 1.0958", \
            "0.51609, 0.52577, 0.54113, 0.57183, 0.60657, 0.66379, 0.75925, 0.91882, 1.1811");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015984, 0.02399, 0.040398, 0.078766, 0.12453, 0.20085, 0.32897, 0.54264, 0.89879", \
            "0.015972, 0.024026, 0.040454, 0.078784, 0.12456, 0.20085, 0.32898, 0.54265, 0.89879", \
            "0.015987, 0.024026, 0.040453, 0.078864, 0.12463, 0.20089, 0.32901, 0.54266, 0.8988", \
            "0.015988, 0.024026, 0.040466, 0.078858, 0.12464, 0.20104, 0.32909, 0.54272, 0.89883", \
            "0.015986, 0.024029, 0.040463, 0.078835, 0.12468, 0.20112, 0.32943, 0.54293, 0.89891", \
            "0.01599, 0.024022, 0.040462, 0.078876, 0.12465, 0.20106, 0.3294, 0.54313, 0.89906", \
            "0.015992, 0.024035, 0.040459, 0.078884, 0.12468, 0.2011, 0.3291, 0.54315, 0.90005", \
            "0.01602, 0.024045, 0.040455, 0.078881, 0.12464, 0.20101, 0.3293, 0.54293, 0.89919");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01116, 0.01131, 0.01149, 0.01165, 0.01172, 0.01178, 0.01182, 0.01185, 0.01189", \
            "0.01114, 0.01129, 0.01147, 0.01164, 0.01171, 0.01177, 0.01181, 0.01184, 0.01187", \
            "0.01113, 0.01128, 0.01146, 0.01163, 0.01171, 0.01176, 0.0118, 0.01184, 0.01187", \
            "0.01111, 0.01126, 0.01144, 0.01161, 0.0117, 0.01179, 0.01183, 0.01186, 0.01189", \
            "0.01108, 0.01123, 0.01141, 0.01158, 0.01167, 0.01174, 0.0119, 0.01193, 0.01196", \
            "0.01105, 0.0112, 0.01138, 0.01155, 0.01164, 0.01174, 0.01199, 0.01202, 0.01213", \
            "0.01101, 0.01116, 0.01134, 0.01151, 0.01159, 0.01169, 0.01161, 0.01183, 0.01224", \
            "0.01099, 0.01114, 0.01131, 0.01148, 0.01156, 0.01166, 0.01167, 0.01188, 0.01191");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01075, 0.01092, 0.01111, 0.01127, 0.01134, 0.01139, 0.01143, 0.01147, 0.0115", \
            "0.01072, 0.0109, 0.01109, 0.01125, 0.01132, 0.01137, 0.01141, 0.01144, 0.01147", \
            "0.01071, 0.01088, 0.01107, 0.01124, 0.01131, 0.01136, 0.0114, 0.01143, 0.01146", \
            "0.01069, 0.01086, 0.01105, 0.01122, 0.0113, 0.01137, 0.01141, 0.01145, 0.01147", \
            "0.01067, 0.01084, 0.01103, 0.0112, 0.01128, 0.01135, 0.01143, 0.01147, 0.0115", \
            "0.01064, 0.01082, 0.011, 0.01117, 0.01125, 0.01134, 0.01145, 0.01171, 0.01156", \
            "0.01062, 0.01079, 0.01098, 0.01114, 0.01122, 0.0113, 0.01148, 0.01125, 0.01137", \
            "0.0106, 0.01077, 0.01096, 0.01112, 0.0112, 0.01129, 0.01144, 0.01151, 0.01174");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.2057, 0.21575, 0.23332, 0.27085, 0.31398, 0.38507, 0.50395, 0.70202, 1.0321", \
            "0.22276, 0.23283, 0.25046, 0.28802, 0.33115, 0.40223, 0.52111, 0.71919, 1.0493", \
            "0.23792, 0.248, 0.26564, 0.30338, 0.34668, 0.41776, 0.53664, 0.73472, 1.0649", \
            "0.26082, 0.2709, 0.28854, 0.3263, 0.36992, 0.44115, 0.56003, 0.7581, 1.0882", \
            "0.29322, 0.3033, 0.32094, 0.35868, 0.40214, 0.47336, 0.5941, 0.79208, 1.1223", \
            "0.33573, 0.34581, 0.36346, 0.40122, 0.44472, 0.51624, 0.63498, 0.83584, 1.161", \
            "0.38752, 0.39761, 0.41527, 0.45304, 0.49651, 0.56793, 0.68847, 0.8884, 1.2159", \
            "0.44605, 0.45614, 0.47381, 0.51158, 0.55505, 0.62651, 0.74638, 0.94617, 1.2647");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016002, 0.026499, 0.049355, 0.10236, 0.16458, 0.26763, 0.44025, 0.72797, 1.2075", \
            "0.015991, 0.026514, 0.049403, 0.10239, 0.16459, 0.26764, 0.44026, 0.72797, 1.2075", \
            "0.015998, 0.026529, 0.049405, 0.10244, 0.16464, 0.26768, 0.44028, 0.72799, 1.2075", \
            "0.015983, 0.026524, 0.049408, 0.10244, 0.16469, 0.26772, 0.44029, 0.72799, 1.2075", \
            "0.015994, 0.026512, 0.049396, 0.10244, 0.16466, 0.26787, 0.44051, 0.72806, 1.2076", \
            "0.015996, 0.02651, 0.049378, 0.10243, 0.16462, 0.26784, 0.44041, 0.7283, 1.2078", \
            "0.016002, 0.02653, 0.049393, 0.10238, 0.16472, 0.26781, 0.44061, 0.72836, 1.2083", \
            "0.016001, 0.026521, 0.049408, 0.1024, 0.16472, 0.26783, 0.44041, 0.72852, 1.2082");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22008, 0.22975, 0.24505, 0.27559, 0.31009, 0.36674, 0.46141, 0.61908, 0.88185", \
            "0.23644, 0.24612, 0.26145, 0.292, 0.32649, 0.38314, 0.4778, 0.63548, 0.89825", \
            "0.25098, 0.26065, 0.276, 0.30669, 0.34121, 0.39786, 0.49253, 0.6502, 0.91297", \
            "0.27408, 0.28376, 0.29911, 0.32979, 0.36452, 0.42154, 0.51615, 0.6738, 0.93656", \
            "0.30813, 0.31781, 0.33316, 0.36385, 0.39866, 0.45594, 0.5516, 0.70928, 0.97201", \
            "0.35587, 0.36555, 0.38089, 0.41156, 0.4463, 0.50346, 0.59892, 0.75707, 1.0202", \
            "0.41847, 0.42815, 0.44349, 0.47414, 0.50884, 0.56599, 0.6616, 0.81996, 1.0804", \
            "0.4939, 0.50359, 0.51894, 0.54957, 0.58428, 0.64134, 0.73664, 0.89428, 1.154");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016032, 0.02403, 0.040419, 0.078769, 0.12453, 0.20085, 0.32897, 0.54264, 0.89879", \
            "0.016029, 0.024054, 0.040472, 0.07882, 0.12456, 0.20086, 0.32899, 0.54265, 0.89879", \
            "0.016032, 0.024054, 0.040481, 0.078882, 0.12463, 0.20091, 0.32899, 0.54266, 0.89879", \
            "0.016025, 0.024022, 0.040473, 0.078872, 0.12469, 0.20098, 0.3291, 0.54273, 0.89881", \
            "0.016032, 0.024051, 0.040487, 0.078864, 0.12471, 0.20115, 0.32942, 0.54292, 0.89894", \
            "0.016043, 0.024056, 0.040485, 0.078842, 0.12462, 0.20099, 0.32938, 0.54325, 0.89929", \
            "0.016058, 0.024083, 0.0405, 0.078865, 0.12467, 0.20097, 0.32942, 0.54302, 0.90012", \
            "0.016135, 0.024138, 0.040521, 0.078914, 0.12467, 0.20107, 0.32942, 0.54344, 0.90003");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01037, 0.01052, 0.0107, 0.01085, 0.01092, 0.01097, 0.011, 0.01102, 0.01103", \
            "0.01038, 0.01053, 0.01071, 0.01087, 0.01094, 0.01098, 0.01101, 0.01104, 0.01105", \
            "0.01039, 0.01054, 0.01072, 0.01089, 0.01096, 0.01101, 0.01104, 0.01106, 0.01108", \
            "0.01041, 0.01056, 0.01074, 0.01091, 0.011, 0.01106, 0.01109, 0.01111, 0.01113", \
            "0.01042, 0.01057, 0.01075, 0.01092, 0.01101, 0.01108, 0.01141, 0.01143, 0.01146", \
            "0.01043, 0.01058, 0.01076, 0.01093, 0.01102, 0.01111, 0.011, 0.01126, 0.01132", \
            "0.01043, 0.01059, 0.01076, 0.01093, 0.01102, 0.01109, 0.01145, 0.01136, 0.01128", \
            "0.01045, 0.0106, 0.01077, 0.01094, 0.01103, 0.01113, 0.01142, 0.01149, 0.01105");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009942, 0.01011, 0.0103, 0.01046, 0.01053, 0.01057, 0.01061, 0.01063, 0.01065", \
            "0.009903, 0.01007, 0.01027, 0.01043, 0.0105, 0.01055, 0.01058, 0.0106, 0.01062", \
            "0.009872, 0.01004, 0.01023, 0.0104, 0.01048, 0.01052, 0.01056, 0.01058, 0.0106", \
            "0.009833, 0.01, 0.01019, 0.01036, 0.01046, 0.01054, 0.01057, 0.01059, 0.01061", \
            "0.009795, 0.009965, 0.01015, 0.01032, 0.01041, 0.01049, 0.01066, 0.01069, 0.01071", \
            "0.009773, 0.009942, 0.01013, 0.0103, 0.01038, 0.01047, 0.01059, 0.01062, 0.01099", \
            "0.009799, 0.009967, 0.01015, 0.01032, 0.0104, 0.0105, 0.01052, 0.01117, 0.01102", \
            "0.009943, 0.01011, 0.01029, 0.01046, 0.01054, 0.01061, 0.01073, 0.01104, 0.01081");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10546, 0.11559, 0.13323, 0.17084, 0.21407, 0.28523, 0.40421, 0.60241, 0.93268", \
            "0.12187, 0.13202, 0.14967, 0.18728, 0.2305, 0.30166, 0.42063, 0.61883, 0.9491", \
            "0.13843, 0.14858, 0.16622, 0.20391, 0.24714, 0.31829, 0.43727, 0.63547, 0.96575", \
            "0.16887, 0.17901, 0.19663, 0.23434, 0.27774, 0.34899, 0.46795, 0.66615, 0.99641", \
            "0.21517, 0.22554, 0.24317, 0.28082, 0.32417, 0.39523, 0.51426, 0.71245, 1.0427", \
            "0.27781, 0.28879, 0.30655, 0.34417, 0.38747, 0.4586, 0.57732, 0.77558, 1.1055", \
            "0.35729, 0.36961, 0.38788, 0.42545, 0.46862, 0.53987, 0.65813, 0.85682, 1.1864", \
            "0.45272, 0.4672, 0.48682, 0.52441, 0.56743, 0.63845, 0.75709, 0.95463, 1.2852");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.01626, 0.026703, 0.049486, 0.10247, 0.16467, 0.26768, 0.44026, 0.72797, 1.2075", \
            "0.016273, 0.026718, 0.049537, 0.1025, 0.16468, 0.2677, 0.44027, 0.72797, 1.2075", \
            "0.016286, 0.026725, 0.049496, 0.10251, 0.1647, 0.2677, 0.44027, 0.72798, 1.2075", \
            "0.016496, 0.026847, 0.049571, 0.10251, 0.1648, 0.26773, 0.44029, 0.72801, 1.2075", \
            "0.01787, 0.027723, 0.049996, 0.10262, 0.16478, 0.26793, 0.4406, 0.72819, 1.2076", \
            "0.020659, 0.029646, 0.050934, 0.10302, 0.1649, 0.26776, 0.4404, 0.72839, 1.2078", \
            "0.025499, 0.033588, 0.053116, 0.10371, 0.16527, 0.26803, 0.44042, 0.72847, 1.2085", \
            "0.032411, 0.040113, 0.057245, 0.10526, 0.16598, 0.2683, 0.44065, 0.72855, 1.2082");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01145, 0.0116, 0.01178, 0.01193, 0.012, 0.01205, 0.01207, 0.0121, 0.01211", \
            "0.01134, 0.01149, 0.01167, 0.01182, 0.01189, 0.01194, 0.01197, 0.01199, 0.012", \
            "0.01125, 0.0114, 0.01157, 0.01174, 0.01181, 0.01186, 0.01189, 0.01191, 0.01193", \
            "0.01115, 0.01129, 0.01145, 0.01161, 0.0117, 0.01177, 0.0118, 0.01183, 0.01184", \
            "0.01117, 0.01128, 0.01143, 0.01159, 0.01168, 0.01177, 0.01184, 0.01187, 0.01189", \
            "0.01156, 0.01164, 0.01176, 0.01192, 0.01202, 0.01211, 0.01221, 0.01237, 0.01248", \
            "0.01268, 0.01273, 0.01282, 0.01296, 0.01305, 0.01314, 0.01323, 0.01332, 0.01338", \
            "0.0151, 0.0151, 0.01515, 0.01527, 0.01535, 0.01545, 0.01553, 0.01562, 0.01577");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279865;
      rise_capacitance : 0.00279852;
      fall_capacitance : 0.00279865;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001462, 0.00129, 0.001367, 0.001646, 0.002371, 0.004049, 0.007714");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004905, 0.004747, 0.004825, 0.005108, 0.00584, 0.007532, 0.01122");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.105, 0.087, 0.084, 0.094, 0.141, 0.228", \
            "0.137, 0.119, 0.115, 0.122, 0.159, 0.233", \
            "0.174, 0.156, 0.15, 0.153, 0.182, 0.241", \
            "0.216, 0.198, 0.1895, 0.1895, 0.2095, 0.2555", \
            "0.2945, 0.2745, 0.2625, 0.2565, 0.2635, 0.2905", \
            "0.3795, 0.3585, 0.343, 0.332, 0.328, 0.341");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.0575, 0.0235, -0.0205, -0.0655, -0.1365, -0.2065", \
            "0.088318, 0.054318, 0.011318, -0.034682, -0.10568, -0.17818", \
            "0.12382, 0.089818, 0.045818, -0.00018239, -0.073182, -0.14718", \
            "0.16282, 0.12782, 0.082818, 0.036318, -0.038682, -0.11418", \
            "0.22682, 0.19082, 0.14482, 0.095818, 0.017818, -0.061182", \
            "0.28882, 0.25182, 0.20382, 0.15282, 0.070818, -0.012182");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.0965, -0.0785, -0.0715, -0.0635, -0.0445, -0.0225", \
            "-0.1285, -0.1115, -0.1035, -0.0955, -0.0775, -0.0545", \
            "-0.1665, -0.1485, -0.14, -0.132, -0.114, -0.092", \
            "-0.21, -0.192, -0.181, -0.173, -0.155, -0.134", \
            "-0.288, -0.269, -0.255, -0.244, -0.227, -0.206", \
            "-0.374, -0.353, -0.337, -0.323, -0.303, -0.283");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.046, -0.013, 0.011, 0.029, 0.0535, 0.073, 0.114, 0.1455, 0.188, 0.2215", \
            "-0.062818, -0.030318, -0.0065, 0.011682, 0.0365, 0.056682, 0.0975, 0.12868, 0.1705, 0.20468", \
            "-0.077859, -0.045359, -0.021318, -0.0033586, 0.0215, 0.041641, 0.082682, 0.11464, 0.156, 0.19064", \
            "-0.0985, -0.0655, -0.041365, -0.0225, 0.0021352, 0.0215, 0.063135, 0.0955, 0.13713, 0.1715", \
            "-0.11336, -0.081359, -0.056318, -0.038359, -0.013, 0.0066414, 0.048682, 0.080641, 0.123, 0.15764", \
            "-0.13632, -0.10232, -0.077865, -0.059318, -0.033865, -0.013318, 0.028135, 0.060682, 0.10313, 0.13768", \
            "-0.15386, -0.11986, -0.095318, -0.076359, -0.051, -0.030359, 0.012682, 0.044641, 0.0875, 0.12264", \
            "-0.191, -0.156, -0.13136, -0.1125, -0.085365, -0.0645, -0.021365, 0.0115, 0.055635, 0.0905", \
            "-0.21936, -0.18336, -0.15832, -0.13836, -0.1115, -0.090359, -0.046318, -0.012359, 0.0315, 0.067641", \
            "-0.254, -0.218, -0.19237, -0.172, -0.14436, -0.123, -0.077365, -0.043, 0.0026353, 0.039", \
            "-0.28136, -0.24536, -0.21832, -0.19836, -0.1695, -0.14736, -0.10132, -0.065359, -0.0195, 0.017641");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.0032243;
      fall_capacitance : 0.00322443;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005338, 0.005039, 0.005087, 0.005396, 0.006273, 0.008356, 0.01297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009314, 0.009078, 0.009158, 0.009501, 0.01041, 0.01251, 0.01713");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.088, 0.117, 0.179, 0.25, 0.3625, 0.462");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00286841;
      rise_capacitance : 0.00286841;
      fall_capacitance : 0.00278487;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002302, -0.002302, -0.002302, -0.002302, -0.002302, -0.002301, -0.002301");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002374, 0.002323, 0.002318, 0.002314, 0.002312, 0.002311, 0.002311");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.0025, -0.032, -0.066, -0.103, -0.163, -0.222", \
            "0.024406, -0.0065938, -0.042594, -0.082594, -0.14759, -0.21359", \
            "0.056906, 0.025906, -0.013594, -0.056094, -0.12809, -0.20309", \
            "0.090406, 0.059406, 0.019406, -0.024594, -0.10159, -0.18459", \
            "0.15091, 0.12091, 0.080906, 0.034906, -0.044094, -0.13259", \
            "0.22791, 0.19791, 0.15841, 0.11241, 0.031406, -0.058094");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.017, 0.049, 0.088, 0.132, 0.176, 0.211, 0.258, 0.298", \
            "-0.008, 0.024, 0.064, 0.109, 0.153, 0.188, 0.235, 0.275", \
            "-0.038, -0.006, 0.0355, 0.0815, 0.127, 0.1625, 0.21, 0.2505", \
            "-0.0725, -0.0405, 0.001, 0.049, 0.095, 0.132, 0.181, 0.223", \
            "-0.135, -0.104, -0.062, -0.015, 0.032, 0.069, 0.12, 0.162", \
            "-0.176, -0.145, -0.104, -0.057, -0.0095, 0.027, 0.078, 0.121", \
            "-0.212, -0.181, -0.1405, -0.0935, -0.046, -0.0095, 0.0415, 0.0845");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.085, 0.14, 0.212, 0.286, 0.396, 0.504");
        }
      }
    }
  }
}
