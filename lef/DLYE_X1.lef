# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLYE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DLYE_X1 0 0 ;
  SIZE 41.76 BY 26.46 ;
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
        RECT 26.73 12.6 27.03 14.37 ;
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
        RECT 33.68 7.82 34.48 14.215 ;
    END
  END YN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 41.76 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 41.76 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 41.76 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 41.76 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.03 1 3.33 6.45 ;
      RECT 5.39 1 5.69 6.45 ;
      RECT 7.75 1 8.05 6.45 ;
      RECT 10.11 1 10.41 6.45 ;
      RECT 12.47 1 12.77 6.45 ;
      RECT 14.83 1 15.13 6.45 ;
      RECT 17.19 1 17.49 6.45 ;
      RECT 19.55 1 19.85 6.45 ;
      RECT 21.91 1 22.21 6.45 ;
      RECT 24.27 1 24.57 6.45 ;
      RECT 26.63 1 26.93 6.45 ;
      RECT 28.99 1 29.29 6.45 ;
      RECT 31.35 1 31.65 6.45 ;
      RECT 33.71 1 34.01 6.45 ;
      RECT 36.07 1 36.37 6.45 ;
      RECT 38.43 1 38.73 6.45 ;
      RECT 3.57 1.9 3.97 2.3 ;
      RECT 4.75 1.9 5.15 2.3 ;
      RECT 5.93 1.9 6.33 2.3 ;
      RECT 7.11 1.9 7.51 2.3 ;
      RECT 8.29 1.9 8.69 2.3 ;
      RECT 9.47 1.9 9.87 2.3 ;
      RECT 10.65 1.9 11.05 2.3 ;
      RECT 11.83 1.9 12.23 2.3 ;
      RECT 13.01 1.9 13.41 2.3 ;
      RECT 14.19 1.9 14.59 2.3 ;
      RECT 15.37 1.9 15.77 2.3 ;
      RECT 16.55 1.9 16.95 2.3 ;
      RECT 17.73 1.9 18.13 2.3 ;
      RECT 18.91 1.9 19.31 2.3 ;
      RECT 20.09 1.9 20.49 2.3 ;
      RECT 21.27 1.9 21.67 2.3 ;
      RECT 22.45 1.9 22.85 2.3 ;
      RECT 23.63 1.9 24.03 2.3 ;
      RECT 24.81 1.9 25.21 2.3 ;
      RECT 25.99 1.9 26.39 2.3 ;
      RECT 27.17 1.9 27.57 2.3 ;
      RECT 28.35 1.9 28.75 2.3 ;
      RECT 29.53 1.9 29.93 2.3 ;
      RECT 30.71 1.9 31.11 2.3 ;
      RECT 31.89 1.9 32.29 2.3 ;
      RECT 33.07 1.9 33.47 2.3 ;
      RECT 34.25 1.9 34.65 2.3 ;
      RECT 35.43 1.9 35.83 2.3 ;
      RECT 36.61 1.9 37.01 2.3 ;
      RECT 37.79 1.9 38.19 2.3 ;
      RECT 4.21 2.45 4.51 7.4 ;
      RECT 6.57 2.45 6.87 7.4 ;
      RECT 8.93 2.45 9.23 7.4 ;
      RECT 11.29 2.45 11.59 7.4 ;
      RECT 13.65 2.45 13.95 7.4 ;
      RECT 16.01 2.45 16.31 7.4 ;
      RECT 18.37 2.45 18.67 7.4 ;
      RECT 20.73 2.45 21.03 7.4 ;
      RECT 23.09 2.45 23.39 7.4 ;
      RECT 25.45 2.45 25.75 7.4 ;
      RECT 27.81 2.45 28.11 7.4 ;
      RECT 30.17 2.45 30.47 7.4 ;
      RECT 32.53 2.45 32.83 7.4 ;
      RECT 34.89 2.45 35.19 7.4 ;
      RECT 37.25 2.45 37.55 7.4 ;
      RECT 3.85 7.82 4.6 9.18 ;
      RECT 7.305 7.82 8.055 9.18 ;
      RECT 19.46 7.82 20.21 9.18 ;
      RECT 21.555 7.82 22.305 9.18 ;
      RECT 33.705 7.82 34.455 9.18 ;
      RECT 37.16 7.82 37.91 9.18 ;
      RECT 5.13 13.95 5.43 14.37 ;
      RECT 14.73 13.95 15.03 14.37 ;
      RECT 26.73 13.95 27.03 14.37 ;
      RECT 36.33 13.95 36.63 14.37 ;
      RECT 5.43 14.04 9.58 14.28 ;
      RECT 15.03 14.04 17.775 14.28 ;
      RECT 23.985 14.04 26.73 14.28 ;
      RECT 32.18 14.04 36.33 14.28 ;
      RECT 6.405 14.515 7.105 16.07 ;
      RECT 8.255 14.515 8.955 16.07 ;
      RECT 16.45 14.515 17.15 16.07 ;
      RECT 24.61 14.515 25.31 16.07 ;
      RECT 32.805 14.515 33.505 16.07 ;
      RECT 34.655 14.515 35.355 16.07 ;
      RECT 15.875 16.31 17.725 21.88 ;
      RECT 24.035 16.31 25.885 21.88 ;
      RECT 5.83 16.32 9.53 24.48 ;
      RECT 32.23 16.32 35.93 24.48 ;
      RECT 11.295 19.92 12.695 25.46 ;
      RECT 29.065 19.92 30.465 25.46 ;
      RECT 1.08 24.48 1.92 25.46 ;
      RECT 5.83 24.48 9.67 25.46 ;
      RECT 16.585 24.48 17.425 25.46 ;
      RECT 24.335 24.48 25.175 25.46 ;
      RECT 32.09 24.48 35.93 25.46 ;
      RECT 39.84 24.48 40.68 25.46 ;
    LAYER Metal2 ;
      RECT 3.57 1.9 3.97 2.3 ;
      RECT 4.75 1.9 5.15 2.3 ;
      RECT 5.93 1.9 6.33 2.3 ;
      RECT 7.11 1.9 7.51 2.3 ;
      RECT 8.29 1.9 8.69 2.3 ;
      RECT 9.47 1.9 9.87 2.3 ;
      RECT 10.65 1.9 11.05 2.3 ;
      RECT 11.83 1.9 12.23 2.3 ;
      RECT 13.01 1.9 13.41 2.3 ;
      RECT 14.19 1.9 14.59 2.3 ;
      RECT 15.37 1.9 15.77 2.3 ;
      RECT 16.55 1.9 16.95 2.3 ;
      RECT 17.73 1.9 18.13 2.3 ;
      RECT 18.91 1.9 19.31 2.3 ;
      RECT 20.09 1.9 20.49 2.3 ;
      RECT 21.27 1.9 21.67 2.3 ;
      RECT 22.45 1.9 22.85 2.3 ;
      RECT 23.63 1.9 24.03 2.3 ;
      RECT 24.81 1.9 25.21 2.3 ;
      RECT 25.99 1.9 26.39 2.3 ;
      RECT 27.17 1.9 27.57 2.3 ;
      RECT 28.35 1.9 28.75 2.3 ;
      RECT 29.53 1.9 29.93 2.3 ;
      RECT 30.71 1.9 31.11 2.3 ;
      RECT 31.89 1.9 32.29 2.3 ;
      RECT 33.07 1.9 33.47 2.3 ;
      RECT 34.25 1.9 34.65 2.3 ;
      RECT 35.43 1.9 35.83 2.3 ;
      RECT 36.61 1.9 37.01 2.3 ;
      RECT 37.79 1.9 38.19 2.3 ;
      RECT 3.85 6.6 4.6 9.18 ;
      RECT 4.6 6.6 14.2 7.4 ;
      RECT 15.76 6.6 26 7.4 ;
      RECT 27.56 6.6 37.16 7.4 ;
      RECT 37.16 6.6 37.91 9.18 ;
      RECT 21.555 7.4 22.305 9.18 ;
      RECT 19.46 7.82 20.21 10.2 ;
      RECT 16.4 10.2 24.56 10.8 ;
      RECT 24.56 10.2 25.36 14.515 ;
      RECT 16.4 10.8 17.2 14.515 ;
      RECT 5.13 13.95 5.43 18.5 ;
      RECT 36.33 13.95 36.63 17.7 ;
      RECT 7.28 14.215 8.08 14.515 ;
      RECT 33.68 14.215 34.48 14.515 ;
      RECT 5.83 14.515 9.53 16.07 ;
      RECT 15.875 14.515 17.725 16.07 ;
      RECT 24.035 14.515 25.885 16.07 ;
      RECT 32.23 14.515 35.93 16.07 ;
      RECT 16.5 17.3 17.1 17.7 ;
      RECT 24.66 18.1 25.26 18.5 ;
    LAYER Metal3 ;
      RECT 16.5 17.3 17.1 17.36 ;
      RECT 36.33 17.3 36.63 17.7 ;
      RECT 16.5 17.36 36.33 17.64 ;
      RECT 36.63 17.36 36.78 17.64 ;
      RECT 16.5 17.64 17.1 17.7 ;
      RECT 5.13 18.1 5.43 18.16 ;
      RECT 24.66 18.1 25.26 18.5 ;
      RECT 4.98 18.16 24.66 18.44 ;
      RECT 5.13 18.44 5.43 18.5 ;
  END
END DLYE_X1

END LIBRARY
