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
  cell (sg13g2_dlhr_1) {
    area : 32.6592;
    cell_leakage_power : 2346.47;
    leakage_power () {
      when : "!D&!GATE&!RESET_B&!Q&Q_N";
      value : 2031.71;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&!Q&Q_N";
      value : 2120.65;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&Q&!Q_N";
      value : 2386.22;
    }
    leakage_power () {
      when : "!D&GATE&!RESET_B&!Q&Q_N";
      value : 2234.71;
    }
    leakage_power () {
      when : "!D&GATE&RESET_B&!Q&Q_N";
      value : 2323.65;
    }
    leakage_power () {
      when : "D&!GATE&!RESET_B&!Q&Q_N";
      value : 2504.59;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&!Q&Q_N";
      value : 2593.53;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&Q&!Q_N";
      value : 2575.42;
    }
    leakage_power () {
      when : "D&GATE&!RESET_B&!Q&Q_N";
      value : 2089.58;
    }
    leakage_power () {
      when : "D&GATE&RESET_B&Q&!Q_N";
      value : 2604.69;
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
          values ("0.30773, 0.33048, 0.36511, 0.42877, 0.4976, 0.60946, 0.79607, 1.1068, 1.6244", \
            "0.32485, 0.34761, 0.38225, 0.44587, 0.5147, 0.62656, 0.81317, 1.1239, 1.6415", \
            "0.34235, 0.36511, 0.39975, 0.46336, 0.53221, 0.64406, 0.83068, 1.1414, 1.659", \
            "0.37266, 0.39542, 0.43007, 0.49372, 0.56254, 0.67472, 0.86133, 1.172, 1.6896", \
            "0.41838, 0.44114, 0.47579, 0.53953, 0.60828, 0.72014, 0.90778, 1.2184, 1.736", \
            "0.48364, 0.50641, 0.54105, 0.60478, 0.67374, 0.78552, 0.97312, 1.2858, 1.8026", \
            "0.57476, 0.59753, 0.63217, 0.69589, 0.76483, 0.8766, 1.0641, 1.3755, 1.8953", \
            "0.7011, 0.7239, 0.75856, 0.82227, 0.89119, 1.0033, 1.1903, 1.5017, 2.022");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037605, 0.056281, 0.09052, 0.16714, 0.25977, 0.41663, 0.68254, 1.1271, 1.8683", \
            "0.03761, 0.056298, 0.090562, 0.16717, 0.2598, 0.41665, 0.68255, 1.1271, 1.8683", \
            "0.037611, 0.056285, 0.090558, 0.16718, 0.25981, 0.41666, 0.68258, 1.1271, 1.8683", \
            "0.037613, 0.056283, 0.090564, 0.16719, 0.2599, 0.41669, 0.68257, 1.1272, 1.8683", \
            "0.037615, 0.056288, 0.090565, 0.16722, 0.2599, 0.41675, 0.68272, 1.1272, 1.8684", \
            "0.037623, 0.0563, 0.090552, 0.16721, 0.25981, 0.4167, 0.68277, 1.1274, 1.8684", \
            "0.03766, 0.056342, 0.090579, 0.16723, 0.25984, 0.41667, 0.68272, 1.1275, 1.869", \
            "0.037813, 0.056463, 0.090681, 0.16727, 0.2599, 0.41674, 0.68262, 1.1274, 1.8689");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26125, 0.2798, 0.3086, 0.36193, 0.42005, 0.51492, 0.67339, 0.93733, 1.3771", \
            "0.27806, 0.29661, 0.32542, 0.37873, 0.43685, 0.53172, 0.69019, 0.95413, 1.3939", \
            "0.29518, 0.31373, 0.34255, 0.39585, 0.45398, 0.54885, 0.70732, 0.97126, 1.411", \
            "0.3249, 0.34346, 0.37227, 0.4256, 0.48371, 0.57894, 0.73741, 1.0013, 1.4411", \
            "0.36867, 0.38723, 0.41604, 0.46945, 0.52751, 0.62243, 0.78168, 1.0456, 1.4854", \
            "0.42818, 0.44674, 0.47555, 0.52897, 0.58722, 0.68195, 0.84176, 1.1079, 1.5482", \
            "0.50602, 0.52459, 0.5534, 0.60681, 0.66506, 0.75987, 0.91937, 1.1849, 1.6268", \
            "0.60405, 0.62265, 0.65149, 0.70492, 0.76315, 0.85825, 1.0173, 1.2828, 1.7248");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028044, 0.043312, 0.071209, 0.13264, 0.20663, 0.33203, 0.54418, 0.89858, 1.4893", \
            "0.028045, 0.043328, 0.071241, 0.13269, 0.20665, 0.33204, 0.54419, 0.89859, 1.4893", \
            "0.028046, 0.043324, 0.071253, 0.1327, 0.20667, 0.33206, 0.5442, 0.8986, 1.4893", \
            "0.028047, 0.043333, 0.071251, 0.13272, 0.20671, 0.33208, 0.54425, 0.8986, 1.4894", \
            "0.028058, 0.043338, 0.071253, 0.13272, 0.20674, 0.33211, 0.54438, 0.89874, 1.4894", \
            "0.02808, 0.043357, 0.071273, 0.1327, 0.20671, 0.33219, 0.54438, 0.89877, 1.4896", \
            "0.028133, 0.043407, 0.07129, 0.13273, 0.20675, 0.33209, 0.54442, 0.8987, 1.49", \
            "0.028311, 0.043555, 0.071407, 0.13276, 0.20678, 0.33222, 0.54445, 0.89871, 1.49");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008523, 0.008611, 0.008729, 0.008866, 0.008942, 0.009004, 0.009055, 0.0091, 0.009144", \
            "0.008511, 0.008599, 0.008718, 0.008856, 0.008932, 0.008992, 0.009044, 0.009089, 0.009133", \
            "0.008499, 0.008587, 0.008706, 0.008845, 0.008922, 0.008984, 0.009034, 0.009079, 0.009125", \
            "0.008485, 0.008573, 0.008692, 0.008829, 0.008909, 0.008972, 0.009022, 0.009067, 0.009112", \
            "0.00847, 0.008558, 0.008675, 0.008814, 0.008892, 0.008961, 0.009025, 0.009069, 0.009114", \
            "0.008453, 0.008541, 0.008658, 0.008795, 0.008874, 0.008937, 0.009017, 0.009072, 0.009099", \
            "0.008434, 0.00852, 0.008636, 0.008772, 0.008848, 0.008925, 0.008958, 0.00902, 0.00923", \
            "0.008415, 0.008499, 0.008611, 0.008744, 0.00882, 0.008887, 0.008967, 0.009084, 0.009199");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008826, 0.00897, 0.009127, 0.009264, 0.009325, 0.009375, 0.009418, 0.00946, 0.009504", \
            "0.008818, 0.008962, 0.009119, 0.009257, 0.009318, 0.009367, 0.009411, 0.009453, 0.009497", \
            "0.008811, 0.008954, 0.009112, 0.00925, 0.009312, 0.009362, 0.009405, 0.009447, 0.009491", \
            "0.0088, 0.008943, 0.009101, 0.009238, 0.009302, 0.009364, 0.009407, 0.009449, 0.009493", \
            "0.008783, 0.008926, 0.009082, 0.00922, 0.009286, 0.009339, 0.009365, 0.009406, 0.00945", \
            "0.008763, 0.008905, 0.009061, 0.009197, 0.009262, 0.00929, 0.009337, 0.00966, 0.009427", \
            "0.008738, 0.008878, 0.00903, 0.009166, 0.009229, 0.009299, 0.00941, 0.009579, 0.009536", \
            "0.008711, 0.008846, 0.008995, 0.009129, 0.009193, 0.009243, 0.009245, 0.009289, 0.009228");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.28028, 0.30345, 0.33824, 0.40185, 0.47056, 0.58223, 0.76859, 1.079, 1.5962", \
            "0.29738, 0.32055, 0.35533, 0.41894, 0.48765, 0.59932, 0.78568, 1.0961, 1.6133", \
            "0.31435, 0.33752, 0.37231, 0.4359, 0.50462, 0.61629, 0.80265, 1.113, 1.6303", \
            "0.34436, 0.36753, 0.40232, 0.46594, 0.53466, 0.64646, 0.83284, 1.1432, 1.6605", \
            "0.3917, 0.41487, 0.44966, 0.51327, 0.582, 0.69383, 0.881, 1.1913, 1.7086", \
            "0.46054, 0.48372, 0.51851, 0.58212, 0.65084, 0.76268, 0.94994, 1.2612, 1.7794", \
            "0.55548, 0.57862, 0.61341, 0.67702, 0.74575, 0.85755, 1.0446, 1.3558, 1.8735", \
            "0.67678, 0.70014, 0.73502, 0.79855, 0.86728, 0.97904, 1.166, 1.4768, 1.9944");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038232, 0.057029, 0.090947, 0.16726, 0.25981, 0.41663, 0.68254, 1.1271, 1.8683", \
            "0.03823, 0.057033, 0.090969, 0.16729, 0.25983, 0.41665, 0.68255, 1.1271, 1.8683", \
            "0.038226, 0.057048, 0.090972, 0.1673, 0.25985, 0.41666, 0.68257, 1.1271, 1.8683", \
            "0.03823, 0.057042, 0.090963, 0.16731, 0.2599, 0.41669, 0.68258, 1.1272, 1.8683", \
            "0.038249, 0.057061, 0.090977, 0.16731, 0.25988, 0.41668, 0.68272, 1.1272, 1.8684", \
            "0.038298, 0.057098, 0.091003, 0.16732, 0.25987, 0.41679, 0.68276, 1.1275, 1.8685", \
            "0.038444, 0.05721, 0.091086, 0.16736, 0.25993, 0.4167, 0.6826, 1.1272, 1.8689", \
            "0.038995, 0.057663, 0.091404, 0.16753, 0.25999, 0.41672, 0.6826, 1.1273, 1.8687");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26699, 0.28589, 0.31473, 0.36793, 0.42588, 0.52053, 0.67872, 0.94233, 1.3817", \
            "0.28446, 0.30335, 0.3322, 0.3854, 0.44335, 0.538, 0.69619, 0.95981, 1.3992", \
            "0.30222, 0.32112, 0.34997, 0.40315, 0.46119, 0.55584, 0.71403, 0.97766, 1.4171", \
            "0.33346, 0.35236, 0.38122, 0.43446, 0.49246, 0.58728, 0.74551, 1.0092, 1.4486", \
            "0.38019, 0.39911, 0.42798, 0.48124, 0.53933, 0.63437, 0.79372, 1.0574, 1.4969", \
            "0.445, 0.46393, 0.49283, 0.54617, 0.60425, 0.69909, 0.85882, 1.1241, 1.5672", \
            "0.52808, 0.54701, 0.57594, 0.62933, 0.68747, 0.78245, 0.94206, 1.2071, 1.6436", \
            "0.62713, 0.64611, 0.67511, 0.72853, 0.78674, 0.88176, 1.0413, 1.3068, 1.7434");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028779, 0.043974, 0.071514, 0.13272, 0.20666, 0.33203, 0.54418, 0.89858, 1.4893", \
            "0.028778, 0.04398, 0.071537, 0.13276, 0.20668, 0.33205, 0.54419, 0.89859, 1.4893", \
            "0.028778, 0.04398, 0.071531, 0.13278, 0.2067, 0.33208, 0.54421, 0.8986, 1.4893", \
            "0.028773, 0.04399, 0.07154, 0.13276, 0.20673, 0.33208, 0.54422, 0.89863, 1.4894", \
            "0.028778, 0.043977, 0.071542, 0.13279, 0.20671, 0.33219, 0.54444, 0.89865, 1.4894", \
            "0.028767, 0.043971, 0.071539, 0.13276, 0.20672, 0.33209, 0.54444, 0.89897, 1.4897", \
            "0.028772, 0.043981, 0.071536, 0.13277, 0.20671, 0.33219, 0.54432, 0.89904, 1.4897", \
            "0.028793, 0.044007, 0.071563, 0.13278, 0.20673, 0.33219, 0.54441, 0.89907, 1.4901");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007916, 0.008003, 0.008119, 0.008252, 0.008323, 0.008377, 0.008418, 0.00845, 0.00848", \
            "0.007903, 0.007989, 0.008105, 0.008241, 0.008311, 0.008366, 0.008406, 0.008439, 0.008469", \
            "0.007882, 0.007969, 0.008086, 0.008224, 0.008293, 0.008348, 0.008389, 0.008421, 0.008451", \
            "0.007853, 0.007939, 0.008056, 0.008193, 0.008265, 0.008307, 0.008347, 0.008379, 0.008408", \
            "0.007817, 0.007903, 0.008019, 0.008153, 0.008229, 0.008306, 0.008349, 0.00838, 0.008409", \
            "0.007783, 0.007868, 0.007983, 0.008116, 0.008188, 0.008236, 0.008357, 0.008463, 0.008558", \
            "0.007766, 0.007847, 0.007957, 0.008086, 0.008162, 0.008207, 0.008319, 0.008398, 0.008515", \
            "0.007793, 0.00787, 0.007973, 0.008096, 0.00817, 0.008241, 0.008304, 0.008391, 0.008533");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008245, 0.008385, 0.008537, 0.008664, 0.008716, 0.008753, 0.008781, 0.008806, 0.00883", \
            "0.008243, 0.008383, 0.008536, 0.008663, 0.008716, 0.008753, 0.008781, 0.008805, 0.008829", \
            "0.008249, 0.00839, 0.008542, 0.008673, 0.008728, 0.008766, 0.008794, 0.008819, 0.008842", \
            "0.008261, 0.008403, 0.008555, 0.008685, 0.008747, 0.008791, 0.008822, 0.008848, 0.008874", \
            "0.008273, 0.008415, 0.008569, 0.0087, 0.008761, 0.008784, 0.008913, 0.008942, 0.008974", \
            "0.008281, 0.008422, 0.008577, 0.00871, 0.008765, 0.008835, 0.008874, 0.00895, 0.00887", \
            "0.008284, 0.008425, 0.00858, 0.008713, 0.00877, 0.0088, 0.008886, 0.008946, 0.009331", \
            "0.008286, 0.008427, 0.008581, 0.008714, 0.008771, 0.008801, 0.008834, 0.008905, 0.009029");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10358, 0.12241, 0.15188, 0.208, 0.26865, 0.36426, 0.52241, 0.78609, 1.2257", \
            "0.12074, 0.13949, 0.16893, 0.22507, 0.28574, 0.38136, 0.53952, 0.8032, 1.2428", \
            "0.13821, 0.15687, 0.1863, 0.24248, 0.30317, 0.39881, 0.55699, 0.82069, 1.2603", \
            "0.17272, 0.19129, 0.22075, 0.27703, 0.33771, 0.43336, 0.59159, 0.85534, 1.295", \
            "0.23126, 0.25181, 0.28254, 0.33913, 0.39967, 0.49528, 0.65382, 0.91758, 1.3573", \
            "0.31234, 0.33761, 0.3731, 0.43351, 0.49434, 0.58966, 0.74806, 1.0121, 1.4519", \
            "0.41662, 0.44958, 0.49442, 0.56278, 0.62403, 0.7187, 0.87691, 1.1408, 1.5796", \
            "0.54307, 0.5871, 0.64632, 0.72923, 0.7907, 0.88411, 1.0414, 1.3047, 1.7429");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028187, 0.04445, 0.074249, 0.13858, 0.21168, 0.33443, 0.54467, 0.89907, 1.4898", \
            "0.028196, 0.044485, 0.074291, 0.13859, 0.21168, 0.33442, 0.54468, 0.89907, 1.4898", \
            "0.028232, 0.044561, 0.074336, 0.13862, 0.21167, 0.3344, 0.54471, 0.89908, 1.4898", \
            "0.028734, 0.044912, 0.074535, 0.13854, 0.21161, 0.3343, 0.54472, 0.8991, 1.4898", \
            "0.035316, 0.050351, 0.077795, 0.13936, 0.21158, 0.33415, 0.54493, 0.89922, 1.4899", \
            "0.04821, 0.0638, 0.090123, 0.14664, 0.215, 0.3348, 0.54579, 0.89975, 1.4902", \
            "0.068837, 0.087273, 0.11382, 0.16149, 0.22248, 0.3394, 0.54865, 0.90146, 1.4912", \
            "0.09877, 0.12291, 0.15349, 0.18734, 0.23978, 0.34989, 0.55334, 0.90496, 1.4946");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009096, 0.009263, 0.009418, 0.00953, 0.009574, 0.009607, 0.009634, 0.009658, 0.009684", \
            "0.009049, 0.009205, 0.009357, 0.009477, 0.009525, 0.009561, 0.009589, 0.009614, 0.00964", \
            "0.008992, 0.009133, 0.009277, 0.009404, 0.009461, 0.009504, 0.009536, 0.009564, 0.009591", \
            "0.008894, 0.009007, 0.00914, 0.009276, 0.009346, 0.009389, 0.00943, 0.009465, 0.009498", \
            "0.008796, 0.008873, 0.008982, 0.009116, 0.009198, 0.009267, 0.009328, 0.009371, 0.009409", \
            "0.00881, 0.00884, 0.008911, 0.009024, 0.009105, 0.009187, 0.009257, 0.009267, 0.009491", \
            "0.009121, 0.00908, 0.009091, 0.009158, 0.009225, 0.009295, 0.009402, 0.009548, 0.009576", \
            "0.01, 0.009845, 0.009757, 0.009742, 0.00977, 0.00982, 0.009905, 0.009965, 0.01004");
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
          values ("0.31924, 0.33487, 0.36233, 0.42111, 0.48876, 0.60025, 0.78668, 1.0973, 1.6148", \
            "0.33604, 0.35168, 0.37917, 0.43792, 0.50556, 0.61705, 0.80348, 1.1141, 1.6316", \
            "0.35316, 0.3688, 0.3963, 0.45505, 0.5227, 0.63418, 0.82061, 1.1312, 1.6487", \
            "0.38289, 0.39853, 0.42603, 0.48478, 0.55245, 0.66453, 0.85096, 1.1615, 1.6791", \
            "0.42666, 0.4423, 0.4698, 0.5287, 0.59624, 0.70785, 0.89478, 1.2053, 1.7228", \
            "0.48618, 0.50182, 0.52931, 0.58822, 0.65605, 0.7672, 0.95473, 1.2675, 1.7872", \
            "0.56405, 0.57968, 0.60717, 0.66607, 0.73388, 0.84538, 1.0327, 1.3443, 1.8644", \
            "0.66216, 0.6778, 0.70528, 0.76417, 0.83198, 0.94385, 1.1302, 1.442, 1.9618");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024833, 0.041217, 0.076664, 0.15867, 0.25486, 0.41414, 0.68095, 1.1256, 1.8668", \
            "0.024844, 0.041225, 0.076697, 0.15868, 0.25488, 0.41417, 0.68096, 1.1257, 1.8668", \
            "0.024838, 0.041217, 0.076676, 0.15873, 0.25489, 0.41417, 0.68097, 1.1257, 1.8669", \
            "0.024843, 0.041225, 0.076682, 0.15869, 0.2549, 0.41418, 0.68102, 1.1257, 1.8669", \
            "0.024841, 0.041225, 0.076694, 0.1587, 0.25491, 0.41419, 0.68112, 1.1258, 1.8669", \
            "0.024839, 0.041228, 0.076693, 0.15872, 0.25493, 0.41428, 0.68109, 1.126, 1.867", \
            "0.024852, 0.04123, 0.076699, 0.15871, 0.25493, 0.41419, 0.68117, 1.126, 1.8672", \
            "0.024871, 0.04124, 0.076682, 0.15872, 0.25488, 0.41426, 0.68108, 1.1257, 1.8673");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.37282, 0.38826, 0.41324, 0.46395, 0.5216, 0.61642, 0.77489, 1.0388, 1.4786", \
            "0.38994, 0.40539, 0.43038, 0.48105, 0.5387, 0.63352, 0.79199, 1.0559, 1.4957", \
            "0.40744, 0.42289, 0.44788, 0.49854, 0.55622, 0.65103, 0.8095, 1.0734, 1.5132", \
            "0.43775, 0.4532, 0.4782, 0.52891, 0.58651, 0.68181, 0.84026, 1.1042, 1.544", \
            "0.48347, 0.49893, 0.52392, 0.57475, 0.63226, 0.72721, 0.88714, 1.1511, 1.5908", \
            "0.54874, 0.5642, 0.58919, 0.63997, 0.69774, 0.79254, 0.95168, 1.2178, 1.6575", \
            "0.63987, 0.65532, 0.68032, 0.73112, 0.7889, 0.8837, 1.0435, 1.3086, 1.7499", \
            "0.76628, 0.78174, 0.80673, 0.85752, 0.9153, 1.0104, 1.1697, 1.4353, 1.8779");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025448, 0.038636, 0.065977, 0.13, 0.20613, 0.33285, 0.54542, 0.89985, 1.4906", \
            "0.025446, 0.038646, 0.066006, 0.13003, 0.20615, 0.33287, 0.54543, 0.89986, 1.4906", \
            "0.025446, 0.038654, 0.066022, 0.13005, 0.20617, 0.33288, 0.54544, 0.89987, 1.4906", \
            "0.025446, 0.038653, 0.066012, 0.13004, 0.20618, 0.33292, 0.54546, 0.89989, 1.4906", \
            "0.025448, 0.038654, 0.066009, 0.13006, 0.2062, 0.33289, 0.54568, 0.89998, 1.4906", \
            "0.025447, 0.038651, 0.06601, 0.13005, 0.20619, 0.33292, 0.54549, 0.90009, 1.4908", \
            "0.025454, 0.038646, 0.06599, 0.13006, 0.20623, 0.33291, 0.54564, 0.90027, 1.491", \
            "0.025466, 0.038663, 0.066019, 0.13007, 0.20623, 0.33303, 0.54571, 0.90016, 1.4914");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008826, 0.008952, 0.009089, 0.009214, 0.009271, 0.009317, 0.009357, 0.009397, 0.009439", \
            "0.008818, 0.008943, 0.009081, 0.009207, 0.009264, 0.00931, 0.00935, 0.009389, 0.009431", \
            "0.008811, 0.008936, 0.009073, 0.009199, 0.009258, 0.009304, 0.009344, 0.009383, 0.009425", \
            "0.0088, 0.008925, 0.009061, 0.009189, 0.009251, 0.0093, 0.00934, 0.009379, 0.009421", \
            "0.008783, 0.008908, 0.009045, 0.009171, 0.009232, 0.009281, 0.009311, 0.009349, 0.009391", \
            "0.008763, 0.008888, 0.009023, 0.009148, 0.009209, 0.009256, 0.0093, 0.009374, 0.009636", \
            "0.008738, 0.008861, 0.008996, 0.009119, 0.009179, 0.009231, 0.009304, 0.009286, 0.009373", \
            "0.008711, 0.008834, 0.008967, 0.009087, 0.009144, 0.009193, 0.009233, 0.009219, 0.009188");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008523, 0.008659, 0.008805, 0.008931, 0.008988, 0.009033, 0.009072, 0.009109, 0.00915", \
            "0.008511, 0.008647, 0.008794, 0.00892, 0.008977, 0.009022, 0.00906, 0.009098, 0.009138", \
            "0.008499, 0.008634, 0.008781, 0.008909, 0.008967, 0.009011, 0.00905, 0.009088, 0.009128", \
            "0.008485, 0.008621, 0.008767, 0.008894, 0.008952, 0.009002, 0.009041, 0.009078, 0.009119", \
            "0.00847, 0.008605, 0.008752, 0.008878, 0.008937, 0.008981, 0.009056, 0.009093, 0.009133", \
            "0.008453, 0.008588, 0.008734, 0.00886, 0.008919, 0.008968, 0.009027, 0.00904, 0.009138", \
            "0.008434, 0.008569, 0.008713, 0.008839, 0.008896, 0.008944, 0.009005, 0.009101, 0.009073", \
            "0.008415, 0.008549, 0.008693, 0.008816, 0.008873, 0.008921, 0.008967, 0.009069, 0.009134");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.32551, 0.34108, 0.36845, 0.42707, 0.49455, 0.60582, 0.79198, 1.1022, 1.6194", \
            "0.34298, 0.35855, 0.38592, 0.44455, 0.51203, 0.6233, 0.80946, 1.1197, 1.6369", \
            "0.36074, 0.37631, 0.40369, 0.46231, 0.52988, 0.64116, 0.82732, 1.1376, 1.6548", \
            "0.39197, 0.40755, 0.43495, 0.4936, 0.56118, 0.67277, 0.85898, 1.1693, 1.6865", \
            "0.43871, 0.4543, 0.48171, 0.54042, 0.60807, 0.71965, 0.90707, 1.2174, 1.7346", \
            "0.50351, 0.51912, 0.54655, 0.60531, 0.67298, 0.78468, 0.97226, 1.2848, 1.8044", \
            "0.58659, 0.6022, 0.62967, 0.68847, 0.75616, 0.86767, 1.0551, 1.3674, 1.8815", \
            "0.68566, 0.70132, 0.72885, 0.78768, 0.85545, 0.96703, 1.1546, 1.4675, 1.9823");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024888, 0.041238, 0.076675, 0.15867, 0.25486, 0.41414, 0.68095, 1.1256, 1.8668", \
            "0.024888, 0.041246, 0.076689, 0.1587, 0.25488, 0.41416, 0.68096, 1.1257, 1.8668", \
            "0.024887, 0.041251, 0.076702, 0.15869, 0.2549, 0.41418, 0.68098, 1.1257, 1.8669", \
            "0.024875, 0.041244, 0.076687, 0.15869, 0.25493, 0.41422, 0.68099, 1.1257, 1.8669", \
            "0.024893, 0.04124, 0.076694, 0.1587, 0.25497, 0.41426, 0.68112, 1.1258, 1.8669", \
            "0.024883, 0.041245, 0.07671, 0.15872, 0.25493, 0.4142, 0.68119, 1.126, 1.867", \
            "0.024891, 0.041255, 0.076691, 0.15874, 0.25492, 0.41427, 0.6812, 1.126, 1.8675", \
            "0.024889, 0.041257, 0.076691, 0.15874, 0.25493, 0.41425, 0.68119, 1.1257, 1.8675");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.346, 0.36142, 0.38634, 0.43694, 0.49447, 0.58911, 0.74733, 1.011, 1.4504", \
            "0.3631, 0.37851, 0.40343, 0.45403, 0.51156, 0.6062, 0.76442, 1.0281, 1.4675", \
            "0.38008, 0.39549, 0.42041, 0.47099, 0.52854, 0.62318, 0.78141, 1.045, 1.4845", \
            "0.41009, 0.4255, 0.45042, 0.50104, 0.55859, 0.65337, 0.81158, 1.0752, 1.5146", \
            "0.45743, 0.47284, 0.49776, 0.54837, 0.60595, 0.70083, 0.86026, 1.1239, 1.5633", \
            "0.52629, 0.5417, 0.56662, 0.61725, 0.67476, 0.7696, 0.92888, 1.194, 1.6333", \
            "0.62129, 0.63664, 0.66156, 0.71216, 0.76975, 0.86448, 1.024, 1.2894, 1.7296", \
            "0.74288, 0.75832, 0.78326, 0.83378, 0.89132, 0.98608, 1.1453, 1.4102, 1.8498");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025521, 0.038685, 0.066005, 0.13001, 0.20614, 0.33285, 0.54542, 0.89985, 1.4906", \
            "0.025517, 0.038705, 0.066017, 0.13002, 0.20615, 0.33286, 0.54544, 0.89986, 1.4906", \
            "0.025515, 0.038689, 0.066029, 0.13005, 0.2062, 0.33288, 0.54544, 0.89987, 1.4906", \
            "0.025515, 0.03869, 0.066021, 0.13005, 0.20617, 0.33299, 0.54546, 0.89987, 1.4906", \
            "0.025519, 0.03869, 0.066034, 0.13005, 0.20619, 0.33301, 0.54568, 0.89998, 1.4906", \
            "0.025526, 0.038696, 0.066029, 0.13005, 0.2062, 0.3329, 0.54563, 0.90034, 1.4909", \
            "0.025542, 0.038719, 0.06603, 0.13004, 0.20618, 0.33289, 0.54554, 0.90028, 1.491", \
            "0.025598, 0.038761, 0.066048, 0.1301, 0.20618, 0.33299, 0.54567, 0.90032, 1.4908");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008245, 0.008366, 0.008498, 0.008614, 0.008663, 0.008698, 0.008723, 0.008745, 0.008766", \
            "0.008243, 0.008364, 0.008496, 0.008613, 0.008664, 0.008697, 0.008722, 0.008744, 0.008766", \
            "0.008249, 0.00837, 0.008504, 0.008623, 0.008673, 0.008707, 0.008733, 0.008755, 0.008776", \
            "0.008261, 0.008383, 0.008517, 0.008637, 0.008691, 0.008732, 0.008759, 0.008783, 0.008807", \
            "0.008273, 0.008396, 0.00853, 0.00865, 0.008708, 0.008751, 0.008831, 0.008855, 0.008881", \
            "0.008281, 0.008403, 0.008538, 0.00866, 0.008714, 0.008761, 0.008842, 0.00907, 0.008877", \
            "0.008284, 0.008406, 0.00854, 0.008662, 0.00872, 0.008766, 0.008818, 0.008977, 0.00926", \
            "0.008286, 0.008408, 0.008541, 0.008665, 0.008718, 0.008768, 0.008828, 0.009054, 0.009257");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007916, 0.008049, 0.008193, 0.008315, 0.008367, 0.008405, 0.008434, 0.00846, 0.008486", \
            "0.007903, 0.008036, 0.008179, 0.008303, 0.008355, 0.008394, 0.008423, 0.008448, 0.008474", \
            "0.007882, 0.008015, 0.00816, 0.008286, 0.008336, 0.008375, 0.008403, 0.008429, 0.008456", \
            "0.007853, 0.007986, 0.008131, 0.008255, 0.008308, 0.008346, 0.008375, 0.008401, 0.008428", \
            "0.007817, 0.007951, 0.008094, 0.008217, 0.008274, 0.008323, 0.008379, 0.008403, 0.00843", \
            "0.007783, 0.007916, 0.008059, 0.008182, 0.008237, 0.008276, 0.008343, 0.0085, 0.008493", \
            "0.007766, 0.007897, 0.00804, 0.008162, 0.008216, 0.008258, 0.008319, 0.008343, 0.008604", \
            "0.007793, 0.007924, 0.008065, 0.008186, 0.00824, 0.008283, 0.008332, 0.008354, 0.008426");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1619, 0.17763, 0.20514, 0.26398, 0.33166, 0.44314, 0.62955, 0.94012, 1.4577", \
            "0.17899, 0.19472, 0.22222, 0.28103, 0.34871, 0.46019, 0.64661, 0.95717, 1.4747", \
            "0.1964, 0.21213, 0.23963, 0.29845, 0.36612, 0.47759, 0.66401, 0.97458, 1.4921", \
            "0.23093, 0.24665, 0.27413, 0.33294, 0.40062, 0.51212, 0.69853, 1.0091, 1.5267", \
            "0.29334, 0.30908, 0.33652, 0.39532, 0.46299, 0.57458, 0.76053, 1.0711, 1.5886", \
            "0.38518, 0.40139, 0.42889, 0.48767, 0.55535, 0.66701, 0.85348, 1.1637, 1.6801", \
            "0.50795, 0.52546, 0.55333, 0.61202, 0.67963, 0.79116, 0.97792, 1.2881, 1.8054", \
            "0.66126, 0.68159, 0.71071, 0.76945, 0.83683, 0.94812, 1.1348, 1.445, 1.9606");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025232, 0.041514, 0.076863, 0.15884, 0.255, 0.41424, 0.68097, 1.1256, 1.8668", \
            "0.025236, 0.041519, 0.076903, 0.15888, 0.25502, 0.41425, 0.68099, 1.1257, 1.8668", \
            "0.025246, 0.041535, 0.076887, 0.15887, 0.25507, 0.41427, 0.681, 1.1257, 1.8669", \
            "0.025285, 0.041559, 0.076887, 0.15888, 0.25505, 0.41429, 0.68102, 1.1257, 1.8669", \
            "0.02591, 0.041899, 0.077021, 0.15889, 0.25505, 0.41435, 0.68115, 1.1257, 1.8668", \
            "0.028542, 0.043598, 0.077845, 0.15916, 0.25517, 0.41436, 0.68118, 1.1258, 1.8671", \
            "0.034119, 0.047563, 0.079852, 0.15985, 0.2555, 0.41444, 0.68122, 1.1261, 1.8675", \
            "0.043875, 0.055659, 0.084463, 0.16159, 0.25629, 0.41472, 0.6813, 1.126, 1.8674");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009096, 0.009219, 0.009353, 0.009471, 0.00952, 0.009555, 0.00958, 0.009603, 0.009627", \
            "0.009049, 0.009172, 0.009306, 0.009423, 0.009472, 0.009508, 0.009533, 0.009556, 0.009579", \
            "0.008992, 0.009116, 0.009248, 0.009364, 0.009416, 0.009451, 0.009477, 0.0095, 0.009525", \
            "0.008894, 0.009014, 0.009143, 0.009259, 0.009315, 0.009353, 0.00938, 0.009405, 0.00943", \
            "0.008796, 0.008904, 0.009025, 0.009145, 0.009204, 0.009249, 0.009303, 0.00933, 0.009356", \
            "0.00881, 0.0089, 0.009009, 0.00913, 0.009197, 0.009251, 0.009312, 0.009368, 0.009426", \
            "0.009121, 0.009186, 0.00928, 0.009396, 0.009467, 0.009531, 0.009592, 0.00966, 0.009755", \
            "0.01, 0.01004, 0.01011, 0.01022, 0.01029, 0.01036, 0.01042, 0.01049, 0.01057");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265473;
      rise_capacitance : 0.00265456;
      fall_capacitance : 0.00265473;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001264, 0.001079, 0.001067, 0.001138, 0.001384, 0.002001, 0.003405");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003923, 0.003746, 0.003725, 0.003781, 0.004003, 0.004585, 0.005948");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.16664, 0.14085, 0.12962, 0.1355, 0.18289, 0.27914", \
            "0.20168, 0.17634, 0.16498, 0.16866, 0.20891, 0.2944", \
            "0.25356, 0.22837, 0.2153, 0.21595, 0.24627, 0.31725", \
            "0.31522, 0.29074, 0.27499, 0.27164, 0.2924, 0.3487", \
            "0.42845, 0.40323, 0.38373, 0.37395, 0.37934, 0.41376", \
            "0.5532, 0.5274, 0.50415, 0.48818, 0.48022, 0.49701");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.098016, 0.060783, 0.00050825, -0.068388, -0.1748, -0.2765", \
            "0.13146, 0.094572, 0.035343, -0.0331, -0.1399, -0.24268", \
            "0.18152, 0.14449, 0.085258, 0.016796, -0.091165, -0.19532", \
            "0.23911, 0.2017, 0.14211, 0.073109, -0.036827, -0.14283", \
            "0.33684, 0.299, 0.2378, 0.16721, 0.053023, -0.056985", \
            "0.43501, 0.39633, 0.33247, 0.25973, 0.1413, 0.026235");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.15077, -0.12673, -0.11312, -0.10071, -0.07547, -0.045444", \
            "-0.18688, -0.16296, -0.1495, -0.13707, -0.11173, -0.081832", \
            "-0.24006, -0.21628, -0.20128, -0.1891, -0.16475, -0.13404", \
            "-0.30336, -0.27942, -0.26253, -0.24967, -0.22631, -0.19656", \
            "-0.41824, -0.39336, -0.37246, -0.35714, -0.33289, -0.30514", \
            "-0.54427, -0.51861, -0.49451, -0.47411, -0.44757, -0.42011");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.076031, -0.041172, -0.010178, 0.01681, 0.053888, 0.082966, 0.14371, 0.18937, 0.24866, 0.29639", \
            "-0.093627, -0.058721, -0.028054, -0.0016519, 0.035894, 0.064849, 0.12557, 0.17122, 0.23063, 0.27827", \
            "-0.11114, -0.076795, -0.045912, -0.019059, 0.017899, 0.046857, 0.10838, 0.1532, 0.213, 0.26068", \
            "-0.14, -0.10497, -0.074048, -0.048125, -0.011071, 0.018158, 0.079797, 0.12583, 0.18482, 0.23281", \
            "-0.16314, -0.12854, -0.096756, -0.070855, -0.033526, -0.0041973, 0.057664, 0.10315, 0.16302, 0.21058", \
            "-0.19606, -0.16106, -0.12945, -0.10312, -0.065563, -0.036091, 0.026569, 0.072089, 0.13218, 0.18088", \
            "-0.22266, -0.18726, -0.15522, -0.12907, -0.091355, -0.061646, 0.0010023, 0.047368, 0.1075, 0.15586", \
            "-0.27974, -0.2431, -0.21146, -0.18421, -0.14664, -0.11592, -0.052176, -0.0049058, 0.056146, 0.10511", \
            "-0.32284, -0.28576, -0.25353, -0.22617, -0.1876, -0.15704, -0.092081, -0.044022, 0.017892, 0.067484", \
            "-0.37854, -0.34084, -0.30752, -0.27985, -0.24058, -0.20925, -0.143, -0.094087, -0.030795, 0.020395", \
            "-0.42202, -0.384, -0.35012, -0.32144, -0.28174, -0.25024, -0.1829, -0.13269, -0.068441, -0.017189");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00305898;
      rise_capacitance : 0.0030588;
      fall_capacitance : 0.00305898;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.004373, 0.004122, 0.004066, 0.004115, 0.004394, 0.005155, 0.006931");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00741, 0.007176, 0.007133, 0.00719, 0.007465, 0.008201, 0.009924");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.14108, 0.16091, 0.24032, 0.34657, 0.5245, 0.69031");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269552;
      rise_capacitance : 0.00269552;
      fall_capacitance : 0.00261381;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001739, -0.001739, -0.001738, -0.001738, -0.001737, -0.001734, -0.00173");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001869, 0.001809, 0.001799, 0.001792, 0.001788, 0.001787, 0.001789");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.0013609, -0.033611, -0.081117, -0.13539, -0.22223, -0.30732", \
            "0.028678, -0.004683, -0.053662, -0.10961, -0.20045, -0.29004", \
            "0.075385, 0.041642, -0.010063, -0.070016, -0.16943, -0.26917", \
            "0.1289, 0.094992, 0.042058, -0.020642, -0.12758, -0.23716", \
            "0.21517, 0.18129, 0.12882, 0.064678, -0.047078, -0.16468", \
            "0.31434, 0.281, 0.22885, 0.16427, 0.050795, -0.0698");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.026815, 0.061057, 0.11516, 0.1508, 0.17977, 0.24391, 0.29313, 0.35892, 0.41381", \
            "-0.0027645, 0.031298, 0.085694, 0.1216, 0.15093, 0.2141, 0.26389, 0.32925, 0.38455", \
            "-0.043535, -0.0090766, 0.045773, 0.082244, 0.11195, 0.1769, 0.22705, 0.29258, 0.34787", \
            "-0.094814, -0.060158, -0.0044506, 0.032564, 0.062759, 0.12919, 0.18033, 0.24816, 0.30344", \
            "-0.14491, -0.11036, -0.054989, -0.018219, 0.013037, 0.080011, 0.13178, 0.20134, 0.25844", \
            "-0.18361, -0.15004, -0.095007, -0.058055, -0.02704, 0.040683, 0.092394, 0.16263, 0.2203", \
            "-0.23804, -0.20445, -0.15034, -0.11333, -0.082744, -0.015211, 0.037404, 0.1076, 0.16552", \
            "-0.28542, -0.25229, -0.19818, -0.16143, -0.13095, -0.06343, -0.011247, 0.059019, 0.11703");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.131, 0.183, 0.285, 0.4, 0.582, 0.747");
        }
      }
    }
  }
}
