#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator.py    comparator core layout in klayout.db
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap":  (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc":  (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li":    (67, 20), "mcon": (67, 44), "met1": (68, 20), "via":  (68, 44),
    "met2":  (69, 20), "via2": (69, 44), "met3": (70, 20), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ----------------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------------

CUT      = 170     # licon and mcon
PITCH    = 340     # licon pitch
MPITCH   = 360     # mcon pitch
SD       = 290     # contacted source or drain between two gates
ENDCAP   = 130
IMPLANT  = 125
WELL     = 180
LANE     = 300     # met2 lane width
TRACK    = 500     # met2 track width over the input pair

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
regions = {kind: db.Region() for kind in ("ndiff", "pdiff", "ptap", "ntap", "npc")}


def rect(layer, x1, y1, x2, y2):
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if layer in regions:
        regions[layer].insert(box)
        layer = {"ndiff": "diff", "pdiff": "diff", "ptap": "tap", "ntap": "tap"}.get(layer, layer)
        if layer == "npc":
            return
    top.shapes(index[layer]).insert(box)


def centred(layer, x, y, width, height):
    rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def wire(layer, x1, y1, x2, y2, width):
    half = width // 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def mcon(x, y):
    centred("mcon", x, y, CUT, CUT)
    centred("li", x, y, CUT, 340)
    centred("met1", x, y, 290, 290)


def via1(x, y):
    centred("via", x, y, 150, 150)
    centred("met1", x, y, 320, 320)
    centred("met2", x, y, 320, 320)


def via2(x, y):
    centred("via2", x, y, 200, 200)
    centred("met2", x, y, 370, 370)
    centred("met3", x, y, 500, 500)


def gate_contact(x, y, metal=True):
    centred("poly", x, y, 270, 330)
    centred("licon", x, y, CUT, CUT)
    centred("li", x, y, CUT, 340)
    centred("npc", x, y, 370, 370)
    if metal:
        mcon(x, y)


def gate_via(x, y):
    gate_contact(x, y)
    via1(x, y)


# Contacted strip from y1 to y2, with met1 over all of it (metal True) or over
# the windows that metal lists
def column(x, y1, y2, metal):
    count = max(1, (y2 - y1 - 120 + CUT) // PITCH)
    span = count * PITCH - CUT
    start = y1 + (y2 - y1 - span) // 2
    for k in range(count):
        centred("licon", x, start + k * PITCH + CUT // 2, CUT, CUT)
    low, high = start - 85, start + span + 85
    rect("li", x - 85, low, x + 85, high)
    if not metal:
        return
    for low, high in ([(low, high)] if metal is True else metal):
        count = max(1, (high - low + 190) // MPITCH)
        span = count * MPITCH - 190
        first = low + (high - low - span) // 2
        for k in range(count):
            centred("mcon", x, first + k * MPITCH + CUT // 2, CUT, CUT)
        bottom, roof = first - 60, first + span + 60
        if roof - bottom < 370:
            middle = (bottom + roof) // 2
            bottom, roof = middle - 185, middle + 185
        rect("met1", x - 115, bottom, x + 115, roof)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

# Fingers from left to right on one diffusion with its lower left corner at
# (x, y). A strip whose metal entry is None is a series node, left uncontacted.
def mos(kind, x, y, width, lengths, widths=None, metal=None, below=ENDCAP, above=ENDCAP):
    count = len(lengths)
    widths = widths or [SD] * (count + 1)
    metal = metal or [False] * (count + 1)
    below = below if isinstance(below, list) else [below] * count
    above = above if isinstance(above, list) else [above] * count
    strips, gates, edge = [], [], x
    for k in range(count + 1):
        if k == 0:
            centre = edge + 145
        elif k == count:
            centre = edge + widths[k] - 145
        else:
            centre = edge + widths[k] // 2
        strips.append(centre)
        edge += widths[k]
        if k < count:
            gates.append((edge, edge + lengths[k]))
            rect("poly", edge, y - below[k], edge + lengths[k], y + width + above[k])
            edge += lengths[k]
    rect("ndiff" if kind == "n" else "pdiff", x, y, edge, y + width)
    for k, centre in enumerate(strips):
        if metal[k] is not None:
            column(centre, y, y + width, metal[k])
    return strips, gates


def tap_strip(kind, x1, y1, x2, y2):
    rect("ptap" if kind == "p" else "ntap", x1, y1, x2, y2)
    rect("li", x1, y1, x2, y2)
    rect("met1", x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    for step, cut in ((PITCH, "licon"), (MPITCH, "mcon")):
        count = (length - 240 + step - CUT) // step
        start = (length - (count * step - (step - CUT))) // 2
        for k in range(count):
            along = start + k * step + CUT // 2
            if horizontal:
                centred(cut, x1 + along, (y1 + y2) // 2, CUT, CUT)
            else:
                centred(cut, (x1 + x2) // 2, y1 + along, CUT, CUT)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

HALF   = 6200      # half width of the cell about its axis
RING   = 410       # tap strip width
Y_TAIL = 1240      # tail device
Y_ROW0 = 2900      # lower row of the input pair
FINGER = 6000      # input pair finger width
Y_ROW1 = 11760     # upper row of the input pair
Y_TAPS = 18600     # tap strip between the pair and the latch
Y_NROW = 19410     # latch NMOS
Y_PROW = 23610     # latch PMOS
Y_VDD  = 25910     # supply tap between the latch and the logic
Y_LOGP = 26620     # logic PMOS
Y_LOGN = 33670     # logic NMOS
Y_VSS  = 35970     # top ground tap

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

tap_strip("p", -HALF, 0, HALF, RING)
tap_strip("p", -HALF, Y_TAPS, HALF, Y_TAPS + RING)
tap_strip("p", -HALF, RING, -HALF + RING, Y_TAPS)
tap_strip("p", HALF - RING, RING, HALF, Y_TAPS)
tap_strip("n", -HALF, Y_VDD, HALF, Y_VDD + RING)
tap_strip("p", -HALF, Y_VSS, HALF, Y_VSS + RING)
rect("nwell", -HALF - WELL, Y_PROW - 200, HALF + WELL, Y_LOGP + 4000 + WELL)

# ground up both edges on met2, across the supply tap
for side in (-1, 1):
    x = side * (HALF - 150)
    wire("met2", x, 150, x, Y_VSS + 205, 300)
    for y in (205, Y_TAPS + 205, Y_VSS + 205):
        via1(x, y)

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

# Two fingers about the axis with the drain in the middle. The clock bar lies
# below them, well away from the pair drains, which its edge would otherwise
# kick unequally.
y_clock = RING + 465
strips, gates = mos("n", -935, Y_TAIL, 1000, [500, 500], metal=[False, True, False], below=530)
for x in (strips[0], strips[2]):
    rect("li", x - 85, RING - 100, x + 85, Y_TAIL + 100)
rect("poly", -1300, y_clock - 165, 1300, y_clock + 165)
for side in (-1, 1):
    gate_contact(side * 1150, y_clock)
    via1(side * 1150, y_clock)
    wire("met2", side * 1150, y_clock, side * 5550, y_clock, LANE)
    via2(side * 5550, y_clock)

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# Each row holds both devices as pairs of fingers, A A B B A A B B in the lower
# row and B B A A B B A A in the upper one, so both share one centroid and the
# drains are mirror images about the axis. The dummy fingers at the row ends
# have gate, source and drain on the tail.
PAIR_LENGTH = 500
PAIR_X = -4095
DRAIN_X = 4450    # met3 from each drain to its latch half
PATTERN = ["A", "A", "B", "B", "A", "A", "B", "B"]
drain_net = {"A": "drainp", "B": "drainn"}
gate_net = {"A": "inp", "B": "inn"}
tail_strips = [0, 1, 3, 5, 7, 9, 10]
channel = Y_ROW0 + FINGER + 200
lanes = {"inp": channel + 730, "inn": channel + 1530}

for row, y in enumerate((Y_ROW0, Y_ROW1)):
    pattern = [("B" if p == "A" else "A") if row else p for p in PATTERN]
    inward = [ENDCAP] + [530] * 8 + [ENDCAP]
    outward = [530] + [ENDCAP] * 8 + [530]
    below, above = (outward, inward) if row == 0 else (inward, outward)
    # met1 on the drains only where they meet their tracks, which keeps them light
    tracks = {"drainp": y + 2000, "drainn": y + 4000}
    metal = [True] * 11
    for k in (2, 4, 6, 8):
        middle = tracks[drain_net[pattern[k - 1]]]
        metal[k] = [(middle - 400, middle + 400)]
    strips, gates = mos("n", PAIR_X, y, FINGER, [PAIR_LENGTH] * 10, metal=metal,
                        below=below, above=above)

    # dummy gates to the outer tail strips
    for k in (0, 9):
        centre = (gates[k][0] + gates[k][1]) // 2
        cy = y - 365 if row == 0 else y + FINGER + 365
        centred("licon", centre, cy, CUT, CUT)
        centred("npc", centre, cy, 370, 370)
        mcon(centre, cy)
        outer = strips[0] if k == 0 else strips[10]
        wire("met1", centre, cy, outer, cy, 290)
        wire("met1", outer, cy, outer, y + FINGER // 2, 230)

    # Gate bars in the channel, one per finger pair. A bar whose lane lies
    # beyond the other input's lane is contacted over a finger, clear of the
    # stub that comes the other way from the facing row.
    bar_y = y + FINGER + 365 if row == 0 else y - 365
    for first in (1, 3, 5, 7):
        rect("poly", gates[first][0], bar_y - 165, gates[first + 1][1], bar_y + 165)
        net = gate_net[pattern[first - 1]]
        near = (net == "inp") == (row == 0)
        if near:
            x = strips[first + 1]
            gate_contact(x, bar_y)
            wire("met1", x, bar_y, x, lanes[net], 290)
            via1(x, lanes[net])
        else:
            finger = first if row == 0 else first + 1
            x = (gates[finger][0] + gates[finger][1]) // 2
            gate_contact(x, bar_y, metal=False)
            centred("mcon", x, bar_y, CUT, CUT)
            centred("met1", x, bar_y, 230, 290)
            wire("met1", x, bar_y, x, lanes[net], 230)
            centred("via", x, lanes[net], 150, 150)
            centred("met1", x, lanes[net], 260, 320)
            centred("met2", x, lanes[net], 260, 320)

    # met2 tracks over the row, each drain between two tail tracks
    for offset in (1000, 3000, 5000):
        wire("met2", strips[0], y + offset, strips[10], y + offset, TRACK)
        for k in tail_strips:
            via1(strips[k], y + offset)
    columns = {"drainp": [], "drainn": []}
    for k in (2, 4, 6, 8):
        columns[drain_net[pattern[k - 1]]].append(strips[k])
    wire("met2", -DRAIN_X, tracks["drainp"], max(columns["drainp"]), tracks["drainp"], TRACK)
    wire("met2", min(columns["drainn"]), tracks["drainn"], DRAIN_X, tracks["drainn"], TRACK)
    for name, xs in columns.items():
        for x in xs:
            via1(x, tracks[name])
    via2(-DRAIN_X, tracks["drainp"])
    via2(DRAIN_X, tracks["drainn"])
    if row == 0:
        label("met2", 0, y + 3000, "tail")
        label("met2", -4500, tracks["drainp"], "drainp")
        label("met2", 4500, tracks["drainn"], "drainn")

# tail strips run through the channel from row to row, and the middle one down to the tail device
pair_strips = [PAIR_X + 145 + k * (PAIR_LENGTH + SD) for k in range(11)]
for k in tail_strips:
    low = Y_TAIL + 100 if k == 5 else Y_ROW0 + 200
    rect("met1", pair_strips[k] - 115, low, pair_strips[k] + 115, Y_ROW1 + FINGER - 200)

for name, lane in lanes.items():
    wire("met2", pair_strips[1], lane, pair_strips[9], lane, 400)
    label("met2", pair_strips[1], lane, name)

# ----------------------------------------------------------------------------
# Latch halves, drawn left for the p side and mirrored for the n side
# ----------------------------------------------------------------------------

Y_GATE  = Y_NROW + 2000 + 365     # cross-coupled gate bar, outputs up to met3
Y_OUTER = Y_GATE + 480            # met2, latch node to its output inverter
Y_CROSS = Y_GATE + 960            # met2, latch node to the other half's gate
Y_RESET = Y_PROW - 395            # reset gate bar and clock lane
Y_TBAR  = Y_PROW - 245            # met1 joining the PMOS latch strips


def half(side, node, drain, out):
    def X(x):
        return side * x

    def box(layer, x1, y1, x2, y2):
        rect(layer, X(x1), y1, X(x2), y2)

    # cross-coupled NMOS, two fingers about the latch node
    box("ndiff", 900, Y_NROW, 2370, Y_NROW + 2000)
    box("poly", 1190, Y_NROW - ENDCAP, 1490, Y_PROW + 1000 + ENDCAP)
    box("poly", 1780, Y_NROW - ENDCAP, 2080, Y_PROW + 1000 + ENDCAP)
    for x in (1045, 1635, 2225):
        column(X(x), Y_NROW, Y_NROW + 2000, True)
    box("poly", 365, Y_GATE - 165, 2080, Y_GATE + 165)
    gate_contact(X(500), Y_GATE)

    # PMOS strip: cross-coupled pair, then both resets
    box("pdiff", 900, Y_PROW, 3250, Y_PROW + 1000)
    box("poly", 2370, Y_RESET - 165, 2520, Y_PROW + 1000 + ENDCAP)
    box("poly", 2810, Y_RESET - 165, 2960, Y_PROW + 1000 + ENDCAP)
    box("poly", 2370, Y_RESET - 165, 2960, Y_RESET + 165)
    for x, metal in ((1045, True), (1635, False), (2225, True), (2665, False), (3105, True)):
        column(X(x), Y_PROW, Y_PROW + 1000, metal)
    for x in (1635, 2665):
        box("li", x - 85, Y_PROW + 500, x + 85, Y_VDD + 100)
    gate_contact(X(2665), Y_RESET)
    via1(X(2665), Y_RESET)
    wire("met2", X(2665), Y_RESET, X(5550), Y_RESET, LANE)
    via2(X(5550), Y_RESET)
    wire("met3", X(5550), y_clock, X(5550), Y_RESET, 400)

    # output inverter
    box("ndiff", 3650, Y_NROW, 4380, Y_NROW + 500)
    box("pdiff", 3650, Y_PROW, 4380, Y_PROW + 2000)
    box("poly", 3940, Y_NROW - ENDCAP, 4090, Y_PROW + 2000 + ENDCAP)
    column(X(3795), Y_NROW, Y_NROW + 500, True)
    column(X(3795), Y_PROW, Y_PROW + 2000, True)
    column(X(4235), Y_NROW, Y_NROW + 500, False)
    column(X(4235), Y_PROW, Y_PROW + 2000, False)
    box("li", 4150, Y_TAPS + 100, 4320, Y_NROW + 300)
    box("li", 4150, Y_PROW + 1000, 4320, Y_VDD + 100)
    gate_contact(X(4015), Y_OUTER, metal=False)
    box("li", 3930, Y_OUTER - 85, 4500, Y_OUTER + 85)
    mcon(X(4500), Y_OUTER)
    via1(X(4500), Y_OUTER)

    # latch node: NMOS drain up to a bar under both PMOS drains
    box("met1", 1520, Y_NROW + 500, 1750, Y_TBAR + 145)
    box("met1", 930, Y_TBAR - 145, 2340, Y_TBAR + 145)
    for x in (1045, 2225):
        box("met1", x - 115, Y_TBAR, x + 115, Y_PROW + 500)
    wire("met2", X(4500), Y_OUTER, X(1635), Y_OUTER, LANE)
    via1(X(1635), Y_OUTER)

    # pair drain: met3 from the pair, met2 along the NMOS row, met1 up to its reset
    y_bus = Y_NROW + 1000
    wire("met3", X(DRAIN_X), Y_ROW0 + 2000, X(DRAIN_X), y_bus, 400)
    via2(X(DRAIN_X), y_bus)
    wire("met2", X(DRAIN_X), y_bus, X(1045), y_bus, TRACK)
    for x in (1045, 2225, 3105):
        via1(X(x), y_bus)
    box("met1", 2990, y_bus, 3220, Y_PROW + 500)
    label("met2", X(4500), y_bus, drain)

    # output up to the logic
    box("met1", 3680, Y_NROW + 250, 3910, Y_PROW + 1000)
    via1(X(3795), Y_GATE)
    via2(X(3795), Y_GATE)
    label("met3", X(3795), Y_GATE, out)

    # latch node up to the logic
    via1(X(1635), Y_CROSS)
    via2(X(1635), Y_CROSS)
    box("met2", 1450, Y_OUTER - 160, 1820, Y_CROSS)
    label("met3", X(1635), Y_CROSS, node)


half(-1, "latchp", "drainp", "outp")
half(1, "latchn", "drainn", "outn")

# Cross-coupling, on two tracks clear of the NMOS row, so that neither latch
# node passes nearer its own pair drain than the other
wire("met1", -500, Y_GATE, -500, Y_OUTER, 290)
via1(-500, Y_OUTER)
wire("met2", -500, Y_OUTER, 1635, Y_OUTER, LANE)
wire("met1", 500, Y_GATE, 500, Y_CROSS, 290)
via1(500, Y_CROSS)
wire("met2", -1635, Y_CROSS, 500, Y_CROSS, LANE)
label("met3", -5550, Y_RESET, "clk")

# ----------------------------------------------------------------------------
# Logic: NOR latch, valid NAND and delay inverters
# ----------------------------------------------------------------------------

P_TOP  = Y_LOGP + 4000
Y_JOIN = P_TOP + 400         # met1 joins and the delay inverters' gates
Y_IN   = Y_JOIN + 550        # met2 lanes from the latch
Y_DEC  = Y_IN + 550
Y_HOLD = Y_DEC + 550
Y_LAG  = Y_HOLD + 550        # delay2, across the NAND


# PMOS on the supply tap and NMOS under the ground tap, sharing their gates
def logic_gate(x_p, x_n, p_width, n_width, lengths, p_widths, n_widths, p_metal, n_metal):
    p_strips, gates = mos("p", x_p, Y_LOGP, p_width, lengths, p_widths, p_metal,
                          above=Y_LOGN - Y_LOGP - p_width)
    n_strips, _ = mos("n", x_n, Y_LOGN, n_width, lengths, n_widths, n_metal, below=ENDCAP)
    for x, metal in zip(p_strips, p_metal):
        if metal is False:
            rect("li", x - 85, Y_VDD + 100, x + 85, Y_LOGP + 300)
    for x, metal in zip(n_strips, n_metal):
        if metal is False:
            rect("li", x - 85, Y_LOGN + n_width - 300, x + 85, Y_VSS + 100)
    centres = [(a + b) // 2 for a, b in gates]
    return p_strips, n_strips, centres


def joined(x, y_low, y_high):
    rect("met1", x - 115, y_low, x + 115, y_high)


# NOR latch, hold side: PMOS VDD outp holdup dec hold, NMOS VSS outp hold dec VSS
p, n, g = logic_gate(-5580, -5580, 2000, 500, [150, 150], [290, 700, 500], [290, 700, 290],
                     [False, None, True], [False, True, False])
gate_via(g[0], Y_IN)
gate_via(g[1], Y_DEC)
joined(p[2], Y_LOGP + 1000, Y_JOIN + 145)
joined(n[1], Y_JOIN - 145, Y_LOGN + 250)
wire("met1", n[1], Y_JOIN, p[2], Y_JOIN, 290)
via1(n[1], Y_HOLD)
hold_x, dec_x = n[1], g[1]
wire("met2", -3795, Y_IN, g[0], Y_IN, LANE)
via2(-3795, Y_IN)
wire("met3", -3795, Y_GATE, -3795, Y_IN, 400)

# last two delay inverters, facing left: valid, then delay3
p, n, g = logic_gate(-3480, -3480, 1000, 500, [150], [500, 290], [500, 290], [True, False], [True, False])
delay3_gate = g[0]
joined(p[0], Y_LOGP + 500, Y_LOGN + 250)
label("met1", p[0], Y_JOIN, "valid")
gate_contact(g[0], Y_JOIN)
p, n, g = logic_gate(-2230, -2230, 1000, 500, [150], [500, 290], [500, 290], [True, False], [True, False])
joined(p[0], Y_LOGP + 500, Y_LOGN + 250)
wire("met1", p[0], Y_JOIN, delay3_gate, Y_JOIN, 290)
gate_via(g[0], Y_LAG)
delay2_gate = g[0]

# valid NAND: PMOS VDD latchp done latchn VDD, NMOS done latchp donedn latchn VSS,
# with its gates placed about the axis
p, n, g = logic_gate(-1000, -1000, 500, 2000, [150, 150], [500, 700, 500], [500, 700, 500],
                     [False, True, False], [True, None, False])
joined(p[1], Y_LOGP + 250, Y_JOIN + 145)
joined(n[0], Y_JOIN - 145, Y_LOGN + 1000)
gate_via(g[0], Y_IN)
gate_via(g[1], Y_IN)
wire("met2", -1635, Y_IN, g[0], Y_IN, LANE)
wire("met2", 1635, Y_IN, g[1], Y_IN, LANE)
for x in (-1635, 1635):
    via2(x, Y_IN)
    wire("met3", x, Y_CROSS, x, Y_IN, 400)
done_x = n[0]

# first two delay inverters: delay1, then delay2
p, n, g = logic_gate(1290, 1290, 1000, 500, [150], [290, 500], [290, 500], [False, True], [False, True])
wire("met1", done_x, Y_JOIN, g[0], Y_JOIN, 290)
gate_contact(g[0], Y_JOIN)
joined(p[1], Y_LOGP + 500, Y_LOGN + 250)
label("met1", p[1], Y_JOIN, "delay1")
delay1_x = p[1]
p, n, g = logic_gate(2540, 2540, 1000, 500, [150], [290, 500], [290, 500], [False, True], [False, True])
wire("met1", delay1_x, Y_JOIN, g[0], Y_JOIN, 290)
gate_contact(g[0], Y_JOIN)
joined(p[1], Y_LOGP + 500, Y_LOGN + 250)
via1(p[1], Y_LAG)
wire("met2", p[1], Y_LAG, delay2_gate, Y_LAG, LANE)
label("met2", p[1], Y_LAG, "delay2")

# NOR latch, dec side: PMOS dec hold decup outn VDD, NMOS VSS hold dec outn VSS
p, n, g = logic_gate(3790, 3970, 4000, 500, [150, 150], [470, 700, 290], [290, 700, 290],
                     [True, None, False], [False, True, False])
gate_via(g[0], Y_HOLD)
gate_via(g[1], Y_IN)
joined(p[0], Y_LOGP + 2000, Y_JOIN + 145)
joined(n[1], Y_JOIN - 145, Y_LOGN + 250)
wire("met1", p[0], Y_JOIN, n[1], Y_JOIN, 290)
via1(n[1], Y_DEC)
wire("met2", 3795, Y_IN, g[1], Y_IN, LANE)
via2(3795, Y_IN)
wire("met3", 3795, Y_GATE, 3795, Y_IN, 400)
wire("met2", dec_x, Y_DEC, n[1], Y_DEC, LANE)
wire("met2", hold_x, Y_HOLD, g[0], Y_HOLD, LANE)
label("met2", n[1], Y_DEC, "dec")
label("met2", hold_x, Y_HOLD, "hold")

# ----------------------------------------------------------------------------
# Implants, poly contact windows and supply labels
# ----------------------------------------------------------------------------

def implant(region):
    return region.sized(IMPLANT).merged().sized(200).sized(-200)


nsdm = implant(regions["ndiff"] + regions["ntap"])
psdm = implant(regions["pdiff"] + regions["ptap"])
assert (nsdm & (regions["pdiff"] + regions["ptap"])).is_empty(), "nsdm over P diffusion"
assert (psdm & (regions["ndiff"] + regions["ntap"])).is_empty(), "psdm over N diffusion"
top.shapes(index["nsdm"]).insert(nsdm)
top.shapes(index["psdm"]).insert(psdm)
top.shapes(index["npc"]).insert(regions["npc"].merged().sized(135).sized(-135))

label("met1", 0, Y_VDD + 205, "VDD")
label("met1", 0, 205, "VSS")

bbox = top.bbox()
rect("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
top.transform(db.Trans(db.Vector(-bbox.left, -bbox.bottom)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
