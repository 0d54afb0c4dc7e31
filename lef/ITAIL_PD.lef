# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ITAIL_PD
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ITAIL_PD 0 0 ;
  SIZE 20.64 BY 26.46 ;
  SYMMETRY X Y ;
  SITE uvtau_hv ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 18.58 2.5 18.86 25.05 ;
    END
  END IREF
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.26 3.705 2.54 23.125 ;
    END
  END PD
  PIN VBN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 20.64 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 20.64 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 20.64 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 20.64 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.83 1 1.99 3.5 ;
      RECT 4.59 1 4.89 6.5 ;
      RECT 2.81 1.89 3.57 2.31 ;
      RECT 2.81 2.31 2.97 3.5 ;
      RECT 3.41 2.31 3.57 6.68 ;
      RECT 2.25 3.68 2.55 4.02 ;
      RECT 3.41 6.68 4.4 6.94 ;
      RECT 3.785 21.7 4.075 22 ;
      RECT 5.545 21.7 5.835 22 ;
      RECT 7.305 21.7 7.595 22 ;
      RECT 9.065 21.7 9.355 22 ;
      RECT 10.825 21.7 11.115 22 ;
      RECT 12.585 21.7 12.875 22 ;
      RECT 14.345 21.7 14.635 22 ;
      RECT 16.105 21.7 16.395 22 ;
      RECT 3.85 22 4.01 24.57 ;
      RECT 5.61 22 5.77 24.57 ;
      RECT 7.37 22 7.53 24.57 ;
      RECT 9.13 22 9.29 24.57 ;
      RECT 10.89 22 11.05 24.57 ;
      RECT 12.65 22 12.81 24.57 ;
      RECT 14.41 22 14.57 24.57 ;
      RECT 16.17 22 16.33 24.57 ;
      RECT 3.345 22.82 3.635 23.14 ;
      RECT 4.225 22.82 4.515 23.14 ;
      RECT 5.105 22.82 5.395 23.14 ;
      RECT 5.985 22.82 6.275 23.14 ;
      RECT 6.865 22.82 7.155 23.14 ;
      RECT 7.745 22.82 8.035 23.14 ;
      RECT 8.625 22.82 8.915 23.14 ;
      RECT 9.505 22.82 9.795 23.14 ;
      RECT 10.385 22.82 10.675 23.14 ;
      RECT 11.265 22.82 11.555 23.14 ;
      RECT 12.145 22.82 12.435 23.14 ;
      RECT 13.025 22.82 13.315 23.14 ;
      RECT 13.905 22.82 14.195 23.14 ;
      RECT 14.785 22.82 15.075 23.14 ;
      RECT 15.665 22.82 15.955 23.14 ;
      RECT 16.545 22.82 16.835 23.14 ;
      RECT 2.97 23.32 3.13 24.75 ;
      RECT 4.73 23.32 4.89 24.75 ;
      RECT 6.49 23.32 6.65 24.75 ;
      RECT 8.25 23.32 8.41 24.75 ;
      RECT 10.01 23.32 10.17 24.75 ;
      RECT 11.77 23.32 11.93 24.75 ;
      RECT 13.53 23.32 13.69 24.75 ;
      RECT 15.29 23.32 15.45 24.75 ;
      RECT 17.05 23.32 17.21 24.75 ;
      RECT 1.08 24.48 1.92 25.46 ;
      RECT 18.72 24.48 19.56 25.46 ;
      RECT 2.905 24.75 3.195 25.05 ;
      RECT 4.665 24.75 4.955 25.05 ;
      RECT 6.425 24.75 6.715 25.05 ;
      RECT 8.185 24.75 8.475 25.05 ;
      RECT 9.945 24.75 10.235 25.05 ;
      RECT 11.705 24.75 11.995 25.05 ;
      RECT 13.465 24.75 13.755 25.05 ;
      RECT 15.225 24.75 15.515 25.05 ;
      RECT 16.985 24.75 17.275 25.05 ;
    LAYER Metal2 ;
      RECT 2.81 1.89 3.57 2.31 ;
      RECT 17.65 1.89 17.95 21.7 ;
      RECT 3.785 21.7 17.95 22 ;
      RECT 2.54 22.835 16.835 23.125 ;
      RECT 2.905 24.75 18.58 25.05 ;
  END
END ITAIL_PD

END LIBRARY
