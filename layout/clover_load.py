#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clover_load.py    load, RL and CMFB layout from kit units
# ----------------------------------------------------------------------------

import math

import gdstk

from drawing import (CAPM, DIFF, LVTN, MET1, MET3, MET4, NPC, NSDM, NWELL, PSDM,
                     RPM, STRAP, TAP_WIDTH, begin, box, dummy, extent, label,
                     load_unit, pitch, place, riser, ring, snap, tap_bar, to_pad,
                     to_ring, track, tracks, via1, via2, via3)

OUTPUT = "build/gds/clover_load.gds"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

SD_TRACK      = 0.40
GATE_TRACK    = 0.32
POWER_TRACK   = 0.80    # source and drain tracks of the power switch
RING_GAP      = 0.80    # load row end to the rings
TAP_WELL      = 0.60    # p-tap to n-well
WELL_MARGIN   = 0.25    # n-well beyond an n-tap
LOAD_PITCH    = 9.60    # load rows
SMALL_TO_LOAD = 9.00    # small PMOS row to the first load row
TAP_ROW       = 1.00    # added between the middle load rows for the n-tap bar
HOLD_TO_SENSE = 6.10
SENSE_TO_HEAD = 4.50    # sense row to the lower resistor head
HEAD_HALF     = 1.05    # half the metal-1 of a resistor head
RL_PITCH      = 2.50
CAP_GAP       = 2.70    # bottom plate to the axis, the OP and ON straps on its edge
RES_CLEAR     = 0.70    # resistor implant to a tap
RELEASE_X     = 9.00    # XMHLN
RELEASE_UP_X  = 8.50    # XMHLP in the small row
RHL_X         = 10.40   # first XRHL bar
RHL_PITCH     = 1.20
RHL_Y         = 11.85   # XRHL bar centres above the hold row
CHL_X         = 9.00    # XCHL capm left edge
SWITCH_CLEAR  = 0.90    # n-tap bar over the load array to the first ENL track
SWITCH_GATE   = 6.00    # ENL tracks from the XMPWR row centre
SWITCH_LINK   = 11.55   # met1 from the lower ENL track to the upper one
SHEET_HALF    = 4.20    # VDDL sheet over XMPWR
BUS_X         = (19.20, 20.60)    # VDDL buses on either side
VSS_LINK      = (-20.45, -19.45)  # met4 VSS strap to the top section
RENL_PITCH    = 2.00
PWD_X         = 16.50   # XMPWD
CAP_CLEAR     = 1.40    # VDDL sheet to the XCPWR capm (capm.11)

# ----------------------------------------------------------------------------
# Unit arrangement
# ----------------------------------------------------------------------------

# A is ML1 (OP) and B is ML2 (ON). Every row mirrored is the same row with A and
# B swapped, which puts OP and ON units mirror to each other. The middle rows
# are swapped too, which centres both devices in y.
LOAD_ROWS = ["DABBAABBAABD", "DBAABBAABBAD", "DBAABBAABBAD", "DABBAABBAABD"]
LOAD_NETS = {"A": ("VDDL", "OP", "VDDL"), "B": ("VDDL", "ON", "VDDL")}

# A is MC1 and B is MC2, each two fingers of 2.5 um
SENSE_ROW  = "DABBAD"
SENSE_NETS = {"A": ("CMD", "CM"), "B": ("CMO", "VCMREF")}

# A is RL1 and B is RL2, the centre tap at the bottom ends
RL_ROW = "DABD"

# XRHL and XRENL bars in series
RHL_BARS  = 8
RENL_BARS = 10

# S/D and gate track offsets from a row's unit origin
LOAD_TRACKS    = [{"VDDL": (-2.8, 2.0), "OP": -1.2, "ON": 0.4},
                  {"VDDL": (-2.8, 2.0), "ON": -1.2, "OP": 0.4}]
