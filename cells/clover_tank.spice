* ----------------------------------------------------------------------------
* clover_tank.spice    tail inductor LT and coupling capacitors
* ----------------------------------------------------------------------------

.subckt clover_tank TA TB T VSS

* coupling, one capacitor per injection source
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 22 Ohm at 2.45 GHz, keeps TA and TB joined for RF
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ as CTA

* LT, lumped with Q = 10 at 4.9 GHz
* 1.3 nH puts the peak at T about 2% above 4.9 GHz at tt on the schematic,
* so that the extracted core's 22 fF on each of TA and TB brings it near.
LT  T  LTR 1.3n
RLT LTR VSS 4.0

.ends clover_tank
