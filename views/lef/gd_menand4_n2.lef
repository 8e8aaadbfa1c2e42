VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_menand4_n2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_menand4_n2 0 0 ;
  SIZE 44.16 BY 7.56 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.36 1.195 1.825 ;
      LAYER Metal2 ;
        RECT 0.93 1.535 1.13 3.645 ;
      LAYER Metal3 ;
        RECT 0.335 3.4 1.175 3.6 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 1.36 2.635 1.825 ;
      LAYER Metal2 ;
        RECT 2.37 1.535 2.57 4.145 ;
      LAYER Metal3 ;
        RECT 2.325 3.9 3.505 4.1 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 1.36 4.075 1.825 ;
      LAYER Metal2 ;
        RECT 3.81 1.535 4.01 4.645 ;
      LAYER Metal3 ;
        RECT 3.695 4.4 4.465 4.6 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.185 1.36 5.515 1.825 ;
      LAYER Metal2 ;
        RECT 5.25 1.535 5.45 5.145 ;
      LAYER Metal3 ;
        RECT 5.135 4.9 5.905 5.1 ;
    END
  END A3
  PIN DOT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 6.15 1.53 6.41 ;
        RECT 6.9 6.38 7.16 6.73 ;
        RECT 12.84 2.465 13.54 4.02 ;
        RECT 14.69 2.465 15.39 4.02 ;
        RECT 20.49 2.465 21.19 4.02 ;
        RECT 22.34 2.465 23.04 4.02 ;
        RECT 28.14 2.465 28.84 4.02 ;
        RECT 29.99 2.465 30.69 4.02 ;
        RECT 35.79 2.465 36.49 4.02 ;
        RECT 37.64 2.465 38.34 4.02 ;
      LAYER Metal2 ;
        RECT 0.82 6.15 1.38 6.41 ;
        RECT 1 3.9 1.2 6.15 ;
        RECT 1.2 3.9 1.75 4.1 ;
        RECT 1.55 2.805 1.75 3.9 ;
        RECT 6.93 2.8 7.13 6.7 ;
        RECT 12.265 2.465 15.965 4.02 ;
        RECT 19.915 2.465 23.615 4.02 ;
        RECT 27.565 2.465 31.265 4.02 ;
        RECT 35.215 2.465 38.915 4.02 ;
      LAYER Metal3 ;
        RECT 1.5 2.75 44.16 3.15 ;
    END
  END DOT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 12.265 4.27 15.965 4.71 ;
        RECT 19.915 4.27 23.615 4.71 ;
        RECT 27.565 4.27 31.265 4.71 ;
        RECT 35.215 4.27 38.915 4.71 ;
      LAYER Metal2 ;
        RECT 13.715 4.39 14.515 4.59 ;
        RECT 21.365 4.39 22.165 4.59 ;
        RECT 29.015 4.39 29.815 4.59 ;
        RECT 36.665 4.39 37.465 4.59 ;
      LAYER Metal3 ;
        RECT 13.715 4.39 14.515 4.59 ;
        RECT 21.365 4.39 22.165 4.59 ;
        RECT 29.015 4.39 29.815 4.59 ;
        RECT 36.665 4.39 37.465 4.59 ;
      LAYER Metal4 ;
        RECT 13.715 4.39 14.515 4.59 ;
        RECT 21.365 4.39 22.165 4.59 ;
        RECT 29.015 4.39 29.815 4.59 ;
        RECT 36.665 4.39 37.465 4.59 ;
      LAYER Metal5 ;
        RECT 0 4.18 44.16 4.8 ;
    END
  END VCC
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.78 6.43 2.08 6.77 ;
      LAYER Metal2 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal3 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal4 ;
        RECT 1.8 6.32 2.06 6.88 ;
      LAYER Metal5 ;
        RECT 0 6.4 44.16 6.8 ;
    END
  END VB
  PIN VCL
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 0.405 1.075 1.1 ;
        RECT 2.255 0.405 2.515 1.1 ;
        RECT 3.695 0.405 3.955 1.1 ;
        RECT 4.65 5.88 4.95 6.22 ;
        RECT 5.135 0.405 5.395 1.1 ;
      LAYER Metal2 ;
        RECT 0.795 0.45 5.565 0.65 ;
        RECT 4.52 5.92 5.08 6.18 ;
      LAYER Metal3 ;
        RECT 4.52 0.42 5.08 0.68 ;
        RECT 4.52 5.92 5.08 6.18 ;
      LAYER Metal4 ;
        RECT 4.7 0 4.9 7.56 ;
      LAYER Metal5 ;
        RECT 0 0.35 44.16 0.75 ;
    END
  END VCL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 0.865 2.17 1.025 3.56 ;
        RECT 2.305 2.17 2.465 3.56 ;
        RECT 3.745 2.17 3.905 3.56 ;
        RECT 5.185 2.17 5.345 3.56 ;
        RECT 43.46 3.56 44.16 4 ;
      LAYER Metal2 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 43.53 3.65 44.09 3.91 ;
      LAYER Metal3 ;
        RECT 7.91 3.65 8.47 3.91 ;
        RECT 43.53 3.65 44.09 3.91 ;
      LAYER Metal4 ;
        RECT 8.045 3.68 43.955 3.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 44.16 0.22 ;
        RECT 0 7.34 44.16 7.78 ;
        RECT 0.67 6.79 0.83 7.34 ;
        RECT 1.01 6.79 1.17 7.34 ;
        RECT 1.35 6.79 1.51 7.34 ;
        RECT 2.57 6.42 2.73 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.375 0.5 1.535 3.11 ;
      RECT 1.535 0.855 1.655 1.145 ;
      RECT 2.815 0.5 2.975 3.11 ;
      RECT 2.975 1.275 3.095 1.565 ;
      RECT 4.255 0.5 4.415 3.11 ;
      RECT 4.415 1.695 4.535 1.985 ;
      RECT 5.695 0.5 5.855 3.11 ;
      RECT 5.855 2.115 5.975 2.405 ;
      RECT 12.215 1.99 16.015 2.23 ;
      RECT 19.865 1.99 23.665 2.23 ;
      RECT 27.515 1.99 31.315 2.23 ;
      RECT 35.165 1.99 38.965 2.23 ;
    LAYER Via1 ;
      RECT 0.85 0.455 1.04 0.645 ;
      RECT 0.935 1.585 1.125 1.775 ;
      RECT 1.005 6.185 1.195 6.375 ;
      RECT 1.415 0.905 1.605 1.095 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.29 0.455 2.48 0.645 ;
      RECT 2.375 1.585 2.565 1.775 ;
      RECT 2.855 1.325 3.045 1.515 ;
      RECT 3.73 0.455 3.92 0.645 ;
      RECT 3.815 1.585 4.005 1.775 ;
      RECT 4.295 1.745 4.485 1.935 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 5.17 0.455 5.36 0.645 ;
      RECT 5.255 1.585 5.445 1.775 ;
      RECT 5.735 2.165 5.925 2.355 ;
      RECT 6.935 6.455 7.125 6.645 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 12.89 2.53 13.08 2.72 ;
      RECT 12.89 2.94 13.08 3.13 ;
      RECT 12.89 3.35 13.08 3.54 ;
      RECT 12.89 3.76 13.08 3.95 ;
      RECT 13.3 2.53 13.49 2.72 ;
      RECT 13.3 2.94 13.49 3.13 ;
      RECT 13.3 3.35 13.49 3.54 ;
      RECT 13.3 3.76 13.49 3.95 ;
      RECT 14.02 4.395 14.21 4.585 ;
      RECT 14.74 2.53 14.93 2.72 ;
      RECT 14.74 2.94 14.93 3.13 ;
      RECT 14.74 3.35 14.93 3.54 ;
      RECT 14.74 3.76 14.93 3.95 ;
      RECT 15.15 2.53 15.34 2.72 ;
      RECT 15.15 2.94 15.34 3.13 ;
      RECT 15.15 3.35 15.34 3.54 ;
      RECT 15.15 3.76 15.34 3.95 ;
      RECT 15.775 2.015 15.965 2.205 ;
      RECT 20.54 2.53 20.73 2.72 ;
      RECT 20.54 2.94 20.73 3.13 ;
      RECT 20.54 3.35 20.73 3.54 ;
      RECT 20.54 3.76 20.73 3.95 ;
      RECT 20.95 2.53 21.14 2.72 ;
      RECT 20.95 2.94 21.14 3.13 ;
      RECT 20.95 3.35 21.14 3.54 ;
      RECT 20.95 3.76 21.14 3.95 ;
      RECT 21.67 4.395 21.86 4.585 ;
      RECT 22.39 2.53 22.58 2.72 ;
      RECT 22.39 2.94 22.58 3.13 ;
      RECT 22.39 3.35 22.58 3.54 ;
      RECT 22.39 3.76 22.58 3.95 ;
      RECT 22.8 2.53 22.99 2.72 ;
      RECT 22.8 2.94 22.99 3.13 ;
      RECT 22.8 3.35 22.99 3.54 ;
      RECT 22.8 3.76 22.99 3.95 ;
      RECT 23.425 2.015 23.615 2.205 ;
      RECT 28.19 2.53 28.38 2.72 ;
      RECT 28.19 2.94 28.38 3.13 ;
      RECT 28.19 3.35 28.38 3.54 ;
      RECT 28.19 3.76 28.38 3.95 ;
      RECT 28.6 2.53 28.79 2.72 ;
      RECT 28.6 2.94 28.79 3.13 ;
      RECT 28.6 3.35 28.79 3.54 ;
      RECT 28.6 3.76 28.79 3.95 ;
      RECT 29.32 4.395 29.51 4.585 ;
      RECT 30.04 2.53 30.23 2.72 ;
      RECT 30.04 2.94 30.23 3.13 ;
      RECT 30.04 3.35 30.23 3.54 ;
      RECT 30.04 3.76 30.23 3.95 ;
      RECT 30.45 2.53 30.64 2.72 ;
      RECT 30.45 2.94 30.64 3.13 ;
      RECT 30.45 3.35 30.64 3.54 ;
      RECT 30.45 3.76 30.64 3.95 ;
      RECT 31.075 2.015 31.265 2.205 ;
      RECT 35.84 2.53 36.03 2.72 ;
      RECT 35.84 2.94 36.03 3.13 ;
      RECT 35.84 3.35 36.03 3.54 ;
      RECT 35.84 3.76 36.03 3.95 ;
      RECT 36.25 2.53 36.44 2.72 ;
      RECT 36.25 2.94 36.44 3.13 ;
      RECT 36.25 3.35 36.44 3.54 ;
      RECT 36.25 3.76 36.44 3.95 ;
      RECT 36.97 4.395 37.16 4.585 ;
      RECT 37.69 2.53 37.88 2.72 ;
      RECT 37.69 2.94 37.88 3.13 ;
      RECT 37.69 3.35 37.88 3.54 ;
      RECT 37.69 3.76 37.88 3.95 ;
      RECT 38.1 2.53 38.29 2.72 ;
      RECT 38.1 2.94 38.29 3.13 ;
      RECT 38.1 3.35 38.29 3.54 ;
      RECT 38.1 3.76 38.29 3.95 ;
      RECT 38.725 2.015 38.915 2.205 ;
      RECT 43.715 3.685 43.905 3.875 ;
    LAYER Metal2 ;
      RECT 1.365 0.87 1.925 1.13 ;
      RECT 2.805 1.29 3.365 1.55 ;
      RECT 4.245 1.71 4.805 1.97 ;
      RECT 5.685 2.13 6.245 2.39 ;
      RECT 15.725 2.01 16.175 2.21 ;
      RECT 16.175 0.855 16.375 2.255 ;
      RECT 23.375 2.01 23.825 2.21 ;
      RECT 23.825 1.275 24.025 2.255 ;
      RECT 31.025 2.01 31.475 2.21 ;
      RECT 31.475 1.695 31.675 2.255 ;
      RECT 38.675 2.01 39.125 2.21 ;
      RECT 39.125 1.965 39.325 2.405 ;
    LAYER Via2 ;
      RECT 0.935 3.405 1.125 3.595 ;
      RECT 1.415 0.905 1.605 1.095 ;
      RECT 1.555 2.855 1.745 3.045 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 2.375 3.905 2.565 4.095 ;
      RECT 2.855 1.325 3.045 1.515 ;
      RECT 3.815 4.405 4.005 4.595 ;
      RECT 4.295 1.745 4.485 1.935 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 5.255 4.905 5.445 5.095 ;
      RECT 5.735 2.165 5.925 2.355 ;
      RECT 6.935 2.855 7.125 3.045 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 14.02 2.855 14.21 3.045 ;
      RECT 14.02 4.395 14.21 4.585 ;
      RECT 16.18 0.905 16.37 1.095 ;
      RECT 21.67 2.855 21.86 3.045 ;
      RECT 21.67 4.395 21.86 4.585 ;
      RECT 23.83 1.325 24.02 1.515 ;
      RECT 29.32 2.855 29.51 3.045 ;
      RECT 29.32 4.395 29.51 4.585 ;
      RECT 31.48 1.745 31.67 1.935 ;
      RECT 36.97 2.855 37.16 3.045 ;
      RECT 36.97 4.395 37.16 4.585 ;
      RECT 39.13 2.165 39.32 2.355 ;
      RECT 43.715 3.685 43.905 3.875 ;
    LAYER Metal3 ;
      RECT 1.365 0.9 16.42 1.1 ;
      RECT 2.805 1.32 24.07 1.52 ;
      RECT 4.245 1.74 31.72 1.94 ;
      RECT 5.685 2.16 39.37 2.36 ;
    LAYER Via3 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 4.705 5.955 4.895 6.145 ;
      RECT 8.095 3.685 8.285 3.875 ;
      RECT 14.02 4.395 14.21 4.585 ;
      RECT 21.67 4.395 21.86 4.585 ;
      RECT 29.32 4.395 29.51 4.585 ;
      RECT 36.97 4.395 37.16 4.585 ;
      RECT 43.715 3.685 43.905 3.875 ;
    LAYER Via4 ;
      RECT 1.835 6.505 2.025 6.695 ;
      RECT 4.705 0.455 4.895 0.645 ;
      RECT 14.02 4.395 14.21 4.585 ;
      RECT 21.67 4.395 21.86 4.585 ;
      RECT 29.32 4.395 29.51 4.585 ;
      RECT 36.97 4.395 37.16 4.585 ;
  END
END gd_menand4_n2

END LIBRARY
