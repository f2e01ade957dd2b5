/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; search inside ngspice closed to 1 ps */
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
  lu_table_template (CONSTRAINT_4x4_impulse_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_impulse_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 1680.15;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 1631.57;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 1374.67;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 1835.28;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 2103.74;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 1545.61;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 1590.05;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.25944, 0.2755, 0.30311, 0.36192, 0.42957, 0.54105, 0.72748, 1.0381, 1.5556", \
            "0.27652, 0.29258, 0.32022, 0.37899, 0.44664, 0.55812, 0.74455, 1.0551, 1.5727", \
            "0.29402, 0.31009, 0.33772, 0.39649, 0.46416, 0.57564, 0.76207, 1.0726, 1.5902", \
            "0.32477, 0.34084, 0.36848, 0.42729, 0.49492, 0.60686, 0.79328, 1.1038, 1.6214", \
            "0.3714, 0.38747, 0.41511, 0.47403, 0.54159, 0.65322, 0.84062, 1.1512, 1.6687", \
            "0.43812, 0.45419, 0.48182, 0.54072, 0.60853, 0.72, 0.90706, 1.2189, 1.7374", \
            "0.53147, 0.54755, 0.57517, 0.63406, 0.70185, 0.81336, 1.0003, 1.312, 1.8323", \
            "0.66115, 0.67728, 0.70491, 0.7638, 0.83158, 0.94333, 1.1299, 1.4409, 1.9599");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025316, 0.041409, 0.076376, 0.15801, 0.25407, 0.41329, 0.68006, 1.1248, 1.8659", \
            "0.025319, 0.041416, 0.076412, 0.15804, 0.2541, 0.41331, 0.68008, 1.1248, 1.866", \
            "0.025319, 0.041428, 0.076407, 0.15806, 0.25414, 0.41332, 0.68009, 1.1248, 1.866", \
            "0.025321, 0.041424, 0.07641, 0.15805, 0.25412, 0.41332, 0.68014, 1.1248, 1.866", \
            "0.025328, 0.041429, 0.076389, 0.15806, 0.25418, 0.41337, 0.68022, 1.1249, 1.866", \
            "0.025346, 0.041446, 0.076413, 0.15807, 0.25413, 0.41336, 0.68028, 1.1251, 1.8662", \
            "0.025402, 0.041486, 0.07643, 0.15802, 0.25415, 0.41334, 0.68029, 1.1249, 1.8665", \
            "0.025671, 0.041662, 0.076496, 0.1581, 0.25413, 0.41342, 0.6802, 1.1248, 1.8665");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22816, 0.24358, 0.26848, 0.31903, 0.3766, 0.47138, 0.62982, 0.89375, 1.3335", \
            "0.24503, 0.26045, 0.28537, 0.3359, 0.39347, 0.48824, 0.64669, 0.91061, 1.3504", \
            "0.26224, 0.27766, 0.30259, 0.35312, 0.41071, 0.50547, 0.66392, 0.92784, 1.3676", \
            "0.29246, 0.30788, 0.33281, 0.38335, 0.44089, 0.53594, 0.69438, 0.9583, 1.3981", \
            "0.33724, 0.35267, 0.37759, 0.42823, 0.48569, 0.58051, 0.74014, 1.004, 1.4438", \
            "0.39836, 0.41378, 0.43871, 0.48935, 0.54707, 0.64187, 0.8016, 1.0679, 1.5075", \
            "0.47824, 0.49368, 0.51861, 0.56927, 0.62697, 0.72162, 0.88145, 1.1471, 1.5867", \
            "0.57815, 0.59363, 0.6186, 0.66929, 0.72699, 0.82205, 0.98122, 1.2462, 1.687");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023197, 0.036756, 0.064348, 0.12851, 0.20472, 0.33152, 0.54413, 0.89857, 1.4893", \
            "0.023203, 0.036769, 0.064369, 0.12853, 0.20475, 0.33153, 0.54414, 0.89858, 1.4893", \
            "0.0232, 0.036773, 0.064385, 0.12859, 0.20478, 0.33156, 0.54415, 0.89859, 1.4893", \
            "0.023201, 0.036771, 0.064375, 0.12859, 0.20481, 0.33165, 0.54417, 0.8986, 1.4893", \
            "0.023216, 0.036779, 0.064393, 0.12854, 0.2048, 0.33156, 0.54437, 0.89864, 1.4894", \
            "0.02325, 0.036809, 0.064404, 0.12855, 0.20475, 0.33159, 0.54442, 0.89897, 1.4895", \
            "0.023338, 0.03688, 0.064448, 0.1286, 0.20481, 0.33158, 0.54424, 0.89889, 1.4899", \
            "0.023589, 0.037084, 0.064576, 0.12863, 0.2048, 0.3317, 0.54432, 0.89885, 1.4898");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01116, 0.01127, 0.0114, 0.01153, 0.01159, 0.01164, 0.01168, 0.01172, 0.01175", \
            "0.01113, 0.01125, 0.01138, 0.0115, 0.01156, 0.01161, 0.01165, 0.01169, 0.01173", \
            "0.0111, 0.01122, 0.01135, 0.01148, 0.01154, 0.01159, 0.01163, 0.01166, 0.0117", \
            "0.01107, 0.01119, 0.01132, 0.01145, 0.01151, 0.01156, 0.0116, 0.01163, 0.01167", \
            "0.01104, 0.01116, 0.01129, 0.01141, 0.01147, 0.01152, 0.01158, 0.01162, 0.01166", \
            "0.01101, 0.01112, 0.01125, 0.01138, 0.01144, 0.01149, 0.01154, 0.01157, 0.01166", \
            "0.01098, 0.01109, 0.01122, 0.01134, 0.0114, 0.01145, 0.01149, 0.01154, 0.01175", \
            "0.01095, 0.01106, 0.01118, 0.0113, 0.01136, 0.01141, 0.01145, 0.01152, 0.01152");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0114, 0.01156, 0.01171, 0.01183, 0.01188, 0.01192, 0.01196, 0.012, 0.01204", \
            "0.01139, 0.01155, 0.01169, 0.01181, 0.01186, 0.0119, 0.01194, 0.01198, 0.01202", \
            "0.01137, 0.01153, 0.01168, 0.0118, 0.01185, 0.01189, 0.01193, 0.01197, 0.01201", \
            "0.01135, 0.01151, 0.01166, 0.01177, 0.01182, 0.01186, 0.0119, 0.01194, 0.01198", \
            "0.01132, 0.01148, 0.01163, 0.01174, 0.01179, 0.01184, 0.01188, 0.01192, 0.01196", \
            "0.01129, 0.01144, 0.01159, 0.0117, 0.01176, 0.0118, 0.01184, 0.01187, 0.01196", \
            "0.01125, 0.0114, 0.01155, 0.01166, 0.01171, 0.01175, 0.0118, 0.01181, 0.01183", \
            "0.01122, 0.01136, 0.0115, 0.01162, 0.01167, 0.01172, 0.01176, 0.01181, 0.01185");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.22684, 0.24314, 0.27076, 0.32945, 0.39694, 0.50821, 0.69435, 1.0046, 1.5217", \
            "0.24396, 0.26025, 0.28786, 0.34654, 0.41404, 0.52531, 0.71145, 1.0217, 1.5388", \
            "0.26094, 0.27724, 0.30486, 0.36351, 0.43102, 0.54229, 0.72843, 1.0387, 1.5558", \
            "0.29099, 0.30729, 0.33491, 0.39362, 0.46109, 0.57249, 0.75863, 1.0689, 1.586", \
            "0.33847, 0.35477, 0.38239, 0.4411, 0.50861, 0.61998, 0.80718, 1.1173, 1.6344", \
            "0.4076, 0.42391, 0.45153, 0.51023, 0.57777, 0.68922, 0.8761, 1.1875, 1.7049", \
            "0.5033, 0.51956, 0.54716, 0.60585, 0.67338, 0.78489, 0.97149, 1.2821, 1.7979", \
            "0.62587, 0.64242, 0.67007, 0.72862, 0.79614, 0.90762, 1.094, 1.4036, 1.9185");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025744, 0.041814, 0.07653, 0.15802, 0.25408, 0.41329, 0.68006, 1.1248, 1.8659", \
            "0.025746, 0.041823, 0.076546, 0.15805, 0.25409, 0.4133, 0.68008, 1.1248, 1.866", \
            "0.025748, 0.041824, 0.076546, 0.15805, 0.25414, 0.41332, 0.68009, 1.1248, 1.866", \
            "0.025758, 0.041841, 0.076562, 0.15808, 0.25412, 0.41332, 0.68013, 1.1248, 1.866", \
            "0.025794, 0.041845, 0.076552, 0.1581, 0.25413, 0.41335, 0.6802, 1.1249, 1.866", \
            "0.025862, 0.041906, 0.076576, 0.1581, 0.25414, 0.41333, 0.68027, 1.1252, 1.8662", \
            "0.02613, 0.042075, 0.076674, 0.15813, 0.25413, 0.41336, 0.68028, 1.125, 1.8665", \
            "0.027061, 0.042698, 0.076938, 0.15819, 0.25417, 0.41336, 0.68025, 1.1251, 1.8662");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.23611, 0.2517, 0.2766, 0.32706, 0.38451, 0.47913, 0.63736, 0.90105, 1.3406", \
            "0.25355, 0.26914, 0.29405, 0.3445, 0.40195, 0.49657, 0.65481, 0.91849, 1.358", \
            "0.27128, 0.28687, 0.31177, 0.36221, 0.41974, 0.51436, 0.67261, 0.93629, 1.3758", \
            "0.30248, 0.31807, 0.34299, 0.39347, 0.45097, 0.54579, 0.70404, 0.96775, 1.4073", \
            "0.34926, 0.36486, 0.38979, 0.4403, 0.49782, 0.59284, 0.75232, 1.0161, 1.4556", \
            "0.41428, 0.42989, 0.45484, 0.5054, 0.56299, 0.65772, 0.81795, 1.0825, 1.5253", \
            "0.49778, 0.51341, 0.53838, 0.58898, 0.64661, 0.74166, 0.90127, 1.1662, 1.6017", \
            "0.59747, 0.61314, 0.63818, 0.6888, 0.74647, 0.84157, 1.0012, 1.2672, 1.7025");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0237, 0.037114, 0.064494, 0.12854, 0.20473, 0.33152, 0.54413, 0.89857, 1.4893", \
            "0.023704, 0.037125, 0.06453, 0.12856, 0.20474, 0.33153, 0.54414, 0.89858, 1.4893", \
            "0.023701, 0.037132, 0.064521, 0.12859, 0.20476, 0.33154, 0.54415, 0.8986, 1.4893", \
            "0.023709, 0.037128, 0.064513, 0.12859, 0.2048, 0.33155, 0.54416, 0.8986, 1.4894", \
            "0.023707, 0.037132, 0.06454, 0.12857, 0.20478, 0.33161, 0.54437, 0.89872, 1.4894", \
            "0.023713, 0.037136, 0.064508, 0.12856, 0.20477, 0.33156, 0.54434, 0.89873, 1.4897", \
            "0.023732, 0.037134, 0.064522, 0.12858, 0.20477, 0.33158, 0.54439, 0.89902, 1.4901", \
            "0.023778, 0.037179, 0.064554, 0.12859, 0.20478, 0.33165, 0.54443, 0.89903, 1.4896");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009563, 0.00968, 0.009809, 0.009929, 0.009984, 0.01002, 0.01005, 0.01007, 0.0101", \
            "0.009538, 0.009654, 0.009783, 0.009905, 0.00996, 0.01, 0.01003, 0.01005, 0.01007", \
            "0.009498, 0.009614, 0.009743, 0.009869, 0.009921, 0.009961, 0.009988, 0.01001, 0.01003", \
            "0.009445, 0.009561, 0.009689, 0.009812, 0.009866, 0.0099, 0.009929, 0.009952, 0.009974", \
            "0.009382, 0.009497, 0.009624, 0.009746, 0.009802, 0.009847, 0.009907, 0.009917, 0.00994", \
            "0.009327, 0.00944, 0.009566, 0.009685, 0.009743, 0.009786, 0.009838, 0.009908, 0.01001", \
            "0.009315, 0.009419, 0.009539, 0.009657, 0.009715, 0.009762, 0.009811, 0.00988, 0.009843", \
            "0.009397, 0.009494, 0.009605, 0.00972, 0.009782, 0.009832, 0.009881, 0.009946, 0.009988");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01005, 0.0102, 0.01035, 0.01046, 0.01051, 0.01054, 0.01057, 0.01059, 0.01062", \
            "0.01005, 0.0102, 0.01035, 0.01046, 0.0105, 0.01054, 0.01056, 0.01059, 0.01061", \
            "0.01006, 0.01021, 0.01036, 0.01047, 0.01052, 0.01055, 0.01058, 0.01061, 0.01063", \
            "0.01008, 0.01024, 0.01038, 0.0105, 0.01054, 0.01058, 0.01061, 0.01063, 0.01066", \
            "0.01011, 0.01026, 0.01041, 0.01052, 0.01057, 0.01061, 0.01065, 0.01068, 0.0107", \
            "0.01012, 0.01027, 0.01042, 0.01053, 0.01058, 0.01062, 0.01068, 0.01081, 0.01071", \
            "0.01013, 0.01028, 0.01043, 0.01054, 0.01059, 0.01063, 0.01066, 0.01076, 0.01073", \
            "0.01014, 0.0103, 0.01044, 0.01055, 0.0106, 0.01063, 0.01068, 0.01077, 0.01074");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00265473;
      rise_capacitance : 0.00265456;
      fall_capacitance : 0.00265473;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001112, 0.0009244, 0.0009093, 0.0009762, 0.001216, 0.001826, 0.003223");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004095, 0.003918, 0.003896, 0.003951, 0.00417, 0.004747, 0.006102");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.15313, 0.13155, 0.1291, 0.1455, 0.2115, 0.33247", \
            "0.18873, 0.16674, 0.16296, 0.17666, 0.23355, 0.34091", \
            "0.24176, 0.21975, 0.21329, 0.22215, 0.26783, 0.35691", \
            "0.30551, 0.2834, 0.27295, 0.27643, 0.30964, 0.38068", \
            "0.42154, 0.39882, 0.38277, 0.37699, 0.39246, 0.43755", \
            "0.54904, 0.52522, 0.50492, 0.49124, 0.48997, 0.51481");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 2.5074");
          values ("0.074482, 0.040195, -0.015697, -0.079947, -0.1382, -0.18097, -0.27889", \
            "0.091768, 0.057959, 0.0021149, -0.062457, -0.12082, -0.16352, -0.26174", \
            "0.10889, 0.075367, 0.019189, -0.044961, -0.10341, -0.14625, -0.24559", \
            "0.16048, 0.12642, 0.069824, 0.0051548, -0.054476, -0.097802, -0.19918", \
            "0.2199, 0.18525, 0.12779, 0.061895, 0.00094699, -0.043631, -0.14719", \
            "0.32106, 0.28411, 0.2253, 0.1563, 0.092876, 0.045922, -0.061891", \
            "0.41962, 0.38228, 0.32018, 0.24891, 0.18216, 0.13324, 0.019947");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.14194, -0.12085, -0.10886, -0.096438, -0.070933, -0.041295", \
            "-0.17811, -0.15712, -0.14517, -0.13281, -0.1066, -0.077308", \
            "-0.23198, -0.21092, -0.19796, -0.1856, -0.16104, -0.13115", \
            "-0.29638, -0.2753, -0.26054, -0.24743, -0.22331, -0.19482", \
            "-0.41391, -0.39121, -0.37245, -0.35711, -0.33273, -0.30571", \
            "-0.54223, -0.51874, -0.49598, -0.47663, -0.44995, -0.42284");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.1, 0.175, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.059797, -0.026659, 0.0040154, 0.028859, 0.064734, 0.092609, 0.15246, 0.1972, 0.25634, 0.30407", \
            "-0.077252, -0.04402, -0.013878, 0.01082, 0.046716, 0.074552, 0.13432, 0.17906, 0.23833, 0.28598", \
            "-0.095292, -0.062181, -0.031767, -0.0071614, 0.028698, 0.056558, 0.1162, 0.16096, 0.22015, 0.26826", \
            "-0.12489, -0.091388, -0.060748, -0.035695, -0.00021475, 0.027711, 0.087795, 0.13336, 0.19223, 0.24012", \
            "-0.14817, -0.11428, -0.083489, -0.058499, -0.022654, 0.0051911, 0.065364, 0.11039, 0.16965, 0.21766", \
            "-0.18166, -0.14756, -0.11667, -0.091222, -0.05504, -0.026705, 0.034454, 0.079321, 0.13922, 0.18681", \
            "-0.20884, -0.17417, -0.14299, -0.11762, -0.080945, -0.052273, 0.0087315, 0.05458, 0.11421, 0.16263", \
            "-0.26724, -0.23163, -0.20042, -0.17342, -0.13668, -0.10651, -0.044884, 0.0023238, 0.062227, 0.11143", \
            "-0.31057, -0.2748, -0.2429, -0.21624, -0.17809, -0.14794, -0.084339, -0.037085, 0.024008, 0.073018", \
            "-0.36634, -0.32963, -0.29693, -0.26968, -0.23096, -0.20026, -0.13493, -0.087009, -0.024345, 0.026055", \
            "-0.40951, -0.37288, -0.33934, -0.31136, -0.272, -0.24103, -0.17473, -0.12546, -0.061652, -0.011105");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00305898;
      rise_capacitance : 0.0030588;
      fall_capacitance : 0.00305898;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.004559, 0.004306, 0.004248, 0.004296, 0.004574, 0.005332, 0.007104");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007418, 0.007182, 0.007137, 0.007192, 0.007464, 0.008195, 0.009911");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.12177, 0.15377, 0.24216, 0.35208, 0.53267, 0.69745");
        }
      }
    }
  }
}
