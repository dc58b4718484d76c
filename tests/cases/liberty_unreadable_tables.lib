library (unreadable_tables) {
  cell (INV_X1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 (0.0186, 2.5074);
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, x");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, 0.04");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186", "2.5074");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
  }
}
