* ------------------------------------------------------------------------
* flop.sp   stand-in flip-flop for the setup and hold searches
* ------------------------------------------------------------------------
* A clocked-CMOS master and slave on kit devices, in dfxtp_1's port order. The master
* follows D inverted while CLK is low and the slave drives Q while CLK is high, so Q takes
* D at the rising edge. Q floats while CLK is low and keeps its level on the load.

.subckt test_flop CLK D VGND VNB VPB VPWR Q
* clock inverter
Xclock_p   clock_b CLK     VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xclock_n   clock_b CLK     VGND     VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* master, open while CLK is low
Xmaster_p1 master_p D      VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xmaster_p2 master  CLK     master_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xmaster_n2 master  clock_b master_n VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
Xmaster_n1 master_n D      VGND     VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* slave, open while CLK is high
Xslave_p1  slave_p master  VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
Xslave_p2  Q       clock_b slave_p  VPB sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
Xslave_n2  Q       CLK     slave_n  VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xslave_n1  slave_n master  VGND     VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends test_flop
