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
