/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to 1 ps */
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
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 2595.03;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 2273.3;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 2358.87;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 3137.85;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 2308.7;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 2991.8;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 2893.58;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 2142.03;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 2258.44;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 2854.69;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 2177.42;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 2754.1;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 2989.59;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.27879, 0.29541, 0.32299, 0.38179, 0.44944, 0.56085, 0.74716, 1.0576, 1.575", \
            "0.29609, 0.31271, 0.34028, 0.39908, 0.46673, 0.57813, 0.76445, 1.0749, 1.5923", \
            "0.31384, 0.33046, 0.35805, 0.41685, 0.48447, 0.59588, 0.78219, 1.0926, 1.61", \
            "0.3473, 0.36393, 0.39151, 0.45031, 0.51796, 0.62937, 0.81567, 1.1261, 1.6435", \
            "0.40179, 0.41842, 0.446, 0.50481, 0.57247, 0.68413, 0.87126, 1.1817, 1.6991", \
            "0.48203, 0.49866, 0.52625, 0.58508, 0.65277, 0.76434, 0.95131, 1.2623, 1.7799", \
            "0.59588, 0.61256, 0.64017, 0.69895, 0.76665, 0.87831, 1.0652, 1.3767, 1.8933", \
            "0.75386, 0.77066, 0.79828, 0.85714, 0.92473, 1.0364, 1.2233, 1.5342, 2.0528");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029566, 0.044072, 0.07775, 0.15877, 0.25459, 0.41355, 0.68013, 1.1248, 1.8659", \
            "0.029565, 0.044065, 0.077791, 0.15879, 0.25462, 0.41356, 0.68014, 1.1248, 1.8659", \
            "0.029577, 0.044083, 0.077784, 0.15883, 0.25462, 0.41358, 0.68017, 1.1248, 1.8659", \
            "0.029579, 0.04408, 0.077788, 0.1588, 0.25469, 0.41359, 0.68019, 1.1248, 1.866", \
            "0.029598, 0.044083, 0.077774, 0.15884, 0.25465, 0.41368, 0.68035, 1.1248, 1.866", \
            "0.029641, 0.044117, 0.077814, 0.15882, 0.25464, 0.41369, 0.68038, 1.1251, 1.8661", \
            "0.029752, 0.044207, 0.077828, 0.15884, 0.25467, 0.41359, 0.68028, 1.1251, 1.8666", \
            "0.03044, 0.044656, 0.078035, 0.15888, 0.25467, 0.41367, 0.68031, 1.1251, 1.8661");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.25116, 0.26635, 0.29107, 0.34168, 0.39925, 0.49396, 0.65231, 0.91614, 1.3558", \
            "0.26845, 0.28364, 0.30836, 0.35897, 0.41654, 0.51125, 0.6696, 0.93343, 1.3731", \
            "0.28627, 0.30146, 0.32619, 0.37682, 0.43439, 0.5291, 0.68746, 0.95127, 1.3909", \
            "0.32, 0.3352, 0.35992, 0.41054, 0.46815, 0.563, 0.72135, 0.98516, 1.4248", \
            "0.37376, 0.38895, 0.41368, 0.46429, 0.52196, 0.617, 0.77707, 1.0409, 1.4806", \
            "0.4506, 0.4658, 0.49052, 0.54115, 0.59875, 0.69357, 0.85361, 1.1201, 1.5595", \
            "0.55412, 0.5693, 0.59403, 0.64464, 0.7023, 0.79709, 0.95697, 1.2216, 1.6644", \
            "0.68749, 0.70269, 0.72744, 0.77801, 0.83562, 0.93046, 1.0901, 1.356, 1.7955");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024344, 0.037426, 0.06481, 0.12892, 0.20502, 0.33163, 0.54413, 0.89854, 1.4893", \
            "0.024343, 0.037447, 0.064851, 0.12896, 0.20503, 0.33164, 0.54414, 0.89855, 1.4893", \
            "0.02434, 0.037434, 0.064831, 0.12896, 0.20507, 0.33165, 0.54415, 0.89857, 1.4893", \
            "0.024334, 0.037435, 0.064832, 0.129, 0.20513, 0.33174, 0.54416, 0.8986, 1.4893", \
            "0.024336, 0.037435, 0.064825, 0.12895, 0.20507, 0.33167, 0.5444, 0.89867, 1.4893", \
            "0.024338, 0.037433, 0.064837, 0.12899, 0.20511, 0.33168, 0.54443, 0.89882, 1.4895", \
            "0.024357, 0.037452, 0.064833, 0.12896, 0.20508, 0.33168, 0.54439, 0.89888, 1.4899", \
            "0.024325, 0.037436, 0.064826, 0.12897, 0.20509, 0.33169, 0.54437, 0.89902, 1.49");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007089, 0.007183, 0.0073, 0.007424, 0.007487, 0.007535, 0.007569, 0.007599, 0.007627", \
            "0.007085, 0.007179, 0.007296, 0.007421, 0.007485, 0.007531, 0.007567, 0.007596, 0.007624", \
            "0.007072, 0.007166, 0.007284, 0.007411, 0.007474, 0.007522, 0.007557, 0.007586, 0.007615", \
            "0.00705, 0.007144, 0.007261, 0.007387, 0.007454, 0.007501, 0.007537, 0.007565, 0.007594", \
            "0.00702, 0.007114, 0.00723, 0.007355, 0.007422, 0.007471, 0.007568, 0.007597, 0.007626", \
            "0.006991, 0.007083, 0.0072, 0.007323, 0.007387, 0.00744, 0.007505, 0.007605, 0.007656", \
            "0.006978, 0.007069, 0.007182, 0.007302, 0.007366, 0.007417, 0.007486, 0.007566, 0.007669", \
            "0.00702, 0.007104, 0.007211, 0.007328, 0.007393, 0.007445, 0.007506, 0.007577, 0.00778");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007312, 0.007452, 0.007598, 0.007717, 0.00777, 0.007809, 0.00784, 0.007868, 0.007896", \
            "0.00731, 0.007449, 0.007595, 0.007716, 0.007769, 0.007807, 0.007838, 0.007865, 0.007894", \
            "0.007315, 0.007454, 0.0076, 0.007722, 0.007776, 0.007816, 0.007847, 0.007874, 0.007902", \
            "0.007337, 0.007476, 0.007622, 0.007743, 0.007799, 0.007837, 0.007868, 0.007895, 0.007923", \
            "0.007374, 0.007513, 0.007658, 0.007777, 0.007833, 0.007867, 0.007975, 0.008002, 0.008029", \
            "0.007424, 0.007562, 0.007707, 0.007824, 0.007876, 0.007913, 0.007995, 0.008005, 0.008261", \
            "0.007488, 0.007623, 0.007767, 0.007881, 0.007934, 0.007965, 0.008035, 0.00814, 0.008109", \
            "0.007569, 0.007706, 0.007844, 0.007956, 0.008003, 0.008037, 0.008103, 0.008111, 0.008303");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.38123, 0.39765, 0.42326, 0.47456, 0.53255, 0.6276, 0.78626, 1.0504, 1.4904", \
            "0.39836, 0.41476, 0.44034, 0.49161, 0.5496, 0.64465, 0.8033, 1.0674, 1.5074", \
            "0.41598, 0.43237, 0.45794, 0.50921, 0.56722, 0.66227, 0.82091, 1.0851, 1.5251", \
            "0.45077, 0.46715, 0.4927, 0.54397, 0.60194, 0.69712, 0.85577, 1.1199, 1.5599", \
            "0.50994, 0.52631, 0.55185, 0.6031, 0.66112, 0.75632, 0.91609, 1.1802, 1.6203", \
            "0.62412, 0.6393, 0.66414, 0.71492, 0.77273, 0.86785, 1.0276, 1.2929, 1.7335", \
            "0.80566, 0.82086, 0.84571, 0.89666, 0.95447, 1.0498, 1.2096, 1.4757, 1.9147", \
            "1.0538, 1.069, 1.0939, 1.1448, 1.2029, 1.2979, 1.4578, 1.7238, 2.1626");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028879, 0.041071, 0.067204, 0.13023, 0.20584, 0.33207, 0.54429, 0.89857, 1.4893", \
            "0.028877, 0.041084, 0.067229, 0.13024, 0.20586, 0.33208, 0.5443, 0.89858, 1.4893", \
            "0.028878, 0.04107, 0.067227, 0.13027, 0.20587, 0.3321, 0.54432, 0.8986, 1.4893", \
            "0.028873, 0.041072, 0.067222, 0.13026, 0.20591, 0.33213, 0.54435, 0.89862, 1.4893", \
            "0.028877, 0.041068, 0.067224, 0.13028, 0.20594, 0.33214, 0.54455, 0.89871, 1.4894", \
            "0.028899, 0.041084, 0.067248, 0.13026, 0.2059, 0.33214, 0.54448, 0.89904, 1.4897", \
            "0.028935, 0.041127, 0.067252, 0.13028, 0.20595, 0.33212, 0.54456, 0.89904, 1.4901", \
            "0.029034, 0.041197, 0.067303, 0.13028, 0.20592, 0.33213, 0.54443, 0.89906, 1.4897");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01252, 0.01267, 0.01282, 0.01296, 0.01302, 0.01308, 0.01314, 0.01319, 0.01325", \
            "0.01245, 0.01259, 0.01274, 0.01288, 0.01295, 0.01301, 0.01306, 0.01312, 0.01317", \
            "0.01239, 0.01254, 0.01269, 0.01283, 0.0129, 0.01295, 0.01301, 0.01306, 0.01312", \
            "0.01232, 0.01247, 0.01262, 0.01275, 0.01282, 0.01288, 0.01294, 0.01299, 0.01305", \
            "0.01225, 0.01239, 0.01254, 0.01268, 0.01274, 0.0128, 0.01289, 0.01294, 0.013", \
            "0.01228, 0.01242, 0.01256, 0.01269, 0.01276, 0.01281, 0.01291, 0.01299, 0.01312", \
            "0.0126, 0.01273, 0.01287, 0.013, 0.01306, 0.01312, 0.01319, 0.01326, 0.0133", \
            "0.01351, 0.01363, 0.01377, 0.01389, 0.01395, 0.014, 0.01408, 0.01414, 0.01423");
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
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.19375, 0.21828, 0.25573, 0.32214, 0.39149, 0.50346, 0.6901, 1.0008, 1.5184", \
            "0.21104, 0.23557, 0.27301, 0.33943, 0.40878, 0.52075, 0.70739, 1.0181, 1.5357", \
            "0.22887, 0.25339, 0.29084, 0.35727, 0.4266, 0.53857, 0.72521, 1.0359, 1.5535", \
            "0.26261, 0.28713, 0.32458, 0.39098, 0.46031, 0.57233, 0.75895, 1.0696, 1.5873", \
            "0.31636, 0.34089, 0.37833, 0.44472, 0.51411, 0.6263, 0.81417, 1.1249, 1.6424", \
            "0.39318, 0.41773, 0.45517, 0.52156, 0.59089, 0.70296, 0.89075, 1.2031, 1.721", \
            "0.4967, 0.52121, 0.55867, 0.62507, 0.69444, 0.80651, 0.99405, 1.3055, 1.8257", \
            "0.63024, 0.65462, 0.69198, 0.75827, 0.82766, 0.93974, 1.1271, 1.4385, 1.9542");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.039117, 0.060371, 0.096427, 0.17138, 0.26213, 0.41735, 0.68275, 1.1272, 1.8684", \
            "0.039116, 0.060378, 0.096434, 0.1714, 0.26216, 0.41737, 0.68276, 1.1273, 1.8684", \
            "0.0391, 0.060358, 0.096431, 0.17147, 0.26217, 0.41738, 0.68278, 1.1273, 1.8684", \
            "0.039079, 0.060346, 0.096412, 0.17144, 0.2622, 0.41741, 0.68282, 1.1273, 1.8684", \
            "0.039067, 0.060338, 0.096405, 0.17145, 0.26223, 0.41741, 0.68292, 1.1273, 1.8684", \
            "0.039102, 0.060378, 0.096463, 0.17144, 0.26222, 0.41744, 0.68286, 1.1276, 1.8687", \
            "0.039066, 0.060397, 0.096518, 0.17153, 0.26229, 0.41744, 0.68278, 1.1274, 1.869", \
            "0.038917, 0.06019, 0.096333, 0.17148, 0.26233, 0.41745, 0.68292, 1.1275, 1.869");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.21248, 0.24247, 0.28576, 0.3542, 0.41837, 0.51618, 0.67551, 0.93961, 1.3794", \
            "0.22978, 0.25976, 0.30304, 0.37148, 0.43567, 0.53347, 0.6928, 0.95691, 1.3967", \
            "0.24751, 0.2775, 0.32079, 0.38925, 0.4534, 0.55122, 0.71054, 0.97465, 1.4145", \
            "0.28095, 0.31095, 0.35424, 0.42271, 0.48688, 0.58471, 0.74405, 1.0082, 1.448", \
            "0.33548, 0.36541, 0.40865, 0.47717, 0.54142, 0.63944, 0.79951, 1.0636, 1.5035", \
            "0.41568, 0.44554, 0.48877, 0.55737, 0.62171, 0.71974, 0.87971, 1.1449, 1.5854", \
            "0.5293, 0.55922, 0.60246, 0.67112, 0.73552, 0.83362, 0.99367, 1.2587, 1.6995", \
            "0.68509, 0.71627, 0.7603, 0.8295, 0.89398, 0.99223, 1.1523, 1.4172, 1.8583");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049687, 0.071932, 0.10456, 0.16207, 0.22897, 0.34615, 0.55256, 0.90443, 1.4946", \
            "0.049703, 0.071951, 0.10459, 0.1621, 0.229, 0.34618, 0.55257, 0.90444, 1.4946", \
            "0.049738, 0.071984, 0.10462, 0.16214, 0.22904, 0.3462, 0.5526, 0.90445, 1.4946", \
            "0.04978, 0.072043, 0.10467, 0.16218, 0.2291, 0.34626, 0.55261, 0.90447, 1.4947", \
            "0.049813, 0.072106, 0.10476, 0.16223, 0.22917, 0.34625, 0.55285, 0.90453, 1.4947", \
            "0.050112, 0.072415, 0.10505, 0.16245, 0.22924, 0.34639, 0.55287, 0.90486, 1.495", \
            "0.051324, 0.073298, 0.10565, 0.16276, 0.22941, 0.34638, 0.55277, 0.90486, 1.4953", \
            "0.05673, 0.077576, 0.10851, 0.16421, 0.23019, 0.34673, 0.55296, 0.90468, 1.4951");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007312, 0.007394, 0.007494, 0.00761, 0.007681, 0.007744, 0.007796, 0.007841, 0.007881", \
            "0.00731, 0.007392, 0.007492, 0.007609, 0.007679, 0.007742, 0.007794, 0.007838, 0.007879", \
            "0.007315, 0.007397, 0.007497, 0.007617, 0.007688, 0.007749, 0.007802, 0.007846, 0.007887", \
            "0.007337, 0.007419, 0.00752, 0.007635, 0.00771, 0.007766, 0.007818, 0.007863, 0.007902", \
            "0.007374, 0.007456, 0.007556, 0.007668, 0.007739, 0.007798, 0.007912, 0.007956, 0.007997", \
            "0.007424, 0.007506, 0.007604, 0.00771, 0.007777, 0.007823, 0.007905, 0.008069, 0.008103", \
            "0.007488, 0.007566, 0.00766, 0.007763, 0.007827, 0.007869, 0.007942, 0.008098, 0.008309", \
            "0.007569, 0.007644, 0.007733, 0.007831, 0.007885, 0.007935, 0.007997, 0.00817, 0.008227");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007089, 0.007173, 0.007309, 0.007446, 0.00751, 0.007556, 0.007592, 0.007622, 0.007652", \
            "0.007085, 0.007168, 0.007305, 0.007443, 0.007507, 0.007553, 0.007588, 0.007619, 0.007648", \
            "0.007072, 0.007155, 0.00729, 0.007432, 0.007496, 0.007542, 0.007577, 0.007607, 0.007637", \
            "0.00705, 0.007131, 0.007263, 0.007404, 0.007473, 0.007523, 0.007558, 0.007589, 0.007619", \
            "0.00702, 0.007094, 0.007219, 0.00736, 0.007432, 0.007486, 0.007565, 0.007597, 0.007628", \
            "0.006991, 0.007051, 0.007163, 0.007301, 0.007379, 0.007448, 0.007539, 0.007551, 0.007653", \
            "0.006978, 0.007018, 0.007107, 0.007237, 0.007315, 0.007375, 0.00746, 0.007487, 0.007815", \
            "0.00702, 0.007023, 0.00708, 0.007189, 0.007269, 0.007348, 0.007425, 0.007487, 0.007583");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.30998, 0.34283, 0.38904, 0.46354, 0.53628, 0.65006, 0.83758, 1.1489, 1.6671", \
            "0.32711, 0.35995, 0.40612, 0.4806, 0.55333, 0.66711, 0.85463, 1.166, 1.6841", \
            "0.34473, 0.37756, 0.42372, 0.49818, 0.57095, 0.68473, 0.87224, 1.1836, 1.7018", \
            "0.37952, 0.41233, 0.45847, 0.53294, 0.60567, 0.71957, 0.90706, 1.2184, 1.7366", \
            "0.44395, 0.47149, 0.51762, 0.59206, 0.66482, 0.77875, 0.96701, 1.2784, 1.7966", \
            "0.56758, 0.59157, 0.62778, 0.69273, 0.76201, 0.87437, 1.0619, 1.3733, 1.8916", \
            "0.74863, 0.7729, 0.80929, 0.8744, 0.94361, 1.056, 1.2438, 1.5551, 2.0713", \
            "0.9957, 1.0206, 1.0574, 1.1227, 1.1921, 1.3045, 1.4921, 1.8032, 2.3182");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.057887, 0.081427, 0.11714, 0.18782, 0.27443, 0.42574, 0.68846, 1.1319, 1.8729", \
            "0.057888, 0.081433, 0.11716, 0.18787, 0.27446, 0.42576, 0.68848, 1.132, 1.8729", \
            "0.057887, 0.081433, 0.11716, 0.18788, 0.27454, 0.42579, 0.6885, 1.132, 1.8729", \
            "0.057889, 0.081436, 0.11716, 0.18789, 0.27454, 0.42581, 0.68855, 1.132, 1.8729", \
            "0.057888, 0.081432, 0.11717, 0.18793, 0.27459, 0.4259, 0.68854, 1.1321, 1.8729", \
            "0.057977, 0.081521, 0.11725, 0.18798, 0.27461, 0.42593, 0.68865, 1.1323, 1.8731", \
            "0.058316, 0.081812, 0.11747, 0.18808, 0.27458, 0.42574, 0.68854, 1.1321, 1.8731", \
            "0.059256, 0.082558, 0.11798, 0.18838, 0.27483, 0.42584, 0.68855, 1.1318, 1.8733");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01252, 0.01259, 0.0127, 0.01285, 0.01295, 0.01304, 0.01312, 0.01319, 0.01325", \
            "0.01245, 0.01252, 0.01263, 0.01278, 0.01288, 0.01297, 0.01304, 0.01311, 0.01318", \
            "0.01239, 0.01247, 0.01257, 0.01273, 0.01283, 0.01291, 0.01299, 0.01306, 0.01312", \
            "0.01232, 0.01239, 0.0125, 0.01265, 0.01275, 0.01284, 0.01291, 0.01298, 0.01304", \
            "0.01225, 0.01232, 0.01242, 0.01256, 0.01266, 0.01274, 0.01284, 0.01291, 0.01297", \
            "0.01228, 0.01234, 0.01243, 0.01256, 0.01266, 0.01273, 0.01282, 0.01297, 0.01304", \
            "0.0126, 0.01264, 0.01271, 0.01282, 0.01291, 0.01302, 0.0131, 0.01319, 0.0133", \
            "0.01351, 0.01353, 0.01358, 0.01367, 0.01375, 0.01383, 0.01392, 0.01398, 0.01422");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00355723;
      rise_capacitance : 0.00355698;
      fall_capacitance : 0.00355723;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00597, 0.00567, 0.005594, 0.005643, 0.005959, 0.006833, 0.008885");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009855, 0.009583, 0.009516, 0.009562, 0.009858, 0.01069, 0.01266");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.006166, 0.005868, 0.005795, 0.005848, 0.006171, 0.007055, 0.009121");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009841, 0.009573, 0.009504, 0.009549, 0.009841, 0.01066, 0.01263");
        }
      }
      internal_power () {
        when : "D&!Q | !D&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00597, 0.00567, 0.005594, 0.005643, 0.005959, 0.006833, 0.008885");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01595, 0.01565, 0.01556, 0.01557, 0.01582, 0.01662, 0.01862");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.173, 0.18875, 0.27679, 0.40268, 0.63073, 0.86481");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.22194, 0.22155, 0.27832, 0.3704, 0.52101, 0.66458");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00163083;
      rise_capacitance : 0.00163076;
      fall_capacitance : 0.00163083;
      internal_power () {
        when : "!CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00657, 0.006506, 0.006483, 0.00648, 0.006566, 0.006868, 0.007644");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.008247, 0.008162, 0.00812, 0.008099, 0.008186, 0.008505, 0.009307");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0004157, 0.0003077, 0.0002967, 0.0003298, 0.0004554, 0.0007771, 0.001514");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002324, 0.002198, 0.002187, 0.002219, 0.002338, 0.002644, 0.003354");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.20708, 0.17067, 0.13563, 0.10338, 0.047379, -0.013147", \
            "0.23933, 0.20293, 0.16802, 0.13541, 0.078869, 0.018658", \
            "0.29994, 0.26348, 0.22813, 0.19433, 0.13624, 0.075309", \
            "0.39883, 0.36292, 0.32463, 0.28683, 0.22385, 0.16013", \
            "0.60254, 0.56419, 0.51906, 0.47174, 0.39586, 0.32325", \
            "0.82925, 0.7884, 0.73689, 0.68075, 0.58976, 0.50558");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.19537, 0.15615, 0.096012, 0.026529, -0.090504, -0.20948", \
            "0.23177, 0.1926, 0.13261, 0.06311, -0.054319, -0.17366", \
            "0.29911, 0.25979, 0.20035, 0.13085, 0.011818, -0.10826", \
            "0.40595, 0.36753, 0.30846, 0.23896, 0.11821, -0.0041107", \
            "0.62783, 0.58927, 0.53202, 0.46389, 0.34334, 0.21909", \
            "0.87726, 0.837, 0.77807, 0.71127, 0.59498, 0.47334");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.06425, -0.044142, -0.025695, -0.0064205, 0.032063, 0.078212", \
            "-0.096, -0.076484, -0.057487, -0.038041, 0.00025118, 0.046926", \
            "-0.14702, -0.12962, -0.11323, -0.094062, -0.05519, -0.008389", \
            "-0.20568, -0.19228, -0.18642, -0.17126, -0.13469, -0.088591", \
            "-0.30291, -0.2918, -0.30157, -0.30958, -0.27935, -0.2343", \
            "-0.39197, -0.38527, -0.40275, -0.44284, -0.43286, -0.39156");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.028478, 0.0016432, 0.046929, 0.10151, 0.19465, 0.2929", \
            "-0.065396, -0.03427, 0.010661, 0.064935, 0.15857, 0.2567", \
            "-0.12838, -0.098085, -0.053057, 0.0012918, 0.094792, 0.19351", \
            "-0.20504, -0.18067, -0.14097, -0.089508, 0.0014603, 0.099314", \
            "-0.31952, -0.31119, -0.2951, -0.25774, -0.17924, -0.087453", \
            "-0.42663, -0.42921, -0.44317, -0.4308, -0.37756, -0.29966");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369322;
      rise_capacitance : 0.00369322;
      fall_capacitance : 0.00355904;
      internal_power () {
        when : "(!CLK&!D | Q) | (CLK&!D&!Q)";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001896, -0.001896, -0.001895, -0.001894, -0.001893, -0.001889, -0.001882");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002083, 0.002005, 0.001993, 0.001985, 0.00198, 0.001979, 0.001981");
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.005578, 0.005446, 0.005391, 0.005347, 0.005367, 0.005588, 0.006362");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0109, 0.01068, 0.01059, 0.01053, 0.01054, 0.01083, 0.01177");
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0008186, -0.000895, -0.0009177, -0.0009294, -0.0009042, -0.0007516, -0.0002235");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004575, 0.004415, 0.00439, 0.004402, 0.004497, 0.004765, 0.005403");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.22185, 0.18531, 0.15024, 0.11799, 0.062682, 0.001773", \
            "0.2552, 0.21862, 0.18374, 0.15133, 0.095091, 0.035086", \
            "0.31273, 0.27612, 0.24095, 0.20779, 0.15076, 0.090428", \
            "0.40818, 0.37148, 0.33453, 0.2989, 0.23963, 0.17785", \
            "0.61411, 0.57638, 0.53389, 0.49136, 0.42302, 0.35571", \
            "0.86426, 0.82537, 0.77788, 0.7281, 0.64875, 0.57304");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.17243, -0.14373, -0.11694, -0.089518, -0.040989, 0.010849", \
            "-0.20507, -0.17653, -0.15009, -0.12185, -0.073483, -0.021476", \
            "-0.26252, -0.23413, -0.20696, -0.1779, -0.12872, -0.076873", \
            "-0.35596, -0.3274, -0.29768, -0.26714, -0.21648, -0.16382", \
            "-0.54636, -0.51632, -0.48285, -0.4483, -0.3927, -0.33882", \
            "-0.76942, -0.73953, -0.7035, -0.66615, -0.6068, -0.54892");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.15314, 0.18539, 0.29117, 0.42478, 0.65842, 0.89908");
        }
      }
    }
  }
}
