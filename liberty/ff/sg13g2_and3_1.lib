/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_fast_1p32V_m40C.lib */
library (impulse_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
  cell (sg13g2_and3_1) {
    area : 12.7008;
    cell_leakage_power : 231.036;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 304.826;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 256.008;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 255.249;
    }
    leakage_power () {
      when : "!A&B&C&!X";
      value : 210.159;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 254.938;
    }
    leakage_power () {
      when : "A&!B&C&!X";
      value : 208.585;
    }
    leakage_power () {
      when : "A&B&!C&!X";
      value : 208.408;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 150.116;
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
      function : "A&B&C";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.059758, 0.069263, 0.083582, 0.10983, 0.13802, 0.18355, 0.25924, 0.3851, 0.59472", \
            "0.072147, 0.081609, 0.095872, 0.12208, 0.15027, 0.19582, 0.27153, 0.39742, 0.60704", \
            "0.084934, 0.094452, 0.10873, 0.13494, 0.16314, 0.2087, 0.28443, 0.41034, 0.61998", \
            "0.1041, 0.11426, 0.12913, 0.15612, 0.18443, 0.23, 0.30573, 0.43162, 0.64125", \
            "0.13187, 0.14329, 0.15912, 0.18639, 0.21499, 0.26119, 0.33731, 0.46311, 0.67259", \
            "0.17202, 0.18532, 0.20353, 0.23238, 0.26131, 0.30704, 0.38351, 0.50985, 0.71928", \
            "0.23059, 0.24623, 0.26829, 0.30168, 0.33232, 0.37913, 0.45579, 0.58191, 0.79194", \
            "0.31778, 0.33611, 0.36315, 0.40479, 0.44045, 0.49061, 0.57002, 0.69996, 0.9123");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016511, 0.024355, 0.038702, 0.070837, 0.10938, 0.17446, 0.28464, 0.46893, 0.77626", \
            "0.016516, 0.024429, 0.03879, 0.070942, 0.10942, 0.1745, 0.28466, 0.46894, 0.77628", \
            "0.0175, 0.025085, 0.039254, 0.071137, 0.1095, 0.17452, 0.2847, 0.46896, 0.77629", \
            "0.020332, 0.02772, 0.041547, 0.072846, 0.11057, 0.17491, 0.28475, 0.46898, 0.77633", \
            "0.025115, 0.032445, 0.045031, 0.075115, 0.11272, 0.177, 0.28647, 0.46965, 0.77645", \
            "0.032448, 0.040465, 0.052755, 0.079939, 0.11557, 0.17828, 0.28777, 0.47163, 0.77841", \
            "0.043885, 0.053003, 0.066684, 0.091986, 0.12447, 0.18434, 0.29123, 0.47351, 0.77994", \
            "0.062125, 0.072308, 0.088762, 0.11587, 0.14559, 0.20122, 0.30504, 0.48491, 0.7885");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039455, 0.046154, 0.056625, 0.077157, 0.10022, 0.13807, 0.20129, 0.30657, 0.48198", \
            "0.054408, 0.06106, 0.071567, 0.092154, 0.11527, 0.15317, 0.21643, 0.32171, 0.49714", \
            "0.06575, 0.072966, 0.083916, 0.10469, 0.12783, 0.16573, 0.22899, 0.3343, 0.50972", \
            "0.08123, 0.089364, 0.10103, 0.12249, 0.14586, 0.18378, 0.24698, 0.35224, 0.52764", \
            "0.10118, 0.11078, 0.1239, 0.14622, 0.1697, 0.20779, 0.27195, 0.37716, 0.55243", \
            "0.1248, 0.13641, 0.15215, 0.17681, 0.20108, 0.23928, 0.30316, 0.40912, 0.58494", \
            "0.14895, 0.16304, 0.1826, 0.21211, 0.23874, 0.27849, 0.34309, 0.44949, 0.62623", \
            "0.16575, 0.18271, 0.20719, 0.2446, 0.27659, 0.32058, 0.38817, 0.49795, 0.67764");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010012, 0.015877, 0.027349, 0.053678, 0.085016, 0.13731, 0.22512, 0.37155, 0.61562", \
            "0.010521, 0.016219, 0.027643, 0.053795, 0.085048, 0.13733, 0.22514, 0.37156, 0.61563", \
            "0.012452, 0.017915, 0.028794, 0.054319, 0.085222, 0.13736, 0.22515, 0.37159, 0.61564", \
            "0.01553, 0.020903, 0.031253, 0.056106, 0.086572, 0.13798, 0.22542, 0.37161, 0.61564", \
            "0.020435, 0.026063, 0.035675, 0.058855, 0.088342, 0.13938, 0.22641, 0.37245, 0.61582", \
            "0.027994, 0.03435, 0.044025, 0.065107, 0.092736, 0.14202, 0.22808, 0.3743, 0.61726", \
            "0.039646, 0.047061, 0.058077, 0.078261, 0.10339, 0.15007, 0.23354, 0.37767, 0.62033", \
            "0.058007, 0.0666, 0.079976, 0.10213, 0.12574, 0.16868, 0.24923, 0.39144, 0.63145");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007248, 0.007324, 0.007495, 0.0077, 0.007799, 0.007867, 0.00791, 0.007937, 0.007953", \
            "0.007093, 0.007147, 0.007281, 0.007467, 0.007573, 0.007658, 0.007717, 0.007755, 0.00778", \
            "0.007228, 0.007233, 0.007323, 0.007484, 0.007594, 0.007687, 0.007758, 0.007807, 0.007839", \
            "0.007694, 0.007624, 0.00765, 0.007766, 0.00786, 0.007963, 0.008043, 0.008103, 0.008145", \
            "0.008871, 0.008683, 0.008619, 0.008658, 0.008724, 0.008813, 0.008921, 0.008984, 0.009033", \
            "0.01156, 0.01118, 0.01098, 0.0109, 0.01092, 0.01096, 0.01105, 0.01114, 0.01119", \
            "0.01738, 0.01672, 0.01629, 0.01603, 0.01594, 0.01592, 0.01595, 0.01602, 0.01608", \
            "0.02951, 0.02851, 0.02765, 0.02706, 0.02681, 0.02664, 0.02655, 0.02653, 0.02657");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008155, 0.00842, 0.00867, 0.008834, 0.008889, 0.008921, 0.008939, 0.008949, 0.008956", \
            "0.007949, 0.008123, 0.008347, 0.00856, 0.008654, 0.008716, 0.008755, 0.008778, 0.008793", \
            "0.008031, 0.008146, 0.008332, 0.008548, 0.008661, 0.008742, 0.008796, 0.008831, 0.008852", \
            "0.008461, 0.008492, 0.008617, 0.008811, 0.008932, 0.009038, 0.009109, 0.009157, 0.009188", \
            "0.009662, 0.009567, 0.009599, 0.00973, 0.009837, 0.009945, 0.01006, 0.01012, 0.01017", \
            "0.01247, 0.01216, 0.01205, 0.01207, 0.01214, 0.01222, 0.01233, 0.01243, 0.0125", \
            "0.01848, 0.01786, 0.01748, 0.01731, 0.0173, 0.01733, 0.0174, 0.01749, 0.01762", \
            "0.03081, 0.02984, 0.02899, 0.02846, 0.02827, 0.02817, 0.02814, 0.02817, 0.02825");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.067621, 0.077127, 0.091451, 0.11771, 0.1459, 0.19143, 0.26711, 0.39297, 0.60259", \
            "0.079169, 0.088656, 0.10296, 0.12917, 0.15736, 0.20291, 0.2786, 0.40448, 0.6141", \
            "0.090257, 0.099769, 0.11407, 0.14028, 0.16849, 0.21404, 0.28975, 0.41564, 0.62527", \
            "0.1073, 0.11755, 0.13257, 0.15956, 0.18782, 0.23343, 0.30918, 0.43503, 0.64467", \
            "0.1324, 0.14385, 0.16004, 0.1878, 0.21651, 0.26269, 0.3386, 0.46436, 0.67394", \
            "0.16937, 0.18274, 0.20138, 0.23122, 0.26069, 0.30666, 0.38303, 0.50897, 0.71825", \
            "0.22418, 0.23995, 0.2624, 0.29697, 0.32865, 0.37627, 0.45325, 0.57959, 0.78966", \
            "0.30381, 0.32231, 0.34961, 0.39214, 0.42903, 0.48066, 0.56111, 0.69156, 0.90404");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016509, 0.024359, 0.038697, 0.070842, 0.10938, 0.17446, 0.28464, 0.46893, 0.77626", \
            "0.016502, 0.024378, 0.038765, 0.070892, 0.10941, 0.17449, 0.28465, 0.46894, 0.77628", \
            "0.017129, 0.024812, 0.039028, 0.071036, 0.10951, 0.17455, 0.28467, 0.46898, 0.7763", \
            "0.019423, 0.027206, 0.041205, 0.072559, 0.11035, 0.17492, 0.28477, 0.469, 0.77633", \
            "0.0236, 0.031506, 0.044906, 0.075059, 0.11253, 0.17668, 0.28608, 0.46957, 0.77643", \
            "0.030502, 0.039116, 0.05239, 0.080611, 0.11613, 0.17838, 0.28731, 0.47119, 0.77796", \
            "0.040931, 0.050745, 0.065557, 0.092644, 0.12571, 0.18546, 0.2915, 0.47371, 0.77957", \
            "0.056958, 0.068043, 0.085649, 0.11484, 0.14619, 0.20289, 0.30628, 0.48498, 0.7874");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043445, 0.050306, 0.060979, 0.081736, 0.10492, 0.14287, 0.20618, 0.31152, 0.48698", \
            "0.05874, 0.065532, 0.076211, 0.09699, 0.12022, 0.15821, 0.22154, 0.3269, 0.50238", \
            "0.071661, 0.078833, 0.089749, 0.11063, 0.13388, 0.1719, 0.23524, 0.34061, 0.5161", \
            "0.089705, 0.097725, 0.10934, 0.13081, 0.15424, 0.19224, 0.25555, 0.36088, 0.53636", \
            "0.11345, 0.12286, 0.13577, 0.15804, 0.1815, 0.21981, 0.28392, 0.38926, 0.5646", \
            "0.14271, 0.15403, 0.16926, 0.19345, 0.21764, 0.25579, 0.31975, 0.42633, 0.60223", \
            "0.17606, 0.18974, 0.20844, 0.23665, 0.26258, 0.30194, 0.3662, 0.47264, 0.64934", \
            "0.20912, 0.22561, 0.24882, 0.28384, 0.31399, 0.35636, 0.42282, 0.53156, 0.71069");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010507, 0.016386, 0.027823, 0.054071, 0.085342, 0.13757, 0.22533, 0.37172, 0.61577", \
            "0.010724, 0.016593, 0.028005, 0.054135, 0.085391, 0.13759, 0.22534, 0.37174, 0.61578", \
            "0.012271, 0.017795, 0.028788, 0.054429, 0.085501, 0.13767, 0.22537, 0.37176, 0.61579", \
            "0.01519, 0.02058, 0.031015, 0.055962, 0.086397, 0.13816, 0.22552, 0.37187, 0.61584", \
            "0.019861, 0.025379, 0.0351, 0.058582, 0.088213, 0.13965, 0.22699, 0.37261, 0.61616", \
            "0.026829, 0.032936, 0.04244, 0.063939, 0.091863, 0.14142, 0.22843, 0.37446, 0.61759", \
            "0.037247, 0.044292, 0.054748, 0.074775, 0.10059, 0.14777, 0.2324, 0.37688, 0.62076", \
            "0.053329, 0.061514, 0.073935, 0.09495, 0.11862, 0.16251, 0.24389, 0.38694, 0.62743");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007431, 0.007508, 0.007682, 0.007893, 0.007993, 0.00806, 0.008101, 0.008126, 0.00814", \
            "0.007229, 0.007294, 0.007444, 0.007641, 0.007746, 0.007825, 0.007876, 0.007908, 0.007928", \
            "0.007219, 0.007246, 0.007363, 0.007546, 0.007653, 0.00774, 0.007801, 0.007842, 0.007867", \
            "0.007398, 0.007362, 0.007422, 0.007568, 0.007672, 0.007777, 0.00785, 0.007901, 0.007935", \
            "0.008186, 0.008044, 0.008014, 0.008084, 0.008167, 0.008266, 0.008373, 0.008431, 0.008473", \
            "0.01052, 0.01021, 0.01005, 0.009999, 0.01003, 0.01009, 0.01018, 0.01026, 0.01031", \
            "0.01597, 0.01541, 0.01504, 0.01482, 0.01476, 0.01475, 0.01479, 0.01487, 0.01494", \
            "0.02746, 0.02657, 0.02584, 0.02533, 0.02511, 0.02498, 0.02491, 0.02492, 0.02497");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01078, 0.01102, 0.01127, 0.01146, 0.01154, 0.01159, 0.01163, 0.01166, 0.01169", \
            "0.01059, 0.01076, 0.01097, 0.0112, 0.0113, 0.01138, 0.01144, 0.01149, 0.01152", \
            "0.01066, 0.01077, 0.01095, 0.01117, 0.01129, 0.01139, 0.01147, 0.01152, 0.01156", \
            "0.01107, 0.0111, 0.01122, 0.01142, 0.01155, 0.01166, 0.01175, 0.01182, 0.01187", \
            "0.01225, 0.01215, 0.01218, 0.01231, 0.01242, 0.01254, 0.01268, 0.01276, 0.01282", \
            "0.01499, 0.01471, 0.01459, 0.01461, 0.01468, 0.01478, 0.0149, 0.01504, 0.01512", \
            "0.02084, 0.02028, 0.01993, 0.01977, 0.01975, 0.01979, 0.01987, 0.01998, 0.02009", \
            "0.0328, 0.03189, 0.03114, 0.03065, 0.03047, 0.03038, 0.03036, 0.0304, 0.03048");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.070964, 0.080473, 0.0948, 0.12106, 0.14925, 0.19478, 0.27046, 0.39632, 0.60593", \
            "0.082064, 0.091566, 0.10588, 0.13212, 0.16031, 0.20583, 0.28153, 0.4074, 0.61701", \
            "0.091793, 0.10129, 0.11561, 0.14183, 0.17005, 0.21557, 0.29127, 0.41715, 0.62677", \
            "0.10656, 0.11665, 0.13156, 0.15841, 0.18665, 0.23224, 0.30798, 0.43383, 0.64345", \
            "0.12783, 0.13894, 0.15497, 0.18279, 0.21154, 0.25751, 0.33324, 0.45911, 0.66864", \
            "0.15737, 0.17038, 0.18882, 0.21895, 0.24874, 0.2949, 0.37106, 0.49701, 0.70639", \
            "0.20039, 0.21595, 0.23829, 0.27336, 0.3058, 0.35424, 0.4317, 0.55852, 0.76772", \
            "0.26158, 0.27998, 0.30726, 0.35028, 0.38814, 0.4413, 0.52321, 0.65503, 0.86857");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.01651, 0.02436, 0.038687, 0.070837, 0.10938, 0.17446, 0.28464, 0.46893, 0.77626", \
            "0.016506, 0.024397, 0.038767, 0.070905, 0.10941, 0.17449, 0.28465, 0.46895, 0.77628", \
            "0.016842, 0.024607, 0.03896, 0.070955, 0.10954, 0.17455, 0.28468, 0.46898, 0.77629", \
            "0.018528, 0.026425, 0.040593, 0.072094, 0.11011, 0.17481, 0.28475, 0.46899, 0.77633", \
            "0.021783, 0.029915, 0.043875, 0.074647, 0.11202, 0.17603, 0.28544, 0.46925, 0.77638", \
            "0.02824, 0.037066, 0.051111, 0.080316, 0.11619, 0.17836, 0.28692, 0.471, 0.77723", \
            "0.038494, 0.048583, 0.064054, 0.092708, 0.12667, 0.18682, 0.29246, 0.47372, 0.77996", \
            "0.053786, 0.065295, 0.083561, 0.11452, 0.14747, 0.20528, 0.30875, 0.48817, 0.78979");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045997, 0.053084, 0.064039, 0.085142, 0.10854, 0.14669, 0.21016, 0.31563, 0.49119", \
            "0.061553, 0.068552, 0.07948, 0.10057, 0.124, 0.16218, 0.22567, 0.33116, 0.50673", \
            "0.075572, 0.082809, 0.093816, 0.11492, 0.13839, 0.17655, 0.24007, 0.34557, 0.52115", \
            "0.095629, 0.10366, 0.11534, 0.13698, 0.16046, 0.19871, 0.26215, 0.36767, 0.54324", \
            "0.12251, 0.13188, 0.14477, 0.16713, 0.19073, 0.22929, 0.29341, 0.39884, 0.5744", \
            "0.15678, 0.16799, 0.18305, 0.20714, 0.23138, 0.2697, 0.33398, 0.44037, 0.61629", \
            "0.19878, 0.21224, 0.23052, 0.25821, 0.28393, 0.32328, 0.38755, 0.4943, 0.67199", \
            "0.24818, 0.26433, 0.28687, 0.32072, 0.35011, 0.39201, 0.45833, 0.56699, 0.74588");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011122, 0.017039, 0.028505, 0.054749, 0.085978, 0.13812, 0.22579, 0.37208, 0.61605", \
            "0.011149, 0.017105, 0.028623, 0.054836, 0.086004, 0.13815, 0.22581, 0.37209, 0.61606", \
            "0.012383, 0.017958, 0.029064, 0.054955, 0.086103, 0.13821, 0.22584, 0.37211, 0.61608", \
            "0.015191, 0.020621, 0.031206, 0.056279, 0.086825, 0.13865, 0.22591, 0.37215, 0.61613", \
            "0.019691, 0.025198, 0.035022, 0.058703, 0.088477, 0.13984, 0.2271, 0.37298, 0.61628", \
            "0.026364, 0.0324, 0.041887, 0.063668, 0.091991, 0.14195, 0.22824, 0.37401, 0.61805", \
            "0.036088, 0.042991, 0.053193, 0.073433, 0.099586, 0.14736, 0.23235, 0.37719, 0.62056", \
            "0.050721, 0.058725, 0.0707, 0.09141, 0.11528, 0.16024, 0.2429, 0.38585, 0.62806");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007431, 0.007508, 0.007683, 0.007897, 0.007999, 0.008067, 0.008107, 0.008129, 0.008143", \
            "0.007225, 0.007296, 0.007456, 0.007658, 0.007761, 0.007836, 0.007883, 0.007912, 0.007929", \
            "0.007177, 0.007223, 0.007361, 0.007555, 0.007661, 0.007742, 0.007797, 0.007832, 0.007853", \
            "0.007238, 0.007237, 0.007333, 0.007505, 0.00761, 0.007709, 0.007772, 0.007815, 0.007842", \
            "0.007754, 0.007665, 0.007683, 0.007797, 0.007896, 0.008003, 0.008109, 0.008159, 0.008192", \
            "0.009774, 0.009525, 0.009413, 0.009411, 0.009464, 0.009538, 0.009648, 0.009729, 0.009766", \
            "0.01525, 0.01476, 0.01444, 0.01426, 0.01422, 0.01424, 0.01429, 0.01437, 0.01447", \
            "0.02717, 0.02636, 0.02571, 0.02525, 0.02506, 0.02495, 0.0249, 0.02493, 0.02499");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01254, 0.01275, 0.013, 0.01322, 0.01332, 0.0134, 0.01346, 0.01352, 0.01357", \
            "0.0124, 0.01256, 0.01278, 0.01301, 0.01313, 0.01323, 0.01331, 0.01338, 0.01344", \
            "0.01249, 0.01259, 0.01277, 0.013, 0.01313, 0.01325, 0.01334, 0.01342, 0.01349", \
            "0.0129, 0.01292, 0.01304, 0.01324, 0.01338, 0.01351, 0.01362, 0.01371, 0.01379", \
            "0.01407, 0.01398, 0.014, 0.01414, 0.01426, 0.0144, 0.01454, 0.01464, 0.01473", \
            "0.01685, 0.01657, 0.01647, 0.01649, 0.01657, 0.01667, 0.01681, 0.01697, 0.01708", \
            "0.02283, 0.0223, 0.02198, 0.02182, 0.02181, 0.02186, 0.02196, 0.02208, 0.02222", \
            "0.03515, 0.03429, 0.0336, 0.03315, 0.03299, 0.03291, 0.03291, 0.03298, 0.0331");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316582;
      rise_capacitance : 0.00316568;
      fall_capacitance : 0.00316582;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002165, -0.002165, -0.002165, -0.002164, -0.002164, -0.002163, -0.002162");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002866, 0.002866, 0.002866, 0.002866, 0.002867, 0.002867, 0.002868");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311943;
      rise_capacitance : 0.00311943;
      fall_capacitance : 0.00305945;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.002219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002224");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311323;
      rise_capacitance : 0.00311323;
      fall_capacitance : 0.00304647;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.002219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002224");
        }
      }
    }
  }
}
