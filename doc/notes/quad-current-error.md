Quad current error at typical
=============================

The first whole-mixer runs at tt (signoff sim at commit 778a4a0, schematic) gave a quad current of 0.57 mA per side
against the 0.48 mA design value (+19%), and over the 30 offset samples a
3-sigma error of 63%, against the 30% of the project row.

Cause
-----

Two effects added. With the LO running the tail nodes sit at the mean of the
larger of the two gate voltages less a switch VGS, about 0.12 V above the
static value, while the VBG replica drain was held by a cascode at the static
value. At L = 0.15 um M1 has a gds/ID near 0.8 /V, so its current rose by
about 10%, and the quad current, which is M1 less one injection device, by
2.5 times that. The 1:8 replica (8 um x 0.15 um) also had about 4.6 mV of
threshold sigma against M1, which gave a quad current sigma near 12%.

Fix
---

- The replica cascode (XMCAS) is run at 0.75 uA/um, 0.16 V below a switch's
  VGS, so the replica drain sits within 25 mV of P's mean with the LO
  running (active testbench, p_rep_mv).
- M1 and M2 moved to L = 0.25 um (W = 96 um), which has 2.4 times the output
  resistance of L = 0.15 um at the same current and gm.
- The replica is now 1:4 (24 um x 0.25 um, 0.3 mA), 6 um2 of gate.

An intermediate 1:2 replica at L = 0.15 um met the row (29%) but raised the
active current to 3.92 mA against the 4 mA limit, so it was dropped. The
buffer sinks were also cut from 0.3 to 0.24 mA per side.

After the fix the 30-sample run at tt gives a 3-sigma quad current error of
23.6% and 23.0% (P and Q sides) and an active current of 3.48 mA (sign-off
run at commit a93374f, schematic).
