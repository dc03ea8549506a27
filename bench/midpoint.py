"""Bias under data against the bias at rest: the mean of V(outp) - V(outn) over the pattern and the held midpoint."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
from record import RecordError, load  # noqa: E402

HELD_FROM_NS, HELD_TO_NS = 0.3, 0.5    # the held runs are 0.5 ns long


def mean_over(time, value, start, stop):
    """Time average of the record from start to stop, which must lie inside it."""
    if start < time[0] or stop > time[-1]:
        raise RecordError(f"the record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def held_level(time, value):
    return mean_over(time, value, HELD_FROM_NS * 1e-9, HELD_TO_NS * 1e-9)


def measure(time, value, high, low, rate_gbps, periods=2, start_ns=prbs.START_NS):
    """Held midpoint, the midpoint under data and their difference, in volts.

    high and low are the levels with the input held, each from its own operating point. The
    midpoint under data is the time mean over the last whole pattern period, less the share
    that PRBS7's one extra one adds, so that a pattern with no offset reads its midpoint.
    """
    if high <= low:
        raise RecordError(f"the held high level ({high:.4f} V) is not above the held low level ({low:.4f} V)")
    held = (high + low) / 2
    bits = prbs.pattern(1)
    period = len(bits) * 1e-9 / rate_gbps
    start = start_ns * 1e-9 + (periods - 1) * period
    ones, zeros = int(bits.sum()), int(len(bits) - bits.sum())
    excess = (ones - zeros) / len(bits) * (high - low) / 2
    under_data = mean_over(time, value, start, start + period) - excess
    return {"held_midpoint_v": held, "data_midpoint_v": under_data, "shift_v": under_data - held}


def vdiff(record):
    columns = load(Path(os.environ.get("SIGNOFF_DIR", "."), record))
    if "vdiff" not in columns:
        raise RecordError(f"{record}: no vdiff column")
    return columns["time"], columns["vdiff"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs=3, metavar=("DATA", "HIGH", "LOW"),
                        help="wrdata tables with a vdiff column: the pattern run and the two held runs, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--rate", type=float, required=True, help="Gb/s")
    parser.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)
    record, high_record, low_record = args.records
    try:
        high, low = (held_level(*vdiff(name)) for name in (high_record, low_record))
        found = measure(*vdiff(record), high, low, args.rate, args.periods)
    except RecordError as error:
        print(f"midpoint: {error}", file=sys.stderr)
        return 1
    print(f"* {record}")
    print(f"held_midpoint_v = {found['held_midpoint_v']:.6g}")
    print(f"data_midpoint_v = {found['data_midpoint_v']:.6g}")
    print(f"* under data less held: {1000 * found['shift_v']:+.2f} mV")
    print(f"bias_shift_mv = {1000 * abs(found['shift_v']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
