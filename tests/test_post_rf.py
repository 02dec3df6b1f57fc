import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import post_kick  # noqa: E402
import post_sp  # noqa: E402
import mos_nets  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_sp(path, f, s):
    """An ngspice wrdata file of the S matrix, row by row, after set wr_singlescale."""
    ports = s.shape[1]
    columns = [f]
    for i in range(ports):
        for j in range(ports):
            columns += [s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns))


def write_op(folder, bench, volts=None):
    """The operating-point file of an sp bench, every MOS net at 0 V unless given."""
    columns = mos_nets.wrdata_columns(BENCHES / f"{bench}.sp", f"{bench}_op.dat")
    volts = volts or {}
    np.savetxt(folder / f"{bench}_op.dat", [[1.0] + [volts.get(column.lower(), 0.0) for column in columns]])


def two_port(f, s21_db, s12=0.01, s11=0.2, s22=0.3):
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 1] = s11, s12, s22
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    return s


# S-PARAMETERS

def test_touchstone_keeps_each_port_reference(tmp_path):
    f = np.linspace(1e9, 60e9, 237)
    write_sp(tmp_path / "sp_tx.dat", f, two_port(f, 20.0))
    net = post_sp.network(tmp_path / "sp_tx.dat", (100.0, 50.0))
    assert (tmp_path / "sp_tx.ts").is_file()
    assert "[Reference] 100.0 50.0" in (tmp_path / "sp_tx.ts").read_text()
    assert np.allclose(net.z0[0], [100, 50])
    assert np.allclose(abs(net.s[:, 1, 0]), 10.0)


def single_ended(mixed):
    """The 50 ohm single-ended S matrix (p, n, ant) of a mixed-mode one (d, c, ant)."""
    root = 1 / math.sqrt(2)
    transform = np.array([[root, -root, 0], [root, root, 0], [0, 0, 1]])
    return transform.T @ mixed @ transform


