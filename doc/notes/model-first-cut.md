Model first cut
===============

The first runs of `model/clover_model.py` at tt and ss_hot went wrong in four
ways before the model agreed with the transistors. Each is kept here with its
cause and fix.

## Overdrive of the switches

The first cut took Vov as VGS - VTH of one quad finger, read from the kit's
model at the quad's balance bias. That figure is -7 mV at tt, because the
switches sit in moderate inversion (gm/ID about 14), and the formula's
switching term then came out at 0 dB. The model now takes Vov as 2 ID / gm of
the same finger, the overdrive that a square-law device with that gm/ID would
have (126 mV at tt, 143 mV at ss_hot). With it the switching term is -0.96 dB
at tt, close to the -0.9 dB of the gain budget.

A DC sweep of the quad's differential output against a static LO deflection
was also tried. Its slope at balance is the change of the output with the
tail current, not the steering of one pair, and gave 235 mV. It was dropped.

## Fits in amperes

The odd polynomial fits were first made in volts and amperes. The fifth and
seventh powers of sub-milliampere currents fell under the least-squares
solver's cut-off, so the higher terms were dropped without a word and the
cubic term of the load and buffer depended on the fit span (1.10 to 1.30 mA
intercept at ss_hot for spans of 0.1 to 0.4 mA). The fit is now made in
x / span. The order-7 fit over 0.4 mA then reads 1.33 mA at ss_hot, within
0.1 dB of the order-5 and order-7 fits over 0.1 and 0.2 mA. An order-5 fit
over 0.4 mA reads 1.14 mA, so the model fits to order 7.

The first two-tone reader divided each product by the magnitude of the sum of
the two fundamental phasors, not by the mean of their magnitudes. A unit test
with a delayed synthetic signal caught it (0.25 dB off).

## ngspice mode

Run by hand, outside `signoff`, the deck of the gain testbench gave 19.34 dB at
tt against 19.70 dB from `signoff sim`. `signoff` runs ngspice with
`ngbehavior=hsa` through `SPICE_USERINIT_DIR`, and the kit's models need it.
The model and agree runs inherit that setting and now fail when it is not
set.

## Quad linearity at the LO peak alone

The first static two-tone held the quad at the LO peak. The model's IIP3 at tt
was -3.6 dBm against -4.9 dBm from the transistor two-tone. A diagnostic copy
of the two-tone testbench with ammeters at the quad drains (run at tt and
ss_hot, 10 mV per tone, not kept) put the quad output current's third-order
products at 59.3 dBc at tt and 65.1 dBc at ss_hot, so the quad and pair stage
reach -3.8 dBm at tt and -0.9 dBm at ss_hot on the transistors. The static
runs now cover four LO phases over a quarter period, weighted by sin(theta)
as the LO fundamental weights them. That moved the model to -3.9 dBm at tt
and -6.3 dBm at ss_hot. The remaining difference at tt is discussed in the
datasheet.

## IF-side noise referred through twice the transimpedance

The IF-side densities (load, RL, CMFB amplifier, buffer) are referred to the
quad's differential output current through the IF transimpedance of the
blocks run. The first cut divided them by twice that transimpedance squared,
because the test current into OP and ON counts twice in the quad's
differential current and was counted a second time. The IF side was read
6 dB low. A reading of the code found it after the first CI run with the
model, and a unit test with known densities now holds the referral. The noise
figure estimate rose by 0.36 dB at tt (8.45 to 8.81 dB) and by 0.46 dB at
ss_hot (9.18 to 9.64 dB), and the loads ML1 and ML2 became the third largest
contributor (10% at tt) in place of the injection pair.
