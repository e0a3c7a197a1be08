import sys
from pathlib import Path

import gdstk

BUILD = Path("build/layout")

# capacitor units
UNIT_UM = 14.12       # 299 fF of area and 3 fF of fringe, as in spice/capacitor_array.sp
UNITS_PER_CAP = 2     # even, so that each capacitor has a common centroid

# layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), \
    (66, 0), (67, 0)
TOPVIA1, TM1, TOPVIA2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5]
CUTS = [VIA1, VIA2, VIA3, VIA4]
PIN = 2

# array geometry, um
LIP = 0.6             # metal5 of the PCell beyond its MIM
INSET = 0.13          # TopMetal1 plate of the PCell inside its MIM
GAP = 4.0             # between metal5 plates, room for a TopMetal1 strip 1.73 from each top plate
PITCH = UNIT_UM + 2 * LIP + GAP
BAND = 4.0            # vss metal5 around the dummies
STRIP = 2.0           # TopMetal1 strips
WIDE = 3.0            # TopMetal2 strips
TV2_ROW = 6.0         # TopMetal2 over each p unit's TopVia2 row: three 0.9 vias at 1.06 space
TV2_ENCLOSURE = 0.5   # TopMetal1 and TopMetal2 around a TopVia2
BRIDGE = 4.0          # TopMetal1 from a top plate to its strip
TAB = 2.0
TRACK = 1.6           # bottom-plate metal4 tracks, two under each core row
TRACK_PITCH = 5.0
EXIT = 3.0
BALLAST = 33.5        # TopMetal1 on the n summing node, for the p side's extracted capacitance to vss

BOTTOM_ORDER = [("p", "cs"), ("p", "cf"), ("n", "cs"), ("n", "cf")]

# op-amp placement: its axis under the units' centre, its top below pair B's band
AXIS = 1.5 * PITCH + UNIT_UM / 2
TOP = -6.6

# op-amp wiring, um
WIRE = 0.3            # metal2 tracks and metal3 trunks
EDGE = 63.8           # west and east edge of the op-amp from its axis

# finger widths on the 5 nm grid: xm1's 110/36 rounds to 3.055, xm7's 66.7/20 is exact
INPUT_FINGER = 3.055
OUTPUT_FINGER = 3.335


def devices():
    """Every device cell: name, PCell and parameters (um, or a count)."""
    table = {
        "cap_unit": ("cmim", {"w": UNIT_UM, "l": UNIT_UM}),
        "cap_miller": ("cmim", {"w": 51.6, "l": 51.6}),
        "cap_sense": ("cmim", {"w": 8.1, "l": 8.1}),
        "cap_divider": ("cmim", {"w": 11.4, "l": 11.4}),
        "cap_refresh": ("cmim", {"w": 5.7, "l": 5.7}),
        "res_null": ("rppd", {"w": 1.0, "l": 3.6}),
        "input_pair": ("pmos", {"finger": INPUT_FINGER, "l": 0.18, "ng": 74}),
        "tail": ("pmos", {"finger": 5.0, "l": 1.0, "ng": 54}),
        "source": ("pmos", {"finger": 5.0, "l": 1.0, "ng": 16}),
        "diode": ("pmos", {"finger": 5.0, "l": 1.0, "ng": 4}),
        "cascode_p": ("pmos", {"finger": 10.0, "l": 0.5, "ng": 16}),
        "output_p": ("pmos", {"finger": OUTPUT_FINGER, "l": 0.26, "ng": 20}),
        "cascode_n": ("nmos", {"finger": 4.29, "l": 2.0, "ng": 16}),
        "cmfb_cascode": ("nmos", {"finger": 4.29, "l": 2.0, "ng": 4}),
        "sink_even": ("nmos", {"finger": 1.2, "l": 2.0, "ng": 22}),
        "sink_odd": ("nmos", {"finger": 1.2, "l": 2.0, "ng": 21}),
        "output_n": ("nmos", {"finger": 1.2, "l": 2.0, "ng": 16}),
        "control": ("nmos", {"finger": 1.2, "l": 2.0, "ng": 4}),
        "switch_n": ("nmos", {"finger": 2.0, "l": 0.26, "ng": 1}),
        "switch_p": ("pmos", {"finger": 4.0, "l": 0.26, "ng": 1}),
        "ntap_tail": ("ntap1", {"w": 1.0, "l": 7.155}),
        "ntap_over": ("ntap1", {"w": 43.0, "l": 1.0}),
        "ntap_pmos": ("ntap1", {"w": 1.0, "l": 23.0}),
        "ntap_axis": ("ntap1", {"w": 1.0, "l": 9.4}),
        "ntap_switch": ("ntap1", {"w": 15.0, "l": 1.0}),
        "ptap_row": ("ptap1", {"w": 107.4, "l": 1.0}),
        "ptap_side": ("ptap1", {"w": 1.0, "l": 17.8}),
    }
    result = {}
    for name, (pcell, values) in table.items():
        if "finger" in values:
            values = {"w": values["finger"] * values["ng"], "l": values["l"], "ng": values["ng"]}
        result[name] = (pcell, {key: str(value) if key == "ng" else f"{value:.4f}u" for key, value in values.items()})
    return result


