# case_gate_1.lef: a flip-flop
VERSION 5.7 ;
MACRO case_gate_1
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END GATE
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END CLK
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END SLEEP
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END GCLK
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END VGND
END case_gate_1
END LIBRARY
