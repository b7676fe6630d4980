* clover_mix cells, core extracted
.subckt clover_core GP GN LP LN OP ON P Q TA TB VDD VSS
X0 P Q TA TA sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X1 Q P TB TB sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X2 P GP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X3 Q GN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
Cw0 GP P 4e-15
Cw1 GN Q 4e-15
Cw2 P Q 10e-15
Cw3 P VSS 20e-15
Cw4 Q VSS 19e-15
Cw5 P TA 8e-1S
Cw6 Q TB 8.5e-15
Cw7 TA TB 3e-15
Cw8 OP ON 5e-15
.ends clover_core

* a wiring capacitor outside the core is not the core's
.subckt clover_tank TA TB T VSS
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Cw0 TA P 1e-12
.ends clover_tank
