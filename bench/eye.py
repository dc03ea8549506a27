"""Eye figures of a differential PRBS record: swing, eye ratio and bit errors."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
from record import RecordError, load  # noqa: E402

STEPS = 64              # phases a unit interval
MAX_DELAY_UI = 8        # the driver's own delay is well under this


def measure(time, value, bits, rate_gbps, start_s):
    """Align the pattern by its delay, then read the eye at its centre.

    The swing is the mean one level less the mean zero level at the eye centre, the
    eye ratio the inner eye height at the best phase over that swing, and the errors
    are bits on the wrong side of the threshold halfway between the levels.
    """
    bits = np.asarray(bits, dtype=int)
    period = 1e-9 / rate_gbps
    step = period / STEPS
    delays = np.arange(MAX_DELAY_UI * STEPS)
    count = int((time[-1] - start_s - MAX_DELAY_UI * period) // period)
    count = min(count, len(bits))
    if count < 32:
        raise RecordError(f"the record ends after {count} bits of the pattern")
    sign = 2 * bits[:count] - 1

    def samples(delay):
        at = start_s + (np.arange(count) + 0.5) * period + delay * step
        return np.interp(at, time, value)

    offset = np.mean(value[time >= start_s])
    correlation = np.array([np.dot(samples(delay) - offset, sign) for delay in delays])
    aligned = int(delays[np.argmax(correlation)])

    def inner(delay):
        levels = samples(delay)
        return levels[bits[:count] == 1].min() - levels[bits[:count] == 0].max()

    around = [delay for delay in range(aligned - STEPS // 2, aligned + STEPS // 2) if delay >= 0]
    heights = np.array([inner(delay) for delay in around])
    centre = around[int(np.argmax(heights))]
    levels = samples(centre)
    ones, zeros = levels[bits[:count] == 1], levels[bits[:count] == 0]
    swing = ones.mean() - zeros.mean()
    threshold = (ones.mean() + zeros.mean()) / 2
    errors = int(np.sum(ones <= threshold) + np.sum(zeros >= threshold))
    return {
        "bit_errors": errors,
        "swing_vppd": swing,
        "eye_ratio": heights.max() / swing if swing > 0 else 0.0,
        "eye_delay_ps": centre * step * 1e12,
        "eye_bits": count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="wrdata tables with a vdiff column, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--rate", type=float, required=True, help="Gb/s")
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--prefix", default="", help="put before each figure name")
    args = parser.parse_args(argv)
    for record in args.records:
        try:
            columns = load(Path(os.environ.get("SIGNOFF_DIR", "."), record))
            if "vdiff" not in columns:
                raise RecordError(f"{record}: no vdiff column")
            figures = measure(columns["time"], columns["vdiff"], prbs.pattern(args.periods), args.rate, prbs.START_NS * 1e-9)
        except RecordError as error:
            print(f"eye: {error}", file=sys.stderr)
            return 1
        # Each record prints its own line of every figure, and sign-off judges every one.
        print(f"* {record}")
        for name, figure in figures.items():
            print(f"{args.prefix}{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
