# rom4x1: block LEF of the ROM macro (4 words x 1 bits), written by guidedot.rom.macro from rom4x1.yaml
# Blocked over the whole block but for the pins: Metal1, Metal2, Metal3, Metal4. A router may cross above on Metal5, TopMetal1, TopMetal2 (the first two where OBS leaves room).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rom4x1
  CLASS BLOCK ;
  ORIGIN 0.48 0.42 ;
  FOREIGN rom4x1 0 0 ;
  SIZE 48 BY 64.68 ;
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
  PIN DOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.59 4.715 42.85 5.005 ;
        RECT 42.62 -0.42 42.82 4.715 ;
    END
  END DOUT0
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 41.87 18.755 42.13 26.605 ;
        RECT 41.9 0 42.1 18.755 ;
        RECT 41.9 26.605 42.1 60.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 41.39 14.975 41.65 29.885 ;
        RECT 41.42 0 41.62 14.975 ;
        RECT 41.42 29.885 41.62 60.8 ;
    END
  END VSS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.78 45.36 12.42 60.48 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT -0.48 -0.42 47.52 64.26 ;
    LAYER Metal2 ;
      RECT -0.48 -0.42 42.38 64.26 ;
      RECT 42.38 -0.42 42.41 4.505 ;
      RECT 42.38 5.215 43.06 64.26 ;
      RECT 43.03 -0.42 43.06 4.505 ;
      RECT 43.06 -0.42 47.52 64.26 ;
    LAYER Metal3 ;
      RECT -0.48 -0.42 47.52 64.26 ;
    LAYER Metal4 ;
      RECT -0.48 -0.42 0.17 30.095 ;
      RECT -0.48 30.095 41.21 61.01 ;
      RECT -0.48 61.01 42.31 64.26 ;
      RECT 0.17 16.985 41.18 30.095 ;
      RECT 0.79 -0.42 2.57 16.985 ;
      RECT 2.57 6.795 26.23 16.985 ;
      RECT 3.19 -0.42 10.25 6.795 ;
      RECT 10.87 -0.42 25.61 6.795 ;
      RECT 26.23 -0.42 41.18 16.985 ;
      RECT 41.18 -0.42 41.21 14.765 ;
      RECT 41.21 -0.42 42.34 -0.21 ;
      RECT 42.31 -0.21 42.34 18.545 ;
      RECT 42.31 26.815 42.34 64.26 ;
      RECT 42.34 -0.42 47.52 64.26 ;
    LAYER Via4 ;
      RECT 2.795 51.865 2.985 52.055 ;
      RECT 2.795 59.425 2.985 59.615 ;
      RECT 3.015 46.775 3.205 46.965 ;
      RECT 5.665 38.255 5.855 38.445 ;
      RECT 5.665 53.375 5.855 53.565 ;
      RECT 7.105 14.065 7.295 14.255 ;
      RECT 7.105 51.865 7.295 52.055 ;
      RECT 7.105 59.425 7.295 59.615 ;
      RECT 9.005 47.315 9.195 47.505 ;
      RECT 13.875 38.255 14.065 38.445 ;
      RECT 14.055 49.645 14.245 49.835 ;
      RECT 14.055 57.205 14.245 57.395 ;
      RECT 19.855 57.205 20.045 57.395 ;
      RECT 27.265 46.775 27.455 46.965 ;
      RECT 28.705 12.365 28.895 12.555 ;
      RECT 32.145 12.965 32.335 13.155 ;
      RECT 33.52 14.065 33.71 14.255 ;
      RECT 38.545 34.345 38.735 34.535 ;
      RECT 39.265 20.485 39.455 20.675 ;
      RECT 42.625 25.325 42.815 25.515 ;
      RECT 43.105 9.065 43.295 9.255 ;
      RECT 43.105 13.425 43.295 13.615 ;
      RECT 43.345 34.345 43.535 34.535 ;
      RECT 44.065 18.805 44.255 18.995 ;
      RECT 45.025 25.325 45.215 25.515 ;
    LAYER Metal5 ;
      RECT 0.96 38.15 20.16 38.55 ;
      RECT 0.96 46.67 20.16 47.07 ;
      RECT 0.96 49.43 20.16 50.05 ;
      RECT 0.96 51.76 20.16 52.16 ;
      RECT 0.96 53.27 25.92 53.67 ;
      RECT 0.96 56.99 25.92 57.61 ;
      RECT 0.96 59.32 25.92 59.72 ;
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
      RECT 42.59 25.14 42.85 25.7 ;
      RECT 42.62 13.42 43.07 13.62 ;
      RECT 42.62 13.62 42.82 25.14 ;
      RECT 43.07 8.88 43.33 9.26 ;
      RECT 43.07 9.26 43.33 9.44 ;
      RECT 43.07 13.24 43.33 13.8 ;
      RECT 43.16 34.31 44.26 34.57 ;
      RECT 43.33 9.06 45.22 9.26 ;
      RECT 44.03 18.62 44.29 19.18 ;
      RECT 44.06 19.18 44.26 34.31 ;
      RECT 44.99 25.14 45.25 25.7 ;
      RECT 45.02 9.26 45.22 25.14 ;
    LAYER TopVia1 ;
      RECT 11.39 49.53 11.81 49.95 ;
      RECT 11.39 57.09 11.81 57.51 ;
  END
END rom4x1

END LIBRARY
