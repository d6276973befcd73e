/* Bad: a statement with no colon between the attribute and its value */
library (bad_garbled) {
  cell (INV_X1) {
    area 12.9024;
    pin (A) {
      direction : input;
    }
  }
}
