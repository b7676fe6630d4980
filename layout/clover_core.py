#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clover_core.py    core layout placed and wired from kit units
# ----------------------------------------------------------------------------

import math

from drawing import (DIFF, MET1, MET2, MET3, NSDM, NWELL, PSDM, STRAP, TAP_WIDTH,
                     begin, box, centre, dummy, extent, label, load_unit, pitch,
                     place, riser, ring, snap, tap_bar, to_pad, to_ring, to_strip,
                     track, tracks, via1)

OUTPUT = "build/gds/clover_core.gds"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

ROW_PITCH     = 5.60    # rows of one block
BLOCK_PITCH   = 7.10    # transconductor to quad, four gate tracks between
GATE_START    = 2.55    # first gate track from a row centre
GATE_PITCH    = 0.60
GATE_TRACK    = 0.32
SD_TRACK      = 0.40
LANE_START    = 0.80    # transconductor row edge to the inner lane
LANE_PITCH    = 1.00
RING_GAP      = 0.70    # outer lane or gate track to the tap ring
TAP_WELL      = 0.60    # p-tap to n-well
WELL_MARGIN   = 0.25    # n-well beyond an n-tap
WELL_GAP      = 1.35    # n-wells on different nets
PQ_OFFSET     = 0.60    # P and Q straps from the axis
PAIR_RING     = 0.60    # injection diffusion to its own tap ring
PAIR_TOP      = 2.70    # its ring above the unit origin, clear of the gate bar
GATE_BAR      = 0.38

# ----------------------------------------------------------------------------
# Unit arrangement
# ----------------------------------------------------------------------------

# A is M1, B is M2, D a dummy on VSS; ABBA in both rows, B and A swapped between rows
TRANSCONDUCTOR_ROWS = ["DABBAABBAABBAD", "DBAABBAABBAABD"]

# digit n is Mn; every device and so both LO phases centre on the axis
QUAD_ROWS = ["D34566543D", "D65433456D"]

# unit: gate, middle strip, outer strips
TRANSCONDUCTOR_NETS = {"A": ("GP", "P", "VSS"), "B": ("GN", "Q", "VSS")}
QUAD_NETS           = {"3": ("LP", "P", "OP"), "4": ("LN", "P", "ON"),
                       "5": ("LP", "Q", "ON"), "6": ("LN", "Q", "OP")}

# A is MP1 and B is MP2, two units each, swapped between rows with a dummy at each end
PAIR_ROWS = ["AB", "BA"]

# unit: source and well, drain, gate
PAIR_NETS = {"A": ("TA", "P", "Q"), "B": ("TB", "Q", "P")}

# source and drain tracks, offset from the row centre
TRANSCONDUCTOR_TRACKS = {"Q": -1.2, "VSS": 0.0, "P": 1.2}
QUAD_TRACKS           = {"OP": -1.5, "P": -0.5, "Q": 0.5, "ON": 1.5}

library, top = begin("clover_core")


# ----------------------------------------------------------------------------
# Gate channels and straps
# ----------------------------------------------------------------------------

def strap(net, x, span=None):
    low, high = riser([line for line in tracks if line.net == net], x, *(span or ()))
    label(net, MET3, x, (low + high) / 2)


def channel(gates, y, step):
    return {net: track(net, y + step * (GATE_START + k * GATE_PITCH), GATE_TRACK)
            for k, net in enumerate(gates)}


# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------

transconductor = load_unit("unit_gm")
quad           = load_unit("unit_quad")
pair           = load_unit("unit_pair")

lane_inner = snap(len(TRANSCONDUCTOR_ROWS[0]) * pitch(transconductor) / 2 + LANE_START)
lane_outer = lane_inner + LANE_PITCH
ring_x = lane_outer + STRAP / 2 + RING_GAP

row_ys = [0.0, ROW_PITCH, ROW_PITCH + BLOCK_PITCH, 2 * ROW_PITCH + BLOCK_PITCH]
blocks = [(transconductor, TRANSCONDUCTOR_ROWS, TRANSCONDUCTOR_NETS, TRANSCONDUCTOR_TRACKS, ("GP", "GN")),
          (quad, QUAD_ROWS, QUAD_NETS, QUAD_TRACKS, ("LP", "LN"))]

