=====================================
clover-mix design review findings
=====================================

1. Plan review
==============

The findings below come from the design review of the plan, held before
design work began. Each was worked as a concrete case and the plan was
changed. In this project each finding is held by a testbench or a recorded
run. Status gives the state of the schematic in the sign-off run at commit
37258d0 (schematic, all five corners).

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
     - met
   * - 2
     - With AC-coupled quad gates a static deflection decays, and a
       latched pair settles to a static offset, so peak-to-peak ripple
       after 200 ns reads 0 mV.
     - serious
     - Two opposite RF kicks in ``osc``, with the settled P - Q and IF
       steps folded into ripple_mv; full deflection moved to ``latch``.
     - no_oscillation, latch_settle, the planted wide-pair fault
     - met; fault not caught by no_oscillation (section 3)
   * - 3
     - A dead reference passes bias_startup, wake_up and active_current,
       because a circuit that draws nothing settles at once.
     - serious
     - Floors at half the design reference and supply current, else 1e6;
       every operating-point testbench checks the reference first.
     - ``make startup-check``, recorded in the start-up check note
     - met, 1e6 at all five corners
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
     - conversion_gain at every corner
     - met on the schematic; extraction not run
   * - 6
     - A 1:20 VBG replica gives 20% quad current sigma, and at -2 sigma
       the pair latches.
     - serious
     - VBG replica with M1's L and drain voltage, 60% share, quad current
       within 30% at 3 sigma.
     - quad_current_p, quad_current_q over the 30 offset samples, and
       quad_share (quad current against 40% of M1) at every corner
     - met
   * - 7
     - The IIP3 model left out the quad, which starves before the
       transconductor bends.
     - moderate
     - The model cascades the transconductor and quad polynomials.
     - ``model`` testbench
     - not built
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
shortest testbench that could show it.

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
   * - 9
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
   * - 10
     - The CMFB makes the loads supply whatever M13 does not, so supply
       current and IF common mode settle while M13 and the quad current
       are still off by 10% to 15%.
     - serious
     - ``wake`` also tracks M13A, M13B, the transconductor, the quad per
       side, the buffer and the reference, each averaged over whole LO
       periods and held to 2% of its own final value.
     - wake_up
     - fixed; the quad settles after the supply current

3. Notes on the runs
====================

The shared-source copy of case 9 was run once outside CI, on commit e0e0cf9,
with TA and TB joined and a single tank capacitor: ``enable`` at tt, ss_cold
and ff_cold with 5 mismatch samples each. Gain stayed between 19.7 and 21.6 dB and P - Q below
6 mV, so the latch did not appear with this sizing (gm_p / g_sw at most 0.52
at balance). The split sources were kept because they remove the DC loop for
every sizing.

Case 10 was seen in the wake testbench: at tt the supply current settles
35 ns before the quad current per side (212 ns against 247 ns), and at
ss_hot the quad current is the last of all tracked quantities to settle
(sign-off run at commit a93374f, schematic).

The planted fault that draws MP1 and MP2 twice as wide is not caught by
no_oscillation. With each injection device on its own current source the
pair has no DC loop, and the doubled width raises gm_p by only about a third
at the pair's overdrive, so the LO-static ripple stays in the microvolts. The
fault is caught by latch_margin at ss_cold. Both entries are kept, and the
first is listed as pending.
