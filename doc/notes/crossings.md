Crossings
=========

The five corners of the specification do not bound every figure, so each
block's shortest testbench was run once at the crossings that the
specification's ranges allow:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|--------|---------|--------|-------------|--------------------------|
| sf_cold | sf | 1.62 V | -40 C | typical |
| sf_hot | sf | 1.62 V | 105 C | typical |
| fs_cold | fs | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 105 C | typical |
| ff_low_hot | ff | 1.62 V | 105 C | low |
| ss_rlow_hot | ss | 1.62 V | 105 C | low |
| ff_rhigh_cold | ff | 1.98 V | -40 C | high |

The testbenches were gain (transconductor, buffer and inputs), active
(headroom of M13 and the quad share), latch (core), cmfb (load), tank,
startup (bias) and wake (the whole macro).

## First run

The first run was made with `signoff sim signoff/crossings.toml ... --schematic`
after the IIP3 repairs, with XRLO at 16 um. The figures nearest their limits
were:

| Figure | Limit | sf_cold | sf_hot | fs_cold | fs_hot | ff_low_hot | ss_rlow_hot | ff_rhigh_cold |
|--------|-------|---------|--------|---------|--------|------------|-------------|---------------|
| gain (dB) | 12 min | 21.02 | 19.32 | 20.31 | 18.27 | 18.28 | 18.57 | 21.35 |
| M13A Vsd at ripple peak (mV) | 250 min | 345.7 | 309.9 | 532.9 | 458.5 | 389.2 | 251.9 | 846.0 |
| gm_p / g_sw at balance (see below) | 0.6 max | 0.542 | 0.471 | 0.452 | 0.400 | 0.416 | 0.443 | 0.449 |
| CMFB phase margin (deg) | 55 min | 77.1 | 75.4 | 74.4 | 74.3 | 72.5 | 73.7 | 76.4 |
| tank peak (GHz, LT 1.3 nH) | 4.41 to 5.39 | 4.825 | 4.67 | 5.225 | 5.085 | 5.00 | 4.605 | 5.32 |
| wake-up (ns) | 500 max | 317.2 | 181.6 | 277.8 | 170.9 | 149.4 | 165.3 | 302.6 |
| bias start-up (ns) | 500 max | 41.1 | 43.5 | 21.2 | 47.2 | 42.5 | 52.8 | 29.6 |

The gm_p / g_sw line came from the latch testbench before its gate-drive
fix, which held LN at 0 V at balance and so read high (latch testbench note).

The lowest gain, 18.27 dB at fs_hot, is now well above the 15.5 dB that the
first review found there, because the loads no longer leave saturation at
1.62 V and 105 C. M13A's headroom at sf_hot, which the first review found at
249.8 mV, was 309.9 mV after P had been lowered for IIP3. A new case came
within 2 mV of the limit: ss with low resistors at 1.62 V and 105 C, where the
reference current, and with it the injection current and MP1's VSG, is
highest while P sits at 0.505 V.

## Repair

P was lowered further by shortening XRLO, which sets VBLO and with it the
tail voltage, from 16 to 14.5 um and then to 13 um (4.7 kOhm). At
ss_rlow_hot M13A's headroom went from 251.9 to 280.6 and then 310.9 mV,
while gain stayed at 18.5 dB there, 21.0 dB at sf_cold and 18.2 dB at fs_hot.
The tank was then retuned to 1.33 nH (tank tuning note), which brought the
top of its range from 5.32 to 5.20 GHz.

## Rows

M13A's headroom, gm_p / g_sw and the tank peak came within 20% of a limit
at some crossing. Gain and the CMFB phase margin are kept at the crossings as
the design review asked, and wake-up because it is the tightest timing row of
the specification. Bias start-up is not kept (52.8 ns at most, against
500 ns). `signoff/crossings.toml` therefore holds all seven crossing corners
with the rows crossing_gain, crossing_wake_up, crossing_m13_headroom,
crossing_latch_margin, crossing_cmfb_phase_margin and crossing_tank_peak, all
on the extracted core. CI runs it whole. The recorded run of `make crossings` on the final
design is in `doc/notes/crossings-runs.md`.

## Final run

`make crossings` at commit 5422231, with the core extracted, the port-level
testbenches and M13A and M13B at 74 fingers, gave these worst figures
(recorded in `doc/notes/crossings-runs.md`):

| Row | Limit | Worst | Where |
|-----|-------|-------|-------|
| crossing_gain | 12 dB min | 17.57 dB | ff_low_hot |
| crossing_wake_up | 500 ns max | 350.3 ns | sf_cold |
| crossing_m13_headroom | 250 mV min | 301.5 mV | ss_rlow_hot |
| crossing_latch_margin | 0.6 max | 0.357 | fs_cold |
| crossing_cmfb_phase_margin | 55 deg min | 72.5 deg | ff_low_hot |
| crossing_tank_peak | 4.41 to 5.39 GHz | 4.56 and 5.15 GHz | ss_rlow_hot, ff_rhigh_cold |

Bias start-up was 52.8 ns at most. signoff's row lines say "on the schematic"
because the other blocks are schematics; the core in every run is the
extracted netlist.
