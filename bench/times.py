"""CPU time of every bench run and layout step of one or more sign-off runs.

ngspice's reset zeroes its analysis time, so the decks print it before each
reset and at the end, and every figure in a run's logs is summed."""
import json
import re
import sys
from pathlib import Path

LINE = re.compile(r"Total analysis time \(seconds\) = (\S+)")
LAYOUT_STEPS = ("drc", "lvs", "pex")


def bench_times(folder):
    """{bench: (runs, seconds)} from each run folder's logs under spec/BENCH/POINT."""
    found = {}
    for point in sorted(Path(folder).glob("spec/*/*")):
        if not point.is_dir():
            continue
        seconds = [float(value) for log in point.rglob("*.log") for value in LINE.findall(log.read_text(errors="replace"))]
        if not seconds:
            raise ValueError(f"{point}: no analysis time in its logs")
        runs, total = found.get(point.parent.name, (0, 0.0))
        found[point.parent.name] = (runs + 1, total + sum(seconds))
    if not found:
        raise ValueError(f"{folder}: no bench runs")
    return found


def layout_times(folder):
    """{'CONFIG STEP': (1, seconds)} of the DRC, LVS and extraction that report.json records."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise ValueError(f"{report}: no such report")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {f"{Path(folder).name} {step}": (1, float(checks[step]["seconds"])) for step in LAYOUT_STEPS if step in checks}
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{report}: unreadable ({error})") from None


def main(argv=None):
    folders = argv or sys.argv[1:] or ["build/signoff/rouvane"]
    found = {}
    try:
        for folder in folders:
            found.update(bench_times(folder))
            found.update(layout_times(folder))
    except ValueError as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    print(f"{'step':<16} {'runs':>5} {'CPU minutes':>12}")
    for step, (runs, seconds) in sorted(found.items()):
        print(f"{step:<16} {runs:>5} {seconds / 60:>12.1f}")
    print(f"{'all':<16} {sum(r for r, _ in found.values()):>5} {sum(s for _, s in found.values()) / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
