Power-down levels and device stress
===================================

Every node of the core, load, buffer and bias has a defined level with EN
low. HOLD keeps OP, ON, TA, TB and the mirror outputs at VSS, LOADEN keeps
the load gates at VDD, and ENB keeps the IF pins and the follower drains at
VSS. LOADEN rises, and HOLD falls, once pbias carries 4% of its running
current. That is a comparator of a pbias mirror (XMHP, 3.3 uA when running)
against an ngate mirror (XMHN, 0.13 uA), so the trip tracks the reference
over the corners. The `stress` testbench takes every MOS device of the four
blocks from the netlist that was simulated, with its terminals on the nets
of the deck, and prints the largest voltage between any two terminals in
each window of one EN sequence, with the LO running throughout. The
windows are listed in the following table.

| Window | Time | Stimulus |
|--------|------|----------|
| pd | 20 to 60 ns | power-down from the operating point |
| rise | 60 to 85 ns | EN rise after a long power-down |
| holdfall | 85 ns to t1 + 100 ns | EN falls as HOLD crosses mid-supply at t1 |
| rerise | t1 + 100 ns to tf - 100 ns | EN rises 150 ns after that fall and the macro wakes up |
| active | tf - 100 ns to tf | EN high and settled |
| fall | tf to tf + 60 ns | EN fall from the settled state, tf = t2 + 400 ns |
| pulse | tf + 60 ns to tf + 300 ns | 40 ns EN pulse, then 200 ns of power-down |

Here t1 is the first HOLD release and t2 the second. Until the stress
timing note, the active window, the last fall and the pulse were at fixed
times (600 to 700 ns, 700 ns and 760 ns), which at ss_cold fell inside the
second wake-up. The tables of attempts below keep the figures of the runs
as they were made, with the fixed windows.

A sequencer in the testbench latches each HOLD crossing and times the
edges from it, and the testbench gives no figure when a release does not
come within its bounds (stress timing note). Before that note, the bound on
the first release was 90 to 335 ns, and 235 ns until the drawn bias moved
the crossing at ss_cold to 261 ns.

## Failure

With EN low, OP and ON floated to VDD through the leakage of the loads, and
the AC-coupled LO swung the quad gates about their 0 V clamp. A quad device
saw VDD plus the LO peak from gate to drain. The `stress` testbench on the
circuit before the change (commit 5896edf, core extracted) gives the
following figures.

| Corner | Power-down (V) | EN rise (V) | Active (V) | EN fall (V) | Device |
|--------|---------------:|------------:|-----------:|------------:|--------|
| tt | 2.075 | 2.343 | 1.800 | 1.890 | quad gate-drain in power-down, XMSTART1 at the rise |
| ss_cold | 1.620 | 2.150 | 1.620 | 1.910 | XMSTART1 at the rise |
| ff_hot | 2.254 | 2.521 | 1.980 | 2.064 | quad gate-drain in power-down, XMSTART1 at the rise |

At the EN rise the start-up node sense was kicked to -0.5 V, because the
channel of XMSTART3 (0.5/8) formed at once and drew part of its charge from
sense, which nothing held.

## Cause and fix

The fixes, in the order they were made, are listed below. Each was run with
`signoff sim signoff/clover_mix.toml stress` at the corners named, core
extracted.

