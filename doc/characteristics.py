"""Electrical characteristics table of the datasheet, from a sign-off run's values.csv."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_ROWS = {"model_swing": "model", "model_agreement": "model against extracted core"}


class TableError(Exception):
    pass


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    text = tomllib.loads(config.read_text())
    found = []
    if "include" in text:
        found += rows(ROOT / text["include"])
    return found + text.get("spec", [])


def values(path):
    """{row: [(where, value)]} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                found.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except ValueError:
                raise TableError(f"{path}: {line['row']} has the value {line['value']!r}") from None
    return found


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def worst(pairs, row):
    """The pair that stands worst against the row's limit."""
    if "min" in row:
        return min(pairs, key=lambda pair: pair[1])
    return max(pairs, key=lambda pair: pair[1])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts)


def table(config, measured):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 8 8 8 8 14 8 16",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Worst at",
        "     - From",
    ]
    for row in rows(config):
        pairs = measured.get(row["name"])
        if not pairs:
            raise TableError(f"the run has no value of row {row['name']}")
        typical = [pair for pair in pairs if pair[0].split()[0] == "tt"]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines += [
            f"   * - {row['about']}{stretch}",
            f"     - {number(min(value for _, value in pairs))}",
            f"     - {number(worst(typical, row)[1]) if typical else '-'}",
            f"     - {number(max(value for _, value in pairs))}",
            f"     - {row.get('unit', '')}",
            f"     - {limit(row)}",
            f"     - {worst(pairs, row)[0]}",
            f"     - {MODEL_ROWS.get(row['name'], 'extracted core')}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("output", help="the .rst table to write")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "rouvane.toml"))
    args = parser.parse_args(argv)
    try:
        text = table(Path(args.config), values(args.values))
    except (TableError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    header = f".. Written by doc/characteristics.py from {args.values}; do not edit.\n\n"
    Path(args.output).write_text(header + text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
