# Supply decoupling layout: hv NMOS gate-oxide banks from the rails to gnd (ip/decoupling.sp)
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Banks, as in ip/decoupling.sp
FINGER_WIDTH, FINGER_LENGTH = 150.0, 15.0
RAIL_FINGERS = 48                   # xrailp, xrailn
SUPPLY_FINGERS = 4                  # xsupply
MIM = {"w": "74u", "l": "74u"}      # xacross, vlp over vln
FINGERS_A_DEVICE = 12               # fingers of a rail bank in one column
FINGERS_A_CELL = 2                  # fingers of one nmosHV PCell
TIE = {"w": 1.0, "space": 0.6}      # tie column on each side of a PCell, and its space to its Activ
COLUMNS = RAIL_FINGERS // FINGERS_A_DEVICE

# Floor plan, in um. Two rows of four devices, vln below and vlp above, each
# device with a gate bus under and over it into its rail's bands. The MIM
# stands at the end of the vln row and the vcc device at the end of the vlp
# row, whose bands stay on Metal3 so that vlp passes over them on
# TopMetal1 to the MIM's top plate. gnd runs up the gaps between
# devices on Metal2 spines, over a substrate tie each, and across every
# device on Metal2 straps that pick up the sources and drains. Inside a
# device, PCells of two fingers stand between tie columns, which the straps
# also pick up, so that no part of a device is over 20 um from a tie (LU.b).
PORT_WIDTH = 20.0       # rail port stacks on the left edge
GAP = 24.0              # device to device, holds a gnd spine and its tie
SPINE = 8.0             # gnd spine on Metal2
BAND = 30.0             # rail band on Metal3 to TopMetal1
BAND_GAP = 2.0          # band to device outline
ROW_GAP = 20.0          # vln row's top band to vlp row's bottom band
GROUND = 12.0           # gnd bus along the bottom edge
STRAP = 3.0             # source and drain strap on Metal2
STRAPS = 6              # straps a device
VIA = 0.19
VIA_SPACE = 0.29
TOP_VIA, TOP_VIA_SPACE = 0.42, 0.42
GRID = 0.005
ACTIV_LIMIT = 0.55      # the chip's Activ maximum, held by this cell alone

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("decoupling")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "ThickGateOx": (44, 0),
          "Metal2.label": (10, 25)}
