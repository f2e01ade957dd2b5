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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.3768;
    leakage_power () {
      when : "!A&Y";
      value : 40.6588;
    }
    leakage_power () {
      when : "A&!Y";
      value : 54.0947;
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
          values ("0.019407, 0.0283, 0.045376, 0.082648, 0.12573, 0.19683, 0.31579, 0.51397, 0.84425", \
            "0.031839, 0.044393, 0.061777, 0.099147, 0.14235, 0.21357, 0.33261, 0.53086, 0.86117", \
            "0.039317, 0.056389, 0.078482, 0.11593, 0.15913, 0.23038, 0.34947, 0.54776, 0.8781", \
            "0.049288, 0.073215, 0.10454, 0.14953, 0.1927, 0.26394, 0.38302, 0.58136, 0.91174", \
            "0.061857, 0.095356, 0.14059, 0.20624, 0.25977, 0.33175, 0.45068, 0.64899, 0.97936", \
            "0.076545, 0.12284, 0.18719, 0.2836, 0.36293, 0.46124, 0.58708, 0.78506, 1.1153", \
            "0.091667, 0.15482, 0.24446, 0.38288, 0.49997, 0.64666, 0.83009, 1.0576, 1.3878", \
            "0.1032, 0.18819, 0.31107, 0.50494, 0.67299, 0.88857, 1.1626, 1.5032, 1.9243");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010977, 0.022721, 0.046688, 0.10023, 0.16257, 0.26568, 0.43832, 0.72605, 1.2056", \
            "0.020356, 0.028282, 0.047948, 0.10026, 0.1626, 0.26569, 0.43832, 0.72605, 1.2056", \
            "0.028045, 0.038419, 0.054589, 0.10123, 0.16262, 0.26569, 0.43833, 0.72606, 1.2056", \
            "0.040266, 0.054917, 0.074162, 0.11198, 0.16609, 0.26581, 0.4384, 0.7261, 1.2056", \
            "0.059397, 0.080852, 0.1086, 0.14915, 0.19183, 0.27719, 0.43901, 0.72624, 1.2057", \
            "0.089789, 0.12069, 0.16199, 0.22116, 0.26986, 0.33777, 0.47227, 0.73215, 1.206", \
            "0.13961, 0.18314, 0.24308, 0.33178, 0.40391, 0.49334, 0.60968, 0.81903, 1.2328", \
            "0.22539, 0.28483, 0.3697, 0.4992, 0.60762, 0.74217, 0.90923, 1.1201, 1.446");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018056, 0.025236, 0.038842, 0.068483, 0.10276, 0.15935, 0.25402, 0.41178, 0.67466", \
            "0.030655, 0.04162, 0.056132, 0.085912, 0.12029, 0.17696, 0.27169, 0.42948, 0.6924", \
            "0.038746, 0.053796, 0.073101, 0.10355, 0.13793, 0.19463, 0.2894, 0.44721, 0.71015", \
            "0.050111, 0.071513, 0.099191, 0.13858, 0.17321, 0.22986, 0.32461, 0.48244, 0.74539", \
            "0.065523, 0.096135, 0.13671, 0.19478, 0.24164, 0.30106, 0.39559, 0.55337, 0.81627", \
            "0.085768, 0.12902, 0.18795, 0.27447, 0.34476, 0.4312, 0.53886, 0.69608, 0.95871", \
            "0.11172, 0.17184, 0.2557, 0.38246, 0.48785, 0.61841, 0.78028, 0.97925, 1.2446", \
            "0.14456, 0.22667, 0.34374, 0.52504, 0.67944, 0.87468, 1.1196, 1.4212, 1.7907");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0082174, 0.016789, 0.034581, 0.074344, 0.12065, 0.19722, 0.32544, 0.53914, 0.8953", \
            "0.016616, 0.022708, 0.036389, 0.07438, 0.12068, 0.19723, 0.32545, 0.53915, 0.89531", \
            "0.023738, 0.03189, 0.043424, 0.076225, 0.12072, 0.19725, 0.32548, 0.53916, 0.89532", \
            "0.035426, 0.047198, 0.062175, 0.08819, 0.1261, 0.19766, 0.32553, 0.53919, 0.89535", \
            "0.054208, 0.071967, 0.094123, 0.12555, 0.15437, 0.2128, 0.32873, 0.53943, 0.89539", \
            "0.084485, 0.1111, 0.14502, 0.19206, 0.22985, 0.27835, 0.36785, 0.55196, 0.89598", \
            "0.13446, 0.17344, 0.22467, 0.2972, 0.35459, 0.42457, 0.513, 0.65036, 0.93817", \
            "0.22053, 0.27574, 0.35118, 0.46127, 0.55019, 0.65799, 0.78947, 0.95209, 1.1723");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004279, 0.004467, 0.004626, 0.004734, 0.004776, 0.004803, 0.00482, 0.004831, 0.004837", \
            "0.004207, 0.00429, 0.004423, 0.004582, 0.004664, 0.004727, 0.004771, 0.0048, 0.004818", \
            "0.004265, 0.004288, 0.004364, 0.004499, 0.004591, 0.00467, 0.004731, 0.004773, 0.004801", \
            "0.004462, 0.004406, 0.004393, 0.00445, 0.00452, 0.004601, 0.004674, 0.004733, 0.004774", \
            "0.00497, 0.004799, 0.004657, 0.004565, 0.004554, 0.004582, 0.004636, 0.004693, 0.004742", \
            "0.00615, 0.005807, 0.005461, 0.005121, 0.004948, 0.004823, 0.004758, 0.004745, 0.004758", \
            "0.008729, 0.008146, 0.007474, 0.006717, 0.006253, 0.005825, 0.005463, 0.005198, 0.005033", \
            "0.01415, 0.01327, 0.01214, 0.01069, 0.009716, 0.008732, 0.00778, 0.006931, 0.006243");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.001246, -0.001029, -0.0008716, -0.0007749, -0.0007403, -0.0007181, -0.0007041, -0.0006955, -0.0006901", \
            "-0.001381, -0.001257, -0.001085, -0.0009151, -0.0008373, -0.0007819, -0.0007445, -0.0007205, -0.0007055", \
            "-0.001346, -0.001292, -0.001171, -0.001002, -0.000907, -0.0008322, -0.0007783, -0.0007422, -0.000719", \
            "-0.001171, -0.001206, -0.001182, -0.001077, -0.0009859, -0.0008984, -0.0008274, -0.0007758, -0.0007408", \
            "-0.0006844, -0.0008439, -0.000963, -0.001011, -0.0009872, -0.0009326, -0.0008662, -0.0008092, -0.0007652", \
            "0.0004779, 0.0001337, -0.0002056, -0.0005169, -0.000659, -0.0007441, -0.0007737, -0.0007655, -0.000746", \
            "0.003041, 0.002446, 0.00176, 0.001004, 0.0005581, 0.0001641, -0.0001494, -0.000365, -0.0004948", \
            "0.008449, 0.007549, 0.006379, 0.004892, 0.003905, 0.002931, 0.002017, 0.001231, 0.0006152");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374912;
      rise_capacitance : 0.00374888;
      fall_capacitance : 0.00374912;
    }
  }
}
