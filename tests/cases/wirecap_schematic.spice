* clover_mix cells, core schematic
.subckt clover_core GP GN LP LN OP ON P Q TA TB VDD VSS
X0 P Q TA TA sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X1 Q P TB TB sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X2 P GP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X3 Q GN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
.ends clover_core

* a wiring capacitor outside the core is not the core's
.subckt clover_tank TA TB T VSS
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Cw0 TA P 1e-12
.ends clover_tank
