library (short_table) {
  cell (INV_X1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03");
        }
      }
    }
  }
}
