# Bias layout: nbias master over its rsil, nbias gate-oxide bank, servo reference divider (ip/bias.sp)
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, one line a device, from ip/bias.sp (um)
MASTER = {"w": 40.0, "l": 0.5, "ng": 4}           # xmaster
MASTER_RES = {"w": 2.0, "l": 143.0}               # xrmaster, rsil
BANK = {"w": 40.0, "l": 10.0, "ng": 1}            # xdecouple1 to 4, a PCell each
BANK_FINGERS = 4
TIE = {"w": 1.0, "space": 0.6}                    # tie column between bank fingers
UNIT = {"w": 1.0, "l": 10.0}                      # xrdiv1 to 10, rppd
SERVOREF_CAP = {"w": 40.0, "l": 40.0}             # xcservoref, cmim

# Divider row, left to right: a dummy, the ten units, a dummy. Units 1 to 3
# sit above the tap, at places 2, 6 and 9, which puts the centre of the seven
# below it 0.07 of a pitch from the row's. A linear gradient along the row then
# moves servoref by 0.07 of its change over one pitch, where the three at one
# end would move it by 1.5.
PLACES = {1: 2, 2: 6, 3: 9, 4: 1, 5: 3, 6: 4, 7: 5, 8: 7, 9: 8, 10: 10}
UNITS = 10
TAP = 3

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0), "Metal2.label": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut layer between METALS[i] and METALS[i + 1]: size, array space, enclosure
CUTS = [("Via1", 0.19, 0.29, 0.06), ("Via2", 0.19, 0.29, 0.06),
        ("Via3", 0.19, 0.29, 0.06), ("Via4", 0.19, 0.29, 0.06),
        ("TopVia1", 0.42, 0.42, 0.42)]
GRID = 0.005

