import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post_bias_loop  # noqa: E402
from measure import MeasureError  # noqa: E402


def two_pole(f, gain, f1, f2, sign=1):
    s = 2j * np.pi * np.asarray(f, float)
    return sign * gain / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_margin(gain, f1, f2):
    """Closed form: |T| = 1 where (1 + w^2/w1^2)(1 + w^2/w2^2) = gain^2."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - gain**2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


F = np.logspace(3, 10, 561)


# PHASE MARGIN

@pytest.mark.parametrize("gain, f1, f2", [(1000, 1e4, 1e8), (100, 1e5, 2e7), (30, 1e6, 3e6)])
def test_margin_of_two_poles(gain, f1, f2):
    expected = two_pole_margin(gain, f1, f2)
    assert post_bias_loop.phase_margin(F, two_pole(F, gain, f1, f2)) == pytest.approx(expected, abs=0.5)


def test_margin_tells_fast_from_slow_second_pole():
    good = post_bias_loop.phase_margin(F, two_pole(F, 100, 1e5, 1e8))
    poor = post_bias_loop.phase_margin(F, two_pole(F, 100, 1e5, 1e6))
    assert good > 75 and poor < 30


def test_margin_takes_the_worst_crossing_in_either_order():
    f = np.logspace(3, 9, 7)
    magnitude_db = np.array([40, 10, -10, 10, -10, 10, -10])
    # the phase is read halfway between the points on either side of each crossing
    for phases, worst in (([0, -90, -100, -110, -120, -150, -170], 20),
                          ([0, -160, -170, -110, -100, -95, -90], 15)):
        t = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phases))
        assert post_bias_loop.phase_margin(f, t) == pytest.approx(worst, abs=1e-6)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        post_bias_loop.phase_margin(F, two_pole(F, 100, 1e5, 1e8, sign=-1))


def test_gain_below_one_fails():
    with pytest.raises(MeasureError):
        post_bias_loop.phase_margin(F, two_pole(F, 0.5, 1e5, 1e8))


def test_no_crossover_in_sweep_fails():
    with pytest.raises(MeasureError):
        post_bias_loop.phase_margin(F[:100], two_pole(F[:100], 1e4, 1e9, 1e10))


def test_loop_file(tmp_path):
    t_drv, t_out = two_pole(F, 100, 1e5, 1e8), two_pole(F, 300, 1e4, 1e7)
    rows = np.column_stack([F, t_drv.real, t_drv.imag, t_out.real, t_out.imag])
    np.savetxt(tmp_path / "loop.dat", rows)
    gains = post_bias_loop.loop_gains(tmp_path / "loop.dat")
    assert post_bias_loop.phase_margin(*gains["out"]) < post_bias_loop.phase_margin(*gains["drv"])


def test_break_check(tmp_path):
    path = tmp_path / "bias_op.dat"
    path.write_text("1.0 0.98 0.9793 0.99 0.9899\n")
    post_bias_loop.check_breaks(path)
    for text in ("1.0 0.98 0.0 0.99 0.9899\n", "1.0 0.98 0.9793 0.99 0.0\n", "1.0 0.98\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            post_bias_loop.check_breaks(path)


@pytest.mark.parametrize("text", ["", "1e3 1 0\n", "1e3 1 0 1 x\n"])
def test_loop_file_garbled(tmp_path, text):
    (tmp_path / "loop.dat").write_text(text)
    with pytest.raises(MeasureError):
        post_bias_loop.loop_gains(tmp_path / "loop.dat")


def test_main_fails_without_files(tmp_path):
    assert post_bias_loop.main(["post_bias_loop.py", str(tmp_path)]) != 0
