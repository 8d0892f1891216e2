* @TITLE@
* ------------------------------------------------------------------------
* bench_path.sp   logic check of the launch path into its pin stage at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@PATH@"
@OPTIONS@

vvdd vdd 0 'vdd'
vvss vss 0 0
vclk clk 0 pwl(@CLK_PWL@)
vlaunch launch_d 0 pwl(@D_PWL@)
vaggressor aggressor_in 0 pwl(@AGGRESSOR_PWL@)

xpath clk launch_d aggressor_in q vdd vss @CELL@

.control
tran @STEP@ @STOP@
@MEASURES@
quit
.endc
.end
