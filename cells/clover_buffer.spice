* ----------------------------------------------------------------------------
* clover_buffer.spice    source-follower IF buffer
* ----------------------------------------------------------------------------
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 nf (um).

.subckt clover_buffer OP ON IFP IFN VBB VDD VSS

* followers, body on source in deep n-well
XMF1 VDD OP IFP IFP sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8  ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 0.23 mA, 6 uA/um: gm/ID 18, 4.2 mS against 5 kOhm per side; low VGS lifts IFP for the sink
XMF2 VDD ON IFN IFN sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8  ad=11.6 as=11.6 pd=84.64 ps=84.64 $ as MF1

* sinks, eight times the bias diode
XMS1 IFP VBB VSS VSS sky130_fd_pr__nfet_01v8     W=32 L=0.5  nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ 0.23 mA, 1:8 from 30 uA; Vdsat 0.19 V at ss 105 C, 0.26 V under IFP for IIP3
XMS2 IFN VBB VSS VSS sky130_fd_pr__nfet_01v8     W=32 L=0.5  nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ as MS1

* ----------------------------------------------------------------------------
* Estimated wire load, removed when the block is drawn
* ----------------------------------------------------------------------------
CWIFP IFP VSS 30f
CWIFN IFN VSS 30f
CWVBB VBB VSS 10f

.ends clover_buffer
