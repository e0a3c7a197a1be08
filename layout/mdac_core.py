import sys
from pathlib import Path

import gdstk

BUILD = Path("build/layout")

# capacitor units
UNIT_UM = 14.12       # 299 fF of area and 3 fF of fringe, as in spice/capacitor_array.sp
UNITS_PER_CAP = 2     # even, so that each capacitor has a common centroid

# layers
M3, VIA3, M4, VIA4, M5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TM1, TOPVIA2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
PIN = 2

# array geometry, um
LIP = 0.6             # metal5 of the PCell beyond its MIM
INSET = 0.13          # TopMetal1 plate of the PCell inside its MIM
GAP = 4.0             # between metal5 plates, room for a TopMetal1 strip 1.73 from each top plate
PITCH = UNIT_UM + 2 * LIP + GAP
BAND = 4.0            # vss metal5 around the dummies
STRIP = 2.0           # TopMetal1 strips
WIDE = 3.0            # TopMetal2 strips
BRIDGE = 4.0          # TopMetal1 from a top plate to its strip
TAB = 2.0
TRACK = 1.6           # bottom-plate metal4 tracks, two under each core row
TRACK_PITCH = 5.0
EXIT = 3.0

BOTTOM_ORDER = [("p", "cs"), ("p", "cf"), ("n", "cs"), ("n", "cf")]


def devices():
    return {"cap_unit": ("cmim", {"w": f"{UNIT_UM}u", "l": f"{UNIT_UM}u"})}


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
    for (column, row), (side, _) in grid.core.items():
        if side == "n":
            low, high = sorted((strip, grid.plate_edge(row, row == 2)))
            rect(top, TM1, grid.middle(column) - BRIDGE / 2, low, grid.middle(column) + BRIDGE / 2, high)

    # p in TopMetal2 over its own rows, joined in the west band, so that it runs beside no vss TopMetal1
    bar = grid.west - BAND / 2
    low, high = grid.centre(1), grid.centre(4)
    rect(top, TM2, bar - WIDE / 2, low - WIDE / 2, bar + WIDE / 2, high + WIDE / 2)
    rect(top, TM2, bar - WIDE / 2, low - WIDE / 2, grid.middle(grid.columns - 2) + WIDE / 2, low + WIDE / 2)
    rect(top, TM2, bar - WIDE / 2, high - WIDE / 2, grid.exit, high + WIDE / 2)
    label(top, TM2, nets["tp_p"], grid.east + BAND, high - WIDE / 2, grid.exit, high + WIDE / 2)
    for (column, row), (side, _) in grid.core.items():
        if side == "p":
            x, y = grid.middle(column), grid.centre(row)
            vias(top, TOPVIA2, x - 3.0, y - 0.5, x + 3.0, y + 0.5, 0.9, 1.06)


def bottom_plates(top, grid, nets):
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
        rect(top, M3, bar - TRACK / 2, ends[0] - TRACK / 2, bar + TRACK / 2, ends[-1] + TRACK / 2)
        label(top, M4, nets[what], bar - TRACK / 2, ends[0] - TRACK / 2, bar + TRACK / 2, ends[0] + TRACK / 2)


def pair(top, unit, x, y, nets):
    grid = Grid(x, y)
    units_and_plane(top, unit, grid)
    shields_and_dummies(top, grid)
    summing_nodes(top, grid, nets)
    bottom_plates(top, grid, nets)
    return grid.box()


def capacitor_array(library):
    top = gdstk.Cell("capacitor_array")
    nets_a = {"tp_p": "a_tp_p", "tp_n": "a_tp_n", ("p", "cs"): "a_cs_p", ("n", "cs"): "a_cs_n",
              ("p", "cf"): "a_cf_p", ("n", "cf"): "a_cf_n"}
    nets_b = {"tp_p": "b_tp_p", "tp_n": "b_tp_n", ("p", "cs"): "b_cs_p", ("n", "cs"): "b_cs_n",
              ("p", "cf"): "outp", ("n", "cf"): "outn"}

    # pair b below pair a, their vss planes abutting
    box_b = pair(top, library["cap_unit"], 0.0, 0.0, nets_b)
    box_a = pair(top, library["cap_unit"], 0.0, box_b[3] - box_b[1], nets_a)

    # vdd has no device here, but the schematic has it as a port
    label(top, M5, "vss", box_b[0], box_b[3] - 1.0, box_b[0] + 2.0, box_b[3] + 1.0)
    rect(top, M4, box_a[0] - 4.0, box_a[3] - 2.0, box_a[0] - 2.0, box_a[3])
    label(top, M4, "vdd", box_a[0] - 4.0, box_a[3] - 2.0, box_a[0] - 2.0, box_a[3])
    return top


def main():
    if "--devices" in sys.argv:
        for name, (pcell, params) in devices().items():
            print(name, pcell, " ".join(f"{key}={value}" for key, value in params.items()))
        return

    library = gdstk.Library("oshcyc", unit=1e-6, precision=1e-9)
    for name in devices():
        cells = {cell.name: cell for cell in gdstk.read_gds(BUILD / f"{name}.gds").cells}
        library.add(cells[name])
    top = capacitor_array(library)
    library.add(top)
    library.write_gds(BUILD / "capacitor_array.gds")
    print(f"{BUILD / 'capacitor_array.gds'}: {top.bounding_box()}")


if __name__ == "__main__":
    main()
