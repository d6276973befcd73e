/* Bad: the timing group of INV_X2 has a cell_rise table but no cell_fall table */
library (bad_no_cell_fall) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 3");
    index_2 ("0.001, 0.03, 0.2");
  }
  cell (INV_X1) {
    area : 12.9024;
    pin (A) {
      direction : input;
      capacitance : 0.0098;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.4, 3");
          index_2 ("0.001, 0.03, 0.2");
          values ("0.0591, 0.0788, 0.0984", \
                  "0.0788, 0.1050, 0.1313", \
                  "0.0984, 0.1313, 0.1641");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.4, 3");
          index_2 ("0.001, 0.03, 0.2");
          values ("0.0551, 0.0735, 0.0919", \
                  "0.0735, 0.0980, 0.1225", \
                  "0.0919, 0.1225, 0.1531");
        }
      }
    }
  }
  cell (INV_X2) {
    area : 12.9024;
    pin (A) {
      direction : input;
      capacitance : 0.0098;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.4, 3");
          index_2 ("0.001, 0.03, 0.2");
          values ("0.0394, 0.0525, 0.0656", \
                  "0.0525, 0.0700, 0.0875", \
                  "0.0656, 0.0875, 0.1094");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.4, 3");
          index_2 ("0.001, 0.03, 0.2");
          values ("0.0281, 0.0375, 0.0469", \
                  "0.0375, 0.0500, 0.0625", \
                  "0.0469, 0.0625, 0.0781");
        }
      }
    }
  }
}
