# Cascode base bias layout: rsil load, sink, gate-oxide bank and power-up clamp (ip/casbias.sp)
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, one line a device, from ip/casbias.sp (um)
LOAD = {"w": 5.0, "l": 157.0}                     # xload, rsil
SINK = {"w": 136.0, "l": 0.5, "ng": 4}            # xsink
SENSE = {"w": 6.8, "l": 143.0}                    # xsense, rsil
BANK = {"w": 40.0, "l": 10.0, "ng": 1}            # xdecouple1 to 4, and 5 to 8, a PCell each
BANK_FINGERS = 4                                  # a row
TIE = {"w": 1.0, "space": 0.6}                    # tie column between bank fingers
TOP = {"w": 0.5, "l": 205.0}                      # xtop, rppd
BOTTOM = {"w": 0.5, "l": 325.0}                   # xbottom, rppd
HOLD = {"w": 10.0, "l": 10.0}                     # xhold, cmim
SPEEDUP = {"w": 40.0, "l": 40.0}                  # xspeedup, cmim
LIFT = {"w": 12.0, "l": 1.0, "ng": 1}             # xlift, pmosHV
DROP = {"w": 0.5, "l": 10.0, "ng": 1}             # xdrop, nmosHV
CLAMP = {"w": 200.0, "l": 0.5, "ng": 4}           # xclamp
SLOW = {"w": 26.0, "l": 26.0}                     # xslow, cmim

# No branch carries more than a few mA, so 0.5 um strips and 3 um buses
# leave a wide margin on every metal.

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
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

# Floor plan (um). Three narrow columns on the left hold the rppd divider
# and the two rsil, full height; the devices stand in one column on the right.
#   y   0 to   3    gnd bar
#   y   5 to  91    gate-oxide bank, two rows of fingers about a shared gate bar
#   y  93 to 136    clamp follower, clamp gate pull-down, xslow and xhold
#   y 145 to 203    sink and clamp over the sense rsil's top end
#   y 288 to 328    xspeedup under the rail bar
#   y 331 to 334    rail bar
BOTTOM_X, TOP_X, RSIL_X = 1.0, 3.0, 5.0
RES_Y = 3.7                 # lower body ends of xbottom and xsense
RAIL_Y = (331.0, 334.0)
GND_Y = (0.0, 3.0)
DEVICE_X = 14.5             # left edge of the device column
CASB_X = (12.5, 13.5)       # casb trunk on Metal3
LEVEL_X = (0.75, 1.75)      # level trunk on Metal2, over xbottom
BANK_Y = 5.5                # lower bank Activ
SOURCE_Y = (145.2, 148.2)   # source bus on Metal2, across the sense rsil's top end
MOS_Y = 149.7               # sink and clamp Activ
BUS = 3.0                   # drain bus height
GATE_EXTENSION = 1.2        # gate bar beyond the last strip, for its contact

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("casbias")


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


def contacts(x1, y1, x2, y2):
    cuts("Cont", x1, y1, x2, y2, 0.16, 0.2, 0.07)


