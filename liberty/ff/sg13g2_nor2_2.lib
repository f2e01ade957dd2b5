/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_fast_1p32V_m40C.lib */
library (impulse_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
  cell (sg13g2_nor2_2) {
    area : 10.8864;
    cell_leakage_power : 137.251;
    leakage_power () {
      when : "!A&!B&Y";
      value : 298.489;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 191.812;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 46.1364;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 12.5663;
    }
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024433, 0.030192, 0.041445, 0.066036, 0.094355, 0.14097, 0.21883, 0.34847, 0.56444", \
            "0.033454, 0.040586, 0.052686, 0.077209, 0.1056, 0.15235, 0.23035, 0.36011, 0.57617", \
            "0.038137, 0.046865, 0.06133, 0.087882, 0.11626, 0.16302, 0.24107, 0.3709, 0.58703", \
            "0.043663, 0.055068, 0.073384, 0.10569, 0.13721, 0.18433, 0.26237, 0.39224, 0.60841", \
            "0.050813, 0.065897, 0.089888, 0.13109, 0.16994, 0.22502, 0.30585, 0.43562, 0.65167", \
            "0.0618, 0.081497, 0.11289, 0.16656, 0.21642, 0.2854, 0.38307, 0.52324, 0.73943", \
            "0.075219, 0.10135, 0.14317, 0.21443, 0.28006, 0.36958, 0.4935, 0.66623, 0.91152", \
            "0.088592, 0.12317, 0.1791, 0.27482, 0.36283, 0.48208, 0.64496, 0.8671, 1.1738");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012919, 0.020562, 0.035879, 0.070074, 0.10987, 0.17568, 0.28588, 0.46953, 0.77561", \
            "0.018096, 0.024589, 0.037991, 0.070295, 0.1099, 0.1757, 0.28589, 0.46955, 0.77563", \
            "0.023373, 0.030644, 0.044015, 0.073718, 0.11106, 0.17573, 0.28591, 0.46957, 0.77564", \
            "0.03355, 0.04147, 0.05601, 0.085521, 0.11921, 0.17968, 0.28635, 0.46966, 0.77565", \
            "0.05168, 0.060732, 0.077149, 0.10993, 0.14452, 0.19945, 0.29802, 0.47214, 0.77582", \
            "0.079097, 0.090743, 0.11137, 0.15016, 0.18994, 0.24958, 0.34255, 0.50143, 0.78636", \
            "0.12277, 0.13796, 0.16498, 0.21471, 0.26325, 0.33365, 0.43914, 0.59902, 0.85686", \
            "0.19691, 0.21636, 0.25202, 0.31783, 0.38078, 0.46888, 0.59515, 0.77971, 1.0562");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015754, 0.01826, 0.023054, 0.033255, 0.044863, 0.063883, 0.095581, 0.14829, 0.23604", \
            "0.026692, 0.031182, 0.038247, 0.04983, 0.061479, 0.08052, 0.11224, 0.16496, 0.25273", \
            "0.033656, 0.039584, 0.048985, 0.064449, 0.078088, 0.097288, 0.12899, 0.18171, 0.26948", \
            "0.043368, 0.051399, 0.064307, 0.085887, 0.10484, 0.12952, 0.16245, 0.21509, 0.3028", \
            "0.056429, 0.067388, 0.085265, 0.11565, 0.14287, 0.17835, 0.22376, 0.28233, 0.36991", \
            "0.073298, 0.088238, 0.11289, 0.15543, 0.1941, 0.24512, 0.31171, 0.39631, 0.5037", \
            "0.094396, 0.11463, 0.14832, 0.20714, 0.26135, 0.3338, 0.42969, 0.55359, 0.71074", \
            "0.1202, 0.14732, 0.19287, 0.27327, 0.3481, 0.44919, 0.58486, 0.76266, 0.99256");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0082771, 0.010951, 0.01669, 0.030314, 0.046208, 0.072474, 0.11645, 0.18971, 0.31179", \
            "0.01605, 0.019028, 0.023722, 0.033744, 0.04747, 0.072537, 0.11647, 0.18973, 0.31181", \
            "0.022313, 0.026216, 0.03234, 0.042341, 0.053714, 0.075683, 0.11675, 0.18977, 0.31183", \
            "0.032592, 0.038101, 0.046484, 0.060032, 0.072008, 0.089668, 0.12449, 0.19111, 0.31186", \
            "0.049268, 0.057276, 0.069363, 0.088623, 0.1054, 0.12727, 0.15761, 0.2119, 0.31815", \
            "0.076268, 0.088097, 0.10593, 0.13413, 0.15852, 0.18953, 0.2308, 0.28481, 0.36892", \
            "0.12084, 0.13835, 0.16478, 0.20646, 0.24215, 0.28781, 0.34686, 0.42265, 0.52001", \
            "0.19731, 0.22294, 0.26182, 0.32345, 0.37622, 0.44345, 0.52926, 0.63918, 0.77875");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01098, 0.01115, 0.01137, 0.0116, 0.01172, 0.01182, 0.01188, 0.01193, 0.01196", \
            "0.01076, 0.01086, 0.011, 0.01121, 0.01137, 0.01153, 0.01167, 0.01178, 0.01186", \
            "0.01083, 0.01087, 0.01094, 0.01108, 0.01121, 0.01137, 0.01152, 0.01166, 0.01177", \
            "0.01147, 0.01136, 0.01127, 0.01123, 0.01125, 0.01132, 0.01143, 0.01155, 0.01167", \
            "0.01392, 0.01351, 0.01302, 0.01249, 0.01221, 0.01197, 0.01184, 0.01176, 0.01175", \
            "0.02021, 0.01946, 0.01838, 0.01692, 0.01593, 0.01497, 0.0141, 0.01338, 0.01284", \
            "0.03366, 0.03256, 0.03086, 0.02824, 0.02618, 0.02391, 0.02155, 0.01929, 0.0173", \
            "0.06131, 0.05984, 0.05743, 0.05343, 0.05002, 0.04588, 0.04114, 0.03611, 0.03108");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002637, 0.002769, 0.00292, 0.003065, 0.003136, 0.003191, 0.003234, 0.003267, 0.003294", \
            "0.002711, 0.002754, 0.002857, 0.003024, 0.003136, 0.003238, 0.003321, 0.003385, 0.003432", \
            "0.003159, 0.003103, 0.003078, 0.003131, 0.003203, 0.003286, 0.003365, 0.00343, 0.003482", \
            "0.004385, 0.004184, 0.003935, 0.003696, 0.003604, 0.003568, 0.003559, 0.00357, 0.003589", \
            "0.00733, 0.006937, 0.006359, 0.005587, 0.005104, 0.004687, 0.004386, 0.004149, 0.003989", \
            "0.01382, 0.01321, 0.01223, 0.01068, 0.009502, 0.008277, 0.007149, 0.006218, 0.005474", \
            "0.02743, 0.02659, 0.02516, 0.02269, 0.02055, 0.01801, 0.01526, 0.01261, 0.01033", \
            "0.05527, 0.05419, 0.05231, 0.04885, 0.04562, 0.0414, 0.03621, 0.03042, 0.02467");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019342, 0.025158, 0.036572, 0.061406, 0.089859, 0.13658, 0.21451, 0.3442, 0.5602", \
            "0.027921, 0.036477, 0.049561, 0.073954, 0.10233, 0.14911, 0.22719, 0.35701, 0.57312", \
            "0.032995, 0.043602, 0.060174, 0.087461, 0.11559, 0.1622, 0.2402, 0.37003, 0.58617", \
            "0.040376, 0.053713, 0.074914, 0.11062, 0.14276, 0.18907, 0.26668, 0.3963, 0.61233", \
            "0.050907, 0.067997, 0.095251, 0.14201, 0.18488, 0.24225, 0.32143, 0.45018, 0.66567", \
            "0.06552, 0.087776, 0.1232, 0.18408, 0.24076, 0.3179, 0.42205, 0.56071, 0.77464", \
            "0.085559, 0.1147, 0.16119, 0.24091, 0.31509, 0.4169, 0.55697, 0.74528, 0.99499", \
            "0.11369, 0.15151, 0.21256, 0.31761, 0.41517, 0.54883, 0.73327, 0.9854, 1.3259");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013327, 0.020542, 0.035879, 0.070074, 0.10987, 0.17568, 0.28588, 0.46953, 0.77561", \
            "0.02214, 0.028879, 0.040219, 0.070629, 0.10989, 0.1757, 0.2859, 0.46954, 0.77563", \
            "0.027486, 0.036149, 0.049545, 0.076031, 0.11155, 0.17574, 0.28591, 0.46956, 0.77564", \
            "0.036454, 0.047102, 0.064207, 0.093025, 0.1237, 0.18096, 0.28613, 0.46963, 0.77566", \
            "0.051556, 0.064946, 0.08655, 0.12407, 0.15871, 0.20852, 0.30119, 0.47195, 0.77576", \
            "0.077, 0.094292, 0.12196, 0.17008, 0.21538, 0.27706, 0.36345, 0.5108, 0.78684", \
            "0.12091, 0.14345, 0.17953, 0.24168, 0.29996, 0.38094, 0.49279, 0.64497, 0.88412", \
            "0.20025, 0.22885, 0.27597, 0.35745, 0.43332, 0.53795, 0.68386, 0.88483, 1.1587");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013308, 0.016234, 0.02096, 0.031079, 0.042631, 0.061587, 0.093225, 0.14588, 0.2336", \
            "0.020883, 0.026561, 0.034825, 0.047496, 0.059134, 0.078157, 0.10986, 0.16256, 0.25032", \
            "0.025356, 0.032858, 0.043952, 0.061051, 0.075474, 0.094836, 0.12657, 0.17927, 0.26705", \
            "0.031208, 0.041424, 0.056659, 0.080556, 0.10087, 0.12654, 0.1599, 0.21257, 0.30032", \
            "0.038175, 0.052253, 0.073502, 0.10729, 0.13641, 0.17351, 0.22022, 0.27969, 0.36735", \
            "0.045139, 0.064539, 0.094155, 0.14193, 0.18357, 0.23723, 0.30585, 0.39209, 0.50063", \
            "0.049504, 0.075947, 0.11688, 0.18386, 0.24298, 0.31986, 0.41966, 0.54649, 0.70567", \
            "0.045909, 0.081251, 0.137, 0.22979, 0.31273, 0.42175, 0.56467, 0.74869, 0.9832");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0063908, 0.0085491, 0.013826, 0.027336, 0.043199, 0.069438, 0.11337, 0.18659, 0.30863", \
            "0.013645, 0.016938, 0.021933, 0.031309, 0.044755, 0.069518, 0.11339, 0.18662, 0.30864", \
            "0.019309, 0.023706, 0.030192, 0.040692, 0.051288, 0.072816, 0.11373, 0.18663, 0.30867", \
            "0.028798, 0.034905, 0.043845, 0.058028, 0.070157, 0.087683, 0.12189, 0.18813, 0.30871", \
            "0.04462, 0.053474, 0.066225, 0.086115, 0.10311, 0.12541, 0.15572, 0.20926, 0.31504", \
            "0.071122, 0.084045, 0.1028, 0.13158, 0.1561, 0.18744, 0.22856, 0.28298, 0.36609", \
            "0.11652, 0.13504, 0.16257, 0.20513, 0.24094, 0.28657, 0.3451, 0.42057, 0.51869", \
            "0.19787, 0.2231, 0.26242, 0.32503, 0.37829, 0.44555, 0.53092, 0.63912, 0.77777");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009961, 0.01017, 0.01048, 0.01084, 0.01103, 0.01118, 0.01128, 0.01135, 0.01139", \
            "0.01028, 0.01027, 0.01031, 0.01048, 0.01066, 0.01086, 0.01104, 0.01118, 0.01128", \
            "0.01089, 0.01075, 0.01064, 0.0106, 0.01066, 0.01078, 0.01094, 0.01109, 0.01121", \
            "0.01229, 0.012, 0.01166, 0.01129, 0.01112, 0.01103, 0.01102, 0.01109, 0.01118", \
            "0.01544, 0.01492, 0.01424, 0.01339, 0.01283, 0.01231, 0.0119, 0.01162, 0.01147", \
            "0.02218, 0.02136, 0.0202, 0.0186, 0.01745, 0.01622, 0.01499, 0.01392, 0.01305", \
            "0.03616, 0.03499, 0.03322, 0.03053, 0.02843, 0.02608, 0.02351, 0.02089, 0.01845", \
            "0.06467, 0.06312, 0.06064, 0.05658, 0.05314, 0.04902, 0.04429, 0.03913, 0.03375");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.002504, -0.002132, -0.001679, -0.00126, -0.001072, -0.0009414, -0.0008546, -0.0007994, -0.000765", \
            "-0.002452, -0.002361, -0.002122, -0.001713, -0.001439, -0.001201, -0.001017, -0.0008891, -0.0008045", \
            "-0.001943, -0.002024, -0.002005, -0.001787, -0.001564, -0.001329, -0.001121, -0.0009614, -0.0008498", \
            "-0.0005933, -0.0009001, -0.001206, -0.00139, -0.001377, -0.001269, -0.001126, -0.000985, -0.0008716", \
            "0.002538, 0.001957, 0.001204, 0.000357, -8.666e-5, -0.0004009, -0.0005534, -0.0006314, -0.0006529", \
            "0.009289, 0.0084, 0.007099, 0.005283, 0.004049, 0.002878, 0.001882, 0.001127, 0.0005676", \
            "0.02329, 0.02207, 0.02015, 0.01712, 0.01472, 0.01207, 0.009416, 0.007004, 0.004988", \
            "0.05184, 0.05025, 0.04765, 0.04326, 0.03942, 0.03468, 0.02925, 0.02363, 0.01833");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00691064;
      rise_capacitance : 0.00689141;
      fall_capacitance : 0.00691064;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.004727, -0.005015, -0.005075, -0.005126, -0.005168, -0.005203, -0.005232");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005086, 0.005118, 0.005141, 0.005169, 0.005196, 0.005223, 0.005248");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00713092;
      rise_capacitance : 0.00713071;
      fall_capacitance : 0.00713092;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0009651, -0.0009651, -0.0009651, -0.0009651, -0.0009651, -0.000965, -0.000965");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0009654, 0.0009654, 0.0009654, 0.0009654, 0.0009654, 0.0009655, 0.0009655");
        }
      }
    }
  }
}
