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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 116.135;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 214.964;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!Y";
      value : 164.622;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 151.11;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 96.8385;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 149.281;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 96.8385;
    }
    leakage_power () {
      when : "A1&A2&!B1&!Y";
      value : 45.2417;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 10.1842;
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
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.032113, 0.043738, 0.066041, 0.11477, 0.17111, 0.26408, 0.41963, 0.67878, 1.1106", \
            "0.043303, 0.055437, 0.077778, 0.1268, 0.18335, 0.27651, 0.43219, 0.69143, 1.1234", \
            "0.049922, 0.064459, 0.088505, 0.13754, 0.19418, 0.28746, 0.44323, 0.70255, 1.1345", \
            "0.057951, 0.076476, 0.10581, 0.15868, 0.21531, 0.30873, 0.4646, 0.72403, 1.1561", \
            "0.066359, 0.09144, 0.12957, 0.1947, 0.25752, 0.35154, 0.50756, 0.7671, 1.1992", \
            "0.075577, 0.10944, 0.16046, 0.24491, 0.32328, 0.43334, 0.59447, 0.85402, 1.286", \
            "0.085756, 0.13098, 0.19923, 0.31139, 0.41333, 0.55271, 0.74852, 1.0285, 1.4608", \
            "0.088608, 0.14959, 0.24217, 0.39378, 0.53018, 0.71357, 0.9647, 1.3121, 1.8034");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018764, 0.034091, 0.06473, 0.13312, 0.21271, 0.34433, 0.56471, 0.93202, 1.5442", \
            "0.021968, 0.035536, 0.064853, 0.13314, 0.21274, 0.34434, 0.56473, 0.93203, 1.5442", \
            "0.027746, 0.041094, 0.067921, 0.13329, 0.21279, 0.34436, 0.56475, 0.93204, 1.5442", \
            "0.038183, 0.052856, 0.079636, 0.13922, 0.21442, 0.3444, 0.56476, 0.93206, 1.5442", \
            "0.058333, 0.074564, 0.10381, 0.1626, 0.23013, 0.35114, 0.56535, 0.93217, 1.5442", \
            "0.09297, 0.11241, 0.14616, 0.21161, 0.28082, 0.3899, 0.58643, 0.93627, 1.5443", \
            "0.14498, 0.17112, 0.21499, 0.29385, 0.37295, 0.49187, 0.67611, 0.99307, 1.5637", \
            "0.22889, 0.26407, 0.32351, 0.42699, 0.52471, 0.66445, 0.87287, 1.1893, 1.7023");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0281, 0.037473, 0.055104, 0.093171, 0.13694, 0.20901, 0.32941, 0.52988, 0.86385", \
            "0.041608, 0.05142, 0.069069, 0.10724, 0.1511, 0.22323, 0.34368, 0.54418, 0.87817", \
            "0.051776, 0.064239, 0.08362, 0.1217, 0.16552, 0.23765, 0.35812, 0.55863, 0.89262", \
            "0.06645, 0.082735, 0.10833, 0.15097, 0.1946, 0.2666, 0.38698, 0.58745, 0.92142", \
            "0.087259, 0.10877, 0.14308, 0.2009, 0.2529, 0.32557, 0.44554, 0.64569, 0.97949", \
            "0.11652, 0.14509, 0.19097, 0.2695, 0.34124, 0.43663, 0.56453, 0.76377, 1.0966", \
            "0.15784, 0.19593, 0.25733, 0.36294, 0.46049, 0.59227, 0.76882, 1.0011, 1.3337", \
            "0.21756, 0.26834, 0.35056, 0.4924, 0.62376, 0.8023, 1.0452, 1.3688, 1.7932");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020796, 0.032378, 0.055268, 0.10625, 0.16551, 0.26345, 0.42736, 0.70045, 1.1555", \
            "0.025842, 0.035144, 0.055905, 0.10628, 0.16553, 0.26347, 0.42737, 0.70046, 1.1555", \
            "0.033485, 0.043116, 0.06094, 0.10705, 0.1656, 0.26349, 0.42741, 0.70048, 1.1555", \
            "0.045836, 0.058159, 0.07745, 0.11669, 0.16896, 0.26355, 0.42743, 0.70053, 1.1555", \
            "0.065789, 0.082281, 0.10748, 0.15003, 0.19379, 0.2759, 0.42927, 0.70056, 1.1557", \
            "0.097637, 0.1204, 0.15467, 0.21118, 0.26278, 0.33477, 0.4642, 0.70974, 1.1557", \
            "0.14898, 0.18114, 0.22874, 0.30582, 0.37529, 0.46862, 0.59641, 0.80038, 1.1917", \
            "0.23433, 0.28032, 0.34771, 0.45476, 0.54948, 0.67604, 0.84719, 1.0772, 1.409");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00635, 0.006544, 0.006713, 0.006834, 0.006881, 0.006912, 0.006933, 0.006943, 0.006944", \
            "0.006121, 0.006254, 0.006437, 0.006642, 0.006746, 0.006825, 0.006881, 0.006915, 0.006932", \
            "0.006088, 0.006173, 0.006312, 0.006513, 0.006639, 0.006746, 0.006827, 0.006881, 0.006911", \
            "0.006237, 0.006239, 0.006288, 0.006415, 0.006527, 0.006645, 0.006749, 0.006826, 0.006876", \
            "0.007057, 0.006877, 0.006724, 0.006633, 0.006631, 0.006671, 0.00674, 0.006806, 0.006856", \
            "0.009654, 0.00916, 0.008578, 0.007968, 0.007641, 0.007379, 0.007201, 0.007099, 0.007037", \
            "0.01576, 0.01493, 0.01378, 0.01224, 0.01122, 0.01025, 0.00937, 0.008652, 0.00811", \
            "0.0285, 0.02735, 0.02561, 0.02294, 0.02086, 0.01859, 0.01627, 0.01409, 0.01218");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002605, 0.002688, 0.002761, 0.002818, 0.002844, 0.002866, 0.002885, 0.002903, 0.00292", \
            "0.002397, 0.002466, 0.002565, 0.002674, 0.002731, 0.002778, 0.002815, 0.002845, 0.002869", \
            "0.002482, 0.002491, 0.002541, 0.002633, 0.002692, 0.002745, 0.00279, 0.002825, 0.002854", \
            "0.0029, 0.002805, 0.00273, 0.00271, 0.002729, 0.00276, 0.002793, 0.002823, 0.00285", \
            "0.004082, 0.003834, 0.003533, 0.003232, 0.003094, 0.003001, 0.002952, 0.002922, 0.00291", \
            "0.006895, 0.006445, 0.005808, 0.00499, 0.004482, 0.004035, 0.00368, 0.003423, 0.003242", \
            "0.01302, 0.01235, 0.01129, 0.009696, 0.008517, 0.007317, 0.006201, 0.005263, 0.004536", \
            "0.02578, 0.02488, 0.02337, 0.02084, 0.0187, 0.01621, 0.01357, 0.01106, 0.008873");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037974, 0.049398, 0.071536, 0.12019, 0.17651, 0.26949, 0.42505, 0.68421, 1.1161", \
            "0.050086, 0.061576, 0.083804, 0.13259, 0.18901, 0.28206, 0.43767, 0.69686, 1.1288", \
            "0.058278, 0.071683, 0.094771, 0.14359, 0.20006, 0.29317, 0.44882, 0.70805, 1.14", \
            "0.069081, 0.085735, 0.11343, 0.16503, 0.2215, 0.31471, 0.4704, 0.72968, 1.1616", \
            "0.082088, 0.10413, 0.13961, 0.20251, 0.26426, 0.35787, 0.51371, 0.77297, 1.2049", \
            "0.098686, 0.12794, 0.17471, 0.25548, 0.33206, 0.44071, 0.60093, 0.86024, 1.292", \
            "0.12115, 0.15978, 0.22148, 0.32739, 0.4261, 0.56291, 0.75677, 1.0353, 1.4672", \
            "0.14595, 0.1977, 0.28043, 0.42169, 0.55213, 0.73037, 0.97743, 1.3219, 1.8111");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024786, 0.040262, 0.071049, 0.1396, 0.2193, 0.35102, 0.57151, 0.93892, 1.5512", \
            "0.026792, 0.041178, 0.071099, 0.13962, 0.21932, 0.35104, 0.57153, 0.93894, 1.5512", \
            "0.032315, 0.045749, 0.073603, 0.13971, 0.21934, 0.35105, 0.57154, 0.93895, 1.5512", \
            "0.042772, 0.057442, 0.084184, 0.14502, 0.22081, 0.35114, 0.57156, 0.93899, 1.5512", \
            "0.062555, 0.079069, 0.10841, 0.16722, 0.23576, 0.35743, 0.5719, 0.93899, 1.5513", \
            "0.095543, 0.11589, 0.15034, 0.21618, 0.28552, 0.39528, 0.59278, 0.94316, 1.5515", \
            "0.14461, 0.17213, 0.21705, 0.29722, 0.37703, 0.49641, 0.68092, 0.99897, 1.5704", \
            "0.22232, 0.2601, 0.32104, 0.42604, 0.52522, 0.6667, 0.87621, 1.1937, 1.7081");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.031918, 0.041186, 0.05872, 0.096712, 0.14046, 0.2125, 0.33289, 0.53335, 0.86731", \
            "0.044091, 0.053735, 0.071421, 0.10956, 0.15339, 0.2255, 0.34593, 0.54642, 0.8804", \
            "0.053384, 0.064694, 0.083738, 0.12202, 0.1659, 0.23806, 0.35854, 0.55906, 0.89305", \
            "0.066958, 0.081311, 0.10459, 0.14672, 0.19074, 0.26299, 0.38353, 0.58409, 0.91811", \
            "0.085565, 0.10492, 0.13562, 0.18857, 0.23919, 0.31315, 0.43388, 0.63445, 0.96847", \
            "0.11136, 0.13756, 0.17927, 0.24991, 0.31508, 0.40533, 0.53475, 0.73561, 1.0697", \
            "0.14793, 0.18319, 0.23972, 0.33581, 0.42359, 0.54225, 0.70567, 0.93429, 1.2724", \
            "0.19824, 0.24596, 0.32289, 0.45418, 0.57419, 0.73547, 0.95345, 1.2483, 1.6545");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020806, 0.032356, 0.055273, 0.10625, 0.16551, 0.26345, 0.42736, 0.70045, 1.1555", \
            "0.023302, 0.033797, 0.055655, 0.10629, 0.16553, 0.26347, 0.42737, 0.70046, 1.1555", \
            "0.02859, 0.038777, 0.058786, 0.1069, 0.16559, 0.2635, 0.4274, 0.70048, 1.1555", \
            "0.038986, 0.050097, 0.070058, 0.11353, 0.16828, 0.26363, 0.42741, 0.70051, 1.1556", \
            "0.058307, 0.071401, 0.093731, 0.13741, 0.18585, 0.27298, 0.42938, 0.7007, 1.1555", \
            "0.090422, 0.10776, 0.13546, 0.18556, 0.23698, 0.31614, 0.45568, 0.70928, 1.1561", \
            "0.1399, 0.1649, 0.20335, 0.26771, 0.3287, 0.41747, 0.55317, 0.77669, 1.1859", \
            "0.21912, 0.25547, 0.31094, 0.40071, 0.48096, 0.5907, 0.74791, 0.98134, 1.3474");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009347, 0.009405, 0.009458, 0.009503, 0.009525, 0.009546, 0.009565, 0.009584, 0.009597", \
            "0.009236, 0.009296, 0.009374, 0.009461, 0.009508, 0.009548, 0.009582, 0.009609, 0.009629", \
            "0.009208, 0.009253, 0.009321, 0.009413, 0.009471, 0.009523, 0.009568, 0.009602, 0.009628", \
            "0.009317, 0.009319, 0.009341, 0.009397, 0.009446, 0.009499, 0.009549, 0.009591, 0.009622", \
            "0.01003, 0.009909, 0.009779, 0.009669, 0.00963, 0.009615, 0.009623, 0.009635, 0.00965", \
            "0.01249, 0.01212, 0.01163, 0.01105, 0.01071, 0.01041, 0.01018, 0.01002, 0.009905", \
            "0.0184, 0.01779, 0.01685, 0.01545, 0.01443, 0.01342, 0.01249, 0.0117, 0.01109", \
            "0.03077, 0.02994, 0.02859, 0.02632, 0.02438, 0.02212, 0.0197, 0.01739, 0.01536");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002812, 0.00286, 0.002901, 0.002934, 0.002951, 0.002967, 0.002982, 0.002998, 0.003013", \
            "0.002575, 0.002645, 0.002729, 0.002813, 0.002856, 0.002891, 0.00292, 0.002944, 0.002966", \
            "0.002526, 0.002577, 0.002654, 0.002752, 0.002807, 0.002854, 0.002893, 0.002924, 0.00295", \
            "0.002662, 0.002659, 0.002681, 0.002739, 0.002786, 0.002833, 0.002875, 0.002909, 0.002938", \
            "0.003446, 0.003308, 0.003161, 0.003037, 0.002991, 0.002968, 0.002966, 0.002966, 0.002973", \
            "0.005909, 0.005524, 0.005012, 0.004405, 0.004053, 0.003754, 0.003522, 0.003354, 0.003233", \
            "0.01172, 0.01108, 0.01008, 0.008627, 0.007595, 0.006583, 0.005673, 0.004921, 0.004342", \
            "0.02397, 0.02308, 0.02161, 0.01917, 0.01713, 0.0148, 0.01238, 0.01014, 0.008228");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030063, 0.0418, 0.064354, 0.11342, 0.16995, 0.26307, 0.41873, 0.67795, 1.1099", \
            "0.042734, 0.054521, 0.076766, 0.12581, 0.18246, 0.27574, 0.43153, 0.69087, 1.1228", \
            "0.051682, 0.066747, 0.090222, 0.13891, 0.19544, 0.28871, 0.44453, 0.70391, 1.1359", \
            "0.064231, 0.083643, 0.11421, 0.16594, 0.22202, 0.31502, 0.47069, 0.73002, 1.162", \
            "0.081736, 0.10673, 0.14694, 0.21518, 0.27698, 0.36927, 0.52429, 0.7831, 1.2149", \
            "0.10592, 0.13829, 0.19064, 0.28141, 0.36513, 0.47731, 0.63416, 0.89161, 1.3221", \
            "0.13883, 0.18115, 0.24956, 0.36855, 0.47999, 0.63216, 0.83797, 1.1127, 1.5405", \
            "0.18347, 0.23904, 0.32908, 0.48537, 0.63175, 0.83329, 1.1112, 1.4856, 1.9822");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024716, 0.040251, 0.071051, 0.1396, 0.2193, 0.35102, 0.57151, 0.93892, 1.5512", \
            "0.030197, 0.042891, 0.071248, 0.13962, 0.21932, 0.35104, 0.57153, 0.93894, 1.5512", \
            "0.038357, 0.05106, 0.075991, 0.13981, 0.21934, 0.35106, 0.57156, 0.93896, 1.5512", \
            "0.049749, 0.066524, 0.092232, 0.14794, 0.22109, 0.35113, 0.57156, 0.93899, 1.5512", \
            "0.068064, 0.089455, 0.12303, 0.17967, 0.24279, 0.35892, 0.57182, 0.93911, 1.5513", \
            "0.097937, 0.12545, 0.16872, 0.24283, 0.31126, 0.41202, 0.59848, 0.94233, 1.5515", \
            "0.14742, 0.18361, 0.23974, 0.33589, 0.42581, 0.54832, 0.71983, 1.017, 1.5707", \
            "0.23213, 0.28031, 0.3544, 0.47955, 0.59613, 0.75739, 0.97996, 1.2827, 1.7595");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015933, 0.020749, 0.029913, 0.049816, 0.072792, 0.11068, 0.17405, 0.2796, 0.45541", \
            "0.025841, 0.034451, 0.04626, 0.066356, 0.089393, 0.12735, 0.19077, 0.29635, 0.47218", \
            "0.031888, 0.043389, 0.059341, 0.083019, 0.10608, 0.14404, 0.20749, 0.31308, 0.48892", \
            "0.040147, 0.055891, 0.078115, 0.11147, 0.13916, 0.17734, 0.24077, 0.34634, 0.52217", \
            "0.050834, 0.072619, 0.10387, 0.15172, 0.19175, 0.24209, 0.30796, 0.41343, 0.58903", \
            "0.063765, 0.09369, 0.13754, 0.20592, 0.26417, 0.33786, 0.4311, 0.54815, 0.72351", \
            "0.078636, 0.119, 0.17968, 0.27587, 0.35951, 0.46681, 0.60396, 0.7759, 0.99066", \
            "0.096522, 0.14774, 0.23101, 0.36479, 0.48211, 0.63464, 0.83339, 1.0865, 1.4045");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010223, 0.016452, 0.029181, 0.056461, 0.088135, 0.14056, 0.2284, 0.37482, 0.61888", \
            "0.021352, 0.025227, 0.033527, 0.057156, 0.088169, 0.14059, 0.22842, 0.37484, 0.61889", \
            "0.030249, 0.035018, 0.043138, 0.062482, 0.089972, 0.1406, 0.22845, 0.37487, 0.61892", \
            "0.044468, 0.050855, 0.061546, 0.080018, 0.10213, 0.14612, 0.22878, 0.37487, 0.61892", \
            "0.06757, 0.07654, 0.091492, 0.11692, 0.13971, 0.17411, 0.24453, 0.37756, 0.61916", \
            "0.10503, 0.11813, 0.13972, 0.17591, 0.20819, 0.25061, 0.30848, 0.4181, 0.63097", \
            "0.16603, 0.18541, 0.21734, 0.27014, 0.31665, 0.37747, 0.4569, 0.5613, 0.72983", \
            "0.26773, 0.29605, 0.3433, 0.42177, 0.49014, 0.57827, 0.69281, 0.84021, 1.0304");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008455, 0.008595, 0.008755, 0.008905, 0.008978, 0.009034, 0.009079, 0.009112, 0.009136", \
            "0.008409, 0.008451, 0.008547, 0.008708, 0.008817, 0.008916, 0.008997, 0.00906, 0.009103", \
            "0.008602, 0.008574, 0.008582, 0.008667, 0.008756, 0.008855, 0.008948, 0.009024, 0.009079", \
            "0.009158, 0.009034, 0.008905, 0.008819, 0.008818, 0.00886, 0.008926, 0.008997, 0.009057", \
            "0.01052, 0.01025, 0.009923, 0.009546, 0.00934, 0.009191, 0.009119, 0.009097, 0.009106", \
            "0.01363, 0.01314, 0.01249, 0.01166, 0.01109, 0.01055, 0.01008, 0.009739, 0.00951", \
            "0.02031, 0.01953, 0.01841, 0.01685, 0.01571, 0.01448, 0.01324, 0.01211, 0.01118", \
            "0.03436, 0.0331, 0.03138, 0.02874, 0.02668, 0.02435, 0.02179, 0.01916, 0.01665");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0009671, -0.0006973, -0.0004643, -0.0003035, -0.0002422, -0.0002023, -0.0001768, -0.0001609, -0.000151", \
            "-0.001059, -0.0009261, -0.0007103, -0.0004711, -0.0003519, -0.0002636, -0.0002025, -0.0001626, -0.0001373", \
            "-0.0008759, -0.0008659, -0.0007536, -0.0005497, -0.0004213, -0.0003154, -0.0002361, -0.0001818, -0.0001465", \
            "-0.0002639, -0.0004569, -0.0005467, -0.0005063, -0.0004273, -0.0003355, -0.0002567, -0.0001967, -0.000155", \
            "0.001296, 0.0008649, 0.0004153, 3.05e-5, -8.225e-5, -0.0001279, -0.0001245, -0.0001159, -0.0001046", \
            "0.004755, 0.004031, 0.00312, 0.002077, 0.001476, 0.000966, 0.0006067, 0.0003886, 0.0002341", \
            "0.01204, 0.01098, 0.009493, 0.007458, 0.006067, 0.00471, 0.003472, 0.002438, 0.001642", \
            "0.02701, 0.02559, 0.02344, 0.02013, 0.01753, 0.01467, 0.01176, 0.009038, 0.006652");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023505, 0.035071, 0.057493, 0.1064, 0.16284, 0.25588, 0.41147, 0.67065, 1.1025", \
            "0.034326, 0.048057, 0.069944, 0.11877, 0.17533, 0.26854, 0.42428, 0.68357, 1.1155", \
            "0.040915, 0.058166, 0.083503, 0.13189, 0.18832, 0.2815, 0.43727, 0.69661, 1.1286", \
            "0.050288, 0.072307, 0.10543, 0.159, 0.21494, 0.30784, 0.46342, 0.72272, 1.1547", \
            "0.063549, 0.091842, 0.13511, 0.2064, 0.26984, 0.36213, 0.51705, 0.77583, 1.2075", \
            "0.081911, 0.1187, 0.17502, 0.2695, 0.35535, 0.46941, 0.627, 0.88431, 1.3148", \
            "0.10693, 0.15521, 0.22898, 0.35276, 0.4668, 0.62136, 0.82926, 1.1056, 1.5333", \
            "0.14128, 0.2046, 0.30181, 0.46457, 0.61433, 0.81881, 1.0993, 1.4761, 1.9747");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018533, 0.034047, 0.064731, 0.13312, 0.21271, 0.34433, 0.56471, 0.93202, 1.5442", \
            "0.027508, 0.038574, 0.065506, 0.13314, 0.21273, 0.34435, 0.56473, 0.93203, 1.5442", \
            "0.033768, 0.048054, 0.071349, 0.13359, 0.21275, 0.34436, 0.56474, 0.93204, 1.5442", \
            "0.044118, 0.061919, 0.088951, 0.14298, 0.21504, 0.34438, 0.56475, 0.93206, 1.5442", \
            "0.061192, 0.083575, 0.11828, 0.17606, 0.23806, 0.35304, 0.56487, 0.93209, 1.5443", \
            "0.089454, 0.11816, 0.16256, 0.238, 0.30718, 0.40755, 0.59286, 0.93591, 1.5446", \
            "0.13712, 0.1746, 0.23205, 0.3295, 0.42041, 0.5439, 0.71585, 1.0115, 1.5643", \
            "0.2207, 0.26949, 0.34488, 0.47157, 0.58909, 0.75138, 0.97496, 1.2784, 1.7546");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015745, 0.020552, 0.02969, 0.049529, 0.072429, 0.1102, 0.17338, 0.27863, 0.45402", \
            "0.025362, 0.034096, 0.045979, 0.06606, 0.089023, 0.12686, 0.19009, 0.29537, 0.47079", \
            "0.031178, 0.042854, 0.058928, 0.082722, 0.1057, 0.14355, 0.2068, 0.3121, 0.48753", \
            "0.038989, 0.055018, 0.077449, 0.11096, 0.13873, 0.17684, 0.24008, 0.34536, 0.52078", \
            "0.048745, 0.071042, 0.10267, 0.15078, 0.19098, 0.24142, 0.30721, 0.4124, 0.58765", \
            "0.059544, 0.090563, 0.13517, 0.2041, 0.26261, 0.33655, 0.42993, 0.5471, 0.72212", \
            "0.068967, 0.11174, 0.17416, 0.27211, 0.35633, 0.46411, 0.60165, 0.77407, 0.98919", \
            "0.07173, 0.12982, 0.21612, 0.35371, 0.47361, 0.62864, 0.82892, 1.0831, 1.402");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0077662, 0.012967, 0.025018, 0.05226, 0.083991, 0.13647, 0.22433, 0.37078, 0.61486", \
            "0.015896, 0.021076, 0.029397, 0.052983, 0.084016, 0.13648, 0.22435, 0.3708, 0.61488", \
            "0.022373, 0.029142, 0.038847, 0.058264, 0.085807, 0.13657, 0.22436, 0.37081, 0.61489", \
            "0.033122, 0.042499, 0.055563, 0.075913, 0.098016, 0.14214, 0.22467, 0.37083, 0.6149", \
            "0.050946, 0.064418, 0.082955, 0.11115, 0.13529, 0.16999, 0.24038, 0.37337, 0.61513", \
            "0.080406, 0.10021, 0.12717, 0.16755, 0.20174, 0.24558, 0.30459, 0.41397, 0.62697", \
            "0.12985, 0.15882, 0.19871, 0.25778, 0.30717, 0.37017, 0.45156, 0.55724, 0.72569", \
            "0.21597, 0.25708, 0.31564, 0.40339, 0.47611, 0.56766, 0.68474, 0.83415, 1.0259");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005934, 0.006121, 0.006322, 0.006489, 0.006561, 0.00661, 0.006642, 0.00666, 0.006666", \
            "0.005998, 0.006025, 0.006118, 0.006284, 0.006394, 0.006488, 0.006559, 0.006607, 0.006633", \
            "0.006256, 0.006193, 0.006176, 0.006248, 0.006333, 0.006425, 0.006508, 0.00657, 0.006608", \
            "0.0069, 0.006715, 0.006539, 0.006418, 0.006402, 0.006432, 0.006487, 0.006543, 0.006586", \
            "0.008389, 0.008025, 0.007617, 0.007179, 0.006944, 0.006773, 0.006683, 0.006644, 0.006635", \
            "0.01165, 0.01103, 0.01027, 0.009343, 0.008734, 0.008152, 0.007657, 0.007291, 0.007041", \
            "0.01851, 0.01758, 0.01631, 0.01462, 0.01341, 0.01213, 0.01084, 0.009674, 0.008721", \
            "0.03263, 0.03134, 0.02945, 0.02664, 0.02448, 0.02206, 0.01944, 0.01676, 0.01421");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0009764, -0.0007021, -0.000466, -0.000304, -0.0002425, -0.0002024, -0.0001769, -0.0001609, -0.000151", \
            "-0.001062, -0.0009294, -0.0007124, -0.0004719, -0.0003523, -0.0002638, -0.0002026, -0.0001626, -0.0001373", \
            "-0.0008759, -0.0008669, -0.000755, -0.0005505, -0.0004217, -0.0003157, -0.0002361, -0.0001819, -0.0001466", \
            "-0.0002896, -0.0004569, -0.0005467, -0.0005067, -0.0004276, -0.0003357, -0.0002568, -0.0001967, -0.000155", \
            "0.001173, 0.0007696, 0.0003598, 3.05e-5, -8.225e-5, -0.0001279, -0.0001245, -0.000116, -0.0001046", \
            "0.004435, 0.00375, 0.002886, 0.001912, 0.001371, 0.0009296, 0.0006067, 0.0003886, 0.0002341", \
            "0.01131, 0.01031, 0.008897, 0.006954, 0.005636, 0.00437, 0.003242, 0.002317, 0.001609", \
            "0.02546, 0.02412, 0.02207, 0.01892, 0.01643, 0.01369, 0.01094, 0.008401, 0.00621");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00382287;
      rise_capacitance : 0.00381152;
      fall_capacitance : 0.00382287;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00288, -0.002879, -0.002879, -0.002879, -0.002879, -0.002878, -0.002876");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003715, 0.003715, 0.003715, 0.003715, 0.003716, 0.003716, 0.003717");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0037583;
      rise_capacitance : 0.0037583;
      fall_capacitance : 0.00370033;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003051, 0.002987, 0.002981, 0.002978, 0.002976, 0.002975, 0.002974");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395473;
      rise_capacitance : 0.00395458;
      fall_capacitance : 0.00395473;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0005495, -0.0005495, -0.0005495, -0.0005495, -0.0005495, -0.0005495, -0.0005494");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0005498, 0.0005498, 0.0005498, 0.0005498, 0.0005498, 0.0005498, 0.0005499");
        }
      }
    }
  }
}
