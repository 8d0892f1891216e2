* small launch path for the edge recording tests
* ------------------------------------------------------------------------
* edge_path.sp   ideal nand_y edges through an RC
* ------------------------------------------------------------------------

.include "edge_load.sp"

.subckt launch_path clk launch_d aggressor_in q vdd vss
bnand drive vss v=max(v(launch_d), v(clk))
rnand drive nand_y 1k
xload nand_y q vss edge_load
.ends launch_path
