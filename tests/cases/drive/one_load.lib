/* Drive cases: INV_X1 with one load */
library (drive_one_load) {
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
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.2");
          values ("0.82", \
                  "0.88", \
                  "1.18");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.2");
          values ("0.82", \
                  "0.88", \
                  "1.18");
        }
      }
    }
  }
}
