# Abutment-only pins (joined by abutting the next cell on the column grid, never routed;
# not on routing tracks): BL0 BL1 BL2 BL3
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_colmux4p
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_colmux4p 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 2.12 0.605 2.72 ;
      LAYER Metal2 ;
        RECT 0.315 2.32 0.865 2.52 ;
        RECT 0.62 0 0.82 2.32 ;
        RECT 0.62 2.52 0.82 7.56 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.12 1.625 2.72 ;
      LAYER Metal2 ;
        RECT 1.335 2.32 1.825 2.52 ;
        RECT 1.58 0 1.78 2.32 ;
        RECT 1.58 2.52 1.78 7.56 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 2.12 2.505 2.72 ;
      LAYER Metal2 ;
        RECT 2.215 2.32 2.785 2.52 ;
        RECT 2.54 0 2.74 2.32 ;
        RECT 2.54 2.52 2.74 7.56 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 2.12 3.525 2.72 ;
      LAYER Metal2 ;
        RECT 3.235 2.32 3.745 2.52 ;
        RECT 3.5 0 3.7 2.32 ;
        RECT 3.5 2.52 3.7 7.56 ;
    END
  END BL3
  PIN DL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.89 2.12 1.05 3 ;
        RECT 0.89 3 2.79 3.26 ;
        RECT 1.055 4.84 1.345 5.44 ;
        RECT 2.79 2.12 2.95 3.26 ;
      LAYER Metal2 ;
        RECT 1.1 2.985 1.3 5.115 ;
      LAYER Metal3 ;
        RECT 0.84 4.1 1.56 4.3 ;
      LAYER Metal4 ;
        RECT 0.92 4.07 1.48 4.33 ;
      LAYER Metal5 ;
        RECT 0.92 4.07 2.02 4.33 ;
        RECT 1.82 0 2.02 4.07 ;
    END
  END DL
  PIN SELB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.38 0.39 1.72 ;
      LAYER Metal2 ;
        RECT 0.14 0.275 0.34 1.695 ;
      LAYER Metal3 ;
        RECT 0 0.32 3.84 0.52 ;
    END
  END SELB0
  PIN SELB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 1.38 1.35 1.72 ;
      LAYER Metal2 ;
        RECT 1.1 0.695 1.3 1.695 ;
      LAYER Metal3 ;
        RECT 0 0.74 3.84 0.94 ;
    END
  END SELB1
  PIN SELB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 1.38 2.31 1.72 ;
      LAYER Metal2 ;
        RECT 2.06 0.97 2.26 1.695 ;
      LAYER Metal3 ;
        RECT 0 1.16 3.84 1.36 ;
    END
  END SELB2
  PIN SELB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 1.38 3.27 1.72 ;
      LAYER Metal2 ;
        RECT 3.02 1.1 3.22 1.825 ;
      LAYER Metal3 ;
        RECT 0 1.58 3.84 1.78 ;
    END
  END SELB3
  PIN PCHB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 5.84 1.35 6.18 ;
      LAYER Metal2 ;
        RECT 1.1 5.72 1.3 6.445 ;
      LAYER Metal3 ;
        RECT 0 6.2 3.84 6.4 ;
    END
  END PCHB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.61 4 0.77 5.44 ;
        RECT 1.63 4 1.79 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.145 1.455 0.335 1.645 ;
      RECT 0.365 2.325 0.555 2.515 ;
      RECT 1.105 1.455 1.295 1.645 ;
      RECT 1.105 3.035 1.295 3.225 ;
      RECT 1.105 4.875 1.295 5.065 ;
      RECT 1.105 5.915 1.295 6.105 ;
      RECT 1.385 2.325 1.575 2.515 ;
      RECT 2.065 1.455 2.255 1.645 ;
      RECT 2.265 2.325 2.455 2.515 ;
      RECT 3.025 1.455 3.215 1.645 ;
      RECT 3.285 2.325 3.475 2.515 ;
    LAYER Via2 ;
      RECT 0.145 0.325 0.335 0.515 ;
      RECT 1.105 0.745 1.295 0.935 ;
      RECT 1.105 4.105 1.295 4.295 ;
      RECT 1.105 6.205 1.295 6.395 ;
      RECT 2.065 1.165 2.255 1.355 ;
      RECT 3.025 1.585 3.215 1.775 ;
    LAYER Via3 ;
      RECT 1.105 4.105 1.295 4.295 ;
    LAYER Via4 ;
      RECT 1.105 4.105 1.295 4.295 ;
  END
END gd_colmux4p

END LIBRARY
