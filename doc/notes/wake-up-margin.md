Wake-up margin
==============

Wake-up is measured by the `wake` testbench from the EN rise until every
bias current is within 2% and the IF common mode within 10 mV of its final
value, with the LO running. The specification allows 500 ns. The design
review (row 24) asks for 400 ns or less at every corner and crossing while
the bias is still a schematic, because the wiring of the drawn bias adds to
the pbias capacitance.

## 1. Sequence after EN rises

After EN rises the reference settles, and XMND pulls pbias down from VDD
until the PMOS mirror runs. pbias carries about 12 pF of gate (M13A, M13B,
XMFG and the smaller mirrors) and swings 1.23 V at ss_cold. Once pbias
carries 4% of its running current, LOADEN rises and HOLD falls. HOLD
releases OP, ON, TA, TB and the mirror outputs, and LOADEN then releases
CMG, which the CMFB amplifier slews down from VDD to the load gate level
(0.77 V at ss_cold). Until CMG is about one threshold below VDD the loads
are off and OP and ON sit at VSS. The IF common mode settles last, because
the CMFB amplifier then slews the Miller capacitors CC1 and CC2 as OP and ON
rise, with the same tail current.

The events at ss_cold are listed in the following table, from diagnostic
copies of the `wake` deck that save the internal nodes (times after the EN
edge, one LO period averaged).

| Event | Before (ns) | After (ns) |
|-------|------------:|-----------:|
| Reference current within 2% | 50 | 79 |
| HOLD below VDD/2 | 172 | 115 |
| CMG starts to fall | 186 | 126 |
| pbias within 10 mV, after the kick at the release | 212 | 148 |
| VBG within 2 mV | 280 | 219 |
| VBLO within 5 mV | 336 | 267 |
| CMG within 10 mV | 355 | 257 |
| Load common mode (CM) within 10 mV | 445 | 335 |

Before the change the time at ss_cold was spent as follows: 150 ns of pbias
slew at 100 uA, 170 ns of CMG slew and 90 ns of OP and ON rise, both at the
18 uA that the CMFB tail leaves after the CMD bleed. The reference settles
later than before (79 ns instead of 50 ns) because the larger XMND loads
ngate, but it settles well before pbias.

## 2. Attempts

Each attempt was run with `signoff sim signoff/clover_mix.toml wake` at the
corners named, core extracted, the other blocks schematic, and the stress
figures with `signoff sim signoff/clover_mix.toml stress`. The EN-rise
figure of the `stress` testbench at ff_cold was 2005.9 mV before (XMSTART1,
with sense 23 mV below VSS), and no attempt may raise it.

| Step | Change | Wake-up at ss_cold (ns) | EN-rise stress at ff_cold (mV) | What it showed |
|------|--------|------------------------:|-------------------------------:|----------------|
| 0 | none | 446.5 | 2005.9 | CMG slew and pbias slew dominate |
| 1 | XMND and XMPD doubled (200 uA), CMFB tail doubled (40 uA) with MC1, MC2 at half the width | 334.9 | 2011.5 | OP and ON 31 mV below VSS as CMG falls through CC1 and CC2 before the loads conduct |
| 2 | as step 1, with the OP and ON clamps released 15 ns after HOLD through 40 kOhm and 0.3 pF | 335.2 | not judged | the `stress` testbench saves a fixed list of nets and fails on the new gate net; dropped |
| 3 | as step 1, with VBLO released by ENB instead of HOLD | 327.6 | 2023.8 | the quad conducts at the release, so the tail spike reaches OP and lifts CMG 44 mV above VDD; dropped |
| 4 | XMND and XMPD doubled, CMFB tail 30 uA with MC1, MC2 at W 5 | 338.0 | 2005.9 | kept |

Step 3 was run as a diagnostic copy at ss_cold. The parts of step 1 were also
run alone as diagnostic copies at ss_cold: the doubled XMND and XMPD alone
gave 385 ns and no change of the stress figures, and the doubled tail alone
gave 391 ns and the OP dip of 29 mV at ff_cold (9 mV before). XMND and XMPD
at three times (300 uA) with the tail unchanged gave 369 ns. The OP dip
scales with the CMG slew rate while the loads are off, so the tail is held
at 30 uA. There OP dips 24 mV at ff_cold, and ML2 sees 2003.7 mV, under the
2005.9 mV that XMSTART1 sets.

## 3. Result

The kept design (step 4) changes the following devices.

| Device | Before | After | Reason |
|--------|--------|-------|--------|
| XMND | W 40, 100 uA | W 80, 200 uA | pbias slews twice as fast |
| XMPD | W 120 | W 240 | same current density, so pbias and every mirror output keep their level |
| XMC5 | W 4, 20 uA | W 6, 30 uA | CMG and the Miller capacitors slew 1.6 times as fast |
| XMC1, XMC2 | W 8 | W 5 | loop gain and phase margin held at the higher current |

Wake-up at every corner and crossing is listed in the following table.

