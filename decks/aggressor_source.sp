* ------------------------------------------------------------------------
* aggressor_source.sp   aggressor driver input shared by coupled decks
* ------------------------------------------------------------------------
* A ramp from a_from to a_to over a_ramp, starting at a_start. The control script places
* it with alterparam; every deck that moves the aggressor takes this piece.
.param a_start=1n a_ramp=100p a_from=@FROM@ a_to=@TO@
vaggressor @NODE@ 0 pwl(0 'a_from' 'a_start' 'a_from' 'a_start+a_ramp' 'a_to')
