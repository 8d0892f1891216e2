* @TITLE@
* ------------------------------------------------------------------------
* driver_edges.sp   launch-path gate edges at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
@OPTIONS@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

@STIMULUS@

* Launch path up to the victim driver
@INSTANCES@
cload @LOADED@ 0 @LOAD@

.control
tran 1p 12n 0 1p
@MEASURES@
quit
.endc
.end
