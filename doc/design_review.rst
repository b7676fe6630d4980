=====================================
clover-mix design review findings
=====================================

1. Plan review
==============

The findings below come from the design review of the plan, held before
design work began. Each was worked as a concrete case and the plan was
changed. In this project each finding is held by a testbench or a recorded
run. Status gives the state in the sign-off run of ``make test`` at commit
7724f2c, with the core drawn and extracted and the other blocks schematic,
at all five corners.

The findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With pfet_01v8 at L 0.35 um or more the injection pair needs T near
       2 V, above the 1.62 V supply; held at 1.2 V it runs in weak
       inversion with gm_p / g_sw of 1.5 to 6 and latches.
     - serious
     - MP1, MP2 pfet_01v8_lvt at L 0.35 um, 60% injected share, gm_p / g_sw
       below 0.6 at balance, T at most 1.35 V.
     - latch_margin and m13_headroom (M13 Vsd at the ripple peak on TA),
       gain and osc at every corner
     - met: at most 0.42 and at least 413 mV
   * - 2
     - With AC-coupled quad gates a static deflection decays, and a
       latched pair settles to a static offset, so peak-to-peak ripple
       after 200 ns reads 0 mV.
     - serious
     - Two opposite RF kicks in ``osc``, with the settled P - Q and IF
       steps folded into ripple_mv; full deflection moved to ``latch``.
     - no_oscillation, latch_settle, the planted wide-pair fault
     - met; the wide-pair fault is caught by neither row (section 4)
   * - 3
     - A dead reference passes bias_startup, wake_up and active_current,
       because a circuit that draws nothing settles at once.
     - serious
     - Floors at half the design reference and supply current, else 1e6;
       every operating-point testbench checks the reference first.
     - ``make startup-check``, recorded in the start-up check note
     - met, 1e6 at all five corners (make startup-check at commit 5422231,
       core extracted)
   * - 4
     - With pfet_01v8 loads the CMFB input pair has 0.09 V down to
       -0.01 V of Vds at ss, -40 C.
     - moderate
     - Loads and CMFB mirror in pfet_01v8_lvt.
     - ``cmfb`` prints the pair's Vds - Vdsat and the DC loop gain
     - met
   * - 5
     - The follower in the shared substrate, the load output resistance,
       0.5 pF LO coupling and a long-L pair cost far more gain than
       budgeted.
     - moderate
     - Follower nfet_01v8_lvt with body on source, 1 pF LO coupling,
       C_P at most 0.3 pF, gain budget 17.8 dB.
     - conversion_gain at every corner, tail_capacitance_p and _q
     - gain met, 18.6 dB at ss_hot extracted; C_P 357 fF, over the 0.3 pF
       budget and pending (tail capacitance note)
   * - 6
     - A 1:20 VBG replica gives 20% quad current sigma, and at -2 sigma
       the pair latches.
     - serious
     - VBG replica with M1's L and drain voltage, 60% share, quad current
       within 30% at 3 sigma.
     - quad_current_p, quad_current_q over the 30 offset samples, and
       quad_share (quad current against 40% of the transconductor) at every
       corner
     - met, 28.4% at 3 sigma about the mean with the core extracted
   * - 7
     - The IIP3 model left out the quad, which starves before the
       transconductor bends.
     - moderate
     - The model cascades the transconductor polynomial with the quad and
       pair (static two-tone over four LO phases) and the load and buffer.
     - ``model`` testbench at every corner, ``make two-tone`` beside it
     - met: -6.6 dBm at ss_cold; the model is 1.0 dB above the transistor
       two-tone at tt and within 0.5 dB at ss_hot (datasheet, section 6.2)
   * - 8
     - The CPU budget left out most of the LO-running transients.
     - moderate
     - 150 ns operating-point windows, one osc deck, simulated time printed
       by each testbench, CPU time in the CI log.
     - CI log, CPU time note
     - met

2. Second review of the plan
============================

