from pathlib import Path

import numpy as np
import pytest

import stress
from record import RecordError

CASES = Path(__file__).resolve().parent / "cases" / "stress"
ROOT = Path(__file__).resolve().parent.parent


def test_devices_follow_ports_through_the_hierarchy():
    found = stress.devices(top="rouvane", folder=CASES)
    assert found == {
        "xoutstage.xcasp": ("outp", "xdut.mid"),
        "xoutstage.xswp": ("xdut.mid", "xdut.xoutstage.tail"),
        "xpredriver.xfollower": ("vcc", "0"),
    }


@pytest.mark.parametrize("order", [(1.2, 1.9), (1.9, 1.2)])
def test_worst_takes_the_largest_in_either_order(order):
    columns = {
        "time": np.arange(4.0),
        "vce__xoutstage__xcasp": np.array([0.5, order[0], 0.7, 0.1]),
        "vce__xoutstage__xcasn": np.array([0.5, 0.2, order[1], 0.1]),
        "vce__xoutstage__xswp": np.array([1.1, 0.2, 0.3, 0.1]),
    }
    expected = ["xoutstage.xcasp", "xoutstage.xcasn", "xoutstage.xswp"]
    found = stress.worst(columns, expected)
    assert found["vce_cascode_max"][0] == pytest.approx(1.9)
    assert found["vce_other_max"] == (pytest.approx(1.1), "xoutstage.xswp")


def test_a_device_without_a_record_fails():
    columns = {"time": np.arange(4.0), "vce__xoutstage__xcasp": np.ones(4)}
    with pytest.raises(RecordError):
        stress.worst(columns, ["xoutstage.xcasp", "xoutstage.xswp"])


def test_missing_record_fails(tmp_path):
    assert stress.main([str(tmp_path / "absent.txt")]) == 1


def test_committed_probes_match_the_circuit():
    assert (ROOT / "bench" / "vce.inc").read_text() == stress.probes(stress.devices())


def test_every_cascode_is_in_the_circuit():
    assert stress.CASCODES <= set(stress.devices())
