# ----------------------------------------------------------------------------
# drawing.py    drawing helpers shared by the block layout scripts
# ----------------------------------------------------------------------------
# Each block script calls begin() once, then draws into its top cell with
# these helpers and writes the library itself.

import math

import gdstk

UNIT_DIR = "build/gds/units"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
RPM    = (86, 20)
CAPM   = (89, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
LVTN   = (125, 44)
TEXT   = 5          # label datatype on every metal

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

GRID      = 0.005
DIFF_GAP  = 0.35    # between unit diffusions in a row
TAP_WIDTH = 0.50    # tap bars and rings
STRAP     = 0.40    # met3 straps

library = None
top = None
tracks = []


def begin(name):
    """Start the block's library and its top cell, both called name."""
    global library, top
    library = gdstk.Library(name)
    top = library.new_cell(name)
    return library, top


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)
    box(layer, x - half, y - half, x + half, y + half)


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


def via1(x, y):
    square(VIA1, x, y, 0.075)
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.10)
    square(MET3, x, y, 0.165)


def via3(x, y):
    square(VIA3, x, y, 0.10)
    square(MET3, x, y, 0.20)
    square(MET4, x, y, 0.20)


def cuts(layer, x0, y0, x1, y1):
    along_x = x1 - x0 >= y1 - y0
    length = x1 - x0 if along_x else y1 - y0
    count = int((length - 0.50) / 0.50) + 1
    for index in range(count):
        offset = (index - (count - 1) / 2) * 0.50
        x = (x0 + x1) / 2 + (offset if along_x else 0)
        y = (y0 + y1) / 2 + (0 if along_x else offset)
        square(layer, x, y, 0.085)


def tap_bar(x0, y0, x1, y1, implant):
    box(TAP, x0, y0, x1, y1)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(LI, x0, y0, x1, y1)
    box(MET1, x0, y0, x1, y1)
    cuts(LICON, x0, y0, x1, y1)
    cuts(MCON, x0, y0, x1, y1)


def ring(x0, y0, x1, y1, implant):
    width = TAP_WIDTH
    tap_bar(x0 - width, y0 - width, x0, y1 + width, implant)
    tap_bar(x1, y0 - width, x1 + width, y1 + width, implant)
    tap_bar(x0, y0 - width, x1, y0, implant)
    tap_bar(x0, y1, x1, y1 + width, implant)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def load_unit(name):
    """A kit unit that units.tcl wrote, added to the block's library."""
    units = gdstk.read_gds(f"{UNIT_DIR}/{name}.gds")
    device = next(cell for cell in units.cells if cell.name == name).references[0].cell
    library.add(device)
    return device


def extent(device, layer):
    boxes = [shape.bounding_box() for shape in device.polygons
             if (shape.layer, shape.datatype) == layer]
    if not boxes:
        return None
    return ((min(low[0] for low, _ in boxes), min(low[1] for low, _ in boxes)),
            (max(high[0] for _, high in boxes), max(high[1] for _, high in boxes)))


def pitch(device):
    (left, _), (right, _) = extent(device, DIFF)
    return snap(right - left + DIFF_GAP)


def place(device, x, y, mirror=False):
    """Place a unit; return its metal-1 strips and gate pads as boxes.

    A strip's middle lies within the diffusion's height, a pad's beyond it.
    """
    top.add(gdstk.Reference(device, (x, y), rotation=math.pi if mirror else 0,
                            x_reflection=mirror))
    sign = -1 if mirror else 1
    (_, diff_low), (_, diff_high) = extent(device, DIFF)
    strips, pads = [], []
    for polygon in device.polygons:
        if (polygon.layer, polygon.datatype) != MET1:
            continue
        (left, bottom), (right, upper) = polygon.bounding_box()
        left, right = sorted((x + sign * left, x + sign * right))
        shape = (left, y + bottom, right, y + upper)
        (strips if diff_low <= (bottom + upper) / 2 <= diff_high else pads).append(shape)
    return sorted(strips), sorted(pads)


def centre(shape):
    return snap((shape[0] + shape[2]) / 2)


def dummy(strips, pads, ring_side, y):
    edges = strips + pads
    left = min(shape[0] for shape in edges)
    right = max(shape[2] for shape in edges)
    box(MET1, left, min(shape[1] for shape in edges), right, max(shape[3] for shape in edges))
    # A bridge as tall as the dummy makes wide metal with the ring (met1.3a in Magic).
    box(MET1, min(left, ring_side), y - 0.25, max(right, ring_side), y + 0.25)


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

class Track:
    """A met2 track of one net, drawn over the xs that reach it."""

    def __init__(self, net, y, width):
        self.net, self.y, self.width, self.xs = net, snap(y), width, []

    def span(self):
        return min(self.xs) - 0.25, max(self.xs) + 0.25

    def draw(self):
        if self.xs:
            half = self.width / 2
            low, high = self.span()
            box(MET2, low, self.y - half, high, self.y + half)


def track(net, y, width):
    tracks.append(Track(net, y, width))
    return tracks[-1]


def to_strip(strip, line):
    """Drop a via1 from a track onto a strip under it."""
    x = centre(strip)
    via1(x, line.y)
    line.xs.append(x)


def to_ring(x, line):
    via1(x, line.y)
    line.xs.append(x)


def to_pad(shape, line):
    """Run a pad, or a strip, on metal 1 to its track and drop a via1 there."""
    x = centre(shape)
    box(MET1, shape[0], min(shape[1], line.y - 0.16), shape[2], max(shape[3], line.y + 0.16))
    via1(x, line.y)
    line.xs.append(x)


def riser(lines, x, low=None, high=None):
    """Via2 at x on each track, under a met3 strap from low to high.

    Without low or high, the strap spans the tracks.
    """
    for line in lines:
        via2(x, line.y)
        line.xs.append(x)
    low = min(line.y for line in lines) if low is None else low
    high = max(line.y for line in lines) if high is None else high
    box(MET3, x - STRAP / 2, low - 0.2, x + STRAP / 2, high + 0.2)
    return low, high
