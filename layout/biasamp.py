# Bias amplifier layout: common-centroid pair and mirror, bias, tail and load devices, driver, Miller MIM (ip/biasamp.sp)
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes from ip/biasamp.sp, finger width and length in um
PAIR = (20.0, 2.0)          # xminm, xminp: two fingers each
MIRROR = (20.0, 4.0)        # xmdiode, xmmirror: two fingers each
DRIVER = (160.0, 4.0)       # xmdriver, one finger
BIAS = (16.0, 1.0)          # xmbias, one finger
TAIL = (32.0, 1.0)          # xmtail, one finger
LOAD = (64.0, 1.0)          # xmload, one finger
BIAS_RES = {"w": "1u", "l": "142u"}    # xrbias, rppd
ZERO_RES = {"w": "1u", "l": "4u"}      # xrzero, rppd
MILLER = {"w": "47u", "l": "47u"}      # xcmiller

# Finger order. A common centroid needs two fingers a side; each row has a
# dummy GatPoly stripe at either end, with no Activ under it, tied to the rail.
#   pair       A B B A    A xminm (inm, diode), B xminp (inp, first)
#   mirror     A B B A    A xmdiode, B xmmirror
# Each extracted device costs every transient of the driver, so the static
# devices are one finger each. The driver's 160 um finger runs up the right
# edge beside the MIM and sets the cell's height.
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

# Floor plan (um). The gnd rail runs along the bottom. Above it sit the mirror,
# the pair with the bias, tail and load devices beside it in one n-well, the
# vcc rail, the zero resistor and the MIM. The bias rppd runs up the left edge,
# the driver up the right edge.
RAIL = 2.5                  # height of the gnd and vcc rails
ROW_GAP = 0.6               # Activ or dummy stripe to its neighbour's Activ
DUMMY_GAP = 0.07            # dummy stripe to its row's Activ, the kit's least (Gat.d)
STRIP = 0.25                # half width of a source or drain strip on Metal1
PAD = 0.25                  # half width of a gate contact pad
BUS = 0.8                   # height of a Metal2 bus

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

    def tab(self, index, y1, y2):
        """A short widening of one strip, where a via lands on it."""
        centre = self.strips[index]
        return box("Metal1", centre - STRIP, y1, centre + STRIP, y2)

    def bar(self, left, right, below=True):
        """Gate bar of GatPoly along one end of the fingers."""
        y = self.bottom - 0.68 if below else self.top + 0.18
        return box("GatPoly", left, y, right, y + 0.5)

    def contact(self, x, below=True):
        y = self.bottom - 0.51 if below else self.top + 0.35
        box("Cont", x - 0.08, y, x + 0.08, y + 0.16)
        return y + 0.08

    def dummies(self):
        """GatPoly stripes of the row's gate length at either end, off the Activ.
        The outer diffusion strip is 0.34 um wide, so a stripe DUMMY_GAP from
        the Activ stands 0.41 um from the outer gate, where the row's own
        gates are 0.38 um apart."""
        spans = [(self.left - DUMMY_GAP - self.length, self.left - DUMMY_GAP),
                 (self.right + DUMMY_GAP, self.right + DUMMY_GAP + self.length)]
        return [box("GatPoly", x1, self.bottom - 0.18, x2, self.top + 0.18) for x1, x2 in spans]


def tie(stripe, y):
    """A contact on a dummy stripe at y, centred; returns its centre."""
    centre = (stripe[0] + stripe[2]) / 2
    box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    return centre


def via12(x, y1, y2):
    """Via1 where a strip at x meets a bus from y1 to y2."""
    cuts("Via1", x - STRIP, y1, x + STRIP, y2)


def tap(pcell, x, y, height, rail_y):
    """A tap strip one micron wide, its Metal1 run to the rail at rail_y.
    Returns the Activ and Metal1 outlines."""
    device = place(pcell, {"w": "1u", "l": f"{height:g}u"}, x, y)
    metal = max(shapes_of(device, "Metal1", x, y), key=lambda b: b.height())
    activ = max(shapes_of(device, "Activ", x, y), key=lambda b: b.height())
    box("Metal1", metal.left, min(metal.bottom, rail_y), metal.right, max(metal.top, rail_y))
    return activ, metal