Two further cases were found by reading the plan. Each was run on the
shortest testbench that could show it. They are numbered S1 and S2, apart
from the numbers of the review of the first landing.

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With one M13 feeding a shared source T, EN turns M13 on while the
       gate networks still hold M1 and M2 low; P and Q rise, the quad cuts
       off and any mismatch latches the pair, losing 6 dB of gain while
       supply current and IF common mode look normal.
     - serious
     - M13 split into M13A and M13B, 0.72 mA each, one per injection
       device, each joined to LT through its own capacitor (CTA, CTB), so
       the pair has no DC loop.
     - enable_gain and enable_balance (gain and P - Q after an EN rise,
       5 mismatch samples)
     - fixed; a copy with the sources shorted did not latch either
       (section 3)
   * - S2
     - The CMFB makes the loads supply whatever M13 does not, so supply
       current and IF common mode settle while M13 and the quad current
       are still off by 10% to 15%.
     - serious
     - ``wake`` also tracks M13A, M13B, the transconductor, the quad per
       side, the buffer and the reference, each averaged over whole LO
       periods and held to 2% of its own final value.
     - wake_up
     - fixed; the quad settles after the supply current

3. Review of the first landing
==============================

The landed schematic was read block by block and run on testbenches outside
the project. The findings below are held by the rows and runs named in the
table. Status is from the sign-off run of ``make test`` at commit 7724f2c
(core extracted) unless a note is named.

The findings of the review of the first landing are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 9
     - IIP3 about -10.1 dBm at ss_hot and -7.5 dBm at tt, made at the load
       node, where ML1 and ML2 (gm/ID 3.5, Vdsat 0.5 V) had 0.56 V at 1.62 V.
     - serious
     - ML1, ML2 at W 240, L 1; buffer sinks at W 32 and followers at W 40;
       P lowered by a shorter XRLO, so that the quad has room under OP.
     - ``make two-tone`` at tt and ss_hot, two levels 6 dB apart, recorded
       in the two-tone notes
     - met: -6.2 dBm at ss_hot and -4.9 dBm at tt, extracted (make two-tone
       at commit 5422231)
   * - 10
     - The tank peaked at 4.58 GHz at tt and 4.20 GHz at sf, 1.62 V, 105 C,
       against 4.9 GHz.
     - moderate
     - LT retuned to 1.33 nH with Q 10 at 4.9 GHz (4.1 Ohm).
     - ``tank`` testbench, tank_peak and crossing_tank_peak
     - met: 4.635 to 5.15 GHz at the corners, 4.56 to 5.15 GHz at the
       crossings, extracted
   * - 11
     - Gain of 15.5 dB at fs, 1.62 V, 105 C, and M13A headroom 249.8 mV at sf,
       1.62 V, 105 C.
     - moderate
     - P lowered about 0.1 V (XRLO 13 um), which also mended a second case
       found in the crossing run (ss with low resistors, 1.62 V, 105 C).
     - ``signoff/crossings.toml``, seven crossing corners, run whole by CI
     - met: gain at least 17.6 dB, headroom at least 301 mV
   * - 12
     - Wake-up 408 ns at ss_cold, with the IF common mode last to settle.
     - moderate
     - None required. The loads at W 240, L 1 run with CMG at 1.08 V
       instead of 0.80 V at tt, nearer VDD, where CMG starts, so the CMFB
       amplifier slews less.
     - wake_up at every corner, crossing_wake_up
     - met: 388 ns at ss_cold, 350 ns at the crossings, extracted
   * - 13
     - The wide-pair fault cannot fail no_oscillation.
     - minor
     - Kept as a listed miss. The catch by latch_margin was lost once the
       latch testbench's gate drive was mended (latch testbench note), and a
       tank capacitor slip was added as the caught circuit fault.
     - the four circuit fault entries
     - wide pair missed by both rows, pending; tank_cap_short caught by
       tank_peak at every corner; load_resistor_high caught by the model's
       iip3 row

4. Review of the drawn core, the model and the datasheet
========================================================

The landed design was read block by block and run on testbenches outside
the project. Status is from the runs named in each row, core extracted and
the other blocks schematic.

