/* The base tables in ps */
library (compare_units_ps) {
  time_unit : "1ps";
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
          index_1 ("100, 400");
          index_2 ("0.01, 0.08");
          values ("100, 300", \
                  "200, 400");
        }
        rise_transition (delay_2x2) {
          index_1 ("100, 400");
          index_2 ("0.01, 0.08");
          values ("20, 150", \
                  "60, 200");
        }
        cell_fall (delay_2x2) {
          index_1 ("100, 400");
          index_2 ("0.01, 0.08");
          values ("100, 250", \
                  "180, 350");
        }
        fall_transition (delay_2x2) {
          index_1 ("100, 400");
          index_2 ("0.01, 0.08");
          values ("30, 500", \
                  "70, 600");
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
          index_1 ("100, 400");
          index_2 ("0.01, 0.08");
          values ("150, 350", \
                  "250, 450");
        }
        rise_transition (delay_2x2) {
          index_1 ("100, 400");
          index_2 ("0.01, 0.08");
          values ("25, 160", \
                  "65, 210");
        }
      }
    }
  }
}
