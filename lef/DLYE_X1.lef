# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLYE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DLYE_X1 0 0 ;
  SIZE 42.24 BY 26.46 ;
  SYMMETRY X Y ;
  SITE uvtau_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.73 12.6 15.03 14.37 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.21 12.6 27.51 14.37 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.28 7.82 8.08 14.215 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.16 7.82 34.96 14.215 ;
    END
  END YN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 42.24 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 42.24 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 42.24 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 42.24 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.27 1 3.57 6.45 ;
      RECT 5.63 1 5.93 6.45 ;
      RECT 7.99 1 8.29 6.45 ;
      RECT 10.35 1 10.65 6.45 ;
      RECT 12.71 1 13.01 6.45 ;
      RECT 15.07 1 15.37 6.45 ;
      RECT 17.43 1 17.73 6.45 ;
      RECT 19.79 1 20.09 6.45 ;
      RECT 22.15 1 22.45 6.45 ;
      RECT 24.51 1 24.81 6.45 ;
      RECT 26.87 1 27.17 6.45 ;
      RECT 29.23 1 29.53 6.45 ;
      RECT 31.59 1 31.89 6.45 ;
      RECT 33.95 1 34.25 6.45 ;
      RECT 36.31 1 36.61 6.45 ;
      RECT 38.67 1 38.97 6.45 ;
      RECT 3.81 1.9 4.21 2.3 ;
      RECT 4.99 1.9 5.39 2.3 ;
      RECT 6.17 1.9 6.57 2.3 ;
      RECT 7.35 1.9 7.75 2.3 ;
      RECT 8.53 1.9 8.93 2.3 ;
      RECT 9.71 1.9 10.11 2.3 ;
      RECT 10.89 1.9 11.29 2.3 ;
      RECT 12.07 1.9 12.47 2.3 ;
      RECT 13.25 1.9 13.65 2.3 ;
      RECT 14.43 1.9 14.83 2.3 ;
      RECT 15.61 1.9 16.01 2.3 ;
      RECT 16.79 1.9 17.19 2.3 ;
      RECT 17.97 1.9 18.37 2.3 ;
      RECT 19.15 1.9 19.55 2.3 ;
      RECT 20.33 1.9 20.73 2.3 ;
      RECT 21.51 1.9 21.91 2.3 ;
      RECT 22.69 1.9 23.09 2.3 ;
      RECT 23.87 1.9 24.27 2.3 ;
      RECT 25.05 1.9 25.45 2.3 ;
      RECT 26.23 1.9 26.63 2.3 ;
      RECT 27.41 1.9 27.81 2.3 ;
      RECT 28.59 1.9 28.99 2.3 ;
      RECT 29.77 1.9 30.17 2.3 ;
      RECT 30.95 1.9 31.35 2.3 ;
      RECT 32.13 1.9 32.53 2.3 ;
      RECT 33.31 1.9 33.71 2.3 ;
      RECT 34.49 1.9 34.89 2.3 ;
      RECT 35.67 1.9 36.07 2.3 ;
      RECT 36.85 1.9 37.25 2.3 ;
      RECT 38.03 1.9 38.43 2.3 ;
      RECT 4.45 2.45 4.75 7.4 ;
      RECT 6.81 2.45 7.11 7.4 ;
      RECT 9.17 2.45 9.47 7.4 ;
      RECT 11.53 2.45 11.83 7.4 ;
      RECT 13.89 2.45 14.19 7.4 ;
      RECT 16.25 2.45 16.55 7.4 ;
      RECT 18.61 2.45 18.91 7.4 ;
      RECT 20.97 2.45 21.27 7.4 ;
      RECT 23.33 2.45 23.63 7.4 ;
      RECT 25.69 2.45 25.99 7.4 ;
      RECT 28.05 2.45 28.35 7.4 ;
      RECT 30.41 2.45 30.71 7.4 ;
      RECT 32.77 2.45 33.07 7.4 ;
      RECT 35.13 2.45 35.43 7.4 ;
      RECT 37.49 2.45 37.79 7.4 ;
      RECT 3.85 7.82 4.6 9.18 ;
      RECT 7.305 7.82 8.055 9.18 ;
      RECT 19.7 7.82 20.45 9.18 ;
      RECT 21.795 7.82 22.545 9.18 ;
      RECT 34.185 7.82 34.935 9.18 ;
      RECT 37.64 7.82 38.39 9.18 ;
      RECT 5.13 13.95 5.43 14.37 ;
      RECT 14.73 13.95 15.03 14.37 ;
      RECT 27.21 13.95 27.51 14.37 ;
      RECT 36.81 13.95 37.11 14.37 ;
      RECT 5.43 14.04 9.58 14.28 ;
      RECT 15.03 14.04 17.775 14.28 ;
      RECT 24.465 14.04 27.21 14.28 ;
      RECT 32.66 14.04 36.81 14.28 ;
      RECT 6.405 14.515 7.105 16.07 ;
      RECT 8.255 14.515 8.955 16.07 ;
      RECT 16.45 14.515 17.15 16.07 ;
      RECT 25.09 14.515 25.79 16.07 ;
      RECT 33.285 14.515 33.985 16.07 ;
      RECT 35.135 14.515 35.835 16.07 ;
      RECT 15.875 16.31 17.725 21.88 ;
      RECT 24.515 16.31 26.365 21.88 ;
      RECT 5.83 16.32 9.53 24.48 ;
      RECT 32.71 16.32 36.41 24.48 ;
      RECT 11.39 19.92 12.79 25.46 ;
      RECT 29.45 19.92 30.85 25.46 ;
      RECT 1.08 24.48 1.92 25.46 ;
      RECT 5.83 24.48 9.77 25.46 ;
      RECT 16.775 24.48 17.615 25.46 ;
      RECT 24.625 24.48 25.465 25.46 ;
      RECT 32.47 24.48 36.41 25.46 ;
      RECT 40.32 24.48 41.16 25.46 ;
    LAYER Metal2 ;
      RECT 3.81 1.9 4.21 2.3 ;
      RECT 4.99 1.9 5.39 2.3 ;
      RECT 6.17 1.9 6.57 2.3 ;
      RECT 7.35 1.9 7.75 2.3 ;
      RECT 8.53 1.9 8.93 2.3 ;
      RECT 9.71 1.9 10.11 2.3 ;
      RECT 10.89 1.9 11.29 2.3 ;
      RECT 12.07 1.9 12.47 2.3 ;
      RECT 13.25 1.9 13.65 2.3 ;
      RECT 14.43 1.9 14.83 2.3 ;
      RECT 15.61 1.9 16.01 2.3 ;
      RECT 16.79 1.9 17.19 2.3 ;
      RECT 17.97 1.9 18.37 2.3 ;
      RECT 19.15 1.9 19.55 2.3 ;
      RECT 20.33 1.9 20.73 2.3 ;
      RECT 21.51 1.9 21.91 2.3 ;
      RECT 22.69 1.9 23.09 2.3 ;
      RECT 23.87 1.9 24.27 2.3 ;
      RECT 25.05 1.9 25.45 2.3 ;
      RECT 26.23 1.9 26.63 2.3 ;
      RECT 27.41 1.9 27.81 2.3 ;
      RECT 28.59 1.9 28.99 2.3 ;
      RECT 29.77 1.9 30.17 2.3 ;
      RECT 30.95 1.9 31.35 2.3 ;
      RECT 32.13 1.9 32.53 2.3 ;
      RECT 33.31 1.9 33.71 2.3 ;
      RECT 34.49 1.9 34.89 2.3 ;
      RECT 35.67 1.9 36.07 2.3 ;
      RECT 36.85 1.9 37.25 2.3 ;
      RECT 38.03 1.9 38.43 2.3 ;
      RECT 3.85 6.6 4.6 9.18 ;
      RECT 4.6 6.6 14.44 7.4 ;
      RECT 16 6.6 26.24 7.4 ;
      RECT 27.8 6.6 37.64 7.4 ;
      RECT 37.64 6.6 38.39 9.18 ;
      RECT 21.795 7.4 22.545 9.18 ;
      RECT 19.7 7.82 20.45 10.2 ;
      RECT 16.4 10.2 25.04 10.8 ;
      RECT 25.04 10.2 25.84 14.515 ;
      RECT 16.4 10.8 17.2 14.515 ;
      RECT 5.13 13.95 5.43 18.5 ;
      RECT 36.81 13.95 37.11 17.7 ;
      RECT 7.28 14.215 8.08 14.515 ;
      RECT 34.16 14.215 34.96 14.515 ;
      RECT 5.83 14.515 9.53 16.07 ;
      RECT 15.875 14.515 17.725 16.07 ;
      RECT 24.515 14.515 26.365 16.07 ;
      RECT 32.71 14.515 36.41 16.07 ;
      RECT 16.5 17.3 17.1 17.7 ;
      RECT 25.14 18.1 25.74 18.5 ;
    LAYER Metal3 ;
      RECT 16.5 17.3 17.1 17.36 ;
      RECT 36.81 17.3 37.11 17.7 ;
      RECT 16.5 17.36 36.81 17.64 ;
      RECT 37.11 17.36 37.26 17.64 ;
      RECT 16.5 17.64 17.1 17.7 ;
      RECT 5.13 18.1 5.43 18.16 ;
      RECT 25.14 18.1 25.74 18.5 ;
      RECT 4.98 18.16 25.14 18.44 ;
      RECT 5.13 18.44 5.43 18.5 ;
  END
END DLYE_X1

END LIBRARY
