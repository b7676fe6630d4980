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
The core is drawn by one gdstk script (`layout/clover_core.py`) from unit
devices that the kit's generator writes in Magic: M1 and M2 interdigitated
ABBA with dummies, the quad common-centroid, and MP1 and MP2 each split into
two units, cross-coupled over two rows with a dummy at each row end and each
unit in an n-well on its own source. Its extracted netlist
replaces the schematic in every transistor row. The other blocks stay
schematic.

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

The figures below are from the sign-off run of `make test` in CI on a clean
clone of commit 66715a1 (`build/signoff/*/spec/table.md` of that run). It
ended SIGNOFF PASS for `clover_core.toml` and `crossings.toml` and SIGNOFF
OPEN for `clover_mix.toml`, in 14 min 21 s on 8 cores with 3836.8 s of
ngspice analysis. The two noise rows come instead from the run of `make model`
at commit 305dd2e (model runs note), after the noise factor was mended to
take the input termination at 290 K in the total as well (noise reference
note); the other model rows of that run are the same as in CI. In every transistor row the core is the netlist that Magic
extracted from the drawn layout, with capacitance, and the other blocks are
schematics with junction areas and estimated wire loads. The model rows come
from `model/clover_model.py`, whose block runs use the same netlists at the
same corner, and the noise figure is an estimate from `.noise`, because
ngspice has no periodic noise analysis. Each figure is the worst of the five
corners unless the row names one corner. The datasheet (`doc/datasheet.rst`)
gives every figure with its spread, the model's terms, the typical curves
and the injection comparison. Open items are listed in `signoff/pending`.

The rows of `signoff/clover_mix.toml` are listed in the following table.

| Row | Limit | Worst | Unit | Where | Source and status |
|-----|-------|-------|------|-------|-------------------|
| conversion_gain_typical | at least 12 | 19.544 | dB | tt | extracted core, met |
| conversion_gain | at least 12 | 18.584 | dB | ss_hot | extracted core, met |
| wake_up | at most 500 | 329.44 | ns | ss_cold | extracted core, met |
| powerdown_current | at most 2 | 1.754 | uA | ff_hot | extracted core, met |
| active_current | at most 4 | 3.602 | mA | tt | extracted core, met |
| no_oscillation | at most 1 | 0.0027 | mV | ss_hot | extracted core, met |
| cmfb_phase_margin | at least 55 | 71.57 | deg | ff_cold | extracted core, met |
| bias_startup | at most 500 | 88.03 | ns | ss_cold | extracted core, met |
| iip3 | at least -10 | -7.30 | dBm | ff_cold | model, met |
| noise_figure | at most 14 | 10.78 | dB | ss_hot | model, estimate from .noise, source at 290 K, met; `make model` at 305dd2e |
| model_agreement | at most 1 | 0.561 | dB | ff_hot | model against the extracted core, met |
| offset_sigma (stretch) | at most 10 | 11.39 | mV | tt, sigma of 30 samples | extracted core, missed (stretch) |
| noise_figure_typical (stretch) | at most 11 | 9.02 | dB | tt | model, estimate from .noise, source at 290 K, met (stretch); `make model` at 305dd2e |
| latch_margin (project) | at most 0.6 | 0.417 | - | ss_cold | extracted core, met |
| latch_settle (project) | at most 1 | 0.0095 | mV | ss_hot | extracted core, met |
| m13_headroom (project) | at least 250 | 415.4 | mV | ss_hot | extracted core, met |
| quad_share (project) | -30 to 30 | -4.0 to 3.3 | % | ss_hot, ff_cold | extracted core, met |
| quad_current_p (project) | at most 30 | 21.5 | % | tt, 3 sigma of 30 samples | extracted core, met |
| quad_current_q (project) | at most 30 | 21.2 | % | tt, 3 sigma of 30 samples | extracted core, met |
| enable_gain (project) | at least 12 | 19.17 | dB | tt sample 4 | extracted core, met |
| enable_balance (project) | at most 50 | 3.36 | mV | tt sample 1 | extracted core, met |
| device_stress_powerdown (project) | at most 1.98 | 1.98 | V | ff_cold | extracted core, met |
| device_stress_active (project) | at most 1.98 | 1.98 | V | ff_cold | extracted core, met |
| device_stress (project) | at most 1.98 | 1.98 | V | ff_hot, under the rounding step by less than 0.05 mV | extracted core, met |
| iip3_transistor (project) | at least -10 | -7.71 | dBm | ff_cold | extracted core, two-tone in agree, met |
| model_iip3_agreement (project) | at most 1 | 0.41 | dB | ff_cold | model against the extracted core, met |
| tank_peak (project) | 4.41 to 5.39 | 4.56 to 5.10 | GHz | ss_hot, ff_cold | extracted core, met |
| tank_cm_ratio (project) | at least 0 | 0.349 | dB | ff_hot | extracted core, met |
| tail_capacitance_p (project) | at most 300 | 362.3 | fF | ss_cold | extracted core, unmet, pending |
| tail_capacitance_q (project) | at most 300 | 361.9 | fF | ss_cold | extracted core, unmet, pending |
| tail_wiring_balance (project) | at most 2 | 0.18 | % | every corner | extracted core, met |

The drawn core alone (`signoff/clover_core.toml`, kind analog) is DRC clean in
KLayout and Magic, matches its schematic in netgen (8 devices, 12 ports),
covers 30.7 um by 46.6 um (1432 um2) and adds 227 fF of wiring capacitance.
Its one locked row, core_conversion_gain, is 18.58 dB at worst (ss_hot) in
the same run, which ended SIGNOFF PASS for it.
The rows of `signoff/crossings.toml`, at seven crossing corners with the core
extracted, are listed in the following table.

