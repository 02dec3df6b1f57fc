import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import ofdm  # noqa: E402
import pa_model  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = characterise.F0
PS = 1e-12
NS = 1e-9


def rapp_points(gain_db=25.0, psat_dbm=13.0, smoothness=2.0, pins=np.arange(-50, 0.01, 0.5)):
    linear = 10 ** ((pins + gain_db) / 10)
    psat = 10 ** (psat_dbm / 10)
    out = linear / (1 + (linear / psat) ** smoothness) ** (1 / smoothness)
    return pins, 10 * np.log10(out) - pins


# MODEL

def test_rapp_compression_is_kept():
    pins, gains = rapp_points(smoothness=2.0)
    model = pa_model.PaModel(pins, gains, np.zeros_like(pins))
    # where the linear output reaches Psat, a Rapp curve of smoothness p is 10 log(2) / p down
    at_psat = 13.0 - 25.0
    assert model.gain_db(at_psat) == pytest.approx(25.0 - 10 * math.log10(2) / 2, abs=0.01)

    def out(linear_dbm):
        linear = 10 ** (linear_dbm / 10)
        return 10 * math.log10(linear / (1 + (linear / 10 ** 1.3) ** 2) ** 0.5)

    linear_3dbm = brentq(lambda value: out(value) - 3.0, -10, 20)
    assert model.gain_deviation_db(3.0) == pytest.approx(linear_3dbm - 3.0, abs=0.005)


def test_model_is_flat_below_and_held_above():
    pins, gains = rapp_points(pins=np.arange(-40, -4.9, 5.0))
    model = pa_model.PaModel(pins, gains, np.linspace(10, 4, pins.size))
    assert model.gain_db(-60) == pytest.approx(gains[0])
    assert model.phase_deg(-60) == pytest.approx(0.0)
    assert model.phase_deg(0) == pytest.approx(-6.0)
    top = pins[-1] + gains[-1]
    assert model.pout_dbm(5.0) == pytest.approx(top)
    assert model.pout_dbm(20.0) == pytest.approx(top)


def test_model_applies_gain_and_phase_with_their_sign():
    pins = np.array([-40.0, -30.0, -20.0])
    model = pa_model.PaModel(pins, [20.0, 20.0, 20.0], [0.0, 0.0, 30.0])
    x = 10 ** (-20 / 20) * np.exp(1j * 0.5)
    y = model(np.array([x]))[0]
    assert 20 * math.log10(abs(y) / abs(x)) == pytest.approx(20.0)
    assert math.degrees(np.angle(y / x)) == pytest.approx(30.0)
    assert model(np.array([0j]))[0] == 0


def test_pin_for_pout_and_the_small_signal_check():
    pins, gains = rapp_points()
    model = pa_model.PaModel(pins, gains, np.zeros_like(pins))
    pin = model.pin_for_pout(3.0)
    assert float(model.pout_dbm(pin)) == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(pa_model.ModelError):
        model.pin_for_pout(20.0)
    high = pa_model.PaModel(pins[pins > -15], gains[pins > -15], np.zeros(np.count_nonzero(pins > -15)))
    with pytest.raises(pa_model.ModelError):
        high.gain_deviation_db(3.0)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "backwards"])
def test_model_rejects_garbled_points(case):
    pins, gains, phases = [-40.0, -30.0, -20.0, -10.0], [20.0, 20.0, 19.8, 18.0], [0.0, 0.1, 0.4, 2.0]
    if case == "nan":
        gains[2] = math.nan
    elif case == "short":
        pins, gains, phases = pins[:2], gains[:2], phases[:2]
    elif case == "unequal":
        phases = phases[:3]
    else:
        pins = pins[::-1]
    with pytest.raises(pa_model.ModelError):
        pa_model.PaModel(pins, gains, phases)


def test_points_file_round_trip(tmp_path):
    rows = [[-40, -20, 20, 0], [-30, -10, 20, 0.5], [-20, -0.2, 19.8, 1.5]]
    pa_model.write_table(tmp_path / "points.csv", rows)
    model = pa_model.from_points(tmp_path / "points.csv")
    assert model.gain_db(-20) == pytest.approx(19.8)
    assert model.phase_deg(-20) == pytest.approx(1.5)


