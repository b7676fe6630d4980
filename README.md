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
constant-gm bias with start-up and power-down complete the macro. With EN
low a power switch cuts the load from VDD, so the macro draws tens of
nanoamperes. It has no logic. The IF is 10 MHz, with RF at 2.46 GHz and LO at 2.45 GHz.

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
                5/10 kOhm bias           MP1, MP2 at P, Q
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
The core, the load, the IF buffer and the bias are drawn, each by one gdstk
script in `layout/` from unit devices that the kit's generator writes in
Magic. The core has M1 and M2 interdigitated ABBA with dummies, the quad
common-centroid, and MP1 and MP2 each split into two units, cross-coupled
over two rows with a dummy at each row end and each unit in an n-well on its
own source. The load has ML1 and ML2 common-centroid under the mirrored
Miller capacitors and the RL halves and CMFB pair with dummies, the buffer
has each follower in isolated p-wells on its own source, ABBA, and the bias
has M13A, M13B and the mirror diode XMPD interdigitated in one PMOS array.
`make extract` writes Magic's netlist of each drawn block, with wiring
capacitance, and merges alike fingers into kit devices with copies (merged
fingers note). Those netlists replace the schematics in every transistor
row. The inputs and the tank stay schematic.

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

The figures below are from the sign-off run of `make test` on a clean
clone of commit ccdd7cf with an empty HOME (`build/signoff/*/spec/values.csv`
of that run). It ended SIGNOFF PASS for `clover_core.toml`,
`clover_load.toml`, `clover_buffer.toml`, `clover_bias.toml` and
`crossings.toml` and SIGNOFF OPEN for `clover_mix.toml`, in 14 min 11 s on
8 cores with 3472.6 s of ngspice analysis. In every transistor row the core,
the load, the IF buffer and the bias are the netlists that Magic extracts
from their drawn layouts, with capacitance, and their alike fingers merged
(merged fingers note). The inputs and the tank are schematics, so signoff
labels the rows "on the schematic". The model rows come from
`model/clover_model.py`, whose block runs use the same netlists at the same
corner, and the noise figure is an estimate from `.noise`, because ngspice
has no periodic noise analysis. Each figure is the worst of the five
corners unless the row names one corner. The datasheet (`doc/datasheet.rst`)
gives every figure with its spread, the model's terms, the typical curves
and the injection comparison. Open items are listed in `signoff/pending`.

The rows of `signoff/clover_mix.toml` are listed in the following table.

| Row | Limit | Worst | Unit | Where | Source and status |
|-----|-------|-------|------|-------|-------------------|
| conversion_gain_typical | at least 12 | 19.541 | dB | tt | extracted blocks, met |
| conversion_gain | at least 12 | 18.58 | dB | ss_hot | extracted blocks, met |
| wake_up | at most 500 | 348.65 | ns | ss_cold | extracted blocks, met |
| powerdown_current | at most 2 | 0.035 | uA | ff_hot | extracted blocks and drawn wells, met |
| active_current | at most 4 | 3.620 | mA | tt | extracted blocks, met |
| no_oscillation | at most 1 | 0.00008 | mV | ss_cold | extracted blocks, met |
| cmfb_phase_margin | at least 55 | 65.40 | deg | ff_cold | extracted blocks, met |
| bias_startup | at most 500 | 203.28 | ns | ss_cold | extracted blocks, met |
| iip3 | at least -10 | -7.56 | dBm | ff_cold | model, met |
| noise_figure | at most 14 | 10.76 | dB | ss_hot | model, estimate from .noise, source at 290 K, met |
| model_agreement | at most 1 | 0.830 | dB | ff_hot | model against the extracted blocks, met |
| offset_sigma (stretch) | at most 10 | 11.17 | mV | tt, sigma of 30 samples | extracted blocks, missed (stretch) |
| noise_figure_typical (stretch) | at most 11 | 8.96 | dB | tt | model, estimate from .noise, source at 290 K, met (stretch) |
| powerdown_current_margin (project) | at most 0.5 | 0.035 | uA | ff_hot | extracted blocks and drawn wells, met |
| latch_margin (project) | at most 0.6 | 0.415 | - | ss_cold | extracted blocks, met |
| latch_settle (project) | at most 1 | 0.0001 | mV | ff_hot | extracted blocks, met |
| m13_headroom (project) | at least 250 | 408.7 | mV | ss_hot | extracted blocks, met |
| quad_share (project) | -30 to 30 | -6.5 to -2.2 | % | ff_hot, ss_cold | extracted blocks, met |
| quad_current_p (project) | at most 30 | -26.6 to 25.8 | % | tt, 3 sigma of 30 samples | extracted blocks, met |
| quad_current_q (project) | at most 30 | -23.1 to 19.9 | % | tt, 3 sigma of 30 samples | extracted blocks, met |
| enable_gain (project) | at least 12 | 19.14 | dB | tt sample 1 | extracted blocks, met |
| enable_balance (project) | at most 50 | 5.89 | mV | tt sample 1 | extracted blocks, met |
| enable_gain_corners (project) | at least 12 | 18.58 | dB | ss_hot | extracted blocks, met |
| enable_balance_corners (project) | at most 50 | 0.012 | mV | ss_cold | extracted blocks, met |
| device_stress_powerdown (project) | at most 1.98 | 1.98 | V | ff_cold, ff_hot | extracted blocks, met |
| device_stress_active (project) | at most 1.98 | 1.98 | V | ff_cold, ff_hot | extracted blocks, met |
| device_stress (project) | at most 1.98 | 1.98 | V | ff_cold (1.9848 V exactly) | extracted blocks, met |
| iip3_transistor (project) | at least -10 | -7.93 | dBm | ff_cold | extracted blocks, two-tone in agree, met |
| model_iip3_agreement (project) | at most 1 | 0.41 | dB | ss_cold | model against the extracted blocks, met |
| tank_peak (project) | 4.41 to 5.39 | 4.63 to 5.12 | GHz | ss_hot, ff_cold | extracted blocks, met |
| tank_cm_ratio (project) | at least 0 | 0.434 | dB | ff_hot | extracted blocks, met |
| tail_capacitance_p (project) | at most 300 | 363.8 | fF | ss_cold | extracted blocks, unmet, pending |
| tail_capacitance_q (project) | at most 300 | 363.4 | fF | ss_cold | extracted blocks, unmet, pending |
| tail_wiring_balance (project) | at most 2 | 0.18 | % | every corner | extracted core, met |

