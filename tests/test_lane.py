"""The lane's MIM and the decoupling cell's Activ, read from the drawn GDS."""
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
MIM = (36, 0)
ACTIV = (1, 0)

# The kit recommends at most 174,800 um2 of MIM on a whole chip (MIM.gR). A lane
# may hold a fifth of it, and the decoupling cell holds the chip's Activ maximum
# (AFil.g1) over its own area.
LANE_MIM_UM2 = 35000
ACTIV_MAX = 0.55


def leaf_counts(netlist):
    """{subcircuit: instances} of the top level's subcircuit instances."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    top = re.search(r"(?ms)^\.subckt rouvane\b.*?^\.ends", text)
    if top is None:
        raise ValueError(f"{netlist}: no .subckt rouvane")
    counts = {}
    for line in top[0].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def layer_area(gds, layer):
    """Merged area of one layer over the whole hierarchy, in um2, and the top cell's outline area."""
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: build it with make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return region.area() * layout.dbu ** 2, top.dbbox().area()


def lane_mim(counts, gds_folder):
    """MIM of every drawn leaf times its instances; kit cells and the lumped coils have none."""
    total = 0.0
    for cell, count in counts.items():
        if cell == "coil" or not (ROOT / "ip" / f"{cell}.sp").is_file():
            continue
        area, _ = layer_area(gds_folder / f"{cell}.gds", MIM)
        total += count * area
    return total


def test_counts_of_the_top_level():
    counts = leaf_counts(ROOT / "ip" / "rouvane.sp")
    assert counts["casbias"] == 2
    assert counts["biasamp"] == 3
    assert counts["coil"] == 6
    assert all(counts[cell] == 1 for cell in ("inbuf", "predriver", "outstage", "trimdac", "bias", "decoupling"))


def test_lane_mim_within_a_fifth_of_the_chip():
    mim = lane_mim(leaf_counts(ROOT / "ip" / "rouvane.sp"), GDS)
    print(f"lane MIM {mim:.0f} um2, {174800 / mim:.1f} lanes in MIM.gR's total")
    assert 0 < mim <= LANE_MIM_UM2


def test_decoupling_activ_within_the_chip_maximum():
    activ, outline = layer_area(GDS / "decoupling.gds", ACTIV)
    print(f"decoupling Activ {activ:.0f} um2 of {outline:.0f} um2, {activ / outline:.1%}")
    assert 0 < activ <= ACTIV_MAX * outline


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane_mim({"inbuf": 1}, tmp_path)


def test_top_level_without_the_lane_fails(tmp_path):
    netlist = tmp_path / "other.sp"
    netlist.write_text(".subckt nokit a b\nx1 a b inbuf\n.ends nokit\n")
    with pytest.raises(ValueError):
        leaf_counts(netlist)


def test_area_of_a_known_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("known")
    mim = layout.layer(*MIM)
    cell.shapes(mim).insert(db.DBox(0, 0, 10, 20))
    cell.shapes(mim).insert(db.DBox(5, 0, 15, 20))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 40))
    path = tmp_path / "known.gds"
    layout.write(str(path))
    area, outline = layer_area(path, MIM)
    assert area == pytest.approx(300.0)
    assert outline == pytest.approx(1600.0)
    (tmp_path / "inbuf.gds").write_bytes(path.read_bytes())
    assert lane_mim({"inbuf": 3, "coil": 6, "known": 1}, tmp_path) == pytest.approx(900.0)
