# Supply decoupling layout: MIM banks across the load rails and to ground (ip/decoupling.sp)
import math
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Units and sizes, as in ip/decoupling.sp
UNDAMPED = 6                                   # xundamped, vlp over vln
DAMPED = 12                                     # xdamped, vlp over damp
DAMPING = 4                                     # xdamping, rppd from damp to vln
COMMON_P = 1                                    # xcommonp, vlp over gnd
COMMON_N = 1                                    # xcommonn, vln over gnd
SUPPLY = 1                                      # xsupply, vcc over gnd
MIM = {"w": "74u", "l": "74u"}
DAMPING_RES = {"w": "50u", "l": "2.04u"}
TIE = {"w": "20u", "l": "2u"}                   # ptap1 under the gnd port

# Current capacity from the process specification (11 years at 105 C):
# Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a via on Via1 to Via4.
# A strap carries at most 40 mA of ripple, so every strap and port stack is
# 25 um wide with a quarter in hand, and a port stack holds far more than the
# 125 vias a level that it needs.
RIPPLE = 40.0
METAL_DENSITY = 2.0

# Floor plan, in um. The two banks stand in columns of BANK_ROWS MIMs, the
# undamped bank on the left, with the damping resistors in the band between
# them. The MIMs to ground make one row under both banks.
BANK_ROWS = 6
GAP = 2.0               # MIM to MIM
EDGE_GAP = 3.0          # port stack to the nearest plate
PORT_GAP = 3.0          # port stack to port stack
HEAD_GAP = 0.5          # Metal5 from a plate to a damping resistor's head
VIA_PITCH = 0.41
ARRAY_PITCH = 0.48      # one direction of a via array over 3 x 3 (Vn.b1)
VIA_SIZE = 0.19
TOP_VIA_PITCH = 0.84
GRID = 0.005
R0, R90 = 0, 1

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("decoupling")

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "Metal2.label": (10, 25)}
LAYER = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def device(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.dbbox().empty():
        raise RuntimeError(f"PCell {name} {params} came back empty")
    return cell


def place(cell, x, y, rotation=R0):
    trans = db.DTrans(rotation, False, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def shapes(cell, layer, trans=db.DTrans()):
    found = []
    iterator = cell.begin_shapes_rec(LAYER[layer])
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(trans))
        iterator.next()
    return found


def vias(span, pitch=VIA_PITCH):
    # the stack's metal reaches 0.05 um beyond its outer vias
    return max(1, int((span - 0.1 - VIA_SIZE) / pitch) + 1)


def port(lower, upper, x1, y1, x2, y2):
    """A port stack: the metals from lower to upper over one outline, filled with vias."""
    for layer in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        box(layer, x1, y1, x2, y2)
    width, height = abs(x2 - x1) - 1.0, abs(y2 - y1) - 1.0
    params = {"b_layer": lower, "t_layer": upper,
              "vn_columns": vias(width, ARRAY_PITCH), "vn_rows": vias(height)}
    if upper == "TopMetal1":
        params["vt1_columns"] = int((width - 1.26) / TOP_VIA_PITCH) + 1
        params["vt1_rows"] = int((height - 1.26) / TOP_VIA_PITCH) + 1
    stack = device("via_stack", params)
    if stack.dbbox().width() > width or stack.dbbox().height() > height:
        raise RuntimeError(f"the via stack {params} overfills its port")
    place(stack, (x1 + x2) / 2, (y1 + y2) / 2)


def label(text, x, y):
    top.shapes(LAYER["Metal2.label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


mim = device("cmim", MIM)
resistor = device("rppd", DAMPING_RES)
side = shapes(mim, "MIM")[0].width()
RIM = -shapes(mim, "Metal5")[0].left            # Metal5 bottom plate beyond the MIM
INSET = shapes(mim, "TopMetal1")[0].left        # TopMetal1 top plate inside the MIM
STRAP = snap(1.25 * RIPPLE / METAL_DENSITY)

# Slots: (column, row) holds the top and bottom plate nets of one MIM.
# Each bank fills its columns from the band outwards, so that the columns
# beside the resistors are full, and a short column starts at the bottom.
undamped_columns = math.ceil(UNDAMPED / BANK_ROWS)
columns = undamped_columns + math.ceil(DAMPED / BANK_ROWS)
slots = {}
for index in range(UNDAMPED):
    slots[(undamped_columns - 1 - index // BANK_ROWS, 1 + index % BANK_ROWS)] = ("vlp", "vln")
for index in range(DAMPED):
    slots[(undamped_columns + index // BANK_ROWS, 1 + index % BANK_ROWS)] = ("vlp", "damp")
ground_row = [("vln", "gnd")] * COMMON_N + [("vlp", "gnd")] * COMMON_P + [("vcc", "gnd")] * SUPPLY
if len(ground_row) > columns or not (COMMON_N and SUPPLY):
    raise RuntimeError("the ground row holds the commonn MIMs first and at least one supply MIM")
for column, nets in enumerate(ground_row):
    slots[(column, 0)] = nets

# The band between the banks: plate, Metal5 to a head, resistor, head, Metal5, plate
heads = sorted(shapes(resistor, "Metal1", db.DTrans(R90, False, 0, 0)), key=lambda bar: bar.left)
head_pitch = heads[1].center().x - heads[0].center().x
band = head_pitch + 2 * (RIM + HEAD_GAP)


def mim_x(column):
    return STRAP + EDGE_GAP + RIM + column * (side + GAP) + (band - GAP if column >= undamped_columns else 0)


def mim_y(row):
    return STRAP + EDGE_GAP + RIM + row * (side + GAP)


# MIMs
for (column, row) in slots:
    place(mim, mim_x(column), mim_y(row))


# Plates joined to their neighbours of the same net, corners included
def plate(slot, grow):
    x, y = mim_x(slot[0]), mim_y(slot[1])
    return db.DBox(x - grow, y - grow, x + side + grow, y + side + grow)


for layer, grow, which in (("TopMetal1", -INSET, 0), ("Metal5", RIM, 1)):
    for (column, row), nets in slots.items():
        here = plate((column, row), grow)
        right, above, corner = (column + 1, row), (column, row + 1), (column + 1, row + 1)
        same = {slot: slot in slots and slots[slot][which] == nets[which] for slot in (right, above, corner)}
        if same[right]:
            box(layer, here.right, here.bottom, plate(right, grow).left, here.top)
        if same[above]:
            box(layer, here.left, here.top, here.right, plate(above, grow).bottom)
        if all(same.values()):
            box(layer, here.right, here.top, plate(right, grow).left, plate(above, grow).bottom)

# Damping resistors spread along the band, damp on the right head and vln on the left
band_left = mim_x(undamped_columns - 1) + side
band_right = mim_x(undamped_columns)
bank_bottom = mim_y(1)
bank_height = BANK_ROWS * (side + GAP) - GAP
pitch = bank_height / DAMPING
width = float(DAMPING_RES["w"].rstrip("u"))
if width + 2.0 > pitch:
    raise RuntimeError(f"{DAMPING} resistors {width} um wide do not fit along the band")
head_vias = device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1,
                                 "vn_rows": vias(heads[0].height())})
head_half = head_vias.dbbox().width() / 2
for index in range(DAMPING):
    centre = bank_bottom + (index + 0.5) * pitch
    x = band_left + RIM + HEAD_GAP - heads[0].center().x
    y = snap(centre - heads[0].center().y)
    place(resistor, x, y, R90)
    left, right = (bar.moved(db.DVector(snap(x), y)) for bar in heads)
    for bar in (left, right):
        place(head_vias, bar.center().x, bar.center().y)
    box("Metal5", band_left, left.bottom, left.center().x + head_half, left.top)
    box("Metal5", right.center().x - head_half, right.bottom, band_right, right.top)

# vln port on the left edge, facing the ground row and the first bank row:
# the commonn top plates on TopMetal1, the undamped bottom plates on Metal5
ground_plate_top = mim_y(0) + side - INSET
bank_plate_bottom = mim_y(1) - RIM
vln_top = bank_plate_bottom + STRAP
port("Metal2", "TopMetal1", 0, ground_plate_top - STRAP, STRAP, vln_top)
box("TopMetal1", STRAP, ground_plate_top - STRAP, mim_x(0) + INSET + 1.0, ground_plate_top)
box("Metal5", STRAP, bank_plate_bottom, mim_x(0), vln_top)
label("vln", 1.0, (ground_plate_top + bank_plate_bottom) / 2)

# vlp port just above it, on the first bank row's top plates
vlp_bottom = vln_top + PORT_GAP
first = min(column for column, row in slots if row == 1)
port("Metal2", "TopMetal1", 0, vlp_bottom, STRAP, vlp_bottom + STRAP)
box("TopMetal1", STRAP, vlp_bottom, mim_x(first) + INSET + 1.0, vlp_bottom + STRAP)
label("vlp", 1.0, vlp_bottom + STRAP / 2)

# vcc and gnd ports on the bottom edge, under the first supply MIM
supply_x = mim_x(COMMON_N + COMMON_P) + (side - 2 * STRAP - PORT_GAP) / 2
gnd_x = supply_x + STRAP + PORT_GAP
port("Metal2", "TopMetal1", supply_x, 0, supply_x + STRAP, STRAP)
box("TopMetal1", supply_x, STRAP, supply_x + STRAP, mim_y(0) + INSET + 1.0)
label("vcc", supply_x + STRAP / 2, 1.0)

# The substrate tie sits under the gnd port's Metal1
tie = device("ptap1", TIE)
tie_box = tie.dbbox()
place(tie, gnd_x + (STRAP - tie_box.width()) / 2 - tie_box.left, STRAP / 2 - tie_box.center().y)
port("Metal1", "Metal5", gnd_x, 0, gnd_x + STRAP, STRAP)
box("Metal5", gnd_x, STRAP, gnd_x + STRAP, mim_y(0))
label("gnd", gnd_x + STRAP / 2, 1.0)

if len(layout.top_cells()) != 1:
    raise RuntimeError("stray top cells: " + ", ".join(cell.name for cell in layout.top_cells()))
layout.write(sys.argv[1])
outline = top.dbbox()
print(f"decoupling {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")
