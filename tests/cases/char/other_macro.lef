# ------------------------------------------------------------------
# other_macro.lef: a LEF that holds another macro
# ------------------------------------------------------------------
VERSION 5.7 ;
MACRO axlift_lslh_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SITE unithddbl ;
END axlift_lslh_1
END LIBRARY
