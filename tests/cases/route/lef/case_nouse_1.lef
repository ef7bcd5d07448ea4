# case_nouse_1.lef: a pin without USE
VERSION 5.7 ;
MACRO case_nouse_1
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END X
END case_nouse_1
END LIBRARY
