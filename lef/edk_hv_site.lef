VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE edk_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.14 ;
END edk_hv_site

END LIBRARY
