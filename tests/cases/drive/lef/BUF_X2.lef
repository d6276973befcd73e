VERSION 5.7 ;
MACRO BUF_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 6.720 ;
  SYMMETRY X Y ;
  SITE FlankHvSite ;
END BUF_X2
END LIBRARY
