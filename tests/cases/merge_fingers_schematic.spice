* pair, schematic
.subckt pair A B G OUT VDD VSS
XMA  A   G VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.25 nf=4 $ four fingers
XMB  B   G VSS VSS sky130_fd_pr__nfet_01v8 W=4  L=0.25 nf=1
XMO  OUT A VDD VDD sky130_fd_pr__pfet_01v8 W=4  L=1    nf=1
XRO  OUT B VSS sky130_fd_pr__res_high_po w=1 l=5
XRS  OUT net_2 VSS sky130_fd_pr__res_high_po w=1 l=5
XCO  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
