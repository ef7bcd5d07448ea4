* ------------------------------------------------------------------
* dc_fall_first.spice: N2 fight needs the higher VDDL
* ------------------------------------------------------------------

.param rise_v=0.6217 fall_v=0.7433
.include fight_cell.spice
