VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO muthra_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN muthra_maj3_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.535 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.416 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.46 1.065 1.9 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.208 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.46 1.545 1.9 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.64 2.79 0.9 3.56 ;
        RECT 2.58 2.45 2.84 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.64 0.22 0.9 0.94 ;
        RECT 2.58 0.22 2.84 0.94 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.225 0.73 3.515 3.02 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.13 1.12 1.41 1.28 ;
      RECT 0.13 2.13 1.41 2.29 ;
      RECT 0.18 0.73 0.34 1.12 ;
      RECT 0.18 2.29 0.34 2.68 ;
      RECT 1.2 0.73 1.36 1.12 ;
      RECT 1.2 2.29 1.36 2.68 ;
      RECT 1.725 0.73 1.885 1.28 ;
      RECT 1.725 1.28 1.885 2.68 ;
      RECT 1.885 1.12 2.885 1.28 ;
      RECT 2.885 1.12 3.045 1.81 ;
  END
END muthra_maj3_1

END LIBRARY
