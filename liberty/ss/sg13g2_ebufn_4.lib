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
  cell (sg13g2_ebufn_4) {
    area : 27.216;
    cell_leakage_power : 1380.41;
    leakage_power () {
      when : "!A&!TE_B&!Z";
      value : 2209.03;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 1045.9;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 1175.93;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 1090.76;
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
      max_capacitance : 1.20766;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.11912, 0.14117, 0.20267, 0.33521, 0.47655, 0.70975, 1.0998, 1.7497, 2.8327", \
            "0.13656, 0.15851, 0.21995, 0.3526, 0.49399, 0.72722, 1.1173, 1.7672, 2.8502", \
            "0.15433, 0.17614, 0.23747, 0.37024, 0.51173, 0.74503, 1.1352, 1.7851, 2.8682", \
            "0.18937, 0.21089, 0.27198, 0.40486, 0.54651, 0.77997, 1.1702, 1.8202, 2.9033", \
            "0.25028, 0.27178, 0.332, 0.46457, 0.60614, 0.83968, 1.2301, 1.8801, 2.9633", \
            "0.33893, 0.36225, 0.42231, 0.5539, 0.69476, 0.9274, 1.3176, 1.968, 3.0511", \
            "0.45962, 0.4877, 0.55129, 0.68064, 0.82097, 1.0531, 1.4421, 2.0916, 3.1743", \
            "0.61851, 0.65347, 0.72874, 0.85872, 0.99663, 1.2278, 1.6156, 2.263, 3.3451");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.052277, 0.078018, 0.15788, 0.33788, 0.53165, 0.8521, 1.3886, 2.2829, 3.7732", \
            "0.052342, 0.078106, 0.1579, 0.33789, 0.53167, 0.85211, 1.3886, 2.2829, 3.7732", \
            "0.052384, 0.078154, 0.15792, 0.33794, 0.53168, 0.85213, 1.3887, 2.2829, 3.7732", \
            "0.05283, 0.078318, 0.15798, 0.33798, 0.5317, 0.85214, 1.3887, 2.2829, 3.7732", \
            "0.058694, 0.081602, 0.15868, 0.33821, 0.53199, 0.85231, 1.3888, 2.2829, 3.7732", \
            "0.073506, 0.09319, 0.1636, 0.33959, 0.5329, 0.85281, 1.3891, 2.283, 3.7733", \
            "0.10012, 0.11814, 0.1781, 0.34477, 0.53526, 0.855, 1.3912, 2.2841, 3.7739", \
            "0.14125, 0.16087, 0.2137, 0.3599, 0.54365, 0.85947, 1.3938, 2.2879, 3.7765");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.12851, 0.14711, 0.19507, 0.29481, 0.40065, 0.57509, 0.86677, 1.3526, 2.1622", \
            "0.14543, 0.16398, 0.21193, 0.31174, 0.41759, 0.59205, 0.88373, 1.3696, 2.1792", \
            "0.16276, 0.18124, 0.22916, 0.32905, 0.43496, 0.60945, 0.90117, 1.3871, 2.1967", \
            "0.19717, 0.21552, 0.2634, 0.36347, 0.46949, 0.64409, 0.93588, 1.4218, 2.2315", \
            "0.25876, 0.27742, 0.32512, 0.42529, 0.5313, 0.70596, 0.99781, 1.4838, 2.2935", \
            "0.34696, 0.36754, 0.4169, 0.51691, 0.62279, 0.79725, 1.0887, 1.5745, 2.3842", \
            "0.46295, 0.48743, 0.54157, 0.64157, 0.74667, 0.92094, 1.2126, 1.6977, 2.5065", \
            "0.60772, 0.63778, 0.70219, 0.80695, 0.91072, 1.083, 1.3737, 1.8575, 2.6623");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.04698, 0.064725, 0.12006, 0.2479, 0.38682, 0.61692, 1.0023, 1.6445, 2.715", \
            "0.047032, 0.064838, 0.12011, 0.24791, 0.38684, 0.61694, 1.0023, 1.6445, 2.715", \
            "0.047086, 0.064932, 0.12015, 0.24796, 0.38684, 0.61695, 1.0023, 1.6445, 2.715", \
            "0.047467, 0.065146, 0.12025, 0.24796, 0.38687, 0.61699, 1.0023, 1.6446, 2.715", \
            "0.053275, 0.069259, 0.12176, 0.24872, 0.3873, 0.6172, 1.0025, 1.6446, 2.715", \
            "0.068679, 0.082832, 0.13031, 0.25157, 0.38923, 0.6183, 1.0025, 1.6449, 2.7152", \
            "0.095488, 0.10856, 0.14942, 0.26132, 0.3949, 0.62216, 1.0058, 1.6458, 2.7158", \
            "0.13687, 0.15093, 0.18782, 0.28393, 0.40854, 0.62981, 1.0117, 1.6508, 2.72");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.01062, 0.01103, 0.01159, 0.01192, 0.01203, 0.0121, 0.01215, 0.01219, 0.01222", \
            "0.01044, 0.01083, 0.01139, 0.01175, 0.01187, 0.01195, 0.012, 0.01204, 0.01207", \
            "0.01029, 0.01063, 0.01118, 0.01158, 0.01173, 0.01183, 0.0119, 0.01195, 0.01199", \
            "0.01008, 0.01036, 0.01087, 0.01134, 0.01154, 0.01168, 0.01178, 0.01185, 0.0119", \
            "0.01002, 0.01022, 0.01064, 0.01114, 0.01138, 0.01157, 0.01171, 0.01182, 0.01189", \
            "0.01032, 0.0104, 0.01069, 0.01113, 0.0114, 0.01165, 0.01183, 0.01198, 0.01209", \
            "0.01135, 0.01128, 0.01136, 0.01166, 0.0119, 0.01217, 0.0124, 0.01259, 0.01273", \
            "0.01394, 0.01356, 0.01333, 0.0134, 0.01355, 0.01377, 0.01402, 0.01426, 0.01441");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.01415, 0.01462, 0.01524, 0.01562, 0.01574, 0.01583, 0.0159, 0.01595, 0.01601", \
            "0.01398, 0.01444, 0.01507, 0.01546, 0.01559, 0.01569, 0.01576, 0.01582, 0.01588", \
            "0.01385, 0.01427, 0.0149, 0.01533, 0.01548, 0.01559, 0.01567, 0.01574, 0.0158", \
            "0.01364, 0.01399, 0.01462, 0.01513, 0.01533, 0.01548, 0.01558, 0.01567, 0.01574", \
            "0.01356, 0.01381, 0.01436, 0.01493, 0.01519, 0.01539, 0.01554, 0.01566, 0.01575", \
            "0.01386, 0.01396, 0.01434, 0.0149, 0.01521, 0.01547, 0.01567, 0.01582, 0.01594", \
            "0.01494, 0.01481, 0.01493, 0.01534, 0.01564, 0.01594, 0.01623, 0.01641, 0.01656", \
            "0.01761, 0.01712, 0.0168, 0.01693, 0.01715, 0.01742, 0.01772, 0.01797, 0.01817");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.062502, 0.082978, 0.14291, 0.27557, 0.41808, 0.65366, 1.048, 1.7053, 2.8007", \
            "0.077728, 0.098224, 0.15821, 0.29093, 0.43345, 0.66904, 1.0634, 1.7207, 2.8161", \
            "0.090744, 0.11138, 0.17152, 0.30431, 0.44686, 0.68246, 1.0769, 1.7341, 2.8295", \
            "0.11211, 0.13595, 0.19755, 0.33067, 0.47331, 0.70898, 1.1034, 1.7607, 2.8561", \
            "0.14236, 0.17407, 0.2483, 0.38405, 0.52696, 0.76279, 1.1573, 1.8147, 2.9101", \
            "0.1769, 0.22401, 0.3259, 0.48812, 0.63388, 0.87038, 1.2652, 1.9227, 3.0183", \
            "0.19571, 0.27109, 0.42538, 0.64871, 0.83042, 1.0835, 1.4798, 2.138, 3.2339", \
            "0.14634, 0.27102, 0.51843, 0.85619, 1.1115, 1.4443, 1.9, 2.5669, 3.6645");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.053157, 0.079762, 0.16256, 0.34813, 0.54775, 0.87787, 1.4306, 2.3518, 3.8872", \
            "0.052694, 0.07963, 0.16252, 0.34815, 0.54777, 0.87788, 1.4306, 2.3518, 3.8872", \
            "0.054075, 0.080152, 0.16252, 0.34816, 0.54778, 0.87789, 1.4306, 2.3518, 3.8872", \
            "0.062841, 0.08701, 0.16458, 0.3482, 0.54781, 0.87793, 1.4306, 2.3519, 3.8872", \
            "0.084434, 0.11067, 0.1811, 0.35234, 0.54797, 0.87804, 1.4306, 2.3519, 3.8872", \
            "0.12971, 0.15982, 0.23449, 0.38599, 0.56533, 0.88094, 1.431, 2.3521, 3.8874", \
            "0.2191, 0.25604, 0.34181, 0.49779, 0.65307, 0.93381, 1.4468, 2.3527, 3.8874", \
            "0.39321, 0.43971, 0.54571, 0.72324, 0.88874, 1.1446, 1.5866, 2.4137, 3.8936");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.099873, 0.1176, 0.16485, 0.26482, 0.37134, 0.54714, 0.84125, 1.3313, 2.1479", \
            "0.11696, 0.1347, 0.18191, 0.28188, 0.3884, 0.5642, 0.85831, 1.3483, 2.165", \
            "0.13434, 0.15209, 0.1993, 0.29927, 0.40579, 0.58159, 0.8757, 1.3657, 2.1824", \
            "0.16476, 0.18266, 0.23008, 0.33022, 0.43676, 0.61257, 0.9067, 1.3967, 2.2134", \
            "0.20949, 0.22832, 0.27686, 0.37769, 0.48439, 0.66025, 0.95439, 1.4444, 2.2611", \
            "0.2698, 0.29054, 0.3412, 0.44322, 0.5508, 0.72579, 1.02, 1.5102, 2.3267", \
            "0.34602, 0.37051, 0.42625, 0.53039, 0.638, 0.81531, 1.1081, 1.5984, 2.4142", \
            "0.43716, 0.46809, 0.53367, 0.64435, 0.75335, 0.93081, 1.2272, 1.717, 2.5252");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.044912, 0.064612, 0.12235, 0.25305, 0.39482, 0.62965, 1.0229, 1.6784, 2.7709", \
            "0.044978, 0.064709, 0.12238, 0.25307, 0.39484, 0.62966, 1.0229, 1.6784, 2.7709", \
            "0.044943, 0.064736, 0.12244, 0.25308, 0.39484, 0.62967, 1.023, 1.6784, 2.7709", \
            "0.045396, 0.064874, 0.12262, 0.25312, 0.39486, 0.62971, 1.023, 1.6784, 2.7709", \
            "0.048071, 0.067261, 0.12384, 0.25402, 0.39504, 0.62975, 1.0231, 1.6785, 2.7709", \
            "0.05398, 0.072369, 0.12713, 0.2556, 0.3961, 0.63119, 1.0232, 1.6787, 2.7711", \
            "0.0657, 0.083307, 0.13498, 0.25836, 0.3977, 0.63154, 1.0263, 1.6804, 2.7717", \
            "0.085826, 0.10333, 0.15198, 0.26822, 0.40322, 0.63439, 1.0275, 1.6846, 2.7747");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.41767, 0.45603, 0.53075, 0.086054, 0.075297, 0.072555, 0.071244, 0.070573, 0.070152", \
            "0.43787, 0.47583, 0.55289, 0.10784, 0.09344, 0.090705, 0.089044, 0.08834, 0.087987", \
            "0.45216, 0.49114, 0.56972, 0.12598, 0.1121, 0.10829, 0.10735, 0.10678, 0.10644", \
            "0.47471, 0.51312, 0.59116, 0.16904, 0.14485, 0.14311, 0.14202, 0.14138, 0.14094", \
            "0.50837, 0.54534, 0.62208, 0.21106, 0.20509, 0.20049, 0.19813, 0.19582, 0.19475", \
            "0.55721, 0.59122, 0.66341, 0.29831, 0.28982, 0.27572, 0.26827, 0.26358, 0.26091", \
            "0.6211, 0.65291, 0.72072, 0.41296, 0.38396, 0.36086, 0.35458, 0.35132, 0.33805", \
            "0.71243, 0.73668, 0.79568, 0.56341, 0.51036, 0.43808, 0.41423, 0.46641, 0.42168");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.35377, 0.54081, 1.1056, 2.3707, 3.7327, 5.9853, 9.7565, 16.041, 26.514", \
            "0.35564, 0.54325, 1.1086, 2.3735, 3.7353, 5.9873, 9.758, 16.042, 26.514", \
            "0.35597, 0.54379, 1.1095, 2.3747, 3.7364, 5.9884, 9.7589, 16.043, 26.515", \
            "0.35626, 0.54417, 1.1101, 2.3756, 3.7374, 5.9894, 9.7599, 16.043, 26.515", \
            "0.35784, 0.54476, 1.1108, 2.3762, 3.7382, 5.9903, 9.7608, 16.044, 26.516", \
            "0.36419, 0.54797, 1.1111, 2.3769, 3.7388, 5.991, 9.7615, 16.045, 26.517", \
            "0.37019, 0.5542, 1.1132, 2.3772, 3.7394, 5.9915, 9.7619, 16.046, 26.517", \
            "0.3833, 0.56211, 1.1195, 2.378, 3.7398, 5.9921, 9.7625, 16.046, 26.518");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.43647, 0.48737, 0.60242, 0.0386, 0.032948, 0.030652, 0.029604, 0.029146, 0.028876", \
            "0.42638, 0.47603, 0.5909, 0.058686, 0.054833, 0.053697, 0.052986, 0.05255, 0.052285", \
            "0.42038, 0.46978, 0.58274, 0.26072, 0.085218, 0.082645, 0.081828, 0.081323, 0.081208", \
            "0.41316, 0.45981, 0.57114, 0.2529, 0.15455, 0.14932, 0.10823, 0.1004, 0.096682", \
            "0.41153, 0.4495, 0.55024, 0.29168, 0.27654, 0.12845, 0.10347, 0.090438, 0.08488", \
            "0.42724, 0.47662, 0.56345, 0.53483, 0.21732, 0.16645, 0.13874, 0.12759, 0.11846", \
            "0.4529, 0.47942, 0.55132, 0.46354, 0.3341, 0.26703, 0.238, 0.2167, 0.20057", \
            "0.61128, 0.63366, 0.65784, 0.66496, 0.5827, 0.49922, 0.4374, 0.39758, 0.3723");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00865793, 0.0173091, 0.0432726, 0.101258, 0.163658, 0.266858, 0.439658, 0.727658, 1.20766");
          values ("0.38359, 0.57199, 1.139, 2.4057, 3.7685, 6.0217, 9.7936, 16.079, 26.553", \
            "0.38433, 0.57263, 1.139, 2.4057, 3.7685, 6.0217, 9.7936, 16.079, 26.553", \
            "0.38917, 0.5738, 1.1394, 2.4061, 3.7689, 6.0221, 9.7939, 16.079, 26.553", \
            "0.3992, 0.58396, 1.1439, 2.4068, 3.7696, 6.0228, 9.7945, 16.08, 26.553", \
            "0.41997, 0.5986, 1.1538, 2.411, 3.7702, 6.0234, 9.7953, 16.08, 26.554", \
            "0.46432, 0.64292, 1.1774, 2.4224, 3.7788, 6.0247, 9.7961, 16.081, 26.555", \
            "0.58969, 0.74817, 1.2617, 2.4607, 3.7969, 6.0367, 9.8015, 16.082, 26.555", \
            "0.89577, 1.0387, 1.4905, 2.6191, 3.8981, 6.0836, 9.8172, 16.09, 26.555");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355722;
      rise_capacitance : 0.00355698;
      fall_capacitance : 0.00355722;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00870139;
      rise_capacitance : 0.00865587;
      fall_capacitance : 0.00870139;
    }
  }
}
