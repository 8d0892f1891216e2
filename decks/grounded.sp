* @TITLE@
* ------------------------------------------------------------------------
* grounded.sp   victim over one route with its coupling grounded at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@MODELS@
.include "@CELLS@"
.include "@STAGE@"
.include "@ROUTE@"
@OPTIONS@

* Coupling capacitance of each section pair, grounded at both ends and scaled by kfac
.param shift=1n kfac=1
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
