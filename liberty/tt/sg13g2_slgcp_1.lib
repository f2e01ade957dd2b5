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
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 350.683;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 379.056;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 323.276;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 345.607;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 298.474;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 349.076;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&GCLK";
      value : 423.149;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 346.659;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 368.989;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 321.857;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "CLK&int_GATE";
      internal_node : "int_GATE";
      clock_gate_out_pin : true;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.071911, 0.083571, 0.10251, 0.14075, 0.18409, 0.25533, 0.37435, 0.57257, 0.90286", \
            "0.085973, 0.097598, 0.11649, 0.15475, 0.1981, 0.26936, 0.38841, 0.58664, 0.91694", \
            "0.099291, 0.11087, 0.12974, 0.168, 0.21139, 0.28268, 0.40174, 0.59998, 0.93029", \
            "0.12194, 0.13418, 0.15348, 0.19188, 0.23532, 0.30672, 0.42577, 0.62405, 0.95437", \
            "0.15537, 0.16908, 0.18946, 0.2285, 0.27223, 0.34374, 0.46234, 0.66054, 0.99082", \
            "0.20019, 0.21687, 0.23984, 0.28018, 0.32393, 0.3955, 0.51485, 0.71264, 1.0426", \
            "0.25905, 0.28017, 0.30844, 0.35281, 0.39738, 0.46887, 0.58813, 0.78625, 1.1151", \
            "0.33887, 0.36518, 0.40134, 0.45506, 0.50336, 0.57661, 0.69675, 0.89585, 1.2261");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018578, 0.029678, 0.052166, 0.10429, 0.16614, 0.26905, 0.44162, 0.72933, 1.2089", \
            "0.018589, 0.029702, 0.05223, 0.10431, 0.16617, 0.26906, 0.44163, 0.72933, 1.2089", \
            "0.018791, 0.02984, 0.052269, 0.10439, 0.16623, 0.26908, 0.44164, 0.72934, 1.2089", \
            "0.021068, 0.031731, 0.05342, 0.10468, 0.16635, 0.26918, 0.44171, 0.72939, 1.2089", \
            "0.025716, 0.03598, 0.056677, 0.10675, 0.16747, 0.26983, 0.44212, 0.72949, 1.2089", \
            "0.0344, 0.044836, 0.063786, 0.11053, 0.1698, 0.27124, 0.44301, 0.73055, 1.2091", \
            "0.047802, 0.060044, 0.078645, 0.12042, 0.17579, 0.27414, 0.44477, 0.73176, 1.211", \
            "0.067108, 0.082095, 0.10368, 0.14274, 0.19246, 0.2851, 0.45129, 0.73555, 1.2133");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060052, 0.06997, 0.085549, 0.11638, 0.15105, 0.2079, 0.30278, 0.46068, 0.72371", \
            "0.07649, 0.086321, 0.10189, 0.13278, 0.16749, 0.22437, 0.31926, 0.47719, 0.74021", \
            "0.09282, 0.10263, 0.11823, 0.1492, 0.18393, 0.24085, 0.33576, 0.4937, 0.75674", \
            "0.11925, 0.12982, 0.14597, 0.17721, 0.21206, 0.26905, 0.36401, 0.52195, 0.785", \
            "0.15609, 0.16823, 0.18554, 0.21752, 0.25268, 0.30997, 0.40515, 0.56298, 0.82601", \
            "0.20429, 0.2191, 0.2388, 0.27219, 0.30746, 0.36468, 0.4601, 0.61855, 0.88193", \
            "0.26471, 0.28323, 0.30718, 0.34407, 0.38023, 0.43749, 0.53264, 0.69126, 0.95367", \
            "0.33851, 0.36155, 0.39188, 0.43603, 0.47537, 0.53407, 0.62978, 0.78852, 1.0517");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015168, 0.023658, 0.040484, 0.079088, 0.12489, 0.2012, 0.32931, 0.54296, 0.89909", \
            "0.015221, 0.023746, 0.040548, 0.079122, 0.12493, 0.20122, 0.32933, 0.54297, 0.89909", \
            "0.015583, 0.024009, 0.040735, 0.079249, 0.12498, 0.20124, 0.32936, 0.54298, 0.89911", \
            "0.018642, 0.0265, 0.042344, 0.079964, 0.12527, 0.2015, 0.32939, 0.543, 0.89915", \
            "0.02423, 0.03161, 0.046382, 0.082582, 0.12713, 0.20247, 0.33017, 0.5433, 0.89932", \
            "0.033179, 0.040636, 0.054012, 0.087216, 0.1302, 0.20475, 0.33199, 0.54495, 0.90025", \
            "0.046222, 0.054768, 0.06773, 0.097329, 0.13699, 0.20873, 0.3344, 0.54691, 0.90281", \
            "0.065234, 0.075653, 0.090215, 0.1175, 0.15268, 0.21942, 0.34136, 0.55188, 0.9062");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007806, 0.007967, 0.008156, 0.008315, 0.008375, 0.008414, 0.008437, 0.008454, 0.008467", \
            "0.007682, 0.007831, 0.008006, 0.008167, 0.008235, 0.008281, 0.008311, 0.008331, 0.008346", \
            "0.007614, 0.007743, 0.007906, 0.008073, 0.008153, 0.008207, 0.008244, 0.00827, 0.008288", \
            "0.007567, 0.007665, 0.007805, 0.007971, 0.008068, 0.008139, 0.008189, 0.008223, 0.008248", \
            "0.007631, 0.007684, 0.007786, 0.007935, 0.008035, 0.008138, 0.008265, 0.008312, 0.008344", \
            "0.008081, 0.00807, 0.008118, 0.008225, 0.008315, 0.008416, 0.008533, 0.008629, 0.008692", \
            "0.009582, 0.00947, 0.009443, 0.009486, 0.009546, 0.009627, 0.009728, 0.009856, 0.009874", \
            "0.01329, 0.013, 0.01286, 0.01281, 0.01283, 0.01287, 0.01295, 0.01305, 0.01311");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005789, 0.006, 0.006192, 0.006324, 0.006374, 0.006411, 0.006437, 0.006458, 0.006478", \
            "0.005666, 0.00584, 0.006024, 0.006178, 0.006243, 0.00629, 0.006325, 0.006353, 0.006375", \
            "0.005618, 0.005762, 0.005935, 0.006108, 0.006192, 0.006252, 0.006297, 0.006331, 0.006357", \
            "0.005665, 0.005768, 0.005916, 0.006092, 0.006195, 0.00628, 0.006338, 0.00638, 0.006413", \
            "0.00595, 0.005997, 0.006104, 0.006263, 0.006371, 0.006477, 0.006575, 0.006632, 0.006674", \
            "0.006749, 0.006721, 0.006768, 0.006886, 0.006984, 0.007088, 0.00721, 0.007317, 0.007411", \
            "0.00862, 0.008475, 0.008437, 0.008486, 0.008555, 0.008645, 0.008751, 0.008867, 0.009122", \
            "0.01267, 0.01233, 0.01216, 0.01209, 0.01211, 0.01216, 0.01224, 0.01234, 0.01245");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00551844;
      rise_capacitance : 0.00551844;
      fall_capacitance : 0.00544614;
      internal_power () {
        when : "GATE&GCLK | SCE&GCLK | !GATE&!SCE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003422, 0.0031, 0.003152, 0.003473, 0.004368, 0.006473, 0.0111");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01128, 0.01101, 0.01108, 0.01143, 0.01235, 0.01447, 0.01911");
        }
      }
      internal_power () {
        when : "GATE&!GCLK | SCE&!GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003422, 0.0031, 0.003152, 0.003473, 0.004368, 0.006473, 0.0111");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01897, 0.01859, 0.01862, 0.01894, 0.01987, 0.02216, 0.0275");
        }
      }
      internal_power () {
        when : "!GATE&!SCE&GCLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.003422, 0.0031, 0.003152, 0.003473, 0.004368, 0.006473, 0.0111");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.02143, 0.02116, 0.02127, 0.02163, 0.02261, 0.02479, 0.02916");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.058078, 0.11508, 0.17708, 0.24108, 0.34808, 0.46608");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_impulse_6) {
          values ("0.114, 0.134, 0.193, 0.263, 0.387, 0.523");
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.00279862;
      rise_capacitance : 0.00279853;
      fall_capacitance : 0.00279862;
      internal_power () {
        when : "!CLK&!SCE";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.008251, 0.008045, 0.007999, 0.008127, 0.008692, 0.01019, 0.01367");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01406, 0.0139, 0.01393, 0.01416, 0.01481, 0.01638, 0.01987");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0002614, 4.836e-5, 0.0001026, 0.0003594, 0.001049, 0.002639, 0.00607");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.004749, 0.004645, 0.004736, 0.005013, 0.005695, 0.007252, 0.01063");
        }
      }
      internal_power () {
        when : "!CLK&SCE";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003471, -0.0003471, -0.000347, -0.0003469, -0.0003468, -0.0003465, -0.0003458");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003496, 0.0003497, 0.0003497, 0.0003498, 0.0003499, 0.0003503, 0.0003509");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.094, 0.0665, 0.056, 0.055, 0.064, 0.078", \
            "0.129, 0.1015, 0.09, 0.089, 0.098, 0.112", \
            "0.181, 0.154, 0.139, 0.137, 0.1455, 0.1595", \
            "0.2465, 0.2175, 0.2005, 0.1965, 0.2035, 0.2165", \
            "0.3615, 0.3305, 0.3085, 0.3025, 0.3085, 0.3205", \
            "0.4795, 0.4455, 0.4205, 0.4115, 0.4165, 0.4305");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.38318, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.093, 0.068, 0.043, 0.014, -0.015, -0.038, -0.068, -0.093", \
            "0.10639, 0.082392, 0.055892, 0.025892, -0.003, -0.026108, -0.057, -0.081108", \
            "0.12144, 0.096441, 0.071441, 0.041441, 0.011892, -0.010559, -0.042108, -0.065559", \
            "0.17327, 0.14877, 0.12377, 0.093775, 0.064892, 0.041775, 0.0098921, -0.015225", \
            "0.21008, 0.18408, 0.15908, 0.12908, 0.099911, 0.076078, 0.044911, 0.019078", \
            "0.23977, 0.21277, 0.18777, 0.15877, 0.12989, 0.10577, 0.073892, 0.048275", \
            "0.30408, 0.27508, 0.25008, 0.22208, 0.19291, 0.17008, 0.13741, 0.11208", \
            "0.35328, 0.32427, 0.29727, 0.27027, 0.24189, 0.21927, 0.18689, 0.16127", \
            "0.46827, 0.44127, 0.41228, 0.38427, 0.35789, 0.33527, 0.30389, 0.27827");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("-0.05, -0.038, -0.029, -0.019, -0.012, -0.0075, -0.005, -0.0055", \
            "-0.067, -0.055, -0.046, -0.036, -0.0285, -0.024, -0.0215, -0.022", \
            "-0.0845, -0.0725, -0.0615, -0.0525, -0.045, -0.0405, -0.038, -0.038", \
            "-0.136, -0.121, -0.1085, -0.0975, -0.09, -0.086, -0.083, -0.083", \
            "-0.197, -0.179, -0.165, -0.153, -0.144, -0.139, -0.136, -0.136", \
            "-0.301, -0.282, -0.267, -0.253, -0.243, -0.237, -0.233, -0.232", \
            "-0.404, -0.385, -0.371, -0.358, -0.348, -0.3425, -0.338, -0.3375");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.073, -0.055, -0.025, 0.013, 0.071, 0.122", \
            "-0.10213, -0.083132, -0.054632, -0.016632, 0.041368, 0.092868", \
            "-0.15098, -0.13398, -0.10798, -0.06998, -0.0099798, 0.04402", \
            "-0.20698, -0.19398, -0.17298, -0.13798, -0.07698, -0.01998", \
            "-0.29398, -0.29098, -0.27898, -0.25298, -0.19598, -0.13598", \
            "-0.37898, -0.38698, -0.38298, -0.36498, -0.31498, -0.25998");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.0026941;
      rise_capacitance : 0.00268352;
      fall_capacitance : 0.0026941;
      internal_power () {
        when : "!CLK&!GATE";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.008684, 0.008516, 0.008496, 0.008637, 0.009198, 0.01068, 0.01408");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.01542, 0.01529, 0.01525, 0.01532, 0.01569, 0.01693, 0.02004");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0008196, 0.0006194, 0.0006518, 0.0008703, 0.001498, 0.002985, 0.006224");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006165, 0.006028, 0.006013, 0.006089, 0.006512, 0.00784, 0.01094");
        }
      }
      internal_power () {
        when : "!CLK&GATE";
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001433, -0.00154, -0.001561, -0.001579, -0.001594, -0.001606, -0.001616");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001853, 0.001865, 0.001871, 0.001878, 0.001886, 0.001895, 0.001907");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("0.099, 0.0715, 0.0605, 0.0605, 0.0695, 0.0835", \
            "0.1345, 0.1075, 0.0955, 0.0945, 0.1035, 0.1175", \
            "0.1905, 0.1635, 0.1495, 0.1475, 0.1555, 0.1695", \
            "0.2615, 0.2325, 0.2165, 0.2125, 0.2195, 0.2325", \
            "0.3885, 0.3575, 0.3365, 0.3305, 0.3365, 0.3485", \
            "0.5205, 0.4875, 0.463, 0.454, 0.46, 0.473");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ("0.101, 0.076, 0.051, 0.022, -0.007, -0.029, -0.06, -0.085", \
            "0.11552, 0.091523, 0.065522, 0.035522, 0.0065, -0.016477, -0.047, -0.071477", \
            "0.12876, 0.10476, 0.078761, 0.049261, 0.020522, -0.0017387, -0.033478, -0.058739", \
            "0.17307, 0.14907, 0.12407, 0.094065, 0.065522, 0.042065, 0.010522, -0.014934", \
            "0.23107, 0.20507, 0.18007, 0.15107, 0.12252, 0.099066, 0.067522, 0.041565", \
            "0.33257, 0.30357, 0.27857, 0.25057, 0.22252, 0.20057, 0.16852, 0.14257", \
            "0.43957, 0.41157, 0.38157, 0.35657, 0.32952, 0.30757, 0.27652, 0.25157");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_impulse_6x6) {
          index_1 ("0.0186, 0.0593, 0.1, 0.25, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.1, 0.25, 0.51636, 1.263, 1.8852, 2.5074");
          values ("-0.055, -0.043, -0.0335, -0.0235, -0.0125, -0.01, -0.0105", \
            "-0.073, -0.0605, -0.0505, -0.041, -0.029, -0.0265, -0.027", \
            "-0.0905, -0.078, -0.067, -0.058, -0.046, -0.044, -0.044", \
            "-0.146, -0.131, -0.119, -0.108, -0.096, -0.093, -0.093", \
            "-0.213, -0.196, -0.182, -0.169, -0.156, -0.153, -0.153", \
            "-0.3295, -0.3105, -0.2955, -0.2815, -0.2655, -0.261, -0.2605", \
            "-0.4485, -0.4305, -0.4155, -0.4025, -0.386, -0.381, -0.38");
        }
        fall_constraint (CONSTRAINT_4x4_impulse_6x6) {
          values ("-0.081, -0.063, -0.0335, 0.0045, 0.0625, 0.1135", \
            "-0.10981, -0.09081, -0.06181, -0.02381, 0.03369, 0.08469", \
            "-0.1524, -0.1344, -0.1074, -0.0694, -0.0104, 0.0416", \
            "-0.2024, -0.1874, -0.1664, -0.1294, -0.0689, -0.0139", \
            "-0.2829, -0.2769, -0.2619, -0.2349, -0.1769, -0.1189", \
            "-0.3619, -0.3659, -0.3589, -0.3379, -0.2869, -0.2329");
        }
      }
    }
  }
}
