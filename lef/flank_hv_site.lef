# FLANK row site, written by scripts/build.tcl from decks/template.tcl
VERSION 5.8 ;
SITE FlankHvSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 6.720 ;
END FlankHvSite
END LIBRARY
