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
            "0.0280742, 0.0415171, 0.0555398, 0.0725925, 0.089567, 0.154754, 0.260128, 0.459055, 0.882277", \
            "0.0368576, 0.0502701, 0.0643309, 0.0814386, 0.0984688, 0.16357, 0.268628, 0.46816, 0.890566", \
            "0.0451478, 0.0591789, 0.0732327, 0.0903399, 0.107393, 0.172439, 0.277369, 0.477113, 0.899611", \
            "0.0518708, 0.0681985, 0.0821974, 0.0993067, 0.116371, 0.181354, 0.286182, 0.486809, 0.90913", \
            "0.0628258, 0.0838814, 0.100362, 0.117431, 0.134446, 0.198998, 0.303214, 0.503792, 0.924657", \
            "0.0716962, 0.096826, 0.116576, 0.135639, 0.152607, 0.216329, 0.319332, 0.519607, 0.941349", \
            "0.0963998, 0.134888, 0.165484, 0.194958, 0.219087, 0.285556, 0.381716, 0.577196, 0.99411", \
            "0.125084, 0.182738, 0.229619, 0.274741, 0.310993, 0.40539, 0.516074, 0.702789, 1.10483", \
            "0.155979, 0.240562, 0.309985, 0.375563, 0.4267, 0.560564, 0.731571, 0.976445, 1.36898" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0203756, 0.0412408, 0.0624534, 0.0873553, 0.111974, 0.208439, 0.397807, 0.776887, 1.54256", \
            "0.022292, 0.0411828, 0.062351, 0.0873009, 0.111974, 0.208347, 0.397612, 0.776593, 1.54207", \
            "0.0263871, 0.043155, 0.0627501, 0.0872675, 0.111957, 0.208269, 0.397395, 0.776381, 1.54195", \
            "0.0318894, 0.0466064, 0.0647568, 0.0878384, 0.111953, 0.208215, 0.397253, 0.776335, 1.54153", \
            "0.0412824, 0.0561152, 0.0716236, 0.0923688, 0.114317, 0.208131, 0.397101, 0.776336, 1.54101", \
            "0.0499351, 0.0671872, 0.0809628, 0.0996013, 0.119741, 0.208568, 0.396963, 0.776255, 1.54115", \
            "0.0786403, 0.104896, 0.12375, 0.141454, 0.156353, 0.229432, 0.407337, 0.777866, 1.54096", \
            "0.124002, 0.164982, 0.193936, 0.219983, 0.240544, 0.315179, 0.482084, 0.830078, 1.55468", \
            "0.197428, 0.25993, 0.30379, 0.34292, 0.373669, 0.497622, 0.703596, 1.03043, 1.69495" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0290837, 0.0416806, 0.0538898, 0.068284, 0.082604, 0.13968, 0.253417, 0.480685, 0.934443", \
            "0.0379871, 0.0505938, 0.0628673, 0.077347, 0.0917238, 0.148907, 0.262808, 0.490129, 0.942768", \
            "0.0468028, 0.0597149, 0.0720041, 0.086483, 0.100892, 0.158148, 0.272145, 0.499661, 0.951966", \
            "0.0541758, 0.0689573, 0.0812189, 0.0957096, 0.110109, 0.167411, 0.281473, 0.509104, 0.961626", \
            "0.0665457, 0.0856698, 0.0998766, 0.114315, 0.12871, 0.186026, 0.300146, 0.527927, 0.980717", \
            "0.0768307, 0.0997911, 0.116784, 0.133084, 0.147449, 0.204711, 0.318854, 0.546709, 0.999677", \
            "0.107484, 0.142983, 0.16922, 0.194392, 0.215551, 0.280045, 0.393965, 0.621872, 1.0751", \
            "0.147647, 0.20128, 0.24165, 0.280567, 0.313307, 0.4122, 0.545335, 0.772651, 1.22578", \
            "0.19942, 0.277849, 0.33826, 0.397331, 0.447485, 0.600109, 0.8049, 1.07606, 1.52813" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0393261, 0.0460243, 0.0577864, 0.0743112, 0.0919102, 0.16678, 0.320294, 0.625504, 1.23093", \
            "0.0327264, 0.0415209, 0.0552482, 0.0729668, 0.0911282, 0.166701, 0.320278, 0.625316, 1.23092", \
            "0.0323686, 0.0415399, 0.0546381, 0.0724654, 0.0908072, 0.166673, 0.32026, 0.625219, 1.23078", \
            "0.0361175, 0.04372, 0.0558796, 0.0725946, 0.090679, 0.166641, 0.320263, 0.625137, 1.23086", \
            "0.0478182, 0.0517754, 0.0617352, 0.0761508, 0.0925084, 0.166612, 0.32026, 0.625079, 1.23085", \
            "0.058698, 0.0622803, 0.0699315, 0.0825643, 0.0972732, 0.166888, 0.320263, 0.62504, 1.23084", \
            "0.103586, 0.100045, 0.110068, 0.121304, 0.131577, 0.184276, 0.321573, 0.624978, 1.23084", \
            "0.199049, 0.169462, 0.177755, 0.193359, 0.207908, 0.257413, 0.360184, 0.628834, 1.23074", \
            "0.399845, 0.333503, 0.302574, 0.314017, 0.333616, 0.405731, 0.510207, 0.710208, 1.2397" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0754525, 0.0763008, 0.0767304, 0.0770484, 0.0772745, 0.0778597, 0.0784104, 0.078145, 0.0773196", \
            "0.0746168, 0.0754737, 0.0760049, 0.0764274, 0.0767321, 0.0774797, 0.0781169, 0.0781214, 0.0775404", \
            "0.0743852, 0.0751287, 0.0756604, 0.0761185, 0.0764621, 0.0773159, 0.0780435, 0.0778088, 0.0777045", \
            "0.0741993, 0.0748315, 0.0753309, 0.0757908, 0.0761504, 0.0770722, 0.0778751, 0.0777628, 0.0772484", \
            "0.0741473, 0.0745783, 0.0749805, 0.0753955, 0.0757462, 0.0767193, 0.0775752, 0.0776358, 0.0772006", \
            "0.0742427, 0.0745086, 0.074812, 0.0751598, 0.0754759, 0.07643, 0.0773665, 0.0775634, 0.0771721", \
            "0.0753839, 0.0751457, 0.0751203, 0.0751947, 0.0753182, 0.0759195, 0.0767808, 0.0770879, 0.0770401", \
            "0.0791127, 0.0781214, 0.0775837, 0.0772016, 0.0769702, 0.0766748, 0.0768569, 0.0769616, 0.0768996", \
            "0.0885509, 0.0863506, 0.0849874, 0.0838681, 0.083056, 0.0811975, 0.0797517, 0.0787129, 0.0780406" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.06, 0.08, 0.12, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0589838, 0.0467988, 0.0352996, 0.0234039, 0.0142082, 0.00314246, 0.00295256, 0.00319409, 0.0035137", \
            "0.0503459, 0.0387605, 0.0281689, 0.017526, 0.00977365, 0.00178966, 0.00188814, 0.00200544, 0.00219459", \
            "0.0459002, 0.0345367, 0.0243612, 0.0143838, 0.0074179, 0.000892101, 0.00112446, 0.00137606, 0.00141268", \
            "0.0435738, 0.0321154, 0.0221399, 0.0125476, 0.0060457, 0.000339502, 0.000656167, 0.00103099, 0.00105276", \
            "0.042239, 0.0295507, 0.0196796, 0.0104579, 0.00444907, -0.000420351, 5.34465e-05, 0.000409088, 0.000581208", \
            "0.0430326, 0.0289603, 0.0185578, 0.00940444, 0.00360536, -0.00089386, -0.000362406, 6.43498e-05, 0.000354364", \
            "0.0520278, 0.0341269, 0.0208073, 0.00962771, 0.00305193, -0.00163556, -0.00111001, -0.000586614, -0.000269188", \
            "0.0731221, 0.0504373, 0.0331355, 0.0179692, 0.0080459, -0.000866099, -0.000976091, -0.000659004, -0.000357698", \
            "0.112631, 0.083952, 0.0610339, 0.039546, 0.0238065, 0.00402222, 0.0019172, 0.00112883, 0.000857034" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0477802;
      rise_capacitance : 0.047814;
      rise_capacitance_range (0.0472925, 0.0478668);
      fall_capacitance : 0.0477464;
      fall_capacitance_range (0.0470332, 0.0478764);
      max_transition : 1.28;
    }
  }
}
