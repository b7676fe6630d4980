Two-tone IIP3
=============

The transistor IIP3 is measured by `make two-tone`: tones at 2.460 and
2.461 GHz from the 100 Ohm source, LO as specified, IF tones at 10 and 11 MHz
and third-order products at 9 and 12 MHz, read by `tools/two_tone.py` over
1 us of whole periods after 400 ns of settling. IIP3 is the differential
voltage at the RF pins, taken as power into 100 Ohm, extrapolated from the
larger of the two products. Each level is run twice, at 10 and 20 mV
differential peak per tone at the source, so that the 3:1 growth of the
products can be seen. The target was at least -8 dBm at tt and ss_hot,
with conversion gain at least 15 dB at every corner and crossing.

The recorded runs of the make target, with the core extracted, are in
`doc/notes/two-tone-runs.md`. The attempts below were run with
`signoff sim` on scratch copies of the cells, on the schematic, at 10 mV per
tone. A diagnostic copy of the testbench also read the IF content of the
load node OP - ON and of the quad's differential drain current, so that each
stage could be given its own tone-to-product ratio (dBc).

## Testbench failure

The first deck put both tones on one source line,
`sin(...) sin(...)`. ngspice drove only the first tone, so the
products read 100 dB down and grew 1:1 with the input. The tones are now two
sources in series on each side, and `two_tone.py` fails when either input
tone is missing.

## Starting point

| Run | tt IIP3 | ss_hot IIP3 | ss_hot load node | ss_hot output |
|-----|---------|-------------|------------------|---------------|
| design at commit a44ad2d, 10 mV | -7.53 dBm | -10.06 dBm | 47.4 dBc | 46.7 dBc |
| same, 20 mV | -7.81 dBm | -9.70 dBm | 36.3 dBc | 35.4 dBc |

The products are made at the load node. At ss_hot ML1 and ML2 (W 120, L 2,
gm/ID 3.5) had 0.56 V of source-drain voltage against a Vdsat of 0.50 V,
and their output conductance was 118 uS against 31 uS at tt, so the IF swing
pushed them into triode. The quad's differential drain current was 62 dBc
clean, and the transconductor's far cleaner. Replacing the poly RL halves by
ideal resistors in a scratch copy changed the load node by less than the
change of gain, so RL is not the source.

## Attempts

1. **Load Vdsat.** ML1 and ML2 at W 240, L 1 (four times the W/L at the same
   area) took ss_hot to -7.47 dBm and tt to -5.95 dBm. The load node rose
   to 53.3 dBc, and the buffer then added its own products (51.8 dBc at the
   output). Other sizes gave -8.02 dBm (W 180, L 1), -6.84 dBm (W 360, L 1),
   -7.53 dBm (W 360, L 1.5) and -7.61 dBm (W 480, L 2) at ss_hot. A longer L
   raised gain and ro but not the intercept. Moving the output common mode by
   an ideal shift in the CMFB reference (diagnostic only) made it worse both
   ways: 0.1 V lower gave -9.03 dBm, because the quad's drain current fell to
   55 dBc, and 0.1 V higher gave -8.49 dBm, because the load node fell to
   50 dBc.
2. **Quad headroom.** With the quad sensitive to its drain-source voltage and
   the load to its own, P was lowered instead of OP: a shorter XRLO lowers
   VBLO and with it P, so the quad gains room under OP without taking it
   from the load. With ML at W 360, L 1, XRLO at 16 um and the output common
   mode still shifted 50 mV lower (the diagnostic source), this gave
   -6.87 dBm at ss_hot, where the load node was now 56.7 dBc and the output
   53.0 dBc, so the buffer limited.
3. **Buffer.** The sinks went to W 32 (Vdsat 0.19 V at ss_hot, 0.26 V below
   IFP) at the same 1:8 ratio, and the followers to W 40 for a lower VGS,
   which lifts IFP. This gave -5.53 dBm at ss_hot with the diagnostic shift
   and -5.84 dBm without it, with ML at W 360, so the shift was dropped. ML at
   W 240, L 1 was kept instead (gm/ID 7.4 rather than 8.6, for less load
   noise): -6.61 dBm at ss_hot, -5.62 dBm at tt, -6.72 dBm at ss_cold and
   -5.76 dBm at ff_hot.

The crossings then asked for P lower still (XRLO from 16 to 13 um, see the
crossings note). At that final schematic the IIP3 was -5.66 dBm at tt,
-6.61 dBm at ss_hot and -6.73 dBm at ss_cold, with gain of 19.2 dB or more
at the corners and 18.2 dB or more at the crossings. The -8 dBm target is
met with about 1.4 dB to spare, and gain went up by 1.4 dB at ss_hot,
because the loads' output resistance no longer falls there. Active current
is unchanged, because the buffer kept its 1:8 mirror.

## With the core extracted

`make two-tone` at commit 5422231 (core extracted, M13A and M13B at 74
fingers) gave -4.91 dBm at tt and -5.87 dBm at ss_hot at 10 mV per tone, and
-4.94 dBm and -6.15 dBm at 20 mV per tone. The products grew 12.1 dB and
12.6 dB for the 6 dB step, so the tones are in the 3:1 region. The worst,
-6.15 dBm at ss_hot, is 1.85 dB above the -8 dBm target.

## At every corner and crossing

`make two-tone` covered tt and ss_hot only. A transistor two-tone short
enough for CI (`benches/iip3.sp`, tones 5 MHz apart, 200 ns) now runs in the
`agree` testbench at the five corners and on its own at the seven crossings
(the IIP3 at the tail note). On the circuit of commit 2df3b87 it found the
worst IIP3 at ss_rlow_hot (ss, 1.62 V, 105 C, low resistors), -8.56 dBm,
where the low resistors raise the bias and ML1 and ML2 carry 0.61 mA with
0.20 V from the triode edge. ML1 and ML2 went to W 320 (attempt 4 of the
load's sizing, after the three above): -7.80 dBm there and -7.71 dBm at
ff_cold, the worst of the five corners, with gain within 0.04 dB of before.
W 360 gave -7.52 dBm but 1.97 uA of power-down leakage against 2 uA.
`make two-tone` now runs both testbenches at tt, ff_cold and ss_rlow_hot
(two-tone runs notes).
