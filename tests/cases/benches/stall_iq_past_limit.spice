* ------------------------------------------------------------------
* stall_iq_past_limit.spice: both edges stall 3 us at 101 nA
* ------------------------------------------------------------------

.param rise_stall=3u fall_stall=3u rise_current=101n fall_current=101n leak=0 flip=1
.include stall_cell.spice
