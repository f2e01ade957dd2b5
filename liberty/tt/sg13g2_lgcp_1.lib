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
  cell (sg13g2_lgcp_1) {
    area : 27.216;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 340.663;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 357.87;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 332.276;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 312.999;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 377.71;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 322.459;
    }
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.071921, 0.0835766, 0.102512, 0.140754, 0.184093, 0.255328, 0.374351, 0.572575, 0.902866", \
            "0.0993055, 0.110881, 0.129746, 0.168008, 0.211397, 0.282683, 0.401745, 0.599991, 0.930298", \
            "0.121954, 0.134184, 0.153483, 0.19188, 0.23532, 0.306718, 0.425776, 0.624056, 0.95437", \
            "0.155378, 0.169084, 0.189456, 0.228505, 0.272235, 0.343738, 0.462338, 0.660541, 0.990822", \
            "0.200202, 0.216876, 0.239835, 0.280179, 0.323937, 0.395502, 0.514857, 0.712649, 1.04256", \
            "0.259072, 0.280175, 0.308439, 0.352806, 0.397377, 0.46887, 0.588129, 0.786249, 1.11512", \
            "0.338881, 0.365173, 0.401328, 0.455053, 0.503356, 0.576603, 0.696743, 0.895845, 1.22612");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0185695, 0.0296671, 0.0521585, 0.104292, 0.166145, 0.269047, 0.441623, 0.72933, 1.20887", \
            "0.0187902, 0.0298316, 0.0522606, 0.104386, 0.166228, 0.269086, 0.441645, 0.729337, 1.20887", \
            "0.0210697, 0.031722, 0.0534111, 0.104683, 0.166356, 0.269186, 0.44171, 0.72939, 1.20888", \
            "0.0257202, 0.0359703, 0.0566667, 0.106745, 0.167473, 0.269833, 0.442121, 0.729492, 1.20895", \
            "0.0344056, 0.0448237, 0.0637718, 0.110534, 0.169799, 0.271243, 0.44301, 0.730547, 1.20908", \
            "0.0477954, 0.0600202, 0.0786244, 0.120417, 0.175794, 0.274137, 0.444771, 0.731758, 1.21101", \
            "0.0670723, 0.0820634, 0.103662, 0.142747, 0.192465, 0.285098, 0.451292, 0.735547, 1.21325");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0600495, 0.0699695, 0.0855507, 0.116383, 0.151053, 0.207902, 0.302777, 0.460685, 0.723705", \
            "0.0928178, 0.102632, 0.118233, 0.149206, 0.183933, 0.240845, 0.335764, 0.4937, 0.756742", \
            "0.119243, 0.129821, 0.145973, 0.177206, 0.212059, 0.26905, 0.364006, 0.521954, 0.785", \
            "0.156091, 0.168234, 0.185544, 0.217524, 0.252683, 0.309967, 0.405153, 0.562978, 0.826014", \
            "0.204288, 0.219098, 0.238807, 0.272189, 0.307457, 0.36468, 0.460096, 0.61848, 0.881237", \
            "0.264705, 0.283226, 0.307182, 0.344072, 0.380234, 0.437493, 0.53264, 0.691258, 0.953625", \
            "0.338505, 0.36155, 0.391884, 0.436027, 0.475375, 0.534068, 0.629779, 0.788519, 1.05162");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0151695, 0.023662, 0.0404883, 0.0790875, 0.12489, 0.201203, 0.329313, 0.54296, 0.899092", \
            "0.0155845, 0.0240125, 0.040739, 0.0792484, 0.124981, 0.201237, 0.329356, 0.542983, 0.899107", \
            "0.0186444, 0.0265038, 0.0423472, 0.0799631, 0.12527, 0.201501, 0.329389, 0.543002, 0.899148", \
            "0.0242335, 0.0316155, 0.046386, 0.0825805, 0.127128, 0.202472, 0.33017, 0.543296, 0.899323", \
            "0.0331839, 0.0406431, 0.0540166, 0.0872147, 0.130195, 0.204749, 0.331986, 0.544952, 0.900251", \
            "0.0462265, 0.0547755, 0.0677348, 0.097327, 0.136985, 0.208731, 0.334404, 0.546906, 0.9028", \
            "0.065236, 0.075661, 0.0902192, 0.117503, 0.152675, 0.219415, 0.34136, 0.551877, 0.906146");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00792715, 0.00808773, 0.00827701, 0.00843588, 0.00849637, 0.00853484, 0.00855824, 0.00857451, 0.00858852", \
            "0.00773151, 0.00786059, 0.00802297, 0.00819085, 0.00827045, 0.00832493, 0.00836235, 0.00838765, 0.0084057", \
            "0.00768156, 0.00777984, 0.00791932, 0.00808531, 0.00818271, 0.00825621, 0.00830566, 0.00834, 0.00836412", \
            "0.00774406, 0.00779745, 0.00789954, 0.00804834, 0.00814807, 0.00824861, 0.00837712, 0.00842257, 0.00845586", \
            "0.00819478, 0.00818377, 0.00823138, 0.00833843, 0.00842771, 0.00852833, 0.00864198, 0.00876567, 0.00883436", \
            "0.00969777, 0.00958559, 0.00955914, 0.00960188, 0.00966187, 0.00974268, 0.00984565, 0.00998285, 0.00997241", \
            "0.0134116, 0.0131245, 0.0129845, 0.0129363, 0.0129503, 0.0129955, 0.0130681, 0.0131684, 0.0132298");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00557393, 0.00578533, 0.00597745, 0.00610912, 0.00615994, 0.00619469, 0.00622268, 0.00624432, 0.00626264", \
            "0.0054099, 0.0055541, 0.00572673, 0.00589972, 0.00598358, 0.00604437, 0.00608844, 0.0061212, 0.00614774", \
            "0.00545925, 0.00556156, 0.0057094, 0.00588542, 0.0059875, 0.00607435, 0.0061325, 0.0061754, 0.00620717", \
            "0.00574573, 0.00579355, 0.00590021, 0.00605918, 0.00616642, 0.00627237, 0.00637769, 0.00643188, 0.00647411", \
            "0.00654696, 0.0065196, 0.00656671, 0.00668469, 0.00678176, 0.0068879, 0.00700757, 0.00710731, 0.00715149", \
            "0.00842102, 0.00827611, 0.00823762, 0.00828561, 0.00835582, 0.00844638, 0.00855073, 0.00867261, 0.00893472", \
            "0.0124712, 0.0121364, 0.0119598, 0.0118979, 0.0119136, 0.0119669, 0.0120467, 0.0121509, 0.0122498");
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
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00307562, 0.0027556, 0.0028064, 0.0031222, 0.0040079, 0.00609948, 0.0107047");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0120124, 0.0117249, 0.0117991, 0.0121405, 0.0130488, 0.0151579, 0.0197888");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.0580781, 0.862094, 2.10648, 4.18008");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.117, 0.862304, 2.10655, 4.18009");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.00245453;
      rise_capacitance : 0.00245453;
      fall_capacitance : 0.00238468;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00798844, 0.00778036, 0.00770729, 0.00773057, 0.00811356, 0.00948546, 0.0129469");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.013689, 0.0135357, 0.0134863, 0.0135311, 0.0139542, 0.0154068, 0.0189425");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.0955, 0.0635, 0.0785, 0.1005", \
            "0.2285, 0.1775, 0.186, 0.203", \
            "0.335, 0.273, 0.28, 0.293", \
            "0.453, 0.382, 0.388, 0.402");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.052, -0.0375, -0.09, -0.14", \
            "0.163, 0.074, 0.017, -0.046", \
            "0.234, 0.1465, 0.087, 0.02", \
            "0.309, 0.215, 0.155, 0.083");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.052, -0.034, -0.034, -0.045", \
            "-0.1805, -0.1335, -0.1265, -0.134", \
            "-0.2775, -0.2205, -0.2065, -0.2065", \
            "-0.3845, -0.3245, -0.3095, -0.3095");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.039, 0.066, 0.116, 0.158", \
            "-0.142, -0.0435, 0.0215, 0.0775", \
            "-0.1995, -0.1175, -0.0495, 0.0155", \
            "-0.2525, -0.1895, -0.1195, -0.0495");
        }
      }
    }
  }
}
