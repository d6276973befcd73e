VERSION 5.7 ;
MACRO TAP
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 6.720 ;
  SYMMETRY X Y ;
  SITE FlankHvSite ;
END TAP
END LIBRARY
