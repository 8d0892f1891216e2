* @TITLE@
* ------------------------------------------------------------------------
* bench_stage.sp   logic check of one cut pin stage at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@STAGE@"
@OPTIONS@

vvdd vdd 0 'vdd'
vvss vss 0 0
vd d 0 pwl(@D_PWL@)
vclk clk 0 pwl(@CLK_PWL@)

xstage d clk q vdd vss probe @CELL@

.control
tran @STEP@ @STOP@
@MEASURES@
quit
.endc
.end
