Device stress with the blocks drawn
===================================

`device_stress` holds every device's largest terminal-to-terminal voltage to
1.98 V through power-down, the EN edges and active, and the stress testbench
rounds each window's figure to the limit's 10 mV step, so a node may pass a
rail by up to 5 mV. On the schematic with estimated wire loads it held at
1.98 V at every corner (CI at commit 66715a1), with no more than those 5 mV
to spare at ff.

## Failure

With the core, load, buffer and bias extracted, the EN edges kick several
weakly held nodes past a rail through the drawn wiring. The first reading was
2.16 V at ff_cold and ff_hot: VCMREF's strap ran between EN's and enb_d's,
5 fF from each, and an EN edge pulled VCMREF 180 mV below VSS against CMG at
VDD (XMC2). Without the estimated wire loads the schematic misses too: OP
dips 17 mV below VSS at HOLD release at ff_cold (1997.2 mV, `signoff sim
--schematic` of stress at commit 6456371).

## Attempts

Each attempt is `signoff sim` of stress at ff_cold and ff_hot at the commit
named, extracted blocks, and the table gives the worst pair of each.

| Commit | Change | ff_cold | ff_hot |
|--------|--------|---------|--------|
| 92b08ee | bias rows reordered (bias start-up note) | 2155.4 mV, XMC2 CMG to VCMREF | 2161.6 mV, the same |
| 6456371 | EN's strap beside VDD's, VCMREF's away from EN and enb_d | 2007.3 mV, XMHIN HOLD to LOADEN, EN fall after the pulse | 1990.1 mV, XMC2 CMG to body |
| b0a9136 | CC1, CC2 at 14.2 um for the 46 fF of drawn OP and ON to CMG wiring; LOADEN's tracks beside supplies; XMHP and XMHIP beside LOADEN's strap | 1998.9 mV, XMEN CMG to LOADEN (pbias falling pulls LOADEN 19 mV below VSS) | 1989.3 mV, XMC2 CMG to body |
| bf11a20 | bias capacitors below the mirror array, so that no control net's strap crosses it; XCENB 0.6 pF | 1988.4 mV, XMPDB VBB to HOLD | 1988.9 mV, XMC2 CMG to body |
| 6726fdb | XMPDB W 2, XMEN W 24 | 1987.1 mV, ML2 ON to VDD at HOLD release | 1987.6 mV |
| d546145 | IF pin clamps XMDP, XMDN at L 0.5 | 1986.1 mV, XMSW VDD to ENB | 1987.7 mV, XMC2 CMG to body |

Two more were tried and not kept: XMDF at L 0.3 (ff_rhigh_cold 1990.3 to
1990.0 mV) and XMPUD moved beside XMHIP (pcore 9 mV over VDD, 1989.4 mV at
ff_cold).

The change of commit bf11a20 removed the largest coupling: the capacitors'
nets (LOADEN, HOLD, enb_d, en_s, en_p) had 4 to 6 fF each to pbias. A scratch
netlist of the bias in KLayout (not kept) found LOADEN's metal near pbias's
only where its strap crossed the array's gate tracks, and Magic's extraction
of a copy with that strap cut above the resistors gave LOADEN under 1 fF to
pbias. LOADEN no longer dips at the start. The IF clamps of
commit d546145 had snapped IFP and IFN to VSS in half a nanosecond while OP
and ON were still released, and kicked them 10 mV below VSS through the
followers' gate-source capacitance.

## Status

At commit d546145, device_stress and crossing_device_stress read 1.99 V:
1987.7 mV at ff_hot (CMG 8 mV above VDD as OP and ON rise at HOLD release)
and 1988.2 mV at the ff crossing with high R and C at -40 C (ON 8 mV below
VSS at HOLD release). The power-down and active windows hold at 1.98 V. The
row stays unmet and listed in `signoff/pending`. What remains would need the
EN edges' effects taken out at the source (the IF clamps, the release order
of OP, ON and CMG) rather than more capacitance or shielding.

## Later

The power states note takes the EN edges' effects out at their source: the
loads' power switch, the later release of TA, TB, OP and ON, and the
capacitors on enb_d, en_p and ht_s. device_stress and
crossing_device_stress read 1.98 V at every corner and crossing (1984.8 mV
at ff_cold in the clean-clone run of `make test` at commit ccdd7cf).
