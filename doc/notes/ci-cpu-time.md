CPU time of the CI runs
=======================

The first CI run from a clean clone (commit adfd774, 2026-12-23, 8 cores)
ended SIGNOFF OPEN and took 3 min 18 s of wall time and 20 min of user CPU
time. Its log gives the ngspice analysis time of every run, which CI prints
after the sign-off. Model loading is not included in that figure.

The analysis time per testbench is listed in the following table.

| Testbench                              | Runs | Total (s) | Longest (s) |
|----------------------------------------|------|-----------|-------------|
| gain                                   | 5    | 121.3     | 26.8        |
| enable (gain deck, 5 mismatch samples) | 5    | 129.3     | 27.8        |
| wake                                   | 5    | 208.3     | 46.1        |
| osc                                    | 5    | 58.3      | 12.6        |
| latch                                  | 5    | 116.0     | 25.9        |
| active                                 | 5    | 32.4      | 6.6         |
| offset (30 mismatch samples)           | 30   | 213.6     | 8.7         |
| startup                                | 5    | 71.5      | 15.4        |
| cmfb                                   | 5    | 0.7       | 0.2         |
| pd                                     | 1    | 2.2       | 2.2         |
| fault injection_pair_wide (osc)        | 5    | 63.3      | 15.5        |
| fault injection_pair_wide_margin (latch) | 5  | 126.7     | 27.2        |
| Total                                  | 81   | 1143.5    |             |

The whole run is well inside the 30 minutes on 8 cores. The extraction of
the core, the model and the agree testbench are not in this run yet.

## With the core drawn

CI on a clean clone at commit 00536a3 (2026-12-24, 8 cores, empty HOME)
ended SIGNOFF PASS for `clover_core.toml` and `crossings.toml` and SIGNOFF
OPEN for `clover_mix.toml`, in 13 min 21 s of wall time and 80 min of user
CPU time. It builds the core layout, runs DRC, LVS and extraction, and then
simulates every transistor row with the extracted core. The ngspice analysis
time per testbench is listed in the following table.

| Configuration and testbench             | Runs | Total (s) |
|-----------------------------------------|------|-----------|
| clover_core gain                        | 5    | 292.5     |
| clover_mix gain                         | 5    | 335.9     |
| clover_mix enable                       | 5    | 276.8     |
| clover_mix wake                         | 5    | 567.1     |
| clover_mix offset (30 samples)          | 30   | 485.5     |
| clover_mix latch                        | 5    | 261.7     |
| clover_mix startup                      | 5    | 171.6     |
| clover_mix osc                          | 5    | 157.9     |
| clover_mix active                       | 5    | 87.1      |
| clover_mix cmfb, tank, tailcap, pd      | 16   | 9.3       |
| clover_mix faults (wide pair twice, tank capacitor) | 15 | 403.5 |
| crossings wake                          | 7    | 696.8     |
| crossings latch                         | 7    | 412.1     |
| crossings gain                          | 7    | 387.2     |
| crossings active, cmfb, tank            | 21   | 124.1     |
| Total                                   | 143  | 4669.0    |

The run is about 45% of the 30 minutes. The model and the agree testbench
are not in it yet.

## With the model

CI on a clean clone at commit da51544 (2026-12-24, 8 cores, empty HOME)
ended SIGNOFF PASS for `clover_core.toml` and `crossings.toml` and SIGNOFF
OPEN for `clover_mix.toml` in 22 min 53 s of wall time. `make curves` ran on
three cores of the same machine during its first 4 minutes. The same decks
took longer than at 00536a3 (clover_mix gain 422.6 s against 335.9 s), and
the cause was not looked into. The log sums 7884.1 s of ngspice
analysis time over 173 ngspice logs. The model's own logs (blocks and noise
decks) and the agree testbench's (blocks and gain decks) are counted with
them, and its small resistor and switch decks print no time. The new
testbenches are listed in the following table.

