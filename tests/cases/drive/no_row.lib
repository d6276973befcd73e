/* Drive cases: INV_X1 without a row at 0.4 ns */
library (drive_no_row) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    area : 12.9024;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.41, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.42, 0.9", \
                  "0.2, 0.5, 1.1", \
                  "0.5, 0.8, 1.52");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.41, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.07, 0.32, 0.68", \
                  "0.15, 0.4, 0.88", \
                  "0.45, 0.7, 1.3");
        }
      }
    }
  }
}
