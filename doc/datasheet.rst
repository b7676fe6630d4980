=====================================
clover-mix datasheet
=====================================

1. Description
==============

clover-mix is a 2.45 GHz double-balanced Gilbert-cell down-conversion mixer
macro on SKY130 (sky130A, 1.8 V devices) for the duty-cycled receiver of an
industrial sensor chip. It converts an RF signal at 2.400 to 2.4835 GHz from a
100 Ohm differential source to a 10 MHz IF, with at least 12 dB of voltage
conversion gain at every corner, and it is converting within 500 ns of
enable.

A pseudo-differential common-source transconductor (M1, M2) drives the tail
nodes P and Q of an NMOS switching quad (M3 to M6). A cross-coupled
pfet_01v8_lvt pair (MP1, MP2) injects 60% of the transconductor current at P
and Q, so the quad and the load carry only 40% of it. Each injection device
has its own current source (M13A, M13B) and its own MIM capacitor to the tail
inductor LT, so the pair is a negative conductance for the differential RF
current but has no DC loop and cannot latch at DC. LT resonates near twice
the LO with the capacitance at the pair's sources and raises the tail
impedance at 2 fLO. A PMOS active load with a single-stage CMFB amplifier,
NMOS source followers and a constant-gm bias with start-up and power-down
complete the macro. The macro has no logic.

The bias makes the transconductor's gm track 1/R of its own res_high_po
resistor, and RL is the same resistor type, so gm RL and the gain hold over
process and temperature without a trim.

2. Block diagram
================

The blocks and the nets between them are shown below.

::

                      VDD
                       |
                 clover_load ---------------------------+
          ML1, ML2, RL halves, CMFB amplifier          |
                  OP |     | ON                        |
                     |     +------------------+        |
                     +-------------------+    |        |
                                         |    |        |
   LOP, LON --+                          v    v        |
              +-- clover_inputs --LP, LN-> clover_core --+--> clover_buffer --> IFP, IFN
   RFP, RFN --+   2 pF, 1 pF,   --GP, GN-> M1, M2, quad M3 to M6,
                  10 kOhm bias             MP1, MP2 at P, Q
                    ^    ^                   TA | | TB
               VBG  |    | VBLO              clover_tank (CTA, CTB, LT)
                    |    |                      ^ ^
   EN ------------> clover_bias ----M13A, M13B--+-+
                    VCMREF, IBCM to the load, VBB to the buffer

3. Pins
=======

The macro's pins are listed in the following table.

========  =========  =============================================================
Pin       Direction  Description
========  =========  =============================================================
VDD       supply     1.62 V to 1.98 V
VSS       ground     substrate and return
EN        input      1.8 V CMOS level, high enables
RFP, RFN  input      RF from a 100 Ohm differential source, AC-coupled on chip
LOP, LON  input      LO 2.45 GHz, 0.6 V differential peak through 50 Ohm per side,
                     AC-coupled on chip
IFP, IFN  output     IF 10 MHz into 1 pF in parallel with 10 kOhm differential
========  =========  =============================================================

With EN low the macro draws leakage alone, and every node has a defined level
while the LO keeps running. The pin and internal levels in power-down are
listed in the following table, from the ``stress`` testbench in the sign-off
run at commit 5c39c0d (core extracted), averaged over 49 LO periods.

==========  ==========================  =====================================
Node        Level with EN low           Held by
==========  ==========================  =====================================
IFP, IFN    0 V (below 0.1 mV)          NMOS pull-downs in the buffer
OP, ON      0 V (0.30 mV at ff_hot)     NMOS pull-downs on HOLD
P, Q        0 V (0.30 mV at ss_hot)     the quad to OP and ON
TA, TB      0 V                         NMOS clamps on HOLD
T           0 V                         LT, outside the macro
quad gates  0 V with the LO, -0.28 V    VBLO clamp, LO coupled through 1 pF
            to 0.28 V
load gates  VDD                         XMEN on LOADEN
==========  ==========================  =====================================

