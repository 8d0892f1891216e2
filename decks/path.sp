* @TITLE@
* ------------------------------------------------------------------------
* path.sp   launch path over one route into the pin stage at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@MODELS@
.include "@STAGE@"
.include "@PATH@"
.include "@ROUTE@"
@OPTIONS@

* The first clock edge stores the starting value; the launch edge comes at shift
.param shift=1.5n
@AGGRESSOR_SOURCE@

vpwr vdd 0 'vdd'
vgnd vss 0 0
vclk clk 0 pwl(@CLOCK@)
vlaunch launch_d 0 pwl(@LAUNCH@)

xpath clk launch_d push q victim_in pin aggressor_in aggressor_out vdd vss @PATH_CELL@
xroute victim_in pin aggressor_in aggressor_out vss @ROUTE_CELL@

* The launch flop powers up in whichever state the operating point finds, and a victim that
* the first clock edge turns would not settle through its route before the launch edge. A
* switch holds the stage pin at its starting rail until release, after the first edge.
.param release=@RELEASE@
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhold hold 0 @START_LEVEL@
vgate gate 0 pwl(0 1 'release' 1 'release+10p' 0)
shold pin hold gate 0 hold_switch

.control
@RUNS@
quit
.endc
.end
