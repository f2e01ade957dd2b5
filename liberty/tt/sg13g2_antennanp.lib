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
  cell (sg13g2_antennanp) {
    area : 5.4432;
    antenna_diode_type : power_and_ground;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 50.9833;
    leakage_power () {
      when : "!A";
      value : 1.8394e-7;
    }
    leakage_power () {
      when : "A";
      value : 101.967;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      antenna_diode_related_power_pins : "VDD";
      antenna_diode_related_ground_pins : "VSS";
      capacitance : 0.00168255;
      rise_capacitance : 0.00168255;
      fall_capacitance : 0.00168255;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001611, -0.001611, -0.001611, -0.001611, -0.001611, -0.001611, -0.001611");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001611, 0.001611, 0.001611, 0.001611, 0.001611, 0.001611, 0.001611");
        }
      }
    }
  }
}
