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
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "(D&!SCE)|(SCD&SCE)";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    test_cell () {
      pin (CLK) {
        direction : input;
      }
      pin (D) {
        direction : input;
      }
      pin (RESET_B) {
        direction : input;
      }
      pin (SET_B) {
        direction : input;
      }
      pin (SCD) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SCE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      pin (Q_N) {
        direction : output;
        function : "IQN";
        signal_type : test_scan_out_inverted;
      }
      ff (IQ, IQN) {
        next_state : "D";
        clocked_on : "CLK";
        clear : "!RESET_B";
        preset : "!SET_B";
        clear_preset_var1 : H;
        clear_preset_var2 : L;
      }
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.27942, 0.345577, 0.388801, 0.45997, 0.578926, 0.777076, 1.10727", \
            "0.313117, 0.379553, 0.422817, 0.493986, 0.612943, 0.811092, 1.14129", \
            "0.339266, 0.405684, 0.44924, 0.520867, 0.639782, 0.837944, 1.16814", \
            "0.377019, 0.443401, 0.48693, 0.558591, 0.679049, 0.877236, 1.20745", \
            "0.428634, 0.495006, 0.538455, 0.609892, 0.728743, 0.926959, 1.26259", \
            "0.496549, 0.562923, 0.606368, 0.677778, 0.796616, 0.998221, 1.317", \
            "0.584677, 0.651061, 0.694518, 0.765914, 0.885066, 1.0829, 1.41222");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0196264, 0.102892, 0.164883, 0.267774, 0.440291, 0.727975, 1.20752", \
            "0.0196261, 0.102976, 0.164953, 0.2678, 0.440304, 0.72798, 1.20752", \
            "0.0196189, 0.10293, 0.165028, 0.267908, 0.44038, 0.72803, 1.20752", \
            "0.0196244, 0.102974, 0.164905, 0.267933, 0.44053, 0.728055, 1.20759", \
            "0.0196264, 0.102977, 0.165011, 0.267923, 0.440691, 0.72823, 1.20783", \
            "0.0196267, 0.102943, 0.165027, 0.267983, 0.440497, 0.728512, 1.20783", \
            "0.019627, 0.102938, 0.164999, 0.268019, 0.440444, 0.728492, 1.20769");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.234789, 0.290438, 0.324972, 0.381673, 0.47639, 0.634128, 0.896962", \
            "0.266975, 0.32279, 0.357317, 0.414009, 0.508727, 0.666462, 0.929293", \
            "0.29282, 0.348647, 0.383408, 0.440342, 0.535057, 0.692782, 0.955614", \
            "0.331708, 0.387501, 0.422237, 0.479428, 0.574861, 0.732544, 0.995346", \
            "0.387558, 0.443358, 0.478095, 0.535275, 0.630516, 0.788277, 1.05184", \
            "0.464911, 0.520694, 0.555376, 0.612497, 0.707777, 0.866714, 1.12875", \
            "0.569036, 0.624822, 0.659487, 0.716572, 0.811535, 0.970019, 1.23205");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0161918, 0.0788317, 0.124569, 0.200866, 0.328976, 0.54264, 0.898792", \
            "0.0161766, 0.0789323, 0.124661, 0.200928, 0.328987, 0.542651, 0.898796", \
            "0.0161801, 0.0789494, 0.124618, 0.201072, 0.329081, 0.542711, 0.898832", \
            "0.0162019, 0.0789345, 0.12475, 0.201091, 0.329323, 0.542868, 0.898969", \
            "0.0161876, 0.0789529, 0.124692, 0.20097, 0.329467, 0.54352, 0.899432", \
            "0.0162225, 0.0789575, 0.124752, 0.201148, 0.329255, 0.543051, 0.899334", \
            "0.0162912, 0.0789032, 0.124763, 0.200943, 0.329317, 0.543412, 0.900134");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "SET_B";
        sdf_cond : "SET_B == 1'b1";
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.189264, 0.245079, 0.279631, 0.336387, 0.431196, 0.588993, 0.851902", \
            "0.222408, 0.278318, 0.312905, 0.369649, 0.464448, 0.622241, 0.885149", \
            "0.252231, 0.308182, 0.342875, 0.399801, 0.494611, 0.652394, 0.915293", \
            "0.297247, 0.353204, 0.387912, 0.44503, 0.540487, 0.698213, 0.961118", \
            "0.358558, 0.414534, 0.449249, 0.506367, 0.601867, 0.759665, 1.02462", \
            "0.438739, 0.494804, 0.529506, 0.586622, 0.68207, 0.840107, 1.10368", \
            "0.539375, 0.595672, 0.630363, 0.687352, 0.782608, 0.941025, 1.20465");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0164328, 0.0789357, 0.124686, 0.201008, 0.329106, 0.542719, 0.898804", \
            "0.016441, 0.0790474, 0.124757, 0.201029, 0.329145, 0.542744, 0.898816", \
            "0.0164441, 0.0790495, 0.124828, 0.201207, 0.32914, 0.542755, 0.898852", \
            "0.0164796, 0.079051, 0.124866, 0.201232, 0.329343, 0.542866, 0.898981", \
            "0.0165802, 0.0790735, 0.124864, 0.201258, 0.329588, 0.543231, 0.899216", \
            "0.0168447, 0.0791423, 0.124787, 0.201226, 0.329302, 0.543425, 0.900025", \
            "0.0175514, 0.0792983, 0.124937, 0.201333, 0.329617, 0.543094, 0.899313");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.117005, 0.182479, 0.225724, 0.296903, 0.415886, 0.614088, 0.944365", \
            "0.150119, 0.215672, 0.258946, 0.330113, 0.449088, 0.647282, 0.977556", \
            "0.182109, 0.247664, 0.291073, 0.362297, 0.481257, 0.67948, 1.00975", \
            "0.23381, 0.299532, 0.342893, 0.413916, 0.532554, 0.730782, 1.06105", \
            "0.304925, 0.371388, 0.414689, 0.48593, 0.604615, 0.802293, 1.13252", \
            "0.397087, 0.465393, 0.508613, 0.579871, 0.698497, 0.896348, 1.22565", \
            "0.51171, 0.583563, 0.626617, 0.69769, 0.816354, 1.01413, 1.34401");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0167363, 0.102536, 0.164708, 0.267711, 0.440266, 0.72797, 1.20752", \
            "0.0167405, 0.102622, 0.164783, 0.267758, 0.440296, 0.727986, 1.20752", \
            "0.0168356, 0.102556, 0.164777, 0.267848, 0.44036, 0.728027, 1.20752", \
            "0.0181376, 0.102733, 0.164892, 0.267818, 0.44048, 0.728176, 1.20764", \
            "0.0209635, 0.103066, 0.165058, 0.267997, 0.440456, 0.728533, 1.20802", \
            "0.0258551, 0.103889, 0.165434, 0.268143, 0.440678, 0.728309, 1.20804", \
            "0.0326389, 0.105421, 0.166028, 0.268456, 0.440541, 0.728565, 1.20843");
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.192332, 0.271456, 0.315631, 0.387094, 0.506178, 0.7044, 1.03464", \
            "0.224517, 0.303753, 0.34792, 0.41937, 0.538445, 0.736658, 1.0669", \
            "0.250359, 0.329617, 0.373938, 0.445566, 0.564617, 0.762825, 1.09305", \
            "0.289232, 0.368473, 0.412779, 0.48444, 0.603901, 0.802079, 1.13223", \
            "0.345061, 0.424306, 0.468603, 0.540324, 0.659703, 0.858533, 1.18791", \
            "0.422315, 0.501612, 0.545879, 0.617516, 0.736689, 0.935215, 1.26459", \
            "0.526122, 0.605691, 0.649972, 0.721576, 0.840735, 1.03895, 1.36711");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0250679, 0.108543, 0.168223, 0.269427, 0.441283, 0.728876, 1.20841", \
            "0.0250726, 0.108699, 0.168321, 0.269476, 0.441307, 0.72889, 1.20841", \
            "0.0250786, 0.108657, 0.168369, 0.269488, 0.441299, 0.728893, 1.20844", \
            "0.0250861, 0.108624, 0.168351, 0.269517, 0.441608, 0.729001, 1.20848", \
            "0.0251608, 0.108666, 0.168353, 0.269626, 0.441337, 0.729494, 1.20888", \
            "0.0253538, 0.108716, 0.168318, 0.269564, 0.441573, 0.728979, 1.20933", \
            "0.0258951, 0.108945, 0.16847, 0.269587, 0.441563, 0.729396, 1.20911");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.230108, 0.312756, 0.351325, 0.410109, 0.505571, 0.663548, 0.926503", \
            "0.263805, 0.346663, 0.385283, 0.444063, 0.539522, 0.697498, 0.960458", \
            "0.289952, 0.372779, 0.411638, 0.470786, 0.566256, 0.724235, 0.987202", \
            "0.327708, 0.41051, 0.44932, 0.508699, 0.605652, 0.763737, 1.02675", \
            "0.379324, 0.462111, 0.500868, 0.559994, 0.655964, 0.81363, 1.08157", \
            "0.44724, 0.530023, 0.568771, 0.627887, 0.723919, 0.885172, 1.13675", \
            "0.535354, 0.618163, 0.6569, 0.716067, 0.812097, 0.969255, 1.23092");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0303147, 0.0963197, 0.13768, 0.20905, 0.33357, 0.54558, 0.90132", \
            "0.0303139, 0.0964273, 0.137769, 0.20915, 0.333585, 0.54559, 0.901327", \
            "0.0303173, 0.0965, 0.137833, 0.20933, 0.333596, 0.545602, 0.901367", \
            "0.0303103, 0.0964869, 0.137975, 0.209489, 0.333907, 0.545723, 0.901489", \
            "0.0303114, 0.0964565, 0.137844, 0.209503, 0.334071, 0.54594, 0.901788", \
            "0.0303165, 0.0965184, 0.137835, 0.209485, 0.334094, 0.546322, 0.901993", \
            "0.030336, 0.0965121, 0.137982, 0.209397, 0.334111, 0.546334, 0.902326");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "SET_B";
        sdf_cond : "SET_B == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.146314, 0.228036, 0.274169, 0.348264, 0.468432, 0.666771, 0.997071", \
            "0.179458, 0.261235, 0.307369, 0.381445, 0.501613, 0.69995, 1.03025", \
            "0.209286, 0.291044, 0.337276, 0.411432, 0.531619, 0.729932, 1.06024", \
            "0.25409, 0.336039, 0.382277, 0.45655, 0.576922, 0.775272, 1.10556", \
            "0.314922, 0.397333, 0.443597, 0.517838, 0.638164, 0.836718, 1.16664", \
            "0.39378, 0.477572, 0.523862, 0.598056, 0.718244, 0.91635, 1.24588", \
            "0.491074, 0.578648, 0.625084, 0.699171, 0.819379, 1.01742, 1.34712");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0252581, 0.112621, 0.173867, 0.274649, 0.444491, 0.729301, 1.20782", \
            "0.0252684, 0.11274, 0.173934, 0.274665, 0.444506, 0.729314, 1.20783", \
            "0.0252906, 0.112737, 0.174021, 0.274815, 0.444574, 0.729356, 1.20786", \
            "0.0256917, 0.112866, 0.174059, 0.274887, 0.444676, 0.729522, 1.20794", \
            "0.0265687, 0.113139, 0.174052, 0.274872, 0.444693, 0.729684, 1.20822", \
            "0.0287328, 0.113817, 0.174371, 0.274894, 0.444589, 0.72986, 1.20863", \
            "0.0334203, 0.115673, 0.175268, 0.27515, 0.444626, 0.729479, 1.20832");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0776655, 0.146094, 0.183362, 0.241202, 0.335935, 0.493645, 0.75651", \
            "0.110952, 0.17917, 0.216461, 0.274323, 0.369085, 0.526816, 0.7897", \
            "0.142258, 0.211036, 0.248301, 0.306135, 0.400921, 0.558672, 0.821571", \
            "0.188524, 0.263877, 0.301205, 0.358934, 0.453818, 0.611492, 0.874416", \
            "0.250383, 0.338503, 0.376491, 0.434181, 0.529012, 0.686783, 0.948911", \
            "0.329411, 0.437383, 0.47614, 0.533543, 0.628022, 0.785469, 1.04731", \
            "0.427812, 0.560201, 0.599689, 0.656666, 0.750666, 0.907006, 1.16449");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0199862, 0.0869641, 0.130527, 0.203661, 0.328793, 0.541255, 0.897315", \
            "0.0200205, 0.087064, 0.13055, 0.203633, 0.328803, 0.541273, 0.89733", \
            "0.0221011, 0.0871658, 0.130625, 0.203713, 0.328816, 0.541319, 0.897346", \
            "0.0286494, 0.0902963, 0.131808, 0.203793, 0.329006, 0.541455, 0.897488", \
            "0.0391139, 0.0982762, 0.136335, 0.205621, 0.329799, 0.542231, 0.89805", \
            "0.0542016, 0.111743, 0.143581, 0.207795, 0.330638, 0.542599, 0.89882", \
            "0.0750279, 0.129909, 0.153027, 0.211127, 0.331437, 0.543295, 0.899913");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00374912;
      rise_capacitance : 0.00374889;
      fall_capacitance : 0.00374912;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00213268;
      rise_capacitance : 0.00213262;
      fall_capacitance : 0.00213268;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0021327;
      rise_capacitance : 0.00213258;
      fall_capacitance : 0.0021327;
    }
    pin (SCD) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : scan_in;
      capacitance : 0.00201251;
      rise_capacitance : 0.00201251;
      fall_capacitance : 0.001974;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : scan_enable;
      capacitance : 0.00418557;
      rise_capacitance : 0.00417695;
      fall_capacitance : 0.00418557;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00545874;
      rise_capacitance : 0.00545874;
      fall_capacitance : 0.00532389;
    }
  }
}
