VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_decap_vg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_decap_vg 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN VG
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.12 0.61 3.38 ;
        RECT 0.35 4.18 0.61 5.44 ;
        RECT 1.79 2.12 2.05 3.38 ;
        RECT 1.79 4.18 2.05 5.44 ;
        RECT 3.23 2.12 3.49 3.38 ;
        RECT 3.23 4.18 3.49 5.44 ;
      LAYER Metal2 ;
        RECT 0 0.42 3.84 0.68 ;
        RECT 0.38 0.68 0.58 4.665 ;
        RECT 1.82 0.68 2.02 4.665 ;
        RECT 3.26 0.68 3.46 4.665 ;
    END
  END VG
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
        RECT 0.67 1.43 3.17 1.77 ;
        RECT 0.67 5.79 3.17 6.13 ;
        RECT 1.07 0.22 1.33 1.43 ;
        RECT 2.51 0.22 2.77 1.43 ;
      LAYER Metal2 ;
        RECT 1.1 1.455 1.3 6.105 ;
        RECT 2.495 7.345 2.785 7.545 ;
        RECT 2.54 0.89 2.74 7.345 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.385 2.945 0.575 3.135 ;
      RECT 0.385 4.425 0.575 4.615 ;
      RECT 1.105 1.505 1.295 1.695 ;
      RECT 1.105 5.865 1.295 6.055 ;
      RECT 1.825 2.945 2.015 3.135 ;
      RECT 1.825 4.425 2.015 4.615 ;
      RECT 2.545 0.94 2.735 1.13 ;
      RECT 2.545 7.35 2.735 7.54 ;
      RECT 3.265 2.945 3.455 3.135 ;
      RECT 3.265 4.425 3.455 4.615 ;
  END
END gd_decap_vg

END LIBRARY
