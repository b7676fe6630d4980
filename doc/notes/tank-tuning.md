Tank tuning
===========

LT resonates with the capacitance at TA, TB and T, which must peak near
4.9 GHz so that the tail impedance is high at twice the LO. The `tank`
testbench drives an AC current into T with EN high and the LO static at
balance, and prints the frequency of the impedance peak (801 points from 3 to
7 GHz, 5 MHz apart). The project row `tank_peak` holds it within 10% of
4.9 GHz (4.41 to 5.39 GHz) at every corner, and `crossing_tank_peak` at the
crossings, both with the core extracted.

## Failure

With LT at 1.5 nH the peak lay well below 4.9 GHz: 4.66 GHz at tt and
4.385 GHz at ss_hot on the schematic (first `tank` run, at commit e92b36e
without the retune), under the 4.41 GHz floor. The capacitance at TA and TB
is larger than planned, because M13A and M13B (W 864 each) put their drain
junctions there besides the injection devices' wells and gates.

## Fix

LT was retuned with Q kept at 10 at 4.9 GHz (R = 2 pi 4.9 GHz LT / 10):

| LT | R | Core | Corners | Crossings |
|----|---|------|---------|-----------|
| 1.5 nH | 4.6 Ohm | schematic | 4.385 to 4.915 GHz | not run |
| 1.3 nH | 4.0 Ohm | schematic | 4.735 to 5.305 GHz | not run |
| 1.3 nH | 4.0 Ohm | extracted | 4.74 to 5.26 GHz | 4.67 to 5.26 GHz |
| 1.33 nH | 4.1 Ohm | extracted | 4.685 to 5.195 GHz | 4.61 to 5.20 GHz |
| 1.33 nH, M13 at 74 fingers | 4.1 Ohm | extracted | 4.635 to 5.15 GHz | 4.56 to 5.15 GHz |

The spread comes mostly from the MIM and junction capacitance corners, and
ff with low capacitance at -40 C sits highest. 1.33 nH centred the range in
the window. M13A and M13B later grew from 72 to 74 fingers (quad current
note), which added drain junction at TA and TB and moved the range down
about 1%. The last row is from the sign-off run of `make test` and from
`make crossings` at commit 5422231: 3.4% to spare at the bottom
(ss_rlow_hot) and 4.5% at the top (ff_rhigh_cold), and 4.90 GHz at tt. The
extracted core adds 22 fF to each of TA and TB, which moved the peak down by
only about 0.5%, because CTA and CTB (3 pF each) are in series with it.

## Failure with shared-diffusion junctions

Once the junction areas of every schematic device counted shared diffusion
(commit 5896edf, M13A and M13B drains 128.8 um2 instead of 257.5 um2), the
capacitance at TA and TB fell and the peak left the window at every corner
and at five of the seven crossings. The tank was tuned against the drain
junctions of the undrawn M13A and M13B, which were about a third of what LT
saw, so any error in that estimate moved the peak.

## Fix: explicit tuning capacitance

A kit MIM capacitor CT (27.2 um by 27.2 um, 1.5 pF) now goes from T to VSS,
and LT was retuned to 0.52 nH with R = 1.6 Ohm (Q of 10 at 4.9 GHz). CT is
1.5 of the 2.1 pF that LT resonates with at tt. LT was chosen as the value
that puts the peak at 4.855 GHz at tt, slightly low, because the tail
common-mode impedance row below favours a low peak, and 0.52 nH is still an
inductance that an off-core spiral or a short bond wire reaches with a Q of 10.

The peak before and after the fix is listed in the following table, in GHz,
with the core extracted and the other blocks schematic.

| Corner | Before (LT 1.33 nH, no CT) | After (CT 1.5 pF, LT 0.52 nH) |
|---------------|-------|-------|
| tt            | 5.71  | 4.855 |
| ss_cold       | 5.52  | 4.61  |
| ss_hot        | 5.415 | 4.585 |
| ff_cold       | 5.97  | 5.135 |
| ff_hot        | 5.875 | 5.115 |
| sf_cold       | 5.46  | 4.795 |
| sf_hot        | 5.33  | 4.76  |
| fs_cold       | 5.88  | 4.89  |
| fs_hot        | 5.76  | 4.86  |
| ff_low_hot    | 5.66  | 5.06  |
| ss_rlow_hot   | 5.27  | 4.95  |
| ff_rhigh_cold | 5.99  | 4.70  |

