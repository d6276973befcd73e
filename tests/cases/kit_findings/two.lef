# Two macros for the kit-findings tests, written for them
VERSION 5.7 ;
MACRO PAD_A
  CLASS PAD INOUT ;
  ORIGIN 0.000 0.000 ;
  SIZE 80.000 BY 180.000 ;
END PAD_A
MACRO FILLER_B
  CLASS PAD SPACER ;
  SIZE 20.000 BY 180.000 ;
END FILLER_B
END LIBRARY
