# Bias amplifier layout: common-centroid pair and mirror, bias row, driver, Miller MIM (ip/biasamp.sp)
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes from ip/biasamp.sp, finger width and length in um
PAIR = (20.0, 2.0)          # xminm, xminp: two fingers each
MIRROR = (20.0, 4.0)        # xmdiode, xmmirror: two fingers each
DRIVER = (40.0, 4.0, 4)     # xmdriver
REFERENCE = (16.0, 1.0)     # xmbias one finger, xmtail two, xmload four
BIAS_RES = {"w": "1u", "l": "142u"}    # xrbias, rppd
ZERO_RES = {"w": "1u", "l": "4u"}      # xrzero, rppd
MILLER = {"w": "47u", "l": "47u"}      # xcmiller

# Finger order. A common centroid needs two fingers a side; each row has one
# dummy at either end, drawn as its own device with every terminal on the rail.
#   pair       A B B A    A xminm (inm, diode), B xminp (inp, first)
#   mirror     A B B A    A xmdiode, B xmmirror
#   reference  L L T T L L R   xmload, xmtail, xmbias
# Currents are at most 160 uA, so minimum metal carries them everywhere.

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0), "MIM": (36, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut between METALS[i] and METALS[i + 1]: size, space, enclosure
CUTS = [("Via1", 0.19, 0.29, 0.06), ("Via2", 0.19, 0.29, 0.06),
        ("Via3", 0.19, 0.29, 0.06), ("Via4", 0.19, 0.29, 0.06),
        ("TopVia1", 0.42, 0.42, 0.42)]
GRID = 0.005

# Floor plan (um): gnd rail, NMOS rows, PMOS rows, vcc rail, MIM, bottom to top.
# The bias rppd runs up the left edge, the out and first tracks up the right.
RAIL = 2.5                  # height of the gnd and vcc rails
ROW_GAP = 0.6               # Activ of a dummy or tap to its neighbour
STRIP = 0.25                # half width of a source or drain strip on Metal1
PAD = 0.25                  # half width of a gate contact pad
BUS = 0.8                   # height of a Metal2 bus
RIGHT = 59.5                # right edge of the rails and tracks

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("biasamp")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def cuts(name, x1, y1, x2, y2):
    size, space, enclosure = next((s, p, e) for n, s, p, e in CUTS if n == name)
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
    """Pads on every metal from lower to upper over one outline, with their cuts."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        cuts(CUTS[index][0], x1, y1, x2, y2)


def place(pcell, params, x, y):
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None or device.dbbox().empty():
        raise RuntimeError(f"PCell {pcell} {params} came back empty")
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(x), snap(y))))
    return device


def shapes_of(device, name, x, y):
    found = []
    iterator = device.begin_shapes_rec(layer(name))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).moved(db.DVector(x, y)))
        iterator.next()
    return found


def label(name, text, x, y):
    top.shapes(layer(name)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Row:
    """One MOS PCell of equal fingers: strip centres, gate spans, Activ outline."""

    def __init__(self, pcell, finger, length, fingers, x, y):
        self.finger, self.length, self.x, self.y = finger, length, x, y
        place(pcell, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
        pitch = length + 0.38
        self.strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        self.gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + length) for i in range(fingers)]
        self.left, self.right = x, x + fingers * pitch + 0.3
        self.bottom, self.top = y, y + finger

    def riser(self, index, y1, y2):
        """Source or drain strip on Metal1, widened and run from the Activ to y1 and y2."""
        centre = self.strips[index]
        return box("Metal1", centre - STRIP, min(y1, self.bottom), centre + STRIP, max(y2, self.top))

    def bar(self, left, right, below=True):
        """Gate bar of GatPoly along one end of the fingers."""
        y = self.bottom - 0.68 if below else self.top + 0.18
        return box("GatPoly", left, y, right, y + 0.5)

    def contact(self, x, below=True):
        y = self.bottom - 0.51 if below else self.top + 0.35
        box("Cont", x - 0.08, y, x + 0.08, y + 0.16)
        return y + 0.08


def via12(x, y1, y2):
    """Via1 where a strip at x meets a bus from y1 to y2."""
    cuts("Via1", x - STRIP, y1, x + STRIP, y2)


def dummy(pcell, finger, length, x, y, rail_y, outer):
    """A one-finger dummy with gate, source and drain on the rail at rail_y."""
    row = Row(pcell, finger, length, 1, x, y)
    below = rail_y < y
    far = row.strips[outer]
    gate_left, gate_right = row.gates[0]
    if below:
        # gate bar under the finger, contacted under the outer strip
        row.bar(min(far - 0.15, gate_left), max(far + 0.15, gate_right))
        row.contact(far)
        for centre in row.strips:
            box("Metal1", centre - STRIP, rail_y, centre + STRIP, row.top)
    else:
        # gate pad above the finger, both strips joined over it
        box("GatPoly", gate_left, row.top, gate_right, row.top + 0.8)
        row.contact((gate_left + gate_right) / 2, below=False)
        box("Metal1", row.left - 0.1, row.top - 0.5, row.right + 0.1, row.top + 0.8)
        box("Metal1", far - STRIP, row.bottom, far + STRIP, rail_y)
    return row


def tap(pcell, x, y, height, rail_y):
    """A tap strip one micron wide, its Metal1 run to the rail at rail_y.
    Returns the Activ and Metal1 outlines."""
    device = place(pcell, {"w": "1u", "l": f"{height:g}u"}, x, y)
    metal = max(shapes_of(device, "Metal1", x, y), key=lambda b: b.height())
    activ = max(shapes_of(device, "Activ", x, y), key=lambda b: b.height())
    box("Metal1", metal.left, min(metal.bottom, rail_y), metal.right, max(metal.top, rail_y))
    return activ, metal


# gnd rail and its substrate tie
box("Metal1", 0.0, 0.0, RIGHT, RAIL)
box("Metal2", 0.0, 0.0, RIGHT, RAIL)
cuts("Via1", 0.0, 0.0, RIGHT, RAIL)
place("ptap1", {"w": "50u", "l": "1.5u"}, 3.0, 0.5)

# Heights of the rows and buses
Y_N = 5.0
FIRST_BUS = (Y_N + MIRROR[0] + 0.5, Y_N + MIRROR[0] + 0.5 + BUS)
DIODE_BUS = (FIRST_BUS[1] + 0.6, FIRST_BUS[1] + 0.6 + BUS)
Y_P = DIODE_BUS[1] + 2.5
TAIL_BUS = (Y_P + PAIR[0] + 2.0, Y_P + PAIR[0] + 2.0 + BUS)
OUT_HIGH = (TAIL_BUS[1] + 0.6, TAIL_BUS[1] + 0.6 + BUS)
Y_R = OUT_HIGH[1] + 1.0
VCC_RAIL = (Y_R + REFERENCE[0] + 0.6, Y_R + REFERENCE[0] + 0.6 + RAIL)

# NMOS rows, sources down to the gnd rail
tap("ptap1", 2.2, Y_N, MIRROR[0], RAIL)
mirror_dummy_left = dummy("nmosHV", *MIRROR, 3.8, Y_N, RAIL, outer=0)
mirror = Row("nmosHV", *MIRROR, 4, mirror_dummy_left.right + ROW_GAP, Y_N)
mirror_dummy_right = dummy("nmosHV", *MIRROR, mirror.right + ROW_GAP, Y_N, RAIL, outer=1)
middle_tap, _ = tap("ptap1", mirror_dummy_right.right + ROW_GAP, Y_N, MIRROR[0], RAIL)
driver = Row("nmosHV", DRIVER[0], DRIVER[1], DRIVER[2], middle_tap.right + ROW_GAP, Y_N)
right_tap, _ = tap("ptap1", driver.right + ROW_GAP, Y_N, DRIVER[0], RAIL)

# Mirror: sources s1 and s3 on gnd. The gate bar is contacted under the
# diode drains s0 and s4, which ties xmdiode's gate to its drain.
mirror.bar(mirror.strips[0] - 0.15, mirror.strips[4] + 0.15)
for index in (1, 3):
    mirror.riser(index, RAIL, mirror.top)
mirror.riser(2, mirror.bottom, mirror.top)
for index in (0, 4):
    mirror.contact(mirror.strips[index])
    mirror.riser(index, mirror.bottom - 0.56, DIODE_BUS[1])
    via12(mirror.strips[index], *DIODE_BUS)
box("Metal2", mirror.strips[0] - STRIP, DIODE_BUS[0], mirror.strips[4] + STRIP, DIODE_BUS[1])

# Driver: sources s0, s2 and s4 on gnd, drains s1 and s3 up to the out bus.
# Its gate bar is contacted under the drains and joins first on Metal2.
OUT_LOW = (driver.top + 0.5, driver.top + 0.5 + BUS)
GATE_LINE = (Y_N - 1.6, Y_N - 1.1)
driver.bar(driver.gates[0][0], driver.gates[-1][1])
for index in (0, 2, 4):
    driver.riser(index, RAIL, driver.top)
for index in (1, 3):
    centre = driver.strips[index]
    driver.contact(centre)
    box("Metal1", centre - PAD, GATE_LINE[0], centre + PAD, Y_N - 0.3)
    cuts("Via1", centre - PAD, GATE_LINE[0], centre + PAD, GATE_LINE[1])
    driver.riser(index, driver.bottom, OUT_LOW[1])
    via12(centre, *OUT_LOW)
FIRST_TRACK = (RIGHT - 1.5, RIGHT - 0.5)     # first, Metal3 up to the zero resistor
OUT_TRACK = (RIGHT - 4.5, RIGHT - 3.5)       # out, Metal3 up to the MIM
first_riser = (middle_tap.left + 0.05, middle_tap.right - 0.05)
box("Metal2", first_riser[0], GATE_LINE[0], FIRST_TRACK[1], GATE_LINE[1])
box("Metal2", first_riser[0], GATE_LINE[0], first_riser[1], FIRST_BUS[1])
box("Metal2", mirror.strips[2] - STRIP, FIRST_BUS[0], first_riser[1], FIRST_BUS[1])
box("Metal2", driver.strips[1] - STRIP, OUT_LOW[0], OUT_TRACK[1], OUT_LOW[1])

# PMOS pair over the mirror, centred on the same strip s2
pair_width = 4 * (PAIR[1] + 0.38) + 0.3
pair_x = mirror.strips[2] - pair_width / 2
pair = Row("pmosHV", *PAIR, 4, pair_x, Y_P)
pair_dummy_left = dummy("pmosHV", *PAIR, pair.left - ROW_GAP - (PAIR[1] + 0.68), Y_P, VCC_RAIL[0], outer=0)
pair_dummy_right = dummy("pmosHV", *PAIR, pair.right + ROW_GAP, Y_P, VCC_RAIL[0], outer=1)

# One pSD over the pair and its dummies; their own would leave a notch.
box("pSD", pair_dummy_left.left - 0.18, Y_P - 0.4, pair_dummy_right.right + 0.18, pair.top + 0.4)

# Pair drains down to the buses they share with the mirror; s2 meets the
# mirror's s2 in one strip.
for index in (0, 4):
    pair.riser(index, DIODE_BUS[0], pair.top)
    via12(pair.strips[index], *DIODE_BUS)
pair.riser(2, mirror.top, pair.top)
via12(pair.strips[2], *FIRST_BUS)

# inp: gate bar under the inner fingers, two pads, joined on Metal3
pair.bar(pair.gates[1][0], pair.gates[2][1])
inp_pads = []
for left, right in pair.gates[1:3]:
    centre = (left + right) / 2
    pair.contact(centre)
    box("Metal1", centre - PAD, Y_P - 1.7, centre + PAD, Y_P - 0.28)
    cuts("Via1", centre - PAD, Y_P - 1.7, centre + PAD, Y_P - 1.3)
    box("Metal2", centre - PAD, Y_P - 1.7, centre + PAD, Y_P - 0.9)
    cuts("Via2", centre - PAD, Y_P - 1.3, centre + PAD, Y_P - 0.9)
    inp_pads.append(centre)
box("Metal3", inp_pads[0] - PAD, Y_P - 1.3, inp_pads[1] + PAD, Y_P - 0.9)

# inm: a pad over each outer finger, joined on Metal3
inm_pads = []
for left, right in (pair.gates[0], pair.gates[3]):
    centre = (left + right) / 2
    box("GatPoly", left, pair.top, right, pair.top + 0.8)
    pair.contact(centre, below=False)
    box("Metal1", centre - PAD, pair.top + 0.28, centre + PAD, pair.top + 1.7)
    cuts("Via1", centre - PAD, pair.top + 1.3, centre + PAD, pair.top + 1.7)
    box("Metal2", centre - PAD, pair.top + 0.9, centre + PAD, pair.top + 1.7)
    cuts("Via2", centre - PAD, pair.top + 0.9, centre + PAD, pair.top + 1.3)
    inm_pads.append(centre)
box("Metal3", inm_pads[0] - PAD, pair.top + 0.9, inm_pads[1] + PAD, pair.top + 1.3)

# Pair sources up to the tail bus
for index in (1, 3):
    pair.riser(index, pair.bottom, TAIL_BUS[1])
    via12(pair.strips[index], *TAIL_BUS)
box("Metal2", pair.strips[1] - STRIP, TAIL_BUS[0], pair.strips[3] + STRIP, TAIL_BUS[1])

# Reference row: load, tail and bias diode on one gate bar, sources up to vcc
reference_width = 7 * (REFERENCE[1] + 0.38) + 0.3
reference = Row("pmosHV", *REFERENCE, 7, mirror.strips[2] - reference_width / 2, Y_R)
reference.bar(reference.gates[0][0], reference.strips[7] + 0.15)
for index in (0, 2, 4, 6):
    reference.riser(index, reference.bottom, VCC_RAIL[0])
for index in (1, 5):
    reference.riser(index, OUT_HIGH[0], reference.top)
    via12(reference.strips[index], *OUT_HIGH)
reference.riser(3, TAIL_BUS[0], reference.top)
via12(reference.strips[3], *TAIL_BUS)
box("Metal2", reference.strips[1] - STRIP, OUT_HIGH[0], OUT_TRACK[1], OUT_HIGH[1])

# pbias: the diode's drain s7 on the gate bar, out on Metal3 to the bias rppd
reference.contact(reference.strips[7])
reference.riser(7, reference.bottom - 0.56, reference.top)
PBIAS_LINE = (reference.bottom + 4.0, reference.bottom + 4.5)
stack("Metal1", "Metal3", reference.strips[7] - STRIP, PBIAS_LINE[0],
      reference.strips[7] + STRIP, PBIAS_LINE[1])

# vcc rail with the n-well tie under it; the pair dummies and well taps rise to it
box("Metal1", 3.0, VCC_RAIL[0], RIGHT, VCC_RAIL[1])
box("Metal2", 3.0, VCC_RAIL[0], RIGHT, VCC_RAIL[1])
cuts("Via1", 3.0, VCC_RAIL[0], RIGHT, VCC_RAIL[1])
place("ntap1", {"w": f"{reference.right - reference.left:.2f}u", "l": "1u"}, reference.left, VCC_RAIL[0] + 0.75)
for row, side in ((pair_dummy_left, -1), (pair_dummy_right, 1)):
    edge = row.left - ROW_GAP - 1.0 if side < 0 else row.right + ROW_GAP
    _, metal = tap("ntap1", edge, Y_P, PAIR[0], VCC_RAIL[0])
    if side < 0:
        box("Metal1", metal.left, row.top - 0.5, row.left, row.top + 0.8)
    else:
        box("Metal1", row.right, row.top - 0.5, metal.right, row.top + 0.8)

# n-well and thick oxide over the PMOS rows, thick oxide over the NMOS rows
well_left = pair_dummy_left.left - ROW_GAP - 1.0 - 0.7
well_right = pair_dummy_right.right + ROW_GAP + 1.0 + 0.7
box("NWell", well_left, Y_P - 0.8, well_right, VCC_RAIL[1] + 0.2)
box("ThickGateOx", well_left, Y_P - 0.8, well_right, VCC_RAIL[0] + 0.1)
box("ThickGateOx", 2.2 - 0.7, Y_N - 0.8, right_tap.right + 0.7, driver.top + 0.6)

# Miller MIM over the vcc rail: Metal5 bottom plate on out, TopMetal1 top plate on zero
MIM_X, MIM_Y = 5.0, VCC_RAIL[1] + 2.0
miller = place("cmim", MILLER, MIM_X, MIM_Y)
plate = shapes_of(miller, "Metal5", MIM_X, MIM_Y)[0]
mim = shapes_of(miller, "MIM", MIM_X, MIM_Y)[0]

# out: driver bus and load bus joined on Metal3, up to the bottom plate
out_top = plate.bottom + 3.0
box("Metal3", OUT_TRACK[0], OUT_LOW[0], OUT_TRACK[1], out_top)
cuts("Via2", OUT_TRACK[0], OUT_LOW[0], OUT_TRACK[1], OUT_LOW[1])
cuts("Via2", OUT_TRACK[0], OUT_HIGH[0], OUT_TRACK[1], OUT_HIGH[1])
stack("Metal3", "Metal5", OUT_TRACK[0], out_top - 2.0, OUT_TRACK[1], out_top)
box("Metal5", plate.right - 1.0, out_top - 2.0, OUT_TRACK[1], out_top)

# Zero resistor beside the MIM: first below, zero above, up to the top plate
zero_y = mim.center().y - 2.0
zero = place("rppd", ZERO_RES, FIRST_TRACK[0], zero_y)
heads = sorted(shapes_of(zero, "Metal1", FIRST_TRACK[0], zero_y), key=lambda b: b.bottom)
first_head, zero_head = heads[0], heads[-1]
stack("Metal1", "Metal3", FIRST_TRACK[0], first_head.bottom - 1.0, FIRST_TRACK[1], first_head.top)
box("Metal3", FIRST_TRACK[0], GATE_LINE[0], FIRST_TRACK[1], first_head.top)
cuts("Via2", FIRST_TRACK[0], GATE_LINE[0], FIRST_TRACK[1], GATE_LINE[1])
strap = (FIRST_TRACK[0] - 0.6, zero_head.bottom, FIRST_TRACK[1] + 0.4, zero_head.bottom + 2.4)
stack("Metal1", "TopMetal1", *strap)
box("TopMetal1", mim.right - 5.0, strap[1], strap[2], strap[3])

# Bias rppd up the left edge: gnd at the foot, pbias at the head
bias_y = RAIL + 0.5
bias = place("rppd", BIAS_RES, 0.0, bias_y)
heads = sorted(shapes_of(bias, "Metal1", 0.0, bias_y), key=lambda b: b.bottom)
foot, head = heads[0], heads[-1]
box("Metal1", foot.left, RAIL - 0.5, foot.right, foot.top)
stack("Metal1", "Metal3", head.left, head.bottom, head.right, head.top + 1.0)
box("Metal3", head.left, PBIAS_LINE[0], head.right, head.top + 1.0)
box("Metal3", head.left, PBIAS_LINE[0], reference.strips[7] + STRIP, PBIAS_LINE[1])

# Port labels
label("Metal2.label", "inp", inp_pads[0], Y_P - 1.3)
label("Metal2.label", "inm", inm_pads[0], pair.top + 1.3)
label("Metal2.label", "out", (driver.strips[1] + driver.strips[3]) / 2, sum(OUT_LOW) / 2)
label("Metal2.label", "vcc", RIGHT - 8.0, sum(VCC_RAIL) / 2)
label("Metal2.label", "gnd", RIGHT - 8.0, RAIL / 2)

if len(layout.top_cells()) != 1:
    raise RuntimeError("stray top cells: " + ", ".join(cell.name for cell in layout.top_cells()))
layout.write(sys.argv[1])
outline = top.dbbox()
print(f"biasamp {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")
