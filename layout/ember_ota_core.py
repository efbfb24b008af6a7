import os

import klayout.db as db

# spacing between the four input-pair n-well islands, both across and along
ISLAND_GAP = 1.5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20),
}
METALS = ["met1", "met2", "met3", "met4"]
VIAS = {"via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

DIFF = 0.29
ENDCAP = 0.15
HEAD = 0.63
BAR = 0.30
BUS = 0.6
TRUNK = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ember_ota_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
origin = [0.0, 0.0, 1]


# drawing primitives, in the frame set by origin (x, y, sense of y)
def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    ox, oy, sense = origin
    ya, yb = sorted((oy + sense * y1, oy + sense * y2))
    top.shapes(index[layer]).insert(db.DBox(snap(ox + min(x1, x2)), snap(ya), snap(ox + max(x1, x2)), snap(yb)))


def span(y1, y2):
    return tuple(sorted((origin[1] + origin[2] * y1, origin[1] + origin[2] * y2)))


def label(metal, text, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 5)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(layer, left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)
    return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size


def vias(layer, x1, y1, x2, y2):
    return cuts(layer, x1, y1, x2, y2, *VIAS[layer])


def stretch(low, high, least):
    grow = max(0.0, snap((least - (high - low)) / 2 + 0.0025))
    return low - grow, high + grow


def stack(x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high) + 1):
        pad = 0.4 if level < 2 else 0.5
        rect(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        if level < METALS.index(high):
            cut = list(VIAS)[level]
            size = VIAS[cut][0]
            rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# devices
def contacts(x, y1, y2):
    _, low, _, high = cuts("licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.17)
    low, high = stretch(low - 0.08, high + 0.08, 0.5)
    rect("li", x - 0.085, low, x + 0.085, high)
    _, low, _, high = cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19)
    low, high = stretch(low - 0.06, high + 0.06, 0.45)
    rect("met1", x - 0.13, low, x + 0.13, high)
    return low, high


def finger_row(x, y, width, parts, implant, threshold):
    # parts: strip nets (None leaves a strip bare) between gates given as (length, side of the head)
    diffs, gates, start = [], [], x
    for part in parts:
        if isinstance(part, tuple):
            length, side = part
            rect("poly", x, y - (HEAD if side == "bottom" else ENDCAP), x + length, y + width + (HEAD if side == "top" else ENDCAP))
            gates.append((x, x + length))
            x += length
        else:
            diffs.append((x + DIFF / 2, part, contacts(x + DIFF / 2, y, y + width) if part else None))
            x += DIFF
    rect("diff", start, y, x, y + width)
    rect(implant, start - 0.135, y - 0.135, x + 0.135, y + width + 0.135)
    rect(threshold, start - 0.18, y - 0.18, x + 0.18, y + width + 0.18)
    return diffs, gates


def gate_bar(x1, x2, y):
    rect("poly", x1, y, x2, y + 0.33)
    left, bottom, right, upper = cuts("licon", x1 + 0.1, y + 0.08, x2 - 0.1, y + 0.25, 0.17, 0.17)
    rect("npc", left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1)
    rect("li", left - 0.08, bottom, right + 0.08, upper)
    left, _, right, _ = cuts("mcon", left - 0.08, bottom, right + 0.08, upper, 0.17, 0.19)
    rect("met1", left - 0.06, y + 0.005, right + 0.06, y + 0.325)
    return y + 0.005, y + 0.325


def head(x, y):
    rect("licon", x, y, x + 0.17, y + 0.17)
    rect("npc", x - 0.1, y - 0.1, x + 0.27, y + 0.27)


def tied_head(gate, strip, y, low, high):
    # contact a gate on its own head and join it in li to the strip beside it
    x = gate[0] + 0.1 if strip < gate[0] else gate[1] - 0.27
    head(x, y)
    rect("li", min(strip - 0.085, x - 0.08), y, max(strip + 0.085, x + 0.25), y + 0.17)
    rect("li", strip - 0.085, low, strip + 0.085, high)


def tap(x1, y1, x2, y2, implant, inset=0.0):
    rect("tap", x1, y1, x2, y2)
    rect(implant, x1 - 0.135, y1 - 0.135, x2 + 0.135, y2 + 0.135)
    if x2 - x1 >= y2 - y1:
        left, bottom, right, upper = cuts("licon", x1 + inset + 0.12, y1, x2 - inset - 0.12, y2, 0.17, 0.17)
        rect("li", left - 0.08, bottom, right + 0.08, upper)
        left, _, right, _ = cuts("mcon", left - 0.08, bottom, right + 0.08, upper, 0.17, 0.19)
        middle = (y1 + y2) / 2
        box = (left - 0.06, middle - 0.16, right + 0.06, middle + 0.16)
    else:
        left, bottom, right, upper = cuts("licon", x1, y1 + inset + 0.12, x2, y2 - inset - 0.12, 0.17, 0.17)
        rect("li", left, bottom - 0.08, right, upper + 0.08)
        _, bottom, _, upper = cuts("mcon", left, bottom - 0.08, right, upper + 0.08, 0.17, 0.19)
        middle = (x1 + x2) / 2
        box = (middle - 0.16, bottom - 0.06, middle + 0.16, upper + 0.06)
    rect("met1", *box)
    return box


def ring(x1, y1, x2, y2, splits):
    # substrate ring with a cross bar at each split
    bars = sorted([y1, y2 - DIFF, *splits])
    for y in bars:
        tap(x1, y, x2, y + DIFF, "psdm")
    for x in (x1, x2 - DIFF):
        for low, high in zip(bars, bars[1:]):
            tap(x, low, x + DIFF, high + DIFF, "psdm", inset=DIFF + 0.2)
        rect("met1", x + DIFF / 2 - 0.16, y1, x + DIFF / 2 + 0.16, y2)


def mim(x, y, side):
    rect("capm", x, y, x + side, y + side)
    rect("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    rect("met4", x, y, x + side, y + side)
    vias("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3)


def bus_vias(x, y1, y2):
    vias("via", x - 0.075, y1 + 0.055, x + 0.075, y2 - 0.055)


def trunk(x, y1, y2):
    rect("met3", x - TRUNK / 2, min(y1, y2) - 0.25, x + TRUNK / 2, max(y1, y2) + 0.25)


# input pair island: outer strips on D, common source between, body strip on the input
# the outer strips' long field edges go to the drains, whose junctions are reverse biased, and not
# to S, whose junction conducts forward at 70 C and sets the input nodes' resistance there.
# the dummies are poly on field beside the row, not devices: a dummy device with its source and
# drain both on S makes Magic put the whole S net's junction area on it, in one well's body
PAIR_GATE = (2.0, "top")
PAIR_PARTS = ["D"] + [PAIR_GATE, "S", PAIR_GATE, "D"] * 8
PAIR_ROW = sum(part[0] if isinstance(part, tuple) else DIFF for part in PAIR_PARTS)
DUMMY_LENGTH = 0.5
DUMMY_SPACE = 0.1
PAIR_WIDTH = 10.0
WELL_WIDTH = PAIR_ROW + 0.36
WELL_HEIGHT = 0.18 + DIFF + 0.27 + PAIR_WIDTH + 0.18


def pair_island(x, y, mirrored):
    origin[:] = [x, y, -1 if mirrored else 1]
    body = tap(0.18, 0.18, 0.18 + PAIR_ROW, 0.18 + DIFF, "nsdm")
    base = 0.18 + DIFF + 0.27
    diffs, gates = finger_row(0.18, base, PAIR_WIDTH, PAIR_PARTS, "psdm", "lvtn")

    # implants run out to the well edge, so that islands drawn closer still meet them
    rect("nsdm", 0, 0, WELL_WIDTH, base - 0.135)
    rect("psdm", 0, base - 0.135, WELL_WIDTH, base + PAIR_WIDTH + 0.18)

    for left in (0.18 - DUMMY_SPACE - DUMMY_LENGTH, 0.18 + PAIR_ROW + DUMMY_SPACE):
        rect("poly", left, base - ENDCAP, left + DUMMY_LENGTH, base + PAIR_WIDTH + ENDCAP)

    bar = gate_bar(gates[0][0], gates[-1][1], base + PAIR_WIDTH + BAR)

    source, drain = (base + 7.4, base + 7.4 + BUS), (base + 2.0, base + 2.0 + BUS)
    for low, high in (source, drain):
        rect("met2", 0.08, low, 0.28 + PAIR_ROW, high)
    for x_strip, net, _ in diffs:
        bus_vias(x_strip, *(source if net == "S" else drain))
    found = {"body": span(body[1], body[3]), "bar": span(*bar), "S": span(*source), "D": span(*drain),
             "row": (x + 0.18, x + 0.18 + PAIR_ROW)}
    origin[:] = [0.0, 0.0, 1]
    return found


def nfet_row(x, y, units):
    long, short = (1.0, "top"), (0.5, "top")
    parts = ["VSS"]
    for inner, drain in units:
        parts += [long, inner, short, drain, short, inner, short, drain, short, inner, long, "VSS"]
    diffs, gates = finger_row(x, y, 10.0, parts, "nsdm", "lvtn")
    bar = gate_bar(gates[0][0], gates[-1][1], y + 10.0 + BAR)
    return diffs, bar, x + sum(part[0] if isinstance(part, tuple) else DIFF for part in parts)


# floorplan
LEFT = {"VG": 0.6, "S": 1.6, "D1": 2.6, "D2": 3.6}
RIGHT = {"D1": 98.85, "D2": 99.85, "S": 100.85, "VDD": 101.85, "PBIAS": 102.85}
RING_X = (4.6, 97.85)
RING_BOTTOM = 17.0
CC_AT, CQ_AT = (5.4, 0.4), (23.2, 6.2)
# Cc is drawn 15 um a side: about 50 fF of wiring between D2 and OUT makes up the 0.5 pF
CC_SIDE = 15.0
PULL_UP_AT = (35.7, 12.7)
PBIAS_WELL = (35.2, 11.2)

# nfet rows in one substrate ring: output composite below, loads above
row_x = RING_X[0] + DIFF + 0.27
out_y = RING_BOTTOM + DIFF + 0.27
load_y = out_y + 10.0 + 0.93 + DIFF + 0.27
ring_top = load_y + 10.0 + 0.93 + DIFF
ring(RING_X[0], RING_BOTTOM, RING_X[1], ring_top, [out_y + 10.93])
out_diffs, out_bar, row_end = nfet_row(row_x, out_y, [("XO", "OUT")] * 16)
load_diffs, load_bar, _ = nfet_row(row_x, load_y, [("X1", "D1"), ("X2", "D2")] * 8)
for diffs, ring_y in ((out_diffs, RING_BOTTOM), (load_diffs, out_y + 10.93)):
    for x, net, (low, high) in diffs:
        if net == "VSS":
            rect("met1", x - 0.13, ring_y + 0.1, x + 0.13, low + 0.1)

load_bus = {"D1": (8.2, 8.8), "D2": (6.2, 6.8), "X1": (4.2, 4.8), "X2": (2.2, 2.8)}
out_bus = {"OUT": (1.2, 1.8), "XO": (3.2, 3.8)}
for name, (low, high) in load_bus.items():
    ends = (LEFT[name] - 0.3, RIGHT[name] + 0.3) if name in RIGHT else (row_x, row_end)
    rect("met2", ends[0], load_y + low, ends[1], load_y + high)
for low, high in out_bus.values():
    rect("met2", row_x, out_y + low, row_end, out_y + high)
for diffs, y, buses in ((load_diffs, load_y, load_bus), (out_diffs, out_y, out_bus)):
    for x, net, _ in diffs:
        if net in buses:
            bus_vias(x, y + buses[net][0], y + buses[net][1])

# diode connection of the loads, gate bar down to the D1 bus
for x, net, _ in load_diffs:
    if net == "D1":
        bus_vias(x, load_bar[0] + 0.03, load_bar[1] - 0.03)
        rect("met2", x - 0.16, load_y + load_bus["D1"][1] - 0.1, x + 0.16, load_bar[1])

# output gates on D2, fed from both side trunks
middle = sum(out_bar) / 2
for x in (row_x + 0.5, row_end - 0.5):
    stack(x, middle, "met1", "met2")
rect("met2", LEFT["D2"] - 0.3, middle - 0.16, RIGHT["D2"] + 0.3, middle + 0.16)

# input pair, common centroid: INN, INP over INP, INN
pair_x = sum(RING_X) / 2 - WELL_WIDTH - ISLAND_GAP / 2
pair_y = ring_top + 1.3
columns = (pair_x, pair_x + WELL_WIDTH + ISLAND_GAP)
rows = (pair_y, pair_y + WELL_HEIGHT + ISLAND_GAP)
island_wells = [(x, y, x + WELL_WIDTH, y + WELL_HEIGHT) for x in columns for y in rows]
for box in island_wells:
    rect("nwell", *box)
upper_left = pair_island(columns[0], rows[1], False)
upper_right = pair_island(columns[1], rows[1], False)
lower_left = pair_island(columns[0], rows[0] + WELL_HEIGHT, True)
lower_right = pair_island(columns[1], rows[0] + WELL_HEIGHT, True)

# body strips cross at the centre: INN in met2, INP in met3
centre = columns[1] - ISLAND_GAP / 2
upper = sum(upper_left["body"]) / 2
lower = sum(lower_left["body"]) / 2
rect("met2", upper_left["row"][0], upper - 0.16, centre + 0.16, upper + 0.16)
rect("met2", centre - 0.16, lower - 0.16, centre + 0.16, upper + 0.16)
rect("met2", centre - 0.16, lower - 0.16, lower_right["row"][1], lower + 0.16)
rect("met3", lower_left["row"][0], lower - 0.2, centre + 0.2, lower + 0.2)
rect("met3", centre - 0.2, lower - 0.2, centre + 0.2, upper + 0.2)
rect("met3", centre - 0.2, upper - 0.2, upper_right["row"][1], upper + 0.2)
for step in range(int((PAIR_ROW - 2.2) / 4.0) + 1):
    offset = 1.0 + step * 4.0
    vias("via", upper_left["row"][0] + offset, upper - 0.075, upper_left["row"][0] + offset + 0.15, upper + 0.075)
    vias("via", lower_right["row"][1] - offset - 0.15, lower - 0.075, lower_right["row"][1] - offset, lower + 0.075)
    stack(lower_left["row"][0] + offset + 0.075, lower, "met1", "met3")
    stack(upper_right["row"][1] - offset - 0.075, upper, "met1", "met3")
label("met2", "INN", upper_left["row"][0] + 0.5, upper)
label("met3", "INP", upper_right["row"][1] - 0.5, upper)

# pair buses and gate bars out to the side trunks
for island in (upper_left, lower_left):
    rect("met2", LEFT["S"] - 0.3, island["S"][0], RIGHT["S"] + 0.3, island["S"][1])
    rect("met1", LEFT["VG"] - 0.2, island["bar"][0], upper_right["row"][1], island["bar"][1])
    stack(LEFT["VG"], sum(island["bar"]) / 2, "met1", "met3")
for island, name in ((upper_left, "D1"), (lower_left, "D2")):
    rect("met2", LEFT[name] - 0.3, island["D"][0], island["row"][1], island["D"][1])
for island, name in ((upper_right, "D2"), (lower_right, "D1")):
    rect("met2", island["row"][0], island["D"][0], RIGHT[name] + 0.3, island["D"][1])
label("met1", "VG", columns[0] + 1.0, sum(upper_left["bar"]) / 2)

# tail in its own VDD well above the pair, drains down to the S bus
tail_gate = (4.0, "top")
tail_row = 4 * 4.0 + 5 * DIFF
tail_x = sum(RING_X) / 2 - tail_row / 2
tail_well = rows[1] + WELL_HEIGHT + 1.5
rect("nwell", tail_x - 0.18, tail_well, tail_x + tail_row + 0.18, tail_well + 0.74 + 1.0 + 0.18)
tail_tap = tap(tail_x, tail_well + 0.18, tail_x + tail_row, tail_well + 0.18 + DIFF, "nsdm")
tail_diffs, tail_gates = finger_row(tail_x, tail_well + 0.74, 1.0, ["VDD", tail_gate, "S", tail_gate] * 2 + ["VDD"], "psdm", "lvtn")
tail_bar = gate_bar(tail_gates[0][0], tail_gates[-1][1], tail_well + 0.74 + 1.0 + BAR)
for x, net, (low, high) in tail_diffs:
    if net == "VDD":
        rect("met1", x - 0.13, tail_tap[1], x + 0.13, low + 0.1)
    else:
        y = tail_well + 0.74 + 0.5
        vias("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect("met2", x - 0.16, upper_left["S"][0], x + 0.16, y + 0.16)
rect("met1", tail_tap[0], tail_tap[1], RIGHT["VDD"] + 0.2, tail_tap[3])
stack(RIGHT["VDD"], (tail_tap[1] + tail_tap[3]) / 2, "met1", "met3")
rect("met1", tail_gates[0][0], tail_bar[0], RIGHT["PBIAS"] + 0.2, tail_bar[1])
stack(RIGHT["PBIAS"], sum(tail_bar) / 2, "met1", "met3")
label("met1", "VDD", tail_x + 1.0, (tail_tap[1] + tail_tap[3]) / 2)
label("met1", "PBIAS", tail_x + tail_row + 1.0, sum(tail_bar) / 2)

# pull-up: four series pairs in a VDD well under the ring, gates on the QFG bar below
pull_gate = (4.0, "bottom")
pull_x, pull_y = PULL_UP_AT
pull_row = 8 * 4.0 + 9 * DIFF
rect("nwell", pull_x - 0.18, pull_y - 0.18, pull_x + pull_row + 0.18, pull_y + 2.9 + 0.74)
pull_tap = tap(pull_x, pull_y + 2.9 + 0.27, pull_x + pull_row, pull_y + 2.9 + 0.27 + DIFF, "nsdm")
pull_diffs, pull_gates = finger_row(pull_x, pull_y, 2.9, ["OUT", pull_gate, None, pull_gate, "VDD", pull_gate, None, pull_gate] * 2 + ["OUT"],
                                    "psdm", "lvtn")
qfg_bar = gate_bar(pull_gates[0][0], pull_gates[-1][1], pull_y - HEAD)
for x, net, strip in pull_diffs:
    if net == "VDD":
        rect("met1", x - 0.13, strip[1] - 0.1, x + 0.13, pull_tap[3])
    elif net == "OUT":
        bus_vias(x, strip[1] - 0.6, strip[1] - 0.1)
        rect("met2", x - 0.16, strip[1] - 0.65, x + 0.16, out_y + out_bus["OUT"][1])
rect("met1", pull_tap[0], pull_tap[1], RIGHT["VDD"] + 0.2, pull_tap[3])
stack(RIGHT["VDD"], (pull_tap[1] + pull_tap[3]) / 2, "met1", "met3")

# PBIAS well: hvt pseudo-resistor pair and the power-on tie of QFG
well_x, well_y = PBIAS_WELL
rect("nwell", well_x, well_y - 1.36, well_x + 11.92, well_y)
tap(well_x + 0.18, well_y - 1.18, well_x + 0.18 + DIFF, well_y - 0.18, "nsdm")
resistor_diffs, resistor_gates = finger_row(well_x + 0.74, well_y - 0.6, 0.42, ["PBIAS", (4.0, "bottom"), None, (4.0, "top"), "QFG"],
                                            "psdm", "hvtp")
tie_diffs, tie_gates = finger_row(well_x + 10.81, well_y - 1.18, 1.0, ["QFG", (0.35, "bottom"), "PBIAS"], "psdm", "lvtn")
tied_head(resistor_gates[0], resistor_diffs[0][0], well_y - 0.6 - HEAD + 0.08, well_y - 0.6 - HEAD + 0.08, well_y - 0.3)
tied_head(resistor_gates[1], resistor_diffs[-1][0], well_y - 0.18 + BAR + 0.08, well_y - 0.5, well_y - 0.18 + BAR + 0.25)

# the tie's gate is contacted on a widened head, clear of its PBIAS strip
tie_gate = tie_gates[0]
head_y = well_y - 1.18 - HEAD
rect("poly", tie_gate[1] - 0.85, head_y, tie_gate[1], head_y + 0.33)
head(tie_gate[1] - 0.75, head_y + 0.08)
rect("li", tie_gate[1] - 0.83, head_y + 0.08, tie_gate[1] - 0.5, head_y + 0.25)
rect("mcon", tie_gate[1] - 0.75, head_y + 0.08, tie_gate[1] - 0.58, head_y + 0.25)
rect("met1", tie_gate[1] - 0.81, 0.0, tie_gate[1] - 0.52, head_y + 0.31)
label("met1", "PORB", tie_gate[1] - 0.665, 0.2)

# PBIAS strips down to a met2 line, QFG strips up to the pull-up bar
bias_line = well_y - 2.7
rect("met2", well_x, bias_line - 0.2, RIGHT["PBIAS"] + 0.3, bias_line + 0.2)
stack(RIGHT["PBIAS"], bias_line, "met2", "met3")
for x in (well_x + 0.18 + DIFF / 2, resistor_diffs[0][0], tie_diffs[-1][0]):
    rect("met1", x - 0.13, bias_line - 0.2, x + 0.13, well_y - 0.5)
    vias("via", x - 0.075, bias_line - 0.075, x + 0.075, bias_line + 0.075)
for x in (resistor_diffs[-1][0], tie_diffs[0][0]):
    rect("met1", x - 0.13, well_y - 0.5, x + 0.13, qfg_bar[1])

# Cc and Cq share their D2 top plates in met4
mim(*CC_AT, CC_SIDE)
mim(*CQ_AT, 10.0)
cc_x, cc_y = CC_AT
cq_x, cq_y = CQ_AT
rect("met4", LEFT["D2"] - 0.25, 7.6, cq_x + 1.0, 8.4)
vias("via3", LEFT["D2"] - 0.15, 7.7, LEFT["D2"] + 0.15, 8.3)
rect("met3", cc_x + 6.5, cc_y + CC_SIDE, cc_x + 8.5, out_y + out_bus["OUT"][1])
vias("via2", cc_x + 6.6, out_y + out_bus["OUT"][0] + 0.04, cc_x + 8.4, out_y + out_bus["OUT"][1] - 0.04)
qfg = sum(qfg_bar) / 2
rect("met3", cq_x + 10.0, qfg - 0.6, cq_x + 11.3, qfg + 0.6)
stack(cq_x + 10.9, qfg, "met1", "met3")
rect("met1", cq_x + 10.6, qfg_bar[0], pull_gates[0][0] + 0.5, qfg_bar[1])

# side trunks in met3
trunk(LEFT["VG"], sum(upper_left["bar"]) / 2, sum(lower_left["bar"]) / 2)
trunk(LEFT["S"], sum(upper_left["S"]) / 2, sum(lower_left["S"]) / 2)
trunk(LEFT["D1"], sum(upper_left["D"]) / 2, load_y + sum(load_bus["D1"]) / 2)
trunk(LEFT["D2"], sum(lower_left["D"]) / 2, 7.6)
trunk(RIGHT["D1"], sum(lower_right["D"]) / 2, load_y + sum(load_bus["D1"]) / 2)
trunk(RIGHT["D2"], sum(upper_right["D"]) / 2, middle)
trunk(RIGHT["S"], sum(upper_left["S"]) / 2, sum(lower_left["S"]) / 2)
trunk(RIGHT["VDD"], (tail_tap[1] + tail_tap[3]) / 2, (pull_tap[1] + pull_tap[3]) / 2)
trunk(RIGHT["PBIAS"], sum(tail_bar) / 2, bias_line)
for side in (LEFT, RIGHT):
    for island in (upper_left, lower_left):
        vias("via2", side["S"] - 0.15, sum(island["S"]) / 2 - 0.15, side["S"] + 0.15, sum(island["S"]) / 2 + 0.15)
    for name in ("D1", "D2"):
        vias("via2", side[name] - 0.15, load_y + load_bus[name][0] + 0.05, side[name] + 0.15, load_y + load_bus[name][1] - 0.05)
    vias("via2", side["D2"] - 0.1, middle - 0.1, side["D2"] + 0.1, middle + 0.1)
for island, side, name in ((upper_left, LEFT, "D1"), (lower_left, LEFT, "D2"), (upper_right, RIGHT, "D2"), (lower_right, RIGHT, "D1")):
    vias("via2", side[name] - 0.15, island["D"][0] + 0.05, side[name] + 0.15, island["D"][1] - 0.05)

label("met1", "VSS", RING_X[0] + 1.0, RING_BOTTOM + DIFF / 2)
label("met2", "D1", row_x + 1.0, load_y + sum(load_bus["D1"]) / 2)
label("met2", "D2", row_x + 1.0, load_y + sum(load_bus["D2"]) / 2)
label("met2", "OUT", row_x + 1.0, out_y + sum(out_bus["OUT"]) / 2)

# one polygon per touching group on every layer
for layer in index.values():
    merged = db.Region(top.shapes(layer)).merged()
    top.shapes(layer).clear()
    top.shapes(layer).insert(merged)

folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds")
os.makedirs(folder, exist_ok=True)
layout.write(os.path.join(folder, "ember_ota_core.gds"))
