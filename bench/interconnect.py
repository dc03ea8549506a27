"""Interconnect sweep: eye, swing and bandwidth for each inductance between the output pads and the modulator."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import RecordError, values  # noqa: E402

# Figures read from each point's sign-off table, and the limits that every point is held to
FIGURES = {
    "swing": ("swing_vppd", "Vppd", 1.5, None),
    "eye": ("eye_ratio", "", 0.70, None),
    "eye_margin": ("eye_ratio", "", 0.85, None),
    "bandwidth": ("bw_ghz", "GHz", 18.0, None),
    "peaking": ("peaking_db", "dB", None, 3.5),
    "function": ("bit_errors", "bits", None, 0),
    "vce_cascode": ("vce_cascode_max", "V", None, 2.0),
    "vce_other": ("vce_other_max", "V", None, 1.6),
}
POINT = re.compile(r"(?P<corner>[a-z]+)_(?P<interconnect>\d+)_(?P<series>\d+)$")


class SweepError(Exception):
    pass


def point(folder):
    """(corner, interconnect pH, series coil pH) from a point folder's name."""
    found = POINT.match(Path(folder).name)
    if not found:
        raise SweepError(f"{folder}: not a sweep point (CORNER_INTERCONNECT_SERIES in pH)")
    return found["corner"], int(found["interconnect"]), int(found["series"])


def worst(folder):
    """{row: worst value} from a point's values.csv, the least for a minimum and the most for a maximum."""
    table = Path(folder) / "spec" / "values.csv"
    try:
        found = values(table)
    except RecordError as error:
        raise SweepError(str(error)) from None
    result = {}
    for row, (_, _, least, most) in FIGURES.items():
        if row not in found:
            raise SweepError(f"{table}: no row {row}")
        result[row] = min(found[row]) if least is not None else max(found[row])
    return result


def holds(row, value):
    _, _, least, most = FIGURES[row]
    return (least is None or value >= least) and (most is None or value <= most)


def table(points):
    """reStructuredText list table of every point, failed runs and missed rows marked."""
    columns = ["Corner", "Interconnect (pH)", "Series coil (pH)"] + [f"{row} ({FIGURES[row][1]})" if FIGURES[row][1] else row for row in FIGURES] + ["Every row holds"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(columns))
    for (corner, interconnect, series), result in sorted(points.items(), key=lambda item: (item[0][0], item[0][1], -item[0][2])):
        cells = [corner, str(interconnect), str(series)]
        if isinstance(result, str):
            cells += ["-"] * len(FIGURES) + [f"no: {result}"]
        else:
            cells += [f"{result[row]:.4g}" + ("" if holds(row, result[row]) else " (missed)") for row in FIGURES]
            cells.append("yes" if all(holds(row, result[row]) for row in FIGURES) else "no")
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sweep's folder, one subfolder a point")
    parser.add_argument("output", help="reStructuredText table to write")
    args = parser.parse_args(argv)
    folders = sorted(path for path in Path(args.folder).iterdir() if path.is_dir())
    if not folders:
        print(f"interconnect: no points under {args.folder}", file=sys.stderr)
        return 1
    points = {}
    for folder in folders:
        try:
            key = point(folder)
        except SweepError as error:
            print(f"interconnect: {error}", file=sys.stderr)
            return 1
        try:
            points[key] = worst(folder)
        except SweepError as error:
            points[key] = str(error).split(": ", 1)[-1]
    header = f".. Written by bench/interconnect.py from {args.folder}; do not edit.\n\n"
    Path(args.output).write_text(header + table(points))
    print(f"wrote {args.output}, {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