The findings of the review of the drawn core are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 14
     - With EN low and the LO running, OP and ON float to VDD and the quad
       gates swing about 0 V, 2.25 V from gate to drain at ff_hot.
     - serious
     - OP, ON, TA, TB and the mirror outputs held at VSS by HOLD until the
       mirror runs, the load gates at VDD by LOADEN, the IF pins and the
       follower drains at VSS by ENB, follower drains switched off.
     - ``stress`` testbench, device_stress_powerdown, device_stress_active
       and device_stress, at every corner and crossing
     - unmet since the load, buffer and bias were drawn: power-down and
       active operation hold at 1.98 V, the EN edges read 1.99 V at ff
       (1.9877 V at ff_hot, CI at dea8c12); pending (device stress with the
       blocks drawn note). Met at 1.98 V with the core alone drawn, CI at
       5c39c0d (rows 21 and 22)
   * - 15
     - The tank was tuned against M13's drain junction with a drain strip per
       finger; shared diffusion moves the peak to 5.71 GHz at tt.
     - serious
     - Junction areas that count shared diffusion in every cell, a 1.5 pF MIM
       capacitor from T to VSS, LT at 0.52 nH.
     - tank_peak, tank_cm_ratio at every corner and crossing, ``make
       tank-sensitivity``
     - met: 4.65 to 5.14 GHz at the corners with the bias drawn and CT at
       1.1 pF (CI at dea8c12, tank tuning note); 4.485 to 5.20 GHz with the
       M13 junctions at half and one and a half times before the bias was
       drawn (tank sensitivity runs note), not run since
   * - 16
     - The DSB noise figure refers the source to the corner's temperature,
       not 290 K.
     - moderate
     - The source density scaled by 290 / (T + 273.15) wherever the noise
       factor uses it, F = 1 + (added / source) (T + 273.15) / 290, the
       source's 3 fLO sidebands included; the model prints T (nf_temp_c)
       beside nf_dsb_db.
     - noise_figure at every corner; model tests of a network that adds
       nothing (0 dB at every temperature) and of a resistor-only network in
       ngspice, a 100 Ohm series resistor after the source (3.625 dB at
       105 C, 3.086 dB at 27 C)
     - met: 7.37 to 10.78 dB, worst ss_hot (model runs note, commit
       305dd2e), against 8.10 to 9.64 dB before. A first form at commit
       66715a1 also counted the source's excess over 290 K as added and read
       7.21 to 10.89 dB (noise reference note)
   * - 17
     - MP1 and MP2 were mirrored, not common-centroid.
     - moderate
     - Each split into two 6-finger units, cross-coupled over two rows with
       an end dummy in each well on the neighbouring source.
     - LVS, tail_wiring_balance from ``tailcap``
     - met: LVS match, P and Q wiring 62.28 and 62.17 fF, 0.18% apart
   * - 18
     - The datasheet gives active current at tt alone and no pin levels
       with EN low.
     - minor
     - Minimum, typical and maximum over the five corners, and the pin
       levels in power-down.
     - datasheet, sections 5 and 3
     - met
   * - 19
     - The model's IIP3 is several dB optimistic at the fast corners, and no
       transistor two-tone covers the worst corner.
     - serious
     - A transistor two-tone short enough for CI (tones 5 MHz apart, 200 ns)
       in ``agree`` at every corner and on its own at every crossing. The
       model's quad stage from a two-tone with the LO running into a linear
       copy of the load, every element from the blocks run (IIP3 at the tail
       note). ML1 and ML2 at W 320 for the ss crossing with low resistors,
       which read -8.56 dBm.
     - iip3_transistor, model_iip3_agreement, crossing_iip3; ``make
       two-tone`` and ``make iip3-stages``, recorded
     - met: transistors -7.71 dBm at worst of the corners (ff_cold) and
       -7.80 dBm of the crossings (ss_rlow_hot); model within 0.41 dB at
       every corner, against 5.5 dB before (model runs and two-tone runs
       notes, commit 75bcbd5)

5. Review of the power-down landing
===================================

