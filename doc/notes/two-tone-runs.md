Two-tone runs
=============

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml two_tone --corner tt,ss_hot --at tone_mv=10,20 -j 4 --out build/two-tone` at commit 5422231, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
two_tone tt tone_mv=10.0: vref=0.072538, sim_time_ns=1400, tone_in_mv=9.4733, tone_out_mv=91.132, im3_out_mv=0.12673, im3_dbc=57.136, iip3_dbm=-4.9122, vload_dbc=57.686
two_tone tt tone_mv=20.0: vref=0.072538, sim_time_ns=1400, tone_in_mv=18.944, tone_out_mv=180.26, im3_out_mv=1.0087, im3_dbc=45.043, iip3_dbm=-4.9397, vload_dbc=45.62
two_tone ss_hot tone_mv=10.0: vref=0.082912, sim_time_ns=1400, tone_in_mv=9.5266, tone_out_mv=80.509, im3_out_mv=0.14101, im3_dbc=55.132, iip3_dbm=-5.8656, vload_dbc=55.674
two_tone ss_hot tone_mv=20.0: vref=0.082912, sim_time_ns=1400, tone_in_mv=19.052, tone_out_mv=158.38, im3_out_mv=1.1857, im3_dbc=42.514, iip3_dbm=-6.1541, vload_dbc=43.072
```