| Step | Change | Worst figure and corner | What it showed |
|------|--------|-------------------------|----------------|
| 1 | OP, ON held at VSS, IF pins pulled to VSS, ENB exported | 2.49 V, ff_hot, EN rise | power-down met at 1.98 V, 1.78 uA of supply current |
| 2 | follower drains switched off with EN low (XMSW, L 0.25), inverter PMOS at L 0.25 | 1.51 uA at ff_hot | L 0.15 PMOS leak 90 nA/um at 1.98 V and 105 C |
| 3 | MIM capacitor on sense, shorter XMSTART3, follower drain pull-down and decoupling | 2.13 V, ff_hot | sense held; the follower drain kicked at the edges |
| 4 | second inverter removed, the reference pull-ups on EN | 2.07 V, ff_hot | CMG 70 mV above VDD and the mirror outputs up to 80 mV below VSS at the EN rise |
| 5 | HOLD and LOADEN, CMD bleed, CMS clamp | 2.25 V, ff_cold, EN fall | the mirror outputs held; CMS pulled below VSS at the fall, then clamped |
| 6 | ENB through 20 kOhm, capacitors on enb_d and LOADEN | 1.99 V, ff_hot; wake-up 605 ns at ss_cold | slow ENB and the sense capacitor delayed the reference to 190 ns |
| 7 | TA and TB released 20 ns after HOLD | 2.03 V, ff_cold; wake-up 614 ns | OP kicked further below VSS; dropped |
| 8 | sense capacitor removed, injector at W 4, ENB through 5 kOhm, trip at 4% | 2.03 V, ff_cold; wake-up 448 ns | reference back at 55 ns at ss_cold |
| 9 | stronger XMSTART2, XMDF and XMEN | 2.006 V, ff_cold | kept |
| 10 | the new windows, on the circuit of step 9 (10 ps) | 2.024 V, ff_hot, holdfall; 2.019 V, ff_cold, holdfall | CMS 42 mV below VSS at ff_hot and ON 39 mV below VSS at ff_cold, as EN falls at HOLD release |
| 11 | 8 fF MIM from start_m to sense, XMDF W 4, IF pull-downs W 4, XMEN W 8, OP, ON and CMS clamps W 2 | 2.003 V, ff_cold, holdfall | XMSTART1 met; VBLO 22 mV below VSS as VBG collapses through the gate-drain capacitance of XMCAS |
| 12 | VBLO, VCMREF and IBCM clamps W 0.42, XMEN W 6 at L 0.15, XMDF W 16 or W 4 with 1 pF at VDF | 2.022 V (W 16), 1.992 V (W 4), ff_cold, holdfall | VBLO met; a strong XMDF pulls VDF down while OP and ON are released, and the followers drag them below VSS |
| 13 | XMPUC W 0.42, XMEN back to W 4, XMDF W 4 with 1 pF or W 2 with 1.5 pF | 1.994 V, ff_hot, fall; 1.988 V, ff_cold (W 2, 1.5 pF) | pcore still 8 mV above VDD as the reference starts |
| 14 | XMDF W 2 with 1.5 pF, XMEN W 8 at L 0.15, XMPDC back to W 1 | 1.995 V, ff_hot, holdfall | EN fall from settled met; CMS back below VSS with XMPDC at W 1 |
| 15 | XMPDC at W 0.42 again | 1.989 V, ff_cold, holdfall (10 ps); wake-up 479 ns at ss_cold | HOLD released 7 ns later at ff_cold, and the reference settled in 87 ns instead of 50 ns |
| 16 | start_m to sense MIM at 4 fF | 1.988 V, ff_cold; wake-up 466 ns | still slower to wake |
| 17 | MIM removed | 2.005 V, ff_cold, rise (XMSTART1); wake-up 446.4 ns | wake-up as before |
| 18 | XMSTART5 W 0.42, XMDS W 4 | 2.022 V, ff_cold, rise | a weaker XMSTART5 passes more of XMSTART3's charge to sense; CMS met |
| 19 | XMSTART5 W 2 or W 4 | 1.994 V (W 2), 1.988 V (W 4), ff_cold, rise | a stronger XMSTART5 takes the charge, but holds the injector off longer |
| 20 | clamps on cm_a (HOLD) and CMD (LOADEN), XMPUC W 2 tried | 2.001 V with XMPUC W 2, ff_cold; 1.989 V at ff_hot without | cm_a and CMD met; a wider XMPUC lifts pcore further |
| 21 | dummy PMOS on pcore gated by ENB, clamp on cm_b, XMSTART5 W 8, XMEN W 12 | 1.985 V, ff_cold; 1.987 V, ff_hot; wake-up 466 ns | pcore and cm_b met; the wide XMSTART5 delays the reference |
| 22 | XMSTART2 driven from enb_d, XMSTART5 back to W 1, XMEN W 16 | 1.989 V, ff_hot, rise; wake-up 450.8 ns | start_m is up while ENB still holds sense; the XMEN gate delays LOADEN |
| 23 | XCLEN 38 fF, XCDF 2 pF, XMSTART5 W 2 | 1.985 V, ff_hot; wake-up 450.2 ns | HOLD release back to its time at ff_cold |
| 24 | XMSTART5 W 3, XMEN W 20, XCLEN 33 fF | 1.9846 V, ff_cold; 1.9845 V, ff_hot; wake-up 453.2 ns | device_stress met at both ff corners, but the reference settles 6 ns later |
| 25 | XMSTART5 back to W 1 | see Result; wake-up 446.8 ns | kept |