LOAD_GATE      = 4.8
SMALL_TRACKS   = {"VDD": -1.9, "CMG": -1.3, "CMO": -0.7, "CMD": -0.1, "HOLDL": -2.7}
SMALL_ABOVE    = {"CMD": 3.4, "LOADEN": 4.0}
SMALL_BELOW    = {"LOADEN": -3.5}
HOLD_TRACKS    = {"OP": -2.0, "ON": -2.0, "VSS": -1.4, "CMS": -0.8, "CMD": -0.2, "IBCM": -0.2}
HOLD_ABOVE     = {"HOLDL": 2.8, "IBCM": 3.4, "HOLD": 4.0}   # HOLDL lowest, furthest from CMO
SENSE_TRACKS   = {"CMS": 0.6, "CMD": 0.0, "CMO": -0.6}
SENSE_ABOVE    = {"CM": 2.0, "VCMREF": 2.6}
RELEASE_TRACKS = {"HOLDL": -0.9, "hl_s": -1.5}
RELEASE_ABOVE  = {"LOADEN": 0.9}
SWITCH_TRACKS  = {"VDD": (-3.6, 3.6), "VDDL": (-1.2, 1.2)}
PWD_TRACKS     = {"VDDL": -1.2, "VSS": 0.8}
PWD_ABOVE      = {"ENL": 2.7}

# vertical met3 straps
STRAP_X = {"HOLD": -5.6, "VCMREF": -4.6, "CMD": -3.6, "OP": -2.6, "CM": 0.0, "CMG": 0.0,
           "CMS": 1.0, "ON": 2.6, "CMO": 3.6, "IBCM": 4.6, "LOADEN": 5.6,
           "HOLDL": 7.4, "hl_s": 9.6, "ENB": -12.0, "ENL": 12.0}
RELEASE_GATE_X = 8.2    # LOADEN from the small row down to XMHLN, clear of CMO

library, top = begin("clover_load")
straps = []


# ----------------------------------------------------------------------------
# Rows and straps
# ----------------------------------------------------------------------------

def strap(net, lines=None):
    x = STRAP_X[net]
    lines = lines or [line for line in tracks if line.net == net]
    low = min(line.y for line in lines)
    high = max([line.y for line in lines] + [low + 0.4])
    riser(lines, x, low, high)
    label(net, MET3, x, low)
    straps.append((net, x, low - 0.2, high + 0.2))


def row(y, units, offsets, above, below=None, width=SD_TRACK):
    """Place (device, x, strip nets, gate) units on one row; None nets make a dummy."""
    lines = {net: [track(net, y + offset, width) for offset in
                   (where if isinstance(where, tuple) else (where,))]
             for net, where in offsets.items()}
    upper = {net: track(net, y + offset, GATE_TRACK) for net, offset in above.items()}
    lower = {net: track(net, y + offset, GATE_TRACK) for net, offset in (below or {}).items()}
    for device, x, nets, gate in units:
        strips, pads = place(device, x, y)
        if nets is None:
            dummy(strips, pads, math.copysign(ring_x, x), y)
            continue
        # Some tracks lie beyond the short strips of the small units, so every
        # strip runs on metal 1 to its track.
        for strip, net in zip(strips, nets):
            for line in lines[net]:
                to_pad(strip, line)
        for pad in pads:
            to_pad(pad, upper[gate] if pad[1] > y else lower[gate])

    # one implant over the row, else the units' implants are too close (nsdm.1, psdm.1)
    for layer in (NSDM, PSDM, LVTN):
        shapes = [(x, extent(device, layer)) for device, x, _, _ in units if extent(device, layer)]
        if shapes:
            box(layer, min(x + low[0] for x, (low, _) in shapes), y + min(low[1] for _, (low, _) in shapes),
                max(x + high[0] for x, (_, high) in shapes), y + max(high[1] for _, (_, high) in shapes))
    return lines, upper, lower


def to_bus(line):
    # two via2 on each VDDL track at either bus
    for side in (-1, 1):
        for x in (BUS_X[0] + 0.4, BUS_X[1] - 0.4):
            via2(side * x, line.y)
            line.xs.append(side * x)


def bars(device, xs, y, terminals=0):
    """Resistor bars at xs in series, first and last terminal at the bottom
    heads (terminals 0) or the top ones (terminals 1).

    Returns each bar's heads, bottom first, as met1 boxes.
    """
    heads = []
    layers = {RPM: [], PSDM: [], NPC: []}
    for x in xs:
        top.add(gdstk.Reference(device, (x, y)))
        ends = sorted((shape.bounding_box() for shape in device.polygons
                       if (shape.layer, shape.datatype) == MET1), key=lambda end: end[0][1])
        heads.append([(x + low[0], y + low[1], x + high[0], y + high[1]) for low, high in ends])
        for layer, found in layers.items():
            (left, bottom), (right, upper) = extent(device, layer)
            found.append((x + left, y + bottom, x + right, y + upper))
    # one implant and one rpm over the bars
    for layer, found in layers.items():
        box(layer, min(shape[0] for shape in found), min(shape[1] for shape in found),
            max(shape[2] for shape in found), max(shape[3] for shape in found))
    # series bars joined on metal 1, top and bottom in turn
    for index in range(1, len(xs)):
        end = 1 - terminals if index % 2 else terminals
        first, second = heads[index - 1][end], heads[index][end]
        box(MET1, first[0], first[1], second[2], second[3])
    return heads


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

