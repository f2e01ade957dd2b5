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
  cell (sg13g2_a21o_1) {
    area : 12.7008;
    cell_leakage_power : 122.55;
    leakage_power () {
      when : "!A1&!A2&!B1&!X";
      value : 155.896;
    }
    leakage_power () {
      when : "!A1&!A2&B1&X";
      value : 127.491;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!X";
      value : 149.272;
    }
    leakage_power () {
      when : "!A1&A2&B1&X";
      value : 108.785;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!X";
      value : 147.324;
    }
    leakage_power () {
      when : "A1&!A2&B1&X";
      value : 108.785;
    }
    leakage_power () {
      when : "A1&A2&!B1&X";
      value : 121.816;
    }
    leakage_power () {
      when : "A1&A2&B1&X";
      value : 61.0336;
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
      function : "(A1&A2)|B1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078034, 0.090274, 0.10979, 0.14867, 0.19238, 0.26396, 0.38328, 0.58177, 0.91229", \
            "0.092498, 0.10471, 0.12419, 0.16303, 0.20676, 0.27836, 0.39771, 0.5962, 0.92673", \
            "0.1078, 0.11995, 0.13937, 0.17823, 0.22197, 0.29359, 0.41297, 0.61149, 0.94204", \
            "0.13613, 0.14865, 0.16819, 0.20703, 0.25083, 0.3225, 0.44187, 0.64044, 0.97101", \
            "0.17802, 0.19192, 0.21223, 0.25151, 0.2956, 0.36735, 0.48644, 0.68497, 1.0155", \
            "0.23559, 0.25239, 0.27481, 0.31455, 0.35838, 0.43032, 0.55014, 0.74836, 1.0785", \
            "0.31295, 0.33385, 0.36085, 0.40315, 0.44698, 0.51848, 0.63809, 0.83671, 1.1675", \
            "0.41778, 0.44358, 0.47763, 0.52716, 0.5728, 0.64455, 0.76421, 0.96326, 1.2939");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020236, 0.031288, 0.053593, 0.10546, 0.16715, 0.26991, 0.44237, 0.72998, 1.2095", \
            "0.020231, 0.031309, 0.053668, 0.10548, 0.16717, 0.26992, 0.44237, 0.72999, 1.2095", \
            "0.020274, 0.031374, 0.0537, 0.10555, 0.16718, 0.26993, 0.44239, 0.73, 1.2095", \
            "0.022363, 0.032803, 0.054435, 0.10576, 0.16732, 0.27008, 0.44247, 0.73005, 1.2095", \
            "0.027801, 0.037256, 0.057447, 0.10762, 0.16855, 0.27071, 0.44291, 0.73025, 1.2096", \
            "0.036912, 0.046192, 0.063856, 0.11056, 0.1704, 0.27243, 0.4442, 0.73147, 1.2102", \
            "0.050018, 0.060721, 0.077111, 0.11815, 0.1744, 0.27411, 0.44557, 0.73303, 1.212", \
            "0.068882, 0.081845, 0.10005, 0.13618, 0.18644, 0.28122, 0.4499, 0.73595, 1.2144");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.090789, 0.10295, 0.12105, 0.15404, 0.1894, 0.24651, 0.34144, 0.49934, 0.76232", \
            "0.10519, 0.11732, 0.13538, 0.16837, 0.20374, 0.26085, 0.3558, 0.5137, 0.77668", \
            "0.11822, 0.1303, 0.14835, 0.18138, 0.2168, 0.27393, 0.36888, 0.52679, 0.78978", \
            "0.14084, 0.15341, 0.17175, 0.20496, 0.24045, 0.2976, 0.3926, 0.55051, 0.8135", \
            "0.17254, 0.18649, 0.2064, 0.24117, 0.27745, 0.335, 0.43018, 0.58802, 0.851", \
            "0.21229, 0.22886, 0.2515, 0.28869, 0.32586, 0.38404, 0.47991, 0.63864, 0.90165", \
            "0.25901, 0.2797, 0.30744, 0.34983, 0.38929, 0.4486, 0.54451, 0.70317, 0.96736", \
            "0.31628, 0.34202, 0.37726, 0.42933, 0.47443, 0.53794, 0.63628, 0.7961, 1.0602");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020172, 0.029432, 0.046404, 0.083937, 0.12862, 0.20398, 0.3316, 0.54513, 0.90125", \
            "0.020163, 0.029468, 0.046478, 0.083993, 0.12866, 0.20398, 0.33161, 0.54514, 0.90125", \
            "0.020223, 0.029523, 0.046551, 0.084102, 0.12865, 0.20403, 0.33162, 0.54514, 0.90126", \
            "0.022042, 0.030983, 0.047418, 0.084479, 0.12894, 0.20422, 0.33166, 0.54515, 0.90129", \
            "0.026243, 0.035427, 0.051778, 0.088044, 0.13146, 0.2057, 0.33235, 0.54538, 0.90142", \
            "0.034353, 0.04396, 0.059706, 0.093944, 0.13595, 0.20909, 0.33466, 0.5473, 0.9024", \
            "0.0479, 0.058974, 0.075104, 0.10685, 0.14566, 0.21505, 0.33805, 0.54978, 0.90468", \
            "0.067688, 0.081228, 0.10015, 0.1319, 0.16772, 0.23223, 0.34984, 0.55636, 0.90916");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006319, 0.006443, 0.00661, 0.006782, 0.006862, 0.006921, 0.006964, 0.006997, 0.007024", \
            "0.006131, 0.006247, 0.006398, 0.006564, 0.00665, 0.006717, 0.006767, 0.006804, 0.006832", \
            "0.006056, 0.006153, 0.006286, 0.006447, 0.006541, 0.006617, 0.006677, 0.006721, 0.006754", \
            "0.006064, 0.006126, 0.006231, 0.006378, 0.006476, 0.006566, 0.006639, 0.006695, 0.006737", \
            "0.006309, 0.006326, 0.006391, 0.00651, 0.006601, 0.006697, 0.006789, 0.006857, 0.00691", \
            "0.007073, 0.007025, 0.007037, 0.007109, 0.007182, 0.007269, 0.007363, 0.007455, 0.007526", \
            "0.008927, 0.008777, 0.008712, 0.008715, 0.008754, 0.008818, 0.008899, 0.008988, 0.009073", \
            "0.01302, 0.01269, 0.01251, 0.0124, 0.01239, 0.01241, 0.01246, 0.01253, 0.01261");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008713, 0.008892, 0.009103, 0.009263, 0.00932, 0.009352, 0.00937, 0.00938, 0.009386", \
            "0.008538, 0.008708, 0.008906, 0.009068, 0.009129, 0.009166, 0.009187, 0.009199, 0.009206", \
            "0.008455, 0.008607, 0.008794, 0.008961, 0.009031, 0.009076, 0.009104, 0.009119, 0.009129", \
            "0.008389, 0.008508, 0.008677, 0.008851, 0.008933, 0.008991, 0.009028, 0.009051, 0.009065", \
            "0.00841, 0.008478, 0.00861, 0.008781, 0.008876, 0.008952, 0.009009, 0.009042, 0.009062", \
            "0.008773, 0.008763, 0.008833, 0.008972, 0.00907, 0.009159, 0.009234, 0.009297, 0.009333", \
            "0.0102, 0.01007, 0.01004, 0.01011, 0.01018, 0.01027, 0.01035, 0.01042, 0.01048", \
            "0.01402, 0.01369, 0.01353, 0.01348, 0.01351, 0.01356, 0.01363, 0.01371, 0.01378");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.083484, 0.095725, 0.11525, 0.15412, 0.19784, 0.26941, 0.38873, 0.58722, 0.91774", \
            "0.09836, 0.1106, 0.1301, 0.16898, 0.2127, 0.28429, 0.40362, 0.6021, 0.93262", \
            "0.1125, 0.1247, 0.14417, 0.18308, 0.22684, 0.29844, 0.41779, 0.61628, 0.94681", \
            "0.13861, 0.15108, 0.17064, 0.20953, 0.25336, 0.32499, 0.44437, 0.64289, 0.97344", \
            "0.17922, 0.19292, 0.21341, 0.25278, 0.29676, 0.36851, 0.48755, 0.68606, 1.0166", \
            "0.23647, 0.25271, 0.27528, 0.31565, 0.35967, 0.43155, 0.55105, 0.74908, 1.0791", \
            "0.31394, 0.33419, 0.36114, 0.4045, 0.44904, 0.52084, 0.64045, 0.83879, 1.169", \
            "0.42095, 0.44609, 0.47989, 0.53042, 0.57737, 0.65004, 0.77013, 0.96932, 1.2998");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020224, 0.031282, 0.053588, 0.10546, 0.16715, 0.26991, 0.44237, 0.72998, 1.2095", \
            "0.020222, 0.031295, 0.053644, 0.10548, 0.16717, 0.26992, 0.44237, 0.72998, 1.2095", \
            "0.02025, 0.031333, 0.053657, 0.10548, 0.16722, 0.26994, 0.44238, 0.72999, 1.2095", \
            "0.021583, 0.032267, 0.054148, 0.10571, 0.16735, 0.27009, 0.44247, 0.73004, 1.2095", \
            "0.025506, 0.035886, 0.056839, 0.10711, 0.16814, 0.27041, 0.44289, 0.73024, 1.2096", \
            "0.033034, 0.043311, 0.062631, 0.11033, 0.17003, 0.27176, 0.4436, 0.73108, 1.2101", \
            "0.045011, 0.056492, 0.074798, 0.11801, 0.17458, 0.27401, 0.44502, 0.7321, 1.2113", \
            "0.061917, 0.075727, 0.095719, 0.13505, 0.1866, 0.28148, 0.44962, 0.73525, 1.2133");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10086, 0.11331, 0.13178, 0.16526, 0.20095, 0.25834, 0.35351, 0.51162, 0.77479", \
            "0.11586, 0.12829, 0.14676, 0.18024, 0.21593, 0.27333, 0.3685, 0.52661, 0.78978", \
            "0.12912, 0.14153, 0.15997, 0.1935, 0.22919, 0.2866, 0.38178, 0.5399, 0.80307", \
            "0.15302, 0.16558, 0.18412, 0.21775, 0.25353, 0.31094, 0.40616, 0.56428, 0.82745", \
            "0.18854, 0.20238, 0.22222, 0.25707, 0.29345, 0.35119, 0.44669, 0.60482, 0.86796", \
            "0.23493, 0.2511, 0.27335, 0.31032, 0.34752, 0.40585, 0.50189, 0.6608, 0.92415", \
            "0.29137, 0.31129, 0.338, 0.37937, 0.41849, 0.47776, 0.57383, 0.73276, 0.99735", \
            "0.36289, 0.38745, 0.42074, 0.47022, 0.51376, 0.57608, 0.67374, 0.83324, 1.0979");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02121, 0.030529, 0.047498, 0.084946, 0.12953, 0.20476, 0.33226, 0.5457, 0.90177", \
            "0.021212, 0.030541, 0.047561, 0.085023, 0.12954, 0.20478, 0.33227, 0.54571, 0.90177", \
            "0.02124, 0.030583, 0.04759, 0.085085, 0.12964, 0.20479, 0.3323, 0.54572, 0.90178", \
            "0.022236, 0.031315, 0.048063, 0.085319, 0.12972, 0.20501, 0.33231, 0.54573, 0.90182", \
            "0.026029, 0.035239, 0.051663, 0.088074, 0.13175, 0.20619, 0.33312, 0.5461, 0.90191", \
            "0.033313, 0.042806, 0.05874, 0.09339, 0.13577, 0.20912, 0.33502, 0.5478, 0.90267", \
            "0.045469, 0.056141, 0.07214, 0.10448, 0.14411, 0.21432, 0.33805, 0.54986, 0.90555", \
            "0.062883, 0.075689, 0.093764, 0.12536, 0.16187, 0.22764, 0.34682, 0.55517, 0.90799");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006438, 0.006561, 0.006731, 0.006903, 0.006982, 0.00704, 0.007084, 0.007115, 0.007142", \
            "0.006299, 0.006419, 0.00658, 0.006751, 0.006834, 0.006896, 0.006943, 0.006976, 0.007003", \
            "0.006224, 0.006332, 0.00648, 0.006648, 0.006737, 0.006807, 0.006859, 0.006897, 0.006927", \
            "0.006164, 0.006246, 0.00637, 0.00653, 0.006628, 0.006709, 0.006773, 0.00682, 0.006855", \
            "0.006212, 0.006254, 0.006342, 0.006481, 0.006579, 0.006674, 0.006759, 0.006817, 0.006862", \
            "0.006629, 0.006612, 0.006649, 0.006745, 0.006829, 0.006923, 0.007017, 0.007106, 0.007167", \
            "0.008047, 0.007941, 0.007905, 0.007934, 0.007986, 0.00806, 0.008147, 0.008238, 0.008318", \
            "0.01159, 0.01134, 0.0112, 0.01113, 0.01114, 0.01117, 0.01123, 0.01131, 0.01139");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01064, 0.01079, 0.01098, 0.01117, 0.01125, 0.01131, 0.01135, 0.01139, 0.01142", \
            "0.01058, 0.01072, 0.01091, 0.01109, 0.01118, 0.01124, 0.01128, 0.01132, 0.01135", \
            "0.01054, 0.01067, 0.01085, 0.01103, 0.01112, 0.01119, 0.01124, 0.01128, 0.01131", \
            "0.0105, 0.0106, 0.01077, 0.01095, 0.01105, 0.01113, 0.01118, 0.01123, 0.01126", \
            "0.01053, 0.01059, 0.01071, 0.01089, 0.01099, 0.01109, 0.01116, 0.01122, 0.01126", \
            "0.01085, 0.01084, 0.01091, 0.01105, 0.01115, 0.01126, 0.01135, 0.01143, 0.01149", \
            "0.01217, 0.01205, 0.01202, 0.01209, 0.01217, 0.01227, 0.01236, 0.01246, 0.01254", \
            "0.01573, 0.01544, 0.01529, 0.01525, 0.01528, 0.01534, 0.01542, 0.01551, 0.0156");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049304, 0.060469, 0.07847, 0.11598, 0.15907, 0.23016, 0.34908, 0.54725, 0.87751", \
            "0.066167, 0.077222, 0.095192, 0.13282, 0.17602, 0.24718, 0.36616, 0.56436, 0.89463", \
            "0.081708, 0.093033, 0.11102, 0.14869, 0.19192, 0.26312, 0.38213, 0.58036, 0.91065", \
            "0.10507, 0.11816, 0.13689, 0.17465, 0.21793, 0.28924, 0.40826, 0.60649, 0.93679", \
            "0.13778, 0.15416, 0.17482, 0.21303, 0.25635, 0.32774, 0.44677, 0.64488, 0.97516", \
            "0.18129, 0.20257, 0.22753, 0.26752, 0.31071, 0.38191, 0.50126, 0.6988, 1.0287", \
            "0.23765, 0.26484, 0.29688, 0.34262, 0.38669, 0.45767, 0.57657, 0.77454, 1.1041", \
            "0.30941, 0.34272, 0.38397, 0.44163, 0.49064, 0.56318, 0.68262, 0.88122, 1.2111");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016772, 0.027117, 0.04942, 0.10209, 0.16427, 0.26733, 0.43996, 0.72768, 1.2072", \
            "0.017014, 0.027405, 0.04954, 0.10214, 0.16429, 0.26734, 0.43997, 0.72769, 1.2072", \
            "0.018816, 0.028321, 0.04982, 0.1022, 0.16432, 0.26738, 0.43999, 0.7277, 1.2072", \
            "0.023763, 0.032379, 0.051942, 0.1028, 0.16453, 0.2675, 0.44006, 0.72774, 1.2073", \
            "0.0321, 0.040414, 0.056938, 0.10486, 0.16562, 0.26813, 0.44056, 0.72787, 1.2073", \
            "0.044734, 0.054116, 0.067766, 0.10996, 0.168, 0.26938, 0.44151, 0.72884, 1.2078", \
            "0.063395, 0.074728, 0.087827, 0.12296, 0.17538, 0.27269, 0.44325, 0.73014, 1.2091", \
            "0.091177, 0.1041, 0.11947, 0.15124, 0.19592, 0.28488, 0.44983, 0.73478, 1.2118");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.08933, 0.10179, 0.12027, 0.15377, 0.18945, 0.24684, 0.34202, 0.50013, 0.7633", \
            "0.10224, 0.11465, 0.13308, 0.16656, 0.20226, 0.25966, 0.35485, 0.51297, 0.77614", \
            "0.11646, 0.12881, 0.1472, 0.18071, 0.21644, 0.27386, 0.36907, 0.5272, 0.79038", \
            "0.14341, 0.15612, 0.17465, 0.20825, 0.24404, 0.30151, 0.39672, 0.55487, 0.81805", \
            "0.18175, 0.19556, 0.21516, 0.25001, 0.28676, 0.3446, 0.44001, 0.59805, 0.86118", \
            "0.23252, 0.24869, 0.27018, 0.30593, 0.34265, 0.40103, 0.49774, 0.65709, 0.92015", \
            "0.29822, 0.31794, 0.34345, 0.38226, 0.41971, 0.47799, 0.5739, 0.7334, 0.99934", \
            "0.3831, 0.40751, 0.43962, 0.48593, 0.52671, 0.58677, 0.68347, 0.84291, 1.1078");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021221, 0.030519, 0.047498, 0.084951, 0.12953, 0.20477, 0.33226, 0.5457, 0.90177", \
            "0.021217, 0.030559, 0.047586, 0.085031, 0.12956, 0.20478, 0.33227, 0.54571, 0.90177", \
            "0.021254, 0.030619, 0.047658, 0.085107, 0.12957, 0.20482, 0.33228, 0.54571, 0.90177", \
            "0.023477, 0.032431, 0.048633, 0.085428, 0.12981, 0.20486, 0.33237, 0.54577, 0.90178", \
            "0.029204, 0.037362, 0.052867, 0.089221, 0.13282, 0.20665, 0.33303, 0.54589, 0.90188", \
            "0.038564, 0.046756, 0.060526, 0.09361, 0.13594, 0.2103, 0.33665, 0.54891, 0.90307", \
            "0.052434, 0.061844, 0.075316, 0.10443, 0.14304, 0.21359, 0.33852, 0.55178, 0.90736", \
            "0.073662, 0.085046, 0.10076, 0.12806, 0.1623, 0.22752, 0.34749, 0.55611, 0.91062");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003954, 0.004171, 0.004352, 0.004457, 0.004483, 0.004494, 0.004497, 0.004498, 0.004497", \
            "0.00368, 0.003841, 0.004009, 0.004156, 0.004215, 0.004251, 0.004269, 0.004277, 0.004281", \
            "0.003584, 0.003713, 0.003866, 0.004022, 0.004098, 0.004151, 0.004183, 0.004201, 0.00421", \
            "0.003603, 0.00369, 0.003817, 0.003968, 0.004056, 0.004128, 0.004177, 0.004207, 0.004225", \
            "0.003906, 0.003937, 0.004019, 0.004149, 0.004237, 0.00432, 0.004395, 0.00444, 0.00447", \
            "0.004807, 0.004763, 0.004802, 0.004896, 0.004973, 0.005055, 0.005134, 0.005209, 0.005257", \
            "0.006948, 0.006782, 0.00675, 0.006785, 0.006837, 0.006905, 0.006982, 0.00706, 0.007129", \
            "0.01162, 0.01126, 0.0111, 0.01104, 0.01105, 0.01108, 0.01114, 0.01121, 0.01128");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01006, 0.01021, 0.0104, 0.01058, 0.01066, 0.01072, 0.01077, 0.0108, 0.01083", \
            "0.009888, 0.01002, 0.0102, 0.01038, 0.01047, 0.01054, 0.01059, 0.01062, 0.01066", \
            "0.009848, 0.009963, 0.01013, 0.01031, 0.0104, 0.01048, 0.01054, 0.01058, 0.01062", \
            "0.009908, 0.009984, 0.01012, 0.01029, 0.0104, 0.01049, 0.01056, 0.01062, 0.01066", \
            "0.01022, 0.01024, 0.01033, 0.01048, 0.01059, 0.01069, 0.01078, 0.01085, 0.0109", \
            "0.01105, 0.011, 0.01103, 0.01113, 0.01123, 0.01133, 0.01143, 0.01152, 0.01158", \
            "0.01302, 0.01284, 0.01278, 0.01281, 0.01288, 0.01296, 0.01306, 0.01315, 0.01324", \
            "0.01735, 0.01698, 0.01678, 0.0167, 0.01671, 0.01676, 0.01684, 0.01692, 0.01701");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.046007, 0.055944, 0.073491, 0.11093, 0.15403, 0.22511, 0.34404, 0.5422, 0.87246", \
            "0.06294, 0.072699, 0.090195, 0.12774, 0.17094, 0.2421, 0.36108, 0.55927, 0.88954", \
            "0.077969, 0.08794, 0.10539, 0.143, 0.18624, 0.25745, 0.37647, 0.57468, 0.90497", \
            "0.10017, 0.11098, 0.12876, 0.16644, 0.20971, 0.2809, 0.39995, 0.59817, 0.92848", \
            "0.1311, 0.14387, 0.16253, 0.20015, 0.24351, 0.31487, 0.43351, 0.63167, 0.96192", \
            "0.17173, 0.18791, 0.20934, 0.2475, 0.29056, 0.3618, 0.48091, 0.67848, 1.0083", \
            "0.22294, 0.24375, 0.27081, 0.31257, 0.35579, 0.42677, 0.54577, 0.74362, 1.0736", \
            "0.28502, 0.31129, 0.34676, 0.39845, 0.44477, 0.51665, 0.63637, 0.83535, 1.1652");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013924, 0.025176, 0.048612, 0.10194, 0.16425, 0.26733, 0.43996, 0.72768, 1.2072", \
            "0.014111, 0.025267, 0.048681, 0.10198, 0.16427, 0.26734, 0.43996, 0.72768, 1.2072", \
            "0.015601, 0.026017, 0.048875, 0.10198, 0.16432, 0.26738, 0.43999, 0.7277, 1.2072", \
            "0.019019, 0.028522, 0.050293, 0.10249, 0.16453, 0.2675, 0.44005, 0.72774, 1.2073", \
            "0.025239, 0.033885, 0.053363, 0.10393, 0.16547, 0.26813, 0.44056, 0.72787, 1.2073", \
            "0.034951, 0.044022, 0.06087, 0.10715, 0.16707, 0.26938, 0.44151, 0.72884, 1.2078", \
            "0.049314, 0.060375, 0.076791, 0.11665, 0.17251, 0.27205, 0.44325, 0.73014, 1.2089", \
            "0.071026, 0.084898, 0.10452, 0.14046, 0.18925, 0.28254, 0.44971, 0.73478, 1.2115");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.077733, 0.089898, 0.10798, 0.14095, 0.17632, 0.23343, 0.32838, 0.48629, 0.74927", \
            "0.090787, 0.10286, 0.12087, 0.15385, 0.18924, 0.24638, 0.34135, 0.49927, 0.76226", \
            "0.10505, 0.11705, 0.13505, 0.16809, 0.20352, 0.26068, 0.35567, 0.51361, 0.77661", \
            "0.12906, 0.14178, 0.16047, 0.19385, 0.22941, 0.28664, 0.38163, 0.53958, 0.80258", \
            "0.16211, 0.17607, 0.19566, 0.23028, 0.26687, 0.32491, 0.42008, 0.57793, 0.84086", \
            "0.20561, 0.22213, 0.24392, 0.27965, 0.31618, 0.37432, 0.47073, 0.63014, 0.89323", \
            "0.26217, 0.28233, 0.30854, 0.34794, 0.38545, 0.44356, 0.5392, 0.69834, 0.96377", \
            "0.33542, 0.36017, 0.39331, 0.44114, 0.48268, 0.54309, 0.63986, 0.79931, 1.0637");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020159, 0.029422, 0.046422, 0.083942, 0.12862, 0.20398, 0.3316, 0.54513, 0.90125", \
            "0.020186, 0.029506, 0.04652, 0.084017, 0.12866, 0.20399, 0.33161, 0.54514, 0.90125", \
            "0.020357, 0.029671, 0.046656, 0.084156, 0.12876, 0.20404, 0.33163, 0.54515, 0.90126", \
            "0.023477, 0.032431, 0.048633, 0.085015, 0.12922, 0.20421, 0.33174, 0.5452, 0.90128", \
            "0.029204, 0.037362, 0.052867, 0.089104, 0.13282, 0.20665, 0.33303, 0.54547, 0.90134", \
            "0.038564, 0.046756, 0.060526, 0.09361, 0.13594, 0.20986, 0.33657, 0.54842, 0.90307", \
            "0.052434, 0.061844, 0.075316, 0.10443, 0.14304, 0.21359, 0.3383, 0.55151, 0.90684", \
            "0.073662, 0.085046, 0.10076, 0.12806, 0.1623, 0.22752, 0.34749, 0.55611, 0.91062");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003954, 0.004171, 0.004352, 0.004456, 0.004482, 0.004492, 0.004494, 0.004495, 0.004494", \
            "0.00368, 0.003841, 0.004009, 0.004155, 0.004214, 0.004249, 0.004266, 0.004275, 0.004278", \
            "0.003583, 0.003713, 0.003866, 0.004022, 0.004098, 0.00415, 0.004181, 0.004199, 0.004208", \
            "0.003598, 0.00369, 0.003817, 0.003968, 0.004056, 0.004128, 0.004177, 0.004207, 0.004225", \
            "0.003884, 0.003929, 0.004018, 0.004149, 0.004237, 0.00432, 0.004395, 0.00444, 0.00447", \
            "0.00474, 0.00472, 0.004758, 0.004851, 0.004928, 0.00501, 0.00509, 0.005164, 0.00521", \
            "0.006787, 0.00666, 0.006624, 0.006657, 0.006708, 0.006776, 0.006852, 0.006929, 0.006999", \
            "0.0113, 0.01097, 0.01081, 0.01074, 0.01074, 0.01078, 0.01083, 0.0109, 0.01097");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008409, 0.008588, 0.00879, 0.008945, 0.009002, 0.009037, 0.009059, 0.009072, 0.00908", \
            "0.008245, 0.008397, 0.008576, 0.008737, 0.008805, 0.008852, 0.008881, 0.008899, 0.00891", \
            "0.008216, 0.008339, 0.008503, 0.008673, 0.008755, 0.008813, 0.008851, 0.008876, 0.008892", \
            "0.008305, 0.008386, 0.008521, 0.008688, 0.008782, 0.008857, 0.008908, 0.008943, 0.008965", \
            "0.008651, 0.008675, 0.008768, 0.008916, 0.009013, 0.0091, 0.009172, 0.009218, 0.009248", \
            "0.009543, 0.009485, 0.009518, 0.009625, 0.009714, 0.009804, 0.009885, 0.009957, 0.01", \
            "0.01159, 0.0114, 0.01135, 0.01139, 0.01145, 0.01153, 0.01161, 0.01169, 0.01176", \
            "0.01606, 0.01566, 0.01545, 0.01538, 0.0154, 0.01545, 0.01551, 0.01559, 0.01566");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00317131;
      rise_capacitance : 0.00315816;
      fall_capacitance : 0.00317131;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001978, -0.001978, -0.001978, -0.001978, -0.001977, -0.001977, -0.001975");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002579, 0.002579, 0.002579, 0.002579, 0.002579, 0.00258, 0.002581");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0031101;
      rise_capacitance : 0.0031101;
      fall_capacitance : 0.00305398;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002054, -0.002054, -0.002054, -0.002054, -0.002054, -0.002054, -0.002054");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002115, 0.00207, 0.002065, 0.002062, 0.00206, 0.002059, 0.002059");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00330009;
      rise_capacitance : 0.00329998;
      fall_capacitance : 0.00330009;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004143, -0.0004143, -0.0004143, -0.0004143, -0.0004142, -0.0004141, -0.000414");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004151, 0.0004151, 0.0004151, 0.0004152, 0.0004152, 0.0004153, 0.0004155");
        }
      }
    }
  }
}
