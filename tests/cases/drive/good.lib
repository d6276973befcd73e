/* Drive cases: NAND2_X1 has its steeper rise on A and steeper fall on B,
   BUF_X2 has two timing groups from A, the first with the steeper rise */
library (drive_good) {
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
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.42, 0.9", \
                  "0.2, 0.5, 1.1", \
                  "0.5, 0.8, 1.52");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.07, 0.32, 0.68", \
                  "0.15, 0.4, 0.88", \
                  "0.45, 0.7, 1.3");
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 19.3536;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.17, 0.52, 1.3", \
                  "0.25, 0.6, 1.5", \
                  "0.55, 0.9, 1.92");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.37, 0.73", \
                  "0.2, 0.45, 0.93", \
                  "0.5, 0.75, 1.35");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.17, 0.52, 1.12", \
                  "0.25, 0.6, 1.32", \
                  "0.55, 0.9, 1.74");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.42, 0.9", \
                  "0.2, 0.5, 1.1", \
                  "0.5, 0.8, 1.52");
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 25.8048;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.32, 0.56", \
                  "0.2, 0.4, 0.76", \
                  "0.5, 0.7, 1.18");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.32, 0.44", \
                  "0.2, 0.4, 0.64", \
                  "0.5, 0.7, 1.06");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.32, 0.5", \
                  "0.2, 0.4, 0.7", \
                  "0.5, 0.7, 1.12");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.4, 1.2");
          index_2 ("0.01, 0.08, 0.2");
          values ("0.12, 0.32, 0.5", \
                  "0.2, 0.4, 0.7", \
                  "0.5, 0.7, 1.12");
        }
      }
    }
  }
  cell (TAP) {
    area : 6.4512;
  }
}
