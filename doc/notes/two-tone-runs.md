Two-tone runs, tt and the worst corner
======================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml two_tone iip3 --corner tt,ff_cold --at tone_mv=10,20 -j 8 --out build/two-tone` at commit 75bcbd5, on 2026-12-25; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
two_tone tt tone_mv=10.0: vref=0.072538, sim_time_ns=1400, tone_in_mv=9.4734, tone_out_mv=89.568, im3_out_mv=0.1193, im3_dbc=57.51, iip3_dbm=-4.7249, vload_dbc=58.097
two_tone tt tone_mv=20.0: vref=0.072538, sim_time_ns=1400, tone_in_mv=18.944, tone_out_mv=177.23, im3_out_mv=0.93958, im3_dbc=45.512, iip3_dbm=-4.7046, vload_dbc=46.137
two_tone ff_cold tone_mv=10.0: vref=0.064321, sim_time_ns=1400, tone_in_mv=9.4241, tone_out_mv=104.7, im3_out_mv=0.25537, im3_dbc=52.255, iip3_dbm=-7.3979, vload_dbc=52.676
two_tone ff_cold tone_mv=20.0: vref=0.064321, sim_time_ns=1400, tone_in_mv=18.839, tone_out_mv=206.29, im3_out_mv=1.9625, im3_dbc=40.433, iip3_dbm=-7.2924, vload_dbc=40.872
iip3 tt tone_mv=10.0: vref=0.072538, sim_time_ns=300, tone_in_mv=9.4737, tone_out_mv=89.416, im3_out_mv=0.12609, im3_dbc=57.015, iip3_dbm=-4.9725, vload_dbc=57.602
iip3 tt tone_mv=20.0: vref=0.072538, sim_time_ns=300, tone_in_mv=18.945, tone_out_mv=176.92, im3_out_mv=0.95858, im3_dbc=45.323, iip3_dbm=-4.799, vload_dbc=45.961
iip3 ff_cold tone_mv=10.0: vref=0.064321, sim_time_ns=300, tone_in_mv=9.4242, tone_out_mv=104.57, im3_out_mv=0.27378, im3_dbc=51.64, iip3_dbm=-7.7054, vload_dbc=52.057
iip3 ff_cold tone_mv=20.0: vref=0.064321, sim_time_ns=300, tone_in_mv=18.84, tone_out_mv=206.02, im3_out_mv=2.018, im3_dbc=40.18, iip3_dbm=-7.4188, vload_dbc=40.617
```
