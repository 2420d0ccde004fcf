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
    cell_leakage_power : 7344.06;
    leakage_power () {
      when : "!A";
      value : 1331.53;
    }
    leakage_power () {
      when : "A";
      value : 7344.06;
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
            "0.0355138, 0.0661257, 0.103316, 0.174988, 0.288263, 0.498078, 0.92971", \
            "0.0440973, 0.0747097, 0.112097, 0.183982, 0.297016, 0.506409, 0.937455", \
            "0.0613323, 0.0923869, 0.12981, 0.201946, 0.314897, 0.523948, 0.954313", \
            "0.0854976, 0.128189, 0.165817, 0.238085, 0.351189, 0.55993, 0.990169", \
            "0.116933, 0.182549, 0.23562, 0.309242, 0.418538, 0.625399, 1.05352", \
            "0.155201, 0.254585, 0.336522, 0.441488, 0.553578, 0.748565, 1.16277", \
            "0.19976, 0.345222, 0.469454, 0.62536, 0.790428, 1.02137, 1.41394" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0265334, 0.0710251, 0.126357, 0.232566, 0.437352, 0.857847, 1.71456", \
            "0.0266404, 0.0710032, 0.126342, 0.232496, 0.437208, 0.85741, 1.71397", \
            "0.0341456, 0.0715702, 0.126338, 0.232422, 0.43708, 0.85723, 1.71371", \
            "0.0538509, 0.084471, 0.130672, 0.2325, 0.437093, 0.857039, 1.71332", \
            "0.0852078, 0.126078, 0.162096, 0.244717, 0.439992, 0.857125, 1.71264", \
            "0.134387, 0.197748, 0.247451, 0.31241, 0.487729, 0.886588, 1.72011", \
            "0.21057, 0.311497, 0.387973, 0.478787, 0.663335, 1.0439, 1.83818" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0322013, 0.0569473, 0.0854332, 0.142193, 0.255518, 0.477366, 0.904767", \
            "0.0409756, 0.0659173, 0.0945255, 0.15138, 0.264792, 0.486446, 0.913831", \
            "0.0579396, 0.0841047, 0.112802, 0.16981, 0.283349, 0.504789, 0.932178", \
            "0.0821009, 0.119889, 0.150089, 0.207072, 0.320637, 0.541863, 0.969212", \
            "0.1146, 0.173442, 0.218634, 0.282345, 0.395741, 0.616766, 1.04403", \
            "0.15672, 0.246991, 0.317247, 0.414805, 0.546976, 0.767655, 1.19464", \
            "0.209344, 0.344174, 0.451728, 0.603057, 0.806478, 1.0719, 1.49762" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0259442, 0.0582653, 0.0979615, 0.177167, 0.323425, 0.604121, 1.16816", \
            "0.0259408, 0.0578106, 0.0979627, 0.177014, 0.323103, 0.603618, 1.16776", \
            "0.0332458, 0.0592388, 0.0978154, 0.176969, 0.32275, 0.603538, 1.16747", \
            "0.0533008, 0.073819, 0.104289, 0.17706, 0.322483, 0.603107, 1.16739", \
            "0.0867426, 0.11246, 0.137579, 0.194029, 0.323936, 0.603014, 1.1678", \
            "0.147912, 0.177779, 0.213217, 0.265997, 0.362446, 0.607325, 1.16782", \
            "0.278501, 0.28454, 0.337021, 0.414025, 0.513286, 0.689483, 1.17788" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0837759, 0.0849166, 0.0852212, 0.0850177, 0.0835683, 0.081897, 0.0797119", \
            "0.0826756, 0.0839792, 0.0845185, 0.0845643, 0.083325, 0.0817645, 0.0796321", \
            "0.0815763, 0.0827364, 0.0834423, 0.0837875, 0.0828874, 0.0815249, 0.0795233", \
            "0.0808444, 0.0815373, 0.0821549, 0.0826736, 0.0821968, 0.0811418, 0.0793686", \
            "0.0812773, 0.0812058, 0.0813913, 0.0816596, 0.0814206, 0.0806926, 0.0792577", \
            "0.0842642, 0.0831025, 0.0825396, 0.0819962, 0.0813588, 0.0806122, 0.0795151", \
            "0.0928026, 0.0899089, 0.0881618, 0.0861814, 0.0841647, 0.0823857, 0.0809792" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0101334, 0.00692696, 0.00692079, 0.00712514, 0.00726, 0.00734398, 0.00737305", \
            "0.00799288, 0.0056285, 0.00591341, 0.00629865, 0.00654551, 0.00668927, 0.00675613", \
            "0.00580767, 0.00406052, 0.00459112, 0.00520659, 0.00562363, 0.00586994, 0.00600114", \
            "0.00660869, 0.00275495, 0.00327535, 0.00403266, 0.00465383, 0.00505556, 0.00528437", \
            "0.0113855, 0.00277525, 0.00263005, 0.00319808, 0.0038797, 0.00443818, 0.0047948", \
            "0.0212195, 0.00572468, 0.00391808, 0.00368217, 0.00392447, 0.00437968, 0.00479159", \
            "0.0414517, 0.0153013, 0.00964517, 0.00775795, 0.00661713, 0.00614369, 0.0061219" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0453174;
      rise_capacitance : 0.0453575;
      rise_capacitance_range (0.0453366, 0.0453597);
      fall_capacitance : 0.0452772;
      fall_capacitance_range (0.0452726, 0.0453312);
      max_transition : 1.28;
    }
  }
}
