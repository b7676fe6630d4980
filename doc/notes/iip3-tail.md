IIP3 at the tail nodes, on the transistors and in the model
==========================================================

## Failure

The model's IIP3 came from DC fits of the transconductor and of the load and
buffer, and from a static two-tone of the quad with the LO held at four
phases. A transistor two-tone at every corner showed it several dB
optimistic at the fast corners, and found the worst transistor IIP3 at a
crossing that no two-tone had run:

- Transistor IIP3, `signoff sim ... iip3` at the five corners and the seven
  crossings, circuit of commit 2df3b87, core extracted, 10 mV per tone: tt
  -5.12, ss_cold -6.60, ss_hot -5.78, ff_cold -7.74, ff_hot -5.19 dBm;
  sf_cold -6.73, sf_hot -6.42, fs_cold -6.54, fs_hot -6.63, ff_low_hot
  -7.64, ss_rlow_hot -8.56 dBm.
- Model IIP3 with the static LO phases (model runs note at commit 7724f2c,
  same circuit in the core): tt -3.92, ss_cold -6.64, ss_hot -6.33, ff_cold
  -2.19, ff_hot -1.21 dBm, that is 1.2 and 5.5 dB optimistic at tt and
  ff_cold and 4.0 dB at ff_hot.

## Transistor two-tone for CI

`benches/iip3.sp` puts the tones at 2.460 and 2.465 GHz, 10 mV differential
peak each from the 100 Ohm source, with the LO as specified. The IF tones are
at 10 and 15 MHz and the products at 5 and 20 MHz, and the larger product
counts. EN is high from the operating point, as in `gain.sp`, and the reading
is over 100 to 300 ns: 200 ns holds whole periods of every tone and product
(LO 490, RF 492 and 493, IF 2 and 3, products 1 and 4). It costs 25 to 35 s of
ngspice analysis per corner.

`make two-tone` (two-tone runs notes, commit 75bcbd5, ML1 and ML2 at W 320,
core extracted) runs it beside the 1 MHz-spaced `two_tone.sp` (1 us after 400 ns) at tt, at
ff_cold, the worst of the five corners, and at ss_rlow_hot, the worst
crossing. The results are listed in the following table.

| Corner      | 1 MHz apart, 10 mV | 5 MHz apart, 10 mV | Difference | Products, 6 dB larger tones |
|-------------|--------------------|--------------------|------------|-----------------------------|
| tt          | -4.72 dBm          | -4.97 dBm          | 0.25 dB    | +17.6 dB (2.93:1)           |
| ff_cold     | -7.40 dBm          | -7.71 dBm          | 0.31 dB    | +17.4 dB (2.88:1)           |
| ss_rlow_hot | -7.47 dBm          | -7.80 dBm          | 0.33 dB    | +18.1 dB (3.00:1)           |

The products column is of the 5 MHz-spaced testbench, whose figure stays
within 0.3 dB between the two levels. The short testbench reads 0.25 to
0.33 dB lower than the long one, so it errs on the safe side.

The same run of `agree` serves the gain agreement as well: the gain of the
2.460 GHz tone into 10 MHz lies within 0.05 dB of the `gain` testbench at
every corner (model runs note, commit 75bcbd5, recorded again at 305dd2e with the same
figures: tt 19.517 against 19.544 dB,
ss_cold 20.162 against 20.206, ss_hot 18.549 against 18.584, ff_cold 20.917
against 20.955, ff_hot 18.770 against 18.795).

## Where the products are made

`make iip3-stages` runs the same tones with ammeters at the quad drains and
reads each stage's tone over its larger third-order product (iip3 stages
runs note, schematic core, because the device currents need it). At ff_cold
the transconductor's differential drain current is 66.9 dBc, the injection
pair's 50.5 dBc, P - Q 49.7 dBc (26.6 mV of RF at 10 mV per tone), the
quad's output current 48.5 dBc and the load node 48.4 dBc. At ss_hot the
quad's current is 59.3 dBc and the load node 54.4 dBc, so there the load
makes them. The schematic core reads 1.8 to 2.3 dB lower IIP3 than the
extracted one at tt and ff_cold.

Two diagnostic copies of the cells, run with `signoff sim ... iip3_stages
--schematic` at ff_cold and not kept, separate the pair's part:

- MP1 and MP2 with their gates on copies of Q and P low-passed at 160 Hz (no
  negative conductance above it): IIP3 -4.57 dBm against -9.55 dBm, P - Q
  swing 19.4 mV against 26.6 mV, gain 2.4 dB lower.
- TA and TB each to ground through 1 nF (no 2 fLO swing at the pair's
  sources): IIP3 -14.3 dBm. The tank lets TA and TB follow the 2 fLO swing
  of P and Q, which keeps the pair's current steady; at DC M13A and M13B fix
  it, which is why a static LO phase sees none of this.

