# Trim DAC layout: unit array, switches, steering pair, references and keep-alive sinks (ip/trimdac.sp)
import math
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, as in ip/trimdac.sp (um)
UNIT = {"w": 40.0, "l": 1.0, "ng": 1}                  # xunit*, xmaster
UNIT_RES = {"w": 2.0, "l": 19.0}                       # xrunit*, xrmaster (rppd)
SWITCH = {5: {"w": 160.0, "l": 0.5, "ng": 2},          # xswitch5 to xswitch0
          4: {"w": 80.0, "l": 0.5, "ng": 1},
          3: {"w": 40.0, "l": 0.5, "ng": 1},
          2: {"w": 20.0, "l": 0.5, "ng": 1},
          1: {"w": 10.0, "l": 0.5, "ng": 1},
          0: {"w": 5.0, "l": 0.5, "ng": 1}}
STEER = {"w": 600.0, "l": 0.5, "ng": 6}                # xsteerp, xsteern
COPY = {"w": 15.0, "l": 0.5, "ng": 1}                  # xmasterp, xmastern
REPLICA = {"w": 20.0, "l": 0.5, "ng": 1}               # xreplica
KEEP = {"w": 16.0, "l": 0.5, "ng": 1}                  # xkeepp, xkeepn
KEEP_RES = {"w": 0.8, "l": 143.0}                      # xrkeepp, xrkeepn (rsil)
REF_UNIT = {"w": 1.0, "l": 100.0}                      # xrefhigh, xreflow (rppd)
POL_TOP = {"w": 0.5, "l": 313.0}                       # xpoltop (rppd)
POL_BOTTOM = {"w": 0.5, "l": 192.0}                    # xpolbottom (rppd)
REF_TOP = {"w": 2.0, "l": 36.0}                        # xreftop (rppd)
REPLICA_RES = {"w": 2.0, "l": 17.0}                    # xreplicasource (rppd)
REF_CAP = {"w": 40.0, "l": 40.0}                       # xrefcap (cmim)
DECOUPLE = {"w": 36.0, "l": 36.0}                      # xrefdecouple, xseldecouple (cmim)

# Current capacity from the process specification (11 years at 105 C):
# Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1, taken for Via2
# and Via3 too. Full scale is 6.2 mA at tt and 7.0 mA at fast, so one
# steering device carries up to 7.0 mA, the bit 5 switch 3.6 mA and the bit 4
# switch 1.8 mA. Their fingers (100 um and 80 um) are too long for a strip to
# carry its share to a bus at the end, so Metal2 bars tap the strips, source
# bars at most TAP apart and a drain bar halfway between, and run into a
# Metal2 source trunk on one side and a Metal3 drain trunk on the other. A
# trunk, the riser under it and the dac track each take the device's whole
# current.
TAP = 12.0
BAR = 1.5
TRUNK_GAP = 0.5         # end strip of the other kind to a trunk
CONTACT_GAP = 0.5       # trunk to the gate contact beyond it
STEER_TRUNK = 3.6       # 7.0 mA
SWITCH_TRUNK = {5: 2.0, 4: 1.45}    # 3.6 mA and 1.8 mA, with Via2 and Via3 for it
SWITCH_RISER = {3: 1.45, 2: 1.0}    # 0.9 mA and 0.45 mA at fast, three and two vias a cut
DAC_TRACK = 3.6

# Unit array: two rows of 32 columns, one ring of dummies. The upper row sits
# half a pitch to the right, so the drain stubs of both rows reach the channel
# between them without meeting.
COLUMNS = 32
PITCH = 3.2
SOURCE_GAP = 2.5        # unit resistor body to the unit's active area
GROUND_GAP = 3.0        # unit resistor body to the dummy resistor body
CHANNEL_MARGIN = 1.0    # active area to the nearest channel line
LINE_SPACE = 0.5

# Channel lines, bottom up: net and Metal2 width. Each carries up to its bit's
# current at fast (bit 5 3.6 mA).
LINES = [("masterdrain", 0.5), ("bit0", 0.5), ("bit1", 0.5), ("bit2", 1.0),
         ("bit3", 1.45), ("bit4", 1.0), ("bit5", 2.0)]

# Floor plan heights and widths (um)
GND = (0.0, 3.0)        # bottom gnd bus
DUMMY_BOTTOM = 4.0      # lowest dummy resistor body
BANK_X = 1.5            # left edge of the resistor bank
BANK_PITCH = 3.5
TRACK = 0.6             # routing track width on Metal4
TRACK_PITCH = 1.2
LANE = 0.6              # riser width on Metal3
LANE_SPACE = 0.6
BUS = 1.5               # device source and drain buses
GATE_EXTENSION = 0.8    # gate bar beyond the outer gate, before its contact
DEVICE_GAP = 1.0        # gate bar end to gate bar end
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "pSD": (14, 0), "SalBlock": (28, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut layer between METALS[i] and METALS[i + 1]: size, array space, enclosure
CUTS = [("Via1", 0.19, 0.29, 0.06), ("Via2", 0.19, 0.29, 0.06),
        ("Via3", 0.19, 0.29, 0.06), ("Via4", 0.19, 0.29, 0.06),
        ("TopVia1", 0.42, 0.42, 0.42)]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def cuts(self, name, x1, y1, x2, y2):
        size, space, enclosure = next(cut[1:] for cut in CUTS if cut[0] == name)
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
                self.box(name, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Pads on every metal from lower to upper over one outline, with their vias."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], x1, y1, x2, y2)
        for index in range(first, last):
            self.cuts(CUTS[index][0], x1, y1, x2, y2)

    def device(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None or cell.dbbox().empty():
                raise RuntimeError(f"PCell {pcell} {params} came back empty")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, pcell, params, x, y, mirror=False):
        cell = self.device(pcell, params)
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, name, trans):
        found = []
        iterator = cell.begin_shapes_rec(self.layer(name))
        while not iterator.at_end():
            if not iterator.shape().is_text():
                found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(trans))
            iterator.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, snap(x), snap(y)))


