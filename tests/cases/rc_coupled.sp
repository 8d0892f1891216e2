* linear RC victim beside a coupled aggressor
* ------------------------------------------------------------------------
* rc_coupled.sp   coupled delay for the delay-matched factor test
* ------------------------------------------------------------------------

.param vdd=1.8 shift=1n
vvictim drive 0 pwl(@EDGE@)
rvictim drive pin 1k
cvictim pin 0 20f
ccoupling pin far 30f
@AGGRESSOR@

.control
tran 1p 3n 0 1p
meas tran t_in when v(drive)=0.9 cross=1
meas tran t_pin when v(pin)=0.9 cross=last
let coupled = t_pin - t_in
print coupled
quit
.endc
.end
