/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_slow_1p08V_125C.lib */
library (impulse_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_8x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_mux4_1) {
    area : 38.1024;
    cell_leakage_power : 2315.2;
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&!S0&!S1&!X";
      value : 975.627;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&!S0&S1&!X";
      value : 1287.22;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&S0&!S1&!X";
      value : 1287.22;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&S0&S1&!X";
      value : 1598.81;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&!S0&!S1&!X";
      value : 1047.73;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&!S0&S1&!X";
      value : 1359.32;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&S0&!S1&!X";
      value : 2656.5;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&S0&S1&X";
      value : 2835.24;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&!S0&!S1&!X";
      value : 2348.76;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&!S0&S1&X";
      value : 2527.49;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&S0&!S1&!X";
      value : 1359.32;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&S0&S1&!X";
      value : 1670.91;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&!S0&!S1&!X";
      value : 2137.19;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&!S0&S1&X";
      value : 2315.92;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&S0&!S1&!X";
      value : 2444.93;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&S0&S1&X";
      value : 2623.66;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&!S0&!S1&!X";
      value : 1047.73;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&!S0&S1&!X";
      value : 1359.32;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&S0&!S1&X";
      value : 2527.49;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&S0&S1&!X";
      value : 2967.7;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&!S0&!S1&!X";
      value : 1119.83;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&!S0&S1&!X";
      value : 1431.42;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&S0&!S1&X";
      value : 3065.1;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&S0&S1&X";
      value : 3372.45;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&!S0&!S1&!X";
      value : 2420.86;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&!S0&S1&X";
      value : 2599.59;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&S0&!S1&X";
      value : 2599.59;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&S0&S1&!X";
      value : 3039.8;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&!S0&!S1&!X";
      value : 2209.29;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&!S0&S1&X";
      value : 2388.01;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&S0&!S1&X";
      value : 2853.52;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&S0&S1&X";
      value : 3160.87;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&!S0&!S1&X";
      value : 2219.75;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&!S0&S1&!X";
      value : 2659.96;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&S0&!S1&!X";
      value : 1359.32;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&S0&S1&!X";
      value : 1670.91;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&!S0&!S1&X";
      value : 2291.85;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&!S0&S1&!X";
      value : 2732.05;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&S0&!S1&!X";
      value : 2728.6;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&S0&S1&X";
      value : 2907.33;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&!S0&!S1&X";
      value : 2761.21;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&!S0&S1&X";
      value : 3068.55;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&S0&!S1&!X";
      value : 1431.42;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&S0&S1&!X";
      value : 1743.01;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&!S0&!S1&X";
      value : 2549.64;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&!S0&S1&X";
      value : 2856.98;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&S0&!S1&!X";
      value : 2517.03;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&S0&S1&X";
      value : 2695.76;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&!S0&!S1&X";
      value : 2008.17;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&!S0&S1&!X";
      value : 2448.39;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&S0&!S1&X";
      value : 2315.92;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&S0&S1&!X";
      value : 2756.12;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&!S0&!S1&X";
      value : 2080.27;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&!S0&S1&!X";
      value : 2520.49;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&S0&!S1&X";
      value : 2853.52;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&S0&S1&X";
      value : 3160.87;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&!S0&!S1&X";
      value : 2549.64;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&!S0&S1&X";
      value : 2856.99;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&S0&!S1&X";
      value : 2388.01;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&S0&S1&!X";
      value : 2828.23;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&!S0&!S1&X";
      value : 2338.07;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&!S0&S1&X";
      value : 2645.42;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&S0&!S1&X";
      value : 2641.95;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&S0&S1&X";
      value : 2949.29;
    }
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
      function : "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22651, 0.25054, 0.28654, 0.3523, 0.42243, 0.53526, 0.72253, 1.0337, 1.5518", \
            "0.2429, 0.26694, 0.30295, 0.36869, 0.43883, 0.55166, 0.73893, 1.0501, 1.5682", \
            "0.25805, 0.28209, 0.31809, 0.38382, 0.45396, 0.5668, 0.75407, 1.0653, 1.5833", \
            "0.28759, 0.31162, 0.34761, 0.41331, 0.48343, 0.59631, 0.78357, 1.0948, 1.6129", \
            "0.34586, 0.36989, 0.40585, 0.47158, 0.54165, 0.65455, 0.84229, 1.1535, 1.6716", \
            "0.44822, 0.47371, 0.51099, 0.57764, 0.64803, 0.76096, 0.94864, 1.2599, 1.7778", \
            "0.60098, 0.63028, 0.67169, 0.74223, 0.81418, 0.9278, 1.1157, 1.4273, 1.9446", \
            "0.81478, 0.85114, 0.90087, 0.97984, 1.0555, 1.1709, 1.3591, 1.6708, 2.189");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043159, 0.062047, 0.096744, 0.17362, 0.26582, 0.42208, 0.68735, 1.1316, 1.8727", \
            "0.043163, 0.062068, 0.096772, 0.17364, 0.26585, 0.42209, 0.68736, 1.1316, 1.8727", \
            "0.043165, 0.062066, 0.096776, 0.1737, 0.26589, 0.42211, 0.68738, 1.1316, 1.8727", \
            "0.043185, 0.062085, 0.0968, 0.17373, 0.26591, 0.42221, 0.68739, 1.1316, 1.8727", \
            "0.043472, 0.062342, 0.097023, 0.17382, 0.26603, 0.42218, 0.68755, 1.1317, 1.8727", \
            "0.048096, 0.066719, 0.10066, 0.17603, 0.26725, 0.42283, 0.68773, 1.132, 1.873", \
            "0.059002, 0.078198, 0.11183, 0.18483, 0.27356, 0.42655, 0.68956, 1.1329, 1.8735", \
            "0.079927, 0.10098, 0.13494, 0.2041, 0.2879, 0.4353, 0.69411, 1.1353, 1.8752");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26102, 0.28733, 0.32535, 0.39022, 0.45488, 0.55421, 0.71492, 0.97994, 1.4204", \
            "0.27779, 0.30411, 0.34212, 0.40698, 0.47164, 0.57098, 0.73168, 0.99669, 1.4372", \
            "0.29277, 0.3191, 0.3571, 0.42194, 0.48661, 0.58595, 0.74666, 1.0117, 1.4522", \
            "0.32038, 0.34669, 0.38468, 0.4495, 0.51416, 0.6135, 0.77422, 1.0392, 1.4797", \
            "0.37332, 0.39961, 0.43756, 0.50242, 0.56706, 0.66646, 0.82746, 1.0925, 1.533", \
            "0.46517, 0.49276, 0.532, 0.59797, 0.66316, 0.76278, 0.92389, 1.1892, 1.6298", \
            "0.5955, 0.62652, 0.66978, 0.74038, 0.80824, 0.90987, 1.0722, 1.338, 1.7791", \
            "0.76541, 0.80265, 0.85353, 0.93294, 1.0059, 1.1115, 1.2757, 1.5423, 1.984");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050139, 0.0681, 0.098402, 0.16032, 0.23161, 0.35203, 0.55912, 0.91045, 1.5002", \
            "0.050134, 0.068109, 0.09842, 0.16036, 0.23164, 0.35205, 0.55914, 0.91046, 1.5002", \
            "0.050134, 0.068103, 0.098423, 0.16042, 0.23167, 0.35206, 0.55915, 0.91047, 1.5002", \
            "0.050143, 0.068118, 0.098465, 0.16041, 0.2317, 0.35217, 0.55916, 0.9105, 1.5002", \
            "0.050339, 0.068313, 0.098666, 0.16057, 0.23185, 0.35224, 0.55938, 0.91058, 1.5002", \
            "0.054948, 0.07279, 0.1026, 0.16335, 0.23371, 0.35321, 0.55985, 0.91109, 1.5006", \
            "0.065824, 0.084439, 0.11466, 0.1747, 0.24353, 0.36072, 0.56422, 0.91325, 1.5016", \
            "0.086449, 0.10681, 0.138, 0.19675, 0.26272, 0.37518, 0.57383, 0.91884, 1.5049");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005769, 0.005807, 0.005883, 0.006005, 0.006086, 0.006158, 0.006219, 0.006268, 0.006312", \
            "0.00579, 0.005829, 0.005905, 0.006027, 0.006109, 0.006181, 0.006241, 0.006291, 0.006335", \
            "0.005805, 0.005843, 0.005919, 0.00604, 0.006122, 0.006194, 0.006256, 0.006305, 0.00635", \
            "0.005817, 0.005854, 0.005926, 0.006042, 0.006122, 0.006197, 0.006259, 0.006312, 0.006357", \
            "0.00582, 0.005848, 0.005909, 0.006012, 0.006089, 0.006166, 0.006236, 0.006294, 0.006344", \
            "0.005827, 0.005833, 0.00587, 0.00595, 0.006019, 0.006096, 0.006172, 0.006242, 0.006302", \
            "0.005842, 0.005809, 0.005808, 0.005851, 0.005902, 0.005968, 0.006045, 0.006122, 0.006196", \
            "0.00586, 0.005765, 0.005707, 0.005691, 0.005709, 0.005752, 0.005813, 0.005885, 0.005963");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004865, 0.004888, 0.00497, 0.005109, 0.005197, 0.005273, 0.005335, 0.005386, 0.005431", \
            "0.004885, 0.004909, 0.004991, 0.00513, 0.005219, 0.005295, 0.005357, 0.005408, 0.005452", \
            "0.004895, 0.004917, 0.004999, 0.005138, 0.005226, 0.005303, 0.005365, 0.005416, 0.005461", \
            "0.004898, 0.00492, 0.004998, 0.005133, 0.005221, 0.005299, 0.005364, 0.005415, 0.005462", \
            "0.004895, 0.00491, 0.004975, 0.005098, 0.005186, 0.005268, 0.005339, 0.005395, 0.005446", \
            "0.004904, 0.004892, 0.004929, 0.005026, 0.005109, 0.005194, 0.005273, 0.005341, 0.005398", \
            "0.004894, 0.004839, 0.00483, 0.004882, 0.004947, 0.005026, 0.005109, 0.005187, 0.005258", \
            "0.004861, 0.004736, 0.004659, 0.004641, 0.004669, 0.004723, 0.004796, 0.004875, 0.004953");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22135, 0.2453, 0.28122, 0.3469, 0.41699, 0.5298, 0.71706, 1.0283, 1.5463", \
            "0.23826, 0.26221, 0.29814, 0.3638, 0.4339, 0.54671, 0.73397, 1.0452, 1.5632", \
            "0.25394, 0.27789, 0.31382, 0.37945, 0.44956, 0.56237, 0.74963, 1.0608, 1.5789", \
            "0.28418, 0.30812, 0.34403, 0.40964, 0.47972, 0.59257, 0.77984, 1.0911, 1.6091", \
            "0.34341, 0.36735, 0.40323, 0.46886, 0.53891, 0.65179, 0.83951, 1.1508, 1.6688", \
            "0.44674, 0.47217, 0.50939, 0.57597, 0.64631, 0.75923, 0.9469, 1.2582, 1.776", \
            "0.60017, 0.62942, 0.67078, 0.74125, 0.81316, 0.92675, 1.1147, 1.4263, 1.9435", \
            "0.81426, 0.85062, 0.90034, 0.97926, 1.0548, 1.1703, 1.3584, 1.6702, 2.1883");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042872, 0.061789, 0.096501, 0.17343, 0.26569, 0.422, 0.68732, 1.1316, 1.8727", \
            "0.04287, 0.061787, 0.096542, 0.17347, 0.26572, 0.42203, 0.68733, 1.1316, 1.8727", \
            "0.042873, 0.061803, 0.096544, 0.1735, 0.26574, 0.42205, 0.68736, 1.1316, 1.8727", \
            "0.042892, 0.061825, 0.096564, 0.1735, 0.26578, 0.42213, 0.68737, 1.1316, 1.8727", \
            "0.043185, 0.06208, 0.096782, 0.17366, 0.26592, 0.42211, 0.6875, 1.1317, 1.8727", \
            "0.047892, 0.06653, 0.10047, 0.1759, 0.26716, 0.42275, 0.68767, 1.132, 1.873", \
            "0.058893, 0.078089, 0.11167, 0.1847, 0.2734, 0.42645, 0.68953, 1.1329, 1.8735", \
            "0.079912, 0.10097, 0.1349, 0.204, 0.28777, 0.43518, 0.69405, 1.1353, 1.8752");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26425, 0.29061, 0.32868, 0.39362, 0.45832, 0.55769, 0.71841, 0.98344, 1.4239", \
            "0.28073, 0.3071, 0.34516, 0.41008, 0.47479, 0.57416, 0.73488, 0.9999, 1.4404", \
            "0.29541, 0.32178, 0.35984, 0.42474, 0.48946, 0.58883, 0.74956, 1.0146, 1.4551", \
            "0.32261, 0.34897, 0.38702, 0.45191, 0.5166, 0.61598, 0.77672, 1.0417, 1.4822", \
            "0.37503, 0.40136, 0.43937, 0.5043, 0.56898, 0.66842, 0.82942, 1.0945, 1.535", \
            "0.46627, 0.4939, 0.53317, 0.5992, 0.66441, 0.76406, 0.92519, 1.1905, 1.6311", \
            "0.59611, 0.62715, 0.67044, 0.74109, 0.80898, 0.91065, 1.073, 1.3388, 1.7799", \
            "0.76571, 0.80295, 0.85384, 0.93327, 1.0062, 1.1119, 1.2761, 1.5427, 1.9845");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050288, 0.068253, 0.098562, 0.16048, 0.23175, 0.35214, 0.55919, 0.91048, 1.5002", \
            "0.05029, 0.068254, 0.09858, 0.1605, 0.23177, 0.35215, 0.5592, 0.91049, 1.5002", \
            "0.050288, 0.068258, 0.098587, 0.16056, 0.23183, 0.35217, 0.55921, 0.91051, 1.5002", \
            "0.050292, 0.068273, 0.098612, 0.16056, 0.23188, 0.35227, 0.55923, 0.91052, 1.5002", \
            "0.050491, 0.068465, 0.098805, 0.16072, 0.23197, 0.3523, 0.55943, 0.91063, 1.5003", \
            "0.055057, 0.072901, 0.10272, 0.16345, 0.2338, 0.35331, 0.55994, 0.91112, 1.5006", \
            "0.065887, 0.08451, 0.11475, 0.1748, 0.24365, 0.36082, 0.56427, 0.91329, 1.5016", \
            "0.08644, 0.10682, 0.13803, 0.19682, 0.26283, 0.37528, 0.57391, 0.91889, 1.5049");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008276, 0.008315, 0.008394, 0.008518, 0.008598, 0.00867, 0.00873, 0.008779, 0.008825", \
            "0.008215, 0.008256, 0.008333, 0.008457, 0.008538, 0.008611, 0.00867, 0.008721, 0.008766", \
            "0.008183, 0.008224, 0.008301, 0.008423, 0.008505, 0.008577, 0.008638, 0.008688, 0.008733", \
            "0.008143, 0.008181, 0.008256, 0.008373, 0.008453, 0.008527, 0.00859, 0.008642, 0.008689", \
            "0.008111, 0.008141, 0.008202, 0.008306, 0.008384, 0.008461, 0.008532, 0.00859, 0.008641", \
            "0.008164, 0.00817, 0.008208, 0.008288, 0.008357, 0.008434, 0.008511, 0.008581, 0.008642", \
            "0.008493, 0.008461, 0.00846, 0.008502, 0.008554, 0.00862, 0.008697, 0.008774, 0.008851", \
            "0.009578, 0.009484, 0.009425, 0.009408, 0.009428, 0.00947, 0.009531, 0.009605, 0.009684");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0114, 0.01143, 0.01151, 0.01165, 0.01174, 0.01183, 0.01189, 0.01195, 0.01201", \
            "0.01139, 0.01142, 0.0115, 0.01164, 0.01173, 0.01182, 0.01188, 0.01194, 0.012", \
            "0.01137, 0.0114, 0.01148, 0.01162, 0.01171, 0.0118, 0.01186, 0.01192, 0.01198", \
            "0.01134, 0.01137, 0.01145, 0.01158, 0.01168, 0.01176, 0.01183, 0.01189, 0.01194", \
            "0.01132, 0.01133, 0.0114, 0.01153, 0.01162, 0.01171, 0.01178, 0.01185, 0.0119", \
            "0.01137, 0.01136, 0.01139, 0.0115, 0.01158, 0.01167, 0.01176, 0.01183, 0.0119", \
            "0.01165, 0.0116, 0.01159, 0.01165, 0.01171, 0.0118, 0.01189, 0.01197, 0.01205", \
            "0.01267, 0.01255, 0.01248, 0.01246, 0.01249, 0.01255, 0.01263, 0.01271, 0.0128");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22432, 0.24835, 0.28435, 0.35008, 0.42019, 0.53301, 0.72028, 1.0315, 1.5495", \
            "0.24071, 0.26475, 0.30075, 0.36646, 0.43657, 0.5494, 0.73667, 1.0479, 1.5659", \
            "0.25585, 0.27989, 0.3159, 0.38159, 0.4517, 0.56453, 0.75181, 1.063, 1.5811", \
            "0.28542, 0.30945, 0.34544, 0.4111, 0.4812, 0.59405, 0.78133, 1.0926, 1.6106", \
            "0.34384, 0.36786, 0.40383, 0.46951, 0.53957, 0.65246, 0.84016, 1.1514, 1.6695", \
            "0.44654, 0.47208, 0.50941, 0.57606, 0.64642, 0.75935, 0.94702, 1.2583, 1.7762", \
            "0.59962, 0.62904, 0.67057, 0.74116, 0.8131, 0.9267, 1.1146, 1.4262, 1.9435", \
            "0.81362, 0.85015, 0.90008, 0.97916, 1.0548, 1.1703, 1.3584, 1.6702, 2.1883");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043116, 0.062018, 0.09667, 0.17351, 0.26574, 0.42203, 0.68734, 1.1316, 1.8727", \
            "0.043116, 0.062028, 0.096695, 0.17354, 0.26577, 0.42205, 0.68735, 1.1316, 1.8727", \
            "0.043116, 0.062031, 0.096702, 0.17361, 0.26579, 0.42208, 0.68737, 1.1316, 1.8727", \
            "0.043133, 0.06204, 0.096727, 0.1736, 0.26581, 0.42217, 0.68739, 1.1316, 1.8727", \
            "0.043415, 0.0623, 0.096932, 0.17374, 0.26596, 0.42213, 0.68752, 1.1317, 1.8727", \
            "0.048185, 0.066818, 0.10069, 0.17601, 0.26722, 0.42278, 0.68769, 1.132, 1.873", \
            "0.059287, 0.078502, 0.11201, 0.18491, 0.27352, 0.42651, 0.68955, 1.1329, 1.8735", \
            "0.080354, 0.10147, 0.13536, 0.20429, 0.28796, 0.43528, 0.69409, 1.1353, 1.8752");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26287, 0.28915, 0.32712, 0.39197, 0.45663, 0.55597, 0.71668, 0.9817, 1.4222", \
            "0.27965, 0.30593, 0.3439, 0.40873, 0.4734, 0.57274, 0.73345, 0.99846, 1.439", \
            "0.29463, 0.32091, 0.35888, 0.42369, 0.48837, 0.58771, 0.74842, 1.0134, 1.4539", \
            "0.32222, 0.34849, 0.38644, 0.45124, 0.5159, 0.61525, 0.77598, 1.041, 1.4815", \
            "0.37506, 0.40131, 0.43922, 0.50406, 0.56871, 0.66812, 0.82912, 1.0941, 1.5347", \
            "0.46665, 0.49418, 0.53336, 0.59929, 0.66446, 0.76409, 0.9252, 1.1905, 1.6311", \
            "0.59671, 0.62764, 0.6708, 0.74133, 0.80917, 0.9108, 1.0731, 1.3389, 1.78", \
            "0.76641, 0.80353, 0.85427, 0.93357, 1.0064, 1.1121, 1.2763, 1.5429, 1.9846");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049934, 0.067945, 0.098308, 0.16029, 0.2316, 0.35204, 0.55913, 0.91045, 1.5002", \
            "0.04994, 0.067958, 0.098346, 0.16031, 0.23164, 0.35206, 0.55914, 0.91046, 1.5002", \
            "0.04994, 0.067955, 0.098349, 0.16037, 0.23169, 0.35207, 0.55916, 0.91048, 1.5002", \
            "0.04994, 0.067966, 0.09835, 0.16036, 0.23173, 0.35218, 0.55916, 0.91049, 1.5002", \
            "0.050154, 0.06817, 0.098558, 0.16055, 0.23184, 0.35222, 0.55938, 0.91059, 1.5002", \
            "0.05468, 0.072574, 0.10245, 0.16325, 0.23366, 0.35322, 0.55989, 0.91109, 1.5006", \
            "0.065443, 0.084111, 0.1144, 0.17456, 0.24347, 0.36069, 0.5642, 0.91325, 1.5015", \
            "0.08595, 0.10635, 0.13762, 0.19651, 0.2626, 0.37512, 0.57382, 0.91885, 1.5048");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003667, 0.003706, 0.003783, 0.003905, 0.003986, 0.004058, 0.004117, 0.004166, 0.004209", \
            "0.003688, 0.003727, 0.003804, 0.003928, 0.004009, 0.004081, 0.00414, 0.004188, 0.004232", \
            "0.003703, 0.003742, 0.003819, 0.00394, 0.004022, 0.004094, 0.004154, 0.004203, 0.004247", \
            "0.003714, 0.003752, 0.003826, 0.003943, 0.004023, 0.004096, 0.004159, 0.004209, 0.004254", \
            "0.003717, 0.003747, 0.003808, 0.003911, 0.003989, 0.004066, 0.004135, 0.004192, 0.004241", \
            "0.003725, 0.003731, 0.003768, 0.003849, 0.003919, 0.003994, 0.004071, 0.00414, 0.004198", \
            "0.003739, 0.003706, 0.003706, 0.003749, 0.0038, 0.003866, 0.003942, 0.004018, 0.004091", \
            "0.003757, 0.003662, 0.003604, 0.003588, 0.003607, 0.003649, 0.003709, 0.003781, 0.00386");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006978, 0.007001, 0.007083, 0.007221, 0.00731, 0.007387, 0.00745, 0.007502, 0.007549", \
            "0.006999, 0.007022, 0.007104, 0.007243, 0.007332, 0.007409, 0.007472, 0.007524, 0.007571", \
            "0.007008, 0.007031, 0.007112, 0.00725, 0.00734, 0.007417, 0.007481, 0.007532, 0.007579", \
            "0.007011, 0.007033, 0.007111, 0.007245, 0.007334, 0.007413, 0.007478, 0.007532, 0.00758", \
            "0.007009, 0.007023, 0.007088, 0.007211, 0.0073, 0.007383, 0.007454, 0.007512, 0.007564", \
            "0.007017, 0.007006, 0.007043, 0.00714, 0.007223, 0.007308, 0.007388, 0.007458, 0.007517", \
            "0.007007, 0.006952, 0.006945, 0.006997, 0.007061, 0.007141, 0.007225, 0.007304, 0.007377", \
            "0.006975, 0.00685, 0.006774, 0.006757, 0.006785, 0.006839, 0.006912, 0.006993, 0.007073");
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.21913, 0.24308, 0.279, 0.34464, 0.4147, 0.52751, 0.71476, 1.026, 1.544", \
            "0.23605, 0.26, 0.29592, 0.36154, 0.43161, 0.54441, 0.73167, 1.0429, 1.5609", \
            "0.25173, 0.27568, 0.3116, 0.3772, 0.44728, 0.56008, 0.74734, 1.0585, 1.5766", \
            "0.28199, 0.30593, 0.34183, 0.40741, 0.47745, 0.5903, 0.77758, 1.0888, 1.6068", \
            "0.34137, 0.3653, 0.40118, 0.46678, 0.53679, 0.64966, 0.83734, 1.1486, 1.6667", \
            "0.44506, 0.47054, 0.5078, 0.57437, 0.64471, 0.75761, 0.94526, 1.2565, 1.7744", \
            "0.59881, 0.62819, 0.66967, 0.74018, 0.81207, 0.92565, 1.1136, 1.4252, 1.9424", \
            "0.81309, 0.84962, 0.89955, 0.97859, 1.0542, 1.1696, 1.3577, 1.6695, 2.1876");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042808, 0.061735, 0.096413, 0.17332, 0.2656, 0.42196, 0.68731, 1.1316, 1.8727", \
            "0.042814, 0.061734, 0.096446, 0.17335, 0.26563, 0.42197, 0.68732, 1.1316, 1.8727", \
            "0.04281, 0.061751, 0.096448, 0.17338, 0.26565, 0.42199, 0.68735, 1.1316, 1.8727", \
            "0.042832, 0.061769, 0.096467, 0.1734, 0.26572, 0.42206, 0.68735, 1.1316, 1.8727", \
            "0.043116, 0.062022, 0.096679, 0.17353, 0.26581, 0.4221, 0.68746, 1.1317, 1.8727", \
            "0.047977, 0.066619, 0.10052, 0.17585, 0.26711, 0.42269, 0.68763, 1.132, 1.873", \
            "0.059177, 0.078374, 0.11189, 0.18476, 0.27336, 0.4264, 0.68952, 1.1329, 1.8735", \
            "0.080346, 0.10146, 0.13532, 0.20419, 0.28782, 0.43516, 0.69404, 1.1353, 1.8752");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.2661, 0.29242, 0.33044, 0.39535, 0.46006, 0.55943, 0.72016, 0.98519, 1.4257", \
            "0.28258, 0.30891, 0.34693, 0.41182, 0.47653, 0.5759, 0.73664, 1.0017, 1.4422", \
            "0.29727, 0.32359, 0.36161, 0.42648, 0.4912, 0.59058, 0.75131, 1.0163, 1.4568", \
            "0.32446, 0.35077, 0.38877, 0.45364, 0.51833, 0.61772, 0.77847, 1.0435, 1.484", \
            "0.37677, 0.40306, 0.44103, 0.50593, 0.57061, 0.67006, 0.83107, 1.0961, 1.5366", \
            "0.46775, 0.49532, 0.53453, 0.60051, 0.66572, 0.76537, 0.9265, 1.1918, 1.6324", \
            "0.59732, 0.62827, 0.67146, 0.74204, 0.80991, 0.91157, 1.0739, 1.3397, 1.7808", \
            "0.76671, 0.80383, 0.85458, 0.93391, 1.0068, 1.1125, 1.2767, 1.5433, 1.9851");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050088, 0.068093, 0.098464, 0.16045, 0.23174, 0.35214, 0.5592, 0.91048, 1.5002", \
            "0.050086, 0.068097, 0.098503, 0.16048, 0.23176, 0.35217, 0.55921, 0.9105, 1.5002", \
            "0.050089, 0.068101, 0.098504, 0.1605, 0.2318, 0.35219, 0.55923, 0.91051, 1.5002", \
            "0.050093, 0.068119, 0.098522, 0.16056, 0.23187, 0.35226, 0.55924, 0.91051, 1.5002", \
            "0.050298, 0.068322, 0.098726, 0.16068, 0.23195, 0.35231, 0.55942, 0.91063, 1.5003", \
            "0.054789, 0.07268, 0.10257, 0.16337, 0.23376, 0.35331, 0.55997, 0.91112, 1.5006", \
            "0.065504, 0.084184, 0.11448, 0.17468, 0.24358, 0.36079, 0.5643, 0.91328, 1.5015", \
            "0.085943, 0.10636, 0.13766, 0.19659, 0.26269, 0.37522, 0.5739, 0.9189, 1.5048");
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006662, 0.006703, 0.006782, 0.006906, 0.006986, 0.007058, 0.007116, 0.007166, 0.00721", \
            "0.006601, 0.006642, 0.006721, 0.006846, 0.006927, 0.006998, 0.007057, 0.007106, 0.00715", \
            "0.006569, 0.00661, 0.006689, 0.006811, 0.006892, 0.006965, 0.007024, 0.007074, 0.007118", \
            "0.006528, 0.006568, 0.006643, 0.00676, 0.006841, 0.006915, 0.006976, 0.007028, 0.007074", \
            "0.006496, 0.006526, 0.006589, 0.006693, 0.006771, 0.006848, 0.006917, 0.006975, 0.007026", \
            "0.006549, 0.006556, 0.006593, 0.006674, 0.006744, 0.00682, 0.006897, 0.006966, 0.007027", \
            "0.006878, 0.006846, 0.006845, 0.006888, 0.006939, 0.007006, 0.007081, 0.007158, 0.007234", \
            "0.007962, 0.007867, 0.007808, 0.007792, 0.007811, 0.007853, 0.007914, 0.007988, 0.008068");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01302, 0.01305, 0.01313, 0.01327, 0.01336, 0.01345, 0.01352, 0.01358, 0.01363", \
            "0.01301, 0.01304, 0.01312, 0.01326, 0.01336, 0.01344, 0.01351, 0.01357, 0.01362", \
            "0.01299, 0.01302, 0.0131, 0.01324, 0.01334, 0.01342, 0.01349, 0.01355, 0.0136", \
            "0.01297, 0.01299, 0.01307, 0.0132, 0.0133, 0.01338, 0.01345, 0.01351, 0.01357", \
            "0.01294, 0.01296, 0.01302, 0.01315, 0.01324, 0.01333, 0.01341, 0.01347, 0.01353", \
            "0.01299, 0.01298, 0.01302, 0.01312, 0.0132, 0.01329, 0.01338, 0.01345, 0.01352", \
            "0.01327, 0.01322, 0.01321, 0.01327, 0.01334, 0.01342, 0.01351, 0.01359, 0.01368", \
            "0.0143, 0.01417, 0.0141, 0.01408, 0.01412, 0.01417, 0.01425, 0.01434, 0.01443");
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.26853, 0.29258, 0.32858, 0.39428, 0.46437, 0.5772, 0.76449, 1.0757, 1.5938", \
            "0.28635, 0.31041, 0.3464, 0.41208, 0.48217, 0.59499, 0.78228, 1.0935, 1.6116", \
            "0.30435, 0.32841, 0.36441, 0.43009, 0.50017, 0.61299, 0.80027, 1.1115, 1.6296", \
            "0.33751, 0.36157, 0.39758, 0.46326, 0.53334, 0.64622, 0.8335, 1.1447, 1.6628", \
            "0.38976, 0.41382, 0.44983, 0.5156, 0.58563, 0.69856, 0.88645, 1.1976, 1.7157", \
            "0.46352, 0.48757, 0.52353, 0.58932, 0.65966, 0.77257, 0.96052, 1.2723, 1.7903", \
            "0.56433, 0.58857, 0.62466, 0.695, 0.76752, 0.88141, 1.0697, 1.3812, 1.8984", \
            "0.72304, 0.7657, 0.82273, 0.90801, 0.98547, 1.1014, 1.2894, 1.6012, 2.1203");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043427, 0.062262, 0.09688, 0.1737, 0.26587, 0.42209, 0.68735, 1.1316, 1.8727", \
            "0.043424, 0.06226, 0.096911, 0.17375, 0.26589, 0.42211, 0.68736, 1.1316, 1.8727", \
            "0.043426, 0.062268, 0.096898, 0.17374, 0.26592, 0.42214, 0.68739, 1.1317, 1.8727", \
            "0.043419, 0.062251, 0.096896, 0.17375, 0.26596, 0.42215, 0.6874, 1.1317, 1.8728", \
            "0.044216, 0.062715, 0.097133, 0.17376, 0.26595, 0.42217, 0.68754, 1.1317, 1.8728", \
            "0.05387, 0.071826, 0.10464, 0.17857, 0.2687, 0.42328, 0.68782, 1.1322, 1.8731", \
            "0.072548, 0.091297, 0.12243, 0.19121, 0.27761, 0.42917, 0.69086, 1.1335, 1.8741", \
            "0.10257, 0.12484, 0.1577, 0.22053, 0.29831, 0.44084, 0.69688, 1.1373, 1.8765");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.29538, 0.32172, 0.35973, 0.4246, 0.4893, 0.58868, 0.74943, 1.0145, 1.455", \
            "0.31373, 0.34007, 0.37808, 0.44294, 0.50764, 0.60702, 0.76777, 1.0328, 1.4733", \
            "0.33165, 0.358, 0.39602, 0.46087, 0.52554, 0.62492, 0.78567, 1.0507, 1.4912", \
            "0.36416, 0.39051, 0.42854, 0.4934, 0.55804, 0.6575, 0.81822, 1.0833, 1.5238", \
            "0.41557, 0.44192, 0.47995, 0.54489, 0.6095, 0.70898, 0.87018, 1.1352, 1.5757", \
            "0.49195, 0.51818, 0.55604, 0.62103, 0.6859, 0.78533, 0.94658, 1.2123, 1.6529", \
            "0.60366, 0.63003, 0.668, 0.73282, 0.79746, 0.89658, 1.0573, 1.3233, 1.7657", \
            "0.76433, 0.79119, 0.82959, 0.89482, 0.96912, 1.0755, 1.2399, 1.5068, 1.9497");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050578, 0.068496, 0.098754, 0.16062, 0.23184, 0.35218, 0.55921, 0.91048, 1.5002", \
            "0.050575, 0.0685, 0.098777, 0.16064, 0.23185, 0.3522, 0.55922, 0.91049, 1.5002", \
            "0.050566, 0.06849, 0.09878, 0.16065, 0.23189, 0.35222, 0.55924, 0.91051, 1.5002", \
            "0.050561, 0.068484, 0.098776, 0.16067, 0.23191, 0.35231, 0.55929, 0.91054, 1.5002", \
            "0.051019, 0.068841, 0.099031, 0.16079, 0.23199, 0.35236, 0.55944, 0.91062, 1.5003", \
            "0.060059, 0.077585, 0.10693, 0.16657, 0.23588, 0.35426, 0.56013, 0.91104, 1.5006", \
            "0.077588, 0.095734, 0.12422, 0.18149, 0.24874, 0.36498, 0.56733, 0.91477, 1.5019", \
            "0.10652, 0.12742, 0.15719, 0.21116, 0.27285, 0.38156, 0.57784, 0.92251, 1.508");
        }
      }
      internal_power () {
        related_pin : "S0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0131, 0.01314, 0.01321, 0.01333, 0.01341, 0.01349, 0.01356, 0.01363, 0.01369", \
            "0.01323, 0.01326, 0.01334, 0.01345, 0.01354, 0.01361, 0.01369, 0.01375, 0.01382", \
            "0.01323, 0.01326, 0.01334, 0.01345, 0.01354, 0.01362, 0.01369, 0.01375, 0.01382", \
            "0.01315, 0.01318, 0.01326, 0.01338, 0.01346, 0.01354, 0.01361, 0.01367, 0.01373", \
            "0.013, 0.01304, 0.01311, 0.01323, 0.01331, 0.01339, 0.01348, 0.01354, 0.0136", \
            "0.01282, 0.01285, 0.01292, 0.01304, 0.01313, 0.01321, 0.01329, 0.01338, 0.01344", \
            "0.01267, 0.0127, 0.01276, 0.01286, 0.01295, 0.01303, 0.01312, 0.0132, 0.01332", \
            "0.01415, 0.01417, 0.01423, 0.01433, 0.01441, 0.01449, 0.01457, 0.01465, 0.01473");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0132, 0.01324, 0.01334, 0.01349, 0.01359, 0.01367, 0.01373, 0.01379, 0.01385", \
            "0.01317, 0.0132, 0.0133, 0.01346, 0.01355, 0.01363, 0.0137, 0.01376, 0.01381", \
            "0.01309, 0.01312, 0.01322, 0.01337, 0.01347, 0.01355, 0.01362, 0.01368, 0.01373", \
            "0.01297, 0.013, 0.01308, 0.01323, 0.01332, 0.01341, 0.01348, 0.01355, 0.01361", \
            "0.0129, 0.0129, 0.01296, 0.01309, 0.01318, 0.01328, 0.01337, 0.01344, 0.01351", \
            "0.01326, 0.01323, 0.01324, 0.01333, 0.01341, 0.0135, 0.01359, 0.01369, 0.01376", \
            "0.01469, 0.01459, 0.01455, 0.01457, 0.01462, 0.0147, 0.01479, 0.01488, 0.01497", \
            "0.01794, 0.01775, 0.01762, 0.01755, 0.01756, 0.0176, 0.01766, 0.01774, 0.01783");
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14736, 0.17109, 0.20666, 0.27181, 0.34155, 0.45401, 0.64093, 0.95181, 1.4696", \
            "0.16453, 0.18826, 0.22382, 0.28891, 0.35863, 0.47108, 0.65801, 0.9689, 1.4867", \
            "0.18092, 0.20466, 0.24024, 0.30529, 0.37499, 0.48742, 0.67435, 0.98524, 1.503", \
            "0.20995, 0.23366, 0.26921, 0.33424, 0.40395, 0.51643, 0.70335, 1.0142, 1.532", \
            "0.25446, 0.27743, 0.31241, 0.37727, 0.44685, 0.55938, 0.74693, 1.0578, 1.5756", \
            "0.3131, 0.33638, 0.37141, 0.43563, 0.50438, 0.61575, 0.80324, 1.1144, 1.6326", \
            "0.38548, 0.40905, 0.45268, 0.52424, 0.59559, 0.70883, 0.89713, 1.2095, 1.7269", \
            "0.4803, 0.52549, 0.58498, 0.66993, 0.74528, 0.85939, 1.0467, 1.3582, 1.878");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.041401, 0.060465, 0.095401, 0.1725, 0.26481, 0.42113, 0.68645, 1.1307, 1.8719", \
            "0.041393, 0.060466, 0.09542, 0.17255, 0.26484, 0.42115, 0.68646, 1.1308, 1.8719", \
            "0.041323, 0.060399, 0.095363, 0.17253, 0.26487, 0.42116, 0.68648, 1.1308, 1.8719", \
            "0.040999, 0.060135, 0.095205, 0.1725, 0.26487, 0.42116, 0.68652, 1.1308, 1.8719", \
            "0.04732, 0.064546, 0.098219, 0.17408, 0.26552, 0.42139, 0.68664, 1.1309, 1.8719", \
            "0.061624, 0.077711, 0.10738, 0.18044, 0.2711, 0.42518, 0.68854, 1.1312, 1.8721", \
            "0.081417, 0.10118, 0.12885, 0.19289, 0.27818, 0.43037, 0.69324, 1.1352, 1.8744", \
            "0.10782, 0.13375, 0.16682, 0.22446, 0.29955, 0.44167, 0.6987, 1.1401, 1.8791");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16679, 0.19291, 0.23053, 0.29476, 0.35898, 0.45788, 0.61817, 0.88279, 1.3229", \
            "0.18482, 0.21094, 0.24854, 0.31272, 0.37695, 0.47585, 0.63615, 0.90079, 1.3409", \
            "0.20092, 0.22706, 0.26467, 0.3288, 0.39302, 0.49191, 0.65221, 0.91685, 1.357", \
            "0.2292, 0.2553, 0.29285, 0.35694, 0.42116, 0.52008, 0.68038, 0.94503, 1.3852", \
            "0.27437, 0.29964, 0.33671, 0.40058, 0.46463, 0.56362, 0.72435, 0.98901, 1.4292", \
            "0.33905, 0.36442, 0.40111, 0.46394, 0.52684, 0.62447, 0.78504, 1.0505, 1.4913", \
            "0.42559, 0.45112, 0.48815, 0.55173, 0.6154, 0.71323, 0.87223, 1.135, 1.5775", \
            "0.54368, 0.56955, 0.60701, 0.67137, 0.7358, 0.83493, 0.99745, 1.2641, 1.7077");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048379, 0.066397, 0.096913, 0.1591, 0.23049, 0.35095, 0.55806, 0.90941, 1.4992", \
            "0.048378, 0.066395, 0.096935, 0.15914, 0.23053, 0.35098, 0.55808, 0.90941, 1.4992", \
            "0.048259, 0.066284, 0.096863, 0.15915, 0.23056, 0.35098, 0.55808, 0.90943, 1.4992", \
            "0.047716, 0.065879, 0.096604, 0.159, 0.23046, 0.35099, 0.55808, 0.90945, 1.4992", \
            "0.051588, 0.068802, 0.098637, 0.16003, 0.23106, 0.35132, 0.5584, 0.90953, 1.4992", \
            "0.065565, 0.080724, 0.10762, 0.16828, 0.23935, 0.35793, 0.56227, 0.91047, 1.4996", \
            "0.087032, 0.10384, 0.12786, 0.18063, 0.24741, 0.36522, 0.5715, 0.91868, 1.5043", \
            "0.1169, 0.13836, 0.16493, 0.21153, 0.26999, 0.37858, 0.57736, 0.925, 1.513");
        }
      }
      internal_power () {
        related_pin : "S1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005814, 0.005879, 0.005965, 0.006075, 0.006141, 0.006197, 0.00624, 0.006274, 0.006303", \
            "0.005932, 0.005998, 0.006087, 0.006191, 0.006253, 0.006307, 0.006351, 0.006387, 0.006418", \
            "0.006024, 0.006093, 0.006185, 0.006287, 0.006344, 0.006396, 0.006439, 0.006475, 0.006507", \
            "0.006156, 0.006229, 0.00632, 0.006419, 0.006474, 0.006522, 0.006565, 0.0066, 0.006633", \
            "0.006337, 0.006406, 0.006496, 0.006594, 0.006649, 0.006701, 0.006748, 0.006785, 0.00682", \
            "0.006616, 0.00668, 0.006763, 0.00686, 0.006918, 0.006969, 0.007018, 0.007064, 0.007106", \
            "0.007112, 0.007162, 0.007238, 0.007333, 0.007393, 0.007447, 0.007498, 0.007545, 0.007606", \
            "0.008138, 0.008164, 0.008217, 0.008303, 0.008367, 0.008432, 0.008492, 0.008548, 0.008606");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004836, 0.004964, 0.005123, 0.005242, 0.005286, 0.005314, 0.005333, 0.005349, 0.005367", \
            "0.004743, 0.004864, 0.005016, 0.005139, 0.005186, 0.005215, 0.005235, 0.005252, 0.005269", \
            "0.004686, 0.004794, 0.004933, 0.005063, 0.005118, 0.005154, 0.005178, 0.005198, 0.005217", \
            "0.004633, 0.004714, 0.004836, 0.004971, 0.005039, 0.005088, 0.005123, 0.005149, 0.005172", \
            "0.004679, 0.004722, 0.004814, 0.00494, 0.005016, 0.005078, 0.005131, 0.005166, 0.005196", \
            "0.004944, 0.004937, 0.004989, 0.005091, 0.005165, 0.005235, 0.005297, 0.005351, 0.005394", \
            "0.00566, 0.00558, 0.005577, 0.005638, 0.005699, 0.005767, 0.005833, 0.005894, 0.005954", \
            "0.007293, 0.007104, 0.007018, 0.007015, 0.007049, 0.007102, 0.007164, 0.007228, 0.00729");
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A3&S0";
        sdf_cond : "(A1 == 1'b1 && A3 == 1'b0 && S0 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14736, 0.17109, 0.20666, 0.27181, 0.34155, 0.45401, 0.64093, 0.95181, 1.4696", \
            "0.16453, 0.18826, 0.22382, 0.28891, 0.35863, 0.47108, 0.65801, 0.9689, 1.4867", \
            "0.18092, 0.20466, 0.24024, 0.30529, 0.37499, 0.48742, 0.67435, 0.98524, 1.503", \
            "0.20995, 0.23366, 0.26921, 0.33424, 0.40395, 0.51643, 0.70335, 1.0142, 1.532", \
            "0.25446, 0.27743, 0.31241, 0.37727, 0.44685, 0.55938, 0.74693, 1.0578, 1.5756", \
            "0.3131, 0.33638, 0.37141, 0.43563, 0.50438, 0.61575, 0.80324, 1.1144, 1.6326", \
            "0.38548, 0.40905, 0.44443, 0.5093, 0.57866, 0.69026, 0.87634, 1.1856, 1.7027", \
            "0.47274, 0.49719, 0.53318, 0.59889, 0.66897, 0.78169, 0.96861, 1.2785, 1.794");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.041401, 0.060439, 0.095316, 0.1724, 0.26473, 0.42109, 0.68644, 1.1307, 1.8719", \
            "0.041393, 0.060426, 0.095325, 0.17244, 0.26476, 0.42111, 0.68645, 1.1308, 1.8719", \
            "0.041323, 0.060368, 0.095286, 0.17243, 0.2648, 0.42112, 0.68646, 1.1308, 1.8719", \
            "0.040999, 0.060125, 0.095143, 0.1724, 0.2648, 0.42112, 0.68651, 1.1308, 1.8719", \
            "0.039657, 0.058645, 0.09404, 0.17191, 0.26458, 0.42105, 0.68652, 1.1309, 1.8719", \
            "0.040571, 0.059437, 0.094042, 0.17021, 0.2622, 0.41901, 0.68537, 1.1308, 1.872", \
            "0.042142, 0.060761, 0.095375, 0.17191, 0.26341, 0.41856, 0.68275, 1.128, 1.8704", \
            "0.046455, 0.063989, 0.097846, 0.17432, 0.26607, 0.42157, 0.68549, 1.1276, 1.8684");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16624, 0.19239, 0.23004, 0.29431, 0.35856, 0.45747, 0.61777, 0.88239, 1.3225", \
            "0.18435, 0.2105, 0.24813, 0.31236, 0.37661, 0.47554, 0.63584, 0.90048, 1.3406", \
            "0.20056, 0.22672, 0.26436, 0.32854, 0.39278, 0.4917, 0.652, 0.91664, 1.3568", \
            "0.22896, 0.25508, 0.29265, 0.35679, 0.42103, 0.51997, 0.68028, 0.94492, 1.3851", \
            "0.2742, 0.29948, 0.33657, 0.40047, 0.46454, 0.56355, 0.72429, 0.98895, 1.4291", \
            "0.33891, 0.36429, 0.40099, 0.46385, 0.52677, 0.62441, 0.78499, 1.0505, 1.4913", \
            "0.42548, 0.451, 0.48805, 0.55165, 0.61534, 0.71319, 0.8722, 1.1349, 1.5774", \
            "0.54362, 0.56948, 0.60693, 0.67131, 0.73576, 0.8349, 0.99528, 1.2595, 1.6986");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048379, 0.066397, 0.096913, 0.1591, 0.23049, 0.35095, 0.55806, 0.90941, 1.4992", \
            "0.048378, 0.066395, 0.096935, 0.15914, 0.23053, 0.35098, 0.55808, 0.90941, 1.4992", \
            "0.048259, 0.066284, 0.096863, 0.15915, 0.23056, 0.35098, 0.55808, 0.90943, 1.4992", \
            "0.047716, 0.065879, 0.096604, 0.159, 0.23046, 0.35099, 0.55808, 0.90945, 1.4992", \
            "0.045252, 0.063884, 0.095351, 0.15835, 0.23004, 0.35084, 0.55814, 0.90953, 1.4992", \
            "0.045928, 0.064016, 0.094322, 0.15552, 0.22668, 0.34782, 0.55654, 0.90944, 1.4995", \
            "0.046772, 0.065001, 0.095661, 0.15759, 0.22827, 0.34733, 0.55252, 0.9046, 1.4968", \
            "0.049641, 0.0673, 0.097756, 0.15995, 0.23114, 0.35109, 0.55694, 0.90542, 1.4929");
        }
      }
      internal_power () {
        related_pin : "S1";
        when : "A1&!A3&S0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005814, 0.005879, 0.005965, 0.006075, 0.006141, 0.006197, 0.00624, 0.006274, 0.006303", \
            "0.005932, 0.005998, 0.006087, 0.006191, 0.006253, 0.006307, 0.006351, 0.006387, 0.006418", \
            "0.006024, 0.006092, 0.006185, 0.006287, 0.006344, 0.006396, 0.006439, 0.006475, 0.006507", \
            "0.006156, 0.006229, 0.00632, 0.006419, 0.006474, 0.006522, 0.006565, 0.0066, 0.006633", \
            "0.006337, 0.006406, 0.006496, 0.006594, 0.006649, 0.006701, 0.006748, 0.006785, 0.00682", \
            "0.006616, 0.00668, 0.006763, 0.00686, 0.006918, 0.006969, 0.007018, 0.007064, 0.007106", \
            "0.007112, 0.007162, 0.007238, 0.007333, 0.007393, 0.007447, 0.007498, 0.007545, 0.007606", \
            "0.008138, 0.008164, 0.008217, 0.008303, 0.008367, 0.008432, 0.008492, 0.008548, 0.008606");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007152, 0.007209, 0.007312, 0.007439, 0.007508, 0.007563, 0.007604, 0.007637, 0.007667", \
            "0.0073, 0.00736, 0.007463, 0.007586, 0.007654, 0.007709, 0.007752, 0.007785, 0.007816", \
            "0.007394, 0.007458, 0.007564, 0.007685, 0.007749, 0.007803, 0.007845, 0.00788, 0.00791", \
            "0.007518, 0.007589, 0.007694, 0.00781, 0.007875, 0.007922, 0.007965, 0.008, 0.008031", \
            "0.007685, 0.007755, 0.007859, 0.007974, 0.008037, 0.008094, 0.008141, 0.008178, 0.008212", \
            "0.007971, 0.008035, 0.008133, 0.008247, 0.008312, 0.008368, 0.008419, 0.008464, 0.008509", \
            "0.0085, 0.008552, 0.00864, 0.008752, 0.008819, 0.008879, 0.008933, 0.008982, 0.009047", \
            "0.009586, 0.009612, 0.009677, 0.009775, 0.009844, 0.009913, 0.009978, 0.01004, 0.0101");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029426;
      rise_capacitance : 0.0029426;
      fall_capacitance : 0.0028947;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002572, 0.002432, 0.002376, 0.002336, 0.002376, 0.002686, 0.003747");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006659, 0.006556, 0.006519, 0.006494, 0.006533, 0.00683, 0.007891");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294275;
      rise_capacitance : 0.00294275;
      fall_capacitance : 0.00289459;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001484, -0.001493, -0.001497, -0.001502, -0.001506, -0.00151, -0.001512");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001585, 0.00154, 0.001536, 0.001535, 0.001536, 0.001539, 0.001543");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029426;
      rise_capacitance : 0.0029426;
      fall_capacitance : 0.0028947;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003059, 0.002919, 0.002863, 0.002824, 0.002863, 0.003173, 0.004234");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006168, 0.006064, 0.006027, 0.006003, 0.006041, 0.006338, 0.007398");
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294274;
      rise_capacitance : 0.00294274;
      fall_capacitance : 0.0028946;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001484, -0.001493, -0.001497, -0.001502, -0.001506, -0.00151, -0.001512");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001585, 0.00154, 0.001536, 0.001535, 0.001536, 0.001539, 0.001543");
        }
      }
    }
    pin (S0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00826946;
      rise_capacitance : 0.00815544;
      fall_capacitance : 0.00826946;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0004556, 0.0002221, 0.0002152, 0.0003095, 0.0006073, 0.001342, 0.00302");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007787, 0.007601, 0.007602, 0.007686, 0.007947, 0.008614, 0.01019");
        }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00626181;
      rise_capacitance : 0.00626147;
      fall_capacitance : 0.00626181;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0006919, -0.0009012, -0.0008829, -0.0007564, -0.0004151, 0.0003835, 0.002154");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005506, 0.005337, 0.00536, 0.005478, 0.005793, 0.006543, 0.008251");
        }
      }
    }
  }
}
