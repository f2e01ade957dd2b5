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
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N";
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
          values ("0.0719106, 0.140753, 0.184091, 0.255326, 0.374349, 0.572573, 0.902864", \
            "0.0992914, 0.168003, 0.211391, 0.282677, 0.401738, 0.599983, 0.930291", \
            "0.121943, 0.191878, 0.235318, 0.306716, 0.425776, 0.624051, 0.954364", \
            "0.155366, 0.22851, 0.272232, 0.343737, 0.462336, 0.660541, 0.990818", \
            "0.200188, 0.280178, 0.323932, 0.395502, 0.514862, 0.712639, 1.04255", \
            "0.259052, 0.352812, 0.397377, 0.468872, 0.588127, 0.786219, 1.1151", \
            "0.338875, 0.455065, 0.503369, 0.576615, 0.69673, 0.895856, 1.22605");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0185761, 0.104294, 0.166144, 0.269046, 0.441623, 0.72933, 1.20887", \
            "0.0187898, 0.104404, 0.166228, 0.269089, 0.441649, 0.729342, 1.20887", \
            "0.0210717, 0.10469, 0.166359, 0.269179, 0.441705, 0.729385, 1.20888", \
            "0.02572, 0.10674, 0.167468, 0.26983, 0.442125, 0.729504, 1.20897", \
            "0.0343988, 0.110495, 0.169769, 0.271243, 0.443018, 0.730546, 1.20912", \
            "0.0478005, 0.120447, 0.175745, 0.274115, 0.444757, 0.73177, 1.21103", \
            "0.0671084, 0.142676, 0.192332, 0.285096, 0.451232, 0.735709, 1.21325");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.060052, 0.116381, 0.151052, 0.207903, 0.302778, 0.460685, 0.723706", \
            "0.0928204, 0.149198, 0.183933, 0.240845, 0.335763, 0.493701, 0.756742", \
            "0.119246, 0.177205, 0.21206, 0.26905, 0.364008, 0.521955, 0.785001", \
            "0.156096, 0.217522, 0.252684, 0.309968, 0.405153, 0.562975, 0.826014", \
            "0.204292, 0.272186, 0.307462, 0.364686, 0.460085, 0.618447, 0.881951", \
            "0.264708, 0.344072, 0.380237, 0.437482, 0.532626, 0.691257, 0.953648", \
            "0.338508, 0.436032, 0.475377, 0.534051, 0.629789, 0.788492, 1.0517");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0151652, 0.0790869, 0.124893, 0.201205, 0.329314, 0.54296, 0.899091", \
            "0.0155832, 0.0792648, 0.124987, 0.201233, 0.329357, 0.542985, 0.899107", \
            "0.0186381, 0.0799604, 0.125265, 0.201506, 0.329386, 0.543012, 0.899149", \
            "0.0242327, 0.0825989, 0.127126, 0.20248, 0.33018, 0.543308, 0.899323", \
            "0.0331806, 0.0872218, 0.130158, 0.204714, 0.331983, 0.545174, 0.900228", \
            "0.0462224, 0.0972872, 0.137, 0.208761, 0.334431, 0.546993, 0.90283", \
            "0.0652326, 0.117418, 0.15261, 0.219489, 0.341255, 0.551914, 0.906278");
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
      capacitance : 0.00279862;
      rise_capacitance : 0.00279853;
      fall_capacitance : 0.00279862;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.0026941;
      rise_capacitance : 0.00268352;
      fall_capacitance : 0.0026941;
    }
  }
}
