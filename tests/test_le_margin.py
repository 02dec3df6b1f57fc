import csv
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "benches"))
sys.path.insert(0, str(TESTS))
import le_margin  # noqa: E402
import loadpull  # noqa: E402
import post_power  # noqa: E402
import ruggedness  # noqa: E402
import test_post_power as power_case  # noqa: E402
from measure import MeasureError  # noqa: E402

AMAM_ROW = '[[spec]]\nname = "amam"\nfigure = "power.amam_db"\nmax = 0.7\nunit = "dB"\n'


# SPECIFICATION

def write_config(folder, limits):
    (folder / "limits.toml").write_text(limits)
    config = folder / "config.toml"
    config.write_text(f'include = ["{folder / "limits.toml"}"]\n\n[[spec]]\nname = "psat"\nfigure = "power.psat_dbm"\n'
                      'min = 8\n')
    return config


def test_amam_limit_is_read_through_the_includes(tmp_path):
    assert le_margin.amam_limit_db(write_config(tmp_path, AMAM_ROW)) == 0.7


def test_amam_limit_of_the_project_is_a_max():
    assert 0 < le_margin.amam_limit_db() < 5


@pytest.mark.parametrize("limits", [
    "",
    AMAM_ROW + AMAM_ROW,
    AMAM_ROW.replace("max = 0.7", "min = 0.7"),
    AMAM_ROW.replace("power.amam_db", "model.amam_db"),
    AMAM_ROW.replace("max = 0.7", "max = "),
], ids=["no row", "two rows", "no max", "other figure", "garbled"])
def test_amam_limit_fails_without_its_row(tmp_path, limits):
    with pytest.raises(MeasureError):
        le_margin.amam_limit_db(write_config(tmp_path, limits))


def test_amam_limit_fails_on_a_missing_include(tmp_path):
    config = write_config(tmp_path, AMAM_ROW)
    (tmp_path / "limits.toml").unlink()
    with pytest.raises(MeasureError):
        le_margin.amam_limit_db(config)


# VARIANTS

def test_variants_lie_30_ph_either_side_of_the_fitted_line():
    fitted = loadpull.line_inductance_ph(loadpull.FITTED.read_text())
    made = le_margin.variants()
    assert [name for name, *_ in made] == ["short", "fitted", "long"]
    assert [le_ph for _, le_ph, _, _ in made] == pytest.approx([fitted - 30, fitted, fitted + 30])
    for _, le_ph, scale, text in made:
        assert loadpull.line_inductance_ph(text) == pytest.approx(le_ph, rel=0.01)
    assert made[0][2] < 1 == made[1][2] < made[2][2]


def test_variants_fail_on_a_model_without_inductors(tmp_path):
    source = tmp_path / "le_line.spice"
    source.write_text(".subckt le_line e_p e_n ring\nrp e_p ring 1\nrn e_n ring 1\n.ends\n")
    with pytest.raises(MeasureError):
        le_margin.variants(source)


def test_cells_take_the_variant_and_the_project_passives(tmp_path):
    made = le_margin.cells_text(tmp_path / "le_line_long.spice").split("\n")
    assert f'.include "{tmp_path / "le_line_long.spice"}"' in made
    assert le_margin.LINE_INCLUDE not in made
    others = [line for line in le_margin.CELLS.read_text().split("\n")
              if line.startswith('.include "../passives/') and line != le_margin.LINE_INCLUDE]
    assert others and all(line.replace('"../', f'"{le_margin.ROOT}/') in made for line in others)
    assert not [line for line in made if line.startswith('.include "../')]
    kept = [line for line in le_margin.CELLS.read_text().split("\n") if not line.startswith(".include")]
    assert [line for line in made if not line.startswith(".include")] == kept


def test_cells_fail_without_the_le_line_include(tmp_path):
    source = tmp_path / "unapa28.spice"
    other = '.include "../passives/le_line.spice"'
    source.write_text(le_margin.CELLS.read_text().replace(le_margin.LINE_INCLUDE, other))
    with pytest.raises(MeasureError):
        le_margin.cells_text(tmp_path / "le_line_long.spice", source)