load      = load_unit("load_load")
mirror    = load_unit("load_mirror")
enable    = load_unit("load_enable")
clamp     = load_unit("load_clamp")
sense     = load_unit("load_sense")
tail      = load_unit("load_tail")
ref       = load_unit("load_ref")
bleed     = load_unit("load_bleed")
hold      = load_unit("load_hold")
drain     = load_unit("load_drain")
switch    = load_unit("load_switch")
release_p = load_unit("load_release_p")
release_n = load_unit("load_release_n")
resistor  = load_unit("load_rl")
renl      = load_unit("load_renl")
rhl       = load_unit("load_rhl")
capacitor = load_unit("load_cc")
cpwr      = load_unit("load_cpwr")
chl       = load_unit("load_chl")

# head centres from the resistor origin, so that RL may be drawn at any length
RL_END = snap(extent(resistor, MET1)[1][1] - HEAD_HALF)

load_pitch = pitch(load)
ring_x = snap(len(LOAD_ROWS[0]) * load_pitch / 2 + RING_GAP)

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------

hold_y = 0.0
sense_y = hold_y + HOLD_TO_SENSE
rl_y = sense_y + SENSE_TO_HEAD + RL_END
rhl_y = hold_y + RHL_Y
rhl_head = extent(rhl, MET1)[1][1]
release_y = snap(rhl_y + rhl_head - 1.0 - RELEASE_TRACKS["hl_s"])
vss_low = hold_y - 3.0
vss_high = snap(max(release_y + RELEASE_ABOVE["LOADEN"] + GATE_TRACK / 2 + 0.7, rl_y + RL_END + 2.0))
nwell_low = vss_high + TAP_WIDTH + TAP_WELL
vdd_low = nwell_low + WELL_MARGIN + TAP_WIDTH
small_y = vdd_low + 4.3
load_ys = [small_y + SMALL_TO_LOAD + k * LOAD_PITCH + (TAP_ROW if 2 * k >= len(LOAD_ROWS) else 0)
           for k in range(len(LOAD_ROWS))]
