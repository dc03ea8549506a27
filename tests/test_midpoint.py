import numpy as np
import pytest

import midpoint
import prbs
from record import RecordError

RATE = 25
HIGH, LOW = 0.4 + 0.95, 0.4 - 0.95


def waveform(amplitude=0.95, offset=0.4, shift=0.0, step=0.5e-12, end_ns=17.2):
    """Ideal NRZ of the eye bench's stimulus, with its own offset and an extra shift under data."""
    times, levels = prbs.corners(prbs.pattern(2), RATE)
    time = np.arange(0, end_ns * 1e-9, step)
    value = offset + amplitude * np.interp(time, times, levels)
    value[time >= prbs.START_NS * 1e-9] += shift
    return time, value


def table(path, time, value):
    path.write_text("time vdiff\n" + "".join(f"{t:.6e} {v:.6f}\n" for t, v in zip(time, value)))
    return str(path)


def held(path, level, end_ns=0.5):
    time = np.arange(0, end_ns + 1e-3, 0.01) * 1e-9
    return table(path, time, np.full(len(time), level))


def test_no_shift_reads_zero_despite_the_extra_one():
    # Without the correction PRBS7's 64 ones and 63 zeros would read 7.5 mV here.
    time, value = waveform()
    found = midpoint.measure(time, value, HIGH, LOW, RATE)
    assert found["held_midpoint_v"] == pytest.approx(0.4, abs=1e-6)
    assert found["data_midpoint_v"] == pytest.approx(0.4, abs=1e-3)
    assert abs(found["shift_v"]) < 1e-3


@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_shift_keeps_its_sign_and_size(shift):
    time, value = waveform(shift=shift)
    found = midpoint.measure(time, value, HIGH, LOW, RATE)
    assert found["shift_v"] == pytest.approx(shift, abs=1e-3)
    assert found["data_midpoint_v"] == pytest.approx(0.4 + shift, abs=1e-3)


def test_negative_bias_of_the_other_polarity():
    time, value = waveform(offset=-0.45, shift=0.02)
    found = midpoint.measure(time, value, -0.45 + 0.95, -0.45 - 0.95, RATE)
    assert found["held_midpoint_v"] == pytest.approx(-0.45, abs=1e-6)
    assert found["shift_v"] == pytest.approx(0.02, abs=1e-3)


def test_swapped_held_levels_fail():
    time, value = waveform()
    with pytest.raises(RecordError):
        midpoint.measure(time, value, LOW, HIGH, RATE)


def test_short_record_fails():
    time, value = waveform(end_ns=12.0)
    with pytest.raises(RecordError):
        midpoint.measure(time, value, HIGH, LOW, RATE)


def test_main_reads_the_three_records(tmp_path, capsys):
    time, value = waveform(shift=-0.015)
    data = table(tmp_path / "data", time[::8], value[::8])
    assert midpoint.main(["--rate", "25", data, held(tmp_path / "high", HIGH), held(tmp_path / "low", LOW)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["held_midpoint_v"]) == pytest.approx(0.4, abs=1e-4)
    assert float(printed["bias_shift_mv"]) == pytest.approx(15, abs=1.5)


def test_held_record_too_short_fails(tmp_path):
    time, value = waveform()
    data = table(tmp_path / "data", time[::8], value[::8])
    assert midpoint.main(["--rate", "25", data, held(tmp_path / "high", HIGH, end_ns=0.4), held(tmp_path / "low", LOW)]) == 1


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    high, low = held(tmp_path / "high", HIGH), held(tmp_path / "low", LOW)
    assert midpoint.main(["--rate", "25", str(tmp_path / "absent"), high, low]) == 1
    garbled = tmp_path / "garbled"
    garbled.write_text("time vdiff\n" + "0 0.1\n" * 20 + "1e-9 oops\n")
    assert midpoint.main(["--rate", "25", str(garbled), high, low]) == 1
    nocolumn = tmp_path / "nocolumn"
    nocolumn.write_text("time other\n" + "".join(f"{k}e-10 0.1\n" for k in range(200)))
    assert midpoint.main(["--rate", "25", str(nocolumn), high, low]) == 1
    assert "midpoint:" in capsys.readouterr().err
