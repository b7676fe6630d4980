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
