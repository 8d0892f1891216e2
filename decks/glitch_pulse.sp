* @TITLE@
* ------------------------------------------------------------------------
* glitch_pulse.sp   crosstalk pulse at a held victim's pin over one route at
* corner @CORNER_NAME@, in two copies of the coupled stage: the aggressor wire
* driven by an ideal step (copy s) and by its driver cell (copy c)
* ------------------------------------------------------------------------

@MODELS@
.include "@CELLS@"
.include "@STAGE@"
.include "@ROUTE@"
@OPTIONS@

* held: input level of both victim drivers; s_from and s_to: the ideal step
.param held=0 s_start=@START@ s_from=0 s_to=0
@AGGRESSOR_SOURCE@

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 0
vdrive drive 0 'held'

* Copy s: the aggressor wire's driver end on an ideal step of @STEP@
xdriver_s drive vgnd vgnd vpwr vpwr victim_s @DRIVER@
xroute_s victim_s wire_s aggressor_in_s aggressor_s vgnd @ROUTE_CELL@
vsense_s wire_s pin_s 0
xstage_s pin_s clk q_s vpwr vgnd probe_s @STAGE_CELL@
vstep aggressor_in_s 0 pwl(0 's_from' 's_start' 's_from' 's_start+@STEP@' 's_to')
xsink_s aggressor_s vgnd vgnd vpwr vpwr sink_s @SINK@

* Copy c: the aggressor wire driven by @AGGRESSOR@ from a ramp at push
xdriver_c drive vgnd vgnd vpwr vpwr victim_c @DRIVER@
xroute_c victim_c wire_c aggressor_in_c aggressor_c vgnd @ROUTE_CELL@
vsense_c wire_c pin_c 0
xstage_c pin_c clk q_c vpwr vgnd probe_c @STAGE_CELL@
xaggressor push vgnd vgnd vpwr vpwr aggressor_in_c @AGGRESSOR@
xsink_c aggressor_c vgnd vgnd vpwr vpwr sink_c @SINK@

.control
@RUNS@
quit
.endc
.end
