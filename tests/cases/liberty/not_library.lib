/* Bad: the top group is a cell, not a library */
cell (INV_X1) {
  area : 12.9024;
}
