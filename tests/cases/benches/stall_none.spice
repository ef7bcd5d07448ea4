* ------------------------------------------------------------------
* stall_none.spice: both edges flip within 10 ns
* ------------------------------------------------------------------

.param rise_stall=10n fall_stall=10n rise_current=4u fall_current=6u leak=0 flip=1
.include stall_cell.spice
