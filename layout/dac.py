"""Draws the current DAC of cells/dac.spice into build/gds/dac.gds."""

import argparse
import math
from pathlib import Path

import gdstk

# device sizes: width and length of one gate (um), gates in series
SIZES = {
    "sink_unit": (1.0, 20.0, 8),
    "sink_cascode": (2.0, 1.0, 1),
    "source_unit": (3.0, 20.0, 10),
    "source_cascode": (8.0, 4.0, 1),
    "inverter_n": (0.42, 0.15, 1),
    "inverter_p": (0.84, 0.15, 1),
    "switch": (0.84, 0.15, 1),
    "switch_dummy": (0.42, 0.15, 1),
}

UNITS = 15

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20),
}
PINS = {"met1": (68, 5), "met2": (69, 5)}

GRID = 0.005
SIDE = 0.29        # source or drain diff beyond the gate
GAP = 1.2          # diff to diff between the devices of a row
TAP = 0.41         # tap strip height
TAP_SPACE = 0.5    # tap to diff
TRACK_PITCH = 0.6
STEP = 0.6         # diff between two gates in series
SPINE = 1.5


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Flat drawing into one cell, shifted and optionally mirrored in y (mirror) or x (flip)."""

    def __init__(self, cell, x=0.0, y=0.0, mirror=False, flip=False):
        self.cell, self.x, self.y, self.mirror, self.flip = cell, x, y, mirror, flip

    def shifted(self, dx=0.0, dy=0.0):
        return Canvas(self.cell, self.x + (-dx if self.flip else dx), self.y + (-dy if self.mirror else dy),
                      self.mirror, self.flip)

    def flipped(self):
        return Canvas(self.cell, self.x, self.y, self.mirror, not self.flip)

    def point(self, x, y):
        return self.x + (-x if self.flip else x), self.y + (-y if self.mirror else y)

    def rect(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        low, high = (snap(min(a, c)), snap(min(b, d))), (snap(max(a, c)), snap(max(b, d)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle(low, high, layer=number, datatype=datatype))

    def square(self, layer, cx, cy, size):
        # snap the corner, keep the size exact
        x, y = self.point(cx, cy)
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x0 + size, y0 + size), layer=number, datatype=datatype))

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return gdstk.rectangle((snap(min(a, c)), snap(min(b, d))), (snap(max(a, c)), snap(max(b, d))))

    def add(self, layer, polygons):
        number, datatype = LAYERS[layer]
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            self.cell.add(polygon)

    def region(self, layer, shapes, holes):
        self.add(layer, gdstk.boolean(shapes, holes, "not") if holes else shapes)

    def label(self, layer, text, x, y):
        number, texttype = PINS[layer]
        self.cell.add(gdstk.Label(text, self.point(x, y), layer=number, texttype=texttype))


def spread(start, end, size, pitch):
    """Centres of cuts of one size that fit in [start, end], centred."""
    count = max(1, int((end - start - size) / pitch + 1e-9) + 1)
    first = snap((start + end) / 2 - (count - 1) * pitch / 2)
    return [first + i * pitch for i in range(count)]


# contacts

def cuts(cv, layer, x0, x1, y0, y1, pitch):
    """One row or column of cuts inside the box, along its long side."""
    if x1 - x0 >= y1 - y0:
        for x in spread(x0, x1, 0.17, pitch):
            cv.square(layer, x, (y0 + y1) / 2, 0.17)
    else:
        for y in spread(y0, y1, 0.17, pitch):
            cv.square(layer, (x0 + x1) / 2, y, 0.17)


def licons(cv, x0, x1, y0, y1):
    cuts(cv, "licon", x0, x1, y0, y1, 0.34)


def mcons(cv, x0, x1, y0, y1):
    cuts(cv, "mcon", x0, x1, y0, y1, 0.36)


def pad(cv, layer, x, y, half=0.16):
    cv.rect(layer, x - half, y - half, x + half, y + half)


def via(cv, x, y):
    cv.square("via", x, y, 0.15)
    pad(cv, "met1", x, y)
    pad(cv, "met2", x, y)


def mcon(cv, x, y):
    cv.square("mcon", x, y, 0.17)
    pad(cv, "met1", x, y)


def poly_contact(cv, x, y):
    """Gate contact on a poly pad, which merges with the poly that the caller draws."""
    pad(cv, "poly", x, y, 0.165)
    cv.square("licon", x, y, 0.17)
    pad(cv, "npc", x, y, 0.185)
    pad(cv, "li1", x, y, 0.165)


def tap_strip(cv, x0, x1, y0, rail_to=None):
    """Tap with its licons, li1 and met1 rail; the rail may run on to a spine."""
    y1 = y0 + TAP
    cv.rect("tap", x0, y0, x1, y1)
    licons(cv, x0 + 0.12, x1 - 0.12, y0 + 0.12, y1 - 0.12)
    cv.rect("li1", x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
    mcons(cv, x0 + 0.12, x1 - 0.12, y0 + 0.12, y1 - 0.12)
    if rail_to is not None:
        x0, x1 = min(x0, rail_to), max(x1, rail_to)
    cv.rect("met1", x0, y0 + 0.04, x1, y1 - 0.04)


# transistor rows

class Row:
    """Devices of one size side by side, each a stack of gates in series.

    A device is one column with its source at the bottom and its drain on top, unless
    `drains` is given. Then every stack folds into two columns of half its gates. A column
    in `drains` has the drain on top, any other column has the source on top, on the rail,
    and the caller bridges the two bottoms on met2. Units share one gate poly per level, with a
    contact in every gap and a met1 gate line across, and the lines of all levels meet on
    met2 at the right end. Between two levels every gap holds a tap, so no diff lies far
    from one. The dummy columns at both ends have poly of their own, and every node of
    theirs is on the rail.
    """

    def __init__(self, cv, width, length, columns, y0, segments=1, drains=None, top_tap=True,
                 sources_on_rail=True):
        assert length >= 0.8, "the gate line runs between source and drain metal"
        self.cv, self.width, self.length = cv, width, length
        self.columns = list(columns)
        self.folded = drains is not None
        if self.folded:
            assert segments % 2 == 0 and top_tap
            levels = segments // 2
            self.drains = list(drains)
        else:
            levels = segments
            self.drains = list(columns)
        self.rail_tops = [x for x in self.columns if x not in self.drains]
        self.sources_on_rail = sources_on_rail and not self.folded
        pitch = self.columns[1] - self.columns[0] if len(self.columns) > 1 else width + GAP
        self.dummies = (self.columns[0] - pitch, self.columns[-1] + pitch)
        self.tap_bottom = y0
        self.diff_bottom = y0 + TAP + TAP_SPACE
        self.gates = []
        for level in range(levels):
            bottom = self.diff_bottom + SIDE + level * (length + STEP)
            self.gates.append((bottom, bottom + length))
        self.diff_top = self.gates[-1][1] + SIDE
        self.steps = [top + STEP / 2 for _, top in self.gates[:-1]]
        self.source_y = self.diff_bottom + SIDE / 2
        self.drain_y = self.diff_top - SIDE / 2
        self.x0 = self.dummies[0] - width / 2 - 1.3
        self.x1 = self.dummies[1] + width / 2 + 1.3
        self.top_tap = self.diff_top + TAP_SPACE if top_tap else None
        self.top = self.top_tap + TAP if top_tap else self.diff_top

    @property
    def gaps(self):
        """Centres of every gap between columns, the outer sides of the dummies included."""
        columns = [self.dummies[0], *self.columns, self.dummies[1]]
        inner = [(a + b) / 2 for a, b in zip(columns, columns[1:])]
        side = self.width / 2 + GAP / 2
        return [columns[0] - side, *inner, columns[-1] + side]

    def draw(self, gate_net, rail_to):
        cv, w = self.cv, self.width
        tap_strip(cv, self.x0, self.x1, self.tap_bottom, rail_to)
        if self.top_tap is not None:
            tap_strip(cv, self.x0, self.x1, self.top_tap, rail_to)

        # taps between gate levels, on a rail of their own
        for y in self.steps:
            for x in self.gaps:
                pad(cv, "tap", x, y, 0.205)
                cv.square("licon", x, y, 0.17)
                cv.rect("li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
                cv.square("mcon", x, y, 0.17)
            cv.rect("met1", min(self.x0, rail_to), y - 0.165, max(self.x1, rail_to), y + 0.165)

        # units
        for x in self.columns:
            self.device(x)
        for x in self.rail_tops:
            cv.rect("li1", x - w / 2 - 0.02, self.drain_y, x + w / 2 + 0.02, self.top_tap + TAP - 0.12)
        if self.sources_on_rail:
            for x in self.columns:
                cv.rect("li1", x - w / 2 - 0.02, self.tap_bottom + 0.12, x + w / 2 + 0.02, self.source_y)
        ends = [(x, self.drain_y) for x in self.drains]
        if not self.sources_on_rail:
            ends += [(x, self.source_y) for x in self.columns]
        for x, y in ends:
            cv.rect("met1", x - w / 2, y - 0.115, x + w / 2, y + 0.115)
            mcons(cv, x - w / 2 + 0.06, x + w / 2 - 0.06, y - 0.085, y + 0.085)
            via(cv, x, y)

        # gate contacts on both sides of every unit column, at every level
        contacts = self.gaps[1:-1]
        for bottom, top in self.gates:
            y = (bottom + top) / 2
            cv.rect("poly", contacts[0] - 0.165, bottom, contacts[-1] + 0.165, top)
            for x in contacts:
                poly_contact(cv, x, y)
                mcon(cv, x, y)
            cv.rect("met1", contacts[0] - 0.16, y - 0.16, contacts[-1] + 0.16, y + 0.16)
            via(cv, contacts[-1], y)
        levels = [(bottom + top) / 2 for bottom, top in self.gates]
        cv.rect("met2", contacts[-1] - 0.16, levels[0], contacts[-1] + 0.16, levels[-1])
        cv.label("met1", gate_net, (contacts[0] + contacts[-1]) / 2, levels[0])

        # dummies
        for x, side in ((self.dummies[0], -1), (self.dummies[1], 1)):
            self.device(x)
            edge = x + side * w / 2
            outer = edge + side * 0.485
            strip_top = self.top_tap + TAP - 0.12 if self.top_tap is not None else self.drain_y + 0.085
            cv.rect("li1", edge + side * 0.32, self.tap_bottom + 0.12, edge + side * 0.685, strip_top)
            for bottom, top in self.gates:
                y = (bottom + top) / 2
                cv.rect("poly", x - w / 2 - 0.13, bottom, x + w / 2 + 0.13, top)
                cv.rect("poly", edge, y - 0.165, outer, y + 0.165)
                poly_contact(cv, outer, y)
            for y in self.steps:
                licons(cv, x - w / 2 + 0.06, x + w / 2 - 0.06, y - 0.085, y + 0.085)
                cv.rect("li1", x - side * (w / 2 + 0.02), y - 0.085, edge + side * 0.32, y + 0.085)
            cv.rect("li1", x - w / 2 - 0.02, self.tap_bottom + 0.12, x + w / 2 + 0.02, self.source_y)
            if self.top_tap is not None:
                cv.rect("li1", x - w / 2 - 0.02, self.drain_y, x + w / 2 + 0.02, strip_top)
            else:
                cv.rect("li1", x - side * (w / 2 + 0.02), self.drain_y - 0.085, edge + side * 0.32, self.drain_y + 0.085)

    def device(self, x):
        cv, w = self.cv, self.width
        cv.rect("diff", x - w / 2, self.diff_bottom, x + w / 2, self.diff_top)
        for y in (self.source_y, self.drain_y):
            licons(cv, x - w / 2 + 0.06, x + w / 2 - 0.06, y - 0.085, y + 0.085)
            cv.rect("li1", x - w / 2 - 0.02, y - 0.085, x + w / 2 + 0.02, y + 0.085)

    def implants(self, device_layer, tap_layer, lvt, above=None):
        """Implant bands, with holes for the taps between levels; without a top tap the
        device band runs up to `above`."""
        cv, x0, x1 = self.cv, self.x0 - 0.125, self.x1 + 0.125
        low = self.tap_bottom + TAP + TAP_SPACE / 2
        if self.top_tap is not None:
            high = self.top_tap - TAP_SPACE / 2
            cv.rect(tap_layer, x0, high, x1, self.top_tap + TAP + 0.125)
        else:
            high = above if above is not None else self.diff_top + 0.125
        cv.rect(tap_layer, x0, self.tap_bottom - 0.125, x1, low)
        islands = [cv.box(x - 0.33, y - 0.33, x + 0.33, y + 0.33) for y in self.steps for x in self.gaps]
        cv.region(device_layer, [cv.box(x0, low, x1, high)], islands)
        for island in islands:
            cv.add(tap_layer, [island])
        if lvt:
            half = self.width / 2 + 0.18
            holes = [cv.box(x - 0.3, y - 0.3, x + 0.3, y + 0.3) for y in self.steps for x in self.gaps]
            band = cv.box(self.dummies[0] - half, self.diff_bottom - 0.18, self.dummies[1] + half, self.diff_top + 0.18)
            cv.region("lvtn", [band], holes)


# steering cell

STEER_LEFT = -0.47              # edges of either cell, wells included, from its origin
STEER_RIGHT = 5.33
STEER_SHIFT = 0.145             # NMOS cell origin from the slice centre
STEER_AXIS = 1.615              # PMOS cell, flipped about this offset from the slice centre
STEER_TAP = -0.95               # bottom of the p-tap strip, from the cell origin
STEER_BAND = -0.27              # p-tap implant meets the n-channel implant
STEER_TOP = 5.11
STEER_VDD = 4.04
STEER_LEFT_LINE = 4.25          # the side lines leave on met1 from these heights
STEER_RIGHT_LINE = 0.05


def steer_canvas(cv, slice_x, p_channel):
    if p_channel:
        return cv.shifted(slice_x + STEER_AXIS, 0).flipped()
    return cv.shifted(slice_x + STEER_SHIFT, 0)


def steer_span(p_channel):
    """Left and right edge of a steering cell from its slice centre."""
    if p_channel:
        return STEER_AXIS - STEER_RIGHT, STEER_AXIS - STEER_LEFT
    return STEER_SHIFT + STEER_LEFT, STEER_SHIFT + STEER_RIGHT


def steer_cell(cv, slice_x, enable_net, reach, p_channel):
    """Switch pair with its dummies and the two inverters of one unit.

    Vertical poly carries the gates: to_we the left switch, to_dump the right one, and every
    dummy the phase opposite to the switch it pairs with. Local x = 0 is the left edge of
    the to_we column. The NMOS cell ties its left side to WE and its right side to DUMP.
    The PMOS cell swaps the two, because its switches take the opposite phase, and is
    flipped in x, so that its WE and DUMP lines land where the NMOS cell has them. The
    lines run on met1 up to `reach`. Returns the x of the WE and DUMP lines and of the
    steer node, which leaves on met2.
    """
    # placed by hand for these sizes
    assert (SIZES["switch"], SIZES["switch_dummy"]) == ((0.84, 0.15, 1), (0.42, 0.15, 1))
    assert (SIZES["inverter_n"], SIZES["inverter_p"]) == ((0.42, 0.15, 1), (0.84, 0.15, 1))
    cv = steer_canvas(cv, slice_x, p_channel)
    a, b, e = 0.0, 1.1, 2.6
    left, middle, right = -0.23, 0.54, 0.21      # licon columns from the gate beside them

    # switch strips
    cv.rect("diff", b - SIDE, 0.0, b + 0.15 + SIDE, 0.42)            # right side's dummy
    cv.rect("diff", a - SIDE, 1.25, b + 0.15 + SIDE, 1.67)           # steer dummies
    cv.rect("diff", a - SIDE, 1.97, b + 0.15 + SIDE, 2.81)           # switch pair
    cv.rect("diff", a - SIDE, 3.62, a + 0.15 + SIDE, 4.04)           # left side's dummy
    for column in (b + left, b + right):
        licons(cv, column, column + 0.17, 0.06, 0.36)
    for column in (a + left, a + middle, b + right):
        licons(cv, column, column + 0.17, 1.31, 1.61)
        licons(cv, column, column + 0.17, 2.03, 2.75)
    for column in (a + left, a + right):
        licons(cv, column, column + 0.17, 3.68, 3.98)

    # gate poly
    cv.rect("poly", a, 0.75, a + 0.15, 2.94)                          # to_we
    cv.rect("poly", a, 0.75, e - 0.145, 0.90)
    cv.rect("poly", b, -0.13, b + 0.15, 0.90)
    cv.rect("poly", b, 1.12, b + 0.15, 3.32)                          # to_dump
    cv.rect("poly", a, 3.17, e + 0.15, 3.32)
    cv.rect("poly", a, 3.17, a + 0.15, 4.17)

    # inverters: to_we on the left, the rails in the middle, to_dump on the right
    cv.rect("diff", e - SIDE, 2.39, e + 1.25 + SIDE, 2.81)
    cv.rect("diff", e - SIDE, 3.62, e + 1.25 + SIDE, 4.46)
    for column in (e + left, e + middle, e + 1.1 + right):
        licons(cv, column, column + 0.17, 2.45, 2.75)
        licons(cv, column, column + 0.17, 3.68, 4.40)
    cv.rect("poly", e, 2.26, e + 0.15, 4.78)                          # to_dump
    cv.rect("poly", e + 1.1, 1.74, e + 1.25, 4.59)                    # enable
    poly_contact(cv, e - 0.145, 0.825)
    poly_contact(cv, e + 0.075, 4.945)
    poly_contact(cv, e + 1.175, 1.905)
    mcon(cv, e + 1.175, 1.905)
    via(cv, e + 1.175, 1.905)
    cv.label("met2", enable_net, e + 1.175, 1.905)

    # steer
    cv.rect("li1", a - 0.23, 1.0, a - 0.06, 1.69)
    cv.rect("li1", a + 0.54, 1.0, a + 0.71, 2.83)
    cv.rect("li1", b + 0.21, 1.0, b + 0.38, 1.69)
    cv.rect("li1", a - 0.31, 1.0, b + 0.38, 1.17)
    mcon(cv, -0.145, 1.085)
    via(cv, -0.145, 1.085)

    # left side
    cv.rect("li1", a - 0.23, 1.95, a - 0.06, 4.45)
    cv.rect("li1", a + 0.21, 3.60, a + 0.38, 4.45)
    cv.rect("li1", a - 0.23, 4.28, a + 0.38, 4.45)
    cv.square("mcon", a + 0.075, 4.365, 0.17)
    cv.rect("met1", a + 0.075 - 0.16, STEER_LEFT_LINE, a + 0.075 + 0.16, reach)

    # right side
    cv.rect("li1", b + 0.21, 1.95, b + 0.38, 2.83)
    cv.rect("li1", b - 0.23, -0.25, b - 0.06, 0.44)
    cv.rect("li1", b + 0.21, -0.25, b + 0.38, 0.44)
    cv.rect("li1", b - 0.23, -0.25, b + 0.38, -0.08)
    for y in (0.21, 2.39):
        cv.square("mcon", b + 0.295, y, 0.17)
    cv.rect("met1", b + 0.295 - 0.16, STEER_RIGHT_LINE, b + 0.295 + 0.16, reach)

    # to_we, to_dump and the rails of the inverters
    cv.rect("li1", e - 0.23, 0.66, e - 0.06, 4.48)
    cv.rect("li1", e + 1.31, 2.37, e + 1.48, 5.11)
    cv.rect("li1", e - 0.09, 4.78, e + 1.48, 5.11)
    cv.rect("li1", e + 0.54, -0.83, e + 0.71, 2.83)
    cv.rect("li1", e + 0.54, 3.60, e + 0.71, 4.48)
    cv.square("mcon", e + 0.625, 4.04, 0.17)
    cv.rect("met1", e + 0.465, 3.88, e + 2.505, 4.2)

    # n-tap beside the p-channel inverters
    cv.rect("tap", e + 2.14, 3.62, e + 2.55, 4.46)
    licons(cv, e + 2.26, e + 2.43, 3.74, 4.34)
    cv.rect("li1", e + 2.26, 3.66, e + 2.43, 4.42)
    cv.square("mcon", e + 2.345, 4.04, 0.17)
    via(cv, e + 2.345, 4.04)

    # implants and wells
    if p_channel:
        cv.rect("psdm", a - 0.415, STEER_BAND, b + 0.565, 4.165)
        cv.rect("nsdm", e - 0.415, STEER_BAND, e + 1.665, 2.935)
        cv.rect("nwell", a - 0.47, -0.18, b + 0.62, 4.64)
        cv.rect("nwell", b + 0.62, 3.44, e - 0.47, 4.64)
    else:
        cv.rect("nsdm", a - 0.415, 2.935, a + 0.565, 4.165)
    cv.rect("psdm", e - 0.415, 3.495, e + 1.665, 4.585)
    cv.rect("nsdm", e + 2.015, 3.495, e + 2.675, 4.585)
    cv.rect("nwell", e - 0.47, 3.44, e + 2.73, 4.64)

    left_line, right_line = cv.point(a + 0.075, 0)[0], cv.point(b + 0.295, 0)[0]
    lines = (right_line, left_line) if p_channel else (left_line, right_line)
    return lines, cv.point(-0.145, 0)[0]


# one polarity

def half(cv, kind, pitch, spines):
    """Bridges, unit row, drain tracks, cascode row and steering row of one polarity.

    Local y grows from the unit row towards the middle of the array, where WE and DUMP run.
    """
    unit_w, unit_l, series = SIZES[f"{kind}_unit"]
    cascode_w, cascode_l, cascode_series = SIZES[f"{kind}_cascode"]
    n_channel = kind == "sink"
    rail = spines["vss"] if n_channel else spines["vdd"]
    device_layer, tap_layer = ("nsdm", "psdm") if n_channel else ("psdm", "nsdm")
    slices = [(k - (UNITS + 1) / 2) * pitch for k in range(1, UNITS + 1)]

    # unit stacks in common-centroid order: the halves of unit k at positions k - 1 and 2 UNITS - k,
    # the first with the rail on top, the second with the drain
    columns = [(c - UNITS + 0.5) * pitch / 2 for c in range(2 * UNITS)]
    owner = [c + 1 if c < UNITS else 2 * UNITS - c for c in range(2 * UNITS)]
    units = Row(cv, unit_w, unit_l, columns, 0.0, segments=series, drains=columns[UNITS:])
    units.draw("vbn" if n_channel else "vbp", rail)

    # bridges between the halves, nested so that no riser crosses another bridge
    bridge_y = [-0.45 - TRACK_PITCH * (UNITS - k) for k in range(1, UNITS + 1)]
    for k in range(1, UNITS + 1):
        y = bridge_y[k - 1]
        ends = [x for x, unit in zip(columns, owner) if unit == k]
        for x in ends:
            cv.rect("met2", x - 0.15, y, x + 0.15, units.source_y)
            via(cv, x, y)
        cv.rect("met1", ends[0] - 0.16, y - 0.15, ends[-1] + 0.16, y + 0.15)

    # drain tracks
    track_y = [units.top + 0.45 + TRACK_PITCH * k for k in range(UNITS)]
    cascodes = Row(cv, cascode_w, cascode_l, slices, track_y[-1] + 0.45 + 0.3, segments=cascode_series,
                   top_tap=False, sources_on_rail=False)
    cascodes.draw("vbnc" if n_channel else "vbpc", rail)
    for k in range(1, UNITS + 1):
        y = track_y[k - 1]
        mine = [x for x, unit in zip(units.drains, owner[UNITS:]) if unit == k]
        for x in mine:
            cv.rect("met2", x - 0.15, units.drain_y, x + 0.15, y)
            via(cv, x, y)
        riser = slices[k - 1]
        cv.rect("met2", riser - 0.15, y, riser + 0.15, cascodes.source_y)
        via(cv, riser, y)
        low, high = min(mine + [riser]), max(mine + [riser])
        cv.rect("met1", low - 0.16, y - 0.15, high + 0.16, y + 0.15)

    # steering row
    # The tap sits 0.75 above the cascodes, so that the wells of the PMOS cascodes and of
    # the PMOS switches keep their 1.27 apart.
    steer_tap = cascodes.diff_top + 0.75
    origin = steer_tap - STEER_TAP
    left, right = steer_span(not n_channel)
    steer_x0 = slices[0] + left - 0.3
    steer_x1 = slices[-1] + right + 0.3
    tap_strip(cv, steer_x0, steer_x1, steer_tap, spines["vss"])
    steer = cv.shifted(0, origin)
    lines = []
    for k, x in enumerate(slices, start=1):
        pair, steer_x = steer_cell(steer, x, f"{kind}{k}", STEER_TOP + 1.0, not n_channel)
        lines.append(pair)
        if abs(steer_x - x) > GRID:
            via(cv, steer_x, cascodes.drain_y)
        cv.rect("met2", steer_x - 0.15, cascodes.drain_y, steer_x + 0.15, origin + 1.085)
    vdd_x = spines["vdd"] + SPINE / 2
    steer.rect("met2", steer_x0, STEER_VDD - 0.16, vdd_x + 0.16, STEER_VDD + 0.16)
    via(steer, vdd_x, STEER_VDD)

    # implants and wells
    band = steer_tap - 0.3
    units.implants(device_layer, tap_layer, lvt=not n_channel)
    cascodes.implants(device_layer, tap_layer, lvt=not n_channel, above=band)
    cv.rect("psdm", steer_x0 - 0.125, band, steer_x1 + 0.125, origin + STEER_BAND)
    if n_channel:
        steer.rect("nsdm", steer_x0 - 0.125, STEER_BAND, steer_x1 + 0.125, 2.935)
    if not n_channel:
        cv.rect("nwell", min(units.x0, cascodes.x0) - 0.18, -0.18,
                max(units.x1, cascodes.x1) + 0.18, cascodes.diff_top + 0.18)

    extent = (min(units.x0, cascodes.x0, steer_x0), max(units.x1, cascodes.x1, steer_x1))
    return {"lines": lines, "top": origin + STEER_TOP, "bottom": bridge_y[0] - 0.16, "extent": extent}


def slice_pitch():
    # neighbouring PMOS steering cells have wells on both facing sides
    needs = [STEER_RIGHT - STEER_LEFT + 1.27]
    for kind in ("sink", "source"):
        needs.append(2 * (SIZES[f"{kind}_unit"][0] + GAP))
        needs.append(SIZES[f"{kind}_cascode"][0] + GAP)
    return math.ceil(max(needs) / 0.02) * 0.02


def draw():
    library = gdstk.Library("swelta", unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac")
    pitch = slice_pitch()

    # a dry run sizes both halves, so that the spines and the middle can be placed
    scratch = gdstk.Library().new_cell("scratch")
    far = {"vss": -1e3, "vdd": 1e3}
    sizes = {kind: half(Canvas(scratch), kind, pitch, far) for kind in ("sink", "source")}
    x0 = min(size["extent"][0] for size in sizes.values()) - 0.6
    x1 = max(size["extent"][1] for size in sizes.values()) + 0.6
    spines = {"vss": x0, "vdd": x1}

    # halves meet at y = 0, the sink half below and the source half mirrored above
    gap = 1.0
    sink = half(Canvas(cell, 0, -gap - sizes["sink"]["top"]), "sink", pitch, spines)
    source = half(Canvas(cell, 0, gap + sizes["source"]["top"], mirror=True), "source", pitch, spines)

    # WE and DUMP across the middle
    root = Canvas(cell)
    low = min(x for pair in sink["lines"] for x in pair) - 0.5
    high = max(x for pair in sink["lines"] for x in pair) + 0.5
    for net, y, index in (("we", -0.4, 0), ("dump", 0.4, 1)):
        root.rect("met2", low, y - 0.2, high, y + 0.2)
        root.label("met2", net, (low + high) / 2, y)
        for pair in sink["lines"]:
            via(root, pair[index], y)

    # supply spines
    bottom = -gap - sizes["sink"]["top"] + sizes["sink"]["bottom"] - 0.2
    top = gap + sizes["source"]["top"] - sizes["source"]["bottom"] + 0.2
    root.rect("met1", x0 - SPINE, bottom, x0, top)
    root.rect("met1", x1, bottom, x1 + SPINE, top)
    root.label("met1", "vss", x0 - SPINE / 2, 0)
    root.label("met1", "vdd", x1 + SPINE / 2, 0)
    return library, cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/dac.gds")
    args = parser.parse_args()
    library, cell = draw()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
