library (kit_garbled) {
  leakage_power_unit : "1pW";
  cell (sg13g2_inv_8) {
    cell_leakage_power : 503.8;
    leakage_power () {
      value : 659.3e;
      when : "A&!Y";
    }
    leakage_power () {
      value : 348.3;
      when : "!A&Y";
    }
  }
}