class Pen:
    """Draws into a cell with an offset, so the op-amp is written in its own frame."""

    def __init__(self, cell, dx=0.0, dy=0.0):
        self.cell, self.dx, self.dy = cell, dx, dy

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 + self.dx, y0 + self.dy), (x1 + self.dx, y1 + self.dy),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (x + self.dx, y + self.dy)))

    def label(self, layer, net, x0, y0, x1, y1):
        self.rect((layer[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2 + self.dx, (y0 + y1) / 2 + self.dy),
                                  layer=layer[0], texttype=PIN))


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def vias(cell, layer, x0, y0, x1, y1, size, space):
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    left = (x0 + x1 - columns * (size + space) + space) / 2
    bottom = (y0 + y1 - rows * (size + space) + space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def topvia1(cell, x, y):
    rect(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def label(cell, layer, net, x0, y0, x1, y1):
    rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=PIN))


def pattern(units):
    """Side and capacitor of each core unit. The positive side takes the outer rows and the
    negative side the inner ones, and Cs and Cf alternate so that each capacitor is symmetric
    about the centre."""
    assert units % 2 == 0, "a common centroid needs an even unit count"
    sides = "pnnp"
    return {(column, row): (sides[row], "cs" if (column + (row >= 2)) % 2 == 0 else "cf")
            for column in range(units) for row in range(4)}


class Grid:
    """Unit places of one pair: four core rows in a ring of dummies, MIM corner at (x, y)."""

    def __init__(self, x, y):
        self.x, self.y = x, y
        self.columns, self.rows = UNITS_PER_CAP + 2, 6
        self.west, self.south = x - LIP, y - LIP
        self.east = x + (self.columns - 1) * PITCH + UNIT_UM + LIP
        self.north = y + (self.rows - 1) * PITCH + UNIT_UM + LIP
        self.core = {(column + 1, row + 1): what for (column, row), what in pattern(UNITS_PER_CAP).items()}
        self.bars = [self.west - BAND - 2.0 - index * (TRACK + 1.4) - TRACK / 2 for index in range(4)]
        self.far_west = self.bars[-1] - TRACK / 2 - 2.0
        self.exit = self.east + BAND + EXIT

    def origin(self, column, row):
        return self.x + column * PITCH, self.y + row * PITCH

    def middle(self, column):
        return self.x + column * PITCH + UNIT_UM / 2

    def centre(self, row):
        return self.y + row * PITCH + UNIT_UM / 2

    def channel(self, row):
        return self.y + row * PITCH + UNIT_UM + LIP + GAP / 2

    def plate_edge(self, row, upper):
        return self.y + row * PITCH + (UNIT_UM - INSET if upper else INSET)

    def box(self):
        return self.far_west, self.south - BAND, self.east + BAND, self.north + BAND


def units_and_plane(top, unit, grid):
    for column in range(grid.columns):
        for row in range(grid.rows):
            top.add(gdstk.Reference(unit, grid.origin(column, row)))

    # vss metal5 everywhere but around the active bottom plates, also over the bottom-plate
    # connectors west of the band, because the p bar there would otherwise see them
    holes = [gdstk.rectangle((ux - 2 * LIP, uy - 2 * LIP), (ux + UNIT_UM + 2 * LIP, uy + UNIT_UM + 2 * LIP))
             for ux, uy in (grid.origin(*place) for place in grid.core)]
    plane = gdstk.rectangle(grid.box()[:2], grid.box()[2:])
    for polygon in gdstk.boolean(plane, holes, "not", layer=M5[0], datatype=M5[1]):
        top.add(polygon)


