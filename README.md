# clover-mix

clover-mix is a 2.45 GHz double-balanced Gilbert-cell down-conversion mixer
macro on SKY130 (sky130A, 1.8 V devices) for the duty-cycled receiver of an
industrial sensor chip. A pseudo-differential common-source transconductor
drives an NMOS switching quad, and a cross-coupled pfet_01v8_lvt pair injects
60% of the transconductor current at the quad's tail nodes P and Q. Each
injection device has its own current source (M13A, M13B) and is coupled to
the tail inductor LT through its own MIM capacitor, so the pair gives a
negative conductance for the RF signal but has no DC loop. A PMOS active
load with a single-stage CMFB amplifier, a source-follower IF buffer and a
constant-gm bias with start-up and power-down complete the macro. It has no
logic. The IF is 10 MHz, with RF at 2.46 GHz and LO at 2.45 GHz.

## 1. Block diagram

```
                      VDD
                       |
                 clover_load ---------------------------+
          ML1, ML2, RL halves, CMFB amplifier          |
                  OP |     | ON                        |
                     |     +------------------+        |
                     +-------------------+    |        |
                                         |    |        |
 LOP, LON --+                            v    v        |
            +-- clover_inputs --LP, LN-> clover_core --+--> clover_buffer --> IFP, IFN
 RFP, RFN --+   2 pF, 1 pF,   --GP, GN-> M1, M2, quad M3 to M6,
                10 kOhm bias             MP1, MP2 at P, Q
                  ^    ^                   TA | | TB
             VBG  |    | VBLO              clover_tank (CTA, CTB, LT)
                  |    |                      ^ ^
 EN ------------> clover_bias ----M13A, M13B--+-+
                  VCMREF, IBCM to the load, VBB to the buffer
```

The blocks are SPICE subcircuits in `cells/`, one a file:
`clover_core`, `clover_inputs`, `clover_tank`, `clover_load`,
`clover_buffer` and `clover_bias`, with `clover_mix` (the macro) and
`clover_mix_open` (the CMFB loop brought out as CMO and CMG) above them.

## 2. Pins

The macro's pins are listed in the following table.

| Pin      | Direction | Description                                              |
|----------|-----------|----------------------------------------------------------|
| VDD      | supply    | 1.62 V to 1.98 V                                         |
| VSS      | ground    | substrate and return                                     |
| EN       | input     | 1.8 V CMOS level, high enables                           |
| RFP, RFN | input     | RF 2.46 GHz from 100 Ohm differential, AC-coupled        |
| LOP, LON | input     | LO 2.45 GHz, 0.6 V differential peak through 50 Ohm per side, AC-coupled |
| IFP, IFN | output    | IF 10 MHz into 1 pF in parallel with 10 kOhm differential |

## 3. Results

The figures below are from `signoff run signoff/clover_mix.toml` at commit 37258d0
(build/signoff/clover_mix/spec/table.md of that run, which ended SIGNOFF OPEN). Every
transistor figure comes from the schematic with junction areas and estimated wire loads,
at the worst of the five corners unless the row names one corner. No layout has been
extracted yet, and the model rows are not measured because the model is not built.
Open items are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Source and status |
|-----|-------|-------|------|-------|-------------------|
| conversion_gain_typical | at least 12 | 20.161 | dB | tt | schematic, met |
| conversion_gain | at least 12 | 17.798 | dB | ss_hot | schematic, met |
| wake_up | at most 500 | 408.07 | ns | ss_cold | schematic, met |
| powerdown_current | at most 2 | 0.2156 | uA | ff_hot | schematic, met |
| active_current | at most 4 | 3.4784 | mA | tt | schematic, met |
| no_oscillation | at most 1 | 0.0025961 | mV | ss_hot | schematic, met |
| cmfb_phase_margin | at least 55 | 64.236 | deg | ff_cold | schematic, met |
| bias_startup | at most 500 | 47.593 | ns | ss_hot | schematic, met |
| iip3 | at least -10 | - | dBm | - | model not built yet, not measured |
| noise_figure | at most 14 | - | dB | - | model not built yet, not measured |
| model_agreement | at most 1 | - | dB | - | model not built yet, not measured |
| offset_sigma (stretch) | at most 10 | 7.7579 | mV | tt, sigma of 30 samples | schematic, met (stretch) |
| noise_figure_typical (stretch) | at most 11 | - | dB | - | model not built yet, not measured |
| latch_margin (project) | at most 0.6 | 0.52374 | - | ss_cold | schematic, met |
| latch_settle (project) | at most 1 | 0.0082005 | mV | ss_hot | schematic, met |
| m13_headroom (project) | at least 250 | 299.23 | mV | ss_hot | schematic, met |
| quad_share (project) | at least -30, at most 30 | 6.2032 | % | ss_cold | schematic, met |
| quad_current_p (project) | at most 30 | 23.617 | % | tt, 3sigma of 30 samples | schematic, met |
| quad_current_q (project) | at most 30 | 23.01 | % | tt, 3sigma of 30 samples | schematic, met |
| enable_gain (project) | at least 12 | 19.985 | dB | tt sample 2 | schematic, met |
| enable_balance (project) | at most 50 | 2.7172 | mV | tt sample 2 | schematic, met |

## 4. Use

Two commands are needed.

| Command     | Action                                                                 |
|-------------|------------------------------------------------------------------------|
| `make`      | runs the whole mixer at typical (gain, active, wake) and prints the figures |
| `make test` | the CI run: pytest, then `signoff run signoff/clover_mix.toml` whole    |

`make gmid` writes the gm/ID tables to `build/gmid/`, and
`make startup-check` runs the start-up and wake testbenches at all five
corners on a copy without the start-up device and records the result in
`doc/notes/startup-check.md`.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`
(`sky130A`), Python 3 with NumPy, pytest and Matplotlib, and `signoff`, the
project's sign-off tool, which runs every testbench at the corners of the
specification and holds each figure to its limit. Only its last line,
SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which CI prints.

## 5. Layout of the repository

The repository is organised as follows.

| Path              | Contents                                                       |
|-------------------|----------------------------------------------------------------|
| `cells/`          | block subcircuits                                              |
| `benches/`        | ngspice testbenches, one a row                                 |
| `tools/`          | `fft.py` (coherent tone amplitude), `gmid.py` (gm/ID tables), start-up check |
| `tests/`          | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`        | sign-off configuration, locked limits, pending list            |
| `doc/`            | design review table and design notes                           |
