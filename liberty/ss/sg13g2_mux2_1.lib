/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 1040.23;
    leakage_power () {
      when : "!A0&!A1&!S&!X";
      value : 743.279;
    }
    leakage_power () {
      when : "!A0&!A1&S&!X";
      value : 1003.88;
    }
    leakage_power () {
      when : "!A0&A1&!S&!X";
      value : 820.594;
    }
    leakage_power () {
      when : "!A0&A1&S&X";
      value : 1468.87;
    }
    leakage_power () {
      when : "A0&!A1&!S&X";
      value : 1208.53;
    }
    leakage_power () {
      when : "A0&!A1&S&!X";
      value : 1081.19;
    }
    leakage_power () {
      when : "A0&A1&!S&X";
      value : 867.463;
    }
    leakage_power () {
      when : "A0&A1&S&X";
      value : 1128.05;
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
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11871, 0.13756, 0.16775, 0.22817, 0.29639, 0.40833, 0.59515, 0.90606, 1.4239", \
            "0.13343, 0.15227, 0.18241, 0.2428, 0.31105, 0.42301, 0.60983, 0.92075, 1.4386", \
            "0.14858, 0.16737, 0.19744, 0.2578, 0.32608, 0.43808, 0.62494, 0.93587, 1.4537", \
            "0.17969, 0.19833, 0.22828, 0.28858, 0.3569, 0.46895, 0.65589, 0.96686, 1.4848", \
            "0.23432, 0.2542, 0.28498, 0.34541, 0.41359, 0.5257, 0.71295, 1.0239, 1.5418", \
            "0.31096, 0.33432, 0.36703, 0.42852, 0.49738, 0.60976, 0.79686, 1.1073, 1.6254", \
            "0.41145, 0.44139, 0.47977, 0.54353, 0.6121, 0.72429, 0.91213, 1.2238, 1.7408", \
            "0.53787, 0.57705, 0.6265, 0.69895, 0.77089, 0.88375, 1.0703, 1.3813, 1.8999");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036664, 0.053149, 0.085292, 0.16307, 0.25763, 0.41659, 0.68326, 1.1279, 1.869", \
            "0.036665, 0.053208, 0.085382, 0.16313, 0.25764, 0.41661, 0.68327, 1.1279, 1.869", \
            "0.036721, 0.053352, 0.085491, 0.16316, 0.25767, 0.41663, 0.68329, 1.1279, 1.869", \
            "0.037836, 0.054201, 0.085927, 0.16329, 0.25766, 0.41665, 0.68329, 1.1279, 1.869", \
            "0.047113, 0.061749, 0.090357, 0.16495, 0.25811, 0.4166, 0.68344, 1.1279, 1.8691", \
            "0.063971, 0.078322, 0.10208, 0.17143, 0.26227, 0.41832, 0.68406, 1.128, 1.8692", \
            "0.089415, 0.10661, 0.1264, 0.18497, 0.2695, 0.42236, 0.687, 1.1303, 1.8705", \
            "0.12648, 0.14828, 0.16901, 0.21717, 0.29019, 0.43239, 0.69068, 1.1337, 1.8733");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15761, 0.17863, 0.21124, 0.27149, 0.33272, 0.4292, 0.58822, 0.85238, 1.2923", \
            "0.16995, 0.19093, 0.22309, 0.28335, 0.34459, 0.44109, 0.60012, 0.86428, 1.3042", \
            "0.18375, 0.20471, 0.23688, 0.29713, 0.35841, 0.45493, 0.61399, 0.87816, 1.3181", \
            "0.21293, 0.23379, 0.26607, 0.32641, 0.38775, 0.48435, 0.64344, 0.90765, 1.3476", \
            "0.27018, 0.29176, 0.32292, 0.38364, 0.44509, 0.54181, 0.70102, 0.96528, 1.4052", \
            "0.35225, 0.37662, 0.41037, 0.47376, 0.53732, 0.63489, 0.79426, 1.0587, 1.4987", \
            "0.45981, 0.48955, 0.52819, 0.59742, 0.66309, 0.7622, 0.92334, 1.1893, 1.6294", \
            "0.59727, 0.63474, 0.6825, 0.76468, 0.83621, 0.93832, 1.0994, 1.3648, 1.8069");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045288, 0.062959, 0.089529, 0.14814, 0.2192, 0.34115, 0.55088, 0.90495, 1.4956", \
            "0.045288, 0.063003, 0.089622, 0.1482, 0.21923, 0.34116, 0.5509, 0.90496, 1.4956", \
            "0.045304, 0.06309, 0.089752, 0.14826, 0.21931, 0.3412, 0.5509, 0.90497, 1.4956", \
            "0.04556, 0.063498, 0.090118, 0.14843, 0.21936, 0.34122, 0.55092, 0.90497, 1.4956", \
            "0.05255, 0.068817, 0.09319, 0.14977, 0.22007, 0.34149, 0.55109, 0.90508, 1.4956", \
            "0.069, 0.085244, 0.10691, 0.15987, 0.22737, 0.34576, 0.55251, 0.90543, 1.4959", \
            "0.095042, 0.11283, 0.1314, 0.17664, 0.23953, 0.35482, 0.55992, 0.90974, 1.4983", \
            "0.13271, 0.15311, 0.17154, 0.20996, 0.26461, 0.37028, 0.56748, 0.91505, 1.5041");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005583, 0.005693, 0.005833, 0.005966, 0.006026, 0.006071, 0.006106, 0.006137, 0.006167", \
            "0.005472, 0.00558, 0.005713, 0.005847, 0.005911, 0.005959, 0.005996, 0.006027, 0.006056", \
            "0.005395, 0.005496, 0.005618, 0.005748, 0.005817, 0.005871, 0.005913, 0.005947, 0.005977", \
            "0.00531, 0.005391, 0.005497, 0.005624, 0.0057, 0.005766, 0.005817, 0.005859, 0.005896", \
            "0.005307, 0.005362, 0.005446, 0.005562, 0.00564, 0.005715, 0.005782, 0.005835, 0.005879", \
            "0.005536, 0.005556, 0.00561, 0.005704, 0.005776, 0.005852, 0.005928, 0.005996, 0.006054", \
            "0.006248, 0.006221, 0.006234, 0.006292, 0.00635, 0.006419, 0.006494, 0.006569, 0.006639", \
            "0.007978, 0.007874, 0.007829, 0.007833, 0.007864, 0.007914, 0.007978, 0.00805, 0.008124");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007564, 0.007671, 0.007821, 0.007971, 0.008042, 0.008097, 0.008142, 0.00818, 0.008216", \
            "0.007407, 0.00751, 0.007656, 0.007807, 0.00788, 0.007936, 0.007982, 0.00802, 0.008056", \
            "0.007317, 0.007417, 0.007555, 0.007703, 0.007779, 0.007838, 0.007886, 0.007927, 0.007964", \
            "0.007234, 0.007319, 0.00744, 0.007585, 0.007666, 0.007735, 0.007791, 0.007837, 0.007877", \
            "0.007236, 0.00729, 0.007387, 0.007521, 0.007609, 0.007689, 0.007759, 0.007815, 0.007862", \
            "0.007463, 0.007475, 0.007535, 0.007646, 0.007731, 0.007816, 0.007896, 0.007967, 0.008025", \
            "0.008149, 0.008104, 0.008114, 0.008184, 0.008253, 0.008334, 0.008418, 0.008496, 0.008567", \
            "0.009809, 0.009678, 0.009619, 0.009626, 0.009666, 0.009728, 0.009803, 0.009882, 0.009958");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11837, 0.13716, 0.1673, 0.22768, 0.29589, 0.40783, 0.59465, 0.90556, 1.4234", \
            "0.13302, 0.15179, 0.18188, 0.24224, 0.31048, 0.42244, 0.60926, 0.92017, 1.438", \
            "0.14823, 0.16696, 0.19698, 0.2573, 0.32558, 0.43757, 0.62443, 0.93536, 1.4532", \
            "0.17946, 0.19805, 0.22795, 0.28824, 0.35654, 0.46859, 0.65553, 0.9665, 1.4844", \
            "0.23413, 0.254, 0.28475, 0.34517, 0.41334, 0.52545, 0.7127, 1.0237, 1.5416", \
            "0.31081, 0.33416, 0.36686, 0.42834, 0.49719, 0.60957, 0.79668, 1.1072, 1.6252", \
            "0.41132, 0.44126, 0.47963, 0.54339, 0.61195, 0.72414, 0.91198, 1.2237, 1.7406", \
            "0.53776, 0.57694, 0.62637, 0.69882, 0.77086, 0.88372, 1.0703, 1.3813, 1.8999");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036599, 0.053093, 0.085261, 0.16306, 0.25759, 0.41657, 0.68325, 1.1279, 1.869", \
            "0.036602, 0.053155, 0.085355, 0.16311, 0.25761, 0.41659, 0.68327, 1.1279, 1.869", \
            "0.036668, 0.053304, 0.085465, 0.16314, 0.25763, 0.41662, 0.68328, 1.1279, 1.869", \
            "0.037814, 0.054167, 0.085907, 0.16327, 0.25763, 0.41663, 0.68328, 1.1279, 1.869", \
            "0.047094, 0.061733, 0.090355, 0.16494, 0.2581, 0.41659, 0.68343, 1.1279, 1.8691", \
            "0.063942, 0.078303, 0.10208, 0.17144, 0.26227, 0.41831, 0.68406, 1.128, 1.8692", \
            "0.089382, 0.10658, 0.12641, 0.18498, 0.26951, 0.42236, 0.68699, 1.1303, 1.8705", \
            "0.12645, 0.14826, 0.16902, 0.21718, 0.29021, 0.4324, 0.69068, 1.1337, 1.8733");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15779, 0.17883, 0.21113, 0.27139, 0.33261, 0.42908, 0.58811, 0.85226, 1.2922", \
            "0.17017, 0.19119, 0.22306, 0.28331, 0.34455, 0.44104, 0.60008, 0.86423, 1.3041", \
            "0.18396, 0.20494, 0.23686, 0.29711, 0.35838, 0.4549, 0.61396, 0.87813, 1.318", \
            "0.21307, 0.23395, 0.26607, 0.32641, 0.38774, 0.48434, 0.64342, 0.90764, 1.3476", \
            "0.27028, 0.29187, 0.32304, 0.38365, 0.44509, 0.54181, 0.70102, 0.96528, 1.4052", \
            "0.35234, 0.37672, 0.41047, 0.47379, 0.53734, 0.63491, 0.79428, 1.0587, 1.4987", \
            "0.45989, 0.48963, 0.52828, 0.59747, 0.66313, 0.76223, 0.92337, 1.1894, 1.6295", \
            "0.59734, 0.63482, 0.68258, 0.76473, 0.83626, 0.93836, 1.0995, 1.3648, 1.8069");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045355, 0.063031, 0.089558, 0.14813, 0.21919, 0.34114, 0.5509, 0.90495, 1.4956", \
            "0.045355, 0.063077, 0.08965, 0.1482, 0.21923, 0.34116, 0.55091, 0.90496, 1.4956", \
            "0.045369, 0.063161, 0.08978, 0.14826, 0.21931, 0.34119, 0.55092, 0.90498, 1.4956", \
            "0.045614, 0.063566, 0.090145, 0.14842, 0.21935, 0.34122, 0.55094, 0.90498, 1.4956", \
            "0.052579, 0.06886, 0.093206, 0.14977, 0.22006, 0.34148, 0.5511, 0.90509, 1.4956", \
            "0.069037, 0.085287, 0.10691, 0.15985, 0.22735, 0.34575, 0.5525, 0.90543, 1.4959", \
            "0.095088, 0.11288, 0.13141, 0.17662, 0.23951, 0.3548, 0.55991, 0.90974, 1.4983", \
            "0.13276, 0.15315, 0.17154, 0.20994, 0.26458, 0.37025, 0.56747, 0.91504, 1.5041");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00533, 0.00544, 0.005577, 0.005706, 0.005761, 0.005802, 0.005832, 0.005856, 0.005881", \
            "0.005216, 0.005323, 0.005454, 0.005583, 0.005643, 0.005686, 0.005718, 0.005742, 0.005766", \
            "0.005135, 0.005235, 0.005354, 0.005481, 0.005546, 0.005595, 0.005631, 0.005659, 0.005685", \
            "0.005045, 0.005125, 0.005229, 0.005351, 0.005424, 0.005484, 0.005531, 0.005568, 0.005598", \
            "0.005034, 0.005088, 0.00517, 0.005282, 0.005356, 0.005426, 0.005489, 0.005536, 0.005575", \
            "0.005254, 0.005274, 0.005327, 0.005416, 0.005486, 0.005557, 0.005628, 0.005691, 0.005743", \
            "0.005958, 0.00593, 0.005942, 0.005997, 0.006052, 0.006118, 0.006188, 0.006257, 0.006322", \
            "0.007678, 0.007574, 0.007527, 0.007531, 0.007559, 0.007606, 0.007666, 0.007733, 0.007803");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007489, 0.007595, 0.007745, 0.007896, 0.007967, 0.008023, 0.008068, 0.008108, 0.008145", \
            "0.007336, 0.007439, 0.007585, 0.007736, 0.007809, 0.007866, 0.007912, 0.007952, 0.007989", \
            "0.007249, 0.007349, 0.007486, 0.007635, 0.007711, 0.00777, 0.00782, 0.007861, 0.0079", \
            "0.007171, 0.007256, 0.007377, 0.007522, 0.007603, 0.007673, 0.007729, 0.007776, 0.007818", \
            "0.00718, 0.007234, 0.00733, 0.007466, 0.007554, 0.007633, 0.007704, 0.00776, 0.007809", \
            "0.007413, 0.007426, 0.007486, 0.007597, 0.007682, 0.007767, 0.007848, 0.00792, 0.007979", \
            "0.008107, 0.008061, 0.008071, 0.008141, 0.008211, 0.008292, 0.008376, 0.008454, 0.008528", \
            "0.009918, 0.009715, 0.009602, 0.009589, 0.009629, 0.009691, 0.009767, 0.009847, 0.009925");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17494, 0.19377, 0.22391, 0.2843, 0.35253, 0.46448, 0.65129, 0.96219, 1.48", \
            "0.19186, 0.2107, 0.24085, 0.30122, 0.36946, 0.48141, 0.66824, 0.97915, 1.497", \
            "0.20912, 0.22796, 0.25812, 0.31848, 0.38673, 0.49869, 0.68552, 0.99644, 1.5143", \
            "0.23963, 0.25846, 0.28861, 0.34897, 0.41718, 0.52942, 0.71627, 1.0272, 1.545", \
            "0.28485, 0.30373, 0.33389, 0.39433, 0.46251, 0.57457, 0.76187, 1.0727, 1.5906", \
            "0.34646, 0.36538, 0.39556, 0.45604, 0.5244, 0.63631, 0.82375, 1.1351, 1.6535", \
            "0.42846, 0.45669, 0.49454, 0.5591, 0.62807, 0.74026, 0.92774, 1.2391, 1.7559", \
            "0.56816, 0.60504, 0.65291, 0.72575, 0.79676, 0.90937, 1.0966, 1.408, 1.9262");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030541, 0.047568, 0.081972, 0.16216, 0.25761, 0.41655, 0.6832, 1.1278, 1.8689", \
            "0.030543, 0.04759, 0.082014, 0.1622, 0.25764, 0.4166, 0.68325, 1.1279, 1.869", \
            "0.030548, 0.047585, 0.082005, 0.16224, 0.25766, 0.41662, 0.68328, 1.1279, 1.869", \
            "0.030556, 0.047595, 0.082025, 0.16224, 0.25769, 0.41666, 0.68329, 1.1279, 1.869", \
            "0.033856, 0.050191, 0.083518, 0.16269, 0.25785, 0.41673, 0.68345, 1.128, 1.8691", \
            "0.042134, 0.057864, 0.089316, 0.1659, 0.25973, 0.41767, 0.6838, 1.1283, 1.8693", \
            "0.057646, 0.073725, 0.10248, 0.17332, 0.26393, 0.42006, 0.68553, 1.1297, 1.8702", \
            "0.081429, 0.10069, 0.12922, 0.19204, 0.27567, 0.42624, 0.68897, 1.1322, 1.8723");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.20846, 0.22946, 0.26049, 0.31654, 0.37621, 0.47217, 0.63134, 0.89578, 1.3359", \
            "0.22576, 0.24677, 0.27782, 0.33387, 0.39356, 0.48956, 0.64879, 0.91329, 1.3535", \
            "0.2433, 0.26432, 0.29536, 0.3514, 0.41112, 0.50713, 0.66636, 0.93088, 1.3711", \
            "0.27416, 0.29517, 0.32622, 0.38228, 0.44194, 0.53826, 0.69748, 0.96202, 1.4023", \
            "0.32096, 0.34197, 0.37301, 0.42916, 0.48878, 0.58483, 0.74489, 1.0094, 1.4497", \
            "0.38784, 0.40887, 0.43992, 0.4961, 0.55591, 0.65194, 0.81176, 1.0779, 1.5181", \
            "0.48134, 0.50242, 0.53352, 0.58977, 0.64959, 0.74561, 0.90598, 1.1715, 1.6129", \
            "0.61083, 0.63239, 0.67017, 0.74193, 0.8084, 0.90802, 1.0687, 1.3341, 1.7758");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036126, 0.051435, 0.07926, 0.1409, 0.21459, 0.33925, 0.55068, 0.90466, 1.4952", \
            "0.036154, 0.051478, 0.079342, 0.14099, 0.2147, 0.33937, 0.55082, 0.90482, 1.4954", \
            "0.036158, 0.051473, 0.079354, 0.14103, 0.21474, 0.33942, 0.55086, 0.90488, 1.4955", \
            "0.03616, 0.051481, 0.079352, 0.14106, 0.21477, 0.33949, 0.5509, 0.90492, 1.4955", \
            "0.038279, 0.053148, 0.080424, 0.14155, 0.21507, 0.33951, 0.55111, 0.90502, 1.4956", \
            "0.045902, 0.060945, 0.087614, 0.14697, 0.21885, 0.34175, 0.55203, 0.90566, 1.496", \
            "0.060367, 0.075997, 0.1017, 0.15773, 0.22676, 0.34725, 0.55572, 0.90807, 1.4978", \
            "0.08364, 0.10168, 0.12777, 0.17978, 0.24365, 0.35811, 0.56191, 0.91219, 1.5009");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006109, 0.006215, 0.006348, 0.006479, 0.006542, 0.006589, 0.006628, 0.006661, 0.006692", \
            "0.006138, 0.006244, 0.006377, 0.006508, 0.006571, 0.006618, 0.006657, 0.006691, 0.006721", \
            "0.006121, 0.006227, 0.00636, 0.006491, 0.006554, 0.006602, 0.006641, 0.006674, 0.006705", \
            "0.006093, 0.006197, 0.006327, 0.006458, 0.006522, 0.00657, 0.00661, 0.006643, 0.006675", \
            "0.006055, 0.006156, 0.006282, 0.006412, 0.006479, 0.00653, 0.006571, 0.006605, 0.006638", \
            "0.006017, 0.006111, 0.00623, 0.006358, 0.006427, 0.006481, 0.006526, 0.006566, 0.006599", \
            "0.005983, 0.006065, 0.006173, 0.006298, 0.006369, 0.006428, 0.006479, 0.006521, 0.006573", \
            "0.005963, 0.006029, 0.006121, 0.006239, 0.006312, 0.006377, 0.006433, 0.006484, 0.006527");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00913, 0.009234, 0.009379, 0.009522, 0.00959, 0.009642, 0.009682, 0.009714, 0.009743", \
            "0.009106, 0.009208, 0.009353, 0.009498, 0.009566, 0.009619, 0.009659, 0.009691, 0.00972", \
            "0.009073, 0.009174, 0.009316, 0.009461, 0.009532, 0.009585, 0.009627, 0.00966, 0.009689", \
            "0.009029, 0.009122, 0.009254, 0.009398, 0.009473, 0.009533, 0.009579, 0.009615, 0.009647", \
            "0.008991, 0.009062, 0.009176, 0.009319, 0.009402, 0.009471, 0.00953, 0.009574, 0.009609", \
            "0.00903, 0.009066, 0.009148, 0.009275, 0.009362, 0.009443, 0.009514, 0.009575, 0.009622", \
            "0.009368, 0.009352, 0.009388, 0.009479, 0.009558, 0.009642, 0.009724, 0.009795, 0.009863", \
            "0.01061, 0.01052, 0.01049, 0.01052, 0.01057, 0.01064, 0.01072, 0.0108, 0.01088");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "(A0 == 1'b1 && A1 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17494, 0.19377, 0.22391, 0.2843, 0.35253, 0.46448, 0.65129, 0.96219, 1.48", \
            "0.19186, 0.2107, 0.24085, 0.30122, 0.36946, 0.48141, 0.66824, 0.97915, 1.497", \
            "0.20912, 0.22796, 0.25812, 0.31848, 0.38673, 0.49869, 0.68552, 0.99644, 1.5143", \
            "0.23963, 0.25846, 0.28861, 0.34897, 0.41718, 0.52942, 0.71627, 1.0272, 1.545", \
            "0.28485, 0.30373, 0.33389, 0.39433, 0.46251, 0.57457, 0.76187, 1.0727, 1.5906", \
            "0.34646, 0.36538, 0.39556, 0.45604, 0.5244, 0.63631, 0.82375, 1.1351, 1.6535", \
            "0.42679, 0.44592, 0.47622, 0.53676, 0.60514, 0.71713, 0.9044, 1.2151, 1.7336", \
            "0.52677, 0.54665, 0.57744, 0.63819, 0.70662, 0.81884, 1.0059, 1.3166, 1.8335");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030541, 0.047568, 0.081972, 0.16216, 0.25761, 0.41655, 0.6832, 1.1278, 1.8689", \
            "0.030543, 0.04759, 0.082014, 0.1622, 0.25764, 0.4166, 0.68325, 1.1279, 1.869", \
            "0.030548, 0.047585, 0.082005, 0.16224, 0.25766, 0.41662, 0.68328, 1.1279, 1.869", \
            "0.030556, 0.047595, 0.082025, 0.16224, 0.25769, 0.41665, 0.68329, 1.1279, 1.869", \
            "0.030751, 0.047769, 0.082126, 0.16226, 0.25769, 0.41673, 0.68345, 1.128, 1.8691", \
            "0.031032, 0.047991, 0.082293, 0.16236, 0.25774, 0.41667, 0.6835, 1.1283, 1.8693", \
            "0.031952, 0.048726, 0.082774, 0.16251, 0.25787, 0.41673, 0.68335, 1.1282, 1.8696", \
            "0.034437, 0.05083, 0.084172, 0.16322, 0.25821, 0.41696, 0.68353, 1.1282, 1.8693");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.20846, 0.22946, 0.26049, 0.31654, 0.37621, 0.47217, 0.63134, 0.89578, 1.3359", \
            "0.22576, 0.24677, 0.27782, 0.33387, 0.39356, 0.48956, 0.64879, 0.91329, 1.3535", \
            "0.2433, 0.26432, 0.29536, 0.3514, 0.41112, 0.50713, 0.66636, 0.93088, 1.3711", \
            "0.27416, 0.29517, 0.32622, 0.38228, 0.44194, 0.53826, 0.69748, 0.96202, 1.4023", \
            "0.32096, 0.34197, 0.37301, 0.42916, 0.48878, 0.58483, 0.74489, 1.0094, 1.4497", \
            "0.38784, 0.40887, 0.43992, 0.4961, 0.55591, 0.65194, 0.81176, 1.0779, 1.5181", \
            "0.48134, 0.50242, 0.53352, 0.58977, 0.64959, 0.74561, 0.90539, 1.1708, 1.6129", \
            "0.61083, 0.63239, 0.6639, 0.72049, 0.78047, 0.87672, 1.0363, 1.3014, 1.7431");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036126, 0.051435, 0.07926, 0.1409, 0.21459, 0.33924, 0.55064, 0.9046, 1.4951", \
            "0.036154, 0.051478, 0.079342, 0.14099, 0.2147, 0.33937, 0.55082, 0.90482, 1.4954", \
            "0.036158, 0.051473, 0.079354, 0.14103, 0.21474, 0.33942, 0.55086, 0.90488, 1.4955", \
            "0.03616, 0.051481, 0.079352, 0.14106, 0.21477, 0.33949, 0.5509, 0.90492, 1.4955", \
            "0.036213, 0.051527, 0.079377, 0.14106, 0.2148, 0.33947, 0.55111, 0.90502, 1.4956", \
            "0.036328, 0.051657, 0.079537, 0.14117, 0.21489, 0.33953, 0.55102, 0.90503, 1.4958", \
            "0.036736, 0.052037, 0.079837, 0.14136, 0.21502, 0.33968, 0.55105, 0.90533, 1.4963", \
            "0.038571, 0.053689, 0.081148, 0.14215, 0.21554, 0.3399, 0.55118, 0.90518, 1.4964");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006109, 0.006215, 0.006348, 0.006479, 0.006542, 0.006589, 0.006628, 0.006661, 0.006692", \
            "0.006138, 0.006244, 0.006377, 0.006508, 0.006571, 0.006618, 0.006657, 0.006691, 0.006721", \
            "0.006121, 0.006227, 0.00636, 0.006491, 0.006554, 0.006602, 0.006641, 0.006674, 0.006705", \
            "0.006093, 0.006197, 0.006327, 0.006458, 0.006522, 0.00657, 0.00661, 0.006643, 0.006675", \
            "0.006055, 0.006156, 0.006282, 0.006412, 0.006479, 0.00653, 0.006571, 0.006605, 0.006638", \
            "0.006017, 0.006111, 0.00623, 0.006358, 0.006427, 0.006481, 0.006526, 0.006566, 0.006599", \
            "0.005983, 0.006065, 0.006173, 0.006298, 0.006369, 0.006428, 0.006479, 0.006521, 0.006573", \
            "0.005963, 0.006029, 0.006121, 0.006239, 0.006312, 0.006377, 0.006433, 0.006484, 0.006527");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009175, 0.009277, 0.00942, 0.009561, 0.009626, 0.009674, 0.009708, 0.009733, 0.009755", \
            "0.009129, 0.009231, 0.009376, 0.00952, 0.009587, 0.009638, 0.009676, 0.009705, 0.009728", \
            "0.009101, 0.009204, 0.009348, 0.009494, 0.009563, 0.009614, 0.009655, 0.009685, 0.00971", \
            "0.00907, 0.009172, 0.009316, 0.009461, 0.009532, 0.009585, 0.009627, 0.009659, 0.009686", \
            "0.009037, 0.009137, 0.009277, 0.009424, 0.009496, 0.009551, 0.009595, 0.00963, 0.009659", \
            "0.009006, 0.009103, 0.009238, 0.009383, 0.009455, 0.009514, 0.00956, 0.009598, 0.009631", \
            "0.008982, 0.009067, 0.009192, 0.009336, 0.009412, 0.009473, 0.009523, 0.009565, 0.009603", \
            "0.008968, 0.009036, 0.009146, 0.009283, 0.009363, 0.009429, 0.009485, 0.00953, 0.009568");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "(A0 == 1'b0 && A1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12471, 0.1435, 0.1736, 0.23394, 0.30214, 0.41408, 0.60089, 0.91179, 1.4296", \
            "0.14147, 0.16026, 0.19036, 0.25068, 0.3189, 0.43085, 0.61766, 0.92856, 1.4464", \
            "0.15699, 0.17575, 0.20582, 0.26613, 0.33439, 0.44636, 0.63318, 0.9441, 1.4619", \
            "0.1869, 0.20559, 0.2356, 0.29592, 0.36423, 0.47623, 0.66311, 0.97405, 1.4919", \
            "0.2405, 0.26014, 0.2907, 0.35124, 0.4195, 0.53163, 0.71871, 1.0296, 1.5475", \
            "0.32042, 0.34293, 0.37566, 0.43733, 0.50597, 0.61816, 0.80541, 1.1158, 1.6335", \
            "0.42846, 0.45669, 0.49454, 0.5591, 0.62807, 0.74026, 0.92774, 1.2391, 1.7559", \
            "0.56816, 0.60504, 0.65291, 0.72575, 0.79676, 0.90937, 1.0966, 1.408, 1.9262");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030353, 0.047388, 0.081843, 0.1621, 0.25757, 0.41654, 0.6832, 1.1278, 1.8689", \
            "0.030359, 0.047398, 0.081865, 0.16213, 0.25759, 0.41656, 0.68322, 1.1278, 1.8689", \
            "0.030357, 0.047424, 0.081886, 0.16214, 0.25763, 0.41658, 0.68325, 1.1279, 1.869", \
            "0.030504, 0.047551, 0.081971, 0.16219, 0.25765, 0.41666, 0.68327, 1.1279, 1.869", \
            "0.033856, 0.050191, 0.083518, 0.16269, 0.25785, 0.41671, 0.68343, 1.128, 1.8691", \
            "0.042134, 0.057864, 0.089316, 0.1659, 0.25973, 0.41767, 0.6838, 1.1282, 1.8692", \
            "0.057646, 0.073725, 0.10248, 0.17332, 0.26393, 0.42006, 0.68553, 1.1297, 1.8702", \
            "0.081429, 0.10069, 0.12922, 0.19204, 0.27567, 0.42624, 0.68897, 1.1322, 1.8723");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16643, 0.18741, 0.2184, 0.27443, 0.33409, 0.43005, 0.58924, 0.8537, 1.2939", \
            "0.18276, 0.20374, 0.23473, 0.29074, 0.35041, 0.44638, 0.60558, 0.87004, 1.3102", \
            "0.19755, 0.21852, 0.2495, 0.3055, 0.36519, 0.46118, 0.62039, 0.88487, 1.3251", \
            "0.22504, 0.24596, 0.2769, 0.33292, 0.39261, 0.48866, 0.6479, 0.91242, 1.3527", \
            "0.27605, 0.29744, 0.32865, 0.38495, 0.44469, 0.54085, 0.70016, 0.96474, 1.405", \
            "0.35282, 0.37676, 0.41056, 0.46915, 0.53003, 0.62662, 0.78631, 1.0512, 1.4917", \
            "0.45532, 0.48402, 0.5227, 0.58563, 0.64814, 0.74558, 0.90598, 1.1715, 1.6124", \
            "0.58661, 0.62276, 0.67017, 0.74193, 0.8084, 0.90802, 1.0687, 1.3341, 1.7758");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036046, 0.051356, 0.079184, 0.14085, 0.21458, 0.33925, 0.55068, 0.90466, 1.4952", \
            "0.036052, 0.051365, 0.079236, 0.14088, 0.2146, 0.33928, 0.55071, 0.9047, 1.4952", \
            "0.036056, 0.051378, 0.079255, 0.14092, 0.21466, 0.33932, 0.55076, 0.90477, 1.4953", \
            "0.036095, 0.051456, 0.079331, 0.14097, 0.21472, 0.33937, 0.55087, 0.90484, 1.4954", \
            "0.038279, 0.053148, 0.080424, 0.14155, 0.21507, 0.33951, 0.55099, 0.90502, 1.4955", \
            "0.045902, 0.060945, 0.087614, 0.14697, 0.21885, 0.34175, 0.55203, 0.90566, 1.496", \
            "0.060367, 0.075997, 0.1017, 0.15773, 0.22676, 0.34725, 0.55572, 0.90807, 1.4978", \
            "0.08364, 0.10168, 0.12777, 0.17978, 0.24365, 0.35811, 0.56191, 0.91219, 1.5009");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005324, 0.005433, 0.005566, 0.00569, 0.005745, 0.005787, 0.005818, 0.005845, 0.005871", \
            "0.00525, 0.005358, 0.005489, 0.005616, 0.005673, 0.005715, 0.005747, 0.005773, 0.005799", \
            "0.005216, 0.00532, 0.005445, 0.005571, 0.005631, 0.005676, 0.005711, 0.005738, 0.005764", \
            "0.005167, 0.005257, 0.005371, 0.005497, 0.005564, 0.005617, 0.005658, 0.00569, 0.005719", \
            "0.00513, 0.005199, 0.005294, 0.005415, 0.005489, 0.005552, 0.005608, 0.005648, 0.005682", \
            "0.005195, 0.005233, 0.005301, 0.005405, 0.005478, 0.00555, 0.005617, 0.005679, 0.005724", \
            "0.005595, 0.005589, 0.005619, 0.005691, 0.005753, 0.005824, 0.005897, 0.005966, 0.006033", \
            "0.006892, 0.00682, 0.006796, 0.006819, 0.006857, 0.006911, 0.006978, 0.007048, 0.00712");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00913, 0.009234, 0.009379, 0.009522, 0.00959, 0.009642, 0.009682, 0.009714, 0.009743", \
            "0.009106, 0.009208, 0.009353, 0.009498, 0.009566, 0.009619, 0.009659, 0.009691, 0.00972", \
            "0.009073, 0.009174, 0.009316, 0.009461, 0.009532, 0.009585, 0.009627, 0.00966, 0.009689", \
            "0.009029, 0.009122, 0.009254, 0.009398, 0.009473, 0.009533, 0.009579, 0.009615, 0.009647", \
            "0.008991, 0.009062, 0.009176, 0.009319, 0.009402, 0.009471, 0.00953, 0.009574, 0.009609", \
            "0.00903, 0.009066, 0.009148, 0.009275, 0.009362, 0.009443, 0.009514, 0.009575, 0.009622", \
            "0.009368, 0.009352, 0.009388, 0.009479, 0.009558, 0.009642, 0.009724, 0.009795, 0.009863", \
            "0.01061, 0.01052, 0.01049, 0.01052, 0.01057, 0.01064, 0.01072, 0.0108, 0.01088");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00334361;
      rise_capacitance : 0.00334337;
      fall_capacitance : 0.00334361;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001265, -0.001275, -0.001284, -0.001297, -0.001309, -0.001319, -0.001325");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001903, 0.001912, 0.001922, 0.001935, 0.001949, 0.001962, 0.001975");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00334361;
      rise_capacitance : 0.00334338;
      fall_capacitance : 0.00334361;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001341, -0.001346, -0.00135, -0.001357, -0.001362, -0.001367, -0.001369");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001975, 0.00198, 0.001985, 0.001992, 0.001999, 0.002006, 0.002013");
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00580248;
      rise_capacitance : 0.00580248;
      fall_capacitance : 0.00574568;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003902, -0.0005989, -0.0006287, -0.0005741, -0.000344, 0.000257, 0.001646");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005634, 0.005415, 0.005402, 0.005466, 0.005693, 0.006276, 0.007632");
        }
      }
    }
  }
}