Steps 6 and 7 missed the specification's wake-up row at ss_cold. The slow
ENB edge and the capacitor on sense held the start-up injector below its
threshold, and the reference took 190 ns to settle instead of 41 ns. Both
were undone in step 8.

Step 10 added the windows of the design review (rows 21 and 22) and
showed two new cases at the fall at HOLD release. At ff_cold the follower
drains VDF fell while HOLD was released and the load still off, so OP and
ON floated and followed VDF below VSS through the followers. At ff_hot the
VCMREF and IBCM clamps collapsed their nodes fast and pulled CMS below VSS
through XMC2 and XMC5. Steps 11 to 14 order those edges. The VDF pull-down
is weak, so VDF falls only once XMSW is off and HOLD holds OP and ON again,
with 1.5 pF holding VDF while OP falls. The VBLO, VCMREF and IBCM clamps
are narrow, so those nodes fall no faster than the nodes that couple into
them.

The capacitor from start_m to sense (steps 11 to 16) removed the XMSTART1
case at every EN rise, because the start_m step lifts sense by more than
the forming channel of XMSTART3 draws from it. It also drives the injector
harder, and the reference then took longer to settle. Wake-up at ss_cold
rose from 446 ns to 479 ns with 8 fF and to 466 ns with 4 fF, so the
capacitor was removed in step 17.

Steps 18 to 25 work on the remaining kicks. XMSTART2 now takes its gate
from enb_d, before the 5 kOhm of ENB, so start_m is up while XMSTART5 still
holds sense and takes the charge of XMSTART3's forming channel. A dummy
PMOS gated by ENB takes back the charge that XMPUC leaves on pcore as en_s
releases it. cm_a and cm_b are clamped by HOLD and CMD is held at VDD by
LOADEN, as the other mirror outputs are. XMEN is W 20 at L 0.15, so it
holds CMG as OP and ON rise at HOLD release, and XCLEN is 33 fF, so LOADEN
keeps its capacitance of 58 fF and HOLD releases at the same time as
before. A wider XMSTART5 (steps 19, 21 and 24) met the limit at both ff
corners, but held the injector off for longer, and wake-up at ss_cold rose
to 453 ns, so it was returned to W 1.

## Result of step 25

The kept design of step 25 gives the following exact figures, from `signoff
sim signoff/clover_mix.toml stress` on the extracted core at the
testbench's 40 ps step. The `stress_*_v` figures that the rows judge are
rounded half up to 10 mV, the resolution of the 1.98 V limit, so an exact
figure must stay under 1985 mV.

| Corner | pd (mV) | rise (mV) | holdfall (mV) | rerise (mV) | active (mV) | fall (mV) | pulse (mV) |
|--------|--------:|----------:|--------------:|------------:|------------:|----------:|-----------:|
| tt | 1800.5 | 1807.3 | 1811.8 | 1806.6 | 1800.1 | 1811.8 | 1811.6 |
| ss_cold | 1620.5 | 1627.4 | 1693.6 | 1644.2 | 1620.4 | 1693.6 | 1693.1 |
| ss_hot | 1620.5 | 1626.6 | 1631.8 | 1626.7 | 1620.1 | 1631.8 | 1631.5 |
| ff_cold | 1980.6 | 1987.6 | 1984.2 | 1987.1 | 1980.1 | 1984.2 | 1986.6 |
| ff_hot | 1980.4 | 1989.2 | 1983.8 | 1988.7 | 1980.1 | 1983.1 | 1988.4 |

The crossings (`signoff/crossings.toml`) give the following figures from
the same testbench.

| Crossing | pd (mV) | rise (mV) | holdfall (mV) | rerise (mV) | active (mV) | fall (mV) | pulse (mV) |
|----------|--------:|----------:|--------------:|------------:|------------:|----------:|-----------:|
| sf_cold | 1620.5 | 1626.3 | 1698.2 | 1628.2 | 1620.3 | 1698.2 | 1697.6 |
| sf_hot | 1620.7 | 1626.8 | 1634.8 | 1627.3 | 1620.1 | 1634.7 | 1634.4 |
| fs_cold | 1620.5 | 1627.6 | 1697.5 | 1639.2 | 1622.8 | 1697.4 | 1697.1 |
| fs_hot | 1620.3 | 1626.6 | 1627.9 | 1627.3 | 1620.1 | 1627.8 | 1627.6 |
| ff_low_hot | 1620.4 | 1627.2 | 1630.6 | 1627.4 | 1620.1 | 1630.5 | 1630.3 |
| ss_rlow_hot | 1620.6 | 1628.7 | 1640.8 | 1627.7 | 1620.1 | 1640.5 | 1640.2 |
| ff_rhigh_cold | 1980.5 | 1986.3 | 1984.3 | 1985.8 | 1981.1 | 1983.5 | 1985.5 |

