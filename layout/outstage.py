# Output stage layout: switching pair, cascodes, loads, bleeds and tail (ip/outstage.sp)
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

# Device sizes, one line a device, from ip/outstage.sp
SWITCH = {"Nx": 10}                                  # xswp, xswn
CASCODE = {"Nx": 10}                                 # xcasp, xcasn
BLEED = {"w": "0.5u", "l": "19u"}                    # xbleedp, xbleedn, rppd
TAIL = {"w": "40u", "l": "64.8u"}                    # xtail, rsil
LOAD = {"w": "16u", "l": "73.6u"}                    # xloadp, xloadn, rsil

# Current capacity from the process specification (11 years at 105 C):
# Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1.
# The collector straps are as wide as the transistors' own Metal1 collector
# bars (18.5 um), which carry the mean current of a side (15 mA typical).
# The tail path and ground take the full 38 mA of the fast corner (0 C) in
# Metal2 with about 90 vias, and 24 mA at 85 C.

# Placement, in um. Every device on the right has its mirror image on the left.
HALF_GAP = 0.5          # centre line to the nearest transistor edge
ROW_GAP = 0.6           # switch row to cascode row, between cell outlines
RESISTOR_GAP = 0.35     # transistor outline to resistor outline
DUMMY_PITCH = 1.35      # bleed to its dummies, centre to centre

# Contact bars of the kit's rsil and rppd, from the resistor body's end
HEAD_INNER, HEAD_OUTER = 0.07, 0.33
VIA_PITCH = 0.41
VIA_SIZE = 0.19

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("outstage")

METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL1_PIN = layout.layer(8, 25)
METAL2_PIN = layout.layer(10, 25)


def device(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.dbbox().empty():
        raise RuntimeError(f"PCell {name} {params} came back empty")
    return cell


def place(cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90, x, y) if mirror else db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def place_pair(cell, x, y):
    place(cell, x, y)
    place(cell, -x, y, mirror=True)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def box_pair(layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer, -x1, y1, -x2, y2)


def via_columns(span):
    # Metal1 needs 0.05 um beyond the outer vias
    return max(1, int((span - 0.1 - VIA_SIZE) / VIA_PITCH) + 1)


def vias(x, y, span, rows=1, pair=False):
    stack = device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                                 "vn_columns": via_columns(span), "vn_rows": rows})
    if pair:
        place_pair(stack, x, y)
    else:
        place(stack, x, y)


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(x, y)))


def metal(cell, layer):
    found = []
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def length(value):
    return float(value.rstrip("u"))


switch = device("npn13G2", SWITCH)
cascode = device("npn13G2", CASCODE)
bleed = device("rppd", BLEED)
tail = device("rsil", TAIL)
load = device("rsil", LOAD)
load_width, load_length = length(LOAD["w"]), length(LOAD["l"])
tail_width, tail_length = length(TAIL["w"]), length(TAIL["l"])
bleed_length = length(BLEED["l"])

# The npn13G2 has its collector bar on top, the base bar below, both on
# Metal1, and one Metal2 strip over the emitters between them.
if switch.dbbox() != cascode.dbbox():
    raise RuntimeError("the rows assume switches and cascodes of one size")
npn = switch.dbbox()
bars = sorted(metal(switch, METAL1), key=lambda bar: bar.width(), reverse=True)[:2]
collector, base = sorted(bars, key=lambda bar: bar.top, reverse=True)
emitter = metal(switch, METAL2)[0]
COLLECTOR_Y = (collector.bottom, collector.top)
EMITTER_Y = (emitter.bottom, emitter.top)
BASE_Y = (base.bottom, base.top)

# Rows, from the switching pair up
npn_x = HALF_GAP - npn.left
column = npn_x + collector.center().x
bar_left, bar_right = npn_x + collector.left, npn_x + collector.right
switch_y = 0.0
cascode_y = switch_y + npn.top - npn.bottom + ROW_GAP
load_y = cascode_y + npn.top + RESISTOR_GAP - load.dbbox().bottom
tail_y = switch_y + npn.bottom - RESISTOR_GAP - tail.dbbox().top

# Right column: loadn, xcasn, xswp. The left column mirrors it: loadp, xcasp, xswn.
place_pair(switch, npn_x, switch_y)
place_pair(cascode, npn_x, cascode_y)
place_pair(load, column - load_width / 2, load_y)
place(tail, -tail_width / 2, tail_y)

# Cascode collector to load, the output node
# Metal1 only: Metal2 here would sit beside the cascode emitter strip and add
# several fF between corep and casp.
bridge_bottom, bridge_top = cascode_y + COLLECTOR_Y[0], load_y - HEAD_INNER
box_pair(METAL1, bar_left, bridge_bottom, bar_right, bridge_top)
label(METAL1_PIN, "coren", column, (bridge_bottom + bridge_top) / 2)
label(METAL1_PIN, "corep", -column, (bridge_bottom + bridge_top) / 2)

