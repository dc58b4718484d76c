library (first) {
  time_unit : "1ns";
}
library (second) {
  time_unit : "1ns";
}
