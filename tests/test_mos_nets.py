import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import mos_nets  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = [("sp_tx", "sp_tx_op.dat"), ("sp_rx", "sp_rx_op.dat"), ("power", "power_mos.dat"),
         ("kick", "kick_mos.dat"), ("idle", "mos_nets.dat"), ("bias_loop", "mos_nets.dat")]


# LARGEST VOLTAGE

def test_vmax_takes_any_pair():
    waves = {"v(a)": np.array([0.0, 1.0]), "v(b)": np.array([1.3, -0.1])}
    worst, device = mos_nets.mos_vmax(waves, [("m1", ["a", "b", "0", "0"]), ("m2", ["b", "0", "0", "0"])])
    assert worst == pytest.approx(1.3) and device == "m1"


@pytest.mark.parametrize("first_worse", [True, False])
def test_vmax_picks_worst_device_and_time(first_worse):
    spike = np.array([0.2, 1.4, 0.2])
    calm = np.array([0.9, 0.9, 0.9])
    waves = {"v(a)": spike if first_worse else calm, "v(b)": calm if first_worse else spike}
    worst, device = mos_nets.mos_vmax(waves, [("m1", ["a", "0", "0", "0"]), ("m2", ["b", "0", "0", "0"])])
    assert worst == pytest.approx(1.4)
    assert device == ("m1" if first_worse else "m2")


def test_vmax_sees_source_above_drain():
    waves = {"v(x)": np.array([1.3, 1.7]), "v(i)": np.array([0.7, 0.2])}
    worst, _ = mos_nets.mos_vmax(waves, [("p2", ["i", "x", "x", "x"])])
    assert worst == pytest.approx(1.5)


def test_vmax_missing_net_fails():
    with pytest.raises(MeasureError):
        mos_nets.mos_vmax({"v(a)": np.zeros(2)}, [("m3", ["a", "c", "0", "0"])])


def test_vmax_cli_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mos_nets.main(["mos_nets.py", "--vmax", str(BENCHES / "idle.sp"), "mos_nets.dat"]) != 0


# NETS OF THE CORE

CORE = """.subckt unapa28_core a vcc gnd
xc a mid vcc gnd leaf
xr mid gnd gnd rppd w=1u l=1u
.ends unapa28_core
"""

LEAF = """.subckt leaf in out vcc gnd
xmn out in gnd gnd sg13_lv_nmos w=1u l=1u
xmp out g vcc
+ vcc sg13_lv_pmos w=1u l=1u ; comment
.ends leaf
"""

DECK = "title\nxcore pin vcc 0 unapa28_core\n"


def core_tree(tmp_path, leaf=LEAF):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "unapa28.spice").write_text(CORE)
    (tmp_path / "cells" / "leaf.spice").write_text(leaf)
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    return deck


def test_terminals_map_to_deck_nets(tmp_path):
    deck = core_tree(tmp_path)
    terminals = dict(mos_nets.mos_terminals(deck, root=tmp_path))
    assert terminals == {"xcore.xc.xmn": ["xcore.mid", "pin", "0", "0"],
                         "xcore.xc.xmp": ["xcore.mid", "xcore.xc.g", "vcc", "vcc"]}


def test_terminals_port_count(tmp_path):
    deck = core_tree(tmp_path, LEAF.replace("in out vcc gnd", "in out vcc gnd spare"))
    with pytest.raises(MeasureError):
        mos_nets.mos_terminals(deck, root=tmp_path)


def test_terminals_missing_subckt(tmp_path):
    deck = core_tree(tmp_path, LEAF.replace("leaf", "other"))
    with pytest.raises(MeasureError):
        mos_nets.mos_terminals(deck, root=tmp_path)


def test_switch_terminals_in_power_deck():
    terminals = dict(mos_nets.mos_terminals(BENCHES / "power.sp"))
    assert terminals["xcore.xsw.xmsw"] == ["rxo", "xcore.xsw.gate", "0", "0"]


@pytest.mark.parametrize("deck, data", DECKS)
def test_decks_save_every_mos_net(deck, data):
    path = BENCHES / f"{deck}.sp"
    saved = {column.lower() for column in mos_nets.wrdata_columns(path, data)}
    wanted = {f"v({net})" for _, nets in mos_nets.mos_terminals(path) for net in nets if net != "0"}
    assert any(net.startswith("v(xcore.xref.") for net in wanted)
    assert wanted <= saved, f"run make for build/mos_nets.spice ({deck}.sp): {sorted(wanted - saved)[:5]}"


def test_every_listing_deck_uses_the_generated_file():
    names = {path.stem for path in mos_nets.users()}
    assert names == {deck for deck, _ in DECKS} | {"overdrive"}
    for deck in names:
        text = (BENCHES / f"{deck}.sp").read_text()
        assert "$mos_nets" in text and "v(xcore.xref." not in text


