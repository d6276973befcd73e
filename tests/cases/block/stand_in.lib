/* Block case: stand-in Liberty groups of NAND2_X1, AOI21_X1, TIEHI and TIELO
   Each group is put into a built Liberty file that lacks its cell. */
  cell (NAND2_X1) {
    area : 19.3536;
    pin (A) {
      direction : input;
      capacitance : 0.007;
    }
    pin (B) {
      direction : input;
      capacitance : 0.007;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
  cell (AOI21_X1) {
    area : 25.8048;
    pin (A1) {
      direction : input;
      capacitance : 0.007;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.007;
    }
    pin (B) {
      direction : input;
      capacitance : 0.007;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 & A2) | B)";
    }
  }
  cell (TIEHI) {
    area : 12.9024;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (TIELO) {
    area : 12.9024;
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
