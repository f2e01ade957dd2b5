/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a21oi_2) {
    area : 14.5152;
    cell_leakage_power : 229.706;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 424.336;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!Y";
      value : 325.516;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 298.49;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 191.813;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 294.834;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 191.812;
    }
    leakage_power () {
      when : "A1&A2&!B1&!Y";
      value : 90.4805;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 20.3677;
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
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0262, 0.039864, 0.062146, 0.11085, 0.16717, 0.26014, 0.41567, 0.67482, 1.1067", \
            "0.035964, 0.051241, 0.073557, 0.12253, 0.17905, 0.27218, 0.42784, 0.68706, 1.119", \
            "0.04112, 0.059482, 0.084188, 0.13317, 0.18977, 0.28301, 0.43876, 0.69806, 1.13", \
            "0.046827, 0.070584, 0.10082, 0.15427, 0.21094, 0.30426, 0.46011, 0.71951, 1.1515", \
            "0.052274, 0.084494, 0.12384, 0.18984, 0.25321, 0.34734, 0.50319, 0.76262, 1.1947", \
            "0.05856, 0.10161, 0.15402, 0.23956, 0.31847, 0.42903, 0.59046, 0.84976, 1.2816", \
            "0.063898, 0.12151, 0.19175, 0.30537, 0.40797, 0.54785, 0.74416, 1.0246, 1.4571", \
            "0.059732, 0.1372, 0.23258, 0.38646, 0.52393, 0.70807, 0.95988, 1.3077, 1.7996");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013221, 0.031062, 0.06171, 0.13009, 0.20968, 0.3413, 0.56168, 0.92898, 1.5411", \
            "0.017881, 0.03316, 0.062008, 0.13012, 0.20969, 0.34132, 0.5617, 0.92899, 1.5412", \
            "0.02306, 0.039241, 0.065537, 0.13051, 0.20972, 0.34133, 0.56171, 0.92901, 1.5412", \
            "0.033227, 0.050784, 0.077827, 0.13703, 0.21168, 0.34136, 0.56177, 0.92902, 1.5412", \
            "0.052656, 0.072226, 0.10182, 0.16075, 0.2283, 0.34906, 0.56248, 0.92916, 1.5412", \
            "0.084266, 0.10856, 0.14333, 0.20959, 0.27917, 0.38892, 0.5851, 0.93392, 1.5414", \
            "0.13199, 0.1647, 0.21029, 0.2906, 0.37058, 0.49039, 0.67481, 0.99124, 1.5616", \
            "0.21095, 0.25465, 0.31647, 0.42212, 0.52105, 0.66204, 0.87175, 1.1896, 1.7052");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023368, 0.034384, 0.051928, 0.089881, 0.13359, 0.2056, 0.32595, 0.52639, 0.86033", \
            "0.035972, 0.048471, 0.06598, 0.10403, 0.1478, 0.21987, 0.34027, 0.54073, 0.87468", \
            "0.044691, 0.060496, 0.0806, 0.11852, 0.16226, 0.23432, 0.35472, 0.55519, 0.88915", \
            "0.057277, 0.077883, 0.10439, 0.1478, 0.19142, 0.26331, 0.38362, 0.58403, 0.91797", \
            "0.075226, 0.10237, 0.13784, 0.1968, 0.24952, 0.32236, 0.44224, 0.64231, 0.97604", \
            "0.10061, 0.13663, 0.18405, 0.26404, 0.33669, 0.43267, 0.56116, 0.76038, 1.0932", \
            "0.13676, 0.18474, 0.24821, 0.35577, 0.45443, 0.58706, 0.76436, 0.99763, 1.3302", \
            "0.18971, 0.25359, 0.33856, 0.48301, 0.61575, 0.7956, 1.0394, 1.3637, 1.7889");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01559, 0.029184, 0.052064, 0.10301, 0.16226, 0.26017, 0.42406, 0.69712, 1.1522", \
            "0.022192, 0.032752, 0.053011, 0.10308, 0.16229, 0.2602, 0.42408, 0.69713, 1.1522", \
            "0.02879, 0.041122, 0.058658, 0.10411, 0.16231, 0.26023, 0.4241, 0.69715, 1.1522", \
            "0.039788, 0.05553, 0.075434, 0.11446, 0.16638, 0.26026, 0.42412, 0.69716, 1.1522", \
            "0.057584, 0.07875, 0.10487, 0.14798, 0.19212, 0.27404, 0.42597, 0.69727, 1.1523", \
            "0.086184, 0.11553, 0.15104, 0.20872, 0.2611, 0.33296, 0.4638, 0.70689, 1.1525", \
            "0.13282, 0.1744, 0.22374, 0.3023, 0.37263, 0.46705, 0.59633, 0.8009, 1.1893", \
            "0.21153, 0.27105, 0.34091, 0.44986, 0.54558, 0.67328, 0.8454, 1.0772, 1.4105");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01068, 0.01117, 0.01151, 0.01174, 0.01183, 0.01189, 0.01192, 0.01195, 0.01196", \
            "0.01036, 0.01066, 0.011, 0.01138, 0.01158, 0.01172, 0.01183, 0.01189, 0.01194", \
            "0.01038, 0.01055, 0.0108, 0.01116, 0.01139, 0.01158, 0.01173, 0.01183, 0.0119", \
            "0.01087, 0.01079, 0.01083, 0.01103, 0.01122, 0.01142, 0.0116, 0.01174, 0.01184", \
            "0.01289, 0.01229, 0.01188, 0.0116, 0.01155, 0.01158, 0.01165, 0.01175, 0.01183", \
            "0.01856, 0.01718, 0.01587, 0.01449, 0.01375, 0.01315, 0.01272, 0.01243, 0.01225", \
            "0.03107, 0.02895, 0.02651, 0.02328, 0.02115, 0.01909, 0.01724, 0.01571, 0.01452", \
            "0.05682, 0.05393, 0.05033, 0.04486, 0.04061, 0.03597, 0.03124, 0.02679, 0.02287");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003835, 0.004063, 0.004215, 0.004329, 0.00438, 0.004421, 0.004455, 0.004485, 0.004512", \
            "0.003568, 0.003705, 0.003886, 0.004086, 0.004191, 0.004274, 0.004339, 0.004389, 0.004429", \
            "0.003848, 0.003816, 0.003886, 0.004036, 0.004137, 0.004227, 0.004301, 0.004359, 0.004405", \
            "0.00483, 0.004528, 0.004327, 0.004242, 0.004251, 0.004284, 0.004328, 0.00437, 0.004407", \
            "0.007384, 0.006693, 0.00602, 0.005351, 0.005042, 0.004826, 0.004678, 0.00459, 0.004543", \
            "0.01324, 0.01206, 0.01069, 0.008951, 0.007886, 0.006955, 0.006216, 0.005638, 0.005233", \
            "0.02572, 0.02401, 0.0218, 0.01848, 0.01605, 0.01359, 0.01131, 0.009418, 0.007899", \
            "0.05148, 0.04922, 0.0461, 0.04091, 0.03655, 0.03147, 0.02612, 0.02106, 0.01668");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.031478, 0.04488, 0.066978, 0.11558, 0.17188, 0.26483, 0.42037, 0.67952, 1.1114", \
            "0.04261, 0.056707, 0.078851, 0.1276, 0.18399, 0.27701, 0.43259, 0.69177, 1.1236", \
            "0.049474, 0.066128, 0.089738, 0.1385, 0.19492, 0.288, 0.44362, 0.70283, 1.1347", \
            "0.058154, 0.079167, 0.10771, 0.15985, 0.21638, 0.30951, 0.46516, 0.7244, 1.1563", \
            "0.068437, 0.096322, 0.13296, 0.19681, 0.25916, 0.35292, 0.50849, 0.76774, 1.1996", \
            "0.082286, 0.11899, 0.1671, 0.24908, 0.32627, 0.43553, 0.59613, 0.85507, 1.2868", \
            "0.10025, 0.1489, 0.21252, 0.32003, 0.41953, 0.55701, 0.75147, 1.0306, 1.4627", \
            "0.11844, 0.18361, 0.26903, 0.41269, 0.54436, 0.72355, 0.97136, 1.3165, 1.8064");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018459, 0.036513, 0.067279, 0.13579, 0.21547, 0.34717, 0.56764, 0.93503, 1.5473", \
            "0.021677, 0.037962, 0.067411, 0.13581, 0.21549, 0.34719, 0.56766, 0.93505, 1.5473", \
            "0.027047, 0.043148, 0.070587, 0.13608, 0.21554, 0.34721, 0.56767, 0.93507, 1.5473", \
            "0.0372, 0.054829, 0.081797, 0.14189, 0.21737, 0.34727, 0.56769, 0.93508, 1.5473", \
            "0.055948, 0.076107, 0.10583, 0.16485, 0.23331, 0.35465, 0.56834, 0.93517, 1.5474", \
            "0.085722, 0.11134, 0.14682, 0.21354, 0.28344, 0.39358, 0.59044, 0.93969, 1.5476", \
            "0.13028, 0.16508, 0.21167, 0.29328, 0.37404, 0.49389, 0.67906, 0.99688, 1.5673", \
            "0.20225, 0.25008, 0.31338, 0.4205, 0.52087, 0.66319, 0.87419, 1.1935, 1.7102");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026669, 0.037571, 0.055026, 0.092917, 0.1366, 0.20859, 0.32894, 0.52936, 0.8633", \
            "0.038021, 0.04995, 0.067558, 0.10562, 0.14938, 0.22143, 0.34182, 0.54228, 0.87623", \
            "0.046163, 0.060301, 0.079822, 0.11806, 0.16188, 0.23399, 0.35441, 0.55489, 0.88886", \
            "0.057746, 0.075946, 0.099991, 0.14267, 0.18675, 0.25894, 0.37941, 0.57992, 0.91392", \
            "0.073586, 0.09816, 0.13, 0.18387, 0.23502, 0.30924, 0.42978, 0.63032, 0.96429", \
            "0.096049, 0.12908, 0.17222, 0.24419, 0.31004, 0.40088, 0.53076, 0.73159, 1.0655", \
            "0.12771, 0.17223, 0.23075, 0.32866, 0.41737, 0.53688, 0.70087, 0.93015, 1.2685", \
            "0.17124, 0.2314, 0.31109, 0.44496, 0.56635, 0.7288, 0.94759, 1.2432, 1.6501");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015654, 0.029176, 0.052057, 0.10301, 0.16226, 0.26017, 0.42406, 0.69712, 1.1522", \
            "0.019281, 0.03119, 0.052665, 0.10306, 0.1623, 0.2602, 0.42407, 0.69714, 1.1522", \
            "0.024402, 0.036614, 0.056345, 0.10395, 0.1623, 0.26023, 0.4241, 0.69715, 1.1522", \
            "0.034441, 0.047971, 0.068155, 0.11101, 0.1657, 0.26041, 0.42411, 0.69717, 1.1522", \
            "0.052568, 0.068894, 0.091691, 0.13535, 0.18402, 0.2706, 0.42632, 0.6974, 1.1523", \
            "0.081642, 0.1039, 0.13265, 0.18361, 0.23529, 0.315, 0.45487, 0.70679, 1.1528", \
            "0.12666, 0.15883, 0.19896, 0.26464, 0.32647, 0.41623, 0.55254, 0.77686, 1.1855", \
            "0.19984, 0.24658, 0.30444, 0.39629, 0.47765, 0.58842, 0.74671, 0.98236, 1.3485");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01596, 0.01612, 0.01623, 0.01633, 0.01638, 0.01643, 0.01647, 0.01651, 0.01654", \
            "0.01578, 0.01592, 0.01608, 0.01626, 0.01635, 0.01643, 0.0165, 0.01656, 0.01661", \
            "0.01577, 0.01587, 0.016, 0.01618, 0.01629, 0.01639, 0.01648, 0.01655, 0.01661", \
            "0.01614, 0.0161, 0.01611, 0.0162, 0.01628, 0.01637, 0.01646, 0.01654, 0.0166", \
            "0.01793, 0.01751, 0.01717, 0.01687, 0.01675, 0.01669, 0.01666, 0.01666, 0.01668", \
            "0.02331, 0.02229, 0.02118, 0.01986, 0.01909, 0.01843, 0.01791, 0.01751, 0.01724", \
            "0.0354, 0.03386, 0.03187, 0.02893, 0.02679, 0.02465, 0.0227, 0.02103, 0.01971", \
            "0.06033, 0.05828, 0.05548, 0.05084, 0.0469, 0.04227, 0.03733, 0.03261, 0.02846");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.004161, 0.004309, 0.004404, 0.004477, 0.004513, 0.004543, 0.004571, 0.004596, 0.004621", \
            "0.003737, 0.003912, 0.004086, 0.004257, 0.004343, 0.004411, 0.004464, 0.004507, 0.004542", \
            "0.003714, 0.003822, 0.003971, 0.004154, 0.004259, 0.004347, 0.004417, 0.004472, 0.004515", \
            "0.004153, 0.004092, 0.004099, 0.004185, 0.004258, 0.004333, 0.004401, 0.004456, 0.004502", \
            "0.006052, 0.005601, 0.005215, 0.004885, 0.004755, 0.004675, 0.004623, 0.004598, 0.004589", \
            "0.01139, 0.01033, 0.009166, 0.007801, 0.007017, 0.006358, 0.005847, 0.005437, 0.005147", \
            "0.0233, 0.02166, 0.01955, 0.01648, 0.0143, 0.01217, 0.01027, 0.008714, 0.007466", \
            "0.04805, 0.04583, 0.04278, 0.03776, 0.03358, 0.0288, 0.02385, 0.01928, 0.01541");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.024692, 0.038427, 0.060917, 0.1099, 0.16638, 0.25947, 0.41509, 0.67429, 1.1062", \
            "0.036314, 0.051353, 0.073466, 0.1224, 0.17898, 0.2722, 0.42795, 0.68725, 1.1192", \
            "0.04373, 0.062818, 0.087018, 0.13556, 0.19202, 0.28521, 0.44098, 0.70031, 1.1323", \
            "0.054221, 0.07865, 0.11024, 0.16261, 0.21872, 0.31161, 0.46719, 0.72646, 1.1584", \
            "0.069016, 0.10036, 0.14178, 0.21118, 0.27376, 0.36595, 0.52087, 0.77961, 1.2113", \
            "0.089507, 0.13012, 0.184, 0.2762, 0.36077, 0.47369, 0.63096, 0.88814, 1.3187", \
            "0.11741, 0.17053, 0.241, 0.36187, 0.47432, 0.62739, 0.83397, 1.1093, 1.5371", \
            "0.15548, 0.22512, 0.3179, 0.47671, 0.62443, 0.82711, 1.1059, 1.4812, 1.9784");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018315, 0.036504, 0.067279, 0.13579, 0.21547, 0.34717, 0.56764, 0.93503, 1.5473", \
            "0.026049, 0.039949, 0.067774, 0.13582, 0.21549, 0.3472, 0.56766, 0.93505, 1.5473", \
            "0.032061, 0.048634, 0.073068, 0.13616, 0.21553, 0.34721, 0.56768, 0.93506, 1.5473", \
            "0.041997, 0.063197, 0.089804, 0.14485, 0.21761, 0.3473, 0.56769, 0.93508, 1.5473", \
            "0.058314, 0.085218, 0.11974, 0.17708, 0.24048, 0.35558, 0.56788, 0.93517, 1.5474", \
            "0.085293, 0.12007, 0.16446, 0.23968, 0.30869, 0.41025, 0.59639, 0.93871, 1.5477", \
            "0.13069, 0.1766, 0.2343, 0.33175, 0.42257, 0.54594, 0.71831, 1.0145, 1.5686", \
            "0.21, 0.2711, 0.34726, 0.47417, 0.59176, 0.75392, 0.97759, 1.2814, 1.7609");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013571, 0.019595, 0.028739, 0.048638, 0.071601, 0.10949, 0.17285, 0.27838, 0.45413", \
            "0.021481, 0.032764, 0.044995, 0.065207, 0.088213, 0.12615, 0.18956, 0.29513, 0.47089", \
            "0.026227, 0.041217, 0.057764, 0.081887, 0.10492, 0.14288, 0.20629, 0.31185, 0.48762", \
            "0.032614, 0.053022, 0.076039, 0.10996, 0.13796, 0.17617, 0.23958, 0.34512, 0.52088", \
            "0.040689, 0.068741, 0.10107, 0.14968, 0.19018, 0.24075, 0.3068, 0.41221, 0.58775", \
            "0.050277, 0.088446, 0.1337, 0.2032, 0.26196, 0.33597, 0.42911, 0.54693, 0.72222", \
            "0.061634, 0.11194, 0.17449, 0.27209, 0.35642, 0.46432, 0.60141, 0.77314, 0.9893", \
            "0.076824, 0.13827, 0.22398, 0.35972, 0.47802, 0.63135, 0.82978, 1.0832, 1.4009");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0083315, 0.015089, 0.027487, 0.054717, 0.086404, 0.13885, 0.22669, 0.37312, 0.61719", \
            "0.019437, 0.024245, 0.032258, 0.055523, 0.086435, 0.13887, 0.22671, 0.37314, 0.6172", \
            "0.027523, 0.033579, 0.042087, 0.060989, 0.088314, 0.13894, 0.22674, 0.37316, 0.61721", \
            "0.040581, 0.048745, 0.060078, 0.079034, 0.10072, 0.14463, 0.22708, 0.37317, 0.61722", \
            "0.061914, 0.073414, 0.08922, 0.11532, 0.13975, 0.17391, 0.24304, 0.37585, 0.61746", \
            "0.096624, 0.11345, 0.13632, 0.17378, 0.20702, 0.25067, 0.30929, 0.41624, 0.62944", \
            "0.15359, 0.1784, 0.21219, 0.26675, 0.31434, 0.37629, 0.45708, 0.56336, 0.73087", \
            "0.24971, 0.2857, 0.33556, 0.41653, 0.48628, 0.5755, 0.69152, 0.84155, 1.0365");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01443, 0.01477, 0.01508, 0.01538, 0.01552, 0.01563, 0.01571, 0.01578, 0.01583", \
            "0.0145, 0.01457, 0.01474, 0.01503, 0.01523, 0.01542, 0.01557, 0.01569, 0.01578", \
            "0.01497, 0.01486, 0.01485, 0.01499, 0.01514, 0.01532, 0.01549, 0.01563, 0.01573", \
            "0.0162, 0.01584, 0.01554, 0.01534, 0.01531, 0.01536, 0.01547, 0.0156, 0.0157", \
            "0.0191, 0.01835, 0.01764, 0.01684, 0.01641, 0.01609, 0.0159, 0.01583, 0.01583", \
            "0.02553, 0.02423, 0.02285, 0.02111, 0.01996, 0.01885, 0.01791, 0.01716, 0.01667", \
            "0.03916, 0.03714, 0.03479, 0.03157, 0.02925, 0.02676, 0.02426, 0.022, 0.0201", \
            "0.06817, 0.06486, 0.06087, 0.05546, 0.05127, 0.04655, 0.0414, 0.03612, 0.03114");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.002522, -0.00184, -0.001382, -0.001076, -0.0009622, -0.0008886, -0.0008418, -0.0008125, -0.0007939", \
            "-0.002475, -0.002225, -0.001827, -0.001385, -0.001166, -0.001005, -0.0008948, -0.0008225, -0.0007763", \
            "-0.00197, -0.002051, -0.00187, -0.001511, -0.001283, -0.001094, -0.0009526, -0.0008561, -0.0007929", \
            "-0.0005416, -0.001144, -0.001401, -0.001375, -0.001251, -0.001106, -0.000974, -0.0008729, -0.0008024", \
            "0.002785, 0.00159, 0.0006091, -0.0002435, -0.000498, -0.0006213, -0.0006745, -0.0006865, -0.000685", \
            "0.009937, 0.008029, 0.006104, 0.003933, 0.002693, 0.001649, 0.0008856, 0.0003759, 2.25e-5", \
            "0.02476, 0.02205, 0.01896, 0.01477, 0.01194, 0.009184, 0.006687, 0.004623, 0.002963", \
            "0.05498, 0.0514, 0.04696, 0.04022, 0.03495, 0.02917, 0.02331, 0.01785, 0.01311");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019031, 0.032487, 0.054853, 0.10371, 0.16012, 0.25314, 0.40872, 0.66789, 1.0998", \
            "0.027699, 0.045351, 0.067434, 0.11619, 0.1727, 0.26587, 0.42157, 0.68084, 1.1128", \
            "0.032822, 0.054873, 0.08108, 0.12938, 0.18576, 0.27888, 0.4346, 0.6939, 1.1259", \
            "0.040242, 0.068205, 0.10228, 0.15651, 0.21245, 0.30527, 0.46081, 0.72006, 1.152", \
            "0.050806, 0.086709, 0.13112, 0.20333, 0.2674, 0.35973, 0.51451, 0.77324, 1.2049", \
            "0.065443, 0.11218, 0.16996, 0.2656, 0.35209, 0.4667, 0.62461, 0.8817, 1.3122", \
            "0.085503, 0.14679, 0.2225, 0.34784, 0.46259, 0.61778, 0.82627, 1.1031, 1.5306", \
            "0.11365, 0.19364, 0.29343, 0.45825, 0.60901, 0.81429, 1.0955, 1.4728, 1.9718");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013524, 0.03104, 0.061707, 0.13009, 0.20968, 0.3413, 0.56168, 0.92898, 1.5411", \
            "0.022128, 0.036379, 0.0628, 0.1301, 0.2097, 0.34131, 0.56169, 0.92899, 1.5412", \
            "0.027472, 0.045714, 0.069118, 0.13076, 0.20972, 0.34135, 0.56172, 0.92901, 1.5412", \
            "0.03646, 0.058955, 0.086884, 0.14066, 0.2123, 0.34136, 0.56176, 0.92902, 1.5412", \
            "0.051579, 0.079853, 0.11545, 0.17388, 0.23597, 0.35089, 0.56196, 0.92908, 1.5413", \
            "0.077041, 0.11344, 0.15894, 0.23539, 0.30529, 0.40639, 0.59109, 0.93301, 1.5416", \
            "0.12097, 0.16845, 0.22741, 0.32612, 0.41775, 0.54173, 0.715, 1.0106, 1.563", \
            "0.20034, 0.26143, 0.33877, 0.46708, 0.58545, 0.7486, 0.97343, 1.2777, 1.7566");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013301, 0.019391, 0.02852, 0.048352, 0.071242, 0.10901, 0.17218, 0.27743, 0.45282", \
            "0.020896, 0.032361, 0.0447, 0.064906, 0.087849, 0.12567, 0.1889, 0.29417, 0.46958", \
            "0.025369, 0.040645, 0.057282, 0.081581, 0.10455, 0.14239, 0.20562, 0.3109, 0.48632", \
            "0.031218, 0.052085, 0.075301, 0.10942, 0.13748, 0.17568, 0.2389, 0.34417, 0.51958", \
            "0.038179, 0.067088, 0.099814, 0.14867, 0.18927, 0.23992, 0.30606, 0.41123, 0.58647", \
            "0.045141, 0.085186, 0.13126, 0.20129, 0.26029, 0.33444, 0.42782, 0.5459, 0.72094", \
            "0.049506, 0.10442, 0.16881, 0.26829, 0.35327, 0.46159, 0.59924, 0.77147, 0.98787", \
            "0.045914, 0.11994, 0.20883, 0.34851, 0.46939, 0.62526, 0.82592, 1.0804, 1.3988");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0063976, 0.012004, 0.023885, 0.051137, 0.082862, 0.13534, 0.22321, 0.36965, 0.61373", \
            "0.013631, 0.020479, 0.028686, 0.051988, 0.082874, 0.13535, 0.22322, 0.36966, 0.61374", \
            "0.019287, 0.028232, 0.038388, 0.057559, 0.084818, 0.13542, 0.22326, 0.36968, 0.61377", \
            "0.028767, 0.041169, 0.054831, 0.075513, 0.097265, 0.14121, 0.22351, 0.3697, 0.61379", \
            "0.044582, 0.062429, 0.081696, 0.11032, 0.13571, 0.17015, 0.23943, 0.37226, 0.61399", \
            "0.071076, 0.097185, 0.12525, 0.16641, 0.20161, 0.24666, 0.30612, 0.41341, 0.62599", \
            "0.11647, 0.15429, 0.19573, 0.256, 0.30625, 0.37024, 0.45215, 0.55982, 0.72722", \
            "0.19782, 0.25048, 0.31116, 0.40056, 0.4741, 0.56622, 0.68482, 0.83632, 1.0327");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009997, 0.01043, 0.01081, 0.01112, 0.01125, 0.01134, 0.0114, 0.01144, 0.01146", \
            "0.01032, 0.01033, 0.01047, 0.01076, 0.01096, 0.01112, 0.01125, 0.01134, 0.0114", \
            "0.01093, 0.0107, 0.01063, 0.01073, 0.01087, 0.01102, 0.01117, 0.01128, 0.01136", \
            "0.01234, 0.01179, 0.0114, 0.01111, 0.01105, 0.01107, 0.01115, 0.01125, 0.01132", \
            "0.01549, 0.01447, 0.0136, 0.01267, 0.01219, 0.01182, 0.01159, 0.01148, 0.01145", \
            "0.02223, 0.02058, 0.01897, 0.01705, 0.0158, 0.01462, 0.01362, 0.01283, 0.0123", \
            "0.0362, 0.03379, 0.03114, 0.02766, 0.02521, 0.02261, 0.02002, 0.01769, 0.01574", \
            "0.06471, 0.06144, 0.05752, 0.05178, 0.0474, 0.04253, 0.03726, 0.03188, 0.02682");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.002543, -0.00185, -0.001385, -0.001077, -0.0009625, -0.0008888, -0.000842, -0.0008127, -0.0007941", \
            "-0.002478, -0.002231, -0.001831, -0.001386, -0.001167, -0.001006, -0.000895, -0.0008226, -0.0007764", \
            "-0.00197, -0.002052, -0.001873, -0.001513, -0.001284, -0.001095, -0.0009529, -0.0008562, -0.0007931", \
            "-0.0006239, -0.001161, -0.001401, -0.001376, -0.001251, -0.001106, -0.0009742, -0.000873, -0.0008025", \
            "0.002505, 0.001382, 0.0004806, -0.0002444, -0.000498, -0.0006213, -0.0006745, -0.0006865, -0.000685", \
            "0.009254, 0.007448, 0.005621, 0.003586, 0.002464, 0.001553, 0.0008856, 0.0003759, 2.25e-5", \
            "0.02326, 0.02069, 0.01775, 0.01375, 0.01106, 0.008488, 0.006204, 0.004351, 0.002868", \
            "0.0518, 0.04842, 0.04421, 0.03778, 0.03273, 0.0272, 0.02165, 0.01656, 0.01219");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00690491;
      rise_capacitance : 0.00688523;
      fall_capacitance : 0.00690491;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00544, -0.00544, -0.00544, -0.005439, -0.005439, -0.005437, -0.005435");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00678, 0.00678, 0.00678, 0.006781, 0.006781, 0.006782, 0.006784");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00679855;
      rise_capacitance : 0.00679855;
      fall_capacitance : 0.00670747;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.005545, -0.005545, -0.005545, -0.005545, -0.005545, -0.005544, -0.005544");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005696, 0.00558, 0.005568, 0.00556, 0.005556, 0.005554, 0.005554");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00713092;
      rise_capacitance : 0.0071307;
      fall_capacitance : 0.00713092;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0009337, -0.0009337, -0.0009337, -0.0009337, -0.0009337, -0.0009336, -0.0009335");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0009343, 0.0009343, 0.0009343, 0.0009343, 0.0009343, 0.0009344, 0.0009345");
        }
      }
    }
  }
}
