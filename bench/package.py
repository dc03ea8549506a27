"""Package capacitor sweep: ripple of the rail difference and the eye with a capacitor across the load rail pins."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import RecordError, values  # noqa: E402

RIPPLE_MV = 50.0
EYE_MARGIN = 0.85


def point(folder):
    """(capacitance in pF, worst ripple in mV, least eye ratio) of one point's sign-off table."""
    try:
        capacitance = float(Path(folder).name)
    except ValueError:
        raise RecordError(f"{folder}: not a sweep point (its name is the capacitance in pF)") from None
    found = values(Path(folder) / "spec" / "values.csv")
    for row in ("rail_ripple", "eye_margin"):
        if row not in found:
            raise RecordError(f"{folder}: no row {row}")
    return capacitance, max(found["rail_ripple"]), min(found["eye_margin"])


def least_holding(points):
    """The smallest capacitance whose ripple holds 50 mV, by linear interpolation between points; None if none does."""
    ordered = sorted(points)
    for (low_c, low_ripple, _), (high_c, high_ripple, _) in zip(ordered, ordered[1:]):
        if low_ripple > RIPPLE_MV >= high_ripple:
            return low_c + (high_c - low_c) * (low_ripple - RIPPLE_MV) / (low_ripple - high_ripple)
    if ordered and ordered[0][1] <= RIPPLE_MV:
        return ordered[0][0]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sweep's folder, one subfolder a point named by its capacitance in pF")
    parser.add_argument("output", help="reStructuredText table to write")
    args = parser.parse_args(argv)
    try:
        points = [point(path) for path in sorted(Path(args.folder).iterdir()) if path.is_dir()]
    except (RecordError, OSError) as error:
        print(f"package: {error}", file=sys.stderr)
        return 1
    if not points:
        print(f"package: no points under {args.folder}", file=sys.stderr)
        return 1
    lines = [f".. Written by bench/package.py from {args.folder}; do not edit.", "", ".. list-table::",
             "   :header-rows: 1", "", "   * - Across the pins (pF)\n     - Ripple (mV)\n     - Eye ratio"]
    for capacitance, ripple, ratio in sorted(points):
        lines.append(f"   * - {capacitance:g}\n     - {ripple:.1f}\n     - {ratio:.3f}")
    least = least_holding(points)
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.output}; " + (f"{least:.0f} pF holds {RIPPLE_MV:g} mV" if least is not None
                                      else f"no point holds {RIPPLE_MV:g} mV"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
