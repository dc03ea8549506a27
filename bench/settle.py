"""Start-up time: the last moment any bias quantity of a run is more than 2 % from its final value."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import RecordError, load  # noqa: E402

BAND = 0.02
PREFIX = "settle__"


def settle_time(time, value, band=BAND):
    """The last time outside the band around the final value, or the start if never outside."""
    final = value[-1]
    if final == 0:
        raise RecordError("a bias quantity ends at zero, so it has no relative band")
    outside = np.flatnonzero(np.abs(value - final) > band * abs(final))
    if outside.size == 0:
        return float(time[0])
    settled = float(time[outside[-1] + 1])
    # A quantity that settles only in the last tenth gives no evidence that it stays.
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise RecordError("a bias quantity is still moving in the last tenth of the run")
    return settled


def slowest(columns):
    """The latest settle time over the settle__ columns, and the column that sets it."""
    times = [(settle_time(columns["time"], values), name[len(PREFIX):]) for name, values in columns.items() if name.startswith(PREFIX)]
    if not times:
        raise RecordError("the record has no settle__ column")
    return max(times)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata table with settle__ columns, relative to $SIGNOFF_DIR if set")
    args = parser.parse_args(argv)
    try:
        seconds, name = slowest(load(Path(os.environ.get("SIGNOFF_DIR", "."), args.record)))
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {seconds * 1e6:.6g}")
    print(f"* set by {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
