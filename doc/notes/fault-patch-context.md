Fault patches after the junction areas changed
==============================================

## Failure

After commit 5896edf (junction areas that count shared diffusion), two
planted faults no longer applied: `git apply --check` refused
`injection_pair_wide.patch` at `cells/clover_core.spice` and
`load_resistor_high.patch` at `cells/clover_load.spice`. Each patch quotes
the device lines it edits, and those lines carried the old ad, as, pd and ps.
A fault that does not apply fails the faults check of its configuration.

## Fix

`injection_pair_wide.patch` was written again against the injection pair
drawn as two units per device. It sets 8 um fingers in the unit, raises
PAIR_TOP by 2 um for the taller unit, and types MP1 and MP2 as W 96, nf 12
with junction areas by the rule of the cell file. In a copy of commit a18eb12
it applies cleanly, `make layout` runs, and `signoff run
signoff/clover_core.toml --only drc,lvs,pex` passes DRC and LVS (core
1678 um2 with the fault).

`load_resistor_high.patch` and the injection-off variant of `make injection`
were written again from the edited lines with `git diff`, each under its
unchanged header, and both apply with `git apply --check`.
