# Written by uvtau/lef.py from uvtau/template.py; do not edit.
VERSION 5.8 ;

SITE uvtau_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 26.46 ;
END uvtau_hv

END LIBRARY
