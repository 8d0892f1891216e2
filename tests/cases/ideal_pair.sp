* ideal ramps on a linear coupling capacitor
* ------------------------------------------------------------------------
* ideal_pair.sp   second calculation of the Miller factor
* ------------------------------------------------------------------------

.param vdd=1.8
.param shift=1n
.param a_start=1n a_ramp=100p a_from=0 a_to=0

vvictim pin 0 pwl(@EDGE@)
cground pin 0 5f
vaggressor far 0 pwl(0 'a_from' 'a_start' 'a_from' 'a_start+a_ramp' 'a_to')
ccoupling pin far 10f

.control
@RUNS@
quit
.endc
.end
