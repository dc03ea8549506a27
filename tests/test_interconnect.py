import pytest

import interconnect

ROWS = {
    "swing": (1.62, 1.71),
    "eye": (0.86, 0.91),
    "eye_margin": (0.86, 0.91),
    "bandwidth": (18.4, 18.9),
    "peaking": (1.2, 2.9),
    "function": (0, 0),
    "vce_cascode": (1.50, 1.57),
    "vce_other": (1.41, 1.43),
}


def write_point(folder, name, rows, order=1):
    table = folder / name / "spec" / "values.csv"
    table.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row, values in rows.items():
        for value in values[::order]:
            lines.append(f"{row},slow,{value},,layout")
    table.write_text("\n".join(lines) + "\n")
    return folder / name


def test_point_names_give_the_corner_and_both_inductances():
    assert interconnect.point("build/interconnect/fast_200_25") == ("fast", 200, 25)
    with pytest.raises(interconnect.SweepError):
        interconnect.point("build/interconnect/fast_200")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_for_a_minimum_and_the_most_for_a_maximum(tmp_path, order):
    result = interconnect.worst(write_point(tmp_path, "slow_100_125", ROWS, order))
    assert result["swing"] == pytest.approx(1.62)
    assert result["bandwidth"] == pytest.approx(18.4)
    assert result["peaking"] == pytest.approx(2.9)
    assert result["vce_cascode"] == pytest.approx(1.57)


def test_a_point_without_values_or_with_a_garbled_line_fails(tmp_path):
    with pytest.raises(interconnect.SweepError):
        interconnect.worst(tmp_path / "slow_0_225")
    folder = write_point(tmp_path, "slow_0_225", ROWS)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nswing,slow,lots,,layout\n")
    with pytest.raises(interconnect.SweepError):
        interconnect.worst(folder)


def test_a_missing_row_fails(tmp_path):
    rows = {row: values for row, values in ROWS.items() if row != "bandwidth"}
    with pytest.raises(interconnect.SweepError):
        interconnect.worst(write_point(tmp_path, "slow_0_225", rows))


def test_table_marks_missed_rows_and_failed_runs(tmp_path):
    good = interconnect.worst(write_point(tmp_path, "slow_0_225", ROWS))
    narrow = dict(ROWS, eye_margin=(0.69, 0.80), eye=(0.69, 0.80))
    missed = interconnect.worst(write_point(tmp_path, "fast_300_225", narrow))
    text = interconnect.table({("slow", 0, 225): good, ("fast", 300, 225): missed, ("fast", 300, 25): "the run failed"})
    rows = text.split("   * - ")[1:]
    assert len(rows) == 4
    fast_kept = next(row for row in rows if row.startswith("fast\n     - 300\n     - 225"))
    assert "0.69 (missed)" in fast_kept and fast_kept.rstrip().endswith("no")
    assert "no: the run failed" in text
    slow = next(row for row in rows if row.startswith("slow"))
    assert slow.rstrip().endswith("yes") and "(missed)" not in slow
