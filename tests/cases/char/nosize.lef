VERSION 5.8 ;
MACRO edk_inv_1
  CLASS CORE ;
END edk_inv_1
END LIBRARY
