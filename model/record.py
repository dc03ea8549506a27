"""Long records and sweeps through the model, from the model bench's runs under one folder."""
import argparse
import re
import shutil
import sys
from pathlib import Path

import matplotlib
import numpy as np

from . import blocks, driver

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(blocks.BENCH))
import bias  # noqa: E402
import eye  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
LONG_BITS = 1_000_000
BER = 1e-12
POLYNOMIALS = {7: 6, 15: 14, 31: 28}    # x^n + x^k + 1
PHOTO_SCALES = np.linspace(0, 1.5, 7)
RAIL_DIFFERENCES = np.linspace(0.2, 0.7, 11)
REFERENCES = (0.45, 0.50, 0.55)
SAMPLES_PER_BIT = round(1e-9 / blocks.RATE_GBPS / driver.STEP_S)


class RecordError(Exception):
    pass


def prbs(order, count, seed=0x2545F491):
    """Bits of the Fibonacci LFSR x^order + x^k + 1 from a nonzero state."""
    tap = POLYNOMIALS[order]
    mask = (1 << order) - 1
    state = seed & mask
    if not state:
        raise RecordError("an LFSR seed must be nonzero")
    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        bits[k] = new
        state = ((state << 1) | new) & mask
    return bits


def run_folder(root, corner):
    """The model bench's run folder of one corner under a signoff sim --out folder."""
    found = sorted(Path(root).glob(f"**/spec/model/{corner}"))
    if len(found) != 1:
        raise RecordError(f"{root}: {len(found)} model runs at {corner}, not one")
    return found[0]


def load_model(folder):
    folder = Path(folder) / "blocks"
    log = folder / "blocks.log"
    if not log.is_file():
        raise RecordError(f"{folder}: no blocks run")
    return blocks.parameters(folder, log.read_text())


def figures(folder):
    """Every "name = number" line that the bench printed."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise RecordError(f"{folder}: no command.log")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise RecordError(f"{log}: {error}") from None


def long_eye(model, bits, scale=1.0):
    """Swing and inner eye height of a long record, noise aside.

    The record runs on the model's own grid, whole samples a bit, so each phase is a
    column of one reshaped array. The delay comes from the first 2000 bits.
    """
    time, source = driver.nrz(bits, blocks.RATE_GBPS, blocks.SOURCE_V, blocks.EDGE_S)
    value = model.waveform(source, scale)
    head = 2000
    found = eye.measure(time[: head * SAMPLES_PER_BIT], value[: head * SAMPLES_PER_BIT], bits[:head], blocks.RATE_GBPS, 0)
    # measure() samples at the middle of each bit plus the delay
    centre = int(round(found["eye_delay_ps"] * 1e-12 / driver.STEP_S)) + SAMPLES_PER_BIT // 2
    skip = 16      # bits before the pattern's own history reaches the output
    count = (len(value) - centre - SAMPLES_PER_BIT) // SAMPLES_PER_BIT - skip
    ones = bits[skip: skip + count] == 1
    best = None
    for shift in range(centre - SAMPLES_PER_BIT // 2, centre + SAMPLES_PER_BIT // 2):
        start = (skip * SAMPLES_PER_BIT + shift)
        levels = value[start: start + count * SAMPLES_PER_BIT: SAMPLES_PER_BIT][:count]
        inner = levels[ones].min() - levels[~ones].max()
        if best is None or inner > best[0]:
            best = (inner, levels[ones].mean() - levels[~ones].mean(), shift, value, start)
    return best[1], best[0], best


def eye_picture(value, start, path, title):
    period = SAMPLES_PER_BIT
    first = start - period // 2 - period
    traces = [value[first + k * period: first + k * period + 2 * period] for k in range(0, 4000)]
    figure, axis = plot.subplots(figsize=(4.6, 3.4))
    clock = np.arange(2 * period) * driver.STEP_S * 1e12
    for trace in traces:
        if len(trace) == 2 * period:
            axis.plot(clock, trace, color="tab:blue", linewidth=0.3, alpha=0.15)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("reverse voltage (V)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plot.close(figure)


def vref_model(run, reference, folder):
    """Block runs at the run's own corner with vref moved.

    ngspice finds the kit's compiled models through the .spiceinit that signoff
    wrote for the run, so a copy goes beside the new deck.
    """
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = next((parent / "spice" / ".spiceinit" for parent in run.parents if (parent / "spice" / ".spiceinit").is_file()), None)
    if spiceinit is None:
        raise RecordError(f"{run}: no .spiceinit of its signoff run")
    shutil.copy(spiceinit, folder / ".spiceinit")
    header = (run / "header.spice").read_text()
    log = blocks.run("blocks", blocks.blocks_deck(header, str(run / "cells.spice"), reference), folder)
    return blocks.parameters(folder, log)


def vcc_runs(root):
    """{vcc: figures} of the model bench's runs at cold with vdd swept."""
    found = {}
    for log in sorted(Path(root).glob("**/spec/model/**/command.log")):
        header = (log.parent / "header.spice").read_text()
        vdd = blocks.supply_levels(header)[0]
        found[vdd] = figures(log.parent)
    if len(found) < 2:
        raise RecordError(f"{root}: the vcc sweep has {len(found)} runs")
    return dict(sorted(found.items()))


