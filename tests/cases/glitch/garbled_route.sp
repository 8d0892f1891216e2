* route_garbled: a capacitor line without its value, for tests/glitch.test
.subckt route_garbled victim_in victim_out aggressor_in aggressor_out VSS
Rvictim_1 victim_in victim_out 1
Cvictim_0 victim_out VSS
Ccoupling_0 victim_out aggressor_out 2e-14
.ends route_garbled
