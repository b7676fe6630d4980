Start-up check without the start-up device
==========================================

This note is written by `make startup-check` (tools/startup_check.sh).
It ran `startup` and `wake` at tt,ss_cold,ss_hot,ff_cold,ff_hot on a copy of the tracked tree
with the 5 start-up device lines deleted from clover_bias, at commit 5422231, on 2026-12-24.
Each bench must print 1e6 (settle_ns, t_wake_ns) when the reference stays dead.
The lines below are the figures that `signoff sim` printed.

```
wake tt: t_supply_ns=1000, t_iref_ns=6.7857, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=1000, t_quad_op_ns=1000, t_quad_on_ns=11.347, t_buffer_ns=0.38776, t_if_cm_ns=0, idd_final_ma=9.407e-07, t_wake_ns=1e+06, sim_time_ns=1020
wake ss_cold: t_supply_ns=1000, t_iref_ns=17.367, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=1000, t_quad_op_ns=1000, t_quad_on_ns=1000, t_buffer_ns=0, t_if_cm_ns=0, idd_final_ma=3.1022e-08, t_wake_ns=1e+06, sim_time_ns=1020
wake ss_hot: t_supply_ns=1000, t_iref_ns=377.86, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=1000, t_quad_op_ns=1000, t_quad_on_ns=1000, t_buffer_ns=41.204, t_if_cm_ns=0, idd_final_ma=6.4614e-06, t_wake_ns=1e+06, sim_time_ns=1020
wake ff_cold: t_supply_ns=1000, t_iref_ns=12.704, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=1000, t_quad_op_ns=1000, t_quad_on_ns=1000, t_buffer_ns=0.22449, t_if_cm_ns=0, idd_final_ma=2.2097e-07, t_wake_ns=1e+06, sim_time_ns=1020
wake ff_hot: t_supply_ns=1000, t_iref_ns=1000, t_m13a_ns=0, t_m13b_ns=0, t_gm_pair_ns=1000, t_quad_op_ns=1000, t_quad_on_ns=1000, t_buffer_ns=773.66, t_if_cm_ns=0, idd_final_ma=0.00021392, t_wake_ns=1e+06, sim_time_ns=1020
startup tt: ia_final=3.1269e-12, ib_final=1.3148e-09, settle_en_ns=980, settle_ramp_ns=965.36, iref_ua=3.1269e-06, iref_ramp_ua=0.0013148, settle_ns=1e+06, sim_time_ns=2100
startup ss_cold: ia_final=6.4509e-14, ib_final=2.9091e-12, settle_en_ns=980.03, settle_ramp_ns=11.77, iref_ua=6.4509e-08, iref_ramp_ua=2.9091e-06, settle_ns=1e+06, sim_time_ns=2100
startup ss_hot: ia_final=1.7378e-10, ib_final=4.0095e-08, settle_en_ns=1503.5, settle_ramp_ns=1100, iref_ua=0.00017378, iref_ramp_ua=0.040095, settle_ns=1e+06, sim_time_ns=2100
startup ff_cold: ia_final=8.2442e-14, ib_final=5.2417e-11, settle_en_ns=980, settle_ramp_ns=252.04, iref_ua=8.2442e-08, iref_ramp_ua=5.2417e-05, settle_ns=1e+06, sim_time_ns=2100
startup ff_hot: ia_final=4.8059e-09, ib_final=2.5934e-05, settle_en_ns=2080, settle_ramp_ns=78.444, iref_ua=0.0048059, iref_ramp_ua=25.934, settle_ns=1e+06, sim_time_ns=2100
```
