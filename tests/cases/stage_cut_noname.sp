* ------------------------------------------------------------------------
* stage_cut_noname.sp   a subcircuit line with no name (line 5)
* ------------------------------------------------------------------------

.subckt
Xp Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
