* ------------------------------------------------------------------
* stall_past_limit.spice: both edges stall 1.1 us
* ------------------------------------------------------------------

.param rise_stall=1.1u fall_stall=1.1u rise_current=4u fall_current=4u leak=0 flip=1
.include stall_cell.spice
