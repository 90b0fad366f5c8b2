VERSION 5.8 ;
MACRO edk_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 7.14 ;
END edk_inv_1
END LIBRARY
