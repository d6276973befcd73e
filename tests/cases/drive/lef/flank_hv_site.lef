VERSION 5.8 ;
SITE FlankHvSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 6.720 ;
END FlankHvSite
END LIBRARY
