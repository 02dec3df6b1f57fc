import sys

import measure

F0 = 28e9


def gain(folder):
    data = measure.read_wrdata(folder / "top_rf.txt", columns=6)
    t = data[:, 0]
    source = data[:, 3] - data[:, 5]
    # last 28 periods of the window
    value = measure.transducer_gain_db(t, data[:, 1], source, F0, t[-1] - 28 / F0, t[-1], 50, 100)
    return [], {"gain28_db": value}


if __name__ == "__main__":
    sys.exit(measure.run_post(gain, sys.argv, "usage: python3 benches/post_top.py [RUN_FOLDER]"))
