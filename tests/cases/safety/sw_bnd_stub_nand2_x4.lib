library (sw_bnd_stub_nand2_x4) {
  cell (sw_bnd_stub_nand2_x4) {
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}
