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
  cell (sg13g2_nor2b_2) {
    area : 12.7008;
    cell_leakage_power : 1067.33;
    leakage_power () {
      when : "!A&!B_N&!Y";
      value : 1362.62;
    }
    leakage_power () {
      when : "!A&B_N&Y";
      value : 933.426;
    }
    leakage_power () {
      when : "A&!B_N&!Y";
      value : 598.493;
    }
    leakage_power () {
      when : "A&B_N&!Y";
      value : 1374.77;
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
      function : "!A&B_N";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.039031, 0.073535, 0.12912, 0.25088, 0.39195, 0.62497, 1.0149, 1.6648, 2.7477", \
            "0.052946, 0.086379, 0.14228, 0.2647, 0.40611, 0.63938, 1.0295, 1.6794, 2.7625", \
            "0.065219, 0.10087, 0.15648, 0.279, 0.4206, 0.65404, 1.0443, 1.6944, 2.7774", \
            "0.081429, 0.12932, 0.18588, 0.30808, 0.44976, 0.68337, 1.0738, 1.724, 2.8072", \
            "0.10273, 0.16958, 0.24433, 0.36806, 0.50936, 0.74284, 1.1333, 1.7837, 2.867", \
            "0.12957, 0.22226, 0.3283, 0.4883, 0.6313, 0.8639, 1.2537, 1.9039, 2.9872", \
            "0.16252, 0.28835, 0.437, 0.66558, 0.85945, 1.1095, 1.4977, 2.1462, 3.2285", \
            "0.20108, 0.36974, 0.57306, 0.8951, 1.1731, 1.5292, 1.9885, 2.6367, 3.7157");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.030799, 0.074802, 0.14944, 0.31589, 0.50963, 0.83006, 1.3666, 2.2608, 3.7511", \
            "0.033108, 0.074613, 0.14944, 0.3159, 0.50965, 0.83007, 1.3666, 2.2608, 3.7512", \
            "0.042801, 0.077021, 0.14936, 0.31592, 0.50968, 0.83009, 1.3666, 2.2608, 3.7512", \
            "0.058571, 0.091829, 0.15356, 0.31599, 0.50969, 0.83012, 1.3666, 2.2608, 3.7512", \
            "0.082911, 0.12774, 0.18176, 0.32227, 0.50973, 0.83028, 1.3667, 2.2609, 3.7512", \
            "0.12072, 0.18347, 0.25414, 0.37442, 0.53395, 0.83257, 1.367, 2.2611, 3.7513", \
            "0.18078, 0.26821, 0.36833, 0.52029, 0.65768, 0.9048, 1.384, 2.2616, 3.7513", \
            "0.28115, 0.39967, 0.54061, 0.757, 0.94062, 1.1827, 1.5716, 2.3315, 3.753");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.022869, 0.037496, 0.06075, 0.11167, 0.17068, 0.26818, 0.43137, 0.7033, 1.1565", \
            "0.038535, 0.054974, 0.078483, 0.12972, 0.18887, 0.28646, 0.44971, 0.72168, 1.1749", \
            "0.049327, 0.071949, 0.09647, 0.14777, 0.20701, 0.30466, 0.46795, 0.73995, 1.1932", \
            "0.064774, 0.097602, 0.13136, 0.18384, 0.24311, 0.34083, 0.50418, 0.77623, 1.2295", \
            "0.085716, 0.13442, 0.18509, 0.25587, 0.31619, 0.41371, 0.57701, 0.84904, 1.3023", \
            "0.11247, 0.18435, 0.26105, 0.36894, 0.4549, 0.56086, 0.72352, 0.99535, 1.4485", \
            "0.14477, 0.2487, 0.36319, 0.52805, 0.66005, 0.82045, 1.0177, 1.2893, 1.7414", \
            "0.18102, 0.32796, 0.49474, 0.74216, 0.94431, 1.1918, 1.4948, 1.8635, 2.331");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01119, 0.028992, 0.059449, 0.12746, 0.20663, 0.33758, 0.55684, 0.92227, 1.5313", \
            "0.017858, 0.030493, 0.05949, 0.12748, 0.20664, 0.33759, 0.55685, 0.92228, 1.5313", \
            "0.026045, 0.037802, 0.061792, 0.12751, 0.20666, 0.33761, 0.55687, 0.92229, 1.5313", \
            "0.040181, 0.056448, 0.075348, 0.13068, 0.20672, 0.33763, 0.55686, 0.9223, 1.5313", \
            "0.063678, 0.088347, 0.11352, 0.15582, 0.21826, 0.33903, 0.55711, 0.92242, 1.5314", \
            "0.10159, 0.14053, 0.179, 0.23259, 0.27944, 0.37384, 0.56575, 0.92293, 1.5316", \
            "0.16286, 0.22367, 0.28486, 0.36731, 0.43244, 0.51459, 0.65636, 0.95735, 1.5324", \
            "0.26486, 0.35666, 0.45304, 0.58463, 0.68606, 0.80794, 0.96026, 1.178, 1.6437");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.005965, 0.006294, 0.006455, 0.006549, 0.006584, 0.006607, 0.006623, 0.006635, 0.006648", \
            "0.005764, 0.006004, 0.006219, 0.006405, 0.006487, 0.006544, 0.006583, 0.006611, 0.006633", \
            "0.005748, 0.005903, 0.00609, 0.0063, 0.006407, 0.006489, 0.006547, 0.006588, 0.006619", \
            "0.005826, 0.005874, 0.005984, 0.00617, 0.006293, 0.006401, 0.006486, 0.006548, 0.006594", \
            "0.006114, 0.006023, 0.006013, 0.00609, 0.006184, 0.006295, 0.0064, 0.006485, 0.006551", \
            "0.006862, 0.006567, 0.006376, 0.006249, 0.006231, 0.006265, 0.006338, 0.006422, 0.0065", \
            "0.008618, 0.007988, 0.007503, 0.00703, 0.006785, 0.006607, 0.006509, 0.00649, 0.006516", \
            "0.01251, 0.01136, 0.01036, 0.009285, 0.00863, 0.008024, 0.00751, 0.007131, 0.006898");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("-0.0006947, -0.0002662, -9.533e-5, -7.453e-6, 2.248e-5, 4.265e-5, 5.789e-5, 7.201e-5, 8.852e-5", \
            "-0.001003, -0.0005892, -0.0002942, -9.114e-5, -1.361e-5, 3.857e-5, 7.451e-5, 0.0001015, 0.0001259", \
            "-0.001072, -0.0007583, -0.0004491, -0.000187, -7.559e-5, 2.083e-6, 5.582e-5, 9.435e-5, 0.0001261", \
            "-0.001029, -0.0008768, -0.000629, -0.0003342, -0.0001836, -6.989e-5, 1.165e-5, 6.938e-5, 0.0001137", \
            "-0.0007393, -0.0007875, -0.0007019, -0.0004809, -0.0003181, -0.0001731, -5.989e-5, 2.374e-5, 8.646e-5", \
            "5.986e-5, -0.0002319, -0.0003916, -0.0004163, -0.0003454, -0.0002351, -0.0001182, -2.183e-5, 5.539e-5", \
            "0.001913, 0.001298, 0.0007972, 0.0003402, 0.0001465, 4.68e-5, 2.793e-5, 5.756e-5, 9.917e-5", \
            "0.005921, 0.004889, 0.003893, 0.002758, 0.002079, 0.001485, 0.001023, 0.0007109, 0.0005248");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10469, 0.13891, 0.19434, 0.316, 0.45701, 0.68997, 1.0799, 1.7297, 2.8126", \
            "0.12204, 0.15605, 0.2114, 0.33319, 0.47428, 0.70729, 1.0972, 1.747, 2.83", \
            "0.13988, 0.17375, 0.22912, 0.35095, 0.49212, 0.72521, 1.1152, 1.7651, 2.848", \
            "0.17377, 0.20759, 0.26291, 0.38477, 0.52599, 0.75918, 1.1493, 1.7992, 2.8822", \
            "0.22703, 0.26183, 0.31725, 0.43912, 0.58069, 0.81378, 1.2039, 1.8539, 2.937", \
            "0.30241, 0.34016, 0.3961, 0.51798, 0.65956, 0.89267, 1.2822, 1.9322, 3.0152", \
            "0.40383, 0.4482, 0.50689, 0.6288, 0.77011, 1.0036, 1.3931, 2.0425, 3.1256", \
            "0.53704, 0.59265, 0.65925, 0.78366, 0.92458, 1.1577, 1.5482, 2.198, 3.2794");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.032907, 0.075408, 0.14954, 0.31589, 0.50963, 0.83006, 1.3666, 2.2608, 3.7511", \
            "0.032922, 0.075436, 0.14958, 0.3159, 0.50965, 0.83008, 1.3666, 2.2608, 3.7512", \
            "0.032961, 0.075451, 0.14958, 0.31593, 0.50966, 0.8301, 1.3666, 2.2608, 3.7512", \
            "0.033345, 0.075566, 0.14959, 0.31601, 0.5097, 0.8301, 1.3666, 2.2608, 3.7512", \
            "0.036533, 0.077098, 0.15006, 0.31596, 0.50981, 0.83027, 1.3667, 2.2609, 3.7512", \
            "0.044117, 0.081764, 0.15204, 0.31655, 0.51012, 0.83029, 1.367, 2.2611, 3.7512", \
            "0.05905, 0.093803, 0.15843, 0.31826, 0.51078, 0.83089, 1.3675, 2.2615, 3.7518", \
            "0.084536, 0.1178, 0.17618, 0.32533, 0.51351, 0.83213, 1.3683, 2.2623, 3.7525");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.091759, 0.10947, 0.13497, 0.18753, 0.24724, 0.34526, 0.50884, 0.78106, 1.2345", \
            "0.10863, 0.12635, 0.15187, 0.20446, 0.26418, 0.36221, 0.52579, 0.79802, 1.2514", \
            "0.12599, 0.14375, 0.16934, 0.22195, 0.28169, 0.37973, 0.54333, 0.81556, 1.269", \
            "0.15921, 0.17708, 0.20278, 0.25545, 0.31526, 0.41332, 0.57693, 0.84918, 1.3026", \
            "0.21062, 0.23, 0.25668, 0.30979, 0.36967, 0.46778, 0.63129, 0.90346, 1.3568", \
            "0.28055, 0.30276, 0.3313, 0.38543, 0.4457, 0.54419, 0.70791, 0.97962, 1.4328", \
            "0.36912, 0.39652, 0.42928, 0.48612, 0.54639, 0.64437, 0.80819, 1.0812, 1.5337", \
            "0.47498, 0.51029, 0.55113, 0.61546, 0.67777, 0.77575, 0.93873, 1.2108, 1.6658");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.026853, 0.044737, 0.074338, 0.14125, 0.2201, 0.35103, 0.57045, 0.9361, 1.5454", \
            "0.026899, 0.044786, 0.074382, 0.14127, 0.22012, 0.35105, 0.57046, 0.93611, 1.5454", \
            "0.026997, 0.044852, 0.074473, 0.1413, 0.22016, 0.35106, 0.57047, 0.93612, 1.5454", \
            "0.028171, 0.045519, 0.074763, 0.14157, 0.22023, 0.35116, 0.57049, 0.93616, 1.5454", \
            "0.034339, 0.050934, 0.07867, 0.14318, 0.22101, 0.35156, 0.57069, 0.93619, 1.5455", \
            "0.045714, 0.061631, 0.08718, 0.14878, 0.22504, 0.35424, 0.57266, 0.9368, 1.5455", \
            "0.064793, 0.081538, 0.10464, 0.16016, 0.23252, 0.35886, 0.57624, 0.94088, 1.5472", \
            "0.093938, 0.11441, 0.13745, 0.18592, 0.2507, 0.36993, 0.58294, 0.94592, 1.5532");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.006447, 0.006649, 0.006781, 0.006859, 0.006882, 0.006896, 0.006905, 0.006913, 0.006922", \
            "0.006436, 0.006608, 0.006733, 0.006828, 0.006864, 0.006885, 0.006898, 0.006909, 0.006919", \
            "0.006403, 0.006555, 0.006677, 0.006785, 0.006834, 0.006866, 0.006887, 0.006902, 0.006916", \
            "0.006354, 0.006489, 0.006606, 0.006726, 0.006786, 0.006833, 0.006866, 0.00689, 0.006908", \
            "0.006304, 0.006424, 0.006532, 0.006655, 0.006727, 0.006789, 0.006836, 0.006872, 0.006899", \
            "0.006264, 0.006365, 0.006462, 0.006581, 0.006657, 0.00673, 0.006797, 0.006847, 0.006884", \
            "0.006249, 0.006321, 0.006401, 0.006508, 0.006584, 0.006662, 0.006737, 0.006808, 0.006862", \
            "0.006316, 0.006315, 0.006364, 0.006447, 0.006515, 0.00659, 0.006668, 0.006744, 0.006817");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.003682, 0.003835, 0.003924, 0.003997, 0.004038, 0.004078, 0.004119, 0.004163, 0.004211", \
            "0.003638, 0.003795, 0.003899, 0.003983, 0.004027, 0.004069, 0.004113, 0.004157, 0.004205", \
            "0.003578, 0.003738, 0.00386, 0.003964, 0.004017, 0.004065, 0.004111, 0.004159, 0.004209", \
            "0.003514, 0.003671, 0.00381, 0.003943, 0.004012, 0.004071, 0.004125, 0.004177, 0.00423", \
            "0.003484, 0.003613, 0.003755, 0.003909, 0.003997, 0.004073, 0.004137, 0.004196, 0.004254", \
            "0.00352, 0.003595, 0.003712, 0.003869, 0.003968, 0.00406, 0.004147, 0.004214, 0.004277", \
            "0.003675, 0.003664, 0.003721, 0.003846, 0.003942, 0.004039, 0.004135, 0.004226, 0.004301", \
            "0.004039, 0.003883, 0.003836, 0.003878, 0.003945, 0.00403, 0.004123, 0.004217, 0.004321");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00626276;
      rise_capacitance : 0.00626247;
      fall_capacitance : 0.00626276;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0009682, -0.0009681, -0.000968, -0.0009678, -0.0009675, -0.0009668, -0.0009654");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0009807, 0.0009808, 0.0009809, 0.0009811, 0.0009816, 0.0009824, 0.000984");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00313086;
      rise_capacitance : 0.00313069;
      fall_capacitance : 0.00313086;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002797, 0.002572, 0.002535, 0.00259, 0.002848, 0.003539, 0.005163");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.005877, 0.005672, 0.005611, 0.00563, 0.005836, 0.006455, 0.007985");
        }
      }
    }
  }
}
