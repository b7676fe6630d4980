#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clover_buffer.py    IF buffer layout placed and wired from kit units
# ----------------------------------------------------------------------------

import math

import gdstk

from drawing import (CAPM, DIFF, DNWELL, MET1, MET3, MET4, NSDM, NWELL, PSDM,
                     TAP_WIDTH, begin, box, dummy, extent, label, load_unit,
                     pitch, place, riser, ring, snap, tap_bar, to_pad, to_ring,
                     to_strip, track, tracks, via3)

OUTPUT = "build/gds/clover_buffer.gds"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

GATE_PITCH    = 0.60
GATE_TRACK    = 0.32
SD_TRACK      = 0.40
RING_GAP      = 0.70    # gate track or diffusion to a tap ring
DUMMY_GAP     = 0.60    # end dummy to its tap ring
TAP_WELL      = 0.60    # p-tap to n-well
WELL_MARGIN   = 0.25    # n-well beyond an n-tap
DEEP_RING     = 1.60    # n-well ring over the deep n-well edge
DEEP_OVERLAP  = 0.40    # n-well beyond the deep n-well edge
ROW_GAP       = 0.70    # between the sink and clamp rows
CLAMP_OFFSET  = 5.00    # MDP and MDN from the axis
ENABLE_X      = -11.50  # XCEN centre, left of the switch
HOLD_X        = 9.63    # hold unit centres from the axis, capm 2 um apart
HOLD_GAP      = 2.00    # capm rows of the hold capacitor
CAP_CLEAR     = 2.50    # switch n-well to the hold capacitor's capm
CAP_EXIT      = 1.50    # VDF via3 above the switch n-well bottom

# ----------------------------------------------------------------------------
# Unit arrangement
# ----------------------------------------------------------------------------

# A is MF1 and B is MF2, each pocket its own isolated p-well with an end dummy
# either side, on the pocket's source
POCKETS = "ABBA"
POCKET_UNITS = "DUUD"

# A is MS1 and B is MS2, dummies on VSS
SINK_ROW = "DABBAABBAABBAABBAD"

# unit: gate, middle strip, outer strips
FOLLOWER_NETS = {"A": ("OP", "VDF", "IFP"), "B": ("ON", "VDF", "IFN")}
SINK_NETS     = {"A": ("VBB", "IFP", "VSS"), "B": ("VBB", "IFN", "VSS")}
SWITCH_NETS   = ("ENB", "VDF", "VDD")

# MDP, MDF and MDN: x, unit, drain net, drain strip from the left, mirrored
CLAMPS = [(-CLAMP_OFFSET, "clamp", "IFP", 1, False),
          (0.0,           "drain", "VDF", 0, False),
          (CLAMP_OFFSET,  "clamp", "IFN", 0, True)]

# source and drain tracks, offset from the row centre
FOLLOWER_TRACKS = {"IFP": -1.8, "VDF": -0.6, "IFN": 0.6, "VDD": 1.8}
SINK_TRACKS     = {"IFP": -0.8, "VSS": -0.2, "IFN": 0.4}
CLAMP_TRACKS    = {"IFP": -1.6, "VSS": -0.8, "VDF": 0.4, "IFN": -1.6}
SWITCH_TRACKS   = {"VDD": -1.0, "VDF": 1.0}

# first gate track from the row centre
FOLLOWER_GATE = 3.20
SINK_GATE     = 1.60
CLAMP_GATE    = 2.60
SWITCH_GATE   = 5.90

# met3 straps, IFP and IFN mirrored, as are OP and ON
STRAPS = {"VSS": -8.0, "ENB": -4.0, "VBB": -3.0, "OP": -2.0, "IFP": -1.0,
          "VDF": 0.0, "IFN": 1.0, "ON": 2.0, "VDD": 3.0}

library, top = begin("clover_buffer")


# ----------------------------------------------------------------------------
# Rows and straps
# ----------------------------------------------------------------------------

