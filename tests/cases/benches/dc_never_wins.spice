* ------------------------------------------------------------------
* dc_never_wins.spice: N1 fight needs a VDDL above VPWR
* ------------------------------------------------------------------

.param rise_v=2.0 fall_v=0.6217
.include fight_cell.spice
