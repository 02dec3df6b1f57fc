import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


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
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    gain = float(result.stdout.split("=")[1])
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
