* ------------------------------------------------------------------
* stall_below_cap.spice: rising edge stalls 990 us
* ------------------------------------------------------------------

.param rise_stall=990u fall_stall=2.5u rise_current=4u fall_current=6u leak=0 flip=1
.include stall_cell.spice
