#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clover_load.py    load, RL and CMFB layout from kit units
# ----------------------------------------------------------------------------

import math

import gdstk

from drawing import (LVTN, MET1, MET3, MET4, NSDM, NWELL, PSDM, STRAP, TAP_WIDTH,
                     begin, box, dummy, extent, label, load_unit, pitch, place,
                     riser, ring, snap, tap_bar, to_pad, to_ring, track, tracks,
                     via1, via3)

OUTPUT = "build/gds/clover_load.gds"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

SD_TRACK      = 0.40
GATE_TRACK    = 0.32
RING_GAP      = 0.80    # load row end to the rings
TAP_WELL      = 0.60    # p-tap to n-well
WELL_MARGIN   = 0.25    # n-well beyond an n-tap
LOAD_PITCH    = 9.60    # load rows
SMALL_TO_LOAD = 9.00    # small PMOS row to the first load row
TAP_ROW       = 1.00    # added between the middle load rows for the n-tap bar
HOLD_TO_SENSE = 5.50
SENSE_TO_HEAD = 4.50    # sense row to the lower resistor head
HEAD_HALF     = 1.05    # half the metal-1 of a resistor head
RL_PITCH      = 2.50
CAP_GAP       = 2.70    # bottom plate to the axis, the OP and ON straps on its edge

# ----------------------------------------------------------------------------
# Unit arrangement
# ----------------------------------------------------------------------------

# A is ML1 (OP) and B is ML2 (ON). Every row mirrored is the same row with A and
# B swapped, which puts OP and ON units mirror to each other. The middle rows
# are swapped too, which centres both devices in y.
LOAD_ROWS = ["DABBAABBAABD", "DBAABBAABBAD", "DBAABBAABBAD", "DABBAABBAABD"]
LOAD_NETS = {"A": ("VDD", "OP", "VDD"), "B": ("VDD", "ON", "VDD")}

# A is MC1 and B is MC2, each two fingers of 2.5 um
SENSE_ROW  = "DABBAD"
SENSE_NETS = {"A": ("CMD", "CM"), "B": ("CMO", "VCMREF")}

# A is RL1 and B is RL2, the centre tap at the bottom ends
RL_ROW = "DABD"

# S/D and gate track offsets from a row's unit origin
LOAD_TRACKS  = [{"VDD": (-2.8, 2.0), "OP": -1.2, "ON": 0.4},
                {"VDD": (-2.8, 2.0), "ON": -1.2, "OP": 0.4}]
LOAD_GATE    = 4.8
SMALL_TRACKS = {"VDD": -1.9, "CMG": -1.3, "CMO": -0.7, "CMD": -0.1}
SMALL_ABOVE  = {"CMD": 3.4, "LOADEN": 4.0}
SMALL_BELOW  = {"LOADEN": -3.5}
HOLD_TRACKS  = {"OP": -2.0, "ON": -2.0, "VSS": -1.4, "CMS": -0.8, "CMD": -0.2, "IBCM": -0.2}
HOLD_ABOVE   = {"IBCM": 2.8, "HOLD": 3.4}
SENSE_TRACKS = {"CMS": 0.6, "CMD": 0.0, "CMO": -0.6}
SENSE_ABOVE  = {"CM": 2.0, "VCMREF": 2.6}

# vertical met3 straps
STRAP_X = {"HOLD": -5.6, "VCMREF": -4.6, "CMD": -3.6, "OP": -2.6, "CM": 0.0, "CMG": 0.0,
           "CMS": 1.0, "ON": 2.6, "CMO": 3.6, "IBCM": 4.6, "LOADEN": 5.6}

library, top = begin("clover_load")
straps = []


# ----------------------------------------------------------------------------
# Rows and straps
# ----------------------------------------------------------------------------

def strap(net):
    x = STRAP_X[net]
    lines = [line for line in tracks if line.net == net]
    low = min(line.y for line in lines)
    high = max([line.y for line in lines] + [low + 0.4])
    riser(lines, x, low, high)
    label(net, MET3, x, low)
    straps.append((net, x, low - 0.2, high + 0.2))


def row(y, units, offsets, above, below=None):
    """Place (device, x, strip nets, gate) units on one row; None nets make a dummy."""
    lines = {net: [track(net, y + offset, SD_TRACK) for offset in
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
    return lines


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
resistor  = load_unit("load_rl")
capacitor = load_unit("load_cc")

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
vss_low = hold_y - 3.0
vss_high = rl_y + RL_END + 2.0
nwell_low = vss_high + TAP_WIDTH + TAP_WELL
vdd_low = nwell_low + WELL_MARGIN + TAP_WIDTH
small_y = vdd_low + 4.3
load_ys = [small_y + SMALL_TO_LOAD + k * LOAD_PITCH + (TAP_ROW if 2 * k >= len(LOAD_ROWS) else 0)
           for k in range(len(LOAD_ROWS))]
bar_y = load_ys[len(LOAD_ROWS) // 2 - 1] + LOAD_GATE + 0.7
vdd_high = load_ys[-1] + LOAD_GATE + 0.8
nwell_high = vdd_high + TAP_WIDTH + WELL_MARGIN

# hold switches and CMFB bias, MDP and MDN mirrored about the axis
row(hold_y, [(hold,  -9.0, ("VSS", "OP"), "HOLD"),
             (bleed, -6.0, ("CMD", "VSS"), "IBCM"),
             (tail,  -2.5, ("VSS", "CMS", "VSS"), "IBCM"),
             (drain,  1.5, ("CMS", "VSS"), "HOLD"),
             (ref,    5.0, ("IBCM", "VSS"), "IBCM"),
             (hold,   9.0, ("ON", "VSS"), "HOLD")],
    HOLD_TRACKS, HOLD_ABOVE)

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

# enable switches and CMFB mirror
mirror_x = pitch(mirror) / 2
lines = row(small_y, [(enable, -6.0, ("VDD", "CMG", "VDD", "CMG", "VDD"), "LOADEN"),
                     (mirror, -mirror_x, ("VDD", "CMD"), "CMD"),
                     (mirror,  mirror_x, ("CMO", "VDD"), "CMD"),
                     (clamp,   6.0, ("CMD", "VDD"), "LOADEN")],
            SMALL_TRACKS, SMALL_ABOVE, SMALL_BELOW)
for side in (-1, 1):
    to_ring(side * (ring_x + TAP_WIDTH / 2), lines["VDD"][0])

# load array
for index, (y, pattern) in enumerate(zip(load_ys, LOAD_ROWS)):
    units = []
    for column, unit in enumerate(pattern):
        x = (column - (len(pattern) - 1) / 2) * load_pitch
        units.append((load, x, None, None) if unit == "D" else (load, x, LOAD_NETS[unit], "CMG"))
    lines = row(y, units, LOAD_TRACKS[index % 2], {"CMG": LOAD_GATE})
    for side in (-1, 1):
        for line in lines["VDD"]:
            to_ring(side * (ring_x + TAP_WIDTH / 2), line)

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
# Straps, guard rings and supplies
# ----------------------------------------------------------------------------

for net in STRAP_X:
    strap(net)

for line in tracks:
    if line.net == "VSS":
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
