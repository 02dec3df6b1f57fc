import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loadpull  # noqa: E402
from measure import MeasureError  # noqa: E402

OMEGA = 2 * math.pi * 28e9

# two sections a side, a short common return, as the fitted model
SERIES = """* fitted le_line
.subckt le_line e_p e_n ring
lp1 e_p xp1 30p
rp1 xp1 mp 0.05 tc1=3.8e-3      ; a comment
lp2 mp ret 30p
ln1 e_n xn1 30p
rn1 xn1 mn 0.05 tc1=3.8e-3
ln2 mn ret 30p
lr ret ring 10p
.ends le_line
"""

LOADED = SERIES.replace(".ends", "cmp mp ring 50f\ncmn mn ring 50f\n.ends")


def value(text, name):
    match = re.search(rf"(?m)^{name} \S+ \S+ ([\d.e+-]+)([pf]?)", text)
    return float(match[1]) * {"": 1, "p": 1e-12, "f": 1e-15}[match[2]]


def parallel(first, second):
    return first * second / (first + second)


# INDUCTANCE OF THE MODEL

def test_series_line_known_answer():
    # the open side carries no current, so only the driven side and the return count
    assert loadpull.line_inductance_ph(SERIES) == pytest.approx(70.0, rel=1e-9)


def test_loaded_line_known_answer():
    line, cap = 30e-12, 50e-15
    ground = 1 / (1j * OMEGA * cap)
    open_side = 1j * OMEGA * line + ground
    ret = parallel(1j * OMEGA * 10e-12, open_side)
    z = 1j * OMEGA * line + 0.05 + parallel(ground, 1j * OMEGA * line + ret)
    assert loadpull.line_inductance_ph(LOADED) == pytest.approx(z.imag / OMEGA * 1e12, rel=1e-9)
    assert loadpull.line_inductance_ph(LOADED) > 70.0


def test_lossy_branch_known_answer():
    # 3.5186 ohm equals w * 20 pH at 28 GHz, so the branch adds 10 pH
    text = SERIES.replace("lr ret ring 10p", "lr ret yr 10p\nrar yr ring 3.5186\nlar yr ring 20p")
    assert loadpull.line_inductance_ph(text) == pytest.approx(80.0, rel=1e-3)


@pytest.mark.parametrize("text", [
    SERIES.replace(".subckt le_line", ".subckt le_wire"),
    SERIES.replace("e_p e_n ring", "e_p e_n"),
    "\n".join(line.replace("l", "r", 1) if line.startswith("l") else line for line in SERIES.split("\n")),
    SERIES.replace("lr ret ring 10p", "lr ret ring 10p\nkpn lp1 ln1 0.1"),
    SERIES.replace("lp2 mp ret 30p", "lp2 mp ret 3x0p"),
    SERIES.replace("lp2 mp ret 30p", "lp2 mp ret 0"),
    SERIES.replace("lr ret ring 10p", "lr ret island 10p"),
    SERIES.replace("ln2 mn ret 30p", "ln2 mn ret 60p"),
], ids=["no subcircuit", "two ports", "no inductor", "coupling", "garbled value", "zero value", "no return",
        "unequal sides"])
def test_model_without_its_elements_fails(text):
    with pytest.raises(MeasureError):
        loadpull.line_inductance_ph(text)


# SCALED LINE

def test_scaled_line_reads_back_within_one_percent():
    original = loadpull.FITTED.read_text()
    fitted = loadpull.line_inductance_ph(original)
    for step in (-30, 30):
        text, present, scale = loadpull.le_line(fitted + step)
        assert present == pytest.approx(fitted)
        assert loadpull.line_inductance_ph(text) == pytest.approx(fitted + step, rel=0.01)
        assert (scale < 1) == (step < 0)
        for name in ("lp1", "rp1", "rap1", "lap1", "cmp", "lr"):
            assert value(text, name) == pytest.approx(scale * value(original, name), rel=1e-5)
        assert text.count("tc1=3.8e-3") == original.count("tc1=3.8e-3")


def test_fitted_value_keeps_the_model():
    original = loadpull.FITTED.read_text()
    text, present, scale = loadpull.le_line(loadpull.line_inductance_ph(original))
    assert scale == 1.0
    assert all(value(text, name) == value(original, name) for name in ("lp1", "rn2", "lar", "ccm"))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_the_scale_is_caught(tmp_path, factor):
    (tmp_path / "le_line.spice").write_text(LOADED)
    text, _, scale = loadpull.le_line(100.0, tmp_path / "le_line.spice")
    assert loadpull.check_line(text, 100.0) == pytest.approx(100.0, rel=0.01)
    with pytest.raises(MeasureError):
        loadpull.check_line(loadpull.scaled_text(text, factor), 100.0)


