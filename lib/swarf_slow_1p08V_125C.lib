/* swarf char wrote this library from the extracted netlists that signoff signs off on. */
library (swarf_slow_1p08V_125C) {
  comment : "Every input edge is a straight ramp, and a table's input transition is its 20% to 80% time. cell_leakage_power is the worst input state.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (swarf_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : swarf_slow_1p08V_125C;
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
    cell_leakage_power : 7337.42;
    leakage_power () {
      when : "!A";
      value : 1498.67;
    }
    leakage_power () {
      when : "A";
      value : 7337.42;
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
            "0.0322508, 0.0626366, 0.0996093, 0.170184, 0.280301, 0.493374, 0.926049", \
            "0.0407902, 0.0713675, 0.108439, 0.179183, 0.289225, 0.50172, 0.933651", \
            "0.0573268, 0.0891205, 0.126289, 0.19729, 0.307458, 0.519314, 0.950527", \
            "0.0801458, 0.124807, 0.162579, 0.233745, 0.344367, 0.555392, 0.985808", \
            "0.109459, 0.178331, 0.232307, 0.30527, 0.411983, 0.620174, 1.04816", \
            "0.145557, 0.249448, 0.332926, 0.437267, 0.548236, 0.743303, 1.15691", \
            "0.187912, 0.339848, 0.466232, 0.621104, 0.785125, 1.01745, 1.41007" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0239867, 0.0683877, 0.123434, 0.228694, 0.431669, 0.854101, 1.71117", \
            "0.0248017, 0.0683109, 0.123402, 0.228637, 0.431618, 0.853889, 1.71104", \
            "0.0330298, 0.0696539, 0.123409, 0.228737, 0.431697, 0.853571, 1.70998", \
            "0.0524679, 0.0829949, 0.128493, 0.228916, 0.432038, 0.853471, 1.70968", \
            "0.0828663, 0.124647, 0.160423, 0.241895, 0.436048, 0.853733, 1.70905", \
            "0.129085, 0.194474, 0.244644, 0.309617, 0.485958, 0.885203, 1.71762", \
            "0.201492, 0.303984, 0.381648, 0.472381, 0.664042, 1.04575, 1.84014" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0289144, 0.0529989, 0.080967, 0.136766, 0.24419, 0.456534, 0.893849", \
            "0.0377491, 0.0620278, 0.0901119, 0.146, 0.253441, 0.465813, 0.903292", \
            "0.0536986, 0.0803668, 0.108513, 0.164501, 0.271903, 0.484337, 0.921909", \
            "0.0761808, 0.115633, 0.145923, 0.201875, 0.309258, 0.521686, 0.959287", \
            "0.106095, 0.167394, 0.213396, 0.277308, 0.384513, 0.59686, 1.03425", \
            "0.144791, 0.238469, 0.309816, 0.408266, 0.53656, 0.748038, 1.18488", \
            "0.192367, 0.331712, 0.440957, 0.593428, 0.793521, 1.05326, 1.48816" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0195868, 0.051519, 0.0889054, 0.160222, 0.300665, 0.595864, 1.21532", \
            "0.0210352, 0.0515569, 0.088872, 0.160034, 0.300547, 0.596009, 1.21544", \
            "0.0296816, 0.0539067, 0.0890816, 0.16005, 0.300449, 0.596051, 1.21552", \
            "0.0479585, 0.0686458, 0.0961029, 0.160494, 0.300473, 0.596056, 1.21566", \
            "0.0776159, 0.107639, 0.131156, 0.178717, 0.302271, 0.596045, 1.21553", \
            "0.12485, 0.171144, 0.206352, 0.253224, 0.34285, 0.600171, 1.21548", \
            "0.201583, 0.272902, 0.329281, 0.401591, 0.495772, 0.684796, 1.22539" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0770291, 0.0780866, 0.0783168, 0.0778817, 0.0760495, 0.0746791, 0.0726499", \
            "0.0760788, 0.0772421, 0.077668, 0.0774338, 0.0757829, 0.0744831, 0.0725012", \
            "0.0752647, 0.0761973, 0.0767273, 0.0767335, 0.0753757, 0.0741909, 0.0722838", \
            "0.0749277, 0.0753556, 0.0757519, 0.0758819, 0.0748885, 0.0738726, 0.072098", \
            "0.0758506, 0.0755338, 0.0755172, 0.0754242, 0.0746665, 0.0737786, 0.0722015", \
            "0.0795426, 0.0781278, 0.0774256, 0.0766546, 0.0756341, 0.0745748, 0.0731784", \
            "0.0893187, 0.0861312, 0.0842964, 0.0822445, 0.0801068, 0.0781165, 0.0763951" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00737506, 0.00628329, 0.00658496, 0.00676063, 0.0068677, 0.0069572, 0.00698303", \
            "0.00585573, 0.00523339, 0.00572046, 0.00603679, 0.00623447, 0.00637032, 0.00642913", \
            "0.00438437, 0.00399248, 0.00462381, 0.00511825, 0.00545758, 0.00567244, 0.00577576", \
            "0.00452065, 0.00306408, 0.00363548, 0.00423462, 0.00473331, 0.00507572, 0.00525137", \
            "0.00689067, 0.00330521, 0.00347819, 0.00389247, 0.00441569, 0.00486449, 0.00513224", \
            "0.0129938, 0.00615388, 0.00556033, 0.00526461, 0.00535152, 0.00565349, 0.00594752", \
            "0.026605, 0.0145979, 0.0127593, 0.0110598, 0.00982734, 0.00921224, 0.00902968" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0408203;
      rise_capacitance : 0.0408552;
      rise_capacitance_range (0.0408353, 0.0408595);
      fall_capacitance : 0.0407854;
      fall_capacitance_range (0.0407738, 0.0408314);
      max_transition : 1.28;
    }
  }
}
