#!/usr/bin/env python3
"""Draw one side's DAC unit array, 16 x 16 cap_cmim units in common-centroid order with a ring of dummies."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

ACTIV, PSD, CONT, METAL1, VIA1 = (1, 0), (14, 0), (6, 0), (8, 0), (19, 0)
METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (36, 0), (129, 0), (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25

BITS = ["c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "cl"]
SIGNS = {"c7": "7", "c6": "6", "c5": "5", "c4": "4", "c3": "3", "c2": "2", "c1": "1", "c0": "0", "cl": "L"}
UNITS = 16

# unit cell, lower left at the origin
PITCH_X, PITCH_Y = 4.34, 4.5
MIM_BOX = (1.07, 1.55, 3.27, 3.75)
PLATE_BOX = (0.15, 0.15, 4.19, 4.35)
ISLAND_BOX = (0.38, 0.5, 3.96, 1.0)
CENTER_X, CENTER_Y = 2.17, 2.65
ARM = 1.64
# via4 keeps 0.81 um from the mim, which magic's rules ask of a bottom-plate contact (MIM.i)
VIA4_X = (1.77, 2.38)
VIA4_Y = 0.55
VIA3_Y = 0.75
CUT = 0.19
VMIM_SIZE = 0.42
INNER = VMIM_SIZE / 2 + 0.42
STRIP_WIDTH = 0.2
STRIP_SPAN = (0.53, 3.81)

# vss shield on Metal4 under the gaps between plates
SHIELD_BANDS = [(0.0, 0.26), (4.15, PITCH_Y)]
SHIELD_COLUMNS = [(0.0, 0.17), (4.17, PITCH_X)]

# rings and buses outside the field
RING_GAP, RING_WIDTH = 0.3, 2.0
BUS_TOP, BUS_WIDTH, BUS_PITCH = -3.2, 0.6, 1.6
LEAD = 4.0


def quadrant_ranks():
    """An 8 x 8 ordered-dither matrix, so that every bit's share of a quadrant is spread over it."""
    ranks = [[0]]
    while len(ranks) < 8:
        size = len(ranks)
        grown = [[0] * 2 * size for _ in range(2 * size)]
        for row in range(size):
            for column in range(size):
                base = 4 * ranks[row][column]
                grown[row][column] = base
                grown[row][column + size] = base + 2
                grown[row + size][column] = base + 3
                grown[row + size][column + size] = base + 1
        ranks = grown
    return ranks


def placement():
    """Bit of each unit, [row][column] with row 0 at the bottom."""
    # a unit beside the dummies couples about 0.03 fF less to the top plate, so every bit
    # gets a share of the outer ring in proportion to its units, and c7 takes the corner,
    # which has dummies on two sides
    shares = [("c7", 32, 7), ("c6", 16, 4), ("c5", 8, 2), ("c4", 4, 1), ("c3", 2, 1), ("c2", 1, 0)]
    ranks = quadrant_ranks()
    half = UNITS // 2
    grid = [[None] * UNITS for _ in range(UNITS)]

    # quadrant cells in rank order, the outer ring and the rest apart
    cells = sorted((ranks[row][half - 1 - column], row, column) for row in range(half) for column in range(half))
    outer = [(row, column) for _, row, column in cells if row == 0 or column == 0]
    outer.sort(key=lambda cell: cell != (0, 0))
    inner = [(row, column) for _, row, column in cells if row and column]
    bits = {}
    for bit, count, on_ring in shares:
        bits.update(zip(outer[:on_ring], [bit] * on_ring))
        bits.update(zip(inner[:count - on_ring], [bit] * (count - on_ring)))
        outer, inner = outer[on_ring:], inner[count - on_ring:]

    # quadrants mirrored about both axes, the last inner cell at the centre
    for (row, column), bit in bits.items():
        for r, c in ((row, column), (row, UNITS - 1 - column), (UNITS - 1 - row, column),
                     (UNITS - 1 - row, UNITS - 1 - column)):
            grid[r][c] = bit

    # the four centre units: c1 on one diagonal, c0 and cl on the other
    grid[half - 1][half - 1] = grid[half][half] = "c1"
    grid[half - 1][half] = "c0"
    grid[half][half - 1] = "cl"
    return grid


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strips(grid):
    """x of each bit's strip under each column, in the cell, spread over the plate.

    A column carries only the strips of the bits that it holds, and no strip
    runs beside another at minimum space, because the coupling between
    bottom plates loads the small bits' drivers.
    """
    found = {}
    for column in range(UNITS):
        held = [bit for bit in BITS if any(row[column] == bit for row in grid)]
        low, high = STRIP_SPAN
        step = (high - low) / (len(held) - 1) if len(held) > 1 else 0
        for index, bit in enumerate(held):
            found[column, bit] = round(low + index * step, 2) if len(held) > 1 else CENTER_X
    return found


