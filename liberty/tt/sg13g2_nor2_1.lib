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
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 53.963;
    leakage_power () {
      when : "!A&!B&Y";
      value : 81.3167;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 75.2774;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 45.2567;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 14.0011;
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.043837, 0.0618278, 0.0968873, 0.174171, 0.26377, 0.411765, 0.659437, 1.07214, 1.75992", \
            "0.0692578, 0.0885512, 0.123582, 0.201185, 0.291082, 0.439353, 0.687252, 1.10012, 1.78801", \
            "0.0843769, 0.108548, 0.147895, 0.225543, 0.315496, 0.463876, 0.711901, 1.12488, 1.81286", \
            "0.103027, 0.13596, 0.18625, 0.274029, 0.364207, 0.512724, 0.76088, 1.17401, 1.86213", \
            "0.123678, 0.170229, 0.239255, 0.352429, 0.458163, 0.610709, 0.859158, 1.27248, 1.9607", \
            "0.150462, 0.21387, 0.308652, 0.462136, 0.599985, 0.788211, 1.05573, 1.46975, 2.15813", \
            "0.186775, 0.271986, 0.400273, 0.609199, 0.795917, 1.04513, 1.38472, 1.85719, 2.55396");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0288837, 0.0529542, 0.101039, 0.208355, 0.333268, 0.539847, 0.885741, 1.46223, 2.42303", \
            "0.0347444, 0.0558217, 0.101329, 0.208384, 0.333279, 0.539864, 0.885752, 1.46223, 2.42303", \
            "0.0455147, 0.0672319, 0.108156, 0.209273, 0.333321, 0.539941, 0.885758, 1.46225, 2.42305", \
            "0.0659166, 0.0900989, 0.132506, 0.223075, 0.338538, 0.539925, 0.885944, 1.46233, 2.42305", \
            "0.103191, 0.131752, 0.180048, 0.272882, 0.374899, 0.558808, 0.888801, 1.46257, 2.42327", \
            "0.163013, 0.199495, 0.259704, 0.368608, 0.478471, 0.646456, 0.941821, 1.4782, 2.42324", \
            "0.252741, 0.302143, 0.383154, 0.523362, 0.656884, 0.848805, 1.13843, 1.61291, 2.4811");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0232651, 0.030602, 0.0444154, 0.0743183, 0.108753, 0.165477, 0.260272, 0.418116, 0.681077", \
            "0.0515812, 0.0630173, 0.0795598, 0.109583, 0.14406, 0.20083, 0.295656, 0.453521, 0.716499", \
            "0.0690319, 0.0852648, 0.108829, 0.144974, 0.179444, 0.236136, 0.330949, 0.488802, 0.751775", \
            "0.0932082, 0.116686, 0.151292, 0.20446, 0.249048, 0.307484, 0.402036, 0.559781, 0.822711", \
            "0.125043, 0.158807, 0.209628, 0.289138, 0.355983, 0.439708, 0.545336, 0.70266, 0.965213", \
            "0.165411, 0.213138, 0.286362, 0.403798, 0.504379, 0.631018, 0.789675, 0.986434, 1.25122", \
            "0.215051, 0.281395, 0.384723, 0.554003, 0.70225, 0.892336, 1.13309, 1.43139, 1.79846");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0140757, 0.0231344, 0.0410089, 0.0808448, 0.127202, 0.203853, 0.332156, 0.545948, 0.90221", \
            "0.0279312, 0.0349142, 0.0473487, 0.082065, 0.127274, 0.203901, 0.332192, 0.545965, 0.902222", \
            "0.0415374, 0.051216, 0.065016, 0.0924375, 0.131528, 0.20425, 0.332259, 0.546018, 0.902258", \
            "0.0638695, 0.0783433, 0.0982068, 0.128378, 0.158004, 0.217915, 0.334978, 0.546197, 0.902381", \
            "0.0993169, 0.121675, 0.152077, 0.196337, 0.233142, 0.281234, 0.373106, 0.557912, 0.90273", \
            "0.155129, 0.189566, 0.23681, 0.305263, 0.360459, 0.428652, 0.516275, 0.654934, 0.943799", \
            "0.245068, 0.297187, 0.369592, 0.475935, 0.561951, 0.666721, 0.795705, 0.956392, 1.17677");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00536802, 0.00546427, 0.00554699, 0.00560674, 0.00563016, 0.0056401, 0.00560981, 0.00546452, 0.00508181", \
            "0.00516469, 0.00522455, 0.00530448, 0.00540863, 0.00547226, 0.00552091, 0.00552464, 0.00540839, 0.00504975", \
            "0.00512554, 0.0051666, 0.00522563, 0.00531399, 0.00538013, 0.0054421, 0.00546485, 0.00537064, 0.00503407", \
            "0.00519109, 0.00518885, 0.00520669, 0.00525316, 0.00529972, 0.00535552, 0.00539232, 0.00532519, 0.00502175", \
            "0.00572207, 0.00558523, 0.00547289, 0.00539429, 0.00537088, 0.00536884, 0.00537474, 0.00531578, 0.00504761", \
            "0.00756704, 0.00715923, 0.00671381, 0.00627248, 0.00603655, 0.00584173, 0.00568683, 0.00553319, 0.00524758", \
            "0.0119726, 0.0112595, 0.0103263, 0.0091813, 0.00845713, 0.00777037, 0.00715188, 0.00661591, 0.0060814");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0016452, 0.00170063, 0.00174311, 0.00177445, 0.00178943, 0.00180263, 0.00181513, 0.00182736, 0.00183961", \
            "0.00152783, 0.00158805, 0.00167437, 0.00176923, 0.00181843, 0.00185774, 0.00188873, 0.00191323, 0.00193326", \
            "0.00162063, 0.00162921, 0.00167279, 0.00175335, 0.00180766, 0.00185586, 0.00189485, 0.00192567, 0.00195017", \
            "0.00197536, 0.00190178, 0.00184332, 0.00183113, 0.00185136, 0.00188317, 0.00191753, 0.00194619, 0.00197044", \
            "0.00290667, 0.00271713, 0.00248898, 0.00225978, 0.0021547, 0.00208803, 0.0020537, 0.00204121, 0.00203765", \
            "0.00504618, 0.00470908, 0.00423568, 0.00362673, 0.00324601, 0.00290952, 0.00264088, 0.00244652, 0.00231544", \
            "0.00963945, 0.00913654, 0.00836074, 0.00719634, 0.00633315, 0.00544479, 0.00461136, 0.00390413, 0.00334965");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0351426, 0.053654, 0.0891803, 0.166795, 0.256522, 0.4046, 0.652327, 1.06506, 1.75286", \
            "0.058923, 0.0808713, 0.115789, 0.193555, 0.283627, 0.432085, 0.680134, 1.09311, 1.78107", \
            "0.0730386, 0.102349, 0.144578, 0.221747, 0.311602, 0.460017, 0.708148, 1.12122, 1.80929", \
            "0.0919278, 0.131489, 0.189299, 0.280035, 0.369277, 0.517214, 0.765037, 1.17806, 1.86615", \
            "0.116973, 0.169583, 0.248521, 0.374638, 0.48438, 0.634112, 0.880917, 1.29311, 1.9808", \
            "0.149649, 0.219293, 0.324884, 0.498288, 0.65186, 0.852022, 1.11619, 1.52641, 2.21231", \
            "0.191455, 0.283589, 0.423947, 0.656904, 0.867886, 1.14802, 1.51705, 1.99662, 2.68128");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0288509, 0.0529569, 0.10104, 0.208354, 0.333269, 0.539847, 0.88574, 1.46223, 2.42303", \
            "0.0435272, 0.0603061, 0.10225, 0.208366, 0.333288, 0.539857, 0.885748, 1.46224, 2.42303", \
            "0.0570686, 0.0790183, 0.114191, 0.20979, 0.33335, 0.539917, 0.885788, 1.46226, 2.42305", \
            "0.078756, 0.107723, 0.150297, 0.231013, 0.34039, 0.539965, 0.885946, 1.46235, 2.42307", \
            "0.112582, 0.151535, 0.209187, 0.301625, 0.393071, 0.564984, 0.888146, 1.46243, 2.42318", \
            "0.167343, 0.218942, 0.297043, 0.423465, 0.534861, 0.687549, 0.960784, 1.47902, 2.42356", \
            "0.259494, 0.327749, 0.43166, 0.603798, 0.757966, 0.96035, 1.23208, 1.6649, 2.49181");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0201115, 0.0273094, 0.0409018, 0.0705284, 0.1048, 0.161379, 0.256053, 0.413802, 0.676691", \
            "0.0431733, 0.0570017, 0.0754602, 0.105672, 0.140083, 0.196783, 0.291554, 0.449364, 0.71229", \
            "0.0559226, 0.0756965, 0.102279, 0.140767, 0.175355, 0.232023, 0.326774, 0.484606, 0.747553", \
            "0.0728328, 0.101453, 0.140637, 0.197655, 0.244012, 0.303176, 0.397713, 0.55553, 0.818442", \
            "0.0937896, 0.134932, 0.192466, 0.277931, 0.347693, 0.43367, 0.540858, 0.698196, 0.960848", \
            "0.117528, 0.175861, 0.258999, 0.385447, 0.490652, 0.621049, 0.782588, 0.981261, 1.24661", \
            "0.140471, 0.221821, 0.33993, 0.52337, 0.679096, 0.875366, 1.12101, 1.42294, 1.79247");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.00991907, 0.0187978, 0.0365943, 0.0763581, 0.122662, 0.199234, 0.327454, 0.541153, 0.897318", \
            "0.0254678, 0.0327759, 0.0442997, 0.0778582, 0.122756, 0.199302, 0.327465, 0.541167, 0.897322", \
            "0.0384408, 0.0487775, 0.0628864, 0.0891219, 0.127593, 0.19951, 0.327587, 0.541235, 0.897343", \
            "0.0596642, 0.0752186, 0.0957725, 0.126223, 0.15509, 0.214054, 0.330533, 0.541453, 0.897448", \
            "0.0940416, 0.117687, 0.149055, 0.193944, 0.230908, 0.278959, 0.369216, 0.553568, 0.89795", \
            "0.150167, 0.185819, 0.233743, 0.30264, 0.358044, 0.42655, 0.513951, 0.651519, 0.939608", \
            "0.244434, 0.296969, 0.369393, 0.475009, 0.560452, 0.664899, 0.793571, 0.954208, 1.17368");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00484431, 0.00500947, 0.00515189, 0.00525364, 0.00529307, 0.00531372, 0.00529044, 0.00515118, 0.00477252", \
            "0.00474482, 0.00478428, 0.00487051, 0.00501096, 0.0051034, 0.00517876, 0.00520351, 0.00510328, 0.00475568", \
            "0.00489043, 0.00486459, 0.00487392, 0.00494588, 0.00502213, 0.00510281, 0.00514657, 0.00507038, 0.00474585", \
            "0.00530046, 0.00518482, 0.00508325, 0.00502313, 0.00502769, 0.00506489, 0.0050997, 0.00503959, 0.00474418", \
            "0.0062911, 0.00603517, 0.00576522, 0.00548993, 0.00534861, 0.00525007, 0.00518797, 0.005092, 0.00480484", \
            "0.00852454, 0.00804772, 0.0074994, 0.00687167, 0.00647653, 0.00610749, 0.00578857, 0.0055009, 0.00511923", \
            "0.0133252, 0.0125533, 0.0115609, 0.0103297, 0.0095008, 0.0086485, 0.00781194, 0.00703686, 0.00627818");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("-0.000546739, -0.000330381, -0.000180468, -9.15419e-5, -6.03319e-5, -4.05627e-5, -2.81605e-5, -2.04836e-5, -1.56856e-5", \
            "-0.000791495, -0.000672068, -0.000486425, -0.000282008, -0.000181597, -0.000108007, -5.73143e-5, -2.43265e-5, -3.43718e-6", \
            "-0.000687708, -0.000665712, -0.00056504, -0.000385524, -0.000269703, -0.000172543, -0.00010052, -5.10217e-5, -1.86622e-5", \
            "-0.000295319, -0.000399035, -0.000449345, -0.00040048, -0.00032177, -0.00023043, -0.000146447, -8.3799e-5, -3.98294e-5", \
            "0.000711754, 0.000438636, 0.000167953, -4.93552e-5, -0.000116927, -0.000128689, -0.000102997, -6.35389e-5, -2.99294e-5", \
            "0.00298836, 0.00249625, 0.00190212, 0.0012469, 0.000879623, 0.000581547, 0.000370066, 0.000239462, 0.000165401", \
            "0.00784275, 0.00709074, 0.00606573, 0.00472172, 0.00382914, 0.00296707, 0.00219144, 0.00155729, 0.00107934");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0036097;
      rise_capacitance : 0.00359571;
      fall_capacitance : 0.0036097;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00191659, -0.00206036, -0.00208943, -0.0021137, -0.00213356, -0.00214992, -0.00216376");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00207148, 0.00209971, 0.00211457, 0.00213025, 0.00214512, 0.00215868, 0.00217104");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374908;
      rise_capacitance : 0.00374893;
      fall_capacitance : 0.00374908;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000460566, -0.000460563, -0.00046056, -0.000460554, -0.000460533, -0.000460506, -0.000460465");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.000460826, 0.00046083, 0.000460832, 0.00046084, 0.000460864, 0.000460894, 0.000460939");
        }
      }
    }
  }
}
