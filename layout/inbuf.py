# Matched input buffer inbuf, drawn from the kit's PCells
import math
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Device sizes, as in ip/inbuf.sp
TERMINATION = {"w": "6u", "l": "0.75u"}         # xtermp, xtermn (rppd)
VTT_TOP = {"w": "1u", "l": "6u"}                # xvtttop (rppd)
VTT_BOTTOM = {"w": "1u", "l": "32u"}            # xvttbottom (rppd)
VTT_DECOUPLE = {"w": "45u", "l": "45u"}         # xvttdecouple (cmim)
PAIR = {"Nx": 3}                                # xpairp, xpairn (npn13G2)
DEGENERATION_RES = {"w": "2u", "l": "7u"}       # xdegres (rsil)
DEGENERATION_CAP = {"w": "24u", "l": "24u"}     # xdegcap (cmim)
LOAD = {"w": "3u", "l": "30u"}                  # xloadp, xloadn (rsil)
SINK = {"w": "160u", "l": "0.5u", "ng": 4}      # xsinkp, xsinkn (nmosHV)
SINK_RES = {"w": "8u", "l": "143u"}             # xsinkresp, xsinkresn (rsil)

# Current density of the kit (process specification, 11 years at 105 C):
# Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
# 0.4 mA a via on Via1 to Via4. The sinks carry 3.9 mA each.
SINK_CURRENT = 3.9
METAL1_DENSITY = 1.0
METAL_DENSITY = 2.0
VIA_CURRENT = 0.4
FINGER_METAL1_WIDTH = 0.16

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "GatPoly": (5, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
}

R0, R90, R270 = 0, 1, 3
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Top cell with helpers that draw the p half and, mirrored about y = 0, the n half."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.vias = {}

    @staticmethod
    def placement(x, y, rotation, side):
        trans = db.DCplxTrans(db.DTrans(rotation, False, snap(x), snap(y)))
        if side < 0:
            trans = db.DCplxTrans(db.DTrans.M0) * trans
        return trans

    def device(self, name, params, x, y, rotation=R0, side=1):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.dbbox().empty():
            raise RuntimeError(f"PCell {name} {params} came back empty")
        trans = self.placement(x, y, rotation, side)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def box(self, layer, x1, y1, x2, y2, side=1):
        shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        if side < 0:
            shape = shape.transformed(db.DTrans.M0)
        self.top.shapes(self.layer[layer]).insert(shape)

    def both(self, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2, 1)
        self.box(layer, x1, y1, x2, y2, -1)

    def via(self, bottom, top, x, y, columns=1, rows=1, side=1, top_columns=1, top_rows=1):
        key = (bottom, top, columns, rows, top_columns, top_rows)
        if key not in self.vias:
            params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                      "vt1_columns": top_columns, "vt1_rows": top_rows}
            cell = self.layout.create_cell("via_stack", "SG13_dev", params)
            if cell is None or cell.dbbox().empty():
                raise RuntimeError(f"via_stack {params} came back empty")
            self.vias[key] = cell
        cell = self.vias[key]
        trans = self.placement(x, y, R0, side)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer + ".label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        self.layout.write(path)


class Placed:
    """A PCell instance with its pins in top-cell coordinates."""

    def __init__(self, drawing, cell, trans):
        self.cell = cell
        self.trans = trans
        self.drawing = drawing

    def shapes(self, layer):
        index = self.drawing.layout.find_layer(*LAYERS[layer])
        boxes = []
        if index is None:
            return boxes
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.dbbox().transformed(iterator.dtrans()).transformed(self.trans))
            iterator.next()
        return boxes

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)


def microns(value):
    return float(value.rstrip("u"))