def unit(cell, x0, y0):
    """Plate, MIM and bottom-plate island shared by every unit and dummy."""
    rect(cell, MIM, x0 + MIM_BOX[0], y0 + MIM_BOX[1], x0 + MIM_BOX[2], y0 + MIM_BOX[3])
    rect(cell, METAL5, x0 + PLATE_BOX[0], y0 + PLATE_BOX[1], x0 + PLATE_BOX[2], y0 + PLATE_BOX[3])
    rect(cell, METAL4, x0 + ISLAND_BOX[0], y0 + ISLAND_BOX[1], x0 + ISLAND_BOX[2], y0 + ISLAND_BOX[3])
    for x in VIA4_X:
        rect(cell, VIA4, x0 + x, y0 + VIA4_Y, x0 + x + CUT, y0 + VIA4_Y + CUT)
    for low, high in SHIELD_BANDS:
        rect(cell, METAL4, x0, y0 + low, x0 + PITCH_X, y0 + high)
    for low, high in SHIELD_COLUMNS:
        rect(cell, METAL4, x0 + low, y0, x0 + high, y0 + PITCH_Y)


def active(cell, x0, y0, strip):
    square(cell, VMIM, x0 + CENTER_X, y0 + CENTER_Y, VMIM_SIZE)
    square(cell, TOPMETAL1, x0 + CENTER_X, y0 + CENTER_Y, 2.0)
    square(cell, TOPVIA2, x0 + CENTER_X, y0 + CENTER_Y, 0.9)
    rect(cell, TOPMETAL2, x0, y0 + CENTER_Y - 1.0, x0 + PITCH_X, y0 + CENTER_Y + 1.0)

    # bottom plate down to its own bit's strip
    x = x0 + strip
    rect(cell, VIA3, x - CUT / 2, y0 + VIA3_Y, x + CUT / 2, y0 + VIA3_Y + CUT)


def dummy(cell, x0, y0, dx, dy, field):
    """Top plate on a stub out to the vss ring, bottom plate onto the shield."""
    offset = MIM_BOX[2] - MIM_BOX[0] - 2 * 0.36 - VMIM_SIZE
    x, y = x0 + CENTER_X + dx * offset / 2, y0 + CENTER_Y + dy * offset / 2
    square(cell, VMIM, x, y, VMIM_SIZE)
    left, right, bottom, top = field
    low_x, high_x, low_y, high_y = x - ARM / 2, x + ARM / 2, y - ARM / 2, y + ARM / 2

    # the inner edge stays near its via to keep TopMetal1 space to the active pads
    low_x, high_x = (low_x, x + INNER) if dx < 0 else (x - INNER, high_x) if dx > 0 else (low_x, high_x)
    low_y, high_y = (low_y, y + INNER) if dy < 0 else (y - INNER, high_y) if dy > 0 else (low_y, high_y)
    if dx:
        low_x, high_x = (left - RING_GAP, high_x) if dx < 0 else (low_x, right + RING_GAP)
    if dy:
        low_y, high_y = (bottom - RING_GAP, high_y) if dy < 0 else (low_y, top + RING_GAP)
    rect(cell, TOPMETAL1, low_x, low_y, high_x, high_y)
    rect(cell, METAL4, x0 + CENTER_X - 0.3, y0 + SHIELD_BANDS[0][1] - 0.01, x0 + CENTER_X + 0.3, y0 + ISLAND_BOX[1] + 0.01)


def ring(cell, field):
    left, right, bottom, top = field
    inner = (left - RING_GAP, bottom - RING_GAP, right + RING_GAP, top + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (inner[0], outer[1], inner[2], inner[1]), (inner[0], inner[3], inner[2], outer[3])]
    for side in sides:
        for layer in (TOPMETAL1, METAL5, METAL4):
            rect(cell, layer, *side)

    # vias along the middle of each side
    for x0, y0, x1, y1 in sides:
        along_x = x1 - x0 > y1 - y0
        length = (x1 - x0) if along_x else (y1 - y0)
        middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
        for step in range(1, int(length / 2.0)):
            at = (x0 if along_x else y0) + 2.0 * step
            square(cell, TOPVIA1, *((at, middle) if along_x else (middle, at)), 0.42)
            square(cell, VIA4, *((at, middle) if along_x else (middle, at)), CUT)

    # shield reaches the Metal4 ring
    rect(cell, METAL4, inner[0], inner[1], left, top + RING_GAP)
    rect(cell, METAL4, right, inner[1], inner[2], inner[3])
    rect(cell, METAL4, left, inner[1], right, bottom)
    rect(cell, METAL4, left, top, right, inner[3])
    return outer


