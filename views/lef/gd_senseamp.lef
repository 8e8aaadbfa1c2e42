VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd_senseamp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd_senseamp 0 0 ;
  SIZE 3.84 BY 15.12 ;
  SYMMETRY X ;
  SITE CoreSite ;
  PIN DL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 1.115 2.09 1.585 ;
      LAYER Metal2 ;
        RECT 1.79 1.295 1.82 1.585 ;
        RECT 1.79 3.5 2.05 4.06 ;
        RECT 1.82 1.295 2.02 3.5 ;
        RECT 2.02 1.295 2.05 1.585 ;
      LAYER Metal3 ;
        RECT 1.79 3.5 2.05 4.06 ;
      LAYER Metal4 ;
        RECT 1.79 3.5 2.05 4.06 ;
      LAYER Metal5 ;
        RECT 1.79 3.5 2.05 4.06 ;
        RECT 1.82 4.06 2.02 15.12 ;
    END
  END DL
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 5.975 2.09 6.445 ;
      LAYER Metal2 ;
        RECT 1.79 5.84 2.05 6.4 ;
      LAYER Metal3 ;
        RECT 0 5.36 3.84 5.56 ;
        RECT 1.79 5.56 2.05 6.265 ;
    END
  END REF
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 1.805 2.09 1.85 ;
        RECT 1.75 1.85 2.09 2.095 ;
        RECT 1.75 5.465 2.09 5.71 ;
        RECT 1.75 5.71 2.09 5.755 ;
        RECT 2.09 1.85 2.78 2.05 ;
        RECT 2.09 5.51 2.78 5.71 ;
        RECT 2.71 1.295 3.05 1.585 ;
        RECT 2.71 5.975 3.05 6.265 ;
        RECT 2.78 1.585 2.98 2.05 ;
        RECT 2.78 5.51 2.98 5.975 ;
      LAYER Metal2 ;
        RECT 2.75 1.295 2.78 1.585 ;
        RECT 2.75 1.82 2.78 2.38 ;
        RECT 2.75 5.975 3.01 6.265 ;
        RECT 2.78 1.295 2.98 5.975 ;
        RECT 2.98 1.295 3.01 1.585 ;
        RECT 2.98 1.82 3.01 2.38 ;
      LAYER Metal3 ;
        RECT 0 2 2.6 2.2 ;
        RECT 2.6 1.97 3.16 2.23 ;
        RECT 3.16 2 3.84 2.2 ;
    END
  END SAE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 10.155 0.61 10.445 ;
        RECT 0.4 8.06 0.56 10.155 ;
      LAYER Metal2 ;
        RECT 0.35 10.02 0.61 10.58 ;
      LAYER Metal3 ;
        RECT 0.35 10.02 0.61 10.58 ;
      LAYER Metal4 ;
        RECT 0.35 10.02 0.61 10.58 ;
      LAYER Metal5 ;
        RECT 0.35 10.02 0.61 10.58 ;
        RECT 0.38 0 0.58 10.02 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 10.155 2.53 10.445 ;
        RECT 2.32 8.06 2.48 10.155 ;
      LAYER Metal2 ;
        RECT 2.27 10.155 2.75 10.445 ;
        RECT 2.75 10.02 3.01 10.58 ;
      LAYER Metal3 ;
        RECT 2.75 10.02 3.01 10.58 ;
      LAYER Metal4 ;
        RECT 2.75 10.02 3.01 10.58 ;
      LAYER Metal5 ;
        RECT 2.75 10.02 3.01 10.58 ;
        RECT 2.78 0 2.98 10.02 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.36 4 ;
        RECT 0 11.12 3.84 11.56 ;
        RECT 1.36 2.27 1.52 5.03 ;
        RECT 1.36 9.83 1.52 11.12 ;
        RECT 1.52 3.56 3.84 4 ;
      LAYER Metal2 ;
        RECT 2.27 3.5 2.53 4.06 ;
        RECT 2.27 11.06 2.53 11.62 ;
      LAYER Metal3 ;
        RECT 2.27 3.5 2.53 4.06 ;
        RECT 2.27 11.06 2.53 11.62 ;
      LAYER Metal4 ;
        RECT 2.27 3.635 2.53 11.485 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
        RECT 0 14.9 3.84 15.34 ;
        RECT 1.36 7.78 1.52 8.66 ;
        RECT 3.23 14.475 3.49 14.9 ;
        RECT 3.28 0.22 3.44 1.1 ;
        RECT 3.28 6.36 3.44 7.34 ;
      LAYER Metal2 ;
        RECT 3.23 -0.28 3.49 0.28 ;
        RECT 3.23 7.28 3.49 7.84 ;
        RECT 3.23 14.34 3.49 14.9 ;
      LAYER Metal3 ;
        RECT 3.23 -0.28 3.49 0.28 ;
        RECT 3.23 7.28 3.49 7.84 ;
        RECT 3.23 14.34 3.49 14.9 ;
      LAYER Metal4 ;
        RECT 3.23 -0.145 3.49 14.765 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.705 0.61 0.995 ;
      RECT 0.35 2.555 0.61 2.845 ;
      RECT 0.35 4.715 0.61 5.005 ;
      RECT 0.35 6.565 0.61 6.855 ;
      RECT 0.4 0.5 0.56 0.705 ;
      RECT 0.4 0.995 0.56 1.1 ;
      RECT 0.4 2.27 0.56 2.555 ;
      RECT 0.4 2.845 0.56 2.87 ;
      RECT 0.4 4.43 0.56 4.715 ;
      RECT 0.4 5.005 0.56 5.03 ;
      RECT 0.4 6.36 0.56 6.565 ;
      RECT 0.4 6.855 0.56 6.96 ;
      RECT 0.79 1.455 1.13 1.745 ;
      RECT 0.79 5.815 1.13 6.105 ;
      RECT 0.79 8.925 1.13 9.215 ;
      RECT 1.75 9.355 2.09 9.645 ;
      RECT 2.27 0.705 2.53 0.995 ;
      RECT 2.27 2.555 2.53 2.845 ;
      RECT 2.27 4.715 2.53 5.005 ;
      RECT 2.27 6.565 2.53 6.855 ;
      RECT 2.32 0.5 2.48 0.705 ;
      RECT 2.32 0.995 2.48 1.1 ;
      RECT 2.32 2.27 2.48 2.555 ;
      RECT 2.32 2.845 2.48 2.87 ;
      RECT 2.32 4.43 2.48 4.715 ;
      RECT 2.32 5.005 2.48 5.03 ;
      RECT 2.32 6.36 2.48 6.565 ;
      RECT 2.32 6.855 2.48 6.96 ;
    LAYER Via1 ;
      RECT 0.385 0.755 0.575 0.945 ;
      RECT 0.385 2.605 0.575 2.795 ;
      RECT 0.385 4.765 0.575 4.955 ;
      RECT 0.385 6.615 0.575 6.805 ;
      RECT 0.385 10.205 0.575 10.395 ;
      RECT 0.865 1.505 1.055 1.695 ;
      RECT 0.865 5.865 1.055 6.055 ;
      RECT 0.865 8.975 1.055 9.165 ;
      RECT 1.825 1.345 2.015 1.535 ;
      RECT 1.825 6.025 2.015 6.215 ;
      RECT 1.825 9.405 2.015 9.595 ;
      RECT 2.305 0.755 2.495 0.945 ;
      RECT 2.305 2.605 2.495 2.795 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 4.765 2.495 4.955 ;
      RECT 2.305 6.615 2.495 6.805 ;
      RECT 2.305 10.205 2.495 10.395 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 2.785 1.345 2.975 1.535 ;
      RECT 2.785 6.025 2.975 6.215 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal2 ;
      RECT 0.35 0.705 0.38 0.995 ;
      RECT 0.35 2.42 0.61 2.98 ;
      RECT 0.35 4.58 0.38 5.14 ;
      RECT 0.35 6.565 0.61 6.855 ;
      RECT 0.38 0.705 0.58 2.42 ;
      RECT 0.38 4.58 0.58 6.565 ;
      RECT 0.58 0.705 0.61 0.995 ;
      RECT 0.58 4.58 0.61 5.14 ;
      RECT 0.81 8.97 0.83 9.17 ;
      RECT 0.83 1.32 1.09 1.88 ;
      RECT 0.83 2.42 0.86 2.98 ;
      RECT 0.83 5.68 1.09 6.24 ;
      RECT 0.83 8.925 1.09 9.215 ;
      RECT 0.86 2.42 1.06 5.68 ;
      RECT 1.06 2.42 1.09 2.98 ;
      RECT 1.09 8.97 1.54 9.17 ;
      RECT 1.31 1.32 1.34 1.88 ;
      RECT 1.31 4.58 1.34 5.14 ;
      RECT 1.34 1.32 1.54 8.97 ;
      RECT 1.54 1.32 1.57 1.88 ;
      RECT 1.54 4.58 1.57 5.14 ;
      RECT 1.79 9.22 2.05 9.78 ;
      RECT 2.27 0.57 2.53 1.13 ;
      RECT 2.27 2.42 2.53 2.98 ;
      RECT 2.27 4.58 2.53 5.14 ;
      RECT 2.27 6.43 2.53 6.99 ;
      RECT 3.23 0.57 3.26 1.13 ;
      RECT 3.23 6.43 3.49 6.99 ;
      RECT 3.26 0.57 3.46 6.43 ;
      RECT 3.46 0.57 3.49 1.13 ;
    LAYER Via2 ;
      RECT 0.385 2.605 0.575 2.795 ;
      RECT 0.385 4.765 0.575 4.955 ;
      RECT 0.385 10.205 0.575 10.395 ;
      RECT 0.865 1.505 1.055 1.695 ;
      RECT 0.865 2.605 1.055 2.795 ;
      RECT 0.865 5.865 1.055 6.055 ;
      RECT 1.345 1.505 1.535 1.695 ;
      RECT 1.345 4.765 1.535 4.955 ;
      RECT 1.825 3.685 2.015 3.875 ;
      RECT 1.825 6.025 2.015 6.215 ;
      RECT 1.825 9.405 2.015 9.595 ;
      RECT 2.305 0.755 2.495 0.945 ;
      RECT 2.305 2.605 2.495 2.795 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 4.765 2.495 4.955 ;
      RECT 2.305 6.615 2.495 6.805 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 2.785 2.005 2.975 2.195 ;
      RECT 2.785 10.205 2.975 10.395 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 0.755 3.455 0.945 ;
      RECT 3.265 6.615 3.455 6.805 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal3 ;
      RECT 0.2 2.57 1.24 2.6 ;
      RECT 0.2 2.6 2.12 2.8 ;
      RECT 0.2 2.8 1.24 2.83 ;
      RECT 0.2 4.73 0.76 4.76 ;
      RECT 0.2 4.76 2.12 4.96 ;
      RECT 0.2 4.96 0.76 4.99 ;
      RECT 0.68 1.47 1.72 1.73 ;
      RECT 0.68 5.83 1.24 6.09 ;
      RECT 1.16 4.73 1.72 4.76 ;
      RECT 1.16 4.96 1.72 4.99 ;
      RECT 1.79 9.22 2.05 9.78 ;
      RECT 2.12 0.72 2.68 0.75 ;
      RECT 2.12 0.75 3.08 0.95 ;
      RECT 2.12 0.95 2.68 0.98 ;
      RECT 2.12 2.57 2.68 2.83 ;
      RECT 2.12 4.73 2.68 4.99 ;
      RECT 2.12 6.58 2.68 6.61 ;
      RECT 2.12 6.61 3.08 6.81 ;
      RECT 2.12 6.81 2.68 6.84 ;
      RECT 3.08 0.72 3.64 0.98 ;
      RECT 3.08 6.58 3.64 6.84 ;
    LAYER Via3 ;
      RECT 0.385 10.205 0.575 10.395 ;
      RECT 0.865 5.865 1.055 6.055 ;
      RECT 1.825 3.685 2.015 3.875 ;
      RECT 1.825 9.405 2.015 9.595 ;
      RECT 2.305 3.685 2.495 3.875 ;
      RECT 2.305 11.245 2.495 11.435 ;
      RECT 2.785 10.205 2.975 10.395 ;
      RECT 3.265 -0.095 3.455 0.095 ;
      RECT 3.265 7.465 3.455 7.655 ;
      RECT 3.265 14.525 3.455 14.715 ;
    LAYER Metal4 ;
      RECT 0.83 5.815 1.09 9.355 ;
      RECT 0.83 9.355 2.05 9.645 ;
    LAYER Via4 ;
      RECT 0.385 10.205 0.575 10.395 ;
      RECT 1.825 3.685 2.015 3.875 ;
      RECT 2.785 10.205 2.975 10.395 ;
  END
END gd_senseamp

END LIBRARY
