import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post_top  # noqa: E402
from measure import MeasureError  # noqa: E402


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post_top.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def write_window(path, out_peak, source_peak):
    f0 = 28e9
    t = np.linspace(0, 2e-9, 8001)
    out = out_peak * np.sin(2 * np.pi * f0 * t + 0.4)
    side = source_peak / 2 * np.sin(2 * np.pi * f0 * t)
    rows = np.column_stack([t, out, t, side, t, -side])
    np.savetxt(path, rows)


def test_gain_known_answer(tmp_path):
    # 10 mV differential open circuit behind 100 ohm: 125 nW available.
    # 67 mV peak into 50 ohm: 44.9 uW, so 25.56 dB.
    write_window(tmp_path / "top_rf.txt", 0.067, 0.010)
    gain = post_top.gain(tmp_path)
    expected = 10 * math.log10((0.067 ** 2 / 100) / (0.010 ** 2 / 800))
    assert gain == pytest.approx(expected, abs=0.02)


def test_missing_window_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gain28_db" not in result.stdout


def test_garbled_window_fails(tmp_path):
    (tmp_path / "top_rf.txt").write_text("0 1 0 2 0\n")
    result = run_post(tmp_path)
    assert result.returncode != 0


# TURN-ON


def turn_on_waves(delays_ns, taus_ns, stop_ns=300.0):
    """tx_en rising at 50 ns, and stage currents that rise exponentially after a delay."""
    t = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 10) + 1)
    tx_en = np.clip((t - 50e-9) / 0.1e-9, 0, 1) * 1.2
    currents = []
    for delay, tau in zip(delays_ns, taus_ns):
        age = np.clip(t - (50 + delay) * 1e-9, 0, None)
        currents.append(5e-4 * (1 - np.exp(-age / (tau * 1e-9))))
    return t, tx_en, currents


@pytest.mark.parametrize("taus", [(5.0, 10.0), (10.0, 5.0)])
def test_turn_on_takes_the_slower_stage(taus):
    t, tx_en, currents = turn_on_waves((8.0, 8.0), taus)
    # the edge crosses half of 1.2 V at 50.05 ns
    expected = 8.0 + 10.0 * math.log(100) - 0.05
    assert post_top.turn_on_ns(t, tx_en, currents) == pytest.approx(expected, abs=0.1)


def test_turn_on_counts_from_the_edge():
    t, tx_en, currents = turn_on_waves((20.0, 3.0), (4.0, 4.0))
    assert post_top.turn_on_ns(t, tx_en, currents) == pytest.approx(20.0 + 4.0 * math.log(100) - 0.05, abs=0.1)


@pytest.mark.parametrize("case", ["unsettled", "no_edge", "off", "short"])
def test_turn_on_rejects_bad_runs(case):
    t, tx_en, currents = turn_on_waves((8.0, 8.0), (5.0, 5.0))
    if case == "unsettled":
        t, tx_en, currents = turn_on_waves((8.0, 8.0), (5.0, 80.0))
    elif case == "no_edge":
        tx_en = np.zeros_like(t)
    elif case == "off":
        currents[1] = np.zeros_like(t)
    else:
        currents[0] = currents[0][:-1]
    with pytest.raises(MeasureError):
        post_top.turn_on_ns(t, tx_en, currents)


def write_turn_on(path, t, tx_en, currents):
    np.savetxt(path, np.column_stack([t, tx_en, t, currents[0], t, currents[1]]))


def test_figures_known_answer(tmp_path):
    write_window(tmp_path / "top_rf.txt", 0.067, 0.010)
    write_turn_on(tmp_path / "top_on.txt", *turn_on_waves((8.0, 8.0), (5.0, 5.0)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["tx_on_ns"]) == pytest.approx(8.0 + 5.0 * math.log(100) - 0.05, abs=0.1)


def test_missing_turn_on_fails(tmp_path):
    write_window(tmp_path / "top_rf.txt", 0.067, 0.010)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