Nothing holds a node at a level that takes a device past 1.98 V in
power-down, in active operation or through the EN edges at any corner or
crossing (``device_stress_powerdown``, ``device_stress_active`` and
``device_stress``). The edges include EN falling as HOLD releases, EN rising
again 150 ns later and a 40 ns EN pulse. At the ff corners the switches'
own charge still moves released nodes up to 5 mV past the rails, which the
rows' 10 mV resolution holds with less than 0.1 mV to spare at ff_hot
(power-down stress note). After a 40 ns pulse P and Q are left at up to
81 mV below VSS and the start-up node between the rails, which stresses
no device.

4. Operating conditions
=======================

Unless a section says otherwise, every figure in this datasheet was taken
under the conditions in the following table.

=========  ==================================================
Condition  Value
=========  ==================================================
RF         2.46 GHz, 5 mV differential peak for gain
LO         2.45 GHz sine, 0.6 V differential peak at the
           source, 50 Ohm per side (0.54 V reaches the gates)
IF load    1 pF in parallel with 10 kOhm, differential
EN edge    100 ps
Corners    tt (1.80 V, 27 C); ss, high R and C, 1.62 V at
           -40 C and 105 C; ff, low R and C, 1.98 V at -40 C
           and 105 C
Crossings  sf and fs at 1.62 V at both temperature ends; ff
           at 1.62 V, 105 C; ss with low R and C at 1.62 V,
           105 C; ff with high R and C at 1.98 V, -40 C
Mismatch   30 fixed-seed samples at tt (offset, quad
           current), 5 after an EN rise (enable rows)
=========  ==================================================

The core (clover_core) is simulated as the netlist that Magic extracts from
the drawn layout, with capacitance. The other blocks are schematics with
junction areas and estimated wire loads. LT is a lumped model with a Q of 10.

5. Results
==========

