* ------------------------------------------------------------------
* stall_fall_first.spice: falling edge stalls longer, rising draws more
* ------------------------------------------------------------------

.param rise_stall=2.5u fall_stall=3u rise_current=6u fall_current=4u leak=0 flip=1
.include stall_cell.spice