Each drawn block also has a configuration of its own, which lists it alone
(the other blocks schematic), holds it to DRC in KLayout and Magic and to LVS
in netgen, and runs one locked row on it extracted. The drawn blocks are
listed in the following table (same run).

| Block | Area | Wiring capacitance | Row | Worst |
|-------|------|--------------------|-----|-------|
| clover_core | 30.7 um x 46.6 um, 1432 um2 | 227 fF | core_conversion_gain, at least 12 dB | 18.65 dB, ss_hot |
| clover_load | 41.7 um x 105.8 um, 4415 um2 | 913 fF | load_cmfb_phase_margin, at least 55 deg | 64.31 deg, ff_cold |
| clover_buffer | 44.0 um x 78.2 um, 3440 um2 | 406 fF | buffer_conversion_gain, at least 12 dB | 20.12 dB, ss_hot |
| clover_bias | 92.1 um x 251.1 um, 23120 um2 | 2474 fF | bias_wake_up, at most 500 ns | 337.81 ns, ss_cold |

The power states were repaired in the drawn blocks (power states note).
With EN low a power switch XMPWR cuts the loads' sources (VDDL) from VDD
and XMPWD holds VDDL at VSS, so ML1 and ML2 no longer leak with the whole
supply across them. TA and TB, and in the load OP and ON, are released about
20 ns after the other mirror outputs, so that M1 and M2 lead M13A and M13B.
The CMFB tail runs at 45 uA and the RF gate-bias resistors are 5 kOhm, which
shortens the two slowest steps of the wake-up. The rows that moved most
are listed in the following table, worst of the five corners, CI at commit
dea8c12 against the run above.

| Row | Before | After |
|-----|--------|-------|
| powerdown_current, ff_hot | 1.786 uA | 0.035 uA (13 nA of it the drawn wells, an over-estimate) |
| powerdown current, fs crossing at 1.62 V, 105 C | 4.99 uA (signoff sim, powerdown wells note) | 0.065 uA |
| wake_up, ss_cold | 413.32 ns | 348.65 ns |
| crossing_wake_up, sf_cold | 365.5 ns | 314.0 ns |
| device_stress, exact | 1.9877 V (missed) | 1.9848 V (met) |
| crossing_device_stress, exact | 1.9882 V (missed) | 1.9835 V (met) |
| enable_gain, ss_cold | not run (a copy read -7.8 dB at 290 to 390 ns) | 20.23 dB over 400 to 500 ns |
| crossing_iip3, ss with low R and C at 105 C | -8.04 dBm | -8.72 dBm |

