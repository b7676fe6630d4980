Injection comparison runs
=========================

This file is written by `make injection` (tools/injection_compare.sh).
It ran `signoff sim signoff/clover_mix.toml model gain --corner tt` at commit 84ea448, on 2026-12-24,
once on the tracked tree (injection on) and once on a copy with benches/variants/injection_off.patch
applied (M13A and M13B off, so the quad and load carry the whole transconductor current).
The core is extracted from the drawn layout in both. nf_dsb_db is an estimate from .noise
runs with switching weights, because ngspice has no periodic noise analysis.

Injection on:

```
gain tt: vref=0.072538, dpq_avg=6.1846e-05, dpq_mv=0.061846, sim_time_ns=600, cg_db=19.695
model tt: cg_db=20.094, iip3_dbm=-3.9227, nf_dsb_db=8.8126, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=28.137, factor_switching_db=-0.95736, factor_input_db=-0.98316, factor_tail_db=0.083957, factor_load_db=-1.3484, factor_buffer_db=-0.91564, gm_ms=12.734, rl_ohm=2003.8, vov_mv=125.93, vlo_mv=543.19, iip3_transconductor_dbm=3.394, iip3_quad_dbm=-0.94269, iip3_load_and_buffer_dbm=1.1495, noise_share_1_pct=56.363, noise_share_2_pct=25.268, noise_share_3_pct=9.868, rl_noise_of_4ktr=1
```

Injection off:

```
gain tt: vref=0.072538, dpq_avg=4.0689e-05, dpq_mv=0.04069, sim_time_ns=600, cg_db=17.068
model tt: cg_db=17.307, iip3_dbm=-3.0002, nf_dsb_db=12.67, factor_two_over_pi_db=-3.9224, factor_gm_rl_db=28.035, factor_switching_db=-1.2871, factor_input_db=-0.95454, factor_tail_db=-1.1723, factor_load_db=-2.476, factor_buffer_db=-0.91594, gm_ms=12.587, rl_ohm=2003.8, vov_mv=165.76, vlo_mv=541.78, iip3_transconductor_dbm=7.308, iip3_quad_dbm=9.7635, iip3_load_and_buffer_dbm=-2.3144, noise_share_1_pct=66.415, noise_share_2_pct=22.575, noise_share_3_pct=9.0947, rl_noise_of_4ktr=1
```

