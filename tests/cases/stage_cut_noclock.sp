* ------------------------------------------------------------------------
* stage_cut_noclock.sp   a flop clocked straight from the macro pin, with no clock buffer
* ------------------------------------------------------------------------

.subckt flop D Q CLK VDD GND
X1 m D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
X2 m D GND GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
X3 s CLK m GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
X4 Q s VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
X5 Q s GND GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends flop

.subckt toy_macro din clk dout vdd gnd
Xr0 din dout clk vdd gnd flop
.ends toy_macro
