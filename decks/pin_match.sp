* @TITLE@
* ------------------------------------------------------------------------
* pin_match.sp   victim driver into a stage pin and into capacitors
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
.include "@STAGE@"
@OPTIONS@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

@STIMULUS@

* Launch path into the stage pin, clocked as in the path
@PIN_CHAIN@
xstage @STAGE_NODES@ @STAGE_CELL@

* The same path into each capacitor
@CAP_CHAINS@

.control
tran 1p 12n 0 1p
@MEASURES@
quit
.endc
.end