# Heights of the rows and buses
Y_N = 5.0
FIRST_BUS = (Y_N + MIRROR[0] + 0.5, Y_N + MIRROR[0] + 0.5 + BUS)
DIODE_BUS = (FIRST_BUS[1] + 0.6, FIRST_BUS[1] + 0.6 + BUS)
Y_P = DIODE_BUS[1] + 2.5
TAIL_BUS = (Y_P + PAIR[0] + 2.0, Y_P + PAIR[0] + 2.0 + BUS)
PBIAS_LINE = (Y_P + 10.0, Y_P + 10.5)
OUT_BUS = (Y_P + 40.0, Y_P + 40.0 + BUS)
VCC_RAIL = (Y_P + LOAD[0] + 0.6, Y_P + LOAD[0] + 0.6 + RAIL)

# Columns: the MIM spans the cell's width left of the driver
MIM_X = 2.0
X_D = MIM_X + 47.6 + 0.4

# NMOS mirror row, sources down to the gnd rail
tap("ptap1", 2.2, Y_N, MIRROR[0], RAIL)
mirror = Row("nmosHV", *MIRROR, 4, 2.2 + 1.0 + ROW_GAP + MIRROR[1] + DUMMY_GAP, Y_N)
mirror_dummies = mirror.dummies()
middle_tap, _ = tap("ptap1", mirror_dummies[1][2] + ROW_GAP, Y_N, MIRROR[0], RAIL)

# Mirror dummies to gnd, contacted at their foot
for stripe in mirror_dummies:
    centre = tie(stripe, Y_N - 0.03)
    box("Metal1", centre - STRIP, RAIL, centre + STRIP, Y_N + 0.1)

# Mirror: sources s1 and s3 on gnd. The gate bar is contacted beside the
# diode drains s0 and s4, which ties xmdiode's gate to its drain.
mirror.bar(mirror.gates[0][0], mirror.gates[3][1])
for index in (1, 3):
    mirror.riser(index, RAIL, mirror.top)
mirror.riser(2, mirror.bottom, mirror.top)
for index, contact_x in ((0, mirror.gates[0][0] + 0.15), (4, mirror.gates[3][1] - 0.15)):
    mirror.contact(contact_x)
    mirror.riser(index, mirror.bottom - 0.56, DIODE_BUS[1])
    strip = mirror.strips[index]
    box("Metal1", min(strip, contact_x) - STRIP, mirror.bottom - 0.56,
        max(strip, contact_x) + STRIP, mirror.bottom - 0.30)
    via12(strip, *DIODE_BUS)
box("Metal2", mirror.strips[0] - STRIP, DIODE_BUS[0], mirror.strips[4] + STRIP, DIODE_BUS[1])

# Driver up the right edge: drain s0 on out, facing the cell, source s1 and a
# tap on gnd. Its gate is contacted at the foot and joins first on Metal2.
driver = Row("nmosHV", *DRIVER, 1, X_D, Y_N)
driver_tap, _ = tap("ptap1", driver.right + ROW_GAP, Y_N, DRIVER[0], RAIL)
RIGHT = driver_tap.right + 0.7
driver.riser(1, RAIL, driver.top)
driver.bar(*driver.gates[0])
gate_x = sum(driver.gates[0]) / 2
driver.contact(gate_x)
box("Metal1", gate_x - PAD, Y_N - 1.2, gate_x + PAD, Y_N - 0.3)
cuts("Via1", gate_x - PAD, Y_N - 1.2, gate_x + PAD, Y_N - 0.7)
box("Metal2", gate_x - PAD, Y_N - 1.2, gate_x + PAD, FIRST_BUS[1])

# first: the mirror's s2 along its bus to the driver's gate
box("Metal2", mirror.strips[2] - STRIP, FIRST_BUS[0], gate_x + PAD, FIRST_BUS[1])

