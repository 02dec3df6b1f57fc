"""Complex-baseband model of unapa28 at 28 GHz.

The amplifier is memoryless in the envelope:

    y = G(|x|) x,    G(A) = g(A) exp(j phi(A))

x and y are complex envelopes scaled so that |x|^2 is the available input power and
|y|^2 the power delivered to the 50 ohm antenna load, both in mW. g and phi come from
the AM-AM and AM-PM points of a swept 28 GHz transient:

- gain in dB and phase in degrees are each a shape-preserving piecewise cubic (PCHIP)
  against input power in dBm through the measured points, so the curve never leaves
  the range of its neighbouring points;
- below the lowest point the gain and phase are those of the lowest point, which is
  small-signal;
- above the top point the output power and phase are held at the top point's.

phi is the AM-PM, taken relative to the lowest point. The insertion phase is a
constant rotation that a receiver's gain estimate removes, and is kept apart.
"""

import csv
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

COLUMNS = ["pin_dbm", "pout_dbm", "gain_db", "phase_deg"]
SMALL_SIGNAL_MARGIN_DB = 10


class ModelError(RuntimeError):
    pass


def _checked(values, name, size=None):
    array = np.asarray(values, float)
    if array.ndim != 1 or array.size < 3:
        raise ModelError(f"{name}: need three or more points")
    if size is not None and array.size != size:
        raise ModelError(f"{name}: {array.size} points, expected {size}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: non-finite values")
    return array


class PaModel:
    def __init__(self, pin_dbm, gain_db, phase_deg):
        self.pin = _checked(pin_dbm, "pin_dbm")
        self.gain = _checked(gain_db, "gain_db", self.pin.size)
        phase = _checked(phase_deg, "phase_deg", self.pin.size)
        if np.any(np.diff(self.pin) <= 0):
            raise ModelError("pin_dbm must increase from point to point")
        self.phase = phase - phase[0]
        self.phase_small = float(phase[0])
        self._gain = PchipInterpolator(self.pin, self.gain)
        self._phase = PchipInterpolator(self.pin, self.phase)

    @property
    def gain_small_db(self):
        return float(self.gain[0])

    @property
    def pout_top_dbm(self):
        return float(self.pin[-1] + self.gain[-1])

    # CURVES

    def gain_db(self, pin_dbm):
        pin = np.asarray(pin_dbm, float)
        inside = np.clip(pin, self.pin[0], self.pin[-1])
        gain = self._gain(inside)
        return np.where(pin > self.pin[-1], self.pout_top_dbm - pin, gain)

    def phase_deg(self, pin_dbm):
        pin = np.clip(np.asarray(pin_dbm, float), self.pin[0], self.pin[-1])
        return self._phase(pin)

    def pout_dbm(self, pin_dbm):
        return np.asarray(pin_dbm, float) + self.gain_db(pin_dbm)

    def __call__(self, x):
        x = np.asarray(x, complex)
        power = np.abs(x) ** 2
        pin = 10 * np.log10(np.maximum(power, 1e-30))
        pin = np.where(power > 0, pin, self.pin[0])
        gain = 10 ** (self.gain_db(pin) / 20) * np.exp(1j * np.radians(self.phase_deg(pin)))
        return gain * x

    # READINGS

    def pin_for_pout(self, pout_dbm):
        """Lowest input power at which the model's output reaches pout_dbm."""
        grid = np.linspace(self.pin[0], self.pin[-1], 4001)
        above = np.flatnonzero(self.pout_dbm(grid) >= pout_dbm)
        if above.size == 0:
            raise ModelError(f"the model never reaches {pout_dbm:g} dBm out")
        if above[0] == 0:
            if self.pout_dbm(grid[0]) == pout_dbm:
                return float(grid[0])
            raise ModelError(f"the lowest point is already above {pout_dbm:g} dBm out")
        low, high = grid[above[0] - 1], grid[above[0]]
        return float(brentq(lambda pin: float(self.pout_dbm(pin)) - pout_dbm, low, high, xtol=1e-9))

    def gain_deviation_db(self, pout_max_dbm):
        """Largest |gain - small-signal gain| for output up to pout_max_dbm."""
        if self.pin[0] + self.gain[0] > pout_max_dbm - SMALL_SIGNAL_MARGIN_DB:
            raise ModelError("the lowest point is not small-signal")
        top = self.pin_for_pout(pout_max_dbm)
        grid = np.linspace(self.pin[0], top, 2001)
        return float(np.max(np.abs(self.gain_db(grid) - self.gain_small_db)))

    # FILES

    def curve(self, step_db=0.1, over_db=3.0):
        pin = np.arange(self.pin[0] - over_db, self.pin[-1] + over_db + step_db / 2, step_db)
        return pin, self.pout_dbm(pin), self.gain_db(pin), self.phase_deg(pin)

    def parameters(self):
        return {
            "form": "y = G(|x|) x, G = 10^(gain_db/20) exp(j phase_deg), |x|^2 and |y|^2 in mW",
            "fit": "PCHIP of gain_db and phase_deg against pin_dbm; flat gain below the lowest point, "
                   "output held at the top point above it; phase relative to the lowest point",
            "insertion_phase_deg": self.phase_small,
            "knots": [dict(pin_dbm=float(p), gain_db=float(g), phase_deg=float(f))
                      for p, g, f in zip(self.pin, self.gain, self.phase)],
        }

    def write_fit(self, path):
        Path(path).write_text(json.dumps(self.parameters(), indent=1) + "\n")

    @classmethod
    def read_fit(cls, path):
        try:
            knots = json.loads(Path(path).read_text())["knots"]
            return cls([k["pin_dbm"] for k in knots], [k["gain_db"] for k in knots],
                       [k["phase_deg"] for k in knots])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: unreadable fit ({error})")


def write_table(path, rows, columns=COLUMNS, comment=None):
    with open(path, "w", newline="") as handle:
        if comment:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path, columns=COLUMNS):
    """Columns of a CSV file with a header line, as float arrays; comment lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ModelError(f"{path}: no header")
    table = list(csv.reader(lines))
    header = [word.strip() for word in table[0]]
    missing = [column for column in columns if column not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    if len(table) < 2:
        raise ModelError(f"{path}: no data")
    found = {}
    for column in columns:
        index = header.index(column)
        values = []
        for number, row in enumerate(table[1:], 2):
            try:
                value = float(row[index])
            except (IndexError, ValueError):
                raise ModelError(f"{path}: line {number}: no number in {column}")
            if not math.isfinite(value):
                raise ModelError(f"{path}: line {number}: {column} is not finite")
            values.append(value)
        found[column] = np.array(values)
    return found


def from_points(path):
    table = read_table(path)
    return PaModel(table["pin_dbm"], table["gain_db"], table["phase_deg"])
