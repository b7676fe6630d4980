* ----------------------------------------------------------------------------
* clover_bias.spice    reference and bias voltages for clover-mix
* ----------------------------------------------------------------------------
* Junctions count shared diffusion, as a drawn device has them. With nf
* fingers of width Wf = W / nf, every strip is 0.29 um by Wf and the drains
* take the inner strips: nd = nf / 2 drain and nf / 2 + 1 source strips for
* even nf, (nf + 1) / 2 of each for odd nf. ad = 0.29 Wf nd and
* pd = (2 Wf + 0.58) nd, likewise as and ps with the source strips (um).

.subckt clover_bias EN ENB HOLD LOADEN TA TB VBG VBLO VCMREF IBCM VBB VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMINV1N enb_d EN  VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum logic
XMINV1P enb_d EN  VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ minimum logic
* ENB's edge is slowed to about 2 ns by XRENB and the 0.45 pF that ENB drives.
* A clamp released slowly sheds its channel charge through itself, not past
* the rails, and the inverter's own kick at the EN edge stays behind XRENB.
XRENB enb_d ENB VSS sky130_fd_pr__res_high_po w=1 l=15 $ 5 kOhm
XCENB enb_d VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF takes the EN edge's Miller kick and the drawn wiring's from EN, else enb_d overshoots the rails (60 mV with none, 9 mV with 0.3 pF drawn)
* The reference's pull-ups see EN through 2 ns of RC. Driven by the bare EN
* edge, pcore snapped to VDD and kicked ref_res 13 mV below VSS.
XREN  EN  en_s VSS sky130_fd_pr__res_high_po w=1 l=59 $ 20 kOhm
XCEN  en_s VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
* pbias is held at VDD for about 8 ns after EN rises, until the reference
* has started. With the mirror off, pbias carries little more than overlap
* capacitance, and ngate rising through XMND's gate-drain capacitance
* lifted it 5 mV above VDD at ff, 105 C.
XREP  EN  en_p VSS sky130_fd_pr__res_high_po w=1 l=59 $ 20 kOhm
XCEP  en_p VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, so that XMPUB holds pbias while ngate rises through XMND's gate-drain capacitance; with 0.4 pF it released pbias then and pbias rose 5 mV above VDD at ff, 105 C

