VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_colfill
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_colfill 0 0 ;
  SIZE 0.96 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN SAE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 0.96 2.2 ;
    END
  END SAE
  PIN REF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 5.36 0.96 5.56 ;
    END
  END REF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
        RECT 0 11.12 0.96 11.56 ;
      LAYER Metal2 ;
        RECT 0.59 3.5 0.85 4.06 ;
        RECT 0.59 11.06 0.85 11.62 ;
      LAYER Metal3 ;
        RECT 0.59 3.5 0.85 4.06 ;
        RECT 0.59 11.06 0.85 11.62 ;
      LAYER Metal4 ;
        RECT 0.59 3.635 0.85 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
        RECT 0 14.9 0.96 15.34 ;
        RECT 0.11 14.475 0.37 14.9 ;
      LAYER Metal2 ;
        RECT 0.11 -0.28 0.37 0.28 ;
        RECT 0.11 7.28 0.37 7.84 ;
        RECT 0.11 14.34 0.37 14.9 ;
      LAYER Metal3 ;
        RECT 0.11 -0.28 0.37 0.28 ;
        RECT 0.11 7.28 0.37 7.84 ;
        RECT 0.11 14.34 0.37 14.9 ;
      LAYER Metal4 ;
        RECT 0.11 -0.145 0.37 14.765 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.145 14.525 0.335 14.715 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 0.625 11.245 0.815 11.435 ;
    LAYER Via2 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.145 14.525 0.335 14.715 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 0.625 11.245 0.815 11.435 ;
    LAYER Via3 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.145 14.525 0.335 14.715 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 0.625 11.245 0.815 11.435 ;
  END
END gd_colfill

END LIBRARY
