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
  cell (sg13g2_a21o_2) {
    area : 14.5152;
    cell_leakage_power : 314.416;
    leakage_power () {
      when : "!A1&!A2&!B1&!X";
      value : 503.17;
    }
    leakage_power () {
      when : "!A1&!A2&B1&X";
      value : 296.12;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!X";
      value : 447.294;
    }
    leakage_power () {
      when : "!A1&A2&B1&X";
      value : 236.315;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!X";
      value : 445.467;
    }
    leakage_power () {
      when : "A1&!A2&B1&X";
      value : 236.315;
    }
    leakage_power () {
      when : "A1&A2&!B1&X";
      value : 191.793;
    }
    leakage_power () {
      when : "A1&A2&B1&X";
      value : 158.857;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.056377, 0.067706, 0.08141, 0.10703, 0.13505, 0.18059, 0.25636, 0.38232, 0.59203", \
            "0.070377, 0.081688, 0.095335, 0.12092, 0.14894, 0.1945, 0.27029, 0.39626, 0.60598", \
            "0.084597, 0.09588, 0.10957, 0.13506, 0.16307, 0.20864, 0.28445, 0.41043, 0.62016", \
            "0.10663, 0.11892, 0.13313, 0.15889, 0.18698, 0.2325, 0.30832, 0.43426, 0.64399", \
            "0.1375, 0.15157, 0.167, 0.19332, 0.22171, 0.26731, 0.3429, 0.46889, 0.6785", \
            "0.17968, 0.19606, 0.21401, 0.24216, 0.27062, 0.31604, 0.39131, 0.51754, 0.72703", \
            "0.23697, 0.25595, 0.27763, 0.30994, 0.33977, 0.3858, 0.46128, 0.58706, 0.79664", \
            "0.31531, 0.33705, 0.36335, 0.40307, 0.43688, 0.48526, 0.56294, 0.68971, 0.89948");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013929, 0.022767, 0.036833, 0.069238, 0.1082, 0.17367, 0.28404, 0.46833, 0.77563", \
            "0.01392, 0.022886, 0.036903, 0.069339, 0.10824, 0.17371, 0.28405, 0.46835, 0.77564", \
            "0.014633, 0.023319, 0.037462, 0.069474, 0.10829, 0.17372, 0.28408, 0.46836, 0.77566", \
            "0.017954, 0.026174, 0.039446, 0.070712, 0.10919, 0.17401, 0.28417, 0.46841, 0.77571", \
            "0.023401, 0.031711, 0.043865, 0.073117, 0.11112, 0.17557, 0.28502, 0.46897, 0.77589", \
            "0.031627, 0.040624, 0.052353, 0.079063, 0.11474, 0.17757, 0.28684, 0.47082, 0.77731", \
            "0.044057, 0.05384, 0.066678, 0.091076, 0.12359, 0.1835, 0.29021, 0.47474, 0.78091", \
            "0.063429, 0.073777, 0.08868, 0.11359, 0.14258, 0.19834, 0.30204, 0.48225, 0.78502");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.071893, 0.08374, 0.097529, 0.12136, 0.14586, 0.18451, 0.24811, 0.35359, 0.52911", \
            "0.083501, 0.095335, 0.10907, 0.13289, 0.15739, 0.19606, 0.25967, 0.36515, 0.54067", \
            "0.094206, 0.10599, 0.11977, 0.14354, 0.16804, 0.20672, 0.27034, 0.37582, 0.55135", \
            "0.11088, 0.12346, 0.1379, 0.16226, 0.18702, 0.22574, 0.28934, 0.39484, 0.57036", \
            "0.13421, 0.148, 0.1637, 0.1894, 0.21533, 0.25478, 0.31851, 0.42382, 0.59929", \
            "0.16645, 0.18212, 0.20005, 0.22821, 0.25498, 0.29545, 0.36027, 0.46566, 0.64111", \
            "0.21036, 0.22843, 0.24965, 0.28233, 0.31178, 0.35423, 0.42064, 0.52749, 0.70078", \
            "0.265, 0.28573, 0.31121, 0.35095, 0.3854, 0.4327, 0.50324, 0.61501, 0.79345");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015806, 0.024034, 0.035871, 0.061306, 0.091358, 0.14225, 0.22907, 0.37508, 0.61903", \
            "0.015805, 0.024122, 0.035967, 0.061374, 0.091392, 0.1423, 0.22909, 0.3751, 0.61905", \
            "0.016044, 0.024289, 0.036181, 0.061465, 0.091551, 0.14234, 0.22914, 0.37511, 0.61907", \
            "0.018571, 0.026799, 0.038545, 0.063224, 0.09233, 0.14272, 0.22925, 0.37522, 0.61911", \
            "0.022858, 0.03123, 0.042703, 0.067158, 0.096359, 0.14624, 0.23099, 0.37596, 0.61918", \
            "0.030411, 0.039118, 0.050787, 0.074375, 0.1025, 0.15078, 0.23588, 0.378, 0.62048", \
            "0.042356, 0.051671, 0.064323, 0.087123, 0.11384, 0.16032, 0.24313, 0.38529, 0.62353", \
            "0.060896, 0.070851, 0.085246, 0.11011, 0.13634, 0.18106, 0.26162, 0.40233, 0.64016");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01195, 0.012, 0.01228, 0.01265, 0.01283, 0.01297, 0.01307, 0.01314, 0.01319", \
            "0.01176, 0.01178, 0.01201, 0.01234, 0.01254, 0.01271, 0.01283, 0.01292, 0.01298", \
            "0.01193, 0.01184, 0.01199, 0.01227, 0.01247, 0.01264, 0.01279, 0.01289, 0.01297", \
            "0.01264, 0.01228, 0.01229, 0.01248, 0.01265, 0.01283, 0.01298, 0.01311, 0.0132", \
            "0.01439, 0.01362, 0.01342, 0.01342, 0.01357, 0.01372, 0.01386, 0.01399, 0.01409", \
            "0.01826, 0.01686, 0.01632, 0.01606, 0.01605, 0.01613, 0.01624, 0.01633, 0.01644", \
            "0.02618, 0.02399, 0.02287, 0.02217, 0.02192, 0.02182, 0.02181, 0.02184, 0.02195", \
            "0.0419, 0.03887, 0.03674, 0.03528, 0.03464, 0.0342, 0.03394, 0.03379, 0.03377");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01514, 0.01507, 0.01541, 0.01581, 0.01599, 0.01611, 0.01619, 0.01623, 0.01626", \
            "0.01485, 0.01476, 0.01507, 0.01545, 0.01565, 0.01578, 0.01587, 0.01593, 0.01596", \
            "0.01483, 0.01466, 0.01492, 0.01528, 0.01548, 0.01564, 0.01574, 0.01581, 0.01585", \
            "0.0152, 0.01478, 0.01491, 0.01522, 0.01544, 0.01561, 0.01573, 0.01582, 0.01587", \
            "0.01642, 0.01561, 0.01551, 0.01569, 0.01592, 0.01612, 0.01625, 0.01634, 0.01641", \
            "0.01976, 0.01836, 0.01788, 0.0178, 0.0179, 0.01808, 0.01828, 0.01837, 0.01844", \
            "0.02723, 0.0251, 0.02398, 0.02346, 0.02336, 0.0234, 0.02355, 0.02384, 0.02385", \
            "0.04232, 0.03944, 0.03731, 0.03596, 0.03551, 0.03527, 0.03522, 0.03534, 0.03563");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.060057, 0.071388, 0.085093, 0.11072, 0.13873, 0.18427, 0.26004, 0.386, 0.5957", \
            "0.072699, 0.084031, 0.097697, 0.12331, 0.15133, 0.19688, 0.27266, 0.39862, 0.60833", \
            "0.084607, 0.095958, 0.1097, 0.13522, 0.16324, 0.2088, 0.28459, 0.41057, 0.62028", \
            "0.10364, 0.11579, 0.13007, 0.15588, 0.18402, 0.22956, 0.30537, 0.43135, 0.64105", \
            "0.1313, 0.1449, 0.16031, 0.18691, 0.21525, 0.26092, 0.33658, 0.46249, 0.6721", \
            "0.1693, 0.18513, 0.2028, 0.23141, 0.26043, 0.30583, 0.38159, 0.50717, 0.71663", \
            "0.22064, 0.23917, 0.26042, 0.29298, 0.32351, 0.37059, 0.44672, 0.57235, 0.78146", \
            "0.28826, 0.30968, 0.33545, 0.37488, 0.40937, 0.45889, 0.53732, 0.66566, 0.87684");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.013931, 0.022761, 0.036836, 0.069236, 0.1082, 0.17367, 0.28404, 0.46833, 0.77563", \
            "0.01393, 0.022913, 0.036913, 0.069293, 0.10822, 0.1737, 0.28405, 0.46835, 0.77564", \
            "0.014429, 0.023213, 0.037398, 0.069399, 0.10828, 0.17372, 0.2841, 0.46837, 0.77566", \
            "0.016547, 0.025302, 0.03893, 0.07046, 0.10885, 0.17391, 0.28414, 0.4684, 0.7757", \
            "0.020646, 0.02951, 0.042704, 0.073096, 0.11061, 0.17559, 0.28504, 0.46878, 0.77588", \
            "0.027715, 0.037154, 0.049917, 0.078138, 0.1146, 0.17771, 0.28628, 0.46969, 0.77691", \
            "0.038689, 0.04902, 0.062659, 0.088882, 0.12234, 0.18401, 0.29156, 0.47532, 0.77961", \
            "0.055441, 0.066525, 0.082265, 0.10943, 0.14009, 0.19712, 0.30227, 0.4834, 0.79049");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.079463, 0.091622, 0.10569, 0.12987, 0.15459, 0.19344, 0.25721, 0.36281, 0.53845", \
            "0.091619, 0.10378, 0.11781, 0.14198, 0.16671, 0.20557, 0.26933, 0.37494, 0.55058", \
            "0.10256, 0.11469, 0.12876, 0.15288, 0.1776, 0.21647, 0.28025, 0.38586, 0.5615", \
            "0.12089, 0.13356, 0.14807, 0.17255, 0.1975, 0.23635, 0.30015, 0.40576, 0.58141", \
            "0.14708, 0.16093, 0.17661, 0.20234, 0.22824, 0.2678, 0.33179, 0.43732, 0.61285", \
            "0.18401, 0.19968, 0.21736, 0.24531, 0.272, 0.3124, 0.37689, 0.48256, 0.65807", \
            "0.23631, 0.25428, 0.27496, 0.3067, 0.33558, 0.3777, 0.44375, 0.54922, 0.72384", \
            "0.30713, 0.32772, 0.35229, 0.39021, 0.42319, 0.46898, 0.53829, 0.64886, 0.82728");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016766, 0.025001, 0.036777, 0.06212, 0.092078, 0.14285, 0.22954, 0.37544, 0.61934", \
            "0.016769, 0.025075, 0.036875, 0.062165, 0.092136, 0.14288, 0.22956, 0.37546, 0.61935", \
            "0.016823, 0.025151, 0.037218, 0.06244, 0.09217, 0.14292, 0.22957, 0.37547, 0.61937", \
            "0.018849, 0.026989, 0.038605, 0.06357, 0.092943, 0.14338, 0.22986, 0.37552, 0.61939", \
            "0.022847, 0.031161, 0.042646, 0.066879, 0.096211, 0.14599, 0.23129, 0.37605, 0.61972", \
            "0.029725, 0.038325, 0.049953, 0.073259, 0.10207, 0.15095, 0.2356, 0.37904, 0.62137", \
            "0.040349, 0.049547, 0.061848, 0.084679, 0.11139, 0.15796, 0.24136, 0.38461, 0.62352", \
            "0.056668, 0.066519, 0.080257, 0.1044, 0.13007, 0.17532, 0.25551, 0.39612, 0.63626");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01211, 0.01216, 0.01245, 0.01281, 0.013, 0.01314, 0.01324, 0.0133, 0.01335", \
            "0.01193, 0.01197, 0.01222, 0.01257, 0.01277, 0.01292, 0.01303, 0.01311, 0.01316", \
            "0.01197, 0.01192, 0.01212, 0.01244, 0.01264, 0.01281, 0.01293, 0.01302, 0.01308", \
            "0.0123, 0.01208, 0.01217, 0.01243, 0.01262, 0.01279, 0.01294, 0.01305, 0.01313", \
            "0.01348, 0.01293, 0.01284, 0.01294, 0.01314, 0.01332, 0.01346, 0.01358, 0.01367", \
            "0.0167, 0.0156, 0.01521, 0.01508, 0.01513, 0.01525, 0.01536, 0.01548, 0.01558", \
            "0.02393, 0.02209, 0.02121, 0.02068, 0.02051, 0.02049, 0.02052, 0.02059, 0.02071", \
            "0.03859, 0.03589, 0.03417, 0.033, 0.0325, 0.03218, 0.03202, 0.03194, 0.03199");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01811, 0.01791, 0.01818, 0.01857, 0.01878, 0.01894, 0.01905, 0.01914, 0.0192", \
            "0.01801, 0.0178, 0.01805, 0.01843, 0.01864, 0.01881, 0.01893, 0.01902, 0.01909", \
            "0.018, 0.01775, 0.01796, 0.01832, 0.01854, 0.01872, 0.01885, 0.01895, 0.01903", \
            "0.01835, 0.0179, 0.01799, 0.01829, 0.0185, 0.0187, 0.01885, 0.01897, 0.01906", \
            "0.01951, 0.0187, 0.01858, 0.01875, 0.01897, 0.01917, 0.01933, 0.01946, 0.01956", \
            "0.02274, 0.02138, 0.02091, 0.02083, 0.02093, 0.02111, 0.0213, 0.02142, 0.02153", \
            "0.02999, 0.02796, 0.02691, 0.02642, 0.02632, 0.02637, 0.02652, 0.02667, 0.02673", \
            "0.04458, 0.04181, 0.03986, 0.03864, 0.03821, 0.038, 0.03797, 0.03805, 0.0385");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.035233, 0.045328, 0.057511, 0.081686, 0.10913, 0.15429, 0.22979, 0.35554, 0.56509", \
            "0.050993, 0.061044, 0.073218, 0.097393, 0.12489, 0.17011, 0.24565, 0.37142, 0.58098", \
            "0.06302, 0.074186, 0.086772, 0.1109, 0.13836, 0.18356, 0.25909, 0.38488, 0.59445", \
            "0.080119, 0.093171, 0.10683, 0.13135, 0.15886, 0.20394, 0.27946, 0.40519, 0.61474", \
            "0.1034, 0.11899, 0.13473, 0.16037, 0.18803, 0.2331, 0.30831, 0.43389, 0.64329", \
            "0.13347, 0.15185, 0.17099, 0.19974, 0.22795, 0.27292, 0.34764, 0.47317, 0.68238", \
            "0.16968, 0.19045, 0.21383, 0.24853, 0.27922, 0.32565, 0.40073, 0.5266, 0.73429", \
            "0.20736, 0.23013, 0.25831, 0.30186, 0.33872, 0.38894, 0.46753, 0.59425, 0.8053");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.010302, 0.018586, 0.032422, 0.065544, 0.10516, 0.17112, 0.28175, 0.46616, 0.77352", \
            "0.011131, 0.019169, 0.032698, 0.065607, 0.10519, 0.17114, 0.28177, 0.46618, 0.77353", \
            "0.013652, 0.021309, 0.034131, 0.065888, 0.10529, 0.17119, 0.28178, 0.46621, 0.77355", \
            "0.017821, 0.025575, 0.037236, 0.067433, 0.10617, 0.17144, 0.28182, 0.46622, 0.77359", \
            "0.024499, 0.03278, 0.04308, 0.071174, 0.10827, 0.17314, 0.28282, 0.46665, 0.77366", \
            "0.034946, 0.043668, 0.05403, 0.078964, 0.1134, 0.17603, 0.28559, 0.46832, 0.7748", \
            "0.050394, 0.059259, 0.071065, 0.094567, 0.12555, 0.18363, 0.28988, 0.47323, 0.7781", \
            "0.071691, 0.080761, 0.095596, 0.12233, 0.15056, 0.20305, 0.30496, 0.48397, 0.78754");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.071966, 0.084127, 0.098197, 0.12238, 0.1471, 0.18596, 0.24973, 0.35533, 0.53097", \
            "0.084558, 0.096696, 0.11071, 0.13487, 0.1596, 0.19847, 0.26224, 0.36786, 0.5435", \
            "0.098248, 0.11032, 0.12434, 0.14844, 0.17318, 0.21204, 0.27583, 0.38146, 0.55711", \
            "0.12191, 0.13457, 0.14909, 0.17347, 0.19832, 0.23713, 0.3009, 0.40651, 0.58216", \
            "0.15502, 0.16897, 0.18448, 0.2098, 0.23567, 0.27524, 0.33918, 0.44463, 0.62011", \
            "0.20106, 0.21693, 0.23443, 0.26151, 0.28754, 0.32764, 0.39259, 0.4986, 0.67421", \
            "0.26628, 0.28459, 0.30535, 0.33626, 0.36388, 0.40479, 0.47014, 0.57595, 0.75088", \
            "0.36032, 0.38155, 0.40674, 0.44448, 0.47644, 0.52057, 0.58846, 0.69806, 0.87211");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.016766, 0.025003, 0.036787, 0.062121, 0.092078, 0.14285, 0.22954, 0.37544, 0.61934", \
            "0.016767, 0.025101, 0.036873, 0.062198, 0.092145, 0.14288, 0.22957, 0.37545, 0.61935", \
            "0.016805, 0.02518, 0.037161, 0.062319, 0.092211, 0.14289, 0.22957, 0.3755, 0.61936", \
            "0.020082, 0.027811, 0.039315, 0.063789, 0.093027, 0.1433, 0.22981, 0.3755, 0.61937", \
            "0.02585, 0.033387, 0.04394, 0.067628, 0.096892, 0.14671, 0.23164, 0.37622, 0.61959", \
            "0.034431, 0.042118, 0.052561, 0.074338, 0.10167, 0.15062, 0.23526, 0.37954, 0.62199", \
            "0.047635, 0.055697, 0.066929, 0.087457, 0.11245, 0.15774, 0.24125, 0.38574, 0.62472", \
            "0.068536, 0.076998, 0.089766, 0.1117, 0.13517, 0.17763, 0.25748, 0.39849, 0.63905");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.00873, 0.009222, 0.00965, 0.009958, 0.01006, 0.01012, 0.01015, 0.01017, 0.01018", \
            "0.008565, 0.008816, 0.009153, 0.009508, 0.009681, 0.009801, 0.009876, 0.009921, 0.009944", \
            "0.008769, 0.008831, 0.00908, 0.009405, 0.009596, 0.009746, 0.009851, 0.009916, 0.009962", \
            "0.009524, 0.009288, 0.009381, 0.009641, 0.009807, 0.009968, 0.0101, 0.01019, 0.01025", \
            "0.01148, 0.01077, 0.01061, 0.01071, 0.01089, 0.01108, 0.0112, 0.01131, 0.01139", \
            "0.01579, 0.0144, 0.01384, 0.01369, 0.01375, 0.01389, 0.0141, 0.01417, 0.01424", \
            "0.02457, 0.02235, 0.02112, 0.02052, 0.02037, 0.02036, 0.02042, 0.02066, 0.02062", \
            "0.04184, 0.0388, 0.03654, 0.03524, 0.03473, 0.0344, 0.03423, 0.03417, 0.03425");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01742, 0.01722, 0.01749, 0.01788, 0.01809, 0.01825, 0.01836, 0.01845, 0.01851", \
            "0.01726, 0.01705, 0.01727, 0.01763, 0.01785, 0.01803, 0.01816, 0.01826, 0.01833", \
            "0.01742, 0.01714, 0.0173, 0.01763, 0.01785, 0.01805, 0.0182, 0.01831, 0.0184", \
            "0.01829, 0.01771, 0.01772, 0.01796, 0.01815, 0.01835, 0.01852, 0.01866, 0.01876", \
            "0.02028, 0.01922, 0.01897, 0.01904, 0.01922, 0.01941, 0.01957, 0.01971, 0.01982", \
            "0.02434, 0.02266, 0.022, 0.02179, 0.02184, 0.02199, 0.02225, 0.02234, 0.02243", \
            "0.03249, 0.03012, 0.02876, 0.02807, 0.0279, 0.02789, 0.02801, 0.02819, 0.02831", \
            "0.04878, 0.04572, 0.0433, 0.04172, 0.04115, 0.04082, 0.04072, 0.04078, 0.04089");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.03394, 0.042562, 0.05415, 0.078124, 0.10555, 0.15071, 0.2262, 0.35195, 0.5615", \
            "0.049593, 0.058199, 0.069713, 0.093711, 0.12119, 0.16638, 0.24191, 0.36769, 0.57725", \
            "0.061182, 0.070615, 0.082472, 0.10632, 0.13375, 0.17895, 0.2545, 0.38027, 0.58985", \
            "0.077463, 0.088313, 0.10085, 0.12487, 0.15232, 0.19749, 0.27291, 0.39867, 0.60821", \
            "0.099171, 0.11213, 0.12623, 0.15076, 0.17811, 0.22324, 0.29848, 0.424, 0.6335", \
            "0.12619, 0.14175, 0.15886, 0.18576, 0.21354, 0.25831, 0.33331, 0.45858, 0.66766", \
            "0.15666, 0.17497, 0.19635, 0.22842, 0.25792, 0.30401, 0.37943, 0.50426, 0.71322", \
            "0.1852, 0.20625, 0.23267, 0.27343, 0.30827, 0.35731, 0.43555, 0.56353, 0.7746");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0086898, 0.016873, 0.031434, 0.065231, 0.10507, 0.17111, 0.28174, 0.46615, 0.77352", \
            "0.0095912, 0.01731, 0.031598, 0.065265, 0.10508, 0.17114, 0.28176, 0.46617, 0.77353", \
            "0.01169, 0.019058, 0.032732, 0.065558, 0.10513, 0.17115, 0.28177, 0.46619, 0.77355", \
            "0.015115, 0.022397, 0.035112, 0.066709, 0.10576, 0.17142, 0.28181, 0.46619, 0.77357", \
            "0.02053, 0.02835, 0.039747, 0.069166, 0.10723, 0.17284, 0.28281, 0.46665, 0.77364", \
            "0.029088, 0.03789, 0.049186, 0.075899, 0.11172, 0.17533, 0.28522, 0.46778, 0.7748", \
            "0.042613, 0.052313, 0.06533, 0.089499, 0.12213, 0.18253, 0.28988, 0.47091, 0.77793", \
            "0.064119, 0.074328, 0.090003, 0.11622, 0.14451, 0.20046, 0.30342, 0.48397, 0.78754");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.063146, 0.07499, 0.088768, 0.11259, 0.13708, 0.17574, 0.23935, 0.34483, 0.52036", \
            "0.075921, 0.08772, 0.10143, 0.12523, 0.14974, 0.18841, 0.25203, 0.35753, 0.53306", \
            "0.089513, 0.10122, 0.11495, 0.13873, 0.16323, 0.20191, 0.26555, 0.37105, 0.5466", \
            "0.11058, 0.12314, 0.13753, 0.16194, 0.18669, 0.22539, 0.28898, 0.39448, 0.57001", \
            "0.14019, 0.15401, 0.16948, 0.19469, 0.2204, 0.25985, 0.32389, 0.42911, 0.60453", \
            "0.18197, 0.19754, 0.21512, 0.24224, 0.26822, 0.3081, 0.37317, 0.47896, 0.65449", \
            "0.24185, 0.25954, 0.28031, 0.31162, 0.33944, 0.38045, 0.44565, 0.55092, 0.72528", \
            "0.32923, 0.34929, 0.37416, 0.41246, 0.44507, 0.48968, 0.55781, 0.66751, 0.84357");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015806, 0.024038, 0.035871, 0.06132, 0.091363, 0.14225, 0.22907, 0.37508, 0.61903", \
            "0.015807, 0.024174, 0.036057, 0.061369, 0.091413, 0.1423, 0.22909, 0.37509, 0.61905", \
            "0.016354, 0.024518, 0.036483, 0.06177, 0.09152, 0.14236, 0.22912, 0.3751, 0.61906", \
            "0.020082, 0.027811, 0.039315, 0.063789, 0.092672, 0.14283, 0.22929, 0.37522, 0.61911", \
            "0.02585, 0.033387, 0.04394, 0.067462, 0.096892, 0.14661, 0.23127, 0.37614, 0.61917", \
            "0.034431, 0.042118, 0.052561, 0.074338, 0.10167, 0.15062, 0.23525, 0.37954, 0.62164", \
            "0.047635, 0.055697, 0.066929, 0.087457, 0.11245, 0.15774, 0.24125, 0.38429, 0.62434", \
            "0.068536, 0.076998, 0.089766, 0.1117, 0.13517, 0.17763, 0.25748, 0.39849, 0.63409");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.008714, 0.009222, 0.00965, 0.009958, 0.01006, 0.01012, 0.01015, 0.01017, 0.01018", \
            "0.008532, 0.00881, 0.009153, 0.009508, 0.009681, 0.009801, 0.009876, 0.00992, 0.009941", \
            "0.008692, 0.008808, 0.009073, 0.009405, 0.009596, 0.009746, 0.009851, 0.009916, 0.009962", \
            "0.009343, 0.009215, 0.009347, 0.009633, 0.009802, 0.009967, 0.0101, 0.01019, 0.01025", \
            "0.01111, 0.01057, 0.0105, 0.01063, 0.01081, 0.011, 0.01112, 0.01123, 0.0113", \
            "0.01514, 0.01394, 0.01355, 0.01343, 0.01349, 0.01363, 0.01379, 0.01387, 0.01396", \
            "0.02356, 0.02147, 0.02047, 0.01993, 0.01977, 0.01975, 0.01981, 0.01992, 0.02", \
            "0.04041, 0.03739, 0.03529, 0.03393, 0.03339, 0.03304, 0.03287, 0.03282, 0.03282");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01482, 0.01475, 0.01508, 0.01546, 0.01564, 0.01577, 0.01585, 0.0159, 0.01594", \
            "0.0147, 0.01458, 0.01485, 0.01521, 0.01541, 0.01556, 0.01567, 0.01574, 0.01579", \
            "0.01497, 0.01473, 0.01492, 0.01524, 0.01545, 0.01562, 0.01575, 0.01583, 0.01589", \
            "0.01593, 0.01535, 0.01537, 0.01561, 0.01581, 0.01599, 0.01613, 0.01624, 0.01631", \
            "0.01799, 0.01691, 0.01667, 0.01675, 0.01694, 0.01712, 0.01726, 0.01737, 0.01745", \
            "0.02217, 0.02044, 0.01978, 0.01959, 0.01965, 0.01979, 0.01996, 0.02006, 0.02015", \
            "0.03051, 0.02805, 0.02665, 0.02598, 0.02583, 0.02583, 0.02595, 0.02605, 0.02609", \
            "0.04708, 0.04391, 0.04138, 0.03976, 0.03921, 0.03891, 0.0388, 0.03892, 0.03906");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00360023;
      rise_capacitance : 0.00358995;
      fall_capacitance : 0.00360023;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002557, -0.002557, -0.002557, -0.002557, -0.002556, -0.002555, -0.002553");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003395, 0.003395, 0.003395, 0.003396, 0.003396, 0.003397, 0.003399");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00353672;
      rise_capacitance : 0.00353672;
      fall_capacitance : 0.00347736;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002648, -0.002648, -0.002648, -0.002648, -0.002647, -0.002647, -0.002646");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002731, 0.002667, 0.002661, 0.002658, 0.002656, 0.002655, 0.002656");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00371796;
      rise_capacitance : 0.00371786;
      fall_capacitance : 0.00371796;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004917, -0.0004917, -0.0004917, -0.0004916, -0.0004915, -0.0004913, -0.000491");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004932, 0.0004932, 0.0004932, 0.0004932, 0.0004933, 0.0004935, 0.0004939");
        }
      }
    }
  }
}
