#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cdac_array.py    unit-capacitor array of both CDAC sides
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from cdac_netlist import CX_UNITS, half_units  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac_array.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "capm": (89, 44),
    "via3": (70, 44), "met4": (71, 20), "boundary": (235, 4),
}
TEXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------------

UNIT     = 1000    # capm side, w = l = 1 um
STRIP    = 1280    # met3 strip, capm and its border
SLOT     = 1840    # unit pitch along a strip, capm.1 + capm.2a
ROW      = 2480    # strip pitch, capm.3 twice + capm.2b
BORDER   = 140     # met3 around capm
REACH    = 600     # met3 beyond both end units of a segment
LONE     = 400     # met3 beyond a lone unit's far end
CUT      = 200     # via2 and via3
COLUMN   = 800     # met4 top-plate column
TRACK    = 280     # met2 exit, via2 pad height
LINES    = (175, 875)         # exit centres above a strip's lower edge
SHIELDS  = ((-255, -115), (455, 595), (1155, 1295))   # VSS met2 beside them
RAIL     = 1000    # VSS met3 rail
RAIL_GAP = 600     # end dummy capm to rail
BUS      = 400     # bottom-plate met3 bus
BUS_PITCH = 700
PATCH    = 400     # dummy met4 tie

# ----------------------------------------------------------------------------
# Grid of one side
# ----------------------------------------------------------------------------

# Slot columns 0 and 40 hold Cx at the row ends. The gap columns are empty in
# every row and carry no met4, so a met2 exit that passes under one sees no
# top plate above it. Column 20 is the centre column.
WIDTH   = 41
ROWS    = 59
MIDDLE  = ROWS // 2
CENTRE  = WIDTH // 2
GAPS    = {1, 10, 19, 21, 30, 39}
CELLS   = {"L1": range(2, 10), "L2": range(11, 19), "R1": range(22, 30), "R2": range(31, 39)}
GAP, HOLE, CX = "gap", "hole", "cx"

# Lower-half rows 1 to 28 from the outer edge inward: the net of the four
# cells (L1 L2 R1 R2) and the centre column's unit. A row whose two halves
# hold one net carries a unit of another net in the centre column, because a
# lone Cx unit there would have no way to VSS.
ROW_PLAN = [
    ("cx", None), ("cx", None), ("cx", None), ("boostb", "c4b"), ("cx", None), ("boosta", "c4b"),
    ("cx", None), ("boostb", "c4b"), ("cx", None), ("boosta", "c4b"), ("cx", None), ("boostb", "c4a"),
    ("cx", None), ("boosta", "c4a"), ("c6b", None), ("boostb", "c4a"), ("cx", None), ("boosta", "c4a"),
    ("c5", None), ("c8b", "c3b"), ("cx", "c3b"), ("c8a", "c3a"), ("c6a", None), ("c8b", "c3a"),
    ("cx", "c0b"), ("c8a", "c2b"), ("c7b", "c2a"), ("c7a", "c1a"),
]
ROW_CELLS = {
    "c6a": {"L1": "c6a", "L2": "c6a"},
    "c6b": {"L1": "c6b", "L2": "c6b"},
    "c5":  {"L1": "c5a", "L2": "c5b"},
}
# Above the centre row the singles differ from the mirror image
CENTRE_UPPER = {MIDDLE + 1: "c1b", MIDDLE + 4: CX}

GROUPS = half_units()


def plan():
    grid = [[GAP if col in GAPS else CX for col in range(WIDTH)] for _ in range(ROWS)]
    for row, (kind, centre) in enumerate(ROW_PLAN, start=1):
        cells = ROW_CELLS.get(kind, {cell: kind for cell in CELLS})
        for cell, cols in CELLS.items():
            for col in cols:
                grid[row][col] = cells.get(cell, CX)
        grid[row][CENTRE] = centre or CX

    # point mirror into the upper half
    for row in range(MIDDLE):
        for col in range(WIDTH):
            grid[ROWS - 1 - row][WIDTH - 1 - col] = grid[row][col]
    grid[MIDDLE][CENTRE] = "c0a"
    for row, net in CENTRE_UPPER.items():
        grid[row][CENTRE] = net

    # Cx above its netlist count leaves holes in pairs in all-Cx rows, so
    # the VSS strip runs on under every hole
    surplus = sum(row.count(CX) for row in grid) - CX_UNITS
    if surplus < 0 or surplus % 2:
        sys.exit(f"cdac_array: the grid holds Cx {surplus:+d} against CX_UNITS = {CX_UNITS}")
    plain = [row for row in range(MIDDLE) if all(net in (CX, GAP) for net in grid[row] + grid[ROWS - 1 - row])]
    spots = [(row, CENTRE) for row in plain] + [(row, col) for col in (14, 6) for row in plain]
    for row, col in spots:
        if surplus and grid[row][col] == CX:
            grid[row][col] = grid[ROWS - 1 - row][WIDTH - 1 - col] = HOLE
            surplus -= 2
    if surplus:
        sys.exit(f"cdac_array: {surplus} Cx units left over after the holes")
    return grid


