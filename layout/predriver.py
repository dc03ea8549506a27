# Predriver layout: limiting pair, emitter followers, level shift into the switch bases
import math
import os
import sys

PYCELLS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PYCELLS, PYCELLS + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, one line a device pair, from ip/predriver.sp (um)
PAIR = {"Nx": 4}                                  # xpairp, xpairn
LOAD = {"w": 6.0, "l": 27.0}                      # xloadp, xloadm
TAIL = {"w": 480.0, "l": 0.5, "ng": 8}            # xtail, drawn as two halves
TAIL_RES = {"w": 24.0, "l": 143.0}                # xtailr
FOLLOWER = {"Nx": 6}                              # xfolp, xfolm
SINK = {"w": 360.0, "l": 0.5, "ng": 12}           # xsinkp, xsinkm
SINK_RES = {"w": 18.0, "l": 143.0}                # xsinkpr, xsinkmr
SHIFT = {"w": 2.0, "l": 42.0}                     # xshiftp, xshiftm
BYPASS = {"w": 36.0, "l": 36.0}                   # xbypassp, xbypassm
LEVEL = {"w": 120.0, "l": 0.5, "ng": 6}           # xlevelp, xlevelm
LEVEL_RES = {"w": 6.0, "l": 143.0}                # xlevelpr, xlevelmr

# Current capacity from the process specification (11 years at 105 C):
# Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1. The high-speed
# wiring keeps 1 mA per um on every level. The sinks draw a fixed current
# density (12 mA in 480 um at tt), and their trunks are sized for the current
# they collect at 1.25 times that density, which covers the fast corner.
DENSITY = 12.0 / 480.0      # mA per um of gate width
MARGIN = 1.25               # rsil is 14% under typical at fast
LEVEL_CURRENT = 3.0         # level sink at the servo's end (mA)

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
Y_TOP = 151.0               # top of every sink's fingers, beside the rsil bodies
Y_GATE = Y_TOP - TAIL["w"] / TAIL["ng"]    # nbias and servo lines under the tail's gate bar
Y_STRAP = Y_RES + max(TAIL_RES["l"], SINK_RES["l"], LEVEL_RES["l"]) + 1.2
Y_BUS = Y_STRAP + 0.5       # drain buses under the high-speed devices
FOLLOWER_X = 24.82          # follower origin, which places the high-speed half
BUS = 3.0                   # height of the drain buses
GATE_EXTENSION = 1.2        # gate bar beyond the last strip, for its contact

# Fingers are tapped by Metal2 bars across the strips, source bars at most TAP
# apart and a drain bar halfway between, so no strip segment carries more than
# 0.3 mA. Source bars run into a Metal2 trunk on one side, drain bars into a
# Metal3 trunk on the other, which gave the drain the least capacitance.
TAP = 12.0
BAR = 1.5
TRUNK_MIN = 1.0
TRUNK_GAP = 0.5             # outer strip edge to its trunk
TIE_GAP = 0.6               # trunk to the substrate tie column
DRAIN_TRUNK = "Metal3"
DRAIN_SPACE = 1.5           # between the tail's and a follower sink's drain trunks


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


def trunk_widths(current, centres, finger):
    """Width of a trunk above each of its bars, for the current collected up to there."""
    widths = []
    for index, centre in enumerate(centres):
        reach = finger if index == len(centres) - 1 else (centre + centres[index + 1]) / 2
        collected = current * MARGIN * min(reach, finger) / finger
        widths.append(max(TRUNK_MIN, snap(collected / 2.0 + 0.0025)))
    return widths


