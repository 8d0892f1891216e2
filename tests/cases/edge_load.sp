* load of the small launch path
* ------------------------------------------------------------------------
* edge_load.sp   capacitor on nand_y
* ------------------------------------------------------------------------

.subckt edge_load in out vss
cload in vss 20f
rout in out 1meg
.ends edge_load
