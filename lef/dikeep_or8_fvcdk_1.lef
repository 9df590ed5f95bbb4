# written by dikeep.build from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dikeep_or8_fvcdk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dikeep_or8_fvcdk_1 0 0 ;
  SIZE 12.48 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dikeep_hv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.725 1.945 2.035 2.255 ;
        RECT 2.035 2.02 2.94 2.18 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.56 2.44 9.49 2.6 ;
        RECT 9.49 2.39 9.75 2.65 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.51 1.97 8.77 2.23 ;
        RECT 8.77 2.02 9.7 2.18 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.59 2.39 4.85 2.65 ;
        RECT 4.85 2.44 5.78 2.6 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.6 2.44 7.53 2.6 ;
        RECT 7.53 2.39 7.79 2.65 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.55 1.97 6.81 2.23 ;
        RECT 6.81 2.02 7.74 2.18 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 3.23 2.99 3.49 ;
        RECT 2.99 3.28 3.87 3.44 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.64 2.02 5.57 2.18 ;
        RECT 5.57 1.97 5.83 2.23 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.47 2.39 10.73 2.65 ;
        RECT 10.73 2.44 11.66 2.6 ;
    END
  END A7
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 1.18 0.49 4.54 ;
        RECT 0.33 4.54 2.73 4.7 ;
        RECT 1.31 4.7 1.47 6.45 ;
        RECT 2.73 4.49 2.99 4.75 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 12.48 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.33 5.38 0.49 7.34 ;
      RECT 0.77 2.81 1.03 2.86 ;
      RECT 0.77 2.86 11.99 3.02 ;
      RECT 0.77 3.02 1.03 3.07 ;
      RECT 1.31 0.22 1.47 1.34 ;
      RECT 1.75 2.81 2.01 2.86 ;
      RECT 1.75 3.02 2.01 3.07 ;
      RECT 2.24 0.71 2.5 0.76 ;
      RECT 2.24 0.76 10.96 0.92 ;
      RECT 2.24 0.92 2.5 0.97 ;
      RECT 2.29 5.38 2.45 7.34 ;
      RECT 3.27 1.18 3.43 2.86 ;
      RECT 3.66 1.97 3.92 2.23 ;
      RECT 3.71 0.92 3.87 1.97 ;
      RECT 4.15 1.18 4.31 2.86 ;
      RECT 4.15 3.02 4.31 6.38 ;
      RECT 5.08 0.71 5.34 0.76 ;
      RECT 5.08 0.92 5.34 0.97 ;
      RECT 5.13 1.18 5.29 1.76 ;
      RECT 6.11 1.18 6.27 2.86 ;
      RECT 7.04 0.71 7.3 0.76 ;
      RECT 7.04 0.92 7.3 0.97 ;
      RECT 7.09 1.18 7.25 1.76 ;
      RECT 8.07 1.18 8.23 2.86 ;
      RECT 9 0.71 9.26 0.76 ;
      RECT 9 0.92 9.26 0.97 ;
      RECT 9.05 1.18 9.21 1.76 ;
      RECT 10.03 1.18 10.19 2.86 ;
      RECT 10.96 0.71 11.22 0.97 ;
      RECT 11.01 5.8 11.17 7.34 ;
      RECT 11.425 1.945 11.735 2.255 ;
      RECT 11.99 0.22 12.15 1.34 ;
      RECT 11.99 2.86 12.15 6.38 ;
    LAYER Metal2 ;
      RECT 1.735 2 11.725 2.2 ;
  END
END dikeep_or8_fvcdk_1
END LIBRARY
