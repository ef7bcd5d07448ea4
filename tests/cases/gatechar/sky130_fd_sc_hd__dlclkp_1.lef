# ------------------------------------------------------------------
# sky130_fd_sc_hd__dlclkp_1.lef: outline of the kit cell for the writer tests
# ------------------------------------------------------------------

MACRO sky130_fd_sc_hd__dlclkp_1
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END sky130_fd_sc_hd__dlclkp_1