def build(path):
    d = Drawing("inbuf")
    strap = snap(1.25 * SINK_CURRENT / METAL_DENSITY)
    vtt_side = microns(VTT_DECOUPLE["l"])
    out_y = vtt_side / 2 + 2.5

    # Termination legs, mirrored about y = 0 with vtt between them
    legs = [d.device("rppd", TERMINATION, 1.0, 1.0, R0, side) for side in (1, -1)]
    term = legs[0].shapes("Metal1.pin")
    term_vtt = min(term, key=lambda b: b.bottom)
    term_in = max(term, key=lambda b: b.bottom)
    term_left, term_right = term_vtt.left, term_vtt.right
    d.box("Metal1", term_left, -term_vtt.top, term_right, term_vtt.top)

    # Input pair, base to the left, collector to the right
    pair_x, pair_y = term_right + 3.93, 11.6
    pair = d.device("npn13G2", PAIR, pair_x, pair_y, R270, 1)
    d.device("npn13G2", PAIR, pair_x, pair_y, R270, -1)
    m1_pins = pair.shapes("Metal1.pin")
    base = min(m1_pins, key=lambda b: b.left)
    collector = max(m1_pins, key=lambda b: b.left)
    emitter = max(pair.shapes("Metal2"), key=lambda b: b.area())
    pair_box = pair.bbox()

    # Input wires: port to termination, then a narrow riser to the base
    port_width = 1.0
    riser_left = base.left - 0.9
    d.both("Metal1", 0.0, term_in.bottom, term_right, term_in.bottom + port_width)
    d.both("Metal1", term_right - 0.5, term_in.bottom, riser_left + 0.5, term_in.top + 0.3)
    d.both("Metal1", riser_left, term_in.bottom, riser_left + 0.5, base.bottom + 1.2)
    d.both("Metal1", riser_left, base.bottom + 0.1, base.right, base.bottom + 1.2)

    # Degeneration resistor on the centre line, between the emitters
    degres_length = microns(DEGENERATION_RES["l"])
    degres = d.device("rsil", DEGENERATION_RES, pair_x - microns(DEGENERATION_RES["w"]) / 2,
                      -degres_length / 2, R0, 1)
    degres_top = max(degres.shapes("Metal1.pin"), key=lambda b: b.bottom)
    for side in (1, -1):
        d.via("Metal1", "Metal2", degres_top.center().x, degres_top.center().y, 4, 1, side)
        d.box("Metal2", emitter.left, degres_top.bottom, emitter.right, emitter.bottom, side)

    # Emitter strap up to the sink drains, doubled on Metal3 for the sink current
    drain_comb_bottom = pair_box.top + 1.2
    drain_comb_top = drain_comb_bottom + strap
    for side in (1, -1):
        for layer in ("Metal2", "Metal3"):
            d.box(layer, emitter.left, emitter.top - 0.8, emitter.right, drain_comb_top, side)
        for y in (emitter.top - 0.4, drain_comb_top - 0.5):
            d.via("Metal2", "Metal3", emitter.center().x, y, 3, 2, side)

    # Degeneration MIM right of the pair: emitp on its TopMetal1 plate, emitn on its Metal5 plate
    degcap_x = pair_box.right + 1.5
    degcap_side = microns(DEGENERATION_CAP["l"])
    degcap = d.device("cmim", DEGENERATION_CAP, degcap_x, -degcap_side / 2, R0, 1)
    degcap_box = degcap.bbox()
    tap_y = emitter.top + 1.2
    tap = d.via("Metal3", "TopMetal1", emitter.center().x, tap_y, 2, 2, 1)
    d.box("TopMetal1", tap.left, tap.bottom, degcap_x + 2.6, tap.top)
    d.box("TopMetal1", degcap_x + 0.6, degcap_side / 2 - 2.0, degcap_x + 2.6, tap.top)
    # Fill the gap between the tap strap and the plate's top edge, a notch under TM1.b
    plate = max(degcap.shapes("TopMetal1"), key=lambda b: b.area())
    d.box("TopMetal1", plate.left, plate.top - 1.0, plate.right, tap.bottom)
    tap = d.via("Metal3", "Metal5", emitter.center().x, tap_y, 2, 2, -1)
    d.box("Metal5", tap.left, tap.bottom, degcap_box.left + 1.0, tap.top)
    d.box("Metal5", degcap_box.left, tap.bottom, degcap_box.left + 2.0, degcap_box.bottom + 1.0)

    # Loads lying along x, the output at the left end and vcc at the right end
    load_width = microns(LOAD["w"])
    load_left = pair_box.right + 0.8
    loads = [d.device("rsil", LOAD, load_left + 0.33 + microns(LOAD["l"]), collector.top - 1.5, R90, side)
             for side in (1, -1)]
    load_pins = loads[0].shapes("Metal1.pin")
    load_out = min(load_pins, key=lambda b: b.left)
    load_vcc = max(load_pins, key=lambda b: b.left)
    load_rows = int((load_width - 0.1) / 0.41)
    for side in (1, -1):
        d.box("Metal1", load_out.left - 0.5, load_out.bottom, load_out.right, load_out.top, side)
        d.via("Metal1", "Metal4", load_out.right - 0.35, load_out.center().y, 2, load_rows, side)
        d.box("Metal1", load_vcc.left, load_vcc.bottom, load_vcc.right + 0.5, load_vcc.top, side)
        d.via("Metal1", "Metal2", load_vcc.left + 0.35, load_vcc.center().y, 2, load_rows, side)

    # Collector up to Metal4, then a short wide strap to the load
    rows = int((collector.height() - 0.1) / 0.41)
    for side in (1, -1):
        d.via("Metal1", "Metal4", collector.center().x, collector.center().y, 1, rows, side)
        d.box("Metal4", collector.left, load_out.bottom, load_out.right, load_out.bottom + strap, side)

    # Output line, narrow, up past the vtt MIM and on Metal5 to the right edge
    out_width = 0.4
    out_x = load_out.right + 4.0
    d.both("Metal4", load_out.left - 0.5, load_out.bottom, load_out.left, load_out.top + 1.6)
    d.both("Metal4", load_out.left - 0.5, load_out.top + 1.1, out_x + out_width, load_out.top + 1.6)
    d.both("Metal4", out_x, load_out.top + 1.1, out_x + out_width, out_y + out_width)
    for side in (1, -1):
        d.via("Metal4", "Metal5", out_x + 0.35, out_y + out_width - 0.31, 2, 2, side)

    # Sinks above and below the pair, fingers lying along x, drains joined on a comb under them
    fingers = SINK["ng"]
    finger_length = microns(SINK["w"]) / fingers
    finger_current = SINK_CURRENT / fingers
    sink_x = 3.0
    sink_y = drain_comb_top + 0.7
    sink_top = sink_y + 0.3 + 0.88 * fingers
    for side in (1, -1):
        d.device("nmosHV", SINK, sink_x + finger_length, sink_y, R90, side)

    # Drain and source straps across the fingers, alternating along x.
    # The fingers' own Metal1 is only 0.16 um wide, so we tap each strip often
    # enough that no piece of it carries more than its 0.16 mA.
    straps = math.ceil(finger_current / (METAL1_DENSITY * FINGER_METAL1_WIDTH))
    strap_pitch = (finger_length - 0.6) / straps
    finger_strap = snap(1.25 * SINK_CURRENT / straps / METAL_DENSITY)
    via_columns = math.ceil(2 * finger_current / straps / VIA_CURRENT)
    source_comb_bottom = sink_top + 0.9
    source_comb_top = source_comb_bottom + strap
    strips = [sink_y + 0.15 + 0.88 * strip for strip in range(fingers + 1)]
    drain_top = strips[1::2][-1] + 0.2
    source_right = sink_x + 0.3 + straps * strap_pitch + finger_strap / 2
    drain_x = []
    for tap in range(2 * straps + 1):
        x = sink_x + 0.3 + tap * strap_pitch / 2
        for y in strips[tap % 2::2]:
            for side in (1, -1):
                d.via("Metal1", "Metal2", x, y, via_columns, 1, side)
        if tap % 2:
            d.both("Metal2", x - finger_strap / 2, drain_comb_top - 0.5, x + finger_strap / 2, drain_top)
            drain_x.append(x)
        else:
            d.both("Metal2", x - finger_strap / 2, strips[0] - 0.2, x + finger_strap / 2, source_comb_bottom + 0.5)
    comb_left, comb_right = drain_x[0] - finger_strap / 2, drain_x[-1] + finger_strap / 2
    d.both("Metal2", comb_left, drain_comb_bottom, comb_right, drain_comb_top)
    d.both("Metal2", 2.0, source_comb_bottom, source_right, source_comb_top)

    # Gates joined by a poly bar at the left end, out to the nbias rail at the left edge
    gate_x = sink_x - 0.35
    nbias_y = (sink_y + sink_top) / 2
    d.both("GatPoly", gate_x - 0.25, sink_y + 0.34, gate_x + 0.25, sink_top - 0.34)
    for finger in range(fingers):
        for side in (1, -1):
            d.via("GatPoly", "Metal1", gate_x, sink_y + 0.59 + 0.88 * finger, 1, 1, side)
    d.both("Metal1", gate_x - 0.08, sink_y + 0.3, gate_x + 0.08, sink_top - 0.3)
    d.both("Metal1", 0.3, nbias_y - 0.08, gate_x, nbias_y + 0.08)
    d.both("Metal1", 0.3, nbias_y - 0.35, 1.1, nbias_y + 0.35)
    for side in (1, -1):
        d.via("Metal1", "Metal3", 0.7, nbias_y, 2, 2, side)
    d.box("Metal3", 0.3, -nbias_y - 0.3, 1.1, nbias_y + 0.3)

    # Sink resistors along the top and bottom edges, sink source at the left end and gnd at the right
    sinkres = [d.device("rsil", SINK_RES, 3.83 + microns(SINK_RES["l"]), source_comb_top + 0.8, R90, side)
               for side in (1, -1)]
    sinkres_pins = sinkres[0].shapes("Metal1.pin")
    sinkres_source = min(sinkres_pins, key=lambda b: b.left)
    sinkres_gnd = max(sinkres_pins, key=lambda b: b.left)
    sinkres_rows = int((microns(SINK_RES["w"]) - 0.1) / 0.41)
    for side in (1, -1):
        d.via("Metal1", "Metal2", sinkres_source.center().x, sinkres_source.center().y, 1, sinkres_rows, side)
        d.via("Metal1", "Metal3", sinkres_gnd.center().x, sinkres_gnd.center().y, 1, sinkres_rows, side)
    d.both("Metal2", 2.0, source_comb_bottom, 2.0 + strap, sinkres_source.top)
    d.both("Metal2", 2.0, sinkres_source.bottom, sinkres_source.right + 0.05, sinkres_source.top)
    right_edge = sinkres[0].bbox().right + 0.5

    # vtt MIM right of the degeneration MIM, its top plate reached on TopMetal1
    vtt_via_x = degcap_box.right + 2.1
    d.via("Metal4", "TopMetal1", vtt_via_x, 0.0, 4, 4, 1, 2, 2)
    vtt_cap_x = vtt_via_x + 2.065
    vtt_cap = d.device("cmim", VTT_DECOUPLE, vtt_cap_x, -vtt_side / 2, R0, 1)
    vtt_box = vtt_cap.bbox()
    d.box("TopMetal1", vtt_via_x - 1.05, -1.05, vtt_cap_x + 2.0, 1.05)

    # Substrate ties at the sinks' far ends, on the vtt MIM's bottom plate (gnd).
    # The pair's tie does not reach the fingers' far ends within LU.b's 20 um.
    sink_tie_x = sink_x + finger_length + 1.0
    for side in (1, -1):
        d.device("ptap1", {"w": "1u", "l": f"{sink_top - sink_y:.2f}u"}, sink_tie_x, sink_y, R0, side)
        stack = d.via("Metal1", "Metal5", sink_tie_x + 0.5, (sink_y + sink_top) / 2, 1, 6, side)
        if stack.right <= vtt_box.left:
            raise RuntimeError("sink tie stack misses the vtt MIM's bottom plate")

    # vcc strap joining the loads, out past the vtt MIM for its port
    vcc_right = load_vcc.right + 5.3
    vcc_top = out_y - 1.0
    d.box("Metal2", load_vcc.left, -vcc_top, vcc_right, vcc_top)

    # vtt divider, the short leg from vcc above the strap and the long one lying along x below it
    strap_half = 1.5
    vtttop = d.device("rppd", VTT_TOP, vcc_right + 1.0, strap_half + 1.0, R0, 1)
    top_pins = vtttop.shapes("Metal1.pin")
    top_vtt = min(top_pins, key=lambda b: b.bottom)
    top_vcc = max(top_pins, key=lambda b: b.bottom)
    d.via("Metal1", "Metal4", top_vtt.center().x, top_vtt.center().y, 2, 1, 1)
    for layer in ("Metal2", "Metal3"):
        d.box(layer, top_vtt.left, top_vtt.bottom - 0.1, top_vtt.right, top_vtt.top + 0.1)
    d.box("Metal4", top_vtt.left, 0.0, top_vtt.right, top_vtt.top)
    d.via("Metal1", "Metal2", top_vcc.center().x, top_vcc.center().y, 2, 1, 1)
    d.box("Metal2", vcc_right - 0.5, top_vcc.bottom, top_vcc.right, top_vcc.top)
    vttbottom = d.device("rppd", VTT_BOTTOM, vcc_right + 1.93 + microns(VTT_BOTTOM["l"]), -strap_half - 2.0, R90, 1)
    bottom_pins = vttbottom.shapes("Metal1.pin")
    bottom_vtt = min(bottom_pins, key=lambda b: b.left)
    bottom_gnd = max(bottom_pins, key=lambda b: b.left)
    d.via("Metal1", "Metal4", bottom_vtt.center().x, bottom_vtt.center().y, 1, 2, 1)
    for layer in ("Metal2", "Metal3"):
        d.box(layer, bottom_vtt.left - 0.1, bottom_vtt.bottom, bottom_vtt.right + 0.1, bottom_vtt.top)
    d.box("Metal4", bottom_vtt.left - 0.1, bottom_vtt.bottom, bottom_vtt.right + 0.1, 0.0)
    d.via("Metal1", "Metal3", bottom_gnd.center().x, bottom_gnd.center().y, 1, 2, 1)
    d.box("Metal2", bottom_gnd.left - 0.1, bottom_gnd.bottom, bottom_gnd.right + 0.1, bottom_gnd.top)

    # vtt strap on Metal4 from between the legs along the centre line, on under the vtt MIM to the divider
    d.via("Metal1", "Metal4", (term_left + term_right) / 2, 0.0, 10, 3, 1)
    d.box("Metal4", term_left + 1.0, -strap_half, max(top_vtt.right, bottom_vtt.right) + 0.5, strap_half)

    # gnd rail at the right edge: sink resistors, vtt MIM bottom plate, divider, substrate tie
    rail_right = right_edge - 2.5
    rail_left = rail_right - 3.0
    d.box("Metal3", rail_left, -sinkres_gnd.top, rail_right, sinkres_gnd.top)
    d.both("Metal3", rail_left, sinkres_gnd.bottom, sinkres_gnd.right, sinkres_gnd.top)
    d.box("Metal3", bottom_gnd.left, bottom_gnd.bottom, rail_right, bottom_gnd.top)
    d.box("Metal5", vtt_box.right - 1.0, -1.0, rail_right, 1.0)
    d.via("Metal3", "Metal5", rail_left + 1.5, 0.0, 3, 3, 1)
    d.device("ptap1", {"w": "2u", "l": "2u"}, rail_left + 0.5, 4.0, R0, 1)
    d.via("Metal1", "Metal3", rail_left + 1.5, 5.0, 3, 3, 1)
    gnd_pad = d.via("Metal2", "Metal3", rail_left + 1.5, 10.0, 3, 3, 1)

    # Output lines to the right edge
    d.both("Metal5", out_x, out_y, right_edge, out_y + out_width)
    out_pad_x = right_edge - 0.5
    for side in (1, -1):
        d.via("Metal2", "Metal5", out_pad_x - 0.3, out_y + out_width / 2, 2, 2, side)

    # Port labels
    d.label("Metal1", "inp", 0.2, term_in.bottom + port_width / 2)
    d.label("Metal1", "inn", 0.2, -term_in.bottom - port_width / 2)
    d.label("Metal2", "outn", out_pad_x, out_y + out_width / 2)
    d.label("Metal2", "outp", out_pad_x, -out_y - out_width / 2)
    d.label("Metal2", "vcc", vcc_right - 2.5, vcc_top - 0.5)
    d.label("Metal2", "gnd", gnd_pad.center().x, gnd_pad.center().y)
    d.label("Metal2", "nbias", 0.7, nbias_y)

    d.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: inbuf.py OUTPUT.gds")
    build(sys.argv[1])
