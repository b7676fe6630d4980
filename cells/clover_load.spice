* ----------------------------------------------------------------------------
* clover_load.spice    PMOS load, RL and common-mode feedback
* ----------------------------------------------------------------------------
* Junctions count shared diffusion, as a drawn device has them. With nf
* fingers of width Wf = W / nf, every strip is 0.29 um by Wf and the drains
* take the inner strips: nd = nf / 2 drain and nf / 2 + 1 source strips for
* even nf, (nf + 1) / 2 of each for odd nf. ad = 0.29 Wf nd and
* pd = (2 Wf + 0.58) nd, likewise as and ps with the source strips (um).

.subckt clover_load OP ON CMO CMG VCMREF IBCM LOADEN HOLD ENB VDD VSS

* load
XML1 OP CMG VDDL VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18 $ 0.45 mA; W 320 for IIP3 at ss, 105 C, low R, 1.62 V, where 0.61 mA left W 240 0.2 V from the triode edge (-8.6 dBm); source on VDDL, which XMPWR cuts in power-down
XML2 ON CMG VDDL VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18 $ as ML1

* Power switch. With EN low the loads' 640 um of lvt would leak 1.8 uA
* at ff, 105 C with 1.98 V across them, so their sources hang from VDDL,
* which XMPWR cuts and XMPWD holds at VSS. L 0.25 leaks 0.25 pA/um there,
* against 92 nA/um at L 0.15. Their gate ENL follows ENB through 20 ns of
* RC, so at an EN fall the loads are cut only after HOLD has clamped OP and
* ON (cut at once, the quad still running pulled OP 90 mV below VSS), and
* at an EN rise VDDL is up long before HOLD releases. Left floating after
* the fall, VDDL took XMPWR's channel charge and rose 80 mV above VDD.
XRENL ENB  ENL VSS sky130_fd_pr__res_high_po w=1 l=59 $ 20 kOhm with XMPWR's 1 pF of gate
XMPWR VDDL ENL VDD VDD sky130_fd_pr__pfet_01v8 W=400 L=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 16 Ohm at ss, 1.62 V: 15 mV of the loads' headroom at 0.9 mA
XMPWD VDDL ENL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 4 holds VDDL as ENL's fall reaches it through XMPWR's gate overlap, where W 1 at L 0.5 let it dip 13 mV below VSS at ff, -40 C; both devices conduct only during ENL's 20 ns edge
XCPWR VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF takes part of XMPWR's gate kick as ENL falls, 16 mV below VSS at ff, 105 C without it and 11 mV with it while XMPWD was W 1

* RL halves, centre tap is the common-mode sense
XRL1 OP CM VSS sky130_fd_pr__res_high_po w=1 l=5 $ 2 kOhm per side, same type as the reference resistor
XRL2 CM ON VSS sky130_fd_pr__res_high_po w=1 l=5 $ as RL1

* CMFB amplifier
XMC1 CMD CM   CMS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 15 uA, narrower than at 10 uA so the loop gain and phase margin stay about as they were
XMC2 CMO VCMREF CMS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as MC1
XMC3 CMD CMD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, lvt keeps MC1/MC2 saturated at 1.62 V
XMC4 CMO CMD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MC3
XMC5 CMS IBCM VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 45 uA tail, 9:4 with MC6, slews 4.9 pF of load gates and CC1, CC2 from VDD at wake-up, 130 ns at ss -40 C with 30 uA; OP and ON are held by HOLDL while it starts
XMC6 IBCM IBCM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes IBCM from the bias
XMC7 CMD  IBCM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 uA bleed keeps XMC3 on, else CMD floats 70 mV above VDD while the CM input is cut off; short, because a long channel forming under IBCM kicks CMD up

* Miller compensation onto the load gates, equal on both sides so that
* the differential IF does not reach CMG
XCC1 CMG OP sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ 0.41 pF; with the drawn wiring from OP to CMG the total is the 0.45 pF of CC at w 15 before the load was drawn
XCC2 CMG ON sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ as CC1

* power-down
XMEN CMG LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ load gates at VDD until the bias runs, so CMG never floats; W 24 (20 before the blocks were drawn) holds 4 pF of gates as OP and ON rise at HOLD release, at L 0.15 for the least gate on LOADEN
XMED CMD LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CMD at VDD until the bias runs; left to XMC3 it rose 9 mV above VDD at HOLD release
XMDP OP  HOLDL   VSS VSS sky130_fd_pr__nfet_01v8 W=6  L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ OP at VSS with EN low, so the quad gates never see VDD plus the LO peak; W 6 holds OP as VDDL falls 1.8 V in 4 ns after an EN fall, through 40 fF of drawn wiring, where W 2 let it dip 7 mV below VSS at ff, 105 C
XMDS CMS HOLD    VSS VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB tail node, else the falling CM input pulls it 0.27 V below VSS when EN falls; W 4 holds it as VCMREF and IBCM collapse
XMDN ON  HOLDL   VSS VSS sky130_fd_pr__nfet_01v8 W=6  L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as MDP

* OP and ON are released over about 20 ns once LOADEN is high, so the
* CMFB amplifier starts to slew CMG while they are still held. Released with
* HOLD, OP dipped 31 mV below VSS through CC1 at ff, -40 C.
XMHLP HOLDL LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps again at once when LOADEN falls
XMHLN HOLDL LOADEN hl_s  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so a falling LOADEN kicks HOLDL little
XRHL  hl_s  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 110 kOhm at ss, 20 ns with XCHL
XCHL  HOLDL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

.ends clover_load
