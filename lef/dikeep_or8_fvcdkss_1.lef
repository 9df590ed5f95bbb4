# written by dikeep.build from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dikeep_or8_fvcdkss_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dikeep_or8_fvcdkss_1 0 0 ;
  SIZE 18.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE dikeep_hv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 3.7 4.605 3.86 ;
        RECT 4.605 3.625 4.915 3.935 ;
        RECT 4.915 3.7 5.33 3.86 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.48 4.54 10.92 4.7 ;
        RECT 10.92 4.49 11.18 4.75 ;
        RECT 11.18 4.54 11.62 4.7 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.55 2.44 9.43 2.6 ;
        RECT 9.43 2.39 9.69 2.65 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.59 1.97 6.85 2.23 ;
        RECT 6.85 2.02 7.78 2.18 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.9 1.97 12.16 2.23 ;
        RECT 12.16 2.02 13.09 2.18 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.35 1.97 15.61 2.23 ;
        RECT 15.61 2.02 16.54 2.18 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.95 2.44 12.88 2.6 ;
        RECT 12.88 2.39 13.14 2.65 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.37 4.49 14.63 4.75 ;
        RECT 14.63 4.54 15.56 4.7 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.68 2.02 5.61 2.18 ;
        RECT 5.61 1.97 5.87 2.23 ;
    END
  END A7
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 4.49 0.93 4.54 ;
        RECT 0.67 4.54 7.57 4.7 ;
        RECT 0.67 4.7 0.93 4.75 ;
        RECT 2.7 0.6 2.86 4.54 ;
        RECT 2.7 4.7 2.86 6.38 ;
        RECT 6.15 4.7 6.31 6.45 ;
        RECT 7.57 4.49 7.83 4.75 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 18.24 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.6 0.39 2.86 ;
      RECT 0.23 2.86 2.16 3.02 ;
      RECT 0.23 3.02 0.39 6.96 ;
      RECT 1.21 0.22 1.37 0.92 ;
      RECT 1.21 6.64 1.37 7.34 ;
      RECT 1.645 0.685 1.955 0.995 ;
      RECT 1.645 5.725 1.955 6.035 ;
      RECT 1.72 0.6 1.88 0.685 ;
      RECT 1.72 6.035 1.88 6.38 ;
      RECT 2.16 2.81 2.42 3.07 ;
      RECT 3.14 2.81 3.4 2.86 ;
      RECT 3.14 2.86 17.31 3.02 ;
      RECT 3.14 3.02 3.4 3.07 ;
      RECT 3.605 1.525 3.915 1.835 ;
      RECT 3.68 1.18 3.84 1.525 ;
      RECT 3.68 5.38 3.84 7.34 ;
      RECT 4.115 6.565 4.425 6.875 ;
      RECT 4.19 0.22 4.35 1.34 ;
      RECT 4.19 6.875 4.35 6.91 ;
      RECT 5.12 0.71 5.38 0.76 ;
      RECT 5.12 0.76 15.84 0.92 ;
      RECT 5.12 0.92 5.38 0.97 ;
      RECT 5.17 6.64 5.33 7.34 ;
      RECT 5.61 2.81 5.87 2.86 ;
      RECT 5.61 3.02 5.87 3.07 ;
      RECT 6.15 1.18 6.31 2.86 ;
      RECT 7.08 0.71 7.34 0.76 ;
      RECT 7.08 0.92 7.34 0.97 ;
      RECT 7.13 1.18 7.29 1.76 ;
      RECT 7.13 4.96 7.29 7.34 ;
      RECT 7.545 3.625 7.855 3.935 ;
      RECT 8.035 1.525 8.345 1.835 ;
      RECT 8.11 1.18 8.27 1.525 ;
      RECT 8.5 1.97 8.76 2.23 ;
      RECT 8.55 0.92 8.71 1.97 ;
      RECT 8.94 0.71 9.2 0.76 ;
      RECT 8.94 0.92 9.2 0.97 ;
      RECT 8.99 1.18 9.15 1.76 ;
      RECT 8.99 3.02 9.15 6.38 ;
      RECT 9.97 1.18 10.13 2.86 ;
      RECT 10.43 0.71 10.69 0.76 ;
      RECT 10.43 0.92 10.69 0.97 ;
      RECT 10.48 1.18 10.64 1.76 ;
      RECT 11.46 1.18 11.62 2.86 ;
      RECT 12.39 0.71 12.65 0.76 ;
      RECT 12.39 0.92 12.65 0.97 ;
      RECT 12.44 1.18 12.6 1.76 ;
      RECT 13.42 1.18 13.58 2.86 ;
      RECT 13.88 0.71 14.14 0.76 ;
      RECT 13.88 0.92 14.14 0.97 ;
      RECT 13.93 1.18 14.09 1.76 ;
      RECT 14.91 1.18 15.07 2.86 ;
      RECT 15.84 0.71 16.1 0.97 ;
      RECT 15.89 3.02 16.05 6.38 ;
      RECT 16.305 3.625 16.615 3.935 ;
      RECT 16.87 0.22 17.03 0.92 ;
      RECT 16.87 5.8 17.03 7.34 ;
      RECT 17.31 2.81 17.57 3.07 ;
      RECT 17.775 0.685 18.085 0.995 ;
      RECT 17.85 0.6 18.01 0.685 ;
    LAYER Metal2 ;
      RECT 1.7 0.695 1.9 2.42 ;
      RECT 1.7 2.42 17.83 2.62 ;
      RECT 1.7 4.52 4.17 4.72 ;
      RECT 1.7 4.72 1.9 6.025 ;
      RECT 3.66 1.535 3.86 2 ;
      RECT 3.66 2 8.09 2.2 ;
      RECT 4.17 4.52 4.37 6.865 ;
      RECT 4.615 3.68 16.605 3.88 ;
      RECT 8.09 1.535 8.29 2.2 ;
      RECT 17.83 0.695 18.03 2.62 ;
  END
END dikeep_or8_fvcdkss_1
END LIBRARY
