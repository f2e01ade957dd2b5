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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.3764;
    leakage_power () {
      when : "!A&Y";
      value : 40.6582;
    }
    leakage_power () {
      when : "A&!Y";
      value : 54.0945;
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
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019407, 0.0283, 0.045376, 0.082648, 0.12573, 0.19683, 0.31579, 0.51397, 0.84425", \
            "0.031839, 0.044393, 0.061777, 0.099147, 0.14235, 0.21357, 0.33261, 0.53086, 0.86117", \
            "0.039317, 0.056389, 0.078482, 0.11593, 0.15913, 0.23038, 0.34947, 0.54776, 0.8781", \
            "0.049288, 0.073215, 0.10454, 0.14953, 0.1927, 0.26394, 0.38302, 0.58136, 0.91174", \
            "0.061857, 0.095356, 0.14059, 0.20624, 0.25977, 0.33175, 0.45068, 0.64899, 0.97936", \
            "0.076545, 0.12284, 0.18719, 0.2836, 0.36293, 0.46124, 0.58708, 0.78506, 1.1153", \
            "0.091667, 0.15482, 0.24446, 0.38288, 0.49997, 0.64666, 0.83009, 1.0576, 1.3878", \
            "0.1032, 0.18819, 0.31107, 0.50494, 0.67299, 0.88857, 1.1626, 1.5032, 1.9243");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010977, 0.022721, 0.046688, 0.10023, 0.16257, 0.26568, 0.43832, 0.72605, 1.2056", \
            "0.020356, 0.028282, 0.047948, 0.10026, 0.1626, 0.26569, 0.43832, 0.72605, 1.2056", \
            "0.028045, 0.038419, 0.054589, 0.10123, 0.16262, 0.26569, 0.43833, 0.72606, 1.2056", \
            "0.040266, 0.054917, 0.074162, 0.11198, 0.16609, 0.26581, 0.4384, 0.7261, 1.2056", \
            "0.059397, 0.080852, 0.1086, 0.14915, 0.19183, 0.27719, 0.43901, 0.72624, 1.2057", \
            "0.089789, 0.12069, 0.16199, 0.22116, 0.26986, 0.33777, 0.47227, 0.73215, 1.206", \
            "0.13961, 0.18314, 0.24308, 0.33178, 0.40391, 0.49334, 0.60968, 0.81903, 1.2328", \
            "0.22539, 0.28483, 0.3697, 0.4992, 0.60762, 0.74217, 0.90923, 1.1201, 1.446");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018056, 0.025236, 0.038842, 0.068483, 0.10276, 0.15935, 0.25402, 0.41178, 0.67466", \
            "0.030655, 0.04162, 0.056132, 0.085912, 0.12029, 0.17696, 0.27169, 0.42948, 0.6924", \
            "0.038746, 0.053796, 0.073101, 0.10355, 0.13793, 0.19463, 0.2894, 0.44721, 0.71015", \
            "0.050111, 0.071513, 0.099191, 0.13858, 0.17321, 0.22986, 0.32461, 0.48244, 0.74539", \
            "0.065523, 0.096135, 0.13671, 0.19478, 0.24164, 0.30106, 0.39559, 0.55337, 0.81627", \
            "0.085768, 0.12902, 0.18795, 0.27447, 0.34476, 0.4312, 0.53886, 0.69608, 0.95871", \
            "0.11172, 0.17184, 0.2557, 0.38246, 0.48785, 0.61841, 0.78028, 0.97925, 1.2446", \
            "0.14456, 0.22667, 0.34374, 0.52504, 0.67944, 0.87468, 1.1196, 1.4212, 1.7907");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0082174, 0.016789, 0.034581, 0.074344, 0.12065, 0.19722, 0.32544, 0.53914, 0.8953", \
            "0.016616, 0.022708, 0.036389, 0.07438, 0.12068, 0.19723, 0.32545, 0.53915, 0.89531", \
            "0.023738, 0.03189, 0.043424, 0.076225, 0.12072, 0.19725, 0.32548, 0.53916, 0.89532", \
            "0.035426, 0.047198, 0.062175, 0.08819, 0.1261, 0.19766, 0.32553, 0.53919, 0.89535", \
            "0.054208, 0.071967, 0.094123, 0.12555, 0.15437, 0.2128, 0.32873, 0.53943, 0.89539", \
            "0.084485, 0.1111, 0.14502, 0.19206, 0.22985, 0.27835, 0.36785, 0.55196, 0.89598", \
            "0.13446, 0.17344, 0.22467, 0.2972, 0.35459, 0.42457, 0.513, 0.65036, 0.93817", \
            "0.22053, 0.27574, 0.35118, 0.46127, 0.55019, 0.65799, 0.78947, 0.95209, 1.1723");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.0042793, 0.0044669, 0.0046257, 0.0047344, 0.0047757, 0.004803, 0.0048201, 0.0048308, 0.0048369", \
            "0.0042069, 0.0042901, 0.0044234, 0.0045818, 0.0046643, 0.0047271, 0.0047711, 0.0047999, 0.0048179", \
            "0.0042653, 0.0042876, 0.0043635, 0.0044994, 0.0045908, 0.0046701, 0.0047312, 0.0047729, 0.004801", \
            "0.0044621, 0.0044055, 0.0043934, 0.0044499, 0.0045201, 0.0046011, 0.0046742, 0.004733, 0.0047742", \
            "0.0049697, 0.0047995, 0.0046574, 0.0045653, 0.0045545, 0.0045822, 0.0046363, 0.0046932, 0.0047425", \
            "0.0061504, 0.0058071, 0.0054609, 0.0051214, 0.0049476, 0.0048234, 0.0047576, 0.0047446, 0.0047581", \
            "0.0087287, 0.0081461, 0.0074737, 0.0067174, 0.0062532, 0.0058248, 0.0054632, 0.0051984, 0.0050333", \
            "0.014148, 0.013273, 0.012136, 0.010689, 0.0097165, 0.0087319, 0.0077796, 0.0069314, 0.0062432");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0012459, -0.0010294, -0.00087158, -0.00077493, -0.00074027, -0.00071812, -0.00070415, -0.00069551, -0.00069015", \
            "-0.0013815, -0.0012565, -0.0010845, -0.00091509, -0.00083733, -0.00078192, -0.00074455, -0.00072055, -0.00070548", \
            "-0.0013461, -0.0012917, -0.0011713, -0.0010024, -0.00090701, -0.00083217, -0.00077826, -0.0007422, -0.000719", \
            "-0.0011712, -0.0012065, -0.0011825, -0.0010769, -0.00098591, -0.0008984, -0.00082744, -0.00077575, -0.00074076", \
            "-0.0006844, -0.00084395, -0.00096299, -0.0010105, -0.00098716, -0.00093256, -0.00086621, -0.00080915, -0.00076524", \
            "0.00047788, 0.00013374, -0.00020557, -0.00051693, -0.00065901, -0.00074408, -0.00077366, -0.00076547, -0.00074598", \
            "0.0030408, 0.0024459, 0.0017599, 0.0010042, 0.00055813, 0.00016406, -0.00014938, -0.00036499, -0.00049479", \
            "0.0084494, 0.0075491, 0.0063788, 0.0048915, 0.0039054, 0.0029311, 0.0020173, 0.0012312, 0.00061519");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374912;
      rise_capacitance : 0.00374888;
      fall_capacitance : 0.00374912;
    }
  }
}
