import numpy as np
import pytest

import eye
import prbs
from record import RecordError

RATE = 25
PERIOD = 40e-12
START = prbs.START_NS * 1e-9


def waveform(amplitude=0.4, delay=0.0, tau=0.0, step=0.25e-12):
    bits = prbs.pattern()
    times, levels = prbs.corners(bits, RATE)
    time = np.arange(0, times[-1], step)
    value = amplitude * np.interp(time, times, levels)
    if tau:
        decay = np.exp(-step / tau)
        for k in range(1, len(value)):
            value[k] = decay * value[k - 1] + (1 - decay) * value[k]
    return time + delay, value, bits


def test_ideal_eye_has_its_full_swing():
    time, value, bits = waveform(amplitude=0.4)
    found = eye.measure(time, value, bits, RATE, START)
    assert found["bit_errors"] == 0
    assert found["swing_vppd"] == pytest.approx(0.8, rel=0.01)
    assert found["eye_ratio"] == pytest.approx(1.0, abs=0.02)


def test_slow_edges_close_the_eye_by_the_expected_amount():
    # A first-order response settles to 1 - 2 exp(-T/tau) after a lone bit.
    tau = 20e-12
    time, value, bits = waveform(amplitude=0.5, tau=tau)
    found = eye.measure(time, value, bits, RATE, START)
    assert found["bit_errors"] == 0
    assert found["eye_ratio"] == pytest.approx(1 - 2 * np.exp(-PERIOD / tau), abs=0.04)
    assert 0.7 < found["swing_vppd"] < 1.0


def test_delay_is_found_within_one_bit():
    delay = 2.5 * PERIOD
    time, value, bits = waveform(amplitude=0.4, delay=delay, tau=5e-12)
    found = eye.measure(time, value, bits, RATE, START)
    assert found["bit_errors"] == 0
    assert delay * 1e12 <= found["eye_delay_ps"] <= (delay + PERIOD) * 1e12


def test_inverted_output_fails():
    time, value, bits = waveform(amplitude=0.4)
    found = eye.measure(time, -value, bits, RATE, START)
    assert found["bit_errors"] > 50
    assert found["eye_ratio"] < 0.5


def test_one_wrong_bit_is_counted_once():
    time, value, bits = waveform(amplitude=0.4)
    centre = START + (100 + 0.5) * PERIOD
    flip = np.abs(time - centre) <= 0.5 * PERIOD
    value[flip] = -value[flip]
    found = eye.measure(time, value, bits, RATE, START)
    assert found["bit_errors"] == 1


@pytest.mark.parametrize("phase", [0.2, 0.8])
def test_best_phase_avoids_a_disturbance_early_or_late(phase):
    time, value, bits = waveform(amplitude=0.4)
    place = (time - START) / PERIOD % 1.0
    value = value - 0.3 * np.sign(value) * (np.abs(place - phase) < 0.05)
    found = eye.measure(time, value, bits, RATE, START)
    assert found["eye_ratio"] == pytest.approx(1.0, abs=0.03)
    chosen = (found["eye_delay_ps"] * 1e-12 / PERIOD + 0.5) % 1.0
    assert abs(chosen - phase) > 0.05


def test_short_record_fails():
    time, value, bits = waveform()
    keep = time < START + 10 * PERIOD
    with pytest.raises(RecordError):
        eye.measure(time[keep], value[keep], bits, RATE, START)


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    assert eye.main(["--rate", "25", str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vdiff\n0 0.1\n1e-12 x\n")
    assert eye.main(["--rate", "25", str(garbled)]) == 1
    nameless = tmp_path / "nameless.txt"
    nameless.write_text("\n".join(f"{k}e-12 0.1" for k in range(40)))
    assert eye.main(["--rate", "25", str(nameless)]) == 1


def test_every_record_prints_its_own_figures(tmp_path, capsys):
    time, value, bits = waveform(amplitude=0.4)
    for name, scale in (("a.txt", 1.0), ("b.txt", 0.5)):
        rows = "\n".join(f"{t:.6e} {v * scale:.6e}" for t, v in zip(time[::8], value[::8]))
        (tmp_path / name).write_text("time vdiff\n" + rows + "\n")
    assert eye.main(["--rate", "25", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 0
    swings = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("swing_vppd")]
    assert swings == pytest.approx([0.8, 0.4], rel=0.02)


def test_photo_loss_compares_with_against_without(tmp_path, capsys):
    import photo
    time, value, bits = waveform(amplitude=0.4)
    for name, scale in (("with", 0.85), ("without", 1.0)):
        rows = "\n".join(f"{t:.6e} {v * scale:.6e}" for t, v in zip(time[::8], value[::8]))
        (tmp_path / name).write_text("time vdiff\n" + rows + "\n")
    assert photo.main([str(tmp_path / "with"), str(tmp_path / "without")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["swing_loss_pct"]) == pytest.approx(15, abs=0.3)
    assert photo.main([str(tmp_path / "without"), str(tmp_path / "with")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["swing_loss_pct"]) == pytest.approx(-17.6, abs=0.3)
    assert photo.main([str(tmp_path / "with"), str(tmp_path / "absent")]) == 1
