library (template_index) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (INV_X1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          index_2 ("0.002, 0.2");
          values ("0.01, 0.02", "0.03, 0.04");
        }
        rise_transition (delay_9x9) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
  }
}