@pytest.mark.parametrize("text", [
    "pin_dbm,pout_dbm,gain_db\n-40,-20,20\n-30,-10,20\n-20,0,20\n",
    "pin_dbm,pout_dbm,gain_db,phase_deg\n-40,-20,20,0\n-30,-10,nan,0\n-20,0,20,0\n",
    "pin_dbm,pout_dbm,gain_db,phase_deg\n-40,-20,20,0\n-30,-10,20\n-20,0,20,0\n",
    "pin_dbm,pout_dbm,gain_db,phase_deg\n",
    "",
])
def test_points_file_garbled(tmp_path, text):
    (tmp_path / "points.csv").write_text(text)
    with pytest.raises(pa_model.ModelError):
        pa_model.from_points(tmp_path / "points.csv")


def test_points_file_missing(tmp_path):
    with pytest.raises(pa_model.ModelError):
        pa_model.from_points(tmp_path / "points.csv")


# SWEEP READS

def tones(source_peak, out_peak, phase_deg, stop=1.0 * NS):
    time = np.arange(0, stop + PS / 4, 0.5 * PS)
    carrier = 2 * np.pi * F0 * time
    return time, {
        "v(srcp)": source_peak * np.sin(carrier),
        "v(srcn)": -source_peak * np.sin(carrier),
        "v(ant)": out_peak * np.sin(carrier + math.radians(phase_deg)),
        "v(env)": np.full(time.size, source_peak),
    }


@pytest.mark.parametrize("phase", [30.0, -30.0])
def test_level_power_scaling_and_phase_sign(phase):
    time, waves = tones(0.01, 0.5, phase)
    pin, pout, gain, found = characterise.read_level(time, waves, 0.5 * NS, 1.0 * NS)
    # 20 mV peak across 100 ohm of source: 0.5 uW available
    assert pin == pytest.approx(10 * math.log10(0.01 ** 2 / 200 / 1e-3), abs=0.01)
    assert pin == pytest.approx(-33.01, abs=0.01)
    assert pout == pytest.approx(10 * math.log10(0.5 ** 2 / 100 / 1e-3), abs=0.01)
    assert gain == pytest.approx(pout - pin)
    assert found == pytest.approx(phase, abs=0.05)


def test_level_with_a_common_mode_source_fails():
    time, waves = tones(0.01, 0.5, 0.0)
    waves["v(srcn)"] = waves["v(srcp)"]
    with pytest.raises(MeasureError):
        characterise.read_level(time, waves, 0.5 * NS, 1.0 * NS)


def test_drive_must_be_flat_in_the_read():
    time, waves = tones(0.01, 0.5, 0.0)
    characterise.check_flat(time, waves["v(env)"], 0.5 * NS, 1.0 * NS)
    ramp = waves["v(env)"] * (1 + 0.01 * time / NS)
    with pytest.raises(MeasureError):
        characterise.check_flat(time, ramp, 0.5 * NS, 1.0 * NS)


def test_phase_unwraps_across_180_degrees():
    assert characterise.unwrap_deg([178.0, -179.0, -175.0]) == pytest.approx([178.0, 181.0, 185.0])


def write_run(folder, time, waves, name="model_hold", columns=characterise.WAVES):
    (folder / f"{name}.sp").write_text(f"* test\n.control\nwrdata {name}.dat {' '.join(columns)}\n.endc\n")
    data = np.column_stack([time] + [waves[column] for column in columns])
    np.savetxt(folder / f"{name}.dat", data)


def test_hold_is_read_at_its_asymptote(tmp_path):
    stop = characterise.EDGE + characterise.HOLD
    time, waves = tones(0.01, 0.5, 10.0, stop=stop)
    settling = 1 - 0.1 * np.exp(-time / (0.4 * NS))
    waves["v(ant)"] = waves["v(ant)"] * settling
    write_run(tmp_path, time, waves)
    point, drift = characterise.reduce_hold(tmp_path, "model_hold", stop)
    assert point[1] == pytest.approx(10 * math.log10(0.5 ** 2 / 100 / 1e-3), abs=0.01)
    assert drift > 0.005
    assert point[3] == pytest.approx(10.0, abs=0.05)


def test_run_file_with_missing_columns_fails(tmp_path):
    time, waves = tones(0.01, 0.5, 0.0)
    write_run(tmp_path, time, waves, columns=characterise.WAVES[:3])
    with pytest.raises(MeasureError):
        characterise.load(tmp_path, "model_hold")


def test_run_file_with_nan_fails(tmp_path):
    time, waves = tones(0.01, 0.5, 0.0)
    waves["v(ant)"][100] = math.nan
    write_run(tmp_path, time, waves)
    with pytest.raises(MeasureError):
        characterise.load(tmp_path, "model_hold")


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        characterise.load(tmp_path, "model_hold")


# OFDM

@pytest.fixture(scope="module")
def record():
    return ofdm.Record(symbols=2, oversample=2)