The power-down landing was run again outside the project with the EN
sequences below and its CI log was read for the cost of each testbench.
Status is from the runs named in each row; where a row names none, from the
sign-off run of ``make test`` in CI on a clean clone of commit 5c39c0d, core
extracted and the other blocks schematic.

The findings of the review of the power-down landing are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 20
     - LT is tuned with no connection to an off-macro inductor, and the macro
       has no pin T. 0.15 nH more in series moves the peak to 4.015 GHz at
       ss_hot, out of its window.
     - moderate
     - Not made yet. LT moves to its own cell outside the macro, with a model
       of its connection, when the macro is assembled.
     - tank_peak with LT at the ends of its stated tolerance
     - open, pending
   * - 21
     - EN falling as HOLD releases puts 2.018 V across ``xload.xml2`` at
       ff_cold, and the stress testbench never lets EN fall there.
     - moderate
     - The stress testbench lets EN fall as HOLD crosses mid-supply, rise
       150 ns later and pulse for 40 ns. The edges are ordered in the load,
       buffer and bias, XMSTART5 is W 3, the TA, TB and VBG clamps are
       wider and XMPUB holds pbias until the reference has started.
     - ``stress``, device_stress at every corner and crossing
     - met: 1.98 V at every corner and crossing, 1.9848 V exactly at ff_cold
       (CI of commit ccdd7cf, power states note); 1.99 V with the blocks
       first drawn (CI at dea8c12, device stress with the blocks drawn
       note)
   * - 22
     - After a 40 ns EN pulse, P, Q and start_m are left to leakage.
     - minor
     - The levels are stated in the power-down stress note. P and Q sit up
       to 81 mV below VSS and start_m between the rails, and no device on
       them has its other terminals at VDD.
     - the pulse window of ``stress``
     - met
   * - 23
     - Power-down current is 1.513 uA at ff_hot against 2 uA, 99% of it the
       leakage of ML1 and ML2 with 1.98 V across them.
     - moderate
     - A power switch XMPWR cuts the loads' sources from VDD with EN low,
       and XMPWD holds them at VSS (power states note).
     - powerdown_current and powerdown_current_margin at every corner and
       crossing, with the drawn well junctions
     - met: 0.035 uA at ff_hot and 0.065 uA at the fs crossing at 1.62 V,
       105 C (CI of commit ccdd7cf); 1.786 uA and 4.99 uA before
   * - 24
     - Wake-up is 446 ns at ss_cold with the bias still a schematic, and the
       drawn bias adds wiring to pbias.
     - moderate
     - pbias slews at 200 uA (XMND and XMPD doubled), and the CMFB tail runs
       at 30 uA.
     - wake_up and crossing_wake_up
     - met: 348.6 ns at ss_cold and 314.0 ns at worst over the crossings
       (CI of commit ccdd7cf, row 28); 413 ns and 365 ns with the bias
       first drawn (CI at dea8c12)
   * - 25
     - CI spends 11416 s of ngspice analysis, 3.17 h against the 3 h budget,
       and 5333 s on a slower machine.
     - serious
     - Shorter windows and coarser steps, each by a recorded comparison;
       gain from the operating point, enable on its own deck, agree without
       the static two-tone. No row, corner, crossing, sample or fault was
       removed.
     - the CI log's CPU time per run, per configuration and in total
     - met against the 3 h budget: 3472.6 s of ngspice analysis, 14 min
       11 s on 8 cores (CI of commit ccdd7cf), over the 3000 s set for the
       power states and listed in ``signoff/pending``; 2419.2 s at dea8c12
       (CI CPU time note)

6. Review of the drawn load, buffer and bias
============================================

The landing with the load, buffer and bias drawn was run again outside the
project with later EN edges, longer windows and mismatch samples. Status is
from the sign-off run of ``make test`` named in each row.

