VERSION 5.7 ;
MACRO NAND2_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 6.720 ;
  SITE FlankHvSite ;
END NAND2_X1
END LIBRARY
