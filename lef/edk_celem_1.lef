VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edk_celem_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN edk_celem_1 0 0 ;
  SIZE 4.8 BY 7.14 ;
  SYMMETRY X Y ;
  SITE edk_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 2.35 0.76 3.05 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 2.35 1.46 3.05 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 0.61 1.875 2.32 ;
        RECT 1.715 2.32 4.04 2.48 ;
        RECT 1.715 2.48 1.875 6.54 ;
        RECT 4.04 2.27 4.2 2.53 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 4.8 7.36 ;
        RECT 0.185 4.58 0.345 6.92 ;
        RECT 3.625 6.28 3.785 6.92 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.185 0.22 0.345 1.55 ;
        RECT 3.625 0.22 3.785 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.685 2.87 2.845 2.92 ;
      RECT 2.685 2.92 4.455 3.08 ;
      RECT 2.685 3.08 2.845 3.13 ;
      RECT 4.455 0.6 4.615 6.54 ;
  END
END edk_celem_1

END LIBRARY
