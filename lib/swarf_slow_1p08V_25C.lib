/* swarf char wrote this library from the extracted netlists that signoff signs off on. */
library (swarf_slow_1p08V_25C) {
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
  operating_conditions (swarf_slow_1p08V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.08;
  }
  default_operating_conditions : swarf_slow_1p08V_25C;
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
    cell_leakage_power : 71.7551;
    leakage_power () {
      when : "!A";
      value : 61.2752;
    }
    leakage_power () {
      when : "A";
      value : 71.7551;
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
            "0.0330571, 0.0636784, 0.10096, 0.176459, 0.31892, 0.577206, 1.0911", \
            "0.0424725, 0.0731319, 0.110647, 0.186299, 0.328733, 0.58664, 1.09988", \
            "0.0614224, 0.0925916, 0.130153, 0.205993, 0.348465, 0.605861, 1.11809", \
            "0.0902243, 0.132234, 0.169731, 0.245614, 0.388367, 0.645463, 1.15633", \
            "0.131392, 0.197565, 0.248374, 0.325403, 0.466168, 0.720417, 1.22852", \
            "0.187156, 0.29228, 0.372722, 0.481405, 0.62094, 0.86296, 1.35683", \
            "0.258566, 0.424711, 0.55264, 0.724149, 0.92142, 1.16743, 1.63726" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0234723, 0.067744, 0.122543, 0.230562, 0.443232, 0.871693, 1.73419", \
            "0.0238485, 0.0677351, 0.12254, 0.230514, 0.443219, 0.871741, 1.73409", \
            "0.0304336, 0.0681883, 0.122488, 0.23048, 0.443232, 0.871516, 1.73392", \
            "0.0487036, 0.0784828, 0.125103, 0.230387, 0.443133, 0.871428, 1.73376", \
            "0.0788156, 0.115509, 0.150833, 0.238751, 0.443084, 0.871477, 1.7333", \
            "0.128957, 0.184759, 0.228635, 0.295215, 0.468863, 0.876246, 1.73292", \
            "0.209313, 0.299886, 0.36636, 0.452331, 0.604486, 0.974692, 1.76727" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0291209, 0.0523684, 0.0792832, 0.133086, 0.240572, 0.454423, 0.871309", \
            "0.038879, 0.0623058, 0.0893617, 0.143243, 0.25076, 0.464584, 0.881439", \
            "0.0574895, 0.0824549, 0.109612, 0.163547, 0.271171, 0.484909, 0.901818", \
            "0.0859422, 0.122092, 0.150438, 0.204453, 0.312083, 0.525746, 0.942648", \
            "0.127178, 0.185268, 0.227681, 0.286709, 0.39423, 0.607801, 1.02467", \
            "0.184971, 0.279099, 0.34665, 0.437662, 0.559305, 0.772527, 1.18902", \
            "0.261735, 0.413368, 0.522561, 0.667897, 0.857005, 1.10327, 1.51901" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0182849, 0.0487979, 0.0848526, 0.156843, 0.299512, 0.573089, 1.13284", \
            "0.019091, 0.0490268, 0.0848661, 0.156918, 0.299447, 0.573079, 1.13273", \
            "0.0260109, 0.0499696, 0.0849061, 0.156922, 0.299352, 0.572962, 1.13277", \
            "0.0428388, 0.0623097, 0.0897094, 0.156984, 0.299264, 0.572875, 1.13291", \
            "0.0712671, 0.097456, 0.118813, 0.170591, 0.299693, 0.572873, 1.13282", \
            "0.120408, 0.159581, 0.188979, 0.233434, 0.330556, 0.575112, 1.13294", \
            "0.201615, 0.265176, 0.309672, 0.373146, 0.461898, 0.64062, 1.13817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0753848, 0.0764328, 0.0767414, 0.0766822, 0.075424, 0.073706, 0.0721057", \
            "0.0745906, 0.0757768, 0.0762654, 0.0763744, 0.0752496, 0.0736153, 0.0720606", \
            "0.0738106, 0.0748902, 0.0755035, 0.0758235, 0.0749324, 0.0734453, 0.0719742", \
            "0.0731036, 0.0739232, 0.0745114, 0.074974, 0.074393, 0.0731467, 0.0718244", \
            "0.0727056, 0.0731656, 0.07357, 0.0739611, 0.0736438, 0.0727224, 0.0716468", \
            "0.0729454, 0.072954, 0.0730778, 0.0731874, 0.0729127, 0.0722715, 0.0715464", \
            "0.0744008, 0.0737818, 0.0735146, 0.0732037, 0.0727084, 0.0720955, 0.071628" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00933905, 0.00627534, 0.00645598, 0.0066352, 0.00674991, 0.00680642, 0.00681745", \
            "0.00760246, 0.00534567, 0.00571761, 0.00602398, 0.00621817, 0.0063135, 0.00635491", \
            "0.00565014, 0.0041319, 0.00469612, 0.00518347, 0.00551105, 0.00568183, 0.00577259", \
            "0.00511519, 0.00289591, 0.00353483, 0.00419657, 0.00470873, 0.00501386, 0.00518012", \
            "0.00627166, 0.00199692, 0.00248137, 0.0031814, 0.00386093, 0.00434792, 0.0046482", \
            "0.00877233, 0.00176402, 0.00188019, 0.00236588, 0.00303989, 0.00368065, 0.00415707", \
            "0.0137996, 0.0027129, 0.00223547, 0.00226922, 0.00260954, 0.00317703, 0.00376674" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0392648;
      rise_capacitance : 0.0393006;
      rise_capacitance_range (0.039255, 0.039302);
      fall_capacitance : 0.039229;
      fall_capacitance_range (0.0392086, 0.0392655);
      max_transition : 1.28;
    }
  }
}
