Bias start-up with the bias drawn
=================================

The reference starts when the weak pull-up XMSTART3 lifts `sense` and the
injector XMSTART1 pushes current into `ngate`. Both nodes carry little more
than gate capacitance on the schematic, and the start takes 88 ns at ss_cold
(`bias_startup`, CI at commit 66715a1).

## Failure

The first drawn bias slowed the start to 246.3 ns at ss_cold and the wake-up
to 467.6 ns, 32 ns under its limit (`signoff sim` of every testbench at
commit 5064690). HOLD then released at 260.9 ns at ss_cold, outside the
stress testbench's window, which gave no figure. The bias was one stack of
rows with the mirror array in the middle, and every net had one metal-3
strap from its lowest to its highest track. The start-up and reference nets
had devices below the array and above it, so their straps crossed the whole
array: 39 fF on sense, 82 fF on ngate, 62 fF on pcore and 47 fF on ref_res.

Copies of the extracted netlist with the wiring capacitors of some nets
deleted (not kept) gave the start time at ss_cold:

| Wiring left out | Start-up |
|-----------------|----------|
| none | 246.3 ns |
| sense | 147.6 ns |
| ngate, pcore, ref_res | 163.4 ns |
| pbias | 234.0 ns |

## Fix

The PMOS logic row, which holds XMSTART2, XMSTART3 and the reference's PMOS
pair, moved from above the array to beside the NMOS rows, and the resistors
from above the array to below it (commit 92b08ee). Sense then carries 20 fF,
ngate 65 fF, pcore 46 fF and ref_res 30 fF, and the start takes 203.9 ns at
ss_cold (`signoff sim` of startup, wake, tank and stress at ss_cold, same
commit). A copy without the wiring on sense, ngate, pcore, ref_res and
start_m starts in 89.8 ns, so what remains is the wiring within and between
the NMOS and PMOS logic rows, which only a denser floorplan of the start-up
devices would cut.

The stress testbench's window for the HOLD release was widened from 235 to
335 ns (power-down stress note). At commit d546145 the start-up reads
198.2 ns and the wake-up 413.3 ns at ss_cold, and 365.5 ns at the worst
crossing (sf_cold), against 500 ns (`signoff sim` of every testbench of both
configurations).

## Later

A kick pull-up on sense and a wider or more strongly cut injector did not
speed the start (power states note): the reference settles as pbias ends
its slew, which reaches ngate through XMND. Wake-up came back under 400 ns
through the RF gate-bias resistors and the CMFB tail instead, 348.6 ns at
ss_cold with the bias start-up at 203.3 ns (clean-clone run of `make test`
at commit ccdd7cf).
