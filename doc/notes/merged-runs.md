Merged runs
===========

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml gain active tank cmfb latch wake iip3 --corner tt,ss_hot,ff_cold -j 8 --out build/merged-runs` at commit 70ce576, on 2026-12-25; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
gain tt: vref=0.072538, dpq_avg=5.7549e-05, dpq_mv=0.057549, sim_time_ns=200, cg_db=19.513
gain ss_hot: vref=0.082438, dpq_avg=3.9792e-05, dpq_mv=0.039793, sim_time_ns=200, cg_db=18.53
gain ff_cold: vref=0.064797, dpq_avg=8.812e-05, dpq_mv=0.08812, sim_time_ns=200, cg_db=20.997
wake tt: t_supply_ns=206.17, t_iref_ns=100.33, t_m13a_ns=174.16, t_m13b_ns=174.16, t_gm_pair_ns=209.85, t_quad_op_ns=216.58, t_quad_on_ns=216.45, t_buffer_ns=209.82, t_if_cm_ns=222.19, idd_final_ma=3.6029, t_wake_ns=222.19, sim_time_ns=720
wake ss_hot: t_supply_ns=269.87, t_iref_ns=118.67, t_m13a_ns=224.16, t_m13b_ns=224.16, t_gm_pair_ns=281.3, t_quad_op_ns=309.51, t_quad_on_ns=309.51, t_buffer_ns=239.75, t_if_cm_ns=268.72, idd_final_ma=3.4226, t_wake_ns=309.51, sim_time_ns=720
wake ff_cold: t_supply_ns=170.36, t_iref_ns=83.571, t_m13a_ns=134.03, t_m13b_ns=134.03, t_gm_pair_ns=162.5, t_quad_op_ns=191.74, t_quad_on_ns=191.74, t_buffer_ns=178.5, t_if_cm_ns=187.53, idd_final_ma=3.9152, t_wake_ns=191.74, sim_time_ns=720
active tt: vref=0.072538, idd=-0.0036022, t_avg=1.1567, t_peak=1.1845, p_avg=0.40029, op_avg=1.0966, on_avg=1.0991, ifp_avg=0.49362, ifn_avg=0.4959, vdd_avg=1.8, rep_avg=0.37574, itrans=0.0024321, iop=0.00048196, ion=0.00048055, ita=0.00073482, itb=0.00073481, idd_ma=3.6021, iref_ua=20.011, t_v=1.1567, m13_vsd_mv=615.45, p_v=0.40029, itrans_ma=2.4321, iquad_ma=0.48126, inject_pct=60.426, quad_share_err_pct=-1.0624, p_rep_mv=24.545, out_cm_v=1.0978, if_cm_v=0.49476, sim_time_ns=100
active ss_hot: vref=0.082438, idd=-0.0034223, t_avg=1.1843, t_peak=1.2024, p_avg=0.4243, op_avg=1.0614, on_avg=1.0636, ifp_avg=0.44162, ifn_avg=0.44356, vdd_avg=1.62, rep_avg=0.42028, itrans=0.0023077, iop=0.00045592, ion=0.00045486, ita=0.00069849, itb=0.00069849, idd_ma=3.4223, iref_ua=22.741, t_v=1.1843, m13_vsd_mv=417.61, p_v=0.4243, itrans_ma=2.3077, iquad_ma=0.45539, inject_pct=60.535, quad_share_err_pct=-1.334, p_rep_mv=4.0218, out_cm_v=1.0625, if_cm_v=0.44259, sim_time_ns=100
active ff_cold: vref=0.064797, idd=-0.0039155, t_avg=1.1396, t_peak=1.1699, p_avg=0.39566, op_avg=1.1285, on_avg=1.1317, ifp_avg=0.5491, ifn_avg=0.55198, vdd_avg=1.98, rep_avg=0.34843, itrans=0.0026498, iop=0.00053127, ion=0.00052919, ita=0.00079468, itb=0.00079468, idd_ma=3.9155, iref_ua=17.875, t_v=1.1396, m13_vsd_mv=810.14, p_v=0.39566, itrans_ma=2.6498, iquad_ma=0.53023, inject_pct=59.98, quad_share_err_pct=0.051032, p_rep_mv=47.233, out_cm_v=1.1301, if_cm_v=0.55054, sim_time_ns=100
cmfb tt: pair_vds_mv=801.77, pair1_vds_mv=658.37, out_cm_v=1.0984, fu=3.0503e+07, ph_u=-107.3, pm_deg=72.704, fu_mhz=30.503, dc_gain_db=68.889, dc_phase_deg=-4.925, sim_time_ns=0
cmfb ss_hot: pair_vds_mv=666.03, pair1_vds_mv=520.93, out_cm_v=1.0631, fu=2.2402e+07, ph_u=-104.61, pm_deg=75.393, fu_mhz=22.402, dc_gain_db=66.126, dc_phase_deg=-4.9647, sim_time_ns=0
cmfb ff_cold: pair_vds_mv=953.95, pair1_vds_mv=812.45, out_cm_v=1.1309, fu=4.2249e+07, ph_u=-110.2, pm_deg=69.801, fu_mhz=42.249, dc_gain_db=70.52, dc_phase_deg=-4.1987, sim_time_ns=0
latch tt: gm_ratio_bal=0.33128, dpq1=1.9665e-10..4.911e-10, dpq2=-4.93e-10..-1.9729e-10, dpq_bal_mv=3.9394e-07, pp1=8.8482e-07..1.886e-06, pp2=8.8304e-07..1.8872e-06, ripple_bal_mv=0.00088482, gm_ratio_defl=0.76392, dpq_defl_mv=9.841e-07, ripple_defl_mv=0.0018872, gm_ratio=0.33128, dpq_mv=0.0018872, sim_time_ns=1620
latch ss_hot: gm_ratio_bal=0.33814, dpq1=8.242e-09..1.608e-08, dpq2=-1.6081e-08..-8.2363e-09, dpq_bal_mv=1.6478e-05, pp1=5.1708e-06..9.4218e-06, pp2=5.1682e-06..9.4227e-06, ripple_bal_mv=0.0051708, gm_ratio_defl=0.6941, dpq_defl_mv=3.2162e-05, ripple_defl_mv=0.0094227, gm_ratio=0.33814, dpq_mv=0.0094227, sim_time_ns=1620
latch ff_cold: gm_ratio_bal=0.30097, dpq1=5.6862e-13..2.4972e-12, dpq2=-4.4439e-12..-1.2975e-12, dpq_bal_mv=1.8661e-09, pp1=1.1552e-07..2.0583e-07, pp2=1.1473e-07..2.0266e-07, ripple_bal_mv=0.00011552, gm_ratio_defl=0.82408, dpq_defl_mv=6.9412e-09, ripple_defl_mv=0.00020583, gm_ratio=0.30097, dpq_mv=0.00020583, sim_time_ns=1620
tank tt: z_peak=99.43, f_peak=4.89e+09, f_peak_ghz=4.89, z_peak_ohm=99.43
tank ss_hot: z_peak=97.595, f_peak=4.65e+09, f_peak_ghz=4.65, z_peak_ohm=97.596
tank ff_cold: z_peak=98.564, f_peak=5.14e+09, f_peak_ghz=5.14, z_peak_ohm=98.564
iip3 tt: vref=0.072538, sim_time_ns=300, tone_in_mv=9.4756, tone_out_mv=89.083, im3_out_mv=0.13124, im3_dbc=56.634, iip3_dbm=-5.1609, vload_dbc=57.141
iip3 ss_hot: vref=0.082438, sim_time_ns=300, tone_in_mv=9.5303, tone_out_mv=79.872, im3_out_mv=0.12194, im3_dbc=56.325, iip3_dbm=-5.2656, vload_dbc=57.04
iip3 ff_cold: vref=0.064797, sim_time_ns=300, tone_in_mv=9.4182, tone_out_mv=105, im3_out_mv=0.27329, im3_dbc=51.691, iip3_dbm=-7.6855, vload_dbc=52.025
row conversion_gain_typical, met on the schematic: 18.5303 dB (at least 12) at ss_hot; 3 values from 18.53 to 20.997
row conversion_gain, met on the schematic: 18.5303 dB (at least 12) at ss_hot; 3 values from 18.53 to 20.997
row wake_up, met on the schematic: 309.515 ns (at most 500) at ss_hot; 3 values from 191.74 to 309.51
row active_current, met on the schematic: 3.91549 mA (at most 4) at ff_cold; 3 values from 3.4223 to 3.9155
row cmfb_phase_margin, met on the schematic: 69.8014 deg (at least 55) at ff_cold; 3 values from 69.801 to 75.393
row latch_margin, met on the schematic: 0.338138 (at most 0.6) at ss_hot; 3 values from 0.30097 to 0.33814
row latch_settle, met on the schematic: 0.00942268 mV (at most 1) at ss_hot; 3 values from 0.00020583 to 0.0094227
row m13_headroom, met on the schematic: 417.611 mV (at least 250) at ss_hot; 3 values from 417.61 to 810.14
row quad_share, met on the schematic: -1.33396 % (at least -30, at most 30) at ss_hot; 3 values from -1.334 to 0.051032
row tank_peak, met on the schematic: 4.65 GHz (at least 4.41, at most 5.39) at ss_hot; 3 values from 4.65 to 5.14
```