# Load rail end
rail_bottom = load_y + load_length + HEAD_INNER
rail_top = rail_bottom + 1.2
rail_left, rail_right = column - load_width / 2 + 0.02, column + load_width / 2 - 0.02
box_pair(METAL1, rail_left, rail_bottom, rail_right, rail_top)
box_pair(METAL2, rail_left, rail_bottom, rail_right, rail_top)
vias(column, rail_top - 0.5, load_width, rows=2, pair=True)
label(METAL2_PIN, "loadn", column, (rail_bottom + rail_top) / 2)
label(METAL2_PIN, "loadp", -column, (rail_bottom + rail_top) / 2)

# Switch collector to the cascode emitter of the other side
# Metal1 up to the cascode base bar, Metal2 over it, so that casp keeps away
# from the switch emitter strip.
collector_bottom = switch_y + COLLECTOR_Y[0]
collector_top = cascode_y + BASE_Y[0] - 0.8
emitter_top = cascode_y + EMITTER_Y[1]
box_pair(METAL1, bar_left, collector_bottom, bar_right, collector_top)
vias(column, collector_top - 0.36, collector.width(), rows=2, pair=True)
box_pair(METAL2, bar_left, collector_top - 0.67, bar_right, emitter_top)
label(METAL1_PIN, "casn", column, (collector_bottom + collector_top) / 2)
label(METAL1_PIN, "casp", -column, (collector_bottom + collector_top) / 2)

# Switch emitters to the tail resistor
# One via row sits on the resistor's own contact bar, which keeps tail small.
tail_head = tail_y + tail_length + (HEAD_INNER + HEAD_OUTER) / 2
vias(0, tail_head, tail_width - 0.04)
box(METAL2, -bar_right, tail_head - 0.1, bar_right, switch_y + EMITTER_Y[1])
label(METAL2_PIN, "tail", 0, (tail_head + switch_y + EMITTER_Y[0]) / 2)

# Bases out to the outer edge
base_end = npn_x + npn.right + 0.5
for row_y, inner, outer in ((switch_y, "basep", "basen"), (cascode_y, "casbn", "casbp")):
    box_pair(METAL1, npn_x + base.right - 0.1, row_y + BASE_Y[0], base_end, row_y + BASE_Y[1])
    label(METAL1_PIN, inner, base_end - 0.2, row_y + sum(BASE_Y) / 2)
    label(METAL1_PIN, outer, -(base_end - 0.2), row_y + sum(BASE_Y) / 2)

# Emitter bleeds beside the tail, fed past the outer end of the switch emitter strip
# Each narrow bleed sits between two dummies, whose ends both go to gnd.
bleed_x = bar_right + 0.9
bleed_y = switch_y + npn.bottom - RESISTOR_GAP - bleed.dbbox().top
bleed_top = bleed_y + bleed_length + 0.28
place_pair(bleed, bleed_x, bleed_y)
strap_left, strap_right = bar_right + 0.3, bleed_x + 0.5
box_pair(METAL2, strap_left, bleed_top - 0.3, strap_right, collector_top - 0.67)
box_pair(METAL2, bar_right - 0.5, collector_top - 1.3, strap_right, collector_top - 0.67)
vias(bleed_x + 0.25, bleed_top, 0.46, pair=True)

# Ground: tail foot, bleed feet, dummies and the substrate tie
# The level above must take gnd over the whole width of this bar.
ground_top = tail_y - HEAD_INNER
ground_bottom = tail_y - 2.2
outer_dummy = bleed_x + DUMMY_PITCH
box(METAL1, -(outer_dummy + 0.48), ground_bottom, outer_dummy + 0.48, ground_top)
box(METAL2, -tail_width / 2, ground_bottom, tail_width / 2, tail_y - 0.6)
vias(0, tail_y - 1.25, tail_width, rows=2)
box_pair(METAL1, bleed_x + 0.02, ground_bottom, bleed_x + 0.48, bleed_y - 0.13)
for dummy_x in (bleed_x - DUMMY_PITCH, outer_dummy):
    place_pair(bleed, dummy_x, bleed_y)
    box_pair(METAL1, dummy_x + 0.02, ground_bottom, dummy_x + 0.48, bleed_top + 0.15)
tie = device("ptap1", {"w": "30u", "l": "1u"})
tie_box = tie.dbbox()
place(tie, -tie_box.center().x, ground_bottom + 0.1 - tie_box.bottom)
label(METAL2_PIN, "gnd", 0, tail_y - 1.25)

layout.write(sys.argv[1])
