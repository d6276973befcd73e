/* BUF_X2 alone */
library (compare_no_cell) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (BUF_X2) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.150, 0.350", \
                  "0.250, 0.450");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.025, 0.160", \
                  "0.065, 0.210");
        }
      }
    }
  }
}
