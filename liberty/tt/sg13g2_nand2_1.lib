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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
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
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0221396, 0.0854223, 0.128494, 0.199587, 0.318533, 0.516717, 0.846987", \
            "0.0448277, 0.118701, 0.161953, 0.233218, 0.352296, 0.550572, 0.880904", \
            "0.0566826, 0.15219, 0.195466, 0.266721, 0.385853, 0.584185, 0.914555", \
            "0.0715609, 0.20967, 0.262521, 0.334405, 0.453441, 0.651819, 0.982194", \
            "0.0885196, 0.288015, 0.366482, 0.464134, 0.589674, 0.787757, 1.11808", \
            "0.104656, 0.387938, 0.504115, 0.650098, 0.832977, 1.06002, 1.39037", \
            "0.113054, 0.508303, 0.676051, 0.891386, 1.16517, 1.5056, 1.92653");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0141007, 0.103589, 0.165931, 0.269034, 0.441671, 0.729402, 1.20895", \
            "0.031334, 0.104316, 0.166011, 0.269081, 0.441699, 0.729418, 1.20896", \
            "0.0452696, 0.114347, 0.168971, 0.269207, 0.441775, 0.729461, 1.20898", \
            "0.0672275, 0.150973, 0.194158, 0.279823, 0.442424, 0.729623, 1.20908", \
            "0.101913, 0.224507, 0.272236, 0.339908, 0.47486, 0.735437, 1.20944", \
            "0.157869, 0.338445, 0.408607, 0.49661, 0.611936, 0.821507, 1.23589", \
            "0.251609, 0.512643, 0.617982, 0.749569, 0.914272, 1.12328, 1.44871");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0291274, 0.122277, 0.185798, 0.290663, 0.466125, 0.758477, 1.24568", \
            "0.0536158, 0.152247, 0.21604, 0.321166, 0.496828, 0.789323, 1.27662", \
            "0.0685818, 0.182984, 0.246665, 0.351773, 0.527492, 0.820051, 1.3074", \
            "0.0894442, 0.243879, 0.309278, 0.414035, 0.589475, 0.882009, 1.36936", \
            "0.118224, 0.334821, 0.424618, 0.540651, 0.715252, 1.00708, 1.49403", \
            "0.157907, 0.458662, 0.587005, 0.752114, 0.96587, 1.25975, 1.74518", \
            "0.213265, 0.625361, 0.805961, 1.04196, 1.34856, 1.74119, 2.25278");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0194693, 0.14073, 0.225129, 0.364708, 0.59842, 0.987937, 1.63713", \
            "0.0332354, 0.140792, 0.225198, 0.364722, 0.598446, 0.987946, 1.63714", \
            "0.0467396, 0.144974, 0.225308, 0.364849, 0.598497, 0.987953, 1.63715", \
            "0.0682322, 0.171514, 0.239043, 0.366974, 0.598661, 0.988064, 1.63723", \
            "0.10214, 0.242037, 0.301486, 0.405445, 0.609742, 0.988486, 1.63737", \
            "0.157129, 0.355642, 0.436751, 0.543224, 0.70658, 1.02923, 1.64049", \
            "0.249705, 0.529224, 0.646033, 0.795561, 0.990332, 1.25917, 1.76445");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0261003, 0.0894229, 0.132565, 0.203731, 0.322742, 0.520978, 0.851287", \
            "0.0532345, 0.122975, 0.166196, 0.237443, 0.356531, 0.554816, 0.885157", \
            "0.0691679, 0.156635, 0.199894, 0.271105, 0.390199, 0.58848, 0.918834", \
            "0.0899787, 0.216201, 0.267425, 0.33902, 0.457985, 0.65625, 0.986562", \
            "0.115281, 0.298334, 0.374252, 0.469879, 0.594378, 0.792425, 1.12258", \
            "0.143477, 0.404041, 0.516415, 0.659279, 0.839637, 1.06489, 1.39504", \
            "0.17024, 0.533588, 0.695703, 0.906172, 1.17598, 1.51339, 1.93206");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0182332, 0.108022, 0.170443, 0.273635, 0.446367, 0.734196, 1.21385", \
            "0.0330315, 0.108594, 0.170493, 0.273677, 0.446397, 0.734214, 1.21386", \
            "0.0475754, 0.117656, 0.173225, 0.273712, 0.446402, 0.73421, 1.21388", \
            "0.0705692, 0.152634, 0.197131, 0.283875, 0.447153, 0.734403, 1.21396", \
            "0.105787, 0.226478, 0.273969, 0.342515, 0.478475, 0.740209, 1.21435", \
            "0.160057, 0.340883, 0.410714, 0.498452, 0.614056, 0.824783, 1.24056", \
            "0.246893, 0.513858, 0.619751, 0.751477, 0.916186, 1.12508, 1.4518");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0350587, 0.127519, 0.190981, 0.295808, 0.471244, 0.763581, 1.25077", \
            "0.0609402, 0.156819, 0.22055, 0.325608, 0.501219, 0.793672, 1.28094", \
            "0.077602, 0.184866, 0.248731, 0.353912, 0.529645, 0.822202, 1.30954", \
            "0.0997888, 0.23926, 0.305347, 0.410771, 0.586647, 0.879366, 1.36681", \
            "0.127866, 0.324638, 0.408645, 0.524505, 0.701063, 0.994013, 1.4816", \
            "0.167555, 0.447059, 0.563521, 0.716134, 0.924158, 1.22314, 1.71123", \
            "0.225941, 0.616686, 0.782661, 0.997305, 1.27812, 1.65178, 2.16996");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0194843, 0.140729, 0.225129, 0.364707, 0.598419, 0.987937, 1.63713", \
            "0.0264523, 0.140812, 0.225164, 0.364752, 0.598433, 0.987953, 1.63714", \
            "0.0368206, 0.143385, 0.225287, 0.364849, 0.598507, 0.987974, 1.63714", \
            "0.0568577, 0.16152, 0.234873, 0.366636, 0.598703, 0.988024, 1.63725", \
            "0.0925179, 0.214214, 0.280181, 0.39454, 0.607685, 0.988311, 1.6374", \
            "0.149174, 0.309274, 0.384943, 0.496787, 0.679104, 1.02068, 1.64065", \
            "0.236049, 0.463884, 0.563203, 0.698113, 0.892986, 1.19196, 1.73601");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374913;
      rise_capacitance : 0.00374891;
      fall_capacitance : 0.00374913;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369346;
      rise_capacitance : 0.00369346;
      fall_capacitance : 0.00361485;
    }
  }
}
