* linear RC victim beside a lightly coupled ideal ramp aggressor
* ------------------------------------------------------------------------
* rc_placement.sp   aggressor placement on a known victim crossing
* ------------------------------------------------------------------------

@OPTIONS@
.param vdd=1.8
.param shift=1n
@AGGRESSOR_SOURCE@

vvictim drive 0 pwl(@EDGE@)
rvictim drive pin 1k
cvictim pin 0 200f
ccoupling pin far 1f
raggressor push far 1
cfar far 0 100f

.control
@RUNS@
quit
.endc
.end
