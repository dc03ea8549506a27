import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import agreement  # noqa: E402
import bias  # noqa: E402
import eye  # noqa: E402
from model import blocks, driver, record  # noqa: E402

RATE = 25
PERIOD = 40e-12
GRID = np.geomspace(1e8, 2e11, 331)


def first_order(corner_hz, gain=1.0):
    return driver.Response(GRID, gain / (1 + 1j * GRID / corner_hz))


def flat(gain=1.0):
    return driver.Response(GRID, np.full(len(GRID), gain, dtype=complex))


def straight(slope=1.0):
    values = np.linspace(-1, 1, 41)
    return driver.Limiter(values, slope * values)


def test_first_order_step_follows_its_exponential():
    tau = 1 / (2 * np.pi * 10e9)
    step = np.where(np.arange(4000) * driver.STEP_S >= 1e-9, 1.0, 0.0)
    response = first_order(10e9).apply(step)
    # The taps sample the impulse response, so the step lands half a step late.
    time = np.arange(4000) * driver.STEP_S - 1e-9 - driver.STEP_S / 2
    later = time > 0
    assert np.allclose(response[later], 1 - np.exp(-time[later] / tau), atol=0.02)
    assert first_order(10e9).bandwidth_hz() == pytest.approx(10e9, rel=0.01)


def linear_driver(output):
    bias = driver.Bias(loads_ohm=75, trim_ohm=33, trim_lsb_a=1e-4, half_swing_v=0.5, offset_v=0)
    return driver.Driver(front=first_order(150e9), front_limit=straight(), output=output, output_limit=straight(), photo=flat(75),
                         bias=bias, noise_v=0, rail_difference_v=0, code=0)


def test_first_order_eye_closes_as_its_closed_form():
    # After a long run, a lone bit with edges ramped over r reaches
    # 1 - 2 (tau/r) (exp(r/tau) - 1) exp(-T/tau) of the swing.
    tau, ramp = 15e-12, 5e-12
    model = linear_driver(first_order(1 / (2 * np.pi * tau)))
    bits = np.tile([1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1, 0, 1], 16)
    time, source = driver.nrz(bits, RATE, 0.5, ramp)
    found = eye.measure(time, model.waveform(source, scale=0), bits, RATE, 0)
    inner = found["eye_ratio"] * found["swing_vppd"]
    assert inner == pytest.approx(1 - 2 * tau / ramp * np.expm1(ramp / tau) * np.exp(-PERIOD / tau), abs=0.02)


def test_limiter_reports_its_levels():
    values = np.linspace(-0.4, 0.4, 81)
    limiter = driver.Limiter(values, 0.6 + 0.9 * np.tanh(values / 0.05))
    high, low = limiter.levels
    assert high == pytest.approx(1.5, abs=1e-3)
    assert low == pytest.approx(-0.3, abs=1e-3)
    assert limiter.midpoint == pytest.approx(0.6, abs=1e-3)
    assert limiter.half_swing == pytest.approx(0.9, abs=1e-3)
    assert limiter.slope() == pytest.approx(18, rel=0.02)
    assert limiter(1.0) == pytest.approx(high)
    assert limiter(-1.0) == pytest.approx(low)


def test_limiter_refuses_a_short_sweep():
    with pytest.raises(driver.ModelError):
        driver.Limiter(np.array([0.0, 0.1, 0.1]), np.array([0.0, 1.0, 1.0]))


def test_noise_eye_at_a_known_q():
    assert driver.q_factor(1e-12) == pytest.approx(7.034, abs=0.002)
    assert driver.q_factor(0.5 * 0.0026998) == pytest.approx(3.0, abs=0.001)
    assert driver.eye_at_ber(1.0, 0.01, 1e-12) == pytest.approx(1 - 2 * 7.034 * 0.01, abs=1e-4)


