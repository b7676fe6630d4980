#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clover_bias.py    bias layout placed and wired from kit units
# ----------------------------------------------------------------------------

import math

import gdstk

from drawing import (CAPM, DIFF, DIFF_GAP, LI, LVTN, MET1, MET2, MET3, MET4, NPC,
                     NSDM, NWELL, POLY, PSDM, RPM, TAP_WIDTH, begin, box, centre, label,
                     load_unit, place, riser, snap, tap_bar, to_strip, track,
                     tracks, via1, via2, via3)

OUTPUT = "build/gds/clover_bias.gds"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

BODY_GAP      = 0.45    # between unit bodies in a packed row
SPACE         = 1.00    # one blank in a row pattern
SD_TRACK      = 0.40
GATE_TRACK    = 0.32
GATE_PITCH    = 0.60
GATE_CLEAR    = 0.55    # pad edge to the first gate track
TAP_CLEAR     = 0.60    # row edge to a tap bar
TAP_VIA_PITCH = 2.00
WELL_MARGIN   = 0.40    # n-well beyond an n-tap or a row
WELL_GAP      = 2.00    # p-tap bar to the n-well
RES_PITCH     = 2.00
RES_TRACK     = 0.60    # first resistor track beyond the bars
CAP_GAP       = 1.50    # met3 to the next capacitor's capm (capm.11)
CAP_BAR       = 1.00    # strap ends to the capacitors
CHANNEL       = 8.60    # capacitors clear of the straps within 7.2 um of the axis (capm.11)
SECTION_GAP   = 2.00
INVERTER_X    = 12.90   # XMHTP, right of HOLD's strap
INVERTER_GAP  = 1.50    # XMHTP to XMHTN, XMHTN clear of XMHTP's well
INVERTER_VDD  = 28.00   # XMHTP's VDD strap, right of the replicas' tracks
XRHT_X        = 16.20   # first XRHT bar
XRHT_PITCH    = 1.00

# ----------------------------------------------------------------------------
# Unit arrangement
# ----------------------------------------------------------------------------

# A is XM13A, B is XM13B, D is XMPD, G is XMFG, L is XMFL, I is XMFI and F is
# XMFB, all at 12 um fingers; f, c and k are single-finger units of XMFB,
# XMFCA and XMFCB. X is a dummy. A and B mirror each other about the axis.
# The last row is one unit wider each side for the 38th A and B units: the A
# unit 5.5 columns right of the axis puts A's centroid on B's.
MIRROR_ROWS = ["XGABABABADDBABABABGX",
               "XGBABABABDDABABABAGX",
               "XGABABABADDBABABABGX",
               "XGBABABABDDABABABAGX",
               "XGABABABADDBABABABGX",
               "XGABGBLGIfkXcFLLAGABGX"]

# unit: unit name, gate, drain, source
MIRROR_NETS = {"A": ("bias_mirror",  "pbias", "TA",    "VDD"),
               "B": ("bias_mirror",  "pbias", "TB",    "VDD"),
               "D": ("bias_mirror",  "pbias", "pbias", "VDD"),
               "G": ("bias_mirror",  "pbias", "VBG",   "VDD"),
               "L": ("bias_mirror",  "pbias", "VBLO",  "VDD"),
               "I": ("bias_mirror",  "pbias", "IBCM",  "VDD"),
               "F": ("bias_mirror",  "pbias", "VBB",   "VDD"),
               "f": ("bias_mirror1", "pbias", "VBB",   "VDD"),
               "c": ("bias_mirror1", "pbias", "cm_a",  "VDD"),
               "k": ("bias_mirror1", "pbias", "cm_b",  "VDD"),
               "X": ("bias_mirror",  None,    "VDD",   "VDD")}

MIRROR_TRACKS = ["VDD", "TA", "VDD", "TB", "VDD", "pbias", "VBG",
                 "VBLO", "IBCM", "VBB", "cm_a", "cm_b"]

# A is XMN1 and B is XMN2, 1:4 about the axis; N is XMND
REFERENCE_ROW = "XNNNNNBBABBNNNNNX"
REFERENCE_NETS = {"A": ("bias_ref", "ngate", "ngate", "VSS"),
                  "B": ("bias_ref", "ngate", "pcore", "ref_res"),
                  "N": ("bias_ref", "ngate", "pbias", "VSS"),
                  "X": ("bias_ref", None,    "VSS",   "VSS")}
