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
    index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
  }
  power_lut_template (sw_bnd_inv_x8_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
  }
  cell (sw_bnd_inv_x8) {
    area : 257.645;
    cell_leakage_power : 10582;
    leakage_power () {
      when : "!A";
      value : 1320.72;
    }
    leakage_power () {
      when : "A";
      value : 10582;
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
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0281065, 0.0416633, 0.0556816, 0.0727173, 0.0896966, 0.154904, 0.260605, 0.460872, 0.884657", \
            "0.0368732, 0.0503109, 0.0643608, 0.0814664, 0.0985018, 0.16366, 0.268931, 0.469465, 0.892747", \
            "0.0451605, 0.0591846, 0.0732181, 0.0903319, 0.107401, 0.172489, 0.277547, 0.478194, 0.901057", \
            "0.0518896, 0.0681729, 0.082188, 0.0992923, 0.116355, 0.181385, 0.286242, 0.486923, 0.909443", \
            "0.0628376, 0.0838412, 0.100331, 0.117377, 0.134405, 0.199027, 0.303245, 0.503905, 0.925591", \
            "0.0716394, 0.0967893, 0.116531, 0.135596, 0.152556, 0.216338, 0.319366, 0.519569, 0.9405", \
            "0.0963085, 0.134829, 0.165439, 0.19492, 0.21905, 0.285553, 0.381753, 0.577332, 0.993905", \
            "0.124879, 0.182681, 0.229595, 0.274691, 0.310925, 0.405407, 0.515965, 0.70279, 1.10461", \
            "0.155699, 0.240493, 0.309965, 0.375499, 0.426595, 0.56046, 0.731384, 0.976269, 1.36861" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0205105, 0.0412178, 0.0624723, 0.0874849, 0.11208, 0.208546, 0.397921, 0.776924, 1.54249", \
            "0.0221001, 0.0411163, 0.0624203, 0.087354, 0.111987, 0.208457, 0.397718, 0.776891, 1.54225", \
            "0.0264375, 0.0433888, 0.0626854, 0.0872829, 0.112093, 0.208367, 0.397555, 0.776796, 1.54185", \
            "0.0318128, 0.0466169, 0.0646911, 0.0878241, 0.112019, 0.208311, 0.397432, 0.776633, 1.54152", \
            "0.0415598, 0.056298, 0.0716794, 0.0923167, 0.114492, 0.208268, 0.397294, 0.77642, 1.54182", \
            "0.0500297, 0.0674141, 0.081203, 0.0997061, 0.119842, 0.208678, 0.397197, 0.776463, 1.54146", \
            "0.0789447, 0.104841, 0.1241, 0.141639, 0.156355, 0.229645, 0.407523, 0.778218, 1.5413", \
            "0.124423, 0.165339, 0.194405, 0.220416, 0.241064, 0.315378, 0.482496, 0.830437, 1.55507", \
            "0.197579, 0.260509, 0.304151, 0.343562, 0.374075, 0.498276, 0.704382, 1.03094, 1.6952" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0291954, 0.0418203, 0.0540948, 0.068459, 0.0827271, 0.139822, 0.253761, 0.481603, 0.935484", \
            "0.0380221, 0.0506689, 0.0630033, 0.077429, 0.09177, 0.148942, 0.262967, 0.490867, 0.944641", \
            "0.0468366, 0.0597224, 0.0720981, 0.0864896, 0.100915, 0.158129, 0.272217, 0.500139, 0.953809", \
            "0.0541826, 0.0689658, 0.0812916, 0.0957565, 0.110125, 0.167391, 0.281499, 0.509438, 0.963075", \
            "0.0665604, 0.0857188, 0.0998912, 0.114304, 0.128721, 0.185991, 0.300129, 0.528076, 0.981624", \
            "0.0768176, 0.0998175, 0.116694, 0.133065, 0.14742, 0.204662, 0.318813, 0.546831, 1.00029", \
            "0.107308, 0.1428, 0.169033, 0.194272, 0.2154, 0.280006, 0.393914, 0.62181, 1.0753", \
            "0.1476, 0.201061, 0.241493, 0.280494, 0.313136, 0.412023, 0.54526, 0.772579, 1.2258", \
            "0.199185, 0.277559, 0.337972, 0.397044, 0.447384, 0.599985, 0.804852, 1.07594, 1.52796" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0393804, 0.0460733, 0.0576877, 0.0742676, 0.0919848, 0.166905, 0.320389, 0.625666, 1.23117", \
            "0.0327265, 0.041365, 0.0553058, 0.0729836, 0.0914454, 0.166814, 0.320402, 0.625529, 1.23134", \
            "0.0326751, 0.0412392, 0.0546113, 0.0726849, 0.0910289, 0.166788, 0.320406, 0.62541, 1.23103", \
            "0.0359069, 0.0435507, 0.0557857, 0.0726054, 0.0908112, 0.166768, 0.320333, 0.625224, 1.23131", \
            "0.0479565, 0.0515729, 0.061574, 0.0764374, 0.092803, 0.166662, 0.320399, 0.625353, 1.23126", \
            "0.058812, 0.0623263, 0.0701082, 0.0828141, 0.0976799, 0.167082, 0.320397, 0.625122, 1.23126", \
            "0.103724, 0.100291, 0.110228, 0.122059, 0.131968, 0.184725, 0.321958, 0.625163, 1.23138", \
            "0.198927, 0.169593, 0.178619, 0.194011, 0.208459, 0.257923, 0.360868, 0.629597, 1.2314", \
            "0.400438, 0.333558, 0.302867, 0.314951, 0.335198, 0.406639, 0.510573, 0.710926, 1.24151" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0753657, 0.0762242, 0.0766649, 0.0769854, 0.0772122, 0.0777936, 0.0783615, 0.0781605, 0.0776444", \
            "0.0746761, 0.0755362, 0.0760722, 0.0764946, 0.0768072, 0.077551, 0.0781842, 0.0780415, 0.0775605", \
            "0.0743611, 0.0751133, 0.0756454, 0.0761154, 0.0764549, 0.07731, 0.0780261, 0.0779323, 0.0774919", \
            "0.0742079, 0.0748416, 0.0753458, 0.075808, 0.0761671, 0.0770899, 0.0778754, 0.0778302, 0.0774254", \
            "0.0741413, 0.0745692, 0.0749759, 0.0753911, 0.0757412, 0.0767165, 0.0775947, 0.0776517, 0.077311", \
            "0.0742417, 0.0745057, 0.0748096, 0.0751573, 0.0754731, 0.0764281, 0.0773598, 0.0774962, 0.0772138", \
            "0.0753956, 0.075153, 0.075126, 0.075198, 0.0753209, 0.0759183, 0.0767831, 0.0770806, 0.0769566", \
            "0.0791201, 0.0781313, 0.0775926, 0.0772105, 0.0769774, 0.0766795, 0.0768601, 0.0769613, 0.076882", \
            "0.0885627, 0.0863616, 0.0849981, 0.0838794, 0.0830673, 0.0812077, 0.0797594, 0.0787165, 0.0780267" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0590012, 0.046694, 0.0352034, 0.0233409, 0.0141377, 0.00309931, 0.00291168, 0.00305923, 0.00308244", \
            "0.050311, 0.038689, 0.0280787, 0.0174574, 0.00967807, 0.00170666, 0.00178798, 0.00198774, 0.00204528", \
            "0.0459682, 0.0345445, 0.0243501, 0.0143921, 0.00739598, 0.000881068, 0.00111314, 0.00135622, 0.00144264", \
            "0.0436607, 0.032136, 0.0221172, 0.0125415, 0.00601066, 0.000320188, 0.000651165, 0.000936299, 0.0010492", \
            "0.0423402, 0.0296113, 0.0197139, 0.0104776, 0.00443719, -0.000423044, 3.77296e-05, 0.000399319, 0.000560995", \
            "0.0431183, 0.0289859, 0.0185363, 0.00944885, 0.0035942, -0.000897574, -0.000363377, 5.64455e-05, 0.000263264", \
            "0.0519093, 0.0341768, 0.020856, 0.00959386, 0.00301084, -0.00163277, -0.00110856, -0.000584708, -0.000274255", \
            "0.0729968, 0.050396, 0.0331358, 0.0179665, 0.00800935, -0.000860071, -0.000968737, -0.000649862, -0.000343842", \
            "0.112389, 0.0837836, 0.0609475, 0.039514, 0.0237569, 0.0040199, 0.00192979, 0.00114483, 0.000879531" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0477789;
      rise_capacitance : 0.0478271;
      rise_capacitance_range (0.0476296, 0.0478721);
      fall_capacitance : 0.0477308;
      fall_capacitance_range (0.0474931, 0.0477848);
      max_transition : 1.28;
    }
  }
}
