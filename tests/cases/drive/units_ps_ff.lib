/* Drive cases: INV_X1 and NAND2_X1 of good.lib in ps and fF */
library (drive_units) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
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
          index_1 ("100, 400, 1200");
          index_2 ("10, 80, 200");
          values ("120, 420, 900", \
                  "200, 500, 1100", \
                  "500, 800, 1520");
        }
        cell_fall (delay_3x3) {
          index_1 ("100, 400, 1200");
          index_2 ("10, 80, 200");
          values ("70, 320, 680", \
                  "150, 400, 880", \
                  "450, 700, 1300");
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
          index_1 ("100, 400, 1200");
          index_2 ("10, 80, 200");
          values ("170, 520, 1300", \
                  "250, 600, 1500", \
                  "550, 900, 1920");
        }
        cell_fall (delay_3x3) {
          index_1 ("100, 400, 1200");
          index_2 ("10, 80, 200");
          values ("120, 370, 730", \
                  "200, 450, 930", \
                  "500, 750, 1350");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("100, 400, 1200");
          index_2 ("10, 80, 200");
          values ("170, 520, 1120", \
                  "250, 600, 1320", \
                  "550, 900, 1740");
        }
        cell_fall (delay_3x3) {
          index_1 ("100, 400, 1200");
          index_2 ("10, 80, 200");
          values ("120, 420, 900", \
                  "200, 500, 1100", \
                  "500, 800, 1520");
        }
      }
    }
  }
  cell (TAP) {
    area : 6.4512;
  }
}
