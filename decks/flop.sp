* @TITLE@
* ------------------------------------------------------------------------
* flop.sp   clocked runs of one flip-flop at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
@OPTIONS@

* Clock: rise, fall, then the measured rise
.param rc=100p tc1=50p tc2=1n tc3=2n
* Data: two transitions from d0 through d1 to d2
.param rd=100p td1=1n td2=100n d0=0 d1=0 d2=0
.param load=1f

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

vclk @CLOCK@ 0 pwl(0 0 'tc1' 0 'tc1+rc' 'vdd' 'tc2' 'vdd' 'tc2+rc' 0 'tc3' 0 'tc3+rc' 'vdd')
vdata @DATA@ 0 pwl(0 'd0' 'td1' 'd0' 'td1+rd' 'd1' 'td2' 'd1' 'td2+rd' 'd2')

xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 'load'

.control
@RUNS@
quit
.endc
.end