The rows of `signoff/crossings.toml`, at seven crossing corners with the
same blocks extracted, are listed in the following table.

| Row | Limit | Worst | Unit | Where |
|-----|-------|-------|------|-------|
| crossing_gain | at least 12 | 17.71 | dB | ff, 1.62 V, 105 C, low R and C |
| crossing_wake_up | at most 500 | 314.0 | ns | sf, 1.62 V, -40 C |
| crossing_m13_headroom | at least 250 | 290.1 | mV | ss, 1.62 V, 105 C, low R and C |
| crossing_powerdown_current | at most 0.5 | 0.065 | uA | fs, 1.62 V, 105 C |
| crossing_enable_gain | at least 12 | 17.71 | dB | ff, 1.62 V, 105 C, low R and C |
| crossing_enable_balance | at most 50 | 0.011 | mV | ss, 1.62 V, 105 C, low R and C |
| crossing_latch_margin | at most 0.6 | 0.402 | - | sf, 1.62 V, -40 C |
| crossing_cmfb_phase_margin | at least 55 | 67.63 | deg | ff, 1.62 V, 105 C, low R and C |
| crossing_tank_peak | 4.41 to 5.39 | 4.77 to 5.04 | GHz | ff, 1.98 V, -40 C, high R and C; ff, 1.62 V, 105 C |
| crossing_tank_cm_ratio | at least 0 | 0.570 | dB | ff, 1.62 V, 105 C, low R and C |
| crossing_device_stress (power-down and active rows 1.98) | at most 1.98 | 1.98 | V | ff, 1.98 V, -40 C, high R and C |
| crossing_iip3 | at least -10 | -8.72 | dBm | ss, 1.62 V, 105 C, low R and C |

The transistor IIP3 runs at every corner (in `agree`) and every crossing,
with tones at 2.460 and 2.465 GHz, 10 mV differential peak each, read over
200 ns, and the model's IIP3 lies within 0.41 dB of it at every corner. The
model's quad stage is a two-tone with the LO running into a linear copy of
the load (datasheet, section 6.2; IIP3 at the tail note). The noise figure
refers the source to 290 K. The ngspice total is over the 3000 s set for
this scope and is listed in `signoff/pending` (CI CPU time note).

The drawn core, load, IF buffer and bias are shown below.

![clover_core layout](doc/img/clover_core_layout.png)
![clover_load layout](doc/img/clover_load_layout.png)
![clover_buffer layout](doc/img/clover_buffer_layout.png)
![clover_bias layout](doc/img/clover_bias_layout.png)

## 4. Use

The make targets are listed in the following table.

| Command            | Action                                                                 |
|--------------------|------------------------------------------------------------------------|
| `make`             | draws and extracts the blocks, then runs the whole mixer at typical (gain, active, wake) |
| `make test`        | the CI run: the drawn blocks, pytest, then `signoff run` on each configuration |
| `make layout`      | writes `build/gds/` for the core, load, buffer and bias from the kit's unit devices and the scripts in `layout/` |
| `make extract`     | Magic's netlist of each drawn block in `build/extracted/`, its alike fingers merged in `build/merged/` |
| `make layout-png`  | redraws the layout pictures in `doc/img/` from the GDS                 |
| `make layout-compare` | the rows' testbenches on the schematics at every corner, and on Magic's netlists finger by finger against the merged ones at tt, ss_hot and ff_cold, recorded in `doc/notes/schematic-runs.md`, `finger-runs.md` and `merged-runs.md` |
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
| `layout/`         | unit devices from the kit's generator in Magic, one gdstk script for each drawn block, `drawing.py` (the layers, vias, taps, tracks and labels that the scripts share), and the block list that `make extract` hands to `signoff extract` |
| `benches/`        | ngspice testbenches, one a row, and the injection-off variant in `benches/variants/` |
| `model/`          | `clover_model.py`, the model of gain, IIP3 and DSB noise estimate, and the agree testbench |
| `tools/`          | `fft.py` (coherent tone amplitude), `two_tone.py` (IIP3), `merge_fingers.py` (extracted fingers as kit devices with copies), `stress.py` (device terminal voltages), `well_area.py` (drawn well areas), `gmid.py` (gm/ID tables), `curves.py` (datasheet plots), run records, layout picture |
| `tests/`          | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`        | sign-off configurations (`clover_mix`, `crossings`, and `clover_core`, `clover_load`, `clover_buffer`, `clover_bias` for the drawn blocks), locked limits, pending list |
| `doc/`            | datasheet, design review table, design notes and plots         |
