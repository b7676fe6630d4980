* pair, extracted by Magic
.subckt pair A B G OUT VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.25
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=0.25
X4 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=248.4718 ps=1.7748k w=4 l=0.25
X6 OUT A VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X7 OUT B VSS sky130_fd_pr__res_high_po w=1 l=5
X8 net_1 VSS VSS sky130_fd_pr__res_high_po w=1 l=5
X9 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 A B 1.5e-15
Cw1 A VSS 2.25f
.ends pair
