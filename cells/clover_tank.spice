* ----------------------------------------------------------------------------
* clover_tank.spice    tail inductor LT and coupling capacitors
* ----------------------------------------------------------------------------

.subckt clover_tank TA TB VSS

* coupling, one capacitor per injection source
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 22 Ohm at 2.45 GHz, keeps TA and TB joined for RF
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ as CTA

* LT, lumped with Q = 10 at 4.9 GHz
LT  T  LTR 1.5n
RLT LTR VSS 4.6

.ends clover_tank
