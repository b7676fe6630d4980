* ----------------------------------------------------------------------------
* clover_buffer.spice    source-follower IF buffer
* ----------------------------------------------------------------------------
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 nf (um).

.subckt clover_buffer OP ON IFP IFN VBB VDD VSS

* followers, body on source in deep n-well
XMF1 VDD OP IFP IFP sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 0.24 mA, 12 uA/um: gm/ID 15.3 (nfet_01v8_lvt L 0.15 table), 3.7 mS against 5 kOhm per side
XMF2 VDD ON IFN IFN sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ as MF1

* sinks, eight fingers of the bias diode
XMS1 IFP VBB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 0.24 mA, 1:8 from 30 uA
XMS2 IFN VBB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ as MS1

* ----------------------------------------------------------------------------
* Estimated wire load, removed when the block is drawn
* ----------------------------------------------------------------------------
CWIFP IFP VSS 30f
CWIFN IFN VSS 30f
CWVBB VBB VSS 10f

.ends clover_buffer
