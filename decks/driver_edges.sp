* @TITLE@
* ------------------------------------------------------------------------
* driver_edges.sp   launch-path gate edges at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
.option method=gear reltol=1e-6 trtol=1 abstol=1e-12 chgtol=1e-16 noinit

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

* The first clock edge stores 0, the second a 1 and the third a 0 again
vclk clk 0 pwl(0 0 1n 0 1.05n 'vdd' 3n 'vdd' 3.05n 0 5n 0 5.05n 'vdd' 7n 'vdd' 7.05n 0 9n 0 9.05n 'vdd')
vlaunch launch_d 0 pwl(0 0 2n 0 2.05n 'vdd' 6n 'vdd' 6.05n 0)

* Launch path up to the victim driver
@INSTANCES@
cload @LOADED@ 0 @LOAD@

.control
tran 1p 12n 0 1p
@MEASURES@
quit
.endc
.end
