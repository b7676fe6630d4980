Conversion gain against RF frequency
====================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml gain_rf --corner tt --at rf_mhz=2400,2420,2440,2460,2480,2485 -j 3 --out build/curves/gain_rf` at commit 84ea448, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
gain_rf tt rf_mhz=2400.0: vref=0.072538, dpq_avg=2.5503e-05, dpq_mv=0.025503, sim_time_ns=600, cg_db=19.856
gain_rf tt rf_mhz=2420.0: vref=0.072538, dpq_avg=6.7233e-05, dpq_mv=0.067233, sim_time_ns=600, cg_db=19.802
gain_rf tt rf_mhz=2440.0: vref=0.072538, dpq_avg=9.5521e-06, dpq_mv=0.0095521, sim_time_ns=600, cg_db=19.748
gain_rf tt rf_mhz=2460.0: vref=0.072538, dpq_avg=6.1846e-05, dpq_mv=0.061846, sim_time_ns=600, cg_db=19.695
gain_rf tt rf_mhz=2480.0: vref=0.072538, dpq_avg=3.3498e-05, dpq_mv=0.033498, sim_time_ns=600, cg_db=19.642
gain_rf tt rf_mhz=2485.0: vref=0.072538, dpq_avg=1.599e-05, dpq_mv=0.01599, sim_time_ns=600, cg_db=19.629
```

Conversion gain against LO amplitude
====================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml gain_lo --corner tt --at lo_mv=200,300,400,600,800,1000 -j 3 --out build/curves/gain_lo` at commit 84ea448, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
gain_lo tt lo_mv=200.0: vref=0.072538, dpq_avg=3.5122e-05, dpq_mv=0.035122, sim_time_ns=600, cg_db=16.017
gain_lo tt lo_mv=300.0: vref=0.072538, dpq_avg=4.1071e-05, dpq_mv=0.041071, sim_time_ns=600, cg_db=18.173
gain_lo tt lo_mv=400.0: vref=0.072538, dpq_avg=4.6974e-05, dpq_mv=0.046974, sim_time_ns=600, cg_db=19.001
gain_lo tt lo_mv=600.0: vref=0.072538, dpq_avg=6.1846e-05, dpq_mv=0.061846, sim_time_ns=600, cg_db=19.695
gain_lo tt lo_mv=800.0: vref=0.072538, dpq_avg=8.1328e-05, dpq_mv=0.081328, sim_time_ns=600, cg_db=20.116
gain_lo tt lo_mv=1000.0: vref=0.072538, dpq_avg=0.00010452, dpq_mv=0.10452, sim_time_ns=600, cg_db=20.4
```

Wake-up transient
=================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml wake --corner tt,ss_cold -j 3 --out build/curves/wake` at commit 84ea448, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
wake tt: t_supply_ns=202.45, t_iref_ns=23.694, t_m13a_ns=137.07, t_m13b_ns=137.05, t_gm_pair_ns=210.61, t_quad_op_ns=236.88, t_quad_on_ns=236.91, t_buffer_ns=169.5, t_if_cm_ns=196.33, idd_final_ma=3.4899, t_wake_ns=236.91, sim_time_ns=1020
wake ss_cold: t_supply_ns=351.21, t_iref_ns=42.673, t_m13a_ns=226.05, t_m13b_ns=226.04, t_gm_pair_ns=336.16, t_quad_op_ns=385.08, t_quad_on_ns=385.09, t_buffer_ns=369.74, t_if_cm_ns=388.14, idd_final_ma=2.3312, t_wake_ns=388.14, sim_time_ns=1020
row wake_up, met on the schematic: 388.143 ns (at most 500) at ss_cold; 2 values from 236.91 to 388.14
```

Two-tone spectrum
=================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml two_tone --corner tt --at tone_mv=20 -j 3 --out build/curves/two_tone` at commit 84ea448, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
two_tone tt tone_mv=20.0: vref=0.072538, sim_time_ns=1400, tone_in_mv=18.944, tone_out_mv=180.26, im3_out_mv=1.0087, im3_dbc=45.043, iip3_dbm=-4.9397, vload_dbc=45.62
```

