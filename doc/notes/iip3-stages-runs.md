Two-tone stage by stage, schematic
==================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml iip3_stages --schematic -j 5 --out build/iip3-stages` at commit 75bcbd5, on 2026-12-25; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
iip3_stages tt: vref=0.072538, sim_time_ns=300, tone_in_mv=9.4925, tone_out_mv=105.76, im3_out_mv=0.25437, im3_dbc=52.377, iip3_dbm=-7.2743, iquad_dbc=53.353, vload_dbc=52.877, igm_tone=0.00011148, igm_dbc=74.144, ipair_tone=6.3064e-05, ipair_dbc=56.027, vpq_tone=0.022966, vpq_dbc=54.883
iip3_stages ss_cold: vref=0.056063, sim_time_ns=300, tone_in_mv=9.4763, tone_out_mv=113.82, im3_out_mv=0.27579, im3_dbc=52.313, iip3_dbm=-7.3211, iquad_dbc=56.225, vload_dbc=53.233, igm_tone=0.00010244, igm_dbc=74.736, ipair_tone=6.4682e-05, ipair_dbc=55.69, vpq_tone=0.023338, vpq_dbc=53.897
iip3_stages ss_hot: vref=0.082914, sim_time_ns=300, tone_in_mv=9.5468, tone_out_mv=94.461, im3_out_mv=0.19635, im3_dbc=53.645, iip3_dbm=-6.5909, iquad_dbc=59.33, vload_dbc=54.391, igm_tone=9.7008e-05, igm_dbc=80.403, ipair_tone=4.6974e-05, ipair_dbc=61.581, vpq_tone=0.019842, vpq_dbc=60.397
iip3_stages ff_cold: vref=0.064321, sim_time_ns=300, tone_in_mv=9.4399, tone_out_mv=123.29, im3_out_mv=0.49088, im3_dbc=47.999, iip3_dbm=-9.5115, iquad_dbc=48.496, vload_dbc=48.37, igm_tone=0.00013186, igm_dbc=66.863, ipair_tone=8.5012e-05, ipair_dbc=50.499, vpq_tone=0.026575, vpq_dbc=49.691
iip3_stages ff_hot: vref=0.094034, sim_time_ns=300, tone_in_mv=9.4978, tone_out_mv=98.95, im3_out_mv=0.19301, im3_dbc=54.197, iip3_dbm=-6.3595, iquad_dbc=55.036, vload_dbc=54.617, igm_tone=0.0001208, igm_dbc=76.38, ipair_tone=6.2829e-05, ipair_dbc=60.899, vpq_tone=0.023876, vpq_dbc=59.637
```
