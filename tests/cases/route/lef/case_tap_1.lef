# case_tap_1.lef: a tap without signal pins
VERSION 5.7 ;
MACRO case_tap_1
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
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
END case_tap_1
END LIBRARY
