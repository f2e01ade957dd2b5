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
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    clock_gating_integrated_cell : "latch_posedge";
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "CLK&int_GATE";
      internal_node : "int_GATE";
      clock_gate_out_pin : true;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0719211, 0.140754, 0.184093, 0.255328, 0.374351, 0.572575, 0.902866", \
            "0.0993055, 0.168008, 0.211397, 0.282683, 0.401744, 0.599989, 0.930297", \
            "0.121955, 0.19188, 0.235321, 0.30672, 0.425779, 0.624055, 0.954368", \
            "0.155377, 0.22851, 0.272233, 0.343738, 0.462337, 0.660539, 0.990819", \
            "0.200203, 0.280178, 0.323934, 0.395505, 0.514865, 0.712642, 1.04255", \
            "0.259072, 0.352809, 0.397376, 0.468871, 0.588127, 0.786217, 1.11509", \
            "0.338881, 0.455059, 0.503363, 0.57661, 0.696726, 0.895865, 1.22605");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0185681, 0.104292, 0.166144, 0.269047, 0.441624, 0.72933, 1.20887", \
            "0.0187893, 0.104403, 0.166228, 0.26909, 0.441649, 0.729342, 1.20887", \
            "0.0210734, 0.104688, 0.16636, 0.269181, 0.441705, 0.729385, 1.20888", \
            "0.0257245, 0.106739, 0.167469, 0.269831, 0.442125, 0.729504, 1.20897", \
            "0.0344042, 0.110495, 0.169772, 0.271244, 0.443018, 0.730546, 1.20912", \
            "0.0477944, 0.120446, 0.175748, 0.274117, 0.444757, 0.73177, 1.21103", \
            "0.067073, 0.142679, 0.192336, 0.285098, 0.451232, 0.735648, 1.2132");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0600496, 0.116383, 0.151053, 0.207902, 0.302778, 0.460685, 0.723705", \
            "0.0928178, 0.1492, 0.183933, 0.240844, 0.335763, 0.4937, 0.756742", \
            "0.119243, 0.177206, 0.21206, 0.269049, 0.364007, 0.521954, 0.785001", \
            "0.156093, 0.217523, 0.252684, 0.309968, 0.405152, 0.562974, 0.826014", \
            "0.204289, 0.272187, 0.307463, 0.364686, 0.460085, 0.618511, 0.881923", \
            "0.264705, 0.344074, 0.380239, 0.437483, 0.532627, 0.691258, 0.953586", \
            "0.338505, 0.436034, 0.475378, 0.534052, 0.62979, 0.788494, 1.05162");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0151666, 0.079086, 0.124891, 0.201203, 0.329314, 0.54296, 0.899091", \
            "0.0155846, 0.079264, 0.124985, 0.201231, 0.329357, 0.542985, 0.899107", \
            "0.0186403, 0.0799592, 0.125263, 0.201504, 0.329386, 0.543012, 0.899149", \
            "0.0242363, 0.0825977, 0.127125, 0.202479, 0.330179, 0.543309, 0.899323", \
            "0.0331858, 0.08722, 0.130157, 0.204713, 0.331983, 0.544963, 0.90023", \
            "0.0462272, 0.0972855, 0.136998, 0.20876, 0.334431, 0.546993, 0.902813", \
            "0.065235, 0.117419, 0.152607, 0.219489, 0.341255, 0.551914, 0.906225");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00551844;
      rise_capacitance : 0.00551844;
      fall_capacitance : 0.00544614;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.00245453;
      rise_capacitance : 0.00245453;
      fall_capacitance : 0.00238468;
    }
  }
}
