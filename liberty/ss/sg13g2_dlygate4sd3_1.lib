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
  cell (sg13g2_dlygate4sd3_1) {
    area : 16.3296;
    cell_leakage_power : 1800.96;
    leakage_power () {
      when : "!A&!X";
      value : 1919.25;
    }
    leakage_power () {
      when : "A&X";
      value : 1682.67;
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
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.51846, 0.54197, 0.57717, 0.64229, 0.71244, 0.82538, 1.0125, 1.3233, 1.8409", \
            "0.53624, 0.55975, 0.59495, 0.66004, 0.73018, 0.84312, 1.0302, 1.341, 1.8586", \
            "0.5538, 0.5773, 0.61251, 0.67758, 0.74772, 0.86066, 1.0477, 1.3585, 1.8761", \
            "0.58805, 0.61156, 0.64678, 0.71186, 0.78198, 0.89497, 1.082, 1.3928, 1.9104", \
            "0.65115, 0.67466, 0.70988, 0.77504, 0.84509, 0.95811, 1.1457, 1.4565, 1.9741", \
            "0.75043, 0.77394, 0.80917, 0.87433, 0.94454, 1.0574, 1.2451, 1.5563, 2.0745", \
            "0.89363, 0.91718, 0.95245, 1.0176, 1.0879, 1.2007, 1.3884, 1.6997, 2.2189", \
            "1.0903, 1.114, 1.1493, 1.2146, 1.2848, 1.3979, 1.5854, 1.8966, 2.415");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044068, 0.06266, 0.097497, 0.17554, 0.26857, 0.42518, 0.69024, 1.1341, 1.875", \
            "0.044066, 0.062667, 0.097538, 0.17558, 0.26861, 0.4252, 0.69025, 1.1341, 1.875", \
            "0.044066, 0.062666, 0.097531, 0.17561, 0.26864, 0.42522, 0.69026, 1.1341, 1.875", \
            "0.044069, 0.062671, 0.097537, 0.17563, 0.26864, 0.42523, 0.69032, 1.1341, 1.8751", \
            "0.044071, 0.062674, 0.097539, 0.17559, 0.26864, 0.42527, 0.69045, 1.1341, 1.8751", \
            "0.044087, 0.06269, 0.097542, 0.17561, 0.26868, 0.42525, 0.69036, 1.1345, 1.8751", \
            "0.044251, 0.062844, 0.097699, 0.17572, 0.26875, 0.42536, 0.6905, 1.1345, 1.8755", \
            "0.04458, 0.063165, 0.098002, 0.17597, 0.26895, 0.42549, 0.69048, 1.1343, 1.8755");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.54823, 0.57296, 0.60898, 0.67158, 0.73514, 0.83378, 0.99401, 1.2585, 1.6985", \
            "0.56546, 0.5902, 0.6262, 0.68878, 0.75234, 0.85097, 1.0112, 1.2757, 1.7157", \
            "0.58301, 0.60774, 0.64375, 0.70631, 0.76987, 0.8685, 1.0287, 1.2932, 1.7332", \
            "0.61811, 0.64285, 0.67886, 0.74144, 0.80498, 0.90363, 1.0639, 1.3284, 1.7684", \
            "0.68779, 0.71253, 0.74855, 0.81118, 0.87467, 0.97337, 1.134, 1.3984, 1.8384", \
            "0.81332, 0.83807, 0.87409, 0.93673, 1.0003, 1.0989, 1.2597, 1.5247, 1.9651", \
            "1.0014, 1.0262, 1.0622, 1.1249, 1.1886, 1.2871, 1.448, 1.7133, 2.1554", \
            "1.2637, 1.2886, 1.3247, 1.3875, 1.4512, 1.5501, 1.7107, 1.9759, 2.4183");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048377, 0.065681, 0.095739, 0.15845, 0.23086, 0.35248, 0.5603, 0.91176, 1.5014", \
            "0.048378, 0.065688, 0.095765, 0.15847, 0.23088, 0.3525, 0.56031, 0.91177, 1.5014", \
            "0.048378, 0.065687, 0.09576, 0.15852, 0.23091, 0.35254, 0.56034, 0.91178, 1.5014", \
            "0.048375, 0.065692, 0.095772, 0.15849, 0.23095, 0.3526, 0.56034, 0.91181, 1.5014", \
            "0.048378, 0.065694, 0.095772, 0.15853, 0.23093, 0.35263, 0.56048, 0.91191, 1.5014", \
            "0.048399, 0.065702, 0.095786, 0.15851, 0.23097, 0.35257, 0.56051, 0.91207, 1.5017", \
            "0.048576, 0.065882, 0.095948, 0.15866, 0.23111, 0.35271, 0.56064, 0.9122, 1.5019", \
            "0.049036, 0.066333, 0.096402, 0.15907, 0.23142, 0.35292, 0.56059, 0.91214, 1.5021");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01501, 0.01508, 0.01519, 0.01533, 0.01541, 0.01548, 0.01552, 0.01554, 0.01555", \
            "0.01495, 0.01502, 0.01513, 0.01526, 0.01535, 0.01542, 0.01546, 0.01548, 0.01548", \
            "0.01489, 0.01496, 0.01506, 0.0152, 0.01529, 0.01535, 0.0154, 0.01541, 0.01542", \
            "0.01478, 0.01485, 0.01496, 0.01509, 0.01518, 0.01525, 0.01529, 0.01531, 0.01532", \
            "0.01465, 0.01472, 0.01483, 0.01496, 0.01505, 0.01512, 0.01517, 0.01518, 0.01519", \
            "0.01459, 0.01467, 0.01477, 0.01491, 0.01499, 0.01506, 0.01511, 0.01515, 0.01517", \
            "0.01474, 0.01481, 0.01491, 0.01505, 0.01513, 0.0152, 0.01524, 0.01527, 0.01532", \
            "0.01533, 0.0154, 0.0155, 0.01563, 0.01571, 0.01578, 0.01582, 0.01586, 0.01589");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01661, 0.01669, 0.01681, 0.01698, 0.01706, 0.01711, 0.01714, 0.01715, 0.01716", \
            "0.01655, 0.01662, 0.01675, 0.01691, 0.01699, 0.01704, 0.01707, 0.01709, 0.0171", \
            "0.01649, 0.01657, 0.01669, 0.01686, 0.01694, 0.01699, 0.01702, 0.01703, 0.01704", \
            "0.01641, 0.01648, 0.01661, 0.01677, 0.01685, 0.01691, 0.01694, 0.01695, 0.01696", \
            "0.01628, 0.01635, 0.01648, 0.01664, 0.01672, 0.01678, 0.01681, 0.01683, 0.01684", \
            "0.01619, 0.01626, 0.01639, 0.01655, 0.01663, 0.01668, 0.01671, 0.01673, 0.01674", \
            "0.01631, 0.01638, 0.01651, 0.01666, 0.01674, 0.0168, 0.01683, 0.01686, 0.01691", \
            "0.0169, 0.01696, 0.01708, 0.01723, 0.01731, 0.01737, 0.01741, 0.01744, 0.01748");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00163085;
      rise_capacitance : 0.00163078;
      fall_capacitance : 0.00163085;
    }
  }
}
