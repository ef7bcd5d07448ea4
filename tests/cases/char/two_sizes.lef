# ------------------------------------------------------------------
# two_sizes.lef: a macro with two SIZE lines
# ------------------------------------------------------------------
VERSION 5.7 ;
MACRO axlift_iso0_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
END axlift_iso0_1
END LIBRARY
