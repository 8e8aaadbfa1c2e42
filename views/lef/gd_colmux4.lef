# Abutment-only pins (joined by abutting the next cell on the column grid, never routed;
# not on routing tracks): BL0 BL1 BL2 BL3
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_colmux4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_colmux4 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 1.02 0.595 1.96 ;
      LAYER Metal2 ;
        RECT 0.305 1.39 0.865 1.59 ;
        RECT 0.62 0 0.82 1.39 ;
        RECT 0.62 1.59 0.82 7.56 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 1.02 1.615 1.96 ;
      LAYER Metal2 ;
        RECT 1.325 1.39 1.825 1.59 ;
        RECT 1.58 0 1.78 1.39 ;
        RECT 1.58 1.59 1.78 7.56 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 1.02 2.515 1.96 ;
      LAYER Metal2 ;
        RECT 2.225 1.39 2.785 1.59 ;
        RECT 2.54 0 2.74 1.39 ;
        RECT 2.54 1.59 2.74 7.56 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 1.02 3.535 1.96 ;
      LAYER Metal2 ;
        RECT 3.245 1.39 3.745 1.59 ;
        RECT 3.5 0 3.7 1.39 ;
        RECT 3.5 1.59 3.7 7.56 ;
    END
  END BL3
  PIN DL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.45 2.8 0.75 ;
        RECT 0.88 0.75 1.04 1.96 ;
        RECT 2.8 0.45 2.96 1.96 ;
      LAYER Metal2 ;
        RECT 1.1 0 1.3 0.8 ;
      LAYER Metal3 ;
        RECT 0.84 0.2 1.56 0.52 ;
    END
  END DL
  PIN SEL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 2.28 0.4 2.62 ;
      LAYER Metal2 ;
        RECT 0.15 2.305 0.35 3.085 ;
      LAYER Metal3 ;
        RECT 0 2.79 3.84 3.09 ;
    END
  END SEL0
  PIN SEL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 2.28 1.35 2.62 ;
      LAYER Metal2 ;
        RECT 1.1 2.305 1.3 3.925 ;
      LAYER Metal3 ;
        RECT 0 3.63 3.84 3.93 ;
    END
  END SEL1
  PIN SEL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.02 2.28 2.32 2.62 ;
      LAYER Metal2 ;
        RECT 2.07 2.305 2.27 4.765 ;
      LAYER Metal3 ;
        RECT 0 4.47 3.84 4.77 ;
    END
  END SEL2
  PIN SEL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 2.28 3.27 2.62 ;
      LAYER Metal2 ;
        RECT 3.02 2.305 3.22 5.605 ;
      LAYER Metal3 ;
        RECT 0 5.31 3.84 5.61 ;
    END
  END SEL3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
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
      RECT 0.155 2.355 0.345 2.545 ;
      RECT 0.355 1.395 0.545 1.585 ;
      RECT 1.105 0.505 1.295 0.695 ;
      RECT 1.105 2.355 1.295 2.545 ;
      RECT 1.375 1.395 1.565 1.585 ;
      RECT 2.075 2.355 2.265 2.545 ;
      RECT 2.275 1.395 2.465 1.585 ;
      RECT 3.025 2.355 3.215 2.545 ;
      RECT 3.295 1.395 3.485 1.585 ;
    LAYER Via2 ;
      RECT 0.155 2.845 0.345 3.035 ;
      RECT 1.105 0.255 1.295 0.445 ;
      RECT 1.105 3.685 1.295 3.875 ;
      RECT 2.075 4.525 2.265 4.715 ;
      RECT 3.025 5.365 3.215 5.555 ;
  END
END gd_colmux4

END LIBRARY
