import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import mos_nets  # noqa: E402
import post_power  # noqa: E402
from measure import MeasureError  # noqa: E402

F0 = post_power.F0
NS = 1e-9


# SETTLING FIT

def test_fit_recovers_a_known_exponential():
    t = np.linspace(1, 8, 15) * NS
    settled, step, tau = post_power.settle_fit(t, 12.0 - 0.3 * np.exp(-(t - t[0]) / (4.7 * NS)))
    assert settled == pytest.approx(12.0, abs=1e-6)
    assert step == pytest.approx(-0.3, abs=1e-6)
    assert tau == pytest.approx(4.7 * NS, rel=1e-3)


@pytest.mark.parametrize("step", [-0.3, 0.3, -0.6, 0.6])
def test_fit_keeps_sign_and_size(step):
    t = np.linspace(0, 7, 15) * NS
    y = 9.5 + step * np.exp(-t / (3 * NS))
    settled, found, _ = post_power.settle_fit(t, y)
    assert settled == pytest.approx(9.5, abs=1e-5)
    assert found == pytest.approx(step, abs=1e-5)
    assert settled - y[-1] == pytest.approx(-step * math.exp(-7 / 3), abs=1e-5)


def test_fit_with_a_given_time_constant():
    t = np.linspace(0, 5, 11) * NS
    settled, step, tau = post_power.settle_fit(t, 4.2 + 0.1 * np.exp(-t / (2 * NS)), tau=2 * NS)
    assert (settled, step, tau) == pytest.approx((4.2, 0.1, 2 * NS), abs=1e-9)


def test_fit_accepts_a_flat_hold():
    t = np.linspace(0, 5, 11) * NS
    settled, _, _ = post_power.settle_fit(t, np.full(t.size, 11.0))
    assert settled == pytest.approx(11.0, abs=1e-9)


def test_fit_takes_a_flat_noisy_hold_as_settled():
    # the ff_cold hold of one power run: flat to 1 mdB, which a free fit ran to 20 ns
    t = (13.25 + 0.5 * np.arange(6)) * NS
    y = np.array([14.0949, 14.0954, 14.0945, 14.0946, 14.0947, 14.0943])
    settled, _, tau = post_power.settle_fit(t, y)
    assert settled == pytest.approx(np.mean(y[1:]), abs=2e-4)
    assert tau == pytest.approx(post_power.TAU_MIN)


def test_fit_still_refuses_a_slow_drift_just_over_the_flat_limit():
    t = (13.25 + 0.5 * np.arange(6)) * NS
    for sign in (1, -1):
        y = 14.0 + sign * 0.002 * np.arange(6)
        with pytest.raises(MeasureError):
            post_power.settle_fit(t, y)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "backwards", "drift", "tau"])
def test_fit_rejects_garbled_input(case):
    t = np.linspace(0, 5, 11) * NS
    y = 3.0 + 0.1 * np.exp(-t / NS)
    tau = None
    if case == "nan":
        y[4] = np.nan
    elif case == "short":
        t, y = t[:3], y[:3]
    elif case == "unequal":
        y = y[:-1]
    elif case == "backwards":
        t = t[::-1]
    elif case == "drift":
        y = 3.0 + 0.2 * t / NS
    else:
        tau = -1 * NS
    with pytest.raises(MeasureError):
        post_power.settle_fit(t, y, tau)


# WHOLE BENCH

