import json

import pytest

import times


def test_times_add_up_per_bench(tmp_path):
    for bench, point, seconds in (("eye25", "tt", 60.0), ("eye25", "slow", 90.0), ("ac", "tt", 3.0)):
        folder = tmp_path / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"stuff\nTotal analysis time (seconds) = {seconds}\n")
    found = times.bench_times(tmp_path)
    assert found["eye25"] == (2, pytest.approx(150.0))
    assert found["ac"] == (1, pytest.approx(3.0))


def test_every_figure_and_nested_log_counts(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    (folder / "blocks").mkdir(parents=True)
    (folder / "eye.log").write_text("Total analysis time (seconds) = 0\nTotal analysis time (seconds) = 40\nTotal analysis time (seconds) = 20\n")
    (folder / "blocks" / "blocks.log").write_text("Total analysis time (seconds) = 7.5\n")
    assert times.bench_times(tmp_path)["model"] == (1, pytest.approx(67.5))


def test_a_run_without_its_time_fails(tmp_path):
    folder = tmp_path / "spec" / "eye25" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("no time here\n")
    with pytest.raises(ValueError):
        times.bench_times(tmp_path)
    assert times.main([str(tmp_path / "absent")]) == 1


def report(folder, checks):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": checks}))


def test_layout_steps_come_from_the_report(tmp_path):
    folder = tmp_path / "outstage"
    report(folder, {"lock": {"seconds": 0.1}, "drc": {"seconds": 16.0}, "lvs": {"seconds": 1.5}, "pex": {"seconds": 0.9}})
    found = times.layout_times(folder)
    assert found == {"outstage drc": (1, 16.0), "outstage lvs": (1, 1.5), "outstage pex": (1, 0.9)}


def test_a_folder_without_layout_steps_gives_none(tmp_path):
    report(tmp_path / "rouvane", {"lock": {"seconds": 0.1}, "spec": {"seconds": 900.0}})
    assert times.layout_times(tmp_path / "rouvane") == {}


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(ValueError):
        times.layout_times(tmp_path / "absent")
    report(tmp_path / "garbled", {"drc": {"time": 3}})
    with pytest.raises(ValueError):
        times.layout_times(tmp_path / "garbled")
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "report.json").write_text("{not json")
    with pytest.raises(ValueError):
        times.layout_times(tmp_path / "broken")
