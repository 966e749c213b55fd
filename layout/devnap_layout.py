from pathlib import Path

import pya

OUT = Path(__file__).resolve().parent.parent / "build" / "layout"

ROWS = 16
COLUMNS = 16
CELL_X = 2400            # nm along the bitlines, one wordline a cell
CELL_Y = 3400            # nm along the wordlines, one bitline pair a cell
TAP_X = 3200             # tie strip
TAP_AFTER = (0, 8, 16)   # strips before row 0, between rows 7 and 8, after row 15
BAY = 4 * CELL_Y         # header bay, one segment for four bitline pairs

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


# DRAWING
def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, level, x, y):
    """Via at (x, y) with 0.31 um pads, large enough for M1.d on their own."""
    box(cell, VIA[level], x - 95, y - 95, x + 95, y + 95)
    for metal in (level, level + 1):
        box(cell, METAL[metal], x - 155, y - 155, x + 155, y + 155)


def wire(cell, metal, x1, y1, x2, y2):
    """Straight wire 0.31 um wide between two via centres."""
    box(cell, METAL[metal], min(x1, x2) - 155, min(y1, y2) - 155, max(x1, x2) + 155, max(y1, y2) + 155)


def poly_contact(cell, x, y):
    box(cell, POLY, x - 150, y - 150, x + 150, y + 150)
    box(cell, CONT, x - 80, y - 80, x + 80, y + 80)


def label(cell, metal, text, x, y):
    box(cell, METAL[metal], x - 100, y - 100, x + 100, y + 100)
    cell.shapes(layer(LABEL[metal])).insert(pya.Text(text, pya.Trans(x, y)))


def device(name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, x, y)))


# HALF-CELL
# Drawn about the cell's centre. Gates run along y, so the wordline is a poly line
# at x = 0 and the bitlines are Metal2 tracks along x.
pull_up = device("pmos", w="0.15u", l="0.13u", ng=1)
pull_down = device("nmos", w="0.5u", l="0.13u", ng=1)
access = device("nmos", w="0.2u", l="0.18u", ng=1)

halfcell = layout.create_cell("devnap_halfcell")
place(halfcell, access, -460, 1000)      # bl, wl, out
place(halfcell, pull_down, 160, 900)     # out, in, vss; shares the out diffusion
place(halfcell, pull_up, 160, -70)       # out, in, vcell

