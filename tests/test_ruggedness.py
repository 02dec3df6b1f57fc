import csv
import math
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "benches"))
sys.path.insert(0, str(TESTS))
import post_power  # noqa: E402
import ruggedness  # noqa: E402
import test_post_power as power_case  # noqa: E402
from measure import MeasureError  # noqa: E402

PH = 1e-12
FF = 1e-15


# LOAD ELEMENTS

@pytest.mark.parametrize("degrees, resistance, inductance, capacitance", [
    (0, 150.0, None, None),
    (90, 30.0, 227.36 * PH, None),
    (180, 16.667, None, None),
    (270, 30.0, None, 142.10 * FF),
])
def test_elements_of_a_3_to_1_load_at_28_ghz(degrees, resistance, inductance, capacitance):
    found = ruggedness.elements(0.5, degrees)
    assert found[0] == pytest.approx(resistance, rel=1e-4)
    for value, expected in zip(found[1:], (inductance, capacitance)):
        assert value is None if expected is None else value == pytest.approx(expected, rel=1e-4)


def test_cards_put_the_inductor_at_90_and_the_capacitor_at_270_degrees():
    assert ruggedness.load_cards(0.5, 90) == ["rant ant ld 30", "lant ld 0 2.27364e-10"]
    assert ruggedness.load_cards(0.5, 270) == ["rant ant ld 30", "cant ld 0 1.42103e-13"]
    assert ruggedness.load_cards(0.5, 180) == ["rant ant 0 16.6667"]
    assert ruggedness.load_cards(0, 0) == ["rant ant 0 50"]


def test_a_load_outside_the_smith_chart_fails():
    with pytest.raises(MeasureError):
        ruggedness.elements(1.0, 90)


def test_delivered_power_follows_the_real_part_of_the_load():
    assert ruggedness.delivered_db(0.5, 90) == pytest.approx(10 * math.log10(0.6), abs=1e-9)
    assert ruggedness.delivered_db(0.5, 270) == pytest.approx(10 * math.log10(0.6), abs=1e-9)
    assert ruggedness.delivered_db(0.5, 0) == pytest.approx(-10 * math.log10(3), abs=1e-9)
    assert ruggedness.delivered_db(0.5, 180) == pytest.approx(10 * math.log10(3), abs=1e-9)
    assert ruggedness.delivered_db(0, 0) == 0


# DECK

def test_deck_is_the_power_bench_with_its_load_replaced():
    power = post_power.DECK.read_text().split("\n")
    made = ruggedness.deck(0.5, 270).split("\n")
    assert made[0].startswith("* ") and "30 - j40 ohm" in made[0]
    assert ruggedness.LOAD_LINE not in made and made.count("cant ld 0 1.42103e-13") == 1
    assert '.include "$ROOT/cells/unapa28.spice"' in made
    kept = [line for line in power[1:] if line not in (ruggedness.LOAD_LINE, ruggedness.CELLS_LINE)]
    assert [line for line in made if line in kept] == kept


def test_deck_fails_without_the_load_line(tmp_path):
    source = tmp_path / "power.sp"
    source.write_text(post_power.DECK.read_text().replace(ruggedness.LOAD_LINE, "rant ant 0 100"))
    with pytest.raises(MeasureError):
        ruggedness.deck(0.5, 90, source)


# REDUCTION

def test_reduce_scales_the_settled_power_to_the_load(tmp_path):
    time, columns, waves, mos, *_ = power_case.bench_waves()
    power_case.write_bench(tmp_path, time, columns, waves, mos)
    rows, figures = post_power.reduce(tmp_path)
    settled = -15 + power_case.GAIN_DB - power_case.COMPRESSED_DB
    row = ruggedness.reduce(tmp_path, "gamma_90", 0.5, 90)
    assert row["pout_dbm"] == pytest.approx(settled + 10 * math.log10(0.6), abs=0.01)
    assert row["gain_db"] == pytest.approx(row["pout_dbm"] + 15, abs=1e-6)
    assert (row["r_ohm"], row["x_ohm"]) == pytest.approx((30, 40))
    assert all(row[key] == figures[key] for key in ruggedness.PEAKS)
    assert row["ib_drv_hold_ua"] == pytest.approx(-50) and row["tau_ns"] == figures["psat_tau_ns"]
    low = ruggedness.reduce(tmp_path, "gamma_0", 0.5, 0)
    assert low["pout_dbm"] == pytest.approx(settled - 10 * math.log10(3), abs=0.01)


def test_reduce_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        ruggedness.reduce(tmp_path, "gamma_90", 0.5, 90)


def test_reduce_fails_on_a_cut_run(tmp_path):
    (tmp_path / "power.dat").write_text("0 0 1\n1e-12 0.1\n")
    (tmp_path / "power_mos.dat").write_text("")
    with pytest.raises(MeasureError):
        ruggedness.reduce(tmp_path, "gamma_90", 0.5, 90)


# TABLE

def table_rows(vcb_out):
    rows = []
    for (name, gamma, degrees), vcb in zip(ruggedness.LOADS, vcb_out):
        z = ruggedness.impedance(gamma, degrees)
        row = {key: 1.0 for key in ruggedness.COLUMNS}
        row.update(load=name, gamma=gamma, phase_deg=degrees, r_ohm=z.real, x_ohm=z.imag, vcb_out_max_v=vcb)
        rows.append(row)
    return rows


def test_table_holds_every_load_in_order(tmp_path):
    path = tmp_path / "ruggedness.csv"
    ruggedness.write_table(table_rows([3.2, 3.3, 3.6, 3.1, 3.4])[::-1], path, "# written by test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by test"
    table = list(csv.DictReader(lines[1:]))
    assert list(table[0]) == ruggedness.COLUMNS
    assert [row["load"] for row in table] == [name for name, *_ in ruggedness.LOADS]
    assert [row["phase_deg"] for row in table] == ["0", "0", "90", "180", "270"]
    assert [row["x_ohm"] for row in table] == ["0", "0", "40", "0", "-40"]
    assert [row["vcb_out_max_v"] for row in table] == ["3.2", "3.3", "3.6", "3.1", "3.4"]


@pytest.mark.parametrize("case", ["missing", "twice"])
def test_table_fails_without_one_row_a_load(tmp_path, case):
    rows = table_rows([3.2, 3.3, 3.6, 3.1, 3.4])
    rows = rows[:-1] if case == "missing" else rows + rows[-1:]
    with pytest.raises(MeasureError):
        ruggedness.write_table(rows, tmp_path / "ruggedness.csv")


def test_table_fails_on_a_missing_figure(tmp_path):
    rows = table_rows([3.2, 3.3, 3.6, 3.1, 3.4])
    del rows[2]["mos_max_v"]
    with pytest.raises(MeasureError):
        ruggedness.write_table(rows, tmp_path / "ruggedness.csv")
    assert not (tmp_path / "ruggedness.csv").exists()


def test_worst_phase_in_either_order():
    rows = table_rows([3.2, 3.3, 3.66, 3.1, 3.4])[1:]
    assert ruggedness.worst(rows, "vcb_out_max_v")["phase_deg"] == 90
    assert ruggedness.worst(rows[::-1], "vcb_out_max_v")["phase_deg"] == 90
