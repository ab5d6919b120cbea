# vumaj/lef.py from the cell GDS in build/gds; do not edit

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO C2R_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN C2R_X1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.085 1.9 3.28 2.11 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.985 1.51 3.79 1.72 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2028 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 1.9 1.815 2.11 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4386 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1846 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 0.625 0.485 3.23 ;
        RECT 0.485 1.51 2.805 1.72 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.905 2.87 1.065 3.56 ;
        RECT 2.305 2.71 2.465 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.905 0.22 1.065 0.885 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.665 1.17 2.305 1.33 ;
      RECT 0.665 1.9 0.925 2.06 ;
      RECT 0.715 2.06 0.875 2.45 ;
      RECT 0.875 2.29 3.325 2.45 ;
      RECT 1.485 0.44 3.325 0.6 ;
      RECT 1.485 0.6 1.645 0.875 ;
      RECT 1.485 2.45 1.645 3.015 ;
      RECT 2.305 0.78 2.465 1.33 ;
      RECT 2.815 0.78 2.975 1.17 ;
      RECT 2.815 1.17 3.835 1.33 ;
      RECT 2.815 2.71 2.975 3.18 ;
      RECT 2.815 3.18 3.835 3.34 ;
      RECT 3.325 0.44 3.485 0.875 ;
      RECT 3.325 2.29 3.485 2.925 ;
      RECT 3.835 0.64 3.995 1.33 ;
      RECT 3.835 2.35 3.995 3.34 ;
  END
END C2R_X1

MACRO FA_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN FA_X1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.585 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.96 2.295 2.17 ;
        RECT 2.295 2.01 6.575 2.17 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.585 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 1.57 1.815 1.78 ;
        RECT 1.815 1.62 7.055 1.78 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3835 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 1.23 2.72 1.44 ;
        RECT 2.72 1.23 6.265 1.39 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5882 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 2.64 7.56 2.85 ;
        RECT 7.51 0.55 7.805 0.71 ;
        RECT 7.56 2.54 7.805 2.85 ;
        RECT 7.56 2.85 7.72 3.14 ;
        RECT 7.645 0.71 7.805 2.54 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.76985 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 0.55 0.615 0.71 ;
        RECT 0.355 0.71 0.515 2.54 ;
        RECT 0.355 2.54 0.565 2.85 ;
        RECT 0.405 2.85 0.565 3.14 ;
        RECT 0.565 2.64 1.065 2.85 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
        RECT 0.9 3.07 1.16 3.23 ;
        RECT 0.95 3.23 1.11 3.56 ;
        RECT 2.775 3.07 3.035 3.23 ;
        RECT 2.825 3.23 2.985 3.56 ;
        RECT 3.795 3.07 4.055 3.23 ;
        RECT 3.845 3.23 4.005 3.56 ;
        RECT 4.815 3.07 5.075 3.23 ;
        RECT 4.865 3.23 5.025 3.56 ;
        RECT 6.98 3.07 7.24 3.23 ;
        RECT 7.03 3.23 7.19 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.9 0.55 1.16 0.71 ;
        RECT 0.95 0.22 1.11 0.55 ;
        RECT 2.775 0.55 3.035 0.71 ;
        RECT 2.825 0.22 2.985 0.55 ;
        RECT 3.795 0.55 4.055 0.71 ;
        RECT 3.845 0.22 4.005 0.55 ;
        RECT 4.815 0.55 5.075 0.71 ;
        RECT 4.865 0.22 5.025 0.55 ;
        RECT 6.98 0.55 7.24 0.71 ;
        RECT 7.03 0.22 7.19 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.695 0.89 0.855 2.22 ;
      RECT 0.855 0.89 1.805 1.05 ;
      RECT 0.855 2.01 1.35 2.17 ;
      RECT 1.19 2.17 1.35 2.51 ;
      RECT 1.35 2.35 5.755 2.51 ;
      RECT 1.805 0.63 1.965 1.05 ;
      RECT 1.805 2.51 1.965 3.115 ;
      RECT 2.315 0.63 2.475 0.89 ;
      RECT 2.315 0.89 3.335 1.05 ;
      RECT 2.315 2.69 3.335 2.85 ;
      RECT 2.315 2.85 2.475 3.115 ;
      RECT 3.335 0.63 3.495 1.05 ;
      RECT 3.335 2.69 3.495 3.115 ;
      RECT 4.355 0.5 4.515 0.89 ;
      RECT 4.355 0.89 5.375 1.05 ;
      RECT 4.355 2.69 5.375 2.85 ;
      RECT 4.355 2.85 4.515 3.23 ;
      RECT 5.375 0.5 5.535 1.05 ;
      RECT 5.375 2.69 5.535 3.23 ;
      RECT 5.885 0.5 6.045 1.05 ;
      RECT 5.885 2.69 6.045 3.23 ;
      RECT 6.045 0.89 7.305 1.05 ;
      RECT 6.045 2.69 6.755 2.85 ;
      RECT 6.755 2.01 7.305 2.17 ;
      RECT 6.755 2.17 6.915 2.85 ;
      RECT 7.305 0.89 7.465 2.22 ;
  END
END FA_X1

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
        RECT 0.235 1.28 1.18 1.49 ;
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
        RECT 2.895 0.55 3.605 0.76 ;
        RECT 3.04 0.76 3.2 3.18 ;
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
