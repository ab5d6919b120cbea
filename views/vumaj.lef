# vumaj/lef.py from the cell GDS in build/gds; do not edit

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO XOR2_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN XOR2_X1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4264 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 1.56 2.765 1.77 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4264 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.56 1.745 1.77 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9096 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 0.73 2.39 1.38 ;
        RECT 2.39 1.17 3.57 1.38 ;
        RECT 3.25 2.37 3.57 2.97 ;
        RECT 3.41 1.38 3.57 2.37 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.21 2.37 1.37 3.56 ;
        RECT 2.23 2.71 2.39 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.19 0.22 0.35 0.99 ;
        RECT 1.21 0.22 1.37 1.33 ;
        RECT 3.25 0.22 3.41 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 1.17 0.35 3.04 ;
      RECT 0.35 1.17 0.7 1.38 ;
      RECT 0.35 1.95 2.995 2.11 ;
      RECT 0.7 0.73 0.86 1.38 ;
      RECT 1.72 2.29 2.74 2.45 ;
      RECT 1.72 2.45 1.88 2.97 ;
      RECT 2.74 2.29 2.9 2.97 ;
      RECT 2.945 1.585 3.205 1.745 ;
      RECT 2.995 1.745 3.155 2.11 ;
  END
END XOR2_X1

END LIBRARY
