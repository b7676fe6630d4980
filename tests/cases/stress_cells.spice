* stress test netlist: one block with an internal net
.subckt stress_block A B VDD VSS
XN1 A  B   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid B  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 A mid VSS sky130_fd_pr__res_high_po w=1 l=5
.ends stress_block
