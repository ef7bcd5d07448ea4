* ------------------------------------------------------------------
* dc_rise_first.spice: N1 fight needs the higher VDDL
* ------------------------------------------------------------------

.param rise_v=0.7433 fall_v=0.6217
.include fight_cell.spice
