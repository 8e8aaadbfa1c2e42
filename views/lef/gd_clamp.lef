VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_clamp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_clamp 0 0 ;
  SIZE 19.2 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN VCL
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 5 2.425 5.26 2.775 ;
        RECT 12.66 3.38 13.36 4.52 ;
      LAYER Metal2 ;
        RECT 4.655 0.42 5.03 0.68 ;
        RECT 5.03 0.4 5.23 2.745 ;
        RECT 11.83 1.185 14.19 2.305 ;
        RECT 12.705 2.305 13.315 5.005 ;
      LAYER Metal3 ;
        RECT 4.52 0.42 5.08 0.68 ;
        RECT 12.91 0.4 13.11 1.945 ;
      LAYER Metal4 ;
        RECT 4.7 0 4.9 7.56 ;
        RECT 12.73 0.42 13.29 0.68 ;
      LAYER Metal5 ;
        RECT 0 0.35 19.2 0.75 ;
    END
  END VCL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 0.67 2.47 0.83 3.56 ;
        RECT 18.5 3.56 19.2 4 ;
      LAYER Metal2 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 18.57 3.65 19.13 3.91 ;
      LAYER Metal3 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 18.57 3.65 19.13 3.91 ;
      LAYER Metal4 ;
        RECT 8.045 3.68 18.995 3.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
        RECT 0 7.34 19.2 7.78 ;
        RECT 2.86 0.22 3.02 2.23 ;
        RECT 10.11 0.22 10.41 7.34 ;
        RECT 11.86 2.6 12.18 5.3 ;
        RECT 11.86 5.3 13.84 6.355 ;
        RECT 12.86 6.355 13.16 7.34 ;
        RECT 13.84 2.6 14.16 6.355 ;
        RECT 15.61 0.22 15.91 7.34 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 5.035 2.505 5.225 2.695 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 12.71 3.43 12.9 3.62 ;
      RECT 12.71 3.855 12.9 4.045 ;
      RECT 12.71 4.28 12.9 4.47 ;
      RECT 13.12 3.43 13.31 3.62 ;
      RECT 13.12 3.855 13.31 4.045 ;
      RECT 13.12 4.28 13.31 4.47 ;
      RECT 18.755 3.685 18.945 3.875 ;
    LAYER Via2 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 12.915 1.705 13.105 1.895 ;
      RECT 18.755 3.685 18.945 3.875 ;
    LAYER Via3 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 12.915 0.455 13.105 0.645 ;
      RECT 18.755 3.685 18.945 3.875 ;
    LAYER Via4 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 12.915 0.455 13.105 0.645 ;
  END
END gd_clamp

END LIBRARY
