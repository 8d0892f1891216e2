* @TITLE@
* ------------------------------------------------------------------------
* bench_clock_load.sp   gate charge of clock-net loads over a full swing at corner @CORNER_NAME@
* ------------------------------------------------------------------------
* Each clock source drives its loads with ideal ramps from 0 to vdd and back. The first
* cycle sets every flop to a settled state; the charge that each source delivers over the
* second rise and the second fall, divided by vdd, is the capacitance the loads present.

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
tran @STEP@ @STOP@
@MEASURES@
quit
.endc
.end
