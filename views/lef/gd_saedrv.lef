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
  PIN SAEB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.19 1.365 3.53 1.655 ;
        RECT 3.19 5.905 3.53 6.195 ;
      LAYER Metal2 ;
        RECT 3.26 1.365 3.46 6.195 ;
    END
  END SAEB
  PIN SAE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.79 0.5 3.95 1.84 ;
        RECT 3.79 1.84 6.85 2 ;
        RECT 3.79 2 3.95 3.13 ;
        RECT 3.79 4.43 3.95 5.56 ;
        RECT 3.79 5.56 6.8 5.72 ;
        RECT 3.79 5.72 3.95 7.06 ;
        RECT 4.81 0.5 4.97 1.84 ;
        RECT 4.81 2 4.97 3.13 ;
        RECT 4.81 4.43 4.97 5.56 ;
        RECT 4.81 5.72 4.97 7.06 ;
        RECT 5.83 0.5 5.99 1.84 ;
        RECT 5.83 2 5.99 3.13 ;
        RECT 5.83 4.43 5.99 5.56 ;
        RECT 5.83 5.72 5.99 7.06 ;
        RECT 6.8 2.425 7.06 2.715 ;
        RECT 6.8 5.495 7.06 5.785 ;
        RECT 6.85 0.5 7.01 2.425 ;
        RECT 6.85 2.715 7.01 3.13 ;
        RECT 6.85 4.43 7.01 5.495 ;
        RECT 6.85 5.785 7.01 7.06 ;
      LAYER Metal2 ;
        RECT 6.83 1.955 7.03 5.785 ;
      LAYER Metal3 ;
        RECT 6.785 2 8.64 2.2 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.36 4 ;
        RECT 0 11.12 8.64 11.56 ;
        RECT 3.28 2.53 3.44 3.56 ;
        RECT 3.28 4 3.44 5.03 ;
        RECT 4.3 2.53 4.46 3.56 ;
        RECT 4.3 4 4.46 5.03 ;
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
        RECT 3.28 0.22 3.44 1.1 ;
        RECT 3.28 6.46 3.44 7.34 ;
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
    LAYER Via1 ;
      RECT 3.265 1.415 3.455 1.605 ;
      RECT 3.265 5.955 3.455 6.145 ;
      RECT 6.835 2.475 7.025 2.665 ;
      RECT 6.835 5.545 7.025 5.735 ;
      RECT 7.585 3.685 7.775 3.875 ;
      RECT 7.585 11.245 7.775 11.435 ;
      RECT 8.065 -0.095 8.255 0.095 ;
      RECT 8.065 7.465 8.255 7.655 ;
      RECT 8.065 15.025 8.255 15.215 ;
    LAYER Via2 ;
      RECT 6.835 2.005 7.025 2.195 ;
  END
END gd_saedrv

END LIBRARY