REFERENCE_TRACKS = ["VSS", "ngate", "pcore", "ref_res", "pbias"]

# C is XMCAS, R is XMREP
REPLICA_ROWS = ["X" + "C" * 13 + "R" + "C" * 13 + "X",
                "X" + "C" * 12 + "RR" + "C" * 12 + "X"]
REPLICA_NETS = {"C": ("unit_quad", "VBLO", "VBG",   "rep_d"),
                "R": ("unit_gm",   "VBG",  "rep_d", "VSS"),
                "X": ("unit_quad", None,   "VSS",   "VSS")}
REPLICA_TRACKS = ["rep_d", "VBG", "VSS"]

# clamps: A is XMPDA and T is XMPDT on HOLDT at the row ends, the rest on HOLD
CLAMP_ROW = "AAAAGLCBBHHIMNTTTT"
CLAMP_NETS = {"A": ("bias_nthree", "HOLDT",  "TA",     "VSS"),
              "T": ("bias_nthree", "HOLDT",  "TB",     "VSS"),
              "G": ("bias_nfour",  "HOLD",   "VBG",    "VSS"),
              "L": ("bias_nmin",   "HOLD",   "VBLO",   "VSS"),
              "C": ("bias_nmin",   "HOLD",   "VCMREF", "VSS"),
              "B": ("bias_none",   "HOLD",   "VBB",    "VSS"),
              "I": ("bias_nslow",  "HOLD",   "IBCM",   "VSS"),
              "M": ("bias_nmin",   "HOLD",   "cm_a",   "VSS"),
              "N": ("bias_nmin",   "HOLD",   "cm_b",   "VSS"),
              "H": ("bias_nfour",  "LOADEN", "HOLD",   "VSS")}
CLAMP_TRACKS = ["VSS", "TA", "TB", "HOLD", "VBG", "VBLO", "VCMREF", "VBB",
                "IBCM", "cm_a", "cm_b"]

# enable, start-up, VBLO, VBB and VCMREF devices
LOGIC_ROW = "VSDP OOOO UU QK E W"
LOGIC_NETS = {"V": ("bias_none",   "EN",    "enb_d",  "VSS"),
              "S": ("bias_nthree", "ENB",   "sense",  "VSS"),
              "D": ("bias_none",   "ENB",   "LOADEN", "VSS"),
              "P": ("bias_none",   "ENB",   "ngate",  "VSS"),
              "O": ("bias_lo",     "VBLO",  "VBLO",   "lo_s"),
              "U": ("bias_buffer", "VBB",   "VBB",    "VSS"),
              "Q": ("bias_start",  "sense", "pcore",  "ngate"),
              "K": ("bias_sink",   "ngate", "sense",  "VSS"),
              "E": ("bias_sink",   "cm_b",  "cm_b",   "cm_s"),
              "W": ("bias_nlong",  "ngate", "LOADEN", "VSS")}
LOGIC_TRACKS = ["VSS", "LOADEN", "enb_d", "sense", "ngate", "VBLO", "lo_s",
                "VBB", "pcore", "cm_b", "cm_s"]

# PMOS logic, clamps and the reference's lvt pair; M is XMCMA in its own well.
# XMHP and XMHIP sit at the right, nearer LOADEN's strap: with them in the
# middle, LOADEN's gate track ran beside pbias's and en_s's, and their falls
# pulled LOADEN 28 mV below VSS.
UPPER_ROW = "ISWUDBB  12  HV      M"
UPPER_NETS = {"I": ("bias_pinv",   "EN",     "enb_d",   "VDD"),
              "S": ("bias_pstart", "enb_d",  "start_m", "VDD"),
              "W": ("bias_pweak",  "ngate",  "sense",   "start_m"),
              "H": ("bias_phold",  "pbias",  "LOADEN",  "VDD"),
              "V": ("bias_phinv",  "LOADEN", "HOLD",    "VDD"),
              "U": ("bias_pmin",   "en_s",   "pcore",   "VDD"),
              "D": ("bias_pone",   "ENB",    "pcore",   "pcore"),
              "B": ("bias_pclamp", "en_p",   "pbias",   "VDD"),
              "1": ("bias_core",   "pcore",  "ngate",   "VDD"),
              "2": ("bias_core",   "pcore",  "pcore",   "VDD"),
              "M": ("bias_mirror", "VSS",    "VSS",     "cm_a")}
