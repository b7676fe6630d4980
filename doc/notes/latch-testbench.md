Latch testbench gate drive
==========================

## Failure

The latch testbench held the quad gates through 50 Ohm from VBLO, with LP
raised and LN lowered by the deflection VDEFL. The source for LN was written
`ELON lobn 0 lob lobp 1`, which sets LN to VBLO - (VBLO + VDEFL) = -VDEFL
against ground instead of VBLO - VDEFL. At "balance" LN therefore sat at 0 V,
so M4 and M6 were off and each tail node saw one switch instead of two, and
at "full deflection" LN was at -0.3 V while LP stood 0.3 V above VBLO.

Every latch_margin figure recorded before the core was drawn came from this
deck: 0.524 at ss_cold in the sign-off run at commit 37258d0, 0.53 at ss_cold
and 0.54 at sf, 1.62 V, -40 C in the first crossing run, and 0.71 at ss_cold
for the planted fault with MP1 and MP2 twice as wide.

## Fix

The source is now `ELON lobn lob lob lobp 1`, so LN = VBLO - VDEFL. The
ratio is also read at the ports, because the extracted core has no device
names to probe: TA and TB are joined by a resistor altered to 5 mOhm for the
small-signal run only, as CTA and CTB join them at RF, and a 1 MHz test
current into P and Q gives the differential and common-mode conductances.
The pair acts in differential mode only, so 1 - G_d / G_c is
(gm_p - gds_p) / (g_sw + g_out). At tt on the schematic (signoff sim of the
new deck beside a diagnostic deck that printed the device parameters, on the
tree of commit d8bc682) G_c read 8.80 mS
against 8.86 mS predicted from the device parameters, and G_d 6.02 mS
against 6.04 mS.

With the gates truly at balance the ratio is 0.33 at tt and 0.42 at ss_cold
on the extracted core (make test at commit d8bc682 with M13A and M13B at 74
fingers), well under the 0.6 limit. The wide-pair fault now
reaches 0.57 at most (extracted), so it is no longer caught by latch_margin
and stands as a listed miss beside the no_oscillation entry.
