# rom44x7: block LEF of the ROM macro (44 words x 7 bits), written by guidedot.rom.macro from rom44x7.yaml
# Blocked over the whole block but for the pins: Metal1, Metal2, Metal3, Metal4. A router may cross above on Metal5, TopMetal1, TopMetal2 (the first two where OBS leaves room).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rom44x7
  CLASS BLOCK ;
  ORIGIN 0.48 0.42 ;
  FOREIGN rom44x7 0 0 ;
  SIZE 76.8 BY 102.48 ;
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
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 9.98 -0.42 10.18 14.145 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 17.66 -0.42 17.86 14.145 ;
    END
  END A5
  PIN DOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.39 4.715 47.65 5.005 ;
        RECT 47.42 -0.42 47.62 4.715 ;
    END
  END DOUT0
  PIN DOUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.23 4.715 51.49 5.005 ;
        RECT 51.26 -0.42 51.46 4.715 ;
    END
  END DOUT1
  PIN DOUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.07 4.715 55.33 5.005 ;
        RECT 55.1 -0.42 55.3 4.715 ;
    END
  END DOUT2
  PIN DOUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.87 4.715 60.13 5.005 ;
        RECT 59.9 -0.42 60.1 4.715 ;
    END
  END DOUT3
  PIN DOUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 63.71 4.715 63.97 5.005 ;
        RECT 63.74 -0.42 63.94 4.715 ;
    END
  END DOUT4
  PIN DOUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 67.55 4.715 67.81 5.005 ;
        RECT 67.58 -0.42 67.78 4.715 ;
    END
  END DOUT5
  PIN DOUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.39 4.715 71.65 5.005 ;
        RECT 71.42 -0.42 71.62 4.715 ;
    END
  END DOUT6
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 59.15 18.755 59.41 26.605 ;
        RECT 59.18 0 59.38 18.755 ;
        RECT 59.18 26.605 59.38 98.6 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 58.67 14.975 58.93 29.885 ;
        RECT 58.7 0 58.9 14.975 ;
        RECT 58.7 29.885 58.9 98.6 ;
    END
  END VSS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.78 45.36 12.42 98.28 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT -0.48 -0.42 76.32 102.06 ;
    LAYER Metal2 ;
      RECT -0.48 -0.42 47.18 102.06 ;
      RECT 47.18 -0.42 47.21 4.505 ;
      RECT 47.18 5.215 71.86 102.06 ;
      RECT 47.83 -0.42 47.86 4.505 ;
      RECT 47.86 -0.42 51.02 5.215 ;
      RECT 51.02 -0.42 51.05 4.505 ;
      RECT 51.67 -0.42 51.7 4.505 ;
      RECT 51.7 -0.42 54.86 5.215 ;
      RECT 54.86 -0.42 54.89 4.505 ;
      RECT 55.51 -0.42 55.54 4.505 ;
      RECT 55.54 -0.42 59.66 5.215 ;
      RECT 59.66 -0.42 59.69 4.505 ;
      RECT 60.31 -0.42 60.34 4.505 ;
      RECT 60.34 -0.42 63.5 5.215 ;
      RECT 63.5 -0.42 63.53 4.505 ;
      RECT 64.15 -0.42 64.18 4.505 ;
      RECT 64.18 -0.42 67.34 5.215 ;
      RECT 67.34 -0.42 67.37 4.505 ;
      RECT 67.99 -0.42 68.02 4.505 ;
      RECT 68.02 -0.42 71.18 5.215 ;
      RECT 71.18 -0.42 71.21 4.505 ;
      RECT 71.83 -0.42 71.86 4.505 ;
      RECT 71.86 -0.42 76.32 102.06 ;
    LAYER Metal3 ;
      RECT -0.48 -0.42 76.32 102.06 ;
    LAYER Metal4 ;
      RECT -0.48 -0.42 0.17 102.06 ;
      RECT 0.17 16.985 0.79 102.06 ;
      RECT 0.79 -0.42 2.09 102.06 ;
      RECT 2.09 14.355 2.71 102.06 ;
      RECT 2.71 6.795 3.19 102.06 ;
      RECT 3.19 -0.42 9.77 102.06 ;
      RECT 9.77 14.355 10.39 102.06 ;
      RECT 10.39 6.795 10.87 102.06 ;
      RECT 10.87 -0.42 17.45 14.355 ;
      RECT 10.87 14.355 18.07 102.06 ;
      RECT 18.07 6.795 26.23 102.06 ;
      RECT 18.55 -0.42 25.61 6.795 ;
      RECT 26.23 -0.42 58.46 102.06 ;
      RECT 58.46 -0.42 58.49 14.765 ;
      RECT 58.46 30.095 58.49 102.06 ;
      RECT 58.49 -0.42 59.62 -0.21 ;
      RECT 58.49 98.81 76.32 102.06 ;
      RECT 59.59 -0.21 59.62 18.545 ;
      RECT 59.59 26.815 76.32 98.81 ;
      RECT 59.62 -0.42 76.32 26.815 ;
    LAYER Via4 ;
      RECT 2.795 51.865 2.985 52.055 ;
      RECT 2.795 59.425 2.985 59.615 ;
      RECT 2.795 66.985 2.985 67.175 ;
      RECT 2.795 74.545 2.985 74.735 ;
      RECT 2.795 82.105 2.985 82.295 ;
      RECT 2.795 89.665 2.985 89.855 ;
      RECT 2.795 97.225 2.985 97.415 ;
      RECT 3.015 46.775 3.205 46.965 ;
      RECT 5.665 38.255 5.855 38.445 ;
      RECT 5.665 53.375 5.855 53.565 ;
      RECT 5.665 60.935 5.855 61.125 ;
      RECT 5.665 68.495 5.855 68.685 ;
      RECT 5.665 76.055 5.855 76.245 ;
      RECT 5.665 83.615 5.855 83.805 ;
      RECT 5.665 91.175 5.855 91.365 ;
      RECT 7.105 14.065 7.295 14.255 ;
      RECT 7.105 51.865 7.295 52.055 ;
      RECT 7.105 59.425 7.295 59.615 ;
      RECT 7.105 66.985 7.295 67.175 ;
      RECT 7.105 74.545 7.295 74.735 ;
      RECT 7.105 82.105 7.295 82.295 ;
      RECT 7.105 89.665 7.295 89.855 ;
      RECT 7.105 97.225 7.295 97.415 ;
      RECT 9.005 47.315 9.195 47.505 ;
      RECT 13.875 38.255 14.065 38.445 ;
      RECT 14.055 49.645 14.245 49.835 ;
      RECT 14.055 57.205 14.245 57.395 ;
      RECT 14.055 64.765 14.245 64.955 ;
      RECT 14.055 72.325 14.245 72.515 ;
      RECT 14.055 79.885 14.245 80.075 ;
      RECT 14.055 87.445 14.245 87.635 ;
      RECT 14.055 95.005 14.245 95.195 ;
      RECT 19.855 57.205 20.045 57.395 ;
      RECT 19.855 64.765 20.045 64.955 ;
      RECT 19.855 72.325 20.045 72.515 ;
      RECT 19.855 79.885 20.045 80.075 ;
      RECT 19.855 87.445 20.045 87.635 ;
      RECT 19.855 95.005 20.045 95.195 ;
      RECT 25.655 57.205 25.845 57.395 ;
      RECT 25.655 64.765 25.845 64.955 ;
      RECT 25.655 72.325 25.845 72.515 ;
      RECT 25.655 79.885 25.845 80.075 ;
      RECT 25.655 87.445 25.845 87.635 ;
      RECT 25.655 95.005 25.845 95.195 ;
      RECT 33.025 46.775 33.215 46.965 ;
      RECT 34.465 12.365 34.655 12.555 ;
      RECT 37.905 12.965 38.095 13.155 ;
      RECT 39.28 14.065 39.47 14.255 ;
      RECT 44.305 34.345 44.495 34.535 ;
      RECT 45.025 20.485 45.215 20.675 ;
      RECT 47.425 25.325 47.615 25.515 ;
      RECT 47.905 9.065 48.095 9.255 ;
      RECT 47.905 13.425 48.095 13.615 ;
      RECT 48.145 34.345 48.335 34.535 ;
      RECT 48.865 18.805 49.055 18.995 ;
      RECT 49.825 25.325 50.015 25.515 ;
      RECT 51.265 25.325 51.455 25.515 ;
      RECT 51.745 9.065 51.935 9.255 ;
      RECT 51.745 13.425 51.935 13.615 ;
      RECT 51.985 34.345 52.175 34.535 ;
      RECT 52.705 18.805 52.895 18.995 ;
      RECT 53.665 25.325 53.855 25.515 ;
      RECT 55.105 25.325 55.295 25.515 ;
      RECT 55.585 9.065 55.775 9.255 ;
      RECT 55.585 13.425 55.775 13.615 ;
      RECT 55.825 34.345 56.015 34.535 ;
      RECT 56.545 18.805 56.735 18.995 ;
      RECT 57.505 25.325 57.695 25.515 ;
      RECT 59.905 25.325 60.095 25.515 ;
      RECT 60.385 9.065 60.575 9.255 ;
      RECT 60.385 13.425 60.575 13.615 ;
      RECT 60.625 34.345 60.815 34.535 ;
      RECT 61.345 18.805 61.535 18.995 ;
      RECT 62.305 25.325 62.495 25.515 ;
      RECT 63.745 25.325 63.935 25.515 ;
      RECT 64.225 9.065 64.415 9.255 ;
      RECT 64.225 13.425 64.415 13.615 ;
      RECT 64.465 34.345 64.655 34.535 ;
      RECT 65.185 18.805 65.375 18.995 ;
      RECT 66.145 25.325 66.335 25.515 ;
      RECT 67.585 25.325 67.775 25.515 ;
      RECT 68.065 9.065 68.255 9.255 ;
      RECT 68.065 13.425 68.255 13.615 ;
      RECT 68.305 34.345 68.495 34.535 ;
      RECT 69.025 18.805 69.215 18.995 ;
      RECT 69.985 25.325 70.175 25.515 ;
      RECT 71.425 25.325 71.615 25.515 ;
      RECT 71.905 9.065 72.095 9.255 ;
      RECT 71.905 13.425 72.095 13.615 ;
      RECT 72.145 34.345 72.335 34.535 ;
      RECT 72.865 18.805 73.055 18.995 ;
      RECT 73.825 25.325 74.015 25.515 ;
    LAYER Metal5 ;
      RECT 0.96 38.15 20.16 38.55 ;
      RECT 0.96 46.67 20.16 47.07 ;
      RECT 0.96 49.43 20.16 50.05 ;
      RECT 0.96 51.76 20.16 52.16 ;
      RECT 0.96 53.27 31.68 53.67 ;
      RECT 0.96 56.99 31.68 57.61 ;
      RECT 0.96 59.32 31.68 59.72 ;
      RECT 0.96 60.83 31.68 61.23 ;
      RECT 0.96 64.55 31.68 65.17 ;
      RECT 0.96 66.88 31.68 67.28 ;
      RECT 0.96 68.39 31.68 68.79 ;
      RECT 0.96 72.11 31.68 72.73 ;
      RECT 0.96 74.44 31.68 74.84 ;
      RECT 0.96 75.95 31.68 76.35 ;
      RECT 0.96 79.67 31.68 80.29 ;
      RECT 0.96 82 31.68 82.4 ;
      RECT 0.96 83.51 31.68 83.91 ;
      RECT 0.96 87.23 31.68 87.85 ;
      RECT 0.96 89.56 31.68 89.96 ;
      RECT 0.96 91.07 31.68 91.47 ;
      RECT 0.96 94.79 31.68 95.41 ;
      RECT 0.96 97.12 31.68 97.52 ;
      RECT 7.055 14.06 36.48 14.26 ;
      RECT 8.9 47.07 9.3 47.61 ;
      RECT 20.16 46.77 33.265 46.97 ;
      RECT 34.415 12.96 36.48 13.16 ;
      RECT 34.46 12.315 34.66 12.96 ;
      RECT 34.46 13.16 34.66 13.205 ;
      RECT 36.48 12.86 43.2 13.26 ;
      RECT 36.48 13.96 43.2 14.36 ;
      RECT 44.12 34.31 45.22 34.57 ;
      RECT 44.99 20.3 45.25 20.86 ;
      RECT 45.02 20.86 45.22 34.31 ;
      RECT 47.39 25.14 47.65 25.7 ;
      RECT 47.42 13.42 47.87 13.62 ;
      RECT 47.42 13.62 47.62 25.14 ;
      RECT 47.87 8.88 48.13 9.26 ;
      RECT 47.87 9.26 48.13 9.44 ;
      RECT 47.87 13.24 48.13 13.8 ;
      RECT 47.96 34.31 49.06 34.57 ;
      RECT 48.13 9.06 50.02 9.26 ;
      RECT 48.83 18.62 49.09 19.18 ;
      RECT 48.86 19.18 49.06 34.31 ;
      RECT 49.79 25.14 50.05 25.7 ;
      RECT 49.82 9.26 50.02 25.14 ;
      RECT 51.23 25.14 51.49 25.7 ;
      RECT 51.26 13.42 51.71 13.62 ;
      RECT 51.26 13.62 51.46 25.14 ;
      RECT 51.71 8.88 51.97 9.26 ;
      RECT 51.71 9.26 51.97 9.44 ;
      RECT 51.71 13.24 51.97 13.8 ;
      RECT 51.8 34.31 52.9 34.57 ;
      RECT 51.97 9.06 53.86 9.26 ;
      RECT 52.67 18.62 52.93 19.18 ;
      RECT 52.7 19.18 52.9 34.31 ;
      RECT 53.63 25.14 53.89 25.7 ;
      RECT 53.66 9.26 53.86 25.14 ;
      RECT 55.07 25.14 55.33 25.7 ;
      RECT 55.1 13.42 55.55 13.62 ;
      RECT 55.1 13.62 55.3 25.14 ;
      RECT 55.55 8.88 55.81 9.26 ;
      RECT 55.55 9.26 55.81 9.44 ;
      RECT 55.55 13.24 55.81 13.8 ;
      RECT 55.64 34.31 56.74 34.57 ;
      RECT 55.81 9.06 57.7 9.26 ;
      RECT 56.51 18.62 56.77 19.18 ;
      RECT 56.54 19.18 56.74 34.31 ;
      RECT 57.47 25.14 57.73 25.7 ;
      RECT 57.5 9.26 57.7 25.14 ;
      RECT 59.87 25.14 60.13 25.7 ;
      RECT 59.9 13.42 60.35 13.62 ;
      RECT 59.9 13.62 60.1 25.14 ;
      RECT 60.35 8.88 60.61 9.26 ;
      RECT 60.35 9.26 60.61 9.44 ;
      RECT 60.35 13.24 60.61 13.8 ;
      RECT 60.44 34.31 61.54 34.57 ;
      RECT 60.61 9.06 62.5 9.26 ;
      RECT 61.31 18.62 61.57 19.18 ;
      RECT 61.34 19.18 61.54 34.31 ;
      RECT 62.27 25.14 62.53 25.7 ;
      RECT 62.3 9.26 62.5 25.14 ;
      RECT 63.71 25.14 63.97 25.7 ;
      RECT 63.74 13.42 64.19 13.62 ;
      RECT 63.74 13.62 63.94 25.14 ;
      RECT 64.19 8.88 64.45 9.26 ;
      RECT 64.19 9.26 64.45 9.44 ;
      RECT 64.19 13.24 64.45 13.8 ;
      RECT 64.28 34.31 65.38 34.57 ;
      RECT 64.45 9.06 66.34 9.26 ;
      RECT 65.15 18.62 65.41 19.18 ;
      RECT 65.18 19.18 65.38 34.31 ;
      RECT 66.11 25.14 66.37 25.7 ;
      RECT 66.14 9.26 66.34 25.14 ;
      RECT 67.55 25.14 67.81 25.7 ;
      RECT 67.58 13.42 68.03 13.62 ;
      RECT 67.58 13.62 67.78 25.14 ;
      RECT 68.03 8.88 68.29 9.26 ;
      RECT 68.03 9.26 68.29 9.44 ;
      RECT 68.03 13.24 68.29 13.8 ;
      RECT 68.12 34.31 69.22 34.57 ;
      RECT 68.29 9.06 70.18 9.26 ;
      RECT 68.99 18.62 69.25 19.18 ;
      RECT 69.02 19.18 69.22 34.31 ;
      RECT 69.95 25.14 70.21 25.7 ;
      RECT 69.98 9.26 70.18 25.14 ;
      RECT 71.39 25.14 71.65 25.7 ;
      RECT 71.42 13.42 71.87 13.62 ;
      RECT 71.42 13.62 71.62 25.14 ;
      RECT 71.87 8.88 72.13 9.26 ;
      RECT 71.87 9.26 72.13 9.44 ;
      RECT 71.87 13.24 72.13 13.8 ;
      RECT 71.96 34.31 73.06 34.57 ;
      RECT 72.13 9.06 74.02 9.26 ;
      RECT 72.83 18.62 73.09 19.18 ;
      RECT 72.86 19.18 73.06 34.31 ;
      RECT 73.79 25.14 74.05 25.7 ;
      RECT 73.82 9.26 74.02 25.14 ;
    LAYER TopVia1 ;
      RECT 11.39 49.53 11.81 49.95 ;
      RECT 11.39 57.09 11.81 57.51 ;
      RECT 11.39 64.65 11.81 65.07 ;
      RECT 11.39 72.21 11.81 72.63 ;
      RECT 11.39 79.77 11.81 80.19 ;
      RECT 11.39 87.33 11.81 87.75 ;
      RECT 11.39 94.89 11.81 95.31 ;
  END
END rom44x7

END LIBRARY
