# Predriver layout: limiting pair, emitter followers, level shift into the switch bases
import os
import sys

PYCELLS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PYCELLS, PYCELLS + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, one line a device pair, from ip/predriver.sp (um)
PAIR = {"Nx": 4}                                  # xpairp, xpairn
LOAD = {"w": 6.0, "l": 27.0}                      # xloadp, xloadm
TAIL = {"w": 480.0, "l": 0.5, "ng": 48}           # xtail
TAIL_RES = {"w": 24.0, "l": 143.0}                # xtailr
FOLLOWER = {"Nx": 6}                              # xfolp, xfolm
SINK = {"w": 360.0, "l": 0.5, "ng": 36}           # xsinkp, xsinkm
SINK_RES = {"w": 18.0, "l": 143.0}                # xsinkpr, xsinkmr
SHIFT = {"w": 2.0, "l": 42.0}                     # xshiftp, xshiftm
BYPASS = {"w": 36.0, "l": 36.0}                   # xbypassp, xbypassm
LEVEL = {"w": 120.0, "l": 0.5, "ng": 12}          # xlevelp, xlevelm
LEVEL_RES = {"w": 6.0, "l": 143.0}                # xlevelpr, xlevelmr

# Metal is sized for 1 mA per um of width on every level. That is the process
# specification's Metal1 figure (11 years at 105 C), so Metal2 to Metal5, rated
# at 2 mA per um, have margin.

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut layer between METALS[i] and METALS[i + 1]: size, array space, enclosure
CUTS = [("Via1", 0.19, 0.29, 0.06), ("Via2", 0.19, 0.29, 0.06),
        ("Via3", 0.19, 0.29, 0.06), ("Via4", 0.19, 0.29, 0.06),
        ("TopVia1", 0.42, 0.42, 0.42)]
GRID = 0.005

# Floor plan heights (um)
Y_GND = (2.0, 8.0)          # gnd rail on Metal1 and Metal2
Y_RES = 9.5                 # bottom of the rsil bodies
Y_NMOS = Y_RES + max(TAIL_RES["l"], SINK_RES["l"], LEVEL_RES["l"]) + 5.5
BUS = 3.0                   # height of the source and drain buses
GATE_EXTENSION = 1.2        # gate bar beyond the last strip, for its contact


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def cuts(self, name, x1, y1, x2, y2, size, space, enclosure):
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
                x = snap(left + i * pitch)
                y = snap(bottom + j * pitch)
                self.box(name, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Pads on every metal from lower to upper over one outline, with their vias."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], x1, y1, x2, y2)
        for index in range(first, last):
            name, size, space, enclosure = CUTS[index]
            self.cuts(name, x1, y1, x2, y2, size, space, enclosure)

    def place(self, pcell, params, x, y, mirror=False):
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        if device is None or device.dbbox().empty():
            raise RuntimeError(f"PCell {pcell} {params} came back empty")
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device

    def shapes_of(self, device, name):
        """Boxes of one layer inside a placed PCell, in its own coordinates."""
        boxes = []
        iterator = device.begin_shapes_rec(self.layer(name))
        while not iterator.at_end():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, snap(x), snap(y)))


def npn(drawing, params, x, y):
    """Places an npn13G2; returns its C, B and E bars and its outline."""
    device = drawing.place("npn13G2", params, x, y)
    bars = [b.moved(db.DVector(x, y)) for b in drawing.shapes_of(device, "Metal1")
            if b.width() > 2.0]
    collector, base = max(bars, key=lambda b: b.top), min(bars, key=lambda b: b.top)
    emitter = drawing.shapes_of(device, "Metal2")[0].moved(db.DVector(x, y))
    return collector, base, emitter, device.dbbox().moved(db.DVector(x, y))


def resistor(drawing, params, x, y):
    """Places an rsil with its lower left body corner at x, y; returns its two contact bars."""
    device = drawing.place("rsil", {"w": f"{params['w']}u", "l": f"{params['l']}u"}, x, y)
    bars = [b.moved(db.DVector(x, y)) for b in drawing.shapes_of(device, "Metal1")]
    return min(bars, key=lambda b: b.top), max(bars, key=lambda b: b.top)


def nmos_width(params):
    return params["ng"] * (params["l"] + 0.38) + 0.3


