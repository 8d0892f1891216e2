* ------------------------------------------------------------------------
* threshold_stage.sp   stand-in pin stages that flip at a set pulse height
* ------------------------------------------------------------------------
* No kit device is used, so a deck of these needs no model library.

* Held low: the peak of D is kept on HOLD, and Q goes to VDD once it passes 1.0 V.
* The tracking current is large so that HOLD lags D by well under a microvolt.
.subckt threshold_rising D CLK Q VDD VSS PROBE
Cpin   D     VSS  5f
Bprobe PROBE VSS  V = 0.9 - 0.9 * tanh(4 * (V(D) - 0.9))
Btrack VSS   HOLD I = 1 * max(V(D) - V(HOLD), 0)
Chold  HOLD  VSS  1f
Rhold  HOLD  VSS  1e12
BQ     Q     VSS  V = V(VDD) * (0.5 + 0.5 * tanh(1e5 * (V(HOLD) - 1.0)))
.ends threshold_rising

* Held high: the trough of D is kept on HOLD, and Q falls to VSS once it drops below
* 0.8 V, a pulse height of 1.0 V
.subckt threshold_falling D CLK Q VDD VSS PROBE
Cpin   D     VSS  5f
Bprobe PROBE VSS  V = 0.9 - 0.9 * tanh(4 * (V(D) - 0.9))
Btrack VSS   HOLD I = 1 * min(V(D) - V(HOLD), 0)
Chold  HOLD  VSS  1f
Rhold  HOLD  VDD  1e12
BQ     Q     VSS  V = V(VDD) * (0.5 + 0.5 * tanh(1e5 * (V(HOLD) - 0.8)))
.ends threshold_falling

* Held low, with a placement: D less 1 mV per ps of the time from 1.232 ns is kept on HOLD,
* and Q goes to VDD once it passes 1.0 V. A pulse steeper than 1 V/ns flips it from a height
* of 1.0 V plus 1 mV per ps that its peak lies from 1.232 ns.
.subckt threshold_window D CLK Q VDD VSS PROBE
Cpin   D     VSS  5f
Bprobe PROBE VSS  V = 0.9 - 0.9 * tanh(4 * (V(D) - 0.9))
Btrack VSS   HOLD I = 1 * max(V(D) - 1e9 * abs(time - 1.232e-9) - V(HOLD), 0)
Chold  HOLD  VSS  1f
Rhold  HOLD  VSS  1e12
BQ     Q     VSS  V = V(VDD) * (0.5 + 0.5 * tanh(1e5 * (V(HOLD) - 1.0)))
.ends threshold_window
