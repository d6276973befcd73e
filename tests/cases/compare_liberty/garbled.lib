/* The base tables with a values group of INV_X1 that is never closed */
library (compare_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.100, 0.300", \
                  "0.200, 0.400");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.020, 0.150", \
                  "0.060, 0.200");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.100, 0.250", \
                  "0.180, 0.350"
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.030, 0.500", \
                  "0.070, 0.600");
        }
      }
    }
  }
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
