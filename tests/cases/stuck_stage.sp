* ------------------------------------------------------------------------
* stuck_stage.sp   stand-in pin stages whose Q never moves
* ------------------------------------------------------------------------
* Ports are those of a cut pin stage: D CLK Q VDD VSS PROBE. The pin is a linear 5 fF,
* PROBE is the transfer curve 0.9 - 0.9*tanh(4*(V(D) - 0.9)) of tests/cases/glitch/stage.sp,
* and Q is tied to a rail through 1 Mohm. No kit device is used, so a deck of these needs
* no model library.

.subckt stuck_low D CLK Q VDD VSS PROBE
Cpin   D     VSS 5f
Bprobe PROBE VSS V = 0.9 - 0.9 * tanh(4 * (V(D) - 0.9))
RQ     Q     VSS 1meg
.ends stuck_low

* For a pin held low even a 0 V pulse "flips" this one
.subckt stuck_high D CLK Q VDD VSS PROBE
Cpin   D     VSS 5f
Bprobe PROBE VSS V = 0.9 - 0.9 * tanh(4 * (V(D) - 0.9))
RQ     Q     VDD 1meg
.ends stuck_high
