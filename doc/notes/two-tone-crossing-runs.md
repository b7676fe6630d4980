Two-tone runs, the worst crossing
=================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/crossings.toml two_tone iip3 --corner ss_rlow_hot --at tone_mv=10,20 -j 4 --out build/two-tone-crossing` at commit 75bcbd5, on 2026-12-25; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
iip3 ss_rlow_hot tone_mv=10.0: vref=0.091789, sim_time_ns=300, tone_in_mv=9.5252, tone_out_mv=78.798, im3_out_mv=0.21543, im3_dbc=51.264, iip3_dbm=-7.8007, vload_dbc=51.629
iip3 ss_rlow_hot tone_mv=20.0: vref=0.091789, sim_time_ns=300, tone_in_mv=19.048, tone_out_mv=154.01, im3_out_mv=1.7217, im3_dbc=39.032, iip3_dbm=-7.8972, vload_dbc=39.412
two_tone ss_rlow_hot tone_mv=10.0: vref=0.091789, sim_time_ns=1400, tone_in_mv=9.5253, tone_out_mv=78.904, im3_out_mv=0.19997, im3_dbc=51.923, iip3_dbm=-7.4714, vload_dbc=52.289
two_tone ss_rlow_hot tone_mv=20.0: vref=0.091789, sim_time_ns=1400, tone_in_mv=19.048, tone_out_mv=154.2, im3_out_mv=1.6628, im3_dbc=39.345, iip3_dbm=-7.7407, vload_dbc=39.723
row crossing_iip3, met on the schematic: -7.89723 dBm (at least -10) at ss_rlow_hot tone_mv=20.0; 2 values from -7.8972 to -7.8007
```
