/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
    cell_leakage_power : 356.161;
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&!S0&!S1&!X";
      value : 318.504;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&!S0&S1&!X";
      value : 333.053;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&S0&!S1&!X";
      value : 333.049;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&!A3&S0&S1&!X";
      value : 347.598;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&!S0&!S1&!X";
      value : 311.88;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&!S0&S1&!X";
      value : 326.428;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&S0&!S1&!X";
      value : 433.077;
    }
    leakage_power () {
      when : "!A0&!A1&!A2&A3&S0&S1&X";
      value : 389.064;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&!S0&!S1&!X";
      value : 439.658;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&!S0&S1&X";
      value : 395.644;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&S0&!S1&!X";
      value : 326.425;
    }
    leakage_power () {
      when : "!A0&!A1&A2&!A3&S0&S1&!X";
      value : 340.974;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&!S0&!S1&!X";
      value : 384.408;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&!S0&S1&X";
      value : 340.395;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&S0&!S1&!X";
      value : 377.806;
    }
    leakage_power () {
      when : "!A0&!A1&A2&A3&S0&S1&X";
      value : 333.792;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&!S0&!S1&!X";
      value : 311.88;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&!S0&S1&!X";
      value : 326.428;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&S0&!S1&X";
      value : 395.643;
    }
    leakage_power () {
      when : "!A0&A1&!A2&!A3&S0&S1&!X";
      value : 446.596;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&!S0&!S1&!X";
      value : 305.255;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&!S0&S1&!X";
      value : 319.804;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&S0&!S1&X";
      value : 366.543;
    }
    leakage_power () {
      when : "!A0&A1&!A2&A3&S0&S1&X";
      value : 358.934;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&!S0&!S1&!X";
      value : 433.033;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&!S0&S1&X";
      value : 389.02;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&S0&!S1&X";
      value : 389.018;
    }
    leakage_power () {
      when : "!A0&A1&A2&!A3&S0&S1&!X";
      value : 439.971;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&!S0&!S1&!X";
      value : 377.784;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&!S0&S1&X";
      value : 333.77;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&S0&!S1&X";
      value : 311.271;
    }
    leakage_power () {
      when : "!A0&A1&A2&A3&S0&S1&X";
      value : 303.663;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&!S0&!S1&X";
      value : 402.223;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&!S0&S1&!X";
      value : 453.177;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&S0&!S1&!X";
      value : 326.425;
    }
    leakage_power () {
      when : "A0&!A1&!A2&!A3&S0&S1&!X";
      value : 340.974;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&!S0&!S1&X";
      value : 395.599;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&!S0&S1&!X";
      value : 446.552;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&S0&!S1&!X";
      value : 426.452;
    }
    leakage_power () {
      when : "A0&!A1&!A2&A3&S0&S1&X";
      value : 382.439;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&!S0&!S1&X";
      value : 394.25;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&!S0&S1&X";
      value : 386.641;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&S0&!S1&!X";
      value : 319.801;
    }
    leakage_power () {
      when : "A0&!A1&A2&!A3&S0&S1&!X";
      value : 334.35;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&!S0&!S1&X";
      value : 339;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&!S0&S1&X";
      value : 331.39;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&S0&!S1&!X";
      value : 371.181;
    }
    leakage_power () {
      when : "A0&!A1&A2&A3&S0&S1&X";
      value : 327.168;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&!S0&!S1&X";
      value : 346.974;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&!S0&S1&!X";
      value : 397.927;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&S0&!S1&X";
      value : 340.371;
    }
    leakage_power () {
      when : "A0&A1&!A2&!A3&S0&S1&!X";
      value : 391.325;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&!S0&!S1&X";
      value : 340.349;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&!S0&S1&!X";
      value : 391.303;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&S0&!S1&X";
      value : 311.272;
    }
    leakage_power () {
      when : "A0&A1&!A2&A3&S0&S1&X";
      value : 303.663;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&!S0&!S1&X";
      value : 339;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&!S0&S1&X";
      value : 331.39;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&S0&!S1&X";
      value : 333.746;
    }
    leakage_power () {
      when : "A0&A1&A2&!A3&S0&S1&!X";
      value : 384.7;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&!S0&!S1&X";
      value : 283.75;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&!S0&S1&X";
      value : 276.141;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&S0&!S1&X";
      value : 256;
    }
    leakage_power () {
      when : "A0&A1&A2&A3&S0&S1&X";
      value : 248.391;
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
          values ("0.13875, 0.15394, 0.1768, 0.21872, 0.26346, 0.33546, 0.45493, 0.65348, 0.98403", \
            "0.15321, 0.16841, 0.19129, 0.2332, 0.27795, 0.34994, 0.46941, 0.66796, 0.99851", \
            "0.16699, 0.18218, 0.20505, 0.24699, 0.29172, 0.36371, 0.48319, 0.68175, 1.0123", \
            "0.19393, 0.20912, 0.23197, 0.27389, 0.31871, 0.39081, 0.51028, 0.70885, 1.0394", \
            "0.24222, 0.25802, 0.2814, 0.32363, 0.36852, 0.44067, 0.56014, 0.75874, 1.0893", \
            "0.31528, 0.33289, 0.35821, 0.40226, 0.44783, 0.52034, 0.64015, 0.83827, 1.1688", \
            "0.41808, 0.43905, 0.46828, 0.51613, 0.56325, 0.63641, 0.75639, 0.95501, 1.2849", \
            "0.55902, 0.58502, 0.62112, 0.67688, 0.72786, 0.80318, 0.92385, 1.1229, 1.4535");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026997, 0.039236, 0.061705, 0.11153, 0.17125, 0.27238, 0.44401, 0.73143, 1.2109", \
            "0.027001, 0.03925, 0.06175, 0.11158, 0.17129, 0.27239, 0.44401, 0.73143, 1.2109", \
            "0.027012, 0.039264, 0.061783, 0.11167, 0.17135, 0.2724, 0.44402, 0.73144, 1.2109", \
            "0.027143, 0.03939, 0.06188, 0.11171, 0.17147, 0.27249, 0.44407, 0.73148, 1.2109", \
            "0.029262, 0.04136, 0.063435, 0.11262, 0.17194, 0.27279, 0.4443, 0.73166, 1.211", \
            "0.034545, 0.046935, 0.068836, 0.11682, 0.17491, 0.27453, 0.44523, 0.73227, 1.2115", \
            "0.044759, 0.058009, 0.079857, 0.12561, 0.1812, 0.27835, 0.4472, 0.73352, 1.2126", \
            "0.061584, 0.076856, 0.10035, 0.14417, 0.19586, 0.28783, 0.45236, 0.73551, 1.2138");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16545, 0.18202, 0.20579, 0.24591, 0.28546, 0.34561, 0.44214, 0.60073, 0.86411", \
            "0.18001, 0.19658, 0.22034, 0.26047, 0.30002, 0.36017, 0.4567, 0.61529, 0.87867", \
            "0.19281, 0.20938, 0.23313, 0.27326, 0.31282, 0.37296, 0.4695, 0.62809, 0.89147", \
            "0.21706, 0.23361, 0.25733, 0.29747, 0.33707, 0.39726, 0.49382, 0.65241, 0.91579", \
            "0.26054, 0.27759, 0.30177, 0.34224, 0.38202, 0.44239, 0.53909, 0.69767, 0.96109", \
            "0.32372, 0.34238, 0.36851, 0.41128, 0.4524, 0.51388, 0.61136, 0.77058, 1.0341", \
            "0.40823, 0.42975, 0.45943, 0.50631, 0.54982, 0.61319, 0.71179, 0.87162, 1.1363", \
            "0.51736, 0.5433, 0.57898, 0.63342, 0.68158, 0.74887, 0.85008, 1.0108, 1.2755");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031715, 0.042869, 0.061488, 0.099161, 0.14214, 0.21439, 0.33858, 0.54975, 0.90494", \
            "0.031716, 0.042884, 0.061546, 0.099225, 0.14219, 0.21441, 0.33859, 0.54976, 0.90495", \
            "0.031715, 0.042884, 0.06154, 0.099309, 0.14228, 0.21443, 0.33862, 0.54977, 0.90495", \
            "0.031781, 0.042961, 0.061627, 0.099343, 0.14235, 0.21458, 0.33868, 0.5498, 0.90498", \
            "0.0338, 0.044847, 0.063158, 0.10037, 0.14308, 0.21509, 0.33918, 0.55, 0.90513", \
            "0.039118, 0.050558, 0.069101, 0.106, 0.14803, 0.21873, 0.34144, 0.55137, 0.90566", \
            "0.049089, 0.061226, 0.080166, 0.11643, 0.15707, 0.2259, 0.34639, 0.55446, 0.90787", \
            "0.0657, 0.079372, 0.099785, 0.13591, 0.17479, 0.24052, 0.35656, 0.56058, 0.9115");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007295, 0.007329, 0.007419, 0.007571, 0.007672, 0.00776, 0.007829, 0.00788, 0.007918", \
            "0.007334, 0.007369, 0.007458, 0.007608, 0.007709, 0.007798, 0.007868, 0.007919, 0.007957", \
            "0.007349, 0.007382, 0.007468, 0.007613, 0.007714, 0.007804, 0.007876, 0.007929, 0.007968", \
            "0.007355, 0.00738, 0.007452, 0.007584, 0.007682, 0.007776, 0.007854, 0.007914, 0.007957", \
            "0.007371, 0.007368, 0.00741, 0.007512, 0.007602, 0.007698, 0.007789, 0.007858, 0.00791", \
            "0.007391, 0.007339, 0.007333, 0.007386, 0.007453, 0.007538, 0.007631, 0.007725, 0.007788", \
            "0.007403, 0.007271, 0.00719, 0.007167, 0.007192, 0.007246, 0.007323, 0.00741, 0.0075", \
            "0.007541, 0.007276, 0.007085, 0.006949, 0.006909, 0.006907, 0.006942, 0.007005, 0.007083");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006266, 0.006269, 0.006361, 0.00653, 0.006639, 0.00673, 0.006801, 0.006853, 0.006893", \
            "0.006295, 0.006298, 0.006389, 0.006558, 0.006666, 0.006758, 0.006829, 0.006882, 0.006922", \
            "0.006298, 0.006301, 0.006388, 0.006554, 0.006662, 0.006755, 0.006828, 0.006882, 0.006923", \
            "0.006291, 0.006287, 0.006362, 0.006516, 0.006625, 0.006722, 0.0068, 0.006859, 0.006903", \
            "0.006293, 0.006257, 0.006298, 0.006423, 0.006526, 0.00663, 0.006721, 0.006787, 0.006837", \
            "0.006259, 0.006166, 0.006149, 0.00622, 0.006304, 0.006403, 0.006501, 0.00659, 0.006652", \
            "0.006193, 0.006007, 0.005904, 0.005888, 0.005929, 0.006002, 0.006093, 0.006184, 0.006272", \
            "0.006338, 0.006009, 0.005779, 0.005639, 0.005611, 0.005629, 0.005684, 0.005761, 0.005845");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13533, 0.15047, 0.17328, 0.21514, 0.25986, 0.33183, 0.4513, 0.64985, 0.98039", \
            "0.15045, 0.16559, 0.18841, 0.23027, 0.27498, 0.34696, 0.46643, 0.66498, 0.99552", \
            "0.16468, 0.17982, 0.20263, 0.2445, 0.28922, 0.36119, 0.48066, 0.67921, 1.0097", \
            "0.19222, 0.20735, 0.23014, 0.272, 0.31681, 0.38889, 0.50836, 0.70692, 1.0375", \
            "0.24115, 0.25691, 0.28024, 0.32243, 0.36728, 0.43941, 0.55891, 0.75748, 1.0881", \
            "0.31471, 0.33228, 0.35756, 0.40156, 0.4471, 0.51959, 0.63938, 0.83745, 1.1681", \
            "0.41776, 0.43871, 0.46794, 0.51574, 0.56283, 0.63596, 0.75592, 0.95456, 1.2845", \
            "0.55877, 0.58478, 0.62089, 0.67666, 0.72761, 0.8029, 0.92354, 1.1226, 1.4532");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026797, 0.039043, 0.061533, 0.1114, 0.17116, 0.27233, 0.44399, 0.73142, 1.2109", \
            "0.026797, 0.039061, 0.061584, 0.11144, 0.17118, 0.27234, 0.444, 0.73143, 1.2109", \
            "0.026811, 0.039068, 0.0616, 0.1115, 0.17125, 0.27238, 0.44401, 0.73143, 1.2109", \
            "0.026943, 0.039202, 0.061697, 0.11155, 0.17138, 0.27237, 0.44402, 0.73145, 1.2109", \
            "0.029114, 0.041207, 0.063318, 0.11252, 0.1718, 0.2727, 0.44424, 0.73165, 1.211", \
            "0.034452, 0.046833, 0.068732, 0.11669, 0.17481, 0.2745, 0.44513, 0.73224, 1.2115", \
            "0.044746, 0.057987, 0.079807, 0.12552, 0.18107, 0.27829, 0.44714, 0.7335, 1.2126", \
            "0.061624, 0.076894, 0.10038, 0.14416, 0.19578, 0.28775, 0.45229, 0.7355, 1.2138");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16745, 0.18405, 0.20785, 0.24801, 0.28759, 0.34776, 0.44431, 0.60291, 0.86629", \
            "0.18167, 0.19826, 0.22206, 0.26223, 0.30181, 0.36198, 0.45853, 0.61713, 0.88051", \
            "0.19424, 0.21084, 0.23462, 0.2748, 0.31438, 0.37455, 0.4711, 0.6297, 0.89309", \
            "0.2182, 0.23477, 0.25854, 0.29871, 0.33834, 0.39855, 0.49512, 0.65373, 0.91711", \
            "0.26131, 0.27839, 0.30259, 0.3431, 0.3829, 0.4433, 0.54001, 0.69859, 0.96201", \
            "0.32417, 0.34285, 0.369, 0.4118, 0.45294, 0.51444, 0.61195, 0.77117, 1.0347", \
            "0.40845, 0.42998, 0.45967, 0.50657, 0.55011, 0.61349, 0.71212, 0.87196, 1.1367", \
            "0.51747, 0.54341, 0.57908, 0.63352, 0.68169, 0.74901, 0.85024, 1.0109, 1.2756");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031804, 0.042968, 0.06158, 0.099259, 0.14223, 0.21446, 0.33863, 0.54978, 0.90495", \
            "0.031804, 0.042977, 0.06163, 0.09933, 0.14227, 0.21448, 0.33864, 0.54978, 0.90496", \
            "0.031806, 0.042981, 0.061636, 0.099375, 0.14233, 0.21453, 0.33866, 0.54978, 0.90496", \
            "0.03187, 0.043052, 0.061735, 0.099477, 0.14248, 0.21461, 0.33874, 0.54984, 0.90498", \
            "0.033868, 0.044919, 0.063221, 0.10045, 0.14319, 0.21513, 0.33919, 0.55, 0.90514", \
            "0.039159, 0.050599, 0.069158, 0.10608, 0.1481, 0.2188, 0.34145, 0.55141, 0.90568", \
            "0.049081, 0.061234, 0.080196, 0.11649, 0.15713, 0.22598, 0.34645, 0.55451, 0.9079", \
            "0.065653, 0.079335, 0.099769, 0.13593, 0.17484, 0.24057, 0.35662, 0.56062, 0.91152");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01003, 0.01007, 0.01016, 0.01032, 0.01042, 0.01051, 0.01057, 0.01062, 0.01066", \
            "0.009949, 0.009986, 0.01008, 0.01023, 0.01033, 0.01042, 0.01049, 0.01054, 0.01058", \
            "0.009904, 0.00994, 0.01003, 0.01018, 0.01028, 0.01036, 0.01044, 0.01049, 0.01053", \
            "0.009865, 0.009892, 0.009966, 0.0101, 0.0102, 0.01029, 0.01037, 0.01043, 0.01047", \
            "0.009923, 0.009921, 0.009964, 0.01007, 0.01016, 0.01025, 0.01034, 0.01041, 0.01046", \
            "0.01031, 0.01025, 0.01025, 0.0103, 0.01037, 0.01045, 0.01055, 0.01064, 0.0107", \
            "0.01159, 0.01146, 0.01138, 0.01135, 0.01138, 0.01143, 0.01151, 0.01159, 0.01168", \
            "0.01494, 0.01467, 0.01448, 0.01434, 0.0143, 0.0143, 0.01433, 0.0144, 0.01448");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01442, 0.01442, 0.01451, 0.01469, 0.0148, 0.0149, 0.01497, 0.01503, 0.01508", \
            "0.01437, 0.01437, 0.01447, 0.01464, 0.01475, 0.01485, 0.01492, 0.01498, 0.01503", \
            "0.01433, 0.01433, 0.01442, 0.01459, 0.0147, 0.0148, 0.01488, 0.01494, 0.01499", \
            "0.01429, 0.01429, 0.01436, 0.01452, 0.01463, 0.01474, 0.01482, 0.01488, 0.01493", \
            "0.01434, 0.01431, 0.01435, 0.01448, 0.01459, 0.01469, 0.01479, 0.01486, 0.01492", \
            "0.0147, 0.01461, 0.01459, 0.01467, 0.01476, 0.01486, 0.01496, 0.01506, 0.01513", \
            "0.01598, 0.01579, 0.01569, 0.01568, 0.01572, 0.0158, 0.01589, 0.01599, 0.01609", \
            "0.01938, 0.01905, 0.01883, 0.01869, 0.01867, 0.01869, 0.01875, 0.01883, 0.01892");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13727, 0.15247, 0.17535, 0.21723, 0.26196, 0.33394, 0.45342, 0.65197, 0.98252", \
            "0.15173, 0.16694, 0.18982, 0.23172, 0.27644, 0.34842, 0.46789, 0.66645, 0.99699", \
            "0.16553, 0.18073, 0.2036, 0.24551, 0.29023, 0.36221, 0.48169, 0.68024, 1.0108", \
            "0.19255, 0.20775, 0.2306, 0.27249, 0.3173, 0.38938, 0.50886, 0.70742, 1.038", \
            "0.24105, 0.25689, 0.2803, 0.32252, 0.36738, 0.43952, 0.55901, 0.75758, 1.0882", \
            "0.31434, 0.33202, 0.35742, 0.40148, 0.44705, 0.51955, 0.63934, 0.83741, 1.168", \
            "0.41729, 0.43837, 0.46774, 0.51565, 0.56277, 0.63592, 0.75588, 0.95455, 1.2844", \
            "0.55832, 0.58445, 0.62069, 0.67658, 0.72758, 0.80289, 0.92355, 1.1226, 1.4532");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026995, 0.039223, 0.061656, 0.11145, 0.17119, 0.27235, 0.444, 0.73143, 1.2109", \
            "0.026989, 0.039232, 0.061717, 0.11152, 0.17121, 0.27236, 0.444, 0.73144, 1.2109", \
            "0.026998, 0.039251, 0.061711, 0.11157, 0.17129, 0.27238, 0.44401, 0.73143, 1.2109", \
            "0.027126, 0.039359, 0.061827, 0.1116, 0.17141, 0.2724, 0.44404, 0.73146, 1.2109", \
            "0.029331, 0.041402, 0.063458, 0.11258, 0.17184, 0.27271, 0.44425, 0.73165, 1.211", \
            "0.034737, 0.047121, 0.068952, 0.11681, 0.17488, 0.27453, 0.44521, 0.73225, 1.2115", \
            "0.045064, 0.058316, 0.080094, 0.1257, 0.18118, 0.27834, 0.44716, 0.73351, 1.2126", \
            "0.061906, 0.077226, 0.10068, 0.14438, 0.19592, 0.28784, 0.45233, 0.73555, 1.2138");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16669, 0.18322, 0.20695, 0.24705, 0.28659, 0.34675, 0.44328, 0.60188, 0.86525", \
            "0.18125, 0.19777, 0.2215, 0.26161, 0.30115, 0.3613, 0.45784, 0.61643, 0.87981", \
            "0.19404, 0.21057, 0.23428, 0.27439, 0.31395, 0.37409, 0.47063, 0.62923, 0.89261", \
            "0.21825, 0.23475, 0.25845, 0.29855, 0.33816, 0.39835, 0.49491, 0.6535, 0.91688", \
            "0.26158, 0.27858, 0.3027, 0.34315, 0.38292, 0.4433, 0.54001, 0.69858, 0.962", \
            "0.32459, 0.34318, 0.36924, 0.41196, 0.45307, 0.51454, 0.61203, 0.77126, 1.0348", \
            "0.40894, 0.43038, 0.45997, 0.50677, 0.55027, 0.61362, 0.71223, 0.87207, 1.1368", \
            "0.51796, 0.54382, 0.5794, 0.63374, 0.68186, 0.74914, 0.85035, 1.011, 1.2757");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031509, 0.042724, 0.061394, 0.099116, 0.14212, 0.21439, 0.33859, 0.54975, 0.90494", \
            "0.031514, 0.042736, 0.061438, 0.099197, 0.14217, 0.21441, 0.33859, 0.54976, 0.90494", \
            "0.031511, 0.042744, 0.061449, 0.099251, 0.14224, 0.21444, 0.33862, 0.54976, 0.90495", \
            "0.031588, 0.042815, 0.061549, 0.099338, 0.14237, 0.21454, 0.3387, 0.54981, 0.90497", \
            "0.033571, 0.044674, 0.063035, 0.10031, 0.14309, 0.21506, 0.33915, 0.54998, 0.90513", \
            "0.038822, 0.050306, 0.068932, 0.10591, 0.14798, 0.21872, 0.3414, 0.55139, 0.90567", \
            "0.048718, 0.060904, 0.079927, 0.1163, 0.15698, 0.22589, 0.34639, 0.55448, 0.90789", \
            "0.065299, 0.079005, 0.099482, 0.13572, 0.17469, 0.24045, 0.35655, 0.56058, 0.91151");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004575, 0.004611, 0.004703, 0.004856, 0.004956, 0.005044, 0.005112, 0.005162, 0.005199", \
            "0.004615, 0.004651, 0.004742, 0.004893, 0.004994, 0.005082, 0.005151, 0.005202, 0.005239", \
            "0.004629, 0.004664, 0.004752, 0.004898, 0.004998, 0.005088, 0.005159, 0.005212, 0.00525", \
            "0.004636, 0.004662, 0.004736, 0.004868, 0.004966, 0.00506, 0.005137, 0.005196, 0.005239", \
            "0.004651, 0.004649, 0.004692, 0.004796, 0.004885, 0.004981, 0.005072, 0.00514, 0.005192", \
            "0.004671, 0.00462, 0.004614, 0.004668, 0.004735, 0.004821, 0.004914, 0.005007, 0.00507", \
            "0.004684, 0.004552, 0.004471, 0.004448, 0.004473, 0.004528, 0.004605, 0.004692, 0.004782", \
            "0.004822, 0.004556, 0.004365, 0.004229, 0.00419, 0.004188, 0.004224, 0.004286, 0.004365");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008992, 0.008996, 0.009087, 0.009257, 0.009365, 0.009458, 0.009529, 0.009583, 0.009623", \
            "0.009022, 0.009025, 0.009116, 0.009284, 0.009393, 0.009486, 0.009558, 0.009612, 0.009652", \
            "0.009025, 0.009028, 0.009115, 0.00928, 0.009389, 0.009483, 0.009556, 0.009611, 0.009653", \
            "0.009018, 0.009014, 0.009088, 0.009242, 0.009352, 0.00945, 0.009528, 0.009588, 0.009632", \
            "0.009019, 0.008984, 0.009025, 0.009149, 0.009254, 0.009358, 0.009449, 0.009516, 0.009566", \
            "0.008983, 0.008892, 0.008876, 0.008946, 0.009031, 0.00913, 0.009229, 0.009319, 0.009381", \
            "0.008916, 0.008733, 0.008631, 0.008615, 0.008656, 0.00873, 0.00882, 0.008912, 0.009", \
            "0.009062, 0.008735, 0.008506, 0.008366, 0.008338, 0.008357, 0.008412, 0.008489, 0.008573");
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13384, 0.14898, 0.1718, 0.21363, 0.25832, 0.33029, 0.44976, 0.64831, 0.97885", \
            "0.14896, 0.16411, 0.18693, 0.22876, 0.27345, 0.34542, 0.46489, 0.66343, 0.99397", \
            "0.1632, 0.17835, 0.20116, 0.243, 0.2877, 0.35966, 0.47912, 0.67768, 1.0082", \
            "0.19083, 0.20597, 0.22876, 0.27058, 0.31536, 0.38742, 0.50691, 0.70546, 1.036", \
            "0.23998, 0.25578, 0.27913, 0.32131, 0.36612, 0.43825, 0.55777, 0.75632, 1.0869", \
            "0.31376, 0.33141, 0.35676, 0.40077, 0.44631, 0.5188, 0.63857, 0.83662, 1.1673", \
            "0.41696, 0.43803, 0.46739, 0.51526, 0.56235, 0.63547, 0.75542, 0.95409, 1.284", \
            "0.55806, 0.5842, 0.62046, 0.67635, 0.72733, 0.80261, 0.92324, 1.1223, 1.4529");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026783, 0.03902, 0.061473, 0.11131, 0.17109, 0.27229, 0.44398, 0.73142, 1.2109", \
            "0.026785, 0.039042, 0.061539, 0.11135, 0.17112, 0.2723, 0.44398, 0.73142, 1.2109", \
            "0.026791, 0.039052, 0.061547, 0.11139, 0.17116, 0.27234, 0.444, 0.73144, 1.2109", \
            "0.026922, 0.03917, 0.061644, 0.11151, 0.17129, 0.27236, 0.444, 0.73143, 1.2109", \
            "0.029181, 0.041257, 0.063283, 0.11244, 0.17171, 0.27261, 0.44419, 0.73163, 1.211", \
            "0.03465, 0.047016, 0.068823, 0.11666, 0.17477, 0.27448, 0.44518, 0.73222, 1.2115", \
            "0.045058, 0.058293, 0.080039, 0.12559, 0.18107, 0.27828, 0.44711, 0.73349, 1.2127", \
            "0.061949, 0.07726, 0.10072, 0.14437, 0.19585, 0.28776, 0.45226, 0.73554, 1.2138");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16869, 0.18524, 0.209, 0.24914, 0.28871, 0.34889, 0.44544, 0.60405, 0.86743", \
            "0.18291, 0.19946, 0.22322, 0.26337, 0.30294, 0.36311, 0.45967, 0.61827, 0.88165", \
            "0.19548, 0.21203, 0.23578, 0.27593, 0.31551, 0.37568, 0.47224, 0.63084, 0.89422", \
            "0.21939, 0.23593, 0.25965, 0.2998, 0.33942, 0.39965, 0.49621, 0.65482, 0.9182", \
            "0.26236, 0.27938, 0.30353, 0.34401, 0.3838, 0.4442, 0.54093, 0.69949, 0.96292", \
            "0.32504, 0.34366, 0.36974, 0.41249, 0.45361, 0.51511, 0.61262, 0.77184, 1.0354", \
            "0.40917, 0.43061, 0.46021, 0.50704, 0.55055, 0.61393, 0.71255, 0.8724, 1.1371", \
            "0.51807, 0.54392, 0.5795, 0.63384, 0.68198, 0.74928, 0.85052, 1.0112, 1.2759");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031601, 0.042813, 0.06149, 0.099217, 0.14221, 0.21446, 0.33863, 0.54978, 0.90495", \
            "0.031598, 0.042827, 0.061535, 0.099268, 0.14224, 0.21447, 0.33865, 0.54978, 0.90496", \
            "0.031599, 0.04283, 0.06156, 0.099359, 0.14231, 0.21454, 0.33865, 0.54979, 0.90496", \
            "0.031675, 0.042906, 0.061629, 0.099437, 0.1425, 0.21459, 0.33875, 0.54985, 0.90497", \
            "0.033635, 0.044737, 0.063133, 0.10038, 0.14318, 0.21508, 0.33916, 0.54998, 0.90514", \
            "0.03886, 0.050364, 0.069007, 0.10598, 0.14805, 0.21882, 0.34141, 0.55143, 0.90569", \
            "0.048704, 0.060907, 0.079954, 0.11635, 0.15703, 0.22597, 0.34645, 0.55452, 0.90792", \
            "0.065251, 0.078972, 0.099465, 0.13573, 0.17474, 0.2405, 0.35661, 0.56062, 0.91153");
        }
      }
      internal_power () {
        related_pin : "A3";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00793, 0.007969, 0.008063, 0.008218, 0.008319, 0.008405, 0.008472, 0.008522, 0.008558", \
            "0.007845, 0.007884, 0.007977, 0.008131, 0.008231, 0.008319, 0.008387, 0.008436, 0.008473", \
            "0.0078, 0.007838, 0.007927, 0.008075, 0.008175, 0.008264, 0.008334, 0.008387, 0.008424", \
            "0.007761, 0.007789, 0.007865, 0.007998, 0.008096, 0.008189, 0.008267, 0.008325, 0.008368", \
            "0.007819, 0.007818, 0.007862, 0.007966, 0.008055, 0.008151, 0.008243, 0.008311, 0.008362", \
            "0.008202, 0.00815, 0.008145, 0.008199, 0.008266, 0.008351, 0.008444, 0.008538, 0.0086", \
            "0.009486, 0.009353, 0.009272, 0.009249, 0.009274, 0.009328, 0.009405, 0.009492, 0.009582", \
            "0.01283, 0.01257, 0.01237, 0.01224, 0.0122, 0.0122, 0.01223, 0.01229, 0.01237");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01653, 0.01653, 0.01662, 0.0168, 0.01691, 0.01701, 0.01708, 0.01714, 0.01719", \
            "0.01648, 0.01649, 0.01658, 0.01675, 0.01686, 0.01696, 0.01704, 0.0171, 0.01714", \
            "0.01644, 0.01644, 0.01653, 0.0167, 0.01681, 0.01691, 0.01699, 0.01705, 0.0171", \
            "0.0164, 0.0164, 0.01647, 0.01663, 0.01675, 0.01685, 0.01693, 0.017, 0.01705", \
            "0.01645, 0.01642, 0.01646, 0.01659, 0.0167, 0.01681, 0.0169, 0.01698, 0.01703", \
            "0.01681, 0.01672, 0.01671, 0.01678, 0.01687, 0.01697, 0.01707, 0.01717, 0.01724", \
            "0.01808, 0.0179, 0.0178, 0.01779, 0.01783, 0.01791, 0.01801, 0.0181, 0.0182", \
            "0.02149, 0.02116, 0.02094, 0.0208, 0.02078, 0.0208, 0.02086, 0.02094, 0.02103");
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16714, 0.18235, 0.20521, 0.24708, 0.2918, 0.36379, 0.48328, 0.68187, 1.0124", \
            "0.18418, 0.19939, 0.22227, 0.26416, 0.30887, 0.38085, 0.50034, 0.69891, 1.0295", \
            "0.20029, 0.21551, 0.23839, 0.28033, 0.32501, 0.39699, 0.51647, 0.71504, 1.0456", \
            "0.22623, 0.24145, 0.26433, 0.30629, 0.35114, 0.42325, 0.54269, 0.74126, 1.0718", \
            "0.2635, 0.27869, 0.30159, 0.34364, 0.38852, 0.46078, 0.58058, 0.77912, 1.1097", \
            "0.31483, 0.33012, 0.35302, 0.39493, 0.4397, 0.51184, 0.63151, 0.83057, 1.1615", \
            "0.38344, 0.4025, 0.43524, 0.48573, 0.53347, 0.60665, 0.7266, 0.92572, 1.2563", \
            "0.49579, 0.52595, 0.56763, 0.62966, 0.68314, 0.75934, 0.87997, 1.079, 1.4102");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027239, 0.039421, 0.061818, 0.1116, 0.17129, 0.27239, 0.44401, 0.73143, 1.2109", \
            "0.027239, 0.039438, 0.061877, 0.11164, 0.1713, 0.2724, 0.44402, 0.73144, 1.2109", \
            "0.027238, 0.039422, 0.061858, 0.11171, 0.17136, 0.27243, 0.44403, 0.73145, 1.2109", \
            "0.027308, 0.039431, 0.061857, 0.11167, 0.17145, 0.27254, 0.4441, 0.73149, 1.2109", \
            "0.032038, 0.04381, 0.065349, 0.11365, 0.17245, 0.27282, 0.44442, 0.73167, 1.211", \
            "0.0413, 0.053326, 0.07378, 0.11967, 0.17683, 0.27583, 0.44586, 0.73242, 1.2117", \
            "0.056346, 0.069979, 0.090738, 0.13269, 0.18549, 0.28054, 0.44845, 0.73434, 1.2132", \
            "0.079357, 0.095611, 0.11968, 0.16043, 0.20751, 0.29467, 0.45548, 0.73745, 1.2148");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.18655, 0.20311, 0.22686, 0.26699, 0.30656, 0.36674, 0.46331, 0.62192, 0.88531", \
            "0.204, 0.22058, 0.24433, 0.28446, 0.32403, 0.38421, 0.48078, 0.63939, 0.90278", \
            "0.21975, 0.23632, 0.26008, 0.30025, 0.3398, 0.39997, 0.49653, 0.65513, 0.91852", \
            "0.24476, 0.26133, 0.2851, 0.3253, 0.36495, 0.42523, 0.52178, 0.68037, 0.94374", \
            "0.28218, 0.29872, 0.32252, 0.36276, 0.40246, 0.46285, 0.55972, 0.71832, 0.98167", \
            "0.33757, 0.35411, 0.3778, 0.41785, 0.45738, 0.51754, 0.61445, 0.7743, 1.0379", \
            "0.41749, 0.43419, 0.45803, 0.49824, 0.5379, 0.59963, 0.69844, 0.85867, 1.1242", \
            "0.53148, 0.54886, 0.57335, 0.61663, 0.66695, 0.73528, 0.83661, 0.99728, 1.2621");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032022, 0.043149, 0.061734, 0.099364, 0.1423, 0.2145, 0.33865, 0.54978, 0.90496", \
            "0.032013, 0.043158, 0.061767, 0.099406, 0.14233, 0.21451, 0.33866, 0.54979, 0.90496", \
            "0.032008, 0.043148, 0.06176, 0.099482, 0.14239, 0.21456, 0.33868, 0.5498, 0.90497", \
            "0.032036, 0.043181, 0.061793, 0.099471, 0.14254, 0.21474, 0.33875, 0.54984, 0.905", \
            "0.036412, 0.047378, 0.065337, 0.10175, 0.14392, 0.21548, 0.33934, 0.55008, 0.90515", \
            "0.045116, 0.05622, 0.073924, 0.10948, 0.15075, 0.22132, 0.34311, 0.55195, 0.90591", \
            "0.059768, 0.071898, 0.089865, 0.12343, 0.16205, 0.22918, 0.34885, 0.55698, 0.90919", \
            "0.08243, 0.096593, 0.11689, 0.15023, 0.18564, 0.24738, 0.36014, 0.56226, 0.91305");
        }
      }
      internal_power () {
        related_pin : "S0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01603, 0.01606, 0.01614, 0.01628, 0.01637, 0.01647, 0.01655, 0.01662, 0.01667", \
            "0.01609, 0.01612, 0.0162, 0.01634, 0.01644, 0.01653, 0.01662, 0.01668, 0.01674", \
            "0.016, 0.01603, 0.01611, 0.01626, 0.01636, 0.01645, 0.01653, 0.01659, 0.01665", \
            "0.01584, 0.01587, 0.01595, 0.0161, 0.0162, 0.0163, 0.01638, 0.01645, 0.0165", \
            "0.01563, 0.01566, 0.01574, 0.01588, 0.01599, 0.0161, 0.01622, 0.01628, 0.01633", \
            "0.01545, 0.01547, 0.01554, 0.01567, 0.01578, 0.01588, 0.01599, 0.01609, 0.01617", \
            "0.01721, 0.01723, 0.0173, 0.01743, 0.01753, 0.01763, 0.01773, 0.01784, 0.01789", \
            "0.02128, 0.02127, 0.02131, 0.02142, 0.02151, 0.02161, 0.02171, 0.02181, 0.0219");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01627, 0.01628, 0.0164, 0.01659, 0.0167, 0.01679, 0.01687, 0.01692, 0.01697", \
            "0.01612, 0.01614, 0.01625, 0.01643, 0.01655, 0.01664, 0.01672, 0.01677, 0.01682", \
            "0.01599, 0.01601, 0.01611, 0.01628, 0.0164, 0.0165, 0.01658, 0.01664, 0.01669", \
            "0.01591, 0.0159, 0.01597, 0.01613, 0.01625, 0.01636, 0.01645, 0.01652, 0.01658", \
            "0.01643, 0.01636, 0.01637, 0.01648, 0.01658, 0.0167, 0.01682, 0.0169, 0.01697", \
            "0.01817, 0.01802, 0.01795, 0.01798, 0.01805, 0.01815, 0.01826, 0.01838, 0.01847", \
            "0.02208, 0.02181, 0.02163, 0.02155, 0.02156, 0.02162, 0.0217, 0.02181, 0.02193", \
            "0.03042, 0.02996, 0.02961, 0.02938, 0.0293, 0.02928, 0.02931, 0.02938, 0.02947");
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.093032, 0.10803, 0.13064, 0.17219, 0.2167, 0.2885, 0.40781, 0.60621, 0.93662", \
            "0.10891, 0.12393, 0.14656, 0.18807, 0.23255, 0.30433, 0.42364, 0.62205, 0.95246", \
            "0.12305, 0.13807, 0.16069, 0.20227, 0.24679, 0.31854, 0.43784, 0.63625, 0.96667", \
            "0.14524, 0.15986, 0.1823, 0.22377, 0.26834, 0.34024, 0.45955, 0.65794, 0.98837", \
            "0.17525, 0.18995, 0.21216, 0.25306, 0.29703, 0.36884, 0.48845, 0.68681, 1.0172", \
            "0.21248, 0.22732, 0.24976, 0.29105, 0.33533, 0.40785, 0.52835, 0.72685, 1.0569", \
            "0.25811, 0.27885, 0.31272, 0.36246, 0.40901, 0.48143, 0.60112, 0.8004, 1.1319", \
            "0.32794, 0.35753, 0.39936, 0.46105, 0.51331, 0.58831, 0.70893, 0.9083, 1.2399");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02587, 0.038216, 0.06086, 0.11088, 0.17069, 0.27189, 0.44357, 0.73103, 1.2105", \
            "0.025832, 0.03816, 0.060878, 0.11092, 0.17071, 0.2719, 0.44358, 0.73104, 1.2105", \
            "0.025669, 0.038041, 0.060793, 0.11089, 0.17071, 0.27193, 0.4436, 0.73105, 1.2105", \
            "0.028349, 0.039926, 0.061975, 0.11138, 0.1709, 0.27205, 0.44365, 0.73108, 1.2106", \
            "0.035421, 0.046038, 0.066253, 0.1149, 0.17376, 0.27384, 0.44422, 0.73124, 1.2106", \
            "0.045477, 0.057668, 0.076002, 0.11993, 0.17703, 0.27692, 0.44716, 0.73338, 1.2113", \
            "0.058885, 0.074367, 0.094752, 0.13373, 0.18558, 0.2808, 0.44949, 0.73583, 1.2146", \
            "0.078522, 0.09696, 0.12306, 0.16329, 0.20916, 0.29646, 0.45828, 0.74035, 1.218");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10691, 0.12333, 0.14683, 0.18655, 0.22583, 0.28572, 0.38202, 0.54041, 0.8036", \
            "0.123, 0.13943, 0.16293, 0.2026, 0.24187, 0.30176, 0.39807, 0.55645, 0.81965", \
            "0.13668, 0.15311, 0.17658, 0.21629, 0.25558, 0.31546, 0.41175, 0.57014, 0.83334", \
            "0.159, 0.17514, 0.19841, 0.238, 0.27731, 0.3373, 0.43359, 0.59198, 0.85517", \
            "0.19187, 0.20773, 0.23052, 0.26916, 0.30777, 0.36752, 0.46418, 0.62251, 0.8857", \
            "0.23545, 0.25145, 0.2745, 0.31367, 0.35251, 0.4118, 0.50721, 0.66546, 0.92945", \
            "0.29511, 0.31119, 0.33442, 0.37398, 0.4132, 0.47318, 0.57112, 0.73148, 0.9982", \
            "0.3771, 0.39366, 0.41729, 0.4638, 0.5118, 0.57744, 0.67728, 0.83781, 1.103");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030481, 0.0417, 0.060471, 0.098368, 0.14145, 0.21376, 0.338, 0.54921, 0.90443", \
            "0.030391, 0.041607, 0.060472, 0.098389, 0.14147, 0.21376, 0.33801, 0.54921, 0.90444", \
            "0.03009, 0.041382, 0.060299, 0.098384, 0.14152, 0.21379, 0.33802, 0.54922, 0.90445", \
            "0.031241, 0.04202, 0.060554, 0.098363, 0.14163, 0.21386, 0.33809, 0.54927, 0.90448", \
            "0.037887, 0.047764, 0.065257, 0.10323, 0.14586, 0.21718, 0.33986, 0.54986, 0.90461", \
            "0.048758, 0.059084, 0.074529, 0.10837, 0.15, 0.22228, 0.34556, 0.55455, 0.90655", \
            "0.064348, 0.07674, 0.092832, 0.1226, 0.1598, 0.22731, 0.34868, 0.55905, 0.91289", \
            "0.087714, 0.10304, 0.12296, 0.15269, 0.18548, 0.24634, 0.36051, 0.56476, 0.9161");
        }
      }
      internal_power () {
        related_pin : "S1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007307, 0.007376, 0.007482, 0.007622, 0.007707, 0.007779, 0.007834, 0.007873, 0.007899", \
            "0.007497, 0.007572, 0.007686, 0.007819, 0.007897, 0.007964, 0.008019, 0.008059, 0.008087", \
            "0.007632, 0.007713, 0.00783, 0.007961, 0.008034, 0.008098, 0.008151, 0.008191, 0.008221", \
            "0.00783, 0.007911, 0.008024, 0.008155, 0.008231, 0.0083, 0.008352, 0.008393, 0.008425", \
            "0.008152, 0.008225, 0.008333, 0.008461, 0.008537, 0.008607, 0.008667, 0.008708, 0.00874", \
            "0.008715, 0.008774, 0.008871, 0.008996, 0.009073, 0.009143, 0.009211, 0.009273, 0.009297", \
            "0.009827, 0.009856, 0.009926, 0.01004, 0.01012, 0.0102, 0.01028, 0.01035, 0.01049", \
            "0.01246, 0.01244, 0.01245, 0.01252, 0.0126, 0.0127, 0.0128, 0.0129, 0.013");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005988, 0.006137, 0.006338, 0.006496, 0.006554, 0.006589, 0.00661, 0.006623, 0.006631", \
            "0.005852, 0.005978, 0.006159, 0.006328, 0.006397, 0.006442, 0.006469, 0.006486, 0.006497", \
            "0.0058, 0.005898, 0.006059, 0.006237, 0.006321, 0.006379, 0.006417, 0.00644, 0.006454", \
            "0.005862, 0.005911, 0.006034, 0.006202, 0.0063, 0.006377, 0.006428, 0.00646, 0.006481", \
            "0.006177, 0.006156, 0.006228, 0.006368, 0.006464, 0.006554, 0.006632, 0.006676, 0.006706", \
            "0.00703, 0.006903, 0.006903, 0.006992, 0.007075, 0.007162, 0.007245, 0.007325, 0.007374", \
            "0.008971, 0.008686, 0.008571, 0.008579, 0.008629, 0.0087, 0.008779, 0.008856, 0.008936", \
            "0.0131, 0.01259, 0.01227, 0.01214, 0.01213, 0.01216, 0.01222, 0.01228, 0.01236");
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A3&S0";
        sdf_cond : "(A1 == 1'b1 && A3 == 1'b0 && S0 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.093032, 0.10803, 0.13064, 0.17219, 0.2167, 0.2885, 0.40781, 0.60621, 0.93662", \
            "0.10891, 0.12393, 0.14656, 0.18807, 0.23255, 0.30433, 0.42364, 0.62205, 0.95246", \
            "0.12305, 0.13807, 0.16069, 0.20227, 0.24679, 0.31854, 0.43784, 0.63625, 0.96667", \
            "0.14524, 0.15986, 0.1823, 0.22377, 0.26834, 0.34024, 0.45955, 0.65794, 0.98837", \
            "0.17525, 0.18995, 0.21216, 0.25306, 0.29703, 0.36884, 0.48845, 0.68681, 1.0172", \
            "0.21248, 0.22732, 0.24976, 0.29105, 0.33531, 0.4067, 0.52491, 0.72309, 1.0532", \
            "0.25811, 0.27327, 0.29597, 0.33769, 0.3823, 0.45416, 0.57298, 0.7705, 1.0986", \
            "0.31054, 0.32683, 0.35017, 0.39259, 0.43798, 0.51093, 0.63134, 0.83005, 1.1601");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02587, 0.038201, 0.060817, 0.11081, 0.17064, 0.27186, 0.44356, 0.73103, 1.2105", \
            "0.025832, 0.03816, 0.060833, 0.11086, 0.17065, 0.27187, 0.44357, 0.73104, 1.2105", \
            "0.025669, 0.038041, 0.060764, 0.11082, 0.17067, 0.2719, 0.44359, 0.73105, 1.2105", \
            "0.024694, 0.037291, 0.060335, 0.11068, 0.17061, 0.27198, 0.44364, 0.73108, 1.2106", \
            "0.025168, 0.037406, 0.059839, 0.1094, 0.16946, 0.27102, 0.44371, 0.73119, 1.2106", \
            "0.025914, 0.038109, 0.060616, 0.11024, 0.16961, 0.26983, 0.44178, 0.73012, 1.2107", \
            "0.027762, 0.039516, 0.061802, 0.11152, 0.17087, 0.27153, 0.44238, 0.7291, 1.209", \
            "0.032168, 0.043126, 0.064376, 0.11394, 0.17385, 0.27511, 0.44627, 0.73258, 1.2101");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10653, 0.12297, 0.14649, 0.18624, 0.22553, 0.28544, 0.38174, 0.54013, 0.80332", \
            "0.12273, 0.13919, 0.1627, 0.20241, 0.24169, 0.30159, 0.3979, 0.55629, 0.81948", \
            "0.1365, 0.15294, 0.17643, 0.21616, 0.25547, 0.31536, 0.41167, 0.57005, 0.83325", \
            "0.15888, 0.17502, 0.1983, 0.23791, 0.27724, 0.33724, 0.43354, 0.59192, 0.85512", \
            "0.19177, 0.20763, 0.23043, 0.26909, 0.30771, 0.36748, 0.46415, 0.62247, 0.88567", \
            "0.23537, 0.25137, 0.27443, 0.31361, 0.35246, 0.41177, 0.50718, 0.66544, 0.92942", \
            "0.29506, 0.31113, 0.33436, 0.37393, 0.41317, 0.47303, 0.56925, 0.72773, 0.98992", \
            "0.37708, 0.39363, 0.41726, 0.45749, 0.49738, 0.55829, 0.65628, 0.81665, 1.0811");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030481, 0.0417, 0.060471, 0.098368, 0.14145, 0.21376, 0.338, 0.54921, 0.90443", \
            "0.030391, 0.041607, 0.060472, 0.098389, 0.14147, 0.21376, 0.33801, 0.54921, 0.90444", \
            "0.03009, 0.041382, 0.060299, 0.098384, 0.14152, 0.21379, 0.33802, 0.54922, 0.90445", \
            "0.028659, 0.040436, 0.059676, 0.098042, 0.14144, 0.21386, 0.33798, 0.5492, 0.90448", \
            "0.028536, 0.039784, 0.0584, 0.096026, 0.13957, 0.21263, 0.33767, 0.54918, 0.90454", \
            "0.028969, 0.040385, 0.059269, 0.097051, 0.13965, 0.21084, 0.33467, 0.54699, 0.90386", \
            "0.029864, 0.041203, 0.060198, 0.098159, 0.14115, 0.213, 0.33605, 0.54591, 0.90115", \
            "0.033057, 0.043796, 0.062336, 0.10037, 0.14382, 0.21686, 0.34154, 0.55205, 0.90469");
        }
      }
      internal_power () {
        related_pin : "S1";
        when : "A1&!A3&S0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007307, 0.007376, 0.007481, 0.007621, 0.007706, 0.007779, 0.007834, 0.007873, 0.007899", \
            "0.007497, 0.007572, 0.007685, 0.007818, 0.007896, 0.007963, 0.008018, 0.008058, 0.008087", \
            "0.007632, 0.007713, 0.007829, 0.00796, 0.008034, 0.008097, 0.00815, 0.008191, 0.00822", \
            "0.00783, 0.00791, 0.008024, 0.008154, 0.00823, 0.008299, 0.008352, 0.008393, 0.008425", \
            "0.008152, 0.008224, 0.008332, 0.008461, 0.008537, 0.008607, 0.008667, 0.008708, 0.00874", \
            "0.008715, 0.008774, 0.008871, 0.008996, 0.009073, 0.009143, 0.009211, 0.009273, 0.009297", \
            "0.009827, 0.009856, 0.009926, 0.01004, 0.01012, 0.0102, 0.01028, 0.01035, 0.01049", \
            "0.01246, 0.01244, 0.01245, 0.01252, 0.0126, 0.0127, 0.0128, 0.0129, 0.013");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009167, 0.009218, 0.009342, 0.009503, 0.009592, 0.00966, 0.00971, 0.009743, 0.009766", \
            "0.009387, 0.009447, 0.009577, 0.009732, 0.009816, 0.009883, 0.009933, 0.009967, 0.00999", \
            "0.009514, 0.009585, 0.009716, 0.009869, 0.00995, 0.01002, 0.01007, 0.0101, 0.01012", \
            "0.009686, 0.009763, 0.009895, 0.01005, 0.01013, 0.0102, 0.01025, 0.01029, 0.01032", \
            "0.01, 0.01007, 0.0102, 0.01035, 0.01043, 0.01051, 0.01056, 0.0106, 0.01063", \
            "0.01059, 0.01065, 0.01076, 0.01091, 0.011, 0.01107, 0.01114, 0.01117, 0.01119", \
            "0.01174, 0.01177, 0.01187, 0.012, 0.01209, 0.01217, 0.01225, 0.01231, 0.0124", \
            "0.01438, 0.01436, 0.0144, 0.01447, 0.01454, 0.01463, 0.01474, 0.01484, 0.01494");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311432;
      rise_capacitance : 0.00311432;
      fall_capacitance : 0.00305769;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002829, 0.002625, 0.002572, 0.002606, 0.002957, 0.004219, 0.00742");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.008243, 0.008096, 0.008066, 0.008121, 0.008519, 0.009869, 0.01314");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311443;
      rise_capacitance : 0.00311443;
      fall_capacitance : 0.00305758;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001939, -0.001957, -0.001965, -0.001973, -0.00198, -0.001987, -0.001992");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002001, 0.001975, 0.001978, 0.001983, 0.001988, 0.001994, 0.001999");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311431;
      rise_capacitance : 0.00311431;
      fall_capacitance : 0.00305769;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003444, 0.00324, 0.003188, 0.003221, 0.003573, 0.004834, 0.008035");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007627, 0.007481, 0.007451, 0.007506, 0.007904, 0.009253, 0.01252");
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311443;
      rise_capacitance : 0.00311443;
      fall_capacitance : 0.00305759;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001939, -0.001957, -0.001965, -0.001973, -0.00198, -0.001987, -0.001992");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002001, 0.001975, 0.001978, 0.001983, 0.001988, 0.001994, 0.001999");
        }
      }
    }
    pin (S0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00870117;
      rise_capacitance : 0.00858892;
      fall_capacitance : 0.00870117;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00016, -4.315e-5, 5.892e-5, 0.000396, 0.001249, 0.003228, 0.007586");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.009884, 0.009756, 0.009869, 0.0102, 0.01104, 0.01299, 0.01732");
        }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00660023;
      rise_capacitance : 0.00659991;
      fall_capacitance : 0.00660023;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001129, -0.001267, -0.001125, -0.0007299, 0.0002118, 0.002321, 0.006848");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00694, 0.006868, 0.007024, 0.007426, 0.008366, 0.01047, 0.01499");
        }
      }
    }
  }
}