def check(grid):
    counts = {}
    for row in range(ROWS):
        for col in range(WIDTH):
            counts.setdefault(grid[row][col], []).append((row, col))
    for net, units in GROUPS.items():
        drawn = len(counts.get(net, []))
        if drawn != units:
            sys.exit(f"cdac_array: {net} drawn with {drawn} units, the netlist has {units}")
        if units > 1:
            rows = sum(row - MIDDLE for row, _ in counts[net])
            cols = sum(col - CENTRE for _, col in counts[net])
            if rows or cols:
                sys.exit(f"cdac_array: centroid of {net} off the centre by {cols} columns, {rows} rows")
    drawn = len(counts[CX])
    if drawn != CX_UNITS:
        sys.exit(f"cdac_array: Cx drawn with {drawn} units, CX_UNITS is {CX_UNITS}")
    return counts


def segments(line):
    """Runs of one strip net along a row. VSS strips run on across gap
    columns; a bottom plate stops at every gap column, so that every
    segment of a bit has the same two ends."""
    runs = []
    for col, net in enumerate(line):
        if net == GAP:
            if runs and runs[-1][0] != CX:
                runs.append([GAP, col, col])
            continue
        strip = CX if net == HOLE else net
        if runs and runs[-1][0] == strip:
            runs[-1][2] = col
        else:
            runs.append([strip, col, col])
    return [run for run in runs if run[0] != GAP]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cdac_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(layer, x, y, width, height):
    rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))


def via2(x, y):
    centred("via2", x, y, CUT, CUT)
    centred("met2", x, y, CUT + 170, TRACK)


def via3(x, y):
    centred("via3", x, y, CUT, CUT)


# Side geometry, P side in its own x, M side mirrored about x = 0 later
X_END    = -UNIT // 2 - RAIL_GAP - RAIL // 2     # centre of the inner end dummy
X_RAIL   = -(WIDTH + 1) * SLOT + X_END - UNIT // 2 - RAIL_GAP - RAIL // 2
Y_BOTTOM = -ROW - 1000
Y_TOP    = ROWS * ROW + STRIP
BAR      = (-1040, -240)
DUMMY_M4 = 600


def x_of(col):
    return X_END - (WIDTH - col) * SLOT


def y_of(row):
    return row * ROW


