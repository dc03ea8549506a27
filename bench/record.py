"""Reading the waveform tables that the benches write with wrdata."""
import csv
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def load(path):
    """{column name: values} of a wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise RecordError(f"{path}: the first line names no columns after time")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 16 or table.shape[1] != len(names):
        raise RecordError(f"{path}: {len(lines) - 1} rows do not make a table of {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def values(path):
    """{row: [values]} of a signoff values.csv, every line of every row."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no values, the run failed")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                found.setdefault(line["row"], []).append(float(line["value"]))
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable line {line}") from None
    return found
