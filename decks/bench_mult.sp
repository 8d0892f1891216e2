* @TITLE@
* ------------------------------------------------------------------------
* bench_mult.sp   drain current of one transistor with m=N against N copies at corner @CORNER_NAME@
* ------------------------------------------------------------------------
* Each device is biased fully on (gate and drain at the far rail) and its drain source
* carries the current; the ratio of the two currents shows whether ngspice applies m=.

@CORNER@
@OPTIONS@

vvdd vdd 0 'vdd'

@DEVICES@

.control
op
@RUNS@
quit
.endc
.end
