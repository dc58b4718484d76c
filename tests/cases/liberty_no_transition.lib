library (no_transition) {
  cell (INV_X1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.5", "0.02, 3.0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