With M13A and M13B's ad, as, pd and ps at half and at one and a half times
(`make tank-sensitivity`, tank sensitivity runs note) the peak lies between
4.65 and 5.20 GHz and between 4.485 and 5.025 GHz at the five corners. At tt
the two scalings move it by +1.2% and -2.3%.

The spread that remains comes mostly from the MIM corner. The kit's MIM
capacitance moves by about 11.5% between its low and high corners, and the
five corners pair high capacitors with ss and low ones with ff, so the
transistor and MIM shifts add. A larger CT narrows the spread little and
lowers LT and the tail impedance. Candidates were run on scratch copies of
the `tank` and `tankcm` decks that signoff wrote at commit 5896edf, with
clover_tank edited and signoff's ngspice start-up file, over the twelve
corners at nominal junctions and the five corners at both scalings:

| CT | LT | Peak range | Lowest ratio, nominal junctions | Lowest ratio, all | Z_cm at tt |
|----|----|------------|------------|------------|-------|
| 1.0 pF (22 um)   | 0.69 nH | 4.45 to 5.225 GHz | 0.36 dB | 0.20 dB | 81.9 Ohm |
| 1.5 pF (27.2 um) | 0.52 nH | 4.485 to 5.20 GHz | 0.29 dB | 0.16 dB | 80.8 Ohm |
| 2.0 pF (31.5 um) | 0.42 nH | 4.49 to 5.18 GHz  | 0.31 dB | 0.21 dB | 80.3 Ohm |
| 2.9 pF (38 um)   | 0.31 nH | 4.52 to 5.175 GHz | 0.15 dB | 0.09 dB | 78.7 Ohm |

An ideal 1 pF capacitor in place of the MIM gave 4.625 to 5.075 GHz at
0.67 nH, which shows how much of the spread the MIM corner holds. 1.5 pF
keeps the lowest peak 1.7% above the window with the junctions at one and a
half times, which 1.0 pF does not, and keeps LT above 0.5 nH.

## Tail common-mode impedance

The `tankcm` testbench drives equal 1 A AC currents into P and Q at 4.9 GHz
with EN high and the LO static at balance, and prints the common-mode
impedance (mean of P and Q) with LT and with LT altered to 1 mH, an open at
RF and still a short at DC, so the operating point is the same. The project
rows `tank_cm_ratio` and `crossing_tank_cm_ratio` hold their ratio at 0 dB or
more. The figures are listed in the following table, core extracted.

| Corner | Z_cm with LT (Ohm) | Z_cm, LT open (Ohm) | Ratio after (dB) | Ratio before (dB) |
|---------------|-------|-------|-------|-------|
| tt            | 80.81 | 73.61 | 0.81  | -0.59 |
| ss_cold       | 89.65 | 80.69 | 0.91  | -0.20 |
| ss_hot        | 89.27 | 81.47 | 0.79  | -0.32 |
| ff_cold       | 64.53 | 62.27 | 0.31  | -0.77 |
| ff_hot        | 68.94 | 66.69 | 0.29  | -0.77 |
| sf_cold       | 81.16 | 73.75 | 0.83  | -0.22 |
| sf_hot        | 82.57 | 76.02 | 0.72  | -0.28 |
| fs_cold       | 84.14 | 76.26 | 0.85  | -0.72 |
| fs_hot        | 83.84 | 76.69 | 0.77  | -0.71 |
| ff_low_hot    | 72.05 | 69.27 | 0.34  | -0.59 |
| ss_rlow_hot   | 73.30 | 69.02 | 0.52  | -0.10 |
| ff_rhigh_cold | 82.52 | 74.25 | 0.92  | -0.93 |

The detuned tank lowered the tail impedance at every corner. A tank can add
little here. The common-mode impedance at P is set mostly by the two
switches' source conductance at balance (about 7 mS) and the capacitance at
P, and the injection device reaches TA only through its 1/gm (about 350 Ohm).
A scratch deck with LT open and an ideal lossless inductor from TA and from
TB to VSS, tuned to each node's own capacitance (commit 5896edf, tt), gave at
most 90.4 Ohm against 79.5 Ohm, or 1.1 dB. Doubling the impedance is
therefore out of reach for any tank at TA and TB, and the row asks only that
the tank never lower it. The ratio is highest with the peak at T near 4.6 to
4.8 GHz and falls to 0 dB near 5.3 GHz, so the fast corners, where the peak
sits highest, come nearest the limit.

