* ----------------------------------------------------------------------------
* clover_core.spice    transconductor, switching quad and injection pair
* ----------------------------------------------------------------------------
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 nf (um).

.subckt clover_core GP GN LP LN OP ON P Q TA TB VDD VSS

* transconductor
XM1  P  GP VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92 $ 1.2 mA, 12.5 uA/um: gm/ID 11.4, VGS 0.82 V (nfet_01v8 L 0.25 table); L 0.25 for 2.4x the ro of L 0.15
XM2  Q  GN VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92 $ as M1

* switching quad
XM3  OP LP P VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 0.24 mA at balance, 7.5 uA/um: gm/ID 14.1, small C on P
XM4  ON LN P VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ as M3
XM5  ON LP Q VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ as M3
XM6  OP LN Q VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ as M3

* injection pair, each on its own source so that it cannot latch at DC
XMP1 P  Q  TA TA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 0.72 mA, 15 uA/um: gm/ID 4 (lvt L 0.35 table), 0.33 of the conductance at P at tt, 0.42 at ss -40 C
XMP2 Q  P  TB TB sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ as MP1

.ends clover_core