# Floor plan (um). The master's rsil runs up the left edge, the master sits
# beside its top end, and the bank, the divider and the MIM stack up the
# column on the right.
GND_Y = (0.0, 3.0)
RES_X = 1.0
RES_Y = 4.5                 # lower end of the master's rsil body
COLUMN_X = 14.0             # left edge of the right column
NBIAS_X = (9.0, 10.5)       # nbias trunk on Metal3
BANK_Y = 5.0
ROW_Y = 60.0                # divider bodies' lower ends
UNIT_PITCH = 2.4
TRACK_PITCH = 1.0
TRACK = 0.5
MIM_Y = 88.0
SOURCE_Y = (147.4, 149.0)   # master source bus on Metal2, across the rsil's top head
MOS_Y = 150.0               # master Activ
BUS = 3.0
GATE_EXTENSION = 1.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def cuts(name, x1, y1, x2, y2, size, space, enclosure):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in {(x1, y1, x2, y2)}")
    left = (x1 + x2 - columns * pitch + space) / 2
    bottom = (y1 + y2 - rows * pitch + space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            box(name, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Pads on every metal from lower to upper over one outline, with their vias."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        name, size, space, enclosure = CUTS[index]
        cuts(name, x1, y1, x2, y2, size, space, enclosure)


def device(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.dbbox().empty():
        raise RuntimeError(f"PCell {name} {params} came back empty")
    return cell


def place(cell, x, y):
    trans = db.DTrans(db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes(cell, name, trans):
    found = []
    iterator = cell.begin_shapes_rec(layer(name))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(trans))
        iterator.next()
    return sorted(found, key=lambda found_box: (found_box.left, found_box.bottom))


def mos(params, x, y):
    """Places an nmosHV; returns its Metal1 strips and gate fingers in place."""
    cell = device("nmosHV", {"w": f"{params['w']}u", "l": f"{params['l']}u", "ng": params["ng"]})
    trans = place(cell, x, y)
    strips, gates = shapes(cell, "Metal1", trans), shapes(cell, "GatPoly", trans)
    if len(strips) != params["ng"] + 1 or len(gates) != params["ng"]:
        raise RuntimeError("unexpected nmosHV fingers")
    return strips, gates


def resistor(kind, params, x, y):
    """Places a resistor with its body's lower left corner at x, y; returns its lower and upper heads."""
    cell = device(kind, {"w": f"{params['w']}u", "l": f"{params['l']}u"})
    heads = shapes(cell, "Metal1", place(cell, x, y))
    return min(heads, key=lambda head: head.top), max(heads, key=lambda head: head.top)


def label(text, x, y):
    top.shapes(layer("Metal2.label")).insert(db.DText(text, snap(x), snap(y)))


# Master's rsil up the left edge, its foot on the gnd bar
res_low, res_high = resistor("rsil", MASTER_RES, RES_X, RES_Y)
box("Metal1", res_low.left, GND_Y[1] - 0.5, res_low.right, res_low.top)

# Master beside the rsil's top end: sources down to the source bus, drains up to vcc
strips, gates = mos(MASTER, COLUMN_X, MOS_Y)
finger = MASTER["w"] / MASTER["ng"]
left, right = strips[0].left - 0.2, strips[-1].right + 0.2
vcc_bus = box("Metal2", RES_X, MOS_Y + finger + 0.4, right + 4.0, MOS_Y + finger + 0.4 + BUS)
for index, strip in enumerate(strips):
    centre = strip.center().x
    if index % 2 == 0:
        box("Metal1", centre - 0.25, SOURCE_Y[0], centre + 0.25, MOS_Y + finger)
        cuts("Via1", centre - 0.25, SOURCE_Y[0], centre + 0.25, SOURCE_Y[1], 0.19, 0.29, 0.06)
    else:
        box("Metal1", centre - 0.19, MOS_Y, centre + 0.19, vcc_bus[3])
        box("Metal2", centre - 0.19, MOS_Y, centre + 0.19, vcc_bus[3])
        cuts("Via1", centre - 0.19, MOS_Y, centre + 0.19, vcc_bus[3], 0.19, 0.29, 0.06)
box("Metal1", res_high.left, res_high.bottom, res_high.right, SOURCE_Y[1])
cuts("Via1", res_high.left, res_high.bottom, res_high.right, SOURCE_Y[1], 0.19, 0.29, 0.06)
source_bus = box("Metal2", res_high.left, SOURCE_Y[0], right, SOURCE_Y[1])
label("refsense", (res_high.right + left) / 2, (SOURCE_Y[0] + SOURCE_Y[1]) / 2)
label("vcc", right + 2.0, (vcc_bus[1] + vcc_bus[3]) / 2)

# Master gate bar under the fingers, contacted at both ends up to the nbias trunk
bar_left = gates[0].left - GATE_EXTENSION - 0.34
bar_right = gates[-1].right + GATE_EXTENSION + 0.34
box("GatPoly", bar_left, MOS_Y - 0.68, bar_right, MOS_Y - 0.18)
pads = []
for centre in (bar_left + 0.3, bar_right - 0.3):
    box("Cont", centre - 0.08, MOS_Y - 0.51, centre + 0.08, MOS_Y - 0.35)
    pads.append((centre - 0.3, MOS_Y - 0.68, centre + 0.3, MOS_Y - 0.18))
    stack("Metal1", "Metal3", *pads[-1])
box("Metal3", NBIAS_X[0], pads[0][1], pads[-1][2], pads[0][3])

# nbias bank at the foot of the column: gates joined over the fingers, sources and drains down to gnd.
# Ties at the ends of a 40 um finger leave its middle over LU.b's 20 um away,
# so the fingers stand apart with a substrate tie column between each two.
bank_strips, bank_gates = [], []
finger_x = COLUMN_X
for finger_index in range(BANK_FINGERS):
    if finger_index:
        tie_x = finger_x + TIE["space"]
        place(device("ptap1", {"w": f"{TIE['w']}u", "l": f"{BANK['w']}u"}), tie_x, BANK_Y)
        box("Metal1", tie_x + 0.25, GND_Y[1] - 0.5, tie_x + TIE["w"] - 0.25, BANK_Y + BANK["w"] - 0.15)
        finger_x = tie_x + TIE["w"] + TIE["space"]
    strips, gates = mos(BANK, finger_x, BANK_Y)
    bank_strips += strips
    bank_gates += gates
    finger_x = strips[-1].right + 0.07
bank_finger = BANK["w"]
box("ThickGateOx", COLUMN_X - 0.27, BANK_Y - 0.52, finger_x + 0.27, BANK_Y + bank_finger + 0.52)
bank_bar = box("GatPoly", bank_gates[0].left, BANK_Y + bank_finger + 0.18,
               bank_gates[-1].right, BANK_Y + bank_finger + 1.2)
for gate in bank_gates:
    cuts("Cont", gate.left, bank_bar[1] + 0.2, gate.right, bank_bar[3] - 0.2, 0.16, 0.2, 0.07)
bank_pad = box("Metal1", bank_gates[0].left, bank_bar[1] + 0.12, bank_gates[-1].right, bank_bar[3] - 0.12)
for strip in bank_strips:
    box("Metal1", strip.center().x - 0.25, GND_Y[1] - 0.5, strip.center().x + 0.25, strip.top)
nbias_pad = (NBIAS_X[0], bank_pad[1], NBIAS_X[1], bank_pad[3] + 1.5)
stack("Metal1", "Metal3", *nbias_pad)
box("Metal1", nbias_pad[0], bank_pad[1], bank_pad[2], bank_pad[3])
box("Metal3", NBIAS_X[0], nbias_pad[1], NBIAS_X[1], pads[0][3])
label("nbias", sum(NBIAS_X) / 2, (nbias_pad[1] + nbias_pad[3]) / 2)

# gnd bar across the foot, over the substrate tie
column_right = max(bank_strips[-1].right, right) + 4.0
box("Metal1", RES_X, GND_Y[0], column_right + 4.0, GND_Y[1])
box("Metal2", RES_X, GND_Y[0], column_right + 4.0, GND_Y[1])
cuts("Via1", RES_X, GND_Y[0], column_right + 4.0, GND_Y[1], 0.19, 0.29, 0.06)
tie = device("ptap1", {"w": f"{column_right - RES_X:.2f}u", "l": "2u"})
place(tie, RES_X + 0.5, GND_Y[0] + 0.5)
label("gnd", column_right, 1.5)

# Divider units, odd units with their first end up and even ones with it down,
# so that each tap joins two heads on one side of the row
heads = {}
for place_index in range(UNITS + 2):
    low, high = resistor("rppd", UNIT, COLUMN_X + 1.0 + place_index * UNIT_PITCH, ROW_Y)
    heads[place_index] = (low, high)
ends = {}
for unit, place_index in PLACES.items():
    low, high = heads[place_index]
    ends[unit] = (high, low) if unit % 2 else (low, high)
dummies = [heads[0], heads[UNITS + 1]]

# Each net is a Metal2 track beside the row, reached by Metal1 from its heads
nets = {"vref": [ends[1][0]]}
for unit in range(1, UNITS):
    name = "servoref" if unit == TAP else f"div{unit}"
    nets[name] = [ends[unit][1], ends[unit + 1][0]]
nets["gnd"] = [ends[UNITS][1]] + [head for pair in dummies for head in pair]
tracks = {}
counts = {"low": 0, "high": 0}
for name, members in nets.items():
    for head in members:
        side = "high" if head.bottom > ROW_Y else "low"
        if (name, side) not in tracks:
            counts[side] += 1
            offset = counts[side] * TRACK_PITCH
            y = ROW_Y + UNIT["l"] + 0.6 + offset if side == "high" else ROW_Y - 0.6 - offset - TRACK
            tracks[(name, side)] = [y, head.left, head.right]
        track = tracks[(name, side)]
        track[1], track[2] = min(track[1], head.left), max(track[2], head.right)
        stub_top = track[0] + TRACK if side == "high" else head.top
        stub_bottom = head.bottom if side == "high" else track[0]
        box("Metal1", head.left, stub_bottom, head.right, stub_top)
        cuts("Via1", head.left, track[0], head.right, track[0] + TRACK, 0.19, 0.29, 0.05)
for (name, side), (y, x1, x2) in tracks.items():
    box("Metal2", x1, y, x2, y + TRACK)
row_right = COLUMN_X + 1.0 + (UNITS + 1) * UNIT_PITCH + UNIT["w"]

# gnd tracks and the MIM's bottom plate down a riser on the right to the gnd bar
riser = (column_right, GND_Y[0], column_right + 2.0, MOS_Y + 2.0)
box("Metal2", *riser)

# Substrate tie beside the master, on the riser
master_tie = device("ptap1", {"w": "1u", "l": f"{finger}u"})
tie_x = right + 6.0
place(master_tie, tie_x, MOS_Y)
box("Metal1", tie_x + 0.1, MOS_Y, tie_x + 0.9, MOS_Y + 2.0)
cuts("Via1", tie_x + 0.1, MOS_Y, tie_x + 0.9, MOS_Y + 2.0, 0.19, 0.29, 0.06)
box("Metal2", tie_x, MOS_Y, column_right + 2.0, MOS_Y + 2.0)
for side in ("low", "high"):
    y, x1, x2 = tracks[("gnd", side)]
    box("Metal2", x2, y, column_right + 2.0, y + TRACK)

# vref track out to the left edge of the column, servoref up to the MIM's top plate
y, x1, x2 = tracks[("vref", "high")]
vref_pad = box("Metal2", NBIAS_X[1] + 1.0, y, x1, y + TRACK)
label("vref", vref_pad[0] + 0.5, y + TRACK / 2)
mim = device("cmim", {"w": f"{SERVOREF_CAP['w']}u", "l": f"{SERVOREF_CAP['l']}u"})
mim_trans = place(mim, COLUMN_X + 1.0, MIM_Y)
plate = shapes(mim, "TopMetal1", mim_trans)[0]
bottom_plate = shapes(mim, "Metal5", mim_trans)[0]
y, x1, x2 = tracks[("servoref", "low")]
drop_x = (row_right + 1.0, row_right + 3.0)
box("Metal2", x2, y, drop_x[1], y + TRACK)
stack("Metal2", "Metal5", drop_x[0], y, drop_x[1], y + TRACK)
turn = (drop_x[0] - 0.5, bottom_plate.bottom - 4.0, drop_x[1] + 0.5, bottom_plate.bottom - 1.0)
box("Metal5", drop_x[0], y, drop_x[1], turn[3])
stack("Metal5", "TopMetal1", *turn)
box("TopMetal1", turn[0], turn[1], turn[2], plate.bottom + 2.0)
label("servoref", drop_x[1] - 0.5, y + TRACK / 2)
ground_plate = (column_right, MIM_Y + 4.0, column_right + 2.0, MIM_Y + 8.0)
stack("Metal2", "Metal5", *ground_plate)
box("Metal5", bottom_plate.right - 1.0, ground_plate[1], ground_plate[2], ground_plate[3])

if len(layout.top_cells()) != 1:
    raise RuntimeError("stray top cells: " + ", ".join(cell.name for cell in layout.top_cells()))
layout.write(sys.argv[1])
outline = top.dbbox()
print(f"bias {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")
