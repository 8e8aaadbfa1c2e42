VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_timer
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_timer 0 0 ;
  SIZE 23.04 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 1.365 1.13 1.655 ;
        RECT 0.815 4.22 7.825 4.43 ;
        RECT 7.51 1.365 7.85 1.655 ;
      LAYER Metal2 ;
        RECT 0.86 1.365 1.06 4.47 ;
        RECT 7.58 1.365 7.78 4.47 ;
    END
  END CLK
  PIN CSQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 13.465 2.09 13.755 ;
        RECT 1.775 5.51 17.425 5.72 ;
        RECT 7.51 13.465 7.85 13.755 ;
        RECT 14.23 13.465 14.57 13.755 ;
        RECT 17.11 1.365 17.45 1.655 ;
      LAYER Metal2 ;
        RECT 1.82 5.47 2.02 13.755 ;
        RECT 7.58 5.47 7.78 13.755 ;
        RECT 13.82 5.47 14.02 10.405 ;
        RECT 14.02 10.16 14.3 10.36 ;
        RECT 14.3 10.115 14.5 13.755 ;
        RECT 17.18 1.365 17.38 5.76 ;
    END
  END CSQ
  PIN PCHB_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 11.99 1.52 13.12 ;
        RECT 1.36 13.12 3.28 13.28 ;
        RECT 2.27 13.055 2.53 13.12 ;
        RECT 2.27 13.28 2.53 13.345 ;
        RECT 2.32 13.345 2.48 14.62 ;
        RECT 3.28 11.99 3.44 13.28 ;
      LAYER Metal2 ;
        RECT 2.3 12.455 2.5 13.345 ;
    END
  END PCHB_N
  PIN WIN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.95 13.055 10.21 13.345 ;
        RECT 10 11.99 10.16 13.055 ;
        RECT 10 13.345 10.16 14.62 ;
      LAYER Metal2 ;
        RECT 9.98 12.455 10.18 13.345 ;
    END
  END WIN
  PIN SAEP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.67 13.055 16.93 13.345 ;
        RECT 16.72 11.99 16.88 13.055 ;
        RECT 16.72 13.345 16.88 14.62 ;
      LAYER Metal2 ;
        RECT 16.7 12.455 16.9 13.345 ;
    END
  END SAEP
  PIN EN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.55 1.775 19.81 2.065 ;
        RECT 19.6 0.5 19.76 1.775 ;
        RECT 19.6 2.065 19.76 3.13 ;
      LAYER Metal2 ;
        RECT 19.58 1.775 19.78 2.665 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 23.04 4 ;
        RECT 0 11.12 23.04 11.56 ;
        RECT 0.4 2.53 0.56 3.56 ;
        RECT 0.4 10.09 0.56 11.12 ;
        RECT 0.4 11.56 0.56 12.59 ;
        RECT 2.32 2.87 2.48 3.56 ;
        RECT 2.32 10.09 2.48 11.12 ;
        RECT 2.32 11.56 2.48 12.59 ;
        RECT 4.24 2.53 4.4 3.56 ;
        RECT 4.24 10.09 4.4 11.12 ;
        RECT 4.24 11.56 4.4 12.59 ;
        RECT 5.2 11.56 5.36 12.59 ;
        RECT 6.16 2.53 6.32 3.56 ;
        RECT 6.16 10.09 6.32 11.12 ;
        RECT 7.12 10.43 7.28 11.12 ;
        RECT 7.12 11.56 7.28 12.59 ;
        RECT 8.08 2.53 8.24 3.56 ;
        RECT 9.04 2.53 9.2 3.56 ;
        RECT 9.04 10.43 9.2 11.12 ;
        RECT 9.04 11.56 9.2 12.59 ;
        RECT 10.96 2.53 11.12 3.56 ;
        RECT 10.96 10.43 11.12 11.12 ;
        RECT 10.96 11.56 11.12 12.59 ;
        RECT 11.92 11.56 12.08 12.59 ;
        RECT 12.88 2.53 13.04 3.56 ;
        RECT 12.88 10.43 13.04 11.12 ;
        RECT 13.84 2.53 14 3.56 ;
        RECT 13.84 10.43 14 11.12 ;
        RECT 13.84 11.56 14 12.59 ;
        RECT 15.76 2.53 15.92 3.56 ;
        RECT 15.76 10.43 15.92 11.12 ;
        RECT 15.76 11.56 15.92 12.59 ;
        RECT 16.72 2.53 16.88 3.56 ;
        RECT 17.68 10.43 17.84 11.12 ;
        RECT 17.68 11.56 17.84 12.59 ;
        RECT 18.64 2.53 18.8 3.56 ;
        RECT 18.64 10.43 18.8 11.12 ;
        RECT 20.56 2.53 20.72 3.56 ;
        RECT 20.56 10.43 20.72 11.12 ;
        RECT 22.48 10.43 22.64 11.12 ;
      LAYER Metal2 ;
        RECT 21.02 3.635 21.22 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 23.04 0.22 ;
        RECT 0 7.34 23.04 7.78 ;
        RECT 0 14.9 23.04 15.34 ;
        RECT 0.4 0.22 0.56 1.1 ;
        RECT 0.4 7.78 0.56 8.66 ;
        RECT 0.4 14.02 0.56 14.9 ;
        RECT 2.32 0.22 2.48 0.76 ;
        RECT 2.32 7.78 2.48 8.66 ;
        RECT 4.24 0.22 4.4 1.1 ;
        RECT 4.24 7.78 4.4 8.66 ;
        RECT 4.24 14.02 4.4 14.9 ;
        RECT 5.2 14.02 5.36 14.9 ;
        RECT 6.16 0.22 6.32 1.1 ;
        RECT 6.16 7.78 6.32 8.66 ;
        RECT 7.12 7.78 7.28 8.32 ;
        RECT 9.04 0.22 9.2 1.1 ;
        RECT 9.04 7.78 9.2 8.32 ;
        RECT 9.04 14.02 9.2 14.9 ;
        RECT 10.96 7.78 11.12 8.32 ;
        RECT 10.96 14.02 11.12 14.9 ;
        RECT 11.92 14.02 12.08 14.9 ;
        RECT 12.88 0.22 13.04 1.1 ;
        RECT 13.84 0.22 14 1.1 ;
        RECT 13.84 7.78 14 8.32 ;
        RECT 15.76 7.78 15.92 8.32 ;
        RECT 15.76 14.02 15.92 14.9 ;
        RECT 16.72 0.22 16.88 1.1 ;
        RECT 17.68 14.02 17.84 14.9 ;
        RECT 18.64 0.22 18.8 1.1 ;
        RECT 18.64 7.78 18.8 8.32 ;
        RECT 20.56 0.22 20.72 1.1 ;
        RECT 20.56 7.78 20.72 8.32 ;
      LAYER Metal2 ;
        RECT 21.5 -0.145 21.7 15.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 8.925 1.13 9.215 ;
      RECT 0.79 13.465 1.13 13.755 ;
      RECT 0.815 5.08 14.545 5.29 ;
      RECT 1.36 0.5 1.52 1.43 ;
      RECT 1.36 1.43 2.71 1.59 ;
      RECT 1.36 1.59 1.52 3.13 ;
      RECT 1.36 8.06 1.52 8.99 ;
      RECT 1.36 8.99 2.71 9.15 ;
      RECT 1.36 9.15 1.52 10.69 ;
      RECT 2.71 1.365 3.05 1.655 ;
      RECT 2.71 8.925 3.05 9.215 ;
      RECT 3.28 0.5 3.44 1.43 ;
      RECT 3.28 1.43 4.63 1.59 ;
      RECT 3.28 1.59 3.44 3.13 ;
      RECT 3.28 8.06 3.44 9.4 ;
      RECT 3.28 9.4 5.15 9.56 ;
      RECT 3.28 9.56 3.44 10.69 ;
      RECT 3.67 13.465 4.01 13.755 ;
      RECT 4.63 1.365 4.97 1.655 ;
      RECT 5.135 6.8 22.225 7.01 ;
      RECT 5.15 9.335 5.2 9.625 ;
      RECT 5.2 0.5 5.36 1.43 ;
      RECT 5.2 1.43 6.55 1.59 ;
      RECT 5.2 1.59 5.36 3.13 ;
      RECT 5.2 8.06 5.36 8.99 ;
      RECT 5.2 8.99 7.51 9.15 ;
      RECT 5.2 9.15 5.36 10.69 ;
      RECT 5.36 9.335 5.41 9.625 ;
      RECT 5.59 13.465 5.93 13.755 ;
      RECT 6.16 11.99 6.32 13.12 ;
      RECT 6.16 13.12 8.08 13.28 ;
      RECT 6.55 1.365 6.89 1.655 ;
      RECT 6.55 13.465 6.89 13.755 ;
      RECT 7.12 1.84 8.03 2 ;
      RECT 7.12 2 7.28 3.13 ;
      RECT 7.51 8.925 7.85 9.215 ;
      RECT 8.015 4.65 12.625 4.86 ;
      RECT 8.03 1.775 8.29 2.065 ;
      RECT 8.08 0.5 8.24 1.43 ;
      RECT 8.08 1.43 9.43 1.59 ;
      RECT 8.08 1.59 8.24 1.775 ;
      RECT 8.08 8.06 8.24 8.99 ;
      RECT 8.08 8.99 9.43 9.15 ;
      RECT 8.08 9.15 8.24 10.69 ;
      RECT 8.08 11.99 8.24 13.53 ;
      RECT 8.08 13.53 9.43 13.69 ;
      RECT 8.08 13.69 8.24 14.62 ;
      RECT 9.43 1.365 9.77 1.655 ;
      RECT 9.43 8.925 9.77 9.215 ;
      RECT 9.43 13.465 9.77 13.755 ;
      RECT 10 1.84 11.92 2 ;
      RECT 10 2 10.16 3.13 ;
      RECT 10 8.06 10.16 8.99 ;
      RECT 10 8.99 11.35 9.15 ;
      RECT 10 9.15 10.16 10.69 ;
      RECT 10.39 1.365 10.73 1.655 ;
      RECT 10.415 4.22 15.985 4.43 ;
      RECT 10.91 1.775 11.17 1.84 ;
      RECT 10.91 2 11.17 2.065 ;
      RECT 10.96 0.5 11.12 1.775 ;
      RECT 11.35 8.925 11.69 9.215 ;
      RECT 11.92 1.84 12.08 3.13 ;
      RECT 11.92 9.4 12.08 10.69 ;
      RECT 12.08 9.4 12.88 9.56 ;
      RECT 12.31 1.365 12.65 1.655 ;
      RECT 12.31 8.925 12.65 9.215 ;
      RECT 12.31 13.465 12.65 13.755 ;
      RECT 12.815 6.37 15.025 6.58 ;
      RECT 12.88 8.06 13.04 8.99 ;
      RECT 12.88 8.99 14.23 9.15 ;
      RECT 12.88 9.15 13.04 9.56 ;
      RECT 12.88 11.99 13.04 13.12 ;
      RECT 12.88 13.12 14.8 13.28 ;
      RECT 13.27 13.465 13.61 13.755 ;
      RECT 14.23 1.365 14.57 1.655 ;
      RECT 14.23 8.925 14.57 9.215 ;
      RECT 14.75 9.335 15.01 9.625 ;
      RECT 14.8 1.84 15.71 2 ;
      RECT 14.8 2 14.96 3.13 ;
      RECT 14.8 8.06 14.96 8.99 ;
      RECT 14.8 8.99 16.15 9.15 ;
      RECT 14.8 9.15 14.96 9.335 ;
      RECT 14.8 9.625 14.96 10.69 ;
      RECT 14.8 11.99 14.96 13.53 ;
      RECT 14.8 13.53 16.15 13.69 ;
      RECT 14.8 13.69 14.96 14.62 ;
      RECT 15.19 1.365 15.53 1.655 ;
      RECT 15.215 4.65 22.705 4.86 ;
      RECT 15.71 1.775 15.97 2.065 ;
      RECT 15.76 0.5 15.92 1.775 ;
      RECT 16.15 8.925 16.49 9.215 ;
      RECT 16.15 13.465 16.49 13.755 ;
      RECT 16.72 9.4 16.88 10.69 ;
      RECT 16.88 9.4 17.68 9.56 ;
      RECT 17.11 8.925 17.45 9.215 ;
      RECT 17.68 0.5 17.84 1.43 ;
      RECT 17.68 1.43 19.03 1.59 ;
      RECT 17.68 1.59 17.84 3.13 ;
      RECT 17.68 8.06 17.84 8.99 ;
      RECT 17.68 8.99 19.03 9.15 ;
      RECT 17.68 9.15 17.84 9.56 ;
      RECT 19.03 1.365 19.37 1.655 ;
      RECT 19.03 8.925 19.37 9.215 ;
      RECT 19.6 8.06 19.76 8.99 ;
      RECT 19.6 8.99 20.95 9.15 ;
      RECT 19.6 9.15 19.76 10.69 ;
      RECT 20.95 8.925 21.29 9.215 ;
      RECT 21.52 9.4 22.43 9.56 ;
      RECT 21.52 9.56 21.68 10.69 ;
      RECT 21.91 8.925 22.25 9.215 ;
      RECT 22.43 9.335 22.69 9.625 ;
      RECT 22.48 8.06 22.64 9.335 ;
    LAYER Via1 ;
      RECT 0.865 1.415 1.055 1.605 ;
      RECT 0.865 4.23 1.055 4.42 ;
      RECT 0.865 5.09 1.055 5.28 ;
      RECT 0.865 8.975 1.055 9.165 ;
      RECT 0.865 13.515 1.055 13.705 ;
      RECT 1.825 5.52 2.015 5.71 ;
      RECT 1.825 13.515 2.015 13.705 ;
      RECT 2.305 13.105 2.495 13.295 ;
      RECT 3.745 5.09 3.935 5.28 ;
      RECT 3.745 13.515 3.935 13.705 ;
      RECT 5.185 6.81 5.375 7 ;
      RECT 5.185 9.385 5.375 9.575 ;
      RECT 5.665 6.81 5.855 7 ;
      RECT 5.665 13.515 5.855 13.705 ;
      RECT 6.625 5.09 6.815 5.28 ;
      RECT 6.625 13.515 6.815 13.705 ;
      RECT 7.585 1.415 7.775 1.605 ;
      RECT 7.585 4.23 7.775 4.42 ;
      RECT 7.585 5.52 7.775 5.71 ;
      RECT 7.585 13.515 7.775 13.705 ;
      RECT 8.065 1.825 8.255 2.015 ;
      RECT 8.065 4.66 8.255 4.85 ;
      RECT 9.985 13.105 10.175 13.295 ;
      RECT 10.465 1.415 10.655 1.605 ;
      RECT 10.465 4.23 10.655 4.42 ;
      RECT 10.945 1.825 11.135 2.015 ;
      RECT 10.945 5.09 11.135 5.28 ;
      RECT 12.385 1.415 12.575 1.605 ;
      RECT 12.385 4.66 12.575 4.85 ;
      RECT 12.385 6.81 12.575 7 ;
      RECT 12.385 8.975 12.575 9.165 ;
      RECT 12.385 13.515 12.575 13.705 ;
      RECT 12.865 6.38 13.055 6.57 ;
      RECT 13.345 5.09 13.535 5.28 ;
      RECT 13.345 13.515 13.535 13.705 ;
      RECT 13.825 5.52 14.015 5.71 ;
      RECT 14.305 1.415 14.495 1.605 ;
      RECT 14.305 5.09 14.495 5.28 ;
      RECT 14.305 13.515 14.495 13.705 ;
      RECT 14.785 6.38 14.975 6.57 ;
      RECT 14.785 9.385 14.975 9.575 ;
      RECT 15.265 1.415 15.455 1.605 ;
      RECT 15.265 4.66 15.455 4.85 ;
      RECT 15.745 1.825 15.935 2.015 ;
      RECT 15.745 4.23 15.935 4.42 ;
      RECT 16.705 13.105 16.895 13.295 ;
      RECT 17.185 1.415 17.375 1.605 ;
      RECT 17.185 5.52 17.375 5.71 ;
      RECT 17.185 6.81 17.375 7 ;
      RECT 17.185 8.975 17.375 9.165 ;
      RECT 19.585 1.825 19.775 2.015 ;
      RECT 21.025 3.685 21.215 3.875 ;
      RECT 21.025 11.245 21.215 11.435 ;
      RECT 21.505 -0.095 21.695 0.095 ;
      RECT 21.505 7.465 21.695 7.655 ;
      RECT 21.505 15.025 21.695 15.215 ;
      RECT 21.985 6.81 22.175 7 ;
      RECT 21.985 8.975 22.175 9.165 ;
      RECT 22.465 4.66 22.655 4.85 ;
      RECT 22.465 9.385 22.655 9.575 ;
    LAYER Metal2 ;
      RECT 0.86 5.04 1.06 13.755 ;
      RECT 3.74 5.04 3.94 13.755 ;
      RECT 5.18 6.76 5.38 9.625 ;
      RECT 5.66 6.76 5.86 13.755 ;
      RECT 6.62 5.04 6.82 13.755 ;
      RECT 8.06 1.775 8.26 4.9 ;
      RECT 10.46 1.365 10.66 4.47 ;
      RECT 10.94 1.775 11.14 5.33 ;
      RECT 12.38 1.365 12.58 4.9 ;
      RECT 12.38 6.76 12.58 9.215 ;
      RECT 12.38 10.115 12.58 13.755 ;
      RECT 12.58 10.16 12.86 10.36 ;
      RECT 12.86 6.33 13.06 10.405 ;
      RECT 13.34 5.04 13.54 13.755 ;
      RECT 14.3 1.365 14.5 5.33 ;
      RECT 14.78 6.33 14.98 9.625 ;
      RECT 15.26 1.365 15.46 4.9 ;
      RECT 15.74 1.775 15.94 4.47 ;
      RECT 17.18 6.76 17.38 9.215 ;
      RECT 21.98 6.76 22.18 9.215 ;
      RECT 22.46 4.61 22.66 9.625 ;
  END
END gd_timer

END LIBRARY
