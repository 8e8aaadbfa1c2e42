VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_vgref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_vgref 0 0 ;
  SIZE 19.2 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 6.43 2.08 6.77 ;
      LAYER Metal2 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal3 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal4 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal5 ;
        RECT 0 6.4 19.2 6.8 ;
    END
  END VB
  PIN VG
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 2 1.34 2.3 1.68 ;
        RECT 3.13 2.555 3.39 2.845 ;
        RECT 3.18 0.5 3.34 2.555 ;
      LAYER Metal2 ;
        RECT 2.02 1.23 2.28 1.79 ;
        RECT 3.115 2.6 8.04 2.8 ;
        RECT 8.04 1.41 8.24 2.8 ;
      LAYER Metal3 ;
        RECT 2.02 1.23 2.28 1.79 ;
        RECT 7.86 1.92 8.42 2.18 ;
      LAYER Metal4 ;
        RECT 2.02 1.23 2.28 1.79 ;
        RECT 7.86 1.92 8.42 2.18 ;
      LAYER Metal5 ;
        RECT 0 1.31 19.2 1.71 ;
        RECT 7.94 1.71 8.34 2.25 ;
    END
  END VG
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 12.265 4.26 14.115 4.5 ;
      LAYER Metal2 ;
        RECT 12.79 4.28 13.59 4.48 ;
      LAYER Metal3 ;
        RECT 12.79 4.28 13.59 4.48 ;
      LAYER Metal4 ;
        RECT 12.79 4.28 13.59 4.48 ;
      LAYER Metal5 ;
        RECT 0 4.07 19.2 4.69 ;
    END
  END VCC
  PIN VCL
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 4.7 0 4.9 7.56 ;
    END
  END VCL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 7.56 2.37 7.72 3.56 ;
        RECT 12.215 1.99 14.165 2.23 ;
        RECT 18.5 3.56 19.2 4 ;
      LAYER Metal2 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 13.66 2.01 14.38 2.21 ;
        RECT 18.57 3.65 19.13 3.91 ;
      LAYER Metal3 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 13.92 1.965 14.12 3.925 ;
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
        RECT 0.67 6.79 0.83 7.34 ;
        RECT 1.01 6.79 1.17 7.34 ;
        RECT 1.35 6.79 1.51 7.34 ;
        RECT 5.37 0.22 5.53 1.64 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.67 6.15 1.53 6.41 ;
      RECT 2.62 0.5 2.88 1.2 ;
      RECT 12.84 2.465 13.54 4.02 ;
    LAYER Via1 ;
      RECT 1.005 6.185 1.195 6.375 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.055 1.415 2.245 1.605 ;
      RECT 2.655 0.705 2.845 0.895 ;
      RECT 3.165 2.605 3.355 2.795 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 12.89 2.53 13.08 2.72 ;
      RECT 12.89 2.94 13.08 3.13 ;
      RECT 12.89 3.35 13.08 3.54 ;
      RECT 12.89 3.76 13.08 3.95 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 13.3 2.53 13.49 2.72 ;
      RECT 13.3 2.94 13.49 3.13 ;
      RECT 13.3 3.35 13.49 3.54 ;
      RECT 13.3 3.76 13.49 3.95 ;
      RECT 13.925 2.015 14.115 2.205 ;
      RECT 18.755 3.685 18.945 3.875 ;
    LAYER Metal2 ;
      RECT 0.82 6.15 1.38 6.41 ;
      RECT 1 2.8 1.2 6.15 ;
      RECT 2.65 0.655 2.85 3.095 ;
      RECT 12.265 2.465 14.115 4.02 ;
    LAYER Via2 ;
      RECT 1.005 2.855 1.195 3.045 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.055 1.415 2.245 1.605 ;
      RECT 2.655 2.855 2.845 3.045 ;
      RECT 8.045 1.955 8.235 2.145 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 13.095 2.855 13.285 3.045 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 13.925 2.015 14.115 2.205 ;
      RECT 18.755 3.685 18.945 3.875 ;
    LAYER Metal3 ;
      RECT 0 2.75 13.335 3.15 ;
    LAYER Via3 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.055 1.415 2.245 1.605 ;
      RECT 8.045 1.955 8.235 2.145 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 13.095 4.285 13.285 4.475 ;
      RECT 13.925 3.685 14.115 3.875 ;
      RECT 18.755 3.685 18.945 3.875 ;
    LAYER Via4 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.055 1.415 2.245 1.605 ;
      RECT 8.045 1.955 8.235 2.145 ;
      RECT 13.095 4.285 13.285 4.475 ;
  END
END gd_vgref

END LIBRARY