def curve(path, title, xlabel, ylabel, series, limit=None):
    figure, axis = plot.subplots(figsize=(4.6, 3.4))
    for label, (x, y) in series.items():
        axis.plot(x, y, marker="o", markersize=3, label=label)
    if limit is not None:
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench's runs: CORNER/ for each corner, vcc/ for the vcc sweep at cold")
    parser.add_argument("pictures", help="folder for the PNG curves and model_record.rst")
    args = parser.parse_args(argv)
    root, pictures = Path(args.runs), Path(args.pictures)
    lines = []

    def table(title, heads):
        lines.extend(["", title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""])
        row(*heads)

    def row(*cells):
        lines.extend([f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]])

    runs = {corner: run_folder(root / corner, corner) for corner in CORNERS}
    models = {corner: load_model(run) for corner, run in runs.items()}

    table("Model against transistors, 25 Gb/s PRBS7", ["Corner", "Model swing (Vppd)", "Model eye (V)",
          "Transistor swing (Vppd)", "Transistor eye (V)", "Eye error (%)", "Bandwidth (GHz)", "Bias error (mV)"])
    for corner, run in runs.items():
        found = figures(run)
        row(corner, f"{found['swing_vppd']:.3f}", f"{found['eye_height_v']:.3f}", f"{found['transistor_swing_vppd']:.3f}",
            f"{found['transistor_eye_height_v']:.3f}", f"{found['eye_error_pct']:.1f}", f"{found['bw_ghz']:.2f}",
            f"{found['bias_error_mv']:.1f}")

    table("Long records, noise from .noise", ["Corner", "Pattern", "Bits", "Swing (Vppd)", "Eye height (V)",
          "Noise (mV rms)", "Eye at BER 1e-12 (V)", "Over swing"])
    for corner, model in models.items():
        for order in (15, 31):
            swing, height, best = long_eye(model, prbs(order, LONG_BITS))
            at_ber = driver.eye_at_ber(height, model.noise_v, BER)
            row(corner, f"PRBS{order}", LONG_BITS, f"{swing:.3f}", f"{height:.3f}", f"{1000 * model.noise_v:.3f}",
                f"{at_ber:.3f}", f"{at_ber / swing:.3f}")
            if corner == "tt" and order == 31:
                eye_picture(best[3], best[4], pictures / "model_eye_prbs31_tt.png",
                            f"Model, PRBS31, {LONG_BITS} bits, tt: eye {height:.2f} V of {swing:.2f} Vppd")

    table("Photocurrent, 20,000 bits of PRBS15", ["Corner", "Photocurrent at 0.4 V (mA)", "Swing (Vppd)", "Swing loss (%)", "Eye height (V)"])
    bits = prbs(15, 20000)
    photo_series = {}
    for corner in ("tt", "slow"):
        swings = []
        for scale in PHOTO_SCALES:
            swing, height, _ = long_eye(models[corner], bits, scale)
            swings.append(swing)
            row(corner, f"{2 * scale:.1f}", f"{swing:.3f}", f"{100 * (1 - swing / swings[0]):.1f}", f"{height:.3f}")
        photo_series[corner] = (2 * PHOTO_SCALES, swings)
    curve(pictures / "swing_photocurrent.png", "Swing against photocurrent, model", "mean photocurrent at 0.4 V (mA)",
          "swing (Vppd)", photo_series, limit=1.5)

    table("Bias against the rail difference, code found for 0.4 V at tt", ["Corner", "Rail difference (V)", "Bias (V)"])
    code = models["tt"].bias.code_for(0.4)
    for corner in ("tt", "slow", "fast"):
        for difference in RAIL_DIFFERENCES[::2]:
            row(corner, f"{difference:.1f}", f"{models[corner].bias.reverse_bias(difference, code):.3f}")

    table("Trim code for each target at tt, and the bias it leaves", ["Target (V)", "Code", "tt (V)", "slow (V)", "fast (V)", "cold (V)"])
    for target in (0.3, 0.4, 0.5):
        code = models["tt"].bias.code_for(target)
        row(f"+-{target:.1f}", code, *(f"{models[corner].bias.reverse_bias(target, code):.3f}" for corner in CORNERS))
    codes = np.arange(64)
    series = {}
    anode = 2.7
    for difference in (0.3, 0.5):
        for polarity, name, rails in ((0, "0", (anode + difference, anode)), (1, "vcc", (anode, anode + difference))):
            midpoints = [models["tt"].bias.midpoint(*rails, polarity, code) for code in codes]
            series[f"pol = {name}, rails {difference:.1f} V apart"] = (codes, midpoints)
    curve(pictures / "bias_trim.png", "Bias against trim code, tt, model", "trim code", "V(outp) - V(outn) midpoint (V)", series)

    table("Reference voltage, tt", ["vref (V)", "Swing (Vppd)", "Eye height (V)", "Bandwidth (GHz)"])
    for reference in REFERENCES:
        model = vref_model(runs["tt"], reference, root / f"vref_{reference:.2f}")
        swing, height, _ = long_eye(model, bits)
        row(f"{reference:.2f}", f"{swing:.3f}", f"{height:.3f}", f"{model.small_signal().bandwidth_hz() / 1e9:.2f}")

    table("Supply vcc at the cold corner (0 C)", ["vcc (V)", "Model swing (Vppd)", "Model eye (V)", "Transistor swing (Vppd)",
          "Transistor eye (V)", "Eye error (%)"])
    sweep = vcc_runs(root / "vcc")
    for vcc, found in sweep.items():
        row(f"{vcc:.3f}", f"{found['swing_vppd']:.3f}", f"{found['eye_height_v']:.3f}", f"{found['transistor_swing_vppd']:.3f}",
            f"{found['transistor_eye_height_v']:.3f}", f"{found['eye_error_pct']:.1f}")

    figure, axis = plot.subplots(figsize=(4.6, 3.4))
    for corner in ("slow", "tt", "fast"):
        response = models[corner].front * models[corner].output
        axis.semilogx(response.frequency_hz / 1e9, 20 * np.log10(np.abs(response.gain) / response.dc), label=corner)
    axis.set_xlim(0.1, 100)
    axis.set_ylim(-20, 6)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain over its 100 MHz value (dB)")
    axis.set_title("Source to modulator, extracted core, photocurrent off", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(pictures / "response.png", dpi=80)
    plot.close(figure)

    text = "\n".join([f".. Written by python3 -m model.record from the runs in {root}; do not edit."] + lines) + "\n"
    (pictures / "model_record.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, driver.ModelError, bias.SimulationError) as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
