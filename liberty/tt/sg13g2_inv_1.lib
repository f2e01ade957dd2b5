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
  cell (sg13g2_inv_1) {
    area : 5.4432;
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
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0194076, 0.0826479, 0.125732, 0.196834, 0.315787, 0.513975, 0.844247", \
            "0.0393172, 0.11593, 0.159132, 0.23038, 0.349468, 0.547762, 0.878102", \
            "0.0492879, 0.149535, 0.192702, 0.263937, 0.383023, 0.581363, 0.911736", \
            "0.0618562, 0.206237, 0.259771, 0.331749, 0.450687, 0.648988, 0.979362", \
            "0.0765459, 0.283593, 0.362928, 0.461243, 0.587084, 0.785062, 1.1153", \
            "0.0916674, 0.38289, 0.499968, 0.646666, 0.830091, 1.05763, 1.38783", \
            "0.103205, 0.504937, 0.672984, 0.888559, 1.16255, 1.50317, 1.92435");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0109779, 0.100235, 0.162576, 0.265679, 0.438316, 0.726047, 1.2056", \
            "0.0280434, 0.101273, 0.162626, 0.265689, 0.438324, 0.726057, 1.20561", \
            "0.0402645, 0.111984, 0.166081, 0.265801, 0.438395, 0.726093, 1.20561", \
            "0.059398, 0.149157, 0.191822, 0.277191, 0.438982, 0.726228, 1.20571", \
            "0.0897853, 0.221147, 0.269831, 0.337798, 0.472263, 0.732159, 1.20603", \
            "0.139611, 0.331775, 0.40391, 0.493293, 0.60969, 0.819058, 1.23282", \
            "0.225386, 0.499217, 0.607629, 0.742153, 0.909241, 1.12007, 1.44597");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0180556, 0.0684834, 0.102761, 0.159346, 0.254024, 0.411775, 0.674665", \
            "0.0387441, 0.103555, 0.137932, 0.194629, 0.289399, 0.447211, 0.710148", \
            "0.0501099, 0.138573, 0.17321, 0.229856, 0.324608, 0.482446, 0.745392", \
            "0.0655221, 0.194786, 0.241639, 0.301065, 0.395592, 0.553371, 0.816268", \
            "0.0857682, 0.274464, 0.344767, 0.431192, 0.53886, 0.696074, 0.958708", \
            "0.111722, 0.38247, 0.487835, 0.618406, 0.780286, 0.979232, 1.24461", \
            "0.144561, 0.525045, 0.679449, 0.874657, 1.11965, 1.42116, 1.79071");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.00821705, 0.0743454, 0.120646, 0.19722, 0.325439, 0.539138, 0.895303", \
            "0.0237336, 0.0762273, 0.120726, 0.197246, 0.325482, 0.539161, 0.895319", \
            "0.0354265, 0.0881806, 0.126103, 0.197657, 0.325524, 0.539179, 0.895352", \
            "0.0542097, 0.125569, 0.154379, 0.212817, 0.328721, 0.539431, 0.89537", \
            "0.0844836, 0.192059, 0.22983, 0.278354, 0.36786, 0.551988, 0.89599", \
            "0.134457, 0.297205, 0.354611, 0.424543, 0.513022, 0.650293, 0.938256", \
            "0.220531, 0.461264, 0.550187, 0.658017, 0.78946, 0.952135, 1.17243");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374912;
      rise_capacitance : 0.00374888;
      fall_capacitance : 0.00374912;
    }
  }
}
