* ideal ramps on a linear coupling capacitor
* ------------------------------------------------------------------------
* ideal_pair.sp   second calculation of the Miller factor
* ------------------------------------------------------------------------

.param vdd=1.8
.param shift=1n
@AGGRESSOR_SOURCE@

vvictim pin 0 pwl(@EDGE@)
cground pin 0 5f
ccoupling pin far 10f

.control
@RUNS@
quit
.endc
.end
