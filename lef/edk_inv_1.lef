VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edk_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN edk_inv_1 0 0 ;
  SIZE 1.44 BY 7.14 ;
  SYMMETRY X Y ;
  SITE edk_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.35 0.8 3.05 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.61 1.215 6.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 1.44 7.36 ;
        RECT 0.225 4.58 0.385 6.92 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.225 0.22 0.385 1.55 ;
    END
  END VSS
END edk_inv_1

END LIBRARY
