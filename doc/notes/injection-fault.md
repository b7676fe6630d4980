Wide injection pair fault and no_oscillation
============================================

The planted fault draws MP1 and MP2 twice as wide (96 um). no_oscillation
does not catch it: the worst ripple with the fault was 0.006 mV, at ss_hot,
against the 1 mV limit (signoff sim of osc and latch on a patched copy, all
five corners, schematic).

Cause
-----

This is not a design failure but a limit of the fault. Each injection device
has its own current source (M13A, M13B), so the pair has no DC loop and
cannot latch. At 15 uA/um the lvt pair is well above threshold, so twice the
width raises gm_p by only about 33%, and gm_p / g_sw at balance stays between
0.52 and 0.69 over the corners, well below the value of 1 at which the pair
could regenerate at RF. The design is not weakened to make the fault visible.

Handling
--------

The same patch is entered a second time against latch_margin, which it fails
at ss_cold. The entry against no_oscillation stays in the configuration and
is listed in signoff/pending.
