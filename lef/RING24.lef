# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO RING24
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN RING24 0 0 ;
  SIZE 521.76 BY 54.92 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 18.58 3.5 18.86 26.05 ;
    END
  END IREF
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.26 4.705 2.54 24.125 ;
    END
  END PD
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 7.79 26.96 8.21 27.96 ;
    END
  END VBP
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 23.64 39.805 24.64 40.105 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 24.64 43.37 25.64 43.67 ;
    END
  END YN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 10 26.46 519.86 28.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0 0 521.76 2 ;
        RECT 0.5 2 2.5 52.92 ;
        RECT 520.36 2 521.76 54.92 ;
        RECT 0 52.92 520.36 54.92 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 0 521.76 54.92 ;
    LAYER Metal2 ;
      RECT 0 0 521.76 3.29 ;
      RECT 0 3.29 18.37 4.495 ;
      RECT 19.07 3.29 521.76 26.26 ;
      RECT 0 4.495 2.05 24.335 ;
      RECT 2.75 4.495 18.37 24.335 ;
      RECT 2.54 23.835 2.75 24.125 ;
      RECT 0 24.335 18.37 26.26 ;
      RECT 18.37 25.75 18.58 26.05 ;
      RECT 0 26.26 521.76 54.92 ;
    LAYER Metal3 ;
      RECT 0 0 521.76 54.92 ;
    LAYER Metal4 ;
      RECT 0 2.21 0.29 52.71 ;
      RECT 2.71 2.21 520.15 26.25 ;
      RECT 2.71 26.25 9.79 26.75 ;
      RECT 520.07 26.25 520.15 39.595 ;
      RECT 2.71 26.75 7.58 28.17 ;
      RECT 7.79 26.75 8.21 26.96 ;
      RECT 8.42 26.75 9.79 28.67 ;
      RECT 7.79 27.96 8.21 28.17 ;
      RECT 2.71 28.17 8.42 28.67 ;
      RECT 2.71 28.67 520.07 39.595 ;
      RECT 2.71 39.595 23.43 40.315 ;
      RECT 24.85 39.595 520.15 40.315 ;
      RECT 23.43 39.805 23.64 40.105 ;
      RECT 24.64 39.805 24.85 40.105 ;
      RECT 2.71 40.315 520.15 43.16 ;
      RECT 2.71 43.16 24.43 43.88 ;
      RECT 25.85 43.16 520.15 43.88 ;
      RECT 24.43 43.37 24.64 43.67 ;
      RECT 25.64 43.37 25.85 43.67 ;
      RECT 2.71 43.88 520.15 52.71 ;
  END
END RING24

END LIBRARY
