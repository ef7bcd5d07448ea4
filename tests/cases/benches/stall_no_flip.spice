* ------------------------------------------------------------------
* stall_no_flip.spice: stalls end but X keeps its old level
* ------------------------------------------------------------------

.param rise_stall=3u fall_stall=2.5u rise_current=4u fall_current=6u leak=0 flip=0
.include stall_cell.spice
