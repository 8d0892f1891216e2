* route_test: lumped linear route for tests/glitch.test, 1 ohm per wire
.subckt route_test victim_in victim_out aggressor_in aggressor_out VSS
Rvictim_1 victim_in victim_out 1
Raggressor_1 aggressor_in aggressor_out 1
Cvictim_0 victim_out VSS 1.5e-14
Caggressor_0 aggressor_out VSS 1e-14
Ccoupling_0 victim_out aggressor_out 2e-14
.ends route_test