def test_bias_takes_the_anode_side_load_in_each_polarity():
    # outp side 30 ohm, outn side 40 ohm, code 10 of 100 uA
    assert driver.unloaded_differential(3.1, 2.7, 0, 10, 30, 40, 1e-4) == pytest.approx(0.4 + 0.04)
    assert driver.unloaded_differential(2.7, 3.1, 1, 10, 30, 40, 1e-4) == pytest.approx(-0.4 - 0.03)
    assert driver.differential(0.35, 0) == 0.35
    assert driver.differential(0.35, 1) == -0.35


def test_photocurrent_pulls_the_bias_down_across_the_loads():
    bias = driver.Bias(loads_ohm=75, trim_ohm=33, trim_lsb_a=1e-4, half_swing_v=0.9, offset_v=0.002)
    middle = bias.unloaded_midpoint(0.4, 40)
    assert middle == pytest.approx(0.4 + 33 * 40e-4 + 0.002)
    high, low = bias.levels(0.4, 40)
    for unloaded, level in ((middle + 0.9, high), (middle - 0.9, low)):
        assert level + 75 * driver.photocurrent(level) == pytest.approx(unloaded, abs=1e-9)
    assert high > low
    assert bias.reverse_bias(0.4, 40, scale=0) == pytest.approx(middle)
    assert bias.reverse_bias(0.4, 40) < middle - 75 * 1e-3


def test_midpoint_follows_the_cathode_in_each_polarity():
    bias = driver.Bias(loads_ohm=75, trim_ohm=33, trim_lsb_a=1e-4, half_swing_v=0.9, offset_v=0.002)
    # pol = 0: cathode rail vlp 0.4 V up; pol = vcc: cathode rail vln 0.5 V up
    assert bias.midpoint(3.1, 2.7, 0, 40) == pytest.approx(bias.reverse_bias(0.4, 40))
    assert bias.midpoint(2.7, 3.2, 1, 40) == pytest.approx(-bias.reverse_bias(0.5, 40))
    assert bias.midpoint(2.7, 3.2, 1, 40, scale=0) == pytest.approx(-(0.5 + 33 * 40e-4 + 0.002))


def test_photocurrent_at_its_knee_and_ends():
    assert driver.photocurrent(0.4) == pytest.approx(2e-3)
    assert driver.photocurrent(5.0) == pytest.approx(3e-3, rel=1e-3)
    assert driver.photocurrent(-5.0) == pytest.approx(1e-3, rel=1e-3)
    assert driver.photocurrent(0.5) > driver.photocurrent(0.3)


def test_trim_code_search_finds_the_target():
    bias = driver.Bias(loads_ohm=75, trim_ohm=33, trim_lsb_a=1e-4, half_swing_v=0.9, offset_v=0)
    code = bias.code_for(0.4)
    assert abs(bias.reverse_bias(0.4, code) - 0.4) <= 33 * 1e-4 / 2 + 1e-6
    assert bias.code_for(0.5) > bias.code_for(0.3)


class Model:
    def __init__(self, offset):
        self.bias = driver.Bias(loads_ohm=75, trim_ohm=33, trim_lsb_a=1e-4, half_swing_v=0.9, offset_v=offset)


def test_bias_error_is_the_worst_in_either_order():
    typical, shifted = Model(0.0), Model(0.02)
    assert agreement.bias_error(shifted, typical) == pytest.approx(0.02, abs=33e-4 / 2 + 1e-3)
    assert agreement.bias_error(typical, shifted) == pytest.approx(0.02, abs=33e-4 / 2 + 1e-3)
    assert agreement.bias_error(typical, typical) <= 33e-4 / 2 + 1e-6


def test_nrz_levels_follow_the_bits():
    time, source = driver.nrz([1, 0, 1, 1], RATE, 0.2, 20e-12, hold_s=0.1e-9)
    assert source[0] == pytest.approx(0.2)
    assert np.interp(0.15e-9, time, source) == pytest.approx(-0.2)
    centres = 0.2e-9 + (np.arange(4) + 0.75) * PERIOD
    assert np.allclose(np.interp(centres, time, source), [0.2, -0.2, 0.2, 0.2])


