* linear RC victim with its coupling grounded and scaled by kfac
* ------------------------------------------------------------------------
* rc_grounded.sp   grounded delay for the delay-matched factor test
* ------------------------------------------------------------------------

.param vdd=1.8 shift=1n kfac=1
vvictim drive 0 pwl(@EDGE@)
rvictim drive pin 1k
cvictim pin 0 20f
cgrounded pin 0 'kfac*30f'

.control
@RUNS@
quit
.endc
.end
