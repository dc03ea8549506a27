"""Eye diagram of an eye-bench record, folded over two unit intervals."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402
from record import RecordError, load  # noqa: E402


def find(folder, name):
    found = sorted(Path(folder).rglob(name))
    if not found:
        raise RecordError(f"no record {name} under {folder}")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's run folder, searched for the records")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--rate", type=float, default=25)
    parser.add_argument("--records", nargs="+", default=["eye25_pol0", "eye25_pol1"])
    parser.add_argument("--title", default="Rouvane, 25 Gb/s PRBS7, tt, drawn core extracted")
    args = parser.parse_args(argv)
    period = 1e-9 / args.rate
    start = prbs.START_NS * 1e-9
    figure, axes = plot.subplots(1, len(args.records), figsize=(4.2 * len(args.records), 3.4), squeeze=False)
    try:
        for axis, name in zip(axes[0], args.records):
            columns = load(find(args.folder, name))
            time, value = columns["time"], columns["vdiff"]
            figures = eye.measure(time, value, prbs.pattern(), args.rate, start)
            # centre the eye opening in the plot
            offset = start + figures["eye_delay_ps"] * 1e-12 - 0.5 * period
            grid = np.arange(offset, time[-1], period / 64)
            trace = np.interp(grid, time, value)
            phase = ((grid - offset) % (2 * period)) / period
            cuts = np.flatnonzero(np.diff(phase) < 0) + 1
            for piece_time, piece in zip(np.split(phase, cuts), np.split(trace, cuts)):
                axis.plot(piece_time * period * 1e12, piece, color="tab:blue", linewidth=0.4, alpha=0.5)
            axis.set_title(f"{name}: {figures['swing_vppd']:.2f} Vppd, eye {100 * figures['eye_ratio']:.0f} %", fontsize=9)
            axis.set_xlabel("time (ps)")
            axis.set_ylabel("V(outp) - V(outn) (V)")
            axis.grid(alpha=0.3)
    except RecordError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
