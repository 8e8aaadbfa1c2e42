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
        RECT 3.34 1.365 3.68 1.655 ;
        RECT 3.34 5.905 3.68 6.195 ;
      LAYER Metal2 ;
        RECT 3.41 1.365 3.61 6.195 ;
    END
  END SAEB
  PIN SAE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.94 0.5 4.1 1.84 ;
        RECT 3.94 1.84 7 2 ;
        RECT 3.94 2 4.1 3.13 ;
        RECT 3.94 4.43 4.1 5.56 ;
        RECT 3.94 5.56 6.95 5.72 ;
        RECT 3.94 5.72 4.1 7.06 ;
        RECT 4.96 0.5 5.12 1.84 ;
        RECT 4.96 2 5.12 3.13 ;
        RECT 4.96 4.43 5.12 5.56 ;
        RECT 4.96 5.72 5.12 7.06 ;
        RECT 5.98 0.5 6.14 1.84 ;
        RECT 5.98 2 6.14 3.13 ;
        RECT 5.98 4.43 6.14 5.56 ;
        RECT 5.98 5.72 6.14 7.06 ;
        RECT 6.95 2.425 7.21 2.715 ;
        RECT 6.95 5.495 7.21 5.785 ;
        RECT 7 0.5 7.16 2.425 ;
        RECT 7 2.715 7.16 3.13 ;
        RECT 7 4.43 7.16 5.495 ;
        RECT 7 5.785 7.16 7.06 ;
      LAYER Metal2 ;
        RECT 6.98 1.955 7.18 5.785 ;
      LAYER Metal3 ;
        RECT 6.935 2 8.64 2.2 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.51 4 ;
        RECT 0 11.12 8.64 11.56 ;
        RECT 3.43 2.53 3.59 3.56 ;
        RECT 3.43 4 3.59 5.03 ;
        RECT 4.45 2.53 4.61 3.56 ;
        RECT 4.45 4 4.61 5.03 ;
        RECT 5.47 2.53 5.63 3.56 ;
        RECT 5.47 4 5.63 5.03 ;
        RECT 6.49 2.53 6.65 3.56 ;
        RECT 6.49 4 6.65 5.03 ;
        RECT 7.51 2.53 7.67 5.03 ;
        RECT 7.67 3.56 8.64 4 ;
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
        RECT 3.43 0.22 3.59 1.1 ;
        RECT 3.43 6.46 3.59 7.34 ;
        RECT 4.45 0.22 4.61 1.1 ;
        RECT 4.45 6.46 4.61 7.34 ;
        RECT 5.47 0.22 5.63 1.1 ;
        RECT 5.47 6.46 5.63 7.34 ;
        RECT 6.49 0.22 6.65 1.1 ;
        RECT 6.49 6.46 6.65 7.34 ;
        RECT 7.51 0.22 7.67 1.1 ;
        RECT 7.51 6.46 7.67 7.34 ;
      LAYER Metal2 ;
        RECT 8.06 -0.145 8.26 15.265 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.415 1.415 3.605 1.605 ;
      RECT 3.415 5.955 3.605 6.145 ;
      RECT 6.985 2.475 7.175 2.665 ;
      RECT 6.985 5.545 7.175 5.735 ;
      RECT 7.585 3.685 7.775 3.875 ;
      RECT 7.585 11.245 7.775 11.435 ;
      RECT 8.065 -0.095 8.255 0.095 ;
      RECT 8.065 7.465 8.255 7.655 ;
      RECT 8.065 15.025 8.255 15.215 ;
    LAYER Via2 ;
      RECT 6.985 2.005 7.175 2.195 ;
  END
END gd_saedrv

END LIBRARY
