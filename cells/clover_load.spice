* ----------------------------------------------------------------------------
* clover_load.spice    PMOS load, RL and common-mode feedback
* ----------------------------------------------------------------------------
* Junctions count shared diffusion, as a drawn device has them. With nf
* fingers of width Wf = W / nf, every strip is 0.29 um by Wf and the drains
* take the inner strips: nd = nf / 2 drain and nf / 2 + 1 source strips for
* even nf, (nf + 1) / 2 of each for odd nf. ad = 0.29 Wf nd and
* pd = (2 Wf + 0.58) nd, likewise as and ps with the source strips (um).

.subckt clover_load OP ON CMO CMG VCMREF IBCM LOADEN HOLD VDD VSS

* load
XML1 OP CMG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18 $ 0.45 mA; W 320 for IIP3 at ss, 105 C, low R, 1.62 V, where 0.61 mA left W 240 0.2 V from the triode edge (-8.6 dBm); W 360 took the power-down leakage to 1.97 uA at ff_hot
XML2 ON CMG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18 $ as ML1

* RL halves, centre tap is the common-mode sense
XRL1 OP CM VSS sky130_fd_pr__res_high_po w=1 l=5 $ 2 kOhm per side, same type as the reference resistor
XRL2 CM ON VSS sky130_fd_pr__res_high_po w=1 l=5 $ as RL1

* CMFB amplifier
XMC1 CMD CM   CMS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 15 uA, narrower than at 10 uA so the loop gain and phase margin stay about as they were
XMC2 CMO VCMREF CMS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as MC1
XMC3 CMD CMD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, lvt keeps MC1/MC2 saturated at 1.62 V
XMC4 CMO CMD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MC3
XMC5 CMS IBCM VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 30 uA tail, 3:2 with MC6, slews the load gates and CC1, CC2 at wake-up; 40 uA pulled OP 29 mV below VSS through CC1 at ff -40 C
XMC6 IBCM IBCM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes IBCM from the bias
XMC7 CMD  IBCM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 uA bleed keeps XMC3 on, else CMD floats 70 mV above VDD while the CM input is cut off; short, because a long channel forming under IBCM kicks CMD up

* Miller compensation onto the load gates, equal on both sides so that
* the differential IF does not reach CMG
XCC1 CMG OP sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ 0.41 pF; with the drawn wiring from OP to CMG the total is the 0.45 pF of CC at w 15 before the load was drawn
XCC2 CMG ON sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ as CC1

* power-down
XMEN CMG LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ load gates at VDD until the bias runs, so CMG never floats; W 24 (20 before the blocks were drawn) holds 4 pF of gates as OP and ON rise at HOLD release, at L 0.15 for the least gate on LOADEN
XMED CMD LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CMD at VDD until the bias runs; left to XMC3 it rose 9 mV above VDD at HOLD release
XMDP OP  HOLD   VSS VSS sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ OP at VSS against 0.65 uA of load leakage (ff, 105 C), so the quad gates never see VDD plus the LO peak; W 2 slows the fall of OP at the EN fall, which couples into VDF and IFP through the followers
XMDS CMS HOLD   VSS VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB tail node, else the falling CM input pulls it 0.27 V below VSS when EN falls; W 4 holds it as VCMREF and IBCM collapse
XMDN ON  HOLD   VSS VSS sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as MDP

.ends clover_load