| Corner | Before (ns) | After (ns) |
|--------|------------:|-----------:|
| tt | 271.9 | 214.6 |
| ss_cold | 446.5 | 338.0 |
| ss_hot | 302.3 | 245.2 |
| ff_cold | 241.0 | 175.8 |
| ff_hot | 170.7 | 122.2 |
| sf, 1.62 V, -40 C (sf_cold) | 413.4 | 286.4 |
| sf, 1.62 V, 105 C (sf_hot) | 264.7 | 188.7 |
| fs, 1.62 V, -40 C (fs_cold) | 316.7 | 255.4 |
| fs, 1.62 V, 105 C (fs_hot) | 231.3 | 182.7 |
| ff, 1.62 V, 105 C, low R and C (ff_low_hot) | 190.7 | 127.7 |
| ss, 1.62 V, 105 C, low R and C (ss_rlow_hot) | 205.6 | 166.1 |
| ff, 1.98 V, -40 C, high R and C (ff_rhigh_cold) | 361.9 | 272.9 |

The other rows at the kept design are listed in the following table.

| Figure | Before | After | Limit | Corner |
|--------|-------:|------:|------:|--------|
| Power-down current | 1.513 uA | 1.513 uA | at most 2 uA | ff_hot |
| Bias start-up, worst | 55.4 ns | 78.7 ns | at most 500 ns | ss_cold |
| Conversion gain, worst | 18.52 dB | 18.52 dB | at least 12 dB | ss_hot |
| Active current | 3.491 mA | 3.602 mA | at most 4 mA | tt |
| CMFB phase margin, worst | 71.96 deg | 71.82 deg | at least 55 deg | ff_hot before, ff_cold after |
| Stress in power-down, worst | 1980.6 mV | 1980.6 mV | 1.98 V after rounding | ff_hot |
| Stress in active operation, worst | 1980.5 mV | 1980.5 mV | 1.98 V after rounding | ff_cold |
| Stress at the EN rise | 1836.6 mV | 1836.6 mV | none, pending | tt |
| Stress at the EN rise | 2005.9 mV | 2005.9 mV | none, pending | ff_cold |
| Stress at the EN rise | 1991.2 mV | 1999.5 mV | none, pending | ff_hot |
| Stress at the EN fall | 1996.2 mV | 1996.5 mV | none, pending | ff_cold |
| Stress at the EN fall | 1998.7 mV | 1999.0 mV | none, pending | ff_hot |

The before figures of the wake-up table come from `signoff sim` on the
tree at commit 2ff3b8e, and the after figures from commit 1808fb3, both with
the core extracted. In the second table the before figures of start-up, gain,
active current, phase margin and power-down current are the datasheet's
(commit 3029f3f), and those of stress come from runs at commit 2ff3b8e.
Stress was
run at every corner after the change, and before it at tt, ff_cold and
ff_hot.

The supply rises by 0.11 mA at tt, 0.1 mA in XMND and XMPD and 10 uA in the
CMFB tail. Power-down current is unchanged, because every added current
flows only while the reference runs. Start-up at ss_cold is 23 ns slower,
because XMND doubles the gate load on ngate.

At ff_hot the EN-rise figure rose by 8 mV. It is now set by XMFCB, whose
drain cm_b is kicked 20 mV below VSS as pbias slews, 13 ns after the EN
edge. cm_b has no HOLD clamp, and the faster slew draws more of the forming
channel's charge from it. The figure stays below the 2005.9 mV that XMSTART1
sets at ff_cold, so the device_stress row of the pending list keeps its
worst case.

## 4. Remaining margin

With the change the quad currents settle last (338 ns at ss_cold), then the
transconductor current (311 ns) and the IF common mode (297 ns). They follow
VBLO, which HOLD releases with the other mirror outputs and which settles
with a time constant of about 30 ns through XRLP, XRLN and the LO coupling
capacitors, and VBG, whose cascode XMCAS waits for VBLO. Step 3 shows that
an earlier VBLO gains little and costs stress. A further step towards
300 ns at ss_cold would have to shorten the VBLO and VBG settling without
letting the tail spike reach OP.

## 5. With the EN-edge repairs

The power-down stress note adds to this design a wider XMSTART5, wider TA,
TB and VBG clamps and a pbias clamp that is held for about 8 ns after EN
rises. The sign-off run of `make test` in CI on a clean clone of commit
5c39c0d gives the following wake-up figures, core extracted, with the
shorter `wake` testbench of the CPU time note.

| Corner | Wake-up (ns) | Crossing | Wake-up (ns) |
|--------|-------------:|----------|-------------:|
| tt | 191.9 | sf_cold | 283.7 |
| ss_cold | 323.4 | sf_hot | 216.6 |
| ss_hot | 268.7 | fs_cold | 238.2 |
| ff_cold | 159.2 | fs_hot | 215.8 |
| ff_hot | 157.8 | ff_low_hot | 168.1 |
| | | ss_rlow_hot | 172.9 |
| | | ff_rhigh_cold | 251.5 |

Wake-up is at most 400 ns at every corner and crossing. At ss_cold the
quad currents still settle last (323 ns), after the IF common mode (303 ns).
At the hot corners wake-up is 20 to 40 ns longer than in section 3, and at
tt, ss_cold and the cold crossings it is shorter. The held pbias clamp and
the wider XMSTART5 both move the start, and the two were not run apart.
Bias start-up is 88 ns at ss_cold (limit 500 ns), and supply current
3.602 mA at tt.
