# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLYE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DLYE_X1 0 0 ;
  SIZE 38.4 BY 26.46 ;
  SYMMETRY X Y ;
  SITE uvtau_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.81 12.6 13.11 14.37 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.29 12.6 25.59 14.37 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.32 7.82 7.12 14.215 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.28 7.82 32.08 14.215 ;
    END
  END YN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 38.4 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 38.4 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 38.4 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 38.4 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.35 1 1.65 6.45 ;
      RECT 3.71 1 4.01 6.45 ;
      RECT 6.07 1 6.37 6.45 ;
      RECT 8.43 1 8.73 6.45 ;
      RECT 10.79 1 11.09 6.45 ;
      RECT 13.15 1 13.45 6.45 ;
      RECT 15.51 1 15.81 6.45 ;
      RECT 17.87 1 18.17 6.45 ;
      RECT 20.23 1 20.53 6.45 ;
      RECT 22.59 1 22.89 6.45 ;
      RECT 24.95 1 25.25 6.45 ;
      RECT 27.31 1 27.61 6.45 ;
      RECT 29.67 1 29.97 6.45 ;
      RECT 32.03 1 32.33 6.45 ;
      RECT 34.39 1 34.69 6.45 ;
      RECT 36.75 1 37.05 6.45 ;
      RECT 1.89 1.9 2.29 2.3 ;
      RECT 3.07 1.9 3.47 2.3 ;
      RECT 4.25 1.9 4.65 2.3 ;
      RECT 5.43 1.9 5.83 2.3 ;
      RECT 6.61 1.9 7.01 2.3 ;
      RECT 7.79 1.9 8.19 2.3 ;
      RECT 8.97 1.9 9.37 2.3 ;
      RECT 10.15 1.9 10.55 2.3 ;
      RECT 11.33 1.9 11.73 2.3 ;
      RECT 12.51 1.9 12.91 2.3 ;
      RECT 13.69 1.9 14.09 2.3 ;
      RECT 14.87 1.9 15.27 2.3 ;
      RECT 16.05 1.9 16.45 2.3 ;
      RECT 17.23 1.9 17.63 2.3 ;
      RECT 18.41 1.9 18.81 2.3 ;
      RECT 19.59 1.9 19.99 2.3 ;
      RECT 20.77 1.9 21.17 2.3 ;
      RECT 21.95 1.9 22.35 2.3 ;
      RECT 23.13 1.9 23.53 2.3 ;
      RECT 24.31 1.9 24.71 2.3 ;
      RECT 25.49 1.9 25.89 2.3 ;
      RECT 26.67 1.9 27.07 2.3 ;
      RECT 27.85 1.9 28.25 2.3 ;
      RECT 29.03 1.9 29.43 2.3 ;
      RECT 30.21 1.9 30.61 2.3 ;
      RECT 31.39 1.9 31.79 2.3 ;
      RECT 32.57 1.9 32.97 2.3 ;
      RECT 33.75 1.9 34.15 2.3 ;
      RECT 34.93 1.9 35.33 2.3 ;
      RECT 36.11 1.9 36.51 2.3 ;
      RECT 2.53 2.45 2.83 7.4 ;
      RECT 4.89 2.45 5.19 7.4 ;
      RECT 7.25 2.45 7.55 7.4 ;
      RECT 9.61 2.45 9.91 7.4 ;
      RECT 11.97 2.45 12.27 7.4 ;
      RECT 14.33 2.45 14.63 7.4 ;
      RECT 16.69 2.45 16.99 7.4 ;
      RECT 19.05 2.45 19.35 7.4 ;
      RECT 21.41 2.45 21.71 7.4 ;
      RECT 23.77 2.45 24.07 7.4 ;
      RECT 26.13 2.45 26.43 7.4 ;
      RECT 28.49 2.45 28.79 7.4 ;
      RECT 30.85 2.45 31.15 7.4 ;
      RECT 33.21 2.45 33.51 7.4 ;
      RECT 35.57 2.45 35.87 7.4 ;
      RECT 2.89 7.82 3.64 9.18 ;
      RECT 6.345 7.82 7.095 9.18 ;
      RECT 17.775 7.82 18.525 9.18 ;
      RECT 19.87 7.82 20.62 9.18 ;
      RECT 31.305 7.82 32.055 9.18 ;
      RECT 34.76 7.82 35.51 9.18 ;
      RECT 5.13 13.95 5.43 14.37 ;
      RECT 12.81 13.95 13.11 14.37 ;
      RECT 25.29 13.95 25.59 14.37 ;
      RECT 32.97 13.95 33.27 14.37 ;
      RECT 5.43 14.04 7.695 14.28 ;
      RECT 13.11 14.04 15.855 14.28 ;
      RECT 22.545 14.04 25.29 14.28 ;
      RECT 30.705 14.04 32.97 14.28 ;
      RECT 6.37 14.515 7.07 16.07 ;
      RECT 14.53 14.515 15.23 16.07 ;
      RECT 23.17 14.515 23.87 16.07 ;
      RECT 31.33 14.515 32.03 16.07 ;
      RECT 5.795 16.31 7.645 25.46 ;
      RECT 13.955 16.31 15.805 21.88 ;
      RECT 22.595 16.31 24.445 21.88 ;
      RECT 30.755 16.31 32.605 25.46 ;
      RECT 9.47 19.92 10.87 25.46 ;
      RECT 27.53 19.92 28.93 25.46 ;
      RECT 1.08 24.48 1.92 25.46 ;
      RECT 18.78 24.48 19.62 25.46 ;
      RECT 36.48 24.48 37.32 25.46 ;
    LAYER Metal2 ;
      RECT 1.89 1.9 2.29 2.3 ;
      RECT 3.07 1.9 3.47 2.3 ;
      RECT 4.25 1.9 4.65 2.3 ;
      RECT 5.43 1.9 5.83 2.3 ;
      RECT 6.61 1.9 7.01 2.3 ;
      RECT 7.79 1.9 8.19 2.3 ;
      RECT 8.97 1.9 9.37 2.3 ;
      RECT 10.15 1.9 10.55 2.3 ;
      RECT 11.33 1.9 11.73 2.3 ;
      RECT 12.51 1.9 12.91 2.3 ;
      RECT 13.69 1.9 14.09 2.3 ;
      RECT 14.87 1.9 15.27 2.3 ;
      RECT 16.05 1.9 16.45 2.3 ;
      RECT 17.23 1.9 17.63 2.3 ;
      RECT 18.41 1.9 18.81 2.3 ;
      RECT 19.59 1.9 19.99 2.3 ;
      RECT 20.77 1.9 21.17 2.3 ;
      RECT 21.95 1.9 22.35 2.3 ;
      RECT 23.13 1.9 23.53 2.3 ;
      RECT 24.31 1.9 24.71 2.3 ;
      RECT 25.49 1.9 25.89 2.3 ;
      RECT 26.67 1.9 27.07 2.3 ;
      RECT 27.85 1.9 28.25 2.3 ;
      RECT 29.03 1.9 29.43 2.3 ;
      RECT 30.21 1.9 30.61 2.3 ;
      RECT 31.39 1.9 31.79 2.3 ;
      RECT 32.57 1.9 32.97 2.3 ;
      RECT 33.75 1.9 34.15 2.3 ;
      RECT 34.93 1.9 35.33 2.3 ;
      RECT 36.11 1.9 36.51 2.3 ;
      RECT 2.28 6.6 12.52 7.4 ;
      RECT 14.08 6.6 24.32 7.4 ;
      RECT 25.88 6.6 36.12 7.4 ;
      RECT 2.89 7.4 3.64 9.18 ;
      RECT 19.87 7.4 20.62 9.18 ;
      RECT 34.76 7.4 35.51 9.18 ;
      RECT 17.775 7.82 18.525 10.2 ;
      RECT 14.48 10.2 23.12 10.8 ;
      RECT 23.12 10.2 23.92 14.515 ;
      RECT 14.48 10.8 15.28 14.515 ;
      RECT 5.13 13.95 5.43 18.5 ;
      RECT 32.97 13.95 33.27 17.7 ;
      RECT 6.32 14.215 7.12 14.515 ;
      RECT 31.28 14.215 32.08 14.515 ;
      RECT 5.795 14.515 7.645 16.07 ;
      RECT 13.955 14.515 15.805 16.07 ;
      RECT 22.595 14.515 24.445 16.07 ;
      RECT 30.755 14.515 32.605 16.07 ;
      RECT 14.58 17.3 15.18 17.7 ;
      RECT 23.22 18.1 23.82 18.5 ;
    LAYER Metal3 ;
      RECT 14.58 17.3 15.18 17.36 ;
      RECT 32.97 17.3 33.27 17.7 ;
      RECT 14.58 17.36 32.97 17.64 ;
      RECT 33.27 17.36 33.42 17.64 ;
      RECT 14.58 17.64 15.18 17.7 ;
      RECT 5.13 18.1 5.43 18.16 ;
      RECT 23.22 18.1 23.82 18.5 ;
      RECT 4.98 18.16 23.22 18.44 ;
      RECT 5.13 18.44 5.43 18.5 ;
  END
END DLYE_X1

END LIBRARY
