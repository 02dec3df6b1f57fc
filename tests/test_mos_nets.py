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
    assert wanted <= saved, f"rerun benches/mos_nets.py --update on {deck}.sp: {sorted(wanted - saved)[:5]}"


def test_update_writes_the_mos_nets_anew(tmp_path):
    deck = tmp_path / "kick.sp"
    text = (BENCHES / "kick.sp").read_text()
    deck.write_text(text.replace("v(xcore.xsw.gate)", "v(gone)"))
    mos_nets.update(deck)
    assert deck.read_text() == text
