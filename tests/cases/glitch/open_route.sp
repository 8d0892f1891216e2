* ------------------------------------------------------------------------
* open_route.sp   route whose victim wire is open
* ------------------------------------------------------------------------
* The victim wire is 1 Gohm, so the pin keeps the charge that the aggressor puts on
* it and its pulse never falls back through half height inside the run.
.subckt route_open victim_in victim_out aggressor_in aggressor_out VSS
Rvictim_1 victim_in victim_out 1e9
Raggressor_1 aggressor_in aggressor_out 10
Cvictim_0 victim_out VSS 5e-15
Caggressor_0 aggressor_out VSS 5e-15
Ccoupling_0 victim_out aggressor_out 5e-15
.ends route_open
