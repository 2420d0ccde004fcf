library (kit_nanowatt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.16");
    index_2 ("0.01, 0.5");
  }
  power_lut_template (energy_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.16");
    index_2 ("0.01, 0.5");
  }
  cell (kit_inv_1) {
    area : 5.4432;
    cell_leakage_power : 3.25;
    leakage_power () {
      when : "!A";
      value : 2.5;
    }
    leakage_power () {
      when : "A";
      value : 4;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0036;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.16");
          index_2 ("0.01, 0.5");
          values ("0.031, 0.212", "0.047, 0.236");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.02, 0.16");
          index_2 ("0.01, 0.5");
          values ("0.018, 0.305", "0.052, 0.318");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.16");
          index_2 ("0.01, 0.5");
          values ("0.027, 0.181", "0.044, 0.203");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.02, 0.16");
          index_2 ("0.01, 0.5");
          values ("0.015, 0.262", "0.049, 0.277");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          index_1 ("0.02, 0.16");
          index_2 ("0.01, 0.5");
          values ("0.0121, 0.0134", "0.0158, 0.0169");
        }
        fall_power (energy_template_2x2) {
          index_1 ("0.02, 0.16");
          index_2 ("0.01, 0.5");
          values ("0.0087, 0.0093", "0.0112, 0.0125");
        }
      }
    }
  }
}
