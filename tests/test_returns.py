import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import returns  # noqa: E402

BALUN = """.subckt balun_out p n pct ant {ret}
lp1 p pct 300p
lp2 pct n 300p
ls ant {ret} 200p
k1 lp1 ls 0.5
k2 lp2 ls -0.5
cg1 p {ret} 10f
cg2 n {ret} 10f
.ends balun_out
"""
CHOKE = """.subckt ct_feed ct vcc {ret}
l1 ct vcc 1n
cg ct {ret} 10f
.ends ct_feed
"""
LINE = """.subckt le_line e_p e_n {ret}
lp e_p {ret} 90p
ln e_n {ret} 90p
cp e_p {ret} 5f
cn e_n {ret} 5f
.ends le_line
"""


def models(root, ret):
    passives = root / "passives"
    (passives / "fitted").mkdir(parents=True)
    (passives / "fitted" / "balun_out.spice").write_text(BALUN.format(ret=ret))
    (passives / "fitted" / "ct_feed.spice").write_text(CHOKE.format(ret=ret))
    (passives / "fitted" / "le_line.spice").write_text(LINE.format(ret=ret))


def sweep(folder, pair, delta):
    frequency = np.linspace(48.5e9, 59e9, 5)
    base = 3 - 4j + 0 * frequency
    for name, value in (("1p", base), ("21p", base + delta(frequency))):
        rows = np.column_stack([frequency, value.real, value.imag])
        np.savetxt(folder / f"returns_{pair}_{name}.dat", rows)


def expected(frequency):
    return 1j * 2 * np.pi * frequency * returns.STEP * returns.DRIVE


# KNOWN ANSWERS

def test_ring_return_reaches(tmp_path):
    models(tmp_path, "ring")
    returns.run(tmp_path, tmp_path / "run")
    notes, figures = returns.reduce(tmp_path / "run")
    assert figures["col_ratio_error"] < 1e-3
    assert figures["emi_ratio_error"] < 1e-3
    assert returns.verdict(figures)


def test_return_named_gnd_is_caught(tmp_path):
    models(tmp_path, "gnd")
    returns.run(tmp_path, tmp_path / "run")
    notes, figures = returns.reduce(tmp_path / "run")
    assert figures["emi_ratio_error"] > 0.99
    assert not returns.verdict(figures)


@pytest.mark.parametrize("scale, error", [(1.0, 0.0), (2.0, 1.0), (0.5, 0.5), (-1.0, 2.0)])
def test_ratio_of_a_known_change(tmp_path, scale, error):
    for pair in returns.PAIRS:
        sweep(tmp_path, pair, lambda f: scale * expected(f))
    notes, figures = returns.reduce(tmp_path)
    assert figures["col_ratio_error"] == pytest.approx(error, abs=1e-9)
    assert returns.verdict(figures) == (error == 0.0)


@pytest.mark.parametrize("at, shown", [(0, "48.50 GHz"), (-1, "59.00 GHz")])
def test_worst_point_is_taken(tmp_path, at, shown):
    def delta(f):
        factor = np.where(np.abs(f - f[at]) < 1, 1.03, 1.0)
        factor[len(f) // 2] = 1.01
        return expected(f) * factor

    sweep(tmp_path, "col", delta)
    sweep(tmp_path, "emi", expected)
    notes, figures = returns.reduce(tmp_path)
    assert figures["col_ratio_error"] == pytest.approx(0.03)
    assert shown in notes[0]
    assert not returns.verdict(figures)


@pytest.mark.parametrize("bad", returns.PAIRS)
def test_either_pair_fails_the_verdict(tmp_path, bad):
    for pair in returns.PAIRS:
        sweep(tmp_path, pair, (lambda f: 1.02 * expected(f)) if pair == bad else expected)
    notes, figures = returns.reduce(tmp_path)
    assert figures[f"{bad}_ratio_error"] == pytest.approx(0.02)
    assert not returns.verdict(figures)


# BAD INPUT

def test_missing_sweep_fails(tmp_path):
    sweep(tmp_path, "col", expected)
    with pytest.raises(measure.MeasureError):
        returns.reduce(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    for pair in returns.PAIRS:
        sweep(tmp_path, pair, expected)
    (tmp_path / "returns_emi_21p.dat").write_text("4.85e10 1.0 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        returns.reduce(tmp_path)


def test_sweeps_of_other_frequencies_fail(tmp_path):
    for pair in returns.PAIRS:
        sweep(tmp_path, pair, expected)
    rows = np.loadtxt(tmp_path / "returns_col_21p.dat")
    rows[:, 0] *= 1.01
    np.savetxt(tmp_path / "returns_col_21p.dat", rows)
    with pytest.raises(measure.MeasureError):
        returns.reduce(tmp_path)
