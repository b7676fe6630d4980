* ----------------------------------------------------------------------------
* clover_tank.spice    tail inductor LT and coupling capacitors
* ----------------------------------------------------------------------------

.subckt clover_tank TA TB T VSS

* coupling, one capacitor per injection source
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 22 Ohm at 2.45 GHz, keeps TA and TB joined for RF
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ as CTA

* LT, lumped with Q = 10 at 4.9 GHz
* 1.33 nH centres the peak at T between the corners and crossings with the
* core extracted (4.62 to 5.20 GHz), about 1.5% above 4.9 GHz at tt.
LT  T  LTR 1.33n
RLT LTR VSS 4.1

.ends clover_tank