UPPER_TRACKS = ["VDD", "LOADEN", "HOLD", "enb_d", "start_m", "sense",
                "pcore", "pbias", "ngate", "cm_a", "VSS"]
ISLAND = "M"

# resistor: unit bars in series, first and last terminal; lengths add up to l
RESISTORS = [("XRREF", ["bias_res_10"],            "ref_res", "VSS"),
             ("XRLO",  ["bias_res_13"],            "lo_s",    "VSS"),
             ("XRENB", ["bias_res_15"],            "enb_d",   "ENB"),
             ("XREN",  ["bias_res_20"] * 2 + ["bias_res_19"], "EN", "en_s"),
             ("XREP",  ["bias_res_20"] * 2 + ["bias_res_19"], "EN", "en_p"),
             ("XRCM",  ["bias_res_20"] * 4,        "cm_s",    "VSS"),
             ("XRAVA", ["bias_res_thin_20"] * 7,   "cm_a",    "VCMREF"),
             ("XRAVB", ["bias_res_thin_15"] * 5,   "cm_b",    "VCMREF")]

# XRHT beside XMHTN, under the clamps' gate tracks
XRHT_BARS = ["bias_res_slim_10"] * 10

# capacitor: unit, top plate; every bottom plate is on VSS. The two groups
# sit either side of the channel that the mirror array's straps run up.
CAPACITORS = [[("bias_cap_ep",   "en_p"),
               ("bias_cap_enb",  "enb_d")],
              [("bias_cap_hold", "HOLD"),
               ("bias_cap_len",  "LOADEN"),
               ("bias_cap_en",   "en_s")]]

# met3 straps, TA and TB either side of the axis; a capacitor's net runs under it.
# EN's strap lies beside VDD's, away from enb_d, VCMREF and ref_res: its
# edges coupled 5 fF into each and kicked VCMREF 180 mV below VSS.
STRAP_X = {"TA":      -1.0, "TB":       1.0,
           "pbias":   -2.0, "VBG":      2.0,
           "VDD":     -3.0, "VSS":      3.0,
           "ngate":   -4.0, "pcore":    4.0,
           "VBLO":    -5.0, "rep_d":    5.0,
           "IBCM":    -6.0, "VBB":      6.0,
           "cm_a":    -7.0, "cm_b":     7.0,
           "sense":   -8.0, "start_m":  8.0,
           "ref_res": -9.0, "lo_s":     9.0,
           "VCMREF": -10.0, "HOLD":    10.5,
           "EN":     -15.0, "ENB":     12.0,
           "enb_d":  -12.0, "cm_s":    13.0,
           "en_p":   -36.5, "en_s":    34.0,
           "HOLDT":  -12.5, "ht_s":    15.4,
           "LOADEN":  24.0}
SUPPLY_X = {"VDD": -14.0, "VSS": 32.0}

library, top = begin("clover_bias")


# ----------------------------------------------------------------------------
# Units and tracks
# ----------------------------------------------------------------------------

def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class Unit:
    def __init__(self, name):
        self.cell = load_unit(name)
        self.layers = {}
        for polygon in self.cell.polygons:
            (left, bottom), (right, upper) = polygon.bounding_box()
            self.layers.setdefault((polygon.layer, polygon.datatype), []).append(
                (left, bottom, right, upper))

    def extent(self, layer):
        return bounds(self.layers[layer]) if layer in self.layers else None

    def body(self):
        return bounds([shape for layer in (DIFF, POLY, LI, MET1)
                       for shape in self.layers.get(layer, [])])


units = {}


def unit(name):
    if name not in units:
        units[name] = Unit(name)
    return units[name]


def reach(shape, line):
    """Run a strip, pad or head on metal 1 to its track and drop a via there."""
    x = centre(shape)
    low, high = min(shape[1], line.y - 0.16), max(shape[3], line.y + 0.16)
    width = min(shape[2] - shape[0], 0.29)
    box(MET1, x - width / 2, low, x + width / 2, high)
    via1(x, line.y)
    line.xs.append(x)


def strap(net, x, low=None, high=None):
    lines = [line for line in tracks if line.net == net and (high is None or line.y <= high)]
    low = min(line.y for line in lines) if low is None else low
    high = max(line.y for line in lines) if high is None else high
    return riser(lines, x, low, max(high, low + 0.6))


