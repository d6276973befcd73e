/* INV_X1 with a bend row at 0.25 ns in cell_rise, its 0.4 ns written 0.4000000001,
   and a column at 0.03 pF in place of 0.08 pF in rise_transition */
library (compare_bend) {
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
        cell_rise (delay_3x2) {
          index_1 ("0.1, 0.25, 0.4000000001");
          index_2 ("0.01, 0.08");
          values ("0.100, 0.300", \
                  "9.000, 9.000", \
                  "0.200, 0.400");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.03");
          values ("0.020, 9.000", \
                  "0.060, 9.000");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.08");
          values ("0.100, 0.250", \
                  "0.180, 0.350");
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
