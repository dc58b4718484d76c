library (unclosed) {
  time_unit : "1ns";
  cell (INV_X1) {
    area : 7.2576;
}
