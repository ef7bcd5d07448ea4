* ------------------------------------------------------------------
* stall_past_cap.spice: rising edge stalls 1010 us
* ------------------------------------------------------------------

.param rise_stall=1010u fall_stall=2.5u rise_current=4u fall_current=6u leak=0 flip=1
.include stall_cell.spice
