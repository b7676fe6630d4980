* ----------------------------------------------------------------------------
* clover_buffer.spice    source-follower IF buffer
* ----------------------------------------------------------------------------
* Junctions count shared diffusion, as a drawn device has them. With nf
* fingers of width Wf = W / nf, every strip is 0.29 um by Wf and the drains
* take the inner strips: nd = nf / 2 drain and nf / 2 + 1 source strips for
* even nf, (nf + 1) / 2 of each for odd nf. ad = 0.29 Wf nd and
* pd = (2 Wf + 0.58) nd, likewise as and ps with the source strips (um).

.subckt clover_buffer OP ON IFP IFN VBB ENB VDD VSS

* followers, body on source in deep n-well
XMF1 VDF OP IFP IFP sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 0.23 mA, 6 uA/um: gm/ID 18, 4.2 mS against 5 kOhm per side; low VGS lifts IFP for the sink
XMF2 VDF ON IFN IFN sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as MF1

* sinks, eight times the bias diode
XMS1 IFP VBB VSS VSS sky130_fd_pr__nfet_01v8     W=32 L=0.5  nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 0.23 mA, 1:8 from 30 uA; Vdsat 0.19 V at ss 105 C, 0.26 V under IFP for IIP3
XMS2 IFN VBB VSS VSS sky130_fd_pr__nfet_01v8     W=32 L=0.5  nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ as MS1

* power-down
XMSW VDF ENB VDD VDD sky130_fd_pr__pfet_01v8     W=60 L=0.25 nf=6  ad=8.7 as=11.6 pd=61.74 ps=82.32 $ opens the follower drains with EN low, else each leaks 0.3 uA at Vgs 0 (ff, 105 C); L 0.25 because L 0.15 leaks 90 nA/um there
XMDF VDF ENB VSS VSS sky130_fd_pr__nfet_01v8     W=2  L=0.15 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58 $ follower drains at VSS with EN low; weak, so VDF falls once XMSW is off and HOLD holds OP and ON again, else its fall drags a released OP 40 mV below VSS through the followers
XCEN ENB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: filters the VDF ripple that reaches ENB through XMSW's gate, and slows ENB's edges
XCDF VDF VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF holds VDF while OP falls, with XMDF weak; ENB's edges reach VDF through XMSW's gate, and its ripple reaches ENB
XMDP IFP ENB VSS VSS sky130_fd_pr__nfet_01v8     W=4  L=0.5  nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58 $ IF pins at VSS with EN low, not left to leakage; W 4 holds them as OP falls through the followers; L 0.5 because at L 0.15 their snap to VSS at an EN fall kicked OP and ON, still released, 10 mV below VSS through the followers
XMDN IFN ENB VSS VSS sky130_fd_pr__nfet_01v8     W=4  L=0.5  nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ as MDP

.ends clover_buffer
