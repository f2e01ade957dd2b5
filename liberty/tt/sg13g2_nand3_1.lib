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
  cell (sg13g2_nand3_1) {
    area : 9.072;
    cell_leakage_power : 60.3928;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 66.6708;
    }
    leakage_power () {
      when : "!A&!B&C&Y";
      value : 47.1808;
    }
    leakage_power () {
      when : "!A&B&!C&Y";
      value : 43.3524;
    }
    leakage_power () {
      when : "!A&B&C&Y";
      value : 40.6587;
    }
    leakage_power () {
      when : "A&!B&!C&Y";
      value : 46.7454;
    }
    leakage_power () {
      when : "A&!B&C&Y";
      value : 38.3087;
    }
    leakage_power () {
      when : "A&B&!C&Y";
      value : 37.9421;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 162.284;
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
      function : "!(A&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024751, 0.033607, 0.050603, 0.087808, 0.13086, 0.20195, 0.32089, 0.51907, 0.84934", \
            "0.039736, 0.049982, 0.067064, 0.10449, 0.14767, 0.21885, 0.33786, 0.53609, 0.86639", \
            "0.049759, 0.063875, 0.08378, 0.12126, 0.16447, 0.23572, 0.35478, 0.55304, 0.88336", \
            "0.06334, 0.083323, 0.11176, 0.15472, 0.19803, 0.26926, 0.38838, 0.58667, 0.91703", \
            "0.080411, 0.10894, 0.15034, 0.21305, 0.26519, 0.33697, 0.45601, 0.65435, 0.9847", \
            "0.09968, 0.14002, 0.19981, 0.29251, 0.37008, 0.467, 0.59215, 0.7903, 1.1206", \
            "0.11727, 0.17369, 0.25855, 0.39327, 0.50852, 0.65372, 0.83593, 1.0624, 1.3927", \
            "0.12387, 0.20189, 0.32072, 0.5125, 0.6798, 0.89476, 1.1682, 1.5083, 1.9288");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017438, 0.029429, 0.053395, 0.10694, 0.16929, 0.27239, 0.44503, 0.73276, 1.2123", \
            "0.024458, 0.032827, 0.053964, 0.10696, 0.16931, 0.2724, 0.44503, 0.73276, 1.2123", \
            "0.034065, 0.042279, 0.059351, 0.10752, 0.1693, 0.27242, 0.44505, 0.73277, 1.2123", \
            "0.0494, 0.060878, 0.077884, 0.11688, 0.17213, 0.27249, 0.44508, 0.73278, 1.2124", \
            "0.073813, 0.090616, 0.11479, 0.15285, 0.19651, 0.28273, 0.44581, 0.73297, 1.2124", \
            "0.11236, 0.13705, 0.17295, 0.22765, 0.27444, 0.34202, 0.47747, 0.73879, 1.2128", \
            "0.17409, 0.21003, 0.2629, 0.34459, 0.41298, 0.49959, 0.61415, 0.82391, 1.2391", \
            "0.27579, 0.32736, 0.40441, 0.52499, 0.62744, 0.7563, 0.91885, 1.1261, 1.4513");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043151, 0.062082, 0.098635, 0.17882, 0.27165, 0.42492, 0.68137, 1.1087, 1.8207", \
            "0.055661, 0.074345, 0.11113, 0.19184, 0.28499, 0.43851, 0.69514, 1.1226, 1.8347", \
            "0.068602, 0.088186, 0.12464, 0.20536, 0.29862, 0.45229, 0.70905, 1.1366, 1.8488", \
            "0.087202, 0.11309, 0.15284, 0.23302, 0.32621, 0.47991, 0.73679, 1.1644, 1.8767", \
            "0.11343, 0.14846, 0.2021, 0.29052, 0.38302, 0.53635, 0.79303, 1.2206, 1.933", \
            "0.15023, 0.19733, 0.27063, 0.39115, 0.49883, 0.65192, 0.90754, 1.3344, 2.0464", \
            "0.20271, 0.26562, 0.36434, 0.52975, 0.67827, 0.87468, 1.1409, 1.5652, 2.2754", \
            "0.27907, 0.36311, 0.49529, 0.71853, 0.92232, 1.1945, 1.5565, 2.0347, 2.7399");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036083, 0.05978, 0.10701, 0.21237, 0.33499, 0.53776, 0.87728, 1.4431, 2.3862", \
            "0.037631, 0.059621, 0.10703, 0.21239, 0.335, 0.53777, 0.87729, 1.4431, 2.3862", \
            "0.045082, 0.063834, 0.10725, 0.21242, 0.33502, 0.53777, 0.87729, 1.4431, 2.3862", \
            "0.060142, 0.079576, 0.11599, 0.21287, 0.33507, 0.53785, 0.87732, 1.4432, 2.3862", \
            "0.083984, 0.10893, 0.14821, 0.22947, 0.3395, 0.53789, 0.87747, 1.4433, 2.3863", \
            "0.12131, 0.15505, 0.20665, 0.29332, 0.38428, 0.55673, 0.87845, 1.4433, 2.3864", \
            "0.18097, 0.22642, 0.29671, 0.41252, 0.51722, 0.66591, 0.93832, 1.4545, 2.3868", \
            "0.27998, 0.34128, 0.4361, 0.59433, 0.73686, 0.92642, 1.187, 1.6153, 2.4384");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003063, 0.003231, 0.003363, 0.00345, 0.003482, 0.003504, 0.003517, 0.003526, 0.00353", \
            "0.002864, 0.003009, 0.003186, 0.00335, 0.003424, 0.003477, 0.003512, 0.003534, 0.003548", \
            "0.002838, 0.002931, 0.003084, 0.003266, 0.003362, 0.003435, 0.003487, 0.003521, 0.003542", \
            "0.002932, 0.002946, 0.003021, 0.003171, 0.003277, 0.00337, 0.003442, 0.003493, 0.003526", \
            "0.003302, 0.003211, 0.003152, 0.003173, 0.003235, 0.003315, 0.003395, 0.003458, 0.003502", \
            "0.004264, 0.00403, 0.003777, 0.003548, 0.003461, 0.003429, 0.003442, 0.003476, 0.003509", \
            "0.006467, 0.006039, 0.005497, 0.004864, 0.004489, 0.00417, 0.003934, 0.003784, 0.003701", \
            "0.01121, 0.01055, 0.009605, 0.008336, 0.007466, 0.006601, 0.005801, 0.005133, 0.004625");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002186, 0.002321, 0.002433, 0.002513, 0.002544, 0.002565, 0.002579, 0.002587, 0.002592", \
            "0.00196, 0.002076, 0.002225, 0.002376, 0.002448, 0.002501, 0.002538, 0.002562, 0.002576", \
            "0.001933, 0.002004, 0.002124, 0.002284, 0.002376, 0.002449, 0.002503, 0.002539, 0.002562", \
            "0.002021, 0.002027, 0.002076, 0.002193, 0.002286, 0.002375, 0.002448, 0.002502, 0.002538", \
            "0.002362, 0.002284, 0.002222, 0.002213, 0.002252, 0.002318, 0.002393, 0.002457, 0.002506", \
            "0.003256, 0.003053, 0.002827, 0.0026, 0.002496, 0.002442, 0.002437, 0.002464, 0.0025", \
            "0.005351, 0.004945, 0.004454, 0.003876, 0.003514, 0.003189, 0.002932, 0.002764, 0.002674", \
            "0.00997, 0.009276, 0.008352, 0.007175, 0.006376, 0.005559, 0.004774, 0.004096, 0.003572");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028966, 0.0378, 0.054842, 0.092161, 0.1353, 0.20647, 0.32548, 0.52371, 0.85402", \
            "0.045061, 0.054205, 0.07138, 0.10886, 0.15209, 0.22332, 0.34238, 0.54065, 0.87098", \
            "0.057431, 0.069664, 0.088144, 0.12568, 0.16895, 0.24021, 0.3593, 0.55759, 0.88793", \
            "0.074779, 0.09206, 0.118, 0.15927, 0.20256, 0.27385, 0.39295, 0.59126, 0.92161", \
            "0.097463, 0.12227, 0.16003, 0.21949, 0.27008, 0.34167, 0.4607, 0.65899, 0.98932", \
            "0.12471, 0.16, 0.21475, 0.30266, 0.37776, 0.47274, 0.59692, 0.7951, 1.1253", \
            "0.15383, 0.2033, 0.28118, 0.40911, 0.52069, 0.66278, 0.84253, 1.0673, 1.3976", \
            "0.17793, 0.24644, 0.35536, 0.53726, 0.69913, 0.90938, 1.1789, 1.5161, 1.9343");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021632, 0.033668, 0.057725, 0.11138, 0.1738, 0.27699, 0.44972, 0.73755, 1.2172", \
            "0.026202, 0.035903, 0.058041, 0.11142, 0.17382, 0.277, 0.44973, 0.73755, 1.2172", \
            "0.035602, 0.043864, 0.06246, 0.11179, 0.17387, 0.27701, 0.44973, 0.73756, 1.2172", \
            "0.051383, 0.062518, 0.079435, 0.12028, 0.17614, 0.27714, 0.44981, 0.7376, 1.2172", \
            "0.076675, 0.092875, 0.11657, 0.15462, 0.19947, 0.28668, 0.45043, 0.73769, 1.2173", \
            "0.11583, 0.14011, 0.17541, 0.22957, 0.27613, 0.34483, 0.48095, 0.74347, 1.2177", \
            "0.17637, 0.21256, 0.2656, 0.34698, 0.41504, 0.50135, 0.6162, 0.82708, 1.2437", \
            "0.27259, 0.32576, 0.40435, 0.52644, 0.62935, 0.75823, 0.92067, 1.1279, 1.4544");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054118, 0.072694, 0.10894, 0.18891, 0.28166, 0.43487, 0.69128, 1.1186, 1.8306", \
            "0.067285, 0.085917, 0.12247, 0.20289, 0.29589, 0.44929, 0.70584, 1.1332, 1.8453", \
            "0.080118, 0.098915, 0.13545, 0.21603, 0.30916, 0.4627, 0.71936, 1.1468, 1.859", \
            "0.099207, 0.12258, 0.16146, 0.24211, 0.33538, 0.48909, 0.74591, 1.1735, 1.8858", \
            "0.12629, 0.15793, 0.2075, 0.29504, 0.38843, 0.54229, 0.79929, 1.227, 1.9395", \
            "0.1621, 0.20671, 0.27514, 0.38837, 0.49417, 0.64969, 0.90686, 1.3347, 2.0473", \
            "0.21433, 0.2751, 0.36947, 0.52511, 0.66461, 0.85376, 1.1229, 1.551, 2.2636", \
            "0.29441, 0.37637, 0.50426, 0.71741, 0.90941, 1.1645, 1.5083, 1.9829, 2.6978");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036109, 0.059784, 0.10701, 0.21237, 0.33499, 0.53776, 0.87728, 1.4431, 2.3862", \
            "0.036261, 0.059796, 0.10703, 0.21238, 0.33499, 0.53776, 0.87728, 1.4431, 2.3862", \
            "0.040154, 0.06149, 0.10705, 0.21238, 0.33504, 0.53779, 0.87729, 1.4431, 2.3862", \
            "0.051746, 0.071592, 0.11232, 0.21256, 0.33505, 0.53786, 0.87733, 1.4432, 2.3862", \
            "0.073748, 0.096148, 0.13574, 0.22406, 0.33825, 0.53782, 0.87737, 1.4433, 2.3863", \
            "0.11271, 0.14019, 0.18576, 0.27246, 0.37085, 0.55186, 0.8785, 1.4433, 2.3864", \
            "0.17445, 0.21091, 0.2699, 0.37349, 0.47607, 0.6344, 0.92298, 1.4528, 2.3869", \
            "0.26893, 0.31926, 0.4001, 0.53785, 0.66583, 0.84592, 1.1159, 1.5735, 2.4278");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005557, 0.005632, 0.005697, 0.005749, 0.005775, 0.005798, 0.005821, 0.005843, 0.005867", \
            "0.005338, 0.005433, 0.005546, 0.005657, 0.005712, 0.005757, 0.005795, 0.005827, 0.005857", \
            "0.005287, 0.005357, 0.005464, 0.005592, 0.005664, 0.005723, 0.005772, 0.005813, 0.005848", \
            "0.005346, 0.005362, 0.005419, 0.005527, 0.005605, 0.005679, 0.00574, 0.005792, 0.005834", \
            "0.005668, 0.005604, 0.005556, 0.005561, 0.005601, 0.005658, 0.00572, 0.005775, 0.005821", \
            "0.006553, 0.006382, 0.006172, 0.005958, 0.005865, 0.005817, 0.005808, 0.005825, 0.005851", \
            "0.008608, 0.008304, 0.007867, 0.007291, 0.006926, 0.006603, 0.006352, 0.006182, 0.006081", \
            "0.01303, 0.01258, 0.01187, 0.01078, 0.009957, 0.009099, 0.008288, 0.007598, 0.007066");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002372, 0.002463, 0.002539, 0.002593, 0.002614, 0.002629, 0.002638, 0.002644, 0.002648", \
            "0.002164, 0.002262, 0.002378, 0.00249, 0.002543, 0.002582, 0.002608, 0.002625, 0.002636", \
            "0.002088, 0.00217, 0.002281, 0.002412, 0.002484, 0.00254, 0.00258, 0.002608, 0.002625", \
            "0.002041, 0.002096, 0.002182, 0.002309, 0.002394, 0.002471, 0.002532, 0.002575, 0.002604", \
            "0.002111, 0.002123, 0.002158, 0.002235, 0.002305, 0.002386, 0.002463, 0.002525, 0.00257", \
            "0.002613, 0.002515, 0.002429, 0.002373, 0.002367, 0.002389, 0.002435, 0.00249, 0.00254", \
            "0.004311, 0.003976, 0.0036, 0.003214, 0.003003, 0.002831, 0.002711, 0.002646, 0.002625", \
            "0.008427, 0.007793, 0.006952, 0.005917, 0.005258, 0.004629, 0.004062, 0.003597, 0.003254");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030994, 0.040208, 0.057699, 0.095507, 0.13893, 0.21035, 0.32958, 0.528, 0.85845", \
            "0.047736, 0.056763, 0.074309, 0.11221, 0.15569, 0.22715, 0.34641, 0.54484, 0.8753", \
            "0.061751, 0.073179, 0.091173, 0.12911, 0.17258, 0.24406, 0.36334, 0.56178, 0.89225", \
            "0.081848, 0.097845, 0.12242, 0.16277, 0.2063, 0.27775, 0.39701, 0.59547, 0.92594", \
            "0.10883, 0.13172, 0.16731, 0.22459, 0.27407, 0.34568, 0.46487, 0.66325, 0.99367", \
            "0.14242, 0.17496, 0.22655, 0.31105, 0.38429, 0.47766, 0.60117, 0.7995, 1.1297", \
            "0.18105, 0.22651, 0.29976, 0.42268, 0.53133, 0.67088, 0.84853, 1.0718, 1.4022", \
            "0.22033, 0.28291, 0.3849, 0.55916, 0.71654, 0.92273, 1.1888, 1.5233, 1.9396");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025312, 0.037502, 0.061635, 0.11537, 0.17786, 0.28113, 0.45395, 0.74187, 1.2216", \
            "0.028368, 0.038857, 0.061737, 0.11541, 0.17788, 0.28113, 0.45396, 0.74187, 1.2216", \
            "0.037187, 0.045736, 0.065427, 0.11566, 0.17794, 0.28118, 0.45397, 0.74188, 1.2216", \
            "0.053129, 0.06404, 0.08107, 0.12329, 0.17994, 0.2813, 0.45403, 0.74192, 1.2217", \
            "0.079027, 0.094728, 0.11807, 0.15618, 0.20208, 0.29002, 0.4545, 0.74197, 1.2217", \
            "0.11915, 0.14271, 0.17734, 0.23107, 0.2776, 0.34702, 0.48418, 0.7476, 1.222", \
            "0.18027, 0.21562, 0.26798, 0.3488, 0.41664, 0.50292, 0.61822, 0.83019, 1.2478", \
            "0.27519, 0.3274, 0.40554, 0.52768, 0.6307, 0.75966, 0.92192, 1.1294, 1.4569");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.058944, 0.077519, 0.11376, 0.19374, 0.28648, 0.43969, 0.69611, 1.1234, 1.8354", \
            "0.072555, 0.091192, 0.12776, 0.20819, 0.30119, 0.45459, 0.71114, 1.1385, 1.8506", \
            "0.084995, 0.10354, 0.14008, 0.22067, 0.31381, 0.46735, 0.72401, 1.1514, 1.8636", \
            "0.10415, 0.12545, 0.16327, 0.24386, 0.33714, 0.49087, 0.74769, 1.1753, 1.8875", \
            "0.13164, 0.1585, 0.20365, 0.28944, 0.38277, 0.53662, 0.79365, 1.2214, 1.9338", \
            "0.16631, 0.20443, 0.26423, 0.36885, 0.47237, 0.62826, 0.88541, 1.3134, 2.0259", \
            "0.20885, 0.26431, 0.34908, 0.48871, 0.61765, 0.80007, 1.0699, 1.4978, 2.2104", \
            "0.27454, 0.35048, 0.46803, 0.66129, 0.83435, 1.0677, 1.3939, 1.8645, 2.5814");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.036108, 0.059783, 0.10701, 0.21237, 0.33499, 0.53776, 0.87728, 1.4431, 2.3862", \
            "0.036138, 0.059795, 0.10702, 0.21237, 0.335, 0.53777, 0.87728, 1.4431, 2.3862", \
            "0.037888, 0.060379, 0.10704, 0.21242, 0.33502, 0.53778, 0.8773, 1.4431, 2.3862", \
            "0.045356, 0.066732, 0.11024, 0.21247, 0.33507, 0.53786, 0.87731, 1.4432, 2.3862", \
            "0.061239, 0.084194, 0.12682, 0.22102, 0.33777, 0.53789, 0.87746, 1.4433, 2.3863", \
            "0.095227, 0.12069, 0.16578, 0.25809, 0.36346, 0.55009, 0.87894, 1.4435, 2.3865", \
            "0.16027, 0.19024, 0.24157, 0.34044, 0.44687, 0.6171, 0.91755, 1.454, 2.3867", \
            "0.26256, 0.30317, 0.37042, 0.48979, 0.60833, 0.78814, 1.0746, 1.5566, 2.4279");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007156, 0.007192, 0.00723, 0.007272, 0.007302, 0.007335, 0.007372, 0.007414, 0.007459", \
            "0.006979, 0.007037, 0.007108, 0.007186, 0.007233, 0.007279, 0.007325, 0.007373, 0.007422", \
            "0.006934, 0.00698, 0.007051, 0.007141, 0.007198, 0.007252, 0.007305, 0.007358, 0.007409", \
            "0.006986, 0.006996, 0.007033, 0.007107, 0.007166, 0.007226, 0.007286, 0.007344, 0.007398", \
            "0.007286, 0.007232, 0.007186, 0.007176, 0.007199, 0.007239, 0.00729, 0.007343, 0.007395", \
            "0.008144, 0.007996, 0.007806, 0.007601, 0.007502, 0.007441, 0.007417, 0.007424, 0.007446", \
            "0.01019, 0.009918, 0.009512, 0.008961, 0.008601, 0.008275, 0.008012, 0.007827, 0.007714", \
            "0.01468, 0.01426, 0.01358, 0.01252, 0.01171, 0.01084, 0.01002, 0.00931, 0.008756");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002372, 0.002463, 0.002539, 0.002593, 0.002614, 0.002629, 0.002638, 0.002644, 0.002648", \
            "0.002163, 0.002262, 0.002378, 0.00249, 0.002543, 0.002582, 0.002608, 0.002625, 0.002636", \
            "0.002085, 0.002168, 0.002281, 0.002412, 0.002483, 0.00254, 0.00258, 0.002608, 0.002625", \
            "0.002021, 0.002083, 0.002174, 0.002304, 0.002391, 0.002469, 0.00253, 0.002574, 0.002604", \
            "0.002017, 0.002051, 0.002107, 0.002203, 0.002284, 0.002371, 0.002453, 0.002519, 0.002567", \
            "0.002304, 0.002262, 0.002238, 0.002245, 0.002274, 0.002325, 0.002392, 0.002463, 0.002523", \
            "0.00368, 0.00342, 0.003141, 0.002876, 0.002742, 0.002642, 0.002581, 0.002561, 0.00257", \
            "0.007738, 0.007128, 0.006321, 0.005358, 0.004774, 0.00424, 0.003774, 0.003399, 0.003126");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374913;
      rise_capacitance : 0.00374888;
      fall_capacitance : 0.00374913;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002251, -0.002251, -0.00225, -0.00225, -0.00225, -0.002249, -0.002247");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.002909, 0.002909, 0.002909, 0.00291, 0.00291, 0.002911");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00369344;
      rise_capacitance : 0.00369344;
      fall_capacitance : 0.00361483;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002304");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00368442;
      rise_capacitance : 0.00368442;
      fall_capacitance : 0.00359608;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002304, 0.002305");
        }
      }
    }
  }
}
