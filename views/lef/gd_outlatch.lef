VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_outlatch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_outlatch 0 0 ;
  SIZE 3.84 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 13.375 1.13 13.665 ;
      LAYER Metal2 ;
        RECT 0.83 13.24 1.09 13.8 ;
      LAYER Metal3 ;
        RECT 0.83 13.24 1.09 13.8 ;
      LAYER Metal4 ;
        RECT 0.83 13.24 1.09 13.8 ;
      LAYER Metal5 ;
        RECT 0.38 13.42 0.83 13.62 ;
        RECT 0.38 13.62 0.58 15.12 ;
        RECT 0.83 13.24 1.09 13.8 ;
    END
  END S
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 9.015 1.13 9.305 ;
      LAYER Metal2 ;
        RECT 0.83 8.88 1.09 9.44 ;
      LAYER Metal3 ;
        RECT 0.83 8.88 1.09 9.44 ;
      LAYER Metal4 ;
        RECT 0.83 8.88 1.09 9.44 ;
      LAYER Metal5 ;
        RECT 0.83 8.88 1.09 9.26 ;
        RECT 0.83 9.26 1.09 9.44 ;
        RECT 1.09 9.06 2.98 9.26 ;
        RECT 2.78 9.26 2.98 15.12 ;
    END
  END R
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 4.715 0.61 5.005 ;
        RECT 0.4 4.43 0.56 4.715 ;
        RECT 0.4 5.005 0.56 6.96 ;
      LAYER Metal2 ;
        RECT 0.35 4.715 0.61 5.005 ;
        RECT 0.38 0 0.58 4.715 ;
    END
  END DOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0 11.12 3.84 11.56 ;
        RECT 0.4 9.83 0.56 11.12 ;
        RECT 0.4 11.56 0.56 12.59 ;
        RECT 1.36 4 1.52 5.03 ;
      LAYER Metal2 ;
        RECT 2.27 3.5 2.53 4.06 ;
        RECT 2.27 11.06 2.53 11.62 ;
      LAYER Metal3 ;
        RECT 2.27 3.5 2.53 4.06 ;
        RECT 2.27 11.06 2.53 11.62 ;
      LAYER Metal4 ;
        RECT 2.27 3.635 2.53 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 1.36 7.78 ;
        RECT 0 14.9 3.84 15.34 ;
        RECT 1.36 6.36 1.52 8.66 ;
        RECT 1.36 13.92 1.52 14.9 ;
        RECT 1.52 7.34 3.84 7.78 ;
        RECT 3.23 14.475 3.49 14.9 ;
      LAYER Metal2 ;
        RECT 3.23 -0.28 3.49 0.28 ;
        RECT 3.23 7.28 3.49 7.84 ;
        RECT 3.23 14.34 3.49 14.9 ;
      LAYER Metal3 ;
        RECT 3.23 -0.28 3.49 0.28 ;
        RECT 3.23 7.28 3.49 7.84 ;
        RECT 3.23 14.34 3.49 14.9 ;
      LAYER Metal4 ;
        RECT 3.23 -0.145 3.49 14.765 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 8.265 0.61 8.555 ;
      RECT 0.35 14.125 0.61 14.415 ;
      RECT 0.4 8.06 0.56 8.265 ;
      RECT 0.4 8.555 0.56 8.66 ;
      RECT 0.4 13.92 0.56 14.125 ;
      RECT 0.4 14.415 0.56 14.52 ;
      RECT 0.79 5.815 1.13 6.105 ;
      RECT 1.75 9.015 2.09 9.305 ;
      RECT 1.75 13.375 2.09 13.665 ;
      RECT 2.27 8.265 2.53 8.555 ;
      RECT 2.27 14.125 2.53 14.415 ;
      RECT 2.32 8.06 2.48 8.265 ;
      RECT 2.32 8.555 2.48 10.43 ;
      RECT 2.32 11.99 2.48 14.125 ;
      RECT 2.32 14.415 2.48 14.52 ;
    LAYER Via1 ;
      RECT 0.385 4.765 0.575 4.955 ;
      RECT 0.385 8.315 0.575 8.505 ;
      RECT 0.385 14.175 0.575 14.365 ;
      RECT 0.865 5.865 1.055 6.055 ;
      RECT 0.865 9.065 1.055 9.255 ;
      RECT 0.865 13.425 1.055 13.615 ;
      RECT 1.825 9.065 2.015 9.255 ;
      RECT 1.825 13.425 2.015 13.615 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 8.315 2.495 8.505 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 2.305 14.175 2.495 14.365 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal2 ;
      RECT 0.35 8.265 0.61 8.555 ;
      RECT 0.35 14.125 0.61 14.415 ;
      RECT 0.61 8.31 1.54 8.51 ;
      RECT 0.61 14.17 2.27 14.37 ;
      RECT 0.83 5.68 1.09 6.24 ;
      RECT 1.34 8.51 1.54 13.42 ;
      RECT 1.34 13.42 1.79 13.62 ;
      RECT 1.54 8.31 2.27 8.51 ;
      RECT 1.79 8.88 2.05 9.44 ;
      RECT 1.79 13.375 2.05 13.665 ;
      RECT 2.27 8.265 2.53 8.555 ;
      RECT 2.27 14.125 2.53 14.415 ;
      RECT 2.53 14.17 2.98 14.37 ;
      RECT 2.75 5.68 2.78 6.24 ;
      RECT 2.75 8.88 2.78 9.44 ;
      RECT 2.78 5.68 2.98 14.17 ;
      RECT 2.98 5.68 3.01 6.24 ;
      RECT 2.98 8.88 3.01 9.44 ;
    LAYER Via2 ;
      RECT 0.865 5.865 1.055 6.055 ;
      RECT 0.865 9.065 1.055 9.255 ;
      RECT 0.865 13.425 1.055 13.615 ;
      RECT 1.825 9.065 2.015 9.255 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 2.785 5.865 2.975 6.055 ;
      RECT 2.785 9.065 2.975 9.255 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal3 ;
      RECT 0.68 5.83 1.24 5.86 ;
      RECT 0.68 5.86 2.6 6.06 ;
      RECT 0.68 6.06 1.24 6.09 ;
      RECT 1.64 9.03 2.2 9.06 ;
      RECT 1.64 9.06 2.6 9.26 ;
      RECT 1.64 9.26 2.2 9.29 ;
      RECT 2.6 5.83 3.16 6.09 ;
      RECT 2.6 9.03 3.16 9.29 ;
    LAYER Via3 ;
      RECT 0.865 9.065 1.055 9.255 ;
      RECT 0.865 13.425 1.055 13.615 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Via4 ;
      RECT 0.865 9.065 1.055 9.255 ;
      RECT 0.865 13.425 1.055 13.615 ;
  END
END gd_outlatch

END LIBRARY