def device(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.dbbox().empty():
        raise RuntimeError(f"PCell {name} {params} came back empty")
    return cell


def place(cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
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


def mos(kind, params, x, y, mirror=False):
    """Places an hv MOS PCell; returns its Metal1 strips and gate fingers in place."""
    cell = device(kind, {"w": f"{params['w']}u", "l": f"{params['l']}u", "ng": params["ng"]})
    trans = place(cell, x, y, mirror)
    strips = shapes(cell, "Metal1", trans)
    gates = shapes(cell, "GatPoly", trans)
    if len(strips) != params["ng"] + 1 or len(gates) != params["ng"]:
        raise RuntimeError(f"unexpected {kind} fingers")
    return strips, gates


def resistor(kind, params, x, y):
    """Places a resistor with its body's lower left corner at x, y; returns its lower and upper heads."""
    cell = device(kind, {"w": f"{params['w']}u", "l": f"{params['l']}u"})
    trans = place(cell, x, y)
    heads = shapes(cell, "Metal1", trans)
    return min(heads, key=lambda head: head.top), max(heads, key=lambda head: head.top)


def mim(params, x, y):
    """Places a cmim with its MIM at x, y; returns the Metal5 bottom and TopMetal1 top plates."""
    cell = device("cmim", {"w": f"{params['w']}u", "l": f"{params['l']}u"})
    trans = place(cell, x, y)
    return shapes(cell, "Metal5", trans)[0], shapes(cell, "TopMetal1", trans)[0]


def label(text, x, y):
    top.shapes(layer("Metal2.label")).insert(db.DText(text, snap(x), snap(y)))


def static(params, x, gate_top):
    """Sink or clamp: sources down to the source bus, drains up to a drain
    bus on Metal2, a gate bar under the fingers contacted at both ends up to
    gate_top. Returns the drain bus and the two gate contact outlines."""
    strips, gates = mos("nmosHV", params, x, MOS_Y)
    finger = params["w"] / params["ng"]
    left, right = strips[0].left - 0.2, strips[-1].right + 0.2
    drain_bus = (left, MOS_Y + finger + 0.4, right, MOS_Y + finger + 0.4 + BUS)
    box("Metal2", *drain_bus)
    for index, strip in enumerate(strips):
        centre = strip.center().x
        if index % 2 == 0:
            box("Metal1", centre - 0.25, SOURCE_Y[0], centre + 0.25, MOS_Y + finger)
            cuts("Via1", centre - 0.25, SOURCE_Y[0], centre + 0.25, SOURCE_Y[1], 0.19, 0.29, 0.06)
        else:
            box("Metal1", centre - 0.19, MOS_Y, centre + 0.19, drain_bus[3])
            box("Metal2", centre - 0.19, MOS_Y, centre + 0.19, drain_bus[3])
            cuts("Via1", centre - 0.19, MOS_Y, centre + 0.19, drain_bus[3], 0.19, 0.29, 0.06)
    bar_left = gates[0].left - GATE_EXTENSION - 0.34
    bar_right = gates[-1].right + GATE_EXTENSION + 0.34
    box("GatPoly", bar_left, MOS_Y - 0.68, bar_right, MOS_Y - 0.18)
    pads = []
    for centre in (bar_left + 0.3, bar_right - 0.3):
        box("Cont", centre - 0.08, MOS_Y - 0.51, centre + 0.08, MOS_Y - 0.35)
        pad = (centre - 0.3, MOS_Y - 0.68, centre + 0.3, MOS_Y - 0.18)
        stack("Metal1", gate_top, *pad)
        pads.append(pad)
    return drain_bus, pads


# Resistors, full-height columns
bottom_low, bottom_high = resistor("rppd", BOTTOM, BOTTOM_X, RES_Y)
top_y = RAIL_Y[0] - 1.5 - TOP["l"]
top_low, top_high = resistor("rppd", TOP, TOP_X, top_y)
sense_low, sense_high = resistor("rsil", SENSE, RSIL_X, RES_Y)
load_y = RAIL_Y[0] - 1.5 - LOAD["l"]
load_low, load_high = resistor("rsil", LOAD, RSIL_X, load_y)


def bank_row(y, mirror):
    """Four bank fingers in a row from DEVICE_X, with their Activ from y up.
    Ties at the ends of a 40 um finger leave its middle over LU.b's 20 um
    away, so the fingers stand apart with a substrate tie column between
    each two.
    Returns the strips, the gates and the tie columns' x."""
    strips, gates, ties = [], [], []
    x = DEVICE_X
    for finger in range(BANK_FINGERS):
        if finger:
            ties.append(x + TIE["space"])
            place(device("ptap1", {"w": f"{TIE['w']}u", "l": f"{BANK['w']}u"}), ties[-1], y)
            x = ties[-1] + TIE["w"] + TIE["space"]
        finger_strips, finger_gates = mos("nmosHV", BANK, x, y + BANK["w"] if mirror else y, mirror)
        strips += finger_strips
        gates += finger_gates
        x = finger_strips[-1].right + 0.07
    return strips, gates, ties


# Gate-oxide bank: the upper row mirrors the lower about one shared gate bar
BANK_FINGER = BANK["w"]
upper_y = BANK_Y + BANK_FINGER + 2.5
lower_strips, lower_gates, lower_ties = bank_row(BANK_Y, False)
upper_strips, upper_gates, upper_ties = bank_row(upper_y, True)
bank_right = lower_strips[-1].right + 0.07
bar = box("GatPoly", lower_gates[0].left, lower_gates[0].top, lower_gates[-1].right, upper_gates[0].bottom)
bar_centre = (bar[1] + bar[3]) / 2
contacts(bar[0], bar_centre - 0.15, bar[2], bar_centre + 0.15)
casb_strip = box("Metal1", CASB_X[0], bar_centre - 0.3, bar[2], bar_centre + 0.3)
stack("Metal1", "Metal3", CASB_X[0], casb_strip[1], CASB_X[1], casb_strip[3])
box("ThickGateOx", DEVICE_X - 0.27, BANK_Y - 0.52, bank_right + 0.27, upper_y + BANK_FINGER + 0.52)

# Bank sources and drains: lower fingers down to the gnd bar, upper ones up to a bar of their own
upper_gnd = (upper_y + BANK_FINGER + 1.0, upper_y + BANK_FINGER + 3.0)
gnd_right = bank_right + 2.5
for strip in lower_strips:
    box("Metal1", strip.center().x - 0.25, GND_Y[1] - 0.5, strip.center().x + 0.25, strip.top)
for strip in upper_strips:
    box("Metal1", strip.center().x - 0.25, strip.bottom, strip.center().x + 0.25, upper_gnd[0] + 0.5)
for tie_x in lower_ties:
    box("Metal1", tie_x + 0.25, GND_Y[1] - 0.5, tie_x + TIE["w"] - 0.25, BANK_Y + BANK_FINGER - 0.15)
for tie_x in upper_ties:
    box("Metal1", tie_x + 0.25, upper_y + 0.15, tie_x + TIE["w"] - 0.25, upper_gnd[0] + 0.5)
box("Metal1", DEVICE_X, upper_gnd[0], gnd_right, upper_gnd[1])
box("Metal2", gnd_right - 1.5, GND_Y[0], gnd_right, upper_gnd[1])

# Substrate ties: under the gnd bar, and under the upper bank's bar
tie = device("ptap1", {"w": f"{bank_right - DEVICE_X - 1.0:.2f}u", "l": "2u"})
place(tie, DEVICE_X + 0.5, GND_Y[0] + 0.5)
tie = device("ptap1", {"w": f"{bank_right - DEVICE_X - 1.0:.2f}u", "l": "1.6u"})
place(tie, DEVICE_X + 0.5, upper_gnd[0] + 0.2)

# Clamp gate pull-down (xdrop) and clamp follower (xlift), gates joined in GatPoly
drop_y = upper_gnd[1] + 4.0
drop_x = DEVICE_X + 2.0
drop_strips, drop_gates = mos("nmosHV", DROP, drop_x, drop_y)
lift_x, lift_y = DEVICE_X + 5.5, drop_y + 5.0
lift_strips, lift_gates = mos("pmosHV", LIFT, lift_x, lift_y)
link = box("GatPoly", lift_gates[0].left, drop_gates[0].top, lift_gates[0].right, lift_gates[0].bottom)
nbias_pad = (link[0] - 0.35, drop_y + 1.6, link[2] + 0.35, drop_y + 2.8)
box("GatPoly", *nbias_pad)
contacts(*nbias_pad)
stack("Metal1", "Metal3", *nbias_pad)
box("ThickGateOx", drop_x - 0.27 - 0.3, drop_y - 0.52, drop_strips[-1].right + 0.6, lift_y + LIFT["w"] + 0.62)

# xdrop: source down to the upper bank's gnd bar, drain up to the clamp node
drop_source, drop_drain = drop_strips
box("Metal1", drop_source.center().x - 0.15, upper_gnd[0] + 0.5, drop_source.center().x + 0.15, drop_source.top)
clamp_y = lift_y + LIFT["w"] + 3.5
box("Metal1", drop_drain.center().x - 0.15, drop_drain.bottom, drop_drain.center().x + 0.15, clamp_y + 0.6)

# xlift: its body tie on the left in one NWell with it, level on the left strip, clamp on the right
level_strip, clamp_strip = lift_strips
tie = device("ntap1", {"w": "1u", "l": "2u"})
tie_x = lift_x - 3.0
place(tie, tie_x, lift_y + 4.0)
box("NWell", tie_x - 0.62, lift_y - 0.62, lift_x + 2.3, lift_y + LIFT["w"] + 0.62)
level_top = lift_y + LIFT["w"] + 1.5
box("Metal1", tie_x + 0.08, lift_y + 4.0, tie_x + 0.92, level_top)
box("Metal1", level_strip.center().x - 0.15, level_strip.bottom, level_strip.center().x + 0.15, level_top)
box("Metal1", tie_x + 0.08, level_top - 0.5, level_strip.center().x + 0.15, level_top)
level_pad = (tie_x - 0.2, level_top - 2.5, tie_x + 1.2, level_top)
stack("Metal1", "Metal4", *level_pad)
box("Metal1", clamp_strip.center().x - 0.15, clamp_strip.bottom, clamp_strip.center().x + 0.15, clamp_y + 0.6)
clamp_pad = (drop_drain.center().x + 0.4, clamp_y, drop_drain.center().x + 3.4, clamp_y + 3.0)
box("Metal1", clamp_strip.center().x - 0.15, clamp_y, clamp_pad[0], clamp_y + 0.6)
stack("Metal1", "TopMetal1", *clamp_pad)

# Level: the trunk from xtop's lower head and xbottom's upper head, a strap to xlift
box("Metal1", top_low.left, top_low.bottom - 0.8, top_low.right, top_low.top)
stack("Metal1", "Metal2", top_low.left, top_low.bottom - 0.8, top_low.right, top_low.top)
box("Metal2", LEVEL_X[0], top_low.bottom - 0.8, top_low.right, top_low.top)
box("Metal1", bottom_high.left, bottom_high.bottom, bottom_high.right, bottom_high.top + 0.8)
stack("Metal1", "Metal2", bottom_high.left, bottom_high.bottom, bottom_high.right, bottom_high.top + 0.8)
box("Metal2", LEVEL_X[0], level_pad[1], LEVEL_X[1], bottom_high.top + 0.8)
stack("Metal2", "Metal4", LEVEL_X[0], level_pad[1], LEVEL_X[1], level_pad[3])
box("Metal4", LEVEL_X[0], level_pad[1], level_pad[2], level_pad[3])

# Sink and clamp over the source bus, which meets the sense rsil's top head
sink_x = DEVICE_X + 1.5
sink_bus, sink_pads = static(SINK, sink_x, "Metal3")
clamp_x = sink_x + 8.0
clamp_bus, clamp_pads = static(CLAMP, clamp_x, "Metal3")
clamp_right = clamp_pads[1][2]
box("Metal1", sense_high.left, sense_high.bottom, sense_high.right, SOURCE_Y[1])
box("Metal2", sense_high.left, SOURCE_Y[0], clamp_bus[2], SOURCE_Y[1])
cuts("Via1", sense_high.left, sense_high.bottom, sense_high.right, SOURCE_Y[1], 0.19, 0.29, 0.06)
box("ThickGateOx", sink_pads[0][0] - 0.3, MOS_Y - 1.1, clamp_right + 0.3, MOS_Y + CLAMP["w"] / CLAMP["ng"] + 0.55)

# casb: trunk on Metal3 from the bank's gate bar past the load's lower head to both drain buses
box("Metal3", CASB_X[0], casb_strip[1], CASB_X[1], clamp_bus[3])
box("Metal1", load_low.left, load_low.bottom - 0.6, CASB_X[1], load_low.top)
stack("Metal1", "Metal3", CASB_X[0], load_low.bottom - 0.6, CASB_X[1], load_low.top)
for bus in (sink_bus, clamp_bus):
    box("Metal2", CASB_X[0], bus[1], bus[0], bus[3])
    cuts("Via2", CASB_X[0], bus[1], CASB_X[1], bus[3], 0.19, 0.29, 0.06)

# nbias and clamp gates: Metal3 from the gate bars down to the small devices
nbias_gate = sink_pads[1]
box("Metal3", nbias_gate[0], nbias_pad[1], nbias_gate[2], nbias_gate[3])
clamp_gate = clamp_pads[1]
box("Metal3", clamp_gate[0], clamp_pad[1], clamp_gate[2], clamp_gate[3])

# Substrate tie right of the clamp, on gnd through Metal5 to the MIM bottom plates
ground_x = clamp_right + 2.0
tie = device("ptap1", {"w": "1u", "l": f"{CLAMP['w'] / CLAMP['ng'] - 4.0:.2f}u"})
place(tie, ground_x, MOS_Y + 2.0)
tie_pad = (ground_x + 0.2, MOS_Y + 2.0 + 0.2, ground_x + 0.8, MOS_Y + CLAMP["w"] / CLAMP["ng"] - 2.2)
stack("Metal1", "Metal5", *tie_pad)

# xslow and xhold with their gnd plates joined, right of the small devices
slow_x = ground_x + 2.0
slow_y = upper_gnd[1] + 2.5
slow_bottom, slow_top = mim(SLOW, slow_x, slow_y)
box("TopMetal1", clamp_pad[0], clamp_pad[1], slow_top.left + 1.0, clamp_pad[3])
hold_x = slow_x + SLOW["w"] - HOLD["w"]
hold_y = slow_bottom.top + 5.0
hold_bottom, hold_top = mim(HOLD, hold_x, hold_y)
box("Metal5", hold_bottom.left, slow_bottom.top, hold_bottom.right, hold_bottom.bottom)
box("Metal5", tie_pad[0], hold_bottom.top - 1.6, hold_bottom.left + 1.0, hold_bottom.top)
box("Metal5", tie_pad[0], hold_bottom.top - 1.6, tie_pad[2], tie_pad[3])
# This stack also joins the gnd trunk to the upper bank's bar.
ground_drop = (gnd_right - 6.0, upper_gnd[0], gnd_right, upper_gnd[1])
stack("Metal1", "Metal5", *ground_drop)
box("Metal5", ground_drop[0], ground_drop[1], ground_drop[2], slow_bottom.bottom + 1.0)
width = max(slow_bottom.right, gnd_right) + 0.5

# xhold's top plate to the level trunk on TopMetal1
hold_strap = (LEVEL_X[0] - 0.45, hold_top.center().y - 1.75, hold_top.left + 1.0, hold_top.center().y + 1.75)
box("TopMetal1", *hold_strap)
stack("Metal2", "TopMetal1", LEVEL_X[0] - 0.45, hold_strap[1], LEVEL_X[0] + 2.55, hold_strap[3])

# nbias out to the right edge on Metal2
box("Metal2", nbias_pad[0], nbias_pad[1], width, nbias_pad[3])

# casb out to the right edge on the clamp's drain bus
box("Metal2", clamp_bus[2], clamp_bus[1], width, clamp_bus[3])

# xspeedup under the rail bar: top plate to the rail, bottom plate to the level trunk
speedup_x = (width - SPEEDUP["w"]) / 2 + 3.0
speedup_y = RAIL_Y[0] - 3.0 - SPEEDUP["l"]
speedup_bottom, speedup_top = mim(SPEEDUP, speedup_x, speedup_y)
rail_stack = (speedup_top.left + 4.0, RAIL_Y[0], speedup_top.right - 4.0, RAIL_Y[1])
stack("Metal2", "TopMetal1", *rail_stack)
box("TopMetal1", rail_stack[0], speedup_top.top - 1.0, rail_stack[2], RAIL_Y[1])
level_strap = (LEVEL_X[0] - 0.45, speedup_y + 10.0, speedup_bottom.left + 1.0, speedup_y + 13.0)
box("Metal5", *level_strap)
stack("Metal2", "Metal5", LEVEL_X[0] - 0.45, level_strap[1], LEVEL_X[1] + 0.55, level_strap[3])

# Rail and gnd bars, and the resistor ends on them
for bar_y in (RAIL_Y, GND_Y):
    box("Metal1", 0.0, bar_y[0], width, bar_y[1])
    box("Metal2", 0.0, bar_y[0], width, bar_y[1])
    cuts("Via1", 0.0, bar_y[0], width, bar_y[1], 0.19, 0.29, 0.06)
for head in (top_high, load_high):
    box("Metal1", head.left, head.bottom, head.right, RAIL_Y[1])
for head in (bottom_low, sense_low):
    box("Metal1", head.left, GND_Y[0], head.right, head.top)

# Port labels
label("rail", width / 2, sum(RAIL_Y) / 2)
label("gnd", width / 2, sum(GND_Y) / 2)
label("casb", width - 1.0, (clamp_bus[1] + clamp_bus[3]) / 2)
label("nbias", width - 1.0, (nbias_pad[1] + nbias_pad[3]) / 2)

if len(layout.top_cells()) != 1:
    raise RuntimeError("stray top cells: " + ", ".join(cell.name for cell in layout.top_cells()))
layout.write(sys.argv[1])
outline = top.dbbox()
print(f"casbias {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")