def edge(time, start):
    x = np.clip((time - start) / NS, 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def amplitude(dbm):
    return math.sqrt(0.2 * 10 ** (dbm / 10))


# available power (dBm), flat length (ns); every level follows a 1 ns raised-cosine edge
SCHEDULE = [(-50, 0.4), (-30, 0.4), (-25, 0.4), (-20, 1.5), (-15, 6.0)]
GAIN_DB = 20.0
COMPRESSED_DB = 1.0  # gain lost at the held levels
HOLD_TAU = 2.0 * NS
HOLD_STEP_DB = -0.3  # output power, in dB, at the start of the hold against its asymptote


def bench_waves(vcb_side="p"):
    """Every column of power.dat for SCHEDULE, sampled at 64 points a period."""
    starts = np.cumsum([0] + [1 + flat for _, flat in SCHEDULE])[:-1] * NS
    stop = starts[-1] + (1 + SCHEDULE[-1][1]) * NS
    time = np.arange(int(round(stop * F0 * 64)) + 1) / (F0 * 64)
    env = np.zeros_like(time)
    previous = 0.0
    for (dbm, _), start in zip(SCHEDULE, starts):
        env += (amplitude(dbm) - previous) * edge(time, start)
        previous = amplitude(dbm)
    level = np.searchsorted(starts, time, side="right") - 1
    hold_from = starts[-1] + NS
    gain_db = np.where(level >= 3, GAIN_DB - COMPRESSED_DB, GAIN_DB)
    gain_db = gain_db + np.where(time > hold_from, HOLD_STEP_DB * np.exp(-(time - hold_from) / HOLD_TAU), 0)
    p_avail = (2 * env) ** 2 / 800
    peak = np.sqrt(2 * 50 * p_avail * 10 ** (gain_db / 10))

    columns = mos_nets.wrdata_columns(post_power.DECK, "power.dat")
    waves = {column.lower(): np.zeros_like(time) for column in columns}
    waves["v(env)"] = env
    waves["v(ant)"] = peak * np.sin(2 * np.pi * F0 * time)
    waves["v(vcc)"] = np.full_like(time, 2.5)
    waves["i(vcc)"] = np.where(level >= 3, -0.04, -0.02)
    waves["ib_drv"] = np.where(level >= 3, -50e-6, 10e-6)
    # the cascode's Vcb follows the output swing; its edges overshoot, which the reads must miss
    vcas = 1.6 - 0.05 * (1 - np.exp(-np.clip(time - hold_from, 0, None) / HOLD_TAU))
    waves["v(xcore.vcas)"] = vcas
    swing = 2.5 + 4 * peak
    flat = np.all([(time <= start) | (time >= start + NS) for start in starts], axis=0)
    spike = np.where(flat, 0, 3.0)
    waves[f"v(xcore.c2_{vcb_side})"] = swing + spike
    waves["v(xcore.c2_" + ("n" if vcb_side == "p" else "p") + ")"] = np.full_like(time, 2.5)
    mos = {"v(xcore.xsw.gate)": np.where(flat, 1.1, 1.5)}
    return time, columns, waves, mos, hold_from, stop, swing, vcas


def write_bench(folder, time, columns, waves, mos):
    np.savetxt(folder / "power.dat", np.column_stack([time] + [waves[column.lower()] for column in columns]))
    mos_columns = mos_nets.wrdata_columns(post_power.DECK, "power_mos.dat")
    np.savetxt(folder / "power_mos.dat",
               np.column_stack([time] + [mos.get(column.lower(), np.zeros_like(time)) for column in mos_columns]))


@pytest.mark.parametrize("side", ["p", "n"])
def test_bench_known_answer(tmp_path, side):
    time, columns, waves, mos, hold_from, stop, swing, vcas = bench_waves(side)
    write_bench(tmp_path, time, columns, waves, mos)
    rows, figures = post_power.reduce(tmp_path)
    assert [round(row["pin_dbm"], 6) for row in rows] == [dbm for dbm, _ in SCHEDULE]
    assert [row["gain_db"] for row in rows[:3]] == pytest.approx([GAIN_DB] * 3, abs=0.01)
    assert rows[3]["gain_db"] == pytest.approx(GAIN_DB - COMPRESSED_DB, abs=0.01)

    settled = -15 + GAIN_DB - COMPRESSED_DB
    assert figures["psat_dbm"] == pytest.approx(settled, abs=0.01)
    assert figures["psat_tau_ns"] == pytest.approx(HOLD_TAU / NS, rel=0.05)
    end = settled + HOLD_STEP_DB * math.exp(-(stop - 0.25 * NS - hold_from) / HOLD_TAU)
    assert figures["psat_end_dbm"] == pytest.approx(end, abs=0.01)
    assert figures["gain_small_db"] == pytest.approx(GAIN_DB, abs=0.01)
    # AM-AM: output crosses 3 dBm between -20 dBm in (-1 dBm out) and the settled hold
    assert figures["amam_db"] == pytest.approx(COMPRESSED_DB, abs=0.01)
    p_out = 10 ** (settled / 10)
    assert figures["pae_peak_pct"] == pytest.approx(100 * (p_out - 10 ** (-15 / 10)) / 100.0, rel=0.01)

    # Vcb of the cascode at the settled top swing, not at the edges' overshoot
    top_swing = 2.5 + 4 * math.sqrt(2 * 50 * 10 ** (settled / 10) * 1e-3)
    assert figures["vcb_out_max_v"] == pytest.approx(top_swing - 1.55, abs=0.01)
    assert figures["mos_max_v"] == pytest.approx(1.1)
    assert figures["ib_drv_min_ua"] == pytest.approx(-50) and figures["ib_drv_max_ua"] == pytest.approx(10)
    assert figures["vcas_idle_v"] == pytest.approx(1.6)
    assert figures["vcas_hold_v"] == pytest.approx(vcas[-1], abs=1e-3)
    assert figures["vcas_move_mv"] == pytest.approx(1e3 * (vcas[-1] - 1.6), abs=1)
    assert figures["vcas_shift_mv"] == pytest.approx(abs(1e3 * (vcas[-1] - 1.6)), abs=1)


def test_bench_rejects_a_short_hold(tmp_path):
    time, columns, waves, mos, hold_from, *_ = bench_waves()
    keep = time <= hold_from + 2 * NS
    write_bench(tmp_path, time[keep], columns, {key: value[keep] for key, value in waves.items()},
                {key: value[keep] for key, value in mos.items()})
    with pytest.raises(MeasureError):
        post_power.reduce(tmp_path)


def test_bench_rejects_missing_column(tmp_path, capsys):
    time, columns, waves, mos, *_ = bench_waves()
    write_bench(tmp_path, time, columns[:-1], waves, mos)
    assert post_power.main(["post_power.py", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_bench_rejects_missing_file(tmp_path):
    assert post_power.main(["post_power.py", str(tmp_path)]) != 0


@pytest.mark.parametrize("case", ["silent", "two_levels"])
def test_levels_reject_bad_envelopes(case):
    time = np.linspace(0, 12, 12001) * NS
    if case == "silent":
        env = np.zeros_like(time)
    else:
        env = 0.01 * edge(time, 0) + 0.02 * edge(time, 2 * NS)
    with pytest.raises(MeasureError):
        post_power.levels(time, env)


def test_levels_find_the_schedule():
    time, _, waves, *_ = bench_waves()
    found = post_power.levels(time, waves["v(env)"])
    assert [round(stop - start, 12) for start, stop, _ in found] == pytest.approx([flat * NS for _, flat in SCHEDULE], abs=2e-12)
    assert [amplitude for *_, amplitude in found] == pytest.approx([amplitude(dbm) for dbm, _ in SCHEDULE])


def test_mos_max_is_read_to_the_millivolt():
    assert post_power.mos_max_rounded(1.3200136) == 1.32
    assert post_power.mos_max_rounded(1.3206) > 1.32
    assert post_power.mos_max_rounded(1.2474) == pytest.approx(1.247)
