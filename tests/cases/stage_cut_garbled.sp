* ------------------------------------------------------------------------
* stage_cut_garbled.sp   a subcircuit line with a port after its parameters (line 9)
* ------------------------------------------------------------------------

.subckt inv A Z vdd gnd
Xp Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn Z A gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv
.SUBCKT flop D Q CLK w=1 VDD GND
X1 m D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ENDS flop
