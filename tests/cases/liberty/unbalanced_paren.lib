/* Bad: the argument list of capacitive_load_unit is never closed */
library (bad_paren) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf;
  cell (TAP) {
    area : 6.4512;
  }
}
