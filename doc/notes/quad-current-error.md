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

With the core extracted
-----------------------

The extracted core has no device names, so the quad current per side is now
read at the core's OP and ON pins at a DC operating point with the quad
gates deflected (LP above VBLO and LN below by the same step), where OP
carries M3 alone and ON M5 alone. A 0.3 V step lifted the tails and read 8%
above the LO-running current at tt, and 0.15 V read 3% below, so the step is
0.2 V.

The first sign-off run on the extracted core (make test at commit d8bc682
with the port-level testbenches, 0.3 V step) gave 40.6% against the 30% limit:
a mean 14% high and 3 sigma of 26.5%. signoff judges mean plus or minus
3 sigma. Over 100 samples at tt (signoff sim, 0.15 V step) the sigma was
7.5% extracted against 6.2% on the schematic. The kit's threshold mismatch
scales with 1/sqrt(W L) times a width factor that is 6% larger for a 4 um
finger than for the 96 um device, which explains part of the rise. The
extracted mean was also 5% higher.

Two changes were tried:

- M13A and M13B went from 72 to 74 fingers (0.74 mA each), which takes
  0.02 mA from each tail and centres the quad current on 0.48 mA (0.481 mA
  at tt from the active testbench). With the 0.2 V step the row read 28.4%
  and 28.4% (P and Q, signoff sim at tt, 30 samples, extracted). This was
  kept.
- A 1:2 replica (48 um, 0.6 mA, with XMCAS and XMFG doubled) gave 24.6%, but
  raised the active current to 3.79 mA and the wake-up time at tt from 234 to
  277 ns, because XMFG doubles its share of the pbias gate. It was dropped,
  because it spends the margin of two specification rows on a project row.

The row is met with 1.6 points to spare on the fixed 30-sample set.

## With the power switch

The power switch, the later releases and the drawn load and bias added
devices to the netlists, so the fixed mismatch samples were drawn again on
every device that follows them. The nominal quad current did not move
(+1.33% at commit f83151e, +1.34% after, offset testbench at tt with no
samples), but the 30 new samples read 30.10% for P (mean 3.46%, sigma
8.73%, from -23.17 to 30.10%) and 24.26% for Q (`make test` on a clean
clone of commit e05e276), against 22.80% and 21.80% with the old draws. With
30 samples the sigma itself is known to about 13%, so both sets are draws of
the same design, and the mean of the samples sits about 2% above the
nominal.

A run with the width of each device raised by 1% gave the quad current's
sensitivity at tt: M1 +2.8%, XMREP -2.7%, XMFG +2.3%, XM13A -1.3%, XMPD
-0.9% and the switch +0.06%. The attempts are listed in the following table
(signoff sim of offset at tt, 30 samples, on copies of the merged netlists
with the change made).

| Attempt | Nominal | Row (P, Q) | Cost |
|---------|--------:|-----------:|------|
| none | +1.34% | 30.10%, 24.26% | |
| 5:12 replica, XMREP 40 um and XMFG 0.5 mA | +3.2% | 29.98%, 24.18% | 0.22 mA at tt; the denser XMCAS lowers rep_d, which moved the nominal up; dropped |
| XM13A and XM13B at 76 fingers | -2.5% | 25.76%, 19.93% (low side -26.60%) | none |

The 76 fingers were kept and drawn, so that the spread sits evenly about
0.48 mA, and the larger replica was dropped again for the reasons given
above.