def sink(drawing, params, x0, resistor_params, gate_top):
    """An hv NMOS sink over its rsil: joined strips, source and drain buses,
    a gate bar contacted at both ends up to gate_top. Returns the drain bus
    outline and the two gate contact outlines."""
    device = drawing.place("nmosHV", {"w": f"{params['w']}u", "l": f"{params['l']}u",
                                      "ng": params["ng"]}, x0, Y_NMOS)
    finger = params["w"] / params["ng"]
    strips = [b.moved(db.DVector(x0, Y_NMOS)) for b in drawing.shapes_of(device, "Metal1")]
    gates = [b.moved(db.DVector(x0, Y_NMOS)) for b in drawing.shapes_of(device, "GatPoly")]
    if len(strips) != params["ng"] + 1 or len(gates) != params["ng"]:
        raise RuntimeError("unexpected nmosHV fingers")
    left, right = strips[0].left - 0.2, strips[-1].right + 0.2
    source_bus = drawing.box("Metal2", left, Y_NMOS - 1.5 - BUS, right, Y_NMOS - 1.5)
    drain_bus = drawing.box("Metal2", left, Y_NMOS + finger + 0.4,
                            right, Y_NMOS + finger + 0.4 + BUS)

    # A strip carries up to 0.5 mA. Sources get 0.5 um of Metal1; drains get
    # 0.38 um of Metal1 and of Metal2. Metal2 goes on the drains only, since
    # Metal2 on both would add sidewall capacitance to the fast drain nodes.
    for index, strip in enumerate(strips):
        centre = strip.center().x
        if index % 2 == 0:
            drawing.box("Metal1", centre - 0.25, source_bus[1], centre + 0.25, Y_NMOS + finger)
            drawing.cuts("Via1", centre - 0.25, source_bus[1], centre + 0.25, source_bus[3],
                         0.19, 0.29, 0.06)
        else:
            drawing.box("Metal1", centre - 0.19, Y_NMOS, centre + 0.19, drain_bus[3])
            drawing.box("Metal2", centre - 0.19, Y_NMOS, centre + 0.19, drain_bus[3])
            drawing.cuts("Via1", centre - 0.19, Y_NMOS, centre + 0.19, drain_bus[3],
                         0.19, 0.29, 0.06)

    # gate bar under the fingers, contacted at both ends
    bar_left = gates[0].left - GATE_EXTENSION - 0.34
    bar_right = gates[-1].right + GATE_EXTENSION + 0.34
    drawing.box("GatPoly", bar_left, Y_NMOS - 0.68, bar_right, Y_NMOS - 0.18)
    contacts = []
    for centre in (bar_left + 0.3, bar_right - 0.3):
        drawing.box("Cont", centre - 0.08, Y_NMOS - 0.51, centre + 0.08, Y_NMOS - 0.35)
        outline = (centre - 0.3, Y_NMOS - 0.68, centre + 0.3, Y_NMOS - 0.18)
        drawing.stack("Metal1", gate_top, *outline)
        contacts.append(outline)

    # rsil under the sink, its top contact up to the source bus
    centre = (left + right) / 2
    bottom, top = resistor(drawing, resistor_params, centre - resistor_params["w"] / 2, Y_RES)
    drawing.box("Metal1", left, top.bottom, right, source_bus[3])
    drawing.box("Metal1", bottom.left, Y_GND[0], bottom.right, bottom.top)
    return drain_bus, contacts