def plan(params, current, drain_left):
    """Strips and trunks of a sink relative to its PCell origin. An even finger
    count has sources at both ends, so that every drain diffusion is shared by
    two fingers. With an odd count one end is a drain, the one under the drain
    trunk."""
    count = params["ng"] + 1
    centres = [0.15 + index * (params["l"] + 0.38) for index in range(count)]
    parity = 0 if drain_left else (count - 1) % 2
    if params["ng"] % 2 == 0:
        parity = 1
    drain = [index % 2 == parity for index in range(count)]
    half_width = [0.19 if is_drain else 0.25 for is_drain in drain]
    finger = params["w"] / params["ng"]
    intervals = math.ceil(finger / TAP - 1e-6)
    pitch = finger / intervals
    source_bars = [index * pitch for index in range(intervals + 1)]
    drain_bars = [(index + 0.5) * pitch for index in range(intervals)]

    def inner(index, sign, own):
        # over its own strip, or clear of a strip of the other kind
        edge = centres[index] - sign * half_width[index]
        return edge if drain[index] == own else centres[index] + sign * (half_width[index] + TRUNK_GAP)

    near, far = (0, count - 1) if drain_left else (count - 1, 0)
    drain_sign = -1 if drain_left else 1
    result = {
        "centres": centres, "drain": drain, "half_width": half_width, "finger": finger,
        "source_bars": source_bars, "drain_bars": drain_bars,
        "source_widths": trunk_widths(current, source_bars, finger),
        "drain_widths": trunk_widths(current, drain_bars, finger),
        "drain_inner": inner(near, drain_sign, True), "drain_sign": drain_sign,
        "source_inner": inner(far, -drain_sign, False), "source_sign": -drain_sign,
    }
    result["drain_outer"] = result["drain_inner"] + drain_sign * result["drain_widths"][-1]
    result["source_outer"] = result["source_inner"] - drain_sign * result["source_widths"][-1]
    return result


def sink(drawing, params, x0, current, drain_left, gate_top):
    """An hv NMOS sink with upright fingers up to Y_TOP: Metal2 bars across the
    strips, a Metal3 drain trunk on one side rising to Y_BUS + BUS and a Metal2
    source trunk on the other rising to Y_STRAP, and a gate bar under the
    fingers contacted at both ends up to gate_top, the first contact strapped
    down to the lines at Y_GATE. Returns the x of both trunks (inner edge,
    outer edge at the top), the gate contact outlines, the gate bar ends and
    the fingers' lower end."""
    layout = plan(params, current, drain_left)
    finger = layout["finger"]
    base = Y_TOP - finger
    device = drawing.place("nmosHV", {"w": f"{params['w']}u", "l": f"{params['l']}u",
                                      "ng": params["ng"]}, x0, base)
    strips = [b.moved(db.DVector(x0, base)) for b in drawing.shapes_of(device, "Metal1")]
    gates = [b.moved(db.DVector(x0, base)) for b in drawing.shapes_of(device, "GatPoly")]
    if len(strips) != params["ng"] + 1 or len(gates) != params["ng"]:
        raise RuntimeError("unexpected nmosHV fingers")
    centres = [strip.center().x for strip in strips]
    if any(abs(c - x0 - p) > 1e-3 for c, p in zip(centres, layout["centres"])):
        raise RuntimeError("nmosHV strips off their planned places")
    top = Y_TOP

    # Sources get 0.5 um of Metal1, drains 0.38 um.
    for centre, width in zip(centres, layout["half_width"]):
        drawing.box("Metal1", centre - width, base, centre + width, top)
    sources = [c for c, is_drain in zip(centres, layout["drain"]) if not is_drain]
    drains = [c for c, is_drain in zip(centres, layout["drain"]) if is_drain]

    def bar_span(centre):
        low = min(max(centre - BAR / 2, 0.1), finger - 0.1 - BAR)
        return base + low, base + low + BAR

    def trunk(layer, inner, sign, spans, widths, end):
        for index, (low, high) in enumerate(spans):
            upper = spans[index + 1][1] if index + 1 < len(spans) else end
            drawing.box(layer, inner, low, inner + sign * widths[index], upper)
        return inner + sign * widths[-1]

    # source bars over every source strip into the source trunk
    source_inner, source_sign = x0 + layout["source_inner"], layout["source_sign"]
    source_spans = [bar_span(centre) for centre in layout["source_bars"]]
    source_outer = trunk("Metal2", source_inner, source_sign, source_spans,
                         layout["source_widths"], Y_STRAP)
    for (low, high), width in zip(source_spans, layout["source_widths"]):
        near = min(sources) - 0.25 if source_sign > 0 else max(sources) + 0.25
        drawing.box("Metal2", near, low, source_inner + source_sign * width, high)
        for centre in sources:
            drawing.cuts("Via1", centre - 0.25, low, centre + 0.25, high, 0.19, 0.29, 0.06)

    # drain bars over every drain strip, under the drain trunk
    drain_inner, drain_sign = x0 + layout["drain_inner"], layout["drain_sign"]
    drain_spans = [bar_span(centre) for centre in layout["drain_bars"]]
    drain_outer = trunk(DRAIN_TRUNK, drain_inner, drain_sign, drain_spans,
                        layout["drain_widths"], Y_BUS + BUS)
    for (low, high), width in zip(drain_spans, layout["drain_widths"]):
        near = min(drains) - 0.19 if drain_sign > 0 else max(drains) + 0.19
        outer = drain_inner + drain_sign * width
        drawing.box("Metal2", near, low, outer, high)
        drawing.stack("Metal2", DRAIN_TRUNK, drain_inner, low, outer, high)
        for centre in drains:
            drawing.cuts("Via1", centre - 0.19, low, centre + 0.19, high, 0.19, 0.29, 0.06)

    # drain trunk onto its bus
    drawing.stack("Metal2", DRAIN_TRUNK, drain_inner, Y_BUS, drain_outer, Y_BUS + BUS)

    # gate bar under the fingers, contacted at both ends
    bar_left = gates[0].left - GATE_EXTENSION - 0.34
    bar_right = gates[-1].right + GATE_EXTENSION + 0.34
    drawing.box("GatPoly", bar_left, base - 0.68, bar_right, base - 0.18)
    contacts = []
    for centre in (bar_left + 0.3, bar_right - 0.3):
        drawing.box("Cont", centre - 0.08, base - 0.51, centre + 0.08, base - 0.35)
        outline = (centre - 0.3, base - 0.68, centre + 0.3, base - 0.18)
        drawing.stack("Metal1", gate_top, *outline)
        contacts.append(outline)
    drawing.box(gate_top, contacts[0][0], Y_GATE - 0.68, contacts[0][2], contacts[0][3])
    return {"drain": (drain_inner, drain_outer), "source": (source_inner, source_outer),
            "contacts": contacts, "bar": (bar_left, bar_right), "base": base}


