import sys

import numpy as np

import measure

F0 = 28e9
SETTLED_PCT = 1.0
QUIET_PCT = 0.2  # largest drift over the last third of the part without RF


def gain(folder):
    data = measure.read_wrdata(folder / "top_rf.txt", columns=6)
    t = data[:, 0]
    source = data[:, 3] - data[:, 5]
    # last 28 periods of the window
    return measure.transducer_gain_db(t, data[:, 1], source, F0, t[-1] - 28 / F0, t[-1], 50, 100)


def turn_on_ns(t, tx_en, currents):
    """Time from the rise of tx_en to the last moment that a stage current is more than
    SETTLED_PCT from its settled value, which is its mean over the last tenth of the run."""
    t = np.asarray(t, float)
    tx_en = np.asarray(tx_en, float)
    edge = measure.crossing(t, tx_en, 0.5 * float(np.max(tx_en)), "rise")
    if edge >= t[-1]:
        raise measure.MeasureError("tx_en rises at the end of the run")
    quiet = t[-1] - edge
    latest = edge
    for current in currents:
        current = np.asarray(current, float)
        if current.shape != t.shape:
            raise measure.MeasureError("time and current arrays differ")
        settled = float(np.mean(current[t >= t[-1] - 0.1 * quiet]))
        if not settled > 0:
            raise measure.MeasureError("a stage carries no current in TX")
        tail = np.abs(current[t >= t[-1] - quiet / 3] - settled)
        if np.max(tail) > QUIET_PCT / 100 * settled:
            raise measure.MeasureError("the stage currents have not settled before the RF window")
        excess = np.abs(current - settled) - SETTLED_PCT / 100 * settled
        outside = np.flatnonzero((t > edge) & (excess > 0))
        if outside.size:
            last = outside[-1]
            share = excess[last] / (excess[last] - excess[last + 1])
            latest = max(latest, float(t[last] + share * (t[last + 1] - t[last])))
    return 1e9 * (latest - edge)


def reduce(folder):
    data = measure.read_wrdata(folder / "top_on.txt", columns=6)
    figures = {"gain28_db": gain(folder), "tx_on_ns": turn_on_ns(data[:, 0], data[:, 1], [data[:, 3], data[:, 5]])}
    return [], figures


if __name__ == "__main__":
    sys.exit(measure.run_post(reduce, sys.argv, "usage: python3 benches/post_top.py [RUN_FOLDER]"))
