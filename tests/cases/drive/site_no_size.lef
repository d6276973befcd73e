VERSION 5.8 ;
SITE FlankHvSite
  CLASS CORE ;
  SYMMETRY X Y ;
END FlankHvSite
END LIBRARY
