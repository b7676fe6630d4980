Wide injection pair fault and no_oscillation
============================================

The planted fault draws MP1 and MP2 twice as wide (96 um). no_oscillation
does not catch it: the worst ripple with the fault was 0.0026 mV, at ss_hot,
against the 1 mV limit (fault run of the sign-off at commit a93374f, all five
corners, schematic).

Cause
-----

This is not a design failure but a limit of the fault. Each injection device
has its own current source (M13A, M13B), so the pair has no DC loop and
cannot latch. At 15 uA/um the lvt pair is well above threshold, so twice the
width raises gm_p by only about 33%, and gm_p / g_sw at balance stays between
0.54 and 0.71 over the corners, well below the value of 1 at which the pair
could regenerate at RF. The design is not weakened to make the fault visible.

Handling
--------

The same patch was entered a second time against latch_margin, which it
failed at ss_cold (0.71 against 0.6). That catch came from the latch
testbench before its gate-drive fix (latch testbench note), which held LN at
0 V at balance.

With the core drawn the patch changes the layout script as well as the
schematic (8 um fingers for MP1 and MP2, W 96 um), so that LVS still
matches and the rows run on the extracted wide pair. With the fixed testbench
the ratio with the fault is 0.57 at most, at ss_cold on the extracted core,
under 0.6, so neither entry catches it. Both stay in the configuration and in
signoff/pending as listed misses. The tank capacitor slip (tank_cap_short) is
the circuit fault that is caught, by tank_peak at every corner.
