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
  cell (sg13g2_nor3_2) {
    area : 16.3296;
    cell_leakage_power : 100.513;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 242.234;
    }
    leakage_power () {
      when : "!A&!B&C&!Y";
      value : 191.779;
    }
    leakage_power () {
      when : "!A&B&!C&!Y";
      value : 132.309;
    }
    leakage_power () {
      when : "!A&B&C&!Y";
      value : 69.7992;
    }
    leakage_power () {
      when : "A&!B&!C&!Y";
      value : 88.561;
    }
    leakage_power () {
      when : "A&!B&C&!Y";
      value : 36.4248;
    }
    leakage_power () {
      when : "A&B&!C&!Y";
      value : 26.7082;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 16.2925;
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
      function : "!(A|B|C)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.06321, 0.095208, 0.1485, 0.26603, 0.40232, 0.62745, 1.0042, 1.6321, 2.6784", \
            "0.076518, 0.10821, 0.1616, 0.27956, 0.41615, 0.64152, 1.0185, 1.6464, 2.6928", \
            "0.08791, 0.11951, 0.17276, 0.29076, 0.42746, 0.65298, 1.0301, 1.6581, 2.7046", \
            "0.10347, 0.13899, 0.19266, 0.31053, 0.44727, 0.67291, 1.0502, 1.6784, 2.725", \
            "0.12274, 0.16559, 0.22707, 0.34755, 0.48423, 0.70989, 1.0872, 1.7156, 2.7624", \
            "0.14169, 0.19922, 0.27545, 0.41449, 0.55699, 0.78259, 1.16, 1.7884, 2.8354", \
            "0.15949, 0.23953, 0.34063, 0.51297, 0.68019, 0.92627, 1.3064, 1.9345, 2.9812", \
            "0.19105, 0.29702, 0.43102, 0.65397, 0.86138, 1.1545, 1.5847, 2.2309, 3.2762");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.038865, 0.081097, 0.15332, 0.31438, 0.50182, 0.81177, 1.3307, 2.1957, 3.6372", \
            "0.038959, 0.081122, 0.15335, 0.31439, 0.50182, 0.81177, 1.3307, 2.1957, 3.6372", \
            "0.040717, 0.081337, 0.15337, 0.31442, 0.50184, 0.81178, 1.3307, 2.1957, 3.6372", \
            "0.048519, 0.086769, 0.15521, 0.31451, 0.50189, 0.81183, 1.3308, 2.1957, 3.6373", \
            "0.063314, 0.10383, 0.16891, 0.31957, 0.50259, 0.81187, 1.3309, 2.1958, 3.6373", \
            "0.09593, 0.1387, 0.2068, 0.34973, 0.52085, 0.81767, 1.3311, 2.1958, 3.6374", \
            "0.16179, 0.20753, 0.27971, 0.42895, 0.59453, 0.86793, 1.3538, 2.1985, 3.6377", \
            "0.26302, 0.31935, 0.40524, 0.5712, 0.74808, 1.0261, 1.4772, 2.2675, 3.654");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021567, 0.030836, 0.045353, 0.076006, 0.11084, 0.1679, 0.26298, 0.42104, 0.68418", \
            "0.038815, 0.048742, 0.062902, 0.09354, 0.1284, 0.18548, 0.28056, 0.43863, 0.70177", \
            "0.051452, 0.064748, 0.080877, 0.11128, 0.14613, 0.20321, 0.2983, 0.45637, 0.7195", \
            "0.070061, 0.088669, 0.11142, 0.1468, 0.18148, 0.23853, 0.3336, 0.49165, 0.75478", \
            "0.09607, 0.12279, 0.15603, 0.20773, 0.25154, 0.3098, 0.40473, 0.56263, 0.82572", \
            "0.13034, 0.16862, 0.21746, 0.2948, 0.36037, 0.44286, 0.54777, 0.70548, 0.96823", \
            "0.17334, 0.22733, 0.29788, 0.41249, 0.51133, 0.63639, 0.79363, 0.98918, 1.2541", \
            "0.22505, 0.29995, 0.39964, 0.56534, 0.71159, 0.89986, 1.1388, 1.4353, 1.8006");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.014204, 0.025545, 0.043832, 0.083792, 0.13015, 0.20682, 0.33515, 0.549, 0.90532", \
            "0.020151, 0.028123, 0.044356, 0.083791, 0.13018, 0.20684, 0.33516, 0.549, 0.90533", \
            "0.027964, 0.036222, 0.049293, 0.084736, 0.13025, 0.20689, 0.33518, 0.54902, 0.90533", \
            "0.041375, 0.05271, 0.066338, 0.094803, 0.13436, 0.20715, 0.33521, 0.54902, 0.90537", \
            "0.063766, 0.080479, 0.099752, 0.12984, 0.16006, 0.22082, 0.33769, 0.54918, 0.90549", \
            "0.099848, 0.12557, 0.15475, 0.1982, 0.23481, 0.2833, 0.37668, 0.56096, 0.90575", \
            "0.15695, 0.19689, 0.2424, 0.30895, 0.36323, 0.43148, 0.51924, 0.65854, 0.94737", \
            "0.24828, 0.30962, 0.38039, 0.4843, 0.56851, 0.67166, 0.79986, 0.96113, 1.1809");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01433, 0.01454, 0.01469, 0.0148, 0.01484, 0.01487, 0.01487, 0.01484, 0.01476", \
            "0.0139, 0.01406, 0.01423, 0.01441, 0.01451, 0.01457, 0.01461, 0.0146, 0.01454", \
            "0.01374, 0.01388, 0.01402, 0.01421, 0.01432, 0.01442, 0.01447, 0.01448, 0.01443", \
            "0.01361, 0.01371, 0.01382, 0.01398, 0.0141, 0.01422, 0.01431, 0.01435, 0.01432", \
            "0.01355, 0.0136, 0.01368, 0.01379, 0.01389, 0.01401, 0.01412, 0.01419, 0.01419", \
            "0.01407, 0.01391, 0.01384, 0.01382, 0.01385, 0.0139, 0.01397, 0.01404, 0.01407", \
            "0.01692, 0.01615, 0.01552, 0.01496, 0.01468, 0.01446, 0.01431, 0.01422, 0.01414", \
            "0.02524, 0.02361, 0.02188, 0.01987, 0.01867, 0.01758, 0.01663, 0.01585, 0.01524");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003421, 0.003479, 0.003523, 0.003571, 0.003603, 0.003637, 0.003673, 0.00371, 0.003748", \
            "0.003292, 0.00341, 0.003512, 0.003609, 0.003663, 0.003712, 0.003758, 0.003801, 0.003843", \
            "0.003272, 0.003378, 0.003494, 0.003618, 0.003686, 0.003746, 0.0038, 0.003849, 0.003895", \
            "0.003419, 0.003449, 0.003525, 0.003642, 0.003716, 0.003784, 0.003844, 0.003898, 0.003947", \
            "0.004041, 0.003908, 0.003831, 0.00382, 0.003849, 0.003889, 0.00393, 0.003972, 0.004014", \
            "0.005759, 0.00537, 0.004986, 0.004606, 0.00443, 0.004311, 0.004241, 0.004194, 0.004174", \
            "0.009821, 0.009092, 0.008228, 0.007122, 0.006438, 0.005836, 0.005353, 0.004999, 0.004737", \
            "0.01868, 0.01757, 0.01609, 0.01386, 0.01222, 0.01055, 0.009001, 0.007702, 0.006691");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.057323, 0.089324, 0.14261, 0.26015, 0.39644, 0.62157, 0.99834, 1.6262, 2.6725", \
            "0.069867, 0.10155, 0.15494, 0.27289, 0.40947, 0.63485, 1.0118, 1.6398, 2.6861", \
            "0.081236, 0.11326, 0.1665, 0.28447, 0.42117, 0.64669, 1.0238, 1.6518, 2.6983", \
            "0.095466, 0.13459, 0.18915, 0.30704, 0.44376, 0.66943, 1.0467, 1.6749, 2.7215", \
            "0.11349, 0.1645, 0.23103, 0.35272, 0.48942, 0.71514, 1.0925, 1.7209, 2.7677", \
            "0.13542, 0.2043, 0.29157, 0.43915, 0.58212, 0.80785, 1.1852, 1.8136, 2.8604", \
            "0.1704, 0.26019, 0.37499, 0.56701, 0.7443, 0.99366, 1.3725, 2.0004, 3.047", \
            "0.22404, 0.34204, 0.49265, 0.74477, 0.97641, 1.2925, 1.7349, 2.3781, 3.4236");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.038862, 0.081097, 0.15331, 0.31438, 0.50182, 0.81177, 1.3307, 2.1957, 3.6372", \
            "0.039149, 0.081126, 0.15332, 0.31439, 0.50183, 0.81178, 1.3307, 2.1957, 3.6372", \
            "0.043562, 0.082121, 0.15338, 0.31441, 0.50183, 0.81179, 1.3307, 2.1957, 3.6372", \
            "0.05581, 0.091655, 0.15698, 0.31448, 0.50192, 0.8118, 1.3308, 2.1957, 3.6372", \
            "0.076906, 0.11705, 0.17735, 0.32163, 0.50247, 0.8119, 1.3309, 2.1957, 3.6373", \
            "0.11514, 0.16128, 0.22865, 0.36202, 0.52573, 0.81778, 1.3312, 2.196, 3.6374", \
            "0.17446, 0.2313, 0.31289, 0.4641, 0.62064, 0.87981, 1.3547, 2.1973, 3.6379", \
            "0.2652, 0.33817, 0.4418, 0.62882, 0.81205, 1.0813, 1.5069, 2.2729, 3.6496");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.021486, 0.030061, 0.043803, 0.073632, 0.10803, 0.16472, 0.25948, 0.4173, 0.68025", \
            "0.037152, 0.04748, 0.061312, 0.091256, 0.1257, 0.18243, 0.27722, 0.43506, 0.69801", \
            "0.048106, 0.062225, 0.078953, 0.10896, 0.14343, 0.20017, 0.29497, 0.45282, 0.71578", \
            "0.063769, 0.08391, 0.10786, 0.14428, 0.17876, 0.23548, 0.33027, 0.48811, 0.75107", \
            "0.084919, 0.11416, 0.14958, 0.20336, 0.24822, 0.3067, 0.40134, 0.55908, 0.822", \
            "0.11146, 0.15379, 0.20617, 0.28701, 0.35446, 0.43833, 0.54432, 0.70188, 0.96448", \
            "0.14195, 0.20238, 0.27862, 0.399, 0.50097, 0.62872, 0.78817, 0.9849, 1.2503", \
            "0.17224, 0.2572, 0.36618, 0.54173, 0.69344, 0.8863, 1.1292, 1.4285, 1.7958");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.011823, 0.022397, 0.04024, 0.080065, 0.12642, 0.20306, 0.33135, 0.54513, 0.90138", \
            "0.018145, 0.025733, 0.041219, 0.080135, 0.12643, 0.20308, 0.33136, 0.54513, 0.90138", \
            "0.025664, 0.03423, 0.046729, 0.081422, 0.12651, 0.20309, 0.33139, 0.54515, 0.90139", \
            "0.038612, 0.050429, 0.06447, 0.092122, 0.13123, 0.20344, 0.33147, 0.54521, 0.90142", \
            "0.06011, 0.077742, 0.097594, 0.12814, 0.15809, 0.21803, 0.33419, 0.54539, 0.90154", \
            "0.094752, 0.12198, 0.15216, 0.19618, 0.23318, 0.28137, 0.37331, 0.55735, 0.90192", \
            "0.15005, 0.1924, 0.23933, 0.30677, 0.36124, 0.42969, 0.51739, 0.65532, 0.94353", \
            "0.23994, 0.30508, 0.37794, 0.48284, 0.56708, 0.67001, 0.79828, 0.9595, 1.1783");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01038, 0.0106, 0.01075, 0.01085, 0.0109, 0.01092, 0.01092, 0.01089, 0.01081", \
            "0.01014, 0.01031, 0.01047, 0.01066, 0.01075, 0.01082, 0.01085, 0.01084, 0.01078", \
            "0.01005, 0.01018, 0.01033, 0.01052, 0.01063, 0.01072, 0.01078, 0.01079, 0.01074", \
            "0.009982, 0.01008, 0.01018, 0.01034, 0.01046, 0.01058, 0.01067, 0.01071, 0.01068", \
            "0.0101, 0.0101, 0.01014, 0.01023, 0.01031, 0.01042, 0.01052, 0.01059, 0.01059", \
            "0.01112, 0.0108, 0.0106, 0.01046, 0.01042, 0.01043, 0.01046, 0.01051, 0.01051", \
            "0.01461, 0.01367, 0.01286, 0.01206, 0.01162, 0.01126, 0.01099, 0.01082, 0.01067", \
            "0.02272, 0.02106, 0.01933, 0.01729, 0.016, 0.01475, 0.01362, 0.01267, 0.01193");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.002642, 0.002804, 0.002898, 0.002965, 0.002997, 0.003023, 0.003047, 0.003069, 0.003091", \
            "0.002486, 0.002734, 0.002938, 0.003107, 0.003184, 0.003243, 0.003288, 0.003323, 0.003353", \
            "0.002445, 0.002652, 0.002873, 0.003091, 0.003197, 0.003279, 0.003341, 0.003388, 0.003425", \
            "0.002593, 0.002672, 0.00283, 0.003052, 0.00318, 0.003285, 0.003367, 0.003429, 0.003476", \
            "0.003246, 0.003108, 0.003064, 0.003137, 0.003228, 0.003324, 0.003405, 0.00347, 0.00352", \
            "0.004991, 0.004563, 0.004167, 0.003823, 0.003699, 0.003643, 0.003633, 0.00363, 0.003637", \
            "0.008975, 0.008203, 0.007316, 0.006218, 0.005569, 0.005028, 0.004618, 0.004333, 0.004126", \
            "0.01747, 0.01632, 0.01485, 0.01267, 0.01109, 0.009497, 0.008052, 0.00686, 0.005946");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.039957, 0.072837, 0.12675, 0.24472, 0.38118, 0.60642, 0.98326, 1.6111, 2.6575", \
            "0.05188, 0.08335, 0.13712, 0.25563, 0.39251, 0.61812, 0.99525, 1.6233, 2.6698", \
            "0.062506, 0.096074, 0.14923, 0.26751, 0.40448, 0.63027, 1.0076, 1.6358, 2.6823", \
            "0.076854, 0.12022, 0.17503, 0.2924, 0.42912, 0.6549, 1.0323, 1.6607, 2.7074", \
            "0.096671, 0.15357, 0.22442, 0.34487, 0.48065, 0.70573, 1.0829, 1.7112, 2.758", \
            "0.1245, 0.19824, 0.29252, 0.44703, 0.58766, 0.81092, 1.1865, 1.8139, 2.8602", \
            "0.16393, 0.25939, 0.38242, 0.58935, 0.77642, 1.0267, 1.3993, 2.0234, 3.0674", \
            "0.22056, 0.34497, 0.50485, 0.77597, 1.0267, 1.3651, 1.8206, 2.4529, 3.4901");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.038464, 0.081061, 0.15332, 0.31438, 0.50182, 0.81177, 1.3307, 2.1957, 3.6372", \
            "0.041073, 0.080671, 0.15334, 0.31439, 0.50182, 0.81177, 1.3307, 2.1957, 3.6372", \
            "0.050031, 0.084273, 0.15317, 0.31442, 0.50184, 0.81179, 1.3307, 2.1957, 3.6372", \
            "0.062738, 0.099328, 0.15936, 0.31441, 0.50192, 0.8118, 1.3308, 2.1957, 3.6373", \
            "0.08233, 0.12913, 0.18855, 0.3243, 0.50258, 0.81195, 1.3308, 2.1958, 3.6373", \
            "0.11426, 0.17333, 0.24934, 0.3795, 0.53405, 0.81846, 1.3312, 2.196, 3.6374", \
            "0.16717, 0.24179, 0.33971, 0.50484, 0.65815, 0.90288, 1.3604, 2.1966, 3.6375", \
            "0.25735, 0.35286, 0.47743, 0.6924, 0.89128, 1.1626, 1.5648, 2.2959, 3.6488");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018309, 0.026719, 0.040259, 0.069846, 0.1041, 0.16067, 0.25534, 0.41308, 0.67597", \
            "0.031303, 0.043657, 0.057799, 0.087542, 0.12188, 0.17851, 0.27322, 0.431, 0.6939", \
            "0.039407, 0.056514, 0.075001, 0.10525, 0.1396, 0.19626, 0.291, 0.44879, 0.7117", \
            "0.05039, 0.07498, 0.10178, 0.14036, 0.17492, 0.23156, 0.32627, 0.48407, 0.747", \
            "0.064225, 0.099986, 0.13978, 0.19708, 0.24344, 0.30271, 0.39727, 0.55504, 0.81792", \
            "0.079747, 0.13153, 0.1904, 0.27681, 0.34686, 0.43282, 0.54019, 0.69778, 0.96036", \
            "0.093562, 0.16758, 0.25349, 0.38234, 0.48861, 0.6196, 0.7815, 0.98008, 1.2461", \
            "0.097862, 0.20188, 0.3252, 0.51405, 0.67266, 0.87116, 1.1184, 1.421, 1.7905");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0083532, 0.018488, 0.036284, 0.076049, 0.12235, 0.19892, 0.32714, 0.54084, 0.897", \
            "0.016146, 0.023258, 0.037696, 0.076106, 0.12237, 0.19894, 0.32715, 0.54084, 0.89701", \
            "0.023325, 0.03234, 0.044094, 0.077605, 0.12243, 0.19899, 0.32716, 0.54085, 0.89701", \
            "0.035594, 0.04824, 0.062585, 0.089392, 0.12754, 0.1992, 0.32727, 0.54092, 0.89703", \
            "0.056031, 0.074932, 0.095455, 0.12595, 0.15573, 0.21482, 0.33023, 0.54114, 0.89713", \
            "0.089613, 0.11849, 0.14946, 0.19402, 0.23109, 0.27931, 0.36962, 0.55325, 0.89765", \
            "0.14492, 0.18901, 0.2366, 0.30442, 0.35917, 0.42729, 0.5156, 0.65168, 0.93917", \
            "0.23831, 0.30428, 0.3774, 0.48185, 0.56567, 0.66857, 0.7961, 0.95745, 1.1763");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009469, 0.009839, 0.01009, 0.01027, 0.01034, 0.01039, 0.0104, 0.01038, 0.0103", \
            "0.009278, 0.009475, 0.009718, 0.009997, 0.01014, 0.01025, 0.01031, 0.01032, 0.01027", \
            "0.009349, 0.00943, 0.009586, 0.009839, 0.01, 0.01014, 0.01024, 0.01027, 0.01024", \
            "0.009642, 0.009576, 0.009592, 0.009723, 0.009858, 0.01001, 0.01013, 0.0102, 0.01019", \
            "0.01042, 0.01016, 0.009971, 0.00986, 0.009869, 0.009938, 0.01003, 0.01011, 0.01013", \
            "0.01228, 0.0117, 0.01121, 0.0107, 0.01045, 0.01027, 0.01019, 0.01016, 0.01013", \
            "0.01642, 0.01533, 0.01434, 0.01321, 0.01249, 0.01181, 0.01124, 0.01083, 0.01053", \
            "0.0253, 0.02349, 0.02166, 0.01945, 0.01796, 0.01641, 0.01488, 0.01351, 0.01239");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.001418, -0.0009046, -0.0006409, -0.0004894, -0.0004367, -0.0004034, -0.0003824, -0.0003691, -0.0003603", \
            "-0.001715, -0.001263, -0.0008784, -0.0005756, -0.0004518, -0.0003683, -0.0003138, -0.0002791, -0.0002571", \
            "-0.001745, -0.001426, -0.001056, -0.0006947, -0.0005288, -0.0004102, -0.0003299, -0.0002779, -0.0002447", \
            "-0.001546, -0.001453, -0.001207, -0.0008515, -0.0006507, -0.0004929, -0.0003786, -0.0003017, -0.0002518", \
            "-0.0007979, -0.001021, -0.001054, -0.0008922, -0.0007266, -0.0005629, -0.000431, -0.0003345, -0.0002688", \
            "0.001116, 0.0004835, 5.042e-6, -0.0003232, -0.000393, -0.0003776, -0.0003184, -0.0002676, -0.0002263", \
            "0.005395, 0.004265, 0.003151, 0.001959, 0.001329, 0.0008456, 0.0005143, 0.0003076, 0.0001617", \
            "0.01444, 0.01274, 0.01081, 0.008287, 0.006633, 0.005077, 0.003722, 0.002638, 0.001825");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00645074;
      rise_capacitance : 0.00642281;
      fall_capacitance : 0.00645074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003355, -0.003667, -0.003746, -0.003813, -0.003868, -0.003912, -0.003948");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003391, 0.003677, 0.003753, 0.003819, 0.003873, 0.003917, 0.003953");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00648036;
      rise_capacitance : 0.00645616;
      fall_capacitance : 0.00648036;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00344, -0.003799, -0.003866, -0.003919, -0.003959, -0.003992, -0.004018");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003873, 0.003905, 0.003931, 0.003959, 0.003987, 0.004012, 0.004035");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671964;
      rise_capacitance : 0.00671937;
      fall_capacitance : 0.00671964;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0008118, -0.0008118, -0.0008118, -0.0008118, -0.0008117, -0.0008116, -0.0008115");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0008127, 0.0008127, 0.0008127, 0.0008127, 0.0008128, 0.0008129, 0.0008131");
        }
      }
    }
  }
}
