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
    index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
  }
  power_lut_template (sw_bnd_inv_x8_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
  }
  cell (sw_bnd_inv_x8) {
    area : 290.304;
    cell_leakage_power : 1089.76;
    leakage_power () {
      when : "!A";
      value : 446.496;
    }
    leakage_power () {
      when : "A";
      value : 1089.76;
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
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0230576, 0.0428311, 0.0667339, 0.114307, 0.190771, 0.330133, 0.615595", \
            "0.0313533, 0.0511685, 0.0751387, 0.122832, 0.199128, 0.338236, 0.623124", \
            "0.0429207, 0.0684067, 0.0922489, 0.140003, 0.216379, 0.355222, 0.63937", \
            "0.0575473, 0.0960417, 0.126617, 0.17431, 0.248592, 0.386376, 0.669461", \
            "0.0757911, 0.132406, 0.178588, 0.241404, 0.311695, 0.443449, 0.719709", \
            "0.0972816, 0.17838, 0.246967, 0.339427, 0.436098, 0.573727, 0.838048", \
            "0.121987, 0.235687, 0.33414, 0.466102, 0.612763, 0.819525, 1.11846" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0152155, 0.0440776, 0.0795469, 0.149577, 0.28465, 0.560883, 1.12101", \
            "0.0188919, 0.0441901, 0.0795626, 0.14956, 0.284581, 0.560667, 1.12053", \
            "0.0290172, 0.0499481, 0.0809933, 0.14954, 0.284416, 0.560345, 1.12053", \
            "0.0447634, 0.0699409, 0.0944827, 0.153191, 0.284856, 0.56023, 1.12037", \
            "0.0680013, 0.106238, 0.136235, 0.182415, 0.303436, 0.569302, 1.12032", \
            "0.103846, 0.162007, 0.206848, 0.265825, 0.385224, 0.640768, 1.16713", \
            "0.163339, 0.248255, 0.315005, 0.403914, 0.57742, 0.848324, 1.34856" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0206796, 0.0355273, 0.0526194, 0.0866684, 0.154601, 0.288642, 0.550772", \
            "0.028884, 0.0443964, 0.0615351, 0.0956254, 0.163629, 0.297548, 0.559842", \
            "0.0401871, 0.0621106, 0.0796207, 0.113776, 0.181766, 0.315622, 0.577912", \
            "0.0553697, 0.088873, 0.114007, 0.150258, 0.218211, 0.352102, 0.614255", \
            "0.0751418, 0.125285, 0.163795, 0.217343, 0.291633, 0.425323, 0.687281", \
            "0.0997665, 0.173456, 0.231633, 0.3133, 0.423941, 0.572621, 0.834018", \
            "0.129467, 0.234663, 0.320115, 0.443188, 0.611907, 0.835956, 1.12958" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0130189, 0.0317881, 0.0551931, 0.102076, 0.192985, 0.368524, 0.729736", \
            "0.0165796, 0.0324421, 0.0551047, 0.102104, 0.192866, 0.368499, 0.729999", \
            "0.0261585, 0.0388273, 0.0576507, 0.102153, 0.192681, 0.368403, 0.730045", \
            "0.0414166, 0.0580728, 0.0726692, 0.108788, 0.192797, 0.368456, 0.730024", \
            "0.0677293, 0.0903063, 0.110783, 0.141627, 0.208287, 0.369224, 0.729948", \
            "0.124541, 0.141878, 0.172462, 0.216637, 0.276879, 0.401698, 0.730997", \
            "0.25315, 0.224808, 0.269839, 0.337361, 0.426906, 0.541681, 0.796738" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0939008, 0.0954611, 0.0960731, 0.0961999, 0.0957261, 0.0955844, 0.0964248", \
            "0.0930073, 0.0943484, 0.0951257, 0.0955222, 0.0952979, 0.0953175, 0.0962467", \
            "0.0926078, 0.0933286, 0.0939987, 0.0945513, 0.0946207, 0.0948921, 0.0959792", \
            "0.0934827, 0.0932208, 0.0933854, 0.0936672, 0.0938425, 0.09437, 0.0956636", \
            "0.0973334, 0.0956612, 0.09491, 0.0942381, 0.0938172, 0.0942234, 0.0955728", \
            "0.107773, 0.103936, 0.101712, 0.0992691, 0.0970892, 0.0961471, 0.0967847", \
            "0.132248, 0.125082, 0.120472, 0.115091, 0.109606, 0.105232, 0.102995" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.016345, 0.00532798, 0.00546054, 0.00583154, 0.00605229, 0.00618004, 0.00623477", \
            "0.0129101, 0.00363572, 0.00411349, 0.00470895, 0.00508692, 0.00529951, 0.00541228", \
            "0.0129715, 0.00212136, 0.00269731, 0.00348007, 0.0040545, 0.00440519, 0.00459988", \
            "0.018894, 0.00191016, 0.00193877, 0.00259071, 0.00326578, 0.00375238, 0.00406512", \
            "0.030661, 0.00494311, 0.00322043, 0.00307086, 0.00335477, 0.00377957, 0.00411295", \
            "0.053802, 0.0154602, 0.00935901, 0.0074489, 0.0062418, 0.00576284, 0.00569395", \
            "0.0995042, 0.0454418, 0.0265918, 0.0213122, 0.0168246, 0.0135009, 0.0115193" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0408104;
      rise_capacitance : 0.0408337;
      rise_capacitance_range (0.0408115, 0.0408353);
      fall_capacitance : 0.0407871;
      fall_capacitance_range (0.0407783, 0.0408275);
      max_transition : 1.28;
    }
  }
}
