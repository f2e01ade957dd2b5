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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 301.86;
    leakage_power () {
      when : "!A&Y";
      value : 132.956;
    }
    leakage_power () {
      when : "A&!Y";
      value : 470.763;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02655, 0.04053, 0.067102, 0.12531, 0.19273, 0.30409, 0.49045, 0.801, 1.3185", \
            "0.042948, 0.057464, 0.084118, 0.14261, 0.21021, 0.32169, 0.50815, 0.81875, 1.3363", \
            "0.054536, 0.074371, 0.10161, 0.16011, 0.22777, 0.33934, 0.52586, 0.83651, 1.3541", \
            "0.070731, 0.099524, 0.13609, 0.1952, 0.26286, 0.3745, 0.56109, 0.87181, 1.3895", \
            "0.091801, 0.13442, 0.18905, 0.2659, 0.33386, 0.44546, 0.63199, 0.94272, 1.4604", \
            "0.11733, 0.17937, 0.26145, 0.37795, 0.47117, 0.58837, 0.77485, 1.0854, 1.6029", \
            "0.14598, 0.23372, 0.35406, 0.53039, 0.67278, 0.84659, 1.0609, 1.3716, 1.8887", \
            "0.17406, 0.2952, 0.46616, 0.7261, 0.94191, 1.2082, 1.5361, 1.936, 2.4617");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016829, 0.035361, 0.072412, 0.15518, 0.25153, 0.41089, 0.67771, 1.1224, 1.8636", \
            "0.022689, 0.036863, 0.072441, 0.15519, 0.25156, 0.41091, 0.67773, 1.1224, 1.8636", \
            "0.032564, 0.044373, 0.074447, 0.1552, 0.25156, 0.41092, 0.67774, 1.1225, 1.8636", \
            "0.048226, 0.064192, 0.088011, 0.15769, 0.25164, 0.41093, 0.6778, 1.1225, 1.8636", \
            "0.073447, 0.097234, 0.12758, 0.18199, 0.26135, 0.4114, 0.67794, 1.1225, 1.8637", \
            "0.11261, 0.14946, 0.19535, 0.2602, 0.32049, 0.44249, 0.68293, 1.1228, 1.8639", \
            "0.17438, 0.22975, 0.30134, 0.39985, 0.47848, 0.57926, 0.76758, 1.1477, 1.8643", \
            "0.27636, 0.35586, 0.4639, 0.61818, 0.73932, 0.88586, 1.0702, 1.3584, 1.9549");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024827, 0.036781, 0.059352, 0.10878, 0.16606, 0.26067, 0.41902, 0.68288, 1.1226", \
            "0.041151, 0.054168, 0.076912, 0.12662, 0.18404, 0.27876, 0.43718, 0.70109, 1.1409", \
            "0.052938, 0.07096, 0.094883, 0.14462, 0.2021, 0.29689, 0.45536, 0.7193, 1.1591", \
            "0.070057, 0.096243, 0.12953, 0.18072, 0.23818, 0.33299, 0.49151, 0.7555, 1.1953", \
            "0.093661, 0.13262, 0.18245, 0.25239, 0.31121, 0.4059, 0.56422, 0.82823, 1.2681", \
            "0.12472, 0.18216, 0.25745, 0.36382, 0.44875, 0.55306, 0.71105, 0.97455, 1.4141", \
            "0.16447, 0.24702, 0.35876, 0.52071, 0.65086, 0.80936, 1.0044, 1.2687, 1.7074", \
            "0.2145, 0.33017, 0.49133, 0.73287, 0.93144, 1.1753, 1.4746, 1.8388, 2.297");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013238, 0.027993, 0.057526, 0.1235, 0.2003, 0.32731, 0.53998, 0.89444, 1.4852", \
            "0.019221, 0.02982, 0.057564, 0.12351, 0.20031, 0.32732, 0.53999, 0.89445, 1.4852", \
            "0.028023, 0.03753, 0.060215, 0.12354, 0.20033, 0.32735, 0.54001, 0.89446, 1.4852", \
            "0.0428, 0.056168, 0.074505, 0.12713, 0.20033, 0.32742, 0.54002, 0.8945, 1.4852", \
            "0.067186, 0.087468, 0.11265, 0.15342, 0.2129, 0.32867, 0.54022, 0.8946, 1.4853", \
            "0.106, 0.13814, 0.17697, 0.23047, 0.27589, 0.36517, 0.54919, 0.89492, 1.4854", \
            "0.16786, 0.21789, 0.27991, 0.3629, 0.42786, 0.5089, 0.64331, 0.93058, 1.4868", \
            "0.26991, 0.34452, 0.44151, 0.57457, 0.67669, 0.79851, 0.94919, 1.1581, 1.6008");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003439, 0.003587, 0.003683, 0.003739, 0.003759, 0.003771, 0.003779, 0.003784, 0.003788", \
            "0.003313, 0.003422, 0.003546, 0.003654, 0.003701, 0.003734, 0.003756, 0.003769, 0.003779", \
            "0.003298, 0.003368, 0.003473, 0.003593, 0.003655, 0.003702, 0.003734, 0.003756, 0.00377", \
            "0.003334, 0.003356, 0.003416, 0.003519, 0.003589, 0.003651, 0.003699, 0.003733, 0.003755", \
            "0.003486, 0.003444, 0.003435, 0.003476, 0.003528, 0.003589, 0.003649, 0.003697, 0.003731", \
            "0.00389, 0.003756, 0.003645, 0.003571, 0.003558, 0.003575, 0.003614, 0.00366, 0.003702", \
            "0.004847, 0.004564, 0.004286, 0.004016, 0.003878, 0.003775, 0.003717, 0.0037, 0.003712", \
            "0.006967, 0.006465, 0.005907, 0.005295, 0.004925, 0.004584, 0.004293, 0.004075, 0.003936");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0007811, -0.0006246, -0.0005321, -0.0004815, -0.000464, -0.0004527, -0.0004452, -0.0004399, -0.0004353", \
            "-0.0009452, -0.0008084, -0.0006686, -0.0005598, -0.0005156, -0.0004856, -0.0004656, -0.0004524, -0.0004429", \
            "-0.0009749, -0.0008802, -0.0007501, -0.0006196, -0.0005585, -0.0005145, -0.0004841, -0.000464, -0.0004501", \
            "-0.0009456, -0.0009092, -0.0008246, -0.0006981, -0.0006226, -0.000561, -0.0005157, -0.0004844, -0.0004629", \
            "-0.0007905, -0.0008251, -0.00082, -0.0007539, -0.0006883, -0.0006201, -0.00056, -0.0005151, -0.000483", \
            "-0.0003691, -0.0004981, -0.0006055, -0.000668, -0.0006669, -0.0006367, -0.0005901, -0.0005427, -0.0005039", \
            "0.000616, 0.0003507, 7.554e-5, -0.0001972, -0.0003349, -0.0004311, -0.00048, -0.0004904, -0.0004797", \
            "0.002771, 0.002318, 0.001785, 0.001171, 0.0007886, 0.0004351, 0.000137, -8.262e-5, -0.0002242");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355726;
      rise_capacitance : 0.00355702;
      fall_capacitance : 0.00355726;
    }
  }
}
