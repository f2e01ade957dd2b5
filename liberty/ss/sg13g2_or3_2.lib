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
  cell (sg13g2_or3_2) {
    area : 14.5152;
    cell_leakage_power : 725.924;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 1220.54;
    }
    leakage_power () {
      when : "!A&!B&C&X";
      value : 697.477;
    }
    leakage_power () {
      when : "!A&B&!C&X";
      value : 826.722;
    }
    leakage_power () {
      when : "!A&B&C&X";
      value : 485.903;
    }
    leakage_power () {
      when : "A&!B&!C&X";
      value : 983.728;
    }
    leakage_power () {
      when : "A&!B&C&X";
      value : 489.386;
    }
    leakage_power () {
      when : "A&B&!C&X";
      value : 656.638;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 446.997;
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
      function : "A|B|C";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10536, 0.12911, 0.15911, 0.21954, 0.28799, 0.4002, 0.58727, 0.8984, 1.4164", \
            "0.12307, 0.1468, 0.17674, 0.23717, 0.30563, 0.41785, 0.60492, 0.91605, 1.4341", \
            "0.14121, 0.16489, 0.19481, 0.25517, 0.32364, 0.43588, 0.62298, 0.93412, 1.4522", \
            "0.17788, 0.20132, 0.2311, 0.29138, 0.35989, 0.47217, 0.65932, 0.97049, 1.4885", \
            "0.24599, 0.27098, 0.30084, 0.3608, 0.42938, 0.54147, 0.72857, 1.0398, 1.5579", \
            "0.34663, 0.37759, 0.41056, 0.47118, 0.53945, 0.65116, 0.83762, 1.1485, 1.6666", \
            "0.48709, 0.52712, 0.56707, 0.63117, 0.6993, 0.81115, 0.99753, 1.3077, 1.8248", \
            "0.67814, 0.72941, 0.78123, 0.85558, 0.92563, 1.0369, 1.2233, 1.5337, 2.0499");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.027167, 0.046357, 0.08047, 0.16107, 0.25676, 0.41573, 0.68227, 1.1267, 1.8678", \
            "0.027139, 0.04638, 0.080496, 0.16109, 0.25677, 0.41574, 0.68228, 1.1268, 1.8678", \
            "0.027068, 0.046362, 0.080549, 0.16111, 0.25678, 0.41576, 0.6823, 1.1268, 1.8678", \
            "0.026926, 0.046293, 0.080486, 0.16121, 0.25677, 0.41575, 0.68228, 1.1268, 1.8678", \
            "0.032581, 0.049495, 0.081643, 0.16128, 0.25682, 0.41583, 0.68238, 1.1268, 1.8678", \
            "0.045852, 0.062333, 0.090565, 0.16487, 0.25837, 0.41632, 0.68327, 1.1269, 1.8681", \
            "0.066734, 0.085176, 0.11021, 0.17623, 0.26492, 0.41988, 0.68516, 1.1291, 1.8687", \
            "0.098188, 0.12078, 0.14666, 0.20276, 0.2817, 0.42964, 0.69059, 1.1323, 1.8719");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.24124, 0.27705, 0.31686, 0.38274, 0.4477, 0.5472, 0.70801, 0.97304, 1.4134", \
            "0.25709, 0.29285, 0.33263, 0.39851, 0.46347, 0.56298, 0.72379, 0.98882, 1.4292", \
            "0.27136, 0.30713, 0.34693, 0.41276, 0.47772, 0.57723, 0.73805, 1.0031, 1.4435", \
            "0.29673, 0.33249, 0.37227, 0.43807, 0.50305, 0.60257, 0.76338, 1.0284, 1.4688", \
            "0.34215, 0.37784, 0.41757, 0.48335, 0.54854, 0.64815, 0.80894, 1.074, 1.5144", \
            "0.41495, 0.45296, 0.49457, 0.56213, 0.62789, 0.72786, 0.88896, 1.1539, 1.5943", \
            "0.51281, 0.55561, 0.6018, 0.67445, 0.74315, 0.84552, 1.0081, 1.2742, 1.7146", \
            "0.62933, 0.68056, 0.73588, 0.81874, 0.89307, 0.99956, 1.1643, 1.4311, 1.8733");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.052378, 0.074414, 0.1046, 0.16645, 0.23785, 0.35851, 0.56585, 0.91733, 1.5071", \
            "0.052374, 0.074429, 0.10463, 0.16648, 0.23787, 0.35853, 0.56586, 0.91734, 1.5071", \
            "0.052379, 0.074429, 0.10469, 0.16655, 0.23792, 0.35856, 0.56588, 0.91735, 1.5071", \
            "0.052374, 0.074433, 0.10471, 0.16666, 0.23804, 0.35857, 0.56592, 0.91739, 1.5071", \
            "0.05252, 0.074608, 0.10487, 0.16675, 0.23824, 0.35867, 0.56597, 0.91744, 1.5072", \
            "0.059299, 0.081231, 0.11086, 0.17108, 0.24114, 0.36016, 0.56707, 0.91802, 1.5074", \
            "0.073269, 0.096163, 0.12582, 0.18498, 0.25338, 0.37008, 0.57351, 0.92213, 1.5094", \
            "0.10175, 0.12676, 0.15717, 0.21367, 0.27793, 0.38875, 0.58641, 0.93012, 1.5157");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00752, 0.007755, 0.008, 0.008231, 0.00834, 0.008424, 0.00849, 0.008545, 0.008594", \
            "0.007495, 0.007728, 0.007965, 0.008198, 0.00831, 0.008397, 0.008464, 0.00852, 0.008569", \
            "0.007476, 0.0077, 0.007919, 0.008147, 0.008266, 0.008361, 0.008435, 0.008495, 0.008547", \
            "0.00745, 0.007632, 0.007824, 0.008048, 0.008178, 0.008289, 0.008379, 0.008451, 0.00851", \
            "0.007494, 0.007597, 0.007746, 0.00795, 0.008088, 0.008219, 0.008329, 0.008418, 0.008491", \
            "0.007762, 0.007749, 0.007834, 0.007993, 0.00812, 0.008255, 0.008391, 0.008498, 0.008588", \
            "0.00855, 0.008339, 0.008328, 0.00841, 0.008503, 0.008622, 0.008754, 0.008888, 0.009", \
            "0.01042, 0.009864, 0.009696, 0.009651, 0.009684, 0.009757, 0.009862, 0.009986, 0.01012");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01097, 0.01096, 0.01114, 0.01139, 0.01152, 0.01161, 0.01168, 0.01173, 0.01176", \
            "0.01085, 0.01084, 0.01102, 0.01127, 0.0114, 0.0115, 0.01156, 0.01161, 0.01164", \
            "0.01079, 0.01078, 0.01095, 0.0112, 0.01133, 0.01143, 0.0115, 0.01154, 0.01158", \
            "0.01072, 0.01071, 0.01088, 0.01112, 0.01125, 0.01135, 0.01142, 0.01147, 0.0115", \
            "0.01067, 0.01064, 0.01078, 0.01101, 0.01115, 0.01126, 0.01134, 0.01139, 0.01143", \
            "0.01074, 0.01062, 0.01071, 0.01091, 0.01105, 0.01117, 0.01126, 0.01133, 0.01138", \
            "0.01107, 0.01078, 0.01077, 0.01089, 0.01101, 0.01114, 0.01126, 0.01135, 0.01142", \
            "0.01224, 0.01163, 0.01144, 0.01142, 0.01148, 0.01158, 0.01169, 0.0118, 0.01191");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.099733, 0.12262, 0.15196, 0.21164, 0.27963, 0.39141, 0.57811, 0.88892, 1.4067", \
            "0.11752, 0.14039, 0.16966, 0.22936, 0.29737, 0.40917, 0.59587, 0.90668, 1.4244", \
            "0.13552, 0.15834, 0.1876, 0.24725, 0.31529, 0.42712, 0.61384, 0.92467, 1.4424", \
            "0.1716, 0.19429, 0.22348, 0.28309, 0.35116, 0.46305, 0.64984, 0.9607, 1.4785", \
            "0.23594, 0.26089, 0.29055, 0.35, 0.41823, 0.52979, 0.71658, 1.0274, 1.5453", \
            "0.32898, 0.36026, 0.39331, 0.4536, 0.52158, 0.63326, 0.81928, 1.13, 1.6477", \
            "0.45708, 0.49781, 0.53837, 0.6026, 0.67048, 0.78187, 0.96777, 1.2773, 1.7945", \
            "0.62887, 0.68107, 0.73409, 0.80969, 0.87986, 0.9907, 1.1765, 1.4862, 2.0029");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025455, 0.044618, 0.07881, 0.15954, 0.25536, 0.4145, 0.68122, 1.1259, 1.867", \
            "0.025458, 0.044662, 0.078845, 0.15956, 0.25537, 0.41451, 0.68123, 1.1259, 1.867", \
            "0.025464, 0.044713, 0.078977, 0.15959, 0.25542, 0.41452, 0.68124, 1.1259, 1.867", \
            "0.025706, 0.044903, 0.079041, 0.15963, 0.25541, 0.41454, 0.68128, 1.1259, 1.867", \
            "0.032646, 0.049393, 0.081126, 0.16008, 0.25581, 0.41488, 0.68144, 1.126, 1.8671", \
            "0.046563, 0.063045, 0.090821, 0.16446, 0.25763, 0.41591, 0.68191, 1.1264, 1.8673", \
            "0.068364, 0.087139, 0.11198, 0.17685, 0.2648, 0.41962, 0.68381, 1.1275, 1.8686", \
            "0.10119, 0.12434, 0.1507, 0.20573, 0.28327, 0.42938, 0.69008, 1.1313, 1.8709");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.232, 0.2678, 0.30761, 0.37348, 0.43844, 0.53794, 0.69875, 0.96378, 1.4042", \
            "0.24542, 0.28118, 0.32096, 0.38683, 0.45179, 0.5513, 0.71211, 0.97714, 1.4175", \
            "0.25905, 0.29482, 0.33461, 0.40042, 0.46538, 0.56489, 0.72571, 0.99074, 1.4311", \
            "0.2846, 0.32035, 0.36011, 0.42589, 0.49087, 0.59038, 0.7512, 1.0162, 1.4566", \
            "0.33427, 0.36992, 0.40962, 0.47538, 0.54055, 0.64012, 0.80096, 1.066, 1.5064", \
            "0.41585, 0.4545, 0.49653, 0.56458, 0.63053, 0.73055, 0.89164, 1.1566, 1.597", \
            "0.52527, 0.56978, 0.61697, 0.68984, 0.75842, 0.8608, 1.0241, 1.2905, 1.7306", \
            "0.66168, 0.71508, 0.77219, 0.85543, 0.92892, 1.0342, 1.198, 1.4648, 1.9076");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.052376, 0.074415, 0.10461, 0.16645, 0.23785, 0.35851, 0.56585, 0.91733, 1.5071", \
            "0.052379, 0.074434, 0.10468, 0.16648, 0.23788, 0.35853, 0.56586, 0.91734, 1.5071", \
            "0.052379, 0.074434, 0.1047, 0.16653, 0.23795, 0.35855, 0.56587, 0.91735, 1.5071", \
            "0.052379, 0.074444, 0.10473, 0.16669, 0.23797, 0.35862, 0.5659, 0.91736, 1.5071", \
            "0.05273, 0.074786, 0.10501, 0.16685, 0.23843, 0.35897, 0.56602, 0.91747, 1.5072", \
            "0.062413, 0.083855, 0.11305, 0.17264, 0.24232, 0.3609, 0.56719, 0.91807, 1.5074", \
            "0.08176, 0.10352, 0.13121, 0.1879, 0.25547, 0.37216, 0.57564, 0.92345, 1.5096", \
            "0.11497, 0.139, 0.1672, 0.21904, 0.28036, 0.38933, 0.58616, 0.93126, 1.5176");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007058, 0.007318, 0.007567, 0.00778, 0.007869, 0.007932, 0.007977, 0.008013, 0.008044", \
            "0.007079, 0.007333, 0.007573, 0.007792, 0.007888, 0.007956, 0.008003, 0.008038, 0.008067", \
            "0.007054, 0.007291, 0.00751, 0.007729, 0.007835, 0.007913, 0.007968, 0.008007, 0.008039", \
            "0.007004, 0.007189, 0.00738, 0.007597, 0.007718, 0.007817, 0.00789, 0.007943, 0.007984", \
            "0.007027, 0.007128, 0.007275, 0.007472, 0.007603, 0.007722, 0.007818, 0.007891, 0.007947", \
            "0.007289, 0.00727, 0.007352, 0.007505, 0.007624, 0.00775, 0.007872, 0.007964, 0.008038", \
            "0.008091, 0.007865, 0.007848, 0.007924, 0.008011, 0.008121, 0.008242, 0.008365, 0.00846", \
            "0.009985, 0.009394, 0.009214, 0.009163, 0.00919, 0.009256, 0.009352, 0.009465, 0.009574");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009596, 0.009591, 0.009765, 0.01001, 0.01014, 0.01024, 0.01031, 0.01035, 0.01039", \
            "0.009524, 0.009518, 0.009692, 0.009938, 0.01007, 0.01017, 0.01023, 0.01028, 0.01032", \
            "0.009481, 0.009474, 0.009646, 0.009889, 0.01002, 0.01012, 0.01019, 0.01023, 0.01027", \
            "0.009432, 0.009422, 0.009584, 0.009819, 0.009952, 0.01005, 0.01013, 0.01018, 0.01022", \
            "0.009412, 0.009368, 0.009496, 0.009714, 0.009853, 0.009968, 0.01005, 0.01011, 0.01016", \
            "0.009569, 0.009403, 0.009458, 0.009627, 0.00976, 0.009888, 0.009995, 0.01007, 0.01013", \
            "0.01012, 0.009727, 0.009656, 0.009729, 0.00983, 0.009951, 0.01007, 0.01018, 0.01025", \
            "0.01167, 0.01091, 0.01063, 0.01054, 0.01057, 0.01064, 0.01075, 0.01086, 0.01096");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.089434, 0.11177, 0.14074, 0.2, 0.26772, 0.37925, 0.56571, 0.87631, 1.3939", \
            "0.10724, 0.12953, 0.15841, 0.21771, 0.28547, 0.39703, 0.58349, 0.89409, 1.4116", \
            "0.12523, 0.14741, 0.17627, 0.23553, 0.30335, 0.41495, 0.60145, 0.91207, 1.4296", \
            "0.16084, 0.18296, 0.21174, 0.27091, 0.33883, 0.4505, 0.63706, 0.94773, 1.4653", \
            "0.21962, 0.24511, 0.27489, 0.33395, 0.40194, 0.51339, 0.69995, 1.0106, 1.5282", \
            "0.30257, 0.33495, 0.36864, 0.42891, 0.49673, 0.60811, 0.79396, 1.1042, 1.6216", \
            "0.41509, 0.45727, 0.49936, 0.56446, 0.63214, 0.74315, 0.92918, 1.239, 1.755", \
            "0.56432, 0.61793, 0.67342, 0.75183, 0.82275, 0.93332, 1.1185, 1.4281, 1.944");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024088, 0.043358, 0.077766, 0.15872, 0.25463, 0.41385, 0.68063, 1.1253, 1.8665", \
            "0.02409, 0.043427, 0.07782, 0.15873, 0.25466, 0.41387, 0.68064, 1.1253, 1.8665", \
            "0.024102, 0.043485, 0.077942, 0.15876, 0.2547, 0.41388, 0.68066, 1.1253, 1.8665", \
            "0.02509, 0.043945, 0.078103, 0.15889, 0.25482, 0.41396, 0.68068, 1.1254, 1.8665", \
            "0.033922, 0.05045, 0.081408, 0.15966, 0.25505, 0.41405, 0.68081, 1.1254, 1.8665", \
            "0.048979, 0.065628, 0.092671, 0.16515, 0.25779, 0.41539, 0.68184, 1.1256, 1.8667", \
            "0.072277, 0.091814, 0.11649, 0.17932, 0.26577, 0.41994, 0.68418, 1.1282, 1.8678", \
            "0.1078, 0.13188, 0.15928, 0.21304, 0.2878, 0.4319, 0.69063, 1.1316, 1.8722");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.20453, 0.24037, 0.2802, 0.34608, 0.41104, 0.51054, 0.67135, 0.93639, 1.3768", \
            "0.2145, 0.25027, 0.29005, 0.35592, 0.42089, 0.52039, 0.68121, 0.94625, 1.3866", \
            "0.22653, 0.26229, 0.30205, 0.36785, 0.43282, 0.53233, 0.69315, 0.95819, 1.3986", \
            "0.25255, 0.28828, 0.32799, 0.39372, 0.4587, 0.55822, 0.71908, 0.98413, 1.4245", \
            "0.30741, 0.34293, 0.38255, 0.44827, 0.51339, 0.61294, 0.7738, 1.0389, 1.4793", \
            "0.39563, 0.43419, 0.47573, 0.54365, 0.60981, 0.70986, 0.87099, 1.1359, 1.5762", \
            "0.51052, 0.55569, 0.60227, 0.67312, 0.74049, 0.84226, 1.0057, 1.2727, 1.713", \
            "0.65402, 0.70772, 0.76438, 0.84481, 0.91541, 1.018, 1.1802, 1.447, 1.8914");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.052376, 0.074417, 0.1046, 0.16645, 0.23785, 0.35851, 0.56585, 0.91733, 1.5071", \
            "0.052376, 0.074433, 0.10464, 0.16649, 0.23789, 0.35853, 0.56586, 0.91734, 1.5071", \
            "0.052379, 0.074429, 0.1047, 0.16653, 0.23794, 0.35856, 0.56587, 0.91735, 1.5071", \
            "0.052374, 0.074454, 0.10476, 0.16672, 0.23797, 0.35859, 0.56589, 0.91736, 1.5071", \
            "0.053152, 0.075065, 0.10524, 0.16703, 0.2385, 0.35902, 0.56604, 0.91748, 1.5072", \
            "0.067454, 0.08689, 0.11488, 0.17429, 0.24381, 0.36213, 0.568, 0.91784, 1.5075", \
            "0.09229, 0.11151, 0.1356, 0.18906, 0.25596, 0.37322, 0.57712, 0.9251, 1.5106", \
            "0.12902, 0.15056, 0.1751, 0.22088, 0.27921, 0.38773, 0.586, 0.93305, 1.5208");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005618, 0.005924, 0.006188, 0.006377, 0.006441, 0.006477, 0.006499, 0.006513, 0.006524", \
            "0.005532, 0.005821, 0.006068, 0.006272, 0.00635, 0.006393, 0.006417, 0.00643, 0.006441", \
            "0.005455, 0.005709, 0.005933, 0.006144, 0.006239, 0.006298, 0.006333, 0.006353, 0.006366", \
            "0.005359, 0.005549, 0.005743, 0.005958, 0.006072, 0.006158, 0.006214, 0.006248, 0.006271", \
            "0.005357, 0.005459, 0.005608, 0.005802, 0.005927, 0.006037, 0.006118, 0.006175, 0.006212", \
            "0.005623, 0.005595, 0.005676, 0.005825, 0.00594, 0.006057, 0.006168, 0.006246, 0.006301", \
            "0.006461, 0.006205, 0.006183, 0.006256, 0.006339, 0.006443, 0.006553, 0.006657, 0.006735", \
            "0.008442, 0.007781, 0.007584, 0.00753, 0.007556, 0.007617, 0.007706, 0.007808, 0.007912");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009367, 0.009364, 0.009541, 0.009786, 0.009915, 0.01001, 0.01008, 0.01012, 0.01016", \
            "0.009252, 0.009246, 0.009421, 0.009665, 0.009794, 0.009891, 0.009959, 0.01001, 0.01004", \
            "0.009194, 0.009187, 0.009355, 0.009593, 0.009723, 0.009823, 0.009893, 0.009943, 0.009981", \
            "0.009149, 0.009136, 0.009285, 0.009507, 0.00964, 0.009747, 0.009827, 0.009883, 0.009926", \
            "0.00921, 0.009142, 0.009243, 0.009438, 0.009575, 0.009698, 0.009794, 0.009866, 0.00992", \
            "0.009619, 0.00938, 0.00939, 0.009521, 0.009642, 0.00977, 0.009888, 0.009975, 0.01004", \
            "0.0106, 0.01007, 0.009939, 0.009964, 0.01004, 0.01015, 0.01027, 0.01038, 0.01047", \
            "0.01262, 0.0117, 0.01133, 0.01119, 0.01119, 0.01125, 0.01134, 0.01145, 0.01156");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00280197;
      rise_capacitance : 0.00278329;
      fall_capacitance : 0.00280197;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001223, -0.001322, -0.001355, -0.001383, -0.001405, -0.001423, -0.001438");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001271, 0.001348, 0.001376, 0.001401, 0.001423, 0.001441, 0.001457");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00282074;
      rise_capacitance : 0.00280418;
      fall_capacitance : 0.00282074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001212, -0.001358, -0.001392, -0.001418, -0.001438, -0.001452, -0.001463");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001438, 0.001448, 0.001456, 0.001466, 0.001475, 0.001485, 0.001495");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00293943;
      rise_capacitance : 0.0029393;
      fall_capacitance : 0.00293943;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003427, -0.0003427, -0.0003426, -0.0003424, -0.0003421, -0.0003415, -0.0003402");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003516, 0.0003517, 0.0003518, 0.0003519, 0.0003523, 0.0003529, 0.0003542");
        }
      }
    }
  }
}
