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
  cell (sg13g2_nor4_1) {
    area : 10.8864;
    cell_leakage_power : 45.6829;
    leakage_power () {
      when : "!A&!B&!C&!D&Y";
      value : 162.635;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!Y";
      value : 117.645;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!Y";
      value : 87.6243;
    }
    leakage_power () {
      when : "!A&!B&C&D&!Y";
      value : 56.3691;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!Y";
      value : 65.4645;
    }
    leakage_power () {
      when : "!A&B&!C&D&!Y";
      value : 39.4462;
    }
    leakage_power () {
      when : "!A&B&C&!D&!Y";
      value : 34.5378;
    }
    leakage_power () {
      when : "!A&B&C&D&!Y";
      value : 29.3299;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!Y";
      value : 43.7705;
    }
    leakage_power () {
      when : "A&!B&!C&D&!Y";
      value : 21.3646;
    }
    leakage_power () {
      when : "A&!B&C&!D&!Y";
      value : 18.1004;
    }
    leakage_power () {
      when : "A&!B&C&D&!Y";
      value : 17.5655;
    }
    leakage_power () {
      when : "A&B&!C&!D&!Y";
      value : 13.3075;
    }
    leakage_power () {
      when : "A&B&!C&D&!Y";
      value : 10.1207;
    }
    leakage_power () {
      when : "A&B&C&!D&!Y";
      value : 7.87052;
    }
    leakage_power () {
      when : "A&B&C&D&!Y";
      value : 5.77462;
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
      function : "!(A|B|C|D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12717, 0.16364, 0.23515, 0.39309, 0.57623, 0.87873, 1.385, 2.2285, 3.6342", \
            "0.13988, 0.17624, 0.24801, 0.40657, 0.59014, 0.89299, 1.3995, 2.2432, 3.649", \
            "0.15137, 0.18755, 0.25918, 0.41784, 0.60159, 0.90465, 1.4113, 2.2552, 3.6611", \
            "0.17115, 0.20721, 0.27858, 0.43706, 0.6209, 0.92418, 1.4311, 2.2752, 3.6813", \
            "0.19876, 0.23845, 0.31192, 0.47008, 0.65376, 0.95708, 1.4643, 2.3086, 3.715", \
            "0.23102, 0.27735, 0.3607, 0.52888, 0.71261, 1.0157, 1.5228, 2.3674, 3.774", \
            "0.26184, 0.3221, 0.42373, 0.61673, 0.81844, 1.1289, 1.6354, 2.4795, 3.8859", \
            "0.29485, 0.37691, 0.50952, 0.74497, 0.97853, 1.3268, 1.8626, 2.7077, 4.1118");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.088837, 0.13716, 0.23358, 0.44851, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.088885, 0.13717, 0.23359, 0.44852, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.088934, 0.13719, 0.23359, 0.44854, 0.69856, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.090659, 0.13765, 0.23362, 0.44853, 0.69859, 1.112, 1.8042, 2.9577, 4.8803", \
            "0.10279, 0.14742, 0.23891, 0.44886, 0.69859, 1.112, 1.8042, 2.9578, 4.8803", \
            "0.12669, 0.17382, 0.26536, 0.46487, 0.7055, 1.1124, 1.8042, 2.9579, 4.8804", \
            "0.18464, 0.23204, 0.32478, 0.52536, 0.75248, 1.1402, 1.8117, 2.9579, 4.8806", \
            "0.30851, 0.35658, 0.44996, 0.6521, 0.88314, 1.2586, 1.8901, 2.9908, 4.8823");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027118, 0.035241, 0.050445, 0.082273, 0.11793, 0.17575, 0.27148, 0.43007, 0.69363", \
            "0.045981, 0.053472, 0.068161, 0.099773, 0.1354, 0.19323, 0.28896, 0.44756, 0.71112", \
            "0.061888, 0.07143, 0.086368, 0.11755, 0.15311, 0.21092, 0.30665, 0.46525, 0.72881", \
            "0.085971, 0.099221, 0.11975, 0.1533, 0.18853, 0.24621, 0.34191, 0.50049, 0.76405", \
            "0.12059, 0.13959, 0.16936, 0.21769, 0.2597, 0.31752, 0.41299, 0.57148, 0.83494", \
            "0.1673, 0.19472, 0.23849, 0.3105, 0.37312, 0.45319, 0.55625, 0.71431, 0.97738", \
            "0.22681, 0.26588, 0.3295, 0.43655, 0.53097, 0.65201, 0.80601, 0.99894, 1.2634", \
            "0.29909, 0.35366, 0.44408, 0.59986, 0.74029, 0.92305, 1.1572, 1.45, 1.813");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022743, 0.033034, 0.05216, 0.092908, 0.13952, 0.21624, 0.34459, 0.55847, 0.91487", \
            "0.02603, 0.034158, 0.051732, 0.092635, 0.13941, 0.21621, 0.34459, 0.55847, 0.91488", \
            "0.034605, 0.040801, 0.05536, 0.092721, 0.13931, 0.21621, 0.34461, 0.55848, 0.91488", \
            "0.05047, 0.058342, 0.070665, 0.10075, 0.14199, 0.21626, 0.34464, 0.55851, 0.91492", \
            "0.077361, 0.088578, 0.10563, 0.13365, 0.16502, 0.22767, 0.34658, 0.55876, 0.91494", \
            "0.12161, 0.13862, 0.1639, 0.20386, 0.23889, 0.28697, 0.38159, 0.5682, 0.91532", \
            "0.19258, 0.21909, 0.25829, 0.31887, 0.37017, 0.43575, 0.52153, 0.66234, 0.95349", \
            "0.30555, 0.34697, 0.40852, 0.50326, 0.5823, 0.68097, 0.80546, 0.96371, 1.1839");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01138, 0.01145, 0.01151, 0.01147, 0.01101, 0.009273, 0.004622, -0.005226, -0.02356", \
            "0.01114, 0.0112, 0.01128, 0.01128, 0.01088, 0.009214, 0.004649, -0.005119, -0.02339", \
            "0.01104, 0.01109, 0.01116, 0.01118, 0.01081, 0.009217, 0.004745, -0.004934, -0.02314", \
            "0.01094, 0.01098, 0.01104, 0.01106, 0.01075, 0.009288, 0.005004, -0.004484, -0.02253", \
            "0.01086, 0.01089, 0.01093, 0.01096, 0.01074, 0.009506, 0.005595, -0.003487, -0.02119", \
            "0.01085, 0.01086, 0.01088, 0.01091, 0.01079, 0.009932, 0.006713, -0.001537, -0.01849", \
            "0.01145, 0.01134, 0.01122, 0.01113, 0.01105, 0.0106, 0.008455, 0.001781, -0.01356", \
            "0.01451, 0.01405, 0.01346, 0.0128, 0.01243, 0.01201, 0.01087, 0.006581, -0.005584");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002949, 0.002961, 0.002979, 0.003007, 0.00303, 0.003058, 0.00309, 0.003125, 0.003162", \
            "0.002882, 0.00291, 0.002943, 0.002985, 0.003015, 0.003047, 0.003082, 0.003119, 0.003157", \
            "0.002854, 0.002887, 0.002931, 0.002984, 0.00302, 0.003057, 0.003095, 0.003134, 0.003173", \
            "0.002866, 0.002891, 0.002933, 0.002991, 0.003032, 0.003074, 0.003116, 0.003157, 0.003198", \
            "0.003051, 0.003036, 0.003033, 0.003057, 0.003084, 0.003117, 0.003155, 0.003192, 0.003231", \
            "0.003712, 0.003612, 0.003491, 0.003375, 0.003325, 0.003296, 0.003286, 0.003291, 0.003305", \
            "0.00547, 0.005239, 0.004904, 0.004471, 0.004202, 0.003967, 0.00378, 0.003644, 0.003555", \
            "0.009563, 0.009166, 0.008529, 0.007556, 0.006838, 0.006108, 0.005435, 0.004872, 0.004434");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12062, 0.15708, 0.2286, 0.38654, 0.56968, 0.87218, 1.3784, 2.2219, 3.6276", \
            "0.1323, 0.16867, 0.24044, 0.39899, 0.58255, 0.88541, 1.3919, 2.2356, 3.6414", \
            "0.14373, 0.17992, 0.25154, 0.41018, 0.59393, 0.897, 1.4037, 2.2475, 3.6535", \
            "0.16403, 0.20021, 0.27159, 0.43005, 0.61387, 0.91714, 1.4241, 2.2682, 3.6743", \
            "0.19144, 0.23334, 0.30848, 0.46669, 0.65038, 0.95367, 1.4608, 2.3052, 3.7116", \
            "0.22489, 0.27708, 0.36617, 0.538, 0.72177, 1.0249, 1.532, 2.3765, 3.7831", \
            "0.26351, 0.3332, 0.44714, 0.65253, 0.85866, 1.1694, 1.6758, 2.5198, 3.9261", \
            "0.32774, 0.41825, 0.56515, 0.82348, 1.0723, 1.4314, 1.9697, 2.8131, 4.2171");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.088838, 0.13716, 0.23358, 0.44851, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.088889, 0.13717, 0.23359, 0.44853, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.089014, 0.13721, 0.23359, 0.44854, 0.69856, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.092944, 0.13868, 0.23369, 0.44853, 0.69859, 1.112, 1.8042, 2.9577, 4.8803", \
            "0.11065, 0.15367, 0.24218, 0.44936, 0.69856, 1.112, 1.8042, 2.9578, 4.8803", \
            "0.14524, 0.19118, 0.27905, 0.47073, 0.7075, 1.1123, 1.8042, 2.9579, 4.8804", \
            "0.21709, 0.26554, 0.35691, 0.54908, 0.76612, 1.1451, 1.8117, 2.9579, 4.8805", \
            "0.33683, 0.39233, 0.49489, 0.70289, 0.92892, 1.2891, 1.9022, 2.9909, 4.8811");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027992, 0.035745, 0.050239, 0.080978, 0.1159, 0.17304, 0.2682, 0.42633, 0.68952", \
            "0.046054, 0.053467, 0.067774, 0.09851, 0.13346, 0.19063, 0.2858, 0.44394, 0.70713", \
            "0.061125, 0.070722, 0.085638, 0.11623, 0.15117, 0.20835, 0.30352, 0.46167, 0.72487", \
            "0.083453, 0.097015, 0.11789, 0.15168, 0.18652, 0.24364, 0.33879, 0.49693, 0.76012", \
            "0.11481, 0.13454, 0.16523, 0.21456, 0.25712, 0.31489, 0.40988, 0.56791, 0.83104", \
            "0.15596, 0.18476, 0.23031, 0.30438, 0.36816, 0.44925, 0.55301, 0.71073, 0.97348", \
            "0.20608, 0.24762, 0.31442, 0.42524, 0.52196, 0.64505, 0.80065, 0.99497, 1.2594", \
            "0.26161, 0.32047, 0.41657, 0.57926, 0.72388, 0.91049, 1.1479, 1.4431, 1.8078");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021517, 0.030944, 0.049125, 0.089071, 0.13543, 0.21209, 0.34044, 0.5543, 0.91065", \
            "0.024358, 0.032126, 0.049068, 0.089033, 0.13546, 0.2121, 0.34046, 0.55431, 0.91065", \
            "0.032626, 0.03878, 0.052881, 0.089484, 0.13551, 0.21216, 0.34047, 0.55432, 0.91066", \
            "0.047921, 0.055967, 0.068529, 0.097969, 0.13851, 0.21229, 0.34058, 0.55438, 0.91068", \
            "0.074061, 0.085629, 0.10311, 0.13161, 0.16258, 0.22447, 0.34261, 0.55452, 0.91076", \
            "0.11711, 0.13476, 0.16079, 0.2015, 0.23692, 0.28502, 0.37877, 0.56474, 0.91091", \
            "0.1862, 0.21386, 0.2543, 0.31605, 0.36785, 0.43383, 0.51983, 0.65989, 0.95021", \
            "0.29661, 0.34002, 0.40368, 0.50022, 0.57995, 0.67906, 0.80368, 0.96194, 1.1817");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009576, 0.009645, 0.009708, 0.009671, 0.009224, 0.007503, 0.002878, -0.006944, -0.02526", \
            "0.009308, 0.00937, 0.00945, 0.009461, 0.009066, 0.007421, 0.002886, -0.006853, -0.0251", \
            "0.00919, 0.009241, 0.009312, 0.009336, 0.008979, 0.007405, 0.002962, -0.006687, -0.02486", \
            "0.00908, 0.00912, 0.009176, 0.009204, 0.008902, 0.007456, 0.003199, -0.00626, -0.02428", \
            "0.008997, 0.009026, 0.009068, 0.009097, 0.008874, 0.007652, 0.003754, -0.005314, -0.02301", \
            "0.009051, 0.009045, 0.009051, 0.009062, 0.008935, 0.008056, 0.004803, -0.003487, -0.02048", \
            "0.009913, 0.009745, 0.009574, 0.009415, 0.00929, 0.008778, 0.006507, -0.0003404, -0.01586", \
            "0.01326, 0.01275, 0.0121, 0.01136, 0.0109, 0.01038, 0.009058, 0.004416, -0.00822");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002395, 0.002412, 0.00243, 0.002452, 0.002467, 0.002485, 0.002505, 0.002527, 0.00255", \
            "0.002358, 0.002404, 0.002455, 0.002506, 0.002535, 0.002562, 0.002588, 0.002614, 0.00264", \
            "0.002332, 0.002387, 0.002455, 0.002526, 0.002566, 0.002602, 0.002634, 0.002664, 0.002692", \
            "0.002341, 0.002385, 0.002452, 0.002537, 0.002588, 0.002635, 0.002675, 0.00271, 0.002742", \
            "0.002527, 0.00252, 0.002535, 0.002586, 0.002629, 0.002674, 0.002717, 0.002753, 0.002786", \
            "0.003193, 0.00309, 0.002974, 0.002875, 0.002842, 0.00283, 0.002832, 0.002843, 0.002857", \
            "0.004918, 0.004684, 0.004349, 0.003925, 0.003671, 0.003456, 0.00329, 0.00317, 0.00309", \
            "0.008842, 0.008452, 0.007831, 0.006888, 0.006197, 0.005501, 0.004866, 0.004339, 0.003928");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10412, 0.14059, 0.2121, 0.37004, 0.55319, 0.85569, 1.3619, 2.2054, 3.6111", \
            "0.11445, 0.15081, 0.22257, 0.38112, 0.56469, 0.86754, 1.374, 2.2177, 3.6236", \
            "0.12549, 0.16167, 0.23328, 0.39191, 0.57565, 0.87872, 1.3854, 2.2292, 3.6352", \
            "0.14631, 0.18299, 0.25441, 0.41288, 0.59669, 0.89995, 1.4069, 2.251, 3.6571", \
            "0.17406, 0.2196, 0.29733, 0.45571, 0.63943, 0.94273, 1.4498, 2.2942, 3.7006", \
            "0.21086, 0.27037, 0.36738, 0.54338, 0.72709, 1.0302, 1.5371, 2.3815, 3.7881", \
            "0.26571, 0.34223, 0.46753, 0.68765, 0.89915, 1.209, 1.7151, 2.5587, 3.9647", \
            "0.35542, 0.45352, 0.61359, 0.89591, 1.1637, 1.5379, 2.0784, 2.92, 4.3234");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.088826, 0.13716, 0.23358, 0.44851, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.088853, 0.13717, 0.23359, 0.44852, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.089185, 0.13725, 0.2336, 0.44853, 0.69856, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.097375, 0.14141, 0.23389, 0.44854, 0.69857, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.122, 0.16359, 0.24703, 0.45014, 0.69856, 1.112, 1.8042, 2.9578, 4.8804", \
            "0.16424, 0.21122, 0.29667, 0.47824, 0.70939, 1.1122, 1.8042, 2.9579, 4.8805", \
            "0.2339, 0.28882, 0.3865, 0.57688, 0.78351, 1.151, 1.8107, 2.9578, 4.8806", \
            "0.3396, 0.40692, 0.52576, 0.75163, 0.98052, 1.3272, 1.9195, 2.9909, 4.8806");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027223, 0.034381, 0.048092, 0.077948, 0.11237, 0.16909, 0.26388, 0.42172, 0.68469", \
            "0.044511, 0.051949, 0.065753, 0.095714, 0.13019, 0.18695, 0.28177, 0.43963, 0.7026", \
            "0.058131, 0.068197, 0.083468, 0.11346, 0.14794, 0.20472, 0.29956, 0.45743, 0.7204", \
            "0.077833, 0.092315, 0.11419, 0.14882, 0.18331, 0.24003, 0.33488, 0.49274, 0.75572", \
            "0.10465, 0.12603, 0.15859, 0.20979, 0.25328, 0.31131, 0.40595, 0.5637, 0.82666", \
            "0.13845, 0.16996, 0.21866, 0.29609, 0.36174, 0.44428, 0.54906, 0.70651, 0.9691", \
            "0.17682, 0.22268, 0.2946, 0.41099, 0.51088, 0.63667, 0.79437, 0.9903, 1.2549", \
            "0.21285, 0.27848, 0.38283, 0.55476, 0.70474, 0.89601, 1.1373, 1.4354, 1.8021");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018255, 0.027208, 0.045048, 0.084881, 0.13124, 0.20789, 0.33619, 0.54998, 0.90624", \
            "0.022039, 0.029236, 0.045498, 0.084908, 0.13128, 0.20789, 0.3362, 0.54999, 0.90624", \
            "0.030397, 0.036622, 0.049925, 0.085615, 0.13135, 0.20791, 0.33623, 0.55, 0.90625", \
            "0.045303, 0.053661, 0.066581, 0.09496, 0.13489, 0.20809, 0.3363, 0.55003, 0.90628", \
            "0.070782, 0.082878, 0.10085, 0.12983, 0.16006, 0.22098, 0.33844, 0.55009, 0.9064", \
            "0.11266, 0.13121, 0.15806, 0.1994, 0.23505, 0.28299, 0.37576, 0.5611, 0.90659", \
            "0.18006, 0.20916, 0.25089, 0.3136, 0.36577, 0.43198, 0.51812, 0.65726, 0.94673", \
            "0.28878, 0.33447, 0.40008, 0.4979, 0.57801, 0.67724, 0.80183, 0.95998, 1.1794");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007384, 0.007452, 0.007515, 0.007485, 0.00706, 0.005385, 0.000824, -0.008932, -0.02719", \
            "0.007228, 0.00729, 0.007371, 0.007388, 0.007016, 0.00542, 0.0009541, -0.008713, -0.0269", \
            "0.007166, 0.007216, 0.007288, 0.007318, 0.006983, 0.005457, 0.001085, -0.00849, -0.02661", \
            "0.007103, 0.007142, 0.007198, 0.00723, 0.006946, 0.005544, 0.001352, -0.008038, -0.026", \
            "0.007083, 0.007103, 0.007136, 0.00716, 0.006943, 0.005743, 0.001883, -0.007141, -0.02479", \
            "0.00735, 0.007299, 0.007257, 0.00722, 0.007065, 0.006158, 0.002873, -0.005448, -0.02246", \
            "0.008648, 0.008401, 0.008126, 0.00784, 0.007628, 0.007007, 0.004581, -0.002461, -0.01816", \
            "0.01212, 0.0116, 0.01093, 0.0101, 0.00956, 0.008906, 0.007336, 0.002282, -0.01087");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001822, 0.001867, 0.001905, 0.001935, 0.00195, 0.001963, 0.001975, 0.001988, 0.002", \
            "0.001819, 0.001906, 0.001998, 0.002078, 0.002116, 0.002145, 0.002169, 0.002188, 0.002205", \
            "0.001789, 0.001879, 0.001989, 0.002097, 0.002151, 0.002193, 0.002226, 0.002251, 0.002272", \
            "0.001795, 0.00186, 0.001962, 0.002086, 0.002157, 0.002215, 0.00226, 0.002294, 0.002321", \
            "0.001988, 0.001985, 0.002018, 0.002103, 0.002168, 0.00223, 0.002283, 0.002323, 0.002354", \
            "0.002669, 0.002556, 0.002437, 0.002354, 0.00234, 0.002349, 0.002369, 0.002391, 0.002409", \
            "0.004383, 0.004132, 0.003783, 0.003358, 0.003116, 0.002923, 0.002781, 0.002682, 0.002615", \
            "0.008186, 0.007783, 0.007154, 0.006218, 0.005542, 0.004873, 0.004274, 0.003784, 0.003405");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073012, 0.11027, 0.18254, 0.34107, 0.52446, 0.82712, 1.3334, 2.177, 3.5828", \
            "0.081785, 0.1184, 0.19082, 0.3502, 0.53422, 0.83743, 1.3442, 2.188, 3.594", \
            "0.093889, 0.12947, 0.20129, 0.36052, 0.54471, 0.84821, 1.3552, 2.1993, 3.6054", \
            "0.11713, 0.15418, 0.22448, 0.38275, 0.56672, 0.87027, 1.3776, 2.2219, 3.6283", \
            "0.1489, 0.19709, 0.27491, 0.43065, 0.61351, 0.91638, 1.4234, 2.2678, 3.6743", \
            "0.19256, 0.25502, 0.3564, 0.53197, 0.71225, 1.0129, 1.5182, 2.3616, 3.7677", \
            "0.25503, 0.33459, 0.46571, 0.69578, 0.91041, 1.2138, 1.7145, 2.5542, 3.9577", \
            "0.34732, 0.44941, 0.61675, 0.9143, 1.1968, 1.5849, 2.1215, 2.9521, 4.3476");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087925, 0.13694, 0.23357, 0.44851, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.085963, 0.13635, 0.23354, 0.44853, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.089209, 0.13545, 0.23335, 0.44853, 0.69855, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.10329, 0.14397, 0.23356, 0.44852, 0.69858, 1.112, 1.8041, 2.9577, 4.8803", \
            "0.12836, 0.17424, 0.25257, 0.45012, 0.69856, 1.112, 1.8042, 2.9578, 4.8804", \
            "0.1664, 0.22116, 0.31274, 0.48799, 0.71184, 1.1119, 1.8042, 2.9578, 4.8804", \
            "0.22883, 0.29548, 0.40734, 0.60795, 0.80857, 1.1623, 1.8108, 2.9578, 4.8806", \
            "0.33305, 0.41506, 0.55278, 0.80331, 1.0438, 1.3859, 1.9549, 2.9985, 4.8804");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023468, 0.030478, 0.043963, 0.073542, 0.1078, 0.16437, 0.25904, 0.41679, 0.67968", \
            "0.039546, 0.048028, 0.061628, 0.091353, 0.12569, 0.18232, 0.27703, 0.43481, 0.69771", \
            "0.050784, 0.06252, 0.079291, 0.10912, 0.14347, 0.20012, 0.29485, 0.45264, 0.71556", \
            "0.066464, 0.083527, 0.10783, 0.14445, 0.17883, 0.23545, 0.33018, 0.48797, 0.75089", \
            "0.086735, 0.11203, 0.14843, 0.203, 0.24812, 0.30669, 0.40121, 0.55894, 0.82184", \
            "0.11041, 0.14775, 0.20229, 0.28514, 0.35348, 0.43817, 0.54431, 0.70168, 0.96427", \
            "0.13338, 0.18779, 0.26845, 0.39319, 0.49741, 0.62673, 0.78714, 0.98488, 1.25", \
            "0.14551, 0.22341, 0.34075, 0.52558, 0.68249, 0.87954, 1.1254, 1.427, 1.7959");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013918, 0.022828, 0.040627, 0.080392, 0.12669, 0.20327, 0.33148, 0.54518, 0.90135", \
            "0.019984, 0.026067, 0.041436, 0.080441, 0.12671, 0.20328, 0.33149, 0.54519, 0.90135", \
            "0.028296, 0.034786, 0.046864, 0.081452, 0.12674, 0.20331, 0.33152, 0.5452, 0.90136", \
            "0.042724, 0.051487, 0.064687, 0.091717, 0.13079, 0.20359, 0.33159, 0.54525, 0.90139", \
            "0.067317, 0.08011, 0.098603, 0.12792, 0.15726, 0.21711, 0.33419, 0.54543, 0.90152", \
            "0.10808, 0.12758, 0.15522, 0.19714, 0.23302, 0.28056, 0.3722, 0.55697, 0.90187", \
            "0.17493, 0.20514, 0.24764, 0.31093, 0.36336, 0.42971, 0.51614, 0.65412, 0.94277", \
            "0.28529, 0.3319, 0.39809, 0.49587, 0.57583, 0.67505, 0.79965, 0.95767, 1.1765");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006895, 0.007014, 0.007125, 0.007142, 0.006767, 0.005181, 0.0007366, -0.008904, -0.02707", \
            "0.006706, 0.006793, 0.006916, 0.006997, 0.006689, 0.005196, 0.0008606, -0.008678, -0.02677", \
            "0.006691, 0.006741, 0.006831, 0.006912, 0.006641, 0.005221, 0.0009857, -0.008456, -0.02647", \
            "0.006776, 0.006776, 0.006804, 0.006842, 0.006604, 0.005297, 0.001237, -0.008018, -0.02587", \
            "0.007074, 0.007009, 0.006949, 0.006892, 0.006664, 0.00551, 0.001752, -0.007154, -0.0247", \
            "0.007828, 0.007671, 0.007485, 0.007268, 0.007012, 0.006048, 0.00277, -0.005493, -0.02243", \
            "0.00957, 0.009259, 0.008876, 0.008398, 0.008028, 0.007235, 0.004659, -0.002474, -0.01821", \
            "0.01344, 0.01287, 0.01214, 0.01122, 0.01056, 0.009724, 0.007886, 0.002527, -0.01089");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0003556, -0.0002085, -9.7e-5, -2.485e-5, 1.811e-6, 1.921e-5, 3.028e-5, 3.727e-5, 4.174e-5", \
            "-0.0005046, -0.0003412, -0.0001701, -2.784e-5, 3.242e-5, 7.402e-5, 0.0001016, 0.0001191, 0.0001302", \
            "-0.000556, -0.0004156, -0.0002402, -6.844e-5, 1.192e-5, 6.993e-5, 0.0001095, 0.0001352, 0.0001515", \
            "-0.0005445, -0.0004596, -0.0003159, -0.0001351, -3.517e-5, 4.324e-5, 9.901e-5, 0.0001365, 0.0001608", \
            "-0.000321, -0.0003359, -0.0002917, -0.0001696, -7.594e-5, 1.076e-5, 8.063e-5, 0.0001287, 0.000161", \
            "0.0004204, 0.0002578, 0.0001103, 3.564e-5, 4.311e-5, 7.761e-5, 0.0001201, 0.0001578, 0.0001831", \
            "0.002251, 0.001901, 0.001464, 0.0009963, 0.0007598, 0.0005874, 0.0004728, 0.0003988, 0.0003498", \
            "0.006288, 0.005722, 0.004912, 0.003821, 0.003106, 0.002443, 0.001876, 0.001425, 0.001079");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00358091;
      rise_capacitance : 0.00356157;
      fall_capacitance : 0.00358091;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001785, -0.001929, -0.001979, -0.002022, -0.002057, -0.002085, -0.002108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00179, 0.001931, 0.001981, 0.002024, 0.002059, 0.002087, 0.00211");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00359256;
      rise_capacitance : 0.0035764;
      fall_capacitance : 0.00359256;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001704, -0.001922, -0.001988, -0.002039, -0.002076, -0.002103, -0.002124");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001743, 0.001929, 0.001992, 0.002042, 0.002079, 0.002106, 0.002127");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00360964;
      rise_capacitance : 0.00359571;
      fall_capacitance : 0.00360964;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001804, -0.002021, -0.002069, -0.002104, -0.002129, -0.002148, -0.002162");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002069, 0.002086, 0.002104, 0.002124, 0.002142, 0.002157, 0.002171");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374906;
      rise_capacitance : 0.00374894;
      fall_capacitance : 0.00374906;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004604, -0.0004604, -0.0004604, -0.0004604, -0.0004603, -0.0004603, -0.0004601");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000461, 0.000461, 0.000461, 0.000461, 0.0004611, 0.0004611, 0.0004613");
        }
      }
    }
  }
}
