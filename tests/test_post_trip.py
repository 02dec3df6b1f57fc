import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_trip  # noqa: E402
from measure import MeasureError  # noqa: E402

VDDD = 1.2


def write_sweep(path, flip_stage, span=0.02, rising=True, points=101):
    """A fine sweep like trip.sp writes, with the output stepping at flip_stage (A)."""
    sweep = np.linspace(-1e-6, 1e-6, points)
    stage = flip_stage * (1 + span * np.linspace(-1, 1, points))
    step = 0.5 * (1 + np.tanh((stage - flip_stage) / (flip_stage * 2e-4)))
    output = VDDD * (step if rising else 1 - step)
    columns = [sweep, stage, sweep, output, sweep, np.full(points, VDDD)]
    np.savetxt(path, np.column_stack(columns))


def write_replica(path, current):
    """The operating point that trip.sp writes at a flip: scale and replica current."""
    np.savetxt(path, [[4.7e-3, current]])


def write_all(folder, errors):
    for (stage, edge), (stage_edge, _) in post_trip.EDGES.items():
        flip_stage = stage_edge * (1 + errors[stage, edge] / 100)
        units = 12 if stage == "drv" else 24
        write_sweep(folder / f"trip_{stage}_{edge}.txt", flip_stage)
        write_replica(folder / f"trip_{stage}_{edge}_replica.txt", flip_stage * 4 / units * 1.01)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post_trip.main()
    return code, capsys.readouterr()


def test_flip_known_answer(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 4.6e-3)
    assert post_trip.flip(path) == pytest.approx(4.6e-3, rel=1e-4)


def test_flip_factor_of_two(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 9.2e-3, span=0.6)
    assert post_trip.flip(path) == pytest.approx(9.2e-3, rel=1e-4)


def test_flip_rejects_falling_output(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 4.6e-3, rising=False)
    with pytest.raises(MeasureError):
        post_trip.flip(path)


def test_flip_rejects_reversed_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 4.6e-3)
    data = np.loadtxt(path)[::-1]
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        post_trip.flip(path)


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
    write_all(tmp_path, errors)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    found = figures(out.out)
    assert found["drv_hi_stage_ma"] == pytest.approx(7.65, rel=1e-4)
    assert found["out_lo_stage_ma"] == pytest.approx(9.18, rel=1e-4)
    # the files carry a replica 1 % above its share of the stage
    assert found["out_lo_ratio_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["out_lo_cmp_err_pct"] == pytest.approx(3.02, abs=0.01)


@pytest.mark.parametrize("name", ["trip_out_hi.txt", "trip_drv_lo_replica.txt"])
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


def test_flat_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 4.6e-3)
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        post_trip.flip(path)



def test_replica_of_two_points_fails(tmp_path):
    path = tmp_path / "replica.txt"
    np.savetxt(path, [[1.0, 1.5e-3], [2.0, 1.6e-3]])
    with pytest.raises(MeasureError):
        post_trip.replica_at_flip(path)
