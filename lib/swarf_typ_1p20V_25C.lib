/* swarf char wrote this library from the extracted netlists that signoff signs off on. */
library (swarf_typ_1p20V_25C) {
  comment : "Every input edge is a straight ramp, and a table's input transition is its 20% to 80% time. cell_leakage_power is the worst input state.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (swarf_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : swarf_typ_1p20V_25C;
  lu_table_template (sw_bnd_inv_x8_timing) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
  }
  power_lut_template (sw_bnd_inv_x8_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
  }
  cell (sw_bnd_inv_x8) {
    area : 257.645;
    cell_leakage_power : 1419.62;
    leakage_power () {
      when : "!A";
      value : 574.916;
    }
    leakage_power () {
      when : "A";
      value : 1419.62;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0205005, 0.0291594, 0.0381891, 0.0490658, 0.0599283, 0.101288, 0.168373, 0.299779, 0.568322", \
            "0.028212, 0.0376532, 0.046633, 0.0575345, 0.0684349, 0.109867, 0.177167, 0.308922, 0.576901", \
            "0.0382094, 0.0524444, 0.0636309, 0.0747747, 0.0856548, 0.126728, 0.193622, 0.325493, 0.592982", \
            "0.0505927, 0.0719237, 0.0888304, 0.105324, 0.11907, 0.159391, 0.223006, 0.352731, 0.619763", \
            "0.0652207, 0.0963621, 0.121716, 0.14647, 0.167043, 0.221139, 0.28637, 0.409709, 0.667719", \
            "0.0814718, 0.126283, 0.163105, 0.199021, 0.228545, 0.304504, 0.401303, 0.541356, 0.79046", \
            "0.0986678, 0.16357, 0.214311, 0.262668, 0.300694, 0.407877, 0.558327, 0.77225, 1.0715" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0137177, 0.026418, 0.0400944, 0.0561, 0.0720388, 0.134349, 0.257688, 0.505232, 1.00135", \
            "0.0181245, 0.0284862, 0.0407453, 0.0560822, 0.0720371, 0.134329, 0.257571, 0.50497, 1.00153", \
            "0.0278542, 0.0378386, 0.0476036, 0.0606785, 0.074467, 0.134312, 0.257347, 0.504748, 1.00082", \
            "0.0422994, 0.0575512, 0.0690225, 0.0797271, 0.0904158, 0.141562, 0.260143, 0.505157, 1.0007", \
            "0.0648422, 0.088092, 0.10493, 0.120571, 0.133264, 0.17971, 0.291723, 0.523112, 1.00383", \
            "0.101531, 0.135441, 0.160232, 0.183422, 0.201985, 0.27308, 0.394473, 0.61204, 1.05978", \
            "0.164575, 0.211134, 0.245736, 0.278432, 0.308278, 0.426921, 0.604501, 0.839214, 1.24351" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0206169, 0.0281842, 0.0355165, 0.0441558, 0.0527529, 0.0869226, 0.154917, 0.290676, 0.561506", \
            "0.0288183, 0.0370325, 0.0444245, 0.053073, 0.061701, 0.095953, 0.16409, 0.299878, 0.569677", \
            "0.0402031, 0.0527547, 0.062098, 0.0711481, 0.0797843, 0.114061, 0.182305, 0.318372, 0.58814", \
            "0.0556434, 0.0747477, 0.0889507, 0.102633, 0.114174, 0.150552, 0.218784, 0.355017, 0.625229", \
            "0.0759197, 0.104388, 0.125884, 0.146714, 0.164324, 0.217863, 0.292143, 0.428304, 0.69872", \
            "0.102255, 0.143387, 0.175111, 0.206283, 0.232853, 0.314352, 0.424971, 0.575462, 0.845654", \
            "0.135955, 0.194024, 0.239521, 0.284807, 0.323906, 0.445907, 0.614106, 0.839074, 1.14065" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0215561, 0.0250186, 0.0327537, 0.0432522, 0.054261, 0.100346, 0.193172, 0.376732, 0.741629", \
            "0.0203184, 0.0251314, 0.0324301, 0.0428564, 0.0541172, 0.100354, 0.193133, 0.37662, 0.741647", \
            "0.028303, 0.032955, 0.0385255, 0.0467529, 0.0563535, 0.100356, 0.193151, 0.376471, 0.741568", \
            "0.0451377, 0.0507155, 0.05774, 0.0646088, 0.0715559, 0.106705, 0.193216, 0.376477, 0.741509", \
            "0.0847222, 0.0808776, 0.0899873, 0.100169, 0.10951, 0.139554, 0.20812, 0.37688, 0.741491", \
            "0.173209, 0.137651, 0.142672, 0.157425, 0.170965, 0.214508, 0.276072, 0.408697, 0.742575", \
            "0.355611, 0.299975, 0.258629, 0.252472, 0.269029, 0.333918, 0.42458, 0.547702, 0.808395" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0956105, 0.0966892, 0.097304, 0.0977534, 0.098051, 0.0986753, 0.0991908, 0.0991039, 0.0985523", \
            "0.0946725, 0.0954959, 0.0961096, 0.0966377, 0.0970241, 0.0978962, 0.0986142, 0.0991049, 0.098873", \
            "0.0946176, 0.0949519, 0.09533, 0.0957466, 0.0961074, 0.0970924, 0.0980994, 0.0983718, 0.098259", \
            "0.0958424, 0.0955288, 0.0954888, 0.0955678, 0.0957054, 0.0963443, 0.0972705, 0.0979559, 0.0981723", \
            "0.100145, 0.0989001, 0.0982192, 0.0977322, 0.0974345, 0.0970197, 0.0971972, 0.0976008, 0.0980469", \
            "0.111364, 0.108699, 0.107026, 0.105636, 0.104617, 0.10228, 0.100489, 0.0994513, 0.0991242", \
            "0.136984, 0.132341, 0.129148, 0.126357, 0.124252, 0.118947, 0.113649, 0.109165, 0.106124" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0545998, 0.0394923, 0.0257305, 0.0122637, 0.00367822, -0.000385111, -5.38972e-05, 0.000335087, 0.000764257", \
            "0.0443439, 0.0303126, 0.0175968, 0.00601074, -0.000182156, -0.00203865, -0.00150183, -0.00134804, -0.000905922", \
            "0.0412144, 0.0245184, 0.0121489, 0.00176255, -0.00290281, -0.00368124, -0.0029671, -0.00242039, -0.00231295", \
            "0.048186, 0.0272664, 0.0122144, 0.000569641, -0.00409604, -0.0047963, -0.00399685, -0.00339731, -0.00290718", \
            "0.067662, 0.0409724, 0.0216542, 0.00606396, -0.00163698, -0.00437507, -0.00408991, -0.00361903, -0.00319482", \
            "0.107287, 0.0723595, 0.046023, 0.0232128, 0.00913655, 0.000195267, -0.00124065, -0.00186276, -0.00196776", \
            "0.17971, 0.139391, 0.104237, 0.0701534, 0.0443104, 0.0147245, 0.00957207, 0.00576895, 0.00341814" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0497787;
      rise_capacitance : 0.0497999;
      rise_capacitance_range (0.0492049, 0.0498199);
      fall_capacitance : 0.0497575;
      fall_capacitance_range (0.0488746, 0.0498247);
      max_transition : 1.28;
    }
  }
}
