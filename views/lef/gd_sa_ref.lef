VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_sa_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_sa_ref 0 0 ;
  SIZE 3.84 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN SAE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 3.84 2.2 ;
    END
  END SAE
  PIN REF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 10.115 1.57 10.405 ;
        RECT 1.36 9.83 1.52 10.115 ;
        RECT 1.36 10.405 1.52 10.43 ;
      LAYER Metal2 ;
        RECT 1.34 5.315 1.54 10.405 ;
      LAYER Metal3 ;
        RECT 0 5.36 1.79 5.56 ;
        RECT 1.79 5.18 2.05 5.74 ;
        RECT 2.05 5.36 3.84 5.56 ;
      LAYER Metal4 ;
        RECT 1.79 5.18 2.05 5.74 ;
      LAYER Metal5 ;
        RECT 1.79 5.18 2.05 5.74 ;
        RECT 1.82 5.74 2.02 15.12 ;
    END
  END REF
  PIN TBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.47 11.92 3.73 12.48 ;
        RECT 3.5 12.48 3.7 15.12 ;
      LAYER Metal3 ;
        RECT 3.32 12.07 3.88 12.33 ;
    END
  END TBL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0 11.12 3.84 11.56 ;
        RECT 0.4 9.83 0.56 11.12 ;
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
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
        RECT 0 14.9 3.84 15.34 ;
        RECT 0.11 14.475 0.37 14.9 ;
        RECT 0.79 9.365 1.13 9.655 ;
        RECT 0.88 7.78 1.04 9.365 ;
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
      RECT 1.345 10.165 1.535 10.355 ;
    LAYER Via2 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.145 14.525 0.335 14.715 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 0.625 11.245 0.815 11.435 ;
      RECT 1.345 5.365 1.535 5.555 ;
      RECT 3.505 12.105 3.695 12.295 ;
    LAYER Via3 ;
      RECT 0.145 -0.095 0.335 0.095 ;
      RECT 0.145 7.465 0.335 7.655 ;
      RECT 0.145 14.525 0.335 14.715 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 0.625 11.245 0.815 11.435 ;
      RECT 1.825 5.365 2.015 5.555 ;
    LAYER Via4 ;
      RECT 1.825 5.365 2.015 5.555 ;
  END
END gd_sa_ref

END LIBRARY