def test_a_length_out_of_reach_fails():
    with pytest.raises(MeasureError):
        loadpull.le_line(-10.0)


def test_scaling_refuses_continued_lines():
    with pytest.raises(MeasureError):
        loadpull.scaled_text(SERIES.replace("lr ret ring 10p", "lr ret ring\n+ 10p"), 1.5)


# EXTRACTED CELLS AND THE PRESENTED LOAD

def run_cells_text(schematic=()):
    text = "* The cells of bench sp_tx\n"
    for name in (*loadpull.DRAWN, "pa_driver", "iref_dist"):
        label = "" if name not in loadpull.DRAWN or name in schematic else ", extracted by Magic"
        text += f"* {name}{label}\n.subckt {name} a b gnd\nr1 a b 1\n.ends\n"
    return text


def test_run_cells_found(tmp_path):
    (tmp_path / "cells.spice").write_text(run_cells_text())
    assert loadpull.bench_cells(tmp_path / "cells.spice") == tmp_path / "cells.spice"


@pytest.mark.parametrize("case", ["missing", "no driver", "schematic pa_output"])
def test_run_cells_fail_without_the_extracted_netlists(tmp_path, case):
    text = run_cells_text(("pa_output",) if case == "schematic pa_output" else ())
    if case == "no driver":
        text = text.replace(".subckt pa_driver", ".subckt pa_driver2")
    if case != "missing":
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError):
        loadpull.bench_cells(tmp_path / "cells.spice")


def test_network_takes_the_deck_after_its_title():
    deck = "* title\nxbal c2_p c2_n vcc ant 0 balun_out\nxl4 ant rxo 0 lambda4\nrlna rxo 0 50"
    assert loadpull.network_body(deck).split("\n") == deck.split("\n")[1:]


def test_network_with_lambda4_return_open_fails():
    with pytest.raises(MeasureError):
        loadpull.network_body("* title\nxbal c2_p c2_n vcc ant 0 balun_out\nxl4 ant rxo lambda4\nrlna rxo 0 50")


def test_network_without_lambda4_fails():
    with pytest.raises(MeasureError):
        loadpull.network_body("* title\nxbal c2_p c2_n vcc ant 0 balun_out\nrlna rxo 0 50")


# CHOICE OF LENGTH

def sweep_rows(amam):
    return [dict(corner=corner, le_ph=le_ph, amam_db=db, note="ok")
            for (corner, le_ph), values in amam.items() for db in values]


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_is_the_smallest_length_that_meets_at_every_corner(reverse):
    rows = sweep_rows({("tt", 66.0): [0.1, 0.2], ("ss_hot", 66.0): [0.3, 0.5],
                       ("tt", 96.0): [0.2, 0.1], ("ss_hot", 96.0): [0.39, 0.2],
                       ("tt", 126.0): [0.1, 0.1], ("ss_hot", 126.0): [0.1, 0.1]})
    lengths = [66.0, 96.0, 126.0]
    if reverse:
        rows, lengths = rows[::-1], lengths[::-1]
    meets, chosen = loadpull.choose(rows, lengths)
    assert chosen == 96.0
    assert sorted(meets["tt"]) == [66.0, 96.0, 126.0] and sorted(meets["ss_hot"]) == [96.0, 126.0]


def test_choice_counts_a_failed_point_against_its_length():
    rows = sweep_rows({("tt", 66.0): [0.1], ("ss_hot", 66.0): [0.1], ("tt", 96.0): [0.1], ("ss_hot", 96.0): [0.1]})
    rows[0]["note"] = "stopped at 3.10 ns"
    assert loadpull.choose(rows, [66.0, 96.0])[1] == 96.0


def test_choice_is_none_when_no_length_meets():
    rows = sweep_rows({("tt", 66.0): [0.5], ("ss_hot", 66.0): [0.1], ("tt", 96.0): [0.1]})
    assert loadpull.choose(rows, [66.0, 96.0])[1] is None


# CORNERS

def test_corner_settings():
    hot = loadpull.corner_settings("ss_hot")
    assert (hot["hbt"], hot["res"], hot["mos"], hot["temp"], hot["vdd"]) == ("hbt_wcs", "res_wcs", "mos_ss", 85, 2.375)
    typical = loadpull.corner_settings("tt")
    assert (typical["hbt"], typical["temp"], typical["vddd"]) == ("hbt_typ", 27, 1.2)


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        loadpull.corner_settings("nokit_corner")
