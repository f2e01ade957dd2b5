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
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    cell_leakage_power : 172.101;
    leakage_power () {
      when : "!A_N&!B&!C&Y";
      value : 192.981;
    }
    leakage_power () {
      when : "!A_N&!B&C&Y";
      value : 128.528;
    }
    leakage_power () {
      when : "!A_N&B&!C&Y";
      value : 128.319;
    }
    leakage_power () {
      when : "!A_N&B&C&!Y";
      value : 267.273;
    }
    leakage_power () {
      when : "A_N&!B&!C&Y";
      value : 231.654;
    }
    leakage_power () {
      when : "A_N&!B&C&Y";
      value : 164.263;
    }
    leakage_power () {
      when : "A_N&B&!C&Y";
      value : 163.383;
    }
    leakage_power () {
      when : "A_N&B&C&Y";
      value : 100.409;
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
      function : "!(!A_N&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036087, 0.04222, 0.053309, 0.077069, 0.10444, 0.14957, 0.22505, 0.35079, 0.56034", \
            "0.050853, 0.056985, 0.068168, 0.091981, 0.11941, 0.16459, 0.2401, 0.36585, 0.57542", \
            "0.061619, 0.067981, 0.079315, 0.10321, 0.13059, 0.17576, 0.25128, 0.37704, 0.5866", \
            "0.077272, 0.084117, 0.09563, 0.11968, 0.1471, 0.1924, 0.2678, 0.39356, 0.60309", \
            "0.099214, 0.10715, 0.11942, 0.14352, 0.17085, 0.21606, 0.29135, 0.417, 0.62641", \
            "0.12909, 0.13883, 0.15319, 0.17836, 0.20591, 0.25092, 0.32644, 0.45192, 0.66094", \
            "0.16931, 0.18143, 0.19942, 0.22837, 0.25701, 0.30306, 0.3795, 0.50548, 0.71477", \
            "0.22385, 0.23892, 0.26194, 0.29865, 0.3315, 0.38002, 0.45911, 0.58896, 0.80085");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.01336, 0.020653, 0.035672, 0.069809, 0.10972, 0.17578, 0.28642, 0.47084, 0.7782", \
            "0.014145, 0.021047, 0.035815, 0.069875, 0.10973, 0.17582, 0.28644, 0.47085, 0.77822", \
            "0.015774, 0.022243, 0.036526, 0.070111, 0.1098, 0.17583, 0.28646, 0.47087, 0.77823", \
            "0.018822, 0.024631, 0.037997, 0.070977, 0.11043, 0.17617, 0.28656, 0.4709, 0.77825", \
            "0.02413, 0.029442, 0.041263, 0.072396, 0.11129, 0.17688, 0.28736, 0.47145, 0.77839", \
            "0.032494, 0.038145, 0.048659, 0.076791, 0.11402, 0.17843, 0.2884, 0.47277, 0.77924", \
            "0.045279, 0.051886, 0.06292, 0.087822, 0.12211, 0.18444, 0.29265, 0.47556, 0.78071", \
            "0.065168, 0.073101, 0.086404, 0.11113, 0.14173, 0.19983, 0.30586, 0.48715, 0.79014");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.051548, 0.065008, 0.090592, 0.14621, 0.2104, 0.31629, 0.49342, 0.78853, 1.2803", \
            "0.064922, 0.078216, 0.10386, 0.15969, 0.22405, 0.33008, 0.50731, 0.80247, 1.2943", \
            "0.074675, 0.088008, 0.11352, 0.16936, 0.2338, 0.33989, 0.51718, 0.81239, 1.3042", \
            "0.088372, 0.10157, 0.12709, 0.18302, 0.24731, 0.35343, 0.53075, 0.826, 1.3179", \
            "0.10705, 0.1204, 0.14558, 0.20126, 0.26575, 0.37201, 0.54968, 0.8449, 1.3368", \
            "0.13088, 0.14527, 0.17063, 0.22586, 0.2901, 0.3961, 0.57402, 0.86982, 1.3614", \
            "0.15893, 0.17553, 0.20275, 0.25839, 0.32282, 0.42903, 0.60642, 0.90213, 1.3958", \
            "0.18895, 0.20841, 0.24017, 0.29901, 0.36461, 0.47262, 0.65175, 0.94784, 1.4403");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026715, 0.043405, 0.076755, 0.15112, 0.23764, 0.3807, 0.62022, 1.0194, 1.6847", \
            "0.026892, 0.043469, 0.076789, 0.15114, 0.23766, 0.38071, 0.62023, 1.0194, 1.6847", \
            "0.027894, 0.044036, 0.076961, 0.15118, 0.23771, 0.38073, 0.62024, 1.0194, 1.6847", \
            "0.029343, 0.04502, 0.07772, 0.15157, 0.23783, 0.38079, 0.62026, 1.0194, 1.6848", \
            "0.032686, 0.047211, 0.078663, 0.15227, 0.23846, 0.38118, 0.62037, 1.0196, 1.6847", \
            "0.039137, 0.052616, 0.081864, 0.15351, 0.23938, 0.38197, 0.62117, 1.0199, 1.6851", \
            "0.04991, 0.063433, 0.090357, 0.15854, 0.24286, 0.3843, 0.6225, 1.0211, 1.686", \
            "0.067644, 0.082045, 0.10865, 0.17197, 0.25365, 0.3938, 0.63016, 1.0253, 1.6877");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003838, 0.004067, 0.004238, 0.004341, 0.004376, 0.004396, 0.00441, 0.004417, 0.004422", \
            "0.003653, 0.003861, 0.004076, 0.004243, 0.004312, 0.004357, 0.004386, 0.004402, 0.004414", \
            "0.003585, 0.00376, 0.003973, 0.004169, 0.004256, 0.004316, 0.004356, 0.004381, 0.004397", \
            "0.003543, 0.003666, 0.003852, 0.004065, 0.004176, 0.004253, 0.004307, 0.004343, 0.004366", \
            "0.003561, 0.003609, 0.003738, 0.003934, 0.004055, 0.004161, 0.00425, 0.004294, 0.004322", \
            "0.003709, 0.003643, 0.003675, 0.00381, 0.003923, 0.00403, 0.004142, 0.004227, 0.004278", \
            "0.004153, 0.003892, 0.003758, 0.003761, 0.003825, 0.003917, 0.004019, 0.004119, 0.004204", \
            "0.005188, 0.004639, 0.004188, 0.003935, 0.003878, 0.003886, 0.003938, 0.00402, 0.004103");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005819, 0.006012, 0.006183, 0.006304, 0.006349, 0.006377, 0.006394, 0.006405, 0.006412", \
            "0.005644, 0.005805, 0.005993, 0.006171, 0.006252, 0.00631, 0.006349, 0.006373, 0.00639", \
            "0.005586, 0.005722, 0.0059, 0.006094, 0.006193, 0.006267, 0.00632, 0.006354, 0.006376", \
            "0.005558, 0.005655, 0.005806, 0.005999, 0.006114, 0.006209, 0.006277, 0.006324, 0.006355", \
            "0.005583, 0.005629, 0.005732, 0.005899, 0.006015, 0.006125, 0.006234, 0.006295, 0.006337", \
            "0.005703, 0.00568, 0.005712, 0.005821, 0.00592, 0.006027, 0.006141, 0.006254, 0.006316", \
            "0.006029, 0.005886, 0.005809, 0.005813, 0.005866, 0.005948, 0.006046, 0.006153, 0.006258", \
            "0.006872, 0.006448, 0.00617, 0.005988, 0.005941, 0.005947, 0.005996, 0.006073, 0.006168");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020297, 0.026059, 0.037051, 0.060872, 0.088298, 0.13348, 0.20901, 0.33479, 0.54436", \
            "0.032981, 0.040834, 0.052669, 0.076532, 0.10402, 0.14925, 0.22481, 0.35061, 0.5602", \
            "0.040711, 0.051104, 0.066835, 0.092344, 0.11983, 0.16507, 0.24064, 0.36646, 0.57605", \
            "0.050808, 0.064888, 0.086601, 0.12134, 0.15134, 0.19669, 0.27218, 0.39799, 0.60756", \
            "0.06281, 0.082044, 0.11221, 0.16155, 0.20444, 0.25941, 0.33581, 0.4615, 0.67092", \
            "0.074788, 0.10108, 0.14277, 0.21224, 0.27393, 0.35381, 0.45644, 0.58913, 0.79852", \
            "0.081944, 0.11781, 0.17508, 0.27164, 0.35863, 0.47325, 0.62285, 0.81327, 1.0533", \
            "0.07367, 0.12234, 0.2006, 0.33355, 0.45442, 0.61549, 0.82912, 1.1063, 1.4588");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014632, 0.022107, 0.037447, 0.071721, 0.11165, 0.17774, 0.2884, 0.47285, 0.78026", \
            "0.023225, 0.028542, 0.040485, 0.071951, 0.11168, 0.17775, 0.28843, 0.47287, 0.78028", \
            "0.031305, 0.038179, 0.049036, 0.076148, 0.11265, 0.17782, 0.28844, 0.4729, 0.78029", \
            "0.044318, 0.053778, 0.068196, 0.092682, 0.1232, 0.18127, 0.28846, 0.47289, 0.7803", \
            "0.065, 0.078458, 0.098751, 0.13146, 0.16027, 0.2078, 0.30073, 0.47375, 0.78044", \
            "0.097722, 0.11721, 0.14641, 0.19299, 0.23365, 0.28656, 0.36269, 0.50944, 0.78718", \
            "0.15038, 0.17869, 0.22095, 0.288, 0.34625, 0.42168, 0.5201, 0.65006, 0.87986", \
            "0.23791, 0.27889, 0.34013, 0.43702, 0.52082, 0.62919, 0.77022, 0.95185, 1.1867");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.040092, 0.053255, 0.078603, 0.13409, 0.19824, 0.30413, 0.48126, 0.77636, 1.2681", \
            "0.050803, 0.064015, 0.089528, 0.14535, 0.20976, 0.31586, 0.49314, 0.78836, 1.2802", \
            "0.058822, 0.074405, 0.10065, 0.15658, 0.22111, 0.32733, 0.50475, 0.80006, 1.292", \
            "0.070842, 0.090162, 0.12154, 0.17951, 0.24404, 0.3504, 0.52794, 0.82338, 1.3154", \
            "0.088646, 0.11385, 0.15379, 0.22334, 0.2912, 0.39756, 0.57515, 0.8706, 1.3626", \
            "0.11726, 0.15006, 0.20193, 0.29089, 0.37445, 0.49259, 0.6712, 0.96631, 1.4581", \
            "0.16272, 0.20606, 0.27435, 0.39043, 0.49825, 0.64696, 0.85644, 1.1603, 1.6512", \
            "0.23374, 0.29153, 0.38277, 0.53724, 0.67932, 0.8732, 1.1414, 1.513, 2.041");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.02658, 0.043376, 0.076749, 0.15112, 0.23764, 0.3807, 0.62022, 1.0194, 1.6847", \
            "0.028647, 0.044148, 0.076809, 0.15115, 0.23766, 0.38072, 0.62023, 1.0194, 1.6847", \
            "0.034518, 0.048735, 0.078933, 0.1512, 0.2377, 0.38074, 0.62026, 1.0194, 1.6847", \
            "0.044842, 0.060668, 0.088856, 0.15524, 0.23821, 0.38076, 0.62026, 1.0194, 1.6847", \
            "0.06463, 0.082271, 0.11335, 0.17533, 0.25038, 0.38436, 0.62037, 1.0196, 1.6847", \
            "0.097388, 0.11897, 0.15549, 0.22485, 0.29746, 0.41606, 0.63375, 1.0204, 1.685", \
            "0.14905, 0.17749, 0.2241, 0.30779, 0.39129, 0.51564, 0.71103, 1.0613, 1.6927", \
            "0.23486, 0.27291, 0.3351, 0.44284, 0.54529, 0.69232, 0.9098, 1.2397, 1.8029");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003424, 0.003542, 0.00365, 0.003736, 0.003773, 0.003803, 0.003826, 0.003846, 0.003864", \
            "0.003301, 0.003372, 0.003485, 0.003616, 0.003687, 0.003744, 0.003788, 0.003823, 0.00385", \
            "0.003443, 0.003441, 0.003488, 0.003588, 0.003657, 0.003719, 0.00377, 0.003811, 0.003842", \
            "0.003958, 0.003841, 0.003743, 0.003707, 0.003722, 0.003755, 0.003788, 0.00382, 0.003846", \
            "0.005302, 0.005034, 0.004697, 0.004347, 0.00418, 0.004064, 0.003999, 0.003955, 0.003932", \
            "0.008355, 0.007912, 0.007263, 0.006385, 0.005818, 0.005307, 0.004892, 0.004583, 0.004356", \
            "0.01482, 0.0142, 0.0132, 0.01163, 0.01041, 0.00911, 0.007868, 0.006797, 0.005947", \
            "0.02813, 0.02733, 0.02597, 0.02362, 0.02157, 0.01907, 0.0163, 0.01356, 0.01111");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005524, 0.005668, 0.005806, 0.005915, 0.00596, 0.005991, 0.006012, 0.006025, 0.006034", \
            "0.005299, 0.005404, 0.005552, 0.005727, 0.005821, 0.005896, 0.005949, 0.005986, 0.006009", \
            "0.005268, 0.005336, 0.005447, 0.005614, 0.005723, 0.00582, 0.005896, 0.00595, 0.005987", \
            "0.005428, 0.005425, 0.005457, 0.005548, 0.005636, 0.005735, 0.005826, 0.005899, 0.005952", \
            "0.006284, 0.006103, 0.005937, 0.005815, 0.005784, 0.005794, 0.005838, 0.00589, 0.005938", \
            "0.008933, 0.008414, 0.00781, 0.007175, 0.006822, 0.006529, 0.006318, 0.006191, 0.006118", \
            "0.01506, 0.01416, 0.01292, 0.01134, 0.01032, 0.009331, 0.008435, 0.007697, 0.007145", \
            "0.02801, 0.0267, 0.02471, 0.02176, 0.0196, 0.01732, 0.01504, 0.01288, 0.011");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021807, 0.027766, 0.038977, 0.063049, 0.090632, 0.13596, 0.21162, 0.3375, 0.54715", \
            "0.035835, 0.043141, 0.054647, 0.078742, 0.10636, 0.15172, 0.22739, 0.35328, 0.56294", \
            "0.044995, 0.054607, 0.06951, 0.094608, 0.12223, 0.16756, 0.24323, 0.36913, 0.57879", \
            "0.057304, 0.070304, 0.090809, 0.12432, 0.15379, 0.19921, 0.27483, 0.40067, 0.61031", \
            "0.072763, 0.090444, 0.11886, 0.16632, 0.20815, 0.26224, 0.33847, 0.46426, 0.6737", \
            "0.090464, 0.11441, 0.1534, 0.21997, 0.27999, 0.35843, 0.4599, 0.59196, 0.80138", \
            "0.10784, 0.14011, 0.19308, 0.28478, 0.36895, 0.48108, 0.62858, 0.81738, 1.0563", \
            "0.11883, 0.16217, 0.23368, 0.35839, 0.47403, 0.63024, 0.83976, 1.1136, 1.4639");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017226, 0.024912, 0.040298, 0.074596, 0.11457, 0.1807, 0.29143, 0.47594, 0.78341", \
            "0.024828, 0.030204, 0.042766, 0.07477, 0.1146, 0.18072, 0.29144, 0.47596, 0.78342", \
            "0.033132, 0.039777, 0.05069, 0.078588, 0.11538, 0.18078, 0.29147, 0.47598, 0.78344", \
            "0.046615, 0.055709, 0.069823, 0.094354, 0.12544, 0.18398, 0.29151, 0.47599, 0.78348", \
            "0.067902, 0.0809, 0.10074, 0.13302, 0.16174, 0.21, 0.30315, 0.47682, 0.78361", \
            "0.1011, 0.11996, 0.14863, 0.1948, 0.23518, 0.28802, 0.36444, 0.51182, 0.79005", \
            "0.15365, 0.18099, 0.2225, 0.28923, 0.34752, 0.42308, 0.52142, 0.65147, 0.88222", \
            "0.24, 0.27956, 0.3395, 0.43562, 0.51956, 0.62856, 0.77034, 0.95266, 1.1878");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043456, 0.056609, 0.081942, 0.1374, 0.20156, 0.30744, 0.48457, 0.77967, 1.2714", \
            "0.054007, 0.067105, 0.092582, 0.14838, 0.21278, 0.31886, 0.49615, 0.79136, 1.2832", \
            "0.061847, 0.076271, 0.10204, 0.15789, 0.2224, 0.3286, 0.50602, 0.80132, 1.2932", \
            "0.072913, 0.089746, 0.11899, 0.17638, 0.24088, 0.34724, 0.52479, 0.82023, 1.3122", \
            "0.08772, 0.10948, 0.14505, 0.21083, 0.27845, 0.38477, 0.5624, 0.85791, 1.35", \
            "0.10818, 0.13778, 0.18424, 0.26485, 0.34366, 0.45988, 0.63915, 0.93435, 1.4262", \
            "0.14236, 0.18158, 0.24309, 0.34726, 0.44462, 0.58251, 0.78531, 1.0902, 1.5809", \
            "0.19515, 0.24776, 0.3305, 0.46953, 0.5967, 0.77058, 1.0154, 1.3687, 1.8935");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026585, 0.043375, 0.076747, 0.15112, 0.23764, 0.3807, 0.62022, 1.0194, 1.6847", \
            "0.02741, 0.043532, 0.07679, 0.15114, 0.23767, 0.38071, 0.62023, 1.0194, 1.6847", \
            "0.031141, 0.046403, 0.077998, 0.15119, 0.23767, 0.38074, 0.62026, 1.0194, 1.6847", \
            "0.038337, 0.054614, 0.08489, 0.15417, 0.2382, 0.38077, 0.62026, 1.0195, 1.6847", \
            "0.055198, 0.071998, 0.10334, 0.16933, 0.2478, 0.3841, 0.62054, 1.0196, 1.6848", \
            "0.089747, 0.10773, 0.1404, 0.20833, 0.28447, 0.40961, 0.63277, 1.0215, 1.6851", \
            "0.14423, 0.16739, 0.20694, 0.28172, 0.3615, 0.48835, 0.69528, 1.0573, 1.6946", \
            "0.2308, 0.26179, 0.31459, 0.40872, 0.50055, 0.6376, 0.85377, 1.201, 1.7875");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006082, 0.006141, 0.0062, 0.006256, 0.006289, 0.006323, 0.006357, 0.006392, 0.00643", \
            "0.00599, 0.00603, 0.006095, 0.006178, 0.006229, 0.006276, 0.006322, 0.006365, 0.006407", \
            "0.006125, 0.006112, 0.006129, 0.006182, 0.006226, 0.006271, 0.006316, 0.00636, 0.006402", \
            "0.006624, 0.006516, 0.00641, 0.006342, 0.00633, 0.006339, 0.006358, 0.006385, 0.006416", \
            "0.007967, 0.007717, 0.007392, 0.007031, 0.006844, 0.006701, 0.006611, 0.006551, 0.006523", \
            "0.0111, 0.01067, 0.01003, 0.009151, 0.008567, 0.008026, 0.007576, 0.007236, 0.006988", \
            "0.01785, 0.01724, 0.01623, 0.01462, 0.01336, 0.012, 0.0107, 0.009564, 0.00866", \
            "0.03184, 0.03104, 0.02965, 0.02722, 0.02508, 0.02245, 0.01953, 0.01663, 0.01404");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00555, 0.005694, 0.005831, 0.005938, 0.005983, 0.006013, 0.006034, 0.006047, 0.006055", \
            "0.005304, 0.005416, 0.005569, 0.005746, 0.005842, 0.005916, 0.00597, 0.006007, 0.00603", \
            "0.00524, 0.005322, 0.005447, 0.005623, 0.005737, 0.005837, 0.005915, 0.00597, 0.006007", \
            "0.005285, 0.005318, 0.005386, 0.005513, 0.005619, 0.005729, 0.005831, 0.00591, 0.005967", \
            "0.005858, 0.005754, 0.005676, 0.005647, 0.005668, 0.005721, 0.005797, 0.005871, 0.005934", \
            "0.008237, 0.00779, 0.007282, 0.006782, 0.006523, 0.00632, 0.006184, 0.006113, 0.006078", \
            "0.01458, 0.0137, 0.01246, 0.01088, 0.009903, 0.008995, 0.008196, 0.007548, 0.007066", \
            "0.02826, 0.02696, 0.02496, 0.02193, 0.01965, 0.01727, 0.01494, 0.01281, 0.01098");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029531;
      rise_capacitance : 0.00295295;
      fall_capacitance : 0.0029531;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.002483, 0.002587, 0.00304, 0.00417, 0.006741, 0.01226, 0.02374");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004716, 0.004885, 0.005364, 0.006522, 0.009117, 0.01465, 0.02614");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00390125;
      rise_capacitance : 0.00390125;
      fall_capacitance : 0.00383239;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00295, -0.00295, -0.00295, -0.00295, -0.00295, -0.002949, -0.002949");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003542, 0.003542, 0.003542, 0.003543, 0.003544, 0.003545, 0.003547");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00389405;
      rise_capacitance : 0.00389405;
      fall_capacitance : 0.0038173;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002999, 0.002977, 0.002975, 0.002974, 0.002973, 0.002973, 0.002973");
        }
      }
    }
  }
}
