import os
import sys
from pathlib import Path

import measure

F0 = 28e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(folder / "top_rf.txt", columns=6)
    t = data[:, 0]
    source = data[:, 3] - data[:, 5]
    # last 28 periods of the window
    gain = measure.transducer_gain_db(t, data[:, 1], source, F0, t[-1] - 28 / F0, t[-1], 50, 100)
    print(f"gain28_db = {gain:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_top: {error}")
