"""Reductions shared by the post scripts: S-parameters, Fourier power, gain and ringing."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# FILE READERS

def read_wrdata(path, columns=None):
    """Rows of an ngspice wrdata file as a float array, one column a value.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n
    columns. A missing, empty or partly written file raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    if columns is not None and width != columns:
        raise MeasureError(f"{path}: {width} columns, expected {columns}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def read_touchstone(path):
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: unreadable Touchstone file ({error})")
    if network.frequency.npoints < 2 or not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: too few points or non-finite data")
    return network


# S-PARAMETERS

def _band(network, f_lo, f_hi):
    f = network.frequency.f
    inside = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {f_lo:g} and {f_hi:g} Hz")
    return inside


def s21_min_db(network, f_lo, f_hi):
    inside = _band(network, f_lo, f_hi)
    return float(np.min(20 * np.log10(np.abs(network.s[inside, 1, 0]))))


def s21_ripple_db(network, f_lo, f_hi):
    """Spread of S21 in the band, highest less lowest, in dB."""
    inside = _band(network, f_lo, f_hi)
    gain = 20 * np.log10(np.abs(network.s[inside, 1, 0]))
    return float(np.max(gain) - np.min(gain))


def loss_max_db(network, f_lo, f_hi):
    """Largest insertion loss in the band, as a positive number of dB."""
    inside = _band(network, f_lo, f_hi)
    return float(np.max(-20 * np.log10(np.abs(network.s[inside, 1, 0]))))


def return_loss_min_db(network, port, f_lo, f_hi):
    """Smallest return loss of one port (0 is the first) in the band, as a positive number of dB."""
    inside = _band(network, f_lo, f_hi)
    if not 0 <= port < network.nports:
        raise MeasureError(f"no port {port} in a {network.nports}-port")
    reflection = np.abs(network.s[inside, port, port])
    if np.any(reflection <= 0):
        raise MeasureError("a reflection of zero has no return loss in dB")
    return float(np.min(-20 * np.log10(reflection)))


def stability(network, f_lo, f_hi):
    """Lowest Rollett K and highest |delta| in the band.

    K is scikit-rf's Network.stability, which takes a unilateral point (S12 S21 = 0) as
    infinite K, so stable.
    """
    inside = _band(network, f_lo, f_hi)
    if network.nports != 2:
        raise MeasureError(f"stability needs a two-port, not {network.nports} ports")
    s = network.s[inside]
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = network.stability[inside]
    return float(np.min(k)), float(np.max(np.abs(delta)))


def subnetwork(network, ports):
    """The network of the given ports, the others on their references.

    Network.subnetwork of scikit-rf 2.3 leaves port_modes a list, which its Touchstone 2
    writer cannot take, so the network is built anew.
    """
    import skrf

    return skrf.Network(frequency=network.frequency, s=network.s[:, ports][:, :, ports],
                        z0=np.asarray(network.z0)[:, ports])


def mixed_mode(network, positive, negative):
    """Mixed-mode S-parameters of a network whose ports positive and negative are the two
    sides of one differential port, every port on the same real reference z0.

    The ports come out as differential, common, then the others in their order, with
    references 2 z0, z0 / 2 and z0. The differential wave is (a_p - a_n) / sqrt 2 and the
    common one (a_p + a_n) / sqrt 2, so the transform is orthogonal.
    """
    import skrf

    z0 = np.asarray(network.z0)
    if not (np.allclose(z0, z0.flat[0]) and np.isreal(z0.flat[0]) and z0.flat[0].real > 0):
        raise MeasureError("mixed-mode needs every port on one real reference")
    ports = network.nports
    if positive == negative or not (0 <= positive < ports and 0 <= negative < ports):
        raise MeasureError(f"ports {positive} and {negative} are not two ports of a {ports}-port")
    others = [port for port in range(ports) if port not in (positive, negative)]
    transform = np.zeros((ports, ports))
    transform[0, positive], transform[0, negative] = 1 / math.sqrt(2), -1 / math.sqrt(2)
    transform[1, positive], transform[1, negative] = 1 / math.sqrt(2), 1 / math.sqrt(2)
    for row, port in enumerate(others, 2):
        transform[row, port] = 1
    s = transform @ network.s @ transform.T
    reference = z0.flat[0].real
    return skrf.Network(frequency=network.frequency, s=s,
                        z0=[2 * reference, reference / 2] + [reference] * len(others))


# LARGE SIGNAL

def fundamental(t, v, f0, t_start, t_stop):
    """Complex peak phasor of v at f0, over the whole periods between t_start and t_stop.

    The waveform is resampled on a uniform grid of 64 points a period, because the
    simulator's time step varies.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    periods = math.floor((t_stop - t_start) * f0 + 1e-6)
    if periods < 1 or t_start < t[0] - 1e-15 or t_start + periods / f0 > t[-1] * (1 + 1e-9):
        raise MeasureError("the window holds no whole period of the data")
    points = 64 * periods
    grid = t_start + np.arange(points) / (64 * f0)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid))


def dbm(peak_volts, r_ohm):
    power = abs(peak_volts) ** 2 / (2 * r_ohm)
    if power <= 0:
        raise MeasureError("zero power has no dBm")
    return 10 * math.log10(power / 1e-3)


def gain_deviation_db(pout_dbm, gain_db, pout_max_dbm):
    """Largest |G - G0| for output up to pout_max_dbm.

    G0 is the gain of the weakest drive step, which must lie at least 10 dB below the
    output limit so that it is small-signal. Where the steps straddle the limit, the
    gain at the limit itself is interpolated from the two steps around it.
    """
    pout = np.asarray(pout_dbm, float)
    gain = np.asarray(gain_db, float)
    if pout.shape != gain.shape or pout.size < 2:
        raise MeasureError("need two or more drive steps")
    weakest = int(np.argmin(pout))
    if pout[weakest] > pout_max_dbm - 10:
        raise MeasureError("the weakest step is not small-signal")
    inside = pout <= pout_max_dbm
    gains = list(gain[inside])
    above = np.flatnonzero(~inside)
    if above.size:
        lower = np.flatnonzero(inside)[np.argmax(pout[inside])]
        upper = above[np.argmin(pout[above])]
        share = (pout_max_dbm - pout[lower]) / (pout[upper] - pout[lower])
        gains.append(gain[lower] + share * (gain[upper] - gain[lower]))
    return float(np.max(np.abs(np.array(gains) - gain[weakest])))


# RINGING

def _window(t, v, t0, t1):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape:
        raise MeasureError("time and value arrays differ")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3 or t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise MeasureError(f"the data does not cover {t0:g} to {t1:g} s")
    return t[inside], v[inside]


def detrended_p2p(t, v, t0, t1):
    """Peak-to-peak of v between t0 and t1 after removing a least-squares line."""
    tw, vw = _window(t, v, t0, t1)
    slope, offset = np.polyfit(tw - tw[0], vw, 1)
    rest = vw - (offset + slope * (tw - tw[0]))
    return float(np.max(rest) - np.min(rest))


def mean_removed_p2p(t, v, t0, t1):
    tw, vw = _window(t, v, t0, t1)
    return float(np.max(vw) - np.min(vw))


# THRESHOLDS

def crossing(x, y, level, edge):
    """First x where y crosses level on a rising or falling edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.shape != y.shape or x.size < 2:
        raise MeasureError("x and y differ or are too short")
    above = y > level
    for i in range(1, x.size):
        if edge == "rise" and above[i] and not above[i - 1]:
            break
        if edge == "fall" and above[i - 1] and not above[i]:
            break
    else:
        raise MeasureError(f"no {edge} through {level:g}")
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))


def transducer_gain_db(t, v_out, v_source, f0, t_start, t_stop, r_load, r_source):
    """Power delivered to r_load over the power available from a source of open-circuit
    voltage v_source behind r_source, at f0."""
    out = fundamental(t, v_out, f0, t_start, t_stop)
    source = fundamental(t, v_source, f0, t_start, t_stop)
    if abs(source) == 0:
        raise MeasureError("the source has no power at f0")
    delivered = abs(out) ** 2 / (2 * r_load)
    available = abs(source) ** 2 / (8 * r_source)
    return 10 * math.log10(delivered / available)


# POST SCRIPTS

def run_post(reduce, argv, usage):
    """Main of a post script: reduce(folder) gives note lines and figures, which are
    printed as "name = value"; a MeasureError prints nothing and exits 1."""
    if len(argv) > 2:
        print(usage, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        notes, figures = reduce(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
