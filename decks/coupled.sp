* @TITLE@
* ------------------------------------------------------------------------
* coupled.sp   victim and aggressor over one route at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@MODELS@
.include "@CELLS@"
.include "@STAGE@"
.include "@ROUTE@"
@OPTIONS@

* Victim edge: a recorded nand3_2 output edge, moved by shift
.param shift=1n
@AGGRESSOR_SOURCE@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 0

vvictim drive 0 pwl(@EDGE@)
xdriver drive vgnd vgnd vpwr vpwr victim_in @DRIVER@
xroute victim_in pin aggressor_in aggressor_out vgnd @ROUTE_CELL@
xstage pin clk q vpwr vgnd probe @STAGE_CELL@

xaggressor push vgnd vgnd vpwr vpwr aggressor_in @AGGRESSOR@
xsink aggressor_out vgnd vgnd vpwr vpwr sink @SINK@

.control
@RUNS@
quit
.endc
.end
