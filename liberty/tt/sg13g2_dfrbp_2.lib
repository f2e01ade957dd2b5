/* constraints: smallest 50%-50% skew (pulse width) at which the output still switches with delay <= (1+10%) x relaxed and settles beyond 90%/10% VDD, or (nothing expected) moves less than 10% VDD; hold/removal with the opposite edge after the related edge; bisection inside ngspice to 1 ps */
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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_leakage_power : 602.014;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 568.637;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 563.23;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 688.322;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 567.667;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 661.954;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 651.556;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 542.573;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 542.139;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 646.14;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 541.599;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 605.568;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 644.779;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.220412, 0.228104, 0.239189, 0.259218, 0.281135, 0.31693, 0.37656, 0.47572, 0.640867", \
            "0.253832, 0.261535, 0.272643, 0.292785, 0.314683, 0.350434, 0.410069, 0.509216, 0.674363", \
            "0.28056, 0.288264, 0.299385, 0.319539, 0.341705, 0.377686, 0.437278, 0.536399, 0.701523", \
            "0.320496, 0.328205, 0.33933, 0.359486, 0.381658, 0.417667, 0.478063, 0.577147, 0.742263", \
            "0.377255, 0.38497, 0.396105, 0.416291, 0.438358, 0.474403, 0.534312, 0.633626, 0.800619", \
            "0.457281, 0.465015, 0.476159, 0.496331, 0.518441, 0.554307, 0.614405, 0.71451, 0.881612", \
            "0.569652, 0.577457, 0.588666, 0.608842, 0.630911, 0.666777, 0.726634, 0.826521, 0.992514");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0205665, 0.0252859, 0.034561, 0.057966, 0.0876108, 0.138281, 0.224163, 0.367792, 0.607448", \
            "0.020574, 0.0253208, 0.034711, 0.0581445, 0.0877743, 0.138342, 0.224217, 0.367805, 0.607472", \
            "0.0205739, 0.0253273, 0.0346824, 0.0582213, 0.0879625, 0.138551, 0.224312, 0.367848, 0.607502", \
            "0.0206022, 0.0253398, 0.0346729, 0.0582199, 0.0877906, 0.138669, 0.224841, 0.367887, 0.607496", \
            "0.0206249, 0.0253586, 0.0347444, 0.0581709, 0.0879926, 0.138607, 0.22451, 0.368801, 0.607681", \
            "0.0207097, 0.0254419, 0.0347656, 0.0582439, 0.0879749, 0.138763, 0.224456, 0.368645, 0.608615", \
            "0.0211056, 0.0258308, 0.0351012, 0.058414, 0.0880702, 0.138714, 0.224692, 0.368843, 0.608952");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.187273, 0.193988, 0.203923, 0.221485, 0.239745, 0.268691, 0.316366, 0.395401, 0.526918", \
            "0.22077, 0.227499, 0.237463, 0.255166, 0.273449, 0.302362, 0.350023, 0.429059, 0.560573", \
            "0.247266, 0.253997, 0.263969, 0.281718, 0.300287, 0.329709, 0.37735, 0.456332, 0.587857", \
            "0.285846, 0.292572, 0.302538, 0.320236, 0.338721, 0.368038, 0.41687, 0.495818, 0.627356", \
            "0.339029, 0.345757, 0.355725, 0.373422, 0.391925, 0.421382, 0.470182, 0.549399, 0.684424", \
            "0.408931, 0.415658, 0.425626, 0.443314, 0.461811, 0.491272, 0.539819, 0.620613, 0.750117", \
            "0.498686, 0.505405, 0.515364, 0.533046, 0.551526, 0.580869, 0.629339, 0.709362, 0.83636");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0170486, 0.0213039, 0.0292616, 0.0472707, 0.0690583, 0.106197, 0.169586, 0.276111, 0.454084", \
            "0.0170503, 0.0213218, 0.0293635, 0.0475891, 0.069204, 0.106285, 0.169659, 0.276158, 0.45409", \
            "0.0170406, 0.0213197, 0.029366, 0.0474185, 0.0694408, 0.106536, 0.169691, 0.276259, 0.454151", \
            "0.0170444, 0.021305, 0.0293651, 0.0474958, 0.0693455, 0.106691, 0.170494, 0.276663, 0.454318", \
            "0.0170508, 0.0213077, 0.0293482, 0.0475456, 0.0694101, 0.106786, 0.170193, 0.277073, 0.454503", \
            "0.0170588, 0.0213312, 0.0293512, 0.0475562, 0.0693395, 0.106759, 0.170227, 0.277644, 0.455108", \
            "0.0170133, 0.0212981, 0.0293463, 0.0475585, 0.069378, 0.106654, 0.169993, 0.277162, 0.456722");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0118289, 0.0118636, 0.0119697, 0.01217, 0.0123327, 0.0125029, 0.0126568, 0.0127747, 0.0128573", \
            "0.0117904, 0.0118255, 0.0119352, 0.0121471, 0.0123136, 0.0124829, 0.0126349, 0.0127529, 0.0128355", \
            "0.0117593, 0.0117941, 0.0119031, 0.01211, 0.0122821, 0.0124527, 0.012603, 0.0127182, 0.0128021", \
            "0.0117295, 0.0117633, 0.0118704, 0.0120764, 0.0122505, 0.0124526, 0.012659, 0.0127765, 0.0128607", \
            "0.0117131, 0.0117463, 0.0118528, 0.0120588, 0.012234, 0.0124422, 0.0126787, 0.0128363, 0.0130121", \
            "0.011771, 0.0118017, 0.0119047, 0.0121048, 0.012275, 0.0124804, 0.0126793, 0.0131183, 0.0138803", \
            "0.0120203, 0.0120415, 0.0121316, 0.0123139, 0.0124714, 0.0126582, 0.0128556, 0.0131158, 0.0136625");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.011875, 0.0119882, 0.0122065, 0.0125234, 0.0127206, 0.0128879, 0.0130149, 0.0131041, 0.0131672", \
            "0.0118964, 0.0120106, 0.012233, 0.0125669, 0.0127711, 0.0129364, 0.0130615, 0.0131509, 0.0132131", \
            "0.0119309, 0.0120441, 0.0122644, 0.0125894, 0.0128006, 0.012976, 0.0130992, 0.0131867, 0.0132522", \
            "0.0119817, 0.0120939, 0.0123143, 0.0126412, 0.0128605, 0.0131111, 0.0132424, 0.0133282, 0.0133881", \
            "0.0120489, 0.0121611, 0.0123785, 0.0127016, 0.012916, 0.0131308, 0.0132044, 0.0136368, 0.0136457", \
            "0.0121395, 0.0122498, 0.0124653, 0.0127856, 0.0129963, 0.0131884, 0.0133017, 0.0133892, 0.014384", \
            "0.0122672, 0.0123775, 0.0125922, 0.012909, 0.0131151, 0.0133401, 0.0136328, 0.0142815, 0.013721");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.283215, 0.290578, 0.301161, 0.319308, 0.337859, 0.367051, 0.414934, 0.494133, 0.625793", \
            "0.316531, 0.32387, 0.334448, 0.352691, 0.371267, 0.400436, 0.4483, 0.527484, 0.659143", \
            "0.345315, 0.35264, 0.363207, 0.381436, 0.400184, 0.429589, 0.477438, 0.556589, 0.688266", \
            "0.388093, 0.395414, 0.405966, 0.424185, 0.442907, 0.472447, 0.521527, 0.60065, 0.732263", \
            "0.448557, 0.455869, 0.466407, 0.484619, 0.503311, 0.532808, 0.581648, 0.662241, 0.793897", \
            "0.532542, 0.539847, 0.550388, 0.568581, 0.587274, 0.616817, 0.665515, 0.74588, 0.878421", \
            "0.649612, 0.656919, 0.667452, 0.68562, 0.704301, 0.73382, 0.782417, 0.862722, 0.993868");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0201327, 0.0241927, 0.0317136, 0.0490096, 0.0703122, 0.10701, 0.170042, 0.276328, 0.454153", \
            "0.02012, 0.0241924, 0.0318493, 0.0493222, 0.0705815, 0.10714, 0.170111, 0.276361, 0.454177", \
            "0.0201336, 0.0241908, 0.0318278, 0.0493342, 0.0707012, 0.107421, 0.170139, 0.276481, 0.454231", \
            "0.0201252, 0.0242223, 0.031851, 0.0491936, 0.0707024, 0.107612, 0.170399, 0.276528, 0.454466", \
            "0.0201411, 0.0242337, 0.031769, 0.0491898, 0.070471, 0.107512, 0.170998, 0.277949, 0.454585", \
            "0.0201705, 0.024233, 0.0318621, 0.0492206, 0.0707165, 0.107661, 0.170937, 0.277921, 0.455965", \
            "0.0202227, 0.0242973, 0.0319073, 0.0493845, 0.0707311, 0.107557, 0.170971, 0.277897, 0.455205");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0184924, 0.0185446, 0.0187069, 0.0189988, 0.01922, 0.0194383, 0.0196303, 0.0197855, 0.0199095", \
            "0.0183074, 0.0183566, 0.0185189, 0.0188198, 0.019045, 0.0192594, 0.0194494, 0.0196038, 0.019727", \
            "0.018262, 0.0183091, 0.0184675, 0.0187634, 0.0189966, 0.0192311, 0.0194172, 0.0195697, 0.0196941", \
            "0.0182729, 0.0183171, 0.0184725, 0.0187645, 0.0189998, 0.0192563, 0.0195776, 0.0197234, 0.0198402", \
            "0.0185883, 0.0186285, 0.018778, 0.019059, 0.0192815, 0.0195152, 0.0197418, 0.0198841, 0.0203329", \
            "0.0195554, 0.0195927, 0.0197362, 0.0200095, 0.0202241, 0.0204493, 0.0207125, 0.020873, 0.0215297", \
            "0.0217592, 0.0217926, 0.0219313, 0.022195, 0.0224022, 0.0226211, 0.0228637, 0.0229794, 0.0242159");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.124243, 0.134321, 0.149412, 0.175523, 0.201087, 0.23976, 0.300537, 0.400058, 0.565398", \
            "0.157758, 0.167841, 0.182952, 0.209157, 0.234723, 0.273379, 0.334127, 0.43365, 0.59898", \
            "0.184255, 0.194339, 0.209459, 0.235698, 0.261564, 0.300597, 0.361349, 0.46083, 0.626166", \
            "0.222817, 0.232903, 0.248026, 0.274233, 0.299967, 0.339082, 0.401035, 0.500603, 0.665906", \
            "0.275971, 0.286058, 0.301183, 0.327394, 0.35312, 0.392177, 0.453921, 0.55299, 0.721698", \
            "0.345954, 0.355993, 0.371078, 0.397261, 0.422961, 0.461974, 0.523366, 0.624033, 0.784766", \
            "0.435973, 0.445955, 0.460939, 0.486971, 0.512598, 0.551513, 0.612495, 0.711269, 0.872672");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0233298, 0.0306479, 0.0435631, 0.0695239, 0.0986421, 0.146622, 0.22943, 0.370676, 0.609644", \
            "0.023316, 0.0306606, 0.043613, 0.0697307, 0.098788, 0.146755, 0.229463, 0.370711, 0.609659", \
            "0.0233044, 0.0306575, 0.0436216, 0.0696104, 0.0989285, 0.146997, 0.229638, 0.370741, 0.609692", \
            "0.0233161, 0.0306556, 0.0436372, 0.0696961, 0.098957, 0.147179, 0.230058, 0.371124, 0.609864", \
            "0.0233113, 0.0306801, 0.0436717, 0.0697911, 0.0988797, 0.146981, 0.230095, 0.371931, 0.610635", \
            "0.0232019, 0.0305833, 0.043609, 0.0697914, 0.0990446, 0.14725, 0.230044, 0.371994, 0.61114", \
            "0.0231946, 0.0305026, 0.0434557, 0.0695347, 0.0989204, 0.147245, 0.230224, 0.371742, 0.611411");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.143462, 0.155608, 0.173649, 0.20318, 0.229953, 0.266934, 0.319769, 0.401239, 0.53358", \
            "0.176853, 0.18901, 0.207058, 0.236617, 0.263366, 0.300364, 0.353219, 0.434691, 0.567025", \
            "0.203609, 0.215761, 0.233806, 0.263384, 0.290319, 0.327504, 0.380384, 0.461867, 0.594207", \
            "0.243504, 0.255655, 0.273691, 0.30326, 0.330164, 0.367447, 0.421095, 0.502614, 0.634957", \
            "0.300395, 0.312512, 0.330495, 0.360025, 0.386928, 0.424221, 0.477865, 0.559577, 0.69354", \
            "0.380013, 0.392225, 0.410292, 0.439862, 0.46682, 0.504138, 0.557745, 0.640358, 0.774326", \
            "0.488823, 0.501865, 0.520847, 0.551193, 0.578481, 0.616018, 0.669629, 0.752237, 0.884928");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0313764, 0.0393549, 0.0522459, 0.0751676, 0.0977877, 0.131689, 0.188712, 0.288143, 0.461639", \
            "0.0314192, 0.0394058, 0.0523325, 0.0753997, 0.0979471, 0.131846, 0.188814, 0.288205, 0.461658", \
            "0.0314041, 0.0394096, 0.0523165, 0.0753092, 0.0982439, 0.132327, 0.189116, 0.288218, 0.461699", \
            "0.0314929, 0.0395065, 0.0524958, 0.0754496, 0.0981655, 0.132208, 0.189837, 0.288847, 0.461974", \
            "0.0316302, 0.0396474, 0.0525946, 0.0756721, 0.098451, 0.132663, 0.189582, 0.289989, 0.462836", \
            "0.0329182, 0.0407592, 0.0534856, 0.0762304, 0.0988739, 0.132751, 0.189509, 0.289922, 0.46416", \
            "0.0379959, 0.0455227, 0.0575768, 0.0791733, 0.100944, 0.133971, 0.190409, 0.289595, 0.464223");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.011875, 0.0119152, 0.0120275, 0.0122233, 0.0123784, 0.0125406, 0.0126883, 0.0128089, 0.0129003", \
            "0.0118964, 0.0119376, 0.0120559, 0.0122738, 0.0124329, 0.0125901, 0.0127338, 0.0128534, 0.0129459", \
            "0.0119309, 0.011972, 0.0120884, 0.0122982, 0.0124644, 0.0126386, 0.0127803, 0.012899, 0.0129965", \
            "0.0119817, 0.0120218, 0.0121382, 0.0123461, 0.0125232, 0.0127545, 0.0127893, 0.0128991, 0.0129877", \
            "0.0120489, 0.012088, 0.0122004, 0.0124023, 0.0125695, 0.0128049, 0.0129228, 0.0131088, 0.0133869", \
            "0.0121395, 0.0121737, 0.0122791, 0.0124721, 0.0126364, 0.012807, 0.0129502, 0.0130858, 0.0131377", \
            "0.0122672, 0.0122944, 0.0123889, 0.0125701, 0.0127257, 0.0129306, 0.0129885, 0.0132571, 0.0132049");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0118289, 0.0117446, 0.0117763, 0.0119886, 0.0121647, 0.0123236, 0.0124471, 0.0125345, 0.0125949", \
            "0.0117904, 0.0117048, 0.0117367, 0.0119608, 0.012144, 0.0123048, 0.0124301, 0.0125186, 0.012579", \
            "0.0117593, 0.0116715, 0.0116958, 0.0119064, 0.0120979, 0.0122986, 0.0124317, 0.0125262, 0.0125926", \
            "0.0117295, 0.0116343, 0.0116428, 0.0118334, 0.0120318, 0.0122648, 0.0124676, 0.0125695, 0.0126411", \
            "0.0117131, 0.0116026, 0.0115843, 0.0117384, 0.011918, 0.0121534, 0.0122451, 0.0129244, 0.012526", \
            "0.011771, 0.0116178, 0.0115443, 0.0116367, 0.0117853, 0.0120274, 0.0124486, 0.0124959, 0.0134498", \
            "0.0120203, 0.0117704, 0.0115902, 0.0115729, 0.0116685, 0.0118414, 0.0122499, 0.0122134, 0.0129585");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.201498, 0.214823, 0.234369, 0.266051, 0.29509, 0.337266, 0.400467, 0.50111, 0.666979", \
            "0.234816, 0.248114, 0.267648, 0.299374, 0.328437, 0.370601, 0.433801, 0.534425, 0.700292", \
            "0.263598, 0.276885, 0.296404, 0.328118, 0.357302, 0.399629, 0.462845, 0.563465, 0.729315", \
            "0.306368, 0.319649, 0.33916, 0.370851, 0.400017, 0.442482, 0.506412, 0.607096, 0.772923", \
            "0.366772, 0.380063, 0.399574, 0.431262, 0.460392, 0.502774, 0.566434, 0.668033, 0.834405", \
            "0.450618, 0.463932, 0.483474, 0.515173, 0.544307, 0.586663, 0.650253, 0.751624, 0.918643", \
            "0.567353, 0.580752, 0.600365, 0.632097, 0.661213, 0.703516, 0.767116, 0.868019, 1.03324");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0353925, 0.0441782, 0.0583344, 0.0843485, 0.112889, 0.159081, 0.239218, 0.377492, 0.614597", \
            "0.0353934, 0.0441889, 0.0583835, 0.0845319, 0.113134, 0.15919, 0.23927, 0.37754, 0.614606", \
            "0.0353916, 0.0441801, 0.058385, 0.0845215, 0.113248, 0.159291, 0.239444, 0.377606, 0.614631", \
            "0.0354338, 0.044229, 0.0584008, 0.0845778, 0.113249, 0.159665, 0.239875, 0.37806, 0.614835", \
            "0.0355314, 0.0443284, 0.0585246, 0.0846468, 0.113276, 0.15972, 0.240039, 0.378729, 0.615197", \
            "0.0358179, 0.0445844, 0.0587328, 0.0848353, 0.113445, 0.159844, 0.239942, 0.378657, 0.616362", \
            "0.0365938, 0.0452755, 0.0592814, 0.0851804, 0.11367, 0.159949, 0.239861, 0.3778, 0.616547");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0184924, 0.0183536, 0.0182999, 0.0183927, 0.0185438, 0.0187399, 0.0189416, 0.019115, 0.0192542", \
            "0.0183074, 0.0181655, 0.0181119, 0.0182167, 0.0183738, 0.0185689, 0.0187716, 0.0189461, 0.0190833", \
            "0.018262, 0.0181171, 0.0180604, 0.0181592, 0.0183254, 0.0185475, 0.0187462, 0.0189197, 0.01906", \
            "0.0182729, 0.0181251, 0.0180624, 0.0181543, 0.0183164, 0.0185726, 0.0188133, 0.0189809, 0.0191154", \
            "0.0185883, 0.0184345, 0.0183628, 0.0184367, 0.0185809, 0.0188332, 0.019195, 0.0192619, 0.0194667", \
            "0.0195554, 0.0193916, 0.019305, 0.019356, 0.0194812, 0.0197097, 0.0198048, 0.0201742, 0.0203768", \
            "0.0217592, 0.0215745, 0.0214619, 0.0214781, 0.0215836, 0.0217635, 0.0219042, 0.0221566, 0.02246");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.00374911;
      rise_capacitance : 0.00374889;
      fall_capacitance : 0.00374911;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00739258, 0.00702189, 0.00706412, 0.00740989, 0.00840825, 0.0108004, 0.0161321");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0124342, 0.0121241, 0.0121883, 0.0125537, 0.0135708, 0.0159785, 0.0213245");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.143, 0.215, 0.355, 0.501");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.131, 0.861669, 2.10633, 4.18005");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00172045;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172045;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0080615, 0.00798203, 0.00798355, 0.00809052, 0.00846075, 0.00940973, 0.0115959");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0102663, 0.0101335, 0.0101135, 0.0102297, 0.0106385, 0.0116559, 0.0139362");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.117, 0.046, 0.006, -0.035", \
            "0.278, 0.193, 0.146, 0.1015", \
            "0.4155, 0.3135, 0.2585, 0.2075", \
            "0.5575, 0.4425, 0.3785, 0.3225");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.12, -0.007, -0.086, -0.167", \
            "0.298, 0.174, 0.0905, 0.0065", \
            "0.4525, 0.3305, 0.2495, 0.1655", \
            "0.6255, 0.4985, 0.4225, 0.3405");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.0415, 0.002, 0.032, 0.067", \
            "-0.152, -0.128, -0.098, -0.064", \
            "-0.213, -0.221, -0.194, -0.16", \
            "-0.262, -0.308, -0.2925, -0.2605");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.022, 0.077, 0.142, 0.212", \
            "-0.1645, -0.08, -0.016, 0.0545", \
            "-0.2485, -0.2015, -0.1475, -0.0805", \
            "-0.3295, -0.3295, -0.2915, -0.2325");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379932;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00254671, -0.00254659, -0.00254657, -0.00254642, -0.00254612, -0.00254554, -0.00254436");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00262569, 0.00256891, 0.00256294, 0.00255928, 0.00255718, 0.00255637, 0.00255654");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.126, 0.0555, 0.0155, -0.0255", \
            "0.2795, 0.1995, 0.1565, 0.113", \
            "0.426, 0.333, 0.283, 0.236", \
            "0.604, 0.501, 0.445, 0.393");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.1025, -0.0435, -0.0085, 0.03", \
            "-0.251, -0.184, -0.147, -0.109", \
            "-0.384, -0.31, -0.27, -0.23", \
            "-0.543, -0.466, -0.425, -0.384");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.1065, 0.2165, 0.3475, 0.4985");
        }
      }
    }
  }
}
