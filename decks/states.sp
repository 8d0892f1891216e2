* @TITLE@
* ------------------------------------------------------------------------
* states.sp   operating point of one cell for every input vector
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
* gmin at 1e-15 so that leakage is that of the devices, not of the solver's shunts
@OPTIONS@

.param t0=20p ramp=100p
@LEVELS@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

@SOURCES@

xdut @PORTS@ @CELL@

.control
@RUNS@
quit
.endc
.end
