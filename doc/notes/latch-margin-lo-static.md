Latch margin with the LO static
===============================

After the VBG replica was matched to P with the LO running, latch_margin
read 0.609 at ss_cold, against the 0.6 limit (sign-off run at commit
411d503, schematic).

Cause
-----

The latch testbench holds the quad gates static at balance. P then sits
about 0.12 V below its mean with the LO running, and the replica no longer
copies that drain voltage. With M1 at L = 0.15 um this lowered the M1 current
by about 10% and the quad current by about 25%, and the switch conductance at
P fell with it.

Fix
---

M1 and M2 moved to L = 0.25 um, whose output resistance is 2.4 times higher,
so the quad current moves far less between the LO-static and LO-running
states. latch_margin is now at most 0.52, at ss_cold (sign-off run at commit
37258d0, schematic, all five corners).

The figures in this note came from the latch testbench before its gate-drive
fix (latch testbench note). With LN held at 0 V at "balance", only one switch
conducted on each side, so every ratio here reads high. The move of M1 and M2
to L = 0.25 um stands on its own merit (quad current note).