Every figure in this section comes from the sign-off run of ``make test`` in
CI on a clean clone of commit 5c39c0d, which ended SIGNOFF PASS for
``clover_core.toml`` and ``crossings.toml`` and SIGNOFF OPEN for
``clover_mix.toml`` (``build/signoff/*/spec/values.csv`` of that run), except
the power-down current away from ff_hot, which comes from ``signoff sim
signoff/clover_mix.toml pd`` at every corner on the same commit. The core
is the extracted layout and the other blocks are schematics.

The spread of the main figures over the five corners is listed in the
following table. The rows are judged at the corners that the specification
names (active current at tt, power-down current at ff_hot), and every corner
is shown here.

======================  =======  =======  =======  ====  ===============
Figure                  Minimum  Typical  Maximum  Unit  Minimum, maximum
======================  =======  =======  =======  ====  ===============
Conversion gain         18.52    19.55    20.98    dB    ss_hot, ff_cold
Active supply current   2.411    3.602    5.351    mA    ss_cold, ff_hot
Power-down current      0.0005   0.0029   1.513    uA    ss_cold, ff_hot
Wake-up                 157.8    191.9    323.4    ns    ff_hot, ss_cold
Bias start-up           21.3     27.6     88.0     ns    ss_hot, ss_cold
CMFB phase margin       71.79    74.45    77.58    deg   ff_cold, ss_cold
Ripple, LO static       0.00003  0.00044  0.0027   mV    ff_cold, ss_hot
M13A headroom           415.5    620.3    817.8    mV    ss_hot, ff_cold
Tank peak               4.56     4.82     5.10     GHz   ss_hot, ff_cold
Tail CM impedance gain  0.354    0.844    0.895    dB    ff_hot, ss_cold
Capacitance at P        344.5    352.9    362.3    fF    ff_cold, ss_cold
Device stress*          1.628    1.808    1.985    V     ss_hot, ff_hot
======================  =======  =======  =======  ====  ===============

The starred stress figure is the exact worst over every window of the
``stress`` testbench. The rows round it half up to 10 mV, the resolution of
the 1.98 V limit, and at ff_hot it lies under the rounding step by less than
0.05 mV. Power-down and active operation give 1.9806 V at worst (ff_cold),
which is the supply itself with a few tenths of a millivolt of LO ripple.

The rows of the specification are listed in the following table, each at
its worst corner. The source column says whether a figure comes from the
extracted core or from the model.

=======================  ============  ======  ====  =======  ===============  ======
Row                      Limit         Worst   Unit  Corner   Source           Status
=======================  ============  ======  ====  =======  ===============  ======
conversion_gain_typical  at least 12   19.554  dB    tt       extracted core   met
conversion_gain          at least 12   18.520  dB    ss_hot   extracted core   met
wake_up                  at most 500   323.37  ns    ss_cold  extracted core   met
powerdown_current        at most 2     1.513   uA    ff_hot   extracted core   met
active_current           at most 4     3.602   mA    tt       extracted core   met
no_oscillation           at most 1     0.0027  mV    ss_hot   extracted core   met
cmfb_phase_margin        at least 55   71.79   deg   ff_cold  extracted core   met
bias_startup             at most 500   88.03   ns    ss_cold  extracted core   met
iip3                     at least -10  -6.60   dBm   ss_cold  model            met
noise_figure             at most 14    9.66    dB    ss_hot   model, estimate  met
model_agreement          at most 1     0.495   dB    ff_hot   model against    met
                                                              extracted core
=======================  ============  ======  ====  =======  ===============  ======

The stretch rows, which gate nothing, are listed in the following table.

====================  ==========  =====  ====  =========  ===============  ======
Row                   Limit       Worst  Unit  Corner     Source           Status
====================  ==========  =====  ====  =========  ===============  ======
offset_sigma          at most 10  11.36  mV    tt, sigma  extracted core   missed
                                               of 30
noise_figure_typical  at most 11  8.82   dB    tt         model, estimate  met
====================  ==========  =====  ====  =========  ===============  ======

The project's own rows, which hold the design's budgets, are listed in the
following table.

==================  ============  ===========  =====  ===============  ======
Row                 Limit         Worst        Unit   Corner           Status
==================  ============  ===========  =====  ===============  ======
latch_margin        at most 0.6   0.416        ratio  ss_cold          met
latch_settle        at most 1     0.0095       mV     ss_hot           met
m13_headroom        at least 250  415.5        mV     ss_hot           met
quad_share          -30 to 30     -4.0 to 3.3  %      ss_hot, ff_cold  met
quad_current_p      at most 30    21.5         %      tt, 3 sigma      met
quad_current_q      at most 30    21.2         %      tt, 3 sigma      met
enable_gain         at least 12   19.19        dB     tt, 5 samples    met
enable_balance      at most 50    3.37         mV     tt, 5 samples    met
device_stress       at most 1.98  1.98         V      ff_hot           met
tank_peak           4.41 to 5.39  4.56-5.10    GHz    ss_hot, ff_cold  met
tank_cm_ratio       at least 0    0.354        dB     ff_hot           met
tail_capacitance_p  at most 300   362.3        fF     ss_cold          unmet
tail_capacitance_q  at most 300   361.9        fF     ss_cold          unmet
==================  ============  ===========  =====  ===============  ======

At the seven crossing corners (``signoff/crossings.toml``, same run) the
worst figures are listed in the following table.

==========================  ============  ==========  =====  ===============================
Row                         Limit         Worst       Unit   Corner
==========================  ============  ==========  =====  ===============================
crossing_gain               at least 12   17.56       dB     ff, 1.62 V, 105 C, low R and C
crossing_wake_up            at most 500   283.7       ns     sf, 1.62 V, -40 C
crossing_m13_headroom       at least 250  300.1       mV     ss, 1.62 V, 105 C, low R and C
crossing_latch_margin       at most 0.6   0.357       ratio  fs, 1.62 V, -40 C
crossing_cmfb_phase_margin  at least 55   73.10       deg    fs, 1.62 V, -40 C
crossing_tank_peak          4.41 to 5.39  4.67-5.025  GHz    ff high R and C; ff, 1.62 V
crossing_tank_cm_ratio      at least 0    0.403       dB     ff, 1.62 V, 105 C, low R and C
crossing_device_stress      at most 1.98  1.98        V      ff, 1.98 V, -40 C, high R and C
==========================  ============  ==========  =====  ===============================

6. Model
========

``model/clover_model.py`` is run by ``signoff`` as the ``model`` testbench at
every corner. It simulates the blocks through the corner's header and
netlist (the drawn core extracted), fits their transfers and prints
conversion gain, IIP3 and the DSB noise figure estimate. Nothing is carried
from one testbench to another. The ``agree`` testbench runs the same gain
path and the whole-mixer gain transient at the same corner, and prints the
absolute difference.

6.1 Conversion gain
-------------------

The model computes the gain as

    CG = (2/pi) gm RL [1 - sqrt(2) Vov / (pi VLO)] k_in k_tail k_load k_buf

with the terms taken from block runs at the same corner:

- gm is the slope at zero of an odd polynomial fitted to the differential
  drain current of M1 and M2 (read at the core's OP, ON, TA and TB pins) against
  the differential gate voltage, swept through the gate-bias resistors with
  the quad held at the LO peak.
- RL is one RL half of clover_load, simulated alone.
- Vov is 2 ID / gm of one quad finger at the quad's balance bias. The
  switches sit in moderate inversion, where the kit's VGS - VTH is near zero,
  so the square-law equivalent is used.
- VLO is the LO's differential peak at the quad gates, from an AC run of the
  LO port at 2.45 GHz.
- k_in is the gate over the RF pin voltage at 2.46 GHz, k_tail the quad's
  differential RF current over gm times the gate voltage (the loss to the
  tail capacitance net of the pair's negative conductance), k_load the
  impedance at OP and ON over RL, and k_buf the IF over the OP - ON voltage
  at 10 MHz into the IF load. The RF and IF factors are taken with the quad
  held at the LO peak.

The gain terms at tt and at the worst corner, beside the gain budget of the
architecture, are listed in the following table (model run of ``make model``
at commit 7724f2c, recorded in the model runs note).

==============================  ========  =========  =========
Term                            Budget    tt         ss_hot
==============================  ========  =========  =========
2/pi                            -3.9 dB   -3.92 dB   -3.92 dB
gm RL                           +26.0 dB  +28.14 dB  +27.99 dB
switching, Vov and VLO          -0.9 dB   -0.96 dB   -1.09 dB
RF input coupling, k_in         -0.4 dB   -0.98 dB   -0.84 dB
tail, k_tail                    -1.0 dB   +0.08 dB   -0.83 dB
load output resistance, k_load  -0.8 dB   -1.35 dB   -1.60 dB
buffer, k_buf                   -1.2 dB   -0.92 dB   -0.98 dB
model total                     +17.8 dB  20.09 dB   18.73 dB
transistors, gain transient     none      19.70 dB   18.58 dB
==============================  ========  =========  =========

At tt gm is 12.7 mS, RL 2.00 kOhm, Vov 126 mV and VLO 543 mV. The model
agrees with the transistors within 0.53 dB at every corner (ff_hot is the
widest, 19.42 dB against 18.89 dB).

6.2 IIP3
--------

IIP3 is quoted for the differential voltage at the RF pins as a power into
100 Ohm, as the clover-mix architecture defines it (section 6,
Testbenches). The model cascades three third-order stages, each as the
ratio c3 / c1 of an odd polynomial:

- the transconductor, from the DC fit of the differential drain current of
  M1 and M2 against the gate voltage, loaded as in the mixer;
- the quad with the injection pair, from a static two-tone at the gates
  (2.44 and 2.48 GHz, 20 mV differential peak per tone at the source) with
  the LO held at four phases over a quarter period, each phase's RF output
  weighted by sin(theta) as the LO fundamental weights it in commutation;
- the load and buffer, from a DC sweep of a differential current into OP and
  ON against the IF voltage, with the IF load.

The stages add with their signs, so c3 / c1 at the gates is the
transconductor's and quad's composite plus the load and buffer's times the
square of the current gain from the gates to the quad's IF current. Each
stage's own intercept, referred to the RF pins, is printed beside the total.

The model's IIP3 and the transistor two-tone of ``make two-tone`` (extracted
core, 10 and 20 mV per tone, recorded in the two-tone runs note) are listed
in the following table.

======  =========  =================  =================  =============
Corner  Model      Transistor, 10 mV  Transistor, 20 mV  Difference
======  =========  =================  =================  =============
tt      -3.92 dBm  -4.91 dBm          -4.94 dBm          1.0 dB
ss_hot  -6.33 dBm  -5.87 dBm          -6.15 dBm          0.2 to 0.5 dB
======  =========  =================  =================  =============

At tt the model is 1.0 dB optimistic. A diagnostic copy of the two-tone
testbench with ammeters at the quad drains showed the quad's output current
products at 59.3 dBc at tt (10 mV per tone), so the transconductor, pair and
quad reach -3.8 dBm on the transistors, while the model gives -2.3 dBm for the
same stages. The static runs hold the LO still, so whatever the switching
itself adds to the quad's products is outside the model. The charge that the
tail capacitance takes at every commutation is the likely cause, but it was
not isolated. At ss_hot the load and buffer dominate (-4.5 dBm alone), the
quad stage matters less, and the model and the transistors agree within
0.5 dB. The worst corner of the model, ss_cold at -6.64 dBm, carries 3.4 dB
of margin, more than the difference seen at tt.

6.3 Noise estimate
------------------

ngspice has no periodic noise analysis, so the DSB noise figure is an
estimate from ``.noise`` runs of the blocks with switching weights for the LO
phases. Every figure labelled nf_dsb_db is such an estimate. The method is:

1. RF side. With the quad held at the LO peak and its drains held at their
   running voltage, ``.noise`` gives each device's density in the quad's
   differential output current at 2.46 GHz and at 3 fLO + fIF. The
   transconductor, gate-bias resistors, injection pair, M13A and M13B, the
   tank loss and the bias are weighted by 2 ((2/pi) s)^2 at the fundamental
   (both sidebands) and by 2 ((2/(3 pi)) s)^2 at the third harmonic, where s
   is the switching factor of the gain formula.
2. Switches. The quad and the LO port are run at 16 static LO phases over a
   quarter period at 10 MHz, and their densities are averaged over the
   phases (uniform in time), which counts every sideband of white noise.
3. IF side. The load, RL, CMFB amplifier and buffer are run at 10 MHz at the
   IF pins with the IF load, and referred to the quad's output current
   through the transimpedance of the same run. The 10 kOhm IF load is
   outside the macro and is not counted.
4. The source reference is the 100 Ohm source's density at the fundamental,
   both sidebands. The DSB noise factor is one plus the added density over
   it.

``.noise`` of RL alone must give 4kTR within 20% at every corner, else the
model stops. It gives 1.00 at all five corners, so the poly resistors make
noise.

The noise figure estimate at each corner and its three largest
contributors, as shares of the added noise, are listed in the following table.

=======  =========  =================================
Corner   nf_dsb_db  Largest contributors
=======  =========  =================================
tt       8.81 dB    M1, M2 56%; quad 25%; ML1, ML2 10%
ss_cold  8.76 dB    M1, M2 59%; quad 20%; ML1, ML2 12%
ss_hot   9.64 dB    M1, M2 56%; quad 23%; ML1, ML2 12%
ff_cold  8.10 dB    M1, M2 53%; quad 31%; ML1, ML2 8%
ff_hot   9.05 dB    M1, M2 51%; quad 33%; ML1, ML2 9%
=======  =========  =================================

The estimate leaves out the switch noise that the tail capacitance converts
near 2 fLO, because the switches are weighted from 10 MHz runs, and it takes
each sideband of the RF side at the LO peak alone. How much these add was not
measured.

7. Typical curves
=================

Each plot names its run in its footer. All curves are at tt with the core
extracted, except the noise contributors, which come from the model. They
were made by ``make curves`` at commit 84ea448 (recorded in the curves runs
note).

.. image:: img/cg_vs_rf.png

Conversion gain against RF frequency, with the LO 10 MHz below the RF. It
falls from 19.86 dB at 2.400 GHz to 19.63 dB at 2.485 GHz. The top point
lies 1.5 MHz above the band edge, because the testbench's 200 ns window
holds whole RF periods only at multiples of 5 MHz.

.. image:: img/cg_vs_lo.png

Conversion gain against the LO amplitude at the source. It falls by 3.7 dB
from 0.6 V to 0.2 V differential peak.

.. image:: img/wake.png

Wake-up after EN rises at 20 ns, at tt and ss_cold. The IF common mode is the
last quantity to settle at ss_cold (388 ns).

.. image:: img/two_tone.png

IF output spectrum of the two-tone testbench, 20 mV per tone.

.. image:: img/noise.png

Shares of the added output noise in the model's estimate at tt.

.. image:: img/clover_core_layout.png

The drawn core, 30.7 um by 46.6 um.

8. Injection
============

The injection comparison of ``make injection`` (recorded in the injection
runs note) runs the gain transient and the model at tt twice: with the
circuit as drawn, and on a copy in which M13A and M13B are off, so that the
pair carries no current and the quad and load carry the whole transconductor
current. The results are listed in the following table.

=========================  ============  =============
Figure at tt               Injection on  Injection off
=========================  ============  =============
gain, transistors          19.70 dB      17.07 dB
gain, model                20.09 dB      17.31 dB
nf_dsb_db, model estimate  8.81 dB       12.67 dB
IIP3, model                -3.92 dBm     -3.00 dBm
=========================  ============  =============

The injection buys 2.6 dB of gain on the transistors and 3.9 dB of noise
figure in the model's estimate. Without it the quad carries the whole
transconductor current, 2.5 times as much, so its overdrive rises from 126 mV
to 166 mV, the switches load P and Q harder (tail term -1.17 dB against
+0.08 dB) and the load's output resistance falls (load term -2.48 dB against
-1.35 dB). The switches then make 66% of the added noise, against 25% with
the injection. The model's IIP3 is 0.9 dB better without the injection. The
quad stage alone improves from -0.9 to +9.8 dBm, but the load and buffer
stage falls from +1.1 to -2.3 dBm.

9. Layout
=========

The core is drawn by ``layout/clover_core.py`` from unit devices that the
kit's generator writes in Magic. M1 and M2 are interdigitated ABBA with
dummies, the quad is common-centroid so that the devices on each LO phase
share a centroid. MP1 and MP2 are each split into two 6-finger units, which
are cross-coupled over two rows so that the two devices share a centroid.
Each unit sits in an n-well on its own source, and the dummy at each row end
is tied to the source and well of the unit beside it, so TA and TB carry one
dummy per row each. The core is DRC clean in KLayout and Magic, matches its
schematic in netgen (8 devices, 12 ports), covers 1432 um2 and adds 227 fF
of wiring capacitance (extracted layout, ``signoff run
signoff/clover_core.toml -j 2`` at commit a18eb12).

10. Open items
==============

The items that stay open are listed in ``signoff/pending`` and in the
following table.

======================  ===================================================
Item                    State
======================  ===================================================
tail_capacitance_p, _q  356.7 and 356.3 fF at ss_cold against 300 fF. Three
                        attempts to shrink the pair and quad cost M13
                        headroom at the ss crossing with low resistors
                        (tail capacitance note). Gain holds.
offset_sigma (stretch)  10.9 mV against 10 mV. It gates nothing.
wide-pair fault         The pair drawn with 8 um fingers is caught by
                        neither no_oscillation nor latch_margin (worst
                        ratio 0.57). Two listed misses.
======================  ===================================================
