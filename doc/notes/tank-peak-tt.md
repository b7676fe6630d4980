Tank peak above its window at tt
================================

## Failure

The tank testbench at tt with the core extracted gives an impedance peak at
T of 5.71 GHz at commit 5896edf and 5.635 GHz at commit a18eb12, with the
injection pair drawn as two units per device, against 4.41 to 5.39 GHz
(`signoff sim signoff/clover_mix.toml tailcap tank latch --corner tt -j 2`).
The other corners were not run.

## Cause

Commit 5896edf gave M13A and M13B junction areas that count shared
diffusion, about half the drain junction they had, so less capacitance is
left at TA and TB for LT to resonate with. The split pair adds its dummies'
wells and the TA and TB crossover to those nodes, which moves the peak down
by 75 MHz and not into the window.

## Fix

The tank's capacitance was made explicit: a 1.5 pF MIM capacitor CT from T
to VSS with LT retuned to 0.52 nH (tank tuning note). The peak then lies
between 4.585 and 5.135 GHz at the five corners and holds with the M13
junctions at half and one and a half times (tank sensitivity runs).
