"""Analysis time of every bench run of a sign-off, from the rusage lines that the decks print."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def bench_times(folder):
    """{bench: (runs, seconds)} from each run folder's logs under spec/BENCH/POINT."""
    found = {}
    for point in sorted(Path(folder).glob("spec/*/*")):
        if not point.is_dir():
            continue
        seconds = [float(value) for log in point.glob("*.log") for value in LINE.findall(log.read_text(errors="replace"))]
        if not seconds:
            raise ValueError(f"{point}: no analysis time in its logs")
        runs, total = found.get(point.parent.name, (0, 0.0))
        found[point.parent.name] = (runs + 1, total + sum(seconds))
    if not found:
        raise ValueError(f"{folder}: no bench runs")
    return found


def main(argv=None):
    folder = (argv or sys.argv[1:] or ["build/signoff/rouvane"])[0]
    try:
        found = bench_times(folder)
    except ValueError as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<10} {'runs':>5} {'CPU minutes':>12}")
    for bench, (runs, seconds) in sorted(found.items()):
        print(f"{bench:<10} {runs:>5} {seconds / 60:>12.1f}")
    print(f"{'all':<10} {sum(r for r, _ in found.values()):>5} {sum(s for _, s in found.values()) / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
