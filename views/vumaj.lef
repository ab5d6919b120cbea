# vumaj/lef.py from the cell GDS in build/gds; do not edit

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MAJ3_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MAJ3_X1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.364 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.67 2.09 1.88 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.364 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.28 1.18 1.49 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.28 2.52 1.49 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.04 0.63 3.2 3.18 ;
        RECT 3.2 1.475 3.75 1.685 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.69 2.425 0.85 3.56 ;
        RECT 2.53 2.635 2.69 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 2.53 0.22 2.69 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.61 0.34 0.94 ;
      RECT 0.18 0.94 1.2 1.1 ;
      RECT 0.18 2.06 1.2 2.22 ;
      RECT 0.18 2.22 0.34 2.93 ;
      RECT 1.2 0.61 1.36 1.1 ;
      RECT 1.2 2.06 1.36 2.93 ;
      RECT 1.71 0.61 1.87 1.1 ;
      RECT 1.71 2.06 1.87 2.93 ;
      RECT 1.87 0.94 2.7 1.1 ;
      RECT 1.87 2.06 2.86 2.22 ;
      RECT 2.7 0.94 2.86 2.06 ;
  END
END MAJ3_X1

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
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.72 2.075 1.93 ;
        RECT 2.025 1.355 2.285 1.515 ;
        RECT 2.075 1.515 2.235 1.93 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.43 1.33 1.775 1.54 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6268 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.33 0.62 2.49 1.15 ;
        RECT 2.49 0.94 3.51 1.15 ;
        RECT 3.35 1.15 3.51 3.15 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.31 2.68 1.47 3.56 ;
        RECT 2.33 3.02 2.49 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.29 0.22 0.45 0.76 ;
        RECT 1.31 0.22 1.47 0.88 ;
        RECT 2.84 0.22 3 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.09 0.94 0.8 1.1 ;
      RECT 0.09 1.1 0.25 2.33 ;
      RECT 0.09 2.33 0.45 2.34 ;
      RECT 0.09 2.34 2.585 2.5 ;
      RECT 0.29 2.5 0.45 3.27 ;
      RECT 0.8 0.62 0.96 1.1 ;
      RECT 1.82 2.68 2.84 2.84 ;
      RECT 1.82 2.84 1.98 3.28 ;
      RECT 2.535 1.355 2.795 1.515 ;
      RECT 2.585 1.515 2.745 2.5 ;
      RECT 2.84 2.68 3 3.28 ;
  END
END XOR2_X1

END LIBRARY
