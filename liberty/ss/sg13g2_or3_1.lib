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
  cell (sg13g2_or3_1) {
    area : 12.7008;
    cell_leakage_power : 550.512;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 745.061;
    }
    leakage_power () {
      when : "!A&!B&C&X";
      value : 564.93;
    }
    leakage_power () {
      when : "!A&B&!C&X";
      value : 694.176;
    }
    leakage_power () {
      when : "!A&B&C&X";
      value : 353.359;
    }
    leakage_power () {
      when : "A&!B&!C&X";
      value : 851.18;
    }
    leakage_power () {
      when : "A&!B&C&X";
      value : 356.842;
    }
    leakage_power () {
      when : "A&B&!C&X";
      value : 524.094;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 314.454;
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
      function : "A|B|C";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.095937, 0.11302, 0.14185, 0.20192, 0.27029, 0.38245, 0.56948, 0.88059, 1.3986", \
            "0.1136, 0.13064, 0.15942, 0.21947, 0.28786, 0.40004, 0.58707, 0.89818, 1.4162", \
            "0.13177, 0.14869, 0.17739, 0.23742, 0.30585, 0.41806, 0.60513, 0.91625, 1.4343", \
            "0.16827, 0.18498, 0.2135, 0.27347, 0.34191, 0.45416, 0.64127, 0.95245, 1.4705", \
            "0.23177, 0.2497, 0.27846, 0.33818, 0.40649, 0.5188, 0.70606, 1.0172, 1.5353", \
            "0.32391, 0.34548, 0.37627, 0.43635, 0.50468, 0.6167, 0.80408, 1.1147, 1.6325", \
            "0.45115, 0.47907, 0.51528, 0.5773, 0.64548, 0.75742, 0.94469, 1.2558, 1.7729", \
            "0.62208, 0.6588, 0.7052, 0.77466, 0.84369, 0.95547, 1.1423, 1.4537, 1.9713");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026834, 0.043698, 0.07919, 0.16101, 0.25702, 0.41607, 0.68262, 1.1271, 1.8681", \
            "0.026779, 0.043685, 0.07919, 0.16102, 0.25702, 0.41608, 0.68263, 1.1271, 1.8681", \
            "0.026693, 0.043635, 0.079163, 0.16103, 0.25702, 0.4161, 0.68264, 1.1271, 1.8681", \
            "0.026741, 0.043563, 0.079036, 0.1609, 0.25699, 0.41606, 0.68264, 1.1271, 1.8681", \
            "0.032266, 0.047099, 0.080399, 0.16101, 0.25692, 0.41601, 0.68275, 1.1271, 1.8681", \
            "0.043491, 0.056963, 0.086682, 0.16376, 0.25829, 0.4167, 0.68288, 1.1272, 1.8683", \
            "0.06158, 0.075538, 0.10124, 0.17097, 0.26235, 0.41931, 0.68481, 1.1285, 1.8688", \
            "0.088007, 0.10506, 0.13007, 0.18962, 0.27331, 0.42523, 0.68864, 1.1314, 1.871");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.20636, 0.23045, 0.2653, 0.3257, 0.38748, 0.48454, 0.64397, 0.90836, 1.3484", \
            "0.22197, 0.24603, 0.28086, 0.34123, 0.40301, 0.50008, 0.65952, 0.92391, 1.364", \
            "0.23626, 0.26032, 0.29513, 0.35547, 0.41727, 0.51435, 0.67379, 0.93819, 1.3782", \
            "0.26174, 0.28578, 0.32055, 0.38089, 0.44266, 0.5398, 0.69924, 0.96364, 1.4037", \
            "0.30663, 0.33073, 0.36556, 0.42603, 0.4878, 0.58498, 0.74458, 1.009, 1.449", \
            "0.37224, 0.39869, 0.43605, 0.49911, 0.56234, 0.65996, 0.81971, 1.0844, 1.5244", \
            "0.45558, 0.48636, 0.52859, 0.59674, 0.6625, 0.76218, 0.92338, 1.1889, 1.6292", \
            "0.54506, 0.58386, 0.63607, 0.71526, 0.78687, 0.89064, 1.0533, 1.319, 1.7604");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043918, 0.06074, 0.089852, 0.15136, 0.22356, 0.34601, 0.55551, 0.9086, 1.499", \
            "0.043923, 0.060751, 0.089883, 0.15141, 0.22359, 0.34603, 0.55552, 0.90861, 1.499", \
            "0.043921, 0.060751, 0.089903, 0.15144, 0.22361, 0.34604, 0.55554, 0.90862, 1.499", \
            "0.043929, 0.060776, 0.089941, 0.15144, 0.22367, 0.34605, 0.55555, 0.90863, 1.4991", \
            "0.044991, 0.061524, 0.090424, 0.15169, 0.2238, 0.34612, 0.55576, 0.90872, 1.4991", \
            "0.051706, 0.068729, 0.097475, 0.15757, 0.22807, 0.34851, 0.55661, 0.90904, 1.4994", \
            "0.065075, 0.083062, 0.11176, 0.16995, 0.23845, 0.35653, 0.56232, 0.91213, 1.5008", \
            "0.091437, 0.11224, 0.14219, 0.19752, 0.26123, 0.37267, 0.57181, 0.91822, 1.505");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00522, 0.005346, 0.005484, 0.005605, 0.005661, 0.005706, 0.005746, 0.005782, 0.005817", \
            "0.005188, 0.005308, 0.00544, 0.005562, 0.005622, 0.00567, 0.005712, 0.005748, 0.005782", \
            "0.00516, 0.005269, 0.005391, 0.005514, 0.00558, 0.005635, 0.00568, 0.005719, 0.005756", \
            "0.005116, 0.005205, 0.005313, 0.005439, 0.005514, 0.005579, 0.005635, 0.005682, 0.005723", \
            "0.005124, 0.005187, 0.005276, 0.005394, 0.005472, 0.005548, 0.005618, 0.005676, 0.005724", \
            "0.005309, 0.005337, 0.005398, 0.005496, 0.00557, 0.00565, 0.005728, 0.005802, 0.005863", \
            "0.005895, 0.005875, 0.005895, 0.005958, 0.006018, 0.006091, 0.006171, 0.00625, 0.006326", \
            "0.007332, 0.007236, 0.007196, 0.007206, 0.00724, 0.007294, 0.007362, 0.007439, 0.007517");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008723, 0.00881, 0.008947, 0.009089, 0.009152, 0.009193, 0.009219, 0.009235, 0.009247", \
            "0.008597, 0.008683, 0.008818, 0.008959, 0.009022, 0.009064, 0.009091, 0.009107, 0.009119", \
            "0.008533, 0.008618, 0.008751, 0.00889, 0.008954, 0.008997, 0.009024, 0.009041, 0.009053", \
            "0.008467, 0.008549, 0.008676, 0.008813, 0.008878, 0.008923, 0.008953, 0.008972, 0.008986", \
            "0.008411, 0.008477, 0.008591, 0.008726, 0.008796, 0.008848, 0.008884, 0.008908, 0.008924", \
            "0.008393, 0.008431, 0.00852, 0.008646, 0.008721, 0.008782, 0.008828, 0.00886, 0.008882", \
            "0.008534, 0.00852, 0.008563, 0.008662, 0.008736, 0.008805, 0.008863, 0.008908, 0.008944", \
            "0.009333, 0.009228, 0.009196, 0.00923, 0.009282, 0.009346, 0.00941, 0.009467, 0.009513");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.090629, 0.10707, 0.1352, 0.19443, 0.26229, 0.37399, 0.56063, 0.87141, 1.3891", \
            "0.10825, 0.12464, 0.15273, 0.21198, 0.27988, 0.39161, 0.57825, 0.88903, 1.4068", \
            "0.12616, 0.14246, 0.17049, 0.22977, 0.2977, 0.40948, 0.59616, 0.90696, 1.4247", \
            "0.1616, 0.17781, 0.20575, 0.26501, 0.33297, 0.44483, 0.6316, 0.94244, 1.4602", \
            "0.22026, 0.2381, 0.26658, 0.3258, 0.3937, 0.50562, 0.69276, 1.0036, 1.5214", \
            "0.30387, 0.32565, 0.35642, 0.41605, 0.48403, 0.59576, 0.7828, 1.0932, 1.6109", \
            "0.41729, 0.44578, 0.48254, 0.54448, 0.61226, 0.72376, 0.91069, 1.2215, 1.7384", \
            "0.56678, 0.60439, 0.65204, 0.72259, 0.79151, 0.9028, 1.0892, 1.4, 1.9178");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025159, 0.041999, 0.077497, 0.1594, 0.25555, 0.41479, 0.68154, 1.1262, 1.8674", \
            "0.025167, 0.042026, 0.077528, 0.15943, 0.25557, 0.41481, 0.68156, 1.1262, 1.8674", \
            "0.025203, 0.042062, 0.077557, 0.15943, 0.25559, 0.41482, 0.68157, 1.1262, 1.8674", \
            "0.025883, 0.04239, 0.077645, 0.15947, 0.25559, 0.41484, 0.68158, 1.1263, 1.8674", \
            "0.032228, 0.046838, 0.079794, 0.16002, 0.2558, 0.41498, 0.68173, 1.1263, 1.8674", \
            "0.044135, 0.057496, 0.086669, 0.16311, 0.25751, 0.41593, 0.6822, 1.1267, 1.8677", \
            "0.063089, 0.077289, 0.10266, 0.17112, 0.26181, 0.41854, 0.68408, 1.1277, 1.8686", \
            "0.090678, 0.10837, 0.13377, 0.19207, 0.27426, 0.42501, 0.68789, 1.1311, 1.8706");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19711, 0.2212, 0.25605, 0.31643, 0.37821, 0.47527, 0.63471, 0.8991, 1.3392", \
            "0.2103, 0.23436, 0.26918, 0.32954, 0.39132, 0.48839, 0.64783, 0.91223, 1.3523", \
            "0.22396, 0.24801, 0.28281, 0.34315, 0.40492, 0.502, 0.66145, 0.92585, 1.3659", \
            "0.24959, 0.2736, 0.30835, 0.36868, 0.43047, 0.52758, 0.68705, 0.95147, 1.3915", \
            "0.29776, 0.32202, 0.35693, 0.41747, 0.4793, 0.57651, 0.73605, 1.0004, 1.4405", \
            "0.36785, 0.395, 0.43287, 0.49652, 0.56034, 0.65827, 0.81806, 1.0827, 1.5227", \
            "0.45667, 0.48902, 0.53225, 0.60051, 0.66611, 0.76583, 0.92769, 1.1942, 1.6344", \
            "0.56335, 0.60375, 0.65708, 0.73584, 0.80623, 0.90862, 1.0706, 1.3365, 1.779");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043923, 0.06074, 0.089855, 0.15136, 0.22357, 0.34601, 0.55551, 0.9086, 1.499", \
            "0.043918, 0.060751, 0.089901, 0.1514, 0.22359, 0.34602, 0.55553, 0.90861, 1.499", \
            "0.043918, 0.060757, 0.089896, 0.15148, 0.22365, 0.34607, 0.55554, 0.90862, 1.499", \
            "0.04394, 0.060809, 0.089969, 0.15146, 0.22369, 0.34615, 0.55555, 0.90863, 1.4991", \
            "0.046226, 0.062354, 0.090947, 0.152, 0.22394, 0.34618, 0.55574, 0.90867, 1.4991", \
            "0.055244, 0.071753, 0.099869, 0.15976, 0.22976, 0.34969, 0.55705, 0.90907, 1.4994", \
            "0.072796, 0.089865, 0.1165, 0.17227, 0.23993, 0.3582, 0.56448, 0.9141, 1.5017", \
            "0.10105, 0.12111, 0.1487, 0.19982, 0.26119, 0.37183, 0.57176, 0.91987, 1.508");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004763, 0.004899, 0.005037, 0.005141, 0.005183, 0.005214, 0.005236, 0.005256, 0.005275", \
            "0.004763, 0.00489, 0.005022, 0.005135, 0.005182, 0.005215, 0.00524, 0.00526, 0.005278", \
            "0.004722, 0.004834, 0.004954, 0.005072, 0.005129, 0.00517, 0.0052, 0.005224, 0.005244", \
            "0.004653, 0.004744, 0.004852, 0.004972, 0.00504, 0.005096, 0.005137, 0.005168, 0.005193", \
            "0.004646, 0.004709, 0.004797, 0.00491, 0.004983, 0.005049, 0.005108, 0.005151, 0.005184", \
            "0.004832, 0.004859, 0.004918, 0.005012, 0.005082, 0.005152, 0.00522, 0.005279, 0.005326", \
            "0.00543, 0.005407, 0.005425, 0.005486, 0.005542, 0.005608, 0.005678, 0.005744, 0.005805", \
            "0.006873, 0.00677, 0.006728, 0.006735, 0.006766, 0.006813, 0.006874, 0.00694, 0.007005");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007351, 0.007438, 0.007574, 0.007714, 0.007776, 0.007818, 0.007844, 0.007861, 0.007873", \
            "0.00727, 0.007356, 0.00749, 0.007629, 0.007692, 0.007734, 0.007761, 0.007779, 0.007791", \
            "0.007227, 0.007312, 0.007443, 0.007581, 0.007644, 0.007687, 0.007716, 0.007734, 0.007747", \
            "0.007181, 0.007259, 0.007381, 0.007516, 0.007582, 0.00763, 0.007662, 0.007683, 0.007698", \
            "0.007147, 0.007201, 0.007303, 0.007435, 0.007508, 0.007565, 0.007606, 0.007634, 0.007653", \
            "0.00718, 0.007196, 0.007264, 0.007378, 0.007455, 0.007521, 0.007575, 0.007615, 0.007642", \
            "0.007473, 0.007426, 0.007441, 0.007514, 0.007581, 0.007651, 0.007715, 0.007766, 0.007808", \
            "0.008561, 0.008418, 0.008355, 0.008362, 0.008399, 0.008454, 0.008516, 0.008575, 0.008624");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.080159, 0.096266, 0.12404, 0.18279, 0.25035, 0.36177, 0.54815, 0.85869, 1.3762", \
            "0.097744, 0.11372, 0.14143, 0.20027, 0.2679, 0.37936, 0.56576, 0.87631, 1.3938", \
            "0.11559, 0.13146, 0.1591, 0.21802, 0.2857, 0.39724, 0.58368, 0.89426, 1.4118", \
            "0.14941, 0.16542, 0.19299, 0.25186, 0.3196, 0.43129, 0.6178, 0.92843, 1.446", \
            "0.20096, 0.2192, 0.24772, 0.30674, 0.37429, 0.48596, 0.67264, 0.9833, 1.5009", \
            "0.27278, 0.29557, 0.32696, 0.38646, 0.45423, 0.5658, 0.7524, 1.0623, 1.5797", \
            "0.36811, 0.39822, 0.43672, 0.49941, 0.56692, 0.67805, 0.86464, 1.1753, 1.6917", \
            "0.49153, 0.53127, 0.58208, 0.65587, 0.72546, 0.8365, 1.0224, 1.3327, 1.8503");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02387, 0.040825, 0.076517, 0.1586, 0.25483, 0.41415, 0.68095, 1.1256, 1.8668", \
            "0.023894, 0.040883, 0.076565, 0.15861, 0.25484, 0.41416, 0.68097, 1.1257, 1.8668", \
            "0.024009, 0.040966, 0.076588, 0.15863, 0.25487, 0.41418, 0.68098, 1.1257, 1.8669", \
            "0.02608, 0.041921, 0.07687, 0.15865, 0.25488, 0.41418, 0.68104, 1.1257, 1.8669", \
            "0.033598, 0.047806, 0.080155, 0.15968, 0.25519, 0.4142, 0.68111, 1.1258, 1.8669", \
            "0.046881, 0.060157, 0.088329, 0.16347, 0.25745, 0.41552, 0.68163, 1.1259, 1.867", \
            "0.067456, 0.082374, 0.10722, 0.17327, 0.26256, 0.41848, 0.6839, 1.1273, 1.8678", \
            "0.097647, 0.11686, 0.14332, 0.19939, 0.27875, 0.4268, 0.68844, 1.1308, 1.8703");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16917, 0.19329, 0.22817, 0.28855, 0.35032, 0.44738, 0.60683, 0.87122, 1.3113", \
            "0.17883, 0.2029, 0.23771, 0.29806, 0.35984, 0.45692, 0.61637, 0.88077, 1.3208", \
            "0.19105, 0.21509, 0.24985, 0.31016, 0.37194, 0.46903, 0.62849, 0.8929, 1.333", \
            "0.21756, 0.2415, 0.27616, 0.33647, 0.39828, 0.49542, 0.65493, 0.91936, 1.3595", \
            "0.26892, 0.29357, 0.32861, 0.38923, 0.45111, 0.54836, 0.70802, 0.97246, 1.4126", \
            "0.341, 0.36777, 0.40473, 0.46774, 0.53187, 0.63051, 0.7904, 1.055, 1.4952", \
            "0.43303, 0.46508, 0.50662, 0.57202, 0.63617, 0.7353, 0.89759, 1.1653, 1.6057", \
            "0.54629, 0.5858, 0.63669, 0.71048, 0.77727, 0.87705, 1.038, 1.3042, 1.7477");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043918, 0.060732, 0.089845, 0.15137, 0.22357, 0.34601, 0.55551, 0.9086, 1.499", \
            "0.043916, 0.060746, 0.089899, 0.1514, 0.22361, 0.34602, 0.55553, 0.90861, 1.499", \
            "0.043915, 0.060759, 0.089936, 0.15144, 0.22365, 0.34607, 0.55555, 0.90862, 1.4991", \
            "0.043921, 0.060857, 0.090057, 0.15157, 0.22375, 0.34613, 0.55556, 0.90867, 1.4991", \
            "0.047949, 0.063986, 0.092068, 0.15256, 0.22424, 0.34633, 0.55577, 0.90869, 1.4991", \
            "0.059216, 0.073889, 0.10071, 0.16106, 0.23178, 0.35153, 0.55814, 0.90942, 1.4993", \
            "0.079213, 0.093864, 0.11711, 0.17068, 0.23876, 0.35874, 0.56693, 0.91653, 1.5035", \
            "0.10846, 0.1258, 0.14913, 0.19545, 0.25599, 0.3682, 0.57103, 0.92196, 1.5115");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003305, 0.003465, 0.003608, 0.003691, 0.003714, 0.003724, 0.003728, 0.003731, 0.003733", \
            "0.003186, 0.003324, 0.003457, 0.003558, 0.003592, 0.003609, 0.003616, 0.003618, 0.003621", \
            "0.003087, 0.003205, 0.003329, 0.003442, 0.00349, 0.003519, 0.003533, 0.00354, 0.003545", \
            "0.002985, 0.003079, 0.00319, 0.003308, 0.00337, 0.003414, 0.003443, 0.003459, 0.003468", \
            "0.002968, 0.003033, 0.003123, 0.003233, 0.003301, 0.003359, 0.003406, 0.003435, 0.003453", \
            "0.003164, 0.003192, 0.003252, 0.003344, 0.003409, 0.003472, 0.00353, 0.003576, 0.003608", \
            "0.003792, 0.003767, 0.003786, 0.003845, 0.003899, 0.003959, 0.004019, 0.004073, 0.004121", \
            "0.005306, 0.00519, 0.005146, 0.005155, 0.005185, 0.00523, 0.005284, 0.00534, 0.005393");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007105, 0.007194, 0.007332, 0.00747, 0.007531, 0.007572, 0.007598, 0.007616, 0.007629", \
            "0.006976, 0.007063, 0.007197, 0.007333, 0.007395, 0.007437, 0.007465, 0.007483, 0.007497", \
            "0.006924, 0.007007, 0.007132, 0.007266, 0.00733, 0.007375, 0.007406, 0.007426, 0.007441", \
            "0.00689, 0.00696, 0.007069, 0.007199, 0.007269, 0.007323, 0.007361, 0.007387, 0.007405", \
            "0.006942, 0.00698, 0.007062, 0.007182, 0.007257, 0.007322, 0.007373, 0.007408, 0.007433", \
            "0.007185, 0.007177, 0.007223, 0.007318, 0.00739, 0.00746, 0.007521, 0.00757, 0.007604", \
            "0.007823, 0.007748, 0.007741, 0.007795, 0.007853, 0.007919, 0.007984, 0.00804, 0.008088", \
            "0.009291, 0.009113, 0.009028, 0.009019, 0.009048, 0.009097, 0.009157, 0.009216, 0.009269");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00280201;
      rise_capacitance : 0.00278342;
      fall_capacitance : 0.00280201;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001224, -0.001323, -0.001356, -0.001384, -0.001406, -0.001425, -0.001439");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00127, 0.001347, 0.001375, 0.0014, 0.001422, 0.00144, 0.001456");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0028208;
      rise_capacitance : 0.00280431;
      fall_capacitance : 0.0028208;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001212, -0.001359, -0.001393, -0.001419, -0.001439, -0.001453, -0.001465");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001437, 0.001447, 0.001455, 0.001465, 0.001474, 0.001484, 0.001493");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00293944;
      rise_capacitance : 0.00293929;
      fall_capacitance : 0.00293944;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003436, -0.0003435, -0.0003435, -0.0003433, -0.0003431, -0.0003426, -0.0003416");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003508, 0.0003508, 0.0003509, 0.000351, 0.0003513, 0.0003518, 0.0003529");
        }
      }
    }
  }
}
