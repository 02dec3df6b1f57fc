import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_trip  # noqa: E402
from measure import MeasureError  # noqa: E402

VDDD = 1.2
RS = 260.0
TAP = {"lo": 2.1, "hi": 1.84}  # comparator input difference at zero replica current (V)


def sense(edge, replica):
    return TAP[edge] - RS * replica


def write_window(path, flip_stage, replica_ratio=4 / 12, edge="lo", span=0.02, rising=True, points=41):
    """A driver window like trip.sp writes, with the output stepping at flip_stage (A).

    The replica runs at replica_ratio of the stage current along the window.
    """
    stage = flip_stage * (1 + span * np.linspace(-1, 1, points))
    step = 0.5 * (1 + np.tanh((stage - flip_stage) / (flip_stage * 2e-4)))
    output = VDDD * (step if rising else 1 - step)
    replica = replica_ratio * stage
    columns = [stage, stage, stage, output, stage, np.full(points, VDDD), stage, replica, stage, sense(edge, replica)]
    np.savetxt(path, np.column_stack(columns))


def write_sweep(path, flips, replicas, points=41):
    """An output-stage sweep like trip.sp writes: stage current from 0.5 to 1.5 of its
    nominal 12 mA, and a replica current that meets replicas[edge] at flips[edge]."""
    added = np.linspace(-50e-6, 50e-6, points)
    stage = 12e-3 * (1 + 10 * added / 1e-3) + 2e-4 * (added / 50e-6) ** 2
    slope = (replicas["hi"] - replicas["lo"]) / (flips["hi"] - flips["lo"])
    replica = replicas["lo"] + slope * (stage - flips["lo"])
    columns = [added, stage, added, replica, added, sense("lo", replica), added, sense("hi", replica)]
    np.savetxt(path, np.column_stack(columns))


def write_all(folder, errors, ratio_err=1.0):
    """Run files whose flips sit errors[stage, edge] percent off the nominal edges, with
    the driver replica ratio_err percent above its share of the stage."""
    flips, replicas = {}, {}
    for edge in ("lo", "hi"):
        stage_edge = post_trip.EDGES["drv", edge][0]
        flip_stage = stage_edge * (1 + errors["drv", edge] / 100)
        ratio = 4 / 12 * (1 + ratio_err / 100)
        write_window(folder / f"trip_drv_{edge}.txt", flip_stage, ratio, edge)
        replicas[edge] = ratio * flip_stage
        flips[edge] = post_trip.EDGES["out", edge][0] * (1 + errors["out", edge] / 100)
    write_sweep(folder / "trip_out.txt", flips, replicas)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post_trip.main()
    return code, capsys.readouterr()


def test_flip_known_answer(tmp_path):
    path = tmp_path / "window.txt"
    write_window(path, 4.6e-3, replica_ratio=0.3)
    stage_at, replica_at, sense_at = post_trip.flip(path)
    assert stage_at == pytest.approx(4.6e-3, rel=1e-4)
    assert replica_at == pytest.approx(1.38e-3, rel=1e-4)
    assert sense_at == pytest.approx(2.1 - RS * 1.38e-3, abs=1e-4)


def test_flip_factor_of_two(tmp_path):
    path = tmp_path / "window.txt"
    write_window(path, 9.2e-3, span=0.6)
    assert post_trip.flip(path)[0] == pytest.approx(9.2e-3, rel=1e-4)


def test_flip_rejects_falling_output(tmp_path):
    path = tmp_path / "window.txt"
    write_window(path, 4.6e-3, rising=False)
    with pytest.raises(MeasureError):
        post_trip.flip(path)


def test_flip_rejects_reversed_sweep(tmp_path):
    path = tmp_path / "window.txt"
    write_window(path, 4.6e-3)
    data = np.loadtxt(path)[::-1]
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        post_trip.flip(path)


