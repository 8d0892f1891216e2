* @TITLE@
* ------------------------------------------------------------------------
* edge_record.sp   nand3_2 output edges of the launch path at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@MODELS@
.include "@PATH@"
@OPTIONS@

vvdd vdd 0 'vdd'
vvss vss 0 0

* The first clock edge stores 0, the second a 1 (nand3_2 falls), the third a 0 (it rises)
vclk clk 0 pwl(0 0 1n 0 '1n+@RAMP@' 'vdd' 3n 'vdd' '3n+@RAMP@' 0 5n 0 '5n+@RAMP@' 'vdd' 7n 'vdd' '7n+@RAMP@' 0 9n 0 '9n+@RAMP@' 'vdd')
vlaunch launch_d 0 pwl(0 0 2n 0 '2n+@RAMP@' 'vdd' 6n 'vdd' '6n+@RAMP@' 0)
vaggressor aggressor_in 0 0

xpath clk launch_d aggressor_in q vdd vss @CELL@

.control
tran 1p 12n 0 1p
wrdata @DATA@ v(xpath.nand_y)
quit
.endc
.end