# gate channels below, between and above the two rows of each block
below, above = {}, {}
for first in (0, 2):
    gates = blocks[first // 2][4]
    below[first] = channel(gates, row_ys[first], -1)
    above[first] = below[first + 1] = channel(gates, row_ys[first], 1)
    above[first + 1] = channel(gates, row_ys[first + 1], 1)

for index, y in enumerate(row_ys):
    device, rows, nets, offsets, _ = blocks[index // 2]
    pattern = rows[index % 2]
    spacing = pitch(device)
    lines = {net: track(net, y + offset, SD_TRACK) for net, offset in offsets.items()}
    for column, unit in enumerate(pattern):
        x = (column - (len(pattern) - 1) / 2) * spacing
        strips, pads = place(device, x, y)
        if unit == "D":
            dummy(strips, pads, math.copysign(ring_x, x), y)
            continue
        gate, middle, outer = nets[unit]
        for number, strip in enumerate(strips):
            to_strip(strip, lines[middle if number % 2 else outer])
        for pad in pads:
            to_pad(pad, above[index][gate] if pad[1] > y else below[index][gate])
    # one implant over the row, else the units' implants are too close (nsdm.1)
    (left, low), (right, high) = extent(device, NSDM)
    half = (len(pattern) - 1) / 2 * spacing
    box(NSDM, left - half, y + low, right + half, y + high)
    if "VSS" in lines:
        for side in (-1, 1):
            to_ring(side * (ring_x + TAP_WIDTH / 2), lines["VSS"])

# ----------------------------------------------------------------------------
# Injection pair
# ----------------------------------------------------------------------------

bar_y = row_ys[-1] + GATE_START + GATE_PITCH + RING_GAP + TAP_WIDTH / 2
vdd_low = bar_y + TAP_WIDTH / 2 + TAP_WELL
vdd_high = vdd_low + TAP_WIDTH + 2 * WELL_MARGIN
diff_box = extent(pair, DIFF)
implant = extent(pair, PSDM)
spacing = pitch(pair)
skirt = TAP_WIDTH + WELL_MARGIN
ring_low = diff_box[0][1] - PAIR_RING
ring_high = PAIR_TOP
ring_inner = WELL_GAP / 2 + skirt
unit_x = snap(ring_inner + PAIR_RING + diff_box[1][0])
dummy_x = unit_x + spacing
ring_outer = dummy_x + diff_box[1][0] + PAIR_RING
row_pitch = snap(ring_high - ring_low + 2 * skirt + WELL_GAP)
pair_ys = [snap(vdd_high + WELL_GAP + skirt - ring_low) + k * row_pitch for k in range(2)]
strap_side = {"P": -1, "Q": 1}

# TA and TB change sides between the rows through a channel between the wells
channel_y = pair_ys[0] + ring_high + skirt + WELL_GAP / 2
crossover = {"TA": track("TA", channel_y - LANE_PITCH / 2, SD_TRACK),
             "TB": track("TB", channel_y + LANE_PITCH / 2, SD_TRACK)}


# Each unit shares its n-well and source ring with the dummy beside it. A line
# that crosses the axis to its strap meets the other net's, so P's gate line
# runs a pitch higher and Q's drain line a pitch lower, one shift on each node.
for row, (y, pattern) in enumerate(zip(pair_ys, PAIR_ROWS)):
    for sign, unit in zip((-1, 1), pattern):
        source, drain, gate = PAIR_NETS[unit]
        strips, pads = place(pair, sign * dummy_x, y, mirror=sign > 0)
        dummy(strips, pads, sign * (ring_outer + TAP_WIDTH / 2), y)
        strips, pads = place(pair, sign * unit_x, y, mirror=sign > 0)

        inner, outer = sorted((sign * ring_inner, sign * ring_outer))
        ring(inner, y + ring_low, outer, y + ring_high, NSDM)
        box(NWELL, inner - skirt, y + ring_low - skirt, outer + skirt, y + ring_high + skirt)
        box(PSDM, min(sign * unit_x, sign * dummy_x) + implant[0][0], y + implant[0][1],
            max(sign * unit_x, sign * dummy_x) + implant[1][0], y + implant[1][1])
        if row == 0:
            label(source, MET1, sign * (ring_outer + TAP_WIDTH / 2), y)

        drop = GATE_PITCH if drain == "Q" and strap_side[drain] != sign else 0
        lines = {source: track(source, y + diff_box[0][1] + 1.0, SD_TRACK),
                 drain: track(drain, y + diff_box[1][1] - 1.0 - drop, SD_TRACK)}
        for number, strip in enumerate(strips):
            to_strip(strip, lines[drain if number % 2 else source])
        for side in (inner - TAP_WIDTH / 2, outer + TAP_WIDTH / 2):
            to_ring(side, lines[source])
        riser([lines[source], crossover[source]], sign * (dummy_x if row == 0 else unit_x))

        pad_low = min(pad[1] for pad in pads)
        box(MET1, pads[0][0], pad_low, pads[-1][2], pad_low + GATE_BAR)
        gate_x = centre(pads[-1] if sign < 0 else pads[0])
        gate_y = snap(pad_low + GATE_BAR / 2)
        via1(gate_x, gate_y)
        lift = GATE_PITCH if gate == "P" and strap_side[gate] != sign else 0
        line = track(gate, gate_y + lift, GATE_TRACK)
        line.xs.append(gate_x)
        box(MET2, gate_x - 0.16, gate_y - 0.16, gate_x + 0.16, line.y + 0.16)

# ----------------------------------------------------------------------------
# Straps, guard rings and supplies
# ----------------------------------------------------------------------------

pq_span = (min(line.y for line in tracks if line.net in ("P", "Q")),
           max(line.y for line in tracks if line.net in ("P", "Q")))
strap("P", -PQ_OFFSET, pq_span)
strap("Q", PQ_OFFSET, pq_span)
for sign, nets in ((-1, ("GP", "LP")), (1, ("GN", "LN"))):
    for net in nets:
        strap(net, sign * lane_inner)
strap("OP", -lane_outer)
strap("ON", lane_outer)

for line in tracks:
    line.draw()

# VSS ring round both groups, with a bar between them
ring_low_y = row_ys[0] - GATE_START - GATE_PITCH - RING_GAP
ring_high_y = pair_ys[-1] + ring_high + skirt + TAP_WELL
ring(-ring_x, ring_low_y, ring_x, ring_high_y, PSDM)
tap_bar(-ring_x, bar_y - TAP_WIDTH / 2, ring_x, bar_y + TAP_WIDTH / 2, PSDM)
label("VSS", MET1, 0, ring_low_y - TAP_WIDTH / 2)

# VDD n-well collector between the groups
inset = TAP_WELL + WELL_MARGIN
box(NWELL, -ring_x + TAP_WELL, vdd_low, ring_x - TAP_WELL, vdd_high)
tap_bar(-ring_x + inset, vdd_low + WELL_MARGIN, ring_x - inset, vdd_high - WELL_MARGIN, NSDM)
label("VDD", MET1, 0, (vdd_low + vdd_high) / 2)

library.write_gds(OUTPUT)
