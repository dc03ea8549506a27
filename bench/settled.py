"""Swing and eye ratio of each PRBS7 period of the long settle25 records, and the settled figures."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
from eye import measure  # noqa: E402
from record import RecordError, load  # noqa: E402

PERIOD_BITS = 127


def periods(time, value, rate_gbps, count):
    """(swing, eye ratio) of each whole pattern period after the holds, each aligned on its own."""
    bit = 1e-9 / rate_gbps
    figures = []
    for index in range(count):
        start = prbs.START_NS * 1e-9 + index * PERIOD_BITS * bit
        # PRBS7 repeats every period, so each period is the pattern itself
        found = measure(time, value, prbs.pattern(1), rate_gbps, start)
        figures.append((found["swing_vppd"], found["eye_ratio"]))
    return figures


def settling(figures):
    """The first period whose swing is within 0.5% of the last period's."""
    last = figures[-1][0]
    for index, (swing, _) in enumerate(figures):
        if all(abs(later - last) <= 0.005 * last for later, _ in figures[index:]):
            return index
    return len(figures) - 1


def table(records, rate_gbps):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner\n     - Polarity\n     - Period\n     - Ends at (ns)\n     - Swing (Vppd)\n     - Eye ratio"]
    summary = {}
    for (corner, polarity), figures in sorted(records.items()):
        for index, (swing, ratio) in enumerate(figures):
            end = prbs.START_NS + (index + 1) * PERIOD_BITS / rate_gbps
            lines.append(f"   * - {corner}\n     - {polarity}\n     - {index + 1}\n     - {end:.1f}\n"
                         f"     - {swing:.4f}\n     - {ratio:.3f}")
        summary[(corner, polarity)] = (figures[0], figures[-1], settling(figures))
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="one subfolder a corner, each a signoff sim of settle25")
    parser.add_argument("output", help="reStructuredText table to write")
    parser.add_argument("--rate", type=float, default=25.0)
    parser.add_argument("--periods", type=int, default=8)
    args = parser.parse_args(argv)
    records = {}
    try:
        for corner_folder in sorted(path for path in Path(args.folder).iterdir() if path.is_dir()):
            corner = corner_folder.name
            for polarity in (0, 1):
                path = corner_folder / "spec" / "settle25" / corner / f"settle25_pol{polarity}"
                columns = load(path)
                if "vdiff" not in columns:
                    raise RecordError(f"{path}: no vdiff column")
                records[(corner, polarity)] = periods(columns["time"], columns["vdiff"], args.rate, args.periods)
    except (RecordError, OSError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    if not records:
        print(f"settled: no records under {args.folder}", file=sys.stderr)
        return 1
    text, summary = table(records, args.rate)
    header = f".. Written by bench/settled.py from {args.folder}; do not edit.\n\n"
    Path(args.output).write_text(header + text)
    for (corner, polarity), (first, last, settled) in summary.items():
        print(f"{corner} pol {polarity}: swing {first[0]:.4f} to {last[0]:.4f} Vppd, eye ratio {first[1]:.3f} to "
              f"{last[1]:.3f}, within 0.5% of the last period from period {settled + 1}")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