def capm(x, row):
    centred("capm", x, y_of(row) + STRIP // 2, UNIT, UNIT)
    via3(x, y_of(row) + STRIP // 2)


def bus_x(number):
    return X_RAIL - RAIL // 2 - 300 - BUS // 2 - number * BUS_PITCH


def draw_side(grid, prefix, top_plate):
    nets = list(GROUPS)
    reach = {}

    # units and met4 columns
    for row in range(ROWS):
        for col in range(WIDTH):
            if grid[row][col] not in (GAP, HOLE):
                capm(x_of(col), row)
    y_column_top = y_of(ROWS - 1) + STRIP // 2 + 300
    for col in range(WIDTH):
        if col not in GAPS:
            rect("met4", x_of(col) - COLUMN // 2, BAR[0], x_of(col) + COLUMN // 2, y_column_top)
    rect("met4", x_of(0) - COLUMN // 2, BAR[0], x_of(WIDTH - 1) + COLUMN // 2, BAR[1])

    # top-plate exit down through the bottom dummy row
    x_exit = x_of(WIDTH - 1)
    rect("met4", x_exit - COLUMN // 2, Y_BOTTOM, x_exit + COLUMN // 2, BAR[1])
    label("met4", x_exit, Y_BOTTOM + 200, top_plate)

    # strips, met2 exits and the end dummies
    x_left = X_RAIL
    x_right = 0
    x_join = x_of(WIDTH - 1) + SLOT // 2
    for row in range(ROWS):
        y = y_of(row)
        vias = {}
        # A lone unit in the centre column has no neighbour column of met4,
        # so its far end is shortened until its top-plate coupling per unit
        # equals that of an 8-unit segment in the Magic extraction.
        for net, first, last in segments(grid[row]):
            left = x_of(first) - UNIT // 2 - BORDER
            right = x_of(last) + UNIT // 2 + (BORDER if net == CX else LONE if first == last else REACH)
            if first == 0:
                left = x_left
            if last == WIDTH - 1:
                right = x_right
            if net != CX:
                left = x_of(first) - UNIT // 2 - REACH
                vias.setdefault(net, []).append(x_of(first) - UNIT // 2 - 350)
            elif first != 0 and last != WIDTH - 1:
                sys.exit(f"cdac_array: Cx in row {row} from column {first} to {last} has no way to VSS")
            rect("met3", left, y, right, y + STRIP)
        if len(vias) > len(LINES):
            sys.exit(f"cdac_array: row {row} needs {len(vias)} met2 exits, it has room for {len(LINES)}")

        # each exit runs between VSS lines, which keep the top plate's
        # fringe field off it where it passes under other nets
        for y_line, net in zip(LINES, sorted(vias, key=lambda net: min(vias[net]))):
            x_bus = bus_x(nets.index(net))
            rect("met2", x_bus - 185, y + y_line - TRACK // 2, max(vias[net]) + 185, y + y_line + TRACK // 2)
            for x_cut in vias[net] + [x_bus]:
                via2(x_cut, y + y_line)
            reach[net] = max(reach.get(net, Y_BOTTOM), y + y_line + 300)
        if vias:
            for low, high in SHIELDS:
                rect("met2", X_RAIL - RAIL // 2, y + low, x_join + 185, y + high)
            rect("met2", x_join - 185, y + SHIELDS[0][0], x_join + 185, y + SHIELDS[-1][1])
            centred("via2", x_join, y + STRIP // 2, CUT, CUT)

        for col, outward in ((-1, -1), (WIDTH, 1)):
            x = x_of(col)
            capm(x, row)
            x_tie = x + outward * (UNIT // 2 + 300)
            via3(x_tie, y + STRIP // 2)
            rect("met4", x - outward * 165, y + STRIP // 2 - PATCH // 2, x_tie + outward * 165, y + STRIP // 2 + PATCH // 2)

    # dummy rows below and above, top plates joined in met4
    for row in (-1, ROWS):
        y = y_of(row)
        rect("met3", x_left, y, x_right, y + STRIP)
        pieces = [range(-1, WIDTH - 1), range(WIDTH, WIDTH + 1)] if row < 0 else [range(-1, WIDTH + 1)]
        for piece in pieces:
            for col in piece:
                capm(x_of(col), row)
                via3(x_of(col) + SLOT // 2 if col < WIDTH else x_of(col) + UNIT // 2 + 300, y + STRIP // 2)
            x_first = x_of(piece[0])
            x_last = x_of(piece[-1]) + (SLOT // 2 if piece[-1] < WIDTH else UNIT // 2 + 300)
            if piece[0] == -1:
                via3(x_first - UNIT // 2 - 300, y + STRIP // 2)
                x_first -= UNIT // 2 + 300
            rect("met4", x_first - 165, y + STRIP // 2 - DUMMY_M4 // 2, x_last + 165, y + STRIP // 2 + DUMMY_M4 // 2)

    # VSS rails and bottom-plate buses
    rect("met3", X_RAIL - RAIL // 2, Y_BOTTOM, X_RAIL + RAIL // 2, Y_TOP)
    for number, net in enumerate(nets):
        x = bus_x(number)
        rect("met3", x - BUS // 2, Y_BOTTOM, x + BUS // 2, reach[net])
        label("met3", x, Y_BOTTOM + 200, f"{prefix}_{net}")


# ----------------------------------------------------------------------------
# Both sides
# ----------------------------------------------------------------------------

grid = plan()
counts = check(grid)

draw_side(grid, "p", "vdacp")

# M side as the mirror image about the axis
for layer in index.values():
    shapes = top.shapes(layer)
    for box in [shape.box for shape in shapes.each()]:
        shapes.insert(box.transformed(db.Trans.M90))
for layer in (TEXT["met3"], TEXT["met4"]):
    shapes = top.shapes(layout.layer(*layer))
    for text in [shape.text for shape in shapes.each()]:
        name = "vdacm" if text.string == "vdacp" else "m_" + text.string[2:]
        shapes.insert(db.Text(name, db.Trans(db.Point(-text.x, text.y))))

# VSS rail on the axis, with met4 over it between the two top plates
rect("met3", -RAIL // 2, Y_BOTTOM, RAIL // 2, Y_TOP)
rect("met4", X_END + UNIT // 2 + 300, y_of(-1), -X_END - UNIT // 2 - 300, Y_TOP)
for row in range(-1, ROWS + 1):
    via3(0, y_of(row) + STRIP // 2)
label("met3", 0, Y_BOTTOM + 200, "VSS")

bbox = top.bbox()
rect("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
top.transform(db.Trans(db.Vector(-bbox.left, -bbox.bottom)))

print(f"cdac_array: {WIDTH} x {ROWS} slots a side, Cx {len(counts[CX])}, holes {len(counts.get(HOLE, []))},"
      f" {bbox.width() / 1000:.2f} um x {bbox.height() / 1000:.2f} um = {bbox.width() * bbox.height() / 1e6:.0f} um2")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