The findings of the review of the drawn blocks are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 26
     - The stress testbench's active window and last EN fall sit inside the
       second wake-up at the 1.62 V corners: at ss_cold OP is at 34 to
       47 mV and the IF common mode at 19.8 mV through the "active" window.
     - minor
     - The active window, the last EN fall and the pulse are timed from the
       second HOLD release, 400 ns after it, and the testbench prints the IF
       common mode over the active window (stress timing note).
     - ``stress`` at every corner and crossing, ``ifcm_active_mv``
     - met: the second release at 611 ns at ss_cold, the IF common
       mode 429 mV over the active window (CI of commit ccdd7cf)
   * - 27
     - Conversion after an EN rise is checked at tt alone, over 290 to
       390 ns after EN, which ends before wake-up at ss_cold (-7.8 to
       16.5 dB over the samples).
     - minor
     - ``enable`` reads gain over 400 to 500 ns after EN and P - Q over its
       last 20 ns, with 5 samples at tt and nominal at every corner and
       crossing (enable window note).
     - enable_gain, enable_balance and their corner and crossing rows
     - met: 19.14 dB worst of the tt samples, 18.58 dB at ss_hot, 20.23
       dB at ss_cold and 17.71 dB at worst over the crossings (CI of commit
       ccdd7cf)
   * - 28
     - Drawing the bias took wake-up from 323 to 413 ns at ss_cold.
     - moderate
     - The start-up devices were found not to be the cause. RF gate-bias
       resistors at 5 kOhm and the CMFB tail at 45 uA shorten the two
       slowest steps (power states note).
     - wake_up, crossing_wake_up, bias_startup
     - met: 348.6 ns at ss_cold and 314.0 ns at sf_cold, bias start-up
       203.3 ns (CI of commit ccdd7cf, power states note)

7. Review of the I/Q plan
=========================

The I/Q macro of the architecture, section 12, was reviewed before any I/Q
design work. Its findings belong to the I/Q macro and stay open until it is
built.

The findings of the review of the I/Q plan are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 29
     - Two loads double the power-down leakage: 3.48 uA at ff_hot against
       2 uA with the loads as they were.
     - serious
     - The I/Q macro is built on the loads with their power switch, which
       cut the single mixer's power-down current to tens of nA.
     - iq_powerdown_current at ff_hot and the ff crossings
     - open, the I/Q macro is not built
   * - 30
     - A tank at 4 fLO cannot be built with this LT.
     - moderate
     - The 2 fLO tank is kept or T left open, by a recorded comparison.
     - the I/Q tank row and the comparison
     - open, the I/Q macro is not built
   * - 31
     - The current budget is low: 4.17 mA at tt with the sinks at 0.3 mA.
     - minor
     - About 4.0 mA with the sinks at 0.2 mA per side.
     - iq_active_current, each branch printed
     - open, the I/Q macro is not built
   * - 32
     - The image-rejection budget put the quads' mismatch in phase rather
       than in gain.
     - minor
     - Attribution rewritten in the architecture, section 12.3.
     - iq_image_rejection with gain and phase imbalance per sample
     - open, the I/Q macro is not built

8. Notes on the runs
====================

The shared-source copy of case S1 was run once outside CI, on commit e0e0cf9,
with TA and TB joined and a single tank capacitor: ``enable`` at tt, ss_cold
and ff_cold with 5 mismatch samples each. Gain stayed between 19.7 and 21.6 dB and P - Q below
6 mV, so the latch did not appear with this sizing (gm_p / g_sw at most 0.52
at balance). The split sources were kept because they remove the DC loop for
every sizing.

Case S2 was seen in the wake testbench: at tt the supply current settles
35 ns before the quad current per side (212 ns against 247 ns), and at
ss_hot the quad current is the last of all tracked quantities to settle
(sign-off run at commit a93374f, schematic).

The planted fault that draws MP1 and MP2 twice as wide is not caught by
no_oscillation. With each injection device on its own current source the
pair has no DC loop, and the doubled width raises gm_p by only about a third
at the pair's overdrive, so the LO-static ripple stays in the microvolts. It
was caught by latch_margin at ss_cold only while the latch testbench held LN
at 0 V at balance. With the gate drive mended the ratio with the fault is at
most 0.57 (0.565 with the four blocks drawn, CI at dea8c12), so both entries
are listed as pending misses.
