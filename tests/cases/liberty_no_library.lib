cell (INV_X1) {
  area : 7.2576;
}
