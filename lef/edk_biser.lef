VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edk_biser
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN edk_biser 0 0 ;
  SIZE 39.36 BY 14.28 ;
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
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.99 30.795 6.19 ;
    END
  END SI
  PIN SO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.4 5.99 39.405 6.19 ;
    END
  END SO
  PIN TEST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.09 39.36 8.29 ;
    END
  END TEST
  PIN CAPTURE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.15 39.36 5.35 ;
    END
  END CAPTURE
  PIN UPDATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.41 39.36 6.61 ;
    END
  END UPDATE
  PIN SCA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.57 39.36 5.77 ;
    END
  END SCA
  PIN SCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 9.35 39.36 9.55 ;
    END
  END SCB
  PIN CLK_SYS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.51 39.36 8.71 ;
    END
  END CLK_SYS
  PIN CLK_SCAN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.93 39.36 9.13 ;
    END
  END CLK_SCAN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 39.36 7.36 ;
        RECT 0.225 7.36 0.385 9.7 ;
        RECT 1.15 4.58 1.31 6.92 ;
        RECT 2.535 7.36 2.695 9.7 ;
        RECT 5.035 4.58 5.195 6.92 ;
        RECT 5.595 7.36 5.755 9.7 ;
        RECT 6.935 7.36 7.095 9.7 ;
        RECT 7.235 4.58 7.395 6.92 ;
        RECT 9.275 4.58 9.435 6.92 ;
        RECT 15.465 7.36 15.625 9.7 ;
        RECT 20.375 7.36 20.535 8 ;
        RECT 25.665 7.36 25.825 9.7 ;
        RECT 25.765 4.48 25.925 6.92 ;
        RECT 27.455 3.84 27.615 6.92 ;
        RECT 28.895 7.36 29.055 10.81 ;
        RECT 29.95 4.58 30.11 6.92 ;
        RECT 31.335 7.36 31.495 9.7 ;
        RECT 33.835 4.58 33.995 6.92 ;
        RECT 34.395 7.36 34.555 9.7 ;
        RECT 35.735 7.36 35.895 9.7 ;
        RECT 36.035 4.58 36.195 6.92 ;
        RECT 38.075 4.58 38.235 6.92 ;
        RECT 38.145 7.36 38.305 9.7 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 39.36 0.22 ;
        RECT 1.15 0.22 1.31 1.55 ;
        RECT 5.035 0.22 5.195 1.55 ;
        RECT 7.235 0.22 7.395 1.55 ;
        RECT 9.275 0.22 9.435 1.55 ;
        RECT 27.455 0.22 27.615 1.55 ;
        RECT 29.95 0.22 30.11 1.55 ;
        RECT 33.835 0.22 33.995 1.55 ;
        RECT 36.035 0.22 36.195 1.55 ;
        RECT 38.075 0.22 38.235 1.55 ;
      LAYER Metal1 ;
        RECT 0 14.06 39.36 14.5 ;
        RECT 0.225 12.73 0.385 14.06 ;
        RECT 2.535 12.73 2.695 14.06 ;
        RECT 5.595 12.73 5.755 14.06 ;
        RECT 6.935 12.73 7.095 14.06 ;
        RECT 15.465 12.73 15.625 14.06 ;
        RECT 20.375 13.42 20.535 14.06 ;
        RECT 25.665 12.73 25.825 14.06 ;
        RECT 27.205 13.075 27.365 14.06 ;
        RECT 28.895 12.73 29.055 14.06 ;
        RECT 31.335 12.73 31.495 14.06 ;
        RECT 34.395 12.73 34.555 14.06 ;
        RECT 35.735 12.73 35.895 14.06 ;
        RECT 38.145 12.73 38.305 14.06 ;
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
      RECT 29.09 0.75 29.25 3.3 ;
      RECT 29.09 3.3 31.895 3.46 ;
      RECT 29.09 3.46 29.25 6.43 ;
      RECT 29.34 12.05 29.5 12.31 ;
      RECT 29.48 1.5 29.69 1.77 ;
      RECT 29.48 1.77 31.065 1.93 ;
      RECT 29.48 1.93 29.69 2.2 ;
      RECT 29.73 12.85 29.94 13.55 ;
      RECT 29.755 7.74 29.915 12.85 ;
      RECT 29.755 13.55 29.915 13.67 ;
      RECT 30.34 2.25 30.55 2.95 ;
      RECT 30.475 7.85 30.635 10.82 ;
      RECT 30.475 10.82 33.28 10.98 ;
      RECT 30.475 10.98 30.635 13.53 ;
      RECT 30.865 12.08 31.075 12.35 ;
      RECT 30.865 12.35 32.45 12.51 ;
      RECT 30.865 12.51 31.075 12.78 ;
      RECT 31.065 1.72 31.225 1.98 ;
      RECT 31.065 3.25 31.225 3.3 ;
      RECT 31.065 3.46 31.225 3.51 ;
      RECT 31.48 0.61 31.64 1.77 ;
      RECT 31.48 1.77 32.245 1.93 ;
      RECT 31.48 3.72 32.245 3.88 ;
      RECT 31.48 3.88 31.64 6.54 ;
      RECT 31.725 11.33 31.935 12.03 ;
      RECT 31.895 2.14 32.055 3.46 ;
      RECT 32.245 1.77 32.405 3.54 ;
      RECT 32.245 3.54 38.49 3.7 ;
      RECT 32.245 3.7 32.405 3.88 ;
      RECT 32.45 10.77 32.61 10.82 ;
      RECT 32.45 10.98 32.61 11.03 ;
      RECT 32.45 12.3 32.61 12.56 ;
      RECT 32.595 2.27 32.755 2.32 ;
      RECT 32.595 2.32 37.15 2.48 ;
      RECT 32.595 2.48 32.755 2.53 ;
      RECT 32.595 2.82 32.755 2.87 ;
      RECT 32.595 2.87 35.59 3.03 ;
      RECT 32.595 3.03 32.755 3.08 ;
      RECT 32.865 7.74 33.025 10.4 ;
      RECT 32.865 10.4 33.79 10.56 ;
      RECT 32.865 12.35 34.81 12.51 ;
      RECT 32.865 12.51 33.025 13.67 ;
      RECT 33.28 10.82 33.44 12.14 ;
      RECT 33.39 1.38 33.55 1.77 ;
      RECT 33.39 1.77 33.55 1.98 ;
      RECT 33.39 4.17 33.55 4.38 ;
      RECT 33.39 4.38 33.55 4.77 ;
      RECT 33.55 1.77 34.665 1.93 ;
      RECT 33.55 4.22 34.825 4.38 ;
      RECT 33.63 10.56 33.79 12.35 ;
      RECT 33.98 10.98 34.14 11.2 ;
      RECT 33.98 11.2 36.15 11.36 ;
      RECT 33.98 11.36 34.14 11.58 ;
      RECT 34.25 3.32 34.41 3.54 ;
      RECT 34.25 3.7 34.41 3.92 ;
      RECT 34.665 0.61 34.825 1.93 ;
      RECT 34.665 4.38 34.825 6.54 ;
      RECT 34.81 11.96 34.97 12.56 ;
      RECT 35.175 0.75 35.335 2.32 ;
      RECT 35.175 3.97 37.15 4.13 ;
      RECT 35.175 4.13 35.335 6.43 ;
      RECT 35.225 7.74 35.385 11.2 ;
      RECT 35.225 11.36 35.385 13.67 ;
      RECT 35.565 1.15 35.775 1.77 ;
      RECT 35.565 1.77 37.15 1.85 ;
      RECT 35.59 1.85 37.15 1.93 ;
      RECT 35.59 1.93 35.75 1.98 ;
      RECT 35.59 2.82 35.75 3.08 ;
      RECT 36.15 10.98 36.31 11.58 ;
      RECT 36.425 2.66 36.635 3.36 ;
      RECT 36.54 7.75 36.565 8.45 ;
      RECT 36.565 7.74 36.725 13.67 ;
      RECT 36.725 7.75 36.75 8.45 ;
      RECT 37.15 1.72 37.31 1.85 ;
      RECT 37.15 1.85 37.31 1.98 ;
      RECT 37.15 2.27 37.31 2.53 ;
      RECT 37.15 3.92 37.31 4.18 ;
      RECT 37.565 0.61 37.725 3.54 ;
      RECT 37.565 3.7 37.725 6.54 ;
      RECT 38.49 3.32 38.65 3.92 ;
      RECT 38.535 11.23 38.745 11.93 ;
      RECT 38.88 3.65 39.09 4.35 ;
      RECT 38.905 0.61 39.065 3.65 ;
      RECT 38.905 4.35 39.065 6.54 ;
      RECT 38.95 7.74 39.16 8.44 ;
      RECT 38.975 8.44 39.135 13.67 ;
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
      RECT 27.35 8.93 28.05 9.13 ;
      RECT 27.6 9.13 27.8 11.68 ;
      RECT 28.045 0.95 28.745 1.15 ;
      RECT 28.21 9.35 28.91 9.55 ;
      RECT 28.295 0.61 28.495 0.95 ;
      RECT 28.295 1.15 28.495 1.31 ;
      RECT 28.46 9.55 28.66 11.68 ;
      RECT 29.235 5.57 29.935 5.77 ;
      RECT 29.485 1.5 29.685 5.57 ;
      RECT 29.485 13.13 30.185 13.33 ;
      RECT 29.735 12.85 29.935 13.13 ;
      RECT 29.735 13.33 29.935 13.55 ;
      RECT 30.095 5.99 30.795 6.19 ;
      RECT 30.345 2.25 30.545 5.99 ;
      RECT 30.62 13.13 31.32 13.33 ;
      RECT 30.87 12.08 31.07 13.13 ;
      RECT 31.48 4.31 32.18 4.51 ;
      RECT 31.73 4.51 31.93 12.03 ;
      RECT 35.32 0.95 36.02 1.15 ;
      RECT 35.57 1.15 35.77 1.85 ;
      RECT 36.18 3.89 36.88 4.09 ;
      RECT 36.295 6.83 36.995 7.03 ;
      RECT 36.43 2.66 36.63 3.89 ;
      RECT 36.545 7.03 36.745 8.45 ;
      RECT 38.04 6.83 38.74 7.03 ;
      RECT 38.54 7.03 38.74 11.93 ;
      RECT 38.635 4.31 39.335 4.51 ;
      RECT 38.705 5.99 39.405 6.19 ;
      RECT 38.885 3.65 39.085 4.31 ;
      RECT 38.955 6.19 39.155 8.44 ;
    LAYER Metal3 ;
      RECT 0.785 13.13 2.52 13.33 ;
      RECT 1.295 7.25 8.195 7.45 ;
      RECT 2.68 3.89 36.88 4.09 ;
      RECT 7.38 6.83 38.74 7.03 ;
      RECT 9.835 7.67 16.31 7.87 ;
      RECT 25.66 4.73 26.675 4.93 ;
      RECT 28.045 0.95 36.02 1.15 ;
      RECT 29.485 13.13 31.32 13.33 ;
      RECT 31.48 4.31 39.335 4.51 ;
  END
END edk_biser

END LIBRARY
