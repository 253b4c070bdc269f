# ---------------------------------------------------------------------------
# thx_sdtdff_1.lef
# Pins of the flip-flop for the characteriser's tests
# ---------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO thx_sdtdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN thx_sdtdff_1 0 0 ;
  SIZE 26.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE thx_core_double ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 1.000 1.160 1.500 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.000 1.000 2.160 1.500 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.000 1.000 3.160 1.500 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.320 26.880 7.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 26.880 0.240 ;
    END
  END VSS
END thx_sdtdff_1

END LIBRARY
