import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loadpull  # noqa: E402
from measure import MeasureError  # noqa: E402

LINE = """.subckt le_line e_p e_n gnd
lp e_p np 100p
rp np qp 0.2 tc1=3.8e-3      ; a comment
rap qp gnd 1e9
lap qp gnd 20p
.ends le_line
"""


def value(text, name):
    return float(re.search(rf"(?m)^{name} \S+ \S+ ([\d.e+-]+)", text)[1])


def test_inductance_known_answer():
    # with the branch resistor open, the branch is its inductor alone
    assert loadpull.line_inductance_ph(LINE) == pytest.approx(120.0, rel=1e-6)


def test_inductance_of_lossy_branch():
    text = LINE.replace("rap qp gnd 1e9", "rap qp gnd 3.5186")  # equal to w * 20 pH at 28 GHz
    assert loadpull.line_inductance_ph(text) == pytest.approx(110.0, rel=1e-3)


def test_inductance_missing_element_fails():
    with pytest.raises(MeasureError):
        loadpull.line_inductance_ph(LINE.replace("lap qp gnd 20p\n", ""))


def test_le_line_scaled_to_twice():
    original = (loadpull.ROOT / "passives/le_line.spice").read_text()
    text, present = loadpull.le_line(2 * loadpull.line_inductance_ph(original))
    assert present == pytest.approx(loadpull.line_inductance_ph(original))
    assert loadpull.line_inductance_ph(text) == pytest.approx(2 * present, rel=1e-3)
    assert value(text, "rp") == pytest.approx(2 * value(original, "rp"), rel=1e-3)
    assert value(text, "rap") == pytest.approx(2 * value(original, "rap"), rel=1e-3)
    assert text.count("tc1=3.8e-3") == original.count("tc1=3.8e-3")


def test_corner_settings():
    hot = loadpull.corner_settings("ss_hot")
    assert (hot["hbt"], hot["res"], hot["mos"], hot["temp"], hot["vdd"]) == ("hbt_wcs", "res_wcs", "mos_ss", 85, 2.375)
    typical = loadpull.corner_settings("tt")
    assert (typical["hbt"], typical["temp"], typical["vddd"]) == ("hbt_typ", 27, 1.2)


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        loadpull.corner_settings("nokit_corner")
