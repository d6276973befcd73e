# Block case: stand-in macros of NAND2_X1, AOI21_X1, TIEHI and TIELO
#   Each macro is cut out into its own LEF wherever the build folder lacks one.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO NAND2_X1
  CLASS CORE ;
  FOREIGN NAND2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 6.720 ;
  SYMMETRY X Y ;
  SITE FlankHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.370 2.375 0.590 3.505 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.330 2.375 1.550 3.505 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 1.700 2.510 4.180 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 2.880 6.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
END NAND2_X1
MACRO AOI21_X1
  CLASS CORE ;
  FOREIGN AOI21_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 6.720 ;
  SYMMETRY X Y ;
  SITE FlankHvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.370 2.375 0.590 3.505 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.330 2.375 1.550 3.505 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 2.375 2.510 3.505 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.250 1.700 3.470 4.180 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 3.840 6.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END AOI21_X1
MACRO TIEHI
  CLASS CORE ;
  FOREIGN TIEHI ;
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
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 1.920 6.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END TIEHI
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
        RECT 1.330 2.375 1.550 3.505 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 1.920 6.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END TIELO
END LIBRARY
