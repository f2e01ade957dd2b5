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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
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
          values ("0.166442, 0.232147, 0.275352, 0.346521, 0.465507, 0.663712, 0.993992", \
            "0.197823, 0.26375, 0.307023, 0.378177, 0.497151, 0.695349, 1.02563", \
            "0.220306, 0.286225, 0.329741, 0.401108, 0.52006, 0.718238, 1.04849", \
            "0.252824, 0.318702, 0.362182, 0.433543, 0.55306, 0.751183, 1.08142", \
            "0.298618, 0.3645, 0.407913, 0.479106, 0.598931, 0.796782, 1.12814", \
            "0.362606, 0.428487, 0.471898, 0.543189, 0.662787, 0.861131, 1.19062", \
            "0.451301, 0.51724, 0.560616, 0.631838, 0.75113, 0.950108, 1.27908");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0163368, 0.102003, 0.164139, 0.267136, 0.43973, 0.727449, 1.207", \
            "0.0163337, 0.102088, 0.164208, 0.267184, 0.439761, 0.727468, 1.20701", \
            "0.0163597, 0.10209, 0.164282, 0.267217, 0.439766, 0.727467, 1.20703", \
            "0.0163482, 0.102099, 0.164283, 0.267194, 0.440056, 0.727591, 1.20709", \
            "0.0163861, 0.102057, 0.16422, 0.267283, 0.439979, 0.727923, 1.20752", \
            "0.0164821, 0.102075, 0.164174, 0.267223, 0.440104, 0.727999, 1.20798", \
            "0.0168306, 0.10215, 0.164273, 0.267229, 0.439976, 0.728023, 1.20757");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.145743, 0.201189, 0.23567, 0.29236, 0.3871, 0.544889, 0.807806", \
            "0.17658, 0.232243, 0.266708, 0.323386, 0.418121, 0.575902, 0.838819", \
            "0.198472, 0.254111, 0.288788, 0.345834, 0.440537, 0.598321, 0.861226", \
            "0.228787, 0.284413, 0.31916, 0.376486, 0.472549, 0.630304, 0.893162", \
            "0.269223, 0.324854, 0.359568, 0.416807, 0.512539, 0.669637, 0.932406", \
            "0.321098, 0.376773, 0.411458, 0.468608, 0.563978, 0.723248, 0.986829", \
            "0.383944, 0.43977, 0.474408, 0.531503, 0.626933, 0.784956, 1.05067");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.014554, 0.077812, 0.123613, 0.199976, 0.328133, 0.541815, 0.897973", \
            "0.0145435, 0.077923, 0.123637, 0.200022, 0.328171, 0.541833, 0.897983", \
            "0.0145486, 0.0779291, 0.123724, 0.200094, 0.328236, 0.541869, 0.898015", \
            "0.0145715, 0.0778739, 0.123693, 0.200215, 0.328525, 0.542043, 0.898064", \
            "0.014612, 0.0778684, 0.12371, 0.200091, 0.328432, 0.542297, 0.89845", \
            "0.014734, 0.0779582, 0.123698, 0.200237, 0.328545, 0.542276, 0.898629", \
            "0.0150255, 0.0780069, 0.123828, 0.200227, 0.328592, 0.542125, 0.898967");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.145081, 0.21086, 0.254019, 0.325112, 0.443992, 0.642057, 0.972167", \
            "0.176016, 0.241994, 0.285182, 0.356273, 0.475147, 0.673204, 1.00331", \
            "0.199189, 0.265132, 0.308561, 0.379752, 0.498631, 0.696696, 1.02679", \
            "0.233349, 0.299298, 0.34273, 0.413936, 0.533674, 0.731667, 1.06167", \
            "0.281361, 0.347295, 0.390715, 0.461837, 0.580604, 0.778431, 1.1086", \
            "0.344404, 0.410367, 0.453756, 0.52483, 0.643846, 0.841457, 1.16671", \
            "0.420259, 0.486479, 0.529796, 0.600904, 0.7196, 0.916467, 1.24448");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0165272, 0.102005, 0.164138, 0.267136, 0.43973, 0.727449, 1.207", \
            "0.0165444, 0.102068, 0.164217, 0.267174, 0.439755, 0.727462, 1.207", \
            "0.0165576, 0.102099, 0.164283, 0.26723, 0.439832, 0.727507, 1.20701", \
            "0.0165979, 0.102099, 0.164288, 0.267232, 0.440071, 0.727644, 1.20711", \
            "0.0167065, 0.102105, 0.164264, 0.267287, 0.439923, 0.727761, 1.20753", \
            "0.0170816, 0.102147, 0.164297, 0.267253, 0.439948, 0.727603, 1.20736", \
            "0.0180477, 0.102185, 0.164281, 0.267334, 0.440056, 0.728037, 1.20795");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.149797, 0.205347, 0.239786, 0.296418, 0.39108, 0.548773, 0.811578", \
            "0.181953, 0.237782, 0.272353, 0.328982, 0.423644, 0.581347, 0.844162", \
            "0.204864, 0.260709, 0.295513, 0.352482, 0.447152, 0.604851, 0.867677", \
            "0.237352, 0.293168, 0.327932, 0.385371, 0.48122, 0.638984, 0.901838", \
            "0.280062, 0.335888, 0.370604, 0.427875, 0.5233, 0.68358, 0.941497", \
            "0.332164, 0.388005, 0.422707, 0.47987, 0.575779, 0.733983, 0.993536", \
            "0.39109, 0.446948, 0.481642, 0.538781, 0.6339, 0.792606, 1.04594");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0148713, 0.0778322, 0.123621, 0.199975, 0.328133, 0.541815, 0.897973", \
            "0.0148802, 0.0779331, 0.123706, 0.200005, 0.32817, 0.54184, 0.897985", \
            "0.014874, 0.0779518, 0.123754, 0.200166, 0.328256, 0.541892, 0.898004", \
            "0.0148731, 0.0779456, 0.123764, 0.200247, 0.328599, 0.542109, 0.898105", \
            "0.0148879, 0.0779504, 0.1237, 0.200054, 0.328613, 0.542434, 0.898638", \
            "0.0148849, 0.0778984, 0.123665, 0.200095, 0.328615, 0.542363, 0.898885", \
            "0.0149203, 0.0779081, 0.123697, 0.200266, 0.328305, 0.542352, 0.898853");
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
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00322443;
      rise_capacitance : 0.0032243;
      fall_capacitance : 0.00322443;
    }
  }
}