def substrate_tie(cell, outer, bottom):
    """p+ ring under the Metal4 ring, so that the substrate is vss."""
    width, gap = 1.0, 0.6
    x0, x1, y0, y1 = outer[0] - gap - width, outer[2] + gap + width, bottom - gap - width, outer[3] + gap + width
    sides = [(x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1), (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1)]
    for low_x, low_y, high_x, high_y in sides:
        rect(cell, ACTIV, low_x, low_y, high_x, high_y)
        rect(cell, METAL1, low_x, low_y, high_x, high_y)
        rect(cell, PSD, low_x - 0.3, low_y - 0.3, high_x + 0.3, high_y + 0.3)
        along_x = high_x - low_x > high_y - low_y
        start, stop = (low_x, high_x) if along_x else (low_y, high_y)
        middle = (low_y + high_y) / 2 if along_x else (low_x + high_x) / 2
        for step in range(int((stop - start - 2 * width) / 0.5) + 1):
            at = start + width + 0.5 * step
            square(cell, CONT, *((at, middle) if along_x else (middle, at)), 0.16)

    # up to Metal4 on the three sides that the buses leave free
    for low_x, low_y, high_x, high_y in ((x0, outer[1], outer[0], y1), (outer[2], outer[1], x1, y1), (x0, outer[3], x1, y1)):
        rect(cell, METAL4, low_x, low_y, high_x, high_y)
    stacks = [(x0 + width / 2, y) for y in range(round(outer[1]) + 1, round(y1) - 1, 2)]
    stacks += [(x1 - width / 2, y) for y in range(round(outer[1]) + 1, round(y1) - 1, 2)]
    stacks += [(x, y1 - width / 2) for x in range(round(x0) + 2, round(x1) - 1, 2)]
    for x, y in stacks:
        for layer in (VIA1, VIA2, VIA3):
            square(cell, layer, x, y, CUT)
        for layer in (METAL2, METAL3):
            square(cell, layer, x, y, 0.5)


def draw(grid):
    library = gdstk.Library("lentriadc", unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac_unit_array")
    count = UNITS + 2
    field = (0.0, count * PITCH_X, 0.0, count * PITCH_Y)
    outer = ring(cell, field)
    place = strips(grid)

    # units and dummies
    for row in range(count):
        for column in range(count):
            x0, y0 = column * PITCH_X, row * PITCH_Y
            unit(cell, x0, y0)
            dx = -1 if column == 0 else 1 if column == count - 1 else 0
            dy = -1 if row == 0 else 1 if row == count - 1 else 0
            if dx or dy:
                dummy(cell, x0, y0, dx, dy, field)
            else:
                bit = grid[row - 1][column - 1]
                active(cell, x0, y0, place[column - 1, bit])

    # strips from the highest unit of their bit down to their own bus below the ring
    bus_y = {bit: BUS_TOP - index * BUS_PITCH for index, bit in enumerate(BITS)}
    reach = {bit: 0.0 for bit in BITS}
    for (column, bit), strip in place.items():
        x = (column + 1) * PITCH_X + strip
        highest = max(row for row in range(UNITS) if grid[row][column] == bit) + 1
        low = bus_y[bit] - BUS_WIDTH / 2 + 0.1
        rect(cell, METAL3, x - STRIP_WIDTH / 2, low - 0.05, x + STRIP_WIDTH / 2, highest * PITCH_Y + ISLAND_BOX[3])
        rect(cell, VIA2, x - CUT / 2, low, x + CUT / 2, low + CUT)
        reach[bit] = max(reach[bit], x + 0.5)

    # buses and ports
    bus_left = outer[0] - LEAD
    for bit, y in bus_y.items():
        rect(cell, METAL2, bus_left, y - BUS_WIDTH / 2, reach[bit], y + BUS_WIDTH / 2)
        cell.add(gdstk.Label(bit, (bus_left + 0.5, y), layer=METAL2[0], texttype=LABEL))
    substrate_tie(cell, outer, min(bus_y.values()) - BUS_WIDTH / 2)
    cell.add(gdstk.Label("vss", (outer[0] + 1.0, (outer[1] + outer[3]) / 2), layer=TOPMETAL1[0], texttype=LABEL))

    # rows joined over one centre column
    x = (UNITS // 2) * PITCH_X + CENTER_X
    rect(cell, TOPMETAL2, x - 1.0, PITCH_Y + CENTER_Y - 1.0, x + 1.0, outer[3] + LEAD)
    cell.add(gdstk.Label("top", (x, outer[3] + LEAD - 1.0), layer=TOPMETAL2[0], texttype=LABEL))
    return library


def write_map(grid, path):
    lines = ["# generated by layout/dac_unit_array.py, bit of each unit seen from above, d for a dummy"]
    ring_row = " ".join(["d"] * (UNITS + 2))
    lines.append(ring_row)
    for row in reversed(grid):
        lines.append(" ".join(["d", *(SIGNS[bit] for bit in row), "d"]))
    lines.append(ring_row)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--map", type=Path, help="also write the placement map here")
    options = parser.parse_args()

    grid = placement()
    counts = {bit: sum(row.count(bit) for row in grid) for bit in BITS}
    expected = {"c7": 128, "c6": 64, "c5": 32, "c4": 16, "c3": 8, "c2": 4, "c1": 2, "c0": 1, "cl": 1}
    if counts != expected:
        raise SystemExit(f"placement gives {counts}")

    options.out.mkdir(parents=True, exist_ok=True)
    draw(grid).write_gds(options.out / "dac_unit_array.gds")
    write_map(grid, options.out / "dac_unit_array.map")
    if options.map:
        write_map(grid, options.map)


if __name__ == "__main__":
    main()
