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
        RECT 0.79 1.455 1.13 1.745 ;
    END
  END S
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 5.815 1.13 6.105 ;
    END
  END R
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 8.06 0.56 10.43 ;
    END
  END DOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0 11.12 3.84 11.56 ;
        RECT 0.4 2.27 0.56 3.56 ;
        RECT 0.4 4 0.56 5.03 ;
        RECT 1.36 9.83 1.52 11.12 ;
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
        RECT 1.36 0.22 1.52 1.1 ;
        RECT 1.36 6.36 1.52 8.66 ;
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
      RECT 0.35 0.705 0.61 0.995 ;
      RECT 0.35 6.565 0.61 6.855 ;
      RECT 0.4 0.5 0.56 0.705 ;
      RECT 0.4 0.995 0.56 1.1 ;
      RECT 0.4 6.36 0.56 6.565 ;
      RECT 0.4 6.855 0.56 6.96 ;
      RECT 0.79 9.015 1.13 9.305 ;
      RECT 1.75 1.455 2.09 1.745 ;
      RECT 1.75 5.815 2.09 6.105 ;
      RECT 2.27 0.705 2.53 0.995 ;
      RECT 2.27 6.565 2.53 6.855 ;
      RECT 2.32 0.5 2.48 0.705 ;
      RECT 2.32 0.995 2.48 2.87 ;
      RECT 2.32 4.43 2.48 6.565 ;
      RECT 2.32 6.855 2.48 6.96 ;
    LAYER Via1 ;
      RECT 0.385 0.755 0.575 0.945 ;
      RECT 0.385 6.615 0.575 6.805 ;
      RECT 0.865 9.065 1.055 9.255 ;
      RECT 1.825 1.505 2.015 1.695 ;
      RECT 1.825 5.865 2.015 6.055 ;
      RECT 2.305 0.755 2.495 0.945 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 6.615 2.495 6.805 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal2 ;
      RECT 0.35 0.705 0.61 0.995 ;
      RECT 0.35 6.565 0.61 6.855 ;
      RECT 0.61 0.75 2.27 0.95 ;
      RECT 0.61 6.61 2.27 6.81 ;
      RECT 0.83 8.88 1.09 9.44 ;
      RECT 1.34 1.5 1.54 6.61 ;
      RECT 1.54 1.5 1.79 1.7 ;
      RECT 1.79 1.455 2.05 1.745 ;
      RECT 1.79 5.68 2.05 6.24 ;
      RECT 2.27 0.705 2.53 0.995 ;
      RECT 2.27 6.565 2.53 6.855 ;
      RECT 2.53 0.75 2.78 0.95 ;
      RECT 2.75 5.68 2.78 6.24 ;
      RECT 2.75 8.88 3.01 9.44 ;
      RECT 2.78 0.75 2.98 8.88 ;
      RECT 2.98 5.68 3.01 6.24 ;
    LAYER Via2 ;
      RECT 0.865 9.065 1.055 9.255 ;
      RECT 1.825 5.865 2.015 6.055 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 2.785 5.865 2.975 6.055 ;
      RECT 2.785 9.065 2.975 9.255 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal3 ;
      RECT 0.68 9.03 1.24 9.06 ;
      RECT 0.68 9.06 2.6 9.26 ;
      RECT 0.68 9.26 1.24 9.29 ;
      RECT 1.64 5.83 2.2 5.86 ;
      RECT 1.64 5.86 2.6 6.06 ;
      RECT 1.64 6.06 2.2 6.09 ;
      RECT 2.6 5.83 3.16 6.09 ;
      RECT 2.6 9.03 3.16 9.29 ;
    LAYER Via3 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
  END
END gd_outlatch

END LIBRARY
