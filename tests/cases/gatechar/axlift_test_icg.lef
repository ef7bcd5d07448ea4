# ------------------------------------------------------------------
# axlift_test_icg.lef: outline of the behavioural clock-gate stand-in
# ------------------------------------------------------------------

MACRO axlift_test_icg
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END axlift_test_icg
