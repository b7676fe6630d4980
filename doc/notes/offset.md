IF offset under mismatch
========================

The contributors to the IF differential offset at tt are listed in the
following table, for the 30 fixed-seed samples of the `offset` testbench with
the core extracted at commit 5896edf. Sensitivity is the change of the offset
for a 1 mV source in series with the gate of one device (ML1, MF1, MS1, and M3
with all eight of its units), and threshold sigma is the kit's mismatch term
for one device. The offset sigma of a group comes from a run with the kit's
mismatch left on in that group alone. The share is that group's variance over
the sum of the group variances (93.5 mV2).

| Contributor | Devices | Sensitivity (mV/mV) | Threshold sigma per device (mV) | Offset sigma, 30 samples (mV) | Share of the variance (%) |
|-------------|---------|--------------------:|--------------------------------:|------------------------------:|--------------------------:|
| Switching quad | M3 to M6, 8 units of 4/0.15 each | 1.83 | 2.44 | 8.34 | 74.3 |
| Load pair | ML1, ML2, pfet_01v8_lvt 240/1 | 4.19 | 0.70 | 3.95 | 16.7 |
| Follower pair | MF1, MF2, nfet_01v8_lvt 40/0.15 | 0.90 | 2.23 | 2.80 | 8.4 |
| Sink pair | MS1, MS2, nfet_01v8 32/0.5 | 0.52 | 0.92 | 0.73 | 0.6 |
| Bias | every device of clover_bias, M13A and M13B included | not measured | | 0.14 | below 0.1 |
| Transconductor | M1, M2, 24 units of 4/0.25 each | not measured | 0.93 | 0.02 | below 0.1 |
| CMFB amplifier and RL | MC1 to MC6, RL halves | not measured | 1.90 (MC1) | 0.01 | below 0.1 |
| Injection pair | MP1, MP2, 12 units of 4/0.35 each | not measured | 2.66 | below 0.01 | below 0.1 |
| Inputs and tank | bias resistors, MIM capacitors | not measured | | below 0.01 | below 0.1 |

## 1. Figure at the start

`signoff sim signoff/clover_mix.toml offset --corner tt --samples 30 -j 3
--out build/offset-base` at commit 5896edf, core extracted, other blocks
schematic, gives the following figures.

| Figure | Value |
|--------|-------|
| offset_sigma | 10.887 mV (stretch limit 10 mV) |
| Mean offset | -0.69 mV |
| quad_current_p, mean plus and minus 3 sigma | -22.03 % and 28.38 % |
| quad_current_q, mean plus and minus 3 sigma | -23.13 % and 28.43 % |

The junction areas that count shared diffusion did not move the figure from
the 10.9 mV of the last sign-off run.

## 2. Method

Each contributor run is a copy of the sign-off decks of that run (deck,
netlist with the extracted core, and the sign-off start-up file, which sets
`ngbehavior=hsa` and with it the order of the mismatch draws), run with
ngspice under `build/contrib/`, which is not committed. The kit uses an
instance's `mult` only in its mismatch term, 1/sqrt(l w mult), so
`mult=1e12` switches off the mismatch of one device and leaves its model and
the draws of every other device as they were. The run with every device
switched off gives the deterministic offset, -2.40 mV. Every sample's offset
equals this value plus the sum of the group deviations within 0.23 mV (sigma
of the residual), so the groups add linearly. The sensitivities come from the
same copies with every mismatch term off.

The quad figure uses M3's sensitivity for all four switches. Multiplied by
the kit's sigma, the sensitivities predict 8.9 mV for the quad, 4.2 mV for
the load pair, 2.8 mV for the followers and 0.7 mV for the sinks, 10.3 mV in
all. The fixed 30-sample set reads 10.9 mV because the groups happen to be
correlated in it (load against followers 0.39), which adds 25 mV2 to the
93.5 mV2 of the groups alone.

## 3. Result

The quad, a part of the drawn core, carries three quarters of the variance.
The core alone (quad, transconductor and injection pair with their draws of
the 30 samples, everything else without mismatch) gives 8.33 mV, so the
8 mV aim cannot be met by resizing the load, the buffer or the bias. Halving
the offset of the load pair, the followers and the sinks, which would take
four times their gate area, gives 9.29 mV on the same samples, an estimate
from the group runs. The attempts that followed are in section 4.

With the rest unchanged (25.8 mV2 expected outside the quad), 8 mV on
expectation needs the quad's part to fall from 8.9 to 6.2 mV, about 2.1
times the switches' gate area at the same sensitivity. A hard-switching
estimate of the quad's sensitivity (0.48 mA, 0.54 V differential LO peak at
the gates, 1.82 kOhm per side, 0.87 in the follower) gives 0.9 mV/mV, half
the measured value; the rest was not traced.

## 4. Attempts

Each attempt was run with the 30 fixed-seed samples at tt. The reference
figures at commit 3029f3f (power-down levels, drawn common-centroid pair and
retuned tank) are 10.32 mV with the core extracted and 6.68 mV with the core
schematic (`signoff sim signoff/clover_mix.toml offset --corner tt --samples
30`, with and without `--schematic`). The schematic core gives a smaller
sigma from the same seeds. A check of the kit's mismatch (20 seeds, one
nfet_01v8 of 32/0.15 in 8 fingers against 8 separate 4/0.15 devices, 0.7 V
gate, 0.6 V drain) gave 4.26% and 4.31% current sigma, so the kit scales the
two alike. The separate devices carry 26% less mean current, which points at
layout-dependent terms that move the quad's operating point and sensitivity.
That difference was not traced further.

The attempts are listed in the following table.

| Attempt | Change | Core | Offset sigma (mV) | Gain tt / ss_hot (dB) | Result |
|---------|--------|------|------------------:|-----------------------|--------|
| reference | none | extracted | 10.32 | 20.98 / 18.52 | kept |
| 1 | ML1, ML2 480/1 (area 2x), MF1, MF2 80/0.3 (area 4x) | extracted | 10.16 | not run | dropped |
| reference | none | schematic | 6.68 | 21.01 / 19.90 | |
| 2 | quad 64/0.15 (area 2x) | schematic | 5.70 | 20.49 / 19.52 | not drawn |
| 3 | quad 48/0.3 (area 3x) | schematic | 5.70 | 21.38 / 19.77 | not drawn |

Attempt 1 gained almost nothing. A wider load at the same current has a
higher gm, which offsets most of its smaller threshold sigma, so its current
mismatch barely moves. A longer load would lower it, but a 480/2 pair puts
about 16 pF on CMG, which the CMFB amplifier slews in well over the 500 ns of
wake-up. Attempt 1 also doubled the load gate capacitance for 0.16 mV, so
it was dropped.

Attempts 2 and 3 cut the schematic figure by 15%. Scaled to the extracted
core, that is about 8.8 mV, still above 8 mV. Either change means new quad
units and rows in the core layout. Neither was drawn.

After three attempts the kept design is the reference, with 10.32 mV on the
extracted core. The stretch row stays missed and is listed in
`signoff/pending`.

## 5. Not run

The two-tone IIP3, CMFB phase margin and wake-up were not run on any
attempt, and gain was not run on attempt 1. Only the tt corner and the 30
fixed-seed samples were used. Attempts 2 and 3 were run on scratch copies of
the core schematic, which are not committed.
