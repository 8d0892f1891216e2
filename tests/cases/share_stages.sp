* share_stages.sp: small stages for the stage-sharing comparison

* reference stage: an inverter cell, a clocked pass pair and a lumped capacitor
.subckt inv_a A Z vdd gnd
Xp Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
Xn Z A gnd gnd sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ends inv_a

.subckt stage_a D CLK Q VDD VSS PROBE
Xin D PROBE VDD VSS inv_a
Xpass PROBE CLK Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xout Q net7 VDD VSS inv_a
Cload net7 VSS 5.5f
.ends stage_a

* the same circuit under other instance, net and cell names, elements in another order
.subckt inverter_copy IN OUT vcc vss
Xlow OUT IN vss vss sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
Xhigh OUT IN vcc vcc sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ends inverter_copy

.subckt stage_b D CLK Q VDD VSS PROBE
C9 other_node VSS 5.5e-15
X2 Q other_node VDD VSS inverter_copy
X1 D PROBE VDD VSS inverter_copy
X7 PROBE CLK Q VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
.ends stage_b

* one W changed
.subckt inv_w A Z vdd gnd
Xp Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xn Z A gnd gnd sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ends inv_w

.subckt stage_w D CLK Q VDD VSS PROBE
Xin D PROBE VDD VSS inv_w
Xpass PROBE CLK Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xout Q net7 VDD VSS inv_a
Cload net7 VSS 5.5f
.ends stage_w

* the same devices, the pass gate on D instead of CLK
.subckt stage_wired D CLK Q VDD VSS PROBE
Xin D PROBE VDD VSS inv_a
Xpass PROBE D Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xout Q net7 VDD VSS inv_a
Cload net7 VSS 5.5f
.ends stage_wired

* two equal transistors in parallel, in either order of their nodes
.subckt parallel_a D Q VSS
X1 Q D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Q D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends parallel_a

.subckt parallel_b D Q VSS
X2 VSS D Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Q D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends parallel_b

* six equal resistors in one ring against two rings of three: every node and device
* looks alike to colour refinement, so only the checked mapping tells them apart
.subckt ring_six A
R1 n1 n2 1k
R2 n2 n3 1k
R3 n3 n4 1k
R4 n4 n5 1k
R5 n5 n6 1k
R6 n6 n1 1k
.ends ring_six

.subckt rings_three A
R1 n1 n2 1k
R2 n2 n3 1k
R3 n3 n1 1k
R4 n4 n5 1k
R5 n5 n6 1k
R6 n6 n4 1k
.ends rings_three

* a voltage source is no stage device
.subckt stage_source D VSS
Xn D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
V1 D VSS 1.8
.ends stage_source

.subckt stage_empty D VSS
.ends stage_empty
