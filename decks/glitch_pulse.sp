* @TITLE@
* ------------------------------------------------------------------------
* glitch_pulse.sp   crosstalk pulse at held victim pins over routes at @CORNER_NAME@
* ------------------------------------------------------------------------
* Every route has two copies of the coupled stage: the aggressor wire driven by an
* ideal step (copy s) and by its driver cell (copy c). The routes of one deck share
* the sources and a single transient, so the models are loaded once for all of them.

@MODELS@
.include "@CELLS@"
.include "@STAGE@"
@ROUTE_INCLUDES@
@OPTIONS@

* held: input level of every victim driver; s_from and s_to: the ideal step
.param held=0 s_start=@START@ s_from=0 s_to=0
@AGGRESSOR_SOURCE@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 0
vdrive drive 0 'held'

@ROUTES@

.control
@RUNS@
quit
.endc
.end
