Power states with the blocks drawn
==================================

The macro is off most of the time with the LO running, so its power-down
current, the voltages across its devices at every EN edge and the time from
EN to a converting mixer are design figures in their own right. This note
records how each was brought back once the load, buffer and bias were drawn.
Unless a run is named otherwise, the figures come from `signoff sim` of one
testbench at the corners named, with the core, load, buffer and bias
extracted (copies of the merged netlists of commit f83151e with the new
devices added, not kept) and the inputs and tank schematic.

## 1. Power-down current

With EN low, CMG sits at VDD and HOLD clamps OP and ON at VSS, so ML1 and
ML2 (640 um of pfet_01v8_lvt at L 1) had the whole supply across them and
leaked 2.78 nA/um at ff, 1.98 V, 105 C. They drew 99% of the 1.786 uA that
`pd` read at ff_hot (CI at commit dea8c12), and 4.99 uA at the fs crossing
at 1.62 V, 105 C, which no row ran before the power-down rows reached the
crossings (powerdown wells note).

The loads' sources now hang from VDDL, which a power switch XMPWR connects
to VDD with EN high. A one-device sweep at ff, 1.98 V, 105 C gave the
pfet_01v8 leakage per um at Vgs 0 and the on-resistance per um at ss,
1.62 V, which set the switch's length.

| Device | Leakage at ff, 105 C (pA/um) | On-resistance at ss, -40 C (kOhm um) |
|--------|-----------------------------:|-------------------------------------:|
| pfet_01v8, L 0.15 | 92400 | 4.13 |
| pfet_01v8, L 0.18 | 2.5 | |
| pfet_01v8, L 0.25 | 0.25 | 6.63 |
| pfet_01v8, L 0.35 | 0.38 | 8.92 |
| pfet_01v8_hvt, L 0.15 | 25.7 | 5.01 |
| pfet_01v8_lvt, L 1 | 2780 | |

XMPWR is 400 um at L 0.25, 16 Ohm at ss and 1.62 V, so it takes 15 mV of
the loads' headroom at their 0.9 mA. An n-channel device XMPWD holds VDDL at
VSS with EN low, so the loads sit with no voltage from drain to source.
Their gate ENL follows ENB through 20 kOhm and XMPWR's own gate capacitance.

The attempts are listed in the following table (stress is the worst of
`stress` at ff_cold, ff_hot and the ff crossing with high R and C at -40 C).

| Attempt | Power-down at ff_hot | Stress | What went wrong |
|---------|---------------------:|-------:|-----------------|
| XMPWR gate on ENB, VDDL left floating with EN low | 21.5 nA | 2072.3 mV | cut at once at an EN fall, the quad, still running, pulled OP below VSS |
| gate ENL, ENB through 20 kOhm | | 2059.3 mV | VDDL took XMPWR's channel charge at the fall and rose 80 mV above VDD |
| XMPWD W 1, L 0.5 holds VDDL at VSS | 22.1 nA | 1996.1 mV | ENL's fall kicked VDDL 16 mV below VSS through XMPWR's gate overlap before XMPWR conducts |
| XCPWR, 0.5 pF on VDDL | | 1991.8 mV | the same kick, 11 mV |
| XMPWD W 4, L 0.15 | 22.1 nA | 1988.1 mV | VDDL held; the remaining figures are the HOLD release (section 2) |

With the switch, power-down at ff_hot falls from 1.786 uA to 22 nA, of which
12.4 nA is the over-estimate of the drawn well junctions (powerdown wells
note), and to 64 nA at the fs crossing. With the switch drawn, the clean-clone
run of `make test` at commit ccdd7cf reads 35.2 nA at ff_hot (13.0 nA of it
the wells) and 64.8 nA at the fs crossing, against the 0.5 uA of
powerdown_current_margin.

## 2. HOLD release and the EN edges

At HOLD release the TA and TB clamps let M13A and M13B deliver their whole
0.74 mA at once, while M1 and M2 were still waiting for their gates to charge
through the gate-bias resistors. The excess flowed back through the quad
into OP and ON, and their rise kicked CMG up to 7.7 mV above VDD through CC1
and CC2 at ff_hot (1987.7 mV, CI at commit dea8c12). The bias now releases
TA and TB about 20 ns after the other mirror outputs, from HOLDT, so that
M1 and M2 lead. HOLDT is an inverter on LOADEN that pulls up at once and
pulls down through 110 kOhm into 0.2 pF. The load releases OP and ON from
its own HOLDL, built the same way, so that they are still held while the
CMFB amplifier starts to slew CMG.

| Attempt | ff_cold | ff_hot | ff, high R and C, -40 C | What went wrong |
|---------|--------:|-------:|------------------------:|-----------------|
| TA and TB clamps on HOLD through 40 kOhm and 0.6 pF | 1993.4 mV | 1985.2 mV | 2011.2 mV | with M1 leading, OP floated near VSS and CMG's slew pulled it 31 mV below VSS through CC1 |
| OP, ON and CMS on HOLDL, pull-down an nfet at L 4 | 1999.8 mV | 1985.0 mV | 1995.1 mV | LOADEN's fall kicked HOLDL 20 mV below VSS through the long gate; with CMS held, XMC2 had no tail limit and CMG fell at 75 mV/ns |
| pull-down through 110 kOhm, CMS back on HOLD | 1988.4 mV | 1985.0 mV | 1984.4 mV | IBCM fell in 0.5 ns at the EN fall and rang 8 mV below VSS once XMC5 had grown (section 3) |
| XMPDI W 1 | 1992.8 mV | 1989.5 mV | 1990.3 mV | faster still, not kept |
| XMPDI at L 0.5 | 1985.5 mV | 1985.0 mV | 1984.4 mV | enb_d, 5 mV past a rail at the 100 ps EN edge |
| the EN inverter driven from en_s, 2 ns of RC | 1991.9 mV | 1991.5 mV | 1989.5 mV | ENB's edges slowed, the IF and sense clamps released later; not kept |

