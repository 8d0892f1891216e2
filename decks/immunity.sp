* @TITLE@
* ------------------------------------------------------------------------
* immunity.sp   noise immunity of one pin stage at corner @CORNER_NAME@: a
* symmetric triangular pulse from the held level on an ideal source at the
* pin, the value captured at the next clk0 edge read at Q
* ------------------------------------------------------------------------

@MODELS@
.include "@STAGE@"
@OPTIONS@

* held: the pin's level; amp: the pulse's height, signed away from held; pw: its
* width at half height (its base is twice that); tpk: its peak; tclk: the capture
* edge of clk0, a @CLOCK_RAMP@ ramp
.param held=0 amp=0 pw=100p tpk=1n tclk=1n

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 'tclk' 0 'tclk+@CLOCK_RAMP@' 'vdd')
vpin pin 0 pwl(0 'held' 'tpk-pw' 'held' 'tpk' 'held+amp' 'tpk+pw' 'held')
xstage pin clk q vpwr vgnd probe @STAGE_CELL@

.control
@RUNS@
quit
.endc
.end
