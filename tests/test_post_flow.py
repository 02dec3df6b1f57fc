import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_flow  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def flow_folder(folder, slow="sta_slow.rpt", fast="sta_fast.rpt", route=("route.log", "route_drc.rpt"),
                drc=("drc_clean.lyrdb", "drc_passed.log"), final="6_report.log"):
    """A run folder laid out as flow/run_flow.sh leaves it, from the named cases."""
    logs = folder / "logs" / post_flow.STAGE_FOLDER
    reports = folder / "reports" / post_flow.STAGE_FOLDER
    for path in (logs, reports, folder / "drc"):
        path.mkdir(parents=True)
    shutil.copy(CASES / slow, folder / "sta_slow.rpt")
    shutil.copy(CASES / fast, folder / "sta_fast.rpt")
    shutil.copy(CASES / route[0], logs / "5_2_route.log")
    shutil.copy(CASES / route[1], reports / "5_route_drc.rpt")
    shutil.copy(CASES / drc[0], folder / "drc" / "6_final_unapa28_seq_full.lyrdb")
    shutil.copy(CASES / drc[1], folder / "drc.log")
    if final:
        shutil.copy(CASES / final, logs / "6_report.log")
    return folder


def printed(folder, capsys):
    code = post_flow.main(["post_flow.py", str(folder)])
    out = capsys.readouterr().out
    return code, {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


# SLACKS

def test_known_slacks(tmp_path, capsys):
    code, found = printed(flow_folder(tmp_path), capsys)
    assert code == 0
    assert found["setup_slow_ns"] == pytest.approx(3.8724)
    assert found["hold_slow_ns"] == pytest.approx(0.3465)
    assert found["slack_slow_ns"] == pytest.approx(0.3465)
    assert found["slack_fast_ns"] == pytest.approx(0.0869)
    assert found["violations"] == 0


def test_worst_is_setup_when_setup_is_lower():
    setup, hold = post_flow.sta_slacks(CASES / "sta_setup_worse.rpt", "slow")
    assert (setup, hold) == (0.125, 0.41)


def test_worst_picked_in_both_orders(tmp_path, capsys):
    code, found = printed(flow_folder(tmp_path, slow="sta_setup_worse.rpt"), capsys)
    assert code == 0
    assert found["slack_slow_ns"] == pytest.approx(0.125)
    assert found["slack_fast_ns"] == pytest.approx(0.0869)


def test_negative_slack_stays_negative(tmp_path, capsys):
    code, found = printed(flow_folder(tmp_path, slow="sta_negative.rpt"), capsys)
    assert code == 0
    assert found["slack_slow_ns"] == pytest.approx(-0.215)


def test_corners_not_swapped(tmp_path):
    flow_folder(tmp_path, slow="sta_fast.rpt")
    with pytest.raises(MeasureError, match="corner fast"):
        post_flow.figures(tmp_path)


@pytest.mark.parametrize("case", ["sta_no_hold.rpt", "sta_garbled.rpt", "sta_unconstrained.rpt", "sta_untimed.rpt"])
def test_bad_timing_report_fails(tmp_path, capsys, case):
    code = post_flow.main(["post_flow.py", str(flow_folder(tmp_path, slow=case))])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""


# VIOLATIONS

def test_route_and_drc_counts_add(tmp_path, capsys):
    folder = flow_folder(tmp_path, route=("route_two.log", "route_two.rpt"), drc=("drc_three.lyrdb", "drc_failed.log"))
    code, found = printed(folder, capsys)
    assert code == 0
    assert (found["route_violations"], found["drc_violations"], found["violations"]) == (2, 3, 5)


def test_route_report_must_match_log():
    with pytest.raises(MeasureError, match="2 entries against 0"):
        post_flow.route_violations(CASES / "route.log", CASES / "route_two.rpt")


def test_garbled_route_count_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        post_flow.route_violations(CASES / "route_garbled.log", CASES / "route_two.rpt")


@pytest.mark.parametrize("case", [
    ("drc_no_items.lyrdb", "drc_passed.log"),
    ("drc_cut.lyrdb", "drc_passed.log"),
    ("drc_three.lyrdb", "drc_passed.log"),
    ("drc_clean.lyrdb", "drc_failed.log"),
    ("drc_clean.lyrdb", "drc_crashed.log"),
])
def test_bad_drc_run_fails(tmp_path, case):
    flow_folder(tmp_path, drc=case)
    with pytest.raises(MeasureError):
        post_flow.figures(tmp_path)


def test_missing_drc_database_fails(tmp_path):
    flow_folder(tmp_path)
    (tmp_path / "drc" / "6_final_unapa28_seq_full.lyrdb").unlink()
    with pytest.raises(MeasureError, match="found 0"):
        post_flow.figures(tmp_path)


# FLOW STATE

def test_stopped_flow_fails(tmp_path):
    flow_folder(tmp_path, final="6_report_stopped.log")
    with pytest.raises(MeasureError, match="stopped"):
        post_flow.figures(tmp_path)


def test_missing_final_log_fails(tmp_path):
    flow_folder(tmp_path, final=None)
    with pytest.raises(MeasureError, match="missing"):
        post_flow.figures(tmp_path)
