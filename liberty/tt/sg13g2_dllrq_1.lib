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
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!GATE_N";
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.179724, 0.250215, 0.293687, 0.364997, 0.48407, 0.682328, 1.01264", \
            "0.210882, 0.281609, 0.325112, 0.396417, 0.515482, 0.713732, 1.04404", \
            "0.232911, 0.303608, 0.347376, 0.418948, 0.53798, 0.736217, 1.06651", \
            "0.264699, 0.33536, 0.379011, 0.450702, 0.570676, 0.76885, 1.09915", \
            "0.3094, 0.380031, 0.42371, 0.495357, 0.615021, 0.815315, 1.14435", \
            "0.371686, 0.442335, 0.485978, 0.557584, 0.677213, 0.875182, 1.20731", \
            "0.457707, 0.528448, 0.572049, 0.643634, 0.763016, 0.962633, 1.2894");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0205798, 0.10454, 0.166012, 0.268685, 0.441173, 0.728864, 1.2084", \
            "0.0205797, 0.104594, 0.166083, 0.268716, 0.441191, 0.728871, 1.20841", \
            "0.0205803, 0.104615, 0.166079, 0.268704, 0.441192, 0.728883, 1.20843", \
            "0.0205893, 0.104584, 0.166043, 0.268797, 0.441511, 0.728915, 1.20849", \
            "0.020614, 0.104652, 0.166147, 0.26882, 0.441527, 0.729375, 1.20866", \
            "0.0206806, 0.104652, 0.166158, 0.268917, 0.441419, 0.729352, 1.20937", \
            "0.0209558, 0.104713, 0.166129, 0.268833, 0.441526, 0.729353, 1.20936");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.157984, 0.215221, 0.24981, 0.306545, 0.401306, 0.559108, 0.82203", \
            "0.18851, 0.24596, 0.28055, 0.337273, 0.432024, 0.589823, 0.852744", \
            "0.209865, 0.267306, 0.302134, 0.359192, 0.453925, 0.611718, 0.874629", \
            "0.239321, 0.296738, 0.331563, 0.388881, 0.484905, 0.642494, 0.905434", \
            "0.278617, 0.336034, 0.370833, 0.428096, 0.524018, 0.682016, 0.945046", \
            "0.329281, 0.386719, 0.421496, 0.478695, 0.574343, 0.733099, 0.99707", \
            "0.391172, 0.448712, 0.48348, 0.5406, 0.636112, 0.794849, 1.05955");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0159332, 0.0786508, 0.124163, 0.200351, 0.328451, 0.542123, 0.898279", \
            "0.0159273, 0.0787647, 0.124245, 0.200369, 0.32849, 0.542148, 0.898292", \
            "0.015943, 0.0787655, 0.124343, 0.200495, 0.328537, 0.542163, 0.898323", \
            "0.0159511, 0.0787284, 0.124244, 0.200661, 0.328761, 0.542346, 0.898453", \
            "0.0159775, 0.0787754, 0.124235, 0.200415, 0.328924, 0.542689, 0.898975", \
            "0.0160697, 0.0787892, 0.12427, 0.200504, 0.328911, 0.542643, 0.89933", \
            "0.0163202, 0.0788715, 0.124326, 0.200586, 0.328898, 0.542696, 0.899113");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.197506, 0.268252, 0.311715, 0.38301, 0.502059, 0.700284, 1.03055", \
            "0.229815, 0.300826, 0.344363, 0.415645, 0.534694, 0.73293, 1.06321", \
            "0.254863, 0.325828, 0.369611, 0.441126, 0.560184, 0.758428, 1.08873", \
            "0.290033, 0.360959, 0.404605, 0.476209, 0.596793, 0.795081, 1.12539", \
            "0.337473, 0.408422, 0.452093, 0.523751, 0.642778, 0.841718, 1.17514", \
            "0.400744, 0.47169, 0.515351, 0.586915, 0.706325, 0.907173, 1.23733", \
            "0.485774, 0.556737, 0.600364, 0.671968, 0.791521, 0.98913, 1.30944");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0208873, 0.104581, 0.166024, 0.268688, 0.441172, 0.728863, 1.2084", \
            "0.0208857, 0.104635, 0.166033, 0.268718, 0.441193, 0.728879, 1.20841", \
            "0.0208799, 0.104682, 0.166114, 0.268851, 0.441274, 0.728922, 1.20843", \
            "0.0208868, 0.104669, 0.166153, 0.268901, 0.44147, 0.729095, 1.20853", \
            "0.0208822, 0.104678, 0.166121, 0.268819, 0.441527, 0.729382, 1.2089", \
            "0.0209065, 0.104687, 0.166103, 0.268788, 0.441367, 0.729441, 1.20866", \
            "0.0209008, 0.104684, 0.166165, 0.268898, 0.441473, 0.72945, 1.20936");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.152258, 0.209745, 0.24425, 0.300866, 0.395478, 0.553102, 0.815825", \
            "0.184547, 0.242184, 0.276701, 0.333311, 0.427926, 0.585547, 0.848268", \
            "0.211834, 0.269483, 0.304158, 0.360963, 0.455531, 0.613146, 0.87585", \
            "0.25212, 0.30978, 0.344465, 0.401583, 0.497065, 0.654262, 0.917309", \
            "0.308503, 0.366183, 0.400885, 0.457893, 0.553135, 0.710543, 0.973276", \
            "0.385707, 0.443495, 0.478164, 0.535115, 0.630379, 0.789257, 1.05", \
            "0.490853, 0.548958, 0.583632, 0.640525, 0.735739, 0.893306, 1.15647");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0164945, 0.0787101, 0.124183, 0.200353, 0.328452, 0.542123, 0.898279", \
            "0.0164918, 0.0787878, 0.124266, 0.200415, 0.32847, 0.542129, 0.898289", \
            "0.0165127, 0.0788064, 0.124348, 0.200432, 0.328563, 0.542182, 0.898319", \
            "0.0165676, 0.0788115, 0.124371, 0.200606, 0.328897, 0.542368, 0.898323", \
            "0.0166944, 0.0788427, 0.124342, 0.200629, 0.328923, 0.542792, 0.898636", \
            "0.016978, 0.0789095, 0.124367, 0.200554, 0.328852, 0.542328, 0.898865", \
            "0.0176352, 0.0790841, 0.124496, 0.200683, 0.328834, 0.542943, 0.899408");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0624547, 0.123241, 0.159627, 0.216823, 0.311362, 0.468987, 0.7318", \
            "0.0953526, 0.156101, 0.192486, 0.249713, 0.344295, 0.501952, 0.764788", \
            "0.122526, 0.185028, 0.221361, 0.278602, 0.373192, 0.530861, 0.793713", \
            "0.160615, 0.22848, 0.264901, 0.322024, 0.416867, 0.574471, 0.837242", \
            "0.210755, 0.288251, 0.324612, 0.381429, 0.476274, 0.634621, 0.897444", \
            "0.27428, 0.366863, 0.402829, 0.458929, 0.553198, 0.710435, 0.971882", \
            "0.352747, 0.463923, 0.498973, 0.554054, 0.647489, 0.805216, 1.06378");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0163561, 0.0829004, 0.127678, 0.201949, 0.327806, 0.540697, 0.896807", \
            "0.0167182, 0.0829718, 0.127631, 0.201848, 0.327805, 0.540718, 0.896821", \
            "0.0200081, 0.0832986, 0.127593, 0.201851, 0.327836, 0.54077, 0.896821", \
            "0.0261202, 0.0863796, 0.129051, 0.202337, 0.328087, 0.540888, 0.896924", \
            "0.0357362, 0.0921559, 0.132044, 0.203113, 0.328522, 0.541435, 0.897617", \
            "0.0494792, 0.101966, 0.136456, 0.203982, 0.328788, 0.542084, 0.898123", \
            "0.06869, 0.114739, 0.141783, 0.204873, 0.328801, 0.541938, 0.898966");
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
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.00322429;
      fall_capacitance : 0.00322443;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269528;
      rise_capacitance : 0.00269528;
      fall_capacitance : 0.0026117;
    }
  }
}