def strap(net, x, extra=()):
    lines = [line for line in tracks if line.net == net]
    ys = [line.y for line in lines] + list(extra)
    low, high = riser(lines, x, min(ys), max(ys))
    label(net, MET3, x, (low + high) / 2)


def row_implant(device, layer, xs, y):
    # one implant over the row, else the units' implants are too close (nsdm.1)
    (left, low), (right, high) = extent(device, layer)
    box(layer, min(xs) + left, y + low, max(xs) + right, y + high)


def wire_unit(device, x, y, nets, lines, above, below, mirror=False):
    gate, middle, outer = nets
    strips, pads = place(device, x, y, mirror)
    for number, strip in enumerate(strips):
        to_strip(strip, lines[middle if number % 2 else outer])
    for pad in pads:
        to_pad(pad, above[gate] if pad[1] > y else below[gate])


follower = load_unit("buffer_follower")
sink     = load_unit("buffer_sink")
switch   = load_unit("buffer_switch")
drain    = load_unit("buffer_drain")
clamp    = load_unit("buffer_clamp")
enable   = load_unit("buffer_enable")
hold     = load_unit("buffer_hold")

# ----------------------------------------------------------------------------
# Followers in deep n-well
# ----------------------------------------------------------------------------

follower_pitch = pitch(follower)
diff_half = extent(follower, DIFF)[1][0]
units_half = (len(POCKET_UNITS) - 1) / 2 * follower_pitch + diff_half
pocket_inner = snap(units_half + DUMMY_GAP)
pocket_well = pocket_inner + TAP_WIDTH + TAP_WELL
stripe = TAP_WIDTH + 2 * WELL_MARGIN
pocket_pitch = snap(2 * pocket_well + stripe)
pocket_high = snap(FOLLOWER_GATE + GATE_PITCH + GATE_TRACK / 2 + RING_GAP)
deep_inner_y = pocket_high + TAP_WIDTH + TAP_WELL
deep_inner_x = (len(POCKETS) - 1) / 2 * pocket_pitch + pocket_well
deep_outer_y = deep_inner_y + DEEP_RING
deep_outer_x = deep_inner_x + DEEP_RING

follower_y = 0.0
lines = {net: track(net, follower_y + offset, SD_TRACK) for net, offset in FOLLOWER_TRACKS.items()}
above = {net: track(net, follower_y + FOLLOWER_GATE + k * GATE_PITCH, GATE_TRACK)
         for k, net in enumerate(("OP", "ON"))}
below = {net: track(net, follower_y - FOLLOWER_GATE - k * GATE_PITCH, GATE_TRACK)
         for k, net in enumerate(("ON", "OP"))}
row_tracks = list(lines.values()) + list(above.values()) + list(below.values())

for index, pocket in enumerate(POCKETS):
    pocket_x = (index - (len(POCKETS) - 1) / 2) * pocket_pitch
    nets = FOLLOWER_NETS[pocket]
    xs = []
    for column, unit in enumerate(POCKET_UNITS):
        x = pocket_x + (column - (len(POCKET_UNITS) - 1) / 2) * follower_pitch
        xs.append(x)
        if unit == "D":
            strips, pads = place(follower, x, follower_y)
            dummy(strips, pads, pocket_x + math.copysign(pocket_inner, x - pocket_x), follower_y)
        else:
            wire_unit(follower, x, follower_y, nets, lines, above, below)
    row_implant(follower, NSDM, xs, follower_y)

    # body ring on the pocket's source
    ring(pocket_x - pocket_inner, follower_y - pocket_high,
         pocket_x + pocket_inner, follower_y + pocket_high, PSDM)
    for side in (-1, 1):
        to_ring(pocket_x + side * (pocket_inner + TAP_WIDTH / 2), lines[nets[2]])

    # n-well stripe to the next pocket
    if index < len(POCKETS) - 1:
        stripe_x = pocket_x + pocket_pitch / 2
        box(NWELL, stripe_x - stripe / 2, follower_y - deep_inner_y,
            stripe_x + stripe / 2, follower_y + deep_inner_y)
        tap_bar(stripe_x - TAP_WIDTH / 2, follower_y - deep_inner_y + WELL_MARGIN,
                stripe_x + TAP_WIDTH / 2, follower_y + deep_inner_y - WELL_MARGIN, NSDM)
        to_ring(stripe_x, lines["VDD"])

