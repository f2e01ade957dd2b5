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
  cell (sg13g2_and4_1) {
    area : 14.5152;
    cell_leakage_power : 257.015;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 353.853;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!X";
      value : 304.826;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!X";
      value : 304.428;
    }
    leakage_power () {
      when : "!A&!B&C&D&!X";
      value : 256.008;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!X";
      value : 304.404;
    }
    leakage_power () {
      when : "!A&B&!C&D&!X";
      value : 255.249;
    }
    leakage_power () {
      when : "!A&B&C&!D&!X";
      value : 255.249;
    }
    leakage_power () {
      when : "!A&B&C&D&!X";
      value : 210.159;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!X";
      value : 303.784;
    }
    leakage_power () {
      when : "A&!B&!C&D&!X";
      value : 254.938;
    }
    leakage_power () {
      when : "A&!B&C&!D&!X";
      value : 254.241;
    }
    leakage_power () {
      when : "A&!B&C&D&!X";
      value : 208.586;
    }
    leakage_power () {
      when : "A&B&!C&!D&!X";
      value : 254.817;
    }
    leakage_power () {
      when : "A&B&!C&D&!X";
      value : 208.408;
    }
    leakage_power () {
      when : "A&B&C&!D&!X";
      value : 208.313;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 174.969;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A&B&C&D";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.07601, 0.087204, 0.10373, 0.13256, 0.16207, 0.20837, 0.28438, 0.41039, 0.62008", \
            "0.086951, 0.098141, 0.11464, 0.14341, 0.17291, 0.21923, 0.29525, 0.42127, 0.63097", \
            "0.099569, 0.11069, 0.12712, 0.15586, 0.18537, 0.23169, 0.30772, 0.43375, 0.64347", \
            "0.12134, 0.13282, 0.14973, 0.17891, 0.20841, 0.2549, 0.33084, 0.45687, 0.66659", \
            "0.15333, 0.16582, 0.18336, 0.2131, 0.24319, 0.29041, 0.36685, 0.49282, 0.7024", \
            "0.20038, 0.21462, 0.23431, 0.2654, 0.29579, 0.34264, 0.41969, 0.54655, 0.75631", \
            "0.27108, 0.28759, 0.31098, 0.34647, 0.37856, 0.42648, 0.50349, 0.63023, 0.84014", \
            "0.37971, 0.39894, 0.42723, 0.47086, 0.50811, 0.55968, 0.63958, 0.76948, 0.98154");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020508, 0.02929, 0.044314, 0.076152, 0.11373, 0.17751, 0.28657, 0.47029, 0.77749", \
            "0.020502, 0.029305, 0.04439, 0.076213, 0.1138, 0.17754, 0.28659, 0.47031, 0.7775", \
            "0.020522, 0.029378, 0.044524, 0.076312, 0.11388, 0.17757, 0.28661, 0.47034, 0.77753", \
            "0.022948, 0.031522, 0.046345, 0.077639, 0.11451, 0.17793, 0.2867, 0.47034, 0.77753", \
            "0.027627, 0.035814, 0.049647, 0.080305, 0.11736, 0.18022, 0.2884, 0.47094, 0.7777", \
            "0.034866, 0.043596, 0.056891, 0.084943, 0.12024, 0.18223, 0.29088, 0.4738, 0.77931", \
            "0.04621, 0.055948, 0.070597, 0.09686, 0.12895, 0.18824, 0.29351, 0.47582, 0.78275", \
            "0.064359, 0.075189, 0.092515, 0.12075, 0.15065, 0.20521, 0.3072, 0.48587, 0.788");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04157, 0.048507, 0.059225, 0.079936, 0.10304, 0.14091, 0.20414, 0.30943, 0.48484", \
            "0.056781, 0.063653, 0.074385, 0.095158, 0.11832, 0.15623, 0.21949, 0.32478, 0.50021", \
            "0.068771, 0.076181, 0.087315, 0.10824, 0.13141, 0.16934, 0.23261, 0.33792, 0.51335", \
            "0.08496, 0.093347, 0.10532, 0.12702, 0.15047, 0.18835, 0.25161, 0.35686, 0.53227", \
            "0.10545, 0.11538, 0.12892, 0.15169, 0.17527, 0.2135, 0.27757, 0.38282, 0.55806", \
            "0.12874, 0.14079, 0.15712, 0.18249, 0.2071, 0.24541, 0.30927, 0.4154, 0.59119", \
            "0.15008, 0.16475, 0.18508, 0.21566, 0.24291, 0.28301, 0.34756, 0.45394, 0.63048", \
            "0.15808, 0.17576, 0.20119, 0.24003, 0.27301, 0.31776, 0.38545, 0.49503, 0.67456");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010415, 0.016322, 0.027753, 0.053917, 0.085132, 0.13734, 0.22513, 0.37155, 0.61562", \
            "0.010751, 0.016624, 0.028, 0.05398, 0.085163, 0.13736, 0.22514, 0.37156, 0.61563", \
            "0.012638, 0.018245, 0.029063, 0.054416, 0.085309, 0.13741, 0.22516, 0.37159, 0.61564", \
            "0.015766, 0.021294, 0.031701, 0.056425, 0.086483, 0.13797, 0.22526, 0.37162, 0.61565", \
            "0.020747, 0.02659, 0.036381, 0.059471, 0.088534, 0.13954, 0.22671, 0.3722, 0.6159", \
            "0.028457, 0.035141, 0.045076, 0.06612, 0.09337, 0.14209, 0.22819, 0.3744, 0.61692", \
            "0.040293, 0.048146, 0.059594, 0.080093, 0.10476, 0.15064, 0.23381, 0.37745, 0.62041", \
            "0.058814, 0.067965, 0.081964, 0.10479, 0.12813, 0.17063, 0.25004, 0.39124, 0.63107");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007861, 0.007833, 0.007926, 0.008106, 0.008213, 0.008297, 0.008354, 0.008391, 0.008414", \
            "0.007676, 0.007647, 0.007726, 0.007884, 0.00799, 0.008081, 0.008147, 0.008192, 0.008221", \
            "0.007759, 0.007705, 0.007753, 0.007888, 0.00799, 0.008086, 0.008162, 0.008217, 0.008253", \
            "0.008203, 0.008074, 0.008056, 0.008138, 0.008222, 0.008317, 0.0084, 0.008465, 0.008511", \
            "0.009323, 0.009074, 0.008961, 0.008958, 0.009009, 0.009082, 0.00919, 0.009253, 0.009303", \
            "0.01185, 0.01141, 0.01116, 0.01103, 0.01102, 0.01104, 0.01112, 0.0112, 0.01126", \
            "0.01731, 0.0166, 0.01611, 0.01579, 0.01567, 0.01562, 0.01562, 0.01568, 0.01574", \
            "0.02875, 0.02771, 0.02679, 0.02613, 0.02583, 0.02562, 0.0255, 0.02546, 0.02547");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008856, 0.00911, 0.009362, 0.009535, 0.009594, 0.009629, 0.009649, 0.009661, 0.009668", \
            "0.008679, 0.008849, 0.009073, 0.009289, 0.009384, 0.009448, 0.009487, 0.00951, 0.009524", \
            "0.008733, 0.008842, 0.009025, 0.009244, 0.009356, 0.00944, 0.009495, 0.00953, 0.009551", \
            "0.009098, 0.009122, 0.00924, 0.009431, 0.009555, 0.009659, 0.009732, 0.009782, 0.009813", \
            "0.01019, 0.01009, 0.01011, 0.01023, 0.01034, 0.01044, 0.01057, 0.01063, 0.01067", \
            "0.01283, 0.01251, 0.01238, 0.01239, 0.01245, 0.01253, 0.01264, 0.01274, 0.0128", \
            "0.01854, 0.01791, 0.01751, 0.01731, 0.01728, 0.0173, 0.01736, 0.01744, 0.01757", \
            "0.03027, 0.02929, 0.02842, 0.02784, 0.02762, 0.0275, 0.02745, 0.02747, 0.02754");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087828, 0.099022, 0.11554, 0.14439, 0.17389, 0.2202, 0.29621, 0.42222, 0.6319", \
            "0.098343, 0.10953, 0.12605, 0.15484, 0.18434, 0.23066, 0.30667, 0.43269, 0.64238", \
            "0.1091, 0.12026, 0.13673, 0.1655, 0.19501, 0.24132, 0.31736, 0.44338, 0.65309", \
            "0.12787, 0.13956, 0.15659, 0.18577, 0.21528, 0.26171, 0.33777, 0.46377, 0.67349", \
            "0.15643, 0.16909, 0.18713, 0.21743, 0.24767, 0.29485, 0.37112, 0.49716, 0.70678", \
            "0.20018, 0.21459, 0.23484, 0.26706, 0.29803, 0.34524, 0.42223, 0.54865, 0.75845", \
            "0.26784, 0.28458, 0.3085, 0.34535, 0.37859, 0.42736, 0.50474, 0.63136, 0.84162", \
            "0.37073, 0.39023, 0.41897, 0.46377, 0.50241, 0.55558, 0.63653, 0.7669, 0.97954");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020508, 0.029296, 0.044317, 0.076153, 0.11373, 0.1775, 0.28657, 0.47029, 0.77749", \
            "0.020512, 0.029324, 0.044428, 0.076237, 0.11378, 0.17754, 0.28658, 0.47031, 0.7775", \
            "0.020576, 0.029399, 0.044476, 0.07632, 0.11381, 0.17757, 0.28661, 0.47032, 0.77752", \
            "0.022634, 0.031438, 0.046179, 0.077352, 0.1145, 0.17789, 0.2867, 0.47035, 0.77758", \
            "0.026524, 0.035326, 0.049867, 0.080675, 0.11739, 0.18014, 0.2879, 0.47089, 0.77769", \
            "0.033337, 0.042694, 0.057063, 0.085917, 0.12098, 0.18267, 0.29063, 0.47328, 0.77903", \
            "0.043879, 0.054345, 0.070104, 0.098099, 0.13066, 0.1895, 0.29401, 0.47497, 0.78218", \
            "0.060201, 0.071925, 0.090467, 0.12079, 0.15224, 0.20764, 0.30836, 0.48652, 0.78906");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.04565, 0.052749, 0.063669, 0.084607, 0.10784, 0.14581, 0.20912, 0.31447, 0.48994", \
            "0.061048, 0.068075, 0.078994, 0.099947, 0.12323, 0.16123, 0.22457, 0.32993, 0.50541", \
            "0.074433, 0.081806, 0.092903, 0.11395, 0.13727, 0.17528, 0.23864, 0.34402, 0.51951", \
            "0.09311, 0.10139, 0.11328, 0.13501, 0.15845, 0.19654, 0.25983, 0.36522, 0.54069", \
            "0.11731, 0.12707, 0.14041, 0.16309, 0.18672, 0.22512, 0.28914, 0.39444, 0.56986", \
            "0.14612, 0.15791, 0.17376, 0.19865, 0.22311, 0.26142, 0.32547, 0.43182, 0.60762", \
            "0.17628, 0.19058, 0.2101, 0.23946, 0.26602, 0.30569, 0.37, 0.47631, 0.65303", \
            "0.19948, 0.21675, 0.24105, 0.27767, 0.30896, 0.35214, 0.41873, 0.52736, 0.70631");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010905, 0.016817, 0.028222, 0.054315, 0.085463, 0.13761, 0.22534, 0.37172, 0.61577", \
            "0.011066, 0.017002, 0.028439, 0.054417, 0.085515, 0.13765, 0.22535, 0.37174, 0.61578", \
            "0.012497, 0.018135, 0.029065, 0.054671, 0.085686, 0.13771, 0.22541, 0.37176, 0.61581", \
            "0.015474, 0.020991, 0.031435, 0.056379, 0.086553, 0.1382, 0.22553, 0.37184, 0.61582", \
            "0.020245, 0.025985, 0.035777, 0.059085, 0.088669, 0.13986, 0.22693, 0.37268, 0.61609", \
            "0.02744, 0.033876, 0.04366, 0.065046, 0.092723, 0.14176, 0.22843, 0.37425, 0.61772", \
            "0.03821, 0.045686, 0.056629, 0.076934, 0.1021, 0.14882, 0.23256, 0.37698, 0.62065", \
            "0.054752, 0.063512, 0.076605, 0.098247, 0.12161, 0.16464, 0.24487, 0.38679, 0.6276");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008021, 0.007993, 0.008085, 0.008267, 0.008378, 0.008463, 0.00852, 0.008556, 0.008578", \
            "0.007815, 0.007785, 0.007869, 0.008037, 0.008145, 0.008234, 0.008297, 0.008338, 0.008363", \
            "0.007772, 0.007725, 0.007786, 0.007936, 0.008043, 0.008137, 0.008208, 0.008256, 0.008287", \
            "0.007938, 0.007831, 0.007837, 0.007943, 0.008039, 0.008136, 0.008216, 0.008275, 0.008314", \
            "0.008659, 0.008447, 0.008363, 0.008387, 0.008451, 0.008539, 0.008645, 0.008705, 0.008751", \
            "0.01082, 0.01044, 0.01021, 0.01011, 0.01011, 0.01015, 0.01023, 0.01031, 0.01037", \
            "0.01592, 0.01529, 0.01485, 0.01456, 0.01446, 0.01442, 0.01444, 0.0145, 0.01458", \
            "0.02673, 0.02579, 0.02497, 0.02438, 0.02411, 0.02393, 0.02383, 0.02381, 0.02383");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01152, 0.01175, 0.012, 0.0122, 0.01228, 0.01234, 0.01238, 0.01241, 0.01244", \
            "0.01134, 0.0115, 0.01172, 0.01195, 0.01205, 0.01214, 0.01219, 0.01224, 0.01227", \
            "0.01138, 0.01148, 0.01166, 0.01188, 0.01201, 0.01211, 0.01218, 0.01224, 0.01228", \
            "0.01172, 0.01174, 0.01185, 0.01205, 0.01218, 0.01229, 0.01239, 0.01246, 0.01251", \
            "0.01279, 0.01268, 0.0127, 0.01282, 0.01293, 0.01305, 0.01319, 0.01327, 0.01333", \
            "0.01536, 0.01506, 0.01493, 0.01494, 0.015, 0.01509, 0.01521, 0.01535, 0.01543", \
            "0.02091, 0.02033, 0.01996, 0.01976, 0.01973, 0.01975, 0.01982, 0.01993, 0.02003", \
            "0.03227, 0.03134, 0.03055, 0.03001, 0.02981, 0.02969, 0.02965, 0.02968, 0.02975");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.094726, 0.10592, 0.12244, 0.15129, 0.1808, 0.22711, 0.30312, 0.42912, 0.63881", \
            "0.10533, 0.11652, 0.13305, 0.16185, 0.19135, 0.23767, 0.31368, 0.43969, 0.64938", \
            "0.11498, 0.12616, 0.14266, 0.17145, 0.20096, 0.24728, 0.32329, 0.44931, 0.65901", \
            "0.13127, 0.14288, 0.15981, 0.1889, 0.2184, 0.26478, 0.34081, 0.46682, 0.67653", \
            "0.1555, 0.16799, 0.18599, 0.21635, 0.2466, 0.29366, 0.36994, 0.49599, 0.7056", \
            "0.1917, 0.20591, 0.22614, 0.25874, 0.29006, 0.3374, 0.41439, 0.54062, 0.75016", \
            "0.24844, 0.2651, 0.28912, 0.3267, 0.36076, 0.41032, 0.48825, 0.6152, 0.82505", \
            "0.33546, 0.35498, 0.38392, 0.42954, 0.46933, 0.52406, 0.60649, 0.73781, 0.951");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020508, 0.029297, 0.044319, 0.076149, 0.11373, 0.1775, 0.28656, 0.47029, 0.77749", \
            "0.020508, 0.029304, 0.044421, 0.0762, 0.11378, 0.17753, 0.28659, 0.4703, 0.7775", \
            "0.020528, 0.029355, 0.04443, 0.076344, 0.11381, 0.17761, 0.28661, 0.47034, 0.77753", \
            "0.022089, 0.030905, 0.045713, 0.077016, 0.11424, 0.17793, 0.2867, 0.47037, 0.77758", \
            "0.025158, 0.034225, 0.049121, 0.080275, 0.11698, 0.17974, 0.28771, 0.47083, 0.77769", \
            "0.031528, 0.041162, 0.056239, 0.085942, 0.12122, 0.18252, 0.29019, 0.47304, 0.77869", \
            "0.042032, 0.052844, 0.069359, 0.098681, 0.13215, 0.19089, 0.29498, 0.47559, 0.78179", \
            "0.05786, 0.070057, 0.089363, 0.12141, 0.15432, 0.21049, 0.31163, 0.48861, 0.79006");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048407, 0.055728, 0.066922, 0.088203, 0.11165, 0.14981, 0.21329, 0.31877, 0.49433", \
            "0.063901, 0.071143, 0.082309, 0.10358, 0.12705, 0.16525, 0.22874, 0.33423, 0.50981", \
            "0.078241, 0.085661, 0.096872, 0.11817, 0.14169, 0.17987, 0.24338, 0.34889, 0.52447", \
            "0.098865, 0.10715, 0.1191, 0.14097, 0.16449, 0.20277, 0.26628, 0.37181, 0.54738", \
            "0.12615, 0.13585, 0.14915, 0.17191, 0.19565, 0.23415, 0.2984, 0.40383, 0.57935", \
            "0.1598, 0.17146, 0.18714, 0.21191, 0.23644, 0.2749, 0.33908, 0.4454, 0.62129", \
            "0.19809, 0.21217, 0.23132, 0.26014, 0.28647, 0.32607, 0.39041, 0.49707, 0.67458", \
            "0.23618, 0.25314, 0.27681, 0.31234, 0.34289, 0.38554, 0.45198, 0.56046, 0.73938");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011499, 0.017461, 0.028903, 0.054982, 0.086094, 0.13816, 0.22579, 0.37208, 0.61605", \
            "0.011525, 0.017562, 0.029045, 0.055005, 0.086103, 0.13817, 0.22581, 0.37209, 0.61606", \
            "0.012617, 0.01829, 0.02939, 0.055292, 0.086202, 0.13821, 0.22581, 0.37212, 0.61607", \
            "0.015454, 0.021032, 0.031638, 0.0566, 0.087047, 0.13867, 0.22601, 0.37216, 0.61616", \
            "0.020081, 0.02578, 0.035754, 0.059299, 0.088708, 0.1397, 0.22684, 0.37285, 0.6163", \
            "0.027012, 0.033365, 0.043117, 0.064724, 0.092623, 0.1422, 0.22856, 0.37409, 0.61805", \
            "0.037179, 0.044506, 0.055191, 0.075557, 0.10109, 0.14837, 0.23267, 0.37713, 0.62042", \
            "0.052469, 0.061034, 0.073696, 0.094924, 0.11861, 0.16228, 0.24341, 0.38635, 0.62791");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008021, 0.007993, 0.008085, 0.008271, 0.008384, 0.00847, 0.008528, 0.008562, 0.008581", \
            "0.007813, 0.007784, 0.007872, 0.008046, 0.008156, 0.008244, 0.008305, 0.008343, 0.008366", \
            "0.007742, 0.007704, 0.007777, 0.007937, 0.008049, 0.00814, 0.008208, 0.008252, 0.008279", \
            "0.0078, 0.007716, 0.007747, 0.007878, 0.007981, 0.008067, 0.008142, 0.008195, 0.008229", \
            "0.008245, 0.008075, 0.008029, 0.008093, 0.008176, 0.00827, 0.008379, 0.008433, 0.008472", \
            "0.01006, 0.009731, 0.009549, 0.009485, 0.009509, 0.009564, 0.009659, 0.009748, 0.009787", \
            "0.01514, 0.01456, 0.01416, 0.01391, 0.01383, 0.0138, 0.01383, 0.0139, 0.01396", \
            "0.0263, 0.02542, 0.02467, 0.02411, 0.02386, 0.0237, 0.02361, 0.02361, 0.02365");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01336, 0.01356, 0.01381, 0.01403, 0.01413, 0.01421, 0.01428, 0.01433, 0.01438", \
            "0.01318, 0.01333, 0.01355, 0.01379, 0.01391, 0.01401, 0.01409, 0.01416, 0.01421", \
            "0.01322, 0.01331, 0.01349, 0.01372, 0.01386, 0.01398, 0.01407, 0.01415, 0.01421", \
            "0.01355, 0.01357, 0.01368, 0.01388, 0.01402, 0.01416, 0.01427, 0.01436, 0.01443", \
            "0.01461, 0.01451, 0.01452, 0.01465, 0.01477, 0.01491, 0.01505, 0.01516, 0.01524", \
            "0.0172, 0.01691, 0.01679, 0.01679, 0.01686, 0.01696, 0.0171, 0.01725, 0.01736", \
            "0.02285, 0.02229, 0.02194, 0.02176, 0.02173, 0.02176, 0.02185, 0.02196, 0.0221", \
            "0.03448, 0.0336, 0.03287, 0.03237, 0.03217, 0.03207, 0.03205, 0.0321, 0.03221");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.098018, 0.10922, 0.12574, 0.15458, 0.1841, 0.23041, 0.30642, 0.43242, 0.6421", \
            "0.1086, 0.1198, 0.13633, 0.16513, 0.19463, 0.24095, 0.31696, 0.44297, 0.65265", \
            "0.11769, 0.12888, 0.14539, 0.17418, 0.20371, 0.25, 0.32602, 0.45203, 0.66173", \
            "0.13247, 0.14396, 0.16076, 0.18978, 0.21926, 0.26566, 0.34168, 0.46769, 0.67739", \
            "0.15317, 0.16537, 0.18311, 0.21329, 0.24343, 0.29027, 0.36659, 0.49259, 0.70218", \
            "0.18219, 0.19589, 0.21562, 0.24802, 0.2794, 0.3268, 0.40359, 0.52972, 0.73929", \
            "0.22468, 0.24089, 0.26442, 0.30185, 0.33628, 0.38645, 0.46486, 0.59188, 0.80122", \
            "0.291, 0.31017, 0.33866, 0.3841, 0.42434, 0.48021, 0.56428, 0.6968, 0.91153");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020509, 0.029302, 0.04432, 0.07615, 0.11372, 0.1775, 0.28656, 0.47029, 0.77749", \
            "0.020505, 0.029311, 0.044414, 0.076211, 0.11377, 0.17753, 0.28658, 0.47031, 0.77751", \
            "0.020517, 0.029321, 0.044431, 0.076283, 0.11388, 0.17761, 0.28661, 0.47033, 0.77752", \
            "0.021591, 0.030418, 0.045294, 0.07674, 0.11413, 0.1779, 0.2867, 0.47037, 0.77758", \
            "0.023852, 0.032981, 0.048122, 0.07945, 0.11629, 0.17919, 0.28763, 0.47074, 0.7777", \
            "0.029139, 0.038823, 0.054288, 0.084888, 0.12068, 0.18223, 0.28978, 0.47248, 0.77877", \
            "0.039311, 0.05017, 0.067021, 0.097773, 0.13223, 0.19157, 0.29577, 0.47535, 0.78056", \
            "0.054599, 0.066932, 0.086548, 0.12001, 0.15459, 0.2127, 0.31529, 0.49141, 0.79186");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.050015, 0.057591, 0.069107, 0.090811, 0.11454, 0.15298, 0.21671, 0.32239, 0.49812", \
            "0.065729, 0.073196, 0.084636, 0.10629, 0.13004, 0.16849, 0.23223, 0.33793, 0.51367", \
            "0.080789, 0.088291, 0.099686, 0.12129, 0.14503, 0.1835, 0.24724, 0.35294, 0.52869", \
            "0.103, 0.11135, 0.12341, 0.14546, 0.1692, 0.20772, 0.27144, 0.37714, 0.55289", \
            "0.13286, 0.14257, 0.15594, 0.17885, 0.20275, 0.24138, 0.30588, 0.41149, 0.5871", \
            "0.17076, 0.18238, 0.19802, 0.22283, 0.24746, 0.28606, 0.35046, 0.45704, 0.63307", \
            "0.21669, 0.23065, 0.24961, 0.27819, 0.30443, 0.34411, 0.40868, 0.5155, 0.69316", \
            "0.26972, 0.28646, 0.30972, 0.34456, 0.37462, 0.417, 0.48341, 0.59191, 0.77113");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012096, 0.018172, 0.029677, 0.055842, 0.086953, 0.13897, 0.2265, 0.37267, 0.61651", \
            "0.012, 0.018141, 0.029728, 0.05582, 0.08693, 0.13897, 0.2265, 0.37268, 0.61651", \
            "0.012801, 0.018564, 0.029876, 0.055829, 0.086886, 0.13892, 0.22649, 0.37269, 0.61652", \
            "0.015579, 0.021214, 0.031894, 0.056836, 0.087399, 0.13906, 0.2266, 0.37269, 0.61656", \
            "0.020091, 0.025871, 0.0359, 0.059647, 0.089296, 0.14026, 0.22764, 0.37309, 0.61683", \
            "0.026869, 0.033185, 0.043005, 0.064795, 0.092874, 0.14232, 0.22925, 0.37505, 0.61811", \
            "0.036649, 0.043899, 0.054468, 0.074826, 0.10078, 0.14831, 0.23268, 0.37732, 0.62", \
            "0.051055, 0.059469, 0.071835, 0.092865, 0.1167, 0.16091, 0.24294, 0.38606, 0.62772");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008021, 0.007993, 0.008085, 0.008272, 0.008387, 0.008474, 0.00853, 0.008564, 0.008583", \
            "0.007813, 0.007784, 0.007875, 0.008052, 0.008162, 0.00825, 0.00831, 0.008346, 0.008369", \
            "0.007734, 0.007701, 0.007781, 0.007948, 0.008059, 0.008149, 0.008213, 0.008255, 0.00828", \
            "0.007742, 0.007675, 0.007725, 0.007872, 0.007981, 0.008067, 0.008137, 0.008184, 0.008215", \
            "0.008014, 0.007883, 0.007876, 0.007975, 0.008073, 0.008159, 0.008271, 0.00832, 0.008352", \
            "0.009483, 0.009215, 0.009089, 0.00908, 0.009132, 0.009208, 0.009312, 0.009412, 0.009456", \
            "0.01438, 0.01387, 0.01353, 0.01333, 0.01328, 0.01328, 0.01333, 0.01342, 0.01346", \
            "0.02595, 0.02514, 0.02446, 0.02396, 0.02375, 0.02362, 0.02356, 0.02357, 0.02362");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01504, 0.01523, 0.01548, 0.01572, 0.01584, 0.01595, 0.01604, 0.01612, 0.0162", \
            "0.0149, 0.01505, 0.01527, 0.01552, 0.01566, 0.01578, 0.01589, 0.01598, 0.01606", \
            "0.01495, 0.01504, 0.01522, 0.01547, 0.01562, 0.01576, 0.01588, 0.01598, 0.01607", \
            "0.01529, 0.01531, 0.01542, 0.01564, 0.01579, 0.01594, 0.01608, 0.01619, 0.01629", \
            "0.01636, 0.01626, 0.01628, 0.01641, 0.01654, 0.01669, 0.01687, 0.01699, 0.0171", \
            "0.01899, 0.01872, 0.01859, 0.01861, 0.01869, 0.0188, 0.01896, 0.01911, 0.01925", \
            "0.02481, 0.02427, 0.02393, 0.02376, 0.02374, 0.02378, 0.02388, 0.02403, 0.02422", \
            "0.03687, 0.03602, 0.03532, 0.03485, 0.03467, 0.03457, 0.03457, 0.03463, 0.03475");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316579;
      rise_capacitance : 0.00316568;
      fall_capacitance : 0.00316579;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002181, -0.002181, -0.00218, -0.00218, -0.00218, -0.002179, -0.002177");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002866, 0.002866, 0.002866, 0.002866, 0.002867, 0.002868, 0.002869");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311944;
      rise_capacitance : 0.00311944;
      fall_capacitance : 0.0030595;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.002219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002224, 0.002224");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311321;
      rise_capacitance : 0.00311321;
      fall_capacitance : 0.00304645;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.002219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002224, 0.002224");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311005;
      rise_capacitance : 0.00311005;
      fall_capacitance : 0.00303775;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.00222, -0.002219");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002223, 0.002223, 0.002223, 0.002223, 0.002223, 0.002224, 0.002224");
        }
      }
    }
  }
}
