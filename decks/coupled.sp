* @TITLE@
* ------------------------------------------------------------------------
* coupled.sp   victim and aggressor over one route at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@MODELS@
.include "@CELLS@"
.include "@STAGE@"
.include "@ROUTE@"
.option method=gear reltol=1e-6 trtol=1 noinit

* Victim edge: a recorded nand3_2 output edge, moved by shift
.param shift=1n
* Aggressor driver input: a ramp from a_from to a_to starting at a_start
.param a_start=1n a_ramp=100p a_from=0 a_to=0

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 0

vvictim drive 0 pwl(@EDGE@)
xdriver drive vgnd vgnd vpwr vpwr victim_in @DRIVER@
xroute victim_in pin aggressor_in aggressor_out vgnd @ROUTE_CELL@
xstage pin clk q vpwr vgnd probe @STAGE_CELL@

vaggressor push 0 pwl(0 'a_from' 'a_start' 'a_from' 'a_start+a_ramp' 'a_to')
xaggressor push vgnd vgnd vpwr vpwr aggressor_in @AGGRESSOR@
xsink aggressor_out vgnd vgnd vpwr vpwr sink @SINK@

.control
@RUNS@
quit
.endc
.end
