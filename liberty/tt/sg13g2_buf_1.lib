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
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0451469, 0.110069, 0.153179, 0.224279, 0.34322, 0.541396, 0.871658", \
            "0.0771666, 0.142138, 0.185395, 0.256606, 0.375629, 0.573863, 0.904161", \
            "0.0995319, 0.165624, 0.208868, 0.280027, 0.399064, 0.597296, 0.927604", \
            "0.13104, 0.199671, 0.242973, 0.314275, 0.432852, 0.630931, 0.96118", \
            "0.173446, 0.248237, 0.291175, 0.36233, 0.481325, 0.678844, 1.00864", \
            "0.229747, 0.317321, 0.360202, 0.431002, 0.549844, 0.747541, 1.07749", \
            "0.304886, 0.414651, 0.460213, 0.531658, 0.651141, 0.849633, 1.17935");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0141716, 0.102237, 0.164538, 0.267621, 0.440246, 0.727969, 1.20752", \
            "0.0159948, 0.102329, 0.164595, 0.26767, 0.440275, 0.727989, 1.20753", \
            "0.0195682, 0.102772, 0.164812, 0.267796, 0.440346, 0.728026, 1.20755", \
            "0.026065, 0.104311, 0.165826, 0.268473, 0.440749, 0.728041, 1.20758", \
            "0.0361262, 0.107644, 0.167551, 0.269818, 0.441885, 0.729141, 1.20812", \
            "0.0509959, 0.117117, 0.172891, 0.272531, 0.443673, 0.730348, 1.20921", \
            "0.0736218, 0.140515, 0.18937, 0.282866, 0.450541, 0.735086, 1.21234");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0494151, 0.103778, 0.13822, 0.194899, 0.289632, 0.447415, 0.710325", \
            "0.0805611, 0.135403, 0.169942, 0.226693, 0.321479, 0.479293, 0.742227", \
            "0.10195, 0.15893, 0.193474, 0.250286, 0.345042, 0.502839, 0.765766", \
            "0.130947, 0.191022, 0.225898, 0.283142, 0.378064, 0.535651, 0.798512", \
            "0.167691, 0.234115, 0.268936, 0.325868, 0.421101, 0.579644, 0.842449", \
            "0.211991, 0.290486, 0.326148, 0.382982, 0.477825, 0.63603, 0.900623", \
            "0.262318, 0.360741, 0.400215, 0.458984, 0.554895, 0.713827, 0.977544");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0136697, 0.07824, 0.124296, 0.200775, 0.328959, 0.542639, 0.898792", \
            "0.0153407, 0.078434, 0.124337, 0.20083, 0.328994, 0.542655, 0.898807", \
            "0.0188421, 0.0796307, 0.125011, 0.201039, 0.329088, 0.542719, 0.898824", \
            "0.0250461, 0.0822603, 0.127152, 0.202568, 0.330018, 0.54289, 0.898969", \
            "0.0348524, 0.0871146, 0.130033, 0.204505, 0.33184, 0.544615, 0.90015", \
            "0.0495447, 0.0984658, 0.137632, 0.209127, 0.334615, 0.547304, 0.901918", \
            "0.0720057, 0.122766, 0.157022, 0.223222, 0.344412, 0.553289, 0.906966");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279867;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279867;
    }
  }
}
