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
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.178967, 0.245014, 0.288247, 0.359407, 0.47835, 0.676502, 1.00673", \
            "0.212242, 0.278387, 0.321624, 0.392767, 0.511699, 0.709854, 1.04008", \
            "0.23898, 0.305191, 0.34866, 0.42002, 0.538919, 0.737083, 1.0673", \
            "0.278987, 0.345131, 0.388373, 0.45955, 0.578875, 0.777095, 1.10733", \
            "0.336175, 0.40239, 0.445812, 0.517119, 0.636543, 0.835511, 1.16623", \
            "0.416439, 0.482674, 0.526079, 0.597304, 0.716353, 0.914197, 1.24621", \
            "0.527032, 0.593444, 0.636801, 0.708083, 0.826764, 1.02554, 1.35534");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0192426, 0.102498, 0.164492, 0.267329, 0.439794, 0.727455, 1.20699", \
            "0.0192527, 0.102594, 0.16453, 0.267373, 0.439819, 0.727473, 1.207", \
            "0.0192555, 0.102591, 0.164592, 0.267481, 0.439893, 0.727511, 1.207", \
            "0.0192902, 0.102589, 0.164588, 0.267457, 0.440021, 0.727498, 1.20703", \
            "0.0193161, 0.102586, 0.16455, 0.267562, 0.439998, 0.727781, 1.20738", \
            "0.0195411, 0.102567, 0.164558, 0.267568, 0.439876, 0.728028, 1.20755", \
            "0.0205327, 0.102695, 0.164632, 0.267471, 0.440031, 0.728027, 1.20731");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.158931, 0.214033, 0.248538, 0.305206, 0.399905, 0.557651, 0.820522", \
            "0.192423, 0.247725, 0.282242, 0.338898, 0.433589, 0.591329, 0.854201", \
            "0.218861, 0.274214, 0.309081, 0.366207, 0.460887, 0.618618, 0.881487", \
            "0.257317, 0.312613, 0.347403, 0.404729, 0.500496, 0.658607, 0.921455", \
            "0.310226, 0.365511, 0.400271, 0.457513, 0.553267, 0.711447, 0.977442", \
            "0.379713, 0.434986, 0.469695, 0.526934, 0.622466, 0.781439, 1.05039", \
            "0.469248, 0.524475, 0.559179, 0.616351, 0.712059, 0.870128, 1.13592");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0151928, 0.0780498, 0.123817, 0.200074, 0.328143, 0.5418, 0.897954", \
            "0.0151896, 0.0781578, 0.123862, 0.200114, 0.328184, 0.541822, 0.897967", \
            "0.0152046, 0.0781682, 0.123872, 0.200261, 0.328276, 0.541882, 0.897983", \
            "0.0151974, 0.0781445, 0.124013, 0.200386, 0.328569, 0.542091, 0.898051", \
            "0.0152078, 0.0780997, 0.123984, 0.200366, 0.32861, 0.542383, 0.898193", \
            "0.015192, 0.0781416, 0.124002, 0.200365, 0.328577, 0.542141, 0.898686", \
            "0.0151689, 0.0781378, 0.12393, 0.200277, 0.328637, 0.542566, 0.898699");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.236255, 0.293069, 0.327813, 0.384674, 0.479514, 0.637398, 0.900418", \
            "0.269458, 0.32635, 0.361119, 0.417961, 0.512787, 0.670664, 0.933681", \
            "0.298144, 0.355009, 0.389933, 0.447019, 0.541812, 0.699699, 0.962718", \
            "0.340874, 0.397718, 0.432602, 0.489792, 0.585811, 0.743708, 1.00672", \
            "0.401373, 0.458195, 0.493061, 0.550284, 0.64614, 0.802995, 1.06597", \
            "0.485418, 0.54222, 0.57708, 0.6343, 0.729894, 0.887103, 1.15439", \
            "0.602186, 0.658972, 0.693834, 0.750983, 0.846692, 1.00331, 1.26543");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0178817, 0.0789023, 0.124375, 0.200391, 0.328272, 0.541827, 0.897958", \
            "0.0178817, 0.07903, 0.124465, 0.200415, 0.328312, 0.541851, 0.897968", \
            "0.0178844, 0.0790431, 0.124564, 0.20047, 0.328396, 0.541899, 0.897994", \
            "0.0178838, 0.0790281, 0.124574, 0.200696, 0.328741, 0.542111, 0.898041", \
            "0.0179065, 0.0790333, 0.124443, 0.200615, 0.328511, 0.54248, 0.898211", \
            "0.017952, 0.0790493, 0.124578, 0.200546, 0.328777, 0.542558, 0.899176", \
            "0.0180531, 0.0790228, 0.124563, 0.200491, 0.328674, 0.542118, 0.898756");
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.122672, 0.204567, 0.248949, 0.320487, 0.439641, 0.637945, 0.968281", \
            "0.156172, 0.238186, 0.282563, 0.354081, 0.473224, 0.671524, 1.00186", \
            "0.182609, 0.264661, 0.30933, 0.381215, 0.500371, 0.698657, 1.029", \
            "0.221051, 0.30307, 0.347638, 0.419609, 0.539732, 0.738258, 1.06858", \
            "0.273951, 0.355975, 0.400519, 0.472417, 0.59235, 0.790634, 1.12424", \
            "0.343509, 0.4254, 0.469909, 0.541743, 0.661283, 0.86109, 1.18653", \
            "0.433145, 0.514648, 0.559111, 0.630906, 0.750226, 0.947575, 1.27359");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0246598, 0.11046, 0.169303, 0.269714, 0.441368, 0.728931, 1.20846", \
            "0.0246448, 0.110561, 0.169404, 0.269762, 0.441394, 0.728948, 1.20847", \
            "0.0246488, 0.110606, 0.16948, 0.269859, 0.441446, 0.728978, 1.20849", \
            "0.0246531, 0.110619, 0.169395, 0.26989, 0.441605, 0.72907, 1.20854", \
            "0.0246445, 0.110593, 0.169504, 0.269911, 0.441707, 0.729229, 1.20897", \
            "0.0245363, 0.110587, 0.169456, 0.269937, 0.441428, 0.729524, 1.20947", \
            "0.0246038, 0.11048, 0.169417, 0.269892, 0.441535, 0.729468, 1.20938");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.136546, 0.226023, 0.265526, 0.324842, 0.420509, 0.578535, 0.841532", \
            "0.169799, 0.259336, 0.298836, 0.358152, 0.45382, 0.611849, 0.874846", \
            "0.196561, 0.286117, 0.325807, 0.38531, 0.480986, 0.639016, 0.902019", \
            "0.236549, 0.326112, 0.36579, 0.425403, 0.521651, 0.679827, 0.942847", \
            "0.293728, 0.3832, 0.422928, 0.48258, 0.578886, 0.737303, 1.00116", \
            "0.373359, 0.463472, 0.503252, 0.56294, 0.659208, 0.818262, 1.08119", \
            "0.481075, 0.574958, 0.614961, 0.674756, 0.770962, 0.929669, 1.19224");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0314111, 0.101028, 0.141065, 0.210936, 0.334444, 0.545876, 0.901418", \
            "0.0314628, 0.101249, 0.141232, 0.211028, 0.334486, 0.545898, 0.901429", \
            "0.031464, 0.101255, 0.141283, 0.21121, 0.334528, 0.54591, 0.901458", \
            "0.031595, 0.101314, 0.141487, 0.211397, 0.334752, 0.54594, 0.901576", \
            "0.0319582, 0.101502, 0.141421, 0.21115, 0.335073, 0.546707, 0.902074", \
            "0.0338533, 0.101909, 0.141763, 0.211473, 0.334807, 0.546278, 0.902677", \
            "0.0396204, 0.104169, 0.143108, 0.212305, 0.3352, 0.546888, 0.902786");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.191855, 0.288528, 0.334964, 0.407574, 0.527209, 0.725835, 1.05645", \
            "0.22506, 0.321776, 0.368219, 0.440813, 0.560433, 0.759054, 1.08966", \
            "0.253744, 0.350417, 0.39697, 0.469718, 0.58936, 0.787962, 1.11859", \
            "0.29646, 0.393098, 0.43964, 0.512521, 0.632663, 0.831294, 1.16192", \
            "0.356911, 0.453534, 0.500053, 0.572854, 0.692915, 0.892264, 1.22353", \
            "0.440813, 0.537539, 0.584055, 0.656852, 0.776928, 0.975781, 1.30761", \
            "0.557217, 0.654238, 0.700715, 0.773489, 0.893398, 1.09183, 1.42196");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0354839, 0.12031, 0.176678, 0.274696, 0.444683, 0.731592, 1.211", \
            "0.0354885, 0.120451, 0.176798, 0.274764, 0.44471, 0.731606, 1.211", \
            "0.0354829, 0.120454, 0.176853, 0.274887, 0.444747, 0.731625, 1.21103", \
            "0.0355417, 0.120453, 0.17689, 0.275, 0.444872, 0.731779, 1.21111", \
            "0.0356687, 0.120503, 0.176895, 0.274902, 0.444947, 0.732199, 1.21147", \
            "0.0360704, 0.120671, 0.177, 0.274921, 0.444953, 0.731678, 1.21127", \
            "0.0370726, 0.120952, 0.17707, 0.275012, 0.444876, 0.732051, 1.21098");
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
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      nextstate_type : data;
      capacitance : 0.00172045;
      rise_capacitance : 0.00172038;
      fall_capacitance : 0.00172045;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00393539;
      rise_capacitance : 0.00393539;
      fall_capacitance : 0.00379932;
    }
  }
}