# n-well ring on VDD over the deep n-well edge
box(DNWELL, -deep_outer_x + DEEP_OVERLAP, follower_y - deep_outer_y + DEEP_OVERLAP,
    deep_outer_x - DEEP_OVERLAP, follower_y + deep_outer_y - DEEP_OVERLAP)
for x0, y0, x1, y1 in ((-deep_outer_x, -deep_outer_y, -deep_inner_x, deep_outer_y),
                       (deep_inner_x, -deep_outer_y, deep_outer_x, deep_outer_y),
                       (-deep_inner_x, -deep_outer_y, deep_inner_x, -deep_inner_y),
                       (-deep_inner_x, deep_inner_y, deep_inner_x, deep_outer_y)):
    box(NWELL, x0, follower_y + y0, x1, follower_y + y1)
ring_middle = (DEEP_RING - TAP_WIDTH) / 2
ring(-deep_inner_x - ring_middle, follower_y - deep_inner_y - ring_middle,
     deep_inner_x + ring_middle, follower_y + deep_inner_y + ring_middle, NSDM)
for side in (-1, 1):
    to_ring(side * (deep_inner_x + ring_middle + TAP_WIDTH / 2), lines["VDD"])

# Every track runs the full row, so OP and ON, IFP and IFN pass over the same metal.
for line in row_tracks:
    line.xs += [-deep_inner_x, deep_inner_x]

# ----------------------------------------------------------------------------
# Sinks and clamps in one VSS ring
# ----------------------------------------------------------------------------

sink_pitch = pitch(sink)
sink_diff = extent(sink, DIFF)
sink_half = (len(SINK_ROW) - 1) / 2 * sink_pitch + sink_diff[1][0]
ground_x = snap(sink_half + DUMMY_GAP)
ground_high = follower_y - deep_outer_y - TAP_WELL - TAP_WIDTH
sink_y = snap(ground_high - SINK_GATE - GATE_TRACK / 2 - RING_GAP)

lines = {net: track(net, sink_y + offset, SD_TRACK) for net, offset in SINK_TRACKS.items()}
gates = {"VBB": track("VBB", sink_y + SINK_GATE, GATE_TRACK)}
xs = []
for column, unit in enumerate(SINK_ROW):
    x = (column - (len(SINK_ROW) - 1) / 2) * sink_pitch
    xs.append(x)
    if unit == "D":
        strips, pads = place(sink, x, sink_y)
        dummy(strips, pads, math.copysign(ground_x, x), sink_y)
    else:
        wire_unit(sink, x, sink_y, SINK_NETS[unit], lines, gates, gates)
row_implant(sink, NSDM, xs, sink_y)
for side in (-1, 1):
    to_ring(side * (ground_x + TAP_WIDTH / 2), lines["VSS"])

clamp_diff = extent(clamp, DIFF)
clamp_y = snap(sink_y + sink_diff[0][1] - ROW_GAP - CLAMP_GATE - GATE_TRACK / 2)
lines = {net: track(net, clamp_y + offset, SD_TRACK) for net, offset in CLAMP_TRACKS.items()}
gates = {"ENB": track("ENB", clamp_y + CLAMP_GATE, GATE_TRACK)}
for x, kind, net, side, mirror in CLAMPS:
    device = clamp if kind == "clamp" else drain
    strips, pads = place(device, x, clamp_y, mirror)
    to_strip(strips[side], lines[net])
    to_strip(strips[1 - side], lines["VSS"])
    to_pad(pads[0], gates["ENB"])
    (left, low), (right, high) = extent(device, NSDM)
    box(NSDM, x + left, clamp_y + low, x + right, clamp_y + high)
