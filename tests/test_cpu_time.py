import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_time  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_seconds_per_corner_and_sample(tmp_path):
    make_run(tmp_path / "spec" / "trip" / "tt_sample_1", 100, 110)
    make_run(tmp_path / "spec" / "trip" / "tt_sample_2", 100, 130)
    make_run(tmp_path / "spec" / "osc" / "ss_hot", 50, 55)
    rows = cpu_time.table(tmp_path / "spec")
    assert rows == [("osc", "ss_hot", 1, 5, 5), ("trip", "tt", 2, 40, 30)]


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(SystemExit):
        cpu_time.table(tmp_path / "spec")


def test_no_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        cpu_time.table(tmp_path / "spec")
