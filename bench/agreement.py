"""Model bench: block runs at the row's corner, the model's figures, and its eye against the transistors'."""
import os
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))
import bias  # noqa: E402
import eye  # noqa: E402
import prbs  # noqa: E402
from model import blocks, driver  # noqa: E402
from record import RecordError, load  # noqa: E402

TARGETS = (0.3, 0.4, 0.5)
BER = 1e-12


def block_model(header, netlist, folder):
    folder.mkdir(exist_ok=True)
    log = blocks.run("blocks", blocks.blocks_deck(header, netlist), folder)
    return blocks.parameters(folder, log)


def transistor_eye(header, netlist, folder):
    """Eye of the transistor circuit under the model's own stimulus."""
    stimulus = folder / "stimulus.inc"
    blocks.stimulus(stimulus)
    blocks.run("eye", blocks.eye_deck(header, netlist, stimulus), folder)
    columns = load(folder / "eye.txt")
    if "vdiff" not in columns:
        raise RecordError("eye.txt: no vdiff column")
    return columns["time"], columns["vdiff"]


def model_eye(model, end_s):
    bits = prbs.pattern(2)
    time, source = driver.nrz(bits, blocks.RATE_GBPS, blocks.SOURCE_V, blocks.EDGE_S, hold_s=blocks.HOLD_S)
    keep = time <= end_s
    return time[keep], model.waveform(source)[keep]


def eye_figures(time, value):
    found = eye.measure(time, value, prbs.pattern(2), blocks.RATE_GBPS, 2 * blocks.HOLD_S)
    return found["swing_vppd"], found["eye_ratio"] * found["swing_vppd"]


def bias_error(at_corner, at_typical):
    """Worst |bias - target| in V, each code found by the model at typical."""
    errors = []
    for target in TARGETS:
        code = at_typical.bias.code_for(target)
        errors.append(abs(at_corner.bias.reverse_bias(target, code) - target))
    return max(errors)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")

    model = block_model(header, netlist, folder / "blocks")
    typical = model if corner == "tt" else block_model(bias.typical(header, bias.typical_corner()), netlist, folder / "typical")

    time, vdiff = transistor_eye(header, netlist, folder)
    transistor_swing, transistor_height = eye_figures(time, vdiff)
    model_swing, model_height = eye_figures(*model_eye(model, time[-1]))

    small_signal = model.small_signal()
    print(f"swing_vppd = {model_swing:.6g}")
    print(f"bw_ghz = {small_signal.bandwidth_hz() / 1e9:.6g}")
    print(f"peaking_db = {small_signal.peaking_db():.6g}")
    print(f"bias_error_mv = {1000 * bias_error(model, typical):.6g}")
    print("* noise: an estimate from .noise at each held level, the larger, over the model's band")
    print(f"noise_mv = {1000 * model.noise_v:.6g}")
    print(f"eye_height_v = {model_height:.6g}")
    print(f"eye_height_ber_v = {driver.eye_at_ber(model_height, model.noise_v, BER):.6g}")
    print(f"transistor_swing_vppd = {transistor_swing:.6g}")
    print(f"transistor_eye_height_v = {transistor_height:.6g}")
    print(f"eye_error_pct = {100 * abs(model_height - transistor_height) / transistor_height:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (driver.ModelError, bias.SimulationError, RecordError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
