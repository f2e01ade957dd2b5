/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 75.7616;
    leakage_power () {
      when : "!A1&!A2&!B1&Y";
      value : 87.8396;
    }
    leakage_power () {
      when : "!A1&!A2&B1&!Y";
      value : 96.4617;
    }
    leakage_power () {
      when : "!A1&A2&!B1&Y";
      value : 81.3176;
    }
    leakage_power () {
      when : "!A1&A2&B1&!Y";
      value : 75.2781;
    }
    leakage_power () {
      when : "A1&!A2&!B1&Y";
      value : 78.9676;
    }
    leakage_power () {
      when : "A1&!A2&B1&!Y";
      value : 75.2781;
    }
    leakage_power () {
      when : "A1&A2&!B1&!Y";
      value : 88.7375;
    }
    leakage_power () {
      when : "A1&A2&B1&!Y";
      value : 22.2131;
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
          values ("0.047703, 0.065995, 0.10122, 0.17856, 0.26817, 0.41617, 0.66385, 1.0765, 1.7643", \
            "0.062096, 0.080267, 0.11576, 0.19358, 0.28346, 0.43166, 0.67948, 1.0923, 1.7801", \
            "0.074303, 0.093233, 0.12863, 0.20659, 0.29662, 0.44496, 0.69289, 1.1058, 1.7937", \
            "0.090778, 0.11432, 0.15307, 0.23106, 0.32123, 0.46975, 0.71786, 1.1309, 1.8189", \
            "0.11108, 0.143, 0.19239, 0.27945, 0.36982, 0.51857, 0.76691, 1.1801, 1.8683", \
            "0.13181, 0.17769, 0.24595, 0.35833, 0.46369, 0.61618, 0.86492, 1.2785, 1.9668", \
            "0.15273, 0.21744, 0.3133, 0.4673, 0.60518, 0.79331, 1.0607, 1.4752, 2.1639", \
            "0.17919, 0.26667, 0.39768, 0.60962, 0.7979, 1.0482, 1.3885, 1.8614, 2.5587");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029433, 0.053519, 0.10164, 0.20897, 0.33389, 0.54048, 0.88637, 1.4629, 2.4237", \
            "0.02979, 0.053572, 0.10166, 0.209, 0.3339, 0.54048, 0.88637, 1.4629, 2.4237", \
            "0.033968, 0.055526, 0.10175, 0.20898, 0.33393, 0.5405, 0.88639, 1.4629, 2.4237", \
            "0.044493, 0.065909, 0.10753, 0.2095, 0.33397, 0.54052, 0.88643, 1.4629, 2.4237", \
            "0.06441, 0.088374, 0.13087, 0.22228, 0.33843, 0.54062, 0.88657, 1.463, 2.4237", \
            "0.10216, 0.13041, 0.17842, 0.27122, 0.37369, 0.55828, 0.88912, 1.4632, 2.4238", \
            "0.16847, 0.20285, 0.26104, 0.36821, 0.47742, 0.64507, 0.94122, 1.4783, 2.4239", \
            "0.26786, 0.3146, 0.39253, 0.52875, 0.65979, 0.84977, 1.1381, 1.6124, 2.4809");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038128, 0.051735, 0.077392, 0.13291, 0.19679, 0.30197, 0.47769, 0.77025, 1.2576", \
            "0.052641, 0.066282, 0.092149, 0.14788, 0.21187, 0.31713, 0.4929, 0.7855, 1.2729", \
            "0.066768, 0.08168, 0.10742, 0.1632, 0.22723, 0.33253, 0.50834, 0.80096, 1.2884", \
            "0.087568, 0.10755, 0.13816, 0.19406, 0.25804, 0.36331, 0.53914, 0.83177, 1.3192", \
            "0.11685, 0.14445, 0.18696, 0.25619, 0.32071, 0.42574, 0.60133, 0.89387, 1.3812", \
            "0.15656, 0.19472, 0.25446, 0.3525, 0.43885, 0.55229, 0.72722, 1.0191, 1.506", \
            "0.20965, 0.26193, 0.34483, 0.48352, 0.60703, 0.76805, 0.97855, 1.2717, 1.7572", \
            "0.28062, 0.35176, 0.46549, 0.65821, 0.83274, 1.0634, 1.3656, 1.7547, 2.2644");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028921, 0.045405, 0.078094, 0.15086, 0.23545, 0.37525, 0.6092, 0.99897, 1.6484", \
            "0.030555, 0.045755, 0.07814, 0.15087, 0.23547, 0.37526, 0.60921, 0.99897, 1.6484", \
            "0.037871, 0.05053, 0.07947, 0.15091, 0.23552, 0.37527, 0.60923, 0.99898, 1.6484", \
            "0.052407, 0.06668, 0.090732, 0.15376, 0.23561, 0.37539, 0.60928, 0.999, 1.6484", \
            "0.076494, 0.095862, 0.12475, 0.17732, 0.2473, 0.3768, 0.60951, 0.99912, 1.6485", \
            "0.1143, 0.14218, 0.18273, 0.24716, 0.30647, 0.413, 0.61938, 0.99939, 1.6489", \
            "0.1731, 0.21364, 0.27253, 0.36424, 0.44347, 0.54868, 0.71378, 1.0384, 1.6516", \
            "0.26657, 0.32545, 0.41096, 0.5443, 0.65858, 0.80531, 0.99778, 1.2662, 1.7738");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005192, 0.005324, 0.005424, 0.00549, 0.005514, 0.005524, 0.005492, 0.005345, 0.004961", \
            "0.005, 0.005117, 0.005256, 0.005388, 0.005448, 0.005485, 0.005473, 0.005342, 0.004969", \
            "0.004938, 0.005028, 0.005154, 0.005304, 0.005384, 0.005442, 0.005448, 0.005331, 0.00497", \
            "0.004895, 0.004955, 0.005048, 0.00519, 0.005286, 0.005367, 0.005399, 0.005308, 0.00497", \
            "0.004933, 0.004951, 0.004996, 0.005089, 0.005173, 0.005263, 0.005324, 0.00527, 0.004971", \
            "0.005346, 0.00525, 0.005182, 0.005157, 0.005174, 0.005219, 0.005269, 0.005244, 0.004996", \
            "0.006944, 0.006595, 0.006223, 0.005872, 0.005697, 0.005566, 0.005479, 0.00539, 0.005153", \
            "0.01108, 0.01042, 0.009541, 0.008481, 0.007832, 0.007236, 0.00672, 0.006288, 0.005852");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002329, 0.002375, 0.002412, 0.002441, 0.002457, 0.002472, 0.002488, 0.002505, 0.002522", \
            "0.002097, 0.002174, 0.002258, 0.002334, 0.002371, 0.002402, 0.002428, 0.002452, 0.002473", \
            "0.002031, 0.002093, 0.00218, 0.002276, 0.002327, 0.002369, 0.002403, 0.002432, 0.002458", \
            "0.002063, 0.00208, 0.002132, 0.002219, 0.002278, 0.002331, 0.002375, 0.002412, 0.002442", \
            "0.002341, 0.002285, 0.002244, 0.002249, 0.002279, 0.002319, 0.002362, 0.0024, 0.002432", \
            "0.003157, 0.002996, 0.002801, 0.002606, 0.002519, 0.00247, 0.002452, 0.002454, 0.002464", \
            "0.005114, 0.004812, 0.004386, 0.003838, 0.003495, 0.003193, 0.002956, 0.00279, 0.002684", \
            "0.009406, 0.008939, 0.008214, 0.007131, 0.006333, 0.005514, 0.004746, 0.004097, 0.003594");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.056604, 0.074675, 0.10982, 0.18722, 0.27691, 0.42499, 0.67273, 1.0855, 1.7733", \
            "0.071457, 0.089622, 0.12495, 0.20257, 0.29236, 0.44052, 0.68832, 1.1011, 1.789", \
            "0.084652, 0.10284, 0.13819, 0.2159, 0.30576, 0.45398, 0.70183, 1.1147, 1.8025", \
            "0.10415, 0.12585, 0.16301, 0.24083, 0.33078, 0.47909, 0.72702, 1.1399, 1.8278", \
            "0.13016, 0.15861, 0.20503, 0.28969, 0.37987, 0.52836, 0.77641, 1.1894, 1.8774", \
            "0.16016, 0.2003, 0.26343, 0.37156, 0.47498, 0.62649, 0.87495, 1.2881, 1.9763", \
            "0.19424, 0.25048, 0.33854, 0.48566, 0.62018, 0.80577, 1.0713, 1.4854, 2.1739", \
            "0.23954, 0.3154, 0.43522, 0.6367, 0.81953, 1.0654, 1.4023, 1.8728, 2.5691");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037906, 0.062239, 0.11059, 0.21819, 0.3433, 0.55007, 0.89617, 1.4729, 2.4339", \
            "0.037991, 0.062257, 0.1106, 0.2182, 0.34331, 0.55008, 0.89617, 1.4729, 2.4339", \
            "0.040685, 0.063417, 0.11064, 0.21823, 0.34333, 0.55009, 0.89617, 1.4729, 2.4339", \
            "0.050607, 0.071959, 0.11528, 0.21852, 0.34338, 0.55015, 0.89621, 1.4729, 2.4339", \
            "0.070503, 0.094317, 0.13685, 0.23011, 0.34727, 0.55016, 0.89625, 1.4729, 2.4339", \
            "0.10796, 0.13623, 0.18418, 0.27717, 0.38092, 0.56693, 0.89875, 1.4731, 2.434", \
            "0.17103, 0.20725, 0.26645, 0.37397, 0.4834, 0.65181, 0.94948, 1.4877, 2.4343", \
            "0.26369, 0.31434, 0.39507, 0.53347, 0.66521, 0.85563, 1.1443, 1.6202, 2.4901");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.043584, 0.057055, 0.08261, 0.13806, 0.20191, 0.30708, 0.48279, 0.77534, 1.2627", \
            "0.058321, 0.071929, 0.09767, 0.15328, 0.2172, 0.32242, 0.49816, 0.79074, 1.2781", \
            "0.071824, 0.086081, 0.11191, 0.16765, 0.23164, 0.3369, 0.51268, 0.80528, 1.2927", \
            "0.092973, 0.11061, 0.13966, 0.19592, 0.26003, 0.36538, 0.54123, 0.83387, 1.3213", \
            "0.12345, 0.14755, 0.18549, 0.25147, 0.31688, 0.42246, 0.59844, 0.89117, 1.3787", \
            "0.16375, 0.19852, 0.25227, 0.34105, 0.42249, 0.5365, 0.71306, 1.006, 1.4936", \
            "0.21723, 0.26652, 0.34363, 0.47015, 0.58225, 0.73153, 0.93714, 1.2353, 1.7234", \
            "0.29173, 0.35977, 0.4677, 0.64769, 0.80787, 1.0176, 1.2945, 1.6654, 2.182");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028901, 0.045394, 0.078088, 0.15086, 0.23545, 0.37525, 0.6092, 0.99897, 1.6484", \
            "0.029326, 0.045391, 0.078127, 0.15088, 0.23546, 0.37526, 0.6092, 0.99897, 1.6484", \
            "0.033108, 0.047831, 0.078746, 0.15093, 0.23549, 0.37529, 0.60921, 0.99898, 1.6484", \
            "0.043376, 0.058069, 0.085648, 0.15277, 0.23556, 0.37539, 0.60928, 0.99901, 1.6484", \
            "0.063673, 0.080612, 0.10953, 0.16875, 0.24381, 0.37679, 0.60948, 0.99915, 1.6485", \
            "0.10031, 0.12206, 0.15672, 0.22006, 0.28646, 0.40285, 0.61777, 0.99953, 1.6487", \
            "0.15964, 0.19055, 0.23757, 0.31612, 0.3913, 0.50314, 0.68689, 1.0305, 1.6516", \
            "0.24883, 0.29525, 0.36481, 0.47517, 0.57282, 0.70625, 0.9003, 1.1999, 1.7458");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007516, 0.007551, 0.007581, 0.007606, 0.007619, 0.007626, 0.007598, 0.007459, 0.007085", \
            "0.007432, 0.007481, 0.007536, 0.007591, 0.007619, 0.007638, 0.00762, 0.007487, 0.007122", \
            "0.007391, 0.007435, 0.007493, 0.00756, 0.007598, 0.007627, 0.007615, 0.007492, 0.007134", \
            "0.007357, 0.007392, 0.007443, 0.007513, 0.00756, 0.0076, 0.007602, 0.007494, 0.007151", \
            "0.00738, 0.007395, 0.007423, 0.007475, 0.007519, 0.007564, 0.007582, 0.007497, 0.00718", \
            "0.007713, 0.007659, 0.00761, 0.00758, 0.007579, 0.007592, 0.0076, 0.007532, 0.007251", \
            "0.009124, 0.008897, 0.008615, 0.008304, 0.008134, 0.007994, 0.007882, 0.007754, 0.007476", \
            "0.01292, 0.01248, 0.01183, 0.01092, 0.01031, 0.009716, 0.009187, 0.008731, 0.008259");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002479, 0.002502, 0.002521, 0.002539, 0.00255, 0.002562, 0.002576, 0.002592, 0.002608", \
            "0.002304, 0.002356, 0.002409, 0.002457, 0.002482, 0.002504, 0.002524, 0.002543, 0.002562", \
            "0.002224, 0.002278, 0.002343, 0.002411, 0.002447, 0.002477, 0.002504, 0.002527, 0.002549", \
            "0.002164, 0.002207, 0.00227, 0.002351, 0.002399, 0.002442, 0.002478, 0.002508, 0.002535", \
            "0.002215, 0.002226, 0.002255, 0.002314, 0.002361, 0.002409, 0.002453, 0.00249, 0.002521", \
            "0.002655, 0.002587, 0.002518, 0.002467, 0.002458, 0.002465, 0.002484, 0.002508, 0.002531", \
            "0.004178, 0.003945, 0.003644, 0.003296, 0.003097, 0.002932, 0.002808, 0.002725, 0.002675", \
            "0.007957, 0.007529, 0.006884, 0.005967, 0.005333, 0.004715, 0.004161, 0.003705, 0.003357");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044674, 0.063323, 0.09908, 0.17701, 0.26692, 0.41515, 0.663, 1.0758, 1.7637", \
            "0.057722, 0.076079, 0.11184, 0.1901, 0.28029, 0.42877, 0.67681, 1.0898, 1.7777", \
            "0.071436, 0.090246, 0.12569, 0.20383, 0.29407, 0.44267, 0.69083, 1.1039, 1.7919", \
            "0.090522, 0.11577, 0.15436, 0.23198, 0.32204, 0.47059, 0.71884, 1.132, 1.8201", \
            "0.11621, 0.15058, 0.20351, 0.29016, 0.37965, 0.52778, 0.77572, 1.1888, 1.877", \
            "0.1499, 0.19607, 0.26885, 0.38905, 0.49577, 0.64459, 0.8916, 1.3039, 1.9916", \
            "0.19394, 0.25514, 0.35297, 0.51894, 0.66833, 0.86493, 1.1268, 1.5371, 2.2231", \
            "0.25073, 0.33173, 0.46187, 0.68542, 0.89122, 1.1666, 1.5315, 2.0078, 2.6921");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037863, 0.06223, 0.11059, 0.21819, 0.3433, 0.55007, 0.89617, 1.4729, 2.4339", \
            "0.039154, 0.062017, 0.11059, 0.21822, 0.34331, 0.55007, 0.89617, 1.4729, 2.4339", \
            "0.046612, 0.066367, 0.11088, 0.21821, 0.34333, 0.55009, 0.89618, 1.4729, 2.4339", \
            "0.062385, 0.082794, 0.12044, 0.2189, 0.34336, 0.55013, 0.89622, 1.4729, 2.4339", \
            "0.085927, 0.11326, 0.15482, 0.23772, 0.34903, 0.55014, 0.89624, 1.4729, 2.4339", \
            "0.1221, 0.1593, 0.2151, 0.30624, 0.399, 0.57318, 0.89813, 1.4731, 2.4341", \
            "0.1792, 0.22914, 0.3054, 0.42963, 0.53998, 0.69294, 0.96822, 1.4884, 2.4342", \
            "0.2732, 0.34031, 0.44256, 0.61259, 0.76519, 0.96624, 1.2369, 1.6719, 2.5011");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020268, 0.027454, 0.041056, 0.070733, 0.10506, 0.16174, 0.25656, 0.41455, 0.6778", \
            "0.034412, 0.04434, 0.058456, 0.088298, 0.12273, 0.17949, 0.27437, 0.43239, 0.69567", \
            "0.043684, 0.057361, 0.07571, 0.10594, 0.1404, 0.19719, 0.29211, 0.45016, 0.71345", \
            "0.056729, 0.076277, 0.10269, 0.14107, 0.17571, 0.23247, 0.32735, 0.4854, 0.74872", \
            "0.07419, 0.10245, 0.14137, 0.19819, 0.24446, 0.30363, 0.39831, 0.55636, 0.81963", \
            "0.096263, 0.13679, 0.19385, 0.27894, 0.34854, 0.43439, 0.54146, 0.69908, 0.9621", \
            "0.12251, 0.17957, 0.2618, 0.38753, 0.49238, 0.62249, 0.78379, 0.98235, 1.2478", \
            "0.15207, 0.23118, 0.3468, 0.52782, 0.6828, 0.87842, 1.1236, 1.4251, 1.7943");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012612, 0.022922, 0.042185, 0.082285, 0.12852, 0.20503, 0.3332, 0.54687, 0.90301", \
            "0.021942, 0.027549, 0.043411, 0.082323, 0.12854, 0.20505, 0.33321, 0.54688, 0.90301", \
            "0.033112, 0.038323, 0.049802, 0.08375, 0.12855, 0.20508, 0.33324, 0.54688, 0.90302", \
            "0.051127, 0.057863, 0.069405, 0.095032, 0.13334, 0.20544, 0.3333, 0.54694, 0.90305", \
            "0.079212, 0.089192, 0.10542, 0.13264, 0.16091, 0.2197, 0.33618, 0.54711, 0.90318", \
            "0.12379, 0.13898, 0.16365, 0.2034, 0.2381, 0.28459, 0.37507, 0.5592, 0.90353", \
            "0.19511, 0.21818, 0.256, 0.31701, 0.36881, 0.43452, 0.52015, 0.65714, 0.94521", \
            "0.31127, 0.34574, 0.40319, 0.49697, 0.57695, 0.67709, 0.8026, 0.96075, 1.1793");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00681, 0.00692, 0.00703, 0.007123, 0.007165, 0.007192, 0.007179, 0.00705, 0.006683", \
            "0.006636, 0.006716, 0.006834, 0.006977, 0.007057, 0.007119, 0.007133, 0.007025, 0.006675", \
            "0.006627, 0.006672, 0.006756, 0.006891, 0.006983, 0.007062, 0.007094, 0.007004, 0.006668", \
            "0.006728, 0.006722, 0.006745, 0.006824, 0.006903, 0.006988, 0.007039, 0.006972, 0.006659", \
            "0.007076, 0.007001, 0.00693, 0.006891, 0.006906, 0.006951, 0.006994, 0.006943, 0.006659", \
            "0.007975, 0.007792, 0.007575, 0.007339, 0.007217, 0.007134, 0.007084, 0.006999, 0.006722", \
            "0.01008, 0.009711, 0.009252, 0.008691, 0.008326, 0.007981, 0.007682, 0.007409, 0.007041", \
            "0.01472, 0.01409, 0.01322, 0.0121, 0.01132, 0.0105, 0.009695, 0.008943, 0.008203");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0005527, -0.0003439, -0.0001968, -0.0001083, -7.695e-5, -5.704e-5, -4.45e-5, -3.673e-5, -3.188e-5", \
            "-0.0007598, -0.0005799, -0.0003746, -0.0001987, -0.0001238, -7.222e-5, -3.819e-5, -1.662e-5, -3.14e-6", \
            "-0.0007851, -0.0006672, -0.0004847, -0.0002829, -0.0001833, -0.0001101, -5.954e-5, -2.658e-5, -5.688e-6", \
            "-0.0006838, -0.0006611, -0.0005612, -0.0003837, -0.0002689, -0.0001723, -0.0001006, -5.123e-5, -1.892e-5", \
            "-0.0002822, -0.0003957, -0.0004459, -0.0003973, -0.0003193, -0.0002286, -0.0001451, -8.267e-5, -3.882e-5", \
            "0.0007769, 0.0004897, 0.0001979, -4.617e-5, -0.000114, -0.0001261, -0.0001007, -6.157e-5, -2.813e-5", \
            "0.00316, 0.002647, 0.002029, 0.001338, 0.0009365, 0.0005959, 0.0003728, 0.000242, 0.0001677", \
            "0.008242, 0.007454, 0.006388, 0.004996, 0.004066, 0.003155, 0.002317, 0.001615, 0.001082");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034457, 0.052989, 0.088532, 0.16616, 0.25589, 0.40397, 0.6517, 1.0644, 1.7522", \
            "0.048128, 0.065833, 0.10122, 0.1792, 0.26923, 0.41758, 0.6655, 1.0784, 1.7663", \
            "0.05839, 0.080243, 0.11514, 0.19292, 0.283, 0.43146, 0.67951, 1.0925, 1.7804", \
            "0.072627, 0.10183, 0.14393, 0.22112, 0.31098, 0.45939, 0.70753, 1.1206, 1.8087", \
            "0.091621, 0.13109, 0.1888, 0.2794, 0.36865, 0.5166, 0.76442, 1.1774, 1.8655", \
            "0.11675, 0.16929, 0.24814, 0.37413, 0.48379, 0.63349, 0.88031, 1.2925, 1.9802", \
            "0.14948, 0.21908, 0.3246, 0.4979, 0.6514, 0.85147, 1.1156, 1.5258, 2.2117", \
            "0.19133, 0.28343, 0.42373, 0.65661, 0.86753, 1.1476, 1.5165, 1.996, 2.6807");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029278, 0.053505, 0.10163, 0.20897, 0.33389, 0.54048, 0.88637, 1.4629, 2.4237", \
            "0.033407, 0.05416, 0.10164, 0.209, 0.3339, 0.54048, 0.88638, 1.4629, 2.4237", \
            "0.043537, 0.060615, 0.10275, 0.20898, 0.33391, 0.54049, 0.88638, 1.4629, 2.4237", \
            "0.05703, 0.079094, 0.11454, 0.21033, 0.33397, 0.54054, 0.88642, 1.4629, 2.4237", \
            "0.078732, 0.10772, 0.15042, 0.23141, 0.34088, 0.54059, 0.88658, 1.463, 2.4237", \
            "0.11259, 0.15153, 0.20921, 0.30179, 0.39341, 0.56544, 0.88872, 1.4631, 2.4238", \
            "0.16739, 0.21897, 0.29705, 0.42351, 0.53499, 0.68783, 0.96121, 1.4795, 2.4242", \
            "0.25957, 0.3278, 0.43169, 0.60382, 0.758, 0.96045, 1.2323, 1.6653, 2.4923");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.020071, 0.027258, 0.040847, 0.070474, 0.10474, 0.16133, 0.256, 0.41375, 0.67664", \
            "0.034073, 0.044099, 0.05823, 0.088033, 0.12241, 0.17907, 0.2738, 0.43159, 0.6945", \
            "0.043186, 0.057004, 0.075454, 0.10566, 0.14007, 0.19677, 0.29154, 0.44935, 0.71228", \
            "0.055939, 0.075707, 0.10228, 0.14076, 0.17535, 0.23202, 0.32677, 0.4846, 0.74755", \
            "0.072845, 0.10146, 0.14064, 0.19766, 0.24401, 0.30317, 0.39771, 0.55553, 0.81844", \
            "0.093792, 0.13494, 0.19247, 0.27794, 0.3477, 0.43367, 0.54086, 0.69819, 0.96085", \
            "0.11752, 0.17586, 0.259, 0.38545, 0.49066, 0.62105, 0.78259, 0.98126, 1.2466", \
            "0.14046, 0.22181, 0.33992, 0.52337, 0.6791, 0.87537, 1.121, 1.4229, 1.7925");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0099211, 0.018799, 0.036595, 0.076359, 0.12266, 0.19923, 0.32745, 0.54115, 0.89732", \
            "0.017762, 0.023489, 0.037897, 0.07642, 0.12267, 0.19926, 0.32746, 0.54116, 0.89732", \
            "0.025455, 0.032774, 0.044305, 0.07786, 0.12276, 0.1993, 0.32747, 0.54117, 0.89732", \
            "0.038418, 0.048765, 0.062884, 0.089124, 0.1276, 0.19951, 0.32759, 0.54124, 0.89734", \
            "0.059634, 0.075201, 0.095762, 0.12622, 0.15509, 0.21405, 0.33053, 0.54145, 0.89745", \
            "0.094, 0.11766, 0.14904, 0.19394, 0.2309, 0.27896, 0.36922, 0.55357, 0.89795", \
            "0.15012, 0.18578, 0.23372, 0.30263, 0.35804, 0.42654, 0.51395, 0.65152, 0.93961", \
            "0.24437, 0.29692, 0.36936, 0.47499, 0.56044, 0.66489, 0.79356, 0.9542, 1.1737");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004843, 0.005007, 0.00515, 0.005251, 0.005291, 0.005311, 0.005287, 0.005147, 0.004768", \
            "0.004717, 0.004807, 0.004941, 0.005097, 0.005178, 0.005235, 0.00524, 0.005121, 0.004758", \
            "0.004744, 0.004783, 0.004869, 0.005009, 0.005101, 0.005176, 0.005201, 0.0051, 0.004751", \
            "0.00489, 0.004864, 0.004873, 0.004944, 0.00502, 0.0051, 0.005143, 0.005066, 0.004741", \
            "0.005301, 0.005185, 0.005083, 0.005022, 0.005026, 0.005062, 0.005097, 0.005036, 0.00474", \
            "0.006292, 0.006036, 0.005765, 0.005489, 0.005347, 0.005249, 0.005186, 0.005088, 0.0048", \
            "0.008525, 0.008048, 0.0075, 0.006871, 0.006476, 0.006107, 0.005788, 0.005498, 0.005115", \
            "0.01333, 0.01255, 0.01156, 0.01033, 0.009501, 0.008649, 0.007811, 0.007035, 0.006276");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0005591, -0.0003465, -0.0001976, -0.0001085, -7.703e-5, -5.706e-5, -4.452e-5, -3.674e-5, -3.189e-5", \
            "-0.0007641, -0.0005828, -0.000376, -0.0001991, -0.000124, -7.23e-5, -3.824e-5, -1.664e-5, -3.14e-6", \
            "-0.0007874, -0.0006694, -0.0004861, -0.0002835, -0.0001836, -0.0001102, -5.958e-5, -2.661e-5, -5.698e-6", \
            "-0.0006838, -0.0006619, -0.0005622, -0.0003843, -0.0002692, -0.0001725, -0.0001007, -5.126e-5, -1.893e-5", \
            "-0.0002923, -0.0003957, -0.0004459, -0.0003977, -0.0003196, -0.0002288, -0.0001452, -8.272e-5, -3.884e-5", \
            "0.0007138, 0.0004412, 0.000171, -4.617e-5, -0.000114, -0.0001261, -0.0001008, -6.159e-5, -2.815e-5", \
            "0.00299, 0.002498, 0.001904, 0.00125, 0.0008826, 0.0005845, 0.0003728, 0.000242, 0.0001677", \
            "0.007843, 0.007092, 0.006067, 0.004724, 0.003832, 0.00297, 0.002194, 0.00156, 0.001082");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0036049;
      rise_capacitance : 0.00359032;
      fall_capacitance : 0.0036049;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002218, -0.002218, -0.002218, -0.002218, -0.002217, -0.002216, -0.002215");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002909, 0.002909, 0.002909, 0.002909, 0.00291, 0.00291, 0.002912");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00353494;
      rise_capacitance : 0.00353494;
      fall_capacitance : 0.00347032;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002304, -0.002303");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002374, 0.002322, 0.002316, 0.002312, 0.00231, 0.002309, 0.002308");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0037491;
      rise_capacitance : 0.00374892;
      fall_capacitance : 0.0037491;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004628, -0.0004628, -0.0004628, -0.0004628, -0.0004628, -0.0004627, -0.0004626");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004634, 0.0004634, 0.0004634, 0.0004634, 0.0004634, 0.0004635, 0.0004636");
        }
      }
    }
  }
}