bar_y = load_ys[len(LOAD_ROWS) // 2 - 1] + LOAD_GATE + 0.7
load_top = load_ys[-1] + LOAD_GATE + 0.8
switch_y = snap(load_top + TAP_WIDTH + SWITCH_CLEAR + SWITCH_GATE)
vdd_high = snap(switch_y + SWITCH_GATE + GATE_TRACK / 2 + 0.7)
nwell_high = vdd_high + TAP_WIDTH + WELL_MARGIN
psub_low = nwell_high + TAP_WELL + TAP_WIDTH

# hold switches and CMFB bias, MDP and MDN mirrored about the axis
# MDP and MDN are each drawn as two 3 um units with their drains side by side.
# At L 0.15 the kit staggers the gate contacts of an nf 2 unit, and its lower
# contact would block the strips that drop to the OP and VSS tracks.
hold_pitch = pitch(hold)
hold_lines, _, _ = row(hold_y, [(hold,  -9.0, ("VSS", "OP"), "HOLDL"),
                                (hold,  -9.0 + hold_pitch, ("OP", "VSS"), "HOLDL"),
                                (bleed, -6.0, ("CMD", "VSS"), "IBCM"),
                                (tail,  -2.5, ("VSS", "CMS", "VSS"), "IBCM"),
                                (drain,  1.5, ("CMS", "VSS"), "HOLD"),
                                (ref,    5.0, ("IBCM", "VSS"), "IBCM"),
                                (hold,   9.0 - hold_pitch, ("VSS", "ON"), "HOLDL"),
                                (hold,   9.0, ("ON", "VSS"), "HOLDL")],
                       HOLD_TRACKS, HOLD_ABOVE)
hold_vss = hold_lines["VSS"][0]

# CMFB input pair, sources outside on the left half and mirrored on the right
sense_pitch = pitch(sense)
units = []
for column, unit in enumerate(SENSE_ROW):
    x = (column - (len(SENSE_ROW) - 1) / 2) * sense_pitch
    if unit == "D":
        units.append((sense, x, None, None))
        continue
    drain_net, gate = SENSE_NETS[unit]
    units.append((sense, x, ("CMS", drain_net) if x < 0 else (drain_net, "CMS"), gate))
row(sense_y, units, SENSE_TRACKS, SENSE_ABOVE)

# RL halves with dummy resistors on VSS
rl_tracks = {"OP": track("OP", rl_y + RL_END, SD_TRACK),
             "ON": track("ON", rl_y + RL_END, SD_TRACK),
             "CM": track("CM", rl_y - RL_END, SD_TRACK)}
for column, unit in enumerate(RL_ROW):
    x = (column - (len(RL_ROW) - 1) / 2) * RL_PITCH
    top.add(gdstk.Reference(resistor, (x, rl_y)))
    if unit == "D":
        for end in (-1, 1):
            box(MET1, x, rl_y + end * RL_END - 0.25, math.copysign(ring_x, x), rl_y + end * RL_END + 0.25)
        continue
    via1(x, rl_y + RL_END)
    rl_tracks["OP" if unit == "A" else "ON"].xs.append(x)
box(MET1, -RL_PITCH / 2, rl_y - RL_END - 0.25, RL_PITCH / 2, rl_y - RL_END + 0.25)
via1(0, rl_y - RL_END)
rl_tracks["CM"].xs.append(0)

# ----------------------------------------------------------------------------
# HOLDL delay
# ----------------------------------------------------------------------------

# XRHL runs under the ties of the RL and sense dummies, its heads between
# them; hl_s and the VSS end are at the top.
rhl_xs = [snap(RHL_X + k * RHL_PITCH) for k in range(RHL_BARS)]
rhl_heads = bars(rhl, rhl_xs, rhl_y, terminals=1)
last = rhl_heads[-1][1]
box(MET1, last[0], last[1], last[2], vss_high)

lines, release_gate, _ = row(release_y, [(release_n, RELEASE_X, ("HOLDL", "hl_s"), "LOADEN")],
                             RELEASE_TRACKS, RELEASE_ABOVE)
release_gate = release_gate["LOADEN"]
to_pad(rhl_heads[0][1], lines["hl_s"][0])

# XCHL over the bars, its top plate to the HOLDL strap on met4 and its bottom
# plate down to the hold row's VSS track on met3
chl_y = snap(rhl_y - 2.0)
chl_x = snap(CHL_X - extent(chl, CAPM)[0][0])
top.add(gdstk.Reference(chl, (chl_x, chl_y)))
holdl_x = STRAP_X["HOLDL"]
via3(holdl_x, chl_y)
box(MET4, holdl_x - 0.2, chl_y - 0.3, chl_x + extent(chl, MET4)[0][0] + 0.4, chl_y + 0.3)
plate = extent(chl, MET3)
tab_x = snap(chl_x + plate[1][0] - 0.75)
box(MET3, tab_x - 0.3, hold_vss.y - 0.2, tab_x + 0.3, chl_y + plate[0][1] + 0.5)
via2(tab_x, hold_vss.y)
hold_vss.xs.append(tab_x)

# ----------------------------------------------------------------------------
# Small PMOS row and load array
# ----------------------------------------------------------------------------

# enable switches, CMFB mirror and XMHLP
mirror_x = pitch(mirror) / 2
lines, _, small_gate = row(small_y, [(enable, -6.0, ("VDD", "CMG", "VDD", "CMG", "VDD"), "LOADEN"),
                                     (mirror, -mirror_x, ("VDD", "CMD"), "CMD"),
                                     (mirror,  mirror_x, ("CMO", "VDD"), "CMD"),
                                     (clamp,   6.0, ("CMD", "VDD"), "LOADEN"),
                                     (release_p, RELEASE_UP_X, ("VDD", "HOLDL"), "LOADEN")],
                           SMALL_TRACKS, SMALL_ABOVE, SMALL_BELOW)
for side in (-1, 1):
    to_ring(side * (ring_x + TAP_WIDTH / 2), lines["VDD"][0])

# load array, sources on the VDDL buses
vddl_low = None
for index, (y, pattern) in enumerate(zip(load_ys, LOAD_ROWS)):
    units = []
    for column, unit in enumerate(pattern):
        x = (column - (len(pattern) - 1) / 2) * load_pitch
        units.append((load, x, None, None) if unit == "D" else (load, x, LOAD_NETS[unit], "CMG"))
    lines, _, _ = row(y, units, LOAD_TRACKS[index % 2], {"CMG": LOAD_GATE})
    for line in lines["VDDL"]:
        to_bus(line)
        vddl_low = line.y if vddl_low is None else min(vddl_low, line.y)

# ----------------------------------------------------------------------------
# Miller capacitors
# ----------------------------------------------------------------------------

# CC1 is CC2 mirrored over the load array, top plates (CMG) facing the axis and
# joined on met4. The OP and ON straps overlap the inner edge of their own
# bottom plates, so that their via2 stay clear of the MIM (capm.8), and CMG
# on the axis keeps 1.34 um from both (capm.11).
(plate_left, _), _ = extent(capacitor, MET3)
top_plate = extent(capacitor, MET4)
cap_x = snap(CAP_GAP - plate_left)
cap_y = snap(bar_y)
for sign in (-1, 1):
    top.add(gdstk.Reference(capacitor, (sign * cap_x, cap_y), rotation=math.pi if sign < 0 else 0,
                            x_reflection=sign < 0))
join = cap_x + top_plate[0][0] + 0.4
via3(0, cap_y)
box(MET4, -join, cap_y - 0.5, join, cap_y + 0.5)

# ----------------------------------------------------------------------------
# Power switch
# ----------------------------------------------------------------------------

# XMPWR in the load well under a VDDL sheet that joins both buses, ENL above
# and below it
tap_bar(-ring_x, load_top, ring_x, load_top + TAP_WIDTH, NSDM)
# A VDD track on the n-tap bar shields the top CMG gate track from ENL.
shield = track("VDD", load_top + TAP_WIDTH / 2, SD_TRACK)
for k in range(13):
    via1(-12.0 + 2.0 * k, shield.y)
    shield.xs.append(-12.0 + 2.0 * k)
lines, upper, lower = row(switch_y, [(switch, 0.0, ("VDD", "VDDL") * 20 + ("VDD",), "ENL")],
                          SWITCH_TRACKS, {"ENL": SWITCH_GATE}, {"ENL": -SWITCH_GATE}, POWER_TRACK)
for line in lines["VDD"]:
    for side in (-1, 1):
        for offset in (-0.2, 0.2):
            via1(side * (ring_x + TAP_WIDTH / 2), line.y + offset)
        line.xs.append(side * (ring_x + TAP_WIDTH / 2))
for line in lines["VDDL"]:
    # via2 beside each via1, not on it
    for x in sorted(set(line.xs)):
        via2(x + 0.27, line.y)
    to_bus(line)
box(MET3, -BUS_X[1], switch_y - SHEET_HALF, BUS_X[1], switch_y + SHEET_HALF)
for left, right in ((-BUS_X[1], -BUS_X[0]), BUS_X):
    box(MET3, left, vddl_low - 0.4, right, switch_y)
label("VDDL", MET3, -(BUS_X[0] + BUS_X[1]) / 2, switch_y)

# The VDDL sheet leaves no room for a met3 riser, so the lower ENL track joins
# the upper one on met1 beyond the row end.
enl_lower, enl_upper = lower["ENL"], upper["ENL"]
for line in (enl_lower, enl_upper):
    via1(SWITCH_LINK, line.y)
    line.xs.append(SWITCH_LINK)
box(MET1, SWITCH_LINK - 0.13, enl_lower.y - 0.16, SWITCH_LINK + 0.13, enl_upper.y + 0.16)

# ----------------------------------------------------------------------------
# Power-down section
# ----------------------------------------------------------------------------

# XRENL from ENB to ENL and XMPWD on p-substrate above the well
renl_rpm = extent(renl, RPM)
renl_y = snap(psub_low + RES_CLEAR - renl_rpm[0][1])
renl_xs = [snap((k - (RENL_BARS - 1) / 2) * RENL_PITCH) for k in range(RENL_BARS)]
renl_heads = bars(renl, renl_xs, renl_y)
psub_high = snap(renl_y + renl_rpm[1][1] + RES_CLEAR)
head_y = snap((renl_heads[0][0][1] + renl_heads[0][0][3]) / 2)
to_pad(renl_heads[0][0], track("ENB", head_y, GATE_TRACK))
to_pad(renl_heads[-1][0], track("ENL", head_y, GATE_TRACK))

pwd_y = snap(psub_low + 0.5 - extent(drain, DIFF)[0][1])
lines, _, _ = row(pwd_y, [(drain, PWD_X, ("VDDL", "VSS"), "ENL")], PWD_TRACKS, PWD_ABOVE)
to_ring(ring_x + TAP_WIDTH / 2, lines["VSS"][0])
for x in (BUS_X[0] + 0.4, BUS_X[1] - 0.4):
    via2(x, lines["VDDL"][0].y)
    lines["VDDL"][0].xs.append(x)
box(MET3, BUS_X[0], switch_y, BUS_X[1], lines["VDDL"][0].y + 0.4)

ring(-ring_x, psub_low, ring_x, psub_high, PSDM)

# XCPWR over XRENL, mirrored so that its bottom plate contact faces the VSS
# strap. The top plate drops to the VDDL sheet on met4.
(capm_left, capm_low), (capm_right, _) = extent(cpwr, CAPM)
cpwr_x = snap((capm_left + capm_right) / 2)
cpwr_y = snap(switch_y + SHEET_HALF + CAP_CLEAR - capm_low)
top.add(gdstk.Reference(cpwr, (cpwr_x, cpwr_y), rotation=math.pi, x_reflection=True))
plate_low = cpwr_y + max((shape.bounding_box() for shape in cpwr.polygons
                          if (shape.layer, shape.datatype) == MET4),
                         key=lambda found: found[1][0] - found[0][0])[0][1]
box(MET4, -6.0, switch_y + SHEET_HALF - 0.8, 6.0, plate_low + 0.5)
for k in range(16):
    via3(-6.0 + 0.4 + k * 0.75, switch_y + SHEET_HALF - 0.4)
contact = cpwr_x - extent(cpwr, MET4)[1][0]

# VSS on met4 from the hold row's VSS track to the power-down section's ring
# and the XCPWR bottom plate
vss_x = (VSS_LINK[0] + VSS_LINK[1]) / 2
vss_top = track("VSS", psub_low - TAP_WIDTH / 2, SD_TRACK)
via1(vss_x, vss_top.y)
for line in (hold_vss, vss_top):
    via2(vss_x, line.y)
    via3(vss_x, line.y)
    box(MET3, vss_x - 0.3, line.y - 0.3, vss_x + 0.3, line.y + 0.3)
    line.xs.append(vss_x)
box(MET4, VSS_LINK[0], hold_vss.y - 0.5, VSS_LINK[1], vss_top.y + 0.25)
box(MET4, VSS_LINK[0], vss_top.y - 0.25, contact + 0.48, vss_top.y + 0.25)

# ----------------------------------------------------------------------------
# Straps, guard rings and supplies
# ----------------------------------------------------------------------------

for net in STRAP_X:
    strap(net, [line for line in tracks if line.net == net and line not in (enl_lower, release_gate)])
low, high = riser([release_gate, small_gate["LOADEN"]], RELEASE_GATE_X)
straps.append(("LOADEN", RELEASE_GATE_X, low - 0.2, high + 0.2))

for line in tracks:
    if line.net == "VSS" and line.y < vss_high:
        for side in (-1, 1):
            to_ring(side * (ring_x + TAP_WIDTH / 2), line)
for line in tracks:
    line.draw()

ring(-ring_x, vss_low, ring_x, vss_high, PSDM)
label("VSS", MET1, 0, vss_low - TAP_WIDTH / 2)

skirt = TAP_WIDTH + WELL_MARGIN
box(NWELL, -ring_x - skirt, nwell_low, ring_x + skirt, nwell_high)
ring(-ring_x, vdd_low, ring_x, vdd_high, NSDM)
# The middle load units are more than 15 um from the ring without it (LU.3).
tap_bar(-ring_x, bar_y - TAP_WIDTH / 2, ring_x, bar_y + TAP_WIDTH / 2, NSDM)
label("VDD", MET1, 0, vdd_high + TAP_WIDTH / 2)

# ----------------------------------------------------------------------------
# Overlap check
# ----------------------------------------------------------------------------

# Tracks share a height and straps an x only where their nets never meet.
for first, line in enumerate(tracks):
    for other in tracks[first + 1:]:
        if line.net != other.net and line.xs and other.xs:
            apart_y = abs(line.y - other.y) >= (line.width + other.width) / 2 + 0.14
            apart_x = line.span()[1] + 0.14 <= other.span()[0] or other.span()[1] + 0.14 <= line.span()[0]
            assert apart_y or apart_x, f"met2 {line.net} meets {other.net} at y {line.y}"
for first, (net, x, low, high) in enumerate(straps):
    for other, other_x, other_low, other_high in straps[first + 1:]:
        if abs(x - other_x) < STRAP + 0.3:
            assert high + 0.3 <= other_low or other_high + 0.3 <= low, f"met3 {net} meets {other}"

library.write_gds(OUTPUT)
