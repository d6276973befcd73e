/* Bad: the function of pin Y has no closing quote */
library (bad_string) {
  cell (INV_X1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A;
    }
  }
}
