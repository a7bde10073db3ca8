# lef/lc_dfxtp_tspc_1.lef of commit bb5ab5d, renamed
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lc_case_bare_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lc_case_bare_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 1.55 1.46 1.6 ;
        RECT 1.3 1.6 3.34 1.76 ;
        RECT 1.3 1.76 1.46 1.81 ;
        RECT 2.66 1.55 2.82 1.6 ;
        RECT 2.66 1.76 2.82 1.81 ;
        RECT 3.34 1.55 3.5 1.81 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1638 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 1.13 0.78 1.76 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7395 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.99 0.55 5.25 0.71 ;
        RECT 4.99 3.07 5.25 3.23 ;
        RECT 5.04 0.71 5.2 1.34 ;
        RECT 5.04 2.44 5.2 3.07 ;
        RECT 5.2 1.18 5.88 1.34 ;
        RECT 5.2 2.44 5.88 2.6 ;
        RECT 5.72 1.34 5.88 2.44 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.23 3.07 0.49 3.56 ;
        RECT 2.27 3.07 2.53 3.56 ;
        RECT 4.31 3.07 4.57 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.91 0.22 1.17 0.71 ;
        RECT 2.95 0.22 3.21 0.71 ;
        RECT 5.67 0.22 5.93 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.55 0.49 0.71 ;
      RECT 0.28 0.71 0.44 2.44 ;
      RECT 0.28 2.44 1.98 2.6 ;
      RECT 1.59 3.07 1.85 3.23 ;
      RECT 1.64 2.6 1.8 3.07 ;
      RECT 1.98 1.97 2.14 2.6 ;
      RECT 1.59 0.55 1.85 0.71 ;
      RECT 1.64 0.71 1.8 1.34 ;
      RECT 1.8 1.18 3.68 1.34 ;
      RECT 2.95 3.07 3.21 3.23 ;
      RECT 3 2.44 3.5 2.6 ;
      RECT 3 2.6 3.16 3.07 ;
      RECT 3.34 2.02 3.5 2.44 ;
      RECT 3.5 2.02 4.02 2.18 ;
      RECT 3.68 1.18 3.84 1.6 ;
      RECT 3.68 1.6 4.02 1.76 ;
      RECT 3.68 1.76 3.84 2.02 ;
      RECT 4.02 1.55 4.18 2.18 ;
      RECT 3.63 3.07 3.89 3.23 ;
      RECT 3.68 2.44 3.84 3.07 ;
      RECT 3.84 2.44 4.7 2.6 ;
      RECT 4.31 0.55 4.57 0.71 ;
      RECT 4.36 0.71 4.52 1.6 ;
      RECT 4.36 1.6 5.38 1.76 ;
      RECT 4.7 1.55 4.86 1.6 ;
      RECT 4.7 1.76 4.86 2.6 ;
      RECT 5.38 1.55 5.54 1.81 ;
  END
END lc_case_bare_1

END LIBRARY
