* @TITLE@
* ------------------------------------------------------------------------
* glitch_static.sp   held victim driver and pin stage at corner @CORNER_NAME@:
* operating points, small-signal capacitances, driver resistance and the pin's
* transfer curve
* ------------------------------------------------------------------------

@MODELS@
.include "@CELLS@"
.include "@STAGE@"
@OPTIONS@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

* The stage with clk0 low, so that its master latch is transparent; the pin on a
* source with a small-signal part
vclk clk 0 0
vpin pin 0 dc 0 ac 1
xstage pin clk q vpwr vgnd probe @STAGE_CELL@

* The victim driver with its input held and its output on a source with a
* small-signal part; no node is shared with the stage but the supplies
vin drive 0 dc 0
vout out 0 dc 0 ac 1
xdriver drive vgnd vgnd vpwr vpwr out @DRIVER@

.control
@RUNS@
quit
.endc
.end
