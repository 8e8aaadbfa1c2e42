VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_timer
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_timer 0 0 ;
  SIZE 27.84 BY 15.12 ;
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
        RECT 1.775 5.94 24.145 6.15 ;
        RECT 7.51 13.465 7.85 13.755 ;
        RECT 17.11 1.365 17.45 1.655 ;
        RECT 23.83 8.925 24.17 9.215 ;
      LAYER Metal2 ;
        RECT 1.82 5.9 2.02 13.755 ;
        RECT 7.58 5.9 7.78 13.755 ;
        RECT 17.18 1.365 17.38 6.19 ;
        RECT 23.9 5.9 24.1 9.215 ;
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
        RECT 26.27 9.335 26.53 9.625 ;
        RECT 26.32 8.06 26.48 9.335 ;
        RECT 26.32 9.625 26.48 10.69 ;
      LAYER Metal2 ;
        RECT 26.3 8.735 26.5 9.625 ;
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
        RECT 0 3.56 27.84 4 ;
        RECT 0 11.12 27.84 11.56 ;
        RECT 0.4 2.53 0.56 3.56 ;
        RECT 0.4 10.43 0.56 11.12 ;
        RECT 0.4 11.56 0.56 12.59 ;
        RECT 2.32 2.87 2.48 3.56 ;
        RECT 2.32 10.43 2.48 11.12 ;
        RECT 2.32 11.56 2.48 12.59 ;
        RECT 4.24 2.53 4.4 3.56 ;
        RECT 4.24 10.43 4.4 11.12 ;
        RECT 4.24 11.56 4.4 12.59 ;
        RECT 5.2 11.56 5.36 12.59 ;
        RECT 6.16 2.53 6.32 3.56 ;
        RECT 6.16 10.43 6.32 11.12 ;
        RECT 7.12 10.43 7.28 11.12 ;
        RECT 7.12 11.56 7.28 12.59 ;
        RECT 8.08 2.53 8.24 3.56 ;
        RECT 9.04 2.53 9.2 3.56 ;
        RECT 9.04 10.43 9.2 11.12 ;
        RECT 9.04 11.56 9.2 12.59 ;
        RECT 10.96 2.53 11.12 3.56 ;
        RECT 10.96 10.43 11.12 11.12 ;
        RECT 10.96 11.56 11.12 12.59 ;
        RECT 11.92 10.43 12.08 11.12 ;
        RECT 12.88 2.53 13.04 3.56 ;
        RECT 13.84 2.53 14 3.56 ;
        RECT 13.84 10.43 14 11.12 ;
        RECT 15.76 2.53 15.92 3.56 ;
        RECT 15.76 10.43 15.92 11.12 ;
        RECT 16.72 2.53 16.88 3.56 ;
        RECT 16.72 10.43 16.88 11.12 ;
        RECT 18.64 2.53 18.8 3.56 ;
        RECT 18.64 10.43 18.8 11.12 ;
        RECT 20.56 2.53 20.72 3.56 ;
        RECT 20.56 10.43 20.72 11.12 ;
        RECT 21.52 2.53 21.68 3.56 ;
        RECT 21.52 10.09 21.68 11.12 ;
        RECT 23.44 2.53 23.6 3.56 ;
        RECT 23.44 10.09 23.6 11.12 ;
        RECT 25.36 2.53 25.52 3.56 ;
        RECT 25.36 10.09 25.52 11.12 ;
        RECT 27.28 2.53 27.44 3.56 ;
        RECT 27.28 10.09 27.44 11.12 ;
      LAYER Metal2 ;
        RECT 26.78 3.635 26.98 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.84 0.22 ;
        RECT 0 7.34 27.84 7.78 ;
        RECT 0 14.9 27.84 15.34 ;
        RECT 0.4 0.22 0.56 1.1 ;
        RECT 0.4 7.78 0.56 8.32 ;
        RECT 0.4 14.02 0.56 14.9 ;
        RECT 2.32 0.22 2.48 0.76 ;
        RECT 2.32 7.78 2.48 8.32 ;
        RECT 4.24 0.22 4.4 1.1 ;
        RECT 4.24 7.78 4.4 8.32 ;
        RECT 4.24 14.02 4.4 14.9 ;
        RECT 5.2 14.02 5.36 14.9 ;
        RECT 6.16 0.22 6.32 1.1 ;
        RECT 7.12 7.78 7.28 8.32 ;
        RECT 9.04 0.22 9.2 1.1 ;
        RECT 9.04 7.78 9.2 8.32 ;
        RECT 9.04 14.02 9.2 14.9 ;
        RECT 10.96 14.02 11.12 14.9 ;
        RECT 11.92 7.78 12.08 8.32 ;
        RECT 12.88 0.22 13.04 1.1 ;
        RECT 13.84 0.22 14 1.1 ;
        RECT 13.84 7.78 14 8.32 ;
        RECT 16.72 0.22 16.88 1.1 ;
        RECT 16.72 7.78 16.88 8.32 ;
        RECT 18.64 0.22 18.8 1.1 ;
        RECT 18.64 7.78 18.8 8.32 ;
        RECT 20.56 0.22 20.72 1.1 ;
        RECT 21.52 0.22 21.68 1.1 ;
        RECT 21.52 7.78 21.68 8.66 ;
        RECT 23.44 0.22 23.6 1.1 ;
        RECT 25.36 0.22 25.52 1.1 ;
        RECT 25.36 7.78 25.52 8.66 ;
        RECT 27.28 0.22 27.44 1.1 ;
        RECT 27.28 7.78 27.44 8.66 ;
      LAYER Metal2 ;
        RECT 27.26 -0.145 27.46 15.265 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 8.925 1.13 9.215 ;
      RECT 0.79 13.465 1.13 13.755 ;
      RECT 0.815 5.08 26.545 5.29 ;
      RECT 1.295 5.51 22.225 5.72 ;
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
      RECT 3.28 8.06 3.44 8.99 ;
      RECT 3.28 8.99 4.63 9.15 ;
      RECT 3.28 9.15 3.44 10.69 ;
      RECT 3.67 13.465 4.01 13.755 ;
      RECT 4.63 1.365 4.97 1.655 ;
      RECT 4.63 8.925 4.97 9.215 ;
      RECT 5.2 0.5 5.36 1.43 ;
      RECT 5.2 1.43 6.55 1.59 ;
      RECT 5.2 1.59 5.36 3.13 ;
      RECT 5.2 9.4 5.36 10.69 ;
      RECT 5.36 9.4 6.16 9.56 ;
      RECT 5.59 8.925 5.93 9.215 ;
      RECT 5.59 13.465 5.93 13.755 ;
      RECT 6.16 8.06 6.32 8.99 ;
      RECT 6.16 8.99 7.51 9.15 ;
      RECT 6.16 9.15 6.32 9.56 ;
      RECT 6.16 11.99 6.32 13.12 ;
      RECT 6.16 13.12 8.08 13.28 ;
      RECT 6.55 1.365 6.89 1.655 ;
      RECT 6.55 13.465 6.89 13.755 ;
      RECT 6.575 6.8 11.185 7.01 ;
      RECT 7.12 1.84 8.03 2 ;
      RECT 7.12 2 7.28 3.13 ;
      RECT 7.51 8.925 7.85 9.215 ;
      RECT 8.015 4.65 12.625 4.86 ;
      RECT 8.015 6.37 22.225 6.58 ;
      RECT 8.03 1.775 8.29 2.065 ;
      RECT 8.03 9.335 8.29 9.625 ;
      RECT 8.08 0.5 8.24 1.43 ;
      RECT 8.08 1.43 9.43 1.59 ;
      RECT 8.08 1.59 8.24 1.775 ;
      RECT 8.08 8.06 8.24 8.99 ;
      RECT 8.08 8.99 9.43 9.15 ;
      RECT 8.08 9.15 8.24 9.335 ;
      RECT 8.08 9.625 8.24 10.69 ;
      RECT 8.08 11.99 8.24 13.53 ;
      RECT 8.08 13.53 9.43 13.69 ;
      RECT 8.08 13.69 8.24 14.62 ;
      RECT 9.43 1.365 9.77 1.655 ;
      RECT 9.43 8.925 9.77 9.215 ;
      RECT 9.43 13.465 9.77 13.755 ;
      RECT 10 1.84 11.92 2 ;
      RECT 10 2 10.16 3.13 ;
      RECT 10 9.4 10.91 9.56 ;
      RECT 10 9.56 10.16 10.69 ;
      RECT 10.39 1.365 10.73 1.655 ;
      RECT 10.39 8.925 10.73 9.215 ;
      RECT 10.415 4.22 15.985 4.43 ;
      RECT 10.91 1.775 11.17 1.84 ;
      RECT 10.91 2 11.17 2.065 ;
      RECT 10.91 9.335 11.17 9.625 ;
      RECT 10.96 0.5 11.12 1.775 ;
      RECT 10.96 8.06 11.12 8.99 ;
      RECT 10.96 8.99 12.31 9.15 ;
      RECT 10.96 9.15 11.12 9.335 ;
      RECT 11.92 1.84 12.08 3.13 ;
      RECT 12.31 1.365 12.65 1.655 ;
      RECT 12.31 8.925 12.65 9.215 ;
      RECT 12.88 8.06 13.04 8.99 ;
      RECT 12.88 8.99 14.23 9.15 ;
      RECT 12.88 9.15 13.04 10.69 ;
      RECT 14.23 1.365 14.57 1.655 ;
      RECT 14.23 8.925 14.57 9.215 ;
      RECT 14.735 4.65 20.785 4.86 ;
      RECT 14.8 1.84 15.71 2 ;
      RECT 14.8 2 14.96 3.13 ;
      RECT 14.8 9.4 15.71 9.56 ;
      RECT 14.8 9.56 14.96 10.69 ;
      RECT 15.19 1.365 15.53 1.655 ;
      RECT 15.19 8.925 15.53 9.215 ;
      RECT 15.695 6.8 23.185 7.01 ;
      RECT 15.71 1.775 15.97 2.065 ;
      RECT 15.71 9.335 15.97 9.625 ;
      RECT 15.76 0.5 15.92 1.775 ;
      RECT 15.76 8.06 15.92 8.99 ;
      RECT 15.76 8.99 17.11 9.15 ;
      RECT 15.76 9.15 15.92 9.335 ;
      RECT 17.11 8.925 17.45 9.215 ;
      RECT 17.68 0.5 17.84 1.43 ;
      RECT 17.68 1.43 19.03 1.59 ;
      RECT 17.68 1.59 17.84 3.13 ;
      RECT 17.68 8.06 17.84 8.99 ;
      RECT 17.68 8.99 19.03 9.15 ;
      RECT 17.68 9.15 17.84 10.69 ;
      RECT 19.03 1.365 19.37 1.655 ;
      RECT 19.03 8.925 19.37 9.215 ;
      RECT 19.6 9.4 20.51 9.56 ;
      RECT 19.6 9.56 19.76 10.69 ;
      RECT 19.99 8.925 20.33 9.215 ;
      RECT 20.51 9.335 20.77 9.625 ;
      RECT 20.56 8.06 20.72 9.335 ;
      RECT 21.91 1.365 22.25 1.655 ;
      RECT 21.91 8.925 22.25 9.215 ;
      RECT 22.48 0.5 22.64 1.43 ;
      RECT 22.48 1.43 23.83 1.59 ;
      RECT 22.48 1.59 22.64 3.13 ;
      RECT 22.48 9.4 24.4 9.56 ;
      RECT 22.48 9.56 22.64 10.69 ;
      RECT 22.87 8.925 23.21 9.215 ;
      RECT 23.83 1.365 24.17 1.655 ;
      RECT 24.4 0.5 24.56 1.84 ;
      RECT 24.4 1.84 26.27 2 ;
      RECT 24.4 2 24.56 3.13 ;
      RECT 24.4 8.06 24.56 8.99 ;
      RECT 24.4 8.99 25.75 9.15 ;
      RECT 24.4 9.15 24.56 10.69 ;
      RECT 25.75 8.925 26.09 9.215 ;
      RECT 26.27 1.775 26.53 2.065 ;
      RECT 26.32 0.5 26.48 1.775 ;
      RECT 26.32 2.065 26.48 3.13 ;
    LAYER Via1 ;
      RECT 0.865 1.415 1.055 1.605 ;
      RECT 0.865 4.23 1.055 4.42 ;
      RECT 0.865 5.09 1.055 5.28 ;
      RECT 0.865 8.975 1.055 9.165 ;
      RECT 0.865 13.515 1.055 13.705 ;
      RECT 1.345 5.52 1.535 5.71 ;
      RECT 1.825 5.95 2.015 6.14 ;
      RECT 1.825 13.515 2.015 13.705 ;
      RECT 2.305 13.105 2.495 13.295 ;
      RECT 3.745 5.52 3.935 5.71 ;
      RECT 3.745 13.515 3.935 13.705 ;
      RECT 5.665 5.09 5.855 5.28 ;
      RECT 5.665 8.975 5.855 9.165 ;
      RECT 5.665 13.515 5.855 13.705 ;
      RECT 6.625 6.81 6.815 7 ;
      RECT 6.625 13.515 6.815 13.705 ;
      RECT 7.585 1.415 7.775 1.605 ;
      RECT 7.585 4.23 7.775 4.42 ;
      RECT 7.585 5.95 7.775 6.14 ;
      RECT 7.585 13.515 7.775 13.705 ;
      RECT 8.065 1.825 8.255 2.015 ;
      RECT 8.065 4.66 8.255 4.85 ;
      RECT 8.065 6.38 8.255 6.57 ;
      RECT 8.065 9.385 8.255 9.575 ;
      RECT 9.985 13.105 10.175 13.295 ;
      RECT 10.465 1.415 10.655 1.605 ;
      RECT 10.465 4.23 10.655 4.42 ;
      RECT 10.465 5.09 10.655 5.28 ;
      RECT 10.465 8.975 10.655 9.165 ;
      RECT 10.945 1.825 11.135 2.015 ;
      RECT 10.945 5.52 11.135 5.71 ;
      RECT 10.945 6.81 11.135 7 ;
      RECT 10.945 9.385 11.135 9.575 ;
      RECT 12.385 1.415 12.575 1.605 ;
      RECT 12.385 4.66 12.575 4.85 ;
      RECT 14.305 1.415 14.495 1.605 ;
      RECT 14.305 5.52 14.495 5.71 ;
      RECT 14.785 4.66 14.975 4.85 ;
      RECT 15.265 1.415 15.455 1.605 ;
      RECT 15.265 5.09 15.455 5.28 ;
      RECT 15.265 8.975 15.455 9.165 ;
      RECT 15.745 1.825 15.935 2.015 ;
      RECT 15.745 4.23 15.935 4.42 ;
      RECT 15.745 6.81 15.935 7 ;
      RECT 15.745 9.385 15.935 9.575 ;
      RECT 17.185 1.415 17.375 1.605 ;
      RECT 17.185 5.95 17.375 6.14 ;
      RECT 19.585 1.825 19.775 2.015 ;
      RECT 20.065 5.09 20.255 5.28 ;
      RECT 20.065 8.975 20.255 9.165 ;
      RECT 20.545 4.66 20.735 4.85 ;
      RECT 20.545 9.385 20.735 9.575 ;
      RECT 21.985 1.415 22.175 1.605 ;
      RECT 21.985 5.52 22.175 5.71 ;
      RECT 21.985 6.38 22.175 6.57 ;
      RECT 21.985 8.975 22.175 9.165 ;
      RECT 22.945 6.81 23.135 7 ;
      RECT 22.945 8.975 23.135 9.165 ;
      RECT 23.905 5.95 24.095 6.14 ;
      RECT 23.905 8.975 24.095 9.165 ;
      RECT 26.305 1.825 26.495 2.015 ;
      RECT 26.305 5.09 26.495 5.28 ;
      RECT 26.305 9.385 26.495 9.575 ;
      RECT 26.785 3.685 26.975 3.875 ;
      RECT 26.785 11.245 26.975 11.435 ;
      RECT 27.265 -0.095 27.455 0.095 ;
      RECT 27.265 7.465 27.455 7.655 ;
      RECT 27.265 15.025 27.455 15.215 ;
    LAYER Metal2 ;
      RECT 0.86 5.04 1.06 9.215 ;
      RECT 0.86 10.115 1.06 13.755 ;
      RECT 1.06 10.16 1.34 10.36 ;
      RECT 1.34 5.47 1.54 10.405 ;
      RECT 3.74 5.47 3.94 13.755 ;
      RECT 5.66 5.04 5.86 13.755 ;
      RECT 6.62 6.76 6.82 13.755 ;
      RECT 8.06 1.775 8.26 4.9 ;
      RECT 8.06 6.33 8.26 9.625 ;
      RECT 10.46 1.365 10.66 4.47 ;
      RECT 10.46 5.04 10.66 9.215 ;
      RECT 10.94 1.775 11.14 5.76 ;
      RECT 10.94 6.76 11.14 9.625 ;
      RECT 12.38 1.365 12.58 4.9 ;
      RECT 14.3 1.365 14.5 5.76 ;
      RECT 14.78 2.555 14.98 4.9 ;
      RECT 14.98 2.6 15.26 2.8 ;
      RECT 15.26 1.365 15.46 2.845 ;
      RECT 15.26 5.04 15.46 9.215 ;
      RECT 15.74 1.775 15.94 4.47 ;
      RECT 15.74 6.76 15.94 9.625 ;
      RECT 20.06 5.04 20.26 9.215 ;
      RECT 20.54 4.61 20.74 9.625 ;
      RECT 21.98 1.365 22.18 5.76 ;
      RECT 21.98 6.33 22.18 9.215 ;
      RECT 22.94 6.76 23.14 9.215 ;
      RECT 26.3 1.775 26.5 5.33 ;
  END
END gd_timer

END LIBRARY
