# written by dikeep.build from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dikeep_or16_fvcdk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dikeep_or16_fvcdk_1 0 0 ;
  SIZE 20.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dikeep_hv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.645 1.945 1.955 2.255 ;
        RECT 1.955 2.02 2.86 2.18 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.68 2.44 4.61 2.6 ;
        RECT 4.61 2.39 4.87 2.65 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.23 4.07 18.49 4.33 ;
        RECT 18.49 4.12 19.42 4.28 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.27 2.39 16.53 2.65 ;
        RECT 16.53 2.44 17.46 2.6 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.32 2.02 17.25 2.18 ;
        RECT 17.25 1.97 17.51 2.23 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.35 2.39 12.61 2.65 ;
        RECT 12.61 2.44 13.54 2.6 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.59 1.97 5.85 2.23 ;
        RECT 5.85 2.02 6.78 2.18 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.36 2.02 15.29 2.18 ;
        RECT 15.29 1.97 15.55 2.23 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.55 2.39 7.81 2.65 ;
        RECT 7.81 2.44 8.74 2.6 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.4 2.02 13.33 2.18 ;
        RECT 13.33 1.97 13.59 2.23 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.53 3.23 8.79 3.49 ;
        RECT 8.79 3.28 9.67 3.44 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.39 2.39 10.65 2.65 ;
        RECT 10.65 2.44 11.58 2.6 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.44 2.02 11.37 2.18 ;
        RECT 11.37 1.97 11.63 2.23 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.72 2.44 2.65 2.6 ;
        RECT 2.65 2.39 2.91 2.65 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.31 2.39 14.57 2.65 ;
        RECT 14.57 2.44 15.5 2.6 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 1.97 3.89 2.23 ;
        RECT 3.89 2.02 4.82 2.18 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.64 2.44 6.57 2.6 ;
        RECT 6.57 2.39 6.83 2.65 ;
    END
  END A15
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.055 5.305 6.365 5.615 ;
        RECT 6.13 5.615 6.29 6.45 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 20.16 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.525 0.485 1.835 ;
      RECT 0.175 5.305 0.485 5.615 ;
      RECT 0.25 1.18 0.41 1.525 ;
      RECT 0.25 5.615 0.41 6.45 ;
      RECT 0.69 2.81 0.95 2.86 ;
      RECT 0.69 2.86 17.79 3.02 ;
      RECT 0.69 3.02 0.95 3.07 ;
      RECT 1.23 0.22 1.39 1.34 ;
      RECT 1.23 5.8 1.39 7.34 ;
      RECT 2.16 0.71 2.42 0.76 ;
      RECT 2.16 0.76 18.72 0.92 ;
      RECT 2.16 0.92 2.42 0.97 ;
      RECT 2.21 3.02 2.37 6.38 ;
      RECT 3.19 1.18 3.35 2.86 ;
      RECT 4.12 0.71 4.38 0.76 ;
      RECT 4.12 0.92 4.38 0.97 ;
      RECT 4.17 1.18 4.33 1.76 ;
      RECT 5.15 1.18 5.31 2.86 ;
      RECT 5.15 5.38 5.31 7.34 ;
      RECT 5.59 2.81 5.85 2.86 ;
      RECT 5.59 3.02 5.85 3.07 ;
      RECT 6.08 0.71 6.34 0.76 ;
      RECT 6.08 0.92 6.34 0.97 ;
      RECT 6.13 1.18 6.29 1.76 ;
      RECT 7.11 1.18 7.27 2.86 ;
      RECT 7.11 4.96 7.27 7.34 ;
      RECT 7.525 4.465 7.835 4.775 ;
      RECT 7.835 4.54 8.74 4.7 ;
      RECT 8.04 0.71 8.3 0.76 ;
      RECT 8.04 0.92 8.3 0.97 ;
      RECT 8.04 6.59 8.3 6.64 ;
      RECT 8.04 6.64 9.02 6.8 ;
      RECT 8.04 6.8 8.3 6.85 ;
      RECT 8.09 1.18 8.25 1.76 ;
      RECT 8.09 4.96 8.25 6.38 ;
      RECT 9.02 6.59 9.28 6.85 ;
      RECT 9.07 1.18 9.23 2.86 ;
      RECT 9.07 4.96 9.23 6.38 ;
      RECT 9.46 1.97 9.72 2.23 ;
      RECT 9.51 0.92 9.67 1.97 ;
      RECT 9.95 1.18 10.11 2.86 ;
      RECT 9.95 3.02 10.11 6.38 ;
      RECT 10.88 0.71 11.14 0.76 ;
      RECT 10.88 0.92 11.14 0.97 ;
      RECT 10.93 1.18 11.09 1.76 ;
      RECT 11.91 1.18 12.07 2.86 ;
      RECT 12.84 0.71 13.1 0.76 ;
      RECT 12.84 0.92 13.1 0.97 ;
      RECT 12.89 1.18 13.05 1.76 ;
      RECT 13.87 1.18 14.03 2.86 ;
      RECT 14.8 0.71 15.06 0.76 ;
      RECT 14.8 0.92 15.06 0.97 ;
      RECT 14.85 1.18 15.01 1.76 ;
      RECT 15.83 1.18 15.99 2.86 ;
      RECT 16.76 0.71 17.02 0.76 ;
      RECT 16.76 0.92 17.02 0.97 ;
      RECT 16.81 1.18 16.97 1.76 ;
      RECT 17.79 1.18 17.95 3.02 ;
      RECT 18.72 0.71 18.98 0.97 ;
      RECT 19.185 1.945 19.495 2.255 ;
      RECT 19.75 0.22 19.91 1.34 ;
    LAYER Metal2 ;
      RECT 0.23 1.535 0.43 4.72 ;
      RECT 0.23 4.72 0.43 5.605 ;
      RECT 0.43 4.52 7.825 4.72 ;
      RECT 1.655 2 19.485 2.2 ;
      RECT 6.11 4.72 6.31 5.605 ;
  END
END dikeep_or16_fvcdk_1
END LIBRARY
