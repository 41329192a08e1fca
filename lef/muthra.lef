VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO muthra_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN muthra_fa_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.545 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.46 1.065 1.9 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.624 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.5 5.615 1.91 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 0.73 3.525 2.68 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.52 0.73 7.81 3.02 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
        RECT 0.64 2.79 0.9 3.56 ;
        RECT 2.59 2.45 2.85 3.56 ;
        RECT 3.705 2.45 3.965 3.56 ;
        RECT 6.875 2.45 7.135 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.64 0.22 0.9 0.94 ;
        RECT 2.59 0.22 2.85 0.94 ;
        RECT 3.705 0.22 3.965 1.28 ;
        RECT 6.875 0.22 7.135 1.28 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.13 1.12 1.41 1.28 ;
      RECT 0.13 2.13 1.41 2.29 ;
      RECT 0.18 0.73 0.34 1.12 ;
      RECT 0.18 2.29 0.34 2.68 ;
      RECT 1.2 0.73 1.36 1.12 ;
      RECT 1.2 2.29 1.36 2.68 ;
      RECT 1.345 1.46 1.555 1.9 ;
      RECT 1.735 0.73 1.895 1.28 ;
      RECT 1.735 1.28 1.895 2.68 ;
      RECT 1.895 1.12 2.895 1.28 ;
      RECT 2.895 1.12 3.055 1.81 ;
      RECT 4.215 1.12 5.495 1.28 ;
      RECT 4.215 2.13 5.495 2.29 ;
      RECT 4.725 0.78 5.795 0.94 ;
      RECT 4.725 2.79 5.795 2.95 ;
      RECT 5.795 0.73 5.955 1.6 ;
      RECT 5.795 1.6 7.18 1.76 ;
      RECT 5.795 1.76 5.955 2.95 ;
      RECT 7.18 1.55 7.34 1.81 ;
    LAYER Metal2 ;
      RECT 1.345 1.535 1.555 3.035 ;
      RECT 1.345 3.035 4.215 3.245 ;
      RECT 4.215 1.535 4.425 3.245 ;
  END
END muthra_fa_1

MACRO muthra_fat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN muthra_fat_1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.88 1.535 9.79 1.695 ;
        RECT 3.695 1.155 4.465 1.535 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7774 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 0.735 4.465 0.945 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7774 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.9 1.875 10.415 2.035 ;
        RECT 10.415 1.575 11.185 2.035 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.5 0.585 3.15 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.375 0.5 12.585 3.15 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.96 4 ;
        RECT 0.885 3.02 1.145 3.56 ;
        RECT 2.135 3.02 2.395 3.56 ;
        RECT 4.175 3.02 4.435 3.56 ;
        RECT 5.705 3.02 5.965 3.56 ;
        RECT 7.235 3.02 7.495 3.56 ;
        RECT 8.765 3.02 9.025 3.56 ;
        RECT 9.785 3.02 10.045 3.56 ;
        RECT 11.655 3.02 11.915 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 0.885 0.22 1.145 1.05 ;
        RECT 1.145 0.22 1.515 0.66 ;
        RECT 2.135 0.22 2.395 0.94 ;
        RECT 3.155 0.22 3.415 0.94 ;
        RECT 5.705 0.22 5.965 0.94 ;
        RECT 7.235 0.22 7.495 0.94 ;
        RECT 8.255 0.22 8.515 0.94 ;
        RECT 10.915 0.22 11.655 0.66 ;
        RECT 10.915 0.66 11.175 0.94 ;
        RECT 11.655 0.22 11.915 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.825 0.925 2.26 ;
      RECT 0.765 2.26 2.63 2.42 ;
      RECT 1.675 2.42 1.835 3.28 ;
      RECT 2.63 2.235 2.92 2.445 ;
      RECT 2.67 0.5 2.88 1.005 ;
      RECT 2.92 2.26 5.71 2.42 ;
      RECT 3.665 2.6 4.945 2.76 ;
      RECT 5.18 1.145 6.22 1.355 ;
      RECT 5.22 2.855 5.43 3.295 ;
      RECT 5.245 0.73 5.405 1.145 ;
      RECT 6.2 0.5 6.49 0.965 ;
      RECT 6.215 2.4 7.24 2.56 ;
      RECT 6.24 2.56 6.45 2.995 ;
      RECT 6.71 1.145 11.815 1.355 ;
      RECT 6.75 2.855 6.96 3.295 ;
      RECT 6.775 0.73 6.935 1.145 ;
      RECT 7.795 0.73 7.955 1.145 ;
      RECT 7.795 2.26 7.955 3.28 ;
      RECT 7.955 2.26 11.975 2.42 ;
      RECT 8.255 2.6 9.535 2.76 ;
      RECT 9.835 0.73 9.995 1.145 ;
      RECT 11.815 1.145 11.975 2.26 ;
    LAYER Metal2 ;
      RECT 2.63 2.235 2.92 2.445 ;
      RECT 2.67 0.715 2.88 2.235 ;
      RECT 5.18 1.145 5.47 1.355 ;
      RECT 5.22 1.355 5.43 3.295 ;
      RECT 6.2 0.755 6.49 0.965 ;
      RECT 6.24 0.965 6.45 2.995 ;
      RECT 6.71 1.145 7 1.355 ;
      RECT 6.75 1.355 6.96 3.295 ;
  END
END muthra_fat_1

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

MACRO muthra_xor3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN muthra_xor3_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 2.835 2.545 3.38 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 0.6 2.985 0.985 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 2.835 4.465 3.38 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.95 2.47 1.21 3.56 ;
        RECT 4.645 2.47 4.905 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.18 0.22 0.34 1.18 ;
        RECT 1.51 0.22 1.67 1.18 ;
        RECT 3.165 0.22 3.325 1.18 ;
        RECT 4.185 0.22 4.345 1.18 ;
        RECT 5.535 0.22 5.695 1.18 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.625 2.13 4.945 2.29 ;
        RECT 4.175 1.995 4.945 2.13 ;
        RECT 4.695 1.16 4.855 1.995 ;
        RECT 4.855 1.21 4.945 1.995 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.18 1.58 0.59 1.74 ;
      RECT 0.18 1.74 0.34 3.02 ;
      RECT 0.59 0.6 1.17 0.76 ;
      RECT 0.59 0.76 0.75 1.74 ;
      RECT 1 1.16 1.16 2.13 ;
      RECT 1 2.13 3.285 2.29 ;
      RECT 1.17 0.55 1.33 0.81 ;
      RECT 1.34 1.53 1.5 1.58 ;
      RECT 1.34 1.58 1.5 1.79 ;
      RECT 1.46 2.47 2.74 2.63 ;
      RECT 1.5 1.58 2.02 1.74 ;
      RECT 1.97 1.21 2.23 1.37 ;
      RECT 2.02 1.37 2.18 1.74 ;
      RECT 3.115 2.47 4.395 2.63 ;
      RECT 3.285 1.53 3.445 2.29 ;
      RECT 3.675 1.16 3.835 1.58 ;
      RECT 3.675 1.58 4.355 1.74 ;
      RECT 4.355 1.53 4.515 1.79 ;
      RECT 4.525 0.55 4.685 0.76 ;
      RECT 4.525 0.76 4.685 0.81 ;
      RECT 4.685 0.6 5.285 0.76 ;
      RECT 5.125 0.76 5.285 1.58 ;
      RECT 5.125 1.58 5.695 1.74 ;
      RECT 5.535 1.74 5.695 3.02 ;
  END
END muthra_xor3_1

END LIBRARY
