* ------------------------------------------------------------------------
* route_long.sp   lumped route of twice route_test's capacitance
* ------------------------------------------------------------------------
.subckt route_long victim_in victim_out aggressor_in aggressor_out VSS
Rvictim_1 victim_in victim_out 1
Raggressor_1 aggressor_in aggressor_out 1
Cvictim_0 victim_out VSS 3e-14
Caggressor_0 aggressor_out VSS 2e-14
Ccoupling_0 victim_out aggressor_out 4e-14
.ends route_long
