* @TITLE@
* ------------------------------------------------------------------------
* pin_ac.sp   small-signal input capacitance of one pin at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
@OPTIONS@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vpin @PIN@ 0 dc 0 ac 1
@HELD@

xdut @PORTS@ @CELL@

.control
@RUNS@
quit
.endc
.end
