# written by dikeep.build from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dikeep_or8_gpk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dikeep_or8_gpk_1 0 0 ;
  SIZE 11.52 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dikeep_hv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 1.945 1.995 2.255 ;
        RECT 1.995 2.02 2.9 2.18 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.63 2.39 5.89 2.65 ;
        RECT 5.89 2.44 6.82 2.6 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.59 2.39 7.85 2.65 ;
        RECT 7.85 2.44 8.78 2.6 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.67 1.97 3.93 2.23 ;
        RECT 3.93 2.02 4.86 2.18 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.55 2.39 9.81 2.65 ;
        RECT 9.81 2.44 10.74 2.6 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.64 2.02 8.57 2.18 ;
        RECT 8.57 1.97 8.83 2.23 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.72 2.44 4.65 2.6 ;
        RECT 4.65 2.39 4.91 2.65 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 2.44 2.69 2.6 ;
        RECT 2.69 2.39 2.95 2.65 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.68 2.02 6.61 2.18 ;
        RECT 6.61 1.97 6.87 2.23 ;
    END
  END A7
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.18 0.45 3.7 ;
        RECT 0.29 3.7 2.69 3.86 ;
        RECT 1.27 3.86 1.43 6.45 ;
        RECT 2.69 3.65 2.95 3.91 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 11.52 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.29 5.38 0.45 7.34 ;
      RECT 0.73 3.23 0.99 3.28 ;
      RECT 0.73 3.28 11.07 3.44 ;
      RECT 0.73 3.44 0.99 3.49 ;
      RECT 1.195 1.105 1.505 1.415 ;
      RECT 1.27 0.22 1.43 1.105 ;
      RECT 1.71 3.23 1.97 3.28 ;
      RECT 1.71 3.44 1.97 3.49 ;
      RECT 2.2 0.71 2.46 0.76 ;
      RECT 2.2 0.76 10.04 0.92 ;
      RECT 2.2 0.92 2.46 0.97 ;
      RECT 2.25 5.38 2.41 7.34 ;
      RECT 3.23 1.18 3.39 3.28 ;
      RECT 3.645 2.785 3.955 3.095 ;
      RECT 4.16 0.71 4.42 0.76 ;
      RECT 4.16 0.92 4.42 0.97 ;
      RECT 4.21 1.18 4.37 1.76 ;
      RECT 4.21 3.44 4.37 6.38 ;
      RECT 5.19 1.18 5.35 3.28 ;
      RECT 6.12 0.71 6.38 0.76 ;
      RECT 6.12 0.92 6.38 0.97 ;
      RECT 6.17 1.18 6.33 1.76 ;
      RECT 7.15 1.18 7.31 3.28 ;
      RECT 8.08 0.71 8.34 0.76 ;
      RECT 8.08 0.92 8.34 0.97 ;
      RECT 8.13 1.18 8.29 1.76 ;
      RECT 9.11 1.18 9.27 3.28 ;
      RECT 10.04 0.71 10.3 0.97 ;
      RECT 10.09 5.8 10.25 7.34 ;
      RECT 10.505 1.945 10.815 2.255 ;
      RECT 11.07 0.22 11.23 1.34 ;
      RECT 11.07 3.28 11.23 6.38 ;
    LAYER Metal2 ;
      RECT 1.25 1.115 1.45 3.04 ;
      RECT 1.45 2.84 3.945 3.04 ;
      RECT 1.695 2 10.805 2.2 ;
  END
END dikeep_or8_gpk_1
END LIBRARY
