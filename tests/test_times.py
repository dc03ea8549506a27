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


def test_a_run_without_its_time_fails(tmp_path):
    folder = tmp_path / "spec" / "eye25" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("no time here\n")
    with pytest.raises(ValueError):
        times.bench_times(tmp_path)
    assert times.main([str(tmp_path / "absent")]) == 1
