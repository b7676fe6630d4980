* ----------------------------------------------------------------------------
* clover_core.spice    transconductor, switching quad and injection pair
* ----------------------------------------------------------------------------
* Junctions count shared diffusion, as a drawn device has them. With nf
* fingers of width Wf = W / nf, every strip is 0.29 um by Wf and the drains
* take the inner strips: nd = nf / 2 drain and nf / 2 + 1 source strips for
* even nf, (nf + 1) / 2 of each for odd nf. ad = 0.29 Wf nd and
* pd = (2 Wf + 0.58) nd, likewise as and ps with the source strips (um).

.subckt clover_core GP GN LP LN OP ON P Q TA TB VDD VSS

* transconductor
XM1  P  GP VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 $ 1.2 mA, 12.5 uA/um: gm/ID 11.4, VGS 0.82 V (nfet_01v8 L 0.25 table); L 0.25 for 2.4x the ro of L 0.15
XM2  Q  GN VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 $ as M1

* switching quad
XM3  OP LP P VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 0.24 mA at balance, 7.5 uA/um: gm/ID 14.1, small C on P
XM4  ON LN P VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as M3
XM5  ON LP Q VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as M3
XM6  OP LN Q VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as M3

* injection pair, each on its own source so that it cannot latch at DC
XMP1 P  Q  TA TA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 0.72 mA, 15 uA/um: gm/ID 4 (lvt L 0.35 table), 0.33 of the conductance at P at tt, 0.42 at ss -40 C
XMP2 Q  P  TB TB sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ as MP1

.ends clover_core