* ----------------------------------------------------------------------------
* Beta-multiplier reference
* ----------------------------------------------------------------------------
* Design value 20 uA at 27 C through XRREF, 3.63 kOhm (72.5 mV on ref_res).
XMN1 ngate ngate VSS     VSS sky130_fd_pr__nfet_01v8     W=8  L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA/um, moderate inversion, gm/ID 14
XMN2 pcore ngate ref_res VSS sky130_fd_pr__nfet_01v8     W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ K = 4, four XMN1 fingers
XMP1 ngate pcore VDD     VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt keeps XMN2 saturated at 1.62 V, -40 C
XMP2 pcore pcore VDD     VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as XMP1
XRREF ref_res VSS VSS sky130_fd_pr__res_high_po w=1 l=10

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Without the XMSTART devices the reference can stay at zero current.
XMSTART1 pcore   sense ngate   VSS sky130_fd_pr__nfet_01v8 W=4    L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ injector, VGS below zero once running; W 4 starts the reference with sense at 1.3 V, ss -40 C
XMSTART2 start_m enb_d VDD     VDD sky130_fd_pr__pfet_01v8 W=2    L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ removes the pull-up when disabled; driven from enb_d, ahead of ENB, so start_m is up while XMSTART5 still holds sense and takes XMSTART3's channel charge
XMSTART3 sense   ngate start_m VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak pull-up, throttled by ngate
XMSTART4 sense   ngate VSS     VSS sky130_fd_pr__nfet_01v8 W=2    L=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks far more than the pull-up once running
XMSTART5 sense   ENB   VSS     VSS sky130_fd_pr__nfet_01v8 W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ holds the injector off when disabled; at W 1 sense dipped 8 mV below VSS as ENB fell, with pcore still at VDD

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* pbias carries about 12 pF of gate and swings 1.2 V at ss -40 C after EN
* rises. XMND sets that slew rate, and at 100 uA it took 125 ns there.
XMND  pbias ngate VSS VSS sky130_fd_pr__nfet_01v8 W=80  L=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48     $ 10 x XMN1, 200 uA halves the pbias slew for 0.1 mA of supply
XMPD  pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=240 L=1 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.38   $ 10 uA per 12 um finger, gm/ID 11, doubled with XMND so pbias keeps its level
XM13A TA    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=912 L=1 nf=76 ad=132.24 as=135.72 pd=934.04 ps=958.62 $ 0.75 mA, 0.83 uA/um keeps Vsd 0.25 V in saturation; 76 fingers put the quad current 2.5% under 0.48 mA with every block but the inputs and tank extracted, so that mismatch, whose 30-sample mean sits 2% above nominal, spreads it evenly about 0.48 mA
XM13B TB    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=912 L=1 nf=76 ad=132.24 as=135.72 pd=934.04 ps=958.62 $ as XM13A
XMFG  VBG   pbias VDD VDD sky130_fd_pr__pfet_01v8 W=360 L=1 nf=30 ad=52.2 as=55.68 pd=368.7 ps=393.28   $ 0.3 mA into the replica
XMFL  VBLO  pbias VDD VDD sky130_fd_pr__pfet_01v8 W=72  L=1 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32  $ 60 uA into XMLO
XMFCA cm_a  pbias VDD VDD sky130_fd_pr__pfet_01v8 W=12  L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 10 uA into XMCMA
XMFCB cm_b  pbias VDD VDD sky130_fd_pr__pfet_01v8 W=12  L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 10 uA into XMCMB
XMFI  IBCM  pbias VDD VDD sky130_fd_pr__pfet_01v8 W=24  L=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ 20 uA CMFB tail reference
XMFB  VBB   pbias VDD VDD sky130_fd_pr__pfet_01v8 W=36  L=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ 30 uA into XMBB

* ----------------------------------------------------------------------------
* VBG replica
* ----------------------------------------------------------------------------
XMREP rep_d VBG  VSS   VSS sky130_fd_pr__nfet_01v8 W=24  L=0.25 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ M1 / 4 with the same 4 um fingers, 6 um2 for quad current matching
XMCAS VBG   VBLO rep_d VSS sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.58 $ 0.75 uA/um, VGS 0.16 V under a switch's so rep_d sits near P's mean with the LO running

* ----------------------------------------------------------------------------
* VBLO
* ----------------------------------------------------------------------------
XMLO VBLO VBLO lo_s VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 7.5 uA/um, the density of a quad switch
XRLO lo_s VSS VSS sky130_fd_pr__res_high_po w=1 l=13   $ 4.7 kOhm sets P 0.1 V below its first value, so the quad drains have room under OP and M13 over T

* ----------------------------------------------------------------------------
* VCMREF
* ----------------------------------------------------------------------------
* XRAVA and XRAVB weight a falling PMOS VSG (cm_a) against a rising NMOS
* stack (cm_b), which keeps VCMREF within 1.06 to 1.13 V over the corners.
XMCMA VSS  VSS  cm_a cm_a sky130_fd_pr__pfet_01v8 W=24 L=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 0.42 uA/um, VSG falls about 1.3 mV/K
XMCMB cm_b cm_b cm_s VSS  sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA/um, VGS nearly flat with temperature
XRCM  cm_s VSS    VSS sky130_fd_pr__res_high_po w=1   l=80
XRAVA cm_a VCMREF VSS sky130_fd_pr__res_high_po w=0.5 l=140
XRAVB cm_b VCMREF VSS sky130_fd_pr__res_high_po w=0.5 l=75

