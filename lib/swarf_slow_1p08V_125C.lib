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
    cell_leakage_power : 7332.02;
    leakage_power () {
      when : "!A";
      value : 1327.87;
    }
    leakage_power () {
      when : "A";
      value : 7332.02;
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
            "0.0322592, 0.0628012, 0.0999896, 0.172051, 0.27997, 0.487493, 0.924059", \
            "0.0408571, 0.0714912, 0.10881, 0.180981, 0.288748, 0.496059, 0.932004", \
            "0.0573624, 0.0892285, 0.126657, 0.1989, 0.306712, 0.513747, 0.948704", \
            "0.0801011, 0.124944, 0.1629, 0.235046, 0.342968, 0.549975, 0.983581", \
            "0.109443, 0.178387, 0.232622, 0.306149, 0.409688, 0.614224, 1.04468", \
            "0.145161, 0.249436, 0.333116, 0.437339, 0.545131, 0.737843, 1.1527", \
            "0.186791, 0.339126, 0.465987, 0.618321, 0.779898, 1.01301, 1.40651" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0240283, 0.0686227, 0.123856, 0.230265, 0.431903, 0.851308, 1.71128", \
            "0.0246345, 0.0686009, 0.12377, 0.230166, 0.431733, 0.851123, 1.71053", \
            "0.032972, 0.0698968, 0.12377, 0.230087, 0.431534, 0.850841, 1.70973", \
            "0.0526349, 0.0830314, 0.12867, 0.229992, 0.431584, 0.850534, 1.70899", \
            "0.0828502, 0.124577, 0.160417, 0.242347, 0.435477, 0.851142, 1.70804", \
            "0.129206, 0.195098, 0.244856, 0.310006, 0.486857, 0.88482, 1.71737", \
            "0.202454, 0.305083, 0.382717, 0.474263, 0.669251, 1.05055, 1.84422" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0291611, 0.0537704, 0.0822702, 0.139041, 0.252469, 0.477066, 0.915471", \
            "0.0380813, 0.0628258, 0.0913615, 0.148261, 0.261772, 0.486245, 0.924721", \
            "0.0542604, 0.0811756, 0.109813, 0.166773, 0.280352, 0.504786, 0.943295", \
            "0.0767991, 0.116583, 0.14719, 0.204149, 0.317715, 0.542044, 0.980594", \
            "0.107229, 0.168845, 0.215113, 0.279521, 0.392909, 0.617059, 1.0555", \
            "0.146413, 0.240785, 0.312414, 0.411299, 0.544278, 0.767959, 1.206", \
            "0.194941, 0.335084, 0.444938, 0.598002, 0.802981, 1.07191, 1.5087" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.022934, 0.0533742, 0.0915412, 0.168836, 0.320096, 0.611275, 1.20869", \
            "0.0236293, 0.0532358, 0.0914494, 0.168785, 0.319907, 0.611084, 1.20895", \
            "0.0319534, 0.0550475, 0.0915252, 0.168705, 0.319722, 0.610803, 1.20899", \
            "0.0519153, 0.0698581, 0.0984892, 0.169029, 0.319665, 0.610931, 1.20882", \
            "0.0868378, 0.109511, 0.13276, 0.186989, 0.321333, 0.610945, 1.20911", \
            "0.155921, 0.174798, 0.208305, 0.260197, 0.360293, 0.615431, 1.20924", \
            "0.298594, 0.28166, 0.332159, 0.408391, 0.511868, 0.697968, 1.21876" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0752701, 0.0763909, 0.0767496, 0.0767339, 0.0753994, 0.0733881, 0.0713579", \
            "0.0744767, 0.075705, 0.0762502, 0.076412, 0.0752196, 0.0732973, 0.0713101", \
            "0.0738207, 0.0748401, 0.0754841, 0.075853, 0.0748999, 0.0731331, 0.0712376", \
            "0.0735696, 0.0740944, 0.074616, 0.0750683, 0.0744204, 0.0728942, 0.0711412", \
            "0.074384, 0.0741526, 0.074258, 0.0744354, 0.073954, 0.0727056, 0.0711716", \
            "0.0776566, 0.0763002, 0.0756683, 0.0750643, 0.0742261, 0.073006, 0.0716681", \
            "0.0862851, 0.0831216, 0.0813073, 0.0793031, 0.0772204, 0.0751857, 0.0735148" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0203369, 0.00847868, 0.00672253, 0.00681792, 0.00695149, 0.00701405, 0.00702886", \
            "0.0178067, 0.00709641, 0.00585715, 0.00611747, 0.00634082, 0.00645045, 0.00649665", \
            "0.0152385, 0.00552292, 0.00474993, 0.00520582, 0.00556754, 0.00575606, 0.00585538", \
            "0.0167892, 0.00432233, 0.00368927, 0.00425831, 0.00477565, 0.00508768, 0.00526218", \
            "0.0235351, 0.00512938, 0.00330767, 0.00367076, 0.00420747, 0.00463295, 0.0049001", \
            "0.0359515, 0.00984556, 0.00487936, 0.00439302, 0.00447873, 0.00475924, 0.0050365", \
            "0.0587684, 0.0226865, 0.0110176, 0.00866132, 0.00739371, 0.00674329, 0.00654998" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.039251;
      rise_capacitance : 0.0392866;
      rise_capacitance_range (0.0392319, 0.0392891);
      fall_capacitance : 0.0392155;
      fall_capacitance_range (0.0391826, 0.039243);
      max_transition : 1.28;
    }
  }
}
