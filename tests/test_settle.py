import numpy as np
import pytest

import settle
from record import RecordError


def ramp_and_settle(tau, delay=0.0):
    time = np.linspace(0, 10e-6, 2001)
    value = np.where(time < delay, 0.0, 1 - np.exp(-(time - delay) / tau))
    return time, 5e-3 * value


def test_first_order_settles_after_four_time_constants():
    time, value = ramp_and_settle(0.5e-6)
    assert settle.settle_time(time, value) == pytest.approx(0.5e-6 * np.log(50), rel=0.02)


def test_a_late_glitch_counts():
    time, value = ramp_and_settle(0.2e-6)
    value[(time > 6e-6) & (time < 6.1e-6)] *= 1.05
    assert settle.settle_time(time, value) == pytest.approx(6.1e-6, rel=0.01)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_column_wins_in_either_order(order):
    time, fast = ramp_and_settle(0.1e-6)
    _, slow = ramp_and_settle(0.1e-6, delay=3e-6)
    values = {"fast": fast, "slow": slow}
    columns = {"time": time, **{"settle__" + name: values[name] for name in order}}
    seconds, name = settle.slowest(columns)
    assert name == "slow"
    assert seconds == pytest.approx(3e-6 + 0.1e-6 * np.log(50), rel=0.02)


def test_unsettled_or_empty_records_fail(tmp_path):
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(RecordError):
        settle.settle_time(time, 1 + np.linspace(0, 1, 100) ** 2)
    with pytest.raises(RecordError):
        settle.slowest({"time": time, "other": time})
    assert settle.main([str(tmp_path / "absent")]) == 1
