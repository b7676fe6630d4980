#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clover_model.py    gain, IIP3 and noise estimate from block runs
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import fft  # noqa: E402
import two_tone  # noqa: E402

F_LO          = 2.45e9
F_RF          = 2.46e9
F_IF          = 10e6
R_SOURCE      = 100.0
LO_SOURCE_PK  = 0.6
BOLTZMANN     = 1.380649e-23
T_NOISE_REF   = 290.0
R_REF         = 3.625e3
IREF_DESIGN   = 20e-6
NGSPICE_LIMIT = 1800

# two-tone with the LO running, the tones of benches/iip3.sp: 5 MHz apart, so
# that 200 ns after the gain's 100 ns of settling holds whole periods of every
# tone and product
TONE_LOW      = 2.460e9
TONE_HIGH     = 2.465e9
TONE_MV       = 10.0
TONE_WINDOW   = (100e-9, 300e-9)
TONE_STEP     = 10e-12

# sweep and fit ranges, differential; the fits reach order 7 because the quad's
# and load's curves are not cubic over the range that the fit needs for accuracy
GM_SWEEP_V    = 0.1
GM_FIT_V      = 0.05
IF_SWEEP_A    = 0.4e-3
IF_FIT_A      = 0.4e-3
FIT_ORDER     = 7
SWEEP_STEPS   = 40

LO_PHASES     = 16


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def db20(ratio):
    if not ratio > 0:
        raise ModelError(f"gain term {ratio!r} is not positive")
    return 20 * math.log10(ratio)


def switching_factor(vov, vlo):
    """1 - sqrt(2) Vov / (pi VLO), with VLO the differential LO peak at the quad gates."""
    if not (vov > 0 and vlo > 0):
        raise ModelError(f"switching factor needs positive Vov and VLO, got {vov!r}, {vlo!r}")
    factor = 1 - math.sqrt(2) * vov / (math.pi * vlo)
    if factor <= 0:
        raise ModelError(f"LO of {vlo:.3g} V cannot switch a quad with Vov {vov:.3g} V")
    return factor


def conversion_gain(gm, rl, vov, vlo, input_factor, tail_factor, load_factor, buffer_factor):
    """Voltage conversion gain, RF pins to IF pins, as a ratio."""
    core = (2 / math.pi) * gm * rl * switching_factor(vov, vlo)
    return core * input_factor * tail_factor * load_factor * buffer_factor


