* @TITLE@
* ------------------------------------------------------------------------
* pin_match.sp   victim driver into a stage pin and into capacitors
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
.include "@STAGE@"
.option method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16 noinit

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