# GENERATED LIST

LISTING = DECK + mos_nets.INCLUDE + "\n.control\nop\nwrdata m.dat v(a) $mos_nets\n.endc\n"


def listed_tree(tmp_path, leaf=LEAF):
    core_tree(tmp_path, leaf)
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text(LISTING)
    return deck


def test_write_then_read_columns(tmp_path):
    deck = listed_tree(tmp_path)
    mos_nets.write(tmp_path / mos_nets.GENERATED, root=tmp_path)
    text = (tmp_path / mos_nets.GENERATED).read_text()
    assert text.startswith("* written by python3 benches/mos_nets.py --write build/mos_nets.spice")
    assert mos_nets.wrdata_columns(deck, "m.dat", root=tmp_path) == ["v(a)", "v(pin)", "v(vcc)", "v(xcore.mid)", "v(xcore.xc.g)"]


def test_missing_file_fails(tmp_path):
    deck = listed_tree(tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        mos_nets.wrdata_columns(deck, "m.dat", root=tmp_path)


@pytest.mark.parametrize("old, new", [(" g vcc", " h vcc"), ("xmn out in gnd gnd", "xmn out in gnd extra")])
def test_stale_file_fails(tmp_path, old, new):
    deck = listed_tree(tmp_path)
    mos_nets.write(tmp_path / mos_nets.GENERATED, root=tmp_path)
    (tmp_path / "cells" / "leaf.spice").write_text(LEAF.replace(old, new))
    with pytest.raises(MeasureError, match="stale"):
        mos_nets.wrdata_columns(deck, "m.dat", root=tmp_path)


def test_swapped_order_is_stale(tmp_path):
    deck = listed_tree(tmp_path)
    mos_nets.write(tmp_path / mos_nets.GENERATED, root=tmp_path)
    path = tmp_path / mos_nets.GENERATED
    path.write_text(path.read_text().replace("v(pin) v(vcc)", "v(vcc) v(pin)"))
    with pytest.raises(MeasureError, match="stale"):
        mos_nets.wrdata_columns(deck, "m.dat", root=tmp_path)


@pytest.mark.parametrize("text", ["", ".control\nset mos_nets = v(pin)\n.endc\n",
                                  ".control\nset mos_nets = ( v(pin)\n.endc\n",
                                  ".control\nset other = ( v(pin) )\n.endc\n"])
def test_garbled_file_fails(tmp_path, text):
    deck = listed_tree(tmp_path)
    (tmp_path / mos_nets.GENERATED).write_text(text)
    with pytest.raises(MeasureError):
        mos_nets.wrdata_columns(deck, "m.dat", root=tmp_path)


def test_deck_without_include_fails(tmp_path):
    deck = listed_tree(tmp_path)
    mos_nets.write(tmp_path / mos_nets.GENERATED, root=tmp_path)
    deck.write_text(LISTING.replace(mos_nets.INCLUDE, ""))
    with pytest.raises(MeasureError, match="lacks the line"):
        mos_nets.wrdata_columns(deck, "m.dat", root=tmp_path)


def test_write_refuses_decks_that_disagree(tmp_path):
    listed_tree(tmp_path)
    (tmp_path / "benches" / "other.sp").write_text(LISTING.replace("xcore pin vcc 0", "xcore pin2 vcc 0"))
    assert mos_nets.users(tmp_path) == [tmp_path / "benches" / "deck.sp", tmp_path / "benches" / "other.sp"]
    with pytest.raises(MeasureError, match="other.sp"):
        mos_nets.write(tmp_path / mos_nets.GENERATED, root=tmp_path)
    assert not (tmp_path / mos_nets.GENERATED).exists()


def test_write_needs_a_deck(tmp_path):
    listed_tree(tmp_path).unlink()
    with pytest.raises(MeasureError):
        mos_nets.write(tmp_path / mos_nets.GENERATED, root=tmp_path)


def test_ngspice_writes_the_listed_columns(tmp_path):
    """The generated file read by ngspice itself, on a divider whose nets stand in for the core's."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "nets.spice").write_text(mos_nets.list_text(["v(b)", "v(x1.m)", "v(a)"]))
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\n.include nets.spice\nv1 a 0 1\nr1 a b 1k\nx1 b 0 half\n"
                    ".subckt half p q\nr1 p m 1k\nr2 m q 1k\n.ends\n"
                    ".control\nsave $mos_nets\nop\nset wr_singlescale\nwrdata out.dat $mos_nets\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr
    values = [float(word) for word in (tmp_path / "out.dat").read_text().split()]
    assert values[1:] == pytest.approx([2 / 3, 1 / 3, 1.0])
