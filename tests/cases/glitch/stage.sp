* test_stage
* ------------------------------------------------------------------------
* stage.sp   stand-in for a pin stage in tests/glitch.test: a linear 5 fF pin,
* a behavioural transfer curve at PROBE and the two pin-gate devices with their
* gates off the pin, so that the pin stays a linear capacitor
* ------------------------------------------------------------------------
* Pin gates: X1009 X1010 of Xtop.Xff (test_ff).
* PROBE = 0.9 - 0.9*tanh(4*(V(D) - 0.9)): its slope is -1 where
* cosh(4*(V(D) - 0.9)) = sqrt(3.6), at V(D) = 0.9 -+ ln(sqrt(3.6) + sqrt(2.6))/4.

.subckt test_ff D PROBE VDD GND
X1009 n1 GND GND GND sky130_fd_pr__nfet_01v8 W=1 L=0.15
X1010 n1 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15
Cpin D GND 5f
Bprobe PROBE GND V = 0.9 - 0.9 * tanh(4 * (V(D) - 0.9))
.ends test_ff

.subckt test_stage D CLK Q VDD VSS PROBE
* stage Xtop.Xff (test_ff); PROBE is its transfer curve
Xff D PROBE VDD VSS test_ff
RQ Q VSS 1meg
.ends test_stage

* The same stand-in whose Q is held high: for a pin held low even a 0 V pulse "flips" it
.subckt test_stage_high D CLK Q VDD VSS PROBE
* stage Xtop.Xff (test_ff); PROBE is its transfer curve
Xff D PROBE VDD VSS test_ff
RQ Q VDD 1meg
.ends test_stage_high
