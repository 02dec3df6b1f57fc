import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402
from results_table import ResultsError  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_worst_of_a_min_row_in_both_orders(tmp_path):
    row = {"name": "s21", "min": 11}
    for lines in (["s21,tt,24.8,dB,schematic", "s21,ss_hot,20.3,dB,extracted"],
                  ["s21,ss_hot,20.3,dB,extracted", "s21,tt,24.8,dB,schematic"]):
        values = results_table.read_values(write_values(tmp_path / "values.csv", lines))
        chosen, typical = results_table.worst(row, values["s21"])
        assert chosen == ("ss_hot", 20.3, "extracted")
        assert typical[1] == 24.8


def test_worst_of_a_max_row_takes_the_largest_sample(tmp_path):
    row = {"name": "trip", "max": 10}
    lines = ["trip,tt_sample_1,8.7,%,schematic", "trip,ff_cold_sample_2,9.1,%,schematic",
             "trip,ff_cold_sample_1,3.0,%,schematic"]
    values = results_table.read_values(write_values(tmp_path / "values.csv", lines))
    chosen, typical = results_table.worst(row, values["trip"])
    assert chosen[:2] == ("ff_cold", 9.1)
    assert typical[1] == 8.7


def test_status_against_each_bound():
    assert results_table.status({"min": 8}, 9.7) == "met"
    assert results_table.status({"min": 8}, 7.9) == "not met"
    assert results_table.status({"max": 0.5}, 0.6) == "not met"
    assert results_table.status({"min": 12, "stretch": True}, 16.5) == "stretch, met"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        results_table.read_values(tmp_path / "none.csv")
    with pytest.raises(ResultsError):
        results_table.read_values(write_values(tmp_path / "bad.csv", ["s21,tt,n/a,dB,schematic"]))
    with pytest.raises(ResultsError):
        results_table.read_values(write_values(tmp_path / "corner.csv", ["s21,nokit,1,dB,schematic"]))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ResultsError):
        results_table.read_values(tmp_path / "other.csv")


def test_rewrite_replaces_only_the_marked_part(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
    results_table.rewrite(readme, ["| a |"], "source")
    assert readme.read_text() == f"head\n{results_table.BEGIN}\nsource\n\n| a |\n{results_table.END}\ntail\n"
    readme.write_text("no markers\n")
    with pytest.raises(ResultsError):
        results_table.rewrite(readme, ["| a |"], "source")


def write_run(spec, bench, corner, text, name="post.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_other_figures_pick_the_worst_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "OTHER", [("top", "tx_on_ns", "turn-on", "ns", "max"),
                                                 ("sp_tx", "s21_28_db", "S21", "dB", "min")])
    for first, second in ((38.3, 39.5), (39.5, 38.3)):
        spec = tmp_path / f"spec_{first}"
        write_run(spec, "top", "tt", f"note = 1\ntx_on_ns = {first}\n")
        write_run(spec, "top", "ss_hot", f"tx_on_ns = {second}\n", "run.log")
        write_run(spec, "sp_tx", "tt", "s21_28_db = 26.8\n")
        write_run(spec, "sp_tx", "ff_cold", "s21_28_db = 21.9\n")
        lines = results_table.other_table(results_table.other_figures(spec))
        assert lines[2] == f"| turn-on (ns) | top | {first} | 39.5 ({'ss_hot' if second == 39.5 else 'tt'}) |"
        assert lines[3] == "| S21 (dB) | sp_tx | 26.8 | 21.9 (ff_cold) |"


def test_other_figure_missing_from_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "OTHER", [("top", "tx_on_ns", "turn-on", "ns", "max")])
    write_run(tmp_path, "top", "tt", "gain28_db = 26.7\n")
    with pytest.raises(ResultsError):
        results_table.other_figures(tmp_path)


def test_a_row_at_one_corner_other_than_tt_shows_its_value(tmp_path, monkeypatch):
    config = tmp_path / "one.toml"
    config.write_text('[[spec]]\nname = "hot"\nfigure = "b.x"\nmax = 0.5\ncorners = ["ss_hot"]\n\n'
                      '[[spec]]\nname = "typ"\nfigure = "b.x"\nmax = 0.5\ncorners = ["tt"]\n')
    values = {"hot": [("ss_hot", 0.32, "schematic")], "typ": [("tt", 0.16, "schematic")]}
    lines = results_table.table(config, values)
    assert lines[2] == "| hot | ≤ 0.5 |  | 0.32 (ss_hot) | schematic | met |"
    assert lines[3] == "| typ | ≤ 0.5 | 0.16 | tt only | schematic | met |"


def write_deck(folder, line):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* deck\nvtest p_test 0 pwl(0 0 50n 0 51n {{vddd}})\n{line}\nrstart p_start st_start 50\n")
    return folder / "run.sp"


def test_edge_time_of_a_pwl_source(tmp_path):
    deck = write_deck(tmp_path / "a", "vstart p_start 0 pwl(0 0 300n 0 301n {vddd})")
    assert results_table.edge_time_s(deck, "vstart") == pytest.approx(300e-9, rel=1e-12)
    assert results_table.edge_time_s(deck, "vtest") == pytest.approx(50e-9, rel=1e-12)
    deck = write_deck(tmp_path / "b", "vstart p_start 0 pwl(0 0 0.6u 0 0.601u 1.2)")
    assert results_table.edge_time_s(deck, "vstart") == pytest.approx(600e-9, rel=1e-12)


def test_self_test_time_counts_from_the_st_start_edge(tmp_path):
    for edge, expected in (("300n", 0.97), ("600n", 0.67)):
        folder = tmp_path / edge
        write_deck(folder, f"vstart p_start 0 pwl(0 0 {edge} 0 1u 1.2)")
        assert results_table.st_start_to_done_us(folder, {"selftest_us": 1.27}) == pytest.approx(expected, abs=1e-9)


def test_self_test_time_in_the_other_table(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "OTHER", [("top", "st_start_to_done_us", "self-test", "us", "max")])
    spec = tmp_path / "spec"
    write_run(spec, "top", "tt", "selftest_us = 1.27\n")
    write_deck(spec / "top" / "tt", "vstart p_start 0 pwl(0 0 300n 0 301n {vddd})")
    write_run(spec, "top", "ss_cold", "selftest_us = 1.505\n")
    write_deck(spec / "top" / "ss_cold", "vstart p_start 0 pwl(0 0 300n 0 301n {vddd})")
    lines = results_table.other_table(results_table.other_figures(spec))
    assert lines[-1] == "| self-test (us) | top | 0.97 | 1.205 (ss_cold) |"


def test_a_missing_or_garbled_st_start_source_fails(tmp_path):
    with pytest.raises(ResultsError):
        results_table.st_start_to_done_us(tmp_path / "none", {"selftest_us": 1.27})
    folder = tmp_path / "nofigure"
    write_deck(folder, "vstart p_start 0 pwl(0 0 300n 0 301n {vddd})")
    with pytest.raises(ResultsError):
        results_table.st_start_to_done_us(folder, {})
    for name, line in (("nosource", "* no source"), ("dc", "vstart p_start 0 dc 0"),
                       ("odd", "vstart p_start 0 pwl(0 0 300n)"), ("word", "vstart p_start 0 pwl(0 0 soon 0 301n 1)"),
                       ("flat", "vstart p_start 0 pwl(0 0 300n 0)"), ("back", "vstart p_start 0 pwl(0 0 300n 0 100n 1)")):
        deck = write_deck(tmp_path / name, line)
        with pytest.raises(ResultsError):
            results_table.edge_time_s(deck, "vstart")
