"""Reduces the S-parameters of sp_tx or sp_rx, written by wrdata in the run folder.

Usage: python3 benches/post_sp.py tx|rx [RUN_FOLDER]
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mos_nets  # noqa: E402

BAND = (24.25e9, 29.5e9)
SPAN = (1e9, 60e9)
F0 = 28e9

# port impedances in the order of the deck's portnum
PORTS = {"tx": (50.0, 50.0, 50.0), "rx": (100.0, 50.0, 50.0)}


def read_network(data_path, z0):
    """The wrdata columns (one scale, then real and imaginary of S_i_j row by row) as a network."""
    import skrf

    ports = len(z0)
    data = measure.read_wrdata(data_path, columns=1 + 2 * ports * ports)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{data_path}: frequencies are not increasing")
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, ports, ports)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=list(z0))


def written(net, path):
    """net as a Touchstone 2 file at path (.ts), read back.

    ngspice's own Touchstone writer takes a single reference impedance, and the
    differential port is 100 ohm, so the file is written here with each port's reference.
    """
    path = Path(path)
    net.write_touchstone(path.stem, dir=path.parent, version="2.0", skrf_comment=False)
    return measure.read_touchstone(path.with_suffix(".ts"))


def network(data_path, z0):
    """The wrdata file as a network, also written beside it as a Touchstone 2 file."""
    return written(read_network(data_path, z0), Path(data_path).with_suffix(".ts"))


def mos_vmax(folder, bench):
    """Largest lv MOS terminal voltage at the operating point."""
    deck = Path(__file__).resolve().parent / f"{bench}.sp"
    return mos_nets.mos_vmax_file(folder / f"{bench}_op.dat", deck)[0]


def reduce_tx(folder):
    """rfin_p, rfin_n and ant are 50 ohm ports. In mixed mode the input's differential
    port (100 ohm) to ant gives the amplifier's figures, and its common-mode port (25 ohm)
    to ant, with the differential port on its reference, the common mode's stability."""
    mixed = measure.mixed_mode(read_network(folder / "sp_tx.dat", PORTS["tx"]), 0, 1)
    net = written(measure.subnetwork(mixed, [0, 2]), folder / "sp_tx.ts")
    common = measure.subnetwork(mixed, [1, 2])
    k_min, delta_max = measure.stability(net, *SPAN)
    k_cm_min, delta_cm_max = measure.stability(common, *SPAN)
    s21_28 = 20 * np.log10(abs(net.s[np.argmin(abs(net.f - F0)), 1, 0]))
    return {"s21_min_db": measure.s21_min_db(net, *BAND), "s21_28_db": s21_28, "s21_ripple_db": measure.s21_ripple_db(net, *BAND),
            "rl_in_min_db": measure.return_loss_min_db(net, 0, *BAND), "k_min": k_min, "delta_max": delta_max,
            "k_cm_min": k_cm_min, "delta_cm_max": delta_cm_max, "mos_vmax_v": mos_vmax(folder, "sp_tx")}


def reduce_rx(folder):
    net = network(folder / "sp_rx.dat", PORTS["rx"])
    receive = net.subnetwork([1, 2])
    transmit = net.subnetwork([0, 1])
    k_rx, delta_rx = measure.stability(receive, *SPAN)
    k_tx, delta_tx = measure.stability(transmit, *SPAN)
    return {"loss_max_db": measure.loss_max_db(receive, *BAND), "k_min": min(k_rx, k_tx), "delta_max": max(delta_rx, delta_tx),
            "mos_vmax_v": mos_vmax(folder, "sp_rx")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("tx", "rx"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    reduce = reduce_tx if argv[1] == "tx" else reduce_rx
    return measure.run_post(lambda folder: ([], reduce(folder)), [argv[0]] + argv[2:], __doc__.strip().splitlines()[-1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
