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
        RECT 1.775 5.94 19.345 6.15 ;
        RECT 5.59 13.465 5.93 13.755 ;
        RECT 17.11 1.365 17.45 1.655 ;
        RECT 19.03 8.925 19.37 9.215 ;
      LAYER Metal2 ;
        RECT 1.82 5.9 2.02 13.755 ;
        RECT 5.66 5.9 5.86 13.755 ;
        RECT 17.18 1.365 17.38 6.19 ;
        RECT 19.1 5.9 19.3 9.215 ;
    END
  END CSQ
  PIN TBL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.99 8.925 20.33 9.215 ;
      LAYER Metal2 ;
        RECT 20.06 8.325 20.26 9.215 ;
    END
  END TBL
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
  PIN SAEB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.48 9.4 24.4 9.56 ;
        RECT 22.48 9.56 22.64 10.69 ;
        RECT 23.39 9.335 23.65 9.4 ;
        RECT 23.39 9.56 23.65 9.625 ;
        RECT 23.44 8.06 23.6 9.335 ;
        RECT 24.4 9.4 24.56 10.69 ;
      LAYER Metal2 ;
        RECT 23.42 8.735 23.62 9.625 ;
    END
  END SAEB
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
        RECT 7.12 11.56 7.28 12.59 ;
        RECT 8.08 2.53 8.24 3.56 ;
        RECT 8.08 10.43 8.24 11.12 ;
        RECT 9.04 2.53 9.2 3.56 ;
        RECT 9.04 11.56 9.2 12.59 ;
        RECT 10 10.43 10.16 11.12 ;
        RECT 10.96 2.53 11.12 3.56 ;
        RECT 10.96 11.56 11.12 12.59 ;
        RECT 11.92 10.43 12.08 11.12 ;
        RECT 11.92 11.56 12.08 12.25 ;
        RECT 12.88 2.53 13.04 3.56 ;
        RECT 13.84 2.53 14 3.56 ;
        RECT 13.84 10.43 14 11.12 ;
        RECT 13.84 11.56 14 12.25 ;
        RECT 15.76 2.53 15.92 3.56 ;
        RECT 15.76 10.43 15.92 11.12 ;
        RECT 15.76 11.56 15.92 12.25 ;
        RECT 16.72 2.53 16.88 3.56 ;
        RECT 17.68 10.09 17.84 11.12 ;
        RECT 17.68 11.56 17.84 12.25 ;
        RECT 18.64 2.53 18.8 3.56 ;
        RECT 19.6 10.09 19.76 11.12 ;
        RECT 19.6 11.56 19.76 12.25 ;
        RECT 20.56 2.53 20.72 3.56 ;
        RECT 21.52 2.53 21.68 3.56 ;
        RECT 21.52 10.09 21.68 11.12 ;
        RECT 21.52 11.56 21.68 12.25 ;
        RECT 23.44 2.53 23.6 3.56 ;
        RECT 23.44 10.09 23.6 11.12 ;
        RECT 23.44 11.56 23.6 12.59 ;
        RECT 25.36 2.53 25.52 3.56 ;
        RECT 25.36 10.09 25.52 11.12 ;
        RECT 26.32 11.56 26.48 12.25 ;
        RECT 27.28 2.53 27.44 3.56 ;
      LAYER Metal2 ;
        RECT 23.9 3.635 24.1 11.485 ;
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
        RECT 6.16 7.78 6.32 8.32 ;
        RECT 8.08 7.78 8.24 8.32 ;
        RECT 9.04 0.22 9.2 1.1 ;
        RECT 9.04 14.02 9.2 14.9 ;
        RECT 10 7.78 10.16 8.32 ;
        RECT 10.96 14.02 11.12 14.9 ;
        RECT 11.92 7.78 12.08 8.32 ;
        RECT 11.92 14.36 12.08 14.9 ;
        RECT 12.88 0.22 13.04 1.1 ;
        RECT 13.84 0.22 14 1.1 ;
        RECT 13.84 7.78 14 8.32 ;
        RECT 13.84 14.36 14 14.9 ;
        RECT 15.76 7.78 15.92 8.32 ;
        RECT 15.76 14.36 15.92 14.9 ;
        RECT 16.72 0.22 16.88 1.1 ;
        RECT 17.68 7.78 17.84 8.32 ;
        RECT 17.68 14.36 17.84 14.9 ;
        RECT 18.64 0.22 18.8 1.1 ;
        RECT 19.6 14.36 19.76 14.9 ;
        RECT 20.56 0.22 20.72 1.1 ;
        RECT 21.52 0.22 21.68 1.1 ;
        RECT 21.52 7.78 21.68 8.66 ;
        RECT 21.52 14.36 21.68 14.9 ;
        RECT 23.44 0.22 23.6 1.1 ;
        RECT 23.44 14.02 23.6 14.9 ;
        RECT 25.36 0.22 25.52 1.1 ;
        RECT 25.36 7.78 25.52 8.66 ;
        RECT 25.36 14.02 25.52 14.9 ;
        RECT 26.32 14.36 26.48 14.9 ;
        RECT 27.28 0.22 27.44 1.1 ;
      LAYER Metal2 ;
        RECT 25.82 -0.145 26.02 15.265 ;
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
      RECT 5.2 8.06 5.36 8.99 ;
      RECT 5.2 8.99 6.55 9.15 ;
      RECT 5.2 9.15 5.36 10.69 ;
      RECT 6.16 11.99 6.32 13.12 ;
      RECT 6.16 13.12 8.08 13.28 ;
      RECT 6.55 1.365 6.89 1.655 ;
      RECT 6.55 8.925 6.89 9.215 ;
      RECT 6.55 13.465 6.89 13.755 ;
      RECT 6.575 6.8 13.105 7.01 ;
      RECT 7.12 1.84 8.03 2 ;
      RECT 7.12 2 7.28 3.13 ;
      RECT 7.12 8.06 7.28 8.99 ;
      RECT 7.12 8.99 8.47 9.15 ;
      RECT 7.12 9.15 7.28 10.69 ;
      RECT 7.51 13.465 7.85 13.755 ;
      RECT 8.015 4.65 12.625 4.86 ;
      RECT 8.03 1.775 8.29 2.065 ;
      RECT 8.08 0.5 8.24 1.43 ;
      RECT 8.08 1.43 9.43 1.59 ;
      RECT 8.08 1.59 8.24 1.775 ;
      RECT 8.08 11.99 8.24 13.53 ;
      RECT 8.08 13.53 9.43 13.69 ;
      RECT 8.08 13.69 8.24 14.62 ;
      RECT 8.47 8.925 8.81 9.215 ;
      RECT 9.04 8.06 9.2 8.99 ;
      RECT 9.04 8.99 10.39 9.15 ;
      RECT 9.04 9.15 9.2 10.69 ;
      RECT 9.43 1.365 9.77 1.655 ;
      RECT 9.43 13.465 9.77 13.755 ;
      RECT 10 1.84 11.92 2 ;
      RECT 10 2 10.16 3.13 ;
      RECT 10.39 1.365 10.73 1.655 ;
      RECT 10.39 8.925 10.73 9.215 ;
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
      RECT 12.31 13.465 12.65 13.755 ;
      RECT 12.335 6.37 23.185 6.58 ;
      RECT 12.83 13.055 13.09 13.345 ;
      RECT 12.88 8.06 13.04 8.99 ;
      RECT 12.88 8.99 14.23 9.15 ;
      RECT 12.88 9.15 13.04 10.69 ;
      RECT 12.88 11.99 13.04 13.055 ;
      RECT 12.88 13.345 13.04 13.53 ;
      RECT 12.88 13.53 14.23 13.69 ;
      RECT 12.88 13.69 13.04 14.62 ;
      RECT 14.23 1.365 14.57 1.655 ;
      RECT 14.23 8.925 14.57 9.215 ;
      RECT 14.23 13.465 14.57 13.755 ;
      RECT 14.8 1.84 15.71 2 ;
      RECT 14.8 2 14.96 3.13 ;
      RECT 14.8 8.06 14.96 8.99 ;
      RECT 14.8 8.99 16.15 9.15 ;
      RECT 14.8 9.15 14.96 10.69 ;
      RECT 14.8 11.99 14.96 13.53 ;
      RECT 14.8 13.53 16.15 13.69 ;
      RECT 14.8 13.69 14.96 14.62 ;
      RECT 15.19 1.365 15.53 1.655 ;
      RECT 15.215 4.65 27.505 4.86 ;
      RECT 15.71 1.775 15.97 2.065 ;
      RECT 15.76 0.5 15.92 1.775 ;
      RECT 16.15 8.925 16.49 9.215 ;
      RECT 16.15 13.465 16.49 13.755 ;
      RECT 16.72 8.06 16.88 8.99 ;
      RECT 16.72 8.99 18.07 9.15 ;
      RECT 16.72 9.15 16.88 10.69 ;
      RECT 16.72 11.99 16.88 13.53 ;
      RECT 16.72 13.53 18.07 13.69 ;
      RECT 16.72 13.69 16.88 14.62 ;
      RECT 17.615 4.22 25.585 4.43 ;
      RECT 17.63 1.775 17.89 2.065 ;
      RECT 17.68 0.5 17.84 1.43 ;
      RECT 17.68 1.43 19.03 1.59 ;
      RECT 17.68 1.59 17.84 1.775 ;
      RECT 17.68 2.065 17.84 3.13 ;
      RECT 18.07 8.925 18.41 9.215 ;
      RECT 18.07 13.465 18.41 13.755 ;
      RECT 18.64 9.4 20.51 9.56 ;
      RECT 18.64 9.56 18.8 10.69 ;
      RECT 18.64 11.99 18.8 13.53 ;
      RECT 18.64 13.53 19.99 13.69 ;
      RECT 18.64 13.69 18.8 14.62 ;
      RECT 19.03 1.365 19.37 1.655 ;
      RECT 19.99 13.465 20.33 13.755 ;
      RECT 20.51 9.335 20.77 9.625 ;
      RECT 20.56 8.06 20.72 9.335 ;
      RECT 20.56 9.625 20.72 10.69 ;
      RECT 20.56 11.99 20.72 13.53 ;
      RECT 20.56 13.53 21.91 13.69 ;
      RECT 20.56 13.69 20.72 14.62 ;
      RECT 21.91 1.365 22.25 1.655 ;
      RECT 21.91 8.925 22.25 9.215 ;
      RECT 21.91 13.465 22.25 13.755 ;
      RECT 21.935 6.8 25.105 7.01 ;
      RECT 22.415 5.94 27.025 6.15 ;
      RECT 22.43 13.055 22.69 13.345 ;
      RECT 22.48 0.5 22.64 1.43 ;
      RECT 22.48 1.43 23.83 1.59 ;
      RECT 22.48 1.59 22.64 3.13 ;
      RECT 22.48 11.99 22.64 13.055 ;
      RECT 22.48 13.345 22.64 13.53 ;
      RECT 22.48 13.53 23.83 13.69 ;
      RECT 22.48 13.69 22.64 14.62 ;
      RECT 22.87 8.925 23.21 9.215 ;
      RECT 23.83 1.365 24.17 1.655 ;
      RECT 23.83 13.465 24.17 13.755 ;
      RECT 24.35 13.055 24.61 13.12 ;
      RECT 24.35 13.12 24.61 13.345 ;
      RECT 24.4 0.5 24.56 1.84 ;
      RECT 24.4 1.84 26.27 2 ;
      RECT 24.4 2 24.56 3.13 ;
      RECT 24.4 13.345 24.56 14.62 ;
      RECT 24.61 13.12 25.52 13.28 ;
      RECT 24.79 8.925 25.13 9.215 ;
      RECT 24.79 13.465 25.13 13.755 ;
      RECT 25.36 11.99 25.52 13.12 ;
      RECT 26.27 1.775 26.53 2.065 ;
      RECT 26.32 0.5 26.48 1.775 ;
      RECT 26.32 2.065 26.48 3.13 ;
      RECT 26.71 13.465 27.05 13.755 ;
      RECT 27.23 13.055 27.49 13.345 ;
      RECT 27.28 11.99 27.44 13.055 ;
      RECT 27.28 13.345 27.44 14.62 ;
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
      RECT 5.665 5.95 5.855 6.14 ;
      RECT 5.665 13.515 5.855 13.705 ;
      RECT 6.625 6.81 6.815 7 ;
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
      RECT 10.945 5.52 11.135 5.71 ;
      RECT 12.385 1.415 12.575 1.605 ;
      RECT 12.385 4.66 12.575 4.85 ;
      RECT 12.385 6.38 12.575 6.57 ;
      RECT 12.385 13.515 12.575 13.705 ;
      RECT 12.865 6.81 13.055 7 ;
      RECT 12.865 13.105 13.055 13.295 ;
      RECT 14.305 1.415 14.495 1.605 ;
      RECT 14.305 5.52 14.495 5.71 ;
      RECT 15.265 1.415 15.455 1.605 ;
      RECT 15.265 4.66 15.455 4.85 ;
      RECT 15.745 1.825 15.935 2.015 ;
      RECT 15.745 4.23 15.935 4.42 ;
      RECT 17.185 1.415 17.375 1.605 ;
      RECT 17.185 5.95 17.375 6.14 ;
      RECT 17.665 1.825 17.855 2.015 ;
      RECT 17.665 4.23 17.855 4.42 ;
      RECT 19.105 5.95 19.295 6.14 ;
      RECT 19.105 8.975 19.295 9.165 ;
      RECT 19.585 1.825 19.775 2.015 ;
      RECT 20.065 8.975 20.255 9.165 ;
      RECT 20.545 6.38 20.735 6.57 ;
      RECT 20.545 9.385 20.735 9.575 ;
      RECT 21.985 1.415 22.175 1.605 ;
      RECT 21.985 5.52 22.175 5.71 ;
      RECT 21.985 6.81 22.175 7 ;
      RECT 21.985 8.975 22.175 9.165 ;
      RECT 22.465 5.95 22.655 6.14 ;
      RECT 22.465 13.105 22.655 13.295 ;
      RECT 22.945 6.38 23.135 6.57 ;
      RECT 22.945 8.975 23.135 9.165 ;
      RECT 23.425 9.385 23.615 9.575 ;
      RECT 23.905 3.685 24.095 3.875 ;
      RECT 23.905 11.245 24.095 11.435 ;
      RECT 24.385 6.81 24.575 7 ;
      RECT 24.385 13.105 24.575 13.295 ;
      RECT 24.865 6.81 25.055 7 ;
      RECT 24.865 8.975 25.055 9.165 ;
      RECT 24.865 13.515 25.055 13.705 ;
      RECT 25.345 4.23 25.535 4.42 ;
      RECT 25.825 -0.095 26.015 0.095 ;
      RECT 25.825 7.465 26.015 7.655 ;
      RECT 25.825 15.025 26.015 15.215 ;
      RECT 26.305 1.825 26.495 2.015 ;
      RECT 26.305 5.09 26.495 5.28 ;
      RECT 26.785 5.95 26.975 6.14 ;
      RECT 26.785 13.515 26.975 13.705 ;
      RECT 27.265 4.66 27.455 4.85 ;
      RECT 27.265 13.105 27.455 13.295 ;
    LAYER Metal2 ;
      RECT 0.86 5.04 1.06 9.215 ;
      RECT 0.86 10.115 1.06 13.755 ;
      RECT 1.06 10.16 1.34 10.36 ;
      RECT 1.34 5.47 1.54 10.405 ;
      RECT 3.74 5.47 3.94 13.755 ;
      RECT 6.62 6.76 6.82 13.755 ;
      RECT 7.58 5.47 7.78 13.755 ;
      RECT 8.06 1.775 8.26 4.9 ;
      RECT 10.46 1.365 10.66 4.47 ;
      RECT 10.94 1.775 11.14 5.76 ;
      RECT 12.38 1.365 12.58 4.9 ;
      RECT 12.38 6.33 12.58 13.755 ;
      RECT 12.86 6.76 13.06 13.345 ;
      RECT 14.3 1.365 14.5 5.76 ;
      RECT 15.26 1.365 15.46 4.9 ;
      RECT 15.74 1.775 15.94 4.47 ;
      RECT 17.66 1.775 17.86 4.47 ;
      RECT 20.54 6.33 20.74 9.625 ;
      RECT 21.98 1.365 22.18 5.76 ;
      RECT 21.98 6.76 22.18 9.215 ;
      RECT 22.46 5.9 22.66 13.345 ;
      RECT 22.94 6.33 23.14 9.215 ;
      RECT 24.38 6.76 24.58 13.345 ;
      RECT 24.86 6.76 25.06 9.215 ;
      RECT 24.86 10.115 25.06 13.755 ;
      RECT 25.06 10.16 25.34 10.36 ;
      RECT 25.34 4.18 25.54 10.405 ;
      RECT 26.3 1.775 26.5 5.33 ;
      RECT 26.78 5.9 26.98 13.755 ;
      RECT 27.26 4.61 27.46 13.345 ;
  END
END gd_timer

END LIBRARY