def supply_bar(net, x0, x1, y, implant):
    tap_bar(x0, y - TAP_WIDTH / 2, x1, y + TAP_WIDTH / 2, implant)
    line = track(net, y, SD_TRACK)
    count = int((x1 - x0 - 1.0) / TAP_VIA_PITCH) + 1
    for index in range(count):
        x = (x0 + x1) / 2 + (index - (count - 1) / 2) * TAP_VIA_PITCH
        via1(x, y)
        line.xs.append(snap(x))
    return line


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

class Row:
    """Units on a common diffusion edge, wired to tracks of their own nets.

    A matched row has a fixed slot pitch and is mirrored about the axis; a
    packed row takes each unit's own width and a blank in its pattern as a
    gap. Source and drain tracks run over the bodies (first > 0) or below
    them, where every strip is run down to its track.
    """

    def __init__(self, pattern, nets, sd_nets, first, step, implant,
                 matched=False, island=None):
        self.pattern, self.nets, self.implant = pattern, nets, implant
        self.sd_nets, self.first, self.step = sd_nets, first, step
        self.matched, self.island = matched, island
        self.slots = self.arrange()
        pads = [shape for _, _, device, mirror in self.slots
                for shape in self.shapes(device, mirror)[1]]
        self.pad_high = max(pad[3] for pad in pads)
        self.pad_low = min(pad[1] for pad in pads)
        self.gates_above = self.gate_nets(lambda pad: pad[1] > 0)
        self.gates_below = self.gate_nets(lambda pad: pad[3] < 0)
        lows = [self.pad_low, 0.0, first - 0.25,
                first + step * (len(sd_nets) - 1) - 0.25]
        highs = [self.pad_high, first + 0.25, first + step * (len(sd_nets) - 1) + 0.25]
        if self.gates_below:
            lows.append(self.pad_low - GATE_CLEAR - GATE_PITCH * (len(self.gates_below) - 1) - 0.2)
        if self.gates_above:
            highs.append(self.pad_high + GATE_CLEAR + GATE_PITCH * (len(self.gates_above) - 1) + 0.2)
        for _, _, device, _ in self.slots:
            _, low, _, high = device.body()
            lows.append(low - device.extent(DIFF)[1])
            highs.append(high - device.extent(DIFF)[1])
        self.low, self.high = min(lows), max(highs)

    def arrange(self):
        slots = []
        if self.matched:
            widest = max(unit(self.nets[letter][0]).extent(DIFF)[2] * 2 for letter in self.pattern)
            pitch = snap(widest + DIFF_GAP)
            for column, letter in enumerate(self.pattern):
                x = snap((column - (len(self.pattern) - 1) / 2) * pitch)
                slots.append((letter, x, unit(self.nets[letter][0]), x > 0))
            return slots
        x = 0.0
        for letter in self.pattern:
            if letter == " ":
                x += SPACE
                continue
            device = unit(self.nets[letter][0])
            left, _, right, _ = device.body()
            slots.append((letter, x - left, device, False))
            x += right - left + BODY_GAP
        shift = (x - BODY_GAP) / 2
        return [(letter, snap(position - shift), device, mirror)
                for letter, position, device, mirror in slots]

    def shapes(self, device, mirror):
        """Strips and pads of a unit placed at the row's origin."""
        sign = -1 if mirror else 1
        base = device.extent(DIFF)[1]
        strips, pads = [], []
        for left, bottom, right, upper in device.layers[MET1]:
            left, right = sorted((sign * left, sign * right))
            shape = (left, bottom - base, right, upper - base)
            middle = (bottom + upper) / 2
            inside = device.extent(DIFF)[1] < middle < device.extent(DIFF)[3]
            (strips if inside else pads).append(shape)
        return sorted(strips), sorted(pads)

    def gate_nets(self, side):
        found = []
        for letter, _, device, mirror in self.slots:
            gate = self.nets[letter][1]
            if gate and any(side(pad) for pad in self.shapes(device, mirror)[1]):
                if gate not in found:
                    found.append(gate)
        return found

    def draw(self, y):
        self.y = y
        lines = {}
        for k, net in enumerate(self.sd_nets):
            lines.setdefault(net, []).append(track(net, y + self.first + k * self.step, SD_TRACK))
        above = {net: track(net, y + self.pad_high + GATE_CLEAR + k * GATE_PITCH, GATE_TRACK)
                 for k, net in enumerate(self.gates_above)}
        below = {net: track(net, y + self.pad_low - GATE_CLEAR - k * GATE_PITCH, GATE_TRACK)
                 for k, net in enumerate(self.gates_below)}
        self.above = above
        implants, wells, lvt = [], [], []
        for letter, x, device, mirror in self.slots:
            _, gate, drain, source = self.nets[letter]
            origin = y - device.extent(DIFF)[1]
            strips, pads = place(device.cell, x, origin, mirror)
            if mirror:
                strips = strips[::-1]
            if gate is None:
                merged = bounds(strips + pads)
                box(MET1, *merged)
                for line in lines[drain]:
                    to_strip(merged, line)
            else:
                for number, strip in enumerate(strips):
                    for line in lines[drain if number % 2 else source]:
                        reach(strip, line)
                for pad in pads:
                    reach(pad, above[gate] if pad[1] > y else below[gate])
            if letter == self.island:
                self.draw_island(device, x, origin, strips)
                continue
            for layer, found in ((self.implant, implants), (NWELL, wells), (LVTN, lvt)):
                shape = device.extent(layer)
                if shape:
                    left, right = sorted((x + shape[0], x + shape[2]) if not mirror
                                         else (x - shape[0], x - shape[2]))
                    found.append((left, origin + shape[1], right, origin + shape[3]))
        # one implant over the row, else the units' implants are too close (nsdm.1)
        box(self.implant, *bounds(implants))
        if lvt:
            box(LVTN, *bounds(lvt))
        self.wells = bounds(wells) if wells else None

    def draw_island(self, device, x, y, strips):
        # XMCMA's body is its source, cm_a: an n-tap beside it is bridged to its outer strip
        left, low, right, high = device.extent(DIFF)
        tap_x = x + right + 0.60
        tap_bar(tap_x, y + low, tap_x + TAP_WIDTH, y + high, NSDM)
        outer = strips[-1]
        middle = y + (low + high) / 2
        box(MET1, outer[0], middle - 0.25, tap_x + TAP_WIDTH, middle + 0.25)
        box(PSDM, x + device.extent(PSDM)[0], y + device.extent(PSDM)[1],
            x + device.extent(PSDM)[2], y + device.extent(PSDM)[3])
        well = device.extent(NWELL)
        box(NWELL, x + well[0], y + well[1], tap_x + TAP_WIDTH + WELL_MARGIN, y + well[3])


# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------

clamp = Row(CLAMP_ROW, CLAMP_NETS, CLAMP_TRACKS, -0.70, -0.70, NSDM)
logic = Row(LOGIC_ROW, LOGIC_NETS, LOGIC_TRACKS, -0.70, -0.70, NSDM)
reference = Row(REFERENCE_ROW, REFERENCE_NETS, REFERENCE_TRACKS, 0.80, 1.40, NSDM, matched=True)
replicas = [Row(pattern, REPLICA_NETS, REPLICA_TRACKS, 0.60, 1.40, NSDM, matched=True)
            for pattern in REPLICA_ROWS]
mirrors = [Row(pattern, MIRROR_NETS, MIRROR_TRACKS, 0.70, 0.80, PSDM, matched=True)
           for pattern in MIRROR_ROWS]
upper = Row(UPPER_ROW, UPPER_NETS, UPPER_TRACKS, -0.70, -0.70, PSDM, island=ISLAND)


def span(row):
    return snap(max(abs(x) for _, x, _, _ in row.slots) + 3.0)


# The last mirror row is a unit wider each side than any other row, and only
# its band of the n-well steps out for it. A well that wide over the whole
# array added 590 um2, 5.7% over the n-well area in the power-down testbench.
nmos = [clamp, logic, reference] + replicas
half = max(span(row) for row in nmos + mirrors[:-1] + [upper])

# NMOS rows between p-tap bars
y = 0.0
floor = supply_bar("VSS", -half, half, y, PSDM)
for row in nmos:
    y += TAP_WIDTH / 2 + TAP_CLEAR - row.low
    row.draw(y)
    y += row.high + TAP_CLEAR + TAP_WIDTH / 2
    supply_bar("VSS", -half, half, y, PSDM)
nmos_top = y + TAP_WIDTH / 2

# ----------------------------------------------------------------------------
# HOLDT inverter
# ----------------------------------------------------------------------------

