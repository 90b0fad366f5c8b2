VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edk_mbiser
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN edk_mbiser 0 0 ;
  SIZE 44.16 BY 14.28 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.68 3.89 3.38 4.09 ;
        RECT 2.93 4.09 3.13 14.28 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.445 12.95 18.645 14.28 ;
    END
  END Q
  PIN SDI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.99 39.075 6.19 ;
    END
  END SDI
  PIN SDO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.2 5.99 44.205 6.19 ;
    END
  END SDO
  PIN TEST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 44.16 8.29 ;
    END
  END TEST
  PIN CAPTURE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.15 44.16 5.35 ;
    END
  END CAPTURE
  PIN SHIFT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 9.77 44.16 9.97 ;
    END
  END SHIFT
  PIN UPDATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.41 44.16 6.61 ;
    END
  END UPDATE
  PIN SCA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.57 44.16 5.77 ;
    END
  END SCA
  PIN SCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 9.35 44.16 9.55 ;
    END
  END SCB
  PIN CLK_SYS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.51 44.16 8.71 ;
    END
  END CLK_SYS
  PIN CLK_SCAN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.93 44.16 9.13 ;
    END
  END CLK_SCAN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 44.16 7.36 ;
        RECT 0.225 7.36 0.385 9.7 ;
        RECT 1.15 4.58 1.31 6.92 ;
        RECT 2.535 7.36 2.695 9.7 ;
        RECT 5.035 4.58 5.195 6.92 ;
        RECT 5.595 7.36 5.755 9.7 ;
        RECT 6.935 7.36 7.095 9.7 ;
        RECT 7.235 4.58 7.395 6.92 ;
        RECT 8.385 7.36 8.545 9.7 ;
        RECT 9.275 4.58 9.435 6.92 ;
        RECT 15.465 7.36 15.625 9.7 ;
        RECT 20.375 7.36 20.535 8 ;
        RECT 25.665 7.36 25.825 9.7 ;
        RECT 25.765 4.48 25.925 6.92 ;
        RECT 27.455 3.84 27.615 6.92 ;
        RECT 28.895 7.36 29.055 10.81 ;
        RECT 29.125 4.48 29.285 6.92 ;
        RECT 30.815 3.84 30.975 6.92 ;
        RECT 31.335 7.36 31.495 9.7 ;
        RECT 33.31 4.58 33.47 6.92 ;
        RECT 34.395 7.36 34.555 9.7 ;
        RECT 35.735 7.36 35.895 9.7 ;
        RECT 37.195 4.58 37.355 6.92 ;
        RECT 38.23 7.36 38.39 10.44 ;
        RECT 39.395 4.58 39.555 6.92 ;
        RECT 41.29 7.36 41.45 10.44 ;
        RECT 41.435 4.58 41.595 6.92 ;
        RECT 42.945 7.36 43.105 9.7 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 44.16 0.22 ;
        RECT 1.15 0.22 1.31 1.55 ;
        RECT 5.035 0.22 5.195 1.55 ;
        RECT 7.235 0.22 7.395 1.55 ;
        RECT 9.275 0.22 9.435 1.55 ;
        RECT 27.455 0.22 27.615 1.55 ;
        RECT 30.815 0.22 30.975 1.55 ;
        RECT 33.31 0.22 33.47 1.55 ;
        RECT 37.195 0.22 37.355 1.55 ;
        RECT 39.395 0.22 39.555 1.55 ;
        RECT 41.435 0.22 41.595 1.55 ;
      LAYER Metal1 ;
        RECT 0 14.06 44.16 14.5 ;
        RECT 0.225 12.73 0.385 14.06 ;
        RECT 2.535 12.73 2.695 14.06 ;
        RECT 5.595 12.73 5.755 14.06 ;
        RECT 6.935 12.73 7.095 14.06 ;
        RECT 8.385 12.73 8.545 14.06 ;
        RECT 15.465 12.73 15.625 14.06 ;
        RECT 20.375 13.42 20.535 14.06 ;
        RECT 25.665 12.73 25.825 14.06 ;
        RECT 27.205 13.075 27.365 14.06 ;
        RECT 28.895 12.73 29.055 14.06 ;
        RECT 31.335 12.73 31.495 14.06 ;
        RECT 34.395 12.73 34.555 14.06 ;
        RECT 35.735 12.73 35.895 14.06 ;
        RECT 38.23 12.73 38.39 14.06 ;
        RECT 41.29 12.73 41.45 14.06 ;
        RECT 42.945 12.73 43.105 14.06 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 0.75 0.45 3.3 ;
      RECT 0.29 3.3 3.095 3.46 ;
      RECT 0.29 3.46 0.45 6.43 ;
      RECT 0.615 11.23 0.825 11.93 ;
      RECT 0.68 1.5 0.89 1.77 ;
      RECT 0.68 1.77 2.265 1.93 ;
      RECT 0.68 1.93 0.89 2.2 ;
      RECT 1.03 12.85 1.24 13.55 ;
      RECT 1.055 7.74 1.215 12.85 ;
      RECT 1.055 13.55 1.215 13.67 ;
      RECT 1.54 2.25 1.75 2.95 ;
      RECT 1.675 7.85 1.835 10.82 ;
      RECT 1.675 10.82 4.48 10.98 ;
      RECT 1.675 10.98 1.835 13.53 ;
      RECT 2.065 12.08 2.275 12.35 ;
      RECT 2.065 12.35 3.65 12.51 ;
      RECT 2.065 12.51 2.275 12.78 ;
      RECT 2.265 1.72 2.425 1.98 ;
      RECT 2.265 3.25 2.425 3.3 ;
      RECT 2.265 3.46 2.425 3.51 ;
      RECT 2.68 0.61 2.84 1.77 ;
      RECT 2.68 1.77 3.445 1.93 ;
      RECT 2.68 3.72 3.445 3.88 ;
      RECT 2.68 3.88 2.84 6.54 ;
      RECT 2.925 11.33 3.135 12.03 ;
      RECT 3.095 2.14 3.255 3.46 ;
      RECT 3.445 1.77 3.605 3.54 ;
      RECT 3.445 3.54 9.69 3.7 ;
      RECT 3.445 3.7 3.605 3.88 ;
      RECT 3.65 10.77 3.81 10.82 ;
      RECT 3.65 10.98 3.81 11.03 ;
      RECT 3.65 12.3 3.81 12.56 ;
      RECT 3.795 2.27 3.955 2.32 ;
      RECT 3.795 2.32 8.35 2.48 ;
      RECT 3.795 2.48 3.955 2.53 ;
      RECT 3.795 2.82 3.955 2.87 ;
      RECT 3.795 2.87 6.79 3.03 ;
      RECT 3.795 3.03 3.955 3.08 ;
      RECT 4.065 7.74 4.225 10.4 ;
      RECT 4.065 10.4 4.99 10.56 ;
      RECT 4.065 12.35 6.01 12.51 ;
      RECT 4.065 12.51 4.225 13.67 ;
      RECT 4.48 10.82 4.64 12.14 ;
      RECT 4.59 1.38 4.75 1.77 ;
      RECT 4.59 1.77 4.75 1.98 ;
      RECT 4.59 4.17 4.75 4.38 ;
      RECT 4.59 4.38 4.75 4.77 ;
      RECT 4.75 1.77 5.865 1.93 ;
      RECT 4.75 4.22 6.025 4.38 ;
      RECT 4.83 10.56 4.99 12.35 ;
      RECT 5.18 10.98 5.34 11.2 ;
      RECT 5.18 11.2 7.35 11.36 ;
      RECT 5.18 11.36 5.34 11.58 ;
      RECT 5.45 3.32 5.61 3.54 ;
      RECT 5.45 3.7 5.61 3.92 ;
      RECT 5.865 0.61 6.025 1.93 ;
      RECT 5.865 4.38 6.025 6.54 ;
      RECT 6.01 11.96 6.17 12.56 ;
      RECT 6.375 0.75 6.535 2.32 ;
      RECT 6.375 3.97 8.35 4.13 ;
      RECT 6.375 4.13 6.535 6.43 ;
      RECT 6.425 7.74 6.585 11.2 ;
      RECT 6.425 11.36 6.585 13.67 ;
      RECT 6.765 1.15 6.975 1.77 ;
      RECT 6.765 1.77 8.35 1.85 ;
      RECT 6.79 1.85 8.35 1.93 ;
      RECT 6.79 1.93 6.95 1.98 ;
      RECT 6.79 2.82 6.95 3.08 ;
      RECT 7.35 10.98 7.51 11.58 ;
      RECT 7.625 2.66 7.835 3.36 ;
      RECT 7.74 7.75 7.765 8.45 ;
      RECT 7.765 7.74 7.925 13.67 ;
      RECT 7.925 7.75 7.95 8.45 ;
      RECT 8.35 1.72 8.51 1.85 ;
      RECT 8.35 1.85 8.51 1.98 ;
      RECT 8.35 2.27 8.51 2.53 ;
      RECT 8.35 3.92 8.51 4.18 ;
      RECT 8.765 0.61 8.925 3.54 ;
      RECT 8.765 3.7 8.925 6.54 ;
      RECT 8.775 11.23 8.985 11.93 ;
      RECT 9.19 9.95 9.4 10.65 ;
      RECT 9.215 7.74 9.375 9.95 ;
      RECT 9.215 10.65 9.375 13.67 ;
      RECT 9.69 3.32 9.85 3.92 ;
      RECT 10.08 5.84 10.29 6.54 ;
      RECT 10.105 0.61 10.265 5.84 ;
      RECT 14.605 7.75 14.765 10.95 ;
      RECT 14.605 10.95 16.71 11.11 ;
      RECT 14.605 11.11 14.765 13.58 ;
      RECT 14.995 11.98 15.205 12.25 ;
      RECT 14.995 12.25 16.71 12.41 ;
      RECT 14.995 12.41 15.205 12.68 ;
      RECT 15.855 11.33 16.065 12.03 ;
      RECT 16.295 7.58 18.115 7.74 ;
      RECT 16.295 7.74 16.455 9.7 ;
      RECT 16.295 12.73 16.455 13.68 ;
      RECT 16.295 13.68 17.955 13.84 ;
      RECT 16.71 10.9 16.87 11.16 ;
      RECT 16.71 12.2 16.87 12.46 ;
      RECT 17.125 8 17.285 10.5 ;
      RECT 17.125 10.5 20.79 10.66 ;
      RECT 17.125 10.66 17.285 13.41 ;
      RECT 17.515 11.33 17.725 12.03 ;
      RECT 17.955 7.74 18.115 9.7 ;
      RECT 17.955 12.73 18.115 13.84 ;
      RECT 18.44 12.95 18.65 13.65 ;
      RECT 18.465 7.74 18.625 10.5 ;
      RECT 18.465 10.66 18.625 12.95 ;
      RECT 18.465 13.65 18.625 13.68 ;
      RECT 19.435 11.38 19.595 11.6 ;
      RECT 19.435 11.6 21.235 11.76 ;
      RECT 19.435 11.76 19.595 11.98 ;
      RECT 20.79 10.28 20.95 10.88 ;
      RECT 21.235 7.74 21.395 13.68 ;
      RECT 25.765 0.61 25.925 2.02 ;
      RECT 25.765 2.02 27.9 2.18 ;
      RECT 26.055 11.23 26.265 11.93 ;
      RECT 26.155 2.6 26.365 3.3 ;
      RECT 26.47 7.75 26.495 8.45 ;
      RECT 26.495 7.74 26.655 13.67 ;
      RECT 26.625 2.18 26.785 6.48 ;
      RECT 26.655 7.75 26.68 8.45 ;
      RECT 27.015 2.6 27.225 3.3 ;
      RECT 27.205 7.8 27.365 12.1 ;
      RECT 27.205 12.1 29.34 12.26 ;
      RECT 27.595 10.98 27.805 11.68 ;
      RECT 27.9 1.97 28.06 2.23 ;
      RECT 28.065 12.26 28.225 13.67 ;
      RECT 28.29 0.61 28.5 1.31 ;
      RECT 28.315 1.31 28.475 6.41 ;
      RECT 28.455 10.98 28.665 11.68 ;
      RECT 29.125 0.61 29.285 2.02 ;
      RECT 29.125 2.02 31.26 2.18 ;
      RECT 29.34 12.05 29.5 12.31 ;
      RECT 29.515 2.6 29.725 3.3 ;
      RECT 29.73 12.85 29.94 13.55 ;
      RECT 29.755 7.74 29.915 12.85 ;
      RECT 29.755 13.55 29.915 13.67 ;
      RECT 29.985 2.18 30.145 6.48 ;
      RECT 30.375 2.6 30.585 3.3 ;
      RECT 30.475 7.85 30.635 10.82 ;
      RECT 30.475 10.82 33.28 10.98 ;
      RECT 30.475 10.98 30.635 13.53 ;
      RECT 30.865 12.08 31.075 12.35 ;
      RECT 30.865 12.35 32.45 12.51 ;
      RECT 30.865 12.51 31.075 12.78 ;
      RECT 31.26 1.97 31.42 2.23 ;
      RECT 31.65 0.61 31.86 1.31 ;
      RECT 31.675 1.31 31.835 6.41 ;
      RECT 31.725 11.33 31.935 12.03 ;
      RECT 32.45 0.75 32.61 3.3 ;
      RECT 32.45 3.3 35.255 3.46 ;
      RECT 32.45 3.46 32.61 6.43 ;
      RECT 32.45 10.77 32.61 10.82 ;
      RECT 32.45 10.98 32.61 11.03 ;
      RECT 32.45 12.3 32.61 12.56 ;
      RECT 32.84 1.5 33.05 1.77 ;
      RECT 32.84 1.77 34.425 1.93 ;
      RECT 32.84 1.93 33.05 2.2 ;
      RECT 32.865 7.74 33.025 10.4 ;
      RECT 32.865 10.4 33.79 10.56 ;
      RECT 32.865 12.35 34.81 12.51 ;
      RECT 32.865 12.51 33.025 13.67 ;
      RECT 33.28 10.82 33.44 12.14 ;
      RECT 33.63 10.56 33.79 12.35 ;
      RECT 33.7 2.25 33.91 2.95 ;
      RECT 33.98 10.98 34.14 11.2 ;
      RECT 33.98 11.2 36.15 11.36 ;
      RECT 33.98 11.36 34.14 11.58 ;
      RECT 34.425 1.72 34.585 1.98 ;
      RECT 34.425 3.25 34.585 3.3 ;
      RECT 34.425 3.46 34.585 3.51 ;
      RECT 34.81 11.96 34.97 12.56 ;
      RECT 34.84 0.61 35 1.77 ;
      RECT 34.84 1.77 35.605 1.93 ;
      RECT 34.84 3.72 35.605 3.88 ;
      RECT 34.84 3.88 35 6.54 ;
      RECT 35.225 7.74 35.385 11.2 ;
      RECT 35.225 11.36 35.385 13.67 ;
      RECT 35.255 2.14 35.415 3.46 ;
      RECT 35.605 1.77 35.765 3.54 ;
      RECT 35.605 3.54 41.85 3.7 ;
      RECT 35.605 3.7 35.765 3.88 ;
      RECT 35.955 2.27 36.115 2.32 ;
      RECT 35.955 2.32 40.51 2.48 ;
      RECT 35.955 2.48 36.115 2.53 ;
      RECT 35.955 2.82 36.115 2.87 ;
      RECT 35.955 2.87 38.95 3.03 ;
      RECT 35.955 3.03 36.115 3.08 ;
      RECT 36.15 10.98 36.31 11.58 ;
      RECT 36.54 7.75 36.565 8.45 ;
      RECT 36.565 7.74 36.725 13.67 ;
      RECT 36.725 7.75 36.75 8.45 ;
      RECT 36.75 1.38 36.91 1.77 ;
      RECT 36.75 1.77 36.91 1.98 ;
      RECT 36.75 4.17 36.91 4.38 ;
      RECT 36.75 4.38 36.91 4.77 ;
      RECT 36.91 1.77 38.025 1.93 ;
      RECT 36.91 4.22 38.185 4.38 ;
      RECT 37.37 7.77 37.53 10.82 ;
      RECT 37.37 10.82 40.175 10.98 ;
      RECT 37.37 10.98 37.53 13.6 ;
      RECT 37.61 3.32 37.77 3.54 ;
      RECT 37.61 3.7 37.77 3.92 ;
      RECT 37.76 12.08 37.97 12.35 ;
      RECT 37.76 12.35 39.345 12.51 ;
      RECT 37.76 12.51 37.97 12.78 ;
      RECT 38.025 0.61 38.185 1.93 ;
      RECT 38.025 4.38 38.185 6.54 ;
      RECT 38.535 0.75 38.695 2.32 ;
      RECT 38.535 3.97 40.51 4.13 ;
      RECT 38.535 4.13 38.695 6.43 ;
      RECT 38.62 11.33 38.83 12.03 ;
      RECT 38.925 1.15 39.135 1.77 ;
      RECT 38.925 1.77 40.51 1.85 ;
      RECT 38.95 1.85 40.51 1.93 ;
      RECT 38.95 1.93 39.11 1.98 ;
      RECT 38.95 2.82 39.11 3.08 ;
      RECT 39.345 10.77 39.505 10.82 ;
      RECT 39.345 10.98 39.505 11.03 ;
      RECT 39.345 12.3 39.505 12.56 ;
      RECT 39.76 7.8 39.92 10.4 ;
      RECT 39.76 10.4 40.685 10.56 ;
      RECT 39.76 12.35 41.735 12.51 ;
      RECT 39.76 12.51 39.92 13.67 ;
      RECT 39.785 2.66 39.995 3.36 ;
      RECT 40.175 10.82 40.335 12.14 ;
      RECT 40.51 1.72 40.67 1.85 ;
      RECT 40.51 1.85 40.67 1.98 ;
      RECT 40.51 2.27 40.67 2.53 ;
      RECT 40.51 3.92 40.67 4.18 ;
      RECT 40.525 10.56 40.685 12.35 ;
      RECT 40.875 11.33 41.085 12.03 ;
      RECT 40.925 0.61 41.085 3.54 ;
      RECT 40.925 3.7 41.085 6.54 ;
      RECT 41.735 11.96 41.895 12.56 ;
      RECT 41.85 3.32 42.01 3.92 ;
      RECT 42.125 10.35 42.335 11.05 ;
      RECT 42.15 7.74 42.31 10.35 ;
      RECT 42.15 11.05 42.31 13.67 ;
      RECT 42.24 3.65 42.45 4.35 ;
      RECT 42.265 0.61 42.425 3.65 ;
      RECT 42.265 4.35 42.425 6.54 ;
      RECT 43.335 11.23 43.545 11.93 ;
      RECT 43.75 7.74 43.96 8.44 ;
      RECT 43.775 8.44 43.935 13.67 ;
    LAYER Metal2 ;
      RECT 0.37 8.51 1.135 8.71 ;
      RECT 0.62 8.71 0.82 11.93 ;
      RECT 0.685 1.5 0.885 8.51 ;
      RECT 0.785 13.13 1.485 13.33 ;
      RECT 1.035 12.85 1.235 13.13 ;
      RECT 1.035 13.33 1.235 13.55 ;
      RECT 1.295 7.25 1.995 7.45 ;
      RECT 1.545 2.25 1.745 7.25 ;
      RECT 1.82 13.13 2.52 13.33 ;
      RECT 2.07 12.08 2.27 13.13 ;
      RECT 6.52 6.41 7.22 6.61 ;
      RECT 6.77 1.15 6.97 6.41 ;
      RECT 7.38 6.83 8.08 7.03 ;
      RECT 7.495 7.25 8.195 7.45 ;
      RECT 7.63 2.66 7.83 6.83 ;
      RECT 7.745 7.45 7.945 8.45 ;
      RECT 8.53 7.67 9.23 7.87 ;
      RECT 8.78 7.87 8.98 11.93 ;
      RECT 9.195 9.95 9.395 10.65 ;
      RECT 9.395 10.19 9.895 10.39 ;
      RECT 9.835 7.67 10.535 7.87 ;
      RECT 10.085 5.84 10.285 7.67 ;
      RECT 12.13 -0.1 12.83 0.1 ;
      RECT 12.13 14.18 12.83 14.38 ;
      RECT 12.38 0.1 12.58 14.18 ;
      RECT 14.75 8.09 15.45 8.29 ;
      RECT 15 8.29 15.2 12.68 ;
      RECT 15.61 7.67 16.31 7.87 ;
      RECT 15.86 7.87 16.06 12.03 ;
      RECT 17.27 6.83 17.97 7.03 ;
      RECT 17.52 7.03 17.72 12.03 ;
      RECT 23.17 -0.1 23.87 0.1 ;
      RECT 23.17 14.18 23.87 14.38 ;
      RECT 23.42 0.1 23.62 14.18 ;
      RECT 25.66 4.73 26.675 4.93 ;
      RECT 25.81 8.93 26.51 9.13 ;
      RECT 26.06 9.13 26.26 11.93 ;
      RECT 26.16 2.6 26.36 4.73 ;
      RECT 26.475 4.93 26.675 8.45 ;
      RECT 27.02 2.6 27.22 5.15 ;
      RECT 27.02 5.15 27.72 5.35 ;
      RECT 27.35 9.35 28.05 9.55 ;
      RECT 27.6 9.55 27.8 11.68 ;
      RECT 28.045 0.95 28.745 1.15 ;
      RECT 28.21 1.79 28.91 1.99 ;
      RECT 28.295 0.61 28.495 0.95 ;
      RECT 28.295 1.15 28.495 1.31 ;
      RECT 28.46 1.99 28.66 11.68 ;
      RECT 29.27 5.15 29.97 5.35 ;
      RECT 29.485 13.13 30.185 13.33 ;
      RECT 29.52 2.6 29.72 5.15 ;
      RECT 29.735 12.85 29.935 13.13 ;
      RECT 29.735 13.33 29.935 13.55 ;
      RECT 30.13 8.93 30.83 9.13 ;
      RECT 30.38 2.6 30.58 8.93 ;
      RECT 30.62 13.13 31.32 13.33 ;
      RECT 30.87 12.08 31.07 13.13 ;
      RECT 31.405 1.79 32.105 1.99 ;
      RECT 31.48 4.31 32.18 4.51 ;
      RECT 31.655 0.61 31.855 1.79 ;
      RECT 31.73 4.51 31.93 12.03 ;
      RECT 32.595 5.57 33.295 5.77 ;
      RECT 32.845 1.5 33.045 5.57 ;
      RECT 33.455 10.61 34.155 10.81 ;
      RECT 33.705 2.25 33.905 10.61 ;
      RECT 36.295 6.83 36.995 7.03 ;
      RECT 36.545 7.03 36.745 8.45 ;
      RECT 37.515 9.77 38.215 9.97 ;
      RECT 37.765 9.97 37.965 12.78 ;
      RECT 38.375 5.99 39.075 6.19 ;
      RECT 38.625 6.19 38.825 12.03 ;
      RECT 38.68 0.95 39.38 1.15 ;
      RECT 38.93 1.15 39.13 1.85 ;
      RECT 39.54 3.89 40.24 4.09 ;
      RECT 39.79 2.66 39.99 3.89 ;
      RECT 40.63 10.19 41.33 10.39 ;
      RECT 40.88 10.39 41.08 12.03 ;
      RECT 41.88 10.61 42.58 10.81 ;
      RECT 41.995 4.31 42.695 4.51 ;
      RECT 42.13 10.35 42.33 10.61 ;
      RECT 42.13 10.81 42.33 11.05 ;
      RECT 42.245 3.65 42.445 4.31 ;
      RECT 42.84 6.83 43.54 7.03 ;
      RECT 43.34 7.03 43.54 11.93 ;
      RECT 43.505 5.99 44.205 6.19 ;
      RECT 43.755 6.19 43.955 8.44 ;
    LAYER Metal3 ;
      RECT 0.785 13.13 2.52 13.33 ;
      RECT 1.295 7.25 8.195 7.45 ;
      RECT 2.68 3.89 40.24 4.09 ;
      RECT 7.38 6.83 43.54 7.03 ;
      RECT 8.53 7.67 16.31 7.87 ;
      RECT 9.195 10.19 41.33 10.39 ;
      RECT 25.66 4.73 26.675 4.93 ;
      RECT 28.045 0.95 39.38 1.15 ;
      RECT 28.21 1.79 32.105 1.99 ;
      RECT 29.485 13.13 31.32 13.33 ;
      RECT 31.48 4.31 42.695 4.51 ;
      RECT 33.455 10.61 42.58 10.81 ;
  END
END edk_mbiser

END LIBRARY