| Row | Limit | Worst | Unit | Where |
|-----|-------|-------|------|-------|
| crossing_gain | at least 12 | 17.77 | dB | ff, 1.62 V, 105 C, low R and C |
| crossing_wake_up | at most 500 | 294.3 | ns | sf, 1.62 V, -40 C |
| crossing_m13_headroom | at least 250 | 300.0 | mV | ss, 1.62 V, 105 C, low R and C |
| crossing_latch_margin | at most 0.6 | 0.357 | - | fs, 1.62 V, -40 C |
| crossing_cmfb_phase_margin | at least 55 | 72.96 | deg | fs, 1.62 V, -40 C |
| crossing_tank_peak | 4.41 to 5.39 | 4.675 to 5.025 | GHz | ff, 1.98 V, -40 C, high R and C; ff, 1.62 V, 105 C, low R and C |
| crossing_tank_cm_ratio | at least 0 | 0.398 | dB | ff, 1.62 V, 105 C, low R and C |
| crossing_device_stress (and its power-down and active rows) | at most 1.98 | 1.98 | V | ff, 1.98 V, -40 C, high R and C |
| crossing_iip3 | at least -10 | -7.80 | dBm | ss, 1.62 V, 105 C, low R and C |

The transistor IIP3 runs at every corner (in `agree`) and every crossing,
with tones at 2.460 and 2.465 GHz, 10 mV differential peak each, read over
200 ns. In the run above it is -7.71 dBm at worst of the corners (ff_cold)
and -7.80 dBm of the crossings (ss, 1.62 V, 105 C, low R and C), and the
model's IIP3 lies within 0.41 dB of it at every corner. The model's quad
stage is a two-tone with the LO running into a linear copy of the load
(datasheet, section 6.2; IIP3 at the tail note). `make two-tone` (commit
75bcbd5, core extracted, two-tone runs notes) finds the 1 MHz-spaced two-tone over
1 us 0.25 to 0.33 dB above the short one at tt, ff_cold and ss_rlow_hot, and
the products growing 2.9:1 to 3.0:1 at tones 6 dB larger. The noise figure
refers the source to 290 K.

![clover_core layout](doc/img/clover_core_layout.png)

## 4. Use

The make targets are listed in the following table.

| Command            | Action                                                                 |
|--------------------|------------------------------------------------------------------------|
| `make`             | draws the core, then runs the whole mixer at typical (gain, active, wake) |
| `make test`        | the CI run: pytest, the drawn core, then `signoff run` on each configuration |
| `make layout`      | writes `build/gds/clover_core.gds` from the kit's unit devices and `layout/clover_core.py` |
| `make layout-png`  | redraws `doc/img/clover_core_layout.png` from the GDS                  |
| `make two-tone`    | transistor IIP3 with tones 1 MHz and 5 MHz apart, at two levels, at tt, ff_cold and ss_rlow_hot, recorded in `doc/notes/two-tone-runs.md` and `doc/notes/two-tone-crossing-runs.md` |
| `make iip3-stages` | each stage's tone over third-order product at every corner, schematic core, recorded in `doc/notes/iip3-stages-runs.md` |
| `make crossings`   | each block's shortest testbench at the crossings, recorded in `doc/notes/crossings-runs.md` |
| `make startup-check` | start-up and wake without the start-up device, recorded in `doc/notes/startup-check.md` |
| `make tank-sensitivity` | tank peak and tail impedance with the M13 junctions at half and one and a half times, recorded in `doc/notes/tank-sensitivity-runs.md` |
| `make gmid`        | gm/ID tables in `build/gmid/`                                           |
| `make model`       | the model, agree and gain testbenches at every corner, recorded in `doc/notes/model-runs.md` |
| `make injection`   | gain and noise estimate at tt with the injection on and off, recorded in `doc/notes/injection-runs.md` |
| `make curves`      | the datasheet's curves in `doc/img/`, after `make model`, recorded in `doc/notes/curves-runs.md` |

The project needs ngspice 45, Magic and netgen, the SKY130 kit under
`$PDK_ROOT` (`sky130A`), Python 3 with NumPy, pytest, Matplotlib and gdstk,
KLayout's Python module under `$PYTHON_EXE` for the layout picture, and
`signoff`, the
project's sign-off tool, which runs every testbench at the corners of the
specification and holds each figure to its limit. Only its last line,
SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which CI prints.

## 5. Layout of the repository

The repository is organised as follows.

| Path              | Contents                                                       |
|-------------------|----------------------------------------------------------------|
| `cells/`          | block subcircuits                                              |
| `layout/`         | unit devices from the kit's generator in Magic, and the core's gdstk script |
| `benches/`        | ngspice testbenches, one a row, and the injection-off variant in `benches/variants/` |
| `model/`          | `clover_model.py`, the model of gain, IIP3 and DSB noise estimate, and the agree testbench |
| `tools/`          | `fft.py` (coherent tone amplitude), `two_tone.py` (IIP3), `gmid.py` (gm/ID tables), `curves.py` (datasheet plots), run records, layout picture |
| `tests/`          | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`        | sign-off configurations (`clover_mix`, `clover_core`, `crossings`), locked limits, pending list |
| `doc/`            | datasheet, design review table, design notes and plots         |