def test_tx_figures_known_answer(tmp_path):
    f = np.linspace(1e9, 60e9, 237)
    s21 = np.where((f >= 24.25e9) & (f <= 29.5e9), 20.0 - (f - 24.25e9) / 1e9, 30.0)
    s21[np.argmin(abs(f - 28e9))] = 16.0
    mixed = np.zeros((f.size, 3, 3), complex)
    mixed[:, ::2, ::2] = two_port(f, s21)
    # common mode to ant: S11 0, ant's S22 0.3 and S12 S21 = 0.5, so K = 1.16 and |delta| = 0.5
    mixed[:, 1, 2], mixed[:, 2, 1] = 0.1, 5.0
    write_sp(tmp_path / "sp_tx.dat", f, single_ended(mixed))
    write_op(tmp_path, "sp_tx", {"v(xcore.xsw.gate)": 1.2, "v(rxo)": 0.01})
    figures = post_sp.reduce_tx(tmp_path)
    assert figures["mos_vmax_v"] == pytest.approx(1.2)
    assert figures["s21_min_db"] == pytest.approx(14.75, abs=1e-6)
    assert figures["s21_28_db"] == pytest.approx(16.0, abs=1e-6)
    inside = (f >= 24.25e9) & (f <= 29.5e9)
    assert figures["s21_ripple_db"] == pytest.approx(s21[inside].max() - s21[inside].min(), abs=1e-6)
    assert figures["s21_ripple_db"] > 5
    assert figures["rl_in_min_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-6)
    written = measure.read_touchstone(tmp_path / "sp_tx.ts")
    assert np.allclose(written.z0[0], [100, 50])
    k, delta = measure.stability(written, 1e9, 60e9)
    assert figures["k_min"] == pytest.approx(k) and figures["delta_max"] == pytest.approx(delta)
    # differential: S11 0.2, S22 0.3, and S12 S21 of 0.316 outside the band
    delta = 0.06 - 0.01 * 10 ** 1.5
    assert figures["k_min"] == pytest.approx((1 - 0.04 - 0.09 + delta ** 2) / (2 * 0.01 * 10 ** 1.5))
    assert figures["k_cm_min"] == pytest.approx(1.16)
    assert figures["delta_cm_max"] == pytest.approx(0.5)


@pytest.mark.parametrize("unstable", ["differential", "common"])
def test_tx_keeps_the_modes_apart(tmp_path, unstable):
    f = np.linspace(1e9, 60e9, 237)
    mixed = np.zeros((f.size, 3, 3), complex)
    mixed[:, ::2, ::2] = two_port(f, 20.0)
    mixed[:, 1, 1], mixed[:, 1, 2], mixed[:, 2, 1] = 0.1, 0.01, 0.1
    # a mode with S11 0.9, S22 0.3 and S12 S21 of 0.5 has K = 0.15
    if unstable == "common":
        mixed[:, 1, 1], mixed[:, 1, 2], mixed[:, 2, 1] = 0.9, 0.1, 5.0
    else:
        mixed[:, 0, 0], mixed[:, 0, 2], mixed[:, 2, 0] = 0.9, 0.1, 5.0
    write_sp(tmp_path / "sp_tx.dat", f, single_ended(mixed))
    write_op(tmp_path, "sp_tx")
    figures = post_sp.reduce_tx(tmp_path)
    unstable_k = pytest.approx((1 - 0.81 - 0.09 + 0.23 ** 2) / 1.0)
    assert figures["k_cm_min" if unstable == "common" else "k_min"] == unstable_k
    assert figures["k_min" if unstable == "common" else "k_cm_min"] > 4


@pytest.mark.parametrize("weaker", ["receive", "transmit"])
def test_rx_takes_the_worse_two_port(tmp_path, weaker):
    f = np.linspace(1e9, 60e9, 237)
    s = np.zeros((f.size, 3, 3), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 2, 2] = 0.3, 0.2, 0.1
    s[:, 1, 0] = s[:, 0, 1] = 0.01          # rfin to ant, PA off
    s[:, 2, 1] = s[:, 1, 2] = 10 ** (-2 / 20)  # ant to rxo
    s[:, 2, 0] = s[:, 0, 2] = 0.001
    if weaker == "transmit":
        s[:, 0, 1] = s[:, 1, 0] = 0.5
        s[:, 2, 1] = s[:, 1, 2] = 0.1
        s[:, 1, 1] = s[:, 2, 2] = 0.1
    write_sp(tmp_path / "sp_rx.dat", f, s)
    write_op(tmp_path, "sp_rx")
    figures = post_sp.reduce_rx(tmp_path)
    assert figures["loss_max_db"] == pytest.approx(2.0 if weaker == "receive" else 20.0, abs=1e-6)
    net = post_sp.network(tmp_path / "sp_rx.dat", (100.0, 50.0, 50.0))
    ks = [measure.stability(net.subnetwork(ports), 1e9, 60e9) for ports in ([1, 2], [0, 1])]
    assert figures["k_min"] == pytest.approx(min(k for k, _ in ks))
    assert figures["delta_max"] == pytest.approx(max(d for _, d in ks))
    assert figures["k_min"] == pytest.approx(ks[0 if weaker == "receive" else 1][0])


@pytest.mark.parametrize("text", [None, "", "1e9 0.1 0\n2e9 0.1\n", "2e9 " + "0.1 " * 18 + "\n1e9 " + "0.1 " * 18 + "\n",
                                  "1e9 " + "0.1 " * 8 + "\n2e9 " + "0.1 " * 8 + "\n"])
def test_sp_rejects_missing_or_garbled(tmp_path, text, capsys):
    if text is not None:
        (tmp_path / "sp_tx.dat").write_text(text)
    assert post_sp.main(["post_sp.py", "tx", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def write_mos(folder, name, deck, time, volts=None):
    """A wrdata file of the deck's lv MOS nets, each at 0 V unless given."""
    columns = mos_nets.wrdata_columns(deck, name)
    volts = volts or {}
    np.savetxt(folder / name, np.column_stack([time] + [np.full_like(time, volts.get(column.lower(), 0.0)) for column in columns]))


# KICK

def kick_time():
    """Fine steps up to 25 ns for the ring window, then 0.1 ns steps."""
    return np.concatenate([np.linspace(0, 25e-9, 50001)[:-1], np.linspace(25e-9, 200e-9, 1751)])


def kick_waves(time):
    columns = mos_nets.wrdata_columns(post_kick.DECK, "kick.dat")
    waves = {column.lower(): np.zeros_like(time) for column in columns}
    return columns, waves


def write_kick(folder, time, columns, waves):
    np.savetxt(folder / "kick.dat", np.column_stack([time] + [waves[column.lower()] for column in columns]))
    write_mos(folder, "kick_mos.dat", post_kick.DECK, time[::100])


@pytest.mark.parametrize("side", ["p", "n"])
def test_kick_ring_and_tail_known_answer(tmp_path, side):
    time = kick_time()
    columns, waves = kick_waves(time)
    # a 2 mV differential ring at 30 GHz on the output collectors, on a ramp that settles
    ring = 1e-3 * np.sin(2 * np.pi * 30e9 * time) * (time < 21e-9)
    ramp = 1e-3 * np.minimum(time, 30e-9) / 1e-9
    waves["v(xcore.c2_p)"] = 2.5 + ramp + (ring if side == "p" else 0)
    waves["v(xcore.c2_n)"] = 2.5 + ramp - (ring if side == "n" else 0)
    # a steady 100 MHz common-mode swing of 0.4 mV on the driver, seen only in the tail
    tail = 0.2e-3 * np.sin(2 * np.pi * 100e6 * time) * (time > 100e-9)
    waves["v(xcore.c1_p)"] = waves["v(xcore.c1_n)"] = 2.5 + tail
    write_kick(tmp_path, time, columns, waves)
    _, figures = post_kick.reduce(tmp_path)
    # the least-squares line of 30 periods of a sine takes a slope, which adds 3%
    assert figures["ring_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["tail_mv"] == pytest.approx(0.4, rel=0.01)
    assert figures["tail_growth_db"] == pytest.approx(0.0, abs=0.1)


def test_kick_growth_known_answer(tmp_path):
    time = kick_time()
    columns, waves = kick_waves(time)
    waves["v(ant)"] = 1e-4 * np.exp(2e7 * (time - 150e-9)) * np.sin(2 * np.pi * 1e9 * time)
    write_kick(tmp_path, time, columns, waves)
    _, figures = post_kick.reduce(tmp_path)
    # 25 ns at 2e7 per second is 0.5 nepers, 4.3 dB
    assert figures["tail_growth_db"] == pytest.approx(20 * 0.5 / math.log(10), abs=0.3)


@pytest.mark.parametrize("rate", [2e7, -2e7])
def test_growth_sign(rate):
    time = np.linspace(140e-9, 200e-9, 60001)
    wave = 1e-4 * np.exp(rate * (time - 150e-9)) * np.sin(2 * np.pi * 1e9 * time)
    assert np.sign(post_kick.growth_db(time, wave)) == np.sign(rate)


def test_kick_growth_ignores_noise_below_floor(tmp_path):
    time = kick_time()
    columns, waves = kick_waves(time)
    waves["v(ant)"] = 1e-7 * np.sin(2 * np.pi * 1e9 * time) * np.exp(1e8 * (time - 200e-9))
    write_kick(tmp_path, time, columns, waves)
    _, figures = post_kick.reduce(tmp_path)
    assert figures["tail_growth_db"] == 0.0


def test_kick_rejects_short_run(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 2001)
    columns, waves = kick_waves(time)
    write_kick(tmp_path, time, columns, waves)
    assert post_kick.main(["post_kick.py", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


# NETS