LAYER = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
BAND_METALS = ["Metal3", "Metal4", "Metal5", "TopMetal1"]
BAND_CUTS = [("Via3", VIA, VIA_SPACE, 0.06), ("Via4", VIA, VIA_SPACE, 0.06),
             ("TopVia1", TOP_VIA, TOP_VIA_SPACE, 0.42)]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, enclosure, rows=None):
    """An array of cuts centred in one outline; rows caps the count across y."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    count = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if rows is not None:
        count = min(count, rows)
    if columns < 1 or count < 1:
        raise RuntimeError(f"no room for {layer} in {(x1, y1, x2, y2)}")
    left = (x1 + x2 - columns * pitch + space) / 2
    bottom = (y1 + y2 - count * pitch + space) / 2
    for i in range(columns):
        for j in range(count):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def device(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.dbbox().empty():
        raise RuntimeError(f"PCell {name} {params} came back empty")
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def shapes(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(LAYER[layer])
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return sorted(found, key=lambda shape: (shape.left, shape.bottom))


def band(x1, y1, x2, y2, rows=2):
    """Metal3 to TopMetal1 over one outline, joined by a few rows of cuts on every level."""
    for layer in BAND_METALS:
        box(layer, x1, y1, x2, y2)
    for layer, size, space, enclosure in BAND_CUTS:
        cuts(layer, x1, y1, x2, y2, size, space, enclosure, rows)


def label(text, x, y):
    top.shapes(LAYER["Metal2.label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def bank(fingers, x, y):
    """A device of gate-oxide fingers at x, y: PCells of two fingers between
    tie columns, gate buses under and over it on Metal2, and Metal2
    straps over its sources, drains and ties reaching into the gaps on both
    sides. Returns the device outline."""
    cell = device("nmosHV", {"w": f"{FINGERS_A_CELL * FINGER_WIDTH}u", "l": f"{FINGER_LENGTH}u",
                             "ng": FINGERS_A_CELL})
    tie = device("ptap1", {"w": f"{TIE['w']}u", "l": f"{FINGER_WIDTH}u"})
    gates, strips, ties = [], [], []
    cells = fingers // FINGERS_A_CELL
    for index in range(cells + 1):
        tie_x = x + index * cell_pitch
        place(tie, tie_x, y)
        ties.append(shapes(tie, "Metal1")[0].moved(db.DVector(snap(tie_x), snap(y))))
        if index == cells:
            break
        cell_x = tie_x + TIE["w"] + TIE["space"]
        place(cell, cell_x, y)
        gates += [g.moved(db.DVector(cell_x, y)) for g in shapes(cell, "GatPoly")]
        strips += [s.moved(db.DVector(cell_x, y)) for s in shapes(cell, "Metal1")]
    if len(gates) != fingers or len(strips) != fingers + cells:
        raise RuntimeError("unexpected nmosHV fingers")
    outline = bank_outline(fingers).moved(db.DVector(x, y))
    box("ThickGateOx", outline.left, outline.bottom, outline.right, outline.top)
    left, right = gates[0].left, gates[-1].right
    bottom, height = y, FINGER_WIDTH

    # Gate bars at both ends, contacted along every finger, and a gate bus
    # on Metal2 into the rail's band, which starts BAND_GAP beyond the end
    # The kit's model takes the gate as contacted at both ends.
    for sign, edge in ((-1, bottom), (1, bottom + height)):
        box("GatPoly", left, edge + sign * 0.18, right, edge + sign * 1.6)
        box("Metal1", left, edge + sign * 0.3, right, edge + sign * 1.5)
        for gate in gates:
            cuts("Cont", gate.left + 0.07, edge + sign * 0.46, gate.right - 0.07, edge + sign * 0.62,
                 0.16, 0.2, 0.0)
        cuts("Via1", left, edge + sign * 1.14, right, edge + sign * 1.33, VIA, VIA_SPACE, 0.0)
        band_edge = edge + sign * BAND_GAP
        box("Metal2", left, edge + sign * 1.05, right, band_edge + sign * BAND / 2)
        cuts("Via2", left, band_edge, right, band_edge + sign * BAND / 2, VIA, VIA_SPACE, 0.06, rows=4)

    # Sources and drains to the gnd straps
    span = height - 2 * STRAP
    for index in range(STRAPS):
        strap_bottom = bottom + STRAP + (index + 0.5) * span / STRAPS - STRAP / 2
        box("Metal2", left - GAP / 2, strap_bottom, right + GAP / 2, strap_bottom + STRAP)
        for strip in strips:
            centre = strip.center().x
            box("Metal1", centre - 0.145, strap_bottom, centre + 0.145, strap_bottom + STRAP)
            cuts("Via1", centre - 0.145, strap_bottom, centre + 0.145, strap_bottom + STRAP,
                 VIA, VIA_SPACE, 0.05)
        for metal in ties:
            cuts("Via1", metal.left, strap_bottom, metal.right, strap_bottom + STRAP, VIA, VIA_SPACE, 0.05)
    return outline, (left, right)


# A PCell of two fingers, and the pitch of PCells with a tie column before each
cell_probe = device("nmosHV", {"w": f"{FINGERS_A_CELL * FINGER_WIDTH}u", "l": f"{FINGER_LENGTH}u",
                               "ng": FINGERS_A_CELL})
cell_activ = shapes(cell_probe, "Activ")
cell_pitch = max(a.right for a in cell_activ) - min(a.left for a in cell_activ) + 2 * TIE["space"] + TIE["w"]


def bank_outline(fingers):
    """Outline of a device placed at 0, 0, its thick oxide over the ties at both ends."""
    oxide = cell_probe.dbbox()
    right = fingers // FINGERS_A_CELL * cell_pitch + TIE["w"]
    return db.DBox(oxide.left, oxide.bottom, right - oxide.left, oxide.top)


rail_outline = bank_outline(FINGERS_A_DEVICE)
supply_outline = bank_outline(SUPPLY_FINGERS)
rail_width = rail_outline.width()
row_height = 2 * (BAND + BAND_GAP) + FINGER_WIDTH


def column_x(column):
    return PORT_WIDTH + GAP + column * (rail_width + GAP) - rail_outline.left


# Rows: vln on the bottom with the MIM at its end, vlp above it with the vcc device
rows = {"vln": GROUND, "vlp": GROUND + row_height + ROW_GAP}
device_left = column_x(0) + rail_outline.left
device_right = column_x(COLUMNS - 1) + rail_outline.right
supply_x = device_right + GAP - supply_outline.left
cell_right = supply_x + supply_outline.right + GAP
cell_top = rows["vlp"] + row_height

for net, row_y in rows.items():
    device_y = row_y + BAND + BAND_GAP
    for column in range(COLUMNS):
        bank(FINGERS_A_DEVICE, column_x(column), device_y)
    # rail bands under and over the row, each a port stack on the left edge
    for band_y in (row_y, device_y + FINGER_WIDTH + BAND_GAP):
        band(0, band_y, device_right, band_y + BAND)
    label(net, PORT_WIDTH / 2, row_y + BAND / 2)

# vcc device at the end of the vlp row, its two Metal3 bands joined at the right edge
supply_y = rows["vlp"] + BAND + BAND_GAP
_, (supply_left, supply_right) = bank(SUPPLY_FINGERS, supply_x, supply_y)
for band_y in (rows["vlp"], supply_y + FINGER_WIDTH + BAND_GAP):
    box("Metal3", supply_left, band_y, supply_right, band_y + BAND)
box("Metal3", supply_right - 2.0, rows["vlp"], cell_right, cell_top)  # under 30 um, Slt.c
port_bottom = cell_top - BAND
box("Metal2", cell_right - PORT_WIDTH / 2, port_bottom, cell_right, port_bottom + BAND)
cuts("Via2", cell_right - PORT_WIDTH / 2, port_bottom, cell_right, port_bottom + BAND, VIA, VIA_SPACE, 0.06)
label("vcc", cell_right - PORT_WIDTH / 4, port_bottom + BAND / 2)

# MIM at the end of the vln row: Metal5 bottom plate on the vln row's upper
# band, TopMetal1 top plate up to the vlp row's lower band
mim = device("cmim", MIM)
plate = shapes(mim, "MIM")[0]
rim = -shapes(mim, "Metal5")[0].left
vln_band = rows["vln"] + row_height - BAND
mim_x = device_right + GAP + rim
mim_y = vln_band + BAND - plate.height() - rim
place(mim, mim_x, mim_y)
box("Metal5", device_right, vln_band, mim_x, vln_band + BAND)
top_plate = shapes(mim, "TopMetal1")[0].moved(db.DVector(snap(mim_x), snap(mim_y)))
# TopMetal1 wider than 30 um would need slits
riser = (top_plate.center().x - 10.0, top_plate.center().x + 10.0)
box("TopMetal1", riser[0], top_plate.top - 5.0, riser[1], rows["vlp"] + BAND)
box("TopMetal1", device_right, rows["vlp"], riser[1], rows["vlp"] + BAND)

# Rail ports on the left edge, Metal2 pads under the bands' ends
for net, row_y in rows.items():
    for band_y in (row_y, row_y + row_height - BAND):
        box("Metal2", 0, band_y, PORT_WIDTH, band_y + BAND)
        cuts("Via2", 0, band_y, PORT_WIDTH, band_y + BAND, VIA, VIA_SPACE, 0.06)

# gnd spines between the devices, each over its substrate tie, on a bus along the bottom
tie = device("ptap1", {"w": "3u", "l": f"{FINGER_WIDTH}u"})
tie_metal = shapes(tie, "Metal1")[0]
spines = [(column_x(column) + rail_outline.left - GAP / 2, cell_top) for column in range(COLUMNS)]
spines.append((device_right + GAP / 2, cell_top))
for index, (centre, spine_top) in enumerate(spines):
    box("Metal2", centre - SPINE / 2, 0, centre + SPINE / 2, spine_top)
    for net, row_y in rows.items():
        if index == COLUMNS and net == "vln":
            continue
        tie_y = row_y + BAND + BAND_GAP
        x = centre - tie.dbbox().center().x
        place(tie, x, tie_y - tie.dbbox().bottom)
        metal = tie_metal.moved(db.DVector(snap(x), snap(tie_y - tie.dbbox().bottom)))
        cuts("Via1", metal.left, metal.bottom, metal.right, metal.top, VIA, VIA_SPACE, 0.05)
box("Metal2", 0, 0, cell_right, GROUND - BAND_GAP)
label("gnd", PORT_WIDTH / 2, (GROUND - BAND_GAP) / 2)

# Activ held under the chip's maximum over this cell
outline = db.DBox(0, 0, cell_right, cell_top)
activ = db.Region(top.begin_shapes_rec(LAYER["Activ"])).merged().area() * layout.dbu ** 2
if activ > ACTIV_LIMIT * outline.area():
    raise RuntimeError(f"Activ {activ:.0f} um2 is over {ACTIV_LIMIT:.0%} of {outline.area():.0f} um2")

if len(layout.top_cells()) != 1:
    raise RuntimeError("stray top cells: " + ", ".join(cell.name for cell in layout.top_cells()))
layout.write(sys.argv[1])
print(f"decoupling {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2, "
      f"Activ {activ:.0f} um2 ({activ / outline.area():.1%})")
