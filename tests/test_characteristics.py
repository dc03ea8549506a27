import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import characteristics  # noqa: E402

SWING = {"name": "swing", "min": 1.5, "unit": "Vppd", "about": "Differential swing"}
BIAS = {"name": "bias", "max": 50, "unit": "mV", "about": "Bias error"}


@pytest.mark.parametrize("pairs", [[("tt", 1.8), ("slow", 1.63)], [("slow", 1.63), ("tt", 1.8)]])
def test_worst_of_a_minimum_row_is_the_smallest(pairs):
    assert characteristics.worst(pairs, SWING) == ("slow", 1.63)


@pytest.mark.parametrize("pairs", [[("tt sample 1", 1.5), ("slow sample 1", 21.9)], [("slow sample 1", 21.9), ("tt sample 1", 1.5)]])
def test_worst_of_a_maximum_row_is_the_largest(pairs):
    assert characteristics.worst(pairs, BIAS) == ("slow sample 1", 21.9)


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nswing,tt,1.8,Vppd,schematic\nswing,slow,1.63,Vppd,schematic\n")
    assert characteristics.values(path) == {"swing": [("tt", 1.8), ("slow", 1.63)]}


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nswing,tt,1.8x\n")
    with pytest.raises(characteristics.TableError):
        characteristics.values(path)
    path.write_text("row;where;value\nswing;tt;1.8\n")
    with pytest.raises(characteristics.TableError):
        characteristics.values(path)
    with pytest.raises(characteristics.TableError):
        characteristics.values(tmp_path / "absent.csv")


def test_a_row_without_values_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "swing"\nfigure = "eye25.swing_vppd"\nmin = 1.5\nabout = "Differential swing"\n')
    with pytest.raises(characteristics.TableError):
        characteristics.table(config, {"eye": [("tt", 0.87)]})
    text = characteristics.table(config, {"swing": [("slow", 1.63), ("tt", 1.82), ("fast", 2.0)]})
    assert "     - 1.63\n     - 1.82\n     - 2\n" in text
    assert "at least 1.5" in text and "     - slow\n" in text