for side in (-1, 1):
    to_ring(side * (ground_x + TAP_WIDTH / 2), lines["VSS"])

ground_low = clamp_y + clamp_diff[0][1] - RING_GAP
ring(-ground_x, ground_low, ground_x, ground_high, PSDM)
label("VSS", MET1, 0, ground_low - TAP_WIDTH / 2)

# ----------------------------------------------------------------------------
# Power-down switch
# ----------------------------------------------------------------------------

switch_pitch = pitch(switch)
switch_x = snap(switch_pitch + extent(switch, DIFF)[1][0] + DUMMY_GAP)
switch_high = SWITCH_GATE + GATE_TRACK / 2 + RING_GAP
well_top = ground_low - TAP_WIDTH - TAP_WELL
switch_y = snap(well_top - WELL_MARGIN - TAP_WIDTH - switch_high)

lines = {net: track(net, switch_y + offset, SD_TRACK) for net, offset in SWITCH_TRACKS.items()}
above = {"ENB": track("ENB", switch_y + SWITCH_GATE, GATE_TRACK)}
below = {"ENB": track("ENB", switch_y - SWITCH_GATE, GATE_TRACK)}
xs = [-switch_pitch, 0.0, switch_pitch]
for x in xs:
    wire_unit(switch, x, switch_y, SWITCH_NETS, lines, above, below)
row_implant(switch, PSDM, xs, switch_y)
ring(-switch_x, switch_y - switch_high, switch_x, switch_y + switch_high, NSDM)
skirt = TAP_WIDTH + WELL_MARGIN
box(NWELL, -switch_x - skirt, switch_y - switch_high - skirt,
    switch_x + skirt, switch_y + switch_high + skirt)
for side in (-1, 1):
    to_ring(side * (switch_x + TAP_WIDTH / 2), lines["VDD"])
well_bottom = switch_y - switch_high - skirt

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Met3 of another net must stay 1.34 um from capm (capm.11 in Magic), so ENB
# and VDF end on met3 clear of the plates and reach the top plates on met4.
top.add(gdstk.Reference(enable, (ENABLE_X, switch_y), rotation=math.pi, x_reflection=True))
enable_plate = extent(enable, MET4)
enable_via = (STRAPS["ENB"], switch_y + 2.0)
via3(*enable_via)
box(MET4, ENABLE_X - enable_plate[0][0] - 0.4, enable_via[1] - 0.2,
    enable_via[0] + 0.2, enable_via[1] + 0.2)

# XCDF as four units, the left column mirrored so the top plates face the axis,
# and one met3 sheet under them all as the common bottom plate
capm = extent(hold, CAPM)
plate = extent(hold, MET3)
hold_high = snap(well_bottom - CAP_CLEAR - capm[1][1])
hold_low = snap(hold_high - (capm[1][1] - capm[0][1]) - HOLD_GAP)
for y in (hold_low, hold_high):
    for side in (-1, 1):
        top.add(gdstk.Reference(hold, (side * HOLD_X, y), rotation=math.pi if side < 0 else 0,
                                x_reflection=side < 0))
box(MET3, -HOLD_X - plate[1][0], hold_low + plate[0][1], HOLD_X + plate[1][0], hold_high + plate[1][1])

# VDF down to the top plates on met4
hold_via = (STRAPS["VDF"], well_bottom + CAP_EXIT)
via3(*hold_via)
reach = snap(HOLD_X + extent(hold, MET4)[0][0] + 0.2)
box(MET4, -reach, hold_low, reach, hold_via[1] + 0.2)

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

# VSS runs through XCEN's bottom plate into the hold sheet. VBB has one track,
# so its strap runs on over the sinks, else it is under met3.6's area.
ends = {"VSS": [hold_high], "ENB": [enable_via[1]], "VDF": [hold_via[1]], "VBB": [sink_y]}
for net, x in STRAPS.items():
    strap(net, x, ends.get(net, []))

for line in tracks:
    line.draw()

library.write_gds(OUTPUT)
