* @TITLE@
* ------------------------------------------------------------------------
* arc.sp   transient runs of one cell at corner @CORNER_NAME@
* ------------------------------------------------------------------------

@CORNER@
.include "@NETLIST@"
* Simulator options of deck kind arc, from src/tolerance.tcl. abstol stays at the ngspice
* default of 1 pA: at 0.1 pA the nand3_2 input sources failed Newton at the ramp start
* (timestep too small), while delay and charge moved by under 0.01 %.
@OPTIONS@

* Stimulus levels
.param t0=20p ramp=100p load=1f
@LEVELS@

* Supplies: body ties share the rails, so one source carries all supply charge
vpwr vpwr 0 'vdd'
vgnd vgnd 0 0

* Inputs
@SOURCES@

* Cell and load
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 'load'

.control
@RUNS@
quit
.endc
.end