# XMHTP and XMHTN sit right of the TB clamps under LOADEN's gate track, XRHT
# beside them with XCHTS over it, and XCHT left of the TA clamps. HOLDT then
# runs on the clamps' own gate track, and LOADEN needs no track of its own.
holdt, loaden = clamp.above["HOLDT"], clamp.above["LOADEN"]
band_low = floor.y + TAP_WIDTH / 2
band_high = clamp.y + clamp.high + TAP_CLEAR
diff_top = clamp.y + clamp.pad_high - 0.45     # pads level with the clamps'

# pull-up and pull-down, drains joined under the pads
pull_up, pull_down = unit("bias_pone"), unit("bias_nmin")
up_x, down_x = INVERTER_X, INVERTER_X + INVERTER_GAP
up_origin = diff_top - pull_up.extent(DIFF)[3]
up_strips, up_pads = place(pull_up.cell, up_x, up_origin)
down_strips, down_pads = place(pull_down.cell, down_x, diff_top - pull_down.extent(DIFF)[3])
for pad in up_pads + down_pads:
    reach(pad, loaden)

joint_y = snap(diff_top - 0.21)
middle = snap((up_x + down_x) / 2)
box(MET1, up_strips[1][0], joint_y - 0.19, down_strips[0][2], joint_y + 0.19)
via1(middle, joint_y)
box(MET2, middle - 0.16, joint_y - 0.16, middle + 0.16, holdt.y)
holdt.xs.append(middle)

ht_s = track("ht_s", joint_y, SD_TRACK)
to_strip(down_strips[1], ht_s)

# XMHTP's well and tap, VDD on metal 2 below the devices
diff_low = diff_top - (pull_up.extent(DIFF)[3] - pull_up.extent(DIFF)[1])
tap_right = up_x + pull_up.extent(DIFF)[0] - 0.45
tap_left = tap_right - TAP_WIDTH
tap_middle = snap((tap_left + tap_right) / 2)
tap_bar(tap_left, diff_low, tap_right, diff_top, NSDM)
box(MET1, tap_left, diff_low + 0.2, up_strips[0][2], diff_top - 0.2)
well = pull_up.extent(NWELL)
box(NWELL, tap_left - WELL_MARGIN, diff_low - WELL_MARGIN, up_x + well[2], up_origin + well[3])

supply_y = snap(diff_low - 1.2)
box(MET1, tap_left, supply_y - 0.16, tap_right, diff_low)
via1(tap_middle, supply_y)
box(MET2, tap_middle - 0.25, supply_y - SD_TRACK / 2, INVERTER_VDD + 0.25, supply_y + SD_TRACK / 2)
via2(INVERTER_VDD, supply_y)

# XRHT, an even count of bars so that both ends are at the top
bars, implants = [], {RPM: [], PSDM: [], NPC: []}
centre_y = snap((band_low + band_high) / 2)
for index, piece in enumerate(XRHT_BARS):
    device = unit(piece)
    x = XRHT_X + index * XRHT_PITCH
    top.add(gdstk.Reference(device.cell, (x, centre_y)))
    bars.append(sorted(((x + x0, centre_y + y0, x + x1, centre_y + y1)
                        for x0, y0, x1, y1 in device.layers[MET1]),
                       key=lambda shape: shape[1]))
    for layer, found in implants.items():
        x0, y0, x1, y1 = device.extent(layer)
        found.append((x + x0, centre_y + y0, x + x1, centre_y + y1))
for layer, found in implants.items():
    box(layer, *bounds(found))
reach(bars[0][1], ht_s)
for index in range(1, len(bars)):
    end = 0 if index % 2 else 1
    box(MET1, *bounds([bars[index - 1][end], bars[index][end]]))
last = bars[-1][1]
box(MET1, last[0], last[1], last[2], band_high + TAP_WIDTH / 2)

# XCHT mirrored, its bottom plate's contact away from the clamps
cap = unit("bias_cap_hold")
plate, contact = sorted(cap.layers[MET4])
holdt_x = STRAP_X["HOLDT"]
cap_x = snap(holdt_x + 0.5 + plate[0])
cap_y = snap((floor.y + holdt.y) / 2)
top.add(gdstk.Reference(cap.cell, (cap_x, cap_y), rotation=math.pi, x_reflection=True))
via3(holdt_x, holdt.y)
box(MET4, holdt_x - 0.3, cap_y + plate[3] - 0.5, holdt_x + 0.3, holdt.y + 0.2)
contact_x = snap(cap_x - (contact[0] + contact[2]) / 2)
box(MET4, cap_x - contact[2], floor.y - 0.2, cap_x - contact[0], cap_y + contact[1] + 0.5)
via3(contact_x, floor.y)
via2(contact_x, floor.y)
box(MET3, contact_x - 0.2, floor.y - 0.4, contact_x + 0.2, floor.y + 0.4)    # met3.6

