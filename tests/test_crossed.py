import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_config_holds_the_crossed_corners_and_the_trip_row_alone(tmp_path):
    config = tomllib.loads(crossed.write_config(tmp_path).read_text())
    project = tomllib.loads((ROOT / "signoff" / "unapa28.toml").read_text())
    names = [corner["name"] for corner in config["corner"]]
    assert names == [corner["name"] for corner in crossed.CORNERS] and len(set(names)) == 11
    assert [row["name"] for row in config["spec"]] == ["trip_crossed"]
    row = config["spec"][0]
    assert (row["figure"], row["max"], row["samples"], row["corners"]) == ("trip.err_pct", 10, 20, names)
    assert "fault" not in config
    assert [bench["name"] for bench in config["bench"]] == [bench["name"] for bench in project["bench"]]
    assert config["library"] == project["library"] and config["cell"] == project["cell"]


def test_every_supply_and_temperature_crossing_is_held_once():
    locked = {("ss", 2.375, 85), ("ss", 2.375, -40), ("ff", 2.625, -40)}
    same_kind = [c for c in crossed.CORNERS if "_mos_" not in c["name"]]
    held = {(c["process"], c["vdd"], c["temp"]) for c in same_kind}
    every = {(p, v, t) for p in ("tt", "ss", "ff") for v in (2.375, 2.625) for t in (-40, 85)}
    assert held == every - locked and len(same_kind) == len(held)
    for corner in crossed.CORNERS:
        assert corner["vddd"] == {2.375: 1.08, 2.625: 1.32}[corner["vdd"]] or "_mos_" in corner["name"]
        kinds = {"tt": None, "ss": "wcs", "ff": "bcs"}
        if "_mos_" not in corner["name"]:
            assert corner["res"] == corner["cap"] == corner["hbt"] == kinds[corner["process"]]


def test_tables_of_a_kind_are_taken_out_to_the_next_header():
    text = "a = 1\n[[spec]]\nname = \"x\"\n# comment\n[[bench]]\nname = \"b\"\n[[fault]]\nname = \"f\"\n[spice]\nk = 2\n"
    assert crossed.without_tables(text, ("spec", "fault")) == "a = 1\n[[bench]]\nname = \"b\"\n[spice]\nk = 2\n"


def test_sample_figures_take_each_stage_s_worst_edge(tmp_path):
    (tmp_path / "post.log").write_text("drv_lo_err_pct = 3.1\ndrv_hi_err_pct = -7.5\nout_lo_err_pct = -0.2\n"
                                       "out_hi_err_pct = 0.4\nerr_pct = 7.5\nnote = text\n")
    assert crossed.sample_figures(tmp_path) == (7.5, 7.5, 0.4)


def test_a_run_without_err_pct_has_no_figures(tmp_path):
    assert crossed.sample_figures(tmp_path) is None
    (tmp_path / "post.log").write_text("err_pct = nan?\n")
    assert crossed.sample_figures(tmp_path) is None