The model's tail runs (attempts 1 to 3 below) then showed what else the
products need: the quad's drains swinging. With the drains held at DC, the
transconductor, tail nodes and quad read +7.3 dBm at ff_cold; with the
drains loaded as the load loads them, -6.9 dBm. And how they are loaded in
common mode matters as much as the IF swing itself: at ff_hot the quad's
current reads 49.7 dBc with the drains on a resistor alone, 54.8 dBc with the
load's capacitance at 2 fLO added, and 58.1 dBc with the CMFB loop's
common-mode impedance at the IF as well (58.1 dBc in the kept model's run),
against 57.8 dBc in the whole mixer (extracted core, ammeters at the drains,
a copy of `iip3_stages.sp` without the device probes).

So at the fast corners the products are made in the commutating quad while
its drains swing, at the IF differentially and at the IF and 2 fLO in
common mode, and the pair's negative conductance, which leaves P and Q at a
high impedance, raises what reaches the quad's output. The even-order
products leave the quad in common mode and come back as third-order ones
unless the CMFB holds the common mode at the IF.

## Model term

The quad stage of the model is now a two-tone of the core, the tank and the
bias with the LO running (`tail_deck` in the model), the tones and window of
`iip3.sp`, with each drain into a linear copy of the load whose every element
comes from the blocks run at the same corner:

- differentially, z_side per side at the IF;
- in common mode at the IF, the CMFB loop's r_cm + j omega l_cm per side,
  built from two coupled inductors that carry the DC and the common mode
  (L (1 - k) = l_cm) and leave the differential mode open;
- c_load_cm to ground on each drain (the load's common-mode capacitance at
  2 fLO) and (c_load_dm - c_load_cm) / 2 between them (its differential
  capacitance at fLO).

At tt these are 1.71 kOhm, 74 Ohm and 4.4 uH, 0.37 pF and 0.61 pF (model
runs note, commit 75bcbd5, blocks log; the same at 305dd2e). The
run gives c3 / c1 from the gates to the quad's IF current at each product,
complex, because a stage with memory turns the products (-130 to -175 degrees
against a memoryless stage's 0 or 180). The model's term is

    r_tail = r_gate_to_if - r_gm

and the intercept follows from

    r_total = r_gate_to_if + r_if a1^2

at each product, with r_gm and r_if from the DC fits, a1 the gain from the
gates to the quad's IF current in the same tail run, and the larger product
counting, as in the transistor reading.

## Attempts

IIP3 error of the model against `iip3.sp` in the same `agree` run, in dB, by
`signoff sim ... model agree` (core extracted in both) at the five corners on the circuit of commit
75bcbd5 (ML1 and ML2 at W 320), each attempt a state of the tail deck before
that commit:

| Attempt                                                  | tt   | ss_cold | ss_hot | ff_cold | ff_hot |
|----------------------------------------------------------|------|---------|--------|---------|--------|
| 0. static LO phases (model runs note, 7724f2c)           | 1.2  | 0.04    | 0.55   | 5.5     | 4.0    |
| 1. LO running, drains held at DC (ff_cold only)          |      |         |        | 7.9     |        |
| 2. drains on z_side per side, real part of each ratio    | 0.27 | 0.18    | 2.55   | 2.10    | 3.60   |
| 2a. the same, complex ratios                             | 0.46 | 0.02    | 2.56   | 0.71    | 3.66   |
| 3. with c_load at 2 fLO to ground                        | 0.37 | 0.00    | 0.83   | 0.07    | 1.22   |
| 3a. with the differential capacitance as well            | 0.38 | 0.02    | 0.81   | 0.09    | 1.23   |
| 4. with the CMFB loop's common-mode impedance (kept)     | 0.12 | 0.31    | 0.04   | 0.41    | 0.32   |

Attempt 0's errors are against the transistor figures of 2df3b87 listed
under Failure. The model is within 1 dB at every corner with attempt 4.

## Raising the worst crossing

At ss_rlow_hot (ss, 1.62 V, 105 C, low resistors) the transistor IIP3 was
-8.56 dBm. The schematic stage run there gave the quad's current 56.7 dBc
and the load node 47.4 dBc, so the load makes the products: the low
resistors raise the bias currents, ML1 and ML2 carry 0.61 mA against 0.41 mA
at ss_hot, and their Vsd of 0.50 V lies 0.20 V from the 0.31 V Vdsat.

Each size was run with `signoff sim` (core extracted, other blocks schematic):

- ML1 and ML2 at W 320 (from 240, L 1): -7.80 dBm there, -7.71 dBm at
  ff_cold, gain unchanged within 0.04 dB, power-down current 1.75 uA at
  ff_hot (from 1.51 uA), CMFB phase margin 71.6 degrees at worst (kept).
- W 360: -7.52 dBm, but 1.97 uA of power-down current against 2 uA.

The worst transistor IIP3 is now -7.80 dBm at ss_rlow_hot and -7.71 dBm at
ff_cold, both above -8 dBm, with gain of 18.5 dB or more at the corners.
