library (no_semicolon) {
  cell (INV_X1) {
    area : 7.2576
    pin (A) {
      direction : input;
    }
  }
}
