/* Syntax corners for scripts/liberty.tcl: deep nesting, comments between tokens, bus names, no semicolon at a line end */
library(syntax_corners){
  /* a comment
     over three lines
  */
  comment : "a /* comment marker */ inside a string";
  date:"2025-01-01" ;
  area_unit : um2
  default_max_transition : 3 ;
  define (flank_note, cell, string);
  cell /* between the type and its name */ (REG4) {
    area : 1.5e1;
    flank_note : "";
    bus (D) {
      bus_type : bus4;
      pin (D[3:0]) {
        direction : input;
      }
    }
    outer () {
      level_1 (a, "b, c") {
        level_2 () {
          level_3 () {
            level_4 () {
              level_5 (deepest) {
                depth : 7;
              }
            }
          }
        }
      }
    }
  }
}
