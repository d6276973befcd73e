/* Bad: row 2 of the cell_rise values of INV_X2 is one number short */
library (bad_short_row) {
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
          values ("0.0500, 0.0900, 0.2000", \
                  "0.0700, 0.1100", \
                  "0.1000, 0.1500, 0.3000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.4, 3");
          index_2 ("0.001, 0.03, 0.2");
          values ("0.0338, 0.0450, 0.0562", \
                  "0.0450, 0.0600, 0.0750", \
                  "0.0562, 0.0750, 0.0938");
        }
      }
    }
  }
}
