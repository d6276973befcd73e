# A LEF whose macro has no SIZE, written for the kit-findings tests
VERSION 5.7 ;
MACRO PAD_A
  CLASS PAD INOUT ;
END PAD_A
END LIBRARY
