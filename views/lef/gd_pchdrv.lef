VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_pchdrv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_pchdrv 0 0 ;
  SIZE 11.52 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN PCHB_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.71 1.365 3.05 1.655 ;
      LAYER Metal2 ;
        RECT 2.78 1.365 2.98 2.255 ;
    END
  END PCHB_N
  PIN PCHB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.85 0.5 7.01 1.84 ;
        RECT 6.85 1.84 9.86 2 ;
        RECT 6.85 2 7.01 3.13 ;
        RECT 6.85 4.43 7.01 5.56 ;
        RECT 6.85 5.56 9.86 5.72 ;
        RECT 6.85 5.72 7.01 7.06 ;
        RECT 7.87 0.5 8.03 1.84 ;
        RECT 7.87 2 8.03 3.13 ;
        RECT 7.87 4.43 8.03 5.56 ;
        RECT 7.87 5.72 8.03 7.06 ;
        RECT 8.89 0.5 9.05 1.84 ;
        RECT 8.89 2 9.05 3.13 ;
        RECT 8.89 4.43 9.05 5.56 ;
        RECT 8.89 5.72 9.05 7.06 ;
        RECT 9.86 1.775 10.12 2.065 ;
        RECT 9.86 5.495 10.12 5.785 ;
        RECT 9.91 0.5 10.07 1.775 ;
        RECT 9.91 2.065 10.07 3.13 ;
        RECT 9.91 4.43 10.07 5.495 ;
        RECT 9.91 5.785 10.07 7.06 ;
      LAYER Metal2 ;
        RECT 9.89 1.455 10.09 5.785 ;
      LAYER Metal3 ;
        RECT 9.845 1.45 11.52 1.75 ;
    END
  END PCHB
  PIN SE0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.38 0 0.58 7.56 ;
    END
  END SE0
  PIN SE1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.86 0 1.06 7.56 ;
    END
  END SE1
  PIN VG
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 1.34 0 1.54 7.56 ;
    END
  END VG
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.42 4 ;
        RECT 2.32 2.53 2.48 3.56 ;
        RECT 3.79 2.53 3.95 3.56 ;
        RECT 4.81 2.53 4.97 3.56 ;
        RECT 5.83 2.53 5.99 3.56 ;
        RECT 6.34 2.53 6.5 3.56 ;
        RECT 6.34 4 6.5 5.03 ;
        RECT 7.36 2.53 7.52 3.56 ;
        RECT 7.36 4 7.52 5.03 ;
        RECT 8.38 2.53 8.54 3.56 ;
        RECT 8.38 4 8.54 5.03 ;
        RECT 9.4 2.53 9.56 3.56 ;
        RECT 9.4 4 9.56 5.03 ;
        RECT 10.42 2.53 10.58 5.03 ;
        RECT 10.58 3.56 11.52 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0 7.34 11.52 7.78 ;
        RECT 2.32 0.22 2.48 1.1 ;
        RECT 3.79 0.22 3.95 1.1 ;
        RECT 4.81 0.22 4.97 1.1 ;
        RECT 5.83 0.22 5.99 1.1 ;
        RECT 6.34 0.22 6.5 1.1 ;
        RECT 6.34 6.46 6.5 7.34 ;
        RECT 7.36 0.22 7.52 1.1 ;
        RECT 7.36 6.46 7.52 7.34 ;
        RECT 8.38 0.22 8.54 1.1 ;
        RECT 8.38 6.46 8.54 7.34 ;
        RECT 9.4 0.22 9.56 1.1 ;
        RECT 9.4 6.46 9.56 7.34 ;
        RECT 10.42 0.22 10.58 1.1 ;
        RECT 10.42 6.46 10.58 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.28 0.5 3.44 1.43 ;
      RECT 3.28 1.43 3.7 1.59 ;
      RECT 3.28 1.59 3.44 3.13 ;
      RECT 3.7 1.365 4.04 1.655 ;
      RECT 4.3 0.5 4.46 1.84 ;
      RECT 4.3 1.84 5.32 2 ;
      RECT 4.3 2 4.46 3.13 ;
      RECT 5.32 0.5 5.48 1.43 ;
      RECT 5.32 1.43 6.25 1.59 ;
      RECT 5.32 1.59 5.48 3.13 ;
      RECT 6.25 1.365 6.59 1.655 ;
      RECT 6.25 5.905 6.59 6.195 ;
    LAYER Via1 ;
      RECT 2.785 1.415 2.975 1.605 ;
      RECT 6.325 1.415 6.515 1.605 ;
      RECT 6.325 5.955 6.515 6.145 ;
      RECT 9.895 1.825 10.085 2.015 ;
      RECT 9.895 5.545 10.085 5.735 ;
    LAYER Metal2 ;
      RECT 6.32 1.365 6.52 6.195 ;
    LAYER Via2 ;
      RECT 9.895 1.505 10.085 1.695 ;
  END
END gd_pchdrv

END LIBRARY