| Configuration and testbench                 | Runs | Logs | Total (s) |
|---------------------------------------------|------|------|-----------|
| clover_mix model                            | 5    | 10   | 496.9     |
| clover_mix agree                            | 5    | 10   | 893.3     |
| clover_mix fault load_resistor_high (model) | 5    | 10   | 545.7     |

The run stays inside the 30 minutes while it shares the machine.

CI on a clean clone of commit 7724f2c, after the IF-side noise referral of
the model was mended, ended with the same verdicts in 26 min 13 s, with
9386.2 s of ngspice analysis over 173 logs. `make model` ran on five cores of
the same machine for the first 8 minutes of it.

## Steps and windows

CI on a clean clone of commit 2ff3b8e spent 11416 s of ngspice analysis in
207 logs and took 37 min 54 s on 8 cores, and 5333 s on a slower machine
against CI's limit of 7200 s. The largest shares were wake (2061 s), the
model's blocks deck (2530 s, run by model, agree and the load_resistor_high
fault), the gain deck (2389 s, run by five testbenches), latch (1538 s),
stress (1034 s) and offset (706 s). Every testbench below was shortened
without removing a row, corner, crossing, mismatch sample, fault or printed
figure.

Each change was compared with `signoff sim` at tt and at the testbench's
worst corner, on the circuit of commit 2ff3b8e with the core extracted. The
tolerances were 0.05 dB for gain and IIP3, 2% or 2 ns for times (whichever is
larger), 2 mV for voltages, 1% for currents and ratios and 0.5 degree for
phase margin. The time points are the rows that ngspice wrote, which do not
depend on the load of the machine. The CPU times are ngspice's analysis time
from runs that shared the 8 cores with other work, so they vary by about 30%
between batches.

The changes are listed in the following table.

