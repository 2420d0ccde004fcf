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
    cell_leakage_power : 79.5618;
    leakage_power () {
      when : "!A";
      value : 61.9212;
    }
    leakage_power () {
      when : "A";
      value : 79.5618;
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
            "0.0363567, 0.0669952, 0.104345, 0.179928, 0.324549, 0.584444, 1.09627", \
            "0.0458128, 0.0765033, 0.113988, 0.189821, 0.334429, 0.593764, 1.10501", \
            "0.0652616, 0.09577, 0.133422, 0.209536, 0.354154, 0.613049, 1.12359", \
            "0.0955144, 0.135312, 0.172811, 0.24903, 0.393918, 0.652784, 1.16271", \
            "0.138937, 0.201811, 0.251535, 0.32856, 0.472056, 0.728664, 1.23676", \
            "0.198393, 0.298203, 0.376891, 0.484725, 0.627017, 0.871765, 1.3671", \
            "0.275243, 0.432748, 0.558057, 0.728496, 0.928681, 1.17566, 1.64755" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0259486, 0.0702164, 0.124996, 0.233338, 0.446838, 0.875224, 1.73742", \
            "0.0260456, 0.0701297, 0.125053, 0.233312, 0.446849, 0.87512, 1.73699", \
            "0.0313963, 0.0701812, 0.124994, 0.233294, 0.446815, 0.875201, 1.73711", \
            "0.0494555, 0.079724, 0.127242, 0.233235, 0.446763, 0.874935, 1.73697", \
            "0.0804201, 0.116149, 0.152075, 0.241162, 0.44665, 0.874981, 1.73691", \
            "0.1318, 0.186123, 0.22993, 0.29695, 0.470303, 0.878564, 1.73612", \
            "0.215072, 0.302803, 0.369155, 0.455206, 0.602308, 0.97205, 1.76781" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0319608, 0.0553716, 0.0822388, 0.135979, 0.243334, 0.454609, 0.859919", \
            "0.0416524, 0.0652464, 0.0922833, 0.146089, 0.253518, 0.464673, 0.869977", \
            "0.060867, 0.0852052, 0.112446, 0.166377, 0.273899, 0.484885, 0.890165", \
            "0.0906977, 0.12517, 0.153202, 0.207181, 0.314744, 0.525592, 0.930919", \
            "0.13445, 0.189707, 0.230871, 0.289346, 0.396825, 0.607488, 1.01272", \
            "0.196072, 0.285415, 0.351306, 0.440895, 0.561772, 0.772099, 1.17699", \
            "0.278238, 0.422536, 0.529149, 0.672478, 0.860117, 1.10288, 1.50722" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0215954, 0.0527085, 0.0894383, 0.162972, 0.30227, 0.565244, 1.09297", \
            "0.0216379, 0.0527149, 0.08972, 0.162998, 0.301964, 0.564888, 1.09283", \
            "0.0279853, 0.0534346, 0.0894856, 0.162974, 0.301726, 0.564626, 1.09237", \
            "0.0447943, 0.0646943, 0.094146, 0.162844, 0.301539, 0.564585, 1.0921", \
            "0.0733521, 0.099658, 0.121919, 0.175703, 0.301729, 0.564214, 1.09244", \
            "0.123571, 0.161696, 0.191821, 0.237355, 0.331823, 0.566475, 1.09245", \
            "0.206589, 0.267824, 0.313315, 0.376147, 0.462465, 0.631099, 1.09824" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0838168, 0.0849002, 0.0851831, 0.0849659, 0.0835961, 0.0820419, 0.0803475", \
            "0.0827273, 0.0840092, 0.0845177, 0.0845376, 0.0833619, 0.0819092, 0.0802749", \
            "0.0815175, 0.0827612, 0.0834519, 0.0837793, 0.0829255, 0.0816702, 0.0801556", \
            "0.0803668, 0.0813496, 0.0820521, 0.0826114, 0.0821898, 0.0812519, 0.0799601", \
            "0.079599, 0.0801873, 0.0806942, 0.0812173, 0.081146, 0.080613, 0.0796805", \
            "0.0795343, 0.079657, 0.0798627, 0.0800947, 0.080072, 0.0798431, 0.0794038", \
            "0.080757, 0.0802714, 0.0800776, 0.079871, 0.0795739, 0.0793006, 0.0792046" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00588267, 0.00646291, 0.00676759, 0.00696673, 0.00708316, 0.00715702, 0.00718129", \
            "0.00434816, 0.00537917, 0.0058924, 0.00624951, 0.00646327, 0.00658802, 0.00664457", \
            "0.00274823, 0.00395195, 0.00467363, 0.00525355, 0.00563183, 0.00584883, 0.00595894", \
            "0.00165101, 0.00246367, 0.00327345, 0.0040675, 0.00466998, 0.00505136, 0.00526147", \
            "0.00149957, 0.00131881, 0.00197875, 0.00282748, 0.00364049, 0.0042463, 0.00462215", \
            "0.00249235, 0.000849677, 0.00117171, 0.00178825, 0.00261489, 0.00341382, 0.0040087", \
            "0.00558024, 0.00154072, 0.00137728, 0.00150962, 0.0019821, 0.00272202, 0.00346916" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0453783;
      rise_capacitance : 0.0454186;
      rise_capacitance_range (0.0453978, 0.0454213);
      fall_capacitance : 0.0453379;
      fall_capacitance_range (0.0453311, 0.0453971);
      max_transition : 1.28;
    }
  }
}