def test_deck_is_the_power_bench_on_the_variant():
    power = post_power.DECK.read_text().split("\n")
    made = le_margin.deck("long", 126.2).split("\n")
    assert made[0].startswith("* ") and "126.2 pH" in made[0]
    assert made.count('.include "$ROOT/build/le_margin/unapa28_long.spice"') == 1
    kept = [line for line in power[1:] if line != ruggedness.CELLS_LINE]
    assert [line for line in made if line in kept] == kept


def test_deck_fails_without_the_cells_line(tmp_path):
    source = tmp_path / "power.sp"
    source.write_text(post_power.DECK.read_text().replace(ruggedness.CELLS_LINE, ""))
    with pytest.raises(MeasureError):
        le_margin.deck("long", 126.2, source)


def test_made_variants_are_read_back(tmp_path):
    path = tmp_path / "variants.csv"
    path.write_text("short,66.15,0.7065\nfitted,96.15,1\nlong,126.15,1.267\n")
    assert le_margin.read_made(path) == [("short", 66.15, 0.7065), ("fitted", 96.15, 1.0), ("long", 126.15, 1.267)]


@pytest.mark.parametrize("text", [None, "short,66.15,0.7065\nfitted,96.15,1\n",
                                  "short,66.15,0.7065\nfitted,x,1\nlong,126.15,1.267\n"],
                         ids=["missing", "one short", "garbled"])
def test_made_variants_fail_when_unreadable(tmp_path, text):
    path = tmp_path / "variants.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        le_margin.read_made(path)


# REDUCTION

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    power_case.write_bench(folder, *power_case.bench_waves()[:4])
    return folder


def test_reduce_judges_amam_against_the_limit(bench, monkeypatch):
    reduced = post_power.reduce(bench)
    monkeypatch.setattr(post_power, "reduce", lambda folder: reduced)
    figures = reduced[1]
    above = le_margin.reduce(bench, "long", "ss_hot", 126.2, 1.27, figures["amam_db"] + 0.01)
    below = le_margin.reduce(bench, "long", "ss_hot", 126.2, 1.27, figures["amam_db"] - 0.01)
    assert (above["amam_holds"], below["amam_holds"]) == ("yes", "no")
    assert {key: above[key] for key in figures} == figures
    assert (above["variant"], above["corner"], above["le_ph"], above["scale"]) == ("long", "ss_hot", 126.2, 1.27)


def test_reduce_fails_on_a_run_without_data(tmp_path):
    with pytest.raises(MeasureError):
        le_margin.reduce(tmp_path, "long", "tt", 126.2, 1.27, 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_amam(order):
    rows = [dict(variant="short", amam_db=0.2), dict(variant="long", amam_db=0.6), dict(variant="fitted", amam_db=0.3)]
    assert le_margin.worst(rows[::order])["variant"] == "long"


# TABLE

def table_rows(amam):
    rows = []
    for (name, corner), value in zip([(name, corner) for corner in le_margin.CORNERS
                                      for name, _ in le_margin.VARIANTS], amam):
        rows.append(dict(variant=name, corner=corner, le_ph=96.0, scale=1.0, amam_holds="yes" if value <= 0.5 else "no",
                         psat_dbm=12.0, amam_db=value))
    return rows


def test_table_holds_every_run_in_order(tmp_path):
    path = tmp_path / "le_line_margin.csv"
    le_margin.write_table(table_rows([0.1, 0.2, 0.6, 0.3, 0.4, 0.45])[::-1], path, "# written by test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by test"
    table = list(csv.DictReader(lines[1:]))
    assert list(table[0]) == le_margin.LEADING + ["psat_dbm", "amam_db"]
    assert [(row["variant"], row["corner"]) for row in table][:3] == [("short", "tt"), ("fitted", "tt"), ("long", "tt")]
    assert [row["amam_db"] for row in table] == ["0.1", "0.2", "0.6", "0.3", "0.4", "0.45"]
    assert [row["amam_holds"] for row in table] == ["yes", "yes", "no", "yes", "yes", "yes"]


@pytest.mark.parametrize("case", ["missing", "twice", "no figure"])
def test_table_fails_without_every_run(tmp_path, case):
    rows = table_rows([0.1] * 6)
    if case == "missing":
        rows = rows[:-1]
    elif case == "twice":
        rows = rows + rows[-1:]
    else:
        del rows[3]["psat_dbm"]
    with pytest.raises(MeasureError):
        le_margin.write_table(rows, tmp_path / "le_line_margin.csv")