def um(value):
    return f"{value}u"


def resistor(drawing, pcell, params, x, y):
    """A vertical resistor with its body's lower left corner at x, y; returns its lower and upper contact bars."""
    cell, trans = drawing.place(pcell, {"w": um(params["w"]), "l": um(params["l"])}, x, y)
    bars = drawing.shapes_of(cell, "Metal1", trans)
    return min(bars, key=lambda b: b.top), max(bars, key=lambda b: b.top)


def dummy_resistor(drawing, params, x, y):
    """The rppd body, implant, salicide block and end contacts without the
    resistor marker: the units see the same poly around them, and the
    extraction sees gnd wiring instead of a device."""
    w, l = params["w"], params["l"]
    drawing.box("GatPoly", x, y - 0.43, x + w, y + l + 0.43)
    drawing.box("pSD", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    drawing.box("SalBlock", x - 0.2, y, x + w + 0.2, y + l)
    count = int((w - 0.14 + 0.18) / 0.34 + 1e-6)
    for end, cut in ((y - 0.43, y - 0.36), (y + l, y + l + 0.2)):
        drawing.box("Metal1", x + 0.02, end, x + w - 0.02, end + 0.43)
        for index in range(count):
            left = x + 0.07 + index * 0.34
            drawing.box("Cont", left, cut, left + 0.16, cut + 0.16)


def tie(drawing, x, y1, y2):
    """A narrow substrate tie; the ties reach gnd through the substrate."""
    y1, y2 = sorted((y1, y2))
    drawing.place("ptap1", {"w": "0.3u", "l": um(snap(y2 - y1))}, x, y1)


def riser(drawing, x, y1, y2, width=LANE, layer="Metal3"):
    return drawing.box(layer, x - width / 2, y1, x + width / 2, y2)


# Transistors outside the array
def tapped_plan(params, trunk, drain_side):
    """Strips, trunks and gate bar ends of a tapped device relative to its
    PCell origin. Sources are the even strips, so an even finger count has
    sources at both ends and every drain strip is shared by two fingers."""
    count = params["ng"] + 1
    centres = [0.15 + index * (params["l"] + 0.38) for index in range(count)]
    drain = [index % 2 == 1 for index in range(count)]
    half = [0.19 if is_drain else 0.25 for is_drain in drain]

    def trunk_span(side, own):
        # over its own end strip, or clear of a strip of the other kind
        end = 0 if side < 0 else count - 1
        if drain[end] == own:
            inner = centres[end] - side * half[end]
        else:
            inner = centres[end] + side * (half[end] + TRUNK_GAP)
        return tuple(sorted((inner, inner + side * trunk)))

    drain_trunk = trunk_span(drain_side, True)
    source_trunk = trunk_span(-drain_side, False)
    left = min(drain_trunk[0], source_trunk[0]) - CONTACT_GAP - 0.6
    right = max(drain_trunk[1], source_trunk[1]) + CONTACT_GAP + 0.6
    return {"centres": centres, "drain": drain, "half": half, "drain_trunk": drain_trunk,
            "source_trunk": source_trunk, "bar": (left, right)}


class Mos:
    """An hv NMOS with its fingers joined: a gate bar on the source side,
    contacted at both ends, a source bus beyond it and a drain bus on the far
    side. flip puts the source side on top. Sources are the even strips, or
    the odd ones with odd_source. With trunk, the strips are tapped into a
    drain trunk of that width on drain_side (-1 left, 1 right) and a source
    trunk on the other side."""

    def __init__(self, drawing, params, x, base, flip=False, odd_source=False, trunk=None, drain_side=1):
        self.drawing, self.base, self.sign = drawing, base, -1 if flip else 1
        self.finger = params["w"] / params["ng"]
        cell, trans = drawing.place("nmosHV", {"w": um(params["w"]), "l": um(params["l"]),
                                               "ng": params["ng"]}, x, base, mirror=flip)
        strips = drawing.shapes_of(cell, "Metal1", trans)
        gates = drawing.shapes_of(cell, "GatPoly", trans)
        if len(strips) != params["ng"] + 1 or len(gates) != params["ng"]:
            raise RuntimeError("unexpected nmosHV fingers")
        if trunk is not None:
            self.tapped(params, x, strips, gates, trunk, drain_side)
            return
        left, right = strips[0].left - 0.2, strips[-1].right + 0.2
        self.source_bus = self.hbox("Metal2", left, -1.5 - BUS, right, -1.5)
        self.drain_bus = self.hbox("Metal2", left, self.finger + 0.4, right, self.finger + 0.4 + BUS)
        for index, strip in enumerate(strips):
            centre = strip.center().x
            if (index % 2 == 1) == odd_source:
                self.hbox("Metal1", centre - 0.25, -1.5 - BUS, centre + 0.25, self.finger)
                self.hcuts("Via1", centre - 0.25, -1.5 - BUS, centre + 0.25, -1.5)
            else:
                top = self.finger + 0.4 + BUS
                self.hbox("Metal1", centre - 0.19, 0, centre + 0.19, top)
                self.hbox("Metal2", centre - 0.19, 0, centre + 0.19, top)
                self.hcuts("Via1", centre - 0.19, 0, centre + 0.19, top)
        self.gate_bar(gates[0].left - GATE_EXTENSION - 0.6, gates[-1].right + GATE_EXTENSION + 0.6)

    def tapped(self, params, x, strips, gates, trunk, drain_side):
        plan = tapped_plan(params, trunk, drain_side)
        centres = [strip.center().x for strip in strips]
        if any(abs(c - x - p) > 1e-3 for c, p in zip(centres, plan["centres"])):
            raise RuntimeError("nmosHV strips off their planned places")
        finger, top = self.finger, self.finger + 0.4 + BUS
        for centre, half in zip(centres, plan["half"]):
            self.hbox("Metal1", centre - half, 0, centre + half, finger)
        sources = [c for c, is_drain in zip(centres, plan["drain"]) if not is_drain]
        drains = [c for c, is_drain in zip(centres, plan["drain"]) if is_drain]
        source_trunk = [x + value for value in plan["source_trunk"]]
        drain_trunk = [x + value for value in plan["drain_trunk"]]
        self.source_trunk, self.drain_trunk = source_trunk, drain_trunk

        intervals = math.ceil(finger / TAP - 1e-6)
        pitch = finger / intervals

        def span(centre):
            low = min(max(centre - BAR / 2, 0.1), finger - 0.1 - BAR)
            return low, low + BAR

        source_spans = [span(index * pitch) for index in range(intervals + 1)]
        drain_spans = [span((index + 0.5) * pitch) for index in range(intervals)]
        # source bars across the source strips into the Metal2 source trunk
        for low, high in source_spans:
            self.hbox("Metal2", min(sources[0] - 0.25, source_trunk[0]), low,
                      max(sources[-1] + 0.25, source_trunk[1]), high)
            for centre in sources:
                self.hcuts("Via1", centre - 0.25, low, centre + 0.25, high)
        # drain bars across the drain strips, up into the Metal3 drain trunk
        for low, high in drain_spans:
            self.hbox("Metal2", min(drains[0] - 0.19, drain_trunk[0]), low,
                      max(drains[-1] + 0.19, drain_trunk[1]), high)
            for centre in drains:
                self.hcuts("Via1", centre - 0.19, low, centre + 0.19, high)
            self.hcuts("Via2", drain_trunk[0], low, drain_trunk[1], high)
        self.hbox("Metal2", source_trunk[0], -1.5 - BUS, source_trunk[1], source_spans[-1][1])
        self.hbox("Metal3", drain_trunk[0], drain_spans[0][0], drain_trunk[1], top)

        # buses at the fingers' ends, across the strips and both trunks
        left = min(strips[0].left - 0.2, source_trunk[0], drain_trunk[0])
        right = max(strips[-1].right + 0.2, source_trunk[1], drain_trunk[1])
        self.source_bus = self.hbox("Metal2", left, -1.5 - BUS, right, -1.5)
        self.drain_bus = self.hbox("Metal2", left, finger + 0.4, right, top)
        self.hbox("Metal3", left, finger + 0.4, right, top)
        self.hcuts("Via2", drain_trunk[0], finger + 0.4, drain_trunk[1], top)
        bar_left, bar_right = (x + value for value in plan["bar"])
        if bar_left > gates[0].left - GATE_EXTENSION - 0.6 or bar_right < gates[-1].right + GATE_EXTENSION + 0.6:
            raise RuntimeError("gate bar shorter than its fingers need")
        self.gate_bar(bar_left, bar_right)

    def gate_bar(self, left, right):
        """Gate bar under the fingers' ends, contacted at both ends."""
        self.bar_left, self.bar_right = left, right
        self.hbox("GatPoly", left, -0.68, right, -0.18)
        self.contacts = []
        for centre in (left + 0.3, right - 0.3):
            self.hbox("Cont", centre - 0.08, -0.51, centre + 0.08, -0.35)
            outline = self.hbox("Metal1", centre - 0.3, -0.68, centre + 0.3, -0.18)
            self.drawing.stack("Metal1", "Metal3", *outline)
            self.contacts.append(outline)

    def y(self, t):
        return self.base + self.sign * t

    def hbox(self, layer, x1, t1, x2, t2):
        return self.drawing.box(layer, x1, self.y(t1), x2, self.y(t2))

    def hcuts(self, layer, x1, t1, x2, t2):
        self.drawing.cuts(layer, x1, self.y(t1), x2, self.y(t2))

    def centre(self, outline):
        return ((outline[0] + outline[2]) / 2, (outline[1] + outline[3]) / 2)


def footprint(params, trunk=None, drain_side=1):
    """Gate bar width, and the PCell origin's offset from the bar's left end."""
    if trunk is not None:
        left, right = tapped_plan(params, trunk, drain_side)["bar"]
        return right - left, -left
    width = (params["ng"] - 1) * (params["l"] + 0.38) + params["l"] + 2 * (GATE_EXTENSION + 0.6)
    return width, GATE_EXTENSION + 0.6 - 0.34


# Bit map of the array
def bit_map():
    """Each point-symmetric pair of places, lower row column c and upper row
    column 31 - c, holds one bit, so every bit has its centroid on the array's
    centre in both directions and a linear gradient cancels. The master and bit
    0 share the innermost pair. Bit 5 takes the odd columns, bit 4 the columns
    2 mod 4, bit 3 4 mod 8, and bits 2 and 1 the rest."""
    pairs = {}
    for column in range(COLUMNS):
        if column == 16:
            pairs[column] = ("master", "bit0")
        elif column % 2 == 1:
            pairs[column] = ("bit5", "bit5")
        elif column % 4 == 2:
            pairs[column] = ("bit4", "bit4")
        elif column % 8 == 4:
            pairs[column] = ("bit3", "bit3")
        elif column == 8:
            pairs[column] = ("bit1", "bit1")
        else:
            pairs[column] = ("bit2", "bit2")
    places = {}
    for column, (lower, upper) in pairs.items():
        places[(0, column)] = lower
        places[(1, COLUMNS - 1 - column)] = upper
    counts = {}
    for name in places.values():
        counts[name] = counts.get(name, 0) + 1
    expected = {"master": 1, "bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16, "bit5": 32}
    if counts != expected:
        raise RuntimeError(f"bit map holds {counts}")
    return places


def build(path):
    drawing = Drawing("trimdac")
    box, stack, label = drawing.box, drawing.stack, drawing.label

    # Array rows. Local t runs from a row's active edge on its source side
    # into the active area; the lower row grows up and the upper row down.
    bank_right = BANK_X + 7 * BANK_PITCH
    tbias_lane = bank_right + 2.0
    strap = (tbias_lane + 1.2, tbias_lane + 4.2)          # gnd strap on Metal1
    x0 = strap[1] + 3.0                                    # left dummy column of the lower row
    unit_bottom = DUMMY_BOTTOM + UNIT_RES["l"] + GROUND_GAP
    row_base = [unit_bottom + UNIT_RES["l"] + SOURCE_GAP, 0.0]
    channel = sum(width for _, width in LINES) + (len(LINES) - 1) * LINE_SPACE + 2 * CHANNEL_MARGIN
    row_base[1] = row_base[0] + 2 * UNIT["w"] + channel
    sign = [1, -1]

    def ry(row, t):
        return row_base[row] + sign[row] * t

    def column_x(row, column):
        return x0 + (column + 1) * PITCH + (PITCH / 2 if row else 0)

    places = bit_map()
    unit = {"w": um(UNIT["w"]), "l": um(UNIT["l"]), "ng": 1}
    line_y = {}
    y = row_base[0] + UNIT["w"] + CHANNEL_MARGIN
    for name, width in LINES:
        line_y[name] = (y, y + width)
        y += width + LINE_SPACE
    line_x = {name: [] for name, _ in LINES}
    gate_x = {0: [], 1: []}
    master = None

    for row in (0, 1):
        for column in range(-1, COLUMNS + 1):
            x = column_x(row, column)
            name = places.get((row, column), "dummy")
            drawing.place("nmosHV", unit, x, ry(row, 0), mirror=bool(row))
            resistor(drawing, "rppd", UNIT_RES, x + 0.84 - UNIT_RES["w"] / 2,
                     min(ry(row, -SOURCE_GAP), ry(row, -SOURCE_GAP - UNIT_RES["l"])))
            # gate pad below the finger's end
            box("GatPoly", x + 0.34, ry(row, -0.9), x + 1.34, ry(row, -0.18))
            box("Cont", x + 0.76, ry(row, -0.62), x + 0.92, ry(row, -0.46))
            pad = box("Metal1", x + 0.54, ry(row, -0.84), x + 1.14, ry(row, -0.24))
            # substrate tie in the gap on the left
            if column > -1:
                tie(drawing, x - (PITCH - 1.68) / 2 - 0.15, ry(row, 0.5), ry(row, UNIT["w"] - 0.5))
            if name == "dummy":
                # gate, source, drain and both resistor ends on gnd
                box("Metal1", x - 0.14, ry(row, -SOURCE_GAP - UNIT_RES["l"] - 0.43), x + 1.82, ry(row, UNIT["w"]))
                continue
            drawing.cuts("Via1", *pad)
            gate_x[row].append(x)
            # source stub down to the resistor's upper contact
            box("Metal1", x + 0.02, ry(row, -SOURCE_GAP + 0.13), x + 0.28, ry(row, 0.5))
            # drain stub into the channel, onto its line
            net = "masterdrain" if name == "master" else name
            bottom, top = line_y[net]
            end = top if row == 0 else bottom
            box("Metal1", x + 1.37, ry(row, UNIT["w"] - 0.5), x + 1.69, end)
            drawing.cuts("Via1", x + 1.37, bottom, x + 1.69, top)
            line_x[net].append(x + 1.53)
            if name == "master":
                master = x

    # thick gate oxide over both rows and their gate pads
    array_right = column_x(1, COLUMNS) + 1.68
    box("ThickGateOx", x0 - 1.0, ry(0, -1.1), array_right + 1.0, ry(1, -1.1))

    # gnd bars between unit and dummy resistors, Metal1 and Metal2
    for row in (0, 1):
        y1, y2 = ry(row, -SOURCE_GAP - UNIT_RES["l"] - 0.13), ry(row, -SOURCE_GAP - UNIT_RES["l"] - GROUND_GAP + 0.13)
        box("Metal1", strap[0], y1, array_right + 0.5, y2)
        box("Metal2", strap[0], y1, array_right + 0.5, y2)
        drawing.cuts("Via1", strap[0], y1, array_right + 0.5, y2)

    # dummy resistor rows along the top and bottom edges
    for row in (0, 1):
        for column in range(-1, COLUMNS + 1):
            x = column_x(row, column) + 0.84 - UNIT_RES["w"] / 2
            far = -SOURCE_GAP - 2 * UNIT_RES["l"] - GROUND_GAP
            dummy_resistor(drawing, UNIT_RES, x, min(ry(row, far), ry(row, far + UNIT_RES["l"])))
            near = ry(row, -SOURCE_GAP - UNIT_RES["l"] - GROUND_GAP + 0.13)
            end = GND[1] - 0.5 if row == 0 else ry(row, far - 0.43)
            box("Metal1", x + 0.02, near, x + UNIT_RES["w"] - 0.02, end)
    array_top = ry(1, -SOURCE_GAP - 2 * UNIT_RES["l"] - GROUND_GAP - 0.61)

    # tbias lines over the gate pads, joined on the left
    for row in (0, 1):
        y1, y2 = ry(row, -0.84), ry(row, -0.24)
        box("Metal2", tbias_lane - LANE / 2, y1, max(gate_x[row]) + 1.14, y2)
        stack("Metal2", "Metal3", tbias_lane - LANE / 2, y1, tbias_lane + LANE / 2, y2)
    riser(drawing, tbias_lane, ry(0, -0.84), ry(1, -0.84))
    label("Metal2.label", "tbias", tbias_lane + 1.0, ry(0, -0.54))

    # Right side lanes: channel lines out to Metal3 risers
    lane_x = {}
    x = array_right + 2.0
    for name, width in LINES:
        lane_width = max(LANE, width, SWITCH_TRUNK[4] if name == "bit4" else 0)
        lane_x[name] = (x, x + lane_width)
        x += lane_width + LANE_SPACE
    for name, width in LINES:
        y1, y2 = line_y[name]
        box("Metal2", min(line_x[name]) - 0.3, y1, lane_x[name][1], y2)
        drawing.cuts("Via2", lane_x[name][0], y1, lane_x[name][1], y2)
    block_right = x + 1.5

    # trimsense from the master's source stub to the right edge on Metal3
    sense = (ry(0, -1.75), ry(0, -1.25))
    stack("Metal1", "Metal3", master - 0.1, sense[0], master + 0.38, sense[1])
    box("Metal3", master - 0.1, sense[0], block_right, sense[1])
    stack("Metal2", "Metal3", block_right - 1.0, sense[0], block_right, sense[1])
    label("Metal2.label", "trimsense", block_right - 0.5, sum(sense) / 2)

    # Band of transistors over the array, with a routing strip under it
    lower = ["replica", "keepsourcep", "keepsourcen", "nbias", "select", "reference", "masterdrain", "dac"]
    track_y = {}
    y = array_top + 2.5
    for name in lower:
        width = DAC_TRACK if name == "dac" else TRACK
        track_y[name] = (y, y + width)
        y += width + TRACK_PITCH - TRACK
    band = y + 4.0
    band_left = x0 + 1.0

    def place_row(specs, left):
        """Bar widths left to right from left; returns the left end of each device's PCell."""
        lefts = []
        for params, gap, options in specs:
            left += gap
            width, origin = footprint(params, **options)
            lefts.append(left + origin)
            left += width
        return lefts, left

    # Steering cluster, mirrored about the replica's centre line, the steering
    # drain trunks outside towards the keep-alive sinks
    outer_left = {"trunk": STEER_TRUNK, "drain_side": -1}
    outer_right = {"trunk": STEER_TRUNK, "drain_side": 1}
    cluster = [(KEEP, 1.0, {}), (STEER, DEVICE_GAP, outer_left), (COPY, DEVICE_GAP, {}),
               (REPLICA, DEVICE_GAP, {}), (COPY, DEVICE_GAP, {}), (STEER, DEVICE_GAP, outer_right),
               (KEEP, DEVICE_GAP, {})]
    lefts, cluster_right = place_row(cluster, band_left)
    keepp = Mos(drawing, KEEP, lefts[0], band, odd_source=True)
    steerp = Mos(drawing, STEER, lefts[1], band, **outer_left)
    masterp = Mos(drawing, COPY, lefts[2], band, odd_source=True)
    replica = Mos(drawing, REPLICA, lefts[3], band)
    mastern = Mos(drawing, COPY, lefts[4], band)
    steern = Mos(drawing, STEER, lefts[5], band, **outer_right)
    keepn = Mos(drawing, KEEP, lefts[6], band)
    if abs((steerp.bar_left + steern.bar_right) - (replica.bar_left + replica.bar_right)) > 0.01:
        raise RuntimeError("the steering pair is not mirrored about the replica")

    # Switches, upside down with their drain ends on the band's lower edge:
    # bit sources on top, dac drains below
    switch_options = {bit: {"trunk": SWITCH_TRUNK[bit], "drain_side": 1} if bit in SWITCH_TRUNK else {}
                      for bit in (5, 4, 3, 2, 1, 0)}
    switch_specs = [(SWITCH[bit], 3.0 if bit == 5 else DEVICE_GAP, switch_options[bit]) for bit in (5, 4, 3, 2, 1, 0)]
    switch_lefts, band_right = place_row(switch_specs, cluster_right)
    switches = {}
    for bit, left in zip((5, 4, 3, 2, 1, 0), switch_lefts):
        top = band + SWITCH[bit]["w"] / SWITCH[bit]["ng"]
        switches[bit] = Mos(drawing, SWITCH[bit], left, top, flip=True, **switch_options[bit])
    if band_right > lane_x["masterdrain"][0] - 1.0:
        raise RuntimeError("the band runs into the right lanes")

    # ties beside every band transistor, and thick oxide over the band
    devices = [keepp, steerp, masterp, replica, mastern, steern, keepn] + [switches[bit] for bit in (5, 4, 3, 2, 1, 0)]
    # Each tie runs as high as the taller of its neighbours, so that no part of
    # a finger is over 20 um from one (LU.b).
    edges = [devices[0].bar_left - DEVICE_GAP] + [d.bar_right for d in devices]
    for index, edge in enumerate(edges):
        following = devices[index].bar_left if index < len(devices) else edge + 2 * DEVICE_GAP
        height = max(d.finger for d in devices[max(0, index - 1):index + 1])
        tie(drawing, (edge + following) / 2 - 0.15, band + 0.6, band + max(height, UNIT["w"]) - 0.6)
    steer_top = band + STEER["w"] / STEER["ng"]
    box("ThickGateOx", edges[0] - 0.5, band - 1.1, edges[-1] + 2 * DEVICE_GAP + 0.5, steer_top + 0.55)

    # Lower strip: Metal4 tracks, Metal3 drops from buses and gate contacts
    reach = {name: [] for name in lower}

    def drop(name, x, y_from, width=LANE):
        y1, y2 = track_y[name]
        riser(drawing, x, y1, y_from, width)
        drawing.cuts("Via3", x - width / 2, y1, x + width / 2, y2)
        reach[name] += [x - (width - LANE) / 2, x + (width - LANE) / 2]

    def bus_drop(name, device, bus, x=None, width=LANE):
        x = device.centre(bus)[0] if x is None else x
        y1, y2 = sorted((bus[1], bus[3]))
        box("Metal3", x - width / 2, y1, x + width / 2, y2)
        drawing.cuts("Via2", x - width / 2, y1, x + width / 2, y2)
        drop(name, x, y2, width)

    def gate_drop(name, device, side):
        outline = device.contacts[side]
        drop(name, (outline[0] + outline[2]) / 2, outline[3])

    bus_drop("keepsourcep", keepp, keepp.source_bus)
    gate_drop("nbias", keepp, 0)
    bus_drop("dac", steerp, steerp.source_bus, sum(steerp.source_trunk) / 2, STEER_TRUNK)
    gate_drop("select", steerp, 0)
    bus_drop("masterdrain", masterp, masterp.source_bus)
    gate_drop("select", masterp, 0)
    bus_drop("replica", replica, replica.source_bus)
    gate_drop("reference", replica, 0)
    bus_drop("masterdrain", mastern, mastern.source_bus)
    gate_drop("reference", mastern, 1)
    bus_drop("dac", steern, steern.source_bus, sum(steern.source_trunk) / 2, STEER_TRUNK)
    gate_drop("reference", steern, 1)
    bus_drop("keepsourcen", keepn, keepn.source_bus)
    gate_drop("nbias", keepn, 1)
    for bit in (5, 4, 3, 2, 1, 0):
        device = switches[bit]
        bus = device.drain_bus
        y1, y2 = sorted((bus[1], bus[3]))
        if bit in SWITCH_TRUNK:
            # the drain trunk and bus carry Metal3 already
            drop("dac", sum(device.drain_trunk) / 2, y1 + 0.5, SWITCH_TRUNK[bit])
            continue
        x = device.centre(bus)[0]
        box("Metal3", x - LANE / 2, y1, x + LANE / 2, y2)
        drawing.cuts("Via2", x - LANE / 2, y1, x + LANE / 2, y2)
        drop("dac", x, y1 + 0.5)

    # replica drain to its own gate, on Metal2 at the bar's right end
    contact = replica.contacts[1]
    box("Metal2", replica.drain_bus[0], replica.drain_bus[1], contact[2], replica.drain_bus[3])
    box("Metal2", contact[0], contact[1], contact[2], replica.drain_bus[3])

    # keep-alive drains to the steering drains, on Metal3
    for keep, steer in ((keepp, steerp), (keepn, steern)):
        x = keep.centre(keep.drain_bus)[0]
        box("Metal3", x - LANE / 2, keep.drain_bus[1], x + LANE / 2, steer.drain_bus[3])
        drawing.cuts("Via2", x - LANE / 2, keep.drain_bus[1], x + LANE / 2, keep.drain_bus[3])
        box("Metal3", min(x - LANE / 2, steer.drain_bus[0]), steer.drain_bus[1],
            max(x + LANE / 2, steer.drain_bus[2]), steer.drain_bus[3])

    # masterdrain lane up from its channel line into the lower strip
    left, right = lane_x["masterdrain"]
    y1, y2 = track_y["masterdrain"]
    box("Metal3", left, line_y["masterdrain"][0], right, y2)
    drawing.cuts("Via3", left, y1, right, y2)
    reach["masterdrain"].append(right)

    # Upper strip: vcc and the bit tracks
    upper = [("vcc", TRACK)] + [(f"bit{bit}", max(TRACK, width)) for bit, width in
                                ((0, 0.5), (1, 0.5), (2, 0.5), (3, 0.6), (4, 1.0), (5, 2.0))]
    y = max(steerp.drain_bus[3], switches[5].source_bus[3]) + 1.5
    for name, width in upper:
        track_y[name] = (y, y + width)
        reach[name] = []
        y += width + LANE_SPACE

    for device in (masterp, mastern):
        bus = device.drain_bus
        x = device.centre(bus)[0]
        y1, y2 = track_y["vcc"]
        box("Metal3", x - LANE / 2, bus[1], x + LANE / 2, y2)
        drawing.cuts("Via2", x - LANE / 2, bus[1], x + LANE / 2, bus[3])
        drawing.cuts("Via3", x - LANE / 2, y1, x + LANE / 2, y2)
        reach["vcc"].append(x)
    for bit in (5, 4, 3, 2, 1, 0):
        device, name = switches[bit], f"bit{bit}"
        bus = device.source_bus
        x, width = device.centre(bus)[0], SWITCH_RISER.get(bit, LANE)
        if bit in SWITCH_TRUNK:
            x, width = sum(device.source_trunk) / 2, SWITCH_TRUNK[bit]
        y1, y2 = track_y[name]
        low, high = sorted((bus[1], bus[3]))
        box("Metal3", x - width / 2, low, x + width / 2, y2)
        drawing.cuts("Via2", x - width / 2, low, x + width / 2, high)
        drawing.cuts("Via3", x - width / 2, y1, x + width / 2, y2)
        reach[name] += [x - (width - LANE) / 2, x + (width - LANE) / 2]
        left, right = lane_x[name]
        box("Metal3", left, line_y[name][0], right, y2)
        drawing.cuts("Via3", left, y1, right, y2)
        reach[name].append(right)

    # MIM row over the upper strip, with one tap track a plate under it
    taps = ["trimref", "select", "reference"]
    for name in taps:
        track_y[name + "_tap"] = (y, y + TRACK)
        y += TRACK_PITCH
    mim_y = y + 1.2
    mims = [("trimref", REF_CAP), ("select", DECOUPLE), ("reference", DECOUPLE)]
    x = x0
    plates = []
    for name, params in mims:
        drawing.place("cmim", {"w": um(params["w"]), "l": um(params["l"])}, x, mim_y)
        # top plate down to a Metal5 pad under the bottom plate, then onto its tap track
        pad = (x + 1.0, track_y[name + "_tap"][0] - 0.6, x + 3.0, mim_y - 1.2)
        box("TopMetal1", pad[0], pad[1], pad[2], mim_y + 2.0)
        box("Metal5", *pad)
        drawing.cuts("TopVia1", *pad)
        y1, y2 = track_y[name + "_tap"]
        box("Metal4", pad[0], y1, pad[2], y2)
        drawing.cuts("Via4", pad[0], y1, pad[2], y2)
        reach.setdefault(name + "_tap", []).append(pad[2])
        plates.append((x - 0.6, mim_y - 0.6, x + params["w"] + 0.6, mim_y + params["l"] + 0.6))
        x += params["w"] + 3.0
    # bottom plates joined on Metal5, and down to the gnd strap
    join = (mim_y + 10.0, mim_y + 16.0)
    box("Metal5", strap[0], join[0], plates[-1][2], join[1])
    stack("Metal1", "Metal5", strap[0], join[0], strap[1], join[1])
    box("Metal1", strap[0], GND[0], strap[1], join[1])

    # Resistor bank on the left
    def column(index):
        return BANK_X + index * BANK_PITCH

    # A: reflow and refhigh in line, trimref between them
    x = column(0)
    low_bottom, low_top = resistor(drawing, "rppd", REF_UNIT, x, DUMMY_BOTTOM)
    high_y = DUMMY_BOTTOM + REF_UNIT["l"] + 2.0
    high_bottom, high_top = resistor(drawing, "rppd", REF_UNIT, x, high_y)
    box("Metal1", low_bottom.left, GND[1] - 0.5, low_bottom.right, low_bottom.top)
    junction = box("Metal1", low_top.left, low_top.bottom, low_top.right, high_bottom.top)
    stack("Metal1", "Metal3", *junction)
    centre = (junction[0] + junction[2]) / 2
    riser(drawing, centre, junction[1], track_y["trimref_tap"][1])
    drawing.cuts("Via3", centre - LANE / 2, track_y["trimref_tap"][0], centre + LANE / 2, track_y["trimref_tap"][1])
    reach["trimref_tap"].append(centre)
    label("Metal1.label", "trimref", centre, (junction[1] + junction[3]) / 2)
    label("Metal1.label", "vref", high_top.center().x, high_top.center().y)

    def head_riser(name, bar, upward=True):
        """A via stack on a contact bar and a Metal3 riser to the track of name."""
        centre = bar.center().x
        pad = (centre - 0.3, bar.bottom, centre + 0.3, bar.bottom + 0.6) if upward else \
              (centre - 0.3, bar.top - 0.6, centre + 0.3, bar.top)
        box("Metal1", bar.left, pad[1], bar.right, pad[3])
        stack("Metal1", "Metal3", *pad)
        y1, y2 = track_y[name]
        riser(drawing, centre, min(pad[1], y1), max(pad[3], y2))
        drawing.cuts("Via3", centre - LANE / 2, y1, centre + LANE / 2, y2)
        reach[name].append(centre)

    # B, C: keep-alive source resistors
    for index, name in ((1, "keepsourcep"), (2, "keepsourcen")):
        bottom, top = resistor(drawing, "rsil", KEEP_RES, column(index), DUMMY_BOTTOM)
        box("Metal1", bottom.left, GND[1] - 0.5, bottom.right, bottom.top)
        head_riser(name, top)

    # D, E: the polarity divider, its two upper ends joined as select
    pol_bottom_y = DUMMY_BOTTOM + 1.0
    pol_top_y = pol_bottom_y + POL_TOP["l"]
    top_low, top_high = resistor(drawing, "rppd", POL_TOP, column(3), pol_bottom_y)
    bottom_low, bottom_high = resistor(drawing, "rppd", POL_BOTTOM, column(4), pol_top_y - POL_BOTTOM["l"])
    label("Metal1.label", "pol", top_low.center().x, top_low.center().y)
    select_bar = box("Metal1", top_high.left, top_high.bottom, bottom_high.right, top_high.top + 0.4)
    x = top_high.center().x
    stack("Metal1", "Metal3", x - 0.3, select_bar[1], x + 0.3, select_bar[3])
    riser(drawing, x, track_y["select"][0], select_bar[3])
    for name in ("select", "select_tap"):
        drawing.cuts("Via3", x - LANE / 2, track_y[name][0], x + LANE / 2, track_y[name][1])
        reach[name].append(x)

    # F: reftop, its upper end joined to polbottom's lower end as reference
    ref_y = bottom_low.bottom - 1.2 - REF_TOP["l"]
    ref_bottom, ref_top = resistor(drawing, "rppd", REF_TOP, column(5), ref_y)
    reference_bar = box("Metal1", bottom_low.left, ref_top.bottom, ref_top.right, bottom_low.top)
    x = bottom_low.center().x
    stack("Metal1", "Metal3", x - 0.3, reference_bar[1], x + 0.3, reference_bar[3])
    riser(drawing, x, reference_bar[1], track_y["reference_tap"][1])
    for name in ("reference", "reference_tap"):
        drawing.cuts("Via3", x - LANE / 2, track_y[name][0], x + LANE / 2, track_y[name][1])
        reach[name].append(x)
    head_riser("vcc", ref_bottom, upward=False)

    # G: the replica's source resistor
    bottom, top = resistor(drawing, "rppd", REPLICA_RES, column(6), DUMMY_BOTTOM)
    box("Metal1", bottom.left, GND[1] - 0.5, bottom.right, bottom.top)
    head_riser("replica", top)

    # tracks from their leftmost to their rightmost connection
    for name, xs in reach.items():
        if len(xs) < 2:
            raise RuntimeError(f"track {name} reaches {len(xs)} point")
        y1, y2 = track_y[name]
        box("Metal4", min(xs) - LANE / 2, y1, max(xs) + LANE / 2, y2)

    # bottom gnd bus and its substrate tie
    box("Metal1", 0, GND[0], block_right, GND[1])
    box("Metal2", 0, GND[0], block_right, GND[1])
    drawing.cuts("Via1", 0, GND[0], block_right, GND[1])
    drawing.place("ptap1", {"w": "20u", "l": "2u"}, x0 + 10.0, GND[0] + 0.5)
    label("Metal2.label", "gnd", x0 + 20.0, sum(GND) / 2)

    # port labels in the band
    label("Metal2.label", "casp", sum(steerp.drain_trunk) / 2, steerp.centre(steerp.drain_bus)[1])
    label("Metal2.label", "casn", sum(steern.drain_trunk) / 2, steern.centre(steern.drain_bus)[1])
    label("Metal2.label", "dac", *steerp.centre(steerp.source_bus))
    label("Metal2.label", "vcc", *masterp.centre(masterp.drain_bus))
    label("Metal1.label", "nbias", *keepp.centre(keepp.contacts[0]))
    for bit in (5, 4, 3, 2, 1, 0):
        label("Metal1.label", f"t{bit}", *switches[bit].centre(switches[bit].contacts[1]))

    layout = drawing.layout
    if len(layout.top_cells()) != 1:
        raise RuntimeError("stray top cells: " + ", ".join(c.name for c in layout.top_cells()))
    layout.write(path)
    outline = drawing.cell.dbbox()
    print(f"trimdac {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: trimdac.py OUTPUT.gds")
    build(sys.argv[1])
