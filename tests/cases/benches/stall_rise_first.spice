* ------------------------------------------------------------------
* stall_rise_first.spice: rising edge stalls longer, falling draws more
* ------------------------------------------------------------------

.param rise_stall=3u fall_stall=2.5u rise_current=4u fall_current=6u leak=0 flip=1
.include stall_cell.spice
