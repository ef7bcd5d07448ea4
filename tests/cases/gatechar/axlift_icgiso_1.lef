# ------------------------------------------------------------------
# axlift_icgiso_1.lef: outline of the axlift_icgiso_1 for the writer tests
# ------------------------------------------------------------------

MACRO axlift_icgiso_1
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END axlift_icgiso_1