Power-down, active, the fall at HOLD release and the EN fall from settled
hold 1.98 V everywhere. On the circuit of step 9 the fall at HOLD release
reached 2.019 V at ff_cold and 2.024 V at ff_hot. device_stress still
misses by one rounding step at ff_cold (1987.6 mV), ff_hot (1989.2 mV) and
ff_rhigh_cold (1986.3 mV), always through XMSTART1 at an EN rise, where
sense still dips 8 mV below VSS. Step 24 met the limit there with
XMSTART5 at W 3, at the cost of 7 ns of wake-up at ss_cold.

The kept design was also run at the worst corner of each other row that
the change can move, beside the design of step 17, whose wake-up equals
that of step 9. The figures are listed in the following table.

| Row | Corner | Kept design | Step 17 |
|-----|--------|--------|--------|
| powerdown_current | ff_hot | 1.51 uA | 1.51 uA |
| wake_up | ss_cold | 446.83 ns | 446.42 ns |
| bias_startup | ss_cold, ss_hot | 55.75 ns, 21.9 ns | 55.05 ns, 26.5 ns |
| conversion_gain | ss_hot | 18.52 dB | 18.52 dB |

Wake-up at ss_cold is 0.4 ns longer than in step 17, and the start-up
after the supply ramp at ss_cold 0.7 ns longer. Both stay far inside their
limits.

## With the faster wake-up

The wake-up margin note doubles the pbias slew (XMND at 200 uA) and raises
the CMFB tail to 30 uA. With that circuit HOLD crosses mid-supply 37 ns
after EN rises at ff_hot, against 53 ns before, so the fall at HOLD
release left its window, and the windows were moved to those in the table
above. The faster wake-up also leaves 100 ns of margin at ss_cold, which
pays for the wider XMSTART5 of step 24. The steps after the merge are
listed in the following table. Each was run with `signoff sim` at ff_cold,
ff_hot and the crossing ff_rhigh_cold, and wake-up at ss_cold, on the
extracted core.

| Step | Change | Worst figure and corner | What it showed |
|------|--------|-------------------------|----------------|
| 26 | the two circuits merged, windows moved, XMSTART5 W 3 (W 4 alike) | 1991.4 mV, ff_hot, rise; 1984.2 mV, ff_cold; wake-up 330 ns (333 ns at W 4) | XMSTART1 met; pbias falling at 200 uA pulls TA and TB through the gate-drain capacitance of M13A and M13B, 11 mV below VSS, which the W 2 clamps do not hold |
| 27 | TA and TB clamps W 6 | 1988.6 mV, ff_hot | VBG pulled below VSS through XMFG in the same way |
| 28 | TA and TB clamps W 12, VBG clamp W 4 | 1985.5 mV, ff_hot | pbias 5.5 mV above VDD as the reference starts |
| 29 | XMPUB on its own 8 ns RC (en_p), so that it holds pbias until ngate has risen | 1985.1 mV, ff_hot; wake-up 323 ns | the W 4 clamp is too weak to hold pbias through the kick |
| 30 | 20 fF and 30 fF MIM from pcore to pbias, in place of step 29 | 1993.0 mV and 1999.8 mV, ff_rhigh_cold, EN fall | the compensation kicks pcore above VDD as pbias returns to VDD; dropped |
| 31 | step 29 with XMPUB at W 16 | 1985.0 mV, ff_hot, rerise; 1984.6 mV, ff_cold; 1984.5 mV, ff_rhigh_cold; wake-up 323 ns | kept |

At the EN rise ngate jumps by 0.6 V within 2 ns as the injector starts the
reference, and its edge reaches pbias through the gate-drain capacitance
of XMND. With the mirror off, pbias carries little more than overlap
capacitance, so the kick is about 5 mV, twice what it was with XMND at
W 40. XMPUB now holds pbias until about 8 ns after EN rises, by which time
the reference has started at the fast corners. At the slow corners the
reference starts later, but there the supply is 1.62 V.

