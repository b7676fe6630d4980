Enable testbench window
=======================

The `enable` testbench raises EN at 10 ns with the LO and a 5 mV RF tone
running, and reads the conversion gain and the mean P - Q of the tail
nodes after the rise. The specification requires the mixer to be
converting within half a microsecond of enable, so the gain is read over
400 to 500 ns after the EN edge (410 to 510 ns) and P - Q over the last
20 ns of that window. The reference current is checked over the gain
window, and a reference below half its design value gives no figure.

## 1. Rows

The rows that read the testbench are listed in the following table.

| Row | Configuration | Limit | Runs |
|-----|---------------|-------|------|
| enable_gain | clover_mix | at least 12 dB | tt, 5 mismatch samples |
| enable_balance | clover_mix | at most 50 mV | tt, 5 mismatch samples |
| enable_gain_corners | clover_mix | at least 12 dB | the five corners, nominal |
| enable_balance_corners | clover_mix | at most 50 mV | the five corners, nominal |
| crossing_enable_gain | crossings | at least 12 dB | the seven crossings, nominal |
| crossing_enable_balance | crossings | at most 50 mV | the seven crossings, nominal |

signoff runs a row's samples at the corners that the row names, or at the
typical corner if it names none, and runs a row without samples nominal at
every corner. `signoff sim signoff/clover_mix.toml enable` ran
tt_sample_1 to tt_sample_5 and one nominal run at each of the five
corners, ten runs in all. The testbench prints dpq_mv in millivolts, and
nominal runs read it in microvolts, so each configuration lists it in
as_printed.

## 2. Time step

The old testbench ran 400 ns at 10 ps. A coarser step was kept only if
the gain agreed with the 10 ps run of the new window within 0.05 dB and
P - Q within 2 mV, the tolerances of the note CPU time of the CI runs
(section Steps and windows). Steps of whole fractions of the LO period (408.16 ps) were
compared with `signoff sim` on the circuit of commit 7e274eb, nominal, at
tt and ss_cold, with three runs at a time on a shared machine.

The gain for each step is listed in the following table.

| Step | Points per LO period | tt (dB) | ss_cold (dB) | Time points | CPU tt, ss_cold (s) |
|------|---------------------:|--------:|-------------:|------------:|--------------------:|
| 10 ps | 40.8 | 19.5124 | 20.1692 | 51014 | 32.8, 31.4 |
| 13.605 ps | 30 | 19.5043 | 20.1953 | 37499 | 22.7, 23.0 |
| 14.577 ps | 28 | 19.5025 | 20.2034 | 35000 | 24.3, 22.7 |
| 20.408 ps | 20 | 19.5017 | 20.2624 | 25007 | 18.2, 15.5 |
| 25.510 ps | 16 | 19.5268 | 20.3239 | 20077 | 14.4, 12.4 |

At tt every step lies within 0.015 dB of 10 ps. At ss_cold the difference
grows about as the square of the step. That corner wakes in 413 ns (the
wake_up row), so its window opens 13 ns before the settling ends, which
tt's does not. 20.408 ps reads 0.093 dB high there and 25.510 ps
0.155 dB, so neither is kept. P - Q stayed below 0.02 mV at every step.

The testbench runs at 14.577 ps, 28 points per LO period, which reads
0.034 dB above 10 ps at ss_cold. The five mismatch samples at tt agree
with 10 ps as listed in the following table.

| Sample | Gain 10 ps (dB) | Gain 14.577 ps (dB) | dpq 10 ps (mV) | dpq 14.577 ps (mV) |
|--------|----------------:|--------------------:|---------------:|-------------------:|
| 1 | 19.5859 | 19.5727 | 5.4183 | 5.4259 |
| 2 | 19.6644 | 19.6546 | 0.5857 | 0.5854 |
| 3 | 19.4428 | 19.4362 | 3.2174 | 3.2220 |
| 4 | 19.6018 | 19.5916 | 0.0160 | 0.0145 |
| 5 | 20.1895 | 20.1749 | 0.5793 | 0.5878 |

The largest differences are 0.015 dB and 0.009 mV, inside 1 mV as well.

## 3. Results

The figures before (400 ns at 10 ps, gain over 290 to 390 ns after EN,
P - Q over 370 to 390 ns) and after (510 ns at 14.577 ps) are listed in
the following table.

| Corner | Gain before (dB) | Gain after (dB) | dpq before (mV) | dpq after (mV) | CPU before (s) | CPU after (s) |
|-----|-----------------:|----------------:|----------------:|---------------:|---------------:|--------------:|
| tt | 19.511 | 19.503 | 0.0561 | 0.0053 | 25.5 | 22.9 |
| ss_cold | 2.781 | 20.203 | 0.0633 | 0.0142 | 24.2 | 23.3 |
| ss_hot | 18.493 | 18.550 | 0.0136 | 0.0089 | 24.7 | 25.6 |
| ff_cold | 20.997 | 20.990 | 0.0873 | 0.0107 | 25.5 | 30.3 |
| ff_hot | 18.834 | 18.828 | 0.0773 | 0.0054 | 25.7 | 24.3 |
| tt, sample 1 | 19.584 | 19.573 | 5.4768 | 5.4259 | 30.4 | 24.4 |
| tt, sample 2 | 19.663 | 19.655 | 0.5279 | 0.5854 | 28.9 | 22.5 |
| tt, sample 3 | 19.441 | 19.436 | 3.1605 | 3.2220 | 32.1 | 24.0 |
| tt, sample 4 | 19.601 | 19.592 | 0.0820 | 0.0145 | 26.2 | 21.9 |
| tt, sample 5 | 20.188 | 20.175 | 0.5106 | 0.5878 | 26.0 | 22.3 |
| sf, 1.62 V, -40 C | 13.912 | 20.205 | 0.0328 | 0.0058 | 25.8 | 24.0 |
| sf, 1.62 V, 105 C | 18.567 | 18.575 | 0.0515 | 0.0064 | 24.8 | 22.5 |
| fs, 1.62 V, -40 C | 19.534 | 19.490 | 0.0539 | 0.0036 | 26.9 | 24.5 |
| fs, 1.62 V, 105 C | 17.769 | 17.763 | 0.0498 | 0.0040 | 26.3 | 25.0 |
| ff, 1.62 V, 105 C, low R and C | 17.779 | 17.765 | 0.0731 | 0.0032 | 25.2 | 24.5 |
| ss, 1.62 V, 105 C, low R and C | 18.323 | 18.313 | 0.0469 | 0.0100 | 26.3 | 25.7 |
| ff, 1.98 V, -40 C, high R and C | 20.463 | 20.457 | 0.0633 | 0.0021 | 24.3 | 22.0 |

Before the change the crossings had no enable runs; the figures before
are from a copy of `crossings.toml` with the old bench. The old window
read 2.78 dB at ss_cold and 13.91 dB at the sf crossing at -40 C, because
it ended before those corners had woken. The worst gain is now 17.76 dB at
fs, 1.62 V, 105 C, and the worst P - Q 5.43 mV on sample 1 at tt.

## 4. Cost

The runs grow from five to seventeen: five samples and five corners in
clover_mix and seven crossings. At 14.577 ps each run costs about 23 s
against about 26 s for the old deck, so the testbench adds about 260 s of
ngspice analysis to CI.
