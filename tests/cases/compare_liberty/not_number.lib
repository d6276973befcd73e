/* INV_X1 with a letter O for a zero in cell_fall */
library (compare_not_number) {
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
                  "0.180, 0.35O");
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
}