# XCHTS over XRHT's first bars, its capm CAP_GAP below ht_s's strap
# (capm.11). The bottom plate takes VSS by a via2 from the clamps' source
# track, which runs under it beside the contact.
cap = unit("bias_cap_ht_s")
plate, contact = sorted(cap.layers[MET4])
capm = cap.extent(CAPM)
ht_x = STRAP_X["ht_s"]
cap_x = snap(ht_x - 0.5 - plate[0])
cap_y = snap(ht_s.y - 0.2 - CAP_GAP - capm[3])
top.add(gdstk.Reference(cap.cell, (cap_x, cap_y)))
via3(ht_x, ht_s.y)
box(MET4, ht_x - 0.3, cap_y + plate[3] - 0.5, ht_x + 0.3, ht_s.y + 0.2)
ground = next(line for line in tracks if line.net == "VSS"
              and cap_y + contact[1] + 0.3 < line.y < cap_y + contact[3] - 0.3)
ground_x = snap(cap_x + (capm[2] + contact[0]) / 2)
via2(ground_x, ground.y)
ground.xs.append(ground_x)

# The PMOS logic row sits next to the NMOS rows, in a well of its own that
# stops short of XMCMA's. Above the mirror array, the start-up and reference
# nets ran their straps over it, and 20 to 80 fF each slowed the start 2.8
# times at ss, -40 C.
well_low = nmos_top + WELL_GAP
lower_bar = well_low + WELL_MARGIN + TAP_WIDTH / 2
y = lower_bar + TAP_WIDTH / 2 + TAP_CLEAR - upper.low
upper.draw(y)
left, _, right, _ = upper.wells
lower_vdd = supply_bar("VDD", left, right, lower_bar, NSDM)

# XMHTP's VDD strap, down the block's right side past the NMOS rows
riser([lower_vdd], INVERTER_VDD, low=supply_y)

y += upper.high + TAP_CLEAR + TAP_WIDTH / 2
supply_bar("VDD", left, right, y, NSDM)
box(NWELL, left - WELL_MARGIN, well_low, right + WELL_MARGIN, y + TAP_WIDTH / 2 + WELL_MARGIN)
y += TAP_WIDTH / 2 + WELL_MARGIN + SECTION_GAP

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

bars = [(name, index, unit(piece)) for name, pieces, _, _ in RESISTORS
        for index, piece in enumerate(pieces)]
tallest = max(device.extent(POLY)[3] - device.extent(POLY)[1] for _, _, device in bars)
top_nets, bottom_nets = [], []
for name, pieces, first, last in RESISTORS:
    top_nets.append(first)
    (top_nets if len(pieces) % 2 == 0 else bottom_nets).append(last)
top_nets = list(dict.fromkeys(top_nets))
bottom_nets = list(dict.fromkeys(bottom_nets))

bottom_y = y + RES_TRACK * len(bottom_nets) + 0.3
top_y = bottom_y + tallest
lower = {net: track(net, bottom_y - RES_TRACK * (k + 1), GATE_TRACK)
         for k, net in enumerate(bottom_nets)}
higher = {net: track(net, top_y + RES_TRACK * (k + 1), GATE_TRACK)
               for k, net in enumerate(top_nets)}

heads = {}
layers = {RPM: [], PSDM: [], NPC: []}
for column, (name, index, device) in enumerate(bars):
    x = snap((column - (len(bars) - 1) / 2) * RES_PITCH)
    y_origin = top_y - device.extent(POLY)[3]
    top.add(gdstk.Reference(device.cell, (x, y_origin)))
    ends = sorted((x + left, y_origin + bottom, x + right, y_origin + upper)
                  for left, bottom, right, upper in device.layers[MET1])
    ends.sort(key=lambda shape: shape[1])
    heads[name, index] = ends
    for layer in layers:
        left, bottom, right, upper = device.extent(layer)
        layers[layer].append((x + left, y_origin + bottom, x + right, y_origin + upper))
