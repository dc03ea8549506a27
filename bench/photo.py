"""Swing lost to the photocurrent: the eye swing with it against the swing without it."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402
from record import RecordError, load  # noqa: E402


def swing(path, rate_gbps):
    columns = load(path)
    if "vdiff" not in columns:
        raise RecordError(f"{path}: no vdiff column")
    return eye.measure(columns["time"], columns["vdiff"], prbs.pattern(), rate_gbps, prbs.START_NS * 1e-9)["swing_vppd"]


def loss_pct(with_photo, without_photo):
    if without_photo <= 0:
        raise RecordError("the swing without photocurrent is not positive")
    return 100 * (1 - with_photo / without_photo)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("with_photo", help="record with the photocurrent, relative to $SIGNOFF_DIR if set")
    parser.add_argument("without_photo", help="record without it")
    parser.add_argument("--rate", type=float, default=25)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        swings = [swing(folder / name, args.rate) for name in (args.with_photo, args.without_photo)]
        loss = loss_pct(*swings)
    except RecordError as error:
        print(f"photo: {error}", file=sys.stderr)
        return 1
    print(f"swing_with_vppd = {swings[0]:.6g}")
    print(f"swing_without_vppd = {swings[1]:.6g}")
    print(f"swing_loss_pct = {loss:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
