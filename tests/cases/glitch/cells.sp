* ------------------------------------------------------------------------
* cells.sp   stand-ins for the hd cells of the glitch decks (tests/glitch.test)
* ------------------------------------------------------------------------
* Port orders are the kit's: A VGND VNB VPB VPWR Y (inv_1) and A VGND VNB VPB VPWR X
* (clkbuf_8).

* Victim driver: an inverter whose output is a 10 kohm resistor to the rail that its
* input selects, with 1 fF from the output to ground
.subckt test_driver A VGND VNB VPB VPWR Y
Brail rail VGND V = V(VPWR) * (1 - u(V(A) - V(VPWR) / 2))
Rout Y rail 10k
Cout Y VGND 1f
.ends test_driver

* Aggressor driver: an ideal buffer
.subckt test_buffer A VGND VNB VPB VPWR X
Ebuffer X VGND A VGND 1
.ends test_buffer

* Sink at the aggressor wire's far end: no load at its input
.subckt test_sink A VGND VNB VPB VPWR Y
Rsink Y VGND 1meg
.ends test_sink