box(halfcell, POLY, -90, 0, 90, CELL_Y // 2)          # wordline
box(halfcell, POLY, 500, 335, 660, 720)               # in, pull-down to pull-up
box(halfcell, POLY, 530, -670, 660, -175)             # in, on to the other half's contact
box(halfcell, NWELL, -CELL_X // 2, 0, CELL_X // 2, 560)

# out, to the pull-up and across to the other half's gate
box(halfcell, METAL[1], 230, -50, 390, 1400)
box(halfcell, METAL[1], -725, 390, 390, 650)
poly_contact(halfcell, -595, 520)

# rails and bitline
via(halfcell, 1, 880, 0)
box(halfcell, METAL[2], -CELL_X // 2, 0, CELL_X // 2, 155)                           # vcell
via(halfcell, 1, -310, 1150)
box(halfcell, METAL[2], -CELL_X // 2, 995, CELL_X // 2, 1305)                        # bl
box(halfcell, METAL[1], 740, 1400, 900, 1555)
via(halfcell, 1, 820, CELL_Y // 2)
box(halfcell, METAL[2], -CELL_X // 2, CELL_Y // 2 - 155, CELL_X // 2, CELL_Y // 2 + 155)   # vss

# CELL
# The second half is the first turned about the centre, so its out crosses to the
# first half's gate without meeting the first half's out.
bitcell = layout.create_cell("devnap_bitcell")
place(bitcell, halfcell, 0, 0)
place(bitcell, halfcell, 0, 0, rotation=2)

# TIE STRIP
# One well tie and a shared substrate tie at each vss track, for each bitline pair,
# on Metal3 straps that join every vcell and vss track. The well tie's n-buried
# layer must keep 1 um from the cells' N+ diffusion (NBL.e), which sets the width.
well_tie = device("ntap1", w="1u", l="0.6u")
substrate_tie = device("ptap1", w="0.5u", l="0.5u")

strip = layout.create_cell("devnap_tap")
box(strip, NWELL, -TAP_X // 2, -560, TAP_X // 2, 560)
place(strip, well_tie, -500, -300)
via(strip, 1, 0, 0)
via(strip, 2, -1050, 0)
box(strip, METAL[3], -1200, -CELL_Y // 2, -900, CELL_Y // 2)     # vcell
box(strip, METAL[3], 900, -CELL_Y // 2, 1200, CELL_Y // 2)       # vss
for side in (1, -1):
    place(strip, substrate_tie, 300, side * CELL_Y // 2 - 250)
    via(strip, 1, 550, side * CELL_Y // 2)
    via(strip, 2, 1050, side * CELL_Y // 2)
for track in (0, 1150, -1150, CELL_Y // 2, -CELL_Y // 2):
    wire(strip, 2, -TAP_X // 2 + 155, track, TAP_X // 2 - 155, track)


# ARRAY
# Rows run along x and bitline pairs along y. Odd pairs are mirrored so that
# neighbours share their vss track.
def row_x(row):
    return sum(1 for after in TAP_AFTER if after <= row) * TAP_X + row * CELL_X + CELL_X // 2


def strip_x(after):
    return sum(1 for earlier in TAP_AFTER if earlier < after) * TAP_X + after * CELL_X + TAP_X // 2


def pair_y(pair):
    return pair * CELL_Y + CELL_Y // 2


array = layout.create_cell("devnap_array")
for pair in range(COLUMNS):
    for row in range(ROWS):
        place(array, bitcell, row_x(row), pair_y(pair), mirror=pair % 2 == 1)
    for after in TAP_AFTER:
        place(array, strip, strip_x(after), pair_y(pair))

# wordline contacts below the first pair
edge = pair_y(0) - CELL_Y // 2
for row in range(ROWS):
    x = row_x(row)
    box(array, POLY, x - 90, edge - 200, x + 90, edge)
    poly_contact(array, x, edge - 300)
    box(array, METAL[1], x - 130, edge - 480, x + 130, edge - 120)

# ports: bitlines at the first strip, mirrored pairs with bl below their centre
for row in range(ROWS):
    label(array, 1, f"wl{row}", row_x(row), edge - 300)
for pair in range(COLUMNS):
    sign = -1 if pair % 2 else 1
    label(array, 2, f"bl{pair}", 300, pair_y(pair) + sign * 1150)
    label(array, 2, f"blb{pair}", 300, pair_y(pair) - sign * 1150)
label(array, 3, "vcell", strip_x(8) - 1050, pair_y(0))
label(array, 3, "vss", strip_x(8) + 1050, pair_y(0))


# HEADER
# A strip along the array's edge in four bays of four bitline pairs. Each bay holds
# one VCELL segment and the driver stages that turn it on, so that every segment
# feeds its own part of the array. Wells from the array side: vddc (segments, clamp
# and its cut switch), vdd (driver PMOS), substrate (driver NMOS), vddp (VPERI
# switch). The mode gates and the VCELL_TEST switch sit beyond the VPERI switch at
# the far end, in a vdd well and the substrate of their own, with local vdd and vss
# tracks. Metal3 runs along the strip and Metal2 across it. Positions are nm from
# the array side.
VCELL_X, VDDC_X, VDD_X, VSS_X, VDDP_X, VPERI_X = 1200, 3150, 15150, 23150, 28650, 41000
GATE_X = {1: 11000, 2: 11700, 3: 12400, 4: 13100}
JUMP_X = (20500, 21200)
SEGMENT, PMOS, NMOS, PERI = 3000, 15000, 23000, 28500
LENGTH = COLUMNS * CELL_Y

# mode block columns and its Metal2 runs to the rest of the header
MODE_NMOS, MODE_PMOS = 26500, 32000
MODE_VSS_X, MODE_VDD_X = MODE_NMOS + 150, MODE_PMOS + 150
MODE_JUMP_X = (28800, 29600, 30400)
PORT_VCELL_X = 34000
VSS_LINK_Y, VCELL_LINK_Y, CUT_LINK_Y, VDD_LINK_Y = 37500, 52600, 53300, 54000

header = layout.create_cell("devnap_header")
reached = {}


def mos(kind, w, l, ng, x, y, top=None, source_via=True):
    """A MOS at (x, y), its terminals brought to Metal2: {gate, drain, source}.

    The gates meet in a poly bar above the active, the even strips in a Metal1 bar
    below it and the odd strips in a Metal2 bar across their vias.
    """
    pcell = device(kind, w=w, l=l, ng=ng)
    place(header, pcell, x, y)
    strips = sorted({(shape.bbox().left, shape.bbox().right)
                     for shape in pya.Region(pcell.begin_shapes_rec(layer(METAL[1]))).merged().each()})
    gates = sorted({(shape.bbox().left, shape.bbox().right)
                    for shape in pya.Region(pcell.begin_shapes_rec(layer(POLY))).merged().each()})
    active_top = y + pya.Region(pcell.begin_shapes_rec(layer(ACTIV))).bbox().top
    top = active_top if top is None else top

    for left, right in gates:
        box(header, POLY, x + left, active_top, x + right, top + 80)
    first = x + (gates[0][0] + gates[0][1]) // 2
    box(header, POLY, min(x + gates[0][0], first - 150), top + 80, max(x + gates[-1][1], first + 150), top + 480)
    box(header, CONT, first - 80, top + 240, first + 80, top + 400)
    box(header, METAL[1], first - 130, top + 190, first + 130, top + 450)
    via(header, 1, first, top + 420)

    even, odd = strips[0::2], strips[1::2]
    for left, right in even:
        box(header, METAL[1], x + left, y - 250, x + right, y + 20)
    box(header, METAL[1], x + even[0][0], y - 560, x + even[-1][1], y - 250)
    source = (x + (even[0][0] + even[0][1]) // 2, y - 405)
    if source_via:
        via(header, 1, *source)
        box(header, METAL[2], source[0] - 235, source[1] - 155, source[0] + 235, source[1] + 155)   # M2.d
    centres = [x + (left + right) // 2 for left, right in odd]
    for centre in centres:
        via(header, 1, centre, y + 150)
    box(header, METAL[2], centres[0] - 155, y - 5, centres[-1] + 155, y + 305)
    return {"gate": (first, top + 420), "drain": (centres[0], centres[-1], y + 150), "source": source}


def to_track(x, y, track):
    wire(header, 2, x, y, track, y)
    via(header, 2, track, y)
    reached.setdefault(track, []).append(y)


def jump(track, start, end):
    """A Metal3 hop from one Metal2 wire to another."""
    via(header, 2, track, start)
    via(header, 2, track, end)
    wire(header, 3, track, start, track, end)


def inverter(y, pmos_w, nmos_w, l, pmos_l=None, columns=(PMOS, NMOS, VDD_X, VSS_X)):
    """A driver PMOS and NMOS side by side at y: the Metal2 points of input and output."""
    pmos_x, nmos_x, vdd_x, vss_x = columns
    top = y + round(max(pmos_w, nmos_w, 0.3) * 1000)
    up = mos("pmos", f"{pmos_w}u", pmos_l or l, 1, pmos_x, y, top)
    down = mos("nmos", f"{nmos_w}u", l, 1, nmos_x, y, top)
    wire(header, 2, *up["gate"], *down["gate"])
    wire(header, 2, up["drain"][0], y + 150, down["drain"][1], y + 150)
    via(header, 2, vdd_x, up["source"][1])
    via(header, 2, vss_x, down["source"][1])
    return up["gate"], (up["drain"][0], y + 150)


def segment(w, ng, y, gate):
    part = mos("pmos", w, "0.15u", ng, SEGMENT, y)
    via(header, 2, VDDC_X, part["source"][1])
    to_track(part["drain"][1], part["drain"][2], VCELL_X)
    to_track(*part["gate"], GATE_X[gate])


def switch(w, ng, y, gate):
    part = mos("pmos", w, "0.18u", ng, PERI, y)
    via(header, 2, VDDP_X, part["source"][1])
    to_track(part["drain"][1], part["drain"][2], VPERI_X)
    to_track(*part["gate"], GATE_X[gate])


def stack(w, l, x, y, upper, lower):
    """Two NMOS in series on one two-finger PCell, the middle diffusion their shared node.

    The first strip rises to a via at upper and the last falls to a via at lower. The
    gate contact sits over the last gate, clear of the first strip's rise.
    """
    pcell = device("nmos", w=w, l=l, ng=2)
    place(header, pcell, x, y)
    strips = sorted({(shape.bbox().left, shape.bbox().right)
                     for shape in pya.Region(pcell.begin_shapes_rec(layer(METAL[1]))).merged().each()})
    gates = sorted({(shape.bbox().left, shape.bbox().right)
                    for shape in pya.Region(pcell.begin_shapes_rec(layer(POLY))).merged().each()})
    top = y + pya.Region(pcell.begin_shapes_rec(layer(ACTIV))).bbox().top

    last = x + (gates[-1][0] + gates[-1][1]) // 2
    box(header, POLY, x + gates[0][0], top + 80, max(x + gates[-1][1], last + 150), top + 480)
    for left, right in gates:
        box(header, POLY, x + left, top, x + right, top + 80)
    box(header, CONT, last - 80, top + 240, last + 80, top + 400)
    box(header, METAL[1], last - 130, top + 190, last + 130, top + 450)
    via(header, 1, last, top + 420)

    first, end = strips[0], strips[-1]
    box(header, METAL[1], x + first[0], top - 20, x + first[1], upper)
    via(header, 1, x + (first[0] + first[1]) // 2, upper)
    box(header, METAL[1], x + end[0], lower, x + end[1], y + 20)
    via(header, 1, x + (end[0] + end[1]) // 2, lower)
    return {"gate": (last, top + 420), "upper": (x + (first[0] + first[1]) // 2, upper),
            "lower": (x + (end[0] + end[1]) // 2, lower)}


def tie(kind, x, y, track):
    if kind == "ntap1":
        place(header, well_tie, x - 500, y - 300)
    else:
        place(header, substrate_tie, x - 250, y - 250)
    via(header, 1, x, y)
    to_track(x, y, track)


# wells and rails
box(header, NWELL, 2500, -500, 8500, LENGTH + 500)      # vddc
box(header, NWELL, 14500, -500, 18500, LENGTH + 500)    # vdd
box(header, NWELL, 28000, -500, 40000, 36000)           # vddp
box(header, METAL[3], VCELL_X - 500, -500, VCELL_X + 500, LENGTH + 500)
box(header, METAL[3], VPERI_X - 500, -500, VPERI_X + 500, 36000)
for x in (VDDC_X, VDD_X, VSS_X):
    wire(header, 3, x, -345, x, LENGTH + 345)
wire(header, 3, VDDP_X, -345, VDDP_X, 35845)

# bay 0: pull-down enable, first gate, VPERI pre-switch and pull-down
enable, pulldown = inverter(1000, 1, 0.6, "0.13u")
gate1_b_in, gate1_b = inverter(5500, 0.6, 0.3, "0.13u")
gate1_in, gate1 = inverter(8500, 1, 0.6, "0.13u")
jump(JUMP_X[0], pulldown[1], gate1_b_in[1])
jump(JUMP_X[1], gate1_b[1], gate1_in[1])
to_track(*gate1, GATE_X[1])
segment("1u", 1, 1000, 1)
switch("4u", 4, 3000, 1)

sink = mos("nmos", "1u", "0.13u", 1, NMOS, 11500)
via(header, 2, VSS_X, sink["source"][1])
jump(JUMP_X[0], gate1_b_in[1], sink["gate"][1])
wire(header, 2, JUMP_X[0], sink["gate"][1], *sink["gate"])
to_track(sink["drain"][1], sink["drain"][2], VPERI_X)

# bay 1: second gate and the clamp
mid2_in, mid2 = inverter(BAY + 2000, 0.3, 0.15, "0.5u")
gate2_in, gate2 = inverter(BAY + 6000, 0.3, 0.15, "0.5u")
to_track(*mid2_in, GATE_X[1])
jump(JUMP_X[0], mid2[1], gate2_in[1])
to_track(*gate2, GATE_X[2])
segment("2u", 2, BAY + 400, 2)

# bay 2: third gate and the main VPERI switch
mid3_in, mid3 = inverter(2 * BAY + 2000, 0.3, 0.15, "0.5u")
gate3_in, gate3 = inverter(2 * BAY + 6000, 0.3, 0.15, "0.5u")
to_track(*mid3_in, GATE_X[2])
jump(JUMP_X[1], mid3[1], gate3_in[1])
to_track(*gate3, GATE_X[3])
segment("3u", 2, 2 * BAY - 200, 3)
switch("40u", 20, 2 * BAY + 1000, 3)

# bay 3: last gate
mid4_in, mid4 = inverter(3 * BAY + 2000, 0.3, 0.15, "0.5u")
gate4_in, gate4 = inverter(3 * BAY + 6000, 0.3, 0.15, "0.5u")
to_track(*mid4_in, GATE_X[3])
jump(JUMP_X[0], mid4[1], gate4_in[1])
to_track(*gate4, GATE_X[4])
segment("4u", 4, 3 * BAY + 200, 4)

for track in GATE_X.values():
    wire(header, 3, track, min(reached[track]), track, max(reached[track]))

# clamp and its cut switch, at the far end of the vddc column
# The clamp's source and gate are vcell, and its drain goes to the cut switch, whose
# source is vddc. The clamp is 6 um long, so its well reaches past the column.
box(header, NWELL, 2500, 49200, 10500, 51300)
clamp = mos("pmos", "0.15u", "6u", 1, SEGMENT, 50000, source_via=False)
x, y = clamp["source"]
box(header, METAL[1], VCELL_X - 155, y - 155, x, y + 155)
via(header, 1, VCELL_X, y)
via(header, 2, VCELL_X, y)
box(header, METAL[2], VCELL_X - 235, y - 155, VCELL_X + 235, y + 155)          # M2.d
to_track(*clamp["gate"], VCELL_X)

cut = mos("pmos", "1u", "0.5u", 1, SEGMENT, CUT_LINK_Y - 1420)
via(header, 2, VDDC_X, cut["source"][1])
drain_x, drain_y = clamp["drain"][1], clamp["drain"][2]
wire(header, 2, drain_x, drain_y, drain_x, cut["drain"][2])
wire(header, 2, cut["drain"][0], cut["drain"][2], drain_x, cut["drain"][2])

# mode gates
# Each chain is two inverters, input at the bottom, with hops on the mode block's
# own Metal3 jumps.
mode = (MODE_PMOS, MODE_NMOS, MODE_VDD_X, MODE_VSS_X)
rows = (39000, 41000, 43000, 45000)
cut_in, cut_b = inverter(rows[0], 0.15, 0.15, "0.13u", "0.5u", mode)
cut_b_in, cut_g = inverter(rows[1], 0.15, 0.15, "0.13u", "0.5u", mode)
test_in, test_b = inverter(rows[2], 0.15, 0.15, "0.13u", "0.5u", mode)
test_b_in, test_g = inverter(rows[3], 0.15, 0.15, "0.13u", "0.5u", mode)
box(header, NWELL, 31300, 38000, 37700, 50800)
tie("ntap1", 36700, 49000, MODE_VDD_X)
jump(MODE_JUMP_X[0], cut_b[1], cut_b_in[1])

# VCELL_TEST switch
port_n = stack("8u", "0.18u", MODE_NMOS, 47000, VCELL_LINK_Y, 46595)
port_p = mos("pmos", "12u", "0.35u", 4, MODE_PMOS, 47000)
wire(header, 2, *port_n["lower"], *port_p["source"])
jump(MODE_JUMP_X[0], test_b[1], test_b_in[1])
jump(MODE_JUMP_X[0], test_b_in[1], port_p["gate"][1])
wire(header, 2, MODE_JUMP_X[0], port_p["gate"][1], *port_p["gate"])
jump(MODE_JUMP_X[1], test_g[1], port_n["gate"][1])
wire(header, 2, MODE_JUMP_X[1], port_n["gate"][1], *port_n["gate"])
jump(PORT_VCELL_X, port_p["drain"][2], VCELL_LINK_Y)

# runs to the rest of the header
jump(MODE_JUMP_X[2], cut_g[1], CUT_LINK_Y)
wire(header, 2, cut["gate"][0], CUT_LINK_Y, MODE_JUMP_X[2], CUT_LINK_Y)
wire(header, 2, VCELL_X, VCELL_LINK_Y, PORT_VCELL_X, VCELL_LINK_Y)
via(header, 2, VCELL_X, VCELL_LINK_Y)
wire(header, 3, MODE_VSS_X, VSS_LINK_Y, MODE_VSS_X, rows[-1] - 405)
wire(header, 2, VSS_X, VSS_LINK_Y, MODE_VSS_X, VSS_LINK_Y)
via(header, 2, VSS_X, VSS_LINK_Y)
via(header, 2, MODE_VSS_X, VSS_LINK_Y)
wire(header, 3, MODE_VDD_X, VSS_LINK_Y + 500, MODE_VDD_X, VDD_LINK_Y)
wire(header, 2, VDD_X, VDD_LINK_Y, MODE_VDD_X, VDD_LINK_Y)
via(header, 2, VDD_X, VDD_LINK_Y)
via(header, 2, MODE_VDD_X, VDD_LINK_Y)

# ties, each well and the substrate in every bay
for bay in range(4):
    tie("ntap1", 7000, bay * BAY + 8000, VDDC_X)
    tie("ntap1", 17000, bay * BAY + 11000, VDD_X)
    tie("ptap1", 25500, bay * BAY + (7200 if bay == 0 else 4200), VSS_X)
for y in (8000, 2 * BAY + 6800):
    tie("ntap1", 31000, y, VDDP_X)

# ports
label(header, 2, "hdr_en", (enable[0] + NMOS) // 2, enable[1])
label(header, 2, "pd", (PMOS + NMOS) // 2 + 1000, pulldown[1])
label(header, 2, "cut", 30000, cut_in[1])
label(header, 2, "test", 30000, test_in[1])
label(header, 2, "vcell_test", 30000, port_p["source"][1])
for name, x in (("vcell", VCELL_X), ("vddc", VDDC_X), ("vdd", VDD_X), ("vss", VSS_X),
                ("vddp", VDDP_X), ("vperi", VPERI_X)):
    label(header, 3, name, x, -200)


# OUTPUT
OUT.mkdir(parents=True, exist_ok=True)
for cell in (array, header):
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)
