VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edk_celemt_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN edk_celemt_1 0 0 ;
  SIZE 7.2 BY 7.14 ;
  SYMMETRY X Y ;
  SITE edk_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.48 2.25 1.64 2.95 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.14 2.25 3.3 2.95 ;
    END
  END B
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 1.6 0.78 1.87 ;
        RECT 0.62 1.87 2.31 2.03 ;
        RECT 0.62 2.03 0.78 2.3 ;
        RECT 2.31 1.82 2.47 2.08 ;
    END
  END TE
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.725 0.87 2.885 3.62 ;
        RECT 2.725 3.62 6.39 3.78 ;
        RECT 2.725 3.78 2.885 6.28 ;
        RECT 4.065 0.6 4.225 3.62 ;
        RECT 4.065 3.78 4.225 6.54 ;
        RECT 6.39 3.4 6.55 4 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 7.2 7.36 ;
        RECT 1.065 4.58 1.225 6.92 ;
        RECT 5.975 6.28 6.135 6.92 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 1.065 0.22 1.225 1.55 ;
        RECT 5.975 0.22 6.135 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.205 0.7 0.365 3.17 ;
      RECT 0.205 3.17 2.31 3.33 ;
      RECT 0.205 3.33 0.365 6.53 ;
      RECT 1.895 0.44 3.555 0.6 ;
      RECT 1.895 0.6 2.055 1.55 ;
      RECT 1.895 4.58 2.055 6.54 ;
      RECT 1.895 6.54 3.715 6.7 ;
      RECT 2.31 3.12 2.47 3.38 ;
      RECT 3.555 0.44 3.715 1.55 ;
      RECT 3.555 4.58 3.715 6.54 ;
      RECT 5.035 2.3 5.195 2.52 ;
      RECT 5.035 2.52 6.835 2.68 ;
      RECT 5.035 2.68 5.195 2.9 ;
      RECT 6.835 0.6 6.995 6.54 ;
  END
END edk_celemt_1

END LIBRARY