for layer, shapes in layers.items():
    box(layer, *bounds(shapes))

# series bars joined on metal 1, bottom and top in turn
for name, pieces, first, last in RESISTORS:
    reach(heads[name, 0][1], higher[first])
    for index in range(1, len(pieces)):
        end = 0 if index % 2 else 1
        box(MET1, *bounds([heads[name, index - 1][end], heads[name, index][end]]))
    final = heads[name, len(pieces) - 1]
    if len(pieces) % 2:
        reach(final[0], lower[last])
    else:
        reach(final[1], higher[last])
y = top_y + RES_TRACK * (len(top_nets) + 1) + SECTION_GAP

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Both plates are wired on metal 4: the top plates down to their straps, the
# bottom plates through the kit's side contact up to a VSS bar over the row,
# which drops to the VSS strap in the channel. Metal 3 near a capacitor breaks
# capm.11.
bar_low = y
cap_y = bar_low + CAP_BAR
cap_x, contacts, heights = {}, [], []
for group, side in zip(CAPACITORS, (-1, 1)):
    widths = [unit(name).extent(MET3)[2] - unit(name).extent(MET3)[0] for name, _ in group]
    x = CHANNEL if side > 0 else -CHANNEL - sum(widths) - CAP_GAP * (len(widths) - 1)
    for (name, net), width in zip(group, widths):
        device = unit(name)
        left, bottom, right, upper = device.extent(MET3)
        origin = (snap(x - left), snap(cap_y - bottom))
        top.add(gdstk.Reference(device.cell, origin))
        plate, contact = sorted(device.layers[MET4])
        cap_x[net] = (origin[0] + plate[0] + 0.6, origin[0] + plate[2] - 0.6, origin[1] + plate[1])
        contacts.append((origin[0] + contact[0], origin[1] + contact[3], origin[0] + contact[2]))
        heights.append(upper - bottom)
        x += width + CAP_GAP
cap_top = cap_y + max(heights)
for left, high, right in contacts:
    box(MET4, left, high - 0.5, right, cap_top + 1.0)
vss_y = cap_top + 1.3
box(MET4, min(contact[0] for contact in contacts), cap_top + 1.0,
    max(contact[2] for contact in contacts), cap_top + 1.6)
via3(STRAP_X["VSS"], vss_y)
y = cap_top + 1.6 + SECTION_GAP

# ----------------------------------------------------------------------------
# Mirror array
# ----------------------------------------------------------------------------

# The array lies above the resistors and capacitors, so that only its own
# nets run straps over it. The capacitors' straps crossed it at first and took
# 5 fF each from pbias, whose fall pulled LOADEN 19 mV below VSS.
well_low = y
y = well_low + WELL_MARGIN + TAP_WIDTH / 2
supply_bar("VDD", -half + WELL_MARGIN, half - WELL_MARGIN, y, NSDM)
for row in mirrors:
    edge = max(half, span(row))
    well_bottom = y - TAP_WIDTH / 2 - WELL_MARGIN
    y += TAP_WIDTH / 2 + TAP_CLEAR - row.low
    row.draw(y)
    y += row.high + TAP_CLEAR + TAP_WIDTH / 2
    supply_bar("VDD", -edge + WELL_MARGIN, edge - WELL_MARGIN, y, NSDM)
    box(NWELL, -edge, well_bottom, edge, y + TAP_WIDTH / 2 + WELL_MARGIN)
y += TAP_WIDTH / 2 + WELL_MARGIN + SECTION_GAP

# ----------------------------------------------------------------------------
# Straps and labels
# ----------------------------------------------------------------------------

for net, x in STRAP_X.items():
    if net in cap_x:
        left, right, plate_low = cap_x[net]
        assert left <= x <= right, net
        low, high = strap(net, x, high=bar_low - 0.8)
        via3(x, bar_low - 0.8)
        box(MET4, x - 0.3, bar_low - 1.0, x + 0.3, plate_low + 0.5)
    elif net == "VSS":
        low, high = strap(net, x, high=vss_y)
    else:
        low, high = strap(net, x)
    label(net, MET3, x, (low + high) / 2)
for net, x in SUPPLY_X.items():
    strap(net, x, high=bar_low - 0.8)

for line in tracks:
    assert line.net in STRAP_X, line.net
    line.draw()

library.write_gds(OUTPUT)
