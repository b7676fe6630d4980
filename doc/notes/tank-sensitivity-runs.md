Tank sensitivity to the M13 junctions
=====================================

This note is written by `make tank-sensitivity` (tools/tank_sensitivity.sh).
It ran `signoff sim signoff/clover_mix.toml tank tankcm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit 0042092,
on 2026-12-24, on three copies of the tracked tree whose XM13A and XM13B
junction areas and perimeters (ad, as, pd, ps) were scaled by 0.5 1 1.5.
The core is extracted from the drawn layout, and the other blocks are schematics.
The lines below are what `signoff sim` printed for each run and row.

## Junctions times 0.5

```
XM13A TA    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=888 L=1 nf=74 ad=64.38 as=66.12 pd=454.73 ps=467.02
XM13B TB    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=888 L=1 nf=74 ad=64.38 as=66.12 pd=454.73 ps=467.02

tank tt: z_peak=78.704, f_peak=4.915e+09, f_peak_ghz=4.915, z_peak_ohm=78.704
tank ss_cold: z_peak=75.427, f_peak=4.67e+09, f_peak_ghz=4.67, z_peak_ohm=75.427
tank ss_hot: z_peak=75.52, f_peak=4.65e+09, f_peak_ghz=4.65, z_peak_ohm=75.52
tank ff_cold: z_peak=79.453, f_peak=5.2e+09, f_peak_ghz=5.2, z_peak_ohm=79.453
tank ff_hot: z_peak=80.888, f_peak=5.185e+09, f_peak_ghz=5.185, z_peak_ohm=80.888
tankcm tt: zcm_tank_ohm=80.719, zcm_open_ohm=73.686, zcm_ratio_db=0.79181, sim_time_ns=0
tankcm ss_cold: zcm_tank_ohm=90.792, zcm_open_ohm=80.753, zcm_ratio_db=1.0178, sim_time_ns=0
tankcm ss_hot: zcm_tank_ohm=90.369, zcm_open_ohm=81.548, zcm_ratio_db=0.8921, sim_time_ns=0
tankcm ff_cold: zcm_tank_ohm=63.79, zcm_open_ohm=62.35, zcm_ratio_db=0.19837, sim_time_ns=0
tankcm ff_hot: zcm_tank_ohm=68.054, zcm_open_ohm=66.778, zcm_ratio_db=0.16444, sim_time_ns=0
row tank_peak, met on the schematic: 5.2 GHz (at least 4.41, at most 5.39) at ff_cold; 5 values from 4.65 to 5.2
row tank_cm_ratio, met on the schematic: 0.164439 dB (at least 0) at ff_hot; 5 values from 0.16444 to 1.0178
```

## Junctions times 1

```
XM13A TA    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=888 L=1 nf=74 ad=128.76 as=132.24 pd=909.46 ps=934.04
XM13B TB    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=888 L=1 nf=74 ad=128.76 as=132.24 pd=909.46 ps=934.04

tank tt: z_peak=74.633, f_peak=4.855e+09, f_peak_ghz=4.855, z_peak_ohm=74.633
tank ss_cold: z_peak=71.408, f_peak=4.61e+09, f_peak_ghz=4.61, z_peak_ohm=71.408
tank ss_hot: z_peak=71.03, f_peak=4.585e+09, f_peak_ghz=4.585, z_peak_ohm=71.03
tank ff_cold: z_peak=76.08, f_peak=5.135e+09, f_peak_ghz=5.135, z_peak_ohm=76.08
tank ff_hot: z_peak=76.963, f_peak=5.115e+09, f_peak_ghz=5.115, z_peak_ohm=76.963
tankcm tt: zcm_tank_ohm=80.808, zcm_open_ohm=73.606, zcm_ratio_db=0.81074, sim_time_ns=0
tankcm ss_cold: zcm_tank_ohm=89.653, zcm_open_ohm=80.692, zcm_ratio_db=0.91467, sim_time_ns=0
tankcm ss_hot: zcm_tank_ohm=89.27, zcm_open_ohm=81.472, zcm_ratio_db=0.79398, sim_time_ns=0
tankcm ff_cold: zcm_tank_ohm=64.528, zcm_open_ohm=62.272, zcm_ratio_db=0.30915, sim_time_ns=0
tankcm ff_hot: zcm_tank_ohm=68.94, zcm_open_ohm=66.687, zcm_ratio_db=0.28857, sim_time_ns=0
row tank_peak, met on the schematic: 4.585 GHz (at least 4.41, at most 5.39) at ss_hot; 5 values from 4.585 to 5.135
row tank_cm_ratio, met on the schematic: 0.28857 dB (at least 0) at ff_hot; 5 values from 0.28857 to 0.91467
```

## Junctions times 1.5

```
XM13A TA    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=888 L=1 nf=74 ad=193.14 as=198.36 pd=1364.19 ps=1401.06
XM13B TB    pbias VDD VDD sky130_fd_pr__pfet_01v8 W=888 L=1 nf=74 ad=193.14 as=198.36 pd=1364.19 ps=1401.06

tank tt: z_peak=67.611, f_peak=4.745e+09, f_peak_ghz=4.745, z_peak_ohm=67.611
tank ss_cold: z_peak=64.44, f_peak=4.51e+09, f_peak_ghz=4.51, z_peak_ohm=64.44
tank ss_hot: z_peak=63.649, f_peak=4.485e+09, f_peak_ghz=4.485, z_peak_ohm=63.649
tank ff_cold: z_peak=69.924, f_peak=5.025e+09, f_peak_ghz=5.025, z_peak_ohm=69.924
tank ff_hot: z_peak=70.164, f_peak=4.995e+09, f_peak_ghz=4.995, z_peak_ohm=70.164
tankcm tt: zcm_tank_ohm=80.154, zcm_open_ohm=73.48, zcm_ratio_db=0.75514, sim_time_ns=0
tankcm ss_cold: zcm_tank_ohm=87.79, zcm_open_ohm=80.598, zcm_ratio_db=0.74235, sim_time_ns=0
tankcm ss_hot: zcm_tank_ohm=87.55, zcm_open_ohm=81.356, zcm_ratio_db=0.63728, sim_time_ns=0
tankcm ff_cold: zcm_tank_ohm=65.512, zcm_open_ohm=62.144, zcm_ratio_db=0.45848, sim_time_ns=0
tankcm ff_hot: zcm_tank_ohm=70.009, zcm_open_ohm=66.545, zcm_ratio_db=0.44077, sim_time_ns=0
row tank_peak, met on the schematic: 4.485 GHz (at least 4.41, at most 5.39) at ss_hot; 5 values from 4.485 to 5.025
row tank_cm_ratio, met on the schematic: 0.440768 dB (at least 0) at ff_hot; 5 values from 0.44077 to 0.75514
```