# PMOS pair over the mirror, centred on the same strip s2
pair_width = 4 * (PAIR[1] + 0.38) + 0.3
pair = Row("pmosHV", *PAIR, 4, mirror.strips[2] - pair_width / 2, Y_P)
pair_dummies = pair.dummies()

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

# n-well taps beside the pair, up to the vcc rail; the pair dummies tie to them
well_taps = []
for stripe, side in zip(pair_dummies, (-1, 1)):
    edge = stripe[0] - ROW_GAP - 1.0 if side < 0 else stripe[2] + ROW_GAP
    activ, metal = tap("ntap1", edge, Y_P, PAIR[0], VCC_RAIL[0])
    well_taps.append(activ)
    centre = tie(stripe, pair.top + 0.03)
    if side < 0:
        box("Metal1", metal.left, pair.top - 0.2, centre + STRIP, pair.top + 0.3)
    else:
        box("Metal1", centre - STRIP, pair.top - 0.2, metal.right, pair.top + 0.3)

# Bias, tail and load devices beside the pair on one pbias gate bar, sources
# up to vcc: tail drain s0 to the tail bus, bias drain s1 on the bar, load
# drain s1 to the out bus.
tail = Row("pmosHV", *TAIL, 1, well_taps[1].right + ROW_GAP, Y_P)
bias = Row("pmosHV", *BIAS, 1, tail.right + 1.0, Y_P)
load = Row("pmosHV", *LOAD, 1, bias.right + 1.0, Y_P)
tail.bar(tail.gates[0][0], load.gates[0][1])
tail.riser(1, tail.bottom, VCC_RAIL[0])
bias.riser(0, bias.bottom, VCC_RAIL[0])
load.riser(0, load.bottom, VCC_RAIL[0])
tail.riser(0, tail.bottom, tail.top)
via12(tail.strips[0], *TAIL_BUS)
box("Metal2", pair.strips[1] - STRIP, TAIL_BUS[0], tail.strips[0] + STRIP, TAIL_BUS[1])

# pbias: the bias drain on the gate bar, out on Metal3 to the bias rppd
bias.contact(bias.strips[1])
bias.riser(1, bias.bottom - 0.56, bias.top)
stack("Metal1", "Metal3", bias.strips[1] - STRIP, PBIAS_LINE[0], bias.strips[1] + STRIP, PBIAS_LINE[1])

# out: the load drain across to the driver drain on Metal2
load.tab(1, OUT_BUS[0] - 0.2, OUT_BUS[1] + 0.2)
driver.tab(0, OUT_BUS[0] - 0.2, OUT_BUS[1] + 0.2)
via12(load.strips[1], *OUT_BUS)
via12(driver.strips[0], *OUT_BUS)
box("Metal2", load.strips[1] - STRIP, OUT_BUS[0], driver.strips[0] + STRIP, OUT_BUS[1])

# A well tap along the load, whose middle is otherwise beyond the kit's
# 20 um from any tap (LU.a). It stops short of the rail's tap, since their
# nBuLay must not come within 1.5 um (NBL.b).
load_tap, _ = tap("ntap1", load.right + ROW_GAP, Y_P, LOAD[0] - 2.0, VCC_RAIL[0])

# vcc rail with the n-well tie under it; Metal2 alone crosses the driver
well_left = well_taps[0].left - 0.7
well_right = load_tap.right + 0.7
box("Metal1", 3.0, VCC_RAIL[0], well_right, VCC_RAIL[1])
box("Metal2", 3.0, VCC_RAIL[0], RIGHT, VCC_RAIL[1])
cuts("Via1", 3.0, VCC_RAIL[0], well_right, VCC_RAIL[1])
place("ntap1", {"w": f"{load_tap.right - well_taps[0].left:.2f}u", "l": "1u"}, well_taps[0].left, VCC_RAIL[0] + 0.75)

# n-well and thick oxide over the PMOS devices, thick oxide over the NMOS rows
box("NWell", well_left, Y_P - 0.8, well_right, VCC_RAIL[1] + 0.2)
box("ThickGateOx", well_left, Y_P - 0.8, well_right, VCC_RAIL[0] + 0.1)
box("ThickGateOx", 2.2 - 0.7, Y_N - 0.8, middle_tap.right + 0.7, mirror.top + 0.6)
box("ThickGateOx", driver.left - 0.7, Y_N - 0.8, RIGHT, driver.top + 0.6)

