Start-up check without the start-up device
==========================================

This note is written by `make startup-check` (tools/startup_check.sh).
It ran `startup` and `wake` at tt,ss_cold,ss_hot,ff_cold,ff_hot on a copy of the tracked tree
with the 5 start-up device lines deleted from clover_bias, at commit 9cd5bc4, on 2026-12-23.
Each bench must print 1e6 (settle_ns, t_wake_ns) when the reference stays dead.
The lines below are the figures that `signoff sim` printed.

```
wake tt: t_supply_ns=1000, t_iref_ns=6.8265, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=0, t_quad_p_ns=0, t_quad_q_ns=0, t_buffer_ns=0.37755, t_if_cm_ns=0, idd_final_ma=5.7209e-07, t_wake_ns=1e+06, sim_time_ns=1020
wake ss_cold: t_supply_ns=1000, t_iref_ns=17.408, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=0, t_quad_p_ns=0, t_quad_q_ns=0, t_buffer_ns=0.16327, t_if_cm_ns=0, idd_final_ma=2.9212e-08, t_wake_ns=1e+06, sim_time_ns=1020
wake ss_hot: t_supply_ns=20.459, t_iref_ns=377.83, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=0, t_quad_p_ns=0, t_quad_q_ns=0, t_buffer_ns=105.85, t_if_cm_ns=0, idd_final_ma=6.6457e-06, t_wake_ns=1e+06, sim_time_ns=1020
wake ff_cold: t_supply_ns=1000, t_iref_ns=12.745, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=0, t_quad_p_ns=0, t_quad_q_ns=0, t_buffer_ns=0.26531, t_if_cm_ns=0, idd_final_ma=1.7112e-07, t_wake_ns=1e+06, sim_time_ns=1020
wake ff_hot: t_supply_ns=9.102, t_iref_ns=1000, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=0, t_quad_p_ns=0, t_quad_q_ns=0, t_buffer_ns=797.51, t_if_cm_ns=0, idd_final_ma=0.00021349, t_wake_ns=1e+06, sim_time_ns=1020
startup tt: ia_final=3.1261e-12, ib_final=1.3144e-09, settle_en_ns=980, settle_ramp_ns=965.35, iref_ua=3.1261e-06, iref_ramp_ua=0.0013144, settle_ns=1e+06, sim_time_ns=2100
startup ss_cold: ia_final=6.4511e-14, ib_final=2.9079e-12, settle_en_ns=982.07, settle_ramp_ns=12.568, iref_ua=6.4511e-08, iref_ramp_ua=2.9079e-06, settle_ns=1e+06, sim_time_ns=2100
startup ss_hot: ia_final=1.7373e-10, ib_final=4.0078e-08, settle_en_ns=1500.5, settle_ramp_ns=1100, iref_ua=0.00017373, iref_ramp_ua=0.040078, settle_ns=1e+06, sim_time_ns=2100
startup ff_cold: ia_final=8.2442e-14, ib_final=5.2397e-11, settle_en_ns=980, settle_ramp_ns=261.23, iref_ua=8.2442e-08, iref_ramp_ua=5.2396e-05, settle_ns=1e+06, sim_time_ns=2100
startup ff_hot: ia_final=4.806e-09, ib_final=2.5934e-05, settle_en_ns=2080, settle_ramp_ns=78.537, iref_ua=0.004806, iref_ramp_ua=25.934, settle_ns=1e+06, sim_time_ns=2100
```
