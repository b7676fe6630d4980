Tail capacitance
================

The gain budget allows 0.3 pF at each tail node with the core extracted.
The `tailcap` testbench reads Im(Y)/omega at P and at Q at 2.46 GHz, with EN
high and the LO static at balance. Below about 1 GHz the reading also holds
the CMFB loop through the quad, M1's gate bias network and the pair's tail
pole, and it turns negative under 60 MHz, so it is read at the RF, where it
is flat within 3% from 1.1 to 2.5 GHz.

## Failure

The drawn core gives 346 fF at tt and 357 fF at ss_cold on the extracted
netlist (sign-off run of make test at commit 5422231), and 323 fF and 334 fF
on the schematic (signoff sim at commit d8bc682), so the wiring adds about
20 fF. An operating point at tt on the schematic gives MP2 (W 48, L 0.35)
about 100 fF of gate capacitance, which hangs on P because the pair is
cross-coupled. The two switch sources, M1's drain and MP1's drain share the
rest.

## Attempts

Each attempt was run on the schematic with `tailcap`, `gain`, `latch` and
`active` at tt and ss_cold and with `active` and `tank` at the crossings.

| Attempt | C at P, tt / ss_cold | Gain tt | M13A headroom, ss_rlow_hot | Result |
|---------|----------------------|---------|----------------------------|--------|
| 1. MP1, MP2 at W 32 (nf 8) | 273 / 287 fF | 20.66 dB | 209 mV | headroom under 250 mV |
| 2. as 1, quad at W 24 | 259 / 273 fF | 20.64 dB | 230 mV | headroom under 250 mV |
| 3. as 2, XRLO 11 um (P 40 mV lower) | 264 / 279 fF | 20.54 dB | 266 mV | P at 0.29 V at ss_cold, tank at 5.37 GHz |

A narrower pair needs more VSG for the same injected current, which lifts TA
and takes the source-drain voltage of M13A, and the only way back is a lower
P, which takes M1's drain-source voltage at ss_cold. Attempt 3 would meet the
budget on the schematic but, with the 20 fF of wiring, would sit at the
budget at ss_cold while leaving M13A 6% above its row and M1 with 0.29 V.
The design was kept as it is. The rows tail_capacitance_p and
tail_capacitance_q stay unmet and pending, with their best figures of the
kept design (346 fF at tt, 357 fF at ss_cold, extracted). The capacitance
that the budget guards costs gain, and conversion gain with the core
extracted is 19.7 dB at tt against the budget's 17.8 dB.
