VERSION 5.7 ;
MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE FlankHvSite ;
END INV_X1
END LIBRARY
