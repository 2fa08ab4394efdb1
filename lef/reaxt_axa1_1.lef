VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO reaxt_axa1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN reaxt_axa1_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.18 2.1 0.34 4 ;
        RECT 3.24 2.1 3.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.18 -0.22 0.34 1.1 ;
        RECT 3.24 -0.22 3.4 1.1 ;
    END
  END VSS
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 2.1 1.385 3.38 ;
        RECT 1.01 3.22 1.27 3.38 ;
    END
  END X
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.28 1.29 1.44 ;
        RECT 1.03 0.4 1.29 1.44 ;
    END
  END Y
  PIN Cin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.195 0.5 2.405 1.1 ;
    END
  END Cin
  PIN Cout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.725 0.5 3.935 3.04 ;
    END
  END Cout
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.5 0.85 3.04 ;
      RECT 2.22 1.62 2.38 3.04 ;
      RECT 0.69 1.62 2.38 1.78 ;
      RECT 1.71 0.5 1.87 1.44 ;
      RECT 2.17 1.28 2.43 1.44 ;
      RECT 1.71 1.28 2.3 1.44 ;
      RECT 1.71 2.1 1.87 3.38 ;
      RECT 1.8 3.22 2.06 3.38 ;
      RECT 2.73 0.5 2.89 3.04 ;
      RECT 3.19 1.62 3.45 1.78 ;
      RECT 2.73 1.62 3.32 1.78 ;
  END
END reaxt_axa1_1

END LIBRARY
