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
  cell (sg13g2_nor2_2) {
    area : 10.8864;
    cell_leakage_power : 107.497;
    leakage_power () {
      when : "!A&!B&Y";
      value : 161.489;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 149.983;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 90.5136;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 28.0035;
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.035159, 0.044328, 0.062162, 0.10116, 0.14614, 0.22027, 0.3442, 0.55062, 0.89455", \
            "0.049043, 0.058184, 0.075891, 0.11497, 0.16011, 0.23444, 0.35854, 0.56509, 0.90911", \
            "0.058118, 0.069371, 0.088428, 0.12744, 0.17259, 0.24698, 0.37118, 0.57782, 0.92192", \
            "0.07019, 0.084759, 0.10853, 0.1517, 0.19689, 0.27131, 0.39558, 0.60233, 0.94655", \
            "0.083777, 0.10429, 0.13648, 0.19141, 0.24381, 0.32001, 0.44445, 0.65129, 0.99562", \
            "0.098292, 0.12722, 0.17225, 0.24701, 0.31506, 0.40869, 0.54236, 0.74965, 1.0941", \
            "0.11894, 0.15771, 0.21874, 0.32089, 0.41327, 0.53715, 0.70652, 0.94277, 1.2916", \
            "0.14549, 0.1974, 0.27974, 0.41833, 0.54407, 0.71238, 0.93907, 1.2441, 1.6632");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019943, 0.031982, 0.056049, 0.10972, 0.17219, 0.27548, 0.44843, 0.73668, 1.2171", \
            "0.022008, 0.032938, 0.056154, 0.10977, 0.17221, 0.2755, 0.44844, 0.73669, 1.2171", \
            "0.027689, 0.037931, 0.059055, 0.11004, 0.17222, 0.27554, 0.44844, 0.73669, 1.2171", \
            "0.03765, 0.049307, 0.070597, 0.11652, 0.17474, 0.27558, 0.44852, 0.73674, 1.2171", \
            "0.057061, 0.070503, 0.094111, 0.14067, 0.19209, 0.28483, 0.4502, 0.7369, 1.2172", \
            "0.092246, 0.10819, 0.13619, 0.18913, 0.24381, 0.32797, 0.47625, 0.7452, 1.2175", \
            "0.14632, 0.16717, 0.20353, 0.26985, 0.33486, 0.42983, 0.57444, 0.81218, 1.247", \
            "0.2295, 0.25716, 0.3064, 0.39533, 0.47968, 0.59778, 0.76743, 1.0179, 1.4074");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019764, 0.023593, 0.030764, 0.046012, 0.063391, 0.091888, 0.1394, 0.2184, 0.34995", \
            "0.034769, 0.040066, 0.04824, 0.063518, 0.080951, 0.10949, 0.15703, 0.23607, 0.36763", \
            "0.045079, 0.052255, 0.063348, 0.08126, 0.098684, 0.12723, 0.17477, 0.25381, 0.38538", \
            "0.059912, 0.07002, 0.08582, 0.11135, 0.13326, 0.16262, 0.2101, 0.28913, 0.42068", \
            "0.080225, 0.094666, 0.1176, 0.15512, 0.18751, 0.22873, 0.28139, 0.36033, 0.49174", \
            "0.10669, 0.12717, 0.16024, 0.21548, 0.26392, 0.32577, 0.40427, 0.50215, 0.63475", \
            "0.13986, 0.16847, 0.21529, 0.29501, 0.36641, 0.45906, 0.57758, 0.72534, 0.90782", \
            "0.18004, 0.21943, 0.28458, 0.39726, 0.49986, 0.63541, 0.81204, 1.0356, 1.3132");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010387, 0.014897, 0.023904, 0.043828, 0.067014, 0.10535, 0.16952, 0.27644, 0.4546", \
            "0.017422, 0.020744, 0.027268, 0.044719, 0.067084, 0.10538, 0.16955, 0.27644, 0.45461", \
            "0.024595, 0.029016, 0.03582, 0.049996, 0.06967, 0.10565, 0.16959, 0.27648, 0.45462", \
            "0.036714, 0.043024, 0.052408, 0.067416, 0.082641, 0.11298, 0.17115, 0.27656, 0.45469", \
            "0.056457, 0.065992, 0.079942, 0.10141, 0.11971, 0.14411, 0.19077, 0.2823, 0.45498", \
            "0.087756, 0.10244, 0.12395, 0.15662, 0.18368, 0.2177, 0.26185, 0.33206, 0.47584", \
            "0.13741, 0.1598, 0.19291, 0.24359, 0.28549, 0.33714, 0.40156, 0.48263, 0.59254", \
            "0.21864, 0.25221, 0.30231, 0.37995, 0.44484, 0.52525, 0.62452, 0.74545, 0.89593");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008905, 0.009041, 0.009197, 0.009345, 0.009414, 0.009464, 0.009499, 0.009521, 0.009535", \
            "0.008681, 0.008772, 0.008898, 0.009073, 0.009189, 0.009291, 0.009373, 0.009431, 0.009471", \
            "0.008604, 0.008675, 0.008775, 0.008927, 0.009043, 0.009163, 0.00927, 0.009353, 0.009413", \
            "0.008573, 0.008613, 0.00868, 0.008789, 0.008885, 0.009, 0.009122, 0.009232, 0.00932", \
            "0.008824, 0.008783, 0.008764, 0.008783, 0.008822, 0.008889, 0.008983, 0.009092, 0.009198", \
            "0.01018, 0.009922, 0.009639, 0.009371, 0.009241, 0.009149, 0.009104, 0.009112, 0.009156", \
            "0.01425, 0.01366, 0.01287, 0.0119, 0.01131, 0.01076, 0.01028, 0.009909, 0.009654", \
            "0.02334, 0.02242, 0.02105, 0.01906, 0.01762, 0.01611, 0.01463, 0.01327, 0.01211");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002378, 0.002469, 0.002562, 0.002642, 0.002681, 0.002713, 0.00274, 0.002764, 0.002786", \
            "0.002204, 0.002299, 0.002437, 0.0026, 0.002691, 0.002765, 0.002824, 0.00287, 0.002906", \
            "0.002234, 0.002286, 0.002388, 0.00255, 0.002656, 0.002751, 0.002829, 0.00289, 0.002937", \
            "0.002498, 0.002478, 0.002487, 0.002564, 0.002649, 0.002743, 0.00283, 0.002903, 0.002961", \
            "0.003309, 0.003187, 0.00304, 0.002907, 0.002871, 0.00288, 0.002921, 0.002967, 0.003012", \
            "0.005299, 0.005043, 0.004669, 0.004176, 0.003869, 0.00361, 0.003425, 0.003317, 0.003252", \
            "0.009726, 0.00931, 0.008645, 0.007618, 0.006844, 0.006043, 0.005296, 0.004679, 0.004219", \
            "0.01907, 0.01848, 0.01749, 0.01579, 0.01435, 0.01265, 0.01082, 0.009058, 0.007516");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027271, 0.036763, 0.055002, 0.094396, 0.13956, 0.21382, 0.33784, 0.54431, 0.88827", \
            "0.039719, 0.050308, 0.068018, 0.10731, 0.15266, 0.22719, 0.35146, 0.55813, 0.90223", \
            "0.047513, 0.061442, 0.082388, 0.12128, 0.16648, 0.24101, 0.36536, 0.57214, 0.91634", \
            "0.058224, 0.076701, 0.10481, 0.15009, 0.19491, 0.26912, 0.39339, 0.60018, 0.94448", \
            "0.072712, 0.097135, 0.13517, 0.19733, 0.25212, 0.32719, 0.45076, 0.65726, 1.0014", \
            "0.092004, 0.12417, 0.17488, 0.26, 0.33616, 0.43602, 0.56828, 0.77359, 1.1168", \
            "0.11702, 0.15945, 0.22665, 0.34078, 0.4452, 0.58445, 0.76851, 1.0083, 1.351", \
            "0.14887, 0.20468, 0.29366, 0.44547, 0.58541, 0.77508, 1.0312, 1.3681, 1.8059");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019878, 0.031974, 0.056048, 0.10973, 0.17219, 0.27548, 0.44843, 0.73668, 1.2171", \
            "0.027207, 0.035845, 0.056809, 0.10975, 0.17222, 0.2755, 0.44844, 0.73668, 1.2171", \
            "0.03534, 0.04562, 0.063003, 0.11066, 0.17227, 0.27553, 0.44846, 0.73669, 1.2171", \
            "0.046904, 0.060485, 0.081578, 0.12147, 0.17614, 0.27563, 0.44848, 0.73675, 1.2171", \
            "0.065263, 0.083333, 0.11111, 0.15711, 0.20257, 0.2887, 0.45011, 0.73692, 1.2171", \
            "0.094853, 0.11867, 0.15618, 0.21826, 0.27376, 0.35008, 0.48683, 0.74611, 1.2175", \
            "0.14398, 0.17541, 0.22515, 0.3095, 0.38579, 0.48664, 0.62256, 0.83919, 1.2534", \
            "0.22911, 0.27015, 0.33602, 0.44835, 0.55185, 0.69129, 0.8769, 1.1224, 1.4747");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016948, 0.02071, 0.027775, 0.042836, 0.060079, 0.088442, 0.13583, 0.21473, 0.34619", \
            "0.028504, 0.035217, 0.044749, 0.060224, 0.077588, 0.10605, 0.15352, 0.23248, 0.36398", \
            "0.035692, 0.044893, 0.058027, 0.077658, 0.095237, 0.12371, 0.17121, 0.25021, 0.38173", \
            "0.045543, 0.058553, 0.077363, 0.10568, 0.1291, 0.15899, 0.20646, 0.28545, 0.41699", \
            "0.058256, 0.076823, 0.10411, 0.14594, 0.18062, 0.22358, 0.27758, 0.35654, 0.48795", \
            "0.073374, 0.099715, 0.13904, 0.20059, 0.25253, 0.31743, 0.39806, 0.49773, 0.63081", \
            "0.089242, 0.1261, 0.18198, 0.27115, 0.34784, 0.4451, 0.56737, 0.71826, 0.90278", \
            "0.1019, 0.15256, 0.23068, 0.35761, 0.46863, 0.61167, 0.79465, 1.0233, 1.3047");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0071939, 0.011109, 0.019997, 0.039867, 0.063016, 0.1013, 0.16541, 0.27226, 0.45034", \
            "0.01524, 0.01884, 0.024592, 0.041002, 0.063059, 0.10133, 0.16543, 0.27226, 0.45035", \
            "0.02203, 0.026832, 0.033924, 0.047004, 0.066131, 0.1016, 0.16543, 0.27228, 0.45037", \
            "0.03333, 0.040317, 0.050184, 0.065551, 0.080144, 0.10967, 0.16701, 0.27242, 0.45042", \
            "0.051874, 0.062387, 0.077151, 0.099193, 0.11782, 0.14185, 0.18731, 0.27845, 0.45066", \
            "0.082212, 0.098035, 0.1205, 0.15398, 0.18131, 0.21571, 0.26009, 0.32842, 0.47208", \
            "0.13256, 0.15602, 0.18996, 0.24109, 0.28314, 0.33498, 0.39944, 0.48048, 0.58999", \
            "0.21927, 0.25283, 0.30305, 0.38042, 0.44476, 0.52449, 0.62317, 0.74357, 0.89377");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00797, 0.008193, 0.008457, 0.008707, 0.008822, 0.008905, 0.008961, 0.008997, 0.00902", \
            "0.00786, 0.007944, 0.008098, 0.008347, 0.00852, 0.008677, 0.008803, 0.008893, 0.008955", \
            "0.007975, 0.00799, 0.008055, 0.008217, 0.008368, 0.008534, 0.008687, 0.00881, 0.008899", \
            "0.008339, 0.008267, 0.008215, 0.008226, 0.008293, 0.008409, 0.008553, 0.008695, 0.008813", \
            "0.009259, 0.009064, 0.008846, 0.008631, 0.008537, 0.008501, 0.008538, 0.008623, 0.00873", \
            "0.0114, 0.011, 0.01052, 0.009959, 0.009603, 0.00928, 0.009031, 0.008889, 0.008841", \
            "0.01607, 0.0154, 0.01451, 0.01336, 0.01257, 0.01176, 0.01097, 0.01028, 0.009762", \
            "0.02593, 0.02492, 0.02345, 0.02136, 0.01983, 0.01818, 0.01644, 0.01472, 0.01314");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.001671, -0.00133, -0.000992, -0.0007332, -0.0006307, -0.000563, -0.0005195, -0.0004925, -0.0004756", \
            "-0.001959, -0.00176, -0.001444, -0.001061, -0.0008576, -0.0007014, -0.000591, -0.0005183, -0.0004717", \
            "-0.001916, -0.001823, -0.001612, -0.001261, -0.00103, -0.0008313, -0.0006786, -0.0005722, -0.000502", \
            "-0.0016, -0.001636, -0.001597, -0.001403, -0.001206, -0.0009938, -0.0008059, -0.0006607, -0.0005585", \
            "-0.0006837, -0.000883, -0.001075, -0.001182, -0.001151, -0.001041, -0.000885, -0.0007379, -0.0006177", \
            "0.001494, 0.001084, 0.0005731, 1.045e-5, -0.0002856, -0.000489, -0.0005786, -0.0005728, -0.000531", \
            "0.006237, 0.005576, 0.004642, 0.003395, 0.002563, 0.00177, 0.001085, 0.0005693, 0.0002316", \
            "0.01616, 0.01521, 0.01377, 0.01159, 0.009919, 0.008118, 0.006312, 0.004651, 0.003248");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00648049;
      rise_capacitance : 0.00645608;
      fall_capacitance : 0.00648049;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.003574, -0.003828, -0.003881, -0.003926, -0.003963, -0.003993, -0.004019");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003876, 0.003915, 0.003938, 0.003964, 0.003989, 0.004013, 0.004035");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671968;
      rise_capacitance : 0.00671937;
      fall_capacitance : 0.00671968;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.000812, -0.000812, -0.000812, -0.000812, -0.0008119, -0.0008119, -0.0008118");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0008125, 0.0008125, 0.0008125, 0.0008126, 0.0008126, 0.0008127, 0.0008128");
        }
      }
    }
  }
}
