Model runs, nf_dsb_db an estimate from .noise
=============================================

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml model agree gain -j 8 --out build/model` at commit 305dd2e, on 2026-12-25; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
gain tt: vref=0.072538, dpq_avg=5.9972e-05, dpq_mv=0.059972, sim_time_ns=200, cg_db=19.544
gain ss_cold: vref=0.056063, dpq_avg=4.434e-05, dpq_mv=0.04434, sim_time_ns=200, cg_db=20.206
gain ss_hot: vref=0.082914, dpq_avg=4.1636e-05, dpq_mv=0.041636, sim_time_ns=200, cg_db=18.584
gain ff_cold: vref=0.064321, dpq_avg=9.1213e-05, dpq_mv=0.091213, sim_time_ns=200, cg_db=20.955
gain ff_hot: vref=0.094034, dpq_avg=8.1864e-05, dpq_mv=0.081864, sim_time_ns=200, cg_db=18.795
model tt: cg_db=20.011, iip3_dbm=-4.8525, nf_dsb_db=9.0154, nf_temp_c=27, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=28.134, factor_switching_db=-0.95765, factor_input_db=-0.98173, factor_tail_db=0.01571, factor_load_db=-1.359, factor_buffer_db=-0.91811, gm_ms=12.73, rl_ohm=2003.8, vov_mv=125.97, vlo_mv=543.19, iip3_transconductor_dbm=3.3478, iip3_tail_and_quad_dbm=-3.5257, iip3_load_and_buffer_dbm=3.3027, tail_gain_ms=6.5887, noise_share_1_pct=55.287, noise_share_2_pct=24.942, noise_share_3_pct=11.401, rl_noise_of_4ktr=1
model ss_cold: cg_db=19.873, iip3_dbm=-6.02, nf_dsb_db=8.0361, nf_temp_c=-40, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=27.99, factor_switching_db=-0.75071, factor_input_db=-0.86062, factor_tail_db=-0.31772, factor_load_db=-1.3324, factor_buffer_db=-0.93357, gm_ms=11.414, rl_ohm=2198.2, vov_mv=100.88, vlo_mv=548.45, iip3_transconductor_dbm=3.754, iip3_tail_and_quad_dbm=-4.4428, iip3_load_and_buffer_dbm=0.70959, tail_gain_ms=6.4534, noise_share_1_pct=57.273, noise_share_2_pct=19.791, noise_share_3_pct=13.254, rl_noise_of_4ktr=1
model ss_hot: cg_db=18.774, iip3_dbm=-5.1956, nf_dsb_db=10.777, nf_temp_c=105, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=27.987, factor_switching_db=-1.0859, factor_input_db=-0.83765, factor_tail_db=-0.90183, factor_load_db=-1.4829, factor_buffer_db=-0.98168, gm_ms=10.704, rl_ohm=2343.2, vov_mv=143.39, vlo_mv=549.25, iip3_transconductor_dbm=3.7191, iip3_tail_and_quad_dbm=-2.0718, iip3_load_and_buffer_dbm=-1.0475, tail_gain_ms=5.0822, noise_share_1_pct=54.688, noise_share_2_pct=22.755, noise_share_3_pct=13.803, rl_noise_of_4ktr=1
model ff_cold: cg_db=21.024, iip3_dbm=-7.299, nf_dsb_db=7.3694, nf_temp_c=-40, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=28.505, factor_switching_db=-0.79407, factor_input_db=-1.157, factor_tail_db=0.71965, factor_load_db=-1.4276, factor_buffer_db=-0.89905, gm_ms=15.738, rl_ohm=1691.5, vov_mv=104.08, vlo_mv=536.28, iip3_transconductor_dbm=1.5882, iip3_tail_and_quad_dbm=-6.8508, iip3_load_and_buffer_dbm=5.9338, tail_gain_ms=9.329, noise_share_1_pct=52.443, noise_share_2_pct=30.588, noise_share_3_pct=9.0835, rl_noise_of_4ktr=1
model ff_hot: cg_db=19.331, iip3_dbm=-4.7674, nf_dsb_db=10.137, nf_temp_c=105, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=27.965, factor_switching_db=-1.2605, factor_input_db=-1.1219, factor_tail_db=0.18921, factor_load_db=-1.5843, factor_buffer_db=-0.93446, gm_ms=13.881, rl_ohm=1802.4, vov_mv=161.09, vlo_mv=536.82, iip3_transconductor_dbm=3.7985, iip3_tail_and_quad_dbm=-4.0052, iip3_load_and_buffer_dbm=5.3356, tail_gain_ms=6.8608, noise_share_1_pct=50.039, noise_share_2_pct=32.452, noise_share_3_pct=10.245, rl_noise_of_4ktr=1
agree tt: cg_model_db=20.011, cg_transistor_db=19.517, cg_error_db=0.494, iip3_model_dbm=-4.8525, iip3_transistor_dbm=-4.9725, iip3_error_db=0.11999
agree ss_cold: cg_model_db=19.873, cg_transistor_db=20.162, cg_error_db=0.28958, iip3_model_dbm=-6.02, iip3_transistor_dbm=-6.3273, iip3_error_db=0.3073
agree ss_hot: cg_model_db=18.774, cg_transistor_db=18.549, cg_error_db=0.22527, iip3_model_dbm=-5.1956, iip3_transistor_dbm=-5.159, iip3_error_db=0.036578
agree ff_cold: cg_model_db=21.024, cg_transistor_db=20.917, cg_error_db=0.10748, iip3_model_dbm=-7.299, iip3_transistor_dbm=-7.7054, iip3_error_db=0.40634
agree ff_hot: cg_model_db=19.331, cg_transistor_db=18.77, cg_error_db=0.56114, iip3_model_dbm=-4.7674, iip3_transistor_dbm=-5.0851, iip3_error_db=0.31768
row conversion_gain_typical, met on the schematic: 19.5442 dB (at least 12) at tt
row conversion_gain, met on the schematic: 18.584 dB (at least 12) at ss_hot; 5 values from 18.584 to 20.955
row iip3, met on the schematic: -7.29901 dBm (at least -10) at ff_cold; 5 values from -7.299 to -4.7674
row noise_figure, met on the schematic: 10.7766 dB (at most 14) at ss_hot; 5 values from 7.3694 to 10.777
row model_agreement, met on the schematic: 0.561136 dB (at most 1) at ff_hot; 5 values from 0.10748 to 0.56114
row noise_figure_typical, met on the schematic: 9.01536 dB (at most 11) at tt
row iip3_transistor, met on the schematic: -7.70535 dBm (at least -10) at ff_cold; 5 values from -7.7054 to -4.9725
row model_iip3_agreement, met on the schematic: 0.406336 dB (at most 1) at ff_cold; 5 values from 0.036578 to 0.40634
```
