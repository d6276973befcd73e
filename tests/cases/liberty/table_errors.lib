/* Tables that scripts/liberty.tcl must refuse, one fault each, and one good 3 by 2 table */
library (table_errors) {
  cell (TABLES) {
    good_table (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      index_2 ("0.01, 0.1");
      values ("1, 2", \
              "3, 4", \
              "5, 6");
    }
    no_index_2 (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      values ("1, 2", "3, 4", "5, 6");
    }
    not_number (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      index_2 ("0.01, 0.1");
      values ("1, 2", "3, fast", "5, 6");
    }
    short_row (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      index_2 ("0.01, 0.1");
      values ("1, 2", "3", "5, 6");
    }
    long_row (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      index_2 ("0.01, 0.1");
      values ("1, 2", "3, 4", "5, 6, 7");
    }
    few_rows (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      index_2 ("0.01, 0.1");
      values ("1, 2", "3, 4");
    }
    no_values (delay_3x2) {
      index_1 ("0.1, 0.5, 2");
      index_2 ("0.01, 0.1");
    }
  }
}