def odd_fit(x, y, span, order=5):
    """Least-squares fit y = c1 x + c3 x^3 + ... over |x| <= span; returns (c1, c3)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order_of_x = np.argsort(x)
    x, y = x[order_of_x], y[order_of_x]
    inside = np.abs(x) <= span * (1 + 1e-9)
    powers = list(range(1, order + 1, 2))
    if np.count_nonzero(inside) < 2 * len(powers):
        raise ModelError(f"{np.count_nonzero(inside)} points within +-{span:g}, "
                         f"too few for an order-{order} fit")

    # fitted in x / span, so that the high powers stay well conditioned
    scaled = x[inside] / span
    basis = np.column_stack([scaled ** p for p in powers])
    coefficients, *_ = np.linalg.lstsq(basis, y[inside] - np.interp(0.0, x, y), rcond=None)
    return float(coefficients[0] / span), float(coefficients[1] / span ** 3)


def intercept_peak(ratio):
    """Input peak of one tone at the intercept, from the cubic ratio c3 / c1 (real or complex)."""
    if ratio == 0:
        return math.inf
    return math.sqrt(4 / (3 * abs(ratio)))


def cascade_ratio(front_ratio, back_ratio, front_gain):
    """c3 / c1 of g(f(x)) with f = a1 x + a3 x^3, g = b1 u + b3 u^3; front_gain is a1."""
    return front_ratio + back_ratio * front_gain ** 2


def two_tone_ratios(tone_peak, fundamental, third):
    """c3 / c1 of a stage at each third-order product, complex, from complex output tones.

    fundamental and third are (low, high) pairs of complex amplitudes at f1, f2
    and at 2 f1 - f2, 2 f2 - f1. Each product is taken against 2 phi1 - phi2 (or
    2 phi2 - phi1) of the fundamentals, so that a memoryless stage gives a real
    ratio with the sign of c3, and a stage with memory a complex one that adds
    to the next stage's with its phase.
    """
    low, high = fundamental
    lower, upper = third
    ratios = []
    for product, reference in ((lower, low * low / high), (upper, high * high / low)):
        if abs(reference) == 0:
            raise ModelError("fundamental is zero")
        aligned = product / (reference / abs(reference))
        ratios.append((4 / 3) * complex(aligned) / ((abs(low) + abs(high)) / 2) / tone_peak ** 2)
    return tuple(ratios)


def larger(ratios):
    """The ratio of larger magnitude, the product that a two-tone reading counts."""
    return max(ratios, key=abs)


def dbm_100_ohm(peak):
    """Power of a differential peak voltage into 100 Ohm, in dBm."""
    if not peak > 0:
        raise ModelError(f"peak voltage {peak!r} is not positive")
    return 10 * math.log10(peak ** 2 / (2 * R_SOURCE) / 1e-3)


def noise_figure_dsb(source, added, temp_c):
    """DSB noise figure in dB from output densities of the source (both sidebands) and the rest.

    .noise gives the source's density at the circuit temperature T. The noise factor
    takes the input termination at 290 K, in the total and in the part it makes,
    while the added noise stays at T:
      source_290 = source 290 / (T + 273.15)
      F          = (source_290 + added) / source_290 = 1 + (added / source) (T + 273.15) / 290
    so a network that adds nothing reads 0 dB at every temperature.
    """
    if not source > 0:
        raise ModelError("source noise at the output is not positive")
    if added < 0:
        raise ModelError("added noise is negative")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ModelError(f"temperature {temp_c!r} C is below absolute zero")
    source_290 = source * T_NOISE_REF / kelvin
    return 10 * math.log10((source_290 + added) / source_290)


def worst(values, lower_is_worse):
    """(corner, value) of the worst of {corner: value}."""
    if not values:
        raise ModelError("no corner values")
    pick = min if lower_is_worse else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


# ----------------------------------------------------------------------------
# Block-run files
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^mdl (\w+) = (\S+)$")


def read_figures(text, names):
    """Values echoed as 'mdl NAME = VALUE'; every name must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"'{name}' printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"'{name}' is not a number: '{value}'") from None
        if not math.isfinite(found[name]):
            raise ModelError(f"'{name}' is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"block run printed no {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text(encoding="ascii").splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read block-run file {path}: {error}") from None
    lines = [fields for fields in lines if fields]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    columns["scale"] = data[:, 0]
    missing = [name for name in names if name not in columns]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    return columns


NOISE_BLOCK = re.compile(r"^mdl noise (\S+)$")
NOISE_LINE = re.compile(r"^onoise[._](\S+) = (\S+)$")


def read_noise(text):
    """{label: {generator: density}} from 'print all' of noise1 plots after 'mdl noise LABEL'."""
    blocks = {}
    label = None
    for line in text.splitlines():
        line = line.strip()
        begin = NOISE_BLOCK.match(line)
        if begin:
            label = begin.group(1)
            if label in blocks:
                raise ModelError(f"noise block '{label}' printed twice")
            blocks[label] = {}
            continue
        match = NOISE_LINE.match(line)
        if match and label is not None:
            try:
                blocks[label][match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"noise density '{line}' is not a number") from None
    for label, densities in blocks.items():
        if "spectrum" not in densities:
            raise ModelError(f"noise block '{label}' has no total")
    return blocks


def device_densities(generators):
    """Squared densities of whole devices: names that are not a sub-generator of another."""
    names = [name for name in generators if name != "spectrum"]
    whole = [name for name in names
             if not any(name != other and name[len(other):len(other) + 1] in ("_", ".")
                        and name.startswith(other) for other in names)]
    return {name: generators[name] ** 2 for name in whole}


# ----------------------------------------------------------------------------
# Noise groups
# ----------------------------------------------------------------------------

def subcircuit_lines(netlist, name):
    """Lines of one .subckt of a netlist, as (line, fields), without the card lines."""
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == name
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            yield line.split("$")[0].strip(), fields


def core_roles(netlist):
    """Role of each device of the clover_core subcircuit, from its gate net and type."""
    roles = {}
    for _, fields in subcircuit_lines(netlist, "clover_core"):
        if not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        gate, model = fields[2].upper(), fields[5].lower()
        if "pfet" in model:
            role = "MP1, MP2"
        elif gate in ("GP", "GN"):
            role = "M1, M2"
        elif gate in ("LP", "LN"):
            role = "quad"
        else:
            role = "core dummies"
        roles[fields[0].lower()] = role
    if not {"M1, M2", "quad", "MP1, MP2"} <= set(roles.values()):
        raise ModelError("clover_core in the netlist lacks its transconductor, quad or pair")
    return roles


BLOCK_GROUPS = (
    ("rrfp", "source"), ("rrfn", "source"),
    ("rlop", "LO port"), ("rlon", "LO port"),
    ("xinputs.xrgp", "RF gate bias"), ("xinputs.xrgn", "RF gate bias"),
    ("xinputs.xrlp", "LO port"), ("xinputs.xrln", "LO port"),
    ("xbias.xm13a", "M13A, M13B"), ("xbias.xm13b", "M13A, M13B"),
    ("xbias.", "bias"),
    ("xtank.", "LT loss"),
    ("xload.xml", "load ML1, ML2"),
    ("xload.xrl", "RL"),
    ("xload.xmd", "power-down switches"), ("xload.xmen", "power-down switches"),
    ("xload.", "CMFB"),
    ("xbuffer.xmf", "followers"),
    ("xbuffer.xmsw", "power-down switches"), ("xbuffer.xmd", "power-down switches"),
    ("xbuffer.xms", "buffer sinks"),
    ("rif", "IF load"),
)


def group_of(generator, roles):
    """Group of a noise generator named as ngspice names it (m.xcore.x12.msky130...)."""
    path = generator.split(".")
    if len(path) > 1 and path[0] in ("m", "r", "c"):
        path = path[1:]
    joined = ".".join(path)
    if path[0] == "xcore":
        if len(path) < 2 or path[1] not in roles:
            raise ModelError(f"core device '{generator}' is not in the netlist")
        return roles[path[1]]
    for prefix, group in BLOCK_GROUPS:
        if joined == prefix or joined.startswith(prefix):
            return group
    raise ModelError(f"noise generator '{generator}' belongs to no group")


def grouped(densities, roles):
    groups = {}
    for name, value in densities.items():
        group = group_of(name, roles)
        groups[group] = groups.get(group, 0.0) + value
    return groups


RF_GROUPS     = ("source", "RF gate bias", "M1, M2", "MP1, MP2", "M13A, M13B", "LT loss", "bias")
SWITCH_GROUPS = ("quad", "LO port")
IF_GROUPS     = ("load ML1, ML2", "RL", "CMFB", "followers", "buffer sinks", "power-down switches")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_header(title, header, netlist):
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n")


SOURCES = """
* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF, 100 Ohm differential
VRFP1 rfsp 0 dc 0 ac 0
VRFN1 rfsn 0 dc 0 ac 0
RRFP  rfsp rfp 50
RRFN  rfsn rfn 50

* LO port held static, 50 Ohm per side
VLOP losp 0 dc 0 ac 0
VLON losn 0 dc 0 ac 0
RLOP losp lop 50
RLON losn lon 50

* static deflection through the gate-bias resistors
IG  gn gp dc 0
ILO ln lp dc 0

* macro blocks, core pins through ammeters
xinputs rfp rfn lop lon gp gn lp ln vbg vblo 0 clover_inputs
xcore   gp gn lp ln op_core on_core p q ta_core tb_core vdd vss_core clover_core
xtank   ta tb t 0 clover_tank
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias
VIVSS vss_core 0 dc 0
VITA  ta ta_core dc 0
VITB  tb tb_core dc 0
"""

LOADED = """
* load, buffer and IF load
VIOP op op_core dc 0
VION on on_core dc 0
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
CIF ifp ifn 1p
RIF ifp ifn 10k
IIF on op dc 0 ac 0
ICMP 0 op dc 0 ac 0
ICMN 0 on dc 0 ac 0
"""

HELD = """
* quad drains held at their running voltage, currents read out
VHOP op_core 0 dc {v_op}
VHON on_core 0 dc {v_on}
HOP  nop 0 VHOP 1
HON  non 0 VHON 1
"""


def blocks_deck(header, netlist):
    """Loaded mixer, LO static: bias, RF and IF factors, DC fits and IF noise."""
    control = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias at balance
op
let iref = v(xbias.ref_res) / {R_REF}
echo "mdl iref = $&iref"
let v_p0 = v(p)
let v_lp0 = v(lp)
let v_op0 = v(op)
echo "mdl v_p0 = $&v_p0"
echo "mdl v_lp0 = $&v_lp0"
echo "mdl v_op0 = $&v_op0"
if iref < {0.5 * IREF_DESIGN}
  echo "model: reference current $&iref below half its design value"
  quit 1
end

* gate-bias resistances, from a 1 uA static deflection
alter IG dc = 1u
op
let r_g = (v(gp) - v(gn)) / 2u
set r_g = "$&r_g"
alter IG dc = 0
alter ILO dc = 1u
op
let r_lo = (v(lp) - v(ln)) / 2u
set r_lo = "$&r_lo"
alter ILO dc = 0
echo "mdl r_g = $r_g"
echo "mdl r_lo = $r_lo"

* LO amplitude at the quad gates
alter @VLOP[acmag] = {LO_SOURCE_PK / 2}
alter @VLON[acmag] = {LO_SOURCE_PK / 2}
alter @VLON[acphase] = 180
ac lin 1 {F_LO} {F_LO}
let vlo = mag(v(lp) - v(ln))
set vlo = "$&vlo"
echo "mdl vlo = $vlo"
alter @VLOP[acmag] = 0
alter @VLON[acmag] = 0

* quad deflected to the LO peak from here on
let i_peak = $vlo / (2 * $r_lo)
set i_peak = "$&i_peak"
alter ILO dc = $i_peak
op
let v_op = v(op)
let v_on = v(on)
echo "mdl v_op = $&v_op"
echo "mdl v_on = $&v_on"
echo "mdl i_peak = $i_peak"

* RF input and tail factors
alter @VRFP1[acmag] = 0.5
alter @VRFN1[acmag] = 0.5
alter @VRFN1[acphase] = 180
ac lin 1 {F_RF} {F_RF}
let k_in = mag(v(gp) - v(gn)) / mag(v(rfp) - v(rfn))
let v_gate = mag(v(gp) - v(gn))
let i_quad = mag(i(viop) - i(vion))
echo "mdl k_in = $&k_in"
echo "mdl v_gate = $&v_gate"
echo "mdl i_quad = $&i_quad"
alter @VRFP1[acmag] = 0
alter @VRFN1[acmag] = 0

* IF load and buffer, 1 A differential into the drains
alter @IIF[acmag] = 1
ac lin 1 {F_IF} {F_IF}
let z_side = mag(v(op) - v(on)) / 2
let k_buf = mag(v(ifp) - v(ifn)) / mag(v(op) - v(on))
let z_if = mag(v(ifp) - v(ifn)) / 2
echo "mdl z_side = $&z_side"
echo "mdl k_buf = $&k_buf"
echo "mdl z_if = $&z_if"
alter @IIF[acmag] = 0

* capacitance of the load and buffer at the drains, per side, the core's share of
* the 1 A taken out through VIOP: differential at fLO, common mode at 2 fLO
alter @IIF[acmag] = 1
ac lin 1 {F_LO} {F_LO}
let y_load = (1 - i(viop)) / v(op)
let c_load_dm = imag(y_load) / (2 * pi * {F_LO})
echo "mdl c_load_dm = $&c_load_dm"
alter @IIF[acmag] = 0
alter @ICMP[acmag] = 1
alter @ICMN[acmag] = 1
ac lin 1 {2 * F_LO} {2 * F_LO}
let y_load = (1 - i(viop)) / v(op)
let c_load_cm = imag(y_load) / (2 * pi * {2 * F_LO})
echo "mdl c_load_cm = $&c_load_cm"

* common-mode impedance at the IF, the CMFB loop's, as R + j omega L per side
ac lin 1 {F_IF} {F_IF}
let z_cm = v(op) / (1 - i(viop))
let r_cm = real(z_cm)
let l_cm = imag(z_cm) / (2 * pi * {F_IF})
echo "mdl r_cm = $&r_cm"
echo "mdl l_cm = $&l_cm"
alter @ICMP[acmag] = 0
alter @ICMN[acmag] = 0

* IF-side noise, referred later through z_if
echo "mdl noise if"
noise v(ifp, ifn) VRFP1 lin 1 {F_IF} {F_IF} 1
print all

* transconductor, differential drain current against gate voltage
let span_g = {GM_SWEEP_V} / (2 * $r_g)
let step_g = span_g / {SWEEP_STEPS}
dc IG -$&span_g $&span_g $&step_g
let vd = v(gp) - v(gn)
let idrain = i(viop) + i(vita) - i(vion) - i(vitb)
wrdata gm.txt vd idrain

* load and buffer, IF voltage against differential drain current
dc IIF {-IF_SWEEP_A} {IF_SWEEP_A} {IF_SWEEP_A / SWEEP_STEPS}
let vif = v(ifp) - v(ifn)
wrdata if.txt vif
echo "mdl blocks_done = 1"
rusage time
.endc
.end
"""
    return deck_header("clover-mix model blocks", header, netlist) + SOURCES + LOADED + control


def noise_deck(header, netlist, v_op, v_on, lo_currents, i_peak):
    """Held drains: RF noise at the LO peak, switch noise over the LO phases."""
    phases = []
    for index, current in enumerate(lo_currents):
        phases.append(f"alter ILO dc = {current:.9g}\n"
                      f"echo \"mdl noise phase{index}\"\n"
                      f"noise v(nop, non) VRFP1 lin 1 {F_IF} {F_IF} 1\n"
                      f"print all\n")
    control = f"""
.control
set num_threads=1

* RF-side noise at the LO peak, both sidebands alike
alter ILO dc = {i_peak:.9g}
echo "mdl noise rf"
noise v(nop, non) VRFP1 lin 1 {F_RF} {F_RF} 1
print all
echo "mdl noise rf3"
noise v(nop, non) VRFP1 lin 1 {3 * F_LO + F_IF} {3 * F_LO + F_IF} 1
print all

* switch noise at the IF, LO phases over a quarter period
{"".join(phases)}
echo "mdl noise_done = 1"
rusage time
.endc
.end
"""
    held = HELD.format(v_op=f"{v_op:.6f}", v_on=f"{v_on:.6f}")
    return deck_header("clover-mix model noise", header, netlist) + SOURCES + held + control


TAIL = """
* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF, two tones from 100 Ohm, one source per tone
VRFP1 rfsp rfp2 sin(0 {tone}  {low})
VRFP2 rfp2 0    sin(0 {tone}  {high})
VRFN1 rfsn rfn2 sin(0 {tone_n} {low})
VRFN2 rfn2 0    sin(0 {tone_n} {high})
RRFP  rfsp rfp 50
RRFN  rfsn rfn 50

* LO running, 0.6 V differential peak through 50 Ohm per side
VLOP losp 0 sin(0  0.3 {f_lo})
VLON losn 0 sin(0 -0.3 {f_lo})
RLOP losp lop 50
RLON losn lon 50

* core, tank and bias as in the macro; the quad drains, their currents read
* out, into a linear copy of the load
xinputs rfp rfn lop lon gp gn lp ln vbg vblo 0 clover_inputs
xcore   gp gn lp ln op_core on_core p q ta tb vdd 0 clover_core
xtank   ta tb t 0 clover_tank
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias
VHOP op_core opx dc 0
VHON on_core onx dc 0

* differential: z_side per side at the IF
RZD opx onx {r_between}

* common mode: the CMFB loop's r_cm + j omega l_cm per side, through a pair of
* coupled inductors that carry the DC and the common mode (L (1 - k) = l_cm)
* and leave the differential mode L (1 + k), over 60 kOhm at the IF
RCMP opx opl {r_cm}
RCMN onx onl {r_cm}
LCMP opl cmx {l_big}
LCMN cmx onl {l_big}
KCM  LCMP LCMN {k_cm}
VCMX cmx 0 dc {v_cm}

* capacitance: c_load_cm to ground on each drain, (c_load_dm - c_load_cm) / 2
* between them
CZOP opx 0 {c_load_cm}
CZON onx 0 {c_load_cm}
CZD  opx onx {c_between}
"""

L_COPY = 1e-3


def load_copy(figures):
    """Element values of the linear load copy from the blocks run's figures."""
    z_side, r_cm, l_cm = figures["z_side"], figures["r_cm"], figures["l_cm"]
    c_cm, c_dm = figures["c_load_cm"], figures["c_load_dm"]
    if not (z_side > 0 and r_cm >= 0 and 0 < l_cm < L_COPY and 0 < c_cm <= c_dm):
        raise ModelError(f"load copy needs z_side > 0, r_cm >= 0, 0 < l_cm < {L_COPY:g} H "
                         f"and 0 < c_load_cm <= c_load_dm; the blocks run gave z_side "
                         f"{z_side!r}, r_cm {r_cm!r}, l_cm {l_cm!r}, c_load_cm {c_cm!r}, "
                         f"c_load_dm {c_dm!r}")
    return {"v_cm": figures["v_op0"], "r_between": 2 * z_side, "r_cm": r_cm, "l_big": L_COPY,
            "k_cm": 1 - l_cm / L_COPY, "c_load_cm": c_cm, "c_between": (c_dm - c_cm) / 2}


def tail_deck(header, netlist, figures):
    """Transconductor, tail nodes and quad with the LO running: two RF tones at the gates.

    The drains see a linear copy of the load, every element from the blocks run:
    z_side per side differentially at the IF; the CMFB loop's r_cm + j omega l_cm
    in common mode at the IF; c_load_cm in common mode at 2 fLO and c_load_dm
    differentially at fLO. The load's own curve comes from its DC sweep. The
    products are made where the drains' swing meets the commutating quad and
    the high impedance that the injection pair leaves at P and Q, which no
    static LO phase has.
    """
    start, stop = TONE_WINDOW
    step = f"{TONE_STEP * 1e12:g}p"
    control = f"""
.save v(gp) v(gn) i(vhop) i(vhon) v(xbias.ref_res)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop * 1e9:g}n {(start - 10e-9) * 1e9:g}n {step}
meas tran vref avg v(xbias.ref_res) from={start * 1e9:g}n to={stop * 1e9:g}n
let iref = vref / {R_REF}
if iref < {0.5 * IREF_DESIGN}
  echo "model: reference current $&iref below half its design value"
  quit 1
end
let vg = v(gp) - v(gn)
let iq = i(vhop) - i(vhon)
wrdata tail.txt vg iq
echo "mdl tail_done = 1"
rusage time
.endc
.end
"""
    copy = load_copy(figures)
    sources = TAIL.format(tone=f"{TONE_MV / 2 * 1e-3:g}", tone_n=f"{-TONE_MV / 2 * 1e-3:g}",
                          low=f"{TONE_LOW:g}", high=f"{TONE_HIGH:g}", f_lo=f"{F_LO:g}",
                          vdd="{vdd}", **{name: f"{value:.6g}" for name, value in copy.items()})
    return deck_header("clover-mix model tail", header, netlist) + sources + control


def resistor_deck(header, line):
    """RL alone: its resistance, and that its .noise is thermal."""
    fields = line.split()
    device = " ".join([fields[0], "ra", "0", "0"] + fields[4:])
    return f"""clover-mix model RL
.include {header}
{device}
IR 0 ra dc 1m ac 1
.control
set num_threads=1
op
let rl = v(ra) / 1m
echo "mdl rl = $&rl"
echo "mdl noise rl"
noise v(ra) IR lin 1 {F_IF} {F_IF} 1
print all
.endc
.end
"""


def switch_deck(header, line, v_drain, v_gate, v_source):
    """One finger of a quad switch at its balance bias, for its overdrive."""
    fields = line.split()
    model = fields[5]
    device = " ".join(["XSW", "d", "g", "s", "0"] + fields[5:])
    probe = f"@m.xsw.m{model}"
    return f"""clover-mix model switch
.include {header}
{device}
VD d 0 dc {v_drain:.6f}
VG g 0 dc {v_gate:.6f}
VS s 0 dc {v_source:.6f}
.control
set num_threads=1
op
let id = {probe}[id]
let gm = {probe}[gm]
echo "mdl id = $&id"
echo "mdl gm = $&gm"
.endc
.end
"""


def quad_finger_line(netlist):
    for line, fields in subcircuit_lines(netlist, "clover_core"):
        if len(fields) > 5 and fields[2].upper() == "LP" and "nfet" in fields[5]:
            return line
    raise ModelError("clover_core in the netlist has no quad device on LP")


def load_resistor_line(netlist):
    for line, fields in subcircuit_lines(netlist, "clover_load"):
        if fields[0].upper() == "XRL1":
            return line
    raise ModelError("clover_load in the netlist has no XRL1")


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=NGSPICE_LIMIT)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {NGSPICE_LIMIT} s") from None
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise ModelError(f"{name}: ngspice error: {line.strip()}")
    return log


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def lo_phase_currents(vlo, r_lo):
    """Deflection currents for LO phases over a quarter period, at phase midpoints."""
    angles = (np.arange(LO_PHASES) + 0.5) * (math.pi / 2) / LO_PHASES
    return [vlo * math.sin(angle) / (2 * r_lo) for angle in angles]


def tail_two_tone(columns):
    """Peak of one tone at the gates, c3 / c1 and gain from the gates to the quad's IF current.

    The IF tones are the RF tones less fLO; the products 2 f1 - f2 and 2 f2 - f1
    land at the IF less fLO too, so their phases keep the sign of c3.
    """
    start, stop = TONE_WINDOW
    time = columns["time"]
    if_low, if_high = TONE_LOW - F_LO, TONE_HIGH - F_LO
    try:
        two_tone.fundamentals(columns, "vg", TONE_LOW, TONE_HIGH, start, stop)
        two_tone.amplitudes(columns, "iq", if_low, if_high, start, stop)
    except fft.ToneError as error:
        raise ModelError(f"tail run: {error}") from None
    peaks = [abs(fft.tone(time, columns["vg"], freq, start, stop)) for freq in (TONE_LOW, TONE_HIGH)]
    tones = [fft.tone(time, columns["iq"], freq, start, stop)
             for freq in (if_low, if_high, 2 * if_low - if_high, 2 * if_high - if_low)]
    tone_peak = float(np.mean(peaks))
    ratio = two_tone_ratios(tone_peak, tuple(tones[:2]), tuple(tones[2:]))
    gate_to_if = (abs(tones[0]) + abs(tones[1])) / 2 / tone_peak
    return tone_peak, ratio, gate_to_if


def run_tail(directory, header, netlist_path, figures):
    log = ngspice(directory, "tail", tail_deck(header, netlist_path, figures))
    read_figures(log, ["tail_done"])
    columns = read_columns(directory / "tail.txt", ["time", "vg", "iq"])
    tone_peak, ratio, gate_to_if = tail_two_tone(columns)
    return {"tone_peak": tone_peak, "composite_ratio": ratio, "gate_to_if": gate_to_if}


def run_blocks(directory, header, netlist_path, temp):
    netlist = Path(netlist_path).read_text()
    roles = core_roles(netlist)

    log = ngspice(directory, "rl", resistor_deck(header, load_resistor_line(netlist)))
    rl = read_figures(log, ["rl"])["rl"]
    rl_noise = device_densities(read_noise(log).get("rl", {"spectrum": 0.0}))
    thermal = 4 * BOLTZMANN * (temp + 273.15) * rl
    rl_ratio = sum(rl_noise.values()) / thermal if rl_noise else 0.0
    if not 0.8 < rl_ratio < 1.25:
        raise ModelError(f"RL noise is {rl_ratio:.3g} of 4kTR: the poly resistor is not "
                         f"modelled as a thermal noise source")

    log = ngspice(directory, "blocks", blocks_deck(header, netlist_path))
    figures = read_figures(log, ["iref", "v_p0", "v_lp0", "v_op0", "r_g", "r_lo", "vlo",
                                 "v_op", "v_on", "i_peak", "k_in", "v_gate", "i_quad",
                                 "z_side", "k_buf", "z_if", "c_load_dm", "c_load_cm",
                                 "r_cm", "l_cm", "blocks_done"])
    if_noise = read_noise(log)
    if "if" not in if_noise:
        raise ModelError("blocks run printed no IF noise")

    log = ngspice(directory, "switch", switch_deck(header, quad_finger_line(netlist),
                                                   figures["v_op0"], figures["v_lp0"],
                                                   figures["v_p0"]))
    switch = read_figures(log, ["id", "gm"])

    gm_columns = read_columns(directory / "gm.txt", ["vd", "idrain"])
    gm, gm_cubic = odd_fit(gm_columns["vd"], gm_columns["idrain"], GM_FIT_V, FIT_ORDER)
    # the swept source pushes into OP and draws from ON, so the quad's current is -2x
    if_columns = read_columns(directory / "if.txt", ["vif"])
    if_gain, if_cubic = odd_fit(-2 * if_columns["scale"], if_columns["vif"], IF_FIT_A,
                               FIT_ORDER)
    return {
        "roles": roles, "rl": rl, "rl_noise_ratio": rl_ratio, "figures": figures,
        "if_noise": if_noise["if"], "gm": gm, "gm_ratio": gm_cubic / gm,
        "vov": 2 * switch["id"] / switch["gm"],
        "if_gain": if_gain, "if_ratio": if_cubic / if_gain, "temp": temp,
    }


def gain_terms(blocks):
    figures = blocks["figures"]
    gm, rl, vov, vlo = blocks["gm"], blocks["rl"], blocks["vov"], figures["vlo"]
    terms = {
        "two_over_pi": 2 / math.pi,
        "gm_rl": gm * rl,
        "switching": switching_factor(vov, vlo),
        "input": figures["k_in"],
        "tail": figures["i_quad"] / (gm * figures["v_gate"]),
        "load": figures["z_side"] / rl,
        "buffer": figures["k_buf"],
    }
    gain = conversion_gain(gm, rl, vov, vlo, terms["input"], terms["tail"], terms["load"],
                           terms["buffer"])
    return gain, terms


def iip3_terms(blocks, tail, terms):
    """Intercept at the RF pins, and each stage's own intercept referred there.

    With r = c3 / c1 referred to the gate voltage:
      r_gate_to_if = r_gm + r_tail              transconductor, then tail nodes and quad
      r_total      = r_gate_to_if + r_if a1^2   then load and buffer, a1 the gate-to-IF-current gain
    r_gm and r_if come from DC sweeps (LO static) and are real; r_gate_to_if and
    a1 come from the two-tone with the LO running, one complex r per product, so
    r_tail holds what the tail nodes and the commutating quad add, with the phase
    of a stage with memory.
    """
    a1 = tail["gate_to_if"]
    stages = {
        "transconductor": blocks["gm_ratio"],
        "tail_and_quad": larger([ratio - blocks["gm_ratio"] for ratio in tail["composite_ratio"]]),
        "load_and_buffer": blocks["if_ratio"] * a1 ** 2,
    }
    # each product on its own, with its phase; the larger one counts, as in a two-tone reading
    total = larger([cascade_ratio(ratio, blocks["if_ratio"], a1)
                    for ratio in tail["composite_ratio"]])
    at_pins = {name: intercept_peak(ratio) / terms["input"] for name, ratio in stages.items()}
    return intercept_peak(total) / terms["input"], at_pins


def noise_terms(blocks, noise, terms):
    """DSB noise figure estimate at the quad output current, and each group's share."""
    roles = blocks["roles"]
    weight1 = (terms["two_over_pi"] * terms["switching"]) ** 2
    weight3 = weight1 / 9

    rf = grouped(device_densities(noise["rf"]), roles)
    rf3 = grouped(device_densities(noise["rf3"]), roles)
    # the source's density at the corner's temperature; noise_figure_dsb refers it to 290 K
    source = 2 * weight1 * rf.get("source", 0.0)

    added = {}
    for group in RF_GROUPS:
        if group != "source":
            added[group] = 2 * weight1 * rf.get(group, 0.0)
    # the input termination is at 290 K at every frequency, so its sidebands at
    # 3 fLO, which the noise factor counts as added, are referred to 290 K too
    to_290 = T_NOISE_REF / (blocks["temp"] + 273.15)
    for group, value in rf3.items():
        if group in RF_GROUPS:
            name = "source at 3 fLO" if group == "source" else group
            scale = to_290 if group == "source" else 1.0
            added[name] = added.get(name, 0.0) + 2 * weight3 * value * scale

    phases = [grouped(device_densities(noise[f"phase{index}"]), roles)
              for index in range(LO_PHASES)]
    for group in SWITCH_GROUPS:
        added[group] = float(np.mean([phase.get(group, 0.0) for phase in phases]))

    # z_if is the IF voltage over the quad's differential output current
    if_side = grouped(device_densities(blocks["if_noise"]), roles)
    z_if = blocks["figures"]["z_if"]
    for group in IF_GROUPS:
        added[group] = if_side.get(group, 0.0) / z_if ** 2
    if not if_side.get("RL", 0.0) > 0:
        raise ModelError("RL makes no noise at the IF output")

    total_added = sum(added.values())
    shares = sorted(((name, 100 * value / total_added) for name, value in added.items()),
                    key=lambda item: -item[1])
    return noise_figure_dsb(source, total_added, blocks["temp"]), shares


def corner_environment():
    # SPICE_USERINIT_DIR carries signoff's ngspice mode, which the kit's models need
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "SPICE_USERINIT_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]),
            os.environ["SIGNOFF_CORNER"])


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def model_command():
    directory, header, netlist, temp, corner = corner_environment()
    blocks = run_blocks(directory, header, netlist, temp)
    gain, terms = gain_terms(blocks)
    tail = run_tail(directory, header, netlist, blocks["figures"])
    iip3_peak, stage_peaks = iip3_terms(blocks, tail, terms)

    figures = blocks["figures"]
    lo_currents = lo_phase_currents(figures["vlo"], figures["r_lo"])
    log = ngspice(directory, "noise", noise_deck(header, netlist, figures["v_op"],
                                                 figures["v_on"], lo_currents,
                                                 figures["i_peak"]))
    read_figures(log, ["noise_done"])
    noise = read_noise(log)
    needed = ["rf", "rf3"] + [f"phase{index}" for index in range(LO_PHASES)]
    missing = [label for label in needed if label not in noise]
    if missing:
        raise ModelError(f"noise run printed no {', '.join(missing)}")
    nf, shares = noise_terms(blocks, noise, terms)

    cg_db = db20(gain)
    print_figure("cg_db", cg_db)
    print_figure("iip3_dbm", dbm_100_ohm(iip3_peak))
    print_figure("nf_dsb_db", nf)
    print_figure("nf_temp_c", temp)
    print(f"note: nf_dsb_db is an estimate from .noise runs with switching weights, at "
          f"{temp:g} C with the source referred to {T_NOISE_REF:g} K; ngspice has no periodic "
          f"noise analysis")
    for name, value in terms.items():
        print_figure(f"factor_{name}_db", db20(value))
    print_figure("gm_ms", blocks["gm"] * 1e3)
    print_figure("rl_ohm", blocks["rl"])
    print_figure("vov_mv", blocks["vov"] * 1e3)
    print_figure("vlo_mv", figures["vlo"] * 1e3)
    for name, peak in stage_peaks.items():
        print_figure(f"iip3_{name}_dbm", dbm_100_ohm(peak))
    print_figure("tail_gain_ms", tail["gate_to_if"] * 1e3)
    for rank, (name, share) in enumerate(shares[:3], start=1):
        print(f"noise contributor {rank}: {name}, {share:.1f}% of the added noise")
        print_figure(f"noise_share_{rank}_pct", share)
    print_figure("rl_noise_of_4ktr", blocks["rl_noise_ratio"])

    summary = {
        "corner": corner, "cg_db": cg_db, "iip3_dbm": dbm_100_ohm(iip3_peak), "nf_dsb_db": nf,
        "nf_temp_c": temp,
        "iip3_terms_dbm": {name: dbm_100_ohm(peak) for name, peak in stage_peaks.items()},
        "factors_db": {name: db20(value) for name, value in terms.items()},
        "noise_contributors": [{"name": name, "share_pct": share} for name, share in shares],
    }
    (directory / "model.json").write_text(json.dumps(summary, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------

TONE_BENCH = ROOT / "benches" / "iip3.sp"


def transistor_deck(header, netlist, bench=TONE_BENCH):
    """A bench deck, with the cells of this corner in place of its own copies."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(),
                             re.IGNORECASE | re.MULTILINE))
    lines = bench.read_text().splitlines()
    kept, replaced = [], 0
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+\.\./cells/(\w+)\.spice\s*$", line)
        if not match:
            kept.append(line)
        elif match.group(1).lower() in {name.lower() for name in defined}:
            replaced += 1
        else:
            kept.append(f".include {ROOT / 'cells' / (match.group(1) + '.spice')}")
    if replaced == 0:
        raise ModelError(f"{bench.name} includes none of the cells of the netlist")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + kept) + "\n"


def transistor_two_tone(directory, header, netlist):
    """Gain of the 2.460 GHz tone into 10 MHz, and IIP3, from one run of benches/iip3.sp."""
    ngspice(directory, "iip3", transistor_deck(header, netlist))
    columns = fft.read_wrdata(directory / "two_tone.txt")
    for name in ("vif", "vrf"):
        if name not in columns:
            raise ModelError(f"two_tone.txt has no column {name}")
    start, stop = TONE_WINDOW
    if_low, if_high = TONE_LOW - F_LO, TONE_HIGH - F_LO
    output = fft.tone(columns["time"], columns["vif"], if_low, start, stop)
    source = fft.tone(columns["time"], columns["vrf"], TONE_LOW, start, stop)
    tone_in = two_tone.fundamentals(columns, "vrf", TONE_LOW, TONE_HIGH, start, stop)
    fundamental, third = two_tone.amplitudes(columns, "vif", if_low, if_high, start, stop)
    return db20(abs(output) / abs(source)), two_tone.intercept_dbm(tone_in, fundamental, third)


def agree_command():
    directory, header, netlist, temp, _ = corner_environment()
    blocks = run_blocks(directory, header, netlist, temp)
    gain, terms = gain_terms(blocks)
    tail = run_tail(directory, header, netlist, blocks["figures"])
    iip3_peak, _ = iip3_terms(blocks, tail, terms)
    model_db, model_dbm = db20(gain), dbm_100_ohm(iip3_peak)
    transistor_db, transistor_dbm = transistor_two_tone(directory, header, netlist)
    print_figure("cg_model_db", model_db)
    print_figure("cg_transistor_db", transistor_db)
    print_figure("cg_error_db", abs(model_db - transistor_db))
    print_figure("iip3_model_dbm", model_dbm)
    print_figure("iip3_transistor_dbm", transistor_dbm)
    print_figure("iip3_error_db", abs(model_dbm - transistor_dbm))


# ----------------------------------------------------------------------------
# Worst corner of recorded model runs
# ----------------------------------------------------------------------------

WORST_LOW = {"cg_db": True, "iip3_dbm": True, "nf_dsb_db": False}


def summary_command(paths):
    runs = {}
    for path in paths:
        try:
            record = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read model record {path}: {error}") from None
        missing = [key for key in ["corner"] + list(WORST_LOW) if key not in record]
        if missing:
            raise ModelError(f"{path}: no {', '.join(missing)}")
        runs[record["corner"]] = record
    for figure, lower_is_worse in WORST_LOW.items():
        corner, value = worst({name: run[figure] for name, run in runs.items()},
                              lower_is_worse)
        print(f"{figure}: worst {value:.3f} at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="clover-mix model of gain, IIP3 and noise")
    parser.add_argument("command", choices=["model", "agree", "summary"])
    parser.add_argument("records", nargs="*", help="model.json files, for summary")
    args = parser.parse_args(argv)
    try:
        if args.command == "model":
            model_command()
        elif args.command == "agree":
            agree_command()
        else:
            summary_command(args.records)
    except (ModelError, fft.ToneError, OSError) as error:
        print(f"clover_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