def source_strap(drawing, source, left, right):
    """A Metal1 plate from the top of a source trunk across to an rsil's upper
    contact, which spans left to right. The plate runs down under the trunk to
    the fingers' end for enough Via1."""
    low, high = sorted(source)
    contact = Y_RES + TAIL_RES["l"] + 0.07
    drawing.box("Metal1", min(low, left), contact, max(high, right), Y_STRAP)
    drawing.box("Metal1", low, Y_TOP + 0.3, high, Y_STRAP)
    drawing.cuts("Via1", low, Y_TOP + 0.3, high, Y_STRAP, 0.19, 0.29, 0.06)


def sink_column(drawing, params, x, current, gate_top, resistor):
    """A sink, then its tie and its rsil to the right; returns the sink and the rsil's x."""
    device = sink(drawing, params, x, current, True, gate_top)
    oxide(drawing, device)
    tie_x = tie_place(device)
    tie(drawing, tie_x, device["base"])
    resistor_x = tie_x + 1.0 + 0.8
    sink_resistor(drawing, resistor, resistor_x)
    source_strap(drawing, device["source"], resistor_x, resistor_x + resistor["w"])
    return device, resistor_x


def sink_resistor(drawing, params, x):
    """An rsil at x from Y_RES, its lower contact on the gnd rail."""
    bottom, top = resistor(drawing, params, x, Y_RES)
    drawing.box("Metal1", bottom.left, Y_GND[0], bottom.right, bottom.top)
    return top


def tie(drawing, x, base):
    """A substrate tie column along a sink's fingers, against latch-up, wired
    down to the gnd rail on Metal1."""
    drawing.place("ptap1", {"w": "1u", "l": f"{Y_TOP - base - 4.0:g}u"}, x, base + 2.0)
    drawing.box("Metal1", x + 0.08, Y_GND[0], x + 0.4, base + 3.0)


def oxide(drawing, device, left=None):
    """Thick gate oxide over a sink, its gate bar and contacts, and from left if given."""
    left = device["bar"][0] - 0.3 if left is None else left
    drawing.box("ThickGateOx", left, device["base"] - 1.1, device["bar"][1] + 0.3, Y_TOP + 0.55)


def tie_place(device):
    """Tie column on a sink's source side, clear of its trunk and oxide."""
    return max(device["source"][1] + TIE_GAP, device["bar"][1] + 0.8)


