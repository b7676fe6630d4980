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
