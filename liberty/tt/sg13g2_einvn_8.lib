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
  cell (sg13g2_einvn_8) {
    area : 39.9168;
    cell_leakage_power : 478.381;
    leakage_power () {
      when : "!A&!TE_B&Z";
      value : 726.235;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 204.089;
    }
    leakage_power () {
      when : "A&!TE_B&!Z";
      value : 837.722;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 145.478;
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
      max_capacitance : 2.41799;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.035364, 0.047817, 0.08674, 0.17161, 0.26125, 0.40926, 0.65695, 1.0697, 1.7574", \
            "0.048685, 0.060721, 0.099646, 0.18499, 0.27489, 0.42311, 0.67095, 1.0838, 1.7716", \
            "0.059079, 0.074335, 0.1135, 0.19878, 0.28878, 0.43711, 0.68505, 1.0979, 1.7858", \
            "0.073474, 0.093813, 0.14193, 0.22687, 0.31679, 0.46516, 0.71318, 1.1262, 1.8141", \
            "0.09255, 0.11993, 0.18555, 0.28485, 0.37424, 0.52229, 0.77016, 1.1831, 1.8711", \
            "0.11708, 0.15361, 0.2432, 0.38063, 0.48925, 0.63895, 0.88575, 1.2981, 1.9858", \
            "0.14714, 0.1959, 0.31643, 0.50598, 0.65773, 0.85682, 1.1205, 1.5309, 2.2172", \
            "0.18131, 0.24648, 0.4081, 0.66461, 0.87418, 1.1517, 1.5213, 1.9998, 2.6856");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.030157, 0.04629, 0.09898, 0.2166, 0.34151, 0.54809, 0.89398, 1.4705, 2.4313", \
            "0.03463, 0.047989, 0.098989, 0.21662, 0.34152, 0.54809, 0.89398, 1.4705, 2.4313", \
            "0.044626, 0.055669, 0.10058, 0.21667, 0.34155, 0.5481, 0.89399, 1.4705, 2.4313", \
            "0.058986, 0.074152, 0.11328, 0.21807, 0.34165, 0.54814, 0.89403, 1.4705, 2.4313", \
            "0.081809, 0.10171, 0.1504, 0.23889, 0.34869, 0.54836, 0.89409, 1.4706, 2.4313", \
            "0.11758, 0.14415, 0.2096, 0.31067, 0.40173, 0.5742, 0.89702, 1.4709, 2.4315", \
            "0.17548, 0.21076, 0.29816, 0.43597, 0.5486, 0.70038, 0.97277, 1.4886, 2.4324", \
            "0.27213, 0.3194, 0.43672, 0.62387, 0.77534, 0.97989, 1.2493, 1.6788, 2.5038");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.028089, 0.036775, 0.064073, 0.12407, 0.18754, 0.29238, 0.46783, 0.76017, 1.2474", \
            "0.042319, 0.051634, 0.079011, 0.13936, 0.20301, 0.30799, 0.48353, 0.77593, 1.2632", \
            "0.052639, 0.064976, 0.094417, 0.15471, 0.21844, 0.32349, 0.4991, 0.79154, 1.2788", \
            "0.067332, 0.084281, 0.12354, 0.18555, 0.24921, 0.35428, 0.52995, 0.82245, 1.3097", \
            "0.087395, 0.11087, 0.16568, 0.24683, 0.31173, 0.41657, 0.59208, 0.88455, 1.3718", \
            "0.11381, 0.14623, 0.22341, 0.33824, 0.42704, 0.54286, 0.71759, 1.0096, 1.4966", \
            "0.1472, 0.19193, 0.29942, 0.46226, 0.58954, 0.75336, 0.96777, 1.2619, 1.7473", \
            "0.18742, 0.24868, 0.39746, 0.62547, 0.80628, 1.0414, 1.3486, 1.7408, 2.2536");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.019137, 0.03003, 0.065875, 0.14572, 0.23026, 0.36991, 0.60366, 0.99319, 1.6424", \
            "0.024582, 0.032729, 0.065801, 0.14568, 0.23026, 0.36993, 0.60366, 0.99319, 1.6424", \
            "0.033603, 0.041327, 0.069012, 0.14565, 0.23026, 0.36994, 0.60368, 0.99319, 1.6424", \
            "0.047299, 0.058193, 0.083961, 0.14955, 0.23028, 0.36998, 0.60373, 0.99324, 1.6424", \
            "0.06982, 0.084553, 0.11957, 0.17664, 0.24434, 0.37202, 0.60376, 0.99337, 1.6424", \
            "0.10578, 0.12664, 0.17552, 0.25033, 0.30728, 0.41198, 0.61551, 0.99389, 1.6427", \
            "0.16431, 0.19384, 0.26295, 0.36728, 0.44752, 0.55352, 0.71569, 1.0375, 1.646", \
            "0.26198, 0.30373, 0.40199, 0.54825, 0.66368, 0.81341, 1.0108, 1.2771, 1.7767");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.02871, 0.02966, 0.0309, 0.0316, 0.03182, 0.03197, 0.03208, 0.03214, 0.0322", \
            "0.02747, 0.02807, 0.02943, 0.03068, 0.03119, 0.03157, 0.03184, 0.03202, 0.03213", \
            "0.02755, 0.02783, 0.02879, 0.03006, 0.03071, 0.03122, 0.03161, 0.03187, 0.03205", \
            "0.02855, 0.02844, 0.02864, 0.02948, 0.03012, 0.03073, 0.03124, 0.03163, 0.03189", \
            "0.0316, 0.03096, 0.03009, 0.02981, 0.03001, 0.03042, 0.0309, 0.03135, 0.03169", \
            "0.03911, 0.03767, 0.03518, 0.03307, 0.03214, 0.0316, 0.03143, 0.03152, 0.03172", \
            "0.05613, 0.0535, 0.04843, 0.04314, 0.04032, 0.03773, 0.03556, 0.03408, 0.03323", \
            "0.09274, 0.08861, 0.07966, 0.06911, 0.06282, 0.05646, 0.05035, 0.04483, 0.04054");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("-0.007991, -0.006974, -0.00576, -0.005136, -0.004941, -0.004811, -0.004724, -0.004663, -0.004613", \
            "-0.009611, -0.008745, -0.0071, -0.00583, -0.005354, -0.005018, -0.004789, -0.004635, -0.004527", \
            "-0.009821, -0.009273, -0.007867, -0.006412, -0.005776, -0.005297, -0.004958, -0.004729, -0.004571", \
            "-0.009088, -0.009024, -0.008337, -0.007078, -0.00635, -0.005728, -0.00525, -0.004912, -0.004679", \
            "-0.006227, -0.006795, -0.007346, -0.00709, -0.006625, -0.006068, -0.005546, -0.005128, -0.004821", \
            "0.001214, -0.0002445, -0.002658, -0.004406, -0.004979, -0.005185, -0.005121, -0.004936, -0.004734", \
            "0.01828, 0.0156, 0.01036, 0.005101, 0.002495, 0.0002826, -0.00144, -0.002568, -0.003248", \
            "0.05499, 0.05086, 0.04169, 0.0307, 0.02428, 0.01805, 0.01245, 0.007495, 0.003703");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.038146, 0.049733, 0.087586, 0.17209, 0.26183, 0.41025, 0.65876, 1.0729, 1.7632", \
            "0.052565, 0.06416, 0.102, 0.18649, 0.27623, 0.42464, 0.67315, 1.0873, 1.7776", \
            "0.063294, 0.076558, 0.11482, 0.19932, 0.28906, 0.43747, 0.68598, 1.1002, 1.7904", \
            "0.077976, 0.09484, 0.13909, 0.22406, 0.31385, 0.4623, 0.71081, 1.125, 1.8153", \
            "0.09419, 0.11814, 0.17642, 0.27288, 0.36306, 0.51165, 0.76022, 1.1745, 1.8648", \
            "0.10121, 0.1383, 0.22327, 0.3506, 0.45667, 0.60957, 0.8587, 1.2732, 1.9636", \
            "0.070236, 0.13023, 0.26366, 0.44922, 0.59178, 0.7835, 1.0533, 1.4696, 2.1605", \
            "-0.067772, 0.031129, 0.24749, 0.5382, 0.74977, 1.0165, 1.3697, 1.8504, 2.5527");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.030496, 0.046743, 0.099942, 0.2187, 0.34481, 0.55337, 0.9026, 1.4846, 2.4547", \
            "0.032352, 0.047605, 0.09999, 0.21871, 0.34482, 0.55338, 0.9026, 1.4846, 2.4547", \
            "0.037754, 0.051791, 0.10101, 0.21876, 0.34485, 0.5534, 0.90261, 1.4847, 2.4547", \
            "0.049322, 0.064141, 0.10885, 0.22007, 0.34495, 0.55341, 0.90265, 1.4847, 2.4547", \
            "0.0719, 0.0883, 0.13499, 0.23431, 0.35092, 0.55361, 0.90276, 1.4847, 2.4548", \
            "0.11432, 0.13448, 0.18805, 0.28951, 0.38933, 0.57351, 0.90643, 1.4851, 2.455", \
            "0.19146, 0.21852, 0.28485, 0.39891, 0.50579, 0.668, 0.96396, 1.5029, 2.4555", \
            "0.33186, 0.36955, 0.45943, 0.59932, 0.71928, 0.89971, 1.1843, 1.6535, 2.52");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.07997, 0.089955, 0.11892, 0.17949, 0.24307, 0.34812, 0.52398, 0.81705, 1.3055", \
            "0.096432, 0.10643, 0.1354, 0.19596, 0.25954, 0.36459, 0.54044, 0.83352, 1.322", \
            "0.11292, 0.12297, 0.15197, 0.2125, 0.27608, 0.38112, 0.55698, 0.85005, 1.3385", \
            "0.14128, 0.1518, 0.18134, 0.242, 0.3056, 0.41064, 0.58645, 0.87956, 1.368", \
            "0.18158, 0.19349, 0.22543, 0.28702, 0.35073, 0.45575, 0.6316, 0.92468, 1.4131", \
            "0.23415, 0.24851, 0.2841, 0.34826, 0.41262, 0.51778, 0.69351, 0.98672, 1.4755", \
            "0.29904, 0.31737, 0.35948, 0.42945, 0.49493, 0.59879, 0.77563, 1.0682, 1.5568", \
            "0.37479, 0.39901, 0.45197, 0.53141, 0.60271, 0.70985, 0.8849, 1.1796, 1.6676");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.026243, 0.036407, 0.069996, 0.14779, 0.23205, 0.37227, 0.6074, 0.99934, 1.6526", \
            "0.026563, 0.036603, 0.0701, 0.1478, 0.23206, 0.37228, 0.6074, 0.99934, 1.6526", \
            "0.026814, 0.037052, 0.070161, 0.14786, 0.23212, 0.37229, 0.60742, 0.99935, 1.6526", \
            "0.028728, 0.038718, 0.07164, 0.14833, 0.23234, 0.37239, 0.60746, 0.99939, 1.6526", \
            "0.033856, 0.043491, 0.076462, 0.15039, 0.23352, 0.37285, 0.60771, 0.9994, 1.6527", \
            "0.042441, 0.051794, 0.083132, 0.15588, 0.23615, 0.37382, 0.60883, 0.99993, 1.6527", \
            "0.055795, 0.065147, 0.094335, 0.16526, 0.24252, 0.38032, 0.6101, 1.0018, 1.654", \
            "0.076211, 0.086249, 0.11565, 0.1798, 0.25813, 0.38722, 0.61772, 1.0044, 1.658");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.50473, 0.56032, 0.66613, 0.081481, 0.073428, 0.071008, 0.069779, 0.069169, 0.068784", \
            "0.52377, 0.58076, 0.67787, 0.10191, 0.092251, 0.089447, 0.088084, 0.087407, 0.086996", \
            "0.54307, 0.59884, 0.71323, 0.12028, 0.10897, 0.10706, 0.10601, 0.10537, 0.10498", \
            "0.56609, 0.62065, 0.73387, 0.15819, 0.1434, 0.14178, 0.14075, 0.14012, 0.13973", \
            "0.6008, 0.65433, 0.766, 0.20556, 0.20199, 0.19736, 0.19597, 0.19402, 0.19206", \
            "0.65011, 0.70196, 0.81044, 0.29006, 0.27562, 0.27202, 0.26685, 0.26424, 0.26265", \
            "0.71787, 0.76761, 0.87236, 0.40246, 0.38028, 0.3644, 0.35491, 0.34901, 0.34721", \
            "0.81088, 0.85716, 0.95591, 0.54086, 0.51717, 0.47574, 0.4484, 0.44998, 0.43652");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.46148, 0.68515, 1.4161, 3.0473, 4.779, 7.6421, 12.435, 20.422, 33.733", \
            "0.46415, 0.68812, 1.4192, 3.0499, 4.7811, 7.6438, 12.436, 20.423, 33.734", \
            "0.46466, 0.68876, 1.4201, 3.051, 4.7823, 7.6449, 12.437, 20.424, 33.734", \
            "0.46495, 0.68915, 1.4208, 3.052, 4.7833, 7.6459, 12.438, 20.425, 33.735", \
            "0.46527, 0.68948, 1.4211, 3.0526, 4.7841, 7.6468, 12.439, 20.426, 33.736", \
            "0.46635, 0.6898, 1.4214, 3.0529, 4.7846, 7.6474, 12.44, 20.427, 33.736", \
            "0.47182, 0.69197, 1.4217, 3.0532, 4.7848, 7.6476, 12.44, 20.427, 33.737", \
            "0.47838, 0.69855, 1.4229, 3.0537, 4.7851, 7.6477, 12.44, 20.427, 33.737");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.54633, 0.6121, 0.80125, 0.25319, 0.027242, 0.024747, 0.02425, 0.023474, 0.023679", \
            "0.53531, 0.60142, 0.79166, 0.26492, 0.055167, 0.054174, 0.053559, 0.053186, 0.05296", \
            "0.53109, 0.59735, 0.78753, 0.25867, 0.086678, 0.085192, 0.084525, 0.084114, 0.083863", \
            "0.5318, 0.59538, 0.78052, 0.26063, 0.14951, 0.14811, 0.1473, 0.14679, 0.14647", \
            "0.53924, 0.59877, 0.77589, 0.28783, 0.27765, 0.27512, 0.13896, 0.11433, 0.10851", \
            "0.58456, 0.62531, 0.78304, 0.53968, 0.29855, 0.20165, 0.17706, 0.1659, 0.15799", \
            "0.64566, 0.69417, 0.88357, 0.62123, 0.40067, 0.33709, 0.31117, 0.29022, 0.26982", \
            "0.85685, 0.87957, 0.99426, 0.84407, 0.71223, 0.63059, 0.58211, 0.54535, 0.51808");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0189916, 0.0350756, 0.0876889, 0.205192, 0.329992, 0.536392, 0.881992, 1.45799, 2.41799");
          values ("0.50037, 0.72497, 1.4572, 3.0894, 4.8215, 7.6852, 12.479, 20.467, 33.778", \
            "0.50039, 0.72499, 1.4573, 3.0894, 4.8216, 7.6852, 12.479, 20.467, 33.778", \
            "0.50051, 0.72513, 1.4575, 3.0896, 4.8218, 7.6854, 12.479, 20.467, 33.778", \
            "0.50883, 0.72853, 1.458, 3.0904, 4.8225, 7.6861, 12.48, 20.467, 33.779", \
            "0.52011, 0.74022, 1.4638, 3.0912, 4.823, 7.6866, 12.481, 20.468, 33.779", \
            "0.54594, 0.75829, 1.4752, 3.0966, 4.824, 7.6877, 12.481, 20.469, 33.78", \
            "0.59865, 0.8079, 1.5042, 3.1091, 4.8338, 7.6901, 12.481, 20.468, 33.78", \
            "0.7784, 0.95928, 1.6066, 3.1561, 4.8549, 7.7017, 12.488, 20.469, 33.78");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0245431;
      rise_capacitance : 0.0245421;
      fall_capacitance : 0.0245431;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0146864;
      rise_capacitance : 0.0146703;
      fall_capacitance : 0.0146864;
    }
  }
}
