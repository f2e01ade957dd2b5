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
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 488.591;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.149;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 448.741;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 577.028;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.178;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 547.469;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 540.262;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 428.087;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 427.652;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 534.849;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 427.112;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 491.082;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 533.487;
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
          values ("0.178967, 0.189738, 0.207411, 0.245013, 0.288247, 0.359407, 0.47835, 0.676502, 1.00673", \
            "0.212243, 0.223027, 0.240729, 0.278404, 0.321624, 0.392768, 0.5117, 0.709853, 1.04008", \
            "0.238981, 0.249768, 0.267485, 0.305189, 0.34866, 0.420018, 0.538923, 0.737084, 1.0673", \
            "0.278987, 0.289782, 0.30748, 0.345133, 0.388377, 0.459552, 0.578921, 0.777034, 1.10727", \
            "0.336175, 0.346978, 0.364691, 0.402396, 0.445806, 0.51715, 0.636493, 0.835499, 1.16611", \
            "0.41644, 0.42728, 0.444983, 0.482663, 0.526081, 0.597319, 0.716474, 0.91443, 1.24628", \
            "0.527032, 0.53809, 0.555811, 0.593454, 0.636823, 0.708062, 0.826841, 1.02532, 1.35532");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0192355, 0.0284964, 0.0501266, 0.102499, 0.164494, 0.267329, 0.439794, 0.727455, 1.20699", \
            "0.0192552, 0.0285156, 0.0501777, 0.102574, 0.164539, 0.267376, 0.439822, 0.727475, 1.207", \
            "0.0192557, 0.0285272, 0.0501941, 0.102593, 0.164601, 0.267487, 0.439896, 0.727514, 1.20701", \
            "0.0192847, 0.0285457, 0.0501833, 0.102591, 0.164581, 0.26745, 0.440055, 0.727481, 1.20704", \
            "0.0193119, 0.0285595, 0.0502116, 0.102559, 0.164545, 0.267563, 0.44001, 0.7278, 1.2074", \
            "0.0195404, 0.0287179, 0.05027, 0.102608, 0.16462, 0.267584, 0.439966, 0.728064, 1.20756", \
            "0.0205316, 0.0293982, 0.0505591, 0.102644, 0.164615, 0.267405, 0.439865, 0.728026, 1.20777");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.158931, 0.16842, 0.183548, 0.214033, 0.248537, 0.305206, 0.399905, 0.557652, 0.820522", \
            "0.192422, 0.201924, 0.217094, 0.247719, 0.282241, 0.338896, 0.433588, 0.591327, 0.8542", \
            "0.218861, 0.228365, 0.243542, 0.274213, 0.309078, 0.366202, 0.460884, 0.618615, 0.881492", \
            "0.257316, 0.266818, 0.281989, 0.312613, 0.347404, 0.404729, 0.500845, 0.658603, 0.921456", \
            "0.310225, 0.319729, 0.334892, 0.365503, 0.400271, 0.457528, 0.553353, 0.711501, 0.977242", \
            "0.379713, 0.389215, 0.404379, 0.434978, 0.469706, 0.526947, 0.622569, 0.781316, 1.04378", \
            "0.469248, 0.478739, 0.493893, 0.524486, 0.559178, 0.616314, 0.712079, 0.871014, 1.12837");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0152008, 0.0231452, 0.0395808, 0.0780478, 0.123817, 0.200073, 0.328144, 0.541801, 0.897954", \
            "0.015187, 0.0231624, 0.039649, 0.0781152, 0.123853, 0.20012, 0.328181, 0.541818, 0.897966", \
            "0.0152045, 0.023157, 0.0396495, 0.0781676, 0.123884, 0.200266, 0.328271, 0.541879, 0.897991", \
            "0.0152006, 0.0231747, 0.0396509, 0.0781464, 0.124012, 0.200387, 0.328616, 0.542093, 0.898072", \
            "0.0152131, 0.0231683, 0.0396193, 0.0781263, 0.123959, 0.200369, 0.328607, 0.542365, 0.898167", \
            "0.0152009, 0.0231566, 0.0396241, 0.0780978, 0.124007, 0.200316, 0.32861, 0.542139, 0.898803", \
            "0.0151699, 0.0231337, 0.0396046, 0.0781459, 0.123995, 0.200357, 0.328642, 0.542521, 0.899099");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00895505, 0.00906385, 0.00921036, 0.00937322, 0.0094567, 0.00951774, 0.00955932, 0.00958743, 0.00960726", \
            "0.00890951, 0.00901851, 0.00916743, 0.00934119, 0.00942858, 0.00948973, 0.00953042, 0.00955866, 0.00957753", \
            "0.00887542, 0.00898412, 0.00913234, 0.00930291, 0.00939891, 0.00947237, 0.00951329, 0.00954077, 0.0095639", \
            "0.00884054, 0.00894865, 0.00909577, 0.00926446, 0.00936248, 0.00946058, 0.00958755, 0.00961533, 0.00963573", \
            "0.00882022, 0.00892684, 0.00907158, 0.00923721, 0.00933329, 0.00942946, 0.00957857, 0.00972738, 0.00970546", \
            "0.00885894, 0.00895977, 0.00909806, 0.00925888, 0.00935207, 0.00944042, 0.00956283, 0.00970814, 0.0104993", \
            "0.00903532, 0.0091211, 0.00924608, 0.0093996, 0.00949201, 0.00957875, 0.00968779, 0.00976015, 0.00992805");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00921573, 0.00939388, 0.0095832, 0.009739, 0.00980508, 0.00985227, 0.00988599, 0.00991183, 0.00993414", \
            "0.00923863, 0.00941679, 0.00961012, 0.00977994, 0.00985206, 0.00989828, 0.00993208, 0.00995905, 0.00997958", \
            "0.00927398, 0.00945114, 0.00964348, 0.00980733, 0.00989047, 0.00995575, 0.00998964, 0.0100147, 0.0100415", \
            "0.00932437, 0.00950154, 0.0096929, 0.0098548, 0.00993801, 0.0100374, 0.00999244, 0.0100178, 0.010039", \
            "0.00939069, 0.00956689, 0.0097563, 0.0099153, 0.00999363, 0.0100912, 0.0101046, 0.0102386, 0.0106187", \
            "0.00947808, 0.00965333, 0.00984084, 0.00999705, 0.0100746, 0.0101586, 0.0101787, 0.0102527, 0.0105248", \
            "0.00960002, 0.00977336, 0.00995806, 0.0101097, 0.0101848, 0.0102556, 0.010292, 0.0106303, 0.0103971");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.236254, 0.246474, 0.262155, 0.293068, 0.327813, 0.384673, 0.479514, 0.637398, 0.900418", \
            "0.269459, 0.279664, 0.29535, 0.326358, 0.361119, 0.417961, 0.512787, 0.670663, 0.933681", \
            "0.298143, 0.308339, 0.324019, 0.355011, 0.389933, 0.447016, 0.541808, 0.699695, 0.962729", \
            "0.340875, 0.351065, 0.366734, 0.397718, 0.432603, 0.489784, 0.585798, 0.743696, 1.00671", \
            "0.401372, 0.411558, 0.427224, 0.458196, 0.493071, 0.550282, 0.6461, 0.802998, 1.06684", \
            "0.485419, 0.495605, 0.511262, 0.542222, 0.577093, 0.634294, 0.729968, 0.886854, 1.15419", \
            "0.602187, 0.612383, 0.628035, 0.658968, 0.693829, 0.75099, 0.846729, 1.00301, 1.26744");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0178741, 0.0253538, 0.04108, 0.0789031, 0.124375, 0.200393, 0.328272, 0.541827, 0.897958", \
            "0.0178851, 0.0253809, 0.0411232, 0.0790413, 0.124458, 0.200414, 0.328312, 0.541849, 0.897969", \
            "0.0178803, 0.0253794, 0.0411307, 0.079044, 0.124559, 0.200453, 0.328401, 0.541905, 0.897984", \
            "0.017886, 0.0253636, 0.0411247, 0.0790251, 0.124573, 0.200699, 0.328743, 0.542114, 0.898059", \
            "0.0178999, 0.0253749, 0.0411805, 0.0790301, 0.12444, 0.20062, 0.3285, 0.542461, 0.898567", \
            "0.0179494, 0.0254294, 0.0411625, 0.079036, 0.124579, 0.200681, 0.328754, 0.542546, 0.899165", \
            "0.018052, 0.0254894, 0.0412101, 0.0790807, 0.124473, 0.200611, 0.328557, 0.542335, 0.898754");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0155956, 0.0157443, 0.0159371, 0.0161409, 0.016248, 0.0163402, 0.0164199, 0.0164917, 0.016559", \
            "0.0154055, 0.0155505, 0.015743, 0.0159539, 0.016065, 0.0161552, 0.016235, 0.0163059, 0.0163724", \
            "0.0153551, 0.0154981, 0.0156877, 0.0158935, 0.0160106, 0.0161179, 0.0161958, 0.0162658, 0.0163335", \
            "0.0153615, 0.0155026, 0.0156882, 0.015888, 0.0160012, 0.0161156, 0.0162906, 0.016361, 0.0164271", \
            "0.0156729, 0.015811, 0.0159916, 0.0161826, 0.0162899, 0.0163984, 0.0165508, 0.0166927, 0.0166738", \
            "0.0166339, 0.016768, 0.0169437, 0.0171269, 0.0172285, 0.0173285, 0.0174215, 0.0177595, 0.0180615", \
            "0.0188221, 0.0189514, 0.0191203, 0.0192979, 0.0193929, 0.0194857, 0.019596, 0.0198193, 0.020223");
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
          values ("0.122672, 0.138246, 0.162052, 0.204567, 0.248949, 0.320487, 0.439641, 0.637945, 0.968281", \
            "0.156171, 0.171752, 0.195578, 0.238189, 0.282561, 0.35408, 0.473224, 0.671521, 1.00186", \
            "0.182609, 0.198195, 0.222029, 0.264659, 0.309328, 0.381214, 0.50037, 0.698652, 1.029", \
            "0.221051, 0.236645, 0.260478, 0.30307, 0.347639, 0.419609, 0.539993, 0.738251, 1.06857", \
            "0.27395, 0.289543, 0.313381, 0.355975, 0.400519, 0.472417, 0.592378, 0.79056, 1.12407", \
            "0.343509, 0.359031, 0.382829, 0.425402, 0.469922, 0.541753, 0.661337, 0.861012, 1.18683", \
            "0.433145, 0.448581, 0.472233, 0.51464, 0.559113, 0.630911, 0.750179, 0.947703, 1.27315");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0246619, 0.0382858, 0.0616473, 0.110462, 0.169304, 0.269714, 0.441368, 0.728932, 1.20846", \
            "0.0246441, 0.0382706, 0.0616823, 0.110535, 0.169407, 0.269761, 0.441392, 0.728944, 1.20846", \
            "0.0246493, 0.0382694, 0.0616704, 0.110602, 0.169476, 0.269854, 0.441441, 0.728972, 1.20849", \
            "0.0246511, 0.0382718, 0.0616803, 0.110621, 0.169403, 0.26988, 0.441682, 0.729053, 1.20852", \
            "0.0246464, 0.0383103, 0.0617016, 0.110634, 0.169525, 0.2699, 0.441703, 0.729245, 1.20897", \
            "0.0245423, 0.0382317, 0.061678, 0.110622, 0.169466, 0.269964, 0.441533, 0.729517, 1.20945", \
            "0.0246042, 0.0381335, 0.0614501, 0.110459, 0.169345, 0.269898, 0.441424, 0.729455, 1.20931");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.136546, 0.155645, 0.183085, 0.226023, 0.265526, 0.324843, 0.420509, 0.578535, 0.841532", \
            "0.1698, 0.188907, 0.216354, 0.259333, 0.298835, 0.358152, 0.453819, 0.611849, 0.874846", \
            "0.196561, 0.215636, 0.243069, 0.286116, 0.325807, 0.385312, 0.480986, 0.639017, 0.902013", \
            "0.23655, 0.255595, 0.283021, 0.326112, 0.365789, 0.425401, 0.521826, 0.679821, 0.942837", \
            "0.293728, 0.312719, 0.340094, 0.383198, 0.422926, 0.482582, 0.578889, 0.737294, 1.00113", \
            "0.373359, 0.392668, 0.420226, 0.46348, 0.503252, 0.562937, 0.65921, 0.818235, 1.08124", \
            "0.481076, 0.502078, 0.530908, 0.574965, 0.614963, 0.674767, 0.770956, 0.929688, 1.1922");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.031414, 0.0454791, 0.0659412, 0.101026, 0.141062, 0.210937, 0.334443, 0.545875, 0.901418", \
            "0.0314612, 0.045544, 0.0660346, 0.101237, 0.141228, 0.21102, 0.334487, 0.545898, 0.901431", \
            "0.0314637, 0.0455642, 0.0660842, 0.10126, 0.141269, 0.211203, 0.334539, 0.54592, 0.901453", \
            "0.0316, 0.0457128, 0.0662331, 0.10132, 0.141484, 0.211389, 0.334698, 0.545965, 0.901566", \
            "0.0319615, 0.0459986, 0.0664583, 0.101478, 0.141478, 0.211168, 0.335073, 0.546714, 0.901946", \
            "0.0338515, 0.047461, 0.0674374, 0.101968, 0.141686, 0.211491, 0.334807, 0.546263, 0.902681", \
            "0.0396215, 0.0526488, 0.0712957, 0.104089, 0.142997, 0.212213, 0.335253, 0.54684, 0.902795");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00921573, 0.00930387, 0.00942617, 0.00957592, 0.00966793, 0.00974793, 0.00981121, 0.00986093, 0.00989733", \
            "0.00923863, 0.00932977, 0.00945508, 0.00961883, 0.00971684, 0.00979285, 0.00985715, 0.0099069, 0.00994434", \
            "0.00927398, 0.00936512, 0.00948943, 0.00964519, 0.00974921, 0.00987124, 0.00993556, 0.00998635, 0.0100299", \
            "0.00932437, 0.00941551, 0.00953883, 0.00968961, 0.00979865, 0.00993072, 0.0100191, 0.010063, 0.0100997", \
            "0.00939069, 0.00947985, 0.00960018, 0.00974501, 0.00984711, 0.00992826, 0.0101328, 0.0101839, 0.01061", \
            "0.00947808, 0.00956327, 0.00967865, 0.00981757, 0.00991478, 0.00998111, 0.0101979, 0.0103676, 0.0104186", \
            "0.00960002, 0.00967725, 0.00978573, 0.00991685, 0.0100093, 0.010138, 0.0102805, 0.0103922, 0.010477");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00895505, 0.00902991, 0.00919032, 0.00936348, 0.00944329, 0.00950009, 0.00953943, 0.00956693, 0.00958766", \
            "0.00890951, 0.00898187, 0.00914179, 0.00932845, 0.00941525, 0.00947295, 0.00951268, 0.00954017, 0.00956079", \
            "0.00887542, 0.00894138, 0.0090931, 0.00927736, 0.00937746, 0.00947056, 0.00951289, 0.00954218, 0.0095665", \
            "0.00884054, 0.0088936, 0.00903102, 0.00921218, 0.00931928, 0.00945888, 0.00949012, 0.00952372, 0.00954844", \
            "0.00882022, 0.00885028, 0.0089642, 0.00913646, 0.00925187, 0.00935018, 0.00941393, 0.00971235, 0.00974162", \
            "0.00885894, 0.0088474, 0.00892262, 0.00907299, 0.00918091, 0.00931213, 0.00956072, 0.00977399, 0.0104622", \
            "0.00903532, 0.00895238, 0.00896681, 0.0090712, 0.00917114, 0.0092935, 0.00946314, 0.0095624, 0.0101661");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.191855, 0.212215, 0.241157, 0.288528, 0.334964, 0.407574, 0.527209, 0.725836, 1.05645", \
            "0.22506, 0.245404, 0.274337, 0.321771, 0.36822, 0.440814, 0.560435, 0.759053, 1.08966", \
            "0.253744, 0.274078, 0.302998, 0.350417, 0.396967, 0.469718, 0.589358, 0.787963, 1.11859", \
            "0.29646, 0.316794, 0.345705, 0.393097, 0.439638, 0.512518, 0.632654, 0.83129, 1.16192", \
            "0.356912, 0.37726, 0.406168, 0.453532, 0.500048, 0.572854, 0.692917, 0.89228, 1.22349", \
            "0.440813, 0.461232, 0.490168, 0.537536, 0.584044, 0.656824, 0.776889, 0.975795, 1.30764", \
            "0.557218, 0.577835, 0.606862, 0.654241, 0.700734, 0.773465, 0.893438, 1.09173, 1.42194");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.035486, 0.0506297, 0.0739323, 0.120312, 0.176678, 0.274697, 0.444684, 0.731591, 1.211", \
            "0.035488, 0.0506361, 0.0739858, 0.120449, 0.176805, 0.274764, 0.444708, 0.731602, 1.211", \
            "0.0354835, 0.0506358, 0.0739646, 0.120453, 0.17684, 0.274878, 0.444738, 0.731616, 1.21103", \
            "0.0355415, 0.0506824, 0.0740139, 0.120447, 0.176882, 0.275007, 0.444887, 0.731784, 1.21112", \
            "0.0356686, 0.0508011, 0.0741107, 0.120478, 0.176907, 0.274898, 0.444956, 0.7322, 1.21148", \
            "0.0360662, 0.0511411, 0.0743506, 0.120652, 0.176967, 0.274795, 0.444822, 0.731678, 1.21109", \
            "0.0370719, 0.0519256, 0.0748747, 0.120921, 0.177132, 0.274908, 0.445022, 0.731625, 1.21098");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.0155956, 0.0156125, 0.0157103, 0.0158943, 0.0160255, 0.0161454, 0.0162484, 0.0163334, 0.0164079", \
            "0.0154055, 0.0154196, 0.0155166, 0.015711, 0.0158476, 0.0159671, 0.0160694, 0.0161537, 0.0162284", \
            "0.0153551, 0.0153672, 0.0154602, 0.0156476, 0.0157935, 0.0159328, 0.0160346, 0.0161188, 0.0161929", \
            "0.0153615, 0.0153697, 0.0154577, 0.0156351, 0.015778, 0.0159205, 0.0161584, 0.0162437, 0.0163191", \
            "0.0156729, 0.015675, 0.015752, 0.0159125, 0.0160475, 0.016214, 0.0164345, 0.0164839, 0.0166812", \
            "0.0166339, 0.0166251, 0.0166871, 0.0168277, 0.0169498, 0.0171085, 0.0171573, 0.0173911, 0.017689", \
            "0.0188221, 0.0187943, 0.0188345, 0.0189503, 0.0190556, 0.0191996, 0.019327, 0.0194669, 0.0198336");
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
          values ("0.00739988, 0.00703322, 0.00707868, 0.0074292, 0.00843416, 0.0108346, 0.0161764");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0124802, 0.0121702, 0.0122329, 0.0125954, 0.0136077, 0.0160101, 0.0213505");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.109, 0.222, 0.354, 0.487");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.134, 0.862099, 2.10648, 4.18008");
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
          values ("0.00811031, 0.00803146, 0.00803341, 0.00814122, 0.00851316, 0.00946515, 0.0116558");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0102773, 0.0101445, 0.0101243, 0.0102407, 0.0106494, 0.0116667, 0.013947");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.121, 0.0465, 0.0055, -0.0365", \
            "0.2825, 0.1935, 0.1455, 0.1005", \
            "0.4205, 0.3145, 0.2575, 0.2065", \
            "0.5655, 0.4455, 0.3785, 0.3215");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("0.12, -0.007, -0.086, -0.167", \
            "0.298, 0.173, 0.09, 0.006", \
            "0.453, 0.33, 0.249, 0.164", \
            "0.625, 0.498, 0.421, 0.34");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.042, 0.001, 0.031, 0.066", \
            "-0.153, -0.13, -0.1, -0.065", \
            "-0.214, -0.223, -0.196, -0.162", \
            "-0.263, -0.312, -0.294, -0.263");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ("-0.02, 0.078, 0.143, 0.213", \
            "-0.157, -0.079, -0.016, 0.0545", \
            "-0.2355, -0.2005, -0.1475, -0.0815", \
            "-0.3105, -0.3275, -0.2915, -0.2335");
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
          values ("-0.00254711, -0.00254699, -0.00254697, -0.00254682, -0.00254662, -0.00254624, -0.00254526");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00262509, 0.00256841, 0.00256234, 0.00255868, 0.00255658, 0.00255567, 0.00255564");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("0.13, 0.056, 0.015, -0.027", \
            "0.284, 0.2, 0.156, 0.112", \
            "0.43, 0.334, 0.283, 0.235", \
            "0.608, 0.502, 0.445, 0.392");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ("-0.1015, -0.0415, -0.007, 0.0315", \
            "-0.2495, -0.1815, -0.1455, -0.1065", \
            "-0.3825, -0.3075, -0.2685, -0.2285", \
            "-0.5395, -0.4635, -0.4225, -0.3815");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.096, 0.225, 0.355, 0.501");
        }
      }
    }
  }
}
