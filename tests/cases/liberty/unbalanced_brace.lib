/* Bad: the cell INV_X1 misses its closing brace */
library (bad_brace) {
  delay_model : table_lookup;
  cell (INV_X1) {
    area : 12.9024;
    pin (A) {
      direction : input;
    }
}
