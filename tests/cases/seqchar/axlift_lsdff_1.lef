# ------------------------------------------------------------------
# axlift_lsdff_1.lef: outline for the Liberty tests, 18 sites
# ------------------------------------------------------------------

MACRO axlift_lsdff_1
  CLASS CORE ;
  SIZE 8.280 BY 5.440 ;
END axlift_lsdff_1