The figures of step 31 are under the 1985 mV rounding step at every fast
corner and crossing, by less than 0.1 mV at ff_hot. The margin is that
thin because every node that a switch releases at 1.98 V moves a few
millivolts past the rail, and these kicks were reduced one by one rather
than removed. The figures of the sign-off run are given in the next
section.

The sign-off run of `make test` in CI on a clean clone of commit 5c39c0d
gives the following exact figures for the kept design, core extracted.

| Corner | HOLD (ns) | pd (mV) | rise (mV) | holdfall (mV) | rerise (mV) | active (mV) | fall (mV) | pulse (mV) |
|--------|----------:|--------:|----------:|--------------:|------------:|------------:|----------:|-----------:|
| tt | 122.9 | 1800.5 | 1804.3 | 1808.2 | 1804.3 | 1800.2 | 1808.3 | 1808.1 |
| ss_cold | 177.2 | 1620.5 | 1624.0 | 1694.0 | 1640.5 | 1621.1 | 1693.9 | 1692.6 |
| ss_hot | 134.5 | 1620.5 | 1624.5 | 1628.0 | 1625.2 | 1620.1 | 1628.1 | 1627.4 |
| ff_cold | 112.5 | 1980.6 | 1984.1 | 1984.2 | 1984.6 | 1980.3 | 1984.2 | 1984.6 |
| ff_hot | 97.4 | 1980.4 | 1984.9 | 1984.1 | 1985.0 | 1980.4 | 1983.3 | 1984.9 |
| sf_cold | 169.5 | 1620.5 | 1624.1 | 1698.3 | 1628.1 | 1620.2 | 1698.2 | 1697.0 |
| sf_hot | 126.0 | 1620.7 | 1624.5 | 1630.5 | 1626.0 | 1620.2 | 1630.5 | 1629.7 |
| fs_cold | 147.3 | 1620.6 | 1624.4 | 1697.0 | 1632.2 | 1620.2 | 1697.0 | 1695.7 |
| fs_hot | 118.6 | 1620.3 | 1624.8 | 1627.8 | 1627.7 | 1620.2 | 1623.9 | 1624.8 |
| ff_low_hot | 110.1 | 1620.4 | 1625.0 | 1627.0 | 1627.0 | 1620.3 | 1625.7 | 1625.6 |
| ss_rlow_hot | 118.8 | 1620.6 | 1625.0 | 1639.3 | 1628.8 | 1620.2 | 1639.2 | 1638.4 |
| ff_rhigh_cold | 131.4 | 1980.5 | 1983.4 | 1984.5 | 1983.4 | 1980.1 | 1983.5 | 1983.6 |

HOLD is the time at which HOLD crosses mid-supply and EN falls. The
1985.0 mV of ff_hot is printed to 0.1 mV and rounds to 1.98 V, so it lies
under the rounding step by less than 0.05 mV. device_stress and
crossing_device_stress are met at every corner and crossing.

## Levels after a short pulse

After a 40 ns EN pulse, HOLD has not yet released, so every clamp is still
on when EN falls. Two nodes are then left to leakage. P and Q keep the
charge that the tail current left on them and decay through the quad's
subthreshold conduction with the LO running. In the sign-off run at commit
5c39c0d, 80 to 200 ns after the pulse, they sit at -47 to -37 mV at tt,
-81 mV at ss_cold, -15 to -7 mV at ss_hot, -80 to -73 mV at ff_cold and
0 mV at ff_hot (0.205 V in the design review's runs). The start-up node
start_m rests at 0.75 to 1.04 V, where the subthreshold current of XMSTART3
into the held sense node balances the leakage of XMSTART2. start_m lies
between the rails. P and Q lie up to 81 mV below VSS, and every device on
them (the quad, M1, M2, MP1 and MP2) has its other terminals at VSS, at TA
or TB, which are held at VSS, or on the quad gates, which swing 0.28 V about
VSS with the LO. No device therefore sees more than about 0.36 V from P or
Q. The pulse window covers this state, and its worst figure comes from the
EN edges, not from these nodes.

Power-down current at ff_hot rose from 0.22 uA to 1.51 uA. Of that, 1.3 uA
is the leakage of ML1 and ML2 (480 um of pfet_01v8_lvt) with OP and ON at
VSS, which a load that is off draws whatever level holds its drain below
VDD. Wake-up at ss_cold rose from 387 ns to 446 ns, because the load gates
are released once pbias runs rather than floating from the EN edge.
