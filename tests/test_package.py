import pytest

import package
from record import RecordError

HEADER = "row,where,value,unit,netlist\n"


def write_point(folder, name, ripples, ratios):
    table = folder / name / "spec" / "values.csv"
    table.parent.mkdir(parents=True)
    lines = [f"rail_ripple,fast,{ripple},mV,extracted" for ripple in ripples]
    lines += [f"eye_margin,fast,{ratio},,extracted" for ratio in ratios]
    table.write_text(HEADER + "\n".join(lines) + "\n")
    return folder / name


def test_point_takes_the_worst_of_both_polarities(tmp_path):
    assert package.point(write_point(tmp_path, "300", [61.0, 72.5], [0.88, 0.86])) == (300.0, 72.5, 0.86)
    assert package.point(write_point(tmp_path, "450", [72.5, 61.0], [0.86, 0.88])) == (450.0, 72.5, 0.86)


def test_least_holding_interpolates_between_points():
    points = [(600.0, 40.0, 0.9), (300.0, 60.0, 0.9), (150.0, 80.0, 0.9)]
    assert package.least_holding(points) == pytest.approx(450.0)
    assert package.least_holding([(150.0, 80.0, 0.9), (300.0, 70.0, 0.9)]) is None
    assert package.least_holding([(150.0, 45.0, 0.9)]) == 150.0


def test_missing_and_garbled_points_fail(tmp_path):
    with pytest.raises(RecordError):
        package.point(tmp_path / "150")
    (tmp_path / "nokit").mkdir()
    with pytest.raises(RecordError):
        package.point(tmp_path / "nokit")
    folder = write_point(tmp_path, "600", [40.0], [0.9])
    (folder / "spec" / "values.csv").write_text(HEADER + "rail_ripple,fast,lots,mV,extracted\n")
    with pytest.raises(RecordError):
        package.point(folder)


def test_main_writes_the_table(tmp_path):
    write_point(tmp_path, "150", [80.0, 78.0], [0.88, 0.89])
    write_point(tmp_path, "600", [40.0, 41.0], [0.9, 0.91])
    output = tmp_path / "package.rst"
    assert package.main([str(tmp_path), str(output)]) == 0
    assert "   * - 150\n     - 80.0\n     - 0.880" in output.read_text()