def test_record_numerology(record):
    assert record.data.shape == (2, 3168)
    assert record.rate == pytest.approx(2 * 491.52e6)
    assert record.prefixes == [2 * 544, 2 * 288]
    assert record.waveform.size == 2 * 8192 + 2 * (544 + 288)
    assert np.mean(np.abs(record.data) ** 2) == pytest.approx(1.0, abs=0.05)
    assert ofdm.CHANNEL == pytest.approx(380.16e6)


def test_qam64_corners():
    assert ofdm.qam64([0, 0, 0, 0, 0, 0])[0] == pytest.approx((3 + 3j) / math.sqrt(42))
    assert ofdm.qam64([1, 1, 1, 1, 1, 1])[0] == pytest.approx((-7 - 7j) / math.sqrt(42))
    assert ofdm.qam64([0, 1, 1, 0, 1, 1])[0] == pytest.approx((7 - 1j) / math.sqrt(42))


def test_record_round_trip(record):
    assert ofdm.evm_db(record.demodulate(record.waveform * 0.3j), record.data) < -200


@pytest.mark.parametrize("target", [-30.0, -24.0])
def test_evm_of_known_noise(target):
    rng = np.random.default_rng(5)
    ideal = ofdm.qam64(rng.integers(0, 2, 6 * 40000))
    sigma = math.sqrt(np.mean(np.abs(ideal) ** 2) * 10 ** (target / 10) / 2)
    noise = sigma * (rng.standard_normal(ideal.size) + 1j * rng.standard_normal(ideal.size))
    received = 0.4 * np.exp(1j * 2.0) * (ideal + noise)
    assert ofdm.evm_db(received, ideal) == pytest.approx(target, abs=0.1)


def test_evm_through_a_compressing_model(record):
    pins, gains = rapp_points()
    model = pa_model.PaModel(pins, gains, np.zeros_like(pins))
    linear = ofdm.evm_db(record.demodulate(model(record.waveform * 10 ** (-35 / 20))), record.data)
    driven = ofdm.evm_db(record.demodulate(model(record.waveform * 10 ** (-15 / 20))), record.data)
    assert linear < -40
    assert -40 < driven < -10


def test_evm_rejects_garbled_input(record):
    with pytest.raises(ofdm.OfdmError):
        ofdm.evm_db(record.data.ravel()[:-1], record.data)
    bad = record.data.copy()
    bad[0, 0] = math.nan
    with pytest.raises(ofdm.OfdmError):
        ofdm.evm_db(bad, record.data)
    with pytest.raises(ofdm.OfdmError):
        record.demodulate(record.waveform[:-1])


def test_papr_of_a_known_peak():
    waveform = np.ones(100000, complex)
    waveform[7] = math.sqrt(10)
    assert ofdm.papr_db(waveform) == pytest.approx(10.0, abs=0.01)
    assert ofdm.papr_db(np.exp(1j * np.linspace(0, 50, 1000))) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ofdm.OfdmError):
        ofdm.papr_db(np.zeros(10))


def band_spectrum(lower_share, upper_share):
    frequency = np.arange(-900e6, 900e6, 0.5e6)
    density = np.full(frequency.size, 1e-12)
    density[np.abs(frequency) <= ofdm.CHANNEL / 2] = 1.0
    density[np.abs(frequency + 400e6) <= ofdm.CHANNEL / 2] = lower_share
    density[np.abs(frequency - 400e6) <= ofdm.CHANNEL / 2] = upper_share
    return frequency, density


@pytest.mark.parametrize("lower, upper", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_aclr_takes_the_worse_side(lower, upper):
    worst, found_lower, found_upper = ofdm.aclr_db(*band_spectrum(lower, upper))
    assert worst == pytest.approx(-30.0, abs=0.1)
    assert found_lower == pytest.approx(10 * math.log10(lower), abs=0.1)
    assert found_upper == pytest.approx(10 * math.log10(upper), abs=0.1)


def test_worse_in_both_orders():
    assert ofdm.worse(-40.0, -35.0) == -35.0
    assert ofdm.worse(-35.0, -40.0) == -35.0
    with pytest.raises(ofdm.OfdmError):
        ofdm.worse(-35.0, math.nan)


def test_spectrum_of_the_record_is_in_its_channel(record):
    frequency, density = ofdm.spectrum(record.waveform, record.rate)
    worst, _, _ = ofdm.aclr_db(frequency, density)
    assert worst < -30
    main = ofdm.band_power(frequency, density, 0.0, ofdm.CHANNEL)
    assert main == pytest.approx(np.mean(np.abs(record.waveform) ** 2), rel=0.05)
