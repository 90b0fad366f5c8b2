# test input written for the ratios tests: the outline of edk_biser only
VERSION 5.8 ;
MACRO edk_biser
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 40 BY 14 ;
END edk_biser
END LIBRARY
