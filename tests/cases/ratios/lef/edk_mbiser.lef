# test input written for the ratios tests: the outline of edk_mbiser only
VERSION 5.8 ;
MACRO edk_mbiser
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 45 BY 14 ;
END edk_mbiser
END LIBRARY
