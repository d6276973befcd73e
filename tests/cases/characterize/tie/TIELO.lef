VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO TIELO
  CLASS CORE ;
  FOREIGN TIELO ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE FlankHvSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.330 3.215 1.550 4.345 ;
    END
  END Y
END TIELO
END LIBRARY
