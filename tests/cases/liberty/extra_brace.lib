/* Bad: one closing brace too many */
library (bad_extra_brace) {
  cell (TAP) {
    area : 6.4512;
  }
  }
}
