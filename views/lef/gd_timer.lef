VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_timer
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_timer 0 0 ;
  SIZE 28.8 BY 15.12 ;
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
        RECT 2.71 13.465 3.05 13.755 ;
        RECT 2.735 5.94 21.265 6.15 ;
        RECT 6.55 13.465 6.89 13.755 ;
        RECT 17.11 1.365 17.45 1.655 ;
        RECT 20.95 8.925 21.29 9.215 ;
      LAYER Metal2 ;
        RECT 2.78 5.9 2.98 13.755 ;
        RECT 6.62 5.9 6.82 13.755 ;
        RECT 16.7 2.555 16.9 6.19 ;
        RECT 16.9 2.6 17.18 2.8 ;
        RECT 17.18 1.365 17.38 2.845 ;
        RECT 21.02 5.9 21.22 9.215 ;
    END
  END CSQ
  PIN TBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.87 8.925 23.21 9.215 ;
        RECT 22.895 5.94 27.505 6.15 ;
        RECT 27.23 9.335 27.49 9.625 ;
        RECT 27.28 9.625 27.44 10.69 ;
      LAYER Metal2 ;
        RECT 22.94 5.9 23.14 9.215 ;
        RECT 27.26 5.9 27.46 9.625 ;
    END
  END TBL
  PIN PCHB_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 11.99 2.48 13.12 ;
        RECT 2.32 13.12 4.24 13.28 ;
        RECT 3.23 13.055 3.49 13.12 ;
        RECT 3.23 13.28 3.49 13.345 ;
        RECT 3.28 13.345 3.44 14.62 ;
        RECT 4.24 11.99 4.4 13.28 ;
      LAYER Metal2 ;
        RECT 3.26 12.455 3.46 13.345 ;
    END
  END PCHB_N
  PIN WIN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.91 13.055 11.17 13.345 ;
        RECT 10.96 11.99 11.12 13.055 ;
        RECT 10.96 13.345 11.12 14.62 ;
      LAYER Metal2 ;
        RECT 10.94 12.455 11.14 13.345 ;
    END
  END WIN
  PIN SAEW
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.335 5.51 27.985 5.72 ;
        RECT 24.35 13.055 24.61 13.12 ;
        RECT 24.35 13.12 24.61 13.345 ;
        RECT 24.4 13.345 24.56 14.62 ;
        RECT 24.61 13.12 25.52 13.28 ;
        RECT 25.36 11.99 25.52 13.12 ;
      LAYER Metal2 ;
        RECT 24.38 5.47 24.58 13.345 ;
        RECT 27.74 5.47 27.94 14.425 ;
        RECT 27.94 14.18 28.8 14.38 ;
    END
  END SAEW
  PIN SAEF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.27 13.465 13.61 13.755 ;
        RECT 13.295 6.37 28.465 6.58 ;
        RECT 18.64 9.4 24.4 9.56 ;
        RECT 18.64 9.56 18.8 10.69 ;
        RECT 20.56 9.56 20.72 10.69 ;
        RECT 22.48 9.56 22.64 10.69 ;
        RECT 23.39 9.335 23.65 9.4 ;
        RECT 23.39 9.56 23.65 9.625 ;
        RECT 23.44 8.06 23.6 9.335 ;
        RECT 24.4 9.4 24.56 10.69 ;
      LAYER Metal2 ;
        RECT 13.34 6.33 13.54 13.755 ;
        RECT 23.42 6.33 23.62 9.625 ;
        RECT 28.22 6.33 28.42 8.545 ;
        RECT 28.42 8.3 28.8 8.5 ;
    END
  END SAEF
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
        RECT 0 3.56 28.8 4 ;
        RECT 0 11.12 28.8 11.56 ;
        RECT 0.4 2.53 0.56 3.56 ;
        RECT 0.4 10.43 0.56 11.12 ;
        RECT 1.36 11.56 1.52 12.59 ;
        RECT 2.32 2.87 2.48 3.56 ;
        RECT 2.32 10.43 2.48 11.12 ;
        RECT 3.28 11.56 3.44 12.59 ;
        RECT 4.24 2.53 4.4 3.56 ;
        RECT 4.24 10.43 4.4 11.12 ;
        RECT 5.2 11.56 5.36 12.59 ;
        RECT 6.16 2.53 6.32 3.56 ;
        RECT 6.16 10.43 6.32 11.12 ;
        RECT 6.16 11.56 6.32 12.59 ;
        RECT 8.08 2.53 8.24 3.56 ;
        RECT 8.08 10.43 8.24 11.12 ;
        RECT 8.08 11.56 8.24 12.59 ;
        RECT 9.04 2.53 9.2 3.56 ;
        RECT 10 10.43 10.16 11.12 ;
        RECT 10 11.56 10.16 12.59 ;
        RECT 10.96 2.53 11.12 3.56 ;
        RECT 11.92 10.43 12.08 11.12 ;
        RECT 11.92 11.56 12.08 12.59 ;
        RECT 12.88 2.53 13.04 3.56 ;
        RECT 12.88 11.56 13.04 12.25 ;
        RECT 13.84 2.53 14 3.56 ;
        RECT 13.84 10.43 14 11.12 ;
        RECT 14.8 11.56 14.96 12.25 ;
        RECT 15.76 2.53 15.92 3.56 ;
        RECT 15.76 10.43 15.92 11.12 ;
        RECT 16.72 2.53 16.88 3.56 ;
        RECT 16.72 11.56 16.88 12.25 ;
        RECT 17.68 10.43 17.84 11.12 ;
        RECT 18.64 2.53 18.8 3.56 ;
        RECT 18.64 11.56 18.8 12.25 ;
        RECT 19.6 10.09 19.76 11.12 ;
        RECT 20.56 2.53 20.72 3.56 ;
        RECT 20.56 11.56 20.72 12.25 ;
        RECT 21.52 2.53 21.68 3.56 ;
        RECT 21.52 10.09 21.68 11.12 ;
        RECT 23.44 2.53 23.6 3.56 ;
        RECT 23.44 10.09 23.6 11.12 ;
        RECT 23.44 11.56 23.6 12.59 ;
        RECT 25.36 2.53 25.52 3.56 ;
        RECT 25.36 10.09 25.52 11.12 ;
        RECT 26.32 10.09 26.48 11.12 ;
        RECT 27.28 2.53 27.44 3.56 ;
        RECT 28.24 10.09 28.4 11.12 ;
      LAYER Metal2 ;
        RECT 25.34 3.635 25.54 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.8 0.22 ;
        RECT 0 7.34 28.8 7.78 ;
        RECT 0 14.9 28.8 15.34 ;
        RECT 0.4 0.22 0.56 1.1 ;
        RECT 0.4 7.78 0.56 8.32 ;
        RECT 1.36 14.02 1.52 14.9 ;
        RECT 2.32 0.22 2.48 0.76 ;
        RECT 2.32 7.78 2.48 8.32 ;
        RECT 4.24 0.22 4.4 1.1 ;
        RECT 4.24 7.78 4.4 8.32 ;
        RECT 5.2 14.02 5.36 14.9 ;
        RECT 6.16 0.22 6.32 1.1 ;
        RECT 6.16 7.78 6.32 8.32 ;
        RECT 6.16 14.02 6.32 14.9 ;
        RECT 8.08 7.78 8.24 8.32 ;
        RECT 9.04 0.22 9.2 1.1 ;
        RECT 10 7.78 10.16 8.32 ;
        RECT 10 14.02 10.16 14.9 ;
        RECT 11.92 7.78 12.08 8.32 ;
        RECT 11.92 14.02 12.08 14.9 ;
        RECT 12.88 0.22 13.04 1.1 ;
        RECT 12.88 14.36 13.04 14.9 ;
        RECT 13.84 0.22 14 1.1 ;
        RECT 13.84 7.78 14 8.32 ;
        RECT 14.8 14.36 14.96 14.9 ;
        RECT 15.76 7.78 15.92 8.32 ;
        RECT 16.72 0.22 16.88 1.1 ;
        RECT 16.72 14.36 16.88 14.9 ;
        RECT 18.64 0.22 18.8 1.1 ;
        RECT 18.64 14.36 18.8 14.9 ;
        RECT 19.6 7.78 19.76 8.66 ;
        RECT 20.56 0.22 20.72 1.1 ;
        RECT 20.56 14.36 20.72 14.9 ;
        RECT 21.52 0.22 21.68 1.1 ;
        RECT 23.44 0.22 23.6 1.1 ;
        RECT 23.44 14.02 23.6 14.9 ;
        RECT 25.36 0.22 25.52 1.1 ;
        RECT 25.36 14.02 25.52 14.9 ;
        RECT 27.28 0.22 27.44 1.1 ;
      LAYER Metal2 ;
        RECT 25.82 -0.035 26.02 15.155 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 8.925 1.13 9.215 ;
      RECT 0.815 5.08 27.025 5.29 ;
      RECT 1.36 0.5 1.52 1.43 ;
      RECT 1.36 1.43 2.71 1.59 ;
      RECT 1.36 1.59 1.52 3.13 ;
      RECT 1.36 8.06 1.52 8.99 ;
      RECT 1.36 8.99 2.71 9.15 ;
      RECT 1.36 9.15 1.52 10.69 ;
      RECT 1.75 13.465 2.09 13.755 ;
      RECT 1.775 5.51 22.225 5.72 ;
      RECT 2.71 1.365 3.05 1.655 ;
      RECT 2.71 8.925 3.05 9.215 ;
      RECT 3.28 0.5 3.44 1.43 ;
      RECT 3.28 1.43 4.63 1.59 ;
      RECT 3.28 1.59 3.44 3.13 ;
      RECT 3.28 8.06 3.44 8.99 ;
      RECT 3.28 8.99 4.63 9.15 ;
      RECT 3.28 9.15 3.44 10.69 ;
      RECT 4.63 1.365 4.97 1.655 ;
      RECT 4.63 8.925 4.97 9.215 ;
      RECT 4.63 13.465 4.97 13.755 ;
      RECT 5.2 0.5 5.36 1.43 ;
      RECT 5.2 1.43 6.55 1.59 ;
      RECT 5.2 1.59 5.36 3.13 ;
      RECT 5.2 8.06 5.36 8.99 ;
      RECT 5.2 8.99 6.55 9.15 ;
      RECT 5.2 9.15 5.36 10.69 ;
      RECT 6.55 1.365 6.89 1.655 ;
      RECT 6.55 8.925 6.89 9.215 ;
      RECT 7.12 1.84 8.03 2 ;
      RECT 7.12 2 7.28 3.13 ;
      RECT 7.12 8.06 7.28 8.99 ;
      RECT 7.12 8.99 8.47 9.15 ;
      RECT 7.12 9.15 7.28 10.69 ;
      RECT 7.12 11.99 7.28 13.12 ;
      RECT 7.12 13.12 9.04 13.28 ;
      RECT 7.51 13.465 7.85 13.755 ;
      RECT 7.535 6.8 14.065 7.01 ;
      RECT 8.015 4.65 12.625 4.86 ;
      RECT 8.03 1.775 8.29 2.065 ;
      RECT 8.08 0.5 8.24 1.43 ;
      RECT 8.08 1.43 9.43 1.59 ;
      RECT 8.08 1.59 8.24 1.775 ;
      RECT 8.47 8.925 8.81 9.215 ;
      RECT 8.47 13.465 8.81 13.755 ;
      RECT 9.04 8.06 9.2 8.99 ;
      RECT 9.04 8.99 10.39 9.15 ;
      RECT 9.04 9.15 9.2 10.69 ;
      RECT 9.04 11.99 9.2 13.53 ;
      RECT 9.04 13.53 10.39 13.69 ;
      RECT 9.04 13.69 9.2 14.62 ;
      RECT 9.43 1.365 9.77 1.655 ;
      RECT 10 1.84 11.92 2 ;
      RECT 10 2 10.16 3.13 ;
      RECT 10.39 1.365 10.73 1.655 ;
      RECT 10.39 8.925 10.73 9.215 ;
      RECT 10.39 13.465 10.73 13.755 ;
      RECT 10.415 4.22 15.985 4.43 ;
      RECT 10.91 1.775 11.17 1.84 ;
      RECT 10.91 2 11.17 2.065 ;
      RECT 10.96 0.5 11.12 1.775 ;
      RECT 10.96 8.06 11.12 8.99 ;
      RECT 10.96 8.99 12.31 9.15 ;
      RECT 10.96 9.15 11.12 10.69 ;
      RECT 11.92 1.84 12.08 3.13 ;
      RECT 12.31 1.365 12.65 1.655 ;
      RECT 12.31 8.925 12.65 9.215 ;
      RECT 12.88 8.06 13.04 8.99 ;
      RECT 12.88 8.99 14.23 9.15 ;
      RECT 12.88 9.15 13.04 10.69 ;
      RECT 13.79 13.055 14.05 13.345 ;
      RECT 13.84 11.99 14 13.055 ;
      RECT 13.84 13.345 14 13.53 ;
      RECT 13.84 13.53 15.19 13.69 ;
      RECT 13.84 13.69 14 14.62 ;
      RECT 14.23 1.365 14.57 1.655 ;
      RECT 14.23 8.925 14.57 9.215 ;
      RECT 14.8 1.84 15.71 2 ;
      RECT 14.8 2 14.96 3.13 ;
      RECT 14.8 8.06 14.96 8.99 ;
      RECT 14.8 8.99 16.15 9.15 ;
      RECT 14.8 9.15 14.96 10.69 ;
      RECT 15.19 1.365 15.53 1.655 ;
      RECT 15.19 13.465 15.53 13.755 ;
      RECT 15.215 4.65 21.745 4.86 ;
      RECT 15.71 1.775 15.97 2.065 ;
      RECT 15.76 0.5 15.92 1.775 ;
      RECT 15.76 11.99 15.92 13.53 ;
      RECT 15.76 13.53 17.11 13.69 ;
      RECT 15.76 13.69 15.92 14.62 ;
      RECT 16.15 8.925 16.49 9.215 ;
      RECT 16.72 9.4 16.88 10.69 ;
      RECT 16.88 9.4 17.68 9.56 ;
      RECT 17.11 8.925 17.45 9.215 ;
      RECT 17.11 13.465 17.45 13.755 ;
      RECT 17.615 4.22 25.105 4.43 ;
      RECT 17.63 1.775 17.89 2.065 ;
      RECT 17.68 0.5 17.84 1.43 ;
      RECT 17.68 1.43 19.03 1.59 ;
      RECT 17.68 1.59 17.84 1.775 ;
      RECT 17.68 2.065 17.84 3.13 ;
      RECT 17.68 8.06 17.84 8.99 ;
      RECT 17.68 8.99 19.03 9.15 ;
      RECT 17.68 9.15 17.84 9.56 ;
      RECT 17.68 11.99 17.84 13.53 ;
      RECT 17.68 13.53 19.03 13.69 ;
      RECT 17.68 13.69 17.84 14.62 ;
      RECT 19.03 1.365 19.37 1.655 ;
      RECT 19.03 8.925 19.37 9.215 ;
      RECT 19.03 13.465 19.37 13.755 ;
      RECT 19.535 6.8 24.145 7.01 ;
      RECT 19.55 13.055 19.81 13.345 ;
      RECT 19.6 11.99 19.76 13.055 ;
      RECT 19.6 13.345 19.76 13.53 ;
      RECT 19.6 13.53 20.95 13.69 ;
      RECT 19.6 13.69 19.76 14.62 ;
      RECT 20.95 13.465 21.29 13.755 ;
      RECT 21.47 13.055 21.73 13.345 ;
      RECT 21.52 11.99 21.68 13.055 ;
      RECT 21.52 13.345 21.68 14.62 ;
      RECT 21.91 1.365 22.25 1.655 ;
      RECT 22.48 0.5 22.64 1.43 ;
      RECT 22.48 1.43 23.83 1.59 ;
      RECT 22.48 1.59 22.64 3.13 ;
      RECT 23.83 1.365 24.17 1.655 ;
      RECT 23.83 13.465 24.17 13.755 ;
      RECT 24.4 0.5 24.56 1.84 ;
      RECT 24.4 1.84 26.27 2 ;
      RECT 24.4 2 24.56 3.13 ;
      RECT 24.79 13.465 25.13 13.755 ;
      RECT 26.27 1.775 26.53 2.065 ;
      RECT 26.32 0.5 26.48 1.775 ;
      RECT 26.32 2.065 26.48 3.13 ;
      RECT 26.71 8.925 27.05 9.215 ;
    LAYER Via1 ;
      RECT 0.865 1.415 1.055 1.605 ;
      RECT 0.865 4.23 1.055 4.42 ;
      RECT 0.865 5.09 1.055 5.28 ;
      RECT 0.865 8.975 1.055 9.165 ;
      RECT 1.825 5.52 2.015 5.71 ;
      RECT 1.825 13.515 2.015 13.705 ;
      RECT 2.785 5.95 2.975 6.14 ;
      RECT 2.785 13.515 2.975 13.705 ;
      RECT 3.265 13.105 3.455 13.295 ;
      RECT 4.705 5.52 4.895 5.71 ;
      RECT 4.705 13.515 4.895 13.705 ;
      RECT 6.625 5.95 6.815 6.14 ;
      RECT 6.625 13.515 6.815 13.705 ;
      RECT 7.585 1.415 7.775 1.605 ;
      RECT 7.585 4.23 7.775 4.42 ;
      RECT 7.585 6.81 7.775 7 ;
      RECT 7.585 13.515 7.775 13.705 ;
      RECT 8.065 1.825 8.255 2.015 ;
      RECT 8.065 4.66 8.255 4.85 ;
      RECT 8.545 5.52 8.735 5.71 ;
      RECT 8.545 13.515 8.735 13.705 ;
      RECT 10.465 1.415 10.655 1.605 ;
      RECT 10.465 4.23 10.655 4.42 ;
      RECT 10.945 1.825 11.135 2.015 ;
      RECT 10.945 5.52 11.135 5.71 ;
      RECT 10.945 13.105 11.135 13.295 ;
      RECT 12.385 1.415 12.575 1.605 ;
      RECT 12.385 4.66 12.575 4.85 ;
      RECT 13.345 6.38 13.535 6.57 ;
      RECT 13.345 13.515 13.535 13.705 ;
      RECT 13.825 6.81 14.015 7 ;
      RECT 13.825 13.105 14.015 13.295 ;
      RECT 14.305 1.415 14.495 1.605 ;
      RECT 14.305 5.52 14.495 5.71 ;
      RECT 15.265 1.415 15.455 1.605 ;
      RECT 15.265 4.66 15.455 4.85 ;
      RECT 15.745 1.825 15.935 2.015 ;
      RECT 15.745 4.23 15.935 4.42 ;
      RECT 16.705 5.95 16.895 6.14 ;
      RECT 17.185 1.415 17.375 1.605 ;
      RECT 17.185 5.09 17.375 5.28 ;
      RECT 17.185 8.975 17.375 9.165 ;
      RECT 17.665 1.825 17.855 2.015 ;
      RECT 17.665 4.23 17.855 4.42 ;
      RECT 19.585 1.825 19.775 2.015 ;
      RECT 19.585 6.81 19.775 7 ;
      RECT 19.585 13.105 19.775 13.295 ;
      RECT 21.025 5.95 21.215 6.14 ;
      RECT 21.025 8.975 21.215 9.165 ;
      RECT 21.505 4.66 21.695 4.85 ;
      RECT 21.505 13.105 21.695 13.295 ;
      RECT 21.985 1.415 22.175 1.605 ;
      RECT 21.985 5.52 22.175 5.71 ;
      RECT 22.945 5.95 23.135 6.14 ;
      RECT 22.945 8.975 23.135 9.165 ;
      RECT 23.425 6.38 23.615 6.57 ;
      RECT 23.425 9.385 23.615 9.575 ;
      RECT 23.905 6.81 24.095 7 ;
      RECT 23.905 13.515 24.095 13.705 ;
      RECT 24.385 5.52 24.575 5.71 ;
      RECT 24.385 13.105 24.575 13.295 ;
      RECT 24.865 4.23 25.055 4.42 ;
      RECT 24.865 13.515 25.055 13.705 ;
      RECT 25.345 3.685 25.535 3.875 ;
      RECT 25.345 11.245 25.535 11.435 ;
      RECT 25.825 0.015 26.015 0.205 ;
      RECT 25.825 7.465 26.015 7.655 ;
      RECT 25.825 14.915 26.015 15.105 ;
      RECT 26.305 1.825 26.495 2.015 ;
      RECT 26.305 5.09 26.495 5.28 ;
      RECT 26.785 5.09 26.975 5.28 ;
      RECT 26.785 8.975 26.975 9.165 ;
      RECT 27.265 5.95 27.455 6.14 ;
      RECT 27.265 9.385 27.455 9.575 ;
      RECT 27.745 5.52 27.935 5.71 ;
      RECT 28.225 6.38 28.415 6.57 ;
    LAYER Metal2 ;
      RECT 0.86 5.04 1.06 9.215 ;
      RECT 1.82 5.47 2.02 13.755 ;
      RECT 4.7 5.47 4.9 13.755 ;
      RECT 7.58 6.76 7.78 13.755 ;
      RECT 8.06 1.775 8.26 4.9 ;
      RECT 8.54 5.47 8.74 13.755 ;
      RECT 10.46 1.365 10.66 4.47 ;
      RECT 10.94 1.775 11.14 5.76 ;
      RECT 12.38 1.365 12.58 4.9 ;
      RECT 13.82 6.76 14.02 13.345 ;
      RECT 14.3 1.365 14.5 5.76 ;
      RECT 15.26 1.365 15.46 4.9 ;
      RECT 15.74 1.775 15.94 4.47 ;
      RECT 17.18 5.04 17.38 9.215 ;
      RECT 17.66 1.775 17.86 4.47 ;
      RECT 19.58 6.76 19.78 13.345 ;
      RECT 21.5 4.61 21.7 13.345 ;
      RECT 21.98 1.365 22.18 5.76 ;
      RECT 23.9 6.76 24.1 13.755 ;
      RECT 24.86 4.18 25.06 13.755 ;
      RECT 26.3 1.775 26.5 5.33 ;
      RECT 26.78 5.04 26.98 9.215 ;
  END
END gd_timer

END LIBRARY
