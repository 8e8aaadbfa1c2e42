VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_saedrv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_saedrv 0 0 ;
  SIZE 8.64 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN SAEW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 8.925 1.13 9.215 ;
        RECT 0.79 13.465 1.13 13.755 ;
        RECT 3.67 8.925 4.01 9.215 ;
        RECT 3.67 13.465 4.01 13.755 ;
      LAYER Metal2 ;
        RECT 0 14.18 0.86 14.38 ;
        RECT 0.86 8.925 1.06 14.425 ;
        RECT 1.06 14.18 3.74 14.38 ;
        RECT 3.74 8.925 3.94 14.425 ;
    END
  END SAEW
  PIN SAEF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 8.925 2.09 9.215 ;
        RECT 1.75 13.465 2.09 13.755 ;
      LAYER Metal2 ;
        RECT 0 8.3 1.82 8.5 ;
        RECT 1.82 8.255 2.02 13.755 ;
    END
  END SAEF
  PIN SAE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.79 0.5 3.95 1.84 ;
        RECT 3.79 1.84 6.85 2 ;
        RECT 3.79 2 3.95 3.13 ;
        RECT 3.79 4.43 3.95 5.56 ;
        RECT 3.79 5.56 6.85 5.72 ;
        RECT 3.79 5.72 3.95 7.06 ;
        RECT 4.81 0.5 4.97 1.84 ;
        RECT 4.81 2 4.97 3.13 ;
        RECT 4.81 4.43 4.97 5.56 ;
        RECT 4.81 5.72 4.97 7.06 ;
        RECT 5.78 2.425 6.04 2.715 ;
        RECT 5.78 5.495 6.04 5.56 ;
        RECT 5.78 5.72 6.04 5.785 ;
        RECT 5.83 0.5 5.99 1.84 ;
        RECT 5.83 2 5.99 2.425 ;
        RECT 5.83 2.715 5.99 3.13 ;
        RECT 5.83 4.43 5.99 5.495 ;
        RECT 5.83 5.785 5.99 7.06 ;
        RECT 6.85 0.5 7.01 3.13 ;
        RECT 6.85 4.43 7.01 7.06 ;
      LAYER Metal2 ;
        RECT 5.81 1.955 6.01 5.785 ;
      LAYER Metal3 ;
        RECT 5.765 2 8.64 2.2 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.36 4 ;
        RECT 0 11.12 4.24 11.56 ;
        RECT 0.4 10.09 0.56 11.12 ;
        RECT 0.4 11.56 0.56 12.59 ;
        RECT 2.32 10.09 2.48 11.12 ;
        RECT 2.32 11.56 2.48 12.59 ;
        RECT 3.28 2.53 3.44 3.56 ;
        RECT 3.28 4 3.44 5.03 ;
        RECT 4.24 10.09 4.4 12.59 ;
        RECT 4.3 2.53 4.46 3.56 ;
        RECT 4.3 4 4.46 5.03 ;
        RECT 4.4 11.12 8.64 11.56 ;
        RECT 5.32 2.53 5.48 3.56 ;
        RECT 5.32 4 5.48 5.03 ;
        RECT 6.34 2.53 6.5 3.56 ;
        RECT 6.34 4 6.5 5.03 ;
        RECT 7.36 2.53 7.52 5.03 ;
        RECT 7.52 3.56 8.64 4 ;
      LAYER Metal2 ;
        RECT 7.58 3.635 7.78 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0 7.34 8.64 7.78 ;
        RECT 0 14.9 8.64 15.34 ;
        RECT 0.4 7.78 0.56 8.66 ;
        RECT 0.4 14.02 0.56 14.9 ;
        RECT 3.28 0.22 3.44 1.1 ;
        RECT 3.28 6.46 3.44 7.34 ;
        RECT 4.24 7.78 4.4 8.66 ;
        RECT 4.24 14.02 4.4 14.9 ;
        RECT 4.3 0.22 4.46 1.1 ;
        RECT 4.3 6.46 4.46 7.34 ;
        RECT 5.32 0.22 5.48 1.1 ;
        RECT 5.32 6.46 5.48 7.34 ;
        RECT 6.34 0.22 6.5 1.1 ;
        RECT 6.34 6.46 6.5 7.34 ;
        RECT 7.36 0.22 7.52 1.1 ;
        RECT 7.36 6.46 7.52 7.34 ;
      LAYER Metal2 ;
        RECT 8.06 -0.145 8.26 15.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.36 9.4 3.28 9.56 ;
      RECT 1.36 9.56 1.52 10.69 ;
      RECT 1.36 11.99 1.52 13.12 ;
      RECT 1.36 13.12 3.28 13.28 ;
      RECT 2.27 9.335 2.53 9.4 ;
      RECT 2.27 9.56 2.53 9.625 ;
      RECT 2.27 13.055 2.53 13.12 ;
      RECT 2.27 13.28 2.53 13.345 ;
      RECT 2.32 8.06 2.48 9.335 ;
      RECT 2.32 13.345 2.48 14.62 ;
      RECT 3.19 1.365 3.53 1.655 ;
      RECT 3.19 5.905 3.53 6.195 ;
      RECT 3.28 9.4 3.44 10.69 ;
      RECT 3.28 11.99 3.44 13.28 ;
    LAYER Via1 ;
      RECT 0.865 8.975 1.055 9.165 ;
      RECT 0.865 13.515 1.055 13.705 ;
      RECT 1.825 8.975 2.015 9.165 ;
      RECT 1.825 13.515 2.015 13.705 ;
      RECT 2.305 9.385 2.495 9.575 ;
      RECT 2.305 13.105 2.495 13.295 ;
      RECT 3.265 1.415 3.455 1.605 ;
      RECT 3.265 5.955 3.455 6.145 ;
      RECT 3.745 8.975 3.935 9.165 ;
      RECT 3.745 13.515 3.935 13.705 ;
      RECT 5.815 2.475 6.005 2.665 ;
      RECT 5.815 5.545 6.005 5.735 ;
      RECT 7.585 3.685 7.775 3.875 ;
      RECT 7.585 11.245 7.775 11.435 ;
      RECT 8.065 -0.095 8.255 0.095 ;
      RECT 8.065 7.465 8.255 7.655 ;
      RECT 8.065 15.025 8.255 15.215 ;
    LAYER Metal2 ;
      RECT 2.3 6.155 2.5 13.345 ;
      RECT 2.5 6.2 3.26 6.4 ;
      RECT 3.26 1.365 3.46 6.445 ;
    LAYER Via2 ;
      RECT 5.815 2.005 6.005 2.195 ;
  END
END gd_saedrv

END LIBRARY
