* ------------------------------------------------------------------------
* launch_stimulus.sp   launch-path clock and data of the edge runs
* ------------------------------------------------------------------------
* The first clock edge stores 0, the second a 1 and the third a 0 again, so the victim
* driver's input falls after 5 ns and rises after 9 ns.
vclk clk 0 pwl(0 0 1n 0 1.05n 'vdd' 3n 'vdd' 3.05n 0 5n 0 5.05n 'vdd' 7n 'vdd' 7.05n 0 9n 0 9.05n 'vdd')
vlaunch launch_d 0 pwl(0 0 2n 0 2.05n 'vdd' 6n 'vdd' 6.05n 0)