@pytest.mark.parametrize("level", [0.0, VDDD])
def test_flip_outside_window_fails(tmp_path, level):
    path = tmp_path / "window.txt"
    write_window(path, 4.6e-3)
    data = np.loadtxt(path)
    data[:, 3] = level
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        post_trip.flip(path)


def test_replica_out_of_range_fails(tmp_path):
    path = tmp_path / "window.txt"
    write_window(path, 4.6e-3, replica_ratio=-0.3)
    with pytest.raises(MeasureError):
        post_trip.flip(path)


@pytest.mark.parametrize("edge", ["lo", "hi"])
def test_reach_known_answer(tmp_path, edge):
    path = tmp_path / "trip_out.txt"
    flips = {"lo": 8.7e-3, "hi": 15.4e-3}
    replicas = {"lo": 1.46e-3, "hi": 2.55e-3}
    write_sweep(path, flips, replicas)
    stage_at, replica_at = post_trip.reach(path, edge, sense(edge, replicas[edge]))
    assert stage_at == pytest.approx(flips[edge], rel=1e-5)
    assert replica_at == pytest.approx(replicas[edge], rel=1e-5)


def test_reach_beyond_sweep_fails(tmp_path):
    path = tmp_path / "trip_out.txt"
    write_sweep(path, {"lo": 8.7e-3, "hi": 15.4e-3}, {"lo": 1.46e-3, "hi": 2.55e-3})
    with pytest.raises(MeasureError):
        post_trip.reach(path, "hi", sense("hi", 6e-3))


def test_reach_rejects_rising_sense(tmp_path):
    path = tmp_path / "trip_out.txt"
    write_sweep(path, {"lo": 8.7e-3, "hi": 15.4e-3}, {"lo": 1.46e-3, "hi": 2.55e-3})
    data = np.loadtxt(path)
    data[:, 5] = data[::-1, 5]
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        post_trip.reach(path, "lo", sense("lo", 1.46e-3))


@pytest.mark.parametrize("worst", [("drv", "lo"), ("out", "hi")])
def test_err_pct_is_worst_magnitude(tmp_path, monkeypatch, capsys, worst):
    errors = {key: 1.0 for key in post_trip.EDGES}
    errors[("out", "hi") if worst == ("drv", "lo") else ("drv", "lo")] = 4.0
    errors[worst] = -6.0
    write_all(tmp_path, errors)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out.out)
    assert found["err_pct"] == pytest.approx(6.0, abs=0.01)
    assert found[f"{worst[0]}_{worst[1]}_err_pct"] == pytest.approx(-6.0, abs=0.01)


def test_replica_and_comparator_split(tmp_path, monkeypatch, capsys):
    errors = {key: 2.0 for key in post_trip.EDGES}
    errors["out", "lo"] = -3.0
    write_all(tmp_path, errors)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out.out)
    assert found["drv_hi_stage_ma"] == pytest.approx(7.65, rel=1e-4)
    assert found["out_lo_stage_ma"] == pytest.approx(8.73, rel=1e-4)
    # the driver replica is 1 % above its share, and the output stage flips at the same replica current
    assert found["drv_lo_ratio_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["drv_lo_cmp_err_pct"] == pytest.approx(3.02, abs=0.01)
    assert found["out_lo_cmp_err_pct"] == pytest.approx(3.02, abs=0.01)
    assert found["out_lo_ratio_err_pct"] == pytest.approx(100 * (1.0302 / 0.97 - 1), abs=0.01)


@pytest.mark.parametrize("name", ["trip_out.txt", "trip_drv_lo.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_all(tmp_path, {key: 0.0 for key in post_trip.EDGES})
    (tmp_path / name).unlink()
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "err_pct" not in out.out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, {key: 0.0 for key in post_trip.EDGES})
    path = tmp_path / "trip_drv_hi.txt"
    path.write_text(path.read_text()[:-200] + "\nnot numbers here\n")
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "err_pct" not in out.out
