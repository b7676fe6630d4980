* ----------------------------------------------------------------------------
* clover_tank.spice    tail inductor LT with its tuning and coupling capacitors
* ----------------------------------------------------------------------------

.subckt clover_tank TA TB T VSS

* coupling, one capacitor per injection source
XCTA TA T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, 22 Ohm at 2.45 GHz, keeps TA and TB joined for RF
XCTB TB T sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ as CTA

* LT, lumped with Q = 10 at 4.9 GHz
* LT resonates with about 2.1 pF at tt. CT holds 1.1 pF of it; the rest is
* the junctions at TA and TB (M13A and M13B drains, the injection pair's
* wells) and the drawn bias's TA and TB wiring, 0.2 pF a side. LT is 0.52 nH,
* a value that an off-core spiral or a short bond wire reaches with a Q of 10.
XCT T   VSS sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ 1.1 pF, the tank's tuning capacitance; 1.5 pF before the bias was drawn
LT  T   LTR 0.52n
RLT LTR VSS 1.6

.ends clover_tank
