library (no_arc) {
  cell (INV_X1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
