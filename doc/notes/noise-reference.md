Noise figure referred to 290 K
==============================

## Failure

The model's DSB noise figure was one plus the added output density over the
source's, both from `.noise` at the corner's temperature. The noise factor
takes the input termination at 290 K, so the source's density at T stood
where its density at 290 K belongs: the added part was weighed against a
source 1.304 times too strong at 105 C and 0.804 times too weak at -40 C.
The model's own check of RL (its `.noise` against 4kTR at T + 273.15) reads
1.00, which is right for RL and says nothing about the reference.

## First fix, and its fault

The first fix (commit 75bcbd5) returned
10 log10((source + added) / (source 290 / (T + 273.15))): it referred the
source to 290 K in the denominator but left it at T in the total, so the
source's own excess over 290 K counted as noise of the macro. A network that
adds nothing then read 10 log10((T + 273.15) / 290), 1.15 dB at 105 C, and
the tests held that figure. By the definition of the noise factor a
noiseless network reads 0 dB at every temperature. The design review's own
figures for this finding (about 10.7, 10.1 and 8.94 dB at ss_hot, ff_hot and
tt) follow the definition; its expected 1.15 dB for a resistor-only network
does not, and is not what the tests hold now. The fault was found by reading
the formula again before the stop, after CI at 66715a1 had passed with it.

## Fix

`noise_figure_dsb` takes the temperature and returns
10 log10(1 + added / (source 290 / (T + 273.15))), that is
F = 1 + (added / source) (T + 273.15) / 290. The source's sidebands at
3 fLO, which the noise factor counts as added, are referred to 290 K as
well. The model prints `nf_temp_c` beside `nf_dsb_db`, and the noise plot's
title names both. The tests hold:

- a network that adds nothing at 0 dB at 105, 27, 16.85 and -40 C;
- the formula at added = source, 10 log10(1 + (T + 273.15) / 290);
- a resistor-only network run in ngspice: the 100 Ohm source, a 100 Ohm
  series resistor and a noiseless load, which adds as much as the source
  at T, at 3.625 dB at 105 C, 3.086 dB at 27 C and 3.010 dB at 290 K (the
  matched pad's 1 + (L - 1) T / 290 with L = 2);
- the whole noise sum with the same densities at 105 C against 290 K, F - 1
  larger by 378.15 / 290;
- the source's 3 fLO share referred to 290 K.

The new tests, run once against the model of 75bcbd5 (the first form),
fail 10 of 12; the two at 290 K pass, where the two forms agree.

## Figures

The estimates per corner are listed in the following table. Before: model
run at commit 7724f2c (ML1 and ML2 at W 240), source at T. First form:
model run of `make model` at commit 75bcbd5 (ML1 and ML2 at W 320), the
same figures in CI at 66715a1. After: model run of `make model` at commit
305dd2e (model runs note), the same circuit.

| Corner  | T      | Before  | First form | After    |
|---------|--------|---------|------------|----------|
| tt      | 27 C   | 8.81 dB | 9.03 dB    | 9.02 dB  |
| ss_cold | -40 C  | 8.76 dB | 7.90 dB    | 8.04 dB  |
| ss_hot  | 105 C  | 9.64 dB | 10.89 dB   | 10.78 dB |
| ff_cold | -40 C  | 8.10 dB | 7.21 dB    | 7.37 dB  |
| ff_hot  | 105 C  | 9.05 dB | 10.27 dB   | 10.14 dB |

From before to after, the reference multiplies F - 1 by 1.035 at 27 C, 1.304
at 105 C and 0.804 at -40 C; the rest comes from the circuit changes between
the two commits, the wider ML1 and ML2 among them, and was not split
further. Gain, IIP3 and every figure of the model run other than the noise
figure and the noise shares are the same at 75bcbd5 and 305dd2e. The worst
corner, ss_hot at 10.78 dB, keeps 3.2 dB to the 14 dB limit, and tt keeps
2.0 dB to the 11 dB stretch row.
