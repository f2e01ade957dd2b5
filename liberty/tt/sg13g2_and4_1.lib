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
  cell (sg13g2_and4_1) {
    area : 14.5152;
    cell_leakage_power : 123.696;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 143.239;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!X";
      value : 128.391;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!X";
      value : 126.603;
    }
    leakage_power () {
      when : "!A&!B&C&D&!X";
      value : 114.414;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!X";
      value : 126.573;
    }
    leakage_power () {
      when : "!A&B&!C&D&!X";
      value : 111.187;
    }
    leakage_power () {
      when : "!A&B&C&!D&!X";
      value : 111.173;
    }
    leakage_power () {
      when : "!A&B&C&D&!X";
      value : 111.095;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!X";
      value : 128.083;
    }
    leakage_power () {
      when : "A&!B&!C&D&!X";
      value : 114.036;
    }
    leakage_power () {
      when : "A&!B&C&!D&!X";
      value : 110.974;
    }
    leakage_power () {
      when : "A&!B&C&D&!X";
      value : 109.147;
    }
    leakage_power () {
      when : "A&B&!C&!D&!X";
      value : 113.975;
    }
    leakage_power () {
      when : "A&B&!C&D&!X";
      value : 108.846;
    }
    leakage_power () {
      when : "A&B&C&!D&!X";
      value : 108.688;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 212.714;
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
          values ("0.11176, 0.12856, 0.15315, 0.19669, 0.24208, 0.31434, 0.43381, 0.63228, 0.96272", \
            "0.12263, 0.13943, 0.16399, 0.20748, 0.25287, 0.32513, 0.44462, 0.64309, 0.97353", \
            "0.13531, 0.15209, 0.17661, 0.22009, 0.26548, 0.33775, 0.45725, 0.65573, 0.98619", \
            "0.16178, 0.1785, 0.20297, 0.24643, 0.29184, 0.36412, 0.48362, 0.68215, 1.0126", \
            "0.2043, 0.2222, 0.24761, 0.29223, 0.33804, 0.4105, 0.53005, 0.7285, 1.059", \
            "0.26339, 0.28424, 0.3119, 0.35735, 0.4037, 0.47709, 0.5979, 0.79602, 1.1266", \
            "0.3445, 0.36951, 0.4025, 0.45185, 0.49889, 0.57191, 0.6921, 0.892, 1.2231", \
            "0.45898, 0.48898, 0.52991, 0.58917, 0.64019, 0.71481, 0.83511, 1.0345, 1.3657");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.03, 0.042865, 0.065578, 0.11507, 0.17416, 0.27454, 0.44558, 0.73276, 1.2122", \
            "0.029998, 0.042874, 0.065654, 0.11514, 0.1742, 0.27455, 0.44559, 0.73276, 1.2122", \
            "0.029976, 0.042875, 0.065674, 0.11518, 0.17428, 0.27458, 0.44559, 0.73276, 1.2122", \
            "0.030623, 0.043309, 0.065979, 0.11543, 0.17439, 0.27474, 0.44567, 0.73282, 1.2122", \
            "0.036119, 0.047963, 0.069842, 0.11827, 0.17634, 0.27563, 0.44593, 0.73295, 1.2123", \
            "0.046009, 0.057853, 0.077212, 0.12282, 0.18023, 0.2795, 0.44881, 0.73474, 1.2128", \
            "0.060279, 0.073972, 0.093194, 0.13344, 0.18647, 0.28248, 0.45126, 0.73786, 1.216", \
            "0.081602, 0.09781, 0.12044, 0.15817, 0.20491, 0.29353, 0.45687, 0.74048, 1.219");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.061504, 0.071959, 0.088018, 0.11903, 0.15364, 0.2104, 0.30517, 0.46297, 0.72589", \
            "0.077915, 0.088268, 0.10432, 0.13541, 0.17006, 0.22685, 0.32164, 0.47945, 0.74238", \
            "0.094117, 0.10446, 0.12054, 0.15172, 0.18641, 0.24322, 0.33804, 0.49587, 0.75881", \
            "0.11997, 0.13135, 0.14823, 0.17976, 0.21453, 0.27144, 0.36626, 0.52411, 0.78705", \
            "0.15522, 0.16861, 0.18717, 0.21999, 0.25529, 0.3125, 0.40748, 0.56517, 0.82808", \
            "0.19998, 0.21661, 0.23841, 0.27359, 0.30936, 0.36663, 0.46199, 0.62053, 0.88338", \
            "0.25298, 0.27402, 0.30132, 0.34184, 0.37952, 0.43729, 0.53232, 0.69066, 0.95469", \
            "0.30937, 0.3358, 0.37111, 0.4219, 0.46515, 0.52625, 0.62269, 0.78129, 1.0451");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015666, 0.024301, 0.041007, 0.079165, 0.1247, 0.20088, 0.32898, 0.54265, 0.8988", \
            "0.015724, 0.024418, 0.041112, 0.079227, 0.12471, 0.2009, 0.32898, 0.54266, 0.8988", \
            "0.016193, 0.024737, 0.041274, 0.079289, 0.12477, 0.20094, 0.32901, 0.54266, 0.89881", \
            "0.019727, 0.027759, 0.043366, 0.080174, 0.12519, 0.2011, 0.32907, 0.54269, 0.89884", \
            "0.025948, 0.03381, 0.048442, 0.083665, 0.1275, 0.20232, 0.32966, 0.54281, 0.89897", \
            "0.035741, 0.044214, 0.057882, 0.089935, 0.13174, 0.20528, 0.33186, 0.54452, 0.89982", \
            "0.050317, 0.060563, 0.074757, 0.10361, 0.14132, 0.21078, 0.33481, 0.54667, 0.90237", \
            "0.072279, 0.085142, 0.10237, 0.13071, 0.16415, 0.22719, 0.34485, 0.55288, 0.90604");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006395, 0.006448, 0.006568, 0.006736, 0.006828, 0.006896, 0.006941, 0.006969, 0.006986", \
            "0.006207, 0.00626, 0.006374, 0.006533, 0.006624, 0.006696, 0.006745, 0.006775, 0.006794", \
            "0.006147, 0.006196, 0.006298, 0.006444, 0.006535, 0.006612, 0.006667, 0.006704, 0.006727", \
            "0.006181, 0.006203, 0.006278, 0.006404, 0.006494, 0.006578, 0.006645, 0.006692, 0.006724", \
            "0.00645, 0.006422, 0.006454, 0.006546, 0.006625, 0.006709, 0.00679, 0.006849, 0.006891", \
            "0.007191, 0.007086, 0.007059, 0.007098, 0.007154, 0.007227, 0.007306, 0.007383, 0.007439", \
            "0.008916, 0.008685, 0.008571, 0.008535, 0.008553, 0.008599, 0.008663, 0.008736, 0.008809", \
            "0.01272, 0.01229, 0.01203, 0.01188, 0.01184, 0.01184, 0.01187, 0.01192, 0.01199");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007175, 0.007396, 0.007594, 0.007718, 0.007758, 0.007781, 0.007794, 0.007801, 0.007806", \
            "0.006994, 0.007174, 0.007364, 0.007515, 0.007572, 0.007607, 0.007627, 0.007639, 0.007645", \
            "0.006895, 0.007041, 0.007218, 0.007389, 0.007464, 0.007514, 0.007545, 0.007563, 0.007574", \
            "0.006877, 0.006977, 0.007125, 0.007298, 0.007392, 0.007463, 0.007509, 0.007538, 0.007556", \
            "0.00709, 0.007132, 0.007234, 0.007388, 0.007488, 0.007575, 0.007647, 0.00769, 0.007717", \
            "0.007808, 0.007768, 0.007806, 0.007915, 0.008004, 0.008096, 0.008179, 0.00825, 0.008294", \
            "0.009574, 0.009406, 0.00935, 0.009382, 0.009442, 0.009519, 0.009601, 0.009678, 0.00975", \
            "0.0135, 0.01313, 0.01291, 0.01282, 0.01282, 0.01285, 0.01292, 0.01299, 0.01306");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.12809, 0.14489, 0.16947, 0.21301, 0.25841, 0.33067, 0.45015, 0.64861, 0.97904", \
            "0.14024, 0.15704, 0.18161, 0.22514, 0.27053, 0.34279, 0.46227, 0.66074, 0.99117", \
            "0.15245, 0.16924, 0.19379, 0.23731, 0.2827, 0.35496, 0.47445, 0.67292, 1.0034", \
            "0.17684, 0.19359, 0.21811, 0.26162, 0.30706, 0.37937, 0.49884, 0.69735, 1.0278", \
            "0.21754, 0.2356, 0.26133, 0.30592, 0.35165, 0.42409, 0.54369, 0.74216, 1.0726", \
            "0.27568, 0.2964, 0.32462, 0.37103, 0.41773, 0.49113, 0.61166, 0.80991, 1.1401", \
            "0.35628, 0.38122, 0.41475, 0.46576, 0.51391, 0.58752, 0.70788, 0.9074, 1.2378", \
            "0.47402, 0.50397, 0.54532, 0.60624, 0.65903, 0.73511, 0.85608, 1.0554, 1.3867");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.030003, 0.042862, 0.065584, 0.11507, 0.17416, 0.27454, 0.44558, 0.73276, 1.2122", \
            "0.029994, 0.042881, 0.065653, 0.11514, 0.17419, 0.27455, 0.44559, 0.73276, 1.2122", \
            "0.030006, 0.042885, 0.065669, 0.11523, 0.17425, 0.27455, 0.44559, 0.73277, 1.2122", \
            "0.030345, 0.043163, 0.06585, 0.11533, 0.17442, 0.27472, 0.44567, 0.73282, 1.2122", \
            "0.034633, 0.047288, 0.06949, 0.11771, 0.17577, 0.27532, 0.44605, 0.73291, 1.2123", \
            "0.043137, 0.055975, 0.076911, 0.12317, 0.1804, 0.27887, 0.44836, 0.73432, 1.2125", \
            "0.056737, 0.07135, 0.092363, 0.13459, 0.18777, 0.28304, 0.45128, 0.73711, 1.215", \
            "0.076239, 0.093529, 0.11795, 0.1587, 0.2066, 0.29515, 0.45726, 0.7396, 1.2177");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.067675, 0.078345, 0.094695, 0.12605, 0.16086, 0.21777, 0.31268, 0.4706, 0.73364", \
            "0.084123, 0.094724, 0.11106, 0.14245, 0.17729, 0.23422, 0.32914, 0.48707, 0.75011", \
            "0.10063, 0.11118, 0.12751, 0.15898, 0.19386, 0.25082, 0.34577, 0.50372, 0.76676", \
            "0.1291, 0.14036, 0.15715, 0.18882, 0.2238, 0.28085, 0.37583, 0.5338, 0.79686", \
            "0.16905, 0.18213, 0.20047, 0.23327, 0.26863, 0.32593, 0.42112, 0.57905, 0.84206", \
            "0.22078, 0.2369, 0.2582, 0.29308, 0.32889, 0.38628, 0.48179, 0.64045, 0.90357", \
            "0.28339, 0.3037, 0.32999, 0.36952, 0.4069, 0.46468, 0.55991, 0.71837, 0.98296", \
            "0.3536, 0.379, 0.41253, 0.46087, 0.50267, 0.56281, 0.65879, 0.81743, 1.0815");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016343, 0.024995, 0.041687, 0.079763, 0.12522, 0.20132, 0.32936, 0.54298, 0.8991", \
            "0.016368, 0.025079, 0.041788, 0.079808, 0.12526, 0.20134, 0.32937, 0.54298, 0.89911", \
            "0.01655, 0.025246, 0.041869, 0.079857, 0.12527, 0.20138, 0.32938, 0.54299, 0.89911", \
            "0.01929, 0.027422, 0.043229, 0.080422, 0.1256, 0.20161, 0.32947, 0.54305, 0.89915", \
            "0.025042, 0.032931, 0.047793, 0.083407, 0.12757, 0.20252, 0.33021, 0.54336, 0.89923", \
            "0.034296, 0.042591, 0.056447, 0.089103, 0.1313, 0.20522, 0.33168, 0.54491, 0.90024", \
            "0.04788, 0.057678, 0.07165, 0.10114, 0.13947, 0.20993, 0.33467, 0.54715, 0.902", \
            "0.067685, 0.079824, 0.096128, 0.12434, 0.15841, 0.22309, 0.34241, 0.55154, 0.90571");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0065, 0.006553, 0.006671, 0.006841, 0.006935, 0.007005, 0.00705, 0.007077, 0.007093", \
            "0.006354, 0.006407, 0.006523, 0.006688, 0.006781, 0.006853, 0.0069, 0.006929, 0.006946", \
            "0.006284, 0.006335, 0.006444, 0.0066, 0.006693, 0.006767, 0.006819, 0.006851, 0.00687", \
            "0.006237, 0.006269, 0.006358, 0.006499, 0.006593, 0.006675, 0.006735, 0.006775, 0.006801", \
            "0.006297, 0.00629, 0.006341, 0.006452, 0.006539, 0.006627, 0.006704, 0.006755, 0.00679", \
            "0.0067, 0.006622, 0.006615, 0.006674, 0.00674, 0.006821, 0.006902, 0.006977, 0.007028", \
            "0.00803, 0.007836, 0.007745, 0.007728, 0.007756, 0.007809, 0.00788, 0.007953, 0.008024", \
            "0.01136, 0.01099, 0.01076, 0.01064, 0.01061, 0.01062, 0.01066, 0.01072, 0.01079");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009267, 0.009466, 0.009668, 0.009819, 0.00988, 0.009924, 0.009959, 0.009988, 0.01001", \
            "0.009106, 0.009278, 0.009469, 0.009635, 0.009708, 0.009761, 0.009801, 0.009833, 0.009861", \
            "0.009008, 0.00915, 0.009327, 0.009508, 0.009596, 0.009662, 0.009712, 0.00975, 0.009781", \
            "0.008976, 0.009075, 0.009222, 0.009403, 0.009508, 0.009594, 0.009659, 0.009708, 0.009746", \
            "0.009165, 0.009207, 0.00931, 0.00947, 0.009578, 0.00968, 0.009769, 0.009832, 0.00988", \
            "0.009845, 0.00981, 0.009848, 0.009961, 0.01006, 0.01016, 0.01026, 0.01035, 0.01042", \
            "0.01153, 0.01138, 0.01133, 0.01136, 0.01142, 0.01151, 0.01161, 0.0117, 0.01179", \
            "0.01525, 0.01491, 0.01471, 0.01462, 0.01462, 0.01467, 0.01474, 0.01482, 0.01491");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13778, 0.15458, 0.17916, 0.22271, 0.26813, 0.34039, 0.45986, 0.65832, 0.98875", \
            "0.15073, 0.16753, 0.19211, 0.23565, 0.28105, 0.35331, 0.47279, 0.67125, 1.0017", \
            "0.1628, 0.17959, 0.20416, 0.24771, 0.2931, 0.36536, 0.48485, 0.68332, 1.0137", \
            "0.18541, 0.20218, 0.22671, 0.27023, 0.31571, 0.38804, 0.50752, 0.70599, 1.0364", \
            "0.22315, 0.241, 0.2666, 0.311, 0.35666, 0.42911, 0.54869, 0.74712, 1.0776", \
            "0.27778, 0.29792, 0.32592, 0.3725, 0.41931, 0.49265, 0.61298, 0.81118, 1.1415", \
            "0.35049, 0.37483, 0.40806, 0.45962, 0.50837, 0.58247, 0.70286, 0.90214, 1.2326", \
            "0.45379, 0.48352, 0.52499, 0.58706, 0.64123, 0.71866, 0.84041, 1.04, 1.3711");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029992, 0.042859, 0.065579, 0.11507, 0.17416, 0.27453, 0.44558, 0.73276, 1.2122", \
            "0.030005, 0.042875, 0.065651, 0.11513, 0.17419, 0.27455, 0.44558, 0.73276, 1.2122", \
            "0.029993, 0.042883, 0.065658, 0.11515, 0.17421, 0.27457, 0.4456, 0.73277, 1.2122", \
            "0.030143, 0.043011, 0.065768, 0.11521, 0.17437, 0.27456, 0.4456, 0.73278, 1.2122", \
            "0.033409, 0.046283, 0.068684, 0.11705, 0.17535, 0.27523, 0.44593, 0.73279, 1.2122", \
            "0.040196, 0.053516, 0.075445, 0.12264, 0.17993, 0.27838, 0.44789, 0.73405, 1.2125", \
            "0.053189, 0.068164, 0.09038, 0.13441, 0.18815, 0.28335, 0.45095, 0.73642, 1.2142", \
            "0.073071, 0.090909, 0.11653, 0.15967, 0.2088, 0.29743, 0.45865, 0.74006, 1.2175");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.072025, 0.083, 0.099735, 0.13158, 0.1667, 0.22389, 0.31904, 0.47715, 0.74034", \
            "0.088472, 0.099393, 0.1161, 0.14797, 0.18311, 0.24031, 0.33546, 0.49359, 0.75678", \
            "0.10517, 0.11601, 0.13269, 0.16461, 0.19978, 0.25701, 0.35218, 0.51031, 0.77352", \
            "0.13547, 0.14676, 0.16363, 0.19562, 0.23087, 0.28815, 0.38332, 0.54148, 0.8047", \
            "0.17911, 0.19211, 0.21045, 0.24339, 0.27893, 0.33635, 0.43181, 0.58988, 0.85311", \
            "0.2366, 0.25251, 0.2736, 0.30846, 0.34441, 0.402, 0.49775, 0.65654, 0.91986", \
            "0.3077, 0.32766, 0.35348, 0.39259, 0.42993, 0.48787, 0.58333, 0.74219, 1.0067", \
            "0.39069, 0.41556, 0.44823, 0.49542, 0.53665, 0.59657, 0.69263, 0.85163, 1.116");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017138, 0.025884, 0.042621, 0.080729, 0.12614, 0.20214, 0.33003, 0.54353, 0.89956", \
            "0.017141, 0.025935, 0.042699, 0.080794, 0.12616, 0.20216, 0.33004, 0.54354, 0.89956", \
            "0.017167, 0.025984, 0.042748, 0.080783, 0.12619, 0.20216, 0.33006, 0.54354, 0.89957", \
            "0.019285, 0.027477, 0.043533, 0.081089, 0.12632, 0.2022, 0.33015, 0.5436, 0.89958", \
            "0.024739, 0.032702, 0.047762, 0.08374, 0.12792, 0.20317, 0.3306, 0.54382, 0.89977", \
            "0.033642, 0.04189, 0.05583, 0.089024, 0.13151, 0.20556, 0.33226, 0.54539, 0.90029", \
            "0.046733, 0.056328, 0.070235, 0.10005, 0.13911, 0.21006, 0.335, 0.54691, 0.903", \
            "0.06544, 0.077223, 0.093078, 0.12131, 0.15607, 0.22168, 0.34211, 0.55115, 0.90603");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0065, 0.006553, 0.006671, 0.006843, 0.006941, 0.007012, 0.007057, 0.007082, 0.007097", \
            "0.006354, 0.006407, 0.006524, 0.006692, 0.006788, 0.00686, 0.006906, 0.006933, 0.006949", \
            "0.006284, 0.006336, 0.006449, 0.006611, 0.006705, 0.006778, 0.006827, 0.006857, 0.006874", \
            "0.006223, 0.006263, 0.006362, 0.006512, 0.006607, 0.006686, 0.006741, 0.006777, 0.0068", \
            "0.006224, 0.006233, 0.006303, 0.006431, 0.006523, 0.006608, 0.006677, 0.006723, 0.006752", \
            "0.006446, 0.006397, 0.006415, 0.006498, 0.006576, 0.006662, 0.006742, 0.006813, 0.006859", \
            "0.007475, 0.007316, 0.00725, 0.007256, 0.007298, 0.007362, 0.007439, 0.007515, 0.007584", \
            "0.01063, 0.0103, 0.0101, 0.009991, 0.009973, 0.009989, 0.01003, 0.0101, 0.01017");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01067, 0.01085, 0.01106, 0.01123, 0.01131, 0.01138, 0.01144, 0.01149, 0.01154", \
            "0.01052, 0.01068, 0.01088, 0.01106, 0.01115, 0.01122, 0.01128, 0.01134, 0.01139", \
            "0.01043, 0.01057, 0.01075, 0.01094, 0.01105, 0.01113, 0.0112, 0.01126, 0.01132", \
            "0.0104, 0.0105, 0.01065, 0.01084, 0.01096, 0.01106, 0.01115, 0.01122, 0.01128", \
            "0.01058, 0.01062, 0.01073, 0.0109, 0.01102, 0.01114, 0.01124, 0.01133, 0.0114", \
            "0.01124, 0.01121, 0.01125, 0.01137, 0.01148, 0.0116, 0.01171, 0.01182, 0.01191", \
            "0.01291, 0.01276, 0.01272, 0.01276, 0.01283, 0.01293, 0.01304, 0.01316, 0.01327", \
            "0.01663, 0.0163, 0.01612, 0.01604, 0.01605, 0.0161, 0.01619, 0.01629, 0.0164");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14259, 0.15939, 0.18398, 0.22753, 0.27294, 0.34521, 0.46469, 0.66314, 0.99357", \
            "0.15613, 0.17294, 0.19753, 0.24108, 0.28649, 0.35876, 0.47823, 0.67669, 1.0071", \
            "0.16823, 0.18503, 0.20961, 0.25319, 0.2986, 0.37086, 0.49033, 0.68879, 1.0192", \
            "0.19003, 0.2068, 0.23135, 0.2749, 0.32037, 0.39275, 0.5122, 0.71069, 1.0411", \
            "0.22572, 0.24331, 0.26867, 0.31282, 0.35844, 0.43087, 0.55049, 0.74887, 1.0793", \
            "0.27669, 0.2961, 0.32351, 0.3698, 0.41648, 0.48965, 0.60976, 0.80798, 1.1381", \
            "0.3434, 0.3665, 0.39848, 0.44944, 0.49826, 0.5725, 0.69291, 0.89199, 1.2218", \
            "0.42957, 0.45836, 0.49872, 0.56016, 0.61471, 0.69296, 0.81539, 1.0151, 1.3464");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.029999, 0.042863, 0.065579, 0.11507, 0.17416, 0.27453, 0.44558, 0.73276, 1.2122", \
            "0.030005, 0.042881, 0.065618, 0.11512, 0.17419, 0.27455, 0.44559, 0.73276, 1.2122", \
            "0.030005, 0.042878, 0.065629, 0.1152, 0.17424, 0.27456, 0.44558, 0.73277, 1.2122", \
            "0.030049, 0.042931, 0.065681, 0.11524, 0.17431, 0.27469, 0.44566, 0.73281, 1.2122", \
            "0.032447, 0.045357, 0.067852, 0.11656, 0.17506, 0.27508, 0.44595, 0.73292, 1.2123", \
            "0.037463, 0.05095, 0.073495, 0.12142, 0.179, 0.27753, 0.44734, 0.73384, 1.2126", \
            "0.048466, 0.063346, 0.086318, 0.13224, 0.18708, 0.28284, 0.45008, 0.73541, 1.2141", \
            "0.06828, 0.086053, 0.1121, 0.15726, 0.20816, 0.29814, 0.45949, 0.74012, 1.2168");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074748, 0.086079, 0.10327, 0.13572, 0.17125, 0.22884, 0.32434, 0.48275, 0.74618", \
            "0.091333, 0.10261, 0.11975, 0.15219, 0.18773, 0.24533, 0.34084, 0.49926, 0.76268", \
            "0.10827, 0.11943, 0.1365, 0.16895, 0.2045, 0.26211, 0.35764, 0.51607, 0.7795", \
            "0.13995, 0.15134, 0.16842, 0.20082, 0.23635, 0.29399, 0.38952, 0.54795, 0.81139", \
            "0.18662, 0.19966, 0.21809, 0.25129, 0.28706, 0.34475, 0.44052, 0.59889, 0.86229", \
            "0.24897, 0.2648, 0.28586, 0.32084, 0.35701, 0.41492, 0.51086, 0.6699, 0.93346", \
            "0.3275, 0.34728, 0.37288, 0.41186, 0.44929, 0.5075, 0.60333, 0.76228, 1.0271", \
            "0.42223, 0.44681, 0.47899, 0.52556, 0.56652, 0.62646, 0.72275, 0.88201, 1.1467");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017978, 0.026852, 0.043732, 0.081964, 0.1274, 0.20333, 0.33108, 0.54439, 0.90025", \
            "0.017926, 0.026843, 0.04378, 0.081999, 0.12739, 0.20333, 0.33108, 0.5444, 0.90025", \
            "0.01784, 0.026787, 0.0437, 0.082009, 0.12742, 0.20332, 0.33108, 0.5444, 0.90025", \
            "0.019479, 0.027782, 0.044075, 0.081883, 0.12742, 0.20338, 0.33107, 0.5444, 0.90027", \
            "0.024724, 0.032779, 0.048027, 0.084251, 0.12847, 0.20369, 0.33134, 0.54454, 0.90035", \
            "0.033375, 0.041625, 0.055779, 0.089197, 0.13195, 0.20604, 0.33276, 0.54556, 0.90103", \
            "0.046154, 0.05566, 0.06953, 0.099734, 0.13906, 0.21045, 0.33546, 0.54754, 0.90341", \
            "0.064211, 0.075792, 0.091405, 0.11966, 0.15493, 0.22111, 0.34225, 0.55225, 0.90683");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0065, 0.006553, 0.006671, 0.006844, 0.006943, 0.007014, 0.00706, 0.007085, 0.007099", \
            "0.006354, 0.006407, 0.006525, 0.006694, 0.00679, 0.006863, 0.00691, 0.006936, 0.006951", \
            "0.006284, 0.006336, 0.006452, 0.006616, 0.00671, 0.006784, 0.006832, 0.006861, 0.006877", \
            "0.006218, 0.006263, 0.006369, 0.006524, 0.006619, 0.006696, 0.006749, 0.006782, 0.006803", \
            "0.006196, 0.006218, 0.006301, 0.006441, 0.006535, 0.006617, 0.006681, 0.006722, 0.006747", \
            "0.006316, 0.006294, 0.006336, 0.006442, 0.006529, 0.006616, 0.006691, 0.006752, 0.006784", \
            "0.007087, 0.006972, 0.00694, 0.006978, 0.007036, 0.007112, 0.007194, 0.007271, 0.007332", \
            "0.009966, 0.009676, 0.009511, 0.009435, 0.009433, 0.009463, 0.009519, 0.009589, 0.009662");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01192, 0.0121, 0.01231, 0.01251, 0.01261, 0.01271, 0.01279, 0.01287, 0.01294", \
            "0.0118, 0.01197, 0.01217, 0.01237, 0.01248, 0.01258, 0.01266, 0.01274, 0.01282", \
            "0.01174, 0.01188, 0.01207, 0.01228, 0.0124, 0.0125, 0.0126, 0.01268, 0.01276", \
            "0.01173, 0.01183, 0.01198, 0.01219, 0.01232, 0.01245, 0.01255, 0.01265, 0.01274", \
            "0.01191, 0.01196, 0.01207, 0.01225, 0.01239, 0.01252, 0.01265, 0.01276, 0.01285", \
            "0.01257, 0.01254, 0.01259, 0.01272, 0.01284, 0.01297, 0.01311, 0.01324, 0.01335", \
            "0.01424, 0.0141, 0.01406, 0.01411, 0.01419, 0.0143, 0.01443, 0.01457, 0.0147", \
            "0.018, 0.01769, 0.01751, 0.01744, 0.01746, 0.01752, 0.01762, 0.01774, 0.01787");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0030003;
      rise_capacitance : 0.00300015;
      fall_capacitance : 0.0030003;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001692, -0.001691, -0.001691, -0.001691, -0.001691, -0.00169, -0.001688");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002246, 0.002246, 0.002246, 0.002246, 0.002247, 0.002247, 0.002249");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295206;
      rise_capacitance : 0.00295206;
      fall_capacitance : 0.00288328;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029443;
      rise_capacitance : 0.0029443;
      fall_capacitance : 0.00286712;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294022;
      rise_capacitance : 0.00294022;
      fall_capacitance : 0.00285648;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001722, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001723");
        }
      }
    }
  }
}
