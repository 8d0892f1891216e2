* ------------------------------------------------------------------------
* glitch_pulse_route.sp   one route's pair of coupled stages in glitch_pulse.sp
* ------------------------------------------------------------------------
* Route @NAME@, copy s: the aggressor wire's driver end on an ideal step of @STEP@
xdriver_s@N@ drive vgnd vgnd vpwr vpwr victim_s@N@ @DRIVER@
xroute_s@N@  victim_s@N@ wire_s@N@ aggressor_in_s@N@ aggressor_s@N@ vgnd @ROUTE_CELL@
vsense_s@N@  wire_s@N@ pin_s@N@ 0
xstage_s@N@  pin_s@N@ clk q_s@N@ vpwr vgnd probe_s@N@ @STAGE_CELL@
vstep_s@N@   aggressor_in_s@N@ 0 pwl(0 's_from' 's_start' 's_from' 's_start+@STEP@' 's_to')
xsink_s@N@   aggressor_s@N@ vgnd vgnd vpwr vpwr sink_s@N@ @SINK@

* Route @NAME@, copy c: the aggressor wire driven by @AGGRESSOR@ from the ramp at push
xdriver_c@N@    drive vgnd vgnd vpwr vpwr victim_c@N@ @DRIVER@
xroute_c@N@     victim_c@N@ wire_c@N@ aggressor_in_c@N@ aggressor_c@N@ vgnd @ROUTE_CELL@
vsense_c@N@     wire_c@N@ pin_c@N@ 0
xstage_c@N@     pin_c@N@ clk q_c@N@ vpwr vgnd probe_c@N@ @STAGE_CELL@
xaggressor_c@N@ push vgnd vgnd vpwr vpwr aggressor_in_c@N@ @AGGRESSOR@
xsink_c@N@      aggressor_c@N@ vgnd vgnd vpwr vpwr sink_c@N@ @SINK@
