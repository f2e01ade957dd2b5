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
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 115.336;
    leakage_power () {
      when : "!A&!B&!X";
      value : 114.414;
    }
    leakage_power () {
      when : "!A&B&!X";
      value : 111.095;
    }
    leakage_power () {
      when : "A&!B&!X";
      value : 109.147;
    }
    leakage_power () {
      when : "A&B&X";
      value : 126.686;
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
      function : "A&B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.063511, 0.07512, 0.093967, 0.13212, 0.17544, 0.24667, 0.36569, 0.56392, 0.89421", \
            "0.078073, 0.089585, 0.10834, 0.14649, 0.18986, 0.26115, 0.38021, 0.57847, 0.90877", \
            "0.093035, 0.10453, 0.12325, 0.16141, 0.20476, 0.27609, 0.39519, 0.59347, 0.92379", \
            "0.11666, 0.12898, 0.14831, 0.18667, 0.23011, 0.30149, 0.42059, 0.61888, 0.94921", \
            "0.15, 0.16408, 0.18423, 0.22301, 0.26684, 0.33845, 0.45717, 0.65541, 0.9857", \
            "0.19462, 0.21193, 0.23473, 0.27419, 0.31762, 0.38919, 0.50879, 0.7069, 1.0369", \
            "0.25352, 0.27514, 0.30334, 0.34639, 0.39002, 0.46116, 0.58031, 0.77864, 1.1091", \
            "0.33122, 0.35794, 0.3942, 0.44687, 0.49367, 0.56567, 0.68539, 0.88432, 1.2146");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018327, 0.029405, 0.051915, 0.10414, 0.16607, 0.26903, 0.44162, 0.72933, 1.2089", \
            "0.018361, 0.029491, 0.05197, 0.10419, 0.16609, 0.26903, 0.44163, 0.72933, 1.2089", \
            "0.018982, 0.029851, 0.052128, 0.10426, 0.16614, 0.26904, 0.44163, 0.72934, 1.2089", \
            "0.022455, 0.032569, 0.053961, 0.10494, 0.16636, 0.2691, 0.44165, 0.72934, 1.2089", \
            "0.028773, 0.037927, 0.057423, 0.10726, 0.16807, 0.27019, 0.44229, 0.72956, 1.209", \
            "0.038618, 0.048147, 0.065175, 0.11068, 0.16999, 0.27189, 0.44393, 0.73109, 1.2094", \
            "0.053008, 0.064406, 0.081051, 0.12043, 0.17542, 0.27437, 0.44528, 0.73291, 1.2119", \
            "0.074844, 0.088756, 0.10856, 0.14426, 0.1924, 0.28479, 0.45158, 0.73662, 1.2145");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054229, 0.06391, 0.079196, 0.10967, 0.14416, 0.20086, 0.2956, 0.45339, 0.7163", \
            "0.070402, 0.079967, 0.095265, 0.12584, 0.16038, 0.21713, 0.3119, 0.46971, 0.73263", \
            "0.085974, 0.095623, 0.11099, 0.14166, 0.17622, 0.233, 0.32779, 0.48561, 0.74855", \
            "0.10915, 0.11985, 0.13602, 0.16718, 0.20181, 0.25866, 0.35343, 0.51126, 0.77419", \
            "0.1409, 0.15336, 0.17086, 0.20276, 0.2378, 0.29505, 0.39, 0.54768, 0.8105", \
            "0.1818, 0.19714, 0.21737, 0.25091, 0.28606, 0.34313, 0.43843, 0.597, 0.85976", \
            "0.23235, 0.25168, 0.27677, 0.31463, 0.35101, 0.40819, 0.50309, 0.66138, 0.9256", \
            "0.29194, 0.31617, 0.34857, 0.39546, 0.43628, 0.4959, 0.59214, 0.75105, 1.0149");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014365, 0.022894, 0.039778, 0.078491, 0.12439, 0.2008, 0.32897, 0.54264, 0.89879", \
            "0.014471, 0.023024, 0.039861, 0.078552, 0.1244, 0.20082, 0.32897, 0.54265, 0.8988", \
            "0.015538, 0.023593, 0.040157, 0.078679, 0.12447, 0.20083, 0.329, 0.54266, 0.89881", \
            "0.019123, 0.026846, 0.042545, 0.079712, 0.1249, 0.20096, 0.32908, 0.54271, 0.89883", \
            "0.025261, 0.032567, 0.046969, 0.082769, 0.12727, 0.20234, 0.32998, 0.54291, 0.89887", \
            "0.03487, 0.042476, 0.055535, 0.087976, 0.13048, 0.20459, 0.33201, 0.54493, 0.89992", \
            "0.049224, 0.058246, 0.071316, 0.099963, 0.13853, 0.20927, 0.33461, 0.54716, 0.90262", \
            "0.071064, 0.082249, 0.097703, 0.1249, 0.15891, 0.22427, 0.3443, 0.55319, 0.90622");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005506, 0.005673, 0.005861, 0.006008, 0.00606, 0.00609, 0.006107, 0.006116, 0.00612", \
            "0.005314, 0.005449, 0.005606, 0.005759, 0.005829, 0.005876, 0.005905, 0.005922, 0.005931", \
            "0.005263, 0.00537, 0.005509, 0.005664, 0.005745, 0.005805, 0.005846, 0.005872, 0.005887", \
            "0.005319, 0.005389, 0.005501, 0.005646, 0.005735, 0.005811, 0.005866, 0.005903, 0.005926", \
            "0.005618, 0.00564, 0.005714, 0.005835, 0.005921, 0.006006, 0.006081, 0.00613, 0.006164", \
            "0.006433, 0.006388, 0.006408, 0.006488, 0.00656, 0.006641, 0.00672, 0.006795, 0.006845", \
            "0.008352, 0.008191, 0.008135, 0.008152, 0.008196, 0.00826, 0.008333, 0.008409, 0.008478", \
            "0.01259, 0.01222, 0.01203, 0.01195, 0.01194, 0.01197, 0.01202, 0.01208, 0.01216");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006043, 0.00628, 0.006466, 0.006571, 0.006602, 0.00662, 0.006629, 0.006635, 0.006638", \
            "0.005801, 0.005986, 0.006171, 0.006313, 0.006367, 0.0064, 0.00642, 0.006432, 0.006439", \
            "0.005728, 0.00588, 0.006056, 0.006218, 0.00629, 0.006338, 0.006368, 0.006387, 0.006398", \
            "0.005771, 0.00588, 0.006032, 0.006201, 0.00629, 0.006358, 0.006402, 0.006431, 0.006449", \
            "0.006069, 0.006121, 0.006234, 0.006391, 0.006488, 0.006572, 0.00664, 0.006681, 0.006707", \
            "0.006901, 0.006874, 0.006928, 0.007049, 0.007141, 0.007231, 0.007311, 0.007378, 0.007422", \
            "0.008857, 0.0087, 0.008667, 0.008723, 0.008793, 0.008875, 0.008959, 0.009035, 0.009106", \
            "0.01314, 0.01277, 0.01258, 0.01253, 0.01255, 0.0126, 0.01267, 0.01275, 0.01282");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.069292, 0.080906, 0.099761, 0.13792, 0.18123, 0.25246, 0.37148, 0.5697, 0.89999", \
            "0.084087, 0.095659, 0.11447, 0.15264, 0.19598, 0.26723, 0.38627, 0.5845, 0.9148", \
            "0.097999, 0.10952, 0.1283, 0.16648, 0.20985, 0.28113, 0.40019, 0.59844, 0.92874", \
            "0.12119, 0.1334, 0.15264, 0.19095, 0.23439, 0.30578, 0.42484, 0.62311, 0.95342", \
            "0.15497, 0.16872, 0.18904, 0.22799, 0.2717, 0.3432, 0.4618, 0.66001, 0.99029", \
            "0.19994, 0.21673, 0.23971, 0.27995, 0.32366, 0.39522, 0.51458, 0.71238, 1.0423", \
            "0.25889, 0.28013, 0.30846, 0.35277, 0.39728, 0.46876, 0.58802, 0.78614, 1.115", \
            "0.33876, 0.36513, 0.40133, 0.45506, 0.50332, 0.57653, 0.69666, 0.89577, 1.226");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018323, 0.029401, 0.051913, 0.10415, 0.16607, 0.26903, 0.44162, 0.72933, 1.2089", \
            "0.018325, 0.029453, 0.051974, 0.10419, 0.16608, 0.26904, 0.44163, 0.72933, 1.2089", \
            "0.018574, 0.029593, 0.052068, 0.10425, 0.16614, 0.26908, 0.44165, 0.72935, 1.2089", \
            "0.020942, 0.031579, 0.053216, 0.10458, 0.16629, 0.26914, 0.44169, 0.72938, 1.2089", \
            "0.025733, 0.035942, 0.056513, 0.10656, 0.16735, 0.2698, 0.44212, 0.7295, 1.209", \
            "0.034519, 0.044935, 0.063713, 0.11033, 0.16964, 0.27117, 0.44296, 0.73055, 1.2091", \
            "0.047977, 0.060204, 0.078655, 0.12025, 0.17562, 0.27402, 0.44474, 0.73176, 1.211", \
            "0.067199, 0.082165, 0.10367, 0.14263, 0.1923, 0.28496, 0.45122, 0.73563, 1.2133");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.06004, 0.069936, 0.085518, 0.11633, 0.15101, 0.20787, 0.30275, 0.46067, 0.72369", \
            "0.07647, 0.08628, 0.10185, 0.13272, 0.16744, 0.22433, 0.31923, 0.47715, 0.74019", \
            "0.092821, 0.10261, 0.11821, 0.14916, 0.1839, 0.24082, 0.33574, 0.49368, 0.75673", \
            "0.11924, 0.1298, 0.14596, 0.17717, 0.21203, 0.26903, 0.36399, 0.52194, 0.78498", \
            "0.15607, 0.16821, 0.18552, 0.21747, 0.25263, 0.30993, 0.40511, 0.56294, 0.82598", \
            "0.20423, 0.21904, 0.23877, 0.27211, 0.30737, 0.36461, 0.46003, 0.61886, 0.88207", \
            "0.26459, 0.28311, 0.30709, 0.34396, 0.3801, 0.43736, 0.53252, 0.69114, 0.95558", \
            "0.33831, 0.36136, 0.39171, 0.43584, 0.47517, 0.53386, 0.62958, 0.78832, 1.0525");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015044, 0.023599, 0.040457, 0.079076, 0.1249, 0.20123, 0.32933, 0.54297, 0.8991", \
            "0.015103, 0.023687, 0.04052, 0.079107, 0.12493, 0.20124, 0.32935, 0.54298, 0.8991", \
            "0.015486, 0.023952, 0.040697, 0.079229, 0.12498, 0.20126, 0.32937, 0.54299, 0.89911", \
            "0.018547, 0.02645, 0.042308, 0.079936, 0.12526, 0.20151, 0.3294, 0.54301, 0.89915", \
            "0.024129, 0.03155, 0.046336, 0.082538, 0.12711, 0.20248, 0.33019, 0.5433, 0.89932", \
            "0.033075, 0.040593, 0.053971, 0.087157, 0.13015, 0.20474, 0.332, 0.54497, 0.90025", \
            "0.046116, 0.054723, 0.067695, 0.09727, 0.13694, 0.20871, 0.33442, 0.54693, 0.90273", \
            "0.065133, 0.075603, 0.090186, 0.11746, 0.15262, 0.21938, 0.34135, 0.55189, 0.90631");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005674, 0.005842, 0.006033, 0.006182, 0.006233, 0.006263, 0.006277, 0.006284, 0.006289", \
            "0.005518, 0.005671, 0.005843, 0.005994, 0.006055, 0.006094, 0.006116, 0.006127, 0.006133", \
            "0.00544, 0.005571, 0.005731, 0.005888, 0.00596, 0.006009, 0.006038, 0.006056, 0.006065", \
            "0.005391, 0.005489, 0.005626, 0.005783, 0.005868, 0.005931, 0.005974, 0.006, 0.006016", \
            "0.005462, 0.005514, 0.005614, 0.005756, 0.005847, 0.005928, 0.005995, 0.006033, 0.006058", \
            "0.005927, 0.005915, 0.00596, 0.006062, 0.006144, 0.00623, 0.006308, 0.006378, 0.006416", \
            "0.007445, 0.007331, 0.007303, 0.007341, 0.007396, 0.007466, 0.007545, 0.007622, 0.007692", \
            "0.01116, 0.01088, 0.01073, 0.01068, 0.01069, 0.01073, 0.01079, 0.01086, 0.01094");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00799, 0.008203, 0.008397, 0.008533, 0.008588, 0.008628, 0.00866, 0.008688, 0.008713", \
            "0.007858, 0.008035, 0.008219, 0.008376, 0.008445, 0.008497, 0.008537, 0.00857, 0.008598", \
            "0.007802, 0.007949, 0.008124, 0.008297, 0.008382, 0.008447, 0.008497, 0.008536, 0.008568", \
            "0.007842, 0.007948, 0.008099, 0.008277, 0.008377, 0.008461, 0.008524, 0.008573, 0.008612", \
            "0.00812, 0.008172, 0.008283, 0.008446, 0.008553, 0.008652, 0.008738, 0.008799, 0.008847", \
            "0.008913, 0.008891, 0.008943, 0.009067, 0.009167, 0.00927, 0.009367, 0.009457, 0.00952", \
            "0.01078, 0.01064, 0.01061, 0.01066, 0.01074, 0.01083, 0.01093, 0.01102, 0.01111", \
            "0.01482, 0.01449, 0.01432, 0.01426, 0.01429, 0.01434, 0.01443, 0.01452, 0.01461");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00300033;
      rise_capacitance : 0.00300014;
      fall_capacitance : 0.00300033;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001646, -0.001646, -0.001646, -0.001645, -0.001645, -0.001644, -0.001643");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002246, 0.002246, 0.002246, 0.002246, 0.002247, 0.002247, 0.002248");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295205;
      rise_capacitance : 0.00295205;
      fall_capacitance : 0.00288334;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001783, 0.001738, 0.001733, 0.00173, 0.001728, 0.001727, 0.001726");
        }
      }
    }
  }
}