def half(layout):
    """One side of the predriver, drawn on the right of the centre line
    (outn side: half of xtail, xpairp, xloadm, xfolm, xsinkm, xshiftm,
    xbypassm, xlevelm). The left side is the same cell mirrored."""
    cell = layout.create_cell("predriver_half")
    drawing = Drawing(layout, cell)
    ports = {}
    tail_half = dict(TAIL, w=TAIL["w"] / 2, ng=TAIL["ng"] // 2)

    # Tail half right of the centred tail rsil, its source trunk over the
    # rsil's edge and its drain trunk outside, under the pair.
    tie_x = TAIL_RES["w"] / 2 + 0.8
    tail_x = tie_x + 1.0 + 0.9
    tail = sink(drawing, tail_half, tail_x, tail_half["w"] * DENSITY, False, "Metal3")
    tie(drawing, tie_x, tail["base"])
    oxide(drawing, tail, tie_x - 0.3)
    source_strap(drawing, tail["source"], 0.0, TAIL_RES["w"] / 2)
    tail_bus = drawing.box("Metal2", 0.0, Y_BUS, tail["drain"][1], Y_BUS + BUS)

    # follower sink, its drain trunk under the follower
    sink_x = tail["drain"][1] + DRAIN_SPACE - plan(SINK, SINK["w"] * DENSITY, True)["drain_outer"]
    follower_sink, sink_res_x = sink_column(drawing, SINK, sink_x, SINK["w"] * DENSITY, "Metal3", SINK_RES)
    sink_right = sink_res_x + SINK_RES["w"]

    # follower over the sink; its emitter plate drops straight onto the drain bus
    follower_y = Y_BUS + BUS + 7.0
    collector, base, emitter, outline = npn(drawing, FOLLOWER, FOLLOWER_X, follower_y)
    mim_x = outline.right + 1.5 + SHIFT["w"] + 3.0
    sink_bus = drawing.box("Metal2", follower_sink["drain"][1], Y_BUS, mim_x + 4.5, Y_BUS + BUS)
    drawing.box("Metal2", emitter.left, sink_bus[1] + 1.0, emitter.right, emitter.top)

    # follower collector up to vcc on Metal1; Metal2 on the C bar would sit
    # too close to the wide emitter plate
    riser = (collector.left, collector.bottom, collector.right)

    # limiting pair, left of the follower, its emitter plate onto the tail drain bus
    pair_outline = layout.create_cell("npn13G2", "SG13_dev", PAIR).dbbox()
    pair_x = outline.left - 0.5 - pair_outline.right
    pair_y = follower_y - 2.38
    pair_c, pair_b, pair_e, pair_outline = npn(drawing, PAIR, pair_x, pair_y)
    drawing.box("Metal2", pair_e.left, tail_bus[3] - 0.5, pair_e.right, pair_e.top)
    if not (pair_e.right <= tail_bus[2] <= min(sink_bus[0], emitter.left) - 0.21
            and sink_bus[0] < emitter.right):
        raise RuntimeError("the drain buses no longer fit under the pair and follower emitters")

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
    # The stub is 3 um wide for the level current, which reaches 3 mA at the servo's end.
    stub = drawing.box("Metal1", shift_bottom.left, sink_bus[1] + 0.2, shift_bottom.left + 3.0,
                       shift_bottom.top)
    drawing.cuts("Via1", stub[0], sink_bus[1] + 0.2, stub[2], sink_bus[3] - 0.2, 0.19, 0.29, 0.06)

    # bypass MIM beside the shift rsil; Metal5 bottom plate is the output
    mim_y = follower_y + 3.6
    drawing.place("cmim", {"w": f"{BYPASS['w']}u", "l": f"{BYPASS['l']}u"}, mim_x, mim_y)
    plate_left = mim_x - 0.6

    # shift rsil upper end to the bottom plate on Metal5
    pad = (shift_top.left, shift_top.bottom - 0.4, shift_top.right, shift_top.top + 0.4)
    drawing.stack("Metal1", "Metal5", *pad)
    drawing.box("Metal5", pad[0], pad[1], plate_left + 1.0, pad[3])

    # top plate down to the sink drain bus on TopMetal1
    strap = (mim_x + 1.0, sink_bus[1] + 0.2, mim_x + 4.0, sink_bus[3] - 0.2)
    drawing.stack("Metal2", "TopMetal1", *strap)
    drawing.box("TopMetal1", strap[0], strap[1], strap[2], mim_y + 1.5)

    # level-shift sink under the MIM, its drain bus up to the bottom plate
    level_x = sink_right + 0.7 - plan(LEVEL, LEVEL_CURRENT / MARGIN, True)["drain_outer"]
    level, level_res_x = sink_column(drawing, LEVEL, level_x, LEVEL_CURRENT / MARGIN, "Metal4", LEVEL_RES)
    # bottom plate drop beside the trunk's top, whose Via2 it would crowd
    level_bus = drawing.box("Metal2", level["drain"][1], Y_BUS, level["drain"][0] + 4.0, Y_BUS + BUS)
    level_centre = (level_bus[0] + level_bus[2]) / 2
    drop = (level_bus[2] - 3.2, level_bus[1] + 0.2, level_bus[2] - 0.2, level_bus[3] - 0.2)
    drawing.stack("Metal2", "Metal5", *drop)
    drawing.box("Metal5", drop[0], drop[1], drop[2], mim_y)
    ports["out"] = (level_centre, (level_bus[1] + level_bus[3]) / 2)
    ports["servo"] = ((level["contacts"][0][0] + level["contacts"][0][2]) / 2, level["base"] - 0.43)
    ports["nbias"] = ((tail["contacts"][0][0] + tail["contacts"][0][2]) / 2, tail["base"] - 0.43)

    top_edge = max(mim_y + BYPASS["l"] + 0.6, shift_top.top + 0.4)
    drawing.box("Metal2", line[0], pair_b.bottom - 0.18, line[1], top_edge)
    ports["in"] = ((line[0] + line[1]) / 2, top_edge - 0.5)

    geometry = {
        "nbias_right": follower_sink["contacts"][1][2], "servo_right": level["contacts"][1][2],
        "vcc": vcc, "vcc_right": outline.right,
        "right": max(mim_x + BYPASS["w"] + 0.6, level_res_x + LEVEL_RES["w"] + 0.5),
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

    # tail rsil on the centre line, between the two tail halves
    bottom, res_top = resistor(drawing, TAIL_RES, -TAIL_RES["w"] / 2, Y_RES)
    drawing.box("Metal1", bottom.left, Y_GND[0], bottom.right, bottom.top)

    # nbias and servo lines under the sinks
    edge = geometry["right"]
    nbias_reach = geometry["nbias_right"] + 0.7
    servo_reach = geometry["servo_right"] + 0.7
    drawing.box("Metal3", -nbias_reach, Y_GATE - 0.68, nbias_reach, Y_GATE - 0.18)
    drawing.box("Metal4", -servo_reach, Y_GATE - 0.68, servo_reach, Y_GATE - 0.18)

    # supply rails, each meant to be joined along its length a level up
    drawing.box("Metal1", -edge, Y_GND[0], edge, Y_RES - 0.07)
    drawing.box("Metal2", -edge, Y_GND[0], edge, Y_GND[1])
    drawing.cuts("Via1", -edge, Y_GND[0], edge, Y_GND[1], 0.19, 0.29, 0.06)
    reach = geometry["vcc_right"]
    drawing.box("Metal3", -reach, geometry["vcc"][0], reach, geometry["vcc"][1])

    # substrate ties on gnd
    for x in (-edge + 2.0, -20.0, 18.0, edge - 4.0):
        drawing.place("ptap1", {"w": "2u", "l": "2u"}, x, Y_GND[0] + 1.0)

    # port labels
    drawing.label("Metal2.label", "inp", *ports["in"])
    drawing.label("Metal2.label", "inn", -ports["in"][0], ports["in"][1])
    drawing.label("Metal2.label", "outn", *ports["out"])
    drawing.label("Metal2.label", "outp", -ports["out"][0], ports["out"][1])
    drawing.label("Metal2.label", "vcc", *ports["vcc"])
    drawing.label("Metal2.label", "gnd", 0.0, (Y_GND[0] + Y_GND[1]) / 2)
    drawing.label("Metal1.label", "nbias", *ports["nbias"])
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
