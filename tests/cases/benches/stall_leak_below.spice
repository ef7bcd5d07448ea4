* ------------------------------------------------------------------
* stall_leak_below.spice: 3 us stalls over 90 nA of leakage
* ------------------------------------------------------------------

.param rise_stall=3u fall_stall=2.5u rise_current=4u fall_current=6u leak=90n flip=1
.include stall_cell.spice
