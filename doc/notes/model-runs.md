Model runs, nf_dsb_db an estimate from .noise
=============================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml model agree -j 5 --out build/model` at commit 7724f2c, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
model tt: cg_db=20.094, iip3_dbm=-3.9227, nf_dsb_db=8.8126, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=28.137, factor_switching_db=-0.95736, factor_input_db=-0.98316, factor_tail_db=0.083957, factor_load_db=-1.3484, factor_buffer_db=-0.91564, gm_ms=12.734, rl_ohm=2003.8, vov_mv=125.93, vlo_mv=543.19, iip3_transconductor_dbm=3.394, iip3_quad_dbm=-0.94269, iip3_load_and_buffer_dbm=1.1495, noise_share_1_pct=56.363, noise_share_2_pct=25.268, noise_share_3_pct=9.868, rl_noise_of_4ktr=1
model ss_cold: cg_db=19.939, iip3_dbm=-6.6428, nf_dsb_db=8.7634, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=27.986, factor_switching_db=-0.75048, factor_input_db=-0.86184, factor_tail_db=-0.24584, factor_load_db=-1.3346, factor_buffer_db=-0.93224, gm_ms=11.409, rl_ohm=2198.2, vov_mv=100.85, vlo_mv=548.46, iip3_transconductor_dbm=4.6723, iip3_quad_dbm=-4.9753, iip3_load_and_buffer_dbm=-0.53375, noise_share_1_pct=58.6, noise_share_2_pct=20.051, noise_share_3_pct=11.543, rl_noise_of_4ktr=1
model ss_hot: cg_db=18.728, iip3_dbm=-6.3339, nf_dsb_db=9.6429, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=27.988, factor_switching_db=-1.0861, factor_input_db=-0.83874, factor_tail_db=-0.83115, factor_load_db=-1.6049, factor_buffer_db=-0.97731, gm_ms=10.706, rl_ohm=2343.2, vov_mv=143.41, vlo_mv=549.25, iip3_transconductor_dbm=6.4894, iip3_quad_dbm=-1.0916, iip3_load_and_buffer_dbm=-4.4545, noise_share_1_pct=55.996, noise_share_2_pct=23.096, noise_share_3_pct=11.902, rl_noise_of_4ktr=1
model ff_cold: cg_db=21.137, iip3_dbm=-2.1895, nf_dsb_db=8.0983, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=28.511, factor_switching_db=-0.79311, factor_input_db=-1.1586, factor_tail_db=0.78106, factor_load_db=-1.3842, factor_buffer_db=-0.89731, gm_ms=15.75, rl_ohm=1691.5, vov_mv=103.96, vlo_mv=536.29, iip3_transconductor_dbm=1.6827, iip3_quad_dbm=2.0845, iip3_load_and_buffer_dbm=4.4611, noise_share_1_pct=53.294, noise_share_2_pct=30.976, noise_share_3_pct=7.8632, rl_noise_of_4ktr=1
model ff_hot: cg_db=19.415, iip3_dbm=-1.2121, nf_dsb_db=9.0484, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=27.978, factor_switching_db=-1.2595, factor_input_db=-1.1236, factor_tail_db=0.25434, factor_load_db=-1.5807, factor_buffer_db=-0.93055, gm_ms=13.9, rl_ohm=1802.4, vov_mv=160.97, vlo_mv=536.83, iip3_transconductor_dbm=2.8362, iip3_quad_dbm=5.6783, iip3_load_and_buffer_dbm=2.7492, noise_share_1_pct=50.854, noise_share_2_pct=32.886, noise_share_3_pct=8.8376, rl_noise_of_4ktr=1
agree tt: cg_model_db=20.094, cg_transistor_db=19.695, cg_error_db=0.39852
agree ss_cold: cg_model_db=19.939, cg_transistor_db=20.237, cg_error_db=0.29846
agree ss_hot: cg_model_db=18.728, cg_transistor_db=18.584, cg_error_db=0.14357
agree ff_cold: cg_model_db=21.137, cg_transistor_db=21.073, cg_error_db=0.063397
agree ff_hot: cg_model_db=19.415, cg_transistor_db=18.888, cg_error_db=0.5274
row iip3, met on the schematic: -6.6428 dBm (at least -10) at ss_cold; 5 values from -6.6428 to -1.2121
row noise_figure, met on the schematic: 9.64288 dB (at most 14) at ss_hot; 5 values from 8.0983 to 9.6429
row model_agreement, met on the schematic: 0.527403 dB (at most 1) at ff_hot; 5 values from 0.063397 to 0.5274
row noise_figure_typical, met on the schematic: 8.81257 dB (at most 11) at tt
```