* ----------------------------------------------------------------------------
* VBB
* ----------------------------------------------------------------------------
XMBB VBB VBB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two buffer sink fingers, 1:8

* ----------------------------------------------------------------------------
* Hold until the mirror runs
* ----------------------------------------------------------------------------
* As pbias slews down after EN rises, the mirror channels (2400 um at L 1)
* form and draw part of their charge from the drains. Left floating, the
* outputs dipped up to 80 mV below VSS, and CMG rose 70 mV above VDD, which
* is over 1.98 V across a device at 1.98 V. LOADEN rises once pbias carries
* 4% of its running current. Until then HOLD keeps the mirror outputs at
* VSS, HOLDT and the load's own HOLDL keep TA, TB, OP and ON there about
* 20 ns longer, and LOADEN keeps the load gates at VDD.
XMHP  LOADEN pbias  VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.3 uA from the running mirror
XMHN  LOADEN ngate  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.13 uA from the reference, so the trip tracks it over corners; a higher trip held the loads 70 ns longer at ss -40 C
XMHD  LOADEN ENB    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LOADEN low with EN low, before the reference runs
XCLEN LOADEN VSS sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06 $ 33 fF, 58 fF with the gate of XMEN as before: HOLD falls 30 ns before LOADEN releases CMG, so XMEN holds CMG through the tail spike when M13 outruns M1
XMHIN HOLD   LOADEN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ holds HOLD at VSS against the 2 fLO ripple of OP and ON through the clamps' gates
XMHIP HOLD   LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverter; L 0.25 because L 0.15 leaks 90 nA/um at ff, 105 C

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XMPUC pcore  en_s VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp; narrow, because its channel charge lifts pcore above VDD as en_s releases it
XMPUD pcore  ENB  pcore VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ dummy; its channel forms as XMPUC releases pcore and takes back the charge that XMPUC leaves there
XMPUB pbias  en_p VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ clamp, W 16 so that it holds pbias through the ngate kick
XMPDN ngate  ENB  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, released at EN so that the reference starts
XMPDG VBG    HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp; W 4 holds VBG against XMFG's gate-drain capacitance as pbias falls
XMPDL VBLO   HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp; narrow, so VBLO falls no faster than VBG, whose fall reaches VBLO through XMCAS and took it 22 mV below VSS
XMPDC VCMREF HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp; narrow, because a fast VCMREF fall pulls CMS below VSS through XMC2
XMPDB VBB    HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ clamp; W 2 holds VBB as the IF pins fall through the sinks at the EN fall, where W 1 let it dip 7 mV below VSS with the blocks drawn
XMPDI IBCM   HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPDC, through XMC5; L 0.5, because at L 0.15 IBCM fell in 0.5 ns at ff, -40 C and rang 8 mV below VSS once XMC5 had grown to W 9
XMPDMA cm_a  HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, else the forming mirror channel pulls cm_a 9 mV below VSS while pbias slews
XMPDMB cm_b  HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPDMA
XCHD  HOLD   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, as XMHIN

* TA and TB are released over about 20 ns after HOLD falls, once M1 and M2
* are biased. Released with HOLD, M13A and M13B outran M1 and M2, the excess
* flowed back through the quad into OP and ON, and their rise kicked CMG
* 8 mV above VDD through CC1 and CC2 at ff, 105 C.
XMHTP HOLDT  LOADEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps TA and TB again at once when LOADEN falls
XMHTN HOLDT  LOADEN ht_s  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so a falling LOADEN kicks HOLDT little
XRHT  ht_s   VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 110 kOhm at ss, 20 ns with XCHT
XCHT  HOLDT  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XCHTS ht_s   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF takes XMHTN's channel charge as LOADEN falls, else ht_s dipped 20 mV below VSS
XMPDA TA     HOLDT VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ clamp; pbias falling at 200 uA pulls TA through M13A's gate-drain capacitance, 11 mV below VSS at ff_hot with W 2
XMPDT TB     HOLDT VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMPDA

.ends clover_bias
