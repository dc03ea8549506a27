import numpy as np
import pytest

import prbs


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_zero_seed_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_edges_are_12_ps_from_20_to_80_percent():
    times, levels = prbs.corners(np.array([0, 1, 1]), 25)
    rise = np.flatnonzero(np.diff(levels) > 0)[0]
    width = times[rise + 1] - times[rise]
    assert 0.6 * width == pytest.approx(12e-12)


def test_hold_high_then_low_before_the_pattern():
    high, low = prbs.HIGH_NS * 1e-9, prbs.LOW_NS * 1e-9
    times, levels = prbs.corners(np.array([1, 0]), 25)
    assert np.interp(0.5 * high, times, levels) == 1
    assert np.interp(high + 0.5 * low, times, levels) == -1
    assert np.interp(high + low + 30e-12, times, levels) == pytest.approx(1)
    assert np.interp(high + low + 70e-12, times, levels) == pytest.approx(-1)
    assert prbs.START_NS * 1e-9 == pytest.approx(high + low)


def test_committed_stimulus_matches_the_generator(tmp_path):
    from pathlib import Path
    bench = Path(prbs.__file__).resolve().parent
    for rate in (25, 32):
        prbs.write(tmp_path / "check.inc", rate)
        assert (bench / f"prbs{rate}.inc").read_text() == (tmp_path / "check.inc").read_text()