| Testbench | Before | After | Reason |
|-----------|--------|-------|--------|
| gain (gain, enable's old deck, core gain, crossings, agree) | EN rise at 10 ns, 600 ns at 10 ps, FFT over 400 to 600 ns | EN high from the operating point, 200 ns at 10 ps, FFT over 100 to 200 ns | the conversion gain rows do not measure the start |
| enable | the gain deck | its own deck, EN rise at 10 ns, 400 ns at 10 ps, FFT over 300 to 400 ns, P - Q over 380 to 400 ns | the enable rows measure after an EN rise |
| wake | 1020 ns at 10.2 ps (40 points per LO period), final values over the last 100 ns | 720 ns at 25.5 ps (16 points per LO period), final values over the last 100 ns | |
| latch | two 810 ns transients at a 20 ps maximum step | 100 ps maximum step | the quad gates are held, so nothing moves at the LO rate |
| osc | 810 ns at a 20 ps maximum step | 50 ps maximum step | the LO is static; 50 ps still holds four points in a period of the tank's 4.9 GHz |
| startup | 2100 ns at a 100 ps maximum step | 1400 ns at a 500 ps maximum step, final values over 1300 to 1400 ns | no LO; the supply ramp ends at 1 us |
| active | 170 ns from the operating point, averages over 150 to 170 ns | 100 ns, averages over 80 to 100 ns | |
| offset | 170 ns, average over 150 to 170 ns | 100 ns, average over 80 to 100 ns | |
| model | static two-tone at 2 ps steps | 4 ps steps | |
| agree | the model's whole blocks deck and the 600 ns gain deck | the blocks deck without the static two-tone, which the gain does not use, and the new gain deck | |

The figures before and after are listed in the following table. The enable
and offset rows are the five mismatch samples at tt.

| Testbench | Corner | Figure | Before | After | Time points | CPU (s) |
|-----------|--------|--------|-------:|------:|-------------|---------|
| gain | tt | cg_db | 19.5546 | 19.5547 | 60014 to 20008 | 90.2 to 35.6 |
| gain | ss_hot | cg_db | 18.5182 | 18.5180 | 60014 to 20008 | 88.7 to 36.9 |
| gain | ff_cold | cg_db | 20.9824 | 20.9824 | 60014 to 20008 | 83.1 to 29.6 |
| gain | ff_hot | cg_db | 18.7910 | 18.7910 | 60014 to 20008 | 85.3 to 29.3 |
| gain | ss_cold | cg_db | 20.0455 | 20.2009 | 60014 to 20008 | 85.1 to 35.8 |
| enable | tt, 5 samples | cg_db | 19.4818 to 20.1178 | 19.4871 to 20.1218 | 60014 to 40014 | 83.7 to 60.8 |
| enable | tt, 5 samples | dpq_mv | 1.09598 to 2.95201 | 1.09637 to 2.95149 | | |
| wake | tt | t_wake_ns | 271.94 | 271.99 | 99974 to 28273 | 163.5 to 78.8 |
| wake | tt | idd_final_ma | 3.4912 | 3.4922 | | |
| wake | ss_cold | t_wake_ns | 446.48 | 446.38 | 99974 to 28269 | 172.6 to 78.5 |
| wake | ss_cold | idd_final_ma | 2.3327 | 2.3333 | | |
| latch | tt | gm_ratio, dpq_mv | 0.33134, 0.00187 | 0.33134, 0.00188 | 81070 to 16358 | 100.3 to 20.5 |
| latch | ss_cold | gm_ratio, dpq_mv | 0.41664, 0.00631 | 0.41664, 0.00633 | 81070 to 16342 | 97.1 to 22.9 |
| osc | tt | ripple_mv | 0.000456 | 0.000457 | 40532 to 16246 | 50.8 to 18.3 |
| osc | ss_hot | ripple_mv | 0.002718 | 0.002718 | 40532 to 16235 | 49.9 to 18.9 |
| startup | tt | settle_ns | 24.00 | 24.10 | 21053 to 2935 | 66.6 to 28.6 |
| startup | ss_cold | settle_ns | 55.35 | 54.92 | 21044 to 2917 | 76.6 to 22.4 |
| active | tt | idd_ma, m13_vsd_mv | 3.4912, 620.32 | 3.4914, 620.34 | 17008 to 10008 | 26.0 to 18.7 |
| active | tt | quad_share_err_pct | -1.088 | -1.075 | | |
| active | ss_hot | idd_ma, m13_vsd_mv | 3.3171, 415.82 | 3.3174, 415.85 | 17008 to 10008 | 24.4 to 14.2 |
| active | ss_hot | quad_share_err_pct | -4.083 | -4.060 | | |
| offset | tt, 5 samples | vos_mv | -29.2067 to 14.0996 | -29.2063 to 14.0995 | 17009 to 10009 | 28.1 to 15.1 |
| offset | tt, 5 samples | iquad_p_pct, iquad_q_pct | unchanged to 6 digits | | | |
| model | tt | iip3_dbm | -3.9033 | -3.9074 | 70222 to 35222 | 180.1 to 107.3 |
| model | ss_cold | iip3_dbm | -6.5938 | -6.5978 | 70222 to 35222 | 169.3 to 111.9 |
| model | tt, ss_cold | cg_db, nf_dsb_db | unchanged | | | |
| agree | tt | cg_error_db | 0.43486 | 0.43474 | 130218 to 20180 | 339.9 to 69.9 |
| agree | ff_hot | cg_error_db | 0.50055 | 0.50053 | 130218 to 20180 | 422.2 to 59.4 |

The gain at ss_cold moved by 0.155 dB, because the old window began at
400 ns and the mixer wakes in 446 ns at ss_cold, so the old figure was read
while the IF common mode still moved. A copy of the old deck with the EN
rise and a 1000 ns run, read over 800 to 1000 ns, gives 20.2007 dB at
ss_cold, against 20.2009 dB for the new deck. The gain's worst corner,
ss_hot, moved by 0.0002 dB.

Other steps were tried and not kept. Stopping the gain run at 150 ns (FFT
over 50 to 150 ns) read within 0.001 dB at all five corners, but 200 ns
keeps more settling before the window at the crossings, which were not run
with it. A gain step of 20 ps read 0.042 dB high at ss_hot, too close to the
tolerance. The enable deck at 350 ns read 0.043 dB high. Wake at 40.8 ps
needed as many time points as at 25.5 ps, because ngspice cut the step at
the EN edge, and read the final supply current 0.17% high. The model's
two-tone at 6 ps and 8 ps read 0.009 and 0.016 dB low at tt for no measured gain in
CPU time, since the DC sweeps of the blocks deck (81 points each, about 20 s
each) take the rest. Halving the sweep points moved IIP3 by 0.004 dB and was
not kept either, because its CPU time was not shown to fall.

## Stress testbench time step

The stress testbench now runs one EN sequence of 1000 ns with seven
windows, in place of 600 ns with four. Its time step was chosen as the
coarsest of 10, 20 and 40 ps whose figures stay within 2 mV of the 10 ps
run at tt and ff_cold (`signoff sim` on the extracted core, three runs at
a time on a shared machine). The figures of the kept design of the
power-down stress note are listed in the following table.

| Window | tt 10 ps (mV) | tt 40 ps (mV) | ff_cold 10 ps (mV) | ff_cold 40 ps (mV) |
|--------|--------------:|--------------:|-------------------:|-------------------:|
| pd | 1800.5 | 1800.5 | 1980.5 | 1980.6 |
| rise | 1807.4 | 1807.3 | 1987.7 | 1987.6 |
| holdfall | 1811.9 | 1811.8 | 1984.2 | 1984.2 |
| rerise | 1806.7 | 1806.6 | 1987.2 | 1987.1 |
| active | 1800.1 | 1800.1 | 1980.1 | 1980.1 |
| fall | 1811.8 | 1811.8 | 1984.1 | 1984.2 |
| pulse | 1811.6 | 1811.6 | 1986.9 | 1986.6 |

Every 40 ps figure is within 0.3 mV of the 10 ps one, and on the design of
step 17 of that note the 20 and 40 ps runs were within 0.5 mV as well, so
the testbench runs at 40 ps. The ngspice analysis time ("Total analysis
time" in each run.log) is listed in the following table.

| Deck and design | Step | tt (s) | ff_cold (s) |
|-----------------|------|-------:|------------:|
| 600 ns, four windows, step 9 | 10 ps | 86.5 | 84.2 |
| 1000 ns, seven windows, step 17 | 10 ps | 156.2 | 158.2 |
| 1000 ns, seven windows, step 17 | 20 ps | 78.0 | 81.4 |
| 1000 ns, seven windows, step 17 | 40 ps | 66.0 | 64.1 |
| 1000 ns, seven windows, kept | 10 ps | 169.3 | 168.8 |
| 1000 ns, seven windows, kept | 40 ps | 56.7 | 55.7 |

At 40 ps the longer sequence costs about a third less than the old deck
did at 10 ps. The step is bounded by the truncation-error control at the
LO and EN edges more than by the maximum step, so a coarser maximum saves
little, and the times vary by about 20% with the load of the machine.

The faults were aimed again. load_resistor_high stays on the model's iip3
row, because the specification asks for one circuit fault that moves a
figure of the model, and no transistor row with a limit catches a high RL
(the gain rows have no maximum). It runs the model at 4 ps, as the model
itself does. The two injection_pair_wide entries run osc and latch, whose
steps are now five and two and a half times coarser, and stay listed misses.
The tank faults run the AC decks tank and tankcm, which cost seconds.

## CI after the changes

CI on a clean clone of commit 5c39c0d (8 cores, empty HOME) ended SIGNOFF
PASS for `clover_core.toml` and `crossings.toml` and SIGNOFF OPEN for
`clover_mix.toml`. `make test` took 21 min 53 s of wall time, against
37 min 54 s at 2ff3b8e, and the log sums 5188.5 s of ngspice analysis over
207 logs, against 11416 s. The circuit had changed since 2ff3b8e (wake-up
margin and power-down stress notes), and the stress testbench runs a
longer EN sequence. Every row, corner, crossing, mismatch sample and fault
of 2ff3b8e was run. The time of each configuration is listed in the
following table.

| Configuration | Logs | Total (s) |
|---------------|------|-----------|
| clover_core | 5 | 150.2 |
| clover_mix | 146 | 3697.2 |
| crossings | 56 | 1341.1 |
| Total | 207 | 5188.5 |

The testbenches that the design review named as the largest are listed in
the following table, with their share at 2ff3b8e and at 5c39c0d. Each
figure at 5c39c0d adds every configuration and fault that runs the deck.

| Testbench | 2ff3b8e (s) | 5c39c0d (s) | Runs at 5c39c0d |
|-----------|------------:|------------:|-----------------|
| wake | 2061 | 610.8 | 5 corners and 7 crossings |
| model's blocks deck (model, agree, load_resistor_high) | 2530 | 1451.0 | 15, with the gain decks of agree |
| gain deck (core, gain, crossings; enable now apart) | 2389 | 554.3 | 17, and 5 in agree |
| enable | in the gain deck | 388.5 | 5 samples |
| latch (with the injection_pair_wide_margin fault) | 1538 | 372.0 | 17 |
| stress | 1034 | 784.6 | 12 |
| offset | 706 | 547.5 | 30 samples |
| osc (with the injection_pair_wide fault) | not given | 176.4 | 10 |
| startup | not given | 51.7 | 5 |
| active | not given | 202.6 | 12 |

The enable deck costs more than its comparison run suggested (78 s a run in
CI against 55 to 61 s). Eight runs shared the cores in CI, against four to
seven in the comparisons, and the cause was not measured further. The run
used 48% of the 3 h budget of ngspice
analysis time (10800 s), which keeps a 2-core machine at about 43 minutes of
analysis at the speed of this one. No run on a 2-core machine was made.

## With the transistor two-tone

CI on a clean clone of commit 66715a1 (8 cores, empty HOME) ended SIGNOFF
PASS for `clover_core.toml` and `crossings.toml` and SIGNOFF OPEN for
`clover_mix.toml`. `make test` took 14 min 21 s of wall time, and the log
sums 3836.8 s of ngspice analysis over 229 logs (clover_core 132.3,
clover_mix 2584.7, crossings 1119.8), 36% of the 3 h budget. The 22 logs
more than at 2df3b87 are the model's tail runs and the transistor two-tone.

The model's static two-tone (four LO phases at 4 ps) is gone, and three
decks are new: the tail run (the core with the LO running, 300 ns at 10 ps),
the transistor two-tone in `agree` in place of its gain transient (the same
300 ns deck serves both, within 0.05 dB of the `gain` testbench at every
corner, IIP3 at the tail note), and the same two-tone at the seven
crossings. Their cost in this run is listed in the following table.

| Testbench | Logs | Total (s) |
|-----------|------|-----------|
| model: blocks, tail, noise | 15 | 355.1 |
| agree: blocks, tail, two-tone | 15 | 501.3 |
| fault load_resistor_high (model) | 15 | 262.5 |
| crossings iip3 | 7 | 239.6 |

At 2df3b87 the model's blocks deck alone took 1451 s over the same 15 runs
of model, agree and the fault, with the gain decks of agree. The 200 ns
window is the shortest that holds whole periods of tones 5 MHz apart, and
10 ps is the step of the gain transient whose settling it shares; the
1 MHz-spaced two-tone over 1 us reads 0.25 to 0.33 dB higher (two-tone runs
notes), so the short one errs on the safe side. A 20 ps step was compared
with `signoff sim ... iip3` on a copy of commit b16e8c9: -4.83, -7.96 and
-7.76 dBm at tt, ff_cold and ss_rlow_hot against -4.97, -7.71 and -7.80 dBm
at 10 ps, up to 0.26 dB apart, for 16 s of analysis against about 30 s, and
its RF tone read 0.6% low. The 10 ps step was kept.

## With the load, buffer and bias drawn

Magic extracts every finger of a drawn device as a device of its own, and
the four drawn blocks hold about 740 fingers against 75 devices in their
schematics. The merged netlists of `make extract` (merged fingers note)
keep the figures of the finger-by-finger netlists to the last printed digit
and cost a tenth of their ngspice time: 210.6 s against 2169.3 s for gain,
active, tank, cmfb, latch, wake and iip3 at tt, ss_hot and ff_cold
(`make layout-compare` at commit 70ce576). The core was merged too, which it
had not been.

CI on a clean clone of commit dea8c12 (8 cores, empty HOME) ended SIGNOFF
PASS for the core, load, buffer and bias configurations and SIGNOFF OPEN
for `clover_mix.toml` and `crossings.toml`. `make test` took 10 min 31 s of
wall time, and the log sums 2419.2 s of ngspice analysis over 244 logs
(clover_core 58.9, clover_load 1.6, clover_buffer 69.3, clover_bias 131.1,
clover_mix 1490.1, crossings 668.3), 22% of the 3 h budget. That is about
20 minutes of analysis on a 2-core machine at this machine's speed, an
estimate; no 2-core machine was used. By testbench in clover_mix: agree
252.5 s, faults 243.5 s, offset 212.1 s, model 157.6 s, enable 137.1 s, wake
123.9 s, stress 117.9 s and gain 91.4 s. No row, corner, crossing, sample or
fault was removed, and no step or window changed.

## With the power states

CI on a clean clone of commit 2f7e597 (8 cores, empty HOME, no other work on
the machine) summed 3500.6 s of ngspice analysis over 267 logs in 13 min
45 s of `make test`: clover_mix 1984.7 s, crossings 1244.4 s and the four
block configurations 271.6 s. The stress testbench now runs 1400 ns from
the second HOLD release (stress timing note, 562 s over 12 runs), and the
enable testbench runs at every corner and crossing (enable window note,
513 s over 17 runs). The testbenches that did not change ran about 20%
slower than at commit dea8c12 (agree 303.5 s against 252.5 s, offset
256.9 s against 212.1 s), which is within the spread between batches given
above and the extra devices of the load and bias.

Four changes were compared with `signoff sim` on the circuit of that commit,
with the tolerances given above. The figures are listed in the following
table.

| Testbench | Change | tt | Worst corner | CPU per run |
|-----------|--------|----|--------------|-------------|
| gain | 10 ps to 14.577 ps (28 points per LO period) | 19.545 to 19.541 dB | ss_hot 18.556 to 18.577 dB, ss_cold 20.196 to 20.230 dB | 18 to 23 s to 12 to 14 s |
| offset | 10 ps to 20.408 ps over its 100 ns | offset_sigma 11.093 to 11.171 mV, quad rows unchanged (operating point) | runs at tt only | 8.6 s to 5.0 s |
| wake | 720 ns to 620 ns, final value over the last 100 ns | 187.73 ns both | ss_cold 348.648 ns both, ff_cold 162.755 ns both | 26 to 36 s to 22 to 25 s |
| enable, corners | the nominal tt run left out, tt runs under mismatch in enable_gain and enable_balance | | | one run of 30 s |

Two more were tried and not kept, because a figure moved by more than its
tolerance:

- iip3 at 14.577 ps read -5.096 dBm at tt against -5.187 dBm at 10 ps,
  0.09 dB, though within 0.025 dB at the three worst crossings.
- The stress testbench with the last EN fall 300 ns after the second
  release, in a run of 1250 ns, gave the same row figures at tt, ss_cold
  and ff_cold, but at ss_cold the pulse window read 1697.3 mV against
  1628.7 mV, because the start-up node start_m is still settling then.
