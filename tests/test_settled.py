import numpy as np
import pytest

import prbs
import settled

RATE = 25
PERIOD = 1e-9 / RATE


def slow_rise(periods=4, first=0.9, last=1.0, step=0.5e-12):
    """PRBS7 whose amplitude rises linearly from first to last over the record's periods."""
    bits = prbs.pattern(periods)
    times, levels = prbs.corners(bits, RATE)
    time = np.arange(0, times[-1] + 0.5e-9, step)
    start = prbs.START_NS * 1e-9
    span = periods * 127 * PERIOD
    amplitude = first + (last - first) * np.clip((time - start) / span, 0, 1)
    return time, amplitude * np.interp(time, times, levels)


def test_each_period_reads_its_own_swing():
    time, value = slow_rise(first=0.9, last=1.0)
    figures = settled.periods(time, value, RATE, 4)
    swings = [swing for swing, _ in figures]
    # the mean amplitude of period k is first + (k + 0.5)/4 of the rise, and the swing twice it
    for index, swing in enumerate(swings):
        assert swing == pytest.approx(2 * (0.9 + 0.1 * (index + 0.5) / 4), rel=0.005)
    assert swings == sorted(swings)


def test_settling_finds_the_first_period_near_the_last():
    assert settled.settling([(1.80, 0.9), (1.95, 0.9), (1.995, 0.9), (2.00, 0.9)]) == 2
    assert settled.settling([(2.00, 0.9), (1.99, 0.9), (1.95, 0.9), (1.80, 0.9)]) == 3
    assert settled.settling([(2.0, 0.9), (2.0, 0.9)]) == 0


def test_missing_record_fails(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    assert settled.main([str(tmp_path), str(tmp_path / "out.rst")]) == 1
    assert "no such record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    folder = tmp_path / "fast" / "spec" / "settle25" / "fast"
    folder.mkdir(parents=True)
    for polarity in (0, 1):
        (folder / f"settle25_pol{polarity}").write_text("time vdiff\n0 0.1\n1e-12 oops\n")
    assert settled.main([str(tmp_path), str(tmp_path / "out.rst")]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_table_of_two_corners(tmp_path):
    time, value = slow_rise(periods=8)
    for corner in ("fast", "tt"):
        folder = tmp_path / corner / "spec" / "settle25" / corner
        folder.mkdir(parents=True)
        for polarity in (0, 1):
            lines = ["time vdiff"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, value)]
            (folder / f"settle25_pol{polarity}").write_text("\n".join(lines) + "\n")
    output = tmp_path / "settled.rst"
    assert settled.main([str(tmp_path), str(output)]) == 0
    text = output.read_text()
    assert text.count("   * - fast") == 16 and text.count("   * - tt") == 16
