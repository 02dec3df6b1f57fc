import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def network(s21_db, f_ghz, s11=0.1, s12=0.01, s22=0.1):
    import skrf

    f = np.asarray(f_ghz, float)
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = 10 ** (np.asarray(s21_db, float) / 20)
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="GHz"), s=s, z0=50)


# WRDATA

def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    data = measure.read_wrdata(path, columns=4)
    assert data.shape == (2, 4)
    assert data[1, 3] == 4


@pytest.mark.parametrize("text", ["", "0 1\n1 nan\n", "0 1\n1\n", "0 1\n1 x\n"])
def test_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_wrdata_wrong_width(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("0 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, columns=4)


# S-PARAMETERS

def test_s21_min_picks_lowest_in_band_either_order():
    f = [20, 24.25, 26, 28, 29.5, 35]
    rising = network([0, 12, 14, 16, 18, 0], f)
    falling = network([0, 18, 16, 14, 12, 0], f)
    assert measure.s21_min_db(rising, 24.25e9, 29.5e9) == pytest.approx(12)
    assert measure.s21_min_db(falling, 24.25e9, 29.5e9) == pytest.approx(12)


def test_ripple_is_the_spread_in_band_either_order():
    f = [20, 24.25, 26, 28, 29.5, 35]
    rising = network([0, 12, 14.5, 16, 13, 40], f)
    falling = network([40, 13, 16, 14.5, 12, 0], f)
    assert measure.s21_ripple_db(rising, 24.25e9, 29.5e9) == pytest.approx(4)
    assert measure.s21_ripple_db(falling, 24.25e9, 29.5e9) == pytest.approx(4)
    # a loss in the band counts as much as a gain
    assert measure.s21_ripple_db(network([0, -2, -1, -3, -2, 0], f), 24.25e9, 29.5e9) == pytest.approx(2)


def test_loss_is_positive_and_worst():
    f = [24, 25, 28, 30]
    net = network([-1.0, -2.5, -1.5, -9], f)
    assert measure.loss_max_db(net, 24.25e9, 29.5e9) == pytest.approx(2.5)


def test_return_loss_is_positive_and_worst_either_order():
    f = [24, 26, 28, 30]
    for s11 in ([0.1, 0.2, 0.5, 0.1], [0.5, 0.2, 0.1, 0.1]):
        net = network([20] * 4, f, s11=np.array(s11), s22=0.01)
        assert measure.return_loss_min_db(net, 0, 24e9, 29.5e9) == pytest.approx(6.0206, abs=1e-3)
        assert measure.return_loss_min_db(net, 1, 24e9, 29.5e9) == pytest.approx(40, abs=1e-9)


def test_return_loss_refuses_missing_port():
    with pytest.raises(MeasureError):
        measure.return_loss_min_db(network([20] * 3, [24, 26, 28]), 2, 24e9, 28e9)


def test_band_needs_points():
    net = network([1, 1], [10, 40])
    with pytest.raises(MeasureError):
        measure.s21_min_db(net, 24.25e9, 29.5e9)


def test_rollett_known_answer():
    # matched, S12 S21 = 0.5: K = (1 + 0.25) / 1 = 1.25, |delta| = 0.5
    net = network([20 * math.log10(5)] * 3, [1, 2, 3], s11=0, s22=0, s12=0.1)
    k, delta = measure.stability(net, 1e9, 3e9)
    assert k == pytest.approx(1.25)
    assert delta == pytest.approx(0.5)


def test_rollett_takes_worst_point_either_order():
    import skrf

    f = skrf.Frequency.from_f([1, 2], unit="GHz")
    s = np.zeros((2, 2, 2), complex)
    s[:, 0, 1] = 0.1
    s[0, 1, 0] = 5.0   # K = 1.25
    s[1, 1, 0] = 2.0   # K = (1 + 0.04) / 0.4 = 2.6
    for order in ([0, 1], [1, 0]):
        net = skrf.Network(frequency=skrf.Frequency.from_f(np.array([1, 2]), unit="GHz"),
                           s=s[order], z0=50)
        k, delta = measure.stability(net, 1e9, 2e9)
        assert k == pytest.approx(1.25)
        assert delta == pytest.approx(0.5)


def resistive(y_siemens, z0=50.0):
    """A network of the admittance matrix y at two frequencies, every port on z0."""
    import skrf

    y = np.array([y_siemens, y_siemens], complex)
    return skrf.Network(frequency=skrf.Frequency.from_f([1, 2], unit="GHz"), s=skrf.network.y2s(y, z0), z0=z0)


def input_impedance(network, port):
    reflection = network.s[0, port, port]
    return (network.z0[0, port] * (1 + reflection) / (1 - reflection)).real


def test_mixed_mode_references_known_answer():
    # 25 ohm from each pin to ground: 50 ohm differential and 12.5 ohm common, which
    # against 100 and 25 ohm both reflect -1/3
    mixed = measure.mixed_mode(resistive(np.diag([1 / 25, 1 / 25, 1 / 50])), 0, 1)
    assert np.allclose(mixed.z0[0], [100, 25, 50])
    assert mixed.s[0, 0, 0] == pytest.approx(-1 / 3)
    assert mixed.s[0, 1, 1] == pytest.approx(-1 / 3)
    assert input_impedance(mixed, 0) == pytest.approx(50)
    assert input_impedance(mixed, 1) == pytest.approx(12.5)
    # 100 ohm across the pins alone: matched in differential, open in common mode
    across = 1 / 100
    mixed = measure.mixed_mode(resistive([[across, -across, 0], [-across, across, 0], [0, 0, 1 / 50]]), 0, 1)
    assert abs(mixed.s[0, 0, 0]) == pytest.approx(0, abs=1e-12)
    assert mixed.s[0, 1, 1] == pytest.approx(1)


def test_mixed_mode_sign_follows_the_pins():
    import skrf

    s = np.zeros((2, 3, 3), complex)
    s[:, 2, 0], s[:, 2, 1] = 0.5, -0.5   # the antenna takes the difference of the pins
    s[:, 0, 2], s[:, 1, 2] = 0.5, -0.5
    net = skrf.Network(frequency=skrf.Frequency.from_f([1, 2], unit="GHz"), s=s, z0=50)
    forward = measure.mixed_mode(net, 0, 1)
    assert forward.s[0, 2, 0] == pytest.approx(math.sqrt(0.5))
    assert abs(forward.s[0, 2, 1]) == pytest.approx(0, abs=1e-12)
    assert measure.mixed_mode(net, 1, 0).s[0, 2, 0] == pytest.approx(-math.sqrt(0.5))


def test_mixed_mode_refuses_bad_ports():
    import skrf

    f = skrf.Frequency.from_f([1, 2], unit="GHz")
    with pytest.raises(MeasureError):
        measure.mixed_mode(skrf.Network(frequency=f, s=np.zeros((2, 3, 3)), z0=[50, 50, 75]), 0, 1)
    with pytest.raises(MeasureError):
        measure.mixed_mode(skrf.Network(frequency=f, s=np.zeros((2, 3, 3)), z0=50), 1, 1)
    with pytest.raises(MeasureError):
        measure.mixed_mode(skrf.Network(frequency=f, s=np.zeros((2, 3, 3)), z0=50), 0, 3)

def test_touchstone_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_touchstone(tmp_path / "none.s2p")
    bad = tmp_path / "bad.s2p"
    bad.write_text("# GHz S RI R 50\n1 0 0 x\n")
    with pytest.raises(MeasureError):
        measure.read_touchstone(bad)


def test_touchstone_round_trip(tmp_path):
    net = network([10, 11, 12], [27, 28, 29])
    net.write_touchstone(str(tmp_path / "n"))
    back = measure.read_touchstone(tmp_path / "n.s2p")
    assert measure.s21_min_db(back, 27e9, 29e9) == pytest.approx(10)


# FOURIER POWER

def test_fundamental_amplitude_and_phase():
    f0 = 28e9
    t = np.sort(np.concatenate([np.linspace(0, 1e-9, 4001), np.random.default_rng(1).uniform(0, 1e-9, 500)]))
    v = 0.8 * np.cos(2 * np.pi * f0 * t - 0.3) + 0.2 * np.cos(2 * np.pi * 2 * f0 * t) + 0.5
    phasor = measure.fundamental(t, v, f0, 0.2e-9, 1e-9)
    assert abs(phasor) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.3, abs=2e-3)


def test_fundamental_needs_a_whole_period():
    t = np.linspace(0, 10e-12, 100)
    with pytest.raises(MeasureError):
        measure.fundamental(t, np.sin(t), 28e9, 0, 10e-12)


def test_dbm_known_answer():
    # 1 V peak into 50 ohm is 10 mW
    assert measure.dbm(1.0, 50) == pytest.approx(10.0)
    assert measure.dbm(0.5, 50) == pytest.approx(10 + 20 * math.log10(0.5))


def test_gain_deviation_both_directions():
    pout = [-20, -10, 0, 3, 8]
    assert measure.gain_deviation_db(pout, [15, 15.1, 14.8, 14.6, 10], 3) == pytest.approx(0.4)
    assert measure.gain_deviation_db(pout, [15, 14.9, 15.2, 15.3, 18], 3) == pytest.approx(0.3)


def test_gain_deviation_interpolates_at_the_limit():
    # the gain falls 2 dB between 1 and 5 dBm out, so 1 dB at the 3 dBm limit
    assert measure.gain_deviation_db([-20, 1, 5], [15, 15, 13], 3) == pytest.approx(1.0)
    assert measure.gain_deviation_db([5, -20, 1], [13, 15, 15], 3) == pytest.approx(1.0)


def test_gain_deviation_needs_small_signal_step():
    with pytest.raises(MeasureError):
        measure.gain_deviation_db([-5, 0, 3], [15, 15, 15], 3)


# RINGING

def test_detrended_p2p_removes_line_only():
    t = np.linspace(0, 1e-9, 2001)
    ring = 1e-3 * np.sin(2 * np.pi * 10e9 * t)
    v = 0.3 + 2e6 * t + ring
    assert measure.detrended_p2p(t, v, 0, 1e-9) == pytest.approx(2e-3, rel=0.1)
    assert measure.mean_removed_p2p(t, v, 0, 1e-9) > 1e-3


def test_p2p_window_must_be_covered():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.detrended_p2p(t, t, 0.5e-9, 2e-9)


# THRESHOLDS

def test_crossing_rise_and_fall():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert measure.crossing(x, y, 0.6, "rise") == pytest.approx(1.5)
    assert measure.crossing(x, y, 0.6, "fall") == pytest.approx(3.5)


def test_crossing_absent_or_bad_edge():
    x = np.arange(4.0)
    with pytest.raises(MeasureError):
        measure.crossing(x, np.zeros(4), 0.6, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(x, x, 0.6, "up")


def test_transducer_gain_known_answer():
    # a matched 100 ohm source of 0.2 V open circuit gives 50 uW; 0.5 V peak into 50 ohm is 2.5 mW
    f0 = 28e9
    t = np.linspace(0, 2e-9, 20001)
    source = 0.2 * np.sin(2 * np.pi * f0 * t)
    out = 0.5 * np.sin(2 * np.pi * f0 * t + 1.0)
    gain = measure.transducer_gain_db(t, out, source, f0, 0.5e-9, 2e-9, 50, 100)
    assert gain == pytest.approx(10 * math.log10(2.5e-3 / 50e-6), abs=0.01)
    # swapped: 0.2 V into 50 ohm is 0.4 mW against 0.3125 mW available
    swapped = measure.transducer_gain_db(t, source, out, f0, 0.5e-9, 2e-9, 50, 100)
    assert swapped == pytest.approx(10 * math.log10(0.4 / 0.3125), abs=0.01)


def test_rollett_refuses_three_ports():
    import skrf

    net = skrf.Network(frequency=skrf.Frequency.from_f(np.array([1, 2]), unit="GHz"),
                       s=np.zeros((2, 3, 3), complex), z0=50)
    with pytest.raises(MeasureError):
        measure.stability(net, 1e9, 2e9)
