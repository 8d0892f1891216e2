* @TITLE@
* ------------------------------------------------------------------------
* bench_clock_ac.sp   small-signal capacitance of clock-net loads across the swing at corner @CORNER_NAME@
* ------------------------------------------------------------------------
* One load of each kind on its own source. At each clock level from 0 to vdd the source's
* current at 1 MHz gives C = -Im(I) / (2 pi f); the mean of C over the swing is the second
* calculation of the charge-over-swing capacitance of bench_clock_load.sp.

@CORNER@
.include "@NETLIST@"
@OPTIONS@

vvdd vdd 0 'vdd'
vvss vss 0 0

* Clock sources
@SOURCES@

* Loads, instantiated from the kit netlist
@LOADS@

.control
@RUNS@
quit
.endc
.end
