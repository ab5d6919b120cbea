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
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.598 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.945 1.62 2.655 1.83 ;
        RECT 2.655 1.62 6.745 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.598 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 1.23 2.175 1.44 ;
        RECT 2.175 1.23 6.235 1.39 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.429 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 2.01 10.315 2.17 ;
        RECT 4.32 1.96 5.03 2.01 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.475 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.36 0.6 10.52 1.05 ;
        RECT 10.455 1.23 11.005 1.44 ;
        RECT 10.52 0.89 11.165 1.05 ;
        RECT 11.005 1.05 11.165 3.13 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5882 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 0.55 0.395 3.275 ;
        RECT 0.395 1.23 0.945 1.44 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 1.295 3.07 1.555 3.23 ;
        RECT 1.345 3.23 1.505 3.56 ;
        RECT 3.17 3.07 3.43 3.23 ;
        RECT 3.22 3.23 3.38 3.56 ;
        RECT 4.19 3.07 4.45 3.23 ;
        RECT 4.24 3.23 4.4 3.56 ;
        RECT 6.23 3.07 6.49 3.23 ;
        RECT 6.28 3.23 6.44 3.56 ;
        RECT 7.76 3.07 8.02 3.23 ;
        RECT 7.81 3.23 7.97 3.56 ;
        RECT 9.8 3.07 10.06 3.23 ;
        RECT 9.85 3.23 10.01 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 1.295 0.55 1.555 0.71 ;
        RECT 1.345 0.22 1.505 0.55 ;
        RECT 3.17 0.55 3.43 0.71 ;
        RECT 3.22 0.22 3.38 0.55 ;
        RECT 4.19 0.55 4.45 0.71 ;
        RECT 4.24 0.22 4.4 0.55 ;
        RECT 5.21 0.55 5.47 0.71 ;
        RECT 5.26 0.22 5.42 0.55 ;
        RECT 7.25 0.55 7.51 0.71 ;
        RECT 7.3 0.22 7.46 0.55 ;
        RECT 7.76 0.55 8.02 0.71 ;
        RECT 7.81 0.22 7.97 0.55 ;
        RECT 8.78 0.55 9.04 0.71 ;
        RECT 8.83 0.22 8.99 0.55 ;
        RECT 10.955 0.55 11.215 0.71 ;
        RECT 11.005 0.22 11.165 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.125 0.89 2.165 1.05 ;
      RECT 1.125 1.05 1.285 2.35 ;
      RECT 1.125 2.35 2.165 2.51 ;
      RECT 2.165 0.645 2.325 1.05 ;
      RECT 2.165 2.35 2.325 3.115 ;
      RECT 2.71 0.645 2.87 0.89 ;
      RECT 2.71 0.89 3.73 1.05 ;
      RECT 2.71 2.69 3.73 2.85 ;
      RECT 2.71 2.85 2.87 3.115 ;
      RECT 3.73 0.645 3.89 1.05 ;
      RECT 3.73 2.69 3.89 3.115 ;
      RECT 4.75 0.5 4.91 1.05 ;
      RECT 4.91 0.89 6.435 1.05 ;
      RECT 5.26 2.35 5.42 3.23 ;
      RECT 5.42 2.35 7.255 2.51 ;
      RECT 5.77 2.69 6.79 2.85 ;
      RECT 5.77 2.85 5.93 3.23 ;
      RECT 6.435 0.89 6.595 1.39 ;
      RECT 6.595 1.23 7.255 1.39 ;
      RECT 6.79 0.5 6.95 1.05 ;
      RECT 6.79 2.69 6.95 3.23 ;
      RECT 6.95 0.89 7.97 1.05 ;
      RECT 7.3 2.69 7.46 3.23 ;
      RECT 7.46 2.69 8.065 2.85 ;
      RECT 7.81 1.05 7.97 1.39 ;
      RECT 7.97 1.23 9.805 1.39 ;
      RECT 8.015 2.35 8.275 2.51 ;
      RECT 8.065 2.51 8.225 2.85 ;
      RECT 8.32 0.5 8.48 1.05 ;
      RECT 8.48 0.89 10.005 1.05 ;
      RECT 8.83 2.35 8.99 3.28 ;
      RECT 8.99 2.35 10.825 2.51 ;
      RECT 9.34 2.69 10.36 2.85 ;
      RECT 9.34 2.85 9.5 3.13 ;
      RECT 10.005 0.89 10.165 1.62 ;
      RECT 10.005 1.62 10.825 1.78 ;
      RECT 10.36 2.69 10.52 3.13 ;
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
