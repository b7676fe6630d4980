Schematic runs
==============

This file is written by `sh tools/record_runs.sh` from a make target.
It ran `signoff sim signoff/clover_mix.toml gain wake tank offset active cmfb stress --schematic -j 8 --out build/schematic` at commit 70ce576, on 2026-12-25; signoff sim exited 1.
The lines below are what `signoff sim` printed for each run and row.

```
gain tt: vref=0.072538, dpq_avg=3.9374e-05, dpq_mv=0.039374, sim_time_ns=200, cg_db=21.172
gain ss_cold: vref=0.056063, dpq_avg=3.323e-05, dpq_mv=0.03323, sim_time_ns=200, cg_db=21.786
gain ss_hot: vref=0.082914, dpq_avg=3.2583e-05, dpq_mv=0.032583, sim_time_ns=200, cg_db=20.121
gain ff_cold: vref=0.064321, dpq_avg=4.933e-05, dpq_mv=0.04933, sim_time_ns=200, cg_db=22.343
gain ff_hot: vref=0.094034, dpq_avg=4.7874e-05, dpq_mv=0.047874, sim_time_ns=200, cg_db=20.343
wake tt: t_supply_ns=163.85, t_iref_ns=28.546, t_m13a_ns=130.87, t_m13b_ns=130.87, t_gm_pair_ns=170.43, t_quad_op_ns=189.31, t_quad_on_ns=189.34, t_buffer_ns=163.95, t_if_cm_ns=175.59, idd_final_ma=3.6029, t_wake_ns=189.34, sim_time_ns=720
wake ss_cold: t_supply_ns=276.12, t_iref_ns=83.163, t_m13a_ns=174.39, t_m13b_ns=174.39, t_gm_pair_ns=291.71, t_quad_op_ns=319.97, t_quad_on_ns=319.97, t_buffer_ns=288.98, t_if_cm_ns=302.53, idd_final_ma=2.4572, t_wake_ns=319.97, sim_time_ns=720
wake ss_hot: t_supply_ns=226.81, t_iref_ns=22.449, t_m13a_ns=188.6, t_m13b_ns=188.62, t_gm_pair_ns=238.16, t_quad_op_ns=265.71, t_quad_on_ns=265.74, t_buffer_ns=186.48, t_if_cm_ns=224.16, idd_final_ma=3.4723, t_wake_ns=265.74, sim_time_ns=720
wake ff_cold: t_supply_ns=134.44, t_iref_ns=26.378, t_m13a_ns=95.638, t_m13b_ns=95.638, t_gm_pair_ns=126.81, t_quad_op_ns=157.86, t_quad_on_ns=157.86, t_buffer_ns=142.35, t_if_cm_ns=150.25, idd_final_ma=3.8444, t_wake_ns=157.86, sim_time_ns=720
wake ff_hot: t_supply_ns=131.96, t_iref_ns=36.301, t_m13a_ns=106.73, t_m13b_ns=106.73, t_gm_pair_ns=139.06, t_quad_op_ns=156.76, t_quad_on_ns=156.76, t_buffer_ns=103.65, t_if_cm_ns=136.68, idd_final_ma=5.291, t_wake_ns=156.76, sim_time_ns=720
active tt: vref=0.072538, idd=-0.0036033, t_avg=1.1575, t_peak=1.1775, p_avg=0.40196, op_avg=1.0907, on_avg=1.0907, ifp_avg=0.48783, ifn_avg=0.48783, vdd_avg=1.8, rep_avg=0.37577, itrans=0.0024337, iop=0.00048207, ion=0.00048207, ita=0.00073479, itb=0.00073479, idd_ma=3.6033, iref_ua=20.011, t_v=1.1575, m13_vsd_mv=622.49, p_v=0.40196, itrans_ma=2.4337, iquad_ma=0.48207, inject_pct=60.385, quad_share_err_pct=-0.95987, p_rep_mv=26.181, out_cm_v=1.0907, if_cm_v=0.48784, sim_time_ns=100
cmfb tt: pair_vds_mv=797.63, pair1_vds_mv=653.88, out_cm_v=1.0917, fu=3.4614e+07, ph_u=-106.94, pm_deg=73.06, fu_mhz=34.614, dc_gain_db=68.653, dc_phase_deg=-4.2918, sim_time_ns=0
cmfb ss_cold: pair_vds_mv=500.61, pair1_vds_mv=403.27, out_cm_v=1.099, fu=2.75e+07, ph_u=-103.16, pm_deg=76.84, fu_mhz=27.5, dc_gain_db=69.951, dc_phase_deg=-6.3881, sim_time_ns=0
cmfb ss_hot: pair_vds_mv=659.67, pair1_vds_mv=512.37, out_cm_v=1.0586, fu=2.5336e+07, ph_u=-104.08, pm_deg=75.921, fu_mhz=25.335, dc_gain_db=66.168, dc_phase_deg=-4.4669, sim_time_ns=0
cmfb ff_cold: pair_vds_mv=951.72, pair1_vds_mv=811.81, out_cm_v=1.1218, fu=4.81e+07, ph_u=-110.13, pm_deg=69.867, fu_mhz=48.1, dc_gain_db=69.859, dc_phase_deg=-3.4893, sim_time_ns=0
cmfb ff_hot: pair_vds_mv=1076.9, pair1_vds_mv=872.43, out_cm_v=1.1033, fu=4.0696e+07, ph_u=-109.74, pm_deg=70.262, fu_mhz=40.696, dc_gain_db=59.255, dc_phase_deg=-1.2098, sim_time_ns=0
active ss_cold: vref=0.056063, idd=-0.0024579, t_avg=1.1714, t_peak=1.1922, p_avg=0.33776, op_avg=1.0981, on_avg=1.0981, ifp_avg=0.42438, ifn_avg=0.42438, vdd_avg=1.62, rep_avg=0.28704, itrans=0.0016674, iop=0.0003404, ion=0.0003404, ita=0.00049333, itb=0.00049333, idd_ma=2.4579, iref_ua=15.466, t_v=1.1714, m13_vsd_mv=427.77, p_v=0.33776, itrans_ma=1.6674, iquad_ma=0.3404, inject_pct=59.172, quad_share_err_pct=2.0738, p_rep_mv=50.718, out_cm_v=1.0981, if_cm_v=0.42438, sim_time_ns=100
active ss_hot: vref=0.082914, idd=-0.0034729, t_avg=1.1853, t_peak=1.206, p_avg=0.42529, op_avg=1.0579, on_avg=1.0579, ifp_avg=0.43881, ifn_avg=0.43881, vdd_avg=1.62, rep_avg=0.42232, itrans=0.0023405, iop=0.0004635, ion=0.0004635, ita=0.00070673, itb=0.00070673, idd_ma=3.4729, iref_ua=22.873, t_v=1.1853, m13_vsd_mv=414.03, p_v=0.42529, itrans_ma=2.3405, iquad_ma=0.4635, inject_pct=60.393, quad_share_err_pct=-0.97972, p_rep_mv=2.9735, out_cm_v=1.0579, if_cm_v=0.43881, sim_time_ns=100
active ff_cold: vref=0.064321, idd=-0.0038449, t_avg=1.1398, t_peak=1.1588, p_avg=0.39738, op_avg=1.1205, on_avg=1.1205, ifp_avg=0.54033, ifn_avg=0.54033, vdd_avg=1.98, rep_avg=0.34642, itrans=0.002606, iop=0.00052014, ion=0.00052014, ita=0.00078286, itb=0.00078286, idd_ma=3.8449, iref_ua=17.744, t_v=1.1398, m13_vsd_mv=821.23, p_v=0.39738, itrans_ma=2.606, iquad_ma=0.52014, inject_pct=60.081, quad_share_err_pct=-0.2025, p_rep_mv=50.962, out_cm_v=1.1205, if_cm_v=0.54033, sim_time_ns=100
active ff_hot: vref=0.094034, idd=-0.0052914, t_avg=1.2072, t_peak=1.2243, p_avg=0.49073, op_avg=1.1021, on_avg=1.1021, ifp_avg=0.56563, ifn_avg=0.56563, vdd_avg=1.98, rep_avg=0.49347, itrans=0.00356, iop=0.00069192, ion=0.00069192, ita=0.0010881, itb=0.0010881, idd_ma=5.2914, iref_ua=25.941, t_v=1.2072, m13_vsd_mv=755.73, p_v=0.49073, itrans_ma=3.56, iquad_ma=0.69193, inject_pct=61.128, quad_share_err_pct=-2.8184, p_rep_mv=-2.736, out_cm_v=1.1021, if_cm_v=0.56563, sim_time_ns=100
stress tt: t_trip=1.2275e-07, t_trip_ns=122.75, ifp_pd=1.8303e-08, op_pd=7.5794e-07, p_pd=0.00032552, ta_pd=-2.7852e-08, lp_pd_min=-0.28185, lp_pd_max=0.28209, ifp_pd_mv=1.8303e-05, op_pd_mv=0.00075794, p_pd_mv=0.32553, ta_pd_mv=-2.7852e-05, lp_pd_min_mv=-281.85, lp_pd_max_mv=282.09, p_pulse=-0.044904, p_tail=-0.033895, start_m_pulse=0.91666, start_m_tail=0.87357, p_pulse_mv=-44.904, p_tail_mv=-33.895, start_m_pulse_mv=916.66, start_m_tail_mv=873.57, sim_time_ns=1000, stress_pd_v=1.8, stress_pd_mv=1800.2, stress_rise_v=1.8, stress_rise_mv=1804.5, stress_holdfall_v=1.81, stress_holdfall_mv=1814.3, stress_rerise_v=1.81 and 10 more
stress ss_cold: t_trip=1.7687e-07, t_trip_ns=176.87, ifp_pd=4.4318e-08, op_pd=5.0168e-08, p_pd=0.00019832, ta_pd=4.6239e-09, lp_pd_min=-0.28372, lp_pd_max=0.28414, ifp_pd_mv=4.4318e-05, op_pd_mv=5.0168e-05, p_pd_mv=0.19832, ta_pd_mv=4.6239e-06, lp_pd_min_mv=-283.71, lp_pd_max_mv=284.14, p_pulse=-0.086961, p_tail=-0.087024, start_m_pulse=1.0045, start_m_tail=0.96779, p_pulse_mv=-86.961, p_tail_mv=-87.024, start_m_pulse_mv=1004.5, start_m_tail_mv=967.79, sim_time_ns=1000, stress_pd_v=1.62, stress_pd_mv=1620, stress_rise_v=1.62, stress_rise_mv=1623.9, stress_holdfall_v=1.68, stress_holdfall_mv=1676.7, stress_rerise_v=1.67 and 10 more
stress ss_hot: t_trip=1.3488e-07, t_trip_ns=134.88, ifp_pd=1.7456e-07, op_pd=1.3651e-05, p_pd=0.00014403, ta_pd=6.3957e-08, lp_pd_min=-0.28386, lp_pd_max=0.28386, ifp_pd_mv=0.00017456, op_pd_mv=0.013651, p_pd_mv=0.14403, ta_pd_mv=6.3957e-05, lp_pd_min_mv=-283.86, lp_pd_max_mv=283.86, p_pulse=-0.011712, p_tail=-0.0046745, start_m_pulse=0.79504, start_m_tail=0.74887, p_pulse_mv=-11.712, p_tail_mv=-4.6745, start_m_pulse_mv=795.04, start_m_tail_mv=748.87, sim_time_ns=1000, stress_pd_v=1.62, stress_pd_mv=1620.3, stress_rise_v=1.62, stress_rise_mv=1624.7, stress_holdfall_v=1.63, stress_holdfall_mv=1629.8, stress_rerise_v=1.63 and 10 more
stress ff_cold: t_trip=1.1223e-07, t_trip_ns=112.23, ifp_pd=-3.6176e-09, op_pd=9.2174e-08, p_pd=0.00021592, ta_pd=-1.1597e-08, lp_pd_min=-0.27931, lp_pd_max=0.27977, ifp_pd_mv=-3.6176e-06, op_pd_mv=9.2174e-05, p_pd_mv=0.21591, ta_pd_mv=-1.1597e-05, lp_pd_min_mv=-279.31, lp_pd_max_mv=279.77, p_pulse=-0.083214, p_tail=-0.073775, start_m_pulse=1.0435, start_m_tail=1.0071, p_pulse_mv=-83.213, p_tail_mv=-73.775, start_m_pulse_mv=1043.5, start_m_tail_mv=1007.1, sim_time_ns=1000, stress_pd_v=1.98, stress_pd_mv=1980.1, stress_rise_v=1.98, stress_rise_mv=1984.2, stress_holdfall_v=1.99, stress_holdfall_mv=1994.1, stress_rerise_v=1.98 and 10 more
stress ff_hot: t_trip=9.7307e-08, t_trip_ns=97.307, ifp_pd=1.7388e-07, op_pd=0.00034891, p_pd=-1.9204e-05, ta_pd=8.5583e-09, lp_pd_min=-0.27942, lp_pd_max=0.2793, ifp_pd_mv=0.00017388, op_pd_mv=0.34891, p_pd_mv=-0.019204, ta_pd_mv=8.5584e-06, lp_pd_min_mv=-279.42, lp_pd_max_mv=279.3, p_pulse=-0.00014496, p_tail=-1.9816e-05, start_m_pulse=0.80817, start_m_tail=0.76221, p_pulse_mv=-0.14496, p_tail_mv=-0.019816, start_m_pulse_mv=808.17, start_m_tail_mv=762.21, sim_time_ns=1000, stress_pd_v=1.98, stress_pd_mv=1980.2, stress_rise_v=1.99, stress_rise_mv=1985.2, stress_holdfall_v=1.99, stress_holdfall_mv=1985.1, stress_rerise_v=1.98 and 10 more
tank tt: z_peak=78.232, f_peak=5.445e+09, f_peak_ghz=5.445, z_peak_ohm=78.232
tank ss_cold: z_peak=74.943, f_peak=5.175e+09, f_peak_ghz=5.175, z_peak_ohm=74.943
tank ss_hot: z_peak=74.478, f_peak=5.14e+09, f_peak_ghz=5.14, z_peak_ohm=74.478
tank ff_cold: z_peak=79.644, f_peak=5.77e+09, f_peak_ghz=5.77, z_peak_ohm=79.644
tank ff_hot: z_peak=80.306, f_peak=5.735e+09, f_peak_ghz=5.735, z_peak_ohm=80.306
row conversion_gain_typical, met on the schematic: 21.1719 dB (at least 12) at tt
row conversion_gain, met on the schematic: 20.1207 dB (at least 12) at ss_hot; 5 values from 20.121 to 22.343
row wake_up, met on the schematic: 319.974 ns (at most 500) at ss_cold; 5 values from 156.76 to 319.97
row active_current, met on the schematic: 3.60335 mA (at most 4) at tt
row cmfb_phase_margin, met on the schematic: 69.8674 deg (at least 55) at ff_cold; 5 values from 69.867 to 76.84
row offset_sigma, met on the schematic: 5.98574 mV (at most 10) at tt, sigma of 30 samples
row m13_headroom, met on the schematic: 414.033 mV (at least 250) at ss_hot; 5 values from 414.03 to 821.23
row quad_share, met on the schematic: -2.8184 % (at least -30, at most 30) at ff_hot; 5 values from -2.8184 to 2.0738
row quad_current_p, met on the schematic: 16.5512 % (at most 30) at tt, 3sigma of 30 samples; 2 values from -14.314 to 16.551
row quad_current_q, met on the schematic: 19.62937 % (at most 30) at tt, 3sigma of 30 samples; 2 values from -16.037 to 19.629
row device_stress_powerdown, met on the schematic: 1.98 V (at most 1.98) at ff_cold; 5 values from 1.62 to 1.98
row device_stress_active, met on the schematic: 1.98 V (at most 1.98) at ff_cold; 5 values from 1.62 to 1.98
row device_stress, missed on the schematic: 1.99 V (at most 1.98) at ff_cold; 5 values from 1.63 to 1.99, 2 outside
row tank_peak, missed on the schematic: 5.77 GHz (at least 4.41, at most 5.39) at ff_cold; 5 values from 5.14 to 5.77, 3 outside
```