Note that the ratio compares the tank with the same circuit with LT open, CT
included. More CT lowers the reference as well as the impedance with LT, so
the absolute figure matters too. With CT at 1.5 pF it is 80.8 Ohm at tt,
against 74.3 Ohm with the tank of commit 5896edf and 79.5 Ohm with that
tank's LT open.

## Faults

`tank_cap_short` (CTA typed a tenth of its area) is no longer caught by
`tank_peak`. CT holds most of the capacitance, so the peak moves only to 5.01
to 5.315 GHz over the five corners. The same slip takes `tank_cm_ratio` to
-0.20 dB at ff_cold and -0.22 dB at ff_hot, so it is caught there
(`tank_cap_short_cm`). The new slip `tank_tuning_cap_short` (CT typed a tenth
of its area) puts the peak above the 7 GHz end of the sweep and the ratio at
-0.86 to -1.03 dB at every corner. Both were run with `signoff sim
signoff/clover_mix.toml tank tankcm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 1` on patched copies of the tree at commit aef1a99, with the cell of commit
0042092 for the new slip. The `faults` check itself was not run.

## Other rows

The operating point does not change, because LT is a short at DC either way.
The rows below were run on commit aef1a99, whose netlist equals that of
0042092 (comments only), core extracted:

| Row | Limit | Worst at the corners | Worst at the crossings |
|-----|-------|----------------------|------------------------|
| conversion gain | at least 12 dB | 18.57 dB (ss_hot) | 17.59 dB (ff_low_hot) |
| m13_headroom | at least 250 mV | 415.2 mV (ss_hot) | 300.0 mV (ss_rlow_hot) |
| quad_share | within 30% | -4.06% (ss_hot) | 8.64% (sf_cold) |
| latch_margin | at most 0.6 | 0.417 (ss_cold) | 0.357 (fs_cold) |
| latch_settle | at most 1 mV | 0.0094 mV (ss_hot) | not a crossing row |
| active_current (tt only) | at most 4 mA | 3.49 mA (tt) | not a crossing row |
| wake_up | at most 500 ns | 387.4 ns (ss_cold) | 349.6 ns (sf_cold) |

## Runs

| Figures | Command | Commit |
|---------|---------|--------|
| Peak before, corners | `signoff sim signoff/clover_mix.toml tank --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` | 5896edf |
| Peak before, crossings | `signoff sim signoff/crossings.toml tank -j 2` | 5896edf |
| Ratio before | `signoff sim` of `tankcm` at the corners and crossings, on a copy of aef1a99 with the clover_tank of 5896edf | aef1a99 |
| Peak and ratio after, corners | `make tank-sensitivity` (junctions times 1) | 0042092 |
| Peak and ratio after, crossings | `signoff sim signoff/crossings.toml tank tankcm -j 2` | 0042092 |
| Gain, headroom, latch | `signoff sim signoff/clover_mix.toml gain active latch --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and `signoff sim signoff/crossings.toml gain active latch -j 2` | aef1a99 |
| Wake-up | `signoff sim signoff/clover_mix.toml wake --corner ss_cold` and `signoff sim signoff/crossings.toml wake --corner sf_cold` | aef1a99 |

## With the bias drawn

The drawn bias puts 0.23 pF of wiring on each of TA and TB, mostly the
mirror array's metal-2 tracks over its VDD sources and pbias gates. The peak
fell to 4.485 GHz at tt (`signoff sim` of tank at tt, commit 0624e84 with
the bias's extracted netlist in the configuration), so ss would have fallen
under the floor. CT was shrunk to take the wiring's place, with LT kept:

| CT | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|----|----|---------|--------|---------|--------|
| 1.5 pF (w 27.2) | 4.485 GHz | not run | not run | not run | not run |
| w 23.0 | 4.94 GHz | 4.725 GHz | 4.70 GHz | 5.19 GHz | not run |
| w 23.8 | 4.85 GHz | 4.635 GHz | 4.61 GHz | 5.10 GHz | not run |
| 1.1 pF (w 23.4) | 4.895 GHz | 4.68 GHz | 4.655 GHz | 5.145 GHz | 5.12 GHz |

The rows of w 23.0, 23.8 and 23.4 are `signoff sim` of tank on the
uncommitted tree before commit d2e5ad5, which holds w 23.4. CT is now about
half the 2.1 pF that LT resonates with, so the junctions and wiring at TA and
TB move the peak more than they did; `make tank-sensitivity` was not run
again. With w 23.4 the CTA fault (`tank_cap_short`) moves the peak to
5.53 GHz at ff_cold, which tank_peak now catches.
