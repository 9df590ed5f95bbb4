# written by dikeep.build from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dikeep_or16_gpk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dikeep_or16_gpk_1 0 0 ;
  SIZE 20.64 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dikeep_hv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.945 2.125 2.255 ;
        RECT 2.125 2.02 3.03 2.18 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.83 2.44 7.76 2.6 ;
        RECT 7.76 2.39 8.02 2.65 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.66 2.39 12.92 2.65 ;
        RECT 12.92 2.44 13.85 2.6 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.74 1.97 9 2.23 ;
        RECT 9 2.02 9.93 2.18 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.67 2.02 15.6 2.18 ;
        RECT 15.6 1.97 15.86 2.23 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.31 3.23 4.57 3.49 ;
        RECT 4.57 3.28 5.5 3.44 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.36 3.7 5.29 3.86 ;
        RECT 5.29 3.65 5.55 3.91 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.78 1.97 7.04 2.23 ;
        RECT 7.04 2.02 7.97 2.18 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.89 3.7 2.82 3.86 ;
        RECT 2.82 3.65 3.08 3.91 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.58 2.39 16.84 2.65 ;
        RECT 16.84 2.44 17.77 2.6 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.63 2.02 17.56 2.18 ;
        RECT 17.56 1.97 17.82 2.23 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.79 2.44 9.72 2.6 ;
        RECT 9.72 2.39 9.98 2.65 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.62 2.39 14.88 2.65 ;
        RECT 14.88 2.44 15.81 2.6 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.61 3.7 18.54 3.86 ;
        RECT 18.54 3.65 18.8 3.91 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.75 2.44 11.68 2.6 ;
        RECT 11.68 2.39 11.94 2.65 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.7 1.97 10.96 2.23 ;
        RECT 10.96 2.02 11.89 2.18 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.71 2.02 13.64 2.18 ;
        RECT 13.64 1.97 13.9 2.23 ;
    END
  END A15
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 1.18 0.58 4.54 ;
        RECT 0.42 4.54 2.82 4.7 ;
        RECT 1.4 4.7 1.56 6.45 ;
        RECT 2.82 4.49 3.08 4.75 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 20.64 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.64 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.42 5.38 0.58 7.34 ;
      RECT 0.86 2.81 1.12 2.86 ;
      RECT 0.86 2.86 19.08 3.02 ;
      RECT 0.86 3.02 1.12 3.07 ;
      RECT 1.325 1.105 1.635 1.415 ;
      RECT 1.4 0.22 1.56 1.105 ;
      RECT 1.84 2.81 2.1 2.86 ;
      RECT 1.84 3.02 2.1 3.07 ;
      RECT 2.33 0.71 2.59 0.76 ;
      RECT 2.33 0.76 19.03 0.92 ;
      RECT 2.33 0.92 2.59 0.97 ;
      RECT 2.38 5.38 2.54 7.34 ;
      RECT 3.31 6.59 3.57 6.64 ;
      RECT 3.31 6.64 4.8 6.8 ;
      RECT 3.31 6.8 3.57 6.85 ;
      RECT 3.36 1.18 3.52 2.86 ;
      RECT 3.36 4.96 3.52 6.38 ;
      RECT 3.82 0.71 4.08 0.76 ;
      RECT 3.82 0.92 4.08 0.97 ;
      RECT 3.87 1.18 4.03 1.76 ;
      RECT 3.87 3.02 4.03 6.38 ;
      RECT 4.285 4.045 4.595 4.355 ;
      RECT 4.8 6.59 5.06 6.85 ;
      RECT 4.85 1.18 5.01 2.86 ;
      RECT 4.85 4.96 5.01 6.38 ;
      RECT 5.78 0.71 6.04 0.76 ;
      RECT 5.78 0.92 6.04 0.97 ;
      RECT 5.83 1.18 5.99 1.76 ;
      RECT 6.34 1.18 6.5 2.86 ;
      RECT 7.27 0.71 7.53 0.76 ;
      RECT 7.27 0.92 7.53 0.97 ;
      RECT 7.32 1.18 7.48 1.76 ;
      RECT 8.3 1.18 8.46 2.86 ;
      RECT 9.23 0.71 9.49 0.76 ;
      RECT 9.23 0.92 9.49 0.97 ;
      RECT 9.28 1.18 9.44 1.76 ;
      RECT 10.26 1.18 10.42 2.86 ;
      RECT 11.19 0.71 11.45 0.76 ;
      RECT 11.19 0.92 11.45 0.97 ;
      RECT 11.24 1.18 11.4 1.76 ;
      RECT 12.22 1.18 12.38 2.86 ;
      RECT 13.15 0.71 13.41 0.76 ;
      RECT 13.15 0.92 13.41 0.97 ;
      RECT 13.2 1.18 13.36 1.76 ;
      RECT 14.18 1.18 14.34 2.86 ;
      RECT 15.11 0.71 15.37 0.76 ;
      RECT 15.11 0.92 15.37 0.97 ;
      RECT 15.16 1.18 15.32 1.76 ;
      RECT 16.14 1.18 16.3 2.86 ;
      RECT 17.07 0.71 17.33 0.76 ;
      RECT 17.07 0.92 17.33 0.97 ;
      RECT 17.12 1.18 17.28 1.76 ;
      RECT 18.1 1.18 18.26 2.86 ;
      RECT 19.03 0.71 19.29 0.97 ;
      RECT 19.08 2.86 19.24 6.38 ;
      RECT 19.495 1.945 19.805 2.255 ;
      RECT 20.06 0.22 20.22 1.34 ;
      RECT 20.06 5.8 20.22 7.34 ;
    LAYER Metal2 ;
      RECT 1.38 1.115 1.58 4.3 ;
      RECT 1.58 4.1 4.585 4.3 ;
      RECT 1.825 2 19.795 2.2 ;
  END
END dikeep_or16_gpk_1
END LIBRARY
