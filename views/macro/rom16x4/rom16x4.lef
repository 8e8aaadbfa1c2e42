# rom16x4: block LEF of the ROM macro (16 words x 4 bits), written by guidedot.rom.macro from rom16x4.yaml
# Blocked over the whole block but for the pins: Metal1, Metal2, Metal3, Metal4. A router may cross above on Metal5, TopMetal1, TopMetal2 (the first two where OBS leaves room).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rom16x4
  CLASS BLOCK ;
  ORIGIN 0.48 0.42 ;
  FOREIGN rom16x4 0 0 ;
  SIZE 59.52 BY 72.24 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.38 -0.42 0.58 16.775 ;
    END
  END CLK
  PIN CS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.82 -0.42 26.02 6.585 ;
    END
  END CS
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.78 -0.42 2.98 6.585 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 10.46 -0.42 10.66 6.585 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 18.14 -0.42 18.34 6.585 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.3 -0.42 2.5 14.145 ;
    END
  END A3
  PIN DOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.63 4.715 41.89 5.005 ;
        RECT 41.66 -0.42 41.86 4.715 ;
    END
  END DOUT0
  PIN DOUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.47 4.715 45.73 5.005 ;
        RECT 45.5 -0.42 45.7 4.715 ;
    END
  END DOUT1
  PIN DOUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.31 4.715 49.57 5.005 ;
        RECT 49.34 -0.42 49.54 4.715 ;
    END
  END DOUT2
  PIN DOUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 54.11 4.715 54.37 5.005 ;
        RECT 54.14 -0.42 54.34 4.715 ;
    END
  END DOUT3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 53.39 18.755 53.65 26.605 ;
        RECT 53.42 0 53.62 18.755 ;
        RECT 53.42 26.605 53.62 68.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 52.91 14.975 53.17 29.885 ;
        RECT 52.94 0 53.14 14.975 ;
        RECT 52.94 29.885 53.14 68.36 ;
    END
  END VSS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.78 45.36 12.42 68.04 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT -0.48 -0.42 59.04 71.82 ;
    LAYER Metal2 ;
      RECT -0.48 -0.42 41.42 71.82 ;
      RECT 41.42 -0.42 41.45 4.505 ;
      RECT 41.42 5.215 54.58 71.82 ;
      RECT 42.07 -0.42 42.1 4.505 ;
      RECT 42.1 -0.42 45.26 5.215 ;
      RECT 45.26 -0.42 45.29 4.505 ;
      RECT 45.91 -0.42 45.94 4.505 ;
      RECT 45.94 -0.42 49.1 5.215 ;
      RECT 49.1 -0.42 49.13 4.505 ;
      RECT 49.75 -0.42 49.78 4.505 ;
      RECT 49.78 -0.42 53.9 5.215 ;
      RECT 53.9 -0.42 53.93 4.505 ;
      RECT 54.55 -0.42 54.58 4.505 ;
      RECT 54.58 -0.42 59.04 71.82 ;
    LAYER Metal3 ;
      RECT -0.48 -0.42 59.04 71.82 ;
    LAYER Metal4 ;
      RECT -0.48 -0.42 0.17 71.82 ;
      RECT 0.17 16.985 0.79 71.82 ;
      RECT 0.79 -0.42 2.09 71.82 ;
      RECT 2.09 14.355 2.71 71.82 ;
      RECT 2.71 6.795 26.23 71.82 ;
      RECT 3.19 -0.42 10.25 6.795 ;
      RECT 10.87 -0.42 17.93 6.795 ;
      RECT 18.55 -0.42 25.61 6.795 ;
      RECT 26.23 -0.42 52.7 30.095 ;
      RECT 26.23 30.095 52.73 68.57 ;
      RECT 26.23 68.57 53.83 71.82 ;
      RECT 52.7 -0.42 52.73 14.765 ;
      RECT 52.73 -0.42 53.86 -0.21 ;
      RECT 53.83 -0.21 53.86 18.545 ;
      RECT 53.83 26.815 53.86 71.82 ;
      RECT 53.86 -0.42 59.04 71.82 ;
    LAYER Via4 ;
      RECT 2.795 51.865 2.985 52.055 ;
      RECT 2.795 59.425 2.985 59.615 ;
      RECT 2.795 66.985 2.985 67.175 ;
      RECT 3.015 46.775 3.205 46.965 ;
      RECT 5.665 38.255 5.855 38.445 ;
      RECT 5.665 53.375 5.855 53.565 ;
      RECT 5.665 60.935 5.855 61.125 ;
      RECT 7.105 14.065 7.295 14.255 ;
      RECT 7.105 51.865 7.295 52.055 ;
      RECT 7.105 59.425 7.295 59.615 ;
      RECT 7.105 66.985 7.295 67.175 ;
      RECT 9.005 47.315 9.195 47.505 ;
      RECT 13.875 38.255 14.065 38.445 ;
      RECT 14.055 49.645 14.245 49.835 ;
      RECT 14.055 57.205 14.245 57.395 ;
      RECT 14.055 64.765 14.245 64.955 ;
      RECT 19.855 57.205 20.045 57.395 ;
      RECT 19.855 64.765 20.045 64.955 ;
      RECT 27.265 46.775 27.455 46.965 ;
      RECT 28.705 12.365 28.895 12.555 ;
      RECT 32.145 12.965 32.335 13.155 ;
      RECT 33.52 14.065 33.71 14.255 ;
      RECT 38.545 34.345 38.735 34.535 ;
      RECT 39.265 20.485 39.455 20.675 ;
      RECT 41.665 25.325 41.855 25.515 ;
      RECT 42.145 9.065 42.335 9.255 ;
      RECT 42.145 13.425 42.335 13.615 ;
      RECT 42.385 34.345 42.575 34.535 ;
      RECT 43.105 18.805 43.295 18.995 ;
      RECT 44.065 25.325 44.255 25.515 ;
      RECT 45.505 25.325 45.695 25.515 ;
      RECT 45.985 9.065 46.175 9.255 ;
      RECT 45.985 13.425 46.175 13.615 ;
      RECT 46.225 34.345 46.415 34.535 ;
      RECT 46.945 18.805 47.135 18.995 ;
      RECT 47.905 25.325 48.095 25.515 ;
      RECT 49.345 25.325 49.535 25.515 ;
      RECT 49.825 9.065 50.015 9.255 ;
      RECT 49.825 13.425 50.015 13.615 ;
      RECT 50.065 34.345 50.255 34.535 ;
      RECT 50.785 18.805 50.975 18.995 ;
      RECT 51.745 25.325 51.935 25.515 ;
      RECT 54.145 25.325 54.335 25.515 ;
      RECT 54.625 9.065 54.815 9.255 ;
      RECT 54.625 13.425 54.815 13.615 ;
      RECT 54.865 34.345 55.055 34.535 ;
      RECT 55.585 18.805 55.775 18.995 ;
      RECT 56.545 25.325 56.735 25.515 ;
    LAYER Metal5 ;
      RECT 0.96 38.15 20.16 38.55 ;
      RECT 0.96 46.67 20.16 47.07 ;
      RECT 0.96 49.43 20.16 50.05 ;
      RECT 0.96 51.76 20.16 52.16 ;
      RECT 0.96 53.27 25.92 53.67 ;
      RECT 0.96 56.99 25.92 57.61 ;
      RECT 0.96 59.32 25.92 59.72 ;
      RECT 0.96 60.83 25.92 61.23 ;
      RECT 0.96 64.55 25.92 65.17 ;
      RECT 0.96 66.88 25.92 67.28 ;
      RECT 7.055 14.06 30.72 14.26 ;
      RECT 8.9 47.07 9.3 47.61 ;
      RECT 20.16 46.77 27.505 46.97 ;
      RECT 28.655 12.96 30.72 13.16 ;
      RECT 28.7 12.315 28.9 12.96 ;
      RECT 28.7 13.16 28.9 13.205 ;
      RECT 30.72 12.86 37.44 13.26 ;
      RECT 30.72 13.96 37.44 14.36 ;
      RECT 38.36 34.31 39.46 34.57 ;
      RECT 39.23 20.3 39.49 20.86 ;
      RECT 39.26 20.86 39.46 34.31 ;
      RECT 41.63 25.14 41.89 25.7 ;
      RECT 41.66 13.42 42.11 13.62 ;
      RECT 41.66 13.62 41.86 25.14 ;
      RECT 42.11 8.88 42.37 9.26 ;
      RECT 42.11 9.26 42.37 9.44 ;
      RECT 42.11 13.24 42.37 13.8 ;
      RECT 42.2 34.31 43.3 34.57 ;
      RECT 42.37 9.06 44.26 9.26 ;
      RECT 43.07 18.62 43.33 19.18 ;
      RECT 43.1 19.18 43.3 34.31 ;
      RECT 44.03 25.14 44.29 25.7 ;
      RECT 44.06 9.26 44.26 25.14 ;
      RECT 45.47 25.14 45.73 25.7 ;
      RECT 45.5 13.42 45.95 13.62 ;
      RECT 45.5 13.62 45.7 25.14 ;
      RECT 45.95 8.88 46.21 9.26 ;
      RECT 45.95 9.26 46.21 9.44 ;
      RECT 45.95 13.24 46.21 13.8 ;
      RECT 46.04 34.31 47.14 34.57 ;
      RECT 46.21 9.06 48.1 9.26 ;
      RECT 46.91 18.62 47.17 19.18 ;
      RECT 46.94 19.18 47.14 34.31 ;
      RECT 47.87 25.14 48.13 25.7 ;
      RECT 47.9 9.26 48.1 25.14 ;
      RECT 49.31 25.14 49.57 25.7 ;
      RECT 49.34 13.42 49.79 13.62 ;
      RECT 49.34 13.62 49.54 25.14 ;
      RECT 49.79 8.88 50.05 9.26 ;
      RECT 49.79 9.26 50.05 9.44 ;
      RECT 49.79 13.24 50.05 13.8 ;
      RECT 49.88 34.31 50.98 34.57 ;
      RECT 50.05 9.06 51.94 9.26 ;
      RECT 50.75 18.62 51.01 19.18 ;
      RECT 50.78 19.18 50.98 34.31 ;
      RECT 51.71 25.14 51.97 25.7 ;
      RECT 51.74 9.26 51.94 25.14 ;
      RECT 54.11 25.14 54.37 25.7 ;
      RECT 54.14 13.42 54.59 13.62 ;
      RECT 54.14 13.62 54.34 25.14 ;
      RECT 54.59 8.88 54.85 9.26 ;
      RECT 54.59 9.26 54.85 9.44 ;
      RECT 54.59 13.24 54.85 13.8 ;
      RECT 54.68 34.31 55.78 34.57 ;
      RECT 54.85 9.06 56.74 9.26 ;
      RECT 55.55 18.62 55.81 19.18 ;
      RECT 55.58 19.18 55.78 34.31 ;
      RECT 56.51 25.14 56.77 25.7 ;
      RECT 56.54 9.26 56.74 25.14 ;
    LAYER TopVia1 ;
      RECT 11.39 49.53 11.81 49.95 ;
      RECT 11.39 57.09 11.81 57.51 ;
      RECT 11.39 64.65 11.81 65.07 ;
  END
END rom16x4

END LIBRARY