# gnd rail and its substrate tie
box("Metal1", 0.0, 0.0, RIGHT, RAIL)
box("Metal2", 0.0, 0.0, RIGHT, RAIL)
cuts("Via1", 0.0, 0.0, RIGHT, RAIL)
place("ptap1", {"w": f"{RIGHT - 6.0:.2f}u", "l": "1.5u"}, 3.0, 0.5)

# Miller MIM at the top, its Metal5 bottom plate on out, TopMetal1 top plate on zero
MIM_Y = driver.top - 47.0
miller = place("cmim", MILLER, MIM_X, MIM_Y)
plate = shapes_of(miller, "Metal5", MIM_X, MIM_Y)[0]
mim = shapes_of(miller, "MIM", MIM_X, MIM_Y)[0]

# out: the driver drain up to the bottom plate beside it
out_y = mim.center().y
stack("Metal1", "Metal5", driver.strips[0] - 0.4, out_y - 1.0, driver.strips[0] + 0.4, out_y + 1.0)
box("Metal5", plate.right - 1.0, out_y - 1.0, driver.strips[0] + 0.4, out_y + 1.0)

# Zero resistor under the MIM: first below, zero above, up to the top plate
ZERO_X = X_D - 5.0
zero_y = VCC_RAIL[1] + 3.0
zero = place("rppd", ZERO_RES, ZERO_X, zero_y)
heads = sorted(shapes_of(zero, "Metal1", ZERO_X, zero_y), key=lambda b: b.bottom)
first_head, zero_head = heads[0], heads[-1]
FIRST_TRACK = (ZERO_X, ZERO_X + 1.0)
stack("Metal1", "Metal3", FIRST_TRACK[0], first_head.bottom - 1.0, FIRST_TRACK[1], first_head.top)
box("Metal3", FIRST_TRACK[0], FIRST_BUS[0], FIRST_TRACK[1], first_head.top)
cuts("Via2", FIRST_TRACK[0], FIRST_BUS[0], FIRST_TRACK[1], FIRST_BUS[1])
strap = (ZERO_X - 0.5, zero_head.bottom, ZERO_X + 1.5, zero_head.bottom + 2.4)
stack("Metal1", "TopMetal1", *strap)
box("TopMetal1", strap[0], strap[1], strap[2], mim.bottom + 2.0)

# Bias rppd up the left edge: gnd at the foot, pbias at the head
bias_y = RAIL + 0.5
bias_res = place("rppd", BIAS_RES, 0.0, bias_y)
heads = sorted(shapes_of(bias_res, "Metal1", 0.0, bias_y), key=lambda b: b.bottom)
foot, head = heads[0], heads[-1]
box("Metal1", foot.left, RAIL - 0.5, foot.right, foot.top)
stack("Metal1", "Metal3", head.left, head.bottom, head.right, head.top + 1.0)
box("Metal3", head.left, PBIAS_LINE[0], head.right, head.top + 1.0)
box("Metal3", head.left, PBIAS_LINE[0], bias.strips[1] + STRIP, PBIAS_LINE[1])

# Port labels
label("Metal2.label", "inp", inp_pads[0], Y_P - 1.3)
label("Metal2.label", "inm", inm_pads[0], pair.top + 1.3)
label("Metal2.label", "out", (load.strips[1] + driver.strips[0]) / 2, sum(OUT_BUS) / 2)
label("Metal2.label", "vcc", RIGHT - 8.0, sum(VCC_RAIL) / 2)
label("Metal2.label", "gnd", RIGHT - 8.0, RAIL / 2)

if len(layout.top_cells()) != 1:
    raise RuntimeError("stray top cells: " + ", ".join(cell.name for cell in layout.top_cells()))
layout.write(sys.argv[1])
outline = top.dbbox()
print(f"biasamp {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")
