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
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 94.4662;
    leakage_power () {
      when : "!A&Y";
      value : 80.7445;
    }
    leakage_power () {
      when : "A&!Y";
      value : 108.188;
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
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016277, 0.026649, 0.043686, 0.080922, 0.12399, 0.19508, 0.31403, 0.51221, 0.84248", \
            "0.025891, 0.042488, 0.060138, 0.097479, 0.14066, 0.21185, 0.33087, 0.5291, 0.85941", \
            "0.031454, 0.053954, 0.076734, 0.11429, 0.15745, 0.22868, 0.34775, 0.54602, 0.87635", \
            "0.038708, 0.069961, 0.10225, 0.14792, 0.1911, 0.26228, 0.38134, 0.57964, 0.91", \
            "0.047593, 0.090947, 0.13748, 0.20407, 0.25796, 0.33018, 0.44905, 0.64729, 0.97764", \
            "0.057378, 0.1169, 0.18294, 0.28061, 0.36054, 0.45928, 0.58542, 0.78344, 1.1136", \
            "0.066108, 0.14687, 0.23871, 0.3788, 0.4967, 0.64399, 0.82783, 1.0559, 1.3863", \
            "0.069675, 0.17761, 0.30334, 0.49939, 0.66852, 0.88493, 1.1595, 1.501, 1.9224");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008214, 0.021109, 0.04507, 0.098613, 0.16095, 0.26405, 0.43669, 0.72442, 1.204", \
            "0.017185, 0.027341, 0.046724, 0.09866, 0.16096, 0.26407, 0.4367, 0.72443, 1.204", \
            "0.023697, 0.037406, 0.053685, 0.09989, 0.16104, 0.2641, 0.43671, 0.72443, 1.204", \
            "0.033979, 0.053417, 0.07331, 0.11116, 0.16479, 0.26411, 0.43673, 0.72446, 1.204", \
            "0.050365, 0.078533, 0.10725, 0.14857, 0.19149, 0.27571, 0.43737, 0.72458, 1.2041", \
            "0.077051, 0.11721, 0.15979, 0.22001, 0.26915, 0.33714, 0.47246, 0.731, 1.2044", \
            "0.12216, 0.17811, 0.23972, 0.32985, 0.40263, 0.49275, 0.61047, 0.81984, 1.2337", \
            "0.20266, 0.27779, 0.36484, 0.49608, 0.60541, 0.74078, 0.90899, 1.1219, 1.4463");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015382, 0.023834, 0.037419, 0.067039, 0.10131, 0.15789, 0.25256, 0.41031, 0.6732", \
            "0.025381, 0.039915, 0.054757, 0.084503, 0.11887, 0.17552, 0.27024, 0.42803, 0.69094", \
            "0.031685, 0.051586, 0.071529, 0.10216, 0.13653, 0.19321, 0.28796, 0.44576, 0.70869", \
            "0.040427, 0.068547, 0.097129, 0.13701, 0.17184, 0.22846, 0.32319, 0.48101, 0.74394", \
            "0.052169, 0.092057, 0.13386, 0.19275, 0.23991, 0.29966, 0.39422, 0.55196, 0.81483", \
            "0.06747, 0.12341, 0.184, 0.27178, 0.34253, 0.42923, 0.53729, 0.69477, 0.9573", \
            "0.086949, 0.1642, 0.25026, 0.37867, 0.48478, 0.61587, 0.77804, 0.97713, 1.2432", \
            "0.11166, 0.21635, 0.3363, 0.51982, 0.67524, 0.87129, 1.1169, 1.4188, 1.7881");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0063224, 0.015577, 0.033368, 0.07313, 0.11943, 0.196, 0.32422, 0.53792, 0.89409", \
            "0.014172, 0.022197, 0.035571, 0.073195, 0.11945, 0.19602, 0.32423, 0.53792, 0.89409", \
            "0.020309, 0.031216, 0.042966, 0.075224, 0.11954, 0.19605, 0.32426, 0.53795, 0.8941", \
            "0.030307, 0.046099, 0.061668, 0.087629, 0.12527, 0.19652, 0.32426, 0.53795, 0.89414", \
            "0.04654, 0.070185, 0.093183, 0.12542, 0.15455, 0.21299, 0.32758, 0.5382, 0.89413", \
            "0.073202, 0.10827, 0.14339, 0.19136, 0.22956, 0.27864, 0.36811, 0.55068, 0.89478", \
            "0.11839, 0.16917, 0.22199, 0.29573, 0.35382, 0.42434, 0.51432, 0.65067, 0.93706", \
            "0.1989, 0.26952, 0.34708, 0.45876, 0.54849, 0.6572, 0.78968, 0.95412, 1.1746");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007303, 0.007752, 0.008051, 0.008251, 0.008325, 0.008374, 0.008404, 0.008424, 0.008436", \
            "0.007297, 0.007458, 0.007696, 0.00798, 0.008128, 0.00824, 0.008318, 0.008369, 0.008402", \
            "0.007472, 0.007478, 0.007603, 0.00784, 0.008, 0.008141, 0.008247, 0.008323, 0.008373", \
            "0.00794, 0.00774, 0.007689, 0.007773, 0.007889, 0.008025, 0.008152, 0.008254, 0.008326", \
            "0.009062, 0.008559, 0.008244, 0.008032, 0.007993, 0.008026, 0.008103, 0.008195, 0.008277", \
            "0.01157, 0.01062, 0.009881, 0.009171, 0.008806, 0.008542, 0.008395, 0.008332, 0.008332", \
            "0.0169, 0.01536, 0.01395, 0.01239, 0.01144, 0.01057, 0.009834, 0.009297, 0.008933", \
            "0.02794, 0.02568, 0.02333, 0.02037, 0.0184, 0.01641, 0.01449, 0.01279, 0.01141");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.002871, -0.002325, -0.002021, -0.001841, -0.001777, -0.001737, -0.001712, -0.001696, -0.001686", \
            "-0.002978, -0.002719, -0.002402, -0.002093, -0.001951, -0.001851, -0.001784, -0.001741, -0.001713", \
            "-0.002837, -0.002759, -0.002547, -0.002245, -0.002074, -0.00194, -0.001843, -0.001779, -0.001737", \
            "-0.002402, -0.002555, -0.002538, -0.00236, -0.002204, -0.002052, -0.001927, -0.001836, -0.001774", \
            "-0.001311, -0.001793, -0.002066, -0.002194, -0.002169, -0.002084, -0.001982, -0.001886, -0.001812", \
            "0.00117, 0.0002107, -0.0005161, -0.001175, -0.001479, -0.001669, -0.001747, -0.001768, -0.001754", \
            "0.006484, 0.004901, 0.003461, 0.001901, 0.0009865, 0.0001789, -0.0004655, -0.0009095, -0.001206", \
            "0.01751, 0.01519, 0.01276, 0.00972, 0.007716, 0.005744, 0.003898, 0.002312, 0.001076");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671968;
      rise_capacitance : 0.00671929;
      fall_capacitance : 0.00671968;
    }
  }
}
