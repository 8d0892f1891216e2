* @TITLE@
* ------------------------------------------------------------------------
* scaled_pulse.sp   a route's own recorded crosstalk pulse, scaled, at the pin of
* one stage at corner @CORNER_NAME@, the value captured at the next clk0 edge
* read at Q
* ------------------------------------------------------------------------

@MODELS@
.include "@STAGE@"
@OPTIONS@

* held: the pin's level; amp: the pulse's peak height, signed away from held; tpk:
* where its peak goes; tclk: the capture edge of clk0, a @CLOCK_RAMP@ ramp
.param held=0 amp=0 tpk=1n tclk=1n pw=0

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 'tclk' 0 'tclk+@CLOCK_RAMP@' 'vdd')
* the recorded pulse normalised to its peak, at times from its peak
vpin pin 0 pwl(@PIN_POINTS@)
xstage pin clk q vpwr vgnd probe @STAGE_CELL@

.control
@RUNS@
quit
.endc
.end
