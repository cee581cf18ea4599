import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import bench_times  # noqa: E402


def run_folder(path, start, end):
    path.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.log", end)):
        (path / name).write_text("x")
        os.utime(path / name, (stamp, stamp))


def test_runs_grouped_by_bench(tmp_path):
    run_folder(tmp_path / "spec" / "model" / "tt_sample_1", 1000, 1090)
    run_folder(tmp_path / "spec" / "model" / "tt_sample_2", 2000, 2030)
    run_folder(tmp_path / "spec" / "settle" / "slow", 500, 800)
    times = bench_times.bench_times(tmp_path)
    assert times["spec/model"] == (2, pytest.approx(120))
    assert times["spec/settle"] == (1, pytest.approx(300))


def test_no_runs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_lone_file_fails(tmp_path):
    folder = tmp_path / "spec" / "levels" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_fault_folder_not_counted_twice(tmp_path):
    run_folder(tmp_path / "faults" / "slip", 100, 500)
    run_folder(tmp_path / "faults" / "slip" / "run" / "spec" / "settle" / "slow", 150, 450)
    times = bench_times.bench_times(tmp_path)
    assert "faults" not in times
    assert times["faults/slip/run/spec/settle"] == (1, pytest.approx(300))
