* ------------------------------------------------------------------
* stall_leak_above.spice: 3 us stalls over 110 nA of leakage
* ------------------------------------------------------------------

.param rise_stall=3u fall_stall=2.5u rise_current=4u fall_current=6u leak=110n flip=1
.include stall_cell.spice
