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
  cell (sg13g2_ebufn_4) {
    area : 27.216;
    cell_leakage_power : 336.723;
    leakage_power () {
      when : "!A&!TE_B&!Z";
      value : 583.528;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 142.319;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 437.783;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 183.262;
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
      function : "A";
      three_state : TE_B;
      max_capacitance : 1.20884;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.079863, 0.092337, 0.13208, 0.2174, 0.30723, 0.45537, 0.70314, 1.1159, 1.8037", \
            "0.096993, 0.10934, 0.14899, 0.23444, 0.32434, 0.47255, 0.72036, 1.1331, 1.821", \
            "0.11406, 0.12626, 0.16576, 0.25129, 0.34128, 0.48958, 0.73745, 1.1503, 1.8381", \
            "0.14428, 0.15638, 0.19554, 0.28084, 0.37092, 0.5193, 0.76725, 1.1801, 1.868", \
            "0.18953, 0.20214, 0.24103, 0.32579, 0.41541, 0.5636, 0.81155, 1.2245, 1.9124", \
            "0.25236, 0.26672, 0.30644, 0.39038, 0.47953, 0.62724, 0.87473, 1.2875, 1.9754", \
            "0.33613, 0.35344, 0.39779, 0.48079, 0.56957, 0.7161, 0.96334, 1.3751, 2.0622", \
            "0.44719, 0.46775, 0.52136, 0.60859, 0.69572, 0.84273, 1.0877, 1.4993, 2.184");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.036089, 0.050864, 0.10293, 0.22032, 0.34524, 0.55183, 0.89772, 1.4742, 2.435", \
            "0.036211, 0.05099, 0.10298, 0.22034, 0.34526, 0.55183, 0.89773, 1.4742, 2.435", \
            "0.036348, 0.051128, 0.10308, 0.22036, 0.34526, 0.55184, 0.89773, 1.4742, 2.435", \
            "0.038627, 0.052332, 0.10346, 0.22055, 0.34538, 0.55189, 0.89777, 1.4742, 2.435", \
            "0.045442, 0.057582, 0.10562, 0.22113, 0.34581, 0.55213, 0.89792, 1.4743, 2.435", \
            "0.05807, 0.068985, 0.11146, 0.22325, 0.34724, 0.55289, 0.89862, 1.4745, 2.4352", \
            "0.078061, 0.089313, 0.12653, 0.22912, 0.35042, 0.55551, 0.90191, 1.4766, 2.4357", \
            "0.10857, 0.12087, 0.15786, 0.24679, 0.36032, 0.56043, 0.90572, 1.4802, 2.4404");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.087547, 0.097758, 0.12759, 0.18865, 0.25243, 0.35747, 0.53305, 0.82547, 1.3127", \
            "0.10382, 0.11398, 0.1438, 0.20493, 0.26875, 0.37381, 0.54941, 0.84184, 1.3291", \
            "0.12033, 0.13044, 0.16027, 0.22146, 0.28534, 0.39046, 0.56609, 0.85855, 1.3458", \
            "0.15078, 0.16086, 0.19066, 0.25185, 0.31575, 0.42092, 0.5966, 0.88909, 1.3764", \
            "0.19603, 0.20694, 0.23758, 0.29914, 0.36276, 0.46774, 0.64327, 0.93575, 1.423", \
            "0.25653, 0.26903, 0.30177, 0.36351, 0.42747, 0.53239, 0.70749, 0.99951, 1.4862", \
            "0.33323, 0.34811, 0.38572, 0.44919, 0.51251, 0.61715, 0.79074, 1.0817, 1.568", \
            "0.42757, 0.44526, 0.4908, 0.56146, 0.62547, 0.72911, 0.90487, 1.191, 1.6749");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.031378, 0.040949, 0.07474, 0.15288, 0.23703, 0.37655, 0.61025, 0.99976, 1.6489", \
            "0.031509, 0.041131, 0.074812, 0.15291, 0.23705, 0.37655, 0.61025, 0.99976, 1.6489", \
            "0.031672, 0.041269, 0.074999, 0.15297, 0.23706, 0.37659, 0.61026, 0.99978, 1.649", \
            "0.033715, 0.042855, 0.075807, 0.15327, 0.23718, 0.37668, 0.61033, 0.99981, 1.649", \
            "0.041392, 0.0496, 0.079796, 0.15567, 0.23835, 0.37676, 0.61035, 0.99995, 1.649", \
            "0.054656, 0.062209, 0.089254, 0.16073, 0.24154, 0.37974, 0.6114, 1.0005, 1.6492", \
            "0.075185, 0.082979, 0.10735, 0.17082, 0.24863, 0.38426, 0.6145, 1.0027, 1.6505", \
            "0.10631, 0.11484, 0.13975, 0.1951, 0.26459, 0.39376, 0.62427, 1.0135, 1.6544");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.01357, 0.01404, 0.01482, 0.01529, 0.01544, 0.01554, 0.0156, 0.01564, 0.01567", \
            "0.01324, 0.01363, 0.01438, 0.01494, 0.01514, 0.01527, 0.01536, 0.01541, 0.01545", \
            "0.013, 0.01334, 0.01405, 0.01467, 0.01492, 0.0151, 0.01522, 0.0153, 0.01535", \
            "0.0129, 0.01314, 0.01375, 0.01441, 0.01472, 0.01496, 0.01513, 0.01524, 0.01532", \
            "0.0132, 0.01331, 0.01374, 0.01438, 0.01471, 0.015, 0.01523, 0.01539, 0.0155", \
            "0.01433, 0.01428, 0.01444, 0.01491, 0.01527, 0.01556, 0.01583, 0.01605, 0.0162", \
            "0.01722, 0.0169, 0.01667, 0.01683, 0.01709, 0.01741, 0.01765, 0.01791, 0.01811", \
            "0.02396, 0.023, 0.0221, 0.02179, 0.02183, 0.022, 0.02221, 0.02248, 0.0227");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.01818, 0.0187, 0.01954, 0.02006, 0.02023, 0.02035, 0.02042, 0.02047, 0.02051", \
            "0.01788, 0.01835, 0.01919, 0.01977, 0.01998, 0.02012, 0.02021, 0.02027, 0.02031", \
            "0.01766, 0.01807, 0.01891, 0.01957, 0.01982, 0.01999, 0.02011, 0.02019, 0.02024", \
            "0.01756, 0.01787, 0.01863, 0.01937, 0.01968, 0.01991, 0.02008, 0.02019, 0.02026", \
            "0.01788, 0.01803, 0.01861, 0.01936, 0.01974, 0.02003, 0.02025, 0.0204, 0.02051", \
            "0.01911, 0.01903, 0.01928, 0.0199, 0.02033, 0.02067, 0.02094, 0.02114, 0.02128", \
            "0.02225, 0.02176, 0.02149, 0.02179, 0.02213, 0.02254, 0.02294, 0.02314, 0.02328", \
            "0.02933, 0.02814, 0.02694, 0.02667, 0.02679, 0.02706, 0.02739, 0.02782, 0.02806");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.044206, 0.055744, 0.09419, 0.17915, 0.26931, 0.41835, 0.66783, 1.0836, 1.7765", \
            "0.05682, 0.068421, 0.10697, 0.19199, 0.28218, 0.43122, 0.68072, 1.0965, 1.7894", \
            "0.066878, 0.07973, 0.11888, 0.20404, 0.29428, 0.44336, 0.69287, 1.1087, 1.8016", \
            "0.081191, 0.097322, 0.14225, 0.22824, 0.3186, 0.46776, 0.71733, 1.1332, 1.8261", \
            "0.097964, 0.12059, 0.17919, 0.27635, 0.36739, 0.51682, 0.76655, 1.1825, 1.8755", \
            "0.10692, 0.14175, 0.22656, 0.35417, 0.46063, 0.61444, 0.86472, 1.281, 1.9742", \
            "0.080358, 0.13673, 0.26877, 0.45399, 0.5967, 0.78861, 1.0592, 1.4774, 2.1711", \
            "-0.046872, 0.045046, 0.25823, 0.54663, 0.75768, 1.0245, 1.3763, 1.858, 2.5632");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.036261, 0.051393, 0.10486, 0.22464, 0.35199, 0.56261, 0.91525, 1.503, 2.4825", \
            "0.036858, 0.051664, 0.10484, 0.22464, 0.352, 0.56261, 0.91526, 1.503, 2.4825", \
            "0.040878, 0.054897, 0.10575, 0.2247, 0.35202, 0.56263, 0.91526, 1.503, 2.4825", \
            "0.051511, 0.066059, 0.11301, 0.22588, 0.35213, 0.56268, 0.9153, 1.503, 2.4826", \
            "0.073383, 0.089723, 0.13792, 0.24039, 0.358, 0.56305, 0.91544, 1.5031, 2.4826", \
            "0.11622, 0.13584, 0.18987, 0.29149, 0.39532, 0.58313, 0.91918, 1.5034, 2.4826", \
            "0.19626, 0.22171, 0.28784, 0.4007, 0.50784, 0.67487, 0.97746, 1.5216, 2.4837", \
            "0.34535, 0.37921, 0.46677, 0.6051, 0.7253, 0.90506, 1.1869, 1.6679, 2.5479");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.067212, 0.076899, 0.10614, 0.16712, 0.23109, 0.33658, 0.51301, 0.80693, 1.2967", \
            "0.083726, 0.09343, 0.12267, 0.18365, 0.24762, 0.3531, 0.52953, 0.82345, 1.3132", \
            "0.098445, 0.1082, 0.13753, 0.19853, 0.26251, 0.36801, 0.54444, 0.83836, 1.3281", \
            "0.12045, 0.13062, 0.16063, 0.22192, 0.28583, 0.39135, 0.56787, 0.86172, 1.3515", \
            "0.15069, 0.16162, 0.19275, 0.25492, 0.31884, 0.4244, 0.60092, 0.89484, 1.3847", \
            "0.18988, 0.20233, 0.2358, 0.29913, 0.36367, 0.46874, 0.64558, 0.93945, 1.4293", \
            "0.23788, 0.25304, 0.29126, 0.35769, 0.42315, 0.52888, 0.70503, 0.99893, 1.4889", \
            "0.29242, 0.31203, 0.3588, 0.43259, 0.50038, 0.60899, 0.786, 1.0795, 1.5713");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.029627, 0.040252, 0.07545, 0.1548, 0.24, 0.38126, 0.61787, 1.0123, 1.6695", \
            "0.029756, 0.040402, 0.075531, 0.15483, 0.24003, 0.38127, 0.61788, 1.0123, 1.6695", \
            "0.029856, 0.040522, 0.075702, 0.1549, 0.24007, 0.38128, 0.61788, 1.0123, 1.6696", \
            "0.031171, 0.041602, 0.076566, 0.15525, 0.24021, 0.38135, 0.61792, 1.0123, 1.6696", \
            "0.033967, 0.044103, 0.078257, 0.15632, 0.24092, 0.38192, 0.61816, 1.0124, 1.6696", \
            "0.039388, 0.049106, 0.082065, 0.15861, 0.24265, 0.38321, 0.61897, 1.0131, 1.6699", \
            "0.049047, 0.058778, 0.089862, 0.16314, 0.24576, 0.38556, 0.62072, 1.0152, 1.6714", \
            "0.065172, 0.075159, 0.10555, 0.17435, 0.2525, 0.39098, 0.62588, 1.021, 1.6765");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.27608, 0.30063, 0.35949, 0.058884, 0.051727, 0.049678, 0.048849, 0.048351, 0.048052", \
            "0.29241, 0.31661, 0.37822, 0.078416, 0.06913, 0.067396, 0.066339, 0.065703, 0.065321", \
            "0.30345, 0.32758, 0.38831, 0.099471, 0.089303, 0.086246, 0.08524, 0.084658, 0.084304", \
            "0.32051, 0.344, 0.40438, 0.12105, 0.11605, 0.11372, 0.11155, 0.1111, 0.11106", \
            "0.34519, 0.36785, 0.42608, 0.17045, 0.15893, 0.15261, 0.14863, 0.14665, 0.14524", \
            "0.37961, 0.40102, 0.45714, 0.22091, 0.21383, 0.20349, 0.19909, 0.19575, 0.19369", \
            "0.42703, 0.44609, 0.49815, 0.30568, 0.28686, 0.25588, 0.24643, 0.25967, 0.25826", \
            "0.49523, 0.50877, 0.55457, 0.40927, 0.34682, 0.31697, 0.3202, 0.30352, 0.33273");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.24459, 0.34978, 0.71241, 1.5253, 2.3906, 3.8217, 6.218, 10.212, 16.867", \
            "0.24534, 0.35082, 0.71396, 1.527, 2.3922, 3.8232, 6.2193, 10.212, 16.867", \
            "0.24542, 0.35098, 0.71425, 1.5275, 2.3928, 3.8239, 6.2199, 10.213, 16.868", \
            "0.24577, 0.35132, 0.71447, 1.5278, 2.3932, 3.8244, 6.2205, 10.214, 16.868", \
            "0.24776, 0.35173, 0.71475, 1.528, 2.3935, 3.8247, 6.2209, 10.214, 16.869", \
            "0.25128, 0.35488, 0.7149, 1.5282, 2.3936, 3.8249, 6.2211, 10.214, 16.869", \
            "0.25558, 0.35848, 0.7173, 1.5283, 2.3938, 3.825, 6.2212, 10.215, 16.87", \
            "0.2662, 0.36528, 0.72123, 1.5294, 2.3941, 3.8252, 6.2216, 10.214, 16.87");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.2828, 0.31085, 0.39759, 0.026935, 0.024484, 0.023336, 0.022779, 0.022452, 0.022264", \
            "0.27549, 0.30358, 0.39022, 0.16309, 0.050276, 0.049164, 0.048765, 0.048517, 0.048442", \
            "0.2721, 0.29896, 0.38364, 0.15805, 0.090295, 0.085088, 0.083383, 0.082622, 0.082303", \
            "0.26993, 0.29406, 0.37512, 0.16492, 0.14708, 0.079272, 0.067839, 0.059458, 0.055868", \
            "0.28855, 0.30539, 0.36556, 0.27853, 0.11647, 0.094616, 0.084051, 0.077006, 0.073056", \
            "0.29232, 0.31041, 0.38621, 0.30456, 0.19493, 0.15235, 0.13227, 0.12436, 0.11886", \
            "0.36967, 0.37939, 0.41209, 0.37782, 0.32074, 0.27017, 0.24416, 0.22857, 0.21683", \
            "0.57979, 0.58967, 0.59831, 0.62114, 0.57584, 0.51698, 0.47678, 0.44431, 0.41317");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.00984142, 0.0175113, 0.0437782, 0.102441, 0.164841, 0.268041, 0.440841, 0.728841, 1.20884");
          values ("0.26264, 0.36821, 0.73187, 1.5455, 2.4112, 3.8427, 6.2392, 10.233, 16.889", \
            "0.26446, 0.36911, 0.73207, 1.5457, 2.4114, 3.8428, 6.2394, 10.233, 16.889", \
            "0.27022, 0.37417, 0.73298, 1.5462, 2.4118, 3.8433, 6.2398, 10.233, 16.889", \
            "0.27845, 0.38072, 0.73921, 1.5466, 2.4123, 3.8438, 6.2402, 10.234, 16.889", \
            "0.30133, 0.39945, 0.74811, 1.5538, 2.4151, 3.8439, 6.2405, 10.234, 16.89", \
            "0.35106, 0.44516, 0.78218, 1.5659, 2.4227, 3.8496, 6.2413, 10.235, 16.89", \
            "0.49372, 0.57509, 0.87923, 1.6267, 2.4557, 3.8629, 6.2483, 10.237, 16.89", \
            "0.81138, 0.88651, 1.1509, 1.8216, 2.6045, 3.9526, 6.2853, 10.246, 16.895");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0037491;
      rise_capacitance : 0.00374885;
      fall_capacitance : 0.0037491;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0092215;
      rise_capacitance : 0.00919633;
      fall_capacitance : 0.0092215;
    }
  }
}
