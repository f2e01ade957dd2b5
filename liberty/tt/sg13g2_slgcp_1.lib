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
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 350.683;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 379.056;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 323.276;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 345.607;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 298.474;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 349.076;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&GCLK";
      value : 423.149;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 346.659;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 368.989;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 321.857;
    }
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0719105, 0.0835713, 0.10251, 0.140753, 0.184091, 0.255327, 0.374349, 0.572573, 0.902864", \
            "0.0992914, 0.110871, 0.12974, 0.168003, 0.211391, 0.282677, 0.401738, 0.599984, 0.930292", \
            "0.121942, 0.134176, 0.153481, 0.191878, 0.235317, 0.306715, 0.425773, 0.624052, 0.954367", \
            "0.155367, 0.169077, 0.189457, 0.228505, 0.272234, 0.343736, 0.462337, 0.660541, 0.990821", \
            "0.200187, 0.216868, 0.239836, 0.280179, 0.323935, 0.3955, 0.514855, 0.712645, 1.04256", \
            "0.259052, 0.280169, 0.308444, 0.352809, 0.397379, 0.468871, 0.58813, 0.786251, 1.11514", \
            "0.338875, 0.36518, 0.401338, 0.45506, 0.503361, 0.576608, 0.696747, 0.895852, 1.22612");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0185775, 0.0296777, 0.052166, 0.104294, 0.166145, 0.269047, 0.441623, 0.72933, 1.20887", \
            "0.0187907, 0.0298399, 0.0522688, 0.104388, 0.166227, 0.269085, 0.441644, 0.729337, 1.20887", \
            "0.0210682, 0.0317309, 0.0534202, 0.104685, 0.166355, 0.269185, 0.44171, 0.72939, 1.20888", \
            "0.0257158, 0.0359797, 0.0566771, 0.106746, 0.167471, 0.269831, 0.442121, 0.729492, 1.20895", \
            "0.0344001, 0.0448362, 0.0637859, 0.110535, 0.169796, 0.271241, 0.44301, 0.730547, 1.20908", \
            "0.0478016, 0.0600436, 0.0786454, 0.120417, 0.175792, 0.274136, 0.444771, 0.731759, 1.21101", \
            "0.0671078, 0.0820947, 0.103676, 0.142744, 0.192462, 0.285096, 0.451292, 0.735549, 1.21329");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0600519, 0.0699702, 0.0855492, 0.116381, 0.151052, 0.207903, 0.302778, 0.460685, 0.723706", \
            "0.0928203, 0.102633, 0.118232, 0.149204, 0.183933, 0.240845, 0.335764, 0.4937, 0.756742", \
            "0.119246, 0.129822, 0.145972, 0.177206, 0.21206, 0.269051, 0.364007, 0.521955, 0.785001", \
            "0.156094, 0.168234, 0.185543, 0.217523, 0.252683, 0.309968, 0.405154, 0.562978, 0.826015", \
            "0.204292, 0.219098, 0.238804, 0.272187, 0.307457, 0.36468, 0.460096, 0.618548, 0.881933", \
            "0.264708, 0.283226, 0.307179, 0.344071, 0.380232, 0.437492, 0.532639, 0.691256, 0.953666", \
            "0.338507, 0.361551, 0.39188, 0.436026, 0.475373, 0.534067, 0.629778, 0.788518, 1.0517");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.015168, 0.023658, 0.0404843, 0.0790883, 0.124892, 0.201205, 0.329313, 0.54296, 0.899092", \
            "0.015583, 0.0240086, 0.0407353, 0.0792491, 0.124983, 0.201239, 0.329356, 0.542983, 0.899107", \
            "0.0186425, 0.0264996, 0.042344, 0.0799643, 0.125271, 0.201502, 0.329389, 0.543002, 0.899148", \
            "0.0242299, 0.0316101, 0.0463824, 0.0825817, 0.127129, 0.202473, 0.33017, 0.543296, 0.899323", \
            "0.0331787, 0.0406362, 0.0540123, 0.0872164, 0.130196, 0.204749, 0.331986, 0.544948, 0.900246", \
            "0.0462216, 0.0547677, 0.0677302, 0.0973286, 0.136986, 0.208731, 0.334404, 0.546906, 0.902812", \
            "0.0652337, 0.0756531, 0.0902153, 0.117502, 0.152678, 0.219416, 0.34136, 0.551877, 0.906204");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00780611, 0.00796679, 0.00815597, 0.00831485, 0.00837524, 0.00841373, 0.00843715, 0.00845445, 0.00846749", \
            "0.00761412, 0.0077432, 0.00790558, 0.00807306, 0.00815257, 0.00820706, 0.0082445, 0.00826983, 0.00828792", \
            "0.00756703, 0.00766541, 0.00780479, 0.00797068, 0.00806779, 0.0081393, 0.00818877, 0.00822314, 0.00824831", \
            "0.00763065, 0.00768404, 0.00778613, 0.00793504, 0.00803498, 0.00813752, 0.00826505, 0.00831153, 0.00834387", \
            "0.00808097, 0.00806997, 0.00811768, 0.00822473, 0.00831492, 0.00841555, 0.00853322, 0.00862893, 0.00869167", \
            "0.00958187, 0.00946969, 0.00944334, 0.00948609, 0.00954579, 0.00962661, 0.00972759, 0.00985582, 0.00987443", \
            "0.0132888, 0.0130015, 0.0128616, 0.0128133, 0.0128274, 0.0128726, 0.0129462, 0.0130506, 0.013109");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00578871, 0.00600011, 0.00619223, 0.0063238, 0.00637383, 0.00641058, 0.00643659, 0.00645824, 0.00647759", \
            "0.00561814, 0.00576234, 0.00593497, 0.00610827, 0.00619243, 0.00625223, 0.00629731, 0.00633109, 0.00635665", \
            "0.00566543, 0.00576764, 0.00591558, 0.00609161, 0.00619469, 0.00627954, 0.00633771, 0.00637963, 0.00641342", \
            "0.00594959, 0.00599731, 0.00610417, 0.00626315, 0.0063711, 0.00647705, 0.00657538, 0.00663159, 0.00667385", \
            "0.00674853, 0.00672127, 0.00676848, 0.00688636, 0.00698433, 0.00708849, 0.00721016, 0.00731693, 0.00741114", \
            "0.00862031, 0.00847541, 0.00843711, 0.00848601, 0.00855493, 0.00864549, 0.00875085, 0.00886675, 0.00912189", \
            "0.0126666, 0.0123319, 0.0121554, 0.0120934, 0.0121099, 0.0121622, 0.012241, 0.0123442, 0.0124451");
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
          values ("0.00342177, 0.00309951, 0.00315235, 0.00347333, 0.00436774, 0.00647263, 0.0110998");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0112826, 0.0110051, 0.011084, 0.0114309, 0.0123462, 0.0144659, 0.0191136");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.0580781, 0.862094, 2.10648, 4.18008");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.114, 0.862091, 2.10648, 4.18008");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.00279862;
      rise_capacitance : 0.00279853;
      fall_capacitance : 0.00279862;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00825087, 0.00804462, 0.00799856, 0.00812664, 0.00869172, 0.0101942, 0.0136726");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0140573, 0.0139046, 0.01393, 0.0141577, 0.0148126, 0.0163766, 0.0198717");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.094, 0.055, 0.064, 0.078", \
            "0.246926, 0.196926, 0.203926, 0.216926", \
            "0.361426, 0.302426, 0.308426, 0.320426", \
            "0.479426, 0.411426, 0.417426, 0.430426");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.093, 0.0135, -0.0375, -0.0935", \
            "0.2395, 0.1585, 0.106, 0.048", \
            "0.353, 0.27, 0.219, 0.161", \
            "0.469, 0.384, 0.335, 0.279");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.05, -0.019, -0.0075, -0.0055", \
            "-0.1965, -0.1525, -0.1395, -0.1365", \
            "-0.3005, -0.253, -0.237, -0.232", \
            "-0.404, -0.358, -0.3425, -0.3375");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.073, 0.013, 0.071, 0.122", \
            "-0.207, -0.138, -0.077, -0.02", \
            "-0.294, -0.253, -0.196, -0.136", \
            "-0.379, -0.365, -0.315, -0.26");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.0026941;
      rise_capacitance : 0.00268352;
      fall_capacitance : 0.0026941;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00868407, 0.00851629, 0.00849566, 0.00863707, 0.00919783, 0.0106798, 0.0140832");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0154185, 0.0152858, 0.015253, 0.0153175, 0.0156919, 0.0169272, 0.0200389");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.099, 0.06, 0.069, 0.083", \
            "0.261659, 0.212659, 0.219659, 0.232659", \
            "0.388659, 0.329659, 0.336659, 0.348659", \
            "0.520659, 0.454659, 0.460659, 0.473659");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.101, 0.022, -0.029, -0.085", \
            "0.231, 0.151, 0.099, 0.042", \
            "0.333, 0.251, 0.2, 0.143", \
            "0.439, 0.356, 0.307, 0.251");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.055, -0.024, -0.012, -0.01", \
            "-0.213, -0.169, -0.156, -0.153", \
            "-0.3295, -0.282, -0.2655, -0.2605", \
            "-0.4485, -0.4025, -0.386, -0.38");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.081, 0.005, 0.063, 0.114", \
            "-0.202, -0.13, -0.069, -0.014", \
            "-0.283, -0.235, -0.177, -0.118", \
            "-0.362, -0.338, -0.287, -0.233");
        }
      }
    }
  }
}
