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
  cell (sg13g2_nand2b_1) {
    area : 9.072;
    cell_leakage_power : 157.855;
    leakage_power () {
      when : "!A_N&!B&Y";
      value : 128.528;
    }
    leakage_power () {
      when : "!A_N&B&!Y";
      value : 238.218;
    }
    leakage_power () {
      when : "A_N&!B&Y";
      value : 164.262;
    }
    leakage_power () {
      when : "A_N&B&Y";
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
      function : "A_N|!B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034282, 0.040625, 0.051826, 0.075633, 0.10301, 0.14815, 0.22363, 0.34937, 0.55892", \
            "0.049022, 0.055364, 0.06661, 0.090481, 0.11793, 0.16311, 0.23864, 0.36439, 0.57397", \
            "0.059683, 0.066319, 0.077746, 0.10169, 0.12908, 0.17427, 0.24979, 0.37557, 0.58513", \
            "0.075089, 0.082374, 0.094045, 0.11811, 0.14556, 0.19086, 0.26629, 0.39206, 0.60161", \
            "0.096607, 0.10519, 0.11781, 0.14197, 0.16927, 0.21451, 0.28984, 0.4155, 0.62492", \
            "0.12595, 0.13647, 0.1514, 0.1768, 0.20434, 0.24938, 0.32492, 0.45035, 0.65923", \
            "0.16562, 0.17856, 0.1973, 0.22673, 0.25544, 0.30148, 0.37792, 0.50393, 0.71324", \
            "0.21981, 0.2356, 0.25938, 0.29678, 0.32986, 0.37841, 0.45752, 0.58738, 0.79932");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.011456, 0.018656, 0.033626, 0.067738, 0.10765, 0.17372, 0.28436, 0.46877, 0.77614", \
            "0.012426, 0.019173, 0.03383, 0.067791, 0.1077, 0.17374, 0.28438, 0.46879, 0.77615", \
            "0.014186, 0.020506, 0.034616, 0.068049, 0.10777, 0.17375, 0.28442, 0.4688, 0.77616", \
            "0.017368, 0.023061, 0.036149, 0.068982, 0.10831, 0.17409, 0.28457, 0.46887, 0.77618", \
            "0.022565, 0.028087, 0.039634, 0.070433, 0.10929, 0.17479, 0.28513, 0.4694, 0.77629", \
            "0.030569, 0.036675, 0.047311, 0.075015, 0.11199, 0.17649, 0.28647, 0.47075, 0.77739", \
            "0.042811, 0.05, 0.061553, 0.086248, 0.12028, 0.18244, 0.29054, 0.47348, 0.77879", \
            "0.062004, 0.070469, 0.084492, 0.10971, 0.14009, 0.19801, 0.30397, 0.48509, 0.78821");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.042075, 0.051735, 0.069384, 0.10727, 0.15089, 0.22281, 0.34308, 0.54345, 0.87734", \
            "0.056042, 0.065569, 0.083227, 0.12124, 0.16497, 0.23698, 0.35732, 0.55772, 0.89166", \
            "0.065949, 0.075687, 0.093463, 0.13143, 0.17519, 0.24724, 0.36761, 0.56805, 0.90198", \
            "0.079793, 0.089802, 0.10758, 0.14584, 0.18948, 0.2615, 0.38186, 0.5823, 0.91625", \
            "0.098226, 0.10906, 0.12707, 0.16501, 0.20876, 0.28115, 0.40183, 0.60219, 0.93607", \
            "0.12125, 0.13376, 0.15304, 0.19113, 0.23476, 0.30664, 0.42759, 0.62878, 0.96233", \
            "0.14814, 0.16294, 0.18532, 0.22529, 0.26942, 0.34198, 0.46278, 0.66363, 0.99973", \
            "0.1765, 0.19398, 0.22123, 0.26702, 0.31323, 0.38775, 0.51115, 0.71407, 1.0493");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015908, 0.027022, 0.049545, 0.10027, 0.1594, 0.25721, 0.42097, 0.69391, 1.1488", \
            "0.01648, 0.027266, 0.04965, 0.1003, 0.15943, 0.25722, 0.42098, 0.69392, 1.1488", \
            "0.017862, 0.028391, 0.05015, 0.10042, 0.15945, 0.25724, 0.421, 0.69393, 1.1488", \
            "0.020289, 0.030041, 0.051296, 0.10116, 0.15996, 0.25735, 0.42102, 0.69396, 1.1489", \
            "0.024683, 0.033667, 0.053368, 0.10207, 0.16081, 0.25814, 0.42181, 0.69418, 1.1489", \
            "0.031854, 0.040776, 0.058628, 0.10467, 0.16221, 0.2593, 0.42242, 0.69513, 1.1497", \
            "0.043145, 0.052814, 0.069874, 0.11224, 0.16756, 0.26296, 0.42488, 0.69648, 1.1508", \
            "0.061441, 0.072061, 0.090614, 0.12997, 0.18179, 0.27515, 0.43568, 0.70456, 1.1553");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002804, 0.00308, 0.003293, 0.003417, 0.003457, 0.003481, 0.003494, 0.003502, 0.003507", \
            "0.002632, 0.002841, 0.003075, 0.00327, 0.003352, 0.003405, 0.00344, 0.00346, 0.003474", \
            "0.002586, 0.002745, 0.00296, 0.003177, 0.003278, 0.003349, 0.003398, 0.003428, 0.003447", \
            "0.002582, 0.002672, 0.002841, 0.003057, 0.003179, 0.00327, 0.003335, 0.003378, 0.003406", \
            "0.002655, 0.002654, 0.002747, 0.002925, 0.003048, 0.003163, 0.003269, 0.003321, 0.003355", \
            "0.002891, 0.002746, 0.002725, 0.002819, 0.00292, 0.003025, 0.003147, 0.003243, 0.003305", \
            "0.003477, 0.00309, 0.002876, 0.002815, 0.002849, 0.002924, 0.003021, 0.003126, 0.003217", \
            "0.004722, 0.004002, 0.003418, 0.003071, 0.002967, 0.002935, 0.002961, 0.003032, 0.003116");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005178, 0.005412, 0.005612, 0.005745, 0.005792, 0.005821, 0.005839, 0.00585, 0.005857", \
            "0.005032, 0.005211, 0.005417, 0.005607, 0.005692, 0.005752, 0.005791, 0.005815, 0.005832", \
            "0.004995, 0.005137, 0.005325, 0.00553, 0.005632, 0.005708, 0.005761, 0.005796, 0.005818", \
            "0.004996, 0.005086, 0.005238, 0.005436, 0.005554, 0.00565, 0.005719, 0.005766, 0.005797", \
            "0.005065, 0.005085, 0.005176, 0.005341, 0.005457, 0.005568, 0.005679, 0.005738, 0.005779", \
            "0.005267, 0.005177, 0.005178, 0.005272, 0.005368, 0.005472, 0.005587, 0.005701, 0.005762", \
            "0.005785, 0.005469, 0.005319, 0.005286, 0.005326, 0.005401, 0.005494, 0.005601, 0.005709", \
            "0.006969, 0.006248, 0.005779, 0.005513, 0.005435, 0.00542, 0.005456, 0.005526, 0.00562");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.01848, 0.02427, 0.035286, 0.059118, 0.086547, 0.13173, 0.20726, 0.33304, 0.54261", \
            "0.030335, 0.038721, 0.050979, 0.074821, 0.10228, 0.14749, 0.22304, 0.34884, 0.55843", \
            "0.037482, 0.048485, 0.064801, 0.090672, 0.11813, 0.16333, 0.23889, 0.3647, 0.57428", \
            "0.046965, 0.061727, 0.084081, 0.11944, 0.14972, 0.19502, 0.27047, 0.39625, 0.60581", \
            "0.058747, 0.07866, 0.1094, 0.1593, 0.20251, 0.2578, 0.33423, 0.45983, 0.66922", \
            "0.071947, 0.098807, 0.14078, 0.21036, 0.2721, 0.35208, 0.45489, 0.5877, 0.79697", \
            "0.084081, 0.12024, 0.17718, 0.27272, 0.35896, 0.4729, 0.62202, 0.81222, 1.0522", \
            "0.089499, 0.13794, 0.21479, 0.34472, 0.46307, 0.62143, 0.83266, 1.1078, 1.4591");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012831, 0.020007, 0.035373, 0.069653, 0.10959, 0.17567, 0.28634, 0.47079, 0.77819", \
            "0.021702, 0.027347, 0.038947, 0.069984, 0.1096, 0.17568, 0.28635, 0.47081, 0.77821", \
            "0.029103, 0.036625, 0.04791, 0.074553, 0.11071, 0.1757, 0.28637, 0.47082, 0.77823", \
            "0.040813, 0.051215, 0.066513, 0.091299, 0.12179, 0.17939, 0.28639, 0.47082, 0.77825", \
            "0.059171, 0.073971, 0.095601, 0.12956, 0.15895, 0.20616, 0.29915, 0.47172, 0.77833", \
            "0.088107, 0.10925, 0.14022, 0.18885, 0.23064, 0.28456, 0.36118, 0.50781, 0.7853", \
            "0.13498, 0.16515, 0.20932, 0.2789, 0.33908, 0.4166, 0.51682, 0.64796, 0.87797", \
            "0.21409, 0.25691, 0.31965, 0.41857, 0.50445, 0.61583, 0.76041, 0.94533, 1.1827");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.027074, 0.036417, 0.053854, 0.091622, 0.13521, 0.20712, 0.32739, 0.52775, 0.86165", \
            "0.037173, 0.047792, 0.065521, 0.10361, 0.1474, 0.21947, 0.33986, 0.5403, 0.87425", \
            "0.043994, 0.056751, 0.077119, 0.11564, 0.15956, 0.23175, 0.35224, 0.55276, 0.88675", \
            "0.053559, 0.070265, 0.095705, 0.13969, 0.18397, 0.25636, 0.37697, 0.5776, 0.91168", \
            "0.066755, 0.089535, 0.12342, 0.17925, 0.2313, 0.30613, 0.42696, 0.62773, 0.96187", \
            "0.086854, 0.11743, 0.16321, 0.23762, 0.30484, 0.39679, 0.52756, 0.7287, 1.0629", \
            "0.11685, 0.15806, 0.22007, 0.32094, 0.41112, 0.53186, 0.69705, 0.927, 1.2656", \
            "0.16029, 0.21577, 0.30013, 0.43806, 0.56124, 0.72485, 0.94465, 1.2408, 1.648");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015336, 0.026798, 0.049494, 0.10027, 0.1594, 0.25721, 0.42097, 0.69391, 1.1488", \
            "0.018865, 0.028902, 0.050148, 0.10032, 0.15942, 0.25723, 0.42098, 0.69392, 1.1488", \
            "0.023512, 0.034416, 0.053987, 0.10122, 0.15948, 0.25724, 0.421, 0.69393, 1.1488", \
            "0.033165, 0.0452, 0.065843, 0.10865, 0.16272, 0.2575, 0.42101, 0.69395, 1.1488", \
            "0.051596, 0.06547, 0.088676, 0.13307, 0.18124, 0.26747, 0.42334, 0.69417, 1.149", \
            "0.081524, 0.099684, 0.12841, 0.17985, 0.23197, 0.31138, 0.45055, 0.70277, 1.1494", \
            "0.12862, 0.15368, 0.19283, 0.25852, 0.32068, 0.41104, 0.54787, 0.77085, 1.18", \
            "0.20763, 0.24189, 0.29635, 0.38614, 0.46719, 0.5784, 0.73805, 0.97386, 1.3409");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002843, 0.002954, 0.003058, 0.003141, 0.003178, 0.003206, 0.003229, 0.003249, 0.003267", \
            "0.002886, 0.002912, 0.002984, 0.003086, 0.003146, 0.003196, 0.003237, 0.003268, 0.003294", \
            "0.00312, 0.003068, 0.003055, 0.0031, 0.003146, 0.003192, 0.003234, 0.003268, 0.003296", \
            "0.003758, 0.003591, 0.003423, 0.003302, 0.003272, 0.003269, 0.003279, 0.003296, 0.003314", \
            "0.005285, 0.004966, 0.004558, 0.004104, 0.003862, 0.003678, 0.00356, 0.003477, 0.003428", \
            "0.008647, 0.008153, 0.007429, 0.006437, 0.005776, 0.005155, 0.004632, 0.004234, 0.003939", \
            "0.01569, 0.01501, 0.01393, 0.01223, 0.0109, 0.00946, 0.008047, 0.006796, 0.005786", \
            "0.03012, 0.02924, 0.02779, 0.0253, 0.02312, 0.02045, 0.01745, 0.01443, 0.01166");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004924, 0.005098, 0.005257, 0.005376, 0.005423, 0.005456, 0.005477, 0.00549, 0.005499", \
            "0.004741, 0.00485, 0.005004, 0.005186, 0.005284, 0.00536, 0.005414, 0.005451, 0.005475", \
            "0.004751, 0.004811, 0.004918, 0.005083, 0.005191, 0.005288, 0.005363, 0.005417, 0.005453", \
            "0.005009, 0.004972, 0.004978, 0.005051, 0.005129, 0.00522, 0.005305, 0.005374, 0.005424", \
            "0.006098, 0.005827, 0.005585, 0.005405, 0.005347, 0.005333, 0.005359, 0.005394, 0.005429", \
            "0.009156, 0.008516, 0.007763, 0.006982, 0.006559, 0.006209, 0.00595, 0.005781, 0.005674", \
            "0.01596, 0.01494, 0.01353, 0.01168, 0.01049, 0.009364, 0.008354, 0.007519, 0.006884", \
            "0.03015, 0.02871, 0.02656, 0.02333, 0.02088, 0.01827, 0.01569, 0.01331, 0.01123");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295308;
      rise_capacitance : 0.00295295;
      fall_capacitance : 0.00295308;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.00248, 0.002589, 0.003042, 0.004172, 0.006743, 0.01226, 0.02374");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004716, 0.004887, 0.005366, 0.006524, 0.00912, 0.01466, 0.02614");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00390128;
      rise_capacitance : 0.00390128;
      fall_capacitance : 0.00383236;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297, -0.00297");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.003049, 0.002987, 0.002981, 0.002977, 0.002976, 0.002974, 0.002974");
        }
      }
    }
  }
}
