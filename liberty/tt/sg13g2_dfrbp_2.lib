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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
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
          values ("0.220412, 0.259218, 0.281135, 0.316929, 0.37656, 0.47572, 0.640867", \
            "0.253833, 0.29277, 0.314684, 0.350431, 0.41007, 0.509218, 0.674363", \
            "0.28056, 0.319541, 0.341709, 0.377684, 0.437277, 0.536399, 0.701526", \
            "0.320496, 0.359488, 0.381659, 0.417668, 0.477756, 0.577154, 0.742271", \
            "0.377254, 0.416283, 0.438358, 0.474315, 0.534288, 0.633643, 0.800719", \
            "0.457282, 0.496346, 0.51846, 0.554336, 0.614379, 0.714661, 0.881632", \
            "0.569651, 0.608859, 0.630941, 0.666775, 0.726633, 0.826517, 0.992437");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0205686, 0.0579663, 0.0876126, 0.138283, 0.224162, 0.367791, 0.607448", \
            "0.0205684, 0.058214, 0.0877871, 0.138351, 0.224213, 0.367813, 0.60747", \
            "0.0205784, 0.0582225, 0.0879566, 0.138557, 0.224304, 0.36786, 0.607509", \
            "0.0206012, 0.0582198, 0.0877807, 0.138664, 0.224774, 0.367909, 0.607518", \
            "0.0206264, 0.0582109, 0.088001, 0.138619, 0.224498, 0.368792, 0.607701", \
            "0.0207108, 0.0582875, 0.0878889, 0.138725, 0.224606, 0.368631, 0.608784", \
            "0.0211093, 0.0583883, 0.087921, 0.138516, 0.224427, 0.368952, 0.608285");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.187272, 0.221485, 0.239745, 0.268692, 0.316366, 0.395401, 0.526918", \
            "0.220769, 0.255174, 0.27345, 0.302361, 0.350024, 0.429061, 0.560573", \
            "0.247267, 0.281719, 0.300291, 0.329711, 0.377354, 0.456337, 0.58785", \
            "0.285846, 0.320236, 0.338721, 0.368036, 0.416621, 0.495829, 0.627371", \
            "0.339031, 0.373416, 0.391933, 0.421355, 0.470158, 0.549518, 0.68459", \
            "0.408931, 0.443313, 0.461811, 0.491249, 0.5398, 0.620745, 0.749759", \
            "0.498686, 0.533052, 0.551508, 0.580918, 0.629428, 0.70917, 0.837344");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0170526, 0.0472694, 0.0690608, 0.106199, 0.169584, 0.276112, 0.454084", \
            "0.0170488, 0.0475292, 0.0691858, 0.106279, 0.169658, 0.276159, 0.454097", \
            "0.0170418, 0.0473995, 0.0694445, 0.106527, 0.169705, 0.276256, 0.454141", \
            "0.0170437, 0.0475003, 0.0693526, 0.106685, 0.170419, 0.276663, 0.45432", \
            "0.0170543, 0.0475879, 0.0693329, 0.106763, 0.170191, 0.277072, 0.454522", \
            "0.017055, 0.0475989, 0.0694174, 0.106798, 0.170303, 0.277689, 0.455107", \
            "0.0170167, 0.047371, 0.0694394, 0.106546, 0.169832, 0.277088, 0.45505");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.283214, 0.319308, 0.337859, 0.367051, 0.414934, 0.494133, 0.625793", \
            "0.316531, 0.352692, 0.371269, 0.400435, 0.448299, 0.527483, 0.659143", \
            "0.345314, 0.381434, 0.400183, 0.42959, 0.477441, 0.556589, 0.688255", \
            "0.388093, 0.424186, 0.442906, 0.472442, 0.521537, 0.60066, 0.732271", \
            "0.448557, 0.484618, 0.503297, 0.532817, 0.581652, 0.662201, 0.793855", \
            "0.532541, 0.56858, 0.587252, 0.616827, 0.665475, 0.74574, 0.878516", \
            "0.64961, 0.685623, 0.704309, 0.733807, 0.782401, 0.862538, 0.993949");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0201239, 0.0490095, 0.0703106, 0.10701, 0.170043, 0.276328, 0.454152", \
            "0.0201292, 0.0493533, 0.0705686, 0.107135, 0.170116, 0.276367, 0.454171", \
            "0.0201285, 0.0493438, 0.0707062, 0.107411, 0.170157, 0.276478, 0.454221", \
            "0.0201299, 0.049182, 0.070704, 0.107605, 0.170423, 0.27655, 0.454456", \
            "0.0201324, 0.0492809, 0.0705269, 0.107558, 0.170991, 0.277959, 0.454542", \
            "0.0201614, 0.0493211, 0.0707676, 0.107461, 0.170903, 0.277967, 0.455767", \
            "0.020218, 0.0493243, 0.0707072, 0.107329, 0.17096, 0.277971, 0.455137");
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
          values ("0.124243, 0.175524, 0.201086, 0.23976, 0.300537, 0.400058, 0.565398", \
            "0.157758, 0.209154, 0.234725, 0.273379, 0.334126, 0.43365, 0.598982", \
            "0.184254, 0.235699, 0.261565, 0.300599, 0.361352, 0.460832, 0.626163", \
            "0.222817, 0.274233, 0.299967, 0.339077, 0.40069, 0.500617, 0.665918", \
            "0.27597, 0.327394, 0.353108, 0.392147, 0.453891, 0.553148, 0.721884", \
            "0.345954, 0.397259, 0.422975, 0.461974, 0.523378, 0.62432, 0.784511", \
            "0.435973, 0.486976, 0.512615, 0.551522, 0.612531, 0.711149, 0.872903");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0233323, 0.0695207, 0.0986416, 0.14662, 0.229431, 0.370676, 0.609644", \
            "0.0233155, 0.0696583, 0.0987847, 0.146753, 0.229454, 0.370714, 0.609654", \
            "0.0233056, 0.0696028, 0.0989208, 0.147008, 0.229633, 0.370751, 0.609699", \
            "0.0233231, 0.069708, 0.0989681, 0.14718, 0.230143, 0.371116, 0.609854", \
            "0.0233144, 0.0697999, 0.0989249, 0.147106, 0.230094, 0.371932, 0.610647", \
            "0.0232011, 0.069786, 0.0991057, 0.147163, 0.229768, 0.371926, 0.611136", \
            "0.0231954, 0.0694956, 0.0989439, 0.147264, 0.230216, 0.37153, 0.611452");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.143462, 0.20318, 0.229953, 0.266934, 0.319769, 0.401239, 0.53358", \
            "0.176853, 0.23662, 0.263367, 0.300364, 0.353219, 0.434691, 0.567026", \
            "0.203609, 0.263384, 0.29032, 0.327505, 0.380385, 0.461867, 0.594208", \
            "0.243504, 0.30326, 0.330165, 0.367451, 0.420889, 0.502624, 0.634966", \
            "0.300396, 0.360032, 0.386932, 0.424224, 0.477861, 0.559603, 0.693623", \
            "0.380013, 0.439864, 0.46681, 0.504145, 0.557749, 0.640532, 0.774195", \
            "0.488824, 0.551214, 0.578465, 0.616007, 0.669618, 0.752282, 0.884763");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0313775, 0.0751685, 0.0977866, 0.131689, 0.188712, 0.288144, 0.46164", \
            "0.0314181, 0.0753483, 0.0979412, 0.131854, 0.188816, 0.288209, 0.461651", \
            "0.0314026, 0.0752985, 0.0982424, 0.132331, 0.189114, 0.288229, 0.461708", \
            "0.0314987, 0.0754375, 0.0981596, 0.132217, 0.189771, 0.288844, 0.46198", \
            "0.0316309, 0.0756465, 0.0984685, 0.132618, 0.189374, 0.289988, 0.462765", \
            "0.0329185, 0.0762835, 0.0987954, 0.132573, 0.189501, 0.28934, 0.464174", \
            "0.0379965, 0.0791955, 0.100969, 0.134363, 0.190368, 0.289858, 0.464265");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.201498, 0.266052, 0.29509, 0.337265, 0.400467, 0.50111, 0.666979", \
            "0.234816, 0.299383, 0.328437, 0.370601, 0.4338, 0.534426, 0.700292", \
            "0.263598, 0.328118, 0.357302, 0.39963, 0.462848, 0.563468, 0.729308", \
            "0.306368, 0.370852, 0.400017, 0.44249, 0.506421, 0.607105, 0.772933", \
            "0.366773, 0.431263, 0.460384, 0.502753, 0.566434, 0.667991, 0.83445", \
            "0.450619, 0.515175, 0.544295, 0.586651, 0.650297, 0.751614, 0.918854", \
            "0.567353, 0.632095, 0.661217, 0.703525, 0.767067, 0.867982, 1.03376");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0353946, 0.0843468, 0.112889, 0.159082, 0.239218, 0.377493, 0.614597", \
            "0.035391, 0.0845148, 0.113136, 0.159174, 0.239275, 0.377539, 0.614598", \
            "0.0353934, 0.0845133, 0.113251, 0.159262, 0.239447, 0.377595, 0.614619", \
            "0.0354335, 0.0845806, 0.11325, 0.159657, 0.239886, 0.378058, 0.614834", \
            "0.0355317, 0.0846421, 0.113315, 0.15984, 0.240034, 0.37876, 0.615115", \
            "0.0358213, 0.0848215, 0.11347, 0.15975, 0.239711, 0.378638, 0.616367", \
            "0.0365956, 0.085155, 0.1137, 0.159871, 0.239838, 0.378178, 0.616372");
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
      fall_capacitance : 0.00379932;
    }
  }
}
