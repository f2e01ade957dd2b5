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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 329.89;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 332.486;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 317.371;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 335.393;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 377.745;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 311.444;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 304.9;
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
          values ("0.166442, 0.17682, 0.194528, 0.232147, 0.275353, 0.346521, 0.465507, 0.663712, 0.993992", \
            "0.197823, 0.208219, 0.225971, 0.263748, 0.307019, 0.378173, 0.497148, 0.695344, 1.02562", \
            "0.220306, 0.230702, 0.248451, 0.286227, 0.329736, 0.401116, 0.520066, 0.718246, 1.0485", \
            "0.252823, 0.263216, 0.280969, 0.318701, 0.362183, 0.433445, 0.553106, 0.751236, 1.08147", \
            "0.298618, 0.309015, 0.326761, 0.364493, 0.407921, 0.479128, 0.59897, 0.796918, 1.12809", \
            "0.362605, 0.373017, 0.390761, 0.428472, 0.471901, 0.543176, 0.662786, 0.86116, 1.19052", \
            "0.451301, 0.461787, 0.479542, 0.517263, 0.560647, 0.631828, 0.751057, 0.949699, 1.27928");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0163347, 0.0266804, 0.0492274, 0.102001, 0.164138, 0.267135, 0.439731, 0.72745, 1.207", \
            "0.0163425, 0.0267169, 0.0492434, 0.10209, 0.164213, 0.267184, 0.439761, 0.727466, 1.207", \
            "0.0163602, 0.026718, 0.0492418, 0.102088, 0.164283, 0.267207, 0.439755, 0.727462, 1.20702", \
            "0.0163721, 0.0267088, 0.0492828, 0.102099, 0.164285, 0.267209, 0.440065, 0.727611, 1.20709", \
            "0.0163697, 0.0267281, 0.0493034, 0.102082, 0.164184, 0.267282, 0.439972, 0.727933, 1.20752", \
            "0.0164873, 0.0267959, 0.0493094, 0.102104, 0.164242, 0.267228, 0.440103, 0.72805, 1.20799", \
            "0.0168295, 0.0270307, 0.0494224, 0.102091, 0.164184, 0.267395, 0.439889, 0.727677, 1.20747");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.145744, 0.155417, 0.170706, 0.201189, 0.235669, 0.29236, 0.3871, 0.544889, 0.807806", \
            "0.17658, 0.186267, 0.201597, 0.232245, 0.266705, 0.323383, 0.418118, 0.5759, 0.838816", \
            "0.198472, 0.208159, 0.223486, 0.25411, 0.288786, 0.34584, 0.440541, 0.598326, 0.86123", \
            "0.228786, 0.238474, 0.253807, 0.284414, 0.319159, 0.376476, 0.472584, 0.630342, 0.893203", \
            "0.269221, 0.278914, 0.294249, 0.324845, 0.359563, 0.416812, 0.512554, 0.669641, 0.932302", \
            "0.321098, 0.33081, 0.346162, 0.376781, 0.411449, 0.468605, 0.563975, 0.722959, 0.987093", \
            "0.383944, 0.393715, 0.409117, 0.439763, 0.474435, 0.531488, 0.62695, 0.785196, 1.04896");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.014552, 0.0228039, 0.0393608, 0.0778122, 0.123614, 0.199975, 0.328133, 0.541815, 0.897973", \
            "0.0145488, 0.022818, 0.0393971, 0.0779237, 0.123639, 0.200027, 0.328167, 0.541828, 0.897979", \
            "0.0145479, 0.0228205, 0.0394188, 0.0779277, 0.123732, 0.200083, 0.328243, 0.541877, 0.898009", \
            "0.0145796, 0.0228416, 0.0393992, 0.07787, 0.123689, 0.200209, 0.328535, 0.542053, 0.898045", \
            "0.0146226, 0.0228742, 0.0394517, 0.0779091, 0.12367, 0.200118, 0.328441, 0.542268, 0.89847", \
            "0.0147397, 0.022967, 0.0395307, 0.0779705, 0.123717, 0.200267, 0.328554, 0.542579, 0.898639", \
            "0.0150237, 0.0232251, 0.0396653, 0.0780347, 0.123847, 0.200284, 0.328599, 0.542249, 0.898979");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0140244, 0.0141675, 0.0143351, 0.0144992, 0.0145776, 0.014636, 0.0146794, 0.0147157, 0.0147477", \
            "0.0139644, 0.0141078, 0.0142761, 0.0144425, 0.0145208, 0.0145793, 0.0146227, 0.014658, 0.0146901", \
            "0.0139373, 0.0140802, 0.014248, 0.0144133, 0.0144939, 0.0145584, 0.0145999, 0.0146342, 0.0146653", \
            "0.0139058, 0.0140483, 0.0142155, 0.0143804, 0.0144624, 0.0145309, 0.0145824, 0.0146139, 0.0146442", \
            "0.013868, 0.0140094, 0.014175, 0.0143381, 0.0144177, 0.0144834, 0.014582, 0.0145117, 0.0148024", \
            "0.0138273, 0.0139652, 0.0141273, 0.0142883, 0.0143688, 0.0144396, 0.0145126, 0.0147098, 0.0145753", \
            "0.0138181, 0.0139476, 0.014103, 0.0142624, 0.0143443, 0.0144175, 0.0145031, 0.0145703, 0.0149616");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.01451, 0.0147109, 0.0149058, 0.0150538, 0.0151158, 0.015163, 0.0152022, 0.0152371, 0.0152704", \
            "0.0144055, 0.0146064, 0.0148019, 0.0149521, 0.0150144, 0.0150614, 0.0151004, 0.0151352, 0.0151684", \
            "0.01435, 0.0145502, 0.0147452, 0.0148964, 0.0149685, 0.0150295, 0.0150681, 0.0151025, 0.0151354", \
            "0.0142901, 0.014489, 0.0146827, 0.0148325, 0.0148997, 0.014951, 0.014983, 0.0150182, 0.0150514", \
            "0.0142292, 0.0144249, 0.0146169, 0.0147666, 0.0148333, 0.014889, 0.0150294, 0.014961, 0.0149392", \
            "0.0141765, 0.0143656, 0.0145549, 0.0147061, 0.014774, 0.014834, 0.0148889, 0.0151404, 0.0153781", \
            "0.0141711, 0.0143487, 0.0145337, 0.0146887, 0.0147594, 0.0148148, 0.0148546, 0.0150012, 0.0151999");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.145081, 0.15555, 0.173275, 0.21086, 0.254019, 0.325113, 0.443992, 0.642057, 0.972167", \
            "0.176016, 0.186503, 0.20426, 0.241979, 0.285179, 0.356271, 0.475146, 0.673204, 1.00331", \
            "0.199189, 0.209674, 0.227429, 0.265133, 0.308559, 0.37975, 0.498596, 0.696693, 1.02679", \
            "0.23335, 0.24384, 0.261596, 0.299297, 0.342729, 0.413931, 0.5337, 0.731672, 1.0617", \
            "0.281361, 0.291867, 0.309613, 0.347303, 0.390711, 0.461787, 0.580628, 0.778564, 1.10854", \
            "0.344404, 0.354979, 0.37272, 0.410383, 0.453745, 0.524815, 0.64377, 0.841471, 1.16686", \
            "0.420259, 0.431055, 0.448847, 0.486459, 0.529813, 0.600849, 0.71972, 0.916556, 1.24421");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0165238, 0.0268389, 0.0492871, 0.102007, 0.164137, 0.267135, 0.439731, 0.72745, 1.207", \
            "0.0165415, 0.0268651, 0.0493287, 0.102094, 0.164214, 0.267169, 0.43975, 0.727456, 1.207", \
            "0.0165566, 0.0268656, 0.0492998, 0.102098, 0.164283, 0.267238, 0.439834, 0.727509, 1.20702", \
            "0.0165813, 0.0268975, 0.0493534, 0.102098, 0.164285, 0.267191, 0.440071, 0.727625, 1.20709", \
            "0.0167, 0.0269659, 0.0493911, 0.102086, 0.164283, 0.267283, 0.439933, 0.727735, 1.20744", \
            "0.017084, 0.0272346, 0.0494694, 0.102124, 0.164303, 0.267224, 0.439904, 0.727592, 1.20741", \
            "0.0180477, 0.0279047, 0.049824, 0.102254, 0.164291, 0.267408, 0.440035, 0.727991, 1.20793");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.149797, 0.159586, 0.174897, 0.205347, 0.239787, 0.296418, 0.39108, 0.548773, 0.811578", \
            "0.181953, 0.191763, 0.207137, 0.23779, 0.272352, 0.328981, 0.423643, 0.581345, 0.84416", \
            "0.204864, 0.214675, 0.230045, 0.260708, 0.29551, 0.35254, 0.447156, 0.604856, 0.86768", \
            "0.23735, 0.247162, 0.26253, 0.293167, 0.327933, 0.385361, 0.481148, 0.638909, 0.901765", \
            "0.280062, 0.289879, 0.305255, 0.335887, 0.370598, 0.427868, 0.523368, 0.684002, 0.941599", \
            "0.332164, 0.34199, 0.357373, 0.387991, 0.422697, 0.479887, 0.575232, 0.733596, 0.993035", \
            "0.39109, 0.400927, 0.416313, 0.446944, 0.481623, 0.538752, 0.633894, 0.792336, 1.04551");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0148643, 0.0230054, 0.0394567, 0.0778337, 0.12362, 0.199976, 0.328133, 0.541815, 0.897973", \
            "0.0148795, 0.0230266, 0.0395301, 0.077947, 0.123701, 0.199997, 0.328172, 0.54184, 0.897987", \
            "0.0148767, 0.0230407, 0.0395247, 0.0779511, 0.123747, 0.200171, 0.32825, 0.541888, 0.898011", \
            "0.0148753, 0.0230451, 0.0394827, 0.0779501, 0.123761, 0.200251, 0.328595, 0.542106, 0.898116", \
            "0.0148814, 0.0230436, 0.0395269, 0.0779338, 0.123656, 0.200051, 0.328611, 0.542459, 0.89865", \
            "0.0148944, 0.0230584, 0.0395382, 0.0779234, 0.12373, 0.200081, 0.328564, 0.542403, 0.898881", \
            "0.014921, 0.0230721, 0.0395168, 0.0779524, 0.123757, 0.200189, 0.328411, 0.542459, 0.898736");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0119256, 0.0120696, 0.0122387, 0.0124038, 0.0124797, 0.0125339, 0.0125707, 0.0125979, 0.0126195", \
            "0.0117931, 0.0119372, 0.0121081, 0.0122809, 0.0123598, 0.0124127, 0.0124495, 0.0124767, 0.0124984", \
            "0.0117241, 0.011867, 0.0120361, 0.0122068, 0.0123015, 0.0123806, 0.0124156, 0.0124439, 0.0124653", \
            "0.0116627, 0.0118035, 0.0119695, 0.0121367, 0.0122265, 0.0123024, 0.0124282, 0.0124516, 0.0124696", \
            "0.0116405, 0.0117761, 0.0119358, 0.0120977, 0.0121845, 0.0122625, 0.0123734, 0.0125764, 0.0126036", \
            "0.0117277, 0.0118518, 0.0120011, 0.0121583, 0.0122442, 0.0123244, 0.0124306, 0.0125771, 0.0127227", \
            "0.0120695, 0.0121753, 0.0123102, 0.0124611, 0.0125483, 0.0126269, 0.0127107, 0.0127873, 0.0128127");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0125524, 0.0127531, 0.0129462, 0.0130907, 0.0131497, 0.0131916, 0.0132228, 0.0132469, 0.013269", \
            "0.0125869, 0.0127877, 0.0129819, 0.0131314, 0.0131894, 0.0132324, 0.0132647, 0.0132909, 0.0133142", \
            "0.0126128, 0.0128137, 0.0130088, 0.0131624, 0.0132404, 0.0133094, 0.0133309, 0.0133582, 0.0133827", \
            "0.0126309, 0.0128314, 0.0130258, 0.0131754, 0.0132425, 0.0133146, 0.0135152, 0.0135478, 0.0135778", \
            "0.0126407, 0.0128404, 0.0130338, 0.0131825, 0.0132507, 0.013303, 0.013306, 0.0137362, 0.0134991", \
            "0.0126558, 0.0128547, 0.0130465, 0.0131925, 0.0132589, 0.0133056, 0.0134542, 0.0133815, 0.0133072", \
            "0.0126893, 0.0128872, 0.0130765, 0.0132169, 0.0132797, 0.0133233, 0.0134972, 0.0135637, 0.0134112");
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
          values ("0.00134385, 0.00112763, 0.00118564, 0.00144832, 0.00215731, 0.00382295, 0.00747998");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0050139, 0.00490175, 0.00499609, 0.00529108, 0.00602866, 0.0077189, 0.0113972");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.096, 0.104, 0.164, 0.271", \
            "0.211, 0.195, 0.222, 0.2785", \
            "0.2905, 0.2595, 0.2725, 0.3065", \
            "0.3775, 0.3345, 0.3345, 0.3535");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.045, -0.071, -0.139, -0.206", \
            "0.152, 0.031, -0.041, -0.116", \
            "0.218, 0.0905, 0.014, -0.064", \
            "0.28, 0.147, 0.066, -0.015");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.09, -0.06, -0.0415, -0.0195", \
            "-0.2055, -0.1715, -0.1545, -0.1335", \
            "-0.2855, -0.2445, -0.2275, -0.2075", \
            "-0.3735, -0.3245, -0.3055, -0.2855");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.036, 0.078, 0.15, 0.226", \
            "-0.146, -0.026, 0.048, 0.126", \
            "-0.212, -0.086, -0.009, 0.0705", \
            "-0.2735, -0.1425, -0.0615, 0.0215");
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
          values ("0.00560122, 0.00529964, 0.00534778, 0.00565907, 0.00653856, 0.00862588, 0.013237");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0093796, 0.00913702, 0.00921147, 0.00954619, 0.0104406, 0.0125284, 0.0171349");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.076, 0.193, 0.283, 0.356");
        }
      }
    }
  }
}
