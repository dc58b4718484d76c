library (repeats) {
  cell (INV_X1) {
    area : 7.2576;
  }
  cell (INV_X1) {
    area : 7.2576;
  }
  cell (BUF_X1) {
    area : 9.0720;
    area : 9.0720;
    pin (Y) {
      direction : output;
    }
    pin (Y) {
      direction : output;
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "Y";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
  }
  cell (NAND2_X1) {
    pin (A) {
      direction : input;
      capacitance : small;
    }
  }
}
