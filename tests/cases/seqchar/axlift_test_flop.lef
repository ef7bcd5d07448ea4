# ------------------------------------------------------------------
# axlift_test_flop.lef: outline of the behavioural flip-flop stand-in
# ------------------------------------------------------------------

MACRO axlift_test_flop
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END axlift_test_flop
