Merged fingers
==============

Magic extracts every finger of a drawn transistor as a device of its own.
With the core alone drawn, its 144 fingers already made a 200 ns gain run at
tt take 40 s of ngspice time against 12.7 s on the schematic (`signoff sim`
at commit a96651b). Load, buffer and bias add about 590 fingers, so every
transient of the macro would have cost about three times as much, and CI's
3 hours of ngspice time would not have held.

`make extract` therefore writes each drawn block's netlist with
`signoff extract` and hands it to `tools/merge_fingers.py`. Fingers alike in
model, length, width, junction areas and perimeters, gate and body, on the
same two diffusion nets, become one kit device with `m` copies. Every wiring
capacitor is kept, and a device with all four terminals on one net (a
dummy) is left out, since it carries no current. The configurations point
each drawn block's `extracted` key at the result, and sign-off checks that it
matches the schematic and holds Magic's capacitance (`pex`).

## Failure

The first form folded the fingers into one device of the total width with
`nf`, as the schematic draws it. At tt it matched the fingers, but at ss_hot
the gain read 18.631 dB against 18.587 dB, the quad current 0.464 mA against
0.441 mA and the latch margin 0.335 against 0.350 (`signoff sim` of gain,
active and latch at tt and ss_hot, commit a96651b with the merging script
not yet committed, core extracted, both forms). The kit's corner shift of the threshold
(`delvto`) scales with each instance's own width w, so one device of w 96
does not shift as 24 fingers of w 4 do. A single NMOS of 24 fingers at
0.8 V gate, 0.4 V drain, ss and 105 C carried 1.007 mA as one device with
nf 24 and 0.985 mA as 24 fingers (an ngspice operating point with the kit's
combined models and signoff's start-up file, the case that
`tests/test_merge_fingers.py` runs).

## Fix

The merged device keeps the finger's own w and junctions and is repeated
with `m`, with `mult` set to the same count so that its mismatch is that of
the fingers' total area. The same runs then agree with the fingers to the
last printed digit at both corners (gain 18.587 dB at ss_hot, quad current
0.441 mA, latch margin 0.350), and the 200 ns gain run takes 12.4 s. Fingers
whose junctions differ (an end finger whose shared strip Magic gives to its
neighbour) stay in groups of their own.

Mismatch samples draw one offset for each group of copies, where the
fingers draw one each. The spread of the sum is the same, since `mult`
scales the draw by the total area, but a given sample is not the same
sample as finger by finger.

Note that the schematic's multi-finger devices carry the same shift at the
total width, which is one reason why schematic and extracted figures differ
at the ss and ff corners. `tests/test_merge_fingers.py` holds the case
against the kit's models.

## Comparison with every block drawn

`make layout-compare` at commit 70ce576 runs gain, active, tank, cmfb, latch,
wake and iip3 at tt, ss_hot and ff_cold on Magic's netlists finger by finger
(`-D netlist=extracted`) and on the merged ones (finger-by-finger runs and
merged runs notes). Every figure that the rows read is the same to the last
printed digit in both, among them gain (19.513, 18.53 and 20.997 dB), quad
share, M13A headroom, CMFB phase margin, latch margin, tank peak, wake-up
(222.19, 309.51 and 191.74 ns) and transistor IIP3 (-5.1609, -5.2656 and
-7.6855 dBm). The 21 runs took 2169.3 s of ngspice analysis finger by finger
and 210.6 s merged, ten times less.