def shields_and_dummies(top, grid):
    # vss TopMetal1 between the two sides
    left, right = grid.middle(0), grid.middle(grid.columns - 1)
    for row in (1, 3):
        rect(top, TM1, left, grid.channel(row) - STRIP / 2, right, grid.channel(row) + STRIP / 2)
        for index in range(int((right - left) // (PITCH / 3)) + 1):
            topvia1(top, left + index * PITCH / 3, grid.channel(row))

    # dummy top plates: the side columns join the shields, the end rows reach the band
    for column in range(grid.columns):
        for row in range(grid.rows):
            if (column, row) in grid.core:
                continue
            x = grid.middle(column)
            if row == 0:
                rect(top, TM1, x - TAB / 2, grid.south - BAND / 2 - 1.0, x + TAB / 2, grid.plate_edge(row, False))
                topvia1(top, x, grid.south - BAND / 2)
            elif row == grid.rows - 1:
                rect(top, TM1, x - TAB / 2, grid.plate_edge(row, True), x + TAB / 2, grid.north + BAND / 2 + 1.0)
                topvia1(top, x, grid.north + BAND / 2)
            else:
                shield = grid.channel(1 if row <= 2 else 3)
                low, high = sorted((shield, grid.plate_edge(row, shield > grid.centre(row))))
                rect(top, TM1, x - BRIDGE / 2, low, x + BRIDGE / 2, high)


def summing_nodes(top, grid, nets):
    # n in TopMetal1 between its two rows
    strip = grid.channel(2)
    rect(top, TM1, grid.middle(1) - BRIDGE / 2, strip - STRIP / 2, grid.exit, strip + STRIP / 2)
    label(top, TM1, nets["tp_n"], grid.east + BAND, strip - STRIP / 2, grid.exit, strip + STRIP / 2)

    # the p side's TopMetal2 sees more of the vss plane, so n gets a ballast over the east band
    rect(top, TM1, grid.east + 0.92, strip + STRIP / 2 - BALLAST, grid.east + BAND, strip + STRIP / 2)
    for (column, row), (side, _) in grid.core.items():
        if side == "n":
            low, high = sorted((strip, grid.plate_edge(row, row == 2)))
            rect(top, TM1, grid.middle(column) - BRIDGE / 2, low, grid.middle(column) + BRIDGE / 2, high)

    # p in TopMetal2 over its own rows, joined in the west band, so that it runs beside no vss TopMetal1
    bar = grid.west - BAND / 2
    low, high = grid.centre(1), grid.centre(4)
    rect(top, TM2, bar - WIDE / 2, low - WIDE / 2, bar + WIDE / 2, high + WIDE / 2)
    # the lower row's strip ends where its last unit's via row does, so that it encloses the vias
    rect(top, TM2, bar - WIDE / 2, low - WIDE / 2, grid.middle(grid.columns - 2) + TV2_ROW / 2, low + WIDE / 2)
    rect(top, TM2, bar - WIDE / 2, high - WIDE / 2, grid.exit, high + WIDE / 2)
    label(top, TM2, nets["tp_p"], grid.east + BAND, high - WIDE / 2, grid.exit, high + WIDE / 2)
    inner = TV2_ROW / 2 - TV2_ENCLOSURE
    for (column, row), (side, _) in grid.core.items():
        if side == "p":
            x, y = grid.middle(column), grid.centre(row)
            vias(top, TOPVIA2, x - inner, y - 0.5, x + inner, y + 0.5, 0.9, 1.06)


def bottom_plates(top, grid, nets, reach):
    # a metal4 track for each net under each of its rows, joined in metal3 west of the band
    for index, (what, bar) in enumerate(zip(BOTTOM_ORDER, grid.bars)):
        ends = []
        for row in range(1, grid.rows - 1):
            placed = [column for column in range(grid.columns) if grid.core.get((column, row)) == what]
            if not placed:
                continue
            track = grid.centre(row) + (index % 2 - 0.5) * TRACK_PITCH
            end = grid.origin(max(placed), row)[0] + UNIT_UM + LIP
            rect(top, M4, bar - TRACK / 2, track - TRACK / 2, end, track + TRACK / 2)
            for column in placed:
                x = grid.origin(column, row)[0]
                vias(top, VIA4, x + 0.5, track - TRACK / 2 + 0.1, x + UNIT_UM - 0.5, track + TRACK / 2 - 0.1,
                     0.19, 0.22)
            vias(top, VIA3, bar - TRACK / 2 + 0.1, track - TRACK / 2 + 0.1, bar + TRACK / 2 - 0.1,
                 track + TRACK / 2 - 0.1, 0.19, 0.22)
            ends.append(track)
        # the outputs' bars run on down to the op-amp's cmfb
        low = reach.get(nets[what], ends[0] - TRACK / 2)
        rect(top, M3, bar - TRACK / 2, low, bar + TRACK / 2, ends[-1] + TRACK / 2)
        label(top, M4, nets[what], bar - TRACK / 2, ends[0] - TRACK / 2, bar + TRACK / 2, ends[0] + TRACK / 2)


def pair(top, unit, x, y, nets, reach=None):
    grid = Grid(x, y)
    units_and_plane(top, unit, grid)
    shields_and_dummies(top, grid)
    summing_nodes(top, grid, nets)
    bottom_plates(top, grid, nets, reach or {})
    return grid


# op-amp


def stack(pen, x, y, low, high):
    """Vias from metal `low` to metal `high` at one point (1 to 5 are Metal1 to Metal5, 6 is TopMetal1)."""
    for level in range(low, min(high, 5) + 1):
        size = 0.62 if level == 5 and high == 6 else 0.5
        pen.square(METALS[level - 1], x, y, size)
        if level < min(high, 5):
            pen.square(CUTS[level - 1], x, y, 0.19)
    if high == 6:
        pen.square(TOPVIA1, x, y, 0.42)
        pen.square(TM1, x, y, 1.64)


def trunk(pen, x, y0, y1, landings=()):
    """A metal3 wire down a column with Via2 onto the metal2 tracks it lands on."""
    low, high = sorted((y0, y1))
    pen.rect(M3, x - WIRE / 2, low - 0.2, x + WIRE / 2, high + 0.2)
    for y in landings:
        pen.square(VIA2, x, y, 0.19)


def track(pen, y, x0, x1, layer=M2, width=WIRE):
    pen.rect(layer, min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


def strap(pen, y, stripes):
    """Via1 from the source or drain stripes at xs onto a metal2 track at y."""
    for x in stripes:
        pen.rect(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        pen.square(VIA1, x, y, 0.19)


def gate_bar(pen, fingers, low, reach=()):
    """Poly bar 0.3 um high from `low`, joining fingers given as (x, l, active edge); contacts,
    Metal1 and a metal2 track on top, which extends to every x in reach."""
    high = low + 0.3
    for x, l, edge in fingers:
        pen.rect(GATPOLY, x - l / 2, edge, x + l / 2, high if edge < low else low)
    xs = sorted(x for x, _, _ in fingers)
    half = max(max(l for _, l, _ in fingers) / 2, 0.15)
    pen.rect(GATPOLY, xs[0] - half, low, xs[-1] + half, high)
    middle = low + 0.15
    placed = []
    for x in xs:
        if not placed or x - placed[-1] >= 0.34:
            pen.square(CONT, x, middle, 0.16)
            placed.append(x)
    pen.rect(M1, xs[0] - 0.2, low + 0.02, xs[-1] + 0.2, high - 0.02)
    cuts = [xs[0]]
    for x in xs[1:]:
        if x - cuts[-1] >= 2.0:
            cuts.append(x)
    if xs[-1] - cuts[-1] >= 0.5:
        cuts.append(xs[-1])
    for x in cuts:
        pen.square(VIA1, x, middle, 0.19)
    track(pen, middle, min(xs + list(reach)), max(xs + list(reach)), width=0.2)
    return middle


class Mos:
    """A multi-finger PCell placed with its active's lower-left corner at (x, y)."""

    def __init__(self, pen, library, name, x, y):
        pcell, params = devices()[name]
        self.pen, self.x, self.y = pen, x, y
        self.ng = int(params["ng"])
        self.l = float(params["l"][:-1])
        self.w = round(float(params["w"][:-1]) / self.ng, 4)
        self.pitch = self.l + 0.38
        self.top = y + self.w
        pen.place(library[name], x, y)

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        return self.x + 0.34 + index * self.pitch + self.l / 2

    def stripes(self, parity, outer_left=True):
        """Stripes whose index, counted from the outer end, has this parity."""
        return [self.stripe(i) for i in range(self.ng + 1) if (i if outer_left else self.ng - i) % 2 == parity]

    def fingers(self, indices=None, upper=True):
        edge = self.top if upper else self.y
        return [(self.finger(i), self.l, edge) for i in (range(self.ng) if indices is None else indices)]

    def connect(self, y, parity, outer_left=True, reach=()):
        xs = self.stripes(parity, outer_left)
        strap(self.pen, y, xs)
        track(self.pen, y, min(xs + list(reach)), max(xs + list(reach)))


def mirrored(inner, length, side):
    """x of the left end of a device whose inner end is `inner` from the axis on a side (-1 west)."""
    return -inner - length if side < 0 else inner


def length(name):
    _, params = devices()[name]
    return int(params["ng"]) * (float(params["l"][:-1]) + 0.38) + 0.3


class Opamp:
    """The op-amp in its own frame: axis at x = 0, top at y = 0, the p half west."""

    def __init__(self, pen, library):
        self.pen, self.library = pen, library
        self.ports = {}

    def draw(self):
        self.input_pair()
        self.pmos_rows()
        self.nmos_rows()
        self.cmfb()
        self.compensation()
        self.outputs()
        self.supplies()

    # input pair: ABBA units of two fingers, a dummy at each end, in its own well on tail
    def input_pair(self):
        pen = self.pen
        y = -4.5
        row = Mos(pen, self.library, "input_pair", -length("input_pair") / 2, y)
        units = [k % 4 in (0, 3) for k in range(36)]
        a_fingers = [1 + 2 * k + f for k in range(36) for f in (0, 1) if units[k]]
        b_fingers = [1 + 2 * k + f for k in range(36) for f in (0, 1) if not units[k]]
        a_drains = [row.stripe(2 + 2 * k) for k in range(36) if units[k]]
        b_drains = [row.stripe(2 + 2 * k) for k in range(36) if not units[k]]
        tails = [row.stripe(i) for i in range(0, 75) if i % 2 == 1 or i in (0, 74)]

        # gates: A (inp, sn) over the row, B (inn, sp) under it, both led east to the edge
        west = row.x + 0.2
        self.sn_y = gate_bar(pen, row.fingers(a_fingers, True), row.top + 0.36, reach=(west, EDGE))
        self.sp_y = gate_bar(pen, row.fingers(b_fingers, False), row.y - 0.66, reach=(west, EDGE))

        # dummies: gate to the outer stripe, which is tail
        for finger, stripe in ((0, 0), (73, 74)):
            x, xs = row.finger(finger), row.stripe(stripe)
            low = row.top + 0.36
            pen.rect(GATPOLY, x - row.l / 2, row.top, x + row.l / 2, low + 0.3)
            pen.rect(GATPOLY, min(x, xs) - 0.15, low, max(x, xs) + 0.15, low + 0.3)
            pen.square(CONT, xs, low + 0.15, 0.16)
            pen.rect(M1, xs - 0.08, row.top, xs + 0.08, low + 0.28)

        self.fp_y, self.tail_y, self.fn_y = y + 2.555, y + 1.53, y + 0.5
        strap(pen, self.fp_y, a_drains)
        track(pen, self.fp_y, a_drains[0], a_drains[-1])
        strap(pen, self.fn_y, b_drains)
        track(pen, self.fn_y, b_drains[0], b_drains[-1])
        strap(pen, self.tail_y, tails)
        track(pen, self.tail_y, -22.37, 22.37)

        # well ties on tail: at both ends, and over and under the row so that sn and sp see the same
        for side in (-1, 1):
            x = side * 22.37
            pen.place(self.library["ntap_tail"], x - 0.5, y - 2.05)
            pen.square(VIA1, x, self.tail_y, 0.19)
        for y_tap in (row.top + 1.05, y - 2.05):
            pen.place(self.library["ntap_over"], -21.5, y_tap)
            pen.rect(M1, -22.8, y_tap + 0.15, 22.8, y_tap + 0.85)
        pen.rect(NWELL, -23.3, y - 2.35, 23.3, row.top + 2.35)

        # vss shields beside the summing-node leads and over them east of the well
        for y in (self.sn_y + 0.75, self.tail_y, self.sp_y - 0.75):
            track(pen, y, 23.6, 57.0)
            pen.square(VIA2, 56.0, y, 0.19)
        pen.rect(M3, 23.4, self.sp_y - 1.1, 57.15, self.sn_y + 1.1)

        # where the fold trunks start, and the pins
        self.fold = {-1: self.fp_y, 1: self.fn_y}
        self.ports["sn"] = (M2, EDGE - 1.0, self.sn_y - 0.1, EDGE, self.sn_y + 0.1)
        self.ports["sp"] = (M2, EDGE - 1.0, self.sp_y - 0.1, EDGE, self.sp_y + 0.1)

    def pmos_rows(self):
        pen, library = self.pen, self.library

        # xm0, one row centred
        tail = Mos(pen, library, "tail", -length("tail") / 2, -14.2)
        tail.connect(-9.7, 1)
        tail.connect(-13.7, 0, reach=(-59.0, 59.0))
        for x in (-9.0, 9.0):
            trunk(pen, x, self.tail_y, -9.7, (self.tail_y, -9.7))
        self.pbias_y = gate_bar(pen, tail.fingers(upper=False), tail.y - 0.66, reach=(EDGE - 3.3,))
        self.ports["pbias"] = (M2, EDGE - 4.0, self.pbias_y - 0.1, EDGE - 3.3, self.pbias_y + 0.1)

        # xm5p, xmd, xm5n on one pg bar
        y = -21.16
        diode = Mos(pen, library, "diode", -length("diode") / 2, y)
        sources = {side: Mos(pen, library, "source", mirrored(length("diode") / 2 + 1.0, length("source"), side), y)
                   for side in (-1, 1)}
        fingers = diode.fingers() + [f for row in sources.values() for f in row.fingers()]
        self.pg_y = gate_bar(pen, fingers, diode.top + 0.36)
        for side, row in sources.items():
            row.connect(y + 4.5, 1, side < 0)
        diode.connect(y + 4.5, 1)
        pen.rect(M2, -0.15 - 1.38, y + 4.5 - 0.15, 0.15 - 1.38, self.pg_y + 0.1)
        strap(pen, y + 2.5, diode.stripes(0) + [x for row in sources.values() for x in row.stripes(0)])
        track(pen, y + 2.5, -59.0, 59.0)

        # xm7 and xm6 on each side, xm7's gate bar on xm6's drain track
        y = -32.16
        cascodes = {}
        for side in (-1, 1):
            outer = side < 0
            cascode = Mos(pen, library, "cascode_p", mirrored(1.5, length("cascode_p"), side), y)
            output = Mos(pen, library, "output_p", mirrored(18.0, length("output_p"), side), y)
            cascodes[side] = cascode
            cascode.connect(y + 9.5, 0, outer)
            x_y = gate_bar(pen, output.fingers(), output.top + 0.36, reach=(side * 2.0,))
            strap(pen, x_y, cascode.stripes(1, outer))
            output.connect(y + 0.6, 0, outer, reach=(side * 59.0, 0.0))
            output.connect(y + 2.0, 1, outer)
            trunk(pen, side * 10.0, -16.66, y + 9.5, (-16.66, y + 9.5))
            self.xp_y = x_y
            self.out_y = y + 2.0
        fingers = [f for row in cascodes.values() for f in row.fingers(upper=False)]
        self.pcas_y = gate_bar(pen, fingers, y - 0.66, reach=(EDGE - 3.3,))
        self.ports["pcas"] = (M2, EDGE - 4.0, self.pcas_y - 0.1, EDGE - 3.3, self.pcas_y + 0.1)

        # vdd well and its ties at both ends
        for side in (-1, 1):
            x = side * 38.9
            pen.place(library["ntap_pmos"], x - 0.5, -32.5)
            for y_track in (-13.7, -18.66, -31.56):
                pen.square(VIA1, x, y_track, 0.19)
        pen.place(library["ntap_axis"], -0.5, -31.9)
        pen.square(VIA1, 0.0, -31.56, 0.19)
        pen.rect(NWELL, -39.9, -33.0, 39.9, -8.8)

    def nmos_rows(self):
        pen, library = self.pen, self.library

        # xm4p, xmcc, xm4n on one ncas bar
        y = -40.29
        middle = Mos(pen, library, "cmfb_cascode", -length("cmfb_cascode") / 2, y)
        cascodes = {side: Mos(pen, library, "cascode_n",
                              mirrored(length("cmfb_cascode") / 2 + 1.0, length("cascode_n"), side), y)
                    for side in (-1, 1)}
        fingers = middle.fingers(upper=False) + [f for row in cascodes.values() for f in row.fingers(upper=False)]
        self.ncas_y = gate_bar(pen, fingers, y - 0.66, reach=(EDGE - 3.3,))
        self.ports["ncas"] = (M2, EDGE - 4.0, self.ncas_y - 0.1, EDGE - 3.3, self.ncas_y + 0.1)
        for side, row in cascodes.items():
            row.connect(y + 3.7, 1, side < 0)
            row.connect(y + 0.6, 0, side < 0)
        middle.connect(y + 3.7, 1)
        middle.connect(y + 0.6, 0)

        # xm3 in two rows on a shared nbias bar, then xm8 in two rows on another
        rows = {}
        for name, y_row, ng in (("sink_even", -42.8, 22), ("sink_odd", -45.02, 21),
                                ("output_n", -47.02, 16), ("output_n", -49.24, 16)):
            inner = 0.5 if y_row > -49.0 else length("control") / 2 + 1.0
            for side in (-1, 1):
                row = Mos(pen, library, name, mirrored(inner, length(name), side), y_row)
                rows[(y_row, side)] = row
                row.connect(y_row + 0.9, 1, side < 0)
            strap(pen, y_row + 0.3, [x for side in (-1, 1) for x in rows[(y_row, side)].stripes(0, side < 0)])
        control = Mos(pen, library, "control", -length("control") / 2, -49.24)
        control.connect(-49.24 + 0.9, 1)
        strap(pen, -49.24 + 0.3, control.stripes(0))
        for y_row in (-42.8, -45.02, -47.02, -49.24):
            track(pen, y_row + 0.3, -57.0, 57.0)

        self.nbias_ys = []
        for upper, lower in ((-42.8, -45.02), (-47.02, -49.24)):
            fingers = [f for side in (-1, 1) for f in rows[(upper, side)].fingers(upper=False)]
            fingers += [f for side in (-1, 1) for f in rows[(lower, side)].fingers(upper=True)]
            self.nbias_ys.append(gate_bar(pen, fingers, upper - 0.66, reach=(61.0,)))
        self.vctrl_y = gate_bar(pen, control.fingers(upper=False), control.y - 0.66)

        # trunks of the fold, the cascode drains, the cmfb mirror and the outputs
        for side in (-1, 1):
            y_start = self.fold[side]
            trunk(pen, side * 17.0, y_start, -44.12, (y_start, -39.69, -41.9, -44.12))
            trunk(pen, side * 12.0, self.xp_y, -82.44, (self.xp_y, -36.59))
            trunk(pen, side * 25.0, self.out_y, -88.3, (self.out_y, -46.12, -48.34))
        trunk(pen, 0.0, self.pg_y, -36.59, (self.pg_y, -36.59))
        trunk(pen, 0.0, -39.69, -48.34, (-39.69, -48.34))

        # substrate ties around the rows
        for y_tap in (-35.0, -51.8):
            pen.place(library["ptap_row"], -53.7, y_tap)
            track(pen, y_tap + 0.5, -57.0, 57.0)
            for x in range(-52, 53, 4):
                pen.square(VIA1, x, y_tap + 0.5, 0.19)
        for side in (-1, 1):
            x = side * 54.6
            pen.place(library["ptap_side"], x - 0.5, -51.8)
            for y_track in (-42.8 + 0.3, -45.02 + 0.3, -47.02 + 0.3, -49.24 + 0.3):
                pen.square(VIA1, x, y_track, 0.19)

    def cmfb(self):
        """Transmission gates at both ends, their buses across the band, the capacitors below."""
        pen, library = self.pen, self.library
        buses = {"nbias": -54.3, "vcm": -55.2, "vctrl": -56.1, "sen": -57.0,
                 "rat": -57.9, "rab": -58.8, "rbt": -59.7, "rbb": -60.6}
        # (left net, right net, phase) of each column, outermost first
        columns = [("sen", "rat", 1), ("vctrl", "rab", 1), ("vcm", "rbt", 1), ("nbias", "rbb", 1),
                   ("vcm", "rat", 2), ("nbias", "rab", 2), ("sen", "rbt", 2), ("vctrl", "rbb", 2)]
        y_n, y_p = -55.86, -61.46
        reach = {net: [] for net in buses}
        self.phase_lines = {}
        for side in (-1, 1):
            gates = {1: ([], []), 2: ([], [])}
            for k, (left, right, phase) in enumerate(columns):
                x = -52.0 + 2.0 * k if side < 0 else 52.0 - 2.0 * k - 0.94
                n = Mos(pen, library, "switch_n", x, y_n)
                p = Mos(pen, library, "switch_p", x, y_p)
                gates[phase][0].extend(n.fingers(upper=True))
                gates[phase][1].extend(p.fingers(upper=False))
                stripes = (n.stripe(0), n.stripe(1)) if side < 0 else (n.stripe(1), n.stripe(0))
                for net, stripe in zip((left, right), stripes):
                    pen.rect(M1, stripe - 0.08, p.top, stripe + 0.08, n.y)
                    strap(pen, buses[net], [stripe])
                    reach[net].append(side * abs(stripe) if net in ("nbias", "vcm", "vctrl") else stripe)
            for phase, (lower, upper) in gates.items():
                for fingers, low, line in ((lower, y_n + 2.0 + 0.36, (-52.3, -52.9)),
                                           (upper, y_p - 0.66, (-64.3, -64.9))):
                    y = gate_bar(pen, fingers, low)
                    x = min(f[0] for f in fingers) if side < 0 else max(f[0] for f in fingers)
                    target = line[phase - 1]
                    pen.square(VIA2, x, y, 0.19)
                    pen.rect(M3, x - 0.25, min(y, target) - 0.25, x + 0.25, max(y, target) + 0.25)
                    pen.square(VIA3, x, target, 0.19)
                    self.phase_lines[target] = self.phase_lines.get(target, []) + [x]

            # switch wells tied to vdd
            x0 = -52.0 if side < 0 else 37.0
            pen.place(library["ntap_switch"], x0, -63.6)
            for x in range(int(x0) + 1, int(x0) + 15, 2):
                pen.square(VIA1, x, -63.1, 0.19)
            track(pen, -63.1, x0 + 15.0 if side < 0 else x0, side * 59.0)
            pen.rect(NWELL, x0 - 0.6, -63.9, x0 + 15.4, -57.1)
        for y, xs in self.phase_lines.items():
            track(pen, y, min(xs), EDGE, layer=M4)
        names = {-52.3: "ph1", -52.9: "ph2", -64.3: "ph1b", -64.9: "ph2b"}
        for y, net in names.items():
            self.ports[net] = (M4, EDGE - 1.0, y - 0.1, EDGE, y + 0.1)

        # capacitors under the band: (name, MIM x of the west one, top net, bottom net)
        top_edge = -67.4
        caps = [("cap_refresh", -41.2, "rbt", "rbb"), ("cap_refresh", -32.8, "rat", "rab"),
                ("cap_sense", -23.4, "sen", "vctrl")]
        for side in (-1, 1):
            for name, x_west, top_net, bottom_net in caps:
                size = float(devices()[name][1]["w"][:-1])
                x = x_west if side < 0 else -x_west - size
                pen.place(library[name], x, top_edge - size)
                x_top = x + 1.2 if side < 0 else x + size - 1.2
                x_bottom = x + size - 1.0 if side < 0 else x + 1.0
                stack(pen, x_top, -65.8, 3, 6)
                self.tm1_down(x_top, -65.8, top_edge)
                stack(pen, x_bottom, top_edge - 0.6, 3, 5)
                for net, x_wire, y_from in ((top_net, x_top, -65.8), (bottom_net, x_bottom, top_edge - 0.6)):
                    trunk(pen, x_wire, y_from, buses[net], (buses[net],))
                    reach[net].append(x_wire)

        # the divider straddles the axis, vctrl on top, vss below
        pen.place(library["cap_divider"], -5.7, top_edge - 11.4)
        stack(pen, 0.0, -65.8, 3, 6)
        self.tm1_down(0.0, -65.8, top_edge)
        trunk(pen, 0.0, self.vctrl_y, -65.8, (self.vctrl_y, buses["vctrl"]))
        reach["vctrl"].append(0.0)
        self.vss_y = top_edge - 11.4 + 0.6
        for x in (-4.0, 0.0, 4.0):
            pen.square(VIA4, x, self.vss_y, 0.19)
        track(pen, self.vss_y, -57.0, 57.0, layer=M4, width=0.5)
        self.ports["vctrl"] = (M3, -0.15, -51.5, 0.15, -51.0)

        # buses: the shared ones across both halves, the others on their own side
        for net, y in buses.items():
            xs = reach[net]
            if net in ("nbias", "vcm", "vctrl"):
                xs = xs + [-x for x in xs]
                if net == "nbias":
                    xs.append(61.0)
                if net == "vcm":
                    xs.append(EDGE)
                track(pen, y, min(xs), max(xs))
            else:
                for side in (-1, 1):
                    mine = [x for x in xs if x * side > 0]
                    if net == "sen":
                        mine.append(side * (EDGE - 0.3))
                    track(pen, y, min(mine), max(mine))
        self.ports["vcm"] = (M2, EDGE - 1.0, buses["vcm"] - 0.1, EDGE, buses["vcm"] + 0.1)
        self.sense_y = buses["sen"]
        self.nbias_bus = buses["nbias"]

    def tm1_down(self, x, y, mim_top):
        """TopMetal1 from a stack's pad down onto the top plate below it."""
        self.pen.rect(TM1, x - 0.82, y, x + 0.82, mim_top - 1.2)

    def compensation(self):
        """Nulling resistors under the band, Miller capacitors below them, output pins at the bottom."""
        pen, library = self.pen, self.library
        top = -88.6
        height = float(devices()["cap_miller"][1]["l"][:-1])
        for side in (-1, 1):
            x = side * 12.0
            pen.place(library["res_null"], x - 0.5, -86.32)
            stack(pen, x, -82.44, 1, 3)
            stack(pen, x, -86.6, 1, 6)
            pen.rect(TM1, x - 0.82, -86.6, x + 0.82, top - 1.0)
            pen.place(library["cap_miller"], -53.8 if side < 0 else 2.2, top - height)

            # output: trunk onto the bottom plate's lip, a tab under the plate for the pin
            x = side * 25.0
            stack(pen, x, top + 0.3, 3, 5)
            stack(pen, x, top - height - 0.3, 4, 5)
            pen.rect(M4, x - 0.3, top - height - 0.3, x + 0.3, -143.0)
            net = "amp_outp" if side < 0 else "amp_outn"
            self.ports[net] = (M4, x - 0.3, -143.0, x + 0.3, -142.4)

    def outputs(self):
        """outp and outn from pair B's bars down the west edge, along the bottom, outn up the east edge."""
        pen = self.pen
        bars = {"outp": (-10.4 - AXIS, 0.6, -63.5, -142.7), "outn": (-16.4 - AXIS, -0.9, -62.0, -144.5)}
        for net, (x_bar, y_jog, x_edge, y_bottom) in bars.items():
            pen.square(VIA3, x_bar, y_jog, 0.19)
            track(pen, y_jog, x_bar, x_edge, layer=M4, width=0.5)
            pen.square(VIA3, x_edge, y_jog, 0.19)
            trunk(pen, x_edge, y_jog, y_bottom)
            pen.square(VIA3, x_edge, y_bottom, 0.19)
        pen.square(VIA2, -63.5, self.sense_y, 0.19)
        track(pen, -142.7, -63.5, -26.0, layer=M4, width=0.5)
        track(pen, -144.5, -62.0, 62.0, layer=M4, width=0.5)
        pen.square(VIA3, 62.0, -144.5, 0.19)
        trunk(pen, 62.0, -144.5, self.sense_y, (self.sense_y,))
        self.ports["outp"] = (M4, -27.0, -142.95, -26.2, -142.45)
        self.ports["outn"] = (M4, 24.6, -144.75, 25.4, -144.25)

    def supplies(self):
        pen = self.pen
        for side in (-1, 1):
            trunk(pen, side * 59.0, -13.7, -63.1, (-13.7, -18.66, -31.56, -63.1))
            landings = (-34.5, -42.5, -44.72, -46.72, -48.94, -51.3)
            trunk(pen, side * 57.0, 4.0, self.vss_y, landings)
            pen.square(VIA3, side * 57.0, 4.0, 0.19)
            pen.square(VIA3, side * 57.0, self.vss_y, 0.19)
        trunk(pen, 61.0, self.nbias_ys[0], self.nbias_bus, tuple(self.nbias_ys) + (self.nbias_bus,))
        self.ports["nbias"] = (M3, 60.85, -50.0, 61.15, -49.5)
        self.ports["vdd"] = (M3, 58.85, -40.0, 59.15, -39.5)

        # vss strap under pair B's band, tied to its metal5
        pen.rect(M4, -57.3, 2.5, 57.3, 5.5)
        for x in range(-55, 41, 2):
            pen.square(VIA4, x, 4.0, 0.19)


def mdac_core(library):
    top = gdstk.Cell("mdac_core")
    nets_a = {"tp_p": "a_tp_p", "tp_n": "a_tp_n", ("p", "cs"): "a_cs_p", ("n", "cs"): "a_cs_n",
              ("p", "cf"): "a_cf_p", ("n", "cf"): "a_cf_n"}
    nets_b = {"tp_p": "b_tp_p", "tp_n": "b_tp_n", ("p", "cs"): "b_cs_p", ("n", "cs"): "b_cs_n",
              ("p", "cf"): "outp", ("n", "cf"): "outn"}

    # pair b below pair a, their vss planes abutting, and the op-amp below pair b
    grid_b = pair(top, library["cap_unit"], 0.0, 0.0, nets_b, reach={"outp": TOP + 0.35, "outn": TOP - 1.15})
    box_b = grid_b.box()
    pair(top, library["cap_unit"], 0.0, box_b[3] - box_b[1], nets_a)
    label(top, M5, "vss", box_b[0], box_b[3] - 1.0, box_b[0] + 2.0, box_b[3] + 1.0)

    pen = Pen(top, AXIS, TOP)
    opamp = Opamp(pen, library)
    opamp.draw()
    for net, (layer, *box) in opamp.ports.items():
        pen.label(layer, net, *box)
    return top


def main():
    if "--devices" in sys.argv:
        for name, (pcell, params) in devices().items():
            print(name, pcell, " ".join(f"{key}={value}" for key, value in params.items()))
        return

    library = gdstk.Library("oshcyc", unit=1e-6, precision=1e-9)
    cells = {}
    for name in devices():
        found = {cell.name: cell for cell in gdstk.read_gds(BUILD / f"{name}.gds").cells}
        cell = found[name]
        # the PCells' own texts ("well", "sub!") would name nets in the extraction
        cell.remove(*cell.labels)
        for child in cell.dependencies(True):
            child.remove(*child.labels)
            library.add(child)
        library.add(cell)
        cells[name] = cell
    top = mdac_core(cells)
    library.add(top)
    library.write_gds(BUILD / "mdac_core.gds")
    print(f"{BUILD / 'mdac_core.gds'}: {top.bounding_box()}")


if __name__ == "__main__":
    main()
