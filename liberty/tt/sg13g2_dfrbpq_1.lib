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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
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
          values ("0.146528, 0.211918, 0.255115, 0.326241, 0.445172, 0.643323, 0.973549", \
            "0.17951, 0.245044, 0.288242, 0.359351, 0.478277, 0.676431, 1.00665", \
            "0.20623, 0.271797, 0.315267, 0.386443, 0.50534, 0.703487, 1.0337", \
            "0.246219, 0.311776, 0.355189, 0.426493, 0.545556, 0.743863, 1.07409", \
            "0.30334, 0.368901, 0.412319, 0.483481, 0.602603, 0.800647, 1.13163", \
            "0.381936, 0.447538, 0.490893, 0.561936, 0.680455, 0.879079, 1.20718", \
            "0.486903, 0.552753, 0.596111, 0.667292, 0.785858, 0.982518, 1.31226");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0164129, 0.102201, 0.1643, 0.267213, 0.439747, 0.727446, 1.20699", \
            "0.0164443, 0.102285, 0.16432, 0.267238, 0.439762, 0.727458, 1.207", \
            "0.0164419, 0.102293, 0.164349, 0.267251, 0.439787, 0.727481, 1.20701", \
            "0.0164834, 0.102296, 0.164423, 0.267418, 0.44007, 0.727531, 1.20705", \
            "0.0166023, 0.102277, 0.164432, 0.267437, 0.439864, 0.728006, 1.20751", \
            "0.0170574, 0.102274, 0.164423, 0.267398, 0.440126, 0.727868, 1.20793", \
            "0.0182777, 0.102467, 0.164447, 0.267368, 0.43989, 0.727988, 1.20761");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.141431, 0.195838, 0.230285, 0.286937, 0.381639, 0.539394, 0.802274", \
            "0.174893, 0.22954, 0.264026, 0.320668, 0.41536, 0.573115, 0.835994", \
            "0.2012, 0.255902, 0.290751, 0.347947, 0.442603, 0.600354, 0.863229", \
            "0.239397, 0.294066, 0.328867, 0.386383, 0.482665, 0.640283, 0.903191", \
            "0.291807, 0.346425, 0.381194, 0.438517, 0.534093, 0.692763, 0.960929", \
            "0.360639, 0.415231, 0.449956, 0.507187, 0.602566, 0.763543, 1.02473", \
            "0.449578, 0.504127, 0.538804, 0.596171, 0.69108, 0.848368, 1.11077");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0139039, 0.0777063, 0.123623, 0.199986, 0.328123, 0.541799, 0.897955", \
            "0.0139078, 0.0777515, 0.123715, 0.200025, 0.328159, 0.541824, 0.897962", \
            "0.013886, 0.0777855, 0.123795, 0.20005, 0.328251, 0.541875, 0.89799", \
            "0.0138945, 0.0778265, 0.123748, 0.200285, 0.328285, 0.542043, 0.898131", \
            "0.0139088, 0.0777925, 0.123713, 0.200115, 0.328352, 0.542583, 0.898597", \
            "0.0138915, 0.0777606, 0.12381, 0.200303, 0.328496, 0.54204, 0.899218", \
            "0.0138749, 0.0777812, 0.123764, 0.200128, 0.328571, 0.542499, 0.899292");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.199175, 0.254592, 0.289218, 0.346019, 0.440857, 0.598753, 0.86178", \
            "0.232167, 0.287729, 0.322377, 0.379158, 0.473985, 0.63187, 0.894897", \
            "0.260677, 0.316212, 0.35106, 0.408125, 0.502948, 0.660833, 0.923864", \
            "0.303341, 0.358868, 0.393752, 0.45107, 0.546679, 0.704588, 0.967609", \
            "0.363923, 0.41942, 0.45425, 0.511547, 0.606959, 0.765895, 1.03043", \
            "0.447944, 0.50343, 0.538243, 0.595498, 0.691209, 0.848472, 1.11386", \
            "0.563627, 0.619104, 0.653891, 0.71106, 0.806083, 0.963202, 1.22702");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0151264, 0.0781174, 0.123865, 0.200101, 0.328157, 0.541805, 0.897957", \
            "0.0151255, 0.0782398, 0.123914, 0.200142, 0.328196, 0.541825, 0.897971", \
            "0.015113, 0.0782349, 0.123943, 0.20029, 0.328286, 0.541884, 0.897989", \
            "0.0151394, 0.0781681, 0.123974, 0.200267, 0.328593, 0.542072, 0.898005", \
            "0.0151602, 0.0782123, 0.124031, 0.20041, 0.328636, 0.542121, 0.89818", \
            "0.015232, 0.0782374, 0.124027, 0.200397, 0.328572, 0.542609, 0.898963", \
            "0.0153708, 0.0782423, 0.123955, 0.200399, 0.328653, 0.542624, 0.898912");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00374911;
      rise_capacitance : 0.00374889;
      fall_capacitance : 0.00374911;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00172045;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172045;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379933;
    }
  }
}
