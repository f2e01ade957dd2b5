/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; bisection inside ngspice to 1 ps */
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
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 434.976;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 413.492;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 408.083;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 497.499;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 412.52;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 506.809;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 460.732;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 387.429;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 386.994;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 455.318;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 386.454;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 450.423;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 453.957;
    }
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.146528, 0.156701, 0.174291, 0.211918, 0.255115, 0.326241, 0.445172, 0.643323, 0.973549", \
            "0.17951, 0.1897, 0.207324, 0.245053, 0.288243, 0.359352, 0.478275, 0.67643, 1.00665", \
            "0.20623, 0.216423, 0.234046, 0.271798, 0.315267, 0.386444, 0.50534, 0.703488, 1.0337", \
            "0.246219, 0.256416, 0.274035, 0.311775, 0.355189, 0.426488, 0.545698, 0.743804, 1.07403", \
            "0.30334, 0.313548, 0.331155, 0.368904, 0.412316, 0.483484, 0.602545, 0.800622, 1.13167", \
            "0.381936, 0.392216, 0.409821, 0.447532, 0.490911, 0.561951, 0.680501, 0.879037, 1.20694", \
            "0.486903, 0.497441, 0.515081, 0.552758, 0.596113, 0.667217, 0.785762, 0.982719, 1.31214");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0164193, 0.0266726, 0.0493287, 0.102199, 0.164299, 0.267213, 0.439747, 0.727446, 1.20699", \
            "0.0164447, 0.0267076, 0.0493871, 0.102252, 0.164311, 0.267245, 0.439767, 0.727462, 1.207", \
            "0.016445, 0.0267171, 0.0493633, 0.102292, 0.16436, 0.267263, 0.439797, 0.72749, 1.207", \
            "0.0164833, 0.0267415, 0.0493982, 0.102297, 0.164419, 0.267413, 0.44003, 0.727505, 1.20703", \
            "0.0166063, 0.0268033, 0.0494118, 0.102244, 0.16445, 0.267442, 0.439855, 0.728008, 1.2075", \
            "0.017066, 0.0270987, 0.0495639, 0.102319, 0.164369, 0.267294, 0.44006, 0.72786, 1.20771", \
            "0.0182745, 0.0279245, 0.0499336, 0.102437, 0.164544, 0.267486, 0.439946, 0.72761, 1.20732");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.141431, 0.150619, 0.165517, 0.195838, 0.230285, 0.286937, 0.381639, 0.539394, 0.802274", \
            "0.174893, 0.184097, 0.199046, 0.22954, 0.264026, 0.320667, 0.41536, 0.573113, 0.835993", \
            "0.2012, 0.210406, 0.225364, 0.2559, 0.290751, 0.347943, 0.4426, 0.600348, 0.863235", \
            "0.239398, 0.248603, 0.263554, 0.294065, 0.328867, 0.386372, 0.482582, 0.640264, 0.903171", \
            "0.291806, 0.301011, 0.315955, 0.346434, 0.381191, 0.438513, 0.534122, 0.692647, 0.960811", \
            "0.360638, 0.369836, 0.384771, 0.415219, 0.449957, 0.507216, 0.602519, 0.76323, 1.02522", \
            "0.449578, 0.458765, 0.47369, 0.504137, 0.538823, 0.596123, 0.69118, 0.848556, 1.11044");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0138976, 0.022136, 0.0389295, 0.0777077, 0.123623, 0.199987, 0.328123, 0.541799, 0.897955", \
            "0.0139067, 0.0221349, 0.0389839, 0.0778045, 0.123711, 0.200017, 0.328161, 0.541824, 0.897965", \
            "0.0138865, 0.0221452, 0.0389912, 0.07778, 0.123798, 0.200064, 0.328253, 0.54188, 0.897981", \
            "0.0139099, 0.0221364, 0.0389773, 0.0778279, 0.123744, 0.200287, 0.328494, 0.542037, 0.898132", \
            "0.0139073, 0.0221435, 0.038997, 0.0778129, 0.123669, 0.200118, 0.328345, 0.542584, 0.898585", \
            "0.0138891, 0.0221227, 0.0389838, 0.0777757, 0.123787, 0.200281, 0.32856, 0.542071, 0.899205", \
            "0.0138765, 0.0221435, 0.0389638, 0.0777884, 0.123796, 0.200217, 0.328556, 0.542485, 0.899262");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0138349, 0.0139781, 0.0141446, 0.0143022, 0.0143717, 0.0144187, 0.0144482, 0.0144682, 0.0144839", \
            "0.0137257, 0.0138691, 0.014038, 0.0142056, 0.014279, 0.0143251, 0.0143547, 0.0143748, 0.0143895", \
            "0.0136469, 0.0137897, 0.0139577, 0.0141253, 0.0142203, 0.0142917, 0.0143206, 0.01434, 0.0143569", \
            "0.0135657, 0.0137064, 0.0138711, 0.0140342, 0.0141162, 0.0141922, 0.0142932, 0.0143158, 0.0143321", \
            "0.0135162, 0.0136515, 0.0138106, 0.0139701, 0.0140522, 0.0141312, 0.0142454, 0.0142761, 0.0147009", \
            "0.013564, 0.0136874, 0.0138371, 0.0139938, 0.014078, 0.0141532, 0.0142356, 0.0144699, 0.0146052", \
            "0.0138375, 0.0139415, 0.0140779, 0.0142326, 0.014319, 0.0143976, 0.0144817, 0.014654, 0.0146071");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0143682, 0.0145697, 0.014758, 0.0148947, 0.0149498, 0.0149889, 0.0150184, 0.01504, 0.0150599", \
            "0.0144238, 0.0146254, 0.0148157, 0.0149635, 0.0150235, 0.0150617, 0.0150903, 0.0151141, 0.0151332", \
            "0.0145016, 0.0147032, 0.0148925, 0.0150413, 0.0151194, 0.0151846, 0.0152123, 0.0152332, 0.0152585", \
            "0.0146086, 0.0148092, 0.0149975, 0.0151384, 0.0152025, 0.0152738, 0.0152657, 0.0152899, 0.0153097", \
            "0.0147437, 0.0149433, 0.0151297, 0.0152677, 0.0153289, 0.0153764, 0.0155637, 0.0155334, 0.0161552", \
            "0.0149188, 0.0151174, 0.0153009, 0.0154351, 0.0154946, 0.0155365, 0.0157254, 0.0159472, 0.0159418", \
            "0.0151552, 0.015351, 0.0155316, 0.0156632, 0.0157202, 0.015782, 0.0158182, 0.0158273, 0.0163717");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.199175, 0.208701, 0.223938, 0.254592, 0.289219, 0.346019, 0.440857, 0.598753, 0.86178", \
            "0.232168, 0.24169, 0.256944, 0.287724, 0.322376, 0.379157, 0.473985, 0.63187, 0.894896", \
            "0.260676, 0.270193, 0.285447, 0.316212, 0.351058, 0.40812, 0.502946, 0.660831, 0.923873", \
            "0.303341, 0.312855, 0.328102, 0.358867, 0.393749, 0.451109, 0.546657, 0.704567, 0.967589", \
            "0.363922, 0.373433, 0.388677, 0.419414, 0.45425, 0.511475, 0.607008, 0.766066, 1.03022", \
            "0.447944, 0.457458, 0.472696, 0.503421, 0.538241, 0.59543, 0.690891, 0.848657, 1.11358", \
            "0.563626, 0.573157, 0.588398, 0.619116, 0.653867, 0.711009, 0.806026, 0.96354, 1.22668");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0151296, 0.0231554, 0.0396497, 0.0781183, 0.123864, 0.200102, 0.328157, 0.541805, 0.897957", \
            "0.0151189, 0.0231674, 0.0396925, 0.0782203, 0.123904, 0.200149, 0.328193, 0.54182, 0.897969", \
            "0.015109, 0.0231654, 0.0397196, 0.0782311, 0.12393, 0.200296, 0.32828, 0.54188, 0.897997", \
            "0.0151395, 0.0231861, 0.0397141, 0.0781619, 0.123966, 0.200281, 0.328598, 0.542078, 0.898026", \
            "0.0151642, 0.0232083, 0.0397212, 0.0781711, 0.124002, 0.200398, 0.328634, 0.542087, 0.898153", \
            "0.0152194, 0.0232595, 0.0397708, 0.0781948, 0.123972, 0.200414, 0.328656, 0.542625, 0.898957", \
            "0.0153728, 0.0233661, 0.0398304, 0.0782928, 0.124044, 0.200425, 0.328573, 0.542592, 0.898993");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0268563, 0.0270395, 0.0272428, 0.0274286, 0.0275226, 0.0276007, 0.0276712, 0.0277358, 0.0277986", \
            "0.0264549, 0.0266364, 0.0268386, 0.0270322, 0.0271283, 0.0272054, 0.027275, 0.0273387, 0.0274018", \
            "0.0263342, 0.0265147, 0.0267149, 0.0269025, 0.0270016, 0.0270888, 0.0271575, 0.0272213, 0.0272846", \
            "0.0263341, 0.0265116, 0.0267089, 0.0268915, 0.0269867, 0.0270909, 0.0272238, 0.0272889, 0.0273496", \
            "0.0269466, 0.0271202, 0.0273115, 0.0274862, 0.0275755, 0.0276609, 0.0277761, 0.0278388, 0.0282255", \
            "0.0288527, 0.0290203, 0.0292057, 0.0293746, 0.0294591, 0.029536, 0.0296149, 0.0296846, 0.0298131", \
            "0.033193, 0.0333537, 0.0335323, 0.0336967, 0.0337777, 0.0338483, 0.0339415, 0.0339885, 0.0341317");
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
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00738566, 0.00702409, 0.00707144, 0.00742375, 0.00843018, 0.0108323, 0.0161762");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0124696, 0.0121664, 0.0122312, 0.0125948, 0.0136079, 0.0160107, 0.0213513");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.082, 0.223, 0.342, 0.462");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.137, 0.861877, 2.1064, 4.18007");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00172045;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172045;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00810978, 0.00803083, 0.00803277, 0.00814067, 0.00851248, 0.00946442, 0.011655");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0102771, 0.0101442, 0.0101242, 0.0102403, 0.0106492, 0.0116665, 0.0139465");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.124, 0.0475, 0.0065, -0.0365", \
            "0.2855, 0.1945, 0.1475, 0.1005", \
            "0.4245, 0.3165, 0.2595, 0.2075", \
            "0.5695, 0.4465, 0.3815, 0.3225");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.118, -0.008, -0.088, -0.169", \
            "0.296, 0.171, 0.089, 0.004", \
            "0.45, 0.327, 0.2465, 0.1625", \
            "0.6205, 0.4955, 0.4185, 0.3365");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.046, -0.0025, 0.0285, 0.0635", \
            "-0.1645, -0.1345, -0.1035, -0.0685", \
            "-0.2295, -0.2295, -0.2005, -0.1655", \
            "-0.2845, -0.3215, -0.2995, -0.2675");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.02, 0.078, 0.145, 0.217", \
            "-0.153, -0.079, -0.013, 0.061", \
            "-0.229, -0.2, -0.144, -0.074", \
            "-0.301, -0.327, -0.287, -0.226");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379933;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00254721, -0.00254719, -0.00254707, -0.00254702, -0.00254683, -0.00254644, -0.00254556");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00262479, 0.00256831, 0.00256213, 0.00255848, 0.00255648, 0.00255546, 0.00255534");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.133, 0.0565, 0.0155, -0.0275", \
            "0.2865, 0.2005, 0.1565, 0.112", \
            "0.431, 0.334, 0.284, 0.236", \
            "0.607, 0.5, 0.446, 0.395");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.099, -0.04, -0.004, 0.0335", \
            "-0.2475, -0.1795, -0.1425, -0.1045", \
            "-0.3785, -0.3045, -0.2645, -0.2255", \
            "-0.5335, -0.4585, -0.4185, -0.3785");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.0825, 0.2305, 0.3575, 0.4955");
        }
      }
    }
  }
}