The load and the bias were then drawn with these devices. On their
extracted netlists three more kicks showed, each taken out at its source.
Each change was tried on copies of the drawn blocks' merged netlists first,
then drawn.

| Attempt, drawn blocks | ff_cold | ff_hot | ff, high R and C, -40 C | What went wrong |
|-----------------------|--------:|-------:|------------------------:|-----------------|
| as drawn | 2002.5 mV | 1991.6 mV | 1999.7 mV | LOADEN's fall pushed XMHTN's channel charge into ht_s, 20 mV below VSS; VDDL's fall reached OP through 40 fF of drawn wiring, 7 mV below VSS |
| XCHTS, 50 fF on ht_s; XMDP, XMDN at W 6 | 1985.3 mV | 1985.1 mV | 1984.1 mV | enb_d at the EN edges, as before |
| XCENB at 1 pF | 1984.7 mV | 1985.0 mV | 1983.8 mV | pbias 5 mV above VDD as XMPUB released it while ngate rose |
| XMPDA, XMPDT at W 16 | 1985.1 mV | 1985.0 mV | 1983.5 mV | TA and TB were not the cause; HOLDT slower at the fall; not kept |
| XCEP at 0.65 pF, so that XMPUB holds pbias until ngate has risen | 1984.7 mV | 1984.3 mV | 1983.7 mV | met |

The last line was drawn and extracted (commit e05e276): device_stress reads
1.98 V at every corner, at worst 1984.9 mV at ff_cold (1984.8 mV in the
clean-clone run of `make test` at commit ccdd7cf, with the sources of
section 4 at 76 fingers), where VDDL falls
past VSS at the EN fall, and crossing_device_stress 1.98 V at worst
1983.6 mV (`signoff sim` of stress at every corner and at five crossings).
The rows round to the limit's 10 mV step, so the margin left at ff_cold is
0.1 mV.

## 3. Wake-up

At ss_cold the reference settles when pbias has finished its slew, and the
quad currents and the IF common mode settle last, after the CMFB amplifier
has slewed CMG down from VDD. The attempts at ss_cold are listed in the
following table.

| Attempt | Reference | Wake-up | Last to settle |
|---------|----------:|--------:|----------------|
| none (CI at commit dea8c12) | 198.2 ns | 413.3 ns | quad current |
| a kick pull-up on sense for the 8 ns of en_p's rise | 195.7 ns | 410.5 ns | quad current |
| injector XMSTART1 at W 12 | 212.7 ns | 427.5 ns | the reference waits on the injector being cut |
| injector XMSTART1 at W 24 | 236.7 ns | 451.6 ns | as W 12 |
| XMSTART4 at W 8 | 207.7 ns | 422.9 ns | cut earlier, the reference climbs alone |
| RF gate-bias resistors at 5 kOhm, kick pull-up still in | 195.7 ns | 405.8 ns | IF common mode, CMG's slew |
| CMFB tail XMC5 at 45 uA, kick pull-up still in | 196.1 ns | 339.5 ns | quad current |
| with the power switch and the releases of section 2 | 199.9 ns | 344.9 ns | quad current |
| drawn and extracted (clean-clone run of `make test` at commit ccdd7cf) | 203.3 ns | 348.6 ns | quad current |

The start-up devices were left as they were. With the kick, sense was up
to 1.1 V 15 ns after EN at ss_cold and the reference still settled only
3 ns sooner, because it settles when pbias ends its 1.2 V slew, which
reaches ngate through XMND's gate-drain capacitance. The gate-bias resistors of M1 and M2 at
5 kOhm took the quad currents' settling at ss_cold from 410.5 to 366.5 ns,
after which the IF common mode settled last. The CMFB
tail at 45 uA slews the 4.9 pF of load gates and Miller capacitors from VDD
1.5 times as fast as at 30 uA, and HOLDL keeps OP and ON held while it
starts.

## 4. Quad current under mismatch

The new devices redrew the fixed mismatch samples, and quad_current_p read
30.10% against 30% on the same nominal quad current. XM13A and XM13B went
from 74 to 76 fingers, which puts the nominal 2.5% under 0.48 mA so that the
spread sits evenly about it (quad current note): 25.8% and -26.6% for P,
19.9% and -23.1% for Q in the run of commit ccdd7cf.

## 5. Crossing IIP3

XMPWR takes about 12 mV of the loads' headroom (12.4 mV at tt), and crossing_iip3 at ss
with low R and C at 105 C went from -8.04 to -8.72 dBm, against -10 dBm.

## 6. Planted high-resistor fault

The redrawn load placed its VSS ring from the XRHL resistor row alone, so
with the planted fault's RL of l=50 the RL heads reached the CMG tracks and
the layout script's own overlap check stopped the fault's build, which
signoff counts as no catch (`make test` on a clean clone of commit e05e276).
The ring now clears RL's top heads at any resistor length, which leaves the
drawn load unchanged (same polygons), and the fault builds and is caught by
iip3 again.
