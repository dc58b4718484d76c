library (stray_quote) {
  cell (INV_X1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : A";
        timing_sense : negative_unate;
      }
    }
  }
}
