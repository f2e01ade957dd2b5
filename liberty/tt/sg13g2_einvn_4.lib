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
  cell (sg13g2_einvn_4) {
    area : 23.5872;
    cell_leakage_power : 262.947;
    leakage_power () {
      when : "!A&!TE_B&Z";
      value : 383.688;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 129.167;
    }
    leakage_power () {
      when : "A&!TE_B&!Z";
      value : 439.146;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 99.7878;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      three_state : TE_B;
      max_capacitance : 1.20902;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.036638, 0.048292, 0.087267, 0.17219, 0.26183, 0.40985, 0.65754, 1.0702, 1.758", \
            "0.049871, 0.06115, 0.10013, 0.18554, 0.27545, 0.42369, 0.67153, 1.0843, 1.7722", \
            "0.060713, 0.074812, 0.11395, 0.19931, 0.28932, 0.43767, 0.68563, 1.0985, 1.7864", \
            "0.075575, 0.094365, 0.14238, 0.22737, 0.31731, 0.4657, 0.71374, 1.1267, 1.8147", \
            "0.095266, 0.12059, 0.1863, 0.28531, 0.37472, 0.5228, 0.77066, 1.1837, 1.8717", \
            "0.12058, 0.15438, 0.24398, 0.38158, 0.48977, 0.63941, 0.88624, 1.2986, 1.9863", \
            "0.15174, 0.19688, 0.3173, 0.50705, 0.65881, 0.85721, 1.1207, 1.5312, 2.2175", \
            "0.18735, 0.24768, 0.40913, 0.66565, 0.87492, 1.1536, 1.5217, 2, 2.6859");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.031509, 0.046598, 0.099314, 0.21697, 0.34187, 0.54845, 0.89434, 1.4708, 2.4316", \
            "0.035497, 0.048184, 0.099339, 0.21698, 0.34188, 0.54846, 0.89435, 1.4708, 2.4316", \
            "0.045291, 0.055699, 0.10086, 0.21703, 0.34192, 0.54848, 0.89436, 1.4708, 2.4316", \
            "0.060202, 0.074021, 0.11306, 0.21838, 0.34201, 0.5485, 0.8944, 1.4709, 2.4316", \
            "0.083477, 0.10173, 0.14951, 0.2392, 0.34903, 0.54871, 0.89453, 1.4709, 2.4317", \
            "0.11988, 0.14433, 0.20888, 0.30925, 0.40085, 0.5746, 0.8976, 1.4712, 2.4319", \
            "0.17862, 0.21122, 0.29824, 0.43475, 0.54408, 0.69739, 0.97046, 1.4881, 2.4327", \
            "0.27636, 0.32009, 0.43695, 0.62262, 0.77354, 0.97375, 1.2424, 1.6809, 2.5029");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.029169, 0.037387, 0.064907, 0.12501, 0.18849, 0.29333, 0.46878, 0.76112, 1.2483", \
            "0.043466, 0.052088, 0.079711, 0.14021, 0.20388, 0.30886, 0.4844, 0.7768, 1.264", \
            "0.054072, 0.0655, 0.094996, 0.15549, 0.21924, 0.3243, 0.49991, 0.79236, 1.2796", \
            "0.069149, 0.084788, 0.12406, 0.18623, 0.24993, 0.35502, 0.53069, 0.8232, 1.3105", \
            "0.089777, 0.11145, 0.16646, 0.24734, 0.31235, 0.41723, 0.59278, 0.88524, 1.3725", \
            "0.11698, 0.14697, 0.22426, 0.33931, 0.42798, 0.54343, 0.71821, 1.0103, 1.4972", \
            "0.15147, 0.19282, 0.30028, 0.46345, 0.59081, 0.75528, 0.96762, 1.2625, 1.7479", \
            "0.19315, 0.24982, 0.39838, 0.62658, 0.80758, 1.0435, 1.3496, 1.7412, 2.2542");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.020261, 0.030513, 0.066307, 0.14594, 0.23037, 0.36996, 0.60368, 0.9932, 1.6424", \
            "0.025235, 0.032987, 0.066262, 0.14595, 0.23038, 0.36997, 0.60369, 0.99321, 1.6424", \
            "0.034028, 0.041347, 0.069362, 0.14596, 0.23042, 0.37, 0.60371, 0.99321, 1.6424", \
            "0.048154, 0.057851, 0.083857, 0.14981, 0.23051, 0.37004, 0.60376, 0.99326, 1.6424", \
            "0.071014, 0.084537, 0.11895, 0.17671, 0.24454, 0.37222, 0.60397, 0.99339, 1.6424", \
            "0.1076, 0.12673, 0.17513, 0.24742, 0.30638, 0.41212, 0.61567, 0.99394, 1.6428", \
            "0.16694, 0.19411, 0.26275, 0.36486, 0.44408, 0.55151, 0.71422, 1.0373, 1.646", \
            "0.26574, 0.3043, 0.40211, 0.54739, 0.66032, 0.80737, 1.0028, 1.2714, 1.7768");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.01481, 0.01526, 0.0159, 0.01625, 0.01637, 0.01645, 0.0165, 0.01653, 0.01655", \
            "0.01414, 0.01443, 0.01514, 0.01578, 0.01605, 0.01624, 0.01638, 0.01647, 0.01652", \
            "0.01416, 0.0143, 0.0148, 0.01546, 0.0158, 0.01606, 0.01626, 0.01639, 0.01648", \
            "0.01464, 0.01459, 0.01471, 0.01516, 0.01549, 0.01581, 0.01607, 0.01626, 0.0164", \
            "0.01613, 0.01584, 0.01541, 0.0153, 0.01541, 0.01563, 0.01589, 0.01611, 0.0163", \
            "0.01985, 0.01919, 0.01795, 0.01686, 0.01644, 0.0162, 0.01613, 0.01619, 0.0163", \
            "0.0283, 0.0271, 0.02457, 0.02191, 0.02047, 0.01919, 0.01819, 0.01747, 0.01704", \
            "0.04655, 0.04464, 0.04017, 0.0349, 0.03174, 0.02852, 0.02544, 0.02283, 0.02071");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("-0.004069, -0.003593, -0.00297, -0.002649, -0.00255, -0.002484, -0.002441, -0.002412, -0.002392", \
            "-0.004918, -0.004502, -0.003657, -0.003004, -0.00276, -0.002588, -0.002472, -0.002396, -0.002345", \
            "-0.005049, -0.004785, -0.004053, -0.003304, -0.002977, -0.002731, -0.002559, -0.002444, -0.002368", \
            "-0.00471, -0.004673, -0.00431, -0.003652, -0.003276, -0.002955, -0.00271, -0.002539, -0.002423", \
            "-0.003313, -0.003568, -0.003843, -0.003678, -0.003431, -0.00314, -0.002868, -0.002654, -0.002499", \
            "0.0003636, -0.0003018, -0.001505, -0.002399, -0.002648, -0.002717, -0.002672, -0.00257, -0.002463", \
            "0.00884, 0.007612, 0.004998, 0.002358, 0.001029, -6.987e-5, -0.0008523, -0.001403, -0.001734", \
            "0.02713, 0.02523, 0.02065, 0.01516, 0.01194, 0.008777, 0.0059, 0.003562, 0.001722");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.039528, 0.050402, 0.088414, 0.17326, 0.26334, 0.41232, 0.66178, 1.0775, 1.7704", \
            "0.054079, 0.064945, 0.10294, 0.18778, 0.27786, 0.42684, 0.67629, 1.092, 1.7849", \
            "0.065144, 0.077453, 0.11581, 0.20066, 0.29073, 0.43971, 0.68916, 1.1049, 1.7978", \
            "0.080466, 0.096033, 0.1402, 0.22543, 0.31557, 0.46455, 0.714, 1.1298, 1.8227", \
            "0.097931, 0.11996, 0.17794, 0.27436, 0.36485, 0.51395, 0.76345, 1.1792, 1.8722", \
            "0.10744, 0.14144, 0.22596, 0.35297, 0.45891, 0.61216, 0.86193, 1.278, 1.971", \
            "0.081693, 0.13642, 0.26854, 0.45355, 0.59578, 0.78716, 1.0572, 1.4748, 2.1682", \
            "-0.044451, 0.045093, 0.25826, 0.54668, 0.75737, 1.0238, 1.3751, 1.8563, 2.5608");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.032192, 0.047537, 0.10127, 0.22122, 0.34856, 0.55917, 0.91181, 1.4995, 2.4791", \
            "0.033819, 0.048295, 0.10128, 0.22123, 0.34858, 0.55918, 0.91181, 1.4995, 2.4791", \
            "0.038896, 0.052106, 0.10226, 0.22124, 0.3486, 0.5592, 0.91183, 1.4995, 2.4791", \
            "0.05071, 0.064383, 0.10971, 0.22249, 0.34869, 0.55926, 0.91186, 1.4995, 2.4791", \
            "0.073772, 0.088992, 0.13568, 0.23712, 0.35463, 0.55955, 0.91193, 1.4996, 2.4791", \
            "0.11748, 0.13602, 0.18888, 0.28909, 0.39256, 0.58006, 0.91575, 1.5, 2.4792", \
            "0.19798, 0.22241, 0.28773, 0.39945, 0.50579, 0.67241, 0.9744, 1.5183, 2.4802", \
            "0.34739, 0.38014, 0.46703, 0.60468, 0.72435, 0.90337, 1.185, 1.663, 2.5441");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.063534, 0.071877, 0.099384, 0.15946, 0.22314, 0.32845, 0.50476, 0.7986, 1.2883", \
            "0.080035, 0.088395, 0.1159, 0.17597, 0.23965, 0.34495, 0.52126, 0.8151, 1.3048", \
            "0.095031, 0.10348, 0.13105, 0.19112, 0.25479, 0.36009, 0.5364, 0.83025, 1.32", \
            "0.11743, 0.1264, 0.15477, 0.21497, 0.2786, 0.38397, 0.56021, 0.85405, 1.3438", \
            "0.14812, 0.158, 0.18761, 0.24869, 0.3122, 0.41753, 0.5939, 0.88763, 1.3776", \
            "0.18765, 0.19923, 0.23139, 0.29356, 0.3576, 0.46236, 0.6389, 0.9326, 1.4223", \
            "0.23585, 0.25029, 0.28752, 0.3528, 0.41767, 0.5228, 0.6986, 0.99229, 1.4822", \
            "0.29044, 0.3094, 0.35569, 0.42845, 0.49561, 0.60363, 0.78022, 1.0736, 1.5648");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.023743, 0.03343, 0.068185, 0.14793, 0.23328, 0.37459, 0.61123, 1.0056, 1.6629", \
            "0.023899, 0.033669, 0.068268, 0.14794, 0.23328, 0.37459, 0.61123, 1.0056, 1.6629", \
            "0.024397, 0.033968, 0.068562, 0.14804, 0.2333, 0.37463, 0.61125, 1.0056, 1.6629", \
            "0.026487, 0.03578, 0.069889, 0.14834, 0.23344, 0.37466, 0.61128, 1.0057, 1.6629", \
            "0.030227, 0.0392, 0.072118, 0.15028, 0.23465, 0.37515, 0.61152, 1.0057, 1.663", \
            "0.036728, 0.045294, 0.076323, 0.15185, 0.23669, 0.37576, 0.61273, 1.0064, 1.6632", \
            "0.047415, 0.055868, 0.08482, 0.15732, 0.23965, 0.37837, 0.61455, 1.0081, 1.6646", \
            "0.064402, 0.073283, 0.10189, 0.16887, 0.24672, 0.38481, 0.61927, 1.0137, 1.6697");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.27182, 0.29374, 0.35011, 0.057192, 0.050638, 0.048649, 0.047802, 0.047281, 0.047016", \
            "0.28835, 0.31052, 0.36943, 0.075593, 0.068447, 0.066353, 0.065047, 0.064582, 0.0644", \
            "0.29947, 0.32126, 0.38061, 0.093738, 0.08755, 0.085012, 0.083787, 0.083032, 0.082605", \
            "0.31645, 0.33772, 0.39639, 0.12014, 0.11725, 0.11398, 0.1125, 0.11169, 0.11134", \
            "0.34121, 0.36155, 0.41852, 0.17206, 0.15934, 0.15278, 0.15059, 0.14661, 0.1455", \
            "0.37553, 0.39467, 0.44919, 0.2219, 0.21266, 0.20379, 0.19907, 0.19553, 0.19334", \
            "0.42301, 0.43992, 0.49062, 0.30557, 0.28774, 0.25521, 0.24662, 0.25965, 0.25819", \
            "0.49166, 0.50321, 0.54703, 0.40931, 0.34453, 0.31789, 0.31809, 0.31373, 0.33233");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.24145, 0.3459, 0.71118, 1.5267, 2.3923, 3.8238, 6.2203, 10.214, 16.869", \
            "0.24258, 0.34726, 0.7129, 1.5285, 2.3941, 3.8253, 6.2215, 10.215, 16.87", \
            "0.24274, 0.34745, 0.71322, 1.529, 2.3947, 3.8259, 6.2221, 10.215, 16.87", \
            "0.2431, 0.34767, 0.71345, 1.5293, 2.3951, 3.8265, 6.2227, 10.216, 16.871", \
            "0.24513, 0.3483, 0.71363, 1.5295, 2.3954, 3.8268, 6.2232, 10.216, 16.871", \
            "0.24903, 0.35157, 0.71388, 1.5296, 2.3955, 3.827, 6.2234, 10.217, 16.872", \
            "0.25363, 0.35542, 0.7164, 1.5298, 2.3956, 3.8271, 6.2235, 10.217, 16.872", \
            "0.26443, 0.36245, 0.72033, 1.5309, 2.396, 3.8272, 6.2239, 10.217, 16.872");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.28028, 0.30762, 0.39178, 0.16262, 0.025425, 0.02396, 0.022853, 0.022381, 0.022235", \
            "0.27294, 0.29865, 0.38374, 0.14601, 0.0548, 0.052982, 0.051831, 0.051255, 0.051069", \
            "0.26966, 0.29516, 0.37828, 0.15365, 0.085561, 0.08358, 0.082585, 0.082159, 0.081897", \
            "0.26742, 0.29036, 0.36957, 0.16033, 0.14813, 0.14575, 0.075723, 0.060751, 0.055872", \
            "0.28745, 0.30279, 0.36018, 0.27994, 0.17092, 0.095795, 0.082408, 0.077364, 0.072993", \
            "0.29088, 0.30782, 0.38081, 0.29568, 0.18905, 0.15593, 0.1328, 0.12482, 0.11927", \
            "0.36898, 0.37837, 0.40874, 0.37639, 0.31469, 0.2716, 0.24699, 0.23105, 0.21904", \
            "0.57939, 0.58899, 0.59746, 0.6197, 0.57525, 0.51857, 0.47448, 0.43952, 0.41226");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0100239, 0.0175426, 0.0438564, 0.102624, 0.165024, 0.268224, 0.441024, 0.729024, 1.20902");
          values ("0.26052, 0.36528, 0.73112, 1.5471, 2.413, 3.8448, 6.2415, 10.235, 16.891", \
            "0.26261, 0.36551, 0.73132, 1.5474, 2.4133, 3.845, 6.2417, 10.236, 16.891", \
            "0.26881, 0.37149, 0.73184, 1.5478, 2.4138, 3.8455, 6.2421, 10.236, 16.891", \
            "0.27737, 0.37827, 0.73849, 1.5482, 2.4142, 3.8459, 6.2426, 10.236, 16.892", \
            "0.30075, 0.39736, 0.74755, 1.5551, 2.4171, 3.8461, 6.2432, 10.236, 16.892", \
            "0.35073, 0.44344, 0.78181, 1.5675, 2.4244, 3.8518, 6.2436, 10.237, 16.893", \
            "0.49382, 0.57389, 0.87907, 1.6284, 2.4576, 3.865, 6.2506, 10.24, 16.892", \
            "0.81195, 0.88575, 1.151, 1.8233, 2.6065, 3.9549, 6.2875, 10.249, 16.897");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0126608;
      rise_capacitance : 0.0126603;
      fall_capacitance : 0.0126608;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00933167;
      rise_capacitance : 0.009323;
      fall_capacitance : 0.00933167;
    }
  }
}