def half(layout):
    """One side of the predriver, drawn on the right of the centre line
    (outn side: xpairp, xloadm, xfolm, xsinkm, xshiftm, xbypassm, xlevelm).
    The left side is the same cell mirrored."""
    cell = layout.create_cell("predriver_half")
    drawing = Drawing(layout, cell)
    ports = {}

    # follower sink, one gap right of the tail
    sink_left = nmos_width(TAIL) / 2 + 3.2
    sink_bus, _ = sink(drawing, SINK, sink_left, SINK_RES, "Metal3")
    drawing.box("Metal3", *sink_bus)
    drawing.cuts("Via2", *sink_bus, 0.19, 0.29, 0.06)
    sink_right = sink_left + nmos_width(SINK)

    # follower over its sink; its emitter plate drops straight onto the drain bus
    follower_y = Y_NMOS + SINK["w"] / SINK["ng"] + 0.4 + BUS + 7.0
    collector, base, emitter, outline = npn(drawing, FOLLOWER, sink_left + 0.35, follower_y)
    drawing.box("Metal2", emitter.left, sink_bus[1] + 1.0, emitter.right, emitter.top)

    # follower collector up to vcc on Metal1; Metal2 on the C bar would sit
    # too close to the wide emitter plate
    riser = (collector.left, collector.bottom, collector.right)

    # limiting pair, left of the follower, its emitter plate onto the tail drain bus
    pair_outline = layout.create_cell("npn13G2", "SG13_dev", PAIR).dbbox()
    pair_x = outline.left - 0.5 - pair_outline.right
    pair_y = follower_y - 2.38
    pair_c, pair_b, pair_e, pair_outline = npn(drawing, PAIR, pair_x, pair_y)
    tail_bus_top = Y_NMOS + TAIL["w"] / TAIL["ng"] + 0.4 + BUS
    drawing.box("Metal2", pair_e.left, tail_bus_top - 0.5, pair_e.right, pair_e.top)

    # collector node: pair C bar, load above it, follower B bar
    drawing.box("Metal1", pair_c.right - 0.1, base.bottom, base.left + 0.1, base.top)
    load_x = pair_c.center().x - LOAD["w"] / 2
    load_y = pair_outline.top + 0.9
    load_bottom, load_top = resistor(drawing, LOAD, load_x, load_y)
    drawing.box("Metal1", load_bottom.left, pair_c.bottom, load_bottom.right, load_bottom.top)

    # vcc rail height is set by the load top
    vcc = (load_top.bottom - 0.4, load_top.bottom + 7.6)
    drawing.stack("Metal1", "Metal3", load_top.left, load_top.bottom, load_top.right, load_top.top + 0.3)
    drawing.box("Metal1", riser[0], riser[1], riser[2], vcc[1])
    drawing.stack("Metal1", "Metal3", riser[0], vcc[0], riser[2], vcc[1])
    ports["vcc"] = ((load_top.left + load_top.right) / 2, load_top.center().y)

    # input: base bar out to a Metal2 line that runs up to the top edge
    line = (pair_b.left - 1.5, pair_b.left - 0.9)
    drawing.box("Metal1", line[0], pair_b.bottom - 0.18, pair_b.left + 0.1, pair_b.top)
    via = drawing.box("Metal1", line[0], pair_b.bottom - 0.18, line[1], pair_b.top + 0.18)
    drawing.cuts("Via1", *via, 0.19, 0.29, 0.06)

    # level-shift rsil beside the follower, its lower end on the sink drain bus
    shift_x = outline.right + 1.5
    shift_bottom, shift_top = resistor(drawing, SHIFT, shift_x, sink_bus[3] + 1.1)
    # The stub meets the drain strips on Metal1; vias here would land on theirs.
    # It is 3 um wide for the level current, which reaches 3 mA at the servo's end.
    drawing.box("Metal1", shift_bottom.left, sink_bus[1] + 0.2, shift_bottom.left + 3.0, shift_bottom.top)

    # bypass MIM beside the shift rsil; Metal5 bottom plate is the output
    mim_x = shift_x + SHIFT["w"] + 3.0
    mim_y = follower_y + 3.6
    drawing.place("cmim", {"w": f"{BYPASS['w']}u", "l": f"{BYPASS['l']}u"}, mim_x, mim_y)
    plate_left = mim_x - 0.6

    # shift rsil upper end to the bottom plate on Metal5
    pad = (shift_top.left, shift_top.bottom - 0.4, shift_top.right, shift_top.top + 0.4)
    drawing.stack("Metal1", "Metal5", *pad)
    drawing.box("Metal5", pad[0], pad[1], plate_left + 1.0, pad[3])

    # top plate down to the sink drain bus on TopMetal1
    strap = (mim_x + 1.0, sink_bus[1] + 0.2, mim_x + 4.0, sink_bus[3] - 0.2)
    drawing.stack("Metal3", "TopMetal1", *strap)
    drawing.box("TopMetal1", strap[0], strap[1], strap[2], mim_y + 1.5)

    # level-shift sink under the MIM, its drain bus up to the bottom plate
    level_left = sink_right + 4.0
    level_bus, level_gates = sink(drawing, LEVEL, level_left, LEVEL_RES, "Metal4")
    level_centre = (level_bus[0] + level_bus[2]) / 2
    drop = (level_centre - 1.5, level_bus[1] + 0.2, level_centre + 1.5, level_bus[3] - 0.2)
    drawing.stack("Metal2", "Metal5", *drop)
    drawing.box("Metal5", drop[0], drop[1], drop[2], mim_y)
    ports["out"] = (level_centre, (level_bus[1] + level_bus[3]) / 2)
    ports["servo"] = ((level_gates[0][0] + level_gates[0][2]) / 2, Y_NMOS - 0.43)

    top_edge = max(mim_y + BYPASS["l"] + 0.6, shift_top.top + 0.4)
    drawing.box("Metal2", line[0], pair_b.bottom - 0.18, line[1], top_edge)
    ports["in"] = ((line[0] + line[1]) / 2, top_edge - 0.5)

    geometry = {
        "sink_left": sink_left, "sink_right": sink_right,
        "level_right": level_left + nmos_width(LEVEL), "finger": SINK["w"] / SINK["ng"],
        "vcc": vcc, "vcc_right": outline.right, "right": mim_x + BYPASS["w"] + 0.6,
    }
    return cell, ports, geometry


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("predriver")
    drawing = Drawing(layout, top)

    side, ports, geometry = half(layout)
    top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DTrans.R0, 0, 0)))
    top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DTrans.M90, 0, 0)))

    # tail sink on the centre line, its drain bus under both pair emitters
    tail_left = -nmos_width(TAIL) / 2
    _, tail_gates = sink(drawing, TAIL, tail_left, TAIL_RES, "Metal3")

    # nbias and servo lines under the sinks
    edge = geometry["right"]
    nbias_reach = geometry["sink_right"] + GATE_EXTENSION + 0.7
    servo_reach = geometry["level_right"] + GATE_EXTENSION + 0.7
    drawing.box("Metal3", -nbias_reach, Y_NMOS - 0.68, nbias_reach, Y_NMOS - 0.18)
    drawing.box("Metal4", -servo_reach, Y_NMOS - 0.68, servo_reach, Y_NMOS - 0.18)

    # Substrate ties beside the level sinks, which sit too far from the npn
    # rings for the latch-up rule. They reach gnd through the substrate.
    tie_x = geometry["level_right"] + GATE_EXTENSION + 1.0
    for x, mirror in ((tie_x, False), (-tie_x, True)):
        drawing.place("ptap1", {"w": "1u", "l": f"{geometry['finger']}u"}, x, Y_NMOS, mirror)

    # thick gate oxide over every sink, its gate bar and the ties beside it
    oxide = tie_x + 1.5
    drawing.box("ThickGateOx", -oxide, Y_NMOS - 1.1, oxide, Y_NMOS + geometry["finger"] + 0.55)

    # supply rails, each meant to be joined along its length a level up
    drawing.box("Metal1", -edge, Y_GND[0], edge, Y_RES - 0.07)
    drawing.box("Metal2", -edge, Y_GND[0], edge, Y_GND[1])
    drawing.cuts("Via1", -edge, Y_GND[0], edge, Y_GND[1], 0.19, 0.29, 0.06)
    reach = geometry["vcc_right"]
    drawing.box("Metal3", -reach, geometry["vcc"][0], reach, geometry["vcc"][1])

    # substrate ties on gnd
    for x in (-edge + 2.0, -geometry["sink_left"] + 1.0, geometry["sink_left"] - 3.0,
              edge - 4.0):
        drawing.place("ptap1", {"w": "2u", "l": "2u"}, x, Y_GND[0] + 1.0)

    # port labels
    drawing.label("Metal2.label", "inp", *ports["in"])
    drawing.label("Metal2.label", "inn", -ports["in"][0], ports["in"][1])
    drawing.label("Metal2.label", "outn", *ports["out"])
    drawing.label("Metal2.label", "outp", -ports["out"][0], ports["out"][1])
    drawing.label("Metal2.label", "vcc", *ports["vcc"])
    drawing.label("Metal2.label", "gnd", 0.0, (Y_GND[0] + Y_GND[1]) / 2)
    drawing.label("Metal1.label", "nbias", (tail_gates[0][0] + tail_gates[0][2]) / 2, Y_NMOS - 0.43)
    drawing.label("Metal1.label", "servo", *ports["servo"])

    if len(layout.top_cells()) != 1:
        raise RuntimeError("stray top cells: " + ", ".join(c.name for c in layout.top_cells()))
    layout.write(path)
    box = top.dbbox()
    print(f"predriver {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: predriver.py OUTPUT.gds")
    build(sys.argv[1])
