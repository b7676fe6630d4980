Noise figure referred to 290 K
==============================

## Failure

The model's DSB noise figure was one plus the added output density over the
source's, both from `.noise` at the corner's temperature. The noise factor
refers the source to 290 K, so a network that adds nothing read 0 dB at every
corner instead of 10 log10((T + 273.15) / 290): 1.15 dB at 105 C, 0.15 dB at
27 C and -0.95 dB at -40 C. The hot corners read about 1.1 dB low and the
cold ones about 0.95 dB high. The model's own check of RL (its `.noise`
against 4kTR at T + 273.15) reads 1.00, which is right for RL and says
nothing about the reference.

## Fix

`noise_figure_dsb` takes the temperature and returns
10 log10((source + added) / (source 290 / (T + 273.15))). The model prints
`nf_temp_c` beside `nf_dsb_db`, and the noise plot's title names both. The
tests hold a network that adds nothing (the formula alone) and a resistor-only
network run in ngspice (a 100 Ohm source into a noiseless load) at 1.15 dB at
105 C and 0.15 dB at 27 C, and the whole noise sum at 105 C against 290 K.

## Figures

The estimates per corner are listed in the following table. Before: model
run at commit 7724f2c (ML1 and ML2 at W 240), source at T. After: model run
of `make model` at commit 75bcbd5 (ML1 and ML2 at W 320), source at 290 K.

| Corner  | Before  | After    |
|---------|---------|----------|
| tt      | 8.81 dB | 9.03 dB  |
| ss_cold | 8.76 dB | 7.90 dB  |
| ss_hot  | 9.64 dB | 10.89 dB |
| ff_cold | 8.10 dB | 7.21 dB  |
| ff_hot  | 9.05 dB | 10.27 dB |

The reference accounts for +0.15, -0.95 and +1.15 dB of the change; the rest,
0.06 to 0.10 dB, comes from the circuit changes between the two commits, the
wider ML1 and ML2 among them; it was not split further. The worst
corner, ss_hot at 10.89 dB, keeps 3.1 dB to the 14 dB limit, and tt keeps
2.0 dB to the 11 dB stretch row.
