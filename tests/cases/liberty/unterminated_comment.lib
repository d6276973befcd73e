/* Bad: a comment that is never closed */
library (bad_comment) {
  cell (TAP) {
    /* area : 6.4512;
  }
}
