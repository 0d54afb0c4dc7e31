# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ITAIL_PD
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ITAIL_PD 0 0 ;
  SIZE 8.16 BY 26.46 ;
  SYMMETRY X Y ;
  SITE uvtau_hv ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.18 2.55 4.46 10.45 ;
    END
  END IREF
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.3 3.665 1.58 23.155 ;
    END
  END PD
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 8.16 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 8.16 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 8.16 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 8.16 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.9 1 2.66 3.5 ;
      RECT 7 1 7.3 6.5 ;
      RECT 3.48 1.89 5.98 2.31 ;
      RECT 3.48 2.31 3.64 3.5 ;
      RECT 5.22 2.31 5.98 6.68 ;
      RECT 0.92 2.5 1.08 24.82 ;
      RECT 4.175 2.5 4.465 10.5 ;
      RECT 1.285 3.68 3.22 3.94 ;
      RECT 5.22 6.68 6.81 6.94 ;
      RECT 5.22 6.94 5.38 10.5 ;
      RECT 1.08 10.68 4.96 10.94 ;
      RECT 1.29 22.78 1.59 23.14 ;
      RECT 1.8 23.32 1.96 25.46 ;
      RECT 2.72 24.48 3.56 25.46 ;
      RECT 6.24 24.48 7.08 25.46 ;
    LAYER Metal2 ;
      RECT 5.22 1.89 5.98 2.31 ;
  END
END ITAIL_PD

END LIBRARY
