* a wiring capacitor outside the core is not the core's
.subckt clover_tank TA TB T VSS
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Cw0 TA P 1e-12
.ends clover_tank