def test_levels_under_data_come_in_order():
    time = np.arange(0, 0.9e-9, 1e-12)
    output = np.where((time > blocks.STEP_AT_S[0]) & (time < blocks.STEP_AT_S[1]), -0.3, 1.5)
    assert blocks.levels_under_data(time, output) == pytest.approx((1.5, -0.3))
    with pytest.raises(blocks.SimulationError):
        blocks.levels_under_data(time, -output)


def test_noise_integrates_over_the_band():
    frequency = np.linspace(1e8, 2e11, 500)
    assert blocks.integrated_noise(frequency, np.full(500, 1e-9)) == pytest.approx(1e-9 * np.sqrt(2e11 - 1e8), rel=1e-6)
    with pytest.raises(blocks.SimulationError):
        blocks.integrated_noise(np.linspace(1e6, 1e7, 50), np.full(50, 1e-9))


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.table(tmp_path / "responses.txt", ["front"])
    garbled = tmp_path / "transfer.txt"
    garbled.write_text("v-sweep bases output\n" + "0.1 0.2 0.3\n" * 8 + "0.1 nan? 0.3\n")
    with pytest.raises(blocks.SimulationError):
        blocks.table(garbled, ["bases", "output"])
    short = tmp_path / "short.txt"
    short.write_text("a b\n1 2\n")
    with pytest.raises(blocks.SimulationError):
        blocks.table(short, ["b"])
    with pytest.raises(blocks.SimulationError):
        blocks.printed("trim = 3.3e+01\ntrim = 3.4e+01\n", "trim")
    with pytest.raises(blocks.SimulationError):
        blocks.printed("second_high = nan?\n", "second_high")
    with pytest.raises(blocks.SimulationError):
        blocks.parameters(tmp_path, "")


def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "photo.txt"
    rows = "\n".join(f"{f:.6e} {-75 + k * 0.01:.6e} {k * 0.1:.6e}" for k, f in enumerate(GRID[:12]))
    path.write_text("frequency photo photo\n" + rows + "\n")
    found = blocks.table(path, ["photo"])
    assert found["photo"][0] == pytest.approx(-75 + 0j)
    assert found["photo"][3] == pytest.approx(-74.97 + 0.3j)


def test_decks_take_the_rails_from_the_header():
    header = ".param vdd=2.375\n.param vload=2.6\n"
    text = blocks.blocks_deck(header, "/cells.spice")
    assert "alter vlp dc = 3.1" in text and "alter vln dc = 2.6" in text
    assert "alter vt4 dc = 2.375" in text
    with pytest.raises(bias.SimulationError):
        blocks.blocks_deck(".param vdd=2.375\n", "/cells.spice")
    with pytest.raises(bias.SimulationError):
        blocks.eye_deck(".param vload=2.6\n", "/cells.spice", "/stimulus.inc")


def test_nrz_takes_unsigned_bits():
    time, source = driver.nrz(np.array([0, 1, 0], dtype=np.uint8), RATE, 0.2, 20e-12)
    assert np.allclose(np.interp((np.arange(3) + 0.75) * PERIOD, time, source), [-0.2, 0.2, -0.2])


def test_prbs15_has_its_period_and_balance():
    bits = record.prbs(15, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    assert not np.array_equal(bits[:1000], bits[1000:2000])
    with pytest.raises(record.RecordError):
        record.prbs(31, 10, seed=0)


def test_prbs31_is_balanced_over_a_million_bits():
    bits = record.prbs(31, 1_000_000)
    assert abs(bits.mean() - 0.5) < 0.002
    runs = np.flatnonzero(np.diff(bits.astype(int)))
    assert np.diff(runs).max() <= 31
