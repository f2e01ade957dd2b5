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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 58.5836;
    leakage_power () {
      when : "!A&!B&Y";
      value : 47.1797;
    }
    leakage_power () {
      when : "!A&B&Y";
      value : 40.6578;
    }
    leakage_power () {
      when : "A&!B&Y";
      value : 38.3073;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 108.19;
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
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0221395, 0.0310963, 0.0481716, 0.0854223, 0.128494, 0.199587, 0.318534, 0.516718, 0.846987", \
            "0.0448284, 0.0602456, 0.0812252, 0.118688, 0.161953, 0.233218, 0.352297, 0.550571, 0.880904", \
            "0.0566837, 0.0783926, 0.108205, 0.152191, 0.195466, 0.26672, 0.385855, 0.584184, 0.914555", \
            "0.0715609, 0.102289, 0.145493, 0.209667, 0.262521, 0.334404, 0.453444, 0.651821, 0.982196", \
            "0.0885206, 0.131533, 0.193494, 0.288016, 0.366479, 0.464135, 0.589674, 0.787762, 1.11808", \
            "0.104656, 0.164159, 0.251354, 0.387944, 0.504112, 0.650099, 0.832982, 1.06002, 1.39036", \
            "0.113054, 0.194385, 0.315333, 0.508305, 0.676061, 0.891402, 1.16518, 1.50561, 1.92652");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0141008, 0.0260773, 0.0500444, 0.103588, 0.16593, 0.269033, 0.441672, 0.729403, 1.20895", \
            "0.0313369, 0.0405469, 0.0568689, 0.104325, 0.166012, 0.26908, 0.441697, 0.729414, 1.20896", \
            "0.0452701, 0.0580773, 0.0761031, 0.114341, 0.168982, 0.269206, 0.441774, 0.729458, 1.20899", \
            "0.0672296, 0.0860244, 0.111827, 0.150979, 0.194165, 0.279809, 0.442446, 0.729625, 1.20908", \
            "0.101913, 0.129318, 0.167714, 0.224512, 0.27223, 0.339927, 0.474867, 0.73548, 1.20944", \
            "0.157869, 0.197221, 0.253411, 0.338446, 0.40857, 0.496629, 0.61194, 0.821472, 1.23593", \
            "0.251609, 0.306893, 0.387738, 0.512639, 0.617987, 0.749567, 0.914309, 1.12326, 1.4487");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0291274, 0.0422627, 0.0673739, 0.122277, 0.185798, 0.290664, 0.466125, 0.758477, 1.24568", \
            "0.0536168, 0.0711066, 0.097069, 0.152244, 0.21604, 0.321166, 0.496829, 0.789323, 1.27662", \
            "0.0685816, 0.0924049, 0.126485, 0.182985, 0.246664, 0.351773, 0.527491, 0.820052, 1.3074", \
            "0.0894454, 0.122398, 0.170065, 0.243877, 0.309278, 0.414035, 0.589474, 0.882009, 1.36936", \
            "0.118224, 0.163412, 0.230102, 0.33482, 0.424622, 0.540651, 0.715252, 1.00708, 1.49403", \
            "0.157907, 0.219398, 0.311236, 0.458657, 0.586995, 0.752113, 0.965872, 1.25975, 1.74518", \
            "0.213265, 0.296363, 0.421647, 0.62536, 0.805963, 1.04197, 1.34856, 1.74121, 2.25278");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0194682, 0.0357517, 0.0682221, 0.14073, 0.225129, 0.364707, 0.598419, 0.987937, 1.63713", \
            "0.0332338, 0.0449014, 0.0710834, 0.140757, 0.225198, 0.364723, 0.598445, 0.98795, 1.63714", \
            "0.0467401, 0.0620853, 0.0852432, 0.144978, 0.225312, 0.36485, 0.598502, 0.987965, 1.63714", \
            "0.0682325, 0.0896152, 0.120016, 0.171511, 0.239034, 0.366974, 0.598648, 0.988079, 1.63722", \
            "0.102138, 0.132387, 0.175507, 0.242028, 0.301497, 0.405425, 0.609751, 0.988488, 1.6374", \
            "0.157129, 0.199413, 0.260625, 0.35565, 0.436728, 0.543228, 0.70659, 1.02927, 1.64052", \
            "0.249706, 0.30824, 0.393954, 0.52923, 0.64604, 0.795587, 0.990314, 1.25914, 1.76452");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00223735, 0.00243711, 0.00259294, 0.00269373, 0.00273082, 0.00275493, 0.00277006, 0.00277888, 0.00278513", \
            "0.00208449, 0.00214825, 0.00227859, 0.00245988, 0.00256298, 0.0026439, 0.00270305, 0.0027419, 0.0027672", \
            "0.00223132, 0.00221199, 0.00224873, 0.00237023, 0.00247183, 0.00256887, 0.00264803, 0.00270592, 0.00274427", \
            "0.00266881, 0.00254167, 0.00244222, 0.00241253, 0.00244875, 0.0025168, 0.00259601, 0.00266296, 0.00271341", \
            "0.00373451, 0.00345238, 0.00315394, 0.00287008, 0.00274273, 0.00267373, 0.00266101, 0.00268508, 0.00271775", \
            "0.00611281, 0.005618, 0.0050146, 0.0043197, 0.00389952, 0.00352763, 0.00323607, 0.00304239, 0.00293449", \
            "0.0111692, 0.0104149, 0.00938564, 0.00802981, 0.0071072, 0.00618066, 0.00530447, 0.00455234, 0.00396929");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00156973, 0.00174092, 0.00187414, 0.00196198, 0.00199492, 0.00201644, 0.00203023, 0.00203888, 0.00204434", \
            "0.00137866, 0.00144454, 0.00156685, 0.00173225, 0.00182616, 0.0019006, 0.00195467, 0.00199111, 0.00201471", \
            "0.00150483, 0.00149581, 0.00153512, 0.00164783, 0.00174062, 0.00182962, 0.00190221, 0.00195532, 0.00199146", \
            "0.00190831, 0.00179942, 0.00171355, 0.00168816, 0.00172052, 0.0017817, 0.00185311, 0.00191475, 0.00196213", \
            "0.00292164, 0.00265946, 0.00238594, 0.00212253, 0.00200185, 0.00193371, 0.00191782, 0.00193699, 0.00196587", \
            "0.00523599, 0.00474237, 0.00416205, 0.00350642, 0.00310793, 0.00275173, 0.00246948, 0.00228009, 0.00217232", \
            "0.0102282, 0.00943548, 0.00838876, 0.00706482, 0.00618279, 0.00529696, 0.00445477, 0.0037276, 0.00316217");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0261003, 0.0350103, 0.0520894, 0.0894231, 0.132566, 0.203731, 0.322742, 0.520978, 0.851287", \
            "0.0532347, 0.0663502, 0.0854806, 0.122976, 0.166196, 0.237444, 0.35653, 0.554817, 0.885157", \
            "0.0691703, 0.0876323, 0.114631, 0.156635, 0.199894, 0.271106, 0.390199, 0.588481, 0.918833", \
            "0.0899766, 0.116317, 0.15549, 0.216197, 0.267431, 0.339021, 0.457987, 0.656251, 0.986563", \
            "0.115279, 0.152401, 0.208867, 0.298327, 0.374246, 0.469888, 0.594378, 0.792429, 1.12258", \
            "0.143477, 0.194953, 0.27457, 0.404036, 0.516416, 0.659264, 0.839633, 1.06489, 1.39504", \
            "0.17024, 0.240728, 0.350975, 0.533591, 0.69571, 0.906184, 1.17597, 1.51342, 1.93205");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0182323, 0.0302952, 0.0543582, 0.108022, 0.170444, 0.273635, 0.446366, 0.734196, 1.21385", \
            "0.0330298, 0.0419015, 0.0599365, 0.108619, 0.170497, 0.273679, 0.446398, 0.734214, 1.21386", \
            "0.0475788, 0.0598237, 0.0775876, 0.117663, 0.173224, 0.273703, 0.446392, 0.734207, 1.21388", \
            "0.0705683, 0.0885354, 0.113701, 0.152625, 0.197124, 0.283867, 0.447164, 0.734395, 1.21395", \
            "0.105785, 0.132659, 0.170324, 0.22649, 0.273966, 0.342529, 0.478481, 0.740239, 1.21435", \
            "0.160057, 0.199748, 0.256161, 0.34089, 0.410692, 0.498398, 0.614057, 0.824734, 1.24059", \
            "0.246892, 0.304406, 0.387165, 0.513855, 0.619772, 0.751451, 0.916169, 1.12501, 1.45177");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0350588, 0.0479089, 0.0727785, 0.127519, 0.190981, 0.295808, 0.471244, 0.763581, 1.25077", \
            "0.0609404, 0.0761632, 0.101637, 0.15682, 0.22055, 0.325608, 0.501218, 0.793672, 1.28094", \
            "0.0776024, 0.0974911, 0.128378, 0.184866, 0.248731, 0.353911, 0.529646, 0.822203, 1.30954", \
            "0.0997883, 0.128381, 0.170252, 0.23926, 0.305347, 0.410771, 0.586646, 0.879365, 1.36681", \
            "0.127865, 0.169718, 0.230148, 0.324643, 0.408643, 0.524503, 0.701063, 0.994014, 1.4816", \
            "0.167555, 0.226035, 0.31208, 0.44706, 0.563531, 0.716131, 0.924157, 1.22314, 1.71123", \
            "0.225941, 0.30626, 0.42587, 0.616693, 0.782672, 0.997294, 1.27813, 1.65179, 2.16996");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0194836, 0.0357422, 0.068228, 0.14073, 0.225129, 0.364708, 0.59842, 0.987937, 1.63713", \
            "0.0264576, 0.0400748, 0.0695351, 0.140806, 0.22517, 0.364751, 0.598438, 0.98795, 1.63714", \
            "0.0368184, 0.0518193, 0.0783479, 0.14338, 0.225287, 0.364846, 0.598508, 0.987981, 1.63716", \
            "0.056857, 0.0745903, 0.10372, 0.161521, 0.234865, 0.366625, 0.598694, 0.988044, 1.63724", \
            "0.0925198, 0.115228, 0.15074, 0.214223, 0.280183, 0.394533, 0.607699, 0.988333, 1.63736", \
            "0.149173, 0.180879, 0.229239, 0.309261, 0.384902, 0.496749, 0.679098, 1.02066, 1.64057", \
            "0.23605, 0.281685, 0.351697, 0.463899, 0.563199, 0.698119, 0.893027, 1.192, 1.73604");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00462852, 0.00470718, 0.00477331, 0.0048252, 0.0048508, 0.00487342, 0.00489656, 0.0049184, 0.00494168", \
            "0.00450089, 0.00454305, 0.00462029, 0.00472579, 0.00478889, 0.00484382, 0.00488999, 0.00492886, 0.00496219", \
            "0.00461868, 0.00460705, 0.00462559, 0.00469329, 0.0047529, 0.00481384, 0.00486802, 0.00491492, 0.00495431", \
            "0.00500718, 0.00491755, 0.0048323, 0.00478521, 0.00479183, 0.0048227, 0.00486692, 0.00490988, 0.00495038", \
            "0.00598717, 0.00578775, 0.00553991, 0.00527265, 0.0051373, 0.00504521, 0.00499951, 0.0049896, 0.00499731", \
            "0.00819649, 0.00785948, 0.00738038, 0.00674719, 0.00633591, 0.00595712, 0.00564558, 0.00541992, 0.00527806", \
            "0.0128936, 0.0124026, 0.0116433, 0.0104877, 0.00961238, 0.00869015, 0.00779798, 0.00701687, 0.00639786");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00180528, 0.00192431, 0.00201478, 0.00207482, 0.0020976, 0.00211259, 0.00212226, 0.00212837, 0.00213228", \
            "0.00154354, 0.00163246, 0.00175206, 0.00189069, 0.001965, 0.00202271, 0.00206409, 0.0020918, 0.00210972", \
            "0.00151858, 0.00157433, 0.00166137, 0.00179025, 0.00187707, 0.00195471, 0.00201599, 0.00205982, 0.00208927", \
            "0.00163793, 0.00163614, 0.0016617, 0.00173125, 0.00179906, 0.00187708, 0.00195231, 0.00201291, 0.00205735", \
            "0.00226136, 0.00211559, 0.00199382, 0.0019113, 0.00189309, 0.00190503, 0.0019425, 0.00199169, 0.00203602", \
            "0.00418925, 0.00377261, 0.00331179, 0.00285353, 0.00260969, 0.00241173, 0.00226971, 0.00218664, 0.00214988", \
            "0.00866733, 0.00794115, 0.00698375, 0.00580426, 0.00506418, 0.00436943, 0.00375042, 0.00324275, 0.00286245");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374913;
      rise_capacitance : 0.00374891;
      fall_capacitance : 0.00374913;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00221829, -0.0022181, -0.00221794, -0.00221767, -0.00221723, -0.00221647, -0.00221513");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00290884, 0.00290891, 0.00290899, 0.00290915, 0.00290944, 0.00291003, 0.00291118");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369346;
      rise_capacitance : 0.00369346;
      fall_capacitance : 0.00361485;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00230389, -0.00230389, -0.00230391, -0.00230389, -0.00230387, -0.00230382, -0.00230374");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00237438, 0.00232203, 0.00231605, 0.0023123, 0.00231, 0.00230859, 0.00230774");
        }
      }
    }
  }
}
