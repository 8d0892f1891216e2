* ------------------------------------------------------------------------
* stage_cut.sp   small hierarchical netlist for the stage cut rule of wuxcor bench
* ------------------------------------------------------------------------
* toy_macro holds reg_pair (two levels down to flop) and ctrl. din[0] and din[1] (a bus
* pin with brackets) each reach the two D gates of one flop; en reaches the flop inside
* flop_buf, which is kept whole with its inverters; sel reaches gates in two cells; nc
* reaches a resistor only. clk reaches clk_driver in ctrl, which drives clk_buf.

.subckt inv A Z vdd gnd
Xp Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn Z A gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv

.SUBCKT flop D Q CLK VDD GND
* D gates, a clocked pass device and an output inverter
X1 m D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
X2 m D GND GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
X3 s CLK m GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
X4 Q s VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
X5 Q s GND GND sky130_fd_pr__nfet_01v8
+ W=1 L=0.15
.ENDS flop

.SUBCKT flop_buf D Q Qb clk vdd gnd
Xff D qint clk vdd gnd flop
Xi1 qint Qb vdd gnd inv
Xi2 Qb Q vdd gnd inv
.ENDS flop_buf

.SUBCKT reg_pair din_0 din_1 dout_0 dout_1 clk vdd gnd
Xr0 din_0 dout_0 CLK VDD GND flop
Xr1 din_1 dout_1 CLK VDD GND flop
.ENDS reg_pair

.subckt clk_driver A Z vdd gnd
Xi1 A n1 vdd gnd inv
Xi2 n1 Z vdd gnd inv
.ends clk_driver

.SUBCKT ctrl en clk clk_buf en_q vdd gnd
Xbuf clk clk_buf vdd gnd clk_driver
Xen en en_q en_qb clk_buf vdd gnd flop_buf
Xclk_bar clk_buf clk_bar vdd gnd inv
.ENDS ctrl

.SUBCKT toy_macro din[0] din[1] en sel nc clk
+ dout[0] dout[1] en_q vdd gnd
Xctrl en clk clk_buf en_q vdd gnd ctrl
Xregs din[0] din[1] dout[0] dout[1] clk_buf vdd gnd reg_pair
Xsel_a sel sel_a vdd gnd inv
Xsel_b sel sel_b vdd gnd inv
R1 nc gnd 1k
.ENDS toy_macro
