import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def rapp(psat_dbm, gain_db, smoothness, pin_dbm):
    """Output power and gain of a Rapp amplifier, all in dB."""
    vsat = math.sqrt(2 * 50 * 1e-3 * 10 ** (psat_dbm / 10))
    vin = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))
    linear = 10 ** (gain_db / 20) * vin
    vout = linear / (1 + (linear / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    pout = 10 * np.log10(vout ** 2 / (2 * 50) / 1e-3)
    return pout, pout - np.asarray(pin_dbm)


def test_compression_point_of_a_rapp_curve():
    # p = 1: the gain is 1 dB down where the output is 0.4535 of the saturated voltage
    pin = np.linspace(-40, 10, 2001)
    pout, gain = rapp(12.0, 20.0, 1.0, pin)
    assert datasheet.compression_point(pout, gain) == pytest.approx(12.0 + 20 * math.log10(0.45347), abs=0.02)
    assert datasheet.compression_point(pout, gain, 3.0) > datasheet.compression_point(pout, gain, 1.0)


def test_compression_point_refuses_curves_that_do_not_compress():
    pin = np.linspace(-40, -20, 21)
    pout, gain = rapp(12.0, 20.0, 1.0, pin)
    with pytest.raises(DatasheetError):
        datasheet.compression_point(pout, gain)
    with pytest.raises(DatasheetError):
        datasheet.compression_point([1.0, np.nan], [20.0, 18.0])


def test_spread_takes_least_and_greatest_in_either_order():
    assert datasheet.spread({"tt": 2.0, "ss_hot": 1.0, "ff_cold": 3.0}) == (1.0, 2.0, 3.0)
    assert datasheet.spread({"tt": 2.0, "ss_hot": 3.0, "ff_cold": 1.0}) == (1.0, 2.0, 3.0)
    with pytest.raises(DatasheetError):
        datasheet.spread({"ss_hot": 1.0})


def test_read_csv_needs_columns_and_numbers(tmp_path):
    path = tmp_path / "a.csv"
    path.write_text("pin_dbm,gain_db\n-30,20\n-20,19.5\n")
    assert datasheet.read_csv(path, ("pin_dbm", "gain_db")).shape == (2, 2)
    with pytest.raises(DatasheetError):
        datasheet.read_csv(path, ("pin_dbm", "phase_deg"))
    path.write_text("pin_dbm,gain_db\n-30,x\n")
    with pytest.raises(DatasheetError):
        datasheet.read_csv(path, ("pin_dbm", "gain_db"))
    with pytest.raises(DatasheetError):
        datasheet.read_csv(tmp_path / "missing.csv", ("pin_dbm",))
