Crossing runs
=============

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/crossings.toml gain active latch cmfb tank startup wake -j 8 --out build/crossings` at commit 5422231, on 2026-12-24; signoff sim exited 0.
The lines below are what `signoff sim` printed for each run and row.

```
gain sf_cold: vref=0.056462, dpq_avg=6.5974e-05, dpq_mv=0.065974, sim_time_ns=600, cg_db=20.331
gain sf_hot: vref=0.084087, dpq_avg=5.748e-05, dpq_mv=0.05748, sim_time_ns=600, cg_db=18.641
gain fs_cold: vref=0.059857, dpq_avg=6.0846e-05, dpq_mv=0.060846, sim_time_ns=600, cg_db=19.649
gain fs_hot: vref=0.088279, dpq_avg=5.521e-05, dpq_mv=0.05521, sim_time_ns=600, cg_db=17.751
gain ff_low_hot: vref=0.090667, dpq_avg=7.5972e-05, dpq_mv=0.075972, sim_time_ns=600, cg_db=17.574
gain ss_rlow_hot: vref=0.091787, dpq_avg=4.9414e-05, dpq_mv=0.049414, sim_time_ns=600, cg_db=18.154
gain ff_rhigh_cold: vref=0.059284, dpq_avg=7.8349e-05, dpq_mv=0.078349, sim_time_ns=600, cg_db=20.738
wake sf_cold: t_supply_ns=315.09, t_iref_ns=41.255, t_m13a_ns=202.98, t_m13b_ns=202.97, t_gm_pair_ns=290.32, t_quad_op_ns=322.17, t_quad_on_ns=322.83, t_buffer_ns=333.41, t_if_cm_ns=350.31, idd_final_ma=2.6997, t_wake_ns=350.31, sim_time_ns=1020
wake sf_hot: t_supply_ns=161.84, t_iref_ns=43.541, t_m13a_ns=160.64, t_m13b_ns=160.71, t_gm_pair_ns=167.18, t_quad_op_ns=173.41, t_quad_on_ns=173.42, t_buffer_ns=161.97, t_if_cm_ns=184.08, idd_final_ma=3.8363, t_wake_ns=184.08, sim_time_ns=1020
wake fs_cold: t_supply_ns=250.81, t_iref_ns=21.378, t_m13a_ns=173.25, t_m13b_ns=173.22, t_gm_pair_ns=258.85, t_quad_op_ns=283.95, t_quad_on_ns=283.96, t_buffer_ns=209.92, t_if_cm_ns=246.92, idd_final_ma=2.8123, t_wake_ns=283.96, sim_time_ns=1020
wake fs_hot: t_supply_ns=151.52, t_iref_ns=47.316, t_m13a_ns=149.7, t_m13b_ns=149.64, t_gm_pair_ns=158.98, t_quad_op_ns=168.11, t_quad_on_ns=168.09, t_buffer_ns=135.97, t_if_cm_ns=171.68, idd_final_ma=3.9868, t_wake_ns=171.68, sim_time_ns=1020
wake ff_low_hot: t_supply_ns=133.43, t_iref_ns=42.633, t_m13a_ns=133.95, t_m13b_ns=133.85, t_gm_pair_ns=139.56, t_quad_op_ns=149.29, t_quad_on_ns=149.29, t_buffer_ns=123.34, t_if_cm_ns=149.51, idd_final_ma=4.7855, t_wake_ns=149.51, sim_time_ns=1020
wake ss_rlow_hot: t_supply_ns=140.6, t_iref_ns=53.02, t_m13a_ns=130.05, t_m13b_ns=130.01, t_gm_pair_ns=127.64, t_quad_op_ns=173.38, t_quad_on_ns=173.41, t_buffer_ns=148.45, t_if_cm_ns=156.76, idd_final_ma=4.8128, t_wake_ns=173.41, sim_time_ns=1020
wake ff_rhigh_cold: t_supply_ns=265.36, t_iref_ns=29.98, t_m13a_ns=170.19, t_m13b_ns=170.18, t_gm_pair_ns=274.99, t_quad_op_ns=303.63, t_quad_on_ns=303.69, t_buffer_ns=226.09, t_if_cm_ns=241.48, idd_final_ma=2.6745, t_wake_ns=303.69, sim_time_ns=1020
active sf_cold: vref=0.056462, idd=-0.0026998, t_avg=1.2179, t_peak=1.2393, p_avg=0.33164, op_avg=1.0914, on_avg=1.0941, ifp_avg=0.51229, ifn_avg=0.51472, vdd_avg=1.62, rep_avg=0.28397, itrans=0.0019211, iop=0.00041822, ion=0.00041665, ita=0.00054313, itb=0.00054313, idd_ma=2.6998, iref_ua=15.576, t_v=1.2179, m13_vsd_mv=380.71, p_v=0.33164, itrans_ma=1.9211, iquad_ma=0.41744, inject_pct=56.544, quad_share_err_pct=8.6467, p_rep_mv=47.668, out_cm_v=1.0928, if_cm_v=0.5135, sim_time_ns=170
active sf_hot: vref=0.084087, idd=-0.0038364, t_avg=1.2397, t_peak=1.259, p_avg=0.42382, op_avg=1.0609, on_avg=1.0633, ifp_avg=0.53145, ifn_avg=0.53361, vdd_avg=1.62, rep_avg=0.42424, itrans=0.0026958, iop=0.00056112, ion=0.00055975, ita=0.00078747, itb=0.00078747, idd_ma=3.8364, iref_ua=23.197, t_v=1.2397, m13_vsd_mv=360.99, p_v=0.42382, itrans_ma=2.6958, iquad_ma=0.56044, inject_pct=58.423, quad_share_err_pct=3.9484, p_rep_mv=-0.4244, out_cm_v=1.0621, if_cm_v=0.53253, sim_time_ns=170
active fs_cold: vref=0.059857, idd=-0.0028124, t_avg=1.0236, t_peak=1.0472, p_avg=0.36068, op_avg=1.1088, on_avg=1.1111, ifp_avg=0.4217, ifn_avg=0.4238, vdd_avg=1.62, rep_avg=0.31105, itrans=0.0019345, iop=0.00036075, ion=0.00035942, ita=0.0006072, itb=0.0006072, idd_ma=2.8124, iref_ua=16.512, t_v=1.0236, m13_vsd_mv=572.83, p_v=0.36068, itrans_ma=1.9345, iquad_ma=0.36008, inject_pct=62.775, quad_share_err_pct=-6.932, p_rep_mv=49.637, out_cm_v=1.11, if_cm_v=0.42275, sim_time_ns=170
active fs_hot: vref=0.088279, idd=-0.003987, t_avg=1.0824, t_peak=1.1051, p_avg=0.45407, op_avg=1.0821, on_avg=1.0842, ifp_avg=0.44606, ifn_avg=0.44798, vdd_avg=1.62, rep_avg=0.4553, itrans=0.0027396, iop=0.00050774, ion=0.00050652, ita=0.00086268, itb=0.00086268, idd_ma=3.987, iref_ua=24.353, t_v=1.0824, m13_vsd_mv=514.93, p_v=0.45407, itrans_ma=2.7396, iquad_ma=0.50713, inject_pct=62.98, quad_share_err_pct=-7.4439, p_rep_mv=-1.2251, out_cm_v=1.0832, if_cm_v=0.44702, sim_time_ns=170
active ff_low_hot: vref=0.090667, idd=-0.0047857, t_avg=1.1494, t_peak=1.1732, p_avg=0.4589, op_avg=1.0839, on_avg=1.0861, ifp_avg=0.53567, ifn_avg=0.53769, vdd_avg=1.62, rep_avg=0.46471, itrans=0.0033412, iop=0.00067175, ion=0.0006702, ita=0.00099965, itb=0.00099965, idd_ma=4.7857, iref_ua=25.012, t_v=1.1494, m13_vsd_mv=446.81, p_v=0.4589, itrans_ma=3.3412, iquad_ma=0.67098, inject_pct=59.838, quad_share_err_pct=0.40979, p_rep_mv=-5.8155, out_cm_v=1.085, if_cm_v=0.53668, sim_time_ns=170
active ss_rlow_hot: vref=0.091787, idd=-0.0048129, t_avg=1.3002, t_peak=1.3185, p_avg=0.44249, op_avg=1.1221, on_avg=1.1244, ifp_avg=0.4781, ifn_avg=0.4802, vdd_avg=1.62, rep_avg=0.45656, itrans=0.0033229, iop=0.00064605, ion=0.00064441, ita=0.0010163, itb=0.0010163, idd_ma=4.8129, iref_ua=25.321, t_v=1.3002, m13_vsd_mv=301.46, p_v=0.44249, itrans_ma=3.3229, iquad_ma=0.64523, inject_pct=61.166, quad_share_err_pct=-2.9117, p_rep_mv=-14.079, out_cm_v=1.1233, if_cm_v=0.47915, sim_time_ns=170
active ff_rhigh_cold: vref=0.059284, idd=-0.0026746, t_avg=1.0611, t_peak=1.0891, p_avg=0.3847, op_avg=1.0927, on_avg=1.0956, ifp_avg=0.53201, ifn_avg=0.53456, vdd_avg=1.98, rep_avg=0.32498, itrans=0.0018915, iop=0.00039667, ion=0.00039526, ita=0.00054979, itb=0.00054979, idd_ma=2.6746, iref_ua=16.354, t_v=1.0611, m13_vsd_mv=890.89, p_v=0.3847, itrans_ma=1.8915, iquad_ma=0.39597, inject_pct=58.133, quad_share_err_pct=4.6694, p_rep_mv=59.719, out_cm_v=1.0942, if_cm_v=0.53329, sim_time_ns=170
latch sf_cold: gm_ratio_bal=0.35474, dpq1=1.2375e-10..2.9328e-10, dpq2=-2.9267e-10..-1.2342e-10, dpq_bal_mv=2.4718e-07, pp1=6.6523e-07..1.4097e-06, pp2=6.6334e-07..1.4057e-06, ripple_bal_mv=0.00066524, gm_ratio_defl=0.77021, dpq_defl_mv=5.8595e-07, ripple_defl_mv=0.0014097, gm_ratio=0.35474, dpq_mv=0.0014097, sim_time_ns=1620
latch sf_hot: gm_ratio_bal=0.31722, dpq1=3.733e-10..9.0808e-10, dpq2=-9.0778e-10..-3.7271e-10, dpq_bal_mv=7.4601e-07, pp1=1.1376e-06..2.4565e-06, pp2=1.1366e-06..2.455e-06, ripple_bal_mv=0.0011376, gm_ratio_defl=0.74316, dpq_defl_mv=1.8159e-06, ripple_defl_mv=0.0024565, gm_ratio=0.31722, dpq_mv=0.0024565, sim_time_ns=1620
latch fs_cold: gm_ratio_bal=0.35686, dpq1=1.4743e-10..3.289e-10, dpq2=-3.284e-10..-1.4691e-10, dpq_bal_mv=2.9435e-07, pp1=7.8162e-07..1.5531e-06, pp2=7.7922e-07..1.5494e-06, ripple_bal_mv=0.00078162, gm_ratio_defl=1, dpq_defl_mv=6.573e-07, ripple_defl_mv=0.0015531, gm_ratio=0.35686, dpq_mv=0.0015531, sim_time_ns=1620
latch fs_hot: gm_ratio_bal=0.282, dpq1=4.209e-10..9.7337e-10, dpq2=-9.7334e-10..-4.2039e-10, dpq_bal_mv=8.413e-07, pp1=1.2695e-06..2.6083e-06, pp2=1.2683e-06..2.6072e-06, ripple_bal_mv=0.0012695, gm_ratio_defl=0.6838, dpq_defl_mv=1.9467e-06, ripple_defl_mv=0.0026082, gm_ratio=0.282, dpq_mv=0.0026082, sim_time_ns=1620
latch ff_low_hot: gm_ratio_bal=0.26675, dpq1=4.8151e-12..1.4208e-11, dpq2=-1.4528e-11..-4.9255e-12, dpq_bal_mv=9.7406e-09, pp1=1.2595e-07..3.6229e-07, pp2=1.2588e-07..3.6222e-07, ripple_bal_mv=0.00012595, gm_ratio_defl=0.77752, dpq_defl_mv=2.8735e-08, ripple_defl_mv=0.00036229, gm_ratio=0.26675, dpq_mv=0.00036229, sim_time_ns=1620
latch ss_rlow_hot: gm_ratio_bal=0.31787, dpq1=3.8731e-12..7.5786e-12, dpq2=-7.3941e-12..-3.488e-12, dpq_bal_mv=7.3611e-09, pp1=9.4891e-08..1.9452e-07, pp2=9.4826e-08..1.9457e-07, ripple_bal_mv=9.4891e-05, gm_ratio_defl=0.66687, dpq_defl_mv=1.4973e-08, ripple_defl_mv=0.00019457, gm_ratio=0.31787, dpq_mv=0.00019457, sim_time_ns=1620
latch ff_rhigh_cold: gm_ratio_bal=0.30944, dpq1=4.478e-09..1.3207e-08, dpq2=-1.3183e-08..-4.4675e-09, dpq_bal_mv=8.9455e-06, pp1=3.8091e-06..9.8146e-06, pp2=3.8005e-06..9.797e-06, ripple_bal_mv=0.0038091, gm_ratio_defl=0.83213, dpq_defl_mv=2.639e-05, ripple_defl_mv=0.0098146, gm_ratio=0.30944, dpq_mv=0.0098146, sim_time_ns=1620
cmfb sf_cold: pair_vds_margin_mv=288.72, pair1_vds_margin_mv=277.84, out_cm_v=1.0935, fu=2.4024e+07, ph_u=-102.79, pm_deg=77.214, fu_mhz=24.024, dc_gain_db=67.663, dc_phase_deg=-5.5688, sim_time_ns=0
cmfb sf_hot: pair_vds_margin_mv=367.42, pair1_vds_margin_mv=343.87, out_cm_v=1.0628, fu=2.3694e+07, ph_u=-104.43, pm_deg=75.571, fu_mhz=23.694, dc_gain_db=64.94, dc_phase_deg=-4.0935, sim_time_ns=0
cmfb fs_cold: pair_vds_margin_mv=604.83, pair1_vds_margin_mv=561.61, out_cm_v=1.1108, fu=2.5445e+07, ph_u=-106.46, pm_deg=73.535, fu_mhz=25.445, dc_gain_db=68.457, dc_phase_deg=-5.6932, sim_time_ns=0
cmfb fs_hot: pair_vds_margin_mv=669.66, pair1_vds_margin_mv=605.69, out_cm_v=1.0841, fu=2.3763e+07, ph_u=-106.48, pm_deg=73.519, fu_mhz=23.763, dc_gain_db=58.789, dc_phase_deg=-1.9961, sim_time_ns=0
cmfb ff_low_hot: pair_vds_margin_mv=531.15, pair1_vds_margin_mv=493.56, out_cm_v=1.0858, fu=2.9423e+07, ph_u=-107.54, pm_deg=72.459, fu_mhz=29.423, dc_gain_db=59.413, dc_phase_deg=-1.7107, sim_time_ns=0
cmfb ss_rlow_hot: pair_vds_margin_mv=383.39, pair1_vds_margin_mv=335.96, out_cm_v=1.1241, fu=3.0736e+07, ph_u=-107.02, pm_deg=72.985, fu_mhz=30.736, dc_gain_db=62.583, dc_phase_deg=-2.3858, sim_time_ns=0
cmfb ff_rhigh_cold: pair_vds_margin_mv=875.92, pair1_vds_margin_mv=853.49, out_cm_v=1.0948, fu=2.1776e+07, ph_u=-103.53, pm_deg=76.468, fu_mhz=21.776, dc_gain_db=70.675, dc_phase_deg=-8.6867, sim_time_ns=0
tank sf_cold: z_peak=75.097, f_peak=4.69e+09, f_peak_ghz=4.69, z_peak_ohm=75.097
tank sf_hot: z_peak=73.999, f_peak=4.575e+09, f_peak_ghz=4.575, z_peak_ohm=73.999
tank fs_cold: z_peak=88.147, f_peak=5.08e+09, f_peak_ghz=5.08, z_peak_ohm=88.147
tank fs_hot: z_peak=85.774, f_peak=4.965e+09, f_peak_ghz=4.965, z_peak_ohm=85.774
tank ff_low_hot: z_peak=81.134, f_peak=4.885e+09, f_peak_ghz=4.885, z_peak_ohm=81.134
tank ss_rlow_hot: z_peak=73.48, f_peak=4.56e+09, f_peak_ghz=4.56, z_peak_ohm=73.48
tank ff_rhigh_cold: z_peak=88.248, f_peak=5.15e+09, f_peak_ghz=5.15, z_peak_ohm=88.248
startup sf_cold: ia_final=1.5576e-05, ib_final=1.5576e-05, settle_en_ns=40.991, settle_ramp_ns=0, iref_ua=15.576, iref_ramp_ua=15.576, settle_ns=40.991, sim_time_ns=2100
startup sf_hot: ia_final=2.3197e-05, ib_final=2.3197e-05, settle_en_ns=43.282, settle_ramp_ns=0, iref_ua=23.197, iref_ramp_ua=23.197, settle_ns=43.282, sim_time_ns=2100
startup fs_cold: ia_final=1.6512e-05, ib_final=1.6512e-05, settle_en_ns=21.185, settle_ramp_ns=0, iref_ua=16.512, iref_ramp_ua=16.512, settle_ns=21.185, sim_time_ns=2100
startup fs_hot: ia_final=2.4353e-05, ib_final=2.4353e-05, settle_en_ns=47.099, settle_ramp_ns=0, iref_ua=24.353, iref_ramp_ua=24.353, settle_ns=47.099, sim_time_ns=2100
startup ff_low_hot: ia_final=2.5012e-05, ib_final=2.5012e-05, settle_en_ns=42.351, settle_ramp_ns=0, iref_ua=25.012, iref_ramp_ua=25.012, settle_ns=42.351, sim_time_ns=2100
startup ss_rlow_hot: ia_final=2.5321e-05, ib_final=2.5321e-05, settle_en_ns=52.763, settle_ramp_ns=0, iref_ua=25.321, iref_ramp_ua=25.321, settle_ns=52.763, sim_time_ns=2100
startup ff_rhigh_cold: ia_final=1.6354e-05, ib_final=1.6354e-05, settle_en_ns=29.777, settle_ramp_ns=0, iref_ua=16.354, iref_ramp_ua=16.354, settle_ns=29.777, sim_time_ns=2100
row crossing_gain, met on the schematic: 17.5743 dB (at least 12) at ff_low_hot; 7 values from 17.574 to 20.738
row crossing_wake_up, met on the schematic: 350.306 ns (at most 500) at sf_cold; 7 values from 149.51 to 350.31
row crossing_m13_headroom, met on the schematic: 301.457 mV (at least 250) at ss_rlow_hot; 7 values from 301.46 to 890.89
row crossing_latch_margin, met on the schematic: 0.356856 (at most 0.6) at fs_cold; 7 values from 0.26675 to 0.35686
row crossing_cmfb_phase_margin, met on the schematic: 72.4585 deg (at least 55) at ff_low_hot; 7 values from 72.459 to 77.214
row crossing_tank_peak, met on the schematic: 4.56 GHz (at least 4.41, at most 5.39) at ss_rlow_hot; 7 values from 4.56 to 5.15
```
