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
    cell_leakage_power : 52.3049;
    leakage_power () {
      when : "!A&Y";
      value : 75.5548;
    }
    leakage_power () {
      when : "A&!Y";
      value : 29.0551;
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
          values ("0.014657, 0.020365, 0.031205, 0.054915, 0.082288, 0.12743, 0.20292, 0.32867, 0.53822", \
            "0.022278, 0.032782, 0.046727, 0.070474, 0.097886, 0.14309, 0.21864, 0.34444, 0.55402", \
            "0.026679, 0.040389, 0.058945, 0.086309, 0.11369, 0.1589, 0.23445, 0.36025, 0.56985", \
            "0.032401, 0.050601, 0.075883, 0.11378, 0.14528, 0.1905, 0.26596, 0.39176, 0.60135", \
            "0.039262, 0.063625, 0.098126, 0.15134, 0.19626, 0.25296, 0.32977, 0.45527, 0.66474", \
            "0.046301, 0.078979, 0.12584, 0.19965, 0.26358, 0.34538, 0.44967, 0.58332, 0.79251", \
            "0.051216, 0.094844, 0.15818, 0.25923, 0.34823, 0.46445, 0.61545, 0.80703, 1.0481", \
            "0.049364, 0.10675, 0.19172, 0.32892, 0.45097, 0.61228, 0.82568, 1.1024, 1.4547");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.008661, 0.014858, 0.029881, 0.064199, 0.10416, 0.17024, 0.28089, 0.46531, 0.77268", \
            "0.017192, 0.024197, 0.034883, 0.064842, 0.10418, 0.17026, 0.28092, 0.46533, 0.7727", \
            "0.023133, 0.032391, 0.044903, 0.070252, 0.10567, 0.17028, 0.28095, 0.46534, 0.77271", \
            "0.032648, 0.045207, 0.062318, 0.088125, 0.11766, 0.17462, 0.28108, 0.46543, 0.77272", \
            "0.048174, 0.065402, 0.089273, 0.1253, 0.15571, 0.20221, 0.29458, 0.46639, 0.77273", \
            "0.073997, 0.097645, 0.13083, 0.18193, 0.2253, 0.28043, 0.35746, 0.5033, 0.78018", \
            "0.11843, 0.1505, 0.19641, 0.26794, 0.32977, 0.40932, 0.51129, 0.64376, 0.8732", \
            "0.19892, 0.24074, 0.3034, 0.4028, 0.48951, 0.60226, 0.74934, 0.93674, 1.1766");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014164, 0.019162, 0.028285, 0.048132, 0.071037, 0.10881, 0.172, 0.27725, 0.45264", \
            "0.022625, 0.032031, 0.044443, 0.064619, 0.087566, 0.1254, 0.18864, 0.29393, 0.46934", \
            "0.027915, 0.040374, 0.057019, 0.081327, 0.10427, 0.1421, 0.20534, 0.31064, 0.48607", \
            "0.035384, 0.052226, 0.075207, 0.10919, 0.13729, 0.17542, 0.23862, 0.3439, 0.51932", \
            "0.045645, 0.068633, 0.10058, 0.14893, 0.18929, 0.23997, 0.30587, 0.41099, 0.58622", \
            "0.059372, 0.090707, 0.13496, 0.20327, 0.26147, 0.33527, 0.42862, 0.54594, 0.72081", \
            "0.077543, 0.11984, 0.18061, 0.27598, 0.35857, 0.46497, 0.60154, 0.77342, 0.98835", \
            "0.10211, 0.15819, 0.2406, 0.37218, 0.48767, 0.6383, 0.83476, 1.0861, 1.403");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0070582, 0.011858, 0.023681, 0.050929, 0.082656, 0.13513, 0.223, 0.36944, 0.61352", \
            "0.014791, 0.020507, 0.028907, 0.051859, 0.082665, 0.13515, 0.22302, 0.36945, 0.61353", \
            "0.020546, 0.028169, 0.03836, 0.057504, 0.084714, 0.1352, 0.22305, 0.36947, 0.61355", \
            "0.029976, 0.040523, 0.054556, 0.075594, 0.097345, 0.14115, 0.22332, 0.36951, 0.61359", \
            "0.045587, 0.060503, 0.080415, 0.10991, 0.13456, 0.16939, 0.23937, 0.37212, 0.61377", \
            "0.071702, 0.092967, 0.12149, 0.16391, 0.19937, 0.24413, 0.30385, 0.41299, 0.62585", \
            "0.1167, 0.14658, 0.18754, 0.24868, 0.30004, 0.36524, 0.4486, 0.55565, 0.72447", \
            "0.19809, 0.23828, 0.29618, 0.38437, 0.45869, 0.55312, 0.67413, 0.82757, 1.0219");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005324, 0.005511, 0.005721, 0.005894, 0.005966, 0.006015, 0.006048, 0.006068, 0.006081", \
            "0.005497, 0.005489, 0.005558, 0.005709, 0.005813, 0.005902, 0.005971, 0.006018, 0.006049", \
            "0.005837, 0.005721, 0.005664, 0.005704, 0.005774, 0.005856, 0.00593, 0.005988, 0.00603", \
            "0.006637, 0.006369, 0.006125, 0.005945, 0.0059, 0.005905, 0.005938, 0.005981, 0.00602", \
            "0.008422, 0.007944, 0.00742, 0.006873, 0.00658, 0.006356, 0.006223, 0.006146, 0.006111", \
            "0.01223, 0.01148, 0.01056, 0.009428, 0.008703, 0.008013, 0.007422, 0.006973, 0.006652", \
            "0.02011, 0.01905, 0.0176, 0.01561, 0.01418, 0.01268, 0.01118, 0.009827, 0.008711", \
            "0.03616, 0.03476, 0.03269, 0.02956, 0.02708, 0.02426, 0.02121, 0.01811, 0.0152");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.00181, -0.00157, -0.001339, -0.001168, -0.001102, -0.001057, -0.001029, -0.001011, -0.001", \
            "-0.001738, -0.001698, -0.001566, -0.001369, -0.001255, -0.001165, -0.0011, -0.001056, -0.001028", \
            "-0.001448, -0.00153, -0.001527, -0.001416, -0.001316, -0.00122, -0.001142, -0.001085, -0.001047", \
            "-0.000706, -0.0009665, -0.001168, -0.001268, -0.00126, -0.001212, -0.001154, -0.0011, -0.00106", \
            "0.00102, 0.0005044, -2.345e-5, -0.0005107, -0.0007371, -0.0008845, -0.0009518, -0.0009844, -0.0009931", \
            "0.004775, 0.003937, 0.002921, 0.001768, 0.001088, 0.0004875, 9.765e-6, -0.0003288, -0.0005633", \
            "0.01261, 0.0114, 0.009761, 0.007566, 0.006075, 0.004603, 0.003231, 0.002056, 0.001134", \
            "0.02864, 0.02703, 0.02466, 0.0211, 0.01834, 0.01532, 0.01223, 0.00929, 0.006666");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395474;
      rise_capacitance : 0.00395456;
      fall_capacitance : 0.00395474;
    }
  }
}
